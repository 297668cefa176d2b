* column top: eight pixels on one shank wire, the base, and the sequencer
.subckt column E1 E2 E3 E4 E5 E6 E7 E8 IREF CLK MODE RST_N OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT_INT
+ STROBE FRAME VDDP VDD VDUMP VSS

* PIXEL RAIL
* TopMetal2 20 um by 8 mm shared, then a tap to each pixel
xrail VDDP vddp_shank Rparasitic r=4.4
xtap1 vddp_shank vddp1 Rparasitic r=0.5
xtap2 vddp_shank vddp2 Rparasitic r=0.5
xtap3 vddp_shank vddp3 Rparasitic r=0.5
xtap4 vddp_shank vddp4 Rparasitic r=0.5
xtap5 vddp_shank vddp5 Rparasitic r=0.5
xtap6 vddp_shank vddp6 Rparasitic r=0.5
xtap7 vddp_shank vddp7 Rparasitic r=0.5
xtap8 vddp_shank vddp8 Rparasitic r=0.5

* PIXELS
xpix1 E1 wire_far vb vpr vc2 sela_far1 selb_far1 vddp1 VDUMP pixel
xpix2 E2 wire_far vb vpr vc2 sela_far2 selb_far2 vddp2 VDUMP pixel
xpix3 E3 wire_far vb vpr vc2 sela_far3 selb_far3 vddp3 VDUMP pixel
xpix4 E4 wire_far vb vpr vc2 sela_far4 selb_far4 vddp4 VDUMP pixel
xpix5 E5 wire_far vb vpr vc2 sela_far5 selb_far5 vddp5 VDUMP pixel
xpix6 E6 wire_far vb vpr vc2 sela_far6 selb_far6 vddp6 VDUMP pixel
xpix7 E7 wire_far vb vpr vc2 sela_far7 selb_far7 vddp7 VDUMP pixel
xpix8 E8 wire_far vb vpr vc2 sela_far8 selb_far8 vddp8 VDUMP pixel

* SHANK WIRE
xwire_far wire_far VSS cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire VSS cparasitic c=2p

* SHANK BIAS LINES
xvb_line vb VSS cparasitic c=2p
xvc2_line vc2 VSS cparasitic c=2p
xvpr_line vpr VSS cparasitic c=2p

* SELECT LINES
xsa1a sela1 VSS cparasitic c=2p
xsa1r sela1 sela_far1 Rparasitic r=2k
xsa1b sela_far1 VSS cparasitic c=2p
xsb1a selb1 VSS cparasitic c=2p
xsb1r selb1 selb_far1 Rparasitic r=2k
xsb1b selb_far1 VSS cparasitic c=2p
xsa2a sela2 VSS cparasitic c=2p
xsa2r sela2 sela_far2 Rparasitic r=2k
xsa2b sela_far2 VSS cparasitic c=2p
xsb2a selb2 VSS cparasitic c=2p
xsb2r selb2 selb_far2 Rparasitic r=2k
xsb2b selb_far2 VSS cparasitic c=2p
xsa3a sela3 VSS cparasitic c=2p
xsa3r sela3 sela_far3 Rparasitic r=2k
xsa3b sela_far3 VSS cparasitic c=2p
xsb3a selb3 VSS cparasitic c=2p
xsb3r selb3 selb_far3 Rparasitic r=2k
xsb3b selb_far3 VSS cparasitic c=2p
xsa4a sela4 VSS cparasitic c=2p
xsa4r sela4 sela_far4 Rparasitic r=2k
xsa4b sela_far4 VSS cparasitic c=2p
xsb4a selb4 VSS cparasitic c=2p
xsb4r selb4 selb_far4 Rparasitic r=2k
xsb4b selb_far4 VSS cparasitic c=2p
xsa5a sela5 VSS cparasitic c=2p
xsa5r sela5 sela_far5 Rparasitic r=2k
xsa5b sela_far5 VSS cparasitic c=2p
xsb5a selb5 VSS cparasitic c=2p
xsb5r selb5 selb_far5 Rparasitic r=2k
xsb5b selb_far5 VSS cparasitic c=2p
xsa6a sela6 VSS cparasitic c=2p
xsa6r sela6 sela_far6 Rparasitic r=2k
xsa6b sela_far6 VSS cparasitic c=2p
xsb6a selb6 VSS cparasitic c=2p
xsb6r selb6 selb_far6 Rparasitic r=2k
xsb6b selb_far6 VSS cparasitic c=2p
xsa7a sela7 VSS cparasitic c=2p
xsa7r sela7 sela_far7 Rparasitic r=2k
xsa7b sela_far7 VSS cparasitic c=2p
xsb7a selb7 VSS cparasitic c=2p
xsb7r selb7 selb_far7 Rparasitic r=2k
xsb7b selb_far7 VSS cparasitic c=2p
xsa8a sela8 VSS cparasitic c=2p
xsa8r sela8 sela_far8 Rparasitic r=2k
xsa8b sela_far8 VSS cparasitic c=2p
xsb8a selb8 VSS cparasitic c=2p
xsb8r selb8 selb_far8 Rparasitic r=2k
xsb8b selb_far8 VSS cparasitic c=2p

* BASE
xbias IREF RST_N vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp VDDP VDD VSS bias_gen
xcascode wire int vdmp vcg vsnk vsf int_on int_on_n dmp_on dmp_on_n VDD VSS wire_cascode
xcore int vrst ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 rst_on rst_on_n half_on half_on_n park_on park_on_n
+ smp_on1 smp_on2 smp_on3 smp_on4 smp_on5 smp_on6 smp_on7 smp_on8
+ smp_on_n1 smp_on_n2 smp_on_n3 smp_on_n4 smp_on_n5 smp_on_n6 smp_on_n7 smp_on_n8 VDD VSS integrator_core

* OUTPUT BUFFERS
xbuf1 ch1 OUT1 OUT1 vbp VDD VSS hold_buffer
xbuf2 ch2 OUT2 OUT2 vbp VDD VSS hold_buffer
xbuf3 ch3 OUT3 OUT3 vbp VDD VSS hold_buffer
xbuf4 ch4 OUT4 OUT4 vbp VDD VSS hold_buffer
xbuf5 ch5 OUT5 OUT5 vbp VDD VSS hold_buffer
xbuf6 ch6 OUT6 OUT6 vbp VDD VSS hold_buffer
xbuf7 ch7 OUT7 OUT7 vbp VDD VSS hold_buffer
xbuf8 ch8 OUT8 OUT8 vbp VDD VSS hold_buffer

* OUT_INT STAGE
xout_int int OUT_INT OUT_INT vbp VDD VSS out_int_buffer

* DRIVERS
xselect s0 s1 s2 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8
+ selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 VDD VSS select_driver
xphase d_int d_rstn d_fast d_smpn1 d_smpn2 d_smpn3 d_smpn4 d_smpn5 d_smpn6 d_smpn7 d_smpn8 d_strobe d_frame
+ CLK RST_N MODE clk_b rst_n_b mode_b STROBE FRAME int_on int_on_n dmp_on dmp_on_n rst_on rst_on_n
+ half_on half_on_n park_on park_on_n smp_on1 smp_on2 smp_on3 smp_on4 smp_on5 smp_on6 smp_on7 smp_on8
+ smp_on_n1 smp_on_n2 smp_on_n3 smp_on_n4 smp_on_n5 smp_on_n6 smp_on_n7 smp_on_n8 VDD VSS phase_driver

* SEQUENCER
.model adc_sequencer adc_bridge in_low={vdd/2} in_high={vdd/2}
.model dac_sequencer dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
asequencer_in [mode_b rst_n_b clk_b] [dmode drstn dclk] adc_sequencer
asequencer [dmode drstn dclk] [dstrobe dframe dfast drst dint dsmpn8 dsmpn7 dsmpn6 dsmpn5 dsmpn4 dsmpn3 dsmpn2 dsmpn1 ds2 ds1 ds0] sequencer
asequencer_out [dstrobe dframe dfast drst dint dsmpn8 dsmpn7 dsmpn6 dsmpn5 dsmpn4 dsmpn3 dsmpn2 dsmpn1 ds2 ds1 ds0]
+ [d_strobe d_frame d_fast d_rstn d_int d_smpn8 d_smpn7 d_smpn6 d_smpn5 d_smpn4 d_smpn3 d_smpn2 d_smpn1 s2 s1 s0] dac_sequencer

.ends column

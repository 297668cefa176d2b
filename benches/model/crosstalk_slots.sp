* crosstalk, two slots: what a full-scale window leaves in the next slot, record mode
.param vdd=1.2 vddp=1.8 step=5m

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}

* SLOT PHASES
* The run starts in the column's reset state with pixel 1 selected. Pixel 1 integrates from 630 ns to
* 3123 ns. In the next slot the select moves to pixel 2 20 ns after INT opens with 25 ns of A/B overlap,
* channel 1's hold capacitor joins INT from h0 to h2, Ci is reset from h2 to h4, and pixel 2 integrates
* from 3755 ns to 6248 ns. Each copy takes every line through its own 1 kOhm.
vint int_src 0 pwl(0 0 630n 0 632n {vdd} 3123n {vdd} 3125n 0 3755n 0 3757n {vdd} 6248n {vdd} 6250n 0)
vint_n int_n_src 0 pwl(0 {vdd} 630n {vdd} 632n 0 3123n 0 3125n {vdd} 3755n {vdd} 3757n 0 6248n 0 6250n {vdd})
vdmp dmp_src 0 pwl(0 {vdd} 625n {vdd} 627n 0 3128n 0 3130n {vdd} 3750n {vdd} 3752n 0 6253n 0 6255n {vdd})
vdmp_n dmp_n_src 0 pwl(0 0 625n 0 627n {vdd} 3128n {vdd} 3130n 0 3750n 0 3752n {vdd} 6253n {vdd} 6255n 0)
vsmp smp_src 0 pwl(0 0 3130n 0 3132n {vdd} 3430n {vdd} 3432n 0)
vsmp_n smp_n_src 0 pwl(0 {vdd} 3130n {vdd} 3132n 0 3430n 0 3432n {vdd})
vrst rst_src 0 pwl(0 {vdd} 620n {vdd} 622n 0 3437.5n 0 3439.5n {vdd} 3745n {vdd} 3747n 0)
vrst_n rst_n_src 0 pwl(0 0 620n 0 622n {vdd} 3437.5n {vdd} 3439.5n 0 3745n 0 3747n {vdd})
vsela1 sela1_src 0 pwl(0 {vdd} 3145n {vdd} 3147n 0)
vselb1 selb1_src 0 pwl(0 0 3170n 0 3172n {vdd})
vsela2 sela2_src 0 pwl(0 0 3170n 0 3172n {vdd})
vselb2 selb2_src 0 pwl(0 {vdd} 3145n {vdd} 3147n 0)

* TWO COPIES
* Pixel 1's electrode steps by a full-scale amplitude before its window, down in one copy and up in the
* other, and the pixel's high-pass corner holds the step through the run. Pixel 2 is quiet. Channel 1's
* hold capacitor starts at VRST, so it kicks VRST in proportion to pixel 1's swing. Each pixel has a rail
* and a tissue node of its own, so pixel 1 reaches pixel 2's window only through the wire and the base.
* The small-signal deck counts the shared rail and tissue node.

* COPY UP
r_int_up int_src intg_up 1k
r_int_n_up int_n_src intg_n_up 1k
r_dmp_up dmp_src dmpg_up 1k
r_dmp_n_up dmp_n_src dmpg_n_up 1k
r_rst_up rst_src rst_up 1k
r_rst_n_up rst_n_src rst_n_up 1k
r_smp_up smp_src smp_up 1k
r_smp_n_up smp_n_src smp_n_up 1k
vref1_up tissue1_up ref1_a_up 0.3
rref1_spread_up ref1_a_up ref1_b_up 10k
cref1_dl_up ref1_b_up 0 1n
rref1_dl_up ref1_b_up 0 1g
vsig1_up tissue1_up s1_up pwl(0 0 100n 0 300n {step})
voff1_up s1_up o1_up 0.3
rspread1_up o1_up d1_up 10k
cdl1_up d1_up e1_up 1n
rdl1_up d1_up e1_up 1g
vref2_up tissue2_up ref2_a_up 0.3
rref2_spread_up ref2_a_up ref2_b_up 10k
cref2_dl_up ref2_b_up 0 1n
rref2_dl_up ref2_b_up 0 1g
voff2_up tissue2_up o2_up 0.3
rspread2_up o2_up d2_up 10k
cdl2_up d2_up e2_up 1n
rdl2_up d2_up e2_up 1g
xrail1_up vddp shank1_up Rparasitic r=4.4
xtap1_up shank1_up vddp1_up Rparasitic r=0.5
xrail2_up vddp shank2_up Rparasitic r=4.4
xtap2_up shank2_up vddp2_up Rparasitic r=0.5
xpix1_up e1_up far_up vb_up vpr_up vc2_up sela_far1_up selb_far1_up vddp1_up vdump pixel
xpix2_up e2_up far_up vb_up vpr_up vc2_up sela_far2_up selb_far2_up vddp2_up vdump pixel
xsa1a_up sela1_up 0 cparasitic c=2p
xsa1r_up sela1_up sela_far1_up Rparasitic r=2k
xsa1b_up sela_far1_up 0 cparasitic c=2p
xsb1a_up selb1_up 0 cparasitic c=2p
xsb1r_up selb1_up selb_far1_up Rparasitic r=2k
xsb1b_up selb_far1_up 0 cparasitic c=2p
xsa2a_up sela2_up 0 cparasitic c=2p
xsa2r_up sela2_up sela_far2_up Rparasitic r=2k
xsa2b_up sela_far2_up 0 cparasitic c=2p
xsb2a_up selb2_up 0 cparasitic c=2p
xsb2r_up selb2_up selb_far2_up Rparasitic r=2k
xsb2b_up selb_far2_up 0 cparasitic c=2p
r_sela1_up sela1_src sela1_up 1k
r_selb1_up selb1_src selb1_up 1k
r_sela2_up sela2_src sela2_up 1k
r_selb2_up selb2_src selb2_up 1k
xwire_far_up far_up 0 cparasitic c=2p
xwire_r_up far_up wire_up Rparasitic r=2k
xwire_base_up wire_up 0 cparasitic c=2p
xvb_line_up vb_up 0 cparasitic c=2p
xvc2_line_up vc2_up 0 cparasitic c=2p
xvpr_line_up vpr_up 0 cparasitic c=2p
iref_up vdd iref_up 2u
rref_up vdd iref_up 100meg
xbias_up iref_up vdd vb_up vpr_up vc2_up vcg_up vsnk_up vsf_up vrst_up vrst_up vdmp_up vbp_up vddp vdd 0 bias_gen
xcas_up wire_up int_up vdmp_up vcg_up vsnk_up vsf_up intg_up intg_n_up dmpg_up dmpg_n_up vdd 0 wire_cascode
xcore_up int_up vrst_up held_up ch_up ch_up ch_up ch_up ch_up ch_up ch_up rst_up rst_n_up vdd 0 0 vdd
+ smp_up 0 0 0 0 0 0 0 smp_n_up vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
rhold_up ch_up vrst_up 100meg
rheld_up held_up vrst_up 1g
xbufheld_up held_up outheld_up outheld_up vbp_up vdd 0 hold_buffer
cloadheld_up outheld_up 0 2p
rloadheld_up outheld_up 0 10meg
xbufint_up int_up outint_up outint_up vbp_up vdd 0 out_int_buffer
cload_up outint_up 0 2p
rload_up outint_up 0 10meg
.nodeset v(xcas_up.sg)=0.85

* COPY DOWN
r_int_down int_src intg_down 1k
r_int_n_down int_n_src intg_n_down 1k
r_dmp_down dmp_src dmpg_down 1k
r_dmp_n_down dmp_n_src dmpg_n_down 1k
r_rst_down rst_src rst_down 1k
r_rst_n_down rst_n_src rst_n_down 1k
r_smp_down smp_src smp_down 1k
r_smp_n_down smp_n_src smp_n_down 1k
vref1_down tissue1_down ref1_a_down 0.3
rref1_spread_down ref1_a_down ref1_b_down 10k
cref1_dl_down ref1_b_down 0 1n
rref1_dl_down ref1_b_down 0 1g
vsig1_down tissue1_down s1_down pwl(0 0 100n 0 300n {-step})
voff1_down s1_down o1_down 0.3
rspread1_down o1_down d1_down 10k
cdl1_down d1_down e1_down 1n
rdl1_down d1_down e1_down 1g
vref2_down tissue2_down ref2_a_down 0.3
rref2_spread_down ref2_a_down ref2_b_down 10k
cref2_dl_down ref2_b_down 0 1n
rref2_dl_down ref2_b_down 0 1g
voff2_down tissue2_down o2_down 0.3
rspread2_down o2_down d2_down 10k
cdl2_down d2_down e2_down 1n
rdl2_down d2_down e2_down 1g
xrail1_down vddp shank1_down Rparasitic r=4.4
xtap1_down shank1_down vddp1_down Rparasitic r=0.5
xrail2_down vddp shank2_down Rparasitic r=4.4
xtap2_down shank2_down vddp2_down Rparasitic r=0.5
xpix1_down e1_down far_down vb_down vpr_down vc2_down sela_far1_down selb_far1_down vddp1_down vdump pixel
xpix2_down e2_down far_down vb_down vpr_down vc2_down sela_far2_down selb_far2_down vddp2_down vdump pixel
xsa1a_down sela1_down 0 cparasitic c=2p
xsa1r_down sela1_down sela_far1_down Rparasitic r=2k
xsa1b_down sela_far1_down 0 cparasitic c=2p
xsb1a_down selb1_down 0 cparasitic c=2p
xsb1r_down selb1_down selb_far1_down Rparasitic r=2k
xsb1b_down selb_far1_down 0 cparasitic c=2p
xsa2a_down sela2_down 0 cparasitic c=2p
xsa2r_down sela2_down sela_far2_down Rparasitic r=2k
xsa2b_down sela_far2_down 0 cparasitic c=2p
xsb2a_down selb2_down 0 cparasitic c=2p
xsb2r_down selb2_down selb_far2_down Rparasitic r=2k
xsb2b_down selb_far2_down 0 cparasitic c=2p
r_sela1_down sela1_src sela1_down 1k
r_selb1_down selb1_src selb1_down 1k
r_sela2_down sela2_src sela2_down 1k
r_selb2_down selb2_src selb2_down 1k
xwire_far_down far_down 0 cparasitic c=2p
xwire_r_down far_down wire_down Rparasitic r=2k
xwire_base_down wire_down 0 cparasitic c=2p
xvb_line_down vb_down 0 cparasitic c=2p
xvc2_line_down vc2_down 0 cparasitic c=2p
xvpr_line_down vpr_down 0 cparasitic c=2p
iref_down vdd iref_down 2u
rref_down vdd iref_down 100meg
xbias_down iref_down vdd vb_down vpr_down vc2_down vcg_down vsnk_down vsf_down vrst_down vrst_down vdmp_down vbp_down vddp vdd 0 bias_gen
xcas_down wire_down int_down vdmp_down vcg_down vsnk_down vsf_down intg_down intg_n_down dmpg_down dmpg_n_down vdd 0 wire_cascode
xcore_down int_down vrst_down held_down ch_down ch_down ch_down ch_down ch_down ch_down ch_down rst_down rst_n_down vdd 0 0 vdd
+ smp_down 0 0 0 0 0 0 0 smp_n_down vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
rhold_down ch_down vrst_down 100meg
rheld_down held_down vrst_down 1g
xbufheld_down held_down outheld_down outheld_down vbp_down vdd 0 hold_buffer
cloadheld_down outheld_down 0 2p
rloadheld_down outheld_down 0 10meg
xbufint_down int_down outint_down outint_down vbp_down vdd 0 out_int_buffer
cload_down outint_down 0 2p
rload_down outint_down 0 10meg
.nodeset v(xcas_down.sg)=0.85

* SOLVER
* The transient decks' gmin, so that no solver conductance drains the gigaohm gate nodes.
.option gmin=1e-16 method=gear
.save v(int_up) v(int_down) v(vrst_up) v(vrst_down) v(xcas_up.sg) v(xcas_down.sg) v(xcas_up.x) v(xcas_down.x)
.save v(vcg_up) v(vcg_down)

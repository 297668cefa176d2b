* model pixel: gate-to-INT transfer of one selected pixel, and its input attenuation and high-pass behind the electrode
.param vdd=1.2 vddp=1.8

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg

* ELECTRODE
vref tissue refa 0.3
rspreadref refa refb 10k
cdlref refb 0 1n
rdlref refb 0 1g
vsig tissue s dc 0 ac 1
voff s o 0.3
rspread o d 10k
cdl d e 1n
rdl d e 1g

* PIXEL ON ITS RAIL
* The pseudo-resistor holds G at the pixel's own VB line at DC, so a DC sweep of vgate moves the gate.
vgate vbpix vb dc 0
xrail vddp vddp_shank Rparasitic r=4.4
xtap vddp_shank vddp1 Rparasitic r=0.5
xpix e wire_far vbpix vpr vc2 sela_far selb_far vddp1 vdump pixel

* SELECT LINES
vsela sela 0 {vdd}
vselb selb 0 0
xsaa sela 0 cparasitic c=2p
xsar sela sela_far Rparasitic r=2k
xsab sela_far 0 cparasitic c=2p
xsba selb 0 cparasitic c=2p
xsbr selb selb_far Rparasitic r=2k
xsbb selb_far 0 cparasitic c=2p

* SHANK WIRE AND BASE
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p
xvb_line vb 0 cparasitic c=2p
xvc2_line vc2 0 cparasitic c=2p
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen
xcas wire int vdmp vcg vsnk vsf vdd 0 0 vdd vdd 0 wire_cascode

* INT HELD AT VRST
* Ci holds INT within a few tens of millivolts over the window; the source reads the current into it.
vint int vrst dc 0

* SOLVER
.nodeset v(xcas.sg)=0.85
.option gmin=1e-16

.control
op
dc vgate -12m 12m 0.25m
wrdata pixel_transfer.dat i(vint)
ac lin 1 1k 1k
wrdata pixel_input.dat v(xpix.g) v(s)
ac dec 10 1m 1k
wrdata pixel_highpass.dat v(xpix.g) v(s)
.endc

* crosstalk, small signal: two pixels on the shared rail, the shank wire, the cascode and the integrator
.param vdd=1.2 vddp=1.8

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg

* ELECTRODES
* Pixel 1 has just left the wire and dumps its current, pixel 2 integrates. Each signal source sits
* between the tissue node and its electrode, as in the column benches.
vref tissue ref_a 0.3
rref_spread ref_a ref_b 10k
cref_dl ref_b 0 1n
rref_dl ref_b 0 1g
vsig1 tissue s1 dc 0 ac 0
voff1 s1 o1 0.3
rspread1 o1 d1 10k
cdl1 d1 e1 1n
rdl1 d1 e1 1g
vsig2 tissue s2 dc 0 ac 0
voff2 s2 o2 0.3
rspread2 o2 d2 10k
cdl2 d2 e2 1n
rdl2 d2 e2 1g

* PIXELS AND RAIL
xrail vddp vddp_shank Rparasitic r=4.4
xtap1 vddp_shank vddp1 Rparasitic r=0.5
xtap2 vddp_shank vddp2 Rparasitic r=0.5
xpix1 e1 wire_far vb vpr vc2 0 vdd vddp1 vdump pixel
xpix2 e2 wire_far vb vpr vc2 vdd 0 vddp2 vdump pixel

* SHANK WIRE AND BIAS LINES
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p
xvb_line vb 0 cparasitic c=2p
xvc2_line vc2 0 cparasitic c=2p
xvpr_line vpr 0 cparasitic c=2p

* BASE
* Integrate state of pixel 2: INT closed, DMP open, RST open, HALF joined, every SMP open.
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen
xcas wire int vdmp vcg vsnk vsf vdd 0 0 vdd vdd 0 wire_cascode
xcore int vrst ch ch ch ch ch ch ch ch 0 vdd vdd 0 0 vdd
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xbufint int outint outint vbp vdd 0 out_int_buffer
cload outint 0 2p
rload outint 0 10meg

* SOLVER
* The noise bench's settings, which find the operating point of the gigaohm gate nodes at every corner.
.nodeset v(xcas.sg)=0.85
.option gmin=1e-16

* DC PATHS
rhold ch vrst 1meg
rdc int vrst 100k

* PROBES
* Zero at the operating point, driven one at a time in the AC runs: a current into the far end of the
* wire, into INT, into the sink gate and into the cascode gate.
iwire 0 wire_far dc 0 ac 0
iint vrst int dc 0 ac 0
isg 0 xcas.sg dc 0 ac 0
ivcg 0 vcg dc 0 ac 0

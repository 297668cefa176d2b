* noise: pixel 1 in its integrate state, record mode
.param vdd=1.2 vddp=1.8

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg noisy=0

* ELECTRODES
* Electrode resistors are noiseless: the figures exclude the electrode's own thermal noise.
vsig tissue sig1 dc 0 ac 1
voff1 sig1 el1a 0.3
rspread1 el1a el1b 10k noisy=0
cdl1 el1b e1 1n
rdl1 el1b e1 1g noisy=0
vref tissue refa 0.3
rspreadref refa refb 10k noisy=0
cdlref refb 0 1n
rdlref refb 0 1g noisy=0

* PIXEL AND SHANK WIRE
xpix e1 wp vb vpr vc2 vdd 0 vddp_tap vdump pixel
xrail vddp vddp_tap Rparasitic r=4.9
xwire1 wp 0 cparasitic c=2p
xwire2 wp w Rparasitic r=2k
xwire3 w 0 cparasitic c=2p

* BASE
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen
xcas w int vdmp vcg vsnk vsf vdd 0 0 vdd vdd 0 wire_cascode
xcore int vrst ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 0 vdd vdd 0 0 vdd
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xbufint int outint outint vbp vdd 0 out_int_buffer
cload outint 0 2p
rload outint 0 10meg noisy=0

* BUFFER NOISE PROBE
* A ninth buffer copy on a quiet input shows the follower's own noise.
rquiet vrst quiet 1g noisy=0
cquiet quiet 0 1n
xbufq quiet outq outq vbp vdd 0 hold_buffer
cloadq outq 0 2p
rloadq outq 0 10meg noisy=0

* SOLVER
* The pixel and sink gates sit behind gigaohms. With the transient decks' gmin and a sink gate that
* starts near VSNK, gmin stepping finds the operating point at every corner.
.nodeset v(xcas.sg)=0.85
.option gmin=1e-16

* HELD CHANNELS
* The hold nodes float behind open sampling switches and lost the operating point at ss_cold. These
* noiseless loads give them the reset level; the open switches keep them out of the INT noise.
rhold1 ch1 vrst 1meg noisy=0
rhold2 ch2 vrst 1meg noisy=0
rhold3 ch3 vrst 1meg noisy=0
rhold4 ch4 vrst 1meg noisy=0
rhold5 ch5 vrst 1meg noisy=0
rhold6 ch6 vrst 1meg noisy=0
rhold7 ch7 vrst 1meg noisy=0
rhold8 ch8 vrst 1meg noisy=0

* INTEGRATOR DC PATH
* Ci has no DC path while it integrates; this noiseless load only sets the operating point.
rdc int vrst 100k noisy=0

* INT IMPEDANCE PROBE
* Zero in the noise runs; the second AC run drives it alone to read the whole INT impedance.
iprobe vrst int dc 0 ac 0


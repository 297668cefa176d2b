* far channel: the sink and its filter under per-slot steering, with full-scale tones in slots 1 and 3

* SOLVER
* The transient decks' gmin, so that no solver conductance drains the gigaohm gate nodes.
.option method=trap gmin=1e-16

* The post-processing fits the tones at fsig and ftone after the first 200 us, so they must change together.
* Both tones hold whole periods in the 2 ms record, so their fits stay apart.
.param vdd=1.2 vddp=1.8 fsig=500 ftone=7.5k amplitude=5m

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg

* ELECTRODES
* Pixel 1 carries a full-scale 500 Hz tone. Pixels 2 and 3 take the other seven slots in turn, so every
* slot start has the A/B overlap of a real select move, and pixel 3 carries a full-scale 7.5 kHz tone.
vref tissue ref_a 0.3
rref_spread ref_a ref_b 10k
cref_dl ref_b 0 1n
rref_dl ref_b 0 1g
vsig tissue s1 sin(0 {amplitude} {fsig} 0)
voff1 s1 o1 0.3
rspread1 o1 d1 10k
cdl1 d1 e1 1n
rdl1 d1 e1 1g
voff2 tissue o2 0.3
rspread2 o2 d2 10k
cdl2 d2 e2 1n
rdl2 d2 e2 1g
vtone tissue s3 sin(0 {amplitude} {ftone} 0)
voff3 s3 o3 0.3
rspread3 o3 d3 10k
cdl3 d3 e3 1n
rdl3 d3 e3 1g

* PIXELS AND RAIL
xrail vddp vddp_shank Rparasitic r=4.4
xtap1 vddp_shank vddp1 Rparasitic r=0.5
xtap2 vddp_shank vddp2 Rparasitic r=0.5
xtap3 vddp_shank vddp3 Rparasitic r=0.5
xpix1 e1 wire_far vb vpr vc2 sela_far1 selb_far1 vddp1 vdump pixel
xpix2 e2 wire_far vb vpr vc2 sela_far2 selb_far2 vddp2 vdump pixel
xpix3 e3 wire_far vb vpr vc2 sela_far3 selb_far3 vddp3 vdump pixel

* SELECT LINES
* Each select moves 20 ns after INT opens, with 25 ns of A/B overlap, repeating every 25 us frame.
vsela1 sela1 0 pwl(0.000u 0 0.045u 0 0.047u {vdd} 3.145u {vdd} 3.147u 0 25.000u 0) r=0
vselb1 selb1 0 pwl(0.000u {vdd} 0.020u {vdd} 0.022u 0 3.170u 0 3.172u {vdd} 25.000u {vdd}) r=0
vsela2 sela2 0 pwl(0.000u {vdd} 0.020u {vdd} 0.022u 0 3.170u 0 3.172u {vdd} 6.270u {vdd} 6.272u 0 9.420u 0 9.422u {vdd} 12.520u {vdd} 12.522u 0 15.670u 0 15.672u {vdd} 18.770u {vdd} 18.772u 0 21.920u 0 21.922u {vdd} 25.000u {vdd}) r=0
vselb2 selb2 0 pwl(0.000u 0 0.045u 0 0.047u {vdd} 3.145u {vdd} 3.147u 0 6.295u 0 6.297u {vdd} 9.395u {vdd} 9.397u 0 12.545u 0 12.547u {vdd} 15.645u {vdd} 15.647u 0 18.795u 0 18.797u {vdd} 21.895u {vdd} 21.897u 0 25.000u 0) r=0
vsela3 sela3 0 pwl(0.000u 0 6.295u 0 6.297u {vdd} 9.395u {vdd} 9.397u 0 12.545u 0 12.547u {vdd} 15.645u {vdd} 15.647u 0 18.795u 0 18.797u {vdd} 21.895u {vdd} 21.897u 0 25.000u 0) r=0
vselb3 selb3 0 pwl(0.000u {vdd} 6.270u {vdd} 6.272u 0 9.420u 0 9.422u {vdd} 12.520u {vdd} 12.522u 0 15.670u 0 15.672u {vdd} 18.770u {vdd} 18.772u 0 21.920u 0 21.922u {vdd} 25.000u {vdd}) r=0
xsa1a sela1 0 cparasitic c=2p
xsa1r sela1 sela_far1 Rparasitic r=2k
xsa1b sela_far1 0 cparasitic c=2p
xsb1a selb1 0 cparasitic c=2p
xsb1r selb1 selb_far1 Rparasitic r=2k
xsb1b selb_far1 0 cparasitic c=2p
xsa2a sela2 0 cparasitic c=2p
xsa2r sela2 sela_far2 Rparasitic r=2k
xsa2b sela_far2 0 cparasitic c=2p
xsb2a selb2 0 cparasitic c=2p
xsb2r selb2 selb_far2 Rparasitic r=2k
xsb2b selb_far2 0 cparasitic c=2p
xsa3a sela3 0 cparasitic c=2p
xsa3r sela3 sela_far3 Rparasitic r=2k
xsa3b sela_far3 0 cparasitic c=2p
xsb3a selb3 0 cparasitic c=2p
xsb3r selb3 selb_far3 Rparasitic r=2k
xsb3b selb_far3 0 cparasitic c=2p

* SHANK WIRE
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p
xvb_line vb 0 cparasitic c=2p
xvc2_line vc2 0 cparasitic c=2p
xvpr_line vpr 0 cparasitic c=2p

* BASE
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen
xcascode wire int vdmp vcg vsnk vsf int_on int_on_n dmp_on dmp_on_n vdd 0 wire_cascode
xcore int vrst ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 rst_on rst_on_n vdd 0 0 vdd
+ smp_on1 smp_on2 smp_on3 smp_on4 smp_on5 smp_on6 smp_on7 smp_on8
+ smp_on_n1 smp_on_n2 smp_on_n3 smp_on_n4 smp_on_n5 smp_on_n6 smp_on_n7 smp_on_n8 vdd 0 integrator_core

* PHASES
* Record slot of 20 half periods: INT open and DMP closed for the first four, RST closed in the third
* and fourth, then pixel k integrates. The run starts as the column's reset state does, with X on VDMP
* and Ci shorted, so the operating point has a DC path on X and INT.
vint int_on 0 pulse(0 {vdd} 630n 2n 2n 2491n 3125n)
vint_n int_on_n 0 pulse({vdd} 0 630n 2n 2n 2491n 3125n)
vdmp dmp_on 0 pulse({vdd} 0 625n 2n 2n 2501n 3125n)
vdmp_n dmp_on_n 0 pulse(0 {vdd} 625n 2n 2n 2501n 3125n)
* SAMPLING
* Every sampling switch closes in the starting reset state, which puts each hold capacitor on VRST at the
* operating point. Afterwards hold k samples INT in the first 310 ns of slot k + 1, as the sequencer does.
vsmp1 smp_on1 0 pwl(0 {vdd} 100n {vdd} 102n 0 3125n 0 3127n {vdd} 3433n {vdd} 3435n 0 28125n 0) r=3125n
vsmp_n1 smp_on_n1 0 pwl(0 0 100n 0 102n {vdd} 3125n {vdd} 3127n 0 3433n 0 3435n {vdd} 28125n {vdd}) r=3125n
vsmp2 smp_on2 0 pwl(0 {vdd} 100n {vdd} 102n 0 6250n 0 6252n {vdd} 6558n {vdd} 6560n 0 31250n 0) r=6250n
vsmp_n2 smp_on_n2 0 pwl(0 0 100n 0 102n {vdd} 6250n {vdd} 6252n 0 6558n 0 6560n {vdd} 31250n {vdd}) r=6250n
vsmp3 smp_on3 0 pwl(0 {vdd} 100n {vdd} 102n 0 9375n 0 9377n {vdd} 9683n {vdd} 9685n 0 34375n 0) r=9375n
vsmp_n3 smp_on_n3 0 pwl(0 0 100n 0 102n {vdd} 9375n {vdd} 9377n 0 9683n 0 9685n {vdd} 34375n {vdd}) r=9375n
vsmp4 smp_on4 0 pwl(0 {vdd} 100n {vdd} 102n 0 12500n 0 12502n {vdd} 12808n {vdd} 12810n 0 37500n 0) r=12500n
vsmp_n4 smp_on_n4 0 pwl(0 0 100n 0 102n {vdd} 12500n {vdd} 12502n 0 12808n 0 12810n {vdd} 37500n {vdd}) r=12500n
vsmp5 smp_on5 0 pwl(0 {vdd} 100n {vdd} 102n 0 15625n 0 15627n {vdd} 15933n {vdd} 15935n 0 40625n 0) r=15625n
vsmp_n5 smp_on_n5 0 pwl(0 0 100n 0 102n {vdd} 15625n {vdd} 15627n 0 15933n 0 15935n {vdd} 40625n {vdd}) r=15625n
vsmp6 smp_on6 0 pwl(0 {vdd} 100n {vdd} 102n 0 18750n 0 18752n {vdd} 19058n {vdd} 19060n 0 43750n 0) r=18750n
vsmp_n6 smp_on_n6 0 pwl(0 0 100n 0 102n {vdd} 18750n {vdd} 18752n 0 19058n 0 19060n {vdd} 43750n {vdd}) r=18750n
vsmp7 smp_on7 0 pwl(0 {vdd} 100n {vdd} 102n 0 21875n 0 21877n {vdd} 22183n {vdd} 22185n 0 46875n 0) r=21875n
vsmp_n7 smp_on_n7 0 pwl(0 0 100n 0 102n {vdd} 21875n {vdd} 21877n 0 22183n 0 22185n {vdd} 46875n {vdd}) r=21875n
vsmp8 smp_on8 0 pwl(0 {vdd} 100n {vdd} 102n 0 25000n 0 25002n {vdd} 25308n {vdd} 25310n 0 50000n 0) r=25000n
vsmp_n8 smp_on_n8 0 pwl(0 0 100n 0 102n {vdd} 25000n {vdd} 25002n 0 25308n 0 25310n {vdd} 50000n {vdd}) r=25000n
vrst rst_on 0 pwl(0 {vdd} 620n {vdd} 622n 0 3125n 0 3437.5n 0 3439.5n {vdd} 3745n {vdd} 3747n 0 6250n 0) r=3125n
vrst_n rst_on_n 0 pwl(0 0 620n 0 622n {vdd} 3125n {vdd} 3437.5n {vdd} 3439.5n 0 3745n 0 3747n {vdd} 6250n {vdd}) r=3125n

* The sink gate sits behind gigaohms; a first guess near VSNK avoids the transient fallback at ss_cold.
.nodeset v(xcascode.sg)=0.85

.save v(int) v(vrst) v(xcascode.sg) v(vsnk) v(xcascode.x) v(ch1) v(ch2) v(ch3) v(ch4) v(ch5) v(ch6) v(ch7) v(ch8)
.tran 5n 2.2m 0 50n

.control
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0
run
wrdata far_channel.dat v(ch1) v(ch2) v(ch3) v(ch4) v(ch5) v(ch6) v(ch7) v(ch8)
shell sh $ROOT/sim/cpu_seconds.sh
.endc

.end

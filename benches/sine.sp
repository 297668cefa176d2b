* sine: channel 4 driven by a full-scale 7.5 kHz sine in record mode, gain read by a fit (run by hand)
* COLUMN TOP
.include $ROOT/cells/column.spice

* SOLVER
* Trapezoidal steps run faster than gear and gave the same channel gains to 0.03% at tt. KLU is left
* out because it loses the operating point at ss_cold. The default gmin of 1 pS drains the pixel gates and
* the sink gate, which sit behind hundreds of gigaohms, by about 0.7 uV/us, so it is set far below them.
.option method=trap gmin=1e-16

.param vdd=1.2 vddp=1.8
.param tclk=312.5n edge=2n trelease=0.5u

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg

* CLOCK, RESET, MODE
vclk clk_source 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_source clk 1k
vrstn rstn_source 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
rrstn rstn_source rst_n 1k
vmode mode_source 0 pwl(0 0 {tmode} 0 {tmode+edge} {vdd})
rmode mode_source mode 1k

* ELECTRODES
* Each site: signal, 300 mV interface offset, 10 kOhm spreading, 1 nF double layer with 1 GOhm.
* Channel 4 carries the sine from tsine on, starting at zero phase so that its gate starts at VB. The
* other channels are quiet.
vref tissue ref_a 0.3
rref_spread ref_a ref_b 10k
cref_dl ref_b 0 1n
rref_dl ref_b 0 1g
vsig1 tissue s1 dc 0
vsig2 tissue s2 dc 0
vsig3 tissue s3 dc 0
vsig4 tissue s4 sin(0 {amplitude} {tone} {tsine} 0 0)
vsig5 tissue s5 dc 0
vsig6 tissue s6 dc 0
vsig7 tissue s7 dc 0
vsig8 tissue s8 dc 0
voff1 s1 o1 0.3
voff2 s2 o2 0.3
voff3 s3 o3 0.3
voff4 s4 o4 0.3
voff5 s5 o5 0.3
voff6 s6 o6 0.3
voff7 s7 o7 0.3
voff8 s8 o8 0.3
rspread1 o1 d1 10k
rspread2 o2 d2 10k
rspread3 o3 d3 10k
rspread4 o4 d4 10k
rspread5 o5 d5 10k
rspread6 o6 d6 10k
rspread7 o7 d7 10k
rspread8 o8 d8 10k
cdl1 d1 e1 1n
cdl2 d2 e2 1n
cdl3 d3 e3 1n
cdl4 d4 e4 1n
cdl5 d5 e5 1n
cdl6 d6 e6 1n
cdl7 d7 e7 1n
cdl8 d8 e8 1n
rdl1 d1 e1 1g
rdl2 d2 e2 1g
rdl3 d3 e3 1g
rdl4 d4 e4 1g
rdl5 d5 e5 1g
rdl6 d6 e6 1g
rdl7 d7 e7 1g
rdl8 d8 e8 1g

* COLUMN
xcol e1 e2 e3 e4 e5 e6 e7 e8 iref clk mode rst_n out1 out2 out3 out4 out5 out6 out7 out8 out_int
+ strobe frame vddp vdd vdump 0 column

* LOADS
cout1 out1 0 2p
cout2 out2 0 2p
cout3 out3 0 2p
cout4 out4 0 2p
cout5 out5 0 2p
cout6 out6 0 2p
cout7 out7 0 2p
cout8 out8 0 2p
cout_int out_int 0 2p
rout1 out1 0 10meg
rout2 out2 0 10meg
rout3 out3 0 10meg
rout4 out4 0 10meg
rout5 out5 0 10meg
rout6 out6 0 10meg
rout7 out7 0 10meg
rout8 out8 0 10meg
rout_int out_int 0 10meg
cstrobe strobe 0 2p
cframe frame 0 2p

* TONE
* Three periods of 7.5 kHz fill 16 record frames. The fit reads 16 frames from the fourth frame after
* the sine starts, once the hold memory has forgotten the start.
.param amplitude=5m tone=7.5k tsine=51.25u tmode=1

.save v(out4) v(frame) v(s4)
.tran 10n 505u 0 50n

.control
* XSPICE drops trtol to 1 for the whole circuit when a bridge is present; the gain bench keeps 7.
set xtrtol=7
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0
run
wrdata sine_waves.dat v(out4) v(frame) v(s4)
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end

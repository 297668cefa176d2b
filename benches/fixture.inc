* COLUMN TOP
.include $ROOT/cells/column.spice

* SOLVER
* Trapezoidal steps run faster than gear and gave the same channel gains to 0.03% at tt. KLU is left
* out because it loses the operating point at ss_cold. The default gmin of 1 pS drains the pixel gates and
* the sink gate, which sit behind hundreds of gigaohms, by about 0.7 uV/us, so it is set far below them.
.option method=trap gmin=1e-16

.param vdd=1.2 vddp=1.8
.param tclk=312.5n edge=2n trelease=0.5u tstep=200n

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
* The signal steps from a to b at t1, to m at tback and to c at t2.
vref tissue ref_a 0.3
rref_spread ref_a ref_b 10k
cref_dl ref_b 0 1n
rref_dl ref_b 0 1g
vsig1 tissue s1 pwl(0 {a1} {t1} {a1} {t1+tstep} {b1} {tback} {b1} {tback+tstep} {m1} {t2} {m1} {t2+tstep} {c1})
vsig2 tissue s2 pwl(0 {a2} {t1} {a2} {t1+tstep} {b2} {tback} {b2} {tback+tstep} {m2} {t2} {m2} {t2+tstep} {c2})
vsig3 tissue s3 pwl(0 {a3} {t1} {a3} {t1+tstep} {b3} {tback} {b3} {tback+tstep} {m3} {t2} {m3} {t2+tstep} {c3})
vsig4 tissue s4 pwl(0 {a4} {t1} {a4} {t1+tstep} {b4} {tback} {b4} {tback+tstep} {m4} {t2} {m4} {t2+tstep} {c4})
vsig5 tissue s5 pwl(0 {a5} {t1} {a5} {t1+tstep} {b5} {tback} {b5} {tback+tstep} {m5} {t2} {m5} {t2+tstep} {c5})
vsig6 tissue s6 pwl(0 {a6} {t1} {a6} {t1+tstep} {b6} {tback} {b6} {tback+tstep} {m6} {t2} {m6} {t2+tstep} {c6})
vsig7 tissue s7 pwl(0 {a7} {t1} {a7} {t1+tstep} {b7} {tback} {b7} {tback+tstep} {m7} {t2} {m7} {t2+tstep} {c7})
vsig8 tissue s8 pwl(0 {a8} {t1} {a8} {t1+tstep} {b8} {tback} {b8} {tback+tstep} {m8} {t2} {m8} {t2+tstep} {c8})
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

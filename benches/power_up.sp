* power_up: supplies ramped from 0 V, RST_N held low, then every channel steps in its first frames
.include $ROOT/cells/column.spice

* SOLVER
* gmin far below the gigaohm gate nodes, as in the column fixture
.option method=trap gmin=1e-16

.param vdd=1.2 vddp=1.8
.param tclk=312.5n edge=2n tramp=10u trelease=200u tstep=200n

* SUPPLIES AND REFERENCE
* Every supply and the reference current start at 0 V and ramp together.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddp vddp 0 pwl(0 0 {tramp} {vddp})
vdump vdump 0 pwl(0 0 {tramp} {vdd})
iref vdd iref pwl(0 0 {tramp} 2u)
rref vdd iref 100meg

* CLOCK, RESET, MODE
* The clock starts at release, so nothing switches while the gates charge.
vclk clk_source 0 pulse(0 {vdd} {trelease+tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_source clk 1k
vrstn rstn_source 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
rrstn rstn_source rst_n 1k
rmode mode 0 1k

* ELECTRODES
* Each site: signal, 300 mV interface offset, 10 kOhm spreading, 1 nF double layer with 1 GOhm.
* The signal takes a full-scale step at t1, in the gap of frame 2 after channel 8 has taken its
* frame-1 sample and before channel 1 integrates.
.param t1={trelease+25.95u}
.param a1=-5m b1=5m a2=5m b2=-5m a3=-5m b3=5m a4=5m b4=-5m
.param a5=-5m b5=5m a6=5m b6=-5m a7=-5m b7=5m a8=5m b8=-5m
vref tissue ref_a 0.3
rref_spread ref_a ref_b 10k
cref_dl ref_b 0 1n
rref_dl ref_b 0 1g
vsig1 tissue s1 pwl(0 {a1} {t1} {a1} {t1+tstep} {b1})
vsig2 tissue s2 pwl(0 {a2} {t1} {a2} {t1+tstep} {b2})
vsig3 tissue s3 pwl(0 {a3} {t1} {a3} {t1+tstep} {b3})
vsig4 tissue s4 pwl(0 {a4} {t1} {a4} {t1+tstep} {b4})
vsig5 tissue s5 pwl(0 {a5} {t1} {a5} {t1+tstep} {b5})
vsig6 tissue s6 pwl(0 {a6} {t1} {a6} {t1+tstep} {b6})
vsig7 tissue s7 pwl(0 {a7} {t1} {a7} {t1+tstep} {b7})
vsig8 tissue s8 pwl(0 {a8} {t1} {a8} {t1+tstep} {b8})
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

.save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(frame)
+ v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(xcol.vb) v(xcol.vsnk) v(xcol.xcascode.sg)
+ v(xcol.xpix1.g) v(xcol.xpix2.g) v(xcol.xpix3.g) v(xcol.xpix4.g)
+ v(xcol.xpix5.g) v(xcol.xpix6.g) v(xcol.xpix7.g) v(xcol.xpix8.g) v(xcol.vpr) v(xcol.vsf) v(rst_n)
.tran 10n {trelease+51.5u} 0 50n

.control
* XSPICE drops trtol to 1 for the whole circuit when a bridge is present; the default of 7 halves the
* time points and changed the gains by less than 0.01 dB at tt.
set xtrtol=7
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0

run
if $sim_status ne 0
  echo "Error: the transient did not finish"
  quit 1
end
meas tran release when v(rst_n)=0.6 rise=1

* GATES AFTER RELEASE
* Each gate against its bias 2 us after release and again just before the step, when VSF has risen
* far enough that the sink filter holds the channel charge it took at turn-off. gate9 is the sink gate.
let gate1 = v(xcol.xpix1.g) - v(xcol.vb)
let gate2 = v(xcol.xpix2.g) - v(xcol.vb)
let gate3 = v(xcol.xpix3.g) - v(xcol.vb)
let gate4 = v(xcol.xpix4.g) - v(xcol.vb)
let gate5 = v(xcol.xpix5.g) - v(xcol.vb)
let gate6 = v(xcol.xpix6.g) - v(xcol.vb)
let gate7 = v(xcol.xpix7.g) - v(xcol.vb)
let gate8 = v(xcol.xpix8.g) - v(xcol.vb)
let gate9 = v(xcol.xcascode.sg) - v(xcol.vsnk)
let t_early = release + 2u
let t_late = release + 25.5u
let gate_error_mv = 0
foreach k 1 2 3 4 5 6 7 8 9
  meas tran early$k find gate$k at=$&t_early
  meas tran late$k find gate$k at=$&t_late
  let early_mv$k = early$k * 1e3
  let late_mv$k = late$k * 1e3
  print early_mv$k late_mv$k
  if abs(early_mv$k) gt gate_error_mv
    let gate_error_mv = abs(early_mv$k)
  end
  if abs(late_mv$k) gt gate_error_mv
    let gate_error_mv = abs(late_mv$k)
  end
end
print gate_error_mv

* FRAME EDGES
* The step at t1 assumes that frame 1 starts 0.63 us after release.
meas tran f1 when v(frame)=0.6 rise=1
meas tran f2 when v(frame)=0.6 rise=2
meas tran f3 when v(frame)=0.6 rise=3
let record_frame_us = (f3 - f2) * 1e6
let first_frame_us = (f1 - release) * 1e6
print first_frame_us record_frame_us
let mode_ok = (record_frame_us gt 24.9) & (record_frame_us lt 25.1) & (first_frame_us gt 0.6) & (first_frame_us lt 0.66)
if mode_ok lt 0.5
  echo "Error: the sequencer did not start its 25 us record frames 0.63 us after release"
end

* CHANNELS
* a holds each channel's first sample after release, b its second, which has the step.
let ta = f2 + 0.33u
let tb = f3 + 0.33u
let channels_ok = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran out_a$k find v(out$k) at=$&ta
  meas tran out_b$k find v(out$k) at=$&tb
  meas tran in_a$k find v(s$k) at=$&ta
  meas tran in_b$k find v(s$k) at=$&tb
  let gain$k = (out_b$k - out_a$k) / (in_b$k - in_a$k)
  let in_range$k = (out_a$k gt 0.05) & (out_a$k lt 0.7) & (out_b$k gt 0.05) & (out_b$k lt 0.7)
  let follows$k = (gain$k lt -5) & (gain$k gt -20) & (in_range$k gt 0.5)
  print out_a$k out_b$k gain$k follows$k
  let channels_ok = channels_ok + follows$k
end
if mode_ok lt 0.5
  let channels_ok = 0
end
print channels_ok

* RUN TIME
rusage time
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end

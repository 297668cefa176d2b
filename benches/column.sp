* column: every channel stepped in record mode, then in fast mode
.include $ROOT/benches/fixture.inc

* STEPS
* Levels a, b, c stay within +-5 mV, with steps of both signs and unequal sizes.
.param t1=50.25u tmode=55u tback=80u t2=100.875u
.param a1=-5m b1=5m c1=-3m a2=5m b2=-5m c2=2m a3=-2m b3=4m c3=-4m a4=3m b4=-5m c4=5m
.param a5=0 b5=5m c5=-5m a6=4m b6=-1m c6=3m a7=-5m b7=1m c7=-2m a8=2m b8=-4m c8=4m
.param m1=b1 m2=b2 m3=b3 m4=b4 m5=b5 m6=b6 m7=b7 m8=b8

.save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out_int) v(frame) v(strobe) v(mode)
+ v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(vdd) v(vddp) v(vdump) i(vdd) i(vddp) i(vdump)
.tran 10n 116u 0 50n

.control
* XSPICE drops trtol to 1 for the whole circuit when a bridge is present; the default of 7 halves the
* time points and changed the gains by less than 0.01 dB at tt.
set xtrtol=7
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0
run
wrdata column_waves.dat v(out1) v(out4) v(out5) v(out_int) v(frame) v(strobe) v(mode)

* FRAME EDGES
* The record frame starts 1.25 us after time zero and fast mode at the fourth frame; f_n and g_n are
* record and fast frame starts.
meas tran f3 when v(frame)=0.6 rise=3
meas tran f4 when v(frame)=0.6 rise=4
meas tran g3 when v(frame)=0.6 rise=6
meas tran g4 when v(frame)=0.6 rise=7
let record_frame_us = (f4 - f3) * 1e6
let fast_frame_us = (g4 - g3) * 1e6
print record_frame_us fast_frame_us
let mode_ok = (record_frame_us gt 24.9) & (record_frame_us lt 25.1) & (fast_frame_us gt 12.4) & (fast_frame_us lt 12.6)
if mode_ok lt 0.5
  echo "Error: the sequencer did not run 25 us record frames and then 12.5 us fast frames"
end

* READ TIMES
* a before the record step, b one frame after it, c before the fast step, d one frame after it
let ta = f3 - 1.2u
let tb = f4 + 1u
let tc = g3 - 1.2u
let td = g4 + 1u

* CHANNELS
let channels_ok = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran out_a$k find v(out$k) at=$&ta
  meas tran out_b$k find v(out$k) at=$&tb
  meas tran out_c$k find v(out$k) at=$&tc
  meas tran out_d$k find v(out$k) at=$&td
  meas tran in_a$k find v(s$k) at=$&ta
  meas tran in_b$k find v(s$k) at=$&tb
  meas tran in_c$k find v(s$k) at=$&tc
  meas tran in_d$k find v(s$k) at=$&td
  let record_gain$k = (out_b$k - out_a$k) / (in_b$k - in_a$k)
  let fast_gain$k = (out_d$k - out_c$k) / (in_d$k - in_c$k)
  let in_range$k = (out_a$k gt 0.05) & (out_a$k lt 0.7) & (out_b$k gt 0.05) & (out_b$k lt 0.7) & (out_c$k gt 0.05) & (out_c$k lt 0.7) & (out_d$k gt 0.05) & (out_d$k lt 0.7)
  let follows$k = (record_gain$k lt -5) & (record_gain$k gt -20) & (fast_gain$k lt -5) & (fast_gain$k gt -20) & (in_range$k gt 0.5)
  print record_gain$k fast_gain$k follows$k
  let channels_ok = channels_ok + follows$k
end
if mode_ok lt 0.5
  let channels_ok = 0
end
print channels_ok

* POWER
* Record mode, VDDP and VDD only: the dump current is not credited.
let supply_w = -v(vddp) * i(vddp) - v(vdd) * i(vdd)
meas tran power_w avg supply_w from=$&f3 to=$&f4
let power_uw = power_w * 1e6
print power_uw

* The chip ties VDUMP to VDD, so the base reuses the dumped pixel current. This figure credits it.
let tied_w = supply_w - v(vdump) * i(vdump)
meas tran power_tied_w avg tied_w from=$&f3 to=$&f4
let power_tied_uw = power_tied_w * 1e6
print power_tied_uw
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end

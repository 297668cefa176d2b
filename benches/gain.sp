* gain: +5 mV on channel 4 and -5 mV on channel 5 in record mode, then the same steps in fast mode
.include $ROOT/benches/fixture.inc

* STEPS
* The pixel's even-order term sets the two signs about 0.45 dB apart, so each sign has its own channel.
* Both return to their bias level after the record read and then take the same step in fast mode, so
* both modes see each pixel at one operating point.
.param t1=50.25u tmode=105u tback=128u t2=163.375u
.param a1=0 b1=0 c1=0 a2=0 b2=0 c2=0 a3=0 b3=0 c3=0 a4=0 b4=5m c4=5m
.param a5=0 b5=-5m c5=-5m a6=0 b6=0 c6=0 a7=0 b7=0 c7=0 a8=0 b8=0 c8=0
.param m1=0 m2=0 m3=0 m4=0 m5=0 m6=0 m7=0 m8=0

.save v(out4) v(out5) v(frame) v(s4) v(s5) v(xcol.vddp4) v(xcol.xpix4.d1)
.tran 10n 202.5u 0 50n

.control
* XSPICE drops trtol to 1 for the whole circuit when a bridge is present; the default of 7 halves the
* time points and changed the gains by less than 0.01 dB at tt.
set xtrtol=7
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0
run

* FRAME EDGES
* The record frame starts 1.25 us after time zero; f_n and g_n are record and fast frame starts.
meas tran f2 when v(frame)=0.6 rise=3
meas tran f3 when v(frame)=0.6 rise=4
meas tran f5 when v(frame)=0.6 rise=6
meas tran g1 when v(frame)=0.6 rise=7
meas tran g2 when v(frame)=0.6 rise=8
meas tran g3 when v(frame)=0.6 rise=9
meas tran g6 when v(frame)=0.6 rise=12
let record_frame_us = (f3 - f2) * 1e6
let fast_frame_us = (g3 - g2) * 1e6
print record_frame_us fast_frame_us
let mode_ok = (record_frame_us gt 24.9) & (record_frame_us lt 25.1) & (fast_frame_us gt 12.4) & (fast_frame_us lt 12.6)
if mode_ok lt 0.5
  echo "Error: the sequencer did not run 25 us record frames and then 12.5 us fast frames"
end

* READ TIMES
* a before the record step, b three frames after it, c before the fast step, d three frames after it
let ta = f2 - 1.2u
let tb = f5 + 1u
let tc = g3 - 1.2u
let td = g6 + 0.5u

* GAIN
* rise is channel 4's positive step and fall channel 5's negative one
foreach k 4 5
  meas tran out_a$k find v(out$k) at=$&ta
  meas tran out_b$k find v(out$k) at=$&tb
  meas tran out_c$k find v(out$k) at=$&tc
  meas tran out_d$k find v(out$k) at=$&td
  meas tran in_a$k find v(s$k) at=$&ta
  meas tran in_b$k find v(s$k) at=$&tb
  meas tran in_c$k find v(s$k) at=$&tc
  meas tran in_d$k find v(s$k) at=$&td
  let record_db$k = 20 * log10(abs((out_b$k - out_a$k) / (in_b$k - in_a$k)))
  let fast_db$k = 20 * log10(abs((out_d$k - out_c$k) / (in_d$k - in_c$k)))
end
let record_rise_db = record_db4
let record_fall_db = record_db5
let fast_rise_db = fast_db4
let fast_fall_db = fast_db5
let fast_delta_rise_db = abs(fast_rise_db - record_rise_db)
let fast_delta_fall_db = abs(fast_fall_db - record_fall_db)
print record_rise_db record_fall_db fast_rise_db fast_fall_db fast_delta_rise_db fast_delta_fall_db

* ROW FIGURES
* The record figure is the sign whose gain lies nearer a bound of the 17 to 22 dB window, and the fast
* match is the worse sign.
let margin_rise = min(record_rise_db - 17, 22 - record_rise_db)
let margin_fall = min(record_fall_db - 17, 22 - record_fall_db)
if margin_rise lt margin_fall
  let record_db = record_rise_db
  let fast_db = fast_rise_db
else
  let record_db = record_fall_db
  let fast_db = fast_fall_db
end
let fast_delta_db = max(fast_delta_rise_db, fast_delta_fall_db)
let margin_db = min(margin_rise, margin_fall)
print record_db fast_db fast_delta_db margin_db

* M1 HEADROOM
let m1_vsd_trace = v(xcol.vddp4) - v(xcol.xpix4.d1)
meas tran m1_vsd avg m1_vsd_trace from=$&ta to=$&tb
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end

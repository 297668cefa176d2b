* crosstalk: channel 4 stepped from -5 to +5 mV, channels 3 and 5 quiet, record mode
.include $ROOT/benches/fixture.inc

.param t1=75.25u tmode=1 tback=1 t2=2
.param a1=0 b1=0 c1=0 a2=0 b2=0 c2=0 a3=0 b3=0 c3=0 a4=-5m b4=5m c4=5m
.param a5=0 b5=0 c5=0 a6=0 b6=0 c6=0 a7=0 b7=0 c7=0 a8=0 b8=0 c8=0
.param m1=b1 m2=b2 m3=b3 m4=b4 m5=b5 m6=b6 m7=b7 m8=b8

.save v(out3) v(out4) v(out5) v(out8) v(frame) v(tissue)
.tran 10n 153u 0 50n

.control
* XSPICE drops trtol to 1 for the whole circuit when a bridge is present; the default of 7 halves the
* time points and changed the gains by less than 0.01 dB at tt.
set xtrtol=7
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0
run

* READS
* Three frames before and after the step, so the hold memory of the start falls below 30 uV.
meas tran f3 when v(frame)=0.6 rise=4
meas tran f6 when v(frame)=0.6 rise=7
let ta = f3 - 1.2u
let tb = f6 + 1u
meas tran out3_a find v(out3) at=$&ta
meas tran out3_b find v(out3) at=$&tb
meas tran out4_a find v(out4) at=$&ta
meas tran out4_b find v(out4) at=$&tb
meas tran out5_a find v(out5) at=$&ta
meas tran out5_b find v(out5) at=$&tb
meas tran out8_a find v(out8) at=$&ta
let own = abs(out4_b - out4_a)
let next_db = 20 * log10(max(abs(out5_b - out5_a), 1e-9) / own)
let previous_db = 20 * log10(max(abs(out3_b - out3_a), 1e-9) / own)
let worst_db = max(next_db, previous_db)
print own next_db previous_db worst_db

* FAR CHANNEL AND DROOP
* Channel 8 is sampled at every frame start, so it is read just before two of its own samples, and its
* droop is read from 3 us after a sample, when its buffer has settled from the sampling pedestal, to
* just before the next one.
meas tran f5 when v(frame)=0.6 rise=6
let tc = f6 - 1.2u
let td = f5 + 3u
meas tran out8_c find v(out8) at=$&tc
meas tran out8_d find v(out8) at=$&td
let far_db = 20 * log10(max(abs(out8_c - out8_a), 1e-9) / own)
let droop_uv = (out8_c - out8_d) * 1e6
meas tran tissue_a find v(tissue) at=$&ta
meas tran tissue_b find v(tissue) at=$&tb
let tissue_step_uv = (tissue_b - tissue_a) * 1e6
print far_db droop_uv tissue_step_uv
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end

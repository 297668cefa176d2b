* model record: a 5 mV step on channel 4 in record mode, read one sample later, for the model's agreement row
.include $ROOT/benches/fixture.inc

* STEP
* The step lands in slot 8 of the second frame, so channel 4 samples twice before it and once after.
* Each sample adds the sampling switch's pedestal to the held value with the hold memory, and a read
* after a single sample from reset kept a tenth of it, 0.1 dB of the step at tt. The model reads the
* same samples with the same memory. MODE stays low, and the later steps of the fixture fall after the run.
.param t1=50.25u tmode=1 tback=1 t2=2
.param a1=0 b1=0 c1=0 a2=0 b2=0 c2=0 a3=0 b3=0 c3=0 a4=0 b4=5m c4=5m
.param a5=0 b5=0 c5=0 a6=0 b6=0 c6=0 a7=0 b7=0 c7=0 a8=0 b8=0 c8=0
.param m1=0 m2=0 m3=0 m4=0 m5=0 m6=0 m7=0 m8=0

.save v(out4) v(frame) v(s4) v(xcol.vrst)
.tran 10n 77.5u 0 50n

.control
set xtrtol=7
optran 1 1 1 0 1u 0
run

* FRAME EDGES
meas tran f3 when v(frame)=0.6 rise=3
meas tran f4 when v(frame)=0.6 rise=4
let record_frame_us = (f4 - f3) * 1e6
if (record_frame_us lt 24.9) | (record_frame_us gt 25.1)
  echo "Error: the sequencer did not run 25 us record frames"
end

* READS
let ta = f3 - 1.2u
let tb = f4 + 1u
meas tran out_a find v(out4) at=$&ta
meas tran out_b find v(out4) at=$&tb
meas tran in_a find v(s4) at=$&ta
meas tran in_b find v(s4) at=$&tb
meas tran vrst_a find v(xcol.vrst) at=$&ta
let record_db = 20 * log10(abs((out_b - out_a) / (in_b - in_a)))
print out_a out_b in_a in_b vrst_a record_db
shell sh $ROOT/sim/cpu_seconds.sh
.endc

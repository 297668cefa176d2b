* power frame: the column's supply power over one record frame with quiet inputs, for the power bench
.include $ROOT/benches/fixture.inc

* INPUTS
* The electrodes stay at their offsets and MODE stays low; the fixture's steps fall after the run.
.param t1=1 tmode=1 tback=1 t2=2
.param a1=0 b1=0 c1=0 a2=0 b2=0 c2=0 a3=0 b3=0 c3=0 a4=0 b4=0 c4=0
.param a5=0 b5=0 c5=0 a6=0 b6=0 c6=0 a7=0 b7=0 c7=0 a8=0 b8=0 c8=0
.param m1=0 m2=0 m3=0 m4=0 m5=0 m6=0 m7=0 m8=0

.save v(frame) v(vdd) v(vddp) i(vdd) i(vddp)
.tran 10n 52u 0 50n

.control
set xtrtol=7
optran 1 1 1 0 1u 0
run

* FRAME EDGES
meas tran f1 when v(frame)=0.6 rise=1
meas tran f2 when v(frame)=0.6 rise=2
meas tran f3 when v(frame)=0.6 rise=3
let record_frame_us = (f3 - f2) * 1e6
if (record_frame_us lt 24.9) | (record_frame_us gt 25.1)
  echo "Error: the sequencer did not run 25 us record frames"
end

* POWER
* VDDP and VDD only: the dump current is not credited. The second frame is the figure: at tt it read
* 128.98 uW, the third 128.98 uW and the first 128.49 uW, so the first is printed beside it as a check.
let supply_w = -v(vddp) * i(vddp) - v(vdd) * i(vdd)
meas tran first_w avg supply_w from=$&f1 to=$&f2
meas tran second_w avg supply_w from=$&f2 to=$&f3
let first_frame_uw = first_w * 1e6
let transistors_uw = second_w * 1e6
print first_frame_uw transistors_uw
.endc

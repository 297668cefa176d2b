* out_int: OUT_INT at the falling edge of STROBE against the same stage settled on the same INT

* SOLVER
.option method=trap gmin=1e-16

.param vdd=1.2 vddp=1.8
.param tclk=312.5n e=1n trelease=0.5u tstep=100n fast=0
.param h={tclk/2} s0={trelease+0.75u}
.param ds={(1-fast)*20*h+fast*10*h} samp={(1-fast)*2*h+fast*h}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg
vrstn rstn_source 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
rrstn rstn_source rst_n 1k

* PHASES
* The sequencer's outputs for one frame and one slot in the mode set by fast, with the edges of its
* output bridges: STROBE high for the sample phase of every slot, Ci reset after it, then INT, and
* SMP_N of the channel before. Until s0 everything is in the reset state. A second analysis of
* this deck cannot restart the d_cosim sequencer, so sources stand in for it here.
vd_strobe d_strobe 0 pulse(0 {vdd} {s0} {e} {e} {samp-e} {ds})
vd_frame d_frame 0 pulse(0 {vdd} {s0} {e} {e} {ds-e} {8*ds})
vd_fast d_fast 0 {fast*vdd}
vd_rstn d_rstn 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+samp} {vdd} {s0+samp+e} 0 {s0+2*samp} 0
+ {s0+2*samp+e} {vdd} {s0+1*ds+samp} {vdd} {s0+1*ds+samp+e} 0 {s0+1*ds+2*samp} 0
+ {s0+1*ds+2*samp+e} {vdd} {s0+2*ds+samp} {vdd} {s0+2*ds+samp+e} 0 {s0+2*ds+2*samp} 0
+ {s0+2*ds+2*samp+e} {vdd} {s0+3*ds+samp} {vdd} {s0+3*ds+samp+e} 0 {s0+3*ds+2*samp} 0
+ {s0+3*ds+2*samp+e} {vdd} {s0+4*ds+samp} {vdd} {s0+4*ds+samp+e} 0 {s0+4*ds+2*samp} 0
+ {s0+4*ds+2*samp+e} {vdd} {s0+5*ds+samp} {vdd} {s0+5*ds+samp+e} 0 {s0+5*ds+2*samp} 0
+ {s0+5*ds+2*samp+e} {vdd} {s0+6*ds+samp} {vdd} {s0+6*ds+samp+e} 0 {s0+6*ds+2*samp} 0
+ {s0+6*ds+2*samp+e} {vdd} {s0+7*ds+samp} {vdd} {s0+7*ds+samp+e} 0 {s0+7*ds+2*samp} 0
+ {s0+7*ds+2*samp+e} {vdd} {s0+8*ds+samp} {vdd} {s0+8*ds+samp+e} 0 {s0+8*ds+2*samp} 0
+ {s0+8*ds+2*samp+e} {vdd})
vd_int d_int 0 pwl(0 0 {s0+2*samp} 0 {s0+2*samp+e} {vdd} {s0+1*ds} {vdd} {s0+1*ds+e} 0
+ {s0+1*ds+2*samp} 0 {s0+1*ds+2*samp+e} {vdd} {s0+2*ds} {vdd} {s0+2*ds+e} 0 {s0+2*ds+2*samp} 0
+ {s0+2*ds+2*samp+e} {vdd} {s0+3*ds} {vdd} {s0+3*ds+e} 0 {s0+3*ds+2*samp} 0
+ {s0+3*ds+2*samp+e} {vdd} {s0+4*ds} {vdd} {s0+4*ds+e} 0 {s0+4*ds+2*samp} 0
+ {s0+4*ds+2*samp+e} {vdd} {s0+5*ds} {vdd} {s0+5*ds+e} 0 {s0+5*ds+2*samp} 0
+ {s0+5*ds+2*samp+e} {vdd} {s0+6*ds} {vdd} {s0+6*ds+e} 0 {s0+6*ds+2*samp} 0
+ {s0+6*ds+2*samp+e} {vdd} {s0+7*ds} {vdd} {s0+7*ds+e} 0 {s0+7*ds+2*samp} 0
+ {s0+7*ds+2*samp+e} {vdd} {s0+8*ds} {vdd} {s0+8*ds+e} 0 {s0+8*ds+2*samp} 0
+ {s0+8*ds+2*samp+e} {vdd} {s0+9*ds} {vdd} {s0+9*ds+e} 0)
vd_smpn1 d_smpn1 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+1*ds} {vdd} {s0+1*ds+e} 0 {s0+1*ds+samp} 0
+ {s0+1*ds+samp+e} {vdd})
vd_smpn2 d_smpn2 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+2*ds} {vdd} {s0+2*ds+e} 0 {s0+2*ds+samp} 0
+ {s0+2*ds+samp+e} {vdd})
vd_smpn3 d_smpn3 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+3*ds} {vdd} {s0+3*ds+e} 0 {s0+3*ds+samp} 0
+ {s0+3*ds+samp+e} {vdd})
vd_smpn4 d_smpn4 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+4*ds} {vdd} {s0+4*ds+e} 0 {s0+4*ds+samp} 0
+ {s0+4*ds+samp+e} {vdd})
vd_smpn5 d_smpn5 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+5*ds} {vdd} {s0+5*ds+e} 0 {s0+5*ds+samp} 0
+ {s0+5*ds+samp+e} {vdd})
vd_smpn6 d_smpn6 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+6*ds} {vdd} {s0+6*ds+e} 0 {s0+6*ds+samp} 0
+ {s0+6*ds+samp+e} {vdd})
vd_smpn7 d_smpn7 0 pwl(0 0 {s0} 0 {s0+e} {vdd} {s0+7*ds} {vdd} {s0+7*ds+e} 0 {s0+7*ds+samp} 0
+ {s0+7*ds+samp+e} {vdd})
vd_smpn8 d_smpn8 0 pwl(0 0 {s0+samp} 0 {s0+samp+e} {vdd} {s0+8*ds} {vdd} {s0+8*ds+e} 0
+ {s0+8*ds+samp} 0 {s0+8*ds+samp+e} {vdd})

* SIGNAL
* One pixel stays on the wire and feeds X through its own cascode and the shank wire. Its input
* takes a new level of up to 10 mV at the start of every slot, which puts INT up to about 100 mV
* from VRST (full scale and the pixel-to-sink offset), and every sample phase shares charge with a
* hold capacitor left at VRST by the reset.
vsig sig 0 pwl(0 0 {s0+e} 0m {s0+e+tstep} 10m {s0+1*ds+e} 10m {s0+1*ds+e+tstep} -10m
+ {s0+2*ds+e} -10m {s0+2*ds+e+tstep} 6m {s0+3*ds+e} 6m {s0+3*ds+e+tstep} -8m {s0+4*ds+e} -8m
+ {s0+4*ds+e+tstep} 10m {s0+5*ds+e} 10m {s0+5*ds+e+tstep} -4m {s0+6*ds+e} -4m {s0+6*ds+e+tstep} 2m
+ {s0+7*ds+e} 2m {s0+7*ds+e+tstep} -10m {s0+8*ds+e} -10m {s0+8*ds+e+tstep} 0m)
rsig sig elec 10k
xrail vddp vddp_pixel Rparasitic r=4.9
xpix elec wire_far vb vpr vc2 vdd 0 vddp_pixel vdump pixel
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p
xvb_line vb 0 cparasitic c=2p
xvc2_line vc2 0 cparasitic c=2p
xvpr_line vpr 0 cparasitic c=2p

* BASE
xbias iref rst_n vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen
xcascode wire int vdmp vcg vsnk vsf int_on int_on_n dmp_on dmp_on_n vdd 0 wire_cascode
xcore int vrst ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 rst_on rst_on_n half_on half_on_n park_on park_on_n
+ smp_on1 smp_on2 smp_on3 smp_on4 smp_on5 smp_on6 smp_on7 smp_on8
+ smp_on_n1 smp_on_n2 smp_on_n3 smp_on_n4 smp_on_n5 smp_on_n6 smp_on_n7 smp_on_n8 vdd 0 integrator_core

* CHANNEL BUFFERS
xbuf1 ch1 out1 out1 vbp vdd 0 hold_buffer
xbuf2 ch2 out2 out2 vbp vdd 0 hold_buffer
xbuf3 ch3 out3 out3 vbp vdd 0 hold_buffer
xbuf4 ch4 out4 out4 vbp vdd 0 hold_buffer
xbuf5 ch5 out5 out5 vbp vdd 0 hold_buffer
xbuf6 ch6 out6 out6 vbp vdd 0 hold_buffer
xbuf7 ch7 out7 out7 vbp vdd 0 hold_buffer
xbuf8 ch8 out8 out8 vbp vdd 0 hold_buffer
cout1 out1 0 2p
cout2 out2 0 2p
cout3 out3 0 2p
cout4 out4 0 2p
cout5 out5 0 2p
cout6 out6 0 2p
cout7 out7 0 2p
cout8 out8 0 2p
rout1 out1 0 10meg
rout2 out2 0 10meg
rout3 out3 0 10meg
rout4 out4 0 10meg
rout5 out5 0 10meg
rout6 out6 0 10meg
rout7 out7 0 10meg
rout8 out8 0 10meg

* OUT_INT STAGE
* rprobe and rforce are not part of the column. In the transients rprobe joins the stage's gate to
* INT and rforce leaves vforce open; the settled sweep swaps the two values, so vforce alone holds
* the gate.
rprobe int int_gate 1m
rforce int_gate force 1e18
vforce force 0 0.5
xout_int int_gate out_int out_int vbp vdd 0 out_int_buffer
cout_int out_int 0 2p
rout_int out_int 0 10meg

* DRIVERS
xphase d_int d_rstn d_fast d_smpn1 d_smpn2 d_smpn3 d_smpn4 d_smpn5 d_smpn6 d_smpn7 d_smpn8 d_strobe d_frame
+ 0 rst_n 0 clk_b rst_n_b mode_b strobe frame int_on int_on_n dmp_on dmp_on_n rst_on rst_on_n
+ half_on half_on_n park_on park_on_n smp_on1 smp_on2 smp_on3 smp_on4 smp_on5 smp_on6 smp_on7 smp_on8
+ smp_on_n1 smp_on_n2 smp_on_n3 smp_on_n4 smp_on_n5 smp_on_n6 smp_on_n7 smp_on_n8 vdd 0 phase_driver
cstrobe strobe 0 2p
cframe frame 0 2p

.save v(int) v(out_int) v(strobe)

.control
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0

* SAMPLE PHASES
* Nine in each mode: channel 8 from the reset state, then channels 1 to 8 of the frame.
foreach mode 0 1
  alterparam fast = $mode
  reset
  if $mode eq 0
    tran 5n 29.7u 0 20n
  else
    tran 5n 15.7u 0 20n
  end
  if $sim_status ne 0
    echo "Error: the transient did not finish"
    quit 1
  end
  let int_at = vector(9)
  let out_at = vector(9)
  let last_fall = 0
  let k = 0
  while k lt 9
    let edge_number = k + 1
    meas tran strobe_fall when v(strobe)=0.6 fall=$&edge_number
    if strobe_fall le last_fall
      echo "Error: STROBE fall $&edge_number not found"
      quit 1
    end
    let last_fall = strobe_fall
    meas tran int_now find v(int) at=$&strobe_fall
    meas tran out_now find v(out_int) at=$&strobe_fall
    let int_at[k] = int_now
    let out_at[k] = out_now
    let k = k + 1
  end
  if $mode eq 0
    set record_plot = $curplot
  else
    set fast_plot = $curplot
  end
end

* SETTLED STAGE
* The same instance, with its mismatch draw and bias, reads each INT value from vforce alone.
alter rprobe = 1e18
alter rforce = 1m
dc vforce 0.2 0.95 0.5m
if $sim_status ne 0
  echo "Error: the settled sweep did not converge"
  quit 1
end

* SETTLING ERROR
foreach mode 0 1
  if $mode eq 0
    set transient = $record_plot
  else
    set transient = $fast_plot
  end
  let worst = 0
  let k = 0
  while k lt 9
    let level = {$transient}.int_at[k]
    if (level lt 0.2) | (level gt 0.95)
      echo "Error: INT at a strobe lies outside the settled sweep"
      quit 1
    end
    meas dc settled find v(out_int) at=$&level
    let error_mv = ({$transient}.out_at[k] - settled) * 1e3
    print level error_mv
    if abs(error_mv) gt worst
      let worst = abs(error_mv)
    end
    let k = k + 1
  end
  let worst_$mode = worst
end
let out_int_record_mv = worst_0
let out_int_fast_mv = worst_1
let out_int_error_mv = out_int_record_mv
if out_int_fast_mv gt out_int_error_mv
  let out_int_error_mv = out_int_fast_mv
end
print out_int_record_mv out_int_fast_mv out_int_error_mv
rusage time
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end

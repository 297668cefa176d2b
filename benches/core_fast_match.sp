* core_fast_match: held step of the integrator core in fast mode against record mode
.include $ROOT/cells/hold_buffer.spice
.include $ROOT/cells/out_int_buffer.spice
.include $ROOT/cells/bias_gen.spice

.option method=gear gmin=1e-16
.param vdd=1.2 vddp=1.8

* MODE AND PHASES
* fast = 1 integrates half the time on half of Ci. still = 1 opens one long window with no
* current at X and no output impedance, into which a known charge is put on INT.
.param fast=0 still=0
.param half_period=156.25n edge=1n
.param t0={0.4u - 0.38u * still}
.param slot={(20 - 10 * fast) * half_period + 100u * still}
.param window={(16 - 8 * fast) * half_period + 90u * still}
.param sample={(2 - fast) * half_period}
.param step_at={t0 + 4 * slot - 0.5 * sample}
.param current_a={-145n * (1 - still)} current_b={145n * (1 - still)}
.param charge_current={1u * still}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
iref vdd iref 2u
rref vdd iref 100meg
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen

* SOURCE AT X
* The selected pixel's net current behind the cascode's output impedance, the X node's 45 fF of
* cascode, sink and steering junctions, and the steering pair as the cascode cell draws it.
iin vrst x pwl(0 {current_a} {step_at} {current_a} {step_at + 10n} {current_b})
xrout x vrst Rparasitic r={20meg * (1 + 1e20 * still)}
xcx x 0 cparasitic c=45f
xin x int_on int 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xip x int_on_n int vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdn x dmp_on vdmp 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xdp x dmp_on_n vdmp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* CHARGE PROBE
* 75 fC put straight on INT, 100 ns after the window opens, and the same charge on two loose CIA units
icharge vrst int pulse(0 {charge_current} 100n 1n 1n 74n 1)

* PHASE SOURCES
* INT closes at t0 + n slot for one window; DMP breaks 2 ns before and makes 2 ns after. SMP4
* closes 3 ns after INT opens and opens 5 ns before RST closes, and RST opens 5 ns before INT
* closes. Until t0 every hold capacitor and Ci sit on VRST, as in the column's reset state.
vint int_on_s 0 pulse(0 {vdd} {t0} {edge} {edge} {window - edge} {slot})
vint_n int_on_n_s 0 pulse({vdd} 0 {t0} {edge} {edge} {window - edge} {slot})
vdmp dmp_on_s 0 pulse({vdd} 0 {t0 - 3n} {edge} {edge} {window + 4n} {slot})
vdmp_n dmp_on_n_s 0 pulse(0 {vdd} {t0 - 3n} {edge} {edge} {window + 4n} {slot})
vrst rst_on_s 0 pulse({vdd} 0 {t0 - 6n} {edge} {edge} {window + sample + 5n} {slot})
vrst_n rst_on_n_s 0 pulse(0 {vdd} {t0 - 6n} {edge} {edge} {window + sample + 5n} {slot})
vsmp smp_pulse 0 pulse(0 {vdd} {t0 + window + 3n} {edge} {edge} {sample - 9n} {slot})
vsmp_n smp_n_pulse 0 pulse(0 {-vdd} {t0 + window + 3n} {edge} {edge} {sample - 9n} {slot})
vsmp_start smp_start 0 pwl(0 {vdd} {t0 - 11n} {vdd} {t0 - 10n} 0)
vsmp_n_start smp_n_start 0 pwl(0 0 {t0 - 11n} 0 {t0 - 10n} {vdd})
vsmp4 smp_on4_s smp_pulse pwl(0 {vdd} {t0 - 11n} {vdd} {t0 - 10n} 0)
vsmp_n4 smp_on_n4_s smp_n_pulse pwl(0 0 {t0 - 11n} 0 {t0 - 10n} {vdd})
vhalf half_on_s 0 {vdd * (1 - fast)}
vhalf_n half_on_n_s 0 {vdd * fast}
vpark park_on_s 0 {vdd * fast}
vpark_n park_on_n_s 0 {vdd * (1 - fast)}

* DRIVER IMPEDANCE
rint int_on_s int_on 1k
rint_n int_on_n_s int_on_n 1k
rdmp dmp_on_s dmp_on 1k
rdmp_n dmp_on_n_s dmp_on_n 1k
rrst rst_on_s rst_on 1k
rrst_n rst_on_n_s rst_on_n 1k
rhalf half_on_s half_on 1k
rhalf_n half_on_n_s half_on_n 1k
rpark park_on_s park_on 1k
rpark_n park_on_n_s park_on_n 1k
rsmp4 smp_on4_s smp_on4 1k
rsmp_n4 smp_on_n4_s smp_on_n4 1k
rsmp1 smp_start smp_on1 1k
rsmp2 smp_start smp_on2 1k
rsmp3 smp_start smp_on3 1k
rsmp5 smp_start smp_on5 1k
rsmp6 smp_start smp_on6 1k
rsmp7 smp_start smp_on7 1k
rsmp8 smp_start smp_on8 1k
rsmp_n1 smp_n_start smp_on_n1 1k
rsmp_n2 smp_n_start smp_on_n2 1k
rsmp_n3 smp_n_start smp_on_n3 1k
rsmp_n5 smp_n_start smp_on_n5 1k
rsmp_n6 smp_n_start smp_on_n6 1k
rsmp_n7 smp_n_start smp_on_n7 1k
rsmp_n8 smp_n_start smp_on_n8 1k

* CORE
xcore int vrst ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 rst_on rst_on_n half_on half_on_n park_on park_on_n
+ smp_on1 smp_on2 smp_on3 smp_on4 smp_on5 smp_on6 smp_on7 smp_on8
+ smp_on_n1 smp_on_n2 smp_on_n3 smp_on_n4 smp_on_n5 smp_on_n6 smp_on_n7 smp_on_n8 vdd 0 integrator_core

* NEXT STAGES
xbuf1 ch1 out1 out1 vbp vdd 0 hold_buffer
xbuf2 ch2 out2 out2 vbp vdd 0 hold_buffer
xbuf3 ch3 out3 out3 vbp vdd 0 hold_buffer
xbuf4 ch4 out4 out4 vbp vdd 0 hold_buffer
xbuf5 ch5 out5 out5 vbp vdd 0 hold_buffer
xbuf6 ch6 out6 out6 vbp vdd 0 hold_buffer
xbuf7 ch7 out7 out7 vbp vdd 0 hold_buffer
xbuf8 ch8 out8 out8 vbp vdd 0 hold_buffer
xbuf_int int out_int out_int vbp vdd 0 out_int_buffer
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

* DRAWN CIA ALONE
iunits 0 units pulse(0 {charge_current} 100n 1n 1n 74n 1)
runits units 0 1e12
xunit1 units 0 cap_cmim w=49.95u l=49.95u
xunit2 units 0 cap_cmim w=49.95u l=49.95u

.save v(ch4) v(int) v(vrst) v(units)

.control
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0

* HELD STEPS
* Four windows at current_a, then four at current_b; each level is read just before the next
* sample, after four samples of its own.
foreach mode 0 1
  alterparam fast=$mode
  reset
  if $mode eq 0
    tran 2n 25.45u
    let slot = 3.125u
  else
    tran 2n 12.95u
    let slot = 1.5625u
  end
  if $sim_status ne 0
    echo "Error: transient of mode $mode did not run"
    quit 1
  end
  let ta = 0.4u + 4 * slot - 20n
  let tb = 0.4u + 8 * slot - 20n
  meas tran held_a find v(ch4) at=$&ta
  meas tran held_b find v(ch4) at=$&tb
  let step = (held_b - held_a) * 1e3
  set step_$mode = "$&step"
end
let record_step_mv = $step_0
let fast_step_mv = $step_1
let fast_delta_db = abs(20 * log10(fast_step_mv / record_step_mv))
print record_step_mv fast_step_mv fast_delta_db

* CAPACITANCE ON INT IN BOTH HALF STATES
* Read 5 ns before the charge and 1.1 us after it, once the OUT_INT stage has followed.
alterparam still=1
foreach mode 0 1
  alterparam fast=$mode
  reset
  tran 1n 1.3u
  if $sim_status ne 0
    echo "Error: charge run of mode $mode did not run"
    quit 1
  end
  let across = v(int) - v(vrst)
  meas tran int_before find across at=95n
  meas tran int_after find across at=1.25u
  meas tran units_before find v(units) at=95n
  meas tran units_after find v(units) at=1.25u
  let int_pf = 75e-3 / (int_after - int_before)
  let units_pf = 75e-3 / (units_after - units_before)
  set int_pf_$mode = "$&int_pf"
  set units_pf = "$&units_pf"
end
* int_fixed_ff is what does not halve in fast mode, and cib_extra_ff what CIB's side adds in record
* mode beyond one pair of units.
let int_record_pf = $int_pf_0
let int_fast_pf = $int_pf_1
let cia_units_pf = $units_pf
let int_fixed_ff = (int_fast_pf - cia_units_pf) * 1e3
let cib_extra_ff = (int_record_pf - int_fast_pf - cia_units_pf) * 1e3
print int_record_pf int_fast_pf cia_units_pf int_fixed_ff cib_extra_ff
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end

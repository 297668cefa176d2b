* vrst_settling: VRST follower after the charge-sharing kick at a slot start
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include ../cells/bias_gen.spice
.include ../cells/integrator_core.spice
.include ../cells/hold_buffer.spice

.option method=gear gmin=1e-16
.param vdd=1.2 vddp=1.8
.param edge=2n h=156.25n

* Timeline. INT is charged 150 mV away from VRST while the hold capacitor keeps VRST, so closing
* SMP1 moves about a quarter of that step onto VRST. The sample phase is 2 h in record mode and 1 h in
* fast mode, and reset follows it 5 ns after SMP1 opens.
.param tsmp_open=20n trst_open=40n tcharge=100n tcharged=2.1u tkick=2.5u
.param trec_open={tkick+2*h} tfast_open={tkick+h}
.param swing=0.15

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}

* PHASE LINES
* Each switch gate is driven through 1 kOhm with 2 ns edges, as the phase driver's last stage.
vsmp_rec smp_rec_src 0 pwl(0 {vdd} {tsmp_open} {vdd} {tsmp_open+edge} 0 {tkick} 0 {tkick+edge} {vdd}
+ {trec_open} {vdd} {trec_open+edge} 0)
vsmpn_rec smpn_rec_src 0 pwl(0 0 {tsmp_open} 0 {tsmp_open+edge} {vdd} {tkick} {vdd} {tkick+edge} 0
+ {trec_open} 0 {trec_open+edge} {vdd})
vrst_rec rst_rec_src 0 pwl(0 {vdd} {trst_open} {vdd} {trst_open+edge} 0 {trec_open+5n} 0 {trec_open+5n+edge} {vdd})
vrstn_rec rstn_rec_src 0 pwl(0 0 {trst_open} 0 {trst_open+edge} {vdd} {trec_open+5n} {vdd} {trec_open+5n+edge} 0)
vsmp_fast smp_fast_src 0 pwl(0 {vdd} {tsmp_open} {vdd} {tsmp_open+edge} 0 {tkick} 0 {tkick+edge} {vdd}
+ {tfast_open} {vdd} {tfast_open+edge} 0)
vsmpn_fast smpn_fast_src 0 pwl(0 0 {tsmp_open} 0 {tsmp_open+edge} {vdd} {tkick} {vdd} {tkick+edge} 0
+ {tfast_open} 0 {tfast_open+edge} {vdd})
vrst_fast rst_fast_src 0 pwl(0 {vdd} {trst_open} {vdd} {trst_open+edge} 0 {tfast_open+5n} 0 {tfast_open+5n+edge} {vdd})
vrstn_fast rstn_fast_src 0 pwl(0 0 {trst_open} 0 {trst_open+edge} {vdd} {tfast_open+5n} {vdd} {tfast_open+5n+edge} 0)
rsmp_rec smp_rec_src smp_rec 1k
rsmpn_rec smpn_rec_src smpn_rec 1k
rrst_rec rst_rec_src rst_rec 1k
rrstn_rec rstn_rec_src rstn_rec 1k
rsmp_fast smp_fast_src smp_fast 1k
rsmpn_fast smpn_fast_src smpn_fast 1k
rrst_fast rst_fast_src rst_fast 1k
rrstn_fast rstn_fast_src rstn_fast 1k

* INT STEP
* A source 150 mV above or below VRST charges INT through 20 kOhm and a kit transmission gate,
* which opens before the kick, so INT starts the sample phase a full swing from the held value
* at every corner.
eup_rec src_up_rec_base 0 vrst_up_rec 0 1
edown_rec src_down_rec_base 0 vrst_down_rec 0 1
eup_fast src_up_fast_base 0 vrst_up_fast 0 1
edown_fast src_down_fast_base 0 vrst_down_fast 0 1
vup_rec src_up_rec src_up_rec_base {swing}
vdown_rec src_down_rec src_down_rec_base {-swing}
vup_fast src_up_fast src_up_fast_base {swing}
vdown_fast src_down_fast src_down_fast_base {-swing}
rup_rec src_up_rec feed_up_rec 20k
rdown_rec src_down_rec feed_down_rec 20k
rup_fast src_up_fast feed_up_fast 20k
rdown_fast src_down_fast feed_down_fast 20k
vchg chg_src 0 pwl(0 0 {tcharge} 0 {tcharge+edge} {vdd} {tcharged} {vdd} {tcharged+edge} 0)
vchgn chgn_src 0 pwl(0 {vdd} {tcharge} {vdd} {tcharge+edge} 0 {tcharged} 0 {tcharged+edge} {vdd})
rchg chg_src chg 1k
rchgn chgn_src chgn 1k
xgn_up_rec feed_up_rec chg int_up_rec 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgp_up_rec feed_up_rec chgn int_up_rec vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgn_down_rec feed_down_rec chg int_down_rec 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgp_down_rec feed_down_rec chgn int_down_rec vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgn_up_fast feed_up_fast chg int_up_fast 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgp_up_fast feed_up_fast chgn int_up_fast vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgn_down_fast feed_down_fast chg int_down_fast 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgp_down_fast feed_down_fast chgn int_down_fast vdd sg13_lv_pmos w=4u l=0.13u ng=2

* FOLLOWER, CI AND HOLD CAPACITORS
* Four copies: INT above and below VRST, in record mode (HALF joined) and fast mode (PARK).
iref_up_rec vdd iref_up_rec 2u
iref_down_rec vdd iref_down_rec 2u
iref_up_fast vdd iref_up_fast 2u
iref_down_fast vdd iref_down_fast 2u
rref_up_rec vdd iref_up_rec 100meg
rref_down_rec vdd iref_down_rec 100meg
rref_up_fast vdd iref_up_fast 100meg
rref_down_fast vdd iref_down_fast 100meg
xbias_up_rec iref_up_rec vdd vb1 vpr1 vc21 vcg1 vsnk1 vsf1 vrst_up_rec vrst_up_rec vdmp1 vbp1 vddp vdd 0 bias_gen
xbias_down_rec iref_down_rec vdd vb2 vpr2 vc22 vcg2 vsnk2 vsf2 vrst_down_rec vrst_down_rec vdmp2 vbp2 vddp vdd 0 bias_gen
xbias_up_fast iref_up_fast vdd vb3 vpr3 vc23 vcg3 vsnk3 vsf3 vrst_up_fast vrst_up_fast vdmp3 vbp3 vddp vdd 0 bias_gen
xbias_down_fast iref_down_fast vdd vb4 vpr4 vc24 vcg4 vsnk4 vsf4 vrst_down_fast vrst_down_fast vdmp4 vbp4 vddp vdd 0 bias_gen
xcore_up_rec int_up_rec vrst_up_rec ch_up_rec c2_1 c3_1 c4_1 c5_1 c6_1 c7_1 c8_1 rst_rec rstn_rec vdd 0 0 vdd
+ smp_rec 0 0 0 0 0 0 0 smpn_rec vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xcore_down_rec int_down_rec vrst_down_rec ch_down_rec c2_2 c3_2 c4_2 c5_2 c6_2 c7_2 c8_2 rst_rec rstn_rec vdd 0 0 vdd
+ smp_rec 0 0 0 0 0 0 0 smpn_rec vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xcore_up_fast int_up_fast vrst_up_fast ch_up_fast c2_3 c3_3 c4_3 c5_3 c6_3 c7_3 c8_3 rst_fast rstn_fast 0 vdd vdd 0
+ smp_fast 0 0 0 0 0 0 0 smpn_fast vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xcore_down_fast int_down_fast vrst_down_fast ch_down_fast c2_4 c3_4 c4_4 c5_4 c6_4 c7_4 c8_4 rst_fast rstn_fast 0 vdd vdd 0
+ smp_fast 0 0 0 0 0 0 0 smpn_fast vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
* Hold capacitors 2 to 8 float behind open switches; these loads give them VRST's DC level, and
* their 150 us time constant keeps them off VRST during the kick.
rhold2_1 c2_1 vrst_up_rec 100meg
rhold3_1 c3_1 vrst_up_rec 100meg
rhold4_1 c4_1 vrst_up_rec 100meg
rhold5_1 c5_1 vrst_up_rec 100meg
rhold6_1 c6_1 vrst_up_rec 100meg
rhold7_1 c7_1 vrst_up_rec 100meg
rhold8_1 c8_1 vrst_up_rec 100meg
rhold2_2 c2_2 vrst_down_rec 100meg
rhold3_2 c3_2 vrst_down_rec 100meg
rhold4_2 c4_2 vrst_down_rec 100meg
rhold5_2 c5_2 vrst_down_rec 100meg
rhold6_2 c6_2 vrst_down_rec 100meg
rhold7_2 c7_2 vrst_down_rec 100meg
rhold8_2 c8_2 vrst_down_rec 100meg
rhold2_3 c2_3 vrst_up_fast 100meg
rhold3_3 c3_3 vrst_up_fast 100meg
rhold4_3 c4_3 vrst_up_fast 100meg
rhold5_3 c5_3 vrst_up_fast 100meg
rhold6_3 c6_3 vrst_up_fast 100meg
rhold7_3 c7_3 vrst_up_fast 100meg
rhold8_3 c8_3 vrst_up_fast 100meg
rhold2_4 c2_4 vrst_down_fast 100meg
rhold3_4 c3_4 vrst_down_fast 100meg
rhold4_4 c4_4 vrst_down_fast 100meg
rhold5_4 c5_4 vrst_down_fast 100meg
rhold6_4 c6_4 vrst_down_fast 100meg
rhold7_4 c7_4 vrst_down_fast 100meg
rhold8_4 c8_4 vrst_down_fast 100meg

* HOLD BUFFERS AND NEXT STAGE
xbuf_up_rec ch_up_rec out_up_rec out_up_rec vbp1 vdd 0 hold_buffer
xbuf_down_rec ch_down_rec out_down_rec out_down_rec vbp2 vdd 0 hold_buffer
xbuf_up_fast ch_up_fast out_up_fast out_up_fast vbp3 vdd 0 hold_buffer
xbuf_down_fast ch_down_fast out_down_fast out_down_fast vbp4 vdd 0 hold_buffer
cl_up_rec out_up_rec 0 2p
cl_down_rec out_down_rec 0 2p
cl_up_fast out_up_fast 0 2p
cl_down_fast out_down_fast 0 2p
rl_up_rec out_up_rec 0 10meg
rl_down_rec out_down_rec 0 10meg
rl_up_fast out_up_fast 0 10meg
rl_down_fast out_down_fast 0 10meg

.save v(vrst_up_rec) v(vrst_down_rec) v(vrst_up_fast) v(vrst_down_fast)
.save v(int_up_rec) v(int_down_rec) v(int_up_fast) v(int_down_fast)

.control
* Without the transient fallback a failed operating point stops the analysis.
optran 1 1 1 0 1u 0
tran 0.2n 3.2u 0 1n
if $sim_status ne 0
  echo "Error: transient did not run"
  quit 1
end

* Control lines cannot read .param values, so the kick time and the sample phases are repeated.
let tkick = 2.5e-6
let h = 156.25e-9
let tend = tkick + h
let phases = vector(4)
let phases[0] = 2
let phases[1] = 2
let phases[2] = 1
let phases[3] = 1
let n = 0
set worst = 0
set worst_error = 0
foreach case up_rec down_rec up_fast down_fast

  * KICK AND BAND
  * The band is 1% of the kick, which is a quarter of the step between INT and the held value, around
  * VRST 5 ns before the kick. The follower's lead network leaves a tail of about half a microsecond,
  * so VRST at the end of the sample phase is no settled value to measure against.
  let t = time
  let v = v(vrst_$case)
  let k = 0
  while t[k] lt (tkick-5e-9)
    let k = k+1
  end
  let before = v[k]
  let int_step = v(int_$case)[k] - before
  while t[k] lt tkick
    let k = k+1
  end
  let kick = 0
  let stop = k
  while t[stop] lt tend
    if abs(v[stop]-before) gt abs(kick)
      let kick = v[stop]-before
    end
    let stop = stop+1
  end
  let band = 0.01*abs(kick)

  * LAST EXCURSION WITHIN THE FAST SAMPLE PHASE
  let j = k
  let last = k
  while j lt stop
    if abs(v[j]-before) gt band
      let last = j
    end
    let j = j+1
  end

  * ERROR WHEN THE SWITCH OPENS
  let tsample = tkick + phases[n]*h
  let s = k
  while t[s] lt tsample
    let s = s+1
  end
  let error = (v[s]-before)*1e6

  let settle = (t[last]-tkick)*1e9
  let settle_ns_$case = settle
  let kick_mv_$case = kick*1e3
  let int_step_mv_$case = int_step*1e3
  let sample_error_uv_$case = error
  print int_step_mv_$case kick_mv_$case settle_ns_$case sample_error_uv_$case
  if settle gt $worst
    set worst = $&settle
  end
  if abs(error) gt abs($worst_error)
    set worst_error = $&error
  end
  let n = n+1
end
let settle_ns = $worst
let sample_error_uv = abs($worst_error)
print settle_ns sample_error_uv
shell sh $ROOT/sim/cpu_seconds.sh
.endc

.end

* buffer: loop gain of every flipped voltage follower into its own load
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include ../cells/hold_buffer.spice
.include ../cells/bias_gen.spice
.include ../cells/out_int_buffer.spice

.param vdd=1.2 vddp=1.8

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
iref vdd iref 2u
rref vdd iref 100meg
iref_bare vdd iref_bare 2u
rref_bare vdd iref_bare 100meg

* VRST FOLLOWER, LOADED
* Each loop is broken between its force and sense nodes by a series voltage and a shunt current
* injection, both zero at DC.
xbias iref vdd vb vpr vc2 vcg vsnk vsf out_vrst sense_vrst vdmp vbp vddp vdd 0 bias_gen
vinj_vrst sense_vrst out_vrst dc 0 ac 0
iinj_vrst 0 sense_vrst dc 0 ac 0

* Ci takes the DC level of VRST through 1 GOhm and sits on 1 uF, so all of it loads VRST in AC.
xcia1 out_vrst int cap_cmim w=49.95u l=49.95u
xcia2 out_vrst int cap_cmim w=49.95u l=49.95u
xcib1 out_vrst int cap_cmim w=49.95u l=49.95u
xcib2 out_vrst int cap_cmim w=49.95u l=49.95u
rint int out_vrst 1g
cint int 0 1u

* VRST FOLLOWER, BARE
* Ci shorted by reset or floating with INT leaves the follower with its decoupling alone.
xbias_bare iref_bare vdd vb_bare vpr_bare vc2_bare vcg_bare vsnk_bare vsf_bare out_bare sense_bare vdmp_bare vbp_bare vddp vdd 0 bias_gen
vinj_bare sense_bare out_bare dc 0 ac 0
iinj_bare 0 sense_bare dc 0 ac 0

* HOLD BUFFER INPUTS
* IN follows VRST and sits on its own hold capacitor, as a held channel does.
elevel_mid level_mid 0 out_vrst 0 1
elevel_high level_high_base 0 out_vrst 0 1
vlevel_high level_high level_high_base 0.15
elevel_low level_low_base 0 out_vrst 0 1
vlevel_low level_low level_low_base -0.15
rin_mid level_mid in_mid 100k
rin_high level_high in_high 100k
rin_low level_low in_low 100k
xch_mid in_mid 0 cap_cmim w=31.57u l=31.57u
xch_high in_high 0 cap_cmim w=31.57u l=31.57u
xch_low in_low 0 cap_cmim w=31.57u l=31.57u

* HOLD BUFFERS
xbuf_mid in_mid out_mid sense_mid vbp vdd 0 hold_buffer
xbuf_high in_high out_high sense_high vbp vdd 0 hold_buffer
xbuf_low in_low out_low sense_low vbp vdd 0 hold_buffer
vinj_mid sense_mid out_mid dc 0 ac 0
vinj_high sense_high out_high dc 0 ac 0
vinj_low sense_low out_low dc 0 ac 0
iinj_mid 0 sense_mid dc 0 ac 0
iinj_high 0 sense_high dc 0 ac 0
iinj_low 0 sense_low dc 0 ac 0

* NEXT STAGE
cl_mid out_mid 0 2p
cl_high out_high 0 2p
cl_low out_low 0 2p
rl_mid out_mid 0 10meg
rl_high out_high 0 10meg
rl_low out_low 0 10meg

* OUT_INT STAGE
* INT on half of Ci, as in fast mode, at the three levels of the hold buffers
rint_mid level_mid int_mid 100k
rint_high level_high int_high 100k
rint_low level_low int_low 100k
xcint_mid1 int_mid 0 cap_cmim w=49.95u l=49.95u
xcint_mid2 int_mid 0 cap_cmim w=49.95u l=49.95u
xcint_high1 int_high 0 cap_cmim w=49.95u l=49.95u
xcint_high2 int_high 0 cap_cmim w=49.95u l=49.95u
xcint_low1 int_low 0 cap_cmim w=49.95u l=49.95u
xcint_low2 int_low 0 cap_cmim w=49.95u l=49.95u
xout_int_mid int_mid out_int_mid sense_int_mid vbp vdd 0 out_int_buffer
xout_int_high int_high out_int_high sense_int_high vbp vdd 0 out_int_buffer
xout_int_low int_low out_int_low sense_int_low vbp vdd 0 out_int_buffer
vinj_int_mid sense_int_mid out_int_mid dc 0 ac 0
vinj_int_high sense_int_high out_int_high dc 0 ac 0
vinj_int_low sense_int_low out_int_low dc 0 ac 0
iinj_int_mid 0 sense_int_mid dc 0 ac 0
iinj_int_high 0 sense_int_high dc 0 ac 0
iinj_int_low 0 sense_int_low dc 0 ac 0
cl_int_mid out_int_mid 0 2p
cl_int_high out_int_high 0 2p
cl_int_low out_int_low 0 2p
rl_int_mid out_int_mid 0 10meg
rl_int_high out_int_high 0 10meg
rl_int_low out_int_low 0 10meg
.save v(out_int_mid) v(sense_int_mid) i(vinj_int_mid) v(out_int_high) v(sense_int_high) i(vinj_int_high)
.save v(out_int_low) v(sense_int_low) i(vinj_int_low)

.save v(out_vrst) v(sense_vrst) i(vinj_vrst) v(out_bare) v(sense_bare) i(vinj_bare)
.save v(out_mid) v(sense_mid) i(vinj_mid) v(out_high) v(sense_high) i(vinj_high)
.save v(out_low) v(sense_low) i(vinj_low)

.control
* Without the transient fallback a failed operating point stops the analysis.
optran 1 1 1 0 1u 0
set worst = 1000
set failed = 0

foreach loop mid high low vrst bare int_mid int_high int_low

  * VOLTAGE INJECTION
  alter vinj_$loop acmag=1
  ac dec 20 1 1g
  if $sim_status ne 0
    echo "Error: operating point of the $loop loop did not converge"
    quit 1
  end
  alter vinj_$loop acmag=0
  let tv = -v(out_$loop)/v(sense_$loop)
  set voltage_plot = $curplot

  * CURRENT INJECTION
  alter iinj_$loop acmag=1
  ac dec 20 1 1g
  if $sim_status ne 0
    echo "Error: operating point of the $loop loop did not converge"
    quit 1
  end
  alter iinj_$loop acmag=0
  let ti = i(vinj_$loop)/(1-i(vinj_$loop))

  * RETURN RATIO
  * Middlebrook's general form of the two injections, equal to Tian's
  let tv = {$voltage_plot}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  let f = real(frequency)

  * UNITY CROSSINGS
  let n = length(t_db)
  let k = 1
  let first = -1
  let last = -1
  while k lt n
    if (t_db[k-1] ge 0) & (t_db[k] lt 0)
      if first lt 0
        let first = k
      end
      let last = k
    end
    let k = k+1
  end

  * PHASE MARGIN
  * The worse of the first and the last crossing counts, in case the gain peaks again above unity.
  if (first lt 0) | (t_db[0] le 0) | (real(t[0]) le 0)
    echo "Error: loop gain of the $loop loop never falls through unity"
    set failed = 1
  else
    let j = first
    let share = t_db[j-1]/(t_db[j-1]-t_db[j])
    let ugf = f[j-1]*(f[j]/f[j-1])^share
    let margin = 180+t_deg[j-1]+share*(t_deg[j]-t_deg[j-1])
    let j = last
    let share = t_db[j-1]/(t_db[j-1]-t_db[j])
    let margin_last = 180+t_deg[j-1]+share*(t_deg[j]-t_deg[j-1])
    if margin_last lt margin
      let margin = margin_last
    end
    let phase_margin_$loop = margin
    let ugf_mhz_$loop = ugf/1e6
    let dc_gain_db_$loop = t_db[0]
    print phase_margin_$loop ugf_mhz_$loop dc_gain_db_$loop
    if margin lt $worst
      set worst = $&margin
    end
  end
end

if $failed ne 0
  quit 1
end
let phase_margin_deg = $worst
print phase_margin_deg
shell sh $ROOT/sim/cpu_seconds.sh
.endc

.end

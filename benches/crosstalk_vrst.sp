* crosstalk, VRST: a held sample joins INT at a slot start and kicks VRST, record mode
.param vdd=1.2 vddp=1.8 h=156.25n edge=2n
* The model reads VRST at tkick and per volt of swing, so the three change together.
.param trst_open=50n tkick=100n swing=50m

* PHASE LINES
* SMP1 is closed for 2 h from the kick. RST closes 5 ns after SMP1 opens and opens 5 ns before the next
* window starts. Each gate is driven through 1 kOhm with 2 ns edges, as from the phase driver.
vsmp smp_src 0 pwl(0 0 {tkick} 0 {tkick+edge} {vdd} {tkick+2*h} {vdd} {tkick+2*h+edge} 0)
vsmpn smpn_src 0 pwl(0 {vdd} {tkick} {vdd} {tkick+edge} 0 {tkick+2*h} 0 {tkick+2*h+edge} {vdd})
vrst rst_src 0 pwl(0 {vdd} {trst_open} {vdd} {trst_open+edge} 0 {tkick+2*h+5n} 0 {tkick+2*h+5n+edge} {vdd}
+ {tkick+4*h-5n} {vdd} {tkick+4*h-5n+edge} 0)
vrstn rstn_src 0 pwl(0 0 {trst_open} 0 {trst_open+edge} {vdd} {tkick+2*h+5n} {vdd} {tkick+2*h+5n+edge} 0
+ {tkick+4*h-5n} 0 {tkick+4*h-5n+edge} {vdd})
rsmp smp_src smp 1k
rsmpn smpn_src smpn 1k
rrst rst_src rst 1k
rrstn rstn_src rstn 1k

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}

* TWO COPIES
* The held sample sits a full swing above INT in one copy and below it in the other. A 1 GOhm load
* and a matching current source hold it there at the operating point. That current reaches VRST once
* SMP1 closes and moves it well under 1 uV.
iref_up vdd iref_up 2u
rref_up vdd iref_up 100meg
xbias_up iref_up vdd vb_up vpr_up vc2_up vcg_up vsnk_up vsf_up vrst_up vrst_up vdmp_up vbp_up vddp vdd 0 bias_gen
xcore_up int_up vrst_up held_up idle_up idle_up idle_up idle_up idle_up idle_up idle_up rst rstn vdd 0 0 vdd
+ smp 0 0 0 0 0 0 0 smpn vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
rheld_up held_up vrst_up 1g
iheld_up 0 held_up dc {swing*1e-9}
ridle_up idle_up vrst_up 100meg
xbuf_up held_up out_up out_up vbp_up vdd 0 hold_buffer
cl_up out_up 0 2p
rl_up out_up 0 10meg
xbufint_up int_up outint_up outint_up vbp_up vdd 0 out_int_buffer
clint_up outint_up 0 2p
rlint_up outint_up 0 10meg

iref_down vdd iref_down 2u
rref_down vdd iref_down 100meg
xbias_down iref_down vdd vb_down vpr_down vc2_down vcg_down vsnk_down vsf_down vrst_down vrst_down vdmp_down vbp_down vddp vdd 0 bias_gen
xcore_down int_down vrst_down held_down idle_down idle_down idle_down idle_down idle_down idle_down idle_down rst rstn vdd 0 0 vdd
+ smp 0 0 0 0 0 0 0 smpn vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
rheld_down held_down vrst_down 1g
iheld_down held_down 0 dc {swing*1e-9}
ridle_down idle_down vrst_down 100meg
xbuf_down held_down out_down out_down vbp_down vdd 0 hold_buffer
cl_down out_down 0 2p
rl_down out_down 0 10meg
xbufint_down int_down outint_down outint_down vbp_down vdd 0 out_int_buffer
clint_down outint_down 0 2p
rlint_down outint_down 0 10meg

.option gmin=1e-16 method=gear
.save v(vrst_up) v(vrst_down) v(int_up) v(int_down)

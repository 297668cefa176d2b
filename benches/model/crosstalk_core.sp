* crosstalk, core: reset switch resistance and the Ci halves of the integrator core
.param vdd=1.2 vddp=1.8

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
iref vdd iref 2u
rref vdd iref 100meg

* BIAS AND VRST
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen

* RESET COPY
* RST closed and HALF joined as in a record-mode reset. CIB has no DC path, so a DC probe current
* returns through the reset switch alone.
xreset int_rst vrst ch_rst ch_rst ch_rst ch_rst ch_rst ch_rst ch_rst ch_rst vdd 0 vdd 0 0 vdd
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xbuf_rst int_rst out_rst out_rst vbp vdd 0 out_int_buffer
cl_rst out_rst 0 2p
rl_rst out_rst 0 10meg
iprobe_rst vrst int_rst dc 0

* RECORD COPY
* RST open, HALF joined, PARK open
xrecord int_rec vrst ch_rec ch_rec ch_rec ch_rec ch_rec ch_rec ch_rec ch_rec 0 vdd vdd 0 0 vdd
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xbuf_rec int_rec out_rec out_rec vbp vdd 0 out_int_buffer
cl_rec out_rec 0 2p
rl_rec out_rec 0 10meg
iprobe_rec vrst int_rec dc 0 ac 0

* FAST COPY
* RST open, HALF open, PARK closed
xfast int_fast vrst ch_fast ch_fast ch_fast ch_fast ch_fast ch_fast ch_fast ch_fast 0 vdd 0 vdd vdd 0
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 integrator_core
xbuf_fast int_fast out_fast out_fast vbp vdd 0 out_int_buffer
cl_fast out_fast 0 2p
rl_fast out_fast 0 10meg
iprobe_fast vrst int_fast dc 0 ac 0

* DC PATHS
* Ci and the hold capacitors float behind open switches; these loads only set the operating point.
rdc_rec int_rec vrst 100meg
rdc_fast int_fast vrst 100meg
rhold_rst ch_rst vrst 100meg
rhold_rec ch_rec vrst 100meg
rhold_fast ch_fast vrst 100meg

.option gmin=1e-16

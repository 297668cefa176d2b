* model integrator: INT capacitance while integrating and while sampling, and the hold buffer's transfer
.param vdd=1.2 vddp=1.8
* The model runs this deck once in each mode, with fast at 1 and the record_ tables renamed for fast mode.
.param fast=0

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd_bias iref 2u
rref vdd_bias iref 100meg

* SUPPLY PROBES
vpixel_supply vddp vddp_pixel 0
vbias_pixel_supply vddp vddp_bias 0
vbias_supply vdd vdd_bias 0
vbuffer_supply vdd vdd_buffer 0

* PIXEL AND SHANK WIRE
* The selected pixel keeps the cascode at its working current. Its input sits on a quiet node.
rin e 0 1meg
xrail vddp_pixel vddp_shank Rparasitic r=4.4
xtap vddp_shank vddp1 Rparasitic r=0.5
xpix e wire_far vb vpr vc2 vdd 0 vddp1 vdump pixel
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p
xvb_line vb 0 cparasitic c=2p
xvc2_line vc2 0 cparasitic c=2p

* BASE
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp_bias vdd_bias 0 bias_gen
xcas wire int vdmp vcg vsnk vsf int_on int_on_n dmp_on dmp_on_n vdd 0 wire_cascode
xcore int vrst ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 0 vdd half_on half_on_n park_on park_on_n
+ 0 0 0 smp_on4 0 0 0 0 vdd vdd vdd smp_on_n4 vdd vdd vdd vdd vdd 0 integrator_core
xout_int int out_int out_int vbp vdd_buffer 0 out_int_buffer
cout_int out_int 0 2p
rout_int out_int 0 10meg

* HOLD BUFFERS
xbuf1 ch1 out1 out1 vbp vdd_buffer 0 hold_buffer
xbuf2 ch2 out2 out2 vbp vdd_buffer 0 hold_buffer
xbuf3 ch3 out3 out3 vbp vdd_buffer 0 hold_buffer
xbuf4 ch4 out4 out4 vbp vdd_buffer 0 hold_buffer
xbuf5 ch5 out5 out5 vbp vdd_buffer 0 hold_buffer
xbuf6 ch6 out6 out6 vbp vdd_buffer 0 hold_buffer
xbuf7 ch7 out7 out7 vbp vdd_buffer 0 hold_buffer
xbuf8 ch8 out8 out8 vbp vdd_buffer 0 hold_buffer
cout1 out1 0 2p
cout2 out2 0 2p
cout3 out3 0 2p
cout4 out4 0 2p
cout5 out5 0 2p
cout6 out6 0 2p
cout7 out7 0 2p
cout8 out8 0 2p

* SWITCH STATES
* Integrating: INT joined, HALF joined in record mode or PARK closed in fast mode, every SMP open.
vint_on int_on 0 {vdd}
vint_on_n int_on_n 0 0
vdmp_on dmp_on 0 0
vdmp_on_n dmp_on_n 0 {vdd}
vhalf_on half_on 0 {vdd*(1-fast)}
vhalf_on_n half_on_n 0 {vdd*fast}
vpark_on park_on 0 {vdd*fast}
vpark_on_n park_on_n 0 {vdd*(1-fast)}
vsmp_on4 smp_on4 0 0
vsmp_on_n4 smp_on_n4 0 {vdd}

* DC PATHS
* Ci and the open hold nodes have no DC path of their own. These loads set the operating point only,
* and the INT capacitance is read from the imaginary part of the admittance.
rdc int vrst 100k
rhold1 ch1 vrst 1meg
rhold2 ch2 vrst 1meg
rhold3 ch3 vrst 1meg
rhold4 ch4 vrst 1meg
rhold5 ch5 vrst 1meg
rhold6 ch6 vrst 1meg
rhold7 ch7 vrst 1meg
rhold8 ch8 vrst 1meg

* INT ADMITTANCE PROBE
iprobe vrst int dc 0 ac 1

* HOLD BUFFER TRANSFER
vbuffer buffer_in vrst dc 0
xbuffer buffer_in buffer_out buffer_out vbp vdd 0 hold_buffer
cbuffer buffer_out 0 2p
rbuffer buffer_out 0 10meg

* SOLVER
.nodeset v(xcas.sg)=0.85
.option gmin=1e-16

.control
op
let supply = v(vdd)
set high = "$&supply"
let pixel_w = i(vpixel_supply) * v(vddp)
let bias_pixel_rail_w = i(vbias_pixel_supply) * v(vddp)
let bias_base_rail_w = i(vbias_supply) * v(vdd)
let buffers_w = i(vbuffer_supply) * v(vdd)
print pixel_w bias_pixel_rail_w bias_base_rail_w buffers_w > supply_power.txt

* integrating, sampling with SMP4 open, sampling with SMP4 closed
ac lin 1 10k 10k
wrdata record_integrate.dat v(int,vrst)
alter vint_on dc=0
alter vint_on_n dc=$high
alter vdmp_on dc=$high
alter vdmp_on_n dc=0
ac lin 1 10k 10k
wrdata record_open.dat v(int,vrst)
alter vsmp_on4 dc=$high
alter vsmp_on_n4 dc=0
ac lin 1 10k 10k
wrdata record_sample.dat v(int,vrst)

dc vbuffer -0.25 0.25 2m
wrdata buffer_transfer.dat v(buffer_out) v(buffer_in)
.endc

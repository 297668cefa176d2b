.subckt phase_driver D_INT D_RSTN D_FAST D_SMPN1 D_SMPN2 D_SMPN3 D_SMPN4 D_SMPN5 D_SMPN6 D_SMPN7 D_SMPN8
+ D_STROBE D_FRAME CLK RST_N MODE CLK_B RST_N_B MODE_B STROBE FRAME INT_ON INT_ON_N DMP_ON DMP_ON_N
+ RST_ON RST_ON_N HALF_ON HALF_ON_N PARK_ON PARK_ON_N SMP_ON1 SMP_ON2 SMP_ON3 SMP_ON4 SMP_ON5 SMP_ON6
+ SMP_ON7 SMP_ON8 SMP_ON_N1 SMP_ON_N2 SMP_ON_N3 SMP_ON_N4 SMP_ON_N5 SMP_ON_N6 SMP_ON_N7 SMP_ON_N8 VDD VSS

* INPUT BUFFERS
XCLK CLK CLK_B VDD VSS phase_driver_buffer
XRST RST_N RST_N_B VDD VSS phase_driver_buffer
XMODE MODE MODE_B VDD VSS phase_driver_buffer

* STATUS OUTPUTS
XSTROBE D_STROBE STROBE VDD VSS phase_driver_buffer wn=2u wp=5u     ; 2 pF pin load
XFRAME D_FRAME FRAME VDD VSS phase_driver_buffer wn=2u wp=5u

* SWITCH GATES
* Every switch opens within a few ns of its input and closes one RC delay
* later, which orders the switches that move on the same clock edge. The
* sample gates are pulled up from a rail that follows the delayed INT, so no
* sample switch closes before INT opens.
XDINT D_INT INT_LATE VDD VSS phase_driver_delay
XDRST D_RSTN RSTN_LATE VDD VSS phase_driver_delay
XDFAST D_FAST FAST_LATE VDD VSS phase_driver_delay

XINT D_INT INT_LATE INT_ON INT_ON_N VDD VSS phase_driver_high
XDMP D_INT INT_LATE DMP_ON DMP_ON_N VDD VSS phase_driver_low
XRST_ON D_RSTN RSTN_LATE RST_ON RST_ON_N VDD VSS phase_driver_low wn=1u wp=4u      ; 10u/20u switch
XPARK D_FAST FAST_LATE PARK_ON PARK_ON_N VDD VSS phase_driver_high wn=1u wp=2.5u
XHALF D_FAST FAST_LATE HALF_ON HALF_ON_N VDD VSS phase_driver_low wn=1u wp=4u

XRAIL SMP_RAIL INT_LATE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   ; charges one sample gate at a time
XSMP1 D_SMPN1 SMP_ON1 SMP_ON_N1 SMP_RAIL VDD VSS phase_driver_sample
XSMP2 D_SMPN2 SMP_ON2 SMP_ON_N2 SMP_RAIL VDD VSS phase_driver_sample
XSMP3 D_SMPN3 SMP_ON3 SMP_ON_N3 SMP_RAIL VDD VSS phase_driver_sample
XSMP4 D_SMPN4 SMP_ON4 SMP_ON_N4 SMP_RAIL VDD VSS phase_driver_sample
XSMP5 D_SMPN5 SMP_ON5 SMP_ON_N5 SMP_RAIL VDD VSS phase_driver_sample
XSMP6 D_SMPN6 SMP_ON6 SMP_ON_N6 SMP_RAIL VDD VSS phase_driver_sample
XSMP7 D_SMPN7 SMP_ON7 SMP_ON_N7 SMP_RAIL VDD VSS phase_driver_sample
XSMP8 D_SMPN8 SMP_ON8 SMP_ON_N8 SMP_RAIL VDD VSS phase_driver_sample
.ends phase_driver

* Two inverters
.subckt phase_driver_buffer IN OUT VDD VSS wn=0.5u wp=1.2u
XM1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 MID IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM3 OUT MID VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XM4 OUT MID VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends phase_driver_buffer

* RC delay, loaded by MOS gates as in the select driver
.subckt phase_driver_delay IN OUT VDD VSS
XM1 RAMP_IN IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 RAMP_IN IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XR1 RAMP_IN RAMP VSS rppd w=0.5u l=72u       ; 37 kOhm, 6 ns with the gate caps
XM3 VSS RAMP VSS VSS sg13_lv_nmos w=5u l=2u ng=1
XM4 VDD RAMP VDD VDD sg13_lv_pmos w=5u l=2u ng=1
XM5 OUT RAMP VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1     ; long L limits crowbar on the slow ramp
XM6 OUT RAMP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1       ; threshold near VDD/2
.ends phase_driver_delay

* Switch closed while IN and LATE are high
.subckt phase_driver_high IN LATE ON ON_N VDD VSS wn=0.5u wp=1.2u
XM1 ON_N IN N1 VSS sg13_lv_nmos w={2*wn} l=0.13u ng=1   ; two in series
XM2 N1 LATE VSS VSS sg13_lv_nmos w={2*wn} l=0.13u ng=1
XM3 ON_N IN VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1    ; TG gate and 20 fF of wire
XM4 ON_N LATE VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XM5 ON ON_N VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XM6 ON ON_N VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends phase_driver_high

* Switch closed while IN and LATE are low
.subckt phase_driver_low IN LATE ON ON_N VDD VSS wn=0.5u wp=1.2u
XM1 ON IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1      ; TG gate and 20 fF of wire
XM2 ON LATE VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XM3 ON IN N1 VDD sg13_lv_pmos w={2*wp} l=0.13u ng=1     ; two in series
XM4 N1 LATE VDD VDD sg13_lv_pmos w={2*wp} l=0.13u ng=1
XM5 ON_N ON VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XM6 ON_N ON VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends phase_driver_low

* Sample switch gate pair, pulled up from the shared rail
.subckt phase_driver_sample IN ON ON_N RAIL VDD VSS
XM1 ON IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 ON IN RAIL VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM3 ON_N ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4 ON_N ON VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends phase_driver_sample

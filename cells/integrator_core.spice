.subckt integrator_core INT VRST CH1 CH2 CH3 CH4 CH5 CH6 CH7 CH8 RST_ON RST_ON_N HALF_ON HALF_ON_N PARK_ON PARK_ON_N
+ SMP_ON1 SMP_ON2 SMP_ON3 SMP_ON4 SMP_ON5 SMP_ON6 SMP_ON7 SMP_ON8 SMP_ON_N1 SMP_ON_N2 SMP_ON_N3 SMP_ON_N4 SMP_ON_N5 SMP_ON_N6 SMP_ON_N7 SMP_ON_N8 VDD VSS

* INTEGRATING CAPACITOR
* two 3.75 pF units each for CIA on INT and CIB on CIBT, bottom plates on VRST
* CIB's units are 0.18 um wider, so that what CIB adds in record mode equals what INT carries in fast
* mode, wiring and the INT to CIBT coupling included, in the extracted core.
XC1 INT VRST cap_cmim w=49.95u l=49.95u
XC2 INT VRST cap_cmim w=49.95u l=49.95u
XC3 CIBT VRST cap_cmim w=50.13u l=50.13u
XC4 CIBT VRST cap_cmim w=50.13u l=50.13u

* RESET
* 801 Ohm at worst from INT 0.32 to 0.80 V (ss_cold, INT near 0.60 V)
* Fingers stay at 10 um or less, because LV PMOS fingers wider than about 14 um lose most of
* their conductance in the models.
* Every switch has an even finger count and its shared drain on INT to keep that junction small.
XM1 INT RST_ON VRST VSS sg13_lv_nmos w=20u l=0.13u ng=2
XM2 INT RST_ON_N VRST VDD sg13_lv_pmos w=36u l=0.13u ng=4

* HALF AND PARK
* HALF sized as the reset switch, so record-mode reset keeps over ten time constants
XM3 INT HALF_ON CIBT VSS sg13_lv_nmos w=20u l=0.13u ng=2
XM4 INT HALF_ON_N CIBT VDD sg13_lv_pmos w=36u l=0.13u ng=4
* 4.1 kOhm at worst, PARK only holds CIB that reset has already cleared
XM5 CIBT PARK_ON VRST VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM6 CIBT PARK_ON_N VRST VDD sg13_lv_pmos w=9u l=0.13u ng=2

* SAMPLING SWITCHES
* NMOS-led, 10 kOhm at VRST and 13 kOhm 150 mV above it at ss_cold, so 16 ns at worst against
* 1.26 pF in fast mode. The PMOS stays narrow, because its gate and n-well leak into CH at ff_hot
* (18 pA at 6 um against 5 pA at 2 um).
XM7 INT SMP_ON1 CH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM8 INT SMP_ON_N1 CH1 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM9 INT SMP_ON2 CH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM10 INT SMP_ON_N2 CH2 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM11 INT SMP_ON3 CH3 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM12 INT SMP_ON_N3 CH3 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM13 INT SMP_ON4 CH4 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM14 INT SMP_ON_N4 CH4 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM15 INT SMP_ON5 CH5 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM16 INT SMP_ON_N5 CH5 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM17 INT SMP_ON6 CH6 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM18 INT SMP_ON_N6 CH6 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM19 INT SMP_ON7 CH7 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM20 INT SMP_ON_N7 CH7 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM21 INT SMP_ON8 CH8 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM22 INT SMP_ON_N8 CH8 VDD sg13_lv_pmos w=2u l=0.13u ng=2

* HOLD CAPACITORS
* 1.5 pF units, bottom plates on VSS
XC5 CH1 VSS cap_cmim w=31.57u l=31.57u
XC6 CH2 VSS cap_cmim w=31.57u l=31.57u
XC7 CH3 VSS cap_cmim w=31.57u l=31.57u
XC8 CH4 VSS cap_cmim w=31.57u l=31.57u
XC9 CH5 VSS cap_cmim w=31.57u l=31.57u
XC10 CH6 VSS cap_cmim w=31.57u l=31.57u
XC11 CH7 VSS cap_cmim w=31.57u l=31.57u
XC12 CH8 VSS cap_cmim w=31.57u l=31.57u

.ends integrator_core

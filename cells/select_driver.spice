.subckt select_driver S0 S1 S2 SELA_N1 SELA_N2 SELA_N3 SELA_N4 SELA_N5 SELA_N6 SELA_N7 SELA_N8
+ SELB_N1 SELB_N2 SELB_N3 SELB_N4 SELB_N5 SELB_N6 SELB_N7 SELB_N8 VDD VSS

* CODE DELAYS
* The first stage holds the select move back until INT has opened. The second
* sets the A/B overlap: every switch turns on with the early code and off
* with the late one.
XHOLD0 S0 A0 A0_N VDD VSS select_driver_delay
XHOLD1 S1 A1 A1_N VDD VSS select_driver_delay
XHOLD2 S2 A2 A2_N VDD VSS select_driver_delay
XOVER0 A0 B0 B0_N VDD VSS select_driver_delay
XOVER1 A1 B1 B1_N VDD VSS select_driver_delay
XOVER2 A2 B2 B2_N VDD VSS select_driver_delay

* PIXEL DECODE AND LINES
* Gray code {S2,S1,S0} of pixel k is (k-1) xor ((k-1) >> 1)
XPIX1 A2_N A1_N A0_N B2_N B1_N B0_N SELA_N1 SELB_N1 VDD VSS select_driver_pixel
XPIX2 A2_N A1_N A0   B2_N B1_N B0   SELA_N2 SELB_N2 VDD VSS select_driver_pixel
XPIX3 A2_N A1   A0   B2_N B1   B0   SELA_N3 SELB_N3 VDD VSS select_driver_pixel
XPIX4 A2_N A1   A0_N B2_N B1   B0_N SELA_N4 SELB_N4 VDD VSS select_driver_pixel
XPIX5 A2   A1   A0_N B2   B1   B0_N SELA_N5 SELB_N5 VDD VSS select_driver_pixel
XPIX6 A2   A1   A0   B2   B1   B0   SELA_N6 SELB_N6 VDD VSS select_driver_pixel
XPIX7 A2   A1_N A0   B2   B1_N B0   SELA_N7 SELB_N7 VDD VSS select_driver_pixel
XPIX8 A2   A1_N A0_N B2   B1_N B0_N SELA_N8 SELB_N8 VDD VSS select_driver_pixel
.ends select_driver

* RC delay of one code bit
* The ramp is loaded by MOS gates, not MIM. Their oxide and thresholds grow at
* the slow corner, which offsets the resistor and holds the delay within 8%
* over the corners, where a MIM load spread it by over 20%.
.subckt select_driver_delay IN OUT OUT_N VDD VSS
XM1 RAMP_IN IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 RAMP_IN IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR1 RAMP_IN RAMP VSS rppd w=0.5u l=107u      ; 56 kOhm, 25 ns with the gate caps
XM3 VSS RAMP VSS VSS sg13_lv_nmos w=15u l=2u ng=1        ; holds the ramp while above VTN
XM4 VDD RAMP VDD VDD sg13_lv_pmos w=15u l=2u ng=1        ; holds it while below VDD-VTP
XM5 OUT RAMP VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1     ; long L limits crowbar on the slow ramp
XM6 OUT RAMP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1       ; threshold near VDD/2 at every corner
XM7 OUT_N OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8 OUT_N OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends select_driver_delay

* Decode of one pixel from the early (A*) and late (B*) code, line drivers
.subckt select_driver_pixel A2 A1 A0 B2 B1 B0 SELA_N SELB_N VDD VSS

* early and late decode
XM1 EARLY_N A2 N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 N1 A1 N2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3 N2 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4 EARLY_N A2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM5 EARLY_N A1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM6 EARLY_N A0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM7 LATE_N B2 N3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8 N3 B1 N4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9 N4 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 LATE_N B2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM11 LATE_N B1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM12 LATE_N B0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* B line
XM13 B_ON EARLY_N N5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 N5 LATE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM15 B_ON EARLY_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM16 B_ON LATE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM17 SELB_N B_ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; 2k wire and 4 pF line, edges of a few ns
XM18 SELB_N B_ON VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1  ; matches the pull-down

* A line
XM19 SELA_N EARLY_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; same drive as the B line
XM20 SELA_N LATE_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM21 SELA_N EARLY_N N6 VDD sg13_lv_pmos w=5u l=0.13u ng=1    ; two in series
XM22 N6 LATE_N VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
.ends select_driver_pixel

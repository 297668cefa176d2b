.subckt out_int_buffer IN OUT SENSE VBP VDD VSS

* FOLLOWER
* INT still rides the VRST tail when STROBE falls, so both loop time constants, CD/gm(XM3) and
* 2 pF/gm(XM1), must stay well under that tail. The input device stays near a first-column channel
* buffer's size, because its gate charge sits on INT in both modes.
XM1 D IN SENSE SENSE sg13_lv_nmos w=6u l=0.5u ng=1 ; gm/ID 20 at L 0.5u (tt), 150 uS at 7.6 uA
XM2 D VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=4 ; eight units of the VBP diode, 8 uA, which the column's power limit leaves

* SHUNT
XM3 OUT D VSS VSS sg13_hv_nmos w=8u l=1u ng=1 ; gm/ID 12 at L 1u and VGS 0.78 V (tt), 89 uS at 7.6 uA

* COMPENSATION
* CD/gm(XM3) near 17 ns against 2 pF/gm(XM1) near 13 ns at tt, near 60 deg into the pin load. A smaller
* CD rings and leaves more error at the strobe.
XC1 D VSS cap_cmim w=31.57u l=31.57u ; 1.5 pF

.ends out_int_buffer

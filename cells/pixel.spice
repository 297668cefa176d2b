.subckt pixel IN W VB VPR VC2 SELA_N SELB_N VDDP VDUMP

* INPUT
* G takes the bottom terminal. The kit's 55 mOhm top-plate resistor beside a node of hundreds of
* GOhm leaves the operating point at the rounding floor of the solver.
xc1 IN G cap_cmim w=44.7u l=44.7u ; 3 pF against about 0.1 pF of gate

* PSEUDO-RESISTOR
* One device gated a replica VSG below VB carries 0.1 pA, for 130 to 310 GOhm over corners.
* Diode-connected pairs spread 1500 times over corners and left no operating point at ss_cold.
xr1 G VPR VB VB sg13_hv_pmos w=0.15u l=4u ng=1

* TRANSCONDUCTOR
xm1 D1 G VDDP VDDP sg13_hv_pmos w=35u l=1.1u ng=4 ; gm/ID 14.5 at L 1.1u: 0.12 uA/um (tt), 63 uS at 4.35 uA, 38 um2
xm2 D2 VC2 D1 VDDP sg13_hv_pmos w=26u l=0.45u ng=4 ; gm/ID 18 at L 0.45u: 0.154 uA/um (tt), VSD of 0.15 V suffices

* SELECT
xa VDUMP SELA_N D2 VDUMP sg13_lv_pmos w=1u l=0.13u ng=1 ; about 2 kOhm on
xb W SELB_N D2 VDUMP sg13_lv_pmos w=1u l=0.13u ng=1 ; about 2.6 kOhm on

.ends pixel

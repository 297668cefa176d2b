* two-unit core with known capacitances
.subckt core INT VRST
+ CH1 CH2 HALF VSS
X1 INT VRST cap_cmim w=10u l=10u
X2 cibt VRST cap_cmim l=10u w=10u
X3 CH1 VSS cap_cmim w=5u l=5u
X4 CH2 VSS cap_cmim w=5u l=5u
X5 INT HALF cibt VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 INT VSS 2f
Cw1 INT cibt 0.5f
Cw2 cibt VSS 1.0e-15
Cw3 CH1 INT 0.2f
Cw4 CH2 INT 3e-16
Cw5 CH2 VSS 1f
.ends core

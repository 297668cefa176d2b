.subckt hold_buffer IN OUT SENSE VBP VDD VSS

* FOLLOWER
* 1 uA/um at L 1u gives gm/ID near 17 (tt), so 32 to 38 uS at 2 uA
XM1 D IN SENSE SENSE sg13_lv_nmos w=2u l=1u ng=1
* gm/ID 8 at L 4u: 0.55 uA/um (tt), so W 4u for 2 uA
XM2 D VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1

* SHUNT
* gm/ID 10 at L 2u: 0.66 uA/um and VGS 0.75 V (tt), so W 3u for 2 uA
XM3 OUT D VSS VSS sg13_hv_nmos w=3u l=2u ng=1

* COMPENSATION
* 1.5 pF puts the pole at D well below gm(XM1)/2 pF, 59 deg or more into 2 pF
XC1 D VSS cap_cmim w=31.57u l=31.57u

.ends hold_buffer

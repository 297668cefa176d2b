.subckt hold_buffer IN OUT SENSE VBP VDD VSS

* FOLLOWER
* 0.25 uA/um at L 2u gives gm/ID near 20 (tt), and 16 um2 keeps the flicker low
XM1 D IN SENSE SENSE sg13_lv_nmos w=8u l=2u ng=1
* one unit of the VBP diode, 1 uA
XM2 D VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* SHUNT
* gm/ID 10 at L 2u: 0.66 uA/um and VGS 0.75 V (tt)
XM3 OUT D VSS VSS sg13_hv_nmos w=3u l=2u ng=1

* COMPENSATION
* 4 pF on OUT narrows the noise bandwidth of XM1 as a source follower, and 4 pF on D keeps the
* loop crossing below the output pole.
XC1 D VSS cap_cmim w=51.6u l=51.6u
XC2 OUT VSS cap_cmim w=51.6u l=51.6u

.ends hold_buffer

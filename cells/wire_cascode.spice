.subckt wire_cascode W INT VDMP VCG VSNK VSF INT_ON INT_ON_N DMP_ON DMP_ON_N VDD VSS

* CASCODE
* hv device, because its VSG near 0.6 V lets the bias divider hold W flat over corners
xcas X VCG W W sg13_hv_pmos w=26u l=0.45u ng=8 ; gm/ID 18 at L 0.45u: 0.154 uA/um (tt), 77 uS at 4.35 uA

* SINK
xsink X SG VSS VSS sg13_hv_nmos w=14.4u l=8u ng=4 ; gm/ID 8 at L 8u: 0.3 uA/um (tt), 4.35 uA, W x L 115 um2

* SINK GATE FILTER
xf1 SG VSF VSNK VSNK sg13_hv_pmos w=7.5u l=4u ng=50 ; fifty pseudo-resistor fingers at 0.1 pA, 3 to 5 GOhm
xcf1 VSS SG cap_cmim w=57.7u l=57.7u
xcf2 VSS SG cap_cmim w=57.7u l=57.7u

* STEERING
* minimum size, since the switches carry only the signal current
xin X INT_ON INT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xip X INT_ON_N INT VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xdn X DMP_ON VDMP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdp X DMP_ON_N VDMP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends wire_cascode

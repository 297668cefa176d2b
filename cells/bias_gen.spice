.subckt bias_gen IREF RST_N VB VPR VC2 VCG VSNK VSF VRST VRST_S VDMP VBP VDDP VDD VSS

* REFERENCE MIRROR
xn0 IREF IREF VSS VSS sg13_hv_nmos w=14.4u l=16u ng=4 ; gm/ID 8 at L 16u: 0.139 uA/um (tt), 2 uA, long to keep its flicker out of every mirror
xn1 VB IREF VSS VSS sg13_hv_nmos w=3.6u l=8u ng=1 ; 1 uA
xn2 VC2 IREF VSS VSS sg13_hv_nmos w=1.8u l=8u ng=1 ; 0.5 uA
xn3 VBP IREF VSS VSS sg13_hv_nmos w=3.6u l=8u ng=1 ; 1 uA

* PIXEL REPLICA, VB
* M1 at a 4.4th of the pixel width and 1 uA, M2 at a quarter of the pixel width, M1 held at the pixel's VSD.
* At half the current the narrow replica set the pixels 6% low.
xp1 P1 VB VDDP VDDP sg13_hv_pmos w=7.955u l=1.1u ng=1
xp2 VB VC2 P1 VDDP sg13_hv_pmos w=6.5u l=0.45u ng=1

* CASCODE REPLICA, VC2
xrc2 VDDP P2 VSS rppd w=0.5u l=120.4u b=7 ; 500 kOhm, 0.25 V at 0.5 uA
xp3 VC2 VC2 P2 VDDP sg13_hv_pmos w=3.25u l=0.45u ng=1

* SINK REPLICA, VSNK
* A whole pixel replica feeds the sink replica, so the sink follows the pixel current.
* It runs at 1 uA, because at 0.5 uA the narrow sink replica set the sink 0.5 uA over the pixel.
xp4 P4 VB VDDP VDDP sg13_hv_pmos w=7.955u l=1.1u ng=1
xp5 VSNK VC2 P4 VDDP sg13_hv_pmos w=6.5u l=0.45u ng=1
xn4 VSNK VSNK YS YS sg13_lv_nmos w=4u l=1u ng=1 ; holds the replica drain near VRST
xn5 YS VSNK VSS VSS sg13_hv_nmos w=3.273u l=8u ng=1 ; the sink at 4.4 times its 1 uA

* PSEUDO-RESISTOR BIASES, VPR AND VSF
* Each replica has a thousand pseudo-resistor fingers at 0.1 nA, so a finger in a pixel or in the
* sink filter carries 0.1 pA and shows about Ut / 0.1 pA.
* The replicas hang from their own copies of VB and VSNK. Recharging the lines after reset then
* draws nothing from the pixel and sink biases, which the gates would keep at release.
xp12 NA VBP VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ; about 50 nA
xn10 NA NA VSS VSS sg13_hv_nmos w=132u l=8u ng=440
xn11 PRR NA VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
xp13 PRR PRR VBR VBR sg13_hv_pmos w=150u l=4u ng=1000
xn12 VSF NA VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1
xp14 VSF VSF SFL SFL sg13_hv_pmos w=150u l=4u ng=1000

* VB COPY
* Half the replica at half its current keeps its VSG. Its 0.1 nA load is nothing to it.
xn13 VBR IREF VSS VSS sg13_hv_nmos w=0.9u l=8u ng=1 ; 0.25 uA
xp15 P15 VBR VDDP VDDP sg13_hv_pmos w=1.989u l=1.1u ng=1
xp16 VBR VC2 P15 VDDP sg13_hv_pmos w=1.625u l=0.45u ng=1

* VSNK COPY
* Half the sink replica, as the VB copy
xp17 P17 VB VDDP VDDP sg13_hv_pmos w=1.989u l=1.1u ng=1
xp18 VSNKR VC2 P17 VDDP sg13_hv_pmos w=1.625u l=0.45u ng=1
xn14 VSNKR VSNKR YR YR sg13_lv_nmos w=1u l=1u ng=1
xn15 YR VSNKR VSS VSS sg13_hv_nmos w=0.818u l=8u ng=1

* LINE RESET
* While RST_N is low both lines sit at VSS and every pseudo-resistor finger conducts. The VPR
* replica waits behind an open switch, whose well sits on the replica side because that side can
* rise above VDD at ff.
xp19 RST RST_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xn16 RST RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp20 VPR RST PRR PRR sg13_lv_pmos w=1u l=0.13u ng=1
xn17 VPR RST VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; hv and long, so its leakage stays far under the replica's 0.1 nA
xn18 VSF RST VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1

* VSF RELEASE
* The fifty sink filter fingers hold about 15 fC of channel charge in reset, 1.5 mV on the filter
* node if they turn off at once. The limiter holds the first rise of VSF near 40 mV/us, so the
* channel drains into VSNK while it still conducts, and it drops under 1 mV at the replica's 0.1 nA.
xp22 SFL VSS VSNKR VSNKR sg13_lv_pmos w=0.15u l=15u ng=1 ; about 0.1 uA at VSG 0.86 V
xcvsf VSF VSS cap_cmim w=36.5u l=36.5u ; 2 pF

* BUFFER BIAS, VBP
xp6 VBP VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ; gm/ID 8 at L 4u: 0.55 uA/um (tt), 1 uA
xcbp VBP VDD cap_cmim w=57.7u l=57.7u ; 5 pF, diode noise above 500 kHz

* VRST LEVEL
* Buffer input replica on a resistor drop, under a copy of the follower input, so VRST = IR + VGS.
* The stack hangs from VDDP because it needs about 0.95 V at ss_cold. Its current is a long,
* low gm/ID mirror of IREF, so no VB noise reaches VRST.
xn20 VRM IREF VSS VSS sg13_hv_nmos w=14.4u l=16u ng=2 ; 2 uA, a copy of xn0
xp25 VRM VRM Q25 VDDP sg13_hv_pmos w=16u l=16u ng=2 ; gm/ID near 5 at L 16u: 0.12 uA/um (tt)
xp26 GR VRM Q26 VDDP sg13_hv_pmos w=16u l=16u ng=2 ; 2 uA, a one-to-one copy so no current gain
xrq25 VDDP Q25 VSS rppd w=0.5u l=48u b=1 ; 50 kOhm, cuts the mirror's own noise by a third
xrq26 VDDP Q26 VSS rppd w=0.5u l=48u b=1
xn6 GR GR N1 N1 sg13_lv_nmos w=4u l=1u ng=1 ; follower input at near a sixth of its width
xn7 N1 N1 S0 S0 sg13_lv_nmos w=8u l=2u ng=1 ; gm/ID 20 at L 2u: 0.25 uA/um (tt), the buffer input
xr0a S0 T0 VSS rppd w=0.5u l=49.6u b=2 ; 76 kOhm, keeps VRST where a 2u/1u replica put it
xr0b T0 VSS VSS rppd w=0.5u l=43u b=3 ; 90 kOhm

* GX FILTER
* About 200 kOhm into 40 pF puts the pole near 20 kHz. The follower gate leaks a few pA, which moves GX
* by well under a millivolt, so no reset is needed.
xrgx GR GX VSS rhigh w=0.5u l=33.3u b=1 ; 200 kOhm
xcgx1 GX VSS cap_cmim w=57.7u l=57.7u
xcgx2 GX VSS cap_cmim w=57.7u l=57.7u
xcgx3 GX VSS cap_cmim w=57.7u l=57.7u
xcgx4 GX VSS cap_cmim w=57.7u l=57.7u
xcgx5 GX VSS cap_cmim w=57.7u l=57.7u
xcgx6 GX VSS cap_cmim w=57.7u l=57.7u
xcgx7 GX VSS cap_cmim w=57.7u l=57.7u
xcgx8 GX VSS cap_cmim w=57.7u l=57.7u

* VRST FOLLOWER
* The lead network at D lets the loop cross unity above gm(xn8)/C at VRST, so VRST settles
* within 50 ns into its decoupling and Ci. Its zero leaves a slow tail after a kick whose size falls
* with the ratio of xrz to the output resistance at D, so xrz is large and xcz small, and xn8 is short
* to keep the pole at D above the crossing.
* The current source takes VBP through a 20 kHz filter, because the VBP diode and its mirror
* otherwise reach VRST up to 500 kHz with six times their current noise.
xrbf VBP VBF VSS rhigh w=0.5u l=33.3u b=7 ; 880 kOhm in the model, 800 kOhm by the PCell formula
xcbf VBF VDD cap_cmim w=57.7u l=57.7u ; 5 pF
xcbf2 VBF VDD cap_cmim w=57.7u l=57.7u
xp8 D VBF VDD VDD sg13_lv_pmos w=26u l=4u ng=6 ; thirteen times xp6, 13 uA, which also sets the slew after a kick
xn8 D GX VRST_S VRST_S sg13_lv_nmos w=24u l=1u ng=6 ; 0.54 uA/um, as xn6
xn9 VRST D VSS VSS sg13_hv_nmos w=8u l=1u ng=1 ; gm/ID 10 at L 1u: 1.48 uA/um (tt)
xrz D DZ VSS rhigh w=0.5u l=36.6u b=1 ; 240 kOhm
xcz DZ VSS cap_cmim w=36.5u l=36.5u ; 2 pF
xcdec VRST VSS cap_cmim w=63.2u l=63.2u ; 6 pF

* DUMP NODE
* PMOS follower, which sinks the overlap charge at once and sources only its 1 uA
xp9 VDMP VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ; 1 uA
xp10 VSS T0 VDMP VDMP sg13_lv_pmos w=4u l=0.5u ng=1 ; gm/ID near 20 at L 0.5u (tt), puts VDMP 10 to 20 mV under VRST
xcdmp VDMP VSS cap_cmim w=36.5u l=36.5u ; 2 pF

* CASCODE GATE, VCG
* W = 0.6 VDD + 0.4 VSG tracks the cascode over corners. The replica runs at a third of the
* cascode density, which lifts W about 35 mV above the divider tap.
xrt VDD WR VSS rhigh w=0.5u l=66.6u b=3 ; 870 kOhm
xp11 VCG VCG WR WR sg13_hv_pmos w=4.875u l=0.45u ng=3 ; 0.55 uA of divider current
xrb VCG VSS VSS rhigh w=0.5u l=66.4u b=5 ; 1.3 MOhm
xcvcg VCG VSS cap_cmim w=57.7u l=57.7u ; 5 pF, divider noise above 65 kHz

.ends bias_gen

* hpf: pixel high-pass corner behind its electrode, wire and cascode

* KIT MODELS FOR RUNS BY HAND
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

* CELLS
.include ../cells/pixel.spice
.include ../cells/wire_cascode.spice
.include ../cells/bias_gen.spice

* SOLVER
* The transient decks' gmin, so that no solver conductance drains G beside its gigaohm pseudo-resistor.
.option gmin=1e-16

.param vdd=1.2 vddp=1.8

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg

* ELECTRODES
* The signal sits between the tissue node and the electrode under test.
vref tissue ref_a 0.3
rref_spread ref_a ref_b 10k
cref_dl ref_b 0 1n
rref_dl ref_b 0 1g
vsig tissue s dc 0 ac 1
voff s o 0.3
rspread o d 10k
cdl d elec 1n
rdl d elec 1g

* PIXEL AND RAIL
xrail vddp vddp_shank Rparasitic r=4.4
xtap vddp_shank vddp1 Rparasitic r=0.5
xpix elec wire_far vb vpr vc2 sela_far selb_far vddp1 vdump pixel

* SELECT LINES
* pixel selected: B on, A off
vsela sela 0 {vdd}
vselb selb 0 0
xsaa sela 0 cparasitic c=2p
xsar sela sela_far Rparasitic r=2k
xsab sela_far 0 cparasitic c=2p
xsba selb 0 cparasitic c=2p
xsbr selb selb_far Rparasitic r=2k
xsbb selb_far 0 cparasitic c=2p

* SHANK WIRE
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p
xvb_line vb 0 cparasitic c=2p
xvc2_line vc2 0 cparasitic c=2p
xvpr_line vpr 0 cparasitic c=2p

* BASE
* X steered onto VDMP, INT held on VRST as in reset
vsense wire wire_cascode 0
xcascode wire_cascode vrst vdmp vcg vsnk vsf 0 vdd vdd 0 vdd 0 wire_cascode
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen

.save v(elec) v(xpix.g) v(vb) v(xcascode.sg) v(vsnk) vsense#branch vsig#branch

.control
op
* A transient-op fallback leaves G and the sink gate far from their bias, because both sit
* behind gigaohms. A converged point has them within a millivolt.
let gate_error = abs(v(xpix.g) - v(vb))
let sink_gate_error = abs(v(xcascode.sg) - v(vsnk))
if gate_error > 1m
  echo "operating point not converged: pixel gate off by $&gate_error V"
  quit 1
end
if sink_gate_error > 1m
  echo "operating point not converged: sink gate off by $&sink_gate_error V"
  quit 1
end

ac dec 50 10m 100k
let current = mag(vsense#branch)
let gate = mag(v(xpix.g)/v(elec))
meas ac band_current find current at=1k
meas ac band_gate find gate at=1k
let half_current = band_current/sqrt(2)
let half_gate = band_gate/sqrt(2)
meas ac corner_hz when current=half_current cross=1
meas ac gate_corner_hz when gate=half_gate cross=1
let gm_us = band_current*1e6
print gm_us
shell sh $ROOT/sim/cpu_seconds.sh
.endc

.end

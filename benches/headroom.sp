* headroom: a pixel on the wire, a pixel on its dump, the cascode and the sink across the INT window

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

* PIXELS
* Pixel 1 is selected onto the wire and pixel 2 steers into its dump. Their gates sit on VB through the
* electrode side of C1 tied to VB.
xrail vddp vddp_shank Rparasitic r=4.4
xtap1 vddp_shank vddp1 Rparasitic r=0.5
xtap2 vddp_shank vddp2 Rparasitic r=0.5
xwire_pixel vb wire_far vb vpr vc2 sel_off sel_on vddp1 vdump pixel
xdump_pixel vb wire_far vb vpr vc2 sel_on sel_off vddp2 vdump pixel
vsel_on sel_on 0 0
vsel_off sel_off 0 {vdd}

* SHANK WIRE
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p

* BASE
* X steered onto INT, which the source holds inside its window around VRST.
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen
xcascode wire int vdmp vcg vsnk vsf vdd 0 0 vdd vdd 0 wire_cascode
vwindow int vrst dc 0

* The sink gate sits behind gigaohms, and a first guess near VSNK lets the operating point converge at
* ss_cold without the transient fallback.
.nodeset v(xcascode.sg)=0.85

.control
* Refuse an operating point that only the transient fallback found.
optran 1 1 1 0 1u 0

* WINDOW CENTRE, THEN ITS ENDS
* Each end starts from the centre's solution.
foreach level 0 -0.15 0.15
  alter vwindow dc = $level
  op
  if $sim_status ne 0
    echo "Error: the operating point did not converge with INT at VRST + $level V"
    quit 1
  end
  let gate_error = abs(v(xwire_pixel.g) - v(vb))
  let sink_gate_error = abs(v(xcascode.sg) - v(vsnk))
  if (gate_error > 1m) | (sink_gate_error > 1m)
    echo "Error: the pixel gate or the sink gate sits over 1 mV off its bias, so the point is not the circuit's"
    quit 1
  end
  let w_now = v(wire)
  let m1_now = min(v(vddp1) - v(xwire_pixel.d1), v(vddp2) - v(xdump_pixel.d1))
  let m2_wire_now = v(xwire_pixel.d1) - v(xwire_pixel.d2)
  let m2_dump_now = v(xdump_pixel.d1) - v(xdump_pixel.d2)
  let cascode_now = v(wire) - v(xcascode.x)
  let sink_now = v(xcascode.x)
  let offset_now = 1e9 * i(vwindow)
  let vrst_now = v(vrst)
  set w_$level = $&w_now
  set m1_$level = $&m1_now
  set m2_wire_$level = $&m2_wire_now
  set m2_dump_$level = $&m2_dump_now
  set cascode_$level = $&cascode_now
  set sink_$level = $&sink_now
  set offset_$level = $&offset_now
  set vrst_$level = $&vrst_now
end

* FIGURES
let pixel_sink_na = $offset_0
let w_mid_v = $w_0
let vrst_mid_v = $vrst_0
let w_error_mv = 1e3 * max(max(abs($w_0 - 1), abs($w_-0.15 - 1)), abs($w_0.15 - 1))
let m1_vsd_v = min(min($m1_0, $m1_-0.15), $m1_0.15)
let m2_vsd_wire_v = min(min($m2_wire_0, $m2_wire_-0.15), $m2_wire_0.15)
let m2_vsd_dump_v = min(min($m2_dump_0, $m2_dump_-0.15), $m2_dump_0.15)
let cascode_vsd_v = $cascode_0.15
let sink_vds_v = $sink_-0.15
print pixel_sink_na w_mid_v vrst_mid_v w_error_mv m1_vsd_v m2_vsd_wire_v m2_vsd_dump_v cascode_vsd_v sink_vds_v
shell sh $ROOT/sim/cpu_seconds.sh
.endc

.end

* headroom: pixels on the wire and on their dump, the cascode and the sink across the INT window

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

* BIAS AND SELECT
* Each copy below has one pixel selected onto its wire and one steered into its dump, with X on INT
* held at the low end, the centre or the high end of the window around VRST. The pixel gates sit on
* VB through the electrode side of C1 tied to VB.
xbias iref vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen
xrail vddp vddp_shank Rparasitic r=4.4
vsel_on sel_on 0 0
vsel_off sel_off 0 {vdd}

* LOW END OF THE WINDOW
xtap_wire_low vddp_shank vddp_wire_low Rparasitic r=0.5
xtap_dump_low vddp_shank vddp_dump_low Rparasitic r=0.5
xwire_pixel_low vb far_low vb vpr vc2 sel_off sel_on vddp_wire_low vdump pixel
xdump_pixel_low vb far_low vb vpr vc2 sel_on sel_off vddp_dump_low vdump pixel
xwire_far_low far_low 0 cparasitic c=2p
xwire_r_low far_low w_low Rparasitic r=2k
xwire_base_low w_low 0 cparasitic c=2p
xcascode_low w_low int_low vdmp vcg vsnk vsf vdd 0 0 vdd vdd 0 wire_cascode
vwindow_low int_low vrst dc -0.15

* MID END OF THE WINDOW
xtap_wire_mid vddp_shank vddp_wire_mid Rparasitic r=0.5
xtap_dump_mid vddp_shank vddp_dump_mid Rparasitic r=0.5
xwire_pixel_mid vb far_mid vb vpr vc2 sel_off sel_on vddp_wire_mid vdump pixel
xdump_pixel_mid vb far_mid vb vpr vc2 sel_on sel_off vddp_dump_mid vdump pixel
xwire_far_mid far_mid 0 cparasitic c=2p
xwire_r_mid far_mid w_mid Rparasitic r=2k
xwire_base_mid w_mid 0 cparasitic c=2p
xcascode_mid w_mid int_mid vdmp vcg vsnk vsf vdd 0 0 vdd vdd 0 wire_cascode
vwindow_mid int_mid vrst dc 0

* HIGH END OF THE WINDOW
xtap_wire_high vddp_shank vddp_wire_high Rparasitic r=0.5
xtap_dump_high vddp_shank vddp_dump_high Rparasitic r=0.5
xwire_pixel_high vb far_high vb vpr vc2 sel_off sel_on vddp_wire_high vdump pixel
xdump_pixel_high vb far_high vb vpr vc2 sel_on sel_off vddp_dump_high vdump pixel
xwire_far_high far_high 0 cparasitic c=2p
xwire_r_high far_high w_high Rparasitic r=2k
xwire_base_high w_high 0 cparasitic c=2p
xcascode_high w_high int_high vdmp vcg vsnk vsf vdd 0 0 vdd vdd 0 wire_cascode
vwindow_high int_high vrst dc 0.15

.control
op
if $sim_status ne 0
  echo "Error: the operating point did not converge"
  quit 1
end
let gate_error = abs(v(xwire_pixel_mid.g) - v(vb))
if gate_error > 10m
  echo "Error: the pixel gate sits $&gate_error V off VB, so the point is not the circuit's"
  quit 1
end

* FIGURES
let w_mid_v = v(w_mid)
let vrst_mid_v = v(vrst)
let w_error_mv = 1e3 * max(max(abs(v(w_low) - 1), abs(v(w_mid) - 1)), abs(v(w_high) - 1))
let m1_vsd_v = min(v(vddp_wire_mid) - v(xwire_pixel_mid.d1), v(vddp_dump_mid) - v(xdump_pixel_mid.d1))
let m2_vsd_wire_v = min(min(v(xwire_pixel_low.d1) - v(xwire_pixel_low.d2), v(xwire_pixel_mid.d1) - v(xwire_pixel_mid.d2)), v(xwire_pixel_high.d1) - v(xwire_pixel_high.d2))
let m2_vsd_dump_v = v(xdump_pixel_mid.d1) - v(xdump_pixel_mid.d2)
let cascode_vsd_v = v(w_high) - v(xcascode_high.x)
let sink_vds_v = v(xcascode_low.x)
print w_mid_v vrst_mid_v w_error_mv m1_vsd_v m2_vsd_wire_v m2_vsd_dump_v cascode_vsd_v sink_vds_v
shell sh $ROOT/sim/cpu_seconds.sh
.endc

.end

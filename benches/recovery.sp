* recovery: pixel high-pass corner against the VPR line's deficit, and VPR and VSF after an RST_N release

* SOLVER
* The transient decks' gmin, so that no solver conductance drains G beside its gigaohm pseudo-resistor.
.option method=trap gmin=1e-16

* The transient in the control block runs to trelease + 1.5 ms.
.param vdd=1.2 vddp=1.8 tfall=20u trelease=220u

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg

* RESET
* RST_N is high at the operating point, so the AC runs see the settled biases, then low for 200 us.
vrstn rstn_source 0 pwl(0 {vdd} {tfall} {vdd} {tfall+2n} 0 {trelease} 0 {trelease+2n} {vdd})
rrstn rstn_source rst_n 1k

* ELECTRODES
* Pixel 1 sits behind the electrode model; the other seven hold their inputs at the electrode's level.
vref tissue ref_a 0.3
rref_spread ref_a ref_b 10k
cref_dl ref_b 0 1n
rref_dl ref_b 0 1g
vsig tissue s dc 0 ac 1
voff s o 0.3
rspread o d 10k
cdl d e1 1n
rdl d e1 1g
vin2 e2 0 0
vin3 e3 0 0
vin4 e4 0 0
vin5 e5 0 0
vin6 e6 0 0
vin7 e7 0 0
vin8 e8 0 0

* PIXELS AND RAIL
* Pixel 1 selected, the others dumping. vdeficit lowers the VPR line against the replica for the AC runs.
xrail vddp vddp_shank Rparasitic r=4.4
xtap vddp_shank vddp1 Rparasitic r=0.5
xpix1 e1 wire_far vb vpr vc2 sela_far selb_far vddp1 vdump pixel
xpix2 e2 wire_far vb vpr vc2 vss_line vdd_line vddp1 vdump pixel
xpix3 e3 wire_far vb vpr vc2 vss_line vdd_line vddp1 vdump pixel
xpix4 e4 wire_far vb vpr vc2 vss_line vdd_line vddp1 vdump pixel
xpix5 e5 wire_far vb vpr vc2 vss_line vdd_line vddp1 vdump pixel
xpix6 e6 wire_far vb vpr vc2 vss_line vdd_line vddp1 vdump pixel
xpix7 e7 wire_far vb vpr vc2 vss_line vdd_line vddp1 vdump pixel
xpix8 e8 wire_far vb vpr vc2 vss_line vdd_line vddp1 vdump pixel
vdeficit vpr_bias vpr 0
vss_line vss_line 0 0
vdd_line vdd_line 0 {vdd}

* SELECT LINES
vsela sela 0 {vdd}
vselb selb 0 0
xsaa sela 0 cparasitic c=2p
xsar sela sela_far Rparasitic r=2k
xsab sela_far 0 cparasitic c=2p
xsba selb 0 cparasitic c=2p
xsbr selb selb_far Rparasitic r=2k
xsbb selb_far 0 cparasitic c=2p

* SHANK WIRE AND BASE
xwire_far wire_far 0 cparasitic c=2p
xwire_r wire_far wire Rparasitic r=2k
xwire_base wire 0 cparasitic c=2p
xvb_line vb 0 cparasitic c=2p
xvc2_line vc2 0 cparasitic c=2p
xvpr_line vpr 0 cparasitic c=2p
vsense wire wire_cascode 0
xcascode wire_cascode vrst vdmp vcg vsnk vsf 0 vdd vdd 0 vdd 0 wire_cascode
xbias iref rst_n vb vpr_bias vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen

.nodeset v(xcascode.sg)=0.85

.save v(vpr) v(vsf) v(rst_n) v(vb) v(xpix1.g) vsense#branch

.control
* CORNER AGAINST DEFICIT
* The pseudo-resistors conduct exponentially in VB - VPR, so the corner is read at ten deficits of the
* line, 20 mV apart, and interpolated in its logarithm.
op
let gate_error = abs(v(xpix1.g) - v(vb))
if gate_error > 1m
  echo "Error: operating point not converged, the pixel gate is off by $&gate_error V"
  quit 1
end
set vpr_settled = "$&v(vpr)"
set vsf_settled = "$&v(vsf)"
foreach k 0 1 2 3 4 5 6 7 8 9
  let deficit = $k * 20m
  alter vdeficit dc = $&deficit
  ac dec 20 10m 10k
  let current = mag(vsense#branch)
  meas ac band find current at=1k
  let half = band / sqrt(2)
  meas ac corner when current=half cross=1
  set corner$k = "$&corner"
end
alter vdeficit dc = 0

* RELEASE
tran 100n 1.72m 0 1u
if $sim_status ne 0
  echo "Error: the transient did not finish"
  quit 1
end
let corners = vector(10)
let corners[0] = $corner0
let corners[1] = $corner1
let corners[2] = $corner2
let corners[3] = $corner3
let corners[4] = $corner4
let corners[5] = $corner5
let corners[6] = $corner6
let corners[7] = $corner7
let corners[8] = $corner8
let corners[9] = $corner9
let corner_settled_hz = corners[0]
print corners

* DEFICIT AT 2 HZ
let deficit_2hz = -1
let k = 0
while k < 9
  let low = corners[k]
  let high = corners[k + 1]
  if (low lt 2) & (high ge 2)
    let deficit_2hz = 20m * (k + ln(2 / low) / ln(high / low))
  end
  let k = k + 1
end
if deficit_2hz lt 0
  echo "Error: the corner does not cross 2 Hz between 0 and 180 mV of deficit"
  quit 1
end
let deficit_2hz_mv = deficit_2hz * 1e3

* TIME ABOVE 2 HZ
meas tran release when v(rst_n)=0.6 rise=1
let vpr_deficit = $vpr_settled - v(vpr)
let vsf_deficit = $vsf_settled - v(vsf)
meas tran below_2hz when vpr_deficit=$&deficit_2hz fall=1
if below_2hz lt release
  echo "Error: no fall of the VPR deficit through its 2 Hz level after release"
  quit 1
end
let corner_high_us = (below_2hz - release) * 1e6
let t100 = release + 100u
let t1000 = release + 1m
meas tran vpr_100 find vpr_deficit at=$&t100
meas tran vpr_1000 find vpr_deficit at=$&t1000
meas tran vsf_100 find vsf_deficit at=$&t100
let vpr_deficit_100us_mv = vpr_100 * 1e3
let vpr_deficit_1ms_mv = vpr_1000 * 1e3
let vsf_deficit_100us_mv = vsf_100 * 1e3
print corner_settled_hz deficit_2hz_mv corner_high_us vpr_deficit_100us_mv vpr_deficit_1ms_mv vsf_deficit_100us_mv
shell sh $ROOT/sim/cpu_seconds.sh
.endc

.end

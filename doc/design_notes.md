# Design notes

Each failure met on the way, with its cause and the fix now in the design. Figures are from schematic runs
in ngspice at the corner named, made during the design on 2026-12-21 (block decks by hand and `signoff sim`
runs of the project's benches), not from the CI run unless it is named.

## Pixel and bias

- **No operating point at ss_cold with G on the MIM top plate.** G sat 6 mV off its bias at tt and did not
  converge at ss_cold. The kit's 55 mOhm top-plate resistor next to a node of hundreds of gigaohms puts the
  solution at the solver's rounding floor. G is now on the bottom terminal of C1, so the layout must shield
  that plate.
- **Diode-connected pseudo-resistor spread 1500 times over corners.** It went from 1.3e11 Ohm at ff_hot to
  2e14 Ohm at ss_cold, where ngspice never converged (nodeset, itl1, KLU, gmin, pivtol and abstol did not help),
  because a node conductance near 5e-15 S makes G move between iterations by more than M1's current tolerance.
  The pseudo-resistor is now one hv PMOS gated by VPR, which a 1000-finger replica at 0.1 nA sets, giving
  133 to 311 GOhm at every corner. Two gate-biased devices in series failed from G = 0, because their middle
  node collapses. Diode pairs in parallel for power-up broke convergence again.
- **The LV diode pair of the sink gate filter failed the same way** at ss_cold with INT forced. It is now a
  50-finger gate-biased hv PMOS on VSF (3 to 5 GOhm, 2.3 to 6.3 Hz).
- **Pixel current minus sink current was -117 nA at tt.** The sink replica's fingers were 3.6 um against
  7.2 um in the sink. Equal finger widths now give -2 to +6 nA with X at VRST.
- **W fell to 0.93 V.** The cascode replica ran denser than the cascode. The replica now runs at a third of the
  cascode's density, and W is 0.968 to 1.009 V over corners.
- **The VRST reference stack had no headroom from VDD at ss_cold**, where it needs 1.03 V. It now hangs from
  VDDP through a half-size copy of M1 gated by VB.
- **VDMP recovered too slowly** with 4 pF (1 mV in 370 to 550 ns). With 2 pF it recovers in 250 to 380 ns.
- **The hpf bench first read a constant.** `v(e)` resolved to ngspice's constant e, so the electrode node is
  named `elec`.

## Integrator core and hold buffer

- **Reset switch over 1 kOhm at ss_cold** (1071 Ohm at 0.62 V with two-finger devices). LV PMOS fingers wider
  than about 14 um lose most of their conductance in the models (292 against 683 uS per 36 um at 0.6 V). Fingers
  of 10 um or less give 801 Ohm at worst.
- **Sampling switches too slow** (16 kOhm at ss_cold with 2u/3u). At 4u/6u they have 6.8 kOhm, 8.5 ns
  against 1.25 pF.
- **Hold buffer gain 0.95 to 0.97, not near one.** The shunt device's VGS holds D, so the input device's
  drain-source voltage swings with OUT, and gm/gds of the input device is only about 24 at L 1u. The input
  device stays at 2u/1u because VRST is a replica of it; a longer L or a cascode would recover about 0.3 dB.
- **Step overshoot and slow settling despite about 60 degrees of margin.** The input device also acts as a plain
  source follower into 2 pF (a feed-forward pole near 2.8 MHz), which sets a floor of about 260 ns for 1%
  settling at 2 uA. Held outputs have a whole frame to settle. OUT_INT does not settle to 1% inside the 156 ns
  fast-mode sample phase.
- **Fast-mode residual of the previous channel about -76 dB** (-95 dB in record), from the OUT_INT buffer's gate
  charge while it has not settled when reset opens. It is inside the -70 dB target.

- **Record-mode noise over its limit (attempt not adopted).** A filtered VRST reference (a pseudo-resistor onto
  10 pF ahead of the follower gate), 10 pF on VBP and 8u/4u buffer input devices took record noise at ss_hot
  from 23.9 to 18.2 uVrms. The filter first pulled the gate 156 mV low, because the follower gate leaks 0.5 to
  1.7 pA, and a larger follower pair cut the bare VRST loop's margin to 30 degrees. The candidate lost the noise
  bench's operating point at tt, so the cells stayed as they were and the noise rows stay open.

## Sequencer and drivers

- **Fast-mode reset lasted 2 h**, so every fast slot came out 11 h long. The reset end was coded as the sample
  end plus 2 h. The reset now lasts as long as the sample phase (2 h record, 1 h fast), or 4 h in the slot
  that changes mode. Found in the Icarus run.
- **Single-edge outputs could not follow the timing table.** After a fast-to-record change the slots start on
  falling edges, and fast mode has events on odd half periods. Each output is now the XOR of a rising-edge and a
  falling-edge flop, only one of which moves on any edge, so it does not glitch (asynchronous reset, which
  clears both at once, is the one exception).
- **A/B overlap with MIM-loaded delays spread from 19.2 ns (ff_cold) to 31.2 ns (ss).** The rppd resistor and
  the MIM capacitor move 10% together at the kit corners. The delay ramps are now loaded by MOS gates, whose
  capacitance and thresholds grow at the slow corner and offset the resistor: the overlap is 23.1 to 26.8 ns
  and the phase gaps 6.0 to 8.2 ns over corners.
- **The first driver deck took 30 s of CPU per simulated us.** It had about 580 transistors and a time step
  capped at 0.5 ns. The eight sample switches now share one delayed pull-up rail and the decode gates drive the
  A lines directly (325 transistors), and the decks cap the step at 50 ns.

## Whole column

- **The column bench at gear and reltol 1e-4 ran past its 40-minute limit** at tt (8 s of CPU per simulated us,
  242 us). The transient decks now run trapezoidal steps at reltol 1e-3 (4.6 s per us with KLU, which was later dropped, see below), which gave
  the same channel gains as gear at that tolerance to 0.03%, and the timeline is 190 us: two record frames
  before the record step, three after it, two fast frames before the fast step and three after it.
- **The sequencer never started in runs by hand.** ngspice neither expands $ROOT nor keeps the case of a path
  inside sim_args, so d_cosim found no .vvp and ran with no ports. The by-hand deck writer now writes the
  project's includes out in place with the root filled in.
- **Channel gains differ by 9% with the sign of a one-sided 10 mV step** (9.7 up, 8.9 down, at tt). Each pixel
  is biased at the level before its step, so a 10 mV step drives M1 10 mV one way, and its near-exponential
  characteristic gives the larger change for the larger current. The gain bench uses 5 mV steps.
- **No operating point at ss_cold in the whole column.** KLU lost it where the sparse solver finds it by
  source stepping, and the noise bench lost it at reltol 1e-4. The transient decks now use the sparse solver,
  and every bench runs at reltol 1e-3.
- **The noise bench ran every corner at the typical supplies.** Its deck held `.param vdd=1.2 vddp=1.8` after
  the corner's header, and the last .param wins. The header now comes after the deck's defaults.
- **Every channel drifted by about 0.6 mV over three frames with no input,** which read as -45 dB of
  crosstalk in both neighbours and in a channel four slots away. ngspice's default gmin of 1 pS drains the pixel
  gates (G falls 0.73 uV/us against VB) and the sink gate (0.14 uV/us), which sit behind hundreds of
  gigaohms. With gmin at 1e-16 S the drift is gone (G within 0.2 uV over 25 us at tt). Reltol 1e-4 did not
  change it. The transient decks set gmin to 1e-16 S; the AC benches keep the default, which raises the
  high-pass corner that the hpf bench reads. Crosstalk then reads -67.8 dB at worst (tt) against -60 dB.
  Channel 8, four slots away, still moves by up to -50.7 dB at ff_hot: it is sampled at the frame start, so
  the two reads straddle its sample, and its hold capacitor droops by leakage in between.
- **The fast-to-record gain difference read 0.17 to 0.28 dB** when record mode took a rising step and fast mode
  the falling one back, because the pixel's near-exponential characteristic gives the two directions
  different gains. The gain bench now returns channel 4 to its bias between the modes and takes the same step
  in both.
- **OUT_INT is 4.1 to 5.0 mV from the held channel value at the falling edge of STROBE in fast mode** (0.16 mV
  in record at tt). The OUT_INT buffer has not finished following the charge sharing with the hold capacitor
  within the 156 ns sample phase. This stays open.

## Second pass: noise model, CI time and crossings

Figures in this section are from `signoff sim` runs of the schematic on 2026-12-22, at the corner named.

- **The noise model counted base noise above the wire pole as input noise.** It divided the INT noise by the
  frequency-dependent signal transconductance, which falls above the wire pole near 3 MHz, so the sinc images
  collected noise that rose as f squared. The noise bench now reads the whole INT impedance with a second AC
  run (a current probe on INT), recovers the INT noise current with it, folds that current and refers it by
  the transconductance at 1 kHz. At ss_hot the pixel, wire and sink part fell from 14.7 to 9.14 uVrms in
  record mode and to 9.88 uVrms in fast mode, and the noise rows read 20.45 and 17.6 uVrms.
- **Whole-column runs spent half their time points on a forced trtol of 1.** ngspice sets trtol to 1 for the
  whole circuit once an XSPICE device is present (the bridges and d_cosim), and 75% of the time points fell
  in the first 16 ns after a clock edge. `set xtrtol=7` restores the default. On the gain bench at tt it cut
  the CPU time from 661 to 304 s and moved record gain by 0.0007 dB, fast gain by 0.0011 dB and their
  difference by 0.0018 dB (19.591/19.475 dB against 19.591/19.476 dB). trtol given as an option, a 200 ns
  step cap and gear gave the same time points as before.
- **The column deck ran three frames after each step.** Function needs one sample after the step, so the deck
  now reads one frame after each step and changes mode at the frame after the record read. It simulates
  116 us instead of 190.5 us, and at tt it gave 8 channels, record gains of -8.05 to -8.90 (91% of the settled
  step, because of the 9% hold memory) and 104.4 uW.
- **The hpf bench kept ngspice's default gmin.** With the transient decks' 1e-16 S the corner is 0.2246 Hz at
  tt and 0.4256 Hz at ff_hot, the same to four digits as with the default, so the default did not raise it.
  The noise bench lost its operating point at ss_cold with 1e-16 S (transient fallback) and gave the same
  figures to four digits at the other four corners. It now runs at 1e-16 S, once its open hold nodes were
  given a DC level (see below). The buffer bench keeps the default, because the loops it measures hold no gigaohm node.
- **A swept .dc found a wrong operating point for the headroom bench.** Sweeping INT across its window from
  the low end gave W near 1.5 V and VRST near 1.3 V, and at ss_cold the solver reached its point only
  through the transient fallback, with the sink gate 76 mV off VSNK (2 uA of false pixel-to-sink offset).
  The bench now refuses the fallback, starts the sink gate near VSNK, solves the window centre first and
  each end from it, and stops when G or SG sits over 1 mV off its bias.
- **The far-channel coupling seen with sine inputs did not come back.** A 32-frame column record at tt with
  channel 1 alone at 1.25 kHz and full scale, run outside CI, put channel 1 into channels 2 to 7 at -68.7 to
  -69.6 dB and into channel 8 at -77.5 dB, flat across the slots, with 0.06 uV of the tone on the sink gate
  SG (against -58 to -69 dB rising with the slot and 4.1 uV on SG in the earlier record). The same record
  with trtol forced to 1 gave -68.2 to -69.0 dB, -75.7 dB and 0.05 uV, so the time-step control is not what
  changed it. Flat coupling at about -69 dB is what the shared 4.4 Ohm pixel rail (gm R, -71.6 dB) and the
  tissue node give together. The far-channel block bench (the sink, its filter, the shared rail, three
  pixels whose select moves overlap at every slot start, record phases from sources) gives the same
  -68.5 dB at 1.25 kHz and -68.1 dB at 250 Hz, where SG carries 0.42 uV of the tone, so the filter's held
  charge is about 20 dB under the rail path there. It is the far_channel row. Its first version started
  with both steering switches open and Ci floating, and lost its operating point at ss_cold; it now starts
  in the column's reset state.

## Crossings

`make crossings` runs each block's short bench once at the crossings of the ranges that the sign-off
corners leave out (sim/crossings.toml): ss at 0 C with VDDP 1.68 V and VDD = VDUMP = 1.26 V, ff at 70 C with
VDD 1.14 V and VDDP 1.89 V, and typical transistors with the passives at wcs and at bcs. The record below is
from its run of 2026-12-22 on the schematic with the extracted core. Every run finished, and every figure
meets the limit of its row.

| bench, figure | ss cold, VDUMP high | ff hot, VDD low | tt, passives wcs | tt, passives bcs |
|---|---|---|---|---|
| hpf, corner (Hz) | 0.187 | 0.541 | 0.215 | 0.260 |
| buffer, worst phase margin (deg) | 62.1 | 58.5 | 62.4 | 59.0 |
| noise, record / fast (uVrms) | 8.77 / 8.07 | 10.11 / 9.33 | 9.42 / 8.61 | 8.92 / 8.28 |
| noise, VRST part in record (uVrms) | 3.23 | 3.52 | 3.62 | 2.94 |
| headroom, W (V) | 1.075 | 0.900 | 1.000 | 0.987 |
| headroom, M2 on its dump path (V) | 0.149 | 0.522 | 0.326 | 0.374 |
| headroom, cascode / sink (V) | 0.271 / 0.506 | 0.274 / 0.328 | 0.248 / 0.454 | 0.300 / 0.388 |
| vrst_settling, worst (ns) | 43.5 | 31.3 | 46.5 | 42.4 |
| out_int, worst error (mV) | 0.101 | 0.146 | 0.103 | 0.124 |

- **W leaves its 1.00 V +- 50 mV plan at both supply crossings** (1.075 V and 0.900 V), because the VCG divider
  sets W near 0.6 VDD by design. Every device keeps its saturation margin there, so it was not mended. The two
  supply crossings are kept as rows (headroom_pixel_crossing, headroom_sink_crossing).
- **M2 keeps 0.149 V on its dump path** at the slow-cold crossing (0.146 V in the first column), against the
  0.12 V that gm/ID 18 needs at 70 C. It is the headroom_pixel_crossing row.
- **The VRST follower now settles within 50 ns at ss_hot** (40.5 ns, row vrst_settling), where the first
  column's loop crossed unity at 1.8 MHz (about 87 ns).

## Noise, VRST and the hold buffers

Figures in this section and the next two are from `signoff sim` runs of 2026-12-22 at the corner named:
the schematic with the schematic core while each block was designed, and the schematic with the
extracted core after the blocks met on main (the merged figures, which the README's sign-off run repeats).
Runs by hand are marked so.

Per-device noise at 1 kHz at ss_hot, the worst corner (`noise ... dec 1 1k 1k 1`, then `print all` in the
noise plot, on the noise deck of the schematic with the extracted core, 2026-12-22):

| output | total (nV/rtHz) | largest parts |
|---|---|---|
| v(INT, VRST) into the deck's 100 kOhm | 498 | M1 438 (77%, flicker 74%), sink 217 (19%), sink filter pseudo-resistor 68, pixel pseudo-resistor 61 |
| VRST, first column | 1309 | VB replica xp1 863 (44%), VB-gated stack PMOS xp7 611 (22%), VB mirror xn1 426 (11%) |
| VRST, now | 375 | VRST mirror xn20 198 (28%), IREF diode xn0 179 (23%), replicas xn6 and xn7 120 each, VBP diode xp6 86 |
| hold buffer output, first column | 382 | input device 343 (81%) |
| hold buffer output, now | 181 | input device 123 (46%), current source 89, VBP diode 89 |

- **VRST fell 85 mV when its replicas grew to 8 um by 2 um,** because they run at a lower VGS at 0.25 uA/um. The
  stack resistor grew to about 166 kOhm, which puts VRST within 6 mV of its old level at every corner.
- **The first IREF mirror for VRST carried most of its noise** (418 nV/rtHz at 1 kHz), because a 1 uA NMOS under a
  PMOS mirror of two doubles its noise. The mirror is now one-to-one at 2 uA on long devices with 50 kOhm
  degeneration, and the IREF diode has four times the area.
- **The VBP path reached VRST up to 500 kHz** (16 nV/rtHz at 300 kHz), because the follower's current source is
  six times the VBP diode. Its gate now sits behind a 20 kHz RC filter.
- **The VRST follower slewed after each kick.** A flipped voltage follower sources only its bias current, and
  the kick leaves about 0.2 pC to replace, which took over 25 ns at 8 uA. It runs at 12 uA with an 82 kOhm and
  6 pF lead network at its drain node, which also set how much it overshoots.
- **VRST settling was measured against its own end point.** The bench took VRST at the end of the fast
  sample phase as final, but the lead network leaves a tail of about half a microsecond. Measured against
  VRST 5 ns before the kick, VRST does not come within 1% of the kick inside the fast sample phase when the
  kick pulls it down (INT above the held value): it overshoots to about +220 uV 50 ns after the kick and is
  still 115 to 131 uV above its earlier value when SMP opens, against a band of 104 to 130 uV. The row
  reads 156.25 ns (the whole phase) at tt and at ss_hot, while the opposite sign settles in 32.5 ns (tt)
  and 47.5 ns (ss_hot). The bench now prints the error at each mode's sample instant (sample_error_uv,
  123 uV at tt and 131 uV at ss_hot). The follower's lead network is not changed here, so the row stays
  missed.
- **VRST stays over its 4.0 uVrms line at ss_hot** (4.51 uVrms record, listed as open with its attempts). The
  rest is mirror and replica flicker plus the follower's white floor over the bandwidth that 50 ns needs.
- **The first VRST settling bench gave the wrong step.** A fixed charging current gave 137 to 168 mV steps over
  the capacitor corners. INT is now charged from a VRST-referenced source through a 4 um transmission gate.
- **The noise bench lost its ss_cold operating point after the merge of the new bias generator,** with the
  transient fallback in every variant of nodesets and stepping options. The hold nodes floated behind open
  sampling switches. Noiseless 1 MOhm loads to VRST on the hold nodes, the transient decks' gmin and a sink
  gate that starts near VSNK now find it at every corner. The VRST settling and far-channel benches had the
  same floating hold nodes and now give them a DC level too.

## Power-up and OUT_INT

- **The sink gate took a charge kick at release** (1.6 mV at ss_cold, by hand). VSF jumped to its bias within
  100 ns by charge sharing with the 1000-finger replica's gate, so the fifty filter fingers dumped their
  channel charge onto the 10 pF node. VSF now recharges through a 0.1 uA limiter from a VSNK copy onto 2 pF,
  and the worst gate error is 0.49 mV at ss_cold.
- **VPR recharges slowly after release,** because only the replica's 0.1 nA brings it back. At ss_hot it sits
  150 mV below its bias 100 us after release, which raises the pixel high-pass corner to about 20 Hz for
  roughly a millisecond (run by hand). Gain and function rows are unaffected.
- **OUT_INT missed by 4 to 5 mV in fast mode.** At the strobe INT still follows VRST's tail, and the sampling
  switch opening kicks INT by 0.6 mV about 2 ns before STROBE falls. The ninth stage is its own follower at
  8 uA with two loop time constants near 12 ns, and it holds the error under 0.15 mV at every corner.
- **d_cosim cannot run a second analysis in one deck** ("This VVP simulation has already run"), so the OUT_INT
  bench, which reads the stage's settled value with a DC sweep after its transient, drives phase_driver from
  sources.
- **The merged column drew 133.7 uW at tt,** over the 130 uW limit, with both the 12 uA VRST follower and a
  12 uA OUT_INT stage. OUT_INT now runs at 8 uA (0.15 mV at worst), and the column draws 129.0 uW.
- **Two blocks' new devices took the same instance names in the bias generator** (xn13, xp15 and xp16 for both
  the VB copy and the VRST mirror) when their branches met. The VRST mirror's devices are renamed.

## Drawn core

- **The switch strips coupled INT into the hold nodes** (1.08 fF against 0.5 fF), because the sampling switch's
  INT and CH Metal1 contact strips ran side by side over the whole finger. Each strip is now contacted only on
  the side it leaves by, which gives 0.12 fF.
- **Neighbouring hold plates coupled 1.8 fF** (about -58 dB onto a held neighbour) at 2.4 um apart. The hold
  pitch is 38.5 um with a VSS TopMetal1 shield between the plates, and the coupling is below what the
  extraction reports.
- **The first INT capacitance measurement read 0.57 pF low,** because an AC probe at X had the steering switch
  in series. The core bench now puts a known charge on INT in a transient from the reset state.
- **Contact arrays broke Cnt.b 120 times** through floating-point rounding. Contacts are placed in whole grid
  steps.
- **The extracted core makes the column's fast mode 0.18 dB lower than record mode at ss_hot** (0.13 dB on the
  schematic), from about 150 fF of capacitance on INT that does not halve beyond what CIB's side adds. Drawing
  CIB larger by that amount would close most of it; it is inside the 0.3 dB row and was left.
- **The Ci halves were 0.91% apart in the extracted core.** Fast mode integrates on everything at INT, the
  INT to CIBT coupling included, because PARK holds CIBT on VRST. Record mode adds everything at CIBT except
  INT and loses that coupling. With equal units the first came to 7602 fF and the second to 7533 fF
  (MIM at the kit's typical value plus the extracted wiring): INT's feed, its riser and its switches carry
  more wiring than CIBT, and the 15.1 fF coupling counts on both sides. The feeds now run 20 um apart
  (coupling 7.3 fF), INT's riser stands 8 um from the CIB unit beside it, and CIB's units are 50.13 um
  instead of 49.95 um, centred where the 49.95 um units were. The halves are now 7611.6 and 7610.4 fF.
  The core's fast match fell from 0.070 to 0.082 dB over the corners to 0.032 to 0.043 dB, and the INT
  capacitance that does not halve rose from 213 to 246 fF to 222 to 255 fF with the longer INT feed
  (`signoff run signoff/integrator_core.toml`). What remains is outside the core, mostly the X node.
  In the column with the extracted core, the gain bench's fast match reads 0.113 dB at tt and 0.137 dB at
  ss_hot (0.176 dB at ss_hot in the clean-clone run at 5b35eac), and the record-mode gain at ss_hot reads
  17.48 dB on the rising step against 17.53 dB there, because Ci is 54 fF larger
  (`signoff sim signoff/column.toml gain --corner tt`, then `--corner ss_hot`).
- **Nothing but LVS read the drawn core, and LVS merges each half by area.** tests/drawn_core.py reads the
  extracted netlist that the core's sign-off leaves in build/signoff/integrator_core/netlists and the unit
  placement from the GDS: each half's two units on one diagonal with one centroid, the unit sizes as
  extracted, the halves within 0.2%, INT into every hold node under 0.5 fF, the hold-node spread under
  0.1%, and the hold row with its VSS dummies at both ends.
- **Crosstalk and the far-channel figure moved with the new bias generator and buffers,** to -65.0 dB at ff_hot
  (the first column's worst was -67.8 dB, at tt) and to a flat -65.3 to -65.7 dB over slots and corners (from -68.1 dB at tt before the
  merge). Both stay inside the -60 dB rows; the path was not traced in this pass.


## Sequencer verification

The sequencer has a self-checking testbench and a reset test in Icarus 13, run by `python3 -m sim.sequencer_bench`,
which compiles both with the RTL from source in its run folder and prints failures and unknown_after_reset
(rows sequencer_bench and sequencer_reset, each at most 0). Both drive the one-vector wrapper that d_cosim runs.

The testbench's reference model decodes one whole frame at a time from the timing table of the column
architecture into a queue of output vectors, one per half period, and all sixteen outputs are compared just
before every clock edge. An output that moves away from a clock edge or the assertion of RST_N counts as a
failure, and so does an empty coverage bin (record and fast frames, changes both ways, resets in either mode and
during the release, MODE toggles near a frame end). With its fixed seed the run makes 60 MODE toggles at random
half periods, a quarter of them 0 to 5 half periods before a frame ends so that the synchronizer's boundary is
reached, and 12 RST_N pulses held for up to 12 half periods, three of them before the first slot. It checks
8498 half periods in about 0.3 s of CPU. The reset test holds RST_N low from time zero with the clock running and
MODE high, releases it, changes mode, resets again mid-frame, and checks every output bit for X or Z 1 ps after
each change and before every edge (973 checks).

Where the table leaves a choice, the model reads it as follows, and the RTL agrees:
- The first slot starts on the clock edge after the second rising edge that follows the release of RST_N. The
  first frame after reset is a record frame, as the all-zero reset state is, so a MODE that is high at release
  is a mode change at the next frame start.
- MODE passes two rising-edge flops, so a frame takes the MODE that was present at the second-last rising edge
  before it starts.
- The sample phase at the start of pixel 1's slot belongs to pixel 8, so in a change frame it keeps pixel 8's
  mode (2 h after record, 1 h after fast). The 4 h reset follows, with HALF/PARK moving after 2 h, so a change
  slot lasts 14 h from record to fast and 21 h from fast to record.
- After reset the first slot samples channel 8 from the reset Ci.
- FRAME is high for the whole of pixel 1's slot, as the project's own port table gives it. The Ports section of
  the column architecture says "high while channel 1 integrates", which would move its rising edge 4 h later
  (2 h in fast mode). We kept the slot, because it marks the frame start at which a mode change takes effect and the benches
  time their reads from its rising edge. This is the one place where the RTL differs from a literal reading of
  the architecture.

The landed RTL gave failures = 0 and unknown_after_reset = 0 (`signoff sim signoff/column.toml sequencer
--corner tt`, 2026-12-22, RTL in Icarus). Slips made in copies of the RTL were all caught by the same bench:

| slip in a copy of the RTL | failures |
|---|---|
| INT closes 1 h after the reset opens (the planted fault late_integration_start) | 540 |
| HALF/PARK moves 1 h into the stretched reset instead of 2 h | 29 |
| the change slot's sample phase takes the new mode | 87 |
| stretched reset of 3 h | 1867 |
| MODE through one flop, or through three | 1376, 1075 |
| RST_N through one flop | 3293 |
| binary slot code | 6104 |
| sample of the current pixel instead of the previous one | 841 |
| falling-edge half of the output flops on the rising edge | 8363 |
| MODE synchronizer clocked only from 16 h into pixel 8's slot (clock-gated sequencer) | 4085 |

An output flop without its asynchronous reset gave unknown_after_reset = 16 in the reset test. The table's
counts were taken on the first sequencer, except the last row and the planted fault, which were run again on
the clock-gated one (540 and 8363 failures again for the fault and the swapped edge).


## Sequencer flow

`python3 -m flow.run` takes the sequencer through the kit's stock OpenROAD flow (ihp-sg13g2 platform, up to
the final stage; the flow's own LVS step is left out because it fails as installed) and then times the routed
netlist with its extracted parasitics in OpenSTA, once at the slow and once at the fast corner, each with its
own Liberty alone and a 5% derate (-early 0.95, -late 1.05). The routed design has 48 flip-flops, six
clock gates and 19 clock buffers (buf_2) on a 173 um square die at 32% utilisation.

`signoff sim signoff/column.toml flow --corner tt` on 2026-12-22 gave 0 routing violations and a worst slack of
0.257 ns at slow and 0.109 ns at fast with the first, ungated sequencer, both hold slacks on the MODE
synchronizer. The gated sequencer (see Sequencer power) gave 0 routing violations and a worst slack of
0.280 ns at slow and 0.119 ns at fast, again hold slacks on the MODE synchronizer (worst setup 3.20 ns and
4.25 ns, on the output budget of smp_n), in 93 s of wall time and 113 s of CPU.

- **The clock root drove sixteen leaf buffers.** With CTS_BUF_DISTANCE at 100 um the die was too small for a
  second tree level, so the root buffer had a fanout of 16 against the Liberty limit of 8. At 50 um a second
  level is inserted and no fanout violation remains.
- **A clean route leaves an empty DRC report,** which cannot be told from one that was never written. The
  script takes the count from the report and requires the router's own error count in its metrics to agree.
- **The platform's tracks miss the cell grid and its FastRoute script adjusts the layers by 0.05.** The flow
  gets its own track script (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a FastRoute script with 0.3.
- **OpenROAD's GUI writes a runtime folder under /tmp** when it saves the flow's images. The script points
  XDG_RUNTIME_DIR into the run folder.
- The flow has no derate of its own, so HOLD_SLACK_MARGIN of 0.1 ns stands in for it during repair.
- **The detailed router spent 19 iterations on one Metal3 spacing violation** of the gated sequencer at 35%
  core utilisation (about 130 s of its 290 s of CPU), and ended clean only at the last. At 30% it is clean
  after four iterations, the flow takes about 110 s of CPU, and the sequencer's power rises by 0.09 uW.


## Sequencer power

The power row counts the routed sequencer beside the transistors. Its first routed form, 28 dual-edge bits
(each a rising-edge and a falling-edge flop clocked every period) and four synchronizer flops under a tree of
twenty buf_8, read 18.7 uW in OpenSTA at the default input activity of 0.1 and 22.2 uW with the activity of
its own gate-level run through two record frames, against about 5 uW in the power budget.

The sequencer now keeps its state on rising edges only and advances it by two half periods on each, so the
falling-edge outputs are decoded from the state one half period on and the rising-edge outputs from the next
state. Only the four upper count bits are clocked every period. The rest of the state, the reset and MODE
synchronizers and each half of the two 8-bit dual-edge output registers sit behind their own sg13g2_lgcp_1
clock gates, six in all, which open only on an edge where their flops change. The platform lists that cell as
don't-use, so it is instantiated by hand in the RTL and kept by synthesis; Icarus and d_cosim run a
behavioural model of it (rtl/clock_gate_model.v). The sample selects stay registered.

| group (report_power, typical Liberty, two record frames) | first routed form | now |
|---|---|---|
| flip-flops | 11.75 uW (60) | 2.27 uW (48) |
| clock tree and clock gates | 8.19 uW | 1.76 uW |
| logic | 2.21 uW | 1.64 uW |
| total | 22.15 uW | 5.67 uW |

- **The gated falling-edge clock had a fanout of 16.** CTS builds no tree behind the clock inverter, so the
  falling-edge gate of one 16-bit output register drove its sixteen flops directly, against the Liberty limit
  of 8. The outputs now have two 8-bit registers, the sample selects and the phase outputs.
- **The clock tree was most of the power.** The stock buffer list gave buf_8 and buf_16; CTS_BUF_LIST now names
  buf_1 and buf_2. CTS still builds three buffers for every clock net, whatever its sinks, and splits the
  free-running clock into one net for the clock gates and one for the count flops, so seven buf_2 toggle every
  period (0.91 uW, the largest part left). The count flops take 0.92 uW and the output halves 0.93 uW.
- **Synthesis for speed made about 470 logic cells.** At 3.2 MHz there is no timing to win, so ABC maps for
  area (ABC_AREA), and the two half-period steps share one slot-boundary decode, 340 cells after synthesis.

## Column power bench

The power row reads power.column_uw from one command bench, `python3 -m flow.power`, which makes all of its
inputs in its own run folder, since benches share no results:

1. the stock flow on the sequencer, through flow.run's own functions;
2. a gate-level run of the routed netlist (6_final.v with the kit's sg13g2_stdcell.v and sg13g2_udp.v) in
   Icarus through reset and two record frames with MODE low (tb/sequencer_power_tb.sv), which checks every
   output at the middle of every half period against the record-mode table and dumps exactly two frames
   (50 us) to a VCD;
3. OpenSTA (`sta -no_init -exit flow/power.tcl`) with the typical Liberty, the routed netlist, its SDC and
   SPEF, and that VCD under the scope sequencer_power_tb/dut, then report_power;
4. the column's transistors at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
   (benches/power_frame.sp, quiet inputs, MODE low), with the power of VDDP and VDD over the second record
   frame; the dump current is not credited.

It prints column_uw, transistors_uw, first_frame_uw, sequencer_uw and its report_power groups (clock,
register, logic), each after a comment line that names its source, and cpu_s. A report_power table that
is missing, garbled, in other units or whose groups do not add up to its total, a pin left without VCD
activity, a VCD whose clock period disagrees with the SDC, a gate-level mismatch and a failed tool all end the
bench with a non-zero exit. The row names tt alone, and signoff runs a bench only at the corners of the
rows that read it, so the flow runs once per sign-off run.

The second frame is the figure. Before the base was cut, at tt the frames read 128.49, 128.98 and 128.98 uW (first, second, third;
a 77.5 us run outside the bench), so one frame of settling is enough and the run stops at 52 us.

`signoff sim signoff/column.toml power --corner tt` on 2026-12-22 gave the figures below, in 194 s of CPU
(about 110 s of it the flow) with 0 gate-level mismatches in 320 checks and all 1365 pins annotated from the VCD. The row
(at most 130 uW) was missed by 4.7 uW on the base of that commit. After the base was cut (Base power and gain
centring, below) the bench reads 124.45 uW at 65c28a7.

| figure | uW | source |
|---|---|---|
| column_uw | 134.65 | the sum |
| transistors_uw | 128.98 | ngspice, second record frame, VDDP and VDD |
| sequencer_uw | 5.67 | OpenSTA report_power, typical Liberty, two record frames of activity |
| sequencer_clock_uw | 1.76 | clock buffers, clock gates, clock inverters |
| sequencer_register_uw | 2.27 | 48 flip-flops |
| sequencer_logic_uw | 1.64 | combinational cells |

## Column model

The model bench (`python3 -m model.column`) simulates the blocks at the corner and builds the record and fast
gains from them: the gate share of the electrode signal (AC of one pixel behind its electrode), the pixel's
current into INT against its gate (DC sweep with the wire, the cascode and the sink), the INT capacitance
while integrating and while sampling in both modes and the hold capacitance (AC of the extracted core with
its switches in each state), and the hold buffer's transfer (DC sweep). A third block deck draws the
transconductance of sixteen pixels with device mismatch at one fixed seed. The same command runs the noise
deck, the crosstalk block decks and a 77.5 us record-mode run of the whole column, whose 5 mV step on
channel 4 it compares with the model's own reading of the same step.

- **The model read 0.74 dB over the transistors at tt.** The buffer's DC sweep was read with its swept
  source as the output, which gave a buffer gain of 1.036 instead of 0.972. The reader now takes the sweep
  and the output columns that wrdata writes.
- **A read after a single sample carried a tenth of the sampling pedestal.** The first record deck stepped
  channel 4 after one sample from reset, and the model, which had no pedestal, was 0.20 dB over the
  transistors at tt. Each sample adds the switch's pedestal to the held value with the hold memory m, so
  the difference between a read one sample after reset and one three samples later keeps m + m^2 (about a
  tenth) of the pedestal. The deck now reads two samples before the step and one after, which leaves m^2
  (0.8%) of it, and the model reads the same samples with its measured memory. With two samples after the
  step the agreement was 0.09 to 0.17 dB over the corners; with one, which saves a frame of the column run,
  it is 0.10 to 0.20 dB (`signoff sim` of the model bench at each corner, 2026-12-22), with the model above
  the transistors at every corner.
- **The integrator deck lost its operating point at ss_cold** after it moved from the record sampling state
  straight to the fast sampling state, and only the transient fallback found one. The fast states now start
  from the open state, as the record states do, and every corner converges.
- The model's fast-to-record difference (0.08 to 0.09 dB) is the Ci ratio alone. The transistors' difference
  is up to 0.18 dB, so about 0.1 dB comes from the window, the wire and the switches, which the model does
  not hold.

## Crosstalk paths in the model

`model/crosstalk.py` estimates each path into the next and the previous channel from three block decks: an
operating point and AC run of the extracted core (reset residue), a small-signal run of two pixels on the
shared rail with the wire and cascode (wire settling, rail and tissue, the cascode and sink gates), and a
two-slot transient of the base with two copies of a full-scale step (VRST and the charge kept on the cascode
and sink gates). The in-phase sum gives -64.9 to -65.7 dB in the next channel over the corners, against the
crosstalk bench's -65.0 dB at ff_hot before the sampling switches were narrowed.

- **The crosstalk moved to -65 dB after the bias generator and buffers were merged,** which the previous
  pass left untraced. The 5 pF on VCG, added for the divider noise, holds the charge that the X jump at each
  slot start couples through the cascode's drain-gate capacitance (about 30 uV for a 47 mV swing, decaying
  in about 1.45 us). W follows VCG back during the next window, and the wire capacitance delivers that
  charge to the next channel, at about -76.5 dB, in phase with the rail and tissue paths (-68.6 dB). A 20 pF
  VCG put this path at -101 dB in the model at tt, but the crosstalk bench at ff_hot then read -71.7 dB in
  the next channel against -79.2 dB with 5 pF and the same -68.1 dB in the previous one, so VCG stays at
  5 pF.
- **The difference of the next window's INT between the two copies was not resolved at the corner's
  tolerance** (it moved by about 5 uV with reltol at ss_hot, against a residue near 6 uV). The path is read
  from the VCG difference, which stays within 0.01 uV, times the AC admittance from VCG into the integrator.
- **The first sink-gate read showed 4.4 uV of kept charge that was not there.** Its baseline was taken after
  the step, while X sat on VDMP, which shows about 23 kOhm to the gap current. With the baseline before the
  step the kept charge is about -2e-8 per volt (-98 to -110 dB), so the held sink gate of the first column
  is not a path in this design.
- **A reset sweep of +-200 uA did not reach +-150 mV** at tt and ff, where the reset switch is 54 to 195 Ohm (tt) and 46 to 96 Ohm (ff_hot) for INT from 0.3 to 0.8 V, against 801 Ohm at worst at ss_cold.
  The sweep is +-3 mA.
- The model's far-channel figure (rail and tissue, -68.5 dB at tt) is about 3 dB under the far-channel
  block bench (-65.3 dB). The difference is not traced.

## Hold droop

Channel 8 moved by -54.7 dB of channel 4's full-scale step between reads that straddle its own sample at
ff_hot. A block deck of the hold node at ff_hot showed 11 pA flowing into it, nearly all from the PMOS
sampling switch: its gate at VDD tunnels into the CH diffusion through the thin oxide (about 10 pA) and its
n-well junction adds about 8 pA, while the NMOS half takes 1.3 pA out and the buffer gate 2.7 pA. The PMOS
only helps at the top of the window, where the NMOS runs out of overdrive at ss_cold.

- **Fix: the PMOS half of each sampling switch is 2 um instead of 6 um,** in the schematic and in the drawn
  core. The switch's leakage at ff_hot falls from 17.6 to 4.9 pA (block deck), and its on-resistance at
  ss_cold rises from 3.5 to 10 kOhm at VRST and from 4.7 to 13 kOhm 150 mV above it, 16 ns against 1.26 pF
  at worst in fast mode, which still settles in ten time constants. The drawn core passes DRC and LVS with
  the narrower device, and its INT capacitance that does not halve falls from 261 to 246 fF
  (`signoff run signoff/integrator_core.toml`, 2026-12-22).
- With the narrower PMOS the NMOS's charge injection is no longer balanced, so the sampling pedestal grows
  to about -1.3 mV at ff_hot. The channel buffer follows that step with a slow tail and is still 0.13 mV
  short 0.65 us after the sample ends, so a read 1 us after a frame start mistook the buffer's settling for
  droop. The crosstalk bench now reads channel 8 just before two of its own samples (far_db) and its droop
  from 3 us after a sample to just before the next (droop_uv).
- The signoff run at c7ae37a reads far_db at -70.3 to -85.0 dB and droop_uv at -19 to +22 uV over the
  corners. The crosstalk row moved from -65.0 to -68.1 dB at worst (ff_hot, previous channel), with the
  next channel at -76.5 to -92.7 dB.
- The larger pedestal also kicks INT when SMP opens at the falling edge of STROBE, so the OUT_INT error
  against its settled value rose from 0.06 to 0.14 mV to 0.23 to 0.54 mV over the corners (row
  out_int_at_strobe, at most 1 mV).
- The crosstalk model's in-phase sum still gives -64.9 to -65.7 dB in the next channel, nearly all from the
  shared rail and tissue node, while the bench reads -76.5 dB or less there after the change. The model's
  previous-channel figure (-68.4 to -69.2 dB) matches the bench's worst (-68.1 dB at ff_hot). Which part of
  the next-channel path cancels in the column is not traced.

## Noise referral and frequency response

- **The 1 Hz to 1 kHz figure scaled the VRST and buffer parts as white.** It took their 300 Hz to 7.5 kHz
  parts times 999/7200, but VRST is mostly flicker (9.4 uV per root hertz at 1 Hz), so its part read
  1.22 uVrms at tt where folding its spectrum over the band gives 2.73. Every part of the LFP figure is now
  folded from its own spectrum over 1 Hz to 1 kHz, and only the kT/C parts are white. The tt figure moves
  from 23.07 to 23.24 uVrms (`signoff sim signoff/column.toml noise --corner tt`).
- **Fast-mode noise took Ci as half the record value.** About 0.25 pF on INT does not halve, so the noise
  bench now reads the INT capacitance once more with HALF open and CIB parked (7.74 pF at tt against 7.67),
  and the fast figures rise by about 1.6% in the gain.
- **The buffer part was referred without the buffer gain and the hold's memory.** The follower's noise adds
  after the hold, while the signal passes the buffer gain (0.97) and the hold memory, a first-order filter
  at the sample rate (9% in record mode). Referred through both, the buffer part at tt rises from 2.54 to
  2.67 uVrms. The noise bench reads the buffer gain from an AC point of its quiet buffer copy. With all three
  changes the rows read 11.17 uVrms (record) and 10.15 uVrms (fast) at ss_hot, and the 1 Hz to 1 kHz figure
  32.21 uVrms at ff_hot.
- **The model had no frequency response.** It now gives the record and fast gain from 1 Hz to 10 kHz from the
  settled gain, the input high-pass corner (read from a low-frequency sweep of the pixel deck, 0.236 Hz at
  tt against 0.235 Hz from the hpf bench), the window's sinc and the hold memory. At tt it reads 19.34 dB at
  1.25 kHz and 18.80 dB at 7.5 kHz. The sine deck (benches/sine.sp, schematic, one full-scale 7.5 kHz sine on
  channel 4 started at zero phase, 16 frames fitted beside a quadratic drift) reads 18.74 dB at tt, in 677 s
  of CPU. No quiet record was subtracted, because the drift terms of the fit take up the slow drift of a
  43 mV output tone.

## Base power and gain centring

With the routed sequencer counted, the column read 134.65 uW at tt against 130 (power bench, above). The
base gave up about 10 uW and the pixel took some of it back to centre the gain. Figures are from
`signoff sim signoff/column.toml BENCH --corner C` on the schematic with the extracted core, at the commits
between 711439f and 6031aa7 on which they were run; the runs before 6031aa7 used a core GDS built before the
Ci trim (see below).

- **The gain row read one step sign, and the falling sign sat 0.10 dB over 17 dB.** The gain bench now steps
  channel 4 by +5 mV and channel 5 by -5 mV in the same run and prints the sign nearer a bound. On the
  landed column it read 17.53 dB rising and 17.10 dB falling at ss_hot, and 21.09 dB rising at ff_cold: a
  span of 3.99 dB over signs and corners against the 4.0 dB that a 0.5 dB margin at each end leaves.
- **Why the span is 3.6 dB before the sign.** The pixel current is a mirror of the fixed IREF, so gm falls
  with temperature (1.5 dB from 0 to 70 C in DC sweeps of the pixel deck), and Ci follows the MIM corner
  (about 1.7 dB from cap_wcs to cap_bcs). A current set by a resistor to track temperature does not help on
  this kit: rppd and rhigh are high in the same slow corner in which MIM is high, so the resistor corner
  adds to the MIM spread as much as it takes from the temperature spread (sums by hand from the corner
  libraries). The even-order term of M1 adds 0.37 to 0.41 dB between the signs and falls as the inversion
  level rises.
- **Fix.** M1 is narrower (35 um against 36.5) at 4.35 uA instead of 4 uA, with its replicas scaled with it,
  so it runs a little deeper in moderate inversion. The gain rises about 0.4 dB and the span falls to
  3.91 dB: 17.54 dB falling at ss_hot and 21.45 dB rising at ff_cold, 0.54 and 0.55 dB inside the window
  (gain bench at 6031aa7), and the fast match is 0.14 dB at worst.
- **A stale core hid 0.05 dB.** The runs at 65c28a7 read 17.55 dB at ss_hot with M1 at 34.4 um, but the
  work tree's core GDS still predated the Ci trim; the clean-clone CI run at 96e6357, which builds the core
  afresh, read 17.50 dB. M1 went from 34.4 to 35 um, and the core is rebuilt before every bench run by hand.
- **The replicas at half current set the pixels 6% low.** A 3.84 um pixel replica and a 1.64 um sink replica
  at 0.5 uA read 4.09 to 4.13 uA in the pixel (op of the bias generator with one pixel), and the sink 0.5 uA
  over it (headroom bench, pixel_sink_na -487 to -522 nA). Narrow-width effects move these devices away from
  the 8.6 um pixel fingers and the 3.6 um sink fingers. Both replicas are back at 1 uA; the VB and VSNK
  copies, which set only the pseudo-resistor biases, stay at 0.25 uA.
- **Where the power went.** Hold buffers 2 to 1 uA each (1.5 uA at first), the VBP diode 2 to 1 uA, the VC2 branch 1 to 0.5 uA,
  the dump follower 2 to 1 uA, the VB and VSNK copies 1 to 0.25 uA and the VCG divider to 0.55 uA; the VRST
  follower took 1 uA more (next section). The buffers keep 50.7 degrees at worst (bare VRST loop, ff_cold)
  and the hold buffers 53.3. The power bench reads 124.45 uW at tt: 118.78 uW of transistors and 5.67 uW
  of sequencer. With the dump current returned to VDD, as the chip ties VDUMP, the column bench read
  87.0 uW of transistors at tt at 72fa675, before the hold buffers went from 1.5 to 1 uA.

## VRST settling against its pre-kick value

- **Measured against VRST before the kick, the follower took 156 ns.** The 82 kOhm and 6 pF lead network at D
  left a tail of about half a microsecond, 115 to 131 uV off at the sample instant against a band of 104 to
  130 uV (tt and ss_hot). The tail's size falls with the ratio of the lead resistor to the output resistance
  at D, so the resistor is now 240 kOhm on 2 pF. That put the pole of D near the crossing, so the input
  device went from 48u/2u to 24u/1u (its replica xn6 with it). Decoupling of 4 pF settled in 44.5 ns at
  ss_hot but left 40 degrees in the bare VRST loop at ff_cold; 6 pF at 12 uA left 48.5 ns at ss_hot.
  At 13 uA with 6 pF the bench reads 44.5 ns at ss_hot and 31 ns at ff_cold, 50 uV at the sample instant,
  and the bare loop keeps 50.7 degrees at ff_cold.
- The shorter input device raised the VRST part of the noise at ss_hot from 4.38 to 4.67 uVrms (4.0 budget
  line, listed); 36u/1.5u read 4.57 but left 44.9 degrees in the bare loop.

## Far channels with held values

- The far-channel bench now reads each hold node against VSS after its own sample, with the eight sampling
  switches running as the sequencer drives them, and carries a full-scale 7.5 kHz tone in pixel 3 (slots 3,
  5 and 7) beside the 500 Hz tone in slot 1. Both hold whole periods in the 2 ms record and are fitted
  together. At tt the 500 Hz residual is -62.4 dB at worst and the 7.5 kHz residual -66.2 dB; at ss_hot
  -62.5 and -65.9 dB.
- The worst 500 Hz figure is slot 7, a slot of pixel 3. The same run without the 7.5 kHz tone reads slot 7
  at -68.3 dB and slot 3 at -67.6 dB instead of -74.7, so the large tone in pixel 3 changes how pixel 1's
  tone reaches its slots. The mechanism is not traced.

## Crosstalk solver floor and start-up drift

Run by hand on copies of the crosstalk bench's ff_hot deck (schematic with the extracted core, cells of
ae07118 and a core GDS from before the Ci trim):

| run | channel 3 change | channel 4 change | channel 5 change |
|---|---|---|---|
| step, reltol 1e-3 (the bench) | +0.1 uV | 99.89 mV | -21.8 uV |
| step, reltol 1e-4 | +0.1 uV | 99.88 mV | -20.9 uV |
| no input, reltol 1e-3 | +31.7 uV | +36.5 uV | +33.6 uV |
| no input, reltol 1e-4 | +32.2 uV | +29.8 uV | +27.9 uV |

- The solver floor is a few microvolts: the tolerance moves the step run's channels by under 1 uV (about
  -100 dB) and the quiet run's by up to 6 uV (-84 dB).
- With no input every channel drifts about 30 uV over the three frames between the reads, the same at both
  tolerances, so it is the column still settling after its release at 0.5 us and not the solver. The step run
  cancels part of it, so the bench's -73.2 dB understates the coupling. Against the quiet run the
  previous channel reads -69.9 dB and the next -65.1 dB (-66.2 dB at reltol 1e-4) at ff_hot, inside -60 dB.
  A quiet run in CI would double the bench's 24 core-minutes, so the bench is unchanged and this stays a
  note.

## Pixel recovery after reset

- RST_N pulls VPR to VSS, and after release the line recharges through the replica's 0.1 nA. The approach is
  logarithmic: about 110 mV low 100 us after release and 25 mV after 1 ms at tt. The recovery bench reads the
  corner at seven line deficits and the deficit after a 200 us reset. The corner stays above 2 Hz for
  116 us at tt, 126 us at ss_cold and 133 us at ff_hot, and starts near 3 Hz per 20 mV of deficit above
  100 mV.
- **The first recovery bench stopped at ss_hot.** It read the corner at deficits up to 120 mV, where ss_hot
  gives only 1.3 Hz, so it found no 2 Hz crossing and failed. It now reads ten deficits up to 180 mV, and
  ss_hot crosses 2 Hz at 141 mV.
- A larger replica does not shorten it, because its own gate capacitance grows with its fingers, and a
  buffer from the replica to the line needs a timer to hand over without a step. The time is stated in the
  datasheet instead.

## Far channels: the 500 Hz tone in pixel 3's slots

- The far_channel row is met by 0.1 dB at ss_cold: slot 7 reads pixel 1's 500 Hz tone at -60.1 dB in the
  clean-clone CI run at 96e6357 and at 6031aa7. A copy of the ss_cold deck that also wrote INT, VRST, the sink
  gate and X (run by hand at 6031aa7) puts it in the integration, not in the sampling: INT at the end of the
  window carries the tone at -74.7, -66.4 and -59.0 dB in pixel 3's slots 3, 5 and 7 and at -66.6 to
  -68.4 dB in pixel 2's slots, while VRST at the window end and at the sample instant carries it at -97 dB or
  less outside slot 1, and the sink gate at -105 dB or less. Without the 7.5 kHz tone slot 7 reads -68.3 dB
  at tt. The growth over pixel 3's slots while it carries a full-scale tone is not traced.


## Sequencer image under a path with capitals

- **A clean-clone CI run at 3e75536 failed the model and power rows.** It was cloned into a folder that
  mktemp named with capitals, and every deck that the project's own commands wrote (the model's record run
  at five corners and the power bench's record frame) ran with no sequencer: ngspice warned "mismatched
  XSPICE/co-simulator input counts: 3/0", and the first frame measurement found no FRAME edge.
- ngspice lowercases the netlist, and with it the d_cosim sim_args path that those commands spelled out
  from $ROOT, so Icarus was handed a folder that does not exist. A copy of the image under the lower-cased
  path made the same deck load (run by hand, 2026-12-23). signoff's own benches were not hit, because it
  names the image by a lower-case link in each run folder.
- **Fix: the decks that the project writes name the image the same way,** by a lower-case link in the run
  folder (`model/spice.py`, used by the command benches and by `make sim` and `make sine`). A run whose log
  carries that warning now fails at once with its cause. An image that did not load also made short decks
  hang at the end in 6 of 11 runs by hand, so the unit test of that failure reads a given log
  instead of running one.

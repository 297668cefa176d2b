Design review of the column plan
================================

The column plan was reviewed before design work by reviewers who had no part in it and who got only the
requirements and the plan. They worked concrete cases by hand. A second reading of the plan and the
specification added cases C1 to C3. The table keeps, for each finding, the failing case, its severity, what this
design does about it, and the bench, row or run that covers it. Typical results name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 15 15

   * - Finding
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
     - Typical result
   * - R1
     - VRST carried the selected pixel's current while the previous channel was sampled, so channel 5 leaked
       into channel 4 at about -21 dB.
     - serious
     - X dumps into its own node VDMP, driven apart from VRST. VRST is a follower with a 50 ns time
       constant. The select moves after INT opens.
     - crosstalk bench, both neighbours (row crosstalk); gain bench (row gain_fast_match)
     - Met: crosstalk -68.1 dB at worst (ff_hot, previous channel) and -77.1 dB at tt; fast-to-record difference 0.176 dB at worst (ss_hot), both from the clean-clone CI run at 5b35eac
   * - R2
     - The hold buffer's input range could not cover the integrator window at ff_hot.
     - serious
     - hv NMOS shunt, input device with its body on its source, VRST from a replica of that input device.
     - buffer bench at VRST and VRST +- 150 mV (row buffer_stability); column bench with full-scale steps
       of both signs (rows function, function_mismatch)
     - Met: worst phase margin 58.4 degrees (ff_hot); all eight channels follow steps of both signs at every corner and in five mismatch samples (clean-clone CI run at 5b35eac)
   * - R3
     - The bridges give 0 V at the operating point, which was an illegal state, and a failed operating point
       would fall back silently to a transient.
     - serious
     - The all-zero sequencer vector is the legal reset state. Every deck refuses an operating point that
       converged only through the transient fallback.
     - rows function_typical and function; row sequencer_reset (Icarus reset test)
     - Met: every transient deck and every model block deck refuses an operating point that only the transient fallback finds; the column starts from the all-zero vector; no sequencer output is X or Z during or after reset (row sequencer_reset, 0 outputs, clean-clone CI run at 5b35eac)
   * - R4
     - A fixed VC2 left M1 in triode at ss_cold.
     - serious
     - VC2 comes from a replica of M2 under a 0.25 V drop from VDDP.
     - gain bench prints M1's source-drain voltage (rows gain_record and function at ss_cold)
     - Met: record gain 19.16 dB at ss_cold; M1 keeps at least 0.26 V of source-drain voltage, and function is met at ss_cold (clean-clone CI run at 5b35eac)
   * - R5
     - The gain centre left out the input attenuation and the follower's body effect.
     - serious
     - C1 is 3 pF, the buffer input has its body on its source, gm is about 61 uS, and the centre is
       19.6 dB at OUT.
     - row gain_record at every corner; row model_gain (model bench against a record-mode run of the column)
     - Met: record gain 19.45 dB at tt, 17.53 dB at ss_hot and 21.09 dB at ff_cold; the model, which counts the input attenuation and the buffer gain from block simulations, is 0.10 to 0.20 dB over the transistors at every corner (clean-clone CI run at 5b35eac)
   * - R6
     - The sink and its gate filter broke the noise budget at ss_hot.
     - serious
     - Sink W x L of 45 um2 or more at gm/ID of 8 or less, gate filter at 30 Hz or less with 10 pF or more.
     - noise bench (rows noise_record and noise_fast) at every corner
     - Met: record noise 9.15 uVrms at tt and 11.11 at ss_hot, fast noise 10.09 at worst, after the noise referral was corrected and VRST and the buffers were quietened (R11); the VRST part stays over its budget line at ss_hot (clean-clone CI run at 5b35eac)
   * - R7
     - A shared pixel rail couples every channel through gm R.
     - serious
     - Every whole-column bench holds a 4.4 Ohm shared VDDP section with 0.5 Ohm taps.
     - column, gain and crosstalk benches (row crosstalk)
     - Met within the crosstalk figure above; the far-channel block bench puts the shared rail's flat coupling at -65.3 dB at worst (row far_channel), and the model's rail and tissue path at -68.5 to -69.5 dB
   * - R8
     - CI would take 30 to 40 minutes.
     - serious
     - Whole-column runs are kept to the rows that need them, and the CPU time of one ss_cold run and of the
       whole CI run are written in the README.
     - CI's own time, printed by the CI script
     - Met: the clean-clone CI run at 5b35eac took 1143 s on 8 cores, and its simulations 141.5 core-minutes with the model bench, the sequencer bench and the flow
   * - minor
     - A 0 to 10 mV crosstalk step pushes INT 126 mV off centre.
     - minor
     - The crosstalk step is -5 to +5 mV.
     - crosstalk bench
     - in the bench
   * - minor
     - Hold memory is 9% per frame in record and 17% in fast.
     - minor
     - Gain is read three or more frames after each step. Function reads one frame after each step, where every channel shows 91% (record) or 83% (fast) of its step.
     - column and gain benches
     - in the benches
   * - minor
     - The follower into 2 pF has about 10 degrees of phase margin uncompensated.
     - minor
     - Compensation at the drain node of each follower.
     - buffer bench
     - 58.4 degrees at worst (ff_hot)
   * - minor
     - HALF/PARK have no grid point inside the 156 ns fast reset.
     - minor
     - A mode change stretches the first reset to 4 h and switches HALF/PARK in its middle.
     - column and gain benches change mode once
     - in the benches
   * - minor
     - Capacitance on INT that does not halve moves the fast-to-record ratio.
     - minor
     - Kept under 0.3 pF in the schematic.
     - row gain_fast_match
     - 246 fF at worst on the extracted core with the X node and the OUT_INT gate (ss_cold, row core_int_fixed), and a fast-to-record difference of 0.176 dB at worst in the column (clean-clone CI run at 5b35eac)
   * - C1
     - After power-up the pixel gates take minutes to reach their bias when cold, since the pseudo-resistor
       conducts in subthreshold.
     - serious
     - The RST_N port pulls the pseudo-resistor lines to VSS while it is low (R9 in the second table).
     - power_up bench at ss_cold (rows power_up_gates and power_up_channels)
     - Met: every gate within 0.493 mV of its bias, and eight channels following, in the first frames after a 200 us reset at ss_cold
   * - C2
     - The drawn integrator core is never checked for DRC or LVS, or simulated as extracted.
     - serious
     - The drawn core has its own configuration of kind analog with DRC, LVS and the extracted core's
       fast-to-record bench, and every column row simulates the extracted core.
     - signoff/integrator_core.toml (rows core_fast_match and core_int_fixed); the column's rows
     - Met: zero DRC errors, an LVS match, and 0.082 dB at worst (the core's clean-clone CI run at 5b35eac)
   * - C3
     - STROBE marks OUT_INT valid while it is still changing, and nothing reads OUT_INT.
     - serious
     - The falling edge of STROBE is the sampling point. RST closes 6.2 to 7.7 ns after SMP opens over corners, so INT still holds at that edge.
     - out_int bench (rows out_int_at_strobe and out_int_at_strobe_mismatch, R12 in the second table)
     - Met: 0.54 mV at worst over the corners (ff_hot), up from 0.14 mV once the sampling switches' PMOS was narrowed against the hold droop (clean-clone CI run at 5b35eac)

Review of the revision after the first column
=============================================

The revision that followed the first column (noise referral, quiet VRST and buffers, power-up reset,
OUT_INT stage, far channels, drawn core, CI time) was reviewed in the same way by a reviewer with no part
in it. The table keeps its findings. Results are from the `signoff run` of both configurations on main at
commit 5b35eac (2026-12-22, 8 cores, the clean-clone CI run) on the schematic with the extracted integrator core, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 15 15

   * - Finding
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
     - Result
   * - R9
     - The power-up pull-down of VPR and VSF would draw about 190 uA out of VB through the thousand-finger
       replicas and leave every gate about 0.4 V low after release.
     - serious
     - While the RST_N port is low, hv NMOS pull-downs hold VPR and VSF at VSS. The VPR replica hangs from
       its own copy of VB behind an open switch, and the VSF replica from its own copy of VSNK through a
       0.1 uA limiter, so VB and VSNK carry no reset current and the lines recharge after release.
     - power_up bench at ss_cold (rows power_up_gates and power_up_channels); function rows
     - Worst gate error 0.493 mV against 1 mV, and all eight channels follow a full-scale step in the first two frames after release (ss_cold). Recharging VPR takes about 1 ms after release, during which the pixel high-pass corner is higher (ss_hot, run by hand)
   * - R10
     - The first column's runs added up to about 200 core-minutes against 150.
     - serious
     - The whole-column decks keep trtol at its default of 7 (ngspice sets it to 1 once a bridge is present),
       which halved their CPU time, and the column deck reads one frame after each step. Every bench prints
       its own CPU time, and CI prints them by bench with their sum.
     - CI's own output
     - Met: 141.5 core-minutes of simulation and 1143 s on 8 cores for CI with both configurations, the model bench, the sequencer bench and the flow added (clean-clone CI run at 5b35eac; 110.3 core-minutes in the clean-clone CI run at 5b35eac under a lighter load)
   * - R11
     - The 3 uV VRST line sat under two white floors, the follower's noise bandwidth and the unfiltered GX
       node, with the buffer line near 4.4 uV.
     - moderate
     - VRST's current comes from a one-to-one long mirror of IREF, GX sits behind 200 kOhm into 40 pF
       (near 20 kHz), and the follower runs at 12 uA with a lead network. The channel buffers' input
       devices are 8 um by 2 um with 4 pF on OUT.
     - rows noise_record and noise_fast with their printed parts; row vrst_settling
     - Met for the rows: record-mode noise 8.02 to 11.11 uVrms and fast-mode noise 7.49 to 10.09 uVrms over the corners (worst ss_hot), and VRST settles in 37.1 to 47.5 ns. Not met: the VRST part is 4.51 uVrms at ss_hot against its 4.0 uVrms line (listed as open with four attempts)
   * - R12
     - OUT_INT within 1 mV of another channel's output was below two buffers' untrimmed offset.
     - moderate
     - The out_int bench compares OUT_INT at the falling edge of STROBE with the same stage settled on the
       same INT, read by a DC sweep of that stage in the same run, so the mismatch draw is the same. The
       ninth stage is its own 8 uA cell.
     - rows out_int_at_strobe (every corner) and out_int_at_strobe_mismatch (five samples)
     - Met: 0.23 to 0.54 mV over the corners, and 0.37 to 0.39 mV over five mismatch samples at tt
   * - R13
     - Growing the ninth buffer with the others would raise the fast-mode residual through its gate charge.
     - moderate
     - The OUT_INT stage has a 6 um by 0.5 um input device, not the channel buffers' 16 um2. The core bench
       counts its gate at its bootstrapped value and the X node in the capacitance on INT that does not
       halve.
     - rows crosstalk and gain_fast_match on the extracted core; rows core_fast_match and core_int_fixed
     - Met: in the column, crosstalk -68.1 dB at worst (ff_hot) and a fast-to-record difference of 0.176 dB at worst (ss_hot). On the core alone, 0.082 dB at worst (ff_hot) and 246 fF of capacitance on INT that does not halve (ss_cold)
   * - minor
     - At ss_cold a reset finger carries only 20 to 40 nA, so reset must hold 0.1 to 0.2 ms there.
     - minor
     - The power-up bench ramps the supplies over 10 us and holds RST_N for 200 us at ss_cold.
     - row power_up_gates
     - 0.493 mV at ss_cold
   * - minor
     - A new filter node behind a thick-oxide gate in the VRST reference needs the same reset.
     - minor
     - GX is filtered by a kit resistor, not a pseudo-resistor, so it needs no reset. Its follower gate
       leaks a few pA, which moves GX by well under a millivolt.
     - noise and vrst_settling benches at every corner
     - VRST sits at 0.477 to 0.655 V over the corners, as before
   * - minor
     - The pull-down must follow the RST_N port, never the sequencer's Ci reset phase.
     - minor
     - The bias generator takes the RST_N pin of the column directly.
     - power_up bench; every whole-column bench holds RST_N low for 0.5 us
     - function rows met at every corner
   * - minor
     - core.fast_delta_db must be read after four or more samples.
     - minor
     - The core bench reads each level after four samples of its own.
     - row core_fast_match
     - 0.082 dB at worst (ff_hot)
   * - minor
     - Coupling from the INT spine into a hold node must stay under 0.5 fF.
     - minor
     - Each sampling switch contacts its INT and CH strips on opposite ends, and a VSS shield stands between
       hold plates.
     - extraction of the drawn core
     - Met: 0.084 fF at most from INT into a hold node (extraction of the drawn core in the clean-clone CI run at 5b35eac)
   * - minor
     - The cascode gate VCG carries about 70 nV per root hertz from its bare divider.
     - minor
     - 5 pF on VCG puts the divider's noise above 130 kHz.
     - noise rows
     - in the pixel, wire and sink part of the noise rows

Findings of the benches after the revision
==========================================

The column's own benches and the column model found the following after the revision. They were not
part of either review, and each is kept with the test or run that covers it. Results are from the signoff
clean-clone CI run at 5b35eac unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 15 15

   * - Finding
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
     - Result
   * - B1
     - Channel 8's hold capacitor drooped by 0.18 mV a frame at ff_hot, nearly all from the PMOS half of its
       sampling switch (gate tunnelling and n-well junction into CH).
     - moderate
     - The PMOS half of every sampling switch is 2 um instead of 6 um, in the schematic and the drawn core.
     - crosstalk bench, far_db and droop_uv (printed, no row); core DRC and LVS
     - Fixed: -19 to +22 uV over a frame and -70.3 to -85.0 dB read fresh sample to fresh sample; crosstalk
       -68.1 dB at worst. The OUT_INT error rose to 0.54 mV at worst (row out_int_at_strobe, at most 1 mV)
   * - B2
     - The 5 pF on VCG carries each slot's end value into the next channel's window through the cascode's
       drain-gate capacitance (about -76 dB in the model).
     - minor
     - None. A 20 pF VCG made the next channel worse in the crosstalk bench at ff_hot (-71.7 dB against
       -79.2 dB) and left the previous one at -68.1 dB, so VCG stays at 5 pF.
     - model bench, crosstalk_cascode_gate_db; row crosstalk
     - Open as a path, inside the crosstalk row (-68.1 dB at worst against -60 dB)
   * - B3
     - The model's first agreement reading took the step one sample after reset, where a tenth of the
       sampling pedestal stays in the difference.
     - moderate
     - The model's record-mode deck reads two samples before the step and one after, and the model reads the
       same samples.
     - row model_gain
     - Met: 0.10 to 0.20 dB at every corner
   * - B4
     - The model's integrator deck found its fast-mode operating point at ss_cold only through the transient
       fallback when it came from the record-mode switch states.
     - moderate
     - Each mode of the deck starts from its own operating point.
     - model bench at ss_cold (rows model_gain and thd)
     - Fixed: every corner converges without the fallback
   * - B5
     - The architecture's port table has FRAME high while channel 1 integrates; the sequencer holds it high for
       the whole of pixel 1's slot.
     - minor
     - The slot is kept, because the benches time their reads from FRAME's rising edge and a mode change takes
       effect there. The datasheet gives FRAME as the RTL drives it.
     - row sequencer_bench
     - 0 mismatches against the reference model of the timing table
   * - B6
     - The crosstalk model's far-channel figure (-68.5 dB at tt) is about 3 dB under the far-channel block
       bench, and its in-phase next-channel sum (-65.4 dB) over the crosstalk bench's next channel (-76.5 dB or
       less).
     - minor
     - None; the model's figures are estimates and are printed, not judged.
     - model bench (crosstalk figures); rows crosstalk and far_channel
     - Not traced. The rows on the transistors are met (-68.1 and -65.3 dB)

Review after the column was built
=================================

The landed column was read by three reviewers with no part in it (netlists and benches, the drawn core and
its extraction, the model and documents), and cases were run outside the project's benches. The table keeps
the findings on the landed design (R14 to R20, R26 to R28) and the minor ones. R21 to R25 review the plan of
the calibration path through the select lines, which is not built yet. Results are from the clean-clone CI
run at 6031aa7 (schematic with the extracted core) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 15 15

   * - Finding
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
     - Result
   * - R14
     - The power row left out the sequencer, a d_cosim model behind ideal bridges; the routed sequencer drew
       18.7 uW, near 148 uW for the column.
     - serious
     - The row reads power.column_uw from the power bench: the stock flow, a gate-level run of the routed
       netlist through two record frames, report_power with that activity, and a record frame of the
       transistors at tt. The sequencer keeps its state on rising edges behind hand-instantiated clock
       gates (48 flops, buf_2 clock tree), and the base gave up about 10 uW.
     - row power (power bench at tt)
     - Fixed: 124.46 uW at tt, of which 5.67 uW is the sequencer (report_power, typical Liberty)
   * - R15
     - 13 of 29 single-line mutants of the model survived its tests.
     - serious
     - Known-answer tests of gains(), parameters() on synthetic block files, the LFP figure, sampled_tone with
       a wide window and the far-channel worst pick in both orders. The 29 mutants are patches under
       tests/cases/mutants with a runner (`make mutants`).
     - pytest; `make mutants` (outside CI)
     - Fixed: 29 of 29 mutants killed, none survive (`make mutants` at b2b75a1, and again at d66f33d after the mutants were rewritten to moved lines)
   * - R16
     - Plots and the records table carried a run label of a run that did not make them, and the Ci ratio came
       from no run.
     - serious
     - Every figure, table and plot names the run whose outputs make it again, and the plots were
       regenerated from the run they name. The layout plot is drawn from the built GDS by `make plot`, with
       TopMetal1 coloured by net.
     - README, datasheet and this table
     - Fixed: the README and datasheet tables and the gain, noise and frequency-response plots were written from the clean-clone CI run at 6031aa7, the waveform and sine figures from make sim and make sine with the same cells; the Ci ratio reads 1.990 to 1.991 in that run's model bench
   * - R17
     - The 1 Hz to 1 kHz figure scaled the VRST and buffer parts as white; fast mode took half the record Ci;
       the buffer part ignored the buffer gain and the hold memory.
     - serious
     - Each part is folded from its own spectrum over the band; fast mode uses the measured Ci with HALF open;
       the buffer part is referred through the buffer gain and the memory response.
     - noise bench (rows noise_record, noise_fast, noise_lfp)
     - Fixed: record-mode noise 11.07 uVrms and fast-mode 10.09 uVrms at worst (ss_hot); the 1 Hz to 1 kHz figure 30.26 uVrms at worst (ff_hot) and 21.15 uVrms at tt
   * - R18
     - No row saw coupling that rides on VRST or grows with the sample-to-sample change.
     - serious
     - The far-channel bench reads each hold node against VSS after its own sample with the sampling
       switches running, and adds a full-scale 7.5 kHz tone in pixel 3. The crosstalk deck was run at ff_hot
       with no input and at reltol 1e-4 (design notes, Crosstalk solver floor and start-up drift).
     - rows far_channel and far_channel_tone; row crosstalk
     - Fixed: 500 Hz residual -60.09 dB at worst (ss_cold, slot 7) and 7.5 kHz residual -65.44 dB at worst (ss_cold); the slot-7 figure is met by 0.09 dB and comes from the integration while pixel 3 carries the 7.5 kHz tone, untraced (design notes, Far channels: the 500 Hz tone in pixel 3's slots). The solver floor is a few microvolts (about -84 dB); the crosstalk bench's step run
       cancels part of a 30 uV start-up drift, and against a quiet run the next channel reads -65.1 dB at
       ff_hot (runs by hand on copies of the ff_hot deck with the cells of ae07118 and a core GDS from before the Ci trim, reltol 1e-3 and 1e-4)
   * - R19
     - VRST settling was measured against its own end point; the lead network left a 0.5 us tail.
     - serious
     - The bench settles against VRST before the kick and prints the error at the sample instant. The
       follower runs at 13 uA with a 24u/1u input device, 240 kOhm on 2 pF at D and 6 pF of decoupling.
     - row vrst_settling
     - Fixed: 31.3 to 43.5 ns over the corners (worst ss_hot) against 50 ns, and 31 to 107 uV at the sample instant (worst ff_hot); the bare VRST loop keeps 50.7 degrees at ff_cold. The VRST noise part rose to 4.67 uVrms at ss_hot (budget line, listed)
   * - R20
     - The Ci halves were about 1% apart and nothing guarded the centroid.
     - serious
     - CIB's units are trimmed to 50.13 um and the Ci feeds are 20 um apart. tests/drawn_core.py reads the
       extracted netlist and the GDS after the sign-off: cross-quad units, halves within 0.2%, INT into each
       hold node under 0.5 fF, hold-node spread.
     - row core_fast_match; tests/drawn_core.py in CI
     - Fixed: halves 7611.6 and 7610.4 fF in the extracted core, INT into any hold node 0.084 fF at most; core_fast_match 0.036 dB at worst (ff_cold), core_int_fixed 255 fF; tests/drawn_core.py passed (6 checks)
   * - R21 to R25
     - The calibration plan: prediction error from the hold memory, G on C1's bottom plate, the sequencer's
       power, the power bench's inputs (R24, built here) and the CPU time of a calibration row.
     - serious
     - R23 and R24 are built here (R14). The calibration path itself is not built yet.
     - none yet
     - Open with the calibration path
   * - R26
     - The gain row read one step sign; the falling sign read 17.10 dB at ss_hot, 0.10 dB inside the window.
     - serious
     - The gain bench steps channel 4 by +5 mV and channel 5 by -5 mV and prints the sign nearer a bound and
       the worse fast match. M1 runs at 4.35 uA on 34.4 um, which lifts the gain 0.4 dB and narrows the span
       over signs and corners from 3.99 to about 3.9 dB.
     - rows gain_record and gain_fast_match
     - Fixed: 17.54 dB (-5 mV step, ss_hot) to 21.41 dB (+5 mV step, ff_cold), 0.54 and 0.59 dB inside the window; fast match 0.137 dB at worst (ss_hot)
   * - R27
     - The pixel high-pass corner stayed above 2 Hz for about 170 us after each RST_N release.
     - serious
     - The recovery bench reads the corner at seven VPR line deficits and the deficit after a 200 us reset,
       and prints the time above 2 Hz; the datasheet states it. No simple recharge shortens it (design
       notes, Pixel recovery after reset).
     - recovery bench at every corner (printed, no row)
     - Stated: 114 to 134 us above 2 Hz after a 200 us reset over the five corners (make recovery with the cells of 6031aa7); not shortened (listed as a find in the design notes)
   * - R28
     - The datasheet gave no frequency response, and a reset drops every held output.
     - moderate
     - The model gives the record and fast response from 1 Hz to 10 kHz with a transistor point at 7.5 kHz
       (benches/sine.sp, outside CI); the datasheet's reset section states both reset behaviours.
     - model bench; `make frequency-response`; `make sine`
     - Fixed: model 19.75 dB at 1.25 kHz and 19.22 dB at 7.5 kHz at tt (clean-clone CI run at 6031aa7); transistors 19.21 dB at 7.5 kHz (make sine with the same cells)
   * - minor
     - Comment figures: the OUT_INT stage's time constants, xrbf and xrz, the reset switch; KLU in the notes;
       method=gear in the configuration against trap in the decks; three fast frames to 0.1%.
     - minor
     - OUT_INT comments give 17 and 13 ns from an op at tt. xrbf and xrz give the model's 880 and 82 kOhm and
       the PCell formula's 800 and 74 kOhm (the review's 0.73 MOhm and 68 kOhm leave out the line-width delta).
       The reset switch's 801 Ohm at ss_cold holds (DC sweep); the notes' 70 to 215 Ohm is now 54 to 195 Ohm at tt.
       The notes say when KLU was dropped, the configuration says the decks run trap, and the README says four
       fast frames.
     - cells' comments, design notes, README
     - Fixed
   * - minor
     - The paired select capacitors, B's on-level, the A/B overlap step and VCAL's charge (calibration plan).
     - minor
     - Not built yet.
     - none yet
     - Open with the calibration path
   * - minor
     - The committed core plot predated the narrow sampling PMOS and showed neither the cross-quad nor the
       dummies.
     - minor
     - `make plot` draws it from the built GDS with TopMetal1 by net.
     - doc/integrator_core_layout.png
     - Fixed
   * - minor
     - Fast-mode noise took half the record Ci, and the buffer part left out the buffer gain and memory.
     - minor
     - See R17.
     - noise bench
     - Fixed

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
     - Crosstalk -67.8 dB at tt, -77.3 to -69.3 dB at the other corners (schematic, CI run of 2026-12-21); fast-to-record difference 0.11 dB at tt
   * - R2
     - The hold buffer's input range could not cover the integrator window at ff_hot.
     - serious
     - hv NMOS shunt, input device with its body on its source, VRST from a replica of that input device.
     - buffer bench at VRST and VRST +- 150 mV (row buffer_stability); column bench with full-scale steps
       of both signs (rows function, function_mismatch)
     - Worst phase margin 61.3 degrees at tt and 54.4 at ff_cold; all eight channels follow steps of both signs at every corner and in five mismatch samples (schematic, CI run of 2026-12-21)
   * - R3
     - The bridges give 0 V at the operating point, which was an illegal state, and a failed operating point
       would fall back silently to a transient.
     - serious
     - The all-zero sequencer vector is the legal reset state. Every deck refuses an operating point that
       converged only through the transient fallback.
     - rows function_typical and function; row sequencer_reset (not built yet)
     - Every transient deck runs optran 1 1 1 0 1u 0, so an operating point that only the transient fallback finds stops the run, and the noise bench exits on it; the column starts from the all-zero vector; row sequencer_reset is not built yet
   * - R4
     - A fixed VC2 left M1 in triode at ss_cold.
     - serious
     - VC2 comes from a replica of M2 under a 0.25 V drop from VDDP.
     - gain bench prints M1's source-drain voltage (rows gain_record and function at ss_cold)
     - Record gain 19.26 dB at ss_cold with M1 at 0.264 V of source-drain voltage; function met at ss_cold (schematic, CI run of 2026-12-21)
   * - R5
     - The gain centre left out the input attenuation and the follower's body effect.
     - serious
     - C1 is 3 pF, the buffer input has its body on its source, gm is about 61 uS, and the centre is
       19.6 dB at OUT.
     - row gain_record at every corner; row model_gain (not built yet)
     - Record gain 19.59 dB at tt, inside 19.6 +- 0.3 dB; 17.66 dB at ss_hot and 21.25 dB at ff_cold; non-halving capacitance on INT 0.11 pF (schematic, integrator_core block deck run by hand on 2026-12-21)
   * - R6
     - The sink and its gate filter broke the noise budget at ss_hot.
     - serious
     - Sink W x L of 45 um2 or more at gm/ID of 8 or less, gate filter at 30 Hz or less with 10 pF or more.
     - noise bench (rows noise_record and noise_fast) at every corner
     - Not met: record noise 18.2 uVrms at tt and 24.8 at ss_hot; VRST (13.5 at tt) and the hold buffers (5.2) exceed their budget lines (schematic .noise folded by the model, CI run of 2026-12-21); listed as open
   * - R7
     - A shared pixel rail couples every channel through gm R.
     - serious
     - Every whole-column bench holds a 4.4 Ohm shared VDDP section with 0.5 Ohm taps.
     - column, gain and crosstalk benches (row crosstalk)
     - Met within the crosstalk figure above
   * - R8
     - CI would take 30 to 40 minutes.
     - serious
     - Whole-column runs are kept to the rows that need them, and the CPU time of one ss_cold run and of the
       whole CI run are written in the README.
     - CI's own time, printed by the CI script
     - CI took 2143 s on 8 cores, and one ss_cold column run 676 s while eight runs shared the cores (CI run of 2026-12-21)
   * - minor
     - A 0 to 10 mV crosstalk step pushes INT 126 mV off centre.
     - minor
     - The crosstalk step is -5 to +5 mV.
     - crosstalk bench
     - in the bench
   * - minor
     - Hold memory is 9% per frame in record and 17% in fast.
     - minor
     - Gain and function are read three or more frames after each step.
     - column and gain benches
     - in the benches
   * - minor
     - The follower into 2 pF has about 10 degrees of phase margin uncompensated.
     - minor
     - Compensation at the drain node of each follower.
     - buffer bench
     - 54.4 degrees at worst (ff_cold)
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
     - Record gain 19.59 dB at tt, inside 19.6 +- 0.3 dB; 17.66 dB at ss_hot and 21.25 dB at ff_cold; non-halving capacitance on INT 0.11 pF (schematic, integrator_core block deck run by hand on 2026-12-21)
   * - C1
     - After power-up the pixel gates take minutes to reach their bias when cold, since the pseudo-resistor
       conducts in subthreshold.
     - serious
     - None yet. The pseudo-resistor is one gate-biased hv PMOS (133 to 311 GOhm), so the gate settles in seconds rather than minutes, but no bypass at reset is built.
     - pixel power-up run by hand; the ss_cold supply-ramp bench is not built yet (listed as open)
     - Holds in part: G comes within 5 mV of VB 35 s after power-up at ss_cold (33 s at tt, 18 s at ff_hot), schematic runs by hand
   * - C2
     - The drawn integrator core is never checked for DRC or LVS, or simulated as extracted.
     - serious
     - The drawn core gets its own configuration of kind analog, with DRC, LVS and extracted benches for
       the fast-to-record ratio, reset and channel residual at every corner.
     - not built yet (listed as open)
     - not run
   * - C3
     - STROBE marks OUT_INT valid while it is still changing, and nothing reads OUT_INT.
     - serious
     - The falling edge of STROBE is the sampling point. RST closes 6.2 to 7.7 ns after SMP opens over corners, so INT still holds at that edge.
     - column bench compares OUT_INT with OUTk at the falling edge of STROBE in both modes
     - Holds in fast mode: OUT_INT at the falling edge of STROBE is 4.1 to 5.0 mV from the held value (0.16 mV in record at tt); listed as open

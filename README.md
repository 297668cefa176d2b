# tiled-probe-mux

tiled-probe-mux is a shank-to-base readout column for a high-density active neural probe on IHP SG13G2.
Eight pixel transconductors share one shank wire by integrate-and-dump time multiplexing: each pixel turns
its electrode signal into a current, a common-gate cascode at the base holds the wire, a matched sink removes
the bias current, and a 15 pF integrator turns the rest into a voltage over a fixed window. The base samples
each result onto its own hold capacitor and returns eight held channels at 40 kS/s (record mode) or 80 kS/s
(fast mode). Pixels that are off the wire steer their current into a local dump, so no pixel current ever stops.

```
 E1..E8 -[electrode]-||C1--G  pixel x8 (VDDP)              base (VDD)
                          M1 -> M2 -> A -> VDUMP
                                     B -> W ~~ shank 2k/4p ~~> CG -> X -> INT switch -> INT -- Ci = CIA + CIB (HALF) -- VRST
                                                                   |-> DMP switch -> VDMP      |-> SMP1..8 -> CH -> FVF -> OUT1..8
                                                                   sink (IREF mirror)          |-> FVF -> OUT_INT
 CLK, MODE, RST_N -> sequencer (SystemVerilog, d_cosim) -> select decoder and phase drivers -> A/B, INT/DMP, RST, SMP, HALF/PARK
 IREF -> bias generator -> VB, VPR, VC2, VCG, VSNK, VSF, VRST (follower), VDMP, VBP; RST_N resets VPR and VSF
```

## Results

The tables below were written by `sim/results_table.py` from the `spec/values.csv` files of the
clean-clone run of `.ci/run` on main at commit 6031aa7 (2026-12-22, 8 cores, empty HOME), which ran
`signoff run` on both configurations. The commits after it change documents, the datasheet's generators
and one reader of the model; a clean-clone run at d66f33d (955 s, 118.1 core-minutes) wrote the same
values.csv to every printed digit. Both runs end in
SIGNOFF PASS. The column's rows run the schematic of every block with the integrator core extracted from
its drawn layout (C only); the core's own rows run the extracted core alone. The noise rows are .noise
estimates of that netlist, folded by the column model through the integration window and the sampling, and
they exclude the electrode's own thermal noise. The model rows compare the model, built from block
simulations at each corner, with a record-mode run of the whole column at the same corner. The power row adds the routed
sequencer's power (OpenSTA report_power with the activity of its own gate-level run) to a record frame of
the transistors. The gain rows step one channel up and one down by 5 mV and read the sign nearer a bound of
the window, and both signs keep at least 0.54 dB inside it. The sequencer's
rows come from its testbench and reset test in Icarus and from its run through the kit's stock OpenROAD
flow, timed in OpenSTA at the slow and at the fast corner with a 5% derate. Three items stay open on
`signoff/pending`. The VRST part of the record-mode noise at ss_hot misses its budget line, which no row of
the specification fails on. The pixel is not drawn yet, so the locked row on the extracted pixel alone
(pixel_hp_corner) has no configuration and is not run. CI's simulation CPU time was over its budget on a
slower host (see below). The [datasheet](doc/datasheet.md) gives every characteristic with its
minimum, typical and maximum.

| row | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| gain_record | at least 17 and at most 22 dB | 17.54 | ss_hot | schematic, extracted core | clean-clone CI run at 6031aa7 |
| gain_fast_match | at most 0.3 dB | 0.1374 | ss_hot | schematic, extracted core | clean-clone CI run at 6031aa7 |
| noise_record | at most 15 uVrms | 11.07 | ss_hot | schematic, extracted core .noise folded by the model | clean-clone CI run at 6031aa7 |
| noise_fast | at most 20 uVrms | 10.09 | ss_hot | schematic, extracted core .noise folded by the model | clean-clone CI run at 6031aa7 |
| crosstalk | at most -60 dB | -68.81 | ff_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| hp_corner | at most 2 Hz | 0.4295 | ff_hot | schematic, extracted core | clean-clone CI run at 6031aa7 |
| power | at most 130 uW | 124.5 | tt | schematic, extracted core | clean-clone CI run at 6031aa7 |
| model_gain | at most 0.5 dB | 0.2667 | ff_hot | model | clean-clone CI run at 6031aa7 |
| function_typical | at least 8 channels | 8 | tt | schematic, extracted core | clean-clone CI run at 6031aa7 |
| function | at least 8 channels | 8 | all 5 runs | schematic, extracted core | clean-clone CI run at 6031aa7 |
| function_mismatch | at least 8 channels | 8 | all 5 runs | schematic, extracted core | clean-clone CI run at 6031aa7 |
| buffer_stability | at least 45 deg | 50.66 | ff_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| sequencer_bench | at most 0 mismatches | 0 | no corner | RTL in Icarus | clean-clone CI run at 6031aa7 |
| sequencer_reset | at most 0 outputs | 0 | no corner | RTL in Icarus | clean-clone CI run at 6031aa7 |
| flow_route | at most 0 violations | 0 | no corner | routed sequencer (OpenROAD, OpenSTA) | clean-clone CI run at 6031aa7 |
| flow_slack_slow | at least 0 ns | 0.2797 | no corner | routed sequencer (OpenROAD, OpenSTA) | clean-clone CI run at 6031aa7 |
| flow_slack_fast | at least 0 ns | 0.1185 | no corner | routed sequencer (OpenROAD, OpenSTA) | clean-clone CI run at 6031aa7 |
| noise_lfp (stretch) | at most 50 uVrms | 30.26 | ff_hot | schematic, extracted core .noise folded by the model | clean-clone CI run at 6031aa7 |
| thd (stretch) | at most -40 dB | -43.11 | ss_cold | model | clean-clone CI run at 6031aa7 |
| headroom_pixel | at least 0.12 V | 0.2808 | ss_hot | schematic, extracted core | clean-clone CI run at 6031aa7 |
| headroom_pixel_crossing | at least 0.12 V | 0.1675 | ss_cold vdd=1.26 | schematic, extracted core | clean-clone CI run at 6031aa7 |
| headroom_cascode | at least 0.12 V | 0.2139 | ss_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| headroom_sink | at least 0.25 V | 0.3259 | ff_hot | schematic, extracted core | clean-clone CI run at 6031aa7 |
| headroom_sink_crossing | at least 0.25 V | 0.326 | ff_hot vdd=1.14 | schematic, extracted core | clean-clone CI run at 6031aa7 |
| pixel_sink_spread (stretch) | at most 228 nA | 197.8 | tt, 3sigma of 5 samples | schematic, extracted core | clean-clone CI run at 6031aa7 |
| gain_spread (stretch) | at most 0.023 sigma/mean | 0.01286 | tt, sigma/mean of 5 samples | schematic, extracted core | clean-clone CI run at 6031aa7 |
| far_channel | at most -60 dB | -60.09 | ss_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| far_channel_tone | at most -60 dB | -65.44 | ss_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| power_up_gates | at most 1 mV | 0.5109 | ss_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| power_up_channels | at least 8 channels | 8 | ss_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| out_int_at_strobe | at most 1 mV | 0.5594 | ff_hot | schematic, extracted core | clean-clone CI run at 6031aa7 |
| out_int_at_strobe_mismatch | at most 1 mV | 0.4043 | tt sample 5 | schematic, extracted core | clean-clone CI run at 6031aa7 |
| vrst_settling | at most 50 ns | 43.5 | ss_hot | schematic, extracted core | clean-clone CI run at 6031aa7 |

| row | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| core_fast_match | at most 0.3 dB | 0.03622 | ff_cold | extracted core | clean-clone CI run at 6031aa7 |
| core_int_fixed | at most 300 fF | 255.4 | ss_cold | extracted core | clean-clone CI run at 6031aa7 |

The column's own rows cover headroom at the corners and at two supply crossings, the far-channel residuals
of a 500 Hz and a 7.5 kHz tone in the held values of a block bench, the power-up reset, the settling of OUT_INT and of VRST, and the spread over mismatch
samples (two stretch rows, printed only). `make crossings` runs each block's short bench at the crossings
that the corners leave out; its record is in doc/design_notes.md.

That run took 940 s on 8 cores in all, and its simulations added up to 116.3 core-minutes of CPU
(whole-column benches: column 32.0, gain 25.1, crosstalk 17.3; the far-channel block bench 16.1; the model
bench 11.2 with its record-mode column run; the power bench 2.9 with its flow; the drawn core's bench 2.4;
the sequencer flow 2.2; everything else 7.2), as `sim/cpu_time.py` reads them from each run's own cpu_s
figure. The CPU time of a run moves by about a quarter with the machine's load, and more with the host. A
clean-clone run at 8e2e33e (2026-12-23, 8 cores at 2.0 GHz, empty HOME) wrote the same values.csv but took
2132 s and 264.3 core-minutes, with the whole-column benches 2.1 to 2.5 times slower. That is over the project's budget
of 150 core-minutes, and on 2 such cores CI would need about 132 minutes, so the item stays on
`signoff/pending`. `.ci/run` prints the same table by bench, their sum, and the CPU time of all its test
processes, so a 2-core machine needs about four times the wall time.

![Column at typical](doc/column_waveforms.png) ![Drawn integrator core](doc/integrator_core_layout.png)

The waveform plot comes from `make sim` with the cells of 6031aa7 (schematic, tt): every channel steps at 50 us in record mode, MODE
rises at 55 us and the column changes to fast mode at the next frame start (76 us), and the channels step
again at 101 us. OUT_INT shows each pixel's integration in turn. The layout plot is the drawn integrator
core (`make layout`, then `make plot`, with TopMetal1 coloured by net): the 2 by 2 common-centroid Ci above
with its diagonal units on one net, the switches and the INT spine in the middle, and the eight hold capacitors with a dummy at each end below.

## Ports

| port | direction | level | use |
|---|---|---|---|
| E1..E8 | in | 10 mVpp full scale | electrode side of each pixel's 3 pF coupling capacitor |
| IREF | in | 2 uA into the pin | bench reference current |
| CLK | in | 0 / VDD, 3.2 MHz | clock, both edges used |
| MODE | in | 0 / VDD | 0 record (40 kS/s a channel), 1 fast (80 kS/s); taken at the next frame start |
| RST_N | in | 0 / VDD | reset, active low: the sequencer, and the pixel and sink-filter pseudo-resistor lines (hold it low for 200 us after power-up) |
| OUT1..OUT8 | out | about 0.1 to 0.6 V | held channel voltages, inverting (a rising electrode voltage lowers OUT), each into at most 2 pF and at least 10 MOhm |
| OUT_INT | out | same | the integrator value while it holds, into at most 2 pF and at least 10 MOhm |
| STROBE | out | 0 / VDD | high during each sample phase; its falling edge is the sampling point of OUT_INT |
| FRAME | out | 0 / VDD | high during pixel 1's slot |
| VDDP | supply | 1.68 to 1.89 V | pixel top rail |
| VDD | supply | 1.14 to 1.26 V | base rail |
| VDUMP | supply | tied to VDD | pixel dump rail, kept apart so its current can be seen |
| VSS | ground | 0 | |

Output offsets are untrimmed. Each channel's output keeps 9.0% of its previous sample in record mode and
16.5% in fast mode (model block simulations of the extracted core, clean-clone CI run at 6031aa7), so a step
settles to 0.1% three record frames or four fast frames later. Record-mode power at tt is 124.5 uW against
the specification's 130 uW, with the routed sequencer counted (power bench, clean-clone CI run at 6031aa7).

## Use

Set-up and the column at typical (writes `doc/column_waveforms.png`):

    make sim

The tests (pytest, then the whole sign-off, `signoff run` on signoff/column.toml and on
signoff/integrator_core.toml, then the test of the drawn core on the extraction that the sign-off left),
whose sign-off lines must read SIGNOFF PASS:

    make test

`.ci/run` does both set-up and tests on a fresh machine. After a sign-off run, outside CI, the model's long
records at each corner (ten one-second noise records, the full-scale sweep and THD over amplitude, written to
build/records with their table and plot in the datasheet) and the datasheet's characteristics and gain plot:

    make records
    make datasheet RUN="signoff run at <commit>"
    make frequency-response RUN="signoff run at <commit>"
    make plot

`make plot` draws the core's layout plot from the built GDS. `make sine` runs one full-scale 7.5 kHz sine
through the whole column at tt (about 11 CPU-minutes) for the transistor point of the frequency response.
`make mutants` applies each of the model's 29 planted single-line mutants to a copy of the tree and reports
which ones the model's tests miss.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means every miss is on signoff/pending) |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the sequencer in d_cosim, its testbench, its reset test and the gate-level run of its routed netlist |
| IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2) | device models, cap_cmim, rppd, rhigh, cparasitic, Rparasitic |
| Python 3 with numpy, scipy, matplotlib, pytest, gdstk | noise folding, measurements, plots, the core's layout, tests |
| KLayout, Magic and Netgen (through `signoff`) | DRC, extraction and LVS of the drawn core |
| OpenROAD flow scripts under `$FLOW_HOME` (ihp-sg13g2 platform), Yosys, OpenROAD, OpenSTA, KLayout | the sequencer from RTL to a routed layout, timed at the slow and fast corners, and its power at the typical corner |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file: pixel, wire_cascode, integrator_core, hold_buffer, out_int_buffer, bias_gen, select_driver, phase_driver; column.spice is the top that the benches include |
| layout/ | the gdstk script of the drawn integrator core (`make layout`, GDS under build/gds), its plot with TopMetal1 by net (`make plot`), and the readers of its extracted netlist and GDS nets |
| rtl/ | the sequencer, its one-vector wrapper for d_cosim, and the behavioural model of the kit's clock gate for Icarus |
| tb/ | the sequencer's self-checking testbench and its reset test (`python3 -m sim.sequencer_bench`), and the gate-level testbench of the routed sequencer that the power bench runs |
| benches/ | ngspice decks: column, gain (both step signs), crosstalk, hpf, recovery (the pixel corner after a reset), buffer, noise, headroom, far_channel, power_up, out_int, vrst_settling, core_fast_match, the power bench's record frame and the 7.5 kHz sine; benches/model holds the block decks of the column model and its record-mode run |
| model/ | the column model (`python3 -m model.column`: gain chain, gm spread, Ci ratio, kT/C and noise folding, residual crosstalk, THD, frequency response), its long records (`make records`), the far-channel and sine fits, plots |
| flow/ | the sequencer's run through the stock OpenROAD flow and its timing at the slow and fast corners (`python3 -m flow.run`), and the power bench (`python3 -m flow.power`: the flow, a gate-level run of the routed netlist, report_power and a record frame of the transistors) |
| sizing/ | the gm/ID sweep (`make gmid`, written under build/gmid) |
| sim/ | writes a bench deck that plain ngspice runs at one corner (`make sim`), the crossing corners (`make crossings`), the sequencer bench, the CPU time report and the results table above |
| signoff/ | the sign-off configurations of the column and of the drawn core, the locked limits and the list of open items |
| tests/ | pytest tests of the project's Python, the test of the drawn core (tests/drawn_core.py, after the sign-off), the planted faults under tests/faults and the model's mutants under tests/cases/mutants |
| doc/ | datasheet, design review table, design notes |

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
 IREF -> bias generator -> VB, VPR, VC2, VCG, VSNK, VSF, VRST (follower), VDMP, VBP
```

## Results

The table below was written by `sim/results_table.py` from `build/signoff/column/spec/values.csv` of the
CI run named in its last column (the whole `signoff run signoff/column.toml` on a clean clone, 8 cores).
Every figure is from the schematic (no block is drawn yet); the noise rows are .noise estimates of the
schematic, folded by the Python model through the integration window and the sampling, and they exclude
the electrode's own thermal noise. The last line of that run is SIGNOFF OPEN: every miss is on
`signoff/pending`, and only SIGNOFF PASS is signed off.

| row | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| gain_record | at least 17 and at most 22 dB | 17.66 | ss_hot | schematic | CI run of 2026-12-21 |
| gain_fast_match | at most 0.3 dB | 0.129 | ss_hot | schematic | CI run of 2026-12-21 |
| noise_record | at most 15 uVrms | 24.84 | ss_hot | schematic .noise folded by the model | CI run of 2026-12-21 |
| noise_fast | at most 20 uVrms | 25.98 | ss_hot | schematic .noise folded by the model | CI run of 2026-12-21 |
| crosstalk | at most -60 dB | -67.76 | tt | schematic | CI run of 2026-12-21 |
| hp_corner | at most 2 Hz | 0.4256 | ff_hot | schematic | CI run of 2026-12-21 |
| power | at most 130 uW | 104.4 | tt | schematic | CI run of 2026-12-21 |
| model_gain | at most 0.5 dB | not run | | | see signoff/pending |
| function_typical | at least 8 channels | 8 | tt | schematic | CI run of 2026-12-21 |
| function | at least 8 channels | 8 | all 5 runs | schematic | CI run of 2026-12-21 |
| function_mismatch | at least 8 channels | 8 | all 5 runs | schematic | CI run of 2026-12-21 |
| buffer_stability | at least 45 deg | 54.36 | ff_cold | schematic | CI run of 2026-12-21 |
| sequencer_bench | at most 0 mismatches | not run | | | see signoff/pending |
| sequencer_reset | at most 0 outputs | not run | | | see signoff/pending |
| flow_route | at most 0 violations | not run | | | see signoff/pending |
| flow_slack_slow | at least 0 ns | not run | | | see signoff/pending |
| flow_slack_fast | at least 0 ns | not run | | | see signoff/pending |
| noise_lfp | at most 50 uVrms | 31.74 | ff_hot | schematic .noise folded by the model | CI run of 2026-12-21 |
| thd | at most -40 dB | not run | | | see signoff/pending |

Run times on this 8-core machine, from the same CI run: the whole CI took 2143 s, and one ss_cold
whole-column run (190 us of simulated time, the column bench) took 676 s while eight such runs shared the
eight cores. There are 20 whole-column runs in the sign-off (column at five corners and five mismatch
samples, gain and crosstalk at five corners), so a 2-core machine needs about four times as long.

![Column at typical](doc/column_waveforms.png)

The plot comes from `make sim` (schematic, tt): every channel steps at 50 us in record mode, MODE rises at
105 us and the column changes to fast mode at the next frame start, and the channels step again at 151 us.
OUT_INT shows each pixel's integration in turn.

## Ports

| port | direction | level | use |
|---|---|---|---|
| E1..E8 | in | 10 mVpp full scale | electrode side of each pixel's 3 pF coupling capacitor |
| IREF | in | 2 uA into the pin | bench reference current |
| CLK | in | 0 / VDD, 3.2 MHz | clock, both edges used |
| MODE | in | 0 / VDD | 0 record (40 kS/s a channel), 1 fast (80 kS/s); taken at the next frame start |
| RST_N | in | 0 / VDD | sequencer reset, active low |
| OUT1..OUT8 | out | about 0.1 to 0.6 V | held channel voltages, inverting (a rising electrode voltage lowers OUT) |
| OUT_INT | out | same | the integrator value while it holds |
| STROBE | out | 0 / VDD | high during each sample phase; its falling edge is the sampling point of OUT_INT |
| FRAME | out | 0 / VDD | high during pixel 1's slot |
| VDDP | supply | 1.68 to 1.89 V | pixel top rail |
| VDD | supply | 1.14 to 1.26 V | base rail |
| VDUMP | supply | tied to VDD | pixel dump rail, kept apart so its current can be seen |
| VSS | ground | 0 | |

Output offsets are untrimmed. Each channel's output keeps 9% of its previous sample in record mode and 17%
in fast mode (schematic, integrator_core block deck run by hand on 2026-12-21), so a step is read three or
more frames later.

## Use

Set-up and the column at typical (writes `doc/column_waveforms.png`):

    make sim

The tests (pytest, then the whole sign-off, `signoff run signoff/column.toml`):

    make test

`.ci/run` does both set-up and tests on a fresh machine.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means every miss is on signoff/pending) |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the sequencer in d_cosim |
| IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2) | device models, cap_cmim, rppd, rhigh, cparasitic, Rparasitic |
| Python 3 with numpy, scipy, matplotlib, pytest | noise folding, plots, tests |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file: pixel, wire_cascode, integrator_core, hold_buffer, bias_gen, select_driver, phase_driver; column.spice is the top that the benches include |
| rtl/ | the sequencer and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks: column, gain, crosstalk, hpf, buffer, noise |
| model/ | noise folding through the integration and the sampling, plots |
| sizing/ | the gm/ID sweep (`make gmid`, written under build/gmid) |
| sim/ | writes a bench deck that plain ngspice runs at one corner (`make sim`), and the results table above |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review table, design notes |

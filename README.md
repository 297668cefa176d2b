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

RESULTS_TABLE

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
| sim/ | writes a bench deck that plain ngspice runs at one corner (`make sim`) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review table, design notes |

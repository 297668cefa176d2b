# tiled-probe-mux readout column

tiled-probe-mux is the shank-to-base readout column of a high-density active neural probe on IHP SG13G2.
Eight pixels on the shank each turn their electrode voltage into a current in an sg13_hv PMOS
transconductor, and the pixels take turns on one shared shank wire. At the base a common-gate cascode holds
the wire, a matched sink removes the pixel bias current, and a 15 pF integrator turns the signal current of
the selected pixel into a voltage over a fixed window. The base samples each result onto its own hold
capacitor and returns eight held channels at 40 kS/s (record mode) or 80 kS/s (fast mode). A pixel that is
not on the wire steers its current into a local dump, so no pixel current is ever interrupted and the
high-impedance gate never sees a step.

```
 E1..E8 -[electrode]-||C1--G  pixel x8 (VDDP)              base (VDD)
                          M1 -> M2 -> A -> VDUMP
                                     B -> W ~~ shank 2k/4p ~~> CG -> X -> INT switch -> INT -- Ci = CIA + CIB (HALF) -- VRST
                                                                   |-> DMP switch -> VDMP      |-> SMP1..8 -> CH -> FVF -> OUT1..8
                                                                   sink (IREF mirror)          |-> FVF -> OUT_INT
 CLK, MODE, RST_N -> sequencer (SystemVerilog) -> select decoder and phase drivers -> A/B, INT/DMP, RST, SMP, HALF/PARK
 IREF -> bias generator -> VB, VPR, VC2, VCG, VSNK, VSF, VRST (follower), VDMP, VBP; RST_N resets VPR and VSF
```

Gain is set by the pixel transconductance, the integration time and Ci, so it tracks no trimmed reference.
Fast mode halves both the window and Ci, which keeps the gain of record mode. Output offsets are untrimmed.

## Ports

| port | direction | level | use |
|---|---|---|---|
| E1..E8 | in | 10 mVpp full scale | electrode side of each pixel's 3 pF coupling capacitor |
| IREF | in | 2 uA into the pin | reference current |
| CLK | in | 0 / VDD, 3.2 MHz | clock, both edges used |
| MODE | in | 0 / VDD | 0 record, 1 fast, taken at the next frame start |
| RST_N | in | 0 / VDD | reset, active low, of the sequencer and of the pixel and sink-filter pseudo-resistor lines |
| OUT1..OUT8 | out | about 0.1 to 0.6 V | held channel voltages, inverting (a rising electrode voltage lowers OUT) |
| OUT_INT | out | same | the integrator value while it holds |
| STROBE | out | 0 / VDD | high during each sample phase, OUT_INT is valid at its falling edge |
| FRAME | out | 0 / VDD | high during pixel 1's slot |
| VDDP | supply | 1.68 to 1.89 V | pixel top rail |
| VDD | supply | 1.14 to 1.26 V | base rail |
| VDUMP | supply | tied to VDD | pixel dump rail |
| VSS | ground | 0 | |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.14 | 1.20 | 1.26 | V |
| VDDP | 1.68 | 1.80 | 1.89 | V |
| temperature | 0 | 27 | 70 | C |
| IREF | | 2 | | uA |
| CLK frequency | | 3.2 | | MHz |
| input, each electrode | | | 10 | mVpp |
| electrode interface offset | | 300 | | mV |
| load on each OUT and on OUT_INT | | 2 pF and 10 MOhm | | |
| RST_N low after the supplies settle | 200 | | | us |

The characteristics hold with each electrode behind 10 kOhm of spreading resistance and 1 nF of double layer
in parallel with 1 GOhm, the eight electrodes returned to one tissue node and a reference electrode of the
same form to VSS. The shank wire is 2 kOhm and 4 pF, and VDDP reaches the pixels through a shared 4.4 Ohm
section with 0.5 Ohm taps.

## Electrical characteristics

Minimum, typical and maximum are taken over the five corners of the sign-off (typical process at 1.20 V,
1.80 V and 27 C; slow process at 1.14 V, 1.68 V and 0 C or 70 C; fast process at 1.26 V, 1.89 V and 0 C or
70 C, with the resistor, capacitor and HBT corners that go with them), and the mismatch rows over five
fixed-seed samples at tt. Rows marked "schematic, extracted core" are transistor simulations of the whole
column with every block as its schematic and the integrator core extracted from its drawn layout (C only).
Noise figures are .noise estimates of that netlist folded by the column model through the integration window
and the sampling, and they exclude the electrode's own thermal noise. Model rows come from the block
simulations that the model bench makes at each corner.

<!-- characteristics: written by sim/characteristics.py -->
| characteristic | min | typ | max | unit | over | source | run |
|---|---|---|---|---|---|---|---|
| Record-mode gain, 5 mV step | 17.53 | 19.45 | 21.09 | dB | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Fast-mode gain minus record-mode gain, magnitude | 0.1427 | 0.1512 | 0.1758 | dB | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Input noise, record mode, 300 Hz to 7.5 kHz | 8.022 | 9.154 | 11.11 | uVrms | 5 corners | schematic, extracted core, .noise folded by the model | clean-clone CI run at 5b35eac |
| Input noise, fast mode, 300 Hz to 7.5 kHz | 7.486 | 8.429 | 10.09 | uVrms | 5 corners | schematic, extracted core, .noise folded by the model | clean-clone CI run at 5b35eac |
| Input noise, record mode, 1 Hz to 1 kHz | 20.3 | 23.07 | 32.08 | uVrms | 5 corners | schematic, extracted core, .noise folded by the model | clean-clone CI run at 5b35eac |
| Crosstalk into the next or previous channel | -77.13 | -77.13 | -68.06 | dB | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Far-channel residual of a 500 Hz tone | -65.75 | -65.49 | -65.29 | dB | 5 corners | schematic block bench | clean-clone CI run at 5b35eac |
| Pixel high-pass corner | 0.1518 | 0.2353 | 0.5418 | Hz | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Record-mode power | 129 | 129 | 129 | uW | tt | schematic, extracted core | clean-clone CI run at 5b35eac |
| Worst follower phase margin | 58.43 | 60.8 | 63.11 | deg | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| OUT_INT error at the falling edge of STROBE | 0.2266 | 0.3709 | 0.5354 | mV | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| OUT_INT error at the falling edge of STROBE, mismatch | 0.3713 | | 0.3859 | mV | 5 samples at tt | schematic, extracted core | clean-clone CI run at 5b35eac |
| Channels that follow full-scale steps of both signs | 8 | 8 | 8 | channels | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Channels that follow full-scale steps, mismatch | 8 | | 8 | channels | 5 samples at tt | schematic, extracted core | clean-clone CI run at 5b35eac |
| VRST settling to 1% of its kick | 37.09 | 42.5 | 47.5 | ns | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Pixel cascode M2 source-drain voltage | 0.2633 | 0.3501 | 0.4061 | V | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Wire cascode source-drain voltage | 0.2045 | 0.2746 | 0.3401 | V | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Sink drain-source voltage | 0.3277 | 0.4213 | 0.5059 | V | 5 corners | schematic, extracted core | clean-clone CI run at 5b35eac |
| Gate error after power-up reset | 0.4933 |  | 0.4933 | mV | ss_cold | schematic, extracted core | clean-clone CI run at 5b35eac |
| Channels that follow a step in the first frames after power-up | 8 |  | 8 | channels | ss_cold | schematic, extracted core | clean-clone CI run at 5b35eac |
| Record gain spread, sigma/mean | | 0.01317 | |  | tt, sigma/mean of 5 samples | schematic, extracted core | clean-clone CI run at 5b35eac |
| Pixel minus sink current, three sigma | -53.82 | | 131.9 | nA | tt, 3sigma of 5 samples, as its bounds | schematic, extracted core | clean-clone CI run at 5b35eac |
| THD at 5 mVpp | -44.65 | -43.95 | -42.8 | dB | 5 corners | model | clean-clone CI run at 5b35eac |
| Model record gain minus transistor record gain | 0.09539 | 0.1478 | 0.201 | dB | 5 corners | model against transistors | clean-clone CI run at 5b35eac |
| Sequencer testbench mismatches | 0 | 0 | 0 |  | tt | RTL in Icarus, no corner | clean-clone CI run at 5b35eac |
| Sequencer outputs unknown after reset | 0 | 0 | 0 |  | tt | RTL in Icarus, no corner | clean-clone CI run at 5b35eac |
| Sequencer routing violations | 0 | 0 | 0 |  | tt | stock OpenROAD flow, no corner | clean-clone CI run at 5b35eac |
| Sequencer worst slack, slow corner, 5% derate | 0.257 | 0.257 | 0.257 | ns | tt | OpenSTA on the routed sequencer, its own corner | clean-clone CI run at 5b35eac |
| Sequencer worst slack, fast corner, 5% derate | 0.1093 | 0.1093 | 0.1093 | ns | tt | OpenSTA on the routed sequencer, its own corner | clean-clone CI run at 5b35eac |
| Input attenuation at the gate | 0.9573 | 0.9628 | 0.9674 |  | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Pixel transconductance to INT | 53.45 | 60.86 | 66.62 | uS | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Pixel transconductance spread, sigma/mean of 16 | 0.006742 | 0.007408 | 0.007939 |  | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| INT capacitance, record mode | 13.83 | 15.33 | 16.84 | pF | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| INT capacitance, fast mode | 6.978 | 7.734 | 8.494 | pF | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Hold capacitance with its switch and buffer | 1.375 | 1.522 | 1.654 | pF | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Hold memory, record mode | 0.08901 | 0.09049 | 0.09071 |  | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Hold memory, fast mode | 0.1626 | 0.1651 | 0.1654 |  | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Hold buffer gain | 0.9682 | 0.9719 | 0.9744 |  | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Record-mode gain, small signal | 17.42 | 19.36 | 21.01 | dB | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Fast-mode gain, small signal | 17.35 | 19.28 | 20.93 | dB | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Ci reset kT/C, record mode, input-referred | 0.8596 | 1.033 | 1.312 | uVrms | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Hold kT/C, record mode, input-referred | 2.858 | 3.437 | 4.389 | uVrms | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Static power of the eight pixels | 53.12 | 57.09 | 60.08 | uW | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Static power of the bias generator | 35.74 | 38.35 | 40.95 | uW | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
| Static power of the nine followers | 26.63 | 28.25 | 29.88 | uW | 5 corners | model block simulations | clean-clone CI run at 5b35eac |
<!-- end of characteristics -->

## Timing

The clock has a period of 312.5 ns and the sequencer steps on both edges, so its half period h is
156.25 ns. A slot is 20 h in record mode and 10 h in fast mode, and a frame holds eight slots, one per pixel.
Each slot opens with a gap in which the previous channel is sampled and Ci is reset, and then the selected
pixel integrates.

| event | record | fast |
|---|---|---|
| INT opens, then the select moves from pixel k-1 to k | h0 | h0 |
| SMP(k-1) closed, OUT_INT valid, STROBE high | h0 to h2 | h0 to h1 |
| RST closed | h2 to h4 | h1 to h2 |
| INT closed, pixel k integrates | h4 to h20 | h2 to h10 |
| integration time | 2.5 us | 1.25 us |
| frame, rate per channel | 25 us, 40 kS/s | 12.5 us, 80 kS/s |

```
record    h   0   2   4   6   8   10  12  14  16  18  20
STROBE        ‾‾‾‾____________________________________
SMP(k-1)      ‾‾‾‾____________________________________
RST           ____‾‾‾‾________________________________
INT           ________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾

fast      h   0   2   4   6   8   10
STROBE        ‾‾__________________
SMP(k-1)      ‾‾__________________
RST           __‾‾________________
INT           ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
```

The drivers order the switches that move on one clock edge: the select moves at least 20 ns after INT has
opened, SMP opens at least 5 ns before RST closes, RST opens at least 5 ns before INT closes, and INT and its
dump switch break before they make. The A and B switches of one pixel overlap by 20 to 30 ns at both edges.

MODE passes a two-flop synchronizer and takes effect at the next frame start. The first reset of a frame that
changes mode is stretched to 4 h, and HALF and PARK change in its middle, so the change slot is 14 h long
from record to fast and 21 h from fast to record. After RST_N is released the first slot starts on the edge
after the second rising edge of CLK, always in record mode, and samples channel 8 from the reset Ci.

## Power

Record-mode power at tt is 129.0 uW against the specification's 130 uW, with the dump current not credited
(column bench, schematic with the extracted core, clean-clone CI run at 5b35eac). The static part of each block
comes from the operating point of the model's integrator deck at tt in the same run, and the rest is the
switching of the drivers and the sequencer's bridges.

| block | supply | power (uW) |
|---|---|---|
| eight pixels, 4 uA each with their rail drop | VDDP | 57.1 |
| bias generator with IREF, replicas and the VRST follower | VDDP and VDD | 38.4 |
| eight hold buffers and the OUT_INT stage | VDD | 28.3 |
| select decoder, phase drivers and switches (by difference) | VDD | 5.3 |
| total | | 129.0 |

The pixels take 53.1 to 60.1 uW, the bias generator 35.7 to 41.0 uW and the followers 26.6 to 29.9 uW over
the corners (model block simulations). The specification sets power at tt only.

## Column model

`python3 -m model.column` is the model bench. At each corner it simulates the blocks through the corner's
models and builds the column's figures from them:
- the gate's share of the electrode signal, C1/(C1+CG) behind the electrode, from an AC run of one pixel (0.957 to 0.967);
- the pixel's current into INT against its gate, from a DC sweep of a selected pixel with the wire, the
  cascode and the sink, which gives gm (53.5 to 66.6 uS) and the second-order term of a 5 mV step;
- the INT capacitance while integrating and while sampling in both modes and the hold capacitance, from AC
  runs of the extracted core in each switch state, which give Ci (13.8 to 16.8 pF), the Ci ratio
  (1.979 to 1.981) and the hold memory (9.0% record, 16.5% fast);
- the hold buffer's transfer from a DC sweep (gain 0.968 to 0.974);
- the gm spread of sixteen pixels with device mismatch at one fixed seed (0.67% to 0.79% sigma/mean);
- kT/C of the reset and of the hold capacitors with the noise deck's folded spectra;
- the residual crosstalk paths (reset, wire settling, VRST, the shared rail and tissue node, the cascode
  gate and the sink gate), each from its own block simulation;
- THD at 5 mVpp from the pixel's measured transfer, averaged over each window and held with the hold memory.

The record gain is (C1/(C1+CG)) gm Ti / Ci times the buffer gain. The same command runs a 77.5 us record-mode
transient of the whole column, steps channel 4 by 5 mV from its bias level, and reads the output two samples
before and one sample after the step. The model reads the same step through the pixel's measured transfer
and the hold memory, and the row model_gain holds the difference under 0.5 dB.

| corner | model, 5 mV step (dB) | transistors (dB) | difference (dB) | model small-signal gain (dB) | THD at 5 mVpp (dB) |
|---|---|---|---|---|---|
| tt | 18.75 | 18.60 | 0.15 | 19.36 | -44.0 |
| ss_cold | 18.44 | 18.33 | 0.11 | 19.01 | -42.8 |
| ss_hot | 16.81 | 16.71 | 0.10 | 17.42 | -44.7 |
| ff_cold | 20.42 | 20.22 | 0.20 | 21.01 | -43.4 |
| ff_hot | 18.78 | 18.58 | 0.20 | 19.40 | -44.5 |

All figures are from the model bench of the clean-clone CI run at 5b35eac. The step columns are the deck's reading one sample
after the step, which holds 91% of the settled step. The model sits 0.10 to 0.20 dB over the transistors at
every corner. Its fast-to-record difference (0.075 to 0.082 dB) is the Ci ratio alone,
against 0.14 to 0.18 dB for the transistors, so about 0.1 dB comes from the window edges, the wire and the
switches, which the model does not hold.

The crosstalk model sums its paths in phase, which bounds any phase, and gives -64.9 to -65.7 dB in the next
channel and -68.4 to -69.2 dB in the previous one, nearly all from the shared rail and tissue node
(-68.5 to -69.5 dB) and the charge that the cascode gate VCG keeps from one slot to the next (-76 dB). The
crosstalk bench reads -76.5 to -92.7 dB in the next channel and -68.1 to -86.0 dB in the previous one, so
the model's in-phase sum overstates the next channel. Its far-channel figure (-68.5 dB at tt) is about 3 dB
under the far-channel block bench (-65.3 to -65.8 dB), which is not traced.

## Long records

`make records` uses the model parameters that the last sign-off run left at each corner. It draws ten
one-second records of 40 kS/s output noise (80 kS/s in fast mode) from the folded input-referred spectrum,
sweeps the full-scale input through the pixel's and buffer's measured transfers, and samples tones of 1 to
10 mVpp. Its figures below come from the records of the clean-clone CI run at 5b35eac (model).

<!-- records: written by model/records.py -->
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| record-mode noise, 300 Hz to 7.5 kHz (uVrms) | 9.15 | 8.74 | 11 | 8.06 | 10.2 |
| record-mode noise, 1 Hz to 1 kHz (uVrms) | 26.1 | 23.1 | 24.9 | 29.9 | 35.7 |
| fast-mode noise, 300 Hz to 7.5 kHz (uVrms) | 8.42 | 8.07 | 10 | 7.5 | 9.34 |
| fast-mode noise, 1 Hz to 1 kHz (uVrms) | 29.1 | 25.7 | 27.7 | 33.2 | 39.7 |
| record-mode gain over full scale (dB) | 19.4 | 19 | 17.4 | 21 | 19.4 |
| full-scale nonlinearity, record mode (%) | 0.837 | 0.952 | 0.773 | 0.893 | 0.779 |
| THD at 1 mVpp (dB) | -57.9 | -56.9 | -58.7 | -57.1 | -57.9 |
| THD at 2 mVpp (dB) | -51.9 | -50.8 | -52.6 | -51.3 | -52.3 |
| THD at 5 mVpp (dB) | -44 | -42.8 | -44.7 | -43.4 | -44.5 |
| THD at 10 mVpp (dB) | -37.9 | -36.8 | -38.7 | -37.4 | -38.6 |
<!-- end of records -->

The 300 Hz to 7.5 kHz figures of the records agree with the noise rows within about 1%. Most of the 1 Hz
to 1 kHz noise lies below 10 Hz, where one second holds only ten bins, so a single record reads anywhere from
about 15 to 38 uVrms at tt, and the table gives the RMS over ten records. That RMS sits above the noise row's
integral of the same spectrum (26.1 against 23.1 uVrms at tt), because a one-second record takes the steep
spectrum near 1 Hz in whole-hertz bins. The full-scale nonlinearity is the largest deviation of the settled
output from its least-squares line over +-5 mV, as a share of the output span. THD at full scale (10 mVpp)
is -36.8 to -38.7 dB, so the stretch row's -40 dB holds at 5 mVpp but not at full scale.

## Curves

![Gain over corners](gain_corners.png)

Record and fast gain at each corner from the gain bench (transistors, clean-clone CI run at 5b35eac) and from the
model (`make datasheet`).

![Input-referred noise](noise_spectrum.png)

Input-referred noise spectrum in record mode at tt and ss_hot (model, `make records`): the folded spectrum
and one of the one-second records, with the band figures of the ten records.

![Column at typical](column_waveforms.png)

The whole column at tt (schematic of every block, the core too, `make sim` on 2026-12-22): every channel steps at 50 us in
record mode, MODE rises at 55 us and the column changes to fast mode at the next frame start, and the
channels step again at 101 us.

![Drawn integrator core](integrator_core_layout.png)

The drawn integrator core (`make layout`): the 2 by 2 common-centroid Ci above, the switches and the INT
spine in the middle, and the eight hold capacitors with a dummy at each end below.

## Output settling and droop

Each channel's output follows its hold capacitor through its buffer, which settles from the sampling
pedestal (about -1.3 mV at ff_hot) with a slow tail: 0.65 us after the sample it is still 0.13 mV short at
ff_hot, and 3 us after the sample it has settled (schematic run of the crosstalk deck at ff_hot by hand,
2026-12-22). Outputs should be read 3 us or more after their own sample. From there to the next sample a
held channel moves by -19 to +22 uV (crosstalk bench droop_uv, clean-clone CI run at 5b35eac).

## Open items

One item stays on `signoff/pending`, and no row of the specification fails on it. The VRST part of the
record-mode noise is 4.51 uVrms at ss_hot against its 4.0 uVrms budget line (2.5 to 3.5 uVrms at the other
corners), while the total record-mode noise is 11.11 uVrms against 15 uVrms. Four recorded attempts brought
it down from 6.00 uVrms, and closing it needs about twice the VRST follower's current, which the 130 uW
limit does not leave.

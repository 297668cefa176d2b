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
| OUT1..OUT8 | out | about 0.1 to 0.6 V | held channel voltages, inverting (a rising electrode voltage lowers OUT), each into at most 2 pF and at least 10 MOhm |
| OUT_INT | out | same | the integrator value while it holds, into at most 2 pF and at least 10 MOhm |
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
| load on each OUT and on OUT_INT | 10 MOhm | | 2 pF | |
| RST_N low after the supplies settle | 200 | | | us |

The characteristics hold with each electrode behind 10 kOhm of spreading resistance and 1 nF of double layer
in parallel with 1 GOhm, the eight electrodes returned to one tissue node and a reference electrode of the
same form to VSS. The shank wire is 2 kOhm and 4 pF, and VDDP reaches the pixels through a shared 4.4 Ohm
section with 0.5 Ohm taps.

The output followers are shown stable only into the load above (buffer bench), so a larger load, such as an
ADC input or a pad, must be driven through a buffer of its own.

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
| Record-mode gain, 5 mV step, the sign nearer a bound of 17 to 22 dB | 17.54 | 19.83 | 21.45 | dB | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Fast-mode gain minus record-mode gain, magnitude, the worse sign | 0.1133 | 0.1157 | 0.1374 | dB | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Input noise, record mode, 300 Hz to 7.5 kHz | 7.964 | 9.114 | 11.07 | uVrms | 5 corners | schematic, extracted core, .noise folded by the model | clean-clone CI run at 6031aa7 |
| Input noise, fast mode, 300 Hz to 7.5 kHz | 7.44 | 8.415 | 10.09 | uVrms | 5 corners | schematic, extracted core, .noise folded by the model | clean-clone CI run at 6031aa7 |
| Input noise, record mode, 1 Hz to 1 kHz | 18.5 | 21.15 | 30.26 | uVrms | 5 corners | schematic, extracted core, .noise folded by the model | clean-clone CI run at 6031aa7 |
| Crosstalk into the next or previous channel | -74.02 | -69.31 | -68.81 | dB | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Far-channel residual of a 500 Hz tone, held values | -62.97 | -62.28 | -60.09 | dB | 5 corners | schematic block bench | clean-clone CI run at 6031aa7 |
| Far-channel residual of a 7.5 kHz tone, held values | -66.3 | -66.3 | -65.44 | dB | 5 corners | schematic block bench | clean-clone CI run at 6031aa7 |
| Pixel high-pass corner | 0.1231 | 0.1772 | 0.4295 | Hz | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Record-mode power with the routed sequencer, dump current not credited | 124.5 | 124.5 | 124.5 | uW | tt | schematic, extracted core and OpenSTA | clean-clone CI run at 6031aa7 |
| Worst follower phase margin | 50.66 | 53.29 | 58.65 | deg | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| OUT_INT error at the falling edge of STROBE | 0.2463 | 0.3961 | 0.5594 | mV | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| OUT_INT error at the falling edge of STROBE, mismatch | 0.3981 | | 0.4043 | mV | 5 samples at tt | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Channels that follow full-scale steps of both signs | 8 | 8 | 8 | channels | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Channels that follow full-scale steps, mismatch | 8 | | 8 | channels | 5 samples at tt | schematic, extracted core | clean-clone CI run at 6031aa7 |
| VRST settling to 1% of its kick | 31.28 | 36.5 | 43.5 | ns | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Pixel cascode M2 source-drain voltage | 0.2808 | 0.3681 | 0.4244 | V | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Wire cascode source-drain voltage | 0.2139 | 0.2847 | 0.3506 | V | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Sink drain-source voltage | 0.3259 | 0.4183 | 0.5007 | V | 5 corners | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Gate error after power-up reset | 0.5109 |  | 0.5109 | mV | ss_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Channels that follow a step in the first frames after power-up | 8 |  | 8 | channels | ss_cold | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Record gain spread, sigma/mean | | 0.01286 | |  | tt, sigma/mean of 5 samples | schematic, extracted core | clean-clone CI run at 6031aa7 |
| Pixel minus sink current, three sigma | -185.2 | | 197.8 | nA | tt, 3sigma of 5 samples, as its bounds | schematic, extracted core | clean-clone CI run at 6031aa7 |
| THD at 5 mVpp | -44.3 | -44.19 | -43.11 | dB | 5 corners | model | clean-clone CI run at 6031aa7 |
| Model record gain minus transistor record gain | 0.05913 | 0.1058 | 0.2667 | dB | 5 corners | model against transistors | clean-clone CI run at 6031aa7 |
| Sequencer testbench mismatches | 0 | 0 | 0 |  | tt | RTL in Icarus, no corner | clean-clone CI run at 6031aa7 |
| Sequencer outputs unknown after reset | 0 | 0 | 0 |  | tt | RTL in Icarus, no corner | clean-clone CI run at 6031aa7 |
| Sequencer routing violations | 0 | 0 | 0 |  | tt | stock OpenROAD flow, no corner | clean-clone CI run at 6031aa7 |
| Sequencer worst slack, slow corner, 5% derate | 0.2797 | 0.2797 | 0.2797 | ns | tt | OpenSTA on the routed sequencer, its own corner | clean-clone CI run at 6031aa7 |
| Sequencer worst slack, fast corner, 5% derate | 0.1185 | 0.1185 | 0.1185 | ns | tt | OpenSTA on the routed sequencer, its own corner | clean-clone CI run at 6031aa7 |
| Input attenuation at the gate | 0.9582 | 0.9637 | 0.9682 |  | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Pixel transconductance to INT | 56.4 | 64.14 | 70.09 | uS | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Pixel transconductance spread, sigma/mean of 16 | 0.006546 | 0.007221 | 0.007625 |  | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| INT capacitance, record mode | 13.91 | 15.42 | 16.93 | pF | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| INT capacitance, fast mode | 6.988 | 7.743 | 8.503 | pF | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Hold capacitance with its switch and buffer | 1.375 | 1.521 | 1.654 | pF | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Hold memory, record mode | 0.08849 | 0.09002 | 0.09021 |  | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Hold memory, fast mode | 0.1624 | 0.1649 | 0.1652 |  | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Hold buffer gain | 0.9716 | 0.9716 | 0.9819 |  | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Record-mode gain, small signal | 17.88 | 19.77 | 21.4 | dB | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Fast-mode gain, small signal | 17.84 | 19.73 | 21.36 | dB | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Ci reset kT/C, record mode, input-referred | 0.8186 | 0.9819 | 1.246 | uVrms | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Hold kT/C, record mode, input-referred | 2.729 | 3.276 | 4.178 | uVrms | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Static power of the eight pixels | 58.37 | 62.7 | 65.96 | uW | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Static power of the bias generator | 30.35 | 32.4 | 34.31 | uW | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
| Static power of the nine followers | 17.42 | 18.42 | 19.37 | uW | 5 corners | model block simulations | clean-clone CI run at 6031aa7 |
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

Two things follow a reset:
- While RST_N is low the sequencer holds its all-zero state, which closes all eight sample switches on the
  reset Ci, so every output goes to the buffered reset level of INT for the reset, near the level of a
  channel with no signal (0.36 V at tt, column bench, clean-clone CI run at 6031aa7).
  Each channel takes its signal again at its first sample after release, and the hold memory carries 9% of
  the reset level into that sample, so a channel settles to 0.1% over three record frames.
- RST_N pulls the pseudo-resistor line VPR to VSS, and after release the line recharges through its
  replica's 0.1 nA. The pixel high-pass corner stays above 2 Hz for 114 to 134 us after a 200 us reset,
  and 1 ms after release the line is still 7 to 47 mV low against its settled value, where the corner
  rises by about e for every 42 mV (recovery bench, `make recovery` with the cells of 6031aa7). Records that
  need the low band should start a few milliseconds after release.

## Power

Record-mode power at tt is 124.5 uW against the specification's 130 uW: 118.8 uW in the transistors over a
record frame with the dump current not credited, and 5.7 uW in the routed sequencer (power bench, clean-clone CI run at 6031aa7).
The static part of each block comes from the operating point of the model's integrator deck at tt in the
same run, the drivers and switches are the difference, and the sequencer's figure is OpenSTA's report_power
of the routed netlist at the typical Liberty with the switching activity of its own gate-level run through
two record frames.

| block | supply | power (uW) |
|---|---|---|
| eight pixels, 4.35 uA each with their rail drop | VDDP | 62.7 |
| bias generator with IREF, replicas and the 13 uA VRST follower | VDDP and VDD | 32.4 |
| eight hold buffers at 1 uA and the OUT_INT stage | VDD | 18.4 |
| select decoder, phase drivers and switches (by difference) | VDD | 5.3 |
| sequencer: 48 flip-flops 2.27, clock tree and gates 1.76, logic 1.64 | VDD | 5.7 |
| total | | 124.5 |

The chip ties VDUMP to VDD, so the base reuses the pixel current that the unselected pixels dump. Counted
that way the transistors take 82.7 uW at tt (column bench, power_tied_uw, same run), 88.4 uW with the
sequencer. The specification's row is the first figure. Over the corners the pixels take 58.4 to 66.0 uW,
the bias generator 30.3 to 34.3 uW and the followers 17.4 to 19.4 uW (model block simulations, same run).

## Column model

`python3 -m model.column` is the model bench. At each corner it simulates the blocks through the corner's
models and builds the column's figures from them:
- the gate's share of the electrode signal, C1/(C1+CG) behind the electrode, from an AC run of one pixel (0.958 to 0.968);
- the pixel's current into INT against its gate, from a DC sweep of a selected pixel with the wire, the
  cascode and the sink, which gives gm (53.5 to 66.6 uS) and the second-order term of a 5 mV step;
- the INT capacitance while integrating and while sampling in both modes and the hold capacitance, from AC
  runs of the extracted core in each switch state, which give Ci (13.9 to 16.9 pF), the Ci ratio
  (1.990 to 1.991) and the hold memory (8.9% to 9.0% record, 16.2% to 16.5% fast);
- the hold buffer's transfer from a DC sweep (gain 0.972 to 0.982);
- the gm spread of sixteen pixels with device mismatch at one fixed seed (0.66% to 0.76% sigma/mean);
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
| tt | 19.16 | 19.05 | 0.11 | 19.77 | -44.2 |
| ss_cold | 18.81 | 18.75 | 0.06 | 19.38 | -43.1 |
| ss_hot | 17.27 | 17.16 | 0.11 | 17.88 | -44.3 |
| ff_cold | 20.80 | 20.65 | 0.15 | 21.40 | -43.8 |
| ff_hot | 19.30 | 19.03 | 0.27 | 19.91 | -43.4 |

All figures are from the model bench of the clean-clone CI run at 6031aa7. The step columns are the deck's reading one sample
after the step, which holds 91% of the settled step. The model sits 0.06 to 0.27 dB over the transistors.
Its fast-to-record difference (0.038 to 0.042 dB) is the Ci ratio alone, against 0.11 to 0.14 dB for the
transistors, so about 0.1 dB comes from the window edges, the wire and the switches, which the model does not
hold.

The crosstalk model sums its paths in phase, which bounds any phase, and gives -66.4 dB in the next channel
and -68.2 dB in the previous one at tt, nearly all from the shared rail and tissue node (-68.3 dB) and the
charge that the cascode gate VCG keeps from one slot to the next (-81 dB). The crosstalk bench reads -68.8 to
-74.0 dB in the next channel and -72.6 to -95.4 dB in the previous one over the corners, so the model's
in-phase sum overstates the next channel (same run).

## Frequency response

![Frequency response](frequency_response.png)

The model gives the gain from the electrode to OUT against the input frequency: the settled gain, the pixel's
high-pass corner, the sinc of the integration window and the hold memory, which acts as a first-order filter
at the sample rate (model parameters at tt from the clean-clone CI run at 6031aa7, `make frequency-response`). At tt it reads
19.75 dB at 1.25 kHz and 19.22 dB at 7.5 kHz in record mode, and 19.40 dB at 7.5 kHz in fast mode. One
full-scale 7.5 kHz sine through the whole column at tt (schematic with the extracted core, `make sine` with
the cells of 6031aa7) reads 19.21 dB. Most of the 0.5 dB droop to 7.5 kHz in record mode is the hold
memory.

## Long records

`make records` uses the model parameters that the last sign-off run left at each corner. It draws ten
one-second records of 40 kS/s output noise (80 kS/s in fast mode) from the folded input-referred spectrum,
sweeps the full-scale input through the pixel's and buffer's measured transfers, and samples tones of 1 to
10 mVpp. Its figures below come from the records of the model parameters of the clean-clone CI run at 6031aa7 (model).

<!-- records: written by model/records.py -->
| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| record-mode noise, 300 Hz to 7.5 kHz (uVrms) | 9.11 | 8.72 | 11 | 8 | 10.1 |
| record-mode noise, 1 Hz to 1 kHz (uVrms) | 24.2 | 21.3 | 23.8 | 27 | 33.9 |
| fast-mode noise, 300 Hz to 7.5 kHz (uVrms) | 8.39 | 8.06 | 10 | 7.44 | 9.28 |
| fast-mode noise, 1 Hz to 1 kHz (uVrms) | 27 | 23.7 | 26.5 | 30.2 | 37.8 |
| record-mode gain over full scale (dB) | 19.8 | 19.4 | 17.9 | 21.4 | 19.9 |
| full-scale nonlinearity, record mode (%) | 0.815 | 0.919 | 0.806 | 0.854 | 0.911 |
| THD at 1 mVpp (dB) | -59.1 | -58 | -59.2 | -58.6 | -58 |
| THD at 2 mVpp (dB) | -52.3 | -51.3 | -52.5 | -51.9 | -51.4 |
| THD at 5 mVpp (dB) | -44.2 | -43.1 | -44.3 | -43.8 | -43.4 |
| THD at 10 mVpp (dB) | -38.2 | -37.1 | -38.3 | -37.8 | -37.5 |
<!-- end of records -->

The 300 Hz to 7.5 kHz figures of the records agree with the noise rows within about 1%. Most of the 1 Hz
to 1 kHz noise lies below 10 Hz, where one second holds only ten bins, so a single record reads anywhere from
about 14 to 36 uVrms at tt, and the table gives the RMS over ten records. That RMS sits above the noise row's
integral of the same spectrum (24.2 against 21.2 uVrms at tt), because a one-second record takes the steep
spectrum near 1 Hz in whole-hertz bins. The full-scale nonlinearity is the largest deviation of the settled
output from its least-squares line over +-5 mV, as a share of the output span. THD at full scale (10 mVpp)
is -37.1 to -38.3 dB, so the stretch row's -40 dB holds at 5 mVpp but not at full scale.

## Curves

![Gain over corners](gain_corners.png)

Record-mode gain for a +5 mV and a -5 mV step, the row's figure (the sign nearer a bound of the 17 to 22 dB
window) and fast-mode gain at each corner from the gain bench (transistors), and the model's small-signal
gains, all from the clean-clone CI run at 6031aa7 (`make datasheet`).

![Input-referred noise](noise_spectrum.png)

Input-referred noise spectrum in record mode at tt and ss_hot (model, `make records` on the model
parameters of the clean-clone CI run at 6031aa7): the folded spectrum and one of the one-second records, with the band figures of
the ten records.

![Column at typical](column_waveforms.png)

The whole column at tt (schematic of every block, the core too, `make sim` with the cells of 6031aa7): every channel steps at 50 us in
record mode, MODE rises at 55 us and the column changes to fast mode at the next frame start, and the
channels step again at 101 us.

![Drawn integrator core](integrator_core_layout.png)

The drawn integrator core, plotted from the GDS of `make layout` by `make plot` with TopMetal1 coloured by
net: the 2 by 2 common-centroid Ci above with its diagonal units on one net, the switches and the INT spine
in the middle, and the eight hold capacitors with a dummy at each end below.

## Output settling and droop

Each channel's output follows its hold capacitor through its buffer, which settles from the sampling
pedestal with a slow tail. With the earlier 2 uA buffers it was still 0.13 mV short 0.65 us after the sample
at ff_hot and settled 3 us after it (crosstalk deck at ff_hot by hand, 2026-12-22); this was not run again
on the 1 uA buffers, so outputs should be read 3 us or more after their own sample and the tail figure
re-measured. Channel 8 moves by -4.7 to +40.3 uV from 3 us after its sample to 1.2 us before the next frame
start (crosstalk bench droop_uv, clean-clone CI run at 6031aa7). Other channels and other held levels move
somewhat more over the same time, and so does a reading taken later in the hold time.

## Open items

Two items of the design stay on `signoff/pending`. The pixel is not drawn yet, so the high-pass corner of
the extracted pixel alone is not run, and the corner given above is that of the schematic pixel. The other
item fails no row of the specification. The VRST part of the record-mode noise is 4.67 uVrms at ss_hot against its 4.0 uVrms budget line, while the total record-mode noise
is 11.07 uVrms against 15 uVrms (clean-clone CI run at 6031aa7). Five recorded attempts are listed there, and closing it needs about
twice the VRST follower's current, which the 130 uW limit does not leave.

The far-channel row is met by 0.09 dB at ss_cold (-60.09 dB against -60 dB): pixel 1's 500 Hz tone reaches
pixel 3's slots more strongly while pixel 3 carries a full-scale 7.5 kHz tone, and the mechanism is not
traced. The crosstalk bench's channel 8 reading (far_db, printed, no row) is -59.5 to -63.5 dB over three
frames, which includes a start-up drift of about 30 uV that a run with no input shows at ff_hot.

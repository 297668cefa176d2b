# Design notes

Each failure met on the way, with its cause and the fix now in the design. Figures are from schematic runs
in ngspice at the corner named.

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

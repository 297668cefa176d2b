CLOCK_HZ = 3.2e6
HALF_PERIOD_S = 0.5 / CLOCK_HZ
CHANNELS = 8
CI_F = 15e-12
HOLD_F = 1.5e-12

MODES = {
    "record": {"integration_s": 16 * HALF_PERIOD_S, "rate_hz": 1 / (CHANNELS * 20 * HALF_PERIOD_S), "ci_share": 1.0, "hold_f": HOLD_F},
    "fast": {"integration_s": 8 * HALF_PERIOD_S, "rate_hz": 1 / (CHANNELS * 10 * HALF_PERIOD_S), "ci_share": 0.5, "hold_f": HOLD_F},
}

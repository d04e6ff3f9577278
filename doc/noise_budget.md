# Noise budget of fukrel_iref

Made by `python scripts/noise_budget.py` at commit ab5f4260c0c8.

The noise row asks for at most 1e-12 /Hz of relative current noise on OUT0 at 100 Hz, at every corner, at -40, 27 and 85 C. The block model in `fukrel/reference.py` predicts it from the device tables: it finds the bias of every group from the loop equation of the core, solves the small-signal circuit of the chain from the core to OUT0 for the power gain of every noise source, and adds them. Every corner is taken twice, with the resistance that ngspice simulates and with the model card's temperature coefficients, which ngspice leaves out, and a sizing meets the row only when both do. The series devices, the start-up branch and the compensation are left out of the model, and the chain .noise runs below show that their share is below 1e-4. The STI spread term is off in every figure here.

## Model against .noise

The chain netlist is typed out from the sizing file by `fukrel/block.py` (core, DAC at code 32, MNX and MNO0 with OUT0 held at 0.6 V, or one PMOS unit copying PG into OUT0 at 0.5 V for the core alone) and run through ngspice's `.noise` with its per-device contributions. ngspice gives no noise for the body of res_xhigh_po, whose value is an expression of its own voltage, only for its two heads. The chain therefore adds the body noise back: every segment gets a plain resistor of the body's value at the operating point, shorted by a sense source, and a current-controlled current source puts that resistor's noise current across the segment with a gain of R_body / R_segment, because no element can reach the nodes inside the kit's subcircuit. The resistor rows (R, RX and RO) hold heads and bodies, and the row of the bodies gives their part on its own.

### sizing/fukrel_core.toml at tt, 27 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 3e-11 | 3.07e-11 | -0.10 | 1 |
| total at 1000 Hz | 3.26e-12 | 3.34e-12 | -0.11 | 1 |
| resistor bodies added back, 100 Hz | | 9.19e-14 | | 0.003 |
| MN1 | 2.22e-11 | 2.27e-11 | -0.10 | 0.739 |
| MP1 | 2.37e-12 | 2.45e-12 | -0.15 | 0.080 |
| MP2 | 2.27e-12 | 2.33e-12 | -0.11 | 0.076 |
| copy | 2.21e-12 | 2.25e-12 | -0.07 | 0.073 |
| MN2 | 8.76e-13 | 9.04e-13 | -0.14 | 0.029 |
| R | 9.2e-14 | 9.39e-14 | -0.09 | 0.003 |
| MA | 4.19e-16 | 3.31e-16 | +1.02 | 0.000 |
| MP3 | 4.47e-17 | 3.55e-17 | +1.01 | 0.000 |
| MS1 | not in the model | 2.89e-17 | n/a | 9.4e-07 |
| MS2 | not in the model | 2.68e-17 | n/a | 8.74e-07 |
| startup | not in the model | 2.53e-25 | n/a | 8.23e-15 |
| MC | not in the model | 3.47e-26 | n/a | 1.13e-15 |
| output current (uA) | 1.174 | 1.166 | +0.03 | |

### sizing/fukrel_core.toml at ss, -40 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 3.16e-11 | 3.18e-11 | -0.03 | 1 |
| total at 1000 Hz | 3.47e-12 | 3.49e-12 | -0.02 | 1 |
| resistor bodies added back, 100 Hz | | 9.14e-14 | | 0.003 |
| MN1 | 2.15e-11 | 2.18e-11 | -0.06 | 0.685 |
| copy | 3.14e-12 | 3.09e-12 | +0.07 | 0.097 |
| MP2 | 2.99e-12 | 2.96e-12 | +0.04 | 0.093 |
| MP1 | 2.88e-12 | 2.86e-12 | +0.03 | 0.090 |
| MN2 | 9.72e-13 | 9.99e-13 | -0.12 | 0.031 |
| R | 9.19e-14 | 9.34e-14 | -0.07 | 0.003 |
| MS2 | not in the model | 3.13e-16 | n/a | 9.85e-06 |
| MS1 | not in the model | 3.02e-16 | n/a | 9.5e-06 |
| MA | 4.53e-16 | 2.62e-16 | +2.37 | 0.000 |
| MP3 | 6.08e-17 | 3.57e-17 | +2.31 | 0.000 |
| startup | not in the model | 5.13e-26 | n/a | 1.61e-15 |
| MC | not in the model | 3.15e-26 | n/a | 9.92e-16 |
| output current (uA) | 0.986 | 0.979 | +0.03 | |

### sizing/noise_bound.toml at tt, 27 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 6.1e-13 | 6.16e-13 | -0.04 | 1 |
| total at 1000 Hz | 1.72e-13 | 1.72e-13 | -0.01 | 1 |
| resistor bodies added back, 100 Hz | | 3.26e-14 | | 0.053 |
| MN1 | 3.18e-13 | 3.18e-13 | -0.01 | 0.517 |
| MP2 | 9e-14 | 9.12e-14 | -0.05 | 0.148 |
| MNO0 | 8.18e-14 | 8.56e-14 | -0.20 | 0.139 |
| MP1 | 3.87e-14 | 3.96e-14 | -0.10 | 0.064 |
| R | 2.65e-14 | 2.62e-14 | +0.05 | 0.043 |
| MNX | 2.45e-14 | 2.53e-14 | -0.14 | 0.041 |
| MN2 | 1.16e-14 | 1.16e-14 | +0.00 | 0.019 |
| DAC | 1.13e-14 | 1.06e-14 | +0.30 | 0.017 |
| RO | 5.87e-15 | 5.95e-15 | -0.06 | 0.010 |
| RX | 1.92e-15 | 1.92e-15 | +0.01 | 0.003 |
| MS2 | not in the model | 5.09e-18 | n/a | 8.26e-06 |
| MA | 6.03e-18 | 5e-18 | +0.81 | 0.000 |
| MS1 | not in the model | 2.67e-18 | n/a | 4.32e-06 |
| MP3 | 1.12e-18 | 9.81e-19 | +0.59 | 0.000 |
| DAC series | not in the model | 7.07e-22 | n/a | 1.15e-09 |
| startup | not in the model | 5.53e-23 | n/a | 8.98e-11 |
| MC | not in the model | 2.54e-27 | n/a | 4.13e-15 |
| output current (uA) | 9.799 | 9.703 | +0.04 | |

### sizing/noise_bound.toml at ss, -40 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 7.07e-13 | 7.09e-13 | -0.01 | 1 |
| total at 1000 Hz | 1.81e-13 | 1.81e-13 | -0.01 | 1 |
| resistor bodies added back, 100 Hz | | 3.46e-14 | | 0.049 |
| MN1 | 3.46e-13 | 3.51e-13 | -0.06 | 0.495 |
| MP2 | 1.22e-13 | 1.19e-13 | +0.14 | 0.167 |
| MNO0 | 9.42e-14 | 9.68e-14 | -0.12 | 0.137 |
| MP1 | 5.16e-14 | 5.03e-14 | +0.11 | 0.071 |
| MNX | 2.84e-14 | 2.92e-14 | -0.11 | 0.041 |
| R | 2.71e-14 | 2.71e-14 | -0.00 | 0.038 |
| DAC | 1.66e-14 | 1.58e-14 | +0.23 | 0.022 |
| MN2 | 1.14e-14 | 1.15e-14 | -0.07 | 0.016 |
| RO | 6.83e-15 | 6.84e-15 | -0.00 | 0.010 |
| RX | 2.24e-15 | 2.23e-15 | +0.02 | 0.003 |
| MS2 | not in the model | 2.46e-17 | n/a | 3.47e-05 |
| MS1 | not in the model | 1.06e-17 | n/a | 1.49e-05 |
| MA | 7.29e-18 | 6.14e-18 | +0.75 | 0.000 |
| MP3 | 1.69e-18 | 1.49e-18 | +0.54 | 0.000 |
| DAC series | not in the model | 2.19e-21 | n/a | 3.09e-09 |
| startup | not in the model | 1.92e-25 | n/a | 2.7e-13 |
| MC | not in the model | 2.44e-27 | n/a | 3.44e-15 |
| output current (uA) | 7.997 | 7.984 | +0.01 | |

### sizing/trial_ratio.toml at tt, 27 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 8.44e-12 | 8.61e-12 | -0.09 | 1 |
| total at 1000 Hz | 1.43e-12 | 1.46e-12 | -0.08 | 1 |
| resistor bodies added back, 100 Hz | | 1.38e-13 | | 0.016 |
| MP2 | 4.44e-12 | 4.53e-12 | -0.09 | 0.526 |
| copy | 1.8e-12 | 1.82e-12 | -0.06 | 0.212 |
| MN1 | 1.7e-12 | 1.74e-12 | -0.11 | 0.202 |
| MN2 | 2.14e-13 | 2.22e-13 | -0.16 | 0.026 |
| MP1 | 1.49e-13 | 1.54e-13 | -0.15 | 0.018 |
| R | 1.37e-13 | 1.39e-13 | -0.06 | 0.016 |
| MA | 1.26e-16 | 1e-16 | +0.98 | 0.000 |
| MS2 | not in the model | 4.63e-17 | n/a | 5.38e-06 |
| MP3 | 1.1e-17 | 8.87e-18 | +0.95 | 0.000 |
| MS1 | not in the model | 1.59e-18 | n/a | 1.85e-07 |
| startup | not in the model | 1.9e-25 | n/a | 2.21e-14 |
| MC | not in the model | 3.73e-28 | n/a | 4.33e-17 |
| output current (uA) | 1.582 | 1.577 | +0.01 | |

### sizing/trial_ratio.toml at ss, -40 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 1.06e-11 | 1.05e-11 | +0.07 | 1 |
| total at 1000 Hz | 1.75e-12 | 1.73e-12 | +0.05 | 1 |
| resistor bodies added back, 100 Hz | | 1.38e-13 | | 0.013 |
| MP2 | 5.93e-12 | 5.8e-12 | +0.09 | 0.554 |
| copy | 2.56e-12 | 2.5e-12 | +0.11 | 0.238 |
| MN1 | 1.6e-12 | 1.62e-12 | -0.05 | 0.154 |
| MN2 | 2.42e-13 | 2.51e-13 | -0.16 | 0.024 |
| MP1 | 1.78e-13 | 1.75e-13 | +0.07 | 0.017 |
| R | 1.37e-13 | 1.38e-13 | -0.04 | 0.013 |
| MS2 | not in the model | 6.14e-16 | n/a | 5.86e-05 |
| MA | 1.27e-16 | 7.35e-17 | +2.38 | 0.000 |
| MS1 | not in the model | 1.84e-17 | n/a | 1.75e-06 |
| MP3 | 1.41e-17 | 8.34e-18 | +2.30 | 0.000 |
| startup | not in the model | 1.67e-25 | n/a | 1.59e-14 |
| MC | not in the model | 3.25e-28 | n/a | 3.1e-17 |
| output current (uA) | 1.342 | 1.336 | +0.02 | |

### sizing/trial_long_pmos.toml at tt, 27 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 2.81e-12 | 2.89e-12 | -0.12 | 1 |
| total at 1000 Hz | 5.87e-13 | 6e-13 | -0.09 | 1 |
| resistor bodies added back, 100 Hz | | 1.38e-13 | | 0.048 |
| MN1 | 1.68e-12 | 1.73e-12 | -0.13 | 0.599 |
| MP2 | 5.42e-13 | 5.56e-13 | -0.11 | 0.192 |
| copy | 2.2e-13 | 2.25e-13 | -0.08 | 0.078 |
| MN2 | 2.13e-13 | 2.22e-13 | -0.17 | 0.077 |
| R | 1.36e-13 | 1.38e-13 | -0.06 | 0.048 |
| MP1 | 1.81e-14 | 1.89e-14 | -0.19 | 0.007 |
| MA | 8.6e-17 | 7.82e-17 | +0.41 | 0.000 |
| MS2 | not in the model | 7.33e-18 | n/a | 2.54e-06 |
| MP3 | 9.25e-19 | 8.8e-19 | +0.22 | 0.000 |
| MS1 | not in the model | 2.44e-19 | n/a | 8.43e-08 |
| startup | not in the model | 1.9e-25 | n/a | 6.57e-14 |
| MC | not in the model | 3.71e-28 | n/a | 1.28e-16 |
| output current (uA) | 1.582 | 1.576 | +0.02 | |

### sizing/trial_long_pmos.toml at ss, -40 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 3e-12 | 3.03e-12 | -0.04 | 1 |
| total at 1000 Hz | 6.31e-13 | 6.35e-13 | -0.03 | 1 |
| resistor bodies added back, 100 Hz | | 1.38e-13 | | 0.045 |
| MN1 | 1.58e-12 | 1.62e-12 | -0.10 | 0.534 |
| MP2 | 7.15e-13 | 7e-13 | +0.09 | 0.231 |
| copy | 3.09e-13 | 3.01e-13 | +0.11 | 0.100 |
| MN2 | 2.41e-13 | 2.51e-13 | -0.17 | 0.083 |
| R | 1.36e-13 | 1.38e-13 | -0.06 | 0.046 |
| MP1 | 2.12e-14 | 2.11e-14 | +0.03 | 0.007 |
| MS2 | not in the model | 1.06e-16 | n/a | 3.51e-05 |
| MA | 8.36e-17 | 6.93e-17 | +0.82 | 0.000 |
| MS1 | not in the model | 3.18e-18 | n/a | 1.05e-06 |
| MP3 | 1.12e-18 | 9.71e-19 | +0.63 | 0.000 |
| startup | not in the model | 1.67e-25 | n/a | 5.51e-14 |
| MC | not in the model | 3.24e-28 | n/a | 1.07e-16 |
| output current (uA) | 1.342 | 1.336 | +0.02 | |

### sizing/trial_pmos_pair.toml at tt, 27 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 4.37e-11 | 4.51e-11 | -0.14 | 1 |
| total at 1000 Hz | 4.12e-12 | 4.24e-12 | -0.13 | 1 |
| resistor bodies added back, 100 Hz | | 9e-14 | | 0.002 |
| MN2 | 3.2e-11 | 3.3e-11 | -0.14 | 0.732 |
| MN1 | 8.26e-12 | 8.52e-12 | -0.14 | 0.189 |
| copy | 1.83e-12 | 1.85e-12 | -0.05 | 0.041 |
| MP1 | 1.45e-12 | 1.55e-12 | -0.28 | 0.034 |
| MP2 | 8.92e-14 | 9.5e-14 | -0.28 | 0.002 |
| R | 8.89e-14 | 9.03e-14 | -0.07 | 0.002 |
| MN3 | 2.18e-15 | 2.09e-15 | +0.19 | 0.000 |
| MA | 3.83e-16 | 3.8e-16 | +0.04 | 0.000 |
| MC | not in the model | 2.5e-27 | n/a | 5.53e-17 |
| output current (uA) | 1.851 | 1.868 | -0.04 | |

### sizing/trial_pmos_pair.toml at ss, -40 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 4.86e-11 | 5.01e-11 | -0.14 | 1 |
| total at 1000 Hz | 4.67e-12 | 4.8e-12 | -0.12 | 1 |
| resistor bodies added back, 100 Hz | | 1.13e-13 | | 0.002 |
| MN2 | 3.44e-11 | 3.55e-11 | -0.14 | 0.709 |
| MN1 | 8.86e-12 | 9.16e-12 | -0.15 | 0.183 |
| copy | 2.91e-12 | 2.8e-12 | +0.17 | 0.056 |
| MP1 | 2.16e-12 | 2.35e-12 | -0.37 | 0.047 |
| MP2 | 1.33e-13 | 1.42e-13 | -0.30 | 0.003 |
| R | 1.12e-13 | 1.14e-13 | -0.06 | 0.002 |
| MN3 | 1.97e-15 | 2.16e-15 | -0.40 | 0.000 |
| MA | 4.81e-16 | 5.27e-16 | -0.39 | 0.000 |
| MC | not in the model | 2.65e-27 | n/a | 5.29e-17 |
| output current (uA) | 1.390 | 1.385 | +0.01 | |

### sizing/trial_amplifier.toml at tt, 27 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 8.41e-12 | 8.59e-12 | -0.09 | 1 |
| total at 1000 Hz | 1.43e-12 | 1.46e-12 | -0.08 | 1 |
| resistor bodies added back, 100 Hz | | 1.38e-13 | | 0.016 |
| MP2 | 4.44e-12 | 4.53e-12 | -0.09 | 0.528 |
| copy | 1.8e-12 | 1.82e-12 | -0.06 | 0.212 |
| MN1 | 1.67e-12 | 1.72e-12 | -0.12 | 0.200 |
| MN2 | 2.14e-13 | 2.22e-13 | -0.17 | 0.026 |
| MP1 | 1.47e-13 | 1.52e-13 | -0.16 | 0.018 |
| R | 1.37e-13 | 1.39e-13 | -0.06 | 0.016 |
| MI2 | 4.91e-16 | 3.35e-16 | +1.67 | 0.000 |
| MI1 | 4.91e-16 | 3.29e-16 | +1.74 | 0.000 |
| ML2 | 2.02e-16 | 1.35e-16 | +1.76 | 0.000 |
| ML1 | 1.93e-16 | 1.27e-16 | +1.82 | 0.000 |
| MS2 | not in the model | 4.95e-17 | n/a | 5.76e-06 |
| MS1 | not in the model | 1.55e-18 | n/a | 1.81e-07 |
| MT | 1.13e-18 | 5.44e-19 | +3.19 | 0.000 |
| MC | not in the model | 1.49e-28 | n/a | 1.74e-17 |
| output current (uA) | 1.582 | 1.576 | +0.02 | |

### sizing/trial_amplifier.toml at ss, -40 C

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |
|---|---|---|---|---|
| total at 100 Hz | 1.06e-11 | 1.05e-11 | +0.06 | 1 |
| total at 1000 Hz | 1.75e-12 | 1.73e-12 | +0.05 | 1 |
| resistor bodies added back, 100 Hz | | 1.38e-13 | | 0.013 |
| MP2 | 5.93e-12 | 5.81e-12 | +0.09 | 0.555 |
| copy | 2.56e-12 | 2.5e-12 | +0.11 | 0.239 |
| MN1 | 1.57e-12 | 1.6e-12 | -0.07 | 0.153 |
| MN2 | 2.42e-13 | 2.51e-13 | -0.16 | 0.024 |
| MP1 | 1.75e-13 | 1.73e-13 | +0.05 | 0.017 |
| R | 1.37e-13 | 1.38e-13 | -0.04 | 0.013 |
| MS2 | not in the model | 6.2e-16 | n/a | 5.92e-05 |
| MI2 | 5.5e-16 | 2.16e-16 | +4.06 | 0.000 |
| MI1 | 5.5e-16 | 2.12e-16 | +4.14 | 0.000 |
| ML2 | 2.54e-16 | 9.68e-17 | +4.19 | 0.000 |
| ML1 | 2.41e-16 | 9.16e-17 | +4.21 | 0.000 |
| MS1 | not in the model | 1.83e-17 | n/a | 1.75e-06 |
| MT | 1.37e-18 | 5.33e-19 | +4.10 | 0.000 |
| MC | not in the model | 7.39e-29 | n/a | 7.06e-18 |
| output current (uA) | 1.342 | 1.336 | +0.02 | |

## Resistor bodies against 4kT/R

One res_xhigh_po_1p41 segment of 24 um at tt and 27 C, with 0.1 V across it and both terminals held, has a body of 35363 ohm of its 35499 ohm. The noise current that its body copy adds at a terminal is 4.652e-25 A2/Hz, and 4kT R_body / R_segment^2 gives 4.652e-25 A2/Hz by hand, a ratio of 1.000001.

## Trial sizings against the chain

Two trial sizings of the replica core put the larger current into the MN1 branch (MN1 4 units, MN2 16 units, MP1 : MP2 = 4 : 1, K = 16, R of two 24-um segments), with PMOS units of 10/4 um and 10/16 um. The third, `sizing/trial_pmos_pair.toml`, is the PMOS pair of the section on the other core variants at the same areas, with R of three 24-um segments: MP2 (16 units of pfet_01v8_lvt 5/4 um) is the diode on PG with R from VDD to its source, MP1 (4 units) copies PG into xd, MA (4 units of 5/4 um) has its gate on xd and feeds the NMOS diode MN3, and MN1, MN2 and MN3 (nfet_01v8_lvt 10/4 um at 4 : 1 : 4) on NG sink the pair, so K = 16. The fourth, `sizing/trial_amplifier.toml`, keeps the pair and the PMOS units of the first trial with MN1 as the diode on NG, and an NMOS-input amplifier from xd and NG drives PG in place of MA and MP3. It is the smallest design that fits in the sweep of the section on the other core variants: its inputs (one unit of 20/1 um a side) run far below MN1's current density, so that their VGS leaves the tail (1/5 um, gate on NG) room at 1.1 V, and its loads are 10/4 um. The chains of the last two have no start-up branch, because the model leaves it out and the nodeset starts the core. Each trial's model is checked against the chain here for mismatch, headroom and line sensitivity, and against .noise above.

### sizing/trial_ratio.toml

Mismatch at tt and 27 C, against samples of the chain with two PMOS copies of PG in the kit's mismatch corner, the first 40 and all 200 of seeds 1 to 200. A row is within the bounds when the chi-square bounds of its sample count (95 %) accept its sigma.

| Figure | Samples | Model (%) | Chain Monte Carlo (%) | Ratio | Within the bounds |
|---|---|---|---|---|---|
| OUT0 sigma | 40 | 2.930 | 3.000 | 1.024 | yes |
| leg ratio sigma | 40 | 2.088 | 2.106 | 1.009 | yes |
| OUT0 sigma | 200 | 2.930 | 3.233 | 1.103 | no |
| leg ratio sigma | 200 | 2.088 | 2.155 | 1.032 | yes |

The line sensitivity at tt and 27 C is +0.067 %/V in the model, the change of OUT0 for 1 V more supply at 1.2 V, and -0.054 %/V from the chain's operating points at 1.1 V and 1.3 V.

Headroom at sf, -40 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 450 | 453 | -3 |
| MN2 | 394 | 394 | -0 |
| MA | 192 | 190 | +2 |
| MP1 | 280 | 267 | +12 |
| MP2 | 280 | 268 | +12 |
| MP3 | 726 | 727 | -0 |
| copy | 280 | 269 | +10 |

Headroom at fs, 85 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 408 | 406 | +2 |
| MN2 | 349 | 348 | +1 |
| MA | 569 | 571 | -2 |
| MP1 | 364 | 358 | +6 |
| MP2 | 364 | 356 | +8 |
| MP3 | 203 | 203 | +0 |
| copy | 396 | 387 | +9 |

### sizing/trial_long_pmos.toml

Mismatch at tt and 27 C, against samples of the chain with two PMOS copies of PG in the kit's mismatch corner, the first 40 and all 200 of seeds 1 to 200. A row is within the bounds when the chi-square bounds of its sample count (95 %) accept its sigma.

| Figure | Samples | Model (%) | Chain Monte Carlo (%) | Ratio | Within the bounds |
|---|---|---|---|---|---|
| OUT0 sigma | 40 | 1.193 | 1.312 | 1.100 | yes |
| leg ratio sigma | 40 | 0.574 | 0.577 | 1.005 | yes |
| OUT0 sigma | 200 | 1.193 | 1.253 | 1.051 | yes |
| leg ratio sigma | 200 | 0.574 | 0.592 | 1.032 | yes |

The line sensitivity at tt and 27 C is +0.046 %/V in the model, the change of OUT0 for 1 V more supply at 1.2 V, and -0.038 %/V from the chain's operating points at 1.1 V and 1.3 V.

Headroom at sf, -40 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 450 | 455 | -4 |
| MN2 | 394 | 394 | -0 |
| MA | 46 | 44 | +2 |
| MP1 | 199 | 187 | +12 |
| MP2 | 199 | 187 | +12 |
| MP3 | 791 | 791 | +0 |
| copy | 199 | 189 | +10 |

Headroom at fs, 85 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 408 | 409 | -1 |
| MN2 | 349 | 348 | +1 |
| MA | 327 | 328 | -1 |
| MP1 | 208 | 199 | +8 |
| MP2 | 208 | 200 | +8 |
| MP3 | 289 | 288 | +0 |
| copy | 239 | 230 | +9 |

### sizing/trial_pmos_pair.toml

Mismatch at tt and 27 C, against samples of the chain with two PMOS copies of PG in the kit's mismatch corner, the first 40 and all 200 of seeds 1 to 200. A row is within the bounds when the chi-square bounds of its sample count (95 %) accept its sigma.

| Figure | Samples | Model (%) | Chain Monte Carlo (%) | Ratio | Within the bounds |
|---|---|---|---|---|---|
| OUT0 sigma | 40 | 3.685 | 3.960 | 1.075 | yes |
| leg ratio sigma | 40 | 2.010 | 2.249 | 1.119 | yes |
| OUT0 sigma | 200 | 3.685 | 3.810 | 1.034 | yes |
| leg ratio sigma | 200 | 2.010 | 2.007 | 0.998 | yes |

The line sensitivity at tt and 27 C is +3.749 %/V in the model, the change of OUT0 for 1 V more supply at 1.2 V, and +3.239 %/V from the chain's operating points at 1.1 V and 1.3 V.

Headroom at sf, -40 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 156 | 151 | +5 |
| MN2 | 156 | 155 | +1 |
| MN3 | 429 | 430 | -1 |
| MP1 | 741 | 745 | -4 |
| MP2 | 695 | 693 | +1 |
| MA | 468 | 463 | +5 |
| copy | 242 | 232 | +10 |

Headroom at fs, 85 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 449 | 447 | +2 |
| MN2 | 449 | 446 | +3 |
| MN3 | 393 | 394 | -0 |
| MP1 | 240 | 239 | +1 |
| MP2 | 196 | 194 | +2 |
| MA | 295 | 293 | +2 |
| copy | 291 | 276 | +15 |

### sizing/trial_amplifier.toml

Mismatch at tt and 27 C, against samples of the chain with two PMOS copies of PG in the kit's mismatch corner, the first 40 and all 200 of seeds 1 to 200. A row is within the bounds when the chi-square bounds of its sample count (95 %) accept its sigma.

| Figure | Samples | Model (%) | Chain Monte Carlo (%) | Ratio | Within the bounds |
|---|---|---|---|---|---|
| OUT0 sigma | 40 | 2.929 | 3.579 | 1.222 | no |
| leg ratio sigma | 40 | 2.088 | 2.059 | 0.986 | yes |
| OUT0 sigma | 200 | 2.929 | 3.239 | 1.106 | no |
| leg ratio sigma | 200 | 2.088 | 2.127 | 1.019 | yes |

The line sensitivity at tt and 27 C is +0.001 %/V in the model, the change of OUT0 for 1 V more supply at 1.2 V, and -0.063 %/V from the chain's operating points at 1.1 V and 1.3 V.

Headroom at sf, -40 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 450 | 450 | -0 |
| MN2 | 394 | 391 | +3 |
| MT | 56 | 53 | +3 |
| MI1 | 256 | 262 | -6 |
| MI2 | 106 | 106 | -1 |
| MP1 | 280 | 268 | +12 |
| MP2 | 280 | 268 | +12 |
| ML1 | 643 | 639 | +4 |
| ML2 | 793 | 794 | -2 |
| copy | 280 | 269 | +10 |

Headroom at fs, 85 C, 1.1 V with the simulated resistance, as VDS - VDSAT of each group:

| Group | Model (mV) | Chain (mV) | Model less chain (mV) |
|---|---|---|---|
| MN1 | 408 | 408 | -0 |
| MN2 | 349 | 344 | +5 |
| MT | 73 | 75 | -2 |
| MI1 | 695 | 691 | +4 |
| MI2 | 458 | 454 | +4 |
| MP1 | 364 | 357 | +8 |
| MP2 | 364 | 361 | +4 |
| ML1 | 98 | 97 | +1 |
| ML2 | 334 | 334 | +0 |
| copy | 396 | 387 | +9 |

## Every corner

`sizing/fukrel_core.toml` (the core alone, one PMOS unit copying PG) at 1.2 V:

| Corner | Temp (C) | Simulated R (/Hz) | Card R (/Hz) | Worst group |
|---|---|---|---|---|
| ff | -40 | 2.93e-11 | 2.92e-11 | MN1 (0.72) |
| ff | 27 | 2.91e-11 | 2.91e-11 | MN1 (0.75) |
| ff | 85 | 2.78e-11 | 2.91e-11 | MN1 (0.79) |
| fs | -40 | 2.9e-11 | 2.88e-11 | MN1 (0.73) |
| fs | 27 | 2.9e-11 | 2.9e-11 | MN1 (0.77) |
| fs | 85 | 2.79e-11 | 2.92e-11 | MN1 (0.81) |
| sf | -40 | 3.2e-11 | 3.2e-11 | MN1 (0.64) |
| sf | 27 | 3.11e-11 | 3.11e-11 | MN1 (0.71) |
| sf | 85 | 2.95e-11 | 3.07e-11 | MN1 (0.76) |
| ss | -40 | 3.16e-11 | 3.16e-11 | MN1 (0.68) |
| ss | 27 | 3.09e-11 | 3.09e-11 | MN1 (0.73) |
| ss | 85 | 2.95e-11 | 3.09e-11 | MN1 (0.77) |
| tt | -40 | 3.04e-11 | 3.03e-11 | MN1 (0.70) |
| tt | 27 | 3e-11 | 3e-11 | MN1 (0.74) |
| tt | 85 | 2.87e-11 | 3e-11 | MN1 (0.78) |
| tt_rhigh | -40 | 3.03e-11 | 3.06e-11 | MN1 (0.64) |
| tt_rhigh | 27 | 2.94e-11 | 2.94e-11 | MN1 (0.71) |
| tt_rhigh | 85 | 2.77e-11 | 2.88e-11 | MN1 (0.76) |
| tt_rlow | -40 | 3.08e-11 | 3.04e-11 | MN1 (0.73) |
| tt_rlow | 27 | 3.1e-11 | 3.1e-11 | MN1 (0.77) |
| tt_rlow | 85 | 3.02e-11 | 3.18e-11 | MN1 (0.81) |

`sizing/noise_bound.toml` at 1.2 V:

| Corner | Temp (C) | Simulated R (/Hz) | Card R (/Hz) | Worst group |
|---|---|---|---|---|
| ff | -40 | 6.35e-13 | 6.63e-13 | MN1 (0.51) |
| ff | 27 | 5.86e-13 | 5.86e-13 | MN1 (0.54) |
| ff | 85 | 5.26e-13 | 5.15e-13 | MN1 (0.54) |
| fs | -40 | 6.23e-13 | 6.48e-13 | MN1 (0.52) |
| fs | 27 | 5.78e-13 | 5.78e-13 | MN1 (0.54) |
| fs | 85 | 5.21e-13 | 5.1e-13 | MN1 (0.54) |
| sf | -40 | 7.25e-13 | 7.61e-13 | MN1 (0.46) |
| sf | 27 | 6.48e-13 | 6.48e-13 | MN1 (0.50) |
| sf | 85 | 5.76e-13 | 5.63e-13 | MN1 (0.51) |
| ss | -40 | 7.07e-13 | 7.4e-13 | MN1 (0.47) |
| ss | 27 | 6.39e-13 | 6.39e-13 | MN1 (0.50) |
| ss | 85 | 5.7e-13 | 5.59e-13 | MN1 (0.51) |
| tt | -40 | 6.69e-13 | 6.98e-13 | MN1 (0.49) |
| tt | 27 | 6.1e-13 | 6.1e-13 | MN1 (0.52) |
| tt | 85 | 5.48e-13 | 5.36e-13 | MN1 (0.52) |
| tt_rhigh | -40 | 6.93e-13 | 7.38e-13 | MN1 (0.47) |
| tt_rhigh | 27 | 6.31e-13 | 6.31e-13 | MN1 (0.50) |
| tt_rhigh | 85 | 5.58e-13 | 5.46e-13 | MN1 (0.51) |
| tt_rlow | -40 | 6.45e-13 | 6.68e-13 | MN1 (0.51) |
| tt_rlow | 27 | 5.99e-13 | 5.99e-13 | MN1 (0.54) |
| tt_rlow | 85 | 5.35e-13 | 5.34e-13 | MN1 (0.54) |

`sizing/trial_ratio.toml` at 1.2 V:

| Corner | Temp (C) | Simulated R (/Hz) | Card R (/Hz) | Worst group |
|---|---|---|---|---|
| ff | -40 | 8.8e-12 | 9.63e-12 | MP2 (0.55) |
| ff | 27 | 7.8e-12 | 7.8e-12 | MP2 (0.51) |
| ff | 85 | 7.08e-12 | 6.72e-12 | MP2 (0.50) |
| fs | -40 | 8.26e-12 | 9.02e-12 | MP2 (0.54) |
| fs | 27 | 7.4e-12 | 7.4e-12 | MP2 (0.50) |
| fs | 85 | 6.76e-12 | 6.44e-12 | MP2 (0.49) |
| sf | -40 | 1.13e-11 | 1.23e-11 | MP2 (0.57) |
| sf | 27 | 9.53e-12 | 9.53e-12 | MP2 (0.55) |
| sf | 85 | 8.42e-12 | 7.98e-12 | MP2 (0.53) |
| ss | -40 | 1.06e-11 | 1.16e-11 | MP2 (0.57) |
| ss | 27 | 9.1e-12 | 9.1e-12 | MP2 (0.54) |
| ss | 85 | 8.1e-12 | 7.69e-12 | MP2 (0.52) |
| tt | -40 | 9.69e-12 | 1.06e-11 | MP2 (0.56) |
| tt | 27 | 8.44e-12 | 8.44e-12 | MP2 (0.53) |
| tt | 85 | 7.58e-12 | 7.2e-12 | MP2 (0.51) |
| tt_rhigh | -40 | 1.04e-11 | 1.15e-11 | MP2 (0.57) |
| tt_rhigh | 27 | 9.01e-12 | 9.01e-12 | MP2 (0.54) |
| tt_rhigh | 85 | 8.03e-12 | 7.54e-12 | MP2 (0.53) |
| tt_rlow | -40 | 8.93e-12 | 9.65e-12 | MP2 (0.55) |
| tt_rlow | 27 | 7.87e-12 | 7.87e-12 | MP2 (0.51) |
| tt_rlow | 85 | 7.16e-12 | 6.88e-12 | MP2 (0.49) |

`sizing/trial_long_pmos.toml` at 1.2 V:

| Corner | Temp (C) | Simulated R (/Hz) | Card R (/Hz) | Worst group |
|---|---|---|---|---|
| ff | -40 | 2.77e-12 | 2.86e-12 | MN1 (0.51) |
| ff | 27 | 2.72e-12 | 2.72e-12 | MN1 (0.61) |
| ff | 85 | 2.58e-12 | 2.64e-12 | MN1 (0.68) |
| fs | -40 | 2.72e-12 | 2.8e-12 | MN1 (0.53) |
| fs | 27 | 2.7e-12 | 2.7e-12 | MN1 (0.62) |
| fs | 85 | 2.58e-12 | 2.65e-12 | MN1 (0.70) |
| sf | -40 | 3.05e-12 | 3.17e-12 | MN1 (0.47) |
| sf | 27 | 2.92e-12 | 2.92e-12 | MN1 (0.57) |
| sf | 85 | 2.74e-12 | 2.78e-12 | MN1 (0.65) |
| ss | -40 | 3e-12 | 3.12e-12 | MN1 (0.48) |
| ss | 27 | 2.9e-12 | 2.9e-12 | MN1 (0.59) |
| ss | 85 | 2.74e-12 | 2.79e-12 | MN1 (0.67) |
| tt | -40 | 2.88e-12 | 2.99e-12 | MN1 (0.49) |
| tt | 27 | 2.81e-12 | 2.81e-12 | MN1 (0.60) |
| tt | 85 | 2.66e-12 | 2.72e-12 | MN1 (0.67) |
| tt_rhigh | -40 | 2.97e-12 | 3.13e-12 | MN1 (0.45) |
| tt_rhigh | 27 | 2.84e-12 | 2.84e-12 | MN1 (0.55) |
| tt_rhigh | 85 | 2.65e-12 | 2.66e-12 | MN1 (0.63) |
| tt_rlow | -40 | 2.83e-12 | 2.88e-12 | MN1 (0.54) |
| tt_rlow | 27 | 2.82e-12 | 2.82e-12 | MN1 (0.65) |
| tt_rlow | 85 | 2.73e-12 | 2.83e-12 | MN1 (0.72) |

`sizing/trial_pmos_pair.toml` at 1.2 V:

| Corner | Temp (C) | Simulated R (/Hz) | Card R (/Hz) | Worst group |
|---|---|---|---|---|
| ff | -40 | 4.94e-11 | 4.92e-11 | MN2 (0.73) |
| ff | 27 | 4.38e-11 | 4.38e-11 | MN2 (0.74) |
| ff | 85 | 4.07e-11 | 4.08e-11 | MN2 (0.75) |
| fs | -40 | 5.02e-11 | 5e-11 | MN2 (0.74) |
| fs | 27 | 4.42e-11 | 4.42e-11 | MN2 (0.75) |
| fs | 85 | 4.08e-11 | 4.09e-11 | MN2 (0.75) |
| sf | -40 | 4.81e-11 | 4.79e-11 | MN2 (0.70) |
| sf | 27 | 4.33e-11 | 4.33e-11 | MN2 (0.72) |
| sf | 85 | 4.04e-11 | 4.09e-11 | MN2 (0.73) |
| ss | -40 | 4.86e-11 | 4.83e-11 | MN2 (0.71) |
| ss | 27 | 4.36e-11 | 4.36e-11 | MN2 (0.72) |
| ss | 85 | 4.06e-11 | 4.1e-11 | MN2 (0.74) |
| tt | -40 | 4.89e-11 | 4.86e-11 | MN2 (0.72) |
| tt | 27 | 4.37e-11 | 4.37e-11 | MN2 (0.73) |
| tt | 85 | 4.06e-11 | 4.08e-11 | MN2 (0.74) |
| tt_rhigh | -40 | 4.87e-11 | 4.85e-11 | MN2 (0.71) |
| tt_rhigh | 27 | 4.34e-11 | 4.34e-11 | MN2 (0.72) |
| tt_rhigh | 85 | 4.03e-11 | 4.07e-11 | MN2 (0.74) |
| tt_rlow | -40 | 4.92e-11 | 4.89e-11 | MN2 (0.73) |
| tt_rlow | 27 | 4.41e-11 | 4.41e-11 | MN2 (0.74) |
| tt_rlow | 85 | 4.09e-11 | 4.1e-11 | MN2 (0.75) |

`sizing/trial_amplifier.toml` at 1.2 V:

| Corner | Temp (C) | Simulated R (/Hz) | Card R (/Hz) | Worst group |
|---|---|---|---|---|
| ff | -40 | 8.78e-12 | 9.6e-12 | MP2 (0.55) |
| ff | 27 | 7.77e-12 | 7.77e-12 | MP2 (0.52) |
| ff | 85 | 7.05e-12 | 6.69e-12 | MP2 (0.51) |
| fs | -40 | 8.24e-12 | 9e-12 | MP2 (0.54) |
| fs | 27 | 7.37e-12 | 7.37e-12 | MP2 (0.50) |
| fs | 85 | 6.73e-12 | 6.41e-12 | MP2 (0.49) |
| sf | -40 | 1.13e-11 | 1.23e-11 | MP2 (0.58) |
| sf | 27 | 9.5e-12 | 9.5e-12 | MP2 (0.55) |
| sf | 85 | 8.39e-12 | 7.95e-12 | MP2 (0.54) |
| ss | -40 | 1.06e-11 | 1.16e-11 | MP2 (0.57) |
| ss | 27 | 9.07e-12 | 9.07e-12 | MP2 (0.54) |
| ss | 85 | 8.07e-12 | 7.66e-12 | MP2 (0.53) |
| tt | -40 | 9.66e-12 | 1.06e-11 | MP2 (0.56) |
| tt | 27 | 8.41e-12 | 8.41e-12 | MP2 (0.53) |
| tt | 85 | 7.55e-12 | 7.17e-12 | MP2 (0.52) |
| tt_rhigh | -40 | 1.04e-11 | 1.15e-11 | MP2 (0.57) |
| tt_rhigh | 27 | 8.98e-12 | 8.98e-12 | MP2 (0.54) |
| tt_rhigh | 85 | 8.01e-12 | 7.51e-12 | MP2 (0.53) |
| tt_rlow | -40 | 8.9e-12 | 9.62e-12 | MP2 (0.55) |
| tt_rlow | 27 | 7.83e-12 | 7.83e-12 | MP2 (0.51) |
| tt_rlow | 85 | 7.12e-12 | 6.84e-12 | MP2 (0.50) |

## Least area

`fukrel noisebound` searches with SciPy's differential evolution over the unit W and L of the core NMOS, the PMOS, the DAC and the mirror groups, the unit counts, K, the core resistor, the DAC base B (code 32), the MNX units and its degeneration, with MNO0 sized for 10 uA at tt and 27 C. It keeps the worst noise 1 dB below the limit (7.94e-13 /Hz), at least 50 mV of VDS - VDSAT for every group, and the output within 5 % of 10 uA. The gate area counts the core, every DAC unit and its switch (63 switched units and B), the compensation and MNX with the four output legs.

The search ran at commit 90df6386e2c5, when the model took the headroom at sf and ss, -40 C and 1.1 V only. The table gives the least headroom of each sizing as the model now takes it, at 1.1 V at every corner, temperature and resistor mode, so a searched sizing can miss it. The search will be run again by the optimiser.

The least gate area found meeting the noise target is 25584 um2, in `sizing/noise_bound.toml`.

| Sizing | Gate area (um2) | Scaled area (um2) | Worst noise (/Hz) | Where | Least headroom (mV) | OUT0 at tt, 27 C (uA) |
|---|---|---|---|---|---|---|
| `sizing/fukrel_core.toml` | 1405 | 2808 | 3.2e-11 | sf, -40 C, card resistance | 192 (MP3 at fs, 85 C, simulated resistance, 1.1 V) | 1.17 |
| `sizing/noise_bound.toml` | 25584 | 51125 | 7.61e-13 | sf, -40 C, card resistance | -111 (DAC at fs, 85 C, card resistance, 1.1 V) | 9.80 |
| `sizing/noise_capped.toml` | 9112 | 18209 | 2.09e-12 | sf, -40 C, card resistance | -90 (DAC at fs, 85 C, card resistance, 1.1 V) | 9.76 |
| `sizing/trial_ratio.toml` | 1465 | 2928 | 1.23e-11 | sf, -40 C, card resistance | 192 (MA at sf, -40 C, simulated resistance, 1.1 V) | 1.58 |
| `sizing/trial_long_pmos.toml` | 2545 | 5086 | 3.17e-12 | sf, -40 C, card resistance | 46 (MA at sf, -40 C, simulated resistance, 1.1 V) | 1.58 |
| `sizing/trial_pmos_pair.toml` | 1440 | 2878 | 5.02e-11 | fs, -40 C, simulated resistance | 156 (MN1 at sf, -40 C, simulated resistance, 1.1 V) | 1.85 |
| `sizing/trial_amplifier.toml` | 1350 | 2698 | 1.23e-11 | sf, -40 C, card resistance | 55 (MT at ff, -40 C, simulated resistance, 1.1 V) | 1.58 |

The scaled area multiplies the gate area by 2.00, the ratio of the laid-out fukrel_core (3547 um2) to its gate area with dummies. The area limit of the specification is 20000 um2.

## Can the block meet the noise and the area

No, not with this topology as the model has it. The least gate area that the search found meeting the noise row is 25584 um2 (51125 um2 scaled, over the area limit). The least noise it found inside the area limit (`sizing/noise_capped.toml`, 9112 um2 of gate, 18209 um2 scaled) is 2.09e-12 /Hz at sf, -40 C, card resistance, +3.2 dB from the limit. The search is SciPy's differential evolution from a fixed seed over a fixed number of generations, so these are the best points it found, not proven optima.

At the worst point of `sizing/noise_capped.toml` the core (MN1, MN2, MA, MP1 to MP3 and R) carries 81 % of the noise. With those groups noiseless the model leaves 3.93e-13 /Hz from the DAC and the output mirror, so a change of the core alone can gain at most 7.3 dB there. The shares at that point are:

| Group | Share |
|---|---|
| MN1 | 0.561 |
| MP2 | 0.172 |
| MNO0 | 0.128 |
| MP1 | 0.057 |
| MNX | 0.046 |
| MN2 | 0.011 |
| R | 0.010 |
| DAC | 0.009 |
| RO | 0.004 |
| RX | 0.001 |
| MA | 0.000 |
| MP3 | 0.000 |

The largest share is the flicker noise of MN1, the NMOS of the core pair. A core whose pair is PMOS moves that share to its NMOS mirror: the PMOS pair at the areas of the MN1-branch trial (`sizing/trial_pmos_pair.toml`) gives 5.02e-11 /Hz at fs, -40 C, simulated resistance in the model, against 1.23e-11 /Hz for the trial itself. The section below gives the headroom and noise of both other variants.

## Other core variants

Both variants are computed from the device tables at |VDS| = 0.6 V, at the corners tt, ss, ff, sf, fs, tt_rhigh, tt_rlow, at -40, 27 and 85 C, and with the simulated and the card resistance of res_xhigh_po. Every device must keep 50 mV of VDS - VDSAT at 1.1 V. The series devices in the drains of the PMOS units are left out of both stacks.

### PMOS pair

The PMOS pair mirrors the replica core. MP2 (16 units of pfet_01v8_lvt 5/4 um) is the diode on PGp with R from VDD to its source and its n-well on VDD, MP1 (4 units) copies PGp into xdp, MA' (4 units of the pair unit) has its gate on xdp and feeds MN3, and the NMOS mirror on NGn (nfet_01v8_lvt 10/4 um, MN1 : MN2 : MN3 = 4 : 1 : 4) sinks the currents of MP1 and MP2, so K = 16. In the same tables the second trial's replica core carries 1.58 uA per PMOS unit at tt, 27 C with 112 mV across R. The PMOS pair cannot hold that drop at K = 16. Its loop holds at least 126 mV at the lowest current that the tables reach (202 nA in MP2), where the pfet unit has a gm/ID of 19.5 /V against 28.7 /V for the nfet pair unit at the same current, so its drop per decade of K is larger. R is therefore drawn for the trial's current, 1.58 uA in MP2 at tt, 27 C, which takes 118.9 kohm and 188 mV. R follows res_xhigh_po at every corner, temperature and resistor mode, and the sweep below covers the trial's drop at other ratios.

The least VDS - VDSAT at 1.1 V is 172 mV (MN1 at sf, -40 C, simulated resistance), so the pair leaves 50 mV on every device at every corner and temperature. MA' is a replica of MP1 (one unit and one density), so xdp sits at PGp and MN1 keeps the margin of MN2. The replica core of the second trial keeps 192 mV (MA at sf, -40 C, simulated resistance) in the same model, which leaves out its series devices. Each figure below is the lower of the simulated and the card resistance.

| Corner | Temp (C) | I2 (uA) | Drop (mV) | MN2 (mV) | MN1 (mV) | MA' (mV) | MP1 (mV) | MP2 (mV) | MN3 (mV) | Least (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.26 | 149 | 288 | 288 | 431 | 590 | 544 | 449 | 288 (MN2) |
| tt | 27 | 1.58 | 188 | 336 | 336 | 413 | 478 | 429 | 401 | 336 (MN2) |
| tt | 85 | 1.82 | 216 | 342 | 342 | 361 | 374 | 325 | 358 | 325 (MP2) |
| ss | -40 | 1.20 | 142 | 218 | 218 | 426 | 675 | 626 | 467 | 218 (MN2) |
| ss | 27 | 1.51 | 180 | 268 | 268 | 410 | 562 | 511 | 419 | 268 (MN1) |
| ss | 85 | 2.14 | 220 | 277 | 277 | 362 | 458 | 406 | 377 | 277 (MN2) |
| ff | -40 | 1.33 | 159 | 355 | 355 | 432 | 506 | 462 | 431 | 355 (MN2) |
| ff | 27 | 1.66 | 198 | 402 | 402 | 413 | 394 | 347 | 383 | 347 (MP2) |
| ff | 85 | 1.91 | 228 | 403 | 403 | 357 | 290 | 243 | 340 | 243 (MP2) |
| sf | -40 | 1.16 | 138 | 172 | 172 | 483 | 730 | 679 | 420 | 172 (MN1) |
| sf | 27 | 1.46 | 174 | 225 | 225 | 470 | 616 | 564 | 372 | 225 (MN2) |
| sf | 85 | 2.06 | 212 | 238 | 238 | 424 | 512 | 459 | 329 | 238 (MN2) |
| fs | -40 | 1.41 | 168 | 398 | 398 | 368 | 447 | 404 | 479 | 368 (MA') |
| fs | 27 | 1.75 | 209 | 442 | 442 | 347 | 336 | 290 | 431 | 290 (MP2) |
| fs | 85 | 2.01 | 239 | 438 | 438 | 285 | 232 | 186 | 389 | 186 (MP2) |
| tt_rhigh | -40 | 1.04 | 143 | 309 | 309 | 451 | 584 | 536 | 444 | 309 (MN1) |
| tt_rhigh | 27 | 1.30 | 178 | 365 | 365 | 439 | 470 | 419 | 396 | 365 (MN2) |
| tt_rhigh | 85 | 1.49 | 204 | 377 | 377 | 393 | 365 | 314 | 353 | 314 (MP2) |
| tt_rlow | -40 | 1.58 | 159 | 260 | 260 | 405 | 597 | 553 | 455 | 260 (MN1) |
| tt_rlow | 27 | 1.99 | 202 | 299 | 299 | 379 | 487 | 441 | 407 | 299 (MN1) |
| tt_rlow | 85 | 2.81 | 248 | 294 | 294 | 318 | 384 | 338 | 365 | 294 (MN2) |

The sweep holds the mirror at the trial's current and draws MP2 for the density in the header and MP1 for the drop in the first column at tt, 27 C, with unit counts that need not be whole. Each cell gives the least VDS - VDSAT over every corner, temperature and resistor mode at 1.1 V, the device that sets it and the K that the design needs.

| Drop at tt, 27 C (mV) | MP2 at 20 nA | MP2 at 50 nA | MP2 at 100 nA | MP2 at 200 nA | MP2 at 500 nA | MP2 at 1000 nA | MP2 at 2000 nA |
|---|---|---|---|---|---|---|---|
| 40 | 62 (MP2, K = 2.55) | 104 (MP2, K = 2.35) | 134 (MP2, K = 2.17) | 161 (MP2, K = 1.96) | 176 (MN1, K = 1.69) | 180 (MN1, K = 1.52) | 128 (MN2, K = 1.39) |
| 80 | no state at tt, -40 C | 118 (MP2, K = 4.99) | 147 (MP2, K = 4.2) | 171 (MN1, K = 3.47) | 178 (MN1, K = 2.65) | 150 (MN2, K = 2.19) | 77 (MN2, K = 1.85) |
| 120 | no state at tt, -40 C | 132 (MP2, K = 9.51) | 162 (MP2, K = 7.37) | 173 (MN1, K = 5.6) | 160 (MN2, K = 3.89) | 117 (MN2, K = 3.02) | 17 (MN2, K = 2.41) |
| 160 | no state at tt, -40 C | 147 (MP2, K = 16.4) | 171 (MN1, K = 11.9) | 168 (MN2, K = 8.49) | 126 (MN2, K = 5.46) | 61 (MN2, K = 4.03) | -55 (MN2, K = 3.06) |
| 200 | no state at tt, -40 C | 162 (MP2, K = 26) | 162 (MN2, K = 17.8) | 135 (MN2, K = 12.1) | 82 (MN2, K = 7.39) | -3 (MN2, K = 5.23) | no state at fs, 85 C |
| 250 | no state at tt, -40 C | 143 (MN2, K = 42.4) | 119 (MN2, K = 27.6) | 90 (MN2, K = 17.9) | 5 (MN2, K = 10.3) | no state at tt, 85 C | no state at tt, 85 C |
| 300 | no state at sf, -40 C | 100 (MN2, K = 64) | 67 (MN2, K = 40.3) | 12 (MN2, K = 25.3) | no state at tt, 85 C | no state at tt, 85 C | no state at tt, 85 C |

5 of 37 swept designs with a state inside the tables miss 50 mV: 120 mV at 2000 nA, 160 mV at 2000 nA, 200 mV at 1000 nA, 250 mV at 500 nA, 300 mV at 200 nA. 12 cells have no state inside the current range of the tables at some corner, the first of which is named in the cell.

At the trial's areas and current, other units of the same gate area give:

| Pair unit (um) | Mirror unit (um) | R (kohm) | Least VDS - VDSAT |
|---|---|---|---|
| 5/4 | 10/4 | 118.9 | 172 mV (MN1 at sf, -40 C, simulated resistance) |
| 5/4 | 20/2 | 118.9 | 186 mV (MP2 at fs, 85 C, simulated resistance) |
| 10/2 | 10/4 | 84.7 | 99 mV (MP2 at fs, 85 C, simulated resistance) |
| 10/2 | 20/2 | 84.7 | 99 mV (MP2 at fs, 85 C, simulated resistance) |
| 20/1 | 10/4 | 76.2 | -8 mV (MP2 at fs, 85 C, simulated resistance) |
| 20/1 | 20/2 | 76.2 | -8 mV (MP2 at fs, 85 C, simulated resistance) |

The noise is the relative noise at 100 Hz of one NMOS mirror unit on NGn, which plays the part of the trial's PMOS copy of PG. One PMOS pair unit on PGp (undegenerated, at MP1's density) would instead give 4.35e-11 /Hz at tt, 27 C and 4.79e-11 /Hz at sf, -40 C. The pair (MP1, MP2 and R) carries 0.011 and 0.015 of the noise at these points, and the mirror (MN1, MN2, MN3 and the copy) 0.989 and 0.985. The trial's replica core gives 8.44e-12 /Hz at tt, 27 C and 1.13e-11 /Hz at sf, -40 C in the same model, with the thermal noise of R as 4kT/R. Every noise figure is taken with the simulated resistance. The tables are at |VDS| = 0.6 V, so the noise does not depend on the supply here.

| Group | PMOS pair, tt, 27 C (/Hz) | Share | PMOS pair, sf, -40 C (/Hz) | Share |
|---|---|---|---|---|
| MN2 | 3.25e-11 | 0.721 | 3.4e-11 | 0.705 |
| copy | 1.05e-11 | 0.233 | 1.21e-11 | 0.250 |
| MN1 | 1.56e-12 | 0.035 | 1.43e-12 | 0.030 |
| MP1 | 3.06e-13 | 0.007 | 4.27e-13 | 0.009 |
| MP2 | 1.01e-13 | 0.002 | 1.57e-13 | 0.003 |
| R | 1.09e-13 | 0.002 | 1.39e-13 | 0.003 |
| MN3 | 3.94e-16 | 8.7e-06 | 2.92e-16 | 6.1e-06 |
| MA' | 7.73e-17 | 1.7e-06 | 8.72e-17 | 1.8e-06 |
| total | 4.51e-11 | 1 | 4.82e-11 | 1 |

| Group | Second trial, tt, 27 C (/Hz) | Share | Second trial, sf, -40 C (/Hz) | Share |
|---|---|---|---|---|
| MP2 | 4.44e-12 | 0.526 | 6.38e-12 | 0.565 |
| copy | 1.8e-12 | 0.213 | 2.76e-12 | 0.244 |
| MN1 | 1.7e-12 | 0.201 | 1.58e-12 | 0.140 |
| MN2 | 2.14e-13 | 0.025 | 2.41e-13 | 0.021 |
| MP1 | 1.49e-13 | 0.018 | 1.91e-13 | 0.017 |
| R | 1.37e-13 | 0.016 | 1.37e-13 | 0.012 |
| MA | 1.26e-16 | 1.5e-05 | 1.27e-16 | 1.1e-05 |
| MP3 | 1.1e-17 | 1.3e-06 | 1.53e-17 | 1.4e-06 |
| total | 8.44e-12 | 1 | 1.13e-11 | 1 |

#### Verdict

The PMOS pair leaves room. At the trial's areas every device keeps at least 172 mV at 1.1 V and 4 of 6 unit choices hold. In the sweep the margin closes only where a large drop meets a dense MP2, set by MN2. It is therefore modelled like the replica core, as the variant pmos_pair of the block model, and checked against the chain in the trial sizings above. Its noise at the trial's areas is 4.82e-11 /Hz at worst (sf, -40 C), against 1.13e-11 /Hz for the trial, because the NMOS mirror, not the pair, now carries the noise. MN1 and MN2 keep 122 mV beyond the 50 mV at every point, which is the room that a degeneration of the NMOS mirror may take. Its effect on the noise was not computed here.

### Amplifier

The amplifier variant keeps the pair and the PMOS units of the second trial (MN1 4 and MN2 16 units of 5/4, MP1 : MP2 = 4 : 1 units of 10/4, R of 2 segments of res_xhigh_po_1p41 with l = 24 um). MN1 is the diode on NG, MN2 with R feeds xd, and an amplifier from xd and NG drives PG in place of MA and MP3, so that xd is held at NG. Its inputs then sit at the VGS of MN1, and PG must reach VDD less the VSG of a PMOS unit at 1.1 V, which ranges from 0.265 V (sf, -40 C) to 0.693 V (fs, 85 C). The core devices themselves keep at least 293 mV (MN2 at sf, 85 C, simulated resistance).

In the study deck the amplifier's tail carries the current of one MN1 unit, and each side has 4 input units of 5/4 and one load unit. The NMOS-input pair has a tail of 5/4 and loads of 10/4. The PMOS-input pair has a tail of 10/4, pfet inputs of 5/4 in an n-well on their common source (no body effect, its best case) and loads of 5/4. The folded cascode takes the NMOS pair into PMOS sources (at the tail current) and PMOS cascodes (at half of it) of 10/4, over an NMOS mirror of 5/4 that drives PG. Its fold nodes are placed 50 mV above the saturation of the sources, the best case for the inputs.

The sized NMOS-input pair keeps the circuit of the study deck (a tail with its gate on NG and its source on VSS, an input pair with its body on VSS, a PMOS mirror load with PG on the side of the input on NG) and sizes its own devices. Its tail current is read from the tail's own table at VGS = NG. The inputs run below the density of MN1 (current per W/L), and each e-fold lower takes about n UT off their VGS, which leaves the tail more room. The sweep takes one tail unit of 1/20, 1/10, 1/5, 2/4 or 5/4, input units of 5/4, 10/2, 10/1 or 20/1 with 1, 2, 4, 8 or 16 units a side, and one load unit of 10/4 a side. By W/L alone this puts the inputs 2 to 12800 times below the density of MN1. A design is outside the tables where any of its devices leaves its table at any point, and it is then not evaluated. 53 of the 100 designs are outside (52 by their inputs and 1 by their load), so the evaluated designs reach from 2 to 512 times below MN1 at tt, 27 C. The tail's own table departs from W/L most for 1/5, which carries 0.130 of an MN1 unit at tt, 27 C against 0.160 by W/L.

- NMOS-input pair: least -34 mV (tail at tt_rlow, 85 C, card resistance), misses the PG level at 42 of 42 points.
- PMOS-input pair: least -275 mV (tail at sf, -40 C, simulated resistance), misses the PG level at 41 of 42 points.
- Folded cascode: least -34 mV (tail at tt_rlow, 85 C, card resistance), misses the PG level at 42 of 42 points.
- NMOS-input pair, tail 1 x 1/5, inputs 1 x 20/1 a side: least 55 mV (tail at ff, -40 C, simulated resistance), reaches the PG level at every point.

Each figure below is at 1.1 V and is the worse of the simulated and the card resistance. The output range is where the output devices keep 50 mV. It is in parentheses where the tail or the inputs miss 50 mV, so that the form cannot reach it.

| Corner | Temp (C) | PG needed (V) | NMOS-input pair, tail (mV) | NMOS-input pair, inputs (mV) | NMOS-input pair, load (mV) | NMOS-input pair, output (V) | PMOS-input pair, tail (mV) | PMOS-input pair, inputs (mV) | PMOS-input pair, load (mV) | PMOS-input pair, output (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.395 to 0.409 | 1 | 331 | 560 | (0.163 to 0.959) | -180 | 563 | 457 | (0.107 to 1.023) |
| tt | 27 | 0.487 | -11 | 408 | 434 | (0.190 to 0.933) | -73 | 444 | 406 | (0.127 to 0.877) |
| tt | 85 | 0.543 to 0.564 | -28 | 448 | 325 | (0.220 to 0.899) | -33 | 339 | 362 | (0.151 to 0.746) |
| ss | -40 | 0.316 to 0.330 | 1 | 250 | 645 | (0.163 to 0.964) | -274 | 649 | 477 | (0.107 to 1.129) |
| ss | 27 | 0.409 | -11 | 328 | 520 | (0.191 to 0.939) | -167 | 530 | 426 | (0.127 to 0.983) |
| ss | 85 | 0.466 to 0.486 | -28 | 367 | 411 | (0.221 to 0.906) | -126 | 426 | 382 | (0.152 to 0.854) |
| ff | -40 | 0.472 to 0.487 | 1 | 411 | 474 | (0.163 to 0.953) | -86 | 477 | 437 | (0.107 to 0.917) |
| ff | 27 | 0.564 | -11 | 488 | 348 | (0.190 to 0.926) | 20 | 358 | 386 | (0.127 to 0.770) |
| ff | 85 | 0.619 to 0.641 | -27 | 527 | 239 | (0.220 to 0.892) | 60 | 253 | 342 | 0.151 to 0.639 |
| sf | -40 | 0.265 to 0.279 | 1 | 198 | 701 | (0.163 to 0.968) | -275 | 705 | 429 | (0.107 to 1.138) |
| sf | 27 | 0.359 | -11 | 277 | 576 | (0.190 to 0.943) | -166 | 586 | 378 | (0.127 to 0.991) |
| sf | 85 | 0.417 to 0.437 | -28 | 318 | 467 | (0.220 to 0.911) | -122 | 482 | 334 | (0.151 to 0.861) |
| fs | -40 | 0.526 to 0.542 | 1 | 467 | 412 | (0.163 to 0.948) | -83 | 415 | 484 | (0.107 to 0.903) |
| fs | 27 | 0.617 | -11 | 543 | 287 | (0.190 to 0.920) | 21 | 296 | 434 | (0.127 to 0.757) |
| fs | 85 | 0.670 to 0.693 | -28 | 581 | 177 | (0.221 to 0.885) | 57 | 191 | 390 | 0.152 to 0.626 |
| tt_rhigh | -40 | 0.407 to 0.421 | 3 | 344 | 555 | (0.160 to 0.965) | -155 | 557 | 452 | (0.104 to 1.010) |
| tt_rhigh | 27 | 0.503 | -8 | 426 | 429 | (0.185 to 0.940) | -41 | 436 | 401 | (0.123 to 0.860) |
| tt_rhigh | 85 | 0.562 to 0.583 | -23 | 469 | 319 | (0.214 to 0.908) | 5 | 331 | 357 | (0.146 to 0.728) |
| tt_rlow | -40 | 0.379 to 0.394 | -3 | 315 | 565 | (0.167 to 0.952) | -210 | 570 | 462 | (0.111 to 1.039) |
| tt_rlow | 27 | 0.466 | -16 | 386 | 441 | (0.196 to 0.923) | -114 | 453 | 411 | (0.132 to 0.897) |
| tt_rlow | 85 | 0.519 to 0.540 | -34 | 419 | 332 | (0.229 to 0.887) | -82 | 349 | 367 | (0.159 to 0.769) |

| Corner | Temp (C) | PG needed (V) | Folded cascode, least (mV) | Folded cascode, output (V) |
|---|---|---|---|---|
| tt | -40 | 0.395 to 0.409 | 1 (tail) | (0.107 to 0.788) |
| tt | 27 | 0.487 | -11 (tail) | (0.127 to 0.727) |
| tt | 85 | 0.543 to 0.564 | -28 (tail) | (0.151 to 0.649) |
| ss | -40 | 0.316 to 0.330 | 1 (tail) | (0.107 to 0.801) |
| ss | 27 | 0.409 | -11 (tail) | (0.127 to 0.741) |
| ss | 85 | 0.466 to 0.486 | -28 (tail) | (0.152 to 0.665) |
| ff | -40 | 0.472 to 0.487 | 1 (tail) | (0.107 to 0.774) |
| ff | 27 | 0.564 | -11 (tail) | (0.127 to 0.712) |
| ff | 85 | 0.619 to 0.641 | -27 (tail) | (0.151 to 0.632) |
| sf | -40 | 0.265 to 0.279 | 1 (tail) | (0.107 to 0.810) |
| sf | 27 | 0.359 | -11 (tail) | (0.127 to 0.751) |
| sf | 85 | 0.417 to 0.437 | -28 (tail) | (0.151 to 0.677) |
| fs | -40 | 0.526 to 0.542 | 1 (tail) | (0.107 to 0.761) |
| fs | 27 | 0.617 | -11 (tail) | (0.127 to 0.698) |
| fs | 85 | 0.670 to 0.693 | -28 (tail) | (0.152 to 0.615) |
| tt_rhigh | -40 | 0.407 to 0.421 | 3 (tail) | (0.104 to 0.802) |
| tt_rhigh | 27 | 0.503 | -8 (tail) | (0.123 to 0.745) |
| tt_rhigh | 85 | 0.562 to 0.583 | -23 (tail) | (0.146 to 0.671) |
| tt_rlow | -40 | 0.379 to 0.394 | -3 (tail) | (0.111 to 0.771) |
| tt_rlow | 27 | 0.466 | -16 (tail) | (0.132 to 0.704) |
| tt_rlow | 85 | 0.519 to 0.540 | -34 (tail) | (0.159 to 0.620) |

The sweep gives each design's tail current against an MN1 unit and the inputs' density below that of MN1, both at tt, 27 C, the least VDS - VDSAT over every point and the device that sets it, and the output range at the point where it leaves PG the least room. The gate area counts the tail, both input sides and both load units.

| Tail (um) | Inputs (um) | Units a side | Tail / MN1 unit | Inputs below MN1 | Least (mV) | Output (V) | PG needed (V) | Gate area (um2) | Fits |
|---|---|---|---|---|---|---|---|---|---|
| 1/20 | 5/4 | 1 | 0.038 | 53 | outside the tables (load at tt_rhigh, -40 C) | - | - | 140 | no |
| 1/20 | 5/4 | 2 | 0.038 | 106 | outside the tables (inputs at tt, -40 C) | - | - | 180 | no |
| 1/20 | 5/4 | 4 | 0.038 | 211 | outside the tables (inputs at tt, -40 C) | - | - | 260 | no |
| 1/20 | 5/4 | 8 | 0.038 | 423 | outside the tables (inputs at tt, -40 C) | - | - | 420 | no |
| 1/20 | 5/4 | 16 | 0.038 | 846 | outside the tables (inputs at tt, -40 C) | - | - | 740 | no |
| 1/20 | 10/2 | 1 | 0.038 | 211 | outside the tables (inputs at tt_rhigh, -40 C) | - | - | 140 | no |
| 1/20 | 10/2 | 2 | 0.038 | 423 | outside the tables (inputs at tt, -40 C) | - | - | 180 | no |
| 1/20 | 10/2 | 4 | 0.038 | 846 | outside the tables (inputs at tt, -40 C) | - | - | 260 | no |
| 1/20 | 10/2 | 8 | 0.038 | 1691 | outside the tables (inputs at tt, -40 C) | - | - | 420 | no |
| 1/20 | 10/2 | 16 | 0.038 | 3383 | outside the tables (inputs at tt, -40 C) | - | - | 740 | no |
| 1/20 | 10/1 | 1 | 0.038 | 423 | outside the tables (inputs at tt_rhigh, -40 C) | - | - | 120 | no |
| 1/20 | 10/1 | 2 | 0.038 | 846 | outside the tables (inputs at tt, -40 C) | - | - | 140 | no |
| 1/20 | 10/1 | 4 | 0.038 | 1691 | outside the tables (inputs at tt, -40 C) | - | - | 180 | no |
| 1/20 | 10/1 | 8 | 0.038 | 3383 | outside the tables (inputs at tt, -40 C) | - | - | 260 | no |
| 1/20 | 10/1 | 16 | 0.038 | 6766 | outside the tables (inputs at tt, -40 C) | - | - | 420 | no |
| 1/20 | 20/1 | 1 | 0.038 | 846 | outside the tables (inputs at tt_rhigh, -40 C) | - | - | 140 | no |
| 1/20 | 20/1 | 2 | 0.038 | 1691 | outside the tables (inputs at tt, -40 C) | - | - | 180 | no |
| 1/20 | 20/1 | 4 | 0.038 | 3383 | outside the tables (inputs at tt, -40 C) | - | - | 260 | no |
| 1/20 | 20/1 | 8 | 0.038 | 6766 | outside the tables (inputs at tt, -40 C) | - | - | 420 | no |
| 1/20 | 20/1 | 16 | 0.038 | 13531 | outside the tables (inputs at tt, -40 C) | - | - | 740 | no |
| 1/10 | 5/4 | 1 | 0.072 | 28 | 18 (tail at tt_rlow, 85 C) | 0.191 to 1.013 (sf, -40 C) | 0.265 | 130 | no |
| 1/10 | 5/4 | 2 | 0.072 | 55 | 44 (tail at tt_rlow, 85 C) | 0.208 to 1.013 (sf, -40 C) | 0.265 | 170 | no |
| 1/10 | 5/4 | 4 | 0.072 | 111 | outside the tables (inputs at tt, -40 C) | - | - | 250 | no |
| 1/10 | 5/4 | 8 | 0.072 | 222 | outside the tables (inputs at tt, -40 C) | - | - | 410 | no |
| 1/10 | 5/4 | 16 | 0.072 | 444 | outside the tables (inputs at tt, -40 C) | - | - | 730 | no |
| 1/10 | 10/2 | 1 | 0.072 | 111 | 54 (tail at tt_rlow, 85 C) | 0.212 to 1.013 (sf, -40 C) | 0.265 | 130 | yes |
| 1/10 | 10/2 | 2 | 0.072 | 222 | outside the tables (inputs at ss, -40 C) | - | - | 170 | no |
| 1/10 | 10/2 | 4 | 0.072 | 444 | outside the tables (inputs at tt, -40 C) | - | - | 250 | no |
| 1/10 | 10/2 | 8 | 0.072 | 887 | outside the tables (inputs at tt, -40 C) | - | - | 410 | no |
| 1/10 | 10/2 | 16 | 0.072 | 1775 | outside the tables (inputs at tt, -40 C) | - | - | 730 | no |
| 1/10 | 10/1 | 1 | 0.072 | 222 | 48 (tail at tt_rlow, -40 C) | 0.207 to 1.013 (sf, -40 C) | 0.265 | 110 | no |
| 1/10 | 10/1 | 2 | 0.072 | 444 | outside the tables (inputs at ss, -40 C) | - | - | 130 | no |
| 1/10 | 10/1 | 4 | 0.072 | 887 | outside the tables (inputs at tt, -40 C) | - | - | 170 | no |
| 1/10 | 10/1 | 8 | 0.072 | 1775 | outside the tables (inputs at tt, -40 C) | - | - | 250 | no |
| 1/10 | 10/1 | 16 | 0.072 | 3550 | outside the tables (inputs at tt, -40 C) | - | - | 410 | no |
| 1/10 | 20/1 | 1 | 0.072 | 444 | 64 (tail at tt_rlow, -40 C) | 0.223 to 1.013 (sf, -40 C) | 0.265 | 130 | yes |
| 1/10 | 20/1 | 2 | 0.072 | 887 | outside the tables (inputs at ss, -40 C) | - | - | 170 | no |
| 1/10 | 20/1 | 4 | 0.072 | 1775 | outside the tables (inputs at tt, -40 C) | - | - | 250 | no |
| 1/10 | 20/1 | 8 | 0.072 | 3550 | outside the tables (inputs at tt, -40 C) | - | - | 410 | no |
| 1/10 | 20/1 | 16 | 0.072 | 7099 | outside the tables (inputs at tt, -40 C) | - | - | 730 | no |
| 1/5 | 5/4 | 1 | 0.130 | 15 | -0 (tail at tt_rlow, 85 C) | 0.177 to 1.008 (sf, -40 C) | 0.265 | 125 | no |
| 1/5 | 5/4 | 2 | 0.130 | 31 | 26 (tail at tt_rlow, 85 C) | 0.194 to 1.008 (sf, -40 C) | 0.265 | 165 | no |
| 1/5 | 5/4 | 4 | 0.130 | 61 | 51 (tail at tt_rlow, 85 C) | 0.211 to 1.008 (sf, -40 C) | 0.265 | 245 | yes |
| 1/5 | 5/4 | 8 | 0.130 | 123 | outside the tables (inputs at tt, -40 C) | - | - | 405 | no |
| 1/5 | 5/4 | 16 | 0.130 | 245 | outside the tables (inputs at tt, -40 C) | - | - | 725 | no |
| 1/5 | 10/2 | 1 | 0.130 | 61 | 37 (tail at tt_rlow, 85 C) | 0.198 to 1.008 (sf, -40 C) | 0.265 | 125 | no |
| 1/5 | 10/2 | 2 | 0.130 | 123 | 61 (tail at tt_rlow, 85 C) | 0.214 to 1.008 (sf, -40 C) | 0.265 | 165 | yes |
| 1/5 | 10/2 | 4 | 0.130 | 245 | outside the tables (inputs at tt, -40 C) | - | - | 245 | no |
| 1/5 | 10/2 | 8 | 0.130 | 491 | outside the tables (inputs at tt, -40 C) | - | - | 405 | no |
| 1/5 | 10/2 | 16 | 0.130 | 982 | outside the tables (inputs at tt, -40 C) | - | - | 725 | no |
| 1/5 | 10/1 | 1 | 0.130 | 123 | 38 (tail at tt_rlow, -40 C) | 0.193 to 1.008 (sf, -40 C) | 0.265 | 105 | no |
| 1/5 | 10/1 | 2 | 0.130 | 245 | 55 (tail at tt_rlow, -40 C) | 0.210 to 1.008 (sf, -40 C) | 0.265 | 125 | yes |
| 1/5 | 10/1 | 4 | 0.130 | 491 | outside the tables (inputs at tt, -40 C) | - | - | 165 | no |
| 1/5 | 10/1 | 8 | 0.130 | 982 | outside the tables (inputs at tt, -40 C) | - | - | 245 | no |
| 1/5 | 10/1 | 16 | 0.130 | 1964 | outside the tables (inputs at tt, -40 C) | - | - | 405 | no |
| 1/5 | 20/1 | 1 | 0.130 | 245 | 55 (tail at ff, -40 C) | 0.210 to 1.008 (sf, -40 C) | 0.265 | 125 | yes |
| 1/5 | 20/1 | 2 | 0.130 | 491 | 71 (tail at ff, -40 C) | 0.225 to 1.008 (sf, -40 C) | 0.265 | 165 | yes |
| 1/5 | 20/1 | 4 | 0.130 | 982 | outside the tables (inputs at tt, -40 C) | - | - | 245 | no |
| 1/5 | 20/1 | 8 | 0.130 | 1964 | outside the tables (inputs at tt, -40 C) | - | - | 405 | no |
| 1/5 | 20/1 | 16 | 0.130 | 3928 | outside the tables (inputs at tt, -40 C) | - | - | 725 | no |
| 2/4 | 5/4 | 1 | 0.349 | 6 | -45 (tail at tt_rlow, 85 C) | 0.155 to 0.994 (sf, -40 C) | 0.265 | 128 | no |
| 2/4 | 5/4 | 2 | 0.349 | 11 | -15 (tail at tt_rlow, 85 C) | 0.171 to 0.994 (sf, -40 C) | 0.265 | 168 | no |
| 2/4 | 5/4 | 4 | 0.349 | 23 | 12 (tail at tt_rlow, 85 C) | 0.188 to 0.994 (sf, -40 C) | 0.265 | 248 | no |
| 2/4 | 5/4 | 8 | 0.349 | 46 | 37 (tail at tt_rlow, 85 C) | 0.205 to 0.994 (sf, -40 C) | 0.265 | 408 | no |
| 2/4 | 5/4 | 16 | 0.349 | 92 | outside the tables (inputs at tt, -40 C) | - | - | 728 | no |
| 2/4 | 10/2 | 1 | 0.349 | 23 | -3 (tail at tt_rlow, 85 C) | 0.175 to 0.994 (sf, -40 C) | 0.265 | 128 | no |
| 2/4 | 10/2 | 2 | 0.349 | 46 | 23 (tail at tt_rlow, 85 C) | 0.192 to 0.994 (sf, -40 C) | 0.265 | 168 | no |
| 2/4 | 10/2 | 4 | 0.349 | 92 | 48 (tail at tt_rlow, 85 C) | 0.209 to 0.994 (sf, -40 C) | 0.265 | 248 | no |
| 2/4 | 10/2 | 8 | 0.349 | 184 | outside the tables (inputs at tt_rhigh, -40 C) | - | - | 408 | no |
| 2/4 | 10/2 | 16 | 0.349 | 367 | outside the tables (inputs at tt, -40 C) | - | - | 728 | no |
| 2/4 | 10/1 | 1 | 0.349 | 46 | -1 (tail at tt_rlow, 85 C) | 0.171 to 0.994 (sf, -40 C) | 0.265 | 108 | no |
| 2/4 | 10/1 | 2 | 0.349 | 92 | 25 (tail at tt_rlow, 85 C) | 0.188 to 0.994 (sf, -40 C) | 0.265 | 128 | no |
| 2/4 | 10/1 | 4 | 0.349 | 184 | 48 (tail at tt_rlow, -40 C) | 0.204 to 0.994 (sf, -40 C) | 0.265 | 168 | no |
| 2/4 | 10/1 | 8 | 0.349 | 367 | outside the tables (inputs at tt_rhigh, -40 C) | - | - | 248 | no |
| 2/4 | 10/1 | 16 | 0.349 | 734 | outside the tables (inputs at tt, -40 C) | - | - | 408 | no |
| 2/4 | 20/1 | 1 | 0.349 | 92 | 25 (tail at tt_rlow, 85 C) | 0.187 to 0.994 (sf, -40 C) | 0.265 | 128 | no |
| 2/4 | 20/1 | 2 | 0.349 | 184 | 48 (tail at tt_rlow, -40 C) | 0.204 to 0.994 (sf, -40 C) | 0.265 | 168 | no |
| 2/4 | 20/1 | 4 | 0.349 | 367 | 64 (tail at tt_rlow, -40 C) | 0.220 to 0.994 (sf, -40 C) | 0.265 | 248 | yes |
| 2/4 | 20/1 | 8 | 0.349 | 734 | outside the tables (inputs at tt_rhigh, -40 C) | - | - | 408 | no |
| 2/4 | 20/1 | 16 | 0.349 | 1469 | outside the tables (inputs at tt, -40 C) | - | - | 728 | no |
| 5/4 | 5/4 | 1 | 1.000 | 2 | -100 (tail at tt_rlow, 85 C) | 0.135 to 0.968 (sf, -40 C) | 0.265 | 140 | no |
| 5/4 | 5/4 | 2 | 1.000 | 4 | -65 (tail at tt_rlow, 85 C) | 0.148 to 0.968 (sf, -40 C) | 0.265 | 180 | no |
| 5/4 | 5/4 | 4 | 1.000 | 8 | -34 (tail at tt_rlow, 85 C) | 0.163 to 0.968 (sf, -40 C) | 0.265 | 260 | no |
| 5/4 | 5/4 | 8 | 1.000 | 16 | -6 (tail at tt_rlow, 85 C) | 0.180 to 0.968 (sf, -40 C) | 0.265 | 420 | no |
| 5/4 | 5/4 | 16 | 1.000 | 32 | 20 (tail at tt_rlow, 85 C) | 0.197 to 0.968 (sf, -40 C) | 0.265 | 740 | no |
| 5/4 | 10/2 | 1 | 1.000 | 8 | -49 (tail at tt_rlow, 85 C) | 0.150 to 0.968 (sf, -40 C) | 0.265 | 140 | no |
| 5/4 | 10/2 | 2 | 1.000 | 16 | -21 (tail at tt_rlow, 85 C) | 0.166 to 0.968 (sf, -40 C) | 0.265 | 180 | no |
| 5/4 | 10/2 | 4 | 1.000 | 32 | 6 (tail at tt_rlow, 85 C) | 0.184 to 0.968 (sf, -40 C) | 0.265 | 260 | no |
| 5/4 | 10/2 | 8 | 1.000 | 64 | 31 (tail at tt_rlow, 85 C) | 0.200 to 0.968 (sf, -40 C) | 0.265 | 420 | no |
| 5/4 | 10/2 | 16 | 1.000 | 128 | 55 (tail at tt_rlow, 85 C) | 0.217 to 0.968 (sf, -40 C) | 0.265 | 740 | yes |
| 5/4 | 10/1 | 1 | 1.000 | 16 | -46 (tail at tt_rlow, 85 C) | 0.145 to 0.968 (sf, -40 C) | 0.265 | 120 | no |
| 5/4 | 10/1 | 2 | 1.000 | 32 | -19 (tail at tt_rlow, 85 C) | 0.162 to 0.968 (sf, -40 C) | 0.265 | 140 | no |
| 5/4 | 10/1 | 4 | 1.000 | 64 | 8 (tail at tt_rlow, 85 C) | 0.179 to 0.968 (sf, -40 C) | 0.265 | 180 | no |
| 5/4 | 10/1 | 8 | 1.000 | 128 | 33 (tail at tt_rlow, 85 C) | 0.196 to 0.968 (sf, -40 C) | 0.265 | 260 | no |
| 5/4 | 10/1 | 16 | 1.000 | 256 | 53 (tail at fs, -40 C) | 0.212 to 0.968 (sf, -40 C) | 0.265 | 420 | yes |
| 5/4 | 20/1 | 1 | 1.000 | 32 | -18 (tail at tt_rlow, 85 C) | 0.162 to 0.968 (sf, -40 C) | 0.265 | 140 | no |
| 5/4 | 20/1 | 2 | 1.000 | 64 | 8 (tail at tt_rlow, 85 C) | 0.179 to 0.968 (sf, -40 C) | 0.265 | 180 | no |
| 5/4 | 20/1 | 4 | 1.000 | 128 | 33 (tail at tt_rlow, 85 C) | 0.196 to 0.968 (sf, -40 C) | 0.265 | 260 | no |
| 5/4 | 20/1 | 8 | 1.000 | 256 | 54 (tail at fs, -40 C) | 0.212 to 0.968 (sf, -40 C) | 0.265 | 420 | yes |
| 5/4 | 20/1 | 16 | 1.000 | 512 | 70 (tail at fs, -40 C) | 0.228 to 0.968 (sf, -40 C) | 0.265 | 740 | yes |

12 of the 47 evaluated designs fit. The smallest design that fits (tail 1 x 1/5, inputs 1 x 20/1 a side, load 1 x 10/4 a side, 125 um2) gives at each corner and temperature:

| Corner | Temp (C) | PG needed (V) | MN1 unit (nA) | Tail (nA) | Inputs below MN1 | Tail (mV) | Inputs (mV) | Load (mV) | Output (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.395 to 0.409 | 1109 to 1339 | 146 to 176 | 242 to 243 | 56 | 396 | 495 | 0.208 to 1.005 |
| tt | 27 | 0.487 | 1582 | 206 | 245 | 64 | 484 | 360 | 0.248 to 0.992 |
| tt | 85 | 0.543 to 0.564 | 1797 to 2147 | 233 to 281 | 245 to 247 | 69 | 534 | 245 | 0.290 to 0.977 |
| ss | -40 | 0.316 to 0.330 | 1111 to 1342 | 135 to 163 | 263 to 264 | 58 | 316 | 576 | 0.209 to 1.008 |
| ss | 27 | 0.409 | 1587 | 192 | 265 | 67 | 404 | 442 | 0.250 to 0.996 |
| ss | 85 | 0.466 to 0.486 | 1804 to 2156 | 217 to 263 | 262 to 266 | 71 | 453 | 328 | 0.292 to 0.981 |
| ff | -40 | 0.472 to 0.487 | 1106 to 1336 | 158 to 190 | 224 | 55 | 475 | 413 | 0.208 to 1.002 |
| ff | 27 | 0.564 | 1577 | 221 | 229 | 62 | 564 | 278 | 0.247 to 0.989 |
| ff | 85 | 0.619 to 0.641 | 1789 to 2138 | 248 to 299 | 229 to 230 | 66 | 614 | 163 | 0.289 to 0.973 |
| sf | -40 | 0.265 to 0.279 | 1109 to 1339 | 155 to 186 | 230 | 56 | 256 | 636 | 0.210 to 1.008 |
| sf | 27 | 0.359 | 1582 | 215 | 235 | 64 | 344 | 502 | 0.249 to 0.995 |
| sf | 85 | 0.417 to 0.437 | 1795 to 2145 | 241 to 290 | 236 to 238 | 68 | 394 | 387 | 0.291 to 0.981 |
| fs | -40 | 0.526 to 0.542 | 1108 to 1338 | 138 to 167 | 256 | 57 | 541 | 347 | 0.207 to 1.002 |
| fs | 27 | 0.617 | 1582 | 198 | 256 | 65 | 629 | 213 | 0.247 to 0.989 |
| fs | 85 | 0.670 to 0.693 | 1798 to 2149 | 224 to 271 | 253 to 257 | 69 | 678 | 98 | 0.289 to 0.973 |
| tt_rhigh | -40 | 0.407 to 0.421 | 935 to 1139 | 123 to 151 | 242 to 243 | 58 | 406 | 488 | 0.205 to 1.007 |
| tt_rhigh | 27 | 0.503 | 1338 | 173 | 247 | 67 | 497 | 353 | 0.245 to 0.995 |
| tt_rhigh | 85 | 0.562 to 0.583 | 1516 to 1829 | 195 to 237 | 247 to 249 | 72 | 549 | 238 | 0.286 to 0.981 |
| tt_rlow | -40 | 0.379 to 0.394 | 1350 to 1618 | 178 to 213 | 243 | 55 | 383 | 502 | 0.212 to 1.003 |
| tt_rlow | 27 | 0.466 | 1931 | 254 | 243 | 61 | 467 | 368 | 0.253 to 0.989 |
| tt_rlow | 85 | 0.519 to 0.540 | 2196 to 2612 | 287 to 347 | 241 to 245 | 64 | 514 | 254 | 0.297 to 0.972 |

The noise of the study deck's input pair is taken as an ideal transconductor from xd and NG into PG, two devices of opposite gm in the small-signal circuit, with the gm of one side of the pair and its output conductance, and with the drain current noise of both input sides injected into PG. The load's noise enters at the same place. The sized pair is drawn device by device instead, with xd on the input of the diode side of the load, so that its tail's noise is included. Drawn the same way, the study deck's pair gives input pair and load figures within 0.035 % of the transconductor's. The core devices, R (4kT/R) and one PMOS copy of PG give the rest, with the simulated resistance.

| Group | Sized inputs, tt, 27 C (/Hz) | Share | Sized inputs, sf, -40 C (/Hz) | Share |
|---|---|---|---|---|
| MP2 | 4.44e-12 | 0.528 | 6.38e-12 | 0.567 |
| copy | 1.8e-12 | 0.214 | 2.76e-12 | 0.245 |
| MN1 | 1.67e-12 | 0.199 | 1.56e-12 | 0.138 |
| MN2 | 2.14e-13 | 0.025 | 2.41e-13 | 0.021 |
| MP1 | 1.47e-13 | 0.017 | 1.87e-13 | 0.017 |
| R | 1.37e-13 | 0.016 | 1.37e-13 | 0.012 |
| amplifier input pair | 9.83e-16 | 0.00012 | 1.11e-15 | 9.9e-05 |
| amplifier load | 3.95e-16 | 4.7e-05 | 5.04e-16 | 4.5e-05 |
| amplifier tail | 1.13e-18 | 1.3e-07 | 1.36e-18 | 1.2e-07 |
| total | 8.41e-12 | 1 | 1.13e-11 | 1 |

The input noise voltage reaches OUT0 through xd, the drain of MN2 and MP2. Their output conductances (that of MN2 degenerated by R) are given for comparison with the gain that the small-signal circuit solves.

| Inputs | Point | Input noise voltage (V2/Hz) | Gain to OUT0 (A/V) | gds of MN2, degenerated (S) | gds of MP2 (S) | Input pair (/Hz) | Total (/Hz) |
|---|---|---|---|---|---|---|---|
| study deck, nfet | tt, 27 C | 2.19e-14 | 2.09e-07 | 6.88e-08 | 6.41e-08 | 3.81e-16 | 8.4e-12 |
| study deck, nfet | sf, -40 C | 1.9e-14 | 2.2e-07 | 7.55e-08 | 6.9e-08 | 5.12e-16 | 1.13e-11 |
| study deck, pfet | tt, 27 C | 2.04e-14 | 2.09e-07 | 6.88e-08 | 6.41e-08 | 3.56e-16 | 8.41e-12 |
| study deck, pfet | sf, -40 C | 1.8e-14 | 2.2e-07 | 7.55e-08 | 6.9e-08 | 4.86e-16 | 1.13e-11 |
| sized, 20/1 | tt, 27 C | 5.65e-14 | 2.09e-07 | 6.88e-08 | 6.41e-08 | 9.83e-16 | 8.41e-12 |
| sized, 20/1 | sf, -40 C | 4.12e-14 | 2.2e-07 | 7.55e-08 | 6.9e-08 | 1.11e-15 | 1.13e-11 |

#### Verdict

Neither plain pair of the study deck drives PG to the level the core needs with 50 mV on every device, because the tail has no room at the inputs' level (the NMOS tail misses 50 mV at 42 and the PMOS tail at 38 of 42 points). The folded cascode at the study deck's density keeps the NMOS tail's problem. Sized on its own, the NMOS-input pair fits in 12 of the 47 evaluated designs. The smallest has a tail of one unit of nfet_01v8_lvt 1/5 um on NG, one input unit of nfet_01v8_lvt 20/1 um a side and one load unit of pfet_01v8_lvt 10/4 um a side (tail 1 x 1/5, inputs 2 x 10/1 a side, which keeps 55 mV, takes the same area), 125 um2 of gate of which the loads take 80. It keeps at least 55 mV (tail at ff, -40 C) and its output reaches from 0.210 V to 1.008 V where PG must sit at 0.265 V (sf, -40 C), its closest point. The variant therefore leaves room with this design, so it is modelled like the replica core, as the variant amplifier of the block model, and checked against the chain in the trial sizings above.

With that design the input pair carries at most 0.00012 and the tail 1.3e-07 of the noise, because the input noise voltage only moves xd and the tail's noise is common to both inputs, and the core with the amplifier gives 1.13e-11 /Hz at worst (sf, -40 C). The input offset, the tail's current at its own VDS (the tables are at 0.6 V) and the phase margin were not checked.

The noise row therefore stays open in `signoff/pending`.

# Optimiser

Made by `python scripts/optimiser_report.py` at commit 0aa58cc97660.

`fukrel size` looks for the least area of fukrel_iref that meets every limit of the specification with the margins below, or, with `--objective noise --area-cap A`, for the least noise of OUT0 inside an area. It runs SciPy's differential evolution from a fixed seed for a fixed number of generations over rounded integer variables (unit choices and counts) and continuous ones (the resistor segment lengths on a 0.05 um grid, and the drop across the mirror's degeneration on a 5 mV grid), then steps each integer variable by one around the best point while that helps. The result is the best point that the search found, not a proven optimum. Each generation prints its best area, its noise and its worst constraint with the margin.

## Variables

| Group | Variables |
|---|---|
| Core | unit W and L of the pair, MA's own unit, the PMOS unit (L at least 0.35 um), the counts of every core group, so MP1 to MP2 in either ratio, R's segments and segment length, the compensation devices |
| Amplifier core | its input, tail and load units and counts in place of MA and MP3 |
| PMOS pair | MA's PMOS unit, and MN1 to MN3 of the NMOS mirror |
| Trim DAC | DAC unit, series unit, base B and the design code |
| Output mirror | mirror unit, MNX count, the width of res_xhigh_po (1.41, 2.85 or 5.73 um), segment length and the drop across MNX's resistor, from which its segments follow at tt, 27 C; MNO0 is sized for 10 uA there at the design code, with the same drop |

## Constraints

Every constraint is taken at every corner of the specification, at -40, 27 and 85 C, with the resistance that ngspice simulates and with the card's temperature coefficients. Each corner's trim code is found at 27 C and 1.2 V and held at every other temperature and supply.

| Constraint | Limit in the search |
|---|---|
| noise of OUT0 at 100 Hz, with the thermal noise of every resistor | 7.94e-13 /Hz, 1 dB under the limit |
| leg ratio sigma | 0.8 % |
| trim codes left at each end, nominal and at 3 sigma of OUT0 | at least 2 |
| worst step between neighbouring codes with 3 sigma of the switched units | 1 % |
| line sensitivity | 2.5 %/V |
| VDS - VDSAT of every group at 1.1 V, MNO0 with its output at 0.4 V | 50 mV |
| start-up device's leakage over the core branch at 85 C, 1.3 V | 0.001 |
| phase margin of the core loop with the DAC on PG, less 5 degrees | 45 degrees |
| extracted instances | 500 |
| area of the geometry model (noise objective only) | the cap |

The TC and the quiescent current are stretch rows and are reported, not constrained.

The recorded runs narrow three variables with `--bound`: the DAC unit to 2/8, 1/16, 5/4 and 2/16 um, the base to 110 to 130 units and the design code to 16 to 30. A trim that covers every corner at three sigma with two spare codes at each end wants a base near 112, and at such a base the worst step at three sigma (code 7 to 8) wants a unit sigma of about 1.5 %, which the tables give only for DAC units of 16 um2 and more at the DAC's current. Without these bounds, runs of 60 generations did not get past the trim and carry stage.

The area is the geometry model's footprint of every device with its dummies, every resistor segment and dummy, and a ring round each block. It came within 2 % of the first core's layout and of fukrel_geometry. The layout of the chosen core draws 5.2 % above it, and `tests/test_area.py` holds the laid-out cells within 10 %. The instance count takes every finger, dummy and resistor segment, the inverters of the trim, and the DAC base drawn as devices of up to 20 um of width.

The phase margin is the model's loop gain broken at the gates of PG (of NG in the PMOS pair), with the gate capacitance of every broken device kept as a load, the DAC's gates on PG, the compensation devices as 6.3 fF/um2 and 100 fF of wiring a net. Against the core study's double injection it read 2.5 degrees high on fukrel_core and 13.3 degrees high on the earlier noise-capped sizing, so the search takes it 5 degrees lower (`tests/test_optimise.py`).

The start-up device's leakage is simulated once per process at 85 C and 1.3 V against its source voltage, and read at the model's voltage of xd.

A point is scored in three stages (area and instances, then the trim and the carry, then every other figure at every corner), and stops after the first stage that it misses. A point that passes more stages ranks ahead, and within a stage each missed constraint adds the logarithm of one plus its shortfall in the row's own scale. A core PMOS out of saturation at 1.1 V counts as a headroom miss by its margin. A point that the model cannot evaluate (no intended state, a missing table, a failed solve or a loop with positive feedback at DC) ranks behind every other and is counted by cause.

## Three attempts

Each attempt ran the search for the least area that meets the noise with its margin and for the least noise inside 20000 um2, and every figure below is the block model's at the commit of this record. Runs whose commit is marked with uncommitted changes ran in a tree whose only changes were the sizing files that other runs in the same tree had just written. The runs at commit 64d09986a354 took the headroom of a state with a core PMOS in triode as the first such point only, which later commits no longer do, so their sizings can read worse here than in their own run.

### The replica core with every freedom of the block model

**Least area.** No point found meets every constraint with the noise at its margin. The point of least penalty has 50763 um2 and 7.88e-13 /Hz at sf, -40 C, card resistance. It is in `sizing/attempts/replica_area.toml`, written by `fukrel size --base sizing/fukrel_core.toml --objective area --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/replica_area.toml` at commit d8ab27f0630a with uncommitted changes, seed 7, 120 generations and 28396 evaluations in 923 s on this machine. Points dropped: 10845 with no intended state, 0 for a missing table and 5468 for a failed solve. Binding (margin under 0.1 of the row's own scale): instances, carry_step_pct, noise_100hz, phase_margin_deg.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| phase margin less the model's error (degrees) | 29.15 | 45 | -15.85 degrees | fs, -40 C, card resistance |
| worst step with 3 sigma (%) | 0.9909 | 1 | +0.009079 % | code 15 to 16, 3 sigma |
| noise of OUT0 at 100 Hz (/Hz) | 7.88e-13 | 7.94e-13 | +0.04 dB | sf, -40 C, card resistance |
| extracted instances | 456 | 500 | +44 | fingers, dummies and segments |
| codes left at the nearer end of the trim | 3 | 2 | +1 codes | tt_rlow, 27 C, 1.2 V, simulated resistance, +3 sigma |
| leg ratio sigma (%) | 0.3822 | 0.8 | +0.4178 % | tt_rlow, -40 C, card resistance |
| line sensitivity (%/V) | 0.5804 | 2.5 | +1.92 %/V | ss, -40 C, card resistance (-0.58 %/V) |
| least VDS - VDSAT of the core at 1.1 V (mV) | 125.7 | 50 | +75.72 mV | MA at sf, -40 C, simulated resistance, 1.1 V |
| least VDS - VDSAT at 1.1 V (mV) | 148.2 | 50 | +98.25 mV | MNO0 at tt_rhigh, 85 C, simulated resistance, 1.1 V |
| start-up current over the core current | 3.01e-07 | 0.001 | +3.52 decades | tt_rhigh, 85 C, 1.3 V, simulated resistance |
| TC, stretch row (ppm/C) | 4512 | 1.5e+03 (reported only) | -3012 ppm/C | sf, card resistance (stretch row) |
| area of the geometry model (um2) | 5.076e+04 | 2e+04 (reported only) | -3.076e+04 um2 | geometry model |
| quiescent current, stretch row (uA) | 39.44 | 25 (reported only) | -14.44 uA | tt_rlow, 85 C, card resistance (stretch row) |

Shares of the noise at sf, -40 C, card resistance:

| Group | Share |
|---|---|
| MN1 | 0.449 |
| MP2 | 0.214 |
| DAC | 0.089 |
| R | 0.063 |
| MNX | 0.049 |
| MN2 | 0.046 |
| MNO0 | 0.033 |
| MP1 | 0.029 |
| RX | 0.016 |
| RO | 0.011 |

**Least noise inside the area.** No point found inside 20000 um2 meets every other constraint. The point of least penalty has 19912 um2 and 4.47e-12 /Hz at sf, -40 C, card resistance. It is in `sizing/attempts/replica_noise_seed47.toml`, written by `fukrel size --base sizing/fukrel_core.toml --objective noise --area-cap 20000 --generations 120 --population 10 --seed 47 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/replica_noise_seed47.toml` at commit d8ab27f0630a with uncommitted changes, seed 47, 120 generations and 26187 evaluations in 866 s on this machine. Points dropped: 9515 with no intended state, 0 for a missing table and 8442 for a failed solve. Binding (margin under 0.1 of the row's own scale): area_um2, trim_room, carry_step_pct, leg_ratio_sigma_pct, phase_margin_deg, core_headroom_mv, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| least VDS - VDSAT at 1.1 V (mV) | -52.36 | 50 | -102.4 mV | DAC at fs, 85 C, card resistance, 1.1 V |
| least VDS - VDSAT of the core at 1.1 V (mV) | 15.16 | 50 | -34.84 mV | MA at sf, 85 C, card resistance, 1.1 V |
| phase margin less the model's error (degrees) | 23.98 | 45 | -21.02 degrees | fs, -40 C, card resistance |
| codes left at the nearer end of the trim | 2 | 2 | +0 codes | tt_rlow, 27 C, 1.2 V, simulated resistance, +3 sigma |
| area of the geometry model (um2) | 1.991e+04 | 2e+04 | +87.5 um2 | geometry model |
| worst step with 3 sigma (%) | 0.972 | 1 | +0.02798 % | code 7 to 8, 3 sigma |
| leg ratio sigma (%) | 0.7223 | 0.8 | +0.07766 % | tt_rlow, -40 C, card resistance |
| extracted instances | 409 | 500 | +91 | fingers, dummies and segments |
| line sensitivity (%/V) | 0.3348 | 2.5 | +2.165 %/V | ss, 85 C, card resistance (-0.335 %/V) |
| start-up current over the core current | 4.34e-07 | 0.001 | +3.36 decades | tt_rhigh, 85 C, 1.3 V, simulated resistance |
| noise of OUT0 at 100 Hz (/Hz) | 4.47e-12 | 7.94e-13 (reported only) | -7.51 dB | sf, -40 C, card resistance |
| TC, stretch row (ppm/C) | 5225 | 1.5e+03 (reported only) | -3725 ppm/C | sf, card resistance (stretch row) |
| quiescent current, stretch row (uA) | 40.8 | 25 (reported only) | -15.8 uA | tt_rlow, 85 C, card resistance (stretch row) |

Shares of the noise at sf, -40 C, card resistance:

| Group | Share |
|---|---|
| MN1 | 0.608 |
| MP2 | 0.163 |
| MN2 | 0.119 |
| R | 0.047 |
| MNO0 | 0.026 |
| MNX | 0.015 |
| MP1 | 0.010 |
| DAC | 0.007 |


### The PMOS pair with its NMOS mirror

**Least area.** No point found meets every constraint with the noise at its margin. The point of least penalty has 55691 um2 and 4.48e-12 /Hz at tt_rhigh, -40 C, card resistance. It is in `sizing/attempts/pmos_pair_area.toml`, written by `fukrel size --base sizing/trial_pmos_pair.toml --objective area --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/pmos_pair_area.toml` at commit 64d09986a354, seed 7, 120 generations and 27630 evaluations in 1654 s on this machine. Points dropped: 10451 with no intended state, 0 for a missing table and 6963 for a failed solve. Binding (margin under 0.1 of the row's own scale): trim_room, carry_step_pct, noise_100hz, line_pct_per_v, phase_margin_deg, core_headroom_mv, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| noise of OUT0 at 100 Hz (/Hz) | 4.48e-12 | 7.94e-13 | -7.51 dB | tt_rhigh, -40 C, card resistance |
| phase margin less the model's error (degrees) | -41.71 | 45 | -86.71 degrees | tt_rhigh, -40 C, card resistance |
| least VDS - VDSAT at 1.1 V (mV) | -46.3 | 50 | -96.3 mV | MNO0 at tt_rhigh, 85 C, card resistance, 1.1 V |
| least VDS - VDSAT of the core at 1.1 V (mV) | -27.22 | 50 | -77.22 mV | MN1 at sf, 85 C, card resistance, 1.1 V |
| line sensitivity (%/V) | 4.018 | 2.5 | -1.518 %/V | sf, -40 C, card resistance (+4.02 %/V) |
| codes left at the nearer end of the trim | 2 | 2 | +0 codes | tt_rhigh, 27 C, 1.2 V, simulated resistance, -3 sigma |
| worst step with 3 sigma (%) | 0.9807 | 1 | +0.01932 % | code 15 to 16, 3 sigma |
| extracted instances | 447 | 500 | +53 | fingers, dummies and segments |
| leg ratio sigma (%) | 0.3596 | 0.8 | +0.4404 % | tt_rlow, -40 C, card resistance |
| TC, stretch row (ppm/C) | 4824 | 1.5e+03 (reported only) | -3324 ppm/C | sf, card resistance (stretch row) |
| area of the geometry model (um2) | 5.569e+04 | 2e+04 (reported only) | -3.569e+04 um2 | geometry model |
| quiescent current, stretch row (uA) | 20.1 | 25 (reported only) | +4.903 uA | tt_rlow, 85 C, card resistance (stretch row) |

Shares of the noise at tt_rhigh, -40 C, card resistance:

| Group | Share |
|---|---|
| MN2 | 0.494 |
| MN1 | 0.262 |
| MP1 | 0.118 |
| R | 0.046 |
| MNX | 0.033 |
| MNO0 | 0.030 |
| DAC | 0.009 |
| MP2 | 0.005 |

**Least noise inside the area.** No point found inside 20000 um2 meets every other constraint. The point of least penalty has 17875 um2 and 9.85e-12 /Hz at sf, -40 C, card resistance. It is in `sizing/attempts/pmos_pair_noise.toml`, written by `fukrel size --base sizing/trial_pmos_pair.toml --objective noise --area-cap 20000 --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/pmos_pair_noise.toml` at commit 64d09986a354, seed 7, 120 generations and 25627 evaluations in 666 s on this machine. Points dropped: 10793 with no intended state, 0 for a missing table and 7508 for a failed solve. Binding (margin under 0.1 of the row's own scale): trim_room, carry_step_pct, line_pct_per_v, phase_margin_deg, core_headroom_mv, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| least VDS - VDSAT at 1.1 V (mV) | -258.3 | 50 | -308.3 mV | MNO0 at tt_rhigh, 85 C, card resistance, 1.1 V |
| phase margin less the model's error (degrees) | -134.9 | 45 | -179.9 degrees | tt_rhigh, 85 C, card resistance |
| line sensitivity (%/V) | 7.635 | 2.5 | -5.135 %/V | sf, -40 C, card resistance (+7.64 %/V) |
| codes left at the nearer end of the trim | 0 | 2 | -2 codes | tt_rhigh, 27 C, 1.2 V, simulated resistance, -3 sigma |
| worst step with 3 sigma (%) | 1.198 | 1 | -0.1977 % | code 31 to 32, 3 sigma |
| least VDS - VDSAT of the core at 1.1 V (mV) | 52.53 | 50 | +2.531 mV | MP2 at fs, 85 C, simulated resistance, 1.1 V |
| area of the geometry model (um2) | 1.787e+04 | 2e+04 | +2125 um2 | geometry model |
| leg ratio sigma (%) | 0.5974 | 0.8 | +0.2026 % | tt_rlow, -40 C, card resistance |
| extracted instances | 358 | 500 | +142 | fingers, dummies and segments |
| noise of OUT0 at 100 Hz (/Hz) | 9.85e-12 | 7.94e-13 (reported only) | -10.93 dB | sf, -40 C, card resistance |
| TC, stretch row (ppm/C) | 3510 | 1.5e+03 (reported only) | -2010 ppm/C | fs, card resistance (stretch row) |
| quiescent current, stretch row (uA) | 50.21 | 25 (reported only) | -25.21 uA | tt_rlow, 85 C, card resistance (stretch row) |

Shares of the noise at sf, -40 C, card resistance:

| Group | Share |
|---|---|
| MN2 | 0.551 |
| MP1 | 0.179 |
| MN1 | 0.143 |
| MNO0 | 0.074 |
| MNX | 0.029 |
| DAC | 0.009 |
| R | 0.007 |
| MP2 | 0.007 |


### The amplifier core

**Least area.** No point found meets every constraint with the noise at its margin. The point of least penalty has 40391 um2 and 7.77e-13 /Hz at sf, -40 C, card resistance. It is in `sizing/attempts/amplifier_area.toml`, written by `fukrel size --base sizing/trial_amplifier.toml --objective area --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/amplifier_area.toml` at commit d8ab27f0630a with uncommitted changes, seed 7, 120 generations and 35436 evaluations in 1629 s on this machine. Points dropped: 13298 with no intended state, 0 for a missing table and 11104 for a failed solve. Binding (margin under 0.1 of the row's own scale): trim_room, carry_step_pct, noise_100hz, phase_margin_deg, core_headroom_mv, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| phase margin less the model's error (degrees) | 14.19 | 45 | -30.81 degrees | ss, -40 C, card resistance |
| least VDS - VDSAT of the core at 1.1 V (mV) | 41.41 | 50 | -8.592 mV | MT at fs, -40 C, card resistance, 1.1 V |
| least VDS - VDSAT at 1.1 V (mV) | 41.64 | 50 | -8.357 mV | DAC at fs, 85 C, card resistance, 1.1 V |
| codes left at the nearer end of the trim | 2 | 2 | +0 codes | tt_rlow, 27 C, 1.2 V, simulated resistance, +3 sigma |
| worst step with 3 sigma (%) | 0.948 | 1 | +0.052 % | code 7 to 8, 3 sigma |
| noise of OUT0 at 100 Hz (/Hz) | 7.77e-13 | 7.94e-13 | +0.10 dB | sf, -40 C, card resistance |
| extracted instances | 443 | 500 | +57 | fingers, dummies and segments |
| leg ratio sigma (%) | 0.3967 | 0.8 | +0.4033 % | tt_rlow, -40 C, card resistance |
| line sensitivity (%/V) | 0.4078 | 2.5 | +2.092 %/V | fs, 85 C, card resistance (+0.408 %/V) |
| TC, stretch row (ppm/C) | 4532 | 1.5e+03 (reported only) | -3032 ppm/C | sf, card resistance (stretch row) |
| area of the geometry model (um2) | 4.039e+04 | 2e+04 (reported only) | -2.039e+04 um2 | geometry model |
| quiescent current, stretch row (uA) | 46.16 | 25 (reported only) | -21.16 uA | tt_rlow, 85 C, card resistance (stretch row) |

Shares of the noise at sf, -40 C, card resistance:

| Group | Share |
|---|---|
| MP2 | 0.354 |
| MN1 | 0.222 |
| MN2 | 0.147 |
| R | 0.129 |
| MNO0 | 0.048 |
| DAC | 0.040 |
| MNX | 0.028 |
| MP1 | 0.013 |
| RO | 0.009 |
| RX | 0.005 |

**Least noise inside the area.** No point found inside 20000 um2 meets every other constraint. The point of least penalty has 19979 um2 and 4.68e-12 /Hz at ss, -40 C, card resistance. It is in `sizing/attempts/amplifier_noise.toml`, written by `fukrel size --base sizing/trial_amplifier.toml --objective noise --area-cap 20000 --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/amplifier_noise.toml` at commit 64d09986a354, seed 7, 120 generations and 31033 evaluations in 1333 s on this machine. Points dropped: 11840 with no intended state, 0 for a missing table and 9544 for a failed solve. Binding (margin under 0.1 of the row's own scale): area_um2, trim_room, carry_step_pct, leg_ratio_sigma_pct, phase_margin_deg, core_headroom_mv, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| phase margin less the model's error (degrees) | -5.603 | 45 | -50.6 degrees | ss, -40 C, card resistance |
| leg ratio sigma (%) | 0.8431 | 0.8 | -0.04313 % | tt_rlow, -40 C, card resistance |
| least VDS - VDSAT at 1.1 V (mV) | 47.37 | 50 | -2.634 mV | DAC at fs, 85 C, card resistance, 1.1 V |
| least VDS - VDSAT of the core at 1.1 V (mV) | 47.63 | 50 | -2.367 mV | MT at tt_rlow, 85 C, card resistance, 1.1 V |
| codes left at the nearer end of the trim | 2 | 2 | +0 codes | tt_rhigh, 27 C, 1.2 V, simulated resistance, -3 sigma |
| area of the geometry model (um2) | 1.998e+04 | 2e+04 | +21.41 um2 | geometry model |
| worst step with 3 sigma (%) | 0.9512 | 1 | +0.04883 % | code 15 to 16, 3 sigma |
| extracted instances | 446 | 500 | +54 | fingers, dummies and segments |
| line sensitivity (%/V) | 0.5045 | 2.5 | +1.996 %/V | ss, -40 C, card resistance (-0.504 %/V) |
| noise of OUT0 at 100 Hz (/Hz) | 4.68e-12 | 7.94e-13 (reported only) | -7.71 dB | ss, -40 C, card resistance |
| TC, stretch row (ppm/C) | 4782 | 1.5e+03 (reported only) | -3282 ppm/C | sf, card resistance (stretch row) |
| quiescent current, stretch row (uA) | 16.72 | 25 (reported only) | +8.28 uA | tt_rlow, 85 C, card resistance (stretch row) |

Shares of the noise at ss, -40 C, card resistance:

| Group | Share |
|---|---|
| MN1 | 0.608 |
| MP2 | 0.162 |
| MNX | 0.061 |
| MNO0 | 0.055 |
| R | 0.050 |
| MN2 | 0.040 |
| MP1 | 0.011 |
| DAC | 0.010 |


### Other runs

These runs of the replica attempt searched the least noise inside the area from other seeds, or with the compensation held to 24 to 48 devices and MP3 to 8 to 16 units. The search objective is the one that the search ranks a point by: the log of the noise where every constraint is met, or the penalty of its misses in units of 1e9. Each is evaluated here at the commit of this record.

| Sizing | Run at commit | Seed | Noise (/Hz) | Area (um2) | Search objective | Constraints missed |
|---|---|---|---|---|---|---|
| `sizing/attempts/replica_noise_compensated.toml` | 64d09986a354 | 7 | | | | the model cannot evaluate it here: the core has no intended state inside the tables at tt, -40 C, 1.2 V |
| `sizing/attempts/replica_noise_compensated23.toml` | 64d09986a354 | 23 | 1.21e-11 | 19901 | 104.684 | trim_room (-2 codes), carry_step_pct (-0.06679 %), leg_ratio_sigma_pct (-0.1041 %), headroom_mv (-775.2 mV) |
| `sizing/attempts/replica_noise_seed11.toml` | d8ab27f0630a with uncommitted changes | 11 | 4.09e-12 | 19641 | 103.764 | carry_step_pct (-0.00352 %), leg_ratio_sigma_pct (-0.2651 %), phase_margin_deg (-31.55 degrees), headroom_mv (-299 mV) |
| `sizing/attempts/replica_noise_seed23.toml` | d8ab27f0630a | 23 | 6.07e-12 | 19999 | 104.482 | leg_ratio_sigma_pct (-0.5799 %), phase_margin_deg (-13.28 degrees), core_headroom_mv (-140.8 mV), headroom_mv (-140.8 mV) |
| `sizing/attempts/replica_noise_seed31.toml` | d8ab27f0630a with uncommitted changes | 31 | 3.9e-12 | 19900 | 104.077 | phase_margin_deg (-56.4 degrees), core_headroom_mv (-70.79 mV), headroom_mv (-149.2 mV) |
| `sizing/attempts/replica_noise_seed47.toml` | d8ab27f0630a with uncommitted changes | 47 | 4.47e-12 | 19912 | 103.026 | phase_margin_deg (-21.02 degrees), core_headroom_mv (-34.84 mV), headroom_mv (-102.4 mV) |
| `sizing/attempts/replica_noise_seed7.toml` | d8ab27f0630a with uncommitted changes | 7 | 7.81e-12 | 19886 | 102.315 | leg_ratio_sigma_pct (-0.5683 %), phase_margin_deg (-52.15 degrees), core_headroom_mv (-0.3048 mV), headroom_mv (-0.1508 mV) |

## Stability after extraction

The replica attempt's least noise inside 20000 um2 (`sizing/attempts/replica_noise_seed47.toml`, the sizing that this record chose first) was laid out and signed off as `fukrel_core` in the tree that became commit 69e31bd. Its extracted core oscillates. In that sign-off run the core bench's copy current settled on different values from different initial states, up to 204.5 % of its operating point at ff, -40 C, 1.2 V, at 7 of the 21 corner and temperature points, and a 60 us transient at tt, -40 C, 1.2 V swung between 0.08 and 0.98 uA. The core study of that extracted core (`study/results/extracted/` at commit 69e31bd) read 19.7 to 35.3 degrees of phase margin and a limit cycle in the transients at 21 of 63 points. The model had given 24 degrees after its error, which the search took as one miss among several.

The runs below searched again. The five at commit 88b13009f00a held the compensation to at least 24 or 28 devices and MA to at least 2 units, inside 20000, 24000 or 25000 um2. Commit 69e31bd then scored the core's headroom apart from the DAC's and put it and the phase margin in the trim's stage, and the runs at that commit searched inside 20000 to 24000 um2, the last ones with every variable held at the chosen sizing but those named in their command. Every figure is the model's at the commit of this record, and the phase margin is given less the model's error.

| Sizing | Run at commit | Area cap (um2) | Noise (/Hz) | Area (um2) | Phase margin (degrees) | Core headroom (mV) | Constraints missed |
|---|---|---|---|---|---|---|---|
| `sizing/attempts/replica_stable_cap20000_seed31.toml` | 88b13009f00a with uncommitted changes | | | | | | the model cannot evaluate it here: the core has no intended state inside the tables at tt_rlow, 85 C, 1.2 V |
| `sizing/attempts/replica_stable_cap20000_seed47.toml` | 88b13009f00a with uncommitted changes | 20000 | 7.71e-12 | 18537 | 27.7 | 183 | trim_room (-1 codes), carry_step_pct (-0.2008 %), phase_margin_deg (-17.3 degrees), headroom_mv (-62.56 mV) |
| `sizing/attempts/replica_stable_cap24000_seed31.toml` | 88b13009f00a with uncommitted changes | 24000 | 5.52e-12 | 23966 | 37.5 | 72 | area_um2 (-3966 um2), phase_margin_deg (-7.521 degrees) |
| `sizing/attempts/replica_stable_cap24000_seed47.toml` | 88b13009f00a | 24000 | 3.91e-12 | 23605 | 49.8 | 28 | area_um2 (-3605 um2), core_headroom_mv (-22.48 mV), headroom_mv (-35.87 mV) |
| `sizing/attempts/replica_stable_cap25000_seed47.toml` | 88b13009f00a with uncommitted changes | 25000 | 4.85e-12 | 24819 | 10.7 | 47 | area_um2 (-4819 um2), leg_ratio_sigma_pct (-0.0257 %), phase_margin_deg (-34.28 degrees), core_headroom_mv (-3.313 mV), headroom_mv (-9.072 mV) |
| `sizing/attempts/replica_core_first_cap20000.toml` | 69e31bd2ee87 | | | | | | the model cannot evaluate it here: the core has no intended state inside the tables at tt_rhigh, -40 C, 1.2 V |
| `sizing/attempts/replica_core_first_cap22000.toml` | 69e31bd2ee87 | 22000 | 2.26e-12 | 20940 | -15.2 | 177 | area_um2 (-940.3 um2), carry_step_pct (-0.005 %), phase_margin_deg (-60.24 degrees), headroom_mv (-164.3 mV) |
| `sizing/attempts/replica_core_first_cap24000.toml` | 69e31bd2ee87 | | | | | | the model cannot evaluate it here: the core has no intended state inside the tables at tt_rhigh, -40 C, 1.2 V |
| `sizing/attempts/replica_core_local.toml` | 69e31bd2ee87 | 24000 | 4.07e-12 | 23945 | 19.4 | 111 | area_um2 (-3945 um2), carry_step_pct (-0.03253 %), leg_ratio_sigma_pct (-0.339 %), phase_margin_deg (-25.61 degrees) |
| `sizing/attempts/replica_core_local_pair.toml` | 69e31bd2ee87 | 24000 | 5.42e-12 | 22761 | 34.9 | 99 | area_um2 (-2761 um2), carry_step_pct (-6.494e-06 %), phase_margin_deg (-10.09 degrees), headroom_mv (-105.7 mV) |
| `sizing/attempts/replica_core_ma.toml` | 69e31bd2ee87 | 24000 | 4.27e-12 | 23332 | 22.3 | 151 | area_um2 (-3332 um2), trim_room (-1 codes), leg_ratio_sigma_pct (-0.2363 %), phase_margin_deg (-22.68 degrees) |

## The chosen sizing

`sizing/fukrel_iref.toml` is written by `fukrel size --base sizing/fukrel_core.toml --objective noise --area-cap 24000 --generations 120 --population 10 --seed 47 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --bound compensation=28:48 --bound ma=2:16 --out sizing/fukrel_iref.toml` at commit 88b13009f00a. It is the least noise that a search found with the core's phase margin met in the model, inside 24000 um2, with the compensation held to 28 to 48 devices and MA to 2 to 16 units. It replaces the replica attempt's least noise inside 20000 um2, whose core oscillates after extraction (see Stability after extraction). The extracted core of the chosen sizing settles from every initial state of the core bench at every corner. In the model it meets extracted instances, codes left at the nearer end of the trim, worst step with 3 sigma (%), leg ratio sigma (%), line sensitivity (%/V), phase margin less the model's error (degrees), start-up current over the core current, and it misses area of the geometry model (um2), least VDS - VDSAT of the core at 1.1 V (mV), least VDS - VDSAT at 1.1 V (mV).

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| least VDS - VDSAT at 1.1 V (mV) | 14.13 | 50 | -35.87 mV | DAC at fs, 85 C, card resistance, 1.1 V |
| least VDS - VDSAT of the core at 1.1 V (mV) | 27.52 | 50 | -22.48 mV | MA at sf, 85 C, card resistance, 1.1 V |
| area of the geometry model (um2) | 2.36e+04 | 2e+04 | -3605 um2 | geometry model |
| codes left at the nearer end of the trim | 2 | 2 | +0 codes | tt_rhigh, 27 C, 1.2 V, simulated resistance, -3 sigma |
| worst step with 3 sigma (%) | 0.9953 | 1 | +0.004678 % | code 7 to 8, 3 sigma |
| leg ratio sigma (%) | 0.7818 | 0.8 | +0.01821 % | tt_rlow, -40 C, card resistance |
| phase margin less the model's error (degrees) | 49.79 | 45 | +4.789 degrees | fs, -40 C, card resistance |
| extracted instances | 437 | 500 | +63 | fingers, dummies and segments |
| line sensitivity (%/V) | 0.3758 | 2.5 | +2.124 %/V | ss, 85 C, card resistance (-0.376 %/V) |
| start-up current over the core current | 5.97e-07 | 0.001 | +3.22 decades | tt_rhigh, 85 C, 1.3 V, simulated resistance |
| noise of OUT0 at 100 Hz (/Hz) | 3.91e-12 | 7.94e-13 (reported only) | -6.92 dB | sf, -40 C, card resistance |
| TC, stretch row (ppm/C) | 4870 | 1.5e+03 (reported only) | -3370 ppm/C | sf, card resistance (stretch row) |
| quiescent current, stretch row (uA) | 34.91 | 25 (reported only) | -9.909 uA | tt_rlow, 85 C, card resistance (stretch row) |

Shares of the noise at sf, -40 C, card resistance:

| Group | Share |
|---|---|
| MN1 | 0.634 |
| MP2 | 0.177 |
| MN2 | 0.055 |
| R | 0.044 |
| MNO0 | 0.041 |
| MNX | 0.027 |
| MP1 | 0.011 |
| DAC | 0.009 |

### Second simulations of fukrel_iref.toml

Made by `python scripts/optimiser_checks.py sizing/fukrel_iref.toml --out build/optimiser_checks.md --jobs 2` at commit cdc87cb29368.

The block model's noise, mismatch and headroom figures of the sizing are compared here with second simulations of the chain from the core to OUT0 in ngspice.

| Check | Tolerance | Passed | Run time (s) |
|---|---|---|---|
| noise | 1 dB a group and in total | yes | 26 |
| mismatch | chi-square bounds of 40 samples | no | 98 |
| headroom | 20 mV a group | yes | 20 |

#### Noise against .noise

Every group whose share is at least 0.001 of the total, and the total at 100 Hz, must be within 1 dB of the model. The chain adds back the noise of the res_xhigh_po bodies, which ngspice leaves out.

At sf, -40 C with the card resistance (the model's worst point), the chain ran the sf library at 1.2 V. ngspice leaves out the card's temperature coefficients of the res_xhigh_po body, so the chain takes the card's resistance through longer or shorter segments: [resistor] from 15.55 um to 18.3147 um (27098 ohm against the card's 27106 ohm), [mirror_resistor] from 4.55 um to 5.373 um (3891 ohm against the card's 3891 ohm). OUT0 is 6.537 uA in the model and 6.387 uA in the chain, and the bodies added back carry 0.046 of the chain's noise.

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise | Within 1 dB |
|---|---|---|---|---|---|
| total at 100 Hz | 3.96e-12 | 4.22e-12 | -0.28 | 1 | yes |
| total at 1000 Hz | 7.62e-13 | 8.1e-13 | -0.27 | 1 | not judged |
| MN1 | 2.48e-12 | 2.67e-12 | -0.31 | 0.632 | yes |
| MP2 | 6.91e-13 | 7.05e-13 | -0.09 | 0.167 | yes |
| MN2 | 2.16e-13 | 2.39e-13 | -0.44 | 0.0566 | yes |
| MNO0 | 1.84e-13 | 1.97e-13 | -0.30 | 0.0466 | yes |
| R | 1.71e-13 | 1.82e-13 | -0.28 | 0.0431 | yes |
| MNX | 1.22e-13 | 1.3e-13 | -0.28 | 0.0309 | yes |
| MP1 | 4.15e-14 | 4.41e-14 | -0.26 | 0.0105 | yes |
| DAC | 3.83e-14 | 3.86e-14 | -0.03 | 0.00915 | yes |
| RO | 8.94e-15 | 9.28e-15 | -0.17 | 0.0022 | yes |
| RX | 5.75e-15 | 5.98e-15 | -0.17 | 0.00142 | yes |
| MA | 7.8e-16 | 7.44e-16 | +0.21 | 0.000176 | yes |
| MS2 | not in the model | 2.65e-16 | n/a | 6.28e-05 | negligible |
| MS1 | not in the model | 1.23e-17 | n/a | 2.91e-06 | negligible |
| MP3 | 8.97e-18 | 8.96e-18 | +0.00 | 2.12e-06 | yes |
| DAC series | not in the model | 5.6e-19 | n/a | 1.33e-07 | negligible |
| startup | not in the model | 1.08e-24 | n/a | 2.56e-13 | negligible |
| MC | not in the model | 2.21e-26 | n/a | 5.25e-15 | negligible |

At tt, 27 C with the simulated resistance (the nominal point), the chain ran the tt library at 1.2 V. OUT0 is 9.550 uA in the model and 9.249 uA in the chain, and the bodies added back carry 0.045 of the chain's noise.

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise | Within 1 dB |
|---|---|---|---|---|---|
| total at 100 Hz | 3.09e-12 | 3.31e-12 | -0.30 | 1 | yes |
| total at 1000 Hz | 5.58e-13 | 6e-13 | -0.31 | 1 | not judged |
| MN1 | 2.07e-12 | 2.22e-12 | -0.30 | 0.671 | yes |
| MP2 | 3.98e-13 | 4.24e-13 | -0.28 | 0.128 | yes |
| MN2 | 1.81e-13 | 1.99e-13 | -0.40 | 0.0601 | yes |
| MNO0 | 1.51e-13 | 1.62e-13 | -0.31 | 0.049 | yes |
| R | 1.29e-13 | 1.37e-13 | -0.28 | 0.0415 | yes |
| MNX | 1.01e-13 | 1.07e-13 | -0.27 | 0.0324 | yes |
| MP1 | 2.37e-14 | 2.56e-14 | -0.34 | 0.00775 | yes |
| DAC | 2.18e-14 | 2.19e-14 | -0.01 | 0.00661 | yes |
| RO | 6.43e-15 | 6.8e-15 | -0.24 | 0.00205 | yes |
| RX | 4.14e-15 | 4.35e-15 | -0.22 | 0.00132 | yes |
| MA | 8.08e-16 | 8.76e-16 | -0.35 | 0.000265 | yes |
| MS2 | not in the model | 1.95e-17 | n/a | 5.88e-06 | negligible |
| MP3 | 6.05e-18 | 6.89e-18 | -0.56 | 2.08e-06 | yes |
| MS1 | not in the model | 5.47e-20 | n/a | 1.65e-08 | negligible |
| DAC series | not in the model | 1.17e-21 | n/a | 3.53e-10 | negligible |
| startup | not in the model | 1.19e-24 | n/a | 3.6e-13 | negligible |
| MC | not in the model | 1.49e-26 | n/a | 4.49e-15 | negligible |

#### Mismatch against the chain's Monte Carlo

The chain with two output legs ran in the kit's mismatch corner at 27 C and 1.2 V, 40 samples of seeds 1 to 40, each at codes 7, 8, 25. The worst carry of `budget.carry_steps` is code 7 to 8, where 15 units switch. The model's step sigma is the unit sigma times the square root of the switched units over the units that are on. The nominal step is 0.847 % in the model and 0.835 % as the mean of the samples. A sigma is within the bounds when the chi-square test of 40 samples (95 %) accepts it.

| Figure | Model (%) | Samples (%) | Samples over model | Bounds | Within |
|---|---|---|---|---|---|
| OUT0 at code 25 | 1.432 | 1.757 | 1.227 | 0.779 to 1.221 | no |
| OUT1 against OUT0 at code 25 | 0.730 | 0.732 | 1.002 | 0.779 to 1.221 | yes |
| step from code 7 to 8 | 0.049 | 0.044 | 0.900 | 0.779 to 1.221 | yes |

#### Headroom against the chain's operating point

The model's least headroom at 1.1 V is 14.1 mV of VDS - VDSAT (DAC), at fs, 85 C with the card resistance and code 26. Every group of the chain's operating point there must be within 20 mV of the model. ngspice leaves out the card's temperature coefficients of the res_xhigh_po body, so the chain takes the card's resistance through longer or shorter segments: [resistor] from 15.55 um to 13.4693 um (19934 ohm against the card's 19929 ohm), [mirror_resistor] from 4.55 um to 3.9397 um (2861 ohm against the card's 2861 ohm). The chain's least is 33.8 mV (DAC), which misses the headroom row of 50 mV.

| Group | Model (mV) | Chain (mV) | Model less chain (mV) | Within 20 mV |
|---|---|---|---|---|
| MN1 | 649.7 | 645.3 | +4.3 | yes |
| MN2 | 320.3 | 318.1 | +2.2 | yes |
| MA | 261.1 | 272.4 | -11.2 | yes |
| MP1 | 66.7 | 70.2 | -3.5 | yes |
| MP2 | 316.3 | 307.8 | +8.6 | yes |
| MP3 | 258.5 | 256.7 | +1.8 | yes |
| DAC | 14.1 | 33.8 | -19.6 | yes |
| MNX | 451.0 | 442.7 | +8.3 | yes |
| MNO0 | 111.5 | 122.0 | -10.5 | yes |

## Core study of the chosen core

`study/core_study.py --netlist NETLIST --sizing sizing/fukrel_iref.toml --results study/results/extracted --workers 4`, with NETLIST a copy of the `build/extracted/fukrel_core.spice` that `signoff extract` wrote, ran the extracted core of the chosen sizing, with PG loaded by every DAC unit and its series device for the loop gain, through the supply sweeps up and down, four initial-state transients and the double-injection loop gain at every corner, temperature and supply. Its tables are `study/results/extracted/`, and `doc/core_study.md` describes the run. The study's own rules ask for 60 degrees of phase margin and for every transient to settle on the intended state.

The core study ran 63 points (corner, temperature and supply). Non-zero states found per point: 1. Transients that reach the intended state: 252 of 252. The least phase margin is 53.1 degrees at fs, -40 C, 1.3 V. 61 point(s) break a rule of the study. Not every transient settles on the intended state at 0 point(s): none.

| Corner | Temperature (C) | Supply (V) | States | Transients reached | Phase margin (degrees) | Verdict |
|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 | 4 of 4 | 57.0373 | phase margin 57.0 deg |
| tt | -40 | 1.2 | 1 | 4 of 4 | 56.6695 | phase margin 56.7 deg |
| tt | -40 | 1.3 | 1 | 4 of 4 | 56.5023 | phase margin 56.5 deg |
| tt | 27 | 1.1 | 1 | 4 of 4 | 57.054 | phase margin 57.1 deg |
| tt | 27 | 1.2 | 1 | 4 of 4 | 56.6825 | phase margin 56.7 deg |
| tt | 27 | 1.3 | 1 | 4 of 4 | 56.5224 | phase margin 56.5 deg |
| tt | 85 | 1.1 | 1 | 4 of 4 | 57.0616 | phase margin 57.1 deg |
| tt | 85 | 1.2 | 1 | 4 of 4 | 56.5665 | phase margin 56.6 deg |
| tt | 85 | 1.3 | 1 | 4 of 4 | 56.3753 | phase margin 56.4 deg |
| ss | -40 | 1.1 | 1 | 4 of 4 | 59.77 | phase margin 59.8 deg |
| ss | -40 | 1.2 | 1 | 4 of 4 | 58.6629 | phase margin 58.7 deg |
| ss | -40 | 1.3 | 1 | 4 of 4 | 58.4164 | phase margin 58.4 deg |
| ss | 27 | 1.1 | 1 | 4 of 4 | 59.2367 | phase margin 59.2 deg |
| ss | 27 | 1.2 | 1 | 4 of 4 | 58.4051 | phase margin 58.4 deg |
| ss | 27 | 1.3 | 1 | 4 of 4 | 58.168 | phase margin 58.2 deg |
| ss | 85 | 1.1 | 1 | 4 of 4 | 59.1685 | phase margin 59.2 deg |
| ss | 85 | 1.2 | 1 | 4 of 4 | 58.2591 | phase margin 58.3 deg |
| ss | 85 | 1.3 | 1 | 4 of 4 | 57.9848 | phase margin 58.0 deg |
| ff | -40 | 1.1 | 1 | 4 of 4 | 54.8437 | phase margin 54.8 deg |
| ff | -40 | 1.2 | 1 | 4 of 4 | 54.6224 | phase margin 54.6 deg |
| ff | -40 | 1.3 | 1 | 4 of 4 | 54.4716 | phase margin 54.5 deg |
| ff | 27 | 1.1 | 1 | 4 of 4 | 55.1206 | phase margin 55.1 deg |
| ff | 27 | 1.2 | 1 | 4 of 4 | 54.8728 | phase margin 54.9 deg |
| ff | 27 | 1.3 | 1 | 4 of 4 | 54.7411 | phase margin 54.7 deg |
| ff | 85 | 1.1 | 1 | 4 of 4 | 55.1999 | phase margin 55.2 deg |
| ff | 85 | 1.2 | 1 | 4 of 4 | 54.8499 | phase margin 54.8 deg |
| ff | 85 | 1.3 | 1 | 4 of 4 | 54.6975 | phase margin 54.7 deg |
| sf | -40 | 1.1 | 1 | 4 of 4 | 62.9355 | headroom 30 mV at MA |
| sf | -40 | 1.2 | 1 | 4 of 4 | 59.7991 | phase margin 59.8 deg |
| sf | -40 | 1.3 | 1 | 4 of 4 | 59.4229 | phase margin 59.4 deg |
| sf | 27 | 1.1 | 1 | 4 of 4 | 60.738 | pass |
| sf | 27 | 1.2 | 1 | 4 of 4 | 59.1069 | phase margin 59.1 deg |
| sf | 27 | 1.3 | 1 | 4 of 4 | 58.8066 | phase margin 58.8 deg |
| sf | 85 | 1.1 | 1 | 4 of 4 | 60.0577 | pass |
| sf | 85 | 1.2 | 1 | 4 of 4 | 58.7376 | phase margin 58.7 deg |
| sf | 85 | 1.3 | 1 | 4 of 4 | 58.4334 | phase margin 58.4 deg |
| fs | -40 | 1.1 | 1 | 4 of 4 | 53.5859 | phase margin 53.6 deg |
| fs | -40 | 1.2 | 1 | 4 of 4 | 53.3126 | phase margin 53.3 deg |
| fs | -40 | 1.3 | 1 | 4 of 4 | 53.1277 | phase margin 53.1 deg |
| fs | 27 | 1.1 | 1 | 4 of 4 | 54.3034 | phase margin 54.3 deg |
| fs | 27 | 1.2 | 1 | 4 of 4 | 53.9186 | phase margin 53.9 deg |
| fs | 27 | 1.3 | 1 | 4 of 4 | 53.7439 | phase margin 53.7 deg |
| fs | 85 | 1.1 | 1 | 4 of 4 | 54.9286 | phase margin 54.9 deg |
| fs | 85 | 1.2 | 1 | 4 of 4 | 54.2769 | phase margin 54.3 deg |
| fs | 85 | 1.3 | 1 | 4 of 4 | 54.045 | phase margin 54.0 deg |
| tt_rhigh | -40 | 1.1 | 1 | 4 of 4 | 56.5688 | phase margin 56.6 deg |
| tt_rhigh | -40 | 1.2 | 1 | 4 of 4 | 56.2947 | phase margin 56.3 deg |
| tt_rhigh | -40 | 1.3 | 1 | 4 of 4 | 56.1318 | phase margin 56.1 deg |
| tt_rhigh | 27 | 1.1 | 1 | 4 of 4 | 56.1288 | phase margin 56.1 deg |
| tt_rhigh | 27 | 1.2 | 1 | 4 of 4 | 55.866 | phase margin 55.9 deg |
| tt_rhigh | 27 | 1.3 | 1 | 4 of 4 | 55.723 | phase margin 55.7 deg |
| tt_rhigh | 85 | 1.1 | 1 | 4 of 4 | 55.7495 | phase margin 55.7 deg |
| tt_rhigh | 85 | 1.2 | 1 | 4 of 4 | 55.4284 | phase margin 55.4 deg |
| tt_rhigh | 85 | 1.3 | 1 | 4 of 4 | 55.2804 | phase margin 55.3 deg |
| tt_rlow | -40 | 1.1 | 1 | 4 of 4 | 57.8225 | phase margin 57.8 deg |
| tt_rlow | -40 | 1.2 | 1 | 4 of 4 | 57.2496 | phase margin 57.2 deg |
| tt_rlow | -40 | 1.3 | 1 | 4 of 4 | 57.0519 | phase margin 57.1 deg |
| tt_rlow | 27 | 1.1 | 1 | 4 of 4 | 58.429 | phase margin 58.4 deg |
| tt_rlow | 27 | 1.2 | 1 | 4 of 4 | 57.7961 | phase margin 57.8 deg |
| tt_rlow | 27 | 1.3 | 1 | 4 of 4 | 57.5824 | phase margin 57.6 deg |
| tt_rlow | 85 | 1.1 | 1 | 4 of 4 | 58.944 | phase margin 58.9 deg |
| tt_rlow | 85 | 1.2 | 1 | 4 of 4 | 58.0306 | phase margin 58.0 deg |
| tt_rlow | 85 | 1.3 | 1 | 4 of 4 | 57.7488 | phase margin 57.7 deg |

At 1.2 V the study's least phase margin is 53.3 degrees at fs, -40 C. The model gives 55.1 degrees there before its error of 5 degrees is taken off, +1.8 degrees from the study, within the error that the search allows for.

## Can the block meet the noise and the area

Not in the block model, as far as these runs reach. No recorded run found a sizing that meets every constraint, with or without the noise. The least noise of any recorded point inside 20000 um2 is 3.9e-12 /Hz (`sizing/attempts/replica_noise_seed31.toml`, +5.9 dB over the limit), and it misses other constraints as listed above. No recorded run inside the area met the phase margin of the core loop, and the one sizing of that kind that was laid out oscillates after extraction. The chosen sizing keeps the core stable at the cost of the area, so the noise rows, the area row and the optimiser's row stay open in `signoff/pending` with these figures.

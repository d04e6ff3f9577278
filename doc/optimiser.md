# Optimiser

Made by `python scripts/optimiser_report.py` at commit d4d0bd282781.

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

The area is the geometry model's footprint of every device with its dummies, every resistor segment and dummy, and a ring round each block. It is within 2 % of both laid-out cells, fukrel_core and fukrel_geometry (`tests/test_area.py`). The instance count takes every finger, dummy and resistor segment, the inverters of the trim, and the DAC base drawn as devices of up to 20 um of width.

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
| least VDS - VDSAT at 1.1 V (mV) | 125.7 | 50 | +75.72 mV | MA at sf, -40 C, simulated resistance, 1.1 V |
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

**Least noise inside the area.** No point found inside 20000 um2 meets every other constraint. The point of least penalty has 19912 um2 and 4.47e-12 /Hz at sf, -40 C, card resistance. It is in `sizing/fukrel_iref.toml`, written by `fukrel size --base sizing/fukrel_core.toml --objective noise --area-cap 20000 --generations 120 --population 10 --seed 47 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/fukrel_iref.toml` at commit 5dc11b43b0b2, seed 47, 120 generations and 26187 evaluations in 448 s on this machine. Points dropped: 9515 with no intended state, 0 for a missing table and 8442 for a failed solve. Binding (margin under 0.1 of the row's own scale): area_um2, trim_room, carry_step_pct, leg_ratio_sigma_pct, phase_margin_deg, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| least VDS - VDSAT at 1.1 V (mV) | -52.36 | 50 | -102.4 mV | DAC at fs, 85 C, card resistance, 1.1 V |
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

**Least area.** No point found meets every constraint with the noise at its margin. The point of least penalty has 55691 um2 and 4.48e-12 /Hz at tt_rhigh, -40 C, card resistance. It is in `sizing/attempts/pmos_pair_area.toml`, written by `fukrel size --base sizing/trial_pmos_pair.toml --objective area --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/pmos_pair_area.toml` at commit 64d09986a354, seed 7, 120 generations and 27630 evaluations in 1654 s on this machine. Points dropped: 10451 with no intended state, 0 for a missing table and 6963 for a failed solve. Binding (margin under 0.1 of the row's own scale): trim_room, carry_step_pct, noise_100hz, line_pct_per_v, phase_margin_deg, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| noise of OUT0 at 100 Hz (/Hz) | 4.48e-12 | 7.94e-13 | -7.51 dB | tt_rhigh, -40 C, card resistance |
| phase margin less the model's error (degrees) | -41.71 | 45 | -86.71 degrees | tt_rhigh, -40 C, card resistance |
| least VDS - VDSAT at 1.1 V (mV) | -46.3 | 50 | -96.3 mV | MNO0 at tt_rhigh, 85 C, card resistance, 1.1 V |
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

**Least noise inside the area.** No point found inside 20000 um2 meets every other constraint. The point of least penalty has 17875 um2 and 9.85e-12 /Hz at sf, -40 C, card resistance. It is in `sizing/attempts/pmos_pair_noise.toml`, written by `fukrel size --base sizing/trial_pmos_pair.toml --objective noise --area-cap 20000 --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/pmos_pair_noise.toml` at commit 64d09986a354, seed 7, 120 generations and 25627 evaluations in 666 s on this machine. Points dropped: 10793 with no intended state, 0 for a missing table and 7508 for a failed solve. Binding (margin under 0.1 of the row's own scale): trim_room, carry_step_pct, line_pct_per_v, phase_margin_deg, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| least VDS - VDSAT at 1.1 V (mV) | -258.3 | 50 | -308.3 mV | MNO0 at tt_rhigh, 85 C, card resistance, 1.1 V |
| phase margin less the model's error (degrees) | -134.9 | 45 | -179.9 degrees | tt_rhigh, 85 C, card resistance |
| line sensitivity (%/V) | 7.635 | 2.5 | -5.135 %/V | sf, -40 C, card resistance (+7.64 %/V) |
| codes left at the nearer end of the trim | 0 | 2 | -2 codes | tt_rhigh, 27 C, 1.2 V, simulated resistance, -3 sigma |
| worst step with 3 sigma (%) | 1.198 | 1 | -0.1977 % | code 31 to 32, 3 sigma |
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

**Least area.** No point found meets every constraint with the noise at its margin. The point of least penalty has 40391 um2 and 7.77e-13 /Hz at sf, -40 C, card resistance. It is in `sizing/attempts/amplifier_area.toml`, written by `fukrel size --base sizing/trial_amplifier.toml --objective area --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/amplifier_area.toml` at commit d8ab27f0630a with uncommitted changes, seed 7, 120 generations and 35436 evaluations in 1629 s on this machine. Points dropped: 13298 with no intended state, 0 for a missing table and 11104 for a failed solve. Binding (margin under 0.1 of the row's own scale): trim_room, carry_step_pct, noise_100hz, phase_margin_deg, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| phase margin less the model's error (degrees) | 14.19 | 45 | -30.81 degrees | ss, -40 C, card resistance |
| least VDS - VDSAT at 1.1 V (mV) | 41.41 | 50 | -8.592 mV | MT at fs, -40 C, card resistance, 1.1 V |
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

**Least noise inside the area.** No point found inside 20000 um2 meets every other constraint. The point of least penalty has 19979 um2 and 4.68e-12 /Hz at ss, -40 C, card resistance. It is in `sizing/attempts/amplifier_noise.toml`, written by `fukrel size --base sizing/trial_amplifier.toml --objective noise --area-cap 20000 --generations 120 --population 10 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/amplifier_noise.toml` at commit 64d09986a354, seed 7, 120 generations and 31033 evaluations in 1333 s on this machine. Points dropped: 11840 with no intended state, 0 for a missing table and 9544 for a failed solve. Binding (margin under 0.1 of the row's own scale): area_um2, trim_room, carry_step_pct, leg_ratio_sigma_pct, phase_margin_deg, headroom_mv.

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| phase margin less the model's error (degrees) | -5.603 | 45 | -50.6 degrees | ss, -40 C, card resistance |
| leg ratio sigma (%) | 0.8431 | 0.8 | -0.04313 % | tt_rlow, -40 C, card resistance |
| least VDS - VDSAT at 1.1 V (mV) | 47.37 | 50 | -2.634 mV | DAC at fs, 85 C, card resistance, 1.1 V |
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
| `sizing/attempts/replica_noise_seed23.toml` | d8ab27f0630a | 23 | 6.07e-12 | 19999 | 3.143 | leg_ratio_sigma_pct (-0.5799 %), phase_margin_deg (-13.28 degrees), headroom_mv (-140.8 mV) |
| `sizing/attempts/replica_noise_seed31.toml` | d8ab27f0630a with uncommitted changes | 31 | 3.9e-12 | 19900 | 3.195 | phase_margin_deg (-56.4 degrees), headroom_mv (-149.2 mV) |
| `sizing/attempts/replica_noise_seed47.toml` | d8ab27f0630a with uncommitted changes | 47 | 4.47e-12 | 19912 | 2.497 | phase_margin_deg (-21.02 degrees), headroom_mv (-102.4 mV) |
| `sizing/attempts/replica_noise_seed7.toml` | d8ab27f0630a with uncommitted changes | 7 | 7.81e-12 | 19886 | 2.312 | leg_ratio_sigma_pct (-0.5683 %), phase_margin_deg (-52.15 degrees), headroom_mv (-0.3048 mV) |

## The chosen sizing

`sizing/fukrel_iref.toml` is written by `fukrel size --base sizing/fukrel_core.toml --objective noise --area-cap 20000 --generations 120 --population 10 --seed 47 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/fukrel_iref.toml` at commit 5dc11b43b0b2. It is the replica attempt's least noise inside the area. No run found a point that meets every constraint. The replica core is the one variant with a start-up branch and a core study. Of its least-noise runs at the commit of the chosen sizing (seeds 7, 11, 23, 31 and 47, under Other runs), the chosen one misses the fewest constraints and, among those, has the least search objective. In the model it meets area of the geometry model (um2), extracted instances, codes left at the nearer end of the trim, worst step with 3 sigma (%), leg ratio sigma (%), line sensitivity (%/V), start-up current over the core current, and it misses phase margin less the model's error (degrees), least VDS - VDSAT at 1.1 V (mV).

| Figure | Value | Limit | Margin | Where |
|---|---|---|---|---|
| least VDS - VDSAT at 1.1 V (mV) | -52.36 | 50 | -102.4 mV | DAC at fs, 85 C, card resistance, 1.1 V |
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

### Second simulations of fukrel_iref.toml

Made by `python scripts/optimiser_checks.py sizing/fukrel_iref.toml --out build/optimiser_checks.md --jobs 2` at commit d4d0bd282781.

The block model's noise, mismatch and headroom figures of the sizing are compared here with second simulations of the chain from the core to OUT0 in ngspice.

| Check | Tolerance | Passed | Run time (s) |
|---|---|---|---|
| noise | 1 dB a group and in total | yes | 19 |
| mismatch | chi-square bounds of 40 samples | yes | 83 |
| headroom | 20 mV a group | no | 22 |

#### Noise against .noise

Every group whose share is at least 0.001 of the total, and the total at 100 Hz, must be within 1 dB of the model. The chain adds back the noise of the res_xhigh_po bodies, which ngspice leaves out.

At sf, -40 C with the card resistance (the model's worst point), the chain ran the sf library at 1.2 V. ngspice leaves out the card's temperature coefficients of the res_xhigh_po body, so the chain takes the card's resistance through longer or shorter segments: [resistor] from 4.45 um to 5.2486 um (7798 ohm against the card's 7798 ohm), [mirror_resistor] from 1.35 um to 1.6046 um (1193 ohm against the card's 1193 ohm). OUT0 is 6.466 uA in the model and 6.163 uA in the chain, and the bodies added back carry 0.049 of the chain's noise.

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise | Within 1 dB |
|---|---|---|---|---|---|
| total at 100 Hz | 4.5e-12 | 5.02e-12 | -0.47 | 1 | yes |
| total at 1000 Hz | 8.8e-13 | 9.85e-13 | -0.49 | 1 | not judged |
| MN1 | 2.72e-12 | 3.05e-12 | -0.49 | 0.607 | yes |
| MP2 | 7.3e-13 | 7.73e-13 | -0.25 | 0.154 | yes |
| MN2 | 5.34e-13 | 6.27e-13 | -0.70 | 0.125 | yes |
| R | 2.12e-13 | 2.37e-13 | -0.49 | 0.0472 | yes |
| MNO0 | 1.29e-13 | 1.43e-13 | -0.45 | 0.0284 | yes |
| MNX | 7.46e-14 | 8.23e-14 | -0.43 | 0.0164 | yes |
| MP1 | 4.68e-14 | 5.27e-14 | -0.52 | 0.0105 | yes |
| DAC | 3.58e-14 | 3.68e-14 | -0.12 | 0.00733 | yes |
| RO | 8.19e-15 | 8.89e-15 | -0.36 | 0.00177 | yes |
| MA | 6.98e-15 | 7.09e-15 | -0.07 | 0.00141 | yes |
| RX | 4.82e-15 | 5.24e-15 | -0.36 | 0.00104 | yes |
| MS2 | not in the model | 3.12e-16 | n/a | 6.21e-05 | negligible |
| MP3 | 2.35e-17 | 2.56e-17 | -0.36 | 5.09e-06 | yes |
| MS1 | not in the model | 1.63e-17 | n/a | 3.25e-06 | negligible |
| DAC series | not in the model | 4.01e-19 | n/a | 7.99e-08 | negligible |
| startup | not in the model | 4.89e-24 | n/a | 9.74e-13 | negligible |
| MC | not in the model | 6.91e-27 | n/a | 1.38e-15 | negligible |

At tt, 27 C with the simulated resistance (the nominal point), the chain ran the tt library at 1.2 V. OUT0 is 9.740 uA in the model and 9.195 uA in the chain, and the bodies added back carry 0.045 of the chain's noise.

| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise | Within 1 dB |
|---|---|---|---|---|---|
| total at 100 Hz | 3.31e-12 | 3.72e-12 | -0.50 | 1 | yes |
| total at 1000 Hz | 5.98e-13 | 6.76e-13 | -0.53 | 1 | not judged |
| MN1 | 2.12e-12 | 2.36e-12 | -0.48 | 0.636 | yes |
| MN2 | 4.37e-13 | 5.08e-13 | -0.65 | 0.137 | yes |
| MP2 | 3.95e-13 | 4.39e-13 | -0.45 | 0.118 | yes |
| R | 1.45e-13 | 1.62e-13 | -0.48 | 0.0437 | yes |
| MNO0 | 1.01e-13 | 1.13e-13 | -0.46 | 0.0303 | yes |
| MNX | 5.86e-14 | 6.43e-14 | -0.40 | 0.0173 | yes |
| MP1 | 2.4e-14 | 2.78e-14 | -0.63 | 0.00748 | yes |
| DAC | 1.98e-14 | 1.99e-14 | -0.03 | 0.00536 | yes |
| MA | 7.9e-15 | 8.47e-15 | -0.30 | 0.00228 | yes |
| RO | 5.57e-15 | 6.16e-15 | -0.44 | 0.00166 | yes |
| RX | 3.28e-15 | 3.59e-15 | -0.40 | 0.000968 | yes |
| MS2 | not in the model | 3.16e-17 | n/a | 8.51e-06 | negligible |
| MP3 | 1.66e-17 | 1.91e-17 | -0.62 | 5.15e-06 | yes |
| MS1 | not in the model | 8.47e-20 | n/a | 2.28e-08 | negligible |
| DAC series | not in the model | 1.58e-21 | n/a | 4.26e-10 | negligible |
| startup | not in the model | 5.45e-24 | n/a | 1.47e-12 | negligible |
| MC | not in the model | 4.06e-27 | n/a | 1.09e-15 | negligible |

#### Mismatch against the chain's Monte Carlo

The chain with two output legs ran in the kit's mismatch corner at 27 C and 1.2 V, 40 samples of seeds 1 to 40, each at codes 7, 8, 25. The worst carry of `budget.carry_steps` is code 7 to 8, where 15 units switch. The model's step sigma is the unit sigma times the square root of the switched units over the units that are on. The nominal step is 0.833 % in the model and 0.813 % as the mean of the samples. A sigma is within the bounds when the chi-square test of 40 samples (95 %) accepts it.

| Figure | Model (%) | Samples (%) | Samples over model | Bounds | Within |
|---|---|---|---|---|---|
| OUT0 at code 25 | 1.641 | 1.689 | 1.029 | 0.779 to 1.221 | yes |
| OUT1 against OUT0 at code 25 | 0.678 | 0.696 | 1.026 | 0.779 to 1.221 | yes |
| step from code 7 to 8 | 0.046 | 0.051 | 1.103 | 0.779 to 1.221 | yes |

#### Headroom against the chain's operating point

The model's least headroom at 1.1 V is -52.4 mV of VDS - VDSAT (DAC), at fs, 85 C with the card resistance and code 24. Every group of the chain's operating point there must be within 20 mV of the model. ngspice leaves out the card's temperature coefficients of the res_xhigh_po body, so the chain takes the card's resistance through longer or shorter segments: [resistor] from 4.45 um to 3.8586 um (5738 ohm against the card's 5733 ohm), [mirror_resistor] from 1.35 um to 1.1691 um (877 ohm against the card's 877 ohm). The chain's least is -9.8 mV (DAC), which misses the headroom row of 50 mV.

| Group | Model (mV) | Chain (mV) | Model less chain (mV) | Within 20 mV |
|---|---|---|---|---|
| MN1 | 660.7 | 651.6 | +9.1 | yes |
| MN2 | 310.4 | 308.8 | +1.7 | yes |
| MA | 246.4 | 266.8 | -20.4 | no |
| MP1 | 55.9 | 67.2 | -11.3 | yes |
| MP2 | 334.6 | 326.6 | +7.9 | yes |
| MP3 | 264.9 | 261.5 | +3.5 | yes |
| DAC | -52.4 | -9.8 | -42.5 | no |
| MNX | 456.5 | 442.5 | +14.0 | yes |
| MNO0 | 68.7 | 92.1 | -23.4 | no |

## Core study of the chosen core

`study/core_study.py --sizing sizing/fukrel_iref.toml --workers 4` wrote the core's subcircuit from the sizing, loaded PG with every DAC unit and its series device for the loop gain, and ran the supply sweeps up and down, four initial-state transients and the double-injection loop gain at every corner, temperature and supply. Its tables are `study/results/fukrel_iref_*`. The study's own rules ask for 60 degrees of phase margin and for every transient to settle on the intended state.

The core study ran 63 points (corner, temperature and supply). Non-zero states found per point: 1. Transients that reach the intended state: 213 of 252. The least phase margin is 22.2 degrees at fs, -40 C, 1.3 V. 63 point(s) break a rule of the study. Not every transient settles on the intended state at 13 point(s): tt, -40 C, 1.3 V; ff, -40 C, 1.2 V; ff, -40 C, 1.3 V; ff, 27 C, 1.3 V; sf, -40 C, 1.2 V; sf, -40 C, 1.3 V; sf, 27 C, 1.3 V; fs, -40 C, 1.3 V; tt_rhigh, -40 C, 1.2 V; tt_rhigh, -40 C, 1.3 V; tt_rhigh, 27 C, 1.3 V; tt_rhigh, 85 C, 1.3 V; tt_rlow, -40 C, 1.3 V.

| Corner | Temperature (C) | Supply (V) | States | Transients reached | Phase margin (degrees) | Verdict |
|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 | 4 of 4 | 27.8649 | phase margin 27.9 deg |
| tt | -40 | 1.2 | 1 | 4 of 4 | 27.3732 | phase margin 27.4 deg |
| tt | -40 | 1.3 | 1 | 1 of 4 | 26.7483 | transients 1/4; phase margin 26.7 deg |
| tt | 27 | 1.1 | 1 | 4 of 4 | 28.051 | phase margin 28.1 deg |
| tt | 27 | 1.2 | 1 | 4 of 4 | 27.5526 | phase margin 27.6 deg |
| tt | 27 | 1.3 | 1 | 4 of 4 | 27.2332 | phase margin 27.2 deg |
| tt | 85 | 1.1 | 1 | 4 of 4 | 28.7829 | phase margin 28.8 deg |
| tt | 85 | 1.2 | 1 | 4 of 4 | 28.0637 | phase margin 28.1 deg |
| tt | 85 | 1.3 | 1 | 4 of 4 | 27.749 | phase margin 27.7 deg |
| ss | -40 | 1.1 | 1 | 4 of 4 | 30.1117 | phase margin 30.1 deg |
| ss | -40 | 1.2 | 1 | 4 of 4 | 29.0096 | phase margin 29.0 deg |
| ss | -40 | 1.3 | 1 | 4 of 4 | 28.5926 | phase margin 28.6 deg |
| ss | 27 | 1.1 | 1 | 4 of 4 | 29.8903 | phase margin 29.9 deg |
| ss | 27 | 1.2 | 1 | 4 of 4 | 28.9121 | phase margin 28.9 deg |
| ss | 27 | 1.3 | 1 | 4 of 4 | 28.5628 | phase margin 28.6 deg |
| ss | 85 | 1.1 | 1 | 4 of 4 | 30.6821 | phase margin 30.7 deg |
| ss | 85 | 1.2 | 1 | 4 of 4 | 29.4695 | phase margin 29.5 deg |
| ss | 85 | 1.3 | 1 | 4 of 4 | 29.0825 | phase margin 29.1 deg |
| ff | -40 | 1.1 | 1 | 4 of 4 | 26.114 | phase margin 26.1 deg |
| ff | -40 | 1.2 | 1 | 1 of 4 | 25.6487 | transients 1/4; phase margin 25.6 deg |
| ff | -40 | 1.3 | 1 | 1 of 4 | 23.213 | transients 1/4; phase margin 23.2 deg |
| ff | 27 | 1.1 | 1 | 4 of 4 | 26.4721 | phase margin 26.5 deg |
| ff | 27 | 1.2 | 1 | 4 of 4 | 26.0724 | phase margin 26.1 deg |
| ff | 27 | 1.3 | 1 | 1 of 4 | 25.6273 | transients 1/4; phase margin 25.6 deg |
| ff | 85 | 1.1 | 1 | 4 of 4 | 27.1851 | phase margin 27.2 deg |
| ff | 85 | 1.2 | 1 | 4 of 4 | 26.6158 | phase margin 26.6 deg |
| ff | 85 | 1.3 | 1 | 4 of 4 | 26.2918 | phase margin 26.3 deg |
| sf | -40 | 1.1 | 1 | 4 of 4 | 33.8233 | phase margin 33.8 deg; headroom 41 mV at MA |
| sf | -40 | 1.2 | 1 | 1 of 4 | 30.726 | transients 1/4; phase margin 30.7 deg |
| sf | -40 | 1.3 | 1 | 1 of 4 | 30.2458 | transients 1/4; phase margin 30.2 deg |
| sf | 27 | 1.1 | 1 | 4 of 4 | 32.0447 | phase margin 32.0 deg |
| sf | 27 | 1.2 | 1 | 4 of 4 | 30.1368 | phase margin 30.1 deg |
| sf | 27 | 1.3 | 1 | 1 of 4 | 29.732 | transients 1/4; phase margin 29.7 deg |
| sf | 85 | 1.1 | 1 | 4 of 4 | 32.2635 | phase margin 32.3 deg |
| sf | 85 | 1.2 | 1 | 4 of 4 | 30.5249 | phase margin 30.5 deg |
| sf | 85 | 1.3 | 1 | 4 of 4 | 30.106 | phase margin 30.1 deg |
| fs | -40 | 1.1 | 1 | 4 of 4 | 24.2635 | phase margin 24.3 deg |
| fs | -40 | 1.2 | 1 | 4 of 4 | 23.4607 | phase margin 23.5 deg |
| fs | -40 | 1.3 | 1 | 1 of 4 | 22.1741 | transients 1/4; phase margin 22.2 deg |
| fs | 27 | 1.1 | 1 | 4 of 4 | 25.1128 | phase margin 25.1 deg |
| fs | 27 | 1.2 | 1 | 4 of 4 | 24.4631 | phase margin 24.5 deg |
| fs | 27 | 1.3 | 1 | 4 of 4 | 23.6101 | phase margin 23.6 deg |
| fs | 85 | 1.1 | 1 | 4 of 4 | 26.5315 | line +2.54 %/V; phase margin 26.5 deg |
| fs | 85 | 1.2 | 1 | 4 of 4 | 25.439 | line +2.54 %/V; phase margin 25.4 deg |
| fs | 85 | 1.3 | 1 | 4 of 4 | 24.9237 | line +2.54 %/V; phase margin 24.9 deg |
| tt_rhigh | -40 | 1.1 | 1 | 4 of 4 | 27.0874 | phase margin 27.1 deg |
| tt_rhigh | -40 | 1.2 | 1 | 1 of 4 | 26.5987 | transients 1/4; phase margin 26.6 deg |
| tt_rhigh | -40 | 1.3 | 1 | 1 of 4 | 24.9713 | transients 1/4; phase margin 25.0 deg |
| tt_rhigh | 27 | 1.1 | 1 | 4 of 4 | 26.9155 | phase margin 26.9 deg |
| tt_rhigh | 27 | 1.2 | 1 | 4 of 4 | 26.5104 | phase margin 26.5 deg |
| tt_rhigh | 27 | 1.3 | 1 | 1 of 4 | 26.0805 | transients 1/4; phase margin 26.1 deg |
| tt_rhigh | 85 | 1.1 | 1 | 4 of 4 | 27.2718 | phase margin 27.3 deg |
| tt_rhigh | 85 | 1.2 | 1 | 4 of 4 | 26.776 | phase margin 26.8 deg |
| tt_rhigh | 85 | 1.3 | 1 | 1 of 4 | 26.4666 | transients 1/4; phase margin 26.5 deg |
| tt_rlow | -40 | 1.1 | 1 | 4 of 4 | 28.9286 | phase margin 28.9 deg |
| tt_rlow | -40 | 1.2 | 1 | 4 of 4 | 28.2949 | phase margin 28.3 deg |
| tt_rlow | -40 | 1.3 | 1 | 1 of 4 | 27.9058 | transients 1/4; phase margin 27.9 deg |
| tt_rlow | 27 | 1.1 | 1 | 4 of 4 | 29.5985 | phase margin 29.6 deg |
| tt_rlow | 27 | 1.2 | 1 | 4 of 4 | 28.8308 | phase margin 28.8 deg |
| tt_rlow | 27 | 1.3 | 1 | 4 of 4 | 28.5145 | phase margin 28.5 deg |
| tt_rlow | 85 | 1.1 | 1 | 4 of 4 | 30.9688 | phase margin 31.0 deg |
| tt_rlow | 85 | 1.2 | 1 | 4 of 4 | 29.6624 | phase margin 29.7 deg |
| tt_rlow | 85 | 1.3 | 1 | 4 of 4 | 29.2447 | phase margin 29.2 deg |

At 1.2 V the study's least phase margin is 23.5 degrees at fs, -40 C. The model gives 29.8 degrees there before its error of 5 degrees is taken off, +6.3 degrees from the study, more than the error that the search allows for.

## Can the block meet the noise and the area

Not in the block model, as far as these runs reach. No recorded run found a sizing that meets every constraint, with or without the noise. The least noise of any recorded point inside 20000 um2 is 3.9e-12 /Hz (`sizing/attempts/replica_noise_seed31.toml`, +5.9 dB over the limit), and it misses other constraints as listed above. The least area found that meets the noise with its margin, and every constraint but the phase margin, is the replica attempt's. The phase margin of the core loop with the DAC on PG is the constraint that no run inside the area met together with the trim and the noise, so the noise rows and the optimiser's row stay open in `signoff/pending` with these figures.

# Block budget of fukrel_iref

Made by `python scripts/block_budget.py` at commit f25db7f04c93.

`fukrel budget SIZING` computes, from the same device tables and small-signal circuit as the noise model, the mismatch of OUT0 and of the legs, the line sensitivity, the headroom, the trim codes, the carry step, the quiescent current and an area estimate, each at its worst corner and temperature. Mismatch is the sum of every device's and resistor's current sigma, from the kit's coefficients, through its gain to OUT0. The line sensitivity is the change of OUT0 for 1 V more supply in the small-signal circuit. The headroom counts the drop of the series devices, whose body bias is taken in through gmbs/gm, and holds every device but the series switches, as the core study does.

## Against second simulations

| Figure | Model | Second simulation | Source of the second figure |
|---|---|---|---|
| copy current sigma, fukrel_core, tt, 27 C | 4.01 % | 4.18 % | `signoff sim signoff/fukrel_iref.toml core_op --samples 300`, 300 samples on the extracted core |
| line sensitivity, fukrel_core, tt, 27 C, 1.2 V | +0.134 %/V | +0.107 %/V | the core report's swept figure on the extracted core |
| core gain from MN1 to the copy | 1.04 | 1.30 | the core report's hand figure a/(b + IR - a) |
| area of fukrel_core | 3599 um2 | 3547 um2 | the laid-out cell, `fukrel_core.area_um2` of the last sign-off run |
| leg ratio sigma, noise_bound.toml, tt, 27 C | 1.263 % | 1.317 % | 40 samples of the chain with two legs in the mismatch corner, seeds 1 to 40 |
| OUT0 sigma, noise_bound.toml, tt, 27 C | 2.275 % | 1.902 % | the same samples |
| step from code 31 to 32 | 0.680 % | 0.661 % | mean of the same samples |
| sigma of that step | 0.060 % | 0.056 % | the same samples |

The headroom of the core at sf, -40 C and 1.1 V, against the device table of the core study:

| Device | Model (mV) | Core study (mV) |
|---|---|---|
| MN1 | 443 | 443 |
| MN2 | 417 | 414 |
| MA | 221 | 213 |
| MP1 | 305 | 258 |
| MP2 | 305 | 258 |
| MP3 | 718 | 725 |

The area estimate counts every device and dummy with 0.5 um of spacing all round and 0.6 um for the gate pad, every resistor segment with 2 um for its heads, and a 1.2 um ring round each of three blocks. These spacings are assumptions about the core layout, not taken from its script.

## noise_bound.toml

The figures below are `fukrel budget` on the sizing that the noise search found, worst first.

| Figure | Value | Limit | Where | Meets |
|---|---|---|---|---|
| area_um2 | 4.714e+04 | at most 20000 | estimate | no |
| headroom_mv | -108.4 | at least 50 | DAC at fs, 85 C, card resistance, 1.1 V | no |
| quiescent_ua | 55.82 | at most 25 | tt_rlow, 85 C, card resistance (stretch row) | no |
| trim_code_minus3sigma | -1 | codes 2 to 61 | tt_rhigh, 27 C, 1.2 V, simulated resistance (room -1) | no |
| trim_code_minus3sigma | -1 | codes 2 to 61 | tt_rhigh, 27 C, 1.2 V, card resistance (room -1) | no |
| leg_ratio_sigma_pct | 1.318 | at most 1 | tt_rhigh, -40 C, card resistance | no |
| carry_step_pct | 0.9177 | at most 1 | code 7 to 8, three sigma of the switched units, nominal 0.862 % | yes |
| trim_code | 58 | codes 2 to 61 | tt_rhigh, 27 C, 1.2 V, simulated resistance (room 5) | yes |
| trim_code | 58 | codes 2 to 61 | tt_rhigh, 27 C, 1.2 V, card resistance (room 5) | yes |
| trim_code_plus3sigma | 5 | codes 2 to 61 | tt_rlow, 27 C, 1.2 V, simulated resistance (room 5) | yes |
| trim_code_plus3sigma | 5 | codes 2 to 61 | tt_rlow, 27 C, 1.2 V, card resistance (room 5) | yes |
| line_pct_per_v | 1.537 | at most 5 | fs, 85 C, card resistance | yes |
| trim_code_minus3sigma | 56 | codes 2 to 61 | ss, 27 C, 1.2 V, simulated resistance (room 7) | yes |
| trim_code_minus3sigma | 56 | codes 2 to 61 | ss, 27 C, 1.2 V, card resistance (room 7) | yes |
| trim_code_minus3sigma | 52 | codes 2 to 61 | sf, 27 C, 1.2 V, simulated resistance (room 11) | yes |
| trim_code_minus3sigma | 52 | codes 2 to 61 | sf, 27 C, 1.2 V, card resistance (room 11) | yes |
| trim_code | 13 | codes 2 to 61 | tt_rlow, 27 C, 1.2 V, simulated resistance (room 13) | yes |
| trim_code | 13 | codes 2 to 61 | tt_rlow, 27 C, 1.2 V, card resistance (room 13) | yes |
| trim_code_plus3sigma | 47 | codes 2 to 61 | tt_rhigh, 27 C, 1.2 V, simulated resistance (room 16) | yes |
| trim_code_plus3sigma | 47 | codes 2 to 61 | tt_rhigh, 27 C, 1.2 V, card resistance (room 16) | yes |
| trim_code_minus3sigma | 46 | codes 2 to 61 | tt, 27 C, 1.2 V, simulated resistance (room 17) | yes |
| trim_code_minus3sigma | 46 | codes 2 to 61 | tt, 27 C, 1.2 V, card resistance (room 17) | yes |
| trim_code_plus3sigma | 18 | codes 2 to 61 | ff, 27 C, 1.2 V, simulated resistance (room 18) | yes |
| trim_code_plus3sigma | 18 | codes 2 to 61 | ff, 27 C, 1.2 V, card resistance (room 18) | yes |
| trim_code | 44 | codes 2 to 61 | ss, 27 C, 1.2 V, simulated resistance (room 19) | yes |
| trim_code | 44 | codes 2 to 61 | ss, 27 C, 1.2 V, card resistance (room 19) | yes |
| trim_code_minus3sigma | 42 | codes 2 to 61 | fs, 27 C, 1.2 V, simulated resistance (room 21) | yes |
| trim_code_minus3sigma | 42 | codes 2 to 61 | fs, 27 C, 1.2 V, card resistance (room 21) | yes |
| trim_code | 41 | codes 2 to 61 | sf, 27 C, 1.2 V, simulated resistance (room 22) | yes |
| trim_code | 41 | codes 2 to 61 | sf, 27 C, 1.2 V, card resistance (room 22) | yes |
| trim_code_plus3sigma | 22 | codes 2 to 61 | fs, 27 C, 1.2 V, simulated resistance (room 22) | yes |
| trim_code_plus3sigma | 22 | codes 2 to 61 | fs, 27 C, 1.2 V, card resistance (room 22) | yes |
| trim_code_minus3sigma | 22 | codes 2 to 61 | tt_rlow, 27 C, 1.2 V, simulated resistance (room 22) | yes |
| trim_code_minus3sigma | 22 | codes 2 to 61 | tt_rlow, 27 C, 1.2 V, card resistance (room 22) | yes |
| trim_code_plus3sigma | 25 | codes 2 to 61 | tt, 27 C, 1.2 V, simulated resistance (room 25) | yes |
| trim_code_plus3sigma | 25 | codes 2 to 61 | tt, 27 C, 1.2 V, card resistance (room 25) | yes |
| trim_code_minus3sigma | 38 | codes 2 to 61 | ff, 27 C, 1.2 V, simulated resistance (room 25) | yes |
| trim_code_minus3sigma | 38 | codes 2 to 61 | ff, 27 C, 1.2 V, card resistance (room 25) | yes |
| trim_code | 27 | codes 2 to 61 | ff, 27 C, 1.2 V, simulated resistance (room 27) | yes |
| trim_code | 27 | codes 2 to 61 | ff, 27 C, 1.2 V, card resistance (room 27) | yes |
| trim_code | 35 | codes 2 to 61 | tt, 27 C, 1.2 V, simulated resistance (room 28) | yes |
| trim_code | 35 | codes 2 to 61 | tt, 27 C, 1.2 V, card resistance (room 28) | yes |
| trim_code_plus3sigma | 34 | codes 2 to 61 | ss, 27 C, 1.2 V, simulated resistance (room 29) | yes |
| trim_code_plus3sigma | 34 | codes 2 to 61 | ss, 27 C, 1.2 V, card resistance (room 29) | yes |
| trim_code_plus3sigma | 31 | codes 2 to 61 | sf, 27 C, 1.2 V, simulated resistance (room 31) | yes |
| trim_code_plus3sigma | 31 | codes 2 to 61 | sf, 27 C, 1.2 V, card resistance (room 31) | yes |
| trim_code | 31 | codes 2 to 61 | fs, 27 C, 1.2 V, simulated resistance (room 31) | yes |
| trim_code | 31 | codes 2 to 61 | fs, 27 C, 1.2 V, card resistance (room 31) | yes |
| out_sigma_pct | 2.275 | none | tt, 27 C | n/a |
| out_sigma_pct_worst | 2.346 | none | tt_rhigh, -40 C, card resistance | n/a |

# Extracted fukrel_core report

These figures come from the sign-off run of commit 95407ff on 2026-12-25 13:11 UTC, whose verdict was OPEN. The testbench `benches/core_op.sp` ran on the netlist that Magic extracted from the layout, with capacitances. The report is written by `scripts/core_report.py` from that run's logs.

## Corners

| Corner | Temp (C) | VDD (V) | Copy current (uA) | Line (%/V) | Line, hand (%/V) | VDS - VDSAT (mV) | Start-up share (%) | Restart spread (%) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 0.378 | 0.458 | 0.941 | 157 | 9.80e-05 | 0 |
| tt | -40 | 1.2 | 0.378 | 0.458 | 0.369 | 258 | 1.07e-04 | 0 |
| tt | 27 | 1.1 | 0.436 | 0.764 | 1.84 | 183 | 8.49e-05 | 2.29e-04 |
| tt | 27 | 1.2 | 0.437 | 0.764 | 0.653 | 283 | 9.24e-05 | 4.58e-04 |
| tt | 85 | 1.1 | 0.496 | 1.2 | 3.37 | 163 | 7.47e-05 | 0.00585 |
| tt | 85 | 1.2 | 0.497 | 1.2 | 1.08 | 263 | 8.12e-05 | 0.00161 |
| tt | 85 | 1.3 | 0.497 | 1.2 | 0.465 | 275 | 8.79e-05 | 0.00121 |
| ss | -40 | 1.1 | 0.379 | 0.471 | 1.21 | 78.5 | 9.77e-05 | 5.28e-04 |
| ss | -40 | 1.2 | 0.379 | 0.471 | 0.389 | 180 | 1.06e-04 | 0.00106 |
| ss | 27 | 1.1 | 0.437 | 0.843 | 2.24 | 105 | 8.46e-05 | 2.29e-04 |
| ss | 27 | 1.2 | 0.438 | 0.843 | 0.7 | 206 | 9.21e-05 | 9.14e-04 |
| ss | 85 | 1.1 | 0.497 | 1.46 | 4.29 | 118 | 7.44e-05 | 2.01e-04 |
| ss | 85 | 1.2 | 0.498 | 1.46 | 1.25 | 219 | 8.10e-05 | 0.00301 |
| ss | 85 | 1.3 | 0.499 | 1.46 | 0.504 | 297 | 8.76e-05 | 8.02e-04 |
| ff | -40 | 1.1 | 0.377 | 0.472 | 0.887 | 233 | 9.82e-05 | 5.31e-04 |
| ff | -40 | 1.2 | 0.377 | 0.472 | 0.383 | 334 | 1.07e-04 | 5.31e-04 |
| ff | 27 | 1.1 | 0.435 | 0.691 | 1.57 | 226 | 8.51e-05 | 4.60e-04 |
| ff | 27 | 1.2 | 0.435 | 0.691 | 0.604 | 305 | 9.27e-05 | 0.00138 |
| ff | 85 | 1.1 | 0.495 | 1.04 | 2.75 | 177 | 7.52e-05 | 4.04e-04 |
| ff | 85 | 1.2 | 0.496 | 1.04 | 0.941 | 253 | 8.20e-05 | 0 |
| ff | 85 | 1.3 | 0.496 | 1.04 | 0.427 | 253 | 8.88e-05 | 2.02e-04 |
| sf | -40 | 1.1 | 0.378 | 0.418 | 1.5 | 30.4 | 9.80e-05 | 0 |
| sf | -40 | 1.2 | 0.378 | 0.418 | 0.356 | 133 | 1.07e-04 | 2.65e-04 |
| sf | 27 | 1.1 | 0.436 | 0.466 | 1.24 | 59.1 | 8.48e-05 | 0 |
| sf | 27 | 1.2 | 0.437 | 0.466 | 0.386 | 161 | 9.24e-05 | 2.29e-04 |
| sf | 85 | 1.1 | 0.496 | 0.758 | 2.01 | 75 | 7.58e-05 | 0 |
| sf | 85 | 1.2 | 0.497 | 0.758 | 0.637 | 177 | 8.27e-05 | 0 |
| sf | 85 | 1.3 | 0.497 | 0.758 | 0.284 | 245 | 8.98e-05 | 6.04e-04 |
| fs | -40 | 1.1 | 0.377 | 0.78 | 1.84 | 214 | 9.80e-05 | 0.00238 |
| fs | -40 | 1.2 | 0.378 | 0.78 | 0.673 | 314 | 1.07e-04 | 5.29e-04 |
| fs | 27 | 1.1 | 0.436 | 1.19 | 3.35 | 166 | 8.49e-05 | 0 |
| fs | 27 | 1.2 | 0.437 | 1.19 | 1.08 | 266 | 9.24e-05 | 0.00137 |
| fs | 85 | 1.1 | 0.495 | 2.05 | 6.41 | 114 | 7.47e-05 | 4.04e-04 |
| fs | 85 | 1.2 | 0.497 | 2.05 | 1.81 | 214 | 8.12e-05 | 0.00221 |
| fs | 85 | 1.3 | 0.497 | 2.05 | 0.7 | 250 | 8.78e-05 | 4.02e-04 |
| tt_rhigh | -40 | 1.1 | 0.324 | 0.379 | 0.699 | 183 | 1.14e-04 | 3.09e-04 |
| tt_rhigh | -40 | 1.2 | 0.324 | 0.379 | 0.305 | 284 | 1.24e-04 | 0.0278 |
| tt_rhigh | 27 | 1.1 | 0.375 | 0.584 | 1.25 | 216 | 9.88e-05 | 2.67e-04 |
| tt_rhigh | 27 | 1.2 | 0.375 | 0.584 | 0.49 | 316 | 1.08e-04 | 5.33e-04 |
| tt_rhigh | 85 | 1.1 | 0.427 | 0.846 | 2.09 | 200 | 8.68e-05 | 2.34e-04 |
| tt_rhigh | 85 | 1.2 | 0.427 | 0.846 | 0.747 | 269 | 9.45e-05 | 4.68e-04 |
| tt_rhigh | 85 | 1.3 | 0.428 | 0.846 | 0.352 | 269 | 1.02e-04 | 2.34e-04 |
| tt_rlow | -40 | 1.1 | 0.452 | 0.605 | 1.42 | 124 | 8.19e-05 | 2.21e-04 |
| tt_rlow | -40 | 1.2 | 0.452 | 0.605 | 0.487 | 225 | 8.92e-05 | 0 |
| tt_rlow | 27 | 1.1 | 0.521 | 1.13 | 3.11 | 141 | 7.11e-05 | 3.84e-04 |
| tt_rlow | 27 | 1.2 | 0.521 | 1.13 | 0.972 | 242 | 7.74e-05 | 0.00422 |
| tt_rlow | 85 | 1.1 | 0.59 | 2.06 | 6.47 | 115 | 6.27e-05 | 3.39e-04 |
| tt_rlow | 85 | 1.2 | 0.592 | 2.06 | 1.8 | 215 | 6.81e-05 | 0.00203 |
| tt_rlow | 85 | 1.3 | 0.593 | 2.06 | 0.691 | 282 | 7.37e-05 | 6.75e-04 |

## Line sensitivity by hand at tt, 27 C and 1.2 V

With the drains equalised, the core current moves with the supply only through the small shift of xd against NG. MA's drain is PG, which follows VDD, and MP3's source-drain voltage is fixed while MP1's follows VDD, so xd falls against NG by (gds/gm of MA) + (ID/gm of MA)(gds/ID of MP2) per volt. MN1 then loses gds/ID times that shift, and the beta multiplier turns a relative error of MN1 into a relative change of its current with the gain a/(b + IR - a), where a and b are ID/gm of MN1 and MN2. In weak inversion that gain tends to 1/ln K.

| Term | Value |
|---|---|
| gds/ID of MN1 | 0.1998 /V |
| shift of xd against NG | 0.009269 V/V |
| ID/gm of MN1 (a) | 46.4 mV |
| ID/gm of an MN2 unit (b) | 36.57 mV |
| IR across R | 90.44 mV |
| core gain a/(b + IR - a) | 0.576 (1/ln K = 0.721) |
| line by hand, core gain | 0.653 %/V |
| line by hand, 1/ln K | 0.134 %/V |
| line swept by the testbench | 0.764 %/V |

## Mismatch, 40 samples at tt and 27 C

| Figure | Least | Mean | Greatest |
|---|---|---|---|
| Copy current (uA) | 0.426 | 0.438 | 0.449 |
| Line (%/V) | 0.703 | 0.77 | 0.834 |
| Line, hand (%/V) | 0.622 | 0.656 | 0.715 |
| VDS - VDSAT (mV) | 274 | 283 | 288 |
| Start-up share (%) | 8.97e-05 | 9.21e-05 | 9.46e-05 |
| Restart spread (%) | 2.24e-04 | 5.48e-04 | 9.22e-04 |

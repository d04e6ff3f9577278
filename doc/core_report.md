# Extracted fukrel_core report

These figures come from the sign-off run of commit 9283e10 on 2026-12-24 23:55 UTC, whose verdict was OPEN. The testbench `benches/core_op.sp` ran on the netlist that Magic extracted from the layout, with capacitances. The report is written by `scripts/core_report.py` from that run's logs.

## Corners

| Corner | Temp (C) | VDD (V) | Copy current (uA) | Line (%/V) | Line, hand (%/V) | VDS - VDSAT (mV) | Start-up share (%) | Restart spread (%) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 0.976 | 0.127 | 0.16 | 345 | 2.84e-05 | 0.00236 |
| tt | -40 | 1.2 | 0.976 | 0.127 | 0.152 | 441 | 3.10e-05 | 9.22e-04 |
| tt | 27 | 1.1 | 1.17 | 0.107 | 0.125 | 386 | 2.39e-05 | 0.00172 |
| tt | 27 | 1.2 | 1.17 | 0.107 | 0.12 | 386 | 2.60e-05 | 0.00172 |
| tt | 85 | 1.1 | 1.33 | 0.0941 | 0.104 | 342 | 3.25e-05 | 7.53e-04 |
| tt | 85 | 1.2 | 1.33 | 0.0941 | 0.0999 | 342 | 3.65e-05 | 7.53e-04 |
| tt | 85 | 1.3 | 1.33 | 0.0941 | 0.0974 | 342 | 4.07e-05 | 0.0015 |
| ss | -40 | 1.1 | 0.979 | 0.134 | 0.178 | 265 | 2.84e-05 | 0.00664 |
| ss | -40 | 1.2 | 0.979 | 0.134 | 0.161 | 365 | 3.09e-05 | 0.00245 |
| ss | 27 | 1.1 | 1.17 | 0.12 | 0.134 | 340 | 2.37e-05 | 8.55e-04 |
| ss | 27 | 1.2 | 1.17 | 0.12 | 0.125 | 406 | 2.59e-05 | 0.00256 |
| ss | 85 | 1.1 | 1.34 | 0.0899 | 0.109 | 362 | 2.26e-05 | 0 |
| ss | 85 | 1.2 | 1.34 | 0.0899 | 0.103 | 362 | 2.48e-05 | 0 |
| ss | 85 | 1.3 | 1.34 | 0.0899 | 0.1 | 362 | 2.70e-05 | 0.0015 |
| ff | -40 | 1.1 | 0.974 | 0.127 | 0.15 | 420 | 2.85e-05 | 0.00175 |
| ff | -40 | 1.2 | 0.974 | 0.127 | 0.145 | 421 | 3.11e-05 | 0.00349 |
| ff | 27 | 1.1 | 1.16 | 0.112 | 0.12 | 366 | 2.44e-05 | 0.00172 |
| ff | 27 | 1.2 | 1.16 | 0.112 | 0.116 | 366 | 2.67e-05 | 8.61e-04 |
| ff | 85 | 1.1 | 1.32 | 0.0794 | 0.101 | 260 | 9.63e-05 | 0.00302 |
| ff | 85 | 1.2 | 1.32 | 0.0794 | 0.0974 | 260 | 1.12e-04 | 0.00378 |
| ff | 85 | 1.3 | 1.32 | 0.0794 | 0.0953 | 260 | 1.29e-04 | 0.00151 |
| sf | -40 | 1.1 | 0.976 | 0.14 | 0.194 | 213 | 2.84e-05 | 0.00133 |
| sf | -40 | 1.2 | 0.976 | 0.14 | 0.168 | 314 | 3.10e-05 | 3.07e-04 |
| sf | 27 | 1.1 | 1.16 | 0.107 | 0.141 | 289 | 2.62e-05 | 0 |
| sf | 27 | 1.2 | 1.17 | 0.107 | 0.129 | 358 | 2.88e-05 | 8.58e-04 |
| sf | 85 | 1.1 | 1.33 | 0.0866 | 0.113 | 314 | 2.72e-04 | 7.54e-04 |
| sf | 85 | 1.2 | 1.33 | 0.0866 | 0.106 | 314 | 3.15e-04 | 0.00678 |
| sf | 85 | 1.3 | 1.33 | 0.0866 | 0.103 | 314 | 3.65e-04 | 0.00151 |
| fs | -40 | 1.1 | 0.977 | 0.144 | 0.149 | 407 | 2.84e-05 | 0.00706 |
| fs | -40 | 1.2 | 0.977 | 0.144 | 0.144 | 436 | 3.10e-05 | 0.00297 |
| fs | 27 | 1.1 | 1.17 | 0.12 | 0.12 | 308 | 2.38e-05 | 0.00257 |
| fs | 27 | 1.2 | 1.17 | 0.12 | 0.115 | 307 | 2.59e-05 | 0.00428 |
| fs | 85 | 1.1 | 1.33 | 0.0939 | 0.101 | 199 | 2.14e-05 | 7.51e-04 |
| fs | 85 | 1.2 | 1.33 | 0.0939 | 0.0965 | 199 | 2.34e-05 | 0.0015 |
| fs | 85 | 1.3 | 1.33 | 0.0939 | 0.094 | 199 | 2.54e-05 | 0 |
| tt_rhigh | -40 | 1.1 | 0.829 | 0.135 | 0.166 | 360 | 3.35e-05 | 0.00133 |
| tt_rhigh | -40 | 1.2 | 0.83 | 0.135 | 0.158 | 436 | 3.65e-05 | 0.0041 |
| tt_rhigh | 27 | 1.1 | 0.983 | 0.106 | 0.128 | 380 | 2.84e-05 | 0.00193 |
| tt_rhigh | 27 | 1.2 | 0.983 | 0.106 | 0.124 | 380 | 3.09e-05 | 6.11e-04 |
| tt_rhigh | 85 | 1.1 | 1.12 | 0.0986 | 0.106 | 336 | 4.61e-05 | 8.96e-04 |
| tt_rhigh | 85 | 1.2 | 1.12 | 0.0986 | 0.102 | 336 | 5.23e-05 | 8.96e-04 |
| tt_rhigh | 85 | 1.3 | 1.12 | 0.0986 | 0.0998 | 336 | 5.91e-05 | 0.00448 |
| tt_rlow | -40 | 1.1 | 1.18 | 0.123 | 0.156 | 326 | 2.35e-05 | 8.45e-04 |
| tt_rlow | -40 | 1.2 | 1.18 | 0.123 | 0.146 | 427 | 2.56e-05 | 0.00254 |
| tt_rlow | 27 | 1.1 | 1.43 | 0.105 | 0.123 | 390 | 1.95e-05 | 7.00e-04 |
| tt_rlow | 27 | 1.2 | 1.43 | 0.105 | 0.117 | 392 | 2.12e-05 | 0.0028 |
| tt_rlow | 85 | 1.1 | 1.64 | 0.0886 | 0.104 | 349 | 2.25e-05 | 6.11e-04 |
| tt_rlow | 85 | 1.2 | 1.64 | 0.0886 | 0.0983 | 349 | 2.49e-05 | 0.00244 |
| tt_rlow | 85 | 1.3 | 1.64 | 0.0886 | 0.0953 | 349 | 2.76e-05 | 0 |

## Line sensitivity by hand at tt, 27 C and 1.2 V

With the drains equalised, the core current moves with the supply only through the small shift of xd against NG. MA's drain is PG, which follows VDD, and MP3's source-drain voltage is fixed while MP1's follows VDD, so xd falls against NG by (gds/gm of MA) + (ID/gm of MA)(gds/ID of MP2) per volt. MN1 then loses gds/ID times that shift, and the beta multiplier turns a relative error of MN1 into a relative change of its current with the gain a/(b + IR - a), where a and b are ID/gm of MN1 and MN2. In weak inversion that gain tends to 1/ln K.

| Term | Value |
|---|---|
| gds/ID of MN1 | 0.1073 /V |
| shift of xd against NG | 0.008587 V/V |
| ID/gm of MN1 (a) | 58.36 mV |
| ID/gm of an MN2 unit (b) | 44.89 mV |
| IR across R | 58.31 mV |
| core gain a/(b + IR - a) | 1.3 (1/ln K = 0.721) |
| line by hand, core gain | 0.12 %/V |
| line by hand, 1/ln K | 0.0665 %/V |
| line swept by the testbench | 0.107 %/V |

## Mismatch, 40 samples at tt and 27 C

| Figure | Least | Mean | Greatest |
|---|---|---|---|
| Copy current (uA) | 1.05 | 1.16 | 1.23 |
| Line (%/V) | 0.0708 | 0.116 | 0.186 |
| Line, hand (%/V) | 0.114 | 0.121 | 0.128 |
| VDS - VDSAT (mV) | 382 | 385 | 388 |
| Start-up share (%) | 2.46e-05 | 2.62e-05 | 2.89e-05 |
| Restart spread (%) | 0 | 0.00394 | 0.0421 |

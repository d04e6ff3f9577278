# fukrel_iref block report

The block is emitted from `sizing/fukrel_iref.toml` as `xschem/fukrel_iref.sch`: the core as a subcell, the trim DAC with its switches and their inverters, MNX and the four output legs MNO0 to MNO3 with their degeneration, and the dummies. It has no layout yet, so every row of the specification runs on its schematic netlist (434 instances with the core's), as the item `ROW/schematic` of the sign-off run. The figures below come from the sign-off run (`make`) of commit 4c09f4d on 2026-12-25, which took 5 minutes 23 seconds on 8 cores, unless a row says otherwise.

## Benches

| Bench | Deck | What it measures |
|---|---|---|
| dc | `benches/dc.sp` | the trim code found at 27 C and 1.2 V and held at every temperature and supply, the post-trim error, the largest step over every code, the line at the held code, the leg ratios, the quiescent current and every MNO's VDS - VDSAT with its output at 0.4 V |
| noise | `benches/noise.py` | the relative noise of OUT0 at 100 Hz at the held code, with the thermal noise of every res_xhigh_po body that it reads from the netlist added back, and the resistors' part on its own |
| startup | `benches/startup.sp` | the time at which OUT0 last enters ±1 % of its value at 60 us after a 10 us supply ramp, or 60 us where OUT0 ends more than 2 % from the DC operating point |
| tc | `benches/tc.sp` | the box TC of OUT0 from -40 C to 85 C at the held code, simulated and with the card's resistor coefficients applied by hand |

Every bench finds the code the same way, as a production tester would: a successive approximation from TRIM[5] down with every output at 0.6 V, keeping a bit while OUT0 stays at or below 10 uA, then the nearer to 10 uA of that code and its two neighbours. The search runs at 27 C and 1.2 V, and the code is then held at the run's temperature and supply (design review row S1).

## Rows on the schematic

| Row | Worst figure | Where | Limit | Met |
|---|---|---|---|---|
| trim_error | -9.89 % | tt_rhigh, 27 C (code 63, the end of the range) | ±1.5 % | no |
| trim_error_mc | -0.62 % | tt, 27 C, sample 34 | ±1.5 % | yes |
| trim_lsb | 1.075 % | tt_rhigh, 27 C (code 0 to 1) | 1 % | no, at 6 of 7 corners |
| trim_lsb_mc | 1.141 % | tt, 27 C, sample 13 | 1 % | no, in all 40 samples |
| line_sensitivity | +7.86 %/V | fs, 85 C | ±5 %/V | no, at 1 of 21 points |
| line_sensitivity_mc | +2.07 %/V | tt, 27 C, sample 17 | ±5 %/V | yes |
| noise_100hz | 4.53e-12 /Hz | ss, -40 C | 1e-12 /Hz | no, at every point |
| noise_100hz_mc | 3.93e-12 /Hz | tt, 27 C, sample 34 | 1e-12 /Hz | no, in every sample |
| leg_ratio_1_sigma | 0.0089 | tt, 27 C, 40 samples | 0.01 | yes |
| leg_ratio_2_sigma | 0.0088 | tt, 27 C, 40 samples | 0.01 | yes |
| leg_ratio_3_sigma | 0.0082 | tt, 27 C, 40 samples | 0.01 | yes |
| startup_time | 16.76 us | fs, -40 C | 20 us | yes |
| startup_time_mc | 13.28 us | tt, 27 C, sample 2 | 20 us | yes |
| tc (stretch) | 2398 ppm/C | tt_rlow | 1500 ppm/C | no, at every corner |
| quiescent_current (stretch) | 30.7 uA | tt_rlow, 85 C | 25 uA | no, at 10 of 21 points |
| leg ratio sigmas (stretch) | 0.0089 | tt, 27 C | 0.003 | no |

The area and the noise prediction need the layout, and the rows of the core (`doc/core_report.md`) run on the extracted core. The dc bench keeps every MNO at 99.9 mV or more of VDS - VDSAT with its output at 0.4 V (tt_rhigh, 85 C), but no row of the specification judges that figure yet.

The trim misses come from one cause. The DAC base is drawn as devices of 20 um of width, as the architecture allows and the search's instance count assumes, and at that width pfet_01v8_lvt carries about 14 % less current per um than the 1 um unit that the block model takes (design review row P18). The base then acts as about 94 units instead of 111. OUT0 at the design code 25 is 7.95 uA at tt, 27 C, the codes land near 56, the range ends at tt_rhigh, and the first step, 1/94, is over 1 %. The line misses at fs, 85 C only. The noise misses everywhere, as the block model predicted (`doc/optimiser.md`).

## Second looks at the figures

| Figure | Second look | Result | Where |
|---|---|---|---|
| trim code | the 64-code sweep, and a second simulation driving codes 0, 1, 31, 32, 55, 56, 57 and 63 bit by bit | the search's code is the sweep's code nearest 10 uA (56 at tt, 27 C), and the bit-by-bit currents match the sweep within 2e-4 | `tests/test_dc_bench.py` |
| line | separate operating points at 1.1, 1.2 and 1.3 V at 85 C with the code held from 27 C | line, OUT0, leg ratios and quiescent current match; the MNO replicas read within 3 mV of the real devices | `tests/test_dc_bench.py` |
| start-up time | OUT0 written with `wrdata` at tt, 27 C, and its last crossing of the ±1 % band found again in Python | within 0.01 us | `tests/test_startup_bench.py` |
| noise | the block model at tt, 27 C, code 56 | bench 3.73e-12 /Hz at 10.01 uA against 3.01e-12 /Hz at 11.72 uA in the model, +0.93 dB; the model takes unit devices for the DAC base, which carries more current (P18) | `tests/test_noise_bench.py` |
| resistors' added noise | 4kT/R by hand for one segment | within 0.05 % in total and 0.01 % for the body part | `tests/test_noise_bench.py` |
| TC | three operating points at -40, 27 and 85 C by hand, and a second simulation with every res_xhigh_po segment lengthened by the card's ratio | within 1e-3; the card figure by hand reads 4745 ppm/C against 4929 ppm/C from the lengthened segments at tt | `tests/test_tc_bench.py` |

## Faults

| Fault | Planted as | Row | Result |
|---|---|---|---|
| startup_removed | `tests/faults/startup_removed.patch` takes MSU out of the core schematic | startup_time | caught: the bench gives 60 us where the clean schematic starts in 12.4 to 16.8 us |
| msb_half_width | `tests/faults/msb_half_width.patch` draws the 32 units of the MSB leg at half their width | trim_error | not caught: the clean schematic already misses the row at tt_rhigh (-9.89 %), so signoff reports that the fault can catch nothing; the model predicts -3.88 % faulted against -0.25 % clean there |
| output_mirror_quarter | `tests/faults/output_mirror_quarter.patch` draws MNX and MNO0 to MNO3 at half their W and half their L | noise_100hz | not caught: the clean schematic already misses the row at every point; the model predicts +0.56 dB at sf, -40 C (4.50e-12 against 3.96e-12 /Hz) |

The two block patches are written by `tests/faults/make_block_patches.sh` from the emitted schematic, and `tests/test_block_faults.py` checks that every patch still applies and that the generator reproduces them. The architecture wants each fault to fail a row of its own at the point of its largest predicted failure, which the clean design meets too. No such row exists while the clean schematic misses trim_error and noise_100hz, so the two faults run against the specification's rows and stay in `signoff/pending` as `fukrel_iref:faults:msb_half_width` and `fukrel_iref:faults:output_mirror_quarter`.

The model's predictions come from `python scripts/fault_predictions.py` at commit 4c09f4d, which prints the table of every corner. The half-width MSB leaves 16 units fewer from code 32 up, so only tt_rhigh, whose code is above 47, cannot reach 10 uA. With MSU taken out of a copy of the netlist, the core did not start within 60 us at tt, ff or fs at -40, 27 or 85 C. In a 2 ms run, fs at 85 C started by leakage after about 1.82 ms, and ff at 85 C had not started at 2 ms, so leakage does not start the core within 20 us at these corners.

## What is not run

Nothing runs on an extracted netlist of the block, because it has no layout. The output legs are not swept from 0.4 V to VDD (design review row S2). The start-up bench overshoots to 14.9 uA, 1.48 times the final OUT0, before it settles, and no row judges the overshoot.

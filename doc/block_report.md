# fukrel_iref block report

The block is emitted from `sizing/fukrel_iref.toml` as `xschem/fukrel_iref.sch`: the core as a subcell, the trim DAC with its switches and their inverters, MNX and the four output legs MNO0 to MNO3 with their degeneration, and the dummies. It has no layout yet, so every row of the specification runs on its schematic netlist (437 instances with the core's), as the item `ROW/schematic` of the sign-off run. The figures below come from the sign-off run (`make`) of commit 0d79f10 on 2026-12-25, on 6 cores while another run took the other two (the spec check took 419 s and the faults 366 s), unless a row says otherwise.

## Benches

| Bench | Deck | What it measures |
|---|---|---|
| dc | `benches/dc.sp` | the trim code found at 27 C and 1.2 V and held at every temperature and supply, the post-trim error, the largest step over every code, the line at the held code, the leg ratios, the quiescent current and every MNO's VDS - VDSAT with its output at 0.4 V |
| noise | `benches/noise.py` | the relative noise of OUT0 at 100 Hz at the held code, with the thermal noise of every res_xhigh_po body that it reads from the netlist added back, and the resistors' part on its own |
| startup | `benches/startup.sp` | the time at which OUT0 last enters ±1 % of its value at 60 us after a 10 us supply ramp, or 60 us where OUT0 ends more than 2 % from the DC operating point |
| tc | `benches/tc.sp` | the box TC of OUT0 from -40 C to 85 C at the held code, simulated and with the card's resistor coefficients applied by hand |

Every bench finds the code the same way, as a production tester would: a successive approximation from TRIM[5] down with every output at 0.6 V, keeping a bit while OUT0 stays at or below 10 uA, then the nearer to 10 uA of that code and its two neighbours. The search runs at 27 C and 1.2 V, and the code is then held at the run's temperature and supply (design review row S1). Every row holds with each output at 0.6 V. The output current rises with its own voltage, and with an output near VDD the post-trim error is outside ±1.5 %.

## Rows on the schematic

| Row | Worst figure | Where | Limit | Met |
|---|---|---|---|---|
| trim_error | +0.31 % | sf, 27 C (code 38) | ±1.5 % | yes; -0.22 % at tt_rhigh, whose code is 61 |
| trim_error_mc | -0.34 % | tt, 27 C, sample 38 | ±1.5 % | yes |
| trim_lsb | 0.89 % | tt_rhigh, 27 C (code 0 to 1) | 1 % | yes |
| trim_lsb_mc | 0.99992 % | tt, 27 C, sample 13 | 1 % | yes, with almost nothing to spare |
| line_sensitivity | +9.69 %/V | fs, 85 C | ±5 %/V | no, at 4 of 21 points with the resistor flat over temperature, and also at tt, ss and tt_rhigh, 85 C with the card's coefficient |
| line_sensitivity_mc | +2.17 %/V | tt, 27 C, sample 24 | ±5 %/V | yes |
| noise_100hz | 4.66e-12 /Hz | ss, -40 C | 1e-12 /Hz | no, at every point |
| noise_100hz_mc | 4.01e-12 /Hz | tt, 27 C, sample 34 | 1e-12 /Hz | no, in every sample |
| leg_ratio_1_sigma | 0.0073 | tt, 27 C, 40 samples | 0.01 | yes |
| leg_ratio_2_sigma | 0.0066 | tt, 27 C, 40 samples | 0.01 | yes |
| leg_ratio_3_sigma | 0.0076 | tt, 27 C, 40 samples | 0.01 | yes |
| startup_time | 17.31 us | fs, -40 C | 20 us | yes |
| startup_time_mc | 15.13 us | tt, 27 C, sample 19 | 20 us | yes |
| trim_error_fault_point | -0.22 % | tt_rhigh, 27 C (code 61) | ±1.5 % | yes, in the sign-off run of commit 2079945 |
| startup_time_fault_point | 14.92 us | tt, 27 C | 20 us | yes, in the sign-off run of commit 2079945 |
| noise_100hz_fault_point | 4.63e-12 /Hz | sf, -40 C | 1e-12 /Hz | no, in the sign-off run of commit 2079945 |
| tc (stretch) | 2835 ppm/C | fs | 1500 ppm/C | no, at every corner |
| quiescent_current (stretch) | 30.9 uA | tt_rlow, 85 C | 25 uA | no, at 11 of 21 points |
| leg ratio sigmas (stretch) | 0.0076 | tt, 27 C | 0.003 | no |

Every figure is taken with the res_xhigh_po body flat over temperature, as ngspice simulates it (design review P1). With the card's coefficient OUT0 rises more with temperature, the line also fails at tt, ss and tt_rhigh, 85 C, and start-up at -40 C is slower.

The area and the noise prediction need the layout, and the rows of the core (Extracted fukrel_core report) run on the extracted core. The dc bench keeps every MNO at 72.6 mV or more of VDS - VDSAT with its output at 0.4 V (tt_rhigh, 85 C), but no row of the specification judges that figure yet.

The codes that the search holds at 27 C are 37 at tt, 38 at ss and sf, 35 at ff, 33 at fs, 61 at tt_rhigh and 12 at tt_rlow. The sizing's design code is 25, but the block model itself, whose OUT0 at code 25 is 9.55 uA, puts tt at code 31 and tt_rhigh at 53 (`fukrel budget sizing/fukrel_iref.toml` at commit 3061906). The schematic carries 3.5 % less at a code (9.222 uA at code 25, tt, 27 C), so its codes lie about 6 higher again, and tt_rhigh keeps only two codes above its own. Over the 40 samples the first step has a mean of 0.907 % and a sigma of 0.025 %, so a normal fit puts about one part in 11000 over 1 %.

### The DAC base (design review table, P18)

The DAC base of 111 units is drawn as 7 devices 19.16 um wide with 14 series devices 19.16 um wide, as the architecture allows to keep the instance count down. A pfet_01v8_lvt 20 um wide carries about a fifth less current per um than the 1 um unit at the same gate voltage, so `fukrel emit` draws the base wider than 111 um by the ratio of the two current densities, 1.2084, which one ngspice operating point finds at tt, 27 C, 1.2 V with the unit at its share of 10 uA at the design code. With the base drawn at 111 um (commit 4c09f4d), OUT0 was 7.95 uA at code 25, the search ended at code 63 at tt_rhigh (-9.89 %), and the first step, about 1/94, was over 1 % at 6 of 7 corners and in every sample. Drawn wider, the base gives 9.222 uA at code 25, tt, 27 C, against 9.238 uA with the base drawn unit by unit (`tests/test_emit.py`). The ratio hardly moves with temperature at a fixed unit current: the same deck gives 1.2070 at -40 C and 1.2088 at 85 C. It moves with the unit's current: for a 20 um device with its drain at 0.75 V it is 1.27 at 75 nA and 1.17 at 150 nA against 1.21 at 107 nA, at tt, 27 C. These runs were made outside CI at commit 0d79f10. The search's instance count still takes the base at 111 um, 6 and 12 devices against the 7 and 14 drawn.

### The line at fs, 85 C

At fs the held code is 33. At 85 C OUT0 is 11.9 uA at that code, because of the block's temperature coefficient, so MNX's drain, which sets the DAC drain, rises, and the DAC keeps 0.35 V of source-drain voltage at 1.1 V. There the current of a base device rises by 6.9 %/V and a unit of the MSB leg by 10.5 %/V, against 6.0 %/V for MP1, which the DAC is compared with, so the output follows the supply by 9.69 %/V. The figures come from `study/checks/dac_line.sp`, run outside CI at commit 0d79f10, which also gives 9.21 %/V at code 20 and 12.25 %/V at code 56. With the base drawn at 111 um the line at the same point was 7.86 %/V (commit 4c09f4d), at a code near 56 with a weaker base. Holding the DAC's source-drain voltage against the supply (a cascode on PG, or the DAC drain taken from a node that follows VDD) is not built; the design review rows O4 and P15 describe the same term in the core.

## Second looks at the figures

The second looks are the tests named in the last column, run at commit 0d79f10; the figures are their printed check lines.

| Figure | Second look | Result | Where |
|---|---|---|---|
| trim code | the 64-code sweep, and a second simulation driving codes 0, 1, 31, 32, 36, 37, 38 and 63 bit by bit | the search's code is the sweep's code nearest 10 uA (37 at tt, 27 C), the bit-by-bit currents match the sweep within 2e-4, and the error at code 37 from its own operating point is the bench's, 0.174295 % | `tests/test_dc_bench.py` |
| line | separate operating points at 1.1, 1.2 and 1.3 V at 85 C with the code held from 27 C | line 4.2660 %/V by hand against 4.2652 %/V from the bench, quiescent current 28.681 uA in both; the MNO replicas read 103.28 mV against 102.65 mV for the real devices | `tests/test_dc_bench.py` |
| start-up time | OUT0 written with `wrdata` at tt, 27 C, and its last crossing of the ±1 % band found again in Python | 14.924 us in both | `tests/test_startup_bench.py` |
| noise | the block model at tt, 27 C, code 37 | bench 3.826e-12 /Hz at 10.017 uA against 3.054e-12 /Hz at 10.389 uA in the model, +0.98 dB, inside the test's 1 dB with little to spare | `tests/test_noise_bench.py` |
| resistors' added noise | 4kT/R by hand for one segment of 3299 ohm | 1.5193e-16 against 1.519e-16 in total and 1.4778e-16 against 1.4779e-16 for the body part | `tests/test_noise_bench.py` |
| TC | three operating points at -40, 27 and 85 C by hand, and a second simulation with every res_xhigh_po segment lengthened by the card's ratio | 2400.0 and 4865.9 ppm/C from the bench against 2400.0 and 4866.0 ppm/C by hand at tt; the card figure reads 4865.9 ppm/C against 5075.7 ppm/C from the lengthened segments | `tests/test_tc_bench.py` |

## Faults

| Fault | Planted as | Row | Result |
|---|---|---|---|
| startup_removed | `tests/faults/startup_removed.patch` takes MSU out of the core schematic | startup_time | caught: the bench gives 60 us at all 21 points, where the clean schematic starts in 12.7 to 17.3 us |
| msb_half_width | `tests/faults/msb_half_width.patch` draws the 32 units of the MSB leg at half their width | trim_error | caught: -8.52 % at tt_rhigh, 27 C, where the clean schematic reads -0.22 %; the other six corners stay within +0.16 % |
| output_mirror_quarter | `tests/faults/output_mirror_quarter.patch` draws MNX and MNO0 to MNO3 at half their W and half their L | noise_100hz | not caught: the clean schematic already misses the row at every point; the model predicts +0.56 dB at sf, -40 C (4.50e-12 against 3.96e-12 /Hz) |

The two block patches are written by `tests/faults/make_block_patches.sh` from the emitted schematic, and `tests/test_block_faults.py` checks that every patch still applies and that the generator reproduces them. The architecture wants each fault to fail a row of its own at the point of its largest predicted failure, which the clean design meets too, so that a fault reruns one point and not a whole row. The specification holds these rows (trim_error_fault_point, startup_time_fault_point and noise_100hz_fault_point), and like every block row they wait for the layout in `signoff/pending`. The faults are still entered against the whole rows, so msb_half_width reruns the 7 corners of trim_error and startup_removed the 21 points of startup_time. output_mirror_quarter runs against noise_100hz, which the clean schematic misses, so it stays in `signoff/pending` as `fukrel_iref:faults:output_mirror_quarter`.

The model's predictions come from `python scripts/fault_predictions.py` at commit 4c09f4d, which prints the table of every corner; the model has not changed since. The half-width MSB leaves 16 units fewer from code 32 up, so only tt_rhigh, whose code in the model is above 47, cannot reach 10 uA: the model predicts -3.88 % there against -0.25 % clean. The schematic fails at the same corner and in the same sense, by -8.52 %, because its code there is 61: OUT0 at a code is about 3.5 % lower on the schematic than in the model (9.222 against 9.55 uA at code 25, tt, 27 C), and a unit drawn 0.5 um wide carries 0.49 of a 1 um unit (tt, 27 C, 0.7 V from source to gate, run outside CI). At code 61, 172 units are needed; the faulted DAC holds at most 111 + 31 + 32 x 0.49 = 157.7, 8.3 % short. With MSU taken out of a copy of the netlist, the core did not start within 60 us at tt, ff or fs at -40, 27 or 85 C. In a 2 ms run, fs at 85 C started by leakage after about 1.82 ms, and ff at 85 C had not started at 2 ms, so leakage does not start the core within 20 us at these corners; these runs were made at commit 4c09f4d, whose core is the same.

## What is not run

Nothing runs on an extracted netlist of the block, because it has no layout. The output legs are not swept from 0.4 V to VDD (design review row S2). Near VDD the post-trim error fails ±1.5 %. The start-up bench overshoots to 15.22 uA, 1.52 times the final OUT0, before it settles at tt, 27 C (the bench's deck of that point with the maximum of OUT0 printed, run outside CI at commit 0d79f10), and no row judges the overshoot.

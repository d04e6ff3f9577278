# Fukrel

Fukrel sizes low-1/f, well-matched mirror devices on sky130A for a 1.2 V supply. It is proven on `fukrel_iref`, a trimmed bias current reference with four 10 uA outputs, which is shipped as IP. This repository holds the sizing tool, the schematics, the layout generators, the testbenches and the sign-off configuration of the block.

The first cell that is built and signed off is `fukrel_core`, the beta-multiplier core of the reference with its start-up circuit. The schematic of the whole block, `xschem/fukrel_iref.sch`, is emitted from the same sizing, and `xschem/fukrel_iref.sym` is its symbol. The block's benches, layout and other views are listed as open in `signoff/pending`.

## Getting started

You need a machine with the sky130A PDK under `$PDK_ROOT` and the open analog tools on `PATH`: ngspice, xschem, Magic, Netgen and KLayout (with the `klayout` Python module in `$PYTHON_EXE`). You also need `signoff`, the sign-off command of this workplace. It runs the kit's DRC, LVS, extraction and the testbenches on the extracted netlists, and it is the only judge of the design: a run is signed off only when its last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

Install the Python package and its test tools once with `python3 -m pip install -e '.[test]'` (CI does this in a virtual environment under `build/`). Then two commands do all the work on a fresh machine:

```
make          # builds every netlist and layout from source, then runs signoff
make test     # runs the tests
```

Everything that `make` writes goes under `build/`, which is never committed. `.ci/run` is the CI entry point. It checks the tools, installs the package, runs `make test` and then `make`, and prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make netlist` | emits `xschem/fukrel_core.sch` and `xschem/fukrel_iref.sch` from the sizing where they are out of date, then netlists the schematics with xschem into `build/netlist/` |
| `make layout` | generates the devices with Magic, then places, rings and wires them with KLayout into `build/gds/` |
| `make signoff` | runs `signoff run signoff/fukrel_iref.toml` on what was just built |
| `make test` | runs the pytest suite in `tests/` |
| `make study` | runs the core study of the core written from `sizing/fukrel_iref.toml` into `build/study/results/` (outside CI, about 11 minutes with four ngspice runs at a time); `doc/core_study.md` gives the command for the extracted core |
| `make sasb`, `make characterise`, `make papers` | run the sizing tool's records into `doc/` (outside CI) |
| `make benchmark` | times the batched device tables against one ngspice process a candidate (outside CI) |

## The core

`fukrel_core` is a beta multiplier whose degenerated device is the diode. MN2 (74 units, with the res_xhigh_po resistor R of three segments in its source) is diode-connected on NG, MN1 (8 units) copies it into the node xd, and MA (4 units of its own unit, W/L = 2/8 um against 2/2 um for MN1 and MN2), with its gate on xd, loads the PMOS diode MP3 (14 units) on PG. The loop through MA and MP3 holds xd at the gate voltage that MA needs to carry MP3's current, so the drains of MN1 and MN2 stay put as the supply moves. In the chosen sizing xd sits about 0.2 V above NG (0.66 V against 0.47 V at tt, 27 C), so the two drains are not equal, and MP1 and MP2 see different drain voltages. MP1 (5 units) and MP2 (3 units) feed xd and NG through always-on series devices MS1 and MS2, which match the switches of the trim DAC. Thirty-three MOS capacitors on xd set the dominant pole of the loop. The start-up device MSU (nfet_03v3_nvt, L = 0.9 um) injects current into xd while the core is off, and the cut-off MNC, which carries a copy of the core current, turns it off once the core runs. The choice of this topology over the other variants is explained in `doc/core_study.md`, and its sizes come from the optimiser (`doc/optimiser.md`), which also records why the compensation is this large.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.1 V to 1.3 V, 1.2 V nominal |
| VSS | ground | substrate, sources and guard rings |
| PG | output | common PMOS gate, shared with the trim DAC |
| NG | output | gate of MN1 and MN2 |

The sizes are in `sizing/fukrel_iref.toml`, the optimiser's chosen sizing of the whole block, and in no other file. `fukrel emit sizing/fukrel_iref.toml` writes the core's part into `xschem/fukrel_core.sch`, with the AD, AS, PD, PS, nrd, nrs, sa, sb and sd of the geometry model on every device, and fills the core bench `benches/core_op.sp` from its template `benches/core_op.sp.in`. `make` runs it again whenever the sizing or the emitter changes, and a test checks that the committed files are reproduced byte for byte. The block schematic holds `fukrel_core` as a subcell, the trim DAC (its base of B units drawn as equal devices of at most 20 um of width, widened by the ratio of the unit's current density to theirs, which `fukrel emit` finds with one ngspice operating point at tt, 27 C, and legs of 1 to 32 units with their PMOS series switches), one inverter a bit that turns a leg on when its TRIM bit is high, MNX and MNO0 to MNO3 with their res_xhigh_po degeneration, and the dummies of the DAC, the mirror and the resistors. The symbol's pins are VDD, VSS, TRIM[5:0] and OUT0 to OUT3, in that order. The layout generators in `layout/` read the same sizing. The first core, laid out before the optimiser, is kept as the test input `tests/cases/first_core.toml`, because the reference model's tests and the recorded searches of `doc/optimiser.md` start from it.

## The sizing tool

The Python package `fukrel` holds the sizing tool. Its command line, `fukrel` or `python -m fukrel`, has one subcommand for each record that it makes, and each record names the command and commit that made it.

| Command | What it does | Output |
|---|---|---|
| `fukrel geometry MODEL --l L --finger-width W --nf N --extension E [--split-drains]` | prints AD, AS, PD, PS, nrd, nrs, sa, sb and sd of one device, summed over its fingers, for extensions from 0 to 1 um | `name = number` lines |
| `fukrel testcell` | writes the schematic of the geometry test cell `fukrel_geometry` from the geometry model | `xschem/fukrel_geometry.sch` |
| `fukrel emit SIZING` | writes the core's schematic and bench from the core part of a replica sizing, and the block's schematic where the sizing holds the whole block | `xschem/fukrel_core.sch`, `benches/core_op.sp`, `xschem/fukrel_iref.sch` |
| `fukrel sasb` | simulates the drain current and threshold of nfet_01v8_lvt and pfet_01v8_lvt against sa = sb at tt and -40, 27 and 85 C | `doc/sa_sb_response.md` and `.csv` |
| `fukrel characterise` | builds the device tables of every candidate of `sizing/candidates.toml` at every corner | `doc/device_tables.md`, `doc/device_tables.csv` (tt) and `build/characterise/` |
| `fukrel papers` | recomputes the Table I ratios of the first reference paper and lists the gate resistance against gate-contact capacitance of every candidate | `doc/paper_checks.md` and `.csv` |
| `fukrel noise SIZING` | predicts the relative noise of OUT0 at 100 Hz and 1 kHz with each group's share, at one corner and temperature or the worst of all (`--spice` runs .noise on the chain instead) | `name = number` lines |
| `fukrel budget SIZING` | prints the mismatch, leg ratio, line, headroom, trim codes, carry step, quiescent current and area of a sizing, worst first, each with where it is and its margin | `name = number` lines |
| `python scripts/block_budget.py` | compares every kind of budget figure with a second simulation and lists the budget of a block sizing (`sizing/fukrel_iref.toml` by default) | `doc/block_budget.md` |
| `fukrel size` | searches the least area of the block that meets every limit with its margin, or with `--objective noise --area-cap A` the least noise inside an area | `sizing/fukrel_iref.toml`, `sizing/attempts/` |
| `python scripts/optimiser_checks.py SIZING --out FILE` | compares a block sizing's noise, mismatch and headroom with the chain in ngspice | a markdown section |
| `python scripts/optimiser_report.py` | records the three attempts of the search, the chosen sizing and its second simulations | `doc/optimiser.md` |
| `python scripts/noise_budget.py` | compares the model with .noise, the trial sizings with the chain's Monte Carlo and operating point, and lists every corner of the core, the trial sizings and the other core variants | `doc/noise_budget.md` |

A candidate is a device, L, finger width, nf, diffusion extension and shared or split drains. `fukrel/kit.py` reads the facts that the geometry needs from the kit's files under `$PDK_ROOT` (model names and bins, generator rules, contact and poly rules, matching coefficients) and refuses any kit but sky130A. `fukrel/geometry.py` gives AD, AS, PD, PS, nrd, nrs, sa, sb and sd of a candidate as Magic's generator draws it and Magic extracts it, and netlists it as Magic does, one nf = 1 instance a finger. Its rule for shared diffusions was learned from devices that the test generates and extracts with Magic, and every one of them matches within 0.01 %.

The device tables hold, for every candidate, corner, temperature and drain current of the grid, the gate voltage, gm/ID, ID/W, gm/gds, gm, gds, gmbs, threshold, VDSAT, cgg, cgs, cgd, the drain junction capacitance, the white and 1/f drain current noise at 100 Hz and 1 kHz, and the mismatch sigma of the threshold and of the drain current. Each corner is one ngspice process on one thread that loads `sky130.lib.spice` once. A DC sweep of a gate source that every candidate shares finds the gate voltage of each at each current, then an operating point, two steps of the kit's threshold term and a `.noise` analysis for each candidate run in the same process, and the temperatures change without a reload. The white noise is fitted to the noise at 100 Hz, 1 kHz and 10 kHz, because the kit's flicker noise falls as one power of frequency, and the flicker part is the rest. Corners run side by side. A table is cached under `build/characterise/` by a hash of the candidates, the bias, the corner, the model files and the tool's own code, so a second run with the same inputs reads the cache. A failed run, a measurement that finds no gate voltage, a missing or garbled value, or noise without a white floor or with a flicker slope outside f^-0.5 to f^-2 is an error that names the candidate and the corner.

Every kind of figure in the tables is compared with a hand calculation or a second simulation by `tests/test_device_checks.py`:

| Figure | Compared with |
|---|---|
| gm/ID in weak inversion | 1/(n UT) with n from the kit's BSIM4 parameters of the device's bin |
| white noise | 4kT gamma gm with gamma of the kit's holistic noise model (tnoimod = 1) |
| 1/f noise at 100 Hz | a separate single-device `.noise` run |
| mismatch sigma | Pelgrom's law with the kit's coefficient, and 200 samples in the kit's mismatch corner |
| AD, AS, PD and PS | devices generated and extracted by Magic (`tests/test_geometry.py`) |

Note that the kit's white noise is about 1.8 times 2qID in weak inversion, and that the drain current mismatch of pfet_01v8_lvt is about 0.7 times gm/ID times the threshold sigma, because the kit's threshold term moves the mobility as well. The tables take both from the kit's models.

### Block model

`fukrel/block.py` reads a sizing file (the core's tables, as in `tests/cases/first_core.toml`, with `[dac]`, `[dac_unit]`, `[mirror_unit]`, `[mirror]` and `[mirror_resistor]` for the whole block) and types out the chain from the core to OUT0 as one device list, which feeds both the chain netlist and the model. MN1 and MN2 share `[nmos_unit]`, so that their thresholds match, and take any unit counts. MA is drawn from `[ma_unit]`, or from the pair's unit where the file has none. MP1 and MP2 take any ratio of unit counts in either direction, and every PMOS unit on PG must have L of at least 0.35 um. A file with an unknown table or key, a missing table, a group of zero units or a K that the counts do not give is refused with a message that names it.

`fukrel/reference.py` finds the bias of every group from device tables of the sizing's units (25 currents over three decades, at every corner and temperature), solving the loop equation of the core and the degenerated output leg. The loop is scanned across every table it reaches first, and a sizing with no intended state there, or with more than one, is refused. The tables hold saturated devices only, so the model cannot find the second state of the core itself. It refuses an intended state in which MP1, MP2 or MP3 would be out of saturation, and the core study's transients look for the second state. The model then solves the small-signal circuit for the power gain from every device's drain current noise and every resistor's thermal noise to OUT0, and adds them. Every corner is evaluated with the resistance that ngspice simulates and with the model card's temperature coefficients, and a sizing meets the noise row only when both do. `fukrel budget` takes the headroom at 1.1 V at every corner, temperature and resistor mode.

The chain netlist is checked against ngspice for every kind of figure of the model (`tests/test_reference.py`, `tests/test_chain.py`, `doc/noise_budget.md`):

| Figure | Compared with |
|---|---|
| noise of OUT0 and of every group at 100 Hz | the chain's `.noise`, within 1 dB, at tt, 27 C and ss, -40 C |
| line sensitivity | the chain's operating points at 1.1 V and 1.3 V, at tt, 27 C |
| OUT0 sigma and leg ratio sigma | 40 samples of the chain with two outputs, within the chi-square bounds of 40 samples |
| VDS - VDSAT of every group | the chain's operating point, within 20 mV, at sf, -40 C and fs, 85 C, 1.1 V |

Note that ngspice's `.noise` gives the body of res_xhigh_po no noise, because its value is an expression of its own voltage. Every chain deck therefore adds it back. Each segment gets a plain resistor of the body's value at the operating point, shorted by a sense source, and a current-controlled current source puts its noise current across the segment with a gain of R_body / R_segment, which is the same source seen from the terminals. `fukrel noise --spice` prints that part as `rel_resistor_body_100hz`, and `tests/test_chain.py` compares one segment's added noise with 4kT R_body / R_segment^2 by hand.

The model holds three variants of the core, named by `[core] variant`:

| Variant | Core | `[units]` | Own tables |
|---|---|---|---|
| `replica_degenerated_diode` | the core of `fukrel_core` | mn1, mn2, ma, mp1, mp2, mp3 | `[ma_unit]` (NMOS, optional) and the start-up branch |
| `pmos_pair` | MP2 the degenerated diode on PG with R from VDD to its source, MP1 copying PG into xd, MA on xd feeding the NMOS diode MN3, and MN1, MN2 and MN3 on NG sinking the pair | mp1, mp2, ma, mn1, mn2, mn3 | `[ma_unit]` (PMOS) |
| `amplifier` | MN1 the diode on NG, MN2 with R feeding xd, and an NMOS-input amplifier (MI1 on xd, MI2 on NG, loads ML1 and ML2, tail MT with its gate on NG) driving PG | mn1, mn2, mp1, mp2, mi, ml, mt | `[input_unit]`, `[tail_unit]`, `[load_unit]` |

K is mn2 mp1 / (mn1 mp2), or mp2 mn1 / (mp1 mn2) for the PMOS pair. The two new variants have no start-up branch yet, and a table that a variant has no device for is refused.

`sizing/trial_ratio.toml` and `sizing/trial_long_pmos.toml` are hand-written trial sizings of the replica core whose MN1 branch carries the larger current (MN1 4 units, MN2 16, MP1 : MP2 = 4 : 1, K = 16, R of two 24-um segments), with PMOS units of 10/4 um and 10/16 um. `sizing/trial_pmos_pair.toml` and `sizing/trial_amplifier.toml` are hand-written sizings of the other two variants at the same areas. `fukrel/variants.py` (`python -m fukrel.variants`) works out from the device tables the headroom and noise of both other variants over their own sizings.

### Optimiser

`fukrel size` (`fukrel/optimise.py`) searches the block model for the least area of `fukrel_iref` that meets every limit of the specification with its margin, at every corner, at -40, 27 and 85 C, and with the simulated and the card's resistance. With `--objective noise --area-cap A` it searches for the least noise of OUT0 inside an area instead. The core variant, its start-up branch and the compensation unit come from `--base` (`sizing/fukrel_iref.toml` by default, or `tests/cases/first_core.toml`, `sizing/trial_pmos_pair.toml` or `sizing/trial_amplifier.toml`). The search is SciPy's differential evolution from a fixed seed for a fixed number of generations, followed by a local search around the best point, and it prints a line a generation with the best area, its noise and its worst constraint. `--bound NAME=LOW:HIGH` narrows a variable, and a bound that is garbled, reversed or outside the variable's range is refused. The sizing that it writes says in its first lines which command and commit made it, and its `[tool]` table records the seed, generations, evaluations, run time and the points dropped for each cause.

```
fukrel size --base sizing/fukrel_core.toml --objective noise --area-cap 24000 --generations 120 --population 10 --seed 47 \
    --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --bound compensation=28:48 --bound ma=2:16 \
    --jobs 2 --out sizing/fukrel_iref.toml
```

This run wrote the chosen sizing at commit 88b13009f00a, where the first core was still `sizing/fukrel_core.toml` (it is `tests/cases/first_core.toml` now). It took 331 s for 26183 evaluations (120 generations and 9 local steps) with two processes on this 8-core machine, which other searches shared at the time. Its `[tool]` table holds these figures. The bounds on the DAC unit, the base and the design code keep them near the values that the trim coverage and the worst step allow. The bounds on the compensation and MA, and the area cap of 24000 um2, were set because the least-noise sizing inside 20000 um2 oscillates after extraction. `doc/optimiser.md` explains both.

The constraints, the three recorded attempts (the replica core, the PMOS pair and the amplifier core), the chosen sizing and its second simulations are in `doc/optimiser.md`.

### STI spread term

`fukrel noise --sti-spread` multiplies the 1/f noise of every device whose diffusion extension is below 0.5 um by sqrt(3) (`fukrel/spread.py`). The first reference paper (Section III.A) found that drawing the active region 0.5 um beyond the outer gates cut the device-to-device spread of the flicker noise of 0.13-um NMOS to about a third, from more than one decade. The term carries that measured spread over as an assumption. It is not a property of the sky130 models, which do not contain the effect, and it is off unless you ask for it. Every output of `fukrel noise` says whether it was on.

### Performance

One ngspice process a corner is much faster than one a candidate, because the model load dominates a small run. `scripts/benchmark_characterise.py` (`make benchmark`) runs the same 108 candidates of `sizing/candidates.toml` at tt, with three temperatures and three currents each, both ways and checks that the two tables agree. Its run at commit a429890b72ac on an 8-core machine gave:

| Run | ngspice time |
|---|---|
| one process for 108 candidates | 41.1 s |
| one process a candidate, four at once | 470.0 s in all, 4.35 s a candidate |
| ratio | 11.4 |

A run of `fukrel characterise` over the whole grid at commit a429890b72ac, with the five corners side by side, took 38 s.

## Sign-off

`signoff/fukrel_iref.toml` includes the locked specification `signoff/fukrel_iref.limits.toml` and adds the rows of the core's own budget, which the testbench `benches/core_op.sp` measures on the extracted core at every corner of the specification:

| Row | Figure | Limit | At |
|---|---|---|---|
| core_line | core_op.line_pct_per_v | within ±2.5 %/V | -40, 27 and 85 C |
| core_headroom | core_op.vds_margin_mv | at least 50 mV | -40, 27 and 85 C at 1.1 V |
| core_startup_leak | core_op.startup_leak_pct | at most 0.1 % | 85 C at 1.3 V |
| core_restart | core_op.restart_spread_pct | at most 0.5 % | -40, 27 and 85 C |
| core_line_mc | core_op.line_pct_per_v | within ±2.5 %/V | 27 C, 40 samples |
| core_tc (stretch) | core_op.tc_ppm_per_c | at most 1500 ppm/C | 27 C, box from -40 C to 85 C |
| adas_match_core | geometry_core.adas_error_pct | at most 0.01 % | tt |

On the extracted core of the chosen sizing every core row is met but `core_headroom`: MA keeps 30.4 mV at sf, -40 C, 1.1 V, against 50 mV, and the row stays in `signoff/pending`. The stretch row `core_tc` reads 2150 to 2205 ppm/C. `doc/core_report.md` gives every corner of the sign-off run of commit 95407ff, and CI prints the extracted device count of the core.

The specification's row `adas_match` holds the geometry model's AD, AS, PD and PS to Magic's extraction of `fukrel_geometry`, a test cell of 42 devices (nfet_01v8_lvt and pfet_01v8_lvt, nf 1, 2, 4 and 7, shared and split drains, extensions of 0, 0.25 and 0.5 um), each with its own D, G and S ports. Its schematic is written by `fukrel testcell` and its layout by `layout/geometry_devices.tcl` and `layout/fukrel_geometry.py`. The project's row `adas_match_core` does the same for every device of `fukrel_core` whose drain and source are apart. The command bench `benches/geometry.py` sums the extracted fingers of every device and prints the largest relative difference. The fault `adas_ignores_extension` (`tests/faults/`) patches the model to leave the extension out of the diffusion areas and must fail `adas_match`.

The testbench loads PG with a copy of one PMOS unit and its series unit into one NMOS unit diode, as the trim DAC will. It reads the headroom and the start-up device current from replicas of the core devices that are biased from the core's own nets, because the extracted devices cannot be probed by name. The restart figure spreads over the DC value of the intended state and the value at 60 us after five starts: a 10 us supply ramp from zero, every node at VSS, PG at VSS, NG pulled to VDD, and the node voltages of the second state of the plain replica core. The forced nodes are held through 1 kohm until 1 us and released by 1.5 us.

The block's rows run on its schematic until it is laid out, through the benches `dc` (`benches/dc.sp`), `noise` (`benches/noise.py`), `startup` (`benches/startup.sp`) and `tc` (`benches/tc.sp`). Each finds the trim code at 27 C and 1.2 V as a tester would and holds it at every temperature and supply. The fault `startup_removed` takes MSU out of the core schematic and must fail `startup_time`; `msb_half_width` and `output_mirror_quarter` patch the block schematic and must fail `trim_error` and `noise_100hz`. The first is caught; the clean schematic misses `noise_100hz` already, so the second stays pending. `doc/block_report.md` gives every row's worst figure on the schematic.

Every open item of the block and of the tool is a row of `signoff/pending`, which CI prints. The rows are drawn from the locked list in the shared lock folder. A row is removed once its item is built and met. When the locked limits change, copy them with `rsync -rl --exclude pending ../shared/lock/ .`.

## Documents

| Document | Contents |
|---|---|
| `doc/core_study.md` | the topology study of the core over every corner, temperature and supply |
| `doc/core_report.md` | the extracted core's figures from a sign-off run |
| `doc/block_report.md` | every row of the specification on the block's schematic, the second looks at its figures and the faults |
| `doc/design_review.rst` | every finding of the design review with the test that covers it |
| `doc/sa_sb_response.md` | the response of the lvt models to sa and sb |
| `doc/device_tables.md` | the device tables of the candidate grid |
| `doc/paper_checks.md` | the Table I ratios and the finger-width trade of every candidate |
| `doc/noise_budget.md` | the noise model against .noise, mismatch and headroom of the trial sizings against the chain, every corner, the least area under the noise row, and the headroom and noise of the other core variants |
| `doc/block_budget.md` | the block budget against second simulations, and the rows that the noise-bound sizing meets and misses |

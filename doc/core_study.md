# Core study

The shipped core of `fukrel_iref` is sized by `sizing/fukrel_iref.toml`. It is a beta multiplier in which the degenerated device is the diode. MN2 (30 units of nfet_01v8_lvt, W/L = 5/1 um) is diode-connected on NG with the resistor R in its source, seven res_xhigh_po_1p41 segments of 1.41 by 4.45 um in series. MN1 (7 units of the same NMOS) copies NG into the node xd. MA, one device of its own unit (W/L = 5/4 um), senses xd and loads the PMOS diode MP3 (15 units of pfet_01v8_lvt, W/L = 5/16 um) on PG. MP1 (6 units) feeds xd and MP2 (3 units) feeds NG through the always-on series devices MS1 and MS2 (one pfet_01v8_lvt of 2/0.5 um per unit), which stand for the trim switches. MN1 therefore runs at 8.57 times the current density of MN2. The loop holds xd at the voltage of NG, so MN1 and MN2, and MP1 and MP2, see equal drain voltages at every supply. Eleven MOS capacitors (nfet_01v8_lvt, 10/15 um) on xd set the dominant pole. The start-up device MSU (nfet_03v3_nvt, 1/0.9 um) pushes current into xd while the core is off, the pull-up MPU1 and MPU2 (pfet_01v8_lvt, 1/20 um) charges its gate, and MNC (10/1 um in four fingers), with its gate on NG, pulls that gate down once the core runs. Six NMOS, six PMOS and two series dummies and two resistor dummies complete the layout.

In the block, the trim DAC loads PG with 113 base units and 63 binary-weighted leg units (pfet_01v8_lvt, 1/16 um), each with its series switch, at the design code 25. The study keeps that load on PG for the loop gain.

The extracted core fails the study. The sweeps and nodesets find exactly one non-zero operating point at every point of the grid, but it is not reached from every initial state: at 21 of the 63 points, transients from some starts fall into a limit cycle instead. The phase margin is 19.7 to 35.3 degrees, below the 60 degrees of the rule at every point, and MA keeps only 40 mV of headroom at sf, -40 C, 1.1 V. The details are under Extracted core.

## Rules

The core is simulated at tt, ss, ff, sf, fs, tt with resistor and capacitor high (`tt_rhigh`, library corner hh) and tt with resistor and capacitor low (`tt_rlow`, library corner ll), at -40, 27 and 85 C and at 1.1, 1.2 and 1.3 V. At every point it must meet these rules.

| Figure | How it is found | Rule |
|---|---|---|
| Operating points | a DC sweep of VDD from 0 to 1.3 V and back, operating points from four nodesets (the intended state, every node at 0 V, PG at VDD with NG and xd at 0 V, the second state of the first study's plain replica core), and 10 us supply ramps from every node at VSS, PG held at VSS, NG held at VDD, PG at VDD with NG at VSS, and every second state found | exactly one non-zero state, reached by every transient |
| Line sensitivity | copy current through a PMOS unit and its series unit of the sizing on PG into an NMOS unit diode of the sizing, from 1.1 V to 1.3 V | within ±2.5 %/V |
| Phase margin | loop gain at the gates of MA by double injection (Tian's form of Middlebrook's method), with every DAC unit on PG | at least 60 degrees |
| Headroom | the smallest VDS - VDSAT of MN1, MN2, MA, MP1, MP2 and MP3 | at least 50 mV |
| Start-up current | current of MSU as a share of the MN2 branch | below 0.1 % at 85 C and 1.3 V |

The study also reports the box TC of the copy current from -40 C to 85 C at 1.2 V for every corner. TC is not a rule of the study.

Two states are one when their copy currents agree within 2 % and PG, NG and xd agree within 2 % or 1 mV. A copy current below 10 nA is the zero state. A transient has reached a state when its samples at 50 us and 60 us agree with each other and with that state. A transient whose two samples agree but match no operating point counts as a state of its own. The series devices MS1 and MS2 are switches. Like the trim switches, they work in triode at the hot and low-resistance corners, so they are left out of the headroom rule, and their drop is part of the headroom of MP1 and MP2 and of the line figure. The start-up pull-up (MPU1, MPU2) and cut-off (MNC) are left out too, because MPU2 and MNC work in triode by design. The device tables list every device with its region.

## Running the study

```
signoff extract signoff/fukrel_iref.toml fukrel_core
build/venv/bin/python study/core_study.py --netlist build/extracted/fukrel_core.spice \
    --sizing sizing/fukrel_iref.toml --results study/results/extracted --work build/study_extracted
```

`--sizing` defaults to `sizing/fukrel_iref.toml`. It gives the copy branch of every deck, the DAC load on PG and the groups of the core's devices. `--netlist` gives the core itself, for example the extracted one above or the schematic netlist `build/netlist/fukrel_core.spice`. Without `--netlist`, the core is written from the sizing, one instance a finger and a segment. `make study` does that after a check of the resistor model (see Temperature coefficient). Tables go to `build/study/results/` unless you name a folder with `--results`, and `study/results/` holds only runs that are kept. The script takes `--corner` and `--temperature` to run part of the grid. Each ngspice run is one process with one thread, and the script runs four at a time (`--workers`, at most 4).

The comparison variants of the first study (`--variant replica`, `amplifier` or `ctat`) are read from `study/variants/` and keep their own copy branch, the units of the first core. Such a variant stops at its first point that breaks a rule.

### Device groups

A device whose instance name gives a group of the sizing's core (XMN2_3 is in MN2) must have the model and nets of that group. Extraction renumbers the devices (X0, X1 and so on), so a device named after no group takes the one group whose model and nets it fits. Drain and source may be exchanged, and the study then takes VGS and VDS from the device's real source, because ngspice reports them against the terminal listed as source. A device whose terminals are all on one net is a dummy, and the PMOS and series dummies on VDD are told apart by their length. Extraction names the nets inside the resistor chain by their place (net_40_775_57_635), so R's segments may use any net that the core does not name, as long as they join ns to VSS in one series chain of the sizing's length. A device that fits no group, or more than one, stops the study with its name, model and nets, and so does a group with no device.

### Wiring capacitance

The loop gain is taken on a copy of the netlist that is opened at the gates of MA. An extracted netlist holds its own wiring capacitance, which stays in every deck, and nothing is added. A netlist without capacitors gets the wiring of an earlier extraction of the first core, lumped to VSS: 75 fF on PG, 105 fF on NG, 80 fF on xd, 60 fF on ns, 20 fF on ps1, 40 fF on ps2 and 5 fF on every other net. The script prints which of the two it used, and the result table repeats it. A device without drain and source areas gets those that the xschem symbols of the kit write for its fingers.

### Convergence

ngspice runs in hsa compatibility mode with `ng_nomodcheck`, as signoff does for sky130. Gmin stepping is switched off in every deck (`gminsteps=0`), so a Newton run that fails goes on with source stepping. With gmin stepping, the supply sweep drives the internal nodes of R to voltages where the voltage coefficient of the kit's res_xhigh_po overflows, and ngspice prints an error.

An operating point or loop gain deck whose log shows that overflow, or shows that ngspice fell back to its transient operating point after source stepping failed, is run again with 1000 Newton iterations and then from gmin stepping. The end of that 10 us transient need not be a DC solution, so a log that still shows either stops the study. The supply sweep only proposes states, so it keeps points that overflowed or ended with the transient fallback, which it runs for 2 ms instead of 10 us. Every sweep state is checked against the supplies, and a state it proposes counts only within 2 % of the others.

### Solutions outside the supplies

The supply sweep can converge to solutions in which the internal nodes of R sit at several GV and NG above VDD or below VSS. The body resistance of the kit's res_xhigh_po_1p41 model turns negative at about 32 V across a 4.2 um segment, so the model equations have these solutions, but no circuit of these devices reaches them. A state with any net more than 0.3 V outside VSS and VDD is listed as outside the supplies. It is neither counted nor used as a start for the transients, and the tables show how many were found at each point.

## Extracted core

The table below was made on 2026-12-25 in 10 minutes 52 seconds, four ngspice runs at a time, by the commands above, at commit 88b1300, with this change to the study script, the schematic and the layout not yet committed. `study/results/extracted/` holds the same run's points, states, devices and TC as CSV files. The extracted netlist is not kept. It held 112 devices and 59 parasitic capacitors of 885 fF in all, and its groups matched the sizing (76 devices with drain and source exchanged). The run read a copy of it in `build/study_extracted/`, so that a later extraction could not change it halfway.

The core fails the study:

- Phase margin. It is 19.7 to 35.3 degrees, below 60 at every point. The least is at ff, -40 C, 1.3 V, and the most at sf, -40 C, 1.1 V. The DC loop gain is 28 to 50 and the unity-gain frequency 340 to 450 kHz.
- Transients. 188 of the 252 transients reach the intended state. The start with every node at VSS reaches it at 62 points. At 21 points, one or none of the four transients reaches it (see the table), and the others have not settled at 60 us. At ff, 27 C, 1.2 V, a run to 300 us shows the copy current of the starts with PG at VSS, NG at VDD and PG at VDD swinging between 0.12 uA and 1.13 uA with a period of 0.91 us, against 0.477 uA at the operating point. The core therefore has a stable limit cycle beside its operating point.
- States. Every point has exactly one non-zero operating point from the sweeps and the nodesets. At ff, -40 C, 1.3 V and ff, 27 C, 1.2 V, a transient in the limit cycle happened to agree with itself at 50 us and 60 us, so it counts as a second state.
- Headroom. At sf, -40 C, 1.1 V, MA keeps 40 mV of VDS - VDSAT, below 50 mV. The next least are 61 mV (MA, sf, 27 C, 1.1 V), 69 mV (MA, sf, 85 C, 1.1 V) and 89 mV (MA, ss, -40 C, 1.1 V), and the most is 414 mV.

The other rules are met. The line sensitivity is +0.17 %/V to +2.49 %/V, with the most at fs, 85 C, just inside the limit of 2.5 %/V. The start-up current at 85 C and 1.3 V is at most 3.7e-6 % of the branch (sf). It is higher at -40 C and 1.3 V at ff (0.15 %) and fs (0.21 %). There MNC, in weak inversion, no longer holds the gate of MSU down against the pull-up, and that gate (su) sits at 0.58 V (ff) and 0.76 V (fs), where its median over the grid is 26 mV. The rule applies at 85 C only, so these points pass it, but the cut-off has little margin at a cold, high supply. The box TC at 1.2 V is 2543 to 2627 ppm/C.

The sizing-file run of the same sizing, described in the Core study of the chosen core section of the Optimiser document, simulated the core written from the sizing with the lumped wiring. It found one state at every point, 213 transients of 252 at the intended state (13 failing points) and 22.2 to 33.8 degrees of phase margin. The extracted core has 2.5 degrees less at its worst point and eight more points at which transients fail.

### replica_degenerated_diode on the extracted core

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 | 4/4 | 0.399 | +0.44 | 29.1 | 166 (MA) | 5.5e-14 | 2590 |
| tt | -40 | 1.2 | 1 | 1/4 | 0.399 | +0.44 | 28.3 | 266 (MA) | 1.3e-13 | 2590 |
| tt | -40 | 1.3 | 1 | 1/4 | 0.399 | +0.44 | 24.7 | 367 (MA) | 3.7e-10 | 2590 |
| tt | 27 | 1.1 | 1 | 4/4 | 0.477 | +0.86 | 29.3 | 183 (MA) | 6.7e-10 | 2590 |
| tt | 27 | 1.2 | 1 | 4/4 | 0.477 | +0.86 | 28.7 | 284 (MA) | 1.1e-09 | 2590 |
| tt | 27 | 1.3 | 1 | 1/4 | 0.478 | +0.86 | 27.9 | 314 (MN2) | 2.6e-09 | 2590 |
| tt | 85 | 1.1 | 1 | 4/4 | 0.552 | +1.48 | 30.1 | 160 (MP1) | 1e-07 | 2590 |
| tt | 85 | 1.2 | 1 | 4/4 | 0.554 | +1.48 | 29.3 | 258 (MN2) | 1.5e-07 | 2590 |
| tt | 85 | 1.3 | 1 | 4/4 | 0.554 | +1.48 | 28.9 | 258 (MN2) | 2.4e-07 | 2590 |
| ss | -40 | 1.1 | 1 (+1 outside) | 4/4 | 0.400 | +0.30 | 31.5 | 89 (MA) | 2.6e-15 | 2586 |
| ss | -40 | 1.2 | 1 (+1 outside) | 4/4 | 0.400 | +0.30 | 30.2 | 190 (MA) | 4.7e-15 | 2586 |
| ss | -40 | 1.3 | 1 (+2 outside) | 1/4 | 0.400 | +0.30 | 29.1 | 291 (MA) | 1.4e-14 | 2586 |
| ss | 27 | 1.1 | 1 | 4/4 | 0.478 | +0.83 | 31.2 | 107 (MA) | 6.1e-11 | 2586 |
| ss | 27 | 1.2 | 1 | 4/4 | 0.478 | +0.83 | 30.1 | 208 (MA) | 9.3e-11 | 2586 |
| ss | 27 | 1.3 | 1 | 4/4 | 0.478 | +0.83 | 29.6 | 309 (MA) | 1.6e-10 | 2586 |
| ss | 85 | 1.1 | 1 | 4/4 | 0.553 | +1.64 | 31.9 | 114 (MA) | 1.3e-08 | 2586 |
| ss | 85 | 1.2 | 1 | 4/4 | 0.554 | +1.64 | 30.7 | 215 (MA) | 1.9e-08 | 2586 |
| ss | 85 | 1.3 | 1 | 4/4 | 0.555 | +1.64 | 30.3 | 280 (MN2) | 2.8e-08 | 2586 |
| ff | -40 | 1.1 | 1 | 4/4 | 0.398 | +0.77 | 27.3 | 240 (MA) | 1.3e-12 | 2595 |
| ff | -40 | 1.2 | 1 (+1 outside) | 1/4 | 0.398 | +0.77 | 24.4 | 341 (MA) | 1.1e-11 | 2595 |
| ff | -40 | 1.3 | 2 | 1/4 | 0.399 | +0.77 | 19.7 | 361 (MN2) | 0.15 | 2595 |
| ff | 27 | 1.1 | 1 | 4/4 | 0.476 | +0.84 | 27.8 | 226 (MP1) | 7.4e-09 | 2595 |
| ff | 27 | 1.2 | 2 | 1/4 | 0.477 | +0.84 | 27.1 | 292 (MN2) | 1.4e-08 | 2595 |
| ff | 27 | 1.3 | 1 | 1/4 | 0.477 | +0.84 | 23.5 | 292 (MN2) | 3.2e-07 | 2595 |
| ff | 85 | 1.1 | 1 | 4/4 | 0.552 | +1.33 | 28.5 | 172 (MP1) | 7.8e-07 | 2595 |
| ff | 85 | 1.2 | 1 | 4/4 | 0.553 | +1.33 | 27.8 | 236 (MN2) | 1.2e-06 | 2595 |
| ff | 85 | 1.3 | 1 | 1/4 | 0.553 | +1.33 | 27.1 | 236 (MN2) | 2.5e-06 | 2595 |
| sf | -40 | 1.1 | 1 | 4/4 | 0.399 | +0.17 | 35.3 | 40 (MA) | 3.9e-12 | 2584 |
| sf | -40 | 1.2 | 1 | 1/4 | 0.400 | +0.17 | 32.1 | 142 (MA) | 6.7e-12 | 2584 |
| sf | -40 | 1.3 | 1 | 1/4 | 0.400 | +0.17 | 31.4 | 243 (MA) | 1.3e-11 | 2584 |
| sf | 27 | 1.1 | 1 | 4/4 | 0.478 | +0.40 | 33.3 | 61 (MA) | 2e-08 | 2584 |
| sf | 27 | 1.2 | 1 | 4/4 | 0.478 | +0.40 | 31.4 | 162 (MA) | 3e-08 | 2584 |
| sf | 27 | 1.3 | 1 | 1/4 | 0.478 | +0.40 | 30.9 | 263 (MA) | 4.7e-08 | 2584 |
| sf | 85 | 1.1 | 1 | 4/4 | 0.553 | +0.84 | 33.5 | 69 (MA) | 1.9e-06 | 2584 |
| sf | 85 | 1.2 | 1 | 4/4 | 0.554 | +0.84 | 31.7 | 171 (MA) | 2.6e-06 | 2584 |
| sf | 85 | 1.3 | 1 | 1/4 | 0.554 | +0.84 | 31.3 | 227 (MN2) | 3.7e-06 | 2584 |
| fs | -40 | 1.1 | 1 (+2 outside) | 4/4 | 0.398 | +1.23 | 25.2 | 225 (MP1) | 1.1e-15 | 2602 |
| fs | -40 | 1.2 | 1 (+2 outside) | 4/4 | 0.398 | +1.23 | 21.8 | 325 (MP1) | 5.7e-11 | 2602 |
| fs | -40 | 1.3 | 1 (+2 outside) | 1/4 | 0.399 | +1.23 | 21.8 | 414 (MN2) | 0.21 | 2602 |
| fs | 27 | 1.1 | 1 | 4/4 | 0.476 | +1.41 | 26.3 | 169 (MP1) | 2.4e-11 | 2602 |
| fs | 27 | 1.2 | 1 | 4/4 | 0.477 | +1.41 | 25.0 | 270 (MP1) | 6.3e-11 | 2602 |
| fs | 27 | 1.3 | 1 | 1/4 | 0.477 | +1.41 | 22.1 | 345 (MN2) | 3.4e-06 | 2602 |
| fs | 85 | 1.1 | 1 | 4/4 | 0.551 | +2.49 | 27.7 | 112 (MP1) | 5.8e-09 | 2602 |
| fs | 85 | 1.2 | 1 | 4/4 | 0.553 | +2.49 | 26.5 | 211 (MP1) | 9.6e-09 | 2602 |
| fs | 85 | 1.3 | 1 | 4/4 | 0.554 | +2.49 | 24.9 | 255 (MP3) | 2.9e-08 | 2602 |
| tt_rhigh | -40 | 1.1 | 1 | 4/4 | 0.343 | +0.38 | 28.4 | 190 (MA) | 1.5e-13 | 2627 |
| tt_rhigh | -40 | 1.2 | 1 | 1/4 | 0.344 | +0.38 | 26.7 | 291 (MA) | 6e-13 | 2627 |
| tt_rhigh | -40 | 1.3 | 1 | 0/4 | 0.344 | +0.38 | 23.6 | 379 (MN2) | 0.00027 | 2627 |
| tt_rhigh | 27 | 1.1 | 1 | 4/4 | 0.412 | +0.68 | 28.3 | 215 (MA) | 1.7e-09 | 2627 |
| tt_rhigh | 27 | 1.2 | 1 | 1/4 | 0.412 | +0.68 | 27.6 | 309 (MN2) | 3.2e-09 | 2627 |
| tt_rhigh | 27 | 1.3 | 1 | 1/4 | 0.413 | +0.68 | 24.5 | 309 (MN2) | 2.7e-08 | 2627 |
| tt_rhigh | 85 | 1.1 | 1 | 4/4 | 0.478 | +1.06 | 28.7 | 196 (MP1) | 2.6e-07 | 2627 |
| tt_rhigh | 85 | 1.2 | 1 | 4/4 | 0.479 | +1.06 | 28.1 | 252 (MN2) | 4.1e-07 | 2627 |
| tt_rhigh | 85 | 1.3 | 1 | 1/4 | 0.479 | +1.06 | 27.4 | 252 (MN2) | 8e-07 | 2627 |
| tt_rlow | -40 | 1.1 | 1 | 4/4 | 0.475 | +0.55 | 30.2 | 135 (MA) | 1.7e-14 | 2543 |
| tt_rlow | -40 | 1.2 | 1 | 4/4 | 0.475 | +0.55 | 29.4 | 236 (MA) | 3.2e-14 | 2543 |
| tt_rlow | -40 | 1.3 | 1 | 1/4 | 0.475 | +0.55 | 27.7 | 336 (MA) | 1.4e-13 | 2543 |
| tt_rlow | 27 | 1.1 | 1 | 4/4 | 0.565 | +1.21 | 30.8 | 144 (MA) | 2.1e-10 | 2543 |
| tt_rlow | 27 | 1.2 | 1 | 4/4 | 0.566 | +1.21 | 30.0 | 245 (MA) | 3.2e-10 | 2543 |
| tt_rlow | 27 | 1.3 | 1 | 4/4 | 0.566 | +1.21 | 29.5 | 321 (MN2) | 5.7e-10 | 2543 |
| tt_rlow | 85 | 1.1 | 1 | 4/4 | 0.653 | +2.40 | 32.2 | 114 (MP1) | 3.3e-08 | 2543 |
| tt_rlow | 85 | 1.2 | 1 | 4/4 | 0.655 | +2.40 | 30.9 | 214 (MP1) | 4.5e-08 | 2543 |
| tt_rlow | 85 | 1.3 | 1 | 4/4 | 0.656 | +2.40 | 30.4 | 265 (MN2) | 6.7e-08 | 2543 |

## First core

The first study chose the topology, on a first core whose sizes are kept as `tests/cases/first_core.toml`: unit NMOS W/L = 5/4 um for MN1, MN2 and MA, unit PMOS 10/4 um, series PMOS 10/0.5 um, MN1 one unit, MN2 16 units, MA 4 units, MP1 one unit, MP2 and MP3 4 units each, four compensation devices and R of two res_xhigh_po_1p41 segments of 4.2 um. Its netlist and the variants' netlists had named devices and the lumped wiring. Its tables are in `study/results/` (replica_degenerated_diode, replica, amplifier and ctat).

### Decision

The replica on the degenerated diode met every rule at all 63 points: one non-zero state, reached by every transient, a line sensitivity of +0.09 %/V to +0.14 %/V, a phase margin of 69.0 to 72.6 degrees with a DC loop gain of 106 to 150, at least 199 mV of VDS - VDSAT (fs, 85 C), and a start-up current of at most 3.4e-4 % of the branch at 85 C and 1.3 V. It became the topology of `fukrel_core`.

The replica branch of the plan and the amplifier both failed at their first point. The CTAT variant also met every rule at all 63 points and simulated within the 1500 ppm/C stretch row, but its line sensitivity was about nine times higher (up to +1.26 %/V), it drew 45 % more copy current at the same R, and most of its TC gain came from a resistor that ngspice keeps flat over temperature (see Temperature coefficient). TC is a stretch row and line sensitivity is a limit of the specification, so the study kept the replica on the degenerated diode and recorded the CTAT variant as the starting point for the TC constraint of the optimiser.

Each row below summarises the 9 points of a corner.

| Corner | Variant | Copy (uA) | Line (%/V) | PM (deg) | Least VDS - VDSAT (mV) | TC (ppm/C) |
|---|---|---|---|---|---|---|
| tt | first core | 0.977 to 1.330 | +0.09 to +0.13 | 70.9 to 71.4 | 342 | 2421 |
| ss | first core | 0.979 to 1.336 | +0.09 to +0.13 | 71.8 to 72.1 | 264 | 2436 |
| ff | first core | 0.974 to 1.324 | +0.09 to +0.13 | 70.0 to 70.6 | 260 | 2405 |
| sf | first core | 0.976 to 1.328 | +0.09 to +0.14 | 72.3 to 72.6 | 213 | 2413 |
| fs | first core | 0.977 to 1.332 | +0.09 to +0.14 | 69.0 to 69.5 | 199 | 2427 |
| tt_rhigh | first core | 0.830 to 1.117 | +0.09 to +0.13 | 70.4 to 71.1 | 336 | 2333 |
| tt_rlow | first core | 1.184 to 1.638 | +0.09 to +0.12 | 71.6 to 71.9 | 326 | 2539 |
| tt | CTAT | 1.539 to 1.832 | +1.01 to +1.10 | 74.3 to 77.0 | 298 | 1370 |
| ss | CTAT | 1.561 to 1.859 | +1.04 to +1.09 | 74.7 to 77.7 | 217 | 1371 |
| ff | CTAT | 1.516 to 1.805 | +0.98 to +1.08 | 73.7 to 76.1 | 271 | 1373 |
| sf | CTAT | 1.507 to 1.801 | +0.90 to +1.15 | 75.5 to 78.3 | 169 | 1399 |
| fs | CTAT | 1.568 to 1.864 | +1.08 to +1.26 | 72.4 to 75.1 | 211 | 1358 |
| tt_rhigh | CTAT | 1.313 to 1.545 | +1.00 to +1.06 | 73.7 to 76.0 | 315 | 1279 |
| tt_rlow | CTAT | 1.854 to 2.242 | +1.05 to +1.17 | 75.1 to 78.3 | 276 | 1491 |

### Replica branch of the plan

In the plan's replica branch, MN1 is the diode with four units, MN2 carries R, and MA senses the drain of MN2. The same units, R, capacitors and start-up circuit are used. At tt, -40 C and 1.1 V the rising sweep stays at 0.09 uA, where the start-up device carries 62 % of the MN2 branch, and the other three nodesets and every transient settle at 15.4 uA with PG at 0.06 V and xd near VDD. At the 0.09 uA state the loop through MA has a phase margin of -99 degrees. The variant has two states, no transient reaches the first one, and the study stops there.

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 2 | 0/5 | 0.090 | +335.19 | -98.7 | 392 (MN2) | 62 | n/a |

### Amplifier

The amplifier variant drives PG from an NMOS pair (MI1 on xd, MI2 on NG) with a PMOS mirror load (ML1, ML2) and a tail MT copied from NG, and has four PMOS capacitors on PG. At tt, -40 C and 1.1 V it has a phase margin of -9 degrees, so none of the four transients settles, and the tail keeps only 8 mV of VDS - VDSAT. The inputs sit at about 0.53 V, so an NMOS pair leaves its tail almost no room at 1.1 V, as the architecture expects. A folded or level-shifted amplifier was not tried.

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 (+2 outside) | 0/4 | 0.976 | +0.01 | -9.2 | 8 (MT) | 4.5e-12 | n/a |

### CTAT resistors

The CTAT variant is the first core with res_xhigh_po_0p35 resistors from the equalised drains to VSS: one 30 um segment on NG and four in series on xd, in the 4:1 ratio of the branch currents. Their current adds a part that falls with temperature to the near-PTAT current of the core.

### Temperature coefficient

ngspice keeps res_xhigh_po flat over temperature, because it does not apply the tc1 and tc2 of a resistor whose value is an expression. `study/checks/resistor_tc.sp`, run by `make study`, prints for one 1.41/4.2 um segment:

| Temp (C) | Simulated (ohm) | Model card tc1 and tc2 (ohm) |
|---|---|---|
| -40 | 6249 | 7362 |
| 27 | 6252 | 6252 |
| 85 | 6242 | 5413 |

The card's body coefficient is tc1 = -1.47e-3 - 5e-7 rs, where rs is the sheet resistance of the corner (2000 ohm/sq, 2300 at tt_rhigh and 1700 at tt_rlow), so tc1 is -2.47e-3 /K at tt, and tc2 is 2.7e-6 /K2. Every current of these cores is set by res_xhigh_po, so to first order each scales as 1/R. The columns headed card R divide the simulated currents at -40 C and 85 C by the model card's R(T)/R(27 C) before taking the box TC. It is a hand estimate from the first study's currents, not a simulation.

| Corner | First core, simulated (ppm/C) | First core, card R (ppm/C) | CTAT, simulated (ppm/C) | CTAT, card R (ppm/C) |
|---|---|---|---|---|
| tt | 2421 | 4844 | 1370 | 3808 |
| ss | 2436 | 4859 | 1371 | 3810 |
| ff | 2405 | 4828 | 1373 | 3812 |
| sf | 2413 | 4836 | 1399 | 3836 |
| fs | 2427 | 4851 | 1358 | 3798 |
| tt_rhigh | 2333 | 4915 | 1279 | 3874 |
| tt_rlow | 2539 | 4805 | 1491 | 3774 |

The first core misses the 1500 ppm/C stretch row at every corner, in simulation and by hand, and so does the shipped core (2543 to 2627 ppm/C in simulation).

## Checks of the study's own figures

The state counting in `fukrel/oppoints.py` is tested in `tests/test_oppoints.py` with states just apart and just together, states given in both orders, states just inside and outside the supplies, and empty, truncated or garbled ngspice output, which must fail. `tests/test_core_study.py` reads a core whose devices are renumbered, shuffled and turned around, with its chain nets renamed and parasitic capacitors added, and checks that it is grouped as the same core with named devices. It also checks that a device that fits no group, a named device on the wrong nets, a dummy of an unknown length, a broken resistor chain, a missing group and a garbled capacitor each stop the reader, and that a given netlist takes its copy branch and DAC load from the sizing.

The phase margin is checked in `tests/test_core_study.py` against a second simulation at tt, 27 C and 1.2 V that breaks the loop at the gates of MA through a 1 TH inductor, drives them through 1 F and loads xd with a replica of the MA gates. The two methods must agree within 10 % in DC gain and unity-gain frequency and within 5 degrees in phase margin. The loop gain arithmetic is tested against single and two-pole loops whose margins are known by hand. The line sensitivity, headroom, start-up current and restart spread are measured again on the extracted core by signoff (rows `core_line`, `core_headroom`, `core_startup_leak`, `core_restart` and `core_line_mc`).

The study reads the channel current of MSU for the start-up share, while the sign-off bench reads the current of a replica whose drain junction also leaks to VSS, so the two figures differ at low temperature. The study does not run mismatch samples, which signoff does on the extracted core.

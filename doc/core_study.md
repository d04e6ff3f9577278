# Core study

The shipped core of `fukrel_iref` is sized by `sizing/fukrel_iref.toml`. It is a beta multiplier in which the degenerated device is the diode. MN2 (74 units of nfet_01v8_lvt, W/L = 2/2 um) is diode-connected on NG with the resistor R in its source, three res_xhigh_po_1p41 segments of 1.41 by 15.55 um in series. MN1 (8 units of the same NMOS) copies NG into the node xd. MA, four devices of its own unit (W/L = 2/8 um), senses xd and loads the PMOS diode MP3 (14 units of pfet_01v8_lvt, W/L = 5/16 um) on PG. MP1 (5 units) feeds xd and MP2 (3 units) feeds NG through the always-on series devices MS1 and MS2 (one pfet_01v8_lvt of 2/0.5 um per unit), which stand for the trim switches. MN1 therefore runs at 15.4 times the current density of MN2. The loop holds xd at the gate voltage that MA needs for MP3's current, about 0.2 V above NG, so the drains of MN1 and MN2 stay put as the supply moves but are not equal. Thirty-three MOS capacitors (nfet_01v8_lvt, 10/15 um) on xd set the dominant pole. The start-up device MSU (nfet_03v3_nvt, 1/0.9 um) pushes current into xd while the core is off, the pull-up MPU1 and MPU2 (pfet_01v8_lvt, 1/20 um) charges its gate, and MNC (10/1 um in four fingers), with its gate on NG, pulls that gate down once the core runs. Six NMOS, six PMOS and two series dummies and two resistor dummies complete the layout.

In the block, the trim DAC loads PG with 111 base units and 63 binary-weighted leg units (pfet_01v8_lvt, 1/16 um), each with its series switch, at the design code 25. The study keeps that load on PG for the loop gain.

The extracted core has exactly one non-zero operating point at every point of the grid, and every transient from every initial state reaches it. It still breaks two rules of the study. The phase margin is 53.1 to 62.9 degrees, below the study's 60 degrees at 61 of the 63 points, although above the 45 degrees that the optimiser asks of the model. MA keeps 30 mV of headroom at sf, -40 C, 1.1 V, below 50 mV. The details are under Extracted core.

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

The table below was made on 2026-12-25 in 10 minutes 1 second, four ngspice runs at a time, by the commands above, with the study script, sizing and layout of commit 95407ff and the netlist that `signoff extract` wrote from that layout. `study/results/extracted/` holds the same run's points, states, devices and TC as CSV files. The extracted netlist is not kept. It held 175 devices and 44 parasitic capacitors of 1170.5 fF in all, and its groups matched the sizing (121 devices with drain and source exchanged). The run read a copy of it in `build/study_chosen/`.

- States and transients. Every point has exactly one non-zero operating point from the sweeps and the nodesets, and all 252 transients (four at each point) reach it.
- Phase margin. It is 53.1 to 62.9 degrees, with the least at fs, -40 C, 1.3 V and the most at sf, -40 C, 1.1 V. Only sf, -40 C at 1.1 V and 1.2 V reach the study's 60 degrees. The DC loop gain is 46 to 88 and the unity-gain frequency 136 to 180 kHz. The block model gave 54.8 degrees at fs, -40 C with the card's resistance before its 5-degree error is taken off, 1.7 degrees above the study's least.
- Headroom. At sf, -40 C, 1.1 V, MA keeps 30 mV of VDS - VDSAT, below 50 mV. The next least are 59 mV (MA, sf, 27 C, 1.1 V), 75 mV (MA, sf, 85 C, 1.1 V) and 79 mV (MA, ss, -40 C, 1.1 V), and the most is 414 mV. The sign-off row `core_headroom` reads the same 30.4 mV on the extracted core.

The other rules are met. The line sensitivity is -0.01 %/V to +2.08 %/V, with the most at tt_rlow, 85 C, inside the limit of 2.5 %/V. The start-up current at 85 C and 1.3 V is at most 1.9e-6 % of the branch (sf). The box TC at 1.2 V is in the last column.

### replica_degenerated_diode on the extracted core

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 | 4/4 | 0.381 | +0.37 | 57.0 | 157 (MA) | 1.6e-14 | 2158 |
| tt | -40 | 1.2 | 1 | 4/4 | 0.381 | +0.37 | 56.7 | 258 (MA) | 2.3e-14 | 2158 |
| tt | -40 | 1.3 | 1 | 4/4 | 0.381 | +0.37 | 56.5 | 358 (MA) | 3.3e-14 | 2158 |
| tt | 27 | 1.1 | 1 | 4/4 | 0.439 | +0.76 | 57.1 | 183 (MA) | 3e-10 | 2158 |
| tt | 27 | 1.2 | 1 | 4/4 | 0.439 | +0.76 | 56.7 | 283 (MA) | 3.9e-10 | 2158 |
| tt | 27 | 1.3 | 1 | 4/4 | 0.439 | +0.76 | 56.5 | 327 (MN2) | 5.2e-10 | 2158 |
| tt | 85 | 1.1 | 1 | 4/4 | 0.498 | +1.23 | 57.1 | 163 (MP1) | 5.8e-08 | 2158 |
| tt | 85 | 1.2 | 1 | 4/4 | 0.499 | +1.23 | 56.6 | 263 (MP1) | 7.3e-08 | 2158 |
| tt | 85 | 1.3 | 1 | 4/4 | 0.500 | +1.23 | 56.4 | 275 (MN2) | 9.2e-08 | 2158 |
| ss | -40 | 1.1 | 1 | 4/4 | 0.382 | +0.21 | 59.8 | 79 (MA) | 7.9e-16 | 2153 |
| ss | -40 | 1.2 | 1 | 4/4 | 0.382 | +0.21 | 58.7 | 180 (MA) | 1.1e-15 | 2153 |
| ss | -40 | 1.3 | 1 | 4/4 | 0.382 | +0.21 | 58.4 | 281 (MA) | 1.6e-15 | 2153 |
| ss | 27 | 1.1 | 1 | 4/4 | 0.440 | +0.75 | 59.2 | 105 (MA) | 2.7e-11 | 2153 |
| ss | 27 | 1.2 | 1 | 4/4 | 0.441 | +0.75 | 58.4 | 206 (MA) | 3.6e-11 | 2153 |
| ss | 27 | 1.3 | 1 | 4/4 | 0.441 | +0.75 | 58.2 | 307 (MA) | 4.7e-11 | 2153 |
| ss | 85 | 1.1 | 1 | 4/4 | 0.500 | +1.43 | 59.2 | 118 (MA) | 7.5e-09 | 2153 |
| ss | 85 | 1.2 | 1 | 4/4 | 0.501 | +1.43 | 58.3 | 219 (MA) | 9.4e-09 | 2153 |
| ss | 85 | 1.3 | 1 | 4/4 | 0.501 | +1.43 | 58.0 | 297 (MN2) | 1.2e-08 | 2153 |
| ff | -40 | 1.1 | 1 (+1 outside) | 4/4 | 0.379 | +0.47 | 54.8 | 233 (MA) | 3.1e-13 | 2164 |
| ff | -40 | 1.2 | 1 (+1 outside) | 4/4 | 0.379 | +0.47 | 54.6 | 334 (MA) | 4.6e-13 | 2164 |
| ff | -40 | 1.3 | 1 (+2 outside) | 4/4 | 0.380 | +0.47 | 54.5 | 371 (MN2) | 7.2e-13 | 2164 |
| ff | 27 | 1.1 | 1 | 4/4 | 0.437 | +0.70 | 55.1 | 226 (MP1) | 3.2e-09 | 2164 |
| ff | 27 | 1.2 | 1 | 4/4 | 0.438 | +0.70 | 54.9 | 305 (MN2) | 4.3e-09 | 2164 |
| ff | 27 | 1.3 | 1 | 4/4 | 0.438 | +0.70 | 54.7 | 306 (MN2) | 5.8e-09 | 2164 |
| ff | 85 | 1.1 | 1 | 4/4 | 0.497 | +1.05 | 55.2 | 177 (MP1) | 4.5e-07 | 2164 |
| ff | 85 | 1.2 | 1 | 4/4 | 0.498 | +1.05 | 54.8 | 253 (MN2) | 5.6e-07 | 2164 |
| ff | 85 | 1.3 | 1 | 4/4 | 0.498 | +1.05 | 54.7 | 253 (MN2) | 7.2e-07 | 2164 |
| sf | -40 | 1.1 | 1 | 4/4 | 0.381 | -0.01 | 62.9 | 30 (MA) | 1.5e-12 | 2155 |
| sf | -40 | 1.2 | 1 | 4/4 | 0.381 | -0.01 | 59.8 | 133 (MA) | 2.2e-12 | 2155 |
| sf | -40 | 1.3 | 1 | 4/4 | 0.381 | -0.01 | 59.4 | 234 (MA) | 3e-12 | 2155 |
| sf | 27 | 1.1 | 1 | 4/4 | 0.439 | +0.27 | 60.7 | 59 (MA) | 1.1e-08 | 2155 |
| sf | 27 | 1.2 | 1 | 4/4 | 0.440 | +0.27 | 59.1 | 161 (MA) | 1.4e-08 | 2155 |
| sf | 27 | 1.3 | 1 | 4/4 | 0.440 | +0.27 | 58.8 | 262 (MA) | 1.9e-08 | 2155 |
| sf | 85 | 1.1 | 1 | 4/4 | 0.499 | +0.65 | 60.1 | 75 (MA) | 1.2e-06 | 2155 |
| sf | 85 | 1.2 | 1 | 4/4 | 0.500 | +0.65 | 58.7 | 177 (MA) | 1.6e-06 | 2155 |
| sf | 85 | 1.3 | 1 | 4/4 | 0.500 | +0.65 | 58.4 | 245 (MN2) | 1.9e-06 | 2155 |
| fs | -40 | 1.1 | 1 | 4/4 | 0.380 | +0.81 | 53.6 | 214 (MP1) | 1.6e-16 | 2168 |
| fs | -40 | 1.2 | 1 | 4/4 | 0.380 | +0.81 | 53.3 | 314 (MP1) | 2.5e-16 | 2168 |
| fs | -40 | 1.3 | 1 | 4/4 | 0.380 | +0.81 | 53.1 | 414 (MP1) | 4.2e-16 | 2168 |
| fs | 27 | 1.1 | 1 | 4/4 | 0.438 | +1.24 | 54.3 | 166 (MP1) | 8e-12 | 2168 |
| fs | 27 | 1.2 | 1 | 4/4 | 0.439 | +1.24 | 53.9 | 266 (MP1) | 1.1e-11 | 2168 |
| fs | 27 | 1.3 | 1 | 4/4 | 0.439 | +1.24 | 53.7 | 355 (MP3) | 1.5e-11 | 2168 |
| fs | 85 | 1.1 | 1 | 4/4 | 0.497 | +2.08 | 54.9 | 114 (MP1) | 2.7e-09 | 2168 |
| fs | 85 | 1.2 | 1 | 4/4 | 0.499 | +2.08 | 54.3 | 214 (MP1) | 3.4e-09 | 2168 |
| fs | 85 | 1.3 | 1 | 4/4 | 0.500 | +2.08 | 54.0 | 250 (MP3) | 4.5e-09 | 2168 |
| tt_rhigh | -40 | 1.1 | 1 (+1 outside) | 4/4 | 0.326 | +0.30 | 56.6 | 183 (MA) | 4.2e-14 | 2185 |
| tt_rhigh | -40 | 1.2 | 1 (+2 outside) | 4/4 | 0.327 | +0.30 | 56.3 | 284 (MA) | 6.1e-14 | 2185 |
| tt_rhigh | -40 | 1.3 | 1 (+2 outside) | 4/4 | 0.327 | +0.30 | 56.1 | 384 (MA) | 9.5e-14 | 2185 |
| tt_rhigh | 27 | 1.1 | 1 | 4/4 | 0.377 | +0.58 | 56.1 | 216 (MA) | 7.7e-10 | 2185 |
| tt_rhigh | 27 | 1.2 | 1 | 4/4 | 0.377 | +0.58 | 55.9 | 317 (MA) | 1e-09 | 2185 |
| tt_rhigh | 27 | 1.3 | 1 | 4/4 | 0.377 | +0.58 | 55.7 | 322 (MN2) | 1.4e-09 | 2185 |
| tt_rhigh | 85 | 1.1 | 1 | 4/4 | 0.429 | +0.86 | 55.7 | 200 (MP1) | 1.5e-07 | 2185 |
| tt_rhigh | 85 | 1.2 | 1 | 4/4 | 0.430 | +0.86 | 55.4 | 269 (MN2) | 1.9e-07 | 2185 |
| tt_rhigh | 85 | 1.3 | 1 | 4/4 | 0.430 | +0.86 | 55.3 | 269 (MN2) | 2.4e-07 | 2185 |
| tt_rlow | -40 | 1.1 | 1 (+1 outside) | 4/4 | 0.455 | +0.49 | 57.8 | 124 (MA) | 4.9e-15 | 2130 |
| tt_rlow | -40 | 1.2 | 1 (+1 outside) | 4/4 | 0.455 | +0.49 | 57.2 | 225 (MA) | 6.8e-15 | 2130 |
| tt_rlow | -40 | 1.3 | 1 (+2 outside) | 4/4 | 0.455 | +0.49 | 57.1 | 326 (MA) | 9.7e-15 | 2130 |
| tt_rlow | 27 | 1.1 | 1 | 4/4 | 0.523 | +1.11 | 58.4 | 141 (MA) | 9.3e-11 | 2130 |
| tt_rlow | 27 | 1.2 | 1 | 4/4 | 0.524 | +1.11 | 57.8 | 242 (MA) | 1.2e-10 | 2130 |
| tt_rlow | 27 | 1.3 | 1 | 4/4 | 0.524 | +1.11 | 57.6 | 334 (MN2) | 1.6e-10 | 2130 |
| tt_rlow | 85 | 1.1 | 1 | 4/4 | 0.593 | +2.07 | 58.9 | 115 (MP1) | 1.8e-08 | 2130 |
| tt_rlow | 85 | 1.2 | 1 | 4/4 | 0.595 | +2.07 | 58.0 | 215 (MP1) | 2.3e-08 | 2130 |
| tt_rlow | 85 | 1.3 | 1 | 4/4 | 0.595 | +2.07 | 57.7 | 282 (MN2) | 2.8e-08 | 2130 |

### The first chosen sizing

The sizing that the optimiser chose first (`sizing/attempts/replica_noise_seed47.toml`, the least noise that it found inside 20000 um2) was laid out, extracted and studied the same way at commit 88b1300, with the study script, schematic and layout that became commit 69e31bd. Its tables are `study/results/extracted/` at commit 69e31bd. Its extracted core oscillated: the phase margin was 19.7 to 35.3 degrees, and at 21 of the 63 points one or none of the four transients reached the operating point, because the core has a stable limit cycle beside it. At ff, 27 C, 1.2 V, a run to 300 us showed the copy current swinging between 0.12 uA and 1.13 uA with a period of 0.91 us. That result is why the chosen sizing holds 33 compensation devices, as the Stability after extraction section of the Optimiser document explains.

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

The first core misses the 1500 ppm/C stretch row at every corner, in simulation and by hand, and so does the shipped core (2130 to 2185 ppm/C in simulation on its extracted netlist).

## Checks of the study's own figures

The state counting in `fukrel/oppoints.py` is tested in `tests/test_oppoints.py` with states just apart and just together, states given in both orders, states just inside and outside the supplies, and empty, truncated or garbled ngspice output, which must fail. `tests/test_core_study.py` reads a core whose devices are renumbered, shuffled and turned around, with its chain nets renamed and parasitic capacitors added, and checks that it is grouped as the same core with named devices. It also checks that a device that fits no group, a named device on the wrong nets, a dummy of an unknown length, a broken resistor chain, a missing group and a garbled capacitor each stop the reader, and that a given netlist takes its copy branch and DAC load from the sizing.

The phase margin is checked in `tests/test_core_study.py` against a second simulation at tt, 27 C and 1.2 V that breaks the loop at the gates of MA through a 1 TH inductor, drives them through 1 F and loads xd with a replica of the MA gates. The two methods must agree within 10 % in DC gain and unity-gain frequency and within 5 degrees in phase margin. The loop gain arithmetic is tested against single and two-pole loops whose margins are known by hand. The line sensitivity, headroom, start-up current and restart spread are measured again on the extracted core by signoff (rows `core_line`, `core_headroom`, `core_startup_leak`, `core_restart` and `core_line_mc`).

The study reads the channel current of MSU for the start-up share, while the sign-off bench reads the current of a replica whose drain junction also leaks to VSS, so the two figures differ at low temperature. The study does not run mismatch samples, which signoff does on the extracted core.

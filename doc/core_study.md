# Core study

The core of `fukrel_iref` is a beta multiplier in which the degenerated device is the diode. MN2 (16 units, with R in its source) is diode-connected on NG and carries four times the current of MN1 (one unit), which copies NG into the node xd. MA (4 units) senses xd and loads the PMOS diode MP3 on PG. The loop holds xd at the voltage of NG, so MN1 and MN2, and the PMOS mirrors MP1 and MP2, see equal drain voltages at every supply. MP1 and MP2 feed xd and NG through the always-on series devices MS1 and MS2, which stand for the trim switches. Four MOS capacitors on xd set the dominant pole. The start-up device MSU (nfet_03v3_nvt, W/L = 1/0.9 um) pushes current into xd while the core is off, and MNC, with its gate on NG, pulls its gate down once the core runs.

This core was chosen because it meets every rule of the study at every point of the grid, with the lowest line sensitivity. The two variants that the architecture names both fail at their first point. A fourth variant with CTAT resistors also meets every rule, with a lower TC in simulation and a line sensitivity about nine times higher.

## Rules

Every variant is simulated at tt, ss, ff, sf, fs, tt with resistor and capacitor high (`tt_rhigh`, library corner hh) and tt with resistor and capacitor low (`tt_rlow`, library corner ll), at -40, 27 and 85 C and at 1.1, 1.2 and 1.3 V. At every point the chosen variant must meet these rules.

| Figure | How it is found | Rule |
|---|---|---|
| Operating points | a DC sweep of VDD from 0 to 1.3 V and back, operating points from four nodesets (the intended state, every node at 0 V, PG at VDD with NG and xd at 0 V, the second state of the plain replica core), and 10 us supply ramps from every node at VSS, PG held at VSS, NG held at VDD, PG at VDD with NG at VSS, and every second state found | exactly one non-zero state, reached by every transient |
| Line sensitivity | copy current through a PMOS unit and its series unit on PG into an NMOS unit diode, from 1.1 V to 1.3 V | within ±2.5 %/V |
| Phase margin | loop gain at the gates of MA by double injection (Tian's form of Middlebrook's method) | at least 60 degrees |
| Headroom | the smallest VDS - VDSAT of MN1, MN2, MA, MP1, MP2 and MP3 | at least 50 mV at sf and ss, -40 C, 1.1 V |
| Start-up current | current of MSU as a share of the MN2 branch | below 0.1 % at 85 C and 1.3 V |

The study also reports the headroom at every other point and the box TC of the copy current from -40 C to 85 C at 1.2 V for every corner. TC is not a rule of the study. It is compared with the 1500 ppm/C stretch row of the specification.

Two states are one when their copy currents agree within 2 % and PG, NG and xd agree within 2 % or 1 mV. A copy current below 10 nA is the zero state. A transient has reached a state when its samples at 50 us and 60 us agree with each other and with that state. The series devices MS1 and MS2 are switches. Like the trim switches, they work in triode at the hot and low-resistance corners, so they are left out of the headroom rule, and their drop is part of the headroom of MP1 and MP2 and of the line figure. The start-up pull-up (MPU1, MPU2) and cut-off (MNC) are left out too, because MPU2 and MNC work in triode by design. The device tables in `study/results/` list every device with its region.

## Running the study

```
make study
```

This runs `study/checks/resistor_tc.sp` and then `study/core_study.py`, which writes the tables in `study/results/`. A variant other than the chosen one stops at its first point that breaks a rule. The script takes `--variant`, `--corner` and `--temperature` to run part of the grid, and results of a partial run go to `build/study/results/` instead. Each ngspice run is one process with one thread, and the script runs four at a time.

The netlist of the chosen core is `build/netlist/fukrel_core.spice`, written by xschem from `xschem/fukrel_core.sch`. The other variants are in `study/variants/`. ngspice runs in hsa compatibility mode with `ng_nomodcheck`, as signoff does for sky130.

Gmin stepping is switched off in every deck (`gminsteps=0`), so a Newton run that fails goes on with source stepping. With gmin stepping, the supply sweep drives the internal node of the degeneration resistor to voltages where the voltage coefficient of the kit's res_xhigh_po overflows, and ngspice prints an error.

An operating point or loop gain deck whose log shows that overflow, or shows that ngspice fell back to its transient operating point after source stepping failed, is run again with 1000 Newton iterations and then from gmin stepping. The end of that 10 us transient need not be a DC solution, so a log that still shows either stops the study. The supply sweep only proposes states, so it keeps points that overflowed or ended with the transient fallback, which it runs for 2 ms instead of 10 us. Every sweep state is checked against the supplies, and a state it proposes counts only within 2 % of the others.

The loop gain is taken on a copy of the netlist that is opened at the gates of MA (at PG for the amplifier). It adds the wiring capacitance of each net, lumped to VSS, at the totals of the extracted `fukrel_core` layout of the sign-off run of commit 9283e10, rounded up: 75 fF on PG, 105 fF on NG, 80 fF on xd, 60 fF on ns, 20 fF on ps1, 40 fF on ps2 and 5 fF on every other net. The drain and source areas are the ones that the xschem symbols of the kit write for one finger.

### Solutions outside the supplies

The supply sweep can still converge to solutions in which the internal node of R sits at several GV and NG above VDD or below VSS. The body resistance of the kit's res_xhigh_po_1p41 model turns negative at about 32 V across a 4.2 um segment, so the model equations have these solutions, but no circuit of these devices reaches them. A state with any net more than 0.3 V outside VSS and VDD is listed as outside the supplies. It is neither counted nor used as a start for the transients, and the tables show how many were found at each point.

## Decision

The tables below were made by `make study` on 2026-12-24 (14.7 minutes on four ngspice runs at a time) from the scripts and netlists of the commit that adds this document, and `study/results/` holds the same run's points, states, devices and TC as CSV files.

The replica on the degenerated diode meets every rule at all 63 points: one non-zero state, reached by every transient, a line sensitivity of +0.09 %/V to +0.14 %/V, a phase margin of 69.0 to 72.6 degrees with a DC loop gain of 106 to 150, at least 213 mV of VDS - VDSAT at sf and -40 C and 264 mV at ss and -40 C (199 mV at fs, 85 C is the least anywhere), and a start-up current of at most 3.4e-4 % of the branch at 85 C and 1.3 V. It is the core of `fukrel_core`.

The replica branch of the plan and the amplifier both fail at their first point. The CTAT variant also meets every rule at all 63 points and simulates within the 1500 ppm/C stretch row, but its line sensitivity is about nine times higher (up to +1.26 %/V), it draws 45 % more copy current at the same R, and most of its TC gain comes from a resistor that ngspice keeps flat over temperature (see Temperature coefficient). With the model card's coefficients applied by hand it would reach about 3800 ppm/C and still miss the stretch row. TC is a stretch row and line sensitivity is a limit of the specification, so the study keeps the replica on the degenerated diode and records the CTAT variant as the starting point for the TC constraint of the optimiser.

## Replica on the degenerated diode (chosen)

The core sizes are those of `sizing/fukrel_core.toml`: unit NMOS W/L = 5/4 um, unit PMOS 10/4 um, series PMOS 10/0.5 um, K = 4 (MN2 has 16 units at four times the current of MN1), R = two res_xhigh_po_1p41 segments of 4.2 um. The TC column is the box TC of the corner at 1.2 V.

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 (+1 outside) | 4/4 | 0.977 | +0.13 | 71.3 | 345 (MA) | 4.2e-12 | 2421 |
| tt | -40 | 1.2 | 1 | 4/4 | 0.977 | +0.13 | 71.3 | 441 (MN2) | 5.3e-12 | 2421 |
| tt | -40 | 1.3 | 1 | 4/4 | 0.977 | +0.13 | 71.3 | 441 (MN2) | 6.8e-12 | 2421 |
| tt | 27 | 1.1 | 1 | 4/4 | 1.166 | +0.11 | 71.4 | 386 (MN2) | 6.2e-08 | 2421 |
| tt | 27 | 1.2 | 1 | 4/4 | 1.167 | +0.11 | 71.4 | 386 (MN2) | 7.5e-08 | 2421 |
| tt | 27 | 1.3 | 1 | 4/4 | 1.167 | +0.11 | 71.4 | 386 (MN2) | 9e-08 | 2421 |
| tt | 85 | 1.1 | 1 | 4/4 | 1.330 | +0.09 | 70.9 | 342 (MN2) | 1.2e-05 | 2421 |
| tt | 85 | 1.2 | 1 | 4/4 | 1.330 | +0.09 | 71.0 | 342 (MN2) | 1.4e-05 | 2421 |
| tt | 85 | 1.3 | 1 | 4/4 | 1.330 | +0.09 | 71.1 | 342 (MN2) | 1.6e-05 | 2421 |
| ss | -40 | 1.1 | 1 (+2 outside) | 4/4 | 0.979 | +0.13 | 71.9 | 264 (MA) | 2.5e-13 | 2436 |
| ss | -40 | 1.2 | 1 (+1 outside) | 4/4 | 0.979 | +0.13 | 71.9 | 365 (MA) | 3.2e-13 | 2436 |
| ss | -40 | 1.3 | 1 | 4/4 | 0.980 | +0.13 | 71.8 | 461 (MN2) | 4.1e-13 | 2436 |
| ss | 27 | 1.1 | 1 (+1 outside) | 4/4 | 1.171 | +0.11 | 72.1 | 339 (MA) | 6.8e-09 | 2436 |
| ss | 27 | 1.2 | 1 (+1 outside) | 4/4 | 1.171 | +0.11 | 72.1 | 406 (MN2) | 8.2e-09 | 2436 |
| ss | 27 | 1.3 | 1 (+2 outside) | 4/4 | 1.171 | +0.11 | 72.1 | 406 (MN2) | 9.9e-09 | 2436 |
| ss | 85 | 1.1 | 1 | 4/4 | 1.336 | +0.09 | 71.8 | 362 (MN2) | 1.8e-06 | 2436 |
| ss | 85 | 1.2 | 1 | 4/4 | 1.336 | +0.09 | 71.8 | 362 (MN2) | 2.1e-06 | 2436 |
| ss | 85 | 1.3 | 1 | 4/4 | 1.336 | +0.09 | 71.9 | 362 (MN2) | 2.4e-06 | 2436 |
| ff | -40 | 1.1 | 1 (+2 outside) | 4/4 | 0.974 | +0.13 | 70.6 | 419 (MP1) | 6.8e-11 | 2405 |
| ff | -40 | 1.2 | 1 (+2 outside) | 4/4 | 0.974 | +0.13 | 70.6 | 421 (MN2) | 8.7e-11 | 2405 |
| ff | -40 | 1.3 | 1 (+2 outside) | 4/4 | 0.974 | +0.13 | 70.6 | 421 (MN2) | 1.1e-10 | 2405 |
| ff | 27 | 1.1 | 1 | 4/4 | 1.162 | +0.11 | 70.5 | 366 (MN2) | 5.6e-07 | 2405 |
| ff | 27 | 1.2 | 1 | 4/4 | 1.162 | +0.11 | 70.6 | 366 (MN2) | 6.7e-07 | 2405 |
| ff | 27 | 1.3 | 1 | 4/4 | 1.162 | +0.11 | 70.6 | 366 (MN2) | 8.2e-07 | 2405 |
| ff | 85 | 1.1 | 1 | 4/4 | 1.324 | +0.09 | 70.0 | 260 (MP3) | 7.5e-05 | 2405 |
| ff | 85 | 1.2 | 1 | 4/4 | 1.324 | +0.09 | 70.1 | 260 (MP3) | 8.9e-05 | 2405 |
| ff | 85 | 1.3 | 1 | 4/4 | 1.324 | +0.09 | 70.1 | 260 (MP3) | 0.0001 | 2405 |
| sf | -40 | 1.1 | 1 (+2 outside) | 4/4 | 0.976 | +0.14 | 72.4 | 213 (MA) | 4.3e-10 | 2413 |
| sf | -40 | 1.2 | 1 (+2 outside) | 4/4 | 0.976 | +0.14 | 72.3 | 313 (MA) | 5.3e-10 | 2413 |
| sf | -40 | 1.3 | 1 (+2 outside) | 4/4 | 0.976 | +0.14 | 72.3 | 414 (MN2) | 6.6e-10 | 2413 |
| sf | 27 | 1.1 | 1 (+2 outside) | 4/4 | 1.166 | +0.10 | 72.6 | 289 (MA) | 2.3e-06 | 2413 |
| sf | 27 | 1.2 | 1 (+2 outside) | 4/4 | 1.166 | +0.10 | 72.5 | 358 (MN2) | 2.8e-06 | 2413 |
| sf | 27 | 1.3 | 1 (+2 outside) | 4/4 | 1.166 | +0.10 | 72.5 | 358 (MN2) | 3.3e-06 | 2413 |
| sf | 85 | 1.1 | 1 | 4/4 | 1.328 | +0.09 | 72.4 | 314 (MN2) | 0.00025 | 2413 |
| sf | 85 | 1.2 | 1 | 4/4 | 1.328 | +0.09 | 72.4 | 314 (MN2) | 0.00029 | 2413 |
| sf | 85 | 1.3 | 1 | 4/4 | 1.328 | +0.09 | 72.4 | 314 (MN2) | 0.00034 | 2413 |
| fs | -40 | 1.1 | 1 (+1 outside) | 4/4 | 0.977 | +0.14 | 69.3 | 406 (MP1) | 4.1e-14 | 2427 |
| fs | -40 | 1.2 | 1 | 4/4 | 0.977 | +0.14 | 69.4 | 436 (MP3) | 5.3e-14 | 2427 |
| fs | -40 | 1.3 | 1 | 4/4 | 0.978 | +0.14 | 69.5 | 435 (MP3) | 7.1e-14 | 2427 |
| fs | 27 | 1.1 | 1 (+2 outside) | 4/4 | 1.168 | +0.12 | 69.2 | 308 (MP3) | 1.6e-09 | 2427 |
| fs | 27 | 1.2 | 1 (+2 outside) | 4/4 | 1.168 | +0.12 | 69.3 | 307 (MP3) | 2e-09 | 2427 |
| fs | 27 | 1.3 | 1 (+2 outside) | 4/4 | 1.168 | +0.12 | 69.4 | 307 (MP3) | 2.4e-09 | 2427 |
| fs | 85 | 1.1 | 1 | 4/4 | 1.332 | +0.09 | 69.0 | 199 (MP3) | 5.4e-07 | 2427 |
| fs | 85 | 1.2 | 1 | 4/4 | 1.332 | +0.09 | 69.1 | 199 (MP3) | 6.4e-07 | 2427 |
| fs | 85 | 1.3 | 1 | 4/4 | 1.332 | +0.09 | 69.1 | 199 (MP3) | 7.5e-07 | 2427 |
| tt_rhigh | -40 | 1.1 | 1 (+1 outside) | 4/4 | 0.830 | +0.13 | 71.1 | 360 (MA) | 7.6e-12 | 2333 |
| tt_rhigh | -40 | 1.2 | 1 | 4/4 | 0.830 | +0.13 | 71.1 | 436 (MN2) | 9.8e-12 | 2333 |
| tt_rhigh | -40 | 1.3 | 1 | 4/4 | 0.830 | +0.13 | 71.1 | 436 (MN2) | 1.3e-11 | 2333 |
| tt_rhigh | 27 | 1.1 | 1 (+1 outside) | 4/4 | 0.983 | +0.11 | 71.0 | 380 (MN2) | 1.1e-07 | 2333 |
| tt_rhigh | 27 | 1.2 | 1 (+1 outside) | 4/4 | 0.983 | +0.11 | 71.1 | 380 (MN2) | 1.4e-07 | 2333 |
| tt_rhigh | 27 | 1.3 | 1 | 4/4 | 0.983 | +0.11 | 71.1 | 380 (MN2) | 1.7e-07 | 2333 |
| tt_rhigh | 85 | 1.1 | 1 (+1 outside) | 4/4 | 1.117 | +0.09 | 70.4 | 336 (MN2) | 2.1e-05 | 2333 |
| tt_rhigh | 85 | 1.2 | 1 (+1 outside) | 4/4 | 1.117 | +0.09 | 70.5 | 336 (MN2) | 2.5e-05 | 2333 |
| tt_rhigh | 85 | 1.3 | 1 (+2 outside) | 4/4 | 1.117 | +0.09 | 70.6 | 336 (MN2) | 3e-05 | 2333 |
| tt_rlow | -40 | 1.1 | 1 (+1 outside) | 4/4 | 1.184 | +0.12 | 71.6 | 326 (MA) | 2e-12 | 2539 |
| tt_rlow | -40 | 1.2 | 1 (+1 outside) | 4/4 | 1.184 | +0.12 | 71.6 | 427 (MA) | 2.6e-12 | 2539 |
| tt_rlow | -40 | 1.3 | 1 (+2 outside) | 4/4 | 1.184 | +0.12 | 71.6 | 447 (MN2) | 3.2e-12 | 2539 |
| tt_rlow | 27 | 1.1 | 1 | 4/4 | 1.429 | +0.10 | 71.9 | 390 (MP1) | 2.9e-08 | 2539 |
| tt_rlow | 27 | 1.2 | 1 | 4/4 | 1.430 | +0.10 | 71.9 | 392 (MN2) | 3.5e-08 | 2539 |
| tt_rlow | 27 | 1.3 | 1 | 4/4 | 1.430 | +0.10 | 71.9 | 392 (MN2) | 4.2e-08 | 2539 |
| tt_rlow | 85 | 1.1 | 1 | 4/4 | 1.638 | +0.09 | 71.6 | 349 (MN2) | 5.5e-06 | 2539 |
| tt_rlow | 85 | 1.2 | 1 | 4/4 | 1.638 | +0.09 | 71.7 | 349 (MN2) | 6.5e-06 | 2539 |
| tt_rlow | 85 | 1.3 | 1 | 4/4 | 1.638 | +0.09 | 71.7 | 349 (MN2) | 7.5e-06 | 2539 |

## Replica branch of the plan

In the plan's replica branch, MN1 is the diode with four units, MN2 carries R, and MA senses the drain of MN2. The same units, R, capacitors and start-up circuit are used. At tt, -40 C and 1.1 V the rising sweep stays at 0.09 uA, where the start-up device carries 62 % of the MN2 branch, and the other three nodesets and every transient settle at 15.4 uA with PG at 0.06 V and xd near VDD. At the 0.09 uA state the loop through MA has a phase margin of -99 degrees. The variant has two states, no transient reaches the first one, and the study stops there.

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 2 | 0/5 | 0.090 | +335.19 | -98.7 | 392 (MN2) | 62 | n/a |

## Amplifier

The amplifier variant drives PG from an NMOS pair (MI1 on xd, MI2 on NG) with a PMOS mirror load (ML1, ML2) and a tail MT copied from NG, and has four PMOS capacitors on PG. At tt, -40 C and 1.1 V it has a phase margin of -9 degrees, so none of the four transients settles, and the tail keeps only 8 mV of VDS - VDSAT. Its line sensitivity at the one state found is +0.01 %/V. The inputs sit at about 0.53 V, so an NMOS pair leaves its tail almost no room at 1.1 V, as the architecture expects. A folded or level-shifted amplifier was not tried, because the replica on the degenerated diode met every rule.

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 (+2 outside) | 0/4 | 0.976 | +0.01 | -9.2 | 8 (MT) | 4.5e-12 | n/a |

## CTAT resistors

The CTAT variant is the chosen core with res_xhigh_po_0p35 resistors from the equalised drains to VSS: one 30 um segment on NG and four in series on xd, in the 4:1 ratio of the branch currents. Their current adds a part that falls with temperature to the near-PTAT current of the core.

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 (+1 outside) | 4/4 | 1.539 | +1.01 | 74.4 | 298 (MA) | 1.3e-12 | 1370 |
| tt | -40 | 1.2 | 1 (+1 outside) | 4/4 | 1.540 | +1.01 | 74.3 | 399 (MA) | 1.6e-12 | 1370 |
| tt | -40 | 1.3 | 1 (+2 outside) | 4/4 | 1.542 | +1.01 | 74.3 | 440 (MN2) | 2.1e-12 | 1370 |
| tt | 27 | 1.1 | 1 | 4/4 | 1.691 | +1.10 | 76.5 | 369 (MP1) | 2.4e-08 | 1370 |
| tt | 27 | 1.2 | 1 | 4/4 | 1.693 | +1.10 | 76.4 | 384 (MN2) | 2.9e-08 | 1370 |
| tt | 27 | 1.3 | 1 | 4/4 | 1.694 | +1.10 | 76.4 | 384 (MN2) | 3.5e-08 | 1370 |
| tt | 85 | 1.1 | 1 | 4/4 | 1.828 | +1.05 | 77.0 | 341 (MN2) | 5.3e-06 | 1370 |
| tt | 85 | 1.2 | 1 | 4/4 | 1.830 | +1.05 | 77.0 | 341 (MN2) | 6.3e-06 | 1370 |
| tt | 85 | 1.3 | 1 | 4/4 | 1.832 | +1.05 | 77.0 | 341 (MN2) | 7.4e-06 | 1370 |
| ss | -40 | 1.1 | 1 (+1 outside) | 4/4 | 1.561 | +1.07 | 75.0 | 217 (MA) | 7.4e-14 | 1371 |
| ss | -40 | 1.2 | 1 (+1 outside) | 4/4 | 1.563 | +1.07 | 74.8 | 318 (MA) | 9.4e-14 | 1371 |
| ss | -40 | 1.3 | 1 (+2 outside) | 4/4 | 1.565 | +1.07 | 74.7 | 419 (MA) | 1.2e-13 | 1371 |
| ss | 27 | 1.1 | 1 | 4/4 | 1.716 | +1.04 | 77.0 | 290 (MA) | 2.6e-09 | 1371 |
| ss | 27 | 1.2 | 1 | 4/4 | 1.718 | +1.04 | 76.9 | 391 (MA) | 3.1e-09 | 1371 |
| ss | 27 | 1.3 | 1 | 4/4 | 1.719 | +1.04 | 76.9 | 404 (MN2) | 3.7e-09 | 1371 |
| ss | 85 | 1.1 | 1 | 4/4 | 1.855 | +1.09 | 77.7 | 350 (MP1) | 7.9e-07 | 1371 |
| ss | 85 | 1.2 | 1 | 4/4 | 1.857 | +1.09 | 77.7 | 361 (MN2) | 9.3e-07 | 1371 |
| ss | 85 | 1.3 | 1 | 4/4 | 1.859 | +1.09 | 77.6 | 361 (MN2) | 1.1e-06 | 1371 |
| ff | -40 | 1.1 | 1 (+2 outside) | 4/4 | 1.516 | +1.07 | 73.8 | 376 (MP1) | 2.1e-11 | 1373 |
| ff | -40 | 1.2 | 1 (+2 outside) | 4/4 | 1.518 | +1.07 | 73.8 | 420 (MN2) | 2.8e-11 | 1373 |
| ff | -40 | 1.3 | 1 (+2 outside) | 4/4 | 1.519 | +1.07 | 73.7 | 420 (MN2) | 3.6e-11 | 1373 |
| ff | 27 | 1.1 | 1 | 4/4 | 1.666 | +1.08 | 75.7 | 364 (MN2) | 2.3e-07 | 1373 |
| ff | 27 | 1.2 | 1 | 4/4 | 1.668 | +1.08 | 75.7 | 365 (MN2) | 2.7e-07 | 1373 |
| ff | 27 | 1.3 | 1 | 4/4 | 1.669 | +1.08 | 75.7 | 365 (MN2) | 3.3e-07 | 1373 |
| ff | 85 | 1.1 | 1 | 4/4 | 1.802 | +0.98 | 76.1 | 272 (MP3) | 3.6e-05 | 1373 |
| ff | 85 | 1.2 | 1 | 4/4 | 1.804 | +0.98 | 76.1 | 271 (MP3) | 4.2e-05 | 1373 |
| ff | 85 | 1.3 | 1 | 4/4 | 1.805 | +0.98 | 76.1 | 271 (MP3) | 5e-05 | 1373 |
| sf | -40 | 1.1 | 1 | 4/4 | 1.507 | +1.15 | 75.8 | 169 (MA) | 1.4e-10 | 1399 |
| sf | -40 | 1.2 | 1 | 4/4 | 1.509 | +1.15 | 75.6 | 270 (MA) | 1.7e-10 | 1399 |
| sf | -40 | 1.3 | 1 | 4/4 | 1.510 | +1.15 | 75.5 | 371 (MA) | 2.1e-10 | 1399 |
| sf | 27 | 1.1 | 1 | 4/4 | 1.660 | +0.97 | 77.7 | 244 (MA) | 9.6e-07 | 1399 |
| sf | 27 | 1.2 | 1 | 4/4 | 1.662 | +0.97 | 77.5 | 345 (MA) | 1.2e-06 | 1399 |
| sf | 27 | 1.3 | 1 | 4/4 | 1.663 | +0.97 | 77.4 | 357 (MN2) | 1.4e-06 | 1399 |
| sf | 85 | 1.1 | 1 | 4/4 | 1.798 | +0.90 | 78.3 | 306 (MA) | 0.00012 | 1399 |
| sf | 85 | 1.2 | 1 | 4/4 | 1.799 | +0.90 | 78.2 | 313 (MN2) | 0.00014 | 1399 |
| sf | 85 | 1.3 | 1 | 4/4 | 1.801 | +0.90 | 78.2 | 313 (MN2) | 0.00016 | 1399 |
| fs | -40 | 1.1 | 1 | 4/4 | 1.568 | +1.26 | 72.4 | 355 (MP1) | 1.2e-14 | 1358 |
| fs | -40 | 1.2 | 1 | 4/4 | 1.570 | +1.26 | 72.4 | 449 (MP3) | 1.5e-14 | 1358 |
| fs | -40 | 1.3 | 1 | 4/4 | 1.572 | +1.26 | 72.4 | 449 (MP3) | 2.1e-14 | 1358 |
| fs | 27 | 1.1 | 1 | 4/4 | 1.720 | +1.16 | 74.4 | 321 (MP3) | 6e-10 | 1358 |
| fs | 27 | 1.2 | 1 | 4/4 | 1.722 | +1.16 | 74.3 | 321 (MP3) | 7.4e-10 | 1358 |
| fs | 27 | 1.3 | 1 | 4/4 | 1.724 | +1.16 | 74.3 | 321 (MP3) | 9.1e-10 | 1358 |
| fs | 85 | 1.1 | 1 | 4/4 | 1.860 | +1.08 | 75.1 | 211 (MP3) | 2.3e-07 | 1358 |
| fs | 85 | 1.2 | 1 | 4/4 | 1.862 | +1.08 | 75.0 | 211 (MP3) | 2.8e-07 | 1358 |
| fs | 85 | 1.3 | 1 | 4/4 | 1.864 | +1.08 | 75.0 | 211 (MP3) | 3.3e-07 | 1358 |
| tt_rhigh | -40 | 1.1 | 1 (+1 outside) | 4/4 | 1.313 | +1.00 | 73.8 | 315 (MA) | 2.4e-12 | 1279 |
| tt_rhigh | -40 | 1.2 | 1 (+1 outside) | 4/4 | 1.315 | +1.00 | 73.7 | 416 (MA) | 3.1e-12 | 1279 |
| tt_rhigh | -40 | 1.3 | 1 (+2 outside) | 4/4 | 1.316 | +1.00 | 73.7 | 435 (MN2) | 4.1e-12 | 1279 |
| tt_rhigh | 27 | 1.1 | 1 | 4/4 | 1.432 | +1.06 | 75.7 | 379 (MN2) | 4.6e-08 | 1279 |
| tt_rhigh | 27 | 1.2 | 1 | 4/4 | 1.434 | +1.06 | 75.6 | 379 (MN2) | 5.6e-08 | 1279 |
| tt_rhigh | 27 | 1.3 | 1 | 4/4 | 1.435 | +1.06 | 75.6 | 379 (MN2) | 6.8e-08 | 1279 |
| tt_rhigh | 85 | 1.1 | 1 (+1 outside) | 4/4 | 1.542 | +1.00 | 76.0 | 335 (MN2) | 1e-05 | 1279 |
| tt_rhigh | 85 | 1.2 | 1 (+1 outside) | 4/4 | 1.544 | +1.00 | 76.0 | 335 (MN2) | 1.2e-05 | 1279 |
| tt_rhigh | 85 | 1.3 | 1 (+2 outside) | 4/4 | 1.545 | +1.00 | 76.0 | 335 (MN2) | 1.4e-05 | 1279 |
| tt_rlow | -40 | 1.1 | 1 | 4/4 | 1.854 | +1.05 | 75.3 | 276 (MA) | 5.9e-13 | 1491 |
| tt_rlow | -40 | 1.2 | 1 | 4/4 | 1.856 | +1.05 | 75.2 | 377 (MA) | 7.4e-13 | 1491 |
| tt_rlow | -40 | 1.3 | 1 | 4/4 | 1.858 | +1.05 | 75.1 | 445 (MN2) | 9.4e-13 | 1491 |
| tt_rlow | 27 | 1.1 | 1 | 4/4 | 2.057 | +1.17 | 77.5 | 342 (MA) | 1.1e-08 | 1491 |
| tt_rlow | 27 | 1.2 | 1 | 4/4 | 2.060 | +1.17 | 77.4 | 391 (MN2) | 1.3e-08 | 1491 |
| tt_rlow | 27 | 1.3 | 1 | 4/4 | 2.062 | +1.17 | 77.3 | 391 (MN2) | 1.6e-08 | 1491 |
| tt_rlow | 85 | 1.1 | 1 | 4/4 | 2.237 | +1.14 | 78.3 | 348 (MN2) | 2.4e-06 | 1491 |
| tt_rlow | 85 | 1.2 | 1 | 4/4 | 2.240 | +1.14 | 78.2 | 348 (MN2) | 2.9e-06 | 1491 |
| tt_rlow | 85 | 1.3 | 1 | 4/4 | 2.242 | +1.14 | 78.2 | 348 (MN2) | 3.3e-06 | 1491 |

## Temperature coefficient

The copy current of the chosen core rises by about 36 % from -40 C to 85 C. ngspice keeps res_xhigh_po flat over temperature, because it does not apply the tc1 and tc2 of a resistor whose value is an expression. `study/checks/resistor_tc.sp`, run by `make study`, prints for one 1.41/4.2 um segment:

| Temp (C) | Simulated (ohm) | Model card tc1 and tc2 (ohm) |
|---|---|---|
| -40 | 6249 | 7362 |
| 27 | 6252 | 6252 |
| 85 | 6242 | 5413 |

The card's body coefficient is tc1 = -1.47e-3 - 5e-7 rs, where rs is the sheet resistance of the corner (2000 ohm/sq, 2300 at tt_rhigh and 1700 at tt_rlow), so tc1 is -2.47e-3 /K at tt, and tc2 is 2.7e-6 /K2. An earlier version of this study left out the rs term and gave card figures about 1000 ppm/C lower. Every current of both cores is set by res_xhigh_po, so to first order each scales as 1/R. The columns headed card R divide the simulated currents at -40 C and 85 C by the model card's R(T)/R(27 C) before taking the box TC. It is a hand estimate from the study's currents in `study/results/*_tc.csv`, not a simulation.

| Corner | Chosen, simulated (ppm/C) | Chosen, card R (ppm/C) | CTAT, simulated (ppm/C) | CTAT, card R (ppm/C) |
|---|---|---|---|---|
| tt | 2421 | 4844 | 1370 | 3808 |
| ss | 2436 | 4859 | 1371 | 3810 |
| ff | 2405 | 4828 | 1373 | 3812 |
| sf | 2413 | 4836 | 1399 | 3836 |
| fs | 2427 | 4851 | 1358 | 3798 |
| tt_rhigh | 2333 | 4915 | 1279 | 3874 |
| tt_rlow | 2539 | 4805 | 1491 | 3774 |

The chosen core misses the 1500 ppm/C stretch row at every corner, in simulation and by hand. The sign-off row `core_tc` prints the same miss on the extracted core.

## Checks of the study's own figures

The state counting in `fukrel/oppoints.py` is tested in `tests/test_oppoints.py` with states just apart and just together, states given in both orders, states just inside and outside the supplies, and empty, truncated or garbled ngspice output, which must fail. The phase margin is checked in `tests/test_core_study.py` against a second simulation at tt, 27 C and 1.2 V that breaks the loop at the gates of MA through a 1 TH inductor, drives them through 1 F and loads xd with a replica of the MA gates. The two methods must agree within 10 % in DC gain and unity-gain frequency and within 5 degrees in phase margin. The loop gain arithmetic is tested against single and two-pole loops whose margins are known by hand. The line sensitivity, headroom, start-up current and restart spread are measured again on the extracted core by signoff (rows `core_line`, `core_headroom`, `core_startup_leak`, `core_restart` and `core_line_mc`), whose bench also compares the line figure with a hand calculation from gds/ID.

The start-up share is measured in both places but not the same way. The study reads the channel current of MSU, while the sign-off bench reads the current of a replica whose drain junction also leaks to VSS, which sets a floor of about 2.5e-5 % of the branch at low temperature. At 85 C and 1.3 V, where the rule applies, the two agree within a factor of three (tt: 1.6e-5 % in the study, 4.1e-5 % on the extracted core; sf: 3.4e-4 % and 3.7e-4 %).

The study does not run mismatch samples, and it does not simulate the extracted layout. Both are done by signoff on the extracted core, whose figures are in the Extracted fukrel_core report.

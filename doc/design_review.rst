Design review table
===================

Every finding of the design review of the Fukrel plan is listed here with its failing case, its severity, the fix that was taken and the test or run that covers it. Where that test is not built yet, the row of ``signoff/pending`` that holds it is named, so the finding stays visible in every CI log until its test exists. The cases of the second review of the plan and the spec, the findings of the project's own runs and the third round of the review are listed after them.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The loop of the beta multiplier amplifies the noise of the diode on PG by about 1 + 1/ln K, so the first noise bound (31000 um2 of gate) was wrong.
     - high
     - The block model derives every noise gain from the small-signal circuit of the chosen core. The DAC is PMOS, the output mirror is degenerated and K is an optimiser variable.
     - ``fukrel/reference.py`` derives every gain from the small-signal circuit of the chain, for any unit counts of MN1 and MN2, either ratio of MP1 to MP2 and an MA unit of its own. ``tests/test_reference.py`` compares it with a .noise run of the chain typed out from the same sizing, with the resistor bodies added back (P8), group by group, within 1 dB at tt and 27 C and at ss and -40 C, for ``sizing/fukrel_core.toml`` and the two trial sizings whose MN1 branch carries the larger current. The Noise budget of fukrel_iref holds that comparison in its section Model against .noise, and the least-area search in its section Least area. The row ``fukrel_iref:spec:noise_prediction`` waits for the block and its extracted netlist.
   * - B2
     - The thermal noise of the core is a large part of the noise limit at 5 uA and was left out.
     - high
     - The block model includes the thermal noise of every device and resistor, and the core current is chosen from it.
     - The block model counts the thermal noise of every device from the device tables and of every resistor (``fukrel/reference.py``), and its total agrees with the chain .noise run (``tests/test_reference.py``). The kit's thermal noise is higher than 2qID (P3). The block row waits in ``fukrel_iref:spec:noise_100hz``.
   * - B3
     - The step from code 31 to 32 switches 63 units, and units sized by noise alone fail the carry step.
     - high
     - The switched units are sized for the carry step, B = 112, and the worst step over every code is an optimiser constraint.
     - ``fukrel budget`` gives the largest step over every code, nominal and at three sigma of the units that switch (``carry_step_pct``), and the Block budget of fukrel_iref, section Against second simulations, compares the step from code 31 to 32 with a 40-sample Monte Carlo run of the chain. The dc bench takes the largest step over all 64 codes in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, section Rows on the schematic): 0.89 % at tt_rhigh, and at most 0.99992 % over 40 samples, always from code 0 to 1. With the DAC base drawn at the units' width (commit 4c09f4d) the step was 1.075 % and over 1 % in every sample (P18).
   * - B4
     - Run time grows with the extracted instance count, and a block of a few thousand instances misses 60 minutes on 2 cores.
     - medium
     - The extracted block is budgeted at about 800 instances, parasitics stay "c", and units are drawn with several fingers where that helps.
     - The CI log prints the time of the sign-off run of ``fukrel_core``. The whole-block printout waits for ``block:layout:whole_block``.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drains of MN2 and MP1 follow VDD in the plain core, which gave 22 %/V at sf and -40 C.
     - high
     - The core holds the drain of MN1 fixed against the supply (the replica on the degenerated diode, chosen by the core study), the DAC is PMOS on PG, and the outputs sink through a degenerated mirror. The first core held it at the voltage of NG. The chosen sizing holds it at MA's gate voltage, 0.2 V above NG (P15).
     - The rows ``core_line`` and ``core_line_mc`` on the extracted core of ``sizing/fukrel_iref.toml``: +0.38 %/V to +2.06 %/V over every corner and temperature, and +0.70 %/V to +0.83 %/V over 40 samples (Extracted fukrel_core report, section Corners, sign-off run of commit 95407ff). The first core read +0.09 %/V to +0.14 %/V in the Core study. The chosen sizing holds xd 0.2 V above NG (P15), and the bench's hand estimate puts most of its line in the drift of MP1 against MP2 that this causes. The block row waits in ``fukrel_iref:spec:line_sensitivity``.
   * - L2
     - An nfet_03v3_nvt at L = 0.5 um leaks 46 nA to 107 nA when cut off.
     - high
     - The start-up device is drawn at L = 0.9 um, and its current is held below 0.1 % of the core current.
     - The core study, and the row ``core_startup_leak`` at 85 C and 1.3 V on the extracted core.
   * - L3
     - With no extension in the block, a tool that ignores the extension still matches Magic.
     - high
     - A second cell, ``fukrel_geometry``, holds devices with extensions of 0, 0.25 and 0.5 um.
     - The sign-off row ``adas_match`` on the extracted ``fukrel_geometry``, and the fault ``adas_ignores_extension``, which makes it fail (63 % in the sign-off run of the commit that added them). ``tests/test_geometry_bench.py`` tests the bench and that the fault's patch still applies.
   * - L4
     - The high-resistance corner needs codes near the top of the range, where the large legs also mismatch.
     - medium
     - B = 112 and a range that covers every corner by hand calculation. The bench prints ``trim_code``.
     - ``fukrel budget`` finds the code of every corner at 27 C and 1.2 V, also at three sigma of mismatch either way (``trim_code``). ``fukrel size`` keeps at least two codes at each end, nominal and at three sigma of OUT0 either way, at every corner and both resistance modes, and counts the codes by which 10 uA lies outside the range where it does (``tests/test_optimise.py``). The dc bench prints ``trim_code`` at every corner and sample: in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, section Rows on the schematic) the codes are 12 at tt_rlow, 33 to 38 at the process corners and 61 at tt_rhigh, two codes from the top, where ``trim_error`` is -0.22 %; the 40 samples at tt take codes 32 to 44 and meet ``trim_error_mc``. The sizing's design code is 25, but ``fukrel budget`` at commit 3061906 puts tt at code 31 and tt_rhigh at 53, and the schematic's codes lie about 6 higher again because OUT0 at a code is 3.5 % lower than in the model, so the room at tt_rhigh is less than the search kept. The block rows wait for the layout in ``fukrel_iref:spec:trim_error`` and ``fukrel_iref:spec:trim_error_mc``.
   * - L5
     - A core that never starts settles at zero at once and passed the first start-up rule.
     - medium
     - The start-up bench compares OUT0 at 60 us with the DC operating point of the intended state and reports 60 us when they differ by more than 2 %.
     - On the core, ``core_restart`` takes the DC value of the intended state as one of the values it spreads over, so a core that stays at zero fails it. The startup bench reports 60 us when OUT0 ends more than 2 % from the DC operating point of the intended state, and the fault ``startup_removed`` fails ``startup_time`` at all 21 points in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, section Faults). The row on the extracted block waits in ``fukrel_iref:spec:startup_time``.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The replica core of the plan has a second state at 30 uA to 45 uA, and a ramp into it passed the start-up row.
     - high
     - The core study looks for every operating point, and the chosen core has one non-zero state. The start-up bench checks the settled value against the intended state.
     - The core study and ``core_restart`` on the extracted core, at every corner and temperature. The startup bench meets ``startup_time`` on the schematic, 12.7 to 17.3 us, in the sign-off run of commit 0d79f10 (fukrel_iref block report, section Faults); the row on the extracted block waits in ``fukrel_iref:spec:startup_time``.
   * - O2
     - The core current falls to about 0.78 of its 27 C value at -40 C, where the noise row binds hardest.
     - medium
     - The noise constraint is evaluated at every corner and temperature.
     - ``fukrel noise`` without ``--corner`` evaluates every corner at -40, 27 and 85 C, with the simulated and the card's resistance, and ``fukrel size`` constrains the worst of them. The Noise budget of fukrel_iref lists every corner in its section Every corner. The block row waits in ``fukrel_iref:spec:noise_100hz``.
   * - O3
     - The largest nominal trim step is from code 0 to 1, not at the MSB carry.
     - medium
     - B = 112 and the worst step over every code is constrained and measured.
     - ``fukrel budget`` takes the worst step over every code, which is code 0 to 1 when nominal. The dc bench finds the largest step at code 0 to 1 at every corner in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, section Rows on the schematic), 0.75 to 0.89 %, which meets the row; it missed before the DAC base was widened (P18).
   * - O4
     - The DAC drain sits below the PMOS switch threshold at sf and -40 C, so the DAC units keep far less source-drain voltage than MP1.
     - medium
     - Every PMOS on PG that the output is compared with has an identical series device. In ``fukrel_core`` these are MS1 and MS2, always on.
     - ``core_line`` and ``core_headroom`` on the extracted core. The block model takes the drop of every series device with its body bias into the headroom of the PMOS units and the DAC (``fukrel budget``), and the Block budget of fukrel_iref, section Against second simulations, compares it with the core study at sf, -40 C and 1.1 V. In the block every DAC unit, the base and the legs, has its series device, the legs' as switches and the base's always on, and the base's series devices are widened with the base (P18). The dc bench takes ``line_sensitivity`` at every corner and temperature in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, sections Rows on the schematic and The line at fs, 85 C): +0.90 %/V at ss and -0.04 %/V at sf at -40 C, but +9.69 %/V at fs, 85 C, where the DAC keeps 0.35 V of source-drain voltage at 1.1 V and its units' current rises faster with it than MP1's (``study/checks/dac_line.sp``). The dc bench does not print each DAC unit's headroom. The row waits in ``fukrel_iref:spec:line_sensitivity/schematic``.
   * - O5
     - A quarter-area output mirror adds only about 0.3 dB of noise at a least-area optimum.
     - medium
     - The block model predicts each faulted design, and a fault predicted to pass is listed as a miss.
     - ``scripts/fault_predictions.py`` gives +0.56 dB for the faulted mirror at sf, -40 C. The fault is entered against ``noise_100hz``, which the clean schematic misses already (4.66e-12 /Hz at ss, -40 C in the sign-off run of commit 0d79f10), so it catches nothing and stays in ``fukrel_iref:faults:output_mirror_quarter``.
   * - O6
     - The gains of MN1 and MP2 were swapped in the first noise estimate.
     - low
     - The gains are derived per device and per topology.
     - ``tests/test_reference.py`` checks the solver against a diode into a 1:1 mirror by hand and the model against the chain .noise run group by group, for the core as built and for the two trial sizings. In the chosen core the power gain of MN1 to a copy of PG is about 1, not 0.52, because MA holds xd. With the MN1 branch at four times the current of the MN2 branch (``sizing/trial_ratio.toml``) the largest share moves from MN1 to MP2, the diode's mirror, as the Noise budget of fukrel_iref gives it in its section Model against .noise.
   * - O7
     - With MNX at the size of an MNO the DAC alone draws 10 uA and the quiescent-current stretch row fails.
     - low
     - MNX may carry a fraction of 10 uA, as an optimiser variable.
     - ``fukrel budget`` prints the quiescent current, every branch but the legs, at its worst corner. The dc bench reads the quiescent current in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, section Rows on the schematic): 20.3 to 30.9 uA, over the 25 uA stretch row at 11 of 21 points.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Status
     - Rule or fix
     - Covered by
   * - S1
     - A bench that searches the trim code at its own temperature tests a code that no part holds, and reads the noise, the quiescent current and the TC at the wrong code.
     - not built yet
     - Every bench finds the code at 27 C and 1.2 V for its corner and sample, then sets the run's temperature and supply with that code held.
     - ``fukrel budget`` follows the rule: it finds each corner's code at 27 C and 1.2 V and holds it for the line, headroom, mismatch and quiescent figures. The dc, noise, startup and tc benches find the code at 27 C and 1.2 V and hold it at every temperature and supply, in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, sections Benches and Rows on the schematic), where ``trim_error`` is met at every corner (-0.22 to +0.31 %). The row waits for the layout in ``fukrel_iref:spec:trim_error``.
   * - S2
     - The 0.4 V output compliance is never simulated, and an MNO keeps only about 0.12 V at the high-resistance corner at 85 C.
     - not built yet
     - Every MNO keeps 50 mV of VDS - VDSAT at a 0.4 V output at every corner and temperature, and the dc bench sweeps every leg from 0.4 V to VDD.
     - ``fukrel budget`` and ``fukrel size`` hold MNO0 to 50 mV of VDS - VDSAT with its output at 0.4 V at every corner and temperature. The dc bench reads every MNO's VDS - VDSAT with its output at 0.4 V, 72.6 mV or more at every corner and temperature (the least at tt_rhigh, 85 C) in the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, section Rows on the schematic). No row judges it yet, and no bench sweeps the legs to VDD, so ``block:legs:four_outputs`` stays open. With an output near VDD the post-trim error is outside ±1.5 %.
   * - S3
     - Uniqueness and phase margin are proven only on the core before the optimiser resizes it and the DAC loads PG.
     - not built yet
     - The optimiser constrains the phase margin, and the core study is repeated on the final extracted block over the same grid.
     - ``fukrel size`` constrains the model's phase margin of the core loop with every DAC unit on PG, at every corner and temperature, less 5 degrees for the model's error against three core-study runs (``tests/test_optimise.py``). The core study on the extracted core of the chosen sizing, with every DAC unit on PG, finds exactly one non-zero state at all 63 points, reached by all 252 transients, and 53.1 to 62.9 degrees of phase margin, below the study's own 60 degrees at 61 points (Core study, section Extracted core, run of 2026-12-25 at commit 95407ff). The first chosen sizing oscillated after extraction (P13). The crossings on the extracted block wait in ``block:study:crossings``.
   * - S4
     - A near-PTAT core with fixed copy ratios misses the 1500 ppm/C stretch row.
     - still open
     - The core study reports the box TC of the copy current at every corner. The chosen core simulates at 2333 ppm/C to 2539 ppm/C, and about 4840 ppm/C at tt once the resistor's temperature coefficient is applied by hand (P1). A variant with CTAT resistors from NG and xd to VSS meets every rule of the core study and simulates at 1279 ppm/C to 1491 ppm/C, but about 3800 ppm/C with the card's resistor coefficients, and its line sensitivity is about nine times higher, so it was not taken. ``fukrel size`` reports the TC of OUT0 in the model as a stretch row and does not constrain it.
     - The Core study, section Temperature coefficient, the stretch row ``core_tc`` on the extracted core, and the block's stretch row ``tc``. The Optimiser record gives the model's TC of every searched sizing in its section Three attempts.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ngspice keeps res_xhigh_po flat over temperature (6249, 6252 and 6242 ohm at -40, 27 and 85 C for W/L = 1.41/4.2), because it does not apply the tc1 and tc2 of a resistor whose r is an expression. The model card's body coefficients (tc1 = -1.47e-3 - 5e-7 rs, which is -2.47e-3 /K at tt, and tc2 = 2.7e-6 /K2) give 7362 and 5413 ohm. Every simulated temperature figure of a current set by R is therefore too flat, by about 2400 ppm/C on the box TC of the core. The first version of this finding left out the rs term of tc1 and gave 6944 and 5776 ohm.
     - high
     - None in the design, since signoff runs the kit as it is. The core study prints the comparison on every run and gives the TC with the card's coefficients applied by hand. The trim range and the noise at the temperature corners must allow for the real resistor when the block is sized.
     - ``study/checks/resistor_tc.sp``, run by ``make study``. The sizing of the block waits in ``fukrel:model:block``.
   * - P2
     - The supply sweep and far nodesets can converge to solutions with the internal node of R at several GV, where the kit's voltage coefficient makes the body resistance negative, and ngspice's fallback to a short transient when source stepping fails prints an operating point that is not a DC solution.
     - medium
     - The study switches gmin stepping off, lists every state with a net more than 0.3 V outside the supplies apart from the operating points, and runs an operating point or loop gain deck again with more Newton iterations, then from gmin stepping, while its log shows an overflow or the transient fallback. The reader rejects such a log if it still shows either. The supply sweep, which only proposes states, keeps such points.
     - ``tests/test_oppoints.py`` and ``tests/test_core_study.py``.
   * - P3
     - The kit's channel thermal noise (the BSIM4 holistic model, tnoimod = 1) is 1.8 times 2qID for nfet_01v8_lvt at L = W = 6 um and 10 nA, as ``tests/test_device_checks.py`` prints. The thermal noise of the core in B2 and O6 (0.36e-12 /Hz at 5 uA) assumed 2qID, so it is low by about that factor.
     - high
     - The device tables take the white noise from the kit's models, and the block model must read it from them.
     - ``tests/test_device_checks.py`` compares the table with 4kT gamma gm, gamma from the model's own expression. The block's use waits in ``fukrel:model:block``.
   * - P4
     - The drain current mismatch of pfet_01v8_lvt is 0.70 times gm/ID times the kit's threshold sigma (0.61 % against 0.87 % at L = W = 6 um and 5 uA, as ``tests/test_device_checks.py`` prints), because the kit's delvto also moves the mobility. For nfet_01v8_lvt the two agree within a few percent.
     - medium
     - The tables give the mismatch sigma of the drain current from the simulated response to delvto, times Pelgrom's law with the kit's coefficient.
     - ``tests/test_device_checks.py`` against 200 samples in the mismatch corner.
   * - P5
     - Magic's extraction writes no sa or sb, so the extracted netlists simulate the stress model off. With the drawn sa = sb = 0.29 um, nfet_01v8_lvt carries 3.7 % less current than with the stress model off and pfet_01v8_lvt 6.5 % more at L = 4 um and W = 5 um, and 30 % less and 33 % more at L = 0.5 um (27 C, sa/sb response of the lvt models, section Extracted against schematic netlists).
     - medium
     - None yet. The sa/sb response of the lvt models records the response.
     - ``block:study:sa_sb_extraction``.
   * - P6
     - The kit's threshold expressions use the instance width, so one instance with nf fingers and the nf fingers that Magic extracts carry different currents at the process corners, as ``tests/test_characterise.py`` prints for nfet_01v8_lvt (L = 1 um, W = 1 um, nf = 4) at ss.
     - medium
     - The tool netlists one nf = 1 instance a finger, as Magic extracts, with the sa and sb of each finger reaching the ends of its diffusion.
     - ``tests/test_geometry.py`` (instances) and ``tests/test_characterise.py`` (the fingers of one device against one instance with nf at tt).
   * - P7
     - The layout of fukrel_core wires the inner diffusions of MNC (nf = 4) as drains, while the geometry model follows the generator, whose outer diffusions are drains at an even nf. The AD and AS of that device as computed differ from the extracted ones, although LVS passes.
     - low
     - The geometry model has a third drain option, inner, for shared diffusions wired with the odd regions as drains, and the geometry bench compares MNC as such.
     - ``tests/test_geometry_bench.py`` (the core against its model, and an MNC with its drains outside, which must fail). The bench on the extracted core waits in ``fukrel_iref:spec:adas_match``.
   * - P8
     - ngspice gives no noise for the body of res_xhigh_po, whose value is an expression of its own voltage, only for its two heads. A .noise run of any block with these resistors therefore leaves out most of their thermal noise.
     - medium
     - Every chain deck adds the body noise back. Each segment gets a plain resistor of the body's value at the operating point, shorted by a sense source, and a CCCS puts its noise current across the segment with a gain of R_body / R_segment, because no element can reach the nodes inside the kit's subcircuit. The noise bench of the block is to add it back the same way.
     - ``tests/test_chain.py`` compares the added noise of one 24-um segment with 4kT R_body / R_segment^2 by hand at tt, 27 C and at ss, -40 C, and the body with the card's sheet resistance times its squares. ``tests/test_reference.py`` holds the R group of the chain, heads and body, within 1 dB of the model. The noise bench waits in ``fukrel_iref:spec:noise_100hz``.
   * - P9
     - The chain's operating point of a core with long PMOS units (10/16 um) at ss and sf, -40 C does not converge from the fixed nodeset of the chain decks, and ngspice then reports that dynamic gmin stepping failed before true gmin stepping completes.
     - low
     - Chain decks can start from the node voltages of the model's bias (PG, NG, xd and ns), and every comparison and ``fukrel noise --spice`` does so. The deck reader still refuses any log that reports a failed stepping.
     - ``tests/test_reference.py`` and ``tests/test_chain.py`` (the long-PMOS trial at ss, -40 C and sf, -40 C).
   * - P10
     - The device tables hold saturated devices only, so the model cannot find the second state of the core, in which the PMOS devices are in triode. A sizing with narrow PMOS units lands its loop where MP1 and MP2 keep -54 mV of VDS - VDSAT at tt, 27 C and 1.2 V.
     - medium
     - The bias solver scans the loop across every table it reaches and refuses a sizing with no intended state, or more than one, and an intended state with MP1, MP2 or MP3 out of saturation. Every chosen sizing goes through the core study's transients, which look for the second state itself.
     - ``tests/test_reference.py`` (``tests/cases/reference/triode_state.toml`` refused, ``just_saturated.toml`` biased with 11 mV). The core study of the chosen sizing is in the Optimiser record, section Core study of the chosen core.
   * - P11
     - The amplifier of the core study (an NMOS pair of 4 units of 5/4 um a side with a tail of the MN1 unit) leaves its tail below 50 mV of VDS - VDSAT at 1.1 V at every corner, because its inputs sit at the VGS of MN1 and run at a density close to it.
     - medium
     - The amplifier variant of the block model takes its own input, tail and load units. Inputs far below MN1's current density (one unit of 20/1 um a side, tail 1/5 um, the smallest design that fits in the sweep of ``fukrel/variants.py``) keep at least 55 mV on every device at 1.1 V in ``fukrel budget sizing/trial_amplifier.toml``.
     - ``tests/test_chain.py`` (the model's headroom against the chain's operating point at sf, -40 C, 1.1 V), ``tests/test_reference.py`` (noise) and the Noise budget of fukrel_iref, section Model against .noise. ``fukrel size`` takes the phase margin of the amplifier loop from the model's loop gain. It is not compared with a simulation of the amplifier core, because the core study runs the replica core only.
   * - P12
     - The model's OUT0 sigma of the trial cores at K = 16 reads about a tenth below the chain's Monte Carlo over 200 samples, and the 40-sample figure of the amplifier trial falls just outside the chi-square bounds of 40 samples. The device tables' drain-current sigma reads 8.5 % below 200 samples of single devices in the kit's mismatch corner (``tests/test_device_checks.py``), which accounts for most of it.
     - low
     - None in the model yet. The architecture's constraint for the optimiser holds the model's leg ratio sigma to 0.8 %, a fifth under the 1 % limit, which is more than this error.
     - The Noise budget of fukrel_iref, section Trial sizings against the chain (40 and 200 samples of every trial sizing).
   * - P13
     - With every DAC unit on PG, the replica core's loop has three slow nodes (xd, PG and NG). The least-noise sizing inside 20000 um2 that the search first chose kept 24 degrees in the model after its error, and its extracted core oscillates: the core bench's restart spread reached 204.5 % at ff, -40 C, 1.2 V, at 7 of 21 points, and the core study of that extracted core read 19.7 to 35.3 degrees with limit cycles at 21 of 63 points (``study/results/extracted/`` at commit 69e31bd).
     - high
     - The chosen sizing comes from a search that held the compensation to 28 to 48 devices and MA to 2 to 16 units inside 24000 um2. It keeps 49.8 degrees in the model after the 5-degree error, with 33 compensation devices, at 23600 um2 of block area. Its extracted core settles from every start at every corner (``core_restart`` at most 0.028 %). The area is over the 20000 um2 limit, and the search's scoring now takes the core's phase margin and headroom with the trim (commit 69e31bd), where its runs found no stable sizing inside the area either.
     - ``core_restart`` on the extracted core in CI, the core study of the chosen extracted core (Core study, section Extracted core), the Optimiser record (section Stability after extraction), and the rows ``fukrel_iref:spec:area`` and ``fukrel:optimise:least_area`` in ``signoff/pending``.
   * - P14
     - The model's headroom differs from the chain's operating point by up to 20 mV a group. For the first chosen sizing it read the DAC unit 42 mV low at fs, 85 C with the card's resistance (-52 against -10 mV). For the chosen sizing every group is within 20 mV there (the DAC at 14.1 against 33.8 mV), and MA at sf, -40 C, 1.1 V reads 31.7 mV in the model against 30.4 mV on the extracted core.
     - medium
     - None in the model yet. The search held the DAC's headroom and, from commit 69e31bd, the core's apart from it.
     - The Optimiser record, section Second simulations of fukrel_iref.toml, and ``fukrel_iref:spec:core_headroom`` in ``signoff/pending``.
   * - P15
     - MA carries the current of MP3's units at its own unit's density, so the loop holds xd at MA's gate voltage and not at NG. In the chosen sizing xd sits at 0.66 V and NG at 0.47 V at tt, 27 C, so MP1 and MP2 see different drain voltages and their ratio drifts with the supply. The core bench's hand estimate of the line left that drift out and read a fifth of the swept figure. The block model's line leaves it out too: it reads 0.38 %/V at its worst point (ss, 85 C, card resistance), against 1.46 %/V for the extracted core at ss, 85 C and 2.06 %/V at tt_rlow, 85 C.
     - medium
     - The hand estimate of ``benches/core_op.sp`` adds the difference of gds/ID of MP1 and MP2, which brings it to 0.88 %/V against 0.97 %/V swept at tt, 27 C on the schematic. The block model is not mended yet, and the search holds its line to the full 2.5 %/V, not to half of it, so neither catches this. The line still meets its limit at every corner of the extracted core. On the block the gap is larger: ``fukrel budget sizing/fukrel_iref.toml`` at commit 3061906 puts the block's worst line at -0.38 %/V (ss, 85 C), while the dc bench reads -0.04 to +9.69 %/V on the schematic in the sign-off run of commit 0d79f10, over 5 %/V at four points, the worst at fs, 85 C. There the DAC's devices rise by 6.9 to 10.5 %/V against 6.0 %/V for MP1 (``study/checks/dac_line.sp``); which term the model leaves out to miss that by so much is not found yet.
     - ``tests/test_core_op_bench.py`` (the hand estimate within a factor of 2 of the swept line), ``core_line`` on the extracted core.
   * - P16
     - The model's sigma of OUT0 reads 1.43 % against 1.76 % over 40 chain samples for the chosen sizing, a ratio of 1.23, just outside the chi-square bounds of 40 samples (0.78 to 1.22). The leg ratio and the worst carry step agree.
     - low
     - None in the model yet. OUT0's own sigma is trimmed out, and the leg ratio, which the trim does not correct, agrees within 0.3 %.
     - The Optimiser record, section Second simulations of fukrel_iref.toml.
   * - P17
     - The core layout draws every form of the sizing, but fixed parts that the area model leaves out (the pull-up row, the spine channel and the start-up column) set the size of small cores: the first core draws 37 % and the two test sizings 93 % and 116 % above the model. The chosen core draws at 12808 um2, 5.2 % above the model's 12170 um2.
     - low
     - None in the model yet. The area test holds the chosen core within 10 % of the model.
     - ``tests/test_area.py`` and ``tests/test_core_layout.py``.

   * - P18
     - The architecture lets the DAC base be drawn as fewer, wider devices because the trim absorbs its ratio, and the search's instance count assumes devices of up to 20 um. The kit's pfet_01v8_lvt carries less current per um at 20 um of width than at the 1 um of the DAC unit. With the base drawn at 111 um (commit 4c09f4d) the emitted block gave 7.95 uA at OUT0 at code 25, tt, 27 C, against 9.24 uA with the base drawn unit by unit and 9.55 uA in the block model, which takes unit devices; the search ended at code 63 at tt_rhigh (-9.89 %) and the first step was over 1 %. Unit by unit, the base would add about 220 extracted instances, past the 500 of the CI budget.
     - high
     - ``fukrel emit`` draws the base and its series devices wider by the ratio of the two current densities, which one ngspice operating point gives at tt, 27 C, 1.2 V with the unit at its share of 10 uA at the design code (``block.base_drawing``): 1.2084 for the chosen sizing, so 7 devices 19.16 um wide and 14 series devices of the same width. The search's instance count still takes the base at the units' width, 3 devices fewer than drawn.
     - ``tests/test_emit.py``: the ratio is 1 for a device of the unit's width and grows with width, a garbled ratio line fails, and the emitted block gives 9.222 uA at code 25, tt, 27 C against 9.238 uA with the base unit by unit, within 1 %. In the sign-off run of commit 0d79f10 on the schematic (fukrel_iref block report, section Rows on the schematic) ``trim_error``, ``trim_lsb`` and their 40-sample rows are met, the last by 0.99992 % against 1 %.

Third round of the review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Source resistors on the DAC units need 0.5 MΩ to 1.4 MΩ a unit, far past the area limit.
     - high
     - Source resistors on the PMOS units are dropped. A longer PMOS unit gives the same noise gain, and MA has its own unit geometry for the headroom this costs.
     - The block model takes a PMOS unit of any W and L (L at least 0.35 um) and an ``[ma_unit]`` of its own, and the Noise budget of fukrel_iref, section Trial sizings against the chain, compares the long-PMOS trial with the chain. ``fukrel size`` searches them (Optimiser record, section Three attempts).
   * - T2
     - .noise misses the thermal noise of every res_xhigh_po body.
     - high
     - Every chain deck adds it back as the copied noise current of a plain resistor of the body's value, and prints that part on its own (P8).
     - ``tests/test_chain.py`` and ``tests/test_reference.py``. The noise bench adds the body noise back for every res_xhigh_po segment that it reads from the netlist it is given, and ``tests/test_noise_bench.py`` checks one segment against 4kT/R by hand and a renamed netlist like an extraction. In the sign-off run of commit 0d79f10 on the schematic the resistors' part of ``noise_100hz`` is 1.72e-13 of 3.83e-12 /Hz at tt, 27 C, 1.71e-13 of it from the bodies, as the bench printed it.
   * - T3
     - Headroom was constrained only at sf and ss, -40 C, while a DAC unit kept -108 mV at fs, 85 C with the card's resistance.
     - high
     - The model takes the headroom at 1.1 V at every corner, temperature and resistor mode, and ``fukrel budget`` and ``fukrel size`` constrain the least of them.
     - ``tests/test_budget.py`` (the sweep's least point in either order, 51 mV passing and 49 mV failing), and ``tests/test_chain.py`` and the Noise budget of fukrel_iref, section Trial sizings against the chain (the model against the chain's operating point at sf, -40 C and fs, 85 C, 1.1 V, within 20 mV for every group).
   * - T4
     - Code 32 at the design point leaves too few codes at the high-resistance corner.
     - medium
     - The design code becomes a variable of the optimiser.
     - ``fukrel size`` takes the design code as a variable and holds two codes at each end at three sigma (Optimiser record, sections Variables and Constraints, and ``tests/test_optimise.py``).
   * - T5
     - Each fault reruns its whole row, which at 800 instances adds about 170 bench runs.
     - medium
     - The instance cap is 500, each fault fails a row of its own at the point of its largest predicted failure, and the CI log prints the run count with the faults' reruns.
     - ``.ci/run`` prints the extracted device count and the bench runs of every sign-off run. ``fukrel size`` holds the instance count of every finger, dummy and resistor segment to 500 (``tests/test_optimise.py`` counts one sizing by hand), and the CI log prints the schematic's instance count, the bench runs with the faults' reruns and the wall time a run. The three faults of the block are entered; ``startup_removed`` and ``msb_half_width`` are caught, and ``output_mirror_quarter`` waits in ``fukrel_iref:faults:output_mirror_quarter`` (fukrel_iref block report, section Faults). The specification holds a row for each fault at its point (``trim_error_fault_point``, ``startup_time_fault_point`` and ``noise_100hz_fault_point``), which waits for the layout in ``fukrel_iref:spec:*_fault_point``, but the faults are still entered against their whole rows, so ``msb_half_width`` reruns all 7 corners of ``trim_error``. The clean-clone CI run of commit 2eaf6e2 on 2 cores printed 434 instances, 281 bench runs and 54 in the faults' reruns, 5 s of wall time a run, and 44 minutes in all.

# Paper checks

Made by `fukrel papers` at commit a429890b72ac.

This page recomputes the ratios of Table I of *Edge-extended layout for improved flicker and generation-recombination noise in 0.13-um RF NMOS* from the values printed in its text copy and sets them against the percentages of Section III.B. Every ratio is the edge-extended device over the conventional one, at VDS = 1 V and VGS = 0.8 V. The devices are given as W/L (um) and finger count. Nothing on this page gates a candidate.

A ratio agrees with the text when it differs from the claim by no more than 0.01 plus half a unit of the claim's last digit, which is 0.015 for a claim in whole percent. Any other ratio is marked inconsistent and is only compared.

| Quantity | Device (W/L, N_finger) | Conventional | Edge-extended | Ratio | Text | Difference | Status |
|---|---|---|---|---|---|---|---|
| C_total (fF) | 1/0.13, 40 | 69.5 | 93.3 | 1.342 | 1.34 (Section III.B) | +0.002 | agrees |
| C_total (fF) | 5/0.13, 8 | 52.1 | 56.5 | 1.084 | 1.08 (Section III.B) | +0.004 | agrees |
| I_D (mA) | 1/0.13, 40 | 9.5 | 15.1 | 1.589 | 1.39 (Section III.B) | +0.199 | inconsistent, compared only |
| I_D (mA) | 5/0.13, 8 | 10.2 | 10.7 | 1.049 | none in the text |  | no figure in the text, compared only |
| f_T (GHz) | 1/0.13, 40 | 67.5 | 83.0 | 1.230 | 1.23 (Section III.B) | +0.000 | agrees |
| f_T (GHz) | 5/0.13, 8 | 90.0 | 85.5 | 0.950 | 0.95 (Section III.B) | +0.000 | agrees |

The claims are read from these phrases of Section III.B:

| Quantity | Device | Printed | Read as |
|---|---|---|---|
| C_total | 1/0.13, 40 | `and by ~ 34% for W= 1 pm (Niing= 40)` | 1.34 |
| C_total | 5/0.13, 8 | `increased by ~ 8% for W= 5 um (Neinge= 8)` | 1.08 |
| I_D | 1/0.13, 40 | `increases substantially (~ 39%) for W= 1 pm (Njne= 40)` | 1.39 |
| f_T | 1/0.13, 40 | `to have an improved f; of ~ 23%` | 1.23 |
| f_T | 5/0.13, 8 | `showed a slight degradation of only ~ 5%` | 0.95 |

## Table I as read from the text copy

The text copy lost some decimal points and garbled the row labels. You can see every value below as it is printed, as it is read, and why.

| Item | Printed | Read as | Reason |
|---|---|---|---|
| Bias line | `VDg: 1V/ VGS: 08V` | VDS = 1 V, VGS = 0.8 V | Section III.A sweeps the gate bias from 0.5 to 0.8 V at a drain bias of 1 V, so 08 is the top step, 0.8 V. |
| W/L of the narrow devices | `1/013` | 1/0.13 | The devices come from a 0.13-um process, and the wide columns print 5/0.13. |
| Finger row label | `Miinger` | N_finger | The row holds 40 and 8, the finger counts of the 1-um and 5-um devices in Section II. |
| Capacitance row label | `Chotal (fF)` | C_total (fF) | Section III.B names the total capacitance C_total. |
| Current row label | `Ine (MA)` | I_D (mA) | Section III.B discusses the drain current, and the unit is read as mA (see the unit check). |
| Cut-off frequency row label | `fr (GHz)` | f_T (GHz) | Section III.B compares the cut-off frequency f_T. |
| Device of the ~ 5% sentence | `W= 15 pm (Npee™ 8)` | W = 5 um, N_finger = 8 | Only the 5-um devices have 8 fingers (Section II), and Section III.B ends by giving the W = 5 um devices a similar f_T. |
| C_total, conventional 1/0.13 | `69.5` | 69.5 fF | Printed with its decimal point. |
| C_total, conventional 5/0.13 | `521` | 52.1 fF | Of 5.21, 52.1 and 521, only 52.1 fits the ~ 8% increase to 56.5 fF, and the same row holds 56.5 to 93.3 fF. |
| C_total, edge-extended 1/0.13 | `933` | 93.3 fF | Of 9.33, 93.3 and 933, only 93.3 fits the ~ 34% increase from 69.5 fF, and the same row holds 52.1 to 69.5 fF. |
| C_total, edge-extended 5/0.13 | `56.5` | 56.5 fF | Printed with its decimal point. |
| I_D, conventional 1/0.13 | `95` | 9.5 mA | Of 0.95, 9.5 and 95, only 9.5 sits near the 10.2 to 15.1 mA of the other three devices of the same total width, and it gives the same g_m/I_D as they do (see the unit check). The ~ 39% increase in the text does not support it. |
| I_D, conventional 5/0.13 | `10.2` | 10.2 mA | Printed with its decimal point. |
| I_D, edge-extended 1/0.13 | `15.1` | 15.1 mA | Printed with its decimal point. |
| I_D, edge-extended 5/0.13 | `10.7` | 10.7 mA | Printed with its decimal point. |
| f_T, conventional 1/0.13 | `67.5` | 67.5 GHz | Printed with its decimal point. |
| f_T, conventional 5/0.13 | `90.0` | 90.0 GHz | Printed with its decimal point. |
| f_T, edge-extended 1/0.13 | `83.0` | 83.0 GHz | Printed with its decimal point. |
| f_T, edge-extended 5/0.13 | `855` | 85.5 GHz | Of 8.55, 85.5 and 855, only 85.5 fits the ~ 5% degradation from 90.0 GHz, and the same row holds 67.5 to 90.0 GHz. |

### Unit of the drain current

The current row is labelled `Ine (MA)` and is read as mA. With the usual f_T = g_m/(2 pi C_total) (equation (2) cannot be read), the table gives the g_m/I_D below. In uA the same values would be a thousand times higher, far beyond the weak-inversion limit, and mA fits 40 um of width at VGS = 0.8 V.

| Layout | W/L | g_m/I_D (1/V) |
|---|---|---|
| conventional | 1/0.13 | 3.10 |
| conventional | 5/0.13 | 2.89 |
| edge-extended | 1/0.13 | 3.22 |
| edge-extended | 5/0.13 | 2.84 |

## Unreadable figures

These figures of the same paper cannot be read in the text copy. They are reported as unreadable and no value is used.

| Place | Quantity | Printed | Value | Reason |
|---|---|---|---|---|
| Abstract | S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, edge-extended 1/0.13, lowest and highest | `4.5x10" to 9.4x10"2 Hz!` | unreadable | The mantissa survives but the power of ten is lost, so neither the value nor the ~ one third spread can be checked. |
| Abstract | S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, conventional 1/0.13, lowest and highest | `2.33x10™° to 1.69x10™! Hz'` | unreadable | The mantissa survives but the power of ten is lost, so neither the value nor the ~ one third spread can be checked. |
| Section III.A | S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, edge-extended 1/0.13, lowest and highest | `4.5x10"% to 9.4x10 Hz!` | unreadable | The mantissa survives but the power of ten is lost, so neither the value nor the ~ one third spread can be checked. |
| Section III.A | S_ID/I_D^2 at 100 Hz and VGS = 0.5 V, conventional 1/0.13, lowest and highest | `2.33x10% to 1.69x10"! Hz!` | unreadable | The mantissa survives but the power of ten is lost, so neither the value nor the ~ one third spread can be checked. |
| Section III.A | Equation (1), the carrier number fluctuation model | (missing) | unreadable | The equation is missing from the copy, which keeps only the symbol list that follows it. |
| Section III.B | Equation (2), f_T against C_total | `fr=—"T"— (2)` | unreadable | Only the equation number survives. |
| Section II | Noise floor of the preamplifier | `6.4x10%" V¥/Hz` | unreadable | The power of ten is lost. |
| Fig. 3 to Fig. 6 | Measured noise spectra | (missing) | unreadable | The copy holds none of the curves, only some axis labels of Fig. 4 whose exponents are lost. |

## Gate resistance against gate-contact capacitance

Section II of *RF Noise in 0.18-um and 0.13-um MOSFETs* chose 5-um fingers as the trade between a falling gate resistance and a rising gate-contact capacitance, which lowers f_T when the fingers are short and many. The table below gives the range of both over every length and finger count of the grid, for each device and finger width. The product R_g C_gc is a time constant, and because nf divides R_g and multiplies C_gc, it depends only on L and the finger width. These columns are descriptive and gate nothing. You can find every candidate in `paper_checks.csv`.

| Device | Finger width (um) | Candidates | R_g (ohm) | C_gc (fF) | R_g C_gc (fs) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 1 | 12 | 4.46 to 184 | 0.0996 to 1.83 | 8.14 to 18.3 |
| nfet_01v8_lvt | 2.5 | 12 | 5.96 to 232 | 0.0996 to 1.83 | 10.9 to 23.1 |
| nfet_01v8_lvt | 5, as in Section II | 12 | 8.48 to 313 | 0.0996 to 1.83 | 15.5 to 31.1 |
| nfet_03v3_nvt | 1 | 12 | 23.5 to 184 | 0.0996 to 0.562 | 12.2 to 19.6 |
| nfet_03v3_nvt | 2.5 | 12 | 30.2 to 232 | 0.0996 to 0.562 | 16.2 to 24 |
| nfet_03v3_nvt | 5, as in Section II | 12 | 41.3 to 313 | 0.0996 to 0.562 | 22.9 to 31.4 |
| pfet_01v8_lvt | 1 | 12 | 4.46 to 198 | 0.091 to 1.92 | 8.57 to 18 |
| pfet_01v8_lvt | 2.5 | 12 | 5.96 to 267 | 0.091 to 1.92 | 11.5 to 24.3 |
| pfet_01v8_lvt | 5, as in Section II | 12 | 8.48 to 382 | 0.091 to 1.92 | 16.3 to 34.7 |


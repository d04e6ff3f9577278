# sa/sb response of the lvt models

Made by `fukrel sasb` at commit a429890b72ac.

The sky130_fd_pr models of nfet_01v8_lvt and pfet_01v8_lvt carry the BSIM4 stress model, which moves the drain current and threshold with sa and sb, the distances from the gate edge to the two ends of the diffusion. The record below was simulated at tt with single-finger devices at VGS = 0.6 V and VDS = 1.2 V (magnitudes for the PMOS), with sa = sb and sd = 0. The row at sa = sb = 0 switches the stress model off and is the reference of every ratio. Magic's generator draws sa = sb = 0.29 um, and the larger values are that plus an extension of the diffusion.

`sa_sb_response.csv` holds every row, with the threshold shift in mV.

## First look

The record repeats the first look at the models (nfet_01v8_lvt, L = 0.5 um, W = 1 um, 27 C) within 1 % in current and 2 mV in threshold.

| Figure | sa = sb (um) | First look | Record | Within |
|---|---|---|---|---|
| ID (uA) | 0 | 2.500 | 2.499 | yes |
| ID (uA) | 0.29 | 1.860 | 1.858 | yes |
| ID (uA) | 0.79 | 2.220 | 2.217 | yes |
| VTH (V) | 0 | 0.531 | 0.531 | yes |
| VTH (V) | 0.29 | 0.550 | 0.550 | yes |

## Extracted against schematic netlists

Netlists that Magic extracts carry no sa or sb, so they simulate the row at sa = sb = 0, as does the schematic netlist of fukrel_core, whose symbols keep sa = sb = 0. The drawn devices have 0.29 um, which the tool's own instances carry. At 27 C the ratio of the drawn to the extracted current is 0.700 for nfet_01v8_lvt at L = 0.5 um, 0.963 for nfet_01v8_lvt at L = 4 um, 1.327 for pfet_01v8_lvt at L = 0.5 um, 1.065 for pfet_01v8_lvt at L = 4 um (W = 5 um). The response shrinks as L grows and has opposite signs in the two devices, so a mirror of equal units of one polarity keeps its ratio, but a ratio across the two polarities moves.

## Drain current against sa = sb at -40 C

Each cell is the drain current over that of the same device at sa = sb = 0.

| Device | L (um) | W (um) | ID at 0 (uA) | 0.29 | 0.54 | 0.79 | 1.29 | 2.29 |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 1 | 1.176 | 0.672 | 0.786 | 0.851 | 0.923 | 0.985 |
| nfet_01v8_lvt | 0.5 | 5 | 8.740 | 0.620 | 0.750 | 0.825 | 0.909 | 0.982 |
| nfet_01v8_lvt | 1 | 1 | 1.198 | 0.803 | 0.861 | 0.898 | 0.942 | 0.984 |
| nfet_01v8_lvt | 1 | 5 | 8.109 | 0.771 | 0.837 | 0.880 | 0.932 | 0.982 |
| nfet_01v8_lvt | 4 | 1 | 0.542 | 0.958 | 0.966 | 0.972 | 0.981 | 0.994 |
| nfet_01v8_lvt | 4 | 5 | 3.463 | 0.950 | 0.959 | 0.966 | 0.978 | 0.993 |
| pfet_01v8_lvt | 0.5 | 1 | 1.545 | 1.295 | 1.177 | 1.117 | 1.058 | 1.011 |
| pfet_01v8_lvt | 0.5 | 5 | 4.295 | 1.682 | 1.392 | 1.255 | 1.123 | 1.022 |
| pfet_01v8_lvt | 1 | 1 | 0.323 | 1.258 | 1.172 | 1.121 | 1.064 | 1.012 |
| pfet_01v8_lvt | 1 | 5 | 0.799 | 1.545 | 1.356 | 1.249 | 1.134 | 1.034 |
| pfet_01v8_lvt | 4 | 1 | 0.046 | 1.072 | 1.058 | 1.048 | 1.031 | 1.010 |
| pfet_01v8_lvt | 4 | 5 | 0.135 | 1.125 | 1.101 | 1.082 | 1.053 | 1.017 |

## Drain current against sa = sb at 27 C

Each cell is the drain current over that of the same device at sa = sb = 0.

| Device | L (um) | W (um) | ID at 0 (uA) | 0.29 | 0.54 | 0.79 | 1.29 | 2.29 |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 1 | 2.499 | 0.743 | 0.836 | 0.887 | 0.942 | 0.989 |
| nfet_01v8_lvt | 0.5 | 5 | 16.259 | 0.700 | 0.807 | 0.867 | 0.931 | 0.987 |
| nfet_01v8_lvt | 1 | 1 | 2.069 | 0.850 | 0.895 | 0.923 | 0.957 | 0.988 |
| nfet_01v8_lvt | 1 | 5 | 13.122 | 0.826 | 0.878 | 0.911 | 0.949 | 0.986 |
| nfet_01v8_lvt | 4 | 1 | 0.766 | 0.968 | 0.974 | 0.979 | 0.986 | 0.996 |
| nfet_01v8_lvt | 4 | 5 | 4.703 | 0.963 | 0.970 | 0.975 | 0.984 | 0.995 |
| pfet_01v8_lvt | 0.5 | 1 | 3.627 | 1.160 | 1.098 | 1.065 | 1.033 | 1.006 |
| pfet_01v8_lvt | 0.5 | 5 | 13.889 | 1.327 | 1.196 | 1.130 | 1.065 | 1.012 |
| pfet_01v8_lvt | 1 | 1 | 1.079 | 1.134 | 1.090 | 1.064 | 1.034 | 1.007 |
| pfet_01v8_lvt | 1 | 5 | 3.736 | 1.270 | 1.183 | 1.131 | 1.072 | 1.019 |
| pfet_01v8_lvt | 4 | 1 | 0.184 | 1.038 | 1.031 | 1.025 | 1.017 | 1.005 |
| pfet_01v8_lvt | 4 | 5 | 0.692 | 1.065 | 1.053 | 1.043 | 1.028 | 1.009 |

## Drain current against sa = sb at 85 C

Each cell is the drain current over that of the same device at sa = sb = 0.

| Device | L (um) | W (um) | ID at 0 (uA) | 0.29 | 0.54 | 0.79 | 1.29 | 2.29 |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 1 | 3.686 | 0.787 | 0.865 | 0.908 | 0.953 | 0.991 |
| nfet_01v8_lvt | 0.5 | 5 | 22.391 | 0.748 | 0.839 | 0.890 | 0.944 | 0.989 |
| nfet_01v8_lvt | 1 | 1 | 2.753 | 0.876 | 0.913 | 0.937 | 0.964 | 0.990 |
| nfet_01v8_lvt | 1 | 5 | 16.811 | 0.855 | 0.899 | 0.926 | 0.958 | 0.989 |
| nfet_01v8_lvt | 4 | 1 | 0.925 | 0.973 | 0.978 | 0.982 | 0.988 | 0.996 |
| nfet_01v8_lvt | 4 | 5 | 5.530 | 0.969 | 0.975 | 0.979 | 0.986 | 0.996 |
| pfet_01v8_lvt | 0.5 | 1 | 5.653 | 1.112 | 1.069 | 1.046 | 1.023 | 1.004 |
| pfet_01v8_lvt | 0.5 | 5 | 24.200 | 1.215 | 1.130 | 1.087 | 1.043 | 1.008 |
| pfet_01v8_lvt | 1 | 1 | 1.961 | 1.090 | 1.061 | 1.044 | 1.023 | 1.005 |
| pfet_01v8_lvt | 1 | 5 | 7.754 | 1.174 | 1.118 | 1.085 | 1.047 | 1.012 |
| pfet_01v8_lvt | 4 | 1 | 0.360 | 1.025 | 1.021 | 1.017 | 1.011 | 1.004 |
| pfet_01v8_lvt | 4 | 5 | 1.483 | 1.043 | 1.035 | 1.028 | 1.019 | 1.006 |

## Threshold shift against sa = sb at 27 C

Each cell is the threshold magnitude in mV above that of the same device at sa = sb = 0.

| Device | L (um) | W (um) | VTH at 0 (V) | 0.29 | 0.54 | 0.79 | 1.29 | 2.29 |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 1 | 0.531 | +18.4 | +11.3 | +7.6 | +3.8 | +0.7 |
| nfet_01v8_lvt | 0.5 | 5 | 0.518 | +22.6 | +13.9 | +9.3 | +4.7 | +0.9 |
| nfet_01v8_lvt | 1 | 1 | 0.494 | +11.9 | +8.2 | +5.9 | +3.3 | +0.9 |
| nfet_01v8_lvt | 1 | 5 | 0.483 | +14.6 | +10.1 | +7.3 | +4.1 | +1.1 |
| nfet_01v8_lvt | 4 | 1 | 0.445 | +2.9 | +2.4 | +1.9 | +1.3 | +0.4 |
| nfet_01v8_lvt | 4 | 5 | 0.443 | +3.5 | +2.9 | +2.4 | +1.5 | +0.5 |
| pfet_01v8_lvt | 0.5 | 1 | 0.335 | -30.8 | -18.9 | -12.7 | -6.4 | -1.2 |
| pfet_01v8_lvt | 0.5 | 5 | 0.409 | -46.6 | -28.6 | -19.2 | -9.7 | -1.8 |
| pfet_01v8_lvt | 1 | 1 | 0.381 | -19.5 | -13.3 | -9.5 | -5.1 | -1.0 |
| pfet_01v8_lvt | 1 | 5 | 0.444 | -30.1 | -20.7 | -15.0 | -8.4 | -2.2 |
| pfet_01v8_lvt | 4 | 1 | 0.407 | -4.8 | -3.9 | -3.2 | -2.1 | -0.7 |
| pfet_01v8_lvt | 4 | 5 | 0.439 | -7.3 | -5.9 | -4.9 | -3.2 | -1.0 |

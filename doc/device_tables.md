# Device tables

Made by `fukrel characterise --grid sizing/candidates.toml` at commit 1b68eafc17bb.

The tables hold every candidate of `sizing/candidates.toml` at the corners tt, ss, ff, sf, fs, at -40, 27, 85 C and drain currents of 1, 2.5, 5 uA. Each corner was one ngspice process that loaded the models once. Noise is the drain current noise of the device (A2/Hz), split into the flicker part at 100 Hz and 1 kHz and the white part, which is fitted to the noise at 100 Hz, 1 kHz and 10 kHz because the kit's flicker noise falls as one power of frequency. The mismatch sigma is that of the drain current at the row's current. It is the kit's threshold mismatch (Pelgrom's law with the coefficient of the model files) times the simulated response of the current to the model's threshold term delvto, which moves the mobility as well, so it is not gm/ID times the threshold sigma.

The rows below are single-finger candidates at tt, 27 C and 5 uA. `doc/device_tables.csv` holds every row at tt, and `fukrel characterise` writes the other corners under `build/characterise/`.

| Device | L (um) | W (um) | VGS (V) | gm/ID (1/V) | gm/gds | cgg (fF) | white (A2/Hz) | 1/f at 100 Hz (A2/Hz) | sigma ID (%) |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 1 | 0.673 | 12.6 | 91 | 2.36 | 1.98e-24 | 1.07e-20 | 9.50 |
| nfet_01v8_lvt | 0.5 | 2.5 | 0.606 | 17.1 | 82 | 5.85 | 2.35e-24 | 4.16e-21 | 8.29 |
| nfet_01v8_lvt | 0.5 | 5 | 0.562 | 19.8 | 80 | 11.29 | 2.51e-24 | 2.08e-21 | 6.77 |
| nfet_01v8_lvt | 1 | 1 | 0.699 | 9.2 | 66 | 5.06 | 1.45e-24 | 7.84e-21 | 5.00 |
| nfet_01v8_lvt | 1 | 2.5 | 0.608 | 13.7 | 84 | 12.39 | 2.05e-24 | 3.06e-21 | 4.71 |
| nfet_01v8_lvt | 1 | 5 | 0.556 | 17.1 | 84 | 24.21 | 2.32e-24 | 1.51e-21 | 4.15 |
| nfet_01v8_lvt | 2 | 1 | 0.761 | 6.4 | 70 | 10.73 | 1.18e-24 | 4.77e-21 | 2.53 |
| nfet_01v8_lvt | 2 | 2.5 | 0.637 | 10.3 | 118 | 26.39 | 1.68e-24 | 1.86e-21 | 2.53 |
| nfet_01v8_lvt | 2 | 5 | 0.574 | 13.8 | 130 | 51.86 | 2.04e-24 | 9.24e-22 | 2.39 |
| nfet_01v8_lvt | 4 | 1 | 0.882 | 4.4 | 87 | 22.29 | 6.25e-25 | 2.58e-21 | 1.27 |
| nfet_01v8_lvt | 4 | 2.5 | 0.700 | 7.4 | 138 | 54.62 | 1.11e-24 | 1.01e-21 | 1.30 |
| nfet_01v8_lvt | 4 | 5 | 0.613 | 10.3 | 165 | 106.31 | 1.52e-24 | 5.01e-22 | 1.26 |
| pfet_01v8_lvt | 0.35 | 1 | 0.526 | 6.4 | 12 | 1.86 | 4.69e-25 | 1.9e-21 | 8.95 |
| pfet_01v8_lvt | 0.35 | 2.5 | 0.398 | 9.0 | 12 | 3.61 | 5.47e-25 | 1.34e-21 | 8.70 |
| pfet_01v8_lvt | 0.35 | 5 | 0.347 | 11.7 | 13 | 5.43 | 6.94e-25 | 1.46e-21 | 8.46 |
| pfet_01v8_lvt | 1 | 1 | 0.854 | 4.4 | 22 | 5.95 | 3.11e-25 | 2.62e-22 | 3.36 |
| pfet_01v8_lvt | 1 | 2.5 | 0.691 | 6.9 | 47 | 12.59 | 4.94e-25 | 2.9e-22 | 3.89 |
| pfet_01v8_lvt | 1 | 5 | 0.615 | 8.9 | 54 | 22.38 | 6.35e-25 | 2.48e-22 | 3.58 |
| pfet_01v8_lvt | 2 | 1 | 1.058 | 3.5 | 17 | 12.06 | 2.45e-25 | 8.22e-23 | 1.79 |
| pfet_01v8_lvt | 2 | 2.5 | 0.846 | 5.0 | 46 | 28.83 | 3.42e-25 | 7.06e-23 | 1.75 |
| pfet_01v8_lvt | 2 | 5 | 0.736 | 6.7 | 98 | 53.39 | 4.6e-25 | 6.86e-23 | 1.76 |
| pfet_01v8_lvt | 4 | 1 | 1.315 | 2.3 | 4 | 24.67 | 1.84e-25 | 1.7e-23 | 0.85 |
| pfet_01v8_lvt | 4 | 2.5 | 1.023 | 3.8 | 31 | 59.95 | 2.55e-25 | 2.02e-23 | 0.90 |
| pfet_01v8_lvt | 4 | 5 | 0.870 | 5.1 | 110 | 114.78 | 3.49e-25 | 2.05e-23 | 0.89 |
| nfet_03v3_nvt | 0.5 | 1 | -0.100 | 13.1 | 9 | 0.66 | 1.13e-24 | 4.6e-20 | 20.28 |
| nfet_03v3_nvt | 0.5 | 2.5 | -0.155 | 16.9 | 10 | 1.54 | 1.3e-24 | 2.19e-20 | 14.50 |
| nfet_03v3_nvt | 0.5 | 5 | -0.193 | 19.3 | 11 | 2.89 | 1.49e-24 | 1.14e-20 | 11.14 |
| nfet_03v3_nvt | 0.6 | 1 | 0.100 | 10.8 | 10 | 0.88 | 1.2e-24 | 2.84e-20 | 14.92 |
| nfet_03v3_nvt | 0.6 | 2.5 | 0.027 | 15.3 | 11 | 1.98 | 1.58e-24 | 1.53e-20 | 11.57 |
| nfet_03v3_nvt | 0.6 | 5 | -0.014 | 18.8 | 13 | 3.66 | 1.92e-24 | 8.39e-21 | 9.50 |
| nfet_03v3_nvt | 0.75 | 1 | 0.140 | 10.2 | 14 | 1.17 | 1.28e-24 | 1.71e-20 | 12.59 |
| nfet_03v3_nvt | 0.75 | 2.5 | 0.063 | 14.4 | 15 | 2.69 | 1.68e-24 | 1.03e-20 | 9.76 |
| nfet_03v3_nvt | 0.75 | 5 | 0.018 | 17.4 | 16 | 5.01 | 1.91e-24 | 6.04e-21 | 7.89 |
| nfet_03v3_nvt | 0.9 | 1 | 0.167 | 9.4 | 17 | 1.46 | 1.27e-24 | 1.16e-20 | 10.75 |
| nfet_03v3_nvt | 0.9 | 2.5 | 0.086 | 13.8 | 19 | 3.38 | 1.75e-24 | 7.47e-21 | 8.55 |
| nfet_03v3_nvt | 0.9 | 5 | 0.040 | 16.8 | 19 | 6.33 | 1.97e-24 | 4.57e-21 | 6.95 |

## Corners and temperatures

The rows below follow the longest single-finger candidate of each device with 5-um fingers (or the widest, where none is 5 um) at 5 uA, over every corner at 27 C and every temperature at tt.

| Device | L (um) | Corner | Temp (C) | VGS (V) | gm/ID (1/V) | white (A2/Hz) | 1/f at 100 Hz (A2/Hz) | sigma ID (%) |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 4 | tt | -40 | 0.634 | 12.6 | 1.39e-24 | 5.42e-22 | 1.53 |
| nfet_01v8_lvt | 4 | tt | 27 | 0.613 | 10.3 | 1.52e-24 | 5.01e-22 | 1.26 |
| nfet_01v8_lvt | 4 | tt | 85 | 0.596 | 9.0 | 1.65e-24 | 4.63e-22 | 1.12 |
| nfet_01v8_lvt | 4 | ss | 27 | 0.634 | 10.2 | 1.51e-24 | 5.04e-22 | 1.26 |
| nfet_01v8_lvt | 4 | ff | 27 | 0.592 | 10.4 | 1.53e-24 | 4.97e-22 | 1.27 |
| nfet_01v8_lvt | 4 | sf | 27 | 0.585 | 10.3 | 1.52e-24 | 5.01e-22 | 1.26 |
| nfet_01v8_lvt | 4 | fs | 27 | 0.641 | 10.3 | 1.51e-24 | 5e-22 | 1.26 |
| pfet_01v8_lvt | 4 | tt | -40 | 0.935 | 6.1 | 3.12e-25 | 2.36e-23 | 1.05 |
| pfet_01v8_lvt | 4 | tt | 27 | 0.870 | 5.1 | 3.49e-25 | 2.05e-23 | 0.89 |
| pfet_01v8_lvt | 4 | tt | 85 | 0.809 | 4.6 | 3.81e-25 | 1.9e-23 | 0.80 |
| pfet_01v8_lvt | 4 | ss | 27 | 0.939 | 5.3 | 3.56e-25 | 2.3e-23 | 0.96 |
| pfet_01v8_lvt | 4 | ff | 27 | 0.804 | 5.0 | 3.38e-25 | 1.81e-23 | 0.83 |
| pfet_01v8_lvt | 4 | sf | 27 | 0.983 | 5.4 | 3.63e-25 | 2.48e-23 | 1.02 |
| pfet_01v8_lvt | 4 | fs | 27 | 0.762 | 4.8 | 3.27e-25 | 1.64e-23 | 0.78 |
| nfet_03v3_nvt | 0.9 | tt | -40 | 0.098 | 19.6 | 1.6e-24 | 5.77e-21 | 8.05 |
| nfet_03v3_nvt | 0.9 | tt | 27 | 0.040 | 16.8 | 1.97e-24 | 4.57e-21 | 6.95 |
| nfet_03v3_nvt | 0.9 | tt | 85 | -0.009 | 15.1 | 2.28e-24 | 3.91e-21 | 6.30 |
| nfet_03v3_nvt | 0.9 | ss | 27 | 0.071 | 16.6 | 1.97e-24 | 4.5e-21 | 6.89 |
| nfet_03v3_nvt | 0.9 | ff | 27 | 0.009 | 16.9 | 1.97e-24 | 4.66e-21 | 7.01 |
| nfet_03v3_nvt | 0.9 | sf | 27 | -0.023 | 16.9 | 1.97e-24 | 4.63e-21 | 7.01 |
| nfet_03v3_nvt | 0.9 | fs | 27 | 0.102 | 16.6 | 1.97e-24 | 4.53e-21 | 6.88 |

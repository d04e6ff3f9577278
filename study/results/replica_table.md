### replica

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 2 | 0/5 | 0.090 | +335.19 | -98.7 | 392 (MN2) | 62 | n/a |

### amplifier

| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) | PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.1 | 1 (+2 outside) | 0/4 | 0.976 | +0.01 | -9.2 | 8 (MT) | 4.5e-12 | n/a |

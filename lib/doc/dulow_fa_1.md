# dulow_fa_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| CO | `(A&B)|(A&CI)|(B&CI)` |
| S | `A^B^CI` |

Size 10.56 um x 3.78 um, area 39.92 um^2; 28 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 6.25 |
| B | input | 6.204 |
| CI | input | 4.736 |
| CO | output | - |
| S | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> CO | !B&CI | positive | 1.374 us | 1.058 us | 0.3094 us | 0.3361 us | 0.3132 / 0.8308 |
| A -> CO | B&!CI | positive | 1.384 us | 1.055 us | 0.315 us | 0.3301 us | 0.3147 / 0.8284 |
| B -> CO | !A&CI | positive | 1.364 us | 1.036 us | 0.3248 us | 0.3364 us | 0.3489 / 0.8073 |
| B -> CO | A&!CI | positive | 1.321 us | 1.045 us | 0.3153 us | 0.3286 us | 0.3743 / 0.7705 |
| CI -> CO | !A&B | positive | 1.258 us | 0.9847 us | 0.3397 us | 0.3301 us | 0.4046 / 0.7383 |
| CI -> CO | A&!B | positive | 1.246 us | 0.9919 us | 0.3093 us | 0.3294 us | 0.3894 / 0.747 |
| A -> S | !B&!CI | positive | 1.18 us | 1.115 us | 0.2433 us | 0.329 us | 0.0187 / 0.5483 |
| A -> S | !B&CI | negative | 1.544 us | 1.791 us | 0.2636 us | 0.3017 us | 0.8289 / 0.3132 |
| A -> S | B&!CI | negative | 1.531 us | 1.809 us | 0.2379 us | 0.302 us | 0.826 / 0.3151 |
| A -> S | B&CI | positive | 1.532 us | 0.9325 us | 0.3085 us | 0.3045 us | 0.01349 / 0.5511 |
| B -> S | !A&!CI | positive | 1.162 us | 1.099 us | 0.2388 us | 0.329 us | 0.04026 / 0.5173 |
| B -> S | !A&CI | negative | 1.502 us | 1.802 us | 0.2571 us | 0.3054 us | 0.8056 / 0.3481 |
| B -> S | A&!CI | negative | 1.551 us | 1.742 us | 0.2423 us | 0.3027 us | 0.7677 / 0.3748 |
| B -> S | A&CI | positive | 1.502 us | 0.9221 us | 0.3106 us | 0.301 us | 0.06944 / 0.4654 |
| CI -> S | !A&!B | positive | 1.164 us | 1.065 us | 0.2561 us | 0.3299 us | 0.08437 / 0.471 |
| CI -> S | !A&B | negative | 1.457 us | 1.692 us | 0.2384 us | 0.3061 us | 0.7366 / 0.4043 |
| CI -> S | A&!B | negative | 1.489 us | 1.663 us | 0.2429 us | 0.3024 us | 0.7449 / 0.3897 |
| CI -> S | A&B | positive | 1.412 us | 0.9304 us | 0.3091 us | 0.3 us | 0.1022 / 0.4161 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B&!CI | 7.328 |
| !A&!B&CI | 8.889 |
| !A&B&!CI | 8.54 |
| !A&B&CI | 8.597 |
| A&!B&!CI | 8.547 |
| A&!B&CI | 8.488 |
| A&B&!CI | 9.307 |
| A&B&CI | 10.23 |
| mean | 8.742 |

Energy per cycle at 1 kHz (output CO toggling up and down once via A, load 5 fF): leakage 8.742 fJ + switching 1.536 fJ = 10.28 fJ.

## Nearest sg13g2_stdcell cell

No counterpart in sg13g2_stdcell.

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
| A -> CO | !B&CI | positive | 1.374 us | 1.058 us | 0.3094 us | 0.3361 us | 0.3129 / 0.8314 |
| A -> CO | B&!CI | positive | 1.384 us | 1.055 us | 0.315 us | 0.3301 us | 0.3144 / 0.829 |
| B -> CO | !A&CI | positive | 1.364 us | 1.036 us | 0.3248 us | 0.3365 us | 0.3486 / 0.8077 |
| B -> CO | A&!CI | positive | 1.321 us | 1.046 us | 0.3153 us | 0.3286 us | 0.3741 / 0.7709 |
| CI -> CO | !A&B | positive | 1.258 us | 0.9848 us | 0.3397 us | 0.3302 us | 0.4043 / 0.7389 |
| CI -> CO | A&!B | positive | 1.247 us | 0.992 us | 0.3094 us | 0.3295 us | 0.389 / 0.7476 |
| A -> S | !B&!CI | positive | 1.18 us | 1.115 us | 0.2433 us | 0.329 us | 0.01835 / 0.5488 |
| A -> S | !B&CI | negative | 1.544 us | 1.791 us | 0.2637 us | 0.3017 us | 0.8295 / 0.3129 |
| A -> S | B&!CI | negative | 1.531 us | 1.81 us | 0.2379 us | 0.3021 us | 0.8266 / 0.3147 |
| A -> S | B&CI | positive | 1.532 us | 0.9326 us | 0.3085 us | 0.3045 us | 0.01314 / 0.5516 |
| B -> S | !A&!CI | positive | 1.162 us | 1.099 us | 0.2389 us | 0.3291 us | 0.04004 / 0.5177 |
| B -> S | !A&CI | negative | 1.502 us | 1.802 us | 0.2571 us | 0.3054 us | 0.806 / 0.3479 |
| B -> S | A&!CI | negative | 1.551 us | 1.743 us | 0.2423 us | 0.3027 us | 0.7681 / 0.3746 |
| B -> S | A&CI | positive | 1.502 us | 0.9222 us | 0.3107 us | 0.301 us | 0.06919 / 0.4657 |
| CI -> S | !A&!B | positive | 1.164 us | 1.065 us | 0.2562 us | 0.3299 us | 0.084 / 0.4715 |
| CI -> S | !A&B | negative | 1.457 us | 1.692 us | 0.2384 us | 0.3062 us | 0.7371 / 0.404 |
| CI -> S | A&!B | negative | 1.489 us | 1.664 us | 0.2429 us | 0.3025 us | 0.7455 / 0.3893 |
| CI -> S | A&B | positive | 1.412 us | 0.9305 us | 0.3091 us | 0.3 us | 0.1018 / 0.4166 |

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

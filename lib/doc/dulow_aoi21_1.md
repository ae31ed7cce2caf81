# dulow_aoi21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!((A1&A2)|B1)` |

Size 9.12 um x 3.78 um, area 34.47 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.95 |
| A2 | input | 2.54 |
| B1 | input | 2.476 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 5.061 us | 5.505 us | 2.932 us | 3.66 us | 0.2614 / -0.02705 |
| A2 -> Y | - | negative | 5.158 us | 5.802 us | 3.08 us | 3.659 us | 0.3158 / -0.02737 |
| B1 -> Y | !A1&!A2 | negative | 4.793 us | 4.335 us | 2.193 us | 1.94 us | 0.2824 / 0.03039 |
| B1 -> Y | !A1&A2 | negative | 5.353 us | 4.311 us | 2.932 us | 1.925 us | 0.2754 / 0.02477 |
| B1 -> Y | A1&!A2 | negative | 5.536 us | 4.319 us | 3.081 us | 2.054 us | 0.3404 / 0.02475 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A1&!A2&!B1 | 0.2185 |
| !A1&!A2&B1 | 0.05027 |
| !A1&A2&!B1 | 0.2751 |
| !A1&A2&B1 | 0.05023 |
| A1&!A2&!B1 | 0.2727 |
| A1&!A2&B1 | 0.05023 |
| A1&A2&!B1 | 0.1083 |
| A1&A2&B1 | 0.03331 |
| mean | 0.1323 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 8.4 fF): leakage 0.1323 fJ + switching 0.8929 fJ = 1.025 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_a21oi_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_a21oi_1 A1->Y | 0.28 V | 4.3 us | 8.4 fF | 1.362 us | 2.387 us | 4.843 |
| sg13g2_a21oi_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.09814 ns | 0.08738 ns | 75.77 |

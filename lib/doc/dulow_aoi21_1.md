# dulow_aoi21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!((A1&A2)|B1)` |

Size 9.12 um x 3.78 um, area 34.47 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.952 |
| A2 | input | 2.541 |
| B1 | input | 2.476 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 5.078 us | 5.533 us | 2.93 us | 3.657 us | 0.2613 / -0.02699 |
| A2 -> Y | - | negative | 5.175 us | 5.828 us | 3.077 us | 3.657 us | 0.3157 / -0.02744 |
| B1 -> Y | !A1&!A2 | negative | 4.81 us | 4.357 us | 2.191 us | 1.934 us | 0.2824 / 0.03027 |
| B1 -> Y | !A1&A2 | negative | 5.373 us | 4.333 us | 2.93 us | 1.919 us | 0.2754 / 0.02465 |
| B1 -> Y | A1&!A2 | negative | 5.555 us | 4.342 us | 3.079 us | 2.049 us | 0.3405 / 0.02465 |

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
| sg13g2_a21oi_1 A1->Y | 0.28 V | 4.3 us | 8.4 fF | 1.364 us | 2.389 us | 4.843 |
| sg13g2_a21oi_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.09814 ns | 0.08738 ns | 75.77 |

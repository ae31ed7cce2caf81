# dulow_aoi21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!((A1&A2)|B1)` |

Size 9.12 um x 3.78 um, area 34.47 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.956 |
| A2 | input | 2.535 |
| B1 | input | 2.479 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 4.59 us | 5.083 us | 2.958 us | 3.691 us | 0.2628 / -0.02604 |
| A2 -> Y | - | negative | 4.683 us | 5.361 us | 3.105 us | 3.691 us | 0.316 / -0.02695 |
| B1 -> Y | !A1&!A2 | negative | 4.278 us | 3.812 us | 2.212 us | 1.932 us | 0.2829 / 0.03009 |
| B1 -> Y | !A1&A2 | negative | 4.869 us | 3.788 us | 2.957 us | 1.915 us | 0.2762 / 0.02443 |
| B1 -> Y | A1&!A2 | negative | 5.052 us | 3.797 us | 3.107 us | 2.045 us | 0.3409 / 0.02443 |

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

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 8.5 fF): leakage 0.1323 fJ + switching 0.9032 fJ = 1.036 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_a21oi_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_a21oi_1 A1->Y | 0.28 V | 3.4 us | 8.5 fF | 1.265 us | 2.068 us | 4.843 |
| sg13g2_a21oi_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.09814 ns | 0.08738 ns | 75.77 |

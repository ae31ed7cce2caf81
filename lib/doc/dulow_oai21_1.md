# dulow_oai21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!((A1|A2)&B1)` |

Size 9.12 um x 3.78 um, area 34.47 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.786 |
| A2 | input | 2.73 |
| B1 | input | 2.38 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 4.925 us | 5.305 us | 2.799 us | 3.463 us | 0.2149 / -0.02908 |
| A2 -> Y | - | negative | 4.968 us | 5.35 us | 2.799 us | 3.51 us | 0.2282 / -0.0284 |
| B1 -> Y | !A1&A2 | negative | 4.113 us | 6.028 us | 1.565 us | 3.516 us | 0.3401 / -0.02407 |
| B1 -> Y | A1&!A2 | negative | 4.111 us | 5.966 us | 1.536 us | 3.469 us | 0.3297 / -0.02929 |
| B1 -> Y | A1&A2 | negative | 4.18 us | 5.452 us | 1.579 us | 2.63 us | 0.3737 / -0.02909 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A1&!A2&!B1 | 0.1107 |
| !A1&!A2&B1 | 0.275 |
| !A1&A2&!B1 | 0.1461 |
| !A1&A2&B1 | 0.09963 |
| A1&!A2&!B1 | 0.1461 |
| A1&!A2&B1 | 0.1084 |
| A1&A2&!B1 | 0.136 |
| A1&A2&B1 | 0.07456 |
| mean | 0.137 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 8.4 fF): leakage 0.137 fJ + switching 0.8444 fJ = 0.9814 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_o21ai_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 A1->Y | 0.28 V | 4.3 us | 8.4 fF | 1.559 us | 2.129 us | 4.442 |
| sg13g2_o21ai_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.1256 ns | 0.09321 ns | 69.25 |

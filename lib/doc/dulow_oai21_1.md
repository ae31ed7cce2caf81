# dulow_oai21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!((A1|A2)&B1)` |

Size 9.12 um x 3.78 um, area 34.47 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.785 |
| A2 | input | 2.728 |
| B1 | input | 2.375 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 4.436 us | 4.853 us | 2.827 us | 3.498 us | 0.2161 / -0.02849 |
| A2 -> Y | - | negative | 4.482 us | 4.897 us | 2.827 us | 3.544 us | 0.2295 / -0.028 |
| B1 -> Y | !A1&A2 | negative | 3.544 us | 5.536 us | 1.545 us | 3.549 us | 0.3391 / -0.02381 |
| B1 -> Y | A1&!A2 | negative | 3.542 us | 5.474 us | 1.516 us | 3.503 us | 0.3287 / -0.02902 |
| B1 -> Y | A1&A2 | negative | 3.612 us | 4.933 us | 1.568 us | 2.655 us | 0.3726 / -0.02885 |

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

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 8.5 fF): leakage 0.137 fJ + switching 0.854 fJ = 0.9911 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_o21ai_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 A1->Y | 0.28 V | 3.4 us | 8.5 fF | 1.407 us | 1.856 us | 4.442 |
| sg13g2_o21ai_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.1256 ns | 0.09321 ns | 69.25 |

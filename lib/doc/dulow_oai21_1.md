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
| A2 | input | 2.729 |
| B1 | input | 2.377 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 4.909 us | 5.28 us | 2.802 us | 3.466 us | 0.215 / -0.02903 |
| A2 -> Y | - | negative | 4.952 us | 5.323 us | 2.801 us | 3.512 us | 0.2283 / -0.02834 |
| B1 -> Y | !A1&A2 | negative | 4.101 us | 5.984 us | 1.569 us | 3.519 us | 0.34 / -0.02397 |
| B1 -> Y | A1&!A2 | negative | 4.1 us | 5.922 us | 1.541 us | 3.472 us | 0.3297 / -0.0292 |
| B1 -> Y | A1&A2 | negative | 4.168 us | 5.41 us | 1.583 us | 2.632 us | 0.3737 / -0.02902 |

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

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 8.4 fF): leakage 0.137 fJ + switching 0.8445 fJ = 0.9816 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_o21ai_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 A1->Y | 0.28 V | 4.3 us | 8.4 fF | 1.558 us | 2.126 us | 4.442 |
| sg13g2_o21ai_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.1256 ns | 0.09321 ns | 69.25 |

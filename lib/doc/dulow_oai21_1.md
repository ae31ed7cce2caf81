# dulow_oai21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!((A1|A2)&B1)` |

Size 2.4 um x 3.78 um, area 9.072 um^2; 6 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 1.941 |
| A2 | input | 2.02 |
| B1 | input | 1.996 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 0.5375 us | 0.7745 us | 0.2654 us | 0.4766 us | 0.2536 / -0.003616 |
| A2 -> Y | - | negative | 0.5047 us | 0.7461 us | 0.2764 us | 0.4478 us | 0.2231 / -0.01387 |
| B1 -> Y | !A1&A2 | negative | 0.4686 us | 0.6488 us | 0.199 us | 0.4482 us | 0.1563 / -0.0131 |
| B1 -> Y | A1&!A2 | negative | 0.4694 us | 0.6795 us | 0.2119 us | 0.4764 us | 0.1862 / -0.00099 |
| B1 -> Y | A1&A2 | negative | 0.4688 us | 0.5655 us | 0.199 us | 0.3304 us | 0.1565 / -0.01192 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A1&!A2&!B1 | 0.6986 |
| !A1&!A2&B1 | 1.939 |
| !A1&A2&!B1 | 1.123 |
| !A1&A2&B1 | 5 |
| A1&!A2&!B1 | 1.123 |
| A1&!A2&B1 | 4.818 |
| A1&A2&!B1 | 1.092 |
| A1&A2&B1 | 3.402 |
| mean | 2.4 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 5 fF): leakage 2.4 fJ + switching 0.642 fJ = 3.042 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_o21ai_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 A1->Y | 0.28 V | 0.54 us | 5 fF | 0.4403 us | 0.5289 us | 4.442 |
| sg13g2_o21ai_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.1261 ns | 0.09495 ns | 69.25 |

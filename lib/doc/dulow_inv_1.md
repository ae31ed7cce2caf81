# dulow_inv_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!A` |

Size 3.36 um x 3.78 um, area 12.7 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.81 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 3.338 us | 3.504 us | 1.302 us | 1.593 us | 0.1661 / -0.05613 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.1376 |
| A | 0.0497 |
| mean | 0.09365 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.5 fF): leakage 0.09365 fJ + switching 0.7764 fJ = 0.8701 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 A->Y | 0.28 V | 3.4 us | 8.5 fF | 0.9929 us | 1.754 us | 3.531 |
| sg13g2_inv_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.0618 ns | 0.05868 ns | 47.38 |

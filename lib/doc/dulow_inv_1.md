# dulow_inv_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!A` |

Size 3.36 um x 3.78 um, area 12.7 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.811 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 3.906 us | 4.048 us | 1.354 us | 1.637 us | 0.1651 / -0.05681 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.1376 |
| A | 0.0497 |
| mean | 0.09365 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.4 fF): leakage 0.09365 fJ + switching 0.7669 fJ = 0.8605 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 A->Y | 0.28 V | 4.3 us | 8.4 fF | 1.061 us | 2.035 us | 3.531 |
| sg13g2_inv_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.0618 ns | 0.05868 ns | 47.38 |

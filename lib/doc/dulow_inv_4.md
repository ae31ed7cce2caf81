# dulow_inv_4

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!A` |

Size 2.88 um x 3.78 um, area 10.89 um^2; 2 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 6.216 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 0.3281 us | 0.4001 us | 0.1542 us | 0.1513 us | 0.389 / -0.1055 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 3.039 |
| A | 8.425 |
| mean | 5.732 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 5 fF): leakage 5.732 fJ + switching 0.6755 fJ = 6.408 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_4`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_4 A->Y | 0.28 V | 0.54 us | 5 fF | 0.2187 us | 0.3347 us | 14.13 |
| sg13g2_inv_4 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.03196 ns | 0.03129 ns | 188.6 |

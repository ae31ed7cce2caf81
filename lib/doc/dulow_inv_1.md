# dulow_inv_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!A` |

Size 1.44 um x 3.78 um, area 5.443 um^2; 2 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 1.683 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 0.4557 us | 0.5392 us | 0.193 us | 0.2721 us | 0.117 / -0.01717 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.7598 |
| A | 2.106 |
| mean | 1.433 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 5 fF): leakage 1.433 fJ + switching 0.4918 fJ = 1.925 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 A->Y | 0.28 V | 0.54 us | 5 fF | 0.3274 us | 0.4379 us | 3.531 |
| sg13g2_inv_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.06 ns | 0.05623 ns | 47.38 |

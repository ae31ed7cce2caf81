# dulow_inv_4

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!A` |

Size 12.48 um x 3.78 um, area 47.17 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 10.39 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 2.521 us | 2.571 us | 0.7434 us | 0.8025 us | 0.6428 / -0.2923 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.5504 |
| A | 0.1988 |
| mean | 0.3746 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.5 fF): leakage 0.3746 fJ + switching 1.017 fJ = 1.391 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_4`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_4 A->Y | 0.28 V | 3.4 us | 8.5 fF | 0.3938 us | 1.191 us | 14.13 |
| sg13g2_inv_4 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.03741 ns | 0.03709 ns | 188.6 |

# dulow_inv_4

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Y | `!A` |

Size 12.48 um x 3.78 um, area 47.17 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 9.34 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 0.9248 us | 1.035 us | 0.2468 us | 0.2893 us | 0.6181 / -0.2474 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.5971 |
| A | 0.3379 |
| mean | 0.4675 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 7.2 fF): leakage 0.4675 fJ + switching 1.019 fJ = 1.486 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_4`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_4 A->Y | 0.3 V | 1.2 us | 7.2 fF | 0.2764 us | 0.5225 us | 15.51 |
| sg13g2_inv_4 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.03741 ns | 0.03709 ns | 188.6 |

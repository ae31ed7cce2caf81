# dulow_inv_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Y | `!A` |

Size 2.88 um x 3.78 um, area 10.89 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.379 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 1.218 us | 1.488 us | 0.4864 us | 0.8176 us | 0.1598 / -0.04217 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.1493 |
| A | 0.08447 |
| mean | 0.1169 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 7.2 fF): leakage 0.1169 fJ + switching 0.7657 fJ = 0.8825 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 A->Y | 0.3 V | 1.2 us | 7.2 fF | 0.5045 us | 0.7373 us | 3.877 |
| sg13g2_inv_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.0618 ns | 0.05868 ns | 47.38 |

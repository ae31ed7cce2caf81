# dulow_nand2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Y | `!(A&B)` |

Size 5.28 um x 3.78 um, area 19.96 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.363 |
| B | input | 2.055 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 1.235 us | 2.199 us | 0.5037 us | 1.714 us | 0.1684 / -0.01921 |
| B -> Y | - | negative | 1.248 us | 2.34 us | 0.5261 us | 1.714 us | 0.2188 / -0.02011 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.08881 |
| !A&B | 0.1492 |
| A&!B | 0.1465 |
| A&B | 0.1689 |
| mean | 0.1384 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 7.2 fF): leakage 0.1384 fJ + switching 0.7972 fJ = 0.9355 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nand2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand2_1 A->Y | 0.3 V | 1.2 us | 7.2 fF | 0.5241 us | 0.8308 us | 4.055 |
| sg13g2_nand2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.06544 ns | 0.07714 ns | 58.59 |

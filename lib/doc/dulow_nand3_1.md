# dulow_nand3_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Y | `!(A&B&C)` |

Size 7.2 um x 3.78 um, area 27.22 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.37 |
| B | input | 2.249 |
| C | input | 2.156 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 1.275 us | 3.1 us | 0.5496 us | 2.822 us | 0.1994 / 0.02259 |
| B -> Y | - | negative | 1.297 us | 3.363 us | 0.5724 us | 2.822 us | 0.263 / 0.0184 |
| C -> Y | - | negative | 1.31 us | 3.52 us | 0.5846 us | 2.822 us | 0.3002 / 0.02592 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B&!C | 0.0767 |
| !A&!B&C | 0.0888 |
| !A&B&!C | 0.08803 |
| !A&B&C | 0.1492 |
| A&!B&!C | 0.08822 |
| A&!B&C | 0.1465 |
| A&B&!C | 0.1455 |
| A&B&C | 0.2534 |
| mean | 0.1295 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 7.2 fF): leakage 0.1295 fJ + switching 0.87 fJ = 0.9995 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nand3_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand3_1 A->Y | 0.3 V | 1.2 us | 7.2 fF | 0.5421 us | 0.9406 us | 3.279 |
| sg13g2_nand3_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.06888 ns | 0.09549 ns | 60.43 |

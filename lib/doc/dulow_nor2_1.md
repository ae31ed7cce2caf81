# dulow_nor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A|B)` |

Size 6.72 um x 3.78 um, area 25.4 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 3.623 |
| B | input | 2.63 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 4.937 us | 4.199 us | 2.72 us | 1.701 us | 0.243 / -0.06826 |
| B -> Y | - | negative | 4.882 us | 4.129 us | 2.723 us | 1.759 us | 0.2206 / -0.04842 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.2752 |
| !A&B | 0.04993 |
| A&!B | 0.05867 |
| A&B | 0.02486 |
| mean | 0.1022 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.4 fF): leakage 0.1022 fJ + switching 0.8333 fJ = 0.9354 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 A->Y | 0.28 V | 4.3 us | 8.4 fF | 1.344 us | 2.176 us | 4.068 |
| sg13g2_nor2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.09397 ns | 0.06743 ns | 53.97 |

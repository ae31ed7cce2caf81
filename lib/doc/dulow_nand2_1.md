# dulow_nand2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A&B)` |

Size 6.24 um x 3.78 um, area 23.59 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.63 |
| B | input | 2.376 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 3.357 us | 4.689 us | 1.338 us | 3.287 us | 0.1693 / -0.03937 |
| B -> Y | - | negative | 3.409 us | 5.006 us | 1.398 us | 3.287 us | 0.2208 / -0.0325 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.08095 |
| !A&B | 0.1375 |
| A&!B | 0.1351 |
| A&B | 0.0994 |
| mean | 0.1132 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.5 fF): leakage 0.1132 fJ + switching 0.7963 fJ = 0.9096 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nand2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand2_1 A->Y | 0.28 V | 3.4 us | 8.5 fF | 1.03 us | 1.951 us | 3.693 |
| sg13g2_nand2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.06544 ns | 0.07714 ns | 58.59 |

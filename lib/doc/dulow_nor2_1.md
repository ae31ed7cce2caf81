# dulow_nor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A|B)` |

Size 6.72 um x 3.78 um, area 25.4 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 3.625 |
| B | input | 2.628 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 4.92 us | 4.183 us | 2.724 us | 1.705 us | 0.2428 / -0.06829 |
| B -> Y | - | negative | 4.864 us | 4.112 us | 2.726 us | 1.766 us | 0.2205 / -0.04826 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.2752 |
| !A&B | 0.04993 |
| A&!B | 0.05867 |
| A&B | 0.02486 |
| mean | 0.1022 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.4 fF): leakage 0.1022 fJ + switching 0.8331 fJ = 0.9353 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 A->Y | 0.28 V | 4.3 us | 8.4 fF | 1.343 us | 2.174 us | 4.068 |
| sg13g2_nor2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.09397 ns | 0.06743 ns | 53.97 |

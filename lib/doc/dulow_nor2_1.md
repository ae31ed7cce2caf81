# dulow_nor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A|B)` |

Size 6.72 um x 3.78 um, area 25.4 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 3.634 |
| B | input | 2.63 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 4.448 us | 3.655 us | 2.749 us | 1.687 us | 0.2444 / -0.0674 |
| B -> Y | - | negative | 4.393 us | 3.583 us | 2.75 us | 1.723 us | 0.2213 / -0.04825 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.2752 |
| !A&B | 0.04993 |
| A&!B | 0.05867 |
| A&B | 0.02486 |
| mean | 0.1022 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.5 fF): leakage 0.1022 fJ + switching 0.8434 fJ = 0.9456 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 A->Y | 0.28 V | 3.4 us | 8.5 fF | 1.244 us | 1.87 us | 4.068 |
| sg13g2_nor2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.09397 ns | 0.06743 ns | 53.97 |

# dulow_nor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A|B)` |

Size 1.92 um x 3.78 um, area 7.258 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 1.763 |
| B | input | 1.928 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 0.5081 us | 0.5691 us | 0.2472 us | 0.3031 us | 0.1846 / -0.009763 |
| B -> Y | - | negative | 0.4774 us | 0.5547 us | 0.2623 us | 0.2875 us | 0.1585 / -0.02365 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 1.539 |
| !A&B | 2.894 |
| A&!B | 2.712 |
| A&B | 1.296 |
| mean | 2.11 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 5 fF): leakage 2.11 fJ + switching 0.5668 fJ = 2.677 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 A->Y | 0.28 V | 0.54 us | 5 fF | 0.4174 us | 0.4658 us | 4.068 |
| sg13g2_nor2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.09488 ns | 0.06213 ns | 53.97 |

# dulow_nand3_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A&B&C)` |

Size 9.12 um x 3.78 um, area 34.47 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.659 |
| B | input | 2.583 |
| C | input | 2.538 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 3.467 us | 6.32 us | 1.453 us | 5.424 us | 0.2047 / 0.0006244 |
| B -> Y | - | negative | 3.543 us | 6.878 us | 1.515 us | 5.424 us | 0.2682 / 0.003676 |
| C -> Y | - | negative | 3.584 us | 7.227 us | 1.549 us | 5.424 us | 0.3142 / 0.009715 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B&!C | 0.06894 |
| !A&!B&C | 0.08094 |
| !A&B&!C | 0.08032 |
| !A&B&C | 0.1375 |
| A&!B&!C | 0.08044 |
| A&!B&C | 0.135 |
| A&B&!C | 0.1341 |
| A&B&C | 0.1491 |
| mean | 0.1083 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.5 fF): leakage 0.1083 fJ + switching 0.8717 fJ = 0.98 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nand3_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand3_1 A->Y | 0.28 V | 3.4 us | 8.5 fF | 1.065 us | 2.173 us | 2.984 |
| sg13g2_nand3_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.06888 ns | 0.09549 ns | 60.43 |

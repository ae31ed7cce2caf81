# dulow_nand2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A&B)` |

Size 1.92 um x 3.78 um, area 7.258 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 1.792 |
| B | input | 1.981 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 0.4732 us | 0.7073 us | 0.2018 us | 0.4379 us | 0.1812 / -0.009173 |
| B -> Y | - | negative | 0.4657 us | 0.6427 us | 0.1966 us | 0.4389 us | 0.1468 / -0.01455 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.4744 |
| !A&B | 0.9914 |
| A&!B | 1.091 |
| A&B | 4.212 |
| mean | 1.692 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 5 fF): leakage 1.692 fJ + switching 0.564 fJ = 2.256 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nand2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand2_1 A->Y | 0.28 V | 0.54 us | 5 fF | 0.3409 us | 0.562 us | 3.693 |
| sg13g2_nand2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.06316 ns | 0.07383 ns | 58.59 |

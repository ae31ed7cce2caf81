# dulow_nand3_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!(A&B&C)` |

Size 2.4 um x 3.78 um, area 9.072 um^2; 6 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 1.752 |
| B | input | 1.822 |
| C | input | 1.981 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 0.4865 us | 0.9992 us | 0.212 us | 0.722 us | 0.2381 / 0.002878 |
| B -> Y | - | negative | 0.482 us | 0.9501 us | 0.2089 us | 0.722 us | 0.2082 / 0.002409 |
| C -> Y | - | negative | 0.4738 us | 0.8544 us | 0.2037 us | 0.722 us | 0.1662 / -0.002437 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B&!C | 0.3389 |
| !A&!B&C | 0.4628 |
| !A&B&!C | 0.4736 |
| !A&B&C | 0.9588 |
| A&!B&!C | 0.4743 |
| A&!B&C | 0.9907 |
| A&B&!C | 1.09 |
| A&B&C | 6.317 |
| mean | 1.388 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 5 fF): leakage 1.388 fJ + switching 0.633 fJ = 2.021 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nand3_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nand3_1 A->Y | 0.28 V | 0.54 us | 5 fF | 0.3528 us | 0.7434 us | 2.984 |
| sg13g2_nand3_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.06635 ns | 0.09439 ns | 60.43 |

# dulow_xor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `(A^B)` |

Size 15.84 um x 3.78 um, area 59.88 um^2; 20 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 5.489 |
| B | input | 5.589 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | !B | positive | 5.962 us | 5.996 us | 2.652 us | 1.706 us | 0.1396 / 0.5124 |
| A -> X | B | negative | 4.977 us | 5.414 us | 2.768 us | 3.607 us | 0.3738 / -0.0457 |
| B -> X | !A | positive | 6.043 us | 5.946 us | 2.774 us | 1.706 us | 0.1529 / 0.5358 |
| B -> X | A | negative | 4.902 us | 5.213 us | 2.645 us | 3.607 us | 0.3395 / -0.05036 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.3474 |
| !A&B | 0.3313 |
| A&!B | 0.3251 |
| A&B | 0.1244 |
| mean | 0.2821 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 8.5 fF): leakage 0.2821 fJ + switching 1.318 fJ = 1.6 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_xor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_xor2_1 A->X | 0.28 V | 3.4 us | 8.5 fF | 2.142 us | 1.357 us | 9.103 |
| sg13g2_xor2_1 A->X | 1.2 V | 0.1 ns | 5 fF | 0.1288 ns | 0.1282 ns | 139.3 |

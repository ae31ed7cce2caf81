# dulow_xor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `(A^B)` |

Size 15.84 um x 3.78 um, area 59.88 um^2; 20 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 5.499 |
| B | input | 5.595 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | !B | positive | 6.493 us | 6.492 us | 2.624 us | 1.689 us | 0.1382 / 0.5111 |
| A -> X | B | negative | 5.496 us | 5.879 us | 2.741 us | 3.573 us | 0.3746 / -0.04502 |
| B -> X | !A | positive | 6.57 us | 6.446 us | 2.746 us | 1.689 us | 0.1512 / 0.5347 |
| B -> X | A | negative | 5.425 us | 5.663 us | 2.618 us | 3.573 us | 0.3397 / -0.0501 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.3474 |
| !A&B | 0.3313 |
| A&!B | 0.3251 |
| A&B | 0.1244 |
| mean | 0.2821 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 8.4 fF): leakage 0.2821 fJ + switching 1.308 fJ = 1.59 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_xor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_xor2_1 A->X | 0.28 V | 4.3 us | 8.4 fF | 2.482 us | 1.452 us | 9.103 |
| sg13g2_xor2_1 A->X | 1.2 V | 0.1 ns | 5 fF | 0.1288 ns | 0.1282 ns | 139.3 |

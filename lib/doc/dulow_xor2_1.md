# dulow_xor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| X | `(A^B)` |

Size 13.44 um x 3.78 um, area 50.8 um^2; 20 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 4.53 |
| B | input | 5.298 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | !B | positive | 2.456 us | 2.445 us | 1.007 us | 0.8639 us | 0.1606 / 0.4965 |
| A -> X | B | negative | 1.876 us | 2.61 us | 1.05 us | 1.903 us | 0.3655 / -0.01817 |
| B -> X | !A | positive | 2.515 us | 2.451 us | 1.053 us | 0.8642 us | 0.1421 / 0.5664 |
| B -> X | A | negative | 1.857 us | 2.532 us | 1.004 us | 1.903 us | 0.3599 / -0.04281 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.4094 |
| !A&B | 0.3908 |
| A&!B | 0.3832 |
| A&B | 0.2113 |
| mean | 0.3487 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 7.2 fF): leakage 0.3487 fJ + switching 1.305 fJ = 1.654 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_xor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_xor2_1 A->X | 0.3 V | 1.2 us | 7.2 fF | 0.9359 us | 0.7193 us | 9.984 |
| sg13g2_xor2_1 A->X | 1.2 V | 0.1 ns | 5 fF | 0.1288 ns | 0.1282 ns | 139.3 |

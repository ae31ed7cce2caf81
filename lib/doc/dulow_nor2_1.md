# dulow_nor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Y | `!(A|B)` |

Size 5.76 um x 3.78 um, area 21.77 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 3.049 |
| B | input | 2.36 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 1.658 us | 1.569 us | 1.046 us | 0.8772 us | 0.2231 / -0.0355 |
| B -> Y | - | negative | 1.652 us | 1.549 us | 1.047 us | 0.897 us | 0.2238 / -0.03243 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 0.2986 |
| !A&B | 0.08471 |
| A&!B | 0.09496 |
| A&B | 0.04232 |
| mean | 0.1301 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 7.2 fF): leakage 0.1301 fJ + switching 0.8356 fJ = 0.9657 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_nor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_nor2_1 A->Y | 0.3 V | 1.2 us | 7.2 fF | 0.6249 us | 0.784 us | 4.456 |
| sg13g2_nor2_1 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.09397 ns | 0.06743 ns | 53.97 |

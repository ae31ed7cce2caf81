# dulow_buf_2

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| X | `A` |

Size 7.68 um x 3.78 um, area 29.03 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.448 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | - | positive | 1.895 us | 1.723 us | 0.324 us | 0.4522 us | 0.2428 / 0.4814 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.3288 |
| A | 0.3831 |
| mean | 0.356 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 7.2 fF): leakage 0.356 fJ + switching 1.372 fJ = 1.728 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_buf_2`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 A->X | 0.3 V | 1.2 us | 7.2 fF | 0.859 us | 0.6424 us | 11.28 |
| sg13g2_buf_2 A->X | 1.2 V | 0.1 ns | 5 fF | 0.0913 ns | 0.09582 ns | 162.4 |

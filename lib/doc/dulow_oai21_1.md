# dulow_oai21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Y | `!((A1|A2)&B1)` |

Size 7.68 um x 3.78 um, area 29.03 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.312 |
| A2 | input | 2.402 |
| B1 | input | 2.137 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 1.639 us | 2.242 us | 1.06 us | 1.798 us | 0.2105 / -0.02102 |
| A2 -> Y | - | negative | 1.668 us | 2.283 us | 1.06 us | 1.826 us | 0.2205 / -0.01248 |
| B1 -> Y | !A1&A2 | negative | 1.293 us | 2.592 us | 0.5756 us | 1.827 us | 0.3113 / -0.00186 |
| B1 -> Y | A1&!A2 | negative | 1.292 us | 2.555 us | 0.5649 us | 1.8 us | 0.2996 / -0.00761 |
| B1 -> Y | A1&A2 | negative | 1.32 us | 2.276 us | 0.5846 us | 1.364 us | 0.3483 / -0.007143 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A1&!A2&!B1 | 0.1217 |
| !A1&!A2&B1 | 0.2984 |
| !A1&A2&!B1 | 0.1594 |
| !A1&A2&B1 | 0.1692 |
| A1&!A2&!B1 | 0.1594 |
| A1&!A2&B1 | 0.1794 |
| A1&A2&!B1 | 0.1474 |
| A1&A2&B1 | 0.1268 |
| mean | 0.1702 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 7.2 fF): leakage 0.1702 fJ + switching 0.8375 fJ = 1.008 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_o21ai_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 A1->Y | 0.3 V | 1.2 us | 7.2 fF | 0.6719 us | 0.8116 us | 4.867 |
| sg13g2_o21ai_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.1256 ns | 0.09321 ns | 69.25 |

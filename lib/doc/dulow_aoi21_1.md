# dulow_aoi21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Y | `!((A1&A2)|B1)` |

Size 7.68 um x 3.78 um, area 29.03 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.49 |
| A2 | input | 2.187 |
| B1 | input | 2.162 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 1.709 us | 2.381 us | 1.121 us | 1.918 us | 0.2596 / -0.01186 |
| A2 -> Y | - | negative | 1.742 us | 2.52 us | 1.172 us | 1.918 us | 0.3082 / -0.01285 |
| B1 -> Y | !A1&!A2 | negative | 1.588 us | 1.663 us | 0.8382 us | 1.007 us | 0.2786 / 0.04454 |
| B1 -> Y | !A1&A2 | negative | 1.818 us | 1.65 us | 1.121 us | 0.9981 us | 0.274 / 0.03874 |
| B1 -> Y | A1&!A2 | negative | 1.886 us | 1.653 us | 1.173 us | 1.06 us | 0.335 / 0.03875 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A1&!A2&!B1 | 0.2381 |
| !A1&!A2&B1 | 0.0851 |
| !A1&A2&!B1 | 0.2985 |
| !A1&A2&B1 | 0.08505 |
| A1&!A2&!B1 | 0.2958 |
| A1&!A2&B1 | 0.08505 |
| A1&A2&!B1 | 0.1794 |
| A1&A2&B1 | 0.05666 |
| mean | 0.1655 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 7.2 fF): leakage 0.1655 fJ + switching 0.8957 fJ = 1.061 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_a21oi_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_a21oi_1 A1->Y | 0.3 V | 1.2 us | 7.2 fF | 0.6389 us | 0.8809 us | 5.313 |
| sg13g2_a21oi_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.09814 ns | 0.08738 ns | 75.77 |

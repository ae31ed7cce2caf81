# dulow_mux2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| X | `(S&A1)|(!S&A0)` |

Size 15.36 um x 3.78 um, area 58.06 um^2; 24 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A0 | input | 2.371 |
| A1 | input | 2.343 |
| S | input | 4.404 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A0 -> X | !A1&!S | positive | 2.693 us | 2.111 us | 0.5716 us | 0.8172 us | 0.1896 / 0.3694 |
| A0 -> X | A1&!S | positive | 2.923 us | 2.38 us | 0.6133 us | 0.8357 us | 0.1902 / 0.4316 |
| A1 -> X | !A0&S | positive | 2.965 us | 2.303 us | 0.5855 us | 0.8181 us | 0.2574 / 0.4298 |
| A1 -> X | A0&S | positive | 3.171 us | 2.611 us | 0.631 us | 0.8363 us | 0.2471 / 0.4911 |
| S -> X | !A0&A1 | positive | 2.957 us | 2.499 us | 0.5854 us | 0.8348 us | 0.2676 / 0.7725 |
| S -> X | A0&!A1 | negative | 3.354 us | 3.122 us | 0.5711 us | 0.8362 us | 0.7108 / 0.3428 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A0&!A1&!S | 0.4789 |
| !A0&!A1&S | 0.4123 |
| !A0&A1&!S | 0.5367 |
| !A0&A1&S | 0.4033 |
| A0&!A1&!S | 0.4939 |
| A0&!A1&S | 0.4701 |
| A0&A1&!S | 0.4834 |
| A0&A1&S | 0.4032 |
| mean | 0.4602 |

Energy per cycle at 1 kHz (output X toggling up and down once via A0, load 7.2 fF): leakage 0.4602 fJ + switching 1.207 fJ = 1.667 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_mux2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_mux2_1 A0->X | 0.3 V | 1.2 us | 7.2 fF | 0.9502 us | 0.7565 us | 13.11 |
| sg13g2_mux2_1 A0->X | 1.2 V | 0.1 ns | 5 fF | 0.1213 ns | 0.1421 ns | 194.4 |

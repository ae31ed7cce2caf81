# dulow_mux2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `(S&A1)|(!S&A0)` |

Size 18.24 um x 3.78 um, area 68.95 um^2; 24 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A0 | input | 2.7 |
| A1 | input | 2.681 |
| S | input | 5.112 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A0 -> X | !A1&!S | positive | 6.466 us | 5.704 us | 1.428 us | 1.6 us | 0.1425 / 0.4133 |
| A0 -> X | A1&!S | positive | 6.88 us | 6.387 us | 1.477 us | 1.661 us | 0.1435 / 0.4697 |
| A1 -> X | !A0&S | positive | 7.106 us | 6.31 us | 1.485 us | 1.607 us | 0.2342 / 0.4882 |
| A1 -> X | A0&S | positive | 7.465 us | 7.098 us | 1.534 us | 1.664 us | 0.2241 / 0.5449 |
| S -> X | !A0&A1 | positive | 6.98 us | 6.735 us | 1.486 us | 1.66 us | 0.234 / 0.8059 |
| S -> X | A0&!A1 | negative | 8.335 us | 8.02 us | 1.426 us | 1.664 us | 0.6959 / 0.3809 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A0&!A1&!S | 0.4118 |
| !A0&!A1&S | 0.3225 |
| !A0&A1&!S | 0.4659 |
| !A0&A1&S | 0.2872 |
| A0&!A1&!S | 0.3971 |
| A0&!A1&S | 0.3766 |
| A0&A1&!S | 0.3881 |
| A0&A1&S | 0.2872 |
| mean | 0.3671 |

Energy per cycle at 1 kHz (output X toggling up and down once via A0, load 8.4 fF): leakage 0.3671 fJ + switching 1.214 fJ = 1.581 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_mux2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_mux2_1 A0->X | 0.28 V | 4.3 us | 8.4 fF | 2.432 us | 1.624 us | 11.95 |
| sg13g2_mux2_1 A0->X | 1.2 V | 0.1 ns | 5 fF | 0.1213 ns | 0.1421 ns | 194.4 |

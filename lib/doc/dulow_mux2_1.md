# dulow_mux2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `(S&A1)|(!S&A0)` |

Size 4.8 um x 3.78 um, area 18.14 um^2; 12 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A0 | input | 2.144 |
| A1 | input | 2.045 |
| S | input | 3.497 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A0 -> X | !A1&!S | positive | 0.9037 us | 0.7439 us | 0.2488 us | 0.3431 us | 0.1975 / 0.3957 |
| A0 -> X | A1&!S | positive | 0.9692 us | 0.8147 us | 0.269 us | 0.3561 us | 0.1985 / 0.4424 |
| A1 -> X | !A0&S | positive | 1.014 us | 0.8158 us | 0.266 us | 0.3448 us | 0.2524 / 0.4764 |
| A1 -> X | A0&S | positive | 1.066 us | 0.8978 us | 0.2834 us | 0.356 us | 0.2477 / 0.5127 |
| S -> X | !A0&A1 | positive | 1.005 us | 0.8572 us | 0.2625 us | 0.356 us | 0.275 / 0.6848 |
| S -> X | A0&!A1 | negative | 1.138 us | 1.111 us | 0.248 us | 0.3561 us | 0.5537 / 0.4232 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A0&!A1&!S | 4.473 |
| !A0&!A1&S | 5.819 |
| !A0&A1&!S | 4.982 |
| !A0&A1&S | 8.295 |
| A0&!A1&!S | 7.326 |
| A0&!A1&S | 6.328 |
| A0&A1&!S | 7.287 |
| A0&A1&S | 8.191 |
| mean | 6.588 |

Energy per cycle at 1 kHz (output X toggling up and down once via A0, load 5 fF): leakage 6.588 fJ + switching 0.9852 fJ = 7.573 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_mux2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_mux2_1 A0->X | 0.28 V | 0.54 us | 5 fF | 0.7676 us | 0.5908 us | 11.95 |
| sg13g2_mux2_1 A0->X | 1.2 V | 0.1 ns | 5 fF | 0.1195 ns | 0.1411 ns | 194.4 |

# dulow_mux2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `(S&A1)|(!S&A0)` |

Size 18.24 um x 3.78 um, area 68.95 um^2; 24 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A0 | input | 2.699 |
| A1 | input | 2.681 |
| S | input | 5.111 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A0 -> X | !A1&!S | positive | 6.001 us | 5.177 us | 1.44 us | 1.617 us | 0.1435 / 0.4144 |
| A0 -> X | A1&!S | positive | 6.415 us | 5.888 us | 1.489 us | 1.678 us | 0.1445 / 0.4709 |
| A1 -> X | !A0&S | positive | 6.639 us | 5.767 us | 1.498 us | 1.624 us | 0.2347 / 0.4891 |
| A1 -> X | A0&S | positive | 6.999 us | 6.572 us | 1.546 us | 1.68 us | 0.2246 / 0.5458 |
| S -> X | !A0&A1 | positive | 6.501 us | 6.206 us | 1.498 us | 1.676 us | 0.2346 / 0.8074 |
| S -> X | A0&!A1 | negative | 7.777 us | 7.484 us | 1.439 us | 1.68 us | 0.6976 / 0.3827 |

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

Energy per cycle at 1 kHz (output X toggling up and down once via A0, load 8.5 fF): leakage 0.3671 fJ + switching 1.224 fJ = 1.591 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_mux2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_mux2_1 A0->X | 0.28 V | 3.4 us | 8.5 fF | 2.119 us | 1.49 us | 11.95 |
| sg13g2_mux2_1 A0->X | 1.2 V | 0.1 ns | 5 fF | 0.1213 ns | 0.1421 ns | 194.4 |

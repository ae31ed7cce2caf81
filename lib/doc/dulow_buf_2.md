# dulow_buf_2

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `A` |

Size 9.6 um x 3.78 um, area 36.29 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.739 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | - | positive | 4.989 us | 4.915 us | 0.7937 us | 0.8917 us | 0.2507 / 0.4695 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.246 |
| A | 0.325 |
| mean | 0.2855 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 8.4 fF): leakage 0.2855 fJ + switching 1.379 fJ = 1.664 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_buf_2`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 A->X | 0.28 V | 4.3 us | 8.4 fF | 2.241 us | 1.331 us | 10.27 |
| sg13g2_buf_2 A->X | 1.2 V | 0.1 ns | 5 fF | 0.0913 ns | 0.09582 ns | 162.4 |

# dulow_buf_2

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `A` |

Size 9.6 um x 3.78 um, area 36.29 um^2; 8 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 2.74 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | - | positive | 4.438 us | 4.345 us | 0.7998 us | 0.8998 us | 0.2528 / 0.4707 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.246 |
| A | 0.325 |
| mean | 0.2855 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 8.5 fF): leakage 0.2855 fJ + switching 1.39 fJ = 1.675 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_buf_2`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 A->X | 0.28 V | 3.4 us | 8.5 fF | 1.94 us | 1.232 us | 10.27 |
| sg13g2_buf_2 A->X | 1.2 V | 0.1 ns | 5 fF | 0.0913 ns | 0.09582 ns | 162.4 |

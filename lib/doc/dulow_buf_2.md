# dulow_buf_2

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `A` |

Size 2.4 um x 3.78 um, area 9.072 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 1.781 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | - | positive | 0.682 us | 0.6171 us | 0.1368 us | 0.1714 us | 0.1987 / 0.3356 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 4.993 |
| A | 3.629 |
| mean | 4.311 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 5 fF): leakage 4.311 fJ + switching 0.9263 fJ = 5.237 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_buf_2`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_buf_2 A->X | 0.28 V | 0.54 us | 5 fF | 0.5719 us | 0.4656 us | 10.27 |
| sg13g2_buf_2 A->X | 1.2 V | 0.1 ns | 5 fF | 0.08651 ns | 0.09244 ns | 162.4 |

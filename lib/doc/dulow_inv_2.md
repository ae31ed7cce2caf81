# dulow_inv_2

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!A` |

Size 6.72 um x 3.78 um, area 25.4 um^2; 4 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 5.265 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 2.816 us | 2.895 us | 0.8488 us | 0.9815 us | 0.3148 / -0.1445 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 0.2752 |
| A | 0.0994 |
| mean | 0.1873 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 8.5 fF): leakage 0.1873 fJ + switching 0.8367 fJ = 1.024 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_2`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 A->Y | 0.28 V | 3.4 us | 8.5 fF | 0.638 us | 1.42 us | 7.063 |
| sg13g2_inv_2 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.04664 ns | 0.04527 ns | 94.47 |

# dulow_inv_2

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!A` |

Size 1.92 um x 3.78 um, area 7.258 um^2; 2 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 3.2 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> Y | - | negative | 0.3836 us | 0.4513 us | 0.1628 us | 0.1767 us | 0.2009 / -0.05281 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A | 1.52 |
| A | 4.213 |
| mean | 2.866 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A, load 5 fF): leakage 2.866 fJ + switching 0.5401 fJ = 3.406 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_inv_2`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 A->Y | 0.28 V | 0.54 us | 5 fF | 0.2635 us | 0.3772 us | 7.063 |
| sg13g2_inv_2 A->Y | 1.2 V | 0.1 ns | 5 fF | 0.04644 ns | 0.04516 ns | 94.47 |

# dulow_xor2_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| X | `(A^B)` |

Size 3.84 um x 3.78 um, area 14.52 um^2; 10 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 3.214 |
| B | input | 3.506 |
| X | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> X | !B | positive | 0.7863 us | 0.7522 us | 0.267 us | 0.3226 us | 0.1414 / 0.3818 |
| A -> X | B | negative | 0.5601 us | 0.7882 us | 0.2795 us | 0.5195 us | 0.3288 / -0.0416 |
| B -> X | !A | positive | 0.7742 us | 0.7215 us | 0.2782 us | 0.3235 us | 0.1498 / 0.3761 |
| B -> X | A | negative | 0.5449 us | 0.7202 us | 0.2669 us | 0.5195 us | 0.2606 / -0.01833 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B | 4.482 |
| !A&B | 4.666 |
| A&!B | 4.584 |
| A&B | 6.616 |
| mean | 5.087 |

Energy per cycle at 1 kHz (output X toggling up and down once via A, load 5 fF): leakage 5.087 fJ + switching 0.9152 fJ = 6.002 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_xor2_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_xor2_1 A->X | 0.28 V | 0.54 us | 5 fF | 0.6571 us | 0.5678 us | 9.103 |
| sg13g2_xor2_1 A->X | 1.2 V | 0.1 ns | 5 fF | 0.1248 ns | 0.1297 ns | 139.3 |

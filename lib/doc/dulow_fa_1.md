# dulow_fa_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| CO | `(A&B)|(A&CI)|(B&CI)` |
| S | `A^B^CI` |

Size 28.32 um x 3.78 um, area 107 um^2; 56 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 12.57 |
| B | input | 11.34 |
| CI | input | 9.205 |
| CO | output | - |
| S | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> CO | !B&CI | positive | 8.666 us | 7.869 us | 1.665 us | 1.805 us | 0.3929 / 1.157 |
| A -> CO | B&!CI | positive | 8.622 us | 7.902 us | 1.69 us | 1.795 us | 0.3764 / 1.114 |
| B -> CO | !A&CI | positive | 8.924 us | 7.969 us | 1.703 us | 1.808 us | 0.3921 / 1.208 |
| B -> CO | A&!CI | positive | 8.431 us | 7.823 us | 1.691 us | 1.782 us | 0.3477 / 1.106 |
| CI -> CO | !A&B | positive | 8.333 us | 7.615 us | 1.71 us | 1.796 us | 0.5106 / 1.016 |
| CI -> CO | A&!B | positive | 8.037 us | 7.46 us | 1.664 us | 1.782 us | 0.4679 / 0.9715 |
| A -> S | !B&!CI | positive | 7.149 us | 7.784 us | 1.454 us | 1.793 us | -0.06954 / 0.7809 |
| A -> S | !B&CI | negative | 10.56 us | 11.07 us | 1.48 us | 1.682 us | 1.157 / 0.3929 |
| A -> S | B&!CI | negative | 10.29 us | 10.86 us | 1.444 us | 1.666 us | 1.114 / 0.3764 |
| A -> S | B&CI | positive | 8.752 us | 6.744 us | 1.627 us | 1.698 us | -0.07129 / 0.7904 |
| B -> S | !A&!CI | positive | 6.952 us | 7.574 us | 1.449 us | 1.802 us | -0.1241 / 0.8192 |
| B -> S | !A&CI | negative | 10.63 us | 11.46 us | 1.48 us | 1.7 us | 1.208 / 0.3921 |
| B -> S | A&!CI | negative | 10.28 us | 10.66 us | 1.449 us | 1.667 us | 1.106 / 0.3477 |
| B -> S | A&CI | positive | 8.373 us | 6.642 us | 1.628 us | 1.684 us | -0.07973 / 0.7423 |
| CI -> S | !A&!B | positive | 7.249 us | 7.616 us | 1.481 us | 1.799 us | 0.03602 / 0.6982 |
| CI -> S | !A&B | negative | 9.997 us | 10.84 us | 1.446 us | 1.701 us | 1.016 / 0.5106 |
| CI -> S | A&!B | negative | 9.906 us | 10.43 us | 1.451 us | 1.683 us | 0.9715 / 0.4679 |
| CI -> S | A&B | positive | 7.938 us | 6.478 us | 1.628 us | 1.665 us | 0.01617 / 0.6062 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B&!CI | 0.7706 |
| !A&!B&CI | 0.6811 |
| !A&B&!CI | 0.6047 |
| !A&B&CI | 0.59 |
| A&!B&!CI | 0.5984 |
| A&!B&CI | 0.582 |
| A&B&!CI | 0.6005 |
| A&B&CI | 0.4988 |
| mean | 0.6157 |

Energy per cycle at 1 kHz (output CO toggling up and down once via A, load 8.4 fF): leakage 0.6157 fJ + switching 2.208 fJ = 2.824 fJ.

## Nearest sg13g2_stdcell cell

No counterpart in sg13g2_stdcell.

# dulow_fa_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| CO | `(A&B)|(A&CI)|(B&CI)` |
| S | `A^B^CI` |

Size 10.56 um x 3.78 um, area 39.92 um^2; 28 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 6.53 |
| B | input | 6.196 |
| CI | input | 4.816 |
| CO | output | - |
| S | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> CO | !B&CI | positive | 3.477 us | 2.757 us | 0.4626 us | 0.5883 us | 0.3647 / 0.8762 |
| A -> CO | B&!CI | positive | 3.49 us | 2.741 us | 0.4613 us | 0.5931 us | 0.3586 / 0.8696 |
| B -> CO | !A&CI | positive | 3.486 us | 2.714 us | 0.4988 us | 0.5992 us | 0.3942 / 0.8664 |
| B -> CO | A&!CI | positive | 3.36 us | 2.74 us | 0.4927 us | 0.6121 us | 0.4324 / 0.8067 |
| CI -> CO | !A&B | positive | 3.282 us | 2.615 us | 0.5461 us | 0.6105 us | 0.4826 / 0.7854 |
| CI -> CO | A&!B | positive | 3.262 us | 2.624 us | 0.5087 us | 0.6168 us | 0.477 / 0.7776 |
| A -> S | !B&!CI | positive | 3.275 us | 2.692 us | 0.3841 us | 0.5447 us | 0.05746 / 0.5715 |
| A -> S | !B&CI | negative | 3.171 us | 3.866 us | 0.3419 us | 0.4525 us | 0.8762 / 0.3647 |
| A -> S | B&!CI | negative | 3.131 us | 3.887 us | 0.3223 us | 0.4504 us | 0.8696 / 0.3586 |
| A -> S | B&CI | positive | 3.564 us | 2.548 us | 0.4253 us | 0.5288 us | 0.012 / 0.6105 |
| B -> S | !A&!CI | positive | 3.215 us | 2.631 us | 0.3873 us | 0.5505 us | 0.06382 / 0.5589 |
| B -> S | !A&CI | negative | 3.114 us | 3.886 us | 0.3391 us | 0.4566 us | 0.8664 / 0.3942 |
| B -> S | A&!CI | negative | 3.15 us | 3.752 us | 0.3271 us | 0.4522 us | 0.8067 / 0.4324 |
| B -> S | A&CI | positive | 3.472 us | 2.476 us | 0.4379 us | 0.5319 us | 0.07615 / 0.5262 |
| CI -> S | !A&!B | positive | 3.195 us | 2.54 us | 0.4348 us | 0.5552 us | 0.1165 / 0.4977 |
| CI -> S | !A&B | negative | 2.982 us | 3.666 us | 0.3231 us | 0.4599 us | 0.7854 / 0.4826 |
| CI -> S | A&!B | negative | 3.015 us | 3.632 us | 0.3282 us | 0.4547 us | 0.7776 / 0.477 |
| CI -> S | A&B | positive | 3.285 us | 2.447 us | 0.4603 us | 0.5587 us | 0.1363 / 0.4607 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B&!CI | 7.328 |
| !A&!B&CI | 8.889 |
| !A&B&!CI | 8.54 |
| !A&B&CI | 8.597 |
| A&!B&!CI | 8.547 |
| A&!B&CI | 8.488 |
| A&B&!CI | 9.307 |
| A&B&CI | 10.23 |
| mean | 8.742 |

Energy per cycle at 1 kHz (output CO toggling up and down once via A, load 8.4 fF): leakage 8.742 fJ + switching 1.899 fJ = 10.64 fJ.

## Nearest sg13g2_stdcell cell

No counterpart in sg13g2_stdcell.

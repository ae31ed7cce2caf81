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
| A | input | 6.531 |
| B | input | 6.188 |
| CI | input | 4.811 |
| CO | output | - |
| S | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 4.3 us, load 8.4 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> CO | !B&CI | positive | 3.449 us | 2.737 us | 0.4718 us | 0.593 us | 0.3727 / 0.8801 |
| A -> CO | B&!CI | positive | 3.463 us | 2.722 us | 0.4696 us | 0.5982 us | 0.3658 / 0.8734 |
| B -> CO | !A&CI | positive | 3.46 us | 2.689 us | 0.5084 us | 0.6064 us | 0.4014 / 0.8751 |
| B -> CO | A&!CI | positive | 3.344 us | 2.711 us | 0.4986 us | 0.6222 us | 0.4378 / 0.8157 |
| CI -> CO | !A&B | positive | 3.269 us | 2.588 us | 0.5521 us | 0.6208 us | 0.4864 / 0.7951 |
| CI -> CO | A&!B | positive | 3.247 us | 2.599 us | 0.5147 us | 0.6258 us | 0.4816 / 0.786 |
| A -> S | !B&!CI | positive | 3.244 us | 2.672 us | 0.3926 us | 0.5481 us | 0.06204 / 0.5738 |
| A -> S | !B&CI | negative | 3.15 us | 3.836 us | 0.3426 us | 0.4526 us | 0.8801 / 0.3727 |
| A -> S | B&!CI | negative | 3.111 us | 3.859 us | 0.3228 us | 0.4506 us | 0.8734 / 0.3658 |
| A -> S | B&CI | positive | 3.539 us | 2.527 us | 0.4307 us | 0.5327 us | 0.01617 / 0.6128 |
| B -> S | !A&!CI | positive | 3.184 us | 2.601 us | 0.3962 us | 0.5577 us | 0.06847 / 0.5632 |
| B -> S | !A&CI | negative | 3.089 us | 3.858 us | 0.34 us | 0.4568 us | 0.8751 / 0.4014 |
| B -> S | A&!CI | negative | 3.118 us | 3.736 us | 0.3279 us | 0.4522 us | 0.8157 / 0.4378 |
| B -> S | A&CI | positive | 3.446 us | 2.439 us | 0.4435 us | 0.5436 us | 0.07972 / 0.5313 |
| CI -> S | !A&!B | positive | 3.177 us | 2.514 us | 0.4402 us | 0.5644 us | 0.1197 / 0.5021 |
| CI -> S | !A&B | negative | 2.952 us | 3.653 us | 0.324 us | 0.4599 us | 0.7951 / 0.4864 |
| CI -> S | A&!B | negative | 2.989 us | 3.615 us | 0.3289 us | 0.4547 us | 0.786 / 0.4816 |
| CI -> S | A&B | positive | 3.27 us | 2.412 us | 0.4644 us | 0.572 us | 0.1386 / 0.4659 |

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

Energy per cycle at 1 kHz (output CO toggling up and down once via A, load 8.4 fF): leakage 8.742 fJ + switching 1.911 fJ = 10.65 fJ.

## Nearest sg13g2_stdcell cell

No counterpart in sg13g2_stdcell.

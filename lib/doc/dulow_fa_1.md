# dulow_fa_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| CO | `(A&B)|(A&CI)|(B&CI)` |
| S | `A^B^CI` |

Size 23.52 um x 3.78 um, area 88.91 um^2; 56 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A | input | 10.41 |
| B | input | 9.846 |
| CI | input | 7.971 |
| CO | output | - |
| S | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 1.2 us, load 7.2 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> CO | !B&CI | positive | 3.982 us | 3.099 us | 0.738 us | 0.9039 us | 0.4436 / 1.254 |
| A -> CO | B&!CI | positive | 4.019 us | 3.127 us | 0.7489 us | 0.8977 us | 0.4309 / 1.223 |
| B -> CO | !A&CI | positive | 4.034 us | 3.081 us | 0.7655 us | 0.9058 us | 0.5049 / 1.231 |
| B -> CO | A&!CI | positive | 3.786 us | 3.013 us | 0.7494 us | 0.8912 us | 0.47 / 1.127 |
| CI -> CO | !A&B | positive | 3.906 us | 3.042 us | 0.7717 us | 0.898 us | 0.539 / 1.164 |
| CI -> CO | A&!B | positive | 3.762 us | 2.993 us | 0.7375 us | 0.8914 us | 0.496 / 1.131 |
| A -> S | !B&!CI | positive | 3.077 us | 3.039 us | 0.6109 us | 0.9169 us | -0.0493 / 0.8027 |
| A -> S | !B&CI | negative | 4.524 us | 5.211 us | 0.6295 us | 0.8784 us | 1.254 / 0.4436 |
| A -> S | B&!CI | negative | 4.398 us | 5.192 us | 0.604 us | 0.8716 us | 1.223 / 0.4309 |
| A -> S | B&CI | positive | 4.072 us | 2.644 us | 0.716 us | 0.8846 us | -0.04565 / 0.8321 |
| B -> S | !A&!CI | positive | 3.072 us | 3.041 us | 0.6078 us | 0.9167 us | -0.004691 / 0.7604 |
| B -> S | !A&CI | negative | 4.47 us | 5.311 us | 0.6264 us | 0.8852 us | 1.231 / 0.5049 |
| B -> S | A&!CI | negative | 4.328 us | 4.951 us | 0.6067 us | 0.8719 us | 1.127 / 0.47 |
| B -> S | A&CI | positive | 3.96 us | 2.618 us | 0.7175 us | 0.8772 us | -0.006456 / 0.7505 |
| CI -> S | !A&!B | positive | 3.197 us | 3.032 us | 0.6321 us | 0.9197 us | 0.01258 / 0.7837 |
| CI -> S | !A&B | negative | 4.313 us | 5.18 us | 0.6042 us | 0.8854 us | 1.164 / 0.539 |
| CI -> S | A&!B | negative | 4.306 us | 4.99 us | 0.6071 us | 0.8786 us | 1.131 / 0.496 |
| CI -> S | A&B | positive | 3.785 us | 2.583 us | 0.7164 us | 0.8701 us | 0.03496 / 0.6682 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A&!B&!CI | 0.9025 |
| !A&!B&CI | 0.8353 |
| !A&B&!CI | 0.7514 |
| !A&B&CI | 0.7344 |
| A&!B&!CI | 0.7439 |
| A&!B&CI | 0.725 |
| A&B&!CI | 0.7596 |
| A&B&CI | 0.6786 |
| mean | 0.7663 |

Energy per cycle at 1 kHz (output CO toggling up and down once via A, load 7.2 fF): leakage 0.7663 fJ + switching 2.346 fJ = 3.112 fJ.

## Nearest sg13g2_stdcell cell

No counterpart in sg13g2_stdcell.

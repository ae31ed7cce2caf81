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
| A | input | 12.56 |
| B | input | 11.35 |
| CI | input | 9.207 |
| CO | output | - |
| S | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 3.4 us, load 8.5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A -> CO | !B&CI | positive | 8.173 us | 7.381 us | 1.679 us | 1.822 us | 0.3944 / 1.159 |
| A -> CO | B&!CI | positive | 8.15 us | 7.405 us | 1.703 us | 1.812 us | 0.3782 / 1.116 |
| B -> CO | !A&CI | positive | 8.442 us | 7.483 us | 1.716 us | 1.825 us | 0.3943 / 1.211 |
| B -> CO | A&!CI | positive | 7.976 us | 7.331 us | 1.704 us | 1.798 us | 0.3505 / 1.109 |
| CI -> CO | !A&B | positive | 7.873 us | 7.124 us | 1.722 us | 1.812 us | 0.5134 / 1.018 |
| CI -> CO | A&!B | positive | 7.577 us | 6.969 us | 1.677 us | 1.798 us | 0.4695 / 0.9748 |
| A -> S | !B&!CI | positive | 6.662 us | 7.341 us | 1.466 us | 1.809 us | -0.06827 / 0.7832 |
| A -> S | !B&CI | negative | 10.07 us | 10.58 us | 1.493 us | 1.699 us | 1.159 / 0.3944 |
| A -> S | B&!CI | negative | 9.788 us | 10.39 us | 1.457 us | 1.683 us | 1.116 / 0.3782 |
| A -> S | B&CI | positive | 8.306 us | 6.249 us | 1.64 us | 1.714 us | -0.07 / 0.7919 |
| B -> S | !A&!CI | positive | 6.47 us | 7.122 us | 1.461 us | 1.818 us | -0.1231 / 0.8202 |
| B -> S | !A&CI | negative | 10.14 us | 10.98 us | 1.492 us | 1.716 us | 1.211 / 0.3943 |
| B -> S | A&!CI | negative | 9.785 us | 10.2 us | 1.462 us | 1.683 us | 1.109 / 0.3505 |
| B -> S | A&CI | positive | 7.956 us | 6.144 us | 1.641 us | 1.7 us | -0.07888 / 0.7449 |
| CI -> S | !A&!B | positive | 6.774 us | 7.169 us | 1.493 us | 1.815 us | 0.03717 / 0.7016 |
| CI -> S | !A&B | negative | 9.508 us | 10.39 us | 1.458 us | 1.717 us | 1.018 / 0.5134 |
| CI -> S | A&!B | negative | 9.418 us | 9.974 us | 1.464 us | 1.699 us | 0.9748 / 0.4695 |
| CI -> S | A&B | positive | 7.53 us | 5.983 us | 1.641 us | 1.681 us | 0.01756 / 0.607 |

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

Energy per cycle at 1 kHz (output CO toggling up and down once via A, load 8.5 fF): leakage 0.6157 fJ + switching 2.22 fJ = 2.836 fJ.

## Nearest sg13g2_stdcell cell

No counterpart in sg13g2_stdcell.

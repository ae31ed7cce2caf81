# dulow_aoi21_1

logic cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Y | `!((A1&A2)|B1)` |

Size 2.4 um x 3.78 um, area 9.072 um^2; 6 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| A1 | input | 2.084 |
| A2 | input | 1.931 |
| B1 | input | 1.98 |
| Y | output | - |
| VDD, VSS | supply | - |

## Timing at input transition 0.54 us, load 5 fF

| arc | when | sense | rise delay | fall delay | rise transition | fall transition | internal energy rise/fall (fJ) |
|---|---|---|---:|---:|---:|---:|---:|
| A1 -> Y | - | negative | 0.5328 us | 0.7083 us | 0.2484 us | 0.5007 us | 0.2211 / -0.0001515 |
| A2 -> Y | - | negative | 0.5463 us | 0.7754 us | 0.2603 us | 0.5006 us | 0.2576 / 0.00333 |
| B1 -> Y | !A1&!A2 | negative | 0.4498 us | 0.561 us | 0.2165 us | 0.2958 us | 0.173 / -0.02229 |
| B1 -> Y | !A1&A2 | negative | 0.4826 us | 0.561 us | 0.267 us | 0.2957 us | 0.1726 / -0.02161 |
| B1 -> Y | A1&!A2 | negative | 0.4985 us | 0.562 us | 0.2744 us | 0.3159 us | 0.2125 / -0.0216 |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !A1&!A2&!B1 | 1.263 |
| !A1&!A2&B1 | 2.928 |
| !A1&A2&!B1 | 1.87 |
| !A1&A2&B1 | 2.894 |
| A1&!A2&!B1 | 1.77 |
| A1&!A2&B1 | 2.894 |
| A1&A2&!B1 | 5.319 |
| A1&A2&B1 | 1.785 |
| mean | 2.59 |

Energy per cycle at 1 kHz (output Y toggling up and down once via A1, load 5 fF): leakage 2.59 fJ + switching 0.6129 fJ = 3.203 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_a21oi_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_a21oi_1 A1->Y | 0.28 V | 0.54 us | 5 fF | 0.4275 us | 0.6232 us | 4.843 |
| sg13g2_a21oi_1 A1->Y | 1.2 V | 0.1 ns | 5 fF | 0.09892 ns | 0.08592 ns | 75.77 |

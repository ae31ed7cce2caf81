# dulow_tielo

tie cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| L_LO | `0` |

Size 1.44 um x 3.78 um, area 5.443 um^2; 2 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| L_LO | output | - |
| VDD, VSS | supply | - |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| any | 0.001088 |
| mean | 0.001088 |

Energy per cycle at 1 kHz (leakage only): 0.001088 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_tielo`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_tielo  | 0.28 V | 3.4 us | 8.5 fF | - | - | 0.07368 |
| sg13g2_tielo  | 1.2 V | 0.1 ns | 5 fF | - | - | 58.03 |

# dulow_dfrbp_1

seq cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Q | `IQ` |
| Q_N | `!IQ` |

Size 16.8 um x 3.78 um, area 63.5 um^2; 30 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| D | input | 2.172 |
| CLK | input | 2.114 |
| RESET_B | input | 5.125 |
| Q | output | - |
| Q_N | output | - |
| VDD, VSS | supply | - |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !D&!CLK&!RESET_B&!Q | 4.225 |
| !D&!CLK&RESET_B&!Q | 5.775 |
| !D&!CLK&RESET_B&Q | 5.638 |
| !D&CLK&!RESET_B&!Q | 4.216 |
| !D&CLK&RESET_B&!Q | 5.766 |
| !D&CLK&RESET_B&Q | 5.579 |
| D&!CLK&!RESET_B&!Q | 4.889 |
| D&!CLK&RESET_B&!Q | 6.333 |
| D&!CLK&RESET_B&Q | 5.344 |
| D&CLK&!RESET_B&!Q | 4.279 |
| D&CLK&RESET_B&!Q | 6.381 |
| D&CLK&RESET_B&Q | 5.341 |
| mean | 5.314 |

Energy per cycle at 1 kHz (leakage only): 5.314 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_dfrbp_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_dfrbp_1  | 0.28 V | 4.3 us | 8.4 fF | - | - | - |
| sg13g2_dfrbp_1  | 1.2 V | 0.1 ns | 5 fF | - | - | - |

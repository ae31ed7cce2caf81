# dulow_dfrbp_1

seq cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.28 V, 25 C (klayout-pex netlist).

| output | function |
|---|---|
| Q | `IQ` |
| Q_N | `!IQ` |

Size 16.32 um x 3.78 um, area 61.69 um^2; 28 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| D | input | 6.559 |
| CLK | input | 2.088 |
| RESET_B | input | 5.019 |
| Q | output | - |
| Q_N | output | - |
| VDD, VSS | supply | - |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !D&!CLK&!RESET_B&!Q | 4.205 |
| !D&!CLK&RESET_B&!Q | 5.554 |
| !D&!CLK&RESET_B&Q | 6.524 |
| !D&CLK&!RESET_B&!Q | 4.217 |
| !D&CLK&RESET_B&!Q | 5.031 |
| !D&CLK&RESET_B&Q | 6.514 |
| D&!CLK&!RESET_B&!Q | 4.495 |
| D&!CLK&RESET_B&!Q | 6.287 |
| D&!CLK&RESET_B&Q | 4.93 |
| D&CLK&!RESET_B&!Q | 4.208 |
| D&CLK&RESET_B&!Q | 5.024 |
| D&CLK&RESET_B&Q | 5.34 |
| mean | 5.194 |

Energy per cycle at 1 kHz (leakage only): 5.194 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_dfrbp_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_dfrbp_1  | 0.28 V | 3.4 us | 8.5 fF | - | - | - |
| sg13g2_dfrbp_1  | 1.2 V | 0.1 ns | 5 fF | - | - | - |

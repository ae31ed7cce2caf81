# dulow_dfrbp_1

seq cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

| output | function |
|---|---|
| Q | `IQ` |
| Q_N | `!IQ` |

Size 16.32 um x 3.78 um, area 61.69 um^2; 28 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| D | input | 6.56 |
| CLK | input | 2.1 |
| RESET_B | input | 5.011 |
| Q | output | - |
| Q_N | output | - |
| VDD, VSS | supply | - |

## Leakage (tt)

| state | leakage (pW) |
|---|---:|
| !D&!CLK&!RESET_B&!Q | 4.597 |
| !D&!CLK&RESET_B&!Q | 6.103 |
| !D&!CLK&RESET_B&Q | 7.148 |
| !D&CLK&!RESET_B&!Q | 4.606 |
| !D&CLK&RESET_B&!Q | 5.509 |
| !D&CLK&RESET_B&Q | 7.132 |
| D&!CLK&!RESET_B&!Q | 4.929 |
| D&!CLK&RESET_B&!Q | 6.874 |
| D&!CLK&RESET_B&Q | 5.375 |
| D&CLK&!RESET_B&!Q | 4.596 |
| D&CLK&RESET_B&!Q | 5.5 |
| D&CLK&RESET_B&Q | 5.848 |
| mean | 5.685 |

Energy per cycle at 1 kHz (leakage only): 5.685 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_dfrbp_1`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_dfrbp_1  | 0.3 V | 1.2 us | 7.2 fF | - | - | - |
| sg13g2_dfrbp_1  | 1.2 V | 0.1 ns | 5 fF | - | - | - |

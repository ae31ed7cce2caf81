# dulow_fill_2

fill cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

Size 0.96 um x 3.78 um, area 3.629 um^2; 0 transistors.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---:|
| VDD, VSS | supply | - |

## Nearest sg13g2_stdcell cell

`sg13g2_fill_2`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_fill_2  | 0.3 V | 1.2 us | 7.2 fF | - | - | - |
| sg13g2_fill_2  | 1.2 V | 0.1 ns | 5 fF | - | - | - |

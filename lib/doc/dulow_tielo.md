# dulow_tielo

tie cell, dulow library, IHP SG13G2 (lv devices). Characterised at tt, VDD 0.3 V, 25 C (klayout-pex netlist).

Operating range: VDD 0.3 V; Liberty at tt, ss and ff at -40 C, 25 C, 85 C (`lib/lib/`). At ss a depth-250 chain of these cells runs at 1 kHz from 25 C up (the supply rule on the extracted dulow_inv_1, reports/supply.md); colder, at ss, it needs a lower clock.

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
| any | 0.001359 |
| mean | 0.001359 |

Energy per cycle at 1 kHz (leakage only): 0.001359 fJ.

## Nearest sg13g2_stdcell cell

`sg13g2_tielo`, simulated by us from the kit netlist with the same bench (first arc; mean leakage over all input states):

| | VDD | input transition | load | rise delay | fall delay | mean leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| sg13g2_tielo  | 0.3 V | 1.2 us | 7.2 fF | - | - | 0.08757 |
| sg13g2_tielo  | 1.2 V | 0.1 ns | 5 fF | - | - | 58.03 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-gain RF-to-IF voltage conversion gain, RF input pin to differential IF at the baseband filter input, short single-tone transient (transistors, mixer core extracted once drawn) | at least 20 | 26.96 | dB | ss_cold | 26.96 | 27.63 | met on the schematic |
| worst S11 over 2.40 to 2.48 GHz in high gain, 50 ohm reference (schematic with wire loads) | at most -8 | -10.4 | dB | tt | -11.65 | -10.4 | met on the schematic |
| high-gain IIP3 at the RF input pin, two-tone transient of the Verilog-A model fitted to this corner's block runs (model) | at least -20 | -8.45 | dBm | tt | -8.45 | -8.45 | met on the schematic |

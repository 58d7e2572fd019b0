| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first-integrator settling error 85 ns after the start of the integration phase, after a full reference step (1.0 V differential), as a share of the step; transistors | at most 0.05 | 0.0456 | % | ss_cold | 0.0123 | 0.0456 | met on the schematic |
| ota1's differential output current at 0.5 V differential input in p2 (gates floating on Cb), outputs held at vcmo, over that of the same OTA with its four coupling caps set to 1 aF; the smaller sign; schematic; project row | at least 1.5 | 2.5 |  | tt | 2.5 | 2.5 | met on the schematic |

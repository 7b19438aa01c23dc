| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at every code | at least 2.2, at most 2.7 | 2.58 | GHz | ff_1v9_105 | 2.33 | 2.58 | met on the schematic |
| Start-up at slow and cold | at most 100 | 17.25 | ns | ss_1v7_m40 | 17.25 | 17.25 | met on the schematic |
| Peak after trim | at least 450, at most 550 | 472.5 | mV | ss_1v7_m40 | 472.5 | 521.5 | met on the schematic |
| Peak after trim under mismatch | at least 450, at most 550 | 527.75 | mV | ff_1v9_105 sample 1 | 468.25 | 527.75 | met on the schematic |
| Peak at code 16 | no limit | 720.5 | mV | tt_1v8_25 | 690.25 | 801.75 | measured on the schematic (stretch) |
| Detector reading error | at most 25 | 21.125 | mV | ss_1v7_m40 | 6.25 | 21.125 | met on the schematic |
| Pushing at typical | at most 50 | 5.5 | MHz/V | tt_1v8_25 | 5.5 | 5.5 | met on the schematic |
| Power at typical | at most 16 | 5.75 | mW | tt_1v8_25 | 5.75 | 5.75 | met on the schematic |
| Model against transistors | at most 5 | 3.5 | % | tt_1v8_25 | 1.25 | 3.5 | met on the schematic |
| Peak after the search in the loop | at least 450, at most 550 | 470.25 | mV | ss_1v7_m40 | 470.25 | 505.5 | met on the schematic |
| Logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Decision time at slow and cold | at most 2 | 1.8087 | ns | ss_1v7_m40 | 1.8087 | 1.8087 | met on the schematic |
| Buffer swing | at least 400 | 576.5 | mV | ff_1v9_105 | 576.5 | 757.25 | met on the schematic |
| Settling after a code step | at most 3 | 2.9154 | mV | ss_1v7_m40 | 2.6453 | 2.9154 | met on the schematic |
| Peak with the code held | at least 450, at most 550 | 455.75 | mV | ff_1v9_105 | 455.75 | 531.5 | met on the schematic |
| Trip under mismatch | at least 481.5, at most 535.5 | 525.75 | mV | ff_1v9_105 sample 1 | 491.75 | 525.75 | met on the schematic |
| Comparator offset under mismatch | at least -2.5, at most 2.5 | -1.875 | mV | ff_1v9_105 sample 1 | -1.875 | 0.75 | met on the schematic |
| Comparator noise | at most 0.3 | 0.191 | mV | ff_1v9_105 | 0.128 | 0.191 | met on the schematic (stretch) |
| Model error at the picked code | at most 12.5 | 9.5 | mV | ff_1v9_105 | 2 | 9.5 | met on the schematic |
| Peak at the channels | at least 450, at most 550 | 471.25 | mV | ss_1v7_m40 | 471.25 | 512.75 | met on the schematic |
| Peak at the channels, searched code alone | at least 450, at most 550 | 541.75 | mV | ff_1v9_105 | 461.25 | 541.75 | met on the schematic (stretch) |
| Phase noise at 1 MHz | at most -110 | -118.42 | dBc/Hz | tt_1v8_25 | -118.42 | -118.42 | met on the schematic |
| Band 0 at 0.4 V | at least 2.495 | 2.6287 | GHz | ss_1v7_m40 | 2.6287 | 2.7014 | met on the schematic |
| Band 15 at 1.3 V | at most 2.39 | 2.2763 | GHz | ff_1v9_105 | 2.2151 | 2.2763 | met on the schematic |
| Least band overlap | at least 30 | 47.85 | % | ff_1v9_105 | 47.85 | 55.2 | met on the schematic |
| Overlap of bands 7 and 8 | at least 30 | 46.25 | % | ss_1v7_m40 | 46.25 | 52.75 | met on the schematic |
| Least K_VCO | at least 15 | 44.125 | MHz/V | ff_1v9_105 | 44.125 | 58.75 | met on the schematic |
| Largest K_VCO | at most 80 | 79.4 | MHz/V | ff_1v9_105 | 71.2 | 79.4 | met on the schematic |
| K_VCO ratio | at most 3 | 1.7994 | - | ff_1v9_105 | 1.2119 | 1.7994 | met on the schematic |
| Bank Q | at least 40 | 51.75 | - | ff_1v9_105 | 51.75 | 64.5 | met on the schematic |

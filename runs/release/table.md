| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC transimpedance, 1 pF photodiode | at least 68 | 70.164 | dBohm | fast_hot | 70.164 | 72.015 | met on the schematic |
| -3 dB bandwidth, 1 pF photodiode and injector | at least 60 | 273.4 | MHz | slow_cold | 273.4 | 278.54 | met on the schematic |
| -3 dB bandwidth, stretch goal | at least 90 | 273.4 | MHz | slow_cold | 273.4 | 278.54 | met on the schematic (stretch) |
| peaking of the transimpedance | at most 1.5 | 0.37783 | dB | fast_hot | 0 | 0.37783 | met on the schematic |
| phase margin of the regulated-cascode loop | at least 45 | 53.741 | deg | tt | 53.741 | 59.509 | met on the schematic |
| phase margin of the level-shifted mirror loop | at least 45 | 59.281 | deg | slow_cold | 59.281 | 61.345 | met on the schematic |
| input-referred noise, 1 kHz to 60 MHz, estimate from .noise | at most 150 | 84.923 | nA | fast_hot | 80.419 | 84.923 | met on the schematic |
| PRBS7 errors at the slicer, 100 Mb/s, 0 to 40 uA | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| vertical eye opening at the slicer input | at least 60 | 128.94 | mV | fast_hot | 128.94 | 154.36 | met on the schematic |
| PRBS7 errors at the slicer, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| supply power while receiving | at most 1.1 | 0.95871 | mW | tt | 0.95871 | 0.95871 | met on the schematic |
| self-test from the tester pin passes | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| output quiescent level after trim, from 0.9 V | at least -15, at most 15 | 7.0084 | mV | slow_cold sample 25 | -6.4334 | 7.0084 | met on the schematic |
| output quiescent level before trim, from 0.9 V | no limit | -4.0312 | mV | tt sample 1 | -106.22 | 80.267 | measured on the schematic (stretch) |
| trim DAC span, plus or minus 120 mV | at least 240 | 194.43 | mV | slow_cold | 194.43 | 203.48 | missed on the schematic |
| largest trim DAC step | at most 16 | 13.579 | mV | fast_hot | 12.967 | 13.579 | met on the schematic |
| DC transimpedance through the injector at code 4, against the photodiode | at least -5, at most 5 | -0.97778 | % | slow_cold | -0.97778 | -0.40762 | met on the schematic |
| bandwidth of the Verilog-A model against the extracted core | at least -10, at most 10 | -1.684 | % | slow_cold | -1.684 | -0.6377 | met on the schematic |
| self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer setup slack, slow corner, 5% derate | at least 0 | 0.2963 | ns | tt | 0.2963 | 0.2963 | met |
| sequencer hold slack, slow corner, 5% derate | at least 0 | 0.563 | ns | tt | 0.563 | 0.563 | met |
| sequencer setup slack, fast corner, 5% derate | at least 0 | 1.017 | ns | tt | 1.017 | 1.017 | met |
| sequencer hold slack, fast corner, 5% derate | at least 0 | 0.1594 | ns | tt | 0.1594 | 0.1594 | met |
| PRBS7 errors with the trim code found at 1.8 V and the supply at either end of its range | at most 0 | 0 | bits | tt vdd=1.62 vtrim=1.8 | 0 | 0 | met on the schematic |
| self-test with the trim code found at 1.8 V and the supply at either end of its range | at least 1 | 1 |  | tt vdd=1.62 vtrim=1.8 | 1 | 1 | met on the schematic |
| self-test from the tester pin passes, typical corner alone, the row of its planted defect | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| DC loop gain of the regulated cascode, the lower of 0 and 40 uA of light, so that the booster acts at every corner | at least 6 | 7.7929 | dB | fast_hot | 7.7929 | 10.104 | met on the schematic |
| least saturation margin of M1, M2, M3, M4, M6, M8, M9, M10 and M11 at injector code 7 and at 40 uA of light | at least 0 | 19.844 | mV | slow_cold | 19.844 | 282.71 | met on the schematic |
| largest trim DAC step over 40 mismatch samples | at most 16 | 14.252 | mV | fast_hot sample 36 | 12.635 | 14.252 | met on the schematic |
| output quiescent level after trim, from 0.9 V, fast transistors and low resistors on the low supply | at least -15, at most 15 | 7.1186 | mV | fast_hot vdd=1.62 sample 26 | -6.1276 | 7.1186 | met on the schematic |
| phase margin of the trim DAC converter loop, codes 0 and 15 | at least 45 | 74.361 | deg | slow_cold | 74.361 | 76.868 | met on the schematic |
| phase margin of the reference loop, amplifier output to mirror gates | at least 45 | 57.696 | deg | slow_cold | 57.696 | 73.594 | met on the schematic |
| vref 20 us after a 100 us supply ramp, against its operating point, so that no slow ramp leaves the reference at a low-current state | at least -1, at most 1 | 0.0005 | mV | tt sample 4 | -0.0005 | 0.0005 | met on the schematic |
| output level at 4 us after a 1 us supply ramp, code 15, against the operating point | at least -1, at most 1 | -0.1021 | mV | slow_cold | -0.1021 | -0.013 | met on the schematic |
| output level 24 us after a 1 us supply ramp, code 15, against the operating point, once the gate filters' bypass has let go | at least -1, at most 1 | 0.0047 | mV | slow_cold | 0.001 | 0.0047 | met on the schematic |
| output level 4 us after iref returns from 8 us of absence, code 15, against the operating point; the gate filters' bypass must arm again while the bias is absent | at least -1, at most 1 | 0.0456 | mV | slow_cold | 0.02 | 0.0456 | met on the schematic |
| the gate filters' bypass is on again at the end of the bias's absence | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| output level 4 us after iref returns from 2.5 us of absence, too short for the bias to fall, code 15; the converter's current window must arm the bypass again | at least -1, at most 1 | 0.0362 | mV | slow_cold | 0.016 | 0.0362 | met on the schematic |
| output level 4 us after the supply returns from 3 us at 1.0 V with the bias present, code 15; the converter's current window must arm the bypass again | at least -1, at most 1 | -0.0184 | mV | slow_cold | -0.0184 | -0.003 | met on the schematic |
| largest distance of out, nbias and pbias from the trimmed operating point, 3 us after a 1 us supply ramp from 0 V, which is where the prbs and selftest benches start. 2 mV is about a seventh of a DAC step, and a start-up that sticks misses by tens of mV | at most 2 | 0.3897 | mV | slow_cold | 0.1796 | 0.3897 | met on the schematic |
| data stays low in the dark from the first decision after the clock starts until the check, 3 us after the supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| trim decoder outputs off their rail over the 16 codes, routed netlist at tt and RTL | at most 0 | 0 |  | tt | 0 | 0 | met |

<!-- written by tools/crossings_table.py from make crossings -->

| Crossing | Process, temperature, vdd, rppd and cap_cmim |
|---|---|
| ss_hot | ss, 105 C, 3.0 V, passives wcs |
| ff_cold_low | ff, -40 C, 3.0 V, passives bcs |
| ff_hot_low | ff, 105 C, 3.0 V, passives bcs |
| ss_passive_bcs | ss, -40 C, 3.0 V, passives bcs |
| ff_passive_wcs | ff, 105 C, 3.6 V, passives wcs |

| Row | Limit | Unit | ss_hot | ff_cold_low | ff_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|---|---|---|
| TIA differential loop phase margin | at least 55 | deg | 80.53 | 72.92 | 67.16 | 73.02 | 80.98 |
| TIA common-mode loop phase margin | at least 50 | deg | 70.51 | 67.97 | 60.45 | 67.32 | 71.34 |
| TIA unity-gain bandwidth | at least 2 | MHz | 3.429 | 5.074 | 3.376 | 4.844 | 3.656 |
| Bias reference loop phase margin | at least 55 | deg | 68.77 | 61.91 | 65.4 | 62.89 | 68.17 |
| x transconductor local loop phase margin | at least 55 | deg | 64.25 | 64.92 | 64.7 | 64.73 | 64.48 |
| y transconductor local loop phase margin | at least 55 | deg | 64.24 | 64.91 | 64.69 | 64.71 | 64.47 |
| Settling area b of the chain after a full-scale step, choppers static (design near 110 ns) | at most 130 | ns | **438.82** missed | **267.15** missed | **368.81** missed | **278.25** missed | **443.81** missed |
| Chain error at the end of the demodulator guard, 1.125 us after a full-scale reversal, share of the reversal | at most 0.05 | % | **0.19899** missed | **0.25888** missed | **0.85716** missed | **0.11997** missed | **1.1175** missed |
| Settling area of the TIA alone after a full-scale reversal, -1.6 to +1.6 uA differential | at most 120 | ns | **130.97** missed | 86.602 | 95.13 | 86.654 | **129.94** missed |
| TIA supply current with its 2 uA bias input | at most 14 | uA | 13.693 | 13.083 | 13.639 | 13.192 | 13.796 |
| Difference of the rise and fall delays of a chopper phase path | at most 1 | ns | 0.115 | 0.04 | 0.045 | 0.14 | 0.055 |
| Shorter non-overlap gap of the two phase edges | at least 20 | ns | 46.6 | 31.26 | 32.79 | 31.45 | 45.74 |
| Longer non-overlap gap of the two phase edges | at most 50 | ns | 46.61 | 31.26 | 32.8 | 31.45 | 45.75 |
| Slowest 10 to 90 % edge of a chopper phase at the chopper load | at most 10 | ns | 1.0119 | 0.50391 | 0.75729 | 0.71986 | 0.70665 |
| Differential pole of the output filter while chopping, demodulator switched by co under a guard wave, 2 pF loads | at least 28, at most 31 | kHz | **23.91** missed | **36.422** missed | **35.052** missed | **36.239** missed | **24.264** missed |
| Highest chopper phase voltage while hold is high, phase generator under a guard wave | at most 0.3 | V | 0.023438 | 0.017442 | 0.021416 | 0.020809 | 0.021878 |
| tl_core alone against a bilinear fit, 5 x 5 grid, FS 0.8 uA of (iop - ion) / 2 | at most 0.3 | % FS | 0.086352 | 0.083413 | 0.11258 | 0.079566 | 0.089809 |
| Worst step error of the binary Ibias trim | at most 0.1 | LSB | 0.00059627 | 0.00073762 | 0.00070244 | 0.00070137 | 0.00074145 |
| Reference current within 1 % after a 10 us supply ramp, bias block alone | at most 30 | us | 10.107 | 9.8011 | 10.032 | 10.002 | 10.141 |

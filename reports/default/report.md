# Magic against the field solver

The compare step of farad-window (`farad-window compare`, `farad_window/extraction/report.py`) wrote this file from the run folder named under Run.

This report compares Magic's capacitance extraction of each window with the field solver's label of the same geometry. The relative error of a capacitance is e = (C_Magic − C_label) / C_label, so a negative e means that Magic reads low. Every value behind the tables is in `compare.csv`, one row per capacitance, where `label_step_fF` is the step of the label from G to G/2 and serves as its own error estimate.

## MAPE and MRSE

MAPE and MRSE are defined as in the CapBench paper (CapBench: A Multi-PDK Dataset for Machine-Learning-Based Post-Layout Capacitance Extraction, section 4.1, equation 4), with the label as the reference: MAPE is the mean of |e| and MRSE the mean of e². Every master's total is counted. A coupling is counted where its label is at least 1% of the master's total and the truncation table does not list it as a miss. A cell with no master or coupling in it is left empty.

Over all 345 masters, MAPE of the totals is 8.00% and MRSE 1.942e-02. Over 2915 couplings, MAPE is 25.58% and MRSE 1.468e-01.

### By size class

| size class | masters | MAPE (%) | MRSE | couplings | MAPE (%) | MRSE |
|---|---:|---:|---:|---:|---:|---:|
| small | 209 | 9.43 | 2.680e-02 | 1815 | 25.96 | 1.557e-01 |
| medium | 98 | 6.22 | 9.023e-03 | 655 | 28.28 | 1.676e-01 |
| large | 38 | 4.71 | 5.677e-03 | 445 | 20.01 | 8.001e-02 |

### By main layer of the master

| main layer | masters | MAPE (%) | MRSE | couplings | MAPE (%) | MRSE |
|---|---:|---:|---:|---:|---:|---:|
| li1 | 68 | 8.25 | 1.741e-02 | 269 | 55.52 | 5.984e-01 |
| met1 | 130 | 6.31 | 1.708e-02 | 1622 | 18.66 | 7.828e-02 |
| met2 | 105 | 6.91 | 1.851e-02 | 888 | 26.05 | 1.183e-01 |
| met3 | 28 | 14.04 | 2.767e-02 | 91 | 43.98 | 2.370e-01 |
| met4 | 14 | 18.55 | 4.131e-02 | 45 | 49.24 | 2.985e-01 |

### By region

| region | masters | MAPE (%) | MRSE | couplings | MAPE (%) | MRSE |
|---|---:|---:|---:|---:|---:|---:|
| array | 152 | 2.61 | 1.101e-03 | 2018 | 15.14 | 4.226e-02 |
| column | 48 | 21.71 | 7.923e-02 | 253 | 58.95 | 4.369e-01 |
| control | 62 | 12.25 | 2.583e-02 | 298 | 32.63 | 2.182e-01 |
| decoder | 83 | 6.77 | 1.361e-02 | 346 | 55.94 | 4.831e-01 |

### By the main layers of a coupling's two conductors

Each counted coupling once per master that it belongs to, by the main layer of the master and of the other conductor, lower layer first; the last column counts those that Magic drops (see Couplings Magic drops).

| layers | couplings | MAPE (%) | MRSE | Magic drops |
|---|---:|---:|---:|---:|
| li1 to li1 | 116 | 70.24 | 1.022e+00 | 3 |
| li1 to met1 | 750 | 17.34 | 8.432e-02 | 9 |
| li1 to met2 | 253 | 24.82 | 1.030e-01 | 5 |
| li1 to met3 | 86 | 47.93 | 2.687e-01 | 5 |
| li1 to met4 | 7 | 69.60 | 5.219e-01 | 2 |
| met1 to met1 | 290 | 14.05 | 5.367e-02 | 5 |
| met1 to met2 | 1019 | 23.12 | 8.227e-02 | 7 |
| met1 to met3 | 60 | 59.19 | 4.063e-01 | 5 |
| met1 to met4 | 14 | 76.42 | 5.847e-01 | 0 |
| met2 to met2 | 183 | 19.34 | 9.606e-02 | 11 |
| met2 to met3 | 62 | 51.97 | 3.718e-01 | 9 |
| met2 to met4 | 22 | 69.34 | 4.845e-01 | 0 |
| met3 to met3 | 22 | 33.43 | 1.634e-01 | 0 |
| met3 to met4 | 19 | 48.24 | 2.929e-01 | 0 |
| met4 to met4 | 12 | 26.78 | 7.917e-02 | 0 |

Histograms of e are in `histograms/`, with the totals in the upper panel and the counted couplings in the lower one: `histograms/layer_li1.png`, `histograms/layer_met1.png`, `histograms/layer_met2.png`, `histograms/layer_met3.png`, `histograms/layer_met4.png`, `histograms/size_small.png`, `histograms/size_medium.png`, `histograms/size_large.png`.

## Windows left out

The label step left out 9 windows, because the largest G/2 domain of each lay over its class's unknown limit or needed more memory than the study's budget. They have no label, so they are neither compared nor counted above. Unknowns given as at least a count are the quick lower bound that refused the domain.

| window | size class | region | reason | largest domain | G/2 unknowns | limit or need |
|---|---|---|---|---|---:|---:|
| t02_06_l1 | large | decoder | unknown limit | `t02_06_l1/vccd1_1` | at least 82028096 | limit 34000000 unknowns |
| t02_06_m3 | medium | decoder | unknown limit | `t02_06_m3/vccd1_1` | at least 32340915 | limit 28000000 unknowns |
| t03_00_l1 | large | column | unknown limit | `t03_00_l1/dout0_1_` | at least 57424902 | limit 34000000 unknowns |
| t03_00_m3 | medium | column | unknown limit | `t03_00_m3/br_out_0` | at least 35748782 | limit 28000000 unknowns |
| t03_00_m4 | medium | column | unknown limit | `t03_00_m4/br_out_1` | at least 33763553 | limit 28000000 unknowns |
| t07_00_l1 | large | column | unknown limit | `t07_00_l1/vccd1_2` | at least 68519169 | limit 34000000 unknowns |
| t07_00_m3 | medium | column | unknown limit | `t07_00_m3/br_out_19` | at least 39864527 | limit 28000000 unknowns |
| t07_00_m4 | medium | column | unknown limit | `t07_00_m4/br_out_21` | at least 34746775 | limit 28000000 unknowns |
| t07_01_l1 | large | control | unknown limit | `t07_01_l1/wl_1_0` | at least 49267948 | limit 34000000 unknowns |

## Couplings Magic drops

A counted coupling that Magic does not report at all has e = −100%. The MAPE tables above count such a coupling like any other; this table counts them apart, by size class and by the least distance in plan view between any shape of the master and any shape of the other conductor, on any layers (touching: they touch or overlap in plan view, such as a wire over a plate). The MAPE here is over the couplings that Magic reports, without those it drops.

| size class | distance | couplings | Magic drops | dropped (%) | Magic reports | MAPE of reported (%) |
|---|---|---:|---:|---:|---:|---:|
| small | touching | 1374 | 1 | 0.1 | 1373 | 19.34 |
| small | 0 to 0.2 µm | 197 | 1 | 0.5 | 196 | 18.42 |
| small | 0.2 to 0.5 µm | 103 | 8 | 7.8 | 95 | 52.88 |
| small | 0.5 to 1 µm | 86 | 21 | 24.4 | 65 | 47.66 |
| small | 1 to 2 µm | 24 | 6 | 25.0 | 18 | 106.63 |
| small | 2 to 5 µm | 31 | 16 | 51.6 | 15 | 108.07 |
| small | all distances | 1815 | 53 | 2.9 | 1762 | 23.74 |
| medium | touching | 475 | 0 | 0.0 | 475 | 24.59 |
| medium | 0 to 0.2 µm | 78 | 0 | 0.0 | 78 | 14.58 |
| medium | 0.2 to 0.5 µm | 45 | 2 | 4.4 | 43 | 30.58 |
| medium | 0.5 to 1 µm | 28 | 4 | 14.3 | 24 | 47.96 |
| medium | 1 to 2 µm | 19 | 1 | 5.3 | 18 | 80.30 |
| medium | 2 to 5 µm | 10 | 1 | 10.0 | 9 | 110.90 |
| medium | all distances | 655 | 8 | 1.2 | 647 | 27.40 |
| large | touching | 402 | 0 | 0.0 | 402 | 19.49 |
| large | 0 to 0.2 µm | 24 | 0 | 0.0 | 24 | 5.23 |
| large | 0.2 to 0.5 µm | 2 | 0 | 0.0 | 2 | 19.04 |
| large | 0.5 to 1 µm | 7 | 0 | 0.0 | 7 | 23.28 |
| large | 1 to 2 µm | 7 | 0 | 0.0 | 7 | 60.24 |
| large | 2 to 5 µm | 3 | 0 | 0.0 | 3 | 106.71 |
| large | all distances | 445 | 0 | 0.0 | 445 | 20.01 |

## Coefficient offsets

Magic's plate coefficients come from the foundry's PEX models, not from the solver's stack, so part of the error above is an offset of the coefficients and not of the geometry. The table gives Magic against the solver on straight strips of each layer pair, split into an area part per square micron and an edge part per micron of edge, from `tech/sky130A/plate_offsets.toml`. The solver's area part is the plate's closed form, so the area offset is the offset of Magic's area coefficient alone. The edge part depends on the domain: the first solver value is taken in the labels' open domain (cells growing to walls 40 µm beside the plates and above the highest metal), the second with the walls twice as far. The plate columns add both parts for a 20 µm square plate that fills a window, corners left out. A negative offset means that Magic reads low.

| upper plate | lower plate | area, Magic / solver (aF/µm²) | area offset (%) | edge, Magic / label / walls twice as far (aF/µm) | edge offset, label / twice as far (%) | plate, Magic / label (fF) | plate offset (%) |
|---|---|---:|---:|---:|---:|---:|---:|
| met1 | substrate | 25.780 / 26.013 | -0.90 | 40.57 / 63.36 / 64.74 | -36.0 / -37.3 | 13.558 / 15.473 | -12.38 |
| met2 | substrate | 17.500 / 18.432 | -5.06 | 37.76 / 58.01 / 59.48 | -34.9 / -36.5 | 10.021 / 12.013 | -16.58 |
| met3 | substrate | 12.370 / 13.292 | -6.94 | 40.99 / 55.23 / 56.91 | -25.8 / -28.0 | 8.227 / 9.735 | -15.49 |
| met4 | substrate | 8.420 / 9.153 | -8.01 | 36.68 / 49.29 / 51.15 | -25.6 / -28.3 | 6.302 / 7.604 | -17.12 |
| met5 | substrate | 6.320 / 6.786 | -6.86 | 38.85 / 45.44 / 47.54 | -14.5 / -18.3 | 5.636 / 6.350 | -11.24 |
| met2 | met1 | 133.858 / 147.604 | -9.31 | 61.81 / 69.11 / 68.88 | -10.6 / -10.3 | 58.488 / 64.557 | -9.40 |
| met3 | met2 | 86.188 / 88.551 | -2.67 | 61.37 / 63.57 / 63.34 | -3.5 / -3.1 | 39.385 / 40.502 | -2.76 |
| met4 | met3 | 84.029 / 93.084 | -9.73 | 61.74 / 65.71 / 65.41 | -6.0 / -5.6 | 38.550 / 42.489 | -9.27 |
| met5 | met4 | 68.328 / 70.132 | -2.57 | 70.21 / 66.11 / 65.78 | +6.2 / +6.7 | 32.948 / 33.342 | -1.18 |

## Worst masters

The 10 masters with the largest |e| of the total, of 345 compared, with equal errors in order of window and conductor:

| window | conductor | net | main layer | Magic (fF) | label (fF) | e (%) |
|---|---|---|---|---:|---:|---:|
| t03_00_s3 | s_en0_2 | top/$331 | met2 | 0.0474 | 0.1003 | -52.70 |
| t07_00_s4 | s_en0_2 | top/$331 | met2 | 0.0474 | 0.1003 | -52.70 |
| t07_00_s3 | s_en0_2 | top/$331 | met2 | 0.0474 | 0.1003 | -52.68 |
| t03_00_s4 | s_en0_2 | top/$331 | met2 | 0.0477 | 0.0999 | -52.29 |
| t03_00_s2 | s_en0_2 | top/$331 | met2 | 0.0473 | 0.0981 | -51.72 |
| t03_00_s1 | s_en0_1 | top/$331 | met1 | 0.0502 | 0.1027 | -51.08 |
| t07_00_s2 | s_en0_1 | top/$331 | met1 | 0.0502 | 0.1027 | -51.08 |
| t07_00_s1 | s_en0_1 | top/$331 | met1 | 0.0502 | 0.1026 | -51.05 |
| t03_00_s2 | s_en0_1 | top/$331 | met1 | 0.0502 | 0.1025 | -51.02 |
| t07_00_s4 | sel_1_1 | bank/$375/@32 | met1 | 0.0520 | 0.0991 | -47.55 |

## Error bar of the labels

Each label carries an error budget per size class, the sum of the worst cases of the extrapolation, the far spacing, the truncation, the snapping and the walls that were measured for the class (`tech/sky130A/label_budget.toml`). The truncation columns give the largest change of a total and of a coupling of at least 1% between a sub-domain and a wider domain, as measured in `tech/sky130A/truncation.toml`, the misses included; a coupling that misses its quarter of the limits is left out of the counts, so the budget carries the largest change of those that hold. The walls columns give the largest change when the open domain's walls move twice as far, as measured in `tech/sky130A/walls.toml`, marked where it misses a quarter of the label-accuracy limits. Both are already part of the budget. A class whose windows are solved whole has no truncation. Where Magic's MAPE lies well above the budget, the error is Magic's. Within the budget, Magic cannot be told from the label.

| size class | masters | Magic MAPE (%) | label budget (%) | truncation (%) | walls (%) | couplings | Magic MAPE (%) | label budget (%) | truncation (%) | walls (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| small | 209 | 9.43 | 0.406 | whole window | 0.001 | 1815 | 25.96 | 1.194 | whole window | 0.034 |
| medium | 98 | 6.22 | 0.513 | 0.048 | 0.013 | 655 | 28.28 | 1.935 | 14.313 | 0.200 |
| large | 38 | 4.71 | 0.534 | 0.121 | 0.011 | 445 | 20.01 | 1.528 | 10.915 | 0.125 |

## Context

The CapBench paper (CapBench: A Multi-PDK Dataset for Machine-Learning-Based Post-Layout Capacitance Extraction, section 3.4) checked its RWCap labels against a commercial finite-element field solver on 2,295 small windows of routed standard-cell designs. RWCap's mean error was below 1% on totals and about 2% on couplings in each of its three kits, and 0.41% on totals and 1.71% on couplings on its 423 Sky130HD windows. OpenRCX with the default rule decks of OpenROAD showed mean relative errors of the totals close to 20% on the Sky130HD nets of the same small windows. Those figures come from other layouts, tools and references, so take them as a scale for Magic's error and not as a limit.

## Run

- Study: `default`, seed 20261220, from `studies/default.toml`.
- Tools: Magic 8.3.629 (from each window's Magic table); KLayout 0.30.12 (from windows.json, written by plan); PETSc 3.22.5 with hypre 2.32.0 (from the records of the labels' solves); labels of LABEL_VERSION 3.
- Wall time: 6026 s over 2 sessions of the study command (plan 0 s, cut 9 s, extract 6 s, label 6006 s, compare 5 s; neither the compare step that wrote this report nor a step that was stopped is counted).
- Memory: the largest peak of one window's label was 19554 MiB (`t03_08_l1`, 3 ranks, the sum of its ranks' and its worker's resident peaks); the largest sum of the peaks of windows labelled at once was 20382 MiB (`t03_00_s2`, `t07_04_l1`).

Run `default` of study `default` compared 345 masters in 93 windows of the size classes small, medium, large, and left out 9 windows that the label step could not hold. The project was at commit `3396d76722b9b2df6d3751227c6b9a6715a67cb3`.

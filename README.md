# farad-window

farad-window tells you how far Magic's capacitance extraction can be trusted on the sky130 SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8`, and what its error means for timing. The full kit cuts windows from the macro's GDS, extracts them with Magic, labels them with its own field solver, reduces the long nets (word lines, bit lines, sense-amplifier outputs) to Elmore and pi models, and times them in OpenSTA against ngspice. Two parts are built so far. At the timing end you get the macro's word-line driver and its two stages, as transistor netlists extracted from the macro's layout and matched with its schematic, and as NLDM Liberty and Verilog characterised in ngspice at three corners, and the bit cell as `bitcell_load`, a load cell whose pins carry only its devices' charge (see Bit-cell load), with the method checked against the kit's own tables on two of its standard cells (see Kit calibration). At the extraction end you get the first steps of the study: windows planned over the macro, cut from its GDS with KLayout, extracted with Magic, labelled by the kit's field solver and compared with Magic, and the default study's answer over the macro's four regions (see Magic on the macro). Between the two, the long nets of the study come out of the macro as resistor networks from Magic's `extresist` carrying the capacitance of Magic's capacitance-only run (see Long nets), and the word and bit lines are reduced to Elmore and pi models per corner and written as SPEF that OpenSTA reads (see Reduced models and SPEF). Each label is extrapolated from two nested grids and held to references within 0.5% (see Label accuracy). Medium and large windows are labelled master by master on sub-domains, and each size class carries an error budget that `compare` prints beside Magic's error (see Medium and large windows). Everything else stands on `signoff/pending`.

## What you need

| tool | used for | seen here |
|---|---|---|
| ngspice | characterisation, and sign-off's fresh runs | ngspice-45 |
| Yosys | the mapping test, and sign-off's Liberty read | 0.69 |
| OpenSTA (`sta`) | sign-off's Liberty read, and the SPEF read | 3.1.0 |
| KLayout (Python module `klayout`) | cell areas, the macro's connectivity, the window cut and the nets' band copies | 0.30 |
| Magic | window extraction, the drivers' netlists from their layout, and the long nets' RC networks | 8.3.629 |
| netgen | the drivers' extracted netlists against their schematic | 1.5.321 |
| PETSc with hypre, through petsc4py | the field solver's conjugate gradients and BoomerAMG | PETSc 3.22.5, hypre 2.32.0, petsc4py 3.22.4 (Debian 13) |
| Open MPI (`mpirun`), through mpi4py | the field solver's ranks | 5.0.7, mpi4py 4.0.3 (Debian 13) |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off | 1.6c |

The kit must lie under `$PDK_ROOT` (`sky130A` and `sky130_fd_bd_sram`). Python packages come from PyPI into `.venv`: NumPy and SciPy (the solver's assembly), spicelib (raw files), klayout, matplotlib and pytest. Every package that the project asked for was served. PETSc, hypre and Open MPI come from Debian, because their Python bindings must be built against the same libraries, and the set-up links Debian's `petsc4py` and `mpi4py` into `.venv`.

## Two commands

```
./build.sh      # set-up, netlists, characterisation of every cell at tt, ss and ff, then the default study
./test.sh       # set-up and the project tests
```

`./build.sh` builds the cells in about 4 minutes on 2 cores (CI's build stage), then runs the default study, `farad-window study studies/default.toml`, whose report lands in `build/runs/default/report.md`. The study took 1 hour 40 minutes on this 8-core, 23 GB machine from a clean run folder (run of 2026-12-21, see Magic on the macro). If you stop it, run `./build.sh` again and the study goes on where it stopped. `./build.sh --cells` builds the cells only, as CI does.

Both create `.venv` with Debian's Python and install the kit into it, and install the Debian packages `python3-venv`, `patch`, `git`, `python3-petsc4py`, `python3-mpi4py` and `openmpi-bin` where they are missing (without their recommended packages). The set-up stops, naming the packages, when `.venv` still cannot import `petsc4py` and `mpi4py` or `mpirun` is not on the path. Run them from anywhere; they work in the checkout. Then judge the build with `signoff run signoff/sram.toml`. CI (`.ci/run`) runs the tests, plans, cuts, extracts, labels and compares the CI windows, extracts the CI nets, makes a fresh build of the cells, reduces the CI nets and writes and reads their SPEF, runs the sign-off, builds and signs off the kit calibration (see Kit calibration) and prints `signoff/pending`.

You can run the steps alone with the front end, which is installed in `.venv/bin/farad-window`:

| command | writes |
|---|---|
| `farad-window netlists [--cell NAME]` | `build/netlists/CELL.sp`, one subcircuit per cell, and `build/netlists/bitcell_load_whole.sp` |
| `farad-window characterise [--cell NAME] [--corner tt]` | `build/lib/sram_drivers_CORNER.lib`, `build/verilog/CELL.v`, run folders in `build/char/`, and `build/char/CORNER/bitcell_load/pins.json` |
| `farad-window characterise --set kit_calibration` | `build/lib/kit_calibration_CORNER.lib` from the kit cells in `build/extracted/CELL.spice` (see Kit calibration) |
| `farad-window plan STUDY [--run RUN]` | `RUN/windows.json`, the tiles and windows of a study (`RUN` defaults to `build/runs/STUDY`), and `RUN/nets.json`, its long nets |
| `farad-window cut RUN` | `RUN/win/ID.gds` and `RUN/win/ID.json` for each window, and `RUN/macro.l2n`, the macro's connectivity |
| `farad-window extract RUN [--jobs N]` | `RUN/magic/ID.spice`, `ID.csv` and `ID.json` for each window, and a table of the windows |
| `farad-window label RUN [--jobs N] [--window ID] [--hostfile FILE --ranks N]` | `RUN/label/ID.npz` for each window, or for one: the masters' extrapolated columns of the Maxwell matrix, their columns on G/2 and the step between the levels (see Ranks and cores) |
| `farad-window compare RUN [--size CLASS]` | `RUN/compare.csv`, `RUN/compare_summary.csv`, `RUN/report.md` and `RUN/histograms/*.png`: Magic against the labels, with MAPE and MRSE, the plate offsets and each class's label error budget |
| `farad-window nets RUN [--jobs N]` | `RUN/nets/NET.spice` and `NET.json` for each long net of the study, and `RUN/nets/summary.txt` (see Long nets) |
| `farad-window reduce RUN [--lib DIR]` | `RUN/reduce/CORNER.json`: moments, pi model, Elmore and D2M of each net at each corner (see Reduced models and SPEF) |
| `farad-window spef RUN [--lib DIR]` | `RUN/spef/full.spef`, `reduced_CORNER.spef` and `long_nets.v`, each checked and read in OpenSTA |
| `farad-window study STUDY [--run RUN] [--jobs N]` | everything from `plan` to `compare`, then `nets` when the study names nets, in one run folder (see Study command) |

Give `--kit` to use a kit folder other than `$PDK` (default `sky130A`). Run the commands from the checkout, which holds the deck templates in `decks/` and the Magic scripts in `magic/`.

## Magic on the macro

The default study tells you how far Magic's capacitance can be trusted on the macro. Its run of 2026-12-21 on this machine (`studies/default.toml`, seed 20261220, Magic 8.3.629, labels of `LABEL_VERSION` 3 from PETSc 3.22.5 and hypre 2.32.0) labelled 345 masters in 93 windows of all four regions, 209 small, 98 medium and 38 large, and compared Magic with each label. Its report, with the histograms, the windows left out and the worst rows of `compare.csv`, is in `reports/default/` (written by `scripts/publish_report.py` from the run folder; the report names the commit that compared it). The tables below are that report's, with each class's label budget beside them (see Error budget). Where a group spans several classes, the budget is the largest of theirs.

The error is e = (C_Magic − C_label) / C_label, so a negative e means that Magic reads low. MAPE is the mean of |e| and MRSE the mean of e². Every master's total is counted, and a coupling where its label is at least 1% of the master's total, unless the truncation table lists it as a miss. The label budget is the label's own error bar. Wherever Magic's MAPE lies far above it, as it does in every row here, the error is Magic's.

By size class:

| size class | masters | MAPE (%) | MRSE | label budget (%) | couplings | MAPE (%) | MRSE | label budget (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| small | 209 | 9.43 | 2.680e-02 | 0.406 | 1815 | 25.96 | 1.557e-01 | 1.194 |
| medium | 98 | 6.22 | 9.023e-03 | 0.513 | 655 | 28.28 | 1.676e-01 | 1.935 |
| large | 38 | 4.71 | 5.677e-03 | 0.534 | 445 | 20.01 | 8.001e-02 | 1.528 |
| all classes | 345 | 8.00 | 1.942e-02 | 0.534 | 2915 | 25.58 | 1.468e-01 | 1.935 |

By the main layer of the master:

| main layer | masters | MAPE (%) | MRSE | label budget (%) | couplings | MAPE (%) | MRSE | label budget (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| li1 | 68 | 8.25 | 1.741e-02 | 0.534 | 269 | 55.52 | 5.984e-01 | 1.935 |
| met1 | 130 | 6.31 | 1.708e-02 | 0.534 | 1622 | 18.66 | 7.828e-02 | 1.935 |
| met2 | 105 | 6.91 | 1.851e-02 | 0.534 | 888 | 26.05 | 1.183e-01 | 1.935 |
| met3 | 28 | 14.04 | 2.767e-02 | 0.534 | 91 | 43.98 | 2.370e-01 | 1.935 |
| met4 | 14 | 18.55 | 4.131e-02 | 0.513 | 45 | 49.24 | 2.985e-01 | 1.935 |

By region:

| region | masters | MAPE (%) | MRSE | label budget (%) | couplings | MAPE (%) | MRSE | label budget (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| array | 152 | 2.61 | 1.101e-03 | 0.534 | 2018 | 15.14 | 4.226e-02 | 1.935 |
| decoder | 83 | 6.77 | 1.361e-02 | 0.534 | 346 | 55.94 | 4.831e-01 | 1.935 |
| column | 48 | 21.71 | 7.923e-02 | 0.513 | 253 | 58.95 | 4.369e-01 | 1.935 |
| control | 62 | 12.25 | 2.583e-02 | 0.534 | 298 | 32.63 | 2.182e-01 | 1.935 |

What this means on this macro:

- **Totals in the bit-cell array: Magic can be trusted to a few percent.** Over 152 array masters, MAPE is 2.61% and the mean e −0.3%. 89% of them lie within 5% and 99% within 10%. That is five times the label budget, so the error is Magic's, but it is small.
- **Totals in the decoder: to about 10%.** MAPE 6.77%, 59% of 83 masters within 5% and 82% within 10%.
- **Totals in the column periphery: not to be trusted.** MAPE 21.71% over 48 masters, and Magic reads low there by 21.7% on average. Only 10% lie within 5%. The sense-enable wires (`s_en0`) read 51 to 53% low in every small column window. In the control region MAPE is 12.25% (mean e −6.1%).
- **Masters on met3 and met4 miss by 14 to 19%** (MAPE of the totals), against 6 to 8% on li1, met1 and met2.
- **Couplings: no region is within 10% on average.** MAPE is 15.14% in the array, where half of them lie within 10%, and 33 to 59% in the periphery. Magic reads couplings low (mean e −16.7% over 2915), more so between two layers (−23.0% over 2292) than on one layer (+6.4% over 623).
- **Couplings of li1 to li1 and couplings to met3 or met4 miss by a quarter to three quarters.** li1 to li1 has a MAPE of 70.24% (116 couplings). Every pair of layers that holds met3 or met4 lies between 26.78% (met4 to met4) and 76.42% (met1 to met4), 304 couplings in all, while the other pairs of li1, met1 and met2 lie between 14.05% (met1 to met1) and 24.82% (li1 to met2). See the report's table by the main layers of a coupling's two conductors.
- **Magic drops couplings that are far apart.** It reports none for 61 of the 2915 counted couplings (2.1%, e = −100%): 53 of 1815 in small windows, 8 of 655 in medium ones and none of 445 in large ones, 38 of the 61 in the column periphery. Of the couplings whose conductors touch or overlap in plan view it drops 1 in 2251, of those 0.5 to 1 µm apart 25 of 121, and of those 2 to 5 µm apart 17 of 44. The largest coupling that it drops is 2.0% of its master's total. The MAPE of the couplings that Magic does report is 23.74%, 27.40% and 20.01% in the three classes.

Nine windows were left out, because their largest domain lay over its class's unknown limit: 4 large (column 2, decoder 1, control 1) and 5 medium (column 4, decoder 1), so the column periphery, where Magic misses most, is the least sampled region in the medium and large classes (`farad-window:label:limits` on the pending list). The medium and large budgets rest on truncation measured on array masters and on a few periphery masters (`farad-window:label:medium` and `farad-window:label:large`), so take the periphery's medium and large rows with that in mind. A test (`tests/test_headline.py`) fails when a value in the tables above differs from `reports/default/report.md`.

## Study command

`farad-window study STUDY` runs `plan`, `cut`, `extract`, `label` and `compare` on one run folder, and then `nets` when the study file has a `[nets]` table, `build/runs/STUDY` unless you give `--run`. Every step keeps one result per window and skips a window whose result was made from the same inputs, so when a study has been stopped, you run the same command again and it goes on where it stopped. After each step the command adds the step's wall time to its session in `RUN/study.json`, so the report gives the time of a run that was stopped and started again (a step that was stopped in the middle is not counted). `plan` runs every time and writes the same `windows.json` for the same study file and macro. `--jobs N` caps the Magic processes and the label workers at once (default: the cores). The study prints its progress as it goes:

| line | printed when |
|---|---|
| `study: [4/5] label RUN` | a step starts |
| `label: ID counted, largest domain D holds N unknowns on G/2 and needs X GB` | a window's need is known |
| `label: ID started, R ranks on cores C, domain D needs X GB, K running with Y GB of B GB` | a window is given a worker and its cores |
| `label: [k/n] ID done, ..., T s on R ranks, peak P MiB` | a window's label is written |
| `label: [k/n] ID done before, skipped` (`cut` and `extract`: `skipped, finished`) | a window was finished before from the same inputs |
| `label: ID left out, domain D holds N unknowns on G/2, over the limit of L` | a window is left out (`over_limit = "leave out"`) |
| `study: [4/5] label done in T s` | a step ends |

The label workers share a memory budget, the study's `memory` key, in bytes. Before it solves anything, `label` counts the G/2 unknowns of each window's largest domain. In a small window that is the whole window, or each master alone on it where the shared grid is over the unknown limit. In a medium or large window it is the largest master's sub-domain. On one rank a window needs 0.6 GB plus 560 bytes per unknown of that domain, and on more ranks 0.6 GB, 0.15 GB for each rank after the first and 710 bytes per unknown. Each rank holds the libraries, its ghost planes and the potentials of the coarser level, and hypre's hierarchy is larger in parallel, so the same domain takes more memory on more ranks. The estimate lies at or above every peak measured with the PETSc engine on 2026-12-21 (`scripts/cost.py` and the CI windows):

| domain | G/2 unknowns | ranks | peak (MiB) | bytes per unknown | estimate (GB) |
|---|---|---|---|---|---|
| `t04_00_s1` | 2 528 762 | 1 / 2 / 8 | 1501 / 1941 / 2496 | 623 / 805 / 1035 | 2.02 / 2.55 / 3.45 |
| `t06_05_s1` | 12 195 591 | 1 / 4 / 8 | 6892 / 8642 / 9079 | 593 / 743 / 781 | 7.43 / 9.71 / 10.31 |
| `t04_07_s4` | 11 942 182 | 1 / 3 / 8 | 6739 / 8345 / 8868 | 592 / 733 / 779 | 7.29 / 9.38 / 10.13 |
| `t07_08_m1/wl_1_99_1` | 14 896 913 | 1 / 8 | 8188 / 10600 | 576 / 746 | 8.94 / 12.23 |
| `t07_08_l1/bl_1_41` | 26 443 761 | 1 / 8 | 14215 / 18134 | 564 / 719 | 15.41 / 20.42 |

A peak is the sum over the ranks of each rank's `ru_maxrss` and, in the label step, the worker's own. The peaks are MiB (`ru_maxrss` over 1024). The windows start largest first, and smaller ones fill the room beside those running, so the needs of the windows running never add up to more than the budget. A window is also given its share of the cores (see Ranks and cores), and it starts only when that many cores are free. A window whose need on one rank is over the budget, or whose domain is over its unknown limit, is refused before any window starts. The step then stops and names every refused window with its domain and, for the budget, both byte counts, so you can raise `memory` or leave the window out.

If you set `over_limit = "leave out"` in the study file, `label` labels the other windows instead of stopping. For each refused window it writes `RUN/label/ID.left_out.json` in place of the label and prints a line. The record holds the reason (`unknown limit` or `memory budget`), the domain, its G/2 unknowns, the limit or the budget and the need in bytes, and the digest of the window's label inputs. Where the quick lower bound of the count refused the domain, the unknowns are that bound and `at_least` is true. When you run the study again with a higher limit or budget, a window that now fits is labelled and its record removed. `compare` leaves the window out of its rows and counts and lists it in the report (see Compare).

Without `memory` the budget is 85% of the machine's physical memory, about 21.5 GB on the 8-core machine of these runs. That leaves room for the main process and the system, and it holds the 19.6 GB that a domain at the default study's large limit of 34 M unknowns needs on one rank. A fixed number of bytes would suit one machine only. The budget does not enter a label's inputs, so a study resumed with another budget keeps its finished windows.

## Windows

The study measures Magic on square windows cut from the macro. The usable area is the macro's bounding box less 10% on each side, which is 383.824 by 318 µm from (47.978, 39.75) µm. It is tiled with 30 µm tiles that start at the first 5 nm grid point inside it, (47.98, 39.75) µm, which gives 12 by 10 tiles. Magic moves any shape that lies off the 5 nm grid, so a window that started at 47.978 µm would be extracted with other shapes than the solver sees. Each tile takes the region whose cell holds its centre:

| region | cells of the macro | tiles |
|---|---|---|
| `array` | `bitcell_array` | 56 |
| `decoder` | `port_address`, `port_address_0` (word-line drivers and decoders) | 34 |
| `column` | `port_data`, `port_data_0` (precharge, column mux, sense amplifiers, write drivers) | 7 |
| `control` | everything else (control logic, data flip-flops, routing, the array's dummy rows) | 23 |

Inside a tile the windows touch without overlapping:

| size class | side (µm) | stack | slots and their origins in the tile (µm) |
|---|---|---|---|
| `large` | 20.0 | li1 to met5 | 1 (0, 0) |
| `medium` | 10.0 | li1 to met5 | 1 (20, 0), 2 (20, 10), 3 (0, 20), 4 (10, 20) |
| `small` | 4.5 | li1 to met4 | 1 (20, 20), 2 (24.5, 20), 3 (20, 24.5), 4 (24.5, 24.5) |

A window is named after its tile and slot, so `t06_05_s1` is the first small window of the tile in column 6 and row 5.

### Study files

A study file in `studies/` chooses the windows. You can list windows one by one, draw tiles per region with a seed, or both. The draw passes over the 6 tiles that hold no conductor at all, and takes every window of the drawn tiles, region by region in turn, until the count limit of its size class is reached, so a limit never leaves a region out. A window can still hold no conductor where its tile is partly empty. `extract` then records it with no rows and does not run Magic, which refuses an empty cell.

| key | meaning |
|---|---|
| `name` | the study's name (default: the file's name) |
| `seed` | the seed of the tile draw, an integer |
| `[tiles]` | tiles to draw per region, such as `array = 4` |
| `[limits]` | windows at most per size class, such as `small = 40` |
| `[[window]]` | one window: `tile = [6, 5]`, `size = "small"`, `slot = 1`, and where you want them fixed its masters, `masters = ["wl_0_64", "bl_1_35"]` |
| `[masters]` | masters per window of a size class, such as `small = 4` (default 4) |
| `unknowns` | the most unknowns that the finer grid G/2 of one solver domain may have (default 15 000 000), one for every class or a table by size class such as `[unknowns]` with `large = 28000000` |
| `spacing` | the largest cell `h` of G near the masters in µm (default 0.07) |
| `memory` | the bytes that the label workers may hold at once, an integer such as `memory = 21_000_000_000` (default: 85% of the machine's memory, see Study command) |
| `ranks` | the most MPI ranks that one window's domains may take, such as `ranks = 4` (default: every core, see Ranks and cores) |
| `over_limit` | what `label` does with a window over its unknown limit or the memory budget: `"stop"` (default) stops the step, `"leave out"` labels the others and records the window as left out (see Study command) |

An unknown key, region or size class, a missing seed, a `memory` or `ranks` that is not an integer of at least 1, an `over_limit` other than `"stop"` and `"leave out"`, a master list that is empty or names a conductor twice, or more tiles than a region has stops `plan` with the file and the key. `studies/ci.toml` fixes the CI sample: two small windows inside the bit-cell array, each with a word line and a bit line as masters, and one over a sense amplifier with four masters.

### Cut

`cut` reads the macro once and extracts its connectivity hierarchically with KLayout (li1 to met5 through their cuts, with the `/5` labels attached). That takes about 9 s and is kept in `RUN/macro.l2n`. Each window is then clipped from the unflattened macro with region operations, one layer at a time.

The clip can leave slivers, which are strips that break a layer's minimum width. A sliver is removed when it lies within one minimum width of the window edge, is narrower than the minimum width after the clip (a width of the minimum less 1 dbu fails), and was not narrow before it. Inside `areaid.ce` (81/2) li1 takes the core width. Narrow strips are cut away between facing parallel edges, which keeps every new corner on the 5 nm grid and every edge at 0, 45 or 90 degrees, the only shapes that Magic reads exactly. A piece that the clip leaves narrow everywhere by true distance, such as the corner that a window edge cuts from a 45° wire, is removed whole. The acute corner where a wider 45° wire meets the window edge stays, although its tip is narrower than the minimum. Each label is placed on a grid point. Nothing else is removed, and the manifest records the removed area per layer.

| layer | minimum width (µm) | in `areaid.ce` (µm) | cut | kept when |
|---|---|---|---|---|
| li1 | 0.17 | 0.14 | mcon | wholly inside the window and landed on li1 and met1 |
| met1 | 0.14 | | via | likewise on met1 and met2 |
| met2 | 0.14 | | via2 | likewise on met2 and met3 |
| met3 | 0.30 | | via3 | likewise on met3 and met4 |
| met4 | 0.30 | | via4 | likewise on met4 and met5 |
| met5 | 1.60 | | | |

The conductors are the connected pieces of the clipped stack. Each takes the name of its macro net. Where the net carries no label at the level where it is whole, the shallowest label on it inside a subcircuit is taken, and of several at that depth the longest, so a word line of the bank is called `wl_0_62` after the bit-cell array's label rather than `wl_62` after one port's driver. A net with no label anywhere is called `n` and its index, with the leaf instance's index where it lies inside one (`n6_6708` is node 6 of one bit cell). A net that falls into several pieces gives `NAME_1`, `NAME_2` and so on, in order of each piece's lowest layer, then the bottom and then the left edge of its bounding box. Two nets that would share a name get `_n` and their index added. `/`, `[` and `]` become `_`. Each conductor is labelled once, inside it, on the `/5` datatype of its lowest layer, so Magic names it the same way.

`win/ID.gds` is a flat GDS in window coordinates, with the window at (0, 0) and written without time stamps. `win/ID.json` holds the window, the removed area per layer, the cuts kept and dropped per cut layer, and for each conductor its name, macro net (`bank/$1969/@32` is net 1969 of the bank in the bank's instance 32), where its name came from, layers, main layer (the one with the largest area), bounding box, area per layer and its shapes as trapezoids in µm.

### Extract

`extract` runs Magic on each window alone, in its own folder `RUN/magic/work/ID/`, with the kit's `sky130A.magicrc`: `gds read`, `load`, `extract all` with coupling and without resistance, then `ext2spice` in ngspice format with `cthresh 0` and `hierarchy off`. Magic's substrate node is `VSUBS`, which is ground. `magic/ID.csv` gives for each conductor its total, its capacitance to `VSUBS` and each coupling in fF, and its header gives Magic's version, the extract style and the input digest. The totals come through `farad_window.extraction.capmatrix`, so a total is the ground capacitance plus the sum of the couplings.

The step stops, naming the window and Magic's log with its last lines, when Magic exits non-zero, prints an error, snaps the window to its grid or writes no netlist, when a netlist line does not parse, and when Magic's nodes differ from the cut's conductors. A conductor that Magic does not report, or a node that is no conductor, means that Magic joined or split pieces differently from the cut. No window is ever given a zero.

### Resume

`cut` and `extract` keep one result per window and skip a window whose result was made from the same inputs, so you can stop a run and start it again. `cut` hashes the macro GDS and the window, and `extract` hashes the window's GDS, the kit's `sky130A.magicrc` and `sky130A.tech`, Magic's version and the script. Results are written under a temporary name and renamed, the table last, so a stopped run leaves nothing that looks finished.

### CI windows

These figures come from the windows stage of `.ci/run` on a clean clone, pinned to 2 cores:

| window | region | origin (µm) | conductors | removed area, li1 / met1 / met2 / met3 (µm²) | cuts kept / dropped | Magic (s) |
|---|---|---|---|---|---|---|
| `t06_05_s1` | array | (247.98, 209.75) | 31 | 0.2846 / 0.0326 / 0.0225 / 0 | 46 / 62 | 0.70 |
| `t04_07_s4` | array | (192.48, 274.25) | 35 | 0.2693 / 0.0429 / 0.3717 / 0 | 44 / 88 | 1.29 |
| `t04_00_s1` | column | (187.98, 59.75) | 12 | 0.0736 / 0.0192 / 0.0182 / 0.6350 | 0 / 3 | 1.05 |

No met4 lies in these windows. The largest couplings in `t06_05_s1` are those of the port-1 word lines `wl_1_63` and `wl_1_64` to `vssd1_1`, 1.127 fF each.

`.ci/run` labels each CI window from G, with cells of at most 0.07 µm within 0.5 µm of the masters and 0.4 µm elsewhere, and from G/2, in open space with the walls 40 µm away. On the 2 cores each window's memory gives it one rank, so two windows run at a time, each bound to its own core (CI run of commit 1ce7c66 on a clean clone, pinned to 2 cores):

| window | masters | G/2 grid | G/2 unknowns | G unknowns | G/2 set-up (s) | each G/2 solve (s) | iterations on G / G/2 | largest asymmetry | label (s) | peak (MiB) |
|---|---|---|---|---|---|---|---|---|---|---|
| `t06_05_s1` | `bl_1_35`, `wl_0_64` | 339 x 391 x 119 | 13 955 877 | 1 722 868 | 39.3 | 39.2 to 42.5 | 26-28 / 19-22 | 3.4e-13 | 141.6 | 8014 |
| `t04_07_s4` | `br_1_17`, `wl_1_95` | 329 x 395 x 119 | 13 678 840 | 1 689 410 | 40.0 | 36.1 to 38.7 | 24-26 / 18-20 | 9.4e-11 | 133.0 | 7737 |
| `t04_00_s1` | `vssd1_1`, `bl_out_8`, `br_out_8`, `s_en0_1` | 139 x 213 x 107 | 3 074 204 | 386 838 | 6.0 | 6.7 to 7.7 | 21-23 / 18-19 | 6.7e-10 | 39.8 | 1873 |

Open space holds 14 to 22% more G/2 unknowns than the walls of the first releases (12 195 591, 11 942 182 and 2 528 762), and the label and compare stage took 176 s, against 129 and 151 s in the CI runs of f62c010 and 5dc524b and 830 s with pyamg in that of 846838c. On the array windows the G/2 set-up, with the assembly, takes about 2.9 µs per unknown and each G/2 solve about 2.9 µs per unknown, started from G's potential, and a window peaked at about 590 bytes per G/2 unknown. A second label run of the same run folder, pinned to the same 2 cores, gave labels equal bit for bit, as the CI runs of 5dc524b and f62c010 did before open space. The totals that `compare` found:

| window | master | main layer | Magic (fF) | label (fF) | G/2 (fF) | step from G to G/2 | e |
|---|---|---|---|---|---|---|---|
| `t06_05_s1` | `bl_1_35` | met1 | 1.9015 | 1.8744 | 1.9213 | −3.58% | +1.4% |
| `t06_05_s1` | `wl_0_64` | met2 | 1.3014 | 1.4259 | 1.4570 | −3.15% | −8.7% |
| `t04_07_s4` | `br_1_17` | met1 | 1.4974 | 1.5413 | 1.5834 | −3.88% | −2.8% |
| `t04_07_s4` | `wl_1_95` | met2 | 1.2949 | 1.4080 | 1.4376 | −3.03% | −8.0% |
| `t04_00_s1` | `vssd1_1` | li1 | 0.1562 | 0.1723 | 0.1765 | −3.47% | −9.3% |
| `t04_00_s1` | `bl_out_8` | met1 | 0.7799 | 0.8849 | 0.9024 | −2.86% | −11.9% |
| `t04_00_s1` | `br_out_8` | met1 | 0.7607 | 0.8395 | 0.8551 | −2.69% | −9.4% |
| `t04_00_s1` | `s_en0_1` | met1 | 0.0502 | 0.1026 | 0.1067 | −5.47% | −51.1% |

Over the 8 totals MAPE is 12.8% and MRSE 0.038, and over the 79 couplings of at least 1% MAPE is 38.3% and MRSE 0.238 (array 24.3% and 0.100, column 62.5% and 0.476). Between the walls of the first releases the same figures were 12.5% and 39.2% (array 24.7%, column 64.2%): open space raised the word lines' totals by 1.1 to 1.2%, and in `t04_00_s1` it lowered the counted couplings to the rails along the window's edge (`vssd1_2`, `vccd1_3`) by 16 to 32% and raised the ground parts by 8 to 31%, so Magic's total error grew a little and its coupling error shrank. These are Magic against labels within their budgets (0.41% on totals and 1.19% on couplings for the small class), on a sample of 8 masters. The coefficient offsets are beside them in the report. The step from G to G/2 is the label's own error estimate: the extrapolation adds 0.66 of it again beyond G/2.

Both array windows lose area to slivers, all of it within one minimum width of their edges. The design review asked that an interior array window lose none, so that test fails and stands on `signoff/pending` (`farad-window:review:R6`).

### Default study

`studies/default.toml` draws 6 array, 3 decoder, 2 column and 3 control tiles and keeps at most 14 large, 32 medium and 56 small windows. A run of `plan`, `cut` and `extract` on it (8-core machine, 6 Magic processes) gave:

| size class | windows | conductors | removed area (µm²) | Magic time (s) |
|---|---|---|---|---|
| large | 14 | 2209 | 13.862 | 12.2 |
| medium | 32 | 1197 | 14.137 | 23.7 |
| small | 56 | 1072 | 32.209 | 35.7 |

One small window (`t00_00_s4`) holds no conductor. Magic's nodes matched the cut's conductors in every other window, and no window took Magic longer than 1.02 s.

The study lets a medium sub-domain hold 28 M unknowns on G/2 and a large one 34 M, so that every master of its array windows fits in open space (see Medium and large windows). A large array master then needs up to 19.4 GB on one rank (33.5 M unknowns), so it runs alone, on up to 8 ranks where its memory on them fits (`bl_1_41`, 27.9 M unknowns in open space, takes all 8 cores at 21.48 GB by the estimate, just within the default budget; see Study command).

Its run of 2026-12-21 labelled 38 large, 98 medium and 209 small masters, past the 30, 30 and 100 that the study must reach, and left out 4 large and 5 medium periphery windows over their limits with a record each. The plan, cut and extract of that run took 14 s, the label step 6005 s (see Cost), and the results are in Magic on the macro.

## Labels

`farad-window label RUN` solves the masters of each window with the kit's own field solver and writes one `RUN/label/ID.npz` per window; `--size` limits it to some size classes. The solver works on the window in open space, with nothing outside the window, as Magic sees it: beyond the window's faces and above the top of its highest conductor layer the cells grow by a factor of 2 from `h_far` out to walls 40 µm away (see Open space). It solves the Laplace problem with a finite-volume scheme on a tensor grid. The outer faces are Neumann, the substrate plane z = 0 is ground, and every conductor is a fixed potential.

Each label comes from two nested grids, G and G/2, and is extrapolated beyond G/2. The field is singular at every right-angled conductor edge, so on one grid the capacitance converges slowly (the wire pair's total is still 0.9% high at 0.0175 µm), while the extrapolated pair from a 0.07 µm grid lies within 0.03% of the estimate from six nested levels.

### Stack

The stack is `tech/sky130A/stack.toml`. Conductor and cut heights are the `height` lines of Magic's `sky130A.tech`, which `tests/test_stack.py` compares with the file on the machine. The dielectric constants are those of capiche's sky130A metal stack.

| layer | bottom (µm) | thickness (µm) | dielectric |
|---|---|---|---|
| li1 | 0.9361 | 0.10 | PSG below (k 3.9), LINT 0.075 over and beside it (k 7.3) |
| met1 | 1.3761 | 0.36 | NILD2 below (k 4.05), NILD3 above (k 4.5), a 0.03 liner beside it (k 3.5) |
| met2 | 2.0061 | 0.36 | NILD4 above (k 4.2), a 0.03 liner beside it (k 3.5) |
| met3 | 2.7861 | 0.845 | NILD5 above (k 4.1) |
| met4 | 4.0211 | 0.845 | NILD6 above (k 4.0) |
| met5 | 5.3711 | 1.26 | TOPOX 0.09 (k 3.9), TOPNIT 0.54 (k 7.5), then k 3.0 |

Where li1 is absent, LINT lies 0.075 µm thick on the PSG. Around a shape, a conformal layer is the shape's box grown by the layer's width beside it and over its top, less the shape. The macro draws no met5, so the layers above NILD6 are kept planar, and only TOPOX wraps a met5 shape.

### Grid

Grid lines fall on every planar interface and every conductor height of the stack and on every edge of every shape in the domain, so no Manhattan edge moves. Between two such lines the gap is split into equal cells, at most `h` wide where the gap lies within 0.5 µm of a master along that axis and at most `h_far` elsewhere. Neighbouring cells may differ in size by any ratio, which the vertex-centred scheme allows, so a gap of 5 nm between two edges costs one narrow cell and no more. The end of a master's fine zone gets a line of its own unless a line already lies within 5 nm of it.

G/2 is G with every cell bisected along every axis, so it holds every line of G. A shape's nodes, its surface included, take its conductor's potential. A Manhattan shape lies on lines of both grids and is marked by its outline. A 45° edge lies on no line, so its staircase is taken from G on both levels: a node that G/2 adds belongs to the shape when every node of G at the corners of the G cell, face or edge that holds it belongs to it. Both levels then hold the same conductor region. Two conductors that touch, and a conductor that no node reaches, stop the step.

The conformal layers (LINT and the liners) get no grid lines. A cell that they fill in part takes the series mix of the two permittivities across the layer and the parallel mix along it. Each edge's coefficient adds up the permittivity of the up to four cells around it, each times its quarter of the face, over the edge's length.

### Open space

A Neumann wall is a mirror: a conductor near it sees its own image, which takes away part of its fringe field to the substrate and adds to its couplings along the wall. The first releases put the walls 2 µm beside the window and 2 µm above its highest metal. There the wire pair's total lay 3.0% low and its coupling 2.9% high against walls far away, and on `t04_00_s1` the couplings to the rails along the window's edge lay 15 to 32% high. So the domain is now open space. From each face of the window and from the top of its highest conductor layer, the cells grow geometrically, the first `h_far` wide and each one twice the one before, out to walls 40 µm away (`WALLS` and `RATIO` in `farad_window.extraction.label`). The last cell is cut at the wall. A master's fine zone that reaches past a face keeps its cells of `h` there, and the growth starts where the zone ends. Every planar interface of the stack above the window stays a line. G/2 bisects the growing cells like every other cell, so the pair stays nested. Within the window the grid is the same as before.

In a medium or large window, a master's sub-domain that reaches the window's face takes the same growing cells there, while a face that the margin cuts inside the window stays a wall, whose error is the truncation term. The 3-D crops keep the walls of the first releases (`CLOSED`), because their references were solved there and they measure the grid's error. The wire pair lies in open space (the `[walls]` table of its case), and so does its reference.

The walls term of a label is its change when the walls move from 20 to 40 µm, with the same ratio. `scripts/walls.py` measures it and writes `tech/sky130A/walls.toml`, by size class. The label step labels no window of a class that the table lacks, or that it measured with other walls, and the report marks a class whose term lies past a quarter of the label-accuracy limits. The figures are in the Error budget.

### Extrapolation

The label is the Richardson extrapolation of the two levels, C = C(G/2) + (C(G/2) − C(G)) / (2^p − 1), applied to every entry of a master's column of the Maxwell matrix, with the order p fixed at 4/3. That order is the one of the energy error at a right-angled edge. On the wire pair the observed order lies between 1.30 and 1.35 (see Label accuracy). Two levels cannot fit an order of their own, and the orders fitted on three levels of the 3-D crops range from 0.74 to 1.63 from one capacitance to the next. The step C(G/2) − C(G) is kept in the label file as the label's own error estimate.

An extrapolated ground capacitance or coupling that lies below zero by more than 10⁻⁶ of its master's total stops the step and names the window, the master, the capacitance and its values on both levels. That happens only when the G value exceeds the G/2 value 2.52-fold, which no run has shown.

### Solve

For each master the solver sets the master to 1 V and every other conductor and the substrate to 0 V, and solves with PETSc's conjugate gradients preconditioned by hypre's BoomerAMG to a relative residual of 1e-8 against the right-hand side, on G and on G/2, each level with its own AMG set-up shared by its masters. After each solve the true residual is computed again, and a solve that stops short of it is continued once from where it stopped. A solve that still misses, diverges or meets an indefinite preconditioner stops the step and names the domain, the level, the master, the iterations and PETSc's reason. Each conductor's charge is the flux through the edges that leave it, which gives the master's column of the Maxwell matrix. Totals, ground and couplings are read from it through `farad_window.extraction.capmatrix`, the same code that reads Magic's table. G is solved first, and each G/2 solve starts from G's potential interpolated onto its nodes, which saves about a fifth of the iterations.

BoomerAMG runs with HMIS coarsening, a strong threshold of 0.25, two levels of aggressive coarsening, extended+i interpolation and at most 4 entries a row of the interpolation (`AMG` in `farad_window.extraction.solver`). On the G/2 of `t04_00_s1` on one rank these settings took 5.1 s to set up and 8 to 10 s a solve in 21 to 23 iterations from zero. Without aggressive coarsening the set-up took 21.7 s and the hierarchy about 1,100 bytes an unknown, against about 600 (probes of 2026-12-21 on this machine, while three other labels ran).

The engine replaced pyamg, whose smoothed aggregation the first releases used. Both engines labelled the three CI windows from the same cut (pyamg on one core a window, PETSc on 4, 3 and 1 ranks), and `scripts/same_labels.py` compared every total and every coupling of at least 1% of its master's total:

| window | masters | ranks | worst total | couplings | worst coupling |
|---|---|---|---|---|---|
| `t06_05_s1` | `bl_1_35`, `wl_0_64` | 4 | 5.9e-10 (`wl_0_64`) | 28 | 2.7e-08 (`wl_0_64` to `br_0_34_2`) |
| `t04_07_s4` | `br_1_17`, `wl_1_95` | 3 | 3.7e-09 (`br_1_17`) | 22 | 3.4e-08 (`br_1_17` to `br_0_17`) |
| `t04_00_s1` | `vssd1_1`, `bl_out_8`, `br_out_8`, `s_en0_1` | 1 | 1.7e-09 (`vssd1_1`) | 29 | 2.1e-08 (`s_en0_1` to `vssd1_2`) |

Every value lies within 1e-7 relative, so the engine did not change the labels beyond the solver's own tolerance, and it did not bump `LABEL_VERSION` (the open domain that came after it did). A label file records its engine (`engine`), and a label without that key was made by pyamg.

In a small window all masters share one grid, whose fine zone is the union of theirs, as long as its G/2 fits the study's unknown limit (`unknowns`, 15 000 000 by default). Otherwise each master is solved alone on the window's domain with its own fine zone, and the step says so. In the bit-cell array the shape edges, more than the fine zones, set the size of the grid, so sharing saves most of the cost: the two CI masters of `t06_05_s1` needed 12.2 M unknowns on one G/2 together between the walls of the first releases, against 8.3 M (`bl_1_35`) and 9.8 M (`wl_0_64`) each alone (counted without solving). In a medium or large window each master is solved on its own sub-domain, its bounding box grown by the class's margin in x and y and clipped to the domain, with its far shapes snapped (see Medium and large windows). The label step labels a medium or large window only when `tech/sky130A/truncation.toml` holds the truncation error of its class for the run's `h`, `h_far`, margin, snap, walls and ratio.

The step counts the G/2 of every domain before it assembles anything and refuses one over the limit, naming the window, the master where the domain is one master's, and the count. A lower bound refuses a grid far over the limit before its node array is made. The counts are made in workers before any window is solved, and they set which windows run at once (see Study command). Each window runs in a worker of its own, so the peak memory in its label is its own.

### Ranks and cores

One domain's solve runs on one or more MPI ranks. Each rank marks, assembles and holds only its own block of rows, straight from the grid and the node owners of its planes, with one ghost plane on each side where the domain goes on. The rows are numbered in C order with the axis of the most grid planes first, so the blocks cut the domain across its longest axis into slabs of equal plane counts. The same code runs in-process on one rank, which the tests and scripts use, and under `mpirun -n R` on many, which the label step uses for every window.

The label step gives each window a share of the cores as well as of the memory. A window's share is its need over the budget times the cores, rounded up where the need is more than half the budget and down where it is less, and at least one core. Windows whose needs fit the budget together then also fit the cores together, and a window that holds most of the memory gets most of the cores, so the cores are not left idle behind it. The budget for this share is taken less the memory that the ranks after the first take, so that this memory also fits. The share depends only on the window and the machine, never on what else is running, so a window is solved on the same number of ranks in every run and its label repeats bit for bit. Labels made on different numbers of ranks differ by up to about 6e-8 relative (see Solve and the rank test below).

Each window gets its own list of cores, which no other running window holds, and its ranks are bound to them with `--map-by pe-list=...:ordered --bind-to core`. Open MPI binds every job from core 0 up and ignores `taskset`, so two jobs that were only given a count of cores would share the same ones. As root, `mpirun` also gets `--allow-run-as-root`, and on one machine `--mca btl self,sm`, without which every rank warns that TCP finds no pair of interfaces. `--jobs` still caps the windows at once, and the study's `ranks` key caps the ranks of one window. `mpirun` prints where it bound each rank, and those lines appear in the step's output. The ranks of a window work in `RUN/label/ID.ranks/`, which holds the task, the result and `mpirun.log`, and which is removed when the window is done.

A missing `mpirun`, a rank that ends during a solve (a crash, or the kernel's out-of-memory killer), or a solve that stops short stops the step with the window, the domain, the level, the master where a solve had begun, and the rank and its signal or exit status as `mpirun` reported them. The ranks' log is kept, and no label file is written.

`tests/test_ranks.py` labels the two crops and `t04_00_s1` in-process and on 2 and 3 ranks and holds every total and counted coupling to 1e-7 of the in-process label. The planted fault `ghost_plane_dropped` makes each rank leave out the planes beyond its block, and the labels on 2 ranks then miss by 0.5% on a total and 14% on a coupling of the array crop. The test's case of that crop is the fault's command in `signoff/sram.toml`. The tests also check that two windows labelled at once are bound to different cores (from `mpirun --report-bindings`), that the blocks cut a domain long in x along x and one long in y along y, and that a missing `mpirun` and a rank killed with SIGKILL stop the step without a label file.

### More than one machine

Windows are independent, so you can spread them over machines with your cluster's own scheduler, one `label` command a window:

```
farad-window label build/runs/default --window t07_08_l1
```

A domain that needs more memory than one machine has can run on the ranks of several. Give an MPI host file and the ranks of each domain, and `label` solves each domain of each window in turn on those ranks, placed by the host file and not bound by the kit:

```
farad-window label build/runs/default --window t07_08_l1 --hostfile hosts --ranks 16
```

With a host file the windows run one at a time, and the memory budget of the machine that runs `label` does not apply, so you must size the ranks to the memory of the machines yourself. Each rank must find the same checkout and `.venv` at the same path, and `mpirun` forwards `PYTHONPATH` and the thread settings. The host-file path was run on this machine only, with a file that names `localhost` with two slots (see Cost). No second machine was tried.

### Masters

Only some conductors of a window are solved, the masters. A study names them for a fixed window (`masters = ["wl_0_64", "bl_1_35"]` in its `[[window]]`), or gives their count per size class in `[masters]` (4 by default). A counted draw is made when `label` starts, from the cut's conductors with the study's seed and the window's name. Word lines (`wl_0_62`), bit lines (`bl_1_34`, `br_0_35`, and the column-mux outputs `bl_out_8`, `br_out_8` that feed a sense amplifier) and sense-amplifier outputs (`dout0_15_`) that cross the window from edge to edge come first, at most 8 of them. The rest of the count is drawn round the main layers in turn from li1 up. A named master that is no conductor of the window stops the step.

### Label files and resume

| key of `label/ID.npz` | holds |
|---|---|
| `names` | every conductor of the window |
| `masters` | the masters, in manifest order |
| `columns` | the extrapolated Maxwell matrix columns of the masters in farads, a row per conductor |
| `fine` | the same columns on G/2 |
| `step` | G/2 less G, the label's error estimate |
| `meta` | JSON: for each domain its name, masters, plan box, ranks, wall time, processor seconds of the worker and its ranks, the ranks' summed peak memory and, per level, the grid, unknowns, iterations and final residual of each solve, set-up and solve times, asymmetry and each rank's peak memory; for the window the largest asymmetry \|C_ij − C_ji\| / C_ii between masters of the label, the wall time with its start and end (seconds since 1970, UTC), the engine and the versions of PETSc and of the hypre library that the solves loaded, the ranks and cores, the peak memory (the worker's own plus the largest sum over a domain's ranks), the extrapolated substrate charge, `h_max` (the spacing `h`), `h_far`, margin, snap distance and pitch, the walls' distance and ratio, the shapes snapped in each domain, order and the input digest |

`label` skips a window whose file was made from the same manifest, stack, masters, spacings, margin, snap, walls, order and label version, so a stopped run resumes. The open domain changed every label, so `LABEL_VERSION` is 3 and labels of earlier versions are made again. `compare` reads the `columns`.

### Closed-form cases

The cases in `tests/cases/plates/` check the solver before it labels anything. The plate cases span the domain, so their field is one-dimensional and the closed form is exact on a single grid. `tests/test_solver.py` and `tests/test_lateral.py` hold each capacitance to 0.5%.

| case | figure | closed form | solver |
|---|---|---|---|
| met1 plate over the substrate, 2 by 2 µm | total and ground | 0.104037 fF (26.009 aF/µm²) | 0.104037 fF |
| met1 and met3 plates | met1 ground | 0.104037 fF | 0.104037 fF |
| | met1 to met3 | 0.144138 fF | 0.144138 fF |
| | met1 total | 0.248175 fF | 0.248175 fF |
| | met3 total | 0.144138 fF | 0.144138 fF |
| two plates filling the x ends of a 3.4 by 1 µm domain, 3 µm apart, from z = 0 to 2.5 µm, no substrate | coupling, each total | 31.2432 aF (parallel mix over PSG, LINT, NILD2, NILD3 and NILD4, Σ k t = 10.586 µm) | 31.2432 aF, ground below 1e-6 aF |
| the same case turned to y | coupling, each total | 31.2432 aF | 31.2432 aF, ground below 1e-6 aF |

In the plate cases over the substrate the field runs along z only, so a wrong coefficient on the x or y edges would pass them. The lateral cases carry their field along x or along y, across the layered stack, on a grid of 0.05 µm near the plates with cells of up to 0.25 µm between them.

### Label accuracy

Label accuracy is judged against references that do not use the label's own pair. `tests/test_accuracy.py` holds the wire pair to 0.5% on its total and its coupling, and each 3-D crop to 0.5% on the totals and 2% on the couplings of at least 1% of a master's total. A miss fails the tests and so CI. A reference file that is missing, that cannot be read, or that was written for another version of its case fails the test with the file named.

The wire pair is two parallel met1 wires over the substrate at minimum width and space (0.14 µm), in open space: the cells grow beside the wires and above met1 out to the label step's walls, 40 µm away. `scripts/convergence.py` solves it on six nested levels from a 0.14 µm grid down to 0.004375 µm, bisecting across the wires and in height (the field does not vary along them), and writes the Richardson estimate of the three finest levels, with the order fitted, to `tests/cases/plates/wire_pair.reference.json` (run of 2026-12-21 on this machine, 8 s). The estimate is 185.962 aF/µm for the total (fitted order 1.305) and 141.410 aF/µm for the coupling:

| level | spacing (µm) | unknowns | total (aF/µm) | coupling (aF/µm) | observed order | pair from this level, extrapolated | against the estimate |
|---|---|---|---|---|---|---|---|
| G | 0.14 | 2 040 | 211.526 | 165.228 | | 185.870 | −0.049% |
| G/2 | 0.07 | 8 056 | 196.051 | 150.841 | 1.342 | 185.932 | −0.016% |
| G/4 | 0.035 | 32 004 | 189.948 | 145.152 | 1.361 | 186.008 | +0.025% |
| G/8 | 0.0175 | 127 564 | 187.572 | 142.926 | 1.310 | 185.983 | +0.011% |
| G/16 | 0.00875 | 509 340 | 186.613 | 142.024 | 1.305 | 185.970 | +0.005% |
| G/32 | 0.004375 | 2 035 516 | 186.225 | 141.659 | | | |

The observed order is taken from three neighbouring levels, and each pair is extrapolated with the fixed order 4/3. One grid alone is 5.4% high at 0.07 µm and still 0.9% high at 0.0175 µm. The test labels the pair from a grid made at `h` = 0.07 µm: total −0.061% and coupling −0.001% against the estimate. Between the walls of the first releases, 2 µm beside the wires and above met1, the estimate was 180.515 and 145.683 aF/µm, so those walls took 2.9% off the total and added 3.0% to the coupling. With the walls at 20 µm the estimate is 185.911 and 141.460 aF/µm, within 0.04% of this one.

The 3-D crops in `tests/cases/crops/` are 1.5 µm squares cut from CI windows by `scripts/crops.py cut`: `array` from `t06_05_s1` at (2.9, 3.0) µm round the crossing of `wl_0_64` and `bl_1_35`, with both as masters, and `column` from `t04_00_s1` at (3.0, 3.0) µm with `bl_out_8`, `br_out_8` and the met3 `vssd1_2` as masters. Each crop is solved like a small window. `scripts/crops.py reference` solves it on four nested levels from a 0.14 µm grid with `h_far` 0.4 µm, a family of its own whose grids differ from the label's, and writes the Richardson estimate of the three finest levels, the order fitted per capacitance, beside the case:

| crop | masters | unknowns of G, G/2, G/4 and G/8 | reference run | label from 0.14 µm: worst total / coupling | G/2 unknowns from 0.07 µm | label from 0.07 µm: worst total / coupling |
|---|---|---|---|---|---|---|
| `array` | `wl_0_64`, `bl_1_35` | 58 920 / 470 398 / 3 754 926 / 29 997 766 | 2449 s, peak 16811 MiB | 0.573% (`bl_1_35`) / 1.349% (`bl_1_35` to `br_1_35`) | 1 249 890 | 0.322% (`bl_1_35`) / 0.566% (`bl_1_35` to `br_1_35`) |
| `column` | `bl_out_8`, `br_out_8`, `vssd1_2` | 47 095 / 368 386 / 2 912 428 / 23 158 624 | 1304 s, peak 13744 MiB | 0.175% (`bl_out_8`) / 2.748% (`br_out_8` to `n12_25`) | 1 387 262 | 0.292% (`bl_out_8`) / 0.910% (`br_out_8` to `n12_25`) |

The references were written on 2026-12-21 on this machine, and the labels come from `scripts/crops.py spacing` run the same day, which labels each crop as the label step does, with `h_far` 0.4 µm. Every value of the array crop took its fitted order, between 1.02 and 1.63, and every value of the column crop but one, between 0.74 and 1.52. The one, the coupling of `bl_out_8` to `vssd1_1` (2.85% of its total), changes by less than 0.01 aF from G/4 to G/8, which puts its fitted order above 3, so its finest pair is extrapolated with the fixed order. From 0.14 µm the array crop misses on a total and the column crop on a coupling, and from 0.07 µm both hold, so `h` is 0.07 µm. `tests/test_accuracy.py` repeats the labels from 0.07 µm in every CI run.

The CI masters are also labelled from the next finer pair, G at `h`/2 = 0.035 µm with the same `h_far`, by `scripts/finer_pair.py`, and their labels from `h` are compared with those:

| window | masters | G/2 unknowns from 0.07 µm | from 0.035 µm | run from 0.035 µm | worst total | couplings ≥ 1% | worst coupling |
|---|---|---|---|---|---|---|---|
| `t04_00_s1` | its four, on one grid | 2 528 762 | 10 381 682 | 910 s, 6.3 GB | 0.336% (`s_en0_1`) | 29 | 0.618% (`s_en0_1` to `bl_out_8`) |
| `t06_05_s1` | `bl_1_35`, alone from 0.035 µm | 12 195 591 | 20 739 117 | 651 s, 12.0 GB | 0.123% (`bl_1_35`) | 14 | 0.257% (`bl_1_35` to `br_1_35`) |
| `t06_05_s1` | `wl_0_64`, alone from 0.035 µm | 12 195 591 | 24 586 199 | 812 s, 14.1 GB | 0.115% (`wl_0_64`) | 14 | 0.301% (`wl_0_64` to `vssd1_4`) |

These are runs of 2026-12-21 on this machine, with `h_far` 0.4 µm on both pairs. The two masters of an array window together need 37 M unknowns on the G/2 from 0.035 µm, so each was labelled alone there, and its label from 0.07 µm is the one that CI makes, on one grid with the other master. The masters of `t04_07_s4` need 17 and 25 M unknowns alone from 0.035 µm and were not run (`farad-window:label:finer`).

### Far spacing

`h_far` is the coarsest spacing whose labels of the CI windows move by less than a quarter of the label-accuracy limits, 0.125% on totals and 0.5% on couplings of at least 1%, against labels with `h_far` equal to `h`. `scripts/far_spacing.py` labels the CI masters at each spacing and compares:

| window | `h_far` (µm) | G/2 unknowns | G/2 unknowns with `h_far` = `h` | worst total | couplings ≥ 1% | worst coupling |
|---|---|---|---|---|---|---|
| `t06_05_s1` | 0.4 | 12 195 591 | 32 226 341 | 0.024% (`bl_1_35`) | 28 | 0.259% (`wl_0_64` to `wl_1_64`) |
| `t06_05_s1` | 0.8 | 10 149 995 | 32 226 341 | 0.041% (`wl_0_64`) | 28 | 0.591% (`wl_0_64` to `wl_1_64`) |
| `t04_00_s1` | 0.4 | 2 528 762 | 14 791 714 | 0.110% (`s_en0_1`) | 29 | 0.264% (`s_en0_1` to `vssd1_2`) |
| `t04_00_s1` | 0.8 | 1 848 986 | 14 791 714 | 0.159% (`s_en0_1`) | 29 | 0.677% (`s_en0_1` to `vssd1_2`) |

These are the runs of 2026-12-21 on this machine between the walls of the first releases, one process a label, with the CI masters of each window. 0.4 µm holds on both windows and 0.8 µm misses on both, so `h_far` is 0.4 µm. In open space 0.4 µm was measured again on every class (see Far spacing by class). The medium and large classes were measured on their sub-domains (see Far spacing by class). The label of `t06_05_s1` with `h_far` = `h` took 1400 s and peaked at 18.9 GB (586 bytes per unknown). The same run for `t04_07_s4`, whose G/2 with `h_far` = `h` holds 32 M unknowns too, was not made, so the choice rests on one of the two array windows (`farad-window:label:far` on the pending list).

### Medium and large windows

In a medium or large window each master is solved on its own sub-domain, its bounding box grown by 3 µm in x and y and clipped to the domain. Every shape edge is a grid line, so the bit-cell array fills a sub-domain with lines about 0.03 µm apart, and G/2 halves that again. In the array windows the shapes far from the master are therefore snapped. A shape whose box lies more than 0.5 µm from every shape of the master (the larger of the gaps along x and along y) has its edges moved to the nearest line of a 0.1 µm lattice from the sub-domain's corner or of the near shapes' edges. The pitch lies below the narrowest width and space of li1 to met2, so no moved shape vanishes or meets a neighbour where the layout keeps to those rules. Where it would, the shape keeps its drawn edges. 45° shapes and the master's own shapes are never moved, and both levels of the pair see the same snapped shapes, so the pair stays nested. The windows of the other regions are not snapped, because their couplings reach farther: in a decoder window the same snap moved couplings of 2 to 5% of a master's total by 8 to 12% (see the snapping runs below). Snapping cuts the sub-domains of the default study's array windows 1.4- to 2.2-fold (G/2 unknowns, counted without solving):

| window | master | every shape drawn | far shapes snapped |
|---|---|---|---|
| `t07_08_m1` | `bl_1_44` | 18 468 097 | 10 149 677 |
| `t07_08_m1` | `bl_0_46` | 21 765 557 | 10 077 599 |
| `t07_08_m1` | `br_0_46` | 21 375 452 | 12 644 012 |
| `t07_08_m1` | `wl_1_99_1` | 25 470 263 | 14 896 913 |
| `t03_07_m1` | `br_0_6` | 22 237 646 | 12 573 082 |
| `t03_07_m1` | `wl_1_84_1` | 23 527 875 | 14 314 507 |
| `t03_07_m1` | `wl_1_85_1` | 25 470 038 | 14 842 638 |
| `t03_07_m1` | `wl_0_87_1` | 20 742 984 | 13 549 006 |
| `t07_08_l1` | `bl_1_41` | 50 505 519 | 26 443 761 |
| `t07_08_l1` | `br_0_42` | 46 164 655 | 25 104 497 |
| `t07_08_l1` | `br_1_42` | 37 896 177 | 22 798 433 |
| `t07_08_l1` | `wl_0_99` | 41 758 194 | 27 182 682 |
| `t03_07_l1` | `bl_1_0` | 47 420 500 | 25 174 584 |
| `t03_07_l1` | `br_1_5` | 26 826 013 | 19 350 323 |
| `t03_07_l1` | `wl_0_93_14` | 19 971 665 | 12 226 361 |

The same count over every medium and large master of the default study, with the array windows snapped and the others drawn, in open space with the walls 40 µm away (`scripts/count_masters.py`, run of 2026-12-21), gives the limits that the study needs:

| class | region | masters | G/2 unknowns, least / median / most | over 15 M | over 28 M | over 32 M | over the study's limit | sum |
|---|---|---|---|---|---|---|---|---|
| medium | array | 32 | 6.6 / 14.0 / 17.9 M | 11 | 0 | 0 | 0 | 433 M |
| medium | decoder | 32 | 1.5 / 6.4 / 32.4 M | 8 | 1 | 1 | 1 | 307 M |
| medium | column | 32 | 0.6 / 12.6 / 40.4 M | 13 | 9 | 8 | 9 | 514 M |
| medium | control | 22 | 1.0 / 2.7 / 17.8 M | 2 | 0 | 0 | 0 | 104 M |
| large | array | 24 | 13.6 / 27.2 / 33.5 M | 23 | 9 | 2 | 0 | 645 M |
| large | decoder | 12 | 3.6 / 10.2 / 82.1 M | 3 | 2 | 2 | 1 | 208 M |
| large | column | 8 | 9.0 / 19.9 / 68.6 M | 5 | 3 | 3 | 3 | 260 M |
| large | control | 10 | 4.0 / 4.7 / 49.5 M | 4 | 4 | 4 | 4 | 199 M |

Between the walls of the first releases the same masters summed to 392, 281, 475 and 94 M (medium) and 603, 196, 246 and 186 M (large), so open space costs 5 to 10% more unknowns. The largest large array master grew from 31.8 to 33.5 M, past the large limit of 32 M, so the default study's large limit is now 34 M, 19.6 GB on one rank. The periphery still holds 10 medium masters over 28 M (up to 40.4 M, column and decoder) and 8 large ones over 34 M (power nets up to 82.1 M). The study's `over_limit = "leave out"` leaves their windows out with a record (`farad-window:label:limits` on the pending list).

`scripts/snapping.py` labels masters on their sub-domains with every shape drawn and with the far shapes snapped, and holds the change to a quarter of the label-accuracy limits, 0.125% on totals and 0.5% on couplings of at least 1% (runs of 2026-12-21 on this machine, one process a label):

| class | window | master | margin (µm) | G/2 unknowns snapped | drawn | shapes snapped | core-s snapped | drawn | worst total | couplings ≥ 1% | worst coupling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| medium | `t07_08_m1` | `bl_1_44` | 1.5 | 8 312 736 | 13 115 528 | 119 | 263 | 528 | 0.000% | 13 | 0.120% (`bl_1_44` to `n9_7742`) |
| medium | `t07_08_m1` | `wl_1_99_1` | 1 | 9 077 123 | 10 510 361 | 59 | 325 | 385 | 0.001% | 13 | 1.726% (`wl_1_99_1` to `wl_0_99_1`) |
| large | `t03_07_l1` | `wl_0_93_14` | 1 | 6 208 638 | 7 515 244 | 64 | 219 | 281 | 0.006% | 9 | 0.650% (`wl_0_93_14` to `vssd1_1`) |
| medium | `t10_02_m1` | `wl_en1` | 3 | 7 602 741 | 10 222 043 | 85 | 305 | 379 | 0.116% | 7 | 1.255% (`wl_en1` to `vssd1_1`) |
| medium | `t10_02_m1` | `decode_8` | 3 | 4 354 697 | 8 016 279 | 136 | 133 | 346 | 0.024% | 6 | 10.133% (`decode_8` to `decode_9`) |
| medium | `t10_02_m1` | `Z_n1_134` | 3 | 5 393 500 | 8 518 837 | 117 | 150 | 311 | 0.033% | 6 | 12.345% (`Z_n1_134` to `vssd1_6`) |
| medium | `t00_00_m1` | `clk_buf` | 3 | 2 877 570 | 3 388 804 | 10 | 81 | 103 | 0.085% | 3 | 3.604% (`clk_buf` to `vssd1`) |
| medium | `t00_00_m1` | `s_en0` | 3 | 3 997 970 | 4 083 748 | 2 | 81 | 77 | 0.007% | 3 | 0.145% (`s_en0` to `vccd1`) |
| large | `t10_02_l1` | `wl_1_12` | 3 | 3 782 065 | 4 321 209 | 42 | 83 | 88 | 0.320% | 4 | 4.986% (`wl_1_12` to `wl_1_11`) |
| large | `t00_00_l1` | `s_en0` | 3 | 3 757 065 | 3 757 065 | 0 | 94 | 84 | 0.000% | 0 | 0.000% |

In the array the snap moves no total by more than 0.006%, but two of its three masters miss on a coupling: `wl_1_99_1` to the other port's word line `wl_0_99_1` (1.6% of its total) by 1.73%, and `wl_0_93_14` to `vssd1_1` by 0.65%. The drawn labels were run on margins of 1 and 1.5 µm so that each fits one worker. In the decoder and control windows five of seven masters miss, by up to 12.3% on a coupling, so no periphery window is snapped. Both of those couplings also miss on truncation (see below), so `compare` leaves them out of its counts. On the couplings that it counts, the snap moved 0.120% (`bl_1_44`), 0.102% (`wl_1_99_1`) and 0.147% (`wl_0_93_14`) at most. The array keeps the snap, because without it the large masters do not fit the machine, and its measured error on the counted couplings enters the class budgets below (`farad-window:label:snap` on the pending list). These snapping runs were made between the walls of the first releases. In open space, with the walls 40 µm away, the three array masters were run again (runs of 2026-12-21): `bl_1_44` 0.000% on its total and 0.120% on its couplings, `wl_1_99_1` 0.001% and 1.723% (to `wl_0_99_1`, a truncation miss), and `wl_0_93_14` 0.003% and 0.586% (to `vssd1_1`, a truncation miss). The couplings that `compare` counts moved 0.120% at most in the medium class and 0.118% in the large, which the budget takes. The periphery masters were not run again, because the periphery is not snapped.

### Truncation

`scripts/truncation.py` labels each master on its 3 µm sub-domain and on a reference, the whole domain for a medium window and a 6 µm margin for a large one, both with the same snap and in open space, and holds the change to the same quarter. It writes the worst change per class, and each miss, to `tech/sky130A/truncation.toml`, which `label` requires. The table is keyed by what its measurement depends on: the margin, `h`, `h_far`, the snap, and the walls' distance and ratio. A miss of a master that a run did not measure again is carried forward from the run that measured it, marked `carried`, until a new run settles it. These are the runs of 2026-12-21 on this machine with the walls 40 µm away (`--ranks 8` up to 25 M unknowns, 4 up to 28 M, one beyond):

| class | window | master | G/2 unknowns | reference | reference G/2 unknowns | total change | couplings ≥ 1% | worst coupling change |
|---|---|---|---|---|---|---|---|---|
| medium | `t07_08_m1` | `bl_1_44` | 11 239 465 | whole domain | 18 152 927 | 0.002% | 13 | 0.020% (`bl_1_44` to `vssd1_1`) |
| medium | `t07_08_m1` | `bl_0_46` | 10 769 339 | whole domain | 16 927 323 | 0.000% | 10 | 0.308% (`bl_0_46` to `bl_1_46`) |
| medium | `t07_08_m1` | `br_0_46` | 13 925 744 | whole domain | 19 981 775 | 0.001% | 22 | 0.044% (`br_0_46` to `wl_0_103_1`) |
| medium | `t07_08_m1` | `wl_1_99_1` | 16 452 609 | whole domain | 24 345 235 | 0.019% | 12 | 0.939% (`wl_1_99_1` to `wl_0_99_1`) |
| medium | `t03_07_m1` | `br_0_6` | 14 070 130 | whole domain | 19 337 338 | 0.000% | 16 | 0.011% (`br_0_6` to `vssd1_1`) |
| medium | `t03_07_m1` | `wl_1_84_1` | 15 311 421 | whole domain | 23 696 716 | 0.019% | 8 | 2.139% (`wl_1_84_1` to `wl_0_84_1`) |
| medium | `t03_07_m1` | `wl_1_85_1` | 15 804 498 | whole domain | 23 785 418 | 0.048% | 8 | 14.313% (`wl_1_85_1` to `wl_0_85_1`) |
| medium | `t03_07_m1` | `wl_0_87_1` | 14 853 666 | whole domain | 23 970 806 | 0.024% | 9 | 1.145% (`wl_0_87_1` to `wl_1_87_1`) |
| large | `t07_08_l1` | `bl_1_41` | 27 923 101 | 6 µm margin | 39 954 634 | not run | | |
| large | `t07_08_l1` | `br_0_42` | 26 510 941 | 6 µm margin | 36 382 186 | 0.000% | 15 | 0.015% (`br_0_42` to `vssd1_1`) |
| large | `t07_08_l1` | `br_1_42` | 24 058 653 | 6 µm margin | 36 306 153 | 0.000% | 32 | 0.048% (`br_1_42` to `wl_1_98`) |
| large | `t07_08_l1` | `wl_0_99` | 28 666 274 | 6 µm margin | 37 751 338 | not run | | |
| large | `t03_07_l1` | `bl_1_0` | 30 133 308 | 6 µm margin | 35 162 536 | 0.000% | 16 | 0.001% (`bl_1_0` to `vssd1_1`) |
| large | `t03_07_l1` | `br_1_5` | 21 009 623 | 6 µm margin | 26 058 354 | 0.007% | 32 | 0.079% (`br_1_5` to `n6_991`) |
| large | `t03_07_l1` | `wl_1_90` | 31 017 981 | 6 µm margin | 50 937 837 | not run | | |
| large | `t03_07_l1` | `wl_0_93_14` | 13 584 529 | 6 µm margin | 22 143 429 | 0.121% | 3 | 10.915% (`wl_0_93_14` to `wl_1_92`) |

The references of `bl_1_41`, `wl_0_99` and `wl_1_90` hold more than 37 M unknowns, about 21.3 GB on one rank, beyond what the machine holds beside its system, so they were not run, and `wl_0_99`'s earlier miss (its coupling to `wl_1_99`, 3.03% between the walls of the first releases) is carried forward. The 6 µm references that ran took 193 to 205 s on one rank and peaked at 19.1 to 19.8 GiB.

The bit lines hold as before, with no total moving by more than 0.007% and no coupling by more than 0.308%. Open space shrank the word lines' misses but did not settle them: each medium word line still misses on its coupling to the other port's word line of its row (0.9 to 14.3%, against 3.3 to 15.4% between the old walls), and `wl_0_93_14` on its couplings to `wl_1_92` (10.9%) and `vssd1_1` (2.4%), while its total now holds (0.121%, against 0.370%). `compare` leaves each listed coupling miss out of its counts, in the window where it was measured (`farad-window:label:truncation:kind`), and the budget below carries the worst change of the couplings kept (0.357% medium, 0.185% large).

A wider margin was not chosen for either class. For a medium array window the whole domain, the reference here, holds 16.9 to 24.3 M unknowns on G/2, within the medium limit, but the periphery's whole domains hold more than 32 M with every shape drawn, and a margin per region with its own truncation entry is not built.

### Far spacing by class

`scripts/far_spacing.py` compares each master's label at `h_far` 0.4 µm with one at `h_far` = `h`, with the margin narrowed where the earlier reference would not fit one worker. These are the runs of 2026-12-21 in open space, walls 40 µm away. With `h_far` = `h` the growing cells start at `h`:

| class | domain | margin (µm) | G/2 unknowns | with `h_far` = `h` | worst total | couplings ≥ 1% | worst coupling |
|---|---|---|---|---|---|---|---|
| small | `t06_05_s1` | whole window | 13 955 877 | 20 913 359 | 0.027% (`bl_1_35`) | 28 | 0.251% (`wl_0_64` to `wl_1_64`) |
| small | `t04_00_s1` | whole window | 3 074 204 | 7 958 084 | 0.082% (`s_en0_1`) | 29 | 0.243% (`bl_out_8` to `n3_25`) |
| medium | `t07_08_m1` `bl_1_44` | 1 | 8 874 036 | 18 743 168 | 0.015% (`bl_1_44`) | 13 | 0.117% (`bl_1_44` to `vssd1_1`) |
| medium | `t00_00_m1` `clk_buf` | 3 | 3 657 464 | 18 142 662 | 0.121% (`clk_buf`) | 3 | 0.349% (`clk_buf` to `vssd1`) |
| medium | `t00_00_m1` `s_en0` | 3 | 4 554 256 | 12 180 444 | 0.128% (`s_en0`) | 3 | 0.159% (`s_en0` to `vccd1`) |
| large | `t03_07_l1` `wl_0_93_14` | 1 | 7 565 678 | 21 095 602 | 0.051% (`wl_0_93_14`) | 2 | 0.124% (`wl_0_93_14` to `vssd1_1`) |
| large | `t10_02_l1` `wl_1_12` | 1.5 | 2 821 716 | 10 988 532 | 0.075% (`wl_1_12`) | 3 | 0.191% (`wl_1_12` to `wl_1_11`) |

0.4 µm holds everywhere but on the total of `s_en0`, which moves 0.128%, 0.003% past its quarter (`farad-window:label:far`). Every class keeps `h_far` 0.4 µm, and the medium class's budget carries the miss.

### Large bit lines

The bit lines of the default study's large array windows, which the graded grid refused, are labelled on their 3 µm sub-domains with the far shapes snapped. Each needs 19 to 27 M unknowns on G/2, over the default limit of 15 M, and 11 to 16 GB, so the study lets a large sub-domain hold 32 M and runs it alone:

| window | master | G/2 unknowns | shapes snapped | iterations on G / G/2 | core-s | peak (MiB) |
|---|---|---|---|---|---|---|
| `t07_08_l1` | `bl_1_41` | 26 443 761 | 968 | 18 / 14 | 1066 | 15092 |
| `t07_08_l1` | `br_0_42` | 25 104 497 | 810 | 18 / 13 | 804 | 14311 |
| `t07_08_l1` | `br_1_42` | 22 798 433 | 591 | 17 / 14 | 839 | 13114 |
| `t03_07_l1` | `bl_1_0` | 25 174 584 | 822 | 17 / 14 | 910 | 14352 |
| `t03_07_l1` | `br_1_5` | 19 350 323 | 396 | 16 / 14 | 730 | 11050 |

These come from the truncation runs of 2026-12-21, one process a label, with at most one other label beside it. The ways out were measured against the error budget before this choice:

| way out | unknowns of the large array masters | cost | error |
|---|---|---|---|
| every shape drawn | 20.0 to 50.5 M (`bl_1_41`) | 29 GB for `bl_1_41`, over the machine | none |
| far shapes snapped, 3 µm margin | 12.2 to 27.2 M | 7 to 16 GB, 478 to 1066 core-s a master, one worker alone above 15 M | up to 1.73% on a coupling (`wl_1_99_1` to `wl_0_99_1`, medium) and 0.65% on a large master (`wl_0_93_14` to `vssd1_1`), 0.12% on `bl_1_44` |
| far shapes snapped, 1.5 µm margin | 7.5 to 20.0 M (counted) | still over 15 M for all but `wl_0_93_14` | truncation against 3 µm not run |
| a higher limit alone | as above | one worker on the 23 GB machine; with pyamg a large master's label took 8 to 18 minutes of wall time with the other cores idle, with PETSc on 8 ranks `bl_1_41` took 53 s (see Cost) | that of the snap and the truncation |

Snapping is needed on this machine, and with it a limit of 32 M for the large class between the walls of the first releases, 34 M in open space.

### Cost

`scripts/cost.py` labels named masters of a run folder as the label step does, on one rank and on eight, each bound to its own cores, and holds the labels of the two rank counts to 1e-7 of each other. These are its runs of 2026-12-21 on this machine (8 cores, 23 GB, nothing else running), with RWCap's times from the CapBench paper (section 3.4, its table of runtimes, Sky130HD, 32 threads a job) taken times 32 for core-seconds:

| class | window | domain and masters | G/2 unknowns | 1 rank: wall (s) | 8 ranks: wall (s) | 8 ranks: core-s held | bytes per unknown, 1 / 8 ranks | pyamg core-s, earlier runs | RWCap core-s per window |
|---|---|---|---|---|---|---|---|---|---|
| small | `t06_05_s1` | whole window, `bl_1_35`, `wl_0_64` | 12 195 591 | 117.6 | 40.3 | 323 | 593 / 781 | 689 | 817 |
| small | `t04_07_s4` | whole window, `br_1_17`, `wl_1_95` | 11 942 182 | 120.7 | 34.7 | 277 | 592 / 779 | 647 | 817 |
| small | `t04_00_s1` | whole window, four masters | 2 528 762 | 38.2 | 9.4 | 76 | 623 / 1035 | 179 | 817 |
| medium | `t07_08_m1` | sub-domain of `wl_1_99_1` | 14 896 913 | 102.7 | 28.2 | 226 | 576 / 746 | 331 to 534 a master of the window | 1276 |
| large | `t07_08_l1` | sub-domain of `bl_1_41` | 26 443 761 | 181.9 | 53.0 | 424 | 564 / 719 | 1066 | 2781 |

The pyamg figures are the label times of the CI run of 846838c (2 cores) and of the truncation runs (one process a label). The labels of one and eight ranks agreed within 3.5e-10 on totals and 3.2e-8 on couplings. On one rank a G/2 solve takes about 2.7 µs per unknown and the set-up with the assembly of both levels about 3.5 µs, so a master on its own sub-domain costs about 7 µs of one core per G/2 unknown, 4 to 6 times less than with pyamg. Eight ranks solve a domain 2.9 to 4.1 times faster than one, because the solve is bound by memory bandwidth, so the label step spreads a domain over more cores only where its memory would hold the other cores idle.

Four masters of a medium array window now cost about 400 core-s on one rank, against RWCap's 1276 for the whole window, and four of a large one about 700, against 2781. RWCap's figures cover every net of a window to a 0.5% variance, while the kit's cover four masters on the nested pair, extrapolated, so per net the kit still costs more.

The default study's run of 2026-12-21 (`studies/default.toml`, this machine, nothing else running) took 6005 s in its label step, and 6021 s from plan to label. The estimate from these rates had been about 2 hours. Its 38 large masters in 10 windows took 5322 core-s, its 98 medium masters in 27 windows 10 290 core-s and its 55 small windows with masters 15 659 core-s, 31 271 core-s in all, so the eight cores were busy 65% of the label step. The large array windows with a master over about 30 M unknowns on G/2 held their memory on one rank only (`t07_04_l1` took 702 s and `t05_04_l1` 668 s, each alone beside the small windows that fitted), while those that fitted on 3 to 8 ranks took 133 to 280 s. The largest peak of one window was 19 554 MiB (`t03_08_l1` on 3 ranks), and the largest sum of the peaks of windows that ran at once 20 382 MiB, within the budget of 21.48 GB (20 487 MiB). The machine's memory in use, sampled every 5 s beside the run, peaked at 20 036 MiB. The 9 periphery windows over their class's unknown limit were left out (see Magic on the macro).

### Error budget

Each label's error budget is the sum of five worst cases, each measured where the table says, on the totals and on the couplings that `compare` counts. A coupling that the truncation table lists as a miss is left out of both. `tech/sky130A/label_budget.toml` holds the budget by class, and `compare` prints it beside Magic's error by class (column `label_budget` of `compare_summary.csv`, and the report). Every part but the extrapolation's was measured in open space with the walls 40 µm away (runs of 2026-12-21):

| part, totals / couplings | small | medium | large |
|---|---|---|---|
| extrapolation, on the references | 0.323% / 0.909% | 0.323% / 0.909% | 0.323% / 0.909% |
| far spacing, `h_far` 0.4 µm against `h` | 0.082% / 0.251% | 0.128% / 0.349% | 0.075% / 0.191% |
| truncation | 0 / 0 (solved whole) | 0.048% / 0.357% | 0.121% / 0.185% |
| snapping of far shapes | 0 / 0 (none) | 0.001% / 0.120% | 0.003% / 0.118% |
| walls, 40 µm against 80 µm | 0.001% / 0.034% | 0.013% / 0.200% | 0.011% / 0.125% |
| budget, totals / couplings of at least 1% | 0.406% / 1.194% | 0.513% / 1.935% | 0.534% / 1.528% |

The extrapolation's part is the worst of the wire pair and the two crops, which every class shares. The truncation parts rest on the eight medium and five large masters above, the snapping parts on three array masters, the far-spacing parts on two small windows, three medium and two large masters, and the walls parts on the three CI windows and three medium and three large masters (`scripts/walls.py`, `tech/sky130A/walls.toml`):

| class | domain | G/2 unknowns, walls 40 µm away | walls 80 µm away | worst total | couplings ≥ 1% | worst coupling |
|---|---|---|---|---|---|---|
| small | `t06_05_s1` | 13 955 877 | 14 573 295 | 0.001% (`wl_0_64`) | 28 | 0.012% (`wl_0_64` to `wl_1_64`) |
| small | `t04_07_s4` | 13 678 840 | 14 288 190 | 0.001% (`wl_1_95`) | 22 | 0.027% (`wl_1_95` to `wl_1_96`) |
| small | `t04_00_s1` | 3 074 204 | 3 287 210 | 0.000% (`br_out_8`) | 29 | 0.034% (`vssd1_1` to `vssd1_2`) |
| medium | `t07_08_m1` `bl_1_44` | 11 239 465 | 11 694 023 | 0.000% | 13 | 0.001% (`bl_1_44` to `vssd1_1`) |
| medium | `t00_00_m1` `vccd1` | 16 994 396 | 17 513 670 | 0.013% | 3 | 0.056% (`vccd1` to `s_en0`) |
| medium | `t00_00_m1` `clk_buf` | 3 657 464 | 3 775 230 | 0.003% | 3 | 0.200% (`clk_buf` to `vssd1`) |
| large | `t03_07_l1` `wl_0_93_14` | 13 584 529 | 14 162 099 | 0.004% | 3 | 0.125% (`wl_0_93_14` to `wl_1_92`) |
| large | `t03_07_l1` `br_1_5` | 21 009 623 | 21 828 101 | 0.000% | 32 | 0.001% (`br_1_5` to `wl_0_83`) |
| large | `t10_02_l1` `vssd1_2` | 11 032 725 | 11 494 155 | 0.011% | 12 | 0.078% (`vssd1_2` to `vccd1_2`) |

`vccd1` of `t00_00_m1` and `vssd1_2` of `t10_02_l1` are periphery rails along the window's edge, and `wl_0_93_14` is a strip of word line along the top edge of `t03_07_l1`. The walls were first measured 20 µm away against 40 µm: the small windows held (0.005% and 0.244%), but `clk_buf` to `vssd1` moved 0.638% and `wl_0_93_14` to `wl_1_92` 0.706%, past the quarter of 0.5%, so the walls stand 40 µm away. That costs 4 to 7% more unknowns than 20 µm, and 8 to 21% more than the walls of the first releases on the CI windows. No other ratio than 2 was measured here.

### Conformal layers

`scripts/conformal_error.py` measures the effective permittivity of the conformal layers on a fixed case (two li1 wires under two met1 wires, all at minimum width and space). It compares extrapolated labels with those of a grid that adds lines on the outer faces of LINT and the liners, so that every cell holds one dielectric (run of 2026-12-21):

| spacing of G (µm) | largest error on totals | largest error on couplings of at least 1% |
|---|---|---|
| 0.14 | 1.52% | 1.98% |
| 0.07 | 0.13% | 0.30% |
| 0.035 | 0.14% | 0.25% |

Each layer is drawn as capiche draws it, the conductor's box grown by the layer's width beside it and over it, less the conductor, so its corners beside and above an edge are part of it.

## Compare

`farad-window compare RUN` compares Magic with the labels. For each labelled master and each of its capacitances (its total, its capacitance to the substrate and each coupling that either side reports) it writes a row of `RUN/compare.csv` with the window, size class and region, both conductors' nets and main layers, the distance between the two conductors of a coupling of at least 1% of the master's total (`distance_um`, empty on other rows), Magic's value and the label in fF, the label's step from G to G/2 in fF (`label_step_fF`, the `step` part of the label file and the label's own error estimate), and the relative error e = (C_Magic − C_label) / C_label. A coupling that one side does not report is 0 on that side. The distance is the least distance in plan view between any shape of one conductor and any shape of the other, on any layers, so it is 0 where a wire crosses a plate. A manifest whose conductors lack their polygons stops the step.

MAPE and MRSE follow the CapBench paper (section 4.1, equation 4): MAPE is the mean of |e| and MRSE the mean of e². They are taken over totals and, apart, over couplings whose label is at least 1% of the master's total, for all masters and per size class, main layer and region, and written to `RUN/compare_summary.csv`. Rows to the substrate are reported but not counted, and neither is a coupling that `tech/sky130A/truncation.toml` lists as a truncation miss. Each group of the summary carries the label error budget of its size class (the largest of its classes where it spans several), from `tech/sky130A/label_budget.toml` (see Error budget). A Magic table whose totals do not equal their parts, a malformed line, a label whose conductors differ from the manifest, or a budget table that is missing, garbled or lacks a class of the run stops the step.

`compare` covers every window of `windows.json`, or those of the size classes that you give with `--size`. A window among them without its label or its Magic table stops the step before anything is written, with each such window named, and so does a label with masters but no `step` part (labels written before the step was kept must be labelled again). A window that `label` left out is neither compared nor counted, as long as its left-out record carries the digest of the window's present label inputs. A record of other inputs is stale and stops the step as a missing label would, and a garbled record, or a label and a record of the same window, stops it too.

`RUN/report.md` is written for the reader of the run and holds, in this order:

- MAPE and MRSE of the totals and of the counted couplings per size class, main layer and region, each with its count, and an empty cell where a group holds nothing counted; then the counted couplings by the main layers of their two conductors, with how many of them Magic drops
- the windows that `label` left out, with size class, region, reason, domain, G/2 unknowns and the limit or the need
- the couplings that Magic drops (it reports none, e = −100%) by size class and distance, apart from those that it reports, with the MAPE of the latter
- the coefficient offsets from `tech/sky130A/plate_offsets.toml`
- the ten masters with the largest |e| of the total, equal errors in order of window and conductor
- each class's label error budget and the truncation figures of `tech/sky130A/truncation.toml` beside Magic's MAPE
- the CapBench paper's figures for RWCap and OpenRCX (section 3.4) as context
- the run: the study's name, seed and file, the versions of Magic, KLayout, PETSc and hypre that made it and `LABEL_VERSION`, the wall time of the study command's steps summed over its sessions (from `RUN/study.json`), the largest peak memory of one window's label and the largest sum of the peaks of windows labelled at once (from each label's start and end time), and the project's commit, or a note that the commit was not known; each figure that the run did not record is said to be not recorded

`RUN/histograms/` holds a PNG of e per master main layer (`layer_LAYER.png`) and per size class (`size_CLASS.png`), totals and counted couplings in two panels. A histogram with nothing to draw, or one over 100 kB, stops the step.

### Coefficient offsets

Magic's capacitance coefficients come from the foundry's PEX models and not from the solver's stack, so part of Magic's error on windows is an offset of its coefficients. `scripts/plate_offsets.py` measures it per layer pair (met1 to met5 over the substrate, and met2 over met1 up to met5 over met4). Each pair is drawn as straight strips 12 and 36 µm wide, the lower one of a metal pair reaching three times the gap (at least 3 µm) beyond the upper one. Magic extracts strips 40 and 80 µm long, and their difference cancels the ends, and its two widths split each per-length value into an area part (per µm²) and an edge part (per µm of edge). The solver labels a 0.25 µm slice of each strip between mirror walls on the nested pair. Its area part is split from the two widths between the walls of the first releases (2 µm beside the plates and above the highest metal), where the field above a plate stays near it and the split must equal the plate's closed form (the script stops beyond 0.5%, the limit of the solver's closed-form cases; the run's largest was 0.02%). So the area offset is that of Magic's area coefficient alone. In open space the field above a strip reaches the substrate beside it over a span that grows with the strip's width, so two widths no longer split it, and the solver's edge part is taken from the 36 µm strip less the closed-form area part: in the labels' open domain (walls 40 µm away, as `label` sees a plate that fills a window) and with the walls 80 µm away. The table file is `tech/sky130A/plate_offsets.toml`, generated by the script, which `compare` prints in the report. Run of 2026-12-21 on this machine (Magic 8.3.629), 81 s with Magic's runs of an earlier pass kept:

| upper | lower | area, Magic / solver (aF/µm²) | area offset | edge, Magic / label domain / walls 80 µm away (aF/µm) | edge offset, label domain / 80 µm | 20 µm plate in a window, Magic / solver (fF) | offset |
|---|---|---|---|---|---|---|---|
| met1 | substrate | 25.780 / 26.013 | −0.90% | 40.57 / 63.36 / 64.74 | −36.0% / −37.3% | 13.558 / 15.473 | −12.38% |
| met2 | substrate | 17.500 / 18.432 | −5.06% | 37.76 / 58.01 / 59.48 | −34.9% / −36.5% | 10.021 / 12.013 | −16.58% |
| met3 | substrate | 12.370 / 13.292 | −6.94% | 40.99 / 55.23 / 56.91 | −25.8% / −28.0% | 8.227 / 9.735 | −15.49% |
| met4 | substrate | 8.420 / 9.153 | −8.01% | 36.68 / 49.29 / 51.15 | −25.6% / −28.3% | 6.302 / 7.604 | −17.12% |
| met5 | substrate | 6.320 / 6.786 | −6.86% | 38.85 / 45.44 / 47.54 | −14.5% / −18.3% | 5.636 / 6.350 | −11.24% |
| met2 | met1 | 133.858 / 147.604 | −9.31% | 61.81 / 69.11 / 68.88 | −10.6% / −10.3% | 58.488 / 64.557 | −9.40% |
| met3 | met2 | 86.188 / 88.551 | −2.67% | 61.37 / 63.57 / 63.34 | −3.5% / −3.1% | 39.385 / 40.502 | −2.76% |
| met4 | met3 | 84.029 / 93.084 | −9.73% | 61.74 / 65.71 / 65.41 | −6.0% / −5.6% | 38.550 / 42.489 | −9.27% |
| met5 | met4 | 68.328 / 70.132 | −2.57% | 70.21 / 66.11 / 65.78 | +6.2% / +6.7% | 32.948 / 33.342 | −1.18% |

Magic's area coefficients read 0.9 to 9.7% low, most for met2 over met1 and met4 over met3. Between metals the edge part changes little with the domain, and the plate offset follows the area offset. Over the substrate, in open space, Magic's edge part reads 15 to 36% low, so a 20 µm plate reads 11 to 17% low, more than its area coefficient alone would make it. Between the walls of the first releases the solver's edge part over the substrate was a third to two thirds smaller (met1 32.0, met5 12.1 aF/µm), and the same plates read 5 to 53% high in Magic, which was the walls' mirror and not Magic (design review V5, now closed). The edge part still grows by 2 to 5% when the walls move from 40 to 80 µm, because the upper face's field reaches far, while the walls term measured on the windows' own masters stays within its quarter (see Error budget).

`compare` reads the file and stops with the file named where it is missing, where a pair is missing, repeated or unknown, where a key is missing or unknown or a value is not a number, or where an offset lies more than 0.001 from its own two values.

## Long nets

The `nets` step turns the study's long nets into RC networks: word lines (`wl_0_R`, `wl_1_R` of row R), bit lines (`bl_0_C`, `br_0_C`, `bl_1_C`, `br_1_C` of column C) and sense-amplifier outputs (`dout0[N]`, `dout1[N]`, from the sense amplifier's DOUT to the macro's pin). You name them in the study file:

```
[nets]
margin = 2.0                                  # um around the net's box
word_lines = ["wl_0_3", "wl_0_60"]
bit_lines = ["bl_1_35"]
sense_outputs = ["dout0[10]"]
held_out = ["wl_0_60", "bl_1_35", "dout0[10]"]
```

Rows, columns and bits whose index is a multiple of 5 are reserved as held-out points for the reduced-model benches, which are not built yet, and the study file must mark exactly those in `held_out`; `plan` stops on a net that is marked wrongly, named twice or of the wrong kind, and writes the list to `RUN/nets.json`. `farad-window nets RUN [--jobs N]` then works on each net in its own folder, `RUN/nets/work/NET/`:

1. **Band copy.** The net is found in the macro's connectivity (`RUN/macro.l2n`) and its shapes give its box. Every instance of a cell that draws diffusion or tap itself (the bit cells, the drivers' transistors, the sense amplifier) that touches the box grown by the margin is copied whole, never clipped, and the wiring of every other cell is clipped to that box. The copy is flat and holds no text of the macro, so none of the bit cell's datatype-16 labels, which crash `extresist`. The step then labels the copy itself: the net at a point of its own shapes (a sense output at the macro's pin), and every other conductor that the macro labels after its macro net. The copy goes to `band.gds`, and `band_c.gds` is the same copy with its p-taps and their contacts cut. A copy that still holds a datatype-16 text is refused before Magic runs.
2. **RC run.** Magic extracts `band.gds` with `extract do unique`, `extract all`, `ext2sim labels on`, `ext2sim`, `extresist tolerance 10`, `extresist include NET` and `extresist all`, then writes it with `ext2spice lvs`, `hierarchy off`, `cthresh 0` and `extresist on` (`magic/extract_net.tcl`). The step keeps the net's resistors and nodes and the device terminals on it, and stops when the net is not in the netlist, naming the place and layer of its label.
3. **C-only run.** Magic extracts `band_c.gds` with capacitance and coupling and no resistance, as it does the windows (`magic/extract_net_c.tcl`). Without the p-taps Magic no longer joins `gnd` (`vssd1` in the macro) to the substrate, so the net's capacitance to the substrate and to the ground wiring come out apart. The total is the same as with the taps (107.136 fF against 107.137 fF on `wl_0_60`, whose 39.42 fF to Magic's joined substrate split into 9.41 fF to the substrate and 30.01 fF to `vssd1`).
4. **Duplicate paths.** On every word line, Magic 8.3.629's `extresist` joins the net's root straight to every node along the met2 line (136 resistors on `wl_0_60`), beside the chain of resistors along the same wire, so the line measures 7.37 Ω where the drawn met2 gives 106.24 Ω. At a node with five resistors or more, the step drops each resistor but the lowest whose far end the rest of the network reaches, when all but one of them are such; a junction, whose branches have no other path, is kept. The record gives each hub, the resistors dropped and how far they lay from the path that replaces them (up to 24.9% on `wl_0_60`). The bit lines and sense outputs have no such hub.
5. **Spread.** Each capacitor of the C-only run, to the substrate or to another net, is spread over the network's nodes in proportion to each node's weight, so the network carries exactly the C-only total. The weights are the capacitances that `extresist` gives each node (its `rnode` lines). On every word line, Magic 8.3.629 gives the net's root node a large negative capacitance (−1207 fF on `wl_0_60`) and piles the rest onto nodes down the line, so there the weights are half the plan length of the resistors that meet at each node instead, and the net's record says why. On the bit lines, where both are defined, the two weights give the same Elmore delay within 1.3% at every sink, and within 7% on the three-resistor sense outputs (`scripts/nets_weights.py`, run of 2026-12-22 on the default run).
6. **Checks.** Every device on the net must have both diffusion terminals and lie inside a whole-copied cell, and the written network's total must equal the C-only total within 0.1%. Either failure stops the step with the net (and the device and its place) named, and so does a Magic crash, an error line in Magic's log, an empty or garbled `extresist` result, a network node that no resistor joins to the driver, or a net without a driver or a sink.

A net whose result was made from the same band copies, Magic, scripts and kit files is skipped when the step runs again, as the windows are.

Each net gives:

| file | holds |
|---|---|
| `RUN/nets/NET.spice` | the network as a subcircuit whose ports are the device terminals on the net: the resistors, and one grounded capacitor per node (couplings grounded) |
| `RUN/nets/NET.json` | the figures below, each terminal with its role (driver, sink, load), device, cell instance (a bit cell as `bitcell_rROW_cCOLUMN`) and place, the C-only capacitors by the net at their other end (`substrate` apart from `vssd1`; Magic's own unlabelled nodes as `unnamed`) and the weight of each node |
| `RUN/nets/summary.txt` | the table below |

The capacitance of node i to net O is C_O × w_i / Σw, so a later step can scale each capacitor by its own ratio and spread it again. A sink is a bit cell's access transistor, on a word line its gate and on a bit line its drain or source, where its gate is a word line. The bit cell's dummy transistors on the same net are loads. A sense output's sink is the macro's pin. R far is the resistance from the driver pin (its terminals joined) to the farthest sink, through the poly and contacts of the sink's own cell.

The default study's nets, `farad-window nets build/runs/default --jobs 6` (run of 2026-12-22, Magic 8.3.629, on 6 cores of this machine while CI ran on the other two, 42 s with 17 s of band copies; the time of a net is its band copy, both Magic runs and the checks):

| net | kind | in `held_out` | resistors (of Magic's) | nodes | sinks | R far (Ω) | C-only (fF) | Magic's RC (fF) | RC against C-only | weights | time (s) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|---:|
| `wl_0_3` | word line |  | 531 (667) | 467 | 132 | 1285.8 | 107.179 | 1343.036 | +1153.1% | plan length | 7.5 |
| `wl_1_27` | word line |  | 532 (668) | 468 | 132 | 1285.1 | 107.685 | 622.577 | +478.1% | plan length | 6.3 |
| `wl_0_44` | word line |  | 531 (667) | 467 | 132 | 1285.7 | 107.183 | 1343.036 | +1153.0% | plan length | 8.4 |
| `wl_0_60` | word line | yes | 531 (667) | 467 | 132 | 1285.7 | 107.136 | 1343.036 | +1153.6% | plan length | 8.1 |
| `wl_1_71` | word line |  | 532 (668) | 468 | 132 | 1285.1 | 107.715 | 622.576 | +478.0% | plan length | 6.3 |
| `wl_1_95` | word line | yes | 532 (668) | 468 | 132 | 1285.1 | 107.695 | 622.576 | +478.1% | plan length | 5.9 |
| `wl_0_102` | word line |  | 531 (667) | 467 | 132 | 1285.7 | 107.135 | 1343.035 | +1153.6% | plan length | 8.1 |
| `wl_1_126` | word line |  | 532 (668) | 468 | 132 | 1285.1 | 107.729 | 622.576 | +477.9% | plan length | 6.0 |
| `bl_0_2` | bit line |  | 264 | 265 | 128 | 633.3 | 88.695 | 142.031 | +60.1% | extresist | 10.2 |
| `br_0_13` | bit line |  | 264 | 265 | 128 | 643.2 | 105.045 | 200.973 | +91.3% | extresist | 10.5 |
| `bl_1_20` | bit line | yes | 525 | 526 | 128 | 697.9 | 130.906 | 231.347 | +76.7% | extresist | 11.0 |
| `br_1_31` | bit line |  | 525 | 526 | 128 | 580.9 | 92.423 | 158.327 | +71.3% | extresist | 11.1 |
| `bl_0_35` | bit line | yes | 264 | 265 | 128 | 633.3 | 88.682 | 142.005 | +60.1% | extresist | 9.9 |
| `bl_1_47` | bit line |  | 525 | 526 | 128 | 697.9 | 130.921 | 231.379 | +76.7% | extresist | 10.2 |
| `br_0_58` | bit line |  | 264 | 265 | 128 | 643.2 | 105.046 | 200.973 | +91.3% | extresist | 11.0 |
| `br_1_63` | bit line |  | 525 | 526 | 128 | 580.9 | 92.415 | 158.310 | +71.3% | extresist | 10.3 |
| `dout0[3]` | sense output |  | 3 | 4 | 1 | 128.1 | 9.600 | 17.523 | +82.5% | extresist | 0.8 |
| `dout0[10]` | sense output | yes | 3 | 4 | 1 | 128.1 | 8.451 | 14.842 | +75.6% | extresist | 0.9 |
| `dout0[26]` | sense output |  | 3 | 4 | 1 | 128.1 | 7.021 | 11.738 | +67.2% | extresist | 0.7 |
| `dout1[17]` | sense output |  | 3 | 4 | 1 | 124.7 | 3.729 | 5.848 | +56.8% | extresist | 0.7 |

Magic's own RC netlist carries 1.6 to 12.5 times the capacitance of its C-only run. On the bit lines its total is the C-only total plus the net's couplings once more (`bl_0_35`: 88.68 fF and 53.32 fF of couplings make 142.00 fF), which `extresist` adds to its nodes as capacitance to the substrate while the coupling capacitors stay. On the word lines it also writes the piled-up node capacitances, and the root's negative one is not in the netlist. Timing built on Magic's RC netlist as written would be several times slow, so the networks take their capacitance from the C-only run only. The two ports' word lines differ: `wl_0` couples 37.7 fF to the next row's `wl_0`, while `wl_1` couples 66.9 fF to `vssd1`.

`scripts/nets_hand_check.py RUN --net NET` checks one word line against figures worked out apart from the step. On `wl_0_60` of the default run (2026-12-22), the network's resistance along the met2 line, from the root at x = 133.685 µm to the last met2 node at x = 343.875 µm, is 105.84 Ω, against 106.24 Ω from the kit's met2 sheet resistance (`resist (allm2)/metal2 125` in `sky130A.tech`, 125 mΩ per square) times the 849.9 squares drawn between them (182.72 µm at 0.24 µm and 27.47 µm at 0.31 µm), −0.4%. The driver's stub (its li1 output, contacts and vias) adds 694.75 Ω, and the sinks lie 939.7 to 1285.7 Ω from the driver pin. The capacitance of Magic's windows along a word line of port 0 (86 lines in 24 array windows of the default study, 0.333 fF/µm) times the line's 213.7 µm of met2 in the array gives 71.2 fF, against the net's C-only total of 107.1 fF (+50.5%). The windows hold no poly or diffusion and not the driver's stub, and the difference lies mostly in the couplings to the other word lines (+13.9 fF), the bit cells' own nodes (+7.8 fF) and the substrate (+6.9 fF); the step's records carry no layers, so that part cannot be split further.

A test runs Magic on the committed band of `dout1[17]` (`tests/cases/nets/`), checks that the band copy from the macro equals it byte for byte, and that a label moved off the net is not found. CI extracts the CI study's `wl_0_64` and `bl_1_35` and prints the table.

## Reduced models and SPEF

`farad-window reduce RUN [--lib DIR]` reduces each long net of a run at tt, ss and ff, and `farad-window spef RUN [--lib DIR]` does the same and writes the SPEF. Both read the nets step's networks (`RUN/nets/NET.spice` and `NET.json`) and the corner's library `DIR/sram_drivers_CORNER.lib` (default `build/lib`), whose `bitcell_load` gives the load pins (see Load pins).

Each net is driven at its driver pin, the driver's terminals joined. A word line's driver is `wordline_driver` (`drv_NET/Z`). No edge sees the joined pin: a rising word line charges through the pfet's own stub while the nfet's hangs on as load, and a falling one discharges through the nfet's. So the joined pin fails the direct-run bound of 5% or 2 ps, whichever is larger: with the terminals apart, as extracted, the far cell's falling delay and both its transitions are longer than the reduced models give, by more than the bound (`farad-window:step:bench` on the pending list). The bit lines' drivers, `precharge_0` and `write_column`, have no cell yet, so a bit line is driven from an input port of its own name, and the sense outputs wait for the sense amplifier's cell and are left out of both steps. Each bit cell on the net is one instance of `bitcell_load` named after its row and column (`bitcell_r60_c12`), whose pin (`wl0`, `wl1`, `bl0`, `br0`, `bl1` or `br1` by the net's name) sits on the first of the cell's access-transistor terminals; the cell's other terminals on the net stay inner nodes of the network.

`farad_window.timing.rc` adds the corner's pin capacitances at their nodes and solves the conductance matrix once (sparse LU) for the voltage moments m1 and m2 of every node with the driving point held at one volt. From them come the first three moments of the driving-point admittance, y1 (the total), y2 and y3, the Elmore delay −m1 and the D2M metric ln 2 · m1² / √m2 of each load, and the pi model of O'Brien and Savarino: `c_far` = y2²/y3, `c_near` = y1 − `c_far`, R = −y3²/y2³. A `c_near` below zero by no more than 1e-9 of y1 is round-off and is set to zero. A larger negative value, a moment that is not finite or has the wrong sign, a resistor of zero or less, a node that no resistor joins to the driver, an empty net or a load without its pin capacitance stops the step with the net named. Each net's y1 must equal its C-only total plus its load pins within 0.1%, which holds the pins to the devices' own charge (design review T1). `reduce` writes `RUN/reduce/CORNER.json` with every figure, load by load.

`spef` writes, under `RUN/spef/`:

| file | holds |
|---|---|
| `full.spef` | every word and bit line as a `*D_NET` with every resistor and one grounded capacitor per node, wire only; one file serves every corner |
| `reduced_CORNER.spef` | every word line as a `*R_NET` with `*DRIVER`, `*CELL`, `*C2_R1_C1` (the near capacitance in C2, the far one in C1) and one `*RC` Elmore delay per load, pins included |
| `long_nets.v` | the netlist that both connect: each word line's `wordline_driver` with its inputs on ports `NET_a` and `NET_b`, each bit line's port, and one `bitcell_load` per bit cell with the pins of all its nets |

Each file is read back: a `*D_NET`'s total and its capacitors must equal the sum of the capacitors on the net in Magic's capacitance-only netlist, read directly from its lines, and a `*R_NET`'s total and its pi model that sum plus the corner's pins, each within 0.1%, with an `*RC` line for every load. A line that the reader does not know stops the step with the file and line. Then OpenSTA (`sta/read_spef.tcl` through `farad_window.timing.sta`) reads each file with the corner's library and the netlist, and must print no error or warning and leave no driver unannotated but the ports that the file leaves out (the word-line drivers' inputs, and in a reduced file the bit lines). The step also takes the load that OpenSTA's delay calculation sees at each word line's driver, the Cap column of `report_checks` through it: for `full.spef` it must equal the wire plus the pins at both edges in min and max, and for a reduced file the pi model's total for a rising driver in max delays.

OpenSTA 3.1.0 keeps a `*R_NET`'s pi model for the rising edge of max delays only. A falling driver and min delays see the load pins alone, with no warning. On `wl_0_3` at tt, OpenSTA sees 137.612 fF for a rising driver in max delays and 30.433 fF (its 66 pins) otherwise, against 137.612 fF at every edge from `full.spef`. `tests/test_sta_spef.py` shows the same on one driver and one load: a `*D_NET` of 10 fF into a 2.937 fF pin gives 12.937 fF at every edge, and a `*R_NET` of 10 fF gives 10 fF for max rise and 2.937 fF for the three other cases, which stay in as listed misses. OpenSTA also drops a pi model smaller than the load's pin capacitance. The miss is `farad-window:spef:r_net_edges` on the pending list.

Neither SPEF times a word line in OpenSTA yet. Every word line in `full.spef` holds resistor loops, a segment of the line beside a path through the cells' gate terminals. OpenSTA 3.1.0 opens these loops instead of solving them, prints no warning, and times the far cell several times slow, far past the 10% path bound (`farad-window:step:time` on the pending list). The step's OpenSTA check takes only the load at the driver, which the loops leave unchanged, and compares no arrival at a sink.

The default study's nets at tt (run of 2026-12-22, libraries of this release; the worst Elmore at tt, ss and ff; `spef` took 2.9 s):

| net | y1 (fF) | `c_near` (fF) | R (Ω) | `c_far` (fF) | farthest load | Elmore tt / ss / ff (ps) | D2M tt (ps) |
|---|---:|---:|---:|---:|---|---:|---:|
| `wl_0_3` | 137.61 | 1.556 | 728.5 | 136.06 | `bitcell_r3_c62:wl0` | 102.24 / 96.82 / 106.47 | 71.96 |
| `wl_1_27` | 138.12 | 1.612 | 727.6 | 136.51 | `bitcell_r27_c1:wl1` | 102.38 / 96.99 / 106.57 | 72.02 |
| `wl_0_44` | 137.62 | 1.553 | 728.6 | 136.06 | `bitcell_r44_c62:wl0` | 102.25 / 96.82 / 106.47 | 71.96 |
| `wl_0_60` | 137.57 | 1.553 | 728.6 | 136.02 | `bitcell_r60_c62:wl0` | 102.22 / 96.79 / 106.44 | 71.94 |
| `wl_1_71` | 138.15 | 1.612 | 727.6 | 136.54 | `bitcell_r71_c1:wl1` | 102.40 / 97.01 / 106.59 | 72.04 |
| `wl_1_95` | 138.13 | 1.612 | 727.6 | 136.52 | `bitcell_r95_c1:wl1` | 102.38 / 96.99 / 106.58 | 72.03 |
| `wl_0_102` | 137.57 | 1.553 | 728.6 | 136.02 | `bitcell_r102_c62:wl0` | 102.22 / 96.79 / 106.44 | 71.94 |
| `wl_1_126` | 138.16 | 1.608 | 727.6 | 136.55 | `bitcell_r126_c1:wl1` | 102.42 / 97.03 / 106.61 | 72.05 |
| `bl_0_2` | 106.47 | 3.209 | 248.9 | 103.26 | `bitcell_r127_c2:bl0` | 28.65 / 28.48 / 28.74 | 20.87 |
| `br_0_13` | 122.82 | 4.266 | 196.4 | 118.55 | `bitcell_r127_c13:br0` | 26.66 / 26.52 / 26.73 | 19.63 |
| `bl_1_20` | 164.47 | 3.735 | 250.8 | 160.74 | `bitcell_r0_c20:bl1` | 44.83 / 44.42 / 45.11 | 32.63 |
| `br_1_31` | 125.99 | 4.086 | 196.3 | 121.90 | `bitcell_r0_c31:br1` | 27.32 / 26.99 / 27.54 | 20.10 |
| `bl_0_35` | 106.45 | 3.208 | 248.9 | 103.25 | `bitcell_r127_c35:bl0` | 28.64 / 28.48 / 28.74 | 20.87 |
| `bl_1_47` | 164.49 | 3.736 | 250.8 | 160.75 | `bitcell_r0_c47:bl1` | 44.83 / 44.42 / 45.11 | 32.64 |
| `br_0_58` | 122.82 | 4.257 | 196.6 | 118.56 | `bitcell_r127_c58:br0` | 26.67 / 26.54 / 26.75 | 19.64 |
| `br_1_63` | 125.98 | 4.086 | 196.3 | 121.90 | `bitcell_r0_c63:br1` | 27.32 / 26.99 / 27.54 | 20.10 |

The Elmore delay runs from the joined driver pin and leaves out the driver's own resistance. From that pin a word line takes about 102 ps at tt to its farthest cell, most of it because the whole 138 fF charges through the 695 Ω of the driver's joined li1 output, and a bit line 27 to 45 ps. These figures hold at the joined pin only. From the device that drives the edge, whose stub alone is more than the two joined, a word line's Elmore delay is well above 102 ps, and a bit line's figure joins its drivers' terminals into one port, so from any one of them it is longer. Near the driver sits 1 to 4% of a net's capacitance.

`tests/test_rc.py` holds the reduction to closed forms: a uniform line of 100 segments gives the distributed line's y1 = C, y2 = −RC²/3, y3 = 2R²C³/15, `c_near` = C/6, R = 12R/25, `c_far` = 5C/6 and the far-end Elmore delay RC/2 within 0.03%; a single RC gives `c_near` = 0; and an asymmetric chain gives the moments and delays worked out from its resistance matrix in both orders of its elements. `tests/test_spef.py` checks on that chain that the near capacitance lands in C2 and the far one in C1, which the planted fault `pi_fields_swapped` turns round.

## Cells

| cell | function | transistors | layout in the macro GDS |
|---|---|---|---|
| `wordline_driver` | Z = A & B | `openram_dp_nand2_dec` into `pinv_dec_0` | `sky130_sram_1kbyte_1rw1r_32x256_8_wordline_driver` |
| `pinv_dec_0` | Z = !A | nfet and pfet, 7.0/0.15 µm | `sky130_sram_1kbyte_1rw1r_32x256_8_pinv_dec_0` |
| `openram_dp_nand2_dec` | Z = !(A & B) | nfets 0.74/0.15, pfets 1.12/0.15 µm | `sky130_fd_bd_sram__openram_dp_nand2_dec` |
| `bitcell_load` | none: six input pins with their capacitance | the bit cell's 16 devices | `sky130_fd_bd_sram__openram_dp_cell` |

`netlists` extracts each cell from the macro's GDS with Magic and the kit's set-up, in one Magic session (`magic/extract_cell.tcl`): every label becomes a port, then `extract all` and `ext2spice` with `hierarchy off` and `cthresh 0`, so the flat netlist keeps each device's drain and source areas and perimeters and every wiring capacitor. It writes `build/netlists/CELL.sp` under the cell's name with the schematic's port order and spelling, after netgen (with the kit's `sky130A_setup.tcl`) has matched its devices with the schematic. The schematic comes from the macro's SPICE and goes to `build/netlists/schematic/CELL.sp`. A port of the schematic that the layout does not label, a label that is no port of the schematic, a netgen result other than "Circuits match uniquely", a negative capacitor or a line that does not parse stops the step with the cell, the port, the device class whose count differs or the line named. With `--schematic` the step writes the schematic netlists to `build/netlists/` instead, for comparison. A load cell has no schematic netlist to characterise, so give `characterise` a `--cell` for each driver when you characterise such a folder.

The macro carries its own copy of the NAND with the port order that its instances use (A B Z VDD GND). The copy in `sky130_fd_bd_sram/cells/openram_dp_nand2_dec` lists the same devices with the ports as A B GND VDD Z, which would miswire the composite driver's schematic, so it is only compared with the macro's copy device by device, and the command stops if they differ. Magic reports 250 contacts that the macro's GDS places twice, in cells away from the drivers, and keeps one of each.

The extraction adds to the schematic (run of 2026-12-22, `farad-window netlists`, Magic 8.3.629):

| cell | devices | capacitors | capacitance in all (fF) | on A / B / Z (fF) | drain and source area (µm²) | perimeter (µm) |
|---|---|---|---|---|---|---|
| `pinv_dec_0` | 2 | 6 | 3.776 | 0.467 / – / 1.168 | 8.400 | 58.40 |
| `openram_dp_nand2_dec` | 4 | 13 | 2.194 | 0.469 / 0.462 / 0.590 | 1.636 | 14.72 |
| `wordline_driver` | 6 | 16 | 6.012 | 0.472 / 0.466 / 1.172 | 10.036 | 73.12 |

Most of each cell's capacitance lies between its rails. The wiring on the pins is under 1.2 fF, but the 7 µm drains of the last stage carry 2.1 µm² of junction each, which the schematic netlist leaves out.

### Bit-cell load

The word and bit lines end on bit cells, `sky130_fd_bd_sram__openram_dp_cell`. A long net's own extraction already holds all the wiring inside them, so the load cell `bitcell_load` carries only the charge of the cell's devices (design review T1). `netlists` extracts it as it extracts the drivers, with `port makeall`, `extract all`, `hierarchy off` and `cthresh 0`, from a copy of the cell alone.

The cell carries each pin text twice: `bl0`, `wl0` and the others on datatype 5, and upper-case copies (`BL0`, `WL0` and so on) on datatype 16. Under `port makeall` each copy becomes a port of its own, Magic warns that the two ports of every pin are electrically shorted, and its `.ext` names the nets after the upper-case copies. The copy therefore leaves out the nine texts on datatype 16, and the step stops when Magic still reports two shorted ports. The ports then come out as the layout's lower-case pins in the schematic's order, `bl0 br0 bl1 br1 wl0 wl1 vdd gnd`, and the two storage nets take the schematic's names, `q` and `q_bar`.

netgen compares the extraction with the bit cell's subcircuit in the macro's SPICE, the copy that the macro's instances bind to. The copies in the leaf cell folder differ from it: `.spice` lists 12 devices with other models, and `.lvs.spice` has pass-type pfets of other sizes. The cell alone does not match, and netgen says "Netlists do not match." The rows of the array are mirrored in pairs and overlap at the cell's bottom edge. Each of `bl1` and `br1` has a dummy nfet there (gate and drain on `gnd`, 0.21/0.08 µm), and the cell also draws the mirrored row's dummy, whose diffusion is that row's bit line. In the cell alone that diffusion floats (`a_38_n79#` and `a_400_n79#`). The schematic ties both dummies to the bit line. The step therefore finds, for each floating diffusion, the mirror image of its device across the bottom edge, and joins the diffusion to the pin of that image for netgen only. netgen then says "Circuits match uniquely.", and anything else stops the step. A test places two rows as the array does and checks that Magic leaves no diffusion floating and puts two dummies on each of `bl1` and `br1`. The load netlists keep the floating diffusions as Magic wrote them, since the array's dummy drawn in two cells must load its bit line once.

| file | holds |
|---|---|
| `build/netlists/bitcell_load.sp` | the 16 devices with their drain and source areas and perimeters, and the 8 capacitors that touch none of the six pins (1.437 fF); this is the netlist that sign-off simulates |
| `build/netlists/bitcell_load_whole.sp` | the same devices with all 48 capacitors (7.395 fF), from which the measurement takes each pin's variant |
| `build/netlists/schematic/bitcell_load.sp` | the macro's subcircuit of the bit cell, for netgen |

Within the cell, the pins' nets carry 0.883 (`bl0`), 1.070 (`br0`), 1.164 (`bl1`), 0.851 (`br1`), 1.355 (`wl0`) and 1.685 fF (`wl1`) of wiring, which the nets' own extraction holds (run of 2026-12-22, Magic 8.3.629). Its area in the libraries, 6.162 µm², is its prBoundary box in the macro GDS, 3.12 by 1.975 µm, as for the drivers.

## Corners

| corner | models | vdd (V) | temperature (°C) |
|---|---|---|---|
| tt | `combined/sky130.lib.spice tt` | 1.80 | 25 |
| ss | `combined/sky130.lib.spice ss` | 1.60 | 100 |
| ff | `combined/sky130.lib.spice ff` | 1.95 | −40 |

## Characterisation

One ngspice process serves one cell at one corner, single-threaded in its own folder, because loading the combined models takes about 4.5 s. Each arc gets two copies of the cell in the deck, one whose input rises and one whose input falls. Each input leaves its DC state along a straight ramp (20 to 80% of the swing in 0.6 of the ramp), and every other input is held at vdd. The control loop changes the ramp and the load with `alterparam`, runs the transient and writes one raw file per point. NumPy then measures the 50% delay, the 20 to 80% output transition, and the input's charge over swing on each edge. A failed run, a measurement with no crossing, or an output that has not settled to its rail stops the step with the deck, the point and the log named.

The index is chosen from the error between grid points. Besides the grid, each run simulates the middle of every slew interval, every load interval and every cell of the table, and compares the bilinear interpolation of the table with the simulation. Where a point lies beyond 80% of the bound (5% or 2 ps, the larger), the step adds the midpoint to that index and simulates the new points in a further process, for at most four rounds. A cell that still misses at a corner is left out of that library, and the step prints the row for `signoff/pending` with its measured error.

| Liberty field | from |
|---|---|
| `cell_rise`, `cell_fall` | 50% input to 50% output |
| `rise_transition`, `fall_transition` | 20 to 80% of the output swing |
| `rise_capacitance`, `fall_capacitance` | charge over swing of the input's source, mean over the grid; `capacitance` is their mean |
| `area` | the prBoundary box (235/4) of the cell in the macro GDS |
| `max_capacitance` | the largest load of the index |

The Verilog views carry the function and a `specify` block whose delays are the tt library's `cell_rise` and `cell_fall` at the middle entry of each index; each file's header names the entry. No leakage or internal power is written yet.

### Simulation window

Each cell settles at its own pace, so the step sizes every point's run from the cell itself. Before the first round, a probe process simulates the lightest and the heaviest load of the index at four of its slews (the first, the last and two between them) in a long window of 2 ns, three ramps and 200 ps per fF. It measures how long after the edge starts each output takes to come within 2% of its rail for good, and writes these settle times to `probe/settle.json` in the run folder of the cell and corner. The rounds read them from there, and a missing or damaged file stops the step with the file named.

A point's window is 1.5 times its settle time, or 1.5 times its ramp where that is longer. The settle time is read linearly in slew and load between the probe's points and taken over both edges and all arcs. The time step stays within a tenth of the ramp (0.2 to 5 ps) over the whole window, which now ends soon after the outputs settle. Because each edge starts from its DC state, no edge depends on how far the one before it had settled, which matters for `wordline_driver`, whose internal node settles after its output. If a window is still too short, the settle check stops the step as before. Each round prints the largest share of its window that an output needed, and you should expect about two thirds. In the run below it stayed between 68 and 73%.

The table compares the sized windows with the fixed windows of commit cada7cb, which gave each edge 1 ns, three ramps and 25 ps per fF in one copy per arc. Both ran back to back on 2026-12-22 on the same two cores of this machine, each with `taskset -c 4,5 farad-window characterise --netlists NETLISTS --jobs 2`, where NETLISTS held the schematic netlists that `farad-window netlists` wrote.

| cell and corner | fixed windows, ngspice time (s) | sized windows, ngspice time (s) |
|---|---:|---:|
| `pinv_dec_0` tt | 46.2 | 34.6 |
| `openram_dp_nand2_dec` tt | 67.1 | 51.9 |
| `wordline_driver` tt | 43.5 | 25.5 |
| `pinv_dec_0` ss | 38.7 | 26.6 |
| `openram_dp_nand2_dec` ss | 49.3 | 43.1 |
| `wordline_driver` ss | 50.5 | 31.7 |
| `pinv_dec_0` ff | 37.0 | 26.8 |
| `openram_dp_nand2_dec` ff | 68.4 | 53.1 |
| `wordline_driver` ff | 46.2 | 26.5 |
| all nine | 446.9 | 319.9 |

Over all rounds, the sized windows need 1.5 million time points against 10.8 million. Most of the remaining time is fixed. Each process loads the models in about 4.5 s, and the probe adds one process to each cell and corner. Each point reloads the circuit in about 14 ms. At all 6704 grid values that the two runs share, the delays and transitions agree within 0.5% or 0.5 ps. The largest difference is −0.38 ps (−1.95%), on the rise transition of `pinv_dec_0` at tt, slew 0.05 ns and load 0.00525 pF.

### Schematic against extracted netlists

The drivers are characterised from their extracted netlists. `scripts/netlist_change.py` compares the libraries of both netlists at an input slew of 0.1 ns, on the arc from A, at three loads: the lightest of the index, the load the cell drives in the macro, and the heaviest. A word line is taken as 0.1391 pF (107.1 fF of wire from Magic's capacitance-only extraction and 64 bit-cell pins of 0.5 fF, design review S3), and the NAND's load is the input capacitance of `pinv_dec_0` in the same library. The schematic side was built with `farad-window netlists --schematic` and `characterise` into a folder of its own, the extracted side by `farad-window netlists` and `characterise`, both with the code of this release on 2026-12-22:

| cell | corner | load (pF) | delay rise, schematic / extracted (ps) | change | delay fall (ps) | change | slew rise (ps) | change | slew fall (ps) | change |
|---|---|---|---|---|---|---|---|---|---|---|
| openram_dp_nand2_dec (A) | tt | lightest 0.0005 | 34.1 / 50.0 | +46.7% | 29.5 / 44.8 | +51.8% | 27.9 / 38.8 | +39.0% | 21.9 / 31.9 | +45.9% |
| openram_dp_nand2_dec (A) | tt | pinv_dec_0 input 0.0191 | 142.6 / 150.1 | +5.2% | 132.5 / 139.7 | +5.4% | 145.1 / 155.4 | +7.1% | 122.7 / 131.3 | +7.0% |
| openram_dp_nand2_dec (A) | tt | heaviest 0.1 | 539.6 / 547.1 | +1.4% | 502.4 / 509.6 | +1.4% | 731.6 / 742.1 | +1.4% | 614.0 / 622.9 | +1.4% |
| pinv_dec_0 (A) | tt | lightest 0.0005 | 30.1 / 41.1 | +36.9% | 6.4 / 13.7 | +113.2% | 20.1 / 28.2 | +40.1% | 12.6 / 17.0 | +34.8% |
| pinv_dec_0 (A) | tt | word line 0.1391 | 153.8 / 157.9 | +2.7% | 76.3 / 77.9 | +2.1% | 157.5 / 163.1 | +3.5% | 59.1 / 60.4 | +2.3% |
| pinv_dec_0 (A) | tt | heaviest 0.5 | 424.8 / 429.0 | +1.0% | 173.6 / 175.0 | +0.8% | 552.1 / 557.8 | +1.0% | 176.3 / 178.1 | +1.0% |
| wordline_driver (A) | tt | lightest 0.0005 | 155.4 / 178.6 | +14.9% | 139.9 / 157.5 | +12.6% | 25.3 / 35.2 | +39.2% | 21.6 / 27.3 | +26.7% |
| wordline_driver (A) | tt | word line 0.1391 | 291.2 / 311.3 | +6.9% | 218.9 / 234.8 | +7.3% | 170.4 / 178.1 | +4.5% | 77.5 / 82.6 | +6.6% |
| wordline_driver (A) | tt | heaviest 0.5 | 563.9 / 584.4 | +3.6% | 328.5 / 346.7 | +5.5% | 558.6 / 564.8 | +1.1% | 193.4 / 198.2 | +2.5% |
| openram_dp_nand2_dec (A) | ss | lightest 0.0005 | 42.1 / 61.6 | +46.1% | 47.9 / 68.1 | +42.1% | 31.6 / 43.6 | +37.8% | 27.1 / 40.5 | +49.6% |
| openram_dp_nand2_dec (A) | ss | pinv_dec_0 input 0.0187 | 171.1 / 181.5 | +6.1% | 196.5 / 209.3 | +6.5% | 181.0 / 195.3 | +7.9% | 197.7 / 213.5 | +8.0% |
| openram_dp_nand2_dec (A) | ss | heaviest 0.1 | 680.8 / 691.2 | +1.5% | 809.2 / 821.9 | +1.6% | 931.4 / 945.8 | +1.5% | 1013.9 / 1029.7 | +1.6% |
| pinv_dec_0 (A) | ss | lightest 0.0005 | 37.3 / 51.6 | +38.3% | 17.5 / 26.8 | +53.2% | 23.0 / 32.3 | +40.3% | 13.6 / 19.3 | +42.1% |
| pinv_dec_0 (A) | ss | word line 0.1391 | 189.2 / 195.3 | +3.2% | 96.7 / 98.8 | +2.2% | 201.4 / 209.6 | +4.1% | 72.6 / 75.3 | +3.7% |
| pinv_dec_0 (A) | ss | heaviest 0.5 | 538.1 / 544.2 | +1.1% | 227.9 / 230.2 | +1.0% | 705.2 / 713.4 | +1.2% | 241.4 / 244.2 | +1.2% |
| wordline_driver (A) | ss | lightest 0.0005 | 227.7 / 267.4 | +17.4% | 178.8 / 205.2 | +14.8% | 38.5 / 54.9 | +42.6% | 27.0 / 35.7 | +32.1% |
| wordline_driver (A) | ss | word line 0.1391 | 418.7 / 452.9 | +8.2% | 284.0 / 307.4 | +8.2% | 227.1 / 239.3 | +5.4% | 103.3 / 110.5 | +7.0% |
| wordline_driver (A) | ss | heaviest 0.5 | 772.2 / 807.7 | +4.6% | 431.5 / 458.0 | +6.1% | 718.1 / 727.7 | +1.3% | 263.5 / 270.2 | +2.5% |
| openram_dp_nand2_dec (A) | ff | lightest 0.0005 | 29.1 / 42.4 | +45.7% | 15.9 / 27.5 | +73.6% | 25.5 / 35.7 | +39.7% | 18.8 / 26.4 | +40.4% |
| openram_dp_nand2_dec (A) | ff | pinv_dec_0 input 0.0194 | 130.3 / 136.5 | +4.7% | 97.4 / 101.7 | +4.5% | 132.4 / 140.8 | +6.3% | 86.8 / 91.6 | +5.5% |
| openram_dp_nand2_dec (A) | ff | heaviest 0.1 | 487.4 / 493.6 | +1.3% | 343.8 / 348.3 | +1.3% | 655.3 / 663.9 | +1.3% | 409.0 / 414.4 | +1.3% |
| pinv_dec_0 (A) | ff | lightest 0.0005 | 25.5 / 33.4 | +30.9% | -4.0 / 1.0 | -124.3% | 17.3 / 24.0 | +38.2% | 11.7 / 14.8 | +26.6% |
| pinv_dec_0 (A) | ff | word line 0.1391 | 129.5 / 132.4 | +2.3% | 54.7 / 56.0 | +2.3% | 130.3 / 134.1 | +3.0% | 51.1 / 51.8 | +1.5% |
| pinv_dec_0 (A) | ff | heaviest 0.5 | 349.4 / 352.4 | +0.8% | 126.6 / 127.5 | +0.7% | 454.2 / 458.3 | +0.9% | 125.3 / 126.4 | +0.8% |
| wordline_driver (A) | ff | lightest 0.0005 | 115.0 / 129.5 | +12.6% | 118.3 / 130.6 | +10.5% | 17.6 / 24.3 | +38.3% | 19.6 / 23.3 | +19.2% |
| wordline_driver (A) | ff | word line 0.1391 | 218.0 / 230.8 | +5.8% | 178.4 / 190.0 | +6.5% | 136.3 / 141.5 | +3.8% | 61.6 / 65.5 | +6.4% |
| wordline_driver (A) | ff | heaviest 0.5 | 438.9 / 451.8 | +2.9% | 259.5 / 273.1 | +5.3% | 457.6 / 462.0 | +0.9% | 141.2 / 145.2 | +2.8% |

The drains' junctions and the wiring slow every light load by 30 to 50% (the inverter's fall at ff moves from −4.0 to 1.0 ps, where a share means little). At a word line's load the complete driver is 6 to 8% slower in delay and 4 to 7% in slew, and at the heaviest load 1 to 6%.

### Load pins

`characterise` measures the pins of `bitcell_load` in one ngspice process per corner (`decks/bitcell_load.sp`), with the same models, voltage and temperature as the drivers. Each pin gets one copy of the cell for each stored state, `q0` (`q` low) and `q1` (`q` high), set by `.nodeset`. Each copy is the whole extracted cell with every capacitor of that pin's net left out and the other capacitors kept. While a word line is measured, the other word line is off and the four bit lines are held at vdd, as after precharge. While a bit line is measured, both word lines are off and the other bit lines are at vdd.

Two methods measure each copy:

| method | what | gives |
|---|---|---|
| charge over swing | the pin ramps from 0 to vdd in 200 ps, holds for 2 ns, falls back in 200 ps and holds for 2 ns; the source current is integrated over each edge and its hold, at a 1 ps step | `rise_capacitance`, `fall_capacitance` |
| small-signal sweep | at 41 bias points from 0 to vdd, C = −Im(I) / (2π f V) at 1 MHz with 1 V of AC drive, integrated over the bias by the trapezoid rule and divided by vdd | the same mean capacitance over the swing, from the operating points alone |

The library takes, on each edge, the larger of the two stored states, and `capacitance` is the mean of the two edges. Both methods must agree within 2% on every pin, state and edge; otherwise the step stops. The step also stops when a copy's stored state flips (the net held high must stay above vdd/2 and the other below it, through the transient and at every bias point), when a charge or a small-signal capacitance has the wrong sign, or when a raw file is missing, damaged or lacks a vector. The step writes both methods' values to `build/char/CORNER/bitcell_load/pins.json`, and `farad_window.timing.load.pin_capacitances(LIBRARY)` reads the six pins' capacitances in farads back from a written library.

The pins of the run of 2026-12-22, in fF (capacitance, with the rise and fall values where they differ):

| pin | tt | ss | ff |
|---|---:|---:|---:|
| `bl0` | 0.1388 | 0.1343 | 0.1415 |
| `br0` | 0.1388 | 0.1343 | 0.1415 |
| `bl1` | 0.2622 (0.2622 / 0.2623) | 0.2507 | 0.2700 |
| `br1` | 0.2622 (0.2622 / 0.2623) | 0.2507 | 0.2700 |
| `wl0` | 0.4611 | 0.3532 | 0.5450 |
| `wl1` | 0.4611 | 0.3532 | 0.5450 |

The two stored states differ on the word lines only. `wl0` takes 0.4289 fF with `q` low and 0.4611 fF with `q` high at tt (0.3433 and 0.3532 fF at ss, 0.4914 and 0.5450 fF at ff), because the drain-only pfet on its gate sits on `q` and is on while `q` is high: with that pfet left out of the netlist, both states give 0.3967 fF at tt. `wl1` is the same with the states swapped. The bit lines differ between the states by 0.0001 fF at most. `bl1` and `br1` are about twice `bl0` and `br0` because each carries an edge dummy besides its access transistor: with the dummy left out, `bl1` gives 0.1311 fF at tt.

The small-signal sweep lies within 0.015% of the charge over swing at tt, 0.027% at ss and 0.010% at ff, so the 200 ps edge is quasi-static for these pins. One ngspice process took 8.3, 7.9 and 8.2 s at tt, ss and ff, beside the drivers' runs, and the cells' build (`farad-window netlists` and `farad-window characterise --jobs 3`) took 105 s on three cores of this machine, with 27 ngspice processes.

For comparison, `scripts/bitcell_whole.py` measures the word line `wl0` at tt on the whole extracted cell, wiring kept, by both methods: 1.7781 fF with `q` low and 1.8082 fF with `q` high, against 0.4289 and 0.4611 fF on the devices alone. Loading a word line with the whole cell would count about 1.35 fF of wire per cell a second time.

## Results

These figures come from the sign-off of the CI run of commit e9d4c9e on a clean clone, pinned to 2 cores.

| check | result |
|---|---|
| liberty (OpenSTA and Yosys read, views agree) | pass, 48 items |
| logic (extracted transistors against Verilog and Liberty) | pass, 18 items; `bitcell_load` has no output to simulate |
| arcs (delay, slew and pin capacitance against fresh ngspice runs of the extracted netlists, on and between grid points) | pass, 141 items; `bitcell_load` has no arc, so its pins are not judged here (`farad-window:cell:bitcell_load_pins` on the pending list; the small-signal sweep of Load pins stands in) |
| reference (kit median) | not applicable: the kit ships no table for these cells at any corner; the method is judged on the kit's own cells instead (see Kit calibration: tt 8.14%, ss 8.69%, ff 20.28% and left out) |
| rebuilt (committed `lib/` and `verilog/` against the build) | pass, 7 items |
| faults (eleven patches planted in a copy) | pass, 11 items: `leaf_port_order` caught by netgen in `farad-window netlists --cell wordline_driver`; `magic_port_order` caught by `test_extracted_netlists_keep_the_schematic_port_order_and_match`, since sign-off's logic check binds pins by name and does not see it (`farad-window:fault:magic_port_order` on the pending list); `couplings_left_off_the_network` by `test_sense_output_from_its_band_copy`; `pi_fields_swapped` by `test_near_capacitance_goes_to_c2_and_far_to_c1`; `coupling_into_ground_twice`, `permittivity_doubled`, `lateral_coefficient_doubled`, `extrapolation_levels_swapped`, `snapped_shapes_left_touching`, `ghost_plane_dropped` and `walls_at_window_margin` caught by `test_two_plates`, `test_plate_over_substrate`, `test_lateral_plates_along_x`, `test_wire_pair_label_within_half_a_percent`, `test_far_shape_that_would_touch_another_conductor_keeps_its_edges`, `test_same_labels_on_one_two_and_three_ranks[array]` and `test_wire_pair_label_within_half_a_percent` again |
| mapping (Yosys maps a 2-to-4 predecode to each library) | project test, pass; ABC's classic `map` is used because its default `&nf` mapper crashed on these libraries, which have no buffer cell |

`.ci/run` on a clean clone of commit e9d4c9e, pinned to 2 cores with an empty `HOME`, took 1156 s and printed the time of each stage. The budget is the architecture's; stages that are not built yet have no time.

| stage | work | budget on 2 cores | measured on 2 cores |
|---|---|---|---|
| set-up and unit tests | venv, pip install, 700 tests and 6 listed misses, with the closed-form, lateral, wire-pair, crop, rank, open-space, extraction, window, net and SPEF cases | 5 min and 5 min | 560 s |
| windows | plan, cut and Magic extraction of 3 small windows, their labels from G and G/2 in open space, and compare | 12 min | 174 s |
| nets | `wl_0_64` and `bl_1_35`: band copies, Magic's RC and C-only runs, spread and checks; after the cells, their reduction at three corners, SPEF and OpenSTA's reads | 8 min | 13 s and 1 s |
| cells | Magic extraction and netgen match of the three drivers and the bit cell, their characterisation at three corners | 10 min | 166 s |
| benches and paths | reduced-model benches and timed paths (the Yosys map runs among the unit tests) | 5 min | not built |
| sign-off | `signoff run signoff/sram.toml` with its eleven faults | 5 min | 116 s |
| calibration | `signoff extract` and characterisation of the two kit cells at three corners, and `signoff run signoff/kit_calibration.toml` | none set | 127 s |
| total | | 50 min | 1156 s |

The whole run stays within the 60 minutes that CI allows. The CI nets gave `wl_0_64` 531 resistors (of Magic's 667), 467 nodes, 107.334 fF and 1285.7 Ω to its farthest sink, and `bl_1_35` 525 resistors, 526 nodes, 130.911 fF and 697.9 Ω, within 0.2% of the default study's nets of the same kind.

The 8-core build of commit ef07315 (`farad-window netlists` and `farad-window characterise --jobs 8`, run of 2026-12-22) ran 24 ngspice processes, a settle probe and one to two rounds for each cell and corner, in 65.9 s of wall time. Each cell's index grew from its starting grid until every check point lay within 80% of the bound:

| cell | corner | processes | ngspice time (s) | index (slews x loads) |
|---|---|---|---|---|
| `pinv_dec_0` | tt | 3 | 26.8 | 11 x 12 |
| `pinv_dec_0` | ss | 3 | 24.4 | 11 x 10 |
| `pinv_dec_0` | ff | 3 | 25.9 | 12 x 11 |
| `openram_dp_nand2_dec` | tt | 3 | 34.8 | 10 x 8 |
| `openram_dp_nand2_dec` | ss | 3 | 36.5 | 10 x 8 |
| `openram_dp_nand2_dec` | ff | 3 | 40.2 | 12 x 9 |
| `wordline_driver` | tt | 2 | 28.0 | 8 x 7 |
| `wordline_driver` | ss | 2 | 30.7 | 8 x 7 |
| `wordline_driver` | ff | 2 | 28.2 | 8 x 7 |

Refinement added points on both axes. The extracted netlists ended with smaller indexes than the schematic netlists built with the same code on 2026-12-22 (the NAND at tt 10 x 8 against 15 x 10, the inverter at tt 11 x 12 against 13 x 13).

## Kit calibration

The kit calibration tells you how close this characterisation method comes to the kit's own tables. It characterises two of the kit's standard cells, `sky130_fd_sc_hd__inv_2` and `sky130_fd_sc_hd__nand2_1`, at tt, ss and ff with the same code as the drivers (`characterise`, `Cell` and `Arc`, and `write_library`). Sign-off's reference check then compares the delays and slews with the kit's tables at the same corners.

You build and judge it from the checkout:

```
signoff extract signoff/kit_calibration.toml        # build/extracted/CELL.spice
farad-window characterise --set kit_calibration     # build/lib/kit_calibration_CORNER.lib
signoff run signoff/kit_calibration.toml
```

`signoff extract` writes each cell's netlist from the kit's layout with wiring capacitance only (`parasitics = "c"`), and the step characterises exactly that netlist, which is the one sign-off simulates. The well pins VPB and VNB are tied to their rails and written as `nwell` and `pwell` pg_pins. The area is the cell's SIZE in the kit's LEF. When a netlist is missing, the step stops before any run and names the file and the command that writes it. The cells get no Verilog view.

The kit's 7 by 7 grid is too coarse for sign-off's 5% bound between grid points, so the cells start from an index of their own, and the refinement rounds add points as they do for the drivers. The slews span the drivers' range from 10 ps, and the loads reach about fifty times each cell's input capacitance (4.7 fF for `inv_2` and 2.4 to 2.5 fF for `nand2_1` at tt).

| cell | starting slews (ns) | starting loads (pF) |
|---|---|---|
| `sky130_fd_sc_hd__inv_2` | 0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0, 1.5 | 0.0005, 0.003, 0.008, 0.02, 0.04, 0.08, 0.15, 0.25 |
| `sky130_fd_sc_hd__nand2_1` | 0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0, 1.5 | 0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.07, 0.12 |

On 2 cores the build ran 11 ngspice processes in 156 s of wall time, and every index ended within 80% of the bound at each check point:

| cell | corner | processes | ngspice time (s) | index (slews x loads) |
|---|---|---|---|---|
| `sky130_fd_sc_hd__inv_2` | tt | 2 | 40.0 | 12 x 11 |
| `sky130_fd_sc_hd__inv_2` | ss | 2 | 35.7 | 10 x 11 |
| `sky130_fd_sc_hd__inv_2` | ff | 2 | 50.5 | 13 x 13 |
| `sky130_fd_sc_hd__nand2_1` | tt | 2 | 50.5 | 10 x 10 |
| `sky130_fd_sc_hd__nand2_1` | ss | 1 | 29.0 | 8 x 8 |
| `sky130_fd_sc_hd__nand2_1` | ff | 2 | 64.2 | 11 x 12 |

The medians below are the figures `kit_median_error_CORNER_extracted_pct` of `report.json` from the run of 2026-12-22, `signoff run signoff/kit_calibration.toml` with the libraries of all three corners listed. Sign-off allows at most 10%.

| corner | kit median error (%) | table entries | result |
|---|---:|---:|---|
| tt | 8.14 | 1328 | within the bound |
| ss | 8.69 | 952 | within the bound |
| ff | 20.28 | 1732 | past the bound, left out |

At ff the rising output is the slow side. In that run's `models/reference.ff.csv`, the median `cell_rise` of each arc lies 20 to 21% and the median `rise_transition` about 24% above the kit's, while `fall_transition` lies 2 to 11% above. The method and the netlists are the same at every corner, so the gap most likely lies between the combined device models and the models that the kit's ff tables came from. It was not traced further, and it stands as measured. The ff library is left out of `signoff/kit_calibration.toml` and stands on `signoff/pending` as `kit_calibration:liberty:ff/present`, with its median and the run. It is still built and committed, and `[[rebuilt]]` compares it with each fresh build. With ff left out, the run of 2026-12-22 ended with `SIGNOFF OPEN kit_calibration (not signed off): 4 passed; open: liberty; not applicable: lock, spec, goals, faults`, and the only open item is liberty's `ff/present`.

To read the medians of a report, and the pending row of each corner that sign-off failed, run `python -m farad_window.timing.calibration [REPORT]` (default `build/signoff/kit_calibration/report.json`). Run it on a report whose configuration still lists that corner's library. `tests/test_calibration.py` checks that every corner left out of the configuration stands on the pending list with its median, and no other.

In CI the calibration stage took 158 s for the extraction and characterisation and 5 s for its sign-off on 2 cores, run alone on 2026-12-22, so it adds about 3 minutes to the run.

## Sign-off and the pending list

`signoff/sram.toml` configures `signoff` as kind `models` on kit `sky130`, with the three corners, the four cells, their netlists from `build/netlists/` and their Verilog views. Sign-off reads `bitcell_load` in every corner's library, with OpenSTA and Yosys, and finds its pins equal to those of its netlist and Verilog view, and `rebuilt` compares its view and libraries with the build. It judges nothing else of the cell: the logic check prints "note: no output, so no logic to simulate: bitcell_load", and the arcs check prints "note: no Liberty arc to simulate: bitcell_load" and simulates none of its pin capacitances, since it measures a pin's capacitance only on an arc. The project's own comparison of the two methods (see Load pins) stands in for that. With the cell listed, `signoff run signoff/sram.toml` on 2026-12-22 (three cores, 79 s) ended with `SIGNOFF PASS sram: 5 passed; not applicable: lock, reference, spec, goals`, with 48 liberty, 18 logic, 141 arcs, 7 rebuilt and 10 faults items, the drivers' items the same as before. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `signoff/pending` lists every part of the design that is not built or not met yet, a key and its reason a line; `python -m farad_window.pending` prints it and fails when a row would hold an accuracy check open.

Eleven planted faults go with this release, each a patch in `tests/faults/` that `signoff run` applies to a copy of the project, where the fault's command must fail:

| patch | plants | must fail |
|---|---|---|
| `leaf_port_order.patch` | `netlists` instantiates the leaf cell folder's copy of the NAND, so the composite driver's schematic is miswired | netgen's comparison in `farad-window netlists --cell wordline_driver` |
| `magic_port_order.patch` | `netlists` writes each extracted subcircuit in Magic's port order | `tests/test_extracted.py::test_extracted_netlists_keep_the_schematic_port_order_and_match` (sign-off's logic check binds pins by name and passes it; see the pending list) |
| `couplings_left_off_the_network.patch` | `nets` spreads only the capacitance to the substrate over the network | the 0.1% total check, in `tests/test_nets_band.py::test_sense_output_from_its_band_copy` |
| `pi_fields_swapped.patch` | `spef` writes the pi model's far capacitance in C2 and the near one in C1 | `tests/test_spef.py::test_near_capacitance_goes_to_c2_and_far_to_c1` |
| `coupling_into_ground_twice.patch` | `capmatrix` adds each coupling into the ground capacitance a second time | `tests/test_solver.py::test_two_plates` |
| `permittivity_doubled.patch` | the solver assembles twice the permittivity of the PSG and field oxide, which lie under met1 | `tests/test_solver.py::test_plate_over_substrate` |
| `lateral_coefficient_doubled.patch` | the solver assembles twice the coefficient of every edge along x, which only a field along x can see | `tests/test_lateral.py::test_lateral_plates_along_x`, while the case along y and the vertical cases pass |
| `extrapolation_levels_swapped.patch` | the label extrapolates from G/2 back towards G instead of beyond G/2 | `tests/test_accuracy.py::test_wire_pair_label_within_half_a_percent` |
| `snapped_shapes_left_touching.patch` | a far shape snapped onto another conductor keeps its lattice edges | `tests/test_subdomains.py::test_far_shape_that_would_touch_another_conductor_keeps_its_edges` |
| `ghost_plane_dropped.patch` | each rank leaves out the planes beyond its block | `tests/test_ranks.py::test_same_labels_on_one_two_and_three_ranks[array]` |
| `walls_at_window_margin.patch` | the domain's walls stand 2 µm beyond the window | `tests/test_accuracy.py::test_wire_pair_label_within_half_a_percent` |

The committed libraries in `lib/` and views in `verilog/` are small samples written by `farad-window characterise`; sign-off compares them with a fresh build.

# farad-window

farad-window tells you how far Magic's capacitance extraction can be trusted on the sky130 SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8`, and what its error means for timing. The full kit cuts windows from the macro's GDS, extracts them with Magic, labels them with its own field solver, reduces the long nets (word lines, bit lines, sense-amplifier outputs) to Elmore and pi models, and times them in OpenSTA against ngspice. Two parts are built so far. At the timing end you get the macro's word-line driver and its two stages, as transistor netlists from the kit and as NLDM Liberty and Verilog characterised in ngspice at three corners. At the extraction end you get the first steps of the study: windows planned over the macro, cut from its GDS with KLayout, extracted with Magic, labelled by the kit's field solver and compared with Magic. The labels are not converged yet (see Grid spacing). Everything else stands on `signoff/pending`.

## What you need

| tool | used for | seen here |
|---|---|---|
| ngspice | characterisation, and sign-off's fresh runs | ngspice-45 |
| Yosys | the mapping test, and sign-off's Liberty read | 0.69 |
| OpenSTA (`sta`) | sign-off's Liberty read | 3.1.0 |
| KLayout (Python module `klayout`) | cell areas, the macro's connectivity and the window cut | 0.30 |
| Magic | window extraction, and net extraction in a later step | 8.3.629 |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off | 1.6c |

The kit must lie under `$PDK_ROOT` (`sky130A` and `sky130_fd_bd_sram`). Python packages come from PyPI into `.venv`: NumPy, SciPy and pyamg (the solver), spicelib (raw files), klayout and pytest. Every package that the project asked for was served.

## Two commands

```
./build.sh      # set-up, netlists, characterisation of every cell at tt, ss and ff
./test.sh       # set-up and the project tests
```

Both create `.venv` with Debian's Python and install the kit into it, and install the Debian packages `python3-venv`, `patch` and `git` where they are missing. Run them from anywhere; they work in the checkout. Then judge the build with `signoff run signoff/sram.toml`. CI (`.ci/run`) runs the tests, plans, cuts, extracts, labels and compares the CI windows, makes a fresh build, runs the sign-off and prints `signoff/pending`.

You can run the steps alone with the front end, which is installed in `.venv/bin/farad-window`:

| command | writes |
|---|---|
| `farad-window netlists [--cell NAME]` | `build/netlists/CELL.sp`, one subcircuit per cell |
| `farad-window characterise [--cell NAME] [--corner tt]` | `build/lib/sram_drivers_CORNER.lib`, `build/verilog/CELL.v`, run folders in `build/char/` |
| `farad-window plan STUDY [--run RUN]` | `RUN/windows.json`, the tiles and windows of a study (`RUN` defaults to `build/runs/STUDY`) |
| `farad-window cut RUN` | `RUN/win/ID.gds` and `RUN/win/ID.json` for each window, and `RUN/macro.l2n`, the macro's connectivity |
| `farad-window extract RUN [--jobs N]` | `RUN/magic/ID.spice`, `ID.csv` and `ID.json` for each window, and a table of the windows |
| `farad-window label RUN [--jobs N]` | `RUN/label/ID.npz` for each small window: the masters' columns of the Maxwell matrix |
| `farad-window compare RUN` | `RUN/compare.csv` and `RUN/compare_summary.csv`: Magic against the labels, with MAPE and MRSE |

Give `--kit` to use a kit folder other than `$PDK` (default `sky130A`). Run the commands from the checkout, which holds the deck templates in `decks/` and the Magic script in `magic/`.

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
| `[[window]]` | one window: `tile = [6, 5]`, `size = "small"`, `slot = 1` |
| `[masters]` | masters per window of a size class, such as `small = 4` (default 4) |
| `unknowns` | the most unknowns that one solver domain may have (default 15 000 000) |
| `spacing` | the solver's grid spacing in µm (default `h_max`, 0.00875) |

An unknown key, region or size class, a missing seed, or more tiles than a region has stops `plan` with the file and the key. `studies/ci.toml` fixes the CI sample: two small windows inside the bit-cell array and one over a sense amplifier.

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

`.ci/run` labels each CI window with 4 masters on a graded grid, 0.07 µm near the masters and 0.4 µm farther than 0.5 µm, two windows at a time on the 2 cores (CI run of commit e221771):

| window | masters | grid | unknowns | snapped shapes | set-up (s) | each solve (s) | iterations | largest asymmetry | label (s) | peak (MB) |
|---|---|---|---|---|---|---|---|---|---|---|
| `t06_05_s1` | `br_1_34`, `br_0_35`, `bl_1_35`, `wl_0_64` | 361 x 491 x 85 | 13 226 546 | 36 of 186 | 229.9 | 258 to 300 | 15 to 16 | 1.7e-9 | 1338.9 | 7350 |
| `t04_07_s4` | `br_1_17`, `bl_0_17`, `wl_1_95`, `wl_0_96` | 354 x 498 x 85 | 13 079 574 | 33 of 178 | 232.8 | 265 to 309 | 15 to 16 | 6.5e-10 | 1371.2 | 7257 |
| `t04_00_s1` | `vssd1_1`, `bl_out_8`, `br_out_8`, `s_en0_1` | 103 x 107 x 71 | 751 739 | 2 of 16 | 9.3 | 11.5 to 13.0 | 16 to 17 | 2.0e-9 | 58.5 | 514 |

The set-up (grid, permittivity, assembly and AMG set-up) takes about 17 µs per unknown and each solve about 21 µs per unknown with two workers on two cores, and the label and compare stage took 1400 s. The array windows need three times the unknowns of the first solver's ungraded grid (4.0 M), because the cells grade towards edges 5 nm apart (design review H2); a worker peaked at 7.35 GB, 556 bytes per unknown. No far conductor was left without a node. The totals that `compare` found, with the labels' own grid error still in them:

| window | master | main layer | Magic (fF) | label (fF) | e |
|---|---|---|---|---|---|
| `t06_05_s1` | `br_1_34` | met1 | 1.4994 | 1.5989 | −6.2% |
| `t06_05_s1` | `br_0_35` | met1 | 1.8983 | 1.9766 | −4.0% |
| `t06_05_s1` | `bl_1_35` | met1 | 1.9015 | 1.9362 | −1.8% |
| `t06_05_s1` | `wl_0_64` | met2 | 1.3014 | 1.4599 | −10.9% |
| `t04_07_s4` | `br_1_17` | met1 | 1.4974 | 1.6002 | −6.4% |
| `t04_07_s4` | `bl_0_17` | met1 | 1.4711 | 1.4930 | −1.5% |
| `t04_07_s4` | `wl_1_95` | met2 | 1.2949 | 1.4363 | −9.8% |
| `t04_07_s4` | `wl_0_96` | met2 | 1.6237 | 1.7532 | −7.4% |
| `t04_00_s1` | `vssd1_1` | li1 | 0.1562 | 0.1788 | −12.6% |
| `t04_00_s1` | `bl_out_8` | met1 | 0.7799 | 0.9227 | −15.5% |
| `t04_00_s1` | `br_out_8` | met1 | 0.7607 | 0.8694 | −12.5% |
| `t04_00_s1` | `s_en0_1` | met1 | 0.0502 | 0.1102 | −54.4% |

Over the 12 totals MAPE is 11.9% and MRSE 0.032, and over the 132 couplings of at least 1% MAPE is 30.6% and MRSE 0.175. Read these as a test of the flow, not as Magic's error. The 0.07 µm grid puts the wire pair's total 5.7% high and the conformal case's li1 total 1.3% high, and the coefficient offsets, which come in a later issue, are not yet beside them. The labels of the array masters fell by 1.9 to 3.1% from those on the ungraded grid of the first solver (CI run of commit cec3e2c), so at 0.07 µm the grid alone moves these labels by a few percent. As a check of scale, a lone 3 µm wide met1 wire over the substrate gives 159.6 aF/µm in the solver at 0.00875 µm and 158.5 aF/µm from Magic's area and perimeter coefficients.

Both array windows lose area to slivers, all of it within one minimum width of their edges. The design review asked that an interior array window lose none, so that test fails and stands on `signoff/pending` (`farad-window:review:R6`).

### Default study

`studies/default.toml` draws 6 array, 3 decoder, 2 column and 3 control tiles and keeps at most 14 large, 32 medium and 56 small windows. A run of `plan`, `cut` and `extract` on it (8-core machine, 6 Magic processes) gave:

| size class | windows | conductors | removed area (µm²) | Magic time (s) |
|---|---|---|---|---|
| large | 14 | 2209 | 13.862 | 12.2 |
| medium | 32 | 1197 | 14.137 | 23.7 |
| small | 56 | 1072 | 32.209 | 35.7 |

One small window (`t00_00_s4`) holds no conductor. Magic's nodes matched the cut's conductors in every other window, and no window took Magic longer than 1.02 s.

## Labels

`farad-window label RUN` solves the masters of each window with the kit's own field solver and writes one `RUN/label/ID.npz` per window; `--size` limits it to some size classes. The solver works on the window grown by 2 µm on each side and up to 2 µm above the top of the window's highest conductor layer, with nothing outside the window, as Magic sees it. It solves the Laplace problem with a finite-volume scheme on a tensor grid. The outer faces are Neumann, the substrate plane z = 0 is ground, and every conductor is a fixed potential.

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

### Graded grid

Grid lines fall on every planar interface and every conductor height of the stack, and on the edges of each shape that lies within 0.5 µm of a master (the distance between the boxes of the two shapes, in three dimensions). Within 0.5 µm of a master along an axis no cell is wider than the spacing `h_max`; elsewhere no cell is wider than `h_far`. From one cell to the next the width changes by at most 1.3, so the cells shrink step by step towards a short gap between two required lines, such as the 0.025 µm from NILD2's bottom to li1's top or two edges of different layers 5 nm apart, and grow step by step away from a master. The step refuses a grid that grows faster than that.

A shape farther than 0.5 µm from every master gets no lines of its own: its edges move to the nearest grid line, by at most `h_far`/2. Snapping can close a gap narrower than `h_far` between two such shapes. A far shape then takes only the nodes that are still free, and a far conductor left with no node of its own is named in the log and in the label's figures; its column entries are zero, and its charge lands on its neighbour. A conductor that no grid node reaches at all stops the step, and so do two near conductors that touch.

Without `h_far` every shape gets its lines and `h_max` holds everywhere: that is the reference grid of the comparison below, and the grid of the closed-form cases unless a case gives `h_far`.

A shape's nodes, its surface included, take its conductor's potential, and shapes at 45° follow the grid in steps. The conformal layers (LINT and the liners) get no grid lines. A cell that they fill in part takes the series mix of the two permittivities across the layer and the parallel mix along it. Each edge's coefficient adds up the permittivity of the up to four cells around it, each times its quarter of the face, over the edge's length.

### Solve

For each master the solver sets the master to 1 V and every other conductor and the substrate to 0 V, and solves with conjugate gradients preconditioned by pyamg's smoothed aggregation to a relative residual of 1e-8. Each conductor's charge is the flux through the edges that leave it, which gives the master's column of the Maxwell matrix. Totals, ground and couplings are read from it through `farad_window.extraction.capmatrix`, the same code that reads Magic's table. A solve that does not reach the residual stops the step.

In a small window all masters share one domain, graded round all of them, with one AMG set-up. In a medium or large window each master is solved on its own sub-domain: its bounding box grown by 3 µm in x and y, clipped to the domain, with the shapes clipped to it and its own grid and AMG set-up. The label step labels a medium or large window only when `tech/sky130A/truncation.toml` holds the truncation error of its class, measured at the run's `h_max`, `h_far` and margin, and otherwise stops and names the class (see Truncation and cost).

The step refuses a domain whose free nodes exceed the study's unknown limit (`unknowns`, 15 000 000 by default, about 9 GB at the 570 to 610 bytes per unknown measured below) before it assembles anything, and names the window, the master's sub-domain where there is one, and the count. Each window runs in a worker of its own, so the peak memory in its label is its own.

### Masters

Only some conductors of a window are solved, the masters. The study gives their count per size class in `[masters]` (4 by default). The draw is made when `label` starts, from the cut's conductors with the study's seed and the window's name, so windows.json holds the count and `label/ID.npz` the names. Word lines (`wl_0_62`), bit lines (`bl_1_34`, `br_0_35`, and the column-mux outputs `bl_out_8`, `br_out_8` that feed a sense amplifier) and sense-amplifier outputs (`dout0_15_`) that cross the window from edge to edge come first, at most 8 of them. The rest of the count is drawn round the main layers in turn from li1 up.

### Label files and resume

| key of `label/ID.npz` | holds |
|---|---|
| `names` | every conductor of the window |
| `masters` | the masters, in manifest order |
| `columns` | the Maxwell matrix columns of the masters in farads, a row per conductor |
| `meta` | JSON: for each domain (the window's, or each master's sub-domain) its name, plan box, grid shape, unknowns, iterations and final residual of each solve, set-up and solve times, processor seconds, snapped shapes and far conductors left without a node; for the window the largest asymmetry \|C_ij − C_ji\| / C_ii between masters, the wall time, the worker's peak memory, substrate charge, `h_max`, `h_far`, margin and the input digest |

`label` skips a window whose file was made from the same manifest, stack, masters, spacings, margin and solver version, so a stopped run resumes. Between masters of one shared domain the asymmetry is the solver's residual; between masters of separate sub-domains it also holds the difference of their grids and margins.

### Closed-form cases

The cases in `tests/cases/plates/` check the solver before it labels anything. The plate cases span the domain, so their field is one-dimensional and the closed form is exact. `tests/test_solver.py` and `tests/test_lateral.py` hold each capacitance to 0.5%.

| case | figure | closed form | solver |
|---|---|---|---|
| met1 plate over the substrate, 2 by 2 µm | total and ground | 0.104037 fF (26.009 aF/µm²) | 0.104037 fF |
| met1 and met3 plates | met1 ground | 0.104037 fF | 0.104037 fF |
| | met1 to met3 | 0.144138 fF | 0.144138 fF |
| | met1 total | 0.248175 fF | 0.248175 fF |
| | met3 total | 0.144138 fF | 0.144138 fF |
| two plates filling the x ends of a 3.4 by 1 µm domain, 3 µm apart, from z = 0 to 2.5 µm, no substrate | coupling, each total | 31.2432 aF (parallel mix over PSG, LINT, NILD2, NILD3 and NILD4, Σ k t = 10.586 µm) | 31.2432 aF, ground below 1e-6 aF |
| the same case turned to y | coupling, each total | 31.2432 aF | 31.2432 aF |

In the plate cases over the substrate the field runs along z only, so a wrong coefficient on the x or y edges would pass them. The lateral cases carry their field along x or along y, across the layered stack, on a grid of 0.05 µm near the plates that grows to 0.23 µm between them (`h_far` 0.25 µm), with both plates as masters so that both keep their faces on grid lines. With only one plate as master the other plate's face is snapped to the coarse grid: 3.2 µm moved to 3.1614 µm, which put the coupling 1.30% high, the gap's own change.

### Grid spacing

The grid spacing `h_max` is set by two parallel met1 wires over the substrate at minimum width and space (0.14 µm), run on the reference grid at halved spacings by `scripts/convergence.py` (run of 2026-12-20 on this machine, on the graded grid of this release). The Richardson estimate from the three finest grids is 180.502 aF/µm, at an observed order of 1.26:

| spacing (µm) | unknowns | total (aF/µm) | against the estimate |
|---|---|---|---|
| 0.14 | 2 892 | 203.859 | +12.94% |
| 0.07 | 8 496 | 190.758 | +5.68% |
| 0.035 | 28 398 | 184.681 | +2.31% |
| 0.0175 | 110 388 | 182.200 | +0.94% |
| 0.00875 | 649 644 | 181.210 | +0.39% |
| 0.004375 | 3 454 440 | 180.797 | +0.16% |

The coarsest spacing within 0.5% is 0.00875 µm, so `h_max` is 0.00875 µm. The total converges slowly because the field is singular at the wires' corners. At that spacing even a single master's domain is far beyond the unknown limit (a large window's word line with a 6 µm margin needs 248 to 292 M unknowns on the graded grid, see Truncation), so no window can be labelled at `h_max` yet. A study can set a coarser `spacing`, and `studies/ci.toml` labels on 0.07 µm, where the wire pair's total lies 5.7% high. `label` warns when the spacing is coarser than `h_max`. The labels of CI are therefore not converged, and the row `farad-window:label:spacing` on the pending list stays open until the corner error is dealt with.

### Far spacing

`h_far` is set by `scripts/far_spacing.py`, which labels the CI windows' masters on the reference grid (every edge a line, `h_max` everywhere) and on graded grids, all at the CI spacing of 0.07 µm, and compares each master's total and each of its couplings of at least 1% of the total (runs of 2026-12-20 on this machine, with pyamg's default strength of connection):

| window | `h_far` (µm) | unknowns | reference unknowns | worst total | couplings ≥ 1% | worst coupling |
|---|---|---|---|---|---|---|
| `t04_00_s1` | 0.07 | 2 457 042 | 2 450 280 | 0.199% | 29 | 0.698% |
| `t04_00_s1` | 0.1 | 1 618 468 | 2 450 280 | 0.303% | 29 | 0.710% |
| `t04_00_s1` | 0.14 | 1 151 672 | 2 450 280 | 0.279% | 29 | 0.779% |
| `t04_00_s1` | 0.2 | 890 732 | 2 450 280 | 0.282% | 29 | 1.202% |
| `t04_00_s1` | 0.4 | 751 739 | 2 450 280 | 0.277% | 29 | 1.611% |
| `t06_05_s1` | 0.4 | 13 226 546 | 23 186 694 | 0.042% | 56 | 0.667% |
| `t04_07_s4` | 0.4 | 13 079 574 | 22 342 679 | 0.031% | 47 | 0.818% |

The totals hold within 0.3% at 0.4 µm on all three windows, and 0.4 µm is the coarsest spacing tried, so `H_FAR` is 0.4 µm. No spacing holds the couplings: even with `h_far` equal to `h_max`, where no cell is coarser and only the shapes beyond 0.5 µm lose their own lines, a coupling of `t04_00_s1` moves 0.70%. At 0.07 µm the grid's own error is 5.7% on the wire pair, so moving an edge by part of a cell shifts a coupling by more than 0.3%. That miss stands on the pending list as `farad-window:label:far` and in the design review as H3. A coarser `h_far` does not save time either: the array windows' unknowns fall from 23 M to 13 M between the reference grid and 0.4 µm, but with pyamg's default strength of connection each solve took 67 to 87 iterations on the graded grid against 35 to 42 on the reference grid. The solver therefore drops connections weaker than 1% in its AMG hierarchy (`STRENGTH`): `scripts/amg_strength.py` (run of 2026-12-20, beside a CI run on two other cores) brought a solve of `t04_00_s1` at 0.4 µm from 45 iterations and 21.2 s to 17 iterations and 12.2 s, for a set-up of 7.6 s against 6.1 s and an operator complexity of 2.03 against 1.55; on the CI array windows it took 15 to 16 iterations. The reference grids of the array windows held 22 to 23 M unknowns and peaked at 12.8 and 13.2 GB, 570 bytes per unknown.

### Truncation and cost

`scripts/truncation.py` labels each master of two medium array windows on its 3 µm sub-domain and on the whole domain, and each master of two large array windows on 3 µm and 6 µm margins, with the default study's master draw, at `h_max` 0.07 µm and `h_far` 0.4 µm, one process a solve, and writes the largest changes per class to `tech/sky130A/truncation.toml` (run of 2026-12-20 on this machine, with pyamg's default strength of connection, before `STRENGTH` was set):

| class | window | master | unknowns | reference | reference unknowns | total change | couplings ≥ 1% | worst coupling change |
|---|---|---|---|---|---|---|---|---|
| medium | `t07_08_m1` | `bl_1_44` | 6 048 043 | whole domain | 6 770 295 | 0.000% | 13 | 0.044% |
| medium | `t07_08_m1` | `bl_0_46` | 6 333 811 | whole domain | 7 144 253 | 0.000% | 10 | 0.020% |
| medium | `t07_08_m1` | `br_0_46` | 7 624 004 | whole domain | 8 317 539 | 0.000% | 22 | 0.049% |
| medium | `t07_08_m1` | `wl_1_99_1` | 5 665 761 | whole domain | 6 385 470 | 0.049% | 13 | 3.097% |
| medium | `t03_07_m1` | `br_0_6` | 6 807 292 | whole domain | 7 435 657 | 0.000% | 16 | 0.034% |
| medium | `t03_07_m1` | `wl_1_84_1` | 4 737 806 | whole domain | 5 327 786 | 0.051% | 8 | 4.323% |
| medium | `t03_07_m1` | `wl_1_85_1` | 4 695 236 | whole domain | 5 300 411 | 0.060% | 8 | 4.440% |
| medium | `t03_07_m1` | `wl_0_87_1` | 4 309 745 | whole domain | 4 811 695 | 0.049% | 9 | 3.272% |
| large | `t07_08_l1` | `bl_1_41` | 15 304 070 | 6 µm margin | 16 363 353 | not measured: over the limit of 15 000 000 | | |
| large | `t07_08_l1` | `br_0_42` | 14 133 491 | 6 µm margin | 15 593 768 | not measured: over the limit of 15 000 000 | | |
| large | `t07_08_l1` | `br_1_42` | 16 404 503 | 6 µm margin | 18 931 233 | not measured: over the limit of 15 000 000 | | |
| large | `t07_08_l1` | `wl_0_99` | 8 893 160 | 6 µm margin | 9 412 522 | 0.036% | 9 | 3.201% |
| large | `t03_07_l1` | `bl_1_0` | 15 473 120 | 6 µm margin | 16 493 126 | not measured: over the limit of 15 000 000 | | |
| large | `t03_07_l1` | `br_1_5` | 15 212 022 | 6 µm margin | 16 047 624 | not measured: over the limit of 15 000 000 | | |
| large | `t03_07_l1` | `wl_1_90` | 10 976 347 | 6 µm margin | 12 078 189 | 0.053% | 9 | 3.294% |
| large | `t03_07_l1` | `wl_0_93_14` | 1 658 454 | 6 µm margin | 1 854 413 | 0.362% | 9 | 20.023% |

The medium sub-domains move a total by at most 0.060% and a coupling by at most 4.4%. The largest changes are of small couplings, 1.3 and 1.4% of the total, between a word line and the word line of the other port beside it. A sub-domain and its reference differ in their far grid lines as well as in their extent, so each change also holds the snapping of far shapes. The large word lines move a total by at most 0.36% and a coupling by at most 20%: `wl_0_93_14` is a 0.2 µm tall strip of met2 word line along the top edge of `t03_07_l1`, whose coupling to `vssd1_1` (14.3% of its total) moves 7.9% and to `wl_1_92` (1.3%) 20%. Four of the five large bit lines exceed the unknown limit on a 3 µm margin and all five on a 6 µm margin, so their truncation error is not measured and no large window can be labelled whole (`farad-window:label:large`). A large window's word line with a 6 µm margin fits the limit: 9 412 522 unknowns for `wl_0_99` of `t07_08_l1`, peak 5.4 GB, and 12 078 189 for `wl_1_90` of `t03_07_l1`, peak 6.9 GB. At `h_max` itself the same two need 248 053 949 and 292 280 879 unknowns.

The cost of each label, its master on a 3 µm sub-domain, from the same run (one core a process, processor seconds):

| class | window | master | unknowns | set-up (s) | solve (s) | core-s | peak (MB) |
|---|---|---|---|---|---|---|---|
| medium | `t07_08_m1` | `bl_1_44` | 6 048 043 | 51 | 181 | 232 | 3610 |
| medium | `t07_08_m1` | `bl_0_46` | 6 333 811 | 67 | 185 | 252 | 3779 |
| medium | `t07_08_m1` | `br_0_46` | 7 624 004 | 81 | 292 | 359 | 4536 |
| medium | `t07_08_m1` | `wl_1_99_1` | 5 665 761 | 48 | 214 | 262 | 3385 |
| medium | `t03_07_m1` | `br_0_6` | 6 807 292 | 63 | 218 | 281 | 4056 |
| medium | `t03_07_m1` | `wl_1_84_1` | 4 737 806 | 44 | 206 | 250 | 2824 |
| medium | `t03_07_m1` | `wl_1_85_1` | 4 695 236 | 42 | 174 | 216 | 2817 |
| medium | `t03_07_m1` | `wl_0_87_1` | 4 309 745 | 52 | 151 | 203 | 2590 |
| large | `t07_08_l1` | `bl_1_41` | 15 304 070 | refused: over the limit |  |  |  |
| large | `t07_08_l1` | `br_0_42` | 14 133 491 | 154 | 499 | 652 | 8055 |
| large | `t07_08_l1` | `br_1_42` | 16 404 503 | refused: over the limit |  |  |  |
| large | `t07_08_l1` | `wl_0_99` | 8 893 160 | 89 | 337 | 426 | 5094 |
| large | `t03_07_l1` | `bl_1_0` | 15 473 120 | refused: over the limit |  |  |  |
| large | `t03_07_l1` | `br_1_5` | 15 212 022 | refused: over the limit |  |  |  |
| large | `t03_07_l1` | `wl_1_90` | 10 976 347 | 108 | 399 | 507 | 6306 |
| large | `t03_07_l1` | `wl_0_93_14` | 1 658 454 | 15 | 28 | 43 | 1041 |

| class | window | masters labelled | core-s per window | core-s per master | peak (MB) | RWCap core-s per window |
|---|---|---|---|---|---|---|
| medium | `t07_08_m1` | 4 | 1104 | 276 | 4536 | 1276 |
| medium | `t03_07_m1` | 4 | 951 | 238 | 4056 | 1276 |
| large | `t07_08_l1` | 2 (and 2 refused) | 1078 | 539 | 8055 | 2781 |
| large | `t03_07_l1` | 2 (and 2 refused) | 550 | 275 | 6306 | 2781 |

RWCap's figures are the CapBench paper's run times per window for Sky130HD (section 3.4, table 3: 39.89 s for a medium and 86.90 s for a large window, each on 32 threads), taken as 32 cores. They are not measured here and hold every net of a window, on designs of 39 and 79 nets a window on average, to a 0.5% variance of the total, where this kit labels 4 masters to a relative residual of 1e-8 on a grid whose own error is 5.7%.

### Conformal layers

`scripts/conformal_error.py` measures the effective permittivity of the conformal layers on a fixed case (two li1 wires under two met1 wires, all at minimum width and space) against a grid that adds lines on the outer faces of LINT and the liners, so that every cell holds one dielectric. Run of 2026-12-20 on the graded grid of this release:

| spacing (µm) | largest error on totals | largest error on couplings of at least 1% |
|---|---|---|
| 0.07 | 1.31% | 1.71% |
| 0.035 | 0.64% | 1.07% |
| 0.00875 | 0.076% | 0.134% |

The comparison includes the change of grid, so at coarse spacings it shows both the mix and the added lines. Each layer is drawn as capiche draws it, the conductor's box grown by the layer's width beside it and over it, less the conductor, so its corners beside and above an edge are part of it. Leaving those corners out had put the li1 totals of this case 5.4% low.

## Compare

`farad-window compare RUN` compares Magic with the labels. For each labelled master and each of its capacitances (its total, its capacitance to the substrate and each coupling that either side reports) it writes a row of `RUN/compare.csv` with the window, size class and region, both conductors' nets and main layers, Magic's value and the label in fF, and the relative error e = (C_Magic − C_label) / C_label. A coupling that one side does not report is 0 on that side.

MAPE and MRSE follow the CapBench paper (section 4.1, equation 4): MAPE is the mean of |e| and MRSE the mean of e². They are taken over totals and, apart, over couplings whose label is at least 1% of the master's total, for all masters and per size class, main layer and region, and written to `RUN/compare_summary.csv`. Rows to the substrate are reported but not counted. A window without a label is listed and left out. A Magic table whose totals do not equal their parts, a malformed line, or a label whose conductors differ from the manifest stops the step.

## Cells

| cell | function | transistors | source |
|---|---|---|---|
| `wordline_driver` | Z = A & B | `openram_dp_nand2_dec` into `pinv_dec_0` | macro netlist |
| `pinv_dec_0` | Z = !A | nfet and pfet, 7.0/0.15 µm | macro netlist |
| `openram_dp_nand2_dec` | Z = !(A & B) | nfets 0.74/0.15, pfets 1.12/0.15 µm | macro netlist, compared with the leaf cell |

`netlists` reads the macro's SPICE where it lies and copies nothing into the repository. The macro carries its own copy of the NAND with the port order that its instances use (A B Z VDD GND). The copy in `sky130_fd_bd_sram/cells/openram_dp_nand2_dec` lists the same devices with the ports as A B GND VDD Z, which would miswire the composite driver, so it is only compared with the macro's copy device by device, and the command stops if they differ. A missing subcircuit or a line that does not parse stops the command with the file and line.

## Corners

| corner | models | vdd (V) | temperature (°C) |
|---|---|---|---|
| tt | `combined/sky130.lib.spice tt` | 1.80 | 25 |
| ss | `combined/sky130.lib.spice ss` | 1.60 | 100 |
| ff | `combined/sky130.lib.spice ff` | 1.95 | −40 |

## Characterisation

One ngspice process serves one cell at one corner, single-threaded in its own folder, because loading the combined models takes about 10 s. Each arc gets its own copy of the cell in the deck, with its input driven by a straight ramp (20 to 80% of the swing in 0.6 of the ramp) and every other input held at vdd. The control loop changes the ramp and the load with `alterparam`, runs the transient and writes one raw file per point. NumPy then measures the 50% delay, the 20 to 80% output transition, and the input's charge over swing on each edge. A failed run, a measurement with no crossing, or an output that has not settled to its rail stops the step with the deck, the point and the log named.

The index is chosen from the error between grid points. Besides the grid, each run simulates the middle of every slew interval, every load interval and every cell of the table, and compares the bilinear interpolation of the table with the simulation. Where a point lies beyond 80% of the bound (5% or 2 ps, the larger), the step adds the midpoint to that index and simulates the new points in a further process, for at most four rounds. A cell that still misses at a corner is left out of that library, and the step prints the row for `signoff/pending` with its measured error.

| Liberty field | from |
|---|---|
| `cell_rise`, `cell_fall` | 50% input to 50% output |
| `rise_transition`, `fall_transition` | 20 to 80% of the output swing |
| `rise_capacitance`, `fall_capacitance` | charge over swing of the input's source, mean over the grid; `capacitance` is their mean |
| `area` | the prBoundary box (235/4) of the cell in the macro GDS |
| `max_capacitance` | the largest load of the index |

The Verilog views carry the function and a `specify` block whose delays are the tt library's `cell_rise` and `cell_fall` at the middle entry of each index; each file's header names the entry. No leakage or internal power is written yet.

## Results

These figures come from the build and sign-off run of this release on an 8-core machine (`./build.sh`, then `signoff run signoff/sram.toml`).

| check | result |
|---|---|
| liberty (OpenSTA and Yosys read, views agree) | pass, 42 items |
| logic (transistors against Verilog and Liberty) | pass, 18 items |
| arcs (delay, slew and pin capacitance against fresh ngspice runs, on and between grid points) | pass, 147 items |
| reference (kit median) | not applicable: the kit ships no table for these cells at any corner |
| rebuilt (committed `lib/` and `verilog/` against the build) | pass |
| faults (four patches planted in a copy) | pass: `leaf_port_order` caught by logic on `wordline_driver`; `coupling_into_ground_twice`, `permittivity_doubled` and `lateral_coefficient_doubled` caught by `test_two_plates`, `test_plate_over_substrate` and `test_lateral_plates_along_x` |
| mapping (Yosys maps a 2-to-4 predecode to each library) | project test, pass; ABC's classic `map` is used because its default `&nf` mapper crashed on these libraries, which have no buffer cell |

`.ci/run` on a clean clone of commit e221771, pinned to 2 cores with an empty `HOME`, took 2129 s and printed the time of each stage. The architecture's budget was drawn up before any part was built; this table sets the measured stages beside it. Stages that are not built yet have no time.

| stage | work | budget on 2 cores | measured on 2 cores |
|---|---|---|---|
| set-up and unit tests | venv, pip install, 276 tests with the closed-form, lateral and convergence cases | 10 min | 160 s |
| windows | plan, cut and Magic extraction of 3 small windows | 10 min, with labels | 12 s |
| labels | 3 windows with 4 masters each on the graded grid, and compare | | 1400 s |
| nets | 1 word line and 1 bit line, extraction, reduction, SPEF | 8 min | not built |
| cells | netlists and characterisation of the three drivers at three corners | 12 min | 519 s |
| benches and paths | reduced-model benches and timed paths (the Yosys map runs among the unit tests) | 5 min | not built |
| sign-off | `signoff run signoff/sram.toml` with its four faults | 5 min | 38 s |
| total | | 50 min | 2129 s |

The windows and their labels take 1412 s, over their 10-minute share of the budget: the two array windows hold 13 M unknowns each on the graded grid against 4 M on the first solver's grid (design review H2). The whole run stays within the 60 minutes that CI allows. On a grid at `h_max` no CI window would fit the unknown limit (see Grid spacing).

The 8-core build ran 19 ngspice processes, 8 at a time, in 230 s of wall time. Each cell's index grew from its starting grid until every check point lay within 80% of the bound:

| cell | corner | processes | ngspice time (s) | index (slews x loads) |
|---|---|---|---|---|
| `pinv_dec_0` | tt | 3 | 108.4 | 13 x 13 |
| `pinv_dec_0` | ss | 2 | 80.4 | 13 x 11 |
| `pinv_dec_0` | ff | 2 | 78.4 | 12 x 11 |
| `openram_dp_nand2_dec` | tt | 3 | 147.9 | 15 x 10 |
| `openram_dp_nand2_dec` | ss | 2 | 114.0 | 14 x 9 |
| `openram_dp_nand2_dec` | ff | 3 | 148.6 | 15 x 11 |
| `wordline_driver` | tt | 1 | 104.2 | 8 x 7 |
| `wordline_driver` | ss | 2 | 115.0 | 9 x 7 |
| `wordline_driver` | ff | 1 | 103.9 | 8 x 7 |

Refinement added points on both axes. The NAND at tt, for example, went from 8 to 15 slews, with 0.975, 1.15 and 1.325 ns added between 0.8 and 1.5 ns.

## Sign-off and the pending list

`signoff/sram.toml` configures `signoff` as kind `models` on kit `sky130`, with the three corners, the three cells, their netlists from `build/netlists/` and their Verilog views. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `signoff/pending` lists every part of the design that is not built or not met yet, a key and its reason a line; `python -m farad_window.pending` prints it and fails when a row would hold an accuracy check open.

Four planted faults go with this release, each a patch that `signoff run` applies to a copy of the project. `tests/faults/leaf_port_order.patch` makes `netlists` instantiate the leaf cell folder's copy of the NAND, so the composite driver is miswired, and sign-off's logic check must fail on `wordline_driver`. `coupling_into_ground_twice.patch` makes `capmatrix` add each coupling into the ground capacitance a second time, and the two-plate case (`tests/test_solver.py::test_two_plates`) must fail. `permittivity_doubled.patch` makes the solver assemble twice the permittivity of the PSG and field oxide, which lie under met1, and the plate-over-substrate case must fail. `lateral_coefficient_doubled.patch` makes the solver assemble twice the coefficient of every edge along x, which only a field along x can see, and the lateral case along x (`tests/test_lateral.py::test_lateral_plates_along_x`) must fail while the case along y and the vertical cases pass.

The committed libraries in `lib/` and views in `verilog/` are small samples written by `farad-window characterise`; sign-off compares them with a fresh build.

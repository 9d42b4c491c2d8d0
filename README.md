# farad-window

farad-window tells you how far Magic's capacitance extraction can be trusted on the sky130 SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8`, and what its error means for timing. The full kit cuts windows from the macro's GDS, extracts them with Magic, labels them with its own field solver, reduces the long nets (word lines, bit lines, sense-amplifier outputs) to Elmore and pi models, and times them in OpenSTA against ngspice. This first release builds the timing end's drivers: the macro's word-line driver and its two stages, as transistor netlists from the kit and as NLDM Liberty and Verilog characterised in ngspice at three corners. Everything else stands on `signoff/pending`.

## What you need

| tool | used for | seen here |
|---|---|---|
| ngspice | characterisation, and sign-off's fresh runs | ngspice-45 |
| Yosys | the mapping test, and sign-off's Liberty read | 0.69 |
| OpenSTA (`sta`) | sign-off's Liberty read | 3.1.0 |
| KLayout (Python module `klayout`) | cell areas from the macro GDS | 0.30 |
| Magic | window and net extraction (later steps) | 8.3.629 |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off | 1.6c |

The kit must lie under `$PDK_ROOT` (`sky130A` and `sky130_fd_bd_sram`). Python packages come from PyPI into `.venv`: NumPy, spicelib (raw files), klayout and pytest. Every package that the project asked for was served.

## Two commands

```
./build.sh      # set-up, netlists, characterisation of every cell at tt, ss and ff
./test.sh       # set-up and the project tests
```

Both create `.venv` with Debian's Python and install the kit into it, and install the Debian packages `python3-venv`, `patch` and `git` where they are missing. Run them from anywhere; they work in the checkout. Then judge the build with `signoff run signoff/sram.toml`. CI (`.ci/run`) runs the tests, a fresh build, the sign-off and prints `signoff/pending`.

You can run the steps alone with the front end, which is installed in `.venv/bin/farad-window`:

| command | writes |
|---|---|
| `farad-window netlists [--cell NAME]` | `build/netlists/CELL.sp`, one subcircuit per cell |
| `farad-window characterise [--cell NAME] [--corner tt]` | `build/lib/sram_drivers_CORNER.lib`, `build/verilog/CELL.v`, run folders in `build/char/` |

Give `--kit` to use a kit folder other than `$PDK` (default `sky130A`). Run the commands from the checkout, which holds the deck templates in `decks/`.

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
| faults (`leaf_port_order` planted in a copy) | pass: caught by logic on `wordline_driver` |
| mapping (Yosys maps a 2-to-4 predecode to each library) | project test, pass; ABC's classic `map` is used because its default `&nf` mapper crashed on these libraries, which have no buffer cell |

`.ci/run` on a clean clone, pinned to 2 cores with an empty `HOME`, took 718 s: 36 s of tests, 612 s of characterisation and about 20 s of sign-off, the rest set-up.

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

One planted fault goes with this release. `tests/faults/leaf_port_order.patch` makes `netlists` instantiate the leaf cell folder's copy of the NAND, so the composite driver is miswired, and sign-off's logic check must fail on `wordline_driver`. The two faults of the solver and `capmatrix` come with those parts.

The committed libraries in `lib/` and views in `verilog/` are small samples written by `farad-window characterise`; sign-off compares them with a fresh build.

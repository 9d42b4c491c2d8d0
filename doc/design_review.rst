Design review
=============

This table keeps every finding of the first design review, which was made before any design work with only the requirements and the architecture in hand, and shows where each fix stands in the kit. Where a part is not built yet, the last column names the issue that brings it, and you will find the same key on the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - A small array window at ``h_max`` 0.035 µm has 4 to 7.5 million unknowns rather than 1.3 million. With 30 to 40 masters it costs 15 to 40 core-minutes, and CI would take 100 to 150 minutes.
     - critical
     - CI windows get 4 sampled masters each, and every size class is sampled. The conformal layers take an effective permittivity instead of grid lines. The CI budget is rewritten from measured unknowns and times.
     - ``studies/ci.toml`` (4 masters per window) and ``tests/test_masters.py``; ``scripts/conformal_error.py`` for the effective permittivity; the label stage of ``.ci/run`` prints the unknowns and time of each CI window, and the README's CI budget comes from that run. The unknowns of a window rose above the review's estimate, see H1
   * - R2
     - The whole domain of a large window holds 35 to 95 million unknowns (25 to 60 GB), so its sub-domain truncation error cannot be measured and no large label can be used.
     - critical
     - Truncation is measured against whole domains on medium windows and by 3 µm against 6 µm margins on large ones. A domain over the study's unknown limit (15 million by default) is refused before assembly with its count.
     - ``tests/test_solver.py::test_unknown_limit_refuses_one_past``, ``tests/test_grid.py::test_sub_domain_one_unknown_past_the_limit_is_refused`` and ``tests/test_labels.py`` (a window's G/2 one unknown over the limit); ``scripts/truncation.py`` (runs of 2026-12-21) on the nested pair with the far shapes snapped: the eight masters of ``t07_08_m1`` and ``t03_07_m1`` against the whole domain (worst 0.060% on totals; bit lines 0.325% on couplings; each word line misses on its coupling to the other port's word line, 3.3 to 15.4%) and seven of the eight masters of ``t07_08_l1`` and ``t03_07_l1`` by 3 against 6 µm margins (bit lines 0.007% on totals and 0.130% on couplings at most; ``wl_0_99`` 3.0% and ``wl_0_93_14`` 18.5% on a coupling, ``wl_0_93_14`` 0.370% on its total); ``wl_1_90`` was not run, so the row stays on signoff/pending as farad-window:review:R2
   * - R3
     - A 20 µm array window is crossed by 44 to 50 word and bit lines, all of them masters, against a cap of 40. Each such sub-domain needs about 17 GB.
     - major
     - At most 8 crossing lines, drawn with a fixed seed, are always masters. The rest are stratified by layer.
     - ``tests/test_masters.py`` (12 crossing lines with a count of 10 give exactly 8 crossing lines and 2 others)
   * - R4
     - One array tile costs about 13 core-hours, and an interrupted study restarted ``label`` from zero.
     - major
     - The study file limits the work by counts. ``extract`` and ``label`` keep one result per window and skip finished windows.
     - ``tests/test_windows.py::test_cut_resumes_with_identical_files`` and ``tests/test_magic.py`` (an interrupted extract resumes with identical files); ``tests/test_study.py::test_study_stopped_after_its_second_window_resumes_to_the_same_comparison`` (a study stopped after its second label gives the same ``compare.csv`` as one that ran through, and records both sessions' step times). The default study's run of 2026-12-21 labelled 345 masters in 93 windows in 6005 s of label step on 8 cores (31 271 core-s); its compare step failed on an import after the labels were done and ran again in a second session of the study command, which skipped every finished window (``reports/default/report.md``, Run)
   * - R5
     - Loading the combined models takes about 10 s in every ngspice process (10.6 s for one inverter run). One process per point would spend about 265 core-minutes on a 7 by 7 grid over 12 arcs and three corners.
     - major
     - One ngspice process per cell and corner sweeps all points in its control loop.
     - the characterisation step's printed process count and wall time per cell and corner (``farad-window characterise``, run in CI)
   * - R6
     - Opening at the minimum width erases every minimum-width wire, all mcon and via cuts and the bit cell's 0.14 µm core li1. A 20 µm array window lost 22% of its li1, most of it far from any edge.
     - critical
     - Only material that the clip created and that breaks the width rule within one width of the edge is removed, checked at the width less 1 dbu and with the core rules inside areaid.ce. Cuts are never opened, and a cut that the edge crosses is dropped.
     - ``tests/test_windows.py``: a strip of exactly the minimum width stays, one 1 dbu narrower goes, the li1 core rule, a via inside is kept and one the edge crosses is dropped, and the CI array windows keep every shape farther than one minimum width from their edges. The review's own test, that an interior array window loses no area, fails on both CI array windows (0.34 and 0.68 µm² of edge slivers in the CI run), so it stays in as a strict expected failure and on signoff/pending as farad-window:review:R6
   * - R7
     - Magic's ``extresist`` crashes on ``openram_dp_cell`` with its datatype-16 labels, and a strip cut through the array leaves devices with missing terminals, so every word-line and bit-line extraction fails.
     - critical
     - Nets are extracted from whole-cell copies under ``build/`` without the datatype-16 labels, and every device on a net must keep all its terminals.
     - ``farad-window nets`` copies every instance of a cell that draws diffusion or tap whole and clips only the wiring above them, writes no text of the macro, and refuses a copy that holds a datatype-16 text before Magic runs (``tests/test_nets.py::test_band_with_datatype_16_label_is_refused`` and ``test_extract_net_refuses_datatype_16_before_magic``); every device on a net must have both diffusion terminals and lie in a whole-copied cell (``test_device_with_one_diffusion_terminal_fails``, ``test_device_outside_every_whole_cell_fails``); the default study's 20 nets were extracted without a crash (run of 2026-12-22, see the README, Long nets), and CI extracts ``wl_0_64`` and ``bl_1_35``
   * - R7a
     - A band copy of 324 whole leaf instances around row 60, datatype-16 labels left out, still crashed ``extresist`` when every net was extracted.
     - critical
     - One net is extracted at a time with ``extresist include NET`` and ``extresist all`` (wl0 of row 60 took 9 s and gave 597 resistors). Names need ``extract do unique``.
     - ``magic/extract_net.tcl`` with ``extract do unique``; the net is labelled by the step at a point of its own shapes and a net that Magic's netlist does not hold stops the step with that place (``tests/test_nets_band.py::test_label_off_its_net_is_not_found``); ``wl_0_60`` took 3.5 s in the RC run and gave 667 resistors on 467 nodes (531 kept, see N4) from a band of 279 whole instances (run of 2026-12-22, 6 jobs); a Magic crash or an empty ``extresist`` result stops the step with Magic's log (``tests/test_nets.py``)
   * - R8
     - The write driver reaches its bit line only through a 2.88/0.15 µm column-mux nfet. A bench without it is not the macro's circuit, and a path through the mux has no Liberty cell.
     - major
     - The write driver and its mux transistor form one cell, ``write_column``. ``precharge_0`` is the other bit-line driver.
     - not built yet: ``write_column`` (later issue, not filed); stands on signoff/pending as farad-window:review:R8
   * - R9
     - A pi model with a negative element put its net on the pending list. C1 cannot be negative in a positive RC network, so the value is round-off or a broken network, and a parked net lets the accuracy gate pass without it.
     - major
     - A C1 within 1e-9 of y1 below zero is set to zero. A larger negative value, a NaN or an unconnected node fails the reduce step and CI.
     - ``farad_window.timing.rc.pi_model``: ``tests/test_rc.py::test_near_capacitance_round_off`` (0.5e-9 of y1 below zero is set to zero, 2e-9 fails), ``test_broken_moments_fail`` (a NaN and moments of the wrong sign), ``test_floating_fragment_fails`` and ``test_empty_net_fails``; on the default study's 16 word and bit lines no near capacitance fell below zero (``farad-window spef``, run of 2026-12-22)
   * - R10
     - The word-line sinks are transistor gates, about 0.9 fF per cell or 60 fF over 64 cells against 37 fF of wire. Leaving them out makes the delay 60% short, and folding them into the SPEF breaks its totals check.
     - critical
     - The bit cell becomes the pins-only load cell ``bitcell_load`` with pin capacitances measured in ngspice, and Magic's device terminals are mapped onto its pins.
     - ``bitcell_load`` is built, with its six pins measured in ngspice at tt, ss and ff (see T1 and the README, Load pins); each bit cell on a net is one ``bitcell_load`` instance in ``RUN/spef/long_nets.v``, its pin sits on the first of its access-transistor terminals, and its pin capacitance is in the moments of each corner; the word lines of the default study carry 66 such loads and the bit lines 128 (``farad-window spef``, run of 2026-12-22), and OpenSTA reads the SPEF onto that netlist with no error or warning
   * - R11
     - Magic's coefficients come from the foundry's PEX models and not from the solver's stack. They differ by up to 9.7% (met4 over met3) and 9.3% (met2 over met1), so about −9% on a word line would be charged to Magic's geometry.
     - major
     - The report gives the coefficient offset per layer pair, from wide plates, next to the geometry error on windows.
     - ``scripts/plate_offsets.py`` writes the offsets per layer pair, the edge parts in the labels' open domain since the run of 2026-12-21 with the walls 40 µm away, and ``compare`` prints them in ``report.md``; ``tests/test_report.py`` (a missing or garbled table stops the step); ``tests/test_plates.py`` (the area and edge split against a hand calculation, and the closed form of met1 over the substrate)
   * - R12
     - The doubled-permittivity fault moves the plate-over-substrate case only if the doubled dielectric lies below met1. The SPEF totals check compared two values that both passed through ``capmatrix`` and could not see double-counted coupling.
     - major
     - The fault doubles PSG and field oxide. SPEF totals are compared with Magic's netlist read directly. The coupling fault is caught by the two-plate case.
     - ``signoff run`` faults check: ``permittivity_doubled`` fails ``test_plate_over_substrate`` and ``coupling_into_ground_twice`` fails ``test_two_plates``; ``farad-window spef`` compares each net's ``*D_NET`` total with the sum of the capacitors on the net in Magic's capacitance-only netlist, read from its lines without ``capmatrix`` (``tests/test_spef.py::test_total_check_at_its_limit``)
   * - R13
     - On wl0 of row 60 Magic's RC network carried 143.6 fF, all on one node, against 107.1 fF from its capacitance-only extraction (+34%), because ``extresist`` counts coupling twice. Every reduction built on it would be a third slow.
     - critical
     - Resistors come from ``extresist`` and capacitances from the capacitance-only extraction, spread over the nodes. Each net's total must match the capacitance-only total within 0.1%, and Magic's own discrepancy is reported per net.
     - ``farad-window nets`` spreads the capacitance-only run over the network's nodes and stops when the written total is 0.1% or more off it (``tests/test_nets.py::test_total_gate_at_its_limit``; the planted fault ``couplings_left_off_the_network``); the per-net report gives Magic's own RC total against the C-only one: on the default study's nets 1.6 to 12.5 times (``wl_0_60`` 1343.0 fF against 107.1 fF, ``bl_0_35`` 142.0 fF against 88.7 fF, run of 2026-12-22). The weights differ from the fix on the word lines, see N1

A second review read the architecture and the specification and raised the cases below without simulating them. Each fix is the rule that the part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - The solver's labels never reach the timing steps. If Magic is 9% low on a word line (107.1 fF against about 118 fF), both sides of every bench and path comparison carry the same shortfall, which cancels. Every gate passes and no report gives the delay or slew change that the extraction error causes.
     - major
     - The full-RC bench and the timed path are run again with each net's capacitances scaled by the solver-to-Magic ratios measured for its layers, and the delay and slew change at each sink is reported.
     - not built yet: full nets, benches and timed paths (later issue, not filed); stands on signoff/pending as farad-window:review:S1
   * - S2
     - In both plate cases the field runs only along z, so the x and y edges carry no flux. A wrong lateral coefficient or face area passes every solver gate while sidewall coupling is labelled up to twice too high, and the comparison blames Magic for it.
     - critical
     - Closed-form plate cases with the field along x and along y, on a non-uniform grid with layered dielectrics, must hold within 0.5%. A planted lateral-coefficient fault must make them fail.
     - ``tests/test_lateral.py`` (two plates at the x ends and at the y ends of a layered domain without substrate, on a grid with cells from 0.05 µm at the plates to 0.25 µm between them: 31.2432 aF against 31.2432 aF); ``tests/faults/lateral_coefficient_doubled.patch``, a ``[[fault]]`` that the x case catches at +100% while the y case and the vertical cases pass
   * - S3
     - OpenSTA takes the pi model of an ``*R_NET`` as the whole load, pins included, but reduce and spef run before the pins are measured, and the totals gate demands the wire sum. A word line of 107.1 fF with 64 pins of 0.5 fF gets 107.1 fF instead of 139.1 fF, 23% short, and one SPEF cannot carry pin capacitances that differ by corner.
     - critical
     - Load pins are measured before reduce and included in the moments. One reduced SPEF is written per corner and its total is checked against Magic's sum plus the pins. The full SPEF stays wire-only.
     - ``farad-window reduce`` and ``spef`` put each corner's pin capacitances at their nodes and write one reduced SPEF per corner, each held within 0.1% of Magic's total plus that corner's pins; ``tests/test_sta_spef.py`` shows OpenSTA 3.1.0 adding the pin to a ``*D_NET`` (12.937 fF from 10 fF and a 2.937 fF pin) and taking a ``*R_NET``'s pi model as the whole load (10 fF), but for the rising edge of max delays only: a falling driver and min delays see the pin alone, so those three cases stay in as strict expected failures and on signoff/pending as farad-window:spef:r_net_edges
   * - S4
     - With y1, y2 and y3 the driving-point admittance moments, the far capacitor of the pi model is y2²/y3 and the near one is y1 minus that. SPEF's ``*C2_R1_C1`` puts C2 at the driver and C1 at the far end, so a swapped write puts 100 fF at the driver and 20 fF beyond the resistor on a uniform 120 fF line. OpenSTA reads it without a warning.
     - major
     - The kit writes the near capacitance, y1 − y2²/y3, in the C2 field and the far one, y2²/y3, in the C1 field. A test checks the written ``*R_NET`` fields on an asymmetric RC network with a known answer.
     - ``tests/test_spef.py::test_near_capacitance_goes_to_c2_and_far_to_c1`` on an asymmetric chain (C2 4.703 fF, C1 37.297 fF); the planted fault ``pi_fields_swapped`` writes them the other way round and that test catches it; ``tests/test_rc.py::test_uniform_line_against_the_distributed_closed_form`` holds the pi model to C/6, 12R/25 and 5C/6 within 0.03%
   * - S5
     - A word line across a large window needs a 6 µm margin run on about 24 by 12.3 µm, which holds 16 to 29 million unknowns against the 15 million limit. The run is refused, so the large class loses its word and bit lines, the nets that the study always selects.
     - major
     - ``h_max`` applies only near the master and the grid coarsens elsewhere, with the error of that measured on small windows. The 6 µm domain must fit the unknown limit before the large class is settled.
     - ``tests/test_grid.py`` (cells of at most ``h`` within 0.5 µm of a master and of ``h_far`` elsewhere); on the nested pair with the far shapes snapped the word lines of the default study's large array windows hold 27.2 M (``wl_0_99``) and 29.5 M (``wl_1_90``) unknowns with a 3 µm margin and 35.3 M (``wl_0_99``) with 6 µm; the study lets a large sub-domain hold 32 M, and ``wl_0_99`` was labelled in 1015 core-s at 15.6 GiB on 3 µm and in 1096 s at 20.1 GiB on 6 µm, one worker alone (``scripts/truncation.py``, runs of 2026-12-21); ``wl_1_90`` was not run (farad-window:label:large)

Building the solver and its graded grid raised more cases, each shown by a run. The nested pair of this release closes them.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - H1
     - The architecture expected ``h_max`` near 0.035 µm. On the met1 wire pair at minimum width and space the total converges only as h to the power 1.26 to 1.35, because the field is singular at the wire corners. On one grid it lies 2.3% above the Richardson estimate at 0.035 µm and within 0.5% only at 0.00875 µm, where a small CI window needs 0.76 to 0.84 G grid nodes against the 15 M limit.
     - critical
     - Every label is the Richardson extrapolation of two nested grids, G and G/2, with the order fixed at 4/3, and ``h`` is set by references that do not use the label's pair. ``h`` is 0.07 µm.
     - ``tests/test_accuracy.py``: the wire pair from 0.07 µm lies −0.010% (total) and −0.021% (coupling) from the estimate of three levels down to 0.004375 µm (``scripts/convergence.py``, run of 2026-12-21); the array crop from 0.07 µm lies within 0.322% on totals and 0.566% on couplings of its reference and the column crop within 0.292% and 0.910%, references of four nested levels down to 0.0175 µm (``scripts/crops.py``, runs of 2026-12-21), while from 0.14 µm the array crop misses on a total (0.573%) and the column crop on a coupling (2.748%); the masters of ``t04_00_s1`` from 0.07 µm lie within 0.336% on totals and 0.618% on couplings of their labels from 0.035 µm (``scripts/finer_pair.py``, run of 2026-12-21), and ``bl_1_35`` and ``wl_0_64`` of ``t06_05_s1`` within 0.123% and 0.301% of theirs; the masters of ``t04_07_s4`` were not run (farad-window:label:finer)
   * - H2
     - The graded grid let the cells grow by at most 1.3 from one to the next, also towards two required lines 5 nm apart, which the macro has in plenty: 23 of the 88 gaps between the required x lines of ``t06_05_s1`` are under 0.01 µm. At 0.07 µm the CI array windows needed 13 M unknowns against 4.0 M without the rule, and four of the five large bit lines were refused.
     - major
     - The rule is gone. A gap between two required lines is split into equal cells of at most ``h`` near a master and ``h_far`` elsewhere, whatever the size of the cells beside it, which the vertex-centred scheme allows.
     - ``tests/test_grid.py`` (required lines never move; a gap takes the fewest equal cells); G of the CI array windows with 4 masters holds 1.64 and 1.53 M unknowns, and their G/2 13.3 and 12.4 M, in one grid each (counted, no solve); with every edge a line the large bit lines' 3 µm sub-domains hold 27 to 51 M on G/2, and with the far shapes snapped (V1) 19 to 27 M, labelled in 730 to 1066 core-s at 11 to 15 GB (``scripts/truncation.py``, run of 2026-12-21)
   * - H3
     - The far spacing was to be the coarsest whose labels of the CI windows stay within 0.3% of the reference grid's. No spacing met the coupling part, because the far shapes were snapped by up to ``h_far``/2 and one grid's own error at 0.07 µm is 5.7%.
     - major
     - No shape is snapped: every edge is a line. ``h_far`` is compared on extrapolated labels against ``h_far`` = ``h`` and held to a quarter of the label-accuracy limits, 0.125% on totals and 0.5% on couplings of at least 1%.
     - ``scripts/far_spacing.py`` (run of 2026-12-21): at 0.4 µm the totals of ``t06_05_s1`` and ``t04_00_s1`` move by at most 0.110% and their couplings by at most 0.264%, at 0.8 µm a coupling moves 0.677%; ``t04_07_s4`` was not run, so the row stays on signoff/pending as farad-window:label:far

A third review read the changed parts of the architecture (the drivers extracted from their layout, the calibration cells, the ``effect`` step and the graded grid) and ran KLayout, Magic and ngspice on the macro where a number could be checked.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - T1
     - The pins of ``bitcell_load``, measured on the whole extracted bit cell, count the word-line wire twice: the WL0 pin is 1.76 fF extracted against 0.41 fF for the gates alone, and the band copy already holds about 1.67 fF of wire per cell, so row 60's word line would load 220 fF instead of 133 fF. Both sides of the reduced-model gate carry the same loads, so it cannot see this.
     - critical
     - Pins are measured on the cell's devices alone, with their areas kept and the pin net's wiring capacitors removed.
     - ``farad-window characterise`` measures each pin of ``bitcell_load`` on the extracted cell with every capacitor of that pin's net left out, in both stored states, by charge over swing, and holds a small-signal sweep over the same swing to it within 2% (``farad_window/timing/load.py``; ``tests/test_load.py``: a plain 1 fF capacitor measures 1 fF within 0.5%, a doubled value and a swapped sign are caught, the 2% limit from both sides, damaged raw files). At tt ``wl0`` is 0.4611 fF on the devices alone against 1.8082 fF on the whole cell (``scripts/bitcell_whole.py``, run of 2026-12-22)
   * - T2
     - On a tensor grid every conductor edge is a line across the whole domain, so a large window's word line with a 6 µm margin would need 28 M unknowns with lines on all 423 x and 380 y edges, however coarse ``h_far`` is. Every large-class word and bit line would be refused.
     - critical
     - Only shapes within 0.5 µm of a master get edge lines; the edges of farther shapes are snapped to the nearest line, by at most ``h_far``/2, and the grid grows by at most 1.3 from cell to cell.
     - superseded by H2 and H3: every edge is a line again and the grid has no ratio rule, so no shape is snapped; the unknowns of the large word and bit lines are counted again on the nested pair with the medium and large classes (farad-window:label:large)
   * - T3
     - Once the drivers are extracted, the leaf NAND's port order only changes the schematic that netgen compares with. netgen stops the build, which is no catch, and without netgen the simulated netlist would not change at all.
     - major
     - netgen's comparison catches the leaf-port-order fault as a ``[[fault]]`` with ``command`` and ``says``; a second fault writes the extracted subcircuit in Magic's port order, which sign-off's logic check catches.
     - ``leaf_port_order`` is a ``[[fault]]`` in ``signoff/sram.toml`` whose ``command`` runs ``farad-window netlists --cell wordline_driver`` and ``says`` netgen's mismatch. ``magic_port_order`` is planted too, but sign-off's logic check binds the cell's pins by name and passed it (18 of 18 items, run of 2026-12-22), so the project's port-order test (``tests/test_extracted.py``) catches it instead, and the logic check's part stands on signoff/pending as farad-window:fault:magic_port_order
   * - T4
     - ``write_column`` and the sense amplifier's output stage have no drawn cell and no schematic subcircuit of their own: the write driver and the column mux lie in separate arrays, and DOUT's stage sits inside ``openram_sense_amp`` behind an internal node.
     - major
     - ``write_column`` is a region cut with a schematic made from the two subcircuits; the whole sense amplifier is characterised with BL and BR as a pair.
     - not built yet: ``write_column`` is a region cut of one write driver, one column mux and their wiring with a schematic composed from the two subcircuits, and the whole sense amplifier is the SA cell (later issue); stands on signoff/pending as farad-window:review:T4
   * - T5
     - The ``effect`` step needs ratios per kind of capacitance and per layer pair, but ``compare`` kept totals and couplings by the master's layer only. Magic also shorts the bit cell's ``gnd`` to the substrate, so half a word line's ground capacitance would be scaled by a substrate ratio, and about a quarter (poly and diffusion) would have no ratio at all.
     - major
     - ``compare.csv`` keeps every capacitance with both conductors' nets and layers; nets keep the substrate apart from ``gnd``; ``effect`` reports the share it leaves unscaled.
     - ``compare.csv`` already has a row per total, ground and coupling with both conductors' nets and main layers (``tests/test_metrics.py``); the nets' capacitance-only run cuts the p-taps, so each net's capacitors to the substrate and to ``vssd1`` stand apart (``wl_0_60``: 9.41 fF to the substrate and 30.01 fF to ``vssd1``, against 39.42 fF to Magic's joined substrate with the taps and a total that moves from 107.137 to 107.136 fF, run of 2026-12-22; ``tests/test_nets_band.py::test_sense_output_from_its_band_copy``); the unscaled share comes with ``effect`` in a later issue, so the row stands on signoff/pending as farad-window:review:T5

The review of the extrapolated labels found five more cases, each with a run or a count on this machine. Its fixes are built in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - U1
     - The budgets assumed ``h`` = 0.14 µm. The pair from 0.14 µm meets the wire pair but missed a column-periphery crop (0.59% on totals, 2.49% on couplings) while the method was designed, and four masters of an array window sharing one grid at 0.07 µm need 12.6 M unknowns on G/2 and about 27 minutes in CI.
     - critical
     - ``h`` is 0.07 µm, set by the references. The masters of a small window share one grid while its G/2 fits the unknown limit, and ``studies/ci.toml`` names two masters for each array window, a word line and a bit line, and four for the column window.
     - ``tests/test_accuracy.py`` on the wire pair and both crops; the windows stage of the CI run of 846838c took 841 s on 2 cores, over its 12 minutes, with G/2 of 12.2 and 11.9 M unknowns on the array windows; stands on signoff/pending as farad-window:ci:windows
   * - U2
     - A medium or large label was used once its truncation was measured, with no bound, and truncation moved couplings of at least 1% by 3 to 20% on the old grid.
     - major
     - Each class gets an error budget of the extrapolation's error plus the far spacing's, the truncation's and the snap's, each of the last three held to a quarter of the limits, and ``compare`` prints it beside Magic's error. ``label`` refuses a class whose truncation is not in ``tech/sky130A/truncation.toml`` for the run's settings, and ``compare`` leaves out each coupling listed there as a miss.
     - ``tests/test_subdomains.py`` and ``tests/test_solver.py`` (a table without the class, or measured with other settings, is refused), ``tests/test_metrics.py`` (the budget against a hand sum, a listed miss left out, a total's miss kept); the budgets of 2026-12-21 are 0.432% / 1.174% (small), 0.502% / 1.726% (medium) and 0.771% / 1.730% (large) on totals and on the couplings that compare counts; the couplings that miss their quarter through truncation are listed and left out, and the snap's misses fall on the same couplings; stands on signoff/pending as farad-window:label:medium, farad-window:label:large, farad-window:label:snap and farad-window:review:R2
   * - U3
     - Two label workers on two cores run at about half the speed of one alone, so a stage budgeted at single-process rates runs over.
     - minor
     - The stage times come from CI's own run on two cores, and each G/2 solve starts from G's potential interpolated onto its nodes, which saves about a fifth of its iterations.
     - the stage times printed by ``.ci/run`` (CI run of 846838c: 830 s for labels and compare, each array window 647 to 689 s of one core); on ``t04_00_s1`` a G/2 solve started from G took 16 iterations against 20 from zero (a probe run of 2026-12-21), and ``tests/test_labels.py`` checks that the start gives the same label in fewer iterations
   * - U4
     - The package split moves ``solver``, ``capmatrix`` and ``netlists``, so the fault patches would no longer apply.
     - minor
     - The patches moved with their files in the same commit, with no change of behaviour.
     - ``signoff run`` on the split commit caught 4 of 4 faults; ``t04_00_s1`` labelled by the trees before and after the split, each with the AMG seed of this release, came out bit-identical
   * - U5
     - A 45° edge lies on no grid line, so its staircase would differ between G and G/2, and the pair would not be nested.
     - minor
     - A node that G/2 adds belongs to a 45° shape when every G node of the G cell, face or edge that holds it belongs to it.
     - ``tests/test_grid.py::test_45_degree_conductor_owns_the_same_region_on_g_and_g2``

The medium and large classes were counted on the nested pair before any of them was labelled. The counts showed three more cases, and the snapping of far shapes that fixes the first one was reviewed with them.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - V1
     - With every shape edge a line, the G/2 of one master's 3 µm sub-domain holds 18 to 25 M unknowns in a medium array window and 27 to 51 M in a large one (``bl_1_41`` of ``t07_08_l1``: 50.5 M, about 29 GB), and a medium window's whole domain 32 to 42 M. No medium array master fits the 15 M limit, and the large bit lines do not fit the machine.
     - critical
     - In array windows, a shape whose box lies more than 0.5 µm from every shape of the master has its edges moved to the nearest line of a 0.1 µm lattice or of the near shapes' edges. The pitch lies below the narrowest width and space of li1 to met2, so no moved shape vanishes or meets a neighbour. Snapping cuts the sub-domains 1.4- to 2.2-fold: medium array masters 10.1 to 14.9 M, large array masters 12.2 to 27.2 M, a medium window's whole domain 15.3 to 22.3 M.
     - ``tests/test_subdomains.py`` (far shapes move onto the lattice and near ones stay, the nested pair stays exact on a clipped sub-domain, only array windows snap); ``scripts/snapping.py`` (runs of 2026-12-21) against every shape drawn: ``bl_1_44`` of ``t07_08_m1`` moves by 0.000% on its total and 0.120% on its couplings of at least 1%, but ``wl_1_99_1`` moves 1.73% on its coupling to ``wl_0_99_1`` and ``wl_0_93_14`` of ``t03_07_l1`` 0.65% on its coupling to ``vssd1_1``, over a quarter of the limits; the snap stays, because the large masters do not fit without it, and its error enters the class budgets; stands on signoff/pending as farad-window:label:snap
   * - V2
     - A snapped shape can shrink to nothing or meet another conductor where the layout draws widths or spaces under the pitch. At a 0.2 µm pitch ``bl_0_41`` and ``br_0_41`` of ``t07_08_l1`` met, and the node-owner step stopped.
     - major
     - A far shape that would shrink to nothing or touch another conductor keeps its drawn edges, and the test is repeated until no moved shape touches one.
     - ``tests/test_subdomains.py`` (a 0.035 µm wire and two wires 0.06 µm apart keep their edges); the planted fault ``snapped_shapes_left_touching`` leaves them touching and the test must fail
   * - V3
     - The large class's reference with a 6 µm margin holds 24 to 38 M unknowns snapped (``bl_1_41`` 37.8 M, about 23 GB), so the truncation of most large masters cannot be measured on this machine, and their own 3 µm sub-domains hold 19 to 27 M, over the default limit.
     - major
     - The study's unknown limit can be set per size class, and the large class's truncation is measured on the masters whose 6 µm reference fits one worker alone. The masters that do not fit are listed.
     - ``tests/test_masters.py`` and ``tests/test_solver.py`` (a limit per class is read and applied); ``scripts/truncation.py`` (runs of 2026-12-21, see the README, Truncation): the 6 µm references of seven large masters, up to 37.8 M unknowns (``bl_1_41``, 1360 s, 21.0 GiB, one worker alone with nothing beside it); ``wl_1_90`` was not run and stands on signoff/pending as farad-window:label:large
   * - V4
     - Outside the array the same snap moves couplings far past a quarter of the limits. In the decoder window ``t10_02_m1`` the couplings of ``decode_8`` to ``decode_9`` (2.5% of its total) and of ``Z_n1_134`` to ``vssd1_6`` (1.2%) moved by 10.1% and 12.3%, and the large decoder word line ``wl_1_12`` moved 0.32% on its total, because lines beyond 0.5 µm still carry couplings of 1 to 5% there and an edge moved by 0.05 µm changes their gap by up to a tenth.
     - major
     - Only array windows snap. The periphery's sub-domains keep every shape, and their larger counts are met by the class limits of the study.
     - ``tests/test_subdomains.py::test_only_array_windows_snap``; ``scripts/snapping.py`` (run of 2026-12-21) on five medium and two large periphery masters: five of the seven miss, which the README lists

The coefficient offsets of the report were measured on wide strips, and the window's own domain turned out to be a case of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - V5
     - The domain's Neumann walls stand 2 µm beside the window and 2 µm above its highest metal. A conductor along the window's edge has its fringe field to the substrate cut there, while Magic counts its fringe in full. On a strip over the substrate 2 µm from the walls, the solver's edge part is 32.0 aF/µm for met1 and 12.1 for met5, against 58.1 and 39.0 with the walls 16 µm away, so the report would charge up to a few tens of percent of such a conductor's total to Magic.
     - major
     - The label is taken in open space: cells grow by 2 from ``h_far`` at the window's faces and the top of its highest conductor layer out to walls 40 µm away, and the walls term (the change when the walls move to 80 µm) enters each class's budget.
     - ``tests/test_walls.py`` (the growing cells, their halves on G/2, the sub-domain's faces, the walls table); ``tests/test_accuracy.py::test_wire_pair_label_within_half_a_percent`` in open space, with the planted fault ``walls_at_window_margin``; ``scripts/walls.py`` (runs of 2026-12-21, see the README, Error budget); ``scripts/plate_offsets.py`` run again in open space (see the README, Coefficient offsets)


The solve on PETSc and hypre over MPI was reviewed together with the open domain, after probes on this machine.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - W1
     - Growing cells that start beyond today's 2 µm margin add 32, 32 and 12 lines to G/2 whatever the window: ``t06_05_s1`` goes from 12.2 to 16.6 M unknowns (over CI's 15 M, so its masters would be solved alone), and the largest large array master from 31.8 to 37.0 M, over the large limit of 32 M and, at 620 bytes per unknown, over the 21.5 GB budget.
     - major
     - The cells grow from the window's faces in place of the uniform margin, and a master's fine zone keeps its cells. Every medium and large master of the default study was counted with the new margin before the walls were chosen: at walls 40 µm away the largest large array master holds 33.5 M unknowns, so the default study's large limit is 34 M, 19.6 GB on one rank; ``t06_05_s1`` holds 14.0 M.
     - ``scripts/count_masters.py`` (run of 2026-12-21, see the README, Medium and large windows); the walls term per class from ``scripts/walls.py``
   * - W2
     - ``check_truncation`` refuses every medium and large window whose truncation table lacks the label version, so bumping ``LABEL_VERSION`` for the new walls would leave no medium or large window labelled; rewriting the table whole needs the large bit lines' 6 µm references at 38 to 44 M unknowns, more than the machine.
     - critical
     - The truncation table is keyed by what its measurement depends on (margin, ``h``, ``h_far``, snap, walls and ratio), run again for every master that fits, each earlier miss carried forward by name, and every master not run again listed on the pending list with its reason.
     - ``tests/test_subdomains.py`` (a table measured with other walls or ratio is refused, naming the key); ``scripts/truncation.py`` run of 2026-12-21 (see the README, Truncation) and the pending rows farad-window:label:truncation
   * - W3
     - As root, ``mpirun -n 1`` exits at once ("attempt to run as root"). Two concurrent two-rank jobs were both bound to cores 0 and 1, ``taskset`` did not move them, and four such jobs took 11.4 to 14.5 s against 3.9 to 4.9 s for one alone, so a share of cores given as a count would pile every worker onto the same cores.
     - major
     - Each window gets a list of cores that no other running window holds, passed as ``--map-by pe-list=...:ordered --bind-to core``, with ``--allow-run-as-root`` as root and ``--mca btl self,sm`` on one machine.
     - ``tests/test_ranks.py::test_two_concurrent_workers_are_bound_to_disjoint_cores`` (two windows labelled at once, their bindings read from ``mpirun --report-bindings``) and ``test_bindings_of_two_concurrent_launchers``
   * - W4
     - A test of one against two ranks at 1e-9 would fail on real solves (1.1e-9 to 6e-8 between rank counts), and the closed-form cases put no conductor edge across a block boundary, so an assembly that drops the plane beyond its block would pass them.
     - major
     - The crops and ``t04_00_s1`` on 1, 2 and 3 ranks agree within 1e-7; a planted fault drops the planes beyond each block, and that test must catch it; each label file records its ranks.
     - ``tests/test_ranks.py::test_same_labels_on_one_two_and_three_ranks``; the planted fault ``ghost_plane_dropped`` in ``signoff/sram.toml`` (the array crop on 2 ranks then misses by 0.5% on a total and 14% on a coupling)

Building the nets and their reduced models raised five more cases, each shown by a run on this machine.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - \#
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - N1
     - On every word line Magic 8.3.629's ``extresist`` gives the net's root node a large negative capacitance (−1207 fF on ``wl_0_60``) and piles the rest onto nodes down the line, growing from node to node. Spread by those weights, the root would carry a negative capacitor and the far end most of the line's. The bit lines and sense outputs get non-negative weights.
     - critical
     - Where ``extresist`` gives any node a negative capacitance, the weights are half the plan length of the resistors that meet at each node, and the net's record says why.
     - ``tests/test_nets.py::test_weights_fall_back_to_plan_lengths``; on the eight bit lines of the default study, where both weights are defined, the two give the same Elmore delay within 1.3% at every sink, and within 7% on the sense outputs (``scripts/nets_weights.py``, run of 2026-12-22)
   * - N2
     - A copy that takes only cells without children whole clips the word-line driver's transistors, because ``pinv_dec_0`` draws them itself beside its contact cells: its nfet came out 5.665 µm wide against 7 µm in a band with a 2 µm margin, and no terminal was missing.
     - major
     - Every cell that draws diffusion or tap itself is copied whole with its children, and a device of the net outside every whole-copied cell stops the step.
     - the band of ``wl_0_60`` holds the driver's nfet and pfet at 7/0.15 µm (run of 2026-12-22); ``tests/test_nets.py::test_device_outside_every_whole_cell_fails``
   * - N3
     - Each bit cell has dummy transistors on its bit lines, with their gates on ``gnd``. Counted as sinks, they gave 260 sinks on ``bl_1_20`` instead of 128, and the bit cells' boxes overlap by 0.84 µm, so a device near a cell's edge was given to its neighbour.
     - major
     - A bit-line sink is an access transistor whose gate is a word line; the dummies are loads. A device goes to the whole-copied cell whose box holds it with the nearest centre.
     - every bit line of the default study has 128 sinks on 128 cells and every word line 132 on 66 cells (64 of the array and 2 replica cells, run of 2026-12-22); ``tests/test_nets.py::test_overlapping_boxes_go_to_the_nearer_centre``
   * - N4
     - On every word line Magic 8.3.629's ``extresist`` joins the net's root straight to every node along the met2 line (136 resistors on ``wl_0_60``, each worth the wire from the root to its node at one width) beside the chain of resistors along the same wire. The line then measures 7.37 Ω against 106.24 Ω from the kit's sheet resistance over the drawn squares, and every sink seems near the driver.
     - critical
     - At a node with five resistors or more, each resistor but the lowest whose far end the rest of the network reaches is dropped, when all but one of them are such; a junction is kept, and the record names each hub and the resistors dropped.
     - ``tests/test_nets.py::test_star_beside_a_chain_is_dropped`` (both orders), ``test_junction_of_branches_is_kept`` and ``test_hub_with_two_branches_and_a_star_is_kept``; ``scripts/nets_hand_check.py`` on ``wl_0_60`` (run of 2026-12-22): the met2 run measures 105.84 Ω against 106.24 Ω, −0.4%, and the farthest sink 1285.7 Ω from the driver pin
   * - N5
     - Nets are driven at a joined driver pin that no edge sees, and OpenSTA 3.1.0 silently opens ``full.spef``'s word-line resistor loops; only the driver's load was checked.
     - major
     - Documented as failing; not fixed.
     - pending: step:bench, step:time

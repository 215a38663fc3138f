Design review findings
======================

Three reviews of the plan, made before any design work, found the faults below. This table keeps
each finding with the test or run that now covers it. A finding marked *not yet covered* waits for the part of the
library that it concerns, and that part has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``tapcell -distance 30`` put the first tap of a row 29.8 um in, so a cell near the row
       start sat more than 20 um from a substrate tie and LU.b would fail the block.
     - high
     - The template places taps with ``tapcell -distance 15 -tapcell_master urmux_tap
       -endcap_master urmux_tap``, so both row ends are tied.
     - ``tests/test_taps.py``: OpenROAD places taps with the template's line on a 12-row probe
       floorplan, and no point of a row lies more than 14.40 um from a tap in its row. The same
       probe with ``-distance 30`` and no endcap leaves a row start 59.52 um from its only tap.
       The platform's ``flow/platform/tapcell.tcl`` holds exactly the template's line
       (``tests/test_block.py``). In the routed ``bdd_central`` of ``make check`` (``.ci/run`` at
       commit 0b3d08f), ``python -m urmux.block check`` measured 14.40 um from the farthest point
       of a row to a tap in its row, and the ``routed`` check passed the kit deck, LU.a and LU.b
       included, with no marker. Every one of the 49 routed Urmux points of ``make
       study-routability`` at commit 6dbcafc measured at most 15 um from the farthest point of a
       row to a tap in it, and the ``routed`` check's kit deck found no marker on the highest clean
       point of each Urmux style and netlist (Routability study, section Routed check of the
       highest clean points). The other points were not run through the deck.
   * - 2
     - The pass-transistor MUX2 at ss and -40 C took about 2.7 ns from A to Y, which the 125 C
       Liberty would understate 4.7 times.
     - high
     - A third corner ``ss_cold`` and the ``x_restore`` rows.
     - ``signoff run signoff/urmux.toml`` runs ``benches/ptl_swing.sp`` on the extracted
       ``urmux_mux2ptl_1`` at tt, ss, ss_cold and sf_cold, each at -40, 25 and 125 C. The row
       ``ptl1_x_restore`` is met with 2.05 ns at ss and -40 C, and the own row
       ``ptl1_x_restore_cold_mc`` with 2.58 ns in the worst of 30 mismatch samples, in
       ``signoff run -j 2 signoff/urmux.toml`` at commit d7d4689.
       ``tests/test_ptl_swing.py`` reads the restore time a second way from the same waveform.
       The Liberty file ``urmux_slow_1p08V_m40C.lib`` of that commit gives 1.80 ns from A to Y
       rising at 0.0966 ns and 23.4 fF, and the ``arcs`` check passes on it at ``ss_cold``.
   * - 3
     - A kind "cells" sweep configuration demands ``routed``, ``liberty`` and ``arcs`` for every
       variant.
     - high
     - The sweep is of kind "analog" with ``row = true``.
     - ``signoff run signoff/sweep.toml``, of kind "analog" with ``row = true`` and
       ``tap = "urmux_tap"``, judges seventeen generator variants at the corners of the parameter
       ranges with lock, drc, lvs, pex, lef and spec, and demands no ``routed``, ``liberty`` or
       ``arcs`` (``taskset -c 4,5 signoff run signoff/sweep.toml -j 2`` at commit f218b7f, 110 s
       on two cores). Drc, pex and lef passed on every variant and the tap, and lvs on every
       variant. Its open items are rows of ``signoff/pending``: lvs of the tap, which kind
       "analog" refuses for a schematic without devices, and four swing rows at ss_cold missed by
       the least pass width, the weakest restorer and the strongest restorer.
   * - 4
     - A fault patch to the generator leaves the copied GDS unchanged, so no fault is caught.
     - high
     - Every ``[[fault]]`` has a ``build`` command that regenerates the patched GDS.
     - The ``faults`` check of ``signoff run signoff/urmux.toml`` plants the three layout faults
       of ``tests/faults/`` that break the netlist, each rebuilt with ``make gds``, and each is
       caught by ``lvs:urmux_mux2ptl_1``. The fourth, A and B swapped in both layout and
       schematic, is caught by ``logic:urmux_mux2ptl_1``. The fifth puts the nS link of
       ``urmux_mux2ptl_1`` back beside pin S and is caught by ``make pinaccess``. The sixth leaves out
       the Metal1 run that carries nS to the PMOS gate of the B transmission gate of
       ``urmux_mux2tg_1`` and is caught by ``lvs:urmux_mux2tg_1`` (``signoff run
       signoff/urmux.toml --only faults`` at commit 46b55b8, six of six caught).
   * - 5
     - A block without ``urmux_inv_1`` fails ``routed`` on every landing.
     - high
     - The routed block grows with the library, ``bdd_central`` first.
     - ``urmux map --simplify`` turns the four terminal-only nodes of the CMOS adder into
       ``urmux_inv_1``, so ``bdd_central`` holds every row cell, fill included. The ``routed``
       check of ``signoff run signoff/urmux.toml`` passed on it in ``.ci/run`` at commit 0b3d08f
       (11 of 11 items: every row cell as now drawn, the kit deck with no marker, and LVS with
       726 devices matched). Since the X2 and X4 cells exist, ``bdd_central`` holds every central
       row cell and passes ``routed`` of ``signoff/central.toml`` (11 of 11 items at commit
       07304b7), and ``bdd_demo``, which holds every row cell of the library, passes ``routed`` of
       ``signoff/urmux.toml`` (15 of 15 items in ``signoff run signoff/urmux.toml -j 3`` at commit
       8dc9b91, and in ``.ci/run`` at commit 42361f9).
   * - 6
     - Characterisation on a 7 by 7 grid with one process per point would not fit the CI budget.
     - high
     - A 5 by 5 grid, one ngspice process per table, and the first landing times every CI step.
     - ``python -m urmux.characterize`` uses the 5 by 5 grid, picks the slower side state at the
       four grid corners, and runs each table in one ngspice process with a pool of one worker
       per core. ``doc/ci.md`` records its time on two cores within the whole CI run.
   * - 7
     - ORFS rounds the core to whole rows, so asked and achieved utilisation differ widely.
     - medium
     - The study fixes rows and die and reports achieved utilisation.
     - ``make study-routability`` (``flow/study/study.toml``) fixes 6 rows and a 97.92 by 73.92 um
       die for the small netlist and 16 rows and a 184.32 by 120.12 um die for the 32-bit adder,
       steps the core width in whole sites, and measures the achieved utilisation in the placed
       database, taps and ties included and fill excluded, for ``cmos``, ``ptl`` and ``kit`` alike.
       In its run at commit 6dbcafc (118 points), the highest clean points reached 83.57%,
       78.26% and 84.62% on the small netlist and 82.14%, 80.08% and 83.59% on the 32-bit adder
       (``cmos``, ``ptl``, ``kit``), every legalised point routed with no violation, and
       detailed placement (DPL-0036) set every limit (Routability study, section Results).
       ``tests/test_study.py`` holds the measure, which counts taps and leaves fill out, and the
       choice of the highest and the nearest point in both orders.
   * - 8
     - A 0.40 V switching point for I1 needs an 8 um NMOS that slows Y.
     - medium
     - Two margins of 50 mV replace the rule.
     - ``python -m urmux.restorer`` (run by ``make check``) prints both margins at tt, ss and sf
       from -40 to 125 C on the schematic. The smallest are 60 mV (restore, ss, -40 C) and 356 mV
       (fight, tt, 125 C) at commit d7d4689. ``tests/test_restorer.py`` refuses a margin of 49.9 mV and compares the
       swept switching point with that of I1 tied as a self-biased inverter. The levels of X and Y
       are held by the ``ptl1_*`` rows of ``signoff run signoff/urmux.toml``.
   * - 9
     - OpenSTA could swap MUX2 styles during repair.
     - medium
     - One ``cell_footprint`` per family and a count of masters per style after routing.
     - Each MUX2 family has its own ``cell_footprint`` in the Liberty files (``urmux_mux2``,
       ``urmux_mux2ptl``), which the ``liberty`` check reads, and the platform sets
       ``MATCH_CELL_FOOTPRINT = 1``. ``python -m urmux.block check`` (``make block-check``, run by
       ``make check``) counts the masters of every part of the routed block from the Liberty
       footprints and fails on a MUX2 of another style. ``tests/test_block.py`` runs it on
       ``tests/cases/block/f_pair_wrong_style.v``, where one PTL MUX2 sits in the CMOS part: every
       vector still simulates correctly and the count fails, as it does for a CMOS MUX2 in the PTL
       part and for a MUX2 outside every part. Once the repair steps ran again (commit 07304b7),
       the logs showed that ORFS erases ``MATCH_CELL_FOOTPRINT`` before global routing, so the
       repairs there ran without ``-match_cell_footprint``. ``flow/platform/grt_hook.tcl`` sets it
       again, and every repair in the logs of ``bdd_central`` now carries the option.
   * - 10
     - A 0.16 um pin on the first Metal2 track starts 0.16 um from the edge, inside a 0.18 um
       keep-out.
     - medium
     - The keep-out is 0.09 um, half the Metal1 spacing.
     - ``tests/test_template.py`` and ``tests/test_lef.py`` refuse a pin 0.085 um from either
       edge and accept one at 0.09 um. The ``abutment`` check of ``signoff run
       signoff/urmux.toml`` passes on 36 junctions of the four cells in every flip. In
       ``signoff run signoff/sweep.toml`` at commit f218b7f, drc and lef passed on the ten sweep
       variants with a pin moved to the first or the last column (A, HI, LO or S to column 0, and
       Y to the last column of the four-finger inverter, both buffers and the four-finger mux2,
       mux2tg and mux2ptl), each placed between taps. The sweep is of kind "analog", which abuts no cell, so these pins keep
       0.09 um to the cell edge by the template, which ``drc`` and ``lef`` hold, and a variant
       that becomes a named cell is abutted in ``signoff/urmux.toml``.
   * - 11
     - The contacted poly pitch of 0.51 um is wider than the 0.48 um site.
     - medium
     - Gates at the contacted pitch or at GatPoly spacing, cells rounded up to whole sites.
     - ``tests/test_template.py`` holds the 0.51 um pitch and refuses widths that are not whole
       sites. The kit DRC passes on all six cells. The ``goals`` check measures
       ``urmux_mux2ptl_1.area_um2`` at 22.176 um2, 22% over its 18.144 um2 goal
       (``urmux:goals:urmux_mux2ptl_1.area_um2``), while ``urmux_mux2_1`` takes eight sites
       (17.741 um2).

Second review of the plan
-------------------------

A second review read the plan and the specification without simulating. Its cases are kept here
where they held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Status
   * - 1
     - Mismatch of the ``ptl_swing`` level rows was sampled only at the typical corner, and the
       restore rows not at all, although the margin is smallest at ss and -40 C.
     - Held. With 30 mismatch samples at ``ss_cold``, a first sizing (I1 PMOS 0.15/0.13, keeper
       0.30/0.60) restored X in 2.23 ns nominally but in 3.07 ns in one sample, over the 3.0 ns
       limit. I1's PMOS was lengthened to 0.26 um and the keeper shortened to 0.30 um, and the
       worst sample became 2.71 ns. With I2 and the keeper sized for the chain rows (I2
       1.20/1.60 um, keeper 0.30/0.25 um, commit d7d4689) it is 2.58 ns. The own rows
       ``ptlN_*_cold_mc`` of ``signoff/urmux.toml`` keep the case.
   * - 2
     - Slow NMOS with fast PMOS raises I1's switching point while the pass level stays low, so both
       margins and the restore time are worst at a corner the plan does not run.
     - Did not hold in simulation. At sf, 1.08 V and -40 C the pass level rose more than I1's
       switching point, so the restore margin was 73 mV against 58 mV at ss, the fight margin
       448 mV against 447 mV, and the restore time 1.15 ns against 1.97 ns. With the sizes of
       commit d7d4689 these are 79 mV against 60 mV, 441 mV against 442 mV, and 1.18 ns against
       2.05 ns. The corner
       ``sf_cold`` stays in ``signoff/urmux.toml`` and in the restorer bench, so every
       ``ptl_swing`` row and both margins are still held there.
   * - 3
     - The Blocks section of the plan uses ``tapcell -distance 30`` with no endcap, which is twice
       the template's distance.
     - Held. The tap probe with that line leaves a row start 59.52 um from its only tap (LU.a and
       LU.b allow 20 um). The template's line is the only one the project uses
       (``doc/template.md``), and the platform's ``tapcell.tcl`` holds exactly it (finding 1).

Review of the changed plan
--------------------------

A review of the changed plan (routed block, chains, BDD sharing, CI) found the cases below. Each
row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The fill cells were planned after the central cells, but ``bdd_central`` needs fill in
       every empty site. A one-site gap leaves 0.48 um between NWells, under NW.b (0.62 um).
     - high
     - ``urmux_fill_1``, ``_2`` and ``_4`` are drawn with the central cells.
     - The fill cells pass every per-cell check of ``signoff run signoff/urmux.toml`` at commit
       57fa08a (drc, abutment, lvs, pex, lef, logic through the stated bench
       ``benches/fill_supply.sp``, liberty, rebuilt), and ``tests/test_fill.py`` holds the frame,
       LEF class and Liberty of each. A gap array run once through the kit deck outside the
       repository gave 8 NW.b, 10 NW.b1 and 20 LU.a markers with 28 one-site holes empty and none
       with them filled by ``urmux_fill_1`` (``doc/cells.md``, Tap and fill cells). In
       ``bdd_central`` (``.ci/run`` at commit 0b3d08f) ORFS filled every empty site with 28
       ``urmux_fill_1``, 22 ``urmux_fill_2`` and 39 ``urmux_fill_4``, and the ``routed`` check
       passed the kit deck with no marker.
   * - 13
     - The CI order built every other cell before the routed block and judged only once at the
       end, so a broken central cell would be reported after everything else.
     - high
     - ``make check`` runs a central stage first and stops on a failure.
     - The target ``central`` of the ``Makefile`` draws the central cells only, runs the
       pin-access probe on them, routes ``bdd_central`` with the committed LEF and Liberty and
       its checks and runs ``signoff run signoff/central.toml --only
       drc,abutment,lvs,lef,original,routed``, a configuration that lists the central cells and
       ``bdd_central`` alone. ``check`` starts the second stage, which builds every other cell,
       only after it has passed. In ``.ci/run`` at commit 0b3d08f on two cores the stage's
       sign-off took 65 s after an ORFS flow of 74 s (CI times). Until commit 4c38caa an
       ``echo`` after each timed step hid the exit status of ``signoff run``, so the stage did not
       stop. On a clean clone of 4c38caa with a patch that cuts the PMOS drain of
       ``urmux_inv_1`` from Y, ``make check`` stopped after ``SIGNOFF FAIL central`` with only
       the nine central cells drawn and nothing characterised (CI times, section Stages of
       ``make check``). ``.ci/run`` runs ``make check`` before ``make``, so in CI too no other cell is built before
       the central stage has passed. With ``bdd_demo`` routed, the same patch on a clean clone of
       commit 529524c stopped ``make check`` after ``SIGNOFF FAIL central`` (lef, lvs and routed
       failed) with exit status 2 after 190 s on two cores, with only the nine central GDS files
       in ``build/gds/`` and no LEF or Liberty built.
   * - 14
     - The chain rows must hold at every corner, but ``sf_cold`` has no Liberty, so the post script
       would find no library, the figure would be missing and ``spec`` would fail.
     - medium
     - At ``sf_cold`` the script times each arc with the slower of the two slow Liberty files.
     - ``signoff run -j 2 signoff/urmux.toml`` at commit d7d4689 runs the bench ``chain`` at
       ``sf_cold`` with both slow files and prints both figures there (``chain_path_error``
       +24.895%, met, ``chain_arc_error`` 88.405%, missed). ``tests/test_chain.py`` checks the
       arc-by-arc pick of the slower file in both orders and fails on a missing Liberty. Both
       slow files are slower than the transistors on every arc at ``sf_cold``, by 22% to 34% on
       the MUX2 arcs of the static CMOS chain, so the files cover slow NMOS with fast PMOS, and
       the arc row stays open there (``urmux:spec:chain_arc_error``, document Chain timing).
   * - 15
     - The 32-bit adder of the routability study has 65 inputs, so an exhaustive simulation of its
       routed netlist either runs out of time or is skipped.
     - medium
     - A combinational equivalence proof against the equations, every bit slice simulated, and an
       undecided proof fails.
     - ``urmux/equivalence.py`` deletes tap and fill cells, lowers the routed netlist with the
       Liberty functions and the equations with Yosys, and proves them equal with ABC's ``cec``
       (``yosys-abc``). Only ABC's line "Networks are equivalent" passes, and an undecided,
       unreadable or failed proof fails. 744 vectors then drive every bit slice through all eight
       values of its two operand bits and its carry in Icarus, the carry set through the lower
       bits. In ``make study-routability`` at commit 6dbcafc every one of the 39 routed points of
       the 32-bit adder was proven equal and passed the 744 vectors. ``tests/test_study.py`` fails
       the proof on a netlist with one MUX2's inputs exchanged, on an undriven output, on a cell
       without a model and on a missing or garbled netlist, and the slice vectors catch a wrong
       MUX2 in the 4-bit adder. The small netlist is simulated on every input vector.
   * - 16
     - One routability point per style at about 150 s on eight shared cores fills a 10-minute row,
       and two cores are slower still.
     - medium
     - CI runs only the small netlist, two single-threaded flows at a time, and the sweep runs in
       ``make study-routability``.
     - ``make check`` runs ``make study-ci``, which routes the small netlist's point nearest 70%
       achieved in each style with ``NUM_CORES=1``, two at a time, and fails on a point that is
       not clean unless it is listed in ``signoff/pending``. At commit 6dbcafc,
       ``taskset -c 0,1 make study-ci`` took 133 s alone, and 172 s within a whole ``.ci/run`` of
       commit 81618b8 on two cores, against the 8-minute row (CI times, section Routability
       points). Since the points run through ``make route`` and their Urmux points are judged by the
       ``routed`` check, the step took 173 s for four points in ``.ci/run`` at commit ba18880,
       against the 4-minute row of the plan's rebalanced budget.

Defects found by a routing trial
--------------------------------

A trial place and route of the adder with the interleaved-order F showed three defects that no
per-cell check sees.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Defect
     - Fix
     - Covered by
   * - Pin S of ``urmux_mux2ptl_1`` had no legal access point. The nS link was 0.155 um from a
       Via1 pad on S's track, so the detailed router stopped with DRT-0073 at every S.
     - The nS link moved to x = 1.045 um, so the pad keeps 0.22 um (0.18 um from the wider pads).
       ``urmux_mux2_1`` pin A got a second access point by lowering SB.
     - ``make pinaccess`` (run by ``make check``) counts at least two Via1 access points on every
       signal pin in every orientation. ``tests/test_pinaccess.py`` holds a pad exactly 0.18 um
       clear and one 5 nm closer, and compares every point with OpenROAD's own ``pin_access`` in
       every orientation. The fault ``ptl_s_access_blocked`` puts the old link back and is caught
       by the probe in the ``faults`` check. ORFS routed ``bdd_central``, with 38 PTL MUX2
       instances, to no violation in four detailed-route iterations (``.ci/run`` at commit
       0b3d08f), and the kit deck found no M1.b in it.
   * - Taps in neighbouring rows that met corner to corner gave pSD.a and pSD.b, because the tap
       had no pSD in its upper half.
     - A full-width pSD band along the tap's VDD edge, with the N+ tie moved below it.
     - ``tests/test_fill.py`` checks pSD along the VDD edge of every cell and the tie under the
       band. A corner array (24 tap pairs in every flip) and the OpenROAD tap probe floorplan,
       each run once through the kit deck outside the repository, gave 32 and 2 pSD.a markers
       with the old tap and none with the new one (``doc/cells.md``, Tap and fill cells). The
       ``routed`` check on ``bdd_central``, with 38 taps and endcaps in ten rows, passed the kit
       deck with no marker (``.ci/run`` at commit 0b3d08f).
   * - Empty sites in the routed block gave NW.b, NW.b1 and LU.a.
     - Fill cells, as for finding 12.
     - As for finding 12.

Defects found by trying the library as a user
---------------------------------------------

The library was tried as a new user would, with equations and netlists that no test of the project
used, and the plan was read against ``signoff/pending``. Each defect below but the last, a gap in
the documents, has a case that failed before its fix and passes after it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Defect
     - Fix
     - Covered by
   * - An input named like a wire of ``urmux bdd`` (``n0_0``) was reused as the first node's wire,
       so a MUX2 drove the input port and vectors came out wrong with no message. Inputs named
       like an instance (``u0_0``), a tie net (``tie_lo``) or a select driver gave Verilog that
       Icarus refused.
     - Every name that the tool adds takes a trailing ``_`` until no signal of the file has it.
       Files without a clash keep their names exactly.
     - ``tests/test_bdd.py::test_signals_named_like_internal_names_keep_their_function`` with
       ``tests/cases/bdd/clash_wires.eqn``, ``clash_instances.eqn``, ``clash_ties.eqn`` and
       ``clash_selects.eqn``: every vector in Icarus on the generic netlist and in every style,
       also with ``--simplify --strong-roots --buffer-selects 1``, and no name declared twice.
       Before the fix ``clash_wires`` gave 4 mismatches in 4 vectors.
       ``test_internal_names_stay_as_they_were_without_a_clash`` holds the names of
       ``adder4.eqn``.
   * - Signals named ``module``, ``wire`` or ``output`` gave Verilog that Icarus refused.
     - Every IEEE 1800-2017 keyword, and ``bool`` and ``wreal``, is written as an escaped
       identifier in the generic and mapped netlists and in the Icarus bench.
     - ``test_signals_named_like_keywords_are_escaped`` with ``keywords.eqn`` and
       ``keywords_wide.eqn``, simulated on every vector in every style, and
       ``test_every_reserved_word_is_escaped``.
   * - The module was named after the file, so ``9sym.eqn`` gave ``module 9sym``, a syntax error.
     - A plain name is derived from the file's name (``_9sym``, ``_8bit_and``), and a ``--module``
       that is no plain name, a keyword or a cell's name is refused with exit status 2 and a
       message that names ``--module``.
     - ``test_module_name_from_an_illegal_stem`` with ``9sym.eqn`` and ``8bit-and.eqn``, simulated
       in every style, ``test_module_name_rule`` and ``test_bad_module_name_is_refused``
       (17 values).
   * - A flat 16 by 16 multiplier ran to 7.7 GB with no message and no bound.
     - ``urmux bdd --max-nodes N``, default 8,000,000 nodes made by the managers, ends past the
       bound with exit status 2, the count reached and no file. The default and its measurement
       (about 330 bytes per node, 2.7 GiB at the bound) are in the BDD tool's guide.
     - ``test_node_bound_just_at_and_past_the_count`` (``adder4.eqn``, 56 nodes, and a 4 by 4
       multiplier, 693 nodes, each at the count and one under it), ``test_bad_node_bound_is_refused``
       and ``test_the_bound_keeps_the_diagrams``.
   * - Every file that ``urmux bdd`` and ``urmux map`` wrote had mode 0600.
     - The written file takes the mode that the umask gives.
     - ``test_written_files_follow_the_umask`` (0644 under 022, 0640 under 027).
   * - ``urmux map -o FOLDER`` named its temporary file, ``python -m urmux.study sweep --netlist
       nosuch`` did not name the netlist, and ``python -m urmux.datasheet`` with a cut LEF left 9
       of 14 pages behind.
     - The messages name the path and the netlist given, and the datasheets are all composed
       before any is written.
     - ``test_map_into_a_folder_names_the_folder``, ``tests/test_study.py::test_an_unknown_netlist_is_named``
       and ``tests/test_datasheet.py::test_cut_lef_ends_with_status_2_and_no_page``.
   * - A block file whose parts bring out two signals under one port name (part ``a`` with signal
       ``b_c`` and part ``a_b`` with signal ``c``), or whose block or part is named like a keyword
       or a cell, gave a broken top module.
     - ``python -m urmux.block`` refuses such a file before it writes any netlist.
     - ``tests/test_block.py::test_parts_whose_ports_would_share_a_name_are_refused`` and
       ``test_a_garbled_block_description_fails``.
   * - A user who routed a netlist of their own had a guide without ``NUM_CORES``, an unexplained
       top file, none of the checks after routing, and a sign-off folder that the next run
       emptied.
     - ``make route NETLIST=... DESIGN=... [EQN=...] [UTIL=70]`` chooses the floorplan, runs ORFS
       on two cores unless told otherwise, counts the MUX2 cells per style, simulates or proves
       the function, measures the taps and judges the block with ``signoff run --only routed
       --out build/block/NAME/signoff``. The routability points of CI run through it.
     - ``tests/test_route.py`` (the floorplan one site inside the stated utilisation, the master
       and style counts in both orders, 16 inputs simulated and 17 proven, two blocks judged into
       folders of their own, bad options and files refused). The guide's example, the blocked-order
       F in the ``ptl`` style, passed with 69.18% achieved and 10 of 10 items of the ``routed``
       check at commit abbb0bd (Routed blocks, section Routing your own netlist), and ``make
       study-ci`` routes its four points with ``make route``.
   * - ``routed`` demanded every row cell of ``signoff/urmux.toml``, so no study point of one style
       could be judged whole.
     - ``signoff/study_cmos.toml``, ``study_ptl.toml`` and ``study_tg.toml`` include the locked
       limits and list the cells of one style's points.
     - ``python -m urmux.study sweep --style cmos --style ptl --style tg --jobs 5`` at commit
       8d2dce0 judged the highest clean point of each style and netlist with them, and the
       ``routed`` check passed on all six with every item (Routability study, section Routed
       check of the highest clean points). ``make study-ci`` judges its three Urmux points the
       same way. ``tests/test_study.py`` validates the three configurations with ``signoff
       validate``.
   * - ``signoff/pending`` lacked rows for the next release, the shared diagrams, ``--collapse``,
       ``--order sift``, the kit reference, the density rules of the routed blocks, two generator
       survivors and the two goals that the locked limits gained.
     - Each has a row with its reason. The lock was copied again, and ``signoff run
       signoff/urmux.toml --only lock`` passes on it.
     - ``tests/test_pending.py`` fails when a plan cell, a locked goal of a cell not drawn or a
       named option of the ``urmux`` command has no row, and when a row stands for a part that
       is built, and shows each with a list that lacks one row.
   * - ``make route`` with a netlist of ``urmux map --style ptl --mux4`` counted the generic
       ``urmux_bdd_mux4`` as a module without cells, placed none of it, and ORFS stopped in its
       timing step with STA-0171 after synthesis.
     - ``make route`` stops before ORFS at any module that holds an assign of more than one net
       or a process, and says that the generic models have no layout.
     - ``tests/test_route.py::test_a_garbled_netlist_is_refused`` with the generic MUX4, an
       inverting assign and an ``always`` block; ``test_plain_assigns_and_escaped_keywords_are_no_logic``
       keeps assigns of one net and escaped names like ``\always``. Before the fix the first
       case counted no master and raised nothing.
   * - ``urmux faults`` refused every netlist of ``urmux map --mux4`` (its first line and the
       generic model after ``endmodule``), so a MUX4 mapping had no fault coverage.
     - The reader takes ``--mux4`` and the generic model exactly as ``urmux map`` writes it, and
       simulates the MUX4 at gate level with its six pins as fault sites.
     - ``tests/test_mux4.py::test_fault_simulation_of_a_mux4_netlist_by_hand`` (22 faults of
       ``and2.eqn``, the 6 undetected listed by name), ``test_the_fault_simulators_mux4_is_the_function``
       (three cases on every vector in ``ptl`` and ``kit``), and
       ``test_a_mux4_netlist_with_its_model_edited_is_refused``. Before the fix the first case
       stopped with "no netlist of urmux bdd or urmux map".
   * - ``urmux faults NETLIST 2>&1 | head -1`` ended in a Python traceback (BrokenPipeError)
       once the reader had closed the pipe.
     - Every ``urmux`` command ends with exit 1 and no traceback when its output pipe closes.
     - ``tests/test_faults.py::test_a_reader_that_closes_the_pipe_ends_the_run_without_a_traceback``
       closes the pipe before the report; without the fix it saw the traceback.
   * - ``make route`` estimated one port buffer per port name, so a netlist with bus ports got a
       core too small: ``mux4.sv`` (``urmux bdd --order sift``, ``urmux map --style cpl``, 8 port
       bits under 4 names) asked for 70% was routed at 79.55%.
     - The floorplan counts the bits of every port from its declaration.
     - ``tests/test_route.py::test_the_port_buffers_are_counted_per_bit_of_a_bus``. After the fix
       the same ``make route`` (its default UTIL of 70) at commit 554c2f4 took 5 rows of 51
       sites in place of 44 and achieved 68.63%, with 64 vectors and every complement output
       checked in Icarus and the ``routed`` check passed.
   * - ``make route`` failed every dual-rail netlist of more than 16 inputs, because the
       equivalence proof covered the true outputs alone.
     - The proof's reference module has the complement of every output, named as ``urmux map
       --style cpl`` names it, computed as the output inverted.
     - ``tests/test_route.py::test_a_dual_rail_netlist_is_checked_on_both_rails``: 17 inputs in
       ``cpl`` are proven, and a root whose true rail A reads the complement net (its output right,
       its complement wrong) is disproven; ``test_the_gold_of_a_dual_rail_module_has_every_complement_beside_its_output``
       on a bus.
   * - ``urmux bdd`` and ``urmux map`` wrote their files all or none, but a file that could not
       be written made the tool delete the files it had written before it, so an earlier run's
       netlist of the same name was lost.
     - Every text goes to a temporary file beside its path first, and only then do the temporary
       files replace the paths.
     - ``tests/test_bdd.py::test_a_file_that_cant_be_written_leaves_the_earlier_files_as_they_were``
       (a report whose folder is a file); before the fix the earlier netlist was gone.
   * - ``urmux faults`` refused every netlist of ``urmux map --style cpl``, though the plan has it
       run on the mapped netlists of every style.
     - Each ``urmux_mux2cpl_1`` is read as two gates, Y from the complement rails and Y_N from the
       true ones, as its Liberty function and Verilog model give them; a fault on S or S_N is one
       fault on both gates. The coverage study has a plain ``cpl`` column.
     - ``tests/test_bdd.py::test_faults_of_a_dual_rail_netlist_by_hand`` (``and2.eqn``: 48 faults,
       the 8 on its ties undetected); in ``tests/test_faults.py`` the event-driven simulation against
       a full one on two ``cpl`` netlists, the gate-level outputs against Icarus on every case of
       the coverage study, a model with swapped rails that Icarus tells apart, and
       ``test_a_pin_that_both_gates_of_a_dual_rail_cell_read_is_one_fault_on_both``. Before the
       change the first case stopped with exit status 2.
   * - ``urmux map --style cpl`` refused every netlist of ``urmux bdd --testable``, so the
       fully testable circuit of the paper, whose physical design is the dual-rail one, had no
       dual-rail netlist.
     - The test input's inverter becomes ``urmux_inv_1``, whose output is the complement rail of
       ``t``, and the inverter of a read signal becomes no cell, its output's rails being the
       signal's, swapped. The restoring MUX2 are counted apart.
     - ``tests/test_testable.py``: both passes (``t`` at 0 and at 1) with both rails checked on every
       case, ``test_a_dual_rail_testable_netlist_swaps_the_rails_of_its_inverters`` and
       ``test_a_dual_rail_rail_that_is_wrong_is_caught``; ``tests/test_faults.py`` holds the 16
       undetected faults of the testable ``9sym.eqn`` in ``cpl`` and none elsewhere (Testable
       netlists, section Coverage, at commit 8156557). Before the change the option case of
       ``tests/test_bdd.py`` stopped with exit status 2.
   * - No document said that the tables of ``urmux_mux2cpl_1`` load only its timed output, so
       tables slower than a re-simulation loading both outputs went unexplained.
     - Cells, sections Timing views and Timing and benches of the dual-rail MUX2, say so.
     - Documents only.

Review of the changed plan: tri-state buffer, variants, kit reference, next release, CI budget
----------------------------------------------------------------------------------------------

After fourteen cells had landed, a review of the plan's new parts found the cases below. A row
marked *not yet covered* waits for the part of the library that it concerns, which has a row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A dual-rail MUX2 whose model reads only the true rails lets a netlist with a rail of the
       wrong polarity pass every check.
     - high
     - The Liberty function and Verilog model come from the circuit, and the block's Icarus run
       checks Y_N against Y.
     - The Liberty function and the Verilog model of ``urmux_mux2cpl_1`` are written from the
       circuit, Y = !(S·B_N + S_N·A_N) and Y_N = !(S·B + S_N·A), and the ``arcs`` and ``logic``
       checks of ``signoff run`` passed on the cell at commit 5f0ee2b. ``urmux map --style cpl``
       puts each output's complement on the port after it, and the Icarus check wants every
       output to be the function and its complement the complement on every vector.
       ``tests/test_bdd.py::test_a_rail_of_the_wrong_polarity_fails`` applies
       ``tests/cases/cpl/root_true_rail_inverted.patch`` to the ``cpl`` netlist of F, which feeds
       the complement net to the true rail A of the root. A check of F alone passes all 64
       vectors, and the check of both rails fails it.
       ``test_a_complement_output_left_open_or_tied_fails`` fails F_n left unconnected, tied to
       either constant or driven from the true rail, and
       ``test_a_complement_port_missing_or_out_of_place_fails`` a netlist without F_n or with the
       ports swapped. In a block,
       ``tests/test_block.py::test_a_dual_rail_part_simulates_on_both_rails_and_fails_with_its_complement_tied``
       fails the part with F_n tied high. ``make demo`` at commit b26ad30 routed ``bdd_demo``
       with the part ``f_cpl``, checked ``f_cpl_F`` against F and ``f_cpl_F_n`` against !F on 64
       vectors with no mismatch, and the ``routed`` check passed 18 of 18 items with
       ``urmux_mux2cpl_1`` among the cells used (Routed blocks, section The block ``bdd_demo``).
   * - 18
     - Two pass devices in series with the sizes of ``urmux_mux2ptl_1`` restore X in 3.19 ns at
       ss, 1.08 V and -40 C, over the 3.0 ns limit.
     - high
     - The MUX4 tree is sized on the schematic first.
     - The sizing run ``python -m urmux.mux4_sizing`` at commit 1d7f531 (``benches/mux4_sizing.sp``,
       Cells, section Pass-transistor MUX4 tree, sizing) found 3.153 ns with the sizes of
       ``urmux_mux2ptl_1`` at ss and -40 C, 4.745 ns in the worst of 30 mismatch samples, and a
       31 mV restore margin. Pass devices of 2.9 um with an I1 NMOS of 2.2 or 2.9 um hold every
       margin (52 mV restore) and restore within 2.872 or 2.702 ns in the worst sample. Those
       sizes take about twenty gate columns by estimate, more than the 16 sites, so the cell is
       not drawn and its ``mux4_swing`` rows and chain do not exist (``plan:cell:urmux_mux4ptl_1``);
       ``urmux map --mux4`` maps onto the generic MUX4 model meanwhile.
   * - 19
     - A tri-state disable delay that ends when the output current falls to 10% times leakage
       settling, and nothing checks it.
     - high
     - A 10 kOhm resistor to the other rail and a hand RC test.
     - ``tests/test_tristate.py::test_disable_delay_of_a_heavy_load_is_the_pull_resistor_rc``
       simulates both disable edges of the extracted ``urmux_ebufn_2`` at tt into 0.18 and 0.3 pF
       and holds each delay between RC ln(1/0.9) and 15% above it and each slew within 5% of RC
       ln 4, with C the load plus Z's off-state capacitance. A resistor held at the other rail
       throughout kept Z 0.2 V off its rail before the edge, so its far end steps to the other
       rail as TE_B crosses half VDD (Cells, section Timing of the tri-state buffer), and the
       characteriser refuses a point whose Z was held more than 10% of VDD off its rail. The
       ``arcs`` check of ``signoff run`` simulates the enable arcs and notes that it does not
       simulate the disable arcs (897 of 897 items at commit a3a59bb).
   * - 20
     - New pass-transistor cells' swing rows under the rule of the first two would take the
       sign-off to about 26 minutes and the whole run to 60.
     - high
     - Each new cell gets its own bench with mismatch at ss_cold only, and the characterisation
       and benches are made faster first.
     - The characterisation and the benches were made faster first (CI times, sections Where
       the time goes and Speed-up: 3.1 and 2.4 times on the same two cores, every table within
       1% or 1 ps of a quarter-step reference). In ``.ci/run`` at commit 07aeee1 on two cores the
       sign-off took 521 s, its ``spec`` check 449 s, against the 20 minutes of the plan's row and
       1048 s of ``spec`` before, and the characterisation 369 s against 10 minutes (CI times,
       section Run at commit 07aeee1). With the 20 rows of ``cpl_swing`` (mismatch at ss_cold
       only) and the chain ``cpl2``, ``.ci/run`` at commit ca6a719 took 674 s for ``spec`` and
       819 s for the sign-off (CI times, section Run at commit ca6a719). The MUX4 tree is not
       drawn, so its ``mux4_swing`` rows are not built (``plan:cell:urmux_mux4ptl_1``).
   * - 21
     - The kit's own tables miss the models check's between-point test by up to 5.6%.
     - medium
     - The kit reference is characterised on the kit's 7 by 7 grid, and a cell or corner that
       misses is left out and listed.
     - ``python -m urmux.characterize.kitref`` characterises the six kit cells of the datasheets
       on their extracted layout on the kit's own grids, with 23.4 fF (and for
       ``sg13g2_inv_4`` also 58.5 fF) added to the X2 and X4 loads, and ``signoff run
       signoff/kitref.toml -j 4`` ended SIGNOFF PASS: the arcs check's between-point test passed
       on every cell at tt and ss, and the median error against the kit's own tables was 2.4% and
       2.0% (Cells, section Beside the kit, by one method). Without the added loads,
       ``sg13g2_inv_4`` passed on the kit's grid, and with 23.4 fF alone it missed by 6.5% at
       58.5 fF. No kit cell or corner had to be left out. The same test run as a study on the
       Urmux tables found 113 of 312 tables over 5% and 2 ps at some midpoint (Cells, section
       Between grid points), listed as ``plan:study:midpoint``.

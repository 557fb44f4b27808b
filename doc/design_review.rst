Design review findings
======================

Each row is a finding of the shared *Design review of the filter plan* (rows R1–R12 of its first
round, R13–R20 of its second round "The landed Gm cell, and the filter built from it at schematic
level", R21–R29 of its third round "The filter at schematic level, before its layout"), a case
of the second review of the plan (issue 4, cases 1–6) or issue 22. The last column names the
test, the configuration row or the run that covers the finding. A finding is marked covered only
where that test or run is in the repository now, and "open" is written where it is not. The steps
of the order of work are those of the shared *euclay — architecture of the IF channel filter*, §5.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run that covers it
   * - R1
     - The cell's listed wiring gives +Gm, so a damping cell wired for −Gm cross-couples INV1 and
       INV2 and both sections latch.
     - high
     - Eq. 1 states the sign and the Gq wiring is written out (architecture §2.1, §2.2).
     - Covered. Rows ``gm`` and ``gq`` of ``signoff/gm_cell.toml`` at 27 points with the fault
       ``swapped_signal_inputs``, and
       ``tests/test_lpf4_sizes.py::test_damping_cells_are_wired_as_resistors``.
   * - R2
     - Two CM inversions around V1, V2 make a positive loop that drives the output CM off the trip
       point and pulls fc far below its limit, and vtune/2 is not the trip point.
     - high
     - The CM loop gain of each section is held to 0.5 by sizing, and the input CM comes from the
       ``vcm`` pin.
     - Covered at schematic level by ``tests/test_sizing.py::test_cm_loop_just_past_fails_just_inside_passes``
       and ``::test_cm_loop_at_the_nine_points_just_past_fails``, and the op bench prints each
       node's CM against ``vcm``. The lone cell's row ``acm`` is open (``signoff/pending``).
   * - R3
     - One ground on the cell taps the substrate, so extraction merges it with ``vss``, lvs fails
       and power-down never happens.
     - high
     - Separate ``vsl`` (NMOS sources) and ``vss`` (bulks, taps) pins on the cell and the
       inverter array.
     - Covered for the cell and the arrays by lvs in ``signoff run signoff/gm_cell.toml`` and
       ``signoff run signoff/primitives.toml``. The filter's taps are open until the filter layout
       step.
   * - R4
     - Halving C1 of the low-Q section or a PMOS of Gm2 or Gq fails no row, so the planted faults
       prove nothing.
     - medium
     - The faults sit at C2 of section 1 and at one signal PMOS of section 1's Gm1, each with its
       hand calculation beside the patch.
     - Covered on the extracted layout by ``halved_signal_pmos`` in ``signoff run
       signoff/lpf4.toml`` and by ``tests/test_faults.py``; ``halved_integrator_cap`` is open while
       row fc misses without it.
   * - R5
     - Two anti-parallel MIMs give four times the value per side, so fc would land near 111 MHz, and
       a cross-check centred on 1 fails a good design.
     - high
     - Eq. 2 (c_side = 4 c_mim) in sizing, and eq. 4 judged against (1 − p) from the sizes table.
     - Covered by ``tests/test_sizing.py::test_one_node_c_par_by_hand`` and
       ``::test_committed_sizes_hold_eq_2``, the fc cross-check of ``make check`` and
       ``tests/test_fc_check.py``.
   * - R6
     - One vtune cannot hold the cancellation over PVT, and under-cancelling at ff 125 °C puts
       butter_dev well over 1 dB.
     - high
     - The cancellation inverters get gate lengths of their own (R13), and the replica carries a
       damping cell so it cannot latch.
     - Covered at schematic level by row ``butter_dev`` of ``signoff run signoff/lpf4.toml``
       (``doc/lpf4_table.md``). The lone cell's row ``gres`` is open (``signoff/pending``).
   * - R7
     - The tuning window does not close with the MIM pairing, and the loop could report a vtune the
       supply cannot reach.
     - high
     - The emulated loop is clamped to 1.0–1.3 V and prints its unclamped lock point, and sizing
       centres the window on the filter's fc at the clamps.
     - Covered at schematic level by rows ``vtune`` and ``fc`` (``doc/lpf4_table.md``), every lpf4
       bench running the tuning loop, and
       ``tests/test_sizing.py::test_widths_from_noise_and_c_side_from_centring_by_hand``.
   * - R8
     - The start-up rule passes an inverted pd, a railed output or a dead filter, and the burst
       reference falls on the next edge.
     - high
     - The reference is a .op at pd = 0, the run fails on a small or out-of-band end state, and each
       burst is judged in its own 950 ns window.
     - Covered by ``euclay/measure/settle.py`` and ``tests/test_settle.py`` (among them
       ``test_inverted_pd_fails``, ``test_wrong_end_states_fail`` and
       ``test_burst_one_bad_window_fails_the_run``), and rows ``startup`` and ``burst``.
   * - R9
     - A generator that loses its dummy step also declares no dummy, so a check on its own manifest
       passes.
     - medium
     - Expectations kept apart from the generators, keyed by kind and parameter set, with manifest
       and GDS both held to them.
     - Covered by ``make geometry`` with ``tests/cases/geometry_expectations.toml``,
       ``tests/test_geometry.py`` and the five planted omissions of
       ``signoff run signoff/primitives.toml``.
   * - R10
     - Every bench at fine steps and nine points costs about three times CI's budget on 2 cores.
     - medium
     - Steps are chosen by accuracy and each is compared once with a tenth of it. The reviewer's
       proposal to cut CI to three points was not taken, because every row holds at every point.
     - Covered by ``benches/lpf4/steps.md`` (``make steps``) and the stage times that
       ``bash .ci/run`` prints. The whole run on 2 cores is timed with
       ``taskset -c 0,1 bash .ci/run``, and its budget after extraction is the extraction step's.
   * - R11
     - A footer wide enough for 1 % of gm leaks more than the 2 µA stretch bound at ff 125 °C.
     - low
     - The footer is a stacked pair at L = 0.13 µm sized from Table 5's drop entry, and ipd is
       printed.
     - Row ``ipd`` of the pd bench (``doc/lpf4_table.md``) prints the current. The stretch bound is
       missed at 125 °C and stays open, with the stretch rows step.
   * - R12
     - Steps of the plan were too coarse for issues of about three hours.
     - low
     - The order of work is split into ten steps, each naming its runs.
     - No test applies. The issues follow architecture §5.
   * - R13
     - The cell's g_res drift over temperature puts the filter's butter_dev over 1 dB and fc under
       180 MHz.
     - high
     - INV3–INV6 at gate lengths of their own, chosen on the filter by ``study/cancel_study.py``.
     - Covered at schematic level by ``study/results/cancel_study.md`` and rows ``butter_dev`` and
       ``fc`` (``doc/lpf4_table.md``). After extraction it is open until the extraction step.
   * - R14
     - A window centred on the cell's fu leaves the filter's fc low at both clamp ends.
     - medium
     - Sizing centres c_side on the filter's fc at the two clamp ends.
     - Covered by ``tests/test_sizing.py::test_widths_from_noise_and_c_side_from_centring_by_hand`` and row
       ``fc`` at ss and ff 125 °C (``doc/lpf4_table.md``).
   * - R15
     - An exact replica lock still lets fc fall with temperature, because the lossy replica does not
       see g_res in the filter.
     - medium
     - The tracking entry of Table 5 is measured at nine points, and the replica is made of the same
       cell kinds and loaded like a filter node.
     - Covered by row ``fc`` at the nine points on the extracted layout, where it misses at ss
       125 °C with the loop clamped (open). The replica carries the pin set of a C1 node (R21).
   * - R16
     - The noise row had little margin at tt 27 °C and none was sought at the other points.
     - medium
     - c_side comes from the noise row at the worst of the nine points, with a target under the
       limit.
     - Covered at schematic level by ``tests/test_sizing.py::test_noise_budget_just_past_fails`` and
       row ``noise``. After extraction it is open until the extraction step.
   * - R17
     - The p and n halves of the cell see unequal bus and coupling capacitance.
     - medium
     - Each differential pair of buses swaps tracks at the centre line.
     - Covered by ``make pincap`` (part of ``make check``) and ``tests/test_pincap.py``.
   * - R18
     - A wrong PDK_ROOT builds empty GDS files with exit 0, and truncated inputs are read as numbers.
     - high
     - The build checks the kit's magicrc and each GDS, and every reader needs complete lines and
       every row at every point.
     - Covered by ``tests/test_build.py``, ``tests/test_measure_values.py``,
       ``tests/test_datasheet.py`` and the readers' tests. A value cut inside a line that keeps its
       end of line and still reads as a number is not caught.
   * - R19
     - Two readers and two netlisters of one cell's sizes drift apart, and a study wrote widths the
       generator refuses.
     - medium
     - One sizes loader and one device list per block, read by every view and study.
     - Covered by ``tests/test_lpf4_schematic.py::test_netlist_equals_lpf4_spice``,
       ``tests/test_gm_sizes.py::test_device_list_and_spice_refuse_what_the_loader_refuses`` and
       ``tests/test_cmim.py::test_lpf4_sizing_uses_the_one_function``.
   * - R20
     - Blocks copy flat shape lists and rename subcircuits by string, so lpf4 would be one flat cell.
     - medium
     - Instances with named ports (Magic subcell uses, SPICE X lines).
     - Covered by ``tests/test_instances.py`` and lvs of the two-level gm_cell.
   * - R21
     - Wiring loads the C1 nodes more than the C2 nodes and the replica, and with it
       ``butter_dev_mc`` exceeds 1.0 dB.
     - high
     - Wiring per node from the extracted nets, one sizing pass on the extraction, and a replica
       node with the pin set of a C1 node.
     - Covered. The replica's pin set equals s1a's (``pins`` of ``[node.rep]`` and ``[node.s1a]``,
       ``tests/test_lpf4_schematic.py::test_devices_by_hand``), and on the layout it is the mirror
       image of s1a's. Each node's wiring comes from the extracted nets (``euclay/measure/node_wire.py``,
       ``design/lpf4_wire.toml``), the sizing runs on the extraction until it converges, and
       ``make check`` holds the layout's wiring within 1 % of the table (doc/lpf4.md, "Sizing on the
       extraction"). The wiring resistance of the signal nodes, which the finding did not name,
       lowers fc 4.7 % below the replica's lock and is taken up by a trim of the replica's
       capacitance. butter_dev_mc reads at most 0.68 dB at tt 27 °C on the extraction.
   * - R22
     - A few mV of rail drop between Gm1 and Gm3 uses up the DC gain margin of the worst mismatch
       sample, and Table 5 had no rail entry.
     - medium
     - A rail entry of 0.5 % in Table 5, vtune and vsl as a TopMetal mesh with symmetric placement,
       and each cell's vt − vsl printed after extraction.
     - Covered on the layout: the rail table doc/lpf4_rails.md (``make rails``) from the drawn
       geometry, and ``vtvsl_*_mv`` of the op bench on the extraction in ``signoff run
       signoff/lpf4.toml`` (``tests/test_rails.py``). The resistance to each cell is above 0.1 Ω,
       most of it in the cell's own via stack (doc/lpf4.md, "Rails").
   * - R23
     - The planted PMOS fault patches the schematic only, so on a layout lvs fails or the extracted
       row stays healthy.
     - medium
     - A fault that an extracted row must catch patches the layout generator and the schematic
       alike.
     - Covered. ``halved_signal_pmos`` patches xschem and the layout generator, lvs matches on the
       fault build and the extracted row ``butter_dev`` catches it in ``signoff run
       signoff/lpf4.toml``; ``halved_integrator_cap`` patches the sizes table that both read, and
       is listed open while row fc misses without it.
   * - R24
     - An output short planted in the vcm cell joins pins that are already one net.
     - medium
     - The short joins outp and outn of a unit Gm cell of a section.
     - Covered. ``shorted_cell_outputs`` joins the output buses of Xs1g1 in the layout generator
       and fails lvs in ``signoff run signoff/lpf4.toml``.
   * - R25
     - The keeper holds ``vcm`` against ``vss`` while the cells sink into ``vsl``, a few mV above it.
     - medium
     - The keeper sinks into its own ground, a copy of the footer scaled to the keeper's current,
       which rises with that current as ``vsl`` does under the cells.
     - Covered. ``tests/test_lpf4_schematic.py::test_keeper_by_hand`` holds the keeper on the
       copy, and the table "The keeper in the filter" of ``study/results/vcm_keeper.md`` gives the
       pin's level while off against its level when on at the nine points.
   * - R26
     - The keeper sends every operating point into gmin stepping, so the extracted benches would
       break the CI budget.
     - high
     - The keeper's strings of 16 devices are replaced by two equal diode-connected PMOS in
       series, which hold the pin at the cells' midpoint with no node between two gates in series.
     - Covered. The sign-off run's logs show no lpf4 bench stepping gmin, and the table
       "Operating points over vtune" of ``study/results/vcm_keeper.md`` the ops over the tuning
       range, one of which (power-down, ff 27 °C, a vtune the loop does not hold there) needs more
       than the default 100 Newton iterations. After extraction the benches were made cheaper
       without fewer points (step guides over the settling spans only, 0.25 ns FFT steps, a
       secant search that replays the loop's bisection, 50 ac points a decade), each checked
       against a tenth of its step on the extraction (``benches/lpf4/steps.md``). The time of
       ``.ci/run`` on two cores is in doc/lpf4.md, "CI time".
   * - R27
     - A footer whose lower device is gated by ``vdd`` passes every test and the fc cross-check.
     - medium
     - The power-down nets are written out in the device test, and the miss stays listed until a
       check sees it.
     - Covered. ``tests/test_lpf4_schematic.py::test_power_down_by_hand`` spells out the nets of
       the footer pair, the pd buffer and the hold switches, and
       ``test_vdd_gated_footer_fails`` plants the vdd-gated footer in a copy of the device list and
       must see it refused.
   * - R28
     - Eight own rows of lpf4 stood as 'tool:' rows, and three stretch rows were on no list.
     - low
     - The locked list admits the eight as plain rows, and rows for the layout, stretch, kit rules,
       crossings and this table.
     - Covered. ``signoff/pending`` holds the eight as plain rows with what is open, and
       ``signoff lock`` passes.
   * - R29
     - Facts have drifted between documents, and filter-only modules under generic names read the
       limits file at import.
     - low
     - The filter's modules in one package, corners from the limits file, figures only in generated
       tables, documents as a reference manual.
     - Covered by ``euclay/blocks/lpf4/``, ``euclay.ngspice.Runner`` (corners from the limits
       file, ``tests/test_ngspice.py``) and the rewritten documents. No test checks the documents.
   * - case 1
     - With pd = 1 the replica is off, so a loop that keeps locking drives vtune to a clamp and the
       filter restarts mistuned.
     - high
     - The tuning interface rule of the datasheet draft, a burst bench that holds vtune, and the
       replica's settling printed as the hold time.
     - Covered at schematic level by row ``burst`` and ``rep_tsettle_worst_ns`` of the burst bench,
       and ``tests/test_settle.py::test_post_replica``. The Verilog-A model's statement is open,
       with the views step.
   * - case 2
     - No load is stated on the outputs, and 25 % of C2 on section 2 pulls fc under 180 MHz.
     - high
     - Load ranges per output pair, their nominal in c_par, the nominal load in every bench.
     - Covered at schematic level by the own rows ``fc_load`` and ``butter_dev_load`` of
       ``signoff/lpf4.toml`` and ``study/review_cases.py``.
   * - case 3
     - No row looks above fc, so a second-order response passes fc and butter_dev.
     - medium
     - Own rows of attenuation at 2 fc and 4 fc.
     - Covered at schematic level by rows ``att_2fc`` and ``att_4fc`` (``doc/lpf4_table.md``) and
       ``tests/test_butter.py::test_second_order_design_review_case_3``.
   * - case 4
     - ``vcm`` rises towards vtune in power-down, and an AC-coupled input biased from it takes
       several hundred ns to recover against 100 ns.
     - high
     - A transmission gate cuts the vcm cell from the pin and an always-on keeper holds the pin. The
       permitted input network is not changed.
     - Covered at schematic level by rows ``startup`` and ``burst`` through
       ``benches/lpf4/input_network.inc``, the keeper on its own ground (R25).
   * - case 5
     - Mismatch is simulated only for offset, while four cells set the DC gain.
     - medium
     - Own rows over 30 fixed-seed samples at tt 27 °C and at the two clamped points, and Gm2 made
       of two cells.
     - Covered at schematic level by rows ``fc_mc``, ``butter_dev_mc``, ``fc_mc_clamped`` and
       ``butter_dev_mc_clamped``, with ``study/mismatch_groups.py``. The offset row's bench is open,
       with the stretch rows step.
   * - case 6
     - The constant-gm cell's start-up device is never exercised, because a .op converges without
       it.
     - medium
     - The cgm bench reads gm13·Rb after a transient with vdd ramped from 0 V and all nodes
       discharged, at a fast and a slow ramp.
     - Open. The cell is not drawn, and the rule is written into ``primitives:spec:cgm_gm_rb`` of
       ``signoff/pending``.
   * - issue 22
     - The schematic lacks the extracted wiring that sizing subtracts from the MIMs: fc 239 MHz at ff.
     - high
     - Less wiring resistance, the window centred over both views.
     - Covered by row ``euclay:schematic:fc`` (``make check``).
   * - issue 23
     - The documents claimed the keeper's hold at every corner. At sf and fs start-up after a long
       power-down fails.
     - low
     - The documents name tt, ss and ff.
     - Closed. Table 1 names only these corners.

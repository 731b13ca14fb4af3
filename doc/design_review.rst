Design review
=============

The plan had one review round before design work began. This page keeps the project's copy of
its findings. Each row gives the failing case, the fix, and what covers it in this repository:
a test, a build run, or the row of signoff/pending that says the part is not built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 22 6 20 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - noise_immunity_high has no crossing between 0 V and a full swing at short widths
     - IOPadIn at typ: a full 3.3 V negative pulse of 0.1 to 2 ns leaves p2c at 1.18 V or
       more, because the receiver's first stage pulls up through a weak hv PMOS on 1.2 V.
       Treating that as an error failed every build.
     - high
     - Each table's width index starts at the narrowest width a full swing flips, found per
       pin, side and corner, and no point is searched below it. Above that floor a search that
       finds no crossing up to the full swing is an error.
     - ``tests/test_bisect.py::test_floor_at_the_narrowest_width_and_none_past_the_widest`` and
       ``test_guided_search_that_reaches_the_full_swing_without_a_flip_is_an_error``;
       ``tests/test_immunity.py::test_table_starts_at_the_floor_and_follows_the_receiver`` and
       ``test_full_swing_that_does_not_flip_above_the_floor_is_an_error``. The typ run of make
       sample finds the IOPadIn high-side floor at 4.27 ns at the largest load, where a
       full-swing pulse flips the smallest load too, and the cell's comment states it.
   * - 2
     - A global sub! node shorts the grounds of every pad in multi-pad benches
     - SSN with N = 8 on PGA1: 2.4 Ohm joins die iovss to an ideal vss, Q = 0.08, no ringing,
       and most ground current bypasses the package inductor.
     - high
     - sub! is global inside one pad and local between pads. vdd and vss get their own
       package connection in every package bench.
     - ``tests/test_netlist.py`` (two pad instances share only their ports; the kit's pad cells
       have no sub port). In the switching-noise study (make ssn at 38fdf4c, reports/ssn_typ.md)
       eight Out30mA in PGA1 ring at 0.806 ns after the edge, the die node's mode (its impedance
       peak at 0.840 ns), beside the 0.993 ns quasi-period of equation 3.3 for PGA1's own L and
       C, as a comparison without a pass mark.
   * - 3
     - The receiver_nmos_long fault re-characterises everything or can't be caught
     - With the cache keyed on the whole netlist, every deck misses after the patch, and a
       rebuilt library agrees with the patched netlist again.
     - high
     - The fault's build is the converter alone. Decks paste in only the subcircuits they
       instantiate, so the cache key follows each deck's own subcircuits.
     - ``tests/test_spice.py::test_subcircuits_reached_callees_first`` and the
       receiver_nmos_long [[fault]] entry, whose build runs the patched converter alone and
       leaves the library as characterised. signoff's arcs check catches it (run of
       signoff/aspen_bounce.toml in CI).
   * - 4
     - Six corners in one signoff configuration, one corner built in CI
     - Five unbuilt corners make signoff fail on missing files.
     - high
     - signoff/aspen_bounce.toml holds typ and the CI sample only. The slow and fast corners
       get their own configuration, and the full library goes through make signoff-full.
     - The CI run of signoff/aspen_bounce.toml, and after it of signoff/aspen_bounce_corners.toml
       on slow, fast, fast_1p65 and sf (IOPadIn and TriOut16mA on a reduced grid, make
       corners-sample). ``make signoff-full`` runs signoff/aspen_bounce_full.toml on all eight
       corners and the whole cell list.
   * - 5
     - The immunity budget counted only the four starting widths
     - 24 curves fitted apart would take about 3,168 runs.
     - high
     - One fit per table over log width and load, a cap of 16 points, and searches that start
       from a guess: the last result along a load, the other load's result at the same width, or
       the fit's prediction. A later cell with the same receiver starts from the first cell's
       table. Each search runs in one ngspice process, which loads the models once.
     - ``tests/test_fit.py::test_sample_stops_at_the_limit`` and
       ``test_sample_in_rounds_stops_at_the_limit_mid_round``;
       ``tests/test_immunity.py::test_starting_points_of_the_largest_load_start_from_the_smallest``
       and ``test_table_from_a_prior_of_the_same_receiver_takes_few_runs``. Before this change
       the typ run of make sample took 592 one-pulse decks for the four tables of IOPadIn and
       InOut30mA (16 points on the low side and 8 on the high side of each cell). ``make bench
       BENCH_CELLS=config/cells.txt WORKERS=5`` at 9d2cc6d (the five cells at typ from an empty
       cache) wrote the same two cells' tables with 276 pulses in 56 searches, one model load
       each, of which 271 were simulated (5 were repeats answered from the cache), 5.65 a point.
       It took 351 s of wall time with the five workers 94% busy.
   * - 6
     - Nothing simulates the driver-off pad capacitance or the bidirectional input arc
     - signoff measures input pins only and drives no inout pad, so a bench that left c2p_en
       high passed CI.
     - high
     - Own QA rows against a small-signal AC run and direct ngspice, with a planted bench
       that leaves the driver on.
     - The pad capacitance and bidirectional input rows of ``make qa`` (figures in
       build/qa/typ/summary.md), and the capacitance_driver_on [[fault]] entry, which
       leaves the driver on in the check's AC bench and must make ``make qa`` fail. A
       characterisation bench with the driver on can't write a value at all, because its fall
       charge comes out negative
       (``tests/test_benches.py::test_capacitance_with_the_driver_left_on_is_refused``).
   * - 7
     - CI's characterisation share does not hold at 3 s a run
     - 840 arc runs alone are up to 42 core-minutes.
     - medium
     - Both edges in one transient, a small CI sample, and a grid that shrinks before a cell or
       arc kind is dropped.
     - The CI timing on two cores, given in each closing note. Each point here is one
       transient with both edges.
   * - 8
     - The receiver's delay changes sign inside a kit slew interval
     - p2c rise is about the stage delay minus 0.4 times the slew. Where it crosses zero the
       bound is 2 ps, and the kit curve's midpoint misses by about 6 ps.
     - medium
     - The pad-to-p2c grid gains slews around the sign change, in CI too.
     - Slews 0.36 and 0.9 ns are added, and the grid refinement adds more where a midpoint
       misses by half the bound (build/lib/typ/checks; ``tests/test_refine.py`` holds the
       split rule just past and just inside that limit). At typ and 0.024 pF the sign change
       lies near 0.59 ns, later than the review's 0.29 ns. signoff's arcs check compares a
       point between grid points. The unseen points row of ``make qa`` refuses a point list
       that has no point in a slew interval where a delay changes sign at that point's load,
       and two of its pad-to-p2c points (0.7 ns at 0.028 pF and 1.0 ns at 0.17 pF) lie there
       (``tests/test_qa_unseen.py``). Its worst entry on the CI sample at typ is that
       interval's: -1.14 ps against the 2 ps floor at 0.7 ns and 0.028 pF (make qa at 4ce6819).
   * - 9
     - Yosys can't map with a library of buffers alone
     - ``abc -liberty`` on a two-buffer library aborts.
     - medium
     - The small design places pads with iopadmap and maps its logic with sg13g2_stdcell.
     - The readers row of ``make qa`` (yosys/pads.tcl on yosys/counter.v): Yosys places 4
       IOPadIn and 4 TriOut16mA for the counter's 4 input and 4 output bits and maps its
       logic to sg13g2_stdcell, with no warning. ``tests/test_qa_paths.py`` holds the log
       reader to a pad count one short and to a warning.
   * - 10
     - The disable arc measured the testbench's pull resistor
     - TriOut16mA at 0.02 ns: the 1 kOhm pull adds 0.13 to 1.08 ns across the load index.
     - medium
     - Delay to the driver's pad current falling to 10% of its held value.
     - ``tests/test_cells.py::test_disable_delay_is_flat_across_the_load_index`` (every
       three-state cell at typ, and TriOut4mA, TriOut16mA and InOut30mA at fast, 0.02 ns, 1 and
       10 pF, within 2%), ``tests/test_benches.py`` (the disable bench on a driver current that
       decays with a known time constant) and the disable arcs row of ``make qa``. At fast the
       16 and 30 mA drivers miss (TriOut16mA 1 to Z 3.7%, InOut30mA 2.7% and 3.4%): their 1 mA
       pull leaves the pad only 0.7% to 1.3% of vddio off its rail, and the gate's edge coupled
       onto a 1 pF pad cuts the channel current early. The test lists both as misses, and
       ``plan:disable:load_at_fast`` in signoff/pending carries them.
   * - 11
     - The cache key missed model cards, OSDI files and .spiceinit
     - A kit update of a model file left every key unchanged.
     - medium
     - The key follows every include of the named sections and adds the .spiceinit, each OSDI
       file and ``ngspice -v``.
     - ``tests/test_spice.py::test_key_follows_included_model_files``,
       ``test_key_missing_model`` and ``test_key_missing_osdi``.

Points settled without a fault
------------------------------

The review also settled points that need no fix. The chapter 3 figures recompute
(R^2 - 4L/C = -2.0e4 Ohm^2, T_d' = 0.4443 ns); they return with the skew study
(``plan:study:skew``). OpenSTA and Yosys read noise tables inside a timing group with no
warning. signoff's liberty check reads every library we write in both tools, and
``tests/test_liberty.py::test_noise_table_joins_its_arc_in_volts`` shows that our writer puts the
noise tables into their arc's timing group. The writer faults pf_as_ff and enable_inverted are
planted as [[fault]] entries and caught by signoff's arcs and logic checks, and immunity_swapped
by the noise playback row of make qa. Where both tables are defined, the high table lies 2.29 V
above the low one at 20 ns and further at narrower widths (3.01 V against 0.72 V at 20 ns, make
sample at typ). The enable and disable senses match the kit's
(``tests/test_cells.py`` holds every cell's pins, arcs and senses against a fixture copied
from the kit's typ Liberty by tests/fixtures/kit_pins.py). Between grid points the kit's other tables interpolate within 1.1%; our own
midpoint checks give the figure for our tables in build/lib/typ/checks. The review found that an
RC-only SPEF moves the timed path by 17 ps against the full package RLC. The timed path row of
make qa keeps the RLC in its ngspice run, gives OpenSTA the RC-only SPEF, and reports the deck
run once more without L. On the CI sample at typ (TriOut16mA through PGA1 and 2 pF of board into
IOPadIn, make qa at 4ce6819) leaving out L moved the path by -3.7 ps rising and +16.6 ps
falling. The case 3 run below gave a reason to look again with a larger inductor: with ideal
supplies, an Out30mA driving 10 pF through the DIP signal path crossed 1.65 V at the board 56 ps
later on its falling edge than the same pad into one lumped 15 pF. The same row with Out30mA and
the DIP package on the five-cell library (config/qa.toml changed in a copy, at 0e18388) gave
-12 ps rising and +67 ps falling without L, 2.3% of the 2.90 ns falling path, and OpenSTA with
the RC-only SPEF stayed within 3.4% of the RLC run on both edges.

Review of the switching-noise study's plan
------------------------------------------

One reviewer read the noise study's plan against the requirements with a small linear model of
the package and tie network, and explicit-copy probes in ngspice followed (the shared design
review's rows 12 to 16, 20 and 21). The study's figures below are from ``make ssn`` (the full
run named in reports/ssn_typ.md).

.. list-table::
   :header-rows: 1
   :widths: 3 22 27 48

   * - #
     - Finding
     - Fix
     - Covered by
   * - 12
     - Die vss is a second ground return through each pad's substrate taps.
     - It is the sum of the iovss and vss inductor currents, and the iovss share is reported
       at every N.
     - The study's measures (``tests/test_ssn.py::test_figures_of_a_switching_run``). In the
       full run the iovss share falls with N, for Out30mA in DIP from 92% at N = 1 to 58% at
       N = 32, so fitting the iovss current alone would have taken up to 42% too little.
   * - 13
     - Without core decoupling die vdd minus vss collapses during a large bounce.
     - Core decoupling between die vdd and vss as a config key (30 nF), and a run whose vdd
       minus vss moves by more than 10% of vdd fails.
     - ``tests/test_ssn.py::test_core_rails_just_past_ten_percent``; the largest spread in the
       full run was 72 mV of the 120 mV limit (InOut30mA, PGA1, N = 32).
   * - 14
     - A bounce check from the run's own R I + L dI/dt can't see a wrong edge or window.
     - A deck written apart from the template whose measures select the falling c2p edge.
     - aspen_bounce/decks/ssn_check_pga2_n4.sp, run by ``make ssn`` and by ``make ssn-sample``
       in CI, and ``tests/test_ssn_checks.py`` (each figure just inside and just past 5%, a
       bounce before the edge or not positive).
   * - 15
     - Sampling by propagated parameter error crowds N = 32.
     - Further N are ranked by leave-one-out model error among the integers not yet run, three
       at most a curve.
     - ``tests/test_fit.py::test_next_counts_go_to_the_kink`` and
       ``test_next_counts_follow_the_kink_either_way``; the full run picked, for Out30mA in
       PGA1, N = 3, 23 and 27.
   * - 16
     - The budget priced runs of two pads as one.
     - The group form: one instance with mult = N costs about one pad, held against explicit
       copies within 1%.
     - ``tests/test_netlist.py`` (the group netlist against one pad), the group-form check of
       ``make ssn`` at N = 8 and of CI at N = 4 (both agreed to 0.00%), and the CI time on two
       cores in each closing note.
   * - 20
     - The first two maxima of the whole bounce are not the ringing period.
     - The period is read from the free ring once the return current has fallen back.
     - ``tests/test_ssn.py::test_ring_period_skips_the_bump_and_the_forced_hump`` (a wave with a
       bump before the onset and a forced hump), and the tests of the ring read within four
       periods of the slowest mode against a level that follows slower drift (the four runs
       whose periods jumped at c9958dc, drawn from their figures). In CI and in make ssn at
       38fdf4c the period at N = 4 in PGA2 (0.376 ns) lies 0.09% from the small-signal
       impedance peak (bound 15%), and every run of the study stands beside an AC run of its
       own bench that names its mode.
   * - 21
     - The core decoupling rings with the vdd and vss package inductors.
     - Decoupling sized at N = 32 with a damping resistance (30 nF, 0.3 Ohm), and a run fails
       when a rail is more than 2% of its swing off rest before the next edge; the edges are
       80 ns apart.
     - ``tests/test_ssn.py::test_rails_just_past_two_percent_before_an_edge``; the sizing runs
       are in README (Switching noise), and every run of the full study passed the check.

Review of the quiet-driver, skew and corner plan
------------------------------------------------

The quiet-driver feed-through, the skew sweep of chapter 3 and the corners were read against the
requirements by one reviewer, who ran small explicit-copy decks of its own (the shared design
review's rows 17 to 19). The corner plan showed no fault. The figures below are from ``make
skew`` at 28b4747, named in reports/skew_typ.md, and ``make quiet`` at 696d3f6. The run at
1ece89c that reports/quiet_typ.md now names gave the same figures for those four cells, beside
the curves of the five that joined later.

.. list-table::
   :header-rows: 1
   :widths: 3 22 27 48

   * - #
     - Finding
     - Fix
     - Covered by
   * - 17
     - The skew sweep's whole-run peak has a flat floor, the first group's own peak, so its
       argmin is a tie.
     - The sweep's figure is the peak iovss bounce from the second group's launch onward, and
       the whole-run peak is a second curve with its floor (the run with the second group idle)
       stated. dT takes 16 values from 0 to 4 ns, then 0.1 ns steps within one coarse step of
       the best skew.
     - ``tests/test_skew.py`` (``test_two_local_minima_pick_the_lower``,
       ``test_a_sweep_that_never_falls_has_no_minimum``, ``test_flat_floor_is_a_range``,
       ``test_floor_tolerance_from_both_sides``, each in both orders where it picks), the bench
       checks at dT = 0 against the N = 8 run and at 4 ns against the one-group run (both
       0.00% in every set, and in the CI sample in PGA2). In PGA1 the figure's minimum is
       166.8 mV at 2.4 ns, and the whole-run peak sits on its 466.1 mV floor from 1.33 to
       4 ns. In DIP and the thesis's network it dips below the floor by 1.3% and 0.8% where
       the second edge lands just before the first group's peak.
   * - 18
     - The measured ringing period is the die node's mode, so dT_s from it repeats the package
       figure while the trough that sets the best skew comes later.
     - T, the period and the peak-to-trough time are measured on one group of 4 with the other
       idle, the period's mode is named against the impedance peak at die iovss and the set's
       own T_d', and equation 3.5's single-mode assumption is stated.
     - The skew part of the report, a comparison without a pass mark, and
       ``tests/test_skew.py::test_mode_naming`` (just inside and past its 15% rule). In make skew
       at 38fdf4c (reports/skew_typ.md) the ring is the die node's mode in PGA1, PGA2 and DIP
       (0.867 ns against an impedance peak at 0.840 ns in PGA1) and neither in the thesis's
       network. The peak-to-trough time lies 0.00 to 0.09 ns from the simulated best skew in
       all four sets, and dT_s from T and T_d' 1.71 to 2.16 ns from it.
   * - 19
     - The quiet driver's high side never flips, the immunity code raised on a curve that no
       width flips, and a bench with c2p left at vss reads immune too.
     - c2p is held at vdd for the high side, rest levels are checked before the pulse, a curve
       immune at every width is a result reported with the lowest pad-node level beside the
       level needed, and the deck written apart runs one high-side point.
     - ``tests/test_quiet.py`` (``test_the_driver_pad_must_rest_within_ten_percent_of_its_rail``,
       ``test_p2c_must_rest_at_the_level_the_pad_gives``,
       ``test_a_curve_that_no_width_flips_is_a_result_with_its_immune_widths``,
       ``test_value_check_refuses_a_deck_whose_pad_rests_low_on_the_high_side``) and the value
       check at Out30mA, PGA1, 2 ns in ``make quiet`` and in CI: the lowest receiver pad level
       at full swing is 1.2805 V in the bench and in the deck written apart. No output cell
       flips on the high side at any width up to 20 ns. At 20 ns the receiver's pad node
       reaches 0.516 V (Out30mA) against the 0.292 V that it needs.

Review of the damping plan
--------------------------

The damping-resistor trade study (the thesis's section 3.3) was read with decks of the reviewer's
own, Out30mA in PGA2 with the output devices scaled and the gate drive left as the pad has it
(the shared design review's row 22). The figures below are from ``make damping`` at 2c0c303,
named in reports/damping_typ.md.

.. list-table::
   :header-rows: 1
   :widths: 3 22 27 48

   * - #
     - Finding
     - Fix
     - Covered by
   * - 22
     - Scaling the output devices alone makes the pad slower, because the fixed GateLevelUpInv
       must charge s times the gate, so no width restores the delay (2.10 ns at s = 1 and
       6.00 ns at s = 8 with rd = 0).
     - The converter's sg13g2_IOPadOut30mA_damped scales the two output clamps and the
       GateLevelUpInv that drives them together (mult * scale). The study checks on a coarse
       grid where the N = 1 fall delay falls with s before it bisects, and where no grid pair
       brackets the plain pad's delay the report gives the fastest grid size and its delay
       and calls no figure of that rd one at restored delay.
     - ``tests/test_netlist_damped.py::test_scale_multiplies_output_blocks_and_gate_drive``
       (every device under both clamps and the gate drive has twice its m at scale = 2, and no
       other device changes) and ``tests/test_damping_search.py`` (a bracket that holds, one
       that never holds, the step count just met and one short). In ``make damping`` the fall
       delay falls with s from 0.25 to 4 at every rd in every package (PGA2 at rd = 0: 4.009,
       2.723, 2.103, 1.790 and 1.668 ns), and rd = 5, 10 and 20 Ohm are restored at s = 1.091,
       1.189 and 1.542 in each package. At 50 and 100 Ohm no s restores it, and from s = 4 to 8
       the delay rises again at 20 Ohm and up (and at rd = 0 in PGA2), as the report says. CI
       runs the coarse grid, the bisection and the checks at PGA2 with rd = 0 and 20 Ohm
       (``make damping-sample``).
   * - 23
     - p2c into one core gate was extrapolated below the 0.024 pF load index
     - IOPadIn at typ, 0.36 ns: 26.2 ps read, 20.7 ps simulated
     - medium
     - Loads at 0.001 and 0.006 pF added
     - make qa's one core gate row; ``tests/faults/receiver_kit_loads.patch``
   * - 24
     - The glitch was called the largest excursion from the rail
     - Out30mA, PGA2, N = 32, typ: 677.5 mV below vddio, then 815.9 mV above
     - low
     - Named as the excursion toward the other rail
     - The ssn report's Pushout paragraph; README

Second review
-------------

A second reading of the plan, with nothing simulated, raised three cases about the
switching-noise study. Each is met by the switching-noise bench, its pushout and its second
computations.

.. list-table::
   :header-rows: 1
   :widths: 3 30 30 37

   * - #
     - Case
     - Status
     - Rule and row
   * - 1
     - Package benches drive c2p from board ground while die vss follows the iovss bounce
       through the pads' substrate ties, so the level shifter triggers early and hides
       pushout, and a large bounce can switch a quiet pad.
     - Holds. One Out30mA at typ with all four die rails lifted 0.5 V against
       the board and c2p falling on a 1.25 ns ramp from board ground triggered 0.52 ns early
       (the whole bounce over the 0.96 V/ns slope). With c2p held at 1.2 V against the board,
       the pad switched falsely from 0.7 V of bounce on. A c2p source stacked on the die rails
       gave the unbounced delay within 0.1 ps. The run lifted the rails together, so it shows
       the reference error and not how far die vss follows iovss in an N-driver bench. The
       decks are in doc/review/ (run from that folder with the kit's .spiceinit beside them).
     - Met. The switching-noise bench drives c2p from a source stacked on die vss that swings
       to die vdd and takes times at its 50% point between those rails
       (``tests/test_ssn.py::test_deck_drives_c2p_from_the_die_rails``); the study's runs are
       in build/report/ssn.md (make ssn).
   * - 2
     - Bounce, inductor current, pushout and quiet-driver amplitude have no one-point check,
       so a peak-to-peak or wrong-edge measure could ship wrong by a factor of 2.
     - Met for bounce, return current, T, the ringing period, the pushout (its own deck written
       apart, below) and the quiet-driver threshold, which has its own deck written apart
       (aspen_bounce/decks/quiet_check_pga1_2ns.sp, Out30mA in PGA1 at 2 ns: 1.1254 V in the
       bench against 1.1300 V, bound 10 mV, in ``make quiet`` and in CI).
     - At Out30mA in PGA2: aspen_bounce/decks/ssn_check_pga2_n4.sp, four explicit copies
       written apart from the template whose measures select the falling c2p edge (bounce, It
       and T within 5%, the bounce positive and after that edge), the return charge against
       the charge the edge moves (20%), and the ringing period against the impedance peak of
       a small-signal run (15%), each run by ``make ssn`` and ``make ssn-sample`` in CI, with
       each limit held just inside and just past in ``tests/test_ssn_checks.py``.
   * - 3
     - Pushout taken against one output switching in the same package is zero at N = 1, so
       library delay plus pushout misses the single-output part.
     - Holds. One Out30mA at typ in the DIP package (every supply and the
       signal path through 4 mOhm, 7 nH and 5 pF, 10 pF on the board, c2p from the die rails
       with a 0.1 ns slew) against the same bench on ideal supplies: the board node's 50%
       crossing moved by +69 ps on the rising edge and +44 ps on the falling edge, about 3%
       of the delay, which a same-package baseline hides. Timed against die iovss instead of
       board ground the falling edge reads 12 ps early, so the table must name its
       reference. Decks: doc/review/case3_*.sp.
     - Met. The pushout's baseline is one driver of the cell through the same signal path and
       load on ideal supplies, and N = 1 has a row of its own in the pushout table of
       build/report/ssn.md. The study sets its bench as the review deck (one Out30mA in DIP, no
       core decoupling) and holds the pushout to +69 ps and +44 ps within 5 ps, in ``make ssn``
       and in CI; ``tests/test_pushout.py`` holds a baseline of another cell or package to an
       error.

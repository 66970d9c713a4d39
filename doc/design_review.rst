..
   ---------------------------------------------------------------------------
   design_review.rst : findings of the plan reviews and their cover
   ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The findings below come from four reviews of the plan against the
specification, the first before any design work, the second later, the third
on the plan for the sizing loop (rows L1 to L5) and the fourth on the views and
pin access, whose design faults found on the built evaluator are rows F1 and F2
and whose findings on pin access and range corners are rows V4 and V5.
Each was raised with a failing case. The table gives the case, its severity,
the fix in the design, and the test or run that covers it. Where the part that
carries the fix is not built yet, the cover column says so and the part stands
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The parity and comparator block is mapped with ``abc -liberty``. ABC
       drops the two-output cells (co12t_cmp1_1, co12t_conb_1) and the cells
       left cannot form AND or OR, so Yosys stops.
     - high
     - Map to generic gates (ANDNOT, XOR, XNOR, NOT), then techmap them onto
       the library and merge matched ANDNOT and XNOR pairs into co12t_cmp1_1.
     - Not built yet. The block synthesis run with a cell count, and the
       gate-level simulation of every vector.
   * - DR2
     - A small combinational block gives no reason to use co12t_conb_1,
       co12t_inv_4, co12t_buf_2 or co12t_xor2_2, so the routed block misses
       row cells and the routed check fails.
     - high
     - A structural part of the RTL places those cells on real paths, kept in
       Yosys and set dont_touch in OpenROAD.
     - Not built yet. The cell count after synthesis and after routing, and
       the routed check of ``signoff run``.
   * - DR3
     - An inverter with a 0.42 um hvt pfet reads 2.36 fA at VPWR and 2.251 pA
       at VPB, because the off pfet leaks by GIDL into its well. A drain-current
       sum misses it, and a sum of every terminal current equals the rail
       current by construction.
     - high
     - Leakage is I(VPWR) + I(VPB). The terminal sum stays as an accounting
       check within 1 %, and one state per cell is compared within 10 % with
       the leakage that sign-off simulates on its own.
     - ``make leakage`` sums the terminal currents of every device on VPWR or
       VPB and holds them to the reported leakage within 1 % in every state,
       because a bench that loses the VPB current moves the worst state
       elsewhere. ``tests/test_leakage.py`` (a bench that loses VPB fails,
       terminal currents against the bench sources in forward and reverse
       mode). Until Liberty exists the factor-2 check is the off device of
       co12t_inv_1's worst state simulated alone, within 5 % at both corners.
       The comparison with sign-off's own leakage is pending (row
       ``study:leakage:signoff_leakage``).
   * - DR4
     - With gmin 1e-15 S every reverse-biased junction adds 1.8 fA, against
       states of a few fA, and abstol 1 pA hides the on-device current.
     - high
     - Leakage decks use gmin 1e-18 S, abstol 1e-20 A and vntol 1e-15 V.
       Transient runs keep the default options.
     - ``make leakage`` runs every state again with gmin 1e-17 S and with
       abstol 1e-19 A, and fails when a state of any cell moves by more than
       1 %. ``tests/test_leakage.py`` holds the limit with moves of
       0.98 % and 1.02 % in both directions.
   * - DR5
     - A pull-down of W 0.36 um and L 0.25 um is extracted as
       special_nfet_01v8, which has no bin there, and ngspice stops the whole
       batch. A folded 0.80 um nfet is two 0.40 um special devices, not one
       nfet_01v8.
     - high
     - Every bin box of nfet_01v8, special_nfet_01v8 and pfet_01v8_hvt is read
       from the kit's model files into ``tech/bins.toml``. The netlister names
       the model per finger and refuses a W and L pair that no bin holds.
     - ``tests/test_netlist.py`` (W 0.36 um at L 0.25 um refused, a folded
       0.80 um nfet written as two special devices, 0.415 um and 0.42 um on
       either side of the model change) and ``tests/test_kit.py`` (the bins
       file equals a fresh read of the kit). The loop test is not built yet.
   * - DR6
     - ``tapcell -distance`` was fed the tap pitch of about 29 um. tapcell
       places the first tap at that distance from the row start, so diffusion
       there lies about 28 um from a tap.
     - high
     - The distance is the reach: the LU.2 and LU.3 value read from the
       kit's Magic technology file (15.0 um from the tap contact) less the
       contact offset of 0.23 um, rounded down to 32 sites (14.72 um).
     - ``tests/test_taps.py`` (the derivation, and a model of tapcell's
       placement that holds at D and fails at D plus one site). On the block,
       the tap distance is judged by sign-off's ``routed`` check alone, whose
       DRC of the routed block runs Magic's full rules with LU.2 and LU.3.
       ``signoff run --early`` refuses a configuration of kind cells, so the
       placed block is not judged before routing. The check is pending until
       the block exists (row ``block:sensor_logic``).
   * - DR7
     - A patch swaps the pin numbers of A and B in co12t_cmp1_1. If the LEF
       follows the schematic, netgen pairs pins by name and LVS passes. If the
       netlister refuses the schematic, the fault crashes and is not caught.
     - medium
     - The port order is declared once in ``tech/cells.toml``. The LEF writer
       takes its pin order from it, and the fault patches the schematic and
       the symbol together.
     - The ``[[fault]]`` entry ``cmp1_port_swap`` of ``signoff run``, whose
       patch edits the schematic and the symbol of co12t_cmp1_1 together and
       which sign-off reports caught by ``lvs`` on the port order. Also
       ``tests/test_signoff_config.py`` (every ``[[cell]]`` port list equals
       the cell table, and a swapped pair fails) and ``tests/test_layout.py``
       (LEF pin order).
   * - R2.1
     - A static XOR holds a pull-down middle node m that never floats. While
       cycling, m charges to about VDD less Vtn, and during a long idle it
       creeps towards VDD, so the first edge after sleep is slower. A
       characteriser that measures only after one full cycle misses it.
     - medium
     - The characteriser also measures each edge from its DC rest state and
       writes the slower value. A cell is redrawn where the two differ by more
       than 5 % and 2 ps.
     - Not built yet (the characteriser). The probe of section 2 shows the
       effect at 3.9 % to 4.0 %.
   * - R2.2
     - A transmission-gate XOR passes B to X. With A = 0 and B = 1 the off
       nfet between X and Bn leaks from the B pin, which neither the study
       nor the datasheet counts.
     - low
     - Input pins connect only to transistor gates. The rule is checked on
       every extracted netlist.
     - ``cotune/inputs.py`` in the ``extract`` stage, and
       ``tests/test_inputs.py`` (a transmission-gate XOR fails). The probe of
       section 2 puts the share at under 1 %.

   * - L1
     - Eight co12t_cmp1_1 candidates share one ngspice session at ss. One has
       a long, narrow GT pull-up whose rise outlasts the window, so its
       measure fails, the engine fails the whole job, and all eight are
       recorded as failed, the default among them.
     - high
     - Every printed figure carries its candidate's name. A stopped session
       is run again one candidate per session, and only those that fail alone
       are recorded as failed. The default is measured first and alone, and
       the loop stops if it fails.
     - ``test_batch_with_an_unmeasurable_middle_candidate`` in
       ``tests/test_evaluate.py``: three co12t_inv_1 candidates at tt, the
       middle one loaded with 1 nF so that its output never crosses 50 %. The
       first and third are recorded with their figures, the middle one as
       failed with the measure that failed, and the run folders show the
       shared session and one session each. In ``tests/test_sizing.py``,
       ``test_default_is_measured_first_and_alone``,
       ``test_default_that_fails_stops_the_loop`` and
       ``test_failed_candidate_is_recorded_and_takes_no_part`` hold the loop
       to it. The sizing run at 08feea5 recorded each candidate that failed
       alone with its error in sizing.csv and measured the rest of its batch,
       and so did the run at dc09ec8.
   * - L2
     - The default's worst arc is 228 ps and the loop records its chosen
       point at 1.1996 times it. The acceptance check re-measures it at 1.202
       times and fails on a clean run. The same holds for ss leakage at 0.999
       of the default.
     - high
     - A candidate is eligible only with delay at most 1.2/1.02 times the
       default's and leakage at most the default's divided by 1.02, at tt and
       at ss. The default is chosen when no Pareto point is eligible.
     - ``tests/test_pareto.py``: a candidate at exactly 1.2/1.02 times the
       default's delay is eligible and one just past it is not, at tt and at
       ss apart, and one whose ss leakage lies just above the default's
       divided by 1.02 is not. ``make sizing-check`` in CI holds each chosen
       point, rebuilt through the ordinary flow, within 2 % of its record and
       to the default rebuilt in the same run, at tt and at ss, and
       ``tests/test_sizingcheck.py`` tests it just inside and just past each
       limit.
   * - L3
     - A first run writes a chosen point into sizes.toml, and a second run
       takes it as its default, so the bounds drift from the hand sizing.
     - medium
     - The hand-sized default is kept in cells/CELL/default.toml, which the
       loop never writes, and it is measured in the same run.
     - ``test_second_run_still_judges_against_default_toml`` and
       ``test_loop_writer_refuses_default_toml`` in ``tests/test_sizing.py``.
       ``make sizing-check`` rebuilds default.toml in the same run.
   * - L4
     - co12t_cmp1_1 moves to another family, and the port-swap patch still
       edits the schematic that is no longer netlisted, so the fault's build
       fails instead of LVS.
     - medium
     - Both LVS faults are written for each family, and the ``[[fault]]``
       entries name the drawn family's patches.
     - Not built yet (the second family). A unit test that holds the entries
       to the family that sizes.toml records.
   * - L5
     - Rounds around four Pareto points over eight size names make 64
       candidates a round, and the smoke run outgrows its stage.
     - medium
     - One total candidate count per cell, given in the Makefile, ends the
       rounds, and the smoke run is four candidates.
     - ``test_rounds_end_at_the_count`` and
       ``test_smoke_run_is_the_sample_alone`` in ``tests/test_sizing.py``.
       The counts stand in the Makefile (a sample of 32 and 400 candidates a
       cell in rounds of 24, and 4 candidates without rounds for the smoke
       run). The sizing runs at 08feea5 and dc09ec8 and the stage times of
       the smoke run and the acceptance check in CI are given in the README,
       section on the sizing loop.
   * - F1
     - The pull-down ranges started at 0.42 um, because every narrower
       pull-down was thought to be extracted as nfet_01v8, which has no bin
       there. Candidates of co12t_xor2_1 showed 0.36 um to 0.41 um extracted
       as special_nfet_01v8 and measured, and only 0.415 um as nfet_01v8, on
       which ngspice stops. The loop could not reach the narrowest
       pull-downs.
     - medium
     - The pull-down ranges start at 0.36 um. The rule table lists the finger
       widths that the extraction misnames (0.415 um), and the netlister
       refuses them per finger, naming the pending row
       ``sizing:narrow_pull_down``. The bin check refuses a narrow pull-down
       longer than 0.18 um.
     - ``test_extracted_pull_down_models`` in ``tests/test_candidate.py``
       extracts one candidate per width from 0.36 um to 0.415 um with
       ``signoff extract`` and holds the model names to the list, so a change
       in Magic fails it. The refusals are held by ``test_refused`` there and
       by the folded case of ``tests/test_netlist.py``.
   * - F2
     - The arc bench took the supply current at the two ends of each 1 ns
       window as leakage. On co12t_xor2_1 at tt it is 51 nW to 228 nW there,
       against 2 pW to 8 pW of leakage, so the energy depended on the window.
       An arc slower than half the window failed instead of being measured
       (co12t_xor2_1 with lp 0.25 and wp 1.0 at ss, 540.88 ps).
     - high
     - The energy is taken less the DC leakage of the held states, solved in
       operating points in the same session. The window is 2 ns at a maximum
       step of 5 ps, the largest of the step study. The evaluator runs a
       candidate whose edge does not fit alone again with the window doubled,
       up to four times. The energy still grows by about 0.4 % at tt for each
       doubling of the window, because node m charges below threshold after
       the output has settled, so the case holds in part.
     - ``tests/test_arcs.py`` (held states split at the input's mid-supply
       crossing, given in both orders, and solved before the transient).
       ``tests/test_evaluate.py`` (windows that double until the edge fits,
       stop at their count, and grow after a failed delay measure, and
       co12t_xor2_1 with pull-ups of 0.55/0.995 um, measured at tt in a window
       of 8 ns). The window test of the energy is a listed miss
       (``arcs:energy_window``).
   * - V4
     - The channel of co12t_xor2_1 was centred in the room that the devices
       leave. At the hand sizing (pull-downs 0.52 um, pull-ups 0.84 um) its
       first track lay between 0.965 and 1.16 um, where no met1 track lies,
       and a place-and-route probe found every pin's via off the met1 tracks.
       The loop, which holds a chosen point to drc and lvs only, could write a
       sizing that a router cannot reach.
     - high
     - The device rows move out to 0.28 um and 3.80 um, and the first channel
       track sits on a met1 track, the one nearest the middle of the room. A
       sizing that leaves none is refused with the cell and the sizes named.
       The inverters stand left of the core, each output crosses on met1 to a
       line above the gates, and every pin line is stretched over free site
       centres until it holds two access points, or the sizing is refused. The
       candidate check counts the access points of each candidate's LEF and
       refuses a pin with fewer than two before anything is simulated.
     - ``make access`` (OpenROAD's pin access on a row of every row cell in N
       and FS, at least two points on track crossings per pin, counts in
       doc/access.rst). ``tests/test_access.py`` (made-up cells off the tracks,
       with one and two points, and with an obstruction over one landing),
       ``tests/test_pins.py`` and ``tests/test_lef.py`` (the rule just past
       the met1 space and the mcon enclosure, and garbled abstracts),
       ``test_pin_short_of_access_points_is_refused`` in
       ``tests/test_candidate.py``, and the channel and access tests of
       ``tests/test_layout.py``.
   * - V5
     - Every size range was found with the other sizes at their defaults, so
       the sizing with every size at the top of its range did not draw ("the
       channel needs 6 tracks") for co12t_xor2_1, co12t_xnor2_1 and
       co12t_cmp1_1, and the loop would spend candidates on sizings that
       cannot be drawn.
     - high
     - The ranges of each sized cell are one box found together, in which
       every sizing draws with two access points per pin: pull-downs up to
       0.635 um, pull-ups up to 1.27 um and lengths up to 0.995 um for the
       channel cells, and up to 1.325 um for co12t_inv_1. A sizing that is
       refused all the same is recorded as refused, apart from the failures.
     - ``make corners`` draws the all-low corner and the largest sizing that
       draws toward the all-high corner of each sized cell and passes both
       through ``signoff run --only drc,lvs``. ``tests/test_corners.py`` and
       ``test_ranges_are_one_box_that_draws`` in ``tests/test_candidate.py``
       (both corners draw, and one step wider on every pull-down or every
       pull-up is refused).

2. Probes of the second review
==============================

Both cases of the second review were simulated on plain transistor netlists at
the tt corner (1.80 V, 25 C) with the decks in ``tests/cases/review/``, run by
``tests/cases/review/run.sh``. The figures below come from that run. The
netlists were written for the probe before any XOR cell was drawn, and they
carry no parasitics.

The first probe uses a 12-transistor static XOR2 with input inverters (nfets
0.52/0.15, pfets 0.84/0.15), a 50 ps input ramp and a 5 fF load. The node
voltages and delays are given in the following table.

.. list-table::
   :header-rows: 1

   * - Edge
     - Node before the edge, cycled / at rest (V)
     - Delay cycled (ps)
     - Delay from rest (ps)
     - Difference
   * - X falling (A = 1, B rising)
     - m = 1.136 / 1.505
     - 70.48
     - 73.20
     - 2.72 ps, 3.9 %
   * - X rising (A = 0, B rising)
     - p = 0.781 / 0.376
     - 185.63
     - 193.02
     - 7.39 ps, 4.0 %

The effect is real, and a 1 ms idle gives the same delay as the DC rest state
within 0.02 ps. It stays under the 5 % of sign-off's arc limit in this
topology, so the case holds only in part, and the fix is kept because it is
cheap and errs on the slow side.

The second probe uses a transmission-gate XOR2 with inverters for An and Bn,
every device 0.42/0.15, held in each state at a DC operating point with gmin
1e-18 S, abstol 1e-20 A and vntol 1e-15 V. The currents drawn from each source
are given in the following table.

.. list-table::
   :header-rows: 1

   * - A B
     - VPWR (fA)
     - VPB (pA)
     - B pin (fA)
     - Input share of the leakage power
   * - 0 0
     - 94.5
     - 2.250
     - -2282
     - 0
   * - 0 1
     - 33.1
     - 4.498
     - 34.1
     - 0.75 %
   * - 1 0
     - 67.2
     - 4.498
     - -2282
     - 0
   * - 1 1
     - 4.7
     - 6.748
     - 33.1
     - 0.49 %

The off nfet leaks about 31 fA, not 130 fA, and the off hvt pfets leak about
2.25 pA each into VPB, so the power drawn through the B pin is under 1 % of the
state's leakage. Note that with B = 0 the pfet leakage returns through X and
the B pin, which sinks 2.28 pA. The rule of R2.2 is kept, because it keeps
every cell's leakage on its own supplies and makes that current impossible.

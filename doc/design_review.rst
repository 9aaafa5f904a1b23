Design review findings
======================

The design review of the plan raised ten findings (DR1 to DR10) before any
design work. This table holds each finding, the fix taken into the design,
and the test or run that covers it. Where the covering part is not built yet, the row names the part
and its row in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Diffusion 0.135 um from the row edge puts gate poly 0.01 um from a
       flipped row's gate (poly.2).
     - Diffusion starts 0.235 um from each edge. Finger limits 0.54 um nfet
       with a mid-row contact, 0.615 um without, 0.77 um pfet (see
       ``doc/template.rst``).
     - ``tests/template.test`` (diffusion-edge, finger-limits); sign-off
       ``abutment`` and ``drc``, and sign-off ``routed`` on the flipped rows
       of ``block/allcells``.
   * - DR2
     - high
     - hvtp grown round each gate ends 0.11 um from a flipped row's hvtp
       (hvtp.2).
     - hvtp covers the whole upper half of every cell, TAP included.
     - sign-off ``abutment``.
   * - DR3
     - medium
     - Split and crossed gate columns do not fit the 0.595 um channel.
     - Column-type table with channel, device limits and width in sites;
       the split column's second contact sits beside a broken diffusion.
     - ``tests/template.test`` (column-shared, column-split,
       column-crossed, column-no-room), and sign-off ``drc`` of the crossed
       pairs of TGMUX2_1 and TGSUM3_1.
   * - DR4
     - medium
     - A 0.60 um rail blocks vias on the second track; a rail under 0.26 um
       gets no PDN via1.
     - Rail window 0.26 to 0.48 um derived in the template, rail 0.40 um.
     - ``tests/template.test`` (rail-width-below at 0.255 um,
       rail-width-above at 0.485 um, rail-chosen-outside); sign-off
       ``routed`` on ``block/allcells``, whose PDN puts via1 on every
       0.40 um rail.
   * - DR5
     - high
     - Static currents of 11 to 12 pA were ngspice's default gmin, not
       leakage.
     - One gmin for every simulation, set in ``[spice] options``; the
       static-current limit is a ratio to INV_1's leakage.
     - The characteriser reads the options from the limits file
       (``tests/test_ngspice.py``, ``ConfigTest``), and sign-off ``arcs``
       compares each leakage state at that gmin. ``benches/static_current.sp``
       with row ``static_current``, and the ``ptnand2_no_restorer`` fault.
   * - DR6
     - high
     - The kit's sf section is fast n, slow p, so checks at ss and sf never
       test a pull-down against a strong pfet.
     - fs (slow n, fast p as measured) is the third CI corner in the
       locked limits.
     - Sign-off ``lock``, sign-off ``logic`` and ``arcs`` at fs, and the
       ``restorer_pull`` row at fs. The DCVSL row waits for its cell
       (``atpex7t:spec:dcvsl_margin``).
   * - DR7
     - high
     - A correct inverter's delay falls with input slew at light load, so
       a monotonic check along slew rejects it.
     - Tables must grow with load only; reversals along slew are reported.
     - ``tests/test_tables.py`` (``KitTableTest``): the kit's inv_1 tt
       cell_fall table is accepted with its two reversals reported, and a
       table that falls with load is rejected.
   * - DR8
     - high
     - Subtracting CV squared on every edge gives a negative fall energy.
     - CV squared is subtracted on rising-output edges only.
     - Sign-off ``arcs`` energy items at tt, ss and fs, and the hand
       calculation of one falling edge in ``tests/test_hand.py``.
   * - DR9
     - medium
     - One circuit holding every cell makes each transient solve about 80
       devices.
     - One session per corner, each cell sourced, characterised and
       removed in turn.
     - The characteriser's time for each cell and each corner in the CI
       log.
   * - DR10
     - medium
     - A sign-off bench can neither alter an extracted inner device nor
       connect to an inner net, and a voided run counts as no catch.
     - Width sweeps are own scripts on a copy of the extracted netlist;
       benches list expected failing measures under ``may_fail``.
     - ``studies/restorer.py range`` on a copy of the extracted netlist, with
       ``tests/test_restorer_study.py``, and the DCVSL load sweep
       ``studies/dcvsl_load.py``, a sign-off command bench for the row
       ``dcvsl_margin``, with ``tests/test_dcvsl_load.py`` and the
       ``dcvsl_wide_load`` fault.

Second review
-------------

A second reading of the plan raised four cases. Each held for the plan as
written and is recorded here as a rule for its part. The last column names
the bench and rows that cover a case whose part is built, and otherwise the
part's pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - Case
     - Failing case
     - Rule for the part
     - Covered by, or pending under
   * - 1
     - The restorer row holds B low from an ideal source. In a block the
       driver's pull-down is in series with the pass nfet, and a weak
       driver may leave x above VDD/2, so Y never rises.
     - The restorer bench drives B from the extracted library output with
       the weakest pull-down, at every CI corner, and adds a transient in
       which B falls and Y must rise.
     - ``benches/restorer.sp`` with rows ``restorer_pull`` and
       ``restorer_flip``, ``studies/restorer.py range``, and the driver
       study ``studies/pass_driver.py`` with row ``pass_driver``.
   * - 2
     - DCVSLSUM's outputs are its cross-coupled nodes, so the delay of one
       output depends on the load of the other, which its tables cannot
       show.
     - DCVSLSUM_1 drives S and S_N through an output inverter each, so
       each output's delay follows its own load.
     - DCVSLSUM_1's schematic and layout (MNS and MPS on q, MNSN and MPSN
       on q_n), sign-off ``lvs``, and its arcs from every input to S and
       to S_N in sign-off ``arcs`` at tt, ss and fs.
   * - 3
     - A Verilog model of DCVSLSUM that ignores A_N, B_N and C_N lets a
       block that ties A_N to A pass every simulation.
     - DCVSLSUM_1's Verilog drives S and S_N to X whenever an input pair
       is not complementary, and a test miswires one pair.
     - ``CommittedViewsTest.test_dcvslsum_model_follows_pairs`` in
       ``tests/test_views.py`` (Icarus, the eight legal vectors and A_N tied
       to A), and sign-off ``logic`` with the cell's ``legal`` expression.
   * - 4
     - Select-to-output arcs are characterised with ideal data drivers, so
       the driver's resistance in series with the transmission gate is
       missing from every carry stage.
     - The driver study also switches each gate input while INV_1 holds
       the pass inputs, under the same bound, and a pass input that
       exceeds it gets a buffer.
     - ``studies/pass_driver.py`` with row ``pass_driver`` for PTNAND2_1,
       and for TGMUX2_1, whose inputs now reach gates only, the one-off
       gate-path run in ``doc/studies/pass_driver.rst`` (Results).

Later findings
--------------

The later readings of the plan raised S5 and L1 to L4, and S1 to S4 appear
above as the second review's cases 1 to 4. The rows below are those now
covered by a bench, a spec row or a test.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The restorer row held B low from an ideal source, so a weak driver
       in series with the pass nfet could leave x above VDD/2.
     - The restorer bench drives B from the extracted INV_1, and the
       ``restorer_flip`` row times Y's rise from the driver's edge.
     - ``benches/restorer.sp``, rows ``restorer_pull`` and
       ``restorer_flip`` at tt, ss and fs.
   * - S4
     - medium
     - Select-to-output arcs assume ideal data drivers, so the driver's
       resistance in series with the transmission gate is missing from
       every carry stage.
     - The driver study also switches each gate input while INV_1 holds the
       pass inputs, under the locked row ``pass_driver`` (at most 10 %).
     - ``studies/pass_driver.py``, run by sign-off as the bench
       ``pass_driver``, row ``pass_driver``, and the one-off gate-path run on
       TGMUX2_1 (see H1 below).
   * - S5
     - high
     - At a DC operating point the restorer-less PTNAND2 draws the same
       current as the good one, so a static-current test there misses the
       deleted restorer.
     - The static-current bench runs a transient and averages from 0.5 to
       1 us after the last input edge.
     - ``benches/static_current.sp``, row ``static_current``, and the
       ``ptnand2_no_restorer`` fault.
   * - L1
     - high
     - With trapezoidal integration the averaged supply current rings by
       microamps, and the good cell fails the static-current limit.
     - ``gmin=1e-15 method=gear`` in the locked ``[spice] options``.
     - ``tests/test_restorer_study.py``
       (``test_restored_state_agrees_with_an_operating_point``).
   * - L3
     - medium
     - Leakage over every input state includes DCVSLSUM's states where both
       trees conduct.
     - Leakage is given only in the states that ``legal`` allows.
     - ``tests/test_views.py`` (``test_leakage_in_an_illegal_state_fails``).
   * - L4
     - medium
     - The characterisation budget did not allow for two cores.
     - Each corner's session prints its CPU time beside its wall time.
     - The CI log.

Third review
------------

A third reading measured the built cells in held-out runs, which are not in
the project, and read the characteriser, the studies and the benches. The
rows below are the findings that the TGMUX2_1 redraw, the characterisation
repairs, TGSUM3_1 and DCVSLSUM_1 cover. C4 and C5 came from the same
reading of the code. The others are recorded here as their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - TGMUX2_1's select path with INV_1 holding A0 and A1: OpenSTA was
       13.3 % (tt), 15.3 % (ss) and 13.6 % (fs) faster than ngspice, and a
       held-out chain saw 11 % to 18 % at tt and ss, with the held pin
       moving 112 to 357 mV while m swung.
     - A0 and A1 reach gates only, through an inner inverter each
       (``doc/studies/pass_driver.rst``).
     - The one-off gate-path run on the redrawn cell, 0.22 % (tt), 0.58 %
       (ss) and 0.27 % (fs) at worst, in ``doc/studies/pass_driver.rst``
       (Results).
   * - T4
     - low
     - After the redraw the driver bench has no select path left to time.
     - ``--hold CELL=PIN,PIN`` runs the gate-path method on a cell without
       pass inputs, and it ran once on the redrawn TGMUX2_1 at tt, ss and
       fs.
     - The one-off run above, and ``tests/test_pass_driver.py``
       (``HoldTest``).
   * - T1
     - medium
     - TGSUM3_1's rule for inputs on a diffusion, "within ``pass_driver`` on
       the schematic", had no margin, because extraction added 10 to 18 % to
       TGMUX2_1's schematic figure (11.3 / 13.8 / 11.7 % against 13.3 /
       15.3 / 13.6 %).
     - An input stays on a diffusion only if the driver study's schematic
       run puts it at 8.3 % or less at every CI corner. The run put B at
       24.8 % and C at 22.7 % at tt, so both reach gates only.
     - ``python3 studies/pass_driver.py --hold TGSUM3_1=B,C --schematic
       studies/probes/TGSUM3_1_pass_inputs.cdl`` at tt, ss and fs, with the
       figures in ``doc/studies/tgsum3.rst``.
   * - C1
     - high
     - An input that toggles without moving an output had no power figure.
       PTNAND2_1's A with B low costs about 6.8 fJ a cycle at tt.
     - Each input pin carries one ``internal_power`` group for each state in
       which it moves no output, with that state as its ``when``. The
       Liberty writer refuses a missing group and a group whose ``when``
       holds where the input moves an output.
     - ``tests/test_views.py`` (the input-power cases of ``LibertyTest``, and
       ``test_input_power_applies_only_where_no_output_moves`` on the
       committed Liberty), ``tests/test_input_power.py`` (a second
       simulation), and sign-off ``arcs``, which simulates each group again.
   * - T2
     - medium
     - One mean over all of an input's states (about 16.9 fJ for PTNAND2_1's
       A, against 6.8 fJ quiet) counts toggles that the output's groups
       already hold, and OpenSTA applies a group without ``when`` on every
       toggle.
     - The rule of C1: one group for each quiet state, each with its
       ``when`` (``doc/characterisation.rst``, Results).
     - ``LibertyTest.test_input_power_where_the_input_moves_an_output_fails``
       with a ``when`` that holds in a moving state and with no ``when``.
   * - C2
     - low
     - Arc names held ``>``, so ngspice's echo wrote a stray file and the
       point markers never reached the parser. The repair found that a
       ``when`` state such as ``!A&B`` made ngspice drop the whole echo
       line as a history event.
     - Arc names hold letters, digits and underscores, echoed states read
       ``A=0 B=1``, and a line that ngspice drops as a history event stops
       the batch.
     - ``tests/test_ngspice.py`` (``test_arc_points_reach_the_parser``,
       ``test_every_echoed_point_reaches_the_session``,
       ``test_dropped_line_stops_the_batch``), with session cases copied
       from a real log.
   * - C3
     - low
     - The restorer hand fit called itself linear but used saturated points
       (one nfet and three pfet points at tt).
     - The fit keeps only points whose overdrive is at least VDS, refits
       until none is saturated and refuses fewer than two.
     - ``tests/test_restorer_study.py`` (``test_saturated_point_dropped``,
       ``test_too_few_linear_points``), and the hand table in
       ``doc/studies/restorer.rst``.
   * - M1
     - medium
     - A random fault draw left three survivors: k'p printed 1e12 times too
       small, a bench figure (``restored_op_pa``) that nothing read, and
       ``>=`` for ``>`` at ``max_capacitance``'s limit.
     - Tests of the printed k' against the document, of the bench's own
       printed figures, and of a table at exactly MAX_TRANSITION at a grid
       load and just past it.
     - ``tests/test_restorer_study.py``
       (``test_printed_k_against_the_document``,
       ``test_restored_state_agrees_with_an_operating_point``, which reads
       ``restored_op_pa`` and ``state11_pa``), and
       ``tests/test_max_capacitance.py`` (``GridLoadTest``).
   * - C4
     - medium
     - The static-current figure counted the supply only. At ss with A = 0
       and B = 1 PTNAND2_1 draws 5.45 pA from VPWR and 2.55 pA from B's
       source, while the bench's worst was 6.21 pA (A = B = 1).
     - Each cell in ``benches/static_current.sp`` has its own sources, and
       each state's figure counts the supply and every input source at
       VDD, for INV_1 alike. The row's limit is unchanged.
     - ``test_state_01_counts_the_b_source``, the row ``static_current``
       (worst 8.00 pA at ss, A = 0 and B = 1, a ratio of 3.34), and the
       ``ptnand2_no_restorer`` fault, still caught.
   * - H2
     - medium
     - INV_1 pulling PTNAND2_1's B low behaves like a small load, but the
       Liberty carries 6.8 fF (charge over swing with the restorer fight),
       so OpenSTA puts the driver slow and the B arc fast.
     - ``studies/effective_capacitance.py`` measures B's effective
       capacitance by matching INV_1's delay and prints it beside the
       Liberty figure. The Liberty is unchanged.
     - ``tests/test_effective_capacitance.py``. The fall figure is 11.0
       times the effective one at tt and 9.9 times at ss, past 1.35, and
       ``test_liberty_fall_within_ratio`` lists it as a miss.
   * - C5
     - low
     - Each CI run printed about 600 notes of slew reversals.
     - One note for each cell and corner names the count and the largest
       fall, and the full list goes to ``build/char/CORNER/reversals.txt``.
     - ``tests/test_reversals.py``.
   * - T3
     - medium
     - A DCVSL load widened past the fs limit needs two fingers, and a sweep
       that finds one load device by its terminals would void the fault's
       bench, which counts as no catch.
     - The load sweep finds the loads by their cross-coupled structure and
       scales parallel devices with the same terminals together.
     - ``NetlistTest.test_two_fingers_scaled_together`` and
       ``SimulationTest.test_wide_fingers_fail_at_the_shipped_width`` in
       ``tests/test_dcvsl_load.py``, on a netlist with two 0.6 um fingers a
       load (``tests/cases/DCVSLSUM_1_two_finger_load.spice``).

Fourth review
-------------

A second calculation of the figures that sign-off does not simulate again,
on the built tree at commit 2550256, found the energy faults E1 to E3, a
random fault draw found M2, and a width analysis of the built GDS against
hd's gave W1. E1 to E3 and M2 are covered by the power accounting of
``doc/characterisation.rst``, and W1 by the contacted pitch of
``doc/template.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - DCVSLSUM_1's Liberty held each edge's whole energy under S and under
       S_N, so OpenSTA's ``report_power`` counted each event twice.
     - An edge that moves several outputs is shared equally between their
       groups. OpenSTA ignores ``equal_or_opposite_output``, so the
       attribute is not used.
     - ``tests/test_power_accounting.py`` (DCVSLSUM_1 with its complements,
       OpenSTA 1.832 times ngspice before and 1.030 after),
       ``test_edge_energy_split_between_outputs`` in
       ``tests/test_partner_arcs.py``.
   * - E2
     - medium
     - PTNAND2_1 with B held high drew energy from B's source while A
       toggled, and no Liberty group carried it.
     - Each input source held high counts beside VPWR and VPB in every edge's
       energy, for arcs and input groups alike, and so in the hd comparison.
     - ``tests/test_power_accounting.py`` (PTNAND2_1 with B held by INV_1,
       0.800 before and 0.989 after), ``PowerTest`` in
       ``tests/test_characteriser.py``.
   * - E3
     - low
     - The datasheet's energy ratio against hd kept the load's C
       VDD\ :sup:`2` while the page's own figure left it out (PTNAND2_1
       showed 1.79 where its definition gave 2.81).
     - The ratio takes the loads out of both cells' cycle energy, one for
       each output, and the page sums the groups of every output the worst
       arc's input moves.
     - ``test_energy_ratio_without_the_loads``, ``EnergyTest`` and
       ``test_energy_as_in_liberty`` in ``tests/test_datasheets.py``.
   * - M2
     - low
     - A random fault draw (20 mutants, 16 caught) left a factor of 1000 in
       the datasheet's energy, a Liberty reader edge and a characteriser
       step caught only by a later crash.
     - Tests for each.
     - ``test_energy_as_in_liberty`` (the printed energy equals the Liberty's
       rise plus fall power), ``test_last_statement_without_semicolon`` in
       ``tests/test_views.py``, and ``CellStepTest`` in
       ``tests/test_characteriser.py`` (INV_1's pin A, none for CONB).
   * - W1
     - high
     - Every cell took Magic's device generator defaults, 0.06 um from a
       diffusion contact to the gate and 0.06 um of diffusion past an end
       contact (a 0.44 um pitch), where the kit allows 0.05 and 0.04 um
       inside areaid.standardc. INV_2 was 4 sites against hd's 3, BUF_2 6
       against 4, TGMUX2_1 11 against a bound of 10 and TGSUM3_1 22 against
       20.
     - The template derives the pitch from licon.11a, licon.5a and licon.5c
       and sets the device generator's rules from it. INV_2 and BUF_2 are
       redrawn to their bounds, and every other cell is regenerated at the
       new pitch. The multiplexer part at its bound passed every drawn check
       but made a TGSUM3_1 transition table fall with load, so TGMUX2_1 and
       TGSUM3_1 keep 11 and 22 sites (``doc/template.rst``, Cell widths).
     - ``tests/template.test`` (``contacts``, ``contacts-too-close``,
       ``contacts-short-end``, ``contacts-short-side``), sign-off ``drc``,
       ``abutment`` and ``routed`` on every cell, and the widths table of
       ``doc/template.rst``.
   * - H4
     - high
     - DCVSLSUM_1's tables held edges from rest only, and one 2 ns to 1 us
       after the opposite edge was up to 29 % slower (``studies/history.py``
       at a939826).
     - Transmission-gate B and C levels, and a 5 ns least wait.
     - ``tests/test_history.py``
   * - H5
     - medium
     - The documents named each Liberty corner but no range, and at 1.6 V the
       cells are slower at 25 C than the ss file says.
     - README and ``doc/characterisation.rst`` say where the corners hold.
     - none, words only

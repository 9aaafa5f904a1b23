Characterisation
================

The characteriser (``char/``, Python with NumPy) turns the netlists that
``signoff extract`` writes into the library's Liberty files and Verilog
models. Sign-off re-simulates these same netlists, so the Liberty tables and
sign-off's ngspice runs see the same devices and parasitics.

Design
------

One ngspice session runs for each corner, and ``make -j`` runs the three CI
corners side by side. Python drives the session through a pipe. Each cell's
deck carries the lines of the corner's section of
``libs.tech/combined/sky130.lib.spice``, includes the extracted netlist and
sets the options of ``[spice] options`` in the locked limits file
(``gmin=1e-15 method=gear``). The session sources the deck, measures the cell
with ``alter``, ``op``, ``tran`` and ``meas``, and removes it with ``remcirc``
before the next cell, so that each transient solves one small cell. A cell
without transistors (TAP, FILL_1) is simulated without the models.

Each transient and operating point starts by destroying the vectors of the
ones before it. ngspice keeps every run's vectors in the session otherwise,
and in a probe by hand the last 50 of 400 transients of TGSUM3_1 took twice
as long as the first 50.

The section's lines stand in the deck, as in sign-off's own decks, because
ngspice 45 takes about 9 s to load a section through ``.lib`` and 20 s more
at each later ``source`` in the same session. With the lines in the deck a
cell loads in under half a second.

Pins, directions, functions and any ``legal`` expression come from the cell
table ``cells/cells.tcl``, which ``char/cell_table.tcl`` prints for Python.
The corners and their Liberty names come from the sign-off configuration and
the limits file it includes.

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``python3 -m char characterise CORNER``
     - ``build/char/CORNER/results.json``, with the session log and the list of
       slew reversals ``reversals.txt`` beside it
   * - ``python3 -m char liberty CORNER``
     - ``build/lib/atpex7t__CORNER_....lib``
   * - ``python3 -m char verilog tt``
     - ``build/verilog/CELL.v``

``make views`` copies the built LEF, Liberty and Verilog over the committed
files, and sign-off's ``rebuilt`` check compares the two on every run.

Measurements
------------

Thresholds are 50 % of VDD for delays and 20 % to 80 % for transitions. The
Liberty slew derate is 0.6, so a table slew is the full-swing time of a
straight ramp and a table transition is the 20 % to 80 % time over 0.6. Every
input in the tables is such a ramp. Units are ns, pF, pJ, nW and V.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Delay and transition
     - One transient per side state and grid point drives the input up and
       then down. The wait after each edge lasts at least 5 ns and until
       every output is within 0.1 % of VDD of its rail, and a point whose
       outputs have not settled is run again with four times the wait, up to
       four tries. The rising
       input's edge starts from the operating point of its state, and the
       falling one follows it after that wait. Each table point takes the
       slowest side state.
   * - Side states
     - An arc is an input, an output and a sense. Its side states are the
       legal states of the other inputs in which the input moves the output
       that way. An input whose flip alone would leave the legal states takes
       its partner with it, as a dual-rail pair switches together.
   * - Shared edges
     - Arcs of one input with the same side states are the same edges seen
       at different outputs, as DCVSLSUM_1's S and S_N, so they share each
       transient, every one of their outputs at the grid load. A dual-rail
       partner's arc, as A_N's, is the same pair of edges from the other
       rail, so its tables and energies are copied from the arc of the true
       rail and not simulated again.
   * - Pin capacitance
     - Charge from the input's source over the edge, less its settled current,
       over VDD, at the middle of the grid. Rise and fall are each the
       greatest over all legal states, which is the worst state of a pass
       input.
   * - Leakage
     - Power from every source at an operating point, for each legal state.
       The cell's figure is the mean. The operating point must put each output
       within 10 % of VDD of the level the function gives.
   * - Internal energy
     - Energy from VPWR, VPB and every input source held high over each
       edge, less the settled power over the same time, less the C
       VDD\ :sup:`2` of each load that the edge charges. An edge that moves
       several outputs is shared equally between their groups. Each table
       point is the mean over the arc's side states.
   * - Input energy
     - The same energy for an input that toggles from a state in which no
       output moves, at each grid slew with the outputs at the smallest
       load. Each such state has its own group under the input pin, with
       the other inputs' levels as its ``when``.
   * - Largest load
     - The load at which the slower output transition reaches the library's
       1.5 ns from a 1.5 ns input, never past the grid's end.

The first cell with an arc sizes the grid of each corner. The cell table lists
INV_1 first, so the grid follows the library's drive reference. Its largest
load is where INV_1 reaches the 1.5 ns transition from a 1.5 ns input, cut
to two significant digits and checked by one more transient. Its smallest
load is 256 times less. Its smallest slew is INV_1's faster output transition
at that load. Seven points lie evenly on a log scale along each axis.

Delay and transition tables must grow with load, and the characteriser stops
on the first fall. A fall along input slew is normal at light load, where an
hvt pull-up switches below VDD/2, and does not stop it. The CI log prints one
note for each cell and corner with such falls, which gives their count and
the largest fall in percent with its arc, table, slews and load.
``reversals.txt`` lists every fall, and a reversal record that cannot be read
stops the characteriser. In the build of this tree the note for INV_1 at tt
read as follows.

.. code-block:: text

   note: tt INV_1 has 17 slew reversals, the largest where A_to_Y_negative_unate cell_fall falls 63.4 % from 0.0322 to 0.0118 ns between slews 0.6708 and 1.5 ns at load 0.00025 pF

A table therefore holds one input history for each edge, the rising
input's from rest and the falling input's 5 ns or more after the opposite
edge. In every cell each inner node conducts to a rail or to a restored
node in every legal input state, so that no node keeps charge from an
earlier edge, and other histories give the same figures once the nodes have
settled. DCVSLSUM_1's take up to about 3 ns at ss, longer than its outputs,
and the least wait of 5 ns leaves them that time.

``studies/history.py`` measures this. It times each edge of a cell at the
grid points from rest and 2, 3, 10, 100 and 1,000 ns after the opposite
edge of the same input, and compares the slowest side state with the tables
by the arcs bar of 5 % or 2 ps, from 3 ns on. ``make history`` runs it for
DCVSLSUM_1, whose tree once left inner nodes undriven
(``doc/studies/dcvslsum.rst``, Input history), and ``tests/test_history.py``
times a few of its edges and one of INV_1's in CI. The study has not been
run on the other cells.

A missing netlist, a netlist whose ports differ from the table, an ngspice
error, a failed measure, a value line that does not read as a number or a
value that never came stops the characteriser with the cell, arc and grid
point named. Messages and the session log name an arc by its input, output
and sense, as in ``A_to_Y_negative_unate``, and an arc's grid point gives
its side state as ``A=0 B=1``. Each grid point is echoed into the session
log, and ngspice's input line reads ``>`` as a redirection into a file,
``!A`` as a history event that drops the line and ``&`` as a word of its
own, so these names carry none of them.

The print step of each transient is a tenth of the input ramp, and its
largest step is a tenth of the ramp or a hundredth of the wait, whichever is
longer. Within that the step follows the truncation error, which is set as
tight as in sign-off's arc runs (``trtol=0.15 chgtol=1e-16``), so that it
shortens in an output edge much faster than its input. PTNAND2_1's output
rises in about 60 ps from a 1.5 ns input, when the restorer lets go.
``tests/test_time_step.py`` runs points of INV_1 and PTNAND2_1 at tt again
with steps ten times finer and requires each delay and transition to agree
within 1 %, or 0.5 ps where that is more. In the run of this tree no figure
moved by more than 0.54 %.

Verilog
-------

Each model takes its function from the cell table and drives every output to
X while a ``legal`` expression is false. Each ``specify`` path takes the tt
table values at the middle of the grid (fourth slew, fourth load), the
greater over the path's timing groups. Supply ports appear when
``USE_POWER_PINS`` is defined, as in the kit's models.

Results
-------

The figures below are interpolated in the committed Liberty files at an
input slew of 0.1 ns and a load of 4 fF.

.. list-table:: INV_1
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 C
     - ss, 1.60 V, 100 C
     - fs, 1.80 V, 25 C
   * - Rise delay (ps)
     - 83.1
     - 109.4
     - 71.8
   * - Fall delay (ps)
     - 46.5
     - 63.6
     - 52.7
   * - Rise transition (ps)
     - 116.6
     - 164.3
     - 100.3
   * - Fall transition (ps)
     - 53.9
     - 74.4
     - 57.8
   * - Input capacitance (fF)
     - 2.21
     - 2.17
     - 2.24
   * - Leakage, A low and A high (pW)
     - 0.133 and 2.63
     - 3.95 and 3.47
     - 0.015 and 3.05
   * - Rise and fall internal energy (fJ)
     - 5.68 and -0.87
     - 4.65 and -0.53
     - 6.03 and -1.12
   * - Largest load (fF)
     - 64
     - 46
     - 76

.. list-table:: PTNAND2_1
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 C
     - ss, 1.60 V, 100 C
     - fs, 1.80 V, 25 C
   * - Rise delay from A and from B (ps)
     - 200 and 131
     - 303 and 183
     - 186 and 130
   * - Fall delay from A and from B (ps)
     - 322 and 272
     - 1003 and 938
     - 946 and 891
   * - Rise and fall transition (ps)
     - 139 and 384
     - 197 and 1205
     - 121 and 899
   * - Input capacitance, A and B (fF)
     - 2.94 and 6.76
     - 2.87 and 6.37
     - 2.94 and 7.64
   * - Mean leakage (pW)
     - 5.92
     - 10.4
     - 6.70
   * - Largest load (fF)
     - 38.9
     - 6.6
     - 14.7

An input that toggles without moving an output still switches the cell's
inner inverters. OpenSTA applies an input pin's group on every toggle for
which its ``when`` holds, and adds it to the output's groups. A group
without ``when``, or one mean over all states, would therefore count again
the toggles that the output's groups already hold, so each state in which
no output moves has a group of its own and no other state has one. The
writer refuses any other set of groups. At tt and the grid slew of 0.134 ns
the committed Liberty gives these energies.

.. list-table:: Input energy at tt when no output moves
   :header-rows: 1

   * - Input and state
     - Rising input (fJ)
     - Falling input (fJ)
     - A cycle (fJ)
   * - PTNAND2_1 A, B low
     - -1.11
     - 7.75
     - 6.64
   * - PTNAND2_1 B, A low
     - -0.18
     - 0.18
     - 0.00
   * - TGMUX2_1 S, A0 and A1 low
     - 0.72
     - 8.55
     - 9.28
   * - TGMUX2_1 S, A0 and A1 high
     - -0.69
     - 9.94
     - 9.26

``tests/test_input_power.py`` simulates PTNAND2_1's A with B low again in a
deck of its own, with 10 ns windows and the held state's power taken at the
end of each. It gave -0.94 fJ for the rising input and 7.52 fJ for the
falling one, and requires the Liberty within 15 %, or 0.2 fJ where that is
more.

``doc/hand_calculations.rst`` compares INV_1's input capacitance and one fall
energy at tt with hand calculations. The fs section is slow n and fast p as
measured (see the architecture's Characterisation section). The fall energy is
negative because the rising input returns more charge to VPWR and VPB, through
the wiring and the pfet's overlap and channel, than the falling output draws
into the pfet's drain junction.

PTNAND2_1's output falls slowly. Through MPASS a rising x reaches only VDD
less an nfet threshold, about 1.0 V at ss, so MNY conducts weakly until Y
has fallen far enough to turn the restorer on. Because x then sits close to
the switching level of the output inverter, this edge slows most at low
supply, at low temperature and with a slow nfet, and it is very sensitive
to local mismatch, which no Liberty file includes. PTAND3_1's abc behaves
in the same way. At ss PTNAND2_1's fall delay is 15 times INV_1's and its
largest load 6.6 fF. B's capacitance is that of its worst state, with MPASS
conducting and x behind it.

Each corner took 279 to 287 s of wall time and 270 to 277 s of CPU time in
the build of this tree on an 8-core machine, with the three corners side by
side. INV_1 took 2 s of it, PTNAND2_1 7 to 8 s, TGMUX2_1 27 s, TGSUM3_1 94
to 101 s, DCVSLSUM_1 112 to 114 s, PTAND3_1 27 to 28 s, INV_2 and BUF_2 3
to 4 s each and CONB under 1 s. TGMUX2_1's data inputs each have two side
states, its select has an arc of each sense, and its inputs have six states
in which no output moves, each measured at every grid slew. TGSUM3_1 has six
arcs of two side states each. The CI log prints each cell's time and each
corner's wall and CPU time.

Power accounting
----------------

Energy is counted once for each event and from every source that pays for
it. A pass input held high by its driver feeds the pass network while
another input toggles, and that driver does not switch, so no other group of
the library carries the energy. The characteriser therefore counts each
input source held high beside VPWR and VPB, and leakage already counts every
source. An input that moves pays only for its own pin's charge, which the
driver's switching power holds. An edge that moves several outputs, as in
DCVSLSUM_1, is shared equally between their ``internal_power`` groups,
because OpenSTA counts each output's group. A one-off run of OpenSTA 3.1.0,
not kept in the project, on a copy of DCVSLSUM_1's tt group with all six
inputs toggling gave the same internal power with
``equal_or_opposite_output`` in every output group as without it, and half
of it with every table halved, so the attribute is no way out.

``studies/power_accounting.py`` checks both rules against ngspice. It builds
two netlists from one description each, as Verilog for OpenSTA and as SPICE
for ngspice on the extracted cells: DCVSLSUM_1 with its complements from
INV_1s, B high and C low, and PTNAND2_1 with B held high by an INV_1 whose
input is low. A toggles every 5 ns with 0.1 ns ramps and every output
carries 4 fF. OpenSTA's total from ``report_power`` on the tt Liberty is set
beside the mean power that ngspice draws from VDD and every input source
over four cycles after one. ``tests/test_power_accounting.py`` requires both
within 15 %, and that the Liberty as it was before this accounting
(``tests/cases/power_before_tt.lib``, its three cells) fails on both. Its
DCVSLSUM_1 is that of this tree with each output's internal power doubled,
since the cell has changed since that accounting.

.. list-table::
   :header-rows: 1

   * - Netlist
     - ngspice (uW)
     - OpenSTA before (uW)
     - OpenSTA after (uW)
     - Ratio before
     - Ratio after
   * - DCVSLSUM_1 with complements
     - 25.24
     - 45.88
     - 24.95
     - 1.818
     - 0.988
   * - PTNAND2_1 with B held
     - 5.16
     - 4.16
     - 5.10
     - 0.806
     - 0.989

The figures are the output of ``python3 studies/power_accounting.py`` with
``--liberty tests/cases/power_before_tt.lib`` and without it, on the build
of this tree. The study took 7 s.

Sign-off's ``arcs`` check sets each output pin's rise plus fall energy
beside what the supplies give in its own run. It passed DCVSLSUM_1 with the
whole edge under each output and passes it with half, and it reads
PTNAND2_1's Y at tt as 36.28 fJ in the Liberty against 26.68 fJ from the
supplies alone, since B's source is not among them. The study above stands
in for it on both rules.

Pass-input capacitance
----------------------

A pin capacitance in the Liberty is charge over swing, and for a pass input
it is that of the worst state. For PTNAND2_1's B that state has A high, so
the fall figure takes in MPASS, the node x behind it and the restorer's fight
over the whole swing. A driver's delay depends only on the charge it moves
before B crosses 50 %.

``studies/effective_capacitance.py`` measures the capacitance that INV_1
sees. At tt and ss an INV_1 driven by a 0.1 ns ideal ramp drives B, with A
held high and 4 fF on Y, and in the same transient INV_1s from the same ramp
drive plain capacitors from 0.25 fF to 8 fF in steps of 0.25 fF. For each
edge of B the study takes INV_1's delay from the input's 50 % to B's 50 %
and interpolates linearly in the sweep for the capacitor that gives the same
delay. A delay outside the sweep stops the study, as does a missing netlist
or a value that ngspice does not give. An edge whose Liberty figure is more
than 1.35 times the effective one is a miss.

The figures are those of ``python3 studies/effective_capacitance.py`` on
this tree. The column x gives the level of x when B crosses 50 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge of B
     - INV_1 delay (ps)
     - x (V)
     - Effective (fF)
     - Liberty (fF)
     - Liberty over effective
   * - tt
     - fall
     - 27.7
     - 1.78
     - 0.63
     - 6.76
     - 10.79
   * - tt
     - rise
     - 74.6
     - 0.60
     - 3.15
     - 2.79
     - 0.89
   * - ss
     - fall
     - 41.0
     - 1.58
     - 0.66
     - 6.37
     - 9.73
   * - ss
     - rise
     - 95.6
     - 0.48
     - 3.01
     - 2.77
     - 0.92

B's fall is a miss at tt and at ss. While B falls to 50 %, x stays within
20 mV of VDD, so the discharge of x and the restorer's fight that the
Liberty figure holds come after the point that sets INV_1's delay. OpenSTA
loads INV_1 with the Liberty figure and so times INV_1 slow when it pulls B
low. On the rise x follows B through MPASS, and INV_1 sees more than the
Liberty gives, which the bound does not count. The Liberty is unchanged.

``tests/test_effective_capacitance.py`` checks the interpolation on a case
with a known answer, refuses a delay just outside the sweep on either side,
and stops on a missing netlist and on a garbled ngspice value. At tt it
requires the effective capacitance of each edge to lie within 25 % of the
load at which INV_1's own tt ``cell_fall`` or ``cell_rise`` table gives the
measured delay at the study's input slew. It also asserts that B's Liberty
fall figure at tt is within the bound, as an expected failure, so that
``tests/run.py`` lists the miss without failing.

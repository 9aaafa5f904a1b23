Datasheets
==========

Each logic cell has a one-page PDF datasheet, written by
``scripts/datasheet.py`` into ``build/datasheets/CELL.pdf``. The pages are
built on every CI run and are not committed. TAP and FILL_1 have no pins and
so no page.

Page
----

.. list-table::
   :header-rows: 1

   * - Part
     - What it shows
     - Source
   * - Name and function
     - the cell's name and the function of each output
     - ``cells/cells.tcl``
   * - Layout
     - a picture of the cell in the sky130hd layer colours, rendered to
       ``build/datasheets/CELL.png`` by ``block/picture.py`` in KLayout
     - ``build/gds/CELL.gds``
   * - Pins
     - each pin's direction and function, and each input's capacitance,
       with the pass inputs and the legal input states where the cell has
       them
     - the cell table and the tt Liberty
   * - Size and power
     - width in sites and area, and leakage and switching energy at tt and ss
     - ``lef/CELL.lef``, ``lef/atpex7t_site.lef`` and the Liberty files
   * - Delay against load
     - ``cell_rise`` and ``cell_fall`` of the worst arc over the table's
       loads, at tt and ss, at the table slew nearest 0.1 ns
     - the tt and ss Liberty files
   * - Comparison
     - the sky130_fd_sc_hd cell compared with, and the ratios of area, worst
       delay, switching energy and leakage at tt, 0.1 ns and 4 fF, each miss
       marked
     - ``build/hd_comparison/comparison.csv``
   * - Run
     - the generator, the files it read and the commit, with a note when the
       tree has uncommitted changes
     - ``git rev-parse --short HEAD``

The Liberty files are the committed ones that ``signoff/atpex7t.toml`` names
for tt and ss, and the LEFs are the committed ones too, so that a page
describes the views a user of the commit receives. The worst arc is the
timing arc whose larger of ``cell_rise`` and ``cell_fall`` is greatest at
0.1 ns and 4 fF, chosen at each corner, and the page names it. Switching
energy is the sum of the rise and fall internal energy of the
``internal_power`` groups from the worst arc's input to every output that
it moves, at 0.1 ns and 4 fF, without the loads' C V\ :sup:`2`. For a cell
with one output that is the worst arc's own group, and for DCVSLSUM_1 the
two groups that share each edge. The comparison's switching energy is the
same figure: the study's cycle energy, less one C V\ :sup:`2` at 4 fF and
the tt VDD for each output of ours and for hd's timed output, and the ratio
and miss are taken again from what remains. Leakage is
``cell_leakage_power``, the mean over the legal input states. Table values are interpolated with ``Table.lookup`` of
``char/tables.py``. The worst delay of the comparison is whichever of the
rows ``delay_rise`` and ``delay_fall`` has the larger figure of ours.

Text is set in the PDF core fonts, so the page's strings stay readable in
its content streams, and the PDF's Creator names the generator.

Command
-------

``make datasheets`` writes every page. It needs the GDS of ``make cells``
and the comparison CSV, which the ``hd_comparison`` study writes with the
columns ``corner,cell,hd_cell,figure,slew_ns,load_fF,unit,ours,hd,ratio,miss``.
The generator runs for one or more cells as

.. code-block:: sh

   python3 scripts/datasheet.py --comparison build/hd_comparison/comparison.csv --out build/datasheets INV_1

and writes every cell with pins when none is named. It needs KLayout on the
PATH and ``FLOW_HOME`` for the layer colours.

Failures
--------

The generator stops with a message and writes no page when the comparison
CSV is missing, when its header differs from the columns above, when a line
has the wrong number of fields, an empty name, an unknown figure, a field
that is not a number or a miss other than ``yes``, ``no`` or empty, and when
the CSV lacks a tt row of area, delay, energy or leakage for the cell or
holds two. It also stops on a Liberty file in other units, a LEF whose width
is not whole sites, and a KLayout run that draws no picture.
``tests/test_datasheets.py`` builds every page into a temporary folder from
``tests/cases/comparison_made_up.csv``, whose figures are made up, and checks
the page count, a printed input capacitance and switching energy (INV_1 and
DCVSLSUM_1) against the tt Liberty, the energy ratio without the loads, a
cycle energy that leaves nothing once the loads are taken out, and these
failures.

Block flow
==========

The block flow places and routes a structural netlist of atpex7t cells with
OpenROAD and writes its GDS. It is the library's proof that its cells place,
route and pass DRC and LVS together, and sign-off's ``routed`` check reads
its database and GDS. ``block/allcells`` holds every row cell that exists.
The 4-bit proof adder will use the same flow.

Flow
----

``block/flow.tcl`` runs in ``openroad`` and takes its inputs from the
environment.

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
   * - ``BLOCK_CONFIG``
     - the block's ``config.tcl``, which names the top module and netlist and
       gives the core in rows and sites and the margins around it
   * - ``BLOCK_OUT``
     - the folder for the database, DEF, netlist and router report
   * - ``BLOCK_LEFS``
     - the site LEF and the cell LEFs
   * - ``BLOCK_LIBERTY``
     - the tt Liberty

The flow reads the sky130hd tech LEF under ``FLOW_HOME`` and the LEFs, and
stops on a LEF that does not exist or on a cell of the netlist that no LEF
defines. It makes rows of the ``atpex7t`` site on the platform's track grid,
with the core's corner on a site and a row boundary, so that the met1 tracks
cross every cell where its pins expect them. ``tapcell`` inserts TAP cells at
the template's pitch. The power grid has met1 followpin rails at the
template's rail width and met4 straps with vias down to every rail, and the
power pins are on met4. Pins go on met2 and met3, cells are placed and
legalised, every gap takes a FILL_1, and the router uses met1 to met5. The
flow stops when the detailed router leaves any violation. It writes
``allcells.odb``, ``allcells.def`` and a Verilog netlist.

Row height, site, rail width and tap pitch come from ``tech/template.tcl``.
The strap widths, pitches and offsets are the sky130hd platform's.

``make block`` then copies the platform's KLayout technology into the
block's build folder with our LEFs in it, and the flow's own
``util/def2stream.py`` merges the cells' GDS into ``allcells.gds``. KLayout
also draws ``allcells.png`` there. Neither picture nor GDS is committed.

TAP pattern
-----------

With a pitch P of 32 sites, ``tapcell`` puts a TAP every 2P in each inner
row, starting P in from the row's left end in even rows and 2P in odd rows,
and a TAP every P in the first and last rows. ``block/taps.py`` works out
these positions from the template and compares them with the block's DEF.
``tests/test_block.py`` runs it on the built block, on a case placed at 33
sites and on a case whose rows are not staggered, and compares its pattern
with positions for ``allcells`` worked out by hand.

.. list-table::
   :header-rows: 1

   * - Rows of allcells
     - TAP sites from the row's left end
   * - 0 and 7
     - 32 and 64
   * - 2, 4 and 6
     - 32
   * - 1, 3 and 5
     - 64

Results
-------

The figures are from ``make`` on this tree (``build/block/allcells/flow.log``)
and the ``routed`` check of ``signoff run`` after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - allcells
   * - Core
     - 44.16 um by 19.04 um, 8 rows of 96 sites
   * - Die
     - 55.20 um by 28.56 um
   * - Cells
     - 10 INV_1, 2 PTNAND2_1, 1 TGMUX2_1, 1 TGSUM3_1, 1 DCVSLSUM_1, 1 INV_2,
       1 BUF_2, 1 CONB, 1 PTAND3_1, 10 TAP and 623 FILL_1
   * - Utilisation
     - 17.6 % of the core in logic cells, 18.9 % with the TAPs
   * - Routed wirelength
     - 317 um, 117 um on met1, 174 um on met2 and 25 um on met3
   * - Detailed router violations
     - 0
   * - Flow time
     - 7 s in OpenROAD and 3 s for the GDS
   * - Sign-off ``routed``
     - the block uses every row cell as now drawn, LVS matches 133 devices,
       and Magic's and KLayout's DRC find no violation

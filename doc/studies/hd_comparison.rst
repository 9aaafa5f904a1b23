Comparison with sky130_fd_sc_hd
===============================

A block that does not place our cells places the kit's sky130_fd_sc_hd cells
instead. ``studies/hd_comparison.py`` sets each of our cells beside the hd
cell that does the same work, at tt and ss, the corners where the kit has hd
Liberty too. Both cells of a pair are simulated on the same bench, from
netlists extracted the same way, because the kit's own hd Liberty is up to
39 % away from ngspice on ``signoff extract`` netlists (the Studies
section of the architecture). No win is required, and every miss is printed.

.. list-table::
   :header-rows: 1

   * - Our cell
     - hd cell
     - Output timed
   * - INV_1
     - sky130_fd_sc_hd__inv_1
     - Y against Y
   * - PTNAND2_1
     - sky130_fd_sc_hd__nand2_1
     - Y against Y
   * - TGMUX2_1
     - sky130_fd_sc_hd__mux2_1
     - X against X
   * - TGSUM3_1
     - sky130_fd_sc_hd__xor3_1
     - X against X
   * - DCVSLSUM_1
     - sky130_fd_sc_hd__xor3_1
     - S against X
   * - INV_2
     - sky130_fd_sc_hd__inv_2
     - Y against Y
   * - BUF_2
     - sky130_fd_sc_hd__buf_2
     - X against X
   * - CONB
     - sky130_fd_sc_hd__conb_1
     - none, the outputs are constant
   * - PTAND3_1
     - sky130_fd_sc_hd__and3_1
     - X against X

Method
------

Our netlists are ``build/extracted/CELL.spice`` from ``signoff extract
signoff/atpex7t.toml``. The hd netlists come from the same command with the
kit's cell names, ``signoff extract signoff/atpex7t.toml
sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 ...``, as ``make`` runs it
for the eight hd cells of the pairs, which writes them beside ours. The study checks
every netlist against its cell's ports before ngspice starts, and a missing
or mismatched netlist stops it, so that no pair is ever skipped.

Each corner runs one ngspice session with one thread and seed 1. Every cell
is measured with the characteriser's own bench (``char.measure.Bench``), so
its deck carries the corner's section of the kit's combined library, the
``[spice]`` options of the limits file, the characteriser's transient
options and the corner's temperature. Each cell is sourced, measured and
removed in turn, and xor3_1 is measured once for both of its pairs.

Both cells of a pair see the same four points. The input is a straight ramp
of 0.1 ns or 0.5 ns from rail to rail, and every output carries a plain
capacitor of 4 fF or 16 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
     - Unit
   * - Area
     - Width times height of the cell's LEF, ours from ``build/lef`` and
       hd's from the kit's ``sky130_fd_sc_hd.lef``, whose areas equal those
       in the kit's Liberty.
     - um2
   * - Capacitance of each input
     - Charge from the input's source over the edge, less its settled
       current, over VDD, as the characteriser measures it. The figure is
       the greater of rise and fall over all legal states, as in the
       Liberty's ``capacitance``, at 0.1 ns and 4 fF.
     - fF
   * - Delay and slew
     - One transient for each arc and side state drives the input up and
       then down and waits until the outputs settle. The delay runs from the
       input's 50 % to the output's 50 %, and the slew is the output's 20 %
       to 80 % time over 0.6, as in our Liberty. Each point takes the worst
       over all arcs and side states, for the rising and the falling output
       apart.
     - ps
   * - Energy a cycle
     - Energy from VPWR, VPB and every input source held high over the same
       transient's two edges, less the settled power over the same time,
       with the C VDD\ :sup:`2` of the load that the rising output draws, as
       the characteriser counts it (``doc/characterisation.rst``, Power
       accounting). Each point takes the worst over all inputs and side
       states.
     - fJ
   * - Mean leakage
     - Power from every source at an operating point, the mean over the
       legal input states.
     - pW

Each figure is set beside hd's as the ratio ours over hd. A ratio over 1 is
a miss for area, delay, slew, energy and leakage. Input capacitance is
reported and not judged. A miss is a finding and does not stop the study,
while a missing netlist or LEF macro, an ngspice error, a failed measure or
a value line that does not read as a number stops it with exit status 1
and leaves no file of that corner.

DCVSLSUM_1's pairs A and A_N, B and B_N, and C and C_N always switch
together and complementary, and every figure uses the legal states only.
An arc of A_N drives the same two edges as an arc of A, so it is measured
once. S_N carries the same load as S and its energy counts in the cycle,
because in a dual-rail chain the next stage loads both rails. Each second
rail's capacitance is set beside the hd input of the same letter.

Use
---

``make -j8 hd_comparison`` extracts the hd cells when their netlists are
missing, runs the two corners side by side and joins them. The hd
extraction is a rule of its own, which keeps sign-off's logs of it in
``build/hd_comparison/extract``.

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``python3 studies/hd_comparison.py --corner CORNER``
     - ``build/hd_comparison/CORNER.csv``, with the decks and the session
       log in ``build/hd_comparison/CORNER/``
   * - ``python3 studies/hd_comparison.py --merge``
     - ``build/hd_comparison/comparison.csv``, and the table of both corners
       and one line for each miss on the standard output
   * - ``python3 studies/hd_comparison.py``
     - both corners in turn, then the merge

The CSV has one row for each corner, pair, figure and point, in these
columns. The cells' datasheets, still pending as ``view:datasheets``, are to
take each cell's rows from it, so the columns stay as they are.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - ``corner``
     - tt or ss
   * - ``cell``, ``hd_cell``
     - our cell and the hd cell beside it
   * - ``figure``
     - ``area``, ``capacitance_PIN``, ``delay_rise``, ``delay_fall``,
       ``slew_rise``, ``slew_fall``, ``energy`` or ``leakage``, where a rise
       or fall is the output's
   * - ``slew_ns``, ``load_fF``
     - the point's input ramp and load, empty for area and leakage
   * - ``unit``
     - um2, fF, ps, fJ or pW
   * - ``ours``, ``hd``, ``ratio``
     - the two figures to four significant digits, and ours over hd
   * - ``miss``
     - ``yes`` or ``no``, and empty for a capacitance

Results
-------

The tables are the output of the ``hd_comparison`` rule in ``make -j8`` of
this tree, whose Liberty files equal the committed ones, on an 8-core
machine. In that run the hd netlists were already in place, so no hd
cell was extracted, and the tt and ss sessions ran side by side, beside the
three characterisation sessions, in 45.8 s and 53.2 s of wall time (45.3 s
and 52.6 s of CPU time). The word miss follows every ratio that misses.

INV_1 against inv_1
~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   3.284    3.754  0.875       3.284    3.754  0.875
Capacitance A   0.1 ns, 4 fF   fF    2.214    2.423  0.914       2.167    2.371  0.914
Rise delay      0.1 ns, 4 fF   ps    82.96    73.75  1.125 miss  109.4    94.92  1.152 miss
Rise delay      0.1 ns, 16 fF  ps    198.5    163.4  1.214 miss  272.5    218.4  1.248 miss
Rise delay      0.5 ns, 4 fF   ps    182.5    168.8  1.081 miss  224.9    208.0  1.081 miss
Rise delay      0.5 ns, 16 fF  ps    309.3    275.0  1.125 miss  390.0    337.1  1.157 miss
Fall delay      0.1 ns, 4 fF   ps    47.18    43.45  1.086 miss  63.88    58.34  1.095 miss
Fall delay      0.1 ns, 16 fF  ps    95.70    82.99  1.153 miss  138.3    117.5  1.177 miss
Fall delay      0.5 ns, 4 fF   ps    88.86    79.40  1.119 miss  138.9    126.3  1.100 miss
Fall delay      0.5 ns, 16 fF  ps    178.0    158.7  1.121 miss  241.9    218.2  1.109 miss
Rise slew       0.1 ns, 4 fF   ps    116.0    95.33  1.216 miss  164.0    131.8  1.245 miss
Rise slew       0.1 ns, 16 fF  ps    386.9    305.0  1.268 miss  542.8    417.2  1.301 miss
Rise slew       0.5 ns, 4 fF   ps    184.3    168.6  1.093 miss  209.2    187.7  1.115 miss
Rise slew       0.5 ns, 16 fF  ps    399.2    326.8  1.222 miss  543.4    422.9  1.285 miss
Fall slew       0.1 ns, 4 fF   ps    52.69    47.39  1.112 miss  72.49    62.35  1.162 miss
Fall slew       0.1 ns, 16 fF  ps    151.3    123.0  1.230 miss  235.8    190.4  1.239 miss
Fall slew       0.5 ns, 4 fF   ps    130.1    121.4  1.071 miss  149.8    140.1  1.070 miss
Fall slew       0.5 ns, 16 fF  ps    223.5    203.0  1.101 miss  271.1    238.2  1.138 miss
Energy a cycle  0.1 ns, 4 fF   fJ    17.74    18.88  0.940       14.37    15.36  0.935
Energy a cycle  0.1 ns, 16 fF  fJ    57.06    58.39  0.977       45.39    46.40  0.978
Energy a cycle  0.5 ns, 4 fF   fJ    17.37    18.50  0.939       13.89    14.80  0.938
Energy a cycle  0.5 ns, 16 fF  fJ    56.52    57.66  0.980       44.97    45.91  0.980
Mean leakage                   pW    1.380    1.460  0.946       3.707    5.187  0.715
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

PTNAND2_1 against nand2_1
~~~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ===========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ===========
Area                           um2   8.758    3.754  2.333 miss  8.758    3.754  2.333 miss
Capacitance A   0.1 ns, 4 fF   fF    2.939    2.484  1.183       2.867    2.432  1.178
Capacitance B   0.1 ns, 4 fF   fF    6.615    2.435  2.717       6.374    2.381  2.677
Rise delay      0.1 ns, 4 fF   ps    199.4    86.45  2.307 miss  302.6    112.3  2.695 miss
Rise delay      0.1 ns, 16 fF  ps    323.0    176.0  1.836 miss  477.6    235.6  2.027 miss
Rise delay      0.5 ns, 4 fF   ps    302.1    188.7  1.601 miss  424.0    230.0  1.844 miss
Rise delay      0.5 ns, 16 fF  ps    425.9    287.7  1.480 miss  599.1    354.9  1.688 miss
Fall delay      0.1 ns, 4 fF   ps    321.1    60.95  5.269 miss  1013     92.47  10.954 miss
Fall delay      0.1 ns, 16 fF  ps    615.7    125.9  4.889 miss  1892     199.7  9.475 miss
Fall delay      0.5 ns, 4 fF   ps    473.4    106.4  4.448 miss  1148     164.2  6.991 miss
Fall delay      0.5 ns, 16 fF  ps    769.1    204.9  3.754 miss  2028     287.3  7.059 miss
Rise slew       0.1 ns, 4 fF   ps    139.0    114.3  1.216 miss  196.9    157.3  1.251 miss
Rise slew       0.1 ns, 16 fF  ps    412.6    324.7  1.271 miss  579.2    443.5  1.306 miss
Rise slew       0.5 ns, 4 fF   ps    148.6    177.1  0.839       196.9    196.4  1.002 miss
Rise slew       0.5 ns, 16 fF  ps    413.2    341.5  1.210 miss  579.1    446.0  1.299 miss
Fall slew       0.1 ns, 4 fF   ps    385.2    73.71  5.227 miss  1221     119.1  10.251 miss
Fall slew       0.1 ns, 16 fF  ps    821.0    213.9  3.839 miss  2343     356.7  6.568 miss
Fall slew       0.5 ns, 4 fF   ps    402.5    151.2  2.662 miss  1216     186.6  6.518 miss
Fall slew       0.5 ns, 16 fF  ps    820.9    267.4  3.070 miss  2337     374.7  6.235 miss
Energy a cycle  0.1 ns, 4 fF   fJ    50.45    23.07  2.187 miss  41.03    18.63  2.202 miss
Energy a cycle  0.1 ns, 16 fF  fJ    95.51    62.39  1.531 miss  75.76    49.46  1.532 miss
Energy a cycle  0.5 ns, 4 fF   fJ    51.26    22.56  2.273 miss  40.81    18.12  2.253 miss
Energy a cycle  0.5 ns, 16 fF  fJ    96.17    61.75  1.557 miss  75.54    49.17  1.536 miss
Mean leakage                   pW    5.924    1.454  4.075 miss  10.36    5.005  2.070 miss
==============  =============  ====  =======  =====  ==========  =======  =====  ===========

TGMUX2_1 against mux2_1
~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   12.04    11.26  1.069 miss  12.04    11.26  1.069 miss
Capacitance A0  0.1 ns, 4 fF   fF    2.075    1.801  1.152       2.028    1.756  1.155
Capacitance A1  0.1 ns, 4 fF   fF    2.173    2.191  0.992       2.126    2.145  0.991
Capacitance S   0.1 ns, 4 fF   fF    3.358    4.121  0.815       3.266    4.025  0.811
Rise delay      0.1 ns, 4 fF   ps    218.6    224.8  0.973       348.2    367.3  0.948
Rise delay      0.1 ns, 16 fF  ps    334.9    317.3  1.055 miss  513.1    496.2  1.034 miss
Rise delay      0.5 ns, 4 fF   ps    330.8    332.4  0.995       470.3    490.1  0.959
Rise delay      0.5 ns, 16 fF  ps    447.1    424.2  1.054 miss  635.2    618.9  1.026 miss
Fall delay      0.1 ns, 4 fF   ps    190.5    333.0  0.572       306.2    568.6  0.539
Fall delay      0.1 ns, 16 fF  ps    257.6    402.5  0.640       408.9    677.3  0.604
Fall delay      0.5 ns, 4 fF   ps    295.0    416.9  0.708       419.8    660.4  0.636
Fall delay      0.5 ns, 16 fF  ps    363.7    486.6  0.748       522.8    769.3  0.680
Rise slew       0.1 ns, 4 fF   ps    123.8    110.4  1.121 miss  179.4    164.2  1.092 miss
Rise slew       0.1 ns, 16 fF  ps    390.0    311.2  1.253 miss  549.1    432.5  1.270 miss
Rise slew       0.5 ns, 4 fF   ps    126.2    116.5  1.083 miss  179.3    165.6  1.083 miss
Rise slew       0.5 ns, 16 fF  ps    391.1    314.2  1.245 miss  548.7    434.4  1.263 miss
Fall slew       0.1 ns, 4 fF   ps    93.81    113.9  0.823       141.1    183.3  0.770
Fall slew       0.1 ns, 16 fF  ps    193.5    211.8  0.914       297.5    333.8  0.891
Fall slew       0.5 ns, 4 fF   ps    96.56    114.5  0.844       141.7    183.1  0.774
Fall slew       0.5 ns, 16 fF  ps    194.8    212.7  0.916       297.7    335.8  0.887
Energy a cycle  0.1 ns, 4 fF   fJ    44.98    44.20  1.018 miss  35.66    37.13  0.960
Energy a cycle  0.1 ns, 16 fF  fJ    84.10    85.67  0.982       66.74    68.47  0.975
Energy a cycle  0.5 ns, 4 fF   fJ    45.32    45.44  0.997       35.68    36.18  0.986
Energy a cycle  0.5 ns, 16 fF  fJ    84.66    85.02  0.996       66.73    67.50  0.989
Mean leakage                   pW    10.29    6.641  1.550 miss  18.63    11.60  1.607 miss
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

TGSUM3_1 against xor3_1
~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   24.09    23.77  1.013 miss  24.09    23.77  1.013 miss
Capacitance A   0.1 ns, 4 fF   fF    3.362    2.575  1.306       3.271    2.525  1.295
Capacitance B   0.1 ns, 4 fF   fF    2.087    6.011  0.347       2.041    5.839  0.350
Capacitance C   0.1 ns, 4 fF   fF    2.189    4.235  0.517       2.143    4.136  0.518
Rise delay      0.1 ns, 4 fF   ps    442.0    368.2  1.200 miss  729.4    593.7  1.229 miss
Rise delay      0.1 ns, 16 fF  ps    558.7    470.5  1.187 miss  894.7    735.1  1.217 miss
Rise delay      0.5 ns, 4 fF   ps    549.8    483.0  1.138 miss  833.6    711.4  1.172 miss
Rise delay      0.5 ns, 16 fF  ps    666.4    580.9  1.147 miss  998.9    852.9  1.171 miss
Fall delay      0.1 ns, 4 fF   ps    409.7    400.7  1.022 miss  668.2    667.1  1.002 miss
Fall delay      0.1 ns, 16 fF  ps    477.4    477.5  1.000       770.0    779.1  0.988
Fall delay      0.5 ns, 4 fF   ps    515.5    474.8  1.086 miss  778.2    763.7  1.019 miss
Fall delay      0.5 ns, 16 fF  ps    583.2    551.6  1.057 miss  881.9    875.6  1.007 miss
Rise slew       0.1 ns, 4 fF   ps    125.3    125.1  1.002 miss  181.6    187.4  0.969
Rise slew       0.1 ns, 16 fF  ps    390.7    322.9  1.210 miss  549.8    455.2  1.208 miss
Rise slew       0.5 ns, 4 fF   ps    128.1    125.1  1.024 miss  182.2    187.5  0.972
Rise slew       0.5 ns, 16 fF  ps    391.0    324.3  1.206 miss  549.9    455.2  1.208 miss
Fall slew       0.1 ns, 4 fF   ps    104.2    136.8  0.761       147.3    180.6  0.816
Fall slew       0.1 ns, 16 fF  ps    199.6    217.7  0.917       301.9    321.8  0.938
Fall slew       0.5 ns, 4 fF   ps    105.4    137.8  0.765       147.7    180.5  0.818
Fall slew       0.5 ns, 16 fF  ps    200.1    217.9  0.918       302.0    321.9  0.938
Energy a cycle  0.1 ns, 4 fF   fJ    101.1    104.1  0.971       80.79    91.69  0.881
Energy a cycle  0.1 ns, 16 fF  fJ    140.4    151.1  0.929       111.9    122.9  0.910
Energy a cycle  0.5 ns, 4 fF   fJ    100.0    110.8  0.903       79.83    90.16  0.885
Energy a cycle  0.5 ns, 16 fF  fJ    139.3    150.2  0.927       110.8    121.8  0.910
Mean leakage                   pW    20.64    15.59  1.324 miss  37.52    56.08  0.669
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

DCVSLSUM_1 against xor3_1
~~~~~~~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   26.28    23.77  1.105 miss  26.28    23.77  1.105 miss
Capacitance A    0.1 ns, 4 fF   fF    1.213    2.575  0.471       1.178    2.525  0.466
Capacitance A_N  0.1 ns, 4 fF   fF    1.249    2.575  0.485       1.212    2.525  0.480
Capacitance B    0.1 ns, 4 fF   fF    2.388    6.011  0.397       2.281    5.839  0.391
Capacitance B_N  0.1 ns, 4 fF   fF    2.192    6.011  0.365       2.106    5.839  0.361
Capacitance C    0.1 ns, 4 fF   fF    2.000    4.235  0.472       1.987    4.136  0.481
Capacitance C_N  0.1 ns, 4 fF   fF    2.231    4.235  0.527       2.230    4.136  0.539
Rise delay       0.1 ns, 4 fF   ps    327.6    368.2  0.890       602.6    593.7  1.015 miss
Rise delay       0.1 ns, 16 fF  ps    501.2    470.5  1.065 miss  887.6    735.1  1.208 miss
Rise delay       0.5 ns, 4 fF   ps    399.2    483.0  0.826       681.5    711.4  0.958
Rise delay       0.5 ns, 16 fF  ps    570.3    580.9  0.982       962.4    852.9  1.128 miss
Fall delay       0.1 ns, 4 fF   ps    605.2    400.7  1.510 miss  1105     667.1  1.657 miss
Fall delay       0.1 ns, 16 fF  ps    670.9    477.5  1.405 miss  1204     779.1  1.545 miss
Fall delay       0.5 ns, 4 fF   ps    672.6    474.8  1.416 miss  1177     763.7  1.541 miss
Fall delay       0.5 ns, 16 fF  ps    738.5    551.6  1.339 miss  1276     875.6  1.457 miss
Rise slew        0.1 ns, 4 fF   ps    242.8    125.1  1.941 miss  427.5    187.4  2.281 miss
Rise slew        0.1 ns, 16 fF  ps    481.3    322.9  1.490 miss  745.7    455.2  1.638 miss
Rise slew        0.5 ns, 4 fF   ps    238.7    125.1  1.909 miss  419.2    187.5  2.236 miss
Rise slew        0.5 ns, 16 fF  ps    478.3    324.3  1.475 miss  739.3    455.2  1.624 miss
Fall slew        0.1 ns, 4 fF   ps    99.94    136.8  0.731       150.4    180.6  0.833
Fall slew        0.1 ns, 16 fF  ps    196.6    217.7  0.903       304.9    321.8  0.947
Fall slew        0.5 ns, 4 fF   ps    100.1    137.8  0.727       150.6    180.5  0.834
Fall slew        0.5 ns, 16 fF  ps    196.6    217.9  0.902       304.9    321.9  0.947
Energy a cycle   0.1 ns, 4 fF   fJ    159.5    104.1  1.532 miss  137.4    91.69  1.499 miss
Energy a cycle   0.1 ns, 16 fF  fJ    238.5    151.1  1.578 miss  200.1    122.9  1.628 miss
Energy a cycle   0.5 ns, 4 fF   fJ    160.3    110.8  1.447 miss  132.8    90.16  1.473 miss
Energy a cycle   0.5 ns, 16 fF  fJ    239.1    150.2  1.592 miss  196.6    121.8  1.615 miss
Mean leakage                    pW    7.346    15.59  0.471       31.58    56.08  0.563
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

conb_1 ties its outputs through two poly resistors and has no transistor,
so only the areas of that pair are set side by side.

INV_2 against inv_2
~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   3.284    3.754  0.875       3.284    3.754  0.875
Capacitance A    0.1 ns, 4 fF   fF    3.870    4.701  0.823       3.778    4.599  0.821
Rise delay       0.1 ns, 4 fF   ps    60.09    55.43  1.084 miss  76.43    68.97  1.108 miss
Rise delay       0.1 ns, 16 fF  ps    118.3    100.7  1.176 miss  158.9    131.6  1.207 miss
Rise delay       0.5 ns, 4 fF   ps    142.3    133.2  1.068 miss  178.7    167.2  1.069 miss
Rise delay       0.5 ns, 16 fF  ps    228.3    207.6  1.100 miss  276.6    250.7  1.103 miss
Fall delay       0.1 ns, 4 fF   ps    34.93    32.36  1.079 miss  48.57    45.25  1.073 miss
Fall delay       0.1 ns, 16 fF  ps    62.14    55.70  1.116 miss  86.34    75.84  1.138 miss
Fall delay       0.5 ns, 4 fF   ps    59.16    52.41  1.129 miss  103.6    94.10  1.101 miss
Fall delay       0.5 ns, 16 fF  ps    122.5    108.7  1.127 miss  177.8    160.2  1.110 miss
Rise slew        0.1 ns, 4 fF   ps    65.64    56.69  1.158 miss  89.45    73.27  1.221 miss
Rise slew        0.1 ns, 16 fF  ps    198.9    157.9  1.259 miss  278.5    216.3  1.288 miss
Rise slew        0.5 ns, 4 fF   ps    140.6    130.4  1.079 miss  159.3    146.1  1.090 miss
Rise slew        0.5 ns, 16 fF  ps    241.3    212.7  1.135 miss  297.7    246.5  1.208 miss
Fall slew        0.1 ns, 4 fF   ps    37.67    34.96  1.078 miss  44.36    40.40  1.098 miss
Fall slew        0.1 ns, 16 fF  ps    80.15    67.65  1.185 miss  120.9    98.68  1.226 miss
Fall slew        0.5 ns, 4 fF   ps    100.7    94.93  1.060 miss  115.8    109.4  1.058 miss
Fall slew        0.5 ns, 16 fF  ps    164.5    151.1  1.089 miss  190.0    174.3  1.090 miss
Energy a cycle   0.1 ns, 4 fF   fJ    19.70    21.37  0.922       16.10    17.53  0.918
Energy a cycle   0.1 ns, 16 fF  fJ    59.66    61.48  0.970       47.64    49.25  0.967
Energy a cycle   0.5 ns, 4 fF   fJ    19.46    21.22  0.917       15.37    16.73  0.918
Energy a cycle   0.5 ns, 16 fF  fJ    58.59    60.33  0.971       46.58    47.97  0.971
Mean leakage                    pW    2.760    2.917  0.946       4.450    6.819  0.653
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

BUF_2 against buf_2
~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   4.379    5.005  0.875       4.379    5.005  0.875
Capacitance A    0.1 ns, 4 fF   fF    2.183    1.921  1.136       2.137    1.877  1.138
Rise delay       0.1 ns, 4 fF   ps    94.51    101.7  0.929       135.8    153.7  0.884
Rise delay       0.1 ns, 16 fF  ps    153.5    148.5  1.034 miss  219.3    219.5  0.999
Rise delay       0.5 ns, 4 fF   ps    150.1    166.9  0.899       222.2    252.8  0.879
Rise delay       0.5 ns, 16 fF  ps    209.3    214.4  0.976       306.1    318.5  0.961
Fall delay       0.1 ns, 4 fF   ps    121.0    138.1  0.876       171.3    199.5  0.859
Fall delay       0.1 ns, 16 fF  ps    153.5    168.6  0.910       219.7    244.8  0.898
Fall delay       0.5 ns, 4 fF   ps    224.9    246.1  0.914       287.8    315.5  0.912
Fall delay       0.5 ns, 16 fF  ps    259.4    277.4  0.935       336.5    360.6  0.933
Rise slew        0.1 ns, 4 fF   ps    67.55    60.37  1.119 miss  97.33    88.18  1.104 miss
Rise slew        0.1 ns, 16 fF  ps    201.7    162.0  1.245 miss  283.8    225.5  1.259 miss
Rise slew        0.5 ns, 4 fF   ps    73.98    68.51  1.080 miss  102.1    92.38  1.105 miss
Rise slew        0.5 ns, 16 fF  ps    203.6    165.2  1.233 miss  285.1    226.4  1.259 miss
Fall slew        0.1 ns, 4 fF   ps    46.66    50.47  0.924       68.57    74.10  0.925
Fall slew        0.1 ns, 16 fF  ps    96.74    91.84  1.053 miss  146.6    137.8  1.064 miss
Fall slew        0.5 ns, 4 fF   ps    54.62    55.83  0.978       70.12    74.68  0.939
Fall slew        0.5 ns, 16 fF  ps    101.6    94.67  1.073 miss  147.2    138.2  1.065 miss
Energy a cycle   0.1 ns, 4 fF   fJ    38.89    41.53  0.936       31.30    33.26  0.941
Energy a cycle   0.1 ns, 16 fF  fJ    78.93    81.82  0.965       62.91    65.18  0.965
Energy a cycle   0.5 ns, 4 fF   fJ    37.74    40.53  0.931       30.17    32.37  0.932
Energy a cycle   0.5 ns, 16 fF  fJ    77.51    80.37  0.964       61.66    63.99  0.964
Mean leakage                    pW    4.140    4.239  0.977       8.157    9.275  0.879
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

CONB against conb_1
~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   4.379    3.754  1.167 miss  4.379    3.754  1.167 miss
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

PTAND3_1 against and3_1
~~~~~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   16.42    6.256  2.625 miss  16.42    6.256  2.625 miss
Capacitance A    0.1 ns, 4 fF   fF    3.045    1.711  1.780       2.973    1.658  1.793
Capacitance B    0.1 ns, 4 fF   fF    2.807    1.648  1.704       2.736    1.593  1.718
Capacitance C    0.1 ns, 4 fF   fF    10.36    1.718  6.026       10.84    1.663  6.520
Rise delay       0.1 ns, 4 fF   ps    514.3    171.1  3.006 miss  1398     291.2  4.801 miss
Rise delay       0.1 ns, 16 fF  ps    632.8    265.1  2.387 miss  1573     425.3  3.699 miss
Rise delay       0.5 ns, 4 fF   ps    620.4    226.2  2.743 miss  1511     363.1  4.162 miss
Rise delay       0.5 ns, 16 fF  ps    738.8    321.1  2.301 miss  1687     496.9  3.394 miss
Fall delay       0.1 ns, 4 fF   ps    314.5    193.0  1.630 miss  493.3    302.2  1.632 miss
Fall delay       0.1 ns, 16 fF  ps    367.2    245.0  1.499 miss  573.6    382.0  1.501 miss
Fall delay       0.5 ns, 4 fF   ps    421.9    304.6  1.385 miss  609.8    422.4  1.444 miss
Fall delay       0.5 ns, 16 fF  ps    474.6    356.7  1.330 miss  690.1    502.0  1.375 miss
Rise slew        0.1 ns, 4 fF   ps    162.3    114.1  1.422 miss  299.7    170.2  1.760 miss
Rise slew        0.1 ns, 16 fF  ps    397.4    314.2  1.265 miss  568.2    439.3  1.293 miss
Rise slew        0.5 ns, 4 fF   ps    162.8    119.3  1.365 miss  299.7    170.9  1.754 miss
Rise slew        0.5 ns, 16 fF  ps    397.5    316.9  1.255 miss  568.2    439.7  1.292 miss
Fall slew        0.1 ns, 4 fF   ps    63.15    72.75  0.868       96.44    112.6  0.857
Fall slew        0.1 ns, 16 fF  ps    162.0    151.7  1.067 miss  250.2    235.6  1.062 miss
Fall slew        0.5 ns, 4 fF   ps    63.21    73.16  0.864       96.44    112.7  0.856
Fall slew        0.5 ns, 16 fF  ps    162.0    152.0  1.066 miss  250.2    235.7  1.061 miss
Energy a cycle   0.1 ns, 4 fF   fJ    82.03    36.57  2.243 miss  67.06    28.75  2.332 miss
Energy a cycle   0.1 ns, 16 fF  fJ    121.1    76.28  1.587 miss  97.88    60.62  1.615 miss
Energy a cycle   0.5 ns, 4 fF   fJ    81.94    35.91  2.282 miss  67.01    28.76  2.330 miss
Energy a cycle   0.5 ns, 16 fF  fJ    121.0    75.46  1.604 miss  97.78    60.05  1.628 miss
Mean leakage                    pW    8.808    3.944  2.233 miss  20.69    6.776  3.053 miss
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

Of the 22 judged figures of each timed pair and corner, the misses fall as
follows.

.. list-table::
   :header-rows: 1

   * - Pair
     - Misses at tt
     - Misses at ss
     - Figures with a miss
   * - INV_1 against inv_1
     - 16
     - 16
     - every delay and slew
   * - PTNAND2_1 against nand2_1
     - 21
     - 22
     - every figure but the rise slew at 0.5 ns and 4 fF at tt
   * - TGMUX2_1 against mux2_1
     - 9
     - 8
     - area, leakage, every rise slew, the rise delay at 16 fF, and the
       energy at 0.1 ns and 4 fF at tt
   * - TGSUM3_1 against xor3_1
     - 13
     - 10
     - area, every rise delay, the fall delays but at 0.1 ns and 16 fF,
       every rise slew at tt and those at 16 fF at ss, and the leakage at tt
   * - DCVSLSUM_1 against xor3_1
     - 14
     - 16
     - area, every fall delay, rise slew and energy, and four of the eight
       rise delays
   * - INV_2 against inv_2
     - 16
     - 16
     - every delay and slew
   * - BUF_2 against buf_2
     - 7
     - 6
     - every rise slew, the fall slews at 16 fF, and the rise delay at
       0.1 ns and 16 fF at tt
   * - CONB against conb_1
     - 1
     - 1
     - area, its only judged figure
   * - PTAND3_1 against and3_1
     - 20
     - 20
     - every figure but the fall slews at 4 fF

INV_1 is slower than inv_1 at every point, because its devices are
narrower (a 0.77 um hvt pfet and a 0.54 um nfet against 1.00 um and
0.65 um), and it is smaller in area, input capacitance, energy and leakage.
INV_2 stands to inv_2 in the same way, with the same devices in two
fingers. BUF_2 is smaller than buf_2 too, and its misses are in the rising
output slews, the fall slews into 16 fF and one rise delay. PTNAND2_1's
output falls through the pass nfet and the restorer, as
``doc/characterisation.rst`` explains, which makes it the furthest from its
hd cell. TGMUX2_1's output falls faster than mux2_1's at every point.
DCVSLSUM_1's largest misses against xor3_1 are its rise slew, its fall
delay and its cycle energy, which includes the load on S_N. PTAND3_1's
output rises only when abc, climbing through two pass stages, crosses the
switching level of its inner inverter, which makes its rise delay three
times and3_1's at tt and nearly five times at ss (``doc/studies/ptand3.rst``).
Since held inputs pay their part, PTNAND2_1's cycle energy at 0.1 ns and
4 fF at tt rose from 40.95 fJ in the build of commit bb51e79 to 50.45 fJ in
this tree's (B's source), PTAND3_1's from 59.65 fJ to 82.03 fJ (C's source)
and DCVSLSUM_1's from 159.2 fJ to 159.5 fJ, and hd's cells moved by 0.4 fJ
at most.

The datasheets take their energy ratio from these rows, less the loads'
C VDD\ :sup:`2` (``doc/datasheets.rst``), beside the Liberty's internal
energy of the worst arc's input. Before each event was counted once and held
inputs paid, the ratio kept the loads in while the page's own figure left
them out. The table gives both at tt, 0.1 ns and 4 fF, before from the build
of commit bb51e79 and after from this tree.

.. list-table::
   :header-rows: 1

   * - Cell
     - Page energy before (fJ)
     - Page energy after (fJ)
     - Ratio before
     - Ratio after
   * - PTNAND2_1
     - 28.66
     - 38.07
     - 1.788
     - 3.708
   * - DCVSLSUM_1
     - 130.4
     - 130.9
     - 1.529
     - 1.466
   * - PTAND3_1
     - 46.73
     - 69.10
     - 1.648
     - 2.925

Tests
-----

``tests/test_hd_comparison.py`` stops the study on a missing hd netlist and
on a garbled measure line, takes the worst delay, slew and energy from
unequal figures given in both orders, and judges a ratio just over 1 and
one of exactly 1. Two second simulations check the bench. One run of the
INV_1 pair at tt gives INV_1's delays at 0.1 ns and 4 fF, which must lie
within 5 % of the committed tt Liberty at the same slew and load. The same
run's inv_1 delays are compared with the kit's tt Liberty. Its table slew
is the 20 % to 80 % time itself, 0.06 ns for a 0.1 ns ramp, and there it
gives 61.9 ps rise and 44.3 ps fall. Each edge must lie within a factor of
1.45 of the kit's figure, which a factor of 2 fails and the known 39 %
passes. The kit's two edges differ by less than that factor, so each edge
must also lie nearer the kit's figure for its own edge than the other one,
which catches a swapped edge.

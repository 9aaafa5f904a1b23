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
three characterisation sessions, in 54.4 s and 51.7 s of wall time (49.9 s
and 48.0 s of CPU time). The word miss follows every ratio that misses.

INV_1 against inv_1
~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   3.284    3.754  0.875       3.284    3.754  0.875
Capacitance A   0.1 ns, 4 fF   fF    2.214    2.423  0.914       2.167    2.372  0.914
Rise delay      0.1 ns, 4 fF   ps    82.96    73.75  1.125 miss  109.5    94.89  1.153 miss
Rise delay      0.1 ns, 16 fF  ps    198.9    163.6  1.215 miss  272.5    218.6  1.246 miss
Rise delay      0.5 ns, 4 fF   ps    182.5    168.8  1.081 miss  224.9    208.0  1.081 miss
Rise delay      0.5 ns, 16 fF  ps    309.6    275.0  1.126 miss  390.0    337.1  1.157 miss
Fall delay      0.1 ns, 4 fF   ps    47.18    43.45  1.086 miss  63.83    58.34  1.094 miss
Fall delay      0.1 ns, 16 fF  ps    95.68    83.00  1.153 miss  138.3    117.6  1.176 miss
Fall delay      0.5 ns, 4 fF   ps    88.88    79.44  1.119 miss  139.1    126.3  1.101 miss
Fall delay      0.5 ns, 16 fF  ps    177.8    158.7  1.120 miss  242.0    218.1  1.109 miss
Rise slew       0.1 ns, 4 fF   ps    115.9    95.31  1.217 miss  164.2    131.8  1.246 miss
Rise slew       0.1 ns, 16 fF  ps    387.8    305.4  1.270 miss  542.7    418.0  1.298 miss
Rise slew       0.5 ns, 4 fF   ps    184.1    168.2  1.094 miss  209.2    187.7  1.115 miss
Rise slew       0.5 ns, 16 fF  ps    398.8    326.5  1.221 miss  543.4    423.2  1.284 miss
Fall slew       0.1 ns, 4 fF   ps    52.69    47.40  1.112 miss  72.36    62.40  1.160 miss
Fall slew       0.1 ns, 16 fF  ps    151.3    123.0  1.230 miss  235.8    190.5  1.238 miss
Fall slew       0.5 ns, 4 fF   ps    130.1    121.5  1.071 miss  149.8    139.7  1.073 miss
Fall slew       0.5 ns, 16 fF  ps    223.2    202.9  1.100 miss  270.7    238.4  1.136 miss
Energy a cycle  0.1 ns, 4 fF   fJ    17.73    18.87  0.939       14.36    15.36  0.935
Energy a cycle  0.1 ns, 16 fF  fJ    57.09    58.36  0.978       45.38    46.48  0.976
Energy a cycle  0.5 ns, 4 fF   fJ    17.37    18.50  0.939       13.89    14.80  0.938
Energy a cycle  0.5 ns, 16 fF  fJ    56.52    57.66  0.980       44.98    45.92  0.979
Mean leakage                   pW    1.380    1.460  0.946       3.707    5.187  0.715
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

PTNAND2_1 against nand2_1
~~~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ===========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ===========
Area                           um2   8.758    3.754  2.333 miss  8.758    3.754  2.333 miss
Capacitance A   0.1 ns, 4 fF   fF    2.939    2.484  1.183       2.867    2.434  1.178
Capacitance B   0.1 ns, 4 fF   fF    6.614    2.435  2.716       6.375    2.381  2.677
Rise delay      0.1 ns, 4 fF   ps    199.4    86.46  2.307 miss  302.7    112.3  2.695 miss
Rise delay      0.1 ns, 16 fF  ps    323.2    176.0  1.836 miss  477.6    235.7  2.027 miss
Rise delay      0.5 ns, 4 fF   ps    302.1    188.7  1.601 miss  424.0    230.0  1.844 miss
Rise delay      0.5 ns, 16 fF  ps    425.9    287.7  1.480 miss  599.1    354.9  1.688 miss
Fall delay      0.1 ns, 4 fF   ps    321.0    60.95  5.267 miss  1011     92.46  10.938 miss
Fall delay      0.1 ns, 16 fF  ps    614.9    125.9  4.883 miss  1891     199.8  9.466 miss
Fall delay      0.5 ns, 4 fF   ps    473.4    106.4  4.448 miss  1148     164.1  6.998 miss
Fall delay      0.5 ns, 16 fF  ps    769.1    204.9  3.753 miss  2030     287.3  7.066 miss
Rise slew       0.1 ns, 4 fF   ps    138.9    114.4  1.215 miss  196.9    157.3  1.252 miss
Rise slew       0.1 ns, 16 fF  ps    413.4    324.7  1.273 miss  579.1    443.8  1.305 miss
Rise slew       0.5 ns, 4 fF   ps    148.6    177.1  0.839       196.9    196.1  1.004 miss
Rise slew       0.5 ns, 16 fF  ps    413.2    341.5  1.210 miss  579.1    446.0  1.298 miss
Fall slew       0.1 ns, 4 fF   ps    384.4    73.73  5.214 miss  1215     119.1  10.202 miss
Fall slew       0.1 ns, 16 fF  ps    817.1    214.0  3.818 miss  2340     356.9  6.557 miss
Fall slew       0.5 ns, 4 fF   ps    402.6    151.3  2.662 miss  1216     186.4  6.524 miss
Fall slew       0.5 ns, 16 fF  ps    820.9    267.6  3.067 miss  2341     374.8  6.247 miss
Energy a cycle  0.1 ns, 4 fF   fJ    51.00    23.17  2.201 miss  41.02    18.75  2.187 miss
Energy a cycle  0.1 ns, 16 fF  fJ    95.87    62.40  1.536 miss  75.75    49.66  1.525 miss
Energy a cycle  0.5 ns, 4 fF   fJ    51.26    22.61  2.267 miss  40.81    18.19  2.244 miss
Energy a cycle  0.5 ns, 16 fF  fJ    96.17    61.80  1.556 miss  75.55    49.23  1.535 miss
Mean leakage                   pW    5.924    1.454  4.075 miss  10.36    5.005  2.070 miss
==============  =============  ====  =======  =====  ==========  =======  =====  ===========

TGMUX2_1 against mux2_1
~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   12.04    11.26  1.069 miss  12.04    11.26  1.069 miss
Capacitance A0  0.1 ns, 4 fF   fF    2.075    1.801  1.152       2.029    1.755  1.156
Capacitance A1  0.1 ns, 4 fF   fF    2.173    2.191  0.992       2.127    2.145  0.992
Capacitance S   0.1 ns, 4 fF   fF    3.359    4.125  0.814       3.267    4.027  0.811
Rise delay      0.1 ns, 4 fF   ps    218.7    226.1  0.967       348.3    367.8  0.947
Rise delay      0.1 ns, 16 fF  ps    335.0    317.7  1.054 miss  513.1    496.3  1.034 miss
Rise delay      0.5 ns, 4 fF   ps    330.8    332.7  0.994       470.3    490.8  0.958
Rise delay      0.5 ns, 16 fF  ps    447.1    424.4  1.053 miss  635.2    619.3  1.026 miss
Fall delay      0.1 ns, 4 fF   ps    190.5    333.5  0.571       306.3    569.1  0.538
Fall delay      0.1 ns, 16 fF  ps    257.7    403.0  0.639       408.9    677.5  0.604
Fall delay      0.5 ns, 4 fF   ps    295.0    417.9  0.706       419.8    662.5  0.634
Fall delay      0.5 ns, 16 fF  ps    363.7    487.2  0.747       522.8    770.8  0.678
Rise slew       0.1 ns, 4 fF   ps    123.8    110.4  1.121 miss  179.5    164.3  1.093 miss
Rise slew       0.1 ns, 16 fF  ps    390.4    312.0  1.251 miss  549.0    433.7  1.266 miss
Rise slew       0.5 ns, 4 fF   ps    126.2    116.5  1.083 miss  179.4    165.6  1.083 miss
Rise slew       0.5 ns, 16 fF  ps    391.1    314.2  1.245 miss  548.9    434.4  1.263 miss
Fall slew       0.1 ns, 4 fF   ps    93.81    114.6  0.819       141.2    183.7  0.769
Fall slew       0.1 ns, 16 fF  ps    193.7    213.0  0.909       297.5    336.9  0.883
Fall slew       0.5 ns, 4 fF   ps    96.57    114.8  0.841       141.7    183.7  0.771
Fall slew       0.5 ns, 16 fF  ps    194.7    213.3  0.913       297.7    337.2  0.883
Energy a cycle  0.1 ns, 4 fF   fJ    44.99    46.22  0.973       35.66    37.20  0.958
Energy a cycle  0.1 ns, 16 fF  fJ    84.30    85.82  0.982       66.73    68.48  0.974
Energy a cycle  0.5 ns, 4 fF   fJ    45.32    45.55  0.995       35.68    36.37  0.981
Energy a cycle  0.5 ns, 16 fF  fJ    84.66    85.10  0.995       66.74    67.61  0.987
Mean leakage                   pW    10.29    6.641  1.550 miss  18.63    11.60  1.607 miss
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

TGSUM3_1 against xor3_1
~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   24.09    23.77  1.013 miss  24.09    23.77  1.013 miss
Capacitance A   0.1 ns, 4 fF   fF    3.363    2.576  1.306       3.271    2.525  1.296
Capacitance B   0.1 ns, 4 fF   fF    2.087    5.950  0.351       2.041    5.839  0.350
Capacitance C   0.1 ns, 4 fF   fF    2.189    4.235  0.517       2.143    4.141  0.517
Rise delay      0.1 ns, 4 fF   ps    442.1    372.8  1.186 miss  729.4    593.7  1.229 miss
Rise delay      0.1 ns, 16 fF  ps    558.7    470.7  1.187 miss  894.7    735.0  1.217 miss
Rise delay      0.5 ns, 4 fF   ps    549.8    483.0  1.138 miss  833.6    711.5  1.172 miss
Rise delay      0.5 ns, 16 fF  ps    666.4    580.9  1.147 miss  998.9    852.9  1.171 miss
Fall delay      0.1 ns, 4 fF   ps    409.8    400.7  1.023 miss  668.2    667.1  1.002 miss
Fall delay      0.1 ns, 16 fF  ps    477.4    477.5  1.000       770.0    779.1  0.988
Fall delay      0.5 ns, 4 fF   ps    515.5    474.8  1.086 miss  778.2    763.7  1.019 miss
Fall delay      0.5 ns, 16 fF  ps    583.2    551.6  1.057 miss  881.9    875.6  1.007 miss
Rise slew       0.1 ns, 4 fF   ps    125.3    125.0  1.002 miss  181.6    187.6  0.968
Rise slew       0.1 ns, 16 fF  ps    390.8    323.2  1.209 miss  549.8    455.4  1.207 miss
Rise slew       0.5 ns, 4 fF   ps    128.1    125.1  1.024 miss  182.1    187.5  0.971
Rise slew       0.5 ns, 16 fF  ps    391.0    324.2  1.206 miss  549.8    455.2  1.208 miss
Fall slew       0.1 ns, 4 fF   ps    104.1    136.9  0.761       147.2    180.6  0.815
Fall slew       0.1 ns, 16 fF  ps    199.7    217.8  0.917       301.9    321.8  0.938
Fall slew       0.5 ns, 4 fF   ps    105.4    137.7  0.765       147.7    180.4  0.819
Fall slew       0.5 ns, 16 fF  ps    200.1    217.9  0.918       302.0    322.0  0.938
Energy a cycle  0.1 ns, 4 fF   fJ    101.1    112.2  0.901       80.78    91.69  0.881
Energy a cycle  0.1 ns, 16 fF  fJ    140.4    151.7  0.926       111.9    122.9  0.910
Energy a cycle  0.5 ns, 4 fF   fJ    100.0    110.8  0.903       79.83    90.66  0.881
Energy a cycle  0.5 ns, 16 fF  fJ    139.3    150.2  0.927       110.9    121.9  0.910
Mean leakage                   pW    20.64    15.59  1.324 miss  37.52    56.08  0.669
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

DCVSLSUM_1 against xor3_1
~~~~~~~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   32.84    23.77  1.382 miss  32.84    23.77  1.382 miss
Capacitance A    0.1 ns, 4 fF   fF    3.189    2.576  1.238       3.098    2.525  1.227
Capacitance A_N  0.1 ns, 4 fF   fF    2.985    2.576  1.159       2.893    2.525  1.146
Capacitance B    0.1 ns, 4 fF   fF    5.211    5.950  0.876       5.165    5.839  0.885
Capacitance B_N  0.1 ns, 4 fF   fF    3.332    5.950  0.560       3.285    5.839  0.563
Capacitance C    0.1 ns, 4 fF   fF    3.267    4.235  0.771       3.219    4.141  0.777
Capacitance C_N  0.1 ns, 4 fF   fF    5.097    4.235  1.203       5.048    4.141  1.219
Rise delay       0.1 ns, 4 fF   ps    320.4    372.8  0.859       660.3    593.7  1.112 miss
Rise delay       0.1 ns, 16 fF  ps    516.4    470.7  1.097 miss  1016     735.0  1.383 miss
Rise delay       0.5 ns, 4 fF   ps    353.6    483.0  0.732       704.3    711.5  0.990
Rise delay       0.5 ns, 16 fF  ps    541.6    580.9  0.932       1046     852.9  1.227 miss
Fall delay       0.1 ns, 4 fF   ps    765.5    400.7  1.910 miss  1532     667.1  2.297 miss
Fall delay       0.1 ns, 16 fF  ps    845.5    477.5  1.771 miss  1651     779.1  2.119 miss
Fall delay       0.5 ns, 4 fF   ps    774.3    474.8  1.631 miss  1541     763.7  2.018 miss
Fall delay       0.5 ns, 16 fF  ps    854.6    551.6  1.549 miss  1661     875.6  1.897 miss
Rise slew        0.1 ns, 4 fF   ps    253.7    125.0  2.029 miss  510.0    187.6  2.719 miss
Rise slew        0.1 ns, 16 fF  ps    543.4    323.2  1.681 miss  915.9    455.4  2.011 miss
Rise slew        0.5 ns, 4 fF   ps    242.5    125.1  1.938 miss  484.9    187.5  2.586 miss
Rise slew        0.5 ns, 16 fF  ps    527.0    324.2  1.625 miss  888.8    455.2  1.953 miss
Fall slew        0.1 ns, 4 fF   ps    119.4    136.9  0.872       180.3    180.6  0.998
Fall slew        0.1 ns, 16 fF  ps    242.1    217.8  1.111 miss  380.6    321.8  1.182 miss
Fall slew        0.5 ns, 4 fF   ps    119.5    137.7  0.867       180.0    180.4  0.998
Fall slew        0.5 ns, 16 fF  ps    242.2    217.9  1.111 miss  380.6    322.0  1.182 miss
Energy a cycle   0.1 ns, 4 fF   fJ    238.2    112.2  2.124 miss  221.3    91.69  2.414 miss
Energy a cycle   0.1 ns, 16 fF  fJ    316.2    151.7  2.085 miss  282.3    122.9  2.297 miss
Energy a cycle   0.5 ns, 4 fF   fJ    229.5    110.8  2.072 miss  213.9    90.66  2.360 miss
Energy a cycle   0.5 ns, 16 fF  fJ    307.6    150.2  2.047 miss  275.0    121.9  2.257 miss
Mean leakage                    pW    23.83    15.59  1.529 miss  42.61    56.08  0.760
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

conb_1 ties its outputs through two poly resistors and has no transistor,
so only the areas of that pair are set side by side.

INV_2 against inv_2
~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   3.284    3.754  0.875       3.284    3.754  0.875
Capacitance A   0.1 ns, 4 fF   fF    3.870    4.702  0.823       3.776    4.599  0.821
Rise delay      0.1 ns, 4 fF   ps    60.07    55.43  1.084 miss  76.43    68.96  1.108 miss
Rise delay      0.1 ns, 16 fF  ps    118.5    100.7  1.176 miss  159.1    131.7  1.208 miss
Rise delay      0.5 ns, 4 fF   ps    142.3    133.2  1.068 miss  178.7    167.2  1.069 miss
Rise delay      0.5 ns, 16 fF  ps    228.3    207.7  1.099 miss  276.6    250.7  1.103 miss
Fall delay      0.1 ns, 4 fF   ps    34.93    32.35  1.080 miss  48.57    45.26  1.073 miss
Fall delay      0.1 ns, 16 fF  ps    62.09    55.70  1.115 miss  86.40    75.91  1.138 miss
Fall delay      0.5 ns, 4 fF   ps    59.14    52.48  1.127 miss  103.6    94.16  1.101 miss
Fall delay      0.5 ns, 16 fF  ps    122.6    108.7  1.127 miss  177.9    160.0  1.112 miss
Rise slew       0.1 ns, 4 fF   ps    65.65    56.66  1.159 miss  89.45    73.24  1.221 miss
Rise slew       0.1 ns, 16 fF  ps    198.9    158.0  1.259 miss  278.9    216.4  1.289 miss
Rise slew       0.5 ns, 4 fF   ps    140.7    130.3  1.079 miss  159.6    146.5  1.090 miss
Rise slew       0.5 ns, 16 fF  ps    241.7    212.7  1.136 miss  297.5    246.7  1.206 miss
Fall slew       0.1 ns, 4 fF   ps    37.71    34.92  1.080 miss  44.38    40.46  1.097 miss
Fall slew       0.1 ns, 16 fF  ps    80.14    67.65  1.185 miss  121.0    98.70  1.226 miss
Fall slew       0.5 ns, 4 fF   ps    100.7    94.98  1.060 miss  115.7    109.4  1.058 miss
Fall slew       0.5 ns, 16 fF  ps    164.8    151.1  1.091 miss  189.9    174.3  1.090 miss
Energy a cycle  0.1 ns, 4 fF   fJ    19.70    21.37  0.922       16.09    17.53  0.918
Energy a cycle  0.1 ns, 16 fF  fJ    59.59    61.46  0.970       47.58    49.21  0.967
Energy a cycle  0.5 ns, 4 fF   fJ    19.46    21.21  0.917       15.37    16.73  0.919
Energy a cycle  0.5 ns, 16 fF  fJ    58.60    60.33  0.971       46.58    47.97  0.971
Mean leakage                   pW    2.760    2.917  0.946       4.450    6.819  0.653
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

BUF_2 against buf_2
~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   4.379    5.005  0.875       4.379    5.005  0.875
Capacitance A   0.1 ns, 4 fF   fF    2.183    1.921  1.136       2.137    1.878  1.138
Rise delay      0.1 ns, 4 fF   ps    94.49    101.7  0.929       135.8    153.7  0.884
Rise delay      0.1 ns, 16 fF  ps    153.7    148.5  1.035 miss  219.5    219.5  1.000
Rise delay      0.5 ns, 4 fF   ps    150.1    167.0  0.899       222.2    252.8  0.879
Rise delay      0.5 ns, 16 fF  ps    209.3    214.4  0.976       306.1    318.5  0.961
Fall delay      0.1 ns, 4 fF   ps    121.0    138.1  0.876       171.3    199.5  0.859
Fall delay      0.1 ns, 16 fF  ps    153.5    168.6  0.910       219.7    244.7  0.898
Fall delay      0.5 ns, 4 fF   ps    224.9    246.1  0.914       287.8    315.5  0.912
Fall delay      0.5 ns, 16 fF  ps    259.3    277.4  0.935       336.5    360.6  0.933
Rise slew       0.1 ns, 4 fF   ps    67.56    60.37  1.119 miss  97.29    88.25  1.102 miss
Rise slew       0.1 ns, 16 fF  ps    201.8    162.0  1.246 miss  284.0    225.4  1.260 miss
Rise slew       0.5 ns, 4 fF   ps    73.90    68.50  1.079 miss  102.1    92.39  1.105 miss
Rise slew       0.5 ns, 16 fF  ps    203.6    165.2  1.233 miss  285.0    226.4  1.258 miss
Fall slew       0.1 ns, 4 fF   ps    46.64    50.41  0.925       68.58    74.11  0.925
Fall slew       0.1 ns, 16 fF  ps    96.75    91.84  1.053 miss  146.6    137.7  1.064 miss
Fall slew       0.5 ns, 4 fF   ps    54.53    55.82  0.977       70.12    74.60  0.940
Fall slew       0.5 ns, 16 fF  ps    101.6    94.69  1.073 miss  147.2    138.2  1.065 miss
Energy a cycle  0.1 ns, 4 fF   fJ    38.88    41.52  0.937       31.29    33.26  0.941
Energy a cycle  0.1 ns, 16 fF  fJ    78.85    81.79  0.964       62.84    65.13  0.965
Energy a cycle  0.5 ns, 4 fF   fJ    37.74    40.53  0.931       30.17    32.37  0.932
Energy a cycle  0.5 ns, 16 fF  fJ    77.51    80.37  0.964       61.66    63.99  0.964
Mean leakage                   pW    4.140    4.239  0.977       8.157    9.275  0.879
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

CONB against conb_1
~~~~~~~~~~~~~~~~~~~

======  =====  ====  =======  =====  ==========  =======  =====  ==========
Figure  Point  Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
======  =====  ====  =======  =====  ==========  =======  =====  ==========
Area           um2   4.379    3.754  1.167 miss  4.379    3.754  1.167 miss
======  =====  ====  =======  =====  ==========  =======  =====  ==========

PTAND3_1 against and3_1
~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   16.42    6.256  2.625 miss  16.42    6.256  2.625 miss
Capacitance A   0.1 ns, 4 fF   fF    3.045    1.711  1.780       2.973    1.665  1.786
Capacitance B   0.1 ns, 4 fF   fF    2.808    1.648  1.704       2.736    1.598  1.712
Capacitance C   0.1 ns, 4 fF   fF    10.36    1.718  6.026       10.84    1.668  6.500
Rise delay      0.1 ns, 4 fF   ps    514.4    171.1  3.007 miss  1398     291.3  4.799 miss
Rise delay      0.1 ns, 16 fF  ps    632.8    265.2  2.386 miss  1573     425.3  3.699 miss
Rise delay      0.5 ns, 4 fF   ps    620.4    226.2  2.743 miss  1511     363.1  4.162 miss
Rise delay      0.5 ns, 16 fF  ps    738.8    321.1  2.301 miss  1687     496.9  3.394 miss
Fall delay      0.1 ns, 4 fF   ps    314.5    193.0  1.630 miss  493.3    302.5  1.631 miss
Fall delay      0.1 ns, 16 fF  ps    367.2    245.0  1.499 miss  573.6    382.0  1.501 miss
Fall delay      0.5 ns, 4 fF   ps    421.9    304.6  1.385 miss  609.8    422.5  1.444 miss
Fall delay      0.5 ns, 16 fF  ps    474.6    356.7  1.330 miss  690.1    501.9  1.375 miss
Rise slew       0.1 ns, 4 fF   ps    162.3    114.1  1.422 miss  299.6    170.4  1.758 miss
Rise slew       0.1 ns, 16 fF  ps    397.4    314.4  1.264 miss  568.3    439.3  1.294 miss
Rise slew       0.5 ns, 4 fF   ps    162.8    119.3  1.365 miss  299.7    170.9  1.753 miss
Rise slew       0.5 ns, 16 fF  ps    397.5    316.9  1.255 miss  568.2    439.7  1.292 miss
Fall slew       0.1 ns, 4 fF   ps    63.15    72.75  0.868       96.43    112.6  0.857
Fall slew       0.1 ns, 16 fF  ps    162.0    151.8  1.068 miss  250.2    235.5  1.062 miss
Fall slew       0.5 ns, 4 fF   ps    63.20    73.26  0.863       96.45    112.7  0.856
Fall slew       0.5 ns, 16 fF  ps    162.0    152.0  1.066 miss  250.2    235.7  1.062 miss
Energy a cycle  0.1 ns, 4 fF   fJ    82.03    36.71  2.234 miss  67.10    29.32  2.289 miss
Energy a cycle  0.1 ns, 16 fF  fJ    121.1    76.33  1.586 miss  97.87    60.62  1.614 miss
Energy a cycle  0.5 ns, 4 fF   fJ    81.94    35.98  2.277 miss  67.00    28.85  2.322 miss
Energy a cycle  0.5 ns, 16 fF  fJ    121.0    75.50  1.603 miss  97.78    60.11  1.627 miss
Mean leakage                   pW    8.808    3.944  2.233 miss  20.69    6.776  3.053 miss
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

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
     - 8
     - 8
     - area, leakage, every rise slew and the rise delay at 16 fF
   * - TGSUM3_1 against xor3_1
     - 13
     - 10
     - area, every rise delay, the fall delays but at 0.1 ns and 16 fF,
       every rise slew at tt and those at 16 fF at ss, and the leakage at tt
   * - DCVSLSUM_1 against xor3_1
     - 17
     - 18
     - area, every fall delay, rise slew and energy, the fall slews at
       16 fF, the rise delays at 16 fF and the one at 0.1 ns and 4 fF at ss,
       and the leakage at tt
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
DCVSLSUM_1's largest misses against xor3_1 are its cycle energy, which
includes the load on S_N, its rise slew and its fall delay. Its
transmission-gate levels (``doc/studies/dcvslsum.rst``) take every inner
node to the full level, which each edge then charges and discharges. PTAND3_1's
output rises only when abc, climbing through two pass stages, crosses the
switching level of its inner inverter, which makes its rise delay three
times and3_1's at tt and nearly five times at ss (``doc/studies/ptand3.rst``).
Since held inputs pay their part, PTNAND2_1's cycle energy at 0.1 ns and
4 fF at tt rose from 40.95 fJ in the build of commit bb51e79 to 50.45 fJ in
that of commit 745f339 (B's source), PTAND3_1's from 59.65 fJ to 82.03 fJ
(C's source) and DCVSLSUM_1's from 159.2 fJ to 159.5 fJ, and hd's cells
moved by 0.4 fJ at most.

The datasheets take their energy ratio from these rows, less the loads'
C VDD\ :sup:`2` (``doc/datasheets.rst``), beside the Liberty's internal
energy of the worst arc's input. Before each event was counted once and held
inputs paid, the ratio kept the loads in while the page's own figure left
them out. The table gives both at tt, 0.1 ns and 4 fF, before from the build
of commit bb51e79 and after from this tree, whose DCVSLSUM_1 has
transmission-gate levels.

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
     - 3.726
   * - DCVSLSUM_1
     - 130.4
     - 208.7
     - 1.529
     - 2.139
   * - PTAND3_1
     - 46.73
     - 69.10
     - 1.648
     - 2.908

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

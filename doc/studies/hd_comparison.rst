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

The tables are the output of ``make -j8 hd_comparison`` on the build of this
tree by ``make -j8``, whose Liberty files equal the committed ones, on an
8-core machine. In that run the eight hd cells were extracted in 3 s, and the
tt and ss sessions ran side by side, beside the three characterisation
sessions, in 43.4 s and 52.2 s of wall time (42.8 s and 51.4 s of CPU
time). The word miss follows every ratio that
misses.

INV_1 against inv_1
~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   3.284    3.754  0.875       3.284    3.754  0.875
Capacitance A   0.1 ns, 4 fF   fF    2.213    2.423  0.914       2.166    2.371  0.914
Rise delay      0.1 ns, 4 fF   ps    83.27    73.75  1.129 miss  109.8    94.92  1.157 miss
Rise delay      0.1 ns, 16 fF  ps    198.7    163.4  1.216 miss  273.0    218.4  1.250 miss
Rise delay      0.5 ns, 4 fF   ps    182.9    168.8  1.083 miss  225.5    208.0  1.084 miss
Rise delay      0.5 ns, 16 fF  ps    309.7    275.0  1.126 miss  390.5    337.1  1.158 miss
Fall delay      0.1 ns, 4 fF   ps    47.30    43.45  1.089 miss  64.06    58.34  1.098 miss
Fall delay      0.1 ns, 16 fF  ps    95.79    82.99  1.154 miss  138.5    117.5  1.179 miss
Fall delay      0.5 ns, 4 fF   ps    89.15    79.40  1.123 miss  139.3    126.3  1.104 miss
Fall delay      0.5 ns, 16 fF  ps    178.1    158.7  1.122 miss  242.3    218.2  1.110 miss
Rise slew       0.1 ns, 4 fF   ps    116.6    95.33  1.223 miss  165.0    131.8  1.253 miss
Rise slew       0.1 ns, 16 fF  ps    387.4    305.0  1.270 miss  543.6    417.2  1.303 miss
Rise slew       0.5 ns, 4 fF   ps    184.8    168.6  1.096 miss  209.8    187.7  1.118 miss
Rise slew       0.5 ns, 16 fF  ps    400.0    326.8  1.224 miss  544.4    422.9  1.287 miss
Fall slew       0.1 ns, 4 fF   ps    52.87    47.39  1.116 miss  72.85    62.35  1.168 miss
Fall slew       0.1 ns, 16 fF  ps    151.5    123.0  1.231 miss  236.1    190.4  1.240 miss
Fall slew       0.5 ns, 4 fF   ps    130.4    121.4  1.074 miss  150.1    140.1  1.072 miss
Fall slew       0.5 ns, 16 fF  ps    223.6    203.0  1.102 miss  270.7    238.2  1.136 miss
Energy a cycle  0.1 ns, 4 fF   fJ    17.83    18.88  0.945       14.45    15.36  0.941
Energy a cycle  0.1 ns, 16 fF  fJ    57.15    58.39  0.979       45.48    46.40  0.980
Energy a cycle  0.5 ns, 4 fF   fJ    17.46    18.50  0.944       13.98    14.80  0.944
Energy a cycle  0.5 ns, 16 fF  fJ    56.61    57.66  0.982       45.06    45.91  0.981
Mean leakage                   pW    1.381    1.460  0.946       3.831    5.187  0.739
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

PTNAND2_1 against nand2_1
~~~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ===========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ===========
Area                           um2   8.758    3.754  2.333 miss  8.758    3.754  2.333 miss
Capacitance A   0.1 ns, 4 fF   fF    2.946    2.484  1.186       2.873    2.432  1.181
Capacitance B   0.1 ns, 4 fF   fF    6.659    2.435  2.735       6.427    2.381  2.699
Rise delay      0.1 ns, 4 fF   ps    200.9    86.45  2.324 miss  305.5    112.3  2.720 miss
Rise delay      0.1 ns, 16 fF  ps    324.6    176.0  1.844 miss  480.5    235.6  2.039 miss
Rise delay      0.5 ns, 4 fF   ps    303.9    188.7  1.611 miss  426.9    230.0  1.856 miss
Rise delay      0.5 ns, 16 fF  ps    427.8    287.7  1.487 miss  602.0    354.9  1.696 miss
Fall delay      0.1 ns, 4 fF   ps    322.9    60.95  5.298 miss  1020     92.47  11.027 miss
Fall delay      0.1 ns, 16 fF  ps    617.7    125.9  4.905 miss  1900     199.7  9.514 miss
Fall delay      0.5 ns, 4 fF   ps    474.9    106.4  4.463 miss  1155     164.2  7.031 miss
Fall delay      0.5 ns, 16 fF  ps    770.8    204.9  3.763 miss  2036     287.3  7.087 miss
Rise slew       0.1 ns, 4 fF   ps    139.7    114.3  1.222 miss  198.1    157.3  1.260 miss
Rise slew       0.1 ns, 16 fF  ps    413.3    324.7  1.273 miss  580.2    443.5  1.308 miss
Rise slew       0.5 ns, 4 fF   ps    149.2    177.1  0.842       198.2    196.4  1.009 miss
Rise slew       0.5 ns, 16 fF  ps    413.8    341.5  1.212 miss  580.3    446.0  1.301 miss
Fall slew       0.1 ns, 4 fF   ps    387.7    73.71  5.260 miss  1230     119.1  10.326 miss
Fall slew       0.1 ns, 16 fF  ps    823.8    213.9  3.852 miss  2353     356.7  6.597 miss
Fall slew       0.5 ns, 4 fF   ps    406.5    151.2  2.688 miss  1225     186.6  6.565 miss
Fall slew       0.5 ns, 16 fF  ps    824.7    267.4  3.085 miss  2347     374.7  6.263 miss
Energy a cycle  0.1 ns, 4 fF   fJ    50.77    23.07  2.200 miss  41.37    18.63  2.220 miss
Energy a cycle  0.1 ns, 16 fF  fJ    95.87    62.39  1.537 miss  76.10    49.46  1.539 miss
Energy a cycle  0.5 ns, 4 fF   fJ    51.63    22.56  2.289 miss  41.15    18.12  2.271 miss
Energy a cycle  0.5 ns, 16 fF  fJ    96.54    61.75  1.563 miss  75.88    49.17  1.543 miss
Mean leakage                   pW    5.924    1.454  4.075 miss  10.78    5.005  2.155 miss
==============  =============  ====  =======  =====  ==========  =======  =====  ===========

TGMUX2_1 against mux2_1
~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   12.04    11.26  1.069 miss  12.04    11.26  1.069 miss
Capacitance A0  0.1 ns, 4 fF   fF    2.065    1.801  1.147       2.019    1.756  1.150
Capacitance A1  0.1 ns, 4 fF   fF    2.162    2.191  0.987       2.115    2.145  0.986
Capacitance S   0.1 ns, 4 fF   fF    3.356    4.121  0.814       3.265    4.025  0.811
Rise delay      0.1 ns, 4 fF   ps    219.5    224.8  0.976       349.9    367.3  0.953
Rise delay      0.1 ns, 16 fF  ps    335.7    317.3  1.058 miss  514.8    496.2  1.037 miss
Rise delay      0.5 ns, 4 fF   ps    331.7    332.4  0.998       472.0    490.1  0.963
Rise delay      0.5 ns, 16 fF  ps    448.0    424.2  1.056 miss  636.8    618.9  1.029 miss
Fall delay      0.1 ns, 4 fF   ps    191.9    333.0  0.576       308.8    568.6  0.543
Fall delay      0.1 ns, 16 fF  ps    259.0    402.5  0.643       411.4    677.3  0.607
Fall delay      0.5 ns, 4 fF   ps    296.7    416.9  0.712       422.5    660.4  0.640
Fall delay      0.5 ns, 16 fF  ps    365.4    486.6  0.751       525.5    769.3  0.683
Rise slew       0.1 ns, 4 fF   ps    124.7    110.4  1.129 miss  180.9    164.2  1.102 miss
Rise slew       0.1 ns, 16 fF  ps    390.9    311.2  1.256 miss  550.5    432.5  1.273 miss
Rise slew       0.5 ns, 4 fF   ps    127.1    116.5  1.091 miss  180.9    165.6  1.093 miss
Rise slew       0.5 ns, 16 fF  ps    392.1    314.2  1.248 miss  550.4    434.4  1.267 miss
Fall slew       0.1 ns, 4 fF   ps    94.37    113.9  0.828       142.1    183.3  0.775
Fall slew       0.1 ns, 16 fF  ps    194.0    211.8  0.916       298.4    333.8  0.894
Fall slew       0.5 ns, 4 fF   ps    97.07    114.5  0.848       142.7    183.1  0.779
Fall slew       0.5 ns, 16 fF  ps    195.2    212.7  0.918       298.7    335.8  0.889
Energy a cycle  0.1 ns, 4 fF   fJ    45.19    44.20  1.022 miss  35.87    37.13  0.966
Energy a cycle  0.1 ns, 16 fF  fJ    84.30    85.67  0.984       66.94    68.47  0.978
Energy a cycle  0.5 ns, 4 fF   fJ    45.54    45.44  1.002 miss  35.88    36.18  0.992
Energy a cycle  0.5 ns, 16 fF  fJ    84.88    85.02  0.998       66.94    67.50  0.992
Mean leakage                   pW    10.29    6.641  1.550 miss  19.42    11.60  1.675 miss
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

TGSUM3_1 against xor3_1
~~~~~~~~~~~~~~~~~~~~~~~

==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure          Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
==============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                           um2   24.09    23.77  1.013 miss  24.09    23.77  1.013 miss
Capacitance A   0.1 ns, 4 fF   fF    3.361    2.575  1.305       3.269    2.525  1.295
Capacitance B   0.1 ns, 4 fF   fF    2.077    6.011  0.346       2.030    5.839  0.348
Capacitance C   0.1 ns, 4 fF   fF    2.176    4.235  0.514       2.130    4.136  0.515
Rise delay      0.1 ns, 4 fF   ps    445.0    368.2  1.209 miss  734.9    593.7  1.238 miss
Rise delay      0.1 ns, 16 fF  ps    561.6    470.5  1.194 miss  900.4    735.1  1.225 miss
Rise delay      0.5 ns, 4 fF   ps    551.9    483.0  1.143 miss  837.7    711.4  1.178 miss
Rise delay      0.5 ns, 16 fF  ps    668.4    580.9  1.151 miss  1003     852.9  1.176 miss
Fall delay      0.1 ns, 4 fF   ps    412.4    400.7  1.029 miss  673.2    667.1  1.009 miss
Fall delay      0.1 ns, 16 fF  ps    480.1    477.5  1.005 miss  774.9    779.1  0.995
Fall delay      0.5 ns, 4 fF   ps    518.4    474.8  1.092 miss  783.3    763.7  1.026 miss
Fall delay      0.5 ns, 16 fF  ps    586.1    551.6  1.062 miss  886.9    875.6  1.013 miss
Rise slew       0.1 ns, 4 fF   ps    126.2    125.1  1.009 miss  183.2    187.4  0.978
Rise slew       0.1 ns, 16 fF  ps    391.5    322.9  1.212 miss  551.3    455.2  1.211 miss
Rise slew       0.5 ns, 4 fF   ps    129.1    125.1  1.032 miss  183.7    187.5  0.980
Rise slew       0.5 ns, 16 fF  ps    391.9    324.3  1.209 miss  551.4    455.2  1.211 miss
Fall slew       0.1 ns, 4 fF   ps    104.8    136.8  0.766       148.3    180.6  0.821
Fall slew       0.1 ns, 16 fF  ps    200.1    217.7  0.919       302.8    321.8  0.941
Fall slew       0.5 ns, 4 fF   ps    106.0    137.8  0.769       148.6    180.5  0.823
Fall slew       0.5 ns, 16 fF  ps    200.6    217.9  0.921       303.0    321.9  0.941
Energy a cycle  0.1 ns, 4 fF   fJ    101.8    104.1  0.978       81.52    91.69  0.889
Energy a cycle  0.1 ns, 16 fF  fJ    141.2    151.1  0.934       112.6    122.9  0.916
Energy a cycle  0.5 ns, 4 fF   fJ    100.8    110.8  0.910       80.56    90.16  0.893
Energy a cycle  0.5 ns, 16 fF  fJ    140.1    150.2  0.932       111.5    121.8  0.915
Mean leakage                   pW    20.64    15.59  1.324 miss  39.11    56.08  0.697
==============  =============  ====  =======  =====  ==========  =======  =====  ==========

DCVSLSUM_1 against xor3_1
~~~~~~~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   26.28    23.77  1.105 miss  26.28    23.77  1.105 miss
Capacitance A    0.1 ns, 4 fF   fF    1.213    2.575  0.471       1.177    2.525  0.466
Capacitance A_N  0.1 ns, 4 fF   fF    1.249    2.575  0.485       1.212    2.525  0.480
Capacitance B    0.1 ns, 4 fF   fF    2.392    6.011  0.398       2.284    5.839  0.391
Capacitance B_N  0.1 ns, 4 fF   fF    2.188    6.011  0.364       2.102    5.839  0.360
Capacitance C    0.1 ns, 4 fF   fF    2.000    4.235  0.472       1.988    4.136  0.481
Capacitance C_N  0.1 ns, 4 fF   fF    2.232    4.235  0.527       2.233    4.136  0.540
Rise delay       0.1 ns, 4 fF   ps    329.5    368.2  0.895       606.4    593.7  1.021 miss
Rise delay       0.1 ns, 16 fF  ps    503.2    470.5  1.069 miss  891.4    735.1  1.213 miss
Rise delay       0.5 ns, 4 fF   ps    401.2    483.0  0.831       685.2    711.4  0.963
Rise delay       0.5 ns, 16 fF  ps    572.3    580.9  0.985       966.2    852.9  1.133 miss
Fall delay       0.1 ns, 4 fF   ps    608.0    400.7  1.517 miss  1111     667.1  1.665 miss
Fall delay       0.1 ns, 16 fF  ps    673.9    477.5  1.411 miss  1209     779.1  1.552 miss
Fall delay       0.5 ns, 4 fF   ps    675.4    474.8  1.422 miss  1182     763.7  1.548 miss
Fall delay       0.5 ns, 16 fF  ps    741.5    551.6  1.344 miss  1281     875.6  1.463 miss
Rise slew        0.1 ns, 4 fF   ps    244.4    125.1  1.954 miss  429.9    187.4  2.294 miss
Rise slew        0.1 ns, 16 fF  ps    483.2    322.9  1.496 miss  748.5    455.2  1.644 miss
Rise slew        0.5 ns, 4 fF   ps    240.3    125.1  1.921 miss  421.8    187.5  2.250 miss
Rise slew        0.5 ns, 16 fF  ps    479.7    324.3  1.479 miss  742.0    455.2  1.630 miss
Fall slew        0.1 ns, 4 fF   ps    100.8    136.8  0.737       152.1    180.6  0.842
Fall slew        0.1 ns, 16 fF  ps    197.3    217.7  0.906       306.2    321.8  0.951
Fall slew        0.5 ns, 4 fF   ps    100.9    137.8  0.732       152.0    180.5  0.842
Fall slew        0.5 ns, 16 fF  ps    197.3    217.9  0.906       306.2    321.9  0.951
Energy a cycle   0.1 ns, 4 fF   fJ    160.2    104.1  1.539 miss  138.1    91.69  1.506 miss
Energy a cycle   0.1 ns, 16 fF  fJ    239.2    151.1  1.583 miss  200.8    122.9  1.634 miss
Energy a cycle   0.5 ns, 4 fF   fJ    161.0    110.8  1.454 miss  133.3    90.16  1.479 miss
Energy a cycle   0.5 ns, 16 fF  fJ    239.8    150.2  1.596 miss  197.2    121.8  1.620 miss
Mean leakage                    pW    7.347    15.59  0.471       32.28    56.08  0.576
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

The tables of INV_2, BUF_2 and CONB come from the same command on the
build of this tree after those cells were drawn, in which the tt and ss
sessions took 59.7 s and 71.9 s of wall time. conb_1 ties its outputs
through two poly resistors and has no transistor, so only the areas of
that pair are set side by side.

INV_2 against inv_2
~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   4.379    3.754  1.167 miss  4.379    3.754  1.167 miss
Capacitance A    0.1 ns, 4 fF   fF    4.061    4.701  0.864       3.968    4.599  0.863
Rise delay       0.1 ns, 4 fF   ps    60.16    55.43  1.085 miss  76.56    68.97  1.110 miss
Rise delay       0.1 ns, 16 fF  ps    118.4    100.7  1.176 miss  159.0    131.6  1.208 miss
Rise delay       0.5 ns, 4 fF   ps    142.5    133.2  1.070 miss  179.0    167.2  1.071 miss
Rise delay       0.5 ns, 16 fF  ps    228.3    207.6  1.100 miss  276.7    250.7  1.104 miss
Fall delay       0.1 ns, 4 fF   ps    34.97    32.36  1.080 miss  48.64    45.25  1.075 miss
Fall delay       0.1 ns, 16 fF  ps    62.13    55.70  1.115 miss  86.40    75.84  1.139 miss
Fall delay       0.5 ns, 4 fF   ps    59.31    52.41  1.132 miss  103.8    94.10  1.103 miss
Fall delay       0.5 ns, 16 fF  ps    122.6    108.7  1.127 miss  178.0    160.2  1.111 miss
Rise slew        0.1 ns, 4 fF   ps    65.86    56.69  1.162 miss  89.95    73.27  1.228 miss
Rise slew        0.1 ns, 16 fF  ps    199.1    157.9  1.261 miss  278.9    216.3  1.290 miss
Rise slew        0.5 ns, 4 fF   ps    141.0    130.4  1.081 miss  159.9    146.1  1.095 miss
Rise slew        0.5 ns, 16 fF  ps    241.8    212.7  1.137 miss  298.3    246.5  1.210 miss
Fall slew        0.1 ns, 4 fF   ps    37.78    34.96  1.080 miss  44.48    40.40  1.101 miss
Fall slew        0.1 ns, 16 fF  ps    80.31    67.65  1.187 miss  121.2    98.68  1.228 miss
Fall slew        0.5 ns, 4 fF   ps    100.9    94.93  1.063 miss  116.0    109.4  1.061 miss
Fall slew        0.5 ns, 16 fF  ps    164.6    151.1  1.090 miss  190.0    174.3  1.090 miss
Energy a cycle   0.1 ns, 4 fF   fJ    19.78    21.37  0.926       16.17    17.53  0.922
Energy a cycle   0.1 ns, 16 fF  fJ    59.72    61.48  0.971       47.70    49.25  0.968
Energy a cycle   0.5 ns, 4 fF   fJ    19.54    21.22  0.921       15.44    16.73  0.923
Energy a cycle   0.5 ns, 16 fF  fJ    58.67    60.33  0.973       46.65    47.97  0.972
Mean leakage                    pW    2.760    2.917  0.946       4.533    6.819  0.665
===============  =============  ====  =======  =====  ==========  =======  =====  ==========

BUF_2 against buf_2
~~~~~~~~~~~~~~~~~~~

===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Figure           Point          Unit  tt ours  tt hd  tt ratio    ss ours  ss hd  ss ratio
===============  =============  ====  =======  =====  ==========  =======  =====  ==========
Area                            um2   6.569    5.005  1.312 miss  6.569    5.005  1.312 miss
Capacitance A    0.1 ns, 4 fF   fF    2.455    1.921  1.278       2.409    1.877  1.283
Rise delay       0.1 ns, 4 fF   ps    94.19    101.7  0.926       135.4    153.7  0.881
Rise delay       0.1 ns, 16 fF  ps    153.2    148.5  1.032 miss  218.7    219.5  0.996
Rise delay       0.5 ns, 4 fF   ps    148.5    166.9  0.890       220.9    252.8  0.874
Rise delay       0.5 ns, 16 fF  ps    207.7    214.4  0.969       304.6    318.5  0.956
Fall delay       0.1 ns, 4 fF   ps    119.6    138.1  0.866       169.4    199.5  0.849
Fall delay       0.1 ns, 16 fF  ps    151.6    168.6  0.899       217.0    244.8  0.887
Fall delay       0.5 ns, 4 fF   ps    222.9    246.1  0.906       285.7    315.5  0.906
Fall delay       0.5 ns, 16 fF  ps    256.8    277.4  0.926       333.5    360.6  0.925
Rise slew        0.1 ns, 4 fF   ps    68.97    60.37  1.143 miss  99.58    88.18  1.129 miss
Rise slew        0.1 ns, 16 fF  ps    203.3    162.0  1.255 miss  286.2    225.5  1.269 miss
Rise slew        0.5 ns, 4 fF   ps    75.19    68.51  1.098 miss  104.4    92.38  1.130 miss
Rise slew        0.5 ns, 16 fF  ps    205.4    165.2  1.244 miss  287.6    226.4  1.270 miss
Fall slew        0.1 ns, 4 fF   ps    46.19    50.47  0.915       68.20    74.10  0.920
Fall slew        0.1 ns, 16 fF  ps    96.10    91.84  1.046 miss  145.9    137.8  1.058 miss
Fall slew        0.5 ns, 4 fF   ps    54.23    55.83  0.971       69.86    74.68  0.935
Fall slew        0.5 ns, 16 fF  ps    101.1    94.67  1.068 miss  146.6    138.2  1.061 miss
Energy a cycle   0.1 ns, 4 fF   fJ    38.64    41.53  0.930       31.19    33.26  0.938
Energy a cycle   0.1 ns, 16 fF  fJ    78.66    81.82  0.961       62.79    65.18  0.963
Energy a cycle   0.5 ns, 4 fF   fJ    37.51    40.53  0.926       30.05    32.37  0.928
Energy a cycle   0.5 ns, 16 fF  fJ    77.26    80.37  0.961       61.51    63.99  0.961
Mean leakage                    pW    4.140    4.239  0.977       8.778    9.275  0.946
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
Capacitance A    0.1 ns, 4 fF   fF    3.061    1.711  1.789       2.989    1.658  1.802
Capacitance B    0.1 ns, 4 fF   fF    2.771    1.648  1.681       2.699    1.593  1.695
Capacitance C    0.1 ns, 4 fF   fF    10.38    1.718  6.042       10.89    1.663  6.551
Rise delay       0.1 ns, 4 fF   ps    517.6    171.1  3.025 miss  1409     291.2  4.838 miss
Rise delay       0.1 ns, 16 fF  ps    636.0    265.1  2.399 miss  1584     425.3  3.724 miss
Rise delay       0.5 ns, 4 fF   ps    624.0    226.2  2.758 miss  1522     363.1  4.193 miss
Rise delay       0.5 ns, 16 fF  ps    742.3    321.1  2.312 miss  1698     496.9  3.416 miss
Fall delay       0.1 ns, 4 fF   ps    315.0    193.0  1.632 miss  494.6    302.2  1.637 miss
Fall delay       0.1 ns, 16 fF  ps    367.8    245.0  1.501 miss  575.1    382.0  1.505 miss
Fall delay       0.5 ns, 4 fF   ps    422.4    304.6  1.386 miss  611.2    422.4  1.447 miss
Fall delay       0.5 ns, 16 fF  ps    475.2    356.7  1.332 miss  691.6    502.0  1.378 miss
Rise slew        0.1 ns, 4 fF   ps    163.1    114.1  1.429 miss  301.5    170.2  1.771 miss
Rise slew        0.1 ns, 16 fF  ps    397.9    314.2  1.267 miss  569.2    439.3  1.296 miss
Rise slew        0.5 ns, 4 fF   ps    163.8    119.3  1.373 miss  301.5    170.9  1.764 miss
Rise slew        0.5 ns, 16 fF  ps    397.9    316.9  1.256 miss  569.2    439.7  1.294 miss
Fall slew        0.1 ns, 4 fF   ps    63.44    72.75  0.872       96.90    112.6  0.861
Fall slew        0.1 ns, 16 fF  ps    162.2    151.7  1.069 miss  250.6    235.6  1.064 miss
Fall slew        0.5 ns, 4 fF   ps    63.51    73.16  0.868       96.96    112.7  0.860
Fall slew        0.5 ns, 16 fF  ps    162.1    152.0  1.067 miss  250.6    235.7  1.063 miss
Energy a cycle   0.1 ns, 4 fF   fJ    82.19    36.57  2.247 miss  67.26    28.75  2.339 miss
Energy a cycle   0.1 ns, 16 fF  fJ    121.3    76.28  1.589 miss  98.09    60.62  1.618 miss
Energy a cycle   0.5 ns, 4 fF   fJ    82.11    35.91  2.286 miss  67.23    28.76  2.338 miss
Energy a cycle   0.5 ns, 16 fF  fJ    121.2    75.46  1.606 miss  98.01    60.05  1.632 miss
Mean leakage                    pW    8.809    3.944  2.233 miss  21.58    6.776  3.185 miss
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
     - 10
     - 8
     - area, leakage, every rise slew, the rise delay at 16 fF, and the
       energy at 4 fF at tt
   * - TGSUM3_1 against xor3_1
     - 14
     - 10
     - area, every rise delay, seven of the eight fall delays, six of the
       eight rise slews, and the leakage at tt
   * - DCVSLSUM_1 against xor3_1
     - 14
     - 16
     - area, every fall delay, rise slew and energy, and four of the eight
       rise delays
   * - INV_2 against inv_2
     - 17
     - 17
     - area, every delay and slew
   * - BUF_2 against buf_2
     - 8
     - 7
     - area, every rise slew, the fall slews at 16 fF, and the rise delay at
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
PTNAND2_1's output falls through the pass nfet and the restorer, as
``doc/characterisation.rst`` explains, which makes it the furthest from
its hd cell. TGMUX2_1's output falls faster than mux2_1's at every point.
DCVSLSUM_1's largest misses against xor3_1 are its rise slew, its fall
delay and its cycle energy, which includes the load on S_N. PTAND3_1's
output rises only when abc, climbing through two pass stages, crosses the
switching level of its inner inverter, which makes its rise delay three
times and3_1's at tt and nearly five times at ss (``doc/studies/ptand3.rst``).
Since held inputs pay their part, PTNAND2_1's cycle energy at 0.1 ns and
4 fF rose from 40.95 fJ to 50.77 fJ at tt (B's source), PTAND3_1's from
59.65 fJ to 82.19 fJ (C's source) and DCVSLSUM_1's from 159.2 fJ to 160.2
fJ, and hd's cells moved by 0.4 fJ at most.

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
     - 38.45
     - 1.788
     - 3.740
   * - DCVSLSUM_1
     - 130.4
     - 131.6
     - 1.529
     - 1.473
   * - PTAND3_1
     - 46.73
     - 69.25
     - 1.648
     - 2.932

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

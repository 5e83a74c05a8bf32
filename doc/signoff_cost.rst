Sign-off cost of fcamp
======================

The spec check of ``signoff run signoff/fcamp.toml`` makes 330 ngspice runs on the layout extracted with wire resistance: 115 of the ac bench, 95 of slew, 50 of swing, 35 of supply, 30 of offset and 5 of wake. Each run has its own folder and one thread, and signoff spreads the runs over the cores. The time of a run is taken from the first file written in its folder to the last. ``bin/runtimes`` tables the runs of each bench this way, and CI prints its table after every sign-off. No row, corner, supply, sample count or limit of ``signoff/fcamp.toml`` or of the locked limits was changed for the work below, and the extraction stays ``rc``.

Where the time goes
-------------------

Every run loads the extracted netlist (318 devices, about 11,500 resistors and 980 capacitors), which takes about 2 s. Every analysis solves its own operating point from the initial guess, because ngspice keeps no solution from one analysis to the next. On this netlist the direct Newton run from the initial guess never converges. It stops after 100 iterations (and after 300 or 1000 when ``itl1`` allows them), and dynamic gmin stepping then takes about 180 iterations more. An operating point therefore costs about 280 Newton iterations, or 180 with ``.option noopiter``, which skips the direct run. Nearly all the time of an iteration goes into the factorisation of the matrix.

The table gives the tt run of each bench, before the change (commit 59f6744) and after it (commit 1489746), each run alone with ngspice and ``rusage``. Iterations and points do not depend on what else the machine runs. Times do, by up to a factor of two: the same slew deck took 20.5 s and 10.7 s in two runs one after the other, the first while another ngspice ran. The run times that count are therefore those of whole spec checks under the same conditions, in section Run times before and after.

========  ==============  ==================  ====================  ===========================
bench     operating       Newton iterations   points                run alone (s)
          points          before, after       before, after         before, after
========  ==============  ==================  ====================  ===========================
ac        1, 1            292, 195            901, 91 frequencies   29.1, 6.3
slew      1, 1            2060, 830           779, 204 times        24.5, 19.2
swing     30, 13          5581, 2510                                85.2, 44.0
supply    2, 2            327, 313                                  5.9, 5.2
wake      3, 2            10489, 3797         4485, 1059 times      116.5, 85.9
offset    1, 1            282, 182                                  4.9, 4.5
========  ==============  ==================  ====================  ===========================

Before the change the swing bench spent its time on operating points, 30 of them at tt. The ac bench spent it on 901 frequency points, the slew bench on 779 time points at 10 ns steps over 7 us, and the wake bench on two transients of 21 us at 10 ns steps. Loading and the first operating point (about 5 s together when eight runs share the machine) are the floor of every run, and they are most of a supply or offset run.

Changes
-------

=========  ===================================================================================================================
bench      change
=========  ===================================================================================================================
ac         10 points a decade in place of 100. GB and the phase are read from quadratics through the three points around the 0 dB crossing in log frequency, the crossing by inverse interpolation, since the gain falls monotonically there. ``.option noopiter``.
slew       Edges at 0.2 us and 1.2 us and the end at 2.2 us, in place of 1 us, 4 us and 7 us, so each plateau is 1 us. Steps of at most 20 ns in place of 10 ns. ``.option noopiter``.
swing      Supply and common mode read from their sources, so no operating point is spent on them. The point at vdd/2 is shared by both sides. Each level is aimed 0.5 mV past itself by the input voltage of the point before. The 20 mV walk from the outer level to the 40 dB end is replaced by one point at the end of the sweep and a search inside the bracket.
wake       The run ends at 7 us in place of 21 us, with steps of at most 20 ns in place of 10 ns. Supply and common mode read from their sources.
supply     ``.option noopiter``.
offset     ``.option noopiter``.
=========  ===================================================================================================================

The wake bench's first operating point is the power-down state, which converges directly in 77 iterations, so it keeps the direct run.

ac
~~

At 10 points a decade a straight line in log frequency puts GB 0.15% off on the two-pole model of tests/ac.test, and the quadratic puts it 0.008% off (9.1025 MHz against 9.1018 MHz). A crossing between the last two points of the sweep has no third point below it, so the third is taken from above. tests/ac.test holds a crossing at 900 MHz, read within 0.1%, and one at 1.1 GHz, past the sweep, which gives no figure.

slew
~~~~

On the extracted netlist at tt, ss_hot, fs_cold and ff_cold the output is within 0.1 mV of its final value 0.5 us after each edge, so a plateau of 1 us leaves the drift check (2 mV over the last 0.2 us of a plateau) a margin of 0.5 us. Steps of at most 50 ns were tried. On a model whose rise ends 60 ns before the plateau is read, trapezoidal integration of its 10 ns settling then rings by 5.5 mV, and the check fails a run that has settled. At 20 ns it does not. tests/slew.test holds a rise of 2.7 V/us, which ends just before the plateau is read, and one of 2.3 V/us, which does not and gives no figure.

swing
~~~~~

The output sits short of its target by the amplifier's input voltage. A level whose point fell short of it was read between that point and the next, 500 mV further out. Each level is now aimed 0.5 mV past itself by the input voltage of the point before, so it is read between two points a fraction of a millivolt apart. Where its point still falls short it is aimed again, twice at most and never past the end of the sweep. A clamped output therefore still gives no figure for a level it never reaches.

The end of the range is searched between the last point at or above 40 dB and the first point below it. Each search point is aimed at the root of the parabola through the bracket's ends and the last point to leave the bracket, or by false position where the parabola has no root inside. False position on a concave curve keeps one end, so an end kept twice has its weight halved (the Illinois method). The search stops when the bracket is 50 mV wide or the last point lies within 5 mV of the root, and the end of the range is read on the parabola. On the shapes of tests/swing.test the ends come within 0.3 mV of the exact figures, which the tests hold to 2 mV. The operating points at tt fell from 30 to 13: the middle, three levels a side, and on each side the end of the sweep and two search points. tests/swing.test holds every earlier case and one where 40 dB is crossed between two levels on each side.

wake
~~~~

The output is within 0.5 mV of its final value from 2 us on at tt, ss_hot and fs_cold, from either start, and stays there to 21 us. A run of 7 us reads any wake-up time up to 6 us. A run that has not settled by its end gives no figure and fails its row, as before. At steps of 50 ns the model of tests/wake.test was read up to 25 ns off, against 10 ns at 20 ns steps. tests/wake.test holds an output that enters the band 0.2 us before the end of the run and one that enters it 0.1 us after.

The supply and the common mode come from ``@vdd[dc]`` and ``@vinp[dc]``, the values of the bench's own sources.

Tried and not kept
------------------

- Nodesets. With ``.nodeset`` on the output and on the rail-side nodes of fcamp (the folding nodes and bias branches near vdd, the mirror sources near vss), the ac bench's operating point converged directly in 18 to 51 iterations at the five corners. The swing bench's points cannot have the output among them, since one deck holds every level, and without it they still needed gmin stepping at 19 of 30 points at tt and 28 of 34 at fs_cold, after the failed direct run. Nodesets that added the bias voltages failed at fs_cold as well. Nodesets also name fcamp's inner nets, which fcamp_ls moves into a subcell.
- A DC sweep of the swing servo, which continues from one output level to the next. It took about 34 iterations a point, and a gain from differences of the sweep needs tolerances of 1e-7 to agree with the ac reading at 40 dB and cannot reach the 100 dB of mid-range.
- An operating point by transient (``optran``). It left the output at 4.97 V with the input at 2.5 V, because the servo's 1 GH and 1 GF do not settle in its run.
- Looser solver settings for the slew bench. A reltol of 1e-3 cut its transient from 656 to 406 iterations, a chgtol of 1e-13 to 445 and a trtol of 14 to 559, and the slews moved by up to 0.07%. None was kept, since each loosens the solution that every figure rests on.
- gminfactor of 3, 30 and 100, five fixed gmin steps, and source stepping alone. Each took more iterations than the default dynamic gmin stepping.

The swing runs at 5.0 V
-----------------------

signoff makes one run of a bench for each corner and each combination of a row's ``at`` settings. The row cross_gain_out holds its limit at vdd of 4.5 V, 5.0 V and 5.5 V, so at each corner its 5.0 V run repeats the corner's own swing run, which the swing rows read (``swing/tt`` and ``swing/tt_vdd_5.0`` under ``build/signoff/fcamp/spec``). signoff does not merge the two. Sharing them would take cross_gain_out split into a row at the corner's own supply and one at 4.5 V and 5.5 V, which changes the rows, so the five runs stay. After the change they cost about 270 s of the spec check.

Figures before and after
------------------------

``signoff sim signoff/fcamp.toml ac slew swing supply wake offset -j 8`` ran every row, corner, supply and sample of the spec check on commit 59f6744 (before) and on commit 1489746 (after), and ``study/compare.tcl`` holds the two ``spec/values.csv`` against each other. Its bars are 2 mV for output levels, 0.2 dB for gains (2.3% in V/V), 0.5% for GB, slews, currents and the offset sigma, 0.3 degrees for phase margin and 2% for wake-up. Nothing moved past its bar. The largest differences are 0.45 mV in the swing ends, 0.023 dB in the gains at the levels, 0.0065% in GB, 0.0066 degrees in phase margin, 0.087% in a falling slew (ss_hot, sample 28) and 0.036% in wake-up. Each run extracts the layout afresh, and two extractions of the same layout cut the wires differently. Two before runs on their own extractions differed by up to 0.021% in a slew and 0.001% in GB.

.. include:: cost/fcamp_figures.rst

Run times before and after
--------------------------

The same two runs, on eight cores with nothing else on the machine, tabled by ``bin/runtimes``:

========  ====  ==================  ==================  ===================
bench     runs  median run (s)      largest run (s)     sum (s)
                before, after       before, after       before, after
========  ====  ==================  ==================  ===================
swing     50    115, 53             197, 89             6,054, 2,734
slew      95    44, 19              64, 31              4,012, 1,741
ac        115   28, 8               39, 15              3,194, 1,001
wake      5     187, 71             238, 81             887, 316
supply    35    8, 9                17, 15              301, 310
offset    30    7, 5                11, 10              211, 162
all       330                                           14,659, 6,264
========  ====  ==================  ==================  ===================

The spec check's runs fell to 43% of their time before on the same machine. That is not the third that was aimed for. Loading and one operating point cost about 5 s a run when eight runs share the machine, about 1,650 s over the 330 runs, and the swing bench's twelve further operating points a run cost about 2,400 s more. Both are set by the runs and levels that the rows ask for. The same spec check on commit 59f6744 took 14,659 s here, against about 10,700 s in the run that the review measured and 8,740 s in the CI run of commit a826b55, so only runs made under the same conditions compare. Against the review's 10,700 s the runs of the CI run below are 55%.

``.ci/run`` on a clean clone of commit 1489746 with an empty HOME, on the same eight cores, ended in SIGNOFF PASS with spec 30 of 30 and faults 10 of 10, and 435 tests passed. The spec check's runs came to 5,891 s (swing 2,598 s, slew 1,611 s, ac 948 s, wake 306 s, supply 293 s, offset 135 s), and the check itself to 779 s. CI took 999 s: 30 s of build, 107 s of tests and about 860 s of ``signoff run``. The CI run of commit a826b55 took 1316 s, with 1128 s of spec check.

CI time for four designs
------------------------

fcamp's sign-off now takes about 860 s of CI on eight cores. fcamp5p's locked rows are fcamp's, and with own rows like fcamp's its sign-off should take about as long, 860 s. fcamp_ls has no mismatch and no swing row, 20 runs of ac, slew, supply and wake, in which the wake runs of about 60 s to 80 s are the longest, so its spec check should take about 100 s, and with extraction, DRC, LVS and its two faults about 250 s. lshv's cell is small and its benches are not written, so 200 s is assumed. With about 140 s of build and tests, the four designs come to about 2,300 s, or 38 minutes of the 60. These are estimates from fcamp's runs, not runs of the other designs.

The mend of the crossing study (doc/fcamp_sizing.rst, section Targets at the 4.5 V crossings) gave fcamp 16 tail units and wider devices, so its extracted netlist grew from 11,522 to 12,962 wire resistors and has more fingers. ``.ci/run`` on a clean clone of commit 24eb4d9 with an empty HOME, on the same eight cores with nothing else running, ended in SIGNOFF PASS with spec 30 of 30 and faults 11 of 11. CI took 1217 s: about 30 s of build, 102 s of tests and 1,085 s of ``signoff run`` (spec 994 s, faults 90 s). The spec check's runs came to 7,563 s (swing 3,514 s, slew 1,828 s, ac 1,131 s, supply 445 s, wake 426 s, offset 219 s), 28% more than on commit 1489746. With fcamp5p taken to cost as much as fcamp, the four designs come to about 2,850 s, or 48 minutes of the 60.

On a machine with two cores the runs share less memory bandwidth and each is faster, but a quarter as many run at once. Taking the run times of the tt runs alone in section Where the time goes for every run, fcamp's spec check would take about 2,300 s on two cores, which with the rest of its sign-off and the tests fits 60 minutes. Four designs would not fit 60 minutes on two cores.

CI time with lshv
-----------------

lshv's sign-off makes 84 ngspice runs: 66 of shift (6 corners and 60 mismatch samples), 6 each of seq, nolv and static. In ``.ci/run`` on commit d22eea0 they add up to 449 s on six cores and 468 s on two, far less than fcamp's. Each seq run takes about 21 s, of which about 10 s are the 1 us vdd ramp read at 0.2 ns steps. Its eight faults rebuild the layout or run a test file and take longer than its spec check.

``.ci/run`` on clean clones with an empty HOME gave these times with both designs:

=========  =====================================  ========  ========  ==============================
commit     machine                                CI time   real      sign-off (spec, faults)
=========  =====================================  ========  ========  ==============================
2c9f565    eight cores, nothing else running      1187 s    19.8 min  fcamp 492 s, 60 s; lshv 48 s, 330 s
c0c486d    two cores (``taskset -c 0,1``)         2635 s    43.9 min  fcamp 1703 s, 102 s; lshv 159 s, 235 s
002099d    eight cores, nothing else running      865 s     14.4 min  fcamp 484 s, 64 s; lshv 52 s, 147 s
=========  =====================================  ========  ========  ==============================

On two cores the build took about 12 minutes (fcsize's extraction at six corners, two layouts and the benches), the tests about 6, fcamp's sign-off about 31 and lshv's about 7. After commit c0c486d lshv's bench tests were moved to stand-ins for the kit's devices and take seconds rather than about 3.5 minutes, and one fault runs a smaller test file. On eight cores the tests then took under two minutes of the 14.4. The two-core run leaves about 16 minutes of the 60 for fcamp5p and fcamp_ls, less than either is estimated to need, so they do not fit on two cores without a cheaper sign-off.

CI time with fcamp_ls
---------------------

fcamp_ls's sign-off makes 25 ngspice runs, five corners each of ac, slew, supply, wake and seq, with no mismatch and no swing row. On two cores they add up to about 500 s, in which the seq runs (45 us of transient) and the wake runs are the longest. Its two schematic faults rebuild fcamp's layout or lshv's and the block's, and run one row at five corners.

``.ci/run`` on clean clones with an empty HOME gave these times with the three designs. The two runs shared the machine, each pinned to two cores of its own, for all but the last minute or so, so each is a run on two cores with a neighbour on the memory bus.

=========  ======================================  ========  ========  ===============================================================
commit     machine                                 CI time   real      sign-off (spec, faults)
=========  ======================================  ========  ========  ===============================================================
7f930c2    two cores (``taskset -c 0,1``)          2311 s    38.5 min  fcamp and lshv only
de2122b    two cores (``taskset -c 0,1``)          2831 s    47.2 min  fcamp 1698 s, 108 s; lshv 175 s, 225 s; fcamp_ls 282 s, 179 s
29906e1    two cores (``taskset -c 2,3``)          2855 s    47.6 min  fcamp 1667 s, 114 s; lshv 181 s, 252 s; fcamp_ls 308 s, 154 s
40ccdc0    eight cores, nothing else running       1008 s    16.8 min  fcamp 434 s, 64 s; lshv 46 s, 135 s; fcamp_ls 94 s, 119 s
d22eea0    two cores (``taskset -c 0,1``)          3073 s    51.2 min  fcamp 1832 s, 98 s; lshv 236 s, 301 s; fcamp_ls 283 s, 160 s
d22eea0    six cores (``taskset -c 2-7``)          1438 s    24.0 min  fcamp 753 s, 69 s; lshv 78 s, 157 s; fcamp_ls 104 s, 160 s
=========  ======================================  ========  ========  ===============================================================

Every run of the three designs before d22eea0 ended in SIGNOFF PASS for all three (29906e1 and 40ccdc0 also check fcamp_ls's model and have its four faults). On d22eea0 fcamp and fcamp_ls pass and lshv is SIGNOFF OPEN, because the seq bench reads its 1 us vdd ramp at 0.2 ns steps and vdd_ramp_no_lv misses at sf_cold. The two runs of d22eea0 shared the machine for the first 24 minutes of the two-core run. It took 218 s more than the two-core run of 29906e1, 104 s of it in lshv's sign-off, and leaves about 9 minutes of the 60. 40ccdc0 differs from 29906e1 in documents and in notes of the layout script, whose GDS and LEF are unchanged. The bench runs of the three sign-offs came to 3,241 s, 355 s and 536 s on 29906e1 (``bin/runtimes``). fcamp_ls added about 9 minutes to the two-core CI, close to the 250 s on eight cores that section CI time for four designs estimated. On 29906e1 the three designs left about 12 minutes of the 60 on two cores. fcamp5p, with fcamp's locked rows and own rows like fcamp's, would need about as long as fcamp's sign-off, about 30 minutes on two cores, so four designs do not fit 60 minutes on two cores without a cheaper sign-off of the amplifier (R22). On eight cores the three designs took 1008 s, and a fcamp5p like fcamp should bring that to about 1,550 s, an estimate, not a run.

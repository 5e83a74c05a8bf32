Sizing of fcamp
===============

Every size of fcamp comes from ``specs/fcamp.spec`` through fcsize in its sky130 mode (doc/fcsize.rst). fcsize runs the nine steps of the reference (Design Approach for the Folded-Cascode Op Amp) on square-law constants extracted from the kit's models, sizes the bias network, the protection cascodes and the power-down switches from the same currents, and writes W, L and nf into the schematic. ``make sizing`` draws the schematic into ``build/sizing/fcamp.sch`` and sizes it there, and the [[rebuilt]] entry of ``signoff/fcamp.toml`` holds the committed ``design/fcamp/fcamp.sch`` equal to it. The netlist and the layout are built from the committed schematic, so a fault planted in it reaches both. fcsize's report is written to ``build/sizing/fcamp.txt``.

Each figure names its commit. The steps, the device sizes and the hand figures are from commit dcfefe3, which made the tail 16 units and the GB target 15.5 MHz (section Targets at the 4.5 V crossings). The section Tail current over mismatch is from commit a801b6d, which made the tail 14 units at L = 2 um. The section Input offset is from commit 37a442b. The section Gain against output level is from commit 78050f7, which lengthened M4 and M5 and moved the gates of the protection cascodes. The sections Moving from the first sizing and Schematic runs at every corner are from commit 67578c4, the first sizing by fcsize.

Schematic
---------

The schematic is drawn as the reference's figure of the folded cascode. The input pair M1 and M2 and the tail M3 sit at the bottom centre. The folded branches stand on either side, from vdd down: M4 and M5, the cascodes M6 and M7, the protection cascodes M6P and M7P, then M8P and M9P, M8 and M9, and the mirror M10 and M11 on vss. The drains of the input pair are wired up to the folding nodes fl and fr, the mirror gates to mg, and the output leaves the right branch between M7P and M9P. The bias network stands to the left with one column for each reference (nb1, pb1, pb2, nb2, nb3, pb3), and the power-down inverter and the clamps form a third group below it. Bias and power-down nets reach the core through net labels.

``tclsh design/fcamp/draw.tcl FILE`` types out the drawing with placeholder sizes, and ``bin/fcsize size specs/fcamp.spec --process sky130 --schematic FILE`` then writes the sizes into it in place. The writer changes only the W, L and nf values of the named devices, and stops with the file unchanged when a sized device is absent from the schematic or a device of the schematic is not sized.

Process constants
-----------------

``make process`` runs ``bin/fcsize extract`` for the five corners of the limits file and for ss_cold. KP' and VT are fitted to the square root of the drain current over the current densities at which the tt overdrive is 0.1 V to 0.2 V. gds/ID is taken at the middle of that window.

===================  ============  ============  ============
constant             tt            ss_cold       ss_hot
===================  ============  ============  ============
KP'n                 82.5 uA/V2    127.1 uA/V2   48.8 uA/V2
VTn                  0.748 V       0.879 V       0.639 V
VTn at VSB = 1 V     1.067 V
KP'p                 35.5 uA/V2    47.6 uA/V2    23.5 uA/V2
VTp                  0.962 V       1.139 V       0.814 V
gds/ID n at 0.3 V    0.267 1/V     0.249 1/V     0.298 1/V
gds/ID n at 3 V      0.025 1/V     0.026 1/V     0.022 1/V
gds/ID p at 0.3 V    0.296 1/V     0.292 1/V     0.302 1/V
gds/ID p at 3 V      0.046 1/V     0.048 1/V     0.041 1/V
gds/ID p at 0.3 V,   0.134 1/V     0.134 1/V     0.149 1/V
L = 2 um
===================  ============  ============  ============

The gds/ID table is also extracted from a second device at L = 2 um and the same current densities, because M4 and M5 have that length. Step 8 reads every device at its own length, and a length without a table stops fcsize.

The first sizing used 103 uA/V2 and 43 uA/V2 from a fit at overdrives of 0.15 V and 0.35 V, and took gm1 as 0.9 of its square-law value to allow for moderate inversion. The fit over the design's own densities gives the model's gm within 2% at the input pair's density, so that factor is gone.

Steps
-----

=====  =====================================  =================================================================
step   relation and target                    result
=====  =====================================  =================================================================
1      I3 = SR CL, SR target 16 V/us          I3 = 160 uA, 16 units of ibias
2      I4 = I5 = 1.23 I3                      I4 = 197 uA, 117 uA in each cascode branch
3      VSD(sat) of 0.13 V at I4               S4 to S7 = 657
4      VDS(sat) of 0.11 V at I4               S8 to S11 = 395
5      GB target 15.5 MHz at tt               gm1 = 974 uS, S1 = 71.9
6      Vin(min) = 1.5 V at ss and -40 C       VT1 = 1.005 V at the tail's VSB of 0.363 V, S3 = 168 with 0.24 V of margin
7      Vin(max) = 3.5 V                       S4 of at least 2.2, so step 3 sets S4
8      gain at an output of 2.5 V             R up 873 Mohm, R down 1,495 Mohm, Avd = 367,300 V/V (111.3 dB)
9      supply current                         0.454 mA, 2.27 mW, reference branches and ibias included
=====  =====================================  =================================================================

The saturation voltages of steps 3 and 4 are below the reference's half-headroom split because the 0.5 V at each rail must hold at ss and 125 C. fcsize sizes M6 to M11 for the whole of I4, which they carry while slewing, as the reference does. The first sizing had sized them at I6 and had made M6 and M7 half as wide and M8 to M11 less than half. The GB target of 15.5 MHz and the 16 tail units keep GB and the falling slew 10% over their limits at three sigma of mismatch with a 4.5 V supply (section Targets at the 4.5 V crossings), and GB at ss_hot stays inside the plan's window of 11 MHz to 13 MHz. fcsize prints 11.92 MHz for the pair as sized and 8.43 MHz with half its W.

Device sizes
------------

Every length is 1 um unless given. The table is fcsize's report.

===========  ======  ==============  ==========  ==================================================================
device       type    W (um)          nf          basis
===========  ======  ==============  ==========  ==================================================================
M1, M2       nfet    71.88           4           step 5
M3           nfet    335.84, L 2     16          step 6, 16 units of MB1
M4, M5       pfet    1313.28, L 2    54          step 3, at L = 2 um for the gain near the upper rail
M6, M7       pfet    656.60          28          step 3
M8 to M11    nfet    394.56          16          step 4
M6P, M7P     pfet    249.30          10          triode drop of 12 mV at an output of 4.74 V, pb3 at 2.6 V
M8P, M9P     nfet    50.16           4           triode drop of 12 mV at an output of 0.22 V, nb3 at 3.4 V
MB1          nfet    20.99, L 2      1           the ibias diode, one tail unit, at the centre of M3
MB2, MB5     nfet    41.98, 20.99,   2, 1        sinks of the pb1 and pb2 branches
                     L 2
MB3, MB4     pfet    133.44 L 2,     6, 5        M4 and M6 at 20 uA, the cascoded pb1 reference
                     112.45
MB6          pfet    11.39, L 2      1           M4 at 10 uA, 5.9 times narrower, for 0.23 V across M4 and M5
MB7          pfet    56.22           3           M6 at 10 uA, diode
MB8, MB9     pfet    66.72 L 2,      3, 3        M4 and M6 at 10 uA, source of the nb2 branch
                     56.22
MB10         nfet    33.78           2           M8 at 10 uA, diode
MB11         nfet    3.04            1           M10 at 10 uA, 11.1 times narrower, for 0.21 V across M10 and M11
MB12, MB13   pfet    33.36 L 2,      2, 2        M4 and M6 at 5 uA, source of the nb3 stack
                     28.10
MB14, MB15   nfet    3.61, L 16      1           two diodes for nb3 = 3.40 V
MB16         nfet    20.99, L 4      1           one unit of MB1 at twice its length, the 5 uA sink for pb3
MB17, MB18   pfet    63.69, L 2      3           two diodes for pb3 = 2.60 V
MPD1         pfet    2.32, L 0.5     1           pd inverter, KP'n / KP'p times MPD2
MPD2 to 9    both    1, L 0.5        1           pd inverter, series switch MPD3 and the clamps
===========  ======  ==============  ==========  ==================================================================

Hand figures against simulation
-------------------------------

``bin/fcsize verify specs/fcamp.spec --process sky130 --schematic design/fcamp/fcamp.sch`` simulates the schematic at tt and prints:

==================  =====================  =====================  ================
figure              hand                   simulated              ratio or error
==================  =====================  =====================  ================
gm1                 973.8 uS               1,114 uS               1.144
GB                  15.50 MHz              17.07 MHz              1.102
gain                367,300 V/V            442,500 V/V            1.205
slew rate, rising   16.00 V/us             17.06 V/us             1.066
slew rate, falling  16.00 V/us             13.68 V/us             0.855
supply current      453.6 uA               467.4 uA               1.030
nb1, pb1, pb2       0.901, 3.908, 3.639 V  0.911, 3.875, 3.653 V  within 33 mV
fr, sr              4.770, 0.210 V         4.795, 0.179 V         within 31 mV
nb2, mg, tail       1.118, 0.833, 1.216 V  1.077, 0.838, 1.225 V  within 41 mV
nb3, pb3            3.400, 2.600 V         3.451, 2.564 V         +51 mV, -36 mV
mr, cr              1.890, 3.999 V         1.944, 3.980 V         +54 mV, -19 mV
==================  =====================  =====================  ================

The table is from commit dcfefe3. Every pair but the falling slew is within its tolerance (15%, 40% for the gain, 0.15 V for a node). The falling slew is 0.855 of I3 / CL, outside the 15%, so ``fcsize verify`` exits with a miss and the test verify-fcamp is listed in ``tests/misses``. The hand figure leaves out the dip of nb1 on the falling edge (section Design checks). That dip is gm3 times the gate-to-drain capacitance of M3 times the slew, over the gm of MB1, and gm3 and the capacitance both grow with the tail units, so the dip grows as their square. On commit a801b6d, with 14 units, the falling slew was 12.44 V/us against 14.00 V/us (0.889). A slew of I3 / (CL + N Cgd3), with N tail units, fits the 14-unit run with Cgd3 = 89 fF. Scaled with the width of M3 to 118 fF, it gives 13.46 V/us at 16 units, within 2% of the simulation. fcsize does not compute it.

The loosest node is mr, which follows nb3. The nb3 diodes run at about 0.7 V of overdrive, far above the fit window, where the square law overstates the current. They are 16 um long, so that their width of 3.6 um stays clear of the narrow-width shift of VT. At 4 um and 0.9 um wide the same stack settled 0.16 V high. On commit 78050f7, with MB2 at L = 1 um, the pb1 mirror gave M4 176.6 uA against 159.9 uA designed (10% more), and nb3 sat 0.107 V above its target. With the tail unit at L = 2 um, MB2 has that length too, and on commit a801b6d M4 carried 177.4 uA against 172.2 uA (3% more), and nb3 sat 50 mV above its target. No run separates the length of MB2 from the other changes of that commit. ``tests/fcsize_verify.test`` runs the same comparison in CI.

Gain against output level
-------------------------

A protection cascode with a fixed gate is saturated only over a window of output, and outside that window the output sees a double cascode. The gain row is read at 2.5 V, inside the window, so the own row cross_gain_out of ``signoff/fcamp.toml`` asks for 66 dB at outputs of 1.0 V, 1.5 V, vdd - 1.5 V and vdd - 1.0 V at every corner, with vdd at 4.5 V, 5.0 V and 5.5 V. Its figure is swing.gain_out_db, the least of the four. The swing bench holds the output at each level with its servo while the input common mode stays at 2.5 V, and every level of the bench follows vdd: the sweep starts at the 100 mV point nearest vdd/2, goes to each level in turn (1.5 V, 1.0 V and 0.5 V, and as far below vdd), and then takes 20 mV steps to 0.2 V and vdd - 0.2 V. Where the gain falls below 40 dB between two levels, it goes back to the last point and takes 20 mV steps from there. doc/crossings.rst, Bench run times, compares it with the 100 mV and 10 mV steps of earlier versions. A level that the output never reaches prints no figure, and the row then fails.

Before the mend (commit 7bcdd4f), pb3 was 1.7 V, so M7P left saturation above an output of about 3.0 V, and nb3 was 2.95 V, so M9P was in triode below about 1.8 V. The double cascode above the output was limited by M4 and M5 at L = 1 um, whose gds/ID at their VSD of 0.23 V is about 0.3 1/V. The mend has three parts, each a key of ``specs/fcamp.spec``:

- ``l_source_p`` of 2 um. gds/ID of M4 and M5 at 0.3 V falls from 0.296 1/V to 0.134 1/V at tt, and the double cascode at vdd - 1.0 V gains about 6 dB. M4 and M5 keep their W/L, so their width and gate area double.
- ``vg_protect_p`` of 2.6 V (was 1.7 V). M7P stays saturated to an output of about vdd - 1.3 V, so the gain at vdd - 1.5 V is that of three cascodes. M7 keeps a VSD of 0.6 V to 0.9 V at mid-rail.
- ``vg_protect_n`` of 3.4 V (was 2.95 V). At vdd = 5.5 V the level vdd - 1.0 V is an output of 4.5 V, where the substrate current of M9P sets the gain. With nb3 near 3.5 V, M9P takes 2.3 V to 2.65 V there, against about 2.8 V before. M9P now leaves saturation below an output of about 2.2 V, which costs little at 1.0 V and 1.5 V, where M9 over M11 gives over 71 dB.

The table below gives the open-loop gain in dB on the extracted netlist, from ``tclsh design/fcamp/checks/run.tcl -netlist build/extracted/fcamp.spice gainout tt 27 ss 125`` after ``signoff extract signoff/fcamp.toml``, before the mend (commit 7bcdd4f) and after it (commit 78050f7). The check holds the output with the same servo as the swing bench, with vdd at 5 V.

==========  ===========  ===========  ===========  ===========
output (V)  tt, before   ss_hot,      tt, after    ss_hot,
                         before                    after
==========  ===========  ===========  ===========  ===========
0.50        64.7         59.5         64.2         58.9
0.75        72.5         71.0         72.0         70.0
1.00        75.9         75.3         75.6         74.7
1.25        78.0         77.8         77.8         77.5
1.50        80.2         79.8         79.3         79.3
1.75        89.1         83.2         80.8         80.7
2.00        106.8        96.5         84.7         82.3
2.25        108.4        104.8        103.8        86.5
2.50        107.0        103.8        112.7        101.6
2.75        104.2        100.4        113.6        108.9
3.00        98.1         89.3         112.8        109.0
3.25        75.4         71.3         111.0        107.6
3.50        68.6         66.8         108.0        105.1
3.75        66.3         64.5         100.3        100.3
4.00        64.0         62.2         73.7         77.2
4.25        60.9         58.9         67.8         65.8
4.50        55.6         52.1         61.9         57.2
==========  ===========  ===========  ===========  ===========

The range where all three cascodes of each side are saturated (over 95 dB at tt) has moved from 2.0 V to 3.0 V to 2.25 V to 3.75 V. The least gain from 1.0 V to 4.0 V at tt rose from 64.0 dB to 73.7 dB.

``signoff run signoff/fcamp.toml`` on commit 78050f7 gives swing.gain_out_db at every corner and supply. The row is met with at least 5.1 dB to spare.

=======  =========  =========  =========
corner   4.5 V      5.0 V      5.5 V
=======  =========  =========  =========
tt       73.94      73.69      72.46
ss_hot   75.38      74.75      71.21
ff_cold  73.28      72.99      71.16
sf_hot   74.53      74.05      71.42
fs_cold  73.52      73.23      71.55
=======  =========  =========  =========

The same run gives the stretch rows at the swing ends as 58.88 dB at 0.5 V (ss_hot, 59.37 dB at sf_hot before) and 57.15 dB at 4.5 V (sf_hot, 51.69 dB before). The upper end gained about 5 dB from M4 and M5, and the lower end lost about 0.5 dB. Both stay listed in ``signoff/pending``.

Variants that were not kept were run on the schematic netlist with an ngspice script outside the repository, at the five corners and the three supplies, with the nb3 diodes still at 4 um. Each figure is the least over those runs.

========================================================  ==============================================
variant, on top of the mend unless said                   result
========================================================  ==============================================
``l_source_p`` of 2 um alone                              65.6 dB at vdd - 1.0 V, sf_hot, 5.5 V
``vg_protect_n`` of 2.95 V                                67.9 dB at vdd - 1.0 V, ff_cold, 5.5 V
``vg_protect_n`` of 2.95 V, M8P and M9P at 2 um           66.6 dB at vdd - 1.0 V, ff_cold, 5.5 V
``vg_protect_p`` of 2.7 V                                 69.0 dB at 1.0 V, ss_hot, 5.5 V
``l_source_p`` of 3 um                                    0.7 dB more than 2 um, at 2.25 times the gate area of M4 and M5
``l_source_n`` of 2 um                                    phase margin 10 degrees lower, GB at ss_hot 11.6 MHz
``l_cascode_p`` of 2 um                                   phase margin 12 degrees lower, 39 dB at 1.0 V at ss_hot
three diodes for nb3                                      nb3 from 2.90 V (sf_hot) to 3.96 V (fs_cold) for a target of 3.4 V
========================================================  ==============================================

The protection cascodes and the devices they shield take these drops on the extracted netlist (``tclsh design/fcamp/checks/run.tcl -netlist build/extracted/fcamp.spice protect tt 27 ss 125 ff -40 sf 125 fs -40`` on commit 78050f7), with the output held by a servo.

=========================  ==================  ===================
drop                       least over corners  greatest over corners
=========================  ==================  ===================
VDS of M9P, out at 4.5 V   2.28 V (ss_hot)     2.65 V (ff_cold)
VDS of M9, out at 2.5 V    1.69 V (ff_cold)    1.97 V (ss_hot)
VSD of M7, out at 2.5 V    0.63 V (ss_hot)     0.90 V (ff_cold)
VDS of M8P                 12 mV (ff_cold)     21 mV (ss_hot)
=========================  ==================  ===================

M8P sits in triode inside the mirror loop at every output, so the two halves are not matched in operating point.

Tail current over mismatch
--------------------------

The tail M3 mirrors the ibias diode MB1, and MB1 also sets nb1 for MB2 (the pb1 reference, and so M4 and M5), MB5 (pb2) and MB16 (pb3). A shift of VT in MB1 therefore moves the tail current, the folding currents and the cascode gates together. The kit draws the VT of every device from a normal distribution of sigma A / sqrt(W L), W being the whole width, with A = 8.2 mV um for nfet_g5v0d10v5 and 12.0 mV um for pfet_g5v0d10v5. The current ratio of the mirror then has a sigma of about (gm/ID) sqrt(sigma_MB1^2 + sigma_M3^2).

On commit 969e810 MB1 was one 8.24/1 unit beside M3 (13 units). Its sigma of 2.86 mV against 0.79 mV for M3, at a gm/ID of 12.1 1/V, give a hand figure of 3.6% for the sigma of the tail current. The study configuration ``study/tail.toml`` adds the deck ``study/tail.spice``, which prints v(nb1), the drain currents of M3 and M4 and gm/ID of M3 at the operating point of a follower at 2.5 V. It was run with the slew and ac benches on the same 300 samples at tt, on a seed that the project's rows do not use:

``signoff sim study/tail.toml tail slew ac --schematic --corner tt --samples 300 --seed 2001``

``tclsh study/correlate.tcl build/signoff/tail/spec/values.csv ROW ROW -corner tt`` pairs two rows by sample and prints their means, sigmas and correlation:

==============================  ======================  ======================
figure, 300 samples at tt       commit 969e810          commit a801b6d
==============================  ======================  ======================
MB1, M3                         8.24/1, 13 units        18.10/2, 14 units
v(nb1), sigma                   2.87 mV                 1.38 mV
tail current, mean and sigma    131.6 uA, 3.63%         140.2 uA, 1.66%
tail current, hand sigma        3.6%                    1.6%
r of tail current and v(nb1)    0.967                   0.969
sr_fall, mean and sigma         12.25, 0.456 V/us       12.42, 0.240 V/us
sr_rise, mean and sigma         12.88, 0.479 V/us       14.00, 0.283 V/us
GB, mean and sigma              15.75, 0.408 MHz        16.03, 0.192 MHz
r of GB and tail current        0.987                   0.947
r of sr_rise and tail current   0.982                   0.923
r of sr_fall and tail current   0.935                   0.790
==============================  ======================  ======================

On commit 969e810 the sigma of v(nb1) equals the VT sigma of MB1 (the diode carries the fixed ibias), v(nb1) explains 93% of the variance of the tail current (r = 0.967), and the tail current explains 97% of the variance of GB and 87% of that of the falling slew. Four of the five lowest samples of GB are among the five lowest of the tail current. The shared cause of the low samples is the VT of MB1.

The mend makes every tail unit 18.10/2 (``l_tail`` of 2 um, through fcsize) and places MB1 at the centre of M3, with seven units of M3 on either side and a dummy at each end of the row (``layout/fcamp.tcl``, row input). MB1 now has 36.2 um2 and a sigma of 1.36 mV. The tail is 14 units (``slew_target`` of 14 V/us), which adds 10 uA of room for mismatch and makes the centred pattern symmetric. The sigma of the tail current fell from 3.63% to 1.66%, close to the hand figure, and the sigmas of both slews and of GB fell by about half. M4 and M5 carry about the same current as before (177.4 uA against 176.6 uA at tt), because the pb1 mirror copies closer to its ratio, so the supply current of the schematic at tt is 416.2 uA against 417.7 uA (``fcsize verify``).

signoff/fcamp.toml holds the cases as own rows on the extracted netlist, over the project's 30 samples:

=======================  ===================================  ===================  ===================
row                      figure                               corners              limit
=======================  ===================================  ===================  ===================
cross_gain_mc_slow       ac.gain_db, every sample             ss_hot, fs_cold      at least 66 dB
cross_gbw_mc_slow        ac.gbw_mhz, every sample             ss_hot, fs_cold      at least 10 MHz
cross_pm_mc_slow         ac.pm_deg, every sample              ss_hot, fs_cold      at least 60 degrees
cross_slew_rise_mc_slow  slew.sr_rise, every sample           ss_hot, fs_cold      at least 10 V/us
cross_slew_fall_mc_slow  slew.sr_fall, every sample           ss_hot, fs_cold      at least 10 V/us
cross_gbw_3sigma         ac.gbw_mhz, mean less three sigma    tt, ss_hot, fs_cold  at least 11 MHz
cross_slew_rise_3sigma   slew.sr_rise, mean less three sigma  tt, ss_hot, fs_cold  at least 11 V/us
cross_slew_fall_3sigma   slew.sr_fall, mean less three sigma  tt, ss_hot, fs_cold  at least 11 V/us
=======================  ===================================  ===================  ===================

``signoff run signoff/fcamp.toml`` on commit 37a442b met every one of them on the extracted netlist:

=========================  =======================================
row                        worst figure
=========================  =======================================
cross_gain_mc_slow         102.6 dB, ss_hot sample 15
cross_gbw_mc_slow          11.74 MHz, ss_hot sample 10
cross_pm_mc_slow           73.80 degrees, fs_cold sample 24
cross_slew_rise_mc_slow    13.15 V/us, fs_cold sample 10
cross_slew_fall_mc_slow    11.41 V/us, fs_cold sample 10
cross_gbw_3sigma           11.69 MHz, ss_hot
cross_slew_rise_3sigma     12.85 V/us, fs_cold
cross_slew_fall_3sigma     11.15 V/us, fs_cold
=========================  =======================================

The falling slew at fs_cold keeps the least room, 1.4% over the 11 V/us of its 3sigma row. Sample 10 is the lowest of GB and of both slews at tt, ss_hot and fs_cold, and sample 17 the next. Sample 10 also draws the least supply current at tt, which points at the bias again. The 300-sample study above puts 62% of the variance of the falling slew on the tail current after the mend (r = 0.790).

Targets at the 4.5 V crossings
------------------------------

The crossing study runs ac and slew over 100 mismatch samples at the crossings where the nominal runs left the least room (doc/crossings.rst, Mismatch at the crossings). On commit 3956c3d, which still had 14 tail units and a GB target of 15 MHz, two figures fell under the 3-sigma bars of the own rows. GB at ss_hot with a 4.5 V supply and a 1.5 V common mode had a mean of 11.21 MHz and a sigma of 0.104 MHz, so the mean less three sigma was 10.90 MHz against 11 MHz. The falling slew at fs_cold with 4.5 V had a mean of 11.88 V/us and a sigma of 0.296 V/us, so the mean less three sigma was 10.99 V/us against 11 V/us. Every sample met the limits of 10 MHz and 10 V/us.

Four sets of targets were tried, each resized by ``make sizing``, copied into ``design/fcamp/fcamp.sch``, built, and run with ``signoff sim study/crossings.toml`` on the extracted layout at the crossing, on the study's seed 2601:

========  ==========  ==========  ===========================  ===============================
attempt   gb_target   tail units  GB, ss_hot, 4.5 V, 1.5 V     falling slew, fs_cold, 4.5 V
========  ==========  ==========  ===========================  ===============================
before    15 MHz      14          11.21, 0.104, 10.90 (100)    11.88, 0.296, 10.99 (100)
1         15.5 MHz    14          11.43, 0.127, 11.05 (30)     not run
2         16 MHz      14          11.64, 0.107, 11.32 (100)    not run
3         16 MHz      16          12.17, 0.130, 11.79 (15)     12.99, 0.322, 12.02 (100)
4         15.5 MHz    16          11.94, 0.098, 11.65 (100)    taken from attempt 3
========  ==========  ==========  ===========================  ===============================

Each cell gives the mean, the sigma and the mean less three sigma, with the sample count in brackets. The GB target alone moves GB. It leaves I3 as it is, because step 1 sets I3 from the slew target only, so the slew runs were left out of attempts 1 and 2, although their narrower M3 would shrink the dip of nb1 a little. More tail units raise both slews and also GB at the crossing, because the tail of the wider pair keeps more current at a 1.5 V common mode. Attempt 3 was stopped after 15 samples of ac in favour of attempt 4. Its GB at the crossing was already 0.23 MHz above attempt 4's, and more GB at ss_hot brings the planted fault half_input_pair_w (half the W of the input pair) nearer to the 10 MHz that must catch it. Attempt 4 is taken. Its GB at ss_hot is 12.79 MHz at 5.0 V and a common mode of 2.5 V, and the fault gives 9.62 MHz there (``signoff sim signoff/fcamp.toml ac --corner ss_hot --samples 0`` on a copy with the fault applied). Attempts 3 and 4 have the same tail, so attempt 3's slew run stands for attempt 4, and the crossing study on commit dcfefe3 gives 12.18 V/us at three sigma there (doc/crossings.rst).

The 16 units cost 14% more tail current. fcsize gives 0.454 mA of supply current against 0.404 mA, and the schematic draws 467.4 uA at tt against 416.2 uA. The gain at an output of 2.5 V falls by 0.9 dB by hand, because the cascodes carry more current. MB1 is 20.99/2 and so has 42 um2, and the pattern of M3 stays symmetric, with eight units on either side of MB1.

Input offset
------------

The input offset of fcamp is random. Its mean over the mismatch samples lies within 0.12 mV of zero, and its spread comes from the VT mismatch of three matched pairs: the input pair M1 and M2, the upper current sources M4 and M5, and the mirror M10 and M11. The stretch row offset_sigma asks for a sigma of at most 1 mV over the samples at tt. It gates nothing.

The figures of this section were measured on commit 37a442b (the tail of 14 units at L = 2 um), on the extracted netlist of the layout that ``make -j4`` builds. Sigma is the figure of the summary line that signoff prints for the row, and the mean is taken from the values of the samples in the run's folder. A sigma from n samples has a relative standard error of about 1/sqrt(2n), which is 13% for the 30 samples of the sign-off run, 5.0% for 200 and 4.1% for 300. Every sigma below therefore comes from a run of at least 200 samples with its own seed.

Measured offset
~~~~~~~~~~~~~~~

::

   signoff sim signoff/fcamp.toml offset --samples 300 --seed 1001 -j 4 --out build/study/offset_base_tt --corner tt
   signoff sim signoff/fcamp.toml offset --samples 200 --seed 1002 -j 4 --out build/study/offset_base_ss_hot --corner ss_hot

=======  =======  ====  =========  ==========  ===================
corner   samples  seed  mean (mV)  sigma (mV)  range (mV)
=======  =======  ====  =========  ==========  ===================
tt       300      1001  0.036      1.925       -5.32 to 4.64
ss_hot   200      1002  -0.116     1.897       -4.46 to 4.88
=======  =======  ====  =========  ==========  ===================

The two corners agree within their standard errors.

Hand figure
~~~~~~~~~~~

The kit draws the VT of each device with a sigma of A / sqrt(W L), W being the total width and L the length in um. A is 8.2 mV um for nfet_g5v0d10v5 and 12.0 mV um for pfet_g5v0d10v5 (the parameters sw_mm_vth0 of the kit's global models, applied through delvto in each device's subcircuit). The extracted netlist holds every finger as a device with its own draw, which adds up to the current mismatch of one device of the total width. A pair contributes sqrt(2) times the sigma of one of its devices, and a pair of current sources is referred to the input by its gm over gm1. A cascode's VT moves the branch current only through the output conductance of the source below it, so M6 and M7 are referred through gds4/gm1 and M8 and M9 through gds10/gm1.

The gm and gds are those of an operating point of the schematic netlist at tt and 27 C, with the amplifier as a follower at 2.5 V and ngspice in the kit's hs compatibility mode, as the design checks run. The values are gm1 = 1,043 uS, gm4 = 2,209 uS, gm10 = 1,810 uS, gds4 = 50.9 uS and gds10 = 70.7 uS.

==========  ============  ===========  ==================  =============
pair        W, L (um)     sigma VT     referred by         at the input
==========  ============  ===========  ==================  =============
M1, M2      76.96, 1      0.935 mV     1                   1.322 mV
M4, M5      1149.08, 2    0.250 mV     gm4/gm1 = 2.118     0.750 mV
M10, M11    345.24, 1     0.441 mV     gm10/gm1 = 1.735    1.083 mV
M6, M7      574.56, 1     0.501 mV     gds4/gm1 = 0.049    0.035 mV
M8, M9      345.24, 1     0.441 mV     gds10/gm1 = 0.068   0.042 mV
total                                                      1.867 mV
==========  ============  ===========  ==================  =============

The total is the root sum of squares of the terms. It is 0.97 times the 1.925 mV measured at tt. The input pair holds half of the variance, M10 and M11 a third and M4 and M5 a sixth. The four cascodes M6 to M9 add 0.8 uV to the total (1.8660 mV without them), and the protection cascodes, which sit above a cascode, add less.

In the square law, at a fixed current and a fixed W/L, sigma VT falls as 1/L while gm stays, so each term falls as 1/L. At a fixed L, a lower gm/ID gains nothing, because W falls with the square of the overdrive and sigma VT rises as fast as gm falls. The attempts lengthen the two largest terms instead.

Attempts
~~~~~~~~

Each attempt is commit 37a442b with the keys of ``specs/fcamp.spec`` given in its row, resized by ``make sizing``, copied from ``build/sizing/fcamp.sch`` to ``design/fcamp/fcamp.sch`` and built with ``make -j4``. The three are on the same base. Attempt 3 stacks the first two, because by the hand figure neither reaches 1 mV alone. It also raises ``gb_target`` to 16.4 MHz to recover the gm1 that the longer pair loses, since at L = 2 um and the same W/L, gm1 is 956 uS against 1,043 uS.

========  =========================  ==========  ========  ==================  ======  =============  ==============  =============================
attempt   change                     area (um2)  C on fl   sigma at tt         hand    least GB       least PM        binding rows
========  =========================  ==========  ========  ==================  ======  =============  ==============  =============================
base      none                       31,782      1.906 pF  1.925 mV, 300,      1.867   12.03 MHz,     74.21 degrees,  held
                                                           seed 1001                   ss_hot         ff_cold
1         ``l_input`` 2 um           31,782      1.958 pF  1.488 mV, 200,      1.582   11.12 MHz,     74.34 degrees,  held, cross_gbw_3sigma missed
                                                           seed 1101                   ss_hot         ff_cold
2         ``l_source_n`` 2 um        56,936      1.905 pF  1.501 mV, 200,      1.605   11.36 MHz,     63.85 degrees,  held
                                                           seed 1102                   ss_hot         fs_cold
3         1 and 2, ``gb_target``     56,723      1.972 pF  1.025 mV, 200,      1.113   11.16 MHz,     62.85 degrees,  held, cross_gbw_3sigma missed
          16.4 MHz                                         seed 1103                   ss_hot         fs_cold
========  =========================  ==========  ========  ==================  ======  =============  ==============  =============================

fcsize made these changes to the sizes. Attempt 1 gives M1 and M2 153.92 um at L = 2 um with 8 fingers. Attempt 2 gives M10 and M11 690.48 um at L = 2 um with 28 fingers, and MB11 6.09 um at L = 2 um. Attempt 3 gives M1 and M2 184.00 um at L = 2 um and M10 and M11 as in attempt 2. With the wider pair, step 6 has more headroom and M3 falls to 226.66 um and the MB1 unit to 16.19 um (32.4 um2 against 36.2 um2), and MB2, MB5 and MB16 follow MB1.

The commands, for the layout and for the runs on each build:

::

   signoff run signoff/fcamp.toml --only drc,lvs,pex --out build/study/NAME_layout
   signoff sim signoff/fcamp.toml offset --samples 200 --seed SEED -j 4 --out build/study/offset_NAME_tt --corner tt
   signoff sim signoff/fcamp.toml ac slew swing supply wake --samples 0 -j 4 --out build/study/bind_NAME
   signoff sim signoff/fcamp.toml ac -j 4 --out build/study/acmc_NAME

DRC and LVS pass on every build, and ``layout/fcamp.tcl`` needed no change. The area of attempt 1 is that of the base. In attempts 2 and 3, M10 and M11 grow from 14 to 28 fingers and the area grows by 79%. The hand column is the hand figure in mV with each build's own sizes and gm at tt. It is between 0.97 and 1.09 times the measured sigma.

The capacitance on fl is measured with an ngspice deck that is not kept in the repository, on the extracted netlist that ``signoff extract signoff/fcamp.toml`` writes, at tt and 27 C, with the open loop held at 2.5 V by the servo of the ac bench. Every other net of the cell is tied to vss through 1 F, so that an ac current into fl sees only the capacitance on fl and the conductance of M6 and M4. C is Im(Y)/omega, which is the same to four digits from 1 MHz to 32 MHz. fr is within 0.03 pF of fl in every build. The schematic netlist gives 1.171 pF for the base, 0.73 pF less. The change of attempt 2 lies below the folding nodes. Measured the same way, the capacitance on mg (the gates of M10 and M11) rises from 2.39 pF to 8.03 pF and that on sl (the drain of M10) from 1.24 pF to 2.25 pF. mg carries the mirror's pole, and the phase margin falls with it.

GB in MHz and phase margin in degrees at the five corners, from the ac run of ``bind_NAME``:

=======  =============  =============  =============  =============
corner   base           1              2              3
=======  =============  =============  =============  =============
tt       15.78, 74.90   14.51, 74.94   14.71, 65.14   14.43, 64.18
ss_hot   12.03, 75.82   11.12, 75.76   11.36, 66.97   11.16, 65.96
ff_cold  19.90, 74.21   18.24, 74.34   18.38, 63.96   18.00, 63.04
sf_hot   12.21, 75.46   11.24, 75.48   11.53, 66.98   11.28, 66.04
fs_cold  19.69, 74.52   18.11, 74.58   18.16, 63.85   17.84, 62.85
=======  =============  =============  =============  =============

The binding column is read from the nominal runs at the five corners and from the mismatch rows of the ac bench below. Every binding row of the benches ac, slew, swing, supply and wake holds at the five corners in every build, and so do the own rows gbw_cm_ends and cross_gain_out. The worst figure of each row over the five corners (over the three supplies for cross_gain_out):

==============  ===================  =======  =======  =======  =======
row             limit                base     1        2        3
==============  ===================  =======  =======  =======  =======
gain            at least 66 dB       105.57   104.93   106.80   106.73
gbw             at least 10 MHz      12.03    11.12    11.36    11.16
pm              at least 60 degrees  74.21    74.34    63.85    62.85
slew_rise       at least 10 V/us     14.11    13.87    14.17    13.69
slew_fall       at least 10 V/us     11.94    11.73    11.95    11.80
swing_low       at most 0.5 V        0.344    0.348    0.326    0.327
swing_high      at least 4.5 V       4.628    4.625    4.628    4.628
supply_current  at most 1 mA         0.418    0.418    0.418    0.418
pd_current      at most 1 uA         0.0075   0.0075   0.0075   0.0073
wakeup          at most 5 us         0.847    0.867    0.881    0.901
gbw_cm_ends     at least 10 MHz      11.40    10.47    10.76    10.50
cross_gain_out  at least 66 dB       70.97    70.35    70.97    70.89
==============  ===================  =======  =======  =======  =======

The rows over mismatch that the ac bench feeds were run with their own 30 samples and seeds, and one of them moves out of reach:

==================  ====================  =====  =====  =====  =====
row                 limit                 base   1      2      3
==================  ====================  =====  =====  =====  =====
cross_gbw_3sigma    at least 11 MHz       11.69  10.87  11.09  10.85
cross_gbw_mc_slow   at least 10 MHz       11.74  10.89  11.15  10.97
cross_pm_mc_slow    at least 60 degrees   73.80  73.85  62.93  61.82
==================  ====================  =====  =====  =====  =====

cross_gbw_3sigma is missed by attempts 1 and 3. The gb_target of 16.4 MHz in attempt 3 won back about as much GB at ss_hot as the longer M10 and M11 took in attempt 2 (0.67 MHz), and its GB stays near that of attempt 1. The slew rows over mismatch (cross_slew_rise_3sigma and cross_slew_fall_3sigma, at least 11 V/us) were not run on the attempts. They watch the tail mirror that attempt 3 shrinks, and the falling slew rate at the corners is already 0.21 V/us and 0.14 V/us lower in attempts 1 and 3.

Choice
~~~~~~

The figures favour keeping none of the three. No attempt reaches 1 mV. The closest, attempt 3, gives 1.025 mV, above the row by half its standard error of 0.05 mV, and it pays 79% more area, 11.4 degrees of phase margin and the binding row cross_gbw_3sigma. Attempts 1 and 2 each cut sigma by 22% to 23%. Attempt 2 costs 79% more area and 10.4 degrees of phase margin for it. Attempt 1 costs no area and no phase margin, but its 0.9 MHz of lost GB at ss_hot is enough to miss cross_gbw_3sigma, and a row that gates nothing does not justify missing one that does. If the row is taken up again, the cheapest next step is ``l_input`` of 2 um with a ``gb_target`` that holds cross_gbw_3sigma, which was not run. It would leave M10 and M11 as the largest term. A change of ``l_input`` also changes the W of M1 and M2 that the patch of the fault half_input_pair_w names, and the patch must follow it.

Moving from the first sizing
----------------------------

The re-sizing was signed off with ``signoff run signoff/fcamp.toml`` (SIGNOFF PASS, faults 7 of 7 with the entries for the new parts of fcsize). The same run on commit 51f2606, the first sizing, also passed. The rows that moved, worst corner or sample:

==========================  =========================  ======================  ==========
row                         first sizing               fcsize                  limit
==========================  =========================  ======================  ==========
gbw                         11.48 MHz, ss_hot          11.79 MHz, ss_hot       10
gbw_cm_ends                 10.53 MHz                  10.77 MHz               10
pm                          80.55 degrees, ff_cold     77.01 degrees, ff_cold  60
slew_fall_mc                10.80 V/us                 11.12 V/us              10
slew_rise_mc                11.79 V/us                 11.36 V/us              10
swing_low                   0.387 V, ss_hot            0.354 V, ss_hot         at most 0.5
swing_high                  4.563 V, sf_hot            4.603 V, sf_hot         4.5
supply_current              0.406 mA                   0.422 mA                at most 1
wakeup                      0.435 us                   0.554 us                at most 5
gain                        103.1 dB, ss_hot           103.8 dB, ss_hot        66
gain_swing_low (stretch)    53.99 dB, sf_hot           59.37 dB, sf_hot        66
gain_swing_high (stretch)   47.73 dB, sf_hot           51.69 dB, sf_hot        66
offset_sigma (stretch)      2.86 mV, 30 samples        1.74 mV, 30 samples     at most 1
area                        12,988 um2                 20,478 um2
==========================  =========================  ======================  ==========

The wider M4 to M11 give the swing and the gain at the swing ends more room. The fall of the offset sigma in the table is chance. Both figures are over the same 30 samples, where a sigma has a relative standard error of about 13%. On the schematic netlists at tt, 300 samples on seed 3001 give 2.49 mV for the first sizing (commit 51f2606) and 2.37 mV for fcsize's (commit 7bcdd4f), a difference of 5% against a standard error of about 4% for each (``signoff sim signoff/fcamp.toml offset --schematic --corner tt --samples 300 --seed 3001`` on each commit). The same command with the project's 30 samples gives 2.34 mV and 2.22 mV. signoff renumbers the devices of an extracted netlist, which is the likely reason that the same seeds give other figures there. No run has tested that. They also add capacitance at the folding and mirror nodes, so the phase margin fell by 3.5 degrees. The supply current rose by 16 uA. The half-width fault gives 9.20 MHz at ss_hot, against 8.70 MHz before. It is still caught by spec:gbw. Wake-up is slower because pb1 and pb2 drive wider gates.

Schematic runs at every corner
------------------------------

Each bench was run on the schematic netlist of commit 67578c4, before the mend of the gain against output level, at the five corners with ``signoff sim signoff/fcamp.toml BENCH --schematic --samples 0``.

=========================  ======  ======  =======  ======  =======  ============
figure                     tt      ss_hot  ff_cold  sf_hot  fs_cold  limit
=========================  ======  ======  =======  ======  =======  ============
ac.gain_db                 107.0   103.7   109.2    104.1   109.0    at least 66
ac.gbw_mhz                 15.53   12.00   19.35    11.97   19.70    at least 10
ac.pm_deg                  80.4    81.1    79.9     80.9    79.9     at least 60
slew.sr_rise (V/us)        12.78   12.88   12.58    12.64   13.09    at least 10
slew.sr_fall (V/us)        12.06   12.19   11.84    11.98   12.31    at least 10
swing.vout_min (V)         0.286   0.355   0.239    0.350   0.242    at most 0.5
swing.vout_max (V)         4.677   4.604   4.728    4.603   4.729    at least 4.5
swing.gain_lo_db           64.7    59.5    66.9     59.3    68.1     66 (stretch)
swing.gain_hi_db           55.5    52.0    56.9     51.7    57.3     66 (stretch)
supply.idd_ma              0.418   0.422   0.416    0.417   0.425    at most 1.0
supply.idd_pd_ua           0.0001  0.0016  0.0001   0.0066  0.0001   at most 1.0
wake.twake_us              0.492   0.494   0.483    0.502   0.470    at most 5
offset.vos_mv              -0.11   -0.15   -0.10    -0.19   -0.07    (systematic)
=========================  ======  ======  =======  ======  =======  ============

The same ac runs at 1.5 V and 3.5 V of common mode, at -40 C and 125 C on every corner (the row gbw_cm_ends), give GB of at least 11.1 MHz. Their gain falls to between 67.2 dB and 70.6 dB at a 3.5 V output, where M7P leaves saturation, and to between 77.9 dB and 80.9 dB at 1.5 V, where M9P does. These runs led to the own row cross_gain_out and the mend of section Gain against output level.

Design checks
-------------

``tclsh design/fcamp/checks/run.tcl cascode`` runs a follower step of 1.5 V to 3.5 V at the five corners and prints the current of the starved cascode (M6 on the rising edge, M7 on the falling edge) when the output crosses 2.5 V. The hand figure is I4 - I3 = 32 uA. On commit a801b6d:

=======  =============  ==============  ============  ============
corner   M6 rising      M7 falling      sr_rise       sr_fall
=======  =============  ==============  ============  ============
tt       50.0 uA        37.6 uA         14.04 V/us    12.44 V/us
ss_hot   49.9 uA        38.8 uA         14.12 V/us    12.50 V/us
ff_cold  49.4 uA        37.1 uA         13.88 V/us    12.33 V/us
sf_hot   50.4 uA        38.9 uA         14.01 V/us    12.36 V/us
fs_cold  48.9 uA        36.7 uA         14.11 V/us    12.56 V/us
=======  =============  ==============  ============  ============

M4 and M5 carry about 3% more than 172 uA (section Hand figures against simulation), which accounts for about 5 uA of the excess over the hand figure. On commit 78050f7, with 13 tail units, both cascodes kept 43.7 uA to 46.0 uA against a hand figure of 30 uA. The two edges differ by about 12 uA.

The same check prints the dip of the tail current at the middle of the falling edge, against its value settled before the edge, and the dip of nb1. While the output falls, the tail node follows it at about 12 V/us, and the gate-to-drain capacitance of M3 pulls nb1 down, which MB1 can only restore at its own gm (about 117 uS). The dip read from nb1 through gm3 accounts for 94% to 95% of the simulated one:

=======  ================  =============  ==================
corner   I3 dip, falling   nb1 dip        gm3 times nb1 dip
=======  ================  =============  ==================
tt       11.7 uA           6.76 mV        11.1 uA
ss_hot   11.2 uA           8.22 mV        10.5 uA
ff_cold  12.2 uA           5.67 mV        11.6 uA
sf_hot   11.3 uA           8.39 mV        10.8 uA
fs_cold  12.3 uA           5.62 mV        11.5 uA
=======  ================  =============  ==================

The dip is why the falling slew falls shorter of I3 / CL than the rising one. On the netlist of commit 969e810 the same check at tt gives a dip of 8.6 uA, of which nb1 explains 4.4 uA. The rest is likely the falling VDS of M3 at L = 1 um, which no run has separated. The wider and longer M3 of the mend moved the larger part of the dip to nb1, and the falling slew's shortfall against I3 / CL grew from 5% to 11%. A capacitor on nb1 would have to hold it through the whole edge, about 20 pF against the 117 uS of MB1, so none is fitted. The 3sigma rows hold with this dip.

``tclsh design/fcamp/checks/run.tcl cmrange ss -40 tt 27 ff -40 fs -40 ss 125`` holds a follower at 1.5 V and 3.5 V and prints VDS minus VDS(sat) of M3 and I3 against its value at 2.5 V. On commit a801b6d the margin at 1.5 V is 0.28 V at ss and -40 C, 0.25 V at fs and -40 C and 0.33 V at tt, with I3 within 2.2% of its mid-range value (7.2% on commit 78050f7, with M3 at L = 1 um). fcsize's step 6 sized M3 for 0.24 V at ss and -40 C. These two checks run on the schematic netlist in the kit's hs compatibility mode, as signoff's runs do, and are not re-simulated by signoff. The slew rows are.

Sign-off
--------

``signoff run signoff/fcamp.toml -j 4`` on commit 37a442b ended in SIGNOFF PASS, with every binding row and the own rows gbw_cm_ends, cross_gain_out and the eight rows of section Tail current over mismatch met on the extracted netlist, and faults 8 of 8. It took 58 min 17 s of wall time on four cores while other simulations shared the machine, so it says little of the time in CI, which .ci/run records. The swing bench, with its runs at 4.5 V and 5.5 V for cross_gain_out, is most of the time.

The rows that moved, worst corner or sample, against the run on commit 78050f7:

==========================  ==========================  ==========================  ==========
row                         commit 78050f7              commit 37a442b              limit
==========================  ==========================  ==========================  ==========
gain                        101.6 dB, ss_hot            105.6 dB, ss_hot            66
gbw                         11.85 MHz, ss_hot           12.03 MHz, ss_hot           10
gbw_cm_ends                 10.93 MHz                   11.40 MHz, ss_hot 1.5 V     10
pm                          75.55 degrees, ff_cold      74.21 degrees, ff_cold      60
slew_rise                   not listed                  14.11 V/us, fs_cold         10
slew_fall                   not listed                  11.94 V/us, ff_cold         10
slew_fall_mc                11.27 V/us                  11.55 V/us, sample 10       10
slew_rise_mc                11.82 V/us                  13.45 V/us, sample 10       10
swing_low                   0.353 V, ss_hot             0.344 V, ss_hot             at most 0.5
swing_high                  4.617 V, ss_hot             4.628 V, ss_hot             4.5
supply_current              0.421 mA, sf_hot            0.418 mA, ss_hot            at most 1
supply_current_mc           not listed                  0.437 mA, sample 15         at most 1
wakeup                      0.655 us, sf_hot            0.847 us, sf_hot            at most 5
cross_gain_out              71.16 dB, ff_cold, 5.5 V    70.97 dB, ff_cold, 5.5 V    66
gain_swing_low (stretch)    58.88 dB, ss_hot            59.90 dB, ss_hot            66
gain_swing_high (stretch)   57.15 dB, sf_hot            58.09 dB, ss_hot            66
offset_sigma (stretch)      2.09 mV, 30 samples         2.15 mV, 30 samples         at most 1
area                        30,530 um2                  31,782 um2
==========================  ==========================  ==========================  ==========

slew_fall_mc gained 2.5% for 7.7% more tail current, for the reason given under Design checks. Wake-up is 0.19 us slower. The gates on nb1 (M3, MB1, MB2, MB5 and MB16) now have 4.4 times their former area, which would explain it, though no run separates the cause. The planted fault half_input_pair_w was caught by spec:gbw at 9.25 MHz at ss_hot. Three stretch rows are missed and listed in ``signoff/pending``, each under its own row.

``signoff run signoff/fcamp.toml -j 4`` on commit dcfefe3, with 16 tail units and a GB target of 15.5 MHz (section Targets at the 4.5 V crossings), ended in SIGNOFF PASS with faults 11 of 11, while the crossing study shared the machine. The rows that moved, worst corner or sample, against .ci/run on commit b6e7e33, which has the layout and benches of commit a826b55 and wire resistance:

==========================  ==========================  ==========================  ==========
row                         commit b6e7e33              commit dcfefe3              limit
==========================  ==========================  ==========================  ==========
gbw                         12.00 MHz, ss_hot           12.79 MHz, ss_hot           10
gbw_cm_ends                 11.38 MHz, ss_hot 1.5 V     12.11 MHz, ss_hot 1.5 V     10
pm                          73.39 degrees, ff_cold      72.75 degrees, ff_cold      60
slew_rise                   14.11 V/us, fs_cold         17.55 V/us, fs_cold         10
slew_fall                   11.93 V/us, fs_cold         13.01 V/us, ff_cold         10
supply_current              0.419 mA, ss_hot            0.471 mA, ss_hot            at most 1
supply_current_mc           0.438 mA, sample 15         0.491 mA, sample 9          at most 1
wakeup                      0.845 us, sf_hot            0.935 us, sf_hot            at most 5
cross_gain_out              70.77 dB, ff_cold, 5.5 V    70.25 dB, ff_cold, 5.5 V    66
cross_gbw_3sigma            11.66 MHz, ss_hot           12.48 MHz, ss_hot           11
cross_slew_rise_3sigma      12.85 V/us, fs_cold         16.27 V/us, fs_cold         11
cross_slew_fall_3sigma      11.14 V/us, fs_cold         12.21 V/us, fs_cold         11
gain_swing_high (stretch)   57.38 dB, ss_hot            56.92 dB, ss_hot            66
offset_sigma (stretch)      2.15 mV, 30 samples         2.29 mV, 30 samples         at most 1
area                        31,782 um2                  34,246 um2
==========================  ==========================  ==========================  ==========

The gain at 2.5 V (104.1 dB at ss_hot), the swing ends (0.359 V and 4.618 V at ss_hot) and gain_swing_low (58.31 dB) moved by 0.5 dB, 5 mV and 0.03 dB or less. The falling slew at three sigma keeps 11% over its bar at fs_cold, against 1.3% before. The planted fault half_input_pair_w was caught by spec:gbw at 9.62 MHz at ss_hot. The two offset sigmas are from different samples of 30 each, where a sigma has a relative standard error of about 13%, so the sizes show no change in offset.

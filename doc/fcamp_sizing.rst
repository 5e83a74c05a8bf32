Sizing of fcamp
===============

Every size of fcamp comes from ``specs/fcamp.spec`` through fcsize in its sky130 mode (doc/fcsize.rst). fcsize runs the nine steps of the reference (Design Approach for the Folded-Cascode Op Amp) on square-law constants extracted from the kit's models, sizes the bias network, the protection cascodes and the power-down switches from the same currents, and writes W, L and nf into the schematic. ``make sizing`` draws the schematic into ``build/sizing/fcamp.sch`` and sizes it there, and the [[rebuilt]] entry of ``signoff/fcamp.toml`` holds the committed ``design/fcamp/fcamp.sch`` equal to it. The netlist and the layout are built from the committed schematic, so a fault planted in it reaches both. fcsize's report is written to ``build/sizing/fcamp.txt``.

Unless another run is named, the figures below come from runs on commit 67578c4, the first sized by fcsize.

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
===================  ============  ============  ============

The first sizing used 103 uA/V2 and 43 uA/V2 from a fit at overdrives of 0.15 V and 0.35 V, and took gm1 as 0.9 of its square-law value to allow for moderate inversion. The fit over the design's own densities gives the model's gm within 2% at the input pair's density, so that factor is gone.

Steps
-----

=====  =====================================  =================================================================
step   relation and target                    result
=====  =====================================  =================================================================
1      I3 = SR CL, SR target 13 V/us          I3 = 130 uA, 13 units of ibias
2      I4 = I5 = 1.23 I3                      I4 = 160 uA, 95 uA in each cascode branch
3      VSD(sat) of 0.13 V at I4               S4 to S7 = 533
4      VDS(sat) of 0.11 V at I4               S8 to S11 = 321
5      GB target 15 MHz at tt                 gm1 = 942 uS, S1 = 82.9
6      Vin(min) = 1.5 V at ss and -40 C       VT1 = 1.011 V at the tail's VSB of 0.378 V, S3 = 107 with 0.24 V of margin
7      Vin(max) = 3.5 V                       S4 of at least 1.8, so step 3 sets S4
8      gain at an output of 2.5 V             R up 461 Mohm, R down 2,688 Mohm, Avd = 212,400 V/V (106.5 dB)
9      supply current                         0.380 mA, 1.90 mW, reference branches and ibias included
=====  =====================================  =================================================================

The saturation voltages of steps 3 and 4 are below the reference's half-headroom split because the 0.5 V at each rail must hold at ss and 125 C. fcsize sizes M6 to M11 for the whole of I4, which they carry while slewing, as the reference does. The first sizing had sized them at I6 and had made M6 and M7 half as wide and M8 to M11 less than half. The GB target of 15 MHz puts GB at ss_hot near the middle of the plan's window of 11 MHz to 13 MHz. fcsize prints 11.54 MHz for the pair as sized and 8.16 MHz with half its W.

Device sizes
------------

Every length is 1 um unless given. The table is fcsize's report.

===========  ======  ==============  ==========  ==================================================================
device       type    W (um)          nf          basis
===========  ======  ==============  ==========  ==================================================================
M1, M2       nfet    82.88           4           step 5
M3           nfet    107.12          13          step 6, 13 units of MB1
M4, M5       pfet    533.5           22          step 3
M6, M7       pfet    533.5           22          step 3
M8 to M11    nfet    320.6           14          step 4
M6P, M7P     pfet    111.42          6           triode drop of 12 mV at an output of 4.74 V
M8P, M9P     nfet    50.4            4           triode drop of 12 mV at an output of 0.22 V
MB1          nfet    8.24            1           the ibias diode, one tail unit
MB2, MB5     nfet    16.48, 8.24     2, 1        sinks of the pb1 and pb2 branches
MB3, MB4     pfet    66.72, 112.45   3, 5        M4 and M6 at 20 uA, the cascoded pb1 reference
MB6          pfet    5.70            1           M4 at 10 uA, 5.9 times narrower, for 0.23 V across M4 and M5
MB7          pfet    56.22           3           M6 at 10 uA, diode
MB8, MB9     pfet    33.36, 56.22    2, 3        M4 and M6 at 10 uA, source of the nb2 branch
MB10         nfet    33.78           2           M8 at 10 uA, diode
MB11         nfet    3.04            1           M10 at 10 uA, 11.1 times narrower, for 0.21 V across M10 and M11
MB12, MB13   pfet    16.68, 28.10    1, 2        M4 and M6 at 5 uA, source of the nb3 stack
MB14, MB15   nfet    1.71, L 4       1           two diodes for nb3 = 2.95 V
MB16         nfet    8.24, L 2       1           one unit of MB1 at twice its length, the 5 uA sink for pb3
MB17, MB18   pfet    2.27, L 2       1           two diodes for pb3 = 1.70 V
MPD1         pfet    2.32, L 0.5     1           pd inverter, KP'n / KP'p times MPD2
MPD2 to 9    both    1, L 0.5        1           pd inverter, series switch MPD3 and the clamps
===========  ======  ==============  ==========  ==================================================================

Hand figures against simulation
-------------------------------

``bin/fcsize verify specs/fcamp.spec --process sky130 --schematic design/fcamp/fcamp.sch`` simulates the schematic at tt and prints:

==================  =====================  =====================  ================
figure              hand                   simulated              ratio or error
==================  =====================  =====================  ================
gm1                 942.5 uS               1,023 uS               1.086
GB                  15.00 MHz              15.53 MHz              1.035
gain                212,400 V/V            224,600 V/V            1.057
slew rate, rising   13.00 V/us             12.78 V/us             0.983
slew rate, falling  13.00 V/us             12.06 V/us             0.927
supply current      379.8 uA               418.4 uA               1.102
nb1, pb1, pb2       0.920, 3.908, 3.639 V  0.925, 3.874, 3.663 V  within 35 mV
fr, sr              4.770, 0.210 V         4.805, 0.185 V         within 35 mV
nb2, mg, tail       1.118, 0.833, 1.237 V  1.091, 0.844, 1.243 V  within 27 mV
nb3, pb3            2.950, 1.700 V         3.077, 1.721 V         +127 mV, +21 mV
mr, cr              1.539, 3.307 V         1.644, 3.344 V         +105 mV, +37 mV
==================  =====================  =====================  ================

Every pair is within its tolerance (15%, 40% for the gain, 0.15 V for a node). The loosest is nb3. Its two diodes run at about 0.6 V of overdrive, far above the fit window, where the square law overstates the current, so the stack settles 0.13 V above its target. M9P's source node mr follows it. The supply current is 10% above the hand figure, mostly from the mirrors' VDS. ``tests/fcsize_verify.test`` runs the same comparison in CI.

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
offset_sigma (stretch)      2.86 mV                    1.74 mV                 at most 1
area                        12,988 um2                 20,478 um2
==========================  =========================  ======================  ==========

The wider M4 to M11 give the swing and the gain at the swing ends more room, and the larger M10 and M11 cut the offset sigma. They also add capacitance at the folding and mirror nodes, so the phase margin fell by 3.5 degrees. The supply current rose by 16 uA. The half-width fault gives 9.20 MHz at ss_hot, against 8.70 MHz before. It is still caught by spec:gbw. Wake-up is slower because pb1 and pb2 drive wider gates.

Schematic runs at every corner
------------------------------

Each bench was run on the schematic netlist at the five corners with ``signoff sim signoff/fcamp.toml BENCH --schematic --samples 0``.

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

The same ac runs at 1.5 V and 3.5 V of common mode, at -40 C and 125 C on every corner (the row gbw_cm_ends), give GB of at least 11.1 MHz. Their gain falls to between 67.2 dB and 70.6 dB at a 3.5 V output, where M7P leaves saturation, and to between 77.9 dB and 80.9 dB at 1.5 V, where M9P does. Neither is a row of the specification, whose gain row is at 2.5 V.

Design checks
-------------

``tclsh design/fcamp/checks/run.tcl cascode`` runs a follower step of 1.5 V to 3.5 V at the five corners and prints the current of the starved cascode (M6 on the rising edge, M7 on the falling edge) when the output crosses 2.5 V. The hand figure is I4 - I3 = 30 uA.

=======  =============  ==============  ============  ============
corner   M6 rising      M7 falling      sr_rise       sr_fall
=======  =============  ==============  ============  ============
tt       32.1 uA        33.3 uA         13.00 V/us    12.36 V/us
ss_hot   30.9 uA        30.7 uA         12.99 V/us    12.41 V/us
ff_cold  34.0 uA        35.7 uA         12.91 V/us    12.24 V/us
sf_hot   32.8 uA        33.4 uA         12.73 V/us    12.17 V/us
fs_cold  31.4 uA        33.0 uA         13.44 V/us    12.75 V/us
=======  =============  ==============  ============  ============

``tclsh design/fcamp/checks/run.tcl cmrange ss -40 tt 27 ff -40 fs -40 ss 125`` holds a follower at 1.5 V and 3.5 V and prints VDS minus VDS(sat) of M3 and I3 against its value at 2.5 V. At 1.5 V the margin is 0.27 V at ss and -40 C, 0.24 V at fs and -40 C and 0.33 V at tt, with I3 within 5.3% of its mid-range value. fcsize's step 6 sized M3 for 0.24 V at ss and -40 C. These two checks are not re-simulated by signoff. The slew rows are.

Sign-off
--------

``signoff run signoff/fcamp.toml`` ended in SIGNOFF PASS with every binding row met on the extracted netlist at the five corners and over 30 mismatch samples, and faults 7 of 7. The tightest figures were GB of 11.79 MHz at ss_hot, GB of 10.77 MHz at fs_cold, 125 C and a 1.5 V common mode, a falling slew rate of 11.12 V/us in the worst mismatch sample and vout_max of 4.603 V at sf_hot. The planted fault half_input_pair_w was caught by spec:gbw at 9.20 MHz. Three stretch rows are missed: gain_swing_low (59.37 dB at sf_hot), gain_swing_high (51.69 dB at sf_hot) and offset_sigma (1.74 mV).

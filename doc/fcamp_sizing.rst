Sizing of fcamp
===============

fcamp was sized by the nine steps of the reference (Design Approach for the Folded-Cascode Op Amp) with square-law constants measured from the kit's models, then checked at every corner on the schematic. ``tclsh design/fcamp/size.tcl`` holds the calculation and writes W, L and nf into ``design/fcamp/fcamp.sch``. fcsize (doc/fcsize.rst) runs the same nine steps, but it does not yet take its constants from the kit's models or size the bias network, so the script stays until it does.

Schematic
---------

The schematic is drawn as the reference's figure of the folded cascode. The input pair M1 and M2 and the tail M3 sit at the bottom centre. The folded branches stand on either side, from vdd down: M4 and M5, the cascodes M6 and M7, the protection cascodes M6P and M7P, then M8P and M9P, M8 and M9, and the mirror M10 and M11 on vss. The drains of the input pair are wired up to the folding nodes fl and fr, the mirror gates to mg, and the output leaves the right branch between M7P and M9P. The bias network stands to the left with one column for each reference (nb1, pb1, pb2, nb2, nb3, pb3), and the power-down inverter and the clamps form a third group below it. Bias and power-down nets reach the core through net labels.

``tclsh design/fcamp/draw.tcl`` types out the drawing with placeholder sizes, and ``tclsh design/fcamp/size.tcl`` then writes the sizes into it in place. The writer (``fcsize::schematic::write``) changes only the W, L and nf values of the named devices. It stops with the file unchanged when a sized device is absent from the schematic or a device of the schematic is not sized. ``make drawing`` repeats both steps into ``build/drawing/fcamp.sch``, and the [[rebuilt]] entry of ``signoff/fcamp.toml`` holds the committed schematic equal to it.

The drawn schematic replaced a generated grid of 42 devices with a label on every pin. Its netlist was compared with the grid's netlist (commit f72504a) before the change was committed. netgen 1.5.321 with the kit's setup file reported "Circuits match uniquely" with no property error, and the sorted device lines of the two netlists are identical, so the devices, sizes and nets are unchanged. ``signoff run signoff/fcamp.toml`` on the drawn schematic ended in SIGNOFF PASS, and its ``spec/values.csv`` (357 lines, every figure at every corner and sample) is byte-identical to that of the same run on commit f72504a.

Process constants
-----------------

``ngspice -b design/fcamp/constants.sp`` sweeps one device of each type (W = 10 um, L = 1 um, VDS = 2.5 V, tt, 27 C) and fits the square root of the drain current at overdrives of about 0.15 V and 0.35 V. It also prints gds/ID at 10 uA/um.

=====================  ==========  ==========
constant               nfet        pfet
=====================  ==========  ==========
KP'                    102.8 uA/V2  43.4 uA/V2
VT                     0.765 V     0.977 V
gds/ID at VDS 0.3 V    0.50 1/V    0.32 1/V
gds/ID at VDS 3.0 V    0.017 1/V   0.042 1/V
=====================  ==========  ==========

size.tcl uses 103 uA/V2 and 43 uA/V2. The plan's budgets quote 107 uA/V2, 45 uA/V2, 0.77 V and 0.98 V from a fit over another overdrive range, within 4% of these.

Steps
-----

The figures are those that ``tclsh design/fcamp/size.tcl`` prints.

====  =====================================  ===============================================================
step  relation and target                    result
====  =====================================  ===============================================================
1     I3 = SR CL, SR target 13 V/us          I3 = 130 uA
2     I4 = I5 = 1.23 I3                      I4 = 160 uA, 95 uA in each cascode branch
3     VSD(sat) of 0.13 V on the square law   S4 = S5 = 440, S6 = S7 = 261
4     VDS(sat) of 0.11 V on the square law   S8 to S11 = 152
5     GB target 14.5 MHz at tt               gm1 = 911 uS, S1 = 76.5 with gm1 taken as 0.9 of its square-law value
6     Vin(min) = 1.5 V, VT1 = 0.90 V          S3 of at least 11.4, and 104 taken
7     Vin(max) = 3.5 V                       S4 of at least 1.4, so step 3 sets S4
8     gain, gds/ID at each device's VDS      Rout = 5.3 Mohm, Avd = 4,870 V/V without the protection cascodes
9     dissipation                            1.95 mW at 5 V, reference branches included
====  =====================================  ===============================================================

The saturation voltages of steps 3 and 4 are below the reference's half-headroom split because the 0.5 V at each rail must hold at ss and 125 C, where the model's saturation voltages are 0.21 V (M5) and 0.16 V (M11) for the sizes taken. In moderate inversion the input pair gives less gm than the square law, so S1 is raised by 1/0.9 squared to keep GB at ss_hot in the 11 MHz to 13 MHz window of the plan. The tail source is 13 units of the 8/1 bias diode MB1 (S3 = 104, nine times step 6's minimum) to keep M3 saturated at a 1.5 V common mode at ss and -40 C, where VT1 rises.

Device sizes
------------

Every length is 1 um unless given.

===========  ======  ========  ====  =====================================================
device       type    W (um)    nf    basis
===========  ======  ========  ====  =====================================================
M1, M2       nfet    80        10    step 5
M3           nfet    104       13    13 units of MB1
M4, M5       pfet    440       20    step 3
M6, M7       pfet    260       10    step 3 at the cascode current
M6P, M7P     pfet    120       6     triode drop of about 40 mV at a 4.5 V output
M8P, M9P     nfet    60        4     triode drop below 20 mV at a 0.5 V output
M8, M9       nfet    150       10    step 4
M10, M11     nfet    150       10    step 4
MB1          nfet    8         1     10 uA bias diode
MB2          nfet    16        2     20 uA sink for the pb1 reference
MB3, MB4     pfet    55        4     M4 and M6 at 20 uA, same current density
MB5          nfet    8         1     10 uA sink for the pb2 replica
MB6          pfet    4.6       1     M4 at 10 uA, six times narrower (sets the VSD margin of M4 and M5)
MB7          pfet    27.4      2     M6 at 10 uA, diode
MB8, MB9     pfet    27.5      2     M4 and M6 at 10 uA, source for the nb2 replica
MB10         nfet    15.8      1     M8 at 10 uA, diode
MB11         nfet    2.63      1     M10 at 10 uA, six times narrower (sets the VDS margin of M10 and M11)
MB12, MB13   pfet    13.8      1     M4 and M6 at 5 uA, source for nb3
MB14, MB15   nfet    2, L 4    1     diode stack for nb3, near 3 V
MB16         nfet    8, L 2    1     about 5 uA sink for pb3
MB17, MB18   pfet    2, L 2    1     diode stack for pb3, near 1.7 V
MPD1, MPD2   both    2 and 1, L 0.5   1   pd inverter
MPD3         nfet    4, L 0.5  1     series switch in the ibias path
MPD4 to 9    both    1, L 0.5  1     clamps of nb1, nb2, nb3 to vss and pb1, pb2, pb3 to vdd
===========  ======  ========  ====  =====================================================

The protection cascode gates come from two-diode stacks with long channels, which hold nb3 between 2.81 V and 3.08 V and pb3 between 1.60 V and 1.77 V over the five corners. A first version with three short diodes put nb3 at 3.4 V and pb3 at 0.9 V at tt, which left M7P and M9P in triode at a 2.5 V output and cost about 30 dB of mid-rail gain at tt.

Schematic runs at every corner
------------------------------

Each bench was run on the schematic netlist at the five corners with ``signoff sim signoff/fcamp.toml BENCH --schematic --samples 0`` on commit 0e79c5d.

=========================  ======  ======  =======  ======  =======  ============
figure                     tt      ss_hot  ff_cold  sf_hot  fs_cold  limit
=========================  ======  ======  =======  ======  =======  ============
ac.gain_db                 106.6   103.1   108.9    103.6   108.5    at least 66
ac.gbw_mhz                 15.11   11.66   18.84    11.65   19.15    at least 10
ac.pm_deg                  83.2    83.7    82.9     83.6    83.0     at least 60
slew.sr_rise (V/us)        12.66   12.79   12.44    12.54   12.94    at least 10
slew.sr_fall (V/us)        11.93   12.08   11.71    11.88   12.16    at least 10
swing.vout_min (V)         0.313   0.387   0.262    0.382   0.264    at most 0.5
swing.vout_max (V)         4.644   4.564   4.700    4.563   4.700    at least 4.5
swing.gain_lo_db           60.1    54.1    63.0     53.9    64.2     66 (stretch)
swing.gain_hi_db           53.1    48.0    54.9     47.8    55.2     66 (stretch)
supply.idd_ma              0.403   0.406   0.400    0.401   0.410    at most 1.0
supply.idd_pd_ua           0.0001  0.0017  0.0001   0.0088  0.0001   at most 1.0
wake.twake_us              0.391   0.386   0.392    0.387   0.387    at most 5
offset.vos_mv              -0.14   -0.19   -0.11    -0.26   -0.08    (systematic)
=========================  ======  ======  =======  ======  =======  ============

GB at ss_hot is 11.7 MHz, inside the plan's window of 11 MHz to 13 MHz, so the planted half-width fault is caught (8.70 MHz at ss_hot on the extracted netlist). The same ac runs at 1.5 V and 3.5 V of common mode, at -40 C and 125 C on every corner (the row gbw_cm_ends), give GB of at least 10.82 MHz. Their gain falls to between 65.6 dB and 69.5 dB at a 3.5 V output, where M7P leaves saturation, and to between 74.7 dB and 80.5 dB at 1.5 V, where M9P does. Neither is a row of the specification, whose gain row is at 2.5 V.

Design checks
-------------

``tclsh design/fcamp/checks/run.tcl cascode`` runs a follower step of 1.5 V to 3.5 V at the five corners and prints the current of the starved cascode (M6 on the rising edge, M7 on the falling edge) when the output crosses 2.5 V. The hand figure is I4 - I3 = 30 uA.

=======  =============  ==============  ============  ============
corner   M6 rising      M7 falling      sr_rise       sr_fall
=======  =============  ==============  ============  ============
tt       33.3 uA        34.5 uA         12.64 V/us    12.04 V/us
ss_hot   31.9 uA        31.6 uA         12.82 V/us    12.23 V/us
ff_cold  35.5 uA        37.1 uA         12.43 V/us    11.83 V/us
sf_hot   34.1 uA        34.5 uA         12.53 V/us    11.93 V/us
fs_cold  32.7 uA        34.0 uA         12.95 V/us    12.33 V/us
=======  =============  ==============  ============  ============

``tclsh design/fcamp/checks/run.tcl cmrange ss -40 tt 27 ff -40 fs -40 ss 125`` holds a follower at 1.5 V and 3.5 V and prints VDS minus VDS(sat) of M3 and I3 against its value at 2.5 V. At 1.5 V the margin is 0.27 V at ss and -40 C, 0.24 V at fs and -40 C and 0.32 V at tt, with I3 within 5.3% of its mid-range value. The hand figure at tt is 1.5 V - (0.90 V + 0.13 V) - 0.16 V = 0.31 V, with VT1 raised by body effect and the square-law overdrives of M1 and of the MB1 unit.

These two figures are not re-simulated by signoff. The slew rows are.

Sign-off
--------

``signoff run signoff/fcamp.toml`` on commit 0e79c5d ended in SIGNOFF PASS with every binding row met on the extracted netlist at the five corners and over 30 mismatch samples. It took 249 s of wall time on 8 cores, and the whole of ``.ci/run`` on a clean clone took 263 s. The tightest figures were GB of 11.48 MHz at ss_hot, a falling slew rate of 10.80 V/us in the worst mismatch sample, vout_max of 4.563 V at sf_hot and GB of 10.53 MHz at fs_cold, 125 C and a 1.5 V common mode. The planted fault half_input_pair_w was caught by spec:gbw at 8.70 MHz. Three stretch rows are missed: gain_swing_low (53.99 dB at sf_hot), gain_swing_high (47.73 dB at sf_hot) and offset_sigma (2.86 mV).

lshv
====

lshv shifts the amplifier's power-down from 1.8 V logic to the 5 V domain. Its input pd_lv comes from logic on the 1.8 V supply vddl, and its output pd drives the pd input of fcamp, where high turns every bias current off. pd follows pd_lv while vddl is up. While vddl is absent, ramping up or lost, lshv holds pd high once vdd is above about 1.55 V, so that a chip whose supplies come up and go down in any order does not run the amplifier from an undefined power-down. Below that level a fast vdd ramp leaves pd behind vdd (section Results). lshv draws no current from either supply in either state but the leakage of its devices and the bias of its detector, a few nanoamperes at 27 C and at most 39 nA at 125 C and 5.5 V.

Pins
----

=====  =========  =================================================================
pin    direction  description
=====  =========  =================================================================
vdd    supply     4.5 V to 5.5 V
vss    supply     0 V, also the substrate
vddl   supply     1.62 V to 1.98 V, or absent
pd_lv  input      1.8 V logic on vddl, high powers the amplifier down
pd     output     5 V logic on vdd, high with pd_lv high and whenever vddl is absent
=====  =========  =================================================================

pd is loaded in every bench by 100 fF and by a copy of fcamp's pd inverter (MPD1 and MPD2 of fcamp, 2.32/0.5 um and 1/0.5 um).

Circuit
-------

The schematic is design/lshv/lshv.sch, drawn with its sizes by design/lshv/draw.tcl. Every device is a 5 V device (nfet_g5v0d10v5 or pfet_g5v0d10v5) but the inverter on vddl, which is made of the kit's 1.8 V devices.

======  =====  ==============  ====================================================================
device  type   W/L (um)        role
======  =====  ==============  ====================================================================
MI1     pfet   1.26/0.35       inverter on vddl, pd_lv to pd_lv_b, thin oxide, bulk on vddl
MI2     nfet   0.84/0.35       inverter on vddl, thin oxide
MN1     nfet   2/0.5           pull-down of set_b, gate on pd_lv
MN2     nfet   2/0.5           pull-down of set, gate on pd_lv_b
MP1     pfet   0.42/1          latch, pulls set_b up while set is low
MP2     pfet   0.42/1          latch, pulls set up while set_b is low
MN3     nfet   0.42/2          holds set_b low while set is high
MN4     nfet   1/0.5           detector output, pulls set_b low while vddl is absent
MO1     pfet   2/0.5           output inverter, set_b to pd
MO2     nfet   2/0.5           output inverter
MO3     pfet   3/0.5           detector output, pulls pd high while vddl is absent
MD1     nfet   4/0.5           detector, pulls lv_ok down to vddl once vddl is low
MD2     pfet   0.42/20         keeper of lv_ok
MD3     pfet   2/1             pulls lv_lost up while lv_ok is low
MD4     nfet   0.42/0.5        holds lv_ok low while lv_lost is high
MD5     nfet   21/1, 7 fingers pulls lv_lost down once vddl is up
MC1     nfet   16/2, 4 fingers holds lv_ok low while vdd ramps up
MB1-4   pfet   2/1             bias string, diode-connected
MB5-6   nfet   0.42/10         bias string, diode-connected, lv_bias on top of MB5
MC2     nfet   2/2             holds lv_bias against coupling
======  =====  ==============  ====================================================================

The level shifter is the usual cross-coupled pair. MN1 and MN2 are driven by pd_lv and its inverse pd_lv_b, and each pulls one node of the PMOS latch MP1 and MP2 low. pd is the inverse of set_b, so pd follows pd_lv. MN3 holds set_b low once set is high, so that set_b is never left to float with pd high while both pull-downs are off. The latch PMOS are weak, because the pull-downs see no more than vddl on their gates and must overcome them at the strongest PMOS and the weakest NMOS that the kit gives.

The detector is a second latch, on lv_ok, which is high while vddl is present, and lv_lost, its inverse. While lv_lost is high, MN4 pulls set_b low and MO3 pulls pd high, so pd is high whatever the shifter holds. Once vddl is high enough, MD5 pulls lv_lost down against MD3, and the latch turns over and holds lv_ok high through the keeper MD2. When vddl falls, MD1 turns on. Its source is on vddl and its gate on lv_bias, 1.0 V to 2.3 V above vss, so it conducts once vddl is below lv_bias by about a threshold. It pulls lv_ok down against the long keeper, MD3 pulls lv_lost up and MD4 holds lv_ok low. With vddl present MD1's gate is below its source plus a threshold, so MD1 is off, and in neither state does the detector draw current.

lv_bias is the voltage across the two NMOS of a string of six diode-connected transistors from vdd to vss. It only has to lie between a threshold above vss, so that MD1 can pull lv_ok down with vddl at 0 V, and vddl plus a threshold, so that MD1 is off with vddl present. That window is more than a volt wide, and lv_bias moves only with the logarithm of the string's current, so the current may spread over three decades: tens of picoamperes at -40 C and up to 39 nA at 125 C and 5.5 V. At -40 C the string's current is near the currents that ngspice's gmin adds to every junction, so lv_bias there is set partly by them. MC2 holds lv_bias against coupling from the switching nodes.

While vdd ramps up with vddl absent, every node starts at 0 V and every transistor is off until vdd passes a threshold. MC1 holds lv_ok near 0 V against the gate capacitance of MD3 and MO3, whose sources rise with vdd, so MD3 and MO3 turn on as soon as vdd exceeds a PMOS threshold. MD3 then pulls lv_lost up, MN4 holds set_b low and MO3 pulls pd up with vdd. The power-up state therefore does not wait for lv_bias, which builds up only as the string conducts.

Devices at the corners
----------------------

The kit's corner sections are read from the models rather than from their names. ``make lshv-devices`` runs study/devices.tcl, which takes the drain current of each device type in saturation at every process corner and temperature from the kit's models that sign-off reads (libs.tech/combined). The 5 V devices are 2/0.5 um at 5.0 V and the 1.8 V devices 1/0.15 um at 1.8 V. The last three columns are lshv's own contention: the pull-down (2/0.5 um) with its gate at 1.62 V and its drain at 5.5 V, the latch PMOS (0.42/1 um) at 5.5 V, and their ratio.

.. include:: lshv/devices.rst

sf gives the fastest 5 V NMOS and the slowest 5 V PMOS, and fs the reverse. The pull-down is therefore weakest against the latch at fs and -40 C, where the locked corner fs_cold also puts vdd at 5.5 V and vddl at 1.62 V. The design review quotes 1373 uA (sf), 1180 uA (fs) and 1276 uA (tt) for the 5 V NMOS and 649 uA (sf) and 800 uA (fs) for the 5 V PMOS at 27 C. Those figures are from libs.tech/ngspice's models: ``tclsh study/devices.tcl -models ngspice FOLDER`` gives exactly these five, and there the ratio at fs and -40 C is 1.21. The two sets of models agree in the direction of every corner, and the combined models that sign-off uses split sf from fs about half as far.

Sizing by hand
--------------

The pull-downs were sized for fs_cold from the table before any simulation. At fs and -40 C the pull-down sinks 195 uA with 1.62 V on its gate, and the latch PMOS passes 118 uA, a ratio of 1.65. The pull-down therefore takes set_b down with about 77 uA to spare. With about 20 fF on set_b (gates, junctions and wiring), the node falls through half the supply in about 20 fF x 2.75 V / 77 uA = 0.7 ns, and the regeneration of the latch then completes the edge. A latch PMOS 2.4 times as wide (1.0 um) would pass about 280 uA and stop the pull-down at fs_cold, while at sf the ratio is 2.61 and it would still switch. The planted fault wide_latch_pmos does exactly this.

The rising delay at tt, by hand: the vddl inverter takes about 0.1 ns to pull pd_lv_b down, MN1 takes set_b down in about 0.3 ns (about 180 uA to spare at 1.8 V against 20 fF), and MO1 charges the 100 fF load, fcamp's pd inverter and about 15 fF of its own through half the supply in about 0.6 ns at some 500 uA, about 1.0 ns in all. The falling edge waits for the weak MP1 to pull set_b up once MN2 has pulled set down: about 0.2 ns, 0.25 ns and 0.6 ns for these three steps, and 0.35 ns for MO2 to discharge pd, 1.4 ns in all. The extracted layout gives 0.93 ns and 1.76 ns at tt (section Results), so the hand figure of the falling edge is low by about a fifth, mostly in the charging of set_b.

Release level
-------------

The detector hands pd to pd_lv once MD5, with vddl on its gate, sinks the current of MD3, whose gate is held at vss by lv_ok while vddl is low. By hand at tt: MD3 (2/1 um) passes about 390 uA with 5 V across it (the latch PMOS of the table, 98 uA at 0.42/1 um and 5.5 V, scaled by its width and to 5.0 V), and MD5 (21/1 um) sinks that with 0.5 x 107 uA/V2 x 21 x (V - 0.77 V)^2 = 390 uA, so the release level V is 1.36 V. The release bench of ``signoff sim study/lshv.toml release --samples 0`` on the extracted layout gives 1.326 V at tt, and at the six locked corners (commit fb5b4e3):

========  ===========
corner    release (V)
========  ===========
tt        1.326
ss_hot    1.231
ff_cold   1.370
sf_cold   1.311
fs_hot    1.270
fs_cold   1.499
========  ===========

Over the 20 places of process, temperature and supply of the crossing study the release level lies from 1.118 V (sf, 125 C, 4.5 V) to 1.499 V (fs, -40 C, 5.5 V), inside the 1.0 V to 1.62 V that the design review asks for. It falls with temperature, as the threshold of MD5 does, and rises with vdd, as the current of MD3 does. Below the release level the row lv_low_hold holds pd within 0.2 V of vdd up to a vddl of 1.0 V, and above it the shift rows at 1.62 V find the shifter in control.

Results
-------

The table is written by ``make datasheet-table DESIGN=lshv`` from the values of a sign-off run on the extracted layout. The delay rows hold at every corner and over 30 mismatch samples at tt, and the 3-sigma rows over 30 samples at fs_cold.

.. include:: lshv/lshv_characteristics.rst

The delays are at most 1.49 ns rising (fs_cold, where the pull-downs fight the latch hardest) and 2.55 ns falling (ss_hot, where every device is slowest and vdd is 4.5 V). The static current peaks at 5.3 nA at fs_hot. Outside the locked corners it is largest at 125 C and 5.5 V, where ``signoff sim study/lshv.toml static --samples 0 --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --at temp=125 --at vdd=5.5 --at vddl=1.98`` gives 10 nA (ss) to 39 nA (ff) into vdd and at most 0.085 nA into vddl, on commit fb5b4e3. The bias string carries most of it: the six diode-connected transistors alone, simulated apart at ff, 125 C and 5.5 V on the schematic, draw 32 nA.

In the run of the table the row vdd_ramp_no_lv misses at sf_cold. With vdd ramped in 1 us, pd is 0.728 V below vdd as vdd passes 1.5 V, against the limit of 0.2 V. pd rises only once MO3 turns on. With MC1 holding lv_ok at about a tenth of vdd (its 32 um2 of gate against the 3.5 um2 of MD3 and MO3), MO3 turns on once nine tenths of vdd exceed the PMOS threshold, about 1.16 V at sf and -40 C, so at a vdd of about 1.3 V. There pd lags vdd by 1.17 V. It then takes about 35 ns to come within 0.2 V of vdd, while vdd rises by another 0.19 V, so it catches up at a vdd of 1.52 V. These three figures are from a copy of the seq deck at sf_cold of ``signoff run`` on commit 9c4ffd7, run to 1 us with measures of the peak of the lag and of the vdd at which it falls through 0.2 V. At the other five locked corners, and in the 10 us ramp at all six, pd stays within 0.003 V of vdd. Every other drop of pd below vdd stays under 0.002 V at the locked corners.

Section Crossings runs the shift and seq benches at every MOS corner at -40 C and 125 C, with vdd of 4.5 V and 5.5 V against vddl of 1.62 V and 1.98 V. vdd_ramp_no_lv misses at the eight places at sf and ss at -40 C, and no other row misses.

Crossings
---------

lshv's sign-off runs at the six corners of ``signoff/lshv.limits.toml``. Each ties one MOS corner to one temperature, one vdd and one vddl. The specification allows every MOS corner at temperatures from -40 C to 125 C, with vdd from 4.5 V to 5.5 V and vddl from 1.62 V to 1.98 V. The crossing study runs the shift and seq benches at every combination of the ends of these ranges, 5 x 2 x 2 x 2 = 40 places, on the layout extracted with wire resistance. The release study bench ramps vddl itself, so it runs at the 20 combinations of process, temperature and vdd.

Running the study
~~~~~~~~~~~~~~~~~

``make -j4 lshv-crossings`` runs the study. It is not part of ``make test``. Each process is two runs of ``signoff sim study/lshv.toml``, one of shift and seq together and one of release, for example:

::

    signoff sim study/lshv.toml --samples 0 -j 1 shift seq --corner ss_hot \
        --at temp=-40,125 --at vdd=4.5,5.5 --at vddl=1.62,1.98
    signoff sim study/lshv.toml --samples 0 -j 1 release --corner ss_hot \
        --at temp=-40,125 --at vdd=4.5,5.5

Every run has its own folder, ``build/lshv_crossings/CORNER/benches`` or ``build/lshv_crossings/CORNER/release``, with its printed output beside it in a ``.txt`` file of the same name. Each run uses one ngspice at a time, and make spreads the ten runs over the cores. A run that gives no value fails the target, while a row that misses is a result and does not. ``study/lshv.toml`` includes ``signoff/lshv.toml``, so the study uses the cell, the benches and the rows of sign-off, and adds the release bench. ``--samples 0`` leaves out the mismatch rows.

Corners
~~~~~~~

Each process is reached through a locked corner of that process. ``--at`` replaces the corner's temperature, vdd and vddl, and leaves its process and its R and C corner. The header of every deck shows this. The deck of ``ss_hot`` at -40 C, 4.5 V and 1.98 V, for example, begins with ``* run at ss, 4.5 V, -40 C, res high, cap high`` and sets ``.temp -40.0``, ``.param vdd=4.5`` and ``.param vddl=1.98``.

=======  ===========  ==========
process  corner       R and C
=======  ===========  ==========
tt       tt           typical
ss       ss_hot       high
ff       ff_cold      low
sf       sf_cold      low
fs       fs_hot       high
=======  ===========  ==========

The R and C corner changes no figure of lshv. lshv holds no resistor or capacitor of the kit, and signoff's R and C corners only select the kit's resistor and capacitor models. The extracted netlist holds 33 transistors of the kit (5 V and 1.8 V NMOS and PMOS) and 1452 wire resistors and 275 capacitors as plain elements, which keep one value at every corner. The study therefore needs no corner of its own.

Judging
~~~~~~~

``study/lshv_crossings.tcl`` reads every run's ``spec/values.csv`` and judges each figure against the limit of the locked row that names it.

=====================  ===============  ===============
figure                 row              limit
=====================  ===============  ===============
shift.tpd_rise_ns      delay_rise       at most 10 ns
shift.tpd_fall_ns      delay_fall       at most 10 ns
shift.pd_drop_v        high_level_drop  at most 0.2 V
seq.vdd_ramp_drop_v    vdd_ramp_no_lv   at most 0.2 V
seq.lv_loss_drop_v     lv_loss          at most 0.2 V
seq.lv_low_drop_v      lv_low_hold      at most 0.2 V
shift.voh_v            high_level       at least 4.4 V
shift.vol_v            low_level        at most 0.1 V
=====================  ===============  ===============

The first six have a column of the table of places, and every miss of the eight is named in its last column. The release level has no locked row. ``study/lshv.toml`` holds it to 1.0 V to 1.62 V in its own row, release_level, which is the range that the design review asks for in finding R25. The vdd ramp holds vddl at 0 V and the low hold ramps vddl to 1.0 V, so vdd_ramp_drop_v and lv_low_drop_v do not depend on vddl's value, and the two lines of a place that differ only in vddl repeat them.

The script stops with a message when a folder or a ``values.csv`` is missing, a row has no value at a place of the study, a value is not a number, a place lies outside the study or appears twice, or a value was simulated on the schematic. ``tests/lshv_crossings.test`` holds a case on every limit and just past it, the worst value of every row at the first and at the last place, the least and largest release level in both orders, and each kind of bad input. The planted fault lshv_crossings_first_worst of ``signoff/lshv.toml`` takes the worst value of each row at the first place, and the tests catch it.

Results
~~~~~~~

The tables below are from ``make -j4 lshv-crossings`` on commit 9c4ffd7, which took about six minutes on eight cores.

.. include:: lshv/crossings.rst

vdd_ramp_no_lv misses at the eight places at sf and ss at -40 C, and no other row misses at any place. The falling delay is longest at ss, 125 C, 4.5 V and vddl of 1.62 V (2.55 ns), which is the locked corner ss_hot. The rising delay is longest at fs, 125 C, 5.5 V and 1.62 V, which no locked corner holds. There it is 1.62 ns, against 1.49 ns at fs_cold's place (fs, -40 C, 5.5 V and 1.62 V). Both delays are nominal. Mismatch is covered by the sign-off rows delay_rise_3sigma and delay_fall_3sigma at fs_cold. The high level is vdd less at most 36 uV everywhere, so its margin at 4.5 V is the 0.1 V between the supply and the row's 4.4 V.

The vdd ramp leaves pd furthest from vdd at sf, -40 C and 5.5 V, which is the place of sf_cold, 0.728 V. At ss and -40 C it leaves 0.587 V at 5.5 V and 0.489 V at 4.5 V, and at sf and -40 C with 4.5 V it leaves 0.289 V. Copies of the study's seq decks at these four places, run to 1 us as in section Results, put the vdd at which pd comes within 0.2 V of vdd between 1.503 V (sf, 4.5 V) and 1.547 V (ss, 5.5 V). At the other 32 places pd stays within 0.006 V of vdd. The release level lies between 1.118 V (sf, 125 C, 4.5 V) and 1.499 V (fs, -40 C, 5.5 V), which keeps 0.118 V above 1.0 V and 0.121 V below 1.62 V. It rises by 0.09 V to 0.11 V from 4.5 V to 5.5 V of vdd at every process and temperature, and falls by 0.10 V to 0.14 V from -40 C to 125 C.

Not run at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

- The static and nolv benches but at 125 C and 5.5 V (section Results), so the rows static_current, static_current_lv, no_lv_level, no_lv_level_drop and no_lv_current are judged at the locked corners and at those five places only.
- Mismatch at any crossing.
- Temperatures and supplies inside the ranges, and loads other than 100 fF.
- fcamp_ls, which holds lshv beside fcamp.

Faults
------

Each fault is a patch of the committed schematic that ``signoff run`` plants in a copy, builds (netlist and layout) and judges on one row.

==================  ======  ====================================================  =====================
fault               review  patch                                                 row that fails
==================  ======  ====================================================  =====================
no_vddl_detector    R5      gates of MN4 and MO3 tied to their off rails          lv_loss
weak_vddl_detector  R24     MD1 0.42/20 um, about 1/400 of its W/L                lv_loss
no_power_up_hold    R24     gate of MC1 tied to vss                               vdd_ramp_no_lv
wide_latch_pmos     R23     MP1 and MP2 1.0 um wide                               delay_fall
latch_pmos_3sigma   R27     MP1 and MP2 0.85 um wide                              delay_fall_3sigma
==================  ======  ====================================================  =====================

no_vddl_detector leaves the latch to itself with vddl absent. The operating points of the nolv bench still find pd high at every corner, because the DC solution of the bare latch with MN3 is pd high, so the row no_lv_level does not show the missing detector. The loss of vddl with pd low does: the latch keeps its state and pd stays low. weak_vddl_detector passes every operating point with vddl at 0 V and fails once vddl is lost, because MD1 no longer overcomes the keeper. The vdd ramp holds pd high without MD1, through MC1 and MO3, so a weak MD1 cannot fail vdd_ramp_no_lv, and no_power_up_hold covers that row instead. While vdd_ramp_no_lv misses at sf_cold without any fault, no_power_up_hold can catch nothing, and it stays open in signoff/pending. wide_latch_pmos stops the pull-down at fs_cold, where pd then never falls, while the other five corners switch. latch_pmos_3sigma leaves the nominal fs_cold at 5.5 ns, under the limit, while one mismatch sample of the 30 there never falls, so the mean plus three sigma is 31.5 ns. A delay that does not come within its window is given the whole window (about 50 ns), a lower bound that fails its row, so that these faults fail their rows with a value.

Comparison with the kit's level shifter
---------------------------------------

The kit's high-voltage standard-cell library sky130_fd_sc_hvl has a low-to-high level shifter, sky130_fd_sc_hvl__lsbuflv2hv_1. The library is not installed on this machine, and no file of it was read. Its published Liberty timing gives, into 0.1 pF, 1.99 ns rising and 1.13 ns falling at its typical corner (3.3 V and 1.8 V, 25 C), and 2.13 ns and 1.48 ns at 5.5 V and 1.6 V, 100 C, in 86 um2. None of its four variants holds its output high with the low supply off.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - figure
     - lsbuflv2hv_1, published
     - lshv, extracted, into 0.1 pF and fcamp's pd inverter
   * - rising delay
     - 1.99 ns at 3.3 V, 1.8 V and 25 C
     - 0.93 ns at 5.0 V, 1.8 V and 27 C
   * - falling delay
     - 1.13 ns at 3.3 V, 1.8 V and 25 C
     - 1.76 ns at 5.0 V, 1.8 V and 27 C
   * - delays at the far corners
     - 2.13 ns and 1.48 ns at 5.5 V, 1.6 V and 100 C
     - at most 1.49 ns and 2.55 ns over the six locked corners
   * - static current
     - not read
     - at most 5.3 nA at the six locked corners, 39 nA at 125 C and 5.5 V
   * - pd with vddl absent
     - not held
     - held within 0.05 V of vdd once vdd is above about 1.55 V
   * - area
     - 86 um2
     - 1798 um2

lshv's rising edge is about twice as fast as the library cell's, and its falling edge about one and a half times as slow, set by the weak latch PMOS that charges set_b. The detector, its bias string and the power-up hold are what the library cell lacks, and they take most of lshv's area.

Layout
------

layout/lshv.tcl places lshv on the lay:: library (doc/layout.rst, which gives its rows). The cell is 26.56 um by 67.70 um, 1798 um2, about 21 times the library cell's area. The rows are ordered to keep set_b and set short: 8.0 fF and 6.4 fF of wiring. It is clean in Magic's full rules and the kit's KLayout deck, matches its schematic with sizes, and its LEF is committed as lef/lshv.lef.

Limitations
-----------

The following were not run or are not held by any row:

- A vddl that falls slowly. lv_loss falls in 1 us. MD1 turns on once vddl is about a threshold below lv_bias, whatever the rate, so a slow fall should turn the detector over at the same vddl, but no slower fall was simulated.
- A vddl left floating, glitches on pd_lv, and vddl up with vdd at 0 V.
- An intermediate pd on fcamp's bias clamps, and the current of fcamp's pd inverter while pd is between the rails.
- Mismatch of the release level and of the sequencing rows. The mismatch runs are the delay rows only.
- The bias string at -40 C carries tens of picoamperes, near ngspice's gmin currents, so the simulated lv_bias there depends on them. Junction leakage on the chip at -40 C is smaller still, and would raise lv_bias, which the window allows.

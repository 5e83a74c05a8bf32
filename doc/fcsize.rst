fcsize
======

fcsize sizes a folded-cascode operational amplifier by the nine steps of Design Approach for the Folded-Cascode Op Amp. It reads an op-amp specification and a set of square-law constants, runs the steps on them, and prints the currents, the size ratios S = W/L of M1 to M11 and the figures of each step. With the constants of the kit's models (the sky130 mode) it also sizes the bias network, the protection cascodes and the power-down switches of fcamp, and writes every W, L and nf into the schematic. It is a Tcl 8.6 package (``fcsize/``, ``package require fcsize``) with the command ``bin/fcsize``, and needs tcllib for its options.

Commands
--------

::

   bin/fcsize example
   bin/fcsize size SPEC --process NAME|FILE ?--out FILE?
   bin/fcsize size SPEC --process sky130 ?--schematic FILE? ?--constants FOLDER? ?--out FILE?
   bin/fcsize extract ?--corner NAME? ?--limits FILE? ?--out FOLDER?
   bin/fcsize verify SPEC --process sky130 --schematic FILE ?--constants FOLDER? ?--folder FOLDER?

``fcsize example`` sizes ``specs/example_6_5_3.spec`` with ``process/textbook.tcl`` in the example mode, which reproduces Design Approach for the Folded-Cascode Op Amp, Example 6.5-3.

``fcsize size`` sizes the specification SPEC with the constants of ``--process``, either a name under ``process/`` (``textbook``) or the path of a constants file. It keeps full precision throughout. With ``--out`` it also writes the sizes to FILE, one line for each device with its type, W and L in metres. The file is written to a temporary name and renamed, so a failed run leaves an existing FILE as it was.

``--process sky130`` selects the sky130 mode (below). It reads the extracted constants of tt, ss_cold and ss_hot from ``build/process/`` or from the ``--constants`` folder, and runs ``fcsize extract`` for a corner whose file is missing. ``--schematic`` writes W, L and nf of every device into the xschem schematic FILE in place, through the schematic writer, and is refused in the textbook mode, which sizes only M1 to M11.

``fcsize extract`` and ``fcsize verify`` are described in their own sections.

Specification
-------------

A specification file holds one ``key value`` pair on each line. A ``#`` starts a comment. Every value is a plain decimal number in SI units (``10e-12`` for 10 pF). Every key of the first table is required.

=================  =====  =================================================================
key                unit   meaning
=================  =====  =================================================================
``vdd``, ``vss``   V      supplies
``cl``             F      load capacitance
``slew``           V/s    least slew rate
``gb``             Hz     least gain-bandwidth product
``vout_max``       V      highest output
``vout_min``       V      lowest output
``vin_max``        V      highest input common mode
``vin_min``        V      lowest input common mode
``gain_min``       V/V    least differential gain
``pdiss_max``      W      largest dissipation
``current_ratio``  1      I4 / I3 of step 2, from 1.2 to 1.5
``l_input``        m      L of M1 and M2
``l_tail``         m      L of M3
``l_source_p``     m      L of M4 and M5
``l_cascode_p``    m      L of M6 and M7
``l_cascode_n``    m      L of M8 and M9
``l_source_n``     m      L of M10 and M11
=================  =====  =================================================================

A design target can be set beside each limit that a step uses. The step then uses the target in place of the limit. A target must ask for at least as much as its limit.

=====================  ============  ===================
key                    replaces      must be
=====================  ============  ===================
``slew_target``        ``slew``      at least the limit
``gb_target``          ``gb``        at least the limit
``vout_max_target``    ``vout_max``  at least the limit
``vout_min_target``    ``vout_min``  at most the limit
``vin_max_target``     ``vin_max``   at least the limit
``vin_min_target``     ``vin_min``   at most the limit
=====================  ============  ===================

``specs/fcamp.spec`` holds the limits of fcamp and its targets (16 V/us of slew, 15.5 MHz of GB, and saturation voltages of 0.13 V for M4 to M7 and 0.11 V for M8 to M11), and the keys of the sky130 mode.

Process constants
-----------------

A constants file is a Tcl file of ``set NAME VALUE`` lines. fcsize reads it line by line and does not evaluate it, so no other command may appear.

==============  =====  ==================================
constant        unit   meaning
==============  =====  ==================================
``kp_n``        A/V2   KP' of the NMOS
``kp_p``        A/V2   KP' of the PMOS
``vt_n``        V      VT of the NMOS (VT1 of steps 6 and 7)
``vt_p``        V      magnitude of VT of the PMOS
``lambda_n``    1/V    channel-length modulation, NMOS
``lambda_p``    1/V    channel-length modulation, PMOS
==============  =====  ==================================

``process/textbook.tcl`` holds the constants of Example 6.5-3: 110 uA/V2, 50 uA/V2, 0.7 V, 0.7 V, 0.04 1/V and 0.05 1/V.

Steps
-----

=====  ==========================  ===================================================================
step   relation                    what fcsize computes
=====  ==========================  ===================================================================
1      slew rate                   I3 = SR CL
2      cascode currents            I4 = I5 = ``current_ratio`` I3, and I6 = I7 = I10 = I11 = I4 - I3/2
3      maximum output              VSD(sat) = 0.5 (VDD - vout_max), S4 to S7 from I4 at that voltage
4      minimum output              VDS(sat) = 0.5 (vout_min - VSS), S8 to S11 from I4 at that voltage
5      GB                          gm1 = GB CL, S1 = S2 = gm1\ :sup:`2` / (KP'n I3)
6      minimum input common mode   S3 from the headroom vin_min - VSS - Vov1 - VT1
7      maximum input common mode   S4 needed for the headroom VDD - vin_max + VT1; S4 = S5 take the greater of steps 3 and 7
8      gain                        RII, Rout, k and Avd from gm and gds = lambda I of each device
9      power                       Pdiss = (VDD - VSS)(I3 + I10 + I11)
=====  ==========================  ===================================================================

M6 to M11 are sized for the whole of I4, which they carry while the amplifier slews, and step 8 takes them at I4 - I3/2. Each headroom of steps 3, 4, 6 and 7 must exceed 50 mV before it is squared, because a squared negative headroom would give a plausible size. Step 8 stops when Avd is below ``gain_min`` and step 9 when Pdiss is above ``pdiss_max``. W is S times the length of each device.

Sky130 mode
-----------

``--process sky130`` sizes fcamp as it is drawn. The nine steps run on the constants extracted at tt, with four changes that the kit's devices and fcamp's bias network need. Step 1 rounds I3 up to a whole number of ibias units, because M3 is that many copies of the bias diode MB1. Step 6 takes the ss_cold constants (ss, -40 C), where VT1 is highest, and reads VT1 from the extracted VT(VSB) table at the source-to-bulk voltage that the step implies, found by iteration. It then sizes M3 for the headroom left once ``tail_margin`` is kept above its VDS(sat). Step 8 works out the operating point at tt, with the output and the input common mode at vcm, halfway between ``vin_min`` and ``vin_max``. It takes the gain with both cascodes of each side (M7 and M7P over M5 and M2, M9 and M9P over M11). Each gds is gds/ID times the device's current, read from the table of the device's channel length at its own VDS, gm follows the square law, and gmb is eta gm with eta the slope of the VT(VSB) table. k is R down / R up, which is the reference's k for a stack of cascodes. Tables are extracted at L = 1 um and 2 um, so M2, M5, M7, M7P, M9, M9P and M11 must be drawn at one of these lengths. A length is matched to a table within one part in a million, and any other length stops the sizing. Step 9 counts the reference branches and ibias in the supply current.

The mode needs these keys in the specification besides those of the first table.

===================  =====  ==================================================================
key                  unit   meaning
===================  =====  ==================================================================
``ibias``            A      bias current into the ibias pin, the unit of every mirror
``tail_margin``      V      VDS of M3 above its VDS(sat) at ``vin_min``, ss -40 C
``margin_source_p``  V      VSD of M4 and M5 above VSD(sat), set by the pb2 replica
``margin_source_n``  V      VDS of M10 and M11 above VDS(sat), set by the nb2 replica
``vg_protect_n``     V      gate of M8P and M9P (nb3)
``vg_protect_p``     V      gate of M6P and M7P (pb3)
``protect_drop``     V      triode drop of M7P at the highest output and of M9P at the lowest
``l_stack_n``        m      L of the nb3 diodes MB14 and MB15
``l_stack_p``        m      L of the pb3 diodes MB17 and MB18
``l_switch``         m      L of the power-down devices MPD1 to MPD9
``w_switch``         m      W of the power-down switches and of the inverter's NMOS
``finger_w_max``     m      widest finger
===================  =====  ==================================================================

Every device is drawn with the fewest fingers no wider than ``finger_w_max``, an even count for the matched pairs, and fingers on a 10 nm grid. The bias network follows the currents of the steps. The reference branches carry 2, 1, 1, 0.5 and 0.5 times ibias.

==============  =====================================================================================
device          rule
==============  =====================================================================================
M3, MB1         M3 is I3 / ibias fingers, each one MB1, from step 6
MB2, MB5        two units and one unit of MB1, the sinks of the pb1 and pb2 branches
MB3, MB4        M4 and M6 at 2 ibias and their own current density, the cascoded pb1 reference
MB6, MB7        MB7 is M6 at ibias. MB6 is M4 at ibias made narrower by m, so VSD of M4 is VSD(sat) + ``margin_source_p``
MB8, MB9        M4 and M6 at ibias, the source of the nb2 branch
MB10, MB11      MB10 is M8 at ibias, MB11 is M10 at ibias made narrower by m for ``margin_source_n``
MB12, MB13      M4 and M6 at ibias / 2, the source of the nb3 stack
MB14, MB15      two equal diodes at ibias / 2 whose VGS add up to ``vg_protect_n``, the upper one with body effect
MB16            one unit of MB1 at twice its length, the ibias / 2 sink of the pb3 stack
MB17, MB18      two equal diodes at ibias / 2 that hold pb3 at ``vg_protect_p``
M6P to M9P      S = I6 / (KP' Vov ``protect_drop``), with Vov the overdrive at the end of the output range
MPD2 to MPD9    ``w_switch`` by ``l_switch``
MPD1            ``w_switch`` KP'n / KP'p, so that the pd inverter switches near mid-supply
==============  =====================================================================================

The narrowing m of a stacked replica follows from the square law, with the source copy in triode under the diode copy of the cascode: VDS of the source is (Vov,c\ :sup:`2` + m Vov,s\ :sup:`2`)\ :sup:`1/2` - Vov,c. Each stack is solved by bisection for the overdrive of its two diodes.

The report adds the bias figures, the node voltages at tt, every device with W, L, nf and current, and GB at ss_hot for the input pair as sized and with half its W. The planted fault ``half_input_pair_w`` is caught only while that second figure stays below the 10 MHz of the gbw row, with margin for the model's moderate inversion, which the square law does not see.

Output
------

``bin/fcsize example`` prints the table below, followed by W, L and the drain current of every device.

::

   step  relation                    figure                    value
   1     slew rate                   I3 = SR CL                100 uA
   2     cascode currents            I4 = I5                   125 uA
                                     I6 = I7 = I10 = I11       75 uA
   3     maximum output              VSD(sat) of M4 to M7      0.25 V
                                     S4 = S5                   80
                                     S6 = S7                   80
   4     minimum output              VDS(sat) of M8 to M11     0.25 V
                                     S8 = S9 = S10 = S11       36.36
   5     GB                          gm1 = GB CL               628 uS
                                     S1 = S2                   35.9
   6     minimum input common mode   Vov1                      0.159 V
                                     S3                        91.6
   7     maximum input common mode   S4 needed                 10.2
                                     S4 = S5 taken             80
                                     Vin(max) reached          2.95 V
   8     gain                        gm1                       628 uS
                                     gm6 = gm7                 774.6 uS
                                     gm8 = gm9                 774.6 uS
                                     RII                       86.07 Mohm
                                     Rout                      19.40 Mohm
                                     k                         3.4375
                                     Avd                       7,464 V/V
   9     power                       Pdiss                     1.25 mW

These are the figures of Example 6.5-3, each to the digits that the example prints. The example rounds three intermediates before later steps use them, and the example mode does the same: S1 to 35.9 before step 6, and gm1 to 628 uS and Rout to 19.40 Mohm before Avd. ``bin/fcsize size specs/example_6_5_3.spec --process textbook`` keeps full precision and prints every figure to four significant digits. It prints S1 = 35.89, S3 = 91.65 and Avd = 7,466 V/V, and ``tests/fcsize_example.test`` holds S3 at 91.655 to three decimals.

Errors
------

fcsize prints a message that starts with ``fcsize:`` on standard error, prints no table, writes no file and exits with status 1 when:

- the specification or the constants file is missing, a folder, empty or holds only comments;
- a line is not ``key value`` (or ``set key value`` in a constants file);
- a key is unknown, given twice or missing;
- a value is not a plain decimal number (``ten``, ``Inf`` and ``0x10`` are refused) or lies outside its range (a load, slew rate, GB, limit, ratio, length or constant of zero or less, ``vdd`` not above ``vss``, ``vout_max`` not above ``vout_min``, ``vin_max`` not above ``vin_min``, a target on the easy side of its limit);
- ``current_ratio`` lies outside 1.2 to 1.5 (step 2);
- a headroom of step 3, 4, 6 or 7 is 50 mV or less;
- a result is not finite;
- Avd is below ``gain_min`` (step 8) or Pdiss above ``pdiss_max`` (step 9);
- the ``--out`` file cannot be written;
- in the sky130 mode, a sky130 key is missing or not above zero, the ss_cold constants are missing, a VDS or VSB falls outside the extracted tables, a device of step 8 has a length with no gds/ID table, a diode stack cannot reach its voltage, a protection cascode has 50 mV of overdrive or less, or a tail unit is wider than ``finger_w_max``;
- the schematic writer refuses the schematic (see below), which is then left as it was.

The message names the file and line, the key, or the step. A usage error (an unknown command or option, a missing SPEC or ``--process``) exits with status 2. For example, ``bin/fcsize size tests/cases/fcsize/step6_infeasible.spec --process textbook`` prints::

   fcsize: step 6: vin_min - vss - Vov1 - VT1 is -0.3592 V, not above 0.05 V

Schematic writer
----------------

``fcsize::schematic::write PATH SIZES`` writes sizes into an xschem schematic. SIZES is a dict from instance name to a list of W and L in microns and the finger count nf. The writer changes only the values of the W, L and nf attributes of those instances, so coordinates, wires, labels and every other attribute keep their bytes, and a second run leaves the file byte-identical. Every instance of a symbol under ``sky130_fd_pr/`` must be sized, and every sized name must be an instance. The file is written through a temporary file and a rename, and it is left unchanged when:

- a sized instance is not in the schematic, or a device of the schematic is not sized;
- an instance name appears twice;
- a device has no W, L or nf attribute, has one twice, or has a quoted value;
- a W or L is not a positive number, or nf is not a positive whole number;
- an instance record is garbled, or a brace of any record is never closed.

Extraction
----------

``fcsize extract`` writes ``build/process/sky130_CORNER.tcl`` for every ``[[corner]]`` of the limits file (``signoff/fcamp.limits.toml`` unless ``--limits`` is given) and for ss_cold (ss, -40 C), which step 6 uses. ``--corner`` extracts one corner. Each corner runs two decks for each device type, each deck in its own folder under ``build/process/run/`` with ngspice in batch and one thread, and all four at once. The full deck (``CORNER_nfet``, ``CORNER_pfet``) holds a device of W = 10 um and L = 1 um. It sweeps the gate at VDS = 2.5 V for each VSB of 0 V to 3 V, then at each VDS of the table and 2 mV either side of it, and writes every sweep to ``sweeps.txt``. The gds deck (``CORNER_nfet_l2``, ``CORNER_pfet_l2``) holds a device of W = 20 um and L = 2 um, the same W/L, and runs only the gds sweeps of the full deck.

KP' and VT are a least-squares fit of the square root of the drain current against VGS over a window of current density, 0.42 uA to 1.67 uA per square for the NMOS and 0.18 uA to 0.72 uA for the PMOS. These are the densities at which the tt constants put the overdrive at 0.1 V and 0.2 V, which holds the design's saturation voltages (0.11 V to 0.14 V). A device of fcamp keeps its density over the corners because ibias and its size fix it, so the window is a density and not an overdrive. A window of overdrive slides to about a quarter of the density at 125 C and gives less than half the KP' there (22 uA/V2 against 49 uA/V2 for the NMOS at ss_hot). VT at each VSB comes from the same fit. gds/ID is the central difference of the terminal drain current, substrate current included, at the gate voltage that gives 0.94 uA per square (NMOS) or 0.41 uA (PMOS). The full deck finds that gate voltage on its 2 mV sweep at VSB = 0, and the gds deck on its 10 mV sweep at VDS = 2.5 V. On the 1 um decks of every corner the two agree within 40 uV. At 2 um the PMOS gds/ID near the rail is about half that at 1 um (0.18 1/V against 0.37 1/V at VSD = 0.25 V, tt), and at 3 V it is about equal.

===========================  =================================================================
constant                     meaning
===========================  =================================================================
``kp_n``, ``kp_p``           KP' from the window fit
``vt_n``, ``vt_p``           VT from the window fit at VSB = 0, the PMOS as a magnitude
``lambda_n``, ``lambda_p``   gds/ID at 3 V, in the textbook constants' place
``vt_n_sb_X``                VT at VSB = X for X of 0.5, 1, 1.5, 2, 2.5 and 3 V
``lambda_n_vds_X``           gds/ID at L = 1 um and VDS = X for X of 0.1 V to 4 V (15 points)
``lambda_n_l2_vds_X``        gds/ID at L = 2 um and the same VDS points
===========================  =================================================================

The PMOS keys are the same with ``_p``. A failed ngspice run, an error line in its output or a garbled ``sweeps.txt`` of either deck stops fcsize with the deck's path in the message, and no constants file is written. At tt the fit gives 82.5 uA/V2 and 0.748 V for the NMOS and 35.5 uA/V2 and 0.962 V for the PMOS (``make process`` on commit 67578c4).

Verification
------------

``fcsize verify`` sizes the specification as ``fcsize size`` does, netlists the schematic with xschem and simulates it at tt in one ngspice run under ``build/verify/``. The deck holds two copies of the amplifier. One is a follower at vcm for the operating point and for a step from ``vin_min`` to ``vin_max`` and back, and the other holds its output at vcm with the L-C servo of the ac bench for the gain at 1 Hz and the unity-gain frequency. fcsize prints each hand figure beside the simulated one and fails when a pair is outside its tolerance.

==================  =========================================  =========
figure              simulated as                               tolerance
==================  =========================================  =========
gm1                 gm of M1 at the operating point            15%
GB                  unity-gain frequency of the open loop      15%
slew rate           rising and falling, 20% to 80%             15%
gain                v(out) / (v(inp) - v(inn)) at 1 Hz         40%
supply current      current from vdd plus the ibias current    15%
node voltages       the bias nets and the branch nodes         0.15 V
==================  =========================================  =========

Every tolerance catches a factor of 2. The gain's is the widest because it is a product of five gm ro terms. GB at ss_hot is not simulated here. The ss_hot ac run of ``signoff run`` is its second calculation.

Tests
-----

``tests/fcsize_example.test`` holds the seven figures of the example, its intermediates and the full-precision S3 and Avd. ``tests/fcsize_limits.test`` puts every headroom, the current ratio, the gain and the power limit just past and just inside their limits, tests every target against its limit, and runs step 7 with each of steps 3 and 7 giving the greater S4. ``tests/fcsize_input.test`` runs ``bin/fcsize`` on the faulty files under ``tests/cases/fcsize/`` and checks that ``--out`` is left alone by a failed run. The faults ``fcsize_example_unrounded`` and ``fcsize_step6_squared`` of ``signoff/fcamp.toml`` plant a missing rounding and an unchecked step-6 headroom, and the tests must catch each. ``tests/schematic.test`` runs the schematic writer on the small schematics under ``tests/cases/schematic/``, and the fault ``schematic_unsized_kept`` plants a writer that passes over an unsized device.

``tests/fcsize_sky130.test`` sizes ``specs/fcamp.spec`` with the constants under ``tests/cases/fcsize/sky130/`` (tt, ss_cold and ss_hot as ``fcsize extract`` wrote them). It checks steps 1, 3, 5, 6 and 8 against the same relations worked from the constants file, puts the step-6 headroom, the protection cascodes' overdrive, the gain and the power just past and just inside their limits, and runs ``--schematic`` on a copy of the schematic twice (the second run changes nothing) and on a copy that lacks a device (left byte-identical). It reads gds/ID from two tables set far apart, in both orders, refuses lengths with no table, and checks that the gain at ``l_source_p`` = 2 um moves with the ratio of the two tables. The fault ``fcsize_step6_no_body`` plants a step 6 that ignores body effect, and ``fcsize_lambda_one_length`` a gds/ID lookup that reads the 1 um table at every length. ``tests/fcsize_extract.test`` fits the committed output of a tt nfet run of the full deck and a tt pfet run of the gds deck (``tests/fixtures/extract/``), refuses the garbled copies and limits files under ``tests/cases/extract/``, recovers exact square-law data, runs ngspice once at tt, and compares gm and gds/ID with ngspice's own operating point. ``tests/fcsize_verify.test`` puts every tolerance just inside and just past its edge in both directions, parses a committed run (``tests/fixtures/verify/``) and garbled copies of it, and runs ``fcsize verify`` on fcamp.

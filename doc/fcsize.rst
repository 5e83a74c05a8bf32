fcsize
======

fcsize sizes a folded-cascode operational amplifier by the nine steps of Design Approach for the Folded-Cascode Op Amp. It reads an op-amp specification and a set of square-law constants, runs the steps on them, and prints the currents, the size ratios S = W/L of M1 to M11 and the figures of each step. It is a Tcl 8.6 package (``fcsize/``, ``package require fcsize``) with the command ``bin/fcsize``, and needs tcllib for its options.

Commands
--------

::

   bin/fcsize example
   bin/fcsize size SPEC --process NAME|FILE ?--out FILE?

``fcsize example`` sizes ``specs/example_6_5_3.spec`` with ``process/textbook.tcl`` in the example mode, which reproduces Design Approach for the Folded-Cascode Op Amp, Example 6.5-3.

``fcsize size`` sizes the specification SPEC with the constants of ``--process``, either a name under ``process/`` (``textbook``) or the path of a constants file. It keeps full precision throughout. With ``--out`` it also writes the sizes to FILE, one line for each device with its type, W and L in metres. The file is written to a temporary name and renamed, so a failed run leaves an existing FILE as it was.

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

``specs/fcamp.spec`` holds the limits of fcamp and its targets (13 V/us of slew, 14.5 MHz of GB, and saturation voltages of 0.13 V for M4 to M7 and 0.11 V for M8 to M11).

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
- the ``--out`` file cannot be written.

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

Tests
-----

``tests/fcsize_example.test`` holds the seven figures of the example, its intermediates and the full-precision S3 and Avd. ``tests/fcsize_limits.test`` puts every headroom, the current ratio, the gain and the power limit just past and just inside their limits, tests every target against its limit, and runs step 7 with each of steps 3 and 7 giving the greater S4. ``tests/fcsize_input.test`` runs ``bin/fcsize`` on the faulty files under ``tests/cases/fcsize/`` and checks that ``--out`` is left alone by a failed run. The faults ``fcsize_example_unrounded`` and ``fcsize_step6_squared`` of ``signoff/fcamp.toml`` plant a missing rounding and an unchecked step-6 headroom, and the tests must catch each. ``tests/schematic.test`` runs the schematic writer on the small schematics under ``tests/cases/schematic/``, and the fault ``schematic_unsized_kept`` plants a writer that passes over an unsized device.

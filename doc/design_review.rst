Design review of fcamp and lshv
===============================

The table holds every finding of the plan's design review (R1 to R12), the cases of the second review that held for the plan (S1 to S3), the findings of the review of the first signed-off fcamp that this project has taken up (R13 to R17), those of the review of the fcsize sizing (R18 and R19), and the mismatch at the crossings and the sign-off cost found in the review of the crossing study (R20 and R22), and the findings of the review of the second release on lshv (R23 to R27, with R5), and a fault of lshv's seq bench (R28). R21 of the crossing study's review is not taken up yet. Each row names the run, test or sign-off row that covers it in this project, or the pending row that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix taken
     - covered by
   * - R1
     - high
     - Impact-ionisation current of M9 at 4.25 V capped the gain near 4.5 V output at 45 dB (tt) and 37 dB (ss_hot).
     - Protection cascodes M9P and M7P with twins M8P and M6P. Swing rows defined at 40 dB of open-loop gain, 66 dB at the ends kept as stretch rows.
     - swing bench at every corner and mismatch sample (rows swing_low, swing_high and their _mc rows), stretch rows gain_swing_low and gain_swing_high
   * - R2
     - high
     - The 0.5 V headroom was split for tt, not for ss at 125 C, and lambda at 0.3 V is 0.25 to 1.0 1/V.
     - Steps 3 and 4 size for square-law saturation voltages of 0.13 V (PMOS) and 0.11 V (NMOS), so the ss_hot saturation voltages fit the headroom. ``fcsize extract`` tables gds/ID against VDS from 0.1 V to 4 V at every corner, and step 8 of the sky130 mode reads each device's gds at its own VDS.
     - schematic run at every corner in doc/fcamp_sizing.rst, swing rows, and the gain row of ``fcsize verify``, which reads gds/ID at each device's own length (hand 438,000 V/V against 434,400 V/V simulated at tt)
   * - R3
     - high
     - A quarter-W/L diode as cascode reference left M10 and M11 in triode once body effect was counted.
     - Stacked replica references (MB10 over MB11 for nb2, MB7 over MB6 for pb2). fcsize makes the lower copy narrower by the factor that holds VDS of the source devices at VDS(sat) plus 0.1 V (5.9 for MB6, 11.1 for MB11).
     - gain and swing rows at every corner, and the node voltages fr and sr of ``fcsize verify`` (within 35 mV of the hand figures)
   * - R4
     - high
     - A plain PMOS diode mirrored into M4 and M5 at 0.3 V gave 131 uA instead of 160 uA, and the cascodes starved while slewing.
     - Cascoded PMOS reference MB3 and MB4 at the VSD of M4.
     - ``tclsh design/fcamp/checks/run.tcl cascode`` prints the cascode current at mid-slew (43.7 uA to 46.0 uA over the five corners on commit 78050f7), and the slew rows
   * - R5
     - high
     - With vddl at 0 V the latch node of lshv floats and pd settled at 0.6 V to 0.9 V, so the amplifier turned on.
     - A vddl detector on the 5 V side, a latch of its own that a pull-down to vddl (MD1, gate on a bias above vss) turns over once vddl is lost and that MD5 turns back once vddl is up. While vddl is absent it pulls set_b low and pd high. It draws no current in either state.
     - rows no_lv_level, no_lv_level_drop and lv_loss of signoff/lshv.toml at every corner; fault no_vddl_detector (the detector's outputs cut off) fails lv_loss. At the block, rows no_lv_current and no_lv_current_seq of signoff/fcamp_ls.toml, and the same fault fails no_lv_current_seq (470 uA to 487 uA against 2 uA)
   * - R6
     - medium
     - Reading 180 degrees plus the phase of v(out)/v(drive) gave 266 degrees for a true margin of 86 degrees.
     - The ac bench reads the gain as v(out)/(v(inp) - v(inn)).
     - tests/ac.test, a two-pole model of known margin driven in both polarities
   * - R7
     - medium
     - At full precision the example gives S3 = 91.655 and Avd = 7,466, not the printed figures.
     - ``fcsize example`` carries S1, gm1 and Rout at the example's digits and prints S3 = 91.6 and Avd = 7,464. ``fcsize size`` keeps full precision.
     - ``tests/fcsize_example.test`` (the seven printed figures, and S3 = 91.655 and Avd = 7,466 at full precision), fault fcsize_example_unrounded
   * - R8
     - medium
     - Squared headroom hides infeasible input, and step 6 ignores body effect.
     - fcsize tests each headroom of steps 3, 4, 6 and 7 against 50 mV before squaring it, and stops on any result that is not finite. In the sky130 mode step 6 takes the ss and -40 C constants and reads VT1 at the tail's VSB from the extracted table (1.011 V against 0.879 V at VSB = 0), and keeps 0.24 V of margin above VDS(sat) of M3.
     - ``tests/fcsize_limits.test`` and ``tests/fcsize_sky130.test`` (each headroom just past and just inside 50 mV), faults fcsize_step6_squared and fcsize_step6_no_body, and ``tclsh design/fcamp/checks/run.tcl cmrange ss -40`` for M3 (0.28 V of margin simulated)
   * - R9
     - medium
     - A build that re-runs fcsize into the committed schematic overwrites the planted fault, and the fault escapes above about 13.2 MHz of GB at ss_hot.
     - The build netlists and lays out the committed schematic, and runs fcsize into build/sizing/fcamp.sch for the rebuilt check. fcsize prints GB at ss_hot for W and W/2 (11.92 MHz and 8.43 MHz on the square law at commit dcfefe3). Extracted, GB at ss_hot was 12.03 MHz and the fault gave 9.25 MHz (commit 37a442b). With 16 tail units and a GB target of 15.5 MHz they are 12.79 MHz and 9.62 MHz (commit dcfefe3).
     - the half_input_pair_w fault entry and the rebuilt entry of signoff/fcamp.toml
   * - R10
     - medium
     - Shorting the ibias pin to vss in power-down kept the chip's reference sinking 10 uA.
     - Series switch MPD3 opens the ibias path. Both current rows count the current into ibias, and the wake bench starts with the pin at the rail.
     - supply bench rows supply_current and pd_current, wake bench
   * - R11
     - medium
     - The time budget counted three designs and ran signoff twice.
     - ``make`` builds only and ``make test`` runs each sign-off once. The CI log prints the time of each run.
     - .ci/run
   * - R12
     - low
     - Mid-rail gain of 70 to 74 dB at L = 1 um missed the 5000 V/V stretch row, and offset sigma was 2.9 mV over 30 samples against 1 mV.
     - With both protection cascodes saturated at mid-rail the output sees a third cascode, and the gain is 101.6 dB at ss_hot (commit 78050f7), so the 5000 V/V stretch row is met. The offset sigma is about 2.4 mV over 300 samples at tt, on the first sizing and on fcsize's alike (2.49 mV and 2.37 mV on the schematic, seed 3001). The fall from 2.86 mV to 1.74 mV that an earlier version of this row gave was over the same 30 samples and is chance (R18).
     - stretch rows gain_stretch (met) and offset_sigma (missed, listed in signoff/pending)
   * - S1
     - medium
     - With the output left at 2.5 V in power-down, the wake bench reads about 0 us for an amplifier that wakes late or never.
     - The wake bench runs twice, from 0 V and from vdd, measures to the last entry into 2.5 V plus or minus 1% and fails when the output never settles.
     - tests/wake.test, with a model that never wakes
   * - S2
     - medium
     - The crossing study ran only the shortest bench once at 4.5 V, so a GB lost at 4.5 V would pass.
     - The study runs every binding bench at the listed crossings and at all five corners with 4.5 V and 5.5 V, the swing limits moved with the rails.
     - pending row study:crossings
   * - S3
     - medium
     - Step 6 with typical VGS1 leaves M3 without margin at a 1.5 V common mode at ss and -40 C.
     - M3 is 14 units of the bias diode, sized by step 6 for 0.24 V of margin at ss and -40 C. The schematic of commit a801b6d keeps 0.28 V there and 0.25 V at fs and -40 C.
     - ``tclsh design/fcamp/checks/run.tcl cmrange ss -40``, and the own row gbw_cm_ends of signoff/fcamp.toml at 1.5 V and 3.5 V, -40 C and 125 C
   * - R13
     - high
     - The gain row was read only at an output of 2.5 V, inside the window where both protection cascodes are saturated. On the extracted netlist of commit 7bcdd4f at ss_hot, the gain was 67.1 dB at 3.5 V, 62.3 dB at 4.0 V and 52.0 dB at 4.5 V, because M7P left saturation above about 3.0 V and the double cascode that remained was limited by M4 and M5 at L = 1 um and a VSD near 0.23 V.
     - M4 and M5 at L = 2 um (gds/ID at 0.3 V falls from 0.296 to 0.134 1/V at tt), pb3 raised from 1.7 V to 2.6 V so that M7P stays saturated to about vdd - 1.3 V, and nb3 raised from 2.95 V to 3.4 V so that M9P takes about 2.5 V at an output of 4.5 V. fcsize reads gds/ID at L = 2 um from a second extraction. The swing bench follows {vdd} and prints the gain at 1.0 V, 1.5 V, vdd - 1.5 V and vdd - 1.0 V.
     - own row cross_gain_out of signoff/fcamp.toml at vdd of 4.5 V, 5.0 V and 5.5 V, tests/swing.test at two supplies, and the tables of gain against output level in doc/fcamp_sizing.rst
   * - R14
     - medium
     - The tail was a mirror of one 8.24/1 diode (MB1) beside M3. Over 30 samples at tt the falling slew had a sigma of 0.46 V/us and GB a sigma of 2.5% that tracked it, and mismatch ran only at tt.
     - The study ``study/tail.toml`` (300 samples at tt, seed 2001, commit 969e810) named the VT of MB1 as the shared cause: v(nb1) explains 93% of the variance of the tail current, and the tail current 97% of that of GB. Every tail unit is now 18.10/2 (``l_tail`` of 2 um), MB1 sits at the centre of M3 with seven units on either side and a dummy at each end, and the tail is 14 units. The tail current's sigma fell from 3.63% to 1.66% and the falling slew's from 0.456 to 0.240 V/us over the same 300 samples (commit a801b6d).
     - own rows cross_gain_mc_slow, cross_gbw_mc_slow, cross_pm_mc_slow, cross_slew_rise_mc_slow and cross_slew_fall_mc_slow (30 samples at ss_hot and fs_cold), and section Tail current over mismatch of doc/fcamp_sizing.rst
   * - R15
     - medium
     - At a 1.5 V common mode M1 and M2 see a VDS of about 4.25 V (tail at 0.51 V, folding node at 4.76 V, ss_hot) and each sinks about 1.5 uA into the substrate, against 0.19 uA at 2.5 V. No bench showed it, because the folding node is a low impedance.
     - The crossing study reports the largest VDS, VGS, VGD, VDB and VBS of every transistor against the kit's ratings and the substrate current of every NMOS, at every corner and supply of the study, over the input common-mode range and the output swing and in power-down. Every device stays within the ratings. The input pair sinks the most substrate current, up to 8.6 uA each at 5.5 V (fs_cold, common mode 1.5 V), and all NMOS together up to 18.2 uA (commit dcfefe3).
     - section Operating area of doc/crossings.rst (``study/oparea.tcl``, ``make crossings``)
   * - R16
     - low
     - The phase margin rests on the 10 pF load. An earlier review gave 71 degrees at 5 pF, 51 degrees at 2 pF and 31 degrees at 1 pF at ff_cold.
     - The crossing study gives the phase margin against load at every corner and the least load for 60 degrees. With 16 tail units it is 4.71 pF to 5.43 pF over nine corners (commit dcfefe3), and 4.59 pF to 5.53 pF once sf at -40 C and fs at 125 C are added (commit 45d0824), so fcamp needs at least 5.6 pF. Second runs at the least loads found for ss_cold and sf_cold give 60.15 degrees each. fcamp5p is to be checked at its own load.
     - section Load of doc/crossings.rst (``study/load.tcl``, ``make crossings``)
   * - R17
     - low
     - The plan said that M9P holds itself near or below 2.3 V and that the twin cascodes keep the halves matched. M9P took about 2.8 V at a 4.5 V output, and M8P sits in triode inside the mirror loop.
     - The plan's text was corrected. This project's documents make neither claim, and doc/fcamp_sizing.rst gives the drops across the protection cascodes of the mended circuit.
     - ``tclsh design/fcamp/checks/run.tcl -netlist build/extracted/fcamp.spice protect tt 27 ss 125 ff -40 sf 125 fs -40`` (M9P takes 2.28 V to 2.65 V at a 4.5 V output, M8P 12 mV to 21 mV), tabled in doc/fcamp_sizing.rst
   * - R18
     - medium
     - The docs said that the re-sizing brought the offset sigma from 2.86 mV to 1.74 mV, both over the same 30 samples, where a sigma has a relative standard error of about 13%.
     - Every offset sigma in the docs gives its sample count. On the schematic at tt, 300 samples on seed 3001 give 2.49 mV for the first sizing (commit 51f2606) and 2.37 mV for fcsize's (commit 7bcdd4f), so the re-sizing made no change that can be seen. The attempts on the offset are judged on at least 200 samples of their own run, beside a hand figure from the input pair and the current sources.
     - section Input offset of doc/fcamp_sizing.rst (1.925 mV over 300 samples at tt on seed 1001, commit 37a442b, 0.97 times the hand figure, and three attempts over 200 samples each, the best at 1.025 mV), stretch row offset_sigma (listed in signoff/pending)
   * - R19
     - low
     - The falling slew kept 4.6% at three sigma at tt, and no sample failed, so a row that every sample must hold would not show a further loss of margin.
     - Rows on the mean less three sigma at tt, ss_hot and fs_cold, at least 11 V/us and 11 MHz, 10% over the limits.
     - own rows cross_slew_rise_3sigma, cross_slew_fall_3sigma and cross_gbw_3sigma of signoff/fcamp.toml
   * - R20
     - medium
     - The crossing study ran without mismatch, and the 3sigma rows run only at 5.0 V and a common mode of 2.5 V. At ss_hot with 4.5 V and a common mode of 1.5 V, 100 samples put GB's mean less three sigma at 10.89 MHz, under the 11 MHz of cross_gbw_3sigma, while every sample met 10 MHz.
     - ``make crossings`` runs ac and slew over 100 samples on seed 2601 at ss_hot (4.5 V, 1.5 V), fs_cold (4.5 V) and ss_cold (4.5 V, 3.5 V), judged by ``study/mismatch.tcl``. On commit 3956c3d GB at ss_hot (10.90 MHz) and the falling slew at fs_cold (10.99 V/us) fell under their 3-sigma bars. fcsize's targets were raised to 16 tail units and a GB of 15.5 MHz (commit dcfefe3), and the same runs then keep 11.65 MHz and 12.18 V/us, GB and both slews at least 5.9% over their bars. No own row was added at 4.5 V, for the cost given in doc/crossings.rst.
     - section Mismatch at the crossings of doc/crossings.rst and section Targets at the 4.5 V crossings of doc/fcamp_sizing.rst
   * - R22
     - medium
     - The sign-off of fcamp alone cost about 10,700 s of simulation (swing 43%, ac 26%, slew 20%, wake 8%), 1130 s to 1530 s of CI on eight cores, and fcamp5p and fcamp_ls repeat the amplifier's benches, so four designs did not fit the 60 minutes of CI.
     - Every bench was measured at tt for loading, operating points and analysis points. The ac bench takes 10 points a decade read by quadratics, the slew and wake runs end 1 us past what they measure, the swing bench aims at its levels and searches for the 40 dB ends on a parabola (13 operating points at tt against 30), and ``.option noopiter`` skips the direct Newton run that never converges. With every row, corner, supply and sample kept, the spec check's runs fell from 14,659 s to 6,264 s on eight cores (commits 59f6744 and 1489746), and 689 figures agree within their bars. The third that was aimed for is not reached. Loading and one operating point a run, and the swing bench's further operating points, are most of what is left.
     - doc/signoff_cost.rst (``bin/runtimes``, which CI runs after every sign-off, and ``study/compare.tcl`` for the figures before and after)
   * - R23
     - high
     - The kit's sf section gives the fastest 5 V NMOS and the slowest 5 V PMOS, so the locked sf_cold is the easiest pairing for the pull-downs, not the hardest. A latch PMOS of 1.4/1 um passed every locked corner and never switched at fs, -40 C, 5.5 V and vddl of 1.62 V.
     - The corner fs_cold of the locked limits. ``make lshv-devices`` reads each corner's direction from the models (doc/lshv.rst, section Devices at the corners), and the pull-downs are sized for fs_cold by hand from that table.
     - rows delay_rise and delay_fall at fs_cold; fault wide_latch_pmos (latch PMOS 1.0 um wide) fails delay_fall at fs_cold only
   * - R24
     - high
     - Both planned no-vddl cases start from an operating point with vdd up, where a weak detector cannot show. A vdd ramp or a loss of vddl left pd low for microseconds with a 55 pA pull-up.
     - Sequencing rows as transients from the supplies' own ramps. lshv's detector needs no pull-up: MC1 holds lv_ok low while vdd ramps, so the detector comes up in its vddl-absent state, and MD1 turns it over when vddl is lost.
     - rows vdd_ramp_no_lv and lv_loss of signoff/lshv.toml; faults weak_vddl_detector (MD1 at about 1/400 of its W/L) fails lv_loss and no_power_up_hold (MC1 cut off) fails vdd_ramp_no_lv
   * - R25
     - medium
     - The planned vddl ramp ties pd_lv to vddl, the one input for which it cannot fail, and no level was named at which control passes to pd_lv.
     - The detector releases between 1.0 V and 1.62 V of vddl at every corner: 1.23 V to 1.50 V at the locked corners and 1.12 V to 1.50 V over the crossings, with a hand figure of 1.36 V at tt against 1.33 V simulated.
     - row lv_low_hold of signoff/lshv.toml; the release bench and its row release_level in study/lshv.toml (doc/lshv.rst, section Release level, and doc/lshv.rst, section Crossings)
   * - R26
     - medium
     - high_level and no_lv_level passed at pd of 4.4 V with vdd at 5.5 V, where fcamp's pd inverter draws 51 uA to 115 uA.
     - Rows relative to the supply. Every bench loads pd with a copy of fcamp's pd inverter, on its own supply. pd stays within 16 uV of vdd with pd_lv high and within 2 mV with vddl at 0 V.
     - rows high_level_drop and no_lv_level_drop of signoff/lshv.toml; rows no_lv_current and no_lv_current_seq of signoff/fcamp_ls.toml, at most 33 nA at every corner (doc/fcamp_ls.rst)
   * - R27
     - medium
     - The delay mismatch rows ran at tt, where the shifter has the most margin, while a three-sigma threshold shift of the pull-down at fs, -40 C raised the stand-in's falling delay to 11 ns.
     - Mean plus three sigma of both delays over 30 samples at fs_cold.
     - rows delay_rise_3sigma and delay_fall_3sigma; fault latch_pmos_3sigma (latch PMOS 0.85 um wide) leaves the nominal fs_cold at 5.5 ns and fails delay_fall_3sigma
   * - R28
     - high
     - The seq bench's 10 ns step sampled the 1 us vdd ramp after pd caught up, hiding a lag of 0.73 V at sf_cold.
     - 0.2 ns steps in that ramp.
     - row vdd_ramp_no_lv and fault no_power_up_hold, open in signoff/pending

fcamp_ls datasheet
==================

fcamp_ls is the amplifier fcamp with its power-down driven from 1.8 V logic. It holds the fcamp and lshv cells side by side in one layout, with one set of pins, and is signed off as one block. pd_lv high, or vddl absent, turns every current of the amplifier off and leaves the output at high impedance. In every other respect the block is fcamp, and the fcamp datasheet gives the amplifier's circuit, its load range, its typical rows and its limits. lshv's own document gives the level shifter's circuit, delays and release level.

Every figure of this datasheet is from the layout of the whole block extracted with wire resistance and names the run that made it.

Pins
----

=====  =========  ==============================  ===================================================================
pin    direction  range                           function
=====  =========  ==============================  ===================================================================
vdd    supply     4.5 V to 5.5 V                  positive supply of both cells, also the bulk of every 5 V PMOS
vss    supply     0 V                             negative supply and substrate
vddl   supply     1.62 V to 1.98 V, or absent     supply of the 1.8 V logic that drives pd_lv
inp    input      1.5 V to 3.5 V                  non-inverting input
inn    input      1.5 V to 3.5 V                  inverting input
out    output     0.5 V to vdd - 0.5 V            output, for a load of 5.6 pF to 10 pF to vss
ibias  input      10 uA into the pin              bias current from the chip's reference, sunk to vss by the diode MB1
pd_lv  input      0 V or vddl                     power-down, high turns every current off
=====  =========  ==============================  ===================================================================

pd_lv is 1.8 V logic on vddl. lshv holds the amplifier off while vddl is below its release level, 1.12 V to 1.50 V over the crossings of lshv's own study, so pd_lv takes control only once vddl is up. The supplies may come up and go down in any order. ibias must come from a source that can rise towards its own rail, as for fcamp.

Circuit
-------

The schematic (design/fcamp_ls/fcamp_ls.sch) holds two instances and no device of its own: x2 (lshv) turns pd_lv into pd on the 5 V domain, and x1 (fcamp) takes pd on its power-down input. pd is an inner net of the block.

Layout
------

``layout/fcamp_ls.tcl`` reads the GDS and LEF that the generators of fcamp and lshv write and places the two cells in a new top cell, lshv 1 um to the right of fcamp with their bottom edges level. Neither cell uses metal 4, so the three joins run there:

========  =====================  ====================================================================
net       metal 4                path
========  =====================  ====================================================================
pd        0.4 um, about 123 um   from lshv's pd pin on its top edge, left to above fcamp's pd pin, down onto it
vss       0.8 um, about 23 um    fcamp's right vss pin to lshv's left vss pin along the bottom edge
vdd       0.8 um, about 196 um   lshv's right vdd pin up the free column above lshv, left onto fcamp's right vdd pin
========  =====================  ====================================================================

The block's pins are the pins of the two cells that lie on its top and bottom edges, labelled again in the top cell. lshv's vdd and pd pins on its top edge fall inside the block and are joined there. The cells keep the GDS of their generators (Magic reads them with ``gds readonly``), so the device cells of the two are read once where their names agree, which Magic derives from the device parameters.

The block is 173.06 um x 235.37 um (40,733 um2), against 34,246 um2 for fcamp and 1,798 um2 for lshv. The area above lshv, about 27.6 um x 168 um, is empty, because the height is fcamp's. Magic's full DRC, the kit's KLayout deck, LVS of the whole against both subcircuits and the LEF check pass (``signoff run signoff/fcamp_ls.toml`` in .ci/run on a clean clone of commit 29906e1).

Operating conditions
--------------------

===========================  ======================  ====================================================
condition                    range                   note
===========================  ======================  ====================================================
supply vdd                   4.5 V to 5.5 V          signed off at 5.0 V
supply vddl                  1.62 V to 1.98 V        signed off at 1.8 V (tt), 1.62 V (ss_hot, sf_hot, fs_cold) and 1.98 V (ff_cold)
temperature                  -40 C to 125 C
process                      ss, ff, sf, fs, tt
load                         5.6 pF to 10 pF         signed off at 10 pF
ibias                        10 uA
input common mode            1.5 V to 3.5 V          signed off at 2.5 V
===========================  ======================  ====================================================

The sign-off corners are those of the locked limits of fcamp_ls: tt at 27 C, ss at 125 C, ff at -40 C, sf at 125 C and fs at -40 C, all at 5.0 V. No mismatch is run for the block, no swing or offset row is locked for it, and no crossing of supply, temperature or process is run. fcamp's own sign-off and crossing study cover those for the amplifier, and lshv's cover the level shifter.

Electrical characteristics
--------------------------

The table gives the least, typical and greatest figure of every row of ``signoff/fcamp_ls.toml`` over the five corners. It is made by ``make datasheet-table DESIGN=fcamp_ls`` (``study/characteristics.tcl``) from the ``spec/values.csv`` of the run that it names. The conditions are vdd = 5.0 V, a 10 pF load, ibias = 10 uA and a common mode of 2.5 V. The supply current counts vdd, vddl and the bias current. The power-down current counts vdd and vddl (and the bias current, which is then below a picoampere). The no-vddl rows count vdd and the bias current.

.. include:: fcamp_ls/fcamp_ls_characteristics.rst

Power-down and supply sequencing
--------------------------------

pd_lv high powers the amplifier down through lshv, and the block then draws at most 24 nA (sf_hot). After pd_lv falls, a follower at 2.5 V settles within 1% of its final value in 0.88 us at tt and at most 0.94 us (sf_hot). The wake bench runs twice, with the output preset to 0 V and to vdd until 0.5 us, measures from pd_lv falling through half of vddl to the last entry of the output into 2.5 V plus or minus 1%, and gives the slower run. A run that has not settled by its end gives no figure, so the row fails.

With vddl absent, lshv's detector holds pd high. The row no_lv_current takes the operating point with vddl at 0 V and pd_lv tied to it. An operating point can leave a bare latch in the state that happens to pass, so the own row no_lv_current_seq reaches the same state through the supplies' own ramps. In one transient (``benches/ls_seq.sch``) vdd ramps from 0 V in 10 us with vddl at 0 V (the current is averaged from 18 us to 20 us), vddl then ramps up in 1 us with pd_lv low so that the amplifier wakes (the bench fails if it draws under 0.1 mA at 33 us to 35 us), and vddl then falls in 1 us (the current is averaged from 43 us to 45 us). The row takes the larger of the two averages. At every corner both stay under 33 nA against the 2 uA limit.

Planted faults
--------------

The first two are patches to the schematics, applied by ``signoff run`` to a copy of the project, which is then built again and simulated. The other two are patches to the project's own measurement and model code, caught by its tests.

========================  ============================================  ===============================================
fault                     patch                                         caught by
========================  ============================================  ===============================================
half_input_pair_w         W of fcamp's input pair halved                gbw, 9.62 MHz at ss_hot against 10 MHz
no_vddl_detector          lshv's detector cut off from the latch        no_lv_current_seq, 470 uA to 487 uA at every corner
ls_seq_first_case         ls_seq.ctl reports the ramp case alone        ``tests/fcamp_ls_benches.test``, case ls-seq-loss-larger
lshv_model_vdd_threshold  the level shifter model reads half of vdd     ``tests/model.test``, case model-ls-threshold
========================  ============================================  ===============================================

The figures are from the sign-off run of .ci/run on a clean clone of commit 29906e1. Without its detector, lshv's latch keeps pd low once vddl is lost, so the amplifier runs on. At the block the operating point of no_lv_current also misses with this fault (478 uA at tt on the schematic), unlike lshv's own nolv bench, where the bare latch settles with pd high.

Against fcamp alone
-------------------

The block should give fcamp's figures, with lshv's falling delay added to the wake-up and its static current added to the supply current. A second simulation of fcamp alone on its own extracted layout (``signoff sim signoff/fcamp.toml supply wake --corner tt``) and the sign-off run of fcamp_ls, both on commit c6b4ce6, gave these at tt:

==================  ==============  ==============  ================================================
figure              fcamp_ls        fcamp           difference
==================  ==============  ==============  ================================================
supply current      0.47038 mA      0.46975 mA      0.63 uA, 0.13%
wake-up             0.87818 us      0.87657 us      1.6 ns, against lshv's falling delay of 1.76 ns
==================  ==============  ==============  ================================================

On the schematics the supply currents agree to the last printed digit (0.46735 mA each), so the 0.63 uA on the layout comes from the wiring of the block, not from lshv, whose static current is below 1 nA at tt. At tt, GB and both slew rates equal the typical figures of the fcamp datasheet (CI run on commit 6938694) to its four printed digits, and the phase margin is 0.04 degree higher.

Views
-----

==================  ==================================  ====================================================
view                file                                made by
==================  ==================================  ====================================================
schematic           ``design/fcamp_ls/fcamp_ls.sch``    drawn in xschem
symbol              ``design/fcamp_ls/fcamp_ls.sym``    drawn in xschem
netlist             ``build/netlist/fcamp_ls.spice``    ``make netlist`` (xschem), with fcamp and lshv as subcircuits
layout              ``build/gds/fcamp_ls.gds``          ``make layout`` (``layout/fcamp_ls.tcl`` in Magic)
LEF abstract        ``lef/fcamp_ls.lef``                ``make layout``, the committed copy held equal to the built one
Verilog-A model     ``models/lshv.va`` with fcamp's     compiled by ``make`` with OpenVAF, joined by the subcircuit of the parameter file
model parameters    ``models/fcamp_ls_params.spice``    ``models/ls_params.tcl`` from fcamp's parameters and a run of lshv at tt
==================  ==================================  ====================================================

The Verilog-A model is fcamp's model behind a model of the level shifter, which compares pd_lv with half of vddl and holds the amplifier off while vddl is below the release level. ``make test`` runs it through the benches of this datasheet at tt after every sign-off run and compares ten figures with the run's own tt figures (``models/check fcamp_ls``). The document fcamp_ls Verilog-A model gives its parameters, what it leaves out and the comparison.

Limitations
-----------

- The sign-off of the block runs at 5.0 V and 2.5 V of common mode at five corners, without mismatch. The swing, offset and crossing figures of fcamp are not run on the block.
- The switching threshold of pd_lv and the delay from pd_lv rising to the output floating are not characterised at the block. lshv's document gives its delays into 100 fF and fcamp's pd inverter.
- The pd wire crosses fcamp on metal 4 for about 67 um. Its coupling into fcamp's nets is in the extracted netlist, and the block's figures at tt agree with fcamp's alone as above, but no bench switches pd_lv while the amplifier amplifies.

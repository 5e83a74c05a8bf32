fcamp_ls Verilog-A model
========================

The behavioural model of fcamp_ls is the subcircuit ``fcamp_ls`` in
``models/fcamp_ls_params.spice``. It joins two parts as the schematic joins the
two cells: the subcircuit ``fcamp`` of ``models/fcamp_params.spice``, fcamp's model
(doc/fcamp_model.rst), and ``lshv_va`` in ``models/lshv.va``, the model of the
level shifter, whose output pd drives the pd input of fcamp. ``make`` compiles
``fcamp_va`` and ``lshv_va`` with OpenVAF into ``build/models/fcamp.osdi`` and
``build/models/lshv.osdi``. A top-level deck loads both, includes the two
parameter files and instantiates ``fcamp_ls`` as it would the transistor-level
block, whose ports it has in the same order.

=======  =========  =============================================================
port     direction  model
=======  =========  =============================================================
vdd      supply     fcamp's currents and the level shifter's leakage
vss      supply     reference of every internal voltage
vddl     supply     no current, holds the amplifier off below the release level
inp      input      no current
inn      input      no current
out      output     as fcamp's
ibias    input      as fcamp's
pd_lv    input      no current, high (above half of vddl) powers the amplifier down
=======  =========  =============================================================

Operation
---------

``lshv_va`` compares pd_lv with half of vddl and drives pd to vdd while pd_lv is
above it and to vss while it is below. A change reaches pd after ``delay_rise`` or
``delay_fall``. The logic state passes a first-order lag on an internal node whose
time constant is the delay over ln 2, so pd passes vdd / 2 one delay after pd_lv
passes vddl / 2. pd is an ideal voltage, and its load does not change the delay.

While vddl is below ``release_level``, pd is high whatever pd_lv is, so the
amplifier is off with vddl absent, while vddl ramps up to the release level, and
once vddl is lost. The level shifter draws ``istatic`` from vdd at all times. The
amplifier is fcamp's model unchanged, so it wakes ``tdelay`` after pd falls, and
the wake-up of fcamp_ls is fcamp's plus ``delay_fall``.

The model leaves out the detector's hysteresis. The transistor level releases pd
as vddl rises through the release level, but takes it back only once vddl has
fallen about a threshold below lv_bias (doc/lshv.rst), while the model takes it
back at the release level. The delays and the release level are the figures at tt.
Over the crossings of doc/lshv.rst the release level lies between 1.12 V and
1.50 V, and over the locked corners the delays reach 1.49 ns rising and 2.55 ns
falling. The current into vddl (4 pA at tt), the
drop of pd below vdd (14 uV) and the level shifter's power-up below the devices'
thresholds are left out too. The amplifier leaves out what doc/fcamp_model.rst
lists.

Parameters
----------

``models/ls_params.tcl`` writes ``models/fcamp_ls_params.spice``. Its subcircuit
instantiates fcamp's own subcircuit from ``models/fcamp_params.spice``, which
``models/fcamp_ls_model.toml`` lists as a second cell, so the amplifier's parameters
are kept in one file. It takes the level shifter's parameters from an lshv run at
tt. The values are from
``signoff sim study/lshv.toml shift static release --corner tt --samples 0 -j 2``
on the extracted layout of commit f1ba154 (the same as on c6b4ce6):

=============  =========  =============================================================
parameter      value      from
=============  =========  =============================================================
delay_rise     0.9317 ns  delay_rise, pd_lv rising to pd rising
delay_fall     1.7548 ns  delay_fall, pd_lv falling to pd falling
release_level  1.3264 V   release_level, the release bench of study/lshv.toml
istatic        0.1646 nA  static_current, into vdd in either state
=============  =========  =============================================================

After a change to lshv the file is made again from a new lshv run:

::

   tclsh models/ls_params.tcl RUN \
       "commit HASH (signoff sim study/lshv.toml shift static release --corner tt --samples 0)" \
       > models/fcamp_ls_params.spice

Check
-----

``models/check fcamp_ls REFERENCE_RUN`` runs the model through the benches ac,
slew, supply, wake and seq at tt with ``signoff sim models/fcamp_ls_model.toml
--schematic``, on the decks that ``make`` netlists for fcamp_ls. ``models/compare.tcl
fcamp_ls`` then sets ten figures beside the reference run's extracted figures at
tt. The eight figures of the amplifier keep the tolerances of fcamp's check,
because the block places fcamp's own layout and the model carries fcamp's
parameters. no_lv_current and no_lv_current_seq are held to 0.01 uA, against
limits of 2 uA and an amplifier left on that draws 0.47 mA. ``make test`` runs
the check against its own sign-off run of fcamp_ls, and ``make model-check-ls
MODEL_LS_REFERENCE=DIR`` against any other. The five benches take about 1.4 s.

The table is from ``make model-check-ls`` on commit 4dc23a2. The reference was a
full sign-off run, ``signoff run signoff/fcamp_ls.toml`` on commit c6b4ce6, which
ended in SIGNOFF PASS:

=================  ======  ==========  ==========  ==========  =========
figure             unit    model       transistor  difference  tolerance
=================  ======  ==========  ==========  ==========  =========
gain               dB      112.47      112.41      +0.061      0.3
gbw                MHz     16.766      16.757      +0.052%     2%
pm                 degree  73.589      73.625      -0.036      1
slew_rise          V/us    17.664      17.676      -0.070%     3%
slew_fall          V/us    13.074      13.076      -0.011%     3%
supply_current     mA      0.46975     0.47038     -0.13%      1%
pd_current         uA      0.00039207  0.00037998  +0.000012   0.01
wakeup             us      0.87276     0.87818     -0.62%      5%
no_lv_current      uA      0.00039207  0.00039815  -0.000006   0.01
no_lv_current_seq  uA      0.00039207  0.0039380   -0.0036     0.01
=================  ======  ==========  ==========  ==========  =========

The amplifier's figures of the block lie as close to the model as those of fcamp's
own run (doc/fcamp_model.rst). The block's gain is 0.07 dB lower and its supply
current 0.6 uA higher than in that run. The wake-up is 0.62% short, as fcamp's is,
because the level shifter's delay of close to 2 ns is added in both. The largest difference, at
0.35 of its tolerance, is no_lv_current_seq. The transistor level's averages over
2 us read 2.2 nA after the vdd ramp and 3.9 nA after the loss of vddl, against
0.40 nA at its operating point, and the model gives its constant 0.39 nA in both.

The fcamp_ls benches measure no swing, which fcamp's own check holds for the same
amplifier model. They do not measure the level shifter's threshold, release level
or delays either. ``tests/model.test`` holds these to hand figures in decks of
``lshv_va`` alone, and the planted fault lshv_model_vdd_threshold of
``signoff/fcamp_ls.toml``, which takes the threshold from vdd, fails those tests.

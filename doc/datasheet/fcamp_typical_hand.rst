Typical rows of fcamp
=====================

The typical rows give the rejection, the input noise and the full-power bandwidth of fcamp, which no sign-off row covers. They are simulated on the extracted layout at tt by ``make -j2 datasheet-typical``, which runs ``signoff sim study/datasheet.toml`` with the benches rejection, noise and fpbw, and writes the table of typical figures. The same benches are run at ss_hot and ff_cold to show how far the figures move. Every bench feeds ibias from the noiseless current source of the sign-off benches, drives vdd from ``{vdd}``, sets the input common mode to ``{vcm}`` and loads the output with ``{cload}``.

Measurements
------------

=====================  ===========================================================================
figure                 measurement
=====================  ===========================================================================
CMRR                   open loop, output held at vcm by the L-C servo of the ac bench; the differential and common-mode gains are solved from two ac runs (drive alone, drive and inp together) and CMRR is their ratio at 1 Hz and 100 kHz
PSRR (vdd)             a third ac run with vdd alone, less the parts of the differential and common-mode gains that its input voltages carry; PSRR is the differential gain over the supply gain
input noise density    follower at vcm, ``.noise`` referred to inp, 20 points a decade from 1 Hz to 1 MHz, read at 1 kHz, 100 kHz and 1 MHz
input noise            the same spectrum integrated from 1 Hz to 1 MHz
full-power bandwidth   follower driven by a 1 V sine about vcm; the highest frequency at which the distortion of the output is at most 1%
=====================  ===========================================================================

The integrated noise ends at 1 MHz, more than a decade below GB (16.8 MHz at tt), where the follower still passes the input noise with unity gain. It starts at 1 Hz because the flicker noise of the 5 V devices dominates up to beyond 100 kHz, and the figure grows only slowly towards lower frequencies.

The full-power bandwidth uses a swing of 1.5 V to 3.5 V, which is the input common-mode range of the specification. A follower can't give a 0.5 V to 4.5 V sine, because its input would leave that range. The distortion is all the power of the output other than the fundamental, over the second period of the sine, sampled at 200 even steps. A distortion criterion is used in place of a fall in peak-to-peak amplitude, because a follower that slews keeps its full peak-to-peak as a triangle up to pi / 2 times SR / (2 pi Vpeak). The sweep rises from 1 MHz in tenths of a decade to the first frequency past 1%, and then halves that step five times, so the figure lies within 0.4% of the crossing. A run that passes 1% at 1 MHz, or stays below it up to 16 MHz, gives no figure.

Hand checks
-----------

Each kind of figure is compared once with a hand calculation or a second simulation. The operating point is read on the schematic at tt, where the devices keep their names, with ``signoff sim study/datasheet.toml hand noise --corner tt --schematic``. The checks below are from commit 9752a19.

=====================  ===============  ========================  ==================
figure                 hand or second   simulated                 agreement
=====================  ===============  ========================  ==================
noise at 1 MHz         10.1 nV/rtHz     15.74 nV/rtHz, schematic  0.64
full-power bandwidth   2.08 MHz         1.759 MHz, layout         1.18
PSRR at 1 Hz           98.91 dB         98.95 dB, layout          0.05 dB
CMRR at 1 Hz           125.2 dB         123.86 dB, layout         1.3 dB
=====================  ===============  ========================  ==================

**Noise.** The white floor is set by the channel noise of the input pair (M1, M2), the folding sources (M4, M5) and the mirror (M10, M11). The cascodes add little because their sources see high impedance. With gamma = 2/3,

    en^2 = (8 k T gamma / gm1) (1 + gm4 / gm1 + gm10 / gm1)

With gm1 = 1113.5 uS, gm4 = 2526.9 uS and gm10 = 2071.3 uS at 27 C, en is 10.1 nV/rtHz. The noise bench on the schematic gives 15.74 nV/rtHz at 1 MHz, where the flicker noise of M1, M2, M10 and M11 still carries about 45% of the power. The channel thermal parts alone sum to 11.7 nV/rtHz, from the per-device summary of the same deck (``noise v(out) vinp dec 20 1 1meg 1``). The extracted layout gives 16.06 nV/rtHz.

**Full-power bandwidth.** SR / (2 pi Vpeak) with the lesser slew rate, 13.08 V/us falling (``signoff sim signoff/fcamp.toml slew --corner tt``), and a peak of 1 V gives 2.08 MHz. The bench gives 1.759 MHz, 0.85 of it. A behavioural follower with a hard current limit reaches 1% distortion at 1.07 times its SR / (2 pi Vpeak) (tests/datasheet_benches.test), so fcamp distorts before it slews. Its error voltage, about 1 V over the open-loop gain, or 0.1 V at 1.8 MHz, already bends the transfer of the input pair, whose gm/ID is 14 1/V.

**Rejection.** A first-order analysis of the symmetric folded cascode gives no common-mode or supply gain, because the changes of the tail and folding currents are equal in both halves and the mirror cancels them. What is left comes from second-order asymmetry between the mirror side and the output side, so the figures at 1 Hz are checked by a DC simulation of a different kind. The offset bench (follower, operating point) is run at vdd and vcm 10 mV either side of their typical values, on the extracted layout:

    signoff sim signoff/fcamp.toml offset --corner tt --at vdd=4.99,5.0,5.01
    signoff sim signoff/fcamp.toml offset --corner tt --at vcm=2.49,2.5,2.51

For the supply, PSRR = (Ad / (1 + Ad)) / abs(dVos / dVdd). For the common mode, the follower's offset also carries its gain error, dVos / dVin = (Acm - 1) / (1 + Ad), so Acm = 1 + (1 + Ad) dVos / dVin, with Ad = 420740 V/V from the ac bench. The offset moves by -11.33 uV/V with vdd and by -1.826 uV/V with vcm, which gives Acm = +0.232 V/V.

The common-mode figure is the least certain. It rests on a cancellation of 0.77 in 1 in the follower's offset, and the schematic gives 110.7 dB where the layout gives 123.9 dB, because the residue follows small asymmetries of the wiring. Mismatch, which the typical runs leave out, will set the common-mode rejection of a real part.

Corners
-------

The generated section sets ss_hot and ff_cold beside tt, from the same command with ``--corner``. PSRR moves most, 9.4 dB down at ss_hot and 5.6 dB up at ff_cold at 1 Hz. The noise density at 1 MHz rises by 26% at ss_hot and falls by 17% at ff_cold, and the full-power bandwidth stays within 7% of its typical value. Each corner took 6 to 7 minutes of one core, of which the fpbw bench took about 5 minutes, the noise bench 36 s to 47 s and the rejection bench 14 s to 54 s.

The ibias switch and negative noise
-----------------------------------

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and fcamp holds one in the signal path of its bias, the power-down switch MPD3 between the ibias pin and nb1. Its noise does not reach the output in the noise bench. The bench drives ibias from a current source with no noise and no small-signal conductance (its reference stays more than 0.1 V above the pin), so the noise current of MPD3 circulates within the switch and only moves the voltage of the ibias pin, while the current into nb1 does not change. On the schematic at tt, the per-device summary gives nan for MPD3, the square root of a negative power, and the powers of all other devices add up to the total to within 1.2e-20 V^2, against a total of 9.1e-10 V^2. With a 410 kOhm resistor from vdd in place of the current source, the residue is -2.8e-19 V^2. A bias source with a low resistance would let the negative noise of MPD3 lower the total. The bench prints no noise figure when a spot density or the total is not a positive number. The noise of the bias current, which the user supplies, is not included.

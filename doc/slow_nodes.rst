Slow nodes of the QVCO
======================

A tank that starts from the operating point reaches its amplitude within a few nanoseconds,
but its frequency keeps moving for microseconds. The swing rectifies through the varactors,
so every node that biases a varactor gate or well is pulled off its operating point and comes
back through its own resistor, and the cores' extra current pulls the regulator's output down
until its loop recovers. This page lists those nodes with their time constants and their
effect on frequency, and what shortening each would cost.

Every figure here is from the schematic at tt (1.8 V, 27 C), band 8 with vctrl at 0.85 V. The
decks were the QVCO bench's own state deck at commit 41ad160, run from the operating point
under the sign-off's start-up file, with probes added or nodes held by sources where stated.
A held node is a simulation aid for these experiments and is in no bench. Frequencies are read
from the rising zero crossings of v(ip,in) in fixed windows. Other corners, other bands and the
mismatch samples were not run.

Since these runs the start-up change (page Start-up from enable) has changed two of the
networks below: the bias block no longer filters the varactor biases with 4 pF of its own, and
the regulator's Miller capacitance is 20 pF instead of 40 pF. The reference string is still 143
kOhm, and vbt's mode through the gates is still several microseconds on the start-up bench. The
tables and noise estimates here were not run again on that circuit and describe the earlier
one.

Nodes and time constants
------------------------

Resistances are the kit resistors' values at tt from an operating point. The short
res_high_po segments sit well above their nominal values, because each carries about 1 kOhm
of heads (length 0.6 um gives 1.56 kOhm, 5.4 um gives 6.34 kOhm, 43 um gives 43.7 kOhm).
Sensitivities come from 40 ns runs with the regulator output, the control node, the tracking
node and the three varactor bias nodes each held by a source and moved by 10 mV in turn. The
last column is the node's offset in the 10 to 20 ns window against 290 to 300 ns of the run
from rest, times its sensitivity. That run reads 8215 ppm high at 10 to 20 ns.

.. list-table::
   :header-rows: 1

   * - Node
     - Driven through
     - C
     - tau, computed / observed
     - Sensitivity
     - Offset at 10 to 20 ns
   * - vtrack (bench)
     - 10 kOhm from the bench's source
     - 4.9 pF of tracking varactor wells
     - 49 / 55 ns
     - +112 ppm/mV
     - +38 mV, +4270 ppm
   * - vdd_vco
     - regulator loop, 40 pF Miller capacitance
     - 100 pF decoupling
     - 71 / 70 ns
     - -54 ppm/mV
     - -24 mV, +1300 ppm
   * - vbt (tracking varactor bias)
     - 6.34 kOhm from vvar_t, then 19.4 kOhm to the bias string (143 kOhm in all)
     - about 27 pF with the four tracking gates
     - 3.9 us / 3.8 us
     - -112 ppm/mV
     - -9 mV, +1020 ppm
   * - vctrl (bench)
     - R3, 19.9 kOhm from the bench's source
     - 1.25 pF of main varactor wells
     - 25 / 30 ns
     - +26 ppm/mV
     - +28 mV, +720 ppm
   * - vbias, vbh (main varactor biases)
     - 6.34 kOhm locally, then the string
     - 1.8 pF and the gates
     - 30 ns locally, then the string's 4 us
     - -14 and -12 ppm/mV
     - +74 and -24 ppm
   * - Tracking gates tp, tn
     - 1.56 kOhm from vbt
     - 5.2 pF
     - 8 / 5.5 to 8 ns
     - a quarter of vbt's each
     - in the residual
   * - Main gates gp, gn, hp, hn
     - 6.34 kOhm from vbias and vbh
     - 0.7 pF
     - 4 / 4 ns
     - a quarter of vbias's or vbh's each
     - in the residual
   * - Open bank plates
     - 43.7 kOhm from the bit
     - 1.03 pF
     - 45 / 42 to 52 ns
     - at most 7 ppm/mV
     - in the residual

The residual, 860 ppm, is the gap between the observed offset and the sum of the rows. With
every bench and bias node held, a run from rest still moves -199 ppm between its 22 to 26 and
26 to 30 ns windows and -55 ppm between 32 to 36 and 36 to 40 ns, which is the tracking gates'
8 ns. The coupling nodes and the degeneration capacitors follow the swing within a cycle or
two.

Most of the early offset comes from the benches themselves. vtrack and vctrl are fed from ideal
sources through 10 kOhm and R3, so the charge that the swing pumps into the wells must leave
through them. In the synthesizer vtrack sits on the integrator's 39.4 pF and vctrl on C3 and
the loop, where the same charge is a few millivolts.

The long tail is the tracking varactor's bias. At start-up the swing pulls the mean of each
tracking gate down by about 30 mV, and the gates take about 1 pC back through vbt and the
current-fed bias string, which has 117 kOhm at its tap. So vbt, the string and every tap behind
it move together with a mode of about 4 us, and the string's dip reaches vref through the
ceiling clamp (23 mV) as well. At 300 ns vbt still sits 44 mV low, which leaves about
-4900 ppm to come. A 2 us run (32 ps steps) shows -1770 ppm of it by 2 us. The QVCO bench's
state run watches vdd_vco and vbias alone, which move 0.1 and 0.4 mV per 50 ns at 400 ns,
while vbt still moves 1.1 mV (about 120 ppm) per 50 ns. So the band ends that it reports at tt
are about 0.55% high, and band 8 settles near 2.3636 GHz against 2.3767 GHz at 300 ns. This is
the cause of the gap between the loop bench's 15 ns curves, the QVCO bench's settled points and
a settled oscillator.

Shortening them
---------------

Bench side, at no noise cost:

- vctrl and vtrack get the synthesizer's own capacitance (or a stiff source) in the QVCO, loop
  and model benches, which removes the 30 and 55 ns modes.
- A run from rest starts the tracking, main and segment b gates above their bias (+30, +22 and
  +16 mV at band 8, 0.85 V, set once from a held run). The swing then brings them down to it
  without drawing on the string, and vbt's dip falls from about 50 mV to 5 to 9 mV.
- vbt joins the state run's probes, so that the 4 us mode cannot pass behind a quiet vbias.

Circuit side:

- The regulator's Miller capacitance at 10 pF instead of 40 pF brings vdd_vco's recovery from
  70 to 16 ns. Its noise at 1 MHz is unchanged (26.0 against 26.8 nV/rtHz), and the open-loop
  jitter of this term over 1 to 50 MHz rises from 213 to 265 fs. Its phase margin over corners
  was not checked, so it is not taken yet.
- The gate resistors stay. Their corners lie far above 1 MHz, so a smaller one would be quieter
  there, but it would load the tank.
- vbt cannot settle in 30 ns through a passive path without a source under about 330 Ohm, which
  alone gives about -127 dBc/Hz through the tracking gain. The tracking gain of 266 MHz/V, 4.4
  times the main varactor's, is the root of both the slow mode and the noise below.

With vctrl and vtrack stiff, the gates lifted and the Miller capacitance at 10 pF, a run from
rest moves -172 ppm between 22 to 26 and 26 to 30 ns and -82 ppm between 32 to 36 and 36 to
40 ns, against -483 and -376 ppm for the bench deck as it is. That meets 100 ppm at about 34 ns.
None of these changes is in the benches or the netlists yet (open item ``qvco_slow_state``).

Noise of the bias networks
--------------------------

The same work found that the varactor bias networks and the regulator modulate the tank far
more than the model's QVCO term shows. Each term below is the node's noise density at 1 MHz
from a ``.noise`` analysis at the operating point, times the sensitivity above, taken as
quasi-static FM (L = K^2 Sv / 2 fm^2). These are estimates from small-signal noise and static
sensitivities, not a periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Source
     - Noise at 1 MHz
     - Gain
     - L at 1 MHz, estimate
   * - vdd_vco
     - 26.8 nV/rtHz
     - 129 MHz/V
     - -112.3 dBc/Hz
   * - vbt
     - 10.0 nV/rtHz
     - 266 MHz/V
     - -114.5 dBc/Hz
   * - vbh
     - 30.8 nV/rtHz
     - 28 MHz/V
     - -124.2 dBc/Hz
   * - Tracking gate resistors, four
     - 4.1 nV/rtHz each
     - 67 MHz/V each
     - -128.3 dBc/Hz
   * - vbias
     - 13.6 nV/rtHz
     - 34 MHz/V
     - -129.7 dBc/Hz

Together they give about -110 dBc/Hz at 1 MHz, against the model's -127 dBc/Hz for the tank
alone and the specification's -118 dBc/Hz. The model carries the regulator's noise as a jitter
term of its own, but its QVCO phase noise figure leaves all of these out, and vbt's noise is
in neither. Open loop over 1 to 50 MHz, vdd_vco gives about 213 fs and vbt about 147 fs of
jitter, small against the 2.5 ps row, but the phase noise row would be missed if these
estimates hold. That is recorded as the open item ``qvco_bias_noise``.

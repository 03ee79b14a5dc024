Start-up from enable
====================

kutiq_ctrl raises en and ldo_en together, and its first band search count starts 255
reference cycles later (2.55 us at the register defaults: two cycles to synchronise the
enable bit, the power wait of 200, one, the start wait of 50 and two). The QVCO must then run
on its operating supply, or every count of the calibration reads another oscillator. This page
records the start-up bench, the fault it found in the bias block and the regulator, the
changes that mend it, and what is still not settled. Every figure is from the schematic.

The bench
---------

``benches/startup.tcl`` (bench startup in signoff/kutiq.toml) runs the bias block and the
regulator as the top level wires them. The supply rises in 10 ns or in 100 us through 0.1 Ohm,
and en and ldo_en rise 2 us after the supply through 1 kOhm each, with a 50 ps edge, as from
kutiq_ctrl's flip-flop. The preset bits hold code 6. The cores' DC load is stood in by 150 Ohm
on vdd_vco (about 10 mA, more than the 7 mA they draw at tt), the varactor biases end in the
QVCO's own filters, and the varactor gates of both cores are stood in by their small-signal
capacitance behind their own resistors (four tracking gates of 5.2 pF on vbt, four main gates
of 0.7 pF each on vbias and vbh). The tank's swing and its rectified charge on the gates are
not in this deck. The bias currents end in their receiving diodes.

Each ramp's run lasts until 60 us after enable, and its settled values are the operating
point of the same deck with both enables high. From it the bench prints vdd_vco's error
against that operating point at the first count (``supply_search_mv_*``) and its worst error
from then to 16 us after enable, the end of calibration at the register defaults
(``supply_calibration_mv_*``), the same for vref and the three varactor biases, the time of
the regulator's hand-over to its reference filter, the last time vdd_vco lies more than 2 mV
from its operating point (``startup_us``, which the model's lock time waits for), and the
change between the run's last two 5 us windows. Then the QVCO, with its coils, buffers and
divider input stages, runs 30 ns at band 8 and preset code 6 (0.75 V) from its operating point
with the regulator's input held where the worse ramp left it at the first count, and again
where it settles: the tank swing over 26 to 30 ns and the frequency difference between the two.
``tests/test_startup.tcl`` holds the measurement to known answers.

The rows, in signoff/kutiq.toml: startup_supply and startup_supply_slow_cold, at most 2 mV
(0.7 MHz through the cores' 350 MHz/V at band 8, under one count of the 256-cycle chord counts
and 11 mV of the main varactor), and startup_swing and startup_swing_slow_cold, at least 1.5 V.
The slow-cold rows run ss_hot at -40 C (ss, 1.71 V, -40 C, passives high).

The fault
---------

On the bias block and regulator of commit 170f101, with this bench (run O: ``signoff sim
signoff/kutiq.toml startup --corner tt,ss_hot,ff_cold --schematic`` on that tree with the bench
added), no corner had its supply when the band search began, and the QVCO did not oscillate
there:

.. list-table::
   :header-rows: 1

   * - Corner
     - Hand-over after enable
     - vdd_vco at the first count, against its operating point
     - vref at the first count
     - Worst varactor bias error through calibration
     - Tank swing on that supply
     - Tank swing settled
   * - tt
     - 1.57 us
     - -1450 mV
     - -528 mV
     - 554 mV
     - 0 V
     - 2.58 V
   * - ss_hot
     - 2.13 us
     - -836 mV (-1137 mV worst through calibration)
     - -593 mV
     - 632 mV
     - 0 V
     - 2.09 V
   * - ff_cold
     - 1.13 us
     - -1465 mV
     - -458 mV
     - 456 mV
     - 0 V
     - 2.86 V
   * - ss, 1.71 V, -40 C, passives high
     - 1.96 us
     - -1519 mV (slow ramp)
     - -1230 mV
     - 644 mV
     - 0 V
     - 1.92 V

Sixty microseconds after enable vdd_vco was still 256 to 511 mV low. The causes, each found by
a run of this bench:

- The reference string (143 kOhm, fed by a current source) carried the varactor biases'
  filters, 4 pF each in the bias block and the gates' 21 to 24 pF behind them, so its taps
  settled with a mode of several microseconds. The ceiling on vref compares half of vref with
  tap 15, so vref followed the string and took 10 us or more to settle.
- The regulator's timer handed over to the reference filter after 1.1 to 2.7 us, while vref
  was far from settled, and the filter then moved only through its 4 MOhm and 10 pF.
- The filter was charged from vdd_vco through a pmos switch whose body sat at vdd. With its
  terminals at 0.1 to 1.2 V during start-up it hardly conducted at ss and -40 C, and charging
  from vdd_vco copied the regulator's own error into the filter.
- At ss, 1.71 V, -40 C the pass gate slewed from vdd through the 40 pF Miller capacitance so
  slowly that vdd_vco was still 80 mV low at the first count once the other causes were gone.
- The filter switch's gate came from the timer's slow first inverter, so the input switch
  opened about 30 ns before the filter switch closed, and the edge of run kicked the floating
  input up by 2 mV.

The changes
-----------

- Bias block: the reference string is four units in parallel a step, fed with four units'
  current (36 kOhm, 38 uA), and the bias block's own 4 pF filters on the varactor biases are
  gone; each tap leaves through a 2 kOhm route to the QVCO, whose own filters stay. The
  ceiling compares half of vref with tap 15 of a string of its own (one unit's current into 27
  units, 9.4 uA), on which only the pair's gate hangs.
- Regulator: the pre-charge switch charges the filter from vref, not vdd_vco; the three
  switches are transmission gates; their gates come from a sharp inverter after run; the
  filter switch is smaller (w = 2 um); the Miller capacitance is 20 pF; the timer's capacitor is
  4 pF, so the hand-over comes once vref has settled.
- The sequencer's power wait stays at its default and minimum of 200 cycles.

The structure the specification names stays: the diode-connected PSR boost, no resistor
divider, the folded-cascode error amplifier and on-chip compensation. The filtered reference
keeps its 4 MOhm and 10 pF, so its noise share is unchanged.

The regulator's own bench (ldo_dc, stand-in reference present from time zero), with the
Miller capacitance at 20 pF (on the tree of commit ddf2c40) against 40 pF (on the working tree
before that change), at tt, ss_hot and ff_cold: the 7 mA step in 100 ps settles within 1% in
177, 237 and 120 ns against 355, 497 and 245 ns, its overshoot on release is 221, 267 and
179 mV against 244, 291 and 197 mV, PSR at 1 MHz is -19.3, -17.0 and -21.5 dB against -13.8,
-11.8 and -15.8 dB, and the PSR's peak is 0.37, -0.18 and 0.81 dB against 0.09, -0.84 and
0.96 dB. The quiescent current is 350 to 353 uA as before. A periodic noise run and a phase
margin by a loop break were not made.

Results
-------

At the synthesizer's corners (run S: ``signoff sim signoff/kutiq.toml startup --corner
tt,ss_hot,ff_cold -j 1`` on the tree of commit ddf2c40), every row is met with margin. The
worse ramp is given; vdd_vco is its operating point, and the varactor bias error is the worst
of vbt, vbias and vbh at the first count:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd_vco
     - Hand-over
     - Start-up (2 mV)
     - Supply error, first count to 16 us
     - vref at the first count
     - Varactor bias at the first count
     - Swing on the first count's supply
     - Frequency against settled (two 30 ns runs)
   * - tt
     - 1.4609 V
     - 2.96 us
     - 1.04 us
     - 0.082 mV
     - +0.054 mV
     - 87.5 mV
     - 2.600 V
     - -2.7 ppm
   * - ss_hot
     - 1.4380 V
     - 3.93 us
     - 1.45 us
     - 0.070 mV
     - -0.068 mV
     - 145.7 mV
     - 2.116 V
     - -6.4 ppm
   * - ff_cold
     - 1.4652 V
     - 2.18 us
     - 0.72 us
     - 0.272 mV
     - +0.063 mV
     - 38.9 mV
     - 2.875 V
     - -5.9 ppm
   * - ss, 1.71 V, -40 C, passives high
     - 1.5185 V
     - 3.33 us
     - 1.48 us
     - 0.560 mV
     - -0.504 mV
     - 142.0 mV
     - 2.019 V
     - -2.4 ppm

Each run's last two 5 us windows differ by at most 0.018 mV. The bench took 75 to 166 s a
run beside other simulations.

Over the whole range (run G: ``make startup-grid``, every process corner with both passive
corners, 1.71 and 1.89 V, -40 and 105 C, 40 points, on the tree of commit ddf2c40, with the
coil's Q at 10 everywhere), vdd_vco's worst error from the first count through calibration is
0.035 to 1.09 mV, the start-up takes 0.72 to 1.60 us, the hand-over comes 2.02 to 4.20 us after
enable, and the tank swings 1.91 to 2.76 V on the first count's supply. The varactor biases are
24 to 161 mV from settled at the first count.

.. list-table::
   :header-rows: 1

   * - Point
     - Hand-over
     - Start-up (2 mV)
     - Supply error, first count to 16 us
     - vref at the first count
     - Varactor bias at the first count
     - Swing on the first count's supply
   * - ff, 1.71 V, -40 C, passives high
     - 3.14 us
     - 1.21 us
     - 0.124 mV
     - +0.048 mV
     - 143.8 mV
     - 2.566 V
   * - ff, 1.89 V, -40 C, passives high
     - 3.37 us
     - 1.02 us
     - 0.173 mV
     - +0.083 mV
     - 140.4 mV
     - 2.608 V
   * - ff, 1.71 V, 105 C, passives high
     - 3.74 us
     - 1.34 us
     - 0.618 mV
     - +0.068 mV
     - 146.0 mV
     - 1.908 V
   * - ff, 1.89 V, 105 C, passives high
     - 4.00 us
     - 1.36 us
     - 0.477 mV
     - +0.074 mV
     - 149.1 mV
     - 1.954 V
   * - ff, 1.71 V, -40 C, passives low
     - 2.05 us
     - 0.82 us
     - 0.415 mV
     - +0.112 mV
     - 36.1 mV
     - 2.710 V
   * - ff, 1.89 V, -40 C, passives low
     - 2.18 us
     - 0.72 us
     - 0.272 mV
     - +0.063 mV
     - 38.9 mV
     - 2.761 V
   * - ff, 1.71 V, 105 C, passives low
     - 2.36 us
     - 1.19 us
     - 0.035 mV
     - +0.047 mV
     - 31.8 mV
     - 2.255 V
   * - ff, 1.89 V, 105 C, passives low
     - 2.52 us
     - 1.19 us
     - 0.223 mV
     - +0.349 mV
     - 39.7 mV
     - 2.305 V
   * - fs, 1.71 V, -40 C, passives high
     - 3.32 us
     - 1.26 us
     - 0.526 mV
     - +0.302 mV
     - 131.6 mV
     - 2.290 V
   * - fs, 1.89 V, -40 C, passives high
     - 3.52 us
     - 1.16 us
     - 0.640 mV
     - +0.077 mV
     - 126.0 mV
     - 2.380 V
   * - fs, 1.71 V, 105 C, passives high
     - 3.97 us
     - 1.47 us
     - 0.718 mV
     - +0.092 mV
     - 129.2 mV
     - 1.928 V
   * - fs, 1.89 V, 105 C, passives high
     - 4.20 us
     - 1.54 us
     - 0.398 mV
     - +0.096 mV
     - 129.6 mV
     - 1.995 V
   * - fs, 1.71 V, -40 C, passives low
     - 2.19 us
     - 0.84 us
     - 0.373 mV
     - -0.070 mV
     - 32.6 mV
     - 2.484 V
   * - fs, 1.89 V, -40 C, passives low
     - 2.31 us
     - 0.90 us
     - 0.390 mV
     - -0.112 mV
     - 34.5 mV
     - 2.579 V
   * - fs, 1.71 V, 105 C, passives low
     - 2.52 us
     - 1.56 us
     - 0.181 mV
     - +0.486 mV
     - 24.1 mV
     - 2.221 V
   * - fs, 1.89 V, 105 C, passives low
     - 2.65 us
     - 1.60 us
     - 0.077 mV
     - +0.048 mV
     - 31.0 mV
     - 2.327 V
   * - sf, 1.71 V, -40 C, passives high
     - 3.10 us
     - 1.44 us
     - 0.405 mV
     - +0.030 mV
     - 146.1 mV
     - 2.405 V
   * - sf, 1.89 V, -40 C, passives high
     - 3.35 us
     - 1.24 us
     - 0.272 mV
     - +0.040 mV
     - 145.2 mV
     - 2.457 V
   * - sf, 1.71 V, 105 C, passives high
     - 3.69 us
     - 1.34 us
     - 0.479 mV
     - +0.061 mV
     - 156.9 mV
     - 2.204 V
   * - sf, 1.89 V, 105 C, passives high
     - 3.97 us
     - 1.35 us
     - 0.080 mV
     - +0.050 mV
     - 160.9 mV
     - 2.267 V
   * - sf, 1.71 V, -40 C, passives low
     - 2.02 us
     - 0.96 us
     - 0.038 mV
     - -0.004 mV
     - 36.9 mV
     - 2.592 V
   * - sf, 1.89 V, -40 C, passives low
     - 2.16 us
     - 0.85 us
     - 0.145 mV
     - -0.068 mV
     - 38.0 mV
     - 2.605 V
   * - sf, 1.71 V, 105 C, passives low
     - 2.34 us
     - 1.21 us
     - 0.171 mV
     - -0.163 mV
     - 37.3 mV
     - 2.360 V
   * - sf, 1.89 V, 105 C, passives low
     - 2.50 us
     - 1.22 us
     - 0.104 mV
     - -0.007 mV
     - 43.0 mV
     - 2.434 V
   * - ss, 1.71 V, -40 C, passives high
     - 3.33 us
     - 1.48 us
     - 0.560 mV
     - -0.504 mV
     - 142.0 mV
     - 2.018 V
   * - ss, 1.89 V, -40 C, passives high
     - 3.54 us
     - 1.23 us
     - 0.134 mV
     - -0.122 mV
     - 137.0 mV
     - 2.143 V
   * - ss, 1.71 V, 105 C, passives high
     - 3.93 us
     - 1.45 us
     - 0.070 mV
     - -0.068 mV
     - 145.7 mV
     - 2.115 V
   * - ss, 1.89 V, 105 C, passives high
     - 4.18 us
     - 1.50 us
     - 0.089 mV
     - +0.042 mV
     - 148.4 mV
     - 2.204 V
   * - ss, 1.71 V, -40 C, passives low
     - 2.18 us
     - 0.99 us
     - 0.564 mV
     - +0.050 mV
     - 34.8 mV
     - 2.334 V
   * - ss, 1.89 V, -40 C, passives low
     - 2.31 us
     - 0.85 us
     - 0.263 mV
     - +0.222 mV
     - 36.7 mV
     - 2.418 V
   * - ss, 1.71 V, 105 C, passives low
     - 2.52 us
     - 1.39 us
     - 0.091 mV
     - +0.139 mV
     - 31.7 mV
     - 2.268 V
   * - ss, 1.89 V, 105 C, passives low
     - 2.65 us
     - 1.43 us
     - 0.153 mV
     - -0.072 mV
     - 37.2 mV
     - 2.365 V
   * - tt, 1.71 V, -40 C, passives high
     - 3.23 us
     - 1.38 us
     - 0.296 mV
     - +0.221 mV
     - 143.0 mV
     - 2.462 V
   * - tt, 1.89 V, -40 C, passives high
     - 3.45 us
     - 1.14 us
     - 0.220 mV
     - +0.222 mV
     - 138.6 mV
     - 2.535 V
   * - tt, 1.71 V, 105 C, passives high
     - 3.83 us
     - 1.32 us
     - 0.047 mV
     - +0.049 mV
     - 145.8 mV
     - 2.112 V
   * - tt, 1.89 V, 105 C, passives high
     - 4.09 us
     - 1.32 us
     - 0.053 mV
     - +0.055 mV
     - 148.3 mV
     - 2.167 V
   * - tt, 1.71 V, -40 C, passives low
     - 2.10 us
     - 0.90 us
     - 1.090 mV
     - -0.209 mV
     - 35.5 mV
     - 2.626 V
   * - tt, 1.89 V, -40 C, passives low
     - 2.24 us
     - 0.94 us
     - 0.117 mV
     - +0.138 mV
     - 37.5 mV
     - 2.698 V
   * - tt, 1.71 V, 105 C, passives low
     - 2.43 us
     - 1.32 us
     - 0.149 mV
     - +0.433 mV
     - 31.6 mV
     - 2.341 V
   * - tt, 1.89 V, 105 C, passives low
     - 2.59 us
     - 1.37 us
     - 0.402 mV
     - -0.012 mV
     - 38.3 mV
     - 2.425 V



What is still not settled
-------------------------

The varactor biases. The reference string charges the gates' capacitance with a mode of 0.7 to
1.3 us even at 36 kOhm, so at the first count the varactor biases still sit 24 to 161 mV low
over the range (vbt the most), about 3000 to 18000 ppm of frequency through its -112 ppm/mV,
and it is within 1 mV only 6 to 9 us after enable. The calibration's first counts therefore
read the QVCO fast. The bench prints it (``bias_search_mv``, ``bias_calibration_mv``), no row
reads it yet, and it is the open item ``startup_varactor_bias``. Waiting for it would add about
6 us to the lock time; a stiffer source for the string needs its noise into vbt weighed first,
because vbt's gain is 4.4 times the main varactor's.

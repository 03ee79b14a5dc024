Start-up from enable
====================

kutiq_ctrl raises en and ldo_en together, and its first band search count starts 255
reference cycles later (2.55 us at the register defaults: two cycles to synchronise the
enable bit, the power wait of 200, one, the start wait of 50 and two). The QVCO must then run
on its operating supply, or every count of the calibration reads another oscillator. This page
records the start-up bench, the faults it found in the bias block and the regulator, and the
changes that mend them. Every figure is from the schematic.

The bench
---------

``benches/startup.tcl`` (bench startup in signoff/kutiq.toml) runs the bias block, the
regulator, the pump with its preset, the loop filter and the tracking integrator as the top
level wires them. The supply rises in 10 ns or in 100 us through 0.1 Ohm, and en and ldo_en
rise 2 us after the supply through 1 kOhm each, with a 50 ps edge, as from kutiq_ctrl's
flip-flop. pump_en and pre_en follow 2.04 us later, when kutiq_ctrl raises them, with the
preset bits at code 6, the trim at its reset code 8, up and dn low, track_mid high and
track_run low. The cores' DC load is stood in by 150 Ohm on vdd_vco (about 10 mA, more than the
7 mA they draw at tt), the varactor biases end in the QVCO's own filters, and each varactor
gate of both cores is stood in by its tap and its varactor capacitance to the well behind its
own resistor (four tracking gates of 5.2 pF on vbt with their wells on vtrack, four main gates
of 0.7 pF each on vbias and vbh with their wells on vctrl). The tank's swing and its rectified
charge on the gates are not in this deck. The other bias currents end in their receiving
diodes.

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
Last, the same QVCO deck runs for 12 ns with every input that the start-up sets held where the
fast ramp leaves it (the regulator's input, vctrl, vtrack, vbias, vbh and vbt) at 2.55, 3.0,
3.5, 4.0, 5.0, 6.5, 11 and 18 us after enable, and once at the operating point. Every run
starts from the same kick, so the difference of each against the last, read over 8 to 12 ns,
is the error that a calibration count at that time sees (``frequency_error_ppm_*``). The model
bench runs the same deck at four of those times (2.55, 3.5, 6.5 and 18 us) and calibrates with
that error table.
``tests/test_startup.tcl`` holds the measurement to known answers.

The rows, in signoff/kutiq.toml: startup_supply and startup_supply_slow_cold, at most 2 mV
(0.7 MHz through the cores' 350 MHz/V at band 8, under one count of the 256-cycle chord counts
and 11 mV of the main varactor), startup_swing and startup_swing_slow_cold, at least 1.5 V,
and startup_frequency and startup_frequency_slow_cold, the worst frequency error from the first
count to 16 us, at most the same 0.7 MHz. The slow-cold rows run ss_hot at -40 C (ss, 1.71 V,
-40 C, passives high).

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

- Bias block: the bias block's own 4 pF filters on the varactor biases are gone (the taps are
  now buffered, see Calibration under the start-up). The ceiling compares half
  of vref with tap 15 of a string of its own (one unit's current into 27 units, 9.4 uA), on
  which only the pair's gate hangs, and the bandgap's start-up kick senses the top of that
  string instead of the reference string's. The reference string itself stays at 143 kOhm: at
  four units a step (36 kOhm) its varactor-bias mode fell to about 1 us, but its 81 more
  resistors made every QVCO deck slower and ran the model bench past its time limit (failure
  notes, Start-up from enable).
- Regulator: the pre-charge switch charges the filter from vref, not vdd_vco; the three
  switches are transmission gates; their gates come from a sharp inverter after run; the
  filter switch is smaller (w = 2 um); the Miller capacitance is 20 pF; the timer's capacitor is
  4 pF, so the hand-over comes once vref has settled.
- The sequencer's power wait stays at its default and minimum of 200 cycles.

The structure the specification names stays: the diode-connected PSR boost, no resistor
divider, the folded-cascode error amplifier and on-chip compensation. The filtered reference
keeps its 4 MOhm and 10 pF, so its noise share is unchanged.

The regulator's own bench (ldo_dc, stand-in reference present from time zero), with the Miller
capacitance at 20 pF (on the tree of commit ddf2c40, whose regulator is the present one)
against 40 pF (on the working tree before that change), at tt, ss_hot and ff_cold: the 7 mA
step in 100 ps settles within 1% in 177, 237 and 120 ns against 355, 497 and 245 ns, its
overshoot on release is 221, 267 and 179 mV against 244, 291 and 197 mV, PSR at 1 MHz is -19.3,
-17.0 and -21.5 dB against -13.8, -11.8 and -15.8 dB, and the PSR's peak is 0.37, -0.18 and
0.81 dB against 0.09, -0.84 and 0.96 dB. The quiescent current is 350 to 353 uA as before. A
periodic noise run and a phase margin by a loop break were not made, and the load step and PSR
were not run at the other points of the range (open item ``ldo_miller_range``).

Results
-------

The tables in this section were made on the tree of commit d2911b5, before the varactor
biases were buffered and before the bench held the preset and the tracking integrator. The
supply rows on the present tree are given under Calibration under the start-up.

At the synthesizer's corners (run S: ``signoff sim signoff/kutiq.toml startup --corner
tt,ss_hot,ff_cold`` on the tree of commit d2911b5), every row is met with margin. The worse
ramp is given; vdd_vco is its operating point, and the varactor bias error is the worst of vbt,
vbias and vbh at the first count:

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
     - 3.11 us
     - 1.11 us
     - 0.536 mV
     - +0.505 mV
     - 596 mV
     - 2.602 V
     - -24.6 ppm
   * - ss_hot
     - 1.4380 V
     - 4.14 us
     - 1.42 us
     - 0.558 mV
     - +0.134 mV
     - 688 mV
     - 2.116 V
     - -12.6 ppm
   * - ff_cold
     - 1.4652 V
     - 2.29 us
     - 0.84 us
     - 0.560 mV
     - -0.217 mV
     - 472 mV
     - 2.876 V
     - -10.6 ppm
   * - ss, 1.71 V, -40 C, passives high
     - 1.5185 V
     - 3.45 us
     - 1.61 us
     - 0.594 mV
     - +0.509 mV
     - 658 mV
     - 2.022 V
     - -52.1 ppm

Each run's last two 5 us windows differ by at most 0.020 mV. The bench took 84 to 104 s a run
beside other simulations. The frequency difference is between two 30 ns runs of the QVCO from
its operating point, whose common slow tail cancels in it.

Over the whole range (run G: ``make startup-grid``, every process corner with both passive
corners, 1.71 and 1.89 V, -40 and 105 C, 40 points, on the tree of commit d2911b5, with the
coil's Q at 10 everywhere), vdd_vco's worst error from the first count through calibration is
0.142 to 1.079 mV, the start-up takes 0.74 to 1.61 us, the hand-over comes 2.13 to 4.50 us after
enable, and the tank swings 1.91 to 2.76 V on the first count's supply. The varactor biases are
454 to 705 mV from settled at the first count.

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
     - 3.31 us
     - 1.37 us
     - 0.543 mV
     - +0.520 mV
     - 666.4 mV
     - 2.567 V
   * - ff, 1.89 V, -40 C, passives high
     - 3.56 us
     - 1.26 us
     - 0.545 mV
     - +0.588 mV
     - 672.5 mV
     - 2.610 V
   * - ff, 1.71 V, 105 C, passives high
     - 3.98 us
     - 1.16 us
     - 0.316 mV
     - +0.052 mV
     - 690.4 mV
     - 1.908 V
   * - ff, 1.89 V, 105 C, passives high
     - 4.27 us
     - 1.10 us
     - 0.462 mV
     - +0.049 mV
     - 704.8 mV
     - 1.954 V
   * - ff, 1.71 V, -40 C, passives low
     - 2.15 us
     - 0.90 us
     - 0.648 mV
     - -0.183 mV
     - 462.8 mV
     - 2.713 V
   * - ff, 1.89 V, -40 C, passives low
     - 2.31 us
     - 0.84 us
     - 0.560 mV
     - -0.217 mV
     - 472.4 mV
     - 2.762 V
   * - ff, 1.71 V, 105 C, passives low
     - 2.56 us
     - 0.88 us
     - 0.989 mV
     - +0.917 mV
     - 492.8 mV
     - 2.260 V
   * - ff, 1.89 V, 105 C, passives low
     - 2.72 us
     - 0.74 us
     - 0.630 mV
     - +0.489 mV
     - 508.2 mV
     - 2.306 V
   * - fs, 1.71 V, -40 C, passives high
     - 3.50 us
     - 1.44 us
     - 0.410 mV
     - +0.310 mV
     - 658.2 mV
     - 2.292 V
   * - fs, 1.89 V, -40 C, passives high
     - 3.75 us
     - 1.32 us
     - 0.826 mV
     - +0.368 mV
     - 666.0 mV
     - 2.382 V
   * - fs, 1.71 V, 105 C, passives high
     - 4.25 us
     - 1.25 us
     - 0.649 mV
     - +0.141 mV
     - 684.1 mV
     - 1.928 V
   * - fs, 1.89 V, 105 C, passives high
     - 4.50 us
     - 1.13 us
     - 1.079 mV
     - +0.169 mV
     - 695.8 mV
     - 1.996 V
   * - fs, 1.71 V, -40 C, passives low
     - 2.31 us
     - 0.95 us
     - 0.300 mV
     - +0.148 mV
     - 459.8 mV
     - 2.484 V
   * - fs, 1.89 V, -40 C, passives low
     - 2.45 us
     - 0.86 us
     - 0.427 mV
     - +0.230 mV
     - 465.1 mV
     - 2.579 V
   * - fs, 1.71 V, 105 C, passives low
     - 2.74 us
     - 1.05 us
     - 0.666 mV
     - +0.462 mV
     - 482.9 mV
     - 2.224 V
   * - fs, 1.89 V, 105 C, passives low
     - 2.89 us
     - 0.80 us
     - 0.612 mV
     - +0.463 mV
     - 499.4 mV
     - 2.327 V
   * - sf, 1.71 V, -40 C, passives high
     - 3.23 us
     - 1.58 us
     - 0.399 mV
     - +0.270 mV
     - 661.9 mV
     - 2.405 V
   * - sf, 1.89 V, -40 C, passives high
     - 3.52 us
     - 1.55 us
     - 0.479 mV
     - -0.068 mV
     - 669.6 mV
     - 2.456 V
   * - sf, 1.71 V, 105 C, passives high
     - 3.90 us
     - 1.42 us
     - 0.446 mV
     - -0.059 mV
     - 696.6 mV
     - 2.204 V
   * - sf, 1.89 V, 105 C, passives high
     - 4.18 us
     - 1.31 us
     - 0.271 mV
     - -0.061 mV
     - 704.3 mV
     - 2.266 V
   * - sf, 1.71 V, -40 C, passives low
     - 2.14 us
     - 1.08 us
     - 0.573 mV
     - +0.633 mV
     - 464.6 mV
     - 2.594 V
   * - sf, 1.89 V, -40 C, passives low
     - 2.29 us
     - 1.01 us
     - 0.769 mV
     - +0.625 mV
     - 467.7 mV
     - 2.607 V
   * - sf, 1.71 V, 105 C, passives low
     - 2.52 us
     - 1.07 us
     - 0.369 mV
     - +0.500 mV
     - 498.4 mV
     - 2.362 V
   * - sf, 1.89 V, 105 C, passives low
     - 2.69 us
     - 0.95 us
     - 0.472 mV
     - +0.347 mV
     - 510.0 mV
     - 2.435 V
   * - ss, 1.71 V, -40 C, passives high
     - 3.45 us
     - 1.61 us
     - 0.594 mV
     - +0.509 mV
     - 657.7 mV
     - 2.022 V
   * - ss, 1.89 V, -40 C, passives high
     - 3.69 us
     - 1.40 us
     - 0.627 mV
     - +0.534 mV
     - 659.2 mV
     - 2.146 V
   * - ss, 1.71 V, 105 C, passives high
     - 4.14 us
     - 1.42 us
     - 0.558 mV
     - +0.134 mV
     - 687.8 mV
     - 2.116 V
   * - ss, 1.89 V, 105 C, passives high
     - 4.41 us
     - 1.35 us
     - 0.881 mV
     - +0.177 mV
     - 697.6 mV
     - 2.205 V
   * - ss, 1.71 V, -40 C, passives low
     - 2.26 us
     - 1.05 us
     - 0.597 mV
     - +0.323 mV
     - 454.3 mV
     - 2.336 V
   * - ss, 1.89 V, -40 C, passives low
     - 2.40 us
     - 0.90 us
     - 0.142 mV
     - +0.768 mV
     - 458.2 mV
     - 2.420 V
   * - ss, 1.71 V, 105 C, passives low
     - 2.70 us
     - 1.13 us
     - 0.548 mV
     - +0.481 mV
     - 491.8 mV
     - 2.270 V
   * - ss, 1.89 V, 105 C, passives low
     - 2.85 us
     - 1.04 us
     - 0.511 mV
     - +0.506 mV
     - 503.4 mV
     - 2.367 V
   * - tt, 1.71 V, -40 C, passives high
     - 3.37 us
     - 1.47 us
     - 0.606 mV
     - +0.485 mV
     - 660.2 mV
     - 2.463 V
   * - tt, 1.89 V, -40 C, passives high
     - 3.62 us
     - 1.37 us
     - 0.572 mV
     - +0.427 mV
     - 663.8 mV
     - 2.537 V
   * - tt, 1.71 V, 105 C, passives high
     - 4.08 us
     - 1.31 us
     - 0.719 mV
     - +0.099 mV
     - 692.1 mV
     - 2.113 V
   * - tt, 1.89 V, 105 C, passives high
     - 4.35 us
     - 1.22 us
     - 0.604 mV
     - +0.099 mV
     - 702.4 mV
     - 2.168 V
   * - tt, 1.71 V, -40 C, passives low
     - 2.21 us
     - 0.98 us
     - 0.480 mV
     - +0.385 mV
     - 460.1 mV
     - 2.625 V
   * - tt, 1.89 V, -40 C, passives low
     - 2.36 us
     - 0.87 us
     - 0.510 mV
     - +0.558 mV
     - 466.0 mV
     - 2.700 V
   * - tt, 1.71 V, 105 C, passives low
     - 2.63 us
     - 1.06 us
     - 0.500 mV
     - +0.473 mV
     - 492.8 mV
     - 2.342 V
   * - tt, 1.89 V, 105 C, passives low
     - 2.78 us
     - 0.83 us
     - 0.754 mV
     - +0.474 mV
     - 504.1 mV
     - 2.426 V


Calibration under the start-up
------------------------------

The reference string (143 kOhm, fed with 9.4 uA) gives the preset (taps 9 to 24 through the
preset amplifier), vmid (tap 17, which the tracking integrator's mid preset copies onto vtrack
during calibration) and the three varactor biases. While it also carried the varactor gates,
about 35 pF, every tap settled over microseconds after enable. On the tree of commit cfc5a76
the held-input runs (run H, ``signoff sim signoff/kutiq.toml startup`` at tt and at ss_hot with
``--at temp=-40``) found at tt, at the first count, vctrl 388 mV, vtrack 785 mV, vmid 464 mV
and vbt 569 mV low, and the QVCO 2.51% slow then and 2.94% slow (70.4 MHz) at worst; at ss,
1.71 V, -40 C it read 2.53% slow (61.0 MHz) at 5 us. The model bench calibrating under that
error (run K) put the bandwidth at 1.178 to 1.976 MHz at tt, and at ss, 1.71 V, -40 C it
released band 8 at N = 23.64 with no lock voltage inside the window.

The bias block now buffers each varactor bias tap. The buffer (an lvt pair with a native
follower, 10 uA) reaches the QVCO's own filter through 240 kOhm on vbt, and through 180 kOhm
on vbias and vbh, each with 20 pF to ground behind 6.3 kOhm. Until a timer in the bias block ends, 8 to 18 us after
enable, low-threshold switches short those resistors, so the gates charge from the buffer
before the band search starts. The buffer drives both paths, so the hand-over leaves no step.
The string then carries only gates and vmid's 0.5 pF. The 20 pF holds vbias and vbh when vctrl
pulls the main varactor's gates through their wells: vbias moves 4% of vctrl at 1 MHz, against
7% on the string (AC runs of the QVCO deck at its operating point, tt). The tracking
integrator's mid preset has a short tail of about 50 uA, so vtrack has settled by the first
count. The noise at 1 MHz of a .noise run at the start-up deck's operating point (hand runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - vbt, string / buffered
     - vbias, string / buffered
     - vbh, string / buffered
   * - tt
     - 9.7 / 7.5 nV/rtHz
     - 17.0 / 14.2 nV/rtHz
     - 51.6 / 17.2 nV/rtHz
   * - ss_hot
     - 7.7 / 5.8 nV/rtHz
     - 17.5 / 14.8 nV/rtHz
     - 45.6 / 16.4 nV/rtHz
   * - ff_cold
     - 11.7 / 8.9 nV/rtHz
     - 16.5 / 13.7 nV/rtHz
     - 51.4 / 17.6 nV/rtHz
   * - ss, 1.71 V, -40 C
     - 7.4 / 6.0 nV/rtHz
     - 14.2 / 12.4 nV/rtHz
     - 45.6 / 14.8 nV/rtHz

The buffers' loops, broken at the feedback gate, have 64.9 to 78.6 deg of phase margin at six points
of the range with the switches closed and open (open item ``bias_buffer_range`` for the rest).
The bias block draws 740 uA at tt (bias_dc), 28 uA more than before.

Results on the present tree (commit 1a9e7d7): the start-up bench at tt (run N) and over the 40
points of the range (run Z, ``make startup-grid``, whose coils are at Q = 10 everywhere).

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd_vco error, first count to 16 us
     - Worst frequency error through calibration
     - Swing on the first count's supply
   * - tt (run N)
     - 0.055 mV
     - 0.174 MHz
     - 2.599 V
   * - ss, 1.71 V, 105 C, passives high (run Z)
     - 0.049 mV
     - 0.263 MHz
     - 2.114 V
   * - ff, 1.89 V, -40 C, passives low (run Z)
     - 0.196 mV
     - 0.093 MHz
     - 2.761 V
   * - ss, 1.71 V, -40 C, passives high (run Z)
     - 0.495 mV
     - 0.479 MHz
     - 2.024 V
   * - the 40 points of run Z
     - 0.034 to 0.763 mV
     - 0.086 to 0.640 MHz
     - 1.906 to 2.761 V

The worst point of run Z is ss, 1.71 V, -40 C with low passives: +255 ppm at the first count,
most of it vctrl still about 8 mV high from the preset that pre_en started 0.5 us before. The
start-up time to 2 mV is 0.78 to 2.06 us over the range, the late ones from the small kick that
pre_en gives vdd_vco at 2.04 us. vmid and vtrack are within 0.15 mV at the first count.

The model bench calibrating under the measured error (run Q: ``signoff sim signoff/kutiq.toml
model`` at each corner on commit 1a9e7d7) gives the bandwidth and phase margin in the table
below, over 73 ratios (the 0.02 and 0.05 grids of N). N = 24.34 at ss, 1.71 V, -40 C, where a
calibration on settled curves once gave 0.458 MHz, gives 1.034 MHz (band 9, trim 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth
     - Least phase margin
     - Lock time
   * - tt
     - 0.853 to 1.180 MHz
     - 61.3 deg
     - 19.66 us
   * - ss_hot
     - 0.903 to 1.168 MHz
     - 57.3 deg
     - 20.50 us
   * - ff_cold
     - no figure: the model bench ran past its 30 minutes in the whole run of commit df107c4
     - no figure: the model bench ran past its 30 minutes in the whole run of commit df107c4
     - no figure: the model bench ran past its 30 minutes in the whole run of commit df107c4
   * - ss, 1.71 V, -40 C
     - 0.752 to 1.088 MHz
     - 59.6 deg
     - 21.03 us (no lock_time row is judged there)

On the tree of commit 81d093a, before the series 6.3 kOhm, the same corner gave 0.512 MHz at
N = 24.44, also on settled curves: the centring step from band 9 to band 10 took its trim from
band 9's counts, and band 10 locked on its curve's foot. kutiq_ctrl now takes the preset and
trim after any band move from a chord on the new band, and the centring move no longer goes
back to a band left because its lock lay low (failure notes, Band moves after the chord).

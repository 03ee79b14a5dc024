Design review
=============

The plan was reviewed before any circuit was designed, by passes that had only the
specification and the plan and tried to break it with worked cases. A second reading of the
plan added three cases (10 to 12). The table keeps each finding, the fix and the test or run
that covers it. Where the part that covers a finding is not built yet, the key in the open
items list (signoff/pending) that stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A 4-step binary band search lands within one step above the target, so a band that
       tunes only 1.3 steps reaches 0.65 step from the middle and about a third of the
       frequency words (N = 24.00 and 24.05 among them) need Vctrl outside 0.40 to 1.30 V.
     - serious
     - Counts at vpre_lo and vpre_hi also give the band's reach, and the search moves one band
       when the target lies outside. Bands tune at least 1.5 steps. A 10 us acquisition
       timeout sets cal_fail.
     - Logic bench cases at both ends of the range and on band edges at every plant corner,
       each checking Vctrl at lock within 0.40 to 1.30 V, and the cal_fail case with a
       target out of reach. The model's lock time sweeps N from 23.4 to 24.6.
   * - 2
     - MASH 1-1 noise through a loop with a 1.0 MHz open-loop crossover is 2.3 ps rms alone
       from 10 kHz to 50 MHz, and 2.7 to 3.4 ps at 15 to 30% more bandwidth.
     - serious
     - Bandwidth is the -3 dB point of the closed-loop jitter transfer, held at 1.0 MHz, so
       the crossover sits near 0.6 MHz. Filter C1 100 pF, R1 20 kOhm, C2 3 pF, R3 20 kOhm,
       C3 0.8 pF.
     - Model rows bandwidth and jitter at every corner, with the modulator's term printed on
       its own.
   * - 3
     - With the earlier filter every RC grows by 1.33 at ss_hot while Icp x R1 holds the
       crossover, and C3 loads C2: PM is 43 to 47 deg.
     - serious
     - The filter of finding 2, with PM of 56 deg or more at every corner.
     - Model row phase_margin at every corner over N and trim.
   * - 4
     - Presets from a resistor string with 10 kOhm of source resistance settle through R1 and
       C1 in about 1 us, but the Kvco counts started 0.24 us after each move, so Kvco read
       10 to 16% low.
     - serious
     - Presets through a unity-gain buffer of at most 1 kOhm, switches on both vcp and the C1
       node, 0.3 us of settling before each count.
     - bias_dc at every corner on the pump's switches and the filter: output resistance 92
       to 254 Ohm and the settling after the worst code steps. The preset wait is a register
       of kutiq_ctrl, 1 us by default.
   * - 5
     - Count error, trim step, reference spread and mirror error stacked to 20% of bandwidth.
     - serious
     - Presets 0.8 V apart, 256-cycle windows, Icp = (16 + code) x 5 uA, bandgap voltages
       within 3%, about 14% in all.
     - Model row bandwidth, which runs the counts with their quantisation against the
       measured curves, and the logic bench's trim check in every locking case.
   * - 6
     - The LDO gave 1.45 V with 0.25 V of dropout, leaving 10 mV of headroom at 1.71 V.
     - serious
     - vdd_vco = 1.35 V from a current-mode bandgap, dropout at most 0.2 V at 10 mA.
     - LDO bench (``ldo_dc``) at ss_hot, and the QVCO bench's pushing row.
   * - 7
     - A 550-transistor loop settling for 3.5 us at 50 to 200 points a VCO cycle takes 1 to 4
       hours a corner in ngspice.
     - serious
     - The settling run with a behavioural oscillator and divider fitted at the corner, plus
       ten transistor cycles started in lock. The whole-transistor settle is ``make
       loop-full``.
     - Loop bench rows lock_typical and lock_corners with their phase, cycles and checked rows.
   * - 8
     - At modulus 16 during calibration the divider output runs at 139 to 167 MHz, above the
       112 MHz the logic is timed at.
     - minor
     - Calibrate at modulus 26 (P = 10, p0 = 0).
     - Monitors in every logic bench case that P = 10 while calcnt's gate is open and that
       div_clk stays under 112 MHz. Not built: flow row flow_clock (``flow``).
   * - 9
     - The power budget left out the Q-side dummy input stage and the pump's steering current.
     - minor
     - Both added, 25.4 mW against 32.
     - Loop bench row power, which simulates both.
   * - 10
     - Pump trim and the bandwidth row use the average Kvco, while an accumulation varactor
       is S-shaped. With 65 MHz/V in the middle of the window and 22 MHz/V outside, the
       bandwidth is near 1.5 MHz when locked at 0.85 V and near 0.5 MHz at 1.2 V, while a
       chord-based row still passes.
     - serious
     - The QVCO and loop benches sample the middle band at seven voltages and print the local
       gain. The model must judge bandwidth and PM with the local slope at every permitted
       lock voltage, and the trim must use the slope near the lock voltage.
     - QVCO bench figures kvco_min_mhz_per_v and kvco_max_mhz_per_v. Not built: the model's
       local-slope rows (``case_kvco_curvature``).
   * - 11
     - Calibration keeps a band whose target needs 1.24 V, leaving about 3 MHz of tuning
       before the pump's compliance, while the coil's Q alone moves the coupling offset by
       about 9 MHz from hot to cold. A loop calibrated at one temperature extreme loses lock
       on the way to the other.
     - serious
     - Choose the band that centres Vctrl, and size the varactor's range for the leftover
       band error plus the measured drift.
     - The drift bench and the row temperature_hold: kutiq_ctrl's calibration on the QVCO's
       transistor curves at each temperature end, the codes held to the other, over N and
       both directions.
   * - 12
     - The lock-window flag is a raw pulse that ends before ref_clk samples it. With div
       lagging by 4 ns the flag is gone by the next reference edge, and when div leads it ends
       about 150 ps after the edge, so the logic sees clean cycles and declares lock falsely.
     - serious
     - The PFD stores any wide event and presents it, registered on the reference, for the
       whole following reference cycle, then clears it.
     - The project's rows wide_flag_lag, wide_flag_lead, wide_flag_single and
       wide_flag_narrow on the PFD bench (``pfd_tran``) at every corner, with a kit
       flip-flop on the reference as the logic's stand-in. Not built: the logic's lock
       detection against the transistor PFD (``case_wide_flag_logic``).

Review of the first loop
------------------------

The first complete loop was reviewed by reading every leaf netlist and the waveforms of one
clean CI run at all three corners. One reviewer then worked the replica-supply change of
finding 24 by hand (findings 25 to 28).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 13
     - The pump bench opened with a lone UP pulse of a whole reference period and took the
       100 MHz tone while Vctrl still slewed 0.8 to 2.1 mV/ns.
     - serious
     - ref and div come from kit buffers with both edges in every cycle. Each code starts at
       its lock point with the filter at the lock voltage. The bench prints Vctrl's drift
       between two one-cycle windows and takes the tone in the second.
     - Pump bench at every corner and sample: the drift figure and the per-code notes, rows
       ref_spur and ref_spur_mismatch.
   * - 14
     - The QVCO bench read frequency and I/Q phase from 9 to 20 ns, while the period still
       moved from 413.3 to 414.1 ps and the phase from 89.2 to 90.0 deg.
     - serious
     - A 400 ns state run of band 8 at 0.85 V lets the regulator and the varactor bias
       settle (time constant near 80 ns). Every other point starts from its node state with
       the coils' currents, first for 6 ns to find the varactor bias nodes' offsets and then
       for the reading with them removed. Every figure is printed with its change between
       the last two windows. The model bench's tuning points are read the same way. Mismatch
       samples keep their 30 ns run from the operating point.
     - QVCO bench at tt and ss_hot on commit b754b04, which also recentres the bank plates,
       and at ff_cold on 0dbf099 (schematic): the state run moved -5.8, -19.1 and -1.6 ppm
       between its last two 10 ns windows, the I/Q phase 0.06, 0.05 and 0.01 deg, the band
       ends and band 8 at most 31, 27 and 52 ppm. The runs with vdd 25 mV low still move +37
       and -79 ppm a window at tt and ss_hot (``qvco_bench_steady``).
   * - 15
     - The ten cycles did not start in lock: a 9.75 ns DN pulse at arming, the QVCO drifting
       from 2.435 to 2.421 GHz, and only 3 signs judged while 10 cycles were counted as
       checked.
     - serious
     - The reference is placed at the pump's lock point (the zero of a charge run of PFD and
       pump at the lock voltage and trim code) ahead of each foretold div edge, with no lone edge, and once armed it steps 200 ps past the lock
       point early and late on alternate cycles. A cycle counts as checked only when its
       count and its sign were both judged. The QVCO's frequency error over the warm-up and
       the cycles is printed.
     - Loop bench figures cycles_warmup_ppm, cycles_frequency_ppm, cycles_step_ps, and rows
       lock_typical_cycles and lock_typical_checked with their corner rows
       (``cycles_start_in_lock`` until a whole run shows them).
   * - 16
     - The settling run ended on the tail of the filter's zero after a release from the
       0.85 V preset.
     - serious
     - One lock definition (10 ppm and 50 ps over 2 us, with the flag set). The preset is a
       4-bit code, and the settling run starts from the code that the calibration's counts
       predict on the transistor curve. The tail turned out to come mostly from the phase
       error at release, so the run lasts 7 us and prints the window before the last. The
       model confirms it: from a release with 4 ns of phase error acquisition takes up to
       11.9 us whatever the preset, against 2.9 to 3.4 us at the best phase, so lock_time
       stays open until the release is aligned to the reference. kutiq_align now brings div
       next to the reference edge during the preset by longer divisions, and lock_time is met
       at tt and ff_cold. At ss_hot the preset's distance from a flattening curve leaves a
       tail of about 7 us (``preset_curvature``).
     - Loop bench figures settle_preset_code, settle_preset_error_mv, settle_previous_ppm and
       rows lock_typical and lock_corners. Model row lock_time (``model``); the logic bench checks the release phase in every case and sweeps it in tt_release_sweep. The
       amendment's own review is below.
   * - 17
     - Each lock edge left about -100 ps of net charge with +-15 fC of scatter, the offset
       sink did not follow the trim code, and the charge against lag was flat inside the
       modulator's swing.
     - serious
     - The offset sink is 1/24 of the trimmed down sources. The PFD's reset is held until
       both flip-flops have cleared. The pump bench measures the charge against lag at every
       code.
     - Pump bench figures of the lock point, the two half gains and the charge scatter at
       every code. The model's jitter carries the modulator folded through the measured
       curve, not yet checked against the settling run's wander.
   * - 18
     - The middle band's local gain runs 31 to 66 MHz/V at tt and 6.5 to 72 MHz/V at ss_hot.
     - serious
     - kutiq_ctrl searches at code 6, which keeps the lock voltage on the steep lower part of
       the curve, and trims from a chord of six codes centred on the lock code. The model
       repeats kutiq_ctrl's arithmetic and judges bandwidth and PM with the local slope at
       every lock voltage.
     - Model rows bandwidth and phase_margin at every corner; logic bench checks trim_fit and
       trim_local, with one listed miss (``case_kvco_curvature``).
   * - 19
     - No lock figure at ff_cold: the settling run stopped on "time reversal in Icarus Shim
       VPI".
     - serious
     - The settling run's logic is a Verilator library built by vlnggen, with one input and
       one output vector and no delays, so it keeps no time of its own. The divider's 3 ns
       threshold delay is a d_buffer in the deck.
     - Unit tests settle-cosim-1 and mash-bench-1, and the loop bench's check of every
       division against the modulator's sequence, at every corner.
   * - 20
     - The preset buffer settled 100 pF in 0.5 to 1 us, and the pump's down mirror needs over
       100 ns after enable.
     - serious
     - A class-AB buffer, a push-pull source follower biased from a replica. kutiq_ctrl
       enables the pump whenever the preset is on and waits 0.5 us by default, and the model
       counts kutiq_ctrl's real cycles, waits included.
     - bias_dc settling figures at every corner (C1 within 5 mV in 0.30 us at worst, vcp in
       0.41 us, open as ``preset_vcp_switch``), a monitor in every logic bench case, and the
       model row lock_time.
   * - 21
     - calcnt was shown at 1.3 GHz, while fvco/2 reaches 1.32 GHz.
     - serious
     - None needed in the circuit.
     - calcnt_tran at 1.5 GHz through a real source: no count error at tt, ss_hot and ff_cold.
   * - 22
     - The LDO's mid-band PSR is -7.5 dB at 1 MHz at ss_hot and peaks at +1.2 dB at ff_cold,
       and pushing cannot be resolved by an 11 ns window.
     - minor
     - The regulator reads vref through a 4 MOhm, 10 pF filter with a quieter error
       amplifier. Its PSR at 1 MHz is now -13.8, -11.8 and -15.8 dB at tt, ss_hot and
       ff_cold, with a worst peak of +0.96 dB at ff_cold, and its share of the jitter is
       under 0.9 ps. Pushing is still 18 to 49 MHz/V.
     - ldo_dc figures at every corner; model row jitter, by source (``stretch_pushing``).
   * - 23
     - A tank that barely oscillates aborts the QVCO bench with no figure.
     - serious
     - The QVCO bench reads the tank swing and the start-up time at every band end, at both
       ends of the window.
     - Project row qvco_swing (at least 1.5 V) at every corner; the crossing runs found no
       clock on the low bands at ss_cold (``crossing_qvco_cold``).
   * - 24 to 28
     - A tail-less core on a fixed supply sits on its thresholds at slow and cold, would draw
       far more at fast and hot, and a replica supply brings its own limits on headroom,
       rating, ripple and the varactor bias.
     - serious
     - The regulator's reference comes from a replica of one core branch at 1/12 width, fed
       110 uA of the bandgap-over-res_high_po current through a cascoded feed, with a
       ceiling that stops vref at 1.49 to 1.53 V so the regulator keeps its dropout at
       1.71 V (71 mV at 10 mA at ss, 1.71 V, -40 C). The varactor biases come from the
       bias block's string through 20 kOhm and 4 pF, never from vdd_vco. The model's
       regulator noise comes from a noise analysis of vdd_vco with the whole bias block in
       the deck, so the feed's noise is in the jitter sum. The 0 to 7 mA load step at the
       1.52 V ceiling undershoots 268 mV and settles in 459 ns at tt, against 265 mV and
       427 ns at the fixed 1.35 V, and 229 mV and 536 ns against 225 mV and 464 ns at ss,
       1.71 V, -40 C (ldo_ceiling and ldo_dc decks on commit 6297f9d). The feed's path
       from vdd is supply pushing, a stretch row.
     - ldo_dc at every corner; the ldo_ceiling deck at tt and at ss, 1.71 V, -40 C; the
       model bench's noise run; every QVCO run since commit e16b84d; ``stretch_pushing``.

Review of the preset change
---------------------------

The slow tail after a release from the 0.85 V preset (finding 16 below) is shortened by a
change to the plan. The bias block's preset takes a 4-bit code, vpre = 0.45 V + 0.05 V x code
from taps 9 to 24 of its string. Calibration counts at codes 0, 8 and 15, and the filter is
then preset to the code nearest the lock voltage that the two counts predict before release.
The change also fixed one lock criterion and started the ten transistor cycles in lock. One
reviewer, given only the specification, the plan and the change, worked cases through it with
a linear phase-domain script of the planned loop, a time-domain run of the modulator and an
event model of the tri-state PFD. No circuit was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A1
     - The change adds waits and a 2 us window but no time budget. With the 1 us preset wait
       before each count, 15.9 us pass before release, and even a perfect preset with 1 ns
       of phase error locks at 20.8 to 21.6 us, against the 20 us row. With the wait only
       where the code changes, a 25 mV preset error locks at 18.8 to 19.7 us.
     - serious
     - The wait is taken only where the preset code changes, and the buffer's settling is to
       be shown so the wait can shrink. The calibration table's budget is to be redone
       with the real waits.
     - Model row lock_time (``model``), which runs the logic's algorithm and waits, now with
       the 0.2 us chord waits and five hold cycles.
   * - A2
     - After a one-band move the counts belong to the old band. A target at 1.22 V on band b
       moves to band b+1, where it locks near 0.72 V, but the old counts predict code 15, a
       0.49 V preset error, and lock takes 22.6 to 23.5 us.
     - serious
     - Count again on the new band (at least one count at code 8), or preset code 8 after a
       move.
     - Built: after any move a chord of two counts on the new band places preset and trim
       (finding 54); logic bench case tt_centre_chord and the model's move tests.
   * - A3
     - The preset error is not bounded by half a code. The chord across a curve whose slope
       falls from 55 to 40 MHz/V misses by about 30 mV, and one count at each end adds 14 to
       20 mV, about 71 mV in all.
     - minor
     - The bound is carried into the settling run's start case. A quadratic through codes 0,
       8 and 15 would cut it.
     - Loop bench settling run, which starts from the code predicted by counts on the
       transistor curve; the bound itself is open (``preset_curvature``).
   * - A4
     - With the pump enabled while the preset holds, the divider at modulus 26 slips cycles
       against the reference and the pump's average output of about half of Icp flows into
       the buffer, moving the preset by 42 to 81 mV through 1 kOhm. The phase error at
       release is then anywhere within 10 ns.
     - serious
     - Enable the pump with UP and DN held off until release, or give the buffer a DC load
       regulation of 5 mV at 155 uA.
     - Not built: the pump's held-off state during the preset (``pump_preset_hold``).
   * - A5
     - Once vref follows a replica of the core (findings 24 to 28), the string's taps move
       with it. At 1.51 V code 15 gives 1.34 V, past the pump's compliance, and Kvco reads
       11.9% high.
     - serious
     - Feed the string from a fixed bandgap ratio, never from the replica's vref.
     - Not built with the replica (``qvco_core_current``).
   * - A6
     - The modulator alone moves the output by up to 16 ps peak to peak in a 2 us window, and
       a frequency read end to end can reach 7 ppm of the 10 ppm bar.
     - serious
     - The frequency is the least-squares slope of the output phase over the window and the
       wander is taken on the output phase, not at the PFD, which is how the settling run
       measures both. The rows use N = 24.37.
     - Loop bench figures settle_lock_ppm and settle_phase_pp_ps, and the tests of
       measure::phase_window.
   * - A7
     - With 1 kOhm into 104 pF the preset settles a 0.75 V step to 5 mV in 0.52 us at tt, so
       the 0.3 us target needs 500 Ohm or less, switches included.
     - minor
     - The target stands and the logic waits 1 us until the bias bench shows less.
     - Bias bench settling time (``preset_buffer_speed``).
   * - A8
     - The settling run's start case is not the worst. A 25 mV preset error with a phase
       error of the favourable sign settles in 0.5 to 1 us, of the adverse sign in 3.9 to
       4.8 us.
     - minor
     - The run starts 2 ns ahead of the first div edge, whatever the preset's sign; the
       adverse case is left to the model's lock time.
     - Model row lock_time over the start cases (``model``).

Review of the corners step
--------------------------

The project as it stood after the logic, model and corners work was reviewed from its leaf
netlists, its crossing record and one clean CI run, with the block benches run at
combinations of process, supply, temperature and passives that the three CI corners never
reach. One reviewer then checked the plan's new budgets for holding frequency (findings 37
to 41), and three more cases came from the loop and QVCO benches run with another word or
seed (findings 43 to 45).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 29
     - The QVCO moves about -400 ppm/C at a fixed band and Vctrl, so a loop calibrated at one
       temperature runs out of Vctrl after about 25 C of drift.
     - serious
     - The drift was broken down by device (QVCO frequency drift): the cores' PMOS gates and
       drains carried 241 of the 258 fF that a tank node gained from -40 to 105 C, and MOS
       was 64 to 70% of the node. The QVCO now has a 2.45 nH coil and a tank of mostly kit
       MIM on the replica-set supply, and moves -16 to -23 ppm/C. The tracking integrator
       is in the top level, held at mid-range until release.
     - Drift bench, row temperature_hold at every corner (62.1 to 64.2 MHz in the whole run of commit 35ef954); logic bench
       cases tt_drift and tt_drift_untracked.
   * - 30
     - The range misses 2.34 to 2.46 GHz at fs, 1.71 V, 105 C, passives high and at sf,
       1.71 V, -40 C, passives low.
     - serious
     - The same cause as finding 29, mended by the same tank. The range rows run at those two
       corners in their own configuration, and the whole grid runs as a make target.
     - The range rows in signoff/kutiq_range.toml; ``make qvco-grid``, recorded in the
       crossing record (``crossing_qvco_cold`` for the overlap at cold with passives high).
   * - 31
     - Band 8's curve turns over at the top of the window at fs, 1.71 V, 105 C, passives
       high.
     - serious
     - The main varactor's drain and source sit on ground, so the pfet never inverts. Band
       8's least local gain over the grid is 32.4 MHz/V.
     - Project row qvco_gain in the range configuration; the grid's least local gain
       (``kvco_span`` for the top of the span).
   * - 32
     - The 2/3 cell's single-ended converter never switches at ss, 1.71 V, -40 C.
     - serious
     - A differential converter on both latch outputs with a mirror load, before two
       inverters.
     - Rows cml23_div2_slow_cold and cml23_div3_slow_cold; the cell's grid in
       doc/crossings.rst.
   * - 33
     - The cell's bench fed an ideal 20 uA where the chip feeds a bandgap voltage over
       res_high_po.
     - serious
     - Every bench of the cell and the buffer takes its current from the bias block. The
       low-resistor failures were real, and the hold pairs and input load were resized.
     - Rows cml23_div2_fast_hot_low and cml23_div3_fast_hot_low; the grid at low passives.
   * - 34
     - The output buffer does not switch on 0.25 V a side at ss, 1.71 V, -40 C, and its duty
       error reaches 3.3% at sf, 1.71 V, -40 C.
     - serious (clocks), minor (duty)
     - Low-threshold NMOS in the first two stages, a wider output PMOS for the duty.
     - Row buffer_weak_slow_cold; duty at every grid point (``crossing_buffer_duty``).
   * - 35
     - The step comparison jumps when an overshoot grazes the 10% band (41% at ss_hot while
       the responses differ by 2.5% of the step).
     - serious
     - The figure is the largest of the RMS difference of the two step responses relative to
       the run's own RMS deviation, and the relative differences of the first overshoot and
       of its peak time. The 10% settling times are still printed.
     - Row model_agreement; the model's known-answer tests of the comparison.
   * - 36
     - Calibration takes most of the 20 us, and the loop settles on the tail of the filter's
       zero.
     - minor now
     - Left for the attempt after the rest of the specification, which should move the zero
       and pole toward a quarter and four times the crossover.
     - ``kutiq:spec:lock_time`` with its seven attempts in doc/failures.rst.
   * - 37
     - The hold reach was counted once for both directions.
     - serious
     - The drift bench calibrates at each temperature end and holds the codes to the other,
       in both directions, and prints each.
     - Drift bench, figures per direction and the row temperature_hold.
   * - 38
     - The band search does not centre Vctrl, leaving it up to 23.5 MHz below the centre.
     - serious
     - After the first count, and again after the chord, calibration moves one band when the
       lock sits more than half a step from code 8.
     - Logic bench cases tt_centre_search and tt_centre_chord; the model's centring tests.
   * - 39
     - A bound on the local gain against its mean does not hold the bandwidth once the lock
       voltage drifts.
     - serious
     - The tracking path holds Vctrl at the calibrated voltage (within 0.06 V over a 2.5%
       ramp in the logic bench). On the new tank band 8's local gain still spans 37.6 to
       64.5 MHz/V along the window at tt, so the 15% bound holds only near the centre.
     - Logic bench case tt_drift; the loop bench's settling run with the integrator;
       ``kvco_span``.
   * - 40
     - The main varactor alone would need about 170 MHz/V, outside the trim's span.
     - serious
     - The drift rides on the tracking varactor and its slow integrator (930 to 2190 V/s per
       volt over the corners), now in the top level. The varactor reaches 2.8 to 4.7% down
       and 3.1 to 6.3% up over the grid, against the 1.5 to 2.4% that the new tank needs
       (crossing record, QVCO grid).
     - track_tran at every grid point; the model's tracking figures; the drift bench.
   * - 41
     - A 10% spread budget cannot be met.
     - serious
     - The bank is sized from the measured spread: a 20% bank with 1.3% steps, which covers
       2.34 to 2.46 GHz at all 40 grid points.
     - The range rows at five corners; the QVCO grid.
   * - 42
     - CI has no margin for a slower machine of the same kind.
     - serious
     - .ci/run prints the whole run's core-minutes. The cuts are open.
     - ``ci_core_minutes``.
   * - 43
     - The lock rows held at one word only. At ss_hot with N = 24.59 the settling run read
       10.81 ppm and the ten cycles stopped on a time step.
     - serious
     - One word a corner (24.37 at tt, 24.59 at ss_hot, 23.41 at ff_cold), the settling
       run's preset from kutiq_ctrl's chord about the lock code, and the ten cycles at
       xtrtol 2.
     - Rows lock_typical and lock_corners with their phase, cycles and checked rows.
   * - 44
     - The loop bench could not run with integer part 23.
     - serious
     - The settling run's divider model takes its reset count and first division from the
       word's integer part.
     - Loop bench at ff_cold (N = 23.41); the modulator test at N = 23.41.
   * - 45
     - A mismatch sample stopped on a time step in the regulator (seed 7, sample 8).
     - serious
     - A sample that stops runs again with a smaller step factor (xmu 0.45), and the bench
       says so. The second seed's 12 samples read 0.010 to 0.791 deg at tt (QVCO bench on
       commit a2e05ff, schematic).
     - Row iq_error; the seed-7 run is recorded in doc/failures.rst.

Review of the range and drift step
----------------------------------

The project as it landed after the QVCO's redesign for process, supply and temperature was
reviewed from its QVCO and tracking netlists, the waveforms of one clean CI run (the settling
run, the ten cycles and one mismatch sample), the grid record, and the QVCO, loop and drift
benches run with only the corner, the word or the output folder changed. One more reviewer
checked the findings and their fixes against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 46
     - Band overlap at -40 C with passives high reads 15.5% at sf, 1.71 V and 26.1% at ss,
       against 30%. The range corners miss it, because their cold corner has low passives.
     - serious
     - Not fixed yet. A varactor bias that follows temperature is the direction; a corner
       sf_cold_high joins the range configuration with the fix.
     - ``crossing_qvco_cold``.
   * - 47
     - The ten transistor cycles are not in lock. The reference aligner's clearing edge turns
       UP on 11 ns before the first div edge, vcp rises 0.22 V above its lock voltage, and the
       deck's QVCO restarts 5.1% slow, so the checked cycles run 0.42 to 0.47% slow.
     - serious
     - Not fixed yet. It needs the settled start of finding 48.
     - ``cycles_in_lock``.
   * - 48
     - Short runs read the oscillator 0.5 to 0.75% fast, and the QVCO bench's settled points
       still move up to 2064 ppm between windows at cold corners.
     - serious
     - The slow nodes and their time constants are found (Slow nodes of the QVCO): the bench's
       own feeds of vctrl and vtrack, the regulator's 70 ns, and a 4 us mode of the tracking
       varactor's bias and the bias string, which the state run does not watch. The bench and
       circuit changes are not made yet. The same work found the bias networks' FM noise at
       about -110 dBc/Hz at 1 MHz, an estimate that the model does not carry.
     - ``qvco_slow_state`` and ``qvco_bias_noise``.
   * - 49
     - The mismatch samples are read on their start-up: each still moves +0.45 to +0.73 deg
       between its last two windows.
     - serious
     - Not fixed yet. It waits for the shorter time constants of finding 48.
     - ``iq_settled``.
   * - 50
     - CI does not fit a two-core machine, and five benches run past a third of their limits.
     - serious
     - The pump mirror fault is aimed at a row on the bandwidth at tt alone
       (bandwidth_typical), so that its rerun is one model bench. The other cuts are open.
     - ``ci_core_minutes``.
   * - 51
     - At ss_hot with N = 24.05 the settling run's reference lands 7.75 ns after the first div
       edge, the loop slips a cycle, and no lock row has a value.
     - serious
     - The reference is placed 2 ns ahead of the divider's own first edge after release, read
       from a short run of the same deck.
     - The lock rows in every loop bench run; ``make loop-words`` at two more words a corner
       (The loop at more words).
   * - 52
     - From enable, vdd_vco was 0.8 to 1.5 V low at the first band search count.
     - serious
     - Ceiling on a string of its own, filter pre-charged from vref, later hand-over.
     - Rows startup_supply and startup_swing (Start-up from enable).
   * - 53
     - From enable, the reference string's outputs settled for microseconds, and calibration
       counted the QVCO up to 2.9% slow.
     - serious
     - Varactor biases buffered, their filters pre-charged, and a faster mid preset.
     - Rows startup_frequency and bandwidth_slow_cold.
   * - 54
     - After a band move the trim came from the old band's counts: 0.51 MHz at ss, -40 C near
       a band boundary.
     - serious
     - A chord on the new band after any move.
     - Rows bandwidth_count_offset and phase_margin_count_offset.

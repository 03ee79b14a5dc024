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
     - Not built: the logic bench (``kutiq_ctrl``) and the model's lock time (``model``).
       The loop bench already moves its preset band by measured steps until the target
       lies inside 0.5 to 1.2 V.
   * - 2
     - MASH 1-1 noise through a loop with a 1.0 MHz open-loop crossover is 2.3 ps rms alone
       from 10 kHz to 50 MHz, and 2.7 to 3.4 ps at 15 to 30% more bandwidth.
     - serious
     - Bandwidth is the -3 dB point of the closed-loop jitter transfer, held at 1.0 MHz, so
       the crossover sits near 0.6 MHz. Filter C1 100 pF, R1 20 kOhm, C2 3 pF, R3 20 kOhm,
       C3 0.8 pF.
     - Not built: model rows bandwidth and jitter (``model``).
   * - 3
     - With the earlier filter every RC grows by 1.33 at ss_hot while Icp x R1 holds the
       crossover, and C3 loads C2: PM is 43 to 47 deg.
     - serious
     - The filter of finding 2, with PM of 56 deg or more at every corner.
     - Not built: model row phase_margin (``model``).
   * - 4
     - Presets from a resistor string with 10 kOhm of source resistance settle through R1 and
       C1 in about 1 us, but the Kvco counts started 0.24 us after each move, so Kvco read
       10 to 16% low.
     - serious
     - Presets through a unity-gain buffer of at most 1 kOhm, switches on both vcp and the C1
       node, 0.3 us of settling before each count.
     - The bias bench (buffer output resistance) and the pump bench's preset settling time;
       the Kvco comparison needs the model (``model``).
   * - 5
     - Count error, trim step, reference spread and mirror error stacked to 20% of bandwidth.
     - serious
     - Presets 0.8 V apart, 256-cycle windows, Icp = (16 + code) x 5 uA, bandgap voltages
       within 3%, about 14% in all.
     - Not built: model bandwidth row and logic bench (``model``, ``kutiq_ctrl``).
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
     - Not built: logic bench and flow row flow_clock (``kutiq_ctrl``, ``flow``).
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
     - Not built: a case that calibrates at each temperature extreme and holds the codes to
       the other (``case_temperature_drift``).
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

The loop at more words
======================

CI runs the loop bench at one frequency word a corner: 24.37 at tt, 24.59 at ss_hot and 23.41
at ff_cold. Each word leaves the loop on another band and lock voltage, with another preset
code and modulator sequence, so we also run the bench at two more words a corner with
``make loop-words``. It keeps every run's output in build/loop_words/.

The table holds every run of the bench on the tree of commit 9060900: the three CI words by
``signoff sim signoff/kutiq.toml loop --corner C`` (run X), and the other six by ``make
loop-words`` on the same tree. Lock error and wander are from the settling run (schematic
bias, PFD, pump and filter, with the oscillator and divider fitted to transistor curves), over
5 to 7 us, and the earlier window is 3 to 5 us. Model error is the model_agreement figure
against that run. Wrong counts, the warm-up error and power are from the ten cycles on
transistors with the extracted 2/3 cell. Wall times were taken with three to five other runs
on the machine. Nothing failed, and every lock row was met in all nine
runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band, lock voltage
     - Preset code
     - Initial error
     - Error, 3 to 5 us
     - Error, 5 to 7 us
     - Wander
     - Model error
     - Wrong of checked
     - Warm-up error
     - Power
     - Wall time
   * - tt
     - 24.37 (CI)
     - 9, 0.999 V
     - 11
     - +1.935 ns
     - -10.1 ppm
     - 4.423 ppm
     - 13.7 ps
     - 5.02%
     - 0 of 10
     - -7884 ppm
     - 26.1 mW
     - 22.3 min
   * - tt
     - 23.41
     - 6, 0.990 V
     - 11
     - +1.937 ns
     - -12.9 ppm
     - 2.958 ppm
     - 12.0 ps
     - 4.93%
     - 0 of 10
     - -3510 ppm
     - 25.8 mW
     - 25.1 min
   * - tt
     - 24.59
     - 10, 0.818 V
     - 7
     - +1.870 ns
     - -0.1 ppm
     - 2.060 ppm
     - 12.0 ps
     - 18.20%
     - 0 of 10
     - -6681 ppm
     - 26.1 mW
     - 24.2 min
   * - ss_hot
     - 24.59 (CI)
     - 10, 0.751 V
     - 6
     - +1.941 ns
     - +3.5 ppm
     - 0.644 ppm
     - 9.1 ps
     - 14.25%
     - 0 of 10
     - -8753 ppm
     - 22.1 mW
     - 18.2 min
   * - ss_hot
     - 24.05
     - 9, 0.520 V
     - 1
     - +1.937 ns
     - +13.8 ppm
     - 7.225 ppm
     - 15.2 ps
     - 11.12%
     - 0 of 10
     - -7745 ppm
     - 21.8 mW
     - 20.3 min
   * - ss_hot
     - 23.41
     - 7, 0.584 V
     - 2
     - +1.925 ns
     - +18.6 ppm
     - 9.103 ppm
     - 20.4 ps
     - 7.39%
     - 0 of 10
     - -4675 ppm
     - 21.5 mW
     - 21.6 min
   * - ff_cold
     - 23.41 (CI)
     - 6, 0.535 V
     - 1
     - +1.949 ns
     - -0.2 ppm
     - 0.944 ppm
     - 6.7 ps
     - 4.98%
     - 0 of 10
     - -3754 ppm
     - 29.4 mW
     - 25.5 min
   * - ff_cold
     - 24.05
     - 8, 0.749 V
     - 6
     - +1.949 ns
     - -10.2 ppm
     - 2.275 ppm
     - 10.1 ps
     - 6.09%
     - 0 of 10
     - -5662 ppm
     - 29.8 mW
     - 26.8 min
   * - ff_cold
     - 24.59
     - 10, 0.624 V
     - 3
     - +1.942 ns
     - +0.3 ppm
     - 0.518 ppm
     - 5.8 ps
     - 7.92%
     - 0 of 10
     - -5836 ppm
     - 29.8 mW
     - 29.1 min

The initial error is the first div edge after release less the first reference edge, which
the bench places 2 ns ahead of the divider's own first edge. Before that placement the run at
ss_hot with N = 24.05 started 7.75 ns late, slipped a cycle and gave no lock row (failure
notes, Settled oscillator).

Two runs sit near their limits. At ss_hot with N = 23.41 the loop reads 9.103 ppm against the
10 ppm row, and its earlier window reads +18.6 ppm, so it is still settling at 7 us. At tt with
N = 24.59 the model and the settling run differ by 18.2% against 20%. Every run's warm-up error
of 3510 to 8753 ppm belongs to the ten cycles' restarted oscillator (open item
``cycles_in_lock``), and the lock voltages come from the loop bench's 15 ns curves, which read
the oscillator fast (open item ``qvco_slow_state``).

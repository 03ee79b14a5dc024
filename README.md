# Kutiq

Kutiq is a fractional-N quadrature clock synthesizer IP for the PHY of a wide stacked-memory
interface, on SKY130 at 1.8 V. A 100 MHz board reference is multiplied by N = 23.4 to 24.6, and
a tail-less, series-coupled LC quadrature VCO with its own LDO gives I and Q clocks at 2.34 to
2.46 GHz directly, with no oscillator at twice the rate. The loop is a type-II charge-pump PLL
with a passive third-order filter and a multi-modulus divider driven by a MASH 1-1 modulator.
Every analog block is a hand-written transistor-level SPICE subcircuit on the kit's devices,
and the modulator is synthesisable SystemVerilog.

## Block diagram

```
          +-----+ up,dn +------+ vcp +-------------+ vctrl +-----------------+ I  +--------+ clk_i_p, clk_i_n
ref_in -->| pfd |------>| pump |---->| loop_filter |------>| qvco            |--->| buffer |----------------->
          +-----+       +------+     +-------------+       | two cores, bank |    +--------+
             ^   wide      ^ trim[3:0], en, preset         | coils outside   | Q  +--------+ clk_q_p, clk_q_n
             | div         |                               |                 |--->| buffer |----------------->
             |             |                               +-----------------+    +--------+
             |             |                            band[3:0] ^   ^ vdd_vco   | I (Q drives a dummy)
             |             |                                      |   |           v
      +------------+  p[3:0], band, trim, en         +-----+  +------+     +----------------------+
      | kutiq_ctrl |-------------------------------->| ldo |<-| bias |     | divider: cml23 and   |
      | mash11,    |<------------------------------- +-----+  +------+     | three tspc23 cells   |
      | sequencer, |        div (retimed)                                  +----------------------+
      | band, trim,|<---------------------------------------------------------+        | fvco/2
      | lock, regs |<-- q[7:0], overflow --+--------+                                  |
      +------------+--- gate, clear ------>| calcnt |<---------------------------------+
                                           +--------+
```

The leaf blocks are in `spice/`, one a file: bias, ldo, qvco, buffer, cml23, tspc23, pfd, pump,
loop_filter and calcnt. `spice/divider.spice` and `spice/kutiq.spice` are the levels above, and
`spice/coil.spice` is the pi model of the coils, which sit outside the drawn block. The logic
is `rtl/`, with kutiq_ctrl at the top and mash11 inside it. The phase-domain model is
`model/kutiq_model.py`.

The transistor decks do not yet run kutiq_ctrl itself. They run mash11 in cosimulation
through the wrapper `tb/mash11_cosim.sv`, with the band and trim codes as its manual
presets, and the 4-bit Vctrl preset code (0.45 V plus 50 mV a code) as a static bench bit,
because ngspice's Icarus shim carries at most 32 bits a port.

## Logic

kutiq_ctrl holds the start-up sequencer, calibration, lock detection, an APB3 register block
on ref_clk and mash11. mash11 and its modulus register run on div_clk, everything else on
ref_clk.

After enable we power the bias and the LDO and wait 2 us. We then start the QVCO at band 8
with the preset at code 6 and the pump enabled, because the pump's down mirror needs over
100 ns after enable. While calcnt counts, the divider runs at modulus 26 (P = 10), so calcnt
sees fvco/2 and div_clk stays under 112 MHz. A 4-bit binary search on 32-cycle counts at code
6, against 16 x N, picks the band, and of that band and its upper neighbour we keep the one
whose count lies nearer the target. Searching at code 6 keeps the lock voltage on the steep
lower part of the varactor curve. A 256-cycle count at code 6 then gives a first lock code
from a nominal slope. If that code lies below 3, the chord would start below code 0 on the
flat foot of the curve, where its slope overstates the local gain, so we move once to the
band below and count it at code 6 again. Two more counts, three codes either side of the
lock code, give a chord centred on the lock voltage, each after a preset wait (0.5 us by
default). If the target lies outside
the reach of the chord at an end of the code range, we move one band. The preset is the code
nearest the target on the chord, and the trim code is the one whose (16 + code) x D / N lies
nearest 40, where D is the chord's slope in 256-cycle counts over 15 codes. A slope that
wants a code below -4.5 or above 15.5 is out of range, and the neighbour band is then tried
once. The loop is then preset and released. Calibration takes 15.4 to 18.8 us at the
register defaults.

The loop counts as locked after 64 consecutive reference cycles with the PFD's wide flag low,
and as lost at 4 wide cycles in any 16. Loss of lock restarts calibration when auto_relock is
set. cal_fail is set, and the loop left open at its preset, when the target lies outside the
reach of band 0 or 15, when the slope lies outside the trim range after the retry, or when no
lock is declared within 10 us of release. Manual mode runs the same start-up and releases
from the override codes with no search.

| Crossing | Scheme | Module |
|---|---|---|
| frequency word and run bit into div_clk | toggle handshake | kutiq_word_sync |
| calcnt's ovf toggle into ref_clk | three flip-flops, a pulse for each change | kutiq_toggle_sync |
| q[7:0] into ref_clk | two flip-flops a bit, read 8 cycles after the gate closes | kutiq_sync_bit |
| PFD's wide flag into ref_clk | two flip-flops | kutiq_sync_bit |
| rst_n and presetn | asserted at once, released on the second edge, per domain | kutiq_reset_sync |

| Offset | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | read/write | 0 enable, 1 manual, 2 dither, 3 auto_relock | 0x00000000 |
| 0x04 | FREQUENCY | read/write | 15:0 fraction, 16 integer part (0 for 23, 1 for 24) | 0x00015EB8 (N = 24.370) |
| 0x08 | OVERRIDE | read/write | 3:0 band, 7:4 trim, 11:8 preset code | 0x00000888 |
| 0x0C | WAIT_START | read/write | 11:0 power wait, 27:16 QVCO start wait (reference cycles) | 0x003200C8 |
| 0x10 | WAIT_COUNT | read/write | 11:0 preset wait, 27:16 band wait (reference cycles) | 0x000A0032 |
| 0x14 | STATUS | read, write 1 to bit 5 to clear it | 4:0 state, 5 loss of lock (sticky), 6 locked, 7 cal_fail, 11:8 band, 15:12 trim, 19:16 preset code | 0x00088800 |
| 0x18 | COUNTS | read | 15:0 count at the chord's low end, 31:16 at its high end (256 cycles) | 0x00000000 |
| 0x1C | SEARCH | read | 15:0 last 32-cycle count, 31:16 count at code 6 (256 cycles) | 0x00000000 |

pready is always high. pslverr is asserted for an unmapped or unaligned address, for a write
to COUNTS or SEARCH, and for a FREQUENCY write whose N lies outside 23.4 to 24.6 (fractions of
at least 26215 with integer part 23, at most 39321 with 24), and a refused write leaves the
register unchanged. Wait fields written below their minimum are clamped to it (power 200,
start 10, preset 50, band 4 reference cycles). State codes: 0 OFF, 1 POWER, 2 START,
3 SEARCH_SETTLE, 4 SEARCH_COUNT, 5 CHOOSE, 6 CENTRE_SETTLE, 7 CENTRE_COUNT, 8 MID_SETTLE,
9 MID_COUNT, 10 LOW_SETTLE, 11 LOW_COUNT, 12 HIGH_SETTLE, 13 HIGH_COUNT, 14 SOLVE, 15 SCAN,
16 PRESET, 17 ACQUIRE, 18 RUN, 19 FAIL. MID_COUNT returns to MID_SETTLE once after a step to the
band below.

The logic bench (`make logic`) synthesises kutiq_ctrl to sky130_fd_sc_hd with Yosys's
read_slang and fails on any latch or combinational loop (6386 cells). It then runs 19 cases of
the testbench around a plant fitted to the QVCO bench at tt, ss_hot and ff_cold, and the
Icarus reset test.

## Model

The model bench (`benches/model.tcl`, with its measurements in `benches/lib/blocks.tcl`)
measures the blocks on transistors at the corner and fits the phase-domain model
(`model/kutiq_model.py`, NumPy and SciPy) to them: the QVCO's tuning points and supply gain,
the pump's currents at every code, its noise and its charge against phase, the filter's R and
C, the divider's delay, the tank's sensitivity from 20 charge kicks in one run, and .noise at
eight points of the cycle. The model sweeps N from 23.4 to 24.6 in steps of 0.05, runs the
calibration against the fitted plant, and prints the worst of each figure. Jitter and phase
noise are estimates from simulated sensitivities and device noise. Most of the jitter comes
from the pump and the modulator at the top of the N range. The regulator reads its reference
through a 4 MOhm, 10 pF filter and gives about 10 nV/rtHz at 1 MHz at tt, so its share
through the QVCO's 409 MHz/V of supply gain is under 1 ps.

## Results

Every figure below comes from the schematic (no block is drawn yet), from one `.ci/run` on a
clean clone of commit f7939ce. That run was stopped during its ten-cycle runs, after every
other bench had finished, because those runs stopped too early to give ten checked cycles
(mended since). Its settling runs lasted 8 us and were judged over 6 to 8 us; the bench now
runs 7 us to stay inside CI's time. Model figures are estimates where the row says so, from
the phase-domain model fitted to the block benches at that corner.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| cover_low, lowest frequency | at most 2.34 GHz | 2.210 GHz | 2.168 GHz | 2.258 GHz | qvco bench |
| cover_high, highest frequency | at least 2.46 GHz | 2.616 GHz | 2.597 GHz | 2.636 GHz | qvco bench |
| band_overlap | at least 30% | 85.9% | 55.7% | 104.6% | qvco bench |
| qvco_swing, least tank swing (project row) | at least 1.5 V | 2.598 V | 2.154 V | 2.811 V | qvco bench |
| iq_error, 12 mismatch samples | at most 2.0 deg | 0.07 to 0.69 deg | | 0.02 to 0.81 deg | qvco bench, 30 ns settle run |
| duty_error (stretch) | at most 2% | 1.24% | 0.89% | 1.80% | qvco bench |
| pushing (stretch) | at most 1 MHz/V | 25 MHz/V | 49 MHz/V | 18 MHz/V | qvco bench (missed) |
| ref_spur, 16 trim codes | at most -40 dBc | -75.1 dBc worst | -82.4 dBc worst | -69.4 dBc worst | pump bench |
| ref_spur_mismatch, 8 samples | at most -40 dBc | -76.9 to -75.0 dBc worst | | | pump bench |
| divider_speed_schematic | at least 2.8 GHz | 5.63 GHz | 3.88 GHz | 5.94 GHz | divider bench |
| lock_typical and lock_corners, frequency error over the last 2 us | at most 10 ppm | 0.36 ppm | 0.48 ppm | 2.30 ppm | loop bench, settling run |
| the same over the 2 us before | | -0.24 ppm | +0.38 ppm | -8.06 ppm | loop bench, settling run |
| lock_typical_phase and lock_corners_phase, wander over the last 2 us | at most 50 ps | 7.9 ps | 9.8 ps | 12.1 ps | loop bench, settling run |
| lock_time, from reset | at most 20 us | 27.1 us | 27.9 us | 25.9 us | model bench (missed) |
| bandwidth, over N after trim | 0.7 to 1.3 MHz | 0.692 to 1.299 MHz | 0.401 to 1.564 MHz | 0.790 to 1.229 MHz | model bench (missed at tt and ss_hot) |
| phase_margin | at least 50 deg | 60.0 deg | 50.7 deg | 64.0 deg | model bench |
| jitter, 10 kHz to 50 MHz (estimate) | at most 2.5 ps | 17.8 ps | 32.4 ps | 11.7 ps | model bench (missed) |
| frac_spur (stretch) | at most -45 dBc | -48.3 dBc | -50.3 dBc | -42.7 dBc | model bench |
| qvco_phase_noise at 1 MHz (stretch, estimate) | at most -118 dBc/Hz | -115.2 dBc/Hz | -114.2 dBc/Hz | -104.8 dBc/Hz | model bench (missed) |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0, 19, 0 | | | logic bench (RTL, no corner) |

The ten transistor cycles (rows lock_typical_cycles, lock_typical_checked, their corner rows,
and power, which is read over those cycles) have no figure from a whole run in this tree. One
ten-cycle deck built by the loop bench at tt, with its lock point from a settling run cut to
0.8 us, was run on its own at trtol 7, outside signoff, after the run above: all ten steps of
550 ps from that lock point, five of each sign, gave a correction of the right sign (+11.2 to
+21.7 mV and -9.4 to -10.8 mV on vcp). The ten-cycle decks that the whole run had built at
ss_hot and ff_cold, with their lock points from its 8 us settling runs, were run the same way
with the mended length: every one of their ten steps also gave a correction of the right
sign, with no time-step failure. In all three the transistor QVCO ran 3400 to 8300 ppm above
the target during the warm-up, which stands as an open item.

The settling run starts from the preset code that the calibration's counts predict (codes 4,
3 and 10 at tt, ss_hot and ff_cold, 27, 22 and 29 mV from the lock voltage) with 2.0 ns of
phase error. With the pump's linear charge curve, it settles well within the first 4 us at
tt and ss_hot, and the modulator's wander through the loop is 8 to 12 ps.

The pump bench also prints its charge against lag at every code. Over 16 codes the lock
point sits at 415 to 432 ps at tt (407 to 423 at ss_hot, 429 to 445 at ff_cold), the two
halves of lock +-0.4 ns are within 3% of the fitted gain, the charge of a cycle in lock
scatters by at most 1.25 fC, and Vctrl drifts by at most 28 uV/ns between the two windows.

## Running it

The tools are those of this kind of machine: ngspice 45 with d_cosim and its vlnggen script,
Verilator 5 and g++, Icarus Verilog, Yosys with read_slang, Tcl, Python 3 with NumPy and
SciPy, and `signoff`. `make cosim` builds the logic images in build/cosim/ in about 20 s. The
settling run and the pump bench load settle_cosim.so, a Verilator library that vlnggen builds
from mash11, its wrapper and the divider model. The ten-cycle run and the modulator test use
Icarus images.

The main job, the closed loop at the typical corner:

    make loop

It prints the loop bench's figures and rows, and exits non-zero only when a run gave no value
or the bench stopped; a missed row is a result, printed as such. It runs on one core and takes
about an hour (a 7 us settling run at trtol 1 and 155 ns of transistor cycles).

The tests, as CI runs them: the model's tests and the unit tests of the measurement code, the
modulator and the logic checks, then the whole sign-off, then the open items:

    make check

`.ci/run` installs the packages, builds everything from source and calls `make check`.

`make loop-full` runs the settle with every analog block on transistors, from the preset to
lock. It takes hours at one corner, so it stays outside CI, and it has not been run yet.
`make crossings` runs each block's design bench at eight crossing corners of the
specification's ranges (about 3.5 hours), which doc/crossings.rst records.

## Sign-off

The project needs the `signoff` command, installed on this kind of machine. `signoff run
signoff/kutiq.toml` runs every bench at the corners tt, ss_hot and ff_cold (and the mismatch
samples), and holds each figure to the specification's locked limits, which
`signoff/kutiq.limits.toml` copies. Its last line is the verdict. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
`signoff/pending`, the list of open items, which CI prints. A row once met fails CI when it is
missed.

## Benches

| Bench | Script | What it runs |
|---|---|---|
| qvco | `benches/qvco.tcl` | bias, LDO, QVCO, coils, both buffers and both divider input stages: a 30 ns settle run of band 8 at 0.85 V for I/Q error and duty, read over two windows; every band end and five more points on band 8, started from the settle run's state; tank swing and start-up at every band end; pushing with vdd moved 25 mV each way. Mismatch samples run the settle run alone |
| pump | `benches/pump.tcl` | the preset band's curve on transistors at three voltages (the band foretold as in the loop bench), then bias, PFD, pump and filter driven by ref and div through kit buffers at all 16 trim codes in one session, each code started at its lock point with the filter at the lock voltage, two cycles in lock and steps of the lag by -0.4 and +0.4 ns: charge against lag, lock point, charge per edge and its scatter, Vctrl's drift between two windows, the reference spur |
| divider | `benches/divider.tcl` | the 2/3 cell loaded by a TSPC cell, highest input frequency in divide-by-2 and divide-by-3 |
| loop | `benches/loop.tcl` | the preset band's curve on transistors, the band foretold from 20 ns settle runs of bands 8 and 9 at 0.85 V; the settling run (transistor bias, PFD, pump and filter around an oscillator and divider fitted at that corner, mash11 and the divider model in a Verilator library) from the preset code that the calibration's counts predict, 7 us, judged over 5 to 7 us with 3 to 5 us printed beside; ten reference cycles with every analog block on transistors, started at the pump's lock point from the settling run, with the reference stepped early and late on alternate cycles, each cycle's count checked against the modulus and its correction's sign against the step; power over those cycles. Between the two runs, the pump's charge against lag at the trim code and the filter's values at the corner are measured, and the model's step response from the settling run's own start is compared with the run's 10% settling time and first overshoot (about 1.5 min) |
| model | `benches/model.tcl` | the block measurements at the corner, then the phase-domain model: lock time, bandwidth, phase margin, jitter by source, fractional spur, QVCO phase noise |
| logic | `benches/logic.tcl` | synthesis of kutiq_ctrl with a latch and loop check, the self-checking testbench around the plant at three corners (19 cases), the Icarus reset test |
| loop_full | `benches/loop_full.tcl` | the same settle on transistors alone (`make loop-full`) |

The block design benches (`benches/*_dc.sp`, `benches/*_tran.sp`) run with `signoff sim
signoff/kutiq.toml NAME --corner tt`. No row reads them, except the PFD bench's own lock-window
rows. Three planted faults run in every whole run, each a patch in tests/faults/ applied to a
copy: the band search stepping the wrong way (logic_bench), the pump's output mirror at half
width (bandwidth), and the I-to-Q coupling cross-wired (iq_error).

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one leaf block a file, the levels above, the coil model |
| benches/ | ngspice decks and the Tcl scripts that drive them, the shared measurement code in `benches/lib/`, behavioural aids of the settling run in `benches/behavioural/` |
| rtl/, tb/ | kutiq_ctrl and its modules, mash11, the cosimulation wrapper, the logic's testbench and reset test |
| model/ | the phase-domain model and its tests |
| signoff/ | kutiq.toml, the copy of the locked limits, pending |
| doc/ | design_review.rst, failures.rst, crossings.rst |
| tests/ | unit tests (tcltest), cases/ (written here), fixtures/ (from elsewhere), faults/ (planted patches) |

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
loop_filter, calcnt and track, the tracking varactor's slow integrator. `spice/divider.spice` and `spice/kutiq.spice` are the levels above, and
`spice/coil.spice` is the pi model of the coils, which sit outside the drawn block. The logic
is `rtl/`, with kutiq_ctrl at the top and mash11 inside it. The phase-domain model is
`model/kutiq_model.py`.

The QVCO runs on a 2.45 nH coil with a tank of mostly kit MIM, and its supply vdd_vco follows
a replica of one core branch in the bias block, so the cores' current holds over process and
temperature; a ceiling stops the replica near 1.52 V so the regulator keeps its dropout at
1.71 V. The varactor biases come from taps of the bias block's reference string through
buffers, whose filters the bias block pre-charges after enable. A second, tracking
varactor on the port vtrack (0.35 to 1.35 V, mid-range 0.85 V) is moved slowly by the
integrator in `spice/track.spice`, so that Vctrl stays at the calibrated lock voltage while
the die warms or cools. kutiq_ctrl holds the integrator at mid-range through calibration and
lets it run once lock is held (ports track_mid and track_run of `kutiq`). The block benches of
the QVCO alone (QVCO, drift and model benches) drive vtrack from a bench source through
10 kOhm, because they sweep it.

The transistor decks do not yet run kutiq_ctrl itself. They run mash11 in cosimulation
through the wrapper `tb/mash11_cosim.sv`, with the band and trim codes as its manual
presets, and the 4-bit Vctrl preset code (0.45 V plus 50 mV a code) as a static bench bit,
because ngspice's Icarus shim carries at most 32 bits a port.

## Logic

kutiq_ctrl holds the start-up sequencer, calibration, lock detection, an APB3 register block
on ref_clk and mash11. mash11 and its modulus register run on div_clk, everything else on
ref_clk.

After enable we power the bias and the LDO and wait 2 us (the power wait, 200 reference
cycles). The regulator follows vref directly while its filter is charged from vref, and its own
timer hands it over to the filter 2.1 to 4.5 us after enable, once vref has settled. vdd_vco
holds within 2 mV of its operating point from 0.8 to 2.1 us after enable over the whole range,
before the first band search count at 2.55 us. The preset, vmid (which the tracking
integrator's mid preset copies onto vtrack) and the three varactor biases come from the
reference string, which carries only gates, and the varactor biases' filters are pre-charged
until a timer in the bias block ends, 8 to 18 us after enable. From the first count through
calibration the QVCO at band 8 reads within 0.64 MHz of its settled frequency over the whole
range (start-up bench, schematic: run Z, `make startup-grid` on commit 1a9e7d7; page Start-up
from enable). We then start the QVCO at band 8
with the preset at code 6 and the pump enabled, because the pump's down mirror needs over
100 ns after enable. While calcnt counts, the divider runs at modulus 26 (P = 10), so calcnt
sees fvco/2 and div_clk stays under 112 MHz. A 4-bit binary search on 32-cycle counts at code
6, against 16 x N, picks the band, and of that band and its upper neighbour we keep the one
whose count lies nearer the target. Searching at code 6 keeps the lock voltage on the steep
lower part of the varactor curve. A 64-cycle count at code 6 then gives a first lock code
from a nominal slope. Four times that count plus two stands for a 256-cycle count, and one
count is then about one code, finer than the nominal slope is known.

We want the main varactor to start near the middle of the Vctrl window, because the tracking
varactor later holds Vctrl where calibration left it. So if the first lock code lies below 3,
or more than half a band step below code 8, we move once to the band below and count it at
code 6 again. Half a step comes from the two neighbours' 32-cycle counts at code 6. A step
taken for centring alone is undone, at no extra count, when the band below would put the
chord past code 15 on the flat top of the curve. Two 256-cycle counts, three codes either
side of the lock code, give a chord centred on the lock voltage. Each starts 0.2 us after its
preset code, because a count sums frequency and the rest of the preset's settling adds under
a fifth of a count. If the target lies outside the reach of the chord at an end of the code
range, or the chord still puts the lock more than half the largest step that the counts allow
from code 8, we move one band. The centring move never goes back to a band that the step
before the chord left: the band below where its chord would pass code 15, the band above
where its lock lay low. The preset is the code nearest the target on the chord, and the trim
code is the one whose (16 + code) x D / N lies nearest 40, where D is the chord's slope in
256-cycle counts over 15 codes. A slope that wants a code below -4.5 or above 15.5 is out of
range, and the neighbour band that puts the lock on the other half of the curve is then tried
once. After any band move, two 128-cycle counts on the new band, three codes either side of
the lock code that the first chord and the measured band step predict there, give that
band's own chord, kept as doubled counts, and the preset and trim come from it alone: what is
released always comes from counts on the released band.

Once the scan has set the preset code, the modulator starts, and kutiq_align on div_clk brings
the divider's edge next to the reference edge while the preset settles. Two flip-flops on
div_clk sample ref_clk, which reads 1 when div lags. The aligner uses longer divisions only,
because a shorter one would push div_clk past 112 MHz, and it never puts div ahead of ref by a
delay, because that skips a reference edge and leaves the tri-state PFD pairing each ref edge
with the div edge after it. A div that lags is delayed five cycles at a time until it leads,
then five more, and then one cycle at a time. Each edge sits up to a cycle either side of its
ideal place because of the modulator, and mash11 gives that offset, so div counts as early only
where the modulator had put the edge at least a quarter cycle late. The ideal edge, the edge
with the modulator's part taken out, then ends within about half a cycle of ref. Where the
chord puts the preset more than half a count slow, the sequencer asks for the ideal edge
about half a cycle later, because a slow preset pulls div back after release. The aligner
keeps deciding until the sequencer stops it 10 reference cycles before release. Over the
logic bench's cases the released edge lies from 0.600 ns ahead to 0.669 ns behind ref
(1.46 and 1.63 cycles), and the ideal edge from 1.13 cycles ahead to 1.23 behind (logic bench
on commit 7910106, RTL). Calibration
takes 12.7 to 14.1 us at the register defaults (model on the block measurements of run P, every
corner). A band move after the chord adds 369 reference cycles (the scan up to the move, the
new band's two counts and the solve), a retry for the trim range 409.

The loop counts as locked after 64 consecutive reference cycles with the PFD's wide flag low,
and as lost at 4 wide cycles in any 16. Loss of lock restarts calibration when auto_relock is
set. cal_fail is set, and the loop left open at its preset, when the target lies outside the
reach of band 0 or 15, when the slope lies outside the trim range after the retry, or when no
lock is declared within 10 us of release. Manual mode runs the same start-up and releases
from the override codes with no search.

The tracking varactor's integrator is controlled by two outputs. track_mid holds its bias at
mid-range from reset, through calibration and acquisition, and whenever tracking is disabled.
track_run lets it integrate once lock is declared and while the loop stays locked. After a
loss of lock in RUN both are low, so the bias is frozen until calibration restarts or the loop
locks again. Tracking is enabled from reset by CONTROL bit 4, so software that writes CONTROL
must set that bit.

| Crossing | Scheme | Module |
|---|---|---|
| frequency word and run bit into div_clk | toggle handshake | kutiq_word_sync |
| calcnt's ovf toggle into ref_clk | three flip-flops, a pulse for each change | kutiq_toggle_sync |
| q[7:0] into ref_clk | two flip-flops a bit, read 8 cycles after the gate closes | kutiq_sync_bit |
| PFD's wide flag into ref_clk | two flip-flops | kutiq_sync_bit |
| ref_clk into div_clk | two flip-flops, the aligner's phase sign | kutiq_align |
| aligner's enable and late request into div_clk | with the frequency word, toggle handshake | kutiq_word_sync |
| rst_n and presetn | asserted at once, released on the second edge, per domain | kutiq_reset_sync |

| Offset | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | read/write | 0 enable, 1 manual, 2 dither, 3 auto_relock, 4 track | 0x00000010 |
| 0x04 | FREQUENCY | read/write | 15:0 fraction, 16 integer part (0 for 23, 1 for 24) | 0x00015EB8 (N = 24.370) |
| 0x08 | OVERRIDE | read/write | 3:0 band, 7:4 trim, 11:8 preset code | 0x00000888 |
| 0x0C | WAIT_START | read/write | 11:0 power wait, 27:16 QVCO start wait (reference cycles) | 0x003200C8 |
| 0x10 | WAIT_COUNT | read/write | 11:0 preset wait, 27:16 band wait (reference cycles) | 0x000A0032 |
| 0x14 | STATUS | read, write 1 to bit 5 to clear it | 4:0 state, 5 loss of lock (sticky), 6 locked, 7 cal_fail, 11:8 band, 15:12 trim, 19:16 preset code, 20 track_mid, 21 track_run | 0x00188800 |
| 0x18 | COUNTS | read | 15:0 count at the chord's low end, 31:16 at its high end (256 cycles) | 0x00000000 |
| 0x1C | SEARCH | read | 15:0 last 32-cycle count, 31:16 count at code 6 (64 cycles) | 0x00000000 |

pready is always high. pslverr is asserted for an unmapped or unaligned address, for a write
to COUNTS or SEARCH, and for a FREQUENCY write whose N lies outside 23.4 to 24.6 (fractions of
at least 26215 with integer part 23, at most 39321 with 24), and a refused write leaves the
register unchanged. Wait fields written below their minimum are clamped to it (power 200,
start 10, preset 50, band 4 reference cycles). State codes: 0 OFF, 1 POWER, 2 START,
3 SEARCH_SETTLE, 4 SEARCH_COUNT, 5 CHOOSE, 6 CENTRE_SETTLE, 7 CENTRE_COUNT, 8 MID_SETTLE,
9 MID_COUNT, 10 LOW_SETTLE, 11 LOW_COUNT, 12 HIGH_SETTLE, 13 HIGH_COUNT, 14 SOLVE, 15 SCAN,
16 PRESET, 17 ACQUIRE, 18 RUN, 19 FAIL, 20 MOVE_SETTLE, 21 MOVE_COUNT. MID_COUNT returns to
MID_SETTLE once after a step to the band below, and MOVE_SETTLE and MOVE_COUNT, twice over,
count the new band's chord after a band move.

The logic bench (`make logic`) synthesises kutiq_ctrl to sky130_fd_sc_hd with Yosys's
read_slang and fails on any latch or combinational loop (8051 cells in run P). It then
runs 26 cases of the testbench around a plant fitted to the QVCO bench at tt, ss_hot and
ff_cold, and the Icarus reset test. The plant has a tracking varactor of 200 MHz/V behind a
120 us integrator and a drift term. In tt_drift the plant's frequency falls by 2.5% over 600 us
after lock, and the loop stays locked with Vctrl within 0.061 V of the preset voltage. With
tracking disabled (tt_drift_untracked) the same drift loses lock at 0.97%, as it should (logic
bench on commit 3757765, RTL against the plant). The
plant tables still hold the curves of an older QVCO bench run (commit 21dd541).

## Model

The model bench (`benches/model.tcl`, with its measurements in `benches/lib/blocks.tcl`)
measures the blocks on transistors at the corner and fits the phase-domain model
(`model/kutiq_model.py`, NumPy and SciPy) to them: the QVCO's tuning points and supply gain,
the pump's currents at every code, its noise and its charge against phase, the filter's R and
C, the divider's delay, the tank's sensitivity from 20 charge kicks in one run, and .noise at
eight points of the cycle. The model sweeps N from 23.4 to 24.6 in steps of 0.05, runs the
calibration against the fitted plant, and prints the worst of each figure. Bandwidth and phase
margin are also taken in steps of 0.02, and again in steps of 0.001 with every calibration
count -50, 0 and +50 ppm off, because a few tens of ppm decide which path a ratio near a band
boundary takes; a calibration there that moves a band also counts in lock_time. Jitter and phase
noise are estimates from simulated sensitivities and device noise. Most of the jitter comes
from the modulator's quantization noise, then from the regulator and the pump. The regulator
reads its reference through a 4 MOhm, 10 pF filter and gives about 10 nV/rtHz at 1 MHz at tt,
so its share through the QVCO's supply gain (about 235 MHz/V at tt, model bench on commit
0dbf099) is under 1 ps.

## Results

Every figure below comes from the schematic or from the phase-domain model fitted to the
block benches at that corner, as the row says. The 2/3 cell is now drawn, and the rows of the
drawn cell below the table come from its extracted layout. The loop rows (marked X) come from
run X, described below the table, with the extracted cell in the ten cycles. Every other row
predates the drawn cell and comes from run U, one `.ci/run` on a clean clone of commit 690745b
with an empty HOME on 8 cores. The circuits are
those of run R (commit 35ef954), and between the two runs the benches were cut for time. The
QVCO bench's sessions now solve with KLU, which moved its band ends by up to a few hundred ppm
and its overlap by -1.6 to +3.4 points, about the spread of its own state snapshot. Jitter
and phase noise are estimates from simulated sensitivities and device noise. Run AA is the
model bench alone (`signoff sim signoff/kutiq.toml model`) at tt, ss_hot, ff_cold and ss,
1.71 V, -40 C on the circuits of commit 556eb58, and run AC the model of commit 8ab0363
(`model/kutiq_model.py corner` with the model bench's arguments) on run AA's block
measurements. The same model on the model bench alone at two crossings of the same commit's
circuits gives, at ff, 1.71 V, 105 C (run AF), 0.870 to 1.112 MHz and 64.09 deg over the offset
sweep and lock_time 19.60 us, and at tt, 1.8 V, -40 C (run AE) 0.676 to 1.163 MHz and
61.84 deg, the low end on a band's foot with no band move (open item case_foot_chord_cold),
and lock_time 20.36 us. No calibration of the sweep moves a band at any of the six.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| cover_low, lowest frequency | at most 2.34 GHz | 2.141 GHz | 2.113 GHz | 2.182 GHz | qvco bench, U |
| cover_high, highest frequency | at least 2.46 GHz | 2.674 GHz | 2.712 GHz | 2.661 GHz | qvco bench, U |
| band_overlap | at least 30% | 41.7% | 36.1% | 46.5% | qvco bench, U |
| qvco_swing, least tank swing (project row) | at least 1.5 V | 2.395 V | 1.775 V | 2.753 V | qvco bench, U |
| iq_error, 12 mismatch samples | at most 2.0 deg | 0.344 to 1.583 deg | | 0.037 to 1.112 deg | qvco bench, 30 ns run of band 8, U |
| duty_error (stretch) | at most 2% | 0.27% | 0.61% | 0.89% | qvco bench, U |
| pushing (stretch) | at most 1 MHz/V | 5.4 MHz/V | 12.7 MHz/V | 3.5 MHz/V | qvco bench, U (missed) |
| ref_spur, 16 trim codes | at most -40 dBc | -75.2 dBc worst | -81.5 dBc worst | -73.0 dBc worst | pump bench, U |
| ref_spur_mismatch, 8 samples | at most -40 dBc | -77.4 to -75.0 dBc worst | | | pump bench, U |
| divider_speed_schematic | at least 2.8 GHz | 5.06 GHz | 4.31 GHz | 5.94 GHz | divider bench, U |
| divider_speed_extracted, drawn cell | at least 2.8 GHz | 3.19 GHz | 2.81 GHz | 3.63 GHz | divider bench, extracted layout, `signoff run signoff/cml23.toml` on commit 4de199d |
| cml23 rows at 0.25 V a side: divides by 2 and by 3 | 2 and 3 | | 2.0005, 2.9999 at -40 C | 1.9997, 3.0000 at 105 C, 1.71 V | cml23_tran, U |
| buffer_weak_slow_cold, weak output swing | at least 90% | | 109.6% at -40 C | | buffer_tran, U |
| lock_typical and lock_corners, frequency error over 5 to 7 us | at most 10 ppm | 4.423 ppm | 0.644 ppm | 0.944 ppm | loop bench, settling run (schematic, fitted oscillator and divider), X |
| the same over 3 to 5 us | | -10.082 ppm | +3.459 ppm | -0.165 ppm | loop bench, settling run (schematic), X |
| lock_typical_phase and lock_corners_phase, wander over 5 to 7 us | at most 50 ps | 13.7 ps | 9.1 ps | 6.7 ps | loop bench, settling run (schematic), X |
| model_agreement, step response | at most 20% | 5.02% | 14.25% | 4.98% | loop bench, model against the settling run, X |
| lock_typical_cycles and lock_corners_cycles, wrong counts or signs | 0 | 0 | 0 | 0 | loop bench, ten cycles on transistors with the extracted 2/3 cell, X |
| lock_typical_checked and lock_corners_checked | at least 10 | 10 | 10 | 10 | loop bench, ten cycles (extracted 2/3 cell), X |
| power | at most 32 mW | 26.1 mW | | | loop bench, ten cycles (extracted 2/3 cell), X |
| lock_time, from reset | at most 20 us | 19.65 us | 20.50 us; 21.03 us at -40 C (no row there) | 19.69 us | model, run AC, with the slowest calibration of the offset sweep that moves a band, where one does (none at these corners; a move adds about 3.7 us, failure notes, Band moves after the chord) (missed at ss_hot) |
| startup_supply, vdd_vco's error from the first band search count through calibration, both ramps | at most 2 mV | 0.055 mV | 0.049 mV; 0.495 mV at -40 C | 0.196 mV | start-up bench (schematic), tt run N, the others from run Z (coil Q 10) on commit 1a9e7d7 |
| startup_swing, tank swing on the first count's supply | at least 1.5 V | 2.599 V | 2.114 V; 2.024 V at -40 C | 2.761 V | start-up bench (schematic), runs N and Z |
| startup_frequency, the QVCO's error at band 8 from the first count through calibration | at most 0.7 MHz | 0.174 MHz | 0.263 MHz; 0.479 MHz at -40 C | 0.093 MHz | start-up bench (schematic), runs N and Z |
| bandwidth, over N after trim, calibrated under the start-up from enable | 0.7 to 1.3 MHz | 0.858 to 1.180 MHz | 0.848 to 1.168 MHz; 0.752 to 1.088 MHz at -40 C | 0.752 to 1.037 MHz | model, run AC, 73 ratios |
| bandwidth_count_offset, the same with every count -50, 0 and +50 ppm off, N in steps of 0.001 | 0.7 to 1.3 MHz | 0.833 to 1.182 MHz | 0.846 to 1.168 MHz; 0.728 to 1.091 MHz at -40 C | 0.735 to 1.083 MHz | model, run AC; no calibration moves a band after its chord |
| phase_margin, the same calibration | at least 50 deg | 61.32 deg | 57.25 deg; 59.63 deg at -40 C | 65.05 deg | model, run AC |
| phase_margin_count_offset, the offset sweep | at least 50 deg | 61.29 deg | 57.24 deg; 59.59 deg at -40 C | 64.79 deg | model, run AC |
| jitter, 10 kHz to 50 MHz (estimate) | at most 2.5 ps | 1.46 ps | 1.46 ps | 1.80 ps | model bench, U |
| frac_spur (stretch) | at most -45 dBc | -46.7 dBc | -50.6 dBc | -43.6 dBc | model bench, U (missed at ff_cold) |
| qvco_phase_noise at 1 MHz (stretch, estimate) | at most -118 dBc/Hz | -127.2 dBc/Hz | -124.9 dBc/Hz | -128.5 dBc/Hz | model bench, U |
| temperature_hold, reach left after calibration at the other temperature end | at least 5 MHz | 66.0 MHz | 64.9 MHz | 65.1 MHz | drift bench, U |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0, 26, 0 | | | logic bench (RTL, no corner), U; 6 listed misses |

The 2/3 cell is drawn by `layout/cml23.tcl`, which Magic runs in batch (`make layout`) to
place the kit's device generators and wire them by hand; the GDS stays in build/. Its
configuration of kind analog, `signoff/cml23.toml`, ended SIGNOFF PASS on the commit that
added it: DRC (the kit's KLayout deck and Magic's full rules) and LVS clean, 1886 um2 and
242.3 fF of wiring (capacitance only), and the extracted cell loaded by the first TSPC cell
divides correctly to 3.19, 2.81 and 3.63 GHz at tt, ss_hot and ff_cold (divider bench,
extracted layout, against 2.8 GHz). The planted layout fault, one via2 left out, is caught by
LVS. The synthesizer's benches now simulate the extracted cell. The retiming is TSPC
flip-flops of kit transistors, because the kit's flip-flops, once extracted, stopped at slow
and cold (failure notes, Drawn 2/3 cell). `make layout-plot` draws doc/cml23_layout.png.

With the extracted cell in the loop and the settling run's reference placed from the
divider's own first edge, the loop bench (run X: `signoff sim signoff/kutiq.toml loop` at tt,
ss_hot and ff_cold on the tree of commit 9060900, not a whole CI run) met every lock row.
From the settling run (schematic bias, PFD, pump and filter, with the oscillator and divider
fitted to transistor curves): 4.423, 0.644 and 0.944 ppm over 5 to 7 us against -10.1, +3.5
and -0.2 ppm over 3 to 5 us, and 13.7, 9.1 and 6.7 ps of wander. From the model against that
run: model_agreement 5.02, 14.25 and 4.98%. From the ten cycles on transistors with the
extracted 2/3 cell: 0 wrong counts of 10 checked cycles at each corner, and 26.1, 22.1 and
29.4 mW. The bench took 22.3, 18.2 and 25.5 minutes. The ten cycles' oscillator still runs
7884, 8753 and 3754 ppm slow over the warm-up (open item cycles_in_lock). The same bench at two
more words a corner is recorded in doc/ (The loop at more words).
The extracted cell divides by 2 and by 3 (cml23_tran, 0.25 V a side, 2.46 GHz tank) at tt,
ss_hot and ff_cold with their own passives, each at 1.71 and 1.89 V and at -40 and 105 C: the
12 runs read ratio_div2 1.9992 to 1.9997 and ratio_div3 2.9991 to 2.9996 (`signoff sim
signoff/kutiq.toml cml23_tran --at vdd=1.71,1.89 --at temp=-40,105` on the same commit).
The extracted cell has not been run at sf or fs, nor with each corner's passives swapped (open
item cml23_extracted_grid).

The range configuration runs the QVCO bench at the two corners where the tank runs fastest
and slowest (run U). It ended SIGNOFF PASS.

| Row | Limit | sf_cold | fs_hot |
|---|---|---|---|
| cover_low | at most 2.34 GHz | 2.243 GHz | 2.077 GHz |
| cover_high | at least 2.46 GHz | 2.758 GHz | 2.644 GHz |
| band_overlap | at least 30% | 42.0% | 40.0% |
| qvco_swing (project row) | at least 1.5 V | 2.385 V | 1.641 V |
| qvco_gain, least local gain of band 8 (project row) | at least 10 MHz/V | 26.2 MHz/V | 39.0 MHz/V |

The QVCO runs on a 2.45 nH coil with a tank of mostly kit MIM, from a supply that a replica of
one core branch sets, so its current holds over corners. Band 8 moves -15.8, -21.2 and
-21.4 ppm/C at ff_cold, ss_hot and tt on the drift bench (run R), against about -400 ppm/C
for the first 4 nH tank, and the tracking varactor, held at mid-range through calibration,
leaves 65 to 66 MHz of reach (run U) after the die moves to the other temperature end. The QVCO grid
of the crossing record covers 2.34 to 2.46 GHz at all 40 points. What it still misses is listed
there and in the open items: overlap under 30% at -40 C with passives high, and low swing at
ss, -40 C under the replica's ceiling. The tracking varactor's least reach over the grid, 2.8%
down at -40 C, is short of the plan's 3.7%, but that budget was set for the first tank's
steps and drift; the new tank's needs are worked out in the crossing record.

The lock rows run at one frequency word a corner: 24.37 at tt, 24.59 at ss_hot and 23.41 at
ff_cold. The settling run holds the tracking integrator at mid-range until release and lets
it run after, and vtrack moves by at most 0.1 mV over its last 2 us. The ten transistor cycles
run at xtrtol 2 with the integrator running. Their QVCO still runs 5875, 7177 and 2288 ppm
below the target over the warm-up at tt, ss_hot and ff_cold (run R), because the loop bench
takes the lock voltage from band curves read over short windows (``qvco_bench_steady``), and
the phase swings about 600 ps either side of the lock point from cycle to cycle. Every count
and sign is right. The tracking path's crossover is 1.0 to 1.5 kHz, 0.19 to 0.28% of the main
loop's, and adds 0.02 to 0.03 ps of jitter (model bench, run R).

The model bench gives jitter mostly from the modulator's quantization noise (1.32, 1.25 and
1.50 ps at tt, ss_hot and ff_cold in run R), then the pump (0.39, 0.58 and 0.29 ps) and the
regulator (0.19, 0.33 and 0.11 ps), each at the worst N. The regulator's share is the noise
of vdd_vco in a noise analysis that carries the whole bias block, so the replica of the core
branch, its cascoded feed and the ceiling are in it. Ripple on vdd that reaches vdd_vco is
supply pushing, a deterministic term, and is not in the jitter sum (``stretch_pushing``). The pump_noise design bench gives the pump's output current
noise with UP held on at code 8: 49, 7.4 and 5.2 pA/rtHz at 10 kHz, 100 kHz and 1 MHz at tt
(commit e752fde).

The step comparison starts the model from C1, vcp and vctrl at the first reference edge, on
the curve that the fitted oscillator runs on with vtrack where it sat at release, and adds the
pump's capacitance on vcp from a probe run. Its figure is the largest of three parts: the RMS
difference of the two smoothed step responses, each about its own final value, relative to
the run's RMS deviation from its final value, and the relative differences of the first
overshoot and of its peak time. Under the overshoot's 5% hysteresis the overshoot's difference
is taken as a share of 5% and the peak time's is weighed by the run's overshoot over 5%. The
older figure, the larger relative difference of 10% settling time and first overshoot, is
printed beside it as model_settle_overshoot_error_pct.

Every QVCO figure is printed beside its change between the last two windows of its run. The
points still move 55 to 700 ppm between windows (run R), because the bench recentres only the
main varactor's bias and not the new filtered biases, so pushing is not resolved to its
1 MHz/V limit (``stretch_pushing``, ``qvco_bench_steady``). The I/Q samples of run R differ
from those of an earlier run of the same netlist in another folder (0.579 to 1.971 deg at tt),
which we have not explained, so the row's margin is smaller than run R shows.

Run U took 4434 s of wall time and 385.2 core-minutes (user and system time), against 120 in
the open item ``ci_core_minutes``, and run R 4017 s and 352.3 core-minutes. No other work ran
on the machine beside run U. It ended SIGNOFF OPEN on the configuration of the synthesizer,
every failed item in the open items and the three planted faults caught (1744 s), and SIGNOFF
PASS on the range configuration. CI prints every bench run's wall time. In run U the QVCO
bench took 813, 797 and 920 s at tt, ss_hot and ff_cold and 862 and 817 s at sf_cold and
fs_hot, the model bench 1128, 1063 and 991 s, the drift bench 787, 790 and 846 s, the pump
bench 194, 177 and 211 s, the divider bench 198, 200 and 194 s, the logic bench 334 s and the
loop bench 1590, 1494 and 1827 s. The QVCO, model, drift and logic benches are over a third
of their own time limits. The spec rows took 2640 s.

## Running it

The tools are those of this kind of machine: ngspice 45 with d_cosim and its vlnggen script,
Verilator 5 and g++, Icarus Verilog, Yosys with read_slang, Tcl, Python 3 with NumPy and
SciPy, and `signoff`. A fresh machine of this kind has NumPy but not SciPy, so every make
target that runs a bench or the model first runs `make setup`, which installs Tcl from the
Debian packages and NumPy and SciPy from PyPI where they are missing, or from the Debian
packages where the interpreter is externally managed and pip refuses. `make cosim` builds the
logic images in build/cosim/ in about 20 s. The
settling run and the pump bench load settle_cosim.so, a Verilator library that vlnggen builds
from mash11, its wrapper and the divider model. The ten-cycle run and the modulator test use
Icarus images.

The main job, the closed loop at the typical corner:

    make loop

It prints the loop bench's figures and rows, and exits non-zero only when a run gave no value
or the bench stopped; a missed row is a result, printed as such. It runs a band search of up
to three curves, then a 7 us settling run and 145 ns of transistor cycles side by side, and
the model's step response. In run M it took 16.8 to 18.9 minutes a corner, with the rest of
the sign-off beside it. Alone at tt, with four to six other simulations on the machine, it
took 14.8 minutes on commit a9d3f42: 3.5 minutes of curves, then the 11-minute settling run
beside the 9.3 minutes of cycles. On one core, with the two runs taking turns, that is about
25 minutes.

The tests, as CI runs them: the model's tests and the unit tests of the measurement code, the
modulator and the logic checks, then the whole sign-off, then the open items:

    make check

`.ci/run` installs the packages, builds everything from source and calls `make check`.

`make loop-words` runs the loop bench at two more frequency words a corner (23.41 and 24.59
at tt, 24.05 and 23.41 at ss_hot, 24.05 and 24.59 at ff_cold), three runs at a time, and keeps
each run's output in build/loop_words/. The page The loop at more words, in doc/, records its
figures.

`make loop-full` runs the settle with every analog block on transistors, from the preset to
lock. It takes hours at one corner, so it stays outside CI, and it has not been run yet.
`make crossings` runs each block's design bench at eight crossing corners of the
specification's ranges (about 3.5 hours), and `make qvco-grid` runs the QVCO's shortest design
deck over the whole grid of process, supply, temperature and passives (40 points, three at a
time). doc/crossings.rst records both. `make varactor-cv` gives the small-signal C(V) of one
side of each varactor segment against vctrl at 2.4 GHz, at the grid's process and temperature
corners, with the place of each segment's step and its reach over the window.

## Sign-off

The project needs the `signoff` command, installed on this kind of machine. `signoff run
signoff/kutiq.toml` runs every bench at the corners tt, ss_hot and ff_cold (and the mismatch
samples), and holds each figure to the specification's locked limits, which
`signoff/kutiq.limits.toml` copies. `signoff run signoff/kutiq_range.toml` runs the QVCO bench
at sf_cold and fs_hot, where the tank runs fastest and slowest, against the range rows of
`signoff/kutiq_range.limits.toml` and the project's rows on the least tank swing and the least
local gain. `make check` runs both, the second beside the first on two workers, then prints the
wall time of every bench run (benches/wall_times.tcl, which flags a run past a third of its
bench's time limit) and the open items, and `.ci/run` ends with the whole run's wall time and
core-minutes. The sign-off's own last line is its verdict. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
`signoff/pending`, the list of open items, which CI prints. A row once met fails CI when it is
missed.

## Benches

| Bench | Script | What it runs |
|---|---|---|
| qvco | `benches/qvco.tcl` | bias, LDO, QVCO, coils, both buffers and both divider input stages: a state run of band 8 at 0.85 V (400 ns at steps up to 32 ps, run on in 200 ns parts, three parts at most, while the regulator or the varactor bias still moves 5 mV in 50 ns, then 20 ns at 8 ps); I/Q error and duty at 4 ps steps, every band end, five more points on band 8 and pushing with vdd moved 25 mV each way, each started from the state run's node state, first for 6 ns to find the varactor bias nodes' offsets and then for the reading with them removed; tank swing at every band end and start-up from rest at the outer ones. Every figure is printed with its change between the last two windows. Mismatch samples run 30 ns of band 8 from the operating point alone |
| pump | `benches/pump.tcl` | the preset band found as the loop bench finds it, with only the curve points on transistors that the search needs, then bias, PFD, pump and filter driven by ref and div through kit buffers at all 16 trim codes in one session, four codes to a load of the circuit, each code started from its own operating point at the lock point estimated so far with the filter at the lock voltage, two cycles in lock and steps of the lag by -0.4 and +0.4 ns: charge against lag, lock point, charge per edge and its scatter, Vctrl's drift between two windows, the reference spur |
| divider | `benches/divider.tcl` | the 2/3 cell loaded by a TSPC cell, highest input frequency in divide-by-2 and divide-by-3 |
| loop | `benches/loop.tcl` | the preset band's curve on transistors; the settling run (transistor bias, PFD, pump, filter and tracking integrator around an oscillator and divider fitted at that corner, the integrator held at mid-range until the release, mash11 and the divider model in a Verilator library) from the preset code that the calibration's counts predict, 7 us, judged over 5 to 7 us with 3 to 5 us printed beside; ten reference cycles with every analog block on transistors, which run beside the settling run as a second ngspice process, started at the pump's lock point (the zero of a charge run of PFD and pump at the lock voltage and trim code), with the reference stepped early and late on alternate cycles, each cycle's count checked against the modulus and its correction's sign against that lock point; power over those cycles. After the settling run, the pump's charge against lag at the trim code, its capacitance on vcp (a 20 mV, 2 MHz sine on vcp while PFD and pump switch at the lock point) and the filter's values at the corner are measured, and the model's step response, started from C1, vcp and vctrl at the first reference edge, is compared with the run's 10% settling time and first overshoot (1.3 to 2 min) |
| model | `benches/model.tcl` | the block measurements at the corner, then the phase-domain model: lock time (its band search waiting for the start-up deck's measured start-up, fast ramp, where that is later than the sequencer's 2.55 us), bandwidth and phase margin over 73 ratios of N, every calibration count reading the curves off by the start-up bench's held-input frequency error (measured here at 2.55, 3.5, 6.5 and 18 us after enable) over its own gate, jitter by source, fractional spur, QVCO phase noise, and the tracking path's gain (two tuning points with vtrack at 0.35 and 1.35 V), crossover and reach. Bandwidth and phase margin are taken again over N in steps of 0.001 with every calibration count -50, 0 and +50 ppm off (rows bandwidth_count_offset and phase_margin_count_offset), and a calibration there that moves a band counts in lock_time. The tuning points start from a 400 ns state run as in the QVCO bench, run four at a time, one thread each, and each prints its change between the halves of its window |
| logic | `benches/logic.tcl` | synthesis of kutiq_ctrl with a latch and loop check, the self-checking testbench around the plant at three corners (26 cases), the Icarus reset test |
| drift | `benches/drift.tcl` | the QVCO's curves at -40 and 105 C on the corner's process, supply and passives (a 400 ns state run and nine tuning points at each end, and band 8 with vtrack at 0.35 and 1.35 V), then kutiq_ctrl's calibration as the model runs it at one end, with band and preset held to the other, over N from 23.4 to 24.6 in both directions: the least reach left to hold the target (row temperature_hold) |
| startup | `benches/startup.tcl` | bias block, regulator, pump with its preset, loop filter and tracking integrator started from enable as kutiq_ctrl drives them (pump_en and pre_en 2.04 us after en), the cores' DC load stood in by 150 Ohm and the varactor gates by their capacitance to their wells, supply rising in 10 ns and in 100 us, each run to 60 us after enable against the deck's operating point: vdd_vco's error at the first band search count (2.55 us) and through calibration (to 16 us), vref's and the varactor biases' errors, the hand-over time and the measured start-up; then the QVCO at band 8 and code 6 for 30 ns on the regulator input found at the first count and on the settled one, its tank swing and frequency difference; last the QVCO at band 8 for 12 ns with every input that the start-up sets held where the fast ramp leaves it at eight times from 2.55 to 18 us after enable, against the same deck at the operating point: the frequency error that each calibration count sees. `make startup-grid` runs it over the whole range |
| loop_full | `benches/loop_full.tcl` | the same settle on transistors alone (`make loop-full`) |

The block design benches (`benches/*_dc.sp`, `benches/*_tran.sp`) run with `signoff sim
signoff/kutiq.toml NAME --corner tt`. No row reads them, except the PFD bench's own lock-window
rows and the rows on the 2/3 cell and the buffer at 0.25 V a side: cml23_tran at ss_hot moved
to -40 C and at ff_cold moved to 105 C and 1.71 V, and buffer_tran at ss_hot moved to -40 C.
track_tran shows the tracking integrator's gain, its mid-range preset from both ends, its hold
droop and its output noise. benches/qvco_drift.sp breaks a tank node's capacitance down by
device (doc/drift.rst). Three planted faults run in every whole run, each a patch in tests/faults/ applied to a
copy: the band search stepping the wrong way (logic_bench), the pump's output mirror at half
width (bandwidth_typical, the bandwidth row at tt alone, so that its rerun is one model bench),
and the I-to-Q coupling cross-wired (iq_error).

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one leaf block a file, the levels above, the coil model |
| benches/ | ngspice decks and the Tcl scripts that drive them, the shared measurement code in `benches/lib/`, behavioural aids of the settling run in `benches/behavioural/` |
| rtl/, tb/ | kutiq_ctrl and its modules, mash11, the cosimulation wrapper, the logic's testbench and reset test |
| model/ | the phase-domain model and its tests |
| layout/ | the Magic script of the drawn 2/3 cell and the script of its picture |
| signoff/ | kutiq.toml, cml23.toml, the copies of the locked limits, pending |
| doc/ | design_review.rst, failures.rst, crossings.rst |
| tests/ | unit tests (tcltest), cases/ (written here), fixtures/ (from elsewhere), faults/ (planted patches) |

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
`spice/coil.spice` is the pi model of the coils, which sit outside the drawn block. The
modulator is `rtl/mash11.sv`. Of kutiq_ctrl only mash11 is built so far. The band, trim and
preset codes come from the cosimulation wrapper `tb/mash11_cosim.sv` as manual presets.

## Results

Every figure below comes from the schematic (no block is drawn yet), from one run of
`.ci/run` on a clean clone of this tree (commit 21dd541), whose `signoff run
signoff/kutiq.toml` report is build/signoff/kutiq/report.json. The loop figures come from the
loop bench's two runs, named in each row: the settling run (transistor bias, PFD, pump and
filter around an oscillator and divider fitted to the transistor curve and delay at that
corner, mash11 in cosimulation, N = 24.37, 9 us from the 0.85 V preset) and ten reference
cycles with every analog block on transistors.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| cover_low, lowest frequency | at most 2.34 GHz | 2.220 GHz | 2.181 GHz | 2.266 GHz | qvco bench |
| cover_high, highest frequency | at least 2.46 GHz | 2.634 GHz | 2.619 GHz | 2.649 GHz | qvco bench |
| band_overlap | at least 30% | 87.4% | 57.2% | 104.4% | qvco bench |
| iq_error, 12 mismatch samples | at most 2.0 deg | 0.06 to 2.24 deg, one over | | 0.10 to 3.10 deg, three over | qvco bench (open) |
| duty_error (stretch) | at most 2% | 0.42% | 0.15% | 1.21% | qvco bench |
| pushing (stretch) | at most 1 MHz/V | 41 MHz/V | 114 MHz/V | 17 MHz/V | qvco bench (missed) |
| ref_spur, 16 trim codes | at most -40 dBc | -74.1 dBc worst | -91.5 dBc worst | -78.3 dBc worst | pump bench |
| ref_spur_mismatch, 8 samples | at most -40 dBc | -71.3 dBc worst | | | pump bench |
| divider_speed_schematic | at least 2.8 GHz | 5.63 GHz | 3.88 GHz | 5.94 GHz | divider bench |
| lock_typical, frequency error over the last 2 of 9 us | at most 10 ppm | 3.70 ppm | 4.42 ppm | no figure | loop bench, settling run |
| the same over the 2 us before | | -11.03 ppm | +8.38 ppm | no figure | loop bench, settling run |
| lock_typical_phase, phase wander over the last 2 us | at most 50 ps | 10.2 ps | 10.5 ps | no figure | loop bench, settling run |
| lock_typical_cycles, wrong counts or signs in ten transistor cycles | 0 | 0 | 0 | no figure | loop bench, ten cycles |
| lock_typical_checked, cycles checked | at least 10 | 10 | 10 | no figure | loop bench, ten cycles |
| power, analog blocks in lock | at most 32 mW | 18.5 mW | 16.1 mW | no figure | loop bench, ten cycles |

At ss_hot and ff_cold the lock rows are the specification's lock_corners rows, met at ss_hot
and open because of ff_cold. At ff_cold the settling run stops on the Icarus cosimulation's time-reversal error
52 ns after it starts, and a failed run voids the bench's figures there. The ten-cycle sign
check judges each correction against the pump's own lock point, and only where the fitted
correction stands clear of the pump's edge-to-edge charge scatter: 7 of the 10 cycles at tt
and 5 at ss_hot.

Three figures above do not yet show a steady state in their own run, and stand as open
items. The pump bench takes its tone within 200 ns of its start, not from a settled lock
point. The QVCO bench reads frequency and I/Q phase from 9 to 20 ns, while the regulator and
the coupling still settle. The ten cycles start about 600 ppm off the target frequency, not in
lock.

The local gain of the middle band along the Vctrl window runs from 31 to 66 MHz/V at tt and
from 6.5 to 72 MHz/V at ss_hot (qvco bench, figures kvco_min and kvco_max), because the
accumulation varactor's C(V) is S-shaped. The model that will judge bandwidth and phase margin
must use this local slope, which is an open item.

## Running it

The main job, the closed loop at the typical corner, on a fresh machine with the tools of this
kind of machine (ngspice 45 with d_cosim, Icarus Verilog, Tcl and `signoff`):

    make loop

It runs on one core and took 77 minutes at tt in CI.

The tests, as CI runs them: the unit tests of the measurement code and the modulator, then the
whole sign-off, then the open items:

    make check

`.ci/run` installs the packages, builds everything from source and calls `make check`.

`make loop-full` runs the settle with every analog block on transistors, from the preset to
lock, for 6 us of simulated time. It takes hours at one corner, so it stays outside CI, and it
has not been run yet.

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
| qvco | `benches/qvco.tcl` | bias, LDO, QVCO, coils, both buffers and both divider input stages: 16 bands at both ends of the Vctrl window, the middle band at seven voltages, I/Q error and duty at the CMOS outputs, pushing with vdd moved 50 mV |
| pump | `benches/pump.tcl` | the middle band's gain on transistors, then bias, PFD, pump and filter in lock around a fitted oscillator and divider at all 16 trim codes, for the reference spur |
| loop | `benches/loop.tcl` | the preset band's curve on transistors; ten reference cycles with every analog block on transistors, started in lock, checking each cycle's VCO count against the modulus mash11 asked for and the sign of the pump's correction, with the power of the analog blocks; then the settling run from the 0.85 V preset and 2 ns of phase error, for 9 us, judged over the last 2 us with the 2 us before printed beside it |
| loop_full | `benches/loop_full.tcl` | the same settle on transistors alone (`make loop-full`) |
| divider | `benches/divider.tcl` | the 2/3 cell loaded by a TSPC cell, highest input frequency in divide-by-2 and divide-by-3 |

The block design benches (`benches/*_dc.sp`, `benches/*_tran.sp`) run with `signoff sim
signoff/kutiq.toml NAME --corner tt`. No row reads them.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one leaf block a file, the levels above, the coil model |
| benches/ | ngspice decks and the Tcl scripts that drive them, the shared measurement code in `benches/lib/`, behavioural aids of the settling run in `benches/behavioural/` |
| rtl/, tb/ | mash11 and its cosimulation wrapper |
| signoff/ | kutiq.toml, the copy of the locked limits, pending |
| doc/ | design_review.rst, failures.rst |
| tests/ | unit tests (tcltest), cases/ (written here), fixtures/ (from elsewhere), faults/ (planted patches) |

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

The figures below are from the schematic, run by `signoff sim signoff/kutiq.toml qvco pump
--corner tt` on this tree (the QVCO bench with its twelve mismatch samples). The whole sign-off
at every corner is what CI runs; its report is build/signoff/kutiq/report.json.

| Row | Limit | tt (schematic) | Run |
|---|---|---|---|
| cover_low, lowest frequency | at most 2.34 GHz | 2.220 GHz | qvco bench |
| cover_high, highest frequency | at least 2.46 GHz | 2.634 GHz | qvco bench |
| band_overlap | at least 30% | 87.4% | qvco bench |
| iq_error, 12 mismatch samples | at most 2.0 deg | 0.06 to 2.24 deg, one sample over (open) | qvco bench |
| duty_error (stretch) | at most 2% | 0.42% | qvco bench |
| pushing (stretch) | at most 1 MHz/V | 41 MHz/V (missed) | qvco bench |
| ref_spur, 16 trim codes | at most -40 dBc | -78.7 to -77.6 dBc | pump bench, before the pump's offset sink |

## Running it

The main job, the closed loop at the typical corner, on a fresh machine with the tools of this
kind of machine (ngspice 45 with d_cosim, Icarus Verilog, Tcl and `signoff`):

    make loop

The tests, as CI runs them: the unit tests of the measurement code and the modulator, then the
whole sign-off, then the open items:

    make check

`.ci/run` installs the packages, builds everything from source and calls `make check`.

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
| loop | `benches/loop.tcl` | the preset band's curve on transistors, an open-loop transistor run for the oscillator's frequency and the divider's delay, the settling run, and ten reference cycles with every analog block on transistors |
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

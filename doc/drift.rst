QVCO frequency drift
====================

The first QVCO (4 nH coil, 180 um x 0.35 um low-threshold PMOS switches, 300 um PMOS
coupling devices) loses about 5.6% of its frequency between -40 and 105 C at a fixed band
and Vctrl. This note shows where that comes from, so that the tank can be rebuilt around
capacitance that does not move.

Method
------

The drift bench (``benches/qvco_drift.sp``) runs the QVCO at band 8 with Vctrl at 0.85 V on
an ideal 1.35 V supply, and beside it a lone core of the same netlist whose coupling gates
take its own tank in the phase of its switch gates. The lone core carries every device and
load of a QVCO core but gets no quadrature injection, so it shows the frequency of the core
off the coupling.

After 30 ns the bench reads 20 whole periods. For each device on the I core's tank node
``ip`` it takes the terminal charge that ngspice reports (drain charge of the switches on
``ip``, gate charge of the switches and of the other core's coupling devices that ``ip``
drives) and projects it on the fundamental of the differential swing. Twice the in-phase
charge over the differential amplitude is that device's share of one node's capacitance at
the running swing. The MIM branches (fixed MIM, varactor tap, bank) are counted by the charge
on their MIM, so the varactor and the bank switches behind their MIMs are included. The drain
junctions come from the operating point, because the transient reports no junction charge.

The node capacitance that the coil needs at the running frequency, ``2 / (omega^2 L)``, is
compared with the sum. The rest is the reactive part of the cores' conduction current, which
the charges cannot show.

Results
-------

Schematic, tt, band 8, Vctrl 0.85 V, coil Q 11, run of commit 082a3d3 with
``signoff sim signoff/kutiq.toml qvco_drift --corner tt --at temp=-40,105``. Capacitances are
in fF on one tank node.

.. list-table::
   :header-rows: 1

   * - Contribution
     - -40 C
     - 105 C
     - Change
   * - PMOS coupling gates (other core)
     - 534
     - 649
     - +114
   * - PMOS switch gates
     - 323
     - 400
     - +77
   * - PMOS switch drains
     - 126
     - 176
     - +50
   * - NMOS coupling gates (other core)
     - 101
     - 109
     - +9
   * - NMOS switch gates
     - 39
     - 42
     - +3
   * - NMOS switch drains
     - 16
     - 17
     - +2
   * - Drain junctions (operating point)
     - 61
     - 63
     - +3
   * - MOS in all
     - 1199
     - 1457
     - +258
   * - Bank, band 8
     - 385
     - 384
     - -1
   * - Varactor through its tap
     - 149
     - 119
     - -30
   * - Fixed MIM
     - 76
     - 76
     - 0
   * - Coil oxide, wire and input load
     - 60
     - 60
     - 0
   * - Sum of charges
     - 1869
     - 2096
     - +227
   * - Reactive conduction current
     - 206
     - 232
     - +25
   * - Needed by the coil at the running frequency
     - 2075
     - 2327
     - +253

.. list-table::
   :header-rows: 1

   * - Frequency
     - -40 C
     - 105 C
     - Change
   * - QVCO
     - 2.4707 GHz
     - 2.3328 GHz
     - -5.6%
   * - Lone core
     - 2.4208 GHz
     - 2.3106 GHz
     - -4.6%
   * - Tank alone, ``1 / (2 pi sqrt(L C))`` with the sum of charges
     - 2.6034 GHz
     - 2.4582 GHz
     - -5.6%
   * - Pull of the coupling, QVCO over lone core
     - +2.06%
     - +0.96%
     -

MOS capacitance is 64% of the node at -40 C and 70% at 105 C, and it grows by 21% over the
range. The PMOS devices carry 241 of the 258 fF. They run on a 1.35 V stack with the tank
swinging about 1.4 V differential peak, so their gates pass through depletion and weak
inversion every cycle, and the share of the cycle spent inverted follows their threshold.
The NMOS devices, four times smaller in gate area, hardly move. The varactor works against
the drift (its bias is a fixed share of vdd_vco, and its C(V) step moves with temperature),
and the kit MIM does not move at all.

The coupling pulls the QVCO 2.1% above the lone core when cold and 1.0% when hot, so about
a fifth of the drift is the coupling's weakening as the PMOS devices slow down. The lone core
runs about 7% below the tank's resonance at both ends, because the conduction current lags
the swing through the internal stack nodes. That part moves little with temperature.

What follows for the design is that the drift scales with the MOS share of the tank. With
MOS capacitance that moves 21% over temperature, a drift of 2.5% needs MOS to be at most
about a quarter of the node, and the coupling's own change must shrink with it.

A tank on a 2.45 nH coil
------------------------

A trial kept the cores' devices and moved the coil to 2.45 nH, so the node held about
3.5 pF. It was not kept, because its least swing at ss_hot fell to 1.205 V (see the failure
notes), but it shows how far a mostly MIM tank holds the frequency. The extra capacitance
was kit MIM: a bank of 115 fF units and the taps of the main and tracking varactors. Every
wide device was split into instances of at most 40 um, which gave back the Q that the
model's per-instance body network took (see the failure notes).

The tracking varactor turned out to be the useful part. Its drain and source sat on vss and
its gate on a fixed share of vdd_vco, and its capacitance fell as the temperature rose,
while that of the cores rose. The two nearly cancelled.

Schematic, tt, band 8, Vctrl and vtrack at 0.85 V, coil Q 11, ideal 1.35 V supply, run of
commit 014b92e (the trial's netlist) with the same command. Capacitances are in fF on one tank node.

.. list-table::
   :header-rows: 1

   * - Contribution
     - -40 C
     - 105 C
     - Change
   * - PMOS coupling gates (other core)
     - 555
     - 681
     - +126
   * - PMOS switch gates
     - 281
     - 382
     - +101
   * - PMOS switch drains
     - 95
     - 158
     - +63
   * - NMOS devices and drain junctions
     - 208
     - 228
     - +20
   * - MOS in all
     - 1139
     - 1449
     - +310
   * - Bank, band 8
     - 919
     - 919
     - 0
   * - Tracking varactor through its tap
     - 1015
     - 769
     - -246
   * - Main varactor through its taps
     - 272
     - 221
     - -51
   * - Coil oxide, wire and input load
     - 60
     - 60
     - 0
   * - Sum of charges
     - 3405
     - 3418
     - +13
   * - Reactive conduction current
     - 123
     - 181
     - +58
   * - Needed by the coil at the running frequency
     - 3528
     - 3599
     - +71

.. list-table::
   :header-rows: 1

   * - Frequency
     - -40 C
     - 105 C
     - Change
   * - QVCO
     - 2.4211 GHz
     - 2.3971 GHz
     - -0.99%
   * - Lone core
     - 2.3585 GHz
     - 2.3893 GHz
     - +1.31%
   * - Tank alone, ``1 / (2 pi sqrt(L C))`` with the sum of charges
     - 2.4644 GHz
     - 2.4596 GHz
     - -0.19%
   * - Pull of the coupling, QVCO over lone core
     - +2.65%
     - +0.33%
     -

MOS was 33% of the node when cold and 42% when hot. The charges alone move the tank by
only 0.2%, and what is left of the drift is the coupling's pull, which weakens as the PMOS
devices slow down when hot. The cancellation depends on the tracking varactor's bias, so it
holds only near vtrack's mid-range. Over the grid of process, supply, temperature and
passive corners the same tank moved band 8 by 0.4 to 1.2% wherever it started at both ends.

The tank on the replica-set supply
----------------------------------

The QVCO now uses the 2.45 nH tank on a vdd_vco that the bias block's replica sets, with the
varactor biases taken from the bandgap string. The QVCO grid runs band 8 at 0.85 V with
vtrack at mid-range at both temperature ends of every process and passive corner, with the
bias block and regulator in the deck. At 1.71 V band 8 moves as follows (schematic, QVCO
grid ``make qvco-grid`` on commit e16b84d, 12 ns from the operating point).

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 105 C
     - Change
   * - tt, passives low
     - 2.4558 GHz
     - 2.4420 GHz
     - -0.56%
   * - tt, passives high
     - 2.3665 GHz
     - 2.3617 GHz
     - -0.20%
   * - ss, passives low
     - 2.5077 GHz
     - 2.4792 GHz
     - -1.14%
   * - ss, passives high
     - 2.4241 GHz
     - 2.3936 GHz
     - -1.26%
   * - ff, passives low
     - 2.4204 GHz
     - 2.4167 GHz
     - -0.15%
   * - ff, passives high
     - 2.3328 GHz
     - 2.3415 GHz
     - +0.37%
   * - sf, passives low
     - 2.4830 GHz
     - 2.4782 GHz
     - -0.19%
   * - sf, passives high
     - 2.3893 GHz
     - 2.3914 GHz
     - +0.09%
   * - fs, passives low
     - 2.4350 GHz
     - 2.4147 GHz
     - -0.83%
   * - fs, passives high
     - 2.3553 GHz
     - 2.3388 GHz
     - -0.70%

Every change is within the 2.5% budget. The slow corners move most. There the replica runs
into its ceiling at -40 C, so the cores run below their design current when cold.

What the method leaves out
--------------------------

The drain junctions are linear at their operating-point value, so their share is an
estimate. The reactive conduction current is found as a remainder, not measured by device.
The coil's series loss and substrate branch are counted as an ideal inductor and a fixed
40 fF. The run has an ideal supply, so the current that a replica-set vdd_vco would hold is
not held here, and only tt and band 8 were run.

Design failures
===============

Each failure met while building the first loop, with its cause and fix. All were seen in
schematic simulation.

Modulator and cosimulation
--------------------------

``ngspice passes a missing Icarus image``
   With the .vvp file missing, ngspice prints "Unable to open input file" and a count
   mismatch, then exits 0 with P stuck at 0. The benches now treat both messages as a failed
   run, and the modulator test checks for them.

``A wire label broke a capacitor line``
   A bare word after a capacitor's value was read as a parameter. Wire labels are written as
   comments.

``The RTL dump bench gave unknown values``
   Reset started low at time 0, so there was no falling edge to trigger it. The bench now
   starts reset high and drops it.

Pump and loop filter
--------------------

``No model bin for short low-threshold PMOS``
   pfet_01v8_lvt at L = 0.15 um has no model bin, and ngspice stopped with "could not find a
   valid modelname". Every low-threshold PMOS uses L of 0.35 um or more.

``PMOS threshold left no headroom``
   pfet_01v8 needs about 1.1 to 1.2 V of Vsg at 1 uA/um. The OTA loads, the up switches and
   the PMOS preset switches moved to low-threshold devices.

``Dummy node railed on long pulses``
   The unity-gain buffer gives 40 to 80 uA, but a long one-sided pulse steers up to 155 uA
   into the dummy node. The node went to a rail and kicked the mirror gate lines, so Icp
   measured with 30 ns pulses was up to 18% off. Each bias line got 4 pF and the dummy node
   2 pF of MIM. The node still rails on one-sided pulses longer than a few ns (open).

``Net charge on every lock edge``
   In lock each edge leaves about -100 ps of equivalent net charge (-84 to -123 ps over the
   corners). The likely cause is the down dummy switch opening before the main switch
   closes, because the bench drives dnb one inverter ahead of dn. Open, to be judged with the
   PFD's own dn and dnb timing on the reference spur.

``Preset slower than planned``
   A 1 kOhm buffer into about 104 pF gives a 0.1 us time constant before the switches, so the
   preset settles to 1% in 0.48 to 0.66 us, not in the 0.3 us that calibration allows before
   a count. Open: a lower buffer output resistance or a longer wait in the logic.

``Up trim segments switched through a PMOS that could not pass vbp``
   The gate lines of the up sources' trim segments reached vbp through PMOS switches, but
   vbp sits near 0.61 V at tt, where a PMOS with its gate at 0 V and its body at vdd is off.
   The trim bits are low at the operating point, so a selected segment's gate line started at
   vdd and drained toward vbp only by subthreshold current, over several microseconds. The
   up current, and with it the pump's lock point, crept through the whole settling run: the
   mean lag fell from 677 ps at 3.5 us to 595 ps at 11.5 us while the filter's current still
   asked for the opposite, so the lag of zero net charge (from the mean lag and the current
   through R1) fell from about 930 ps to 600 ps. That read as +13 ppm at 6 us and hid the
   filter's own tail. In the ten transistor cycles the fitted lock point moved from 496 to
   213 ps with the fix, the gain on vcp from 15.7 to 27.9 mV/ns at tt, and the signs judged
   from 3 to 7 of 10. A pump driven at a fixed phase for 8 us, from an operating point with
   the bits already set, held its net current within 0.15 uA, which pointed at the bits'
   start-up. NMOS pass devices, with about 1.2 V of gate drive, now connect the
   lines.

``Dead zone below about 350 ps of lag`` (open)
   With the trim bits settled, the net charge per cycle against div lag (tt, code 8, fixed
   phase, 200 ns windows) is flat from 200 to 300 ps, steep from 300 to 400 ps and straight
   above, with its zero near 540 ps. The modulator's +-0.4 ns swing reaches into the flat
   part, so the pump still folds the modulator's noise. A longer reset pulse or a larger
   offset share would move the swing clear of it.

``Trim code changed inside one pump bench run``
   To save time the pump bench was tried as one transient through all 16 codes, six cycles a
   code, with the trim bits switched through kit buffers in a quiet part of a cycle. From
   the first change on, the pump did not settle within its six cycles. At code 2 the gain read
   68% of Icp against 88% from an operating point, and by code 5 the lock point had walked from
   430 to 601 ps and Vctrl had fallen 12 mV (tt, schematic). The likely cause is that the
   pump's segment lines take far longer than a few cycles to follow a new code. The bench now
   starts every code from its own operating point, and it only alters the trim and div sources
   between runs of one load instead of loading the circuit again. How long the pump takes to
   settle after a trim change was not measured.

Regulator
---------

``Bias mirror in triode``
   Mirrors of L = 2 um put the ib port at 0.98 V, and the PMOS bias devices went into triode
   because pfet_01v8's threshold is near 1.0 V there. Mirrors of L = 1 um and wider PMOS fixed
   it.

``Bottom mirror out of saturation``
   The NMOS cascode mirror had 0.20 V across it against 0.26 V of Vdsat. Wider mirror devices
   and a longer cascode diode fixed it.

``Ringing at 10 mA``
   With 9 kOhm in series with the Miller capacitor, the pass device looked inductive at the
   output and rang with the 100 pF near 40 to 80 MHz (3 deg of phase margin). The resistor
   went down to about 2 kOhm and the capacitor up to 20 pF, for 69 deg at no load and 122 deg
   at 10 mA.

``Cascode compensation`` and ``a conducting PSR boost diode``
   Both were tried for better mid-band PSR. Cascode compensation lost all phase margin, and a
   diode sized to conduct cost 12 mV of load regulation without helping PSR from 100 kHz to
   1 MHz, where the Miller capacitor holds the pass gate. The boost diode now carries under
   0.2 uA.

``Reference noise through the follower``
   The regulator's output carried 426 nV/rtHz at 100 kHz and 276 nV/rtHz at 1 MHz (model
   bench, tt), nearly all of it the bias block's vref: the bandgap's mirror and amplifier, the
   PTAT resistor and the string's mirror. Through 416 MHz/V of supply gain that made 17.7 ps
   of the 17.8 ps of jitter. The pair now reads vref through a 4 MOhm, 10 pF filter, and the
   error amplifier runs at 160 uA with a 120/1.5 um pair, so its own noise stays below the
   filtered reference's. The regulator's share is now 0.63, 0.88 and 0.45 ps at tt, ss_hot
   and ff_cold (model bench at each corner).

``Filter charged from the reference string``
   Switched across from vref, the filter loaded vref's 143 kOhm source and left vdd_vco tens
   of mV low for microseconds. The filter is now charged from vdd_vco while a timer runs, and
   the pair follows vref directly until the timer ends.

``Turn-on charge of the filter switch``
   A 16 um filter switch moved the filter by about 1 mV at the hand-over. At 8 um the drift
   after the hand-over is under 0.1 mV (ldo_dc, all three corners).

``Loop gain through the Miller resistor``
   With the pair at 80 uA a side, the 2 kOhm Miller resistor let the loop regain unity gain
   near 100 MHz (-14 deg at 7 mA, PSR peak +13 dB). About 0.75 kOhm with 40 pF gives 45 deg
   with only the 100 uA bleed and 129 to 138 deg from 2 to 12 mA at tt, from a deck that
   breaks the loop at the pair's gate.

``Slow recovery from the QVCO's start at ss and -40 C`` (open)
   At ss, 1.71 V, -40 C with passives high, vdd_vco dips when the tanks start and climbs
   back by about 20 mV every 50 ns. It is still 12 mV under its operating point after 200 ns
   and rises 1.20 mV over the last 50 ns of a 400 ns run (1.3391 V), where tt moves 0.16 mV
   (drift bench's state runs, commit d8bc595). With a 200 ns state run the drift bench read
   band 8 at 0.85 V 2540 ppm high at that corner (commit cb39236), so it keeps the 400 ns
   run.

Bias
----

``Node-name collision``
   The buffer's ``nb`` node was also the node between the PTAT resistor and the eight pnp
   devices, which gave a false operating point. The nodes were renamed.

``Start-up deadlock``
   The cascode gate bias came from a branch that was itself cascoded, so the kick raised only
   the string and vref while the core stayed off. The NMOS bias branch now has no cascode.

``No headroom with plain PMOS``
   pfet_01v8 needs about 1.17 V of Vsg at 10 uA (W/L = 10), too much at 1.71 V. Every
   mirror and both buffer input pairs use the low-threshold devices.

``Buffer input pair in triode at the low preset``
   Diode loads of nfet_01v8 sat at 0.82 V, for 1.4 kOhm of output resistance and +1.5% of
   offset. Wide low-threshold NMOS loads fixed it.

``Buffer offset at the ends of the preset range``
   Channel-length modulation in the output mirrors gave +1.6% at 0.45 V. Mirrors of
   L = 3 um bring it to +0.6%.

``vref moving with the supply``
   The string's PMOS has no cascode, so vref moved 1.8% from 1.71 to 1.89 V. Longer unit
   mirrors (4 um) and a matched core cascode bias bring it to about 1.3%.

``Slow start-up``
   The kick's overshoot and a slow amplifier took about 0.9 us. A 10 uA amplifier tail and
   50 fF of compensation give about 0.5 us.

``The replica's feed lost a third of its current``
   The feed of the QVCO supply's replica runs in weak inversion with about 0.1 V across it,
   so that vref can come within 0.2 V of vdd. Mirrored from a plain diode at 0.47 V, each
   l = 0.5 um copy gave 12.4 uA against 17.5 uA, from drain-induced barrier lowering, and
   vref sat 85 mV low at tt. The diode side is now cascoded like the feed with its gate on
   the cascode's drain, so both mirror devices see the same drop, and the feed gives 9 times
   the diode's current at every corner (design deck of the bias block and regulator,
   operating point at seven corners, working tree of commit e16b84d).

``The supply ceiling leaked at tt``
   The ceiling compares half of vref with tap 15 and steers a pair's tail into a sink on
   vref. With a 10 uA bleed against a 60 uA tail the sink took about 20 uA at tt, 40 mV
   below the knee, and held vref 80 mV low. A 20 uA bleed with a 1:8 sink leaves 15 uA at tt
   and holds vref at 1.49 to 1.53 V where the replica asks more (ss and sf at -40 C, both
   passive corners).

``Class-A preset buffer is slow`` (open)
   About 130 uA of output drive moves 100 pF by 0.8 V in 0.74 to 0.99 us, against 0.3 us
   allowed before each Kvco count. Its output resistance at the low preset is 1.1 kOhm at
   ss_hot, over the 1 kOhm asked. A class-AB output stage is needed.

Output buffer and first divider cell
------------------------------------

``Buffer drew 438 uA when disabled``
   Both first-stage outputs were parked low, so the cross-coupled pair fought the second
   stage. A header and a footer now park the two sides in opposite states (0.15 uA).

``No output at ss_hot from a 0.25 V tank``
   A 1/2 um first stage had too little gain at 2.46 GHz. The stages grew to 2/4 um and 3/6 um,
   raising the tank load to 7.1 fF.

``Duty-cycle error from uneven edges``
   The output stage rose more slowly than it fell, for -1.1% (tt) to -2.5% (ff_cold). A
   17 um output PMOS gives at most 1.5% at nominal amplitude. A wider one pushed the
   weak-input case to 3.1% at ss_hot. At ss_hot with a 0.25 V tank the error is still 2.38%
   (open, on a stretch row).

``Input-stage gate bias high``
   The narrow replica device sits at 1.58 V instead of about 1.1 V, because of its high
   threshold. The tail keeps 0.56 V of headroom at tt, so it was kept, but the replica does
   not match the pair's current density.

``Divide-by-2 speed at ss_hot set by the output swing``
   At 4 GHz input fo only falls to 0.34 V at ss_hot, which sets the divide-by-2 limit
   (3.875 GHz). Divide-by-3 works to 4.8 GHz.

``Parameters inside .control``
   ``{param}`` is not expanded inside a .control block, so the benches measure the input
   period and vdd from the waveforms.

``2/3 cell converter stopped at slow and cold``
   The single-ended self-biased inverter behind a coupling cap had too little gain at ss,
   1.71 V, -40 C, so fo stayed between 1.55 and 1.74 V while the latches swung 0.48 V. It was
   replaced by a differential pair on q1p and q1n with a PMOS mirror load, followed by the two
   inverters. A 2/0.15 um mirror held its drains about 0.9 V below vdd at slow and cold, which
   left the pair, whose sources sit near 0.7 V, in triode (output 0.40 to 0.69 V with passives
   low). A 4/0.35 um low-threshold mirror switched, but its gate load cut the divide-by-2 limit
   at ss_hot to 3.06 GHz. A 4/0.15 um mirror at lower current density and a tail of six times
   the bias current switch everywhere and reach 4.31 GHz at ss_hot.

``Latch tails in triode at slow and cold``
   The input stage's shared 1 kOhm load put the clock pairs' common mode at 0.96 V at ss,
   1.71 V, -40 C, and the latch tails sat at 0.10 V. The shared resistor is now half as large
   (res_high_po_1p41), which leaves the tails 0.26 to 0.30 V there and keeps 0.33 V or more on
   the clock pairs at fast, 1.89 V.

``2/3 cell bench fed an ideal current``
   An ideal 20 uA kept the cell's current fixed while its res_high_po loads moved, so with low
   passives the swing fell by the resistor's spread. On the chip the bias block gives a bandgap
   voltage over res_high_po (17 uA with high passives, 24 uA with low), and the cell, divider
   and buffer benches now take their current from it. The swing then holds, but ss, 105 C with
   low passives still failed, which was real (next entry).

``Latches with no regeneration at low resistance and hot``
   With 23 uA and low passives at ss, 105 C every latch sat balanced with 60 to 90 mV of swing
   and the cell did not divide, because the hold pair's gain over the lower load fell below
   one. The hold pairs grew from 3 to 5 um, and the latches swing 0.36 V or more over the
   whole range.

``Buffer with no gain to spare at slow and cold``
   With the bias block's current the buffer switched on 0.25 V a side at ss, 1.71 V, -40 C,
   but not on 0.20 V (the weak outputs swung 2 to 8% of the supply), because the two
   thresholds of a standard inverter there add up to nearly the supply. A first stage 1.5
   times wider switched on 0.18 V but added 10 to 12 fF to each tank node, and a
   cross-coupled pair half as wide switched on 0.20 V but moved the duty at sf and cold to
   3.1%. Low-threshold NMOS in the first two stages switch on 0.15 V a side there and add
   2 to 4 fF.

``Duty error that follows temperature``
   The buffer's high time shrinks at cold and grows at hot, from 46.7% (sf, 1.71 V, -40 C) to
   50.6% (fs, 1.89 V, 105 C) at 0.5 V a side, so no single ratio gives under 2% everywhere.
   A 21 um output PMOS (from 17 um) centres the two ends, which now read 47.9% and 51.9%.

QVCO and coil
-------------

``First cut ran at 3.8 GHz on 1.9 mA``
   Too little tank capacitance and too narrow devices. The coil went from 3 to 4 nH, the
   devices were widened, and the bank, varactor and fixed MIM were sized to the band plan.

``I/Q error of 2.1 deg with no mismatch``
   The varactor gate-bias resistors (40 kOhm) and a 1 pF bias decoupling capacitor settled
   in 25 to 37 ns, so the two cores drifted apart after the kick. 5 kOhm and 0.2 pF bring the
   error under 0.1 deg at tt.

``No start-up at ss, 1.71 V, -40 C``
   Only 0.35 mA flowed at balance, so the four-device stack on 1.35 V had too little gm.
   The core devices were made 1.5 times wider and the fixed MIM cut from 0.61 pF to 72 fF.
   It now starts in 2.8 ns on 4.2 mA.

``The coil's default Q overrode the corner``
   A ``.param coil_q`` default in the coil model replaced the corner's value, because
   ngspice keeps the last ``.param``. Q is now a subcircuit parameter, and every instance
   passes ``q={coil_q}``. The first loop bench runs still left it out (Q 11 at every
   corner) until the instances were corrected.

``Bench readings taken while the regulator and the varactor bias settled``
   A tank started from rest draws its running current at once, so vdd_vco fell 38 mV and the
   varactor bias 57 mV, and the regulator and the bias divider brought them back with a time
   constant near 80 ns. From the operating point band 8 at 0.85 V still moved 0.16% between
   100 and 400 ns (QVCO bench's state run at tt, commit b754b04). The QVCO bench read its points 12 to 15 ns into runs started from
   a 30 ns run's state, and the model bench 7 to 14 ns after the operating point. At tt the
   model bench's middle point read 2.41022 GHz against 2.39667 GHz from a settled start, and
   the QVCO bench's lowest band end 2.2097 against 2.2088 GHz, while its two short windows
   agreed to 156 ppm (commit a9d3f42, the model's tuning runs alone, against 0dbf099 for the
   model bench and b754b04 for the QVCO bench). Both benches now make one 400 ns state run of band 8 at 0.85 V and start
   every other point from its node state, which ngspice's wrnodev writes, with the coils'
   currents. The control node moves with its source, and a bank bit that changes gets its
   plates at their new level. A first 6 ns run then shows how far the swing has pulled the
   control node, the varactor bias and the varactor gates, and the reading run starts with
   those offsets removed. At ss_hot the band ends of bands 0 to 7 still drifted -38 to -64
   ppm a window, because the plates of bank bit 3, grounded at the restart, rose to 0.1 V in
   the first run and came back through 40 kOhm in about 25 ns. The plates now join the
   recentred nodes, aimed at their bit's level, and those band ends move -27 to +13 ppm.
   Mismatch samples still read their 30 ns run from the operating point.

``A mismatch sample stopped at its start``
   With a second draw of samples (seed 7, 12 samples at tt), sample 8 stopped on "timestep
   too small" at 1.38 ns, at the body node of the regulator's input device xin2, while the
   tank started from the operating point's kick and pulled the regulator. Copies of that run
   stopped at the same point with 40 Newton iterations a time point (after 22 minutes of
   retries) and at 1.32 ns at the bias block's enable with trtol 2. With trap damped to
   xmu 0.45 it ran through in about 25 s. On samples 1 and 2 the same damping moved the I/Q
   error from 0.077 to 0.026 deg and from 0.188 to 0.154 deg, so the bench runs a sample again
   at xmu 0.45 only where the plain run stops on a time step, and says so in its notes. The
   twelve samples of seed 7 then read 0.010 to 0.791 deg, sample 8 0.227 deg after 704 s
   (QVCO bench on commit a2e05ff, schematic, each sample run by hand with signoff's header).

``Trapezoidal steps read the tank about 0.1% slow`` (open)
   At 8 ps steps (52 a cycle) the QVCO bench reads band 8 at 0.85 V at tt as 2.39663 GHz,
   where its 4 ps run from the same state reads 2.39922 GHz. That is trap's frequency
   warping, about ``(omega h)^2 / 12``. The curve points and band ends still run at 8 ps, so
   they read about 0.1% low.

``Codes calibrated at one temperature end do not hold at the other`` (open)
   The drift bench runs kutiq_ctrl's calibration on the QVCO's curves at one end of -40 to
   105 C and holds band and preset code at the other end. Band 8 at 0.85 V runs at 2.4685
   GHz at -40 C and 2.3260 GHz at 105 C at tt (-398 ppm/C), 2.5315 and 2.3680 GHz at
   ss_hot's process, supply and passives (-446 ppm/C), and 2.4305 and 2.3031 GHz at
   ff_cold's (-362 ppm/C). There is no tracking varactor yet, so the held QVCO misses its
   target by 145 to 168 MHz at tt, and temperature_hold reads -168.09 MHz at tt and -161.82
   MHz at ff_cold, each calibrated at 105 C and held at -40 C at N = 24.6 (schematic, drift
   bench, commit d8bc595). The tracking varactor of the plan has to carry all of it.

``Band 0 does not settle at ss and -40 C`` (open)
   Restarted from the 400 ns state of band 8, band 0 at 0.40 V at ss, 1.71 V, -40 C with
   passives high moves +191 ppm between the halves of its reading window (drift bench,
   commit d8bc595), and +112 ppm with the bank plates left where the first run put them,
   while its swing holds at 2.20 V (a run of the bench's procs alone, commit b8f7924). Bands
   8 and 15 move at most 27 ppm there. The cause is not known. The same corner is where bands 0 and 1 do not start from
   rest.

``Core current below plan``
   The core drew 5.1 mA at tt, not 7 mA. The swing was already about 1.39 V differential
   peak on 1.35 V, and more current would have pushed the devices into triode. On the
   2.45 nH tank and the replica-set supply the cores draw 6.6 mA at tt.

``Low Kvco at the top of the window at ss_hot`` (open)
   The accumulation varactor's S-shaped C(V) leaves 10 MHz/V near 1.22 V at ss_hot.

``The tank drifted 5.6% over temperature``
   On the 4 nH coil 64 to 70% of the tank was MOS capacitance of the cores, mostly the PMOS
   coupling gates, switch gates and switch drains, which grew 21% from -40 to 105 C because
   their share of the cycle spent inverted follows the threshold (drift bench, commit
   082a3d3). A trial on a 2.45 nH coil, where kit MIM (bank, varactor taps) carried 60 to
   70% of the tank and the tracking varactor's capacitance fell as the cores' rose, moved
   band 8 at 0.85 V by 0.4 to 1.2% from -40 to 105 C at every process corner and passive
   corner where it started at both ends (QVCO grid, commit 20b4b4d). It missed the swing at
   ss_hot on the fixed supply (below). On the replica-set supply the same tank moves band 8
   by -1.3 to +0.4% from -40 to 105 C at every process and passive corner at 1.71 V (QVCO
   grid, commit e16b84d).

``Wide single instances cost the tank half its Q``
   The kit's model gives each transistor instance one 50 Ohm body network, so a 300 um
   device or a 576 um varactor put all of its junction and channel charge behind 50 Ohm.
   With the tracking varactor in accumulation the swing fell from 2.1 to 0.13 V. In the
   2.45 nH trial every wide device was split into instances of at most 40 um, which is also
   how it is drawn, and the QVCO on the replica-set supply keeps that split.

``The varactors inverted at the top of the window``
   With drain and source on their well, the pfet varactors inverted wherever the gate swung
   below the well by a threshold, so C(V) turned up again and band 8 fell by 1 MHz/V between
   1.15 and 1.30 V at fs, 1.71 V, 105 C. In the 2.45 nH trial drain and source sat on vss,
   where the channel cannot form, and the least gain there was 42.7 MHz/V on band 8 (QVCO
   grid). Both varactors have them on vss, and the least gain of band 8 over the grid is
   32.4 MHz/V on the replica-set supply (QVCO grid, commit e16b84d).

``The tracking bias crept for over 100 ns``
   The first varactor bias divider (43 kOhm) fed 27 pF of tracking taps through their gate
   resistors, and the swing's rectified charge pulled vbt and vbias down for over 100 ns, so
   band 8 ran 1% fast at first. A 3.2 kOhm divider of res_high_po_1p41 settled it.

``A large tracking varactor slowed the I/Q phase`` (open)
   With 576 um of varactor behind a 6.7 pF tap the I/Q phase read 81.7, 84.8 and 86.6 deg at
   14, 22 and 30 ns after the kick, against 90.2 deg with no tracking varactor, because its
   capacitance moves with each core's swing. 480 um behind 4 pF with 0.56 kOhm gate resistors
   reads 84.3, 87.5 and 89.0 deg (design deck, tt). The reach that remains is 2.8 to 4.4%
   down and 3.2 to 6.8% up from mid-range (QVCO grid), short of 3.7% down at -40 C and up at
   105 C, because the varactor's C(V) step moves with temperature.

``A larger degeneration MIM weakened the coupling``
   Doubling the source degeneration to 1.2 pF for start-up gain left the I/Q phase near
   80 deg after 40 ns, because the MIM shorts the coupling's differential drive at the
   sources. It stayed at 0.58 pF.

``No start-up at ss and sf, -40 C, on 1.35 V``
   The 2.45 nH tank has 0.6 times the resistance of the 4 nH one, and on a fixed 1.35 V the
   four-device stack draws 0.5 to 0.8 mA at balance at ss and sf, -40 C, where the devices
   are near their thresholds. Band 0 does not start there, with NMOS devices up to 1.7 times
   wider either. In the design deck sf, 1.71 V, -40 C starts at 1.45 V and ss, 1.71 V,
   -40 C at about 1.5 V, so this waited for the replica-set vdd_vco. The 4 nH design did
   not start at ss, -40 C in the QVCO bench either. On the replica-set supply every band end
   starts at every combination of the QVCO grid (commit e16b84d).

``The 2.45 nH tank missed the swing at ss_hot``
   The QVCO bench read the trial's least swing at ss_hot as 1.205 V against 1.5 V, on about
   4.4 mA into a tank of 0.6 times the 4 nH one's resistance, while tt read 1.944 V and the
   range, overlap, duty and I/Q rows held (0.154 to 1.435 deg over 12 mismatch samples at
   tt). Cores 1.15 times wider and bank switches twice as wide gave 26% more swing at band 0
   in the design deck, but pulled the bands 3 to 4% down. The replica-set vdd_vco holds the
   current instead, and the least swing at 105 C with passives high is 1.55 V at fs and
   1.71 V at ss, 1.71 V (QVCO grid, commit e16b84d).

``The tracking varactor moved the band plan``
   The tracking varactor took the place of the 72 fF of fixed MIM that trimmed band 8, and
   through its 72 fF tap it puts only about 18 fF on a tank node. Every band rose by 1.2%
   (band 8 at 0.85 V read 2.426 GHz at tt against 2.397 GHz), so the frequency words fell on
   other bands and lock voltages. At ss_hot N = 24.40 then locked at 0.978 V on band 9,
   where the chord's slope is lower than the local gain (64.7 MHz/V), and the trim gave
   1.385 MHz of bandwidth against the row's 1.3 MHz (model bench in the CI run of commit
   9b2747f). 54 fF of fixed MIM beside the tracking varactor puts band 8 back at 2.4011 GHz
   against 2.4007 GHz for the QVCO before the change (qvco_osc at tt, both netlists). The
   trim from a chord across a bending curve is the open item case_kvco_curvature.

``The I/Q fault patch no longer applied``
   The core instance lines gained the vtrack port, so the planted I/Q fault's hunk no longer
   matched, and a fault that cannot be planted fails the faults check. The patch was made
   again from the current lines.

``Band 0 lost its swing at hot corners on the first replica current``
   With 70 uA in the replica (vdd_vco 1.38 V at tt), band 0 at 0.40 V swung 1.31 V
   differential at ss_hot, and with 90 uA still 1.28 V at fs_hot. There the bandgap current
   over res_high_po is about 12% low, and band 0's bank switches and varactors load the tank
   most. At 110 uA the cores draw 6.6 mA at tt (vdd_vco 1.44 V), and band 0 reads 1.75 V at
   ss_hot and 1.60 V at fs_hot (design deck of bias, regulator and QVCO, 30 ns from the
   operating point, working tree of commit e16b84d).

``Small swing at ss and -40 C`` (open)
   At ss, -40 C the replica asks more than the 1.5 V ceiling, so vdd_vco stops at 1.52 V and
   the cores run at about half their tt current density. Band 0 then settles at 0.70 V of
   differential swing with passives high and 1.34 V with passives low (QVCO grid, commit
   e16b84d). Every band starts, and the corners that the swing row judges read 1.55 V or
   more, but the buffers there see about 0.35 V a side.

``The tracking reach moves with temperature`` (open)
   On the replica-set supply the tracking varactor still reaches 2.8 to 4.4% down at -40 C
   and 3.1 to 4.5% up at 105 C from vtrack's mid-range (QVCO grid, commit e16b84d), against
   3.7% each way, because its C(V) step moves with temperature while its gate bias holds.
   Its well also sits on vtrack, which puts the well's junction leakage on the integrator
   at 105 C.

``Band overlap under 30% at -40 C with passives high`` (open)
   At -40 C with passives high the least overlap is 19 to 29% at tt, ss, ff and sf (QVCO
   grid, commit e16b84d), nearly always between bands 14 and 15, whose step is the largest.
   The design deck benches/varactor_cv.sp (``make varactor-cv``) reads one side of each
   varactor segment through its tap at 2.4 GHz against the well voltage. A segment's C(V)
   step sits about 0.22 V below its gate bias at tt and 27 C and moves by -1.7 mV/C (segment
   b's at 1.225, 1.125 and 0.975 V at -40, 27 and 105 C), 50 mV higher at sf and lower at fs.
   At -40 C segment b's step nears the window's top, so the two segments reach 172 fF over
   0.40 to 1.30 V at tt with passives high, against 189 fF at 27 C (158 against 183 fF at
   sf). From the low to the high passive corner the bank's MIM grows 28% but a segment's
   reach only 12%, because the gate capacitance behind the tap does not follow.

   At sf, 1.71 V, -40 C (QVCO grid's deck, commit 9bda24b, schematic) bands 14 and 15 step
   42 MHz and reach 61 MHz with passives low (45.7% overlap), and step 54 MHz and reach
   65 MHz with passives high (21.5%). With both biases 0.10 V lower, which puts the steps
   back at their 27 C place, the overlap reads 55.5 and 28.5%. So the bank's MIM ratio costs
   24 to 27 points and the steps' move with temperature 7 to 10 points, and holding the
   steps in place would not reach 30% on its own.

   Taking segment b's bias from tap 24 (1.20 V) in place of the string's top moves its step
   into the window. At 1.71 V with passives high it gave the figures below (before, after).

   .. csv-table::
      :header: "Corner", "Least overlap (%)", "Band 8 gain (MHz/V)"

      "tt, -40 C", "28.7, 39.2", "39.7 to 62.9, 43.9 to 69.2"
      "tt, 105 C", "36.8, 41.1", "49.6 to 65.1, 42.0 to 67.5"
      "ss, -40 C", "31.5, 41.3", "43.0 to 66.2, 46.3 to 78.7"
      "ss, 105 C", "37.3, 42.4", "52.2 to 68.6, 44.8 to 71.1"
      "ff, -40 C", "25.5, 37.1", "37.7 to 59.6, 43.7 to 65.5"
      "ff, 105 C", "38.3, 41.3", "47.5 to 64.3, 38.6 to 68.9"
      "sf, -40 C", "21.5, 33.0", "34.8 to 68.7, 37.4 to 70.1"
      "sf, 105 C", "34.2, 41.4", "52.7 to 68.4, 49.9 to 72.7"
      "fs, -40 C", "37.4, 46.9", "47.1 to 63.2, 53.9 to 70.2"
      "fs, 105 C", "35.6, 35.2", "40.5 to 62.1, 32.8 to 72.5"

   The cold points gained 10 to 13 points, but fs at 105 C lost 0.4 points and band 8's gain
   spread from 34.8 to 68.7 MHz/V to 32.8 to 78.7 MHz/V, because both steps now share the
   middle of the window. Band ends moved under 8 MHz and the least swing not at all.
   Segment a at 0.85 V gave 33.0% at sf, -40 C but 31.0% at fs, 105 C, and segment b at
   1.15 V gave 36.4 and 34.2% with band 8's gain down to 29.8 MHz/V at fs, 105 C. The taps
   were left as they were.

   A bias that follows the steps does better. We stood in for one by taking other taps at
   each temperature end, 0.80 and 1.10 V at -40 C and 1.00 and 1.30 V at 105 C (0.90 and
   1.20 V at 27 C rising 1.4 mV/C). At the same ten points the least overlap then reads 39.0
   to 47.3% (39.0% at sf, -40 C) and band 8's gain 40.0 to 79.1 MHz/V, still high in the
   middle of the window at ss, -40 C because the steps sit 0.30 V apart. Such a bias needs a
   generator with a positive temperature coefficient in the bias block, which is not built,
   and the MIM part still wants a varactor reach that follows the MIM corner or a smaller
   bank step, so that the steps can keep their 0.45 V stagger.

Divider and counter
-------------------

``2/3 cell swallowed twice per period at 2.5 GHz, ss_hot``
   modin was sampled one clock after the next cell had changed it, which needed two cell
   delays within one input period. p and modin are now sampled on the edge where fo rises,
   and the swallow extends the high phase.

``Last cell toggled while its clock was high``
   The clock PMOS of the first stage sat on the supply side, and the pull-up's inner node
   shared charge into the stage during a long high phase. The clock PMOS now sits next to the
   output node.

``Counter fails at 2.0 GHz at ss_hot`` (open)
   The synchroniser flip-flop's clock-to-output plus the clock gate's setup exceed 500 ps.
   It counts correctly at 1.3 GHz at every corner; the margin between was not measured.

Phase-frequency detector
------------------------

``Timestep too small``
   A 4.95 ns high time on the reference pulse stopped ngspice at 130 ns. Every bench uses
   4.9 ns.

``Lock-window flag set at +-1 ns at ff_cold``
   An RC ramp into a mid-supply inverter spread 1.16 to 1.72 ns, below 1 ns plus the reset
   width at ff_cold. A ratioed low-trip detector, a longer resistor and a wider ramp switch
   fixed it, and a slow NOR2 edge that kept the ramp charging was replaced by an AND2 of the
   inverted flip-flop outputs.

``Skew on the up outputs``
   The AND2's load skewed up against upb by about 20 ps. A dummy inverter on each pass-gate
   node brought the skew within 15 ps.

``Flag threshold spread`` (open)
   The 1.5 ns threshold reads 1.31 to 1.91 ns over the corners, +27% at ss_hot, because it
   follows res_high_po. A reference-locked timer would hold it.

Tracking path
-------------

``Output mirrors out of step by their drain voltages``
   The first integrator read 0.7 nA out of 31 nA at its output with vctrl equal to vlock,
   12 mV of offset at the input (tt, 1.71 V, DC sweep of the block). The output sink sat at
   0.24 V of Vds against its diode's 0.5 V, and the turning device at 0.71 V. Every device of
   the four output mirrors now sits under a cascode at about 0.2 V, and the offset reads
   within 0.25 mV over the corner grid.

``A hold switch leaked into the output mirror at 105 C``
   At ss_hot the offset came back at -15 mV. The pull-up that turned the output source off
   in hold was a minimum-length PMOS, and with its gate high it still leaked 0.7 nA into q,
   the 22 nA diode node of the source mirror. The source now keeps its gate on q and hold
   turns off only its cascode, a standard-threshold PMOS that leaks a few pA. The remaining
   switches are 0.5 um long.

``Hold droop through the preset amplifier``
   With the preset follower's feedback device on vtrack, hold drooped -4.9 mV/ms at the top
   of the range and +5.7 mV/ms at the bottom at ss_hot. The follower's tail node carries
   about 24 um2 of junction, 0.16 to 0.2 nA at 105 C, and the feedback device fed it from
   vtrack, or fed vtrack from the input side when vtrack sat low. The follower now reaches
   vtrack through a transmission gate whose amplifier side is parked at vmid when off, so
   both switch devices see a negative gate drive. Over the corner grid the droop now reads
   at most 1.6 mV/ms at the ends of the output's swing and 0.17 mV/ms at mid-range.

``Preset tail gate pulled the bias line down``
   The preset tail's gate was switched onto ib, and its 1.5 pF took the line down for about
   0.5 us. The preset was slow to start, and the main pair's tails moved enough to put 6.7 fC
   into vctrl at tt. The tail's gate now stays on ib and only its source is switched.

``Noise run taken in the preset mode``
   The .noise analysis found its operating point at the sources' time-zero values, which
   hold mid high, and then failed to converge. The mode and the closing of the tracking loop
   now follow one bench parameter that the noise run sets.

``Offset spread from the bias currents``
   Ten mismatch samples at tt read an input offset of -49 to +33 mV, about 25 mV one sigma,
   with the tails at 0.5 uA and the fold sources at 1 uA. Every error current at the fold
   nodes is read through the 1.3 MOhm as input offset, so a 2% error in a 1 uA fold source
   was worth about 30 mV. The tails now carry 0.125 uA as four L=8 devices in series, the
   fold sources 0.25 uA at L=16 and the output mirrors L=16. Thirty samples read -16.6 to
   +11.4 mV, 6.9 mV one sigma. The linear range fell to about 0.3 V and the slew to about
   0.3 V/ms, which the tracking loop does not need after calibration.

``Well leakage of the tracking varactor`` (open)
   An accumulation varactor with its n-well on vtrack adds the well's junction to the
   integrating node. The kit's pfet model has no well diode, so the bench puts the kit's
   deep n-well junction of the same area (2400 um2) on a copy of vtrack: 4.2 nA at ss_hot,
   which would droop the 44 pF by about 95 mV/ms in hold. The tracking varactor should put
   its gates, not its well, on vtrack, or keep the well area to a few um2.

Loop bench
----------

``Waveforms written to the project root``
   ngspice ran in the folder the bench started in, so ``wrdata`` wrote there and the bench
   found no file. Each deck now runs in its own run folder.

``The enables were low at the operating point``
   The cosimulation's outputs are 0 until their first change, so bias, regulator and
   buffers started disabled and the oscillator never started in the first transistor run.
   The enables are static bench bits.

``Two Icarus images in one ngspice run``
   libvvp runs one simulation a process ("This VVP simulation has already run"), so the
   modulator and a behavioural divider can't be two d_cosim instances. The bench aids and
   the modulator's wrapper share one image for each run.

``The fitted oscillator jittered by 45 ps``
   XSPICE's d_osc places its edges from the previous analog step, so with steps of 0.5 ns
   its period wandered by 45 ps peak to peak at a constant input. The settling run now
   integrates the oscillator's phase on a node in cycles and lets the behavioural divider
   fire where that phase crosses a threshold, which the transistor pfd sees as a real edge.

``A threshold set at time 0 was never seen``
   The cosimulation reports changes only, and the operating point's div edge at time 0
   came before the modulator's reset, so the threshold went unknown. The divider model sets
   its first threshold 1 ps after time 0 and ignores edges while P is unknown.

``The run was too slow``
   A 300 ns settling run took 170 s. The fitted oscillator's phase integrator removed the
   2.4 GHz events, and a second transistor pass that only found the divider's timing was
   replaced by a reference aligned to the divider inside the cosimulation. XSPICE devices cut
   trtol to 1, and ``xtrtol=7`` restores ngspice's default, which halves the time of the
   short runs (the ten cycles and the pump bench).

``Time reversal in the Icarus shim``
   At trtol 7 the 5 us settling run rejected time steps after Icarus had already passed
   them ("time reversal in Icarus Shim VPI"), and the loop lost lock and slipped cycles.
   The same deck at trtol 1 locked cleanly, so the settling run keeps trtol at 1.

``The pump's down mirror was dead for 100 ns after enable``
   With the pump enabled only when the loop closed, its bias lines and their 4 pF of
   decoupling were still charging, so the first cycles saw only up current and vcp rose by
   about 30 mV a cycle. The loop benches now enable the pump from the operating point. Open
   for the sequencer, which must enable the pump during the preset, well before release.

``Fractional-N noise folded by the detector's dead band``
   With the modulator's phase error swinging +-0.4 ns around zero, the pump worked across
   the up/down crossover, where its mismatch and switch charge make it nonlinear. The
   settling run's phase then wandered by 110 ps peak to peak and its frequency by 23 ppm
   over the last 1.5 us (29 ppm and 94 ps with the modulator's dither on), where a linear
   phase-domain model of the same loop gives about 10 ps. An always-on sink of 1.25 unit
   currents (6.25 uA) now holds div about 0.5 ns late at trim code 8, so the detector stays
   on one side of zero, and the phase then wanders by 4 to 10 ps over each 0.5 us after
   1.7 us. The sink does not scale with the trim code, so at code 0 the up pulse reaches
   about 1.5 ns on the modulator's peaks, near the lock-window flag's threshold (open).

``The pump's switch charge moves its lock point``
   In the ten transistor cycles, errors of +0.1 to +0.3 ns still left vcp lower after the
   pulse, because each edge's switch charge (about -100 ps of equivalent current) and the
   offset sink outweigh a short up pulse. The bench judges each correction's sign against
   the pump's own lock point, the phase error at which its charge is zero, fitted over the
   ten cycles, and prints that point. The charge also scatters from edge to edge by about
   +-15 fC (+-5 mV on vcp) for equal phase errors, most at ff_cold, so a sign is judged only
   where the fitted correction stands clear of twice that scatter: 3 of 10 cycles at tt and
   ss_hot and 2 at ff_cold. The scatter itself is open: it points at the dummy node and the
   switches' source nodes, whose state depends on the previous edges.

``A cosimulation error left ngspice running``
   At ff_cold the settling run printed the Icarus shim's time-reversal errors from 52 ns on,
   but ngspice went on stepping until the bench's 100-minute limit. The benches now read the
   log as ngspice writes it and stop a run at its first error, so the failure is reported at
   once.

``The settling run ended on the filter's tail``
   With the pump's trim creep removed, the settling run behaves like a linear type-II loop.
   The 57 mV between the 0.85 V preset and the 0.793 V lock voltage at tt leaves the tail of
   R1 C1 (2 us): -19.5 ppm over 4 to 6 us and -15.6 ppm over 4.5 to 6.5 us, falling by
   about a fifth every 0.5 us (a scratch run of the settling deck, schematic). The run now
   lasts 9 us and is judged over its last 2 us, with the 2 us before printed beside
   it. A preset near the lock voltage would shorten the tail and the run, most at ss_hot and ff_cold, whose
   lock voltages sit about 0.13 V below the preset.

``The ten cycles opened with a lone edge``
   The reference followed div until it was armed, then ran free from the next div edge, so
   the detector saw a div edge with no reference near it and opened with a DN pulse of
   9.75 ns, and the oscillator drifted by about 600 ppm over the cycles. The aligner now
   places each reference edge at the pump's lock point ahead of the div edge that the last
   division foretells, and once armed moves it early and late on alternate cycles. Two
   further lone edges showed up in scratch runs at tt and were removed. div sits high at the
   operating point, which the aligner took as an edge and measured the next division from.
   The first division after reset is short (3.3 ns), which made its forecast wrong and
   left div alone for 9.4 ns. The aligner now ignores the first nanosecond, follows div
   until a division lasts about a reference period, and gives the detector one early edge
   to clear the DN state that it wakes with.

``The time step stalled at a stepped reference edge``
   Two scratch ten-cycle runs at trtol 7 stopped on "timestep too small" at 78.6 and 77.7 ns,
   each at a reference edge moved by the deliberate step. Both decks were broken in other
   ways, the first by a 9.4 ns lone DN pulse at its start and the second by a wrapper of the
   wrong width, and a deck free of both ran at trtol 1. Whether trtol 7 alone stalls a sound
   deck is not known from those runs.

``The ten cycles at ss_hot stopped on a time step and voided the loop bench there``
   In the landing run of bea701b the ten cycles at ss_hot on band 11 stopped on "timestep too
   small" at 88.7 ns at node xkutiq.up, at xtrtol 7, so trtol 7 alone does stall a sound deck.
   The loop bench then exited, every row it serves had no value at ss_hot, and the spec check
   failed. Three copies of that deck were run to its end: at xtrtol 5 and with gear both
   passed the point, and so did reltol 2e-3, but that one put vcp 30 mV above the other two
   within 6 ns of the start. With gear the div edges fell steadily later, 468 ps behind the
   xtrtol 5 run after 150 ns, because gear's damping slows the tank. The ten cycles now run at
   xtrtol 5, which gave 0 errors and 10 checked cycles at tt, ss_hot and ff_cold (loop bench
   at each corner, commit 70a61e2).

``The loop bench ran its two transistor runs one after the other``
   The ten cycles waited for the settling run only for its lock point, and the loop bench
   took 61 to 74 minutes a corner in the whole run of 49c1395, the longest job of CI. The lock
   point now comes from a charge run of PFD and pump at the lock voltage and trim code (about
   a minute), whose zero fell within 12 ps of the settling run's mean lag (414.4 against
   412.8 ps at tt, 416.4 against 403.9 at ss_hot, 427.6 against 428.5 at ff_cold), and the
   ten cycles run beside the settling run as a second ngspice process. With other benches
   taking most of the machine the bench still took 62 to 67 minutes (commit 70a61e2), so the
   gain shows only where a core is free for the second process. With one signoff worker a
   core it took 17.6, 16.8 and 18.9 minutes at tt, ss_hot and ff_cold in the whole run of
   d6eb542.

``trtol 7 moved the fitted divider's edges``
   With the Verilator library the settling run ran three times faster at trtol 7, but the
   fitted divider's edges moved by up to 0.7 of an oscillator cycle from one division to the
   next during the preset, where at trtol 1 they fall 9.93 ns apart. The settling run keeps
   trtol at 1. In later 0.35 us scratch runs at tt the loop itself went wrong at trtol 7
   (vctrl ran down to 0.08 V), and at trtol 3 the div edges moved by up to 114 ps against
   trtol 1.

``The settling run cost an hour a corner``
   The loop bench took about 8 minutes for its band search (three curves of seven points)
   and about 50 minutes for a 7 us settling run at trtol 1 on a loaded machine, over the
   whole CI's time limit with the faults after it. Static control bits come from the kit's
   tie cell instead of a driven buffer, which takes 66 transistors out of the settling run.
   The settling run runs at reltol 2e-3. Two 2.5 us scratch runs at tt, both with a gentler
   slope of the fitted divider's edge, took 22% less CPU time at 2e-3 than at 1e-3, and their
   frequency errors over 1.5 to 2.5 us were -4.1 and -3.6 ppm, with vctrl 0.1 mV apart at
   the end. The gentler slope alone gave no gain, so the bench keeps the steep one.

``A band foretold at 0.85 V put the lock on the flat top``
   To save two curves, the band was once foretold from the frequencies of bands 8 and 9 at
   0.85 V, rounded to the nearest band. In the whole run of commit 49c1395 that chose band 9
   at tt and band 10 at ss_hot, with the lock near 1.08 and 1.10 V where the curve is flat,
   and the ss_hot settling run read 20.14 ppm over 5 to 7 us. The bench went back to moving
   from band 8 by measured steps, which puts the lock at 0.68 and 0.63 V there.

``Faults ran two workers each``
   In the whole run of commit 49c1395 signoff ran the three faults after the spec with the
   eight workers split between them, two each, so the model bench's three corners under
   pump_mirror ran two at a time and the faults took about 25 minutes. `make check` then gave
   signoff half again as many workers as cores, and in the whole run of commit 4f15a5b the
   faults took 682 s. But with twelve workers on eight cores, and two ngspice runs in each
   loop bench, every bench ran two to three times its time on a free core: the loop bench took
   46 to 50 minutes a corner there, against 15 to 18 minutes beside six to eight other
   simulations in this session's runs. `make check` is back to one worker a core, since the
   model bench now takes about 4 minutes a corner, so two rounds of pump_mirror cost less than
   the slowdown.

``The model's step response against 7 us settling runs``
   On 2 us test runs model_error_pct read 9.2, 1.7 and 3.0% at tt, ss_hot and ff_cold. On the
   7 us runs it read 36.23% at tt, 10.48% at ss_hot and 20.08% at ff_cold. Two causes were
   found in those runs. The preset holds C1 and vcp at its own voltage while the pump's pulses
   ride on vctrl, so at the first reference edge C1 sat 10.0, 12.0 and 10.9 mV below the
   vctrl at release that the model starts all three nodes from (reruns of the first 0.6 us of
   the same decks with vcp and C1 written). The charge curve holds vcp on a source, so the
   model also misses the pump's capacitance on vcp, 0.28, 0.40 and 0.16 pF while it switches,
   beside C2 of 3.0, 3.4 and 2.7 pF. With the start and the capacitance measured,
   model_error_pct read 6.50, 5.02 and 4.73% on the same data, and 6.54% in a loop bench run
   at tt (commit 2f20a74). A loop bench run at ss_hot with the filtered pump below read
   41.12%, because the model's overshoot of 9.95% fell just under the 10% band and its
   settling time moved from 0.535 to 0.315 us against the run's 0.535 us.

   The settling run now writes C1 and vcp, and the model starts its three filter nodes from
   their values at the first reference edge. The pump's capacitance on vcp comes from a run of
   PFD and pump at the lock point of the step's charge curve, with a 20 mV sine at 2 MHz on
   vcp, read over one period after 30 ns. It took 52 to 63 s a corner in scratch runs on a
   loaded machine, where the earlier 5 mV sine took 2.5 to 7 minutes. Against the same sine
   over two periods after 200 ns it read 0.239 against 0.235 pF at tt, 0.345 against 0.354 pF
   at ss_hot and 0.229 against 0.225 pF at ff_cold, at 0.79, 0.70 and 0.70 V with div 0.4 ns
   late. Two things rule out cheaper probes. At 5 mV the pump's charge scatter from cycle to
   cycle swamps the probe, and single periods differed by up to 30%. The capacitance also
   falls with frequency, so a 5 MHz sine read 0.305 pF at ss_hot, and an .ac of the idle pump
   gives only 0.139 pF at tt. These are scratch runs of the probe deck on the schematic
   netlists of a9d3f42, whose pump the later commits keep.

   At the loop bench's own operating points a probe read after 200 ns gave 0.299, 0.413 and
   0.186 pF at tt, ss_hot and ff_cold, against the bench's 0.298, 0.380 and 0.188 pF. At
   ss_hot the pump's capacitance still rises over the first microsecond after the operating
   point (0.397 pF after 100 ns, 0.413 and 0.422 pF in the two periods after 200 ns, 0.409 pF
   with 5 mV), so the bench reads it 8% low there. With 0.413 pF the model reads 4.60% at
   ss_hot instead of 5.61% (the run's files, offline). A probe after 200 ns took 67 to 76 s,
   so the bench keeps 30 ns and this is left open.

   In the loop bench of commit bb308ad model_error_pct read 7.12% at tt, 5.61% at ss_hot and
   4.09% at ff_cold. The settling runs are the same as before, so the change is all in the
   model's inputs. On the tt run of a9d3f42 the model's step command read 36.43% with the old
   start, 8.01% with the new start alone, and 4.21% with the start and 0.239 pF. The bench
   also prints model_curve_difference_pct, the largest difference between the two lag curves
   after 16-cycle smoothing, as a share of the run's step. It read 1.67, 1.61 and 0.64%,
   against 3.99% for the old start at tt. The loop bench of b8d8851, which differs from
   bb308ad in a comment and the notes, gave the same figures at ss_hot and ff_cold, so the
   runs repeat exactly. It was not run at tt.

   The figure jumps where an overshoot passes 10%, because the 10% settling time then moves
   from the first lobe's return to the first crossing. At ss_hot the model overshoots by
   10.13% against the run's 10.73%. On that run's files the model reads 9.99% with 0.34 pF on
   vcp and 8.77% with none, and its settling time then falls from 0.535 to 0.315 us, which
   gives 41.12%. We keep the metric as defined and print model_curve_difference_pct beside it,
   which reads 3.0% or less in each of these cases. A change of the pump or the filter that
   moves the ss_hot overshoot by a few tenths of a point can flip the row.

   That happened with the filtered pump. In a loop bench run at ss_hot on commit e550076, which
   has both the filtered mirror lines and this comparison, the probe read 0.262 pF on vcp
   after 30 ns (0.380 pF on the older pump), the model overshot by 9.81% against the run's
   10.23%, its settling time was 0.315 us against 0.535 us, and model_error_pct read 41.12%
   while model_curve_difference_pct read 2.48%. The whole run of d6eb542 gave the same
   figures. The probe on that run's ss_hot blocks at the same lag read 0.265, 0.267 and 0.265
   pF after 30 ns, 200 ns and 1 us, so on the filtered pump the capacitance has settled by
   30 ns and the short warm-up is not the cause. The model's step command on that run's files
   reads 41.12% with 0.300 pF and 1.47% with 0.340 pF, where its overshoot passes 10%. Why the
   filtered pump shows less capacitance on vcp than the older one (0.265 against 0.413 pF
   after 200 ns) was not run. Open.

``The step comparison jumped with the 10% band``
   model_error_pct was the larger relative difference of the 10% settling time and the first
   overshoot. Where an overshoot sits near 10% of the step, the settling time moves between
   the first crossing and the first lobe's return, so the figure jumped by tens of percent
   while the responses hardly moved (design review, finding 35). In the loop bench at ss_hot
   the model overshot by 9.81% against the run's 10.23%, the settling times read 0.315 and
   0.535 us and the figure read 41.12%, while the two smoothed responses differed by 2.51% in
   RMS.

   model_error_pct is now the largest of three parts. The first is the RMS difference of the
   two smoothed step responses over the run, each about its own final value, relative to the
   run's own RMS deviation from its final value. The other two are the relative differences
   of the first overshoot and of its peak time. The peak time is the centroid of the lobe
   above half its height, weighted by the height above that half, because the modulator's
   ripple of about 3.4% peak to peak of the step after smoothing can move the largest sample
   of a flat lobe top by a tenth of its period. The old figure stays printed as
   model_settle_overshoot_error_pct. A run whose overshoot stays below 5% of the step fails
   the comparison, because its lobe then never clears the overshoot's hysteresis and its
   overshoot and peak time would be ripple. The settling run at tt overshoots by 5.59%, close
   to that floor.

   In the loop bench of commit 301ac60 at ss_hot the new figure read 4.11%, set by the
   overshoot, with peak times of 0.522 and 0.523 us, and the old one 41.12%. In the loop bench
   of commit 5902698, whose step comparison is the same, it read 3.70% at tt, set by the peak
   times of 0.530 and 0.551 us, and 3.37% at ff_cold, set by overshoots of 17.27% and 17.87%.
   The old figure read 3.45% and 3.37% there. On the files of an ss_hot run, with the pump's
   capacitance on vcp set from 0.26 to 0.40 pF in the model's step command, the new figure
   falls steadily from 4.21% to 1.77%, while the old one stays at 41.12% up to 0.30 pF and
   drops to 2.15% at 0.32 pF.

``A run inside the overshoot's hysteresis stopped the loop bench``
   With a word for each corner, the settling run overshot by 4.30% at tt (N = 24.37) and
   1.83% at ff_cold (N = 23.41), inside the 5% hysteresis, so the step comparison refused to
   compare and the loop bench stopped. Every lock row at those corners then had no value
   (whole run of commit ab01fd0). Under the hysteresis the overshoot's difference is now
   taken as a share of 5%, which equals the relative difference at 5%, and the peak time's
   difference is weighed by the run's overshoot over 5%, so the figure stays continuous and a
   lobe too small to time counts for little. On that run's files the model's step command
   reads 2.67% at tt (overshoots 4.17% and 4.30%) and 4.02% at ff_cold (1.81% and 1.83%).

``The pump's mirror lines carried the bias noise to the filter``
   With UP held on at code 8 and vcp at 0.85 V, the pump put 93, 55 and 43 pA/rtHz into the
   filter at 10 kHz, 100 kHz and 1 MHz at tt. Of that, its reference diodes gave 76, 39 and
   29 pA/rtHz and the bias block's core 53, 39 and 31, multiplied by the mirror ratio of 4 to
   8 (pump_noise design bench on the pump of a9d3f42). Every source and the offset sink now
   see their gate line through 1.86 MOhm of res_high_po and 40 pF, shorted while pre_en is
   high so that the lines settle with the preset. A first build with 0.93 MOhm and 20 pF left
   the resistors' own noise at 95 pA/rtHz at 10 kHz, more than the whole pump gave before,
   because the corner sat at 8.5 kHz. Above its corner that noise falls with R and with C, so
   both were doubled. The pull-offs that empty the filtered lines at disable were first
   W = 4 um, L = 0.15 um, and at ss_hot their leakage through 1.86 MOhm held the PMOS line
   2.4 mV off its diode. At W = 1 um, L = 1 um the offsets are 0.23 and -0.10 mV. The pump
   now gives 49, 7.4 and 5.2 pA/rtHz at tt, of which the resistors give 44, 4.5 and 0.5, and
   the up sources' own noise sets the floor near 5 pA/rtHz (pump_noise at tt, commit
   e752fde). The model bench gave jitter of 1.61, 1.69 and 1.75 ps at tt, ss_hot and
   ff_cold, with the pump's share 0.48, 0.56 and 0.43 ps (commit 4495878), and the pump bench
   gave ref_spur of -75.2, -82.5 and -72.7 dBc worst (commit 8bbbf63).

``The ten cycles on the filtered pump``
   An earlier build of the filtered lines stopped the ten cycles at ss_hot on "timestep too
   small" at 119.9 ns at node xkutiq.up, at xtrtol 5. Its commits and its run folder were
   lost, so that deck could not be rerun and the cause of its stop is not known. The rebuilt
   pump ran the ten cycles through at ss_hot with 0 errors and 10 checked cycles, both with
   0.93 MOhm and 20 pF (commit 2af7e70) and with the final lines (commit 4495878), and at tt
   and ff_cold (commits e752fde and 8bbbf63). A copy of the final ss_hot deck also ran to its
   end at xtrtol 7, and so did the same deck with the pump of a9d3f42, which stopped at
   88.7 ns at xtrtol 7 in the landing run of bea701b. The stops therefore depend on details
   of a deck that these runs do not share, and the ten cycles stay at xtrtol 5 with no
   change. Open, until a stopped deck is kept and its cause found.

``The detector paired each reference edge with the div edge before it``
   In a short settling run at tt after the pump's and the bias block's changes, vctrl fell
   from 0.75 V to 0.10 V within 100 ns of release and the loop slipped cycles. The detector
   woke from the operating point with DN set (div sits high there), so the first reference
   edge only cleared it, and from then on each reference edge met the div edge before it.
   The detector saw div 8 ns early instead of 2 ns late. The settling run's reference now
   starts with one clearing pulse at 0.15 ns, and the same run then pulled vctrl up with
   the phase error falling from 1.9 ns at release to 0.3 ns at 485 ns.

``A preset near the lock voltage left the tail``
   A scratch settling run at tt from a 0.80 V preset, 7 mV from the lock voltage, read
   -29.4, -17.1, -9.1, -5.7 and -3.5 ppm in 2 us windows starting at 2, 3, 4, 5 and 6 us,
   about what the 0.85 V preset gave. The tail comes mostly from the 2 ns of phase error
   at release, through the loop's slow closed-loop pole near the filter's zero (about
   1.7 us). The preset code still takes the corners' larger preset errors out, and at
   ff_cold the 0.85 V preset ran div so far ahead during the preset that the detector
   opened with 7.5 ns DN pulses. The run is 7 us, judged over 5 to 7 us with 3 to 5 us
   printed beside it, to keep the loop bench inside CI's time.

``The model's modulator ran two divisions early``
   On a loop bench run at tt with a 2 us settling run, model_error_pct read 32.55%. The
   divider counts the integer up to the modulator's first enabled edge and once after it,
   but the model started the sequence at release, which put its lag about 0.4 ns behind the
   run's for the first 25 cycles. The model now takes the number of integer divisions from
   the run, and the same data reads 9.23%.

``Ripple ended the overshoot early``
   At ff_cold the modulator's ripple in the smoothed lag crossed the final value on one
   sample, so the run's overshoot read 0.35% against 10.2% and model_error_pct read 2870%.
   The overshoot now ends only where the lag comes back past its final value by 5% of the
   step.

``The settling run's divider counted 24 in its first division at every word``
   With N = 23.41 at tt the bench's check of every division found 24.04 cycles for a modulus
   of 23 in the first division after 10 ns, and the bench stopped. mash11 holds P at its reset
   value of 8 until its first div edge, and the divider model took each division's modulus
   from P, so the first division after reset lasted 24 cycles whatever the word. Setting the
   model's reset count to 23 did not help, because the first step still came from P. The
   model now takes the integer part from the word's int_sel bit, both for its reset count and
   for its first division, and the bench places the reference from the word's integer part
   instead of 24. The library's test at N = 23.41 reads a threshold of 92 after three
   divisions, where the old model gave 94. The loop bench at ff_cold with N = 23.41 then
   passed its check of every division and read 0.97 ppm over 5 to 7 us (commit e4a7a94).

``A preset one code high at ss_hot with N = 24.59``
   The settling run read 10.81 ppm over 5 to 7 us and -25.3 ppm over 3 to 5 us, with a 21%
   overshoot (loop bench at ss_hot on commit 30bcc78, schematic). The preset came from counts
   at codes 0, 8 and 15, read within the upper half of the curve. On band 11, where the curve
   flattens above 0.85 V, that gave code 11 (1.000 V), 43.6 mV above the lock voltage of
   0.956 V. The bench now predicts the preset as kutiq_ctrl does, from a 64-cycle count at
   code 6 and a chord of two 256-cycle counts three codes either side of the first lock code.
   That gives code 10 (0.950 V, 6.4 mV low) on the same curve, and the settling run then
   read 2.87 ppm over 5 to 7 us, -7.27 ppm over 3 to 5 us, 11.2 ps of wander and a 10.2%
   overshoot (loop bench at ss_hot on commit e4a7a94).

``The ten cycles stopped on a time step wherever a setting was moved``
   At ss_hot with N = 24.59 the ten cycles stopped on "timestep too small" at 79.7 ns, at the
   internal source node of the offset sink's device xoff_t3_c, in a quiet part of a cycle
   (xtrtol 5, commit 30bcc78). Copies of that deck with one option changed stopped at 79.7 ns
   at the same node with 40 Newton iterations a point, at 81.7 ns at the output buffer's
   offset device with gmin 1e-10, at 68.4 ns at node up with rshunt 1e12, and at 139.5 ns at
   the buffer again with xmu 0.45. With KLU the operating point failed. At xtrtol 2 the deck
   ran to its end in about 15 minutes on a loaded machine. The failing nodes are the
   internal nodes of large devices, and the stops move with any change of the step control,
   so we take them as Newton failing on steps that a looser truncation error allows. The ten
   cycles now run at xtrtol 2. The loop bench at ss_hot on commit e4a7a94 ran them to their
   end with 0 errors and 10 checked cycles, and took 14.9 minutes in all.

``The model's step missed the tracking varactor's pull``
   With the integrator in the settling run and the tracking varactor of the replica-set QVCO
   (196 to 257 MHz/V), vmid sat 5 to 8 mV under the 0.85 V at which the curve was measured,
   so the fitted oscillator ran 1 to 2 MHz below the curve that the model was given, and the
   model started from a frequency error that far from the run's. model_error_pct read 61.32% at ss_hot and 60.55%
   at ff_cold in the whole run of commit 35ef954, and 9.81% at tt, where vmid is within
   1.5 mV. The loop bench now moves the model's curve by the tracking gain times vtrack's
   offset at release. The model's step command on the ss_hot run's own files reads 12.35%
   with the curve moved by -1.953 MHz.

Recorded attempts at lock_typical
---------------------------------

``Attempt 1``
   No offset sink, settling run of 5 us at trtol 7, judged over its last 1.5 us: 22.6 ppm and
   111 ps at tt. With the modulator's dither on: 29.0 ppm and 94 ps.

``Attempt 2``
   The pump's offset sink, 6 us at trtol 1, judged over the last 2 us by a least-squares fit
   of the oscillator's phase: 13.05 ppm and 29.3 ps at tt, 11.83 ppm and 29.7 ps at ss_hot.
   The phase wander is met. The remaining frequency error is the slow tail of the filter's
   zero (R1 C1 = 2 us), so the next attempt needs a longer run or a smaller preset error.
   At ff_cold the run stopped on the Icarus shim's time-reversal error even at trtol 1.

``Attempt 3``
   The pump's up trim gates passed by NMOS devices, and a settling run of 9 us judged over
   its last 2 us. In the ``.ci/run`` of commit 21dd541: 3.70 ppm and 10.2 ps at tt (the 2 us
   before: -11.03 ppm), 4.42 ppm and 10.5 ps at ss_hot. Before the pump was mended, a 12 us run
   of the old pump read 5.9 ppm over its last 2 us at tt, but its tail and its drift
   pulled in opposite directions, and the loop bench took 94 minutes at that corner.

Changes of the corners step
---------------------------

Each entry was met while building the logic, the model and the repaired benches; the runs are
schematic runs of the block's own bench.

``UP set again after a short reset``
   With both clocks high, the DN flip-flop cleared first and ended a 0.25 ns reset while the
   UP flip-flop's master still held a one, so UP rose with no ref edge (+450 fC in one cycle,
   pump bench, tt, code 0). The reset now releases only when a delayed copy of rst0 has risen.

``Offset split from the down switch``
   A 24th finger of the down switch as the offset followed the dummy node and cut the gain to
   62% of Icp. The offset is its own sink, 1/24 of the trimmed down sources.

``Charge per cycle moved with the tolerance``
   At reltol 1e-3 the pump bench's lock point wandered by 40 ps from code to code. The bench
   runs at 2e-4, which costs about 1.7 times the CPU time.

``Native diode set the follower current far too high``
   In the class-AB preset buffer a native device connected as a diode sat in triode and the
   output stood 22 to 100 mV above the tap. The amplifier now holds a replica of the output
   stage, and the replica uses the follower's finger width, because the kit's models are
   binned on it.

``Cosimulation port cut to 32 bits``
   The Icarus shim keeps one 32-bit word a port, so a 34-bit input lost div_clk. The preset
   code is a static bench bit, and the wrapper has 30 bits in and 18 out.

``I/Q error set by the output buffers``
   Settled, ff_cold mismatch sample 2 read 1.76 deg, 0.84 deg of it from the buffers' second
   stage and cross-coupled pair. Those stages are four times wider, and the worst of 24
   samples reads 1.20 deg. CMOS edges at 8 ps steps read up to 0.4 deg off, so the QVCO's
   settle run uses 4 ps.

``Trim from the chord at ss_hot``
   With the slope taken from the 0.45 to 1.20 V chord, N = 24.0 at ss_hot locked at 1.03 V
   with code 6 where the local slope asks for 15. kutiq_ctrl adds a count at code 8 and
   trims from a quadratic fit at the predicted lock voltage.

``Latch check blind to read_slang``
   An incomplete always_comb comes out of read_slang as a combinational loop, not a latch,
   so the synthesis check refuses loops too.

``Noise values cut by ngspice notes``
   In the model bench a "Note:" line cut into a printed noise value at ss_hot and ff_cold.
   The values are read from wrdata files, and a cut value fails the run.

``The model's calibration time did not follow the logic``
   The model summed fixed step times to 14.96 us, while kutiq_ctrl released the loop at
   18.02 us in a trace of the logic bench's tt_middle case. The start wait, the neighbour
   band's count, the counter's 13 cycles a count and the scan were missing. The model now
   counts kutiq_ctrl's cycles, and agrees with the trace within 30 ns (model bench, tt).

``Trim from the wrong slope``
   The model trimmed from the chord of one half of the curve, while kutiq_ctrl used the slope
   of a quadratic through codes 0, 8 and 15, and both missed the local gain by about 20%.
   At ss_hot the gain above 1.075 V is only 13 MHz/V, which no trim code can make up. Both now
   search at code 6, which keeps the lock voltage on the steep lower part of the curve, and
   trim from a chord of six codes centred on the lock code (model bench at tt, ss_hot and
   ff_cold; logic bench).

``Bandwidth under 0.7 MHz at ff_cold``
   At N = 24.2 at ff_cold band 8 locked at 0.493 V, where the gain is 37.1 MHz/V. The chord
   was clipped at code 0, so its slope overstated the local gain, and the bandwidth after
   trim was 0.682 MHz (model bench, ff_cold). A first lock code below 3 now moves the
   calibration once to the band below, which is counted again at code 6. The model bench
   gives 0.807 to 1.146 MHz at ff_cold, 0.906 to 1.179 MHz at tt and 0.865 to 1.204 MHz at
   ss_hot, with a phase margin of at least 56.6 deg. The step costs 2.8 us of calibration
   where it is taken.

Tracking path and band centring
-------------------------------

Each entry was met in the logic bench's testbench (RTL against the plant tables) or in the
model's calibration run on the same tables.

``A centring step put the lock on the flat top``
   In the ss_high case (N = 24.6, ss_hot plant) the step to the band below for centring left
   the lock near 1.2 V, where band 10 gains 6.8 MHz/V. The chord there asked for a trim
   outside the range, the retry moved back up with the preset shifted by 9 codes, and the
   case read -39.8 ppm with div 1.54 ns ahead at release. A step taken for centring alone is
   now undone when the band below's count at code 6 puts the chord past code 15, and the
   chord's centring does not try that band again.

``Centring on the nominal step put locks further off``
   With the chord's limit at half the step that the neighbours' 32-cycle counts give, the
   model moved ss_hot N = 23.55 from 0.65 V on band 7 to 1.235 V on band 6, and N = 24.3 to
   1.10 V with a trim from band 10's chord (75 MHz/V against 33.7 MHz/V there). The floored
   counts give the step only to one count in four, and the chord's straight line does not see
   the upper curve flatten. The chord now moves the band only where the lock lies more than
   half the largest step those counts allow from code 8, which none of the 147 settings of
   the three plant tables reach.

``Release lag over two cycles after centring``
   The tt_hold case (N = 23.8) now steps to band 6 for centring, and div was 0.874 ns
   (2.08 cycles) behind ref at release, against the testbench's 2 cycles. At this fraction
   the modulator's lag swings 0.72 ns peak to peak, and a late aligner decision added a cycle
   for a 15 ps lead at the bottom of the swing, which left all of it behind ref. The aligner
   does the same before centring: the tt_hold case run at N = 23.85 on commit fcc84cc read
   2.63 cycles. A slip on three leads in four samples mended tt_hold but left
   tt_release_sweep 9.36 cycles out.

   The fix takes the modulator's part out of each decision. mash11 now gives the offset of
   each state from the ideal fractional edge (the second stage's carry less the first
   accumulator it summed, -1 to +1 cycle), and with the divider's one-edge lag on P the
   state two edges back times the current edge. The aligner counts div as early only where that
   edge was at least a quarter cycle late, so the ideal edge ends within about half a cycle of
   ref and every edge within about 1.5 cycles. It keeps deciding until the sequencer stops it
   10 cycles before release, so a fast preset no longer leaves div early. Over the logic
   bench, with the two sweeps at N = 23.85 and at six fractions that swing 1.90 to 1.96
   cycles, the released edge lies from 0.600 ns ahead to 0.470 ns behind ref (1.46 cycles at
   most).

``The plant's divider took P one edge early``
   The testbench's plant timed the period that starts at a div edge with the P set at that
   edge, while the divider's cells sample P before div rises and so use the one set after the
   edge before. The plant now reads P before the modulator updates it. With that, the old
   aligner's 12-cycle wrap from a div 0.3 cycles behind ref landed just short of half a
   period, where the sampler still reads a lag, and tt_high released 4.452 ns (10.95 cycles)
   behind ref. A lagging div is now delayed 5 cycles a step until it leads.

``The one-cycle steps ran out of time``
   With div counted as early only on edges at least a quarter cycle late, a step takes about six
   div cycles, and in tt_release_sweep a manual start 1600 ppm fast and half a period early
   needed about 100. With a fixed 76 decisions the release came 1.948 ns (4.76 cycles) early.
   The aligner now starts at scan step 50 and runs until the sequencer's stop, and after a
   retry or in manual mode the preset wait is at least 128 reference cycles.

``Chord on the flat foot at ss and -40 C`` (open)
   At ss, 1.71 V, -40 C with passives high the curves are flat below about 0.6 V (13 MHz/V
   at 0.45 V on band 0 against 44 MHz/V at 0.75 V). Calibrated there at N = 24.10, the first
   lock code on band 4 is 3, so no step to the band below is taken and the chord spans codes
   0 to 6 on the foot. Its slope lies under the trim range, the retry is only taken for a low
   slope above code 8, and cal_fail is set (drift bench at ss_hot, commit d8bc595). Which N
   lands on code 3 moves with the bench's settling, and earlier runs failed at N = 23.4,
   23.45 and 23.70. The drift bench then leaves temperature_hold without a value.

``The aligner ran out of steps from div half a period early``
   The testbench now prints the ideal edge at each release, the released edge less the
   modulator's offset of that edge. In tt_reset (N = 24.37) the modulator and the aligner
   started with div 11.4 cycles ahead of ref, which the coarse steps do not cover because
   they only act on a lagging div. The one-cycle steps, one every five or six div cycles,
   were still running when the sequencer stopped them, and the ideal edge was released 0.72
   cycles ahead against the designed -0.25 to 0.75. The model's spread takes a quarter cycle
   more at the early end for this.

``Centring from the first count is out of reach at tt`` (open)
   On the replica-set QVCO's tables a band step at the window's centre is about 0.57 V at tt,
   so half a step is 0.287 V (0.201 V on the earlier tables). A lock on band 9 more than half
   a step below 0.85 V then lies under code 3 (0.60 V), where the step for the foot is taken
   rather than the centring move. The tt_centre_search case (band 9 at 0.62 V) keeps band 9
   with the lock 0.233 V low. kutiq_ctrl judges the lock from the first count on the nominal
   59 MHz/V, while band 9 gains only 39 to 49 MHz/V from 0.40 to 0.70 V. Swept over the lock
   voltage on band 9, the centring move is taken only from 0.54 to 0.55 V, and there band 8's
   count puts the chord past code 15, so the move is undone and the lock stays at 0.54 V with
   a trim two codes above the chord's. Below 0.54 V the step for the foot takes band 8 at about
   1.1 V. The case's premise and band_below checks are listed misses. At ff_cold the
   ff_edge_between case takes the centring move from band 8 and keeps band 7.

``The aligner did not catch a fast preset in ss_edge_low`` (open)
   The ss_edge_low case puts the target at 0.42 V on band 9 of the ss_hot tables. The first
   count sends the calibration to band 8 for the foot, and the chord from 0.90 to 1.20 V
   presets code 12 (1.05 V) against a lock at 1.025 V, 841 ppm fast. The modulator started
   with div 4.2 ns (half a period) ahead of ref. The one-cycle steps, held back by the preset
   that still settled from code 15 and pulled div earlier, had not finished when the sequencer
   stopped them, and the ideal edge was released 2.23 cycles early (div 0.992 ns ahead, 2.37
   cycles against the testbench's 2). The flag came 14.62 us after enable with the frequency
   249 ppm low, and it still read -47.7 ppm over 4 to 6 us after the flag, against 30 ppm. The
   case's frequency and release_phase checks are listed misses. On the earlier tables the
   same target was searched straight to band 8 and locked at 0.818 V.

Recorded attempts at lock_time
------------------------------

The row asks for lock within 20 us of reset, calibration included, by the model.

``Attempt 1``
   Calibration from counts at codes 0, 8 and 15 with 1 us preset waits, release from the
   predicted preset: 27.1, 27.9 and 25.9 us at tt, ss_hot and ff_cold (model bench, whole
   run of f7939ce).

``Attempt 2``
   Search at code 6, a chord about the lock code and 0.5 us preset waits, with the model
   counting kutiq_ctrl's cycles: 25.99 us at every corner (model bench at each corner).
   Calibration now takes 15.4 to 16.0 us. Acquisition from a release with 4 ns of phase
   error takes up to 11.9 us whatever the preset, because the phase error at release is
   worth 20 to 25 mV of charge on C1 a nanosecond. A preset DAC of half the step, or the
   highest trim code during acquisition, changed nothing at 4 ns. Released at the best phase
   for each N, the model locks in 2.9 to 3.4 us. A release aligned to the reference within
   about 0.5 ns, and about 2 us less of counting, are what the analysis asks for.

``Attempt 3``
   The same calibration with a step to the band below where the first lock code falls under
   3: 27.29, 28.79 and 25.99 us at tt, ss_hot and ff_cold (model bench at each corner). The
   cases that do not lock within 10 us of release fell from 5 to 1 at tt and from 6 to 3 at
   ff_cold and stayed at 10 at ss_hot, and the printed figure is their lower bound, the
   calibration plus 10 us. Where the step is taken it adds 2.8 us of calibration.

``Attempt 4``
   A 64-cycle count to place the chord and a release aligned to the reference by longer
   divisions: 21.23 us at tt (model bench). Calibration fell to 13.5 to 15.0 us, but
   acquisition still took 5 to 7 us where the preset code starts the oscillator 600 to 1000
   ppm off, on the tail of the filter's zero.

``Attempt 5``
   The preset at the code below the lock voltage and a release lag of one cycle plus 1.25
   cycles a count of the chord's predicted error, so that the lag brings C1 its charge: 22.62
   us at ss_hot (model bench) and 21.22 us at tt (the model on the tt bench's measurements).
   The lag must land within about 0.5 ns of R1 C1 times the frequency error, and the chord's
   prediction is already about one count (0.65 ns) off. Putting div ahead of ref for a fast preset cannot be
   made by longer divisions, because the skipped reference edge leaves the PFD mispaired.
   Not kept.

``Attempt 6``
   Attempt 4 with chord counts 0.2 us after their code and five hold cycles: 19.68, 21.40 and
   18.79 us at tt, ss_hot and ff_cold (model bench at each corner, commit 074351f). ss_hot
   misses at N = 24.1, 24.2 and 24.5 (20.04, 21.40 and 20.44 us), where the chord's straight
   line across the flattening upper curve presets band 9 at 1.05 V against a lock at 0.991 V,
   a start 980 ppm fast whose tail through R1 C1 (2 us) takes 7.3 us after 14.1 us of
   calibration.

``Attempt 7``
   With band centring and the aligner that judges the ideal edge, the model read 20.12, 20.46
   and 20.00 us at tt, ss_hot and ff_cold (the model on each corner's bench measurements,
   commit 9bf2ed5). The slowest cases are slow presets released with div ahead of ref. At tt
   N = 23.6 (band 6, preset 1.00 V against a lock at 1.016 V, 379 ppm slow) locks 6.6 us
   after a release 1.5 cycles ahead and 4.2 us after one 1.5 cycles behind. Over a sweep of
   the release lag at every N, the lag that locks in about 2.5 us lies near +0.9 cycles for a
   preset on target and moves about 0.4 cycles later for every 100 ppm of slow preset (and
   earlier for a fast one). It is about 2 cycles wide, narrower than the aligner's spread.

   Two changes were made. First, the model took the released edge's spread, which carries
   the modulator's offset at that edge (up to a cycle either side), as the start of a run
   whose own modulator restarts with a mean offset of zero, so the offset was counted twice.
   It now starts from the ideal edge, -0.75 to 1 cycle, with the drift of the preset taken
   from none up to 15 cycles (fast) or 80 (slow). Every ideal edge of the logic bench lies
   inside these ends for its own preset error. Second, the aligner leans late: where the
   chord's scan puts the preset code more than half a count (about 160 ppm) slow, it counts
   div as early down to edges a quarter cycle early, so the ideal edge ends half a cycle later
   (-0.25 to 1.25 cycles in the model). The preset's shifted code after a one-band move has
   no error of its own and never leans.

   The model now reads 19.61, 20.15 and 19.70 us at tt, ss_hot and ff_cold (commit 7910106,
   ``model/kutiq_model.py corner`` with ``--step 0.05`` on each corner's measurements), and
   19.74 and 19.78 us at tt and ff_cold with the lean turned off. ss_hot still misses at four
   of its 25 settings, by up to 0.15 us: N = 23.5 and 23.75 (presets at 1.00 V against locks
   at 0.968 and 0.962 V, 771 and 936 ppm fast, which the chord does not see) and N = 23.8
   and 24.4 (893 and 751 ppm slow, whose quick lag lies beyond 3 cycles). In
   the logic bench (26 cases, no failures, the one listed miss) four cases lean (tt_high,
   tt_edge_high, ss_low and ff_high). The released edge lies from 0.600 ns ahead to 0.669 ns
   behind ref (1.46 and 1.63 cycles), and the ideal edge from 1.13 cycles ahead
   (tt_release_sweep_swing, 2167 ppm fast) to 1.23 cycles behind (ff_high, leaning, 609 ppm
   slow).

CI time
-------

Each entry was met while cutting the whole run's work toward 120 core-minutes. Core-seconds
are user and system time of every ngspice run of the bench, with at most one other bench
beside it.

``The model bench's state run at coarse steps moved lock_time``
   The QVCO bench's state run now takes steps of up to 32 ps at trtol 30 and a 20 ns tail at
   8 ps. The same state run in the model bench cut it from 409 to 324 core-seconds at tt, and
   its tuning points moved by -46 to +33 ppm, inside their own 29 to 38 ppm between the halves
   of a window. lock_time still went from 19.67 to 20.03 us, over the row's 20 us, because the
   calibration's floored counts turn such a shift into a different preset at some words
   (``signoff sim signoff/kutiq.toml model --corner tt`` with the state run of commit
   21a256e). The model bench keeps its 400 ns state run at 8 ps.

``A mismatch sample restarted for its reading windows did not settle``
   A sample ran its first 22 ns at 8 ps and its last 8 ns at 4 ps, restarted from the node
   state at 22 ns, to save the fine step outside the reading windows. It saved 15% (250 to
   213 core-seconds for the 12 samples at tt), but the restart's own transient left the I/Q
   phase moving 0.03 to 0.26 deg between the two 4 ns windows, against 0.01 to 0.03 deg in
   the single 30 ns run, and the worst sample read 0.743 deg against 0.920. The samples keep
   the single run.

``The settling run's step and tolerances``
   The settling run's time goes into its edges. Over its first microsecond at tt it accepted
   12939 time points, about 130 a reference cycle, and rejected 3653 on truncation error. The
   0.5 ns maximum step sets only the 10 to 15 points of the quiet part of each cycle. The rest
   fall 10 to 30 ps apart over the 2 ns after each reference edge (the reference and div edges,
   the detector's reset and the pump's pulses) and around the divider model's threshold update
   and the reference's falling edge. A maximum step of 2 ns took 12503 points and no less CPU
   time (117 against 108 s), and a reference pulse and a div pulse that both end inside the
   pump's busy 2 ns took 12536 points and 100 s. At xtrtol 3 and 7 the same microsecond took
   80 and 65 s, but about 45 ns into the preset the pump's charge went wrong at both, vctrl sat
   80 mV low at 100 ns and it ran down to 0.15 V by 300 ns, where trtol 1 gives 1.18 V. Gear
   took 139 s and KLU 111 s, and device bypass took 98 s but ended 0.74 V off on vctrl. The run
   keeps its 0.5 ns step, trtol 1 and the sparse solver (copies of the tt settling deck of run
   T on commit 6297f9d, 1 us each, with other simulations on the machine).

``The ten cycles' load and operating point``
   A 10 ns copy of the ten-cycle deck at tt took 105 s. About 40 s of it went to reading and
   expanding the deck's 295134 lines and 35 s to the operating point, where dynamic gmin
   stepping fails and true gmin stepping completes. The transient then costs about 4 s a
   nanosecond at steps of about 6 ps. Skipping the first Newton pass and the dynamic stepping
   (noopiter with gminsteps=10) found no operating point at all. Device bypass cut the copy to
   88 s, but it moved the operating point, and vtrack ended 63 mV off and vcp 0.48 V off. Both
   were dropped. The run now stops at 145 ns, about 3 ns after the last div edge that it reads,
   instead of 155 ns.

``A divider run with half the settling moved fmax``
   The divider bench judges a run from the 16th input cycle on. Judged from the 8th, the
   /2 search at tt found 5.875 GHz instead of 5.0625 GHz, and at ss_hot 5.0 GHz instead of
   4.3125 GHz, because near fmax the cell's first few tens of cycles after the operating point
   pass where later ones slip. The runs keep the 16 cycles, and the search saves its time by
   loading the circuit once instead (146 to 117 core-seconds at tt, figures unchanged).

``The kicked run at 8 ps steps moved the carrier``
   With the model bench's kicked run at a largest step of 8 ps instead of 5 ps, its run took
   a fifth less time at tt, but trap's own phase error lowered the carrier read before the
   first kick by 719 ppm (2.401667 to 2.399940 GHz). The sensitivity is read from
   edge shifts of under a picosecond, so a run that already misplaces the carrier by
   that much was not kept. The kicked run keeps its 5 ps.

``One DC sweep over every trim code saved nothing under signoff``
   The model bench's pump run was tried with the trim bits and UP and DN taken from two
   swept bench sources, so that one DC sweep covered all 48 code points. Run by hand it
   continued from point to point and fell from 13.0 to 8.4 core-seconds at tt with the
   currents unchanged to 2e-6. Under signoff's start-up file (ngbehavior=hsa) every point of
   a DC sweep starts from gmin stepping instead, so the run needed 60 operating points
   against 75 and the saving came from the noise sweeps alone. The group sweeps were kept.
   Note that a cut must be timed through signoff or with its SPICE_USERINIT_DIR.

``Looser tolerances in the pump bench's code runs``
   The first four codes of the pump bench were run at reltol 5e-4 instead of 2e-4, and at
   trtol 14. Both cut a quarter to a third of the time points, but at 5e-4 the first lock
   point moved from 414 to 395 ps and code 0's spur by 1.1 dB, and at trtol 14 it moved to
   408 ps and the half gains from 97 to 103% to 99 to 101% (tt, decks run by hand). Bypass
   (bypass=1) left code 0 with no charge zero at all. The runs keep reltol 2e-4, and a code
   now saves an eighth of its points by letting div fall with ref.

``The QVCO's first runs in one session moved the band edges``
   The first runs of the 32 band ends went in two sessions from the state, one for each end
   of the Vctrl window, to save a load each. Only the bank plates of a changed bit then
   started at band 8's level, and the recentring put their averages on target afterwards. Band
   8 read the same, but the other ends moved by -1081 to +554 ppm, overlap_pct went from 43.3
   to 40.3 and f_low_change_ppm from -30.6 to -53.7, and the bench saved only 4% (677 to 648
   core-seconds at tt, ``signoff sim signoff/kutiq.toml qvco --corner tt`` on commit
   6297f9d with the sessions). A load costs about 1 s under signoff's start-up file (0.77 s of
   subcircuit expansion), not the 3 s that a deck run without it shows, so sessions save
   little. The points keep one first run each, restarted with the plates at their new level.

``A shorter or coarser first run left the band ends moving``
   With a 4 ns first run in place of 6 ns, band ends moved by -166 to -304 ppm between their
   last two windows against -31 to -79 ppm, and with the reading cut from 8 to 6.5 ns by up to
   -198 ppm (four band ends restarted from the state of the QVCO bench at tt, commit
   6297f9d). A first run at 32 ps steps kept the windows' change but saved little, because
   the truncation error still held its steps near 13 ps (457 time points against 763) and
   each took more Newton iterations. Together with a 300 ns state run it cut the bench from
   677 to 627 core-seconds at tt and moved overlap_pct from 43.3 to 41.8, f_high_ghz by -370
   ppm and pushing_mhz_per_v from 5.79 to 5.07. All three are taken back.

``The model bench's state run at coarse steps pushed bandwidth out of its row``
   Tried again at ff_cold, the model bench's state run on the QVCO bench's schedule (400 ns at
   up to 32 ps and trtol 30, then 20 ns at 8 ps) moved every tuning point down by 123 to 255
   ppm. lock_time stayed at 19.94 us, but the trim's floored counts moved a code, and
   bandwidth_mhz fell from 0.7668 to 0.6687 MHz, under the row's 0.7 MHz. At 32 ps the tanks
   load the regulator differently, and 20 ns at 8 ps cannot bring vdd_vco back. A state run
   of 250 ns at 32 ps and 150 ns at 8 ps, which saved about 100 of 310 core-seconds, still
   moved the points by -104 to +20 ppm, and lock_time read 20.20 us and bandwidth_mhz 0.692
   MHz (``signoff sim signoff/kutiq.toml model --corner ff_cold``, commit 6297f9d with each
   state run). The model bench keeps its 400 ns state run at 8 ps.

``A 100 ns part of the drift bench's state run was too short for its windows``
   The drift bench's state run goes on in parts while the regulator moves over 5 mV in 50 ns.
   A part restarted with uic writes its first row at 0.32 ps, so a 100 ns part spans just
   under the two 50 ns windows it is judged on, and the bench stopped at ss_hot. The parts are
   now 120 ns.

Recorded attempts at ci_core_minutes
------------------------------------

The whole run must take at most 120 core-minutes (user and system time, as .ci/run prints
them), with no bench past a third of its own time limit.

``Attempt 1``
   The QVCO bench's state run took coarse steps with a fine tail, and the loop bench's band
   search ran only the ends of a neighbour's curve (commits 21a256e and 61f0be1). Together
   they saved about 9 core-minutes. The whole run of commit 35ef954 (run R), the first on the
   replica-set QVCO with its devices split into 40 um instances, then took 352.3
   core-minutes, against 285.4 for the run before it.

``Attempt 2``
   Every bench was measured run by run and cut where its figures allowed: the drift bench's
   state run at coarse steps for 300 ns with readings over 5 to 10 ns, the QVCO bench's
   sessions on KLU, the divider's search in one ngspice session, the model bench's noise
   runs as one swept analysis each, the pump bench's div falling with ref, and the loop
   bench's band search from each corner's own band with the ten cycles stopped at 145 ns.
   On a quiet core they saved 20 to 25% of the drift and QVCO benches, 20% of the divider,
   12% of the pump, 28% of the model bench's block runs and 8% of the loop bench, with every
   figure inside what its row can bear. The cuts that moved a figure are listed above. The
   whole run of commit 690745b (run U) took 4434 s and 385.2 core-minutes, so with all the
   benches beside each other the saving does not show, and the run's total moved by more
   than the cuts between two runs of nearly the same work. The loop bench still costs 26 to
   36 core-minutes a corner, 85% of it in the settling run, whose 130 time points a reference
   cycle are set by the edges and not by the largest step, and in the ten cycles, whose
   load and operating point alone take 75 s. The model bench's tuning points flip the
   calibration's codes on shifts of 50 to 150 ppm, so its state run could not be cut without
   moving bandwidth and lock_time at ff_cold. The next attempt has to take work away rather
   than speed it up: a settling run that starts nearer lock (the open item lock_time's
   filter change shortens the 7 us it needs), QVCO curves shared between the QVCO, model and
   drift benches at the corners they have in common, and mismatch samples from a settled
   state.

Drawn 2/3 cell
--------------

Each failure met while drawing cml23 in layout/cml23.tcl and putting its extracted netlist in
the benches. DRC and LVS are signoff's (the kit's KLayout deck and Magic's full rules, Magic's
extraction against netgen); speeds are from the divider bench and cml23_tran on the extracted
netlist.

``Lone via stacks broke metal3's least area``
   A via2 and via3 stacked at a pin leave a metal3 piece of about 0.14 um2, under the 0.24 um2
   the rules ask, and Magic flagged 18 of them. A stack that passes through metal3 now paints
   a 0.5 um pad there. Runs of 0.3 um that carried a cut's 0.33 to 0.38 um pad left notches
   at the clock lines, so the top level's runs are 0.4 um wide.

``q1p and q1n shorted where q1n crossed the q1p line``
   The drop of q1n to the first master's dp ran down on metal3 through the q1p line. LVS
   found q1p with two load resistors and the cell one net short. The drop runs on metal4.

``The converter cell sat 0.19 um right of where it was wired``
   The converter and retiming cell was placed by its bounding box, which takes in the
   standard cells' n-well 0.19 um past the cell's left edge. Its vss rail then ended 0.19 um
   short of the top level's metal1, and LVS reported a device that reached the rest of its
   net only through the substrate. The cell is placed by its origin.

``The drawn tail carries more current than the schematic's line``
   The input stage's tail, ``w=40 nf=8`` in the schematic, is drawn as eight 5 um fingers. At
   tt the extracted stage draws 460 uA against 422 uA for the schematic's line, and its output
   common mode sits about 40 mV lower, which a schematic written as eight 5 um devices also
   gives. So the difference is in how the model treats nf, and the extracted netlist is the
   one to trust. No change was made.

``The kit's flip-flops stop at slow and cold once extracted``
   The schematic simulated the retiming flip-flops, the NAND and the latch from the kit's
   netlists, which carry neither junction areas nor wiring. Drawn and extracted, at ss,
   1.71 V, -40 C (cml23_tran at ss_hot moved to -40 C, tank at 2.46 GHz) the master node of
   the request flip-flop rises only to 0.96 V in the 0.4 ns clock phase, so heldb never
   falls. The cell then divides by 2 when asked for 3 (ratio_div3 2.000) and divout stays
   high. With the tank at 1.5 GHz the same flip-flop works, 0.6 ns from clock to output. At
   ss_hot itself (105 C) the extracted cell divides by 3 to 4.81 GHz. A retiming of kit
   transistors was designed as the fix: TSPC flip-flops as in tspc23 for divin, modin and
   the swallow request (the NAND folded into the request flip-flop's first stage), a
   clocked inverter transparent while fo is low for the release, and the fo driver half as
   wide again. On its schematic it gave ratio_div3 2.9995 and divout 138 ps after fo at
   ss, 1.71 V, -40 C (633 ps with the kit's flip-flops), and 2.9996 at ff, 1.71 V, 105 C
   with low passives. It is drawn, and extracted it gives 2.9991 and divout 182 ps at ss,
   1.71 V, -40 C, and 2.9995 at ff, 1.71 V, 105 C (cml23_tran). The cost is speed: fo now
   drives 13 clock gates over 9.6 fF of wiring, and the cell divides to 2.8125 GHz at ss_hot
   against 3.44 GHz with the kit's cells (open item ``cml23_speed_margin``).

``The loop bench's ten cycles never left their operating point at ff_cold``
   With the extracted cell in the loop, the ten-cycle transistor run at ff_cold had not
   finished after the loop bench's 100 minutes, in the whole CI run of commit 4de199d and twice
   more here. The same deck run by hand with the same netlist, model files and logic image
   finished in 826 s. The difference was ngspice's start-up file, which the sign-off writes for
   every bench run (HSPICE compatibility among its settings): under it, direct Newton and
   dynamic gmin stepping failed on the operating point and true gmin stepping was still going
   after 17 minutes, while without it true gmin stepping ended in about 3 minutes. Node sets
   taken from a converged operating point did not help, and ngspice's transient operating point
   ran one TSPC cell off to -50 V. The likely cause is that each TSPC stage, in tspc23 and in the
   cell's retiming, holds one node on leakage alone while its clock sits at a DC level, and at
   ff, -40 C the leakage is far below the 1 pS gmin. The schematic cell, and the earlier
   schematic with the kit's flip-flops, also needed true gmin stepping, and under the same
   start-up file it ended for both, so the extracted cell's operating point was the one that
   missed, not the only one at risk. The fix is ``rshunt=1e11`` in the ten-cycle deck, 10 pA/V
   from each node to ground, which moves a held node on 1 fF by 10 mV a microsecond against the
   0.4 ns it holds. Dynamic gmin stepping then ends in under 90 s at ff_cold. The same run also
   rewrote kit_cells.spice for the settling run while the ten-cycle run could still be reading
   it; the file is now written only when its text changes.

``The ten cycles ran out before the tenth checked count at ff_cold``
   With the operating point found, the ten-cycle run at ff_cold gave 9 checked cycles, not
   10. Its div edges fell 0.17 ns before the end of the 30 ns warm-up and 10.1 ns after it, so
   the armed edge was the later one and the eleventh edge after it lay beyond the 145 ns the
   run was given. The run now lasts one division longer, 155 ns, for about 7% more of its cost.

``The model bench's divider run at ff_cold hung the same way``
   The whole CI run of commit 41ad160 failed on the bandwidth row. The model bench's divider
   delay deck (the divider alone on a tank-like drive) has the same TSPC stages at DC, and at
   ff_cold with the extracted cell it sat in true gmin stepping until the bench's 30 minutes
   ran out. So the model bench gave no figure at ff_cold, and the pump mirror fault's rerun
   timed out there too and was read as catching nothing. The deck now carries the same
   ``rshunt=1e11``. With it, the divider run at ff_cold, run by hand under the sign-off's
   start-up file, ends in 20 s. Its operating point then starts the counter in another state,
   and the run gave div edges at 3.24 and 6.55 ns before the regular ones at 16.49 and
   26.42 ns, so the bench read a ratio of 18.667 and stopped. A cut at 1.1 divisions from the
   start dropped the first regular edge at tt (10.43 ns). The delay is now read from the first
   pair of edges that lies 24 clock periods apart on, with known-answer tests of both cases.

``The wall-time report stopped on the layout fault``
   The whole CI run of commit ad2d8ef ended all three sign-offs (OPEN on the synthesizer's
   pending rows, PASS for the range corners and the drawn cell) and then failed in the report
   of bench wall times. The drawn cell's fault is caught by LVS alone, so its run has a report
   and no spec folder, and the report took the missing folder for a broken run. A fault whose
   run made no spec check now prints that it ran no bench, and one that made spec checks and
   left no folder still fails. The fixed report was run on that CI run's own folders.

Settled oscillator
------------------

Each failure met while making the figures that lean on the oscillator read it settled. The
loop bench's figures are from its settling run (schematic bias, PFD, pump and filter with a
fitted oscillator and divider) and its ten cycles on transistors.

``The settling run's reference landed after the first div edge at another word``
   At ss_hot with N = 24.05 the loop bench preset code 1 on band 9, and the reference arrived
   7.75 ns after the first div edge after release instead of 2 ns before it, so the loop slipped
   a cycle at 0.80 us and the step comparison stopped on the slip. The bench had foretold that
   edge from the curve's period at the preset code, counted from time zero. The preset buffer's
   own output is not exactly the code's nominal voltage, and over the 20 divisions before
   release a few percent of period error moved the edge by most of a reference period. The
   bench now runs the same settling deck to three divisions after release, takes the divider's
   first edge after release from it, and places the reference 2 ns ahead of that edge. The
   short run costs about 3% of the settling run. At ss_hot with N = 24.05 the initial error is
   now +1.937 ns and every lock row is met (7.225 ppm, 15.2 ps, step comparison 11.1%).

Start-up from enable
--------------------

Each failure met while making the QVCO's supply settle before the first band search count
(page Start-up from enable). All figures are from the start-up bench on the schematic.

``The regulator handed over to an unsettled reference, and the QVCO did not start``
   The bench, run on the bias block and regulator of commit 170f101, read vdd_vco 836 to
   1519 mV under its operating point at the first count, 2.55 us after enable, at tt, ss_hot,
   ff_cold and ss, 1.71 V, -40 C, and the QVCO did not oscillate on that supply at any of them.
   The reference string (143 kOhm, current-fed) carried the varactor biases' filters and gates,
   about 30 pF, and the ceiling on vref follows its tap 15, so vref took over 10 us; the timer
   handed over after 1.1 to 2.7 us, and the filter kept what it held through 4 MOhm and 10 pF.
   The runs that led to the fix, in order. Runs 1 to 4 had the QVCO's own filters on the
   varactor biases but did not yet stand in the gates.

   1. The string at four units a step and four units' current, and the bias block's own 4 pF
      filters removed, with the pmos switches made transmission gates: tt, ss_hot and ff_cold
      within 0.9 mV, but at ss, 1.71 V, -40 C vdd_vco was 78 mV low at the first count.
   2. The filter charged from vref instead of vdd_vco: still 82 mV low there, because the pass
      gate slewed from vdd through the 40 pF Miller capacitance with the error amplifier's
      cascoded mirror out of headroom near 0.45 V.
   3. The Miller capacitance at 20 pF: 0.3 mV at the first count there, but the timer, then
      2.5 pF, handed over at 1.3 to 2.6 us over the whole range, before vref had settled from
      its start-up overshoot at fs and ff, 105 C, low passives (2.0 mV worst, at fs, 1.89 V,
      105 C).
   4. The timer at 4 pF and a smaller filter switch: 1.9 mV at tt, 1.71 V, -40 C, passives high,
      from the hand-over itself. The switches' gates came from the timer's slow first inverter,
      so the input switch opened about 30 ns before the filter switch closed and run's edge
      kicked the floating input by 2 mV. A sharp inverter after run now drives them: 0.71 mV
      worst over the 40 points of the range.
   5. With the varactor gates stood in by their capacitance the string's mode is still about
      1 us, and vref, through the ceiling, was 118 mV low at the first count at ss, 1.89 V,
      105 C with high passives. The ceiling now compares with tap 15 of a string of its own.
      A first leg of 15 units alone sat 0.6 V further from vdd than the string's source and put
      vref 14 to 26 mV high at every corner; the leg now has all 27 units.

   6. The whole CI run of commit 5249c7a met every start-up row and every loop row, but the
      model bench at ff_cold ran past its 30 minutes (tt 1484 s, ss_hot 1516 s, against about
      1250 s before): the string at four units a step puts 81 more resistors, each with a node
      of its own, into every QVCO deck, and the model bench's 400 ns state run took 12.6 minutes
      at ff_cold. Only the ceiling's own string is needed for vdd_vco, so the reference string
      is back to one unit a step. The bandgap's start-up kick sensed that string's top, which
      now rises with the varactor gates, so the kick stayed on and vdd_vco's error at the first
      count rose to 1.47 mV (tt, -40 C, slow ramp). The kick now senses the top of the ceiling's
      string: 0.54 to 0.62 mV at the synthesizer's corners.

   The varactor biases themselves still settled on the string's mode. They are buffered since
   (Calibration under the start-up).

Calibration under the start-up
------------------------------

Each failure met while making every calibration count see the QVCO settled. The start-up
bench's held-input runs (band 8, every input from the bias block and regulator held where the
start-up from enable leaves it, against the same deck at the operating point) and the model
bench, whose calibration now reads that error, are on the schematic. Hand decks are the
start-up bench's supply deck run by hand.

``Calibration counted a QVCO 2 to 3% slow and released skewed trims``
   On the tree of commit cfc5a76 the held-input runs (run H) read the QVCO 2.51% slow at the
   first count, 2.55 us after enable, and at worst 2.94% slow (70.4 MHz, 3.0 us) at tt; at ss,
   1.71 V, -40 C 1.92% slow at the first count and 2.53% slow (61.0 MHz) at 5 us. At tt the
   first count found vctrl 388 mV, vtrack 785 mV, vmid 464 mV and vbt 569 mV low, with vdd_vco
   within 0.5 mV. The model bench calibrating under that error (run K) put the bandwidth at
   1.178 to 1.976 MHz at tt with 51.8 deg at least. At ss, 1.71 V, -40 C it gave up to
   1.658 MHz with 51.1 deg from N = 23.40 to 23.62, no lock within 10 us of release at
   N = 23.50, and at N = 23.64 released band 8 with no lock voltage inside the window, where
   the model stopped. The reference
   string (143 kOhm, fed with 9.4 uA) carried the varactor gates, about 35 pF, which it had to
   charge before any tap settled, and the preset, vmid and the three varactor biases all hang
   on it. The runs that led to the fix, in order (hand decks unless named):

   1. Each varactor bias tap buffered by a follower (lvt pair, native source follower) that
      reaches the QVCO through 120 kOhm, shorted by a switch until a timer ends. The string
      then settles with the bandgap, but at ss, -40 C vbt was still 117 mV low at the first
      count: a standard pmos switch, body at vdd, hardly conducts at 1.1 V there.
   2. The switches' pmos with its body on the buffer, and wider: vbt within 0.2 mV, but vtrack
      was 138 mV low at ss_hot. The tracking integrator's mid preset slewed its 40 pF and the
      tracking wells at about 0.5 V/us and started only when ib_track rose. Its tail doubled at
      L = 4 put 4 pF more gate on ib, which rises on 2 uA, and started it later still. A short
      tail of about 50 uA slews at 0.8 to 1.4 V/us from 0.6 to 1.0 us after enable.
   3. vbt's noise at 1 MHz rose from 9.7 to 13.8 nV/rtHz at tt (.noise at the operating
      point), because the loaded string had filtered the bandgap's noise a little better than
      120 kOhm into vbt's 25 pF. The resistor is now 240 kOhm: 7.5 nV/rtHz.
   4. vbias and vbh through 720 kOhm filtered well, but the main varactor's wells sit on vctrl,
      and through the gates vctrl dragged vbias by 12% of its own move at 1 MHz, against 7% on
      the old string, which lowers the gain that the loop sees. 120 kOhm and 20 pF after the
      buffer give 3%, with less noise than the old string at tt, ss_hot, ff_cold and ss at
      -40 C.
   5. The start-up bench with the preset enabled when kutiq_ctrl enables it (2.04 us after
      enable) read 0.834 MHz at ss, 1.71 V, -40 C: the preset's step on vctrl kicked vbias by
      22 mV, and at 0.9 V the pmos switch, body on the buffer, still hardly conducted there, so
      vbias came back through 120 kOhm and 20 pF and was 8 mV high at the first count. The
      switches are now low-threshold pmos: vbias within 0.3 mV at the first count.
   6. With the switches closed the buffers of vbias and vbh drove the 20 pF directly, and their
      loops, broken at the feedback gate, had 30 to 63 deg of phase margin at six points of the
      range. 6.3 kOhm in series with each 20 pF puts a zero near 1.3 MHz: 64.9 to 78.6 deg with
      the switches closed or open. vbias then moves 4% of vctrl at 1 MHz, and its noise at
      1 MHz rose 0.3 to 0.8 nV/rtHz above the old string's at ff_cold and ss at -40 C, so its
      resistor and vbh's are 180 kOhm: 12.4 to 14.8 nV/rtHz on vbias against 14.2 to 17.5.

   7. The whole run of commit df107c4 ran the model bench past its 30 minutes at ff_cold. Its
      divider delay deck, which holds the bias block, no longer found its operating point there:
      with 1e11 Ohm shunts on every node gmin and source stepping failed and the transient op
      crawled. With 1e9 Ohm it converges in dynamic gmin stepping, and the div edges at ff_cold
      match the old bias block's run with 1e11 Ohm to 0.1 ps (hand runs of the bench's deck).
      The model bench also holds the QVCO at four times after enable instead of eight.

   The timer opens the switches 8 to 18 us after enable. Both sides then sit at the buffer's
   voltage, so the hand-over may fall inside calibration.

Band moves after the chord
--------------------------

Each failure met while making the trim and preset that kutiq_ctrl releases after a band move
come from counts on the band that it releases. Runs: AA, the model bench alone (``signoff sim
signoff/kutiq.toml model``) at tt, ss_hot, ff_cold and ss, 1.71 V, -40 C on the circuits of
commit 556eb58, whose block measurements every model run below reads; AB, the model of
commit 0f6091e on them; the rest, the model with each change on them, over N from 23.4 to
24.6 in steps of 0.001 with every count -50, 0 and +50 ppm off unless said.

``The centring move's trim came from the old band's counts``
   At ss, 1.71 V, -40 C, N = 24.441 to 24.445 released 0.512 to 0.524 MHz at every offset
   (run AB). Band 10's first count put the lock low, so band 9 was counted before the chord;
   band 9's chord put the lock high, and the centring move went back to band 10 with the
   preset from one 128-cycle count and the trim predicted from band 9's slope. Band 10 locks
   at 0.51 V on its curve's foot, 35 MHz/V against the 66 MHz/V that band 9's chord counted,
   so trim 0 was 8 to 12 codes under what band 10's own chord gives. The rows' 0.02 grid held
   no ratio in that window, and a few tens of ppm in a count decide which path a ratio near a
   band boundary takes. The fix is attempts 1 and 3 together.

   1. After any move, a chord of two 128-cycle counts on the new band, three codes either side
      of the lock code predicted there, and preset and trim from it alone: 0.728 to 1.088 MHz
      at ss, -40 C. The move itself stayed: band 9 then band 10 again, released 17.2 to
      17.8 us after enable and locked 24.05 us (ss, -40 C) and 25.02 us (ss_hot, N = 23.944)
      after it, the latter from a preset 35 mV slow that the doubled counts' floors and the
      foot's curvature left. At ss, -40 C the same ratios took trim 8 at +-50 ppm and 12 at 0.
   2. The new band's chord at 256 cycles a count: trims 8 to 10 there, but release at 19.8 to
      20.3 us and lock at 24.0 to 26.6 us (the start-up error's last value held past its
      18 us for this run alone).
   3. With attempt 1, the chord's centring move no longer goes back to a band that the step
      before the chord left because its lock lay low. No calibration of the sweep moves a band
      at the four corners, and the ratios that moved lock on the band below at 1.15 to 1.19 V
      (ss, -40 C, N = 24.444: 1.19 V, 1.091 MHz, 2.6 us from release to lock).

``The reach move's chord missed the lock``
   With every count 250 to 400 ppm slow, at ss, -40 C, N = 24.438 to 24.445 the target lies
   above band 9's chord at code 15, and band 10's chord was placed MOVE_SHIFT (9) codes down,
   at codes 3 to 9, against a lock at code 1.3: its steeper slope gave trim 4 and 0.640 to
   0.667 MHz. The chord after a move for reach is now placed with the band step that the
   neighbours' counts measure, as the centring move's is: codes 0 to 6, 0.732 to 0.800 MHz,
   lock 20.45 to 24.33 us after enable. At ss_hot with counts 350 to 400 ppm fast, N = 24.344
   to 24.351 moves to band 10 as well: 0.991 to 1.141 MHz, lock 24.64 to 25.74 us. Such
   offsets lie outside the rows; they show what a move costs where one is taken (about
   3.7 us of counts and scans, lock_time, open).

``The chord on the foot at tt and -40 C`` (open)
   Run AE, the model bench alone at tt, 1.8 V, -40 C on the circuits of commit 556eb58, with
   the model of commit 8ab0363: N = 23.696 releases 0.699 MHz, and N = 24.352 to 24.355 with
   every count 50 ppm slow 0.676 to 0.695 MHz (0.729 MHz on the rows' 0.02 grid). No band
   moves. Band 10 is kept after the step below is undone, and locks at 0.477 V on its curve's
   foot at 30.5 MHz/V, while the chord over codes 0 to 6 counts 39 to 42 MHz/V, so the trim is
   8 to 10 codes where the local slope wants more. The same run with the model of commit
   0f6091e gives the same figures. At ff, 1.71 V, 105 C (run AF, the same way) every figure of
   the offset sweep holds: 0.870 to 1.112 MHz, 64.09 deg, no band move, lock_time 19.60 us.

``The model bench ran past its 30 minutes in the whole run``
   The whole run of commit 96ee2cc ran the model bench past its 30 minutes at tt, ss_hot and
   ff_cold: beside the other benches its tuning took 1470 to 1493 s, against 583 s for the
   bench alone at tt in run AA, and the model's offset sweep, which takes about 45 s, never
   started. The fourteen tuning points, each a first run and a main run from the same state
   run and none reading another's, now go four at a time, each ngspice run on one thread. At
   tt, run alone with the rest of the whole run's fault reruns beside it, the points read the
   same frequencies and tracking gain to the last printed digit as run AA and took 2.5
   minutes after a state run of 10.5 minutes, which itself took 5 minutes in run AA. The whole
   run of commit 8c648a5 on the same machine still took 1700.8 s (ss_hot) and 1768.8 s (tt) for
   the tuning, of which the state run alone 21.7 minutes at tt, against about 8 cores' worth of
   other benches. The points four wide cut only the part that can run side by side; the state
   run and the rest of the block runs do not fit 30 minutes at that load (open item
   ci_core_minutes).

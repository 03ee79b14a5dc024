Block benches at the crossings
==============================

The three corners that CI runs (tt, ss_hot and ff_cold) pair slow devices with heat and fast
devices with cold, and they move the passives with the devices. The specification's ranges
also allow the other pairings, so each block's shortest design bench was run once at eight
crossing corners. These runs stay outside CI because CI runs every configuration in signoff/,
and no row of the specification reads them. Every figure here comes from the schematic,
because no block is drawn yet.

Whole grids of the corners step
-------------------------------

Two blocks were run over the whole grid that the specification's ranges allow: process tt,
ss, ff, sf and fs, supply 1.71 and 1.89 V, temperature -40 and 105 C, and passives low and
high, 40 points each. Every figure is from the schematic. The older crossing runs further
down were made before these blocks changed, and the other blocks were not run again.

QVCO grid (``make qvco-grid``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/qvco_grid.tcl runs the design deck benches/qvco_ends.sp at every grid point and writes
build/qvco_grid/table.tsv. The deck runs the QVCO from the bias block and the regulator, so
vdd_vco comes from the replica at each point, with coil Q 10 and the buffers' and divider
inputs' loads, 12 ns from the operating point at 12 ps steps. The table below is the run on
commit e16b84d (the 2.45 nH tank on the replica-set supply, four points at a time). Each row
gives the worse of the two supplies. Gain is the least local gain over bands 0, 8 and 15
along the window, band 8 is read at 1.71 V, and the tracking reach is band 8 at 0.85 V with
vtrack moved from 0.85 V to 0.35 and 1.35 V. "Change" is the largest frequency change between
the two halves of a point's window.

.. csv-table::
   :header: "Corner (passives)", "Temperature (C)", "Lowest (GHz)", "Highest (GHz)", "Overlap (%)", "Least gain (MHz/V)", "Least swing (V)", "Band 8 at 0.85 V (GHz)", "Tracking reach (%)", "Change (ppm)"

   "tt, low", "-40", "2.231", "2.728", "52", "29", "2.31", "2.456", "-3.53, +5.62", "2404"
   "tt, low", "105", "2.212", "2.705", "63", "38", "2.13", "2.442", "-5.43, +3.77", "1510"
   "tt, high", "-40", "2.113", "2.697", "27", "28", "2.00", "2.366", "-3.72, +5.65", "3306"
   "tt, high", "105", "2.102", "2.688", "36", "36", "1.80", "2.362", "-5.70, +3.88", "1693"
   "ss, low", "-40", "2.270", "2.788", "56", "30", "1.34", "2.508", "-3.09, +5.99", "10657"
   "ss, low", "105", "2.243", "2.750", "65", "40", "1.98", "2.479", "-5.51, +4.03", "2727"
   "ss, high", "-40", "2.118", "2.760", "29", "24", "0.70", "2.424", "-3.04, +5.86", "7173"
   "ss, high", "105", "2.125", "2.728", "35", "39", "1.71", "2.394", "-5.74, +4.07", "2957"
   "ff, low", "-40", "2.201", "2.685", "51", "28", "2.52", "2.420", "-3.67, +5.28", "865"
   "ff, low", "105", "2.192", "2.675", "63", "36", "2.08", "2.417", "-5.45, +3.57", "1023"
   "ff, high", "-40", "2.085", "2.654", "25", "27", "2.29", "2.333", "-3.83, +5.39", "1280"
   "ff, high", "105", "2.085", "2.662", "36", "35", "1.63", "2.341", "-5.79, +3.70", "1043"
   "sf, low", "-40", "2.251", "2.770", "43", "24", "2.28", "2.483", "-2.82, +6.16", "1841"
   "sf, low", "105", "2.239", "2.757", "59", "38", "2.15", "2.478", "-5.22, +4.33", "1446"
   "sf, high", "-40", "2.126", "2.733", "19", "24", "1.87", "2.389", "-2.94, +6.28", "2163"
   "sf, high", "105", "2.121", "2.733", "33", "37", "1.90", "2.391", "-5.44, +4.42", "1801"
   "fs, low", "-40", "2.214", "2.697", "61", "33", "2.07", "2.435", "-4.24, +5.13", "6259"
   "fs, low", "105", "2.192", "2.665", "64", "32", "1.97", "2.415", "-5.66, +3.12", "2619"
   "fs, high", "-40", "2.101", "2.680", "36", "34", "1.67", "2.355", "-4.62, +4.99", "6472"
   "fs, high", "105", "2.085", "2.653", "34", "30", "1.55", "2.339", "-6.03, +3.17", "3263"

Every point starts, the bands cover 2.34 to 2.46 GHz everywhere with at least 70 MHz to
spare at the bottom and 190 MHz at the top, and the least local gain is 24 MHz/V. Band 8 at
0.85 V moves by -1.3 to +0.4% between -40 and 105 C at every process and passive corner (QVCO frequency
drift, section Results). Four kinds of case still miss a budget or a row's figure. At -40 C with passives
high the least overlap is 19 to 29% at tt, ss, ff and sf, under the 30% that the range rows
ask at their own corners (where it reads 41 to 46%). At ss, -40 C the replica's ceiling holds
vdd_vco near 1.52 V, and the least swing is 0.70 V with passives high and 1.34 V with
passives low. The change between window halves reaches 0.1 to 1% at cold slow points, where
the 12 ns window has not settled, so the cold rows are less certain than the QVCO bench's.
The first two cases are the open item crossing_qvco_cold.

The tracking varactor reaches 2.8 to 4.2% down at -40 C and 3.1 to 4.4% up at 105 C, because
its C(V) step moves with temperature. That is short of the plan's 3.7% each way, but the plan
sized the reach for the first tank. Its rule still holds: half the largest band step, one
count of the chord, the drift and 5 MHz. On the new tank the largest step is 42.5 MHz at tt
(bands 14 to 15, QVCO bench in run R), so half a step is under 0.9% of the
carrier, and the drift over -40 to 105 C is 0.23 to 0.31% at the three corners of the drift
bench. The reach needed is then about 1.5%. The grid's own band 8 moves up to 1.2% between
the temperature ends (ss, passives low), which asks about 2.4% down at -40 C there, where
3.1% is reached. A loop calibrated at one temperature end and held to the other keeps 62 to
64 MHz of reach at the three corners (row temperature_hold, drift bench).

2/3 cell and output buffer grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the cell's converter and the buffer's first stages were changed, both design benches ran
over the grid with their current from the bias block, the tank at 0.25 V a side (and the
buffer also at 0.5 V), with ``signoff sim benches/grid.toml cml23_tran`` (and buffer_tran)
``--corner`` at its ten process and passive corners ``--at vdd=1.71,1.89 --at temp=-40,105``,
on commit dd4d39c. Each row covers the four supply and temperature points.

.. csv-table::
   :header: "Process, passives", "Divide by 2 / 3", "Latch swing (V)", "2/3 cell (mW)", "Duty error at 0.5 V (%)", "Duty error at 0.25 V (%)", "Weak output swing (%)", "Buffer (mW)"

   "tt, low", "2.000 / 3.000", "0.38 to 0.46", "2.89 to 3.58", "0.88 to 1.23", "0.07 to 1.49", "106 to 109", "3.07 to 4.52"
   "tt, high", "2.000 / 3.000", "0.42 to 0.48", "2.27 to 2.80", "0.87 to 1.26", "0.11 to 1.45", "106 to 109", "3.07 to 4.48"
   "ss, low", "2.000 / 3.000", "0.37 to 0.47", "2.96 to 3.69", "0.74 to 1.38", "0.02 to 1.37", "107 to 109", "2.99 to 4.22"
   "ss, high", "2.000 / 3.000", "0.43 to 0.50", "2.33 to 2.89", "0.73 to 1.43", "0.04 to 1.34", "107 to 110", "2.99 to 4.19"
   "ff, low", "2.000 / 3.000", "0.36 to 0.46", "2.81 to 3.48", "0.82 to 1.33", "0.02 to 1.77", "105 to 108", "3.16 to 5.06"
   "ff, high", "2.000 / 3.000", "0.40 to 0.47", "2.20 to 2.72", "0.86 to 1.31", "0.06 to 1.74", "105 to 108", "3.14 to 5.00"
   "sf, low", "2.000 to 2.001 / 3.000", "0.37 to 0.45", "2.81 to 3.46", "0.05 to 2.02", "0.44 to 0.93", "106 to 109", "3.04 to 4.46"
   "sf, high", "2.000 to 2.002 / 3.000", "0.41 to 0.46", "2.20 to 2.69", "0.05 to 2.06", "0.42 to 0.98", "106 to 110", "3.04 to 4.42"
   "fs, low", "2.000 / 3.000", "0.39 to 0.48", "2.94 to 3.69", "0.20 to 1.91", "0.55 to 2.42", "106 to 109", "3.09 to 4.58"
   "fs, high", "2.000 / 3.000", "0.44 to 0.51", "2.33 to 2.90", "0.22 to 1.89", "0.49 to 2.40", "106 to 109", "3.08 to 4.53"

The cell divides by 2 and by 3 and the buffer switches at all 40 points, and both still work at
0.15 V a side at the slow-cold and hot low-passive points that were tried by hand. The duty
error passes the stretch row's 2% only up to 2.06% at sf, 1.71 V, -40 C with 0.5 V a side,
and 2.42% at fs, 1.71 V, 105 C with 0.25 V a side. Both blocks draw more than the plan's
budgets (open items cml23_power and buffer_power). Run again on commit 0b416cb at the old
crossing corners, the cell divides by 2 and by 3 at ss_cold, ff_hot_low and
ss_hot_passives_low with 0.48, 0.36 and 0.37 V of latch swing, where it failed before.

Corners
-------

The coil's Q goes with the passives, low Q with high res and cap, as in ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res_high_po and MIM
     - Coil Q
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - 10
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 C
     - low
     - 12
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
     - 11
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical
     - 11
   * - tt_passives_high
     - tt
     - 1.8 V
     - 27 C
     - high
     - 10
   * - tt_passives_low
     - tt
     - 1.8 V
     - 27 C
     - low
     - 12
   * - ss_hot_passives_low
     - ss
     - 1.71 V
     - 105 C
     - low
     - 12
   * - ff_cold_passives_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - 10

The last two are ss_hot and ff_cold with their passives swapped.

The run
-------

The runs used commit 8d90839 of the circuits and benches. Later changes to a block (the bias
block's preset, the pump and the QVCO bench among them) need that block's runs repeated.
The configuration is benches/crossings.toml, and the command is::

    make crossings

which runs ``signoff sim benches/crossings.toml BENCH --corner CORNER`` for every corner and
bench in turn, one ngspice run at a time with one thread and signoff's fixed seed. It keeps each
run's deck and log in build/crossings/BENCH/CORNER/ and a line for each run, failures too, in
build/crossings/summary.tsv. A subset runs with CORNERS and BENCHES set, for example
``CORNERS=ss_cold BENCHES=cml23_tran make crossings``.

The block benches take about 80 minutes for the eight corners. Their 72 runs here came from one
``make crossings``, before the QVCO bench proper (``qvco``) was added to the configuration. That
bench comes last. It was first run at ff_hot_low and ss_cold, by ``CORNERS=ff_hot_low
BENCHES=qvco make crossings`` and the same for ss_cold, at about 15 minutes a corner with other
simulations on the machine. The other six corners ran later in one ``make crossings`` with
CORNERS set to them and BENCHES=qvco, on commit 62abbc0, whose QVCO netlist and bench are
those of the first two runs, at 271 to 335 s a corner.

For comparison, the tt row of each table comes from ``signoff sim signoff/kutiq.toml BENCH
--corner tt`` at the same commit. The PFD and counter benches were not run at tt here.

Results
-------

A block works at a corner when its bench ran to the end and gave the function that it
tests (oscillation, regulation, division, a count, a flag). The tables below give its figures.

.. csv-table::
   :header: "Block", "ss_cold", "ff_hot_low", "sf", "fs", "tt_passives_high", "tt_passives_low", "ss_hot_passives_low", "ff_cold_passives_high"

   "QVCO", "low bands do not start", "starts", "starts", "starts", "starts", "starts", "starts", "starts"
   "Regulator", "works", "works", "works", "works", "works", "works", "works", "works"
   "Bias", "works, slow preset", "works", "works", "works", "works", "works", "works", "works"
   "2/3 cell", "fails", "fails", "works", "works", "works", "works", "fails", "works"
   "PFD", "works", "works", "works", "works", "works", "works", "works", "works"
   "Pump and filter", "as at tt", "as at tt", "as at tt", "as at tt", "as at tt", "as at tt", "as at tt", "as at tt"
   "Calibration counter", "works", "works", "works", "works", "works", "works", "works", "works"
   "Output buffer", "fails at 0.25 V", "works", "works", "works", "works", "works", "works", "works"
   "TSPC 2/3 chain", "works", "works", "works", "works", "works", "works", "works", "works"

Of the 72 runs, three stopped on a failed measure (the 2/3 cell at ss_cold and
ss_hot_passives_low, the buffer at ss_cold). The 2/3 cell's wrong division at ff_hot_low ran
to the end and shows only in its figure. Of the two runs of the QVCO bench proper, the one at
ss_cold stopped, and the QVCO row of the table reads from both benches.

QVCO (qvco_osc)
~~~~~~~~~~~~~~~

The design bench runs the two cores from a 1.35 V source rather than the regulator, with 20 fF
on each tank node for the buffer and divider input. Start is the time at which the I tank
first reaches half its final swing after a small kick. The band-end frequencies come from 14
cycles after 12 ns of a 20 ns run. At tt this bench reads 10 MHz below the QVCO bench at the
low end (2.210 against 2.220 GHz) and 18 MHz below it at the high end (2.616 against 2.634
GHz), and the QVCO circuit and bench have not changed since the CI run that gave the latter.

On this bench the QVCO starts at every crossing, slowest at ss_cold (2.84 ns against 0.29 ns at tt). At
ss_cold its lowest band end is 2.345 GHz, above the 2.34 GHz that the specification's
cover_low row allows, and band 0 falls as Vctrl rises (2.394 to 2.345 GHz) where it rises at
every other corner. The highest band end is closest to cover_high at ff_hot_low (2.466 GHz)
and fs (2.513 GHz).

.. csv-table::
   :header: "Corner", "Start (ns)", "Band 8, 0.85 V (GHz)", "Swing (V)", "I/Q error (deg)", "Core current (mA)", "Band 0, 0.40 V (GHz)", "Band 0, 1.30 V (GHz)", "Band 15, 0.40 V (GHz)", "Band 15, 1.30 V (GHz)", "Kvco, band 8 (MHz/V)"

   "tt", "0.29", "2.400", "1.39", "0.06", "5.13", "2.210", "2.248", "2.560", "2.616", "51.2"
   "ss_cold", "2.84", "2.523", "1.31", "0.06", "4.19", "2.394", "2.345", "2.734", "2.799", "57.2"
   "ff_hot_low", "0.28", "2.308", "1.42", "0.03", "6.19", "2.151", "2.179", "2.427", "2.466", "36.7"
   "sf", "0.26", "2.487", "1.36", "0.03", "4.56", "2.281", "2.322", "2.667", "2.729", "56.2"
   "fs", "0.69", "2.323", "1.39", "0.07", "5.64", "2.146", "2.179", "2.466", "2.513", "44.0"
   "tt_passives_high", "0.67", "2.371", "1.35", "0.12", "5.26", "2.168", "2.206", "2.551", "2.608", "51.7"
   "tt_passives_low", "0.27", "2.430", "1.42", "0.02", "5.01", "2.253", "2.291", "2.570", "2.625", "50.7"
   "ss_hot_passives_low", "0.27", "2.423", "1.34", "0.03", "4.83", "2.245", "2.280", "2.557", "2.606", "46.1"
   "ff_cold_passives_high", "0.65", "2.370", "1.42", "0.26", "5.51", "2.168", "2.205", "2.557", "2.615", "51.1"

QVCO bench (qvco)
~~~~~~~~~~~~~~~~~

The QVCO bench runs the bias block, the regulator, the QVCO with its coils, both buffers and
both divider input stages, and reads every band at both ends of the 0.40 to 1.30 V window
from 9 ns of a 20 ns run. Its first three figures are the specification's rows cover_low (at
most 2.34 GHz), cover_high (at least 2.46 GHz) and band_overlap (at least 30%). In the CI run
of commit 21dd541, whose QVCO and bench are those used here, tt gave 2.220 and 2.634 GHz and
87.4%, with a local gain of 31 to 66 MHz/V on band 8.

.. csv-table::
   :header: "Corner", "Lowest (GHz)", "Highest (GHz)", "Band overlap (%)", "Least gain, band 8 (MHz/V)", "Most gain, band 8 (MHz/V)", "I/Q error (deg)", "Duty error (%)", "Pushing (MHz/V)"

   "ff_hot_low", "2.1566", "2.4736", "64.3", "0.8", "54.7", "0.102", "0.303", "46.9"
   "ss_cold", "no figure", "no figure", "no figure", "no figure", "no figure", "no figure", "no figure", "no figure"
   "sf", "2.2823", "2.7314", "84.6", "28.0", "71.5", "0.004", "2.10", "35.0"
   "fs", "2.1449", "2.5126", "78.1", "15.7", "62.7", "0.022", "0.52", "20.5"
   "tt_passives_high", "2.1666", "2.6061", "68.4", "29.2", "66.8", "0.020", "1.26", "27.9"
   "tt_passives_low", "2.2541", "2.6264", "104.6", "28.8", "64.1", "0.005", "1.22", "28.8"
   "ss_hot_passives_low", "2.2528", "2.6162", "82.8", "14.1", "66.3", "0.007", "0.87", "64.2"
   "ff_cold_passives_high", "2.1675", "2.6140", "68.7", "19.6", "64.3", "0.039", "1.82", "16.5"

At ff_hot_low the bench meets all three rows, with 14 MHz to spare at the high end. The
local gain of band 8 falls to 0.8 MHz/V between 1.15 and 1.30 V, so the loop has almost no gain
at the top of the window there. Pushing misses its stretch row, as it does at the CI corners.

At ss_cold the bench stopped with no figure, because the low bands give no clock at the CMOS
outputs (see Failures).

At the other six corners the QVCO starts at every band end, with a least tank swing of 2.41 V
(ss_hot_passives_low) to 2.68 V, and the bands cover 2.34 to 2.46 GHz with 52 MHz to spare
at the high end (fs) and 58 MHz at the low end (sf). The duty error reaches
2.10% at sf, just over the stretch row's 2%. Between the bench's two windows the frequency
still moves 77 to 236 ppm, as it does at the CI corners.

Regulator (ldo_dc)
~~~~~~~~~~~~~~~~~~

The output holds 1.3495 to 1.3498 V at 7 mA, and the dropout at 10 mA is at most 0.119 V against
0.36 V of headroom at 1.71 V. The PSR peaks between 80 and 100 MHz, above 0 dB at most corners and highest at
ff_cold_passives_high (1.14 dB against 0.32 dB at tt). The load step is 0 to 7 mA in 100 ps,
and its worst undershoot is 360 mV at ff_hot_low against 301 mV at tt.

.. csv-table::
   :header: "Corner", "Output at 7 mA (V)", "Dropout at 10 mA (V)", "Line (mV/V)", "PSR at 1 MHz (dB)", "PSR peak (dB)", "Start-up (ns)", "Step undershoot (mV)", "Step settling (ns)", "Quiescent (uA)"

   "tt", "1.3497", "0.102", "0.51", "-9.1", "0.32", "1210", "301", "318", "238"
   "ss_cold", "1.3495", "0.119", "0.61", "-9.4", "0.53", "1527", "253", "302", "235"
   "ff_hot_low", "1.3498", "0.090", "-2.55", "-8.6", "-0.15", "958", "360", "339", "238"
   "sf", "1.3497", "0.117", "0.58", "-9.0", "0.32", "1250", "301", "320", "236"
   "fs", "1.3498", "0.090", "0.45", "-9.1", "0.29", "1171", "301", "318", "239"
   "tt_passives_high", "1.3497", "0.102", "0.51", "-8.6", "0.20", "1356", "294", "362", "238"
   "tt_passives_low", "1.3497", "0.102", "0.51", "-9.7", "0.29", "1072", "307", "278", "238"
   "ss_hot_passives_low", "1.3497", "0.110", "0.27", "-8.5", "-0.42", "1005", "359", "339", "238"
   "ff_cold_passives_high", "1.3498", "0.091", "0.50", "-9.7", "1.14", "1425", "248", "295", "237"

Bias (bias_dc)
~~~~~~~~~~~~~~

The output currents follow the resistor corner, from 17.6 uA with the passives high to 23.5 uA
with them low. The preset's step from low to high settles to 4 mV in 1.82 us at ss_cold,
twice its 0.85 us at tt, which adds to the open item on the preset buffer's speed.

.. csv-table::
   :header: "Corner", "vref (V)", "Each output (uA)", "Preset low (V)", "Preset mid (V)", "Preset high (V)", "Start-up (ns)", "Mid to low (ns)", "Low to high (ns)", "Supply (uA)"

   "tt", "1.3515", "20.10", "0.453", "0.851", "1.249", "459", "505", "850", "409"
   "ss_cold", "1.3404", "18.30", "0.448", "0.843", "1.238", "444", "560", "1823", "370"
   "ff_hot_low", "1.3260", "22.22", "0.446", "0.835", "1.224", "527", "774", "734", "449"
   "sf", "1.3518", "20.10", "0.452", "0.850", "1.249", "452", "467", "1027", "407"
   "fs", "1.3486", "20.07", "0.454", "0.849", "1.247", "484", "737", "780", "411"
   "tt_passives_high", "1.3534", "17.67", "0.453", "0.852", "1.251", "500", "548", "910", "361"
   "tt_passives_low", "1.3496", "23.53", "0.452", "0.849", "1.247", "415", "458", "787", "477"
   "ss_hot_passives_low", "1.3321", "23.02", "0.446", "0.838", "1.230", "549", "581", "868", "465"
   "ff_cold_passives_high", "1.3491", "17.63", "0.452", "0.849", "1.247", "455", "484", "868", "360"

2/3 cell (cml23_tran)
~~~~~~~~~~~~~~~~~~~~~

The bench drives the cell from a tank at 0.25 V a side behind 100 Ohm, with an ideal 20 uA in
place of the bias block. The cell divides by 2 and by 3 at five crossings and fails at
three, which are described under Failures. "no figure" marks a measure that found nothing.

.. csv-table::
   :header: "Corner", "Divide by 2", "Divide by 3", "Clock to fo (ps)", "fo to divout (ps)", "Input stage swing (V)", "Latch swing (V)", "fo low (V)", "fo high (V)", "Power (mW)"

   "tt", "2.008", "2.998", "279", "258", "0.401", "0.432", "-0.02", "1.85", "2.54"
   "ss_cold", "no figure", "no figure", "no figure", "no figure", "0.449", "0.483", "1.55", "1.74", "2.00"
   "ff_hot_low", "2.004", "1.990", "258", "234", "0.333", "0.166", "-0.01", "1.73", "2.37"
   "sf", "1.999", "2.998", "285", "266", "0.393", "0.418", "-0.02", "1.85", "2.48"
   "fs", "2.001", "2.997", "276", "242", "0.405", "0.442", "-0.02", "1.85", "2.58"
   "tt_passives_high", "2.003", "2.994", "290", "257", "0.439", "0.509", "-0.02", "1.85", "2.50"
   "tt_passives_low", "2.002", "3.000", "273", "258", "0.353", "0.319", "-0.02", "1.84", "2.57"
   "ss_hot_passives_low", "no figure", "no figure", "no figure", "no figure", "0.330", "0.074", "1.67", "1.71", "2.20"
   "ff_cold_passives_high", "2.002", "2.995", "229", "199", "0.478", "0.533", "-0.02", "1.94", "2.73"

PFD (pfd_tran)
~~~~~~~~~~~~~~

The four flag figures that signoff/kutiq.toml holds as rows (wide_lag4, wide_lead4 and
wide_single_lag at least 1, wide_lag1 at most 0) hold at every crossing, and no cycle is
flagged twice.

.. csv-table::
   :header: "Corner", "Reset delay, up (ns)", "Up width, 0.5 ns lag (ns)", "Flag, 4 ns lag", "Flag, 4 ns lead", "Flag, single late cycle", "Flag, 1 ns lag", "Extra flagged cycles", "Flag threshold (ns)", "Power (uW)"

   "ss_cold", "0.391", "0.886", "1", "1", "1", "0", "0", "1.3", "54.4"
   "ff_hot_low", "0.271", "0.762", "1", "1", "1", "0", "0", "1.2", "59.6"
   "sf", "0.313", "0.808", "1", "1", "1", "0", "0", "1.2", "61.9"
   "fs", "0.282", "0.773", "1", "1", "1", "0", "0", "1.5", "62.6"
   "tt_passives_high", "0.292", "0.788", "1", "1", "1", "0", "0", "1.5", "61.8"
   "tt_passives_low", "0.292", "0.788", "1", "1", "1", "0", "0", "1.1", "62.6"
   "ss_hot_passives_low", "0.412", "0.897", "1", "1", "1", "0", "0", "1.1", "58.1"
   "ff_cold_passives_high", "0.214", "0.713", "1", "1", "1", "0", "0", "1.6", "66.9"

Pump and filter (pump_tran)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

R1, C1, the zero and the preset settling follow the passives, and the leakage grows with heat.
The pump currents stay within 2% of tt. The worst mismatch (-18.3 to -19.8%) and offset (-0.90
to -1.05 ns) stay near this bench's own figures at tt (-18.4% and -0.98 ns), so the crossings
add nothing new to them.

.. csv-table::
   :header: "Corner", "R1 (kOhm)", "C1 (pF)", "Zero (kHz)", "Preset settling (ns)", "Up, code 0 (uA)", "Up, code 15 (uA)", "Worst mismatch (%)", "Worst offset (ps)", "Worst leakage (nA)"

   "tt", "20.00", "100.2", "79.4", "567", "73.1", "147.5", "-18.4", "-975", "-0.022"
   "ss_cold", "21.78", "112.0", "65.2", "669", "71.8", "144.9", "-19.8", "-1048", "-0.009"
   "ff_hot_low", "18.13", "89.0", "98.6", "500", "73.2", "147.0", "-18.4", "-902", "-0.190"
   "sf", "20.00", "100.2", "79.4", "583", "73.1", "147.3", "-18.6", "-995", "-0.036"
   "fs", "20.00", "100.2", "79.4", "560", "73.2", "147.6", "-18.3", "-940", "0.137"
   "tt_passives_high", "22.76", "112.0", "62.4", "637", "73.1", "147.5", "-18.4", "-975", "-0.022"
   "tt_passives_low", "17.06", "89.0", "104.9", "502", "73.1", "147.5", "-18.4", "-975", "-0.022"
   "ss_hot_passives_low", "17.56", "89.0", "101.8", "524", "73.3", "147.6", "-18.3", "-993", "-0.849"
   "ff_cold_passives_high", "22.49", "112.0", "63.2", "614", "73.0", "147.4", "-19.0", "-956", "0.011"

Calibration counter (calcnt_tran)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter takes 300 gated cycles (44 after one wrap), holds the count with the gate closed
and toggles the overflow once at every crossing.

.. csv-table::
   :header: "Corner", "Count", "Expected", "Held", "Overflows", "Gated clocks", "count_ok", "Power (uW)"

   "ss_cold", "44", "44", "44", "1", "300", "1", "412"
   "ff_hot_low", "44", "44", "44", "1", "300", "1", "468"
   "sf", "44", "44", "44", "1", "300", "1", "497"
   "fs", "44", "44", "44", "1", "300", "1", "502"
   "tt_passives_high", "44", "44", "44", "1", "300", "1", "500"
   "tt_passives_low", "44", "44", "44", "1", "300", "1", "500"
   "ss_hot_passives_low", "44", "44", "44", "1", "300", "1", "443"
   "ff_cold_passives_high", "44", "44", "44", "1", "300", "1", "555"

Output buffer (buffer_tran)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first buffer is fed 0.5 V a side and the second 0.25 V, the smallest tank swing. At
ss_cold the second one fails (see Failures), so the bench printed no duty figure. From the
edges that it did print (r1, f1, s1 and r2, f2, s2), the first buffer's duty there is 49.2%
on both outputs, an error of 0.85%.

.. csv-table::
   :header: "Corner", "Duty error, 0.5 V (%)", "Duty error, 0.25 V (%)", "Rise (ps)", "Fall (ps)", "Power, 0.5 V (mW)", "Power, 0.25 V (mW)", "Tank load (fF)"

   "tt", "0.42", "0.61", "32.6", "27.3", "2.14", "2.09", "7.1"
   "ss_cold", "no figure", "no figure", "41.5", "30.6", "1.76", "0.28", "6.6"
   "ff_hot_low", "0.59", "1.64", "33.0", "29.0", "2.05", "2.10", "7.4"
   "sf", "0.83", "0.06", "35.0", "27.5", "2.11", "2.05", "7.1"
   "fs", "0.12", "1.26", "31.1", "27.5", "2.16", "2.13", "7.1"
   "tt_passives_high", "0.42", "0.60", "32.6", "27.2", "2.14", "2.09", "7.4"
   "tt_passives_low", "0.42", "0.64", "32.8", "27.4", "2.14", "2.09", "6.9"
   "ss_hot_passives_low", "0.20", "2.46", "40.5", "34.5", "1.91", "1.77", "6.6"
   "ff_cold_passives_high", "1.49", "0.86", "26.8", "21.9", "2.35", "2.38", "7.9"

TSPC 2/3 chain (tspc23_tran)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain gives its modulus exactly at every crossing, at 2.5 GHz and at 1.23 GHz.

.. csv-table::
   :header: "Corner", "Modulus 15, 2.5 GHz", "Modulus 8, 2.5 GHz", "Modulus 13, 1.23 GHz", "ratio_ok", "Clock to fo (ps)", "Clock to modout (ps)", "First cell (uW)"

   "tt", "15.000", "8.000", "13.000", "1", "209", "118", "165"
   "ss_cold", "15.001", "8.000", "13.000", "1", "272", "160", "142"
   "ff_hot_low", "15.000", "8.000", "13.000", "1", "200", "111", "155"
   "sf", "15.000", "8.000", "13.000", "1", "210", "122", "159"
   "fs", "15.000", "8.000", "13.000", "1", "211", "116", "169"
   "tt_passives_high", "15.000", "8.000", "13.000", "1", "209", "118", "165"
   "tt_passives_low", "15.000", "8.000", "13.000", "1", "209", "118", "165"
   "ss_hot_passives_low", "15.001", "8.000", "13.000", "1", "270", "153", "153"
   "ff_cold_passives_high", "15.000", "8.000", "13.000", "1", "169", "95", "176"



Failures
--------

Every failure below comes from the schematic. Where the cause was not plain, the deck of that run
was run again by ngspice with only its sources changed, once with the bias current that the
bias block gives at that corner (from bias_dc) and once more with the tank at 0.5 V a side.
These checks are not part of ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Block
     - Corner
     - What the bench gave
     - Checks beside the bench
   * - 2/3 cell
     - ss_cold
     - Stopped on "the measure a1, a2, b1, b2, tfo and 4 more found nothing" from signoff,
       after ngspice's "meas tran tdout when v(divout)=8.550000e-01 rise=1 failed!". The latches toggle (0.48
       V of swing) but fo stays between 1.55 and 1.74 V, so the self-biased CMOS converter
       never switches and the cell gives no output.
     - With 18.3 uA and 0.25 V a side, fo falls only to 1.22 V. With 18.3 uA and 0.5 V a side,
       only to 0.95 V. The converter fails at ss, -40 C and 1.71 V at both swings.
   * - 2/3 cell
     - ff_hot_low
     - Ran to the end, but divides by 2 with p0 high (divide by 3 reads 1.990). The latch swing
       is 0.166 V against 0.432 V at tt.
     - With 22.2 uA and 0.25 V a side, divide by 3 reads 2.226. With 22.2 uA and 0.5 V a side,
       it divides by 2 and by 3 (2.997 and 2.998).
   * - 2/3 cell
     - ss_hot_passives_low
     - Stopped with the same error as at ss_cold. The latch swing is 74 mV and fo stays
       between 1.67 and 1.71 V.
     - With 23.0 uA and 0.25 V a side the latch swing is 87 mV and fo still stays high. With
       23.0 uA and 0.5 V a side it divides by 2 and by 3 (1.999 and 3.000), 351 ps from clock
       to fo.
   * - Output buffer
     - ss_cold
     - Stopped on "the measure r3, f3, s3, r4, f4 and 1 more found nothing" from signoff,
       after ngspice's "meas tran s3 when v(outp2)=8.550000e-01 rise=2 td=8n failed!". Fed 0.25 V a side, the
       buffer's outputs never cross mid-supply after 8 ns (0.28 mW against 1.76 mW at 0.5 V).
     - None. Fed 0.5 V a side it works (duty 49.2%).
   * - QVCO
     - ss_cold
     - The design bench starts band 8 in 2.84 ns (0.29 ns at tt), and its lowest band end is
       2.345 GHz (band 0 at 1.30 V), above the 2.34 GHz of cover_low. The QVCO bench proper
       stopped on "the command of bench qvco exited with 1" and "measure: 0 edges are too few
       for a frequency" at band 0. Between 9 and 20 ns its CMOS outputs give no edge on bands
       0 and 1 at both ends of the window and on bands 2 to 4 at 0.40 V, and only 5 and 10
       rising edges on band 2 at 1.30 V and band 5 at 0.40 V, against 24 to 32 on the others.
     - Edges counted in the bench's own waveform files. No longer run was made, so whether
       the low bands start later than 20 ns is not known.

At ff_hot_low and ss_hot_passives_low the 2/3 cell needs more than the bench's smallest tank
swing, with low res_high_po and heat. The QVCO design bench swings about 0.71 and 0.67 V a side
there, so the cell will probably divide in the loop, but the bench's margin down to 0.25 V a
side is gone at those corners. At ss_cold the converter fails at both swings tried, and its
input is the latch's own swing, so the divider and with it the loop are expected to fail at
slow and cold. The buffer at ss_cold fails only at the smallest tank swing, against about
0.65 V a side from the QVCO design bench there.

The QVCO at ss_cold is the most serious case. On its design bench, with an ideal supply and
lighter loads, it starts on every band tried, late and with its range too high by 5 MHz at the
low end. With the regulator, the buffers and the divider inputs, bands 0 to 4 give no clock
within the bench's 20 ns, and the lowest bands are the ones that cover_low needs.

Not run
-------

- The PFD and counter benches at tt, for comparison.
- The QVCO bench proper at the crossings other than ff_hot_low and ss_cold.
- The divider, pump and loop benches, and mismatch samples, at any crossing.
- Any extracted layout, since no block is drawn yet.
- Any change to a circuit. The failures above stand as found.

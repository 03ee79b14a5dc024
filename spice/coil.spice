* Kutiq tank coil, differential pi model
*
* We use 2.45 nH so that the tank is about 3.6 pF a node at 2.4 GHz, of which
* the cores' MOS capacitance is 30 to 40%. The rest is kit MIM: the bank,
* and the taps of the main and tracking varactors. At Q 11 its 400 Ohm
* differential tank resistance still gives about 2.2 V peak to peak on 3 mA a core.
* Instances pass q={coil_q} so that the series loss follows the corner. The
* default of 11 is the typical coil.

.subckt coil a b vss q=11 l=2.45n fc=2.4e9

* series branch, loss set at the centre frequency
lseries a mid {l}
rseries mid b {2*3.14159265*fc*l/q}

* oxide and substrate at each end
coxa a suba 40f
rsuba suba vss 400
coxb b subb 40f
rsubb subb vss 400

.ends coil

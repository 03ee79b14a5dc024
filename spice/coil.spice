* Kutiq tank coil, differential pi model
*
* We use 4 nH because its 660 Ohm differential tank resistance at Q 11 lets
* each core swing close to the 1.35 V supply on about 2.5 mA, and the tank
* then needs almost no fixed MIM, which keeps the bands inside the cap corners.
* Instances pass q={coil_q} so that the series loss follows the corner. The
* default of 11 is the typical coil.

.subckt coil a b vss q=11 l=4n fc=2.4e9

* series branch, loss set at the centre frequency
lseries a mid {l}
rseries mid b {2*3.14159265*fc*l/q}

* oxide and substrate at each end
coxa a suba 40f
rsuba suba vss 400
coxb b subb 40f
rsubb subb vss 400

.ends coil

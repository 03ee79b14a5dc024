* Kutiq multi-modulus divider, modulus 16 + P

.subckt divider vdd vss clkp clkn p0 p1 p2 p3 ib div fvco2

* Each cell samples its p bit once per output period, before div rises: p3 14
* fvco periods ahead, p2 6 ahead, p1 2 ahead, and p0 on the fvco2 edge that
* retimes div. So the period that starts at a div edge uses the P that the
* modulator set after the previous div edge. P may change any time after div
* rises, but must settle within (modulus - 14) fvco periods (3.2 ns at 22).

* first cell, retiming the second cell's modout into div
xcml vdd vss clkp clkn p0 mod1 fvco2 mod0 mod1 div ib cml23

* TSPC cells
xtspc1 vdd vss fvco2 p1 mod2 fo1 mod1 tspc23
xtspc2 vdd vss fo1 p2 mod3 fo2 mod2 tspc23
xtspc3 vdd vss fo2 p3 vdd fo3 mod3 tspc23

* wire
cmod0 mod0 vss 2f
cmod1 mod1 vss 4f
cmod2 mod2 vss 2f
cmod3 mod3 vss 2f
cfo1 fo1 vss 3f
cfo2 fo2 vss 3f
cfo3 fo3 vss 2f
.ends divider

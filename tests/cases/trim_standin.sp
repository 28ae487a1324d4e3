* passive stand-in for the trim search tests, not the IP
* A gyrator-C resonator whose transconductance follows the trim pin word, the
* supply and the temperature, so a search at the wrong conditions picks a
* different code. f0 = g/(2 pi 32.8p) with 3 pF of the fixture on bp.
.subckt bandpass vdd vss bp iref trim0 trim1 trim2 trim3

* reference input
Rref vdd iref 100k

* resonator
Rq bp vss 20k
Cbp bp vss 29.8p
Cy y vss 32.8p
Ry y vss 1g
Bforward vss y I = {standin_g}*v(gain_scale)*v(bp,vss)
Bbackward bp vss I = {standin_g}*v(gain_scale)*v(y,vss)

* trim word
Bscale gain_scale 0 V = (1 + 0.02*(v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss))/3.3)
+ * (v(vdd,vss)/3.3) * (1 + 0.003*(temper - 27))
Rscale gain_scale 0 1meg
.ends bandpass

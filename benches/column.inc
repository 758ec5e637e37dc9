* ---------------------------------------------------------------------------
* column.inc  one PEPLIX column with its frame stimulus
* ---------------------------------------------------------------------------
* Clock high levels are the bench supply at that instant, so a step on vdd
* reaches every control input as it would from drivers on the same supply.
* sel comes from a row driver on an RC-filtered supply (10 us), which is the
* integration rule for the row lines.

.include photodiode.inc
.include ../spice/peplix.spice

.subckt column vdd out range4=1 topen=312.5n tshs=750n i0=0 tau=4.3n t0=310n ibg=20p ip=0 tp=0 wp=1n
+ vcmlevel=0.6

* column under test
xtop vdd 0 pd gate gate_b rst_b sel shr shs gain4 vcm iref out  peplix
xpd  pd 0  photodiode i0={i0} tau={tau} t0={t0} ibg={ibg} ip={ip} tp={tp} wp={wp}

* next stage
cout out 0 1p

* references
vvcm  vcmsrc 0 {vcmlevel}
rvcm  vcmsrc vcm 100
iiref vdd iref 10u

* frame clocks, normalised to 0..1 and repeating every 1 us
vnshr  nshr  0 pulse(1 0 300n 1n 1n 698n 1u)
vnshs  nshs  0 pulse(1 0 {tshs} 1n 1n {998n-tshs} 1u)
vnrst  nrst  0 pulse(1 0 20n 1n 1n 99n 1u)
vngate ngate 0 pulse(0 1 {topen-0.5n} 0.3n 0.3n 17.2n 1u)
vngb   ngb   0 pulse(1 0 {topen} 0.3n 0.3n 14.7n 1u)
vngain ngain 0 {range4}

* drivers on the bench supply, 100 ohm each
bshr  dshr  0 v = v(nshr)  * v(vdd)
bshs  dshs  0 v = v(nshs)  * v(vdd)
brst  drst  0 v = v(nrst)  * v(vdd)
bgate dgate 0 v = v(ngate) * v(vdd)
bgb   dgb   0 v = v(ngb)   * v(vdd)
bgain dgain 0 v = v(ngain) * v(vdd)
rshr  dshr  shr    100
rshs  dshs  shs    100
rrst  drst  rst_b  100
rgate dgate gate   100
rgb   dgb   gate_b 100
rgain dgain gain4  100

* row driver on a filtered supply
rselfilter vdd vselsupply 100k
cselfilter vselsupply 0 100p
bsel dsel 0 v = v(vselsupply)
rsel dsel sel 100

.ends column

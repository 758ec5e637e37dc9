* ---------------------------------------------------------------------------
* column.inc  one PEPLIX column with its frame stimulus
* ---------------------------------------------------------------------------
* Every control line is driven by a kit inverter on the column's own bench
* supply, so driver current flows from that supply at every edge and every
* high level follows it. The pattern generator behind the inverters switches
* between 0 and the nominal supply with 0.1 ns edges, and each pattern is
* the complement of its line.

.include photodiode.inc
.include drivers.inc
.include ../spice/peplix.spice

* ---------------------------------------------------------------------------
* column
* ---------------------------------------------------------------------------
.subckt column vdd out range4=1 topen=312.5n tshs=750n i0=0 tau=4.3n t0=310n ibg=20p ip=0 tp=0 wp=1n
+ vcmlevel=0.6 selstep=0 tselstep=350n rows=0
xtop   vdd 0 pd gate gate_b rst_b sel_b shr shs gain4 vcm iref out
+      rows_gate rows_gate_b rows_rst_b rows_sel_b  peplix
xparts vdd lit gain4 vcm iref out  columnparts range4={range4} i0={i0} tau={tau} t0={t0} ibg={ibg}
+      ip={ip} tp={tp} wp={wp} vcmlevel={vcmlevel}
vpd    pd lit 0
xlines vdd gate gate_b rst_b sel_b shr shs rows_gate rows_gate_b rows_rst_b rows_sel_b  columnlines
+      topen={topen} tshs={tshs} selstep={selstep} tselstep={tselstep}

* other rows under the same light
* With the whole column lit, each of the other rows' drains draws what the
* drain under test draws until the gate pattern releases pd. rows of them
* are drawn from the drain supply inside the top level, after its strap.
vwindow window 0 pulse(1 0 {topen-0.6n} 0.1n 0.1n {999.8n-topen} 1u)
bothers xtop.vdrain 0 i = {rows} * i(vpd) * v(window)
.ends column

* ---------------------------------------------------------------------------
* photodiode, next stage, references and range line
* ---------------------------------------------------------------------------
.subckt columnparts vdd pd gain4 vcm iref out range4=1 i0=0 tau=4.3n t0=310n ibg=20p ip=0 tp=0 wp=1n
+ vcmlevel=0.6
xpd    pd 0  photodiode i0={i0} tau={tau} t0={t0} ibg={ibg} ip={ip} tp={tp} wp={wp}
cout   out 0 1p
vvcm   vcmsrc 0 {vcmlevel}
rvcm   vcmsrc vcm 100
iiref  vdd iref 10u
* gain4, 29 fF at each of 63 other PGAs and 12 mm of metal 3
vpgain pgain 0 {(1-range4)*vdd}
xdgain pgain gain4 vdd 0 idleline cline=3.7p rline=300
.ends columnparts

* ---------------------------------------------------------------------------
* frame lines, repeating every 1 us
* ---------------------------------------------------------------------------
.subckt columnlines vdd gate gate_b rst_b sel_b shr shs rows_gate rows_gate_b rows_rst_b rows_sel_b
+ topen=312.5n tshs=750n selstep=0 tselstep=350n

* pattern generator
* The row is selected from the frame start to 770 ns. The other rows hold
* dark storage nodes, reset once in the first frame.
vpshr  pshr  0 pulse(0 {vdd} 300n 0.1n 0.1n 699.8n 1u)
vpshs  pshs  0 pulse(0 {vdd} {tshs} 0.1n 0.1n {999.8n-tshs} 1u)
vprst  prst  0 pulse(0 {vdd} 20n 0.1n 0.1n 99.9n 1u)
vpgate pgate 0 pulse({vdd} 0 {topen-0.5n} 0.1n 0.1n 17.4n 1u)
vpgb   pgb   0 pulse(0 {vdd} {topen} 0.1n 0.1n 14.9n 1u)
vpsel  psel  0 pulse({vdd} 0 770n 0.1n 0.1n 229.8n 1u)
vprows prows 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
vplow  plow  0 {vdd}
vphigh phigh 0 0

* select driver's own supply, stepped alone by selstep at tselstep for the
* share of a supply step that passes through sel
vselect vselect vdd pwl(0 0 {tselstep} 0 {tselstep+1n} {selstep})

* drivers and lines
* Line estimates hold the other 63 loads and the wire. Row lines cross 64
* pixels at a 15 um pitch on metal 1 (about 0.15 pF and 150 ohm). The PGA
* lines cross 64 PGAs of 193 um on metal 3 (about 1.9 pF and 300 ohm).
* gate      XMD gate and overlap, 3.5 fF
* gate_b    XMG, 3.3 fF
* rst_b     XMR, 2.9 fF
* sel_b     select 8/0.15, 14 fF
* shr       PGA reset switch and driver, 10.5 fF
* shs       PGA signal driver, 5 fF
xdgate pgate gate   vdd     0 fastline cline=0.4p  rline=150
xdgb   pgb   gate_b vdd     0 fastline cline=0.35p rline=150
xdrst  prst  rst_b  vdd     0 rowline  cline=0.35p rline=150
xdsel  psel  sel_b  vselect 0 rowline  cline=1.05p rline=150
xdshr  pshr  shr    vdd     0 fastline cline=2.5p  rline=300
xdshs  pshs  shs    vdd     0 fastline cline=2.2p  rline=300

* other rows, drain on, gate switch off, not selected
* Their pixels load these lines as the instance of multiplicity 63.
xrgate plow  rows_gate   vdd 0 idleline cline=0.15p rline=150
xrgb   phigh rows_gate_b vdd 0 idleline cline=0.15p rline=150
xrrst  prows rows_rst_b  vdd 0 idleline cline=0.15p rline=150
xrsel  phigh rows_sel_b  vdd 0 idleline cline=0.15p rline=150

.ends columnlines

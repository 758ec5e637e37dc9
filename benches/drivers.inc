* ---------------------------------------------------------------------------
* drivers.inc  kit inverters driving the column's control lines
* ---------------------------------------------------------------------------
* Each line is a kit inverter on the bench supply of its column, followed by
* the line itself as three RC sections with the pixel or PGA under test at
* the far end. cline holds the other loads on the line and its wire. The
* inverters invert, so every pattern is the complement of its line.

* ---------------------------------------------------------------------------
* line, three RC sections
* ---------------------------------------------------------------------------
.subckt rcline near line vss cline=0.4p rline=150
r1        near  tap1  {rline/3}
c1        tap1  vss   {cline/3}
r2        tap1  tap2  {rline/3}
c2        tap2  vss   {cline/3}
r3        tap2  line  {rline/3}
c3        line  vss   {cline/3}
.ends rcline

* ---------------------------------------------------------------------------
* gate and PGA lines, inv_16
* ---------------------------------------------------------------------------
* At ss, 1.71 V, 70 C into 0.4 pF and 150 ohm it falls in 0.25 ns and rises
* in 0.53 ns, into 2.5 pF and 300 ohm in 1.8 and 3.5 ns.
.subckt fastline pattern line vdd vss cline=0.4p rline=150
xinverter pattern vss vss vdd vdd near  sky130_fd_sc_hd__inv_16
xline     near line vss  rcline cline={cline} rline={rline}
.ends fastline

* ---------------------------------------------------------------------------
* reset and select lines, inv_4
* ---------------------------------------------------------------------------
* Into 0.35 pF it falls in 0.75 ns and rises in 1.7 ns at ss, 1.71 V, 70 C.
.subckt rowline pattern line vdd vss cline=0.4p rline=150
xinverter pattern vss vss vdd vdd near  sky130_fd_sc_hd__inv_4
xline     near line vss  rcline cline={cline} rline={rline}
.ends rowline

* ---------------------------------------------------------------------------
* static lines, inv_1
* ---------------------------------------------------------------------------
.subckt idleline pattern line vdd vss cline=0.4p rline=150
xinverter pattern vss vss vdd vdd near  sky130_fd_sc_hd__inv_1
xline     near line vss  rcline cline={cline} rline={rline}
.ends idleline

* ---------------------------------------------------------------------------
* drivers.inc  kit buffers driving the column's control lines
* ---------------------------------------------------------------------------
* Each line is a kit buffer on the bench supply of its column, followed by
* the line itself as three RC sections with the pixel or PGA under test at
* the far end. cline holds the other 63 loads on the line and its wire.

* ---------------------------------------------------------------------------
* row and PGA lines, one buf_16
* ---------------------------------------------------------------------------
.subckt rowline in line vdd vss cline=0.4p rline=150
xbuffer  in vss vss vdd vdd near  sky130_fd_sc_hd__buf_16
r1       near  tap1  {rline/3}
c1       tap1  vss   {cline/3}
r2       tap1  tap2  {rline/3}
c2       tap2  vss   {cline/3}
r3       tap2  line  {rline/3}
c3       line  vss   {cline/3}
.ends rowline

* ---------------------------------------------------------------------------
* gate lines, three buf_16 in parallel
* ---------------------------------------------------------------------------
* One buf_16 gave a 0.59 ns rise into 0.45 pF at ss, 1.71 V, 70 C, against
* the 0.3 ns edges of the frame. Three give 0.24 ns.
.subckt gateline in line vdd vss cline=0.4p rline=150
xbuffer1 in vss vss vdd vdd near  sky130_fd_sc_hd__buf_16
xbuffer2 in vss vss vdd vdd near  sky130_fd_sc_hd__buf_16
xbuffer3 in vss vss vdd vdd near  sky130_fd_sc_hd__buf_16
r1       near  tap1  {rline/3}
c1       tap1  vss   {cline/3}
r2       tap1  tap2  {rline/3}
c2       tap2  vss   {cline/3}
r3       tap2  line  {rline/3}
c3       line  vss   {cline/3}
.ends gateline

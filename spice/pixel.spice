* ---------------------------------------------------------------------------
* pixel.spice  gated five-transistor pixel with MIM storage
* ---------------------------------------------------------------------------

.subckt pixel vdd vpix vss pd gate gate_b rst_b sel_b col rows=1

* rows is the multiplicity of the instance. The top level holds the other 63
* rows of the column as one instance, and ngspice's own instance multiplier
* does not reach kit devices inside a subcircuit, so every device carries it.

* photodiode drain
* 2.1 kohm at ss_cold gives Ron x C_pd near 0.09 ns against 0.15 ns.
XMD      pd     gate    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  m={rows}

* gate switch and storage reset
* Both share one storage-side diffusion (0.84 x 0.29 um), so its area and
* outer perimeter are split between the two instances. After the gate closes
* the held node sits a few mV above VDD, and 26 mV above it after a 20 mV
* supply drop. At L 0.15 each switch then leaked 0.12 to 0.62 nA out of it at
* fs, 1.71 V, 70 C, and the node followed VDD. Longer channels keep that
* under 2.5 pA. The gate switch must carry x1 full scale as a 1 ns pulse
* with store near 1.2 V at ss_cold, and pd fell to -7 mV there at L 0.25.
* L 0.2 keeps pd at 0.13 V and adds no overlap to gate_b, where each added
* um of width raised the held node's share of a VDD step by about 0.4%.
XMG      store  gate_b  pd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.2   ad=0.122 as=0.244 pd=1.13  ps=2.26  m={rows}
XMR      store  rst_b   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.35  ad=0.122 as=0.244 pd=1.13  ps=2.26  m={rows}

* storage capacitor
XCS      store  vss     sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5  m={rows}

* row select
* On the drain side, driven low, so the selected row's gate sits at VSS and
* the output does not follow the row line's high level. It sits in an n-well
* of its own on vpix, because a drain diffusion in the VDD well would carry a
* supply step into the floating drains of the unselected rows, which dark
* storage nodes join to the column line. W 8 keeps its drop near 30 mV at
* 40 uA at ss, 1.71 V, 70 C.
XMS      drain  sel_b   vpix   vpix sky130_fd_pr__pfet_01v8      w=8    l=0.15 nf=2   ad=1.16  as=2.32  pd=8.58  ps=17.16  m={rows}

* source follower
* Its body is its source, in an isolated p-well, so its gain is near 0.99
* against 0.87 with its body on VSS, and x1 full scale needs about 0.51 V on
* store against 0.58 V. The gate switch keeps that much more drive at the
* bottom of the range. Free of body effect its Vgs falls by about 0.11 V, so
* the follower keeps 81 mV of Vds - Vdsat at the dark level at ss_hot.
* L 0.5 keeps gm for column settling. Its source is the column line.
XMF      drain  store   col    col  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5          ad=0.87  as=0.87  pd=6.58  ps=6.58  m={rows}

* isolated p-well
* About 4.5 x 3 um of p-well on col in a deep n-well ring that joins the
* select's n-well on vpix. The kit's p-well to deep n-well diode has a
* 0.9 nohm series resistance that stalled the column benches, so the
* junction is placed as its capacitance near 0.5 V reverse (kit cj and cjsw),
* and the deep n-well's own junction as its capacitance to VSS.
Cwell    col    vpix   9f  m={rows}
Cdeep    vpix   vss    2f  m={rows}

.ends pixel

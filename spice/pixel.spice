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
* Both share one storage-side diffusion, so its area and outer perimeter are
* split between the two instances. After the gate closes the held node sits
* a few mV above VDD, and 26 mV above it after a 20 mV supply drop. At L 0.15
* each switch then leaked 0.12 to 0.62 nA out of it at fs, 1.71 V, 70 C, and
* the node followed VDD. The storage reset stays at L 0.35 for that. The gate
* switch must carry x1 full scale as a 1 ns pulse with store near 1.15 V at
* ss_cold. At 0.84/0.25 pd fell to -0.35 V there and 1.5% of the charge
* stayed on pd, at 0.84/0.2 pd fell to -0.17 V. 1.5/0.2 keeps pd at +0.19 V
* and leaves 0.22%, and supply_step stays at 0.70 mV at fs, 1.71 V, 70 C.
XMG      store  gate_b  pd     vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.2   ad=0.2175 as=0.435 pd=1.79  ps=3.58  m={rows}
XMR      store  rst_b   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.35  ad=0.2175 as=0.244 pd=1.79  ps=2.26  m={rows}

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
* gm/ID near 8.4 at L 0.5 (nfet_01v8_lvt table, 13.3 A/m at 40 uA). L 0.5
* keeps gm for column settling at that Vgs. Its source is the column line.
XMF      drain  store   col    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5          ad=0.87  as=0.87  pd=6.58  ps=6.58  m={rows}

.ends pixel

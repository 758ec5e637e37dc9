* ---------------------------------------------------------------------------
* pixel.spice  gated five-transistor pixel with MIM storage
* ---------------------------------------------------------------------------

.subckt pixel vdd vpix vss pd gate gate_b rst_b sel_b col

* photodiode drain
* 2.1 kohm at ss_cold gives Ron x C_pd near 0.09 ns against 0.15 ns.
XMD      pd     gate    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* gate switch and storage reset
* Both share one storage-side diffusion (0.84 x 0.29 um), so its area and
* outer perimeter are split between the two instances. After the gate closes
* the held node sits a few mV above VDD, and 26 mV above it after a 20 mV
* supply drop. At L 0.15 each switch then leaked 0.12 to 0.62 nA out of it at
* fs, 1.71 V, 70 C, and the node followed VDD. Longer channels keep that
* under 2.5 pA. The gate switch stops at L 0.25 because its drive near the
* bottom of the x1 range, with the storage node near 1.1 V, sets how far the
* node follows the photodiode inside the gate. At L 0.35 the column swing
* stopped near 0.47 V at ss_cold.
XMG      store  gate_b  pd     vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.25  ad=0.122 as=0.244 pd=1.13  ps=2.26
XMR      store  rst_b   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.35  ad=0.122 as=0.244 pd=1.13  ps=2.26

* storage capacitor
XCS      store  vss     sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5

* row select
* On the drain side, driven low, so the selected row's gate sits at VSS and
* the output does not follow the row line's high level. It sits in an n-well
* of its own on vpix, because a drain diffusion in the VDD well would carry a
* supply step into the floating drains of the unselected rows, which dark
* storage nodes join to the column line. W 8 keeps its drop near 30 mV at
* 40 uA at ss, 1.71 V, 70 C.
XMS      drain  sel_b   vpix   vpix sky130_fd_pr__pfet_01v8      w=8    l=0.15 nf=2   ad=1.16  as=2.32  pd=8.58  ps=17.16

* source follower
* gm/ID near 8.4 at L 0.5 (nfet_01v8_lvt table, 13.3 A/m at 40 uA). L 0.5
* keeps gm for column settling at that Vgs. Its source is the column line.
XMF      drain  store   col    vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5          ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends pixel

* ---------------------------------------------------------------------------
* pixel.spice  gated five-transistor pixel with MIM storage
* ---------------------------------------------------------------------------

.subckt pixel vdd vpix vss pd gate gate_b rst_b sel col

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

* source follower
* gm/ID near 8.4 at L 0.5 (nfet_01v8_lvt table, 13.3 A/m at 40 uA). A wider,
* weakly inverted follower would leave the row select at its threshold near
* the reset level, so its drop and the column gain would follow the signal.
* L 0.5 keeps gm for column settling at that Vgs.
XMF      vpix   store   follow vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.5          ad=0.87  as=0.87  pd=6.58  ps=6.58

* row select
* Triode at 0.17 V of overdrive and a 10 mV drop at the ss_cold reset level
* (operating point at 40 uA). The column side is the shared middle diffusion
* to keep the unselected load on col small.
XMS      follow sel     col    vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.15  nf=2   ad=4.64  as=2.32  pd=33.16 ps=16.58

.ends pixel

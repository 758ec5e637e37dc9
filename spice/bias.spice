* ---------------------------------------------------------------------------
* bias.spice  wide-swing cascode bias lines from iref
* ---------------------------------------------------------------------------
* The lines are derived in one direction only: vbnc from iref, vbpc and vbp
* from vbnc, then vbn from vbp and vbpc. No branch feeds an earlier one, so
* the cell has no zero-current state and needs no start-up circuit.

.subckt bias vdd vss iref vbn vbnc vbp vbpc

* ---------------------------------------------------------------------------
* vbnc reference stack on iref
* ---------------------------------------------------------------------------
* The triode device under the cascode replica sets the sink drain level
* (0.25 V at tt), so vbnc follows both the cascode Vgs and the sink overdrive.

* cascode replica, 5 uA/um, gm/ID 12.6 at L 0.5 (nfet_01v8 table)
xmnref   iref     iref  nshift   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* triode level shift, width set in simulation for a 0.25 V drain at tt
xmnshift nshift   iref  vss      vss  sky130_fd_pr__nfet_01v8     w=0.55 l=1    ad=0.16  as=0.16  pd=1.68  ps=1.68

* vbnc filter, about 9 kohm into the vbnc capacitor
xrvbnc   iref     vbnc  vss           sky130_fd_pr__res_high_po_0p35 l=10

* ---------------------------------------------------------------------------
* vbpc stack
* ---------------------------------------------------------------------------

* copy of the vbnc stack, 10 uA
xmnsink1 vbpc     vbnc  nshift1  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmnshft1 nshift1  vbnc  vss      vss  sky130_fd_pr__nfet_01v8     w=0.55 l=1    ad=0.16  as=0.16  pd=1.68  ps=1.68
* triode level shift, width set in simulation for 0.3 V below vdd at tt.
* It is lvt because a standard pfet is off at this Vsg (about 0.93 V).
xmpshift pshift   vbpc  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1.7  l=1    ad=0.49  as=0.49  pd=3.98  ps=3.98
* cascode replica, 2.5 uA/um, gm/ID 8.2 at L 0.5 (pfet_01v8_lvt table)
xmpref   vbpc     vbpc  pshift   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* vbp reference
* ---------------------------------------------------------------------------

* copy of the vbnc stack, 10 uA
xmnsink2 vbp      vbnc  nshift2  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmnshft2 nshift2  vbnc  vss      vss  sky130_fd_pr__nfet_01v8     w=0.55 l=1    ad=0.16  as=0.16  pd=1.68  ps=1.68
* source, 1.25 uA/um, gm/ID 9.7 at L 1 (pfet_01v8 table)
xmpsrc2  psource2 vbp   vdd      vdd  sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* cascode, 2.5 uA/um, gm/ID 8.2 at L 0.5 (pfet_01v8_lvt table)
xmpcas2  vbp      vbpc  psource2 vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* vbn reference
* ---------------------------------------------------------------------------

* source, 1.25 uA/um, gm/ID 9.7 at L 1 (pfet_01v8 table)
xmpsrc3  psource3 vbp   vdd      vdd  sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
* cascode, 2.5 uA/um, gm/ID 8.2 at L 0.5 (pfet_01v8_lvt table)
xmpcas3  vbn      vbpc  psource3 vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
* cascode, 5 uA/um, gm/ID 12.6 at L 0.5 (nfet_01v8 table)
xmncas3  vbn      vbnc  nsource3 vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* sink, 2.5 uA/um, gm/ID 12.7 at L 1 (nfet_01v8 table)
xmnsrc3  nsource3 vbn   vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------------------
* line decoupling
* ---------------------------------------------------------------------------
* Each line is tied to the rail that its devices' sources sit on, so a supply
* step moves gate and source together. At 0.8 pF the current change just
* after a 20 mV, 1 ns step stays within about 10% of the settled change.

xcvbn    vbn      vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbnc   vbnc     vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbp    vbp      vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbpc   vbpc     vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias

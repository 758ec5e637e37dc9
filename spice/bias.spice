* ---------------------------------------------------------------------------
* bias.spice  wide-swing cascode bias lines from iref
* ---------------------------------------------------------------------------
* The lines are derived in one direction only: vbnc_local from iref, vbpc
* and vbp from vbnc_local, then vbn from vbp and vbpc. No branch feeds an
* earlier one, so the cell has no zero-current state and needs no start-up
* circuit. vbnc, the OTA's cascode line, is a separate branch off iref that
* feeds nothing in this cell.

.subckt bias vdd vss iref vbn vbnc vbp vbpc

* ---------------------------------------------------------------------------
* vbnc reference stack on iref
* ---------------------------------------------------------------------------
* The triode device under the cascode replica sets the sink drain level
* (0.27 V at tt), so vbnc follows both the cascode Vgs and the sink overdrive.

* cascode replica, 0.625 uA/um, gm/ID 18.5 at L 1 (nfet_01v8 table)
xmnref   iref       iref       nshift     vss  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64  as=4.64  pd=32.58   ps=32.58
* triode level shift, width set in simulation for a 0.27 V drain at tt
xmnshift nshift     iref       vss        vss  sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18    ps=2.18

* local cascode line, about 9 kohm into one unit, which carries only the
* gates of the derived branches
xrlocal  iref       vbnc_local vss  sky130_fd_pr__res_high_po_0p35 l=10

* OTA cascode line
* When out leaves the rail at the PGA reset after an overload, the OTA's fold
* nodes fall by about 1 V and kick vbnc by about -10 mV through the cascodes'
* gate capacitance. Fed from iref through 9 kohm, the kick reached the iref
* node at 0.64 and every line derived from it, and its 155 ns recovery moved
* the tail current and the column load between the next frame's samples
* (2.68 mV at x4, tt). About 340 kohm leaves 5% of it on iref, and vbnc then
* recovers in about 1.7 us, which moves only the cascodes' drain level. The
* split costs settling_x4 about 14 ns at ss_hot (213.1 to 227.4 ns).
xrvbnc1  iref       vbnc_tap   vss  sky130_fd_pr__res_high_po_0p35 l=150
xrvbnc2  vbnc_tap   vbnc       vss  sky130_fd_pr__res_high_po_0p35 l=150

* ---------------------------------------------------------------------------
* vbpc stack
* ---------------------------------------------------------------------------

* copy of the reference stack, 10 uA
xmnsink1 vbpc       vbnc_local nshift1    vss  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64  as=4.64  pd=32.58   ps=32.58
xmnshft1 nshift1    vbnc_local vss        vss  sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18    ps=2.18
* triode level shift, width set in simulation for 0.32 V below vdd at tt.
* It is lvt because a standard pfet is off at this Vsg (about 0.95 V).
xmpshift pshift     vbpc       vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=1.7  l=1    ad=0.49  as=0.49  pd=3.98    ps=3.98
* cascode replica, 0.385 uA/um, gm/ID 12 at L 1 (pfet_01v8_lvt table)
xmpref   vbpc       vbpc       pshift     vdd  sky130_fd_pr__pfet_01v8_lvt w=26   l=1    ad=7.54  as=7.54  pd=52.58   ps=52.58

* ---------------------------------------------------------------------------
* vbp reference
* ---------------------------------------------------------------------------

* copy of the reference stack, 10 uA
xmnsink2 vbp        vbnc_local nshift2    vss  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64  as=4.64  pd=32.58   ps=32.58
xmnshft2 nshift2    vbnc_local vss        vss  sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18    ps=2.18
* source, 0.625 uA/um, gm/ID 12.3 at L 1 (pfet_01v8 table)
xmpsrc2  psource2   vbp        vdd        vdd  sky130_fd_pr__pfet_01v8     w=16   l=1    ad=4.64  as=4.64  pd=32.58   ps=32.58
* cascode, 0.385 uA/um, gm/ID 12 at L 1 (pfet_01v8_lvt table)
xmpcas2  vbp        vbpc       psource2   vdd  sky130_fd_pr__pfet_01v8_lvt w=26   l=1    ad=7.54  as=7.54  pd=52.58   ps=52.58

* ---------------------------------------------------------------------------
* vbn reference
* ---------------------------------------------------------------------------

* source, 0.625 uA/um, gm/ID 12.3 at L 1 (pfet_01v8 table)
xmpsrc3  psource3   vbp        vdd        vdd  sky130_fd_pr__pfet_01v8     w=16   l=1    ad=4.64  as=4.64  pd=32.58   ps=32.58
* cascode, 0.385 uA/um, gm/ID 12 at L 1 (pfet_01v8_lvt table)
xmpcas3  vbn        vbpc       psource3   vdd  sky130_fd_pr__pfet_01v8_lvt w=26   l=1    ad=7.54  as=7.54  pd=52.58   ps=52.58
* cascode, 0.625 uA/um, gm/ID 18.5 at L 1 (nfet_01v8 table)
xmncas3  vbn        vbnc_local nsource3   vss  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64  as=4.64  pd=32.58   ps=32.58
* sink, 2.5 uA/um, gm/ID 12.7 at L 1 (nfet_01v8 table)
xmnsrc3  nsource3   vbn        vss        vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58    ps=8.58

* ---------------------------------------------------------------------------
* line decoupling
* ---------------------------------------------------------------------------
* Each line is tied to the rail that its devices' sources sit on, so a supply
* step moves gate and source together. At 0.8 pF the current change just
* after a 20 mV, 1 ns step stays within about 10% of the settled change.
* vbnc keeps six units. With one unit, while the other lines were still
* derived from vbnc, settling_x4 at ss_hot stretched from 216 to 273 ns.

xcvbn    vbn        vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbnc1  vbnc       vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbnc2  vbnc       vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbnc3  vbnc       vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbnc4  vbnc       vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbnc5  vbnc       vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbnc6  vbnc       vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xclocal  vbnc_local vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbp    vbp        vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbpc   vbpc       vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias

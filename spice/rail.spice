* ---------------------------------------------------------------------------
* rail.spice  filtered native follower supply for the pixel drains
* ---------------------------------------------------------------------------

.subckt rail vdd vss vpix

* first low-pass section
* 12 x 168 kohm into 6 pF sets the slow pole near 13 us at tt and
* above 11 us with low capacitors at ff_cold.
XR1_1    vdd      upper1   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_2    upper1   upper2   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_3    upper2   upper3   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_4    upper3   upper4   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_5    upper4   upper5   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_6    upper5   upper6   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_7    upper6   upper7   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_8    upper7   upper8   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_9    upper8   upper9   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_10   upper9   upper10  vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_11   upper10  upper11  vss  sky130_fd_pr__res_high_po_0p35  l=150
XR1_12   upper11  filter   vss  sky130_fd_pr__res_high_po_0p35  l=150
XC1_1    filter   vss  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XC1_2    filter   vss  sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XC1_3    filter   vss  sky130_fd_pr__cap_mim_m3_1  w=29 l=29

* power-up bypass
* The diode charges the filter to within about one threshold of VDD during
* power-up and carries no current afterwards, because the filter has no DC
* load. Its conductance near zero bias stays far below that of the resistor.
XMB      filter   filter   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

* second low-pass section
* A second pole near 1 us flattens the first microsecond of a supply step,
* where a single pole would pass t / tau of it (4% at 400 ns).
XR2_1    filter   lower1   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR2_2    lower1   lower2   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR2_3    lower2   lower3   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR2_4    lower3   lower4   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR2_5    lower4   lower5   vss  sky130_fd_pr__res_high_po_0p35  l=150
XR2_6    lower5   bias     vss  sky130_fd_pr__res_high_po_0p35  l=150
XC2_1    bias     vss  sky130_fd_pr__cap_mim_m3_1  w=22 l=22

* native cascode follower
* A single native at gm/gds near 18 (nfet_03v3_nvt table, L 0.9) passes about
* 5% of a supply step to its source. The cascode holds the follower drain, and
* the ratio of the two widths sets both drain voltages near 0.15 to 0.25 V.
XMC      middle   bias     vdd      vss  sky130_fd_pr__nfet_03v3_nvt  w=16   l=0.9  nf=2  ad=4.64  as=4.64  pd=17.16 ps=33.16
XMN      vpix     bias     middle   vss  sky130_fd_pr__nfet_03v3_nvt  w=4    l=0.9         ad=1.16  as=1.16  pd=8.58  ps=8.58

* rail decoupling
XCV      vpix     vss  sky130_fd_pr__cap_mim_m3_1  w=30 l=30

.ends rail

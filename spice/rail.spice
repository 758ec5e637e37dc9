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
* power-up and carries no DC current afterwards, because the filter has no DC
* load. After a supply step its leakage near zero bias moves the filter, so
* it is narrow. 400 ns after a 20 mV step at fs, 1.71 V, 70 C it carries
* 4.7 nA, half the current of the filter resistor, where 2/0.35 carried
* 42 nA. A weaker diode slows the power-up further.
XMB      filter   filter   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42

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
* Both gates sit on the filtered VDD, so the cascode XMC saturates only while
* its own Vgs exceeds its Vdsat, and the follower XMN only while its Vgs
* exceeds that of XMC by its Vdsat. The 3.3 V native stops at L 0.9, and two
* of them could not do both at every corner at any width ratio without
* pulling vpix down. The follower is therefore the 5 V native at L 1.5, whose
* threshold is about 70 mV above that of the cascode. Both are wide to keep
* their Vdsat between 0.07 and 0.16 V.
* At 40 uA both run near 0.44 A/m, where the tables give gm/ID 19.8 for the
* cascode (nfet_03v3_nvt, L 0.9) and 20.9 with gm/gds 820 for the follower
* (nfet_05v0_nvt, L 1.5).
XMC      vdd      bias     middle   vss  sky130_fd_pr__nfet_03v3_nvt  w=100  l=0.9  nf=4  ad=21.75 as=14.5  pd=151.74 ps=101.16
XMN      middle   bias     vpix     vss  sky130_fd_pr__nfet_05v0_nvt  w=100  l=1.5  nf=4  ad=14.5  as=21.75 pd=101.16 ps=151.74

* rail decoupling
XCV      vpix     vss  sky130_fd_pr__cap_mim_m3_1  w=30 l=30

.ends rail

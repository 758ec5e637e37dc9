* ---------------------------------------------------------------------------
* column_load.spice  column line current sink on vbn
* ---------------------------------------------------------------------------
* The sink is 4 um long for output resistance, so it differs in length from
* the 1 um vbn reference. At 4 um the table gives 1.01 uA/um at the reference
* Vgs, but the reference drain sits at 0.25 V and this drain at 0.45 to 1.0 V,
* which adds about 10%. The width is cut to 22.5 um to keep the current near
* 25 uA, so mismatch and corners stay inside 20 to 30 uA.

.subckt column_load col vbn vss
xmload col vbn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=4 ad=6.53 as=6.53 pd=45.58 ps=45.58
* gm/ID 10.7, gm/gds 249 at L 4 (nfet_01v8 table), 25 uA
.ends column_load

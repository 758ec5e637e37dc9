* ---------------------------------------------------------------------------
* column_load.spice  column line current sink on vbn
* ---------------------------------------------------------------------------
* The sink is 4 um long for output resistance, so it differs in length from
* the 1 um vbn reference. At 4 um the table gives 1.01 uA/um at the reference
* Vgs, and the drain at 0.45 to 1.0 V instead of the reference's 0.25 V adds
* about 10%, so 36 um carries about 40 uA. The column runs at 40 uA rather
* than 25 uA because settling at x4 missed 250 ns at ss_hot at 25 and 30 uA.

.subckt column_load col vbn vss
* gm/ID 10.7, gm/gds 249 at L 4 (nfet_01v8 table), 40 uA
xmload col vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends column_load

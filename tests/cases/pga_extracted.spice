* test netlist in the form of a flat extraction of the PGA
.subckt pga vdd vss col shr shs gain4 vcm vbn vbnc vbp vbpc out fb
X0 cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X1 vg fb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X2 out xota_n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
X3 vg shr fb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X4 vg early cintop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw0 vg out 0.25f
Cw1 fb vg 34.5f
Cw2 vg vss 21.3f
Cw3 out vss 12f
Cw4 vg
+ fb 1e-16
Cw5 vg shs 0.07f
Cw6 input cintop 136e-15
Cw7 cintop vg 3f
.ends

* ---------------------------------------------------------------------------
* peplix.spice  PEPLIX column top level
* ---------------------------------------------------------------------------
* The other 63 rows of the column are one pixel instance of multiplicity 63
* (rows=63) on row lines of their own (rows_*), so their followers, floating
* drains and storage nodes load the column line as transistors.

.subckt peplix vdd vss pd gate gate_b rst_b sel_b shr shs gain4 vcm iref out
+ rows_gate rows_gate_b rows_rst_b rows_sel_b

* bias and rails
xbias  vdd vss iref vbn vbnc vbp vbpc  bias
xrail  vdd vss vpix                    rail

* drain supply
* The drains, storage resets and n-wells of the pixels sit on vdrain. An
* excitation of ten times full scale on the whole column draws about 18 pC
* through the 64 drains within 1 ns, and pd starts from vdrain when its drain
* releases it 1.5 ns later. No decoupling that fits holds that charge within
* a few mV (about 2.6 nF for 7 mV), so it is drawn through the strap from VDD.
* The strap is metal 3, 2 um wide, along the 1.2 mm column and fed from the
* array edge. It is modelled as half its length carrying the whole current,
* which gives the far end's drop under a load spread evenly along it
* (about 14 ohm).
rdrain  vdd    vdrain sky130_fd_pr__res_generic_m3 w=2 l=600
* One unit (about 1.9 pF) keeps the strap's time constant near 26 ps. Ten
* units held the strap 0.95 mV low at the release and left 0.23% of full
* scale at tt, so the decoupling is kept small.
xcdrain vdrain vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* selected pixel and the other rows
xpixel vdrain vpix vss pd gate gate_b rst_b sel_b col  pixel
xrows  vdrain vpix vss rows_pd rows_gate rows_gate_b rows_rst_b rows_sel_b col  pixel  rows=63

* column line
xload  col vbn vss  column_load
* estimated wire load: 1.2 mm of metal 1 at 0.3 fF/um
ccol   col vss 0.36p

* readout
xpga   vdd vss col shr shs gain4 vcm vbn vbnc vbp vbpc out out  pga

.ends peplix

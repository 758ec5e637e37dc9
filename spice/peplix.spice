* ---------------------------------------------------------------------------
* peplix.spice  PEPLIX column top level
* ---------------------------------------------------------------------------
* The other 63 rows of the column are one pixel instance of multiplicity 63
* on row lines of their own (rows_*), so their followers, floating drains and
* storage nodes load the column line as transistors.

.subckt peplix vdd vss pd gate gate_b rst_b sel_b shr shs gain4 vcm iref out
+ rows_gate rows_gate_b rows_rst_b rows_sel_b

* bias and rails
xbias  vdd vss iref vbn vbnc vbp vbpc  bias
xrail  vdd vss vpix                    rail

* selected pixel and the other rows
xpixel vdd vpix vss pd gate gate_b rst_b sel_b col  pixel
xrows  vdd vpix vss rows_pd rows_gate rows_gate_b rows_rst_b rows_sel_b col  pixel  m=63

* column line
xload  col vbn vss  column_load
* estimated wire load: 1.2 mm of metal 1 at 0.3 fF/um
ccol   col vss 0.36p

* readout
xpga   vdd vss col shr shs gain4 vcm vbn vbnc vbp vbpc out out  pga

.ends peplix

* ---------------------------------------------------------------------------
* peplix.spice  PEPLIX column top level
* ---------------------------------------------------------------------------
* The selected pixel drives the column line; the other 63 rows of the column
* are present only as the estimated load on col.

.subckt peplix vdd vss pd gate gate_b rst_b sel shr shs gain4 vcm iref out

* bias and rails
xbias  vdd vss iref vbn vbnc vbp vbpc  bias
xrail  vdd vss vpix                    rail

* selected pixel
xpixel vdd vpix vss pd gate gate_b rst_b sel col  pixel

* column line
xload  col vbn vss  column_load
* estimated wire load: 63 unselected row selects at about 10 fF each
* (16 um junction and gate overlap) and 1.2 mm of metal 1 at 0.3 fF/um
ccol   col vss 1p

* readout
xpga   vdd vss col shr shs gain4 vcm vbn vbnc vbp vbpc out out  pga

.ends peplix

vpix power-up: rail settling after a 1 us supply ramp
* ---------------------------------------------------------------------------
* review_vpix_powerup.sp  vpix settling from supply power-up
* ---------------------------------------------------------------------------
* The whole column starts from zero. The storage reset is held on, so the
* follower gate tracks VDD and the rail carries the column current from the
* start. The reference current and vcm come up with the supply.

.include photodiode.inc
.include drivers.inc
.include ../spice/peplix.spice

* supply ramp and references
Vdd   vdd    0 pwl(0 0 1u {vdd})
Iref  vdd    iref pwl(0 0 1u 10u)
Vvcm  vcmsrc 0 pwl(0 0 1u 0.6)
Rvcm  vcmsrc vcm 100

* static controls from the line drivers, which power up with the supply and
* invert
Xdgate vdd  gate        vdd 0 fastline cline=0.4p  rline=150
Xdgb   0    gate_b      vdd 0 fastline cline=0.35p rline=150
Xdrst  vdd  rst_b       vdd 0 rowline  cline=0.35p rline=150
Xdsel  vdd  sel_b       vdd 0 rowline  cline=1.05p rline=150
Xdshr  0    shr         vdd 0 fastline cline=2.5p  rline=300
Xdshs  0    shs         vdd 0 fastline cline=2.2p  rline=300
Xdgain 0    gain4       vdd 0 idleline cline=3.7p  rline=300
Xrgate vdd  rows_gate   vdd 0 idleline cline=0.15p rline=150
Xrgb   0    rows_gate_b vdd 0 idleline cline=0.15p rline=150
Xrrst  vdd  rows_rst_b  vdd 0 idleline cline=0.15p rline=150
Xrsel  0    rows_sel_b  vdd 0 idleline cline=0.15p rline=150

* column under test
Xtop  vdd 0 pd gate gate_b rst_b sel_b shr shs gain4 vcm iref out
+     rows_gate rows_gate_b rows_rst_b rows_sel_b  peplix
Xpd   pd 0 photodiode
Cout  out 0 1p

.control
set num_threads=1
save v(xtop.vpix) v(xtop.col) v(out)

* Start from zero with a coarse step, because only the slow rail tail matters.
tran 10n 100u 0 50n uic
meas tran vpix_end find v(xtop.vpix) at=100u
meas tran col_end  find v(xtop.col)  at=100u
meas tran out_end  find v(out)       at=100u
let deviation = abs(v(xtop.vpix) - vpix_end)
meas tran settle_time when deviation=5m cross=last
let settle_us = settle_time * 1e6
echo "vpix_settle_us = $&settle_us"
echo "vpix_final = $&vpix_end"
echo "col_final = $&col_end"
echo "out_final = $&out_end"
.endc
.end

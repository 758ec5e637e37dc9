vpix power-up: rail settling after a 1 us supply ramp
* ---------------------------------------------------------------------------
* review_vpix_powerup.sp  vpix settling from supply power-up
* ---------------------------------------------------------------------------

* supply ramp
Vdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0

* blocks under test
Xrail  vdd vss vpix                              rail
Xpixel vdd vpix vss pd gate gate_b rst_b sel col pixel

* controls
* The storage reset is held on, so the follower gate tracks VDD and the rail
* carries the selected pixel's column current from the start.
Rgate  gate   vss 100
Rgb    gate_b vdd 100
Rrst   rst_b  vss 100
Rsel   sel    vdd 100
Cpd    pd     vss 40f

* column load
* Bench stand-in for the column_load cell: a 10:1 mirror of nfet_01v8 at L 1
* and 2.5 uA/um from a bench reference.
Iref    vdd bench_vbn 2.5u
XMref   bench_vbn bench_vbn vss vss sky130_fd_pr__nfet_01v8 w=1  l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMload  col       bench_vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
* estimated wire load: 63 unselected pixels on the column line
Ccolumn col vss 0.5p

.control
set num_threads=1
save v(vpix) v(col) i(vdd)

* Start from zero with a coarse step, because only the slow rail tail matters.
tran 10n 100u 0 50n uic
meas tran vpix_end  find v(vpix) at=100u
meas tran col_end   find v(col)  at=100u
let deviation = abs(v(vpix) - vpix_end)
meas tran settle_time when deviation=5m cross=last
if settle_time > 0
  let settle_us = settle_time*1e6
  echo "vpix_settle_us = $&settle_us"
end
echo "vpix_final = $&vpix_end"
echo "col_final = $&col_end"
.endc

.end

PEPLIX supply testbench: mean VDD current over a frame
* ---------------------------------------------------------------------------
* supply.sp  mean supply current over one frame
* ---------------------------------------------------------------------------
* A half-scale x4 frame. The mean of the VDD source current over the 1 us
* frame includes iref and the switch drivers.

.include column.inc

vdd vdd 0 {vdd}

xcolumn vdd out column range4=1 i0=5.4u

.control
set num_threads=1
save v(out) i(vdd)
tran 0.1n 1000n 0 0.5n
meas tran iavg avg i(vdd) from=0 to=1000n
let idd = -iavg * 1e6
echo "idd_ua = $&idd"
.endc
.end

PEPLIX settling testbench: x4 step of 0.5 V into 1 pF
* ---------------------------------------------------------------------------
* settling.sp  x4 output settling after a full-scale light pulse
* ---------------------------------------------------------------------------
* A 1 ns pulse inside the gate steps out by 0.5 V. A first run scales the
* pulse to that step at this corner. settle_ns runs from the pulse start to
* the last exit from 0.5 mV of the value just before the signal sample.

.include column.inc

vdd vdd 0 {vdd}

xfull vdd out column range4=1 ip={light} tp=316n
.param light=35u

.control
set num_threads=1
save v(out)

* scale the pulse to a 0.5 V step
tran 0.05n 760n 0 0.2n
meas tran final find v(out) at=749n
meas tran start find v(out) at=315n
let light = 35u * 0.5 / (final - start)
alterparam light = $&light
reset
unlet final start

tran 0.05n 760n 0 0.2n
meas tran final find v(out) at=749n
meas tran start find v(out) at=315n
wrdata settling_waves.txt v(out)
let band = abs(v(out) - final)
meas tran tlast when band=0.5m cross=last from=316n to=749n
let settle = (tlast - 316n) * 1e9
let step = final - start
echo "settle_ns = $&settle"
echo "step_v = $&step"
.endc
.end

* settling.sp  x4 output settling after a full-scale light pulse
* ---------------------------------------------------------------------------
* A 1 ns pulse inside the gate steps out by about 0.5 V. settle_ns runs from
* the pulse start to the last exit from 0.5 mV of the value just before the
* signal sample.

.include column.inc

vdd vdd 0 {vdd}

xfull vdd out column range4=1 ip=28u tp=316n

.control
set num_threads=1
save v(out)
tran 0.05n 760n 0 0.2n
meas tran final find v(out) at=749n
meas tran start find v(out) at=315n
let band = abs(v(out) - final)
meas tran tlast when band=0.5m cross=last from=316n to=749n
let settle = (tlast - 316n) * 1e9
let step = final - start
echo "settle_ns = $&settle"
echo "step_v = $&step"
.endc
.end

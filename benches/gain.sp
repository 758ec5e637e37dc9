PEPLIX gain testbench: CDS gain of both ranges
* ---------------------------------------------------------------------------
* gain.sp  CDS gain of both ranges against the column line
* ---------------------------------------------------------------------------
* Each range runs a dark frame and then a half-scale frame, lit by a 1 ns
* pulse inside the gate, on the same column, so offsets and mismatch are
* those of one circuit. The gain is the output difference over the
* difference of the column steps taken at the two sample instants.

.include column.inc

vdd vdd 0 {vdd}

x4 vdd out4 column range4=1 ip=14u tp=1316n
x1 vdd out1 column range4=0 ip=56u tp=1316n

.control
set num_threads=1
save v(out4) v(out1) v(x4.xtop.col) v(x1.xtop.col)
tran 0.1n 1950n 0 0.5n

* column at the reset and signal samples, dark frame then lit frame
meas tran rd4 find v(x4.xtop.col) at=300.5n
meas tran sd4 find v(x4.xtop.col) at=750.5n
meas tran rh4 find v(x4.xtop.col) at=1300.5n
meas tran sh4 find v(x4.xtop.col) at=1750.5n
meas tran rd1 find v(x1.xtop.col) at=300.5n
meas tran sd1 find v(x1.xtop.col) at=750.5n
meas tran rh1 find v(x1.xtop.col) at=1300.5n
meas tran sh1 find v(x1.xtop.col) at=1750.5n

* outputs in the next-stage windows
meas tran od4 avg v(out4) from=880n to=920n
meas tran oh4 avg v(out4) from=1880n to=1920n
meas tran od1 avg v(out1) from=880n to=920n
meas tran oh1 avg v(out1) from=1880n to=1920n

let step4 = (rh4 - sh4) - (rd4 - sd4)
let step1 = (rh1 - sh1) - (rd1 - sd1)
let x4_error = 100 * ((oh4 - od4) / step4 / 4 - 1)
let x1_error = 100 * ((oh1 - od1) / step1 - 1)
let swing4 = oh4 - od4
let swing1 = oh1 - od1
echo "x4_error_pct = $&x4_error"
echo "x1_error_pct = $&x1_error"
echo "x4_swing_v = $&swing4"
echo "x1_swing_v = $&swing1"
.endc
.end

PEPLIX gain testbench: CDS gain of both ranges
* ---------------------------------------------------------------------------
* gain.sp  CDS gain of both ranges against the column line
* ---------------------------------------------------------------------------
* Each range runs a dark frame and then a half-scale frame, lit by a 1 ns
* pulse inside the gate, on the same column, so offsets and mismatch are
* those of one circuit. The gain is the output difference over the
* difference of the column steps taken at the two sample instants. The
* error is read twice, just before shs falls and in the next-stage window,
* and their difference is the share of the hold.

.include column.inc

vdd vdd 0 {vdd}

x4 vdd out4 column range4=1 ip=14u tp=1316n
x1 vdd out1 column range4=0 ip=56u tp=1316n

.control
set num_threads=1
save v(out4) v(out1) v(x4.xtop.col) v(x1.xtop.col)

* Halving the 0.25 ns step limit moves x4_error_pct by under 0.001% at tt,
* and doubling it moves the figure by 0.012%.
tran 0.05n 1950n 0 0.25n

* every measure starts from a value no run can give
let bad = -999
let failed = 0
foreach name rd4 sd4 rh4 sh4 rd1 sd1 rh1 sh1 od4 oh4 od1 oh1 pd4 ph4 pd1 ph1
  let $name = bad
end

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

* outputs just before shs falls
meas tran pd4 avg v(out4) from=740n to=749.5n
meas tran ph4 avg v(out4) from=1740n to=1749.5n
meas tran pd1 avg v(out1) from=740n to=749.5n
meas tran ph1 avg v(out1) from=1740n to=1749.5n

foreach name rd4 sd4 rh4 sh4 rd1 sd1 rh1 sh1 od4 oh4 od1 oh1 pd4 ph4 pd1 ph1
  if $name = bad
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* errors against the nominal gains
let step4 = (rh4 - sh4) - (rd4 - sd4)
let step1 = (rh1 - sh1) - (rd1 - sd1)
let x4_error = 100 * ((oh4 - od4) / step4 / 4 - 1)
let x1_error = 100 * ((oh1 - od1) / step1 - 1)
let x4_prehold = 100 * ((ph4 - pd4) / step4 / 4 - 1)
let x1_prehold = 100 * ((ph1 - pd1) / step1 - 1)
let x4_hold = x4_error - x4_prehold
let x1_hold = x1_error - x1_prehold
echo "x4_error_pct = $&x4_error"
echo "x1_error_pct = $&x1_error"
echo "x4_prehold_error_pct = $&x4_prehold"
echo "x1_prehold_error_pct = $&x1_prehold"
echo "x4_hold_pct = $&x4_hold"
echo "x1_hold_pct = $&x1_hold"

* hold steps, dark and lit
let x4_hold_dark = 1000 * (od4 - pd4)
let x4_hold_lit = 1000 * (oh4 - ph4)
let x1_hold_dark = 1000 * (od1 - pd1)
let x1_hold_lit = 1000 * (oh1 - ph1)
echo "x4_hold_step_dark_mv = $&x4_hold_dark"
echo "x4_hold_step_lit_mv = $&x4_hold_lit"
echo "x1_hold_step_dark_mv = $&x1_hold_dark"
echo "x1_hold_step_lit_mv = $&x1_hold_lit"

let swing4 = oh4 - od4
let swing1 = oh1 - od1
echo "x4_swing_v = $&swing4"
echo "x1_swing_v = $&swing1"
.endc
.end

PEPLIX overload testbench: dark frame after ten times full scale
* ---------------------------------------------------------------------------
* overload.sp  recovery of the next frame after an overload
* ---------------------------------------------------------------------------
* In each range one column takes a 1 ns pulse inside the gate of its first
* frame at ten times full scale and a second column stays dark. Both read a
* dark second frame, and the difference of their outputs is the recovery
* error. A first run of one frame scales each range's full-scale pulse to a
* 0.5 V output step at this corner.

.include column.inc

vdd vdd 0 {vdd}

.param full4=35u full1=140u

* full-scale pulses, first run only
xfull4  vdd ofull4  column range4=1 ip={full4}    tp=316n
xfull1  vdd ofull1  column range4=0 ip={full1}    tp=316n

* x4
xover4  vdd oover4  column range4=1 ip={10*full4} tp=316n
xdark4  vdd odark4  column range4=1

* x1
xover1  vdd oover1  column range4=0 ip={10*full1} tp=316n
xdark1  vdd odark1  column range4=0

.control
set num_threads=1
save v(ofull4) v(ofull1) v(oover4) v(odark4) v(oover1) v(odark1)

* full scale at this corner
tran 0.1n 760n 0 0.5n
meas tran final4 find v(ofull4) at=749n
meas tran start4 find v(ofull4) at=315n
meas tran final1 find v(ofull1) at=749n
meas tran start1 find v(ofull1) at=315n
let step4 = final4 - start4
let step1 = final1 - start1
* A column without gain would give a tiny step and a huge pulse, so the
* scale is kept at its starting value and the figure is left unprinted.
let ok = (step4 gt 0.1) & (step1 gt 0.1)
if ok
  let full4 = 35u * 0.5 / step4
  let full1 = 140u * 0.5 / step1
else
  echo "overload: the full-scale pulses gave no output"
  let full4 = 35u
  let full1 = 140u
end
alterparam full4 = $&full4
alterparam full1 = $&full1
let full4ua = 1e6 * full4
let full1ua = 1e6 * full1
set full4ua = "$&full4ua"
set full1ua = "$&full1ua"
set scaled = "$&ok"
reset
unlet final4 start4 final1 start1

* overload then dark
tran 0.1n 1950n 0 0.5n
meas tran over4_first avg v(oover4) from=880n to=920n
meas tran over1_first avg v(oover1) from=880n to=920n
meas tran over4 avg v(oover4) from=1880n to=1920n
meas tran dark4 avg v(odark4) from=1880n to=1920n
meas tran over1 avg v(oover1) from=1880n to=1920n
meas tran dark1 avg v(odark1) from=1880n to=1920n

let x4mv = 1000 * (over4 - dark4)
let x1mv = 1000 * (over1 - dark1)
let errors = vector(2)
let errors[0] = abs(x4mv)
let errors[1] = abs(x1mv)
let worst = vecmax(errors)
echo "full_scale_x4_ua = $full4ua"
echo "full_scale_x1_ua = $full1ua"
echo "first_frame_x4_v = $&over4_first"
echo "first_frame_x1_v = $&over1_first"
echo "x4_mv = $&x4mv"
echo "x1_mv = $&x1mv"
if $scaled
  echo "overload_mv = $&worst"
end
.endc
.end

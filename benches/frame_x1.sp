PEPLIX x1 frame testbench: RLD lifetime from three x1 frames near full scale
* ---------------------------------------------------------------------------
* frame_x1.sp  three gated x1 frames and their RLD lifetime
* ---------------------------------------------------------------------------
* The frames of frame.sp at x1. A first, coarser run scales the decay so
* that N1 - N0 is 0.45 V (90% of x1 full scale) at this corner, where the
* storage node ends near the bottom of its range.

.include column.inc

vdd vdd 0 {vdd}

.param amplitude=39u

xn0 vdd out0 column range4=0 topen=312.5n i0=0
xn1 vdd out1 column range4=0 topen=312.5n i0={amplitude}
xn2 vdd out2 column range4=0 topen=317.5n i0={amplitude}

.control
set num_threads=1
save v(out0) v(out1) v(out2)

* scale N1 to 0.45 V
tran 0.05n 920n 0 0.2n
meas tran n0 avg v(out0) from=880n to=920n
meas tran n1 avg v(out1) from=880n to=920n
let scaled = 39u * 0.45 / (n1 - n0)
set amplitude = $&scaled
alterparam amplitude = $amplitude
reset

* 50 ps steps, as in frame.sp
tran 0.01n 950n 0 0.05n
meas tran n0 avg v(out0) from=880n to=920n
meas tran n1 avg v(out1) from=880n to=920n
meas tran n2 avg v(out2) from=880n to=920n
if (n1 - n0) > 0 & (n2 - n0) > 0
  let lifetime = 5 / ln((n1 - n0) / (n2 - n0))
  echo "lifetime_ns = $&lifetime"
else
  echo "frame_x1: no signal above the dark frame"
end
let n1step = n1 - n0
let n2step = n2 - n0
echo "n1_step_v = $&n1step"
echo "n2_step_v = $&n2step"
let microamps = $amplitude * 1e6
echo "amplitude_ua = $&microamps"
.endc
.end

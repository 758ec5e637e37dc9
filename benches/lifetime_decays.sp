PEPLIX lifetime testbench: RLD lifetime of five decays from 1 to 20 ns
* ---------------------------------------------------------------------------
* lifetime_decays.sp  transistor lifetimes of decays from 1 to 20 ns
* ---------------------------------------------------------------------------
* Each decay gets its own N1 and N2 frames, 5 ns apart as in the frame
* testbench, and shares the dark frame. The amplitude of each decay keeps the
* charge of its N1 gate equal to that of the 4.3 ns decay at 5.4 uA, so every
* N1 sits near half of the x4 full scale. The gate collects from about
* 2.15 ns after t0 for 15 ns.

.include column.inc

vdd vdd 0 {vdd}

.func reach(tau) {tau * exp(-2.15n / tau) * (1 - exp(-15n / tau))}
.func amplitude(tau) {5.4u * reach(4.3n) / reach(tau)}

xn0   vdd out0   column range4=1 topen=312.5n i0=0
xa1   vdd outa1  column range4=1 topen=312.5n tau=1n   i0={amplitude(1n)}
xa2   vdd outa2  column range4=1 topen=317.5n tau=1n   i0={amplitude(1n)}
xb1   vdd outb1  column range4=1 topen=312.5n tau=2n   i0={amplitude(2n)}
xb2   vdd outb2  column range4=1 topen=317.5n tau=2n   i0={amplitude(2n)}
xc1   vdd outc1  column range4=1 topen=312.5n tau=4.3n i0={amplitude(4.3n)}
xc2   vdd outc2  column range4=1 topen=317.5n tau=4.3n i0={amplitude(4.3n)}
xd1   vdd outd1  column range4=1 topen=312.5n tau=10n  i0={amplitude(10n)}
xd2   vdd outd2  column range4=1 topen=317.5n tau=10n  i0={amplitude(10n)}
xe1   vdd oute1  column range4=1 topen=312.5n tau=20n  i0={amplitude(20n)}
xe2   vdd oute2  column range4=1 topen=317.5n tau=20n  i0={amplitude(20n)}

.control
set num_threads=1
save v(out0) v(outa1) v(outa2) v(outb1) v(outb2) v(outc1) v(outc2) v(outd1) v(outd2) v(oute1) v(oute2)
tran 0.01n 950n 0 0.05n

* read in the next-stage window
meas tran n0 avg v(out0) from=880n to=920n
meas tran a1 avg v(outa1) from=880n to=920n
meas tran a2 avg v(outa2) from=880n to=920n
meas tran b1 avg v(outb1) from=880n to=920n
meas tran b2 avg v(outb2) from=880n to=920n
meas tran c1 avg v(outc1) from=880n to=920n
meas tran c2 avg v(outc2) from=880n to=920n
meas tran d1 avg v(outd1) from=880n to=920n
meas tran d2 avg v(outd2) from=880n to=920n
meas tran e1 avg v(oute1) from=880n to=920n
meas tran e2 avg v(oute2) from=880n to=920n

* lifetimes and their errors against each decay
if (a1 - n0) > 0 & (a2 - n0) > 0 & (a1 - a2) > 0
  let lifetime = 5 / ln((a1 - n0) / (a2 - n0))
  let error = 100 * (lifetime / 1 - 1)
  echo "lifetime_1ns_ns = $&lifetime"
  echo "error_1ns_pct = $&error"
else
  echo "error: no lifetime for the 1 ns decay"
end
let step = a1 - n0
echo "n1_step_1ns_v = $&step"
if (b1 - n0) > 0 & (b2 - n0) > 0 & (b1 - b2) > 0
  let lifetime = 5 / ln((b1 - n0) / (b2 - n0))
  let error = 100 * (lifetime / 2 - 1)
  echo "lifetime_2ns_ns = $&lifetime"
  echo "error_2ns_pct = $&error"
else
  echo "error: no lifetime for the 2 ns decay"
end
let step = b1 - n0
echo "n1_step_2ns_v = $&step"
if (c1 - n0) > 0 & (c2 - n0) > 0 & (c1 - c2) > 0
  let lifetime = 5 / ln((c1 - n0) / (c2 - n0))
  let error = 100 * (lifetime / 4.3 - 1)
  echo "lifetime_4p3ns_ns = $&lifetime"
  echo "error_4p3ns_pct = $&error"
else
  echo "error: no lifetime for the 4.3 ns decay"
end
let step = c1 - n0
echo "n1_step_4p3ns_v = $&step"
if (d1 - n0) > 0 & (d2 - n0) > 0 & (d1 - d2) > 0
  let lifetime = 5 / ln((d1 - n0) / (d2 - n0))
  let error = 100 * (lifetime / 10 - 1)
  echo "lifetime_10ns_ns = $&lifetime"
  echo "error_10ns_pct = $&error"
else
  echo "error: no lifetime for the 10 ns decay"
end
let step = d1 - n0
echo "n1_step_10ns_v = $&step"
if (e1 - n0) > 0 & (e2 - n0) > 0 & (e1 - e2) > 0
  let lifetime = 5 / ln((e1 - n0) / (e2 - n0))
  let error = 100 * (lifetime / 20 - 1)
  echo "lifetime_20ns_ns = $&lifetime"
  echo "error_20ns_pct = $&error"
else
  echo "error: no lifetime for the 20 ns decay"
end
let step = e1 - n0
echo "n1_step_20ns_v = $&step"
.endc
.end

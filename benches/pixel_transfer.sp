PEPLIX pixel transfer testbench: photocharge left on pd at x1 full scale
* ---------------------------------------------------------------------------
* pixel_transfer.sp  charge transfer through the gate switch at x1
* ---------------------------------------------------------------------------
* Two x1 columns and a dark one run the same frame. The two take
* x1 full scale inside the gate, one as a 1 ns light pulse and one as a
* 1 ns fluorescence decay starting 0.5 ns after gate_b has fallen, where its
* peak current meets the gate switch. Two runs first scale each to a 0.5 V
* output step from the dark column at this corner.
* pd_left_pct is C_pd (v(store) - v(pd)) at the instant gate_b rises
* through VDD/2, less the dark column's value, over the photocharge. C_pd
* is taken as the bench photodiode's 40 fF, although its junction makes
* the real value larger near 0 V.

.include column.inc

vdd vdd 0 {vdd}

.param pulse=130u decay=130u

xdark  vdd outd column range4=0
xpulse vdd outp column range4=0 ip={pulse} tp=316n
xdecay vdd outf column range4=0 i0={decay} tau=1n t0=313n

.control
set num_threads=1
* A run can stop with a time step too small when the pulse ends while pd
* sits at -0.1 V, where the kit diode's sidewall charge changes form
* (fc x php). pd is then below 0 V, so that size fails pd_lowest anyway.
save v(vdd) v(xpulse.gate_b) v(outd) v(outp) v(outf)
+ v(xdark.pd) v(xdark.xtop.xpixel.store)
+ v(xpulse.pd) v(xpulse.xtop.xpixel.store)
+ v(xdecay.pd) v(xdecay.xtop.xpixel.store)

* scale both cases to a 0.5 V step, the second time with the fine step,
* because a 1 ns decay on a 0.5 ns step came out 4% off
set pulse = 130u
set decay = 130u
foreach maxstep 0.5n 0.05n
  tran 0.01n 920n 0 $maxstep
  meas tran dark avg v(outd) from=880n to=920n
  meas tran lightp avg v(outp) from=880n to=920n
  meas tran lightf avg v(outf) from=880n to=920n
  let scaledp = $pulse * 0.5 / (lightp - dark)
  let scaledf = $decay * 0.5 / (lightf - dark)
  set pulse = $&scaledp
  set decay = $&scaledf
  alterparam pulse = $pulse
  alterparam decay = $decay
  reset
end

* final run
tran 0.01n 920n 0 0.05n
meas tran dark avg v(outd) from=880n to=920n
meas tran lightp avg v(outp) from=880n to=920n
meas tran lightf avg v(outf) from=880n to=920n
meas tran level find v(vdd) at=320n
let stepp = lightp - dark
let stepf = lightf - dark
echo "pulse_step_v = $&stepp"
echo "decay_step_v = $&stepf"

* photocharge, the decay less its 4 ps rising term
let chargep = $pulse * 1n
let chargef = $decay * (1n - 4p)

* lowest pd inside the gate
meas tran minp min v(xpulse.pd) from=312.5n to=327.5n
meas tran minf min v(xdecay.pd) from=312.5n to=327.5n
echo "pulse_pd_min_v = $&minp"
echo "decay_pd_min_v = $&minf"
let lowest = minp
if minf < minp
  let lowest = minf
end
echo "pd_min_v = $&lowest"

* charge left on pd as gate_b crosses mid-level, less the dark column's
* difference there, which is gate_b's own coupling and no photocharge
let middle = v(xpulse.gate_b) - level / 2
meas tran close when middle=0 rise=1 from=320n to=340n
meas tran stored find v(xdark.xtop.xpixel.store) at=$&close
meas tran pdd find v(xdark.pd) at=$&close
meas tran storep find v(xpulse.xtop.xpixel.store) at=$&close
meas tran pdp find v(xpulse.pd) at=$&close
meas tran storef find v(xdecay.xtop.xpixel.store) at=$&close
meas tran pdf find v(xdecay.pd) at=$&close
let offset = stored - pdd
let leftp = 100 * 40f * (storep - pdp - offset) / chargep
let leftf = 100 * 40f * (storef - pdf - offset) / chargef
echo "pulse_pd_left_pct = $&leftp"
echo "decay_pd_left_pct = $&leftf"
let worst = leftp
if abs(leftf) > abs(leftp)
  let worst = leftf
end
echo "pd_left_pct = $&worst"

let offsetmv = 1000 * offset
echo "dark_store_less_pd_mv = $&offsetmv"
echo "pulse_store_close_v = $&storep"
let chargefc = 1e15 * chargep
echo "pulse_charge_fc = $&chargefc"
.endc
.end

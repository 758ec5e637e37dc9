PGA edge order at the signal sample
* ---------------------------------------------------------------------------
* review_sample_order.sp  sampling switch off before the input gate moves
* ---------------------------------------------------------------------------
* The sampling switch counts as off once its gate (early) is below vg. The
* input gate starts to move when late has fallen 50 mV or late_b has risen
* 50 mV. order_margin_ns is the time between the two, and must be positive.

.include column.inc

vdd vdd 0 {vdd}

xcol vdd out column range4=1 ip=14u tp=316n

.control
set num_threads=1
save v(vdd) v(xcol.xtop.xpga.vg) v(xcol.xtop.xpga.early) v(xcol.xtop.xpga.late)
+ v(xcol.xtop.xpga.late_b) v(xcol.shs)
tran 0.01n 770n 0 0.1n

let bad = -999
let failed = 0
foreach name vglevel vddlevel shsedge switchoff gatefall gaterise
  let $name = bad
end

meas tran vglevel find v(xcol.xtop.xpga.vg) at=749n
meas tran vddlevel find v(vdd) at=749n
let fallen = vddlevel - 0.05
meas tran shsedge when v(xcol.shs)=0.9 fall=1 from=740n
meas tran switchoff when v(xcol.xtop.xpga.early)=vglevel fall=1 from=740n
meas tran gatefall when v(xcol.xtop.xpga.late)=fallen fall=1 from=740n
meas tran gaterise when v(xcol.xtop.xpga.late_b)=0.05 rise=1 from=740n

foreach name vglevel vddlevel shsedge switchoff gatefall gaterise
  if $name = bad
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let gatemove = gatefall
if gaterise < gatefall
  let gatemove = gaterise
end
let margin = (gatemove - switchoff) * 1e9
let switchdelay = (switchoff - shsedge) * 1e9
let gatedelay = (gatemove - shsedge) * 1e9
echo "order_margin_ns = $&margin"
echo "switch_off_after_shs_ns = $&switchdelay"
echo "gate_moves_after_shs_ns = $&gatedelay"
.endc
.end

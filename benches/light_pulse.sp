PEPLIX light-pulse testbench: drain rejection before the gate
* ---------------------------------------------------------------------------
* light_pulse.sp  drain rejection of light before the gate
* ---------------------------------------------------------------------------
* The same 1 ns pulse lands inside the gate and ending 2 ns before the gate
* opens (gate_b falls at 312.5 ns). leak_pct is the early pulse's output
* difference from dark, either sign, as a share of the in-gate output.

.include column.inc

vdd vdd 0 {vdd}

xdark  vdd outd column range4=1
xin    vdd outi column range4=1 ip=14u tp=316n
xearly vdd oute column range4=1 ip=14u tp=309.5n

.control
set num_threads=1
save v(outd) v(outi) v(oute)
tran 0.1n 950n 0 0.5n
meas tran od avg v(outd) from=880n to=920n
meas tran oi avg v(outi) from=880n to=920n
meas tran oe avg v(oute) from=880n to=920n
if (oi - od) > 0.05
  let leak = 100 * abs(oe - od) / (oi - od)
  echo "leak_pct = $&leak"
else
  echo "light_pulse: the in-gate pulse gave no output"
end
let inside = oi - od
echo "inside_v = $&inside"
.endc
.end

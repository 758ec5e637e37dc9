PEPLIX frame testbench: RLD lifetime from three x4 frames
* ---------------------------------------------------------------------------
* frame.sp  three gated frames and their RLD lifetime
* ---------------------------------------------------------------------------
* N0 has no fluorescence, N1 and N2 open their gates dT = 5 ns apart. The
* decay amplitude puts N1 near half of full scale at x4.

.include column.inc

vdd vdd 0 {vdd}

xn0 vdd out0 column range4=1 topen=312.5n i0=0
xn1 vdd out1 column range4=1 topen=312.5n i0=5.4u
xn2 vdd out2 column range4=1 topen=317.5n i0=5.4u

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(xn1.xtop.col) v(xn2.xtop.col)
* The 50 ps step is set by the gate edges. At 0.1 ns the lifetime moved by
* 0.017 ns, at 25 ps by less than 0.001 ns.
tran 0.01n 950n 0 0.05n
wrdata frame_waves.txt v(out0) v(out1) v(out2) v(xn1.xtop.col) v(xn2.xtop.col)

* read in the next-stage window
meas tran n0 avg v(out0) from=880n to=920n
meas tran n1 avg v(out1) from=880n to=920n
meas tran n2 avg v(out2) from=880n to=920n
if (n1 - n0) > 0 & (n2 - n0) > 0
  let lifetime = 5 / ln((n1 - n0) / (n2 - n0))
  echo "lifetime_ns = $&lifetime"
else
  echo "frame: no signal above the dark frame"
end
echo "n0_v = $&n0"
echo "n1_v = $&n1"
echo "n2_v = $&n2"
.endc
.end

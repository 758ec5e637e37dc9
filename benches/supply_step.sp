PEPLIX supply-step testbench: x4 shift from a 20 mV VDD square
* ---------------------------------------------------------------------------
* supply_step.sp  x4 output shift from a 20 mV VDD square
* ---------------------------------------------------------------------------
* Four dark x4 columns see a 20 mV step (1 ns edges) at either end of the
* 350 to 700 ns window, up and down, and hold it through the read. Two more
* take it at 200 ns, after the storage reset and before the gate, which is
* outside that window, so they are reported apart as pre_gate_shift_mv. One
* more column steps only its select line's driver at 350 ns, for the share
* through sel. A last column on a quiet supply is the reference. Every line
* driver sits on its column's supply.

.include column.inc

vref  vddref 0 {vdd}
vup1  vddup1 0 pwl(0 {vdd} 350n {vdd} 351n {vdd+0.02})
vdn1  vdddn1 0 pwl(0 {vdd} 350n {vdd} 351n {vdd-0.02})
vup2  vddup2 0 pwl(0 {vdd} 700n {vdd} 701n {vdd+0.02})
vdn2  vdddn2 0 pwl(0 {vdd} 700n {vdd} 701n {vdd-0.02})
vup0  vddup0 0 pwl(0 {vdd} 200n {vdd} 201n {vdd+0.02})
vdn0  vdddn0 0 pwl(0 {vdd} 200n {vdd} 201n {vdd-0.02})

xref vddref outref column range4=1
xup1 vddup1 outup1 column range4=1
xdn1 vdddn1 outdn1 column range4=1
xup2 vddup2 outup2 column range4=1
xdn2 vdddn2 outdn2 column range4=1
xup0 vddup0 outup0 column range4=1
xdn0 vdddn0 outdn0 column range4=1
xsel vddref outsel column range4=1 selstep=0.02 tselstep=350n

.control
set num_threads=1
save v(outref) v(outup1) v(outdn1) v(outup2) v(outdn2) v(outup0) v(outdn0) v(outsel)

* Every shift is a difference between columns on one time grid, so it hardly
* depends on the step. At tt, halving the 0.25 ns limit moved output_shift_mv
* by less than 0.003 mV.
tran 0.1n 950n 0 0.25n
meas tran oref avg v(outref) from=880n to=920n
meas tran oup1 avg v(outup1) from=880n to=920n
meas tran odn1 avg v(outdn1) from=880n to=920n
meas tran oup2 avg v(outup2) from=880n to=920n
meas tran odn2 avg v(outdn2) from=880n to=920n
meas tran oup0 avg v(outup0) from=880n to=920n
meas tran odn0 avg v(outdn0) from=880n to=920n
meas tran osel avg v(outsel) from=880n to=920n

* window edges
let shifts = vector(4)
let shifts[0] = 1000 * abs(oup1 - oref)
let shifts[1] = 1000 * abs(odn1 - oref)
let shifts[2] = 1000 * abs(oup2 - oref)
let shifts[3] = 1000 * abs(odn2 - oref)
let worst = vecmax(shifts)
echo "output_shift_mv = $&worst"
let s350u = 1000 * (oup1 - oref)
let s350d = 1000 * (odn1 - oref)
let s700u = 1000 * (oup2 - oref)
let s700d = 1000 * (odn2 - oref)
echo "shift_350_up_mv = $&s350u"
echo "shift_350_down_mv = $&s350d"
echo "shift_700_up_mv = $&s700u"
echo "shift_700_down_mv = $&s700d"

* select line's driver alone
let selshare = 1000 * abs(osel - oref)
echo "sel_share_mv = $&selshare"

* before the gate
let s200u = 1000 * (oup0 - oref)
let s200d = 1000 * (odn0 - oref)
let pregates = vector(2)
let pregates[0] = abs(s200u)
let pregates[1] = abs(s200d)
let pregate = vecmax(pregates)
echo "pre_gate_shift_mv = $&pregate"
echo "shift_200_up_mv = $&s200u"
echo "shift_200_down_mv = $&s200d"
.endc
.end

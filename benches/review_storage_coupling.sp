PEPLIX storage coupling testbench: held storage node against a VDD step
* ---------------------------------------------------------------------------
* review_storage_coupling.sp  held storage node's share of a VDD step
* ---------------------------------------------------------------------------
* A dark column takes a 20 mV VDD step at 350 ns, after the gate has closed,
* and a second column on a quiet supply is the reference. The storage node's
* difference just before the signal sample is the share of the step that the
* held node takes through the PMOS diffusions and gate overlaps on its side.

.include column.inc

vref  vddref 0 {vdd}
vup   vddup  0 pwl(0 {vdd} 350n {vdd} 351n {vdd+0.02})

xref vddref outref column range4=1
xup  vddup  outup  column range4=1

.control
set num_threads=1
save v(xref.xtop.xpixel.store) v(xup.xtop.xpixel.store) v(outref) v(outup)
tran 0.1n 950n 0 0.25n
meas tran store_ref find v(xref.xtop.xpixel.store) at=745n
meas tran store_up  find v(xup.xtop.xpixel.store)  at=745n
meas tran out_ref avg v(outref) from=880n to=920n
meas tran out_up  avg v(outup)  from=880n to=920n
let share = 100 * (store_up - store_ref) / 0.02
let shift = 1000 * (out_up - out_ref)
echo "storage_coupling_pct = $&share"
echo "output_shift_mv = $&shift"
.endc
.end

operating margins at the signal extremes, pixel, rail and OTA
* ---------------------------------------------------------------------------
* review_margins.sp  Vds - Vdsat at the signal extremes
* ---------------------------------------------------------------------------
* Four columns are read at 745 ns, just before the signal sample: dark at x4,
* full scale at x1 (the column 0.5 V below its reset level), and x4 with out
* at 1.16 V and at 0.54 V. Light comes as a 5 ns pulse inside the gate. The
* low output is reached by moving vcm, because no light level brings out
* below the dark level. Light and vcm are scaled from runs at this corner.
* Device figures are read from the instances, so the bench needs
* --schematic.

.include column.inc

.param lightx1=28u lightx4=8u vcmlow=0.55

vdd vdd 0 {vdd}

xdark vdd outdark column range4=1
xfull vdd outfull column range4=0 ip={lightx1} tp=316n wp=5n
xhigh vdd outhigh column range4=1 ip={lightx4} tp=316n wp=5n
xlow  vdd outlow  column range4=1 vcmlevel={vcmlow}

.control
set num_threads=1
save v(outdark) v(outfull) v(outhigh) v(outlow) v(xdark.xtop.col) v(xfull.xtop.col) v(xdark.xtop.vpix)

* ---------------------------------------------------------------------------
* scale light and vcm to the targets
* ---------------------------------------------------------------------------
* Each analysis opens a new plot, so the scaled values pass between runs as
* shell variables. Four passes bring every target within 3 mV.
set lightx1 = 28e-6
set lightx4 = 8e-6
set vcmlow = 0.55
repeat 4
  tran 0.05n 745n 0 0.2n
  meas tran coldark find v(xdark.xtop.col) at=744n
  meas tran colfull find v(xfull.xtop.col) at=744n
  meas tran odark   find v(outdark)        at=744n
  meas tran ohigh   find v(outhigh)        at=744n
  meas tran olow    find v(outlow)         at=744n
  let scaledx1 = $lightx1 * 0.5 / (coldark - colfull)
  let scaledx4 = $lightx4 * (1.16 - odark) / (ohigh - odark)
  let shifted = $vcmlow + 0.54 - olow
  set lightx1 = $&scaledx1
  set lightx4 = $&scaledx4
  set vcmlow = $&shifted
  alterparam lightx1 = $lightx1
  alterparam lightx4 = $lightx4
  alterparam vcmlow = $vcmlow
  reset
end

* ---------------------------------------------------------------------------
* final run, every instance read at its last point
* ---------------------------------------------------------------------------
tran 0.05n 745n 0 0.2n
meas tran coldark find v(xdark.xtop.col)  at=744n
meas tran colfull find v(xfull.xtop.col)  at=744n
meas tran odark   find v(outdark)         at=744n
meas tran ofull   find v(outfull)         at=744n
meas tran ohigh   find v(outhigh)         at=744n
meas tran olow    find v(outlow)          at=744n
meas tran vpix    find v(xdark.xtop.vpix) at=744n
let swing = coldark - colfull
echo "col_dark_v = $&coldark"
echo "col_swing_x1_v = $&swing"
echo "out_dark_x4_v = $&odark"
echo "out_full_x1_v = $&ofull"
echo "out_high_x4_v = $&ohigh"
echo "out_low_x4_v = $&olow"
echo "vpix_v = $&vpix"

* pixel and column load, dark and x1 full scale
foreach col xdark xfull
  let m = 1000 * (abs(@m.{$col}.xtop.xpixel.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.{$col}.xtop.xpixel.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "follower_{$col}_mv = $&m"
  let m = 1000 * abs(@m.{$col}.xtop.xpixel.xms.msky130_fd_pr__pfet_01v8[vds])
  echo "row_select_drop_{$col}_mv = $&m"
  let m = 1000 * (abs(@m.{$col}.xtop.xpixel.xms.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.{$col}.xtop.xpixel.xms.msky130_fd_pr__pfet_01v8[vth]))
  echo "row_select_overdrive_{$col}_mv = $&m"
  let m = 1000 * (abs(@m.{$col}.xtop.xload.xmload.msky130_fd_pr__nfet_01v8[vds]) - @m.{$col}.xtop.xload.xmload.msky130_fd_pr__nfet_01v8[vdsat])
  echo "column_load_{$col}_mv = $&m"
end

* rail natives
let m = 1000 * (abs(@m.xdark.xtop.xrail.xmc.msky130_fd_pr__nfet_03v3_nvt[vds]) - @m.xdark.xtop.xrail.xmc.msky130_fd_pr__nfet_03v3_nvt[vdsat])
echo "rail_xmc_mv = $&m"
let m = 1000 * (abs(@m.xdark.xtop.xrail.xmn.msky130_fd_pr__nfet_05v0_nvt[vds]) - @m.xdark.xtop.xrail.xmn.msky130_fd_pr__nfet_05v0_nvt[vdsat])
echo "rail_xmn_mv = $&m"

* OTA at both ends of the output swing
foreach col xhigh xlow
  foreach dev xmt xmp5 xmp6
    let m = 1000 * (abs(@m.{$col}.xtop.xpga.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$col}.xtop.xpga.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "ota_{$dev}_{$col}_mv = $&m"
  end
  foreach dev xmp1 xmp2 xmp3 xmp4
    let m = 1000 * (abs(@m.{$col}.xtop.xpga.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$col}.xtop.xpga.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "ota_{$dev}_{$col}_mv = $&m"
  end
  foreach dev xmn1 xmn2 xmn3 xmn4
    let m = 1000 * (abs(@m.{$col}.xtop.xpga.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - @m.{$col}.xtop.xpga.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "ota_{$dev}_{$col}_mv = $&m"
  end
end
.endc
.end

PGA switch on-resistance over the column range
* ---------------------------------------------------------------------------
* review_switch_ron.sp  input and output switch resistance, DC sweep
* ---------------------------------------------------------------------------
* The switches are copies of the PGA's own devices, with the same sizes,
* because a DC sweep cannot reach the PGA's inner nodes.

Vdd    vdd   0     dc {vdd}
Vlevel level 0     dc 0.7

* ---- 1 mV across every switch -----------------------------------------------
Eref   ref   0     level 0 1
Vdin   tgin  ref   dc -1m
Vdn    nin   ref   dc -1m
Vdp    pin   ref   dc -1m
Vdout  tgout ref   dc -1m
Vdvg   vgside vgref dc -1m
Vdsb   sbside vgref dc -1m
Vvg    vgref 0     dc 0.6
Vvgd   vgdrv 0     dc 0.6

* ---- input transmission gate --------------------------------------------------
XSIN   level vdd   tgin  0     sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XSIP   level 0     tgin  vdd   sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58

* ---- input halves alone -------------------------------------------------------
XHN    level vdd   nin   0     sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XHP    level 0     pin   vdd   sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58

* ---- x1 bottom-plate gate at out ---------------------------------------------
XSXBN  level vdd   tgout 0     sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XSXBP  level 0     tgout vdd   sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ---- switches on vg, at vcm ----------------------------------------------------
XSR    vgdrv vdd   vgside 0    sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XSB    vgdrv vdd   sbside 0    sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

.control
set num_threads=1
save i(vdin) i(vdn) i(vdp) i(vdout) i(vdvg) i(vdsb) v(level)
dc vlevel 0.4 1.2 2m

let ron_in = 1m / abs(i(vdin))
let ron_n = 1m / abs(i(vdn))
let ron_p = 1m / abs(i(vdp))
let ron_out = 1m / abs(i(vdout))
let ron_reset = 1m / abs(i(vdvg))
let ron_sample = 1m / abs(i(vdsb))

* ---- input gate over 0.4 to 1.0 V --------------------------------------------
let ron_in_max = -999
let ron_in_at = -999
meas dc ron_in_max max ron_in from=0.4 to=1.0
meas dc ron_in_at max_at ron_in from=0.4 to=1.0
let ron_in_kohm = ron_in_max / 1k
echo "ron_in_max_kohm = $&ron_in_kohm"
echo "ron_in_max_at_v = $&ron_in_at"
let rn045 = -999
let rn095 = -999
let rp045 = -999
let rp095 = -999
meas dc rn045 find ron_n at=0.45
meas dc rn095 find ron_n at=0.95
meas dc rp045 find ron_p at=0.45
meas dc rp095 find ron_p at=0.95
echo "ron_nhalf_045_ohm = $&rn045"
echo "ron_nhalf_095_ohm = $&rn095"
echo "ron_phalf_045_ohm = $&rp045"
echo "ron_phalf_095_ohm = $&rp095"

* ---- output gate over 0.4 to 1.0 V and over the output swing -------------------
let ron_out_max = -999
let ron_out_at = -999
meas dc ron_out_max max ron_out from=0.4 to=1.0
meas dc ron_out_at max_at ron_out from=0.4 to=1.0
let ron_swing_max = -999
meas dc ron_swing_max max ron_out from=0.54 to=1.16
echo "ron_out_max_ohm = $&ron_out_max"
echo "ron_out_max_at_v = $&ron_out_at"
echo "ron_out_swing_max_ohm = $&ron_swing_max"

* ---- reset and sampling switches at vcm --------------------------------------------
let rreset = -999
meas dc rreset find ron_reset at=0.7
echo "ron_reset_ohm = $&rreset"
let rsample = -999
meas dc rsample find ron_sample at=0.7
echo "ron_sample_ohm = $&rsample"
.endc
.end

* column_load_sweep.sp  column load current over the column range
* ---------------------------------------------------------------------------

* supply and reference
vdd     vdd  0    {vdd}
iiref   vdd  iref 10u

xbias   vdd 0 iref vbn vbnc vbp vbpc  bias

* column line, swept
vcol    col  0    1.0
xload   col  vbn  0  column_load

.control
set num_threads=1
save col i(vcol) @m.xload.xmload.msky130_fd_pr__nfet_01v8[vdsat]
dc vcol 0.2 1.2 0.005

let icol = -1e6*i(vcol)
let headroom = 1e3*(v(col) - @m.xload.xmload.msky130_fd_pr__nfet_01v8[vdsat])

* every measure starts from a value no run can give
let bad = -999
let col_045 = bad
let col_070 = bad
let col_100 = bad
let col_margin = bad
let col_min = bad
meas dc col_045    find icol     at=0.45
meas dc col_070    find icol     at=0.7
meas dc col_100    find icol     at=1.0
meas dc col_margin find headroom at=0.45

* lowest col that keeps the current within 2% of its 1.0 V value
let target = 0.98*col_100
meas dc col_min when icol=target cross=1

let failed = 0
foreach value col_045 col_070 col_100 col_margin col_min
  if $value = bad
    let failed = failed + 1
  end
end
if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end

let change = 100*(col_100 - col_045)/col_100
echo "load_045_ua = $&col_045"
echo "load_070_ua = $&col_070"
echo "load_100_ua = $&col_100"
echo "load_change_pct = $&change"
echo "load_vdsat_margin_045_mv = $&col_margin"
echo "load_within_2pct_v = $&col_min"
.endc
.end

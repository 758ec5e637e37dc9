pixel frame: one gated exposure on the pixel, rail and column line
* ---------------------------------------------------------------------------
* pixel_frame.sp  pixel and rail over one frame on the column line
* ---------------------------------------------------------------------------

.include photodiode.inc
.include drivers.inc

.param fluorescence=5.6u light=0 tlight=315n
.param topen=312.5n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* blocks under test
Xrail  vdd vss vpix                              rail
Xpixel vdd vpix vss pd gate gate_b rst_b sel_b col pixel
Xpd    pd vss photodiode i0={fluorescence} tau=4.3n t0=310n ibg=2p ip={light} tp={tlight} wp=1n

* column load on the real bias
Iref    vdd iref 10u
Xbias   vdd vss iref vbn vbnc vbp vbpc bias
Xload   col vbn vss column_load

* column line load
* estimated wire load: 63 unselected pixels and the column metal
Ccolumn col vss 1p
* Bench stand-in for the PGA input: Cin (3.2 pF) through the input switch,
* held at the common-mode level.
Cpga    col pga_bottom 3.2p
Vpga    pga_bottom 0 0.6

* frame clocks
* Timing from the frame start, with the gate opening at t0 + 2.5 ns. The
* drivers invert, so each pattern is the complement of its line.
Vrst   rst_clock  0 PWL(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Vgate  gate_clock 0 PWL(0 {vdd} {topen-0.5n} {vdd} {topen-0.4n} 0 {topen+17n} 0 {topen+17.1n} {vdd})
Vgb    gb_clock   0 PWL(0 0 {topen} 0 {topen+0.1n} {vdd} {topen+15n} {vdd} {topen+15.1n} 0)
Vsel   sel_clock  0 DC {vdd}
Xdrst  rst_clock  rst_b  vdd vss rowline  cline=0.35p rline=150
Xdgate gate_clock gate   vdd vss fastline cline=0.4p  rline=150
Xdgb   gb_clock   gate_b vdd vss fastline cline=0.35p rline=150
Xdsel  sel_clock  sel_b  vdd vss rowline  cline=1.05p rline=150

.control
set num_threads=1
save v(col) v(vpix) v(pd) v(xpixel.store) i(vdd)

* fluorescence frame
* A 50 ps step limit is kept over the whole frame, because coarser steps
* leave 0.2 mV of integration error at the signal sample.
tran 0.02n 760n 0 0.05n
meas tran col_reset   find v(col)          at=300n
meas tran col_signal  find v(col)          at=750n
meas tran col_early   find v(col)          at=700n
meas tran store_reset find v(xpixel.store) at=300n
meas tran store_signal find v(xpixel.store) at=750n
meas tran vpix_reset  find v(vpix)         at=300n
meas tran vpix_signal find v(vpix)         at=750n
meas tran pd_low      min  v(pd)           from=312n to=330n
if (col_reset > 0) & (col_signal > 0)
  let step = 1000*(col_reset - col_signal)
  let creep = 1000*(col_early - col_signal)
  let vpixmove = 1000*(vpix_signal - vpix_reset)
  echo "col_reset_v = $&col_reset"
  echo "col_signal_v = $&col_signal"
  echo "col_step_mv = $&step"
  echo "col_drift_700_750_mv = $&creep"
  echo "store_reset_v = $&store_reset"
  echo "store_signal_v = $&store_signal"
  echo "vpix_v = $&vpix_reset"
  echo "vpix_move_mv = $&vpixmove"
end

* dark frame
alterparam fluorescence=0
reset
tran 0.02n 760n 0 0.05n
meas tran dark_reset  find v(col) at=300n
meas tran dark_signal find v(col) at=750n
let dark = 1000*(dark_reset - dark_signal)
set dark_mv = "$&dark"
echo "dark_step_mv = $dark_mv"

* light pulse inside the gate
alterparam light=15u
alterparam tlight=315n
reset
tran 0.02n 760n 0 0.05n
meas tran inside_reset  find v(col) at=300n
meas tran inside_signal find v(col) at=750n
let inside = 1000*(inside_reset - inside_signal) - $dark_mv
set inside_mv = "$&inside"
echo "pulse_inside_mv = $inside_mv"

* light pulse ending 2 ns before the gate opens
alterparam tlight=309.45n
reset
tran 0.02n 760n 0 0.05n
meas tran before_reset  find v(col) at=300n
meas tran before_signal find v(col) at=750n
let before = 1000*(before_reset - before_signal) - $dark_mv
let residue = 100*before/$inside_mv
echo "pulse_before_mv = $&before"
echo "residue_pct = $&residue"
.endc

.end

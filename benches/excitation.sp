PEPLIX excitation testbench: column-wide excitation before the gate
* ---------------------------------------------------------------------------
* excitation.sp  drain rejection of a column-wide excitation
* ---------------------------------------------------------------------------
* The excitation is a 1 ns pulse ending 2 ns before the gate opens (gate_b
* falls at 312.5 ns), excite times the x4 full-scale charge. It lights the
* pixel under test, and the other 63 rows' drains draw what its drain draws
* from the column's drain supply. A second column lights the pixel under
* test alone, and a dark column is the reference. A first run scales a pulse
* inside the gate to the 0.5 V full scale at this corner.

.include column.inc

vdd vdd 0 {vdd}

.param full4=35u excite=10

* full-scale pulse, first run only
xfull   vdd ofull   column range4=1 ip={full4} tp=316n

* excitation
xdark   vdd odark   column range4=1
xcolumn vdd ocolumn column range4=1 ip={excite*full4} tp=309.5n rows=63
xpixel  vdd opixel  column range4=1 ip={excite*full4} tp=309.5n

.control
set num_threads=1
save v(vdd) v(ofull) v(odark) v(ocolumn) v(opixel) v(xcolumn.gate)
save v(xcolumn.xtop.vdrain) v(xdark.xtop.vdrain)

* full scale at this corner
tran 0.1n 760n 0 0.5n
meas tran final find v(ofull) at=749n
meas tran start find v(ofull) at=315n
let step = final - start
let ok = step gt 0.1
if ok
  let full4 = 35u * 0.5 / step
else
  echo "excitation: the full-scale pulse gave no output"
  let full4 = 35u
end
alterparam full4 = $&full4
let full4ua = 1e6 * full4
set full4ua = "$&full4ua"
set scaled = "$&ok"
reset
unlet final start

* excitation and dark
tran 0.1n 950n 0 0.5n
meas tran dark avg v(odark) from=880n to=920n
meas tran lit avg v(ocolumn) from=880n to=920n
meas tran alone avg v(opixel) from=880n to=920n

* pd's release, gate at the pixel crossing half the supply
meas tran supply find v(vdd) at=300n
let half = supply / 2
meas tran release when v(xcolumn.gate)=$&half rise=1 from=300n
let move = v(xcolumn.xtop.vdrain) - v(xdark.xtop.vdrain)
meas tran shift find move at=$&release
meas tran deepest min move from=300n to=$&release

let share = 100 * abs(lit - dark) / 0.5
let pixelshare = 100 * abs(alone - dark) / 0.5
let drainmv = 1000 * abs(shift)
let peakmv = -1000 * deepest
let releasens = 1e9 * release
echo "full_scale_x4_ua = $full4ua"
echo "release_ns = $&releasens"
echo "drain_supply_mv = $&drainmv"
echo "drain_supply_peak_mv = $&peakmv"
echo "pixel_pct = $&pixelshare"
if $scaled
  echo "excitation_pct = $&share"
end
.endc
.end

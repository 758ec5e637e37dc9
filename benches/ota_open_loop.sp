OTA open-loop gain, unity-gain frequency, supply rejection and current
* ---------------------------------------------------------------------------
* ota_open_loop.sp  OTA alone in a DC servo loop
* ---------------------------------------------------------------------------

* ---- supplies -------------------------------------------------------------
Vdd    vdd   0     dc {vdd} ac 0
Vsupply vdd  vddota dc 0
Vcm    vcm   0     dc 0.6

* ---- bias lines -----------------------------------------------------------
Iref   vdd   iref  dc 10u
XBIAS  vdd 0 iref vbn vbnc vbp vbpc bias

* ---- amplifier under test -------------------------------------------------
XOTA   vddota 0 vcm inn out vbn vbnc vbp vbpc ota
Cload  out   0     1p

* ---- DC servo -------------------------------------------------------------
* The servo holds out at the level of vlevel through a 1e9 s low-pass, so the
* loop is open at every frequency of the AC runs.
Vlevel level 0     dc 0.85
Eservo servo vcm   out   level 1
Rservo servo lowpass 1g
Cservo lowpass 0   1
Vin    inn   lowpass dc 0 ac 1

.control
set num_threads=1
save v(out) v(inn) i(vsupply)

* ---- gain over the output swing --------------------------------------------
* Results pass between analyses as shell variables, because every analysis
* opens a new plot.
set ugfmhz = -999
foreach level 0.54 0.85 1.16
  alter vlevel dc = $level
  ac dec 10 10 1e9
  let gaindb = db(v(out) / v(inn))
  let g10 = -999
  meas ac g10 find gaindb at=10
  set gain$level = "$&g10"
  if $level = 0.85
    let ugf = -999e6
    meas ac ugf when gaindb=0 fall=1
    let ugfmhz = ugf / 1e6
    set ugfmhz = "$&ugfmhz"
  end
end
let gains = vector(3)
let gains[0] = $gain0.54
let gains[1] = $gain0.85
let gains[2] = $gain1.16
let gain_min_db = vecmin(gains)
echo "gain_054_db = $gain0.54"
echo "gain_085_db = $gain0.85"
echo "gain_116_db = $gain1.16"
echo "gain_min_db = $&gain_min_db"
echo "ugf_mhz = $ugfmhz"

* ---- supply rejection at mid swing -----------------------------------------
alter vlevel dc = 0.85
alter vin acmag = 0
alter vdd acmag = 1
ac dec 10 10 1e6
let supplydb = db(v(out))
let psrr_db = -999
meas ac sup10 find supplydb at=10
let psrr_db = $gain0.85 - sup10
echo "psrr_db = $&psrr_db"
destroy

* ---- supply current --------------------------------------------------------
alter vdd acmag = 0
tran 1n 300n
let idd_ua = -999
meas tran iota avg i(vsupply) from=100n to=300n
let idd_ua = iota * 1e6
echo "ota_current_ua = $&idd_ua"
.endc
.end

PGA correlated double sample, gain in both ranges and settling at x4
* ---------------------------------------------------------------------------
* pga_cds.sp  PGA alone with a stand-in column line
* ---------------------------------------------------------------------------

.include drivers.inc

.param vreset = 0.9
.param step4  = 62.5m
.param step1  = 250m
.param dv4    = {step4}
.param dv1    = {step1}

* ---- supplies and references ----------------------------------------------
Vdd    vdd   0     dc {vdd}
Vcmsrc vcmsrc 0    dc 0.6
Rcm    vcmsrc vcm  100

* ---- bias lines -----------------------------------------------------------
* Diode-connected references at the shared contract densities stand in for
* the bias cell. The cascode references sit on a 0.27 V source above ground
* and a 0.32 V drop below vdd, the sink and source drain levels they hold.
Ibn    vdd   vbn   dc 10u
XRN    vbn   vbn   0     0     sky130_fd_pr__nfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
Vncsrc ncsrc 0     dc 0.27
Ibnc   vdd   vbnc  dc 10u
XRNC   vbnc  vbnc  ncsrc 0     sky130_fd_pr__nfet_01v8     w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
Ibp    vbp   0     dc 10u
XRP    vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
Vpcsrc vdd   pcsrc dc 0.32
Ibpc   vbpc  0     dc 10u
XRPC   vbpc  vbpc  pcsrc vdd   sky130_fd_pr__pfet_01v8_lvt w=26 l=1  ad=7.54 as=7.54 pd=52.58 ps=52.58

* ---- frame clocks, kit inverters through the PGA lines ----------------------
Vshr   shrsrc 0    pwl(0 {vdd} 1n {vdd} 1.1n 0 300n 0 300.1n {vdd})
Vshs   shssrc 0    pwl(0 {vdd} 1n {vdd} 1.1n 0 750n 0 750.1n {vdd})
Vhigh  highsrc 0   dc 0
Vlow   lowsrc 0    dc {vdd}
Xdshr  shrsrc  shr  vdd 0 fastline cline=2.5p rline=300
Xdshs  shssrc  shs  vdd 0 fastline cline=2.2p rline=300
Xdhigh highsrc high vdd 0 idleline cline=3.7p rline=300
Xdlow  lowsrc  low  vdd 0 idleline cline=3.7p rline=300

* ---- column stand-ins ------------------------------------------------------
* Each column is a PWL source through 2 kohm with 0.5 pF, stepping down
* between 320 ns and 330 ns. The dark frame reruns the same instances with
* no step, so a mismatch sample cancels its own offset.
Vcol4  c4src 0     pwl(0 {vreset} 320n {vreset} 330n {vreset-dv4})
Rcol4  c4src col4  2k
Ccol4  col4  0     0.5p
Vcol1  c1src 0     pwl(0 {vreset} 320n {vreset} 330n {vreset-dv1})
Rcol1  c1src col1  2k
Ccol1  col1  0     0.5p

* ---- amplifiers -------------------------------------------------------------
XPGA4  vdd 0 col4  shr shs high vcm vbn vbnc vbp vbpc out4 out4  pga
XPGA1  vdd 0 col1  shr shs low  vcm vbn vbnc vbp vbpc out1 out1  pga
Cout4  out4  0     1p
Cout1  out1  0     1p

.control
set num_threads=1
save v(out4) v(out1)

* ---- dark frame ------------------------------------------------------------
alterparam dv4 = 0
alterparam dv1 = 0
reset
tran 0.2n 800n
let d4 = -999
let d1 = -999
meas tran d4 find v(out4) at=800n
meas tran d1 find v(out1) at=800n
set dark4 = "$&d4"
set dark1 = "$&d1"

* ---- frame with the step ---------------------------------------------------
alterparam dv4 = 62.5m
alterparam dv1 = 250m
reset
tran 0.2n 800n

* ---- gain ------------------------------------------------------------------
let step4 = 62.5m
let step1 = 250m
let o4 = -999
let o1 = -999
meas tran o4 find v(out4) at=800n
meas tran o1 find v(out1) at=800n
let gain_x4 = (o4 - $dark4) / step4
let gain_x1 = (o1 - $dark1) / step1
let x4_error_pct = 100 * (gain_x4 / 4 - 1)
let x1_error_pct = 100 * (gain_x1 - 1)
let dark_x4_mv = 1000 * ($dark4 - 0.6)
let dark_x1_mv = 1000 * ($dark1 - 0.6)
echo "gain_x4 = $&gain_x4"
echo "gain_x1 = $&gain_x1"
echo "x4_error_pct = $&x4_error_pct"
echo "x1_error_pct = $&x1_error_pct"
echo "dark_x4_mv = $&dark_x4_mv"
echo "dark_x1_mv = $&dark_x1_mv"

* ---- settling at x4 --------------------------------------------------------
let final4 = -999
meas tran final4 find v(out4) at=749n
let deviation = abs(v(out4) - final4)
let lastexit = 1
meas tran lastexit when deviation=0.5m cross=last from=320n to=749n
let settle_ns = (lastexit - 320n) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end

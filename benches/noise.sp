* noise.sp  input-referred noise at the column line, x4, dark
* ---------------------------------------------------------------------------
* An estimate, because ngspice devices are silent in transient. The frozen
* kT/C terms use capacitances measured in this run, and the .noise part is
* weighted by the CDS transfer 4 sin^2(pi f dt) with dt = 450 ns between the
* samples. Pixel switches and PGA sampling switches are taken out of the
* .noise sum, because their noise is the frozen kT/C that is counted apart.

.include photodiode.inc
.include ../spice/peplix.spice

vdd vdd 0 {vdd}
xtop vdd 0 pd gate gate_b rst_b sel shr shs gain4 vcm iref out  peplix
xpd  pd 0  photodiode
cout out 0 1p

* static levels through 100 ohm, exposure with the storage node held
vshr  dshr  0 0
vshs  dshs  0 {vdd}
vgain dgain 0 {vdd}
vsel  dsel  0 {vdd}
vrst  drst  0 0
vgate dgate 0 {vdd}
vgb   dgb   0 0
rshr  dshr  shr    100
rshs  dshs  shs    100
rgain dgain gain4  100
rsel  dsel  sel    100
rrst  drst  rst_b  100
rgate dgate gate   100
rgb   dgb   gate_b 100
vvcm  vcmsrc 0 0.6
rvcm  vcmsrc vcm 100
iiref vdd iref 10u

* probe current into pd and a thermometer
iprobe 0 pd dc 0 ac 1
btemp  ntemp 0 v = temper

.control
set num_threads=1
set sqrnoise
let w = 2 * pi * 1e6

* storage node and photodiode joined, held by the storage reset
op
let kt = 1.380649e-23 * (v(ntemp) + 273.15)
ac lin 1 1e6 1e6
let ctot = imag(1 / v(pd)) / w
let asf = abs(v(xtop.col) / v(pd))
let gain = abs(v(out) / v(xtop.col))

* photodiode alone, held by the drain
alter vgb dc = {vdd}
alter vgate dc = 0
op
ac lin 1 1e6 1e6
let cpd = imag(1 / v(pd)) / w
let csn = ac1.ctot - cpd

* PGA capacitors from their instances
let cin = @c.xtop.xpga.xcin1.c1[capacitance] + @c.xtop.xpga.xcin2.c1[capacitance]
+ + @c.xtop.xpga.xcin3.c1[capacitance] + @c.xtop.xpga.xcin4.c1[capacitance]
+ + @c.xtop.xpga.xcin5.c1[capacitance] + @c.xtop.xpga.xcin6.c1[capacitance]
+ + @c.xtop.xpga.xcin7.c1[capacitance] + @c.xtop.xpga.xcin8.c1[capacitance]
let cf = @c.xtop.xpga.xcf1.c1[capacitance] + @c.xtop.xpga.xcf2.c1[capacitance]
let cvg = cin + cf + @c.xtop.xpga.cvgw[capacitance]

* frozen kT/C terms at the column line (V rms)
let kt_pd = sqrt(op1.kt * cpd) / ac1.ctot * ac1.asf
let kt_gate = sqrt(op1.kt * cpd * csn / ac1.ctot) / csn * ac1.asf
let kt_storage = sqrt(op1.kt / csn) * cpd / ac1.ctot * ac1.asf
let kt_reset_sample = sqrt(op1.kt * cvg) / cin
let kt_signal_sample = sqrt(op1.kt / cin)

* .noise in the exposure, storage node held
alter vgb dc = 0
alter vgate dc = {vdd}
noise v(out) iprobe dec 20 1e3 1e10 1
setplot noise1
let cds = 4 * sin(pi * frequency * 450e-9)^2
let density = onoise_spectrum
let density = density - onoise_m.xtop.xpixel.xmd.msky130_fd_pr__pfet_01v8
let density = density - onoise_m.xtop.xpixel.xmg.msky130_fd_pr__pfet_01v8
let density = density - onoise_m.xtop.xpixel.xmr.msky130_fd_pr__pfet_01v8
let density = density - onoise_m.xtop.xpga.xsin.msky130_fd_pr__nfet_01v8_lvt
let density = density - onoise_m.xtop.xpga.xsip.msky130_fd_pr__pfet_01v8_lvt
let density = density - onoise_m.xtop.xpga.xsr.msky130_fd_pr__nfet_01v8_lvt
let density = density - onoise_m.xtop.xpga.xsrd.msky130_fd_pr__nfet_01v8_lvt
let sampled = integ(density * cds)
let circuit = sqrt(sampled[length(sampled) - 1]) / ac1.gain

* total at the column line
let total = sqrt(circuit^2 + ac2.kt_pd^2 + ac2.kt_gate^2 + ac2.kt_storage^2
+ + ac2.kt_reset_sample^2 + ac2.kt_signal_sample^2)
let total_uv = total * 1e6
echo "input_noise_uv = $&total_uv"
foreach term circuit ac2.kt_pd ac2.kt_gate ac2.kt_storage ac2.kt_reset_sample ac2.kt_signal_sample
  let value = $term * 1e6
  echo "noise term $term: $&value uV"
end
echo "noise capacitances: ctot $&ac1.ctot cpd $&ac2.cpd cin $&ac2.cin cf $&ac2.cf; sf gain $&ac1.asf; pga gain $&ac1.gain"
.endc
.end

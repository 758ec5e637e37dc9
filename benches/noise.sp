PEPLIX noise testbench: input-referred estimate at x4, dark
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise at the column line, x4, dark
* ---------------------------------------------------------------------------
* An estimate, because ngspice devices are silent in transient. The frozen
* kT/C terms use capacitances measured in this run, and the .noise part is
* weighted by the CDS transfer 4 sin^2(pi f dt) with dt = 450 ns between the
* samples. The pixel switches are taken out of the .noise sum, because their
* noise is the frozen kT/C that is counted apart. The PGA's switches stay in,
* because its extraction carries no device names, so their noise is counted
* twice.

.include photodiode.inc
.include drivers.inc
.include ../spice/peplix.spice

vdd vdd 0 {vdd}
xtop vdd 0 pd gate gate_b rst_b sel_b shr shs gain4 vcm iref out
+    rows_gate rows_gate_b rows_rst_b rows_sel_b  peplix
xpd  pd 0  photodiode
cout out 0 1p

* static levels from the line drivers, exposure with the storage node joined
* to pd; the drivers invert
vpon   pon   0 {vdd}
vpoff  poff  0 0
xdshs  poff  shs         vdd 0 fastline cline=2.2p  rline=300
xdgain poff  gain4       vdd 0 idleline cline=3.7p  rline=300
xdsel  pon   sel_b       vdd 0 rowline  cline=1.05p rline=150
vpgate pgate 0 0
vpgb   pgb   0 {vdd}
xdgate pgate gate        vdd 0 fastline cline=0.4p  rline=150
xdgb   pgb   gate_b      vdd 0 fastline cline=0.35p rline=150
xrgate pon   rows_gate   vdd 0 idleline cline=0.15p rline=150
xrgb   poff  rows_gate_b vdd 0 idleline cline=0.15p rline=150
xrrst  pon   rows_rst_b  vdd 0 idleline cline=0.15p rline=150
xrsel  poff  rows_sel_b  vdd 0 idleline cline=0.15p rline=150
vvcm  vcmsrc 0 dc 0.6 ac 0
rvcm  vcmsrc vcm 100
iiref vdd iref 10u

* Held nodes need a DC path for the operating point. Replicas of the reset
* switches, each carrying 1 nA, bias shr and rst_b just inside conduction,
* which leaves tens of megohms on vg and on the storage node. Their poles lie
* far below 1/(pi 450 ns), where the CDS weighting removes them.
ishr  vdd shr 1n
xshr  shr shr vcm 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
irst  rst_b 0 1n
xrst  rst_b rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference MIM unit, read for the unit capacitance at this corner
xunit  unit 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
runit  unit 0 1k

* probe current into pd and a thermometer
iprobe 0 pd dc 0 ac 1
btemp  ntemp 0 v = temper

.control
set num_threads=1
set sqrnoise

* .noise in the exposure
noise v(out) iprobe dec 20 1e3 1e10 1
setplot noise1
let cds = 4 * sin(pi * frequency * 450e-9)^2
let density = onoise_spectrum
let density = density - "onoise.m.xtop.xpixel.xmd.msky130_fd_pr__pfet_01v8"
let density = density - "onoise.m.xtop.xpixel.xmg.msky130_fd_pr__pfet_01v8"
let density = density - "onoise.m.xtop.xpixel.xmr.msky130_fd_pr__pfet_01v8"
let sampled = integ(density * cds)
let output_rms = sqrt(sampled[length(sampled) - 1])
set output_rms = "$&output_rms"

* storage node and photodiode joined, held by the weak storage reset
op
let kt = 1.380649e-23 * (v(ntemp) + 273.15)
set kt = "$&kt"
let vddlevel = v(vdd)
set vddlevel = "$&vddlevel"
ac lin 1 1e6 1e6
let ctot = imag(1 / v(pd)) / (2 * pi * 1e6)
let asf = abs(v(xtop.col) / v(pd))
let gain = abs(v(out) / v(xtop.col))
set ctot = "$&ctot"
set asf = "$&asf"
set gain = "$&gain"

* noise gain from vcm, which is C_vg / Cf as out / col is Cin / Cf
alter iprobe acmag = 0
alter vvcm acmag = 1
ac lin 1 1e6 1e6
let noise_gain = abs(v(out) / v(vcm))
set noise_gain = "$&noise_gain"
alter vvcm acmag = 0
alter iprobe acmag = 1

* photodiode alone, held by the drain
alter vpgb dc = 0
alter vpgate dc = $vddlevel
op
ac lin 1 1e6 1e6
let cpd = imag(1 / v(pd)) / (2 * pi * 1e6)
let ctot = $ctot
let csn = ctot - cpd
let kt = $kt
let asf = $asf

* PGA capacitors, Cf from two units of the reference MIM
let cf = 2 * @c.xunit.c1[capacitance]
let cin = $gain * cf
let cvg = $noise_gain * cf

* terms at the column line (V rms), kT/C frozen at each switch opening
let amplifier = $output_rms / $gain
let kt_pd = sqrt(kt * cpd) / ctot * asf
let kt_gate = sqrt(kt * cpd * csn / ctot) / csn * asf
let kt_storage = sqrt(kt / csn) * cpd / ctot * asf
let kt_reset_sample = sqrt(kt * cvg) / cin
let kt_signal_sample = sqrt(kt / cin)

* total
let total = sqrt(amplifier^2 + kt_pd^2 + kt_gate^2 + kt_storage^2 + kt_reset_sample^2 + kt_signal_sample^2)
let total_uv = total * 1e6
echo "input_noise_uv = $&total_uv"
foreach term amplifier kt_pd kt_gate kt_storage kt_reset_sample kt_signal_sample
  let value = $term * 1e6
  echo "noise term $term: $&value uV"
end
echo "noise capacitances: ctot $&ctot cpd $&cpd cin $&cin cf $&cf cvg $&cvg sf gain $&asf pga gain $gain"
.endc
.end

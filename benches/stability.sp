PGA loop gain by Tian's method in its five feedback configurations
* ---------------------------------------------------------------------------
* stability.sp  phase margin of the PGA amplifier loop
* ---------------------------------------------------------------------------
* Five columns, each held static in one configuration, with the pixel
* selected and its storage node held by the storage reset. Each column is
* built from the blocks of the top level, so the loop can be broken between
* the PGA's output and its feedback port outside the drawn cell. The hold at
* x1 has the highest feedback factor (about 0.87).

.include photodiode.inc
.include drivers.inc
.include ../spice/peplix.spice

* ---- column with the PGA loop open -------------------------------------------
* Same blocks and column-line load as the top level, with out and fb on two
* ports.
.subckt opencolumn vdd vss pd gate gate_b rst_b sel_b shr shs gain4 vcm iref out fb
+ rows_gate rows_gate_b rows_rst_b rows_sel_b
xbias  vdd vss iref vbn vbnc vbp vbpc  bias
xrail  vdd vss vpix                    rail
rdrain vdd    vdrain sky130_fd_pr__res_generic_m3 w=2 l=600
xcdrain vdrain vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpixel vdrain vpix vss pd gate gate_b rst_b sel_b col  pixel
xrows  vdrain vpix vss rows_pd rows_gate rows_gate_b rows_rst_b rows_sel_b col  pixel  rows=63
xload  col vbn vss  column_load
ccol   col vss 0.36p
xpga   vdd vss col shr shs gain4 vcm vbn vbnc vbp vbpc out fb  pga
.ends opencolumn

* ---- supplies and references ----------------------------------------------
Vdd    vdd   0     dc {vdd}
Vcmsrc vcmsrc 0    dc 0.6
Rcm    vcmsrc vcm  100
Iref1  vdd   iref_xreset  dc 10u
Iref2  vdd   iref_xx1     dc 10u
Iref3  vdd   iref_xx4     dc 10u
Iref4  vdd   iref_xhold   dc 10u
Iref5  vdd   iref_xholdx1 dc 10u

* ---- static control levels ---------------------------------------------------
* kit inverters on the bench supply, inputs tied to the rails
Xhigh  0     high  vdd   0     idleline
Xlow   vdd   low   vdd   0     idleline

* Outside reset the reset switch gate is held just above threshold by a
* replica of that switch carrying 20 nA from vcm, not at 0 V. Its conduction
* of about a megohm gives the otherwise floating vg a DC operating point
* against the input gate leakage, with a feedback pole near 20 kHz, far below
* the loop's unity-gain frequency.
Irep   vdd   weak  dc 20n
XREP   weak  weak  vcm   0     sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- columns ---------------------------------------------------------------
* The selected pixel's storage node and the other rows' are held by their
* storage resets, and the other rows are not selected.
*                  pd          gate gate_b rst_b sel_b shr  shs  gain4
Xxreset   vdd 0    pd_xreset   low  high   low   low   high high high  vcm iref_xreset  out_xreset  fb_xreset
+ low high low high  opencolumn
Xxx1      vdd 0    pd_xx1      low  high   low   low   weak high low   vcm iref_xx1     out_xx1     fb_xx1
+ low high low high  opencolumn
Xxx4      vdd 0    pd_xx4      low  high   low   low   weak high high  vcm iref_xx4     out_xx4     fb_xx4
+ low high low high  opencolumn
Xxhold    vdd 0    pd_xhold    low  high   low   low   weak low  high  vcm iref_xhold   out_xhold   fb_xhold
+ low high low high  opencolumn
Xxholdx1  vdd 0    pd_xholdx1  low  high   low   low   weak low  low   vcm iref_xholdx1 out_xholdx1 fb_xholdx1
+ low high low high  opencolumn
XPDreset  pd_xreset  0 photodiode
XPDx1     pd_xx1     0 photodiode
XPDx4     pd_xx4     0 photodiode
XPDhold   pd_xhold   0 photodiode
XPDholdx1 pd_xholdx1 0 photodiode
Cout_xreset  out_xreset  0 1p
Cout_xx1     out_xx1     0 1p
Cout_xx4     out_xx4     0 1p
Cout_xhold   out_xhold   0 1p
Cout_xholdx1 out_xholdx1 0 1p

* ---- loop break, out to fb -----------------------------------------------------
Vloop_xreset  out_xreset  fb_xreset  dc 0 ac 0
Vloop_xx1     out_xx1     fb_xx1     dc 0 ac 0
Vloop_xx4     out_xx4     fb_xx4     dc 0 ac 0
Vloop_xhold   out_xhold   fb_xhold   dc 0 ac 0
Vloop_xholdx1 out_xholdx1 fb_xholdx1 dc 0 ac 0

* ---- current injection at fb ---------------------------------------------------
Iinj_xreset  0 fb_xreset  dc 0 ac 0
Iinj_xx1     0 fb_xx1     dc 0 ac 0
Iinj_xx4     0 fb_xx4     dc 0 ac 0
Iinj_xhold   0 fb_xhold   dc 0 ac 0
Iinj_xholdx1 0 fb_xholdx1 dc 0 ac 0

.control
set num_threads=1
save v(fb_xreset) v(fb_xx1) v(fb_xx4) v(fb_xhold) v(fb_xholdx1)
save i(vloop_xreset) i(vloop_xx1) i(vloop_xx4) i(vloop_xhold) i(vloop_xholdx1)

* Tian's method: a voltage run (Vloop at 1) and a current run (injection at
* 1) per configuration, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
foreach inst xreset xx1 xx4 xhold xholdx1
  alter @vloop_{$inst}[acmag] = 1
  ac dec 40 1e3 3e9
  let vfb = v(fb_{$inst})
  let tv = -(vfb + 1) / vfb
  set vplot = $curplot
  alter @vloop_{$inst}[acmag] = 0
  alter @iinj_{$inst}[acmag] = 1
  ac dec 40 1e3 3e9
  let ia = i(vloop_{$inst})
  let ti = -ia / (ia + 1)
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let loopdeg = 180 / pi * cph(loop)
  alter @iinj_{$inst}[acmag] = 0

  let ugf = -999
  let phase = -999
  meas ac ugf when loopdb=0 fall=last
  meas ac phase find loopdeg at=ugf
  let pm = 180 + phase
  let ugfmhz = ugf / 1e6
  set pm_{$inst} = "$&pm"
  set ugf_{$inst} = "$&ugfmhz"
end

echo "pm_reset = $pm_xreset"
echo "pm_x1 = $pm_xx1"
echo "pm_x4 = $pm_xx4"
echo "pm_hold = $pm_xhold"
echo "pm_hold_x1 = $pm_xholdx1"
echo "ugf_reset_mhz = $ugf_xreset"
echo "ugf_x1_mhz = $ugf_xx1"
echo "ugf_x4_mhz = $ugf_xx4"
echo "ugf_hold_mhz = $ugf_xhold"
echo "ugf_hold_x1_mhz = $ugf_xholdx1"
let margins = vector(5)
let margins[0] = $pm_xreset
let margins[1] = $pm_xx1
let margins[2] = $pm_xx4
let margins[3] = $pm_xhold
let margins[4] = $pm_xholdx1
let phase_margin_deg = vecmin(margins)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

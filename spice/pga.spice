* ---------------------------------------------------------------------------
* pga.spice  switched-capacitor CDS amplifier, gains 1 and 4
* ---------------------------------------------------------------------------

.subckt pga vdd vss col shr shs gain4 vcm vbn vbnc vbp vbpc out

* ---------------------------------------------------------------------------
* switch drivers
* ---------------------------------------------------------------------------
XDRP   shr_b shr   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2:1 over the NMOS for equal edges
XDRN   shr_b shr   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives one dummy gate
XDSP   shs_b shs   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as XDRP
XDSN   shs_b shs   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives the input PMOS gate
XDGP   gain1 gain4 vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ static, minimum size
XDGN   gain1 gain4 vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static, minimum size

* ---------------------------------------------------------------------------
* input switch, col to the Cin input plate
* ---------------------------------------------------------------------------
* Widened to 4/0.15 and 16/0.35 for column settling at ss_hot. Its injection
* at the signal sample stays inside the gain rows (x4 error at most 0.44%
* under mismatch).
XSIN   col   shs   input vss   sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ carries the bottom of the column range
XSIP   col   shs_b input vdd   sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ minimum lvt L, carries the top of the range, widened for column settling

* ---------------------------------------------------------------------------
* capacitor array, 196 um2 MIM units, top plates on vg
* ---------------------------------------------------------------------------
XCIN1  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN2  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN3  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN4  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN5  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN6  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN7  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN8  vg    input sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XCF1   vg    out   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF2   vg    out   sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XCX1   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX2   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX3   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX4   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX5   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX6   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---------------------------------------------------------------------------
* reset, NMOS only on vg
* ---------------------------------------------------------------------------
XSR    vg    shr   out   vss   sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 300 ohm, keeps the reset loop pole above 100 MHz
XSRD   vg    shr_b vg    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ half-size dummy, takes back the reset charge

* ---------------------------------------------------------------------------
* x1 range units, switched at both plates
* ---------------------------------------------------------------------------
* At x4 both plates are parked at vcm, so the units leave vg and out
* unloaded apart from the switch junctions.
XSXT   vg    gain1 xtop  vss   sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 100 ohm in series with 2.4 pF
XSXBN  out   gain1 xbot  vss   sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ as XSXT
XSXBP  out   gain4 xbot  vdd   sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ top of the output swing
XPXT   xtop  gain4 vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static park, small
XPXB   xbot  gain4 vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static park, small

* ---------------------------------------------------------------------------
* amplifier
* ---------------------------------------------------------------------------
XOTA   vdd vss vcm vg ota_out vbn vbnc vbp vbpc  ota

* Loop-break probe point of the stability testbench. Zero volts, it carries
* the whole output current.
Vloop  ota_out out dc 0

* ---------------------------------------------------------------------------
* estimated wire loads
* ---------------------------------------------------------------------------
* estimated wire load: vg top-plate strap over the 4 x 4 array, about 150 um of metal 4 at 0.06 fF/um plus via stacks
Cvgw   vg    vss   12f
* estimated wire load: out from the array to the pin and the next stage, about 300 um of metal 2 at 0.1 fF/um
Coutw  out   vss   30f

.ends pga

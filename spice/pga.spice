* ---------------------------------------------------------------------------
* pga.spice  switched-capacitor CDS amplifier, gains 1 and 4
* ---------------------------------------------------------------------------

.subckt pga vdd vss col shr shs gain4 vcm vbn vbnc vbp vbpc out fb

* ---------------------------------------------------------------------------
* switch drivers
* ---------------------------------------------------------------------------
XDRP   shr_b shr   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2:1 over the NMOS for equal edges
XDRN   shr_b shr   vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives one dummy gate
XDGP   gain1 gain4 vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ static, minimum size
XDGN   gain1 gain4 vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static, minimum size

* shs chain, early copy for the sampling switch then the input gate
* At the falling edge of shs the sampling switch must be off before the input
* gate moves. The long-channel stage between them holds that order by 2.0 ns
* at ff_cold, while early falls below vg 0.14 ns after shs crosses 0.9 V.
XDSP   shs_b shs   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as XDRP
XDSN   shs_b shs   vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum size, one inverter load
XDEP   early shs_b vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives the sampling switch gate
XDEN   early shs_b vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ pulls XSB off within 0.3 ns
XDDP   delay early vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ delay stage, long channel
XDDN   delay early vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ delay stage, long channel
XDLP   late  delay vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2:1 over the NMOS, restores a sharp edge
XDLN   late  delay vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives the input NMOS gate
XDBP   late_b late vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ as XDLP
XDBN   late_b late vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives the input PMOS gate

* ---------------------------------------------------------------------------
* input switch, col to the Cin input plate
* ---------------------------------------------------------------------------
* Wide for column settling at ss_hot. It opens after the sampling switch, into
* a Cin that floats at both plates, so its injection stays off vg.
XSIN   col   late   input vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ carries the bottom of the column range
XSIP   col   late_b input vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ minimum lvt L, carries the top of the range

* ---------------------------------------------------------------------------
* sampling switch, Cin top plates to vg
* ---------------------------------------------------------------------------
* Opens first, at the virtual-ground level, so its injection does not follow
* the signal.
XSB    vg    early  cintop vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ in series with Cin, 3 um wide added 3 ns to settling_x4

* ---------------------------------------------------------------------------
* capacitor array, 196 um2 MIM units
* ---------------------------------------------------------------------------
XCIN1  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN2  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN3  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN4  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN5  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN6  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN7  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCIN8  cintop input sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XCF1   vg    fb    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF2   vg    fb    sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XCX1   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX2   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX3   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX4   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX5   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCX6   xtop  xbot  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---------------------------------------------------------------------------
* reset, NMOS only on vg
* ---------------------------------------------------------------------------
XSR    vg    shr   fb    vss   sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 300 ohm, keeps the reset loop pole above 100 MHz
XSRD   vg    shr_b vg    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ half-size dummy, takes back the reset charge

* ---------------------------------------------------------------------------
* x1 range units, switched at both plates
* ---------------------------------------------------------------------------
* At x4 both plates are parked at vcm, so the units leave vg and fb
* unloaded apart from the switch junctions.
XSXT   vg    gain1 xtop  vss   sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 100 ohm in series with 2.4 pF
XSXBN  fb    gain1 xbot  vss   sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ as XSXT
XSXBP  fb    gain4 xbot  vdd   sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ top of the output swing
XPXT   xtop  gain4 vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static park, small
XPXB   xbot  gain4 vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static park, small

* ---------------------------------------------------------------------------
* amplifier
* ---------------------------------------------------------------------------
XOTA   vdd vss vcm vg out vbn vbnc vbp vbpc  ota

.ends pga

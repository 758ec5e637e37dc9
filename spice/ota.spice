* ---------------------------------------------------------------------------
* ota.spice  folded-cascode amplifier of the PGA
* ---------------------------------------------------------------------------
* The folding sinks form the mirror that makes the output single-ended, so
* their gates sit on nmirror and vbn is not used inside this cell. A
* PMOS-side mirror would put its gates at vdd - 1.3 V at ss_cold and starve
* the NMOS cascodes.

.subckt ota vdd vss inp inn out vbn vbnc vbp vbpc

* tail
XMT    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=160 l=1    ad=46.4  as=46.4  pd=320.58 ps=320.58  $ vbp density 0.625 uA/um at L 1, 100 uA

* input pair, n-well on the common source
XMP1   foldl inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=187 l=1.25 ad=54.23 as=54.23 pd=374.58 ps=374.58  $ gm/ID 13 at tt, 50 uA; L 1.25 for the fold-node resistance
XMP2   foldr inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=187 l=1.25 ad=54.23 as=54.23 pd=374.58 ps=374.58  $ as XMP1

* folding sinks, mirrored from nmirror
* L 1 keeps the mirror pole near 3 times the hold-loop unity-gain frequency.
XMN1   foldl nmirror vss vss   sky130_fd_pr__nfet_01v8     w=29  l=1    ad=8.41  as=8.41  pd=58.58  ps=58.58   $ gm/ID 13 at tt, 70 uA
XMN2   foldr nmirror vss vss   sky130_fd_pr__nfet_01v8     w=29  l=1    ad=8.41  as=8.41  pd=58.58  ps=58.58   $ as XMN1

* NMOS cascodes
XMN3   nmirror vbnc foldl vss  sky130_fd_pr__nfet_01v8     w=32  l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58   $ vbnc density 0.625 uA/um at L 1, 20 uA, Vdsat 0.09 V
XMN4   out   vbnc  foldr vss   sky130_fd_pr__nfet_01v8     w=32  l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58   $ as XMN3

* PMOS cascodes
XMP3   nmirror vbpc topl vdd   sky130_fd_pr__pfet_01v8_lvt w=52  l=1    ad=15.08 as=15.08 pd=104.58 ps=104.58  $ vbpc density 0.385 uA/um at L 1, 20 uA, Vdsat 0.12 V
XMP4   out   vbpc  topr  vdd   sky130_fd_pr__pfet_01v8_lvt w=52  l=1    ad=15.08 as=15.08 pd=104.58 ps=104.58  $ as XMP3

* PMOS sources
XMP5   topl  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=32  l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58   $ vbp density 0.625 uA/um at L 1, 20 uA, Vdsat 0.13 V
XMP6   topr  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=32  l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58   $ as XMP5

.ends ota

* ---------------------------------------------------------------------------
* ota.spice  folded-cascode amplifier of the PGA
* ---------------------------------------------------------------------------
* The folding sinks form the mirror that makes the output single-ended, so
* their gates sit on nmirror and vbn is not used inside this cell. A
* PMOS-side mirror would put its gates at vdd - 1.3 V at ss_cold and starve
* the NMOS cascodes.

.subckt ota vdd vss inp inn out vbn vbnc vbp vbpc

* tail
XMT    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=80  l=1   ad=23.2  as=23.2  pd=160.58 ps=160.58  $ vbp density 1.25 uA/um at L 1, 100 uA

* input pair, n-well on the common source
XMP1   foldl inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=110 l=1   ad=31.9  as=31.9  pd=220.58 ps=220.58  $ gm/ID 11.7 at L 1 (pfet_01v8_lvt table), 50 uA, gm 585 uS
XMP2   foldr inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=110 l=1   ad=31.9  as=31.9  pd=220.58 ps=220.58  $ as XMP1

* folding sinks, mirrored from nmirror
XMN1   foldl nmirror vss vss   sky130_fd_pr__nfet_01v8     w=58  l=2   ad=16.82 as=16.82 pd=116.58 ps=116.58  $ gm/ID 13.6 at L 2 (nfet_01v8 table), 70 uA, L 2 for output resistance at a 0.26 V drain
XMN2   foldr nmirror vss vss   sky130_fd_pr__nfet_01v8     w=58  l=2   ad=16.82 as=16.82 pd=116.58 ps=116.58  $ as XMN1

* NMOS cascodes
XMN3   nmirror vbnc foldl vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58  $ vbnc density 5 uA/um at L 0.5, 20 uA
XMN4   out   vbnc  foldr vss   sky130_fd_pr__nfet_01v8     w=4   l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58  $ as XMN3

* PMOS cascodes
XMP3   nmirror vbpc topl vdd   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ vbpc density 2.5 uA/um at L 0.5, 20 uA
XMP4   out   vbpc  topr  vdd   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ as XMP3

* PMOS sources
XMP5   topl  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=16  l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  $ vbp density 1.25 uA/um at L 1, 20 uA
XMP6   topr  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=16  l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58  $ as XMP5

.ends ota

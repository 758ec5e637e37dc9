* bias_lines.sp  bias lines into replica consumers, with a VDD step
* ---------------------------------------------------------------------------
* Every consumer drain is held at 0.8 V by a source that is also its ammeter.
* The PMOS consumers draw from vdd, so their currents are taken off the supply
* current to leave the bias cell's own, iref included. The first 5 ns after
* the rising edge are reported apart, because there the consumer's own drain
* junction and overlap carry the edge whatever the bias lines do.

* supply, 20 mV up at 2 us and back at 4 us, 1 ns edges
vdd     vdd  0     pwl(0 {vdd} 2u {vdd} 2.001u {vdd+0.02} 4u {vdd+0.02} 4.001u {vdd})
iiref   vdd  iref  10u

xbias   vdd 0 iref vbn vbnc vbp vbpc  bias

* vbn sink alone
xmsink       dsink      vbn   0        0    sky130_fd_pr__nfet_01v8     w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
vsink        dsink      0     0.8

* vbn sink under a vbnc cascode
xmsinkbase   msink      vbn   0        0    sky130_fd_pr__nfet_01v8     w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmsinkcas    dsinkcas   vbnc  msink    0    sky130_fd_pr__nfet_01v8     w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
vsinkcas     dsinkcas   0     0.8

* vbp source alone
xmsource     dsource    vbp   vdd      vdd  sky130_fd_pr__pfet_01v8     w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
vsource      dsource    0     0.8

* vbp source over a vbpc cascode
xmsourcebase msource    vbp   vdd      vdd  sky130_fd_pr__pfet_01v8     w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsourcecas  dsourcecas vbpc  msource  vdd  sky130_fd_pr__pfet_01v8_lvt w=26 l=1  ad=7.54 as=7.54 pd=52.58 ps=52.58
vsourcecas   dsourcecas 0     0.8

.control
set num_threads=1
save vdd vbn vbnc vbp vbpc msink msource i(vdd) i(vsink) i(vsinkcas) i(vsource) i(vsourcecas)
save @m.xmsinkbase.msky130_fd_pr__nfet_01v8[vdsat] @m.xmsourcebase.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 6u 0 2n

* sink currents are positive into the ammeter, source currents out of it
let isink      = -i(vsink)
let isinkcas   = -i(vsinkcas)
let isource    = i(vsource)
let isourcecas = i(vsourcecas)
let ibias      = -i(vdd) - i(vsource) - i(vsourcecas)
let sourcedrop = v(vdd) - v(msource)
let sinkmargin   = v(msink) - @m.xmsinkbase.msky130_fd_pr__nfet_01v8[vdsat]
let sourcemargin = v(vdd) - v(msource) - abs(@m.xmsourcebase.msky130_fd_pr__pfet_01v8[vdsat])

* every measure starts from a value no run can give
let bad = -999
let failed = 0

* ---------------------------------------------------------------------------
* idle levels, before the step
* ---------------------------------------------------------------------------
let i_sink = bad
let i_sinkcas = bad
let i_source = bad
let i_sourcecas = bad
let i_bias = bad
let v_sinkdrain = bad
let v_sourcedrop = bad
let m_sink = bad
let m_source = bad
meas tran i_sink       avg isink        from=1.5u to=2u
meas tran i_sinkcas    avg isinkcas     from=1.5u to=2u
meas tran i_source     avg isource      from=1.5u to=2u
meas tran i_sourcecas  avg isourcecas   from=1.5u to=2u
meas tran i_bias       avg ibias        from=1u   to=2u
meas tran v_sinkdrain  avg v(msink)     from=1.5u to=2u
meas tran v_sourcedrop avg sourcedrop   from=1.5u to=2u
meas tran m_sink       min sinkmargin   from=1u   to=6u
meas tran m_source     min sourcemargin from=1u   to=6u
foreach value i_sink i_sinkcas i_source i_sourcecas i_bias v_sinkdrain v_sourcedrop m_sink m_source
  if $value = bad
    let failed = failed + 1
  end
end

* ---------------------------------------------------------------------------
* step response of each consumer
* ---------------------------------------------------------------------------
* after_na: largest change from 5 ns after either edge to the next edge
* settled_na: change over the last 200 ns of the high level
* edge_na: largest change inside the first 5 ns after the rising edge
foreach name sink sinkcas source sourcecas
  let base = bad
  let highmax = bad
  let highmin = bad
  let lowmax = bad
  let lowmin = bad
  let late = bad
  let edgemax = bad
  let edgemin = bad
  meas tran base    avg i{$name} from=1.5u   to=2u
  meas tran highmax max i{$name} from=2.006u to=4u
  meas tran highmin min i{$name} from=2.006u to=4u
  meas tran lowmax  max i{$name} from=4.006u to=6u
  meas tran lowmin  min i{$name} from=4.006u to=6u
  meas tran late    avg i{$name} from=3.8u   to=4u
  meas tran edgemax max i{$name} from=2u     to=2.006u
  meas tran edgemin min i{$name} from=2u     to=2.006u
  foreach value base highmax highmin lowmax lowmin late edgemax edgemin
    if $value = bad
      let failed = failed + 1
    end
  end
  let after = 1e9*max(max(abs(highmax-base), abs(highmin-base)), max(abs(lowmax-base), abs(lowmin-base)))
  let settled = 1e9*(late - base)
  let edge = 1e9*max(abs(edgemax-base), abs(edgemin-base))
  echo "step_{$name}_after_na = $&after"
  echo "step_{$name}_settled_na = $&settled"
  echo "step_{$name}_edge_na = $&edge"
end

if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end

let sink_ua        = 1e6*i_sink
let sinkcas_ua     = 1e6*i_sinkcas
let source_ua      = 1e6*i_source
let sourcecas_ua   = 1e6*i_sourcecas
let bias_ua        = 1e6*i_bias
let sinkmargin_mv  = 1e3*m_sink
let sourcemargin_mv = 1e3*m_source
echo "sink_ua = $&sink_ua"
echo "sinkcas_ua = $&sinkcas_ua"
echo "source_ua = $&source_ua"
echo "sourcecas_ua = $&sourcecas_ua"
echo "bias_supply_ua = $&bias_ua"
echo "sink_drain_v = $&v_sinkdrain"
echo "source_drop_v = $&v_sourcedrop"
echo "sink_vdsat_margin_mv = $&sinkmargin_mv"
echo "source_vdsat_margin_mv = $&sourcemargin_mv"
.endc
.end

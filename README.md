# PEPLIX time-gated fluorescence-lifetime pixel column

PEPLIX is one column of a time-gated fluorescence-lifetime imager in SKY130 for a point-of-care
diagnostic chip. It runs from a single 1.71 to 1.89 V supply over 0 to 70 C. A five-transistor pixel
integrates photocharge only inside a gate that opens after the excitation pulse. Outside the gate a
PMOS drain holds the photodiode at VDD. Inside it the drain turns off and a PMOS gate switch joins the
photodiode to a MIM storage node reset to VDD, so both discharge together from the first photon. A
source follower on a filtered rail (vpix) drives the column line, and a switched-capacitor PGA with
gains of 1 and 4 forms the correlated double sample of the reset and signal levels. Three frames give
the lifetime by rapid lifetime determination with background subtraction,
tau = dT / ln((N1 - N0) / (N2 - N0)), with N0 a frame without excitation and dT = 5 ns.

Every block is a hand-written SPICE subcircuit sized from gm/ID tables. The PGA is drawn by a gdstk
script (section 5), passes DRC and LVS, and every column testbench simulates its extraction; the other
blocks are simulated as schematics with junction areas and estimated wire loads. The Python model is not
built yet (section 7).

## 1. Block diagram

The column and its testbench sources are shown below.

```
 bench photodiode      pixel (5T)                     column line                  PGA (drawn)
 40 fF, I(t) --pd--> drain, gate switch,   --col--+-- column_load (40 uA)   col --S_in-- Cin 8u --S_b--+ vg
                     storage reset, C_s,          |                                                 |
                     SF on vpix,                  +-- 63 unselected rows          Cf 2u, +6u at x1 |
                     row select (lvt)                 and wire (1 pF, est.)       (parked at x4)   |
                                                                                  fb --- OTA ------+-- out (1 pF)
 vdd --> rail (native cascode follower, gate on a 13 us RC from VDD) --> vpix --> SF drains
 iref (10 uA) --> bias (cascode mirror) --> vbn, vbnc, vbp, vbpc --> column_load, OTA
```

The blocks are listed in the next table. Each is one subcircuit file in `spice/`, and
`spice/peplix.spice` joins them.

| Block | File | Contents |
|---|---|---|
| pixel | `spice/pixel.spice` | drain (pfet_01v8 2/0.15), gate switch (0.84/0.25) and storage reset (0.84/0.35) with a shared storage-side diffusion, C_s (MIM, 72 um2, about 150 fF), SF (nfet_01v8_lvt 3/0.5), row select (nfet_01v8_lvt 16/0.15) |
| rail | `spice/rail.spice` | two-section poly/MIM low-pass from VDD, power-up diode, native follower (nfet_05v0_nvt 100/1.5) under a native cascode (nfet_03v3_nvt 100/0.9), vpix decoupling |
| column_load | `spice/column_load.spice` | nfet_01v8 36/4 on vbn, about 40 uA |
| pga | `spice/pga.spice` | lvt input transmission gate, 16 MIM units of 196 um2 (8 Cin, 2 Cf, 6 x1), top-plate sampling switch XSB between the Cin top plates and vg, NMOS-only reset and vg switches, output-side transmission gates, switch drivers with the sampling-edge chain, OTA; drawn in `layout/pga.py` |
| ota | `spice/ota.spice` | single-ended folded cascode, pfet_01v8_lvt input pair 187/1.25 with its n-well on the tail, NMOS mirror 29/1, cascodes at L 1, about 137 uA |
| bias | `spice/bias.spice` | wide-swing cascode lines derived in one direction from iref, each line decoupled to its own rail |

## 2. Pins

The pins of the column are listed below. Clock levels are 0 and VDD.

| Pin | Function |
|---|---|
| gate | High inside the exposure gate, turns the drain off |
| gate_b | Low inside the exposure gate, turns the gate switch on |
| rst_b | Low resets the storage node to VDD |
| sel | High selects the row |
| shr | High resets the PGA with out tied to vg; the falling edge takes the reset sample |
| shs | High joins col to Cin; the falling edge takes the signal sample and out holds |
| gain4 | Static range select, high for x4 and low for x1 |
| vcm | Common-mode reference, 0.60 V |
| iref | Reference current, 10 uA, counted in the supply current |
| out | CDS output, vcm + G (V_col at reset sample - V_col at signal sample), drives 1 pF |

Inside the column the PGA has one more port, fb, which carries the Cf bottom plates, the reset switch
and the x1 output-side switches. The top level joins it to out, and the stability testbench breaks the
loop between the two.

The row driver of sel must be supplied from VDD through a low-pass of at least 10 us. With sel's high
level on the raw supply, a 20 mV VDD step changes the row select's triode drop between the two samples,
and the x4 output moves by 5.2 mV at tt and 6.5 mV at ss_cold (schematic, supply_step bench run once
outside CI with the row driver moved to the raw supply). Every testbench drives sel this way, and every other clock follows the stepped VDD.

## 3. Frame

A frame lasts 1 us. Times in the next table are from the frame start, and t0 = 310 ns is the end of
the excitation.

| Event | Time |
|---|---|
| shr and shs rise, PGA resets and Cin tracks col | 0 |
| rst_b low, storage reset | 20 to 120 ns |
| shr falls, reset sample | 300 ns |
| gate rises, gate_b falls 0.5 ns later (gate opens) | t0 + 2 ns (N1), t0 + 7 ns (N2) |
| gate_b rises (gate closes), gate falls 2 ns later | 15 ns after opening |
| shs falls, signal sample, out holds | 750 ns |
| next stage reads out | 800 to 980 ns |

Edges are 0.3 ns on gate and gate_b and 1 ns elsewhere, each through 100 ohm. At the falling edge of
shs the PGA's own driver chain opens the sampling switch XSB first, at the virtual-ground level, and the
input transmission gate 2.0 to 3.8 ns later, so the input gate's charge stays off Cf.

## 4. Results

The table gives the worst figure of each row over the corners of the sign-off and, for the gain rows,
over 30 mismatch samples at each of the four corners of the specification. The corners are the
specification's four (tt 1.80 V 27 C, ss_hot 1.71 V 70 C, ff_cold 1.89 V 0 C, ss_cold 1.71 V 0 C) and two
crossings held as corners (fs_hot_low and ff_hot_low, 1.71 V 70 C). Every column figure comes from a run
in which the PGA is its extracted layout and the other blocks are schematics with estimated wire loads,
made by `signoff run signoff/peplix.toml` in a clean clone of this revision's circuits. The last two rows
come from `signoff run signoff/pga.toml` on the PGA alone, extracted.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typical, lifetime of a 4.3 ns decay | 4.171 to 4.429 ns | 4.252 ns | tt | PGA extracted |
| function_corners | 4.085 to 4.515 ns | 4.238 ns | ss_cold | PGA extracted |
| noise_x4, input-referred, estimate | at most 800 uV rms | 239 uV rms | ff_hot_low | PGA extracted |
| gain_x1, under mismatch | within 1% | -0.109% | ff_cold sample 20 | PGA extracted |
| gain_x4, under mismatch | within 1% | -0.267% | ff_cold sample 25 | PGA extracted |
| settling_x4, 0.5 V step to 0.1% | at most 250 ns | 220.3 ns | fs_hot_low | PGA extracted |
| supply_step_x4, 20 mV square | at most 1 mV | 0.742 mV | ff_hot_low | PGA extracted |
| light_pulse, pulse 2 ns before the gate | at most 1% | 0.0006% | ss_cold | PGA extracted |
| inl_x1 | at most 0.5% of 0.5 V | 0.0085% | ss_cold | PGA extracted |
| inl_x4 | at most 0.5% of 0.5 V | 0.0063% | ss_hot | PGA extracted |
| supply_current | at most 300 uA | 226.2 uA | tt | PGA extracted |
| stability, worst phase margin | at least 60 deg | 70.4 deg | ss_cold | PGA extracted |
| lifetime_agreement | at most 3% | not measured | | model not built |
| lifetime_noise (stretch) | at most 5% | not measured | | model not built |
| supply_step_crossings (project row) | at most 1 mV | 0.742 mV | ff_hot_low | PGA extracted |
| supply_step_pre_gate (project stretch row) | at most 1 mV | 16.3 mV, missed | ff_cold | PGA extracted |
| pga_gain_x4, PGA alone | within 1% | -0.217% | ff_cold | extracted |
| pga_vg_out_coupling (project row) | at most 1 fF | 0.30 fF | every corner | extracted |

The gain bench prints the two terms of each range's error apart. At tt on the extracted PGA the x4
error just before the hold is -0.196% and the hold's share +0.004%, and at x1 -0.087% and +0.031%
(`signoff sim signoff/peplix.toml gain --corner tt --samples 0`). The noise figure is an estimate:
ngspice devices are silent in transient, so `.noise` of the exposure configuration is weighted by the
CDS transfer 4 sin^2(pi f 450 ns) and the kT/C frozen at photodiode reset, gate-switch opening, storage
reset and both samples is added with capacitances measured in the same run. The PGA's switches stay in
the `.noise` sum, because the extraction carries no device names, so their noise is counted twice.

Two curves are kept in `doc/`. `doc/frame_tt.png` shows the three x4 frames of the frame bench at tt,
and `doc/settling_ss_hot.png` the settling of a 0.5 V step at ss_hot, both with the PGA extracted. Both
are made by `python3 doc/plots.py`.

## 5. Layout

The PGA is drawn by `layout/pga.py` in one gdstk script, which places MOS cells made by Magic's own
sky130 generators, draws the MIM units and every wire, and labels the ports. `make layout` writes
`build/gds/pga.gds`, which is never committed. The cell measures 193.1 x 129.3 um (24,969 um2).

![PGA layout](doc/pga_layout.png)

The picture is drawn from that GDS by `layout/plot.py`. Its matching and shielding are listed below.

| Part | Arrangement |
|---|---|
| Capacitor array | 16 units of 14 x 14 um in a common-centroid 4 x 4 array (8 Cin, 2 Cf on a diagonal, 6 x1 units beside Cf), inside a ring of 20 dummy units on vss |
| Bottom plates | metal 2 lines to buses below the array, a vcm-tied metal 3 mesh in every gap around the Cf bottom plates |
| Top plates | cintop on metal 4 straps, vg on metal 5 from the two Cf units over a vss strip to the OTA, xtop on metal 5 down the middle gap |
| OTA | input pair as one 16-finger device in ABBAABBA order with its n-well on the tail, NMOS mirror as one 8-finger device in ABBA order |
| Switches | one column beside the array, drivers above the vg switches, a spine of metal 3 trunks with a vss trunk between fb and xtop |

`signoff run signoff/pga.toml` judges the drawn PGA: zero errors in KLayout's deck and in Magic's full
rules, an LVS match (51 devices, 13 ports; the shorted dummies are dropped), capacitance-only extraction
(1,339 fF of wiring), and its two rows on the PGA alone. The extraction leaves 0.30 fF of wiring from vg
to the output beyond the units' own plate capacitance, against the 1 fF line of the gain budget. Magic
places the metal 4 to metal 3 plate capacitance of every MIM unit beside the unit itself (about 17 fF
for 196 um2, 4% of the unit). It scales Cin and Cf alike and leaves the gain alone, so the vg-to-output
figure leaves the Cf units' share of it out, and every extracted simulation sees units about 4% larger.

## 6. Using the repository

The tools below must be on the machine. Only `signoff` judges the design, and only a run that ends in
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Tool | Use |
|---|---|
| signoff | sign-off command: `signoff run signoff/pga.toml` judges the drawn PGA, `signoff run signoff/peplix.toml` runs every column testbench at every corner on the extracted PGA and judges the rows |
| ngspice | simulator of every testbench and of the sizing sweeps |
| Magic, netgen, KLayout | MOS cells for the layout, and the DRC, LVS and extraction that signoff runs |
| sky130A under $PDK_ROOT | device models and layout rules |
| python3 with pytest and gdstk | measurement code and its tests, the layout script (`requirements.txt`); matplotlib for `doc/plots.py` and `layout/plot.py` |

The main job runs the frame bench at tt and prints the lifetime:

    make frame

The tests of the measurement code run with:

    make test

Other targets are `make gmid` (sizing tables into `sizing/tables`), `make layout` (the PGA's GDS),
`make sim BENCH=gain CORNER=ss_cold` (one testbench at one corner), `make signoff` (the column's
sign-off), `make review` (the design-review runs, logged under `build/review`) and `make crossings`
(every block and row testbench at six crossings of the specification's ranges, outside CI). CI runs
`.ci/run`, which installs the Python packages, runs `make test`, rebuilds the sizing tables and the PGA's
GDS, runs `signoff run` whole on `signoff/pga.toml` and `signoff/peplix.toml`, and prints the pending
list.

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block and the top level |
| `benches/` | ngspice testbenches, the photodiode model, the column fixture, `inl.py` and the PGA-alone bench `pga_gain.py` |
| `layout/` | `pga.py` (the PGA layout) and `plot.py` (its picture) |
| `sizing/` | `gmid.py` (gm/ID, ID/W, gm/gds and fT sweeps) and its generated tables |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `review/` | the crossing corners and their script |
| `tests/` | tests of the measurement code, their inputs (`tests/cases`) and the planted faults |
| `doc/` | design review, design failures, plots |

## 7. Open items

`signoff/pending` lists every row that is not met and every part that is not built. The Python model
with its two rows and the planted fault that must move a model figure are not built yet. The stretch
row supply_step_pre_gate misses (14.4 mV at tt for a step before the gate, outside the specification's
window), and its fix needs an active quiet reset level with its own review. vpix settles in up to 70 us
after power-up against about 50 us in the plan, and the held storage node takes 0.5% of a supply step
against the 0.2% line of the supply-step budget, although supply_step_x4 is met. Design failures met so
far are kept in `doc/failures.rst`, and the review findings with their covering runs in
`doc/design_review.rst`.

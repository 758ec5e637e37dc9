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

This release is the first transistor cut. Every block is a hand-written SPICE subcircuit sized from
gm/ID tables, and every figure below comes from the schematic. The PGA layout and the Python model
are not built yet (section 6).

## 1. Block diagram

The column and its testbench sources are shown below.

```
 bench photodiode      pixel (5T)                     column line                  PGA
 40 fF, I(t) --pd--> drain, gate switch,   --col--+-- column_load (40 uA)   col --S_in--+-- Cin 8u --+ vg
                     storage reset, C_s,          |                                                 |
                     SF on vpix,                  +-- 63 unselected rows          Cf 2u, +6u at x1 |
                     row select (lvt)                 and wire (1 pF, est.)       (parked at x4)   |
                                                                                  +-- OTA ---------+-- out (1 pF)
 vdd --> rail (native cascode follower, gate on a 13 us RC from VDD) --> vpix --> SF drains
 iref (10 uA) --> bias (cascode mirror) --> vbn, vbnc, vbp, vbpc --> column_load, OTA
```

The blocks are listed in the next table. Each is one subcircuit file in `spice/`, and
`spice/peplix.spice` joins them.

| Block | File | Contents |
|---|---|---|
| pixel | `spice/pixel.spice` | drain, gate switch and storage reset (pfet_01v8, shared storage-side diffusion), C_s (MIM, 72 um2, about 150 fF), SF (nfet_01v8_lvt 3/0.5), row select (nfet_01v8_lvt 16/0.15) |
| rail | `spice/rail.spice` | two-section poly/MIM low-pass from VDD, power-up diode, native (nfet_03v3_nvt) cascode follower, vpix decoupling |
| column_load | `spice/column_load.spice` | nfet_01v8 36/4 on vbn, about 40 uA |
| pga | `spice/pga.spice` | lvt input transmission gate, 16 MIM units of 196 um2 (8 Cin, 2 Cf, 6 x1), NMOS-only reset and vg switches, output-side transmission gates, switch drivers, OTA |
| ota | `spice/ota.spice` | single-ended folded cascode, pfet_01v8_lvt input pair 110/1 with its n-well on the tail, NMOS mirror, about 130 uA |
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

Edges are 0.3 ns on gate and gate_b and 1 ns elsewhere, each through 100 ohm.

## 4. Results

The table gives the worst figure of each row over the four corners of the specification (tt 1.80 V
27 C, ss_hot 1.71 V 70 C, ff_cold 1.89 V 0 C, ss_cold 1.71 V 0 C) and, for the gain rows, over 30
mismatch samples at tt. Every figure is from the schematic with estimated wire loads, made by
`signoff run signoff/peplix.toml` on this revision.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typical, lifetime of a 4.3 ns decay | 4.171 to 4.429 ns | 4.238 ns | tt | schematic |
| function_corners | 4.085 to 4.515 ns | 4.230 ns | ss_cold | schematic |
| noise_x4, input-referred, estimate | at most 800 uV rms | 216 uV rms | ss_hot | schematic |
| gain_x1, under mismatch | within 1% | +0.30% | tt sample 19 | schematic |
| gain_x4, under mismatch | within 1% | +0.44% | tt sample 9 | schematic |
| gain_x1_corners (project row) | within 1% | +0.48% | ff_cold | schematic |
| gain_x4_corners (project row) | within 1% | +0.39% | tt | schematic |
| settling_x4, 0.5 V step to 0.1% | at most 250 ns | 222.9 ns | ss_hot | schematic (PGA not drawn) |
| supply_step_x4, 20 mV square | at most 1 mV | 0.39 mV | ff_cold | schematic (PGA not drawn) |
| light_pulse, pulse 2 ns before the gate | at most 1% | 0.0006% | ss_cold | schematic |
| inl_x1 | at most 0.5% of 0.5 V | 0.105% | ff_cold | schematic |
| inl_x4 | at most 0.5% of 0.5 V | 0.023% | ss_hot | schematic |
| supply_current | at most 300 uA | 213.4 uA | tt | schematic |
| stability, worst phase margin | at least 60 deg | 63.2 deg | ss_cold | schematic |
| lifetime_agreement | at most 3% | not measured | | model not built |
| lifetime_noise (stretch) | at most 5% | not measured | | model not built |

The project rows gain_x1_corners and gain_x4_corners hold the gain limits at every corner with nominal
devices, because the locked gain rows sample mismatch at tt only. The noise figure is an estimate:
ngspice devices are silent in transient, so `.noise` of the exposure configuration is weighted by the
CDS transfer 4 sin^2(pi f 450 ns) and the kT/C frozen at photodiode reset, gate-switch opening, storage
reset and both samples is added with capacitances measured in the same run.

Two curves from schematic runs are kept in `doc/`. `doc/frame_tt.png` shows the three x4 frames of
the frame bench at tt, and `doc/settling_ss_hot.png` the settling of a 0.5 V step at ss_hot. Both are
made by `python3 doc/plots.py`.

## 5. Using the repository

The tools below must be on the machine. Only `signoff` judges the design, and only a run that ends in
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Tool | Use |
|---|---|
| signoff | sign-off command: `signoff run signoff/peplix.toml` runs every testbench at every corner and judges the rows |
| ngspice | simulator of every testbench and of the sizing sweeps |
| sky130A under $PDK_ROOT | device models |
| python3 with pytest | measurement code and its tests (`requirements.txt`); matplotlib for `doc/plots.py` |

The main job runs the frame bench at tt and prints the lifetime:

    make frame

The tests of the measurement code run with:

    make test

Other targets are `make gmid` (sizing tables into `sizing/tables`), `make sim BENCH=gain CORNER=ss_cold`
(one testbench at one corner), `make signoff` (the whole sign-off) and `make review` (the design-review
runs, logged under `build/review`). CI runs `.ci/run`, which installs the Python packages, runs
`make test`, rebuilds the sizing tables, runs `signoff run signoff/peplix.toml` whole and prints the
pending list.

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block and the top level |
| `benches/` | ngspice testbenches, the photodiode model, the column fixture and `inl.py` |
| `sizing/` | `gmid.py` (gm/ID, ID/W, gm/gds and fT sweeps) and its generated tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the planted faults |
| `doc/` | design review, design failures, plots |

## 6. Open items

`signoff/pending` lists every row that is not met and every part that is not built. The PGA layout
(with the extracted settling, supply-step and gain runs), the Python model with its two rows, and the
planted layout and model faults are not built yet. The OTA's lowest open-loop gain over the output
swing (57.1 dB at ss_hot and 62.0 dB at ss_cold, `make review-ota`) is below the 68 dB line of the gain
budget, although the gain and INL rows are met. Design failures met so far are kept in `doc/failures.rst`, and the review
findings with their covering runs in `doc/design_review.rst`.

.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and their coverage
.. ---------------------------------------------------------------------------

PEPLIX design review
====================

1. Findings
-----------

The plan was reviewed before design work by reading and hand calculation,
without simulation. Each finding below gives the failing case, its severity,
the fix taken into the design and the testbench or run that covers it. Rows
are judged by ``signoff run signoff/peplix.toml``; review runs are make targets
whose logs land in ``build/review`` and whose results are listed in section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A wide SF couples a 20 mV VDD step into the storage node through its
       gate-drain overlap and DIBL, moving the x4 output by 3 to 4 mV.
     - serious
     - SF drains on the vpix rail (native follower, gate on an RC low-pass of
       at least 10 us), storage-side PMOS diffusion shared, C_s near 150 fF.
     - supply_step at every corner, both polarities and window ends; vpix
       power-up run at each corner (``make review-vpix``)
   * - R2
     - At ss_cold the column sits near 0.9 V, where standard NMOS and PMOS
       switches are both off, so the input switch loses signal and a standard
       row select saturates.
     - serious
     - lvt row select in triode, lvt transmission gates on the column line and
       at the output.
     - gain, inl and frame at ss_cold; switch on-resistance over the column
       range at ss_cold (``make review-ron``)
   * - R3
     - A standard PMOS input pair cannot take vcm at ss_cold, so the tail
       leaves saturation and the loop gain collapses.
     - serious
     - pfet_01v8_lvt input pair with its n-well on its common source, vcm
       0.60 V.
     - stability and gain at ss_cold; OTA gain over the output swing at
       ss_cold and ss_hot (``make review-ota``)
   * - R4
     - With vcm at 0.70 V the output top reaches 1.26 V, above the cascode
       limit at ss_hot, and inl_x4 fails.
     - serious
     - vcm 0.60 V, output devices near 0.17 V of Vdsat, levels checked at
       ss_hot.
     - inl at ss_hot; OTA gain over the output swing (``make review-ota``)
   * - R5
     - A parking switch on Cin closed in hold drives out to 1.53 V.
     - moderate
     - Parking serves only the six x1 units.
     - frame (hold read at 880 to 920 ns)
   * - R6
     - A 0.5 ns closing gap with 1 ns edges overlaps at ff_cold and the drain
       pulls the storage node up.
     - moderate
     - 0.3 ns edges on gate and gate_b, 0.5 ns opening gap, 2 ns closing gap.
     - light_pulse and frame at every corner
   * - R7
     - The hold configuration (Cin floating, beta near 0.8) was missing from
       the stability plan.
     - moderate
     - Four loop configurations.
     - stability (pm_hold)
   * - R8
     - Fringe coupling across Cf and input-switch injection at ss_cold eat the
       gain_x4 margin.
     - moderate
     - Cf bottom plates ringed by vcm-tied metal, x1 units beside Cf, input
       switch sized from its injection.
     - gain at every corner and 30 mismatch samples; the extracted gain and
       the printed vg-to-out capacitance wait for the PGA layout (pending)
   * - R9
     - PGA paths to VDD (switch drive, wells under vg) were missing from the
       supply budget.
     - moderate
     - NMOS-only switches on vg, no VDD well or shield on vg.
     - supply_step
   * - R10
     - The settling budget mixed corners and left out series resistance.
     - moderate
     - Budget at ss_hot with the row select and input switch, column current
       up to 30 uA.
     - settling at every corner
   * - R11
     - The CPU budget had no frame count.
     - moderate
     - One frame timed at tt and the count kept in the design notes.
     - the CI run time (section 2)
   * - R12
     - CDS leaves C_pd / C_tot of the storage reset noise.
     - minor
     - Term added to the noise estimate and to the model.
     - noise (kt_storage term); the model's own kt_storage term and its
       tests
   * - R13
     - A read window to 1000 ns meets the next shr rise.
     - minor
     - Read window 800 to 980 ns.
     - every frame testbench reads out at 880 to 920 ns
   * - R14
     - OTA gain falls near 62 dB at a 1.26 V output.
     - minor
     - Swing ends at 1.16 V with vcm 0.60 V.
     - OTA gain over the output swing (``make review-ota``)
   * - C1
     - With sel's high level on VDD, a 20 mV step changes the row select's
       triode drop between the samples, which CDS cannot cancel.
     - serious
     - sel comes from a row driver on an RC-filtered supply (an integration
       rule of the column), and every other control input follows the
       stepped VDD in supply_step.
     - supply_step at every corner
   * - C2
     - A 10 fF out-to-vg parasitic in the drawn array lowers the x4 gain by
       about 1.2% while every schematic row passes.
     - serious
     - The PGA is drawn with a shielded vg and a vcm ring on the Cf bottom
       plates, and the gain frames run on its extraction in both ranges at
       every corner.
     - gain_x1 and gain_x4 (30 mismatch samples at each of the four corners,
       extracted PGA); pga_gain_x4 and pga_vg_out_coupling in the PGA's own
       configuration; the planted fault vg_strap_unshielded

Findings C1 and C2 came from a second reading of the plan. C1 held: with the
row driver moved to the raw supply, supply_step gave 5.2 mV at tt, 6.5 mV at
ss_hot and ss_cold against 1 mV (schematic, one run outside CI). With the
filtered row driver the worst was 0.39 mV. C2 is closed on the drawn PGA: its
extraction leaves 0.30 fF of wiring from vg to the output beyond the units'
own plate capacitance, and the nominal x4 error is -0.19% at tt, inside the
0.53% that 1% less the 3-sigma unit-mismatch allowance leaves.

2. Review of the first transistor cut
-------------------------------------

The landed column was reviewed by simulation on the schematic at the four
corners and at the crossings of the specification's ranges. The findings and
their repairs are listed below. Figures after the fix are from the column with
the drawn PGA extracted unless a figure names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - supply_step moved x4 out by 3.80 mV at ff and 6.67 mV at fs, 1.71 V,
       70 C, because the short storage-side PMOS leaked out of the held node.
     - serious
     - Gate switch at L 0.25 and storage reset at L 0.35. The shift is
       0.64 mV at fs and 0.74 mV at ff there.
     - corners fs_hot_low and ff_hot_low of the sign-off, where every row
       without its own corner list runs; row supply_step_crossings
   * - D2
     - A 20 mV step at 200 ns, before the gate, reaches x4 out at 0.7 V/V
       (14.4 mV at tt) through charge sharing after the reset sample.
     - serious
     - None yet. Outside the specification's window; it needs an active
       quiet reset level with its own review.
     - supply_step prints pre_gate_shift_mv; stretch row
       supply_step_pre_gate; listed in signoff/pending
   * - D3
     - The gain rows passed on two cancelling errors, OTA finite gain
       (-0.42 to -0.63%) and hold injection (+0.34 to +0.85%).
     - serious
     - Bottom-plate sampling on XSB (section 3), then the OTA raised to
       68.5 dB at ss_hot over 0.54 to 1.16 V. Hold share at most 0.011%
       (schematic), pre-hold error -0.12 to -0.20%.
     - gain prints x1 and x4 prehold_error_pct and hold_pct; gain rows;
       review_sample_order (``make review-order``); ota_open_loop
   * - D4
     - Each fF from vg to out lowers x4 gain by about 0.12%, and 5 fF takes
       the slow corners to the limit under mismatch.
     - serious
     - vg strap on metal 5 over a vss strip, vcm mesh around the Cf bottom
       plates, 0.30 fF beyond the units' own plate capacitance.
     - pga_vg_out_coupling (at most 1 fF) and pga_gain_x4; planted fault
       vg_strap_unshielded
   * - D5
     - OTA PMOS source and cascode kept 91 to 98 mV at out 1.1 V, ss_hot; the
       follower 98 mV; the rail's narrow native was in triode.
     - moderate
     - OTA drains re-biased (PMOS source 190 mV, cascode 143 mV), rail
       follower as a 5 V native under the 3.3 V cascode (follower 220 mV,
       natives 53 and 139 mV at ss_hot).
     - review_margins (``make review-margins``), section 7
   * - D6
     - A 0.5 ns step moved x4 gain by 0.13% and the lifetime by 0.017 ns.
     - moderate
     - Per-bench steps, section 4.
     - the step study of section 4
   * - D7
     - Vloop and the wire estimates sat inside the PGA schematic.
     - moderate
     - Port fb for the feedback side, loop broken outside the cell in the
       stability bench, wire estimates removed.
     - stability on the extracted PGA; LVS of the PGA
   * - D8
     - XMC's areas did not match its fingers.
     - minor
     - Areas written for nf = 4 with the shared node on the inner stripes.
     - none beyond the schematic itself
   * - D9
     - The power-up diode carried 42.5 nA after a step at fs, 1.71 V, 70 C.
     - minor
     - pfet_01v8_lvt 0.42/0.5, 4.7 nA, filter node moves 1.0 mV instead of
       4.3 mV. vpix power-up grew to 67.6 us at ss_cold.
     - supply_step at fs_hot_low; vpix power-up on the pending list

3. Review of the sampling change
--------------------------------

Bottom-plate sampling is a new switch phase. The eight Cin top plates form
their own net, cintop, which an NMOS-only switch (XSB, nfet_01v8_lvt 4/0.15)
joins to vg. An inverter chain inside the PGA derives early (drives XSB),
a long-channel delay stage, late and late_b (drive the input gate) from shs.
At the signal sample XSB opens at the virtual-ground level and the input gate
opens 2.0 to 3.8 ns later into a Cin that floats at both plates. The changed
plan, with the OTA, bias, pixel and rail changes made with it, was reviewed by
one reviewer who received only the specification and that plan, worked its
cases by hand and in small decks of their own, and did not see the project's
netlists. After that review the gate switch went from L 0.35 to L 0.25 to keep the
x1 range at ss_cold, and the power-up diode from 0.42/2 to 0.42/0.5 to
shorten power-up. Neither was reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the plan's 0.17 V per device the folding sinks keep about 0.18 V
       and the OTA gives 61.5 to 63.1 dB at out 0.54 V and 1.71 V, 70 C,
       which with the plan's 3-sigma mismatch allowance puts x4 at 1.2%.
     - moderate
     - Sink drains at 0.27 V and PMOS source drops at 0.32 V at tt. The
       lowest gain is 68.5 dB at ss_hot and 67.99 to 71.0 dB at the
       crossings. Measured x4 mismatch is far below the allowance (worst
       -0.24% over 30 samples at tt).
     - ota_open_loop in ``make crossings``; gain rows with 30 samples at
       the four corners
   * - F2
     - The input pair puts about 0.49 pF on vg, so the x4 feedback factor is
       0.178, not 0.19, and the hold factor near 0.62, not 1.
     - minor
     - Budget restated. The stability bench uses the real OTA and array, so
       its hold case carries that capacitance.
     - stability (pm_hold 68 to 72 degrees)
   * - F3
     - The supply-step lines are off: vpix 0.14 to 0.20 mV, the n-well path
       0.16 to 0.18 mV, switch drive 0.07 to 0.10 mV, about 0.64 to 0.75 mV
       in all against 1 mV.
     - minor
     - Lines restated from measurement: at tt about 0.49 mV comes through
       the column, most of it the storage node's coupling (0.5% of the
       step), and 0.17 mV from the PGA, 0.66 mV in all.
     - supply_step at every corner and at the two crossing corners

The reviewer found the edge order sound at every corner and crossing, the
remaining injection signal-independent (at most 0.003% over a 125 mV column
step), the hold drift under 10 uV, and nothing new that depends on matching.
Not checked there: the layout coupling of cintop, the OTA's supply rejection
with the real bias, the rail's power-up, and mismatch by simulation.

4. Bench time step
------------------

Each row bench uses a maximum step at which halving it moves its figure by
less than a tenth of that row's margin. The study below was run at tt on the
schematic, each pair of steps on one frozen netlist.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Chosen step
     - At the chosen step
     - At half of it
     - Tenth of the margin
   * - frame
     - lifetime_ns
     - 0.05 ns
     - 4.24411
     - 4.24410
     - 0.0073
   * - gain
     - x4_error_pct
     - 0.25 ns
     - -0.13765
     - -0.13752
     - 0.086
   * - settling
     - settle_ns
     - 0.2 ns
     - 184.53
     - 184.56
     - 6.5
   * - supply_step
     - output_shift_mv
     - 0.25 ns
     - 0.6613
     - 0.6591
     - 0.034
   * - light_pulse
     - leak_pct
     - 0.5 ns
     - 0.00021
     - 0
     - 0.1
   * - inl
     - x1_pct, x4_pct
     - 0.5 ns
     - 0.0784, 0.0056
     - 0.0785, 0.0058
     - 0.042
   * - supply
     - idd_ua
     - 0.5 ns
     - 213.43
     - 213.43
     - 8.7

The frame step is set by the gate edges (at 0.1 ns the lifetime moved by
0.017 ns). The supply_step figure is a difference between columns on one time
grid and hardly depends on the step. The noise and stability benches have no
transient. The light_pulse, inl and supply rows were studied on the first
cut's PGA, whose step sensitivity was larger than the present one's.

5. Crossings
------------

``make crossings`` runs every block's shortest bench and every row bench once,
outside CI, at six crossings of the specification's ranges, with the PGA
extracted. Both passive crossings sit at 1.71 V and 70 C, where leakage is
highest and headroom least: fast devices meet the slowest filter and largest
capacitors (res and cap high), slow devices the fastest filter and smallest
capacitors (res and cap low). All 84 runs completed. The results are given
below, and every row is met at every crossing except the stretch row
supply_step_pre_gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.71 V, 70 C
     - ss, 1.89 V, 0 C
     - sf, 1.71 V, 70 C
     - fs, 1.71 V, 70 C
     - ff, rc high
     - ss, rc low
   * - frame lifetime (ns)
     - 4.257
     - 4.243
     - 4.262
     - 4.242
     - 4.264
     - 4.234
   * - supply_step (mV)
     - 0.742
     - 0.640
     - 0.617
     - 0.641
     - 0.579
     - 0.826
   * - pre-gate step (mV, stretch)
     - 16.14
     - 13.01
     - 13.25
     - 12.92
     - 13.24
     - 15.76
   * - settling (ns)
     - 184.2
     - 187.1
     - 213.1
     - 220.3
     - 213.1
     - 188.6
   * - light_pulse (%)
     - 0.00011
     - 0.00042
     - 0.00046
     - 0.00014
     - 0.00009
     - 0.00050
   * - inl x1 / x4 (%)
     - 0.0037 / 0.0045
     - 0.0069 / 0.0055
     - 0.0078 / 0.0058
     - 0.0056 / 0.0044
     - 0.0048 / 0.0042
     - 0.0118 / 0.0068
   * - gain x4 / x1 (%, nominal)
     - -0.234 / -0.082
     - -0.168 / -0.034
     - -0.179 / -0.046
     - -0.206 / -0.069
     - -0.218 / -0.078
     - -0.171 / -0.040
   * - noise (uV rms)
     - 239
     - 204
     - 217
     - 220
     - 219
     - 239
   * - phase margin (deg)
     - 72.5
     - 70.3
     - 70.5
     - 71.4
     - 71.3
     - 71.7
   * - OTA lowest gain (dB)
     - 68.3
     - 71.0
     - 68.7
     - 67.99
     - 68.3
     - 68.5
   * - vpix power-up (us)
     - 32.2
     - 67.7
     - 69.9
     - 35.7
     - 50.2
     - 41.1
   * - column load at 0.45 V (uA)
     - 37.3
     - 41.3
     - 37.0
     - 39.2
     - 37.3
     - 39.0

Before the storage-side PMOS were lengthened, the fs and ff crossings at
1.71 V and 70 C failed supply_step (6.67 and 5.18 mV) and fs failed settling
(415 ns). Both are now corners of the sign-off configuration. Note that in
this kit's library the fs section gives slow NMOS with fast PMOS, and sf the
reverse.

6. Simulation time
------------------

Every column testbench now drives its lines from kit inverters (154
transistors a column) and holds the other 63 rows as transistors, which
makes each run two to three times slower than with the earlier ideal
drivers. One gain run (two frames in two ranges) takes about a minute at tt,
and the inl testbench, 18 columns over three transient runs, about 15
minutes a corner on a loaded machine. A whole ``.ci/run`` in a clean clone of
commit 95e7ecf with an empty HOME took 56.3 minutes on 8 cores: 45.2 minutes
for the column's spec group at six corners with the extracted PGA, 8.7
minutes for its two planted faults, and under 2 minutes for the PGA's own
DRC, LVS, extraction, rows and planted fault. That is within the 120 minutes
allowed to CI but well over the 30 minutes it aims at. Columns of one
testbench cannot share one set of driven lines, because ngspice's instance
multiplier does not reach the kit cells inside a parameterised subcircuit
(Design failures, section 5).

7. Review runs
--------------

The review runs are make targets that log under build/review. Their latest
results on the present design are given below, each with the run it came
from. Misses are listed in signoff/pending.

The vpix power-up run (``make review-vpix``, finding R1) starts the whole
column from zero with a 1 us supply ramp and reports when vpix stays within
5 mV of its final value. After the rail and diode changes it settles in
66.5 us at ss_hot and 67.6 us at ss_cold (``signoff sim`` of
review_vpix_powerup at those corners, schematic), and in 32 to 70 us at the
crossings (``make crossings``), against about 50 us in the plan.

The OTA run (``make review-ota``, findings R3, R4, R14 and F1) holds the OTA
in a DC servo on the real bias cell and reads its open-loop gain at outputs of
0.54, 0.85 and 1.16 V (schematic, ota_open_loop at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.54 / 0.85 / 1.16 V (dB)
   * - tt
     - 70.0 / 73.6 / 73.6
   * - ss_hot
     - 68.5 / 73.8 / 70.7
   * - ff_cold
     - 70.2 / 73.0 / 73.6
   * - ss_cold
     - 71.0 / 74.3 / 73.3

The OTA draws 137 uA. The switch run (``make review-ron``, finding R2) gives
408 ohm for XSB and at most 0.97 kohm for the input transmission gate over the
column range at ss_cold (schematic).

The sample-order run (``make review-order``) reads when XSB turns off and when
the input gate first moves at the falling edge of shs, with the bench's 1 ns
edges (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - XSB off after shs crosses 0.9 V (ns)
     - Input gate moves (ns)
     - Order margin (ns)
   * - tt
     - 0.19
     - 2.93
     - 2.74
   * - ss_hot
     - 0.26
     - 3.85
     - 3.59
   * - ff_cold
     - 0.14
     - 2.17
     - 2.03
   * - ss_cold
     - 0.31
     - 4.13
     - 3.82
   * - fs, 1.71 V, 70 C
     - 0.18
     - 3.14
     - 2.96

The margins run (``make review-margins``, finding D5) reads Vds - Vdsat at
the signal extremes with the PGA on its schematic. The smallest margins at
ss_hot and ss_cold are given below in mV, on the drain-side row select with
the follower's body on VSS (the gate switch was 0.84/0.25 in this run, which
does not bear on these devices).

.. list-table::
   :header-rows: 1

   * - Device and case
     - ss_hot
     - ss_cold
   * - follower, dark level
     - 188
     - 181
   * - row select, drop at the dark level
     - 30
     - 43
   * - column load, x1 full scale
     - 139
     - 154
   * - rail cascode XMC
     - 139
     - 208
   * - rail follower XMN
     - 53
     - 75
   * - OTA PMOS cascode XMP4, out at 1.16 V
     - 83
     - 145
   * - OTA NMOS cascode XMN4, out at 0.54 V
     - 143
     - 197

These margins were read before the OTA's cascode line moved to its own
340 kohm feed (E4), which is not run again here.

8. Review of the drain-side row select
--------------------------------------

The review of the drawn PGA (findings E2 and S1, section 9) showed that an
NMOS row select in triode passes sel's high level to the column, so a row
driver on the raw supply moves the x4 output by 5.72 mV for a 20 mV VDD
step. The row select was therefore moved to the follower's drain side as a
PMOS (pfet_01v8 8/0.15) on the row line sel_b, which is low to select, so the
selected row's gate sits at VSS. That change and the real testbench
surrounding of section 9 were written up as a change to the plan and read by
one reviewer who received only the specification, the plan and that change,
worked its cases by hand and in small decks of their own with the PDK
models, and did not see the project's netlists. The findings and what was
done about them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In an unselected pixel with a dark storage node the follower is on, so
       its floating drain, the select's diffusion in the VDD n-well, joins
       the column line. 63 such pixels moved the column by 311 uV 20 ns and
       92 uV 50 ns after a 20 mV VDD step (ss, 1.71 V, 70 C, the reviewer's
       deck), about 0.37 mV at x4, while a 1 pF stand-in for the rows showed
       nothing.
     - serious
     - The select sits in an n-well of its own on vpix, so only its overlap
       to sel_b reaches the floating drain. The other 63 rows are one pixel
       instance of multiplicity 63 in the top level, with dark storage nodes
       and their own row lines from kit inverters on the stepped supply.
     - supply_step, supply_step_x4 and supply_step_crossings at every
       corner with the rows as transistors
   * - P2
     - At 60 mV of follower margin gm/gds is near 15, so the vpix share of a
       supply step would be 0.22 mV at x4 against its 0.10 mV line.
     - moderate
     - None needed at the measured operating point. With the select in the
       vpix well its drop is 30 mV at 40 uA, and the follower keeps 188 mV
       of Vds - Vdsat at the dark level at ss_hot (review_margins, schematic),
       where the reviewer's deck gives gm/gds near 40.
     - review_margins (``make review-margins``); supply_step
   * - P3
     - Each dark unselected pixel adds 17 to 20 fF to the column line, 1.1 to
       1.5 pF in all with the wire, against the 1 pF estimate.
     - minor
     - The rows are transistors (P1) and the wire estimate alone stays, 1.2 mm
       of metal 1 at 0.3 fF/um (0.36 pF).
     - settling_x4 at every corner

The reviewer also found the select's own drop (36 mV at 40 uA, ss, 1.71 V,
70 C, in the VDD well), the selected row's supply path and the bench
photodiode as stated, the gate line's edges inside 0.3 ns with three buffers,
and the PGA lines' edges (3.5 ns rise on shs) slower than the 1 ns of the
earlier testbenches, so the PGA's share of a supply step is measured again by
supply_step. Later, the line drivers became single kit inverters, sized per
line, to keep the simulation time down (section 9). Not checked by the
reviewer: noise, light pulse, gain, INL, stability, the rail's pass-through,
start-up and supply current. A sequencer that drives sel_b must hold it high
while in reset, since a low level selects the row.

A second change, the follower in an isolated p-well with its body on its
source and the gate switch at 0.84/0.2, was written up the same way and read
by one more reviewer with only the specification, the plan and that change.
Its findings decided against it. Shortening the gate switch to L 0.2 raises
its leakage at fs, 1.71 V, 70 C about 15 times (26 pA against 1.75 pA at x4
full scale, the reviewer's deck), which the reviewer estimated would take the
supply-step row to about 1.08 mV. The isolated wells add about 0.58 pF and
lose gmb on the column line, which the reviewer estimated at about 270 ns of
settling at 20 uA. The column testbenches agreed on settling (260.3 ns at
ss_hot), so the follower keeps its body on VSS. The gate switch is 1.5/0.2,
and the supply-step row measured at fs, 1.71 V, 70 C with it is 0.70 mV, so
the reviewer's leakage estimate did not carry over into the row. The
reviewer also found the deep n-well's layout cost (a pitch of at least
11.4 um along the column) and that the kit's p-well to deep n-well diode
ignores mult, neither of which applies now.

9. Review of the real surrounding
---------------------------------

The review of the drawn PGA and the column model, and the review of the plan
for the next stage, found the failing cases below. The ones that the next
stage (the drawn pixel and the model's frame-level rows) covers are marked
so. Rows are judged by ``signoff run signoff/peplix.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss_cold, x1 full scale as a 1 ns pulse, pd fell to -1.15 V on a
       bare capacitor and a fifth of the charge stayed behind the gate
       switch.
     - serious
     - Kit junction diode on the bench photodiode, gate switch 1.5/0.2
       (failures, section 6).
     - rows pd_left and pd_lowest (pixel_transfer), swing_x1 and swing_x4
       (inl), function_x1 (frame_x1), every corner
   * - E2
     - supply_step gave 5.72 mV at tt with sel's high level on the stepped
       supply.
     - serious
     - PMOS row select on the follower's drain side, low to select, in its
       own n-well on vpix (section 8).
     - supply_step_x4 and supply_step_crossings with sel_b from a kit
       inverter on the stepped supply; sel_share_mv printed
   * - E3
     - The pixel had no wire loads.
     - serious
     - The drawn pixel, next stage. The other 63 rows are transistors now.
     - listed in signoff/pending (pixel_drawn)
   * - E4
     - A dark frame after ten times full scale read 2.69 mV off at x4, tt.
     - serious
     - The OTA's cascode line fed from iref through about 340 kohm, the
       derived lines from a local copy (failures, section 5).
     - row overload_recovery (overload), every corner
   * - E5
     - The bench clocks drew no supply current.
     - serious
     - Kit inverters on the stepped bench supply drive every line through its
       estimated load.
     - every column testbench; supply_current counts the drivers
   * - E6
     - Excitation was tested at signal size only.
     - serious
     - Excitation of ten times full scale on every pixel of the column, the
       other 63 rows' drain current drawn through the drain-supply strap
       (14 ohm) and its one MIM unit.
     - row excitation (excitation) with drain_supply_mv printed, every
       corner
   * - E7
     - The model's agreement row could not see its parameters.
     - moderate
     - Next stage, frame-level rows for the model.
     - not covered yet
   * - E8
     - benches/model.py's measurement was untested against recorded output.
     - moderate
     - Next stage.
     - not covered yet
   * - E9
     - The model was used outside its fit at x1.
     - moderate
     - Next stage.
     - not covered yet
   * - E10
     - The pending list overstated attempts and understated worst figures.
     - moderate
     - The two plan-budget rows of the pending list now give their real
       attempts (pre-gate step, vpix power-up). The results tables follow
       the next release run.
     - signoff/pending
   * - E11
     - vcm and iref had no stated requirements.
     - moderate
     - Next stage.
     - not covered yet
   * - E12
     - Stability had no hold case at x1.
     - moderate
     - Fifth configuration in the stability testbench.
     - row stability (pm_hold_x1 is the lowest, 66.0 deg at ss_cold)
   * - E13
     - A quiet reset level for the drain would carry every pixel's
       excitation current 2 ns before the gate opens, so it conflicts with
       E6.
     - serious
     - None. D2 stays as it is, a stretch row on the pending list.
     - supply_step prints pre_gate_shift_mv
   * - E14
     - ``make frame`` failed on a fresh clone for want of the PGA's GDS.
     - moderate
     - Every simulating make target builds the GDS, both README commands
       install the Python packages, and ``make signoff`` runs both
       configurations.
     - ``make test`` and ``make frame`` on a clean clone
   * - S1
     - No select width fits the supply-step budget with sel on VDD.
     - serious
     - As E2.
     - as E2
   * - S2
     - Column-wide excitation moves the drain supply at pd's release.
     - serious
     - As E6. With the strap fed from an ideal VDD the drain supply is within
       0.14 mV of its level at release (ss_hot), so the chip's supply network must
       return VDD at each column's feed within 7 mV 1.5 ns after an
       excitation of about 18 pC per column (datasheet, section 4).
     - row excitation; drain_supply_mv printed
   * - S3
     - Gate-switch drive trades against hold leakage and supply coupling.
     - serious
     - One sweep at both ends (failures, section 6).
     - pd_left, pd_lowest, supply_step_crossings
   * - S4
     - The supply-step table did not add up.
     - moderate
     - The budget stands as re-split in the plan. The storage node's share
       is still over its 0.2% line (signoff/pending).
     - supply_step, review_storage_coupling
   * - E15
     - Found later by a load sweep on out: a load under 1 pF can take the
       hold loop below the stability row.
     - moderate
     - Datasheet and README: out must be loaded by 1 pF.
     - row stability at 1 pF

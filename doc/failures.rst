.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

PEPLIX design failures
======================

Each entry below is a failure met in simulation or layout, with its cause and
the fix taken. Figures in sections 1 and 2 are from the schematic of the first
transistor cut. Section 3 covers the repairs that followed its review and the
drawing of the PGA, and says for each figure whether the PGA was schematic or
extracted.

1. Column circuits
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - frame at tt gave a lifetime of 3.79 ns against 4.3 ns, with the
       storage node itself giving 4.29 ns
     - The wide, weakly inverted SF (16/1) put the column at 1.04 V, so the
       row select sat at its threshold at the dark level. Its drop fell from
       43 mV dark to 23 mV lit, and the column gain moved from 0.51 to 0.59
       with the signal.
     - SF narrowed into moderate inversion and the row select widened to
       16/0.15, so the select keeps its overdrive at the reset level. A
       64 um row select alone gave 4.25 ns, at four times the column load.
   * - supply_step gave 1.52 mV at tt with that first pixel, at the 350 ns
       edge
     - Not separated. It fell to 0.44 mV with the narrower SF and wider row
       select made for the frame failure.
     - None beyond that change. The worst is now 0.39 mV.
   * - settling_x4 missed at ss_hot (282.8 ns) and ss_cold (254.7 ns) with
       a 4/1 SF at 25 uA
     - The column pole, C_col (1/(gm + gmb) + R_sel + R_in), reached a time
       constant near 37 ns at ss_hot. A wider SF fixed it but brought the
       lifetime at tt to 4.177 ns, 0.1% inside its limit.
     - SF 3/0.5 at 40 uA and the input transmission gate doubled (4/0.15
       and 16/0.35). Settling is 222.9 ns at ss_hot and the lifetime 4.238
       ns at tt, at 15 uA more supply current.
   * - Bias lines settled at 1 nA in every device
     - iref was tied to vbnc through a zero-ohm resistor, which ngspice set
       to 1e-12 ohm.
     - A kit poly resistor of about 9 kohm into the vbnc capacitor, with the
       reference stack diode-connected on iref.
   * - Wide-swing bias loop with a zero-current state
     - vbnc was fed from vbp while vbp's branch needed vbnc.
     - Lines derived in one direction from iref (vbnc, then vbpc and vbp,
       then vbn), so no start-up circuit is needed.
   * - Standard PMOS vbpc level shifter was off
     - At a gate near 0.93 V the pfet_01v8 carries 0.05 uA/um.
     - pfet_01v8_lvt level shifter.
   * - Column load ran at 27 to 29 uA at the table width
     - The vbn reference drain sits at 0.25 V and the load drain at 0.45 to
       1.0 V.
     - Width cut from 24.8 to 22.5 um.
   * - Column load current changed 4.2% over the column range at L 1
     - Channel-length modulation.
     - L 4 um, which gives 2.2%.
   * - OTA open-loop gain 59.0 dB at ss_hot and 62.7 dB at ss_cold against
       the 68 dB of the gain budget
     - The contract's 0.5 um cascodes sit near saturation at the swing ends
       (NMOS gm/gds near 41 at a 0.54 V output, lvt PMOS 21 to 25).
     - Not fixed in this cut. Cascodes at L 1 um (NMOS 8/1, lvt PMOS 20/1)
       raised the gain by 4 to 5 dB at mid and top swing but lost 0.6 dB at
       0.54 V at ss_hot, where the sink drain sits at 0.30 V. They also
       stretched settling at ss_hot from 222.9 to 238.0 ns, cut the worst
       phase margin from 63.2 to 61.6 degrees and moved no gain error
       inward, so the 0.5 um cascodes were kept. The gain and INL rows are
       met, and the shortfall stays in signoff/pending.
   * - Input transmission gate reached 7.1 kohm at 0.98 V at ss_cold
     - PMOS half at W 2 um.
     - W 8 um, 2.1 kohm, settling from 212 to 187 ns in the PGA bench.

2. Testbenches
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - gain under 30 mismatch samples spread from -4.0% to +3.1%
     - The dark and half-scale frames ran on two column instances, so the
       difference of two amplifiers' offsets read as gain error.
     - The dark frame and the lit frame run in sequence on one column.
   * - noise measured a storage capacitance of 85 fF
     - The storage reset and the gate switch have similar on-resistance, so
       the admittance at pd saw only a quarter of C_s.
     - The storage node is held by a replica-biased storage reset of tens of
       megohms while C_tot is measured.
   * - noise measured a PGA gain of 0.02
     - With shr low the feedback node vg had no DC path and the OTA sat at a
       rail in the operating point.
     - shr is held just inside conduction by a replica of the reset switch,
       about a megohm, whose pole sits far below the CDS band.
   * - light_pulse could report a leak just below zero (-0.0002%)
     - Numerical difference of two equal outputs, which a lone maximum
       would pass only by its sign.
     - The leak is taken as the magnitude of the difference from dark.
   * - INL and settling ran with output swings of 0.43 to 0.56 V over the
       corners
     - Fixed light levels, while the charge-to-output gain moves with the
       corner.
     - A first run at each corner scales the light to a 0.5 V swing or step.
   * - supply_step gave 5.2 to 6.5 mV with the row driver of sel on the
       raw supply
     - The row select works in triode, so its drop follows sel's high level
       between the two samples.
     - The row driver sits on a 10 us filtered supply in every testbench,
       and that is an integration rule of the column.
   * - pga_gain_x4 and pga_vg_out_coupling failed in the drawn PGA's
       sign-off although both figures were met
     - The bias cell was listed as a cell of that configuration with no
       layout, so the rows stood on a schematic.
     - The bench reads the bias cell's schematic as a fixture, and only the
       PGA is a cell of that configuration.
   * - stability found no unity-gain crossing at ss_cold in the x1, x4 and
       hold configurations
     - The same floating vg, pulled to 0.53 V by switch leakage, put out at
       1.71 V.
     - The same replica bias on shr.

3. Repairs and PGA layout
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - supply_step gave 6.67 mV at fs and 5.18 mV at ff, 1.71 V, 70 C,
       and settling_x4 read 415 ns at fs, 1.71 V, 70 C (schematic)
     - The held storage node sits above VDD after a down-step, and the
       gate switch and storage reset at L 0.15 each leaked 624 pA out of it,
       so the held output drooped through the read.
     - Gate switch at L 0.25 and storage reset at L 0.35, 2.5 pA and 0.15 pA.
       The shift is 0.64 mV at fs and 0.74 mV at ff there (extracted PGA),
       and both crossings are corners of the sign-off.
   * - x1 full scale compressed to 0.465 V at ss_cold with the gate switch
       at L 0.35
     - The longer gate switch cannot pull the storage node low enough
       inside the 15 ns gate.
     - Gate switch at L 0.25, 0.514 V of x1 swing at ss_cold.
   * - No ratio of two nfet_03v3_nvt rail natives kept both saturated with
       vpix above 1.17 V at ss_hot
     - Both gates sit on the filtered VDD and the 3.3 V native stops at
       L 0.9, so the threshold difference cannot be set by size. About 300
       sizings over ten corners were swept.
     - Follower as nfet_05v0_nvt 100/1.5 under a nfet_03v3_nvt 100/0.9
       cascode. The follower keeps 220 mV of margin at ss_hot and the rail
       rejects -61 dB at DC.
   * - The power-up diode carried 41.9 nA after a 20 mV step at fs, 1.71 V,
       70 C, against the 2 Mohm filter
     - A wide diode (2/0.35) leaks at 70 C.
     - pfet_01v8_lvt 0.42/0.5, 4.7 nA. vpix power-up grew to 67.6 us at
       ss_cold, which stays on the pending list.
   * - The gain rows passed on two cancelling errors: OTA finite gain -0.42
       to -0.63% and hold injection +0.34 to +0.85% at x4
     - The input transmission gate took the signal sample, and its channel
       charge, which follows the column level, landed on Cf.
     - Bottom-plate sampling. XSB joins the Cin top plates to vg and opens
       first on an early copy of shs, and the input gate opens 2 to 4 ns
       later. The hold share is now at most 0.011% (schematic).
   * - XSB at 3/0.15 added 14 ns to settling_x4 at ss_hot
     - Its resistance sits in series with Cin in the exposure loop.
     - 4/0.15.
   * - L 1 NMOS cascodes stretched settling_x4 by 22 to 27 ns
     - Their gate capacitance kicks vbnc by up to 13 mV in a full-scale
       step, and the lines derived from vbnc recover in about 45 ns.
     - vbnc decoupled by six 400 um2 MIM units (273, 240 and 216 ns at ss_hot
       with one, three and six).
   * - Hold phase margin fell to 58.3 degrees with the fold node lowered for
       cascode headroom
     - The 58/2 sinks near triode loaded the mirror node.
     - Sinks at 29/1, which move the mirror pole up. The hold margin is 68 to
       72 degrees.
   * - A 15 uA output branch, tried for gain, gave 255 to 260 ns of settling
     - It halves the positive slew current.
     - Not taken.
   * - supply_step_x4 rose from 0.29 to 0.66 mV at tt with the resized bias
       and PGA
     - The old bias moved vbn with VDD and by chance cancelled part of the
       storage node's own coupling, and XSB's gate sits at VDD during the
       exposure.
     - None. The row is met with 0.17 mV or more to spare, and the storage
       node's coupling stays on the pending list.
   * - DRC at met4.5 and met5.2 near the vg riser and the vcm patch, and
       Magic's MIM contact rule on the x1 top plates
     - Wide metal 4 and 5 need 0.4 um to their neighbours, and via4 may not
       sit on a capacitor contact.
     - Patch narrowed, riser moved, jog widened to 2 um, via4 placed in the
       gaps beside the units.
   * - Nine dummy units floated, with LVS still passing
     - The vss chain of the dummies was open at one corner, and LVS drops
       shorted dummies whatever their net.
     - Chain closed, found by reading the extraction.
   * - The xtop trunk coupled 4.0 fF to the delay trunk and 2.4 fF to the
       clock trunks, and fb 2.4 fF to xtop
     - Trunks routed side by side in the spine.
     - xtop leaves the array over the cintop line, and a vss trunk guards fb.
   * - The reset switch's own strips put 0.50 fF from vg to fb
     - Its drain and source metal ran side by side along the device.
     - Shorter strip metal, 0.29 fF.

4. Model and the open figures
-----------------------------

The first two entries below were met while the column model and its
testbench were written. The other three tables record the attempts on the
figures that stay open, each run with ``signoff sim signoff/peplix.toml``
on a copy that carried one change, with the PGA extracted and the other blocks
as schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - Tests of the model passed with capacitances off by a factor of 2
     - pytest's approx carries an absolute floor of 1e-12, which swallows
       any femtofarad, femtocoulomb or microvolt difference.
     - The model's and the model testbench's tests compare with abs=0.
   * - The model's lifetime agrees with the transistors' to 0.47 to 0.92%,
       and leaves about 0.6% of their -1.1% error at tt unexplained
     - The model's nonlinear terms are the follower's cubic and the joined
       node's capacitance slope, both from static decks, and its PGA is
       linear. The rest of the transistors' bend was not separated.
     - None. The row allows 3%.

The held storage node takes 0.52% of a 20 mV VDD step at tt
(review_storage_coupling), against the 0.2% line of the supply-step budget.
It holds about 0.8 fF to VDD through the storage-side PMOS diffusion and the
two gate overlaps, out of about 154 fF. The attempts are given in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Change
     - Coupling at tt
     - Other figures
   * - Storage reset XMR at w 0.42 (its half of the shared diffusion scaled)
     - 0.405%
     - supply_step 0.581 mV at tt (0.661 mV as drawn)
   * - XMR and the gate switch XMG both at w 0.42
     - 0.285%
     - x1 full-scale swing 0.481 V at ss_cold (inl), below 0.5 V
   * - Storage MIM 12 x 12 um in place of 8.5 x 8.5 um
     - 0.265%
     - N1 - N0 of the frame bench 0.137 V at tt (0.241 V as drawn)

XMR at w 0.42 together with the 12 x 12 um MIM gave 0.210%. Sizing alone
cannot reach 0.2%, because the narrower gate switch loses the x1 range and a
larger MIM only dilutes the same 0.8 fF at the cost of conversion gain. The
row that the line protects, supply_step_x4, is met.

vpix settles within 5 mV in 67.6 us at ss_cold after power-up, against about
50 us in the plan. The power-up diode XMB hands the filter over to the 2 Mohm
resistor about one threshold below VDD, and the remaining tail of about
14 us needs about 4.5 time constants. The same diode sits at zero bias
afterwards, and its current after a supply step grows exponentially as its
threshold falls, so faster power-up costs leakage at fs, 70 C. The attempts
are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Power-up diode (pfet_01v8_lvt)
     - Power-up
     - Leakage after a 20 mV step
   * - 2 / 0.35
     - about 14 us shorter than 0.42 / 0.5
     - 41.9 nA at fs, 1.71 V, 70 C
   * - 0.42 / 0.5 (as drawn)
     - 67.6 us at ss_cold, 66.5 us at ss_hot
     - 5.8 nA 400 ns after the step at fs_hot_low (a probe in this round,
       4.7 nA when the diode was chosen)
   * - 0.42 / 0.35
     - 64.5 us at ss_cold, 60.9 us at ss_hot
     - 28.8 nA, and supply_step 0.659 mV at fs_hot_low (0.641 mV as drawn)

50 us needs a handover within about 0.15 V of VDD, or a tail that would fall
under the 10 us floor of the filter at ff_cold with low capacitors. It is out
of reach without a power-on reset or a switched bypass, which the plan does
not have.

The stretch row supply_step_pre_gate misses. A 20 mV step at 200 ns moves the
photodiode by 20.0 mV through the drain, which is still on, and the held
storage node by 0.10 mV. When the gate opens the two share charge in the
ratio C_pd / C_tot = 0.216, so the storage node moves by 4.41 mV, the column
by 3.63 mV and the x4 output by 14.4 mV. The attempts are given in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Change
     - Pre-gate shift at tt
     - Other figures
   * - None (as drawn)
     - 14.4 mV
     - 16.3 mV at ff_cold
   * - Storage MIM 12 x 12 um
     - 8.38 mV
     - N1 - N0 0.137 V, so the shift stays at 6% of the signal
   * - Drain XMD and storage reset XMR both on vpix, a quiet buffered level
     - 0.47 mV
     - x1 full-scale swing 0.219 V and x4 0.492 V at ss_cold (inl)

Capacitance alone would need C_s of about 2.8 pF. A quiet level shared by
both nodes removes the shift but must sit within a few tens of mV of VDD to
keep the x1 range, and it needs a buffer for the reset charge. That is a new
block with its own review, so the row stays missed in this design.

5. Real surrounding
-------------------

The entries below were met when the testbenches gained kit-inverter line
drivers on the stepped supply, a kit junction diode on the photodiode and the
other 63 rows as transistors. Figures name their corner and come from
``signoff sim signoff/peplix.toml`` with the PGA extracted and the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Failure
     - Cause
     - Fix
   * - supply_step gave 5.72 mV at tt with sel's driver on the stepped
       supply
     - The NMOS row select worked in triode between the follower and the
       column, so its drop followed sel's high level.
     - PMOS select on the follower's drain side, low to select (sel_b), in an
       n-well of its own on vpix. The share through the select's driver is
       0 mV (sel_share_mv).
   * - The frame testbench ran about ten times slower than before
     - Three buf_16 on each gate line and one on every other line put 484
       kit transistors in each column's drivers.
     - One kit inverter per line, sized for it (inv_16 on gate, gate_b, shr
       and shs, inv_4 on rst_b and sel_b, inv_1 on static lines), 154
       transistors a column.
   * - Columns that shared one set of lines scaled by ngspice's instance
       multiplier saw edges slowed by the number of columns, and the 63
       other rows simulated as one
     - The multiplier does not reach kit devices inside a parameterised
       subcircuit, while resistors and capacitors beside them were scaled.
     - Every column has lines of its own again, and the pixel carries its
       multiplicity (rows) on every device.
   * - The model testbench's PGA deck gave an x4 gain error of -98.7%
     - Its clock patterns were not inverted when the line drivers became
       inverters, so shr and shs ran upside down.
     - Patterns complemented, with a test on the pattern.
   * - At x1 full scale at ss_cold a 1 ns pulse took pd to -0.35 V and left
       1.47% of the charge on pd (gate switch 0.84/0.25)
     - With store near 1.15 V the gate switch had about its threshold of Vsg.
     - Gate switch 1.5/0.2: pd +0.19 V, 0.22% left, section 6.
   * - The follower in an isolated p-well with its body on its source (one
       attempt on the x1 transfer) kept pd at +0.11 V but settling_x4 took
       260.3 ns at ss_hot
     - The 64 p-well junctions (about 0.58 pF) and the lost gmb slowed the
       column, and the follower kept only 81 mV of Vds - Vdsat at ss_hot.
     - Not taken. A 50 uA column load brought settling to 247.8 ns with no
       margin, so the wider gate switch was chosen instead.
   * - A dark frame after ten times full scale read 2.68 mV off at x4 and tt
       (3.26 mV at ss_hot)
     - The OTA's cascode line vbnc was fed from iref through 9 kohm, so its
       kick at the next PGA reset reached iref and every derived line, and
       both the column load's vbn and the OTA tail moved between the samples
       (155 ns recovery).
     - vbnc fed from iref through about 340 kohm of kit poly and a separate
       local line for the derived branches: 0.08 to 0.15 mV. settling_x4
       grew by about 14 ns at ss_hot.
   * - A 63-fold photodiode on the other rows' pd node left 0.83% of full
       scale at tt in the excitation testbench
     - The same multiplier fault, so the rows' drain current came from one
       row.
     - The other rows' drain current is one source scaled by 63 from the
       pixel under test's, drawn from the drain supply.
   * - The planted model fault (storage reset on vpix) left
       lifetime_agreement at 0.52% at tt and 1.19% at ff_cold, inside the row
     - It had failed the row through compression at the bottom of the
       column's range, which the NMOS row select and the column load gave.
       With the select on the drain side that range has room, and the
       lifetime ratio barely moves.
     - The planted slip is the storage reset tied to the column line, 12.0%
       at tt.
   * - The transfer testbench could stop with a time step too small when a
       pulse ended with pd near -0.1 V
     - The kit diode's sidewall charge changes form there.
     - None needed. Only a gate switch that already fails pd_lowest reaches
       that level, and the deck says so.
   * - A 1 ns decay scaled on a 0.5 ns step came out 4% off its target
     - The step was too coarse for the decay's peak.
     - The second scaling round runs on the 0.05 ns step.
   * - swing_x4 read 0.4992 V at ss_cold and x1 0.5703 V
     - The first light guesses clipped x4 and starved x1, so one linear
       scaling fell short.
     - Guesses near full scale, two scaling rounds, and a 0.52 V target, so
       rounding cannot fail the row.
   * - The kit's p-well to deep n-well diode stalled the testbenches of the
       isolated-well follower (attempt not taken)
     - Its series resistance is 0.9 nohm.
     - The junctions were written as their capacitances for that attempt.
   * - Ten decoupling units on the drain supply left 0.23% of full scale at
       tt under excitation, more than one unit
     - The strap then recovered more slowly, so the supply was still 0.95 mV
       low when pd was released.
     - One 30 x 30 um MIM unit, which keeps the strap's time constant near
       26 ps.

6. Gate switch
--------------

The gate switch was sized in one sweep judged at both ends: at ss_cold, x1
full scale as a 1 ns pulse and as a 1 ns decay, pd must stay above 0 V and
at most 1% of the photocharge may stay on pd when the gate closes; at fs and
ff, 1.71 V, 70 C the supply-step rows must hold. The points run on the
present surrounding are given in the next table. The pulse is the harder
case at every point.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 23 23

   * - Gate switch (W/L um), follower
     - pd lowest at ss_cold
     - Charge left on pd
     - supply_step at fs_hot_low
     - supply_step at ff_hot_low
   * - 0.84/0.25, body on VSS
     - -0.35 V
     - 1.47%
     - 0.47 mV, other rows as one
     - 0.63 mV, other rows as one
   * - 0.84/0.2, body on VSS
     - -0.17 V
     - 0.16%
     - not run
     - not run
   * - 0.84/0.2, body on its source
     - +0.11 V
     - 0.14%
     - not run
     - 0.89 mV
   * - 1.5/0.2, body on VSS (chosen)
     - +0.19 V
     - 0.22%
     - 0.70 mV
     - 0.90 mV
   * - 2/0.25, body on VSS
     - +0.18 V
     - 0.38%
     - 0.75 mV
     - 1.00 mV, missed

The first row was run before the other 63 rows carried their multiplicity
(failures, section 5), so its supply-step figures saw one other row. The
widest switch misses the supply-step row at ff, 1.71 V, 70 C. Of the points
run, 1.5/0.2 alone passes both ends with the follower's body on VSS. It raises
the held storage node's share of a supply step to 0.79% at tt, which stays
on the pending list against its 0.2% line.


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
     - Term added to the noise estimate.
     - noise (kTC_storage term)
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
     - The PGA layout must run the dark and half-scale gain frames on the
       extracted netlist in both ranges at every corner, gated at 1% less the
       3-sigma mismatch allowance.
     - not built yet: listed in signoff/pending with the PGA layout

Findings C1 and C2 came from a second reading of the plan. C1 held: with the
row driver moved to the raw supply, supply_step gave 5.2 mV at tt, 6.5 mV at
ss_hot and ss_cold against 1 mV (schematic, one run outside CI). With the
filtered row driver the worst is 0.39 mV. C2 cannot be run until the PGA is
drawn.

2. Simulation time
------------------

One frame testbench (three columns over 1 us) takes about 5 s at tt. The
whole ``signoff run signoff/peplix.toml`` runs about 350 one-microsecond
frames over the four corners, the 30 mismatch samples and the planted fault,
in 2.5 to 3.5 minutes on 8 cores (about 13 CPU minutes), against the 30
minute budget of CI.

3. Review runs
--------------

The review runs below were made on the schematic with ``signoff sim`` through
the make targets named. Misses are listed in signoff/pending.

The vpix power-up run (``make review-vpix``, finding R1) starts the whole
column from zero with a 1 us supply ramp and reports when vpix stays within
5 mV of its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - vpix settling (us)
     - vpix final (V)
     - col final (V)
   * - tt
     - 41.4
     - 1.269
     - 0.918
   * - ss_hot
     - 52.6
     - 1.166
     - 0.815
   * - ff_cold
     - 28.5
     - 1.376
     - 1.023
   * - ss_cold
     - 60.2
     - 1.151
     - 0.801

The bias and the PGA come up with the column in every corner (out settles at
vcm). vpix settles later than the 50 us of the plan at ss_hot and ss_cold,
and at ss_cold it sits 90 mV above the 1.06 V that keeps the follower
saturated at the reset level.

The switch run (``make review-ron``, finding R2) sweeps copies of the PGA
switches over the column range at ss_cold. The input transmission gate peaks
at 0.97 kohm at 0.91 V, where its NMOS half is at 9.1 kohm and its PMOS half
at 1.0 kohm. The output transmission gate peaks at 2.05 kohm at 1.0 V and the
reset switch is 566 ohm.

The OTA run (``make review-ota``, findings R3, R4 and R14) holds the OTA in a
DC servo on the real bias cell and reads its open-loop gain at outputs of
0.54, 0.85 and 1.16 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.54 / 0.85 / 1.16 V (dB)
     - Unity-gain frequency (MHz)
     - Supply current (uA)
   * - tt
     - 60.9 / 66.0 / 64.8
     - 73.5
     - 133.8
   * - ss_hot
     - 57.1 / 65.6 / 60.1
     - 70.4
     - 134.4
   * - ss_cold
     - 62.0 / 66.6 / 63.6
     - 79.3
     - 132.8

The input pair keeps the loop alive at ss_cold, so R3 holds fixed. The gain
falls below the 68 dB line of the gain budget at both ends of the swing at
every corner run. The finite-gain error this leaves is inside the measured
gain rows (at most 0.48% at any corner), so the rows are met, and the
shortfall stays listed in signoff/pending.

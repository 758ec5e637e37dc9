.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

PEPLIX design failures
======================

Each entry below is a failure met in simulation while the first transistor
cut of the column was built, with its cause and the fix taken. Figures are
from the schematic.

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
     - The wide, weakly inverted SF put the column at 1.04 V, so the row
       select sat at its threshold at the dark level. Its drop fell from
       43 mV dark to 23 mV lit, and the column gain moved from 0.51 to 0.59
       with the signal.
     - Narrower SF in moderate inversion and a wider row select, so the
       select keeps its overdrive at the reset level.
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
     - Not fixed in this cut. The gain and INL rows are met with it, and the
       shortfall is listed as a review-run result.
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
   * - stability found no unity-gain crossing at ss_cold in the x1, x4 and
       hold configurations
     - The same floating vg, pulled to 0.53 V by switch leakage, put out at
       1.71 V.
     - The same replica bias on shr.

.. ---------------------------------------------------------------------------
.. datasheet.rst  PEPLIX column datasheet
.. ---------------------------------------------------------------------------

PEPLIX time-gated fluorescence-lifetime pixel column
====================================================

1. Description and block diagram
--------------------------------

PEPLIX is one column of a time-gated fluorescence-lifetime imager in SKY130,
made for a point-of-care diagnostic chip. It runs from a single supply of 1.71
to 1.89 V over 0 to 70 C. Each frame integrates the photocharge of a short
exposure gate and delivers it as a correlated double sample at the output,
with a gain of 1 or 4.

The five-transistor pixel holds its photodiode at VDD through a PMOS drain
outside the gate. When the gate opens, the drain turns off and a PMOS gate
switch joins the photodiode to a MIM storage node that was reset to VDD
earlier in the frame, so both discharge together from the first photon. A
source follower drives the column line, fed from the filtered rail vpix
through a PMOS row select on its drain side, and the column load sinks about
40 uA. The switched-capacitor
PGA takes the reset level when shr falls and the signal level when shs falls,
and holds their difference at the output until the next frame.

Three frames give the lifetime by rapid lifetime determination with
background subtraction. N0 is taken without excitation, and N1 and N2 open
their gates dT = 5 ns apart after the excitation pulse. The lifetime follows
as ::

    tau = dT / ln((N1 - N0) / (N2 - N0))

The column and the sources that the testbenches connect to it are shown
below.

::

   bench photodiode      pixel (5T)                     column line                  PGA (drawn)
   40 fF, I(t) --pd--> drain, gate switch,   --col--+-- column_load (40 uA)   col --S_in-- Cin 8u --S_b--+ vg
   (kit diode inside)  storage reset, C_s,          |                                                 |
                       SF, PMOS row select          +-- 63 other rows (m = 63)      Cf 2u, +6u at x1 |
                       from vpix (sel_b)                and wire (0.36 pF, est.)    (parked at x4)   |
                                                                                    fb --- OTA ------+-- out (1 pF)
   vdd --> rail (native cascode follower, gate on a 13 us RC from VDD) --> vpix --> SF drains
   iref (10 uA) --> bias (cascode mirror) --> vbn, vbnc, vbp, vbpc --> column_load, OTA

The blocks are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - pixel
     - Photodiode drain, gate switch, storage reset, storage capacitor C_s
       (about 150 fF), source follower and row select
   * - rail
     - vpix supply of the source followers, a native cascode follower whose
       gate sits on a low-pass from VDD
   * - column_load
     - Current sink of the column line on vbn
   * - pga
     - Correlated double sampling with gains of 1 and 4, eight input units
       (Cin), two feedback units (Cf) and six more feedback units at x1, a
       top-plate sampling switch (XSB) and its own driver chain
   * - ota
     - Single-ended folded cascode with an lvt PMOS input pair
   * - bias
     - Cascode bias lines vbn, vbnc, vbp and vbpc derived from iref. The
       OTA's cascode line vbnc is fed through about 340 kohm, so its kick at
       a PGA reset after an overload stays off iref and the derived lines.

2. Pins
-------

The pins of the column are given in the next table. Clock levels are 0 and
VDD.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - ground
     - 0 V
   * - pd
     - analog
     - Photodiode node of the selected pixel (40 fF junction in the
       testbenches)
   * - gate
     - clock
     - High inside the exposure gate, turns the drain off
   * - gate_b
     - clock
     - Low inside the exposure gate, turns the gate switch on
   * - rst_b
     - clock
     - Low resets the storage node to VDD
   * - sel_b
     - row line
     - Low selects the row. The select is a PMOS between vpix and the
       follower's drain, so the selected row's line sits at VSS.
   * - shr
     - clock
     - High resets the PGA with out tied to vg, the falling edge takes the
       reset sample
   * - shs
     - clock
     - High joins col to Cin, the falling edge takes the signal sample and
       out holds
   * - gain4
     - static
     - High selects x4, low selects x1
   * - vcm
     - analog input
     - Common-mode reference, 0.60 V
   * - iref
     - current input
     - Reference current, 10 uA, counted in the supply current
   * - out
     - analog output
     - vcm + G (V_col at the reset sample - V_col at the signal sample),
       must be loaded by 1 pF

The other 63 rows of the column are one pixel instance of multiplicity 63 in
the top level. Their row lines are the pins rows_gate, rows_gate_b, rows_rst_b
and rows_sel_b, which the testbenches hold at drain on, gate switch off and
not selected, with one storage reset in the first frame so that their
storage nodes sit dark at VDD.

Inside the column the PGA has one more port, fb, which carries the Cf bottom
plates, the reset switch and the x1 output-side switches. The top level joins
it to out, and the stability testbench breaks the loop between the two.

3. Frame timing
---------------

A frame lasts 1 us and repeats. The events of one frame are given in the next
table as the testbenches' pattern generator sets them. Each time is where the
pattern's edge starts, counted from the frame start, and t0 = 310 ns is the
end of the excitation. Each line follows its pattern after the delay and edge
of its driver and line (section 4). The gate opens at t0 + 2.5 ns in N0 and N1
and at t0 + 7.5 ns in N2.

.. list-table::
   :header-rows: 1
   :widths: 62 19 19

   * - Event
     - N0, N1 (ns)
     - N2 (ns)
   * - shr and shs high from the end of the previous frame, PGA in reset,
       Cin tracks col, sel_b low selects the row
     - 0
     - 0
   * - rst_b falls, storage node reset to VDD
     - 20
     - 20
   * - rst_b rises
     - 120
     - 120
   * - shr falls, reset sample
     - 300
     - 300
   * - Excitation ends (t0)
     - 310
     - 310
   * - gate rises, drain off
     - 312.0
     - 317.0
   * - gate_b falls, gate opens
     - 312.5
     - 317.5
   * - gate_b rises, gate closes
     - 327.5
     - 332.5
   * - gate falls, drain on
     - 329.5
     - 334.5
   * - shs falls, signal sample, out holds
     - 750
     - 750
   * - sel_b rises, row released
     - 770
     - 770
   * - Next stage reads out (the testbenches average 880 to 920 ns)
     - 800 to 980
     - 800 to 980
   * - shr and shs rise for the next frame
     - 999
     - 999

At the falling edge of shs the PGA's own driver chain opens XSB
first, at the virtual-ground level, and the input transmission gate 2.0 to
3.8 ns later, so the input gate's channel charge stays off Cf.

4. Integration rules
--------------------

Every figure in this datasheet assumes the surroundings that the testbenches
give the column. They are listed in the next table and are rules for the
array and the chip around it.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Item
     - Rule
   * - Line drivers
     - Every control line is driven from the column's own VDD, so its high
       level and the driver's current follow a supply step together with the
       column. The testbenches drive each line with a kit inverter
       (sky130_fd_sc_hd) through three RC sections holding the line's other
       loads and wire, as listed in the next table. With sel_b low the
       select's gate sits at VSS, so the row driver's supply does not reach
       the output (sel_share_mv of supply_step).
   * - Gate order
     - gate rises 0.5 ns before gate_b falls, and gate_b rises 2 ns before gate
       falls, at the patterns. The drain and the gate switch must never
       conduct together, because the drain would pull the storage node up.
   * - Supply steps
     - A 20 mV VDD step is specified from 50 ns after the reset sample up to
       the signal sample (350 to 750 ns). VDD must stay quiet between the
       storage reset and the gate, because a step there reaches the output
       through charge sharing at the gate (section 8).
   * - Reference current
     - 10 uA from VDD into iref. It sets every bias line and is counted in the
       supply current.
   * - vcm
     - 0.60 V from a low-impedance source (100 ohm in the testbenches). Noise
       on vcm is not in the noise estimate and reaches the output with the
       noise gain C_vg / Cf, which the noise bench read as 5.05 at x4 and tt.
   * - Output load
     - 1 pF and nothing else in the testbenches, read between 800 and 980 ns.
       Settling is specified into that load. A lighter load lowers the phase
       margin of the amplifier loop in hold and can take it below the
       specification's 60 deg, so out must see 1 pF and no less.
   * - Range
     - gain4 is static in every testbench, so a range change is specified only
       before a frame starts.
   * - Column line
     - 63 other rows with dark storage nodes, as transistors, and 1.2 mm of
       metal 1 estimated at 0.36 pF. A longer column changes settling.
   * - Photodiode
     - 40 fF at the 1.8 V reset level, of which about 5 fF is a kit n+/p-well
       junction diode (2.5 x 2.5 um) that clamps pd near -0.8 V at 0.4 mA,
       with 20 pA of background current in every testbench built on the
       column fixture.
   * - Power-up
     - vpix settles in up to 70 us after power-up (section 8), and frames
       before that are not valid.
   * - Drain supply
     - The pixels' drains, storage resets and VDD n-wells sit on the
       column's drain supply, a metal 3 strap of 2 um along the column
       (about 14 ohm to the far end) fed from VDD at the array's edge, with
       one 30 x 30 um MIM unit of decoupling at the column's foot. An
       excitation of ten times full scale on every pixel draws about 18 pC
       through the 64 drains within 1 ns. The chip's supply network must
       bring VDD at each column's feed back within 7 mV 1.5 ns after it,
       because pd starts from the drain supply's level when the drain
       releases it (0.72 V/V at the output). The testbenches feed the strap
       from an ideal VDD.
   * - Excitation
     - Up to ten times full scale on every pixel of the column, ending at
       least 2 ns before the gate opens, leaves at most 1% of full scale
       (row excitation).
   * - Frames after overload
     - A dark frame after a frame ten times past full scale is within 1 mV
       of a dark frame after dark, in both ranges (row overload_recovery).

The line estimates of the testbenches are given in the next table. Each holds
the line's other 63 loads and its wire. Row lines cross 64 pixels at a 15 um
pitch on metal 1, and the PGA lines cross 64 PGAs of 193 um on metal 3.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 42

   * - Line
     - Driver
     - R (ohm)
     - C (pF)
     - Load of one pixel or PGA
   * - gate
     - inv_16
     - 150
     - 0.4
     - drain gate and overlap, 3.5 fF
   * - gate_b
     - inv_16
     - 150
     - 0.35
     - gate switch 1.5/0.2, 3.3 fF
   * - rst_b
     - inv_4
     - 150
     - 0.35
     - storage reset, 2.9 fF
   * - sel_b
     - inv_4
     - 150
     - 1.05
     - row select 8/0.15, 14 fF
   * - shr
     - inv_16
     - 300
     - 2.5
     - PGA reset switch and driver, 10.5 fF
   * - shs
     - inv_16
     - 300
     - 2.2
     - PGA signal driver, 5 fF
   * - gain4
     - inv_1
     - 300
     - 3.7
     - PGA range switches and drivers, 29 fF

At ss, 1.71 V, 70 C an inv_16 line falls in 0.25 ns and rises in 0.53 ns into
0.4 pF, and falls in 1.8 ns and rises in 3.5 ns into the PGA lines.

5. Electrical characteristics
-----------------------------

The next table holds every row of the column's and the PGA's specification
and the project's own rows, with the run that measured it. The typical value
is the one at tt, or for a row under mismatch the mean of its tt samples. The
worst value is the one nearest its limit over every corner and sample of the
run. Stretch rows are printed and gate nothing. In the column's configuration
every testbench simulates the extracted PGA with the other blocks as
schematics, which the table gives as "column schematic, PGA extracted". The
PGA's own rows are measured on the PGA alone, extracted. The table is written
by ``doc/characteristics.py`` from the ``spec/values.csv``, ``spec/table.md``
and ``report.json`` that the sign-off runs leave, and a row without a value is
given as not measured, with its reason.

.. include:: characteristics.rst

6. Typical curves
-----------------

Each curve below is drawn by ``python3 doc/plots.py NAME``, which runs its
testbench through ``signoff sim`` on the column's configuration and names the
bench, the corner and the source in the title. The PGA is extracted and the
other blocks are schematics in every one of them. The lifetime error against
the decay (section 6.5) is drawn from the logs of ``make records``. The
curves and the figures of sections 6.1 to 6.7 were made at commit 98a6260,
before the row select moved to the follower's drain side and the testbenches
gained kit-inverter lines, and were not drawn again on the present design.

6.1 Frames
~~~~~~~~~~

The three x4 frames of the frame bench at tt are shown below. The upper plot
gives the output of N0, N1 and N2, and the lower one the column line of N1 and
N2.

.. figure:: frame_tt.png

   Three x4 frames, frame bench at tt (``python3 doc/plots.py frame``).

6.2 Gain and INL
~~~~~~~~~~~~~~~~

The inl bench drives nine light levels in each range, scaled to a 0.5 V
output swing from dark, and prints the column step between the two samples
and the held output of each. The upper plot gives the output against the
column step with the best-fit slope of each range, and the lower one the
deviation from that line in percent of 0.5 V. In the run below the slopes are
0.9994 at x1 and 3.9929 at x4, and the INL is 0.0058% at x1 and 0.0045% at x4.

.. figure:: inl_tt.png

   Gain and INL in both ranges, inl bench at tt (``python3 doc/plots.py inl``).

6.3 Settling
~~~~~~~~~~~~

The x4 output after a 0.5 V step at ss_hot is shown below against its final
value, with lines at 0.1% of the step.

.. figure:: settling_ss_hot.png

   x4 settling of a 0.5 V step, settling bench at ss_hot
   (``python3 doc/plots.py settling``).

6.4 Noise
~~~~~~~~~

The noise bench estimates the input-referred noise at the column line, x4 and
dark. ngspice devices are silent in a transient, so the ``.noise`` spectrum of
the exposure configuration is weighted by the CDS transfer
4 sin^2(pi f 450 ns), and the kT/C frozen at the photodiode reset, the gate
opening, the storage reset and both samples is added with capacitances
measured in the same run. The ``.noise`` term holds every device except the
pixel switches, whose noise is the frozen kT/C. Each term and their root sum
of squares are shown below. In this run the total is 218.5 uV rms, and the
``.noise`` term, 191.2 uV, is the largest.

.. figure:: noise_tt.png

   Noise terms at x4, dark, noise bench at tt (``python3 doc/plots.py noise``).

6.5 Lifetime error against decay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noiseless lifetime error of the transistors and of the column model is
shown below for decays of 1 to 20 ns, with the gates 5 ns apart and N1 near
half of the x4 full scale. The transistor points come from the
lifetime_decays bench, which keeps the charge of every N1 gate equal to that
of the 4.3 ns decay. The model holds N1 - N0 at exactly 0.25 V. Both read low
because the column's gain grows slightly with the signal, and the model
carries a little under half of that bend (section 6.6).

.. figure:: lifetime_tt.png

   Lifetime error against decay, model and transistors at tt
   (``make records CORNER=tt``, then ``python3 doc/plots.py lifetime``).

6.6 Column model
~~~~~~~~~~~~~~~~

The Python package ``model/`` holds the column's equations. The photocurrent
of the decay over its background is integrated over the gate, whose weight
rises over the 0.3 ns edge of the drain's release and falls over that of the
gate switch. The photodiode and the storage node are both reset to VDD, so
joining them moves nothing, and the collected charge Q drops the joined node
by dV from Q = C_tot dV + c_slope dV^2 / 2. A cubic in the storage level gives
the column, and the PGA adds its gain and offset to the CDS step. The read
noise is the amplifier term with the kT/C frozen at the photodiode reset, the
gate opening, the storage reset (its C_pd / C_tot share left by CDS) and both
samples, and shot noise acts on every frame's electrons. The lifetime follows
from the three frames by rapid lifetime determination.

The model testbench (``benches/model.py``, bench model) fits the model at
every corner of the sign-off from decks of the blocks themselves, and runs
the frame bench's three transistor frames beside it. Its parameters and their
decks are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Parameter
     - Deck
     - tt value (release run)
   * - C_pd
     - pixel, 100 nA ramp on the photodiode alone
     - 41.9 fF
   * - C_tot and c_slope
     - pixel, 400 nA ramp of the joined node from VDD, fitted over 0.05 to
       0.30 V of drop
     - 196.8 fF, -1.0 fF/V
   * - Follower
     - pixel, DC sweep through the closed gate switch, cubic over 0.45 V
     - gain 0.837
   * - PGA gain and offset at x4
     - PGA alone, dark and half-scale frames
     - 3.992, 0.604 V
   * - Amplifier noise, Cin, C_vg
     - noise bench's own deck
     - 191 uV rms at the column

In ``signoff run signoff/peplix.toml --release`` at commit 98a6260 the
model's lifetime for the 4.3 ns decay at tt is 4.280 ns against the
transistors' 4.252 ns, so lifetime_agreement reads 0.67%. At every corner it
lies between 0.47% (ff_cold) and 0.92% (ss_cold). The stretch figure
lifetime_noise is the rms error against 4.3 ns, bias included, of 2000 trials
with seed 1, with N1 - N0 at 0.25 V and the read noise found at that corner.
It lies between 1.39% and 1.52%, and no trial lost its lifetime. On the
present design the agreement reads 0.11% at tt and at ss_cold (``signoff
sim`` of the model bench). The planted fault ties the storage reset to the
column line, so the storage node starts far below the photodiode before the
gate. The model's decks barely move, but the transistors' lifetime falls to
3.839 ns at tt, so the agreement reads 12.0% there and the row fails
(``signoff sim`` of the model bench on a patched copy). The earlier fault,
the storage reset tied to vpix, moved the agreement only to 0.52% at tt,
0.47% at ss_hot and 1.19% at ff_cold once the row select sat on the
follower's drain side.

6.7 Long records
~~~~~~~~~~~~~~~~

``make records CORNER=tt`` runs the model testbench in both ranges, sweeps the
model from its parameters and runs the lifetime_decays bench. Its logs stay
under ``build/records`` and its record, failures too, is kept in
``doc/records/tt.txt``. The results of the run at commit 4c4372c are given in
the next table.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Record (model unless named)
     - Result at tt
   * - Noiseless lifetime error, decays 1 to 20 ns, spacings 2 to 10 ns,
       N1 - N0 0.25 V
     - every point made, worst -0.73% (20 ns decay, 2 ns spacing), -0.48%
       at 4.3 ns and 5 ns
   * - Noiseless lifetime error, transistors, five decays, 5 ns spacing
     - -0.55% (1 ns) to -1.31% (20 ns), -1.11% at 4.3 ns
   * - rms lifetime error with shot and read noise, same grid, 1000 trials
     - 1.43% at 4.3 ns and 5 ns; 8 points lost lifetimes (1 ns decay at 5 to
       10 ns spacing, 2 ns decay at 9 and 10 ns), worst 78% at 1 ns and 10 ns
   * - Transfer from charge to output, x4 and x1, up to 0.5 V
     - 0.5 V at 29.0 fC (x4) and 114.6 fC (x1), deviation from the best-fit
       line 0.24% and 0.26% of 0.5 V
   * - rms lifetime error against N1, 4.3 ns decay, 2000 trials
     - 15.8% at N1 - N0 = 0.02 V, 3.2% at 0.1 V, 1.43% at 0.25 V, 1.11% at
       0.5 V

At a 1 ns decay and a long spacing N2 lies below the read noise, so the lost
trials mark where rapid lifetime determination with these gates stops
working, not a fault of the column.

7. Layout
---------

The PGA is the one drawn block. ``layout/pga.py`` writes it with gdstk,
placing MOS cells made by Magic's own sky130 generators, drawing the MIM
units and every wire, and labelling the ports. The cell measures 193.1 x
129.3 um (24,969 um2). The picture below is drawn from its GDS by
``layout/plot.py``.

.. figure:: pga_layout.png

   PGA layout.

The capacitor array holds 16 units of 14 x 14 um in a common-centroid 4 x 4
arrangement (8 Cin, 2 Cf on a diagonal and 6 x1 units beside Cf) inside a
ring of 20 dummy units on vss. A vcm-tied metal 3 mesh fills every gap around
the Cf bottom plates, and the vg strap runs on metal 5 over a vss strip to the
OTA. The OTA's input pair is one 16-finger device in ABBAABBA order with its
n-well on the tail, and the switches stand in one column beside the array.

The PGA's own sign-off, ``signoff run signoff/pga.toml``, gave zero errors in
KLayout's deck and in Magic's full rules, an LVS match (51 devices, 13 ports,
with the shorted dummies dropped) and a capacitance-only extraction with
1,339 fF of wiring. The extraction leaves 0.30 fF of wiring from vg to the
output beyond the units' own plate capacitance. Magic places the metal 4 to
metal 3 plate capacitance of every MIM unit beside the unit (about 17 fF for
196 um2, 4% of the unit), so every extracted simulation sees units about 4%
larger. This scales Cin and Cf alike and leaves the gain alone.

8. Limitations
--------------

Only the PGA is drawn. The pixel, rail, column load and bias cell are
simulated as schematics with junction areas and estimated wire loads, and the
PGA's extraction holds capacitance and no wire resistance. The other 63 rows
of the column are one pixel instance of multiplicity 63 with dark storage
nodes, so a column whose other rows hold other levels loads the column line
differently. The photodiode is a testbench model (a kit junction diode, a
linear capacitor and current sources). The line drivers are kit inverters on
estimated line loads. The drain supply is fed from an ideal VDD, and the
other rows' drain current under excitation is one source scaled from the
pixel under test's. Mismatch is simulated only in the gain rows (30 samples
at each of the four corners of the specification). Every other row runs at
the corners alone.

The noise figure is an estimate from ``.noise`` and kT/C, not a transient
noise simulation. The extraction carries no device names, so the PGA's
switches stay in the ``.noise`` sum and their noise is counted twice.

The column model is fitted from static decks of the blocks, and its PGA is
linear. It carries a little under half of the transistors' lifetime bend at
tt (section 6.6), and it does not follow a fault that moves either pixel node's
reset level, which is what its planted fault relies on. The model takes the
gate's edges from the pattern generator, not from the lines.

The pending list of the sign-off holds three figures that are not met, with
their attempts (Design failures, sections 4 and 6):

- The stretch row supply_step_pre_gate. A 20 mV VDD step at 200 ns, before
  the gate and outside the specification's window, moves the x4 output by
  15.3 mV at tt against 1 mV, through charge sharing of the photodiode, which
  follows the step, with the held storage node. A larger storage MIM brought
  it to 8.38 mV. A quiet reset level for the drain would remove it but would
  also carry every pixel's excitation current 2 ns before the gate opens, and
  VDD must stay quiet between the storage reset and the gate until then.
- vpix power-up, 67.6 us at ss_cold against about 50 us in the plan. The
  power-up diode trades power-up for leakage after a supply step, and a
  faster power-up needs a power-on reset.
- The held storage node's share of a supply step, 0.79% at tt against the
  0.2% line of the supply-step budget, raised by the gate switch that carries
  x1 full scale. The rows it protects, supply_step_x4 and
  supply_step_crossings, are met.

The list also names the parts not built yet, the drawn pixel and the frame
sequencer. No layout of the other blocks, resistance extraction or transient
noise simulation exists. The vpix power-up is run outside sign-off only.

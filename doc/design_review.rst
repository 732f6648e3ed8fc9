.. ===========================================================================
.. design_review.rst    findings against the plan and their cover
.. ===========================================================================

=============================
spuribias design review table
=============================

1. Findings
===========

The plan was worked through at its worst corners before any circuit was
drawn, by reading it against the specification, the locked rows and the
kit's model cards and computing each case from the model parameters. A
second pass read the plan against the specification again. Each finding
below was fixed in the circuit or the benches. The last column names the
bench and corner in this project that shows the fix, all of them run on the
schematic with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - N1's drain is ``pg`` and follows the supply, while N2's stays fixed.
       DIBL in weak inversion then moves VS, and the current, which goes as
       VS squared, moves 26 to 37 %/V.
     - high
     - NC1/NC2 cascodes gated from the core's own diode ``ncg`` (now
       W = 10, L = 2 um, finding 34), and a second cascode NU1 above NC1
       on ``ncu``. Worst line regulation over the corners is 0.42 %/V on
       the whole extracted IP.
     - ``line`` at every corner, ``powerup`` at 1.98 V
   * - 2
     - Every nfet_01v8 and pfet_01v8 bin ends at L = 20.2 um, so a single
       long N4, N3 or output device has no model.
     - high
     - Series strings of one unit of at most 20 um (N3 eight units, N4 two,
       each W = 1.5, L = 20 um, and output devices two units of L = 20 um).
     - every bench run
   * - 3
     - VS comes out 12 to 20 % above UT ln K1 for most pair geometries, so
       the loop runs high and a law check on VS fails.
     - high
     - N1/N2 use the L = 0.15 um bin, where VS is within 3 % of UT ln K1.
       N4 was sized from the simulated loop current.
     - ``laws`` at tt (weak_pct from VS in the running loop)
   * - 4
     - The NMOS leg that feeds the PMOS reference diode had no cascode, so
       both sources moved 1.7 to 3.9 %/V from that leg alone.
     - high
     - The leg is cascoded on ``nc``. The reference diode is pfet_01v8_lvt.
     - ``line`` on isrc0 and isrc1, ``headroom`` at ss_cold
   * - 5
     - ``pg`` carried N1's drain and 1 pF of PMOS gates, so 14 % of the
       1 MHz ripple reached the output reference leg.
     - medium
     - The N1 cascodes leave only NU1's drain on ``pg``. ``nb``, ``nc``,
       ``pb`` and ``pc`` carry 0.8 pF MIM filters to their reference rails.
     - ``supply_ac`` at every corner
   * - 6
     - At 1.62 V the pin settles microvolts short of 1.62 V behind the 1 ohm
       feed, so a crossing measure on the pin finds nothing.
     - low
     - Settling is timed from the stimulus, 1 uV below 1.62 V. A stuck or
       missing output prints a failing value.
     - ``powerup`` at 1.62 V, ``tests/test_settle.py``, ``tests/test_post.py``
   * - 7
     - The mismatch budget booked P3 at 0.5 %, missed the kit's width factor
       at W = 1 um and gave the sources one mirror stage where they have
       three.
     - low
     - The plan's budget was corrected to 3.7 % for sinks and 4.0 % for
       sources. The L = 0.15 um pair of finding 3 has a larger offset than
       that budget assumed. The budget was recomputed from simulated
       sensitivities and the kit's coefficients, with the kit's geometry
       factor on nfet_01v8, and gives 4.9 % for sinks and 5.0 % for
       sources (datasheet section 5).
     - ``mismatch``, 30 samples at tt, ``make budget``
       (``runs/mismatch_budget.txt``)
   * - 8
     - A weak-inversion figure that fits an exponential to N1 or N2 at the
       same VDS and VSB cancels the body-effect error that raises VS, and
       can pass while the loop misses the law.
     - high
     - ``weak_pct`` is 100 x abs(VS / (UT ln K1) - 1), with VS read in the
       running loop. The N1/N2 geometry was chosen against it before N4
       was sized (finding 3).
     - ``laws`` at tt, ``tests/test_laws.py``
   * - 9
     - The PMOS reference diode on ``pb`` was planned near 0.1 V overdrive,
       which is moderate inversion, while the specification asks for
       strong-inversion output mirrors. No row of the specification checks
       it.
     - medium
     - The reference diode and both sources are pfet_01v8_lvt of one unit
       (two W = 1.5, L = 20 um in series). The drain-end unit keeps at least
       0.2 V of overdrive at every corner. Their cascodes are W = 8 um, which
       leaves 46 mV of margin on the reference at ss_cold and 1.62 V.
     - own row ``pmos_mirror_overdrive`` (``inversion`` at every corner),
       ``headroom`` at ss_cold (``runs/headroom.txt``)

2. Drawing, extraction and the model
====================================

The plan for the drawn blocks, their extraction and the model was read
against the specification, the first-cut netlists and the sign-off tool's
help. Cases 14 and 15 came from simulations of the first cut on the
schematic. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A model of the loop with n squared fitted on N1/N2. The pair's slope
       factor on the L = 0.15 um bin follows the effective length (about
       1.23, 1.34 and 1.09 at tt, ss and ff) while the loop current does
       not, so the model's error would move by a factor of 1.23 to 1.51
       between ss and ff.
     - high
     - The model takes the N3/N4 slope factor and beta4 fitted on the N3
       and N4 strings alone, the slope factor to the first power, and only
       the ratio of VS to UT ln K1 from the pair.
     - ``model`` at every corner and at 0, 27 and 70 C
       (``model_agreement``, worst 3.7 % at ff_hot, 70 C),
       ``tests/test_model.py``
   * - 11
     - ``laws.sp`` instantiated the core's own string subcircuits and
       ``headroom.sp`` probes devices by hierarchical name. Once the core
       is simulated from its extracted layout, which is one flat
       subcircuit, both decks stop.
     - high
     - The law fits use copies of the N3 and N4 strings built from kit
       devices in ``benches/units.spice``. The headroom bench runs on the
       schematic (``make headroom`` passes ``--schematic``), and its record
       says so.
     - ``laws`` at tt on the extracted core, ``make headroom``
   * - 12
     - The start-up fault patched the start-up's schematic only. With the
       start-up drawn, its rows run on the netlist extracted from the
       layout, which the patch does not touch, so the fault escapes.
     - high
     - The patch changes both the schematic and the layout script, and the
       fault rebuilds the layout before the row is run. The fault that must
       move the model (14 N1 units in place of 16) patches both views in
       the same way.
     - the ``[[fault]]`` entries of ``signoff/spuribias.toml``
   * - 13
     - A 4 x 5 array of W = 100 um units with taps only in the outer ring,
       and unfingered W = 40 um cascodes side by side, put their middle
       diffusions 17 to 27 um from a tap, beyond the 15 um of LU.2.
     - medium
     - P-tap strips run between the four rows of the N1/N2 array, which
       keeps both centroids. NC1, NC2 and NU1 are drawn as two 20 um
       fingers a unit, and the schematic takes the same nf and junction
       areas.
     - DRC of ``signoff/spuribias_core.toml``
   * - 14
     - The start-up's pull-up never shut off. Its switch was gated from
       ``n3g``, near 0.87 V while the loop runs, so the starved string kept
       conducting into the shut-off devices, 11.7 nA at tt and 50 nA at
       ff_hot and 1.98 V.
     - medium
     - The start-up is a latch that turns its own pull-up off. Two N3
       units on ``n3g`` release it once N3 carries 25 to 60 nA, and it then
       draws 0.002 to 0.012 nA (design notes 3.3 to 3.5).
     - own row ``startup_idle`` at every corner and both supply ends
   * - 15
     - ``headroom.sp`` took its margins from an operating point with no
       start-up transient beside it, so a zero-current solution would have
       printed the margins of a circuit that is off.
     - low
     - The deck also runs a power-up transient, and its measurement fails
       when the currents of the two differ by more than 2 %.
     - ``make headroom`` at ss_cold, ``tests/test_post.py``

3. The start-up latch
=====================

The start-up latch of design notes 3.3 to 3.5 changes the plan's start-up,
so it was reviewed again against the specification and the plan, by
simulation of the whole circuit on the schematic and the extracted blocks.
These cases held: power-up after ramps of 1 us and 1 ms at every corner and
both supply ends, of 10 ms at every corner at 1.62 V and of 100 ms at tt and
ss_cold, the release threshold (21 to 55 nA of N3 current against a final
90 to 96 nA), the injector current, the idle current, supply steps, and
20 us dips to 0 to 1.0 V. They were run with the first arming capacitor.
After the fix below, the benches of every row and the outage cases of
design note 3.6 were run again, and the other cases were not. The one
finding is given below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At ss_cold, a 2 ms outage to 0 V and a 1 ms ramp back. ``n3g``
       keeps about 0.35 V through the outage, so the N3 copy holds the
       latch released, and the outputs settle 298 us after the supply
       reaches 1.62 V (568 us after a 3 ms outage) against 100 us.
     - high
     - The capacitor that arms the latch node was raised from 4 to
       36 um2 (design notes 3.6).
     - own row ``restart_time`` at every corner and both supply ends

4. Cases found later
====================

The start-up of the plan gated its pull-up from ``ng``. In the first cut the
supply ramp lifted the floating ``ng``, the shut-off clamped the kick node at
0.5 V and ``pc`` stayed at the supply, so the loop never started. The
pull-up was then gated from the N3 diode, whose gate area coupled that node
up during the ramp and delayed the start at ss_cold to 127 us. The start-up
of this cut, a latch released from the N3 diode, is described in
``doc/design_notes.rst`` (notes 3.3 to 3.5). It takes the port ``n3g`` from
the core and no longer uses ``ng``. The ``[[fault]]`` with the injector's
gates tied off, in the schematic and in the layout, shows that the loop does
not start without it.

5. Third round: the trim, its logic and the whole IP drawn
==========================================================

The plan for the 3-bit trim, its logic and the drawing of the whole IP was
reviewed against the specification, the landed netlists and records and
the kit's model cards and Liberty files. One finding was checked by a DC
run of candidate PMOS units against P1. The findings and their cover are
given in the table below. Row 20 is covered by parts still to be built,
which the last column names.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Trim units of one sixteenth of P1's W/L at P1's density are
       narrower than the narrowest pfet_01v8 bin, and every legal narrow
       unit carries two to four times its W/L share at P1's gate voltage,
       with a ratio that moves by a factor of about 2 over 0 to 70 C. The
       reset code would put the outputs near 200 nA.
     - high
     - The planned fix, an always-on device in P1's bin with seven small
       units on ``pg``, slowed the start-up (design notes 9.1). The leg is
       now one device on ``pg`` whose current is split by eighteen equal
       cascode units, seven of them steered, so no unit's strength sets a
       ratio. At the reset code the outputs lie within 0.46 % of P1's
       current at every corner and temperature.
     - own rows ``trim_step``, ``trim_range_code0`` and
       ``trim_range_code7`` at every corner; every locked row at the reset
       code; ``runs/trim_reset_current.txt``; the model's always-on and
       switched strengths fitted apart, ``model_trim_agreement`` at codes 0
       and 7 (worst 4.07 % at ff_hot, 70 C)
   * - 18
     - Half a step of one sixteenth leaves I/32, 4.0 % at 129 nA, not
       3.1 %. At 27 C ss and ff parts span 77 to 121 nA, which sixteenths
       (0.75 to 1.19) cannot reach.
     - high
     - Steps of one fourteenth, (11 + c)/14 from 0.786 to 1.286 with reset
       code 3, leave at most I/28. The trim is judged at 27 C at tt, ss and
       ff with a bound of 4.5 %.
     - own rows ``trimmed_error`` (worst 3.98 % at ss) and
       ``trimmed_output_error`` (worst 7.08 % at tt), 30 samples at 27 C
       at tt, ss and ff; ``make trimmed-drift`` (``runs/trimmed_drift.txt``,
       with its code searched there every sample is within 4.5 % at ff,
       0 C, and at ss, 70 C); the ratios read 0.785 and 1.289
       (``trim``)
   * - 19
     - A 50 MHz free-running clock on the logic's flip-flops draws about
       25 uW, fifteen times the IP's power.
     - medium
     - No free-running clock. The rising edge of ``load`` captures the
       code, so the logic draws leakage and an energy per load.
     - ``trim_logic`` (no change without an edge of ``load``); own row
       ``logic_leakage`` from the stock OpenROAD flow (0.168 nW at tt),
       and 0.66 pJ a load from the same ``report_power``
   * - 20
     - With the top level drawn, its schematic must lose its wire-load
       capacitors, and rows whose decks include the top-level schematic
       would run with no wiring between blocks.
     - medium
     - The sign-off configuration lists ``spuribias`` itself with its
       layout in place of the leaf blocks.
     - every row of ``signoff/spuribias.toml`` on the whole extracted IP,
       which the top level's own configuration ``spuribias_top`` passes
       through DRC, LVS and extraction
   * - 21
     - Outputs that reset one code low pass the step and range rows, and
       the locked rows hold the lines as constants, so the IP would power
       up a step low unseen. Flip-flops without an asynchronous reset
       would show X to the reset test.
     - medium
     - Own row ``trim_reset`` compares ``isnk0`` after a reset through the
       logic with a second instance held at the reset code. Every
       flip-flop resets asynchronously to the code-3 pattern.
     - ``trim_reset`` at every corner; the fault that resets the logic to
       code 4, caught by ``trim_reset`` (7.2 % at tt) and by
       ``trim_logic``; ``trim_logic_reset``

6. The steered trim leg
=======================

The trim leg of design note 9.1 replaces the leg of the plan, so it was
reviewed again by simulation of the whole circuit, on the extracted core,
start-up and cascode with the outputs schematic, at codes 0 to 7 at the
three corners and both supply ends. These cases held: the margins of the
leg's devices at every code, the step accuracy (7.17 to 7.30 % against
7.14 %), the leakage of the off switches (0.76 pA a unit at ff_hot),
the settling after a code change (no overshoot, ``isnk0`` within 1 % in
4.6 us after one line and 9.9 us after a change from code 7 to 0), the
power-up at codes 0, 3 and 7 (58.8 to 71.8 us against 59.7 to 71.3 us
before the trim) and the sink compliance down to 0.3 V. No row fails at
any code that was run. The findings are given below, each accepted with
its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At codes 0 to 2 the 1 MHz sensitivity passes the trim's allowance
       of 10 % over the untrimmed figure: 35.9, 32.9 and 30.4 %/V at
       ff_hot and 1.62 V, against 26.9 %/V before the trim.
     - low
     - None. The ripple current is the same at every code (26.7 nA/V at
       ff_hot and 1.62 V), and the figure rises only because the DC
       current falls. A part trimmed to 100 nA reads about 27 %/V at any
       code. The 40 %/V row still holds at code 0.
     - ``supply_sensitivity`` at the reset code; the trimmed-accuracy
       bench, to be built
   * - 23
     - At code 7 the lvt PMOS reference unit leaves saturation by 5.2 mV
       at ff_hot (2.6 mV left at ss_cold), and the source unit by 0.9 mV.
     - low
     - None. Both sit under equal cascodes and reach the edge together,
       so the source-to-sink ratio moves by less than 0.2 %. The source
       line regulation rises from 0.40 to 0.47 %/V at ss_cold.
     - ``make headroom`` at codes 3 and 7 (``runs/headroom.txt``)
   * - 24
     - XPL carries eighteen fourteenths of P1 at every code and the
       units that are off dump their share to VSS, 29.2 nA at the reset
       code and 51.0 nA at code 0 at tt. Power at tt is 1.656, 1.695 and
       1.748 uW at codes 0, 3 and 7, against 1.644 uW before the trim.
     - low
     - None. A constant current in XPL keeps ``pg`` and ``po`` still
       when the code changes. The 2 uW row holds at code 7.
     - ``power`` at the reset code
   * - 25
     - At ff_hot and code 7 the source compliance edge (1 % loss) is at
       VDD - 0.390 V, 10 mV inside the target of VDD - 0.4 V.
     - low
     - None. The current still holds within 1 % at the target.
     - none in CI; a review run of the output swept at codes 0, 3 and 7

7. The trim as built, the drawing still to come
===============================================

The trim as built, the model with its trim term and the plan for the
drawing of the outputs block and the top level were read against the
specification, the netlists, the Makefile and the recorded runs, and an
.ac sweep of the supply from 10 Hz to 10 MHz was run at the three corners
and both supply ends at the reset code. Findings 27 and 28 are fixed in
the circuit and the benches, and findings 26, 29, 30 and 31 in the
drawing of the outputs block and the top level. They are listed in the
table below. The fix of finding 27 lengthens the settling after a code
change that section 6 gives: ``isnk0`` is now within 1 % 15.9 to 26.3 us
after one line changes and 43.2 to 50.4 us after a change from code 7 to
0 (bench ``trimmed``, first mismatch sample at tt, ss_cold and ff_hot,
whole extracted IP).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The six output nets have no wire budget once drawn. The 1 MHz
       figure falls 6.6 %/V per fF of output capacitance at ff_hot and
       1.62 V, so about 20 um of minimum met1 over the substrate from a
       sink's cascode to the port would fail the binding row.
     - high
     - Each output net, from its cascode's drain to the IP's port, gets
       1.5 fF to the rail that carries the ripple into it (VSS for a
       sink, VDD and the n-well for a source). The output cascodes sit at
       the block's edge beside their ports, a sink wire runs over an
       n-well tied to VDD and a source wire over p-tap.
     - the outputs block's layout script and the top level's; each
       output net's extracted capacitance, at most 0.25 fF to VSS on a
       sink and 0.77 fF to VDD on a source (``make output-capacitance``);
       ``supply_sensitivity`` (31.1 %/V) on the whole extracted IP
   * - 27
     - The supply sensitivity rises through a hump between DC and 1 MHz,
       49.2 %/V on a sink at 40 kHz at ss_cold and 1.62 V, above the
       40 %/V that the specification sets at 1 MHz.
     - high
     - Own row ``supply_peak`` bounds the largest figure of ``isnk0`` and
       ``isrc0`` over 100 Hz to 1 MHz, now by 25 %/V. The hump's cause,
       ``pg``'s capacitance to VSS, was cut from about 230 to 41 fF, and
       the filter on ``nb`` is 3.6 pF (design notes 9.3 and 10.4). The
       hump is at most 21.1 %/V on the whole extracted IP. The largest
       figure in the band is the 1 MHz one, 31.1 %/V, so the 25 %/V
       row stands in ``signoff/pending``.
     - ``supply_peak`` at every corner and both supply ends; ``make
       pg-hump`` (``runs/pg_hump.txt``); the fault that ties the filter's
       top plates to VSS (35.5 %/V at ss_cold, pending with the row);
       datasheet section 7.2
   * - 28
     - Start-up is judged only at the reset code, while a part trimmed to
       code 7 starts 22 % low and one at code 0 27 % high until the chip
       loads its code.
     - high
     - The datasheet gives 40 us after VDD reaches 1.62 V as the latest
       load time. Own row ``startup_trimmed`` powers the circuit up
       through the register (d_cosim) at codes 0 and 7, loaded at that
       time, after both ramps. The worst settling is 67.9 us on the
       whole extracted IP.
     - ``startup_trimmed`` and ``startup_margin_trimmed`` at every
       corner, both supply ends and both ramps; the fault that grows the
       filter on ``nb`` to 9 pF in the schematic and the layout, caught
       by ``startup_margin`` (98.6 us at ss_cold)
   * - 29
     - Once the top level is drawn, a fault in a drawn block rebuilds only
       the patched leaf's GDS, so the faults stop reaching the extracted
       IP.
     - high
     - The top level's GDS depends on the leaf GDS files that its script
       reads, and every fault in a drawn block builds the top level.
     - the Makefile rule of the top level's GDS and ``build = "make
       layout"`` on each ``[[fault]]`` in a drawn block; the four faults
       in drawn blocks of ``signoff/spuribias.toml`` caught on the whole
       extracted IP in CI
   * - 30
     - Once ``spuribias`` is listed with its layout, the model bench's own
       decks would define it twice, since they include the top level's
       schematic after the netlist that signoff supplies.
     - high
     - The model bench takes ``spuribias`` only from the netlist that
       signoff supplies, and its ``cell`` list names ``spuribias``.
     - ``model_agreement`` (3.70 %) and ``model_trim_agreement``
       (4.07 %) on the whole extracted IP, and the N1-count fault caught
       there
   * - 31
     - A steering pair beside each switched unit breaks the splitter's
       n-well in seven places, a well-proximity shift that neither the
       models nor the extraction show.
     - medium
     - The eighteen splitter units and their end dummies sit in one
       unbroken n-well with identical neighbours, the seven steering PMOS
       and seven dump NMOS in rows of their own beside it.
     - ``layout/spuribias_outputs.tcl`` (one well for the unit row, the
       steering and dump rows under it), with DRC and LVS of
       ``signoff/spuribias_outputs.toml``

8. Margin at lower power
========================

The plan for a lower power, a shorter start-up and a lower supply hump
was read against the netlists and the node capacitances of the whole
extracted IP. Findings 32 to 34 are fixed in the circuit, the benches
and the drawing of the core, the cascode bias, the outputs block and the
top level. Two of the items that they ask for are missed and stand in
``signoff/pending``, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The NMOS leg into ``pb`` at a quarter of the loop current would
       leave ``pb``'s 3.4 pF to charge at 25 nA, about 125 us at ss_cold,
       and strings of P1 units for the quarter legs on ``pg`` would add
       about 2.3 pF of gate each.
     - high
     - The leg into ``pb`` and the PMOS reference stay at the loop
       current. P4, P5 and XPB are each two W = 1.25, L = 20 um units in
       series, with half of P1's gate area (design note 10.1). Every node
       that charges at power-up has a budget in the datasheet. ``pb``
       takes 34.2 us against its 25 us, which stands in
       ``signoff/pending`` (design note 10.5).
     - own rows ``startup_margin``, ``startup_margin_restart`` and
       ``startup_margin_trimmed`` (worst 67.9 us) and ``power_target``
       (1.148 uW) on the whole extracted IP; the fault that shorts the
       second unit of P4 and P5 (1.25 uW at tt); ``make node-charge``
       (``runs/node_charge.txt``); datasheet section 2.1
   * - 33
     - A code change settles with the time constant of ``nb``, which the
       9 pF filter brought to about 12 us.
     - high
     - The filter on ``nb`` is 3.6 pF, and own row ``code_settle`` bounds
       the settling of every output to 1 % after a load from code 3 to
       code 0 and to code 7, through the logic, by 30 us.
     - ``code_settle`` at every corner (worst 25.1 us at ff_hot, code 0);
       the fault that grows the filter to 9 pF in the schematic and the
       layout (46.5 us at ss_cold)
   * - 34
     - NC1's lift of N1's drain matches VS only in weak inversion, and a
       drain difference moves the loop through the pair's DIBL, which the
       model does not follow.
     - medium
     - NC1, NC2 and NU1 are W = 10 (NC2 9.4), L = 2 um at the W/L of the
       old units, so NC2 stays near an inversion coefficient of 0.05. Own
       row ``pair_vds_match`` in the core's configuration. Its 2 mV is
       missed (3.20 mV at ff_hot, 70 C) and stands in ``signoff/pending``
       after three recorded attempts (design note 10.3).
     - ``pair_vds_match`` of ``signoff/spuribias_core.toml`` (labels
       ``n1``, ``n2`` and ``vs`` in the drawn core); ``model_agreement``
       (3.70 %)

9. Restart after dips and short outages
=======================================

The start-up latch was found to stay released after a short outage or a
dip of the supply that is followed by a slow ramp back (finding 37). The
start-up was changed for it (design note 3.7), with a new port on ``pc``,
and the change was then read by one reviewer against the specification,
the changed netlist and the bench, and tried by simulation on the
schematic and the whole extracted IP. The reviewer worked on the circuit
of attempt 3 of the note. These cases held there: dips to 0.66 to 0.98 V
for 20 us to 2 ms at every corner and at the crossings, 5 ms dips with a
1 ms ramp back, 20 and 12 mismatch samples of the 2 ms dip at tt and
ss_cold, power-up over 10 and 30 ms ramps, supply steps between 1.62 and
1.98 V with 1 us edges, which did not re-arm the latch, and the start-up's
idle current, 0.21 nA at ff_hot, with the switch about 8.6 sigma of its
threshold mismatch away from 1 nA. Findings 38 to 40 were then checked
on the kept circuit, and the table gives what covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - An outage to 0 V of 10 to 500 us, or a dip to 0.3 to 0.9 V, and a
       ramp back over 1 ms. The latch comes up released while the loop
       sits near zero, and the outputs stay at 0.002 to 0.26 nA at every
       corner.
     - high
     - The first inverter's PMOS pulls w up through a pfet_01v8_hvt hold
       on ``pc``, so the latch stays released only while the cascode
       bias runs. The switch is a pfet_01v8_lvt at the top of the string,
       the w capacitor grew from 4 to 64 um2 and the y capacitor went back
       from 36 to 4 um2.
       The kick follows y through two inverters of its own (design note
       3.7).
     - own rows ``restart_outage``, ``restart_dip``,
       ``restart_dip_shallow`` and ``restart_dip_edge`` (bench
       ``brownout``) at every corner and both supply ends; the fault
       that ties the hold's gate to VSS in the schematic and the layout
   * - 38
     - The ``brownout`` bench decides a race in the latch with its
       0.5 us step on the 10 us ramp back. On attempt 3, dips to 0.95 to
       0.97 V for 2 ms at ss_cold, 1.62 V read 102 to 120 us at that
       step and 56 us at a 0.05 us step.
     - medium
     - The step of the fast run is a parameter of the bench. On the kept
       circuit 2 ms dips to 0.95, 1.0 and 1.05 V at ss_cold and tt, 1.62 V,
       read within 0.1 us (ss_cold) and 0.2 us (tt) of each other with a
       0.5 us and a 0.1 us step.
     - the step check of ``make brownout`` (``runs/brownout.txt``)
   * - 39
     - Through a 2 ms dip to 0.99 to 1.0 V at ss_cold, 1.62 V, the loop
       keeps a few nA, the latch is not re-armed, and the loop recovers
       on its own in 82 to 88 us on attempt 3, inside 100 us but outside
       the 70 us of the start-up margin rows. The dip rows then sampled
       only 0.5 and 0.9 V.
     - low
     - None in the circuit: the loop rides such a dip out. Own row
       ``restart_dip_edge`` holds the 2 ms dip to 1.0 V to 100 us.
     - ``restart_dip_edge`` (59.4 us at tt, 1.62 V); dips to 0.95
       and 1.05 V in ``make brownout`` (``runs/brownout.txt``)
   * - 40
     - The outputs overshoot after a dip by more than after the 2 ms
       outage of ``restart``: 6.97 times their final value at ss_cold,
       1.98 V after a 2 ms dip to 0.96 V on attempt 3, against the
       worst of ``overshoot_restart`` then recorded.
     - low
     - None: the cause is the one of ``overshoot_restart`` (design note
       10.2). The ``brownout`` bench prints the peak, and its worst, 8.24
       at ff_hot, 1.98 V after 20 us at 0.3 V, stands with
       ``overshoot_restart`` in ``signoff/pending``.
     - ``make brownout`` (``runs/brownout.txt``); ``signoff/pending``
   * - 41
     - A 2 ms dip to 0.97 V at ss_cold, 1.62 V left the latch released,
       and the loop recovered alone in 102.7 us.
     - low
     - w held still after the ramp (design note 3.8).
     - ``restart_dip_rearm``; ``make brownout``


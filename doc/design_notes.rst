.. ===========================================================================
.. design_notes.rst    design failures met, with cause and fix
.. ===========================================================================

======================
spuribias design notes
======================

Each failure below was met in simulation with the kit's models, on the
schematic unless the note says otherwise, or while drawing a block. A note
that names a bench was run with ``signoff sim`` at the corner given. A note
that names no bench was a one-off ngspice deck of the same netlists, which is
not kept in the project, at tt, 1.8 V and 27 C unless the note names a
corner.

1. Weak-inversion pair
======================

1.1 VS too far above UT ln K1
-----------------------------

With units of W = 15, L = 1 um, VS came out at 41.1 mV against UT ln 4 =
35.8 mV (1.15), and between 1.11 and 1.27 for every geometry from L = 0.5 to
8 um. The kit's BSIM4 cards have a weak-inversion slope that does not equal
one plus the body-effect slope. Only the L = 0.15 um bin gives 1.03, with
both drains at the same VDS. N1/N2 are therefore units of W = 100 um
(ten fingers), L = 0.15 um. The pair offset is 0.7 mV, and its larger DIBL
is handled by the cascodes (one-off device sweeps at 100 nA).

1.2 Line regulation of 3.7 %/V
------------------------------

With NC1/NC2 of L = 0.5 um, N1's drain still moved 3 mV over 1.62 to
1.98 V, and the short N1 turned that into 0.23 mV of VS. Cascodes of
W = 40, L = 8 um brought the sink output to 1.5 %/V (``line``, tt).
NC1 is three units and NC2 one, so N1's drain sits about VS above N2's.
Note 1.3 adds a second cascode.

1.3 Line regulation at ff and 0 C
---------------------------------

A crossing run outside CI, ``line`` at ff_hot with 0 C, gave 2.38 %/V
against the 2 %/V of the specification. N1's drain still followed ``pg`` by
1.3 mV over 1.62 to 1.98 V, and the L = 0.15 um pair turned that into
0.12 mV of VS. Cascodes of W = 80, L = 16 um changed nothing, because the
DIBL of these bins does not fall with L. A second cascode NU1 on its own
gate ``ncu`` now sits between NC1 and ``pg``. N1's drain moves 0.36 mV, and
the worst line regulation over the corners is 0.31 %/V (``line``, every
corner, and ``runs/crossings.txt``). The extra branch costs 0.16 uW.

2. Loop current
===============

With N3/N4 units of L = 17.5 um the loop ran at 77 nA, because VS sits 3 %
above UT ln K1 and n is not the value of the closed form. The units were cut
to L = 13.5 um, which gives 94.5 nA (``powerup``, tt), and 93.8 nA
once the second N1 cascode of note 1.3 lowered N1's VDS. The units were
widened later at the same W/L for the drift (note 8.1).

3. Start-up
===========

3.1 Kick clamped by a lifted ng
-------------------------------

The first start-up had its pull-up gated from ``ng`` and a four-unit
shut-off. During the ramp ``ng`` floated up to 0.27 V, the shut-off clamped
the kick node at 0.5 V, and the weak injector could not pull ``pg`` low
enough for the uncascoded leg of the cascode bias to pull ``pc`` down. All
PMOS cascodes stayed off and the outputs stayed at 2 pA (one-off deck,
10 us ramp).

3.2 N3 diode coupled up by the pull-up
--------------------------------------

The pull-up was then gated from the N3 diode, which is at VSS while the loop
is off. Its 0.9 pF of gate area, with an inverted channel near the supply,
coupled the N3 diode to 0.6 V during the ramp. That turned the pull-up off
until the diode leaked down, and the outputs settled 127 us after the supply
reached 1.62 V (``powerup``, ss_cold). The pull-up then became a
current-limiting string with its gates on VSS and a small switch gated from
the N3 diode, held down by a shut-off of four N2 units on ``ng``.

3.3 Pull-up that never shut off
-------------------------------

The N3 diode sits near 0.87 V while the loop runs, so the switch of note 3.2
still had 0.9 to 1.1 V of gate drive and the starved string kept conducting
into the shut-off. It drew 11.7 nA at tt and 50 nA at ff_hot and 1.98 V
(one-off deck, current through the switch after power-up). No node of the
running loop is high enough to turn a PMOS off from VDD, so the start-up was
made a latch that removes its own pull-up. While the loop is off, a starved
string holds the latch node ``y`` at VDD, and ``y`` keeps the injector on
through two inverters. Two N3 units on ``n3g`` pull ``y`` low once N3 carries
25 to 60 nA, and the first inverter's output then turns the string's switch
off. The start-up draws 0.002 to 0.012 nA once the loop runs (own row
``startup_idle``, every corner and both supply ends, extracted blocks).

3.4 Latch armed the wrong way
-----------------------------

The first latch held ``y`` low through a weak NMOS and sensed the loop with a
PMOS copy on ``pg``. The 10 us ramp coupled ``y`` to 0.4 to 0.6 V before the
starved pull-up had charged the kick node, so the inverter held the injector
off. The loop did not start within 400 us at tt and ss_cold, and the
half-on inverter drew 74 nA (one-off deck). The latch was turned over, so it
is armed with ``y`` at VDD, where the ramp pushes it, and released by the N3
copy.

3.5 Latch node lagging the supply
---------------------------------

Without gate capacitors on ``y`` (to VDD) and on the first inverter's output
(to VSS), the latch came up half released. The outputs settled 335 us after
1.62 V at ss_cold on the 10 us ramp and 156 us at ff_hot on the 1 ms ramp,
with up to 2.5 uA through the inverters (one-off decks). MOS capacitors of
W = 2, L = 2 um armed the latch at every corner from a discharged circuit,
and half their size still did. One-off decks also started the loop after
10 ms ramps and after 1 ms dips to 0 to 1.2 V at every corner. The y
capacitor was later raised for the restart of note 3.6.

3.6 No restart after a short outage
-----------------------------------

With the supply dropped from 1.62 V to 0 V for 2 ms and brought back over
1 ms at ss_cold, the outputs settled 298 us after the supply reached 1.62 V
on the extracted blocks, and 568 us after a 3 ms outage. Only the
subthreshold N3 string discharges the N3 diode, so ``n3g`` kept about
0.35 V through the outage, and the N3 copy leaked more than the y capacitor
of W = 2, L = 2 um could couple in on the 1 ms ramp back. The latch stayed
released and the loop restarted on its own 400 to 600 us later (one-off
decks). The y capacitor was raised to W = 2, L = 18 um. Capacitors of 7 to
9 um2 just arm the latch in that case, and the 36 um2 one also re-arms it
with a 10 ms ramp back (one-off decks at ss_cold). The own row
``restart_time`` (then bench ``restart``, every corner and both supply
ends) holds the 2 ms outage with a 1 ms and a 10 us ramp back to 100 us.

3.7 No restart after a dip or a short outage
--------------------------------------------

The latch of note 3.6 was armed only by its gate capacitors while the
supply ramps from 0 V. After an outage shorter than about 0.5 ms, or a dip
of the supply to 0.3 to 0.9 V, followed by a ramp back over 1 ms, the latch
came up released while the loop sat near zero, and the outputs stayed at
0.002 to 0.26 nA at every corner (one-off decks, whole extracted IP). A dip
keeps the latch powered and released, and after a short outage ``n3g``
still holds charge, so the N3 copy outleaks the y capacitor on a slow ramp.
The start-up now has its own port on ``pc``. The first inverter's PMOS
pulls w up through a hold on ``pc``, a pfet_01v8_hvt copy of the cascode
bias, so the latch stays released only while the loop runs. Five changes
were tried with bench ``brownout`` (outages at 0 V and dips to 0.3, 0.5,
0.7, 0.9 and 1.0 V for 20 us, 200 us and 2 ms, each with a 1 ms and a
10 us ramp back, at tt, ss_cold and ff_hot and both supply ends, 108 runs
a change, schematic unless the item says otherwise).

1. A re-arm from ``pc`` against ``n3g``: an NMOS with its gate on ``pc`` and
   its source on ``n3g`` pulled y up through a PMOS mirror. Every outage
   restarted, but 13 of 72 dip cases took more than 100 us and three never
   settled. ``pc`` is pulled to VSS during a dip and comes back 0.7 to
   0.8 V under the supply, only 0.31 V above ``n3g`` at ss_cold, against
   the NMOS's threshold of 0.6 to 0.75 V with its body effect.
2. The hold as a pfet_01v8 of W = 0.5, L = 20 um. 15 of 108 cases took
   more than 100 us and four never settled: at ``pc``'s 0.76 to 0.88 V
   under the supply after a dip the hold let w follow a 1 ms ramp, and the
   switch then needed 0.9 V of gate drive at ss_cold.
3. The switch as a pfet_01v8_lvt of L = 4 um, the w capacitor of
   W = 2, L = 8 um, and the hold as a pfet_01v8_hvt. Every case settled
   within 82 us, but the kick followed w, which the hold lets rise only
   once ``pc`` has come down, and the power-up peak rose from 4.45 to 7.2
   times the final value (``powerup``, ff_hot, 1.98 V, whole extracted IP).
4. The kick from y through two inverters of its own. The peak came back
   to 4.49 (schematic), but on the whole extracted IP the loop rode out
   dips to 0.9 to 0.98 V at ss_cold and 1.62 V on its own, in up to
   101 us. There the loop keeps a few percent of its current, w comes back
   only about 0.6 V under the supply, the N3 copy sinks some 30 nA from y,
   and the switch passed less, first under the string and then, at
   W = 1 um, at its top. A switch of L = 2 um passed more but leaked
   0.51 nA at ff_hot and 1.98 V.
5. The switch at the top of the string with W = 2, L = 4 um, two w
   capacitors of W = 2, L = 16 um, which keep w's rise through the
   switch's gate small, and the y capacitor back to W = 2, L = 2 um, so
   that the string lifts y within a few microseconds of the ramp, before
   the loop's own recovery raises the N3 copy. Kept.

With the kept circuit every case of the first set settles within 82.2 us
of the supply reaching 1.62 V, at ss_cold and 1.62 V after a 2 ms dip to
1.0 V with the 10 us ramp, and after every 1 ms ramp the outputs have
settled before the supply reaches 1.62 V. Dips to 0.8, 0.9, 0.95, 1.0,
1.05 and 1.1 V for 50 us, 200 us and 2 ms settle within 82.5 us, at
ss_cold and 1.62 V after 50 us at 0.95 V, and within 13.2 us of 1.62 V
after the 1 ms ramp. Around 0.95 to 1.0 V at ss_cold
the loop keeps a few nA through the dip, the latch is not re-armed, and the
loop comes back on its own. The 2 ms dips to 0.9, 0.95 and 1.0 V read
within 0.1 us (ss_cold) and 0.7 us (tt) of each other with the 10 us
ramp's step at 0.5 and at 0.1 us (``make brownout``, whole extracted IP,
``runs/brownout.txt``).

The hold and its track also load ``pc``. With the hold of L = 20 um at the
far end of the block and a 190 um ``pc`` track past y, w and su0, the
1 MHz figure rose from 30.1 to 31.9 %/V at ss_cold and 1.62 V, because the
w capacitors hold the hold's drain still while ``pc`` follows the supply.
With the hold moved beside the ``pc`` pin it was 31.3 %/V, and with
L = 4 um it is 30.3 %/V (``supply_ac``, whole extracted IP). The start-up
draws 0.28 nA at ff_hot and 1.98 V once the loop runs, against 0.011 nA
before, nearly all of it the switch's leakage. A dip now kicks the loop
as a restart does, and its peak reaches 8.24 times the final value after
20 us at 0.3 V at ff_hot and 1.98 V, which stands with
``overshoot_restart`` in ``signoff/pending``. The power-up, the 2 ms
restart, the trimmed power-up and the supply step settle within 64.6,
63.7, 67.9 and 19.0 us at their worst corners, as before (``signoff run
signoff/spuribias.toml``).

Bench ``restart``, which ran only the 2 ms outage at 0 V, was then folded
into ``brownout``: the rows ``restart_time``, ``startup_margin_restart`` and
``overshoot_restart`` now run ``brownout`` at 0 V for 2 ms. The outage
begins at 300 us and falls over 10 us, where ``restart`` began it at
150 us and fell over 1 us, and the worst figures read the same, 63.7 us
and 5.44 (``make brownout``, ``runs/brownout.txt``). Notes that name
``restart`` name the bench of their revision.

3.8 Slow recovery just above the re-arm level
---------------------------------------------

Through a 2 ms dip to 0.97 V at ss_cold and 1.62 V the loop kept about
1.8 nA, 2 % of its current, and ``pc`` stayed about 0.95 V under the
supply, so the hold kept w up and the latch stayed released. w follows the
supply down into a dip, so after the 10 us ramp back the switch's gate
drive was only the dip's depth under 1.62 V, about 0.6 V, and the coupling
of the switch's gate and then the hold lifted w by 0.07 V through the ramp
and by 5 mV/us after it. The switch passed 40 nA at the end of the ramp
and 25 nA 5 us later, against the N3 copy's 24 nA on the loop's
recovering ``n3g``. y peaked at 0.2 to 0.4 V, the kick did not fire, and
the loop came back on its own from about 3 nA in 102.7 us (bench
``brownout``, whole extracted IP; at 0.968 V the kick fired and the
outputs settled in 60.8 us). ``make brownout`` stepped the dips by 50 mV
and fell on no case over 100 us.

The bench now also writes ``pg``, and its post step prints ``kick_v``, how
far the core's PMOS gate drive rose above its final value after the dip.
``make brownout`` finds with it, to 1 mV, the highest dip level that still
fires the kick for 200 us and 2 ms dips at every corner and supply end
(``python3 -m measure.edge``), and records the settling there and 1 mV
above. Own row ``restart_dip_rearm`` holds the 2 ms dip to 0.97 V. Each
change below was judged by that level and the settling 1 mV above it at
ss_cold, 1.62 V, 2 ms (schematic, one-off searches; 0.978 V and 96.2 us
before the change).

1. The switch as one pfet_01v8_lvt of W = 8, L = 1 um: 1.015 V and
   72.6 us, and at most 73.6 us at every corner and supply end, but the
   start-up drew 3.4 nA at ff_hot and 1.98 V once the loop ran, against the
   1 nA of ``startup_idle``. An lvt PMOS passes only about 50 times more at
   0.55 V of gate drive at ss_cold than at none at ff_hot.
2. The N3 copy at twice and at once the N3 current, with strings of eight
   and sixteen units to keep the release point: 0.978 V and 100.7 us, and
   0.971 V and 115.6 us. The longer strings pass less at the ramp's end.
3. Lower thresholds where y acts: the first inverter's NMOS as an
   nfet_01v8_lvt (no change), the kick's first inverter with a wide NMOS
   and a long PMOS (0.977 V, 96.9 us), the y capacitor halved (0.978 V,
   96.2 us). Near the level y's peak falls by about 0.1 V a millivolt of
   dip, so a lower threshold moves the level by a millivolt or two.
4. w held still on its own: the hold at L = 16 um (0.993 V, 85.4 us), four
   such in series (0.996 V, 83.4 us), four times the w capacitance
   (0.999 V, 81.6 us); the switch twice as wide alone (0.981 V, 93.9 us),
   whose larger gate couples w up with the ramp.
5. Kept: the hold at L = 16 um, seven w capacitors of W = 2, L = 16 um
   (1.9 pF), and two switch units of W = 2, L = 4 um: 1.017 V and
   71.6 us. w now rises about 20 mV through the ramp and stays there for
   10 us, while the switches pass 33 to 42 nA.

On the whole extracted IP the kick now fires after every dip below 0.895
to 1.069 V, by corner and supply, and 1 mV above that level the outputs
settle within 76.3 us, at ss_cold and 1.62 V after 200 us at 1.008 V.
The outages and dips of the first set settle within 71.3 us, after every
1 ms ramp before the supply reaches 1.62 V, and the 2 ms dip to 0.97 V in
54.1 us (``make brownout``, ``runs/brownout.txt``). The start-up draws
0.53 nA at ff_hot and 1.98 V once the loop runs, against 0.28 nA, from
the second switch unit. The longer hold's gate couples ``pc`` to w, which
the larger capacitance holds still, and the 1 MHz figure rose from 30.3
to 31.1 %/V at ss_cold and 1.62 V; the power-up and restart peaks read
4.25 and 5.46, against 4.22 and 5.44 (``signoff run
signoff/spuribias.toml``, whole extracted IP), and the dips' peak is
still 8.24 (same record). All four stand in ``signoff/pending``. The start-up block
grew from 2 708 to 3 932 um2 with the five added w capacitors at the end
of its NMOS row, inside the top level's outline.

4. Output mirrors
=================

4.1 PMOS overdrive short of 0.2 V at ss_cold
--------------------------------------------

With units of W = 2, L = 20 um the drain-end unit of the PMOS reference
string ran at 0.193 V of overdrive at ss_cold (``inversion``). The units
were narrowed to W = 1.5 um, which gives 0.227 V there. That cut the
reference's headroom margin at ss_cold and 1.62 V to 32 mV, so the PMOS
cascodes of the reference and the sources were widened from W = 4 to 8 um,
which restores 52 mV (``headroom``, ss_cold). The margin is 46 mV since the
loop current rose to 101 nA with the units of note 8.1.

5. Kit and simulator
====================

5.1 Negative pclm at ss
-----------------------

pfet_01v8 of W = 0.42, L = 20 um stops ngspice at the ss corner with a
negative pclm in BSIM4's parameter check (one-off deck at ss, 0 C). The
start-up strings use W = 0.5 um.

5.2 Trapezoidal ringing on the load currents
--------------------------------------------

With the default trapezoidal method the output currents alternated between
58 and 96 nA from one time point to the next, long after settling. The
configuration sets ``method=gear`` for every run.

5.3 DC value of a PWL supply
----------------------------

A PWL source has its value at t = 0 in a DC analysis, so the first ``dc temp``
sweep ran with no supply and read 1e-32 A. Every supply source now carries
``dc {vdd}``. Each deck that starts from a DC operating point also runs a
start-up transient, and its measurement fails when the two currents differ
by more than 2 %.

6. Drawn blocks
===============

6.1 Gate contacts of the start-up's short devices
-------------------------------------------------

The switch and the inverters of the start-up were first drawn with
L = 0.5 um. A via1 on the gate contact of so short a device could not keep
its spacing to the source and drain metal beside it, so the five devices
were lengthened to L = 1 um. The start-up was then simulated again at every
corner (``powerup``, ``startup_idle`` and ``step``).

6.2 Outputs block wiring on the bias nets
-----------------------------------------

The first drawing of the outputs block ran both rows of ``nb`` inside the
splitter's n-well, which gave ``nb`` 15.5 fF to VDD, and ran ``pb`` over
the substrate, which gave it 7.8 fF to VSS (``signoff extract`` of the
block). Either couples the supply into a mirror gate, as ``po`` to VSS does
(note 9.2). The well now stops 0.18 um past the units' diffusion, an n-tap
strip runs between ``po`` and the steering PMOS, the ``nb`` rows run over
the substrate beside the rail, and ``pb`` rises on metal3 over an n-well
neck that joins the sink-output well to the PMOS well. Then ``nb`` has
6.3 fF to VDD and ``pb`` has 4.6 fF to VSS, of which 2.1 fF is the MIM
cell's own top plate to the substrate.

6.3 Spacing of the MIM filters
------------------------------

DRC of the first filter rows failed on two rules. A unit's metal4 strip
must keep 0.4 um from the next unit's wide top plate (met4.5b), and any
other metal3 must keep 1.34 um from a capacitor (capm.11). The units now
stand at a 31.85 um pitch, the bottom plates are joined by full-width metal3 bridges
on VSS, and the top-plate vias of the 20 um units sit in a channel above
them.

6.4 Budget of ``po``
--------------------

``po`` was given 5 fF of wiring to VSS in the schematic (note 9.2). Drawn
as one metal1 row under the units, it extracts at 12.3 fF in all (``make
output-capacitance``, whole extracted IP), of which about 6.8 fF lies inside
the kit's device cells: each unit's source strip to its well and gate, and
XPL's drain strip. Only 0.25 fF goes to VSS, and the rest to VDD, ``pc``
and ``pg``, which follow the supply as ``po`` does. ``supply_ac`` on the
whole extracted IP is the measure of it (datasheet section 7).

6.5 Top level joined only in part
---------------------------------

The first top level passed the kit's DRC but failed LVS in three ways. The
risers on the left edge reached every pin of the start-up and the cascode
bias but had no via down to the channel tracks, so ``pg``, ``pc``, ``nc``
and ``n3g`` of those blocks stood apart. The VDD and VSS port labels were
placed on a box with no paint, and the VSS label fell off the strap, which
left the IP's VSS unnamed and the substrate apart from it. Once the leaf
GDS files were read, Magic also placed the blocks at twice the offsets
given as bare numbers. Every coordinate now carries its unit, each port is
painted before it is labelled, and each riser has its via at its track.
signoff extracts a flattened copy with the leaf labels removed, so only
drawn connections count there, while a hierarchical extraction in Magic had
joined the nets by their labels.

6.6 Start-up current inside the whole IP
----------------------------------------

``startup_idle`` read the start-up's supply and ``pg`` currents through
0 V sources in its pins, with the four blocks wired in the deck. With the
whole IP extracted as one netlist the start-up shares VDD and ``pg`` with
the loop, and the leaf blocks came from their schematics, so the row ran on
the schematic. The bench now runs the whole extracted IP and reads the
currents of a second, drawn start-up that sees the IP's own supply,
``n3g`` and ``pg`` (bench ``startup_idle``, 0.0105 nA at ff_hot and
1.98 V). ``inversion`` read device parameters by name, which the
extraction renumbers, so it now reads a copy of the PMOS reference string
that carries ``isrc1`` with its cascode gate on the IP's ``pc``. The copy
gives the drain-end unit's overdrive within 0.1 mV of the schematic's own
device at tt and ss_cold.

6.7 Filter fault on the drawn IP
--------------------------------

The planted fault that cut ``nb``'s filter back to one 0.8 pF unit could
not be drawn without breaking the VSS chain of the bottom plates, which
also carries ``nc``'s filter. One 30 um unit (1.8 pF) left ``supply_peak``
at 32.8 %/V on the schematic at ss_cold and 1.62 V, which passes. The fault
now ties the top plates of all five units to VSS in the schematic and the
layout, which leaves ``nb`` without a filter: 59.2 %/V on the whole
extracted IP at ss_cold and 1.62 V (``supply_ac``).

7. Model
========

7.1 Separate fits of N3 and N4
------------------------------

The first fit of the model took beta4 from the slope of the N4 string
against its gate voltage and the ratio beta4 / a from the slope of the
square root of the N3 current, each string with its own threshold. The model
then gave 101.9 nA at tt and 27 C against 93.8 nA from the circuit (+8.6 %),
because the closed form assumes one threshold for N3 and N4 and the two
slopes met at different ones (one-off fit of device sweeps, schematic
units). The strings are now fitted together, with one threshold, one slope
factor and one beta4, over the N3 gate voltage of the model's own operating
point plus or minus 0.1 V and N4 drain voltages within 5 mV of its VS. The
model then agrees with the circuit within 0.7 % at tt (``model``, tt, 0, 27
and 70 C, extracted blocks).

7.2 Fit error at the edge of the window
---------------------------------------

At ff_hot and 0 C the joint fit missed one point at the edge of its window
by 5.2 %, and the bench first stopped there, as a fit worse than 5 % at any
point was taken as no fit. The square law bends away near threshold at ff,
while the fitted values changed by less than 0.4 % between windows of
0.05, 0.075 and 0.1 V (one-off refits of the ``model`` run's sweeps). The
bench now rejects a fit whose RMS miss over the window passes 2 %. The
largest RMS miss is 1.2 % (ff_hot, 0 C).

8. Drift stretch row
====================

The current rose by 10.6 % from 0 to 70 C against the 10 % of the stretch
row (``drift``, tt, 1.62 V, extracted blocks). It rises because the closed
form goes as beta times UT squared, so as T^(2 - m), and the kit's mobility
exponent m stays near 1.5. Three changes were tried, each on the N3/N4
units, and each was run with the bench of every transistor row at that
row's corners on the schematic (``signoff sim --schematic``). The table
below gives the rows that moved, with the worst value over the corners.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 12 12 14

   * - Units (N3 + N4)
     - drift %
     - iout_typical nA
     - startup_time us
     - restart_time us
     - supply_sensitivity %/V
     - power uW
     - Outcome
   * - 8 + 2 of W = 1, L = 13.5 um, before
     - 10.58
     - 93.8
     - 65.7
     - 65.8
     - 29.4
     - 1.52
     -
   * - 8.1: 8 + 2 of W = 1.5, L = 20 um
     - 8.42
     - 101.3
     - 69.2
     - 70.1
     - 27.7
     - 1.64
     - kept
   * - 8.2: 16 + 4 of W = 3, L = 20 um
     - 6.56
     - 108.8
     - 99.4
     - no restart
     - 26.4
     - 1.76
     - reverted
   * - 8.3: 12 + 3 of W = 2, L = 20 um
     - 7.67
     - 93.2
     - 87.6
     - 89.0
     - 30.8
     - 1.51
     - reverted

8.1 Wider N3/N4 units
---------------------

In the kit's model for L = 8 to 20 um and W = 1 to 3 um the mobility
temperature exponent is ute + wute / W, about -1.32 at W = 1 um and
-1.56 at W = 1.5 um. A sweep of the unit width at W/L = 1/13.5 (``drift``,
tt, 1.62 V, schematic) gave 13.8 % at W = 0.42 um, 10.6 % at 1 um, 9.5 % at
1.2 um and 8.4 % at 1.5 um, falling smoothly with no step at a bin edge.
L = 20 um is the longest unit the kit models, so W = 1.5 um is the widest
unit that keeps the string counts and the W/L. The unit area went from 13.5
to 30 um2 and the loop from 93.8 to 101.3 nA. The N3/N4 row of the core
layout was redrawn in the same place and the core's area did not change.
Every row is met on the extracted blocks, with a drift of 8.42 % (``drift``,
tt, 1.62 V) and start-up within 71.3 us (``powerup``, ff_hot, 1.62 V). The
change was kept.

8.2 Units of W = 3 um
---------------------

At W = 3 um the exponent reaches -1.79 and the drift 6.56 %. The unit's W/L
of 0.15 needs 16 + 4 units to keep beta, which puts four times the gate area
of the kept string on ``n3g``. The start-up then took 99.4 us at ff_hot and
1.98 V, and at ss_cold and 1.62 V the loop did not restart after the short
outage of ``restart``. The change was reverted.

8.3 Units of W = 2 um
---------------------

At W = 2 um, with 12 + 3 units (W/L of 1/30 for N4), the drift was 7.67 %
and every row was met. The start-up took 87.6 us and the restart 89.0 us,
against 69.2 and 70.1 us for the units of note 8.1, and the supply
sensitivity rose to 30.8 %/V. It gives 0.75 % of drift for 18 us of
start-up margin and twice the string area, so it was reverted.

9. Trim leg
===========

9.1 Switched units on pg slowed the start-up
--------------------------------------------

The first trim leg kept one always-on device of eleven fourteenths of P1's
W/L (W = 5, L = 2 x 12.73 um) on ``pg`` and added seven switched PMOS
units, each with its own gate on ``pg`` and a switch in its drain. A narrow
unit in this kit carries far more than its W/L share, so a unit that
carries a fourteenth of P1 at 27 C at tt needed nine W = 2, L = 19 um
devices in series (0.996 of its share, 0.965 to 1.031 over the corners and
0 to 70 C). The seven units put that much more gate area on ``pg``, and the
outputs settled 178 us after the 10 us ramp against 64.0 us without the
trim (``powerup``, tt, 1.8 V, extracted core, start-up and cascode, outputs
schematic). Smaller units helped little: seven W = 1, L = 19 um devices
gave 112 us and five W = 0.5, L = 20 um devices 81.4 us, while the same
units with their gates moved off ``pg`` gave 64.9 us. The gate area on
``pg`` was the cause.

The leg is now one device XPL on ``pg`` of eighteen fourteenths of P1's
W/L (W = 5, L = 15.56 um), whose drain current is split by eighteen equal
cascode units on ``pc``. Eleven always feed ``nb`` and seven are steered
into ``nb`` or dumped to VSS by a PMOS and NMOS pair on their line. The
split sets the ratio, so every unit carries the same share of XPL
whatever the kit does with its width, and ``pg`` sees one device. The outputs settle in
63.7 us (same run), and every step is 7.17 to 7.29 % of the reset-code
current at the three corners (``trim``, extracted core, start-up and
cascode, outputs schematic). At the reset code the outputs lie within
0.46 % of P1's own current at 0, 27 and 70 C at every corner
(``make trim-reset-current``, schematic, ``runs/trim_reset_current.txt``). The line
regulation rose from 0.32 to 0.40 %/V at ss_cold (``line``, same
netlists), still far inside its limit.

9.2 Wire load on po and the 1 MHz sensitivity
---------------------------------------------

With an estimated 10 fF from ``po`` to VSS, the sink's sensitivity at
1 MHz rose from 25.76 %/V without the trim to 28.91 %/V (``supply_ac``,
tt, 1.62 V, extracted core, start-up and cascode, outputs schematic),
12 % more against the 10 % allowed for the trim. Without the load it was
25.88 %/V. ``po`` follows the supply ripple through XPL, so any
capacitance from it to VSS draws a ripple current that the units pass on
to ``nb``. Halving the junctions on the ``nb`` side (30.05 %/V) or a
minimum-size PMOS switch (29.17 %/V) did not help. The estimate was
brought to 5 fF, for one met1 row of about 90 um under the eighteen units,
which the layout must hold. The sink then reads 27.39 %/V at tt and
28.18 %/V at ff_hot, 1.62 V, against 26.9 %/V without the trim (same
bench, every corner).

9.3 Supply hump between 1 kHz and 300 kHz
-----------------------------------------

An .ac sweep of the supply from 10 Hz to 10 MHz at the reset code showed
a hump well above the 1 MHz figure. At ss_cold and 1.62 V ``isnk0`` read
49.2 %/V at 40 kHz and ``isrc0`` 44.3 %/V at 25 kHz, against 0.6 %/V at
100 Hz and 27.1 %/V at 1 MHz. The ripple of each bias net against its
rail, at 40 kHz on the same run, is given in the next table (one-off
copy of the ``supply_ac`` deck, extracted core, start-up and cascode,
outputs schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - ``pg`` to VDD
     - ``pc`` to VDD
     - ``nc`` to VSS
     - ``nb`` to VSS
     - ``pb`` to VDD
   * - 3.72 %
     - 6.06 %
     - 7.97 %
     - 5.04 %
     - 6.63 %

The ripple enters at ``pg``. Its capacitance to VSS (NU1's drain, the
wires and the estimated 15 fF between blocks) draws a current of about
230 fF times the supply's slope, and the loop's own positive feedback
leaves ``pg`` an impedance of 2.5 MOhm up to a few kilohertz. XPL turns
the 3.7 % on ``pg`` into the whole current ripple of the trim leg, and
``nb``'s diode (about 1 uS) with 0.8 pF and the mirror gates cut it only
above about 80 kHz. The cascode nets do not matter: holding ``pc`` and
``nc`` with 100 pF each moved the sink by 0.8 %/V, while 20 fF more from
``pg`` to VSS added 3.8 %/V. At 1.98 V the hump is a third lower, because
NU1 then keeps 0.53 V across it against 0.17 V at 1.62 V, where its
drain capacitance is larger.

Three changes were tried on one-off copies of the ``supply_ac`` and
``powerup`` decks (same netlists), at the corners given with each figure.
A figure given as a worst value covers every corner and both supply ends.

1. Capacitance from ``pg`` to VDD. 1.8 pF brought the peak at ss_cold and
   1.62 V to 39.3 %/V, but the start-up at ff_hot and 1.62 V rose from
   71.0 to 87.8 us, and 3.6 pF took it to 104.3 us. ``pg`` sets the loop's
   slow pole, which also sets the start-up tail. With 1 pF on ``pg`` and
   3.2 pF on each of ``nb`` and ``pb`` the peak was 36.9 %/V and the
   start-up 89.3 us, too close to both limits.
2. A filter between ``nb`` and the mirror gates, with a MOS string as its
   resistor. An nfet_01v8 string gated by VDD coupled the supply into its
   channel and gave 195 %/V at ss_cold and 1.62 V. Five pfet_01v8_lvt units
   (W = 1, L = 20 um), gated by VSS in an n-well on ``nb``, removed the
   hump (worst 29.4 %/V, the 1 MHz figure at ff_hot and 1.62 V), but the
   string charges the filter from 0 V with a saturation current of about
   20 nA, and the outputs took 172 us to settle at ss_cold and 1.62 V. A
   PMOS diode across the string brought that to 93.6 us but let the
   start-up overshoot through at ff_hot and 1.62 V (87.7 us).
3. A larger filter on ``nb`` alone. Five cap_mim_m3_1 units of 30 by
   30 um, 9 pF, put the pole near 15 kHz. With 7.2 pF also on ``pb`` the
   sources took 140 us to settle at ss_cold, because the NMOS leg charges
   ``pb`` slowly, so ``pb`` keeps 0.8 pF and the sources are filtered
   through the leg's gate on ``nb``.

The third change is the fix. The largest sensitivity over 100 Hz to
1 MHz is now 31.4 %/V at ss_cold and 1.62 V (12.6 kHz), and at the other
corners the 1 MHz figure is the largest (``supply_ac``, every corner and
both supply ends). The larger filter also rounds the start-up overshoot,
from 1.02 uA to 141 nA at ff_hot and 1.98 V. It costs settling time: the
start-up now takes at most 81.0 us (71.0 us before), the restart 83.6 us
(72.3 us) and the step 39.0 us (29.9 us), each at its worst corner
(``powerup``, ``restart``, ``step``), and 30 mismatch samples at ff_hot
settle within 88.0 us (76.0 us before, ``make mismatch-corners``,
``runs/mismatch_corners.txt``). A code change now settles with a
time constant of about 12 us (3.5 us before), so the trimmed-accuracy
bench holds each code for 160 us in place of 60 us. A filter of 10.8 pF
brought the peak to 29.2 %/V but the start-up to 95.3 us at ss_cold. The
five units take 4500 um2 of MIM, which the outputs block can stack over
its own devices, since the capacitor lies between met3 and met4.
Note 10.4 later removed the cause at ``pg``, and the filter went back
down to 3.6 pF.

9.4 Latest load time of the trim code
-------------------------------------

A part powers up at the reset code and reaches its own code only when
the chip loads it. With the code loaded 20, 40 and 60 us after VDD
reaches 1.62 V, every output of a part at code 0 or 7 settled within 5 %
at most 86.3, 86.8 and 94.4 us after 1.62 V (``startup_trimmed``, every
corner, both supply ends, 10 us and 1 ms ramps). After a 10 us ramp the
loop's own start-up sets the time, and after a 1 ms ramp the load does,
16 to 28 us after it. The latest load time is 40 us, which leaves 13 us
of margin at ff_hot and 1.98 V.

9.5 Start-up bench through the register
---------------------------------------

The first ``startup_trimmed`` deck ran both ramps in one ngspice session,
with ``alterparam`` and ``reset`` between them as ``powerup`` does. The
d_cosim instance refused the second transient ("This VVP simulation has
already run and can not be reused"), and the register's vectors came up
empty. Each run now holds one ramp, which the row sweeps as a parameter
(``tramp``). The code bits were first written as braced expressions inside
the B sources, which ngspice expanded without their parentheses, so code 7
reached the register as code 4. The post step caught it, because it reads
the lines after the load. The bits are now parameters of their own.

10. Margin at lower power
=========================

The core's cascodes shrank from W = 40, L = 8 um (two fingers) to
W = 10, L = 2 um at the same W/L, the gate-voltage legs NCD, NCE, the
cascode bias's two legs and the diodes they feed now run at a quarter of
the loop current, and the filter on ``nb`` went from 9 to 3.6 pF. ``pg``'s
capacitance to VSS fell to 41.4 fF (23.0 fF of wiring, ``make
output-capacitance``, and 18.4 fF of drain junctions, ``make
node-charge``), from about 230 fF. The power is 1.148 uW at tt against
1.70 uW before, and the start-up settles within 64.7 us against 82.3 us
(``signoff run signoff/spuribias.toml``, whole extracted IP). The notes
below keep what failed on the way.

10.1 Quarter-width units on pg
------------------------------

P4 and P5 feed the two cascode-gate diodes, and a single W = 1.25,
L = 20 um unit in place of P1's W = 5 um carried 50 nA, half of P1's
current and not a quarter (``core_alone``, tt, schematic). Narrow units of
this bin have a lower threshold, as note 9.1 found for the trim units. Two
such units in series carry 24.5 nA and put half of P1's gate area on
``pg``, where a string of four P1 units would have put four times as
much. XPB in the cascode bias is built the same way.

10.2 Start-up overshoot
-----------------------

With the 9 pF filter the outputs peaked at 1.33 times their final value
(``powerup``, ff_hot, 1.98 V, whole extracted IP, before this change).
The start-up's injector pulls ``pg`` almost to VSS while ``pc``, filtered to
VDD, keeps the core's cascodes off, so XPL and every device on ``pg`` run
at full gate drive until the loop takes over, and only the filter on ``nb``
holds the outputs back. Three changes were tried on one-off copies of the
outputs schematic (``signoff sim --schematic``), each against the own rows
``overshoot_powerup`` (1.5 times the final value), ``startup_margin``
(70 us) and ``code_settle`` (30 us). The next table gives the peak over the
final value after the 10 us ramp (``powerup``, 1.98 V), the start-up
(``powerup``, ss_cold, 1.62 V) and the worst settling after a load from
code 3 to code 0 (``code_settle``, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 18 20

   * - Filters
     - Peak, tt
     - Peak, ff_hot
     - Start-up, ss_cold
     - Code settling
   * - 1. ``nb`` 1.8 pF
     - 7.51
     - 9.07
     - 54.2 us
     - 18.1 us
   * - 1. ``nb`` 3.6 pF, kept
     - 3.34
     - 4.47
     - 56.8 us
     - 23.7 us
   * - 1. ``nb`` 5.4 pF
     - 1.85
     - 2.57
     - 50.5 us
     - 30.2 us
   * - 1. ``nb`` 9 pF
     - 1.03
     - 1.24
     - 91.7 us
     - 44.5 us
   * - 2. ``nb`` 1.8 pF, ``pc`` filter to VSS
     - 7.45
     - 8.99
     - 51.8 us
     - 18.1 us

1. The filter on ``nb`` alone. Only 9 pF meets 1.5, and it misses both
   ``startup_margin`` and ``code_settle``. 5.4 pF already misses
   ``code_settle``.
2. The ``pc`` filter referred to VSS in place of VDD, so that ``pc`` falls
   with ``pg`` at power-up. The peak hardly moved, and the sensitivity at
   1 MHz rose from 23.4 to 36.0 %/V at ss_cold and 1.62 V (``supply_ac``,
   same copies), because ``pc`` then carries the supply ripple to the
   output cascodes. Reverted.
3. The filter kept at 3.6 pF. On the whole extracted IP the peak is 4.45
   times the final value at ff_hot and 1.98 V after the 10 us ramp and
   5.66 times at tt and 1.98 V after the 2 ms outage of ``restart``
   (``signoff run signoff/spuribias.toml``). After the 1 ms ramp the
   outputs stay within 1.032 of their final value. On the whole extracted
   IP, 9 pF (the circuit of the fault ``nb_filter_large``) gives 1.24 at
   ff_hot and 1.98 V, but 96.6 us of start-up and 46.5 us of code settling
   at ss_cold (the fault's runs).

The rows stand in ``signoff/pending``. Meeting them needs the injector's
pull on ``pg`` to be limited, or ``pc`` held low until the loop settles,
which is a change of the start-up block.

10.3 Drains of N1 and N2
------------------------

NC1 of three times NC2's width lifts N1's drain by n UT ln 3 over N2's,
which matches VS at one corner only, because VS moves with the pair's
process and the lift does not. The worst difference over tt, ss_cold and
ff_hot at 0, 27 and 70 C is given below for each try (``core_alone``,
own row ``pair_vds_match``, 2 mV).

1. NC2 of W = 10 um, exactly a third of NC1: -4.7 to +1.1 mV
   (schematic). The old cascodes of W = 40, L = 8 um gave -4.5 to
   +0.8 mV, so the shrink did not cause it.
2. NC1 and NC2 in the pair's own L = 0.15 um bin at 4 to 1, so that the
   lift follows the pair's slope factor: -7.2 to +3.3 mV (schematic).
   Reverted, since short cascodes pass more of ``pg`` to N1's drain.
3. NC2 of W = 9.4 um, which centres the spread: -2.88 mV at ss_cold,
   0 C to +3.20 mV at ff_hot, 70 C on the extracted core (``signoff run
   signoff/spuribias_core.toml``), -2.87 to +3.18 mV on the schematic.
   Kept.

The 2 mV row stands in ``signoff/pending``. At ff_hot and 70 C the
difference moves VS through the pair's DIBL, which the model does not
follow, and ``model_agreement`` rose from 2.4 to 3.7 % there, still
within its 5 %. Meeting the row needs a lift that tracks VS, for instance
NC1's gate taken from a replica of the pair.

10.4 Supply peak of 25 %/V
--------------------------

The own row ``supply_peak`` was tightened from 40 to 25 %/V. With ``pg``'s
capacitance to VSS cut, the hump between 1 and 300 kHz is at most
21.4 %/V (``supply_ac``, ss_cold, 1.62 V, whole extracted IP), against
32.8 %/V before, and the largest figure in the band is now the one at
1 MHz, which each output node's own capacitance sets (datasheet
section 7.1). Three changes were recorded against it.

1. ``pg``'s capacitance to VSS cut from about 230 to 43 fF by smaller
   NU1 units, the top level's ``pg`` track over n-well tied to VDD and
   the cascode bias's ``pg`` bus over its n-well. The hump fell to
   21.4 %/V, the peak to 30.1 %/V, the 1 MHz figure of ``isrc0`` at
   ss_cold and 1.62 V.
2. The ``pc`` filter to VSS (note 10.2): 36 %/V at 1 MHz.
3. The filter on ``nb`` at 9 pF, the old size (``supply_ac``, ss_cold,
   1.62 V, whole extracted IP, the circuit of the fault
   ``nb_filter_large``). The hump fell to 15.5 %/V, but the peak stayed at
   30.1 %/V on ``isrc0`` at 1 MHz, and the sinks rose from 25.0 to
   26.4 %/V there, because the ripple that ``nb`` passes at 1 MHz partly
   cancels the output node's own.

The row stands in ``signoff/pending`` until the output cascodes are sized
for their drain capacitance.

10.5 Charge time of pb
----------------------

Every node that charges at power-up has a budget of 25 us after the
supply reaches its final value at ss_cold (datasheet section 2.1). ``pb``
takes 34.2 us (``make node-charge``, schematic), because the NL leg pulls
it down only as ``nb`` charges through its 3.6 pF. With 0.2 pF in place of
0.8 pF on ``pb`` it still took 28.2 us (same bench), and the sources would
lose the filter. The budget of ``pb`` stands in ``signoff/pending``. The
start-up itself meets ``startup_margin``.

10.6 Recipes stopped by pending rows
------------------------------------

Once the overshoot rows and ``supply_peak`` were missed, every ``signoff
sim`` run of ``powerup`` or ``supply_ac`` exited with status 1, and ``make``,
``make mismatch-corners`` and ``make plots`` stopped although every run had
finished. Each of these recipes now passes a run whose missed rows all stand
in ``signoff/pending`` and fails on any other missed row, and a run that
crashed still fails in the step that reads its results. A key of
``signoff/pending`` of the form NAME:CHECK must name a check of signoff,
which refused ``spuribias:node_budget:pb``, so the budget of ``pb`` stands
under a key of its own. ``signoff sim`` also refuses an ``--out`` folder that
holds a file it did not write, so ``make pg-hump`` keeps its log beside that
folder.

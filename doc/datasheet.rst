.. ===========================================================================
.. datasheet.rst    spuribias 100 nA bias generator datasheet
.. ===========================================================================

===================================
spuribias 100 nA bias generator IP
===================================

1. Design
=========

spuribias is a resistorless bias generator for SKY130. It runs from one
supply of 1.62 to 1.98 V over 0 to 70 C, sinks about 101 nA into each of
four NMOS outputs and sources the same from each of two PMOS outputs, and
draws 1.15 uW at 1.8 V (section 2 gives each figure with its run). A 3-bit
trim scales every output from 11/14 to 18/14 of its reset-code value
(section 2.2). The
current is set by an Oguey-Aebischer loop. Two weak-inversion devices N1
and N2, of W/L ratio K1 = 4, force their source difference VS to about
UT ln K1, and the resistor that would turn VS into a
current is nfet_01v8 N4 in triode, gated by the diode-connected N3. With
a the slope factor of N3/N4, beta4 the gain factor of N4 and
K2 = (SN4 SP3) / (SN3 SP1) = 4, the loop current is

.. code-block:: text

   i1 = a * beta4 * VS^2 * [K2 - 0.5 + sqrt(K2 (K2 - 1))],   VS = rho * UT * ln K1

in which rho is the ratio of VS to UT ln K1 in the kit's devices (1.02 at
tt, 27 C, section 3.1). No threshold voltage enters, and the current rises as UT squared
times the fall of beta4 with temperature.

The IP contains four leaf blocks. Every block is a SPICE subcircuit under
``cells/`` and is drawn in Magic, and the top level ``spuribias`` joins
the four drawn blocks (section 10). The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Ports
     - Contents
   * - ``spuribias_core``
     - VDD VSS pg pc ng n3g
     - N1 (16 units) and N2 (4 units) of W = 100, L = 0.15 um, with two
       stacked NMOS cascodes of W = 3 x 10, L = 2 um on N1 and one of
       W = 9.4, L = 2 um on N2, gated from diodes on a quarter of the loop
       current. N3 (eight units in series) and N4 (two units in series)
       of W = 1.5, L = 20 um. P1 to P3 of W = 5, L = 20 um on ``pg``, P4
       and P5 each two W = 1.25, L = 20 um units in series, all with
       cascodes on ``pc``.
   * - ``spuribias_startup``
     - VDD VSS pg n3g pc
     - A latch that drives an injector on ``pg`` until two N3 units on
       ``n3g`` release it, and then turns its own pull-up off. It stays
       released only while the cascode bias on ``pc`` runs, so a short
       outage or a dip of the supply re-arms it.
   * - ``spuribias_cascode``
     - VDD VSS pg pc nc
     - The gate voltages of the NMOS and PMOS output cascodes, from two
       legs on a quarter of the loop current.
   * - ``spuribias_outputs``
     - VDD VSS pg pc nc tn0..tn6 isnk0..3 isrc0..1
     - The trim leg XPL (W = 5, L = 15.56 um) on ``pg``, split by eighteen
       cascode units of W = 2, L = 4 um, seven of them steered into ``nb``
       or dumped to VSS by ``tn0..tn6``. Reference diodes on ``nb`` and
       ``pb``, four cascoded sinks, two cascoded sources, and MIM filters
       of 3.6 pF on ``nb``, 0.8 pF on ``pb`` and 0.2 pF on ``nc`` and
       ``pc``.

The pins of the top level ``spuribias`` are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and return
   * - isnk0 to isnk3
     - output
     - cascoded NMOS sinks, 100 nA nominal
   * - isrc0, isrc1
     - output
     - cascoded PMOS sources, 100 nA nominal
   * - tn0 to tn6
     - input
     - trim lines, each unit on with its line low, from the trim register

2. Electrical characteristics
=============================

Every figure in this section comes from ``signoff run
signoff/spuribias.toml`` at the corners tt (tt, 1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, high res and cap) and ff_hot (ff, 1.98 V, 70 C, low res and
cap). The whole IP is simulated from the netlist that signoff extracts
from its layout (capacitance only), which holds the four blocks and the
wiring between them. Every output is loaded by a
diode-connected W = 4, L = 4 um device on a supply that follows VDD. The
rows of the specification are listed below with their worst value and the
corner where it occurs. The two stretch rows gate nothing.
``drift_stretch`` is met (section 8) and ``supply_sensitivity_stretch`` is
missed (section 7).

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 18 14

   * - Row
     - Limit
     - Worst
     - Where
     - Bench
   * - iout_typical
     - 70 to 140 nA
     - 101.65 nA
     - tt
     - ``powerup``
   * - iout
     - 70 to 140 nA
     - 95.9 nA
     - ff_hot, 1.62 V
     - ``powerup``
   * - startup_time
     - at most 100 us
     - 64.6 us
     - ff_hot, 1.62 V
     - ``powerup``
   * - stability
     - at most 50 us
     - 18.9 us
     - ss_cold
     - ``step``
   * - line_regulation
     - at most 2 %/V
     - 0.42 %/V
     - ss_cold
     - ``line``
   * - supply_sensitivity
     - at most 40 %/V
     - 31.1 %/V
     - ss_cold, 1.62 V
     - ``supply_ac``
   * - supply_sensitivity_stretch
     - at most 10 %/V
     - 31.1 %/V, missed
     - ss_cold, 1.62 V
     - ``supply_ac``
   * - drift
     - at most 20 %
     - 8.7 %
     - tt, 1.62 V
     - ``drift``
   * - drift_stretch
     - at most 10 %
     - 8.7 %
     - tt, 1.62 V
     - ``drift``
   * - mismatch_sink
     - sigma/mean at most 0.08
     - 0.048
     - tt, 30 samples
     - ``mismatch``
   * - mismatch_source
     - sigma/mean at most 0.08
     - 0.049
     - tt, 30 samples
     - ``mismatch``
   * - power
     - at most 2 uW
     - 1.15 uW
     - tt
     - ``power``
   * - weak_inversion_law
     - at most 5 %
     - 2.3 %
     - tt
     - ``laws``
   * - strong_inversion_law
     - at most 5 %
     - 2.7 % (N4)
     - tt
     - ``laws``
   * - model_agreement
     - at most 5 %
     - 3.7 %
     - ff_hot, 70 C
     - ``model``
   * - pmos_mirror_overdrive (own row)
     - at least 0.2 V
     - 0.238 V
     - ss_cold
     - ``inversion``
   * - startup_idle (own row)
     - at most 1 nA
     - 0.53 nA
     - ff_hot, 1.98 V
     - ``startup_idle``
   * - restart_time (own row)
     - at most 100 us after a 2 ms outage
     - 63.7 us
     - ff_hot, 1.62 V
     - ``brownout``
   * - restart_outage (own row)
     - at most 100 us after a 20 us outage
     - 61.2 us
     - ff_hot, 1.62 V
     - ``brownout``
   * - restart_dip (own row)
     - at most 100 us after a 2 ms dip to 0.5 V
     - 60.4 us
     - ff_hot, 1.62 V
     - ``brownout``
   * - restart_dip_shallow (own row)
     - at most 100 us after a 20 us dip to 0.9 V
     - 67.7 us
     - tt, 1.62 V
     - ``brownout``
   * - restart_dip_edge (own row)
     - at most 100 us after a 2 ms dip to 1.0 V
     - 59.4 us
     - tt, 1.62 V
     - ``brownout``
   * - restart_dip_rearm (own row)
     - at most 100 us after a 2 ms dip to 0.97 V
     - 54.1 us
     - ss_cold, 1.62 V
     - ``brownout``
   * - supply_peak (own row)
     - at most 25 %/V
     - 31.1 %/V, missed
     - ss_cold, 1.62 V
     - ``supply_ac``
   * - startup_trimmed (own row)
     - at most 100 us
     - 67.9 us
     - ff_hot, 1.62 V, code 0
     - ``startup_trimmed``
   * - power_target (own row)
     - at most 1.2 uW
     - 1.15 uW
     - tt
     - ``power``
   * - startup_margin (own row)
     - at most 70 us
     - 64.6 us
     - ff_hot, 1.62 V
     - ``powerup``
   * - startup_margin_restart (own row)
     - at most 70 us
     - 63.7 us
     - ff_hot, 1.62 V
     - ``brownout``
   * - startup_margin_trimmed (own row)
     - at most 70 us
     - 67.9 us
     - ff_hot, 1.62 V, code 0
     - ``startup_trimmed``
   * - overshoot_powerup (own row)
     - peak at most 1.5 times final
     - 4.25, missed
     - ff_hot, 1.98 V
     - ``powerup``
   * - overshoot_restart (own row)
     - peak at most 1.5 times final
     - 5.46, missed
     - tt, 1.98 V
     - ``brownout``
   * - code_settle (own row)
     - at most 30 us
     - 25.1 us
     - ff_hot, code 0
     - ``code_settle``
   * - trim_step (own row)
     - 5.5 to 9 % a step
     - 7.17 to 7.29 %
     - ff_hot, ss_cold
     - ``trim``
   * - trim_range_code0 (own row)
     - at most 0.82
     - 0.785
     - ff_hot
     - ``trim``
   * - trim_range_code7 (own row)
     - at least 1.25
     - 1.289
     - ff_hot
     - ``trim``
   * - trim_reset (own row)
     - at most 1 %
     - 0.0000017 %
     - ff_hot
     - ``trim``
   * - trim_logic (own row)
     - 0 failures
     - 0
     - RTL
     - ``trim_logic``
   * - trim_logic_reset (own row)
     - 0 failures
     - 0
     - RTL
     - ``trim_logic_reset``
   * - model_trim_agreement (own row)
     - at most 5 %
     - 4.07 %
     - ff_hot, 70 C, code 7
     - ``model``
   * - trimmed_error (own row)
     - at most 4.5 %
     - 3.98 %
     - ss, 27 C, 30 samples
     - ``trimmed``
   * - trimmed_output_error (own row)
     - at most 10 %
     - 7.08 %
     - tt, 27 C, 30 samples
     - ``trimmed``
   * - flow_setup_slack_slow (own row)
     - at least 0 ns
     - 8.06 ns
     - slow Liberty
     - ``flow``
   * - flow_setup_slack_fast (own row)
     - at least 0 ns
     - 9.16 ns
     - fast Liberty
     - ``flow``
   * - flow_hold_slack_slow (own row)
     - at least 0 ns
     - 0.528 ns
     - slow Liberty
     - ``flow``
   * - flow_hold_slack_fast (own row)
     - at least 0 ns
     - 0.159 ns
     - fast Liberty
     - ``flow``
   * - flow_drc (own row)
     - 0 violations
     - 0
     - routed layout
     - ``flow``
   * - flow_antenna (own row)
     - 0 violations
     - 0
     - routed layout
     - ``flow``
   * - logic_leakage (own row)
     - at most 20 nW
     - 0.168 nW
     - tt Liberty
     - ``flow``

Every row is judged on the whole extracted IP. ``startup_idle`` reads the
start-up's currents on a second, drawn start-up beside the IP, which sees
the IP's own supply, ``n3g``, ``pc`` and ``pg``, because inside the IP the
start-up shares them with the loop. Every row of the specification is judged at the reset code
3 of the trim. The own rows hold what the specification leaves to the
design: the overdrive of the PMOS output mirror, the current that the
start-up draws once the loop runs, the restart after a 2 ms outage of
the supply and after short outages and dips (section 2.1), the largest supply sensitivity over 100 Hz to 1 MHz
(section 7.2), the start-up of a part trimmed to code 0 or 7
(section 2.5), and the trim (sections 2.2 to 2.5). The rows of the
margin at lower power bound the power at tt to 1.2 uW, every start-up
to 70 us, the overshoot to 1.5 times the final value (section 2.1) and
the settling after a code change to 30 us. ``supply_peak`` (25 %/V),
both overshoot rows and ``pair_vds_match`` of the core's configuration
(section 10) are missed and stand in ``signoff/pending`` with their best
figures, after three recorded attempts each (design notes 10.2 to 10.4).

Every planted fault of the configuration is caught but one. The start-up
with its injector tied off leaves the outputs at 0.0016 nA and fails
``iout_typical``. The start-up's hold with its gate tied to VSS, in the
schematic and the layout, leaves the latch released after a 2 ms dip to
0.5 V, the outputs stay near zero at tt and ss_cold, and ``restart_dip``
fails. 14 N1 units in place of 16 move the circuit 16.8 to
23.3 % away from the model and fail ``model_agreement``, and the trim
register reset to code 4 fails ``trim_reset`` and ``trim_logic``. The
filter on ``nb`` grown to 9 pF lets the outputs settle only after
98.6 us at ss_cold and 1.62 V, which fails ``startup_margin``, and after
a code change only after 46.5 us, which fails ``code_settle``. P4 and P5
with their second unit shorted, in the schematic and the layout, carry
half of P1's current each and raise the power to 1.25 uW at tt, which
fails ``power_target`` (design note 10.1). The top
plates of that filter tied to VSS raise the peak to 35.5 %/V at ss_cold
and 1.62 V, but ``supply_peak`` already fails without the fault, so the
fault stands in ``signoff/pending`` with its row. Each fault in a drawn
block patches its schematic and its layout script, and rebuilds the
top level, so it runs on the whole extracted IP.

The current over 0 to 70 C is shown below (``make plots``, bench
``drift``, tt, 1.62, 1.8 and 1.98 V, whole extracted IP).

.. image:: drift_tt.png

2.1 Power-up
------------

The power-up at tt after the 10 us and the 1 ms ramp is shown below
(``make plots``, bench ``powerup``, tt, 1.8 V, whole extracted IP). After
the fast ramp the start-up's kick drives the loop well above its final
current, and the 3.6 pF filter on ``nb`` rounds part of that overshoot off
the outputs. The sinks settle within 5 % 56.0 us and the sources 59.1 us
after the supply reaches 1.62 V (bench ``powerup`` of ``signoff run
signoff/spuribias.toml``, tt, 1.8 V). The slow ramp lets the loop follow
the supply, and the outputs have settled before the supply reaches
1.62 V.

.. image:: powerup_tt.png

.. image:: powerup_slow_tt.png

The own rows ``overshoot_powerup`` and ``overshoot_restart`` bound the
peak of every output to 1.5 times its final value. The peak over the
final value is given in the next table for each corner and supply (benches
``powerup`` and ``brownout`` of ``signoff run signoff/spuribias.toml``,
whole extracted IP). The four sinks read the same, and so do the two
sources. For the restart rows ``brownout`` drops the supply to 0 V for
2 ms and brings it back over 1 ms and over 10 us.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Corner
     - VDD
     - Power-up, 10 us ramp, sink / source
     - Power-up, 1 ms ramp, sink / source
     - Restart, 1 ms ramp, sink / source
     - Restart, 10 us ramp, sink / source
   * - tt
     - 1.62 V
     - 1.48 / 1.32
     - 1.03 / 1.03
     - 1.49 / 1.33
     - 2.44 / 1.95
   * - tt
     - 1.8 V
     - 2.15 / 1.75
     - 1.03 / 1.03
     - not run
     - not run
   * - tt
     - 1.98 V
     - 3.20 / 2.43
     - 1.03 / 1.03
     - 3.20 / 2.46
     - 5.46 / 3.86
   * - ss_cold
     - 1.62 V
     - 1.22 / 1.14
     - 1.03 / 1.03
     - 1.23 / 1.14
     - 2.27 / 1.79
   * - ss_cold
     - 1.98 V
     - 2.43 / 1.87
     - 1.03 / 1.03
     - 2.47 / 1.89
     - 5.14 / 3.51
   * - ff_hot
     - 1.62 V
     - 1.95 / 1.67
     - 1.02 / 1.02
     - 1.96 / 1.68
     - 2.49 / 2.05
   * - ff_hot
     - 1.98 V
     - 4.25 / 3.20
     - 1.03 / 1.03
     - 4.25 / 3.26
     - 5.38 / 3.97

The rows are missed. The injector pulls ``pg`` almost to VSS while ``pc``
holds the core's cascodes off, so XPL runs at full gate drive until the
loop takes over. The 9 pF filter of the previous revision held the peak to
about 1.33 (bench ``powerup``, ff_hot, 1.98 V, whole extracted IP), but
cost the start-up and code-change margins (design note 10.2).

Each node that must charge at power-up has a budget of 25 us at ss_cold,
counted from the moment the supply reaches 1.62 V. The capacitance of each
node, its swing, the current of the leg that holds it once the loop runs,
and the time its swing takes at that current are given in the next
table, beside the time that the node takes in the power-up. The
capacitance is the devices' share at 1 MHz from ``make node-charge``
(bench ``node_charge``, ss_cold, schematic, ``runs/node_charge.txt``)
plus the node's extracted wiring to every net (``make
output-capacitance``, ``runs/output_capacitance.txt``). The swing runs
from the node's level at the end of the 10 us ramp, 0 V for an NMOS gate
and VDD for a PMOS gate, to its final level. The last column is the time
after the ramp's end at which the node comes within 5 % of its swing (same
``node_charge`` run).

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 14 20 24

   * - Node
     - Capacitance
     - Swing
     - Leg current
     - Swing over leg current
     - In the power-up
   * - ``pg``
     - 2.13 + 0.17 pF
     - 1.17 V
     - 100 nA
     - 27 us
     - before the ramp ends
   * - ``ncg``
     - 0.34 + 0.03 pF
     - 0.63 V
     - 25 nA
     - 9.4 us
     - 13.8 us
   * - ``ncu``
     - 0.47 + 0.07 pF
     - 0.77 V
     - 25 nA
     - 16.7 us
     - 15.0 us
   * - ``nc``
     - 0.80 + 0.23 pF
     - 0.93 V
     - 25 nA
     - 38.6 us
     - 3.4 us
   * - ``pc``
     - 0.84 + 0.15 pF
     - 1.30 V
     - 25 nA
     - 51 us
     - 15.4 us
   * - ``nb``
     - 5.29 + 0.26 pF
     - 0.78 V
     - 100 nA
     - 43 us
     - 23.5 us
   * - ``pb``
     - 1.66 + 0.08 pF
     - 0.92 V
     - 100 nA
     - 16.2 us
     - 34.2 us

The budget is judged on the last column. At power-up every leg runs far
above its final current, because the injector holds ``pg`` low, so
``nc``, ``pc`` and ``nb`` charge well within the time that their final
current would take, and every node but ``pb`` within its 25 us. ``pb`` is pulled down by the NL leg, whose gate ``nb`` charges
through its 3.6 pF first. Its budget stands in ``signoff/pending``
(design note 10.5).

After a short outage or a dip of the supply the loop's nodes are part
charged and the start-up's latch may have stayed powered. The latch's
released state is held through a copy of the cascode bias on ``pc``, so it
lasts only while the loop runs, and the latch re-arms whenever the loop
has stopped (design notes 3.7 and 3.8). Outages at 0 V and dips to 0.3, 0.5, 0.7,
0.9 and 1.0 V, each for 20 us, 200 us and 2 ms, were run with a ramp back
over 1 ms and over 10 us (bench ``brownout``, 108 runs, whole extracted
IP, ``make brownout``, ``runs/brownout.txt``). After every 1 ms ramp the outputs have settled
before the supply reaches 1.62 V. The worst settling after the 10 us ramp
is given in the next table, with the case that sets it.

.. list-table::
   :header-rows: 1
   :widths: 14 10 38 38

   * - Corner
     - VDD
     - After an outage at 0 V
     - After a dip
   * - tt
     - 1.62 V
     - 61.0 us (2 ms)
     - 67.7 us (0.9 V, 20 us)
   * - tt
     - 1.98 V
     - 57.1 us (2 ms)
     - 56.1 us (0.3 V, 2 ms)
   * - ss_cold
     - 1.62 V
     - 60.3 us (2 ms)
     - 58.6 us (0.3 V, 2 ms)
   * - ss_cold
     - 1.98 V
     - 55.3 us (2 ms)
     - 54.4 us (0.3 V, 2 ms)
   * - ff_hot
     - 1.62 V
     - 63.7 us (2 ms)
     - 71.3 us (0.9 V, 2 ms)
   * - ff_hot
     - 1.98 V
     - 60.9 us (2 ms)
     - 60.0 us (0.3 V, 2 ms)

After the 10 us ramp back the switches' gate drive is the dip's depth
under the returned supply, and they and the string must outrun the N3 copy while
the loop recovers, so the kick fires only after dips below a level that
depends on the corner. Just above that level the loop keeps a few
nanoamperes and comes back on its own, which is the slowest case. The
level, found to 1 mV for 200 us and 2 ms dips, is given in the next table
with the worst settling at it and 1 mV above it (``make brownout``,
``python3 -m measure.edge``, same record). Every level tried in the search
settles within 76.3 us.

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 25 25

   * - Corner
     - VDD
     - Highest dip level that fires the kick, 200 us / 2 ms
     - Settling there
     - Settling 1 mV above
   * - tt
     - 1.62 V
     - 0.970 / 0.972 V
     - 44.9 us
     - 71.0 us
   * - tt
     - 1.98 V
     - 1.021 / 1.021 V
     - 49.1 us
     - 50.2 us
   * - ss_cold
     - 1.62 V
     - 1.007 / 1.010 V
     - 51.8 us
     - 76.3 us
   * - ss_cold
     - 1.98 V
     - 1.069 / 1.069 V
     - 48.7 us
     - 50.2 us
   * - ff_hot
     - 1.62 V
     - 0.895 / 0.897 V
     - 40.2 us
     - 71.8 us
   * - ff_hot
     - 1.98 V
     - 0.949 / 0.950 V
     - 52.1 us
     - 51.0 us

A second sweep of dips to 0.8, 0.9, 0.95, 1.0, 1.05 and 1.1 V for 50 us,
200 us and 2 ms settles within 71.3 us (ff_hot, 1.62 V, 2 ms at 0.9 V,
same record), and after every 1 ms ramp the outputs have settled before
the supply reaches 1.62 V. The own rows ``restart_outage``,
``restart_dip``, ``restart_dip_shallow``, ``restart_dip_edge`` and
``restart_dip_rearm`` hold a 20 us outage, a 2 ms dip to 0.5 V, a 20 us
dip to 0.9 V and 2 ms dips to 1.0 and 0.97 V to 100 us at every corner.
A dip makes the loop overshoot as a restart does, up to 8.24 times the
final value after a 20 us dip to 0.3 V at ff_hot and 1.98 V (same
record), which stands with ``overshoot_restart`` in ``signoff/pending``.

2.2 Trim
--------

The trim leg scales all six outputs to (11 + c) / 14 of the current at the
reset code c = 3. Each code is loaded into the trim register (section 2.5),
whose outputs drive ``tn0..tn6`` with ``tn[k]`` low for k below the code.
The ratio of ``isnk0`` at each code to its value at code 3 is given in the
next table (bench ``trimmed``, ``signoff sim signoff/spuribias.toml trimmed
--samples 0``, each corner at its own supply and temperature, whole
extracted IP). ``isrc0`` follows within 0.001.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
   * - tt
     - 0.784
     - 0.856
     - 0.928
     - 1
     - 1.072
     - 1.144
     - 1.217
     - 1.290
   * - ss_cold
     - 0.784
     - 0.856
     - 0.928
     - 1
     - 1.072
     - 1.145
     - 1.217
     - 1.290
   * - ff_hot
     - 0.785
     - 0.856
     - 0.928
     - 1
     - 1.072
     - 1.144
     - 1.216
     - 1.289
   * - (11 + c) / 14
     - 0.786
     - 0.857
     - 0.929
     - 1
     - 1.071
     - 1.143
     - 1.214
     - 1.286

The ``trim`` bench runs the register in ngspice through d_cosim, powers
up with ``rst_n`` low, releases it, loads the codes 0 to 7 in turn and
compares ``isnk0`` after the reset with a second instance held at code 3.
Its figures at each corner are given in the next table (bench ``trim``,
whole extracted IP).

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Corner
     - Step, isnk0 and isrc0
     - Code 0 over code 3
     - Code 7 over code 3
     - Reset against held
   * - tt
     - 7.17 to 7.28 %
     - 0.784
     - 1.290
     - 0.0000004 %
   * - ss_cold
     - 7.18 to 7.29 %
     - 0.784
     - 1.290
     - 0.0000002 %
   * - ff_hot
     - 7.17 to 7.27 %
     - 0.784 to 0.785
     - 1.289 to 1.290
     - 0.0000017 %

A step of one fourteenth is 7.14 %. Every step is positive, so the trim is
monotonic. At the reset code ``isnk0`` and ``isrc0`` lie within 0.46 % of
P1's own current at 0, 27 and 70 C at every corner (``make
trim-reset-current``, bench ``trim_reset_current``, schematic netlists,
``runs/trim_reset_current.txt``).
At ff_hot and 1.98 V the seven off switches leak 9.9 pA at code 0 and
12.6 pA at code 7, at most 0.013 % of the output (``make trim-leakage``,
schematic, recorded in ``runs/trim_leakage.txt``).

2.3 Trimmed accuracy
--------------------

A part is trimmed once, at 27 C, on ``isnk0``. The ``trimmed`` bench powers
each mismatch sample up, steps its lines through the eight codes as the
register holds them (160 us a code, 10 ns edges behind 1 kOhm), and picks
the code that brings ``isnk0`` nearest 100 nA. It then prints the error of
``isnk0`` and of every output at that code. The two own rows run 30
samples at 27 C at tt, ss and ff, each process at its corner's supply and
passive corner. Their figures are given in the next table (``signoff run
signoff/spuribias.toml``, whole extracted IP).

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Process
     - isnk0 error (4.5 %)
     - Every output (10 %)
     - Codes chosen (code: samples)
   * - tt
     - 3.66 %
     - 7.08 %
     - 1: 2, 2: 7, 3: 20, 4: 1
   * - ss
     - 3.98 %
     - 6.73 %
     - 0: 2, 1: 6, 2: 21, 3: 1
   * - ff
     - 3.72 %
     - 4.84 %
     - 2: 1, 3: 6, 4: 12, 5: 10, 6: 1

Half a step is one 28th of a part's code-3 current, 3.6 % at 100 nA and
4.3 % at 121 nA, so the trimmed ``isnk0`` stays under 4.5 % while the
code-3 current stays under 126 nA. The other outputs carry their own
mismatch against ``isnk0``, up to 7.1 %. Two ss samples take code 0, the
bottom of the range, and the ff samples reach code 6, one step short of the
top, so little range is left for a wider spread.

2.4 Drift of a trimmed part
---------------------------

The same 30 samples of each process, held at the code chosen at 27 C, were
run at 0 and 70 C (``make trimmed-drift``, recorded with every sample in
``runs/trimmed_drift.txt``, whole extracted IP). The worst errors against
100 nA are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 18

   * - Process
     - isnk0 at 0 C
     - Every output at 0 C
     - isnk0 at 70 C
     - Every output at 70 C
   * - tt
     - 7.17 %
     - 10.90 %
     - 8.89 %
     - 10.54 %
   * - ss
     - 6.85 %
     - 10.61 %
     - 9.19 %
     - 10.73 %
   * - ff
     - 5.52 %
     - 7.44 %
     - 8.40 %
     - 9.09 %

The trim removes the process and mismatch error at 27 C only. The current
still rises by 8 to 9 % from 0 to 70 C (section 8), so at 70 C 16 to 19
of the 30 samples of each process lie more than 4.5 % above 100 nA, and
one output of a trimmed part can reach 10.9 %. A system that needs the
4.5 % over temperature must trim at its operating temperature. At the
crossing corners, ff at 0 C and ss at 70 C, a code was also searched at
that temperature. At ff and 0 C it brings every sample within 4.5 %
(worst 3.39 %, codes 3 to 6). At ss and 70 C it also brings every sample
within 4.5 % (worst 4.39 %, codes 0 to 2), and three samples take code 0,
the bottom of the range, so a part at the high end of the ss spread that
runs at 70 C is at the edge of the trim's reach.

2.5 Trim register
-----------------

The register ``spuribias_trim`` (``logic/spuribias_trim.sv``) holds the code
in seven flip-flops, one for each line, and has no clock of its own. Its
ports are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - rst_n
     - input
     - asynchronous reset, active low, to code 3 (``trim_n[0..2]`` low,
       ``trim_n[3..6]`` high)
   * - load
     - input
     - the rising edge captures ``code``
   * - code[2:0]
     - input
     - trim code 0 to 7, held steady around the rising edge of ``load``
   * - trim_n[6:0]
     - output
     - ``trim_n[k] = !(code > k)``, to ``tn0..tn6`` of ``spuribias``

The chip must hold ``rst_n`` low through power-up, until VDD has reached
1.62 V. Without that reset the register powers up in an unknown state, and
the seven lines may hold any pattern, so the output current is unknown
within 11/14 to 18/14 of its reset value. After every power-up the register
is back at code 3 until the chip loads its code, so a part trimmed to
code 7 starts 22 % low and one trimmed to code 0 27 % high. A later load
settles through the filter on ``nb``. After a load from code 3 to code 0 or
7 every output is within 1 % of its new value in 15.8 to 25.1 us, the
longest at ff_hot and code 0 (own row ``code_settle``, at most 30 us,
bench ``code_settle``, tt, ss_cold and ff_hot, whole extracted IP).

The chip must load its code at most 40 us after VDD reaches 1.62 V. Loaded
then, every output of a part at code 0 or 7 is within 5 % of its final
value at most 67.9 us after VDD reaches 1.62 V, at ff_hot and 1.62 V at
code 0 after the 10 us ramp (own row ``startup_trimmed``, at most 100 us,
``signoff run signoff/spuribias.toml``, bench ``startup_trimmed``, whole
extracted IP). The bench powers the
circuit up with the register running in ngspice through d_cosim,
``rst_n`` low until VDD reaches 1.62 V, and every register input and trim
line scaled by VDD, so none sits above the ramping supply. Its post step
refuses a run whose lines do not hold code 3 before the load and the run's
code after it. After a 10 us ramp the loop's own start-up sets the time,
and after a 1 ms ramp the load does, 8 to 16 us after it. Loaded 20 or
60 us after 1.62 V, the worst output settled at 86.3 and 94.4 us, before
the outputs block was drawn (design note 9.4).

The register is taken through the kit's stock OpenROAD flow for sky130hd
by ``logic/flow.sh`` (``make flow``), with ``logic/config.mk`` and
``logic/spuribias_trim.sdc``. ``load`` is constrained as a 50 MHz clock,
which bounds the fastest back-to-back loads, and ``code`` and ``rst_n``
have half the period on each side. The flow repairs at the slow
(ss, 1.60 V, 100 C) and the fast (ff, 1.95 V, -40 C) Liberty with a
0.1 ns hold margin and 5 % early and late derates. The routed block is
60 by 60 um and holds the seven flip-flops, their decode, three clock
buffers and one hold buffer on ``rst_n``. Its figures are given in the
next table (bench ``flow``, routed layout with the flow's extracted
parasitics, each Liberty in a session of its own).

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Row
     - Limit
     - Figure
     - Liberty
   * - flow_setup_slack_slow
     - at least 0 ns
     - 8.06 ns
     - ss, 1.60 V, 100 C
   * - flow_setup_slack_fast
     - at least 0 ns
     - 9.16 ns
     - ff, 1.95 V, -40 C
   * - flow_hold_slack_slow
     - at least 0 ns
     - 0.528 ns
     - ss, 1.60 V, 100 C
   * - flow_hold_slack_fast
     - at least 0 ns
     - 0.159 ns
     - ff, 1.95 V, -40 C
   * - flow_drc
     - 0
     - 0
     - routed layout
   * - flow_antenna
     - 0
     - 0
     - routed layout
   * - logic_leakage
     - at most 20 nW
     - 0.168 nW
     - tt, 1.80 V, 25 C

A ``load`` pulse with the code unchanged takes 0.66 pJ at tt, in the clock
buffers and the flip-flops' clock pins (bench ``flow``, ``report_power``
with the tt Liberty at 50 MHz, times the period, routed layout). A load that changes the code adds the charge of each line
that moves. Loaded once after power-up, the register therefore draws its
leakage alone, 0.015 % of the IP's 1.15 uW. The slow Liberty is at 1.60 V
and the fast at 1.95 V, the nearest views that the kit ships to the
supply's 1.62 and 1.98 V. The routed block is shown below (``make
layout-plots``, from the flow's GDS).

.. image:: layout_logic.png
   :width: 40 %

The register's self-checking testbench (931 checks over every code, every
pair of codes, and reset at each phase of a load) and its reset test pass
in Icarus Verilog.

2.6 Current beyond 0 to 70 C
----------------------------

The specification covers 0 to 70 C only. The current of ``isnk0`` from
-40 to 125 C at tt and 1.8 V is given in the next table (``make
temperature-range``, bench ``temperature_range``, whole extracted IP,
``runs/temperature_range.txt``). ``isrc0`` follows within 0.1 %.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Temperature
     - -40 C
     - 0 C
     - 70 C
     - 85 C
     - 125 C
   * - ``isnk0``
     - 93.5 nA
     - 98.3 nA
     - 107.1 nA
     - 109.9 nA
     - 145.9 nA

Up to 70 C the current rises smoothly, as UT squared times the fall of
beta4 (section 8). Above 85 C it rises steeply, 36 nA from 85 to 125 C,
because the junction leakage of N1's drain unbalances the pair. N1's
sixteen units put 5.7 nA of drain leakage to VSS at 125 C against
1.4 nA on N2's four, which N1's cascode leg must carry beside the loop's
current. The start-up's injector leaks 0.8 pA there, which matters not
(same record, bench ``temperature_leakage``, schematic, read by device).

3. Model
========

3.1 Equation and parameters
---------------------------

``model/spuribias.va`` is a Verilog-A module, compiled by OpenVAF
(``make model``), with the supply and output pins of the top level and the
trim code as an instance parameter ``code`` (0 to 7, default 3). It
evaluates the loop equation of section 1 at the simulator's temperature and
drives the six outputs through the trim leg and the output mirrors.

.. code-block:: text

   isnk = isrc = I1 * (11 * ua + code * us) / 14

ua is the strength of the eleven always-on splitter units against eleven
fourteenths of P1, and us that of one switched unit, with its steering
switch, against one fourteenth. K1, K2 and the mirror ratios are taken from
the design's unit counts, which are the module's parameter defaults. a,
beta4, rho, ua and us follow the laws below, whose reference is the 27 C
fit.

.. code-block:: text

   a(T)     = a_ref   * (1 + a_tc   * (T - Tref))
   beta4(T) = beta4_ref * (T / Tref)^(-m)
   rho(T)   = rho_ref * (1 + rho_tc * (T - Tref))
   ua(T)    = ua_ref  * (1 + ua_tc  * (T - Tref))
   us(T)    = us_ref  * (1 + us_tc  * (T - Tref))

The ``model`` bench fits them at the corner of its run. It simulates copies
of the N3 and N4 strings and of the N1/N2 units alone (``benches/units.spice``)
at 0, 27 and 70 C. N3 is swept as a diode, N4 over its gate voltage and a
drain voltage of 20 to 55 mV, and the pair with both units at a VDS of
0.14 V and N1 forced to carry N2's current. At each temperature the fit
starts from 100 nA and iterates to the model's own operating point. rho is
read from the pair at that current, and a, beta4 and one threshold are
fitted to both strings together, over the N3 gate voltage of that current
plus or minus 0.1 V and N4 drain voltages within 5 mV of VS. ua and us
are read from a copy of P1 under PC1 beside a copy of XPL with its
eighteen splitter units at the reset code (``benches/model_leg.sp``), both
with their gates on one swept ``pg`` and with ``pc``, ``nc`` and the
reference diode from copies of their own devices. Each is taken at the P1
current equal to the loop current fitted at that temperature. The laws are
fitted through the 27 C values, and the loop's own current is never used.
The fitted values at each corner are given in the next table (bench
``model``, kit devices alone).

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 12 14 14 14

   * - Corner
     - a (27 C)
     - beta4 (27 C)
     - m
     - a_tc
     - rho (27 C)
     - rho_tc
   * - tt
     - 1.175
     - 9.18 uA/V2
     - 1.57
     - 164 ppm/K
     - 1.025
     - -237 ppm/K
   * - ss_cold
     - 1.183
     - 8.83 uA/V2
     - 1.60
     - 190 ppm/K
     - 1.088
     - -215 ppm/K
   * - ff_hot
     - 1.163
     - 9.52 uA/V2
     - 1.54
     - 148 ppm/K
     - 0.949
     - -338 ppm/K

The trim leg's fitted strengths are given in the next table (bench
``model``, kit devices alone). The switched unit is 0.3 to 0.6 % weaker
than an always-on unit because of the drop across its steering switch.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Corner
     - ua (27 C)
     - ua_tc
     - us (27 C)
     - us_tc
   * - tt
     - 0.9976
     - 1.7 ppm/K
     - 0.9933
     - 41 ppm/K
   * - ss_cold
     - 0.9967
     - 1.0 ppm/K
     - 0.9925
     - 47 ppm/K
   * - ff_hot
     - 0.9984
     - 1.4 ppm/K
     - 0.9938
     - 38 ppm/K

3.2 Model against the circuit
-----------------------------

The bench then runs the model and the whole circuit at the run's
temperature, under the standard loads, at the reset code and at codes 0
and 7, and prints the error of each output at each code. The circuit's
lines are held as the register holds them and follow the supply ramp. At
the reset code the sinks and the sources are compared in the next table
(``signoff run signoff/spuribias.toml``, bench ``model``, whole extracted
IP). The worst error is 3.70 % at ff_hot and 70 C,
against 5 % for ``model_agreement``. There N1's drain sits 3.2 mV above
N2's, which moves VS through the pair's DIBL, and the model does not
follow that shift (design note 10.3, bench
``core_alone`` of ``signoff run signoff/spuribias_core.toml``, extracted
core).

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 14 14 14

   * - Corner
     - Temp
     - Model
     - Sink
     - Source
     - Sink error
     - Source error
   * - tt
     - 0 C
     - 97.99 nA
     - 98.28 nA
     - 98.35 nA
     - 0.30 %
     - 0.37 %
   * - tt
     - 27 C
     - 101.19 nA
     - 101.66 nA
     - 101.73 nA
     - 0.46 %
     - 0.53 %
   * - tt
     - 70 C
     - 105.75 nA
     - 107.12 nA
     - 107.19 nA
     - 1.27 %
     - 1.35 %
   * - ss_cold
     - 0 C
     - 106.80 nA
     - 106.07 nA
     - 106.10 nA
     - 0.68 %
     - 0.65 %
   * - ss_cold
     - 27 C
     - 110.26 nA
     - 109.80 nA
     - 109.83 nA
     - 0.42 %
     - 0.39 %
   * - ss_cold
     - 70 C
     - 115.23 nA
     - 115.51 nA
     - 115.55 nA
     - 0.24 %
     - 0.28 %
   * - ff_hot
     - 0 C
     - 86.46 nA
     - 89.23 nA
     - 89.33 nA
     - 3.10 %
     - 3.20 %
   * - ff_hot
     - 27 C
     - 89.01 nA
     - 91.52 nA
     - 91.62 nA
     - 2.74 %
     - 2.84 %
   * - ff_hot
     - 70 C
     - 92.51 nA
     - 95.97 nA
     - 96.07 nA
     - 3.61 %
     - 3.70 %

At codes 0 and 7 the model is compared with the circuit in the next table
(same run). The circuit's column gives the sink and then the source, and
the error is the worst of the six outputs at either code. The worst is
4.07 % at ff_hot and 70 C, on the sources at code 7, against 5 % for the
own row ``model_trim_agreement``. The model's ratio of code 7 to code 0 lies
0.5 to 0.8 % below the circuit's at every corner and temperature, so most
of each error is the loop's own, as at the reset code.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 20 14 20 12

   * - Corner
     - Temp
     - Model, code 0
     - Circuit, code 0
     - Model, code 7
     - Circuit, code 7
     - Worst error
   * - tt
     - 0 C
     - 77.08 nA
     - 77.08 / 77.12 nA
     - 125.87 nA
     - 126.78 / 126.93 nA
     - 0.83 %
   * - tt
     - 27 C
     - 79.58 nA
     - 79.74 / 79.77 nA
     - 130.01 nA
     - 131.10 / 131.25 nA
     - 0.95 %
   * - tt
     - 70 C
     - 83.14 nA
     - 84.03 / 84.07 nA
     - 135.91 nA
     - 138.10 / 138.27 nA
     - 1.71 %
   * - ss_cold
     - 0 C
     - 84.01 nA
     - 83.18 / 83.19 nA
     - 137.18 nA
     - 136.88 / 136.92 nA
     - 1.00 %
   * - ss_cold
     - 27 C
     - 86.71 nA
     - 86.10 / 86.12 nA
     - 141.66 nA
     - 141.65 / 141.71 nA
     - 0.70 %
   * - ss_cold
     - 70 C
     - 90.58 nA
     - 90.59 / 90.61 nA
     - 148.10 nA
     - 148.96 / 149.04 nA
     - 0.64 %
   * - ff_hot
     - 0 C
     - 68.02 nA
     - 69.99 / 70.04 nA
     - 111.06 nA
     - 115.08 / 115.29 nA
     - 3.67 %
   * - ff_hot
     - 27 C
     - 70.01 nA
     - 71.80 / 71.85 nA
     - 114.36 nA
     - 118.01 / 118.22 nA
     - 3.27 %
   * - ff_hot
     - 70 C
     - 72.73 nA
     - 75.30 / 75.35 nA
     - 118.88 nA
     - 123.70 / 123.92 nA
     - 4.07 %

A corner's supply stays at its own value (1.8, 1.62 and 1.98 V) at every
temperature of this table. The model has no supply term, which a line
regulation of at most 0.42 %/V allows.

4. Device laws
==============

N1/N2 must follow the weak-inversion law and N3/N4 the strong-inversion
law. The weak-inversion figure is 100 x abs(VS / (UT ln K1) - 1), with VS
read in the running loop. The strong-inversion figures compare the N3 and N4
currents at the loop's operating point with a square law (N3) and a triode
line (N4) fitted 0.1 V and more above that point, on copies of the strings.
The rows bind at tt, 27 C. The table below gives every corner at 0, 27 and
70 C (``make laws-corners``, bench ``laws``, whole extracted IP, recorded
in ``runs/laws_corners.txt``).

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - Temp
     - N1/N2 weak law
     - N3 square law
     - N4 triode law
   * - tt
     - 0 C
     - 2.90 %
     - 0.83 %
     - 2.97 %
   * - tt
     - 27 C
     - 2.31 %
     - 1.06 %
     - 2.71 %
   * - tt
     - 70 C
     - 1.67 %
     - 1.52 %
     - 2.85 %
   * - ss_cold
     - 0 C
     - 8.74 %, over 5 %
     - 1.01 %
     - 2.89 %
   * - ss_cold
     - 27 C
     - 8.23 %, over 5 %
     - 1.29 %
     - 2.81 %
   * - ss_cold
     - 70 C
     - 7.58 %, over 5 %
     - 1.57 %
     - 2.69 %
   * - ff_hot
     - 0 C
     - 3.41 %
     - 0.57 %
     - 3.06 %
   * - ff_hot
     - 27 C
     - 4.42 %
     - 0.99 %
     - 3.09 %
   * - ff_hot
     - 70 C
     - 5.38 %, over 5 %
     - 1.43 %
     - 3.10 %

The strong-inversion laws hold within 3.2 % everywhere. The weak-inversion
figure passes 5 % at every ss_cold point and at ff_hot and 70 C. On the
L = 0.15 um bin the pair's weak-inversion slope and its body-effect slope
move apart with the process corner, so VS sits 7 to 9 % above UT ln K1 at
ss and 3 to 5 % below it at ff (design note 1.1 gives the choice of the
bin at tt). The loop current goes as VS squared, so that shift is the
largest term of the current's spread over the process corners. At 27 C the
model gives 110.7 nA at ss and 89.2 nA at ff against 101.5 nA at tt, and
rho squared alone accounts for +12.7 % and -14.3 % of that (section 3.1).
The model takes rho from the same pair, so it follows the shift.

The fits at tt are shown below (``make plots``, bench ``laws``, tt, 1.8 V,
whole extracted IP).

.. image:: laws_strong_tt.png

.. image:: laws_weak_tt.png

5. Mismatch budget
==================

The kit models device mismatch as a threshold shift of sigma = A / sqrt(W L)
a device, with A = 3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8 and
10.89 mV um for pfet_01v8_lvt. The kit multiplies the whole nfet_01v8
threshold term, its mismatch draw included, by a geometry factor, which is
1.38 for the pair units, 1.12 for the N3/N4 units and 1.21 for the
W = 1 um output units, and the budget takes that factor in. Each term is the simulated sensitivity of the output
current to a threshold shift times the sigma of its devices. The
sensitivity is taken by moving the gates of one group by +1 and -1 mV in a
copy of the schematic netlists, at tt, 1.8 V and 27 C, and reading the
current at the end of the 300 us power-up of the ``mismatch`` bench. Units
in parallel share every node, so they take one common shift with sigma
divided by the square root of their count. Units in series are shifted one
at a time. The terms and their root sum of squares are given in the next
table (``make budget``, recorded in ``runs/mismatch_budget.txt``), beside
the Monte Carlo figures of the ``mismatch`` bench.

.. list-table::
   :header-rows: 1
   :widths: 34 36 15 15

   * - Term
     - Devices
     - Sink
     - Source
   * - Weak-inversion pair
     - N1 (16 units), N2 (4 units)
     - 0.0293
     - 0.0293
   * - N3/N4 beta ratio
     - N3 (8 units in series), N4 (2 units in series)
     - 0.0043
     - 0.0043
   * - Core mirror ratio
     - P1, P2, P3
     - 0.0347
     - 0.0347
   * - Output mirrors
     - trim leg PL, PC, PT, then NR, NS (sink) or NR, NL, PR, PS (source)
     - 0.0144
     - 0.0185
   * - Root sum of squares
     - schematic, tt
     - 0.0479
     - 0.0493
   * - Monte Carlo, 30 samples
     - schematic, tt
     - 0.0548
     - 0.0553
   * - Monte Carlo, 30 samples
     - whole extracted IP, tt
     - 0.0477
     - 0.0490

In the trim leg, PL is the device on ``pg``, PC the eleven always-on
cascode units (one common shift of sigma over the square root of 11) and
PT the seven steered units. PT takes one common shift of one unit's sigma
for all seven, which overstates its term, because at the reset code three
of them add to the output and four take from it. A sigma estimated from 30
samples has a standard error of about 13 %. The root sum of squares lies
within 1 % of the whole extracted IP's run and 11 to 13 % below the
schematic run's, within one standard error of each. The draws change
whenever a device is added anywhere in the IP: with the start-up of the
previous revision the extracted run read 0.0592 and 0.0577 while the
budget's terms were the same, about two standard errors from this one. The other devices (cascodes,
cascode-gate branches and the cascode bias) added 0.0009 in quadrature in a
one-off run of the same method with the earlier N3/N4 units of W = 1 um and
the earlier, larger core cascodes, and the budget above leaves them out.
The largest single terms of the sink are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Group
     - Sigma
     - Sensitivity
     - Contribution
   * - P1
     - 0.586 mV
     - -5.25 %/mV
     - 0.0307
   * - N2 (4 units)
     - 0.596 mV
     - +4.40 %/mV
     - 0.0262
   * - N1 (16 units)
     - 0.298 mV
     - -4.40 %/mV
     - 0.0131
   * - P2
     - 0.586 mV
     - +2.14 %/mV
     - 0.0125
   * - P3
     - 0.586 mV
     - +1.73 %/mV
     - 0.0102
   * - PL
     - 0.664 mV
     - +1.36 %/mV
     - 0.0091

P1 is the largest term because it is the diode of the core mirror, which
P2, P3 and PL all follow, and its sensitivity is the sum of theirs. The
pair's offset sigma is 0.67 mV, and the current moves by 4.4 % a millivolt
of it, because the current goes as VS squared and VS is only 36 mV.


6. Headroom
===========

The stack of the N1 branch (P1, PC1, NU1, NC1, N1 and N4) is the tallest of
the core. The table below gives VDS, VDSsat and their difference for each
device of the core branches and of the worst output stacks at ss, 0 C and
1.62 V with the trim at the reset code (``make headroom``, bench
``headroom``, ss_cold, code 3, schematic, recorded in ``runs/headroom.txt``). PMOS values are magnitudes, and a series
string is given by its unit at the drain end.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device
     - VDS
     - VDSsat
     - Margin
   * - N1 branch, P1
     - 0.292 V
     - 0.105 V
     - 0.187 V
   * - N1 branch, PC1
     - 0.880 V
     - 0.051 V
     - 0.828 V
   * - N1 branch, NU1
     - 0.195 V
     - 0.038 V
     - 0.157 V
   * - N1 branch, NC1
     - 0.115 V
     - 0.038 V
     - 0.078 V
   * - N1 branch, N1
     - 0.102 V
     - 0.039 V
     - 0.064 V
   * - N1 branch, N4 drain-end unit (triode)
     - 0.018 V
     - 0.257 V
     - -0.238 V
   * - N3 branch, P3
     - 0.289 V
     - 0.105 V
     - 0.184 V
   * - N3 branch, PC3
     - 0.435 V
     - 0.052 V
     - 0.383 V
   * - N3 branch, N3 drain-end unit
     - 0.715 V
     - 0.105 V
     - 0.610 V
   * - Sink, load diode
     - 1.078 V
     - 0.065 V
     - 1.014 V
   * - Sink, NSC0
     - 0.245 V
     - 0.041 V
     - 0.204 V
   * - Sink, NS0 drain-end unit
     - 0.243 V
     - 0.130 V
     - 0.114 V
   * - PMOS reference, PR drain-end unit
     - 0.243 V
     - 0.200 V
     - 0.044 V
   * - PMOS reference, PRC
     - 0.599 V
     - 0.044 V
     - 0.555 V
   * - PMOS reference, NLC
     - 0.398 V
     - 0.041 V
     - 0.357 V
   * - PMOS reference, NL drain-end unit
     - 0.245 V
     - 0.130 V
     - 0.115 V
   * - Source, PS0 drain-end unit
     - 0.244 V
     - 0.200 V
     - 0.044 V
   * - Source, PSC0
     - 0.742 V
     - 0.044 V
     - 0.698 V
   * - Trim leg, XPL
     - 0.278 V
     - 0.105 V
     - 0.173 V
   * - Trim leg, always-on cascode unit XPC0
     - 0.563 V
     - 0.045 V
     - 0.519 V
   * - Trim leg, steered unit XT0
     - 0.344 V
     - 0.045 V
     - 0.300 V
   * - Trim leg, switch of XT0 (on)
     - 0.219 V
     - 0.048 V
     - 0.171 V

The N1 branch spends 0.292 + 0.880 + 0.195 + 0.115 + 0.102 V and about 36 mV of
VS, which is the whole 1.62 V. PC1 carries the slack, so a lower supply
first takes it from PC1. N4 works in triode by design. N1 and NC1 are in
weak inversion, where saturation needs about 4 UT (94 mV at 0 C) rather
than the BSIM VDSsat shown, so by that rule N1 keeps 8 mV and NC1 21 mV.
The smallest margins in saturation are those of the lvt PMOS reference and
source units, 44 mV each. In the trim leg the gate of an on switch sits
at VSS, so with a few nA it works near threshold, holds the drain of its
unit about 0.22 V above ``nb`` and leaves the unit 0.30 V of margin. XPL
keeps 0.173 V, about the margin of P1 in the core.

At code 7 the output mirrors carry 1.29 times their reset-code current,
and the lvt PMOS reference and source units, whose gate drive the
``pmos_mirror_overdrive`` row keeps high, reach the edge of saturation.
Their margins are given in the next table (same record, codes 3 and 7 at
ss_cold and ff_hot). The trim leg's own margins change by less than 30 mV
between the codes.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Device
     - ss_cold, code 3
     - ss_cold, code 7
     - ff_hot, code 3
     - ff_hot, code 7
   * - PMOS reference, PR drain-end unit
     - 43.6 mV
     - -0.3 mV
     - 44.4 mV
     - -5.9 mV
   * - Source, PS0 drain-end unit
     - 44.5 mV
     - 0.2 mV
     - 49.2 mV
     - -1.6 mV

The reference and source units sit under equal cascodes, so they reach
the edge together and their ratio moves by less than 0.2 % between codes 3
and 7 at every corner. The line regulation rises from 0.42 to 0.50 %/V at
ss_cold at code 7 (bench ``line`` on a one-off copy with the lines at
code 7, whole extracted IP).


7. Supply sensitivity
=====================

7.1 At 1 MHz
------------

At 1 MHz the response of an output current to supply ripple is set by the
capacitance at the output node. A capacitance that carries the ripple draws
2 pi f C per volt, which is 6.19 %/V per fF of a 101.5 nA output, so 1.62 fF
alone reaches the 10 %/V of ``supply_sensitivity_stretch``. The sink
output follows VDD through its load diode, so capacitance to VSS, or to
``nc``, which its filter holds to VSS, counts. The source output is held
near VSS by its load diode, so capacitance to VDD, to the n-well and to
``pc`` counts. Adding 1.5 fF to the counting side raised the figure by
9.17 %/V on the sink and 9.22 %/V on the source, and 10 fF on the other
side changed it by at most 0.2 %/V. The contributions were found by
``.ac`` runs at tt, 1.62 V and 27 C on the schematic, each removing or
adding one capacitance (``make supply-capacitance``, bench
``supply_capacitance``, recorded in ``runs/supply_capacitance.txt``).
They are given in the next table, each as the change of the figure and
the capacitance that change stands for. The third row of each output is
what removing the rows above it leaves. The schematic carries no wiring,
which the extraction supplies (section 10).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Capacitance
     - C
     - Sensitivity
   * - Sink, pin of the load (to VSS)
     - 1.95 fF
     - 12.1 %/V
   * - Sink, NSC0 drain junction, area and perimeter
     - 0.68 fF
     - 4.2 %/V
   * - Sink, NSC0 overlap to ``nc`` and gate-edge junction, the rest
     - 0.88 fF
     - 5.4 %/V
   * - Sink, total (bench ``supply_ac``)
     - 3.46 fF
     - 21.4 %/V
   * - Source, PSC0 drain junction to the n-well, area and perimeter
     - 1.85 fF
     - 11.5 %/V
   * - Source, pin to VSS
     - 0.003 fF
     - 0.0 %/V
   * - Source, PSC0 gate-edge junction and overlap to ``pc``, the rest
     - 2.07 fF
     - 12.8 %/V
   * - Source, total (bench ``supply_ac``)
     - 3.92 fF
     - 24.2 %/V

On the whole extracted IP the same bench reads 24.1 to 24.7 %/V on the
sinks and 30.2 to 30.9 %/V on the sources at tt and 1.62 V (``signoff run
signoff/spuribias.toml``), because the drawn output nets add their wiring
to the counting side, 0.3 to 0.5 fF on a sink (to VSS and ``nc``) and
about 1 fF on a source (to VDD and ``pc``). The sink cannot meet 10 %/V
under the standard loads, because their 2 fF pin gives 12.1 %/V on its
own. NSC0 (W = 2,
L = 0.5 um) has 1.02 fF of drain junction and 0.49 fF of drain overlap at
its operating point, and PSC0 (W = 8, L = 0.5 um) 3.00 fF and 0.59 fF, so
on the source PSC0 makes almost all of the figure. A smaller PSC0 would
lower it, but needs a larger gate drive and takes drain voltage from PS0,
which keeps 44 mV at ss_cold (section 6). No smaller cascode has been run
against the rows. The stretch row therefore stays missed at 31.1 %/V
(ss_cold, 1.62 V, whole extracted IP), bound by the load's own pin on the
sinks. With the 9 pF filter on ``nb`` of the previous revision the worst
figure was 29.0 %/V, at ff_hot and 1.62 V (bench ``supply_ac``, whole
extracted IP). The filter moves the 1 MHz
figure only a little, through the ripple that ``nb`` still passes at
1 MHz, which partly cancels the output node's own (design note 10.4).

7.2 From 10 Hz to 10 MHz
------------------------

Own row ``supply_peak`` holds the largest sensitivity of ``isnk0`` and
``isrc0`` over 100 Hz to 1 MHz, relative to the DC output, to 25 %/V at
every corner and both supply ends. The worst figure is 31.1 %/V, on the
source at ss_cold and 1.62 V at 1 MHz (``signoff run
signoff/spuribias.toml``, bench ``supply_ac``, whole extracted IP). At
every corner and supply the 1 MHz figure is the largest in the band, so
the row is missed for the reason of section 7.1 and stands in
``signoff/pending``. The hump between 1 and 300 kHz reaches at most
21.1 %/V, on the sink at ss_cold and 1.62 V near 20 kHz. Outside the
locked corners the hump reaches 22.5 %/V at ss with low res and cap and
at ff and 0 C, and the 1 MHz figure 33.4 %/V at ff and 0 C (``make
crossings``, bench ``supply_ac``, recorded in ``runs/crossings_cap.txt``
and ``runs/crossings.txt``). The
sensitivity at the three corners at 1.62 V, where it is highest, is shown
below (``make plots``, bench ``supply_ac``, same netlists).

.. image:: supply_ac_corners.png

Each part of the curve is set by one net, as the next table gives, with
the sink and the source at ss_cold and 1.62 V (same run).

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - Band
     - Set by
     - Sink
     - Source
   * - 10 to 100 Hz
     - the loop's own regulation through the cascoded N1 and P branches,
       as the line regulation at DC
     - 0.35 to 0.41 %/V
     - 0.47 to 0.52 %/V
   * - 100 Hz to 10 kHz
     - ``pg``: its capacitance to VSS (NU1's drain and the wiring, 41 fF)
       draws ripple into the loop's slow node, which XPL passes to the
       trim leg; 20 dB a decade
     - 0.41 to 17.2 %/V
     - 0.52 to 17.4 %/V
   * - 10 to 200 kHz
     - ``nb``: its 3.6 pF filter against the reference diode's 1 uS, a
       pole near 45 kHz; the sources follow through the leg into ``pb``
     - 21.1 %/V at 20 kHz, 6.5 %/V at 200 kHz
     - 20.1 %/V at 16 kHz, 6.6 %/V at 200 kHz
   * - 200 kHz to 10 MHz
     - the output node's capacitance to the rail that carries the ripple
       (section 7.1); 20 dB a decade
     - 6.2 to 249 %/V
     - 8.5 to 300 %/V

The hump follows ``pg``'s capacitance to VSS. Its cause was shown by
adding capacitance from ``pg`` to VSS in the ac analysis alone, on the
whole extracted IP at ss_cold and 1.62 V (``make pg-hump``, bench
``pg_hump``, ``runs/pg_hump.txt``), with the results in the next table.
The 41.5 fF of the drawn IP are 23.1 fF of wiring (``make
output-capacitance``) and 18.4 fF of drain junctions of NU1 and the
start-up's injector (``make node-charge``). ``pg`` also has 10.0 fF to
``n3g`` and 4.7 fF to ``ng``, both held near VSS.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - ``pg`` to VSS
     - Hump, 1 to 300 kHz
     - Peak, 100 Hz to 1 MHz
   * - halved, 20.7 fF taken away
     - 16.2 to 17.0 %/V
     - 31.1 %/V
   * - as drawn, 41.5 fF
     - 20.1 to 21.1 %/V
     - 31.1 %/V
   * - 30 fF added
     - 25.8 to 27.2 %/V
     - 31.1 %/V
   * - 230 fF added
     - 63.2 to 66.7 %/V
     - 66.7 %/V

The hump grows by about 0.2 %/V per fF of ``pg`` to VSS, and with the
old 230 fF back it would pass the 1 MHz figure by far. The slope is
steeper than the 0.12 %/V per fF of the 9 pF filter, because the 3.6 pF
filter on ``nb`` passes more of the ripple that ``pg`` takes in.

With the 230 fF of the previous revision the hump peaked at 32.8 %/V
behind a 9 pF filter, and with 0.8 pF at 49.2 %/V (bench ``supply_ac``,
ss_cold, 1.62 V, design note 9.3).

8. Drift
========

The loop current goes as beta4 times UT squared times rho squared, so as
T^(2 - m) with the mobility exponent m near 1.5 (section 3.1). In the kit's
model for L = 8 to 20 um and W = 1 to 3 um the mobility temperature
exponent grows with the width, as ute + wute / W, from about -1.32 at
W = 1 um to -1.56 at W = 1.5 um. The N3/N4 units were therefore widened
from W = 1, L = 13.5 um to W = 1.5, L = 20 um, which keeps the string counts
and almost the same W/L. Three unit geometries were tried, each on the
schematic with the bench of every transistor row at that row's corners
(``doc/design_notes.rst``, notes 8.1 to 8.3). They are compared in the next
table, with the worst value over the corners.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - N3 + N4 units
     - Drift
     - startup_time
     - restart_time
     - Outcome
   * - 8 + 2 of W = 1, L = 13.5 um
     - 10.58 %
     - 65.7 us
     - 65.8 us
     - before
   * - 8 + 2 of W = 1.5, L = 20 um
     - 8.42 %
     - 69.2 us
     - 70.1 us
     - kept
   * - 16 + 4 of W = 3, L = 20 um
     - 6.56 %
     - 99.4 us
     - no restart at ss_cold
     - reverted
   * - 12 + 3 of W = 2, L = 20 um
     - 7.67 %
     - 87.6 us
     - 89.0 us
     - reverted

The wider units keep beta4 only with more of them in series, and the gate
area that they put on ``n3g`` slows the start-up. At W = 3 um the loop no
longer restarted after the 2 ms outage at ss_cold and 1.62 V, and at
W = 2 um the start-up lost 18 us of its margin for 0.75 % of drift. With the
kept units ``drift_stretch`` was met at 8.42 % (bench ``drift``, tt,
1.62 V, extracted core, start-up and cascode), and on the whole extracted
IP, with the trim leg at the reset code, it is met at 8.71 % (same
bench). That is 0.2 % above the 8.50 % before the core cascodes were
shrunk, because at tt N1's drain moves from 1.0 mV below N2's at 0 C to
0.4 mV above it at 70 C (design note 10.3, bench ``core_alone`` of
``signoff run signoff/spuribias_core.toml``, extracted core). The curve is shown in
section 2. The unit area went from 13.5 to 30 um2 and the loop from 93.8 to
101.3 nA on the schematic.

9. Differences from the published design
========================================

The loop is the one of Oguey and Aebischer, "CMOS Current Reference without
Resistance" (section 2, Fig. 1b). Its design example (section 4, Table 1)
is a 10 nA reference in a 2 um technology. The differences of spuribias are
given in the next table, each with its reason.

.. list-table::
   :header-rows: 1
   :widths: 16 26 26 32

   * - Item
     - Published example
     - spuribias
     - Reason
   * - Current
     - 10 nA
     - 101 nA at tt (100 nA nominal)
     - The specification asks for 100 nA a output. The current is set by
       the N3/N4 lengths, with no output gain.
   * - K1
     - 6, N1 of six W = 100, L = 4 um units over one
     - 4, N1 of 16 and N2 of 4 units of W = 100, L = 0.15 um
     - Only the L = 0.15 um bin of nfet_01v8 gives VS within 3 % of
       UT ln K1 at tt. The other lengths give 11 to 27 % more, because the
       kit's weak-inversion slope is not one plus its body-effect slope
       (design note 1.1). Four N2 units take the middle of a 4 x 5 common
       centroid.
   * - K2
     - 4, from P3 of four P1 units, with N3 = N4
     - 4, from N3 of eight and N4 of two units in series, with P3 = P1
     - Every PMOS of the core is then one unit and every branch carries the
       loop current, so the mirror has one unit geometry to match.
   * - N3/N4 length
     - single devices of W = 4, L = 710 um
     - strings of W = 1.5, L = 20 um units, 160 and 40 um in all
     - The kit's nfet_01v8 bins end at L = 20.2 um, so long devices are
       series strings of one unit (finding 2 of ``doc/design_review.rst``).
       The unit length was cut from 17.5 to 13.5 um to bring the loop from
       77 to 94 nA (design note 2), and the unit was then widened to
       W = 1.5 um at L = 20 um for the drift (section 8).
   * - Mirrors
     - single PMOS mirror P1 to P3, no cascodes
     - low-voltage cascodes on every PMOS of the core, two NMOS cascodes
       over N1 and one over N2, outputs through cascoded reference diodes
       with MIM filters
     - At L = 0.15 um the pair's DIBL turns the supply into VS, so N1's
       drain is held by two cascodes (design notes 1.2 and 1.3). The
       filters and the reference diodes keep 1 MHz supply ripple off the
       outputs (finding 5). ``pg``'s capacitance to VSS, held to 41 fF,
       and the 3.6 pF on ``nb`` keep the loop's ripple between 1 and
       300 kHz under the 1 MHz figure (design notes 9.3 and 10.4).
   * - Start-up
     - none given; the zero-current crossing of Fig. 2 is left to the
       circuit
     - a latch that injects into ``pg`` until N3 carries 25 to 60 nA, then
       removes its own pull-up, and stays released only while the cascode
       bias on ``pc`` runs
     - Without a start-up the loop can rest at zero current, and after a
       short outage or a dip it can sit near zero with the latch released.
       The latch draws at most 0.53 nA once released (design notes 3.1 to
       3.8).
   * - Slope factor
     - n squared in the current, equation (5)
     - a of N3/N4 to the first power, and rho of the pair
     - With N3 written as beta3 / (2 a) (VG - VT)^2 and N4 as
       beta4 (VG - VT - a VS / 2) VS, a enters the closed form once. The
       pair's own slope factor on the short bin does not follow the loop
       (finding 10 of ``doc/design_review.rst``).

The published measurements follow beta4 as T^-m with m = 1.5 (section 5).
The fits of section 3.1 give m = 1.54 to 1.60 on the kit's devices with
the W = 1.5 um units of N3/N4, so the current still rises as about T^0.43
times rho squared, which is the 8.5 % drift of section 2 (section 8).

10. Layout
==========

Each drawn block is a Magic Tcl script under ``layout/`` that places the
kit's generated devices and joins them with straight wires (``make
layout``). Each has its own configuration ``signoff/CELL.toml``, which runs
the kit's DRC decks, LVS against the schematic, the extraction and one row
on the block alone at the three corners. The drawn blocks are listed below
with the figures of the last run of each (``signoff run
signoff/CELL.toml``, extracted netlist, worst over tt, ss_cold and
ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 30 20

   * - Block
     - Area
     - Wiring
     - Own row
     - Worst
   * - ``spuribias_core``
     - 10 900 um2
     - 1 193 fF
     - ``loop_current``, 70 to 140 nA, and ``pair_vds_match``, at most
       2 mV
     - 96.2 nA (ff_hot), 3.20 mV (ff_hot, 70 C), missed
   * - ``spuribias_startup``
     - 3 932 um2
     - 429 fF
     - ``startup_kick``, at least 300 nA, and ``startup_release``, at most
       1 nA
     - 642 nA, 0.53 nA
   * - ``spuribias_cascode``
     - 5 264 um2
     - 508 fF
     - ``cascode_headroom``, at least 0.05 V
     - 0.115 V (ss_cold)
   * - ``spuribias_outputs``
     - 10 759 um2
     - 755 fF
     - ``outputs_ratio``, each output over a 100 nA input leg, 0.97 to
       1.02
     - 0.992 (ss_cold)
   * - ``spuribias`` (top level, ``signoff/spuribias_top.toml``)
     - 36 899 um2
     - 3 106 fF
     - ``output_spread``, spread of the six outputs, at most 2 %
     - 0.10 % (ff_hot)

In the core, the 20 pair units form a common centroid of 4 rows of 5, with
the four N2 units in the two inner positions of the two middle rows, a
dummy at each row end and p-tap strips between the rows. The seven
cascode units stand in one row beside the array, NU1's three next to the
metal3 bus, so that ``pg``'s track to their drains stays short. The eight
NCE units and the N3/N4 units are turned, NCE's at a 3.1 um pitch beside
the cascodes, N3/N4's with N4's two units in the middle and a dummy at
each end. P1 and P2 sit side by side in the middle of the PMOS row, and
P4 and P5 each stand as two W = 1.25 um units one above the other in the
slot of a W = 5 um unit.

In the start-up, the NMOS row holds the injector pair and the N3 copy,
each between dummies, then the inverters and the seven w capacitors, and
the PMOS row the hold, the four string units and a dummy, then the two
switch units, the inverters and the y capacitor. The hold stands first in its row, beside
the ``pc`` pin, so that ``pc``'s track stays short and clear of the
latch's nodes, whose capacitance from ``pc`` would raise the 1 MHz figure
(design note 3.7).

In the outputs block, XPL stands at the left end of the row of eighteen
splitter units, which share one unbroken n-well with a dummy at each end.
The seven switched units are spread through the row, tn0's unit next to
the centre and each following line on the other side, one slot further
out, so that a gradient along the row does not pile up along the code. The
seven steering PMOS and the seven dump NMOS stand in rows of their own
under their units, so no switched unit sees a well edge that an always-on
unit lacks. ``po`` is one metal1 row under the units. The NMOS reference
and the NL leg form a cross-coupled group of four in the two middle rows
of the NMOS mirror, with the sinks on either side and dummy rows at both
ends; the lower half of the rows is mirrored about the row axis, with the
current in the same direction. The PMOS reference sits between the two
sources, with dummy rows at both ends. The output cascodes stand at the
right edge beside their pins, a sink wire runs over an n-well tied to VDD
and a source wire over p-tap. The two 30 um MIM units of ``nb`` sit in the
lower left of the block, and the 20 um unit of ``pb`` and the 10 um units
of ``nc`` and ``pc`` above them, with only metal1 and metal2 wiring under
them and no output net.

The top level places the core at its origin and the outputs block to its
right, with XPL on the side nearest P1, and runs ``pg``, ``pc``, ``nc``
and ``n3g`` in a channel of metal2 tracks above both, under the start-up
and the cascode bias. ``pg`` and ``pc`` take the two lower tracks, over an
n-well that overlaps the outputs block's well under its VDD rail, and the
cascode bias's n-well runs under its whole ``pg`` bus, so that ``pg``'s
wiring adds little capacitance to VSS (section 7.2). Pins on the left edges reach metal3 risers, and the
block rails reach a VDD and a VSS strap of metal2 on the left edge. Its
outline runs from (-8.5, 0) to (305.8, 117.4) um, 314.3 by 117.4 um, and
its pins are given in the next table. Every pin is a metal2 label in the
top cell. The trim register is a separate macro of 60 by 60 um from the
stock flow (section 2.5), whose ``trim_n[6:0]`` drive ``tn0..tn6``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Pin
     - Edge
     - Centre, um
   * - VDD
     - left
     - (-6.0, 116.9), on a strap the full height of the IP
   * - VSS
     - left
     - (-8.0, 0.5), on a strap the full height of the IP
   * - isnk0 to isnk3
     - right
     - (305.5, 20.1), (305.5, 17.3), (305.5, 8.9), (305.5, 6.1)
   * - isrc0, isrc1
     - right
     - (305.5, 72.0), (305.5, 65.6)
   * - tn0 to tn6
     - bottom
     - x = 215.6, 209.8, 221.4, 204.0, 227.2, 198.2, 233.0 at y = 0.35

Each output net has a budget of 1.5 fF of wiring, from its cascode's drain
to its pin, to the rail that carries the supply ripple into it: VSS for a
sink and VDD with the n-well for a source. The extracted capacitance of
each output net and of ``po`` is given in the next table (``make
output-capacitance``, Magic's extraction of the whole IP by ``signoff
extract``, ``runs/output_capacitance.txt``). The last column sums the
capacitance to every other net, most of it to the cascode's own source and
to ``nc`` or ``pc``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Net
     - To VSS
     - To VDD
     - To other nets
   * - isnk0
     - 0.187 fF
     - 0.520 fF
     - 0.623 fF
   * - isnk1
     - 0.122 fF
     - 0.483 fF
     - 0.716 fF
   * - isnk2
     - 0.128 fF
     - 0.513 fF
     - 0.625 fF
   * - isnk3
     - 0.232 fF
     - 0.470 fF
     - 0.543 fF
   * - isrc0
     - 0.137 fF
     - 0.763 fF
     - 1.157 fF
   * - isrc1
     - 0.345 fF
     - 0.621 fF
     - 1.200 fF
   * - ``po``
     - 0.244 fF
     - 5.728 fF
     - 6.289 fF
   * - ``pg``
     - 23.1 fF
     - 98.4 fF
     - 50.4 fF

The sinks keep at most 0.24 fF to VSS and the sources at most 0.77 fF to
VDD. ``po`` has 12.3 fF in all against the 5 fF of wiring that its
schematic once carried to VSS, but only 0.24 fF of it goes to VSS, and
most of the rest lies inside the kit's device cells (design note 6.4).
``pg``'s wiring to VSS, 23.1 fF, is within the 60 fF that the node may
carry to VSS with its junctions (41.5 fF in all, section 7.2).

The planted layout fault of the core, a wire across one N4 unit in the
core's script alone, is caught by the core's LVS. The pictures below are
drawn by ``make layout-plots`` from the GDS files.

.. image:: layout_top.png

.. image:: layout_outputs.png

.. image:: layout_core.png

.. image:: layout_startup.png

.. image:: layout_cascode.png

.. ===========================================================================
.. design_review.rst    findings against the plan and their cover
.. ===========================================================================

=============================
spuribias design review table
=============================

1. Findings
===========

The plan was worked through by hand at its worst corners before any circuit
was drawn, and later by a second pass over the plan and the specification.
Each finding below was fixed in the circuit or the benches. The last column
names the bench and corner in this project that shows the fix, all of them
run on the schematic with the kit's models.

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
     - NC1/NC2 cascodes gated from the core's own diode ``ncg``, L = 8 um,
       and a second cascode NU1 above NC1 on ``ncu``. Worst line regulation
       over the corners is 0.31 %/V.
     - ``line`` at every corner, ``powerup`` at 1.98 V
   * - 2
     - Every nfet_01v8 and pfet_01v8 bin ends at L = 20.2 um, so a single
       long N4, N3 or output device has no model.
     - high
     - Series strings of one unit of at most 20 um (N3 eight units, N4 two,
       each W = 1, L = 13.5 um, and output devices two units of L = 20 um).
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
       that budget assumed, and its recomputed budget waits for the
       datasheet. The 30-sample run reads 5.6 % for both.
     - ``mismatch``, 30 samples at tt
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
       leaves 52 mV of margin on the reference at ss_cold and 1.62 V.
     - own row ``pmos_mirror_overdrive`` (``inversion`` at every corner),
       ``headroom`` at ss_cold (``runs/headroom_ss_cold.txt``)

2. Cases found later
====================

The start-up of the plan gated its pull-up from ``ng``. In the first cut the
supply ramp lifted the floating ``ng``, the shut-off clamped the kick node at
0.5 V and ``pc`` stayed at the supply, so the loop never started. The
pull-up was then gated from the N3 diode, whose gate area coupled that node
up during the ramp and delayed the start at ss_cold to 127 us. The current
start-up is described in ``doc/design_notes.rst``. It adds the port ``n3g``
to the core and the start-up. The ``[[fault]]`` with the injector's gate
tied off shows that the loop does not start without it.

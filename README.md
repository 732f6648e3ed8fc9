# spuribias

spuribias is a resistorless 100 nA bias generator for SKY130. It runs from one
supply of 1.62 to 1.98 V over 0 to 70 C, sinks 100 nA into each of four NMOS
outputs and sources 100 nA from each of two PMOS outputs. The current is set
by an Oguey-Aebischer loop, in which the resistor of the weak-inversion loop
is replaced by nfet_01v8 N4 in triode, gated by the diode-connected N3. The
current then depends on n, beta, the thermal voltage squared and a device
ratio, and not on threshold. A 3-bit trim, held by a small register
(`logic/spuribias_trim.sv`), scales all six outputs in steps of one
fourteenth of the reset-code current.

## 1. Blocks

The IP contains four leaf blocks, wired by the top level `spuribias` as shown
below. Every block is a SPICE subcircuit under `cells/` and is drawn in
Magic (`layout/`), and the top level joins the four drawn blocks.

```
VDD ──┬───────────────┬────────────────────┬──────────────────────────┐
      │               │                    │                          │
 ┌────┴─────┐   pg  ┌─┴──────────────┐  pg ┌┴──────────────┐ pg pc nc ┌┴─────────────────┐
 │ startup  ├──────►│ core           ├────►│ cascode       ├─────────►│ outputs          ├─► isnk0..3
 │          │◄──────┤ N1/N2  N3/N4   │◄────┤ bias          │          │ trim leg, nb, pb ├─◄ isrc0..1
 └────┬─────┘   n3g │ P1..P5 PC1..5  │  pc └┬──────────────┘          │ + MIM            │
      │             └─┬──────────────┘      │                         └┬──────────▲──────┘
VSS ──┴───────────────┴─────────────────────┴──────────────────────────┘          │ tn0..tn6
                                                                        ┌──────────┴──────┐
                                              rst_n, load, code[2:0] ──►│ spuribias_trim  │
                                                                        │ (logic)         │
                                                                        └─────────────────┘
```

The function of each block is given in the next table.

| Block | Ports | Function |
|---|---|---|
| `spuribias_core` | VDD VSS pg pc ng n3g | N1 (16 units) and N2 (4 units) of W = 100, L = 0.15 um in weak inversion, under NC1/NC2 cascodes (W = 10 and 9.4, L = 2 um) gated from the core's own diode, with a second cascode NU1 above NC1. The cascode gates come from diodes on a quarter of the loop current. N3 (eight units) and N4 (two units) of W = 1.5, L = 20 um. P1 to P5 on `pg` with low-voltage cascodes on `pc`, P4 and P5 at a quarter of P1's current. `ng` is brought out for probing only. |
| `spuribias_startup` | VDD VSS pg n3g pc | A latch, held armed by a current-starved pull-up, keeps an injector on `pg` until two N3 units on `n3g` release it. Released, it has turned its own pull-up off and draws leakage only. Its released state is held through a high-threshold copy of the cascode bias on `pc`, so it lasts only while the loop runs, and a short outage or a dip of the supply re-arms it. |
| `spuribias_cascode` | VDD VSS pg pc nc | An uncascoded leg on `pg` feeds the stacked NMOS diode on `nc`. An NMOS leg on `nc` pulls the stacked PMOS diode on `pc`. Both legs run at a quarter of the loop current. |
| `spuribias_outputs` | VDD VSS pg pc nc tn0..tn6 isnk0..3 isrc0..1 | The trim leg, one device on `pg` whose current is split by eighteen cascode units, seven of them steered into `nb` or dumped by `tn0..tn6`. Reference diodes on `nb` (nfet_01v8) and `pb` (pfet_01v8_lvt), four cascoded sinks, two cascoded sources, and cap_mim_m3_1 filters of 3.6 pF on `nb`, 0.8 pF on `pb` and 0.2 pF on `nc` and `pc`. |
| `spuribias_trim` | rst_n load code[2:0] trim_n[6:0] | The trim register in SystemVerilog, outside the analog top level. Its outputs drive `tn0..tn6`. |

## 2. Trim

Untrimmed, the current of a part spreads with process and mismatch, over
88.2 to 121.2 nA in 30 samples at each extreme corner (`make
mismatch-corners`, bench `powerup`, ss_cold and ff_hot, whole extracted
IP, `runs/mismatch_corners.txt`). The trim scales the leg that feeds the output
mirrors, and with it all six outputs, to (11 + code) / 14 of the current
at code 3, from 11/14 at code 0 to 18/14 at code 7. The leg is one PMOS
device on `pg` of eighteen fourteenths of P1's W/L, whose current is split
by eighteen equal cascode units. Eleven always feed the NMOS reference
diode, and seven are steered into it or dumped to VSS, each by a PMOS and
NMOS pair on its line `tn0..tn6`. A unit is on with its line low.

The lines come from the register `spuribias_trim`, which has no clock of
its own. The rising edge of `load` captures `code`, and `rst_n` low resets
every flip-flop asynchronously to code 3. The register is simulated in
Icarus Verilog and inside ngspice, and is placed and routed by the kit's
stock OpenROAD flow for sky130hd (`logic/flow.sh`, `make flow`) into a
block of 60 by 60 um. Its ports are given in the next table.

| Port | Direction | Function |
|---|---|---|
| `rst_n` | input | asynchronous reset, active low, to code 3 (`trim_n[0..2]` low, `trim_n[3..6]` high) |
| `load` | input | the rising edge captures `code` |
| `code[2:0]` | input | trim code 0 to 7, held steady around the rising edge of `load` |
| `trim_n[6:0]` | output | `trim_n[k] = !(code > k)`, to `tn0..tn6` of `spuribias` |

The chip must hold `rst_n` low through power-up, until VDD has reached
1.62 V. Without that reset the register powers up in an unknown state and
the seven lines may hold any pattern, so the output current is unknown
within 11/14 to 18/14 of its reset value. The top level `spuribias` has the
pins VDD, VSS, `isnk0..3`, `isrc0..1` and `tn0..tn6`. Every row of the
specification is judged at the reset code, with `tn0..tn2` at VSS and
`tn3..tn6` at VDD.

The trim rows are the project's own, in `signoff/spuribias.toml`. The
`trim` bench powers the whole circuit up with the register running in
ngspice through d_cosim, releases the reset, loads the codes 0 to 7 in
turn and compares `isnk0` after the reset with a second instance whose
lines are held at code 3. The rows and their worst figures over the three
corners are given in the next table (`signoff run signoff/spuribias.toml`,
whole extracted IP).

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| trim_step | each step 5.5 to 9 % of the code-3 current, on `isnk0` and `isrc0` | 7.17 to 7.29 % | ff_hot, ss_cold | `trim` |
| trim_range_code0 | code 0 at most 0.82 of code 3 | 0.785 | ff_hot | `trim` |
| trim_range_code7 | code 7 at least 1.25 of code 3 | 1.289 | ff_hot | `trim` |
| trim_reset | within 1 % of the held code 3 | 0.0000017 % | ff_hot | `trim` |
| trim_logic | no failure of the register's self-checking testbench | 0 of 931 checks | RTL | `trim_logic` |
| trim_logic_reset | no X or Z output with reset asserted before any `load` | 0 | RTL | `trim_logic_reset` |
| trimmed_error | `isnk0` of a part trimmed at 27 C within 4.5 % of 100 nA | 3.98 % | ss, 30 samples | `trimmed` |
| trimmed_output_error | every output of a trimmed part within 10 % of 100 nA | 7.08 % | tt, 30 samples | `trimmed` |
| model_trim_agreement | model against circuit at codes 0 and 7, at most 5 % | 4.07 % | ff_hot, 70 C | `model` |
| flow_setup_slack_slow, _fast | no negative setup slack, `load` at 50 MHz | 8.06 ns, 9.16 ns | slow, fast Liberty | `flow` |
| flow_hold_slack_slow, _fast | no negative hold slack | 0.528 ns, 0.159 ns | slow, fast Liberty | `flow` |
| flow_drc, flow_antenna | no routing or antenna violation | 0, 0 | routed layout | `flow` |
| logic_leakage | at most 20 nW | 0.168 nW | tt Liberty | `flow` |

Every step is positive, so the code is monotonic. The two testbenches run
in Icarus Verilog and have no corner, so they are judged once, as is the
flow, which reads its own slow, fast and tt Liberty files. The `trimmed`
bench steps each of 30 mismatch samples a process through the eight codes
at 27 C and keeps the code that brings `isnk0` nearest 100 nA. Held at that
code, a trimmed part drifts to 9.19 % on `isnk0` and 10.7 % on its worst
output at 70 C, and at most 7.17 % and 10.9 % at 0 C (`make trimmed-drift`,
bench `trimmed`, tt, ss and ff, whole extracted IP,
`runs/trimmed_drift.txt`), so the 4.5 % holds at the trim temperature
only. Trimmed at ss and 70 C, every sample of 30 comes within 4.5 %
(worst 4.39 %), three of them at code 0, the bottom of the range (datasheet
section 2.4). A load with the code unchanged costs 0.66 pJ, and
the register's leakage is 0.015 % of the IP's power (bench `flow`, tt
Liberty, routed layout with the flow's parasitics). Datasheet sections 2.2 to
2.5 give the ratio of each code at every corner, the trimmed accuracy, the
drift of a trimmed part and the register's timing. The planted
fault `tests/faults/trim_reset_code4.patch` makes the register reset to
code 4. It leaves `isnk0` 7.21 to 7.23 % above the held instance over the
three corners, which fails `trim_reset`, and makes 121 of the testbench's
checks fail, which fails `trim_logic`. At the reset code `isnk0` and
`isrc0` lie within 0.46 % of P1's own current at 0, 27 and 70 C at every
corner (`make trim-reset-current`, bench `trim_reset_current`, schematic,
`runs/trim_reset_current.txt`, budget 3 %). At ff_hot and 1.98 V the
seven off switches leak 9.9 pA at code 0 and 12.6 pA at code 7, at most
0.013 % of the output (`make trim-leakage`, recorded in
`runs/trim_leakage.txt`, budget 0.5 %).

## 3. Results

The figures below come from `signoff run signoff/spuribias.toml` at the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high res and cap) and
ff_hot (ff, 1.98 V, 70 C, low res and cap). The whole IP is simulated from
the netlist that signoff extracts from its layout (capacitance only), which
holds the four drawn blocks and the wiring between them. `startup_idle`
reads the start-up's currents on a second, drawn start-up that sees the
IP's own supply, `n3g`, `pc` and `pg`. Each output is loaded by a diode-connected
W = 4, L = 4 um device, and the trim lines are held at the reset code 3. The
trim rows are given in section 2. The datasheet, `doc/datasheet.rst`, gives the same
table with the model, the device laws, the mismatch budget, the headroom and
the supply sensitivity behind it.

| Row | Limit | Worst | Where | Netlist | Bench |
|---|---|---|---|---|---|
| iout_typical | 70 to 140 nA | 101.65 nA | tt | extracted | `powerup` |
| iout | 70 to 140 nA | 95.9 nA | ff_hot, 1.62 V | extracted | `powerup` |
| startup_time | at most 100 us | 64.6 us | ff_hot, 1.62 V | extracted | `powerup` |
| stability | at most 50 us | 18.9 us | ss_cold | extracted | `step` |
| line_regulation | at most 2 %/V | 0.42 %/V | ss_cold | extracted | `line` |
| supply_sensitivity | at most 40 %/V | 31.1 %/V | ss_cold, 1.62 V | extracted | `supply_ac` |
| supply_sensitivity_stretch | at most 10 %/V | 31.1 %/V, missed | ss_cold, 1.62 V | extracted | `supply_ac` |
| drift | at most 20 % | 8.7 % | tt, 1.62 V | extracted | `drift` |
| drift_stretch | at most 10 % | 8.7 % | tt, 1.62 V | extracted | `drift` |
| mismatch_sink | sigma/mean at most 0.08 | 0.048 | tt, 30 samples | extracted | `mismatch` |
| mismatch_source | sigma/mean at most 0.08 | 0.049 | tt, 30 samples | extracted | `mismatch` |
| power | at most 2 uW | 1.15 uW | tt | extracted | `power` |
| weak_inversion_law | at most 5 % | 2.3 % | tt | extracted | `laws` |
| strong_inversion_law | at most 5 % | 2.7 % (N4) | tt | extracted | `laws` |
| model_agreement | at most 5 % | 3.7 % | ff_hot, 70 C | extracted | `model` |
| pmos_mirror_overdrive (own row) | at least 0.2 V | 0.238 V | ss_cold | extracted | `inversion` |
| startup_idle (own row) | at most 1 nA | 0.53 nA | ff_hot, 1.98 V | extracted | `startup_idle` |
| restart_time (own row) | at most 100 us after a 2 ms outage at 0 V | 63.7 us | ff_hot, 1.62 V | extracted | `brownout` |
| restart_outage (own row) | at most 100 us after a 20 us outage at 0 V | 61.2 us | ff_hot, 1.62 V | extracted | `brownout` |
| restart_dip (own row) | at most 100 us after a 2 ms dip to 0.5 V | 60.4 us | ff_hot, 1.62 V | extracted | `brownout` |
| restart_dip_shallow (own row) | at most 100 us after a 20 us dip to 0.9 V | 67.7 us | tt, 1.62 V | extracted | `brownout` |
| restart_dip_edge (own row) | at most 100 us after a 2 ms dip to 1.0 V | 59.4 us | tt, 1.62 V | extracted | `brownout` |
| restart_dip_rearm (own row) | at most 100 us after a 2 ms dip to 0.97 V | 54.1 us | ss_cold, 1.62 V | extracted | `brownout` |
| supply_peak (own row) | at most 25 %/V over 100 Hz to 1 MHz | 31.1 %/V, missed | ss_cold, 1.62 V | extracted | `supply_ac` |
| startup_trimmed (own row) | at most 100 us, codes 0 and 7 loaded 40 us after 1.62 V | 67.9 us | ff_hot, 1.62 V, code 0 | extracted | `startup_trimmed` |
| power_target (own row) | at most 1.2 uW | 1.15 uW | tt | extracted | `power` |
| startup_margin, _restart, _trimmed (own rows) | at most 70 us | 64.6, 63.7, 67.9 us | ff_hot, 1.62 V | extracted | `powerup`, `brownout`, `startup_trimmed` |
| overshoot_powerup (own row) | peak at most 1.5 times the final value | 4.25, missed | ff_hot, 1.98 V | extracted | `powerup` |
| overshoot_restart (own row) | peak at most 1.5 times the final value | 5.46, missed | tt, 1.98 V | extracted | `brownout` |
| code_settle (own row) | at most 30 us to 1 % after a load from code 3 to 0 or 7 | 25.1 us | ff_hot, code 0 | extracted | `code_settle` |
| pair_vds_match (own row, `signoff/spuribias_core.toml`) | N1's VDS within 2 mV of N2's | 3.20 mV, missed | ff_hot, 70 C | extracted core | `core_alone` |

The two stretch rows gate nothing. `drift_stretch` is met since the N3/N4
units were widened to W = 1.5 um, the first of three recorded attempts
(datasheet section 8, `doc/design_notes.rst` note 8).
`supply_sensitivity_stretch` is missed, and the output-node capacitance that
bounds it is given in datasheet section 7. The own row `restart_time` (bench
`brownout`) drops the supply to 0 V for 2 ms and brings it back over 1 ms and
over 10 us, timed like `startup_time`. The own rows `restart_outage`,
`restart_dip`, `restart_dip_shallow`, `restart_dip_edge` and
`restart_dip_rearm` (same bench) do the same after a 20 us outage and after
dips to 0.5, 0.9, 1.0 and 0.97 V, which leave the loop's nodes part charged
and the start-up's latch powered. The latch is re-armed through its hold on
`pc` whenever the loop has stopped, and its kick fires after every dip
below a level of 0.895 to 1.069 V, by corner and supply. Just above that
level the loop keeps a few nA and comes back on its own, the slowest case,
within 76.3 us at ss_cold and 1.62 V (datasheet section 2.1, `make
brownout`, which finds the level to 1 mV, whole extracted IP,
`runs/brownout.txt`). The own row `supply_peak` bounds the largest sensitivity
of `isnk0` and `isrc0` between 100 Hz and 1 MHz. The loop passes a hump of
supply ripple there, which `pg`'s capacitance to VSS sets. With that
capacitance cut to 41 fF (`make output-capacitance` and `make
node-charge`) and 3.6 pF on `nb`, the hump stays at 21.1 %/V (bench
`supply_ac`, ss_cold, 1.62 V, whole extracted IP), under the 1 MHz figure
at every corner (datasheet section 7.2,
`doc/design_notes.rst` notes 9.3 and 10.4). The rows of the margin at
lower power bound the power, the start-up, the overshoot and the settling
after a code change (datasheet section 2.1). `supply_peak` at 25 %/V, the
two overshoot rows and `pair_vds_match` are missed after three recorded
attempts each and stand in `signoff/pending` with their best figures
(design notes 10.2 to 10.4). The own row `startup_trimmed` powers a
part trimmed to code 0 or 7 up through the register, with the code loaded
40 us after VDD reaches 1.62 V, the latest time at which the chip may load
it (datasheet section 2.5). Each mismatch figure is an estimate from 30 samples, whose
own standard error is about 13 %.

The Verilog-A model `model/spuribias.va` gives the six output currents from
the closed form of the loop and the trim code, I1 (11 ua + code us) / 14.
The `model` bench fits its parameters on copies of the core's devices and of
the trim leg's units at 0, 27 and 70 C at the corner of its run, and
compares the model with the whole circuit at each corner and temperature,
at the reset code (`model_agreement`) and at codes 0 and 7 (own row
`model_trim_agreement`, worst 4.07 % at ff_hot, 70 C, whole extracted
IP).
Seven planted faults are caught: the start-up with its injector's gates
tied off, in the schematic and the layout, leaves the outputs at a few pA
and fails `iout_typical`, the start-up's hold with its gate tied to VSS, in
both views, leaves the latch released after a 2 ms dip to 0.5 V, so the
outputs stay near zero at tt and ss_cold and `restart_dip` fails, N1 with
14 units in place of 16, in both views,
moves the circuit 16.8 to 23.3 % from the model and fails
`model_agreement`, the trim register reset to code 4 fails
`trim_reset` and `trim_logic` (section 2), the filter on `nb` grown to
9 pF fails `startup_margin` at 98.6 us and `code_settle` at 46.5 us, both
at ss_cold, and P4 and P5 with their second unit shorted raise the power
to 1.25 uW at tt and fail `power_target` (`signoff run
signoff/spuribias.toml`, faults, whole extracted IP). The top plates of
the `nb` filter tied to VSS raise the peak to 35.5 %/V, but `supply_peak`
fails without the fault too, so the fault stands in `signoff/pending`
with its row. Each fault in a drawn block patches its schematic and its layout script and
rebuilds the top level, whose GDS depends on the leaf GDS files.

Runs outside CI are recorded under `runs/`. `runs/crossings.txt` holds the
locked corners at the other end of the temperature range, for the whole
circuit and for each drawn block's own bench, and `runs/crossings_cap.txt`
holds ss with low and ff with high res and cap. The first temperature
crossing found line regulation at 2.38 %/V at ff and 0 C, which the second
N1 cascode mends (`doc/design_notes.rst`, note 1.3). `runs/mismatch_corners.txt`
holds 30 mismatch samples of the power-up at ss_cold and at ff_hot, with the
least and greatest current and the settling time of each. On the whole
extracted IP every sample started, within 96.5 to 121.2 nA at ss_cold and
88.2 to 108.1 nA at ff_hot, and settled within 64.3 us.
`runs/laws_corners.txt` holds the device laws at every corner and
temperature. The weak-inversion figure passes 5 % at ss_cold (7.6 to 8.7 %)
and at ff_hot and 70 C (5.38 %), where its row does not bind.
`runs/headroom.txt`, `runs/mismatch_budget.txt` and
`runs/supply_capacitance.txt` hold the stack headroom at ss_cold, the
mismatch budget and the output-node capacitance runs, and
`runs/output_capacitance.txt` the extracted wiring of the output and bias
nets. `runs/node_charge.txt` holds the capacitance, level and charge time
of each node that charges at power-up (datasheet section 2.1),
`runs/pg_hump.txt` the supply hump with `pg`'s capacitance to VSS halved
and raised (datasheet section 7.2), `runs/brownout.txt` the settling and
peak after short outages and dips of the supply (datasheet section 2.1),
and `runs/temperature_range.txt` the
current from -40 to 125 C at tt, which rises steeply above 85 C through
the junction leakage of N1's drain (datasheet section 2.6).

![Power-up at tt](doc/powerup_tt.png)

![Drift at tt](doc/drift_tt.png)

![Supply sensitivity at 1.62 V](doc/supply_ac_corners.png)

## 4. Drawn blocks

Each drawn block is a Magic Tcl script under `layout/` that places the kit's
generated devices and joins them with straight wires. `make layout` writes
the GDS files under `build/layout/`. Each block has its own configuration
`signoff/CELL.toml` of kind analog, which runs the kit's KLayout deck and
Magic's full rules, LVS against the schematic, the extraction and one row on
the block alone at the three corners on its extracted netlist. The figures
of the last run of each (`signoff run signoff/CELL.toml`, extracted
netlist, worst over tt, ss_cold and ff_hot) are given below.

| Block | Area | Wiring | Own row | Worst |
|---|---|---|---|---|
| `spuribias_core` | 10 900 um² | 1 193 fF | `loop_current`, 70 to 140 nA; `pair_vds_match`, at most 2 mV | 96.2 nA (ff_hot); 3.20 mV (ff_hot, 70 C), missed |
| `spuribias_startup` | 3 932 um² | 429 fF | `startup_kick`, at least 300 nA, and `startup_release`, at most 1 nA | 642 nA, 0.53 nA |
| `spuribias_cascode` | 5 264 um² | 508 fF | `cascode_headroom`, at least 0.05 V | 0.115 V (ss_cold) |
| `spuribias_outputs` | 10 759 um² | 755 fF | `outputs_ratio`, each output over a 100 nA input leg, 0.97 to 1.02 | 0.992 (ss_cold) |
| `spuribias` (top level, `signoff/spuribias_top.toml`) | 36 899 um² | 3 106 fF | `output_spread`, spread of the six outputs, at most 2 % | 0.10 % (ff_hot) |

In the core, the 20 pair units form a common centroid of 4 rows of 5, with
the four N2 units in the two inner positions of the two middle rows, a dummy
at each row end and p-tap strips between the rows. The seven cascode units
stand in one row beside the array, NU1's next to the bus so that `pg`'s
track stays short, and the NCE string and the N3/N4 row stand turned beside
them. The N3/N4 row has N4's two units in the middle and a dummy at each
end, and P1 and P2 sit side by side in the middle of the PMOS row. In the outputs block the eighteen
splitter units and their end dummies share one unbroken n-well beside XPL,
the seven switched units alternate about the row's centre in the order of
the code, and the steering PMOS and dump NMOS stand in rows of their own.
The output cascodes sit at the block's right edge beside their pins, and
every output net keeps under 1.5 fF of wiring to the rail that carries the
ripple into it (datasheet section 10, `make output-capacitance`,
`runs/output_capacitance.txt`). In the start-up, the hold on `pc` stands at
the start of the PMOS row beside the `pc` pin, so that `pc`'s track stays
short and clear of the latch's nodes (design note 3.7).

The top level (`layout/spuribias.tcl`) places the core at its origin, the
outputs block to its right with XPL on the side nearest P1, and the start-up
and the cascode bias above a channel that carries `pg`, `pc`, `nc` and
`n3g`, with `pg` and `pc` over an n-well tied to VDD. Its outline is 314.3 by 117.4 um, with VDD and VSS on the left edge,
the six outputs on the right edge and `tn0..tn6` on the bottom edge; the
datasheet gives each pin's position. The trim register is a separate macro
of 60 by 60 um. `signoff/spuribias.toml` lists `spuribias` itself with its
layout, so every row runs on the whole extracted IP. The planted layout
fault of the core, a wire across one N4 unit in the core's script alone, is
caught by the core's LVS. The pictures below are drawn by `make
layout-plots`.

![Top level layout](doc/layout_top.png)

![Outputs layout](doc/layout_outputs.png)

![Core layout](doc/layout_core.png)

![Start-up layout](doc/layout_startup.png)

![Cascode bias layout](doc/layout_cascode.png)

The trim register, placed and routed by the stock flow, is shown last.

![Trim register, routed](doc/layout_logic.png)

## 5. Use

The commands below are run from the project's root.

| Command | Action |
|---|---|
| `make` | draws the blocks, builds the model, powers the whole circuit up at tt and ends with a table of each output's current and settling time after each ramp, then the model's currents beside the circuit's at tt, 27 C, with their difference |
| `make model` | compiles `model/spuribias.va` with OpenVAF into `build/model/spuribias.osdi` |
| `make layout` | draws the four blocks and the top level into `build/layout/` |
| `make logic` | compiles the trim register's testbenches and its d_cosim wrapper with Icarus Verilog into `build/logic/` |
| `make test` | draws the blocks, builds the model and the logic, runs pytest on the measurements, then `signoff run` on every configuration in `signoff/` |
| `make headroom` | records VDS, VDSsat and margin of the worst stacks at ss_cold and ff_hot, at codes 3 and 7, on the schematic, in `runs/headroom.txt` |
| `make budget` | records the mismatch budget and a 30-sample run at tt, on the schematic, in `runs/mismatch_budget.txt` |
| `make laws-corners` | records the device laws at every corner and at 0, 27 and 70 C in `runs/laws_corners.txt` |
| `make crossings` | records the temperature and passive crossings in `runs/crossings.txt` and `runs/crossings_cap.txt` |
| `make trim-reset-current` | records the reset-code outputs against P1's own current at every corner and at 0, 27 and 70 C, on the schematic, in `runs/trim_reset_current.txt` |
| `make supply-capacitance` | records each output-node capacitance's share of the 1 MHz supply sensitivity at tt and 1.62 V, on the schematic, in `runs/supply_capacitance.txt` |
| `make output-capacitance` | records the extracted wiring capacitance of each output net, of `po` and of the bias nets to VSS, to VDD and to other nets, from the whole IP, in `runs/output_capacitance.txt` |
| `make trim-leakage` | records the leakage of the off trim switches at codes 0 and 7 at ff_hot, on the schematic, in `runs/trim_leakage.txt` |
| `make mismatch-corners` | records 30 mismatch samples of the power-up at ss_cold and ff_hot in `runs/mismatch_corners.txt` |
| `make temperature-range` | records `isnk0` and `isrc0` from -40 to 125 C at tt on the whole extracted IP, and the junction currents behind the rise above 85 C on the schematic, in `runs/temperature_range.txt` |
| `make node-charge` | records the capacitance, level and charge time of each node that charges at power-up, at ss_cold and tt, on the schematic, in `runs/node_charge.txt` |
| `make brownout` | records the settling and the peak after short outages and dips with a 1 ms and a 10 us ramp back, at every corner and both supply ends, with a finer set of dips, a check of the fast ramp's time step and, to 1 mV, the dip level at which the kick stops firing, on the whole extracted IP, in `runs/brownout.txt` |
| `make pg-hump` | records the supply hump at ss_cold and 1.62 V with `pg`'s capacitance to VSS halved and raised, on the whole extracted IP, in `runs/pg_hump.txt` |
| `make trimmed-drift` | records 30 trimmed samples of each process at 0, 27 and 70 C, and the code search at ff, 0 C and ss, 70 C, in `runs/trimmed_drift.txt` |
| `make flow` | places and routes the trim register with the stock OpenROAD flow under `build/flow/` and prints its slack, violations, leakage and energy per load |
| `make plots` | draws the power-up, drift and law plots of `doc/` from fresh tt runs, and the supply sensitivity from fresh runs at tt, ss_cold and ff_hot at 1.62 V |
| `make layout-plots` | draws `doc/layout_*.png` from the GDS files, the routed register's included |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.
`SIGNOFF OPEN` means that every failure is on the pending list.
`signoff/spuribias.toml` and `signoff/spuribias_core.toml` end in
`SIGNOFF OPEN`, with the rows of `signoff/pending`, and every other
configuration in `signoff/` ends in `SIGNOFF PASS`. On an eight-core machine
whose Debian packages were already installed, `.ci/run` in a clean clone,
with its virtual environment built afresh, took 1036 s with the machine to
itself.

## 6. Tools

The project needs the following tools, all found on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs the benches at every corner and judges each row, DRC, LVS and extraction |
| ngspice 45 | every simulation |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | the trim register's testbenches, and the register inside ngspice through d_cosim (`ivlng.so`) |
| Magic | draws the blocks from the kit's device generators |
| Netgen, KLayout | LVS and DRC, run by signoff |
| SKY130 kit in `$PDK_ROOT` | device models, device generators and rule decks |
| Python 3 with its venv module | the measurements in `measure/` and their tests, run from a virtual environment under `build/venv` into which make installs numpy, scipy and pytest (and matplotlib for `make plots`) |
| OpenROAD with its stock flow in `$FLOW_HOME`, yosys | the trim register's place and route, run by the `flow` bench |
| Python with the klayout module (`$PYTHON_EXE`) | `make layout-plots` only |
| GNU make, patch | the build and the planted faults |

The Makefile builds the virtual environment on its first run, so that
`make` and `make test` also work where the system's Python has no scipy or
refuses pip. `.ci/run` installs the Debian packages it needs, runs
`make test`, prints `signoff/pending`, and fails on `SIGNOFF FAIL`.

## 7. Layout of the project

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| `cells/` | the four leaf blocks and the top level |
| `layout/` | the Magic scripts of the drawn blocks |
| `model/` | the Verilog-A model of the loop |
| `logic/` | the trim register in SystemVerilog, its d_cosim wrapper, its two testbenches, and its flow script, settings and constraints |
| `benches/` | ngspice decks, one for each figure family, the standard loads and the copies of the core's units for the law and model fits |
| `measure/` | Python measurements run after each deck, the model fit and the mismatch budget |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes, the pictures and their scripts |
| `runs/` | records of runs made outside CI, the configuration of the passive crossings and that of the record benches that read devices by name |

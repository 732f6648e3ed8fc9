# spuribias

spuribias is a resistorless 100 nA bias generator for SKY130. It runs from one
supply of 1.62 to 1.98 V over 0 to 70 C, sinks 100 nA into each of four NMOS
outputs and sources 100 nA from each of two PMOS outputs. The current is set
by an Oguey-Aebischer loop, in which the resistor of the weak-inversion loop
is replaced by nfet_01v8 N4 in triode, gated by the diode-connected N3. The
current then depends on n, beta, the thermal voltage squared and a device
ratio, and not on threshold.

## 1. Blocks

The IP contains four leaf blocks, wired by the top level `spuribias` as shown
below. Every block is a SPICE subcircuit under `cells/`.

```
VDD ──┬───────────────┬────────────────────┬──────────────────────────┐
      │               │                    │                          │
 ┌────┴─────┐   pg  ┌─┴──────────────┐  pg ┌┴──────────────┐ pg pc nc ┌┴─────────────────┐
 │ startup  ├──────►│ core           ├────►│ cascode       ├─────────►│ outputs          ├─► isnk0..3
 │          │◄──────┤ N1/N2  N3/N4   │◄────┤ bias          │          │ nb, pb + MIM     ├─◄ isrc0..1
 └────┬─────┘ ng,n3g│ P1..P5 PC1..5  │  pc └┬──────────────┘          └┬─────────────────┘
      │             └─┬──────────────┘      │                           │
VSS ──┴───────────────┴─────────────────────┴───────────────────────────┘
```

The function of each block is given in the next table.

| Block | Ports | Function |
|---|---|---|
| `spuribias_core` | VDD VSS pg pc ng n3g | N1 (16 units) and N2 (4 units) of W = 100, L = 0.15 um in weak inversion, under NC1/NC2 cascodes gated from the core's own diode, with a second cascode NU1 above NC1. N3 (eight units) and N4 (two units) of W = 1, L = 13.5 um. P1 to P5 on `pg` with low-voltage cascodes on `pc`. |
| `spuribias_startup` | VDD VSS pg ng n3g | A current-limited pull-up, switched from the N3 diode, turns on an injector that pulls `pg` low. Four N2 units on `ng` shut it off once the loop runs. |
| `spuribias_cascode` | VDD VSS pg pc nc | An uncascoded leg on `pg` feeds the stacked NMOS diode on `nc`. An NMOS leg on `nc` pulls the stacked PMOS diode on `pc`. |
| `spuribias_outputs` | VDD VSS pg pc nc isnk0..3 isrc0..1 | Reference diodes on `nb` (nfet_01v8) and `pb` (pfet_01v8_lvt), four cascoded sinks, two cascoded sources and 0.8 pF cap_mim_m3_1 filters on `nb`, `nc`, `pb` and `pc`. |

## 2. Results

The figures below come from `signoff run signoff/spuribias.toml` on the
schematic netlists, with junction areas and estimated wire loads, at the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high cap) and ff_hot
(ff, 1.98 V, 70 C, low cap). Each output is loaded by a diode-connected
W = 4, L = 4 um device. No block is drawn yet, so no figure is extracted,
and the specification's rows on extracted netlists stay open.

| Row | Limit | Worst | Where | Netlist | Bench |
|---|---|---|---|---|---|
| iout_typical | 70 to 140 nA | 93.8 nA | tt | schematic | `powerup` |
| iout | 70 to 140 nA | 90.5 nA | ff_hot, 1.62 V | schematic | `powerup` |
| startup_time | at most 100 us | 68.7 us | ff_hot, 1.62 V | schematic | `powerup` |
| stability | at most 50 us | 29.4 us | ss_cold | schematic | `step` |
| line_regulation | at most 2 %/V | 0.31 %/V (0.22 at tt) | ss_cold | schematic | `line` |
| supply_sensitivity | at most 40 %/V | 28.7 %/V (28.4 at tt) | ss_cold, 1.62 V | schematic | `supply_ac` |
| supply_sensitivity_stretch | at most 10 %/V | 28.7 %/V, missed | ss_cold, 1.62 V | schematic | `supply_ac` |
| drift | at most 20 % | 10.6 % | tt, 1.62 V | schematic | `drift` |
| drift_stretch | at most 10 % | 10.6 %, missed | tt, 1.62 V | schematic | `drift` |
| mismatch_sink | sigma/mean at most 0.08 | 0.056 | tt, 30 samples | schematic | `mismatch` |
| mismatch_source | sigma/mean at most 0.08 | 0.056 | tt, 30 samples | schematic | `mismatch` |
| power | at most 2 uW | 1.54 uW | tt | schematic | `power` |
| weak_inversion_law | at most 5 % | 1.9 % | tt | schematic | `laws` |
| strong_inversion_law | at most 5 % | 2.6 % (N4) | tt | schematic | `laws` |
| model_agreement | at most 5 % | not measured | | | no model yet |
| pmos_mirror_overdrive (own row) | at least 0.2 V | 0.226 V | ss_cold | schematic | `inversion` |

The two stretch rows gate nothing and are missed. Every item not yet built,
the model, the three layouts and their faults among them, is listed in
`signoff/pending`. The margins of the worst stacks at ss_cold are recorded in
`runs/headroom_ss_cold.txt`.

The curves below come from the `powerup` and `drift` benches at tt on the
schematic (`make plots`). After the kick the outputs overshoot to about
0.9 uA for some 10 us while the filter capacitors charge, which no row of
the specification bounds.

![Power-up at tt](doc/powerup_tt.png)

![Drift at tt](doc/drift_tt.png)

Runs outside CI at the crossings of the locked corners with the other end
of the temperature range are recorded in `runs/crossings.txt`. The first of
them found line regulation at 2.38 %/V at ff and 0 C, which the second N1
cascode mends (`doc/design_notes.rst`, note 1.3). The
planted start-up fault, an injector with its gate tied off, leaves the
outputs at a few pA and fails `iout_typical`.

## 3. Use

The commands below are run from the project's root.

| Command | Action |
|---|---|
| `make` | powers the whole circuit up at tt and prints the six output currents and settling times |
| `make test` | runs pytest on the measurements, then `signoff run` on every configuration in `signoff/` |
| `make headroom` | records the stack margins at ss_cold in `runs/headroom_ss_cold.txt` |
| `make crossings` | records the locked corners at the other end of the temperature range in `runs/crossings.txt` |
| `make plots` | draws `doc/powerup_tt.png` and `doc/drift_tt.png` from fresh tt runs |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.
`SIGNOFF OPEN` means that every failure is on the pending list.

## 4. Tools

The project needs the following tools, all found on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs the benches at every corner and judges each row |
| ngspice 45 | every simulation |
| SKY130 kit in `$PDK_ROOT` | device models |
| Python 3 with numpy, scipy and pytest | the measurements in `measure/` and their tests |
| matplotlib | `make plots` only |
| GNU make, patch | the build and the planted faults |

`.ci/run` installs the Python packages and the Debian packages it needs, runs
`make test`, prints `signoff/pending`, and fails on `SIGNOFF FAIL`.

## 5. Layout of the project

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| `cells/` | the four leaf blocks and the top level |
| `benches/` | ngspice decks, one for each figure family, and the standard loads |
| `measure/` | Python measurements run after each deck |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
| `runs/` | records of runs made outside CI |

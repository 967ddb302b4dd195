# wellmatch

wellmatch sizes, netlists and draws wide-band noise-cancelling LNAs on IHP SG13G2, and leaves the judgement to `signoff`. It is one Rust crate with a library and a command-line program. It draws its own devices (unit fingers, common-centroid arrays with dummies, substrate ties and guard rings), writes GDS with gds21 and LEF with lef21, and writes the schematic SPICE apart from the layout.

## The LNA

The first block is `lna`, a 0.1 to 2 GHz LNA for a 50 ohm source at 1.2 V. It keeps the noise-cancelling principle of Wide-band CMOS low-noise amplifier exploiting thermal noise canceling (Sections III and V). A shunt-feedback stage (M1 with RF) sets the 50 ohm input at node X (`in`). An auxiliary common-source device (M2) senses X, and the matching device's drain Y drives a second path (M3 into the unity mirror M6 and M7). The two currents are combined at `out`, where the noise of M1 cancels while the signals add:

    i_out = gm3 vY - gm2 vX,    out = (RL + Z_vcm) i_out,    cancellation at gm2/gm3 = 1 + RF/Rs

| Device | Type | Role |
|---|---|---|
| M1 | nmos, L = 0.13 um | matching device, gate at X, drain at Y, not cascoded |
| RF | rppd | feedback resistor from Y to X, with no DC current |
| M4 | pmos, long L | current-source load of M1 at Y |
| M2 | nmos | auxiliary common-source device, gate at X, a mirror of M1 |
| M2C | nmos | cascode of M2, biased from `ibias` |
| M3 | nmos | Y-path device, gate at Y, its drain into M6 |
| M6, M7 | pmos | unity mirror that copies M3's current into `out` |
| M5 | pmos, long L, degenerated | current injector that supplies I2 - I3, mirrored from a pmos diode that the servo sets |
| servo | transistors and kit capacitors | holds the DC level of `out` (sensed at `vcm`) at `vref`, except in some mismatch samples, most of them at 1.32 V (doc/servo.md) |
| RL | rppd | load from `out` to `vcm` |
| CL | nmos capacitor | decouples `vcm` to `vss` |
| bias | mirrors from `ibias` | the cascode bias, `vref` and every pmos gate line, each decoupled to the rail its node refers to |

Every device in the signal path is an nmos with its source at `vss`, and every pmos is a current source or a mirror whose gate is referred to `vdd`, which gives the supply rejection. The reasons for each choice are in `doc/design_review.rst`.

| Port | Direction | Description |
|---|---|---|
| `in` | input | RF input at the pad node, biased inside at about 0.6 V, so the source is AC coupled off chip |
| `out` | output | single-ended output for a load of 250 fF, at about 0.6 V except in some mismatch samples, most of them at 1.32 V (doc/servo.md) |
| `ibias` | input | 100 uA reference current drawn from the pin. Every figure is for exactly 100 uA. A reference 10% off was seen to miss S11 (low) and the supply current (high), and its tolerance is not characterised. |
| `vdd` | supply | 1.2 V, 1.08 to 1.32 V |
| `vss` | supply | ground and substrate |

## Specification

The limits are locked in `signoff/lna.limits.toml`. Every binding row holds at each of five corners, and at each corner over 1.08, 1.2 and 1.32 V and -40, 27 and 85 C, which is 45 points. The Monte Carlo row holds over 40 fixed-seed mismatch samples at the typical corner.

| Corner | Transistors | Resistors and capacitors |
|---|---|---|
| tt | tt | typical |
| ss | ss | typical |
| ff | ff | typical |
| ss_fast_passives | ss | bcs |
| ff_slow_passives | ff | wcs |

| Row | Figure | Limit | Condition |
|---|---|---|---|
| s11 | `ac.s11_db` | at most -10 dB | worst from 0.1 to 2 GHz |
| gain | `ac.gain_db` | at least 12 dB | least from 0.1 to 2 GHz, `in` to `out` |
| nf | `noise.nf_db` | at most 3.5 dB | worst from 0.2 to 2 GHz, source at 290 K |
| nf_mismatch | `noise.nf_db` | at most 3.5 dB | 40 mismatch samples at tt |
| supply_current | `op.idd_ma` | at most 14 mA | current from `vdd` |
| psrr_10m | `psrr.psrr_10m_db` | at least 20 dB | gain from `in` over gain from `vdd`, at 10 MHz |
| psrr_500m | `psrr.psrr_500m_db` | at least 20 dB | the same at 500 MHz |
| iip3 (stretch) | `ip3.iip3_dbm` | at least -5 dBm | two tones near 1 GHz |
| m1_noise_cut (stretch) | `cancel.m1_cut_db` | at least 10 dB | M1's output noise against the stage without its auxiliary path |
| core_area (stretch) | `lna.area_um2` | at most 30000 um2 | bounding box of the core |

Every NF is referred to a source at 290 K. The kit's default MOS card (rfmode=0) has no gate resistance, and its excess short-channel noise is off, so a simulated NF is a floor rather than a bound.

## Status

| Part | Built | Signed off | Open |
|---|---|---|---|
| device tables | `wellmatch tables`, every corner and temperature | not a sign-off item | |
| design equations | `wellmatch equations`, compared with lcapy | not a sign-off item | |
| `lna_mirror` (M1, M2, M3) | schematic, layout, LEF, `wellmatch check-layout` with the current density of every wire and via at the file's drain currents | DRC, LVS, extraction, LEF and the guard-ring fault pass in `signoff run signoff/lna.toml`, and the kit's KLayout LVS matches in `make klvs` (2026-12-23) | the drain currents are placeholders until the sizing gives them (`wellmatch:sizing`) |
| sizing of the LNA | `wellmatch size designs/lna.toml` on the equations and tables (`doc/sizing.md`); after attempt 2 the sizing predicts a worst NF of 4.42 dB and the noise bench gives 4.31 dB, and `wellmatch predict` holds gain, NF and the cancellation gain to the benches (attempts 1 and 2 of 3 in `doc/sizing_attempts.md`) | not a sign-off item | `wellmatch:sizing` |
| the LNA's schematic and `op` bench | `wellmatch netlist --sizing build/lna/sizing.toml`, `benches/op.sp` | the `op` bench runs on the sized schematic at all 45 points in `signoff run signoff/lna.toml`: headroom, supply current and the DC error of `out` are met on the schematic (2026-12-23) | the layout |
| the servo's `loop` bench | `wellmatch loop-bench`, a command bench of `signoff/lna.toml` (`doc/servo.md`) | phase margin met at all 45 points on the schematic (65.3 degrees at worst); settling missed at all 45 (6.79 us at worst) | `lna:spec:settle_us`, the layout |
| the LNA's `ac`, `noise` and `psrr` benches | `benches/ac.sp`, `benches/noise.sp`, `benches/psrr.sp`, with `tests/benches.rs` | run on the sized schematic at all 45 points in `signoff run signoff/lna.toml`: S11 (-10.35 dB at worst), gain (12.98 dB), PSRR (30.5 dB) and NF over 40 mismatch samples (3.48 dB) met; NF missed at 17 points (4.31 dB at ss_fast_passives, 85 C, 1.08 V), and one mismatch sample leaves 36.5 mV of headroom on MSB (`make test` at 1555fcb) | `lna:spec:nf/schematic`, `wellmatch:mismatch-headroom`, `wellmatch:sizing`, the layout |
| the LNA's layout | no | | every `lna:spec` row, `wellmatch:layout` |
| the buffer | no | | `wellmatch:buffer` |

The whole `lna` is not signed off. `signoff run` ends with `SIGNOFF OPEN`, and `signoff/pending` lists every open item with its reason. Only a last line of `SIGNOFF PASS` is a sign-off.

## Use

On a fresh machine of the project's kind, from the repository's root:

| Command | Does |
|---|---|
| `make` | builds the tool, then the device tables (266 ngspice runs) before any layout, the LNA's sizing (`build/lna/sizing.toml`), then every netlist and layout under `build/` |
| `make test` | runs what `make` builds, every test (cargo's, the lcapy derivation and the Python tests of the LNA cases), the layout check on every array, `make predict`, `signoff run` for every configuration, and the kit's KLayout LVS on every array (`make klvs`) |
| `make predict` | sizes `designs/lna.toml` again and compares its predicted gain, NF and cancellation gain with ngspice on the schematic (`wellmatch predict --detail`), `WORKERS` ngspice runs at once; part of `make test` |
| `make cases` | reruns the LNA's schematic cases (decoupling sweep, rfmode, per-device noise shares) on a copy of `build/spice/lna.spice` and rewrites the generated tables of `doc/lna_cases.md`, `WORKERS` ngspice runs at once |

## Tools the project needs

| Tool | For |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS and extraction with Magic and netgen, the LEF check, the specification rows and the faults |
| Rust (cargo) | the tool itself; crates come from crates.io |
| Magic, netgen, KLayout, ngspice 45 | run by `signoff` |
| IHP SG13G2 0.3.0 | the kit, under `$PDK_ROOT/ihp-sg13g2` |

Both commands set up what they need themselves. They set PDK=ihp-sg13g2 (the machine's default kit is another), take PDK_ROOT from the environment or `/opt/pdk`, and fall back to the machine's Rust toolchain (RUSTUP_HOME=/root/.rustup, a CARGO_HOME under `build/`) when `cargo --version` fails, as it does with an empty HOME. `.ci/run` does the same with a CARGO_HOME of its own, installs what it uses from Debian, checks the format with `cargo fmt --check` and the lints with clippy, prints `signoff/pending` and calls `make test`.

## Commands

| Command | Output |
|---|---|
| `wellmatch netlist --array FILE [--out DIR]` | `DIR/spice/CELL.spice`, the schematic of the array |
| `wellmatch netlist --sizing FILE [--out DIR]` | `DIR/spice/lna.spice`, the schematic of the whole LNA from a sizing file |
| `wellmatch layout --array FILE [--out DIR]` | `DIR/gds/CELL.gds` and `DIR/lef/CELL.lef` |
| `wellmatch area --array FILE` | the array's bounding box |
| `wellmatch tables [--workers N] [--out DIR]` | `DIR/tables/{nmos,pmos}_{tt,ss,ff}.csv`, `nfmin.csv` and `least_noise.csv`, with the least-noise densities printed |
| `wellmatch size FILE [--tables DIR] [--out DIR] [--kit NAME] [--bench FILE] [--workers N]` | `DIR/lna/sizing.toml`, every device of the LNA with its predicted figures and headroom at the 45 points, and the `op` bench's figures on the chosen design's schematic at the same points (`[[simulated]]`, run by ngspice in `DIR/lna/op`, N runs at a time, by default the machine's count, with `$ROOT` in the bench read as the current directory); a design under 50 mV of Vds - Vdsat or over 14 mA at any point, predicted or simulated, or whose op run fails, is refused with exit 1 and nothing is written, and a kit not on the machine exits 2 |
| `wellmatch predict DESIGN... [--tables DIR] [--out DIR] [--ac FILE] [--noise FILE] [--workers N] [--detail]` | a table of predicted against simulated gain, NF and cancellation gain on standard output, at tt, 1.2 V, 27 C and at each corner's point of worst simulated NF, from the sizing run in process, the ac and noise benches and an AC current injected at `y` (runs in `DIR/predict/NAME`); exit 1 past 1 dB of gain or NF error or a cancellation ratio of 1.25, naming the worst, and exit 2 on a failed run or a missing or garbled figure |
| `wellmatch loop-bench [--netlist FILE] [--header FILE] [--dir DIR] [--vdd V]` | the `loop` bench at one point, with its inputs from signoff's SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD by default: `servo_pm_deg` by double injection at M5's gate and `settle_us` after the supply ramp, with its runs in `DIR/loop_gain`, `DIR/settle_low` and `DIR/settle_high`; exit 1 on a failed run, no unity-gain crossing, `out` ending outside its window, or no M5 with its gate on `g5` |
| `wellmatch equations FILE` | the design equations of the stage for every `[[point]]` of a parameter file, as JSON on standard output |
| `wellmatch check-layout GDS [CELL] --array FILE ...` | the tiler's own layout check, read from the GDS with the array file of every array in it; one line per miss and exit 1, or a one-line summary and exit 0 |

A missing or garbled input, a finger count of zero or an odd one, and a kit that is not on the machine each stop the command with a message that names the file, and nothing is written. Every command has its own `--help`, and `wellmatch --help` lists them. A usage error, such as an unknown flag or a missing argument, exits 1, or 2 for `check-layout`.

## Device tables

`wellmatch tables` sweeps sg13_lv_nmos and sg13_lv_pmos at every process corner and temperature of the locked LNA limits, over Vgs, Vds and L at 4 fingers of 3 um, and finds NFmin at 1 GHz (at 40 fingers of 3 um) and the density of least noise. The noise runs use the kit's default rfmode=0, and are repeated at rfmode=1 at tt and 27 C. Every row of a table states its finger count and finger width, and `Table::capacitances_at` gives Cgg and Cgd at another finger count by the rule of the model card's fringe term. `doc/tables.md` describes the sweep, the rule and the results.

Every ngspice run has a folder of its own per worker and one thread, and is judged by its log as well as its exit code. A progress bar (indicatif) shows the runs on standard error when that is a terminal, and a line per finished run is printed otherwise. A garbled or impossible value stops the run with an error that names the file and line. Such values are a current, gm, gds, capacitance or Vdsat that is not positive, a noise factor below 1, and a noise line without its bias. The files of a failed run are kept in `DIR/tables/run/failed/NAME`.

In `tests/tables.rs`, `the_nmos_deck_matches_an_op_and_ac_run_at_one_bias` and its pmos twin compare every column of one table point with an `op` run and two 1 MHz `ac` runs of a deck written in the test. `capacitances_at_another_finger_count_match_a_run_at_that_count` compares the finger-count rule with runs at 40 fingers and at 1 finger.

## Design equations

`wellmatch equations` evaluates the stage at the small-signal parameters of each point of a file such as `tests/cases/equations/points.toml`. It gives the paper's ideal forms (the cancellation gain A = 1 + RF/Rs, the gain, and the excess noise factors of the matching device, the feedback resistor and the auxiliary device with the input pole) and the loaded stage solved exactly: gds1 and gds4 and the capacitance at Y, Cgd1 between X and Y, about twice Cgd2 in the capacitance at X, the M6 and M7 mirror with its pole, RL with CL at `vcm`, the load capacitance and the servo through M5. The loaded stage's cancellation gain is the gm2/gm3 at which M1's noise vanishes at `out`, so it carries the mirror's gain and pole. Every noise source of the loaded stage has its own excess noise factor, with the source's share referred to 290 K. The gate resistance per finger follows Methodology for Simultaneous Noise and Impedance Matching in W-Band LNAs (eqs. 16 and 17) with the sheet and contact resistances of the kit and one Via1 (9 ohm, SG13G2 Process Specification, section 2.14) in series with each gate contact, and the finger width is the widest on a 10 nm grid from 0.3 um to 20 um whose share of M2's gate resistance stays within the point's budget. A width of 20 um is the limit of the search rather than of the budget, and is printed with `"at_search_limit": true`.

The JSON is written with serde_json, pretty-printed, with its keys in a fixed order and its numbers in serde_json's shortest form that reads back to the same value. The node equations of the loaded stage are solved with nalgebra's LU decomposition. Every printed number is finite. A quantity that is not (the input pole when C_X is zero, the mirror pole when its capacitance is zero, or the ideal excess noise factors when the ideal signal path has no gain) stops the command with exit 1 and a message that names the file, the point and the quantity, and nothing is printed. The one exception is an exact match, where |gamma| is zero. S11 is then printed as `"s11_db": null` with `"s11_exact_match": true`, which is otherwise false. `tests/cases/equations/exact_match.toml` reaches an exact match with finite inputs.

`tests/test_derivation.py` derives the printed figures with lcapy from the stage's circuit, at the six points of `points.toml` and the one of `exact_match.toml`, and requires agreement to a relative error of 1e-6. One point is loaded far enough that the unloaded forms are off by more than 10%. The ideal forms are derived from the circuit for which they are exact: Y unloaded, no capacitance, a unity mirror without a pole, no servo and no M5, `vcm` shorted, only M1, RF and M2 noisy, and the source at the devices' temperature.

| Printed | Derived in the lcapy test from |
|---|---|
| `frequency_hz` | the point's input |
| `vy_over_vx`, `vny_over_vnx`, `gain`, `gain_db` | the node voltages of the stage for the source and for M1's noise |
| `zin`, `zin_with_cx` | the voltage at X for a unit current into X, without and with C_X |
| `s11_db`, `s11_exact_match` | 20 log10 \|gamma\| of `zin_with_cx` against Rs, or \|gamma\| within 1e-6 of zero at an exact match |
| `cancellation_gain` | the gm2/gm3 at which M1's noise at `out` vanishes, from two runs |
| `mirror_pole_hz` | the pole of the impedance at the mirror's gate line |
| `excess`, `noise_factor`, `nf_db` | each source's noise at `out` over the source's at 290 K, and 10 log10 F |
| `ideal.vy_over_vx`, `ideal.zin`, `ideal.gain`, `ideal.cancellation_gain` | the same derivations on the idealised circuit |
| `ideal.ef_m1`, `ideal.ef_rf`, `ideal.ef_a`, `ideal.noise_factor` | the noise of M1, RF and M2 at `out` in the idealised circuit |
| `ideal.input_pole_hz`, `ideal.noise_factor_at_f` | the paper's formulas (f_p = 1/(pi Rs C_X) and eq. 13) written in the test, on the derived ideal noise factor, because they are the paper's approximations |

The lcapy test does not compare the point's name or the `gate` block (the resistance of a finger and of M2, the share, the widest finger and the search limit). `tests/equations.rs` checks these against hand calculations written in the test. `make test` installs lcapy and pytest into a virtual environment of its own (`/tmp/wellmatch-venv-lcapy-1.26-` followed by a hash of the checkout's path by default, `VENV=` sets another).

## The layout check

signoff's DRC and LVS do not judge what the tiler promises, so `wellmatch check-layout` reads the written GDS and checks every nmos array of the cell. Coordinates are scaled from the file's database unit to nanometres. The check finds the fingers (GatPoly over n+ Activ), follows the nets through contacts, vias and Metal1 to Metal3 to the labels, and groups the fingers into rows (one n+ Activ each) and arrays (the rows inside one p+ ring). Conductors are taken as the kit's LVS takes them: the drawing and the fill of a layer (datatypes 0 and 22), less the slits of a metal (datatype 24). Pin shapes (8/2, 30/2) connect nothing. Below, "drawn" metal means metal taken this way. For each array it checks that:

| Rule | Met when |
|---|---|
| guard ring | a p+ ring (Activ with pSD) encloses the rows, it and its drawn Metal1 have no gap through which the outside reaches the rows, and every point of it lies within 1 um of one of its contacts under drawn Metal1 |
| substrate ties | every row has a p+ tie beside it: a p+ tie inside the ring, with a contact under drawn Metal1, whose bounding box runs along the whole row and lies within 0.5 um of the row's Activ on either side (the tiler draws one 0.4 um below every row) |
| pin labels | every net that reaches a finger's gate or either side carries a pin label (8/2 or 30/2) and a text label (8/25 or 30/25), every such label lies on drawn metal of its own layer (its edge included), no net carries two different labels, and no label names two separate nets |
| dummies | the finger at each end of every row has its gate and both sides on one net |
| common centroid | each device's finger centroid lies within 0.05 um of the centre of the array's fingers, in x and in y (`--centroid-tolerance-um` sets another) |
| current density | every drawn wire of Metal1 to Metal3, every contact array and every Via1 and Via2 array carries no more than its limit in SG13G2 Process Specification, section 2.15 |

The current-density rule needs each device's drain current, so every array of the cell must have its array file, given with `--array` and matched by the cell name in it. A missing file, an array without a file, and a device whose gate, drain or finger count differs from its file stop the check with exit 2. Each finger draws its device's drain current divided by the finger count, into its drain side and out of its source side. Each net is taken as a graph of its pieces (a drawn rectangle of metal, a finger's side, an array of cuts joining two pieces), and every piece is charged with the current of every finger reached through pieces farther from the net's pins than it is. A strap or pin thus carries the whole net's current, a row's track its row's share, and a via array what passes through it, which is never less than the current in the drawing. A wire's limit is taken at its narrower side, Metal1 0.36 mA up to 0.36 um and 1 mA/um above, Metal2 and Metal3 0.6 mA up to 0.3 um and 2 mA/um above, and a cut array's limit is its count times 0.3 mA for a contact or 0.4 mA for a Via1 or Via2. A side that reaches no pin of its net is a miss. The rule is not checked when the pin labels miss, and the check says so on standard error.

The summary line of a passing check gives each device's centroid with its second moments about the array's centre (the means of dx^2, dy^2 and dx dy over its fingers), as information, and the piece with the largest share of its limit.

A device is the set of fingers with the same gate net and the same pair of side nets. A miss names the array (the TEXT label that the tiler writes inside the ring), the rule and the place in um. A label that lies outside every array is reported under the cell's name. The check stops with exit 2 on a GDS that cannot be read, on a database unit that is not a whole number of nanometres or is over 1 mm, and on a gate that does not have two diffusion sides. It also stops with exit 2 on a non-rectangular shape, a path, a node, an array instance or a turned, mirrored or scaled instance, with a message naming the cell, the element and its place.

The test cases are kept as text in `tests/cases/check/`, written from `tests/cases/check_pair.toml` by the ignored test `write_check_cases`, and turned into GDS when the tests run, since the project commits no GDS. Three edits are also made on the mirror array's own drawing in `tests/check.rs`: the drawn Metal1 of the ring's left side deleted, the pSD of one tie row deleted, and the labels of `y` moved off their strap. The current-density cases are a hand-drawn row built in `tests/check.rs`, each piece just past one limit (a Metal3 strap and a contact array 5% over and 5% under, a via array one via short, Metal1 below 0.36 um just over 0.36 mA, Metal2 at 0.3 um where a wider wire passes), the pair at unequal currents given in both device orders, and the mirror array's `c` strap and tracks against a hand calculation.

## The mirror array

`designs/lna_mirror.toml` gives the finger counts, the finger width and each device's drain current until the sizing exists. A drain current that is not a positive number of mA is refused. The counts keep the widths of the schematic probe in the architecture (M1 120 um, M2 310 um, M3 36 um) with M2 / M3 = 9, at the finger width that the design equations choose with the gates contacted at both ends.

| Device | Gate | Drain | Fingers | Width | Drain current |
|---|---|---|---|---|---|
| M1 | `in` | `y` | 34 | 117.64 um | 3.0 mA |
| M2 | `in` | `c` | 90 | 311.4 um | 8.0 mA |
| M3 | `y` | `d3` | 10 | 34.6 um | 0.9 mA |

Sources and bulk are on `vss`. Fingers are paired on a shared drain, so every count is even. Every row carries one gate net, and M3 takes the centre row of seven alone, so no `y` gate track runs beside an `in` one. Each slot and its point reflection through the array centre hold the same device, which puts every device's centroid at the centre in x and in y. Every row ends in two dummy fingers at each side, spare slots become dummy pairs at the outside, and all dummies have every terminal on `vss`, their gates tied in Metal1 to the tie row under them. Each row has a p+ tie row under it, and a closed p+ guard ring surrounds the array.

Each gate is contacted at both ends. Each row carries a Metal2 `vss` source bus, its drain tracks with `vss` shields between them, and a gate track at each end of its fingers. Every net has one Metal3 strap, which carries its pin: `in` at the left, fed into each row by a Via2 array, and `y`, `vss`, `c` and `d3` at the right, pinned at the top edge. The guard ring's Metal1 is joined to the `vss` strap. Every track, strap and via array is sized from the drain currents with at least 5% to spare below the limits of SG13G2 Process Specification, section 2.15, and the `in` strap is the narrowest whose feed resistance from the pin to the gates stays under the gate resistance of one finger divided by the finger count. The drawing, the currents of every strap and track, the feed worked by hand (0.254 ohm against 0.270 ohm) and the extracted coupling before and after the repair are in `doc/mirror_array.md`, with the runs that gave them.

## The LNA's schematic

`wellmatch netlist --sizing FILE` writes `.subckt lna in out ibias vdd vss` from a sizing file. Every device is a kit device (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, and MOS capacitors), named after the architecture's devices (XM1, XRF, XM2C and so on), with no `m=`. An rppd's length is worked from its resistance and width with the sheet resistance, width delta and end resistance of SG13G2 Process Specification, section 2.8. `make` netlists the file that `wellmatch size` writes, which holds every device. `tests/cases/sizing/hand.toml` keeps the hand-chosen design that the bias circuit was first proven on. Besides the signal path, the LNA holds the `ibias` diode and its pmos mirrors, the cascode bias and `vref` from `ibias`, the servo (a differential pair into an integrating MIM capacitor, sinking the current of the pmos diode that M5 mirrors) and the decoupling of every bias line.

`benches/op.sp` is the `op` bench. It feeds `ibias` from an ideal 100 uA source and prints `idd_ma`, the branch currents, `out_error_mv` (`out` less `vref`) and `headroom_mv`, the least of the PSP model's Vds - Vdsat over every transistor, and echoes the device that sets it. signoff judges two rows of our own on it at every point: `headroom` (at least 50 mV) and `out_dc` (within 30 mV of `vref`). The 30 mV window is a judgement that keeps M2C and M5 inside the range for which `vref` was set. No run derived it. In `signoff run signoff/lna.toml` in `make test` at e17785f (2026-12-23), the sized schematic draws at most 13.20 mA (ff_slow_passives, 85 C, 1.32 V), holds `out` within -7.8 to +12.2 mV of `vref`, and leaves at least 50.97 mV of headroom (MC at ss, 85 C, 1.08 V), with M2 at 52.3 mV (ss_fast_passives, 85 C, 1.08 V). That margin is thin, and the sizes of MC, the servo and M5's diode chain were set against this bench rather than by a headroom model of their own. The attempts that led there, on the hand-chosen and on the sized design, are in `doc/sizing_attempts.md`. The headroom lines are kept in `benches/headroom.ctl`, which the `op` and `noise` benches both include from `$ROOT`. signoff puts the project's root in place of `$ROOT`, `wellmatch size` the current directory, and the LNA cases the repository's root. `tests/op_bench.rs` runs the file's picking lines on two devices in both orders and with one device missing, and runs both benches on the built netlist at tt, 1.2 V, 27 C, where they must give the same operating point.

The `ac`, `noise` and `psrr` benches drive `in` from a 50 ohm source behind an ideal DC block, with the 50 fF pad at `in` and 250 fF at `out`. `benches/ac.sp` prints `s11_db`, the worst of S11 = 2 v(in) - 1 from 0.1 to 2 GHz, and `gain_db`, the least of v(out)/v(in) over the same band. `benches/noise.sp` prints `nf_db`, the worst from 0.2 to 2 GHz of 10 log10(1 + (total/share - 1) T/290), where share is the source resistor's part of the output noise and T is recovered from that share, and prints T as `temp_c`. Each `noise` run also prints the operating point of the `op` bench (`idd_ma`, `out_error_mv`, and `headroom_mv` with its device) and the cancellation gain, the magnitude of v(y)/v(x) for an AC current injected at `y` from a top-level source on `xlna.y`, at 0.1 GHz (`cancel_100m`) and at 2 GHz (`cancel_2g`). The injection is off during the noise run, and the source is off during the injection. These prints let the 40 mismatch samples of `nf_mismatch` show a sample that leaves the window of `out_dc` or `headroom`, and `doc/lna.md` tabulates their spread. `benches/psrr.sp` runs the signal and then an AC source in series with `vdd`, and prints `psrr_10m_db` and `psrr_500m_db`, the gain from `in` less the gain from `vdd`, in dB. `tests/benches.rs` runs each bench's own text on small circuits whose figures are worked by hand (S11 of 100 and 25 ohm with its sign, F = 2 at -40, 27 and 85 C, PSRR at both frequencies, and the noise bench's supply current, DC error and cancellation gain), with the worst picked in both orders and broken figure lines and an injection that misses `y` refused. The figures at every point are in `doc/lna.md`, and the attempt to close the NF miss is in `doc/sizing_attempts.md`.

Two faults of `signoff/lna.toml` plant M2 at a quarter of its width (W and finger count) in the built schematic with `tests/faults/quarter_width_m2.py`, after the sizing and its headroom check, with every other device as sized. `quarter_width_m2_gain` is caught by the gain row on the schematic. `quarter_width_m2_nf` cannot catch anything while the schematic already misses the NF row, and is pending. Both wait for the LNA's layout for their layout half.

## The kit's LVS

`make klvs` runs the kit's own KLayout LVS deck in deep mode on every array, with the built GDS and a copy of the schematic in the deck's form under `build/klvs/CELL/`. The deck reads only M lines as transistors, while ngspice needs the kit's MOS devices as X lines, so `klvs/klvs.py` writes the copy with those lines as M lines, as in the kit's CDL views. The deck removes every layout device whose terminals are all on one net, so the copy drops such devices (the dummies) as well. The deck compares the length and total width of each device, but neither the finger count nor the dummies, which netgen in `signoff` does compare. `run_lvs.py` exits 0 even when the netlists differ, so the step passes only when the deck's log says that the netlists match. A missing log or report, a crash and a run over 600 s fail. The tests in `tests/netlist.rs` run it on the mirror array as built, with a device removed, with M3 one finger narrower, on a truncated GDS, and with a missing schematic or kit.

## Layout of the repository

| Path | Holds |
|---|---|
| `src/` | the crate, one folder per stage: `kit`, `cells` (the array's description and the unit finger), `layout` (placement, drawing, GDS and LEF), `netlist`, `check`, `tables`, `equations`, `sizing`; `predict` compares the sizing with ngspice, and `spice` runs ngspice for every stage |
| `designs/` | the design inputs (the LNA's design file and the mirror array's file) |
| `benches/` | the ngspice benches that signoff runs |
| `tests/` | the tests, with inputs we write in `tests/cases/` |
| `klvs/` | the step that runs the kit's KLayout LVS deck |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/design_review.rst` | the project's review table |
| `doc/mirror_array.md` | the mirror array's drawing, currents, gate feed and extracted coupling |
| `doc/lna_cases.md` | the LNA's schematic cases: the decoupling sweep, the kit's RF model and the noise shares at the worst point |
| `doc/tables.md` | the device tables, with plots written by `doc/plot_tables.py` |
| `doc/sizing.md` | the LNA's sizing: objective, method, chosen design, predicted worst figures and headroom |
| `doc/sizing_attempts.md` | the recorded attempts on the sizing: headroom, and the NF miss (attempt 1 of 3, rerun by `tests/cases/lna/attempts.py`) |
| `doc/servo.md` | the servo, its loop bench and its settling |
| `doc/lna.md` | the LNA's datasheet: ports, circuit, sizing, results at every corner and curves, written by `doc/plot_lna.py` (`make datasheet`) from the last `signoff run` |

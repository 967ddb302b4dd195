# Sizing of the LNA

`wellmatch size designs/lna.toml` turns the design file, the device tables and the loaded design equations into every device of the LNA, and writes `build/lna/sizing.toml`. The file holds each device, the bias levels, the predicted figures at every point and the headroom table, in the schema that the netlister reads. The sizing is done on the equations only. No figure below comes from a simulation, apart from the two sections that name their ngspice runs.

## Inputs

The design file states what a designer chooses. The corners, supplies, temperatures and row limits are read from the locked limits file that it names, which gives 5 corners at 1.08, 1.2 and 1.32 V and -40, 27 and 85 C (45 points).

| Group | Holds |
|---|---|
| `[source]` | source 50 ohm, pad 50 fF, load 250 fF, band 0.1 to 2 GHz, NF band 0.2 to 2 GHz, `ibias` 100 uA |
| `[topology]` | the level of `out` (held by the servo at `vref`), the channel-noise factor, the nmos length and finger width, M2C's width over M2's, M4, M6 with M7, M5 with R5 and its diode ratio, the rppd data and widths, CL, the servo's gain and pole, and the current of the bias branches |
| `[margins]` | the budgets inside the locked limits, and how many mA of current count as 1 dB in the objective |
| `[search]` | the ranges of W1, I1, RF, W2, RL and the cascode bias, and the counts of the search |
| `[[device]]` | devices the equations do not set, under the netlist's names, copied to the sizing as given |

A missing file, a TOML error (with its line) and an unknown field each stop the command with the file named, and nothing is written.

## Bias at every point

Every transistor is biased from the tables of its process corner and temperature. For a device at a current, the Vgs of its density ID/W is found at its Vds, interpolated in the logarithm of the density, and gm/ID, gds, Cgg, Cgd and Vdsat are read there. The node voltages follow the stage's branches from the supply:

- M4's gate line comes from the pmos diode MB that carries `ibias`, and M4's current follows from its own Vsd, so I1 moves with the supply. M1 sets X = Y = Vgs1 at that current, with Vds1 = Vgs1.
- M2 shares M1's gate. Its Vds is the cascode bias less M2C's Vgs, and M2C's drain sits at `out`.
- `out` sits at `vref`, which is ibias mirrored into RR, so it is the design file's level times RR's factor at the point.
- The cascode bias is MCR's Vgs plus MC's current in RC. The search chooses its level at tt, 1.2 V, 27 C, and at every other point MCR's Vgs is read from the point's table and the drop in RC is scaled by RC's factor. MC's current is held at its value from the W/L ratios times the design file's mirror gain.
- M3 shares Y's level and drives the M6 diode. M7 copies M6 at its own Vsd = vdd - `out`.
- M5 supplies M2's current less M7's, with R5 between its source and `vdd`.
- The supply current is I1 + I2 + I3 plus the bias branches that the design file states (0.35 mA).

rppd is taken at its resistor corner (0.9 at bcs, 1.1 at wcs, from the sheet resistances of the kit's corner library) and at the card's tc1 and tc2 from 27 C, for RF, RL, R5, RR and RC.

The headroom table gives each transistor's drain current and Vds - Vdsat at every point. A design with less than 50 mV on any transistor at any point, or more than the locked 14 mA at any point, is refused with exit 1, and the message names the device or the point and the figure.

## Predicted figures

The small-signal stage of each point is built from the biases (gm, gds1, gds4, the capacitances at X, Y, the mirror line and `out` with the drain junctions at the last three, the output conductance of M7, of M5 under R5 and of M2 under M2C at `out`, M2's gate resistance, M5's noise under its degeneration) and solved by the loaded equations at the band's lower edge and at 10 log-spaced frequencies over the NF band. Gain is the least over the band, S11 the worst over the band and NF the worst over the NF band. NF is referred to a source at 290 K, NF = 10 log10(1 + (total/share - 1) T/290). The cancellation gain is the loaded equations' gm2/gm3 at which M1's noise vanishes at `out`, at 0.1 GHz, and `gm2_over_gm3` is the ratio as sized.

The kit's default MOS card (rfmode=0) has no gate resistance, and its excess short-channel noise is off. Its thermal channel noise is still well above the long-channel 2/3 of 4kT gm: one device at its bias gives 0.81 (M2) and 0.84 (M1) for the nmos, and 1.48 to 1.50 for the pmos M4, M5 and M6. The design file states 0.83 and 1.49, and `tests/noise_factor.rs` holds both to the model within 3 %. Until attempt 2 the design file set 2/3 for every channel, which made the pmos mirror and the injector look half as noisy as they are.

## Objective and search

The objective is the least margin over the binding rows at their worst points against the schematic budgets of the architecture:

| Row | Budget | Margin |
|---|---|---|
| NF | 3.2 dB (limit 3.5 dB less 0.3 dB) | budget less the worst NF |
| S11 | -10.2 dB (limit -10 dB less 0.2 dB) | budget less the worst S11 |
| gain | 13.5 dB (limit 12 dB plus 1.5 dB) | the least gain less the budget |
| supply current | 13.2 mA (limit 14 mA less 0.8 mA) | budget less the largest current, at 1 mA per dB |

Headroom and the current budget are constraints. A design that breaks either ranks under every design that keeps both. The S11 budget is the limit less 0.2 dB rather than the schematic's 1.5 dB, because the sizing's S11 runs 1.3 to 1.5 dB worse than ngspice (see Limits of the prediction). The current budget holds 0.4 mA for extraction and 0.4 mA for the sizing's own shortfall against ngspice. Until attempt 2 the budgets were -11.5 dB and 13.6 mA, and only the 14 mA limit was a constraint.

The search runs over W1, I1, RF, W2 and RL. M3 is M2 over 1 + RF/Rs, M2C is as wide as M2, M4 is sized for its density at I1, and M6 and M7 for theirs at M3's nominal current. Every nmos width is an even count of 3.46 um fingers, so the prediction is of the devices as drawn. For each design, the cascode bias (its level at tt, 1.2 V, 27 C) is the one that keeps the most headroom on M2 and M2C together, by a golden section with 20 steps over 0.5 to 0.845 V. The range ends at 0.845 V so that MC keeps its margin at 1.08 V, which the sizing does not model (see the attempts note, Headroom of the sized LNA). W2 is searched up to 450 um, because wider designs drew more than 14 mA in ngspice. The search first tries a grid of 4 values of each parameter (1,024 designs), then makes 6 coordinate passes of 7 values each in windows that halve every pass (210 designs). Ties keep the earlier design, and nothing depends on time, so the result depends only on the design file and the tables. The run takes about 2.5 s.

## Chosen design

This section and the sections Predicted worst figures, Headroom, Devices that follow from the choice, Set by the design file and Operating point of the sized schematic describe the design of commit f729a22, which attempt 1 ran through the benches. The design that `make` builds now is in The design after attempt 2.

Made by `wellmatch size designs/lna.toml --tables build/tables --out build` at commit f729a22 (the sizing code of commit 91b6cc4), with the tables copied from the main worktree's `build/tables` (not swept again here). The search reports a least margin of -0.410 dB (NF -0.410, S11 -0.408, gain 3.710, current 0.728) and a least predicted headroom of 50.3 mV.

| Device | Size | Current at tt, 1.2 V, 27 C |
|---|---|---|
| M1 | 44 x 3.46 um = 152.24 um, L 0.13 um | 3.10 mA |
| RF | 303.0 ohm (rppd 2 um by 2.074 um) | |
| M4 | 104 x 5 um = 520 um, L 0.5 um | 3.10 mA |
| MB | 2 x 8.381 um, L 0.5 um | 0.1 mA |
| M2, M2C | 130 x 3.46 um = 449.8 um, L 0.13 um | 7.18 mA |
| M3 | 18 x 3.46 um = 62.28 um, L 0.13 um | 1.25 mA |
| M6, M7 | 42 x 3 um = 126 um, L 0.25 um | 1.25 mA, 1.25 mA |
| M5 | 200 x 5 um = 1000 um, L 0.35 um | 5.93 mA |
| R5 | 10 ohm (rppd 20 um by 0.5 um) | |
| RL | 400 ohm (rppd 2 um by 2.825 um) | |
| CL | 40 pF nmos capacitor | |

The levels at tt, 1.2 V, 27 C are `vref` = `out` = 0.58 V and a cascode bias of 0.845 V, at the top of its search range. `vref` may lie from 0.530 to 0.634 V there with every transistor of the `out` branches at 50 mV or more at every point. RL and W2 end at the top of their search ranges (400 ohm and 450 um).

## The design after attempt 2

Attempt 2 (see the attempts note) changed the sizing's model and budgets, not the search. `make test WORKERS=6` at commit 1555fcb ran `wellmatch size designs/lna.toml --tables build/tables --out build --workers 6` on tables swept again at that commit, and it printed a least margin of -1.216 dB (NF -1.215, S11 -1.216, gain 0.275, current 0.328) and a least predicted headroom of 50.3 mV. The search chose W1 153.3 um, I1 3.102 mA, RF 330.7 ohm, W2 450 um, RL 400 ohm and a cascode bias of 0.845 V. Against the design of f729a22 only RF moved (303.0 to 330.7 ohm), and M3 stays at 18 fingers. The op check on the schematic gave a least headroom of 50.97 mV (MC at ss, 1.08 V, 85 C), at most 13.204 mA (ff_slow_passives, 1.32 V, 85 C) and `out` within -7.78 to +12.17 mV of `vref`.

| Figure | Predicted worst | Point | Bench, same run | Point |
|---|---|---|---|---|
| NF | 4.42 dB | ss_fast_passives, 1.08 V, 85 C | 4.31 dB | ss_fast_passives, 1.08 V, 85 C |
| S11 | -8.98 dB | ff_slow_passives, 1.08 V, 85 C | -10.35 dB | ff_slow_passives, 1.08 V, 85 C |
| gain | 13.78 dB | ss, 1.08 V, 85 C | 12.98 dB | ss_fast_passives, 1.08 V, 85 C |
| supply current | 12.87 mA | ff_slow_passives, 1.32 V, 85 C | 13.20 mA | ff_slow_passives, 1.32 V, 85 C |

The bench figures are from `signoff run signoff/lna.toml` in the same `make test`. At the worst NF point the sizing's excess noise factors at 2 GHz are M2 0.698, M5 with R5 0.478, RF 0.152, M7 0.133, M4 0.072, M6 0.067, M1 0.062, M3 0.053, RL 0.032 and M2's gate resistance 0.017.

## Predicted worst figures

| Figure | Worst | Point | Locked limit | Budget |
|---|---|---|---|---|
| NF | 3.61 dB | ss_fast_passives, 1.08 V, 85 C | 3.5 dB | 3.2 dB |
| S11 | -11.09 dB | ff_slow_passives, 1.08 V, 85 C | -10 dB | -11.5 dB |
| gain | 17.21 dB | ss_fast_passives, 1.08 V, 85 C | 12 dB | 13.5 dB |
| supply current | 12.87 mA | ff_slow_passives, 1.32 V, 85 C | 14 mA | 13.6 mA |

The least current is 11.08 mA (ss_fast_passives, 1.08 V, -40 C). At tt, 1.2 V, 27 C the predictions are NF 2.85 dB, S11 -13.7 dB, gain 18.6 dB and 11.9 mA. The cancellation gain runs from 6.28 to 7.85 over the points while gm2/gm3 as sized runs from 5.80 to 6.67. The predicted worst NF is 0.11 dB over the locked limit, so this design does not meet the NF row on the equations.

The benches give less than the equations at the worst point. `signoff run signoff/lna.toml` at e17785f gives NF 4.42 dB and gain 13.01 dB at ss_fast_passives, 1.08 V, 85 C, and S11 -11.14 dB at ff_slow_passives, 1.08 V, 85 C (doc/lna.md). The loaded equations carry gds1, gds4 and a capacitance at Y, but the stage above builds that capacitance from gate capacitances alone and leaves out every drain junction (M1 and M4 at Y, M5, M7 and M2C at `out`). The sized schematic's gain from `in` to `y` falls from 4.2 at 0.4 GHz to 3.0 at 2 GHz, and the shares of M2 and of the injector grow with frequency more than predicted. The causes and the first of the three recorded attempts are in the attempts note (Noise figure of the sized LNA, attempt 1 of 3).

At the worst NF point the noise is worst at 2 GHz, where the excess noise factors are:

| Source | Excess noise factor |
|---|---|
| M2 | 0.573 |
| M5 with R5 | 0.274 |
| RF | 0.169 |
| M7 | 0.061 |
| M1 | 0.055 |
| M3 | 0.046 |
| M4 | 0.036 |
| RL | 0.033 |
| M6 | 0.032 |
| M2's gate resistance | 0.017 |

## Headroom

The least Vds - Vdsat of each transistor that the sizing models, over the 45 points (same run):

| Device | Least | Point | Vds | Vdsat |
|---|---|---|---|---|
| M2 | 50.3 mV | ss_fast_passives, 1.32 V, 85 C | 0.242 V | 0.191 V |
| M2C | 95.7 mV | ss_fast_passives, 1.08 V, 85 C | 0.284 V | 0.188 V |
| M5 | 110.4 mV | ff_slow_passives, 1.08 V, 85 C | 0.363 V | 0.252 V |
| M7 | 171.7 mV | ff_slow_passives, 1.08 V, 85 C | 0.435 V | 0.263 V |
| M4 | 192.3 mV | ss, 1.08 V, 85 C | 0.467 V | 0.274 V |
| M3 | 242.0 mV | ss, 1.08 V, 85 C | 0.432 V | 0.190 V |
| M6 | 299.1 mV | ff, 1.08 V, 85 C | 0.563 V | 0.264 V |
| M1 | 302.8 mV | ff, 1.08 V, 85 C | 0.506 V | 0.203 V |

M5's gate sits at 0.370 V or more (ss, 1.08 V, -40 C).

## Devices that follow from the choice

The sizing writes every device of the netlist, so `wellmatch netlist --sizing build/lna/sizing.toml` takes the file as it is. The devices below are not moved by the search, but follow from what it chose (values from the run at commit f729a22):

| Device | Rule | Value |
|---|---|---|
| MB | the `ibias` diode, at W/L of M4's over I1/`ibias`, in two fingers rounded to 1 nm | 2 x 8.381 um, L 0.5 um |
| M5D | M5's fingers over the diode ratio of 50, rounded, at M5's finger width and length | 4 x 5 um, L 0.35 um |
| R5D | R5 times M5's fingers over M5D's, so that M5D copies M5 with its degeneration | 500 ohm |
| RR | `vref` over MR's current, which is `ibias` times MR's W/L over MB's | 24.30 kohm (23.9 uA) |
| RC | the cascode bias less MCR's Vgs, over the current of MC | 16.36 kohm (13.8 uA) |
| CL | drawn as the design file gives it, at the value the equations take | 270 um x 10 um, 40 pF |

MC's current is `ibias` times the W/L ratios of MBN over MB, MNC over MND and MC over MPC, times the design file's `cascode_mirror_gain` (1.16). The gain stands for the larger Vds of MBN and MNC than of their diodes, which the ratios leave out. It was fitted to the op bench at tt, 27 C, 1.2 V (14.0 uA in MC against 12.06 uA from the ratios) and holds only for the mirrors it was fitted on. A design file without it, or with a gain that is not positive, stops the sizing. MCR's Vgs is read as a diode from the nmos table at tt and 27 C at that current. A cascode bias at or under MCR's Vgs stops the sizing with the figures named, and a design file without MBN, MND, MNC, MPC, MC or MCR cannot be solved.

Every rppd's length (RF, R5, R5D, RL, RR and RC) is found from its resistance and width with the kit's rppd data (sheet resistance, the process and model-card width deltas, and the end resistance), which is the rule the netlister checks each length against. RF, RL and R5D are 2 um wide, R5 20 um, and RR and RC 0.5 um.

## Set by the design file

The equations do not set these, and they come from the design file:

- M4's length and density, M6's and M7's length and density, M5's width and length, R5 and M5's diode ratio.
- The level of `vref` at tt, 27 C (0.58 V), the cascode mirror gain (1.16), CL (40 pF), the servo's gain (50) and pole (20 kHz) as seen through M5, and the current of the bias branches (0.35 mA).
- The servo (MF, MS, MSA, MSB, MSLA, MSLB, RST and CS; redrawn for its loop as doc/servo.md describes), M5's diode load (MT, RT and CT), the reference mirrors (MR, MBN, MND, MNC, MPC, MC and MCR), CL's drawn size and the decoupling (CB, C5, CR, CPC, CNB and CC). They started as copies of the hand-chosen design and were redrawn by hand for the levels chosen here, against the op bench (MT 40/1 um, MS 2/4 um with MF 54/4 um, MSLA and MSLB 8/2 um, MND and MNC 8/4 um, MPC and MC 320/2 um, MCR 0.5/0.13 um). The sizing does not check their headroom.

A design file that gives a device the sizing sets, or that lacks a device the references need, stops the sizing with the device named.

## Operating point of the sized schematic

The design of commit f729a22 was run through the op bench at all 45 points, with the tables copied from the main worktree's `build/tables`:

    wellmatch size designs/lna.toml --tables build/tables --out build
    wellmatch netlist --sizing build/lna/sizing.toml --out build
    signoff sim -j 3 signoff/lna.toml op --schematic

| Row | Limit | Result | Worst point | Points outside |
|---|---|---|---|---|
| headroom | at least 50 mV | 50.97 mV (MC) | ss, 1.08 V, 85 C | none |
| supply current | at most 14 mA | 13.21 mA | ff_slow_passives, 1.32 V, 85 C | none |
| out_dc | within 30 mV | -6.34 to +7.00 mV | ss, 1.08 V, 85 C and ff, 1.32 V, 85 C | none |

The next least margins are M2 (52.3 mV at ss_fast_passives, 1.08 V, 85 C) and M5D (58.5 mV at ff, 1.32 V, 85 C). The supply current runs 0.34 mA above the predicted 12.87 mA at ff_slow_passives, 1.32 V, 85 C. Because the bench passes, `make` netlists the LNA from `build/lna/sizing.toml`. The attempts that led here are in the attempts note (Headroom of the sized LNA).

The design before this one (commit ac1f2ab, W2 550 um, `vref` 0.65 V, cascode 0.874 V) missed the bench at 33 of 45 points, on MSA and MSB, MC and M5D, and drew 14.45 mA. The servo pair, MC and M5D's load were then still the hand-chosen ones, drawn for a `vref` of 0.53 V and a cascode bias of 0.85 V.

## Check on the schematic before writing

After the search, `wellmatch size` netlists the chosen design and runs the op bench on its schematic at every one of the 45 points. The deck of each point holds the kit's corner libraries (`mos_tt`, `mos_ss` or `mos_ff` of the 1.2 V MOS library, `res_typ`, `res_bcs` or `res_wcs`, and `cap_typ`, `cap_bcs` or `cap_wcs`, as the corner of the limits file names them), the temperature, the supply, the LNA's netlist and the body of `benches/op.sp`. Each run has one thread and a folder of its own under `build/lna/op`. The design is refused, and nothing is written, when any point has less than 50 mV of headroom, draws more than 14 mA, or fails to run or to print `idd_ma`, `out_error_mv`, `headroom_mv` and the device that sets the headroom. The message names the point, the figure and the device. The figures of every point are written to the sizing file as `[[simulated]]` tables.

At commit 78175cc, with the tables copied from the main worktree's `build/tables`, `wellmatch size designs/lna.toml --tables build/tables --out build --workers 4` printed:

| Figure | Result | Point |
|---|---|---|
| least headroom | 50.97 mV (MC) | ss, 1.08 V, 85 C |
| largest supply current | 13.209 mA | ff_slow_passives, 1.32 V, 85 C |
| out less vref | -6.34 to +7.00 mV | |

These are the figures of the signoff run above. The whole command took 4.9 s of wall time and 12.1 s of CPU time (user and system, ngspice included) on 4 workers. At tt, 1.2 V, 27 C it gives 84.48 mV of headroom (M2) and 12.100 mA, as does `signoff sim signoff/lna.toml op --schematic --corner tt` on the same netlist (84.481 mV, 12.1001 mA), and `tests/sizing.rs` holds that comparison.

## Sizing model against ngspice, device by device

To find where the sizing's operating point departs from the schematic, the sized design was run at commit 6b7789f with the tables copied from the main worktree's `build/tables`:

    wellmatch size designs/lna.toml --tables build/tables --out build
    wellmatch netlist --sizing build/lna/sizing.toml --out build

Each of three points was then simulated by its own op deck (`build/compare/*/run.sp`, not kept in the tree), which includes the kit's corner libraries as the op bench's decks do, drives the LNA as `benches/op.sp` does, and prints each device's `ids`, `vgs`, `vds` and `vdss`, one ngspice run at a time per point. Each cell gives the sizing's figure, then ngspice's. Vds - Vdsat is `vds - vdss` for ngspice.

tt, 1.2 V, 27 C

| Device | I (mA) | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| M1 | 3.06 / 3.11 | 0.573 / 0.571 | 0.573 / 0.571 | 0.176 / 0.176 | 396.5 / 394.7 |
| M2 | 7.58 / 7.93 | 0.573 / 0.571 | 0.304 / 0.334 | 0.176 / 0.176 | 128.6 / 157.4 |
| M2C | 7.58 / 7.93 | 0.570 / 0.609 | 0.346 / 0.328 | 0.174 / 0.177 | 171.1 / 151.4 |
| M3 | 1.52 / 1.55 | 0.573 / 0.571 | 0.566 / 0.564 | 0.176 / 0.176 | 389.4 / 387.1 |
| M4 | 3.06 / 3.11 | 0.630 / 0.636 | 0.627 / 0.629 | 0.245 / 0.249 | 381.9 / 380.1 |
| M5 | 6.08 / 6.42 | 0.600 / 0.622 | 0.489 / 0.474 | 0.223 / 0.230 | 266.4 / 244.2 |
| M6 | 1.52 / 1.55 | 0.634 / 0.636 | 0.634 / 0.636 | 0.240 / 0.242 | 393.9 / 394.7 |
| M7 | 1.50 / 1.52 | 0.634 / 0.636 | 0.550 / 0.538 | 0.240 / 0.241 | 309.8 / 296.7 |

ss, 1.32 V, -40 C

| Device | I (mA) | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| M1 | 3.05 / 3.10 | 0.657 / 0.655 | 0.657 / 0.655 | 0.155 / 0.155 | 501.6 / 499.4 |
| M2 | 6.93 / 7.75 | 0.657 / 0.655 | 0.229 / 0.336 | 0.154 / 0.155 | 75.2 / 181.3 |
| M2C | 6.93 / 7.75 | 0.645 / 0.690 | 0.421 / 0.326 | 0.148 / 0.156 | 272.5 / 169.6 |
| M3 | 1.51 / 1.53 | 0.657 / 0.655 | 0.630 / 0.628 | 0.155 / 0.155 | 474.9 / 473.0 |
| M4 | 3.05 / 3.10 | 0.680 / 0.684 | 0.663 / 0.665 | 0.212 / 0.215 | 451.1 / 450.2 |
| M5 | 5.43 / 6.23 | 0.642 / 0.671 | 0.616 / 0.595 | 0.184 / 0.195 | 432.5 / 399.9 |
| M6 | 1.51 / 1.53 | 0.690 / 0.692 | 0.690 / 0.692 | 0.208 / 0.209 | 482.2 / 482.8 |
| M7 | 1.50 / 1.52 | 0.690 / 0.692 | 0.670 / 0.658 | 0.208 / 0.209 | 462.0 / 449.4 |

ff_slow_passives, 1.32 V, 85 C

| Device | I (mA) | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| M1 | 3.13 / 3.19 | 0.491 / 0.490 | 0.491 / 0.490 | 0.197 / 0.197 | 294.4 / 293.0 |
| M2 | 8.69 / 9.09 | 0.491 / 0.490 | 0.374 / 0.405 | 0.196 / 0.197 | 178.0 / 207.9 |
| M2C | 8.69 / 9.09 | 0.500 / 0.540 | 0.276 / 0.352 | 0.200 / 0.199 | 75.7 / 152.7 |
| M3 | 1.82 / 1.85 | 0.491 / 0.490 | 0.732 / 0.729 | 0.197 / 0.197 | 534.8 / 532.2 |
| M4 | 3.13 / 3.19 | 0.565 / 0.572 | 0.829 / 0.830 | 0.270 / 0.273 | 559.5 / 557.1 |
| M5 | 6.84 / 7.25 | 0.542 / 0.572 | 0.594 / 0.487 | 0.253 / 0.263 | 340.6 / 224.7 |
| M6 | 1.82 / 1.85 | 0.588 / 0.591 | 0.588 / 0.591 | 0.279 / 0.280 | 309.3 / 310.2 |
| M7 | 1.84 / 1.84 | 0.588 / 0.591 | 0.670 / 0.564 | 0.279 / 0.280 | 390.6 / 283.4 |

The sizing's Vdsat and ngspice's `vdss` agree to 11 mV or better, because the tables were swept from the same `vdss`. The departures come from elsewhere:

- The cascode bias is held at 0.874 V at every point by the sizing, but the schematic makes it from MCR's Vgs plus MC's current in RC. It is 0.942 V at tt, 1.2 V, 27 C, 1.026 V at ss, 1.32 V, -40 C and 0.945 V at ff_slow_passives, 1.32 V, 85 C. MCR's Vgs follows process and temperature as M2C's does (0.535, 0.624 and 0.454 V), so M2's Vds stays near 0.33 to 0.40 V in ngspice while the sizing lets it fall to 0.229 V at ss, 1.32 V, -40 C. This is why the sizing finds no design with `out` at 0.53 V that keeps M2 above 50 mV, while the hand-chosen schematic keeps it. At tt, 1.2 V, 27 C the level is also 68 mV above the sizing's, because MC carries 13.6 uA against the 12.0 uA of the W/L ratios, and MCR's Vgs is 0.535 V against the table's 0.515 V.
- `vref`, and with it `out`, is held at 0.65 V by the sizing, but RR is an rppd, so `vref` follows RR's corner and temperature (0.660, 0.659 and 0.742 V at the three points). At ff_slow_passives, 1.32 V, 85 C this moves M7's and M5's Vds by about 0.1 V.
- M2C's source sits at M2's drain with its body at `vss`. The tables are swept with the source on the body, so the sizing leaves out M2C's body effect, and M2C's Vgs is 39 to 45 mV higher in ngspice than the sizing's.
- At the same bias an nmos of 3.46 um fingers carries 3.3 % more current per width than the tables' 4 fingers of 3 um (18.06 against 17.48 A/m at tt, 27 C and Vgs = Vds = 0.575 V, by a one-device deck, with 4 and 52 fingers alike). Looked up in the tables at ngspice's own Vgs and Vds, M1 and M2 carry 3.2 to 4.5 % more in ngspice at the three points.

M2's 9.09 mA against 8.69 mA at ff_slow_passives, 1.32 V, 85 C is the sum of the last cause (3.3 %) and M2's Vds, which is 31 mV higher under the higher cascode bias. The narrow-finger error also raises M1's and M3's currents by about 2 % (M1's is set by M4, whose table error is smaller).

The first two causes are plain faults of the sizing's model and were fixed at commit 9f8c7ca (see Bias at every point), with tests that fail on the model before it. The search then chose the design of that commit (W1 153.3 um, I1 2.89 mA, W2 400 um, `vref` 0.65 V, cascode 0.918 V). That design was netlisted by the same commands and run through the same three decks (ngspice's figures second):

tt, 1.2 V, 27 C

| Device | I (mA) | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| M1 | 2.89 / 2.94 | 0.583 / 0.581 | 0.583 / 0.581 | 0.181 / 0.181 | 401.6 / 399.8 |
| M2 | 6.39 / 6.66 | 0.583 / 0.581 | 0.334 / 0.360 | 0.181 / 0.181 | 153.5 / 179.1 |
| M2C | 6.39 / 6.66 | 0.584 / 0.625 | 0.316 / 0.303 | 0.181 / 0.184 | 134.8 / 119.3 |
| M3 | 1.30 / 1.33 | 0.583 / 0.581 | 0.569 / 0.567 | 0.181 / 0.181 | 388.4 / 386.2 |
| M4 | 2.89 / 2.94 | 0.631 / 0.637 | 0.617 / 0.619 | 0.246 / 0.249 | 371.5 / 369.9 |
| M5 | 5.10 / 5.36 | 0.579 / 0.597 | 0.499 / 0.483 | 0.210 / 0.216 | 288.9 / 267.9 |
| M6 | 1.30 / 1.33 | 0.631 / 0.633 | 0.631 / 0.633 | 0.238 / 0.239 | 392.5 / 393.3 |
| M7 | 1.28 / 1.30 | 0.631 / 0.633 | 0.550 / 0.537 | 0.238 / 0.239 | 312.1 / 297.9 |

ss, 1.32 V, -40 C

| Device | I (mA) | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| M1 | 2.89 / 2.93 | 0.666 / 0.664 | 0.666 / 0.664 | 0.160 / 0.160 | 505.7 / 503.4 |
| M2 | 6.25 / 6.51 | 0.666 / 0.664 | 0.335 / 0.364 | 0.159 / 0.160 | 175.3 / 204.3 |
| M2C | 6.25 / 6.51 | 0.667 / 0.705 | 0.309 / 0.298 | 0.160 / 0.163 | 148.7 / 135.0 |
| M3 | 1.29 / 1.31 | 0.666 / 0.664 | 0.633 / 0.631 | 0.160 / 0.160 | 472.9 / 471.1 |
| M4 | 2.89 / 2.93 | 0.680 / 0.685 | 0.654 / 0.656 | 0.213 / 0.216 | 441.5 / 440.7 |
| M5 | 4.96 / 5.20 | 0.633 / 0.649 | 0.627 / 0.605 | 0.178 / 0.182 | 449.3 / 422.4 |
| M6 | 1.29 / 1.31 | 0.687 / 0.689 | 0.687 / 0.689 | 0.206 / 0.207 | 481.1 / 481.7 |
| M7 | 1.29 / 1.30 | 0.687 / 0.689 | 0.676 / 0.658 | 0.206 / 0.207 | 470.2 / 450.7 |

ff_slow_passives, 1.32 V, 85 C

| Device | I (mA) | Vgs (V) | Vds (V) | Vdsat (V) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| M1 | 2.96 / 3.01 | 0.501 / 0.500 | 0.501 / 0.500 | 0.201 / 0.201 | 300.2 / 298.9 |
| M2 | 7.09 / 7.60 | 0.501 / 0.500 | 0.373 / 0.438 | 0.201 / 0.201 | 172.2 / 236.3 |
| M2C | 7.09 / 7.60 | 0.503 / 0.559 | 0.350 / 0.330 | 0.202 / 0.206 | 148.5 / 124.4 |
| M3 | 1.54 / 1.57 | 0.501 / 0.500 | 0.737 / 0.734 | 0.201 / 0.202 | 535.6 / 532.8 |
| M4 | 2.96 / 3.01 | 0.566 / 0.572 | 0.819 / 0.820 | 0.270 / 0.274 | 548.8 / 546.2 |
| M5 | 5.54 / 6.04 | 0.515 / 0.543 | 0.535 / 0.489 | 0.237 / 0.247 | 298.0 / 241.7 |
| M6 | 1.54 / 1.57 | 0.583 / 0.586 | 0.583 / 0.586 | 0.276 / 0.277 | 307.3 / 308.2 |
| M7 | 1.55 / 1.56 | 0.583 / 0.586 | 0.597 / 0.552 | 0.276 / 0.277 | 321.0 / 275.2 |

M2's Vds now agrees within 26 to 65 mV, where it was off by up to 107 mV. What remains:

- The drawn-finger error of 3.3 % is still in every nmos current, and it is the larger part of M2's 4 to 7 % excess.
- M2C's missing body effect still makes its Vgs 38 to 56 mV low, so M2C's margin is 14 to 24 mV high in the sizing. M2's margin is 26 to 64 mV low in the sizing, because the cascode bias is 67 to 120 mV higher in ngspice than in the model (0.985 V against 0.918 V at tt, 1.2 V, 27 C, and 0.996 V against 0.876 V at ff_slow_passives, 1.32 V, 85 C).
- That offset of the cascode bias is there at tt, 27 C itself. MC carries 13.5 uA against the 12.1 uA of the W/L ratios (the mirrors from MB run at unequal Vds), and MCR, one finger of 1.5 um, has a Vgs of 0.535 V against the table's 0.515 V.
- `vref` is 0.742 V in ngspice at ff_slow_passives, 1.32 V, 85 C against the model's 0.723 V, because MR carries 24.9 uA against 24.1 uA, and the servo holds `out` a further 25 mV above `vref` there. M7's and M5's margins are therefore 46 and 56 mV lower in ngspice than in the sizing at that point.

None of these lower a margin below 50 mV at the three points, but the last one works against M5, which is the device that binds in the sizing. The remaining causes need tables at the drawn finger widths and with a source-to-body voltage, or the reference mirrors solved from the tables. Of these, only MC's current offset has since been taken up, by the fitted mirror gain of commit 91b6cc4 (see Devices that follow from the choice).

## Prediction against the schematic

`wellmatch predict designs/lna.toml` sizes the design again in process (the search of `wellmatch size`, without its op check), netlists it, and compares the predicted gain, NF and cancellation gain with ngspice on that schematic. The noise bench runs at all 45 points, and the comparison is made at tt, 1.2 V, 27 C and at the point of each corner with the worst simulated NF, because NF is the binding row. At those points the ac bench gives `gain_db`, and the noise bench `nf_db`, each from the bench's own text. A third deck holds the ac bench's circuit with an AC current source from ground into `xlna.y`, which a top-level source reaches in ngspice. It runs one ac point at each of the prediction's 11 frequencies, first under the source and then under the injection with the source's AC magnitude at zero.

| Figure | Predicted | Simulated | Limit |
|---|---|---|---|
| gain | `gain_db` of the sizing, least of 11 frequencies | the ac bench's `gain_db`, least over 0.1 to 2 GHz | within 1 dB |
| NF | `nf_db` of the sizing, worst of 10 frequencies | the noise bench's `nf_db`, worst over 0.2 to 2 GHz | within 1 dB |
| cancellation gain | `cancellation` of the sizing, mirror included, at 0.1 GHz | \|v(y)/v(x)\| under the injection at 0.1 GHz | a ratio of at most 1.25, the larger over the smaller |

The realised cancellation gain is printed beside it but not judged. It is \|A_X/A_Y\|, where out = A_X v(x) + A_Y v(y) is solved from the node voltages under both excitations, so it is the v(y)/v(x) at which the two paths cancel at `out`. The command exits 1 when a row is past its limit and names the worst gain or NF error and the worst ratio, and exits 2 when a run fails or a figure is missing or garbled. `tests/predict.rs` holds the cases at 0.99 and 1.01 dB and at ratios of 1.24 and 1.26, the worst picked in both orders, missing and garbled figures, a noise bench that prints no `nf_db`, and the injection deck on an ideal stage of resistors and VCCSs against its hand figures (v(y)/v(x) = 1 + RF/Rs = 7, a realised gain of gm2/gm3 = 6 and the gain under the source).

### Result

Made by `make test WORKERS=6` at commit 1555fcb, whose `predict` step ran `wellmatch predict designs/lna.toml --tables build/tables --out build --workers 6 --detail` on the tables that `make` swept at that commit. The design is the one after attempt 2 (see The design after attempt 2 below). The command passes, and it printed:

    predict: designs/lna.toml: worst gain_db at ff, 1.08 V, 85 C: predicted 14.49 dB, simulated 13.67 dB, error -0.82 dB (limit 1 dB); cancellation at ss, 1.08 V, 85 C: predicted 7.461, simulated 7.640, ratio 1.024 (limit 1.25)

| Point | Picked by | Simulated NF |
|---|---|---|
| tt, 1.2 V, 27 C | typical | 3.36 dB |
| tt, 1.08 V, 85 C | worst simulated NF of tt | 4.11 dB |
| ss, 1.08 V, 85 C | worst simulated NF of ss | 4.14 dB |
| ff, 1.08 V, 85 C | worst simulated NF of ff | 4.00 dB |
| ss_fast_passives, 1.08 V, 85 C | worst simulated NF of ss_fast_passives | 4.31 dB |
| ff_slow_passives, 1.08 V, 85 C | worst simulated NF of ff_slow_passives | 3.87 dB |

| Point | Figure | Predicted | Simulated | Error | Realised |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | gain_db | 15.36 dB | 14.73 dB | -0.63 dB |  |
| tt, 1.2 V, 27 C | nf_db | 3.57 dB | 3.36 dB | -0.20 dB |  |
| tt, 1.2 V, 27 C | cancellation | 7.595 | 7.611 | ratio 1.002 | 6.450 |
| tt, 1.08 V, 85 C | gain_db | 14.01 dB | 13.20 dB | -0.81 dB |  |
| tt, 1.08 V, 85 C | nf_db | 4.20 dB | 4.11 dB | -0.08 dB |  |
| tt, 1.08 V, 85 C | cancellation | 7.512 | 7.640 | ratio 1.017 | 6.790 |
| ss, 1.08 V, 85 C | gain_db | 13.78 dB | 13.02 dB | -0.75 dB |  |
| ss, 1.08 V, 85 C | nf_db | 4.21 dB | 4.14 dB | -0.08 dB |  |
| ss, 1.08 V, 85 C | cancellation | 7.461 | 7.640 | ratio 1.024 | 7.004 |
| ff, 1.08 V, 85 C | gain_db | 14.49 dB | 13.67 dB | -0.82 dB |  |
| ff, 1.08 V, 85 C | nf_db | 4.11 dB | 4.00 dB | -0.11 dB |  |
| ff, 1.08 V, 85 C | cancellation | 7.572 | 7.639 | ratio 1.009 | 6.601 |
| ss_fast_passives, 1.08 V, 85 C | gain_db | 13.78 dB | 12.98 dB | -0.80 dB |  |
| ss_fast_passives, 1.08 V, 85 C | nf_db | 4.42 dB | 4.31 dB | -0.10 dB |  |
| ss_fast_passives, 1.08 V, 85 C | cancellation | 6.899 | 7.043 | ratio 1.021 | 6.778 |
| ff_slow_passives, 1.08 V, 85 C | gain_db | 14.32 dB | 13.55 dB | -0.78 dB |  |
| ff_slow_passives, 1.08 V, 85 C | nf_db | 3.95 dB | 3.87 dB | -0.08 dB |  |
| ff_slow_passives, 1.08 V, 85 C | cancellation | 8.099 | 8.236 | ratio 1.017 | 6.834 |

The gain is predicted 0.6 to 0.8 dB high at every point compared, within the 1 dB limit but with little to spare. NF is predicted 0.08 to 0.20 dB high, and the cancellation gain agrees within a ratio of 1.024.

Before attempt 2 the same command failed on gain by 4.20 dB, with NF 0.8 dB low (at commit 6c8132d, on the design of commit f729a22). The stage then had no conductance at `out`, no drain junctions, and one noise factor of 2/3 for every channel, where the PSP model gives 0.81 to 0.84 for the nmos and 1.48 to 1.50 for the pmos devices (tests/noise_factor.rs).

### Where the model departs

`--detail` prints the transfers at every frequency of the prediction at the point of the worst gain or NF error (same run, ff, 1.08 V, 85 C). Each cell gives the loaded equations' value, then ngspice's. The injected column of the equations is v(y)/v(x) for a current into Y, without the mirror.

| Frequency | \|v(out)/v(in)\| | \|v(y)/v(in)\| | injected \|v(y)/v(x)\| | realised \|A_X/A_Y\| |
|---|---|---|---|---|
| 0.100 GHz | 31.933 / 24.540 | 5.012 / 4.822 | 7.691 / 7.639 | 6.601 |
| 0.200 GHz | 30.265 / 23.439 | 4.991 / 4.799 | 7.697 / 7.637 | 6.611 |
| 0.258 GHz | 29.027 / 22.619 | 4.972 / 4.779 | 7.703 / 7.636 | 6.620 |
| 0.334 GHz | 27.228 / 21.408 | 4.941 / 4.746 | 7.713 / 7.637 | 6.635 |
| 0.431 GHz | 24.760 / 19.712 | 4.890 / 4.694 | 7.729 / 7.642 | 6.661 |
| 0.557 GHz | 21.630 / 17.502 | 4.809 / 4.611 | 7.755 / 7.659 | 6.703 |
| 0.719 GHz | 18.012 / 14.871 | 4.683 / 4.484 | 7.799 / 7.697 | 6.772 |
| 0.928 GHz | 14.226 / 12.031 | 4.492 / 4.297 | 7.870 / 7.772 | 6.885 |
| 1.199 GHz | 10.648 / 9.255 | 4.220 / 4.035 | 7.986 / 7.904 | 7.068 |
| 1.549 GHz | 7.606 / 6.796 | 3.860 / 3.695 | 8.170 / 8.122 | 7.359 |
| 2.000 GHz | 5.303 / 4.827 | 3.421 / 3.291 | 8.456 / 8.458 | 7.811 |

- The gain to `out` is still 2.3 dB high at 0.1 GHz and 0.8 dB high at 2 GHz. The least gain over the band, which is what the row judges, sits at 2 GHz.
- The paths into `out` do not cancel M1's noise exactly in ngspice. The realised gain \|A_X/A_Y\| is 14 % under the injected v(y)/v(x) at 0.1 GHz and 8 % under it at 2 GHz, and the equations do not see this, because they put the cancellation gain on gm2/gm3 and the mirror alone. The sizing still draws M3 from M2 / (1 + RF/Rs).

## Limits of the prediction

- The tables are of nmos and pmos with 3 um fingers and the source on the body. The drawn 3.46 um nmos fingers carry 3.3 % more current than the tables give, and M2C's body effect is left out.
- MR's current is taken from the W/L ratio, and MC's from the W/L ratios times a fitted gain, without the Vds of the mirrors at each point.
- MC, MT, M5D, MS and the servo pair are not in the headroom table, and the cascode range that keeps MC's margin is a choice in the design file.
- The drain junctions are in the tables at 4 fingers of 3 um and are scaled by width alone. The source junctions, and the junction capacitance at X, are left out. M5's gate capacitance across R5 is left out, so M5's noise is its low-frequency value.
- S11 comes out 1.3 to 1.5 dB worse than ngspice at the worst points. At ff_slow_passives, 85 C, 1.08 V on the design of f729a22 the sizing's input impedance at 2 GHz is 64.3 - j36.5 ohm against ngspice's 62.2 - j29.8 ohm, so about 33 fF too much at X and 1.3 mS too little conductance. The design file's S11 margin is 0.2 dB for this reason, and the benches hold the schematic to -11.5 dB in doc/lna.md.
- CL's drawn area is not checked against the 40 pF that the equations take, because the kit data holds no gate capacitance per area.
- The noise factor 2/3 is an assumption and must be checked against ngspice .noise runs once the netlist and benches exist.
- rppd is drawn with the card's end resistance (35 ohm um at each end) but has not been simulated.
- The search is a grid and coordinate passes, not a global search, and RL ends at its upper bound.
- The M2 and M2C mirror error comes only from the Vds difference in the tables. Mismatch and the servo's DC error are not modelled.

# The mirror array

`lna_mirror` is the matched nmos array of the LNA's M1, M2 and M3, drawn by the tiler from `designs/lna_mirror.toml`. Sources and bulk are on `vss`. This note describes the drawing, the sizing of its wires from the drain currents, the feed of the `in` gates and the extracted coupling, with the runs that gave each figure. The layout described here was made on 2026-12-23 by `make` at commit 0a48c67, which runs `target/release/wellmatch layout --array designs/lna_mirror.toml --out build`.

| Device | Gate | Drain | Fingers | Width | Drain current |
|---|---|---|---|---|---|
| M1 | `in` | `y` | 34 | 117.64 um | 3.0 mA |
| M2 | `in` | `c` | 90 | 311.4 um | 8.0 mA |
| M3 | `y` | `d3` | 10 | 34.6 um | 0.9 mA |

The finger width of 3.46 um is the choice of `choose_finger_width` at the probe point of `tests/cases/equations/points.toml` with the gates contacted at both ends. The counts keep the probe's widths (M1 120 um, M2 310 um, M3 36 um) with M2 / M3 = 9.

## Placement

Every row carries one gate net. M3 (gate `y`) takes the centre row of seven alone, and M1 and M2 (gate `in`) take the six rows around it, so no `y` gate track runs beside an `in` one. Fingers are paired on a shared drain. Each slot and its point reflection through the array centre hold the same device, so every centroid sits at the centre. M1 and M2 both have an odd number of pairs (17 and 45), so they share the centre column of the six outer rows: M1 takes the slots at row offsets -3, +1 and +2 from the centre row and M2 their reflections, and each set sums to zero.

The four spare slots are dummy pairs at the ends of the bottom and top rows, and every row ends in two dummy fingers at each side. The other pairs are dealt row by row to the device furthest behind its share, keeping each run of one device within its share's run length where a choice exists. The longest run of M2 is now 4 pairs (8 fingers), against 18 fingers before, and of M1 2 pairs. The rows read, bottom to top (A for M1, B for M2, C for M3, a dot for a dummy pair):

    .BBABBBBAB.
    BBBABABABBB
    BABBAABBBAB
       CCCCC
    BABBBBABBAB
    BBBABBBABBB
    .BABBABABB.

The first line is the top row. All dummies have every terminal on `vss`, and their gates are tied by Metal1 to the tie row under their row, so no `vss` gate track is needed.

## A row

Bottom to top, each row holds:

- a p+ tie row, its Activ reaching to 0.44 um under the row's Activ, with its contacts at its bottom under Metal1 kept 0.34 um from the gate bus above it;
- a gate contact under every finger, joined by a Metal1 bus 0.21 um tall with a Via1 at each gate, and the Metal2 gate track (0.3 um) over it;
- over the fingers, Metal2 tracks each sized for the row's share of its current: the `vss` source bus, the drain track of `y`, a `vss` shield, the drain track of `c`, and a `vss` shield under the gate track above;
- a gate contact over every finger, its Metal1 bus raised to carry its Via1s 0.15 um higher, and the upper Metal2 gate track.

The upper shield keeps the `c` track (M2's drain, which swings about as much as `in`) from running beside the upper `in` track. M3's row holds the `vss` bus, the `d3` track and the upper shield. Where M3's row meets its neighbours, a `vss` Metal2 shield runs between the `in` gate track of one row and the `y` gate track of the other. The row pitch (5.07 um) is set by that shielded gap.

Straps are Metal3, one per net. The `in` strap runs at the left of the rows and is joined to each row's two gate tracks by a Metal2 plate under it with a 7 by 9 array of Via2s. The other straps run at the right, in the order `y`, `vss`, `c`, `d3`, from the rows up to their pins at the top edge. The `y` strap comes first, so that the tracks at the gain node are the shortest. The guard ring's Metal1 is joined to the `vss` strap by Via1 and Via2 arrays at the ring's top and bottom.

| Pin | Layer | Place |
|---|---|---|
| `in` | Metal3 | a 2 um section in the middle of the `in` strap's height, beside M3's row |
| `y`, `vss`, `c`, `d3` | Metal3 | each whole strap, labelled at the top edge |

The `in` pin sits in the middle of its strap, where the strap has no taps, because a via stack from the pad lands there and the strap then feeds two halves of three rows each. From the top edge the strap would carry all the gate current over its whole length, and the feed resistance of the strap would be about three times larger. The LEF obstructs the rest of the `in` strap on Metal3, and Metal1 and Metal2 over the whole cell.

## Currents

Each wire and via is sized from the SG13G2 Process Specification, section 2.15 (Metal1 0.36 mA up to 0.36 um and 1 mA/um above, Metal2 to Metal5 0.6 mA up to 0.3 um and 2 mA/um above, 0.3 mA per contact, 0.4 mA per Via1 to Via4) with at least 5% to spare. A strap and its pin carry the whole net's current, a row's track its row's share, and a via array what passes through it. Each net is drawn as a tree from its pin: one strap per net and one track per net and row.

| Strap | Current | Width | Limit at that width |
|---|---|---|---|
| `vss` | 11.9 mA | 6.25 um | 12.5 mA |
| `c` | 8.0 mA | 4.2 um | 8.4 mA |
| `y` | 3.0 mA | 1.575 um | 3.15 mA |
| `d3` | 0.9 mA | 1.11 um, for three Via2s on its track (0.475 um would carry it) | 2.22 mA |
| `in` | none | 3.0 um, for the feed | |

| Row (bottom = 0) | M1, M2, M3 pairs | `vss` bus | `y` track | `c` track | `d3` track |
|---|---|---|---|---|---|
| 0 | 3, 6, 0 | 1.596 mA, 0.84 um | 0.529 mA, 0.2 um | 1.067 mA, 0.56 um | |
| 1 | 2, 9, 0 | 1.953 mA, 1.03 um | 0.353 mA, 0.2 um | 1.600 mA, 0.84 um | |
| 2 | 3, 8, 0 | 1.952 mA, 1.025 um | 0.529 mA, 0.2 um | 1.422 mA, 0.75 um | |
| 3 | 0, 0, 5 | 0.900 mA, 0.475 um | | | 0.900 mA, 0.475 um |
| 4 | 4, 7, 0 | 1.950 mA, 1.025 um | 0.706 mA, 0.375 um | 1.244 mA, 0.655 um | |
| 5 | 3, 8, 0 | 1.952 mA, 1.025 um | 0.529 mA, 0.2 um | 1.422 mA, 0.75 um | |
| 6 | 2, 7, 0 | 1.597 mA, 0.84 um | 0.353 mA, 0.2 um | 1.244 mA, 0.655 um | |

Where a track meets its strap, the Via2 array fills the crossing. A `vss` bus has 45 Via2s in rows 1, 2, 4 and 5, 30 in rows 0 and 6 and 15 in M3's row, a `c` track 20 (10 in row 0), a `y` track 4 and the `d3` track 3, against at most 6, 5, 2 and 3 needed with 5% to spare. Each `vss` shield has 15. These counts were read from the GDS built at the merge of the tiler and the current rule (`make`, 2026-12-23) with a KLayout script that was not kept. A contact column carries two fingers, at most 0.178 mA, so one of its ten contacts, its 0.21 um Metal1 strip and one of its Via1s would carry it. The tiler refuses to draw an array in which a column would exceed its strip, contacts or Via1s.

## The feed of `in`

The target is the gate resistance of the `in` fingers in parallel, R_finger / N with N = 124. With the gate contacts as drawn (one contact and one Via1 at each end, the contact centre 0.22 um beyond the Activ), `finger_gate_resistance(..., double_sided = true)` at 3.46 um gives

    R_finger = (15 + 9) / 2 + 7 / (2 * 0.13) * (0.22 + 3.46 / 6) = 33.45 ohm,   R_finger / 124 = 0.2697 ohm.

With the probe's extension of 0.29 um the finger is 35.33 ohm and the share 0.2849 ohm, so the drawn contacts give the tighter target.

Each piece of the feed counts with the square of the share of the gate current that passes through it, which is the resistance that adds in series with the gates for their thermal noise. The strap is taken as tapped at the centres of each row's two gate tracks (0.27 um under and 3.88 um over the row's Activ), the Metal2 plates under the strap are left out as conductors, and so are the Metal1 gate buses, which run in parallel with the gate tracks through a Via1 at every gate. The figure is therefore on the high side. The outer rows hold 18 `in` fingers and the other four rows 22.

| Piece | Layer | Length | Width | Squares | Vias | Share of the current | Resistance |
|---|---|---|---|---|---|---|---|
| strap, pin to the first tap, each half | Metal3 | 2.995 um | 3.0 um | 1.00 | | 62/124 | 2 x 0.0220 ohm |
| strap, across a row | Metal3 | 4.15 um | 3.0 um | 1.38 | | 51/124, 29/124, 9/124 | 2 x 0.0279 ohm |
| strap, between rows | Metal3 | 0.92 um | 3.0 um | 0.31 | | 40/124, 18/124 | 2 x 0.0034 ohm |
| plate to strap, one per row | Via2 | | | | 63 at 9 ohm | 22/124 or 18/124 | 0.0240 ohm |
| gate track of a 22-finger row, plate to first gate | Metal2 | 1.425 um | 0.3 um | 4.75 | | 11/124 | 8 x 0.0033 ohm |
| gate track of a 22-finger row, along 21 gate pitches | Metal2 | 10.71 um | 0.3 um | 35.7 | | 11/124 falling to 0.5/124 | 8 x 0.0080 ohm |
| gate track of an 18-finger row, plate to first gate | Metal2 | 2.445 um | 0.3 um | 8.15 | | 9/124 | 4 x 0.0038 ohm |
| gate track of an 18-finger row, along 17 gate pitches | Metal2 | 8.67 um | 0.3 um | 28.9 | | 9/124 falling to 0.5/124 | 4 x 0.0043 ohm |
| upper Via1 to its gate contact | Metal1 | 0.15 um | 0.26 um | 0.6 | | 1/248 per contact | under 0.001 ohm |

Along a track of n gates at 0.51 um, the sum of (share beyond)^2 over the pitches is 0.51 (n - 1) n (2n - 1) / (6 n^2) um of full-share length, 3.489 um for n = 22 and 2.810 um for n = 18. In total:

| Part | Resistance |
|---|---|
| strap | 0.1065 ohm |
| Via2 arrays | 0.0240 ohm |
| gate tracks | 0.1232 ohm |
| feed | 0.2537 ohm |
| share, R_finger / 124 | 0.2697 ohm |

The feed stays under the share with 6% to spare. The tiler chooses the `in` strap as the narrowest, in steps of 0.25 um from 1 um, whose feed with 5% added stays under the share, and 3.0 um is that width. The test `the_in_feed_matches_a_hand_calculation_and_stays_under_the_finger_share` in `tests/layout.rs` repeats this calculation against the tiler's figure. A gate net that no strap up to 16 um can feed within its share is drawn with the 16 um strap, and the figure is kept in the drawing's `feeds`.

## Extracted coupling

Both runs were made on 2026-12-23 and read `build/signoff/lna/netlists/lna_mirror.spice`, summing every capacitor between each pair of nets.

- Before: the tree at commit 19ba844, `make build/gds/lna_mirror.gds build/spice/lna_mirror.spice` (the device tables were not built, since the checks read only the layout and the schematic) and `signoff run --only drc,lvs,pex signoff/lna.toml`.
- After: the tree at commit 0a48c67, `make` and `signoff run signoff/lna.toml`.

| Nets | Before | After |
|---|---|---|
| `in`, `y` | 18.37 fF | 2.92 fF |
| `in`, `vss` | 38.68 fF | 78.30 fF |
| `y`, `vss` | 22.78 fF | 65.45 fF |
| `c`, `in` | 2.85 fF | 7.46 fF |
| `c`, `y` | 17.35 fF | 1.76 fF |
| `d3`, `y` | 8.31 fF | 0.90 fF |
| `c`, `vss` | 39.13 fF | 100.24 fF |
| `d3`, `vss` | 12.73 fF | 13.07 fF |
| `c`, `d3` | 9.44 fF | 4.14 fF |
| `d3`, `in` | 1.63 fF | 0.01 fF |
| all wiring | 171.3 fF | 274.2 fF |

The coupling from `in` to `y`, which counts 5 to 8 times at X, falls by 15.5 fF. The rest was not split further. M1's own drain strips beside its gates and the `y` tracks that cross the `in` gates are the places left where the two nets meet.

The price is capacitance to `vss`. Every `in` gate track now has a `vss` track beside it, the gates are fed from both ends, so there are twice as many gate tracks, and the `in` strap and plates add their own. `in` to `vss` rises by 39.6 fF, which adds directly to C_X. `y` to `vss` rises by 42.7 fF, which adds to the capacitance at Y, mostly because every `y` track runs between two `vss` tracks at the least space.

The upper shields were weighed in an extraction of the same drawing without them (`signoff run --only lvs,pex signoff/lna.toml` on a build that was not kept, 2026-12-23). `in` to `vss` was then 68.6 fF and `c` to `in` 11.2 fF. With the coupling to `c` counted twice, that is 91.0 fF at X against 93.2 fF with the shields, a difference of under 1% of C_X. The shields stay, because they keep M2's drain off `in`, and the swing at `c` grows towards the top of the band as the cascode's input pole comes near.

## Area

| Drawing | Width | Height | Area |
|---|---|---|---|
| before (4 rows of 3 um fingers, single-sided gates) | 23.58 um | 25.96 um | 612.1 um2 |
| after | 31.275 um | 36.745 um | 1149.2 um2 |

The straps at the right take 13.9 um of the width, and the rows are taller for the second gate contact, its tracks and the shields.

# Headroom of the hand-chosen LNA schematic

The hand-chosen sizing (the sizing file that the netlister reads until the sizing step writes its own) met the supply current and the DC level of `out` at all 45 points, but left less than 50 mV of Vds - Vdsat at 6 of them. The window of `out` lies between M2C below and M5 above. The cascode bias is a current from `ibias` through RC into the diode MCR, so it follows rppd by 10% either way, and it rose by 36 mV from 1.08 to 1.32 V because every mirror of its chain (MBN, MNC, MC) sees the supply on its drain. M2C lost its margin at the fast, hot points at high supply, where the cascode level was highest and the Vth of M2C lowest.

## What was changed

- The cascode bias mirrors were made long, so the cascode level follows the supply less: MND and MNC at 8 um by 4 um, MPC and MC at 40 um by 2 um. MBN stays matched to the ibias diode MB at L = 0.5 um.
- RC was set to 27.5 kohm, which puts M2 and M2C at about the same margin at ss_fast_passives, 85 C.
- R5 and R5D were both lowered by 9% (22 to 20 ohm, 1500 to 1364 ohm), so M5 gains the drop across R5 and M5D keeps its own, because the two drops stay in ratio.

The cascode level at tt, 27 C, 1.2 V moved from 849 to 838 mV. Its rise from 1.08 to 1.32 V at ff, 85 C fell from 36 mV to 22 mV.

## Attempts

Every attempt ran the `op` bench at all 45 points on the schematic, with `wellmatch netlist --sizing FILE --out build` followed by `signoff sim -j 4 signoff/lna.toml op --schematic`. The attempts before the last ran on a copy of the sizing file with the listed changes, on commit cf11ebb. Headroom is the bench's `headroom_mv` (least over every transistor), and the device is the one the bench names.

| Attempt | Change from the previous design | Least headroom | Device and point | Points under 50 mV | Largest supply current |
|---|---|---|---|---|---|
| start | none (hand sizing at cf11ebb) | 37.8 mV | M2C, ff, 85 C, 1.32 V | 6 | 13.75 mA |
| a1 | MBN 8/2 um, MND and MNC 8/4 um, MPC and MC 80/4 um | -5.7 mV | MC, ss, -40 C, 1.08 V | 45 | 13.93 mA |
| a2 | MBN back to 2/0.5 um, MPC and MC 40/2 um, RC 24 kohm | 26.1 mV | M2, ss_fast_passives, 85 C, 1.08 V | 8 | 13.33 mA |
| a2' | as a2, RC 22 kohm | 11.4 mV | M2, ss_fast_passives, 85 C, 1.08 V | 19 | 13.16 mA |
| a3 | as a2, RC 27 kohm | 47.4 mV | M5, ff_slow_passives, 85 C, 1.08 V | 2 | 13.57 mA |
| a3' | as a2, RC 27.5 kohm | 46.1 mV | M5, ff_slow_passives, 85 C, 1.08 V | 1 | 13.61 mA |
| a4 (kept) | as a3', R5 20 ohm, R5D 1364 ohm | 51.7 mV | M2, ss_fast_passives, 85 C, 1.08 V | 0 | 13.61 mA |
| a4' | as a3', R5 19 ohm, R5D 1295 ohm | 51.7 mV | M2, ss_fast_passives, 85 C, 1.08 V | 0 | 13.61 mA |

In a1 the long MC could not source its current at 1.08 V, and the long MBN no longer matched MB. The DC level of `out` stayed within -2.5 to 10.0 mV of `vref` in every attempt.

## The kept design

On the kept design, `signoff sim -j 4 signoff/lna.toml op --schematic` gives at all 45 points a least headroom of 51.7 mV (M2 at ss_fast_passives, 85 C, 1.08 V), a largest supply current of 13.61 mA (ff_slow_passives, 85 C, 1.32 V) and `out` within -2.2 to 9.6 mV of `vref`. The run was repeated on the commit that holds this note.

The margin is thin. M2 and M2C share the window at ss_fast_passives, 85 C, where `vref` and so `out` sit 10% low with the fast passives, and the two together have only about 110 mV. A `vref` that follows rppd less would widen it, and so would a cascode bias from a replica of M2 and M2C. Neither was tried.

Note that lowering R5 weakens the degeneration of M5, whose noise share the architecture budgets at 9%. No noise bench exists yet, so this cost has not been measured.

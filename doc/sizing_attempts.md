# Headroom of the hand-chosen LNA schematic

The hand-chosen sizing (the sizing file that the netlister reads until the sizing step writes its own) met the supply current and the DC level of `out` at all 45 points, but left less than 50 mV of Vds - Vdsat at 6 of them. The window of `out` lies between M2C below and M5 above. The cascode bias is a current from `ibias` through RC into the diode MCR, so it follows rppd by 10% either way, and it rose by 36 mV from 1.08 to 1.32 V because every mirror of its chain (MBN, MNC, MC) sees the supply on its drain. M2C lost its margin at the fast, hot points at high supply, where the cascode level was highest and the Vth of M2C lowest.

## What was changed

- The cascode bias mirrors were made long, so the cascode level follows the supply less: MND and MNC at 8 um by 4 um, MPC and MC at 40 um by 2 um. MBN stays matched to the ibias diode MB at L = 0.5 um.
- R5 and R5D were both lowered by 14% (22 to 19 ohm, 1500 to 1295 ohm), so M5 gains the drop across R5 and M5D keeps its own, because the two drops stay in ratio.
- RR was raised from 25.5 to 26 kohm, which lifts `vref` and `out` by about 10 mV into the room that the lower R5 gives M5.
- RC was set to 28.2 kohm, which puts M2 and M2C at about the same margin at ss_fast_passives, 85 C.

The cascode level at tt, 27 C, 1.2 V moved from 849 to 846 mV and `vref` from 519 to 528 mV. The rise of the cascode level from 1.08 to 1.32 V at ff, 85 C fell from 36 mV to 25 mV.

## Attempts

Every attempt ran the `op` bench at all 45 points on the schematic, with `wellmatch netlist --sizing FILE --out build` followed by `signoff sim -j 4 signoff/lna.toml op --schematic`. Attempts a1 to a4' ran on a copy of the sizing file with the listed changes on commit cf11ebb, and b1 to c3 on a copy of the a4 sizing on commit 18054b8. Headroom is the bench's `headroom_mv` (least over every transistor), and the device is the one the bench names.

| Attempt | Change from the previous design | Least headroom | Device and point | Points under 50 mV | Largest supply current |
|---|---|---|---|---|---|
| start | none (hand sizing at cf11ebb) | 37.8 mV | M2C, ff, 85 C, 1.32 V | 6 | 13.75 mA |
| a1 | MBN 8/2 um, MND and MNC 8/4 um, MPC and MC 80/4 um | -5.7 mV | MC, ss, -40 C, 1.08 V | 45 | 13.93 mA |
| a2 | MBN back to 2/0.5 um, MPC and MC 40/2 um, RC 24 kohm | 26.1 mV | M2, ss_fast_passives, 85 C, 1.08 V | 8 | 13.33 mA |
| a2' | as a2, RC 22 kohm | 11.4 mV | M2, ss_fast_passives, 85 C, 1.08 V | 19 | 13.16 mA |
| a3 | as a2, RC 27 kohm | 47.4 mV | M5, ff_slow_passives, 85 C, 1.08 V | 2 | 13.57 mA |
| a3' | as a2, RC 27.5 kohm | 46.1 mV | M5, ff_slow_passives, 85 C, 1.08 V | 1 | 13.61 mA |
| a4 | as a3', R5 20 ohm, R5D 1364 ohm | 51.7 mV | M2, ss_fast_passives, 85 C, 1.08 V | 0 | 13.61 mA |
| a4' | as a3', R5 19 ohm, R5D 1295 ohm | 51.7 mV | M2, ss_fast_passives, 85 C, 1.08 V | 0 | 13.61 mA |
| b1 | as a4, RR 26 kohm, RC 28 kohm | 51.6 mV | M5, ff_slow_passives, 85 C, 1.08 V | 0 | 13.65 mA |
| b2 | as a4, RR 26.5 kohm, RC 28.5 kohm | 39.5 mV | M5, ff_slow_passives, 85 C, 1.08 V | 1 | 13.70 mA |
| b3 | as a4, RR 26.5 kohm, RC 28 kohm | 40.7 mV | M5, ff_slow_passives, 85 C, 1.08 V | 1 | 13.66 mA |
| c1 | as a4', RR 26 kohm, RC 28 kohm | 56.0 mV | M2, ss_fast_passives, 85 C, 1.08 V | 0 | 13.65 mA |
| c2 (kept) | as a4', RR 26 kohm, RC 28.2 kohm | 56.8 mV | M2C, ss_fast_passives, 85 C, 1.32 V | 0 | 13.67 mA |
| c3 | as a4', RR 26.25 kohm, RC 28.2 kohm | 54.7 mV | M5, ff_slow_passives, 85 C, 1.08 V | 0 | 13.67 mA |

In a1 the long MC could not source its current at 1.08 V, and the long MBN no longer matched MB. The DC level of `out` stayed within -2.5 to 10.0 mV of `vref` in every attempt.

## The kept design

On the kept design (c2), `signoff sim -j 4 signoff/lna.toml op --schematic` gives at all 45 points a least headroom of 56.8 mV (M2C at ss_fast_passives, 85 C, 1.32 V), a largest supply current of 13.67 mA (ff_slow_passives, 85 C, 1.32 V) and `out` within -2.4 to 9.58 mV of `vref`.

The margin is still small at both ends of the window. M2 and M2C share it at ss_fast_passives, 85 C, where `vref` and so `out` sit 10% low with the fast passives. M5 bounds it at ff_slow_passives, 85 C, 1.08 V, where they sit 10% high (b2, b3 and c3 show how little room is left there). A `vref` that follows rppd less would widen the window at both ends, and so would a cascode bias from a replica of M2 and M2C. Neither was tried.

Note that lowering R5 weakens the degeneration of M5. M5 and R5 took 9% of the output noise at the worst corner of the last probe in the architecture (Operating point and budgets). No noise bench exists yet, so the cost of the lower R5 has not been measured.

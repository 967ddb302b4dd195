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

# Headroom of the sized LNA

The sizing's own design (from `wellmatch size designs/lna.toml`) first missed the op bench at 43 of 45 points, with M5D, MC and MSB at the least margin. Those devices were copied from the hand-chosen design, which ran `vref` at 0.53 V and the cascode bias at 0.85 V, and they did not fit the levels the sizing chose. The sized design now passes the op bench at all 45 points on the schematic.

## What was changed

- `out_v` was set to 0.58 V. At 0.65 V the servo pair MSB had no room, and at 0.53 V M2C lost its margin once the cascode bias came down.
- The cascode reference current carries a mirror gain from the design file (`cascode_mirror_gain` = 1.16). MBN and MNC run at a larger Vds than their diodes, so MC carried 14.0 uA where the W/L ratios give 12.06 uA (op bench, tt, 27 C, 1.2 V, attempt a6), and RC came out 16% too large. The gain is a fitted number and must be measured again if the mirrors change.
- The search's cascode range ends at 0.845 V. MC (320 um by 2 um at about 14 uA) needs about 0.16 V of Vsd at 1.08 V, and the cascode bias at ss runs about 50 mV above its level at tt.
- The search's M2 range ends at 450 um, because the wider designs that the search preferred drew more than 14 mA in ngspice (14.3 to 14.7 mA) while the sizing predicted 13.95 mA or less.
- MPC and MC were drawn at 320 um by 2 um, so MC's Vdsat is lower at 1.08 V.
- MCR was narrowed to 0.5 um by 0.13 um, so more of the cascode bias is its Vgs and less is the drop in RC, and the bias follows the rppd corner less.
- MT was widened to 40 um by 1 um, which lowers its Vgs and so gives M5D more Vds. MS was narrowed to 4 um by 1 um, which raises the servo output and gives MSB more Vds. MSLA and MSLB were widened to 8 um by 2 um, which gives MSA more Vds.
- MND and MNC were drawn at 8 um by 4 um and MPC and MC at 2 um length, as in the hand-chosen design.

## Attempts

Attempts a1 to a11 ran `wellmatch size designs/lna.toml --tables build/tables --out build`, `wellmatch netlist --sizing build/lna/sizing.toml --out build` and `signoff sim -j 3 signoff/lna.toml op --schematic`. Attempts x1 to x10 edited the netlist of the attempt named in their row by hand (not through the sizing) and ran the same bench, to find which devices the sizing must move. Each attempt keeps the changes of the one before, unless its row says otherwise. The device is the one the bench names at the worst point. The start row is from the earlier run at commit 4b11e96 and was not run again.

| Attempt | Change | Least headroom | Device and point | Points under 50 mV | Largest supply current | out_dc range | Commit |
|---|---|---|---|---|---|---|---|
| start | none | -92.5 mV | ff_slow_passives, 85 C, 1.32 V | 43 | 12.49 mA | -4.5 to 25.3 mV | 4b11e96 |
| a1 | `out_v` 0.53 V | -6.0 mV | MC, ss, 85 C, 1.08 V | 38 | 12.29 mA | -1.7 to 10.7 mV | 4b11e96 with the design edit |
| a2 | MND and MNC 8/4 um, MPC and MC 40/2 um | -12.7 mV | MC, ss, 85 C, 1.08 V | 38 | 12.21 mA | -1.8 to 10.8 mV | 7411219 |
| a3 | MT 64/1 um, MS 4/1 um, MPC and MC 80/2 um, `m2c_ratio` 1.25 | 24.7 mV | MC, ss, 27 C, 1.08 V | 10 | 14.60 mA | -8.4 to 4.7 mV | 7411219 with the design edits |
| a4 | `m2c_ratio` 1.0, MT 32/1 um | 0.4 mV | MC, ss, 85 C, 1.08 V | 30 | 12.23 mA | -6.7 to 5.6 mV | as a3 |
| x1 | a4's netlist, RC 56.3 to 49.2 um long, MPC and MC 160/2 um | 34.8 mV | M5D, ff, 85 C, 1.32 V | 11 | 11.98 mA | -6.4 to 5.8 mV | as a3 |
| x2 | MT 48/1 um | 38.4 mV | M2, ss_fast_passives, 85 C, 1.08 V | 5 | 11.98 mA | -6.5 to 5.8 mV | as a3 |
| a5 | design file as x2, MCR 1/1 um (the search moved to W1 200 um, I1 2.50 mA) | 23.9 mV | M2C, ff, 85 C, 1.32 V | 23 | 8.86 mA | -3.5 to 8.7 mV | as a3 |
| a6 | MCR back to 1.5/0.13 um | 6.9 mV | MC, ss, 27 C, 1.08 V | 34 | 12.25 mA | -6.8 to 5.5 mV | as a3 |
| x3 | a6's netlist, RC 45.8 um | 23.3 mV | M2, ss_fast_passives, 85 C, 1.08 V | 8 | 11.84 mA | -6.3 to 6.0 mV | as a3 |
| x4 | MPC and MC 320/2 um, RC 48 um | 35.6 mV | M2, ss_fast_passives, 85 C, 1.08 V | 3 | 11.94 mA | -6.4 to 5.8 mV | as a3 |
| x5 | RC 51 um (53 um gave 27.8 mV at MC) | 39.8 mV | MC, ss, 27 C, 1.08 V | 4 | 12.06 mA | -6.6 to 5.7 mV | as a3 |
| x6 | MCR 1/0.5 um, RC 39 um | -26.4 mV | M2, ss_fast_passives, -40 C, 1.08 V | 44 | 11.48 mA | -5.6 to 6.6 mV | as a3 |
| x7 | MCR 0.5/0.13 um, RC 43.5 um | -19.7 mV | MC, ss, 85 C, 1.08 V | 43 | 12.31 mA | -7.1 to 5.5 mV | as a3 |
| x8 | RC 33.5 um (35 um gave 27.5 mV) | 36.9 mV | MC, ss, 85 C, 1.08 V | 6 | 11.92 mA | -6.6 to 5.8 mV | as a3 |
| x9 | RR for `vref` 0.58 V, RC 32 um | 46.6 mV | MC, ss, 85 C, 1.08 V | 3 | 11.89 mA | -8.0 to 5.5 mV | as a3 |
| x10 | MSLA and MSLB 8/2 um, RC 31 um | 53.0 mV | MC, ss, 85 C, 1.08 V | 0 | 11.85 mA | -5.0 to 8.3 mV | as a3 |
| a7 | design file as x10, `out_v` 0.58 V (the search moved to W2 550 um, RC 42.0 um) | -8.8 mV | MC, ss, 85 C, 1.08 V | 12 | 14.69 mA | -7.2 to 6.3 mV | as a3 |
| a8 | `cascode_mirror_gain` 1.16 (RC 33.6 um) | 39.2 mV | MC, ss, 85 C, 1.08 V | 4 | 14.32 mA | -6.7 to 6.7 mV | 91b6cc4 |
| a9 | M2 range to 450 um, MT 40/1 um (the search moved to I1 3.75 mA, cascode 0.894 V) | 8.2 mV | MC, ss, 85 C, 1.08 V | 6 | 14.25 mA | -7.2 to 6.2 mV | 91b6cc4 with the design edits |
| a10 | cascode range to 0.87 V | 28.6 mV | MC, ss, 85 C, 1.08 V | 3 | 13.75 mA | -6.1 to 7.1 mV | as a9 |
| a11 (kept) | cascode range to 0.845 V | 51.0 mV | MC, ss, 85 C, 1.08 V | 0 | 13.21 mA | -6.3 to 7.0 mV | f729a22 |

In a3 the wider M2C let the search pick a wider M2, which drew 14.6 mA. In x6 the longer MCR had a lower Vgs than the short one (0.50 V against 0.54 V at tt, 27 C, 1.2 V), so the cascode bias fell where it was meant to rise. In a5 the longer MCR moved the search to a design of 8.9 mA with its worst headroom on M2C. The sizing's cascode bias ran 75 mV above its own figure in a6 (0.938 V against 0.863 V at tt, 27 C, 1.2 V), which led to the mirror gain.

## The kept design

On the kept design (a11), at commit bbea8f2, `make unit derivation check klvs` passed and `signoff run -v -j 3 signoff/lna.toml` ended SIGNOFF OPEN. Its op figures at all 45 points are a least headroom of 50.97 mV (MC at ss, 85 C, 1.08 V), a largest supply current of 13.21 mA (ff_slow_passives, 85 C, 1.32 V) and `out` within -6.34 to 7.00 mV of `vref`.

The margin is less than 1 mV above the row at MC, and M2 (52.3 mV at ss_fast_passives, 85 C, 1.08 V) and M5D (58.5 mV at ff, 85 C, 1.32 V) are close behind. MC and M2 share the 1.08 V supply between them at the ss corners, so the cascode range in the design file is a hand choice against this bench and not a rule the sizing derives. The sizing has no model of MC, MT, M5D or the servo pair, and its supply current runs 0.3 to 0.7 mA under ngspice for the wider designs.

# Noise figure of the sized LNA, attempt 1 of 3

With the ac, noise and psrr benches in place, the kept design above (a11) was run at all 45 points on the schematic. It meets the S11, gain, PSRR and supply-current limits everywhere, but its noise figure misses the 3.5 dB limit at 20 of the 45 points, worst at 4.42 dB (ss_fast_passives, 85 C, 1.08 V). The sizing had predicted 3.61 dB there. Every NF here is referred to a 290 K source, on the kit's default MOS card (rfmode=0), which has no gate resistance and its excess short-channel noise off.

The schematic also misses three of the margins that the layout needs: S11 reaches -11.13 dB (ff_slow_passives, 85 C, 1.08 V) against -11.5 dB, gain falls to 13.01 dB (ss_fast_passives, 85 C, 1.08 V) against 13.5 dB, and NF is above 3.2 dB at 29 points. The current (13.21 mA) and PSRR (30.5 dB at worst) keep theirs. The figures at every point are in doc/lna.md.

This is the first of the three recorded attempts that the specification asks for before the NF row may be called out of reach.

## What limits the noise figure

- NF is worst at the top of the band. At the worst point it is about 0.9 dB higher at 2 GHz than at 0.4 GHz, and the shares of M2 and of the injector (M5 with R5) grow with frequency (the per-device shares are in doc/lna_cases.md).
- The Y path carries less signal than an ideal stage. The gain from `in` to `y` is 4.22 at 0.4 GHz and 3.01 at 2 GHz at the worst point, where an ideal node `y` would give 1 - gm1 RF, about -8. The output conductance of M1 (L = 0.13 um) and M4 at `y` is 2.2 mS, which halves that gain at low frequency, and the capacitance at `y` (with the drain of M4, 520 um wide) takes more of it at 2 GHz. M1's noise is still cancelled, because the cancellation condition does not depend on the load at `y`. But the signal current at `out` falls, so every noise current at `out` that is not cancelled (M2, M5 with R5, M6 and M7) grows against the source's share.
- The injector is barely degenerated. R5 is 10 ohm, so M5 (1000 um by 0.35 um, in weak inversion) passes most of its own noise current to `out`. R5 is bounded by M5's headroom at ff_slow_passives, 85 C, 1.08 V (20 ohm leaves M5 28 mV). A smaller, more degenerated M5 also pulls its gate down. At 600 um and 30 ohm the gate sits at 0.16 V at ss, 85 C, 1.08 V, where the servo's sink MS is in triode and `out` is no longer held.

## Attempts

Each variant below is the sized netlist with the listed devices changed, run through benches/op.sp, ac.sp and noise.sp unchanged at the six points that bound the design. The table was written by `python3 tests/cases/lna/attempts.py build/spice/lna.spice` at commit e9d473b, on the netlist of the kept design a11. The last two columns come from a small deck inside that script: the gain from `in` to `y` at 0.4 and 2 GHz, and gds of M1 and M4 added. None of these variants was taken into the design.

| Variant | Point | NF (dB) | S11 (dB) | Gain (dB) | Idd (mA) | Headroom (mV) | out - vref (mV) | y/in at 0.4, 2 GHz | g at y (mS) |
|---|---|---|---|---|---|---|---|---|---|
| sized design | ss_fast_passives, 1.08 V, 85 C | 4.42 | -12.96 | 13.01 | 11.39 | 52.3 (xm2) | -5.0 | 4.22, 3.01 | 2.22 |
|  | ss, 1.08 V, 85 C | 4.23 | -11.87 | 13.05 | 11.54 | 51.0 (xmc) | -6.3 | 4.50, 3.13 | 2.22 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.95 | -11.13 | 13.54 | 12.66 | 56.7 (xmt) | -2.1 | 4.70, 3.29 | 2.42 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.77 | -11.92 | 14.96 | 13.21 | 67.7 (xm5d) | 6.6 | 4.88, 3.45 | 2.32 |
|  | ss, 1.08 V, -40 C | 2.82 | -13.81 | 14.83 | 11.30 | 55.9 (xmc) | -4.4 | 5.30, 3.63 | 2.06 |
|  | ff, 1.32 V, -40 C | 2.59 | -14.95 | 16.52 | 12.78 | 66.1 (xm5d) | 6.8 | 5.52, 3.88 | 2.04 |
| R5 15 ohm, R5D 750 ohm | ss_fast_passives, 1.08 V, 85 C | 4.32 | -12.96 | 12.95 | 11.40 | 52.3 (xm2) | -5.2 | 4.22, 3.01 | 2.22 |
|  | ss, 1.08 V, 85 C | 4.13 | -11.86 | 12.95 | 11.55 | 51.0 (xmc) | -6.6 | 4.50, 3.13 | 2.22 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.85 | -11.09 | 13.22 | 12.66 | 47.7 (xmt) | -2.4 | 4.70, 3.29 | 2.42 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.68 | -11.92 | 14.89 | 13.21 | 82.0 (xm5d) | 6.4 | 4.88, 3.45 | 2.32 |
|  | ss, 1.08 V, -40 C | 2.74 | -13.81 | 14.77 | 11.30 | 55.9 (xmc) | -4.6 | 5.30, 3.63 | 2.06 |
|  | ff, 1.32 V, -40 C | 2.52 | -14.96 | 16.48 | 12.79 | 76.7 (xm5d) | 6.6 | 5.52, 3.88 | 2.04 |
| R5 20 ohm, R5D 1000 ohm | ss_fast_passives, 1.08 V, 85 C | 4.26 | -12.95 | 12.89 | 11.40 | 52.3 (xm2) | -5.4 | 4.22, 3.01 | 2.22 |
|  | ss, 1.08 V, 85 C | 4.07 | -11.85 | 12.81 | 11.55 | 51.0 (xmc) | -6.8 | 4.50, 3.13 | 2.22 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.80 | -11.02 | 12.71 | 12.66 | 28.3 (xm5) | -2.8 | 4.70, 3.29 | 2.42 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.63 | -11.90 | 14.81 | 13.21 | 83.7 (xmt) | 6.1 | 4.88, 3.45 | 2.32 |
|  | ss, 1.08 V, -40 C | 2.68 | -13.80 | 14.69 | 11.30 | 55.9 (xmc) | -4.7 | 5.30, 3.63 | 2.06 |
|  | ff, 1.32 V, -40 C | 2.47 | -14.95 | 16.43 | 12.79 | 87.3 (xm5d) | 6.5 | 5.52, 3.88 | 2.04 |
| M5 600/0.35 um, R5 30 ohm, M5D 12 um, R5D 1500 ohm | ss_fast_passives, 1.08 V, 85 C | 4.06 | -13.10 | 13.98 | 11.40 | -28.4 (xms) | -6.4 | 4.22, 3.01 | 2.22 |
|  | ss, 1.08 V, 85 C | 3.89 | -11.90 | 13.34 | 11.55 | -99.3 (xms) | -8.5 | 4.50, 3.13 | 2.22 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.65 | -10.80 | 11.13 | 12.67 | -223.9 (xms) | -7.5 | 4.70, 3.29 | 2.42 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.47 | -12.08 | 15.91 | 13.22 | 52.6 (xmt) | 5.3 | 4.88, 3.45 | 2.32 |
|  | ss, 1.08 V, -40 C | 2.54 | -13.97 | 15.82 | 11.30 | 55.9 (xmc) | -5.1 | 5.30, 3.64 | 2.06 |
|  | ff, 1.32 V, -40 C | 2.35 | -15.25 | 17.84 | 12.79 | 104.1 (xm2) | 6.1 | 5.52, 3.88 | 2.04 |
| M4 at 12 A/m (MB, MR, MBN scaled with it) | ss_fast_passives, 1.08 V, 85 C | 4.42 | -14.37 | 13.50 | 11.29 | 62.0 (xmc) | -5.2 | 4.19, 3.35 | 2.39 |
|  | ss, 1.08 V, 85 C | 4.23 | -13.40 | 13.55 | 11.44 | 40.9 (xmc) | -6.5 | 4.47, 3.50 | 2.39 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.93 | -12.61 | 14.07 | 12.58 | 56.6 (xmt) | -2.3 | 4.80, 3.77 | 2.45 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.72 | -13.53 | 15.64 | 13.14 | 68.0 (xm5d) | 6.6 | 5.03, 3.97 | 2.29 |
|  | ss, 1.08 V, -40 C | 2.81 | -15.91 | 15.48 | 11.24 | 45.7 (xmc) | -4.7 | 5.39, 4.18 | 2.16 |
|  | ff, 1.32 V, -40 C | 2.56 | -16.58 | 17.29 | 12.71 | 66.2 (xm5d) | 6.7 | 5.75, 4.51 | 1.99 |
| M4 at 12 A/m, RF 350 ohm, M3 55.4 um | ss_fast_passives, 1.08 V, 85 C | 4.36 | -13.13 | 13.30 | 11.18 | 62.0 (xm2) | -5.4 | 4.61, 3.63 | 2.39 |
|  | ss, 1.08 V, 85 C | 4.18 | -12.19 | 13.33 | 11.32 | 40.9 (xmc) | -6.7 | 4.90, 3.79 | 2.39 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.89 | -11.52 | 13.84 | 12.45 | 55.8 (xmt) | -2.6 | 5.25, 4.07 | 2.45 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.69 | -12.38 | 15.39 | 12.99 | 70.4 (xm5d) | 6.3 | 5.51, 4.30 | 2.29 |
|  | ss, 1.08 V, -40 C | 2.78 | -14.46 | 15.24 | 11.13 | 45.7 (xmc) | -4.8 | 5.91, 4.51 | 2.16 |
|  | ff, 1.32 V, -40 C | 2.52 | -15.33 | 17.02 | 12.56 | 67.9 (xm5d) | 6.6 | 6.32, 4.89 | 1.99 |
| M4 at 12 A/m, RF 400 ohm, M3 48.4 um | ss_fast_passives, 1.08 V, 85 C | 4.34 | -12.01 | 13.06 | 11.06 | 62.0 (xm2) | -5.6 | 5.02, 3.91 | 2.39 |
|  | ss, 1.08 V, 85 C | 4.17 | -11.14 | 13.09 | 11.21 | 40.9 (xmc) | -6.9 | 5.32, 4.06 | 2.39 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.90 | -10.57 | 13.56 | 12.32 | 54.9 (xmt) | -2.8 | 5.67, 4.36 | 2.45 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.70 | -11.35 | 15.09 | 12.84 | 72.8 (xm5d) | 6.1 | 5.96, 4.61 | 2.29 |
|  | ss, 1.08 V, -40 C | 2.78 | -13.16 | 14.94 | 11.02 | 45.7 (xmc) | -4.9 | 6.41, 4.84 | 2.16 |
|  | ff, 1.32 V, -40 C | 2.53 | -14.09 | 16.69 | 12.42 | 69.7 (xm5d) | 6.5 | 6.88, 5.26 | 1.99 |
| RF 400 ohm, M3 48.4 um | ss_fast_passives, 1.08 V, 85 C | 4.32 | -10.49 | 12.56 | 11.17 | 52.3 (xm2) | -5.4 | 5.06, 3.44 | 2.22 |
|  | ss, 1.08 V, 85 C | 4.15 | -9.63 | 12.60 | 11.32 | 51.0 (xmc) | -6.7 | 5.35, 3.54 | 2.22 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.90 | -9.12 | 13.04 | 12.39 | 55.0 (xmt) | -2.6 | 5.52, 3.71 | 2.42 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.74 | -9.76 | 14.39 | 12.90 | 72.5 (xm5d) | 6.2 | 5.74, 3.91 | 2.32 |
|  | ss, 1.08 V, -40 C | 2.77 | -11.04 | 14.30 | 11.08 | 55.9 (xmc) | -4.6 | 6.27, 4.11 | 2.06 |
|  | ff, 1.32 V, -40 C | 2.55 | -12.03 | 15.89 | 12.49 | 69.6 (xm5d) | 6.5 | 6.54, 4.40 | 2.04 |
| RL 200 ohm | ss_fast_passives, 1.08 V, 85 C | 4.47 | -12.80 | 12.43 | 11.39 | 52.3 (xm2) | -5.0 | 4.22, 3.01 | 2.22 |
|  | ss, 1.08 V, 85 C | 4.28 | -11.75 | 12.54 | 11.54 | 51.0 (xmc) | -6.3 | 4.50, 3.12 | 2.22 |
|  | ff_slow_passives, 1.08 V, 85 C | 3.99 | -11.01 | 13.08 | 12.66 | 56.7 (xmt) | -2.2 | 4.70, 3.29 | 2.42 |
|  | ff_slow_passives, 1.32 V, 85 C | 3.81 | -11.78 | 14.49 | 13.21 | 67.7 (xm5d) | 6.6 | 4.88, 3.45 | 2.32 |
|  | ss, 1.08 V, -40 C | 2.85 | -13.66 | 14.33 | 11.30 | 55.9 (xmc) | -4.4 | 5.30, 3.63 | 2.06 |
|  | ff, 1.32 V, -40 C | 2.62 | -14.71 | 16.01 | 12.78 | 66.1 (xm5d) | 6.8 | 5.52, 3.88 | 2.04 |

The variants show the following:
- A larger R5 lowers NF by 0.1 to 0.16 dB, and then MT (47.7 mV) or M5 (28.3 mV) loses its headroom at ff_slow_passives, 85 C, 1.08 V.
- M5 at 600 um by 0.35 um with 30 ohm lowers the worst NF by 0.36 dB. The servo's sink then leaves saturation at three of the six points.
- M4 at 12 A/m in place of 6 A/m gives 1.5 dB more S11 margin and 0.5 dB more gain, with NF unchanged. MC then falls to 40.9 mV at ss, 85 C, 1.08 V, because MBN was scaled by hand here and its share of the ibias line moved.
- RF at 350 or 400 ohm lowers NF at 0.4 GHz, but it moves the worst NF (at 2 GHz) by 0.1 dB at most and costs S11.
- RL at 200 ohm costs gain and NF.

## What the next attempt changes

- The sizing's small-signal stage gets the drain junction capacitances. It already carries gds1, gds4 and a capacitance at `y`, but that capacitance is Cgs3 + Cgd3 + Cgd4 alone, without the drains of M1 and M4 (520 um). The load at `out` likewise leaves out the drains of M5 (1000 um), M7 and M2C, and the mirror node those of M3 and M6. M5's gate capacitance across R5 is also left out. The equations predicted 3.61 dB and 17.2 dB of gain where the benches give 4.42 dB and 13.0 dB, so a search on them cannot see what the top of the band costs.
- The injector is resized with its sink chain. M5 is made narrower, with more degeneration, and MS and MT are sized for a gate of M5 near 0.15 V, so that MS keeps its headroom.
- M4 runs at a higher density (about 12 A/m), with MB, MR and MBN resized by the sizing from the ibias line, and the S11 margin it buys is spent on RF or on M2's width.

# Noise figure of the sized LNA, attempt 2 of 3

Attempt 1 found that the sizing could not see what the top of the band costs. Attempt 2 therefore changed the sizing's model and budgets and let the search choose again. The search itself and the topology were not changed.

## What was changed

- The device tables gained the drain junction capacitance per width (the PSP model's `cjd`). The stage now carries it at `y` (M1, M4), at the mirror line (M3, M6) and at `out` (M5, M7, M2C).
- The stage gained a conductance at `out`, made of the output conductance of M7, of M5 under R5 and of M2 under its cascode. ngspice gave `out` 201 ohm at 0.1 GHz where the stage had taken RL alone, 364 ohm at that point. The lcapy derivation carries the same conductance.
- Every channel had the long-channel noise factor of 2/3. The PSP model of the default card gives 0.81 to 0.84 for the nmos and 1.48 to 1.50 for the pmos devices at their biases (`tests/noise_factor.rs`). The stage now has a noise factor for each kind, 0.83 and 1.49.
- The current budget (the limit less its margin) became a constraint of the search, and its margin rose from 0.4 to 0.8 mA. The added 0.4 mA covers the sizing's own shortfall against ngspice, which comes from the tables' 3 um fingers.
- The S11 margin of the design file fell from 1.5 to 0.2 dB, because the sizing's S11 now runs 1.3 to 1.5 dB worse than ngspice. With the 1.5 dB margin the search traded NF for an S11 that ngspice did not need, and chose W1 192 um, I1 3.8 mA and RF 333 ohm. With the servo as drawn, the op check refused that design (MSB at -105 mV at ss_fast_passives, 1.32 V, -40 C, because MS was asked for less than nothing). With MF narrowed to 44 um and MS widened to 4 um it passed the op check but gave 4.56 dB of NF and 45 degrees of phase margin (`signoff run` on a scratch build, not kept), so neither was taken.

## Result

`make test WORKERS=6` at commit 1555fcb sized the design again, checked it with `wellmatch predict`, and ran every bench through `signoff run signoff/lna.toml`. The search moved RF from 303.0 to 330.7 ohm and kept everything else.

| Figure | Attempt 1 (f729a22, run at e17785f) | Attempt 2 (1555fcb) | Point of attempt 2 |
|---|---|---|---|
| NF, worst | 4.42 dB, 20 points over 3.5 dB | 4.31 dB, 17 points over | ss_fast_passives, 85 C, 1.08 V |
| NF over the 40 samples | 3.57 dB, 7 samples over | 3.48 dB, none over | tt, sample 14 |
| S11, worst | -11.14 dB | -10.35 dB | ff_slow_passives, 85 C, 1.08 V |
| gain, least | 13.01 dB | 12.98 dB | ss_fast_passives, 85 C, 1.08 V |
| supply current | 13.20 mA | 13.20 mA | ff_slow_passives, 85 C, 1.32 V |
| PSRR at 10 and 500 MHz | 32.70 and 30.51 dB | 32.77 and 30.46 dB | ff_slow_passives, 85 C, 1.08 V |
| predicted against simulated | gain 4.20 dB high, NF 0.81 dB low | gain 0.82 dB high, NF 0.20 dB high at most | |

The `nf_mismatch` row is now met on the schematic. The `nf` row still misses by 0.81 dB at its worst point. The sizing itself predicts 4.42 dB there, so the equations now agree with the bench that this topology, at its present sizes and current, does not reach 3.5 dB at 85 C and 1.08 V with the fast passives.

## What limits it

At the worst NF point the sizing's excess noise factors at 2 GHz add to 1.76 against 1.0 for the source. M2 gives 0.70 of it, the injector (M5 with R5) 0.48, RF 0.15, M7 0.13 and M4, M6, M1, M3, RL and M2's gate resistance 0.03 to 0.07 each. NF at 290 K reaches 3.5 dB only if their sum falls to about 1.24 at 85 C, so the injector alone cannot close the gap, and M2 is bounded by the current budget.

## What the next attempt changes

- M5, R5 and the diode ratio become search parameters, with the servo's sink chain (MS, MF, MT) sized from the diode current the sizing predicts, so that a more degenerated M5 keeps its gate and its sink in range. The injector's 0.48 is the largest share that no other row pays for. Two probes after attempt 2 point the same way, and neither was kept. On the netlist of 1555fcb, M3 widened from 18 to 20 and 22 fingers moved current from M5 into the Y path and gave a worst NF of 4.23 and 4.17 dB against 4.31 dB, with S11 at -10.21 and -10.06 dB and up to 13.51 mA (one scratch run of the op, ac and noise benches at five points, not kept). A factor on M3's width in the design file (1.15 and 1.3) made the search move to other designs, and the op check refused both, because the servo's sink MS was asked for less than nothing at ss_fast_passives, 1.32 V, -40 C (MSB at -336 and -353 mV). So the sink chain must follow the design before M3 or M5 can move.
- M3 is sized from the realised cancellation of the loaded stage rather than from M2 / (1 + RF/Rs). `wellmatch predict` shows the realised \|A_X/A_Y\| 14 % under the injected v(y)/v(x) at 0.1 GHz, so M1's noise is not cancelled in full (M1 takes 1.6 % of the output noise at 2 GHz).
- The S11 error of the sizing (about 33 fF too much at X at 2 GHz) is found device by device, so that the S11 margin can return to the schematic's 1.5 dB.

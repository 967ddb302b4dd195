# The servo loop and its bench

The servo holds `out` at `vref`. MSA and MSB compare `vref` with `vcm`, MSLA and MSLB load the pair, and the pair's output current integrates on CS at `ns`. MS turns `ns` into a sink current at `d5`, the pmos diode M5D with MT, RT and CT carries it, and M5 mirrors it into `out`. The loop's dominant pole is at `ns`, and its next poles are at `g5` (C5 and M5's gate) and at `vcm` (CL behind `out`), both at a few MHz.

## Servo devices

The loop as first netlisted (the schematic of 04b7586, run with `wellmatch loop-bench` at eight points) crossed unity at 1.9 to 3.2 MHz, among the poles at `g5` and `vcm`, with 10.7 to 32.1 degrees of phase margin. At ff, -40 C, 1.32 V it did not settle, and `out` ended 256 mV below `vref` after 10 us. We lowered the loop gain in the servo alone and left the signal path and the injector as sized:

| Device | Before | Now | Why |
|---|---|---|---|
| MF | none | nmos 54/4 um, 27 fingers, gate at `nb` | sinks a fixed 80 uA or so of the diode's 98 to 122 uA, as 6.75 times MND, so MS trims only the rest |
| MS | nmos 4/1 um | nmos 2/4 um | at 2 to 29 uA and a larger overdrive its gm is several times lower |
| RST | 10 kohm | 20 kohm | halves the tail current and the pair's gm |
| CS | 20 pF (116 by 116 um) | 30 pF (142 by 142 um) | lowers the crossing at ff, -40 C, where the gain is highest |

MF draws its current from the cascode bias line, so it tracks `ibias` and not the process. MS must never be asked for less than nothing, and at ss_fast_passives, -40 C, 1.32 V it carries 1.8 uA, which is the least of the 45 points. With mismatch at 1.32 V it is, in some samples even at tt. MS is then cut off, the loop opens and `out` sits above the 30 mV window. The window holds at the 45 points without mismatch and over the samples at tt, 1.2 V, 27 C. Some samples at ss_fast_passives, 1.2 V, -40 C were also seen above the window, and one at ff_slow_passives, 1.08 V, 85 C below it, with MS at the top of its range and MSLB out of saturation. MF and MS are in the headroom list of `benches/op.sp`.

## The loop bench

`wellmatch loop-bench` is a command bench (`[[bench]] loop` in `signoff/lna.toml`). It reads the netlist signoff gives it, copies `lna` as `lna_open` with M5's gate moved off `g5` onto a net of its own, and breaks the loop there. Two ac runs give the loop gain by Middlebrook's double injection. A voltage in series with M5's gate gives Tv = -v(g5)/v(gate), and then a current into `g5` gives Ti as the ratio of the currents into the driven side and into the gate. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which holds with both sides loading the break. `servo_pm_deg` is 180 degrees plus the phase of T at its unity-gain crossing, the least over every crossing from 10 Hz to 1 GHz.

`settle_us` is counted from the start of the supply ramp (0 to vdd in 1 us), which is the stricter reading. It is the time at which `out` enters the window of 30 mV around `vref` for the last time and stays there to 10 us, the larger of two runs with `ns` started at 0 and at vdd. A run that ends outside the window is an error, not a figure. The transient leaves out the 50 ohm source and its ideal DC block, because a 1 F block holds `in` near 0 V for far longer than the run; `in` sees the pad alone and finds its own level.

The command exits 1 when a run fails, when the loop gain does not cross unity, when `out` ends outside the window, and when the netlist has no M5 with its gate on `g5`. `tests/loop_bench.rs` checks the measurements on synthetic data and runs the whole command on a test cell of known loop gain (a transconductor into an integrator with one more pole, with finite resistance on both sides of the break), where it reads 49.62 degrees at 202.0 kHz against 49.62 degrees at 202.1 kHz by hand.

## Results

All figures are on the schematic, from `signoff sim signoff/lna.toml op loop --schematic -j 3` at 8fe0975.

| Row | Limit | Worst | Point | Range over 45 points |
|---|---|---|---|---|
| `servo_pm_deg` | at least 60 degrees | 65.3 degrees at 0.64 MHz | ff_slow_passives, -40 C, 1.2 V | 65.3 to 84.4 degrees, crossing at 0.16 to 0.64 MHz |
| `settle_us` | at most 2 us | 6.79 us (`ns` from 0) | ss_fast_passives, 85 C, 1.08 V | 2.45 to 6.79 us, missed at every point |
| `supply_current` | at most 14 mA | 13.20 mA | ff_slow_passives, 85 C, 1.32 V | 11.18 to 13.20 mA |
| `headroom` | at least 50 mV | 50.97 mV (MC) | ss, 85 C, 1.08 V | |
| `out_dc` | within 30 mV | +12.2 mV | ff, -40 C, 1.32 V | -7.8 to +12.2 mV |

The servo draws about 5 uA less than before, because its tail current is halved, and MF and MS together carry the same diode current that MS carried alone.

## Settling

Settling misses at every point, and no start-up aid is built yet. After the ramp `ns` sits near 0.3 V, whether it started at 0 or at vdd, because the drain junction of MSLB pulls it down with the supply and the servo drives it low while `out` is high during the ramp. From there the pair's tail current (about 5 uA into 30 pF, so near 0.17 V/us) slews it to its level of 0.40 to 0.83 V. A clamp at a fixed level does not fit, because that level moves by 0.43 V over the points, mostly with vdd. A clamp must stay at least about 100 mV clear of `ns` to keep its leakage out of the integrator. The aid that remains to be tried is a slew boost that acts only while `vcm` is far from `vref`.

## Effect on the signal path

We ran `signoff sim signoff/lna.toml ac noise psrr --schematic --corner C --at vdd=1.08,1.32 --at temp=85` at tt, ss and ff_slow_passives on the schematic of 8fe0975 and on that of 04b7586. S11, gain and NF moved by at most 0.03 dB. PSRR moved by more than the 0.05 dB we allow. At 1.32 V it fell by 0.16 to 0.20 dB at 10 MHz (36.61 to 36.41 dB at ss, 85 C) and by about 0.07 dB at 500 MHz, while at 1.08 V it moved by -0.07 to +0.05 dB. MF's gate line `nb` comes from MBN, a pmos mirror referred to `vdd`, so MF passes some supply ripple into `d5`, where MS at `ns` passed none. The least PSRR stays above 30 dB. Feeding MF from a line referred to `vss`, or decoupling `nb` further, has not been tried.

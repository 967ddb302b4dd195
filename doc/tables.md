# Device tables

`wellmatch tables` sweeps the two low-voltage devices of IHP SG13G2, sg13_lv_nmos and sg13_lv_pmos, in ngspice and writes one table per device and process corner, together with NFmin at 1 GHz and the density of least noise. We size the LNA from these tables. The figures below come from `./target/release/wellmatch tables --workers 6 --out build`, run on 2026-12-23.

## The sweep

The corners and temperatures come from the locked LNA limits. Every process corner they name is swept once, and so is every temperature named by a corner or a binding row.

- Devices: sg13_lv_nmos and sg13_lv_pmos.
- Process corners: tt, ss and ff.
- Temperatures: -40, 27 and 85 C.
- Gate lengths: 0.13, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um.
- Vgs from 0.075 to 1.3 V in steps of 25 mV, inside Vds from 0.05 to 1.3 V in steps of 50 mV.
- W = 12 um, drawn as 4 fingers of 3 um.

Voltages are magnitudes, so the pmos tables read like the nmos tables. Per-width values are per metre of gate width, and ID/W in A/m is numerically the same as uA/um.

Every row of a table states the finger count and finger width it was swept at, in the columns `fingers` and `finger_width_um`. The table loader refuses a table without these columns, and a table whose rows change them.

## What each point holds

Each point of a table holds the following values, taken from the operating point of a DC sweep.

- ID/W, the drain current density (the model's channel current).
- gm/ID and the intrinsic gain gm/gds.
- fT = gm/(2 pi Cgg), where Cgg is the intrinsic gate capacitance plus the gate-source, gate-drain and gate-bulk overlap capacitances.
- Cgd per width, the intrinsic part plus the drain overlap.
- gds per width and Vdsat (the model's vdss).

The test `the_nmos_deck_matches_an_op_and_ac_run_at_one_bias` runs the table's own DC deck and parser at tt, 27 C, L = 0.13 um, Vgs = 0.8 V and Vds = 0.6 V, and compares every column with a deck written in the test, in which the device (12 um in 4 fingers) is written out apart from the sweep. That deck takes ID and vdss from `op`, gm and Cgg from a 1 MHz `ac` run with the source on the gate, and gds and Cgd from one with the source on the drain. Every column agrees to a relative 1e-4. `the_pmos_deck_matches_an_op_and_ac_run_at_one_bias` does the same for the pmos at the same magnitudes. Both tests also require vdss to lie below Vgs - Vth of the `op` run and more than 0.1 V away from Vds, so that a Vdsat read from Vds cannot pass.

The gate-bulk overlap comes from the model card's cgbovl and is given per finger. It is 0.06% of the pmos Cgg at the bias above and negligible in the nmos, but the 1 MHz run sees it, so Cgg includes it.

Three further tests check the committed excerpt of the nmos tt table (27 C, L = 0.13 um). `gm_over_id_matches_a_difference_of_two_currents` and `gm_over_gds_matches_a_difference_of_two_currents` compare gm/ID and gm/gds with differences of neighbouring currents, and `ft_matches_where_the_current_gain_falls_to_one` compares fT with the current gain of a separate `ac` run at 1 GHz. These read the excerpt, not the code, so the tests above are the ones that catch a change to the code.

## Values the model cannot give

A run stops with an error when its output is garbled or impossible, and the error names the run, its file and the line.

- In the DC output (`table.txt` of the run), every row must have positive ID, gm, gds, Cgg, Cgd and Vdsat as the model gives them, without taking magnitudes. The error gives the line of `table.txt` and the bias.
- In the noise run's log, every NOISE line must follow the BIAS line of its gate voltage, every bias current must be positive, and no noise factor may lie below 1. A fitted Fmin below 1 also stops the run. The error gives the line of the log (`NAME.log:LINE`).
- The table loader requires positive L, finger count, finger width, ID/W, gm/ID, gm/gds, fT, Cgg, Cgd, gds and Vdsat, a whole finger count, and Vgs and Vds that are not negative. Its errors give the file and line, and comment and blank lines may stand anywhere in a table. The tables are written and read with the csv crate.

Cgd and Vdsat are required to be positive because the model gives them so over the whole sweep. The intrinsic Cgd of the pmos is slightly negative at some biases, but the drain overlap always outweighs it (the least Cgd/W of any table is 0.30 fF/um), and vdss lies between 0.079 and 0.87 V.

The next run clears each worker's run folder, so the files of a failed run are moved to `DIR/tables/run/failed/NAME`, and the error names that folder. The committed cases under `tests/cases/tables` hold one garbled or impossible output of each kind, which the tests `a_dc_row_that_is_not_positive_fails_with_its_line`, `a_noise_line_without_its_bias_fails_with_its_line`, `a_noise_factor_below_one_fails_with_its_line`, `a_negative_density_fails_with_its_line` and `a_table_that_does_not_state_its_fingers_fails` read. `every_value_that_cannot_be_zero_or_negative_fails_with_its_line` sets each column of a row of the committed excerpt to zero, to a negative value and to a fraction in turn, and `a_failed_run_is_kept_and_named` checks the folder of a failed run.

### Why the sweep starts at 75 mV

With the sweep starting at Vgs = 0 and these checks in place, 13 of the 266 runs failed on 101 rows, all at -40 C, and all on a negative gm.

| Device | Corner | L (um) | Rows with gm < 0 |
|---|---|---|---|
| nmos | ss | 0.13 | \|Vgs\| = 0, \|Vds\| 1.15 to 1.3 V |
| pmos | tt | 0.35, 0.5, 0.75, 1.0 | \|Vgs\| = 0 and 0.025 V, \|Vds\| 0.95 to 1.3 V |
| pmos | ss | every length | \|Vgs\| = 0 to 0.05 V, \|Vds\| 0.55 to 1.3 V |
| pmos | ff | 1.0 | \|Vgs\| = 0, \|Vds\| = 1.3 V |

At these biases the channel is off (ID/W below 1e-6 A/m). The model's gm is the gate derivative of the whole drain current, which there is mostly gate-drain tunnelling and gate-induced drain leakage, about a hundred times the channel current. Both fall as the gate turns on. At pmos, ss, -40 C, L = 0.75 um, |Vgs| = 0 and |Vds| = 1.3 V, ngspice's operating point puts about three quarters of the negative gm on the gate-induced drain leakage and the rest on the tunnelling. gm/ID then compares these derivatives with the channel current. Before these checks the tables took magnitudes and held such rows with gm/ID of up to 560 1/V.

The smallest sweep that the model covers at every corner starts at 75 mV, so the sweep now starts there. No other row of the full sweep is refused. The test `the_sweep_starts_where_the_model_gives_a_positive_gm` runs the worst of these cases at |Vds| = 1.3 V from the sweep's start, and requires a start one step lower to fail on the pmos at ss, -40 C and L = 1.0 um. Rows just above the start are still touched by the leakage at -40 C and high |Vds|. At pmos, ss, -40 C, L = 0.75 um and |Vds| = 1.3 V the model's gm is 31% below the derivative of the channel current alone at |Vgs| = 0.075 V, 10% below at 0.1 V and 1.5% below at 0.15 V. These densities lie far below any the sizing uses.

## Finger count of the capacitances

The capacitance columns depend on the finger count, so the sizing must read them at the count it draws. At rfmode=0 the model card gives the outer fringe capacitance as cfrw = 2e-16/ng F (nmos) and 1e-16/ng F (pmos) for a finger 1 um wide. The model (the PSP 103.6 source shipped with the kit) gives each finger cfrw (Wf + dwq)/1 um on each gate edge, where Wf is the finger width and dwq is -0.01 um (nmos) and +0.015 um (pmos). The fringe of the whole device therefore stays fixed as the fingers grow, and its share per width falls as 1/ng. Nothing else in Cgg or Cgd depends on the count at a fixed finger width.

The rule for a table swept at n0 fingers of width Wf, read at n fingers of the same width, is then

Cgg/W(n) = Cgg/W(n0) + 2 c (1/n - 1/n0) and Cgd/W(n) = Cgd/W(n0) + c (1/n - 1/n0),

with c = cfrw ng (Wf + dwq)/(1 um Wf) per metre of width, that is 0.1993 fF/um (nmos) and 0.1005 fF/um (pmos) at Wf = 3 um. Cgg takes the fringe of both gate edges and Cgd that of the drain edge. `Table::capacitances_at` applies the rule. It holds at rfmode=0 and at the table's finger width only, because rfmode=1 changes cfrw and dwq.

At the tables' 4 fingers the rule moves the nmos Cgg/W at L = 0.13 um, Vgs = 0.8 V and Vds = 0.6 V from 1.440 fF/um to 1.739 fF/um at 1 finger and to 1.350 fF/um at 40 fingers. The test `capacitances_at_another_finger_count_match_a_run_at_that_count` compares the rule with the 1 MHz `ac` runs of a device of 40 fingers of 3 um and of 1 finger of 3 um at that bias, for both devices. Cgg/W and Cgd/W agree to a relative 1e-4, while the corrections are between 3.5% and 24% of the values.

## NFmin

The noise runs use a wider device, W = 120 um in 40 fingers of 3 um, at Vds = 0.6 V and at Vgs from 0.3 to 1.3 V in steps of 50 mV. At each bias ngspice `.noise` gives the input-referred noise at 1 GHz from six source impedances, 50, 200, 100 + j300, 400 + j300, 200 + j800 and 600 + j900 ohm. We refer the source's share of that noise to 290 K, so that a run at temperature T gives

NF = 10 log10(1 + (total/share - 1) T/290).

A linear least-squares fit of F = Fmin + Rn/Gs |Ys - Yopt|^2 to the six noise factors then gives Fmin, Rn, Gopt and Bopt. The fit solves the system by an SVD (nalgebra), with its columns scaled to unit length, and fails when the source impedances leave the system short of full rank. The file of noise parameters keeps the largest relative error of each fit. The test `nfmin_at_the_least_noise_density_matches_a_direct_run_at_the_optimum_source` runs one more noise analysis from the fitted optimum source impedance and requires F - 1 to agree with Fmin - 1 within 2%.

### rfmode

The kit's device subcircuits take an instance parameter rfmode. The tables and every NFmin quoted at rfmode=0 come from the kit's default, rfmode=0. Its model card carries no gate resistance apart from the contact term rint, no non-quasi-static effect, and has the excess short-channel noise off (fntexcl = 0). For the noise runs' 40 fingers of 3 um at L = 0.13 um, ngspice reports a gate resistance of 0.83 ohm (nmos) and 0.04 ohm (pmos) at rfmode=0.

rfmode=1 selects a second model card, which adds the gate resistance (rshg and rgo), the non-quasi-static model (swnqs = 5) and resistances of the bulk, the well and the junctions, and changes the capacitance geometry (cfrw, dlq and dwq). The same device then has a gate resistance of 41.0 ohm (nmos) and 22.8 ohm (pmos), almost all of it rgo (40 and 22 ohm), which the card scales so that the whole device sees it at any finger count. The excess short-channel noise is off in this card as well (fntexcl = 0 in both cards), so neither mode models that noise.

The noise runs are repeated at rfmode=1 at tt and 27 C for every length and both devices. `nfmin.csv` and `least_noise.csv` carry a column `rfmode` with 0 or 1 on every row, and the printed summary has the same column. The test `rfmode_reaches_the_noise_deck_and_raises_nfmin` checks that the instance line carries the mode and that NFmin at rfmode=1 is higher, and `a_short_sweep_writes_every_file_with_its_columns` checks the columns of both files on a short sweep.

## The least-noise density

For each curve of NFmin against density we search for the least NFmin at and above 10 uA/um (`the_search_floor_is_10_a_per_m`). Below that floor, in weak inversion, the models' NFmin falls again because they carry almost no induced gate noise, and that minimum is of no use to a circuit at 1 GHz. Among the points within 0.001 dB of the least we take the lowest density, since it costs the least current. A curve that is flat within 0.01 dB has no least-noise density, and the run stops with an error. A least at the first or last point of the search is flagged as being at the sweep's edge.

The tables give the least-noise density, its NFmin and its gate voltage at tt, 27 C for every length, at rfmode=0 and rfmode=1. The last column is the move of the density from rfmode=0 to rfmode=1.

nmos:

| L (um) | ID/W (uA/um), rfmode=0 | NFmin (dB), rfmode=0 | Vgs (V), rfmode=0 | ID/W (uA/um), rfmode=1 | NFmin (dB), rfmode=1 | Vgs (V), rfmode=1 | Move of ID/W |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 100.5 | 0.034 | 0.80 | 75.1 | 0.381 | 0.75 | -25.4 (-25%) |
| 0.18 | 114.7 | 0.052 | 0.80 | 68.2 | 0.572 | 0.70 | -46.5 (-41%) |
| 0.25 | 137.0 | 0.083 | 0.85 | 71.9 | 0.806 | 0.70 | -65.1 (-48%) |
| 0.35 | 142.0 | 0.137 | 0.90 | 66.4 | 1.111 | 0.70 | -75.6 (-53%) |
| 0.5 | 132.2 | 0.244 | 0.95 | 68.8 | 1.544 | 0.75 | -63.4 (-48%) |
| 0.75 | 98.4 | 0.487 | 0.95 | 62.7 | 2.260 | 0.80 | -35.7 (-36%) |
| 1.0 | 78.1 | 0.797 | 0.95 | 50.0 | 3.043 | 0.80 | -28.1 (-36%) |

pmos:

| L (um) | ID/W (uA/um), rfmode=0 | NFmin (dB), rfmode=0 | Vgs (V), rfmode=0 | ID/W (uA/um), rfmode=1 | NFmin (dB), rfmode=1 | Vgs (V), rfmode=1 | Move of ID/W |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 89.9 | 0.061 | 0.95 | 49.3 | 0.413 | 0.80 | -40.6 (-45%) |
| 0.18 | 82.8 | 0.170 | 1.05 | 42.7 | 0.743 | 0.85 | -40.1 (-48%) |
| 0.25 | 70.6 | 0.365 | 1.10 | 39.5 | 1.208 | 0.90 | -31.1 (-44%) |
| 0.35 | 53.3 | 0.721 | 1.10 | 35.6 | 1.903 | 0.95 | -17.7 (-33%) |
| 0.5 | 39.3 | 1.372 | 1.10 | 26.4 | 3.008 | 0.95 | -12.9 (-33%) |
| 0.75 | 27.4 | 2.560 | 1.10 | 21.4 | 4.967 | 1.00 | -6.0 (-22%) |
| 1.0 | 25.7 | 3.594 | 1.20 | 18.7 | 6.925 | 1.05 | -7.0 (-27%) |

At rfmode=0 the nmos least lies between 78 and 142 uA/um at every length, and the pmos least moves to lower densities while its NFmin grows quickly as the gate gets longer. At rfmode=1 NFmin is between 0.35 and 3.3 dB higher, and the least-noise density falls by 22% to 53%, to between 50 and 75 uA/um for the nmos and between 19 and 49 uA/um for the pmos. Since rfmode=0 carries almost no gate resistance, its NFmin leaves out most of the gate's thermal noise, and the sizing should not be held to it. The gate resistance of rfmode=1 is the card's own figure, not that of our layout.

The least is shallow at short gates. At L = 0.13 um the nmos NFmin stays within 0.01 dB of its least from 36 to 429 uA/um at rfmode=0, and from 54 to 161 uA/um at rfmode=1. At L = 1.0 um the same window is 78 to 98 uA/um and 50 to 59 uA/um. The density of least noise is therefore a soft target at short gates.

No curve of this run, at either mode, is flat or has its least at the sweep's edge, so the rfmode=1 curves did not break the search. With the noise sweep stopping at 1.2 V, seven long pmos curves (L = 0.75 and 1.0 um at ss and at tt) had their least at the top of the sweep, so the sweep reaches 1.3 V, the same as the DC sweep.

## Plots

gm/ID against ID/W at tt, 27 C and Vds = 0.6 V, one curve per length.

![gm/ID against ID/W](tables_gm_id.png)

fT against gm/ID at the same conditions.

![fT against gm/ID](tables_ft.png)

NFmin at 1 GHz against ID/W at tt, 27 C, at rfmode=0 (solid) and rfmode=1 (dashed), with the least-noise point of each curve marked and the densities below the search floor shaded.

![NFmin against ID/W](tables_nfmin.png)

## Running ngspice

Every ngspice run is judged by its log as well as by its exit code, because ngspice exits 0 after many errors such as a failed measure, a bad expression or a missing vector. A run whose log holds an error line fails. The runs are started with OMP_WAIT_POLICY=PASSIVE, because otherwise the idle thread of the OpenMP runtime spins, and parallel runs slowed each other down a hundredfold.

The full sweep is 266 runs (252 at rfmode=0 and 14 at rfmode=1), each with one ngspice thread. On 2026-12-23 it took 13.4 s with `--workers 6`, and 34.8 s with `--workers 2` under `taskset -c 0,1`, on a machine whose other cores were partly busy. Both runs wrote the same files.

## Making the tables and plots

We make the tables and the plots with these commands, run from the top of the project.

```
./target/release/wellmatch tables --workers 6 --out build
python3 -m venv build/venv-doc && build/venv-doc/bin/pip install matplotlib
build/venv-doc/bin/python doc/plot_tables.py build/tables doc --run-date 2026-12-23
```

The plot script reads build/tables and writes the three PNG files into doc. Without `--run-date` it stamps the plots with the day it runs. The committed excerpt `tests/cases/tables/nmos_tt_small.csv` is rewritten from build/tables by `cargo test --release --locked --test tables -- --ignored write_small_table`.

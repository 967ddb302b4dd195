# Device tables

`wellmatch tables` sweeps the two low-voltage devices of IHP SG13G2, sg13_lv_nmos and sg13_lv_pmos, in ngspice and writes one table per device and process corner, together with NFmin at 1 GHz and the density of least noise. We size the LNA from these tables. The figures below come from `wellmatch tables` run on 2026-12-23.

## The sweep

The corners and temperatures come from the locked LNA limits. Every process corner they name is swept once, and so is every temperature named by a corner or a binding row.

- Devices: sg13_lv_nmos and sg13_lv_pmos.
- Process corners: tt, ss and ff.
- Temperatures: -40, 27 and 85 C.
- Gate lengths: 0.13, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um.
- Vgs from 0 to 1.3 V in steps of 25 mV, inside Vds from 0.05 to 1.3 V in steps of 50 mV.
- W = 12 um, drawn as 4 fingers of 3 um.

Voltages are magnitudes, so the pmos tables read like the nmos tables. Per-width values are per metre of gate width, and ID/W in A/m is numerically the same as uA/um.

## What each point holds

Each point of a table holds the following values, taken from the operating point of a DC sweep.

- ID/W, the drain current density.
- gm/ID and the intrinsic gain gm/gds.
- fT = gm/(2 pi Cgg), where Cgg is the intrinsic gate capacitance plus both overlap capacitances.
- Cgd per width, the intrinsic part plus the drain overlap.
- gds per width and Vdsat.

## NFmin

The noise runs use a wider device, W = 120 um in 40 fingers of 3 um, at Vds = 0.6 V and at Vgs from 0.3 to 1.3 V in steps of 50 mV. At each bias ngspice `.noise` gives the input-referred noise at 1 GHz from six source impedances, 50, 200, 100 + j300, 400 + j300, 200 + j800 and 600 + j900 ohm. We refer the source's share of that noise to 290 K, so that a run at temperature T gives

NF = 10 log10(1 + (total/share - 1) T/290).

A linear least-squares fit of F = Fmin + Rn/Gs |Ys - Yopt|^2 to the six noise factors then gives Fmin, Rn, Gopt and Bopt. The file of noise parameters keeps the largest relative error of each fit.

## The least-noise density

For each curve of NFmin against density we search for the least NFmin at and above 10 uA/um. Below that floor, in weak inversion, the models' NFmin falls again because they carry almost no induced gate noise, and that minimum is of no use to a circuit at 1 GHz. Among the points within 0.001 dB of the least we take the lowest density, since it costs the least current. A curve that is flat within 0.01 dB has no least-noise density, and the run stops with an error. A least at the first or last point of the search is flagged as being at the sweep's edge.

The table gives the least-noise density, its NFmin and its gate voltage at tt, 27 C for every length.

| L (um) | nmos ID/W (uA/um) | nmos NFmin (dB) | nmos Vgs (V) | pmos ID/W (uA/um) | pmos NFmin (dB) | pmos Vgs (V) |
|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 100.5 | 0.034 | 0.80 | 89.9 | 0.061 | 0.95 |
| 0.18 | 114.7 | 0.052 | 0.80 | 82.8 | 0.170 | 1.05 |
| 0.25 | 137.0 | 0.083 | 0.85 | 70.6 | 0.365 | 1.10 |
| 0.35 | 142.0 | 0.137 | 0.90 | 53.3 | 0.721 | 1.10 |
| 0.5 | 132.2 | 0.244 | 0.95 | 39.3 | 1.372 | 1.10 |
| 0.75 | 98.4 | 0.487 | 0.95 | 27.4 | 2.560 | 1.10 |
| 1.0 | 78.1 | 0.797 | 0.95 | 25.7 | 3.594 | 1.20 |

The nmos least lies between 78 and 142 uA/um at every length. The pmos least moves to lower densities and its NFmin grows quickly as the gate gets longer.

No curve of this run has its least at the sweep's edge. With the noise sweep stopping at 1.2 V, seven long pmos curves (L = 0.75 and 1.0 um at ss and at tt) had their least at the top of the sweep, so the sweep now reaches 1.3 V, the same as the DC sweep.

## Plots

gm/ID against ID/W at tt, 27 C and Vds = 0.6 V, one curve per length.

![gm/ID against ID/W](tables_gm_id.png)

fT against gm/ID at the same conditions.

![fT against gm/ID](tables_ft.png)

NFmin at 1 GHz against ID/W at tt, 27 C, with the least-noise point of each curve marked and the densities below the search floor shaded.

![NFmin against ID/W](tables_nfmin.png)

## Running ngspice

Every ngspice run is judged by its log as well as by its exit code, because ngspice exits 0 after many errors such as a failed measure, a bad expression or a missing vector. A run whose log holds an error line fails. The runs are started with OMP_WAIT_POLICY=PASSIVE, because otherwise the idle thread of the OpenMP runtime spins, and parallel runs slowed each other down a hundredfold.

## Making the tables and plots

We make the tables and the plots with these commands, run from the top of the project.

```
./target/release/wellmatch tables --workers 8
python3 -m venv build/venv-doc && build/venv-doc/bin/pip install matplotlib
build/venv-doc/bin/python doc/plot_tables.py build/tables doc --run-date 2026-12-23
```

The plot script reads build/tables and writes the three PNG files into doc. Without `--run-date` it stamps the plots with the day it runs.

mod common;

use std::path::{Path, PathBuf};
use std::time::Duration;

use common::{case, scratch};
use wellmatch::kit::Kit;
use wellmatch::spice::{judge, read_columns, Simulator};
use wellmatch::tables::{
    corners_of, dc_deck, fit_noise, least_noise, noise_deck, noise_factor, parse_dc, parse_noise, NoiseParameters, Sweep, Table, NMOS,
    PMOS, SEARCH_FLOOR_A_PER_M,
};

fn kit() -> Kit {
    Kit::named("ihp-sg13g2").unwrap()
}

fn simulator() -> Simulator {
    Simulator::new(&kit(), Duration::from_secs(120)).unwrap()
}

fn small_table() -> Table {
    Table::load(&case("tables/nmos_tt_small.csv")).unwrap()
}

/// A sweep of one length and few points, for the tests that run ngspice.
fn short_sweep() -> Sweep {
    let mut sweep = Sweep::full();
    sweep.lengths_um = vec![0.13];
    sweep.vgs = (0.5, 1.0, 0.1);
    sweep.vds = (0.6, 0.6, 0.1);
    sweep.noise_vgs = vec![0.6, 0.7, 0.8, 0.9, 1.0];
    sweep
}

// RUNS ARE JUDGED BY THEIR LOGS

#[test]
fn an_error_line_fails_a_run_that_exited_zero() {
    let log = "Circuit: probe\nError: RHS \"nosuchvector * 2\" invalid\nNote: Simulation executed";
    let err = judge(log, "probe", Some(0)).unwrap_err();
    assert!(err.to_string().contains("probe: ngspice reported: Error: RHS"), "{err}");
    assert!(judge("Circuit: probe\nNo. of Data Rows : 3", "probe", Some(0)).is_ok());
    assert!(judge("Circuit: probe", "probe", Some(1)).unwrap_err().to_string().contains("exited with 1"));
    assert!(judge("Circuit: probe", "probe", None).is_err());
}

#[test]
fn an_error_in_a_real_run_fails() {
    let deck = "bad vector\nvd d 0 1\nr1 d 0 1k\n.control\nop\nlet x = nosuchvector * 2\necho \"X $&x\"\n.endc\n.end\n";
    let err = simulator().run(&scratch("run_error"), "bad", deck).unwrap_err();
    assert!(err.to_string().contains("bad: ngspice reported"), "{err}");
}

#[test]
fn a_missing_spiceinit_fails() {
    let mut sim = simulator();
    sim.spiceinit = PathBuf::from("/nonexistent/.spiceinit");
    let deck = dc_deck(&NMOS, "tt", 27.0, 0.13, &short_sweep(), &kit());
    let err = sim.run(&scratch("no_spiceinit"), "dc", &deck).unwrap_err();
    assert!(err.to_string().contains(".spiceinit is missing"), "{err}");
}

#[test]
fn a_corner_section_that_does_not_exist_fails() {
    let deck = dc_deck(&NMOS, "nokit", 27.0, 0.13, &short_sweep(), &kit());
    let err = simulator().run(&scratch("nokit_section"), "dc_nokit", &deck).unwrap_err();
    assert!(err.to_string().contains("mos_nokit"), "{err}");
}

#[test]
fn an_empty_sweep_fails() {
    let mut sweep = short_sweep();
    sweep.vgs = (0.5, 0.4, 0.025);
    let deck = dc_deck(&NMOS, "tt", 27.0, 0.13, &sweep, &kit());
    let err = simulator().run(&scratch("empty_sweep"), "dc_empty", &deck).unwrap_err();
    assert!(err.to_string().contains("dc_empty"), "{err}");

    let header_only = "v-sweep v(d) a b c d e f g h\n";
    let err = parse_dc(header_only, "header_only", 27.0, 0.13, 12e-6).unwrap_err();
    assert!(err.to_string().contains("no points"), "{err}");
    let no_current = "v-sweep v(d) a b c d e f g h\n0 0.6 0 0 0 1e-15 1e-15 1e-15 0 0.1\n";
    assert!(parse_dc(no_current, "no_current", 27.0, 0.13, 12e-6).is_err());
}

#[test]
fn a_garbled_run_output_fails() {
    let err = read_columns("a b\n1 2\n3 x\n", "garbled").unwrap_err();
    assert!(err.to_string().contains("row 2"), "{err}");
    assert!(read_columns("a b\n1 2 3\n", "short").is_err());
    assert!(read_columns("a b\n1 nan\n", "nan").is_err());
}

// ONE DECK OF EACH KIND

#[test]
fn a_short_sweep_of_both_devices_runs() {
    let sweep = short_sweep();
    for device in [NMOS, PMOS] {
        let deck = dc_deck(&device, "tt", 27.0, 0.13, &sweep, &kit());
        let run = simulator().run(&scratch(&format!("short_{}", device.name)), "dc", &deck).unwrap();
        let points = parse_dc(&run.output("table.txt").unwrap(), "dc", 27.0, 0.13, sweep.width_m()).unwrap();
        assert_eq!(points.len(), 6, "{}", device.name);
        assert!(points.windows(2).all(|p| p[1].id_per_w > p[0].id_per_w), "{}", device.name);
        assert!(points.iter().all(|p| p.vgs >= 0.5 && (p.vds - 0.6).abs() < 1e-9));
    }
}

// HAND CHECKS

#[test]
fn gm_over_id_matches_a_difference_of_two_currents() {
    let table = small_table();
    let below = table.at(27.0, 0.13, 0.575, 0.6).unwrap();
    let at = table.at(27.0, 0.13, 0.6, 0.6).unwrap();
    let above = table.at(27.0, 0.13, 0.625, 0.6).unwrap();
    let gm_per_w = (above.id_per_w - below.id_per_w) / 0.05;
    let hand = gm_per_w / at.id_per_w;
    assert!((hand / at.gm_id - 1.0).abs() < 0.02, "gm/ID {} from the table, {hand} by hand", at.gm_id);
}

#[test]
fn gm_over_gds_matches_a_difference_of_two_currents() {
    let table = small_table();
    let below = table.at(27.0, 0.13, 0.8, 0.55).unwrap();
    let at = table.at(27.0, 0.13, 0.8, 0.6).unwrap();
    let above = table.at(27.0, 0.13, 0.8, 0.65).unwrap();
    let gds_per_w = (above.id_per_w - below.id_per_w) / 0.1;
    assert!((gds_per_w / at.gds_per_w - 1.0).abs() < 0.03, "gds {} S/m from the table, {gds_per_w} by hand", at.gds_per_w);
    let gm_per_w = at.gm_id * at.id_per_w;
    assert!((gm_per_w / gds_per_w / at.gm_gds - 1.0).abs() < 0.03);
}

#[test]
fn ft_matches_where_the_current_gain_falls_to_one() {
    let table = small_table();
    let point = table.at(27.0, 0.13, 0.8, 0.6).unwrap();
    let sweep = Sweep::full();
    let deck = format!(
        "current gain of {model}\n.lib {lib} {section}\n.temp 27\nig 0 g dc 0 ac 1\nlg bias g 1e6\nvb bias 0 dc 0.8\n\
         x1 d g 0 0 {model} w={w}u l=0.13u ng={ng}\nvd d 0 dc 0.6\n.control\nac dec 100 1e8 1e12\n\
         let h21 = mag(i(vd))\nmeas ac unity when h21=1 fall=1\nmeas ac low find h21 at=1e9\n\
         echo \"FT $&unity\"\necho \"LOW $&low\"\n.endc\n.end\n",
        model = NMOS.model,
        lib = kit().mos_library,
        section = kit().mos_section("tt"),
        w = sweep.finger_width_um * sweep.fingers as f64,
        ng = sweep.fingers
    );
    let run = simulator().run(&scratch("ft_check"), "ft", &deck).unwrap();
    let crossing: f64 = run.marked("FT")[0].trim().parse().unwrap();
    let low: f64 = run.marked("LOW")[0].trim().parse().unwrap();

    // The gain falls at 20 dB a decade well below fT, so 1 GHz times the gain there is fT as
    // defined. The crossing itself lies higher, because the drain also takes current through
    // the gate-drain capacitance.
    let extrapolated = 1e9 * low;
    assert!((extrapolated / point.ft - 1.0).abs() < 0.02, "fT {:.3e} Hz from the table, {extrapolated:.3e} Hz from the gain at 1 GHz", point.ft);
    assert!((crossing / point.ft - 1.0).abs() < 0.15, "fT {:.3e} Hz from the table, {crossing:.3e} Hz where the gain is 1", point.ft);
    assert!(crossing > point.ft);
}

#[test]
fn nfmin_at_the_least_noise_density_matches_a_direct_run_at_the_optimum_source() {
    let sweep = short_sweep();
    let deck = noise_deck(&NMOS, "tt", 27.0, 0.13, &sweep, &kit());
    let run = simulator().run(&scratch("nfmin_fit"), "noise", &deck).unwrap();
    let (bias, noise) = (run.marked("BIAS"), run.marked("NOISE"));
    let curve = parse_noise((&bias, &noise), "noise", 27.0, 0.13, sweep.noise_width_m()).unwrap();
    let points: Vec<(f64, f64, f64)> = curve.iter().map(|p| (p.id_per_w, p.params.nfmin_db(), p.vgs)).collect();
    let least = least_noise(&points, SEARCH_FLOOR_A_PER_M).unwrap();
    let fitted = curve.iter().find(|p| p.vgs == least.vgs).unwrap().params;

    // One more noise run from the fitted optimum source impedance alone.
    let (r, x) = fitted.zopt();
    let mut direct = short_sweep();
    direct.noise_vgs = vec![least.vgs];
    direct.sources = vec![(r, x)];
    let deck = noise_deck(&NMOS, "tt", 27.0, 0.13, &direct, &kit());
    let run = simulator().run(&scratch("nfmin_direct"), "direct", &deck).unwrap();
    let line = &run.marked("NOISE")[0];
    let vn: f64 = line.split_whitespace().nth(3).unwrap().parse().unwrap();
    let f_direct = noise_factor(vn, r, 27.0);
    assert!(x > 0.0, "the optimum source is inductive");
    assert!(((f_direct - 1.0) / (fitted.fmin - 1.0) - 1.0).abs() < 0.02, "Fmin {} fitted, {f_direct} at Zopt = {r} + j{x} ohm", fitted.fmin);
}

// NOISE FACTOR AND FIT

#[test]
fn the_source_share_is_referred_to_290_kelvin() {
    let k = 1.380649e-23;
    let vn_290 = (2.0 * 4.0 * k * 290.0 * 50.0_f64).sqrt();
    assert!((noise_factor(vn_290, 50.0, 290.0 - 273.15) - 2.0).abs() < 1e-12);

    // A bench printing 3.50 dB against a 358 K source is 4.03 dB against 290 K.
    let t = 358.15;
    let f_hot: f64 = 10f64.powf(0.35);
    let vn = (f_hot * 4.0 * k * t * 50.0).sqrt();
    let nf = 10.0 * noise_factor(vn, 50.0, t - 273.15).log10();
    assert!((nf - 4.03).abs() < 0.01, "{nf}");
}

fn factor(p: &NoiseParameters, r: f64, x: f64) -> f64 {
    let m = r * r + x * x;
    p.factor_at(r / m, -x / m)
}

#[test]
fn the_fit_recovers_known_noise_parameters() {
    let known = NoiseParameters { fmin: 1.05, rn: 12.0, gopt: 2e-3, bopt: -4e-3, residual: 0.0 };
    let sources = Sweep::full().sources;
    let points: Vec<((f64, f64), f64)> = sources.iter().map(|(r, x)| ((*r, *x), factor(&known, *r, *x))).collect();
    let fitted = fit_noise(&points).unwrap();
    for (a, b) in [(fitted.fmin, known.fmin), (fitted.rn, known.rn), (fitted.gopt, known.gopt), (fitted.bopt, known.bopt)] {
        assert!((a / b - 1.0).abs() < 1e-9, "{a} against {b}");
    }
    assert!(fitted.residual < 1e-12);
    assert!(fit_noise(&points[..3]).is_err());
}

// LEAST-NOISE SEARCH

#[test]
fn the_least_is_found_with_unequal_values_in_both_orders() {
    let rising_then_falling = [(20.0, 0.30, 0.5), (50.0, 0.10, 0.6), (100.0, 0.20, 0.7), (200.0, 0.40, 0.8)];
    let mut reversed = rising_then_falling;
    reversed.reverse();
    for curve in [&rising_then_falling[..], &reversed[..]] {
        let found = least_noise(curve, 10.0).unwrap();
        assert_eq!((found.id_per_w, found.nfmin_db, found.at_edge), (50.0, 0.10, false));
    }
    let least_last = [(20.0, 0.40, 0.5), (50.0, 0.30, 0.6), (100.0, 0.20, 0.7)];
    let least_first = [(20.0, 0.20, 0.5), (50.0, 0.30, 0.6), (100.0, 0.40, 0.7)];
    assert_eq!(least_noise(&least_last, 10.0).unwrap().id_per_w, 100.0);
    assert_eq!(least_noise(&least_first, 10.0).unwrap().id_per_w, 20.0);
    assert!(least_noise(&least_first, 10.0).unwrap().at_edge);
}

#[test]
fn points_below_the_floor_are_left_out() {
    let curve = [(0.01, 0.01, 0.3), (20.0, 0.30, 0.5), (50.0, 0.10, 0.6), (100.0, 0.20, 0.7)];
    assert_eq!(least_noise(&curve, 10.0).unwrap().id_per_w, 50.0);
    assert!(least_noise(&curve, 60.0).is_err());
}

#[test]
fn a_flat_curve_has_no_least() {
    let flat = [(20.0, 0.200, 0.5), (50.0, 0.205, 0.6), (100.0, 0.201, 0.7), (200.0, 0.2095, 0.8)];
    let err = least_noise(&flat, 10.0).unwrap_err();
    assert!(err.to_string().contains("flat"), "{err}");
    let just_not_flat = [(20.0, 0.200, 0.5), (50.0, 0.205, 0.6), (100.0, 0.201, 0.7), (200.0, 0.2105, 0.8)];
    assert_eq!(least_noise(&just_not_flat, 10.0).unwrap().id_per_w, 20.0);

    // Within 0.001 dB the lower density wins; just past it the lower NFmin does.
    let tie = [(20.0, 0.30, 0.5), (50.0, 0.1009, 0.6), (100.0, 0.1000, 0.7), (200.0, 0.40, 0.8)];
    assert_eq!(least_noise(&tie, 10.0).unwrap().id_per_w, 50.0);
    let no_tie = [(20.0, 0.30, 0.5), (50.0, 0.1011, 0.6), (100.0, 0.1000, 0.7), (200.0, 0.40, 0.8)];
    assert_eq!(least_noise(&no_tie, 10.0).unwrap().id_per_w, 100.0);
    assert!(least_noise(&[(20.0, f64::NAN, 0.5), (30.0, 0.1, 0.6), (40.0, 0.2, 0.7)], 10.0).is_err());
}

// LOADER AND CORNERS

#[test]
fn the_loader_reads_the_small_table() {
    let table = small_table();
    assert!(table.points.len() > 100);
    let point = table.at(27.0, 0.13, 0.8, 0.6).unwrap();
    assert!(point.ft > 1e10 && point.gm_id > 1.0 && point.gm_gds > 1.0 && point.vdsat > 0.0);
}

#[test]
fn a_missing_table_fails() {
    let err = Table::load(Path::new("build/tables/nokit_tt.csv")).unwrap_err();
    assert!(err.to_string().contains("cannot read table build/tables/nokit_tt.csv"), "{err}");
}

#[test]
fn a_garbled_table_fails_with_its_line() {
    let err = Table::load(&case("tables/garbled.csv")).unwrap_err();
    assert!(err.to_string().contains("garbled.csv:4"), "{err}");
    let err = Table::load(&case("tables/wrong_header.csv")).unwrap_err();
    assert!(err.to_string().contains("wrong_header.csv:2"), "{err}");
}

#[test]
fn the_locked_limits_name_three_corners_at_three_temperatures() {
    let (corners, temps) = corners_of(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/lna.limits.toml").as_path()).unwrap();
    assert_eq!(corners, ["tt", "ss", "ff"]);
    assert_eq!(temps, [-40.0, 27.0, 85.0]);
}

/// Rewrites tests/cases/tables/nmos_tt_small.csv from a full run in build/tables; run by hand.
#[test]
#[ignore]
fn write_small_table() {
    let full = Table::load(Path::new("build/tables/nmos_tt.csv")).unwrap();
    let kept: Vec<_> = full
        .points
        .iter()
        .filter(|p| p.temp_c == 27.0 && p.l_um == 0.13 && [0.3, 0.55, 0.6, 0.65].iter().any(|v| (p.vds - v).abs() < 1e-6))
        .copied()
        .collect();
    let title = "Generated by the ignored test write_small_table in tests/tables.rs from build/tables/nmos_tt.csv \
                 (sg13_lv_nmos, mos_tt, 27 C, L = 0.13 um, Vds = 0.3, 0.55, 0.6 and 0.65 V); do not edit";
    std::fs::create_dir_all(case("tables")).unwrap();
    wellmatch::tables::write_csv(&case("tables/nmos_tt_small.csv"), title, &kept).unwrap();
}

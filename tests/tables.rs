mod common;

use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::time::Duration;

use common::{case, scratch};
use wellmatch::kit::Kit;
use wellmatch::spice::{judge, read_columns, Simulator};
use wellmatch::tables::{
    corners_of, dc_deck, fit_noise, least_noise, noise_deck, noise_factor, parse_dc, parse_noise,
    run_all, write_csv, Device, NoiseParameters, Point, Sweep, Table, NMOS, PMOS,
    SEARCH_FLOOR_A_PER_M,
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

fn relative(a: f64, b: f64) -> f64 {
    (a / b - 1.0).abs()
}

/// One point of the table's own DC deck and parser at tt, 27 C and L = 0.13 um.
fn table_point(device: &Device, vgs: f64, vds: f64, test: &str) -> Point {
    let mut sweep = Sweep::full();
    sweep.vgs = (vgs, vgs, 0.1);
    sweep.vds = (vds, vds, 0.1);
    let deck = dc_deck(device, "tt", 27.0, 0.13, &sweep, &kit());
    let run = simulator()
        .run(
            &scratch(&format!("{test}_table_{}", device.name)),
            "dc",
            &deck,
        )
        .unwrap();
    let points = parse_dc(&run.output("table.txt").unwrap(), "dc", 27.0, 0.13, &sweep).unwrap();
    assert_eq!(points.len(), 1, "{}", device.name);
    assert!((points[0].vgs - vgs).abs() < 1e-9 && (points[0].vds - vds).abs() < 1e-9);
    points[0]
}

/// Values of a whole device at one bias from a deck of its own: ID and the model's vdss and
/// vth from `op`, then two 1 MHz `ac` runs, from the gate and from the drain. The branch
/// current of a source flows into its positive node, so the current into a terminal is
/// -i(v) for nmos and pmos alike.
struct Reference {
    id: f64,
    vdsat: f64,
    vth: f64,
    gm: f64,
    gds: f64,
    cgg: f64,
    cgd: f64,
}

fn reference(
    device: &Device,
    width_um: f64,
    fingers: usize,
    vgs: f64,
    vds: f64,
    test: &str,
) -> Reference {
    let s = device.sign as f64;
    let deck = format!(
        "reference of {model}\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nvg g 0 dc {vg} ac 1\nvd d 0 dc {vd} ac 0\n\
         x1 d g 0 0 {model} w={width_um}u l=0.13u ng={fingers}\n.control\nop\nlet id = -i(vd)\n\
         echo \"OP $&id $&@n.x1.n{model}[vdss] $&@n.x1.n{model}[vth]\"\n\
         ac lin 1 1e6 1e6\nlet gm = -real(i(vd))\nlet cgg = -imag(i(vg)) / (2 * pi * 1e6)\necho \"GATE $&gm $&cgg\"\n\
         alter vg acmag = 0\nalter vd acmag = 1\nac lin 1 1e6 1e6\nlet gds = -real(i(vd))\nlet cgd = imag(i(vg)) / (2 * pi * 1e6)\n\
         echo \"DRAIN $&gds $&cgd\"\n.endc\n.end\n",
        model = device.model,
        vg = s * vgs,
        vd = s * vds,
    );
    let run = simulator()
        .run(
            &scratch(&format!("{test}_reference_{}_{fingers}", device.name)),
            "reference",
            &deck,
        )
        .unwrap();
    let numbers = |marker: &str| -> Vec<f64> {
        let lines = run.marked(marker);
        assert_eq!(lines.len(), 1, "{marker}");
        lines[0]
            .split_whitespace()
            .map(|v| v.parse().unwrap())
            .collect()
    };
    let (op, gate, drain) = (numbers("OP"), numbers("GATE"), numbers("DRAIN"));
    Reference {
        id: s * op[0],
        vdsat: op[1],
        vth: op[2].abs(),
        gm: gate[0],
        cgg: gate[1],
        gds: drain[0],
        cgd: drain[1],
    }
}

// RUNS ARE JUDGED BY THEIR LOGS

#[test]
fn an_error_line_fails_a_run_that_exited_zero() {
    let log = "Circuit: probe\nError: RHS \"nosuchvector * 2\" invalid\nNote: Simulation executed";
    let err = judge(log, "probe", Some(0)).unwrap_err();
    assert!(
        err.to_string()
            .contains("probe: ngspice reported: Error: RHS"),
        "{err}"
    );
    assert!(judge("Circuit: probe\nNo. of Data Rows : 3", "probe", Some(0)).is_ok());
    assert!(judge("Circuit: probe", "probe", Some(1))
        .unwrap_err()
        .to_string()
        .contains("exited with 1"));
    assert!(judge("Circuit: probe", "probe", None).is_err());
}

#[test]
fn a_printed_figure_named_error_does_not_fail_a_run() {
    assert!(judge("out_error_mv = -2.26025e+00", "probe", Some(0)).is_ok());
    for log in [
        "out_error_mv = garbage",
        "Error: out_error_mv = 1",
        "error on line 3 = 1",
    ] {
        assert!(judge(log, "probe", Some(0)).is_err(), "{log}");
    }
}

#[test]
fn a_printed_value_that_is_not_finite_fails_a_run() {
    for log in ["big = inf", "odd = -nan", "nf_db = NaN", "low = -inf"] {
        let err = judge(log, "probe", Some(0)).unwrap_err();
        assert!(err.to_string().contains("not a number"), "{log}: {err}");
    }
    assert!(judge("big = 1e300", "probe", Some(0)).is_ok());
}

#[test]
fn an_index_clamped_by_ngspice_fails_a_run() {
    let log = "Warning: upper limit 50 should be 49\nx = 1.0";
    assert!(judge(log, "probe", Some(0)).is_err());
}

#[test]
fn an_error_in_a_real_run_fails() {
    let deck = "bad vector\nvd d 0 1\nr1 d 0 1k\n.control\nop\nlet x = nosuchvector * 2\necho \"X $&x\"\n.endc\n.end\n";
    let err = simulator()
        .run(&scratch("run_error"), "bad", deck)
        .unwrap_err();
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
    let err = simulator()
        .run(&scratch("nokit_section"), "dc_nokit", &deck)
        .unwrap_err();
    assert!(err.to_string().contains("mos_nokit"), "{err}");
}

#[test]
fn an_empty_sweep_fails() {
    let mut sweep = short_sweep();
    sweep.vgs = (0.5, 0.4, 0.025);
    let deck = dc_deck(&NMOS, "tt", 27.0, 0.13, &sweep, &kit());
    let err = simulator()
        .run(&scratch("empty_sweep"), "dc_empty", &deck)
        .unwrap_err();
    assert!(err.to_string().contains("dc_empty"), "{err}");

    let header_only = "v-sweep v(d) a b c d e f g h i\n";
    let err = parse_dc(header_only, "header_only", 27.0, 0.13, &sweep).unwrap_err();
    assert!(err.to_string().contains("no points"), "{err}");
    let no_current = "v-sweep v(d) a b c d e f g h i\n0 0.6 0 0 0 1e-15 1e-15 1e-15 0 0.1 0\n";
    assert!(parse_dc(no_current, "no_current", 27.0, 0.13, &sweep).is_err());
}

#[test]
fn a_garbled_run_output_fails() {
    let err = read_columns("a b\n1 2\n3 x\n", "garbled").unwrap_err();
    assert!(err.to_string().contains("row 2"), "{err}");
    assert!(read_columns("a b\n1 2 3\n", "short").is_err());
    assert!(read_columns("a b\n1 nan\n", "nan").is_err());
}

fn parse_case(name: &str) -> wellmatch::Result<Vec<Point>> {
    parse_dc(
        &std::fs::read_to_string(case(name)).unwrap(),
        "dc_case",
        27.0,
        0.13,
        &Sweep::full(),
    )
}

#[test]
fn a_dc_row_that_is_not_positive_fails_with_its_line() {
    assert_eq!(parse_case("tables/dc_good.txt").unwrap().len(), 3);
    for (name, line, quantity) in [
        ("dc_id_zero", 3, "ID"),
        ("dc_gds_negative", 4, "gds"),
        ("dc_cgg_negative", 2, "Cgg"),
        ("dc_cgd_negative", 3, "Cgd"),
        ("dc_vdsat_zero", 4, "Vdsat"),
        ("dc_cjd_zero", 2, "Cjd"),
        ("dc_gm_negative", 4, "gm"),
    ] {
        let err = parse_case(&format!("tables/{name}.txt"))
            .unwrap_err()
            .to_string();
        assert!(
            err.contains(&format!("dc_case: table.txt:{line}: {quantity} = ")),
            "{name}: {err}"
        );
    }
}

fn noise_case(name: &str) -> wellmatch::Result<Vec<wellmatch::tables::NoisePoint>> {
    parse_noise(
        &std::fs::read_to_string(case(name)).unwrap(),
        "noise_case",
        27.0,
        0.13,
        120e-6,
    )
}

#[test]
fn a_noise_log_is_read_with_its_biases() {
    let curve = noise_case("tables/noise_good.txt").unwrap();
    assert_eq!(curve.iter().map(|p| p.vgs).collect::<Vec<_>>(), [0.8, 0.95]);
    assert!((curve[0].id_per_w - 0.0120601 / 120e-6).abs() < 1e-9);
    assert!(curve
        .iter()
        .all(|p| p.params.fmin > 1.0 && p.params.residual < 1e-3));
}

#[test]
fn a_noise_line_without_its_bias_fails_with_its_line() {
    let err = noise_case("tables/noise_orphan.txt")
        .unwrap_err()
        .to_string();
    assert!(
        err.contains("noise_case.log:67: a NOISE line at Vgs = 0.9 V follows no BIAS line"),
        "{err}"
    );

    // A NOISE line ahead of its BIAS line is an orphan too.
    let log = "NOISE 0.8 50 0 1.03166E-09\nBIAS 0.8 0.0120601\n";
    let err = parse_noise(log, "early", 27.0, 0.13, 120e-6)
        .unwrap_err()
        .to_string();
    assert!(err.contains("early.log:1:"), "{err}");
    let log = "BIAS 0.8 0.0120601\nBIAS 0.8 0.0120601\n";
    let err = parse_noise(log, "twice", 27.0, 0.13, 120e-6)
        .unwrap_err()
        .to_string();
    assert!(err.contains("twice.log:2: a second BIAS line"), "{err}");
    let log = "BIAS 0.8 0.0120601\nNOISE 0.8 50 0 x\n";
    let err = parse_noise(log, "garbled", 27.0, 0.13, 120e-6)
        .unwrap_err()
        .to_string();
    assert!(
        err.contains("garbled.log:2: unreadable NOISE line"),
        "{err}"
    );
    let err = parse_noise("Circuit: nothing\n", "empty", 27.0, 0.13, 120e-6)
        .unwrap_err()
        .to_string();
    assert!(
        err.contains("empty.log: the noise run gave no bias point"),
        "{err}"
    );
}

#[test]
fn a_noise_factor_below_one_fails_with_its_line() {
    let err = noise_case("tables/noise_below_one.txt")
        .unwrap_err()
        .to_string();
    assert!(
        err.contains(
            "noise_case.log:61: NF from 50 + j0 ohm at Vgs = 0.95 V is impossible (F = 0.99999"
        ),
        "{err}"
    );
    let log = "BIAS 0.8 0\n";
    let err = parse_noise(log, "no_current", 27.0, 0.13, 120e-6)
        .unwrap_err()
        .to_string();
    assert!(err.contains("no_current.log:1: the bias current"), "{err}");
}

#[test]
fn a_fit_below_one_fails() {
    let known = NoiseParameters {
        fmin: 0.999,
        rn: 12.0,
        gopt: 2e-3,
        bopt: -4e-3,
        residual: 0.0,
    };
    let points: Vec<((f64, f64), f64)> = Sweep::full()
        .sources
        .iter()
        .map(|(r, x)| ((*r, *x), factor(&known, *r, *x)))
        .collect();
    assert!(points.iter().all(|(_, f)| *f > 1.0));
    let err = fit_noise(&points).unwrap_err();
    assert!(err.to_string().contains("below 1"), "{err}");
}

// ONE DECK OF EACH KIND

#[test]
fn a_short_sweep_of_both_devices_runs() {
    let sweep = short_sweep();
    for device in [NMOS, PMOS] {
        let deck = dc_deck(&device, "tt", 27.0, 0.13, &sweep, &kit());
        let run = simulator()
            .run(&scratch(&format!("short_{}", device.name)), "dc", &deck)
            .unwrap();
        let points = parse_dc(&run.output("table.txt").unwrap(), "dc", 27.0, 0.13, &sweep).unwrap();
        assert_eq!(points.len(), 6, "{}", device.name);
        assert!(
            points.windows(2).all(|p| p[1].id_per_w > p[0].id_per_w),
            "{}",
            device.name
        );
        assert!(points
            .iter()
            .all(|p| p.vgs >= 0.5 && (p.vds - 0.6).abs() < 1e-9));
    }
}

#[test]
fn the_sweep_starts_where_the_model_gives_a_positive_gm() {
    // At -40 C and high |Vds| the gate dependence of the drain leakage outweighs the channel's,
    // and the model's gm turns negative at |Vgs| of 50 mV and below.
    let mut sweep = Sweep::full();
    sweep.vds = (1.3, 1.3, 0.05);
    for (device, corner, l_um) in [
        (PMOS, "ss", 1.0),
        (PMOS, "ss", 0.75),
        (PMOS, "tt", 1.0),
        (NMOS, "ss", 0.13),
    ] {
        let deck = dc_deck(&device, corner, -40.0, l_um, &sweep, &kit());
        let run = simulator()
            .run(
                &scratch(&format!("sweep_start_{}_{corner}_{l_um}", device.name)),
                "dc",
                &deck,
            )
            .unwrap();
        let points =
            parse_dc(&run.output("table.txt").unwrap(), "dc", -40.0, l_um, &sweep).unwrap();
        assert_eq!(points[0].vgs, sweep.vgs.0);
    }

    // One step lower, the pmos at ss fails.
    sweep.vgs.0 -= sweep.vgs.2;
    let deck = dc_deck(&PMOS, "ss", -40.0, 1.0, &sweep, &kit());
    let run = simulator()
        .run(&scratch("sweep_start_one_step_lower"), "dc", &deck)
        .unwrap();
    let err = parse_dc(&run.output("table.txt").unwrap(), "dc", -40.0, 1.0, &sweep)
        .unwrap_err()
        .to_string();
    assert!(err.contains("dc: table.txt:2: gm = -"), "{err}");
}

// THE TABLE'S DECK AGAINST A DECK OF ITS OWN

/// Every column of the table's deck and parser at one bias, against op and ac runs of a device
/// of 12 um in 4 fingers written out here.
fn check_one_point(device: &Device) {
    let (vgs, vds) = (0.8, 0.6);
    let point = table_point(device, vgs, vds, "one_point");
    let reference = reference(device, 12.0, 4, vgs, vds, "one_point");
    let width = 12e-6;
    let columns = [
        ("ID/W", point.id_per_w, reference.id / width),
        ("gm/ID", point.gm_id, reference.gm / reference.id),
        ("gm/gds", point.gm_gds, reference.gm / reference.gds),
        ("fT", point.ft, reference.gm / (2.0 * PI * reference.cgg)),
        ("Cgg/W", point.cgg_per_w, reference.cgg / width),
        ("Cgd/W", point.cgd_per_w, reference.cgd / width),
        ("gds/W", point.gds_per_w, reference.gds / width),
        ("Vdsat", point.vdsat, reference.vdsat),
    ];
    for (column, table, own) in columns {
        assert!(
            relative(table, own) < 1e-4,
            "{} {column}: {table:e} from the table's deck, {own:e} from the reference",
            device.name
        );
    }

    // vdss is a saturation voltage: below Vgs - Vth and well away from the bias's Vds.
    assert!(
        reference.vdsat > 0.05 && reference.vdsat < vgs - reference.vth,
        "{}: vdss {} V, Vth {} V",
        device.name,
        reference.vdsat,
        reference.vth
    );
    assert!(
        (reference.vdsat - vds).abs() > 0.1,
        "{}: vdss {} V too near Vds",
        device.name,
        reference.vdsat
    );
}

#[test]
fn the_nmos_deck_matches_an_op_and_ac_run_at_one_bias() {
    check_one_point(&NMOS);
}

#[test]
fn the_pmos_deck_matches_an_op_and_ac_run_at_one_bias() {
    check_one_point(&PMOS);
}

// FINGER COUNT OF THE CAPACITANCES

fn one_point_table(point: Point) -> Table {
    Table {
        path: PathBuf::from("one_point"),
        fingers: 4,
        finger_width_um: 3.0,
        points: vec![point],
    }
}

#[test]
fn capacitances_at_another_finger_count_match_a_run_at_that_count() {
    let (vgs, vds) = (0.8, 0.6);
    for device in [NMOS, PMOS] {
        let point = table_point(&device, vgs, vds, "fingers");
        let table = one_point_table(point);
        for (width_um, fingers) in [(120.0, 40), (3.0, 1)] {
            let run = reference(&device, width_um, fingers, vgs, vds, "fingers");
            let (cgg, cgd) = table.capacitances_at(&device, &point, fingers).unwrap();
            let (cgg_run, cgd_run) = (run.cgg / (width_um * 1e-6), run.cgd / (width_um * 1e-6));
            assert!(
                relative(cgg, cgg_run) < 1e-4,
                "{} at {fingers} fingers: Cgg/W {cgg:e} by the rule, {cgg_run:e} from the run",
                device.name
            );
            assert!(
                relative(cgd, cgd_run) < 1e-4,
                "{} at {fingers} fingers: Cgd/W {cgd:e} by the rule, {cgd_run:e} from the run",
                device.name
            );

            // The correction is far larger than the tolerance, so a factor of 2 or a wrong sign fails.
            assert!(
                relative(point.cgg_per_w, cgg_run) > 0.02
                    && relative(point.cgd_per_w, cgd_run) > 0.02,
                "{} at {fingers}",
                device.name
            );
        }
    }
}

#[test]
fn capacitances_at_the_tables_own_count_are_the_tables() {
    let point = small_table().at(27.0, 0.13, 0.8, 0.6).copied().unwrap();
    let table = one_point_table(point);
    assert_eq!(
        table.capacitances_at(&NMOS, &point, 4).unwrap(),
        (point.cgg_per_w, point.cgd_per_w)
    );
    let (fewer, _) = table.capacitances_at(&NMOS, &point, 2).unwrap();
    let (more, _) = table.capacitances_at(&NMOS, &point, 8).unwrap();
    assert!(fewer > point.cgg_per_w && more < point.cgg_per_w);
    let err = table.capacitances_at(&NMOS, &point, 0).unwrap_err();
    assert!(err.to_string().contains("zero fingers"), "{err}");
}

// RFMODE AND THE WHOLE SWEEP

#[test]
fn rfmode_reaches_the_noise_deck_and_raises_nfmin() {
    let mut sweep = short_sweep();
    sweep.noise_vgs = vec![0.8];
    let mut nfmin = Vec::new();
    for rfmode in [0, 1] {
        let deck = noise_deck(&NMOS, "tt", 27.0, 0.13, &sweep, &kit(), rfmode);
        assert!(deck.contains(&format!("ng=40 rfmode={rfmode}\n")), "{deck}");
        let run = simulator()
            .run(&scratch(&format!("rfmode_{rfmode}")), "noise", &deck)
            .unwrap();
        nfmin.push(
            parse_noise(&run.log, "noise", 27.0, 0.13, sweep.noise_width_m()).unwrap()[0]
                .params
                .nfmin_db(),
        );
    }
    assert!(
        nfmin[1] > nfmin[0] + 0.1,
        "NFmin {} dB at rfmode=0, {} dB at rfmode=1",
        nfmin[0],
        nfmin[1]
    );
}

#[test]
fn a_short_sweep_writes_every_file_with_its_columns() {
    let mut sweep = short_sweep();
    sweep.vgs = (0.7, 0.9, 0.1);
    let out = scratch("run_all");
    let summary = run_all(
        &kit(),
        &simulator(),
        &["tt".to_string()],
        &[27.0],
        &sweep,
        &out,
        2,
    )
    .unwrap();
    assert_eq!(summary.runs, 6);
    let modes: Vec<(String, u8)> = summary
        .least
        .iter()
        .map(|l| (l.device.clone(), l.rfmode))
        .collect();
    assert_eq!(
        modes,
        [
            ("nmos".to_string(), 0),
            ("pmos".to_string(), 0),
            ("nmos".to_string(), 1),
            ("pmos".to_string(), 1)
        ]
    );

    let table = Table::load(&out.join("nmos_tt.csv")).unwrap();
    assert_eq!(
        (table.fingers, table.finger_width_um, table.points.len()),
        (4, 3.0, 3)
    );
    let least = std::fs::read_to_string(out.join("least_noise.csv")).unwrap();
    let nfmin = std::fs::read_to_string(out.join("nfmin.csv")).unwrap();
    for (text, header, rows) in [
        (&least, "device,corner,temp_c,l_um,rfmode,id_per_w_a_per_m,nfmin_db,vgs_v,at_edge", 4),
        (&nfmin, "device,corner,temp_c,l_um,rfmode,vgs_v,vds_v,id_per_w_a_per_m,nfmin_db,rn_ohm,gopt_s,bopt_s,fit_residual", 20),
    ] {
        let lines: Vec<&str> = text.lines().filter(|l| !l.starts_with('#')).collect();
        assert_eq!(lines[0], header);
        assert_eq!(lines.len(), rows + 1);
        for line in &lines[1..] {
            let fields: Vec<&str> = line.split(',').collect();
            assert_eq!(fields.len(), header.split(',').count(), "{line}");
            assert!(fields.iter().all(|f| !f.is_empty()) && ["0", "1"].contains(&fields[4]), "{line}");
        }
    }
}

#[test]
fn a_failed_run_is_kept_and_named() {
    let mut sweep = short_sweep();
    sweep.rfmode_corner = ("nokit", 27.0);
    let out = scratch("run_all_nokit");
    let err = run_all(
        &kit(),
        &simulator(),
        &["nokit".to_string()],
        &[27.0],
        &sweep,
        &out,
        2,
    )
    .err()
    .expect("every run fails")
    .to_string();
    assert!(err.starts_with("6 of 6 runs failed"), "{err}");
    let kept = out.join("run").join("failed").join("dc_nmos_nokit_27_0p13");
    assert!(
        err.contains(&format!("(the run is kept in {})", kept.display())),
        "{err}"
    );
    assert!(kept.join("dc_nmos_nokit_27_0p13.log").is_file());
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
    assert!(
        (hand / at.gm_id - 1.0).abs() < 0.02,
        "gm/ID {} from the table, {hand} by hand",
        at.gm_id
    );
}

#[test]
fn gm_over_gds_matches_a_difference_of_two_currents() {
    let table = small_table();
    let below = table.at(27.0, 0.13, 0.8, 0.55).unwrap();
    let at = table.at(27.0, 0.13, 0.8, 0.6).unwrap();
    let above = table.at(27.0, 0.13, 0.8, 0.65).unwrap();
    let gds_per_w = (above.id_per_w - below.id_per_w) / 0.1;
    assert!(
        (gds_per_w / at.gds_per_w - 1.0).abs() < 0.03,
        "gds {} S/m from the table, {gds_per_w} by hand",
        at.gds_per_w
    );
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
    assert!(
        (extrapolated / point.ft - 1.0).abs() < 0.02,
        "fT {:.3e} Hz from the table, {extrapolated:.3e} Hz from the gain at 1 GHz",
        point.ft
    );
    assert!(
        (crossing / point.ft - 1.0).abs() < 0.15,
        "fT {:.3e} Hz from the table, {crossing:.3e} Hz where the gain is 1",
        point.ft
    );
    assert!(crossing > point.ft);
}

#[test]
fn nfmin_at_the_least_noise_density_matches_a_direct_run_at_the_optimum_source() {
    let sweep = short_sweep();
    let deck = noise_deck(&NMOS, "tt", 27.0, 0.13, &sweep, &kit(), 0);
    let run = simulator()
        .run(&scratch("nfmin_fit"), "noise", &deck)
        .unwrap();
    let curve = parse_noise(&run.log, "noise", 27.0, 0.13, sweep.noise_width_m()).unwrap();
    let points: Vec<(f64, f64, f64)> = curve
        .iter()
        .map(|p| (p.id_per_w, p.params.nfmin_db(), p.vgs))
        .collect();
    let least = least_noise(&points, SEARCH_FLOOR_A_PER_M).unwrap();
    let fitted = curve.iter().find(|p| p.vgs == least.vgs).unwrap().params;

    // One more noise run from the fitted optimum source impedance alone.
    let (r, x) = fitted.zopt();
    let mut direct = short_sweep();
    direct.noise_vgs = vec![least.vgs];
    direct.sources = vec![(r, x)];
    let deck = noise_deck(&NMOS, "tt", 27.0, 0.13, &direct, &kit(), 0);
    let run = simulator()
        .run(&scratch("nfmin_direct"), "direct", &deck)
        .unwrap();
    let line = &run.marked("NOISE")[0];
    let vn: f64 = line.split_whitespace().nth(3).unwrap().parse().unwrap();
    let f_direct = noise_factor(vn, r, 27.0);
    assert!(x > 0.0, "the optimum source is inductive");
    assert!(
        ((f_direct - 1.0) / (fitted.fmin - 1.0) - 1.0).abs() < 0.02,
        "Fmin {} fitted, {f_direct} at Zopt = {r} + j{x} ohm",
        fitted.fmin
    );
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
    let known = NoiseParameters {
        fmin: 1.05,
        rn: 12.0,
        gopt: 2e-3,
        bopt: -4e-3,
        residual: 0.0,
    };
    let sources = Sweep::full().sources;
    let points: Vec<((f64, f64), f64)> = sources
        .iter()
        .map(|(r, x)| ((*r, *x), factor(&known, *r, *x)))
        .collect();
    let fitted = fit_noise(&points).unwrap();
    for (a, b) in [
        (fitted.fmin, known.fmin),
        (fitted.rn, known.rn),
        (fitted.gopt, known.gopt),
        (fitted.bopt, known.bopt),
    ] {
        assert!((a / b - 1.0).abs() < 1e-9, "{a} against {b}");
    }
    assert!(fitted.residual < 1e-12);
    assert!(fit_noise(&points[..3]).is_err());
}

#[test]
fn a_fit_the_sources_do_not_fix_fails() {
    let known = NoiseParameters {
        fmin: 1.05,
        rn: 12.0,
        gopt: 2e-3,
        bopt: -4e-3,
        residual: 0.0,
    };
    let fitted = |sources: &[(f64, f64)]| {
        let points: Vec<((f64, f64), f64)> = sources
            .iter()
            .map(|(r, x)| ((*r, *x), factor(&known, *r, *x)))
            .collect();
        fit_noise(&points).map_err(|err| err.to_string())
    };
    let resistive = [(50.0, 0.0), (100.0, 0.0), (200.0, 0.0), (400.0, 0.0)];
    let repeated = [(100.0, 300.0); 6];
    for sources in [&resistive[..], &repeated[..]] {
        let err = fitted(sources).unwrap_err();
        assert!(err.contains("do not fix the noise parameters"), "{err}");
    }
    let mut one_reactive = resistive;
    one_reactive[3].1 = 300.0;
    assert!(fitted(&one_reactive).is_ok());

    let mut shorted = Sweep::full().sources;
    shorted[0] = (0.0, 0.0);
    let err = fitted(&shorted).unwrap_err();
    assert!(err.contains("finite noise factors"), "{err}");
    let mut points: Vec<((f64, f64), f64)> = Sweep::full()
        .sources
        .iter()
        .map(|(r, x)| ((*r, *x), factor(&known, *r, *x)))
        .collect();
    points[2].1 = f64::NAN;
    let err = fit_noise(&points).unwrap_err();
    assert!(err.to_string().contains("finite noise factors"), "{err}");
}

// LEAST-NOISE SEARCH

#[test]
fn the_least_is_found_with_unequal_values_in_both_orders() {
    let rising_then_falling = [
        (20.0, 0.30, 0.5),
        (50.0, 0.10, 0.6),
        (100.0, 0.20, 0.7),
        (200.0, 0.40, 0.8),
    ];
    let mut reversed = rising_then_falling;
    reversed.reverse();
    for curve in [&rising_then_falling[..], &reversed[..]] {
        let found = least_noise(curve, 10.0).unwrap();
        assert_eq!(
            (found.id_per_w, found.nfmin_db, found.at_edge),
            (50.0, 0.10, false)
        );
    }
    let least_last = [(20.0, 0.40, 0.5), (50.0, 0.30, 0.6), (100.0, 0.20, 0.7)];
    let least_first = [(20.0, 0.20, 0.5), (50.0, 0.30, 0.6), (100.0, 0.40, 0.7)];
    assert_eq!(least_noise(&least_last, 10.0).unwrap().id_per_w, 100.0);
    assert_eq!(least_noise(&least_first, 10.0).unwrap().id_per_w, 20.0);
    assert!(least_noise(&least_first, 10.0).unwrap().at_edge);
}

#[test]
fn points_below_the_floor_are_left_out() {
    let curve = [
        (0.01, 0.01, 0.3),
        (20.0, 0.30, 0.5),
        (50.0, 0.10, 0.6),
        (100.0, 0.20, 0.7),
    ];
    assert_eq!(least_noise(&curve, 10.0).unwrap().id_per_w, 50.0);
    assert!(least_noise(&curve, 60.0).is_err());
}

#[test]
fn the_search_floor_is_10_a_per_m() {
    // The least lies between 10 and 20 A/m; a point just below the floor is lower still.
    let curve = [
        (9.9, 0.05, 0.3),
        (10.0, 0.30, 0.4),
        (15.0, 0.10, 0.5),
        (25.0, 0.20, 0.6),
        (50.0, 0.40, 0.7),
    ];
    let found = least_noise(&curve, SEARCH_FLOOR_A_PER_M).unwrap();
    assert_eq!((found.id_per_w, found.at_edge), (15.0, false));
    let mut reversed = curve;
    reversed.reverse();
    assert_eq!(
        least_noise(&reversed, SEARCH_FLOOR_A_PER_M)
            .unwrap()
            .id_per_w,
        15.0
    );
}

#[test]
fn a_flat_curve_has_no_least() {
    let flat = [
        (20.0, 0.200, 0.5),
        (50.0, 0.205, 0.6),
        (100.0, 0.201, 0.7),
        (200.0, 0.2095, 0.8),
    ];
    let err = least_noise(&flat, 10.0).unwrap_err();
    assert!(err.to_string().contains("flat"), "{err}");
    let just_not_flat = [
        (20.0, 0.200, 0.5),
        (50.0, 0.205, 0.6),
        (100.0, 0.201, 0.7),
        (200.0, 0.2105, 0.8),
    ];
    assert_eq!(least_noise(&just_not_flat, 10.0).unwrap().id_per_w, 20.0);

    // Within 0.001 dB the lower density wins; just past it the lower NFmin does.
    let tie = [
        (20.0, 0.30, 0.5),
        (50.0, 0.1009, 0.6),
        (100.0, 0.1000, 0.7),
        (200.0, 0.40, 0.8),
    ];
    assert_eq!(least_noise(&tie, 10.0).unwrap().id_per_w, 50.0);
    let no_tie = [
        (20.0, 0.30, 0.5),
        (50.0, 0.1011, 0.6),
        (100.0, 0.1000, 0.7),
        (200.0, 0.40, 0.8),
    ];
    assert_eq!(least_noise(&no_tie, 10.0).unwrap().id_per_w, 100.0);
    assert!(least_noise(
        &[(20.0, f64::NAN, 0.5), (30.0, 0.1, 0.6), (40.0, 0.2, 0.7)],
        10.0
    )
    .is_err());
}

// LOADER AND CORNERS

#[test]
fn the_loader_reads_the_small_table() {
    let table = small_table();
    assert!(table.points.len() > 100);
    assert_eq!((table.fingers, table.finger_width_um), (4, 3.0));
    let point = table.at(27.0, 0.13, 0.8, 0.6).unwrap();
    assert!(point.ft > 1e10 && point.gm_id > 1.0 && point.gm_gds > 1.0 && point.vdsat > 0.0);
}

#[test]
fn a_missing_table_fails() {
    let err = Table::load(Path::new("build/tables/nokit_tt.csv")).unwrap_err();
    assert!(
        err.to_string()
            .contains("cannot read table build/tables/nokit_tt.csv"),
        "{err}"
    );
}

#[test]
fn a_garbled_table_fails_with_its_line() {
    let err = Table::load(&case("tables/garbled.csv")).unwrap_err();
    assert!(err.to_string().contains("garbled.csv:4"), "{err}");
    let err = Table::load(&case("tables/wrong_header.csv")).unwrap_err();
    assert!(err.to_string().contains("wrong_header.csv:2"), "{err}");
}

#[test]
fn a_garbled_row_after_comment_and_blank_lines_fails_with_its_line() {
    let err = Table::load(&case("tables/garbled_between_comments.csv"))
        .unwrap_err()
        .to_string();
    assert!(
        err.contains("garbled_between_comments.csv:9: a row needs 15 finite values, found 8"),
        "{err}"
    );
}

#[test]
fn the_small_table_is_written_back_byte_for_byte() {
    let path = case("tables/nmos_tt_small.csv");
    let text = std::fs::read_to_string(&path).unwrap();
    let title = text.lines().next().unwrap().strip_prefix("# ").unwrap();
    let table = Table::load(&path).unwrap();
    let copy = scratch("small_table_copy").join("nmos_tt_small.csv");
    write_csv(
        &copy,
        title,
        table.fingers,
        table.finger_width_um,
        &table.points,
    )
    .unwrap();
    assert!(std::fs::read_to_string(&copy).unwrap() == text);
}

#[test]
fn a_table_that_cannot_be_written_fails() {
    let table = small_table();
    let path = scratch("unwritable_table").join("no_such_folder/nmos_tt.csv");
    let err = write_csv(&path, "nowhere", 4, 3.0, &table.points)
        .unwrap_err()
        .to_string();
    assert!(
        err.contains(&format!("cannot write {}", path.display())),
        "{err}"
    );
}

#[test]
fn a_table_that_does_not_state_its_fingers_fails() {
    let err = Table::load(&case("tables/no_fingers.csv"))
        .unwrap_err()
        .to_string();
    assert!(err.contains("no_fingers.csv:2: the header is not a wellmatch table's, which states the finger count"), "{err}");
    let err = Table::load(&case("tables/mixed_fingers.csv"))
        .unwrap_err()
        .to_string();
    assert!(
        err.contains(
            "mixed_fingers.csv:5: 40 fingers of 3 um, where the table began with 4 of 3 um"
        ),
        "{err}"
    );
}

#[test]
fn a_negative_density_fails_with_its_line() {
    let err = Table::load(&case("tables/negative_density.csv"))
        .unwrap_err()
        .to_string();
    assert!(
        err.contains("negative_density.csv:4: id_per_w_a_per_m = -29.14437 must be positive"),
        "{err}"
    );
}

#[test]
fn every_value_that_cannot_be_zero_or_negative_fails_with_its_line() {
    let text = std::fs::read_to_string(case("tables/nmos_tt_small.csv")).unwrap();
    let lines: Vec<&str> = text.lines().take(3).collect();
    let header: Vec<&str> = lines[1].split(',').collect();
    let row: Vec<&str> = lines[2].split(',').collect();
    let folder = scratch("impossible_tables");
    for (index, column) in header.iter().enumerate() {
        for value in ["0", "-1", "1e-300", "0.5"] {
            let mut changed = row.clone();
            changed[index] = value;
            let path = folder.join(format!("{column}_{value}.csv"));
            std::fs::write(
                &path,
                format!("{}\n{}\n{}\n", lines[0], lines[1], changed.join(",")),
            )
            .unwrap();
            let result = Table::load(&path);
            let may_be_zero = ["temp_c", "vgs_v", "vds_v"].contains(column);
            let whole = *column != "fingers" || value != "1e-300" && value != "0.5";
            let fails =
                value == "-1" && *column != "temp_c" || value == "0" && !may_be_zero || !whole;
            match result {
                Err(err) if fails => assert!(
                    err.to_string().contains(&format!("{}:3: ", path.display())),
                    "{column} = {value}: {err}"
                ),
                Ok(_) if !fails => {}
                other => panic!("{column} = {value}: {:?}", other.map(|t| t.points.len())),
            }
        }
    }
}

#[test]
fn the_locked_limits_name_three_corners_at_three_temperatures() {
    let (corners, temps) = corners_of(
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("signoff/lna.limits.toml")
            .as_path(),
    )
    .unwrap();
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
        .filter(|p| {
            p.temp_c == 27.0
                && p.l_um == 0.13
                && [0.3, 0.55, 0.6, 0.65]
                    .iter()
                    .any(|v| (p.vds - v).abs() < 1e-6)
        })
        .copied()
        .collect();
    let title = "Generated by the ignored test write_small_table in tests/tables.rs from build/tables/nmos_tt.csv \
                 (sg13_lv_nmos, mos_tt, 27 C, L = 0.13 um, Vds = 0.3, 0.55, 0.6 and 0.65 V); do not edit";
    std::fs::create_dir_all(case("tables")).unwrap();
    write_csv(
        &case("tables/nmos_tt_small.csv"),
        title,
        full.fingers,
        full.finger_width_um,
        &kept,
    )
    .unwrap();
}

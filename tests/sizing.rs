mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{case, design, scratch, typical};
use wellmatch::kit::Kit;
use wellmatch::netlist::lna::{lna_spice, transistors};
use wellmatch::sizing::{
    greatest, least, op_deck, op_refusal, op_summary, parse_op, refusal, simulate, size, solve,
    Design, Device, Headroom, Params, Prediction, Simulated, Sizes, Sizing, Tables,
};
use wellmatch::tables::{points_of, write_csv, CornerPoint, Table};

fn run(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_wellmatch"))
        .args(args)
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn headroom(device: &str, margin_mv: f64) -> Headroom {
    Headroom {
        device: device.to_string(),
        corner: "ss".to_string(),
        vdd: 1.08,
        temp: 85.0,
        current_ma: 1.0,
        margin_mv,
        ..Headroom::default()
    }
}

fn prediction(corner: &str, supply_ma: f64) -> Prediction {
    Prediction {
        corner: corner.to_string(),
        vdd: 1.32,
        temp: 85.0,
        supply_ma,
        ..Prediction::default()
    }
}

// REFUSAL RULES

/// A refusal: a failing exit, the message on standard error, and nothing written.
fn assert_refused(output: &Output, out: &Path, says: &str) {
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(output).contains(says), "{}", stderr(output));
    assert!(!out.join("lna").exists());
}

#[test]
fn a_headroom_of_49_mv_is_refused_and_51_mv_accepted() {
    let points = [prediction("tt", 12.0)];
    let reason = refusal(&[headroom("M5", 49.0)], &points, 14.0).expect("49 mV is refused");
    assert!(
        reason.contains("M5") && reason.contains("49.0 mV"),
        "{reason}"
    );
    assert!(reason.contains("ss, 1.08 V, 85 C"), "{reason}");
    assert_eq!(refusal(&[headroom("M5", 51.0)], &points, 14.0), None);
}

#[test]
fn a_current_of_14_01_ma_is_refused_and_13_99_ma_accepted() {
    let rows = [headroom("M1", 200.0)];
    let reason = refusal(&rows, &[prediction("ff", 14.01)], 14.0).expect("14.01 mA is refused");
    assert!(
        reason.contains("14.010 mA") && reason.contains("ff, 1.32 V, 85 C"),
        "{reason}"
    );
    assert_eq!(refusal(&rows, &[prediction("ff", 13.99)], 14.0), None);
}

#[test]
fn the_worst_point_is_found_in_either_order() {
    let low = headroom("M2", 40.0);
    let high = headroom("M2C", 45.0);
    for rows in [[low.clone(), high.clone()], [high.clone(), low.clone()]] {
        assert_eq!(least(&rows, |h| h.margin_mv).unwrap().device, "M2");
        assert_eq!(greatest(&rows, |h| h.margin_mv).unwrap().device, "M2C");
        let reason = refusal(&rows, &[prediction("tt", 1.0)], 14.0).unwrap();
        assert!(reason.starts_with("M2 at"), "{reason}");
    }
    let small = prediction("ss", 14.2);
    let large = prediction("ff", 14.5);
    for points in [
        [small.clone(), large.clone()],
        [large.clone(), small.clone()],
    ] {
        let reason = refusal(&[headroom("M1", 100.0)], &points, 14.0).unwrap();
        assert!(
            reason.contains("ff, 1.32 V") && reason.contains("14.500"),
            "{reason}"
        );
    }
}

#[test]
fn a_headroom_that_is_not_a_number_is_refused() {
    let rows = [headroom("M1", 80.0), headroom("M7", f64::NAN)];
    let reason = refusal(&rows, &[prediction("tt", 1.0)], 14.0).unwrap();
    assert!(reason.starts_with("M7"), "{reason}");
}

// POINTS

#[test]
fn the_points_are_every_corner_at_every_supply_and_temperature() {
    let points = points_of(&root().join("signoff/lna.limits.toml")).unwrap();
    assert_eq!(points.len(), 45);
    let slow = points
        .iter()
        .find(|p| p.corner == "ss_fast_passives" && p.vdd == 1.08 && p.temp == 85.0)
        .unwrap();
    assert_eq!((slow.process.as_str(), slow.res.as_str()), ("ss", "bcs"));
}

// INPUTS

#[test]
fn a_missing_design_file_stops_with_its_name() {
    let out = scratch("sizing_missing_design");
    let output = run(&["size", "designs/none.toml", "--out", out.to_str().unwrap()]);
    assert_refused(&output, &out, "designs/none.toml");
}

#[test]
fn a_garbled_design_file_stops_with_its_name_and_line() {
    let out = scratch("sizing_garbled_design");
    let file = case("sizing/garbled.toml");
    let output = run(&[
        "size",
        file.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(1));
    let text = stderr(&output);
    assert!(
        text.contains("garbled.toml") && text.contains("line 6"),
        "{text}"
    );
    assert!(!out.join("lna").exists());
}

#[test]
fn an_unknown_field_in_the_design_file_is_refused() {
    let folder = scratch("sizing_unknown_field");
    let text = std::fs::read_to_string(design("lna.toml"))
        .unwrap()
        .replace("[source]\n", "[source]\nrs = 50.0\n");
    let file = folder.join("lna.toml");
    std::fs::write(&file, text).unwrap();
    let err = Design::load(&file).unwrap_err();
    assert!(err.message().contains("unknown field `rs`"), "{err}");
}

#[test]
fn missing_tables_stop_with_the_file_named() {
    let out = scratch("sizing_missing_tables");
    let empty = out.join("tables");
    std::fs::create_dir_all(&empty).unwrap();
    let file = design("lna.toml");
    let output = run(&[
        "size",
        file.to_str().unwrap(),
        "--tables",
        empty.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ]);
    assert_refused(&output, &out, "nmos_tt.csv is missing");
}

#[test]
fn a_kit_not_on_the_machine_stops_the_sizing_with_2() {
    let out = scratch("sizing_nokit");
    let file = design("lna.toml");
    let output = run(&[
        "size",
        file.to_str().unwrap(),
        "--kit",
        "nokit",
        "--out",
        out.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr(&output).contains("kit 'nokit' is not known"));
    assert!(!out.join("lna").exists());
}

// HAND CALCULATION

/// ln(ID/W) and gm/ID at a bias, from the table's rows by bilinear interpolation.
fn by_hand(path: &Path, vgs: f64, vds: f64) -> (f64, f64) {
    let table = Table::load(path).unwrap();
    let rows: Vec<_> = table
        .points
        .iter()
        .filter(|p| p.temp_c == 27.0 && (p.l_um - 0.13).abs() < 1e-9)
        .collect();
    let step = |x: f64, h: f64| ((x / h).floor() * h, (x / h).floor() * h + h);
    let (g0, g1) = step(vgs + 1e-9, 0.025);
    let (d0, d1) = step(vds + 1e-9, 0.05);
    let at = |g: f64, d: f64| {
        rows.iter()
            .find(|p| (p.vgs - g).abs() < 1e-4 && (p.vds - d).abs() < 1e-4)
            .unwrap_or_else(|| panic!("no row at {g}, {d}"))
    };
    let (t, u) = ((vgs - g0) / 0.025, (vds - d0) / 0.05);
    let mix = |f: &dyn Fn(f64, f64) -> f64| {
        (1.0 - t) * ((1.0 - u) * f(g0, d0) + u * f(g0, d1))
            + t * ((1.0 - u) * f(g1, d0) + u * f(g1, d1))
    };
    (
        mix(&|g, d| at(g, d).id_per_w.ln()),
        mix(&|g, d| at(g, d).gm_id),
    )
}

#[test]
fn m2_width_from_its_gm_matches_a_hand_calculation_from_the_table() {
    let folder = case("sizing/tables");
    let design = Design::load(&design("lna.toml")).unwrap();
    let t = &design.topology;
    let lengths = [
        ("nmos", t.nmos_l_um),
        ("pmos", t.m4.l_um),
        ("pmos", t.m6.l_um),
        ("pmos", t.m5.l_um),
    ];
    let tables = Tables::load(&folder, &["tt".to_string()], &[27.0], &lengths).unwrap();
    let params = Params {
        w1_um: 120.0,
        i1_ma: 3.0,
        rf_ohm: 346.0,
        w2_um: 433.0,
        rl_ohm: 203.0,
        cascode_v: 0.85,
    };
    let point = typical();
    let sizes = Sizes::of(&design, &params);
    let solved = solve(&design, &tables, &sizes, &params, &point).unwrap();
    let m2 = solved.device("M2");

    // The target gm over gm/ID at M2's bias gives its current, and the density its width.
    let (log_density, gm_id) = by_hand(&folder.join("nmos_tt.csv"), m2.bias.vgs, m2.bias.vds);
    let width_um = m2.gm() / gm_id / log_density.exp() * 1e6;
    assert!(
        (width_um / m2.size.w_um - 1.0).abs() < 0.01,
        "by hand {width_um} um, sized {} um",
        m2.size.w_um
    );
    // M2 shares M1's gate, and M3 is M2 over 1 + RF/Rs to within half a finger pair.
    assert_eq!(m2.bias.vgs, solved.device("M1").bias.vgs);
    let m3 = solved.device("M3").size.w_um;
    assert!((m3 - 433.0 / (1.0 + 346.0 / 50.0)).abs() <= 3.46, "{m3}");
}

// LEVELS THAT THE SCHEMATIC MAKES AT EACH POINT

fn point(process: &str, res: &str, vdd: f64, temp: f64) -> CornerPoint {
    CornerPoint {
        corner: process.to_string(),
        process: process.to_string(),
        res: res.to_string(),
        cap: res.to_string(),
        vdd,
        temp,
    }
}

fn hand_params() -> Params {
    Params {
        w1_um: 154.0,
        i1_ma: 2.9,
        rf_ohm: 254.0,
        w2_um: 400.0,
        rl_ohm: 400.0,
        cascode_v: 0.9,
    }
}

/// The tables of the design file's lengths at the processes and temperatures given.
fn tables_at(folder: &Path, design: &Design, processes: &[&str], temps: &[f64]) -> Tables {
    let t = &design.topology;
    let lengths = [
        ("nmos", t.nmos_l_um),
        ("pmos", t.m4.l_um),
        ("pmos", t.m6.l_um),
        ("pmos", t.m5.l_um),
    ];
    let processes: Vec<String> = processes.iter().map(|p| p.to_string()).collect();
    Tables::load(folder, &processes, temps, &lengths).unwrap()
}

#[test]
fn vref_and_the_cascode_bias_follow_rr_and_rc_at_the_resistor_corner() {
    let design = Design::load(&design("lna.toml")).unwrap();
    let tables = tables_at(&case("sizing/tables"), &design, &["tt"], &[27.0]);
    let params = hand_params();
    let sizes = Sizes::of(&design, &params);
    let typ = solve(
        &design,
        &tables,
        &sizes,
        &params,
        &point("tt", "typ", 1.2, 27.0),
    )
    .unwrap();
    let wcs = solve(
        &design,
        &tables,
        &sizes,
        &params,
        &point("tt", "wcs", 1.2, 27.0),
    )
    .unwrap();
    let (out, factor) = (design.topology.out_v, design.topology.rppd.factor_wcs);

    // out sits at vref, which is ibias mirrored into RR
    let stack = |s: &wellmatch::sizing::Solved| s.device("M2").bias.vds + s.device("M2C").bias.vds;
    assert!((stack(&typ) - out).abs() < 1e-9, "{}", stack(&typ));
    assert!((stack(&wcs) - out * factor).abs() < 1e-9, "{}", stack(&wcs));
    assert!((wcs.device("M7").bias.vds - (1.2 - out * factor)).abs() < 1e-9);

    // The cascode bias is MCR's Vgs plus MC's current in RC, so only its drop in RC scales.
    let cascode =
        |s: &wellmatch::sizing::Solved| s.device("M2").bias.vds + s.device("M2C").bias.vgs;
    assert!(
        (cascode(&typ) - params.cascode_v).abs() < 1e-6,
        "{}",
        cascode(&typ)
    );
    let drop = params.cascode_v - (cascode(&wcs) - params.cascode_v) / (factor - 1.0);
    assert!(drop > 0.4 && drop < 0.75, "MCR's Vgs by the scaling {drop}");
    assert!(cascode(&wcs) > params.cascode_v + 0.02, "{}", cascode(&wcs));
}

#[test]
fn the_cascode_bias_follows_mcr_over_process_and_temperature() {
    let design = Design::load(&design("lna.toml")).unwrap();
    let tables = tables_at(
        &root().join("build/tables"),
        &design,
        &["tt", "ss"],
        &[27.0, -40.0],
    );
    let params = hand_params();
    let sizes = Sizes::of(&design, &params);
    let tt = solve(
        &design,
        &tables,
        &sizes,
        &params,
        &point("tt", "typ", 1.2, 27.0),
    )
    .unwrap();
    let ss = solve(
        &design,
        &tables,
        &sizes,
        &params,
        &point("ss", "typ", 1.32, -40.0),
    )
    .unwrap();
    let cascode =
        |s: &wellmatch::sizing::Solved| s.device("M2").bias.vds + s.device("M2C").bias.vgs;

    // ngspice gives 0.942 V and 1.026 V for the sized design of the comparison
    let rise = cascode(&ss) - cascode(&tt);
    assert!(rise > 0.05 && rise < 0.15, "{rise}");
    let fall = tt.device("M2").bias.vds - ss.device("M2").bias.vds;
    assert!(fall.abs() < 0.04, "M2's Vds moves by {fall}");
}

#[test]
fn a_design_without_mcr_or_mc_cannot_be_solved() {
    let params = hand_params();
    for name in ["MCR", "MC"] {
        let mut design = Design::load(&design("lna.toml")).unwrap();
        design.fixed.retain(|d| d.name != name);
        let tables = tables_at(&case("sizing/tables"), &design, &["tt"], &[27.0]);
        let sizes = Sizes::of(&design, &params);
        let error = solve(
            &design,
            &tables,
            &sizes,
            &params,
            &point("tt", "typ", 1.2, 27.0),
        )
        .expect_err("no cascode reference");
        assert!(error.message().contains(name), "{}", error.message());
    }
}

/// MCR's Vgs at tt, 27 C, from how far the cascode bias moves at the wcs resistor corner.
fn mcr_vgs(design: &Design, tables: &Tables) -> f64 {
    let params = hand_params();
    let sizes = Sizes::of(design, &params);
    let wcs = solve(
        design,
        tables,
        &sizes,
        &params,
        &point("tt", "wcs", 1.2, 27.0),
    )
    .unwrap();
    let factor = design.topology.rppd.factor_wcs;
    let cascode = wcs.device("M2").bias.vds + wcs.device("M2C").bias.vgs;
    params.cascode_v - (cascode - params.cascode_v) / (factor - 1.0)
}

#[test]
fn the_mirror_gain_raises_the_current_in_mcr() {
    let mut design = Design::load(&design("lna.toml")).unwrap();
    let tables = tables_at(&case("sizing/tables"), &design, &["tt"], &[27.0]);
    design.topology.cascode_mirror_gain = 1.0;
    let unit = mcr_vgs(&design, &tables);
    design.topology.cascode_mirror_gain = 2.0;
    let double = mcr_vgs(&design, &tables);
    assert!(double > unit + 0.01, "MCR's Vgs {unit} at 1, {double} at 2");
    design.topology.cascode_mirror_gain = 0.5;
    let half = mcr_vgs(&design, &tables);
    assert!(half < unit - 0.01, "MCR's Vgs {unit} at 1, {half} at 0.5");
}

#[test]
fn a_mirror_gain_of_zero_is_refused_and_a_small_one_accepted() {
    let out = scratch("sizing_mirror_gain");
    for (gain, accepted) in [("0.0", false), ("-1.16", false), ("0.001", true)] {
        let file = edited_design(
            &out,
            "cascode_mirror_gain = 1.16\n",
            &format!("cascode_mirror_gain = {gain}\n"),
        );
        match Design::load(&file) {
            Ok(_) => assert!(accepted, "{gain} was accepted"),
            Err(error) => {
                assert!(!accepted, "{gain}: {}", error.message());
                assert!(
                    error.message().contains("cascode_mirror_gain"),
                    "{}",
                    error.message()
                );
            }
        }
    }
}

#[test]
fn a_design_without_the_mirror_gain_is_refused() {
    let out = scratch("sizing_no_mirror_gain");
    let file = edited_design(&out, "cascode_mirror_gain = 1.16\n", "");
    let output = size_into(&file, &out);
    assert_refused(&output, &out, "cascode_mirror_gain");
}

// THE COMMITTED DESIGN

#[test]
fn the_design_is_sized_the_same_twice_and_read_back() {
    let tables = root().join("build/tables");
    let out = scratch("sizing_design");
    let file = design("lna.toml");
    let output = run(&[
        "size",
        file.to_str().unwrap(),
        "--tables",
        tables.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
        "--workers",
        "2",
    ]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    let text = std::fs::read_to_string(out.join("lna/sizing.toml")).unwrap();
    let again = scratch("sizing_design_again");
    let output = run(&[
        "size",
        file.to_str().unwrap(),
        "--tables",
        tables.to_str().unwrap(),
        "--out",
        again.to_str().unwrap(),
        "--workers",
        "2",
    ]);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    let second = std::fs::read_to_string(again.join("lna/sizing.toml")).unwrap();
    assert!(text == second, "two runs of the search differ");
    let sizing = Sizing::load(&out.join("lna/sizing.toml")).unwrap();
    assert_eq!(sizing.points.len(), 45);
    assert_eq!(sizing.headroom.len(), 45 * 8);
    assert!(sizing.headroom.iter().all(|h| h.margin_mv >= 50.0));
    assert!(sizing.points.iter().all(|p| p.supply_ma <= 14.0));
    assert_eq!(sizing.simulated.len(), 45);
    assert!(sizing.simulated.iter().all(|s| s.headroom_mv >= 50.0));
    assert!(sizing.simulated.iter().all(|s| s.idd_ma <= 14.0));
    for name in [
        "M1", "RF", "M2", "M2C", "M3", "M4", "M5", "M6", "M7", "RL", "CL",
    ] {
        assert!(sizing.device(name).is_some(), "{name}");
    }
}

#[test]
fn a_design_without_headroom_is_refused_and_nothing_written() {
    let tables = root().join("build/tables");
    let out = scratch("sizing_refused");
    let limits = root().join("signoff/lna.limits.toml");
    let text = std::fs::read_to_string(design("lna.toml"))
        .unwrap()
        .replace("out_v = 0.58\n", "out_v = 0.45\n")
        .replace(
            "limits = \"../signoff/lna.limits.toml\"",
            &format!("limits = \"{}\"", limits.display()),
        );
    let file = out.join("low_out.toml");
    std::fs::write(&file, text).unwrap();
    let output = run(&[
        "size",
        file.to_str().unwrap(),
        "--tables",
        tables.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(1));
    let text = stderr(&output);
    assert!(
        text.contains("refused") && text.contains("mV of Vds - Vdsat"),
        "{text}"
    );
    assert!(!out.join("lna").exists());
}

// THE NETLISTER READS THE SIZING

fn size_into(file: &Path, out: &Path) -> Output {
    let tables = root().join("build/tables");
    run(&[
        "size",
        file.to_str().unwrap(),
        "--tables",
        tables.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ])
}

/// The design file with its limits path made absolute and a replacement applied.
fn edited_design(out: &Path, from: &str, to: &str) -> PathBuf {
    let limits = root().join("signoff/lna.limits.toml");
    let text = std::fs::read_to_string(design("lna.toml")).unwrap();
    assert!(text.contains(from), "{from}");
    let text = text.replace(from, to).replace(
        "limits = \"../signoff/lna.limits.toml\"",
        &format!("limits = \"{}\"", limits.display()),
    );
    let file = out.join("edited.toml");
    std::fs::write(&file, text).unwrap();
    file
}

fn ratio(device: &Device) -> f64 {
    device.w_um.unwrap() / device.l_um.unwrap()
}

#[test]
fn the_written_sizing_is_netlisted_whole() {
    let out = scratch("sizing_netlisted");
    let output = size_into(&design("lna.toml"), &out);
    assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
    let sizing = Sizing::load(&out.join("lna/sizing.toml")).unwrap();
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let text = lna_spice(&sizing, &kit, "sizing.toml").expect("the netlister accepts the sizing");
    for name in transistors() {
        assert!(text.contains(&format!("\nX{name} ")), "{name}");
    }

    // References from the ibias diode
    let device = |name: &str| sizing.device(name).unwrap();
    let ibias = 100e-6;
    let vref_a = ibias * ratio(device("MR")) / ratio(device("MB"));
    let rr = device("RR").ohm.unwrap();
    assert!((rr * vref_a - sizing.levels.vref_v).abs() < 1e-9, "RR {rr}");
    let gain = Design::load(&design("lna.toml"))
        .unwrap()
        .topology
        .cascode_mirror_gain;
    let cascode_a = ibias * ratio(device("MBN")) / ratio(device("MB")) * ratio(device("MNC"))
        / ratio(device("MND"))
        * ratio(device("MC"))
        / ratio(device("MPC"))
        * gain;
    let vcr = sizing.levels.cascode_v - device("RC").ohm.unwrap() * cascode_a;
    assert!(vcr > 0.3 && vcr < 0.7, "MCR's Vgs {vcr}");
    let m4 = device("M4").w_um.unwrap() / device("MB").w_um.unwrap();
    let i1 = device("M4").drain_current_ma.unwrap() / 0.1;
    assert!(
        (m4 / i1 - 1.0).abs() < 0.05,
        "M4 over MB {m4}, I1 over ibias {i1}"
    );
    let m5 = device("M5").fingers.unwrap() as f64 / device("M5D").fingers.unwrap() as f64;
    let r5 = device("R5D").ohm.unwrap() / device("R5").ohm.unwrap();
    assert!((m5 - r5).abs() < 1e-9, "M5 over M5D {m5}, R5D over R5 {r5}");
}

#[test]
fn a_design_without_a_reference_device_is_refused() {
    let out = scratch("sizing_no_mr");
    let file = edited_design(&out, "name = \"MR\"", "name = \"MRX\"");
    let output = size_into(&file, &out);
    assert_refused(&output, &out, "no device MR");
}

#[test]
fn a_design_that_gives_a_sized_device_is_refused() {
    let out = scratch("sizing_given_rr");
    let file = edited_design(&out, "name = \"CR\"", "name = \"RR\"");
    let output = size_into(&file, &out);
    assert_refused(&output, &out, "RR is set by the sizing");
}

/// Rewrites tests/cases/sizing/tables from a full run in build/tables; run by hand.
#[test]
#[ignore]
fn write_small_sizing_tables() {
    let folder = case("sizing/tables");
    std::fs::create_dir_all(&folder).unwrap();
    let keep = [
        ("nmos", vec![0.13], (0.4, 0.8)),
        ("pmos", vec![0.25, 0.35, 0.5], (0.4, 0.9)),
    ];
    for (device, lengths, (least_vgs, most_vgs)) in keep {
        let full = Table::load(&root().join(format!("build/tables/{device}_tt.csv"))).unwrap();
        let kept: Vec<_> = full
            .points
            .iter()
            .filter(|p| {
                p.temp_c == 27.0
                    && lengths.iter().any(|l| (p.l_um - l).abs() < 1e-9)
                    && p.vgs > least_vgs - 1e-6
                    && p.vgs < most_vgs + 1e-6
                    && p.vds < 0.8 + 1e-6
            })
            .copied()
            .collect();
        let title = format!(
            "Generated by the ignored test write_small_sizing_tables in tests/sizing.rs from build/tables/{device}_tt.csv \
             (27 C, L = {lengths:?} um, Vgs {least_vgs} to {most_vgs} V, Vds up to 0.8 V); do not edit"
        );
        write_csv(
            &folder.join(format!("{device}_tt.csv")),
            &title,
            full.fingers,
            full.finger_width_um,
            &kept,
        )
        .unwrap();
    }
}

// THE OP BENCH ON THE SCHEMATIC

const OP_LOG: &str = "\
Circuit: lna op at tt, 1.2 v, 27 c, res typ, cap typ

No. of Data Rows : 1
idd_ma = 1.210011e+01
out_error_mv = 9.576800e-01
i_m1_ma = 3.150200e+00
headroom_mv = 8.448135e+01
headroom set by xm2
Note: Simulation executed from .control section
";

fn simulated(corner: &str, headroom_mv: f64, idd_ma: f64, device: &str) -> Simulated {
    Simulated {
        corner: corner.to_string(),
        vdd: 1.2,
        temp: 27.0,
        idd_ma,
        out_error_mv: 0.0,
        headroom_mv,
        least_device: device.to_string(),
    }
}

#[test]
fn the_op_log_is_read_with_its_least_device() {
    let s = parse_op(OP_LOG, &typical()).unwrap();
    assert_eq!(s.idd_ma, 12.10011);
    assert_eq!(s.out_error_mv, 0.95768);
    assert_eq!(s.headroom_mv, 84.48135);
    assert_eq!(s.least_device, "M2");
    assert_eq!((s.corner.as_str(), s.vdd, s.temp), ("tt", 1.2, 27.0));
}

#[test]
fn a_missing_or_garbled_op_figure_fails() {
    let cases = [
        (OP_LOG.replace("idd_ma = 1.210011e+01\n", ""), "no idd_ma"),
        (
            OP_LOG.replace("headroom_mv = 8.448135e+01", "headroom_mv = 8.44x8e+01"),
            "headroom_mv is not a number",
        ),
        (
            OP_LOG.replace("out_error_mv = 9.576800e-01", "out_error_mv = nan"),
            "out_error_mv is not a number",
        ),
        (
            OP_LOG.replace(
                "idd_ma = 1.210011e+01",
                "idd_ma = 1.2e+01\nidd_ma = 1.3e+01",
            ),
            "idd_ma more than once",
        ),
        (
            OP_LOG.replace("headroom set by xm2\n", ""),
            "does not name the device",
        ),
        (String::new(), "does not name the device"),
    ];
    for (log, says) in cases {
        let err = parse_op(&log, &typical()).unwrap_err();
        assert!(err.to_string().contains(says), "{err}");
        assert!(err.to_string().contains("tt, 1.2 V, 27 C"), "{err}");
    }
}

#[test]
fn the_schematic_is_refused_at_49_9_mv_and_accepted_at_50_1_mv() {
    let refused = op_refusal(&[simulated("ss", 49.9, 12.0, "MC")], 14.0).expect("49.9 mV");
    assert!(
        refused.contains("ss, 1.2 V, 27 C")
            && refused.contains("headroom_mv 49.90")
            && refused.contains("MC"),
        "{refused}"
    );
    assert_eq!(op_refusal(&[simulated("ss", 50.1, 12.0, "MC")], 14.0), None);
    assert!(op_refusal(&[simulated("ss", f64::NAN, 12.0, "MC")], 14.0).is_some());
    assert!(op_refusal(&[], 14.0).is_some());
}

#[test]
fn the_schematic_is_refused_at_14_01_ma_and_accepted_at_13_99_ma() {
    let refused = op_refusal(&[simulated("ff", 80.0, 14.01, "M2")], 14.0).expect("14.01 mA");
    assert!(
        refused.contains("ff, 1.2 V, 27 C")
            && refused.contains("idd_ma 14.010")
            && refused.contains("Vdd"),
        "{refused}"
    );
    assert_eq!(
        op_refusal(&[simulated("ff", 80.0, 13.99, "M2")], 14.0),
        None
    );
}

#[test]
fn the_worst_simulated_point_is_named_in_either_order() {
    let low = simulated("ss", 49.0, 12.0, "MC");
    let high = simulated("ff", 60.0, 14.5, "M2");
    for points in [
        vec![low.clone(), high.clone()],
        vec![high.clone(), low.clone()],
    ] {
        let refused = op_refusal(&points, 14.0).unwrap();
        assert!(
            refused.contains("ss, 1.2 V, 27 C: headroom_mv 49.00 on MC"),
            "{refused}"
        );
        assert!(
            refused.contains("ff, 1.2 V, 27 C: idd_ma 14.500"),
            "{refused}"
        );
        let line = op_summary(&points).unwrap();
        assert!(
            line.contains("49.00 mV (MC at ss, 1.2 V, 27 C)")
                && line.contains("14.500 mA (at ff, 1.2 V, 27 C)"),
            "{line}"
        );
    }
}

#[test]
fn the_op_deck_takes_the_corner_libraries_of_the_point() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let mut point = point("ff", "wcs", 1.32, 85.0);
    point.corner = "ff_slow_passives".to_string();
    let deck = op_deck(
        &point,
        &kit,
        ".subckt lna\n.ends",
        "title\nxlna in out ibias vdd 0 lna\n.end\n",
    );
    let lines: Vec<&str> = deck.lines().collect();
    assert!(lines[0].starts_with("lna op at ff_slow_passives"));
    assert!(lines.contains(&".lib cornerMOSlv.lib mos_ff"));
    assert!(lines.contains(&".lib cornerRES.lib res_wcs"));
    assert!(lines.contains(&".lib cornerCAP.lib cap_wcs"));
    assert!(lines.contains(&".temp 85"));
    assert!(lines.contains(&".param vdd=1.32"));
    assert!(!lines.contains(&"title"));
    assert_eq!(lines.last(), Some(&".end"));
}

/// The figures of `signoff sim signoff/lna.toml op --schematic --corner tt` at tt, 1.2 V, 27 C,
/// on build/spice/lna.spice netlisted from the sizing of commit 78175cc.
const SIGNOFF_TT_HEADROOM_MV: f64 = 84.481353315;
const SIGNOFF_TT_IDD_MA: f64 = 12.100114606;

#[test]
fn the_typical_point_agrees_with_the_signoff_run() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let outcome = size(&design("lna.toml"), &root().join("build/tables"), &kit).unwrap();
    let netlist = lna_spice(&outcome.sizing, &kit, "lna.toml").unwrap();
    let bench = std::fs::read_to_string(root().join("benches/op.sp")).unwrap();
    let bench = wellmatch::spice::with_root(&bench, &root());
    let folder = scratch("sizing_op");
    let simulated = simulate(&[typical()], &kit, &netlist, &bench, &folder, 1).unwrap();
    let s = &simulated[0];
    assert!(
        (s.headroom_mv - SIGNOFF_TT_HEADROOM_MV).abs() < 0.5,
        "{}",
        s.headroom_mv
    );
    assert!((s.idd_ma - SIGNOFF_TT_IDD_MA).abs() < 0.01, "{}", s.idd_ma);
    assert_eq!(s.least_device, "M2");
}

#[test]
fn an_op_run_that_fails_names_its_point() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let folder = scratch("sizing_op_broken");
    let err = simulate(
        &[typical()],
        &kit,
        ".subckt lna in out ibias vdd vss\n.ends\n",
        "title\nxlna in out ibias vdd 0 nolna\n.control\nop\nprint idd_ma\n.endc\n.end\n",
        &folder,
        1,
    )
    .unwrap_err();
    assert!(err.to_string().contains("op at tt, 1.2 V, 27 C"), "{err}");
}

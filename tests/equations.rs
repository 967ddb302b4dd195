mod common;

use std::process::Command;

use common::case;
use serde_json::{json, Value};
use wellmatch::equations::{
    choose_finger_width, finger_gate_resistance, gate_share, ideal, loaded, m2_gate_resistance,
    report_json, s11_db, s11_fields, Complex64, FingerWidth, Gate, Stage,
};
use wellmatch::kit::Kit;

fn kit() -> Kit {
    Kit::named("ihp-sg13g2").unwrap()
}

fn points() -> Vec<Stage> {
    Stage::load_all(&case("equations/points.toml")).unwrap()
}

fn point(name: &str) -> Stage {
    points().into_iter().find(|p| p.name == name).unwrap()
}

fn error_of(name: &str) -> String {
    Stage::load_all(&case(name)).unwrap_err().to_string()
}

fn run(file: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_wellmatch"))
        .arg("equations")
        .arg(case(file))
        .output()
        .unwrap()
}

fn printed(text: &str) -> Vec<Value> {
    let report: Value = serde_json::from_str(text).unwrap();
    report["points"].as_array().unwrap().clone()
}

fn width(budget: f64, double: bool) -> FingerWidth {
    let p = point("probe");
    let gate = Gate {
        budget,
        ..p.gate.clone().unwrap()
    };
    choose_finger_width(&kit(), &p, &gate, double).unwrap()
}

// HAND CALCULATIONS

#[test]
fn the_gate_resistance_of_one_finger_matches_a_hand_calculation() {
    let gate = point("probe").gate.unwrap();
    // 15 ohm per contact, 9 ohm per Via1 and 7 ohm per square; 3 um finger, 0.29 um to the
    // contact, 0.13 um long.
    let single = (15.0 + 9.0) / 1.0 + 7.0 / 0.13 * (0.29 + 3.0 / 3.0);
    let double = (15.0 + 9.0) / 2.0 + 7.0 / (2.0 * 0.13) * (0.29 + 3.0 / 6.0);
    assert!((finger_gate_resistance(&kit(), &gate, 3.0, false) - single).abs() < 1e-9);
    assert!((finger_gate_resistance(&kit(), &gate, 3.0, true) - double).abs() < 1e-9);
    assert!((single - 93.4615).abs() < 1e-3 && (double - 33.2692).abs() < 1e-3);
    // 310 um in fingers of 3 um in parallel.
    assert!((m2_gate_resistance(&kit(), &gate, 3.0, false) - single * 3.0 / 310.0).abs() < 1e-9);
}

#[test]
fn ef_rf_is_rs_over_rf_at_cancellation() {
    let p = point("ideal");
    assert!(
        (p.gm1 * p.rs - 1.0).abs() < 1e-12 && (p.gm2 / p.gm3 - (1.0 + p.rf / p.rs)).abs() < 1e-12
    );
    let rs_over_rf = 50.0 / 400.0;
    assert!((ideal(&p).ef_rf - rs_over_rf).abs() < 1e-12);
    assert!((loaded(&p).excess["rf"] - rs_over_rf).abs() < 1e-9);
    assert!(ideal(&p).ef_m1.abs() < 1e-15);
    // Eq. 7: NEF (1 + Rs/RF)^2 / (gm2 Rs).
    let ef_a = (1.0 + 50.0 / 400.0_f64).powi(2) / (0.09 * 50.0);
    assert!((ideal(&p).ef_a - ef_a).abs() < 1e-12);
    assert!((loaded(&p).excess["m2"] - ef_a).abs() < 1e-9);
}

#[test]
fn the_input_pole_matches_a_hand_calculation() {
    let p = point("probe");
    // 400 fF at X and 50 ohm: 1 / (pi 50 400e-15) = 15.915 GHz.
    let hand = 1.0 / (std::f64::consts::PI * 50.0 * 400e-15);
    assert!((hand - 15.915e9).abs() < 1e6);
    assert!((ideal(&p).input_pole_hz / hand - 1.0).abs() < 1e-12);
    let rise = ideal(&p).noise_factor_at_f - ideal(&p).noise_factor;
    assert!((rise - 1.0 * 0.02 * 50.0 * (1e9 / hand).powi(2)).abs() < 1e-12);
}

#[test]
fn the_loaded_input_follows_zin_with_the_y_impedance() {
    let mut p = point("probe");
    p.cgd1 = 0.0;
    p.cy = 0.0;
    let z_y = 1.0 / (p.gds1 + p.gds4);
    let hand = (p.rf + z_y) / (1.0 + p.gm1 * z_y);
    let zin = loaded(&p).zin;
    assert!(
        (zin.re / hand - 1.0).abs() < 1e-12 && zin.im.abs() < 1e-9,
        "{zin:?} against {hand}"
    );
}

// FINGER WIDTH

#[test]
fn the_gate_share_matches_a_hand_calculation() {
    let p = point("probe");
    let gate = p.gate.clone().unwrap();
    // 3 um fingers, 310 um in parallel, times (1 + 50/400)^2 / 50 ohm.
    let single: f64 = (24.0 / 1.0 + 7.0 / 0.13 * (0.29 + 3.0 / 3.0)) * 3.0 / 310.0;
    let double: f64 = (24.0 / 2.0 + 7.0 / (2.0 * 0.13) * (0.29 + 3.0 / 6.0)) * 3.0 / 310.0;
    assert!((single - 0.904467).abs() < 1e-6 && (double - 0.321960).abs() < 1e-6);
    for (rg2, double_sided, share) in [(single, false, 0.0228943), (double, true, 0.0081496)] {
        let hand = rg2 * (1.0 + 50.0 / 400.0_f64).powi(2) / 50.0;
        assert!((hand - share).abs() < 1e-7);
        let tool = m2_gate_resistance(&kit(), &gate, 3.0, double_sided);
        assert!((tool - rg2).abs() < 1e-12, "{tool} against {rg2}");
        assert!(
            (gate_share(&p, tool) - hand).abs() < 1e-12,
            "{} against {hand}",
            gate_share(&p, tool)
        );
    }
}

#[test]
fn the_finger_width_meets_a_budget_written_as_a_number() {
    // Single-sided shares by hand: 0.0227742 at 2.99 um, 0.0228943 at 3 um, 0.0230147 at 3.01 um.
    assert_eq!(
        width(0.02290, false),
        FingerWidth {
            width_um: 3.0,
            at_search_limit: false
        }
    );
    assert_eq!(
        width(0.02288, false),
        FingerWidth {
            width_um: 2.99,
            at_search_limit: false
        }
    );
    // The probe's budget: 0.0099824 at 1.73 um and 0.0100656 at 1.74 um single-sided, and
    // 0.0099824 at 3.46 um and 0.0100239 at 3.47 um with contacts at both ends.
    assert_eq!(width(0.01, false).width_um, 1.73);
    assert_eq!(width(0.01, true).width_um, 3.46);
}

#[test]
fn the_finger_width_sits_just_inside_its_budget() {
    let p = point("probe");
    let mut gate: Gate = p.gate.clone().unwrap();
    for double in [false, true] {
        gate.budget = gate_share(&p, m2_gate_resistance(&kit(), &gate, 3.0, double));
        assert_eq!(
            choose_finger_width(&kit(), &p, &gate, double)
                .unwrap()
                .width_um,
            3.0
        );
        gate.budget *= 1.0 - 1e-9;
        assert_eq!(
            choose_finger_width(&kit(), &p, &gate, double)
                .unwrap()
                .width_um,
            2.99
        );
    }
    gate.budget = 1e-6;
    assert!(choose_finger_width(&kit(), &p, &gate, false)
        .unwrap_err()
        .to_string()
        .contains("over the budget"));
}

#[test]
fn the_widest_finger_of_the_search_is_reported_as_its_limit() {
    // Double-sided shares by hand: 0.1787416 at 19.99 um and 0.1789043 at 20 um.
    assert_eq!(
        width(0.1790, true),
        FingerWidth {
            width_um: 20.0,
            at_search_limit: true
        }
    );
    assert_eq!(
        width(0.1788, true),
        FingerWidth {
            width_um: 19.99,
            at_search_limit: false
        }
    );

    let mut p = point("probe");
    p.gate.as_mut().unwrap().budget = 0.1790;
    let text = report_json(&kit(), "limit.toml", &[p]).unwrap();
    let gate = &printed(&text)[0]["gate"];
    // Double-sided fingers of 2W give M2 the gate resistance of single-sided ones of W.
    assert_eq!(
        (
            &gate["single"]["widest_finger_um"],
            &gate["single"]["at_search_limit"]
        ),
        (&json!(10.0), &json!(false)),
        "{text}"
    );
    assert_eq!(
        (
            &gate["double"]["widest_finger_um"],
            &gate["double"]["at_search_limit"]
        ),
        (&json!(20.0), &json!(true)),
        "{text}"
    );
}

// BAD INPUT

#[test]
fn a_missing_parameter_fails() {
    let message = error_of("equations/missing.toml");
    assert!(
        message.contains("missing.toml: no_gm2: parameter gm2 is missing"),
        "{message}"
    );
}

#[test]
fn a_negative_resistance_fails() {
    let message = error_of("equations/negative.toml");
    assert!(
        message.contains("negative.toml: negative_rf: rf = -400"),
        "{message}"
    );
    assert!(message.contains("resistance"), "{message}");
}

#[test]
fn a_garbled_file_fails() {
    let message = error_of("equations/garbled.toml");
    assert!(message.contains("garbled.toml"), "{message}");
    assert!(message.contains("line 16"), "{message}");
    let message = error_of("equations/no_such_points.toml");
    assert!(
        message.contains("cannot read") && message.contains("no_such_points.toml"),
        "{message}"
    );
}

#[test]
fn the_command_prints_json_or_fails() {
    let good = run("equations/points.toml");
    assert!(good.status.success());
    let text = String::from_utf8(good.stdout).unwrap();
    let names: Vec<String> = points().into_iter().map(|p| p.name).collect();
    let printed = printed(&text);
    let printed_names: Vec<&str> = printed
        .iter()
        .map(|point| point["name"].as_str().unwrap())
        .collect();
    assert_eq!(printed_names, names, "{text}");
    assert!(
        printed
            .iter()
            .all(|point| point["s11_exact_match"] == json!(false) && point["s11_db"].is_f64()),
        "{text}"
    );
    let bad = run("equations/negative.toml");
    assert!(!bad.status.success());
    assert!(bad.stdout.is_empty());
}

#[test]
fn the_printed_keys_keep_their_order() {
    let text = report_json(&kit(), "order.toml", &[point("probe")]).unwrap();
    // Every key of the probe point in the printed order
    let keys = "points name frequency_hz vy_over_vx re im vny_over_vnx cancellation_gain zin
        zin_with_cx s11_db s11_exact_match gain gain_db mirror_pole_hz excess m1 m2 m3 m4 m5 m6
        m7 rf rg2 rl noise_factor nf_db ideal cancellation_gain vy_over_vx zin gain ef_m1 ef_rf
        ef_a noise_factor input_pole_hz noise_factor_at_f gate single finger_ohm m2_ohm share
        widest_finger_um at_search_limit double finger_ohm m2_ohm share widest_finger_um
        at_search_limit";
    let mut rest = text.as_str();
    for key in keys.split_whitespace() {
        let quoted = format!("\"{key}\":");
        let at = rest
            .find(&quoted)
            .unwrap_or_else(|| panic!("{key} is missing or out of order in {text}"));
        rest = &rest[at + quoted.len()..];
    }
}

// RESULTS THAT ARE NOT FINITE

#[test]
fn a_zero_signal_path_stops_the_command() {
    let output = run("equations/path_gain_zero.toml");
    let message = String::from_utf8(output.stderr).unwrap();
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(
        output.stdout.is_empty(),
        "the good point before it is printed"
    );
    assert!(
        message.contains(
            "path_gain_zero.toml: path_gain_zero: ideal.ef_m1 = inf is not a finite number"
        ),
        "{message}"
    );
}

#[test]
fn an_input_pole_at_infinity_stops_the_command() {
    let output = run("equations/no_cx.toml");
    let message = String::from_utf8(output.stderr).unwrap();
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(output.stdout.is_empty());
    assert!(
        message.contains("no_cx.toml: no_cx: ideal.input_pole_hz = inf"),
        "{message}"
    );
}

#[test]
fn the_library_names_the_point_and_the_quantity() {
    let stages = Stage::load_all(&case("equations/path_gain_zero.toml")).unwrap();
    let message = report_json(&kit(), "zero.toml", &stages)
        .unwrap_err()
        .to_string();
    assert_eq!(
        message,
        "zero.toml: path_gain_zero: ideal.ef_m1 = inf is not a finite number"
    );

    let mut p = point("probe");
    p.cm = 0.0;
    let message = report_json(&kit(), "mirror.toml", &[point("ideal"), p])
        .unwrap_err()
        .to_string();
    assert_eq!(
        message,
        "mirror.toml: probe: mirror_pole_hz = inf is not a finite number"
    );

    // A finite but huge C_X overflows the node equations.
    let mut p = point("probe");
    p.cx = 1e300;
    let message = report_json(&kit(), "overflow.toml", &[p])
        .unwrap_err()
        .to_string();
    assert_eq!(
        message,
        "overflow.toml: probe: vy_over_vx = NaN is not a finite number"
    );
}

#[test]
fn an_exact_match_is_reported_as_such() {
    let p = Stage::load_all(&case("equations/exact_match.toml"))
        .unwrap()
        .remove(0);
    let l = loaded(&p);
    assert_eq!(
        (l.zin_with_cx.re, l.zin_with_cx.im, l.gamma.norm()),
        (50.0, 0.0, 0.0)
    );
    assert_eq!(l.s11_db, None);

    let output = run("equations/exact_match.toml");
    assert!(output.status.success());
    let text = String::from_utf8(output.stdout).unwrap();
    let point = &printed(&text)[0];
    assert_eq!(
        (&point["s11_db"], &point["s11_exact_match"]),
        (&Value::Null, &json!(true)),
        "{text}"
    );
    assert_eq!(text.matches("null").count(), 1, "{text}");
}

#[test]
fn only_an_exact_match_has_no_s11_in_db() {
    assert_eq!(s11_db(Complex64::new(0.0, 0.0)), None);
    assert_eq!(s11_db(Complex64::new(-0.0, 0.0)), None);
    // |gamma| = 0.5 with a real part of zero, 20 log10 0.5 = -6.0206 dB.
    let reactive = s11_db(Complex64::new(0.0, 0.5)).unwrap();
    assert!((reactive + 6.0206).abs() < 1e-4, "{reactive}");
    assert!((s11_db(Complex64::new(0.1, 0.0)).unwrap() + 20.0).abs() < 1e-12);
    assert!(s11_db(Complex64::new(f64::NAN, 0.0)).unwrap().is_nan());

    let json_of = |s11_db| serde_json::to_string(&s11_fields(s11_db).unwrap()).unwrap();
    assert_eq!(json_of(None), r#"{"s11_db":null,"s11_exact_match":true}"#);
    assert_eq!(
        json_of(Some(-13.5)),
        r#"{"s11_db":-13.5,"s11_exact_match":false}"#
    );
    for value in [f64::NEG_INFINITY, f64::NAN] {
        assert!(s11_fields(Some(value))
            .unwrap_err()
            .to_string()
            .starts_with("s11_db = "));
    }
}

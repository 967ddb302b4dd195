mod common;

use std::process::Command;

use common::case;
use wellmatch::equations::{
    choose_finger_width, finger_gate_resistance, gate_share, ideal, loaded, m2_gate_resistance, Gate, Stage,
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

// HAND CALCULATIONS

#[test]
fn the_gate_resistance_of_one_finger_matches_a_hand_calculation() {
    let gate = point("probe").gate.unwrap();
    // 15 ohm per contact and 7 ohm per square; 3 um finger, 0.29 um to the contact, 0.13 um long.
    let single = 15.0 / 1.0 + 7.0 / 0.13 * (0.29 + 3.0 / 3.0);
    let double = 15.0 / 2.0 + 7.0 / (2.0 * 0.13) * (0.29 + 3.0 / 6.0);
    assert!((finger_gate_resistance(&kit(), &gate, 3.0, false) - single).abs() < 1e-9);
    assert!((finger_gate_resistance(&kit(), &gate, 3.0, true) - double).abs() < 1e-9);
    assert!((single - 84.4615).abs() < 1e-3 && (double - 28.7692).abs() < 1e-3);
    // 310 um in fingers of 3 um in parallel.
    assert!((m2_gate_resistance(&kit(), &gate, 3.0, false) - single * 3.0 / 310.0).abs() < 1e-9);
}

#[test]
fn ef_rf_is_rs_over_rf_at_cancellation() {
    let p = point("ideal");
    assert!((p.gm1 * p.rs - 1.0).abs() < 1e-12 && (p.gm2 / p.gm3 - (1.0 + p.rf / p.rs)).abs() < 1e-12);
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
    assert!((zin.re / hand - 1.0).abs() < 1e-12 && zin.im.abs() < 1e-9, "{zin:?} against {hand}");
}

// FINGER WIDTH

#[test]
fn the_finger_width_sits_just_inside_its_budget() {
    let p = point("probe");
    let mut gate: Gate = p.gate.clone().unwrap();
    for double in [false, true] {
        gate.budget = gate_share(&p, m2_gate_resistance(&kit(), &gate, 3.0, double));
        assert_eq!(choose_finger_width(&kit(), &p, &gate, double).unwrap(), 3.0);
        gate.budget *= 1.0 - 1e-9;
        assert_eq!(choose_finger_width(&kit(), &p, &gate, double).unwrap(), 2.99);
    }
    gate.budget = 1e-6;
    assert!(choose_finger_width(&kit(), &p, &gate, false).unwrap_err().to_string().contains("over the budget"));
}

// BAD INPUT

#[test]
fn a_missing_parameter_fails() {
    let message = error_of("equations/missing.toml");
    assert!(message.contains("missing.toml: no_gm2: parameter gm2 is missing"), "{message}");
}

#[test]
fn a_negative_resistance_fails() {
    let message = error_of("equations/negative.toml");
    assert!(message.contains("negative.toml: negative_rf: rf = -400"), "{message}");
    assert!(message.contains("resistance"), "{message}");
}

#[test]
fn a_garbled_file_fails() {
    let message = error_of("equations/garbled.toml");
    assert!(message.contains("garbled.toml"), "{message}");
    assert!(message.contains("line 16"), "{message}");
    let message = error_of("equations/no_such_points.toml");
    assert!(message.contains("cannot read") && message.contains("no_such_points.toml"), "{message}");
}

#[test]
fn the_command_prints_json_or_fails() {
    let run = |file: &str| Command::new(env!("CARGO_BIN_EXE_wellmatch")).arg("equations").arg(case(file)).output().unwrap();
    let good = run("equations/points.toml");
    assert!(good.status.success());
    let text = String::from_utf8(good.stdout).unwrap();
    assert!(text.starts_with("{\"points\": [") && text.contains("\"name\": \"loaded\""), "{text}");
    let bad = run("equations/negative.toml");
    assert!(!bad.status.success());
    assert!(bad.stdout.is_empty());
}

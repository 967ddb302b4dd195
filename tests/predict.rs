mod common;

use std::process::Command;
use std::time::Duration;

use common::{bench, design, scratch};
use num_complex::Complex64;
use wellmatch::kit::Kit;
use wellmatch::predict::{
    figure, inject_deck, parse_transfers, verdict, worst_db, worst_points, worst_ratio, Figure, Row,
};
use wellmatch::spice::Simulator;
use wellmatch::tables::CornerPoint;

fn row(point: &str, figure: Figure, predicted: f64, simulated: f64) -> Row {
    Row {
        point: point.to_string(),
        figure,
        predicted,
        simulated,
        realised: None,
    }
}

// LIMITS

#[test]
fn a_db_error_just_past_1_db_fails_and_just_inside_passes() {
    for figure in [Figure::Gain, Figure::Nf] {
        // Errors of +1.01, -1.01, +0.99 and -0.99 dB against 16 dB
        for (simulated, passes) in [(17.01, false), (14.99, false), (16.99, true), (15.01, true)] {
            let r = row("tt, 1.2 V, 27 C", figure, 16.0, simulated);
            assert_eq!(r.passes(), passes, "{figure:?} {simulated}: {}", r.error());
            assert_eq!(
                verdict(std::slice::from_ref(&r)).is_none(),
                passes,
                "{figure:?}"
            );
        }
    }
}

#[test]
fn a_cancellation_ratio_just_past_1_25_fails_and_just_inside_passes() {
    for (predicted, simulated, passes) in [
        (6.0, 6.0 * 1.26, false),
        (6.0 * 1.26, 6.0, false),
        (6.0, 6.0 * 1.24, true),
        (6.0 * 1.24, 6.0, true),
    ] {
        let r = row(
            "tt, 1.2 V, 27 C",
            Figure::Cancellation,
            predicted,
            simulated,
        );
        assert_eq!(r.passes(), passes, "{predicted} against {simulated}");
        assert!((r.error() - if passes { 1.24 } else { 1.26 }).abs() < 1e-12);
        assert_eq!(verdict(&[r]).is_none(), passes);
    }
    let zero = row("tt, 1.2 V, 27 C", Figure::Cancellation, 6.0, 0.0);
    assert!(!zero.passes());
}

#[test]
fn a_figure_that_is_not_a_number_never_passes() {
    for figure in [Figure::Gain, Figure::Nf, Figure::Cancellation] {
        assert!(!row("tt, 1.2 V, 27 C", figure, 3.0, f64::NAN).passes());
    }
    assert!(verdict(&[]).is_some());
}

// WORST

#[test]
fn the_worst_error_is_picked_in_either_order() {
    let small = row("a", Figure::Gain, 17.0, 16.5);
    let large = row("b", Figure::Nf, 3.0, 4.2);
    let negative = row("c", Figure::Gain, 17.0, 15.6);
    for rows in [
        vec![small.clone(), large.clone(), negative.clone()],
        vec![negative.clone(), large.clone(), small.clone()],
    ] {
        assert_eq!(worst_db(&rows).unwrap().point, "c");
        let message = verdict(&rows).unwrap();
        assert!(message.contains("gain_db at c"), "{message}");
        assert!(!message.contains("at b"), "{message}");
    }

    let near = row("d", Figure::Cancellation, 6.0, 6.3);
    let far = row("e", Figure::Cancellation, 8.0, 6.0);
    for rows in [
        vec![near.clone(), far.clone(), small.clone()],
        vec![far.clone(), small.clone(), near.clone()],
    ] {
        assert_eq!(worst_ratio(&rows).unwrap().point, "e");
        assert_eq!(worst_db(&rows).unwrap().point, "a");
        let message = verdict(&rows).unwrap();
        assert!(message.starts_with("cancellation at e"), "{message}");
    }
}

fn point(corner: &str, vdd: f64, temp: f64) -> CornerPoint {
    CornerPoint {
        corner: corner.to_string(),
        process: "tt".to_string(),
        res: "typ".to_string(),
        cap: "typ".to_string(),
        vdd,
        temp,
    }
}

#[test]
fn the_worst_point_of_each_corner_is_picked_in_either_order() {
    let points = [
        point("tt", 1.08, 85.0),
        point("tt", 1.32, -40.0),
        point("ss", 1.08, 85.0),
        point("ss", 1.32, -40.0),
    ];
    assert_eq!(worst_points(&points, &[4.4, 4.0, 3.9, 4.1]), vec![0, 3]);
    assert_eq!(worst_points(&points, &[4.0, 4.4, 4.1, 3.9]), vec![1, 2]);
}

// MISSING AND GARBLED RESULTS

#[test]
fn a_missing_repeated_or_garbled_figure_fails() {
    assert_eq!(
        figure("temp_c = 27\nnf_db = 4.42\n", "nf_db", "noise").unwrap(),
        4.42
    );
    for (log, says) in [
        ("temp_c = 27\n", "the log gives no nf_db"),
        ("nf_db = 4.4.2\n", "nf_db is not a number"),
        ("nf_db = nan\n", "nf_db is not a number"),
        ("nf_db = \n", "nf_db is not a number"),
        ("nf_db = 4.4\nnf_db = 4.5\n", "more than once"),
    ] {
        let error = figure(log, "nf_db", "noise at tt").unwrap_err();
        assert!(error.message().contains(says), "{log}: {}", error.message());
        assert!(error.message().starts_with("noise at tt"));
    }
}

fn transfer_log(frequencies: usize) -> String {
    let mut log = String::new();
    for excitation in ["source", "inject"] {
        for k in 0..frequencies {
            for node in ["x", "y", "out"] {
                log.push_str(&format!("{excitation}_{k}_{node}_re = 1.5e+00\n"));
                log.push_str(&format!("{excitation}_{k}_{node}_im = -2.0e-01\n"));
            }
        }
    }
    log
}

#[test]
fn a_missing_or_garbled_node_voltage_fails_the_injection() {
    let frequencies = [1e8, 2e9];
    let whole = transfer_log(2);
    let transfers = parse_transfers(&whole, &frequencies, "inject").unwrap();
    assert_eq!(transfers.len(), 2);
    assert_eq!(transfers[1].inject.out, Complex64::new(1.5, -0.2));

    let missing = whole.replace("inject_1_y_im = -2.0e-01\n", "");
    let error = parse_transfers(&missing, &frequencies, "inject").unwrap_err();
    assert!(
        error.message().contains("no inject_1_y_im"),
        "{}",
        error.message()
    );

    let garbled = whole.replace("source_0_out_re = 1.5e+00", "source_0_out_re = 1.5e+0x");
    let error = parse_transfers(&garbled, &frequencies, "inject").unwrap_err();
    assert!(
        error.message().contains("source_0_out_re is not a number"),
        "{}",
        error.message()
    );

    // Equal node voltages under both excitations leave A_X and A_Y unsolved.
    assert!(transfers[0].realised().is_err());
}

#[test]
fn a_noise_bench_that_prints_no_nf_fails_the_command_with_2() {
    let out = scratch("predict_no_nf");
    // Deliberate test bug: this copy of the noise bench prints temp_c alone.
    let noise = bench("noise");
    assert_eq!(noise.matches("print temp_c nf_db").count(), 1);
    let broken = out.join("noise.sp");
    std::fs::write(&broken, noise.replace("print temp_c nf_db", "print temp_c")).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_wellmatch"))
        .args(["predict", design("lna.toml").to_str().unwrap()])
        .args(["--noise", broken.to_str().unwrap()])
        .args(["--out", out.to_str().unwrap(), "--workers", "2"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("the log gives no nf_db"), "{stderr}");
    assert!(output.stdout.is_empty());
}

// HAND CALCULATION

const RS: f64 = 50.0; // Rsource of the ac bench
const RF: f64 = 300.0;
const GM1: f64 = 0.05;
const GM2: f64 = 0.06;
const GM3: f64 = 0.01;
const RL: f64 = 400.0;
const LOAD_FARADS: f64 = 250e-15; // Cload of the ac bench

/// An ideal stage under the ac bench's ports: RF from Y to X, M1 as a VCCS from Y, M2 and M3
/// as VCCSs into RL at out with opposite senses.
fn ideal_stage() -> String {
    format!(
        "Rbias ibias vss 10k\nRF y in {RF}\nG1 y vss in vss {GM1}\n\
         G2 out vss in vss {GM2}\nG3 vss out y vss {GM3}\nRL out vss {RL}"
    )
}

#[test]
fn the_injection_deck_gives_the_hand_figures_of_an_ideal_stage() {
    // At 1 MHz the 50 fF pad moves v(y)/v(x) by 1e-5; the 250 fF load is kept in the gain.
    let frequencies = [1e6];
    let text = inject_deck(&bench("ac"), &frequencies).unwrap();
    let (title, rest) = text.split_once('\n').unwrap();
    assert!(rest.contains("\nxlna in out ibias vdd 0 lna\n"));
    let deck = format!(
        "{title}\n.param vdd=1.2\n.temp 27\n.subckt lna in out ibias vdd vss\n{}\n.ends lna\n{rest}",
        ideal_stage()
    );
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let run = Simulator::new(&kit, Duration::from_secs(60))
        .unwrap()
        .run(&scratch("predict_ideal_stage"), "inject", &deck)
        .unwrap();
    let transfers = parse_transfers(&run.log, &frequencies, "inject").unwrap();
    let t = &transfers[0];

    // With the source off, X sees Rs alone, so v(y)/v(x) = 1 + RF/Rs = 7.
    let cancellation = 1.0 + RF / RS;
    // out = RL (gm3 v(y) - gm2 v(x)), so the paths cancel at v(y)/v(x) = gm2/gm3 = 6.
    let realised = GM2 / GM3;
    // Under the source no current enters Y but RF's and M1's: v(y)/v(x) = 1 - gm1 RF = -14.
    let y_over_in = 1.0 - GM1 * RF;
    let load = Complex64::new(RL, 0.0)
        / Complex64::new(
            1.0,
            2.0 * std::f64::consts::PI * frequencies[0] * RL * LOAD_FARADS,
        );
    let gain = load * (GM3 * y_over_in - GM2);
    for (what, value, hand) in [
        (
            "cancellation",
            t.cancellation(),
            Complex64::new(cancellation, 0.0),
        ),
        (
            "realised",
            t.realised().unwrap(),
            Complex64::new(realised, 0.0),
        ),
        ("y over in", t.y_over_in(), Complex64::new(y_over_in, 0.0)),
        ("gain", t.gain(), gain),
    ] {
        assert!(
            (value - hand).norm() < 1e-4 * hand.norm(),
            "{what}: deck {value} against hand {hand}"
        );
    }
}

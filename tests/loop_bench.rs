mod common;

use std::path::Path;
use std::process::{Command, Output};

use common::scratch;
use num_complex::Complex64;
use wellmatch::servo::{
    open_cell, phase_margin, read_loop_gain, read_settling, settling_time, Probe, Subcircuit,
};

// SYNTHETIC LOOPS

fn log_frequencies(from: f64, to: f64, per_decade: usize) -> Vec<f64> {
    let decades = (to / from).log10();
    let count = (decades * per_decade as f64).round() as usize;
    (0..=count)
        .map(|k| from * 10f64.powf(k as f64 / per_decade as f64))
        .collect()
}

/// An integrator with one more pole, scaled to cross unity at `crossing`.
fn two_pole(frequency: &[f64], crossing: f64, pole: f64) -> Vec<Complex64> {
    let j = Complex64::i();
    let scale = crossing * (1.0 + (crossing / pole).powi(2)).sqrt();
    frequency
        .iter()
        .map(|f| scale / (j * f * (1.0 + j * f / pole)))
        .collect()
}

fn polar(magnitude: f64, degrees: f64) -> Complex64 {
    Complex64::from_polar(magnitude, degrees.to_radians())
}

#[test]
fn a_two_pole_loop_reads_back_its_phase_margin() {
    let frequency = log_frequencies(10.0, 1e9, 40);
    for (crossing, pole) in [(1e5f64, 1e6f64), (3e5, 3e5), (5e5, 2e5)] {
        let expected = 90.0 - (crossing / pole).atan().to_degrees();
        let margin = phase_margin(&frequency, &two_pole(&frequency, crossing, pole)).unwrap();
        assert!(
            (margin.phase_margin_deg - expected).abs() < 0.5,
            "{margin:?} against {expected}"
        );
        assert!(
            (margin.frequency_hz / crossing - 1.0).abs() < 0.01,
            "{margin:?} against {crossing}"
        );
    }
}

#[test]
fn margins_just_either_side_of_60_degrees_read_as_such() {
    let frequency = log_frequencies(10.0, 1e9, 100);
    let crossing = 4e5;
    for (margin, below) in [(59.9, true), (60.1, false)] {
        let pole = crossing / (90.0f64 - margin).to_radians().tan();
        let read = phase_margin(&frequency, &two_pole(&frequency, crossing, pole)).unwrap();
        assert_eq!(read.phase_margin_deg < 60.0, below, "{read:?} for {margin}");
        assert!((read.phase_margin_deg - margin).abs() < 0.05, "{read:?}");
    }
}

#[test]
fn the_least_margin_of_two_crossings_is_picked_in_either_order() {
    let frequency = [1e3, 1e4, 1e5, 1e6];
    // 80 degrees at the first crossing and 40 at the second, then the other way round
    let first_wide = [
        polar(2.0, -100.0),
        polar(0.5, -100.0),
        polar(2.0, -140.0),
        polar(0.5, -140.0),
    ];
    let margin = phase_margin(&frequency, &first_wide).unwrap();
    assert!((margin.phase_margin_deg - 40.0).abs() < 1e-9, "{margin:?}");
    assert!(
        (margin.frequency_hz / 10f64.powf(5.5) - 1.0).abs() < 1e-9,
        "{margin:?}"
    );

    let first_narrow = [
        polar(2.0, -140.0),
        polar(0.5, -140.0),
        polar(2.0, -100.0),
        polar(0.5, -100.0),
    ];
    let margin = phase_margin(&frequency, &first_narrow).unwrap();
    assert!((margin.phase_margin_deg - 40.0).abs() < 1e-9, "{margin:?}");
    assert!(
        (margin.frequency_hz / 10f64.powf(3.5) - 1.0).abs() < 1e-9,
        "{margin:?}"
    );
}

#[test]
fn a_phase_past_minus_180_or_positive_feedback_gives_a_negative_margin() {
    let frequency = [1e5, 1e6];
    let past = [polar(2.0, -170.0), polar(0.5, -190.0)];
    let margin = phase_margin(&frequency, &past).unwrap();
    assert!((margin.phase_margin_deg + 0.0).abs() < 1e-9, "{margin:?}");
    let beyond = [polar(2.0, -200.0), polar(0.5, -200.0)];
    assert!((phase_margin(&frequency, &beyond).unwrap().phase_margin_deg + 20.0).abs() < 1e-9);
    // an integrator of the wrong sign
    let positive = [polar(2.0, 90.0), polar(0.5, 90.0)];
    assert!(
        (phase_margin(&frequency, &positive)
            .unwrap()
            .phase_margin_deg
            + 90.0)
            .abs()
            < 1e-9
    );
}

#[test]
fn a_loop_gain_without_a_crossing_or_with_bad_values_fails() {
    let frequency = [1e3, 1e4, 1e5];
    let above = [polar(10.0, -90.0), polar(5.0, -90.0), polar(2.0, -95.0)];
    let error = phase_margin(&frequency, &above).unwrap_err();
    assert!(error.message().contains("does not cross unity"), "{error}");
    let below = [polar(0.5, -90.0), polar(0.2, -90.0), polar(0.1, -95.0)];
    assert!(phase_margin(&frequency, &below).is_err());
    let nan = [
        polar(2.0, -90.0),
        Complex64::new(f64::NAN, 0.0),
        polar(0.1, -95.0),
    ];
    assert!(phase_margin(&frequency, &nan).is_err());
    assert!(phase_margin(&[1e3, 1e3, 1e5], &above).is_err());
    assert!(phase_margin(&[1e3], &above[..1]).is_err());
    assert!(phase_margin(&frequency, &above[..2]).is_err());
}

// SETTLING

/// An error that decays from 0.5 V and enters a 30 mV window at `entry`.
fn decay(entry: f64) -> (Vec<f64>, Vec<f64>) {
    let tau = 0.3e-6;
    let start = entry - tau * (0.5f64 / 0.03).ln();
    let time: Vec<f64> = (0..=10_000).map(|k| k as f64 * 1e-9).collect();
    let error = time
        .iter()
        .map(|t| {
            if *t < start {
                0.5
            } else {
                0.5 * (-(t - start) / tau).exp()
            }
        })
        .collect();
    (time, error)
}

#[test]
fn settling_just_either_side_of_2_us_reads_as_such() {
    for entry in [1.99e-6, 2.01e-6] {
        let (time, error) = decay(entry);
        let read = settling_time(&time, &error, 0.03).unwrap();
        assert!((read - entry).abs() < 2e-9, "{read} against {entry}");
        assert_eq!(read > 2e-6, entry > 2e-6);
    }
}

#[test]
fn settling_counts_the_last_entry_into_the_window() {
    let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
    // inside at the start, out, in, out again (negative), then in for good
    let error = [0.0, 0.1, 0.01, -0.05, -0.01, 0.0];
    let read = settling_time(&time, &error, 0.03).unwrap();
    assert!((read - 3.5).abs() < 1e-12, "{read}");
    // never out at all
    assert_eq!(settling_time(&time, &[0.0; 6], 0.03).unwrap(), 0.0);
}

#[test]
fn a_run_that_ends_outside_the_window_fails() {
    let time = [0.0, 1e-6, 2e-6, 3e-6];
    for error in [[0.5, 0.2, 0.1, 0.031], [0.5, 0.01, 0.0, -0.2], [0.5; 4]] {
        let failure = settling_time(&time, &error, 0.03).unwrap_err();
        assert!(
            failure.message().contains("outside the window"),
            "{failure}"
        );
    }
    assert!(settling_time(&time, &[0.0, f64::NAN, 0.0, 0.0], 0.03).is_err());
    assert!(settling_time(&[0.0, 1.0, 1.0, 2.0], &[0.0; 4], 0.03).is_err());
    assert!(settling_time(&time, &[0.0; 3], 0.03).is_err());
}

// FILES OF THE RUNS

const VOLTAGE: &str = " frequency driven_re driven_im gate_re gate_im\n \
    1.0e3 -9.0 0.0 1.0 0.0\n 1.0e4 -0.5 0.0 0.5 0.0\n";
const CURRENT: &str = " frequency load_re load_im\n 1.0e3 0.1 0.0\n 1.0e4 0.5 0.0\n";

#[test]
fn the_loop_gain_combines_the_two_runs() {
    let (frequency, gain) = read_loop_gain(VOLTAGE, CURRENT).unwrap();
    assert_eq!(frequency, vec![1e3, 1e4]);
    // Tv = 9 and Ti = 9 give T = 80/20; Tv = 1 and Ti = 1 give T = 0
    assert!(
        (gain[0] - Complex64::new(4.0, 0.0)).norm() < 1e-12,
        "{gain:?}"
    );
    assert!(gain[1].norm() < 1e-12, "{gain:?}");
}

#[test]
fn missing_empty_or_garbled_runs_fail() {
    for (voltage, current) in [
        ("", CURRENT),
        (VOLTAGE, ""),
        (" frequency driven_re driven_im gate_re gate_im\n", CURRENT),
        (
            VOLTAGE,
            " frequency load_re load_im\n 1.0e3 0.1 abc\n 1.0e4 0.5 0.0\n",
        ),
        (VOLTAGE, " frequency load_re\n 1.0e3 0.1\n 1.0e4 0.5\n"),
        (
            VOLTAGE,
            " frequency load_re load_im\n 1.0e3 0.1 0.0\n 2.0e4 0.5 0.0\n",
        ),
        (VOLTAGE, " frequency load_re load_im\n 1.0e3 0.1 0.0\n"),
        (
            VOLTAGE,
            " frequency load_re load_im\n 1.0e3 0.1 0.0\n 1.0e4 nan 0.0\n",
        ),
    ] {
        assert!(
            read_loop_gain(voltage, current).is_err(),
            "{voltage:?} {current:?}"
        );
    }
    for text in [
        "",
        " time error\n",
        " time error\n 0 0.1\n 1e-6 zz\n",
        " time other\n 0 0.1\n 1e-6 0.0\n",
    ] {
        assert!(read_settling(text, 0.03).is_err(), "{text:?}");
    }
}

// THE BREAK

const CELL: &str =
    "* a cell\n.subckt lna in out ibias vdd vss\nXM1 y in vss vss sg13_lv_nmos w=1u\n\
    XM5 out g5 s5 vdd sg13_lv_pmos\n+ w=10u l=0.35u ng=2\nXC5 vdd g5 vdd vdd sg13_lv_pmos w=2u\n\
    R5 vdd s5 10\n.ends lna\n";

#[test]
fn the_copy_moves_only_the_gate_of_m5() {
    let cell = Subcircuit::find(CELL, "lna").unwrap();
    let open = open_cell(&cell, &Probe::default()).unwrap();
    assert_eq!(open.name, "lna_open");
    assert_eq!(open.opened, "g5_open");
    assert_eq!(open.ports.join(" "), "in out ibias vdd vss g5 g5_open");
    assert!(
        open.text
            .contains("XM5 out g5_open s5 vdd sg13_lv_pmos w=10u l=0.35u ng=2\n"),
        "{}",
        open.text
    );
    assert!(open.text.contains("XC5 vdd g5 vdd vdd"), "{}", open.text);
    assert!(open.text.ends_with(".ends lna_open\n"), "{}", open.text);

    // a net already named g5_open is not reused
    let taken = CELL.replace("R5 vdd s5 10", "R5 vdd s5 10\nRX g5_open vss 1");
    let open = open_cell(&Subcircuit::find(&taken, "lna").unwrap(), &Probe::default()).unwrap();
    assert_eq!(open.opened, "g5_open_");
}

#[test]
fn a_netlist_without_m5_or_g5_fails() {
    let cases = [
        (CELL.replace("XM5 ", "XM9 "), "has no device M5"),
        (CELL.replace("g5", "gx"), "has no net g5"),
        (
            CELL.replace("XM5 out g5", "XM5 out s5"),
            "the gate of M5 is on s5",
        ),
        (CELL.replace("XM1 ", "XM5 "), "more than once"),
        (
            CELL.replace(".subckt lna in out", ".subckt lna in g5 out"),
            "is a port",
        ),
    ];
    for (text, says) in cases {
        let error =
            open_cell(&Subcircuit::find(&text, "lna").unwrap(), &Probe::default()).unwrap_err();
        assert!(error.message().contains(says), "{error}: {text}");
    }
    assert!(Subcircuit::find(CELL, "buffer").is_err());
    assert!(Subcircuit::find(&CELL.replace(".ends lna", ""), "lna").is_err());
}

// THE WHOLE COMMAND ON A LOOP OF KNOWN GAIN

const GM: f64 = 1e-3;
const C1: f64 = 3e-9;
const R_LEAK: f64 = 1e9;
const R2: f64 = 1e3;
const C2: f64 = 6.7e-10;
const GAIN: f64 = 10.0;
const R_OUT: f64 = 1e3;
const R_IN: f64 = 1e3;

/// A test cell with the LNA's ports: M5 is a transconductor into an integrating capacitor at
/// out, ns is out through one pole, and g5 is driven from vref - ns behind R_OUT into M5's R_IN.
/// The transconductor saturates at GM times 1 V and diodes hold out near the rails, because
/// the settling runs start ns at vdd while vdd is 0.
fn known_cell() -> String {
    format!(
        "* a loop of known gain\n\
         .subckt stage d g s b\nRin g s {R_IN}\nBm s d i={GM}*tanh(v(g,s))\n.ends stage\n\
         .subckt lna in out ibias vdd vss\n\
         Rin in vss 1k\nRbias ibias vss 1k\n\
         Rtop vdd vref 10k\nRbottom vref vss 10k\n\
         XM5 out g5 vss vss stage\n\
         C1 out vss {C1}\nRleak out vss {R_LEAK}\n\
         .model clamp d\nDhigh out vdd clamp\nDlow vss out clamp\n\
         Ebuffer buffered vss out vss 1\nR2 buffered ns {R2}\nC2 ns vss {C2}\n\
         Edrive drive vss vref ns {GAIN}\nRout drive g5 {R_OUT}\n\
         .ends lna\n"
    )
}

/// The same loop gain by hand: T = GAIN R_IN/(R_IN + R_OUT) GM/(sC1 + 1/R_LEAK)/(1 + sR2C2).
fn known_gain(frequency: f64) -> Complex64 {
    let s = Complex64::new(0.0, std::f64::consts::TAU * frequency);
    GAIN * R_IN / (R_IN + R_OUT) * GM / (s * C1 + 1.0 / R_LEAK) / (1.0 + s * R2 * C2)
}

fn known_margin() -> (f64, f64) {
    let (mut low, mut high) = (1e3f64, 1e8f64);
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if known_gain(middle).norm() > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low, 180.0 + known_gain(low).arg().to_degrees())
}

fn loop_bench(folder: &Path, netlist: &str) -> Output {
    std::fs::write(folder.join("cells.spice"), netlist).unwrap();
    std::fs::write(
        folder.join("header.spice"),
        "* test\n.temp 27\n.param vdd=1.2\n",
    )
    .unwrap();
    Command::new(env!("CARGO_BIN_EXE_wellmatch"))
        .arg("loop-bench")
        .env("SIGNOFF_NETLIST", folder.join("cells.spice"))
        .env("SIGNOFF_HEADER", folder.join("header.spice"))
        .env("SIGNOFF_DIR", folder)
        .env("SIGNOFF_VDD", "1.2")
        .output()
        .unwrap()
}

fn figure(output: &Output, name: &str) -> f64 {
    let text = String::from_utf8_lossy(&output.stdout);
    let values: Vec<f64> = text
        .lines()
        .filter_map(|l| l.strip_prefix(&format!("{name} = ")))
        .map(|v| v.trim().parse().unwrap())
        .collect();
    assert_eq!(values.len(), 1, "{text}");
    values[0]
}

#[test]
fn the_command_matches_the_loop_gain_of_a_known_circuit() {
    let folder = scratch("loop_bench_known");
    let output = loop_bench(&folder, &known_cell());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(0), "{stderr}");

    let (crossing, expected) = known_margin();
    assert!((40.0..60.0).contains(&expected), "{expected}");
    let margin = figure(&output, "servo_pm_deg");
    assert!(
        (margin - expected).abs() < 0.5,
        "{margin} against {expected}"
    );
    let found: f64 = stderr
        .lines()
        .find_map(|l| l.strip_prefix("loop-bench: unity gain at "))
        .and_then(|l| l.split_whitespace().next())
        .and_then(|v| v.parse().ok())
        .unwrap_or_else(|| panic!("{stderr}"));
    assert!(
        (found / crossing - 1.0).abs() < 0.02,
        "{found} against {crossing}"
    );

    let settle = figure(&output, "settle_us");
    assert!(settle > 1.0 && settle < 10.0, "{settle}");
}

#[test]
fn the_command_fails_on_a_failed_run_or_a_missing_m5() {
    for (test, netlist, says) in [
        (
            "loop_bench_no_m5",
            known_cell().replace("XM5 ", "XM9 "),
            "has no device M5",
        ),
        (
            "loop_bench_no_g5",
            known_cell().replace("g5", "gate"),
            "has no net g5",
        ),
        (
            "loop_bench_bad_run",
            known_cell().replace("Rin in vss 1k", "Rin in vss 1k\nXbad in vss nosuch"),
            "ngspice",
        ),
        (
            "loop_bench_no_crossing",
            known_cell().replace(&format!("i={GM}*"), "i=1e-12*"),
            "does not cross unity",
        ),
    ] {
        let folder = scratch(test);
        let output = loop_bench(&folder, &netlist);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{test}: {stderr}");
        assert!(stderr.contains(says), "{test}: {stderr}");
        assert!(!String::from_utf8_lossy(&output.stdout).contains("servo_pm_deg"));
    }
}

mod common;

use std::process::{Command, Output};

use common::{case, design, gds_from_case};

fn run(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_wellmatch"))
        .args(args)
        .output()
        .unwrap()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

const ARRAY_COMMANDS: [&str; 3] = ["netlist", "layout", "area"];

// HELP

#[test]
fn the_help_lists_every_command() {
    for flag in ["--help", "-h"] {
        let output = run(&[flag]);
        assert_eq!(output.status.code(), Some(0), "{}", stderr(&output));
        let text = stdout(&output);
        for command in [
            "netlist",
            "layout",
            "area",
            "check-layout",
            "tables",
            "equations",
            "size",
            "predict",
        ] {
            assert!(text.contains(&format!("  {command} ")), "{flag}: {text}");
        }
        assert!(output.stderr.is_empty(), "{flag}");
    }
}

#[test]
fn the_help_of_every_command_names_its_output() {
    for (command, outputs) in [
        ("netlist", &["DIR/spice/CELL.spice", "--array", "--out"][..]),
        ("layout", &["DIR/gds/CELL.gds", "DIR/lef/CELL.lef"][..]),
        ("area", &["bounding box", "um2"][..]),
        (
            "check-layout",
            &[
                "closed guard",
                "one line per miss",
                "--centroid-tolerance-um",
                "[default: 0.05]",
            ][..],
        ),
        ("tables", &["DIR/tables", "NFmin", "[default: 2]"][..]),
        ("equations", &["JSON"][..]),
        (
            "predict",
            &["DIR/predict/NAME/BENCH/POINT", "1 dB", "1.25", "--detail"][..],
        ),
    ] {
        let output = run(&[command, "--help"]);
        assert_eq!(output.status.code(), Some(0), "{command}");
        let text = stdout(&output);
        for name in outputs {
            assert!(text.contains(name), "{command} --help: {text}");
        }
        assert!(output.stderr.is_empty(), "{command}");
    }
}

#[test]
fn no_command_prints_the_usage_and_exits_1() {
    let output = run(&[]);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("Usage: wellmatch <COMMAND>"));
    assert!(output.stdout.is_empty());
}

// USAGE ERRORS

#[test]
fn an_unknown_flag_exits_1_and_on_check_layout_2() {
    let mirror = design("lna_mirror.toml");
    let mirror = mirror.to_str().unwrap();
    for command in ARRAY_COMMANDS {
        let output = run(&[command, "--array", mirror, "--bogus"]);
        assert_eq!(output.status.code(), Some(1), "{command}");
        assert!(stderr(&output).contains("'--bogus'"), "{command}");
        assert!(output.stdout.is_empty(), "{command}");
    }
    for args in [
        &["tables", "--bogus"][..],
        &["equations", "x.toml", "--bogus"],
    ] {
        let output = run(args);
        assert_eq!(output.status.code(), Some(1), "{args:?}");
        assert!(stderr(&output).contains("'--bogus'"), "{args:?}");
    }
    let output = run(&["check-layout", "x.gds", "--bogus"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr(&output).contains("'--bogus'"));
    assert!(output.stdout.is_empty());
}

#[test]
fn a_missing_array_exits_1_and_names_it() {
    for command in ARRAY_COMMANDS {
        for args in [&[command][..], &[command, "--array"]] {
            let output = run(args);
            assert_eq!(output.status.code(), Some(1), "{args:?}");
            assert!(stderr(&output).contains("--array"), "{args:?}");
        }
    }
}

#[test]
fn a_missing_argument_exits_by_command() {
    for (args, code) in [
        (&["check-layout"][..], 2),
        (&["check-layout", "a.gds", "CELL", "extra"], 2),
        (&["equations"], 1),
        (&["equations", "a.toml", "b.toml"], 1),
        (&["tables", "--out"], 1),
    ] {
        let output = run(args);
        assert_eq!(output.status.code(), Some(code), "{args:?}");
        assert!(!output.stderr.is_empty(), "{args:?}");
    }
}

// LIMITS

#[test]
fn workers_below_one_or_garbled_are_refused() {
    // A missing limits file stops a count that passes by mistake before any sweep.
    for workers in ["0", "-1", "abc", "1.5", ""] {
        let output = run(&["tables", "--workers", workers, "--limits", "no_such.toml"]);
        assert_eq!(output.status.code(), Some(1), "{workers}");
        let message = stderr(&output);
        assert!(message.contains("--workers"), "{workers}: {message}");
        assert!(
            message.contains("not a positive count"),
            "{workers}: {message}"
        );
    }

    // One worker passes the parser and stops at the missing limits file.
    let output = run(&["tables", "--workers", "1", "--limits", "no_such.toml"]);
    assert_eq!(output.status.code(), Some(1));
    let message = stderr(&output);
    assert!(message.contains("cannot read no_such.toml"), "{message}");
    assert!(!message.contains("--workers"), "{message}");
}

#[test]
fn a_negative_not_finite_or_garbled_tolerance_is_refused() {
    let gds = gds_from_case("check/closed.txt");
    let gds = gds.to_str().unwrap();
    for tolerance in ["-1", "-0.001", "abc", "inf", "nan", ""] {
        let flag = format!("--centroid-tolerance-um={tolerance}");
        let output = run(&["check-layout", gds, &flag]);
        assert_eq!(output.status.code(), Some(2), "{tolerance}");
        let message = stderr(&output);
        assert!(
            message.contains("--centroid-tolerance-um"),
            "{tolerance}: {message}"
        );
        assert!(output.stdout.is_empty(), "{tolerance}");
    }
    let output = run(&["check-layout", gds, "--centroid-tolerance-um", "-1"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr(&output).contains("not negative"));
}

#[test]
fn the_tolerance_given_is_the_one_checked() {
    let gds = gds_from_case("check/closed.txt");
    let gds = gds.to_str().unwrap();
    for (args, within) in [
        (&[gds][..], "within 0.050 um"),
        (&[gds, "--centroid-tolerance-um", "0.2"], "within 0.200 um"),
        (&["--centroid-tolerance-um", "0", gds], "within 0.000 um"),
    ] {
        let pair = case("check_pair.toml");
        let output = run(&[
            &["check-layout", "--array", pair.to_str().unwrap()][..],
            args,
        ]
        .concat());
        assert_eq!(
            output.status.code(),
            Some(0),
            "{args:?}: {}",
            stderr(&output)
        );
        let text = stdout(&output);
        assert!(text.contains(within), "{args:?}: {text}");
    }
}

#[test]
fn a_kit_not_on_the_machine_stops_the_check_with_2() {
    let gds = gds_from_case("check/closed.txt");
    let output = run(&["check-layout", gds.to_str().unwrap(), "--kit", "nokit"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr(&output).contains("kit 'nokit' is not known"));
}

mod common;

use std::process::Command;

use common::{case, design, scratch};
use wellmatch::cells::array::ArraySpec;
use wellmatch::kit::Kit;

fn error_of(name: &str) -> String {
    match ArraySpec::load(&case(name)) {
        Ok(_) => panic!("{name} was accepted"),
        Err(err) => err.to_string(),
    }
}

#[test]
fn the_mirror_case_loads() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    assert_eq!(spec.finger_width, 3460);
    assert_eq!(spec.ports(), ["in", "y", "c", "d3", "vss"]);
    let fingers: Vec<usize> = spec.devices.iter().map(|d| d.fingers).collect();
    assert_eq!(fingers, [34, 90, 10]);
    let currents: Vec<f64> = spec.devices.iter().map(|d| d.drain_current_ma).collect();
    assert_eq!(currents, [3.0, 8.0, 0.9]);
}

#[test]
fn zero_fingers_fail_and_name_the_file() {
    let message = error_of("zero_fingers.toml");
    assert!(message.contains("zero_fingers.toml"), "{message}");
    assert!(message.contains("M2 has 0 fingers"), "{message}");
}

#[test]
fn a_device_without_drain_current_fails_and_names_the_file() {
    let message = error_of("zero_current.toml");
    assert!(message.contains("zero_current.toml"), "{message}");
    assert!(message.contains("M1 has drain_current_ma = 0"), "{message}");

    let text = std::fs::read_to_string(case("zero_current.toml")).unwrap();
    let least = text.replace("drain_current_ma = 0", "drain_current_ma = 1e-9");
    assert!(ArraySpec::parse(&least, "least.toml").is_ok());
    let missing = text.replace("drain_current_ma = 0\n", "");
    let message = ArraySpec::parse(&missing, "missing.toml")
        .unwrap_err()
        .to_string();
    assert!(
        message.contains("missing field `drain_current_ma`"),
        "{message}"
    );
}

#[test]
fn odd_fingers_fail_and_name_the_file() {
    let message = error_of("odd_fingers.toml");
    assert!(message.contains("odd_fingers.toml"), "{message}");
    assert!(message.contains("must be even"), "{message}");
}

#[test]
fn a_missing_file_fails_and_names_it() {
    let message = error_of("no_such_array.toml");
    assert!(message.contains("cannot read"), "{message}");
    assert!(message.contains("no_such_array.toml"), "{message}");
}

#[test]
fn a_garbled_file_fails_and_names_it_with_the_line() {
    let message = error_of("garbled.toml");
    assert!(message.contains("garbled.toml"), "{message}");
    assert!(message.contains("line 9"), "{message}");
}

#[test]
fn nokit_is_refused() {
    let message = error_of("nokit.toml");
    assert!(message.contains("nokit.toml"), "{message}");
    assert!(message.contains("kit 'nokit' is not known"), "{message}");
    assert!(Kit::named("nokit").is_err());
    assert!(Kit::named("ihp-sg13g2").is_ok());
}

#[test]
fn the_command_writes_nothing_on_an_error() {
    let out = scratch("writes_nothing");
    for command in ["netlist", "layout"] {
        let status = Command::new(env!("CARGO_BIN_EXE_wellmatch"))
            .args([command, "--array"])
            .arg(case("zero_fingers.toml"))
            .arg("--out")
            .arg(&out)
            .output()
            .unwrap();
        assert!(!status.status.success());
        let stderr = String::from_utf8_lossy(&status.stderr);
        assert!(stderr.contains("zero_fingers.toml"), "{stderr}");
    }
    assert_eq!(std::fs::read_dir(&out).unwrap().count(), 0);
}

#[test]
fn finger_widths_just_past_their_limits_fail() {
    let text = |width: &str| {
        format!(
            "kit = \"ihp-sg13g2\"\ncell = \"w\"\nfinger_width_um = {width}\nrows = 1\n\n[[device]]\nname = \"M1\"\ngate = \"g\"\ndrain = \"d\"\nfingers = 2\ndrain_current_ma = 0.1\n"
        )
    };
    for good in ["0.3", "20.0", "3.01"] {
        assert!(ArraySpec::parse(&text(good), "inline").is_ok(), "{good}");
    }
    for bad in ["0.29", "20.01", "3.005", "-1.0"] {
        let err = ArraySpec::parse(&text(bad), "inline").unwrap_err();
        assert!(err.to_string().contains("finger_width_um"), "{bad}: {err}");
    }
}

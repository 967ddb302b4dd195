mod common;

use std::process::Command;

use common::{case, scratch};
use wellmatch::kit::Kit;
use wellmatch::netlist::lna::{lna_spice, transistors};
use wellmatch::sizing::Sizing;

fn hand() -> (Sizing, String) {
    let path = case("sizing/hand.toml");
    let sizing = Sizing::load(&path).unwrap();
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let text = lna_spice(&sizing, &kit, "hand.toml").unwrap();
    (sizing, text)
}

fn instances(text: &str) -> Vec<&str> {
    text.lines().filter(|l| l.starts_with('X')).collect()
}

#[test]
fn the_hand_sizing_gives_the_architecture_names_on_kit_devices() {
    let (sizing, text) = hand();
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with("* lna: "), "{text}");
    assert!(lines[0].contains("written by wellmatch"), "{text}");
    assert_eq!(lines[1], ".subckt lna in out ibias vdd vss");
    assert_eq!(*lines.last().unwrap(), ".ends lna");

    let devices = instances(&text);
    assert_eq!(devices.len(), sizing.devices.len());
    let names: Vec<&str> = devices
        .iter()
        .map(|l| l.split_whitespace().next().unwrap())
        .collect();
    for name in [
        "XM1", "XRF", "XM4", "XM2", "XM2C", "XM3", "XM6", "XM7", "XM5", "XR5",
    ] {
        assert!(names.contains(&name), "{name} missing from {names:?}");
    }
    for name in ["XM5D", "XRL", "XCL", "XMS", "XMR", "XRR", "XMB"] {
        assert!(names.contains(&name), "{name} missing from {names:?}");
    }
    assert!(devices.contains(&"XM1 y in vss vss sg13_lv_nmos w=121.1u l=0.13u ng=35"));
    assert!(devices.contains(&"XM2C out vcas c vss sg13_lv_nmos w=1297.5u l=0.13u ng=375"));

    let kit_models = ["sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"];
    for line in &devices {
        let words: Vec<&str> = line.split_whitespace().collect();
        let model = words
            .iter()
            .find(|w| !w.contains('=') && kit_models.contains(w));
        assert!(model.is_some(), "no kit model in {line}");
        assert!(!words.iter().any(|w| w.starts_with("m=")), "m= in {line}");
    }
    assert!(!text
        .lines()
        .any(|l| l.starts_with(['R', 'C', 'L', 'V', 'I', 'E', 'G', 'B'])));
}

#[test]
fn every_transistor_of_the_netlist_is_in_the_shared_headroom_lines() {
    let shared = std::fs::read_to_string(
        std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/headroom.ctl"),
    )
    .unwrap();
    for name in transistors() {
        let probe = format!("@n.xlna.x{}.", name.to_lowercase());
        let named = format!("set least = X{name}\n");
        assert!(
            shared.contains(&probe) && shared.contains(&named),
            "{name} is not in the headroom lines"
        );
    }
}

#[test]
fn the_rppd_length_follows_the_sheet_resistance() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    // RF: 346 ohm at 4 um, less two ends of 35 ohm um / 4 um, at 260 ohm per square of 4.012 um
    let by_hand: f64 = (346.0 - 2.0 * 35.0 / 4.0) * (4.0 + 0.012) / 260.0;
    assert!((by_hand - 5.069).abs() < 0.001);
    assert_eq!(kit.rppd.length_nm(346.0, 4.0).unwrap(), 5069);
    // 4 um by 20 um read 1313.62 ohm in ngspice at tt, 27 C
    assert!((kit.rppd.ohm(20.0, 4.0) - 1313.62).abs() < 0.01);

    let (_, text) = hand();
    assert!(
        text.contains("XRF y in vss rppd w=4u l=5.069u b=0"),
        "{text}"
    );
}

#[test]
fn an_rppd_narrower_than_the_rule_or_below_its_ends_fails() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    assert!(kit.rppd.length_nm(1000.0, 0.5).is_ok());
    let narrow = kit.rppd.length_nm(1000.0, 0.495).unwrap_err();
    assert!(narrow.message().contains("Rppd.a"), "{}", narrow.message());
    // two ends of a 1 um resistor are 70 ohm
    assert!(kit.rppd.length_nm(70.5, 1.0).is_ok());
    assert!(kit.rppd.length_nm(69.5, 1.0).is_err());
}

#[test]
fn a_sizing_without_a_device_or_with_a_wrong_width_fails_with_the_file_named() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let mut sizing = Sizing::load(&case("sizing/hand.toml")).unwrap();
    sizing.devices.retain(|d| d.name != "M2C");
    let error = lna_spice(&sizing, &kit, "cut.toml").unwrap_err();
    assert_eq!(error.message(), "cut.toml: no device M2C");

    let mut sizing = Sizing::load(&case("sizing/hand.toml")).unwrap();
    let m3 = sizing.devices.iter_mut().find(|d| d.name == "M3").unwrap();
    m3.w_um = Some(52.0);
    let error = lna_spice(&sizing, &kit, "wide.toml").unwrap_err();
    assert!(
        error.message().starts_with("wide.toml: M3: w_um 52"),
        "{}",
        error.message()
    );

    let mut sizing = Sizing::load(&case("sizing/hand.toml")).unwrap();
    let rf = sizing.devices.iter_mut().find(|d| d.name == "RF").unwrap();
    rf.length_um = Some(5.1);
    let error = lna_spice(&sizing, &kit, "long.toml").unwrap_err();
    assert!(
        error.message().contains("RF: length_um 5.1"),
        "{}",
        error.message()
    );
}

#[test]
fn a_missing_or_garbled_sizing_file_fails_with_the_file_named() {
    let dir = scratch("lna_sizing_bad");
    let garbled = dir.join("garbled.toml");
    std::fs::write(&garbled, "design = \"x\"\n[levels\nvref_v = 0.5\n").unwrap();
    let missing = dir.join("missing.toml");
    for file in [&garbled, &missing] {
        let output = Command::new(env!("CARGO_BIN_EXE_wellmatch"))
            .args(["netlist", "--sizing"])
            .arg(file)
            .arg("--out")
            .arg(&dir)
            .output()
            .unwrap();
        assert!(!output.status.success());
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(&file.display().to_string()), "{stderr}");
    }
    assert!(!dir.join("spice").exists());
}

#[test]
fn the_command_writes_the_lna_schematic() {
    let dir = scratch("lna_sizing_command");
    let output = Command::new(env!("CARGO_BIN_EXE_wellmatch"))
        .args(["netlist", "--sizing"])
        .arg(case("sizing/hand.toml"))
        .arg("--out")
        .arg(&dir)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let text = std::fs::read_to_string(dir.join("spice").join("lna.spice")).unwrap();
    assert_eq!(
        text,
        hand()
            .1
            .replace("hand.toml", &case("sizing/hand.toml").display().to_string())
    );
}

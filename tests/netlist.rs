mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{design, scratch};
use wellmatch::cells::array::ArraySpec;
use wellmatch::layout::placement;
use wellmatch::netlist::array_spice;

#[test]
fn the_mirror_schematic_takes_its_dummies_from_the_placement() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let text = array_spice(&spec, &placement(&spec).unwrap(), "designs/lna_mirror.toml");

    // 62 pairs of M1 and M2 in six rows of 11 slots leave 4 spare slots, M3's 5 pairs fill
    // the centre row, and every one of the 7 rows has two dummies at each end.
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[1], ".subckt lna_mirror in y c d3 vss");
    assert_eq!(
        lines[2],
        "XM1 y in vss vss sg13_lv_nmos w=117.64u l=0.13u ng=34"
    );
    assert_eq!(
        lines[3],
        "XM2 c in vss vss sg13_lv_nmos w=311.4u l=0.13u ng=90"
    );
    assert_eq!(
        lines[4],
        "XM3 d3 y vss vss sg13_lv_nmos w=34.6u l=0.13u ng=10"
    );
    assert_eq!(
        lines[5],
        "XDUMMY vss vss vss vss sg13_lv_nmos w=124.56u l=0.13u ng=36"
    );
    assert_eq!(lines[6], ".ends lna_mirror");
}

// KIT LVS DECK

/// The mirror's layout and schematic, written by the tool into a folder of their own.
fn mirror_views(name: &str) -> (PathBuf, PathBuf, PathBuf) {
    let dir = scratch(name);
    for command in ["layout", "netlist"] {
        let output = Command::new(env!("CARGO_BIN_EXE_wellmatch"))
            .args([command, "--array"])
            .arg(design("lna_mirror.toml"))
            .arg("--out")
            .arg(&dir)
            .output()
            .unwrap();
        assert!(output.status.success(), "{}", stderr(&output));
    }
    let gds = dir.join("gds").join("lna_mirror.gds");
    let schematic = dir.join("spice").join("lna_mirror.spice");
    (gds, schematic, dir)
}

fn klvs(gds: &Path, schematic: &Path, run: &Path) -> Output {
    klvs_in_kit("ihp-sg13g2", gds, schematic, run)
}

fn klvs_in_kit(kit: &str, gds: &Path, schematic: &Path, run: &Path) -> Output {
    Command::new("python3")
        .arg(
            Path::new(env!("CARGO_MANIFEST_DIR"))
                .join("klvs")
                .join("klvs.py"),
        )
        .arg(gds)
        .arg(schematic)
        .arg("lna_mirror")
        .arg(run)
        .env("PDK", kit)
        .output()
        .unwrap()
}

fn edited(schematic: &Path, name: &str, edit: impl Fn(&str) -> Option<String>) -> PathBuf {
    let text = std::fs::read_to_string(schematic).unwrap();
    let lines: Vec<String> = text.lines().filter_map(&edit).collect();
    let path = schematic.with_file_name(name);
    std::fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn the_kit_deck_matches_the_mirror_without_its_dummies() {
    let (gds, schematic, dir) = mirror_views("klvs_match");
    let run = dir.join("klvs");
    let output = klvs(&gds, &schematic, &run);
    assert!(output.status.success(), "{}", stderr(&output));
    let copy = std::fs::read_to_string(run.join("lna_mirror.cdl")).unwrap();
    let devices: Vec<&str> = copy.lines().filter(|l| l.starts_with('M')).collect();
    assert_eq!(devices.len(), 3, "{copy}");
    assert!(devices[1].starts_with("MM2 c in vss vss sg13_lv_nmos w=311.4u"));
    assert!(
        copy.contains("* XDUMMY dropped: every terminal on vss"),
        "{copy}"
    );
}

#[test]
fn the_kit_deck_fails_with_a_device_removed() {
    let (gds, schematic, dir) = mirror_views("klvs_removed");
    let removed = edited(&schematic, "no_m2.spice", |l| {
        (!l.starts_with("XM2 ")).then(|| l.to_string())
    });
    let output = klvs(&gds, &removed, &dir.join("klvs"));
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("the netlists do not match"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn the_kit_deck_fails_with_one_finger_less_in_a_width() {
    let (gds, schematic, dir) = mirror_views("klvs_narrow");
    let narrow = edited(&schematic, "m3_narrow.spice", |l| {
        Some(l.replace(
            "XM3 d3 y vss vss sg13_lv_nmos w=34.6u l=0.13u ng=10",
            "XM3 d3 y vss vss sg13_lv_nmos w=31.14u l=0.13u ng=9",
        ))
    });
    assert_ne!(
        std::fs::read_to_string(&narrow).unwrap(),
        std::fs::read_to_string(&schematic).unwrap()
    );
    let output = klvs(&gds, &narrow, &dir.join("klvs"));
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("the netlists do not match"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn the_kit_deck_fails_on_a_truncated_gds() {
    let (gds, schematic, dir) = mirror_views("klvs_truncated");
    let bytes = std::fs::read(&gds).unwrap();
    std::fs::write(&gds, &bytes[..bytes.len() / 2]).unwrap();
    let output = klvs(&gds, &schematic, &dir.join("klvs"));
    assert!(!output.status.success());
    assert!(
        stderr(&output).contains("run_lvs.py exited with"),
        "{}",
        stderr(&output)
    );
}

#[test]
fn the_kit_deck_step_fails_on_a_missing_or_unread_schematic_or_kit() {
    let dir = scratch("klvs_unread");
    let gds = dir.join("lna_mirror.gds");
    std::fs::write(&gds, b"").unwrap();
    let missing = klvs(&gds, &dir.join("missing.spice"), &dir.join("klvs"));
    assert!(!missing.status.success());
    assert!(stderr(&missing).contains("missing.spice is missing"));

    let continued = dir.join("continued.spice");
    std::fs::write(
        &continued,
        ".subckt lna_mirror d g s\nXM1 d g s s sg13_lv_nmos\n+ w=3u l=0.13u ng=1\n.ends\n",
    )
    .unwrap();
    let output = klvs(&gds, &continued, &dir.join("klvs"));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("continuation lines are not read"));

    let dummies_only = dir.join("dummies_only.spice");
    std::fs::write(
        &dummies_only,
        ".subckt lna_mirror s\nXDUMMY s s s s sg13_lv_nmos w=3u l=0.13u ng=1\n.ends\n",
    )
    .unwrap();
    let output = klvs(&gds, &dummies_only, &dir.join("klvs"));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("no kit transistor to compare"));

    let schematic = dir.join("one.spice");
    std::fs::write(
        &schematic,
        ".subckt lna_mirror d g s\nXM1 d g s s sg13_lv_nmos w=3u l=0.13u ng=1\n.ends\n",
    )
    .unwrap();
    let output = klvs_in_kit("nokit", &gds, &schematic, &dir.join("klvs"));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nokit"), "{}", stderr(&output));
}

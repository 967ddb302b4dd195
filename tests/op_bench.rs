mod common;

use std::path::PathBuf;
use std::time::Duration;

use common::{scratch, typical};
use wellmatch::kit::Kit;
use wellmatch::sizing::{op_deck, parse_op, Simulated};
use wellmatch::spice::{with_root, Run, Simulator};

const HEADROOM_INCLUDE: &str = ".include $ROOT/benches/headroom.ctl";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &str) -> String {
    std::fs::read_to_string(root().join(path)).unwrap_or_else(|err| panic!("{path}: {err}"))
}

/// The shared headroom lines for the named devices, in the file's order: the first device's
/// block sets the figure, and each later one replaces it when its margin is less.
fn picking_lines(devices: &[&str]) -> String {
    let shared = read("benches/headroom.ctl");
    let section: Vec<&str> = shared
        .lines()
        .skip_while(|l| *l != "* HEADROOM")
        .skip(1)
        .take_while(|l| *l != ".endc")
        .collect();

    // BLOCKS BY THE DEVICE THEY NAME
    let mut blocks: Vec<Vec<&str>> = Vec::new();
    let mut tail = Vec::new();
    for line in section {
        if line.starts_with("let margin") {
            blocks.push(vec![line]);
        } else if line.starts_with("print") || line.starts_with("echo") {
            tail.push(line);
        } else if let Some(block) = blocks.last_mut() {
            block.push(line);
        }
    }
    let named = |block: &Vec<&str>, device: &str| {
        block
            .iter()
            .any(|l| l.trim() == format!("set least = {device}"))
    };
    assert!(
        blocks[0].iter().any(|l| l.starts_with("let headroom_mv")),
        "the first block of the headroom lines does not set the figure"
    );
    assert!(named(&blocks[0], devices[0]), "{} is not first", devices[0]);
    let mut text = String::new();
    for device in devices {
        let block = blocks
            .iter()
            .find(|b| named(b, device))
            .unwrap_or_else(|| panic!("{device} is not in the headroom lines"));
        text.push_str(&block.join("\n"));
        text.push('\n');
    }
    assert_eq!(tail.len(), 2, "{tail:?}");
    text.push_str(&tail.join("\n"));
    text.push('\n');
    text
}

/// Two pmos devices under one gate, their drains setting their margins; without `with_m4` the
/// second is named XM9, which the picking lines do not know.
fn deck(drain_mb: f64, drain_m4: f64, with_m4: bool, picking: &str) -> String {
    let m4 = if with_m4 { "XM4" } else { "XM9" };
    format!(
        "headroom picking\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n\
         .subckt lna dmb d4 g vdd\nXMB dmb g vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1\n{m4} d4 g vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1\n.ends lna\n\
         vdd vdd 0 1.2\nvg g 0 0.5\nvmb dmb 0 {drain_mb}\nv4 d4 0 {drain_m4}\nxlna dmb d4 g vdd lna\n\
         .control\nop\n\
         echo \"MB $&@n.xlna.xmb.nsg13_lv_pmos[vds] $&@n.xlna.xmb.nsg13_lv_pmos[vdss]\"\n\
         {picking}.endc\n.end\n"
    )
}

fn simulate(test: &str, deck: &str) -> wellmatch::error::Result<Run> {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    Simulator::new(&kit, Duration::from_secs(60))
        .unwrap()
        .run(&scratch(test), "picking", deck)
}

fn picked(run: &Run) -> (f64, String) {
    let value = run.marked("headroom_mv");
    assert_eq!(value.len(), 1, "{}", run.log);
    let value: f64 = value[0]
        .trim_start_matches('=')
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("{}", run.log));
    let device = run.marked("headroom set by");
    assert_eq!(device.len(), 1, "{}", run.log);
    (value, device[0].trim().to_ascii_uppercase())
}

fn own_margin(run: &Run) -> f64 {
    let words: Vec<f64> = run.marked("MB")[0]
        .split_whitespace()
        .map(|w| w.parse().unwrap())
        .collect();
    1000.0 * (words[0] - words[1])
}

#[test]
fn the_op_bench_picks_the_least_margin_and_names_its_device_in_either_order() {
    let picking = picking_lines(&["XMB", "XM4"]);

    // XMB first and least
    let run = simulate("op_picking_first", &deck(0.9, 0.2, true, &picking)).unwrap();
    let (value, device) = picked(&run);
    let mb = own_margin(&run);
    assert_eq!(device, "XMB", "{}", run.log);
    assert!((value - mb).abs() < 0.01, "{value} against {mb}");

    // XM4 second and least
    let run = simulate("op_picking_second", &deck(0.2, 0.9, true, &picking)).unwrap();
    let (value, device) = picked(&run);
    let mb = own_margin(&run);
    assert_eq!(device, "XM4", "{}", run.log);
    assert!(value < mb - 100.0, "{value} against {mb}");

    // XM4 alone, which must match XMB's margin at XMB's drain level
    let alone = simulate("op_picking_same", &deck(0.9, 0.9, true, &picking)).unwrap();
    let (same, _) = picked(&alone);
    assert!((same - value).abs() < 0.01, "{same} against {value}");
}

#[test]
fn a_device_missing_from_the_circuit_fails_the_op_bench() {
    let picking = picking_lines(&["XMB", "XM4"]);
    let error = simulate("op_picking_missing", &deck(0.9, 0.2, false, &picking)).unwrap_err();
    assert!(
        error.message().contains("picking: ngspice reported") && error.message().contains("xm4"),
        "{}",
        error.message()
    );
}

#[test]
fn the_op_and_noise_benches_include_the_headroom_lines_after_their_own() {
    for bench in ["benches/op.sp", "benches/noise.sp"] {
        let text = read(bench);
        let lines: Vec<&str> = text.lines().collect();
        let include = lines.iter().position(|l| *l == HEADROOM_INCLUDE);
        let include = include.unwrap_or_else(|| panic!("{bench} does not include the lines"));
        let last_endc = lines.iter().rposition(|l| *l == ".endc").unwrap();
        assert!(
            include > last_endc,
            "{bench} includes them inside its own block"
        );
        assert!(!text.contains("set least"), "{bench} has its own copy");
    }
}

// THE SHARED LINES ON THE LNA

/// The bench at tt, 1.2 V, 27 C on the given netlist of the LNA, with $ROOT as signoff sets it.
fn lna_run(test: &str, bench: &str, netlist: &str) -> wellmatch::error::Result<Run> {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let text = with_root(&read(bench), &root());
    let deck = op_deck(&typical(), &kit, netlist, &text);
    Simulator::new(&kit, Duration::from_secs(120))
        .unwrap()
        .run(&scratch(test), "lna", &deck)
}

fn operating_point(run: &Run) -> Simulated {
    parse_op(&run.log, &typical()).unwrap_or_else(|err| panic!("{err}\n{}", run.log))
}

#[test]
fn the_noise_bench_prints_the_op_benchs_operating_point_on_the_lna() {
    let netlist = read("build/spice/lna.spice");
    let op = operating_point(&lna_run("lna_op", "benches/op.sp", &netlist).unwrap());
    let noise = lna_run("lna_noise", "benches/noise.sp", &netlist).unwrap();
    let from_noise = operating_point(&noise);

    assert_eq!(from_noise.least_device, op.least_device);
    for (name, a, b) in [
        ("idd_ma", from_noise.idd_ma, op.idd_ma),
        ("out_error_mv", from_noise.out_error_mv, op.out_error_mv),
        ("headroom_mv", from_noise.headroom_mv, op.headroom_mv),
    ] {
        assert!(
            (a - b).abs() <= 1e-6 * b.abs().max(1.0),
            "{name}: {a} against {b}"
        );
    }
    for name in ["nf_db", "cancel_100m", "cancel_2g"] {
        assert_eq!(noise.marked(name).len(), 1, "{name} in\n{}", noise.log);
    }
}

#[test]
fn a_transistor_missing_from_the_lna_fails_the_noise_bench() {
    let netlist = read("build/spice/lna.spice");
    let line = netlist
        .lines()
        .find(|l| l.starts_with("XMCR "))
        .expect("no XMCR in the netlist");
    let cut = netlist.replace(&format!("{line}\n"), "");
    let error = lna_run("lna_noise_cut", "benches/noise.sp", &cut).unwrap_err();
    assert!(
        error.message().contains("lna: ngspice reported") && error.message().contains("xmcr"),
        "{}",
        error.message()
    );
}

mod common;

use std::path::Path;
use std::time::Duration;

use common::scratch;
use wellmatch::kit::Kit;
use wellmatch::sizing::Design;
use wellmatch::spice::Simulator;

const BOLTZMANN: f64 = 1.380649e-23;

/// Drain noise over 4kT gm of one device at tt, 27 C, from its own noise run: the drain current
/// is read through a CCVS, which adds no noise, with the gate on the noise input.
fn noise_factor(test: &str, device: &str, l_um: f64, vgs: f64, vds: f64) -> f64 {
    let (model, inner, source, drain) = match device {
        "nmos" => ("sg13_lv_nmos", "nsg13_lv_nmos", "0", vds),
        _ => ("sg13_lv_pmos", "nsg13_lv_pmos", "s", 1.2 - vds),
    };
    let gate = if device == "nmos" { vgs } else { 1.2 - vgs };
    let deck = format!(
        "noise factor of one device\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n\
         vs s 0 1.2\nvg g 0 dc {gate} ac 1\nvd d 0 dc {drain}\n\
         x1 d g {source} {source} {model} w=120u l={l_um}u ng=40\nh1 o 0 vd 1\n\
         .control\nop\nlet gm = @n.x1.{inner}[gm]\nprint gm\n\
         noise v(o) vg lin 1 1e9 1e9 1\nsetplot noise1\nprint onoise_spectrum\n.endc\n.end\n"
    );
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let run = Simulator::new(&kit, Duration::from_secs(60))
        .unwrap()
        .run(&scratch(test), "noise_factor", &deck)
        .unwrap();
    let value = |name: &str| -> f64 {
        let line = run
            .log
            .lines()
            .find(|l| l.starts_with(&format!("{name} = ")))
            .unwrap_or_else(|| panic!("{test}: no {name} in the log"));
        line.split(" = ").nth(1).unwrap().trim().parse().unwrap()
    };
    let density = value("onoise_spectrum").powi(2);
    density / (4.0 * BOLTZMANN * 300.15 * value("gm"))
}

fn design() -> Design {
    Design::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/lna.toml")).unwrap()
}

fn within(name: &str, measured: f64, stated: f64) {
    assert!(
        (measured / stated - 1.0).abs() < 0.03,
        "{name}: the model gives {measured:.3}, the design file {stated}"
    );
}

#[test]
fn the_nmos_noise_factor_of_the_design_file_is_the_models() {
    let stated = design().topology.nef_nmos;
    within(
        "M2",
        noise_factor("nef_m2", "nmos", 0.13, 0.571, 0.33),
        stated,
    );
    within(
        "M1",
        noise_factor("nef_m1", "nmos", 0.13, 0.571, 0.571),
        stated,
    );
}

#[test]
fn the_pmos_noise_factor_of_the_design_file_is_the_models() {
    let stated = design().topology.nef_pmos;
    within(
        "M6",
        noise_factor("nef_m6", "pmos", 0.25, 0.636, 0.636),
        stated,
    );
    within(
        "M5",
        noise_factor("nef_m5", "pmos", 0.35, 0.622, 0.48),
        stated,
    );
    within(
        "M4",
        noise_factor("nef_m4", "pmos", 0.5, 0.636, 0.63),
        stated,
    );
}

#[test]
fn the_long_channel_value_is_not_the_models() {
    // The 2/3 of a long channel would make the pmos devices half as noisy as the model has them.
    let measured = noise_factor("nef_long", "pmos", 0.25, 0.636, 0.636);
    assert!(measured > 2.0 / 3.0 * 1.5, "{measured}");
}

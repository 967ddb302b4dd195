mod common;

use std::f64::consts::PI;
use std::time::Duration;

use common::{bench, scratch};
use num_complex::Complex64;
use wellmatch::kit::Kit;
use wellmatch::spice::{Run, Simulator};

const SOURCE_OHMS: f64 = 50.0; // Rsource of every bench
const PAD_FARADS: f64 = 50e-15; // Cpad at in
const Y_OHMS: f64 = 300.0; // RY from in to y in every test circuit
const HEADROOM_INCLUDE: &str = ".include $ROOT/benches/headroom.ctl";

// DECKS

/// The bench's own text with `lna` defined as a small circuit of the same ports, and the
/// supply and temperature that signoff would otherwise give. Every circuit has the inner nodes
/// that the noise bench reads: `y` behind `RY` from `in`, a dead end but for the current
/// injected there, and `vref` at `vss` unless the circuit sets it. The shared headroom lines
/// are left out, because they probe the LNA's own transistors (`tests/op_bench.rs` runs them).
fn deck(bench: &str, temp_c: f64, circuit: &str) -> String {
    let (title, rest) = bench.split_once('\n').unwrap();
    assert!(
        rest.contains("\nxlna in out ibias vdd 0 lna\n"),
        "the bench no longer places lna as in out ibias vdd 0"
    );
    let rest = rest.replace(&format!("\n{HEADROOM_INCLUDE}\n"), "\n");
    let reference = if circuit.contains(" vref ") {
        ""
    } else {
        "Rref vref vss 1k\n"
    };
    format!(
        "{title}\n.param vdd=1.2\n.temp {temp_c}\n\
         .subckt lna in out ibias vdd vss\nRbias ibias vss 10k\nRY y in {Y_OHMS}\n{reference}\
         {circuit}\n.ends lna\n{rest}"
    )
}

/// A line of our own printed after the bench's lines.
fn probed(deck: &str, line: &str) -> String {
    assert_eq!(deck.matches("\n.endc\n").count(), 1);
    deck.replace("\n.endc\n", &format!("\n{line}\n.endc\n"))
}

/// A deliberate test bug: one piece of the bench's text replaced in this copy only, so that a
/// broken figure line can be shown to fail the run.
fn broken(deck: &str, from: &str, to: &str) -> String {
    assert_eq!(
        deck.matches(from).count(),
        1,
        "{from} is not once in the bench"
    );
    deck.replace(from, to)
}

fn simulate(test: &str, deck: &str) -> wellmatch::error::Result<Run> {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    Simulator::new(&kit, Duration::from_secs(60))
        .unwrap()
        .run(&scratch(test), "bench", deck)
}

fn bench_run(test: &str, name: &str, temp_c: f64, circuit: &str) -> Run {
    simulate(test, &deck(&bench(name), temp_c, circuit)).unwrap()
}

/// A run that the log judge must refuse.
fn assert_refused(test: &str, deck: &str) {
    let error = simulate(test, deck).unwrap_err();
    assert!(
        error.message().contains("bench: ngspice reported"),
        "{}",
        error.message()
    );
}

/// The one value printed under the name, which must be a finite number.
fn figure(run: &Run, name: &str) -> f64 {
    let values: Vec<&str> = run
        .log
        .lines()
        .filter_map(|l| l.strip_prefix(name).and_then(|r| r.strip_prefix(" = ")))
        .collect();
    assert_eq!(values.len(), 1, "{name} in\n{}", run.log);
    let value: f64 = values[0]
        .split(',')
        .next()
        .unwrap()
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("{name} in\n{}", run.log));
    assert!(value.is_finite(), "{name} in\n{}", run.log);
    value
}

fn assert_near(value: f64, hand: f64, tolerance: f64, what: &str) {
    assert!(
        (value - hand).abs() < tolerance,
        "{what}: bench {value} against hand {hand}"
    );
}

// HAND CALCULATION

fn omega(hertz: f64) -> f64 {
    2.0 * PI * hertz
}

fn db(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}

/// S11 against the source resistor of an input whose admittance to ground is given.
fn s11(admittance: Complex64) -> Complex64 {
    (1.0 - SOURCE_OHMS * admittance) / (1.0 + SOURCE_OHMS * admittance)
}

fn pad(hertz: f64) -> Complex64 {
    Complex64::new(0.0, omega(hertz) * PAD_FARADS)
}

/// |1/(1 + jf/pole)| in dB.
fn pole_db(hertz: f64, pole: f64) -> f64 {
    db(1.0 / Complex64::new(1.0, hertz / pole).norm())
}

/// Noise figure referred to 290 K when the circuit's own noise is `excess` times the source
/// resistor's, both at the circuit's temperature.
fn nf_290(excess: f64, temp_c: f64) -> f64 {
    10.0 * (1.0 + excess * (temp_c + 273.15) / 290.0).log10()
}

// AC BENCH

#[test]
fn the_ac_bench_reads_s11_of_a_resistive_input_with_its_sign() {
    // |S11| = 1/3 for 100 and 25 ohm, bar the pad, which raises it a little towards 2 GHz
    for (ohms, sign) in [(100.0, 1.0), (25.0, -1.0)] {
        let circuit = format!("R1 in vss {ohms}\nE1 out vss in vss 10");
        let text = probed(&deck(&bench("ac"), 27.0, &circuit), "print s11[0]");
        let run = simulate(&format!("ac_resistive_{ohms}"), &text).unwrap();

        let worst = db(s11(1.0 / ohms + pad(2e9)).norm());
        assert_near(worst, -9.54, 0.02, "hand S11 against one third");
        assert_near(figure(&run, "s11_db"), worst, 0.005, "s11_db");
        assert_near(figure(&run, "s11[0]"), sign / 3.0, 1e-3, "real part of S11");
        assert_near(figure(&run, "gain_db"), 20.0, 0.005, "gain_db");
    }
}

#[test]
fn the_ac_bench_takes_the_greatest_s11_whether_it_rises_or_falls() {
    // 50 ohm with 1 pF: S11 rises to 2 GHz
    let circuit = "R1 in vss 50\nC1 in vss 1p\nE1 out vss in vss 10";
    let run = bench_run("ac_s11_rising", "ac", 27.0, circuit);
    let admittance = |f: f64| 1.0 / 50.0 + Complex64::new(0.0, omega(f) * 1e-12) + pad(f);
    let worst = db(s11(admittance(2e9)).norm());
    assert!(db(s11(admittance(1e8)).norm()) < worst - 20.0);
    assert_near(figure(&run, "s11_db"), worst, 0.005, "rising s11_db");

    // 50 ohm with 10 nH: S11 falls from 100 MHz
    let circuit = "R1 in vss 50\nL1 in vss 10n\nE1 out vss in vss 10";
    let run = bench_run("ac_s11_falling", "ac", 27.0, circuit);
    let admittance = |f: f64| 1.0 / 50.0 + 1.0 / Complex64::new(0.0, omega(f) * 10e-9) + pad(f);
    let worst = db(s11(admittance(1e8)).norm());
    assert!(db(s11(admittance(2e9)).norm()) < worst - 10.0);
    assert_near(figure(&run, "s11_db"), worst, 0.005, "falling s11_db");
}

#[test]
fn the_ac_bench_takes_the_least_gain_whether_it_falls_or_rises() {
    // gain 10 with a pole at 50 MHz: least at 2 GHz
    let farads = 1.0 / (omega(50e6) * 1e3);
    let circuit = format!(
        "R1 in vss 50\nE1 a vss in vss 10\nR2 a b 1k\nC2 b vss {farads:e}\nE2 out vss b vss 1"
    );
    let run = bench_run("ac_gain_falling", "ac", 27.0, &circuit);
    let least = 20.0 + pole_db(2e9, 50e6);
    assert!(20.0 + pole_db(1e8, 50e6) > least + 20.0);
    assert_near(figure(&run, "gain_db"), least, 0.005, "falling gain_db");

    // gain 10 behind a high pass at 500 MHz: least at 100 MHz
    let ohms = 1.0 / (omega(500e6) * 1e-12);
    let circuit = format!(
        "R1 in vss 50\nE1 a vss in vss 10\nC2 a b 1p\nR2 b vss {ohms:e}\nE2 out vss b vss 1"
    );
    let run = bench_run("ac_gain_rising", "ac", 27.0, &circuit);
    let high_pass = |f: f64| 20.0 + db(f / 500e6) + pole_db(f, 500e6);
    let least = high_pass(1e8);
    assert!(high_pass(2e9) > least + 10.0);
    assert_near(figure(&run, "gain_db"), least, 0.005, "rising gain_db");
}

#[test]
fn the_ac_bench_ignores_features_just_outside_its_band() {
    // a shunt resonance at 90 MHz at in, and a notch at 2.2 GHz in the gain
    let (shunt_henries, notch_henries) = (1e-6, 10e-9);
    let shunt_farads = 1.0 / (omega(90e6).powi(2) * shunt_henries);
    let notch_farads = 1.0 / (omega(2.2e9).powi(2) * notch_henries);
    let circuit = format!(
        "R1 in vss 50\nL1 in c1 {shunt_henries:e}\nC1 c1 r1 {shunt_farads:e}\nR2 r1 vss 1\n\
         E1 a vss in vss 1\nR3 a b 1k\nL3 b c3 {notch_henries:e}\nC3 c3 r3 {notch_farads:e}\n\
         R4 r3 vss 1\nE2 out vss b vss 1"
    );
    let run = bench_run("ac_band_edges", "ac", 27.0, &circuit);

    let branch = |f: f64, henries: f64, farads: f64| {
        Complex64::new(1.0, omega(f) * henries - 1.0 / (omega(f) * farads))
    };
    let reflection =
        |f: f64| db(s11(1.0 / 50.0 + 1.0 / branch(f, shunt_henries, shunt_farads) + pad(f)).norm());
    let gain = |f: f64| {
        let shunt = branch(f, notch_henries, notch_farads);
        db((shunt / (1e3 + shunt)).norm())
    };
    assert!(reflection(90e6) > reflection(1e8) + 10.0);
    assert!(gain(2.2e9) < gain(2e9) - 20.0);
    assert_near(figure(&run, "s11_db"), reflection(1e8), 0.005, "s11_db");
    assert_near(figure(&run, "gain_db"), gain(2e9), 0.005, "gain_db");
}

#[test]
fn the_ac_bench_fails_without_an_output_or_with_a_broken_figure_line() {
    // out held at ground, reached by nothing
    let held = deck(&bench("ac"), 27.0, "R1 in vss 50\nRout out vss 1k");
    assert_refused("ac_no_output", &held);

    let good = deck(&bench("ac"), 27.0, "R1 in vss 50\nE1 out vss in vss 10");
    assert_refused("ac_broken_line", &broken(&good, "v(source)", "v(src)"));
}

// NOISE BENCH

#[test]
fn the_noise_bench_refers_a_known_noise_figure_to_290_kelvin_at_three_temperatures() {
    // 50 ohm at in adds as much noise as the source: F = 2 at the circuit's temperature
    let circuit = "R1 in vss 50\nE1 out vss in vss 10";
    for temp_c in [27.0, 85.0, -40.0] {
        let run = bench_run(&format!("noise_flat_{temp_c}"), "noise", temp_c, circuit);
        let hand = nf_290(1.0, temp_c);
        let kelvin = temp_c + 273.15;
        let swapped = 10.0 * (1.0 + 290.0 / kelvin).log10();
        let unreferred = 10.0 * 2.0_f64.log10();
        assert!((hand - swapped).abs() > 0.1 && (hand - unreferred).abs() > 0.05);
        assert_near(figure(&run, "nf_db"), hand, 0.005, "nf_db");
        assert_near(figure(&run, "temp_c"), temp_c, 0.01, "temp_c");
    }
}

#[test]
fn the_noise_bench_takes_the_worst_noise_figure_whether_it_rises_or_falls() {
    // R in series with a reactance X at in adds R Rs/(R^2 + X^2) of the source's noise
    let excess = |reactance: f64| 50.0 * SOURCE_OHMS / (50.0f64.powi(2) + reactance.powi(2));

    // 50 ohm and 2 pF, with 1 mH for the bias: rising to 2 GHz
    let circuit = "R1 in c1 50\nC1 c1 vss 2p\nL0 in vss 1m\nE1 out vss in vss 10";
    let run = bench_run("noise_rising", "noise", 27.0, circuit);
    let capacitor = |f: f64| 1.0 / (omega(f) * 2e-12);
    let worst = nf_290(excess(capacitor(2e9)), 27.0);
    assert!(nf_290(excess(capacitor(2e8)), 27.0) < worst - 1.0);
    assert_near(figure(&run, "nf_db"), worst, 0.005, "rising nf_db");

    // 50 ohm and 20 nH: falling from 200 MHz
    let circuit = "R1 in l1 50\nL1 l1 vss 20n\nE1 out vss in vss 10";
    let run = bench_run("noise_falling", "noise", 27.0, circuit);
    let inductor = |f: f64| omega(f) * 20e-9;
    let worst = nf_290(excess(inductor(2e8)), 27.0);
    assert!(nf_290(excess(inductor(2e9)), 27.0) < worst - 1.0);
    assert_near(figure(&run, "nf_db"), worst, 0.005, "falling nf_db");
}

#[test]
fn the_noise_bench_fails_without_an_output_or_with_a_broken_figure_line() {
    // out held at ground, reached by nothing
    let held = deck(&bench("noise"), 27.0, "R1 in vss 50\nRout out vss 1k");
    assert_refused("noise_no_output", &held);

    let good = deck(&bench("noise"), 27.0, "R1 in vss 50\nE1 out vss in vss 10");
    let text = broken(&good, "= onoise_rsource^2", "= onoise_rsrc^2");
    assert_refused("noise_broken_line", &text);
}

/// v(y)/v(in) for a current into y, with `in` loaded by its resistor, the source resistor and
/// the pad, and y reached from `in` through RY alone.
fn cancel_by_hand(in_ohms: f64, hertz: f64) -> f64 {
    let admittance = 1.0 / in_ohms + 1.0 / SOURCE_OHMS + pad(hertz);
    (1.0 + Y_OHMS * admittance).norm()
}

/// 100 ohm at in, out 25 mV above a vref halved from vdd, and 2.4 kohm across the supply.
const NOISE_DC_CIRCUIT: &str = "R1 in vss 100\nE1 o1 vss in vss 10\nVo out o1 dc 0.625\n\
                                Rtop vdd vref 1k\nRbot vref vss 1k\nRload vdd vss 2.4k";

#[test]
fn the_noise_bench_prints_the_current_the_dc_error_and_the_cancellation_gain() {
    let run = bench_run("noise_prints", "noise", 27.0, NOISE_DC_CIRCUIT);

    // 0.6 mA through the divider and 0.5 mA through Rload; out at 0.625 V, vref at 0.6 V
    assert_near(figure(&run, "idd_ma"), 1.1, 1e-6, "idd_ma");
    assert_near(figure(&run, "out_error_mv"), 25.0, 1e-6, "out_error_mv");

    // 1 + 300/(100 || 50) = 10; the source's own 1 V, were it left on, would give 9.82
    let low = cancel_by_hand(100.0, 1e8);
    assert_near(low, 10.0, 1e-3, "hand cancellation at 0.1 GHz");
    assert_near(figure(&run, "cancel_100m"), low, 1e-4, "cancel_100m");
    let high = cancel_by_hand(100.0, 2e9);
    assert!(high > low + 1e-3, "{high} against {low}");
    assert_near(figure(&run, "cancel_2g"), high, 1e-4, "cancel_2g");

    // the noise run sees the source alone: RY and the injection add nothing to F = 1 + 50/100
    assert_near(figure(&run, "nf_db"), nf_290(0.5, 27.0), 0.005, "nf_db");
}

#[test]
fn the_noise_bench_fails_with_a_broken_operating_point_or_cancellation_line() {
    let good = deck(&bench("noise"), 27.0, NOISE_DC_CIRCUIT);
    assert_refused(
        "noise_broken_vref",
        &broken(&good, "v(xlna.vref)", "v(xlna.vrf)"),
    );
    assert_refused(
        "noise_broken_cancel",
        &broken(&good, "mag(cancel[2])", "mag(cancel[3])"),
    );
}

#[test]
fn the_noise_bench_fails_when_its_injection_misses_y() {
    // the current goes into a node of its own, so v(in) stays at zero
    let good = deck(&bench("noise"), 27.0, NOISE_DC_CIRCUIT);
    let text = broken(&good, "Iinject 0 xlna.y ", "Iinject 0 xlna.yy ");
    assert!(simulate("noise_injection_missed", &text).is_err());
}

// PSRR BENCH

/// Gain 10 from in with a pole at 1 GHz, plus the supply through a pole at 100 MHz.
const PSRR_CIRCUIT: &str = "R1 in vss 50\nE1 a vss in vss 10\nR2 a b 1k\nC2 b vss 159.15494f\n\
                            E3 s1 vss vdd vss 1\nR3 s1 s 1k\nC3 s vss 1.5915494p\n\
                            E4 x vss s vss 1\nE2 out x b vss 1";

#[test]
fn the_psrr_bench_divides_signal_by_supply_gain_at_10_and_500_mhz() {
    let run = bench_run("psrr_known", "psrr", 27.0, PSRR_CIRCUIT);
    let psrr = |f: f64| 20.0 + pole_db(f, 1e9) - pole_db(f, 100e6);

    assert_near(figure(&run, "f_first_mhz"), 10.0, 1e-6, "f_first_mhz");
    assert_near(figure(&run, "f_last_mhz"), 500.0, 1e-6, "f_last_mhz");
    assert!(psrr(500e6) > psrr(10e6) + 10.0);
    assert_near(figure(&run, "psrr_10m_db"), psrr(10e6), 0.01, "psrr_10m_db");
    assert_near(
        figure(&run, "psrr_500m_db"),
        psrr(500e6),
        0.01,
        "psrr_500m_db",
    );
}

#[test]
fn the_psrr_bench_fails_without_an_output_or_with_a_broken_figure_line() {
    // out held at ground, reached by nothing
    let held = deck(&bench("psrr"), 27.0, "R1 in vss 50\nRout out vss 1k");
    assert_refused("psrr_no_output", &held);

    // the signal read from the supply's plot
    let good = deck(&bench("psrr"), 27.0, PSRR_CIRCUIT);
    let text = broken(&good, "db(ac1.signal_10m)", "db(signal_10m)");
    assert_refused("psrr_broken_line", &text);
}

#[test]
fn the_psrr_bench_fails_with_an_index_past_its_sweep() {
    let good = deck(&bench("psrr"), 27.0, PSRR_CIRCUIT);
    let text = broken(&good, "signal[49]", "signal[50]");
    assert!(simulate("psrr_index_past", &text).is_err());
}

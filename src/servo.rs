use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use num_complex::Complex64;

use crate::error::{Error, Result};
use crate::spice::{read_columns, Simulator};

/// Where the loop bench breaks the servo and what it watches, by the names of the LNA's netlist.
#[derive(Clone, Debug)]
pub struct Probe {
    pub cell: String,
    pub device: String,    // the injector, whose gate is moved off the loop
    pub net: String,       // the injector's gate line, driven by the diode
    pub servo: String,     // the integrating node, set to each initial state
    pub reference: String, // the level out is held at
    pub window_v: f64,
    pub ramp_s: f64,
    pub stop_s: f64,
}

impl Default for Probe {
    fn default() -> Probe {
        Probe {
            cell: "lna".to_string(),
            device: "M5".to_string(),
            net: "g5".to_string(),
            servo: "ns".to_string(),
            reference: "vref".to_string(),
            window_v: 0.030,
            ramp_s: 1e-6,
            stop_s: 10e-6,
        }
    }
}

/// A copy of the cell with the injector's gate on a net of its own, which the copy brings out
/// as a port after the driven net.
#[derive(Clone, Debug)]
pub struct OpenCell {
    pub name: String,
    pub ports: Vec<String>,
    pub opened: String,
    pub text: String,
}

// NETLIST

/// Lines of a SPICE netlist with continuation lines joined.
fn logical_lines(netlist: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for line in netlist.lines() {
        match line.trim_start().strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.last_mut().unwrap();
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

fn is_comment(line: &str) -> bool {
    let line = line.trim_start();
    line.is_empty() || line.starts_with('*') || line.starts_with('$')
}

/// Node tokens of an element line: every token after the name up to the first parameter,
/// less the model or subcircuit name that ends an instance.
fn nodes_of(fields: &[&str]) -> Vec<String> {
    let plain: Vec<&str> = fields[1..]
        .iter()
        .take_while(|f| !f.contains('='))
        .copied()
        .collect();
    let count = plain.len().saturating_sub(1);
    plain[..count]
        .iter()
        .map(|f| f.to_ascii_lowercase())
        .collect()
}

/// One subcircuit of a netlist: its ports, its lines and every net its elements name.
#[derive(Clone, Debug)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub body: Vec<String>,
    pub nets: Vec<String>,
}

impl Subcircuit {
    /// The named subcircuit of a netlist, with names in lower case.
    pub fn find(netlist: &str, cell: &str) -> Result<Subcircuit> {
        let lines = logical_lines(netlist);
        let first = |line: &str, word: &str| {
            line.split_whitespace()
                .next()
                .is_some_and(|w| w.eq_ignore_ascii_case(word))
        };
        let start = lines
            .iter()
            .position(|l| {
                first(l, ".subckt")
                    && l.split_whitespace()
                        .nth(1)
                        .is_some_and(|n| n.eq_ignore_ascii_case(cell))
            })
            .ok_or_else(|| Error::new(format!("the netlist has no subcircuit {cell}")))?;
        let end = lines[start..]
            .iter()
            .position(|l| first(l, ".ends"))
            .map(|n| start + n)
            .ok_or_else(|| Error::new(format!("the subcircuit {cell} has no .ends")))?;
        let ports: Vec<String> = lines[start]
            .split_whitespace()
            .skip(2)
            .take_while(|f| !f.contains('='))
            .map(str::to_ascii_lowercase)
            .collect();
        let body = lines[start + 1..end].to_vec();
        let mut nets = ports.clone();
        for line in body.iter().filter(|l| !is_comment(l)) {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() > 1 && !fields[0].starts_with('.') {
                nets.extend(nodes_of(&fields));
            }
        }
        Ok(Subcircuit {
            name: cell.to_ascii_lowercase(),
            ports,
            body,
            nets,
        })
    }

    pub fn has_net(&self, net: &str) -> bool {
        self.nets.contains(&net.to_ascii_lowercase())
    }
}

/// Copies the cell as `<cell>_open`, with the named device's gate moved off the probe's net
/// onto a new net. The device must be a four-terminal MOS instance (drain, gate, source, bulk)
/// named `device` or `X<device>`, found exactly once, with its gate on the net.
pub fn open_cell(cell: &Subcircuit, probe: &Probe) -> Result<OpenCell> {
    let net = probe.net.to_ascii_lowercase();
    if cell.ports.contains(&net) {
        return Err(Error::new(format!(
            "{} is a port of {}; the loop is broken only at an inner net",
            probe.net, cell.name
        )));
    }
    if !cell.has_net(&net) {
        return Err(Error::new(format!(
            "{} has no net {}",
            cell.name, probe.net
        )));
    }
    let mut opened = format!("{net}_open");
    while cell.has_net(&opened) {
        opened.push('_');
    }

    // THE DEVICE
    let device = probe.device.to_ascii_lowercase();
    let named = |line: &str| {
        line.split_whitespace().next().is_some_and(|w| {
            let w = w.to_ascii_lowercase();
            w == device || w == format!("x{device}")
        })
    };
    let found: Vec<usize> = cell
        .body
        .iter()
        .enumerate()
        .filter(|(_, l)| !is_comment(l) && named(l))
        .map(|(n, _)| n)
        .collect();
    let index = match found.as_slice() {
        [index] => *index,
        [] => {
            return Err(Error::new(format!(
                "{} has no device {}",
                cell.name, probe.device
            )))
        }
        _ => {
            return Err(Error::new(format!(
                "{} holds {} more than once",
                cell.name, probe.device
            )))
        }
    };
    let fields: Vec<&str> = cell.body[index].split_whitespace().collect();
    let nodes = nodes_of(&fields);
    if nodes.len() != 4 {
        return Err(Error::new(format!(
            "{} is not a four-terminal MOS device: {}",
            probe.device,
            cell.body[index].trim()
        )));
    }
    if nodes[1] != net {
        return Err(Error::new(format!(
            "the gate of {} is on {}, not on {}",
            probe.device, nodes[1], probe.net
        )));
    }

    // THE COPY
    let name = format!("{}_open", cell.name);
    let mut ports = cell.ports.clone();
    ports.push(net);
    ports.push(opened.clone());
    let mut text = String::new();
    let _ = writeln!(text, ".subckt {name} {}", ports.join(" "));
    for (n, line) in cell.body.iter().enumerate() {
        if n == index {
            let mut moved: Vec<String> = fields.iter().map(|f| f.to_string()).collect();
            moved[2] = opened.clone();
            let _ = writeln!(text, "{}", moved.join(" "));
        } else {
            let _ = writeln!(text, "{line}");
        }
    }
    let _ = writeln!(text, ".ends {name}");
    Ok(OpenCell {
        name,
        ports,
        opened,
        text,
    })
}

// DECKS

/// The LNA's surroundings as the ac bench has them: a 50 ohm source behind an ideal DC block,
/// the pad, the buffer's load and the bias sink.
const SURROUNDINGS: &str = "Ibias ibias 0 dc 100u\nCpad in 0 50f\nCload out 0 250f\n";
const SOURCE: &str = "Vsource source 0 dc 0\nRsource source block 50\nCblock block in 1\n";

fn deck_start(title: &str, header: &Path, netlist: &Path) -> String {
    format!(
        "{title}\n.include {}\n.include {}\n",
        header.display(),
        netlist.display()
    )
}

/// Two ac runs through the break: first a voltage in series with the gate, then a current
/// into the driven side, each written as real and imaginary columns.
pub fn loop_deck(header: &Path, netlist: &Path, open: &OpenCell, probe: &Probe) -> String {
    let driven = &probe.net;
    let opened = &open.opened;
    let mut deck = deck_start(
        &format!(
            "{} servo loop gain, broken at the gate of {}",
            probe.cell, probe.device
        ),
        header,
        netlist,
    );
    deck.push_str(&open.text);
    let _ = writeln!(deck, "Vdd vdd 0 {{vdd}}");
    deck.push_str(SURROUNDINGS);
    deck.push_str(SOURCE);
    let _ = writeln!(
        deck,
        "xdut in out ibias vdd 0 {driven} {opened} {}",
        open.name
    );
    let _ = writeln!(deck, "Vprobe {opened} {driven} dc 0 ac 1");
    let _ = writeln!(deck, "Iprobe 0 {driven} dc 0 ac 0");
    let _ = write!(
        deck,
        ".control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 40 10 1g
let driven_re = real(v({driven}))
let driven_im = imag(v({driven}))
let gate_re = real(v({opened}))
let gate_im = imag(v({opened}))
wrdata voltage.txt driven_re driven_im gate_re gate_im
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let load_re = -real(i(vprobe))
let load_im = -imag(i(vprobe))
wrdata current.txt load_re load_im
.endc
.end
"
    );
    deck
}

/// A supply ramp from 0 with the servo's node started at a level, writing out minus the
/// reference.
pub fn settle_deck(header: &Path, netlist: &Path, probe: &Probe, vdd: f64, start_v: f64) -> String {
    let mut deck = deck_start(
        &format!(
            "{} servo settling after the supply ramp, {} from {start_v} V",
            probe.cell, probe.servo
        ),
        header,
        netlist,
    );
    let _ = writeln!(deck, "Vdd vdd 0 pwl(0 0 {:e} {vdd})", probe.ramp_s);
    deck.push_str(SURROUNDINGS);
    let _ = writeln!(deck, "xdut in out ibias vdd 0 {}", probe.cell);
    let _ = writeln!(deck, ".ic v(xdut.{})={start_v}", probe.servo);
    let _ = write!(
        deck,
        ".control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5n {:e}
let error = v(out)-v(xdut.{})
wrdata settle.txt error
.endc
.end
",
        probe.stop_s, probe.reference
    );
    deck
}

// MEASUREMENTS

/// The loop gain from the two injections (Middlebrook's double injection): Tv = -v(driven)/v(gate)
/// under the voltage, Ti = i(driven side)/i(gate side) under the current, and
/// T = (Tv Ti - 1)/(Tv + Ti + 2). T is positive at DC for negative feedback.
pub fn double_injection(tv: Complex64, ti: Complex64) -> Complex64 {
    (tv * ti - 1.0) / (tv + ti + 2.0)
}

/// A unity-gain crossing and its phase margin.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Margin {
    pub frequency_hz: f64,
    pub phase_margin_deg: f64,
}

/// The least phase margin over every unity-gain crossing of the loop gain, with the crossing
/// found by linear interpolation of log |T| over log f and the margin as 180 degrees plus the
/// phase of T there, taken between -180 and 180.
pub fn phase_margin(frequency: &[f64], gain: &[Complex64]) -> Result<Margin> {
    if frequency.len() != gain.len() {
        return Err(Error::new(format!(
            "the loop gain has {} values for {} frequencies",
            gain.len(),
            frequency.len()
        )));
    }
    if frequency.len() < 2 {
        return Err(Error::new("the loop gain has fewer than two frequencies"));
    }
    for (f, t) in frequency.iter().zip(gain) {
        if !(f.is_finite() && *f > 0.0 && t.re.is_finite() && t.im.is_finite()) || t.norm() == 0.0 {
            return Err(Error::new(format!(
                "the loop gain is not a finite, non-zero number at {f} Hz"
            )));
        }
    }
    if frequency.windows(2).any(|w| w[1] <= w[0]) {
        return Err(Error::new("the frequencies of the loop gain do not rise"));
    }

    let mut least: Option<Margin> = None;
    for k in 0..frequency.len() - 1 {
        let (m0, m1) = (gain[k].norm().ln(), gain[k + 1].norm().ln());
        let crosses = (m0 >= 0.0 && m1 < 0.0) || (m0 < 0.0 && m1 >= 0.0);
        if !crosses {
            continue;
        }
        let share = m0 / (m0 - m1);
        let (x0, x1) = (frequency[k].ln(), frequency[k + 1].ln());
        let (p0, mut p1) = (gain[k].arg(), gain[k + 1].arg());
        while p1 - p0 > std::f64::consts::PI {
            p1 -= std::f64::consts::TAU;
        }
        while p1 - p0 < -std::f64::consts::PI {
            p1 += std::f64::consts::TAU;
        }
        let phase = (p0 + share * (p1 - p0)).to_degrees();
        let margin = Margin {
            frequency_hz: (x0 + share * (x1 - x0)).exp(),
            phase_margin_deg: wrap_degrees(180.0 + phase),
        };
        if least.is_none_or(|l| margin.phase_margin_deg < l.phase_margin_deg) {
            least = Some(margin);
        }
    }
    least.ok_or_else(|| {
        Error::new(format!(
            "the loop gain does not cross unity from {} to {} Hz (|T| from {:.3e} to {:.3e})",
            frequency[0],
            frequency[frequency.len() - 1],
            gain[0].norm(),
            gain[gain.len() - 1].norm()
        ))
    })
}

fn wrap_degrees(angle: f64) -> f64 {
    let wrapped = (angle + 180.0).rem_euclid(360.0) - 180.0;
    if wrapped == -180.0 {
        180.0
    } else {
        wrapped
    }
}

/// The time at which the error enters the window for the last time and stays to the end; the
/// crossing is interpolated between the samples around it. A run that ends outside the window
/// never settled, which is an error.
pub fn settling_time(time: &[f64], error: &[f64], window: f64) -> Result<f64> {
    if time.len() != error.len() {
        return Err(Error::new(format!(
            "the transient has {} errors for {} times",
            error.len(),
            time.len()
        )));
    }
    if time.len() < 2 {
        return Err(Error::new("the transient has fewer than two time points"));
    }
    if time.iter().chain(error).any(|v| !v.is_finite()) {
        return Err(Error::new("the transient holds a value that is not finite"));
    }
    if time.windows(2).any(|w| w[1] <= w[0]) {
        return Err(Error::new("the times of the transient do not rise"));
    }
    if !(window > 0.0 && window.is_finite()) {
        return Err(Error::new(format!(
            "the window of {window} V is not positive"
        )));
    }
    let last = time.len() - 1;
    if error[last].abs() > window {
        return Err(Error::new(format!(
            "out ends {:+.1} mV from the reference at {:.3} us, outside the window of {:.1} mV",
            error[last] * 1e3,
            time[last] * 1e6,
            window * 1e3
        )));
    }
    match (0..last).rev().find(|&k| error[k].abs() > window) {
        None => Ok(time[0]),
        Some(k) => {
            let (e0, e1) = (error[k].abs(), error[k + 1].abs());
            let share = (e0 - window) / (e0 - e1);
            Ok(time[k] + share * (time[k + 1] - time[k]))
        }
    }
}

// READING THE RUNS

fn column(header: &[String], rows: &[Vec<f64>], name: &str, file: &str) -> Result<Vec<f64>> {
    let index = header
        .iter()
        .position(|h| h.eq_ignore_ascii_case(name))
        .ok_or_else(|| Error::new(format!("{file}: no column {name}")))?;
    Ok(rows.iter().map(|r| r[index]).collect())
}

/// The loop gain from the files of the two ac runs, which must share their frequencies.
pub fn read_loop_gain(voltage: &str, current: &str) -> Result<(Vec<f64>, Vec<Complex64>)> {
    let (vh, vr) = read_columns(voltage, "voltage.txt")?;
    let (ch, cr) = read_columns(current, "current.txt")?;
    let frequency = column(&vh, &vr, "frequency", "voltage.txt")?;
    let other = column(&ch, &cr, "frequency", "current.txt")?;
    if frequency.len() != other.len()
        || frequency
            .iter()
            .zip(&other)
            .any(|(a, b)| (a - b).abs() > 1e-6 * a.abs())
    {
        return Err(Error::new(
            "the voltage and current runs do not share their frequencies",
        ));
    }
    let pair = |header: &[String], rows: &[Vec<f64>], name: &str, file: &str| {
        let re = column(header, rows, &format!("{name}_re"), file)?;
        let im = column(header, rows, &format!("{name}_im"), file)?;
        Ok::<Vec<Complex64>, Error>(
            re.into_iter()
                .zip(im)
                .map(|(r, i)| Complex64::new(r, i))
                .collect(),
        )
    };
    let driven = pair(&vh, &vr, "driven", "voltage.txt")?;
    let gate = pair(&vh, &vr, "gate", "voltage.txt")?;
    let load = pair(&ch, &cr, "load", "current.txt")?;
    let mut gain = Vec::with_capacity(frequency.len());
    for k in 0..frequency.len() {
        if gate[k].norm() == 0.0 || load[k].norm() == 0.0 {
            return Err(Error::new(format!(
                "the gate side carries nothing at {} Hz",
                frequency[k]
            )));
        }
        let tv = -driven[k] / gate[k];
        let ti = (Complex64::new(1.0, 0.0) - load[k]) / load[k];
        gain.push(double_injection(tv, ti));
    }
    Ok((frequency, gain))
}

/// The settling time of one transient's file.
pub fn read_settling(text: &str, window: f64) -> Result<f64> {
    let (header, rows) = read_columns(text, "settle.txt")?;
    let time = column(&header, &rows, "time", "settle.txt")?;
    let error = column(&header, &rows, "error", "settle.txt")?;
    settling_time(&time, &error, window)
}

// THE BENCH

/// What the loop bench found at one point.
#[derive(Clone, Debug)]
pub struct Figures {
    pub margin: Margin,
    pub settle_s: Vec<(f64, f64)>, // (initial level of the servo's node, settling time)
}

impl Figures {
    pub fn settle_s(&self) -> f64 {
        self.settle_s
            .iter()
            .map(|(_, t)| *t)
            .fold(f64::NEG_INFINITY, f64::max)
    }
}

/// Inputs of one run of the bench, as signoff gives them.
#[derive(Clone, Debug)]
pub struct Inputs {
    pub netlist: PathBuf,
    pub header: PathBuf,
    pub folder: PathBuf,
    pub vdd: f64,
}

/// The loop gain through the break and the settling from both initial states, each run in a
/// folder of its own under the bench's folder.
pub fn run(inputs: &Inputs, probe: &Probe, simulator: &Simulator) -> Result<Figures> {
    let netlist = std::fs::read_to_string(&inputs.netlist)
        .map_err(|err| Error::new(format!("{}: {err}", inputs.netlist.display())))?;
    let in_file = |err: Error| Error::new(format!("{}: {err}", inputs.netlist.display()));
    let cell = Subcircuit::find(&netlist, &probe.cell).map_err(in_file)?;
    let ports = crate::netlist::lna::PORTS;
    if cell.ports.join(" ") != ports {
        return Err(in_file(Error::new(format!(
            "{} has the ports {}, where the bench needs {ports}",
            probe.cell,
            cell.ports.join(" ")
        ))));
    }
    let open = open_cell(&cell, probe).map_err(in_file)?;
    for net in [&probe.servo, &probe.reference] {
        if !cell.has_net(net) {
            return Err(Error::new(format!(
                "{}: {} has no net {net}",
                inputs.netlist.display(),
                probe.cell
            )));
        }
    }
    if !(inputs.vdd > 0.0 && inputs.vdd.is_finite()) {
        return Err(Error::new(format!(
            "vdd of {} V is not positive",
            inputs.vdd
        )));
    }

    // LOOP GAIN
    let deck = loop_deck(&inputs.header, &inputs.netlist, &open, probe);
    let ac = simulator.run(&inputs.folder.join("loop_gain"), "loop_gain", &deck)?;
    let (frequency, gain) = read_loop_gain(&ac.output("voltage.txt")?, &ac.output("current.txt")?)?;
    let margin = phase_margin(&frequency, &gain)?;

    // SETTLING
    let mut settle_s = Vec::new();
    for (label, start_v) in [("low", 0.0), ("high", inputs.vdd)] {
        let deck = settle_deck(&inputs.header, &inputs.netlist, probe, inputs.vdd, start_v);
        let name = format!("settle_{label}");
        let tran = simulator.run(&inputs.folder.join(&name), &name, &deck)?;
        let time = read_settling(&tran.output("settle.txt")?, probe.window_v).map_err(|err| {
            Error::new(format!("{name} ({} from {start_v} V): {err}", probe.servo))
        })?;
        settle_s.push((start_v, time));
    }
    Ok(Figures { margin, settle_s })
}

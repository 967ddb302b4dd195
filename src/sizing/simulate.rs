use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Duration;

use serde::{Deserialize, Serialize};

use super::rules::{greatest, least, HEADROOM_MV};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spice::{figure, Simulator};
use crate::tables::CornerPoint;

/// The op bench's figures at one point, from ngspice on the schematic.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Simulated {
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub idd_ma: f64,
    pub out_error_mv: f64, // out minus vref
    pub headroom_mv: f64,  // least Vds - Vdsat
    pub least_device: String,
}

fn at(corner: &str, vdd: f64, temp: f64) -> String {
    format!("{corner}, {vdd} V, {temp} C")
}

impl Simulated {
    pub fn point(&self) -> String {
        at(&self.corner, self.vdd, self.temp)
    }
}

/// The op bench at one point: the corner libraries, the LNA's netlist, then the bench without
/// its title line.
pub fn op_deck(point: &CornerPoint, kit: &Kit, netlist: &str, bench: &str) -> String {
    let mut deck = String::new();
    let _ = writeln!(
        deck,
        "lna op at {}, res {}, cap {}",
        at(&point.corner, point.vdd, point.temp),
        point.res,
        point.cap
    );
    let _ = writeln!(
        deck,
        ".lib {} {}",
        kit.mos_library,
        kit.mos_section(&point.process)
    );
    let _ = writeln!(deck, ".lib {} res_{}", kit.res_library, point.res);
    let _ = writeln!(deck, ".lib {} cap_{}", kit.cap_library, point.cap);
    let _ = writeln!(deck, ".temp {}\n.param vdd={}", point.temp, point.vdd);
    deck.push_str(netlist);
    if !netlist.ends_with('\n') {
        deck.push('\n');
    }
    for line in bench.lines().skip(1) {
        let _ = writeln!(deck, "{line}");
    }
    deck
}

/// Reads the op bench's figures from its log; a figure that is missing, repeated or not a
/// number fails the point.
pub fn parse_op(log: &str, point: &CornerPoint) -> Result<Simulated> {
    let run = format!("op at {}", at(&point.corner, point.vdd, point.temp));
    let devices: Vec<&str> = log
        .lines()
        .filter_map(|line| line.trim().strip_prefix("headroom set by "))
        .map(str::trim)
        .collect();
    let least_device = match devices.as_slice() {
        [device] if !device.is_empty() && !device.contains(char::is_whitespace) => {
            device.to_ascii_uppercase()
        }
        _ => {
            return Err(Error::new(format!(
                "{run}: the log does not name the device that sets the headroom"
            )))
        }
    };
    Ok(Simulated {
        corner: point.corner.clone(),
        vdd: point.vdd,
        temp: point.temp,
        idd_ma: figure(log, "idd_ma", &run)?,
        out_error_mv: figure(log, "out_error_mv", &run)?,
        headroom_mv: figure(log, "headroom_mv", &run)?,
        least_device: least_device
            .strip_prefix('X')
            .unwrap_or(&least_device)
            .to_string(),
    })
}

/// Runs the op bench at every point, at most `workers` runs at a time, each in a folder of its
/// own under `folder`. The first point that cannot run fails the whole check.
pub fn simulate(
    points: &[CornerPoint],
    kit: &Kit,
    netlist: &str,
    bench: &str,
    folder: &Path,
    workers: usize,
) -> Result<Vec<Simulated>> {
    let simulator = Simulator::new(kit, Duration::from_secs(120))?;
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<Simulated>>>> = Mutex::new(vec![None; points.len()]);
    std::thread::scope(|scope| {
        for _ in 0..workers.clamp(1, points.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(point) = points.get(index) else {
                    break;
                };
                let name = format!("{}_{}_{}", point.corner, point.vdd, point.temp);
                let deck = op_deck(point, kit, netlist, bench);
                let result = simulator
                    .run(&folder.join(&name), "op", &deck)
                    .map_err(|err| {
                        Error::new(format!(
                            "op at {}: {}",
                            at(&point.corner, point.vdd, point.temp),
                            err.message()
                        ))
                    })
                    .and_then(|run| parse_op(&run.log, point));
                if let Ok(mut slots) = results.lock() {
                    slots[index] = Some(result);
                }
            });
        }
    });
    let slots = results
        .into_inner()
        .map_err(|_| Error::new("an op worker stopped"))?;
    slots
        .into_iter()
        .zip(points)
        .map(|(slot, point)| {
            slot.unwrap_or_else(|| {
                Err(Error::new(format!(
                    "op at {}: the run did not report",
                    at(&point.corner, point.vdd, point.temp)
                )))
            })
        })
        .collect()
}

/// Why the schematic is refused: a point under the headroom rule or over the current limit;
/// None when every point passes.
pub fn op_refusal(simulated: &[Simulated], current_limit_ma: f64) -> Option<String> {
    let mut reasons = Vec::new();
    match least(simulated, |s| s.headroom_mv) {
        None => reasons.push("no point was simulated".to_string()),
        Some(s) if s.headroom_mv.is_nan() || s.headroom_mv < HEADROOM_MV => reasons.push(format!(
            "op at {}: headroom_mv {:.2} on {}, under {HEADROOM_MV} mV",
            s.point(),
            s.headroom_mv,
            s.least_device
        )),
        Some(_) => {}
    }
    match greatest(simulated, |s| s.idd_ma) {
        None => {}
        Some(s) if s.idd_ma.is_nan() || s.idd_ma > current_limit_ma => reasons.push(format!(
            "op at {}: idd_ma {:.3} drawn through Vdd, over {current_limit_ma} mA",
            s.point(),
            s.idd_ma
        )),
        Some(_) => {}
    }
    (!reasons.is_empty()).then(|| reasons.join("; "))
}

/// The worst headroom with its device and point, the largest supply current and the range of
/// out's error, on one line.
pub fn op_summary(simulated: &[Simulated]) -> Option<String> {
    let low = least(simulated, |s| s.headroom_mv)?;
    let high = greatest(simulated, |s| s.idd_ma)?;
    let least_error = least(simulated, |s| s.out_error_mv)?.out_error_mv;
    let greatest_error = greatest(simulated, |s| s.out_error_mv)?.out_error_mv;
    Some(format!(
        "op on the schematic at {} points: least headroom {:.2} mV ({} at {}), largest idd {:.3} mA (at {}), out error {:+.2} to {:+.2} mV",
        simulated.len(),
        low.headroom_mv,
        low.least_device,
        low.point(),
        high.idd_ma,
        high.point(),
        least_error,
        greatest_error
    ))
}

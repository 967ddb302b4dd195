use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::sizing::{Device, Kind, Sizing};

use super::micrometres;

pub const PORTS: &str = "in out ibias vdd vss";

/// One place of the circuit: transistors list drain, gate and source, resistors and MIM
/// capacitors their two ends, and MOS capacitors their gate alone.
struct Place {
    name: &'static str,
    kind: Kind,
    nets: &'static [&'static str],
}

const fn place(name: &'static str, kind: Kind, nets: &'static [&'static str]) -> Place {
    Place { name, kind, nets }
}

use Kind::{Cmim, Nmos, NmosCap, Pmos, PmosCap, Rppd};

// The ibias diode also holds the gate line of M4, MR and MBN.
const CIRCUIT: &[Place] = &[
    // BIAS FROM IBIAS
    place("MB", Pmos, &["ibias", "ibias", "vdd"]),
    place("CB", PmosCap, &["ibias"]),
    // MATCHING STAGE
    place("M4", Pmos, &["y", "ibias", "vdd"]),
    place("M1", Nmos, &["y", "in", "vss"]),
    place("RF", Rppd, &["y", "in"]),
    // AUXILIARY PATH
    place("M2", Nmos, &["c", "in", "vss"]),
    place("M2C", Nmos, &["out", "vcas", "c"]),
    // Y PATH
    place("M3", Nmos, &["d3", "y", "vss"]),
    place("M6", Pmos, &["d3", "d3", "vdd"]),
    place("M7", Pmos, &["out", "d3", "vdd"]),
    // INJECTOR
    place("M5", Pmos, &["out", "g5", "s5"]),
    place("R5", Rppd, &["vdd", "s5"]),
    place("M5D", Pmos, &["d5", "g5", "s5d"]),
    place("R5D", Rppd, &["vdd", "s5d"]),
    place("MT", Nmos, &["d5", "d5", "g5"]),
    place("RT", Rppd, &["g5", "vss"]),
    place("CT", Cmim, &["d5", "g5"]),
    place("C5", PmosCap, &["g5"]),
    // SERVO
    // MF sinks a fixed share of the diode's current from the cascode bias line, so that MS
    // trims only the rest and the loop's gain falls to a stable crossing.
    place("MF", Nmos, &["d5", "nb", "vss"]),
    place("MS", Nmos, &["d5", "ns", "vss"]),
    place("MSA", Nmos, &["oa", "vref", "tail"]),
    place("MSB", Nmos, &["ns", "vcm", "tail"]),
    place("MSLA", Pmos, &["oa", "oa", "vdd"]),
    place("MSLB", Pmos, &["ns", "oa", "vdd"]),
    place("RST", Rppd, &["tail", "vss"]),
    place("CS", Cmim, &["ns", "vss"]),
    // LOAD
    place("RL", Rppd, &["out", "vcm"]),
    place("CL", NmosCap, &["vcm"]),
    // VREF
    place("MR", Pmos, &["vref", "ibias", "vdd"]),
    place("RR", Rppd, &["vref", "vss"]),
    place("CR", NmosCap, &["vref"]),
    // CASCODE BIAS
    place("MBN", Pmos, &["nb", "ibias", "vdd"]),
    place("MND", Nmos, &["nb", "nb", "vss"]),
    place("MNC", Nmos, &["pc", "nb", "vss"]),
    place("MPC", Pmos, &["pc", "pc", "vdd"]),
    place("MC", Pmos, &["vcas", "pc", "vdd"]),
    place("CPC", PmosCap, &["pc"]),
    place("CNB", NmosCap, &["nb"]),
    place("RC", Rppd, &["vcas", "vcr"]),
    place("MCR", Nmos, &["vcr", "vcr", "vss"]),
    place("CC", NmosCap, &["vcas"]),
];

/// The names of the transistors of the LNA, in the order of the netlist.
pub fn transistors() -> Vec<&'static str> {
    CIRCUIT
        .iter()
        .filter(|p| matches!(p.kind, Nmos | Pmos))
        .map(|p| p.name)
        .collect()
}

/// The schematic of the whole LNA from a sizing; `origin` names the sizing file in messages.
pub fn lna_spice(sizing: &Sizing, kit: &Kit, origin: &str) -> Result<String> {
    let fail = |message: String| Error::new(format!("{origin}: {message}"));
    for device in &sizing.devices {
        if !CIRCUIT.iter().any(|p| p.name == device.name) {
            return Err(fail(format!("{} is no device of the LNA", device.name)));
        }
        if sizing
            .devices
            .iter()
            .filter(|d| d.name == device.name)
            .count()
            > 1
        {
            return Err(fail(format!("{} is given more than once", device.name)));
        }
    }

    let mut text = String::new();
    text.push_str(&format!(
        "* lna: noise-cancelling LNA, written by wellmatch netlist from {origin}\n"
    ));
    text.push_str(&format!(".subckt lna {PORTS}\n"));
    for place in CIRCUIT {
        let device = sizing
            .device(place.name)
            .ok_or_else(|| fail(format!("no device {}", place.name)))?;
        if device.kind != place.kind {
            return Err(fail(format!(
                "{} is a {:?}, where the LNA needs a {:?}",
                place.name, device.kind, place.kind
            )));
        }
        let line = instance(place, device, kit).map_err(|e| fail(e.message().to_string()))?;
        text.push_str(&line);
        text.push('\n');
    }
    text.push_str(".ends lna\n");
    Ok(text)
}

fn instance(place: &Place, device: &Device, kit: &Kit) -> Result<String> {
    let name = place.name;
    let nets = place.nets.join(" ");
    Ok(match place.kind {
        Nmos => format!("X{name} {nets} vss {} {}", kit.nmos_model, mos(device)?),
        Pmos => format!("X{name} {nets} vdd {} {}", kit.pmos_model, mos(device)?),
        NmosCap => format!(
            "X{name} vss {nets} vss vss {} {}",
            kit.nmos_model,
            mos(device)?
        ),
        PmosCap => format!(
            "X{name} vdd {nets} vdd vdd {} {}",
            kit.pmos_model,
            mos(device)?
        ),
        Rppd => {
            let width = field(device, "width_um", device.width_um)?;
            let ohm = field(device, "ohm", device.ohm)?;
            let length = kit
                .rppd
                .length_nm(ohm, width)
                .map_err(|e| Error::new(format!("{name}: {}", e.message())))?;
            if let Some(given) = device.length_um {
                if (given * 1000.0 - length as f64).abs() > 1.0 {
                    return Err(Error::new(format!(
                        "{name}: length_um {given} does not give {ohm} ohm, which needs {}",
                        micrometres(length)
                    )));
                }
            }
            format!(
                "X{name} {nets} vss {} w={} l={} b=0",
                kit.rppd.model,
                micrometres(nanometres(width)),
                micrometres(length)
            )
        }
        Cmim => {
            let width = field(device, "width_um", device.width_um)?;
            let length = field(device, "length_um", device.length_um)?;
            format!(
                "X{name} {nets} {} w={} l={}",
                kit.cmim_model,
                micrometres(nanometres(width)),
                micrometres(nanometres(length))
            )
        }
    })
}

/// The size of a kit transistor: total width, length and fingers.
fn mos(device: &Device) -> Result<String> {
    let name = &device.name;
    let length = field(device, "l_um", device.l_um)?;
    let fingers = device
        .fingers
        .filter(|f| *f > 0)
        .ok_or_else(|| Error::new(format!("{name} has no finger count above zero")))?;
    let finger = nanometres(field(device, "finger_width_um", device.finger_width_um)?);
    let width = finger * fingers as i64;
    if let Some(given) = device.w_um {
        if nanometres(given) != width {
            return Err(Error::new(format!(
                "{name}: w_um {given} is not {fingers} fingers of {}",
                micrometres(finger)
            )));
        }
    }
    Ok(format!(
        "w={} l={} ng={fingers}",
        micrometres(width),
        micrometres(nanometres(length))
    ))
}

fn field(device: &Device, key: &str, value: Option<f64>) -> Result<f64> {
    match value {
        Some(v) if v > 0.0 && v.is_finite() => Ok(v),
        Some(v) => Err(Error::new(format!("{}: {key} is {v}", device.name))),
        None => Err(Error::new(format!("{} has no {key}", device.name))),
    }
}

fn nanometres(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

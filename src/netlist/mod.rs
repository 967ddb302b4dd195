pub mod lna;

use crate::cells::array::ArraySpec;
use crate::layout::tiler::Placement;

/// Formats nanometres as a SPICE length in micrometres.
pub fn micrometres(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// The schematic of a matched array: one kit device per array device with its total width and
/// finger count, and the dummy fingers of the placement as one device with every terminal on
/// the source.
pub fn array_spice(spec: &ArraySpec, placement: &Placement, origin: &str) -> String {
    let kit = &spec.kit;
    let dummies = placement.dummy_fingers();
    let length = micrometres(kit.nmos_min_length);
    let mut text = String::new();
    text.push_str(&format!(
        "* {}: matched nmos array, written by wellmatch netlist from {origin}\n",
        spec.cell
    ));
    text.push_str(&format!(
        ".subckt {} {}\n",
        spec.cell,
        spec.ports().join(" ")
    ));
    for device in &spec.devices {
        text.push_str(&format!(
            "X{} {} {} {} {} {} w={} l={} ng={}\n",
            device.name,
            device.drain,
            device.gate,
            spec.source,
            spec.source,
            kit.nmos_model,
            micrometres(spec.finger_width * device.fingers as i64),
            length,
            device.fingers
        ));
    }
    if dummies > 0 {
        let s = &spec.source;
        text.push_str(&format!(
            "XDUMMY {s} {s} {s} {s} {} w={} l={} ng={}\n",
            kit.nmos_model,
            micrometres(spec.finger_width * dummies as i64),
            length,
            dummies
        ));
    }
    text.push_str(&format!(".ends {}\n", spec.cell));
    text
}

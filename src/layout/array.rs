use crate::cells::array::ArraySpec;
use crate::cells::finger::Finger;
use crate::error::{Error, Result};
use crate::geometry::{Cell, Rect};
use crate::kit::Kit;
use crate::layout::tiler::{self, Placement, Slot};

/// Spacing choices of the array, in nanometres, each at or above the rule it serves.
struct Plan {
    ring_width: i64,
    ring_gap_x: i64,
    tie_height: i64,
    tie_gap: i64,
    tie_inset: i64,
    track_space: i64,
    track_min_width: i64,
    gate_track_width: i64,
    gate_track_offset: i64,
    row_gap: i64,
    strap_width: i64,
    strap_pitch: i64,
}

impl Plan {
    fn new(kit: &Kit) -> Plan {
        let r = &kit.rules;
        let cont_with_activ = r.cont_size.value + 2 * r.activ_encloses_cont.value;
        Plan {
            ring_width: 400,
            // pSD of the ring keeps pSD.d from the n+ fingers, with margin
            ring_gap_x: 500,
            tie_height: cont_with_activ,
            // pSD of the tie keeps pSD.j from the gates, and poly keeps Gat.d from the tie
            tie_gap: 400,
            tie_inset: 300,
            track_space: 300,
            track_min_width: r.via1_size.value + 2 * r.metal_endcap_via.value + 10,
            gate_track_width: 300,
            gate_track_offset: 500,
            row_gap: 500,
            strap_width: 400,
            strap_pitch: 1500,
        }
    }
}

/// Where a device's fingers were drawn: gate centres in x and Activ centres in y, in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct FingerPlace {
    pub device: usize,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct ArrayLayout {
    pub unit: Cell,
    pub top: Cell,
    pub placement: Placement,
    pub finger: Finger,
    pub boundary: Rect,
    /// The inner edge of the guard ring.
    pub inside: Rect,
    pub fingers: Vec<FingerPlace>,
    pub dummies: usize,
}

impl ArrayLayout {
    pub fn area_um2(&self) -> f64 {
        self.boundary.area() as f64 / 1e6
    }
}

/// The slots of a matched array, shared by its drawing and its schematic.
pub fn placement(spec: &ArraySpec) -> Result<Placement> {
    let plan = Plan::new(&spec.kit);
    let finger = Finger::new(&spec.kit, spec.finger_width)?;
    let names: Vec<&str> = spec.devices.iter().map(|d| d.name.as_str()).collect();
    let pairs: Vec<usize> = spec.devices.iter().map(|d| d.fingers / 2).collect();

    // Row pitch for the centroid metric; exact heights follow from the tracks.
    let pitch_y_estimate = finger.width + plan.tie_height + plan.tie_gap + 2000;
    tiler::place(
        &names,
        &pairs,
        spec.rows,
        2 * finger.pitch,
        pitch_y_estimate,
    )
    .map_err(|err| Error::new(format!("{}: {}", spec.cell, err.message())))
}

/// Draws a matched nmos array: common-centroid rows of finger pairs with a dummy finger at
/// each row end, a substrate tie row under every row, a closed p+ guard ring, Metal2 tracks
/// per net and Metal3 straps to the pins.
pub fn draw_array(spec: &ArraySpec) -> Result<ArrayLayout> {
    let kit = &spec.kit;
    let l = &kit.layers;
    let r = &kit.rules;
    let plan = Plan::new(kit);
    let finger = Finger::new(kit, spec.finger_width)?;
    let cont = r.cont_size.value;
    let via = r.via1_size.value;
    let source = spec.source.as_str();

    let gate_nets = |row: &[Slot]| -> Vec<String> {
        let mut nets = vec![source.to_string()];
        for slot in row {
            if let Slot::Device(d) = slot {
                if !nets.contains(&spec.devices[*d].gate) {
                    nets.push(spec.devices[*d].gate.clone());
                }
            }
        }
        nets
    };
    let drain_nets = |row: &[Slot]| -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for slot in row {
            if let Slot::Device(d) = slot {
                if !nets.contains(&spec.devices[*d].drain) {
                    nets.push(spec.devices[*d].drain.clone());
                }
            }
        }
        nets
    };

    let placement = placement(spec)?;

    let gates = 2 * placement.columns + 2;
    let activ_width = 2 * finger.activ_overhang + gates as i64 * finger.pitch;

    // Interior of the ring, lower left at the origin.
    let xi0 = 0;
    let x_activ = xi0 + plan.ring_gap_x;
    let xi1 = x_activ + activ_width + plan.ring_gap_x;
    let column_x = |k: usize| x_activ + finger.activ_overhang + k as i64 * finger.pitch;
    let gate_x = |g: usize| column_x(g) + finger.pitch / 2;

    let unit_name = format!("{}_finger", spec.cell);
    let unit = finger.cell(kit, &unit_name);
    let mut top = Cell::new(&spec.cell);
    let mut fingers = Vec::new();
    let mut dummies = 0;
    let (_, strip_y1) = finger.strip_span(kit);

    // Tracks of each net, for the straps: (net, y0, y1).
    let mut tracks: Vec<(String, i64, i64)> = Vec::new();
    let mut y_base = plan.tie_inset;

    // Every row gets the same number of gate tracks, so rows sit at one pitch.
    let track_rows = placement
        .slots
        .iter()
        .map(|row| gate_nets(row).len())
        .max()
        .unwrap_or(1);

    for (row_index, row) in placement.slots.iter().enumerate() {
        let y_activ = y_base + plan.tie_height + plan.tie_gap;

        // SUBSTRATE TIE ROW
        let tie = Rect::new(
            xi0 + plan.tie_inset,
            y_base,
            xi1 - plan.tie_inset,
            y_base + plan.tie_height,
        );
        top.add(l.activ, tie);
        let psd_bottom = if row_index == 0 {
            0
        } else {
            tie.y0 - r.psd_encloses_pactiv.value
        };
        top.add(
            l.psd,
            Rect::new(xi0, psd_bottom, xi1, tie.y1 + r.psd_encloses_pactiv.value),
        );
        for x in contact_positions(kit, tie.x0, tie.x1, r.activ_encloses_cont.value) {
            top.add(l.cont, Rect::centred(x, (tie.y0 + tie.y1) / 2, cont, cont));
        }
        top.add(
            l.metal1,
            Rect::new(
                xi0 - plan.ring_width / 2,
                tie.y0,
                xi1 + plan.ring_width / 2,
                tie.y1,
            ),
        );

        // FINGERS
        let gate_net = |g: usize| -> String {
            if g == 0 || g == gates - 1 {
                return source.to_string();
            }
            match row[(g - 1) / 2] {
                Slot::Device(d) => spec.devices[d].gate.clone(),
                Slot::Dummy => source.to_string(),
            }
        };
        let column_net = |k: usize| -> String {
            if k >= 2 && k % 2 == 0 && k <= 2 * placement.columns {
                if let Slot::Device(d) = row[(k - 2) / 2] {
                    return spec.devices[d].drain.clone();
                }
            }
            source.to_string()
        };
        for g in 0..gates {
            top.place(&unit_name, column_x(g), y_activ);
            let owner = if g == 0 || g == gates - 1 {
                Slot::Dummy
            } else {
                row[(g - 1) / 2]
            };
            match owner {
                Slot::Device(d) => fingers.push(FingerPlace {
                    device: d,
                    x: gate_x(g),
                    y: y_activ + finger.width / 2,
                }),
                Slot::Dummy => dummies += 1,
            }
        }

        // SOURCES DOWN TO THE TIE ROW
        for k in 0..=gates {
            if column_net(k) == source {
                let x = column_x(k);
                top.add(
                    l.metal1,
                    Rect::new(
                        x - finger.strip_width / 2,
                        tie.y0 + plan.tie_height / 2,
                        x + finger.strip_width / 2,
                        y_activ + strip_y1,
                    ),
                );
            }
        }

        // DRAIN TRACKS OVER THE FINGERS
        let drains = drain_nets(row);
        let span_y0 = y_activ + finger.contact_margin;
        let span = finger.width - 2 * finger.contact_margin;
        let count = drains.len() as i64;
        let track_width = if count == 0 {
            0
        } else {
            kit.snap_down((span - (count - 1) * plan.track_space) / count)
        };
        if count > 0 && track_width < plan.track_min_width {
            return Err(Error::new(format!(
                "{}: a finger of {} um leaves {} nm for each of {} drain tracks in row {}; {} nm are needed",
                spec.cell,
                spec.finger_width as f64 / 1000.0,
                track_width,
                count,
                row_index,
                plan.track_min_width
            )));
        }
        for (i, net) in drains.iter().enumerate() {
            let y0 = span_y0 + i as i64 * (track_width + plan.track_space);
            let y1 = y0 + track_width;
            top.add(l.metal2, Rect::new(x_activ, y0, x_activ + activ_width, y1));
            tracks.push((net.clone(), y0, y1));
            for k in 0..=gates {
                if &column_net(k) == net {
                    for y in via_positions(
                        kit,
                        y0,
                        y1,
                        via,
                        r.via1_space.value,
                        r.metal_endcap_via.value,
                    ) {
                        top.add(l.via1, Rect::centred(column_x(k), y, via, via));
                    }
                }
            }
        }

        // GATE TRACKS ABOVE THE FINGERS
        let gate_tracks = gate_nets(row);
        let first = y_activ + finger.width + plan.gate_track_offset;
        for (i, net) in gate_tracks.iter().enumerate() {
            let y0 = first + i as i64 * (plan.gate_track_width + plan.track_space);
            let y1 = y0 + plan.gate_track_width;
            let centre = (y0 + y1) / 2;
            if net == source {
                // The dummies' gate track lands on the guard ring at both sides.
                let ring_x = [xi0 - plan.ring_width / 2, xi1 + plan.ring_width / 2];
                let reach = via / 2 + r.metal_endcap_via.value;
                top.add(
                    l.metal2,
                    Rect::new(ring_x[0] - reach, y0, ring_x[1] + reach, y1),
                );
                for x in ring_x {
                    top.add(l.via1, Rect::centred(x, centre, via, via));
                }
            } else {
                top.add(l.metal2, Rect::new(x_activ, y0, x_activ + activ_width, y1));
                tracks.push((net.clone(), y0, y1));
            }
            for g in 0..gates {
                if &gate_net(g) == net {
                    let x = gate_x(g);
                    let stub_top = centre + via / 2 + r.metal1_endcap_via1.value;
                    top.add(
                        l.metal1,
                        Rect::new(
                            x - finger.strip_width / 2,
                            y_activ + finger.width + finger.gate_metal_y0,
                            x + finger.strip_width / 2,
                            stub_top,
                        ),
                    );
                    top.add(l.via1, Rect::centred(x, centre, via, via));
                }
            }
        }
        let row_top = first + track_rows as i64 * (plan.gate_track_width + plan.track_space)
            - plan.track_space;
        y_base = row_top + plan.row_gap;
    }

    // GUARD RING
    let yi0 = 0;
    let yi1 = y_base;
    let w = plan.ring_width;
    let sides = [
        Rect::new(xi0 - w, yi0 - w, xi1 + w, yi0),
        Rect::new(xi0 - w, yi1, xi1 + w, yi1 + w),
        Rect::new(xi0 - w, yi0, xi0, yi1),
        Rect::new(xi1, yi0, xi1 + w, yi1),
    ];
    let enclose = r.psd_encloses_pactiv.value;
    for (i, side) in sides.iter().enumerate() {
        top.add(l.activ, *side);
        top.add(l.metal1, *side);
        top.add(l.psd, side.grown(enclose));
        let centre_x = (side.x0 + side.x1) / 2;
        let centre_y = (side.y0 + side.y1) / 2;
        if i < 2 {
            for x in contact_positions(kit, side.x0, side.x1, r.activ_encloses_cont.value) {
                top.add(l.cont, Rect::centred(x, centre_y, cont, cont));
            }
        } else {
            // Clear of the contacts in the top and bottom sides.
            let margin = (r.cont_space.value - (w - cont) / 2).max(r.activ_encloses_cont.value);
            for y in contact_positions(kit, side.y0, side.y1, margin) {
                top.add(l.cont, Rect::centred(centre_x, y, cont, cont));
            }
        }
    }
    let boundary = Rect::new(
        xi0 - w - enclose,
        yi0 - w - enclose,
        xi1 + w + enclose,
        yi1 + w + enclose,
    );
    top.add(l.boundary, boundary);

    // STRAPS TO THE PINS
    let ports = spec.ports();
    let strapped: Vec<&String> = ports.iter().filter(|p| p.as_str() != source).collect();
    let middle = (xi0 + xi1) / 2;
    for (i, net) in strapped.iter().enumerate() {
        let offset = (2 * i as i64 - (strapped.len() as i64 - 1)) * plan.strap_pitch / 2;
        let x = kit.snap_down(middle + offset);
        let own: Vec<&(String, i64, i64)> = tracks.iter().filter(|(n, _, _)| n == *net).collect();
        let Some(lowest) = own.iter().map(|(_, y0, _)| *y0).min() else {
            return Err(Error::new(format!(
                "{}: net {net} has no track to strap",
                spec.cell
            )));
        };
        let strap = Rect::new(
            x - plan.strap_width / 2,
            lowest,
            x + plan.strap_width / 2,
            boundary.y1,
        );
        top.add(l.metal3, strap);
        top.add(l.metal3_pin, strap);
        let label_y = yi1 + w / 2;
        top.label(l.metal3_pin, net, x, label_y);
        top.label(l.metal3_text, net, x, label_y);
        for (_, y0, y1) in own {
            for y in via_positions(
                kit,
                *y0,
                *y1,
                via,
                r.via_space.value,
                r.metal_endcap_via.value,
            ) {
                top.add(l.via2, Rect::centred(x, y, via, via));
            }
        }
    }

    // ARRAY NAME FOR THE LAYOUT CHECK
    top.label(
        l.text,
        &spec.cell,
        xi0 + plan.tie_inset,
        yi0 + plan.tie_inset / 2,
    );

    // SOURCE PIN ON THE RING
    for side in sides {
        top.add(l.metal1_pin, side);
    }
    top.label(l.metal1_pin, source, middle, yi1 + w / 2);
    top.label(l.metal1_text, source, middle, yi1 + w / 2);

    // Lower left of the boundary at the origin.
    let (dx, dy) = (-boundary.x0, -boundary.y0);
    for (_, rect) in top.shapes.iter_mut() {
        *rect = rect.moved(dx, dy);
    }
    for label in top.labels.iter_mut() {
        label.x += dx;
        label.y += dy;
    }
    for instance in top.instances.iter_mut() {
        instance.x += dx;
        instance.y += dy;
    }
    for place in fingers.iter_mut() {
        place.x += dx;
        place.y += dy;
    }
    let boundary = boundary.moved(dx, dy);
    let inside = Rect::new(xi0, yi0, xi1, yi1).moved(dx, dy);

    Ok(ArrayLayout {
        unit,
        top,
        placement,
        finger,
        boundary,
        inside,
        fingers,
        dummies,
    })
}

/// Centres of contacts along [a, b], at the contact pitch and centred, keeping `margin` at both ends.
fn contact_positions(kit: &Kit, a: i64, b: i64, margin: i64) -> Vec<i64> {
    let cont = kit.rules.cont_size.value;
    let pitch = cont + kit.rules.cont_space.value;
    let room = b - a - 2 * margin - cont;
    if room < 0 {
        return Vec::new();
    }
    let count = room / pitch + 1;
    let span = (count - 1) * pitch + cont;
    let start = kit.snap_down(a + (b - a - span) / 2) + cont / 2;
    (0..count).map(|i| start + i * pitch).collect()
}

/// Centres of vias stacked across a horizontal track from y0 to y1.
fn via_positions(kit: &Kit, y0: i64, y1: i64, via: i64, space: i64, endcap: i64) -> Vec<i64> {
    let room = y1 - y0 - 2 * endcap - via;
    let count = if room < 0 {
        1
    } else {
        room / (via + space) + 1
    };
    let span = (count - 1) * (via + space);
    let first = kit.snap_down((y0 + y1) / 2 - span / 2);
    (0..count).map(|i| first + i * (via + space)).collect()
}

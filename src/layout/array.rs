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

/// The doping of a tie row and a guard ring.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tie {
    /// p+ Activ under pSD in the p-substrate, around nmos
    P,
    /// n+ Activ (no pSD) inside NWell, around pmos
    N,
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

/// A cell drawn inside a guard ring, the ring's interior running right from x = 0 and up
/// from y = 0.
pub struct Canvas<'a> {
    kit: &'a Kit,
    plan: Plan,
    right: i64,
    pub top: Cell,
}

impl<'a> Canvas<'a> {
    /// An empty cell whose ring's interior is `width` across.
    pub fn new(kit: &'a Kit, name: &str, width: i64) -> Canvas<'a> {
        Canvas {
            kit,
            plan: Plan::new(kit),
            right: width,
            top: Cell::new(name),
        }
    }

    /// Draws a tie row across the interior with its bottom at `y`, its Metal1 running on into
    /// the ring's sides. The pSD of a `first` p+ row reaches down to the ring's.
    pub fn tie_row(&mut self, tie: Tie, y: i64, first: bool) {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let plan = &self.plan;
        let cont = r.cont_size.value;
        let activ = Rect::new(
            plan.tie_inset,
            y,
            self.right - plan.tie_inset,
            y + plan.tie_height,
        );
        self.top.add(l.activ, activ);
        match tie {
            Tie::P => {
                let enclose = r.psd_encloses_pactiv.value;
                let bottom = if first { 0 } else { activ.y0 - enclose };
                self.top
                    .add(l.psd, Rect::new(0, bottom, self.right, activ.y1 + enclose));
            }
            Tie::N => self
                .top
                .add(l.nwell, activ.grown(r.nwell_encloses_tie.value)),
        }
        for x in contact_positions(kit, activ.x0, activ.x1, r.activ_encloses_cont.value) {
            self.top.add(
                l.cont,
                Rect::centred(x, (activ.y0 + activ.y1) / 2, cont, cont),
            );
        }
        self.top.add(
            l.metal1,
            Rect::new(
                -plan.ring_width / 2,
                activ.y0,
                self.right + plan.ring_width / 2,
                activ.y1,
            ),
        );
    }

    /// Draws a closed guard ring around the interior up to `height`, and returns the outer
    /// edge of its pSD or NWell.
    pub fn guard_ring(&mut self, tie: Tie, height: i64) -> Rect {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let cont = r.cont_size.value;
        let w = self.plan.ring_width;
        let sides = self.ring_sides(height);
        for (i, side) in sides.iter().enumerate() {
            self.top.add(l.activ, *side);
            self.top.add(l.metal1, *side);
            if tie == Tie::P {
                self.top.add(l.psd, side.grown(r.psd_encloses_pactiv.value));
            }
            let centre_x = (side.x0 + side.x1) / 2;
            let centre_y = (side.y0 + side.y1) / 2;
            if i < 2 {
                for x in contact_positions(kit, side.x0, side.x1, r.activ_encloses_cont.value) {
                    self.top.add(l.cont, Rect::centred(x, centre_y, cont, cont));
                }
            } else {
                // Clear of the contacts in the top and bottom sides.
                let margin = (r.cont_space.value - (w - cont) / 2).max(r.activ_encloses_cont.value);
                for y in contact_positions(kit, side.y0, side.y1, margin) {
                    self.top.add(l.cont, Rect::centred(centre_x, y, cont, cont));
                }
            }
        }

        let outer = sides[0].union(&sides[1]);
        match tie {
            Tie::P => outer.grown(r.psd_encloses_pactiv.value),
            Tie::N => {
                let well = outer.grown(r.nwell_encloses_tie.value);
                self.top.add(l.nwell, well);
                well
            }
        }
    }

    /// Bottom, top, left and right side of the guard ring around the interior up to `height`.
    fn ring_sides(&self, height: i64) -> [Rect; 4] {
        let (right, w) = (self.right, self.plan.ring_width);
        [
            Rect::new(-w, -w, right + w, 0),
            Rect::new(-w, height, right + w, height + w),
            Rect::new(-w, 0, 0, height),
            Rect::new(right, 0, right + w, height),
        ]
    }
}

/// One row of the array: its slots, the bottom of its tie and the bottom of its Activ.
struct Row<'a> {
    index: usize,
    slots: &'a [Slot],
    tie_y: i64,
    activ_y: i64,
}

/// What the sections of a matched array share while it is drawn.
struct Drawing<'a> {
    spec: &'a ArraySpec,
    canvas: Canvas<'a>,
    finger: Finger,
    unit: Cell,
    gates: usize,
    activ_x0: i64,
    activ_x1: i64,
    tracks: Vec<(String, i64, i64)>, // each net's Metal2 tracks, for the straps
    fingers: Vec<FingerPlace>,
    dummies: usize,
}

/// Draws a matched nmos array: common-centroid rows of finger pairs with a dummy finger at
/// each row end, a substrate tie row under every row, a closed p+ guard ring, Metal2 tracks
/// per net and Metal3 straps to the pins.
pub fn draw_array(spec: &ArraySpec) -> Result<ArrayLayout> {
    let kit = &spec.kit;
    let plan = Plan::new(kit);
    let finger = Finger::new(kit, spec.finger_width)?;
    let placement = placement(spec)?;

    let gates = 2 * placement.columns + 2;
    let activ_width = 2 * finger.activ_overhang + gates as i64 * finger.pitch;
    let unit = finger.cell(kit, &format!("{}_finger", spec.cell));
    let mut drawing = Drawing {
        spec,
        canvas: Canvas::new(kit, &spec.cell, activ_width + 2 * plan.ring_gap_x),
        finger,
        unit,
        gates,
        activ_x0: plan.ring_gap_x,
        activ_x1: plan.ring_gap_x + activ_width,
        tracks: Vec::new(),
        fingers: Vec::new(),
        dummies: 0,
    };

    // Every row gets the same number of gate tracks, so rows sit at one pitch.
    let track_rows = placement
        .slots
        .iter()
        .map(|slots| drawing.gate_nets(slots).len())
        .max()
        .unwrap_or(1);

    let mut y = plan.tie_inset;
    for (index, slots) in placement.slots.iter().enumerate() {
        let row = Row {
            index,
            slots,
            tie_y: y,
            activ_y: y + plan.tie_height + plan.tie_gap,
        };
        drawing.canvas.tie_row(Tie::P, row.tie_y, index == 0);
        drawing.place_fingers(&row);
        drawing.sources(&row);
        drawing.drain_tracks(&row)?;
        drawing.gate_tracks(&row);
        let row_top = drawing.first_gate_track(&row)
            + track_rows as i64 * (plan.gate_track_width + plan.track_space)
            - plan.track_space;
        y = row_top + plan.row_gap;
    }

    let boundary = drawing.canvas.guard_ring(Tie::P, y);
    drawing.canvas.top.add(kit.layers.boundary, boundary);
    drawing.straps(boundary, y)?;
    drawing.labels_and_pins(y);
    Ok(drawing.moved_to_origin(placement, boundary, y))
}

impl Drawing<'_> {
    fn column_x(&self, k: usize) -> i64 {
        self.activ_x0 + self.finger.activ_overhang + k as i64 * self.finger.pitch
    }

    fn gate_x(&self, g: usize) -> i64 {
        self.column_x(g) + self.finger.pitch / 2
    }

    fn first_gate_track(&self, row: &Row) -> i64 {
        row.activ_y + self.finger.width + self.canvas.plan.gate_track_offset
    }

    /// The slot that gate `g` of a row belongs to; the outermost gates are dummies.
    fn owner(&self, row: &Row, g: usize) -> Slot {
        if g == 0 || g == self.gates - 1 {
            Slot::Dummy
        } else {
            row.slots[(g - 1) / 2]
        }
    }

    fn gate_net(&self, row: &Row, g: usize) -> String {
        match self.owner(row, g) {
            Slot::Device(d) => self.spec.devices[d].gate.clone(),
            Slot::Dummy => self.spec.source.clone(),
        }
    }

    /// The net of contact column `k`: a device's drain between its two gates, else the source.
    fn column_net(&self, row: &Row, k: usize) -> String {
        if k >= 2 && k.is_multiple_of(2) && k <= self.gates - 2 {
            if let Slot::Device(d) = row.slots[(k - 2) / 2] {
                return self.spec.devices[d].drain.clone();
            }
        }
        self.spec.source.clone()
    }

    fn gate_nets(&self, slots: &[Slot]) -> Vec<String> {
        let mut nets = vec![self.spec.source.clone()];
        for slot in slots {
            if let Slot::Device(d) = slot {
                if !nets.contains(&self.spec.devices[*d].gate) {
                    nets.push(self.spec.devices[*d].gate.clone());
                }
            }
        }
        nets
    }

    fn drain_nets(&self, slots: &[Slot]) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for slot in slots {
            if let Slot::Device(d) = slot {
                if !nets.contains(&self.spec.devices[*d].drain) {
                    nets.push(self.spec.devices[*d].drain.clone());
                }
            }
        }
        nets
    }

    // FINGERS
    fn place_fingers(&mut self, row: &Row) {
        for g in 0..self.gates {
            let x = self.column_x(g);
            self.canvas.top.place(&self.unit.name, x, row.activ_y);
            match self.owner(row, g) {
                Slot::Device(device) => self.fingers.push(FingerPlace {
                    device,
                    x: self.gate_x(g),
                    y: row.activ_y + self.finger.width / 2,
                }),
                Slot::Dummy => self.dummies += 1,
            }
        }
    }

    // SOURCES DOWN TO THE TIE ROW
    fn sources(&mut self, row: &Row) {
        let l = &self.canvas.kit.layers;
        let (_, strip_y1) = self.finger.strip_span(self.canvas.kit);
        let half = self.finger.strip_width / 2;
        for k in 0..=self.gates {
            if self.column_net(row, k) == self.spec.source {
                let x = self.column_x(k);
                self.canvas.top.add(
                    l.metal1,
                    Rect::new(
                        x - half,
                        row.tie_y + self.canvas.plan.tie_height / 2,
                        x + half,
                        row.activ_y + strip_y1,
                    ),
                );
            }
        }
    }

    // DRAIN TRACKS OVER THE FINGERS
    fn drain_tracks(&mut self, row: &Row) -> Result<()> {
        let kit = self.canvas.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let via = r.via1_size.value;
        let drains = self.drain_nets(row.slots);
        let span_y0 = row.activ_y + self.finger.contact_margin;
        let span = self.finger.width - 2 * self.finger.contact_margin;
        let count = drains.len() as i64;
        let (space, min_width) = (
            self.canvas.plan.track_space,
            self.canvas.plan.track_min_width,
        );
        let width = if count == 0 {
            0
        } else {
            kit.snap_down((span - (count - 1) * space) / count)
        };
        if count > 0 && width < min_width {
            return Err(Error::new(format!(
                "{}: a finger of {} um leaves {} nm for each of {} drain tracks in row {}; {} nm are needed",
                self.spec.cell,
                self.spec.finger_width as f64 / 1000.0,
                width,
                count,
                row.index,
                min_width
            )));
        }

        for (i, net) in drains.iter().enumerate() {
            let y0 = span_y0 + i as i64 * (width + space);
            let y1 = y0 + width;
            self.canvas
                .top
                .add(l.metal2, Rect::new(self.activ_x0, y0, self.activ_x1, y1));
            self.tracks.push((net.clone(), y0, y1));
            for k in 0..=self.gates {
                if &self.column_net(row, k) != net {
                    continue;
                }
                let x = self.column_x(k);
                let endcap = r.metal_endcap_via.value;
                for y in via_positions(kit, y0, y1, via, r.via1_space.value, endcap) {
                    self.canvas.top.add(l.via1, Rect::centred(x, y, via, via));
                }
            }
        }
        Ok(())
    }

    // GATE TRACKS ABOVE THE FINGERS
    fn gate_tracks(&mut self, row: &Row) {
        let kit = self.canvas.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let via = r.via1_size.value;
        let plan = &self.canvas.plan;
        let first = self.first_gate_track(row);
        for (i, net) in self.gate_nets(row.slots).iter().enumerate() {
            let y0 = first + i as i64 * (plan.gate_track_width + plan.track_space);
            let y1 = y0 + plan.gate_track_width;
            let centre = (y0 + y1) / 2;
            if *net == self.spec.source {
                // The dummies' gate track lands on the guard ring at both sides.
                let ring_x = [
                    -plan.ring_width / 2,
                    self.canvas.right + plan.ring_width / 2,
                ];
                let reach = via / 2 + r.metal_endcap_via.value;
                self.canvas.top.add(
                    l.metal2,
                    Rect::new(ring_x[0] - reach, y0, ring_x[1] + reach, y1),
                );
                for x in ring_x {
                    self.canvas
                        .top
                        .add(l.via1, Rect::centred(x, centre, via, via));
                }
            } else {
                self.canvas
                    .top
                    .add(l.metal2, Rect::new(self.activ_x0, y0, self.activ_x1, y1));
                self.tracks.push((net.clone(), y0, y1));
            }
            for g in 0..self.gates {
                if &self.gate_net(row, g) != net {
                    continue;
                }
                let x = self.gate_x(g);
                let half = self.finger.strip_width / 2;
                let stub_y0 = row.activ_y + self.finger.width + self.finger.gate_metal_y0;
                let stub_y1 = centre + via / 2 + r.metal1_endcap_via1.value;
                self.canvas
                    .top
                    .add(l.metal1, Rect::new(x - half, stub_y0, x + half, stub_y1));
                self.canvas
                    .top
                    .add(l.via1, Rect::centred(x, centre, via, via));
            }
        }
    }

    // STRAPS TO THE PINS
    fn straps(&mut self, boundary: Rect, height: i64) -> Result<()> {
        let kit = self.canvas.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let via = r.via1_size.value;
        let plan = &self.canvas.plan;
        let ports = self.spec.ports();
        let strapped: Vec<&String> = ports.iter().filter(|p| **p != self.spec.source).collect();
        let middle = self.canvas.right / 2;
        for (i, net) in strapped.iter().enumerate() {
            let offset = (2 * i as i64 - (strapped.len() as i64 - 1)) * plan.strap_pitch / 2;
            let x = kit.snap_down(middle + offset);
            let own: Vec<&(String, i64, i64)> =
                self.tracks.iter().filter(|(n, _, _)| n == *net).collect();
            let Some(lowest) = own.iter().map(|(_, y0, _)| *y0).min() else {
                return Err(Error::new(format!(
                    "{}: net {net} has no track to strap",
                    self.spec.cell
                )));
            };
            let half = plan.strap_width / 2;
            let strap = Rect::new(x - half, lowest, x + half, boundary.y1);
            self.canvas.top.add(l.metal3, strap);
            self.canvas.top.add(l.metal3_pin, strap);
            let label_y = height + plan.ring_width / 2;
            self.canvas.top.label(l.metal3_pin, net, x, label_y);
            self.canvas.top.label(l.metal3_text, net, x, label_y);
            for (_, y0, y1) in own {
                let endcap = r.metal_endcap_via.value;
                for y in via_positions(kit, *y0, *y1, via, r.via_space.value, endcap) {
                    self.canvas.top.add(l.via2, Rect::centred(x, y, via, via));
                }
            }
        }
        Ok(())
    }

    fn labels_and_pins(&mut self, height: i64) {
        let l = &self.canvas.kit.layers;
        let plan = &self.canvas.plan;

        // ARRAY NAME FOR THE LAYOUT CHECK
        self.canvas
            .top
            .label(l.text, &self.spec.cell, plan.tie_inset, plan.tie_inset / 2);

        // SOURCE PIN ON THE RING
        for side in self.canvas.ring_sides(height) {
            self.canvas.top.add(l.metal1_pin, side);
        }
        let (x, y) = (self.canvas.right / 2, height + plan.ring_width / 2);
        self.canvas.top.label(l.metal1_pin, &self.spec.source, x, y);
        self.canvas
            .top
            .label(l.metal1_text, &self.spec.source, x, y);
    }

    // LOWER LEFT OF THE BOUNDARY AT THE ORIGIN
    fn moved_to_origin(self, placement: Placement, boundary: Rect, height: i64) -> ArrayLayout {
        let (dx, dy) = (-boundary.x0, -boundary.y0);
        let mut top = self.canvas.top;
        top.translate(dx, dy);
        let mut fingers = self.fingers;
        for place in fingers.iter_mut() {
            place.x += dx;
            place.y += dy;
        }
        ArrayLayout {
            unit: self.unit,
            top,
            placement,
            finger: self.finger,
            boundary: boundary.moved(dx, dy),
            inside: Rect::new(0, 0, self.canvas.right, height).moved(dx, dy),
            fingers,
            dummies: self.dummies,
        }
    }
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

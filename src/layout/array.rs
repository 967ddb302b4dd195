use crate::cells::array::ArraySpec;
use crate::cells::finger::Finger;
use crate::equations::{finger_gate_resistance, Gate};
use crate::error::{Error, Result};
use crate::geometry::{Cell, Rect};
use crate::kit::{CurrentLimit, Kit};
use crate::layout::tiler::{self, Placement, Slot, END_DUMMIES};

/// Every wire and via carries at least 5% more than its share of the drain currents.
pub const CURRENT_MARGIN: f64 = 1.05;

/// Spacing choices of the array, in nanometres, each at or above the rule it serves.
struct Plan {
    ring_width: i64,
    ring_gap_x: i64,
    tie_height: i64,
    tie_clear: i64,
    tie_inset: i64,
    gate_track_width: i64,
    strap_least: i64,
    strap_most: i64,
    strap_step: i64,
    pin_height: i64,
}

impl Plan {
    fn new(kit: &Kit) -> Plan {
        let r = &kit.rules;
        Plan {
            ring_width: 400,
            // pSD of the ring keeps pSD.d from the n+ fingers, with margin
            ring_gap_x: 500,
            tie_height: r.cont_size.value + 2 * r.activ_encloses_cont.value,
            // The tie's Metal1 keeps this far from the gate bus under a row, which halves
            // their coupling against the least space; the tie's Activ still reaches the row.
            tie_clear: 340,
            tie_inset: 300,
            gate_track_width: 300,
            strap_least: 1000,
            strap_most: 16_000,
            strap_step: 250,
            pin_height: 2000,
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

/// The feed of a gate net that carries no drain: the resistance that its strap, Via2 arrays and
/// gate tracks add in series with the gates, against the share of one finger.
#[derive(Clone, Debug, PartialEq)]
pub struct Feed {
    pub net: String,
    pub strap_width: i64,
    pub ohm: f64,
    /// R_finger / N, the gate resistance of the net's fingers in parallel.
    pub share_ohm: f64,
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
    pub feeds: Vec<Feed>,
    /// Metal3 of the straps outside their pin shapes, which the abstract must obstruct.
    pub strap_covers: Vec<Rect>,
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
    let gates: Vec<&str> = spec.devices.iter().map(|d| d.gate.as_str()).collect();

    // Row pitch for finding the outermost slots; exact heights follow from the tracks.
    let pitch_y_estimate = finger.width + plan.tie_height + 2000;
    tiler::place(
        &names,
        &pairs,
        &gates,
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

    /// Draws a tie row across the interior, its Activ from `y` up to `top` and its contacts at
    /// the bottom, under Metal1 that runs on into the ring's sides. The pSD of a `first` p+ row
    /// reaches down to the ring's.
    pub fn tie_row(&mut self, tie: Tie, y: i64, top: i64, first: bool) {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let plan = &self.plan;
        let cont = r.cont_size.value;
        let activ = Rect::new(plan.tie_inset, y, self.right - plan.tie_inset, top);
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
        let centre_y = activ.y0 + plan.tie_height / 2;
        for x in contact_positions(kit, activ.x0, activ.x1, r.activ_encloses_cont.value) {
            self.top.add(l.cont, Rect::centred(x, centre_y, cont, cont));
        }
        self.top.add(
            l.metal1,
            Rect::new(
                -plan.ring_width / 2,
                centre_y - cont / 2,
                self.right + plan.ring_width / 2,
                centre_y + cont / 2,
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

/// What a Metal2 track over the fingers carries.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Source,
    Drain,
    Shield,
}

/// A horizontal Metal2 track over a row's fingers, its height from the row's Activ bottom.
#[derive(Clone, Debug)]
struct Track {
    net: String,
    role: Role,
    width: i64,
    y0: i64,
    current_ma: f64,
}

/// One row of the array: its slots, its gate net, where it sits and its tracks.
struct Row {
    slots: Vec<Slot>,
    gate: String,
    gates: usize,
    lead: usize,  // dummy gates at the left end
    trail: usize, // dummy gates at the right end
    x: i64,       // centre of contact column 0
    y: i64,       // Activ bottom
    tracks: Vec<Track>,
}

/// A Metal2 piece that meets its net's strap, with the current that it brings.
#[derive(Clone, Debug)]
struct Landing {
    net: String,
    rect: Rect,
    current_ma: f64,
}

/// A vertical Metal3 strap.
#[derive(Clone, Debug)]
struct Strap {
    net: String,
    x0: i64,
    width: i64,
}

impl Strap {
    fn x1(&self) -> i64 {
        self.x0 + self.width
    }
}

/// Heights of the parts at a row's gate ends, from its Activ bottom, shared by every row.
#[derive(Default)]
struct Ends {
    via_below: i64, // centre of the Via1s on the gate bus under the Activ
    via_above: i64, // and above it, raised by `raise`
    bus_below: (i64, i64),
    bus_above: (i64, i64),
    track_below: (i64, i64),
    track_above: (i64, i64),
    tie_gap: i64,   // from the tie's Activ top to the row's Activ
    tie_depth: i64, // from the tie's Activ bottom to the row's Activ
}

/// Draws a matched nmos array: each row one gate net, common-centroid finger pairs with two
/// dummy fingers at each row end, gates contacted at both ends, a substrate tie row under
/// every row and a closed p+ guard ring. Metal2 tracks over the fingers carry each row's
/// source and drain currents, sized from them, to one Metal3 strap per net; a gate net that
/// carries no drain is fed from a strap at the left, as wide as its feed needs.
pub fn draw_array(spec: &ArraySpec) -> Result<ArrayLayout> {
    let finger = Finger::new(&spec.kit, spec.finger_width)?;
    let placement = placement(spec)?;
    let mut drawing = Drawing::new(spec, finger, &placement)?;
    drawing.draw(placement)
}

/// What the sections of a matched array share while it is drawn.
struct Drawing<'a> {
    spec: &'a ArraySpec,
    kit: &'a Kit,
    plan: Plan,
    finger: Finger,
    unit: Cell,
    rows: Vec<Row>,
    ends: Ends,
    height: i64, // the ring's interior
    fed: Vec<String>,
    right_nets: Vec<String>,
    activ_x0: i64,
    activ_width: i64,
    left: Vec<Strap>,
    right: Vec<Strap>,
    landings: Vec<Landing>,
    fingers: Vec<FingerPlace>,
    dummies: usize,
}

impl<'a> Drawing<'a> {
    fn new(spec: &'a ArraySpec, finger: Finger, placement: &Placement) -> Result<Drawing<'a>> {
        let kit = &spec.kit;
        let plan = Plan::new(kit);
        let unit = finger.cell(kit, &format!("{}_finger", spec.cell));
        let ports = spec.ports();
        let is_gate = |net: &String| spec.devices.iter().any(|d| &d.gate == net);
        let is_drain = |net: &String| spec.devices.iter().any(|d| &d.drain == net);
        let fed: Vec<String> = ports
            .iter()
            .filter(|n| is_gate(n) && !is_drain(n))
            .cloned()
            .collect();
        // A drain that is also a gate comes first, so that its tracks, at the gain node, are the
        // shortest; the source follows, then the other drains.
        let mut right_nets: Vec<String> = ports
            .iter()
            .filter(|n| is_drain(n) && is_gate(n))
            .cloned()
            .collect();
        right_nets.push(spec.source.clone());
        right_nets.extend(ports.iter().filter(|n| is_drain(n) && !is_gate(n)).cloned());

        let mut rows = Vec::new();
        for slots in &placement.slots {
            let gate = slots
                .iter()
                .find_map(|s| match s {
                    Slot::Device(d) => Some(spec.devices[*d].gate.clone()),
                    Slot::Dummy => None,
                })
                .ok_or_else(|| Error::new(format!("{}: a row holds no device", spec.cell)))?;
            let gates = 2 * slots.len() + 2 * END_DUMMIES;
            let leading = slots.iter().take_while(|s| **s == Slot::Dummy).count();
            let trailing = slots
                .iter()
                .rev()
                .take_while(|s| **s == Slot::Dummy)
                .count();
            if slots.iter().filter(|s| **s == Slot::Dummy).count() > leading + trailing {
                return Err(Error::new(format!(
                    "{}: a dummy pair lies between devices, where the gate buses would reach it",
                    spec.cell
                )));
            }
            rows.push(Row {
                slots: slots.clone(),
                gate,
                gates,
                lead: END_DUMMIES + 2 * leading,
                trail: END_DUMMIES + 2 * trailing,
                x: 0,
                y: 0,
                tracks: Vec::new(),
            });
        }

        let mut drawing = Drawing {
            spec,
            kit,
            plan,
            finger,
            unit,
            rows,
            ends: Ends::default(),
            height: 0,
            fed,
            right_nets,
            activ_x0: 0,
            activ_width: 0,
            left: Vec::new(),
            right: Vec::new(),
            landings: Vec::new(),
            fingers: Vec::new(),
            dummies: 0,
        };
        drawing.stack_tracks();
        drawing.heights();
        drawing.widths(placement.columns);
        Ok(drawing)
    }

    // CURRENTS

    fn finger_current(&self, device: usize) -> f64 {
        let d = &self.spec.devices[device];
        d.drain_current_ma / d.fingers as f64
    }

    /// The slot that gate `g` of a row belongs to; the end gates are dummies.
    fn owner(&self, row: &Row, g: usize) -> Slot {
        if g < END_DUMMIES || g >= row.gates - END_DUMMIES {
            Slot::Dummy
        } else {
            row.slots[(g - END_DUMMIES) / 2]
        }
    }

    /// The net of contact column `k`: a device's drain between its two gates, else the source.
    fn column_net(&self, row: &Row, k: usize) -> &str {
        if k > END_DUMMIES && k < row.gates - END_DUMMIES && (k - END_DUMMIES) % 2 == 1 {
            if let Slot::Device(d) = row.slots[(k - END_DUMMIES - 1) / 2] {
                return &self.spec.devices[d].drain;
            }
        }
        &self.spec.source
    }

    /// The current through contact column `k`, from the fingers on both sides.
    fn column_current(&self, row: &Row, k: usize) -> f64 {
        [k.checked_sub(1), Some(k)]
            .into_iter()
            .flatten()
            .filter(|g| *g < row.gates)
            .filter_map(|g| match self.owner(row, g) {
                Slot::Device(d) => Some(self.finger_current(d)),
                Slot::Dummy => None,
            })
            .sum()
    }

    /// Whether column `k` lies in a dummy run at a row end, tied by Metal1 to the tie row.
    fn in_comb(&self, row: &Row, k: usize) -> bool {
        k < row.lead || k > row.gates - row.trail
    }

    fn row_current(&self, row: &Row, net: &str) -> f64 {
        (0..=row.gates)
            .filter(|k| self.column_net(row, *k) == net)
            .map(|k| self.column_current(row, k))
            .sum()
    }

    /// The narrowest Metal2 or Metal3 line that carries a current with the margin.
    fn width_for(&self, current_ma: f64) -> i64 {
        width_for(self.kit, &self.kit.metal_current, current_ma)
    }

    // TRACKS OVER THE FINGERS

    /// The source bus first, then each drain that is also a gate with a shield after it, the
    /// other drains, and a shield under the gate track above.
    fn stack_tracks(&mut self) {
        let kit = self.kit;
        let shield = kit.rules.metal_width.value;
        let mut stacks = Vec::new();
        for row in &self.rows {
            let source = self.spec.source.clone();
            let current = self.row_current(row, &source);
            let mut tracks = vec![Track {
                net: source,
                role: Role::Source,
                width: self.width_for(current),
                y0: 0,
                current_ma: current,
            }];
            for net in self.right_nets.iter().filter(|n| **n != self.spec.source) {
                let present = (0..=row.gates).any(|k| self.column_net(row, k) == net);
                if !present {
                    continue;
                }
                let current = self.row_current(row, net);
                tracks.push(Track {
                    net: net.clone(),
                    role: Role::Drain,
                    width: self.width_for(current),
                    y0: 0,
                    current_ma: current,
                });
                if self.spec.devices.iter().any(|d| &d.gate == net) {
                    tracks.push(self.shield(shield));
                }
            }
            if tracks.last().map(|t| t.role) != Some(Role::Shield) {
                tracks.push(self.shield(shield));
            }
            stacks.push(tracks);
        }
        for (row, tracks) in self.rows.iter_mut().zip(stacks) {
            row.tracks = tracks;
        }
    }

    fn shield(&self, width: i64) -> Track {
        Track {
            net: self.spec.source.clone(),
            role: Role::Shield,
            width,
            y0: 0,
            current_ma: 0.0,
        }
    }

    /// Places the gate ends, the tracks over the fingers and the rows in y.
    fn heights(&mut self) {
        let kit = self.kit;
        let r = &kit.rules;
        let finger = &self.finger;
        let w = finger.width;
        let gate_track = self.plan.gate_track_width;
        let via_reach = r.via1_size.value / 2 + r.metal_encloses_via.value;
        let (below, above) = finger.gate_contact_centres(kit);

        // OVER THE FINGERS, FROM THE GATE TRACK BELOW
        let track_below = (below + via_reach - gate_track, below + via_reach);
        let base_above = above - via_reach;
        let (lowest, _) = finger.strip_via_span(kit);
        let first_via = lowest - r.via1_size.value / 2 - r.metal_encloses_via.value;
        let mut raise = 0;
        for row in self.rows.iter_mut() {
            let mut top = track_below.1;
            let mut previous = gate_track;
            for track in row.tracks.iter_mut() {
                track.y0 = top + metal_space(kit, previous, track.width);
                if track.role != Role::Shield {
                    track.y0 = track.y0.max(first_via);
                }
                top = track.y0 + track.width;
                previous = track.width;
            }
            raise = raise.max(top + metal_space(kit, previous, gate_track) - base_above);
        }

        // GATE ENDS: the Via1s above sit `raise` higher on a taller bus
        let bus_below = (-finger.gate_metal_outer, -finger.gate_metal_inner);
        let bus_above = (
            w + finger.gate_metal_inner,
            w + finger.gate_metal_outer + raise,
        );
        let track_above = (base_above + raise, base_above + raise + gate_track);
        let tie_height = self.plan.tie_height;
        let tie_gap = (finger.pad_reach + r.poly_to_activ.value)
            .max(finger.gate_metal_outer + r.metal1_space.value - r.activ_encloses_cont.value);
        let tie_depth = (tie_gap + tie_height).max(
            finger.gate_metal_outer + self.plan.tie_clear + tie_height
                - r.activ_encloses_cont.value,
        );

        // ROW PITCH: the tie clears the poly and Metal1 of the row below, and the gate tracks of
        // different nets that face each other across the gap keep a shield between them
        let shielded = self
            .rows
            .windows(2)
            .any(|pair| pair[0].gate != pair[1].gate);
        let between = if shielded {
            2 * r.metal_space.value + r.metal_width.value
        } else {
            metal_space(kit, gate_track, gate_track)
        };
        let gap = (finger.pad_reach + r.poly_to_activ.value + tie_depth)
            .max(bus_above.1 - w + r.metal1_space.value + tie_depth - r.activ_encloses_cont.value)
            .max(track_above.1 - w + between - track_below.0);
        let pitch = w + gap;

        let first = self.plan.tie_inset + tie_depth;
        for (index, row) in self.rows.iter_mut().enumerate() {
            row.y = first + index as i64 * pitch;
        }
        let last = self.rows.last().map(|row| row.y).unwrap_or(first);
        let clear = (finger.pad_reach + r.poly_to_activ.value)
            .max(bus_above.1 - w + r.metal1_space.value)
            .max(track_above.1 - w + r.metal_wide_space.value);
        self.height = last + w + clear;
        self.ends = Ends {
            via_below: below,
            via_above: above + raise,
            bus_below,
            bus_above,
            track_below,
            track_above,
            tie_gap,
            tie_depth,
        };
    }

    /// Sizes the straps: the right ones from their currents, the left ones from their feeds.
    fn widths(&mut self, columns: usize) {
        self.activ_width = 2 * self.finger.activ_overhang
            + (2 * columns + 2 * END_DUMMIES) as i64 * self.finger.pitch;
        let mut right = Vec::new();
        for net in &self.right_nets {
            let current: f64 = if *net == self.spec.source {
                self.spec.devices.iter().map(|d| d.drain_current_ma).sum()
            } else {
                self.spec
                    .devices
                    .iter()
                    .filter(|d| &d.drain == net)
                    .map(|d| d.drain_current_ma)
                    .sum()
            };
            // Wide enough across for the Via2s of the track that brings the most current.
            let mut width = self.width_for(current);
            for track in self
                .rows
                .iter()
                .flat_map(|r| &r.tracks)
                .filter(|t| &t.net == net)
            {
                width = width.max(self.strap_for_vias(track));
            }
            right.push(Strap {
                net: net.clone(),
                x0: 0,
                width,
            });
        }
        self.right = right;
        self.left = self
            .fed
            .iter()
            .map(|net| Strap {
                net: net.clone(),
                x0: 0,
                width: self.plan.strap_least,
            })
            .collect();
        self.place_x(columns);

        for index in 0..self.left.len() {
            let share = self.share(&self.left[index].net);
            let mut width = self.plan.strap_least;
            loop {
                self.left[index].width = width;
                self.place_x(columns);
                let feed = self.feed(index);
                if feed.ohm * CURRENT_MARGIN <= share || width >= self.plan.strap_most {
                    break;
                }
                width += self.plan.strap_step;
            }
        }
    }

    /// The narrowest strap whose crossing with a track holds the Via2s that its current needs.
    fn strap_for_vias(&self, track: &Track) -> i64 {
        let kit = self.kit;
        let r = &kit.rules;
        let needed = (track.current_ma * CURRENT_MARGIN / kit.via_current.value).ceil() as usize;
        let inset = (r.metal_endcap_via.value, r.metal_encloses_via.value);
        let mut width = r.via_size.value + 2 * inset.0;
        loop {
            let area = Rect::new(0, 0, width, track.width);
            let count = via_grid(
                kit,
                area,
                r.via_size.value,
                r.via_space.value,
                r.via_array_space.value,
                inset,
            )
            .len();
            if count >= needed.max(1) {
                return width;
            }
            width += r.via_size.value + r.via_space.value;
        }
    }

    /// Places the left straps, the rows and the right straps in x.
    fn place_x(&mut self, columns: usize) {
        let kit = self.kit;
        let x = stack_straps(kit, &mut self.left, 0);
        self.activ_x0 = x.max(self.plan.ring_gap_x);
        let pitch = self.finger.pitch;
        for row in self.rows.iter_mut() {
            let shift = (columns - row.slots.len()) as i64 * pitch;
            row.x = self.activ_x0 + self.finger.activ_overhang + shift;
        }
        stack_straps(kit, &mut self.right, self.activ_x0 + self.activ_width);
    }

    fn right_edge(&self) -> i64 {
        let straps = self.right.last().map(|s| s.x1()).unwrap_or(0);
        straps.max(self.activ_x0 + self.activ_width + self.plan.ring_gap_x)
    }

    // GATE FEED

    /// R_finger / N of a gate net, with the gate contacts as drawn.
    fn share(&self, net: &str) -> f64 {
        let kit = self.kit;
        let finger = &self.finger;
        let width_um = finger.width as f64 / 1000.0;
        let gate = Gate {
            finger_width_um: width_um,
            length_um: finger.length as f64 / 1000.0,
            extension_um: (finger.gate_contact_gap + kit.rules.cont_size.value / 2) as f64 / 1000.0,
            contacts: 1,
            m2_width_um: 0.0,
            budget: 0.0,
        };
        let count: usize = self
            .spec
            .devices
            .iter()
            .filter(|d| d.gate == net)
            .map(|d| d.fingers)
            .sum();
        finger_gate_resistance(kit, &gate, width_um, true) / count as f64
    }

    fn gate_x(&self, row: &Row, g: usize) -> i64 {
        row.x + g as i64 * self.finger.pitch + self.finger.pitch / 2
    }

    fn column_x(&self, row: &Row, k: usize) -> i64 {
        row.x + k as i64 * self.finger.pitch
    }

    /// The rows whose gates a left strap feeds, with the span of its strap in y.
    fn fed_rows(&self, net: &str) -> Vec<&Row> {
        self.rows.iter().filter(|r| r.gate == net).collect()
    }

    /// The plate under a left strap that joins a row's two gate tracks.
    fn plate(&self, strap: &Strap, row: &Row) -> Rect {
        Rect::new(
            strap.x0,
            row.y + self.ends.track_below.0,
            strap.x1(),
            row.y + self.ends.track_above.1,
        )
    }

    fn strap_span(&self, strap: &Strap) -> (i64, i64) {
        let rows = self.fed_rows(&strap.net);
        let plates: Vec<Rect> = rows.iter().map(|r| self.plate(strap, r)).collect();
        (
            plates.iter().map(|p| p.y0).min().unwrap_or(0),
            plates.iter().map(|p| p.y1).max().unwrap_or(0),
        )
    }

    /// The feed of a left strap's net: each piece counts with the square of the share of the
    /// gate current through it. The strap is tapped at the centres of each row's two gate
    /// tracks, which neglects the plates, and the Metal1 buses are left out, so the figure is
    /// on the high side.
    fn feed(&self, index: usize) -> Feed {
        let kit = self.kit;
        let strap = &self.left[index];
        let net = &strap.net;
        let rows = self.fed_rows(net);
        let fingers = |row: &Row| {
            (0..row.gates)
                .filter(|g| matches!(self.owner(row, *g), Slot::Device(_)))
                .count()
        };
        let total: usize = rows.iter().map(|r| fingers(r)).sum();
        let (y0, y1) = self.strap_span(strap);
        let pin = kit.snap_down((y0 + y1) / 2);
        let sheet = kit.metal_sheet_ohm.value;
        let track = self.plan.gate_track_width;

        // STRAP
        let mut taps: Vec<(i64, f64)> = Vec::new();
        for row in &rows {
            let share = fingers(row) as f64 / total as f64 / 2.0;
            for (a, b) in [self.ends.track_below, self.ends.track_above] {
                taps.push((row.y + (a + b) / 2, share));
            }
        }
        let mut ohm = 0.0;
        for upward in [true, false] {
            let mut side: Vec<(i64, f64)> = taps
                .iter()
                .copied()
                .filter(|(y, _)| (*y > pin) == upward && *y != pin)
                .collect();
            side.sort_by_key(|(y, _)| if upward { *y } else { -*y });
            let mut beyond: f64 = side.iter().map(|(_, s)| s).sum();
            let mut from = pin;
            for (y, share) in side {
                ohm += sheet * (y - from).abs() as f64 / strap.width as f64 * beyond * beyond;
                beyond -= share;
                from = y;
            }
        }

        // VIA2 ARRAYS AND GATE TRACKS
        for row in &rows {
            let share = fingers(row) as f64 / total as f64;
            let vias = self.plate_vias(strap, row).len().max(1);
            ohm += kit.via_ohm.value / vias as f64 * share * share;
            let gates: Vec<i64> = (0..row.gates)
                .filter(|g| matches!(self.owner(row, *g), Slot::Device(_)))
                .map(|g| self.gate_x(row, g))
                .collect();
            let per_track = share / 2.0;
            let mut from = strap.x1();
            let count = gates.len() as f64;
            for (i, x) in gates.iter().enumerate() {
                let carried = per_track * (count - i as f64) / count;
                ohm += 2.0 * sheet * (x - from) as f64 / track as f64 * carried * carried;
                from = *x;
            }
        }
        Feed {
            net: net.clone(),
            strap_width: strap.width,
            ohm,
            share_ohm: self.share(net),
        }
    }

    fn plate_vias(&self, strap: &Strap, row: &Row) -> Vec<(i64, i64)> {
        let r = &self.kit.rules;
        let inset = r.metal_endcap_via.value;
        via_grid(
            self.kit,
            self.plate(strap, row),
            r.via_size.value,
            r.via_space.value,
            r.via_array_space.value,
            (inset, inset),
        )
    }

    // DRAWING

    fn draw(&mut self, placement: Placement) -> Result<ArrayLayout> {
        let kit = self.kit;
        let mut canvas = Canvas::new(kit, &self.spec.cell, self.right_edge());
        let rows = std::mem::take(&mut self.rows);
        for (index, row) in rows.iter().enumerate() {
            let tie_y = row.y - self.ends.tie_depth;
            canvas.tie_row(Tie::P, tie_y, row.y - self.ends.tie_gap, index == 0);
            self.place_fingers(&mut canvas, row);
            self.combs(&mut canvas, row);
            self.gate_ends(&mut canvas, row);
            self.finger_tracks(&mut canvas, row)?;
        }
        self.zone_shields(&mut canvas, &rows);
        self.rows = rows;

        let boundary = canvas.guard_ring(Tie::P, self.height);
        canvas.top.add(kit.layers.boundary, boundary);
        let covers = self.straps(&mut canvas, boundary)?;
        self.ring_joins(&mut canvas);

        // ARRAY NAME FOR THE LAYOUT CHECK
        // Placed on the first row, so that the array keeps its name when the ring is gone.
        let first = &self.rows[0];
        canvas
            .top
            .label(kit.layers.text, &self.spec.cell, first.x, first.y);

        let feeds = (0..self.left.len()).map(|i| self.feed(i)).collect();
        Ok(self.moved_to_origin(canvas, placement, boundary, feeds, covers))
    }

    // FINGERS
    fn place_fingers(&mut self, canvas: &mut Canvas, row: &Row) {
        for g in 0..row.gates {
            canvas
                .top
                .place(&self.unit.name, self.column_x(row, g), row.y);
            match self.owner(row, g) {
                Slot::Device(device) => self.fingers.push(FingerPlace {
                    device,
                    x: self.gate_x(row, g),
                    y: row.y + self.finger.width / 2,
                }),
                Slot::Dummy => self.dummies += 1,
            }
        }
    }

    // DUMMY RUNS TIED TO THE TIE ROW IN METAL1
    fn combs(&self, canvas: &mut Canvas, row: &Row) {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let finger = &self.finger;
        let half = finger.strip_width / 2;
        let reach = r.cont_size.value / 2 + r.metal1_endcap.value;
        let (strip_y0, strip_y1) = finger.strip_span(kit);
        let tie_metal = row.y - self.ends.tie_depth + r.activ_encloses_cont.value;
        for (first, end) in [(0, row.lead), (row.gates - row.trail, row.gates)] {
            let columns = if first == 0 {
                0..end
            } else {
                first + 1..row.gates + 1
            };
            let x0 =
                (self.column_x(row, columns.start) - half).min(self.gate_x(row, first) - reach);
            let x1 =
                (self.column_x(row, columns.end - 1) + half).max(self.gate_x(row, end - 1) + reach);
            let below = row.y + self.ends.bus_below.1;
            let above = row.y + finger.width + finger.gate_metal_inner;
            canvas
                .top
                .add(l.metal1, Rect::new(x0, tie_metal, x1, below));
            canvas.top.add(
                l.metal1,
                Rect::new(
                    x0,
                    above,
                    x1,
                    row.y + finger.width + finger.gate_metal_outer,
                ),
            );
            for k in columns {
                let x = self.column_x(row, k);
                canvas.top.add(
                    l.metal1,
                    Rect::new(x - half, below, x + half, row.y + strip_y0),
                );
                canvas.top.add(
                    l.metal1,
                    Rect::new(x - half, row.y + strip_y1, x + half, above),
                );
            }
        }
    }

    /// The x span of the Metal1 buses over a row's device gates.
    fn gate_span(&self, row: &Row) -> (i64, i64) {
        let r = &self.kit.rules;
        let reach = r.via1_size.value / 2 + r.metal1_endcap_via1.value;
        (
            self.gate_x(row, row.lead) - reach,
            self.gate_x(row, row.gates - row.trail - 1) + reach,
        )
    }

    /// The x span of a row's gate tracks: from a left strap to the last gate, or from the first
    /// gate to a right strap.
    fn gate_track_span(&self, row: &Row) -> (i64, i64) {
        let r = &self.kit.rules;
        let reach = r.via1_size.value / 2 + r.metal_endcap_via.value;
        let first = self.gate_x(row, row.lead) - reach;
        let last = self.gate_x(row, row.gates - row.trail - 1) + reach;
        match self.left.iter().find(|s| s.net == row.gate) {
            Some(strap) => (strap.x0, last),
            None => (first, self.strap_of(&row.gate).x1()),
        }
    }

    // GATE BUSES, VIA1S AND GATE TRACKS AT BOTH ENDS
    fn gate_ends(&mut self, canvas: &mut Canvas, row: &Row) {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let via = r.via1_size.value;
        let (x0, x1) = self.gate_span(row);
        let (t0, t1) = self.gate_track_span(row);
        let ends = [
            (
                self.ends.bus_below,
                self.ends.track_below,
                self.ends.via_below,
            ),
            (
                self.ends.bus_above,
                self.ends.track_above,
                self.ends.via_above,
            ),
        ];
        for (bus, track, via_y) in ends {
            canvas
                .top
                .add(l.metal1, Rect::new(x0, row.y + bus.0, x1, row.y + bus.1));
            let rect = Rect::new(t0, row.y + track.0, t1, row.y + track.1);
            canvas.top.add(l.metal2, rect);
            for g in row.lead..row.gates - row.trail {
                canvas.top.add(
                    l.via1,
                    Rect::centred(self.gate_x(row, g), row.y + via_y, via, via),
                );
            }
            if !self.fed.contains(&row.gate) {
                self.landings.push(Landing {
                    net: row.gate.clone(),
                    rect,
                    current_ma: 0.0,
                });
            }
        }
        if let Some(strap) = self.left.iter().find(|s| s.net == row.gate) {
            let plate = self.plate(strap, row);
            canvas.top.add(l.metal2, plate);
            for (x, y) in self.plate_vias(strap, row) {
                canvas.top.add(
                    l.via2,
                    Rect::centred(x, y, r.via_size.value, r.via_size.value),
                );
            }
        }
    }

    /// The right strap of a drain, of the source or of a gate that is also a drain.
    fn strap_of(&self, net: &str) -> &Strap {
        self.right
            .iter()
            .find(|s| s.net == net)
            .expect("every drain and the source have a strap")
    }

    // TRACKS OVER THE FINGERS, WITH THEIR VIA1S
    fn finger_tracks(&mut self, canvas: &mut Canvas, row: &Row) -> Result<()> {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let via = r.via1_size.value;
        let reach = via / 2 + r.metal_endcap_via.value;
        let (lowest, highest) = self.finger.strip_via_span(kit);
        let enclose = via / 2 + r.metal_encloses_via.value;
        let source = self.spec.source.clone();
        let vss_end = self.strap_of(&source).x1();

        // Each track runs from its first contact column to its strap, and a shield where its
        // neighbours face each other and on to the source strap.
        let mut spans: Vec<(i64, i64)> = Vec::new();
        for track in &row.tracks {
            if track.role == Role::Shield {
                spans.push((0, 0));
                continue;
            }
            let first = (0..=row.gates)
                .find(|k| !self.in_comb(row, *k) && self.column_net(row, *k) == track.net)
                .expect("a track has a contact column of its net");
            spans.push((
                self.column_x(row, first) - reach,
                self.strap_of(&track.net).x1(),
            ));
        }
        let gate_span = self.gate_track_span(row);
        for i in 0..row.tracks.len() {
            if row.tracks[i].role != Role::Shield {
                continue;
            }
            let below = spans[i - 1];
            let above = if i + 1 < spans.len() {
                spans[i + 1]
            } else {
                gate_span
            };
            spans[i] = (below.0.max(above.0), vss_end.max(below.1.min(above.1)));
        }

        for (track, (x0, x1)) in row.tracks.iter().zip(spans) {
            let rect = Rect::new(x0, row.y + track.y0, x1, row.y + track.y0 + track.width);
            canvas.top.add(l.metal2, rect);
            self.landings.push(Landing {
                net: track.net.clone(),
                rect,
                current_ma: track.current_ma,
            });
            if track.role == Role::Shield {
                continue;
            }
            let from = (track.y0 + enclose).max(lowest);
            let to = (track.y0 + track.width - enclose).min(highest);
            if to < from {
                return Err(Error::new(format!(
                    "{}: the {} track at {} nm lies off the contact strips of a {} nm finger",
                    self.spec.cell, track.net, track.y0, self.finger.width
                )));
            }
            let count = (to - from) / (via + r.via1_space.value) + 1;
            for k in 0..=row.gates {
                if self.in_comb(row, k) || self.column_net(row, k) != track.net {
                    continue;
                }
                let current = self.column_current(row, k) * CURRENT_MARGIN;
                let needed = (current / kit.via_current.value).ceil() as i64;
                let contacts = (current / kit.cont_current.value).ceil() as usize;
                if needed > count
                    || contacts > self.finger.contacts
                    || current > kit.metal1_current.max_ma(self.finger.strip_width)
                {
                    return Err(Error::new(format!(
                        "{}: a contact column of {} carries {:.3} mA, more than its strip, contacts or Via1s take",
                        self.spec.cell, track.net, current / CURRENT_MARGIN
                    )));
                }
                let x = self.column_x(row, k);
                let span = (count - 1) * (via + r.via1_space.value);
                let first = kit.snap_down((from + to) / 2 - span / 2);
                for j in 0..count {
                    let y = row.y + first + j * (via + r.via1_space.value);
                    canvas.top.add(l.via1, Rect::centred(x, y, via, via));
                }
            }
        }
        Ok(())
    }

    // SHIELDS BETWEEN THE GATE TRACKS OF DIFFERENT NETS
    fn zone_shields(&mut self, canvas: &mut Canvas, rows: &[Row]) {
        let kit = self.kit;
        let r = &kit.rules;
        let vss_end = self.strap_of(&self.spec.source).x1();
        for pair in rows.windows(2) {
            if pair[0].gate == pair[1].gate {
                continue;
            }
            let (a, b) = (
                self.gate_track_span(&pair[0]),
                self.gate_track_span(&pair[1]),
            );
            let y0 = pair[0].y + self.ends.track_above.1 + r.metal_space.value;
            let rect = Rect::new(
                a.0.max(b.0),
                y0,
                vss_end.max(a.1.min(b.1)),
                y0 + r.metal_width.value,
            );
            canvas.top.add(kit.layers.metal2, rect);
            self.landings.push(Landing {
                net: self.spec.source.clone(),
                rect,
                current_ma: 0.0,
            });
        }
    }

    // STRAPS, VIA2 ARRAYS AND PINS
    fn straps(&self, canvas: &mut Canvas, boundary: Rect) -> Result<Vec<Rect>> {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let via = r.via_size.value;
        let mut covers = Vec::new();

        for strap in &self.left {
            let (y0, y1) = self.strap_span(strap);
            let rect = Rect::new(strap.x0, y0, strap.x1(), y1);
            canvas.top.add(l.metal3, rect);
            let middle = kit.snap_down((y0 + y1) / 2);
            let half = kit.snap_down(self.plan.pin_height.min(y1 - y0) / 2);
            let pin = Rect::new(strap.x0, middle - half, strap.x1(), middle + half);
            canvas.top.add(l.metal3_pin, pin);
            let x = (strap.x0 + strap.x1()) / 2;
            canvas.top.label(l.metal3_pin, &strap.net, x, middle);
            canvas.top.label(l.metal3_text, &strap.net, x, middle);
            covers.push(Rect::new(strap.x0, y0, strap.x1(), pin.y0));
            covers.push(Rect::new(strap.x0, pin.y1, strap.x1(), y1));
        }

        let ring_bottom = -self.plan.ring_width;
        for strap in &self.right {
            let own: Vec<&Landing> = self
                .landings
                .iter()
                .filter(|t| t.net == strap.net)
                .collect();
            let lowest = if strap.net == self.spec.source {
                ring_bottom
            } else {
                own.iter().map(|t| t.rect.y0).min().ok_or_else(|| {
                    Error::new(format!(
                        "{}: net {} has no track to strap",
                        self.spec.cell, strap.net
                    ))
                })?
            };
            let rect = Rect::new(strap.x0, lowest, strap.x1(), boundary.y1);
            canvas.top.add(l.metal3, rect);
            canvas.top.add(l.metal3_pin, rect);
            let x = (strap.x0 + strap.x1()) / 2;
            let y = self.height + self.plan.ring_width / 2;
            canvas.top.label(l.metal3_pin, &strap.net, x, y);
            canvas.top.label(l.metal3_text, &strap.net, x, y);

            for landing in own {
                let area = Rect::new(
                    landing.rect.x0.max(strap.x0),
                    landing.rect.y0,
                    landing.rect.x1.min(strap.x1()),
                    landing.rect.y1,
                );
                let vias = via_grid(
                    kit,
                    area,
                    via,
                    r.via_space.value,
                    r.via_array_space.value,
                    (r.metal_endcap_via.value, r.metal_encloses_via.value),
                );
                let needed =
                    (landing.current_ma * CURRENT_MARGIN / kit.via_current.value).ceil() as usize;
                if vias.is_empty() || vias.len() < needed {
                    return Err(Error::new(format!(
                        "{}: {} Via2s fit where a {} track meets its strap, and it needs {needed}",
                        self.spec.cell,
                        vias.len(),
                        strap.net
                    )));
                }
                for (x, y) in vias {
                    canvas.top.add(l.via2, Rect::centred(x, y, via, via));
                }
            }
        }
        Ok(covers)
    }

    // THE RING JOINED TO THE SOURCE STRAP AT ITS TOP AND BOTTOM
    fn ring_joins(&self, canvas: &mut Canvas) {
        let kit = self.kit;
        let (l, r) = (&kit.layers, &kit.rules);
        let strap = self.strap_of(&self.spec.source);
        let w = self.plan.ring_width;
        let least = kit.snap_up((r.metal_area.value + w - 1) / w);
        let grow = kit.snap_up((least - strap.width).max(0) / 2);
        for (y0, y1) in [(-w, 0), (self.height, self.height + w)] {
            let area = Rect::new(strap.x0, y0, strap.x1(), y1);
            canvas
                .top
                .add(l.metal2, Rect::new(area.x0 - grow, y0, area.x1 + grow, y1));
            let inset = (r.metal_endcap_via.value, r.metal1_endcap_via1.value);
            for (x, y) in via_grid(
                kit,
                area,
                r.via1_size.value,
                r.via1_space.value,
                r.via1_array_space.value,
                inset,
            ) {
                let via = r.via1_size.value;
                canvas.top.add(l.via1, Rect::centred(x, y, via, via));
                canvas.top.add(l.via2, Rect::centred(x, y, via, via));
            }
        }
    }

    // LOWER LEFT OF THE BOUNDARY AT THE ORIGIN
    fn moved_to_origin(
        &mut self,
        canvas: Canvas,
        placement: Placement,
        boundary: Rect,
        feeds: Vec<Feed>,
        covers: Vec<Rect>,
    ) -> ArrayLayout {
        let (dx, dy) = (-boundary.x0, -boundary.y0);
        let right = canvas.right;
        let mut top = canvas.top;
        top.translate(dx, dy);
        let mut fingers = std::mem::take(&mut self.fingers);
        for place in fingers.iter_mut() {
            place.x += dx;
            place.y += dy;
        }
        ArrayLayout {
            unit: self.unit.clone(),
            top,
            placement,
            finger: self.finger.clone(),
            boundary: boundary.moved(dx, dy),
            inside: Rect::new(0, 0, right, self.height).moved(dx, dy),
            fingers,
            dummies: self.dummies,
            feeds,
            strap_covers: covers.iter().map(|c| c.moved(dx, dy)).collect(),
        }
    }
}

/// The space between two parallel Metal2 to Metal5 lines of these widths.
fn metal_space(kit: &Kit, a: i64, b: i64) -> i64 {
    let r = &kit.rules;
    if a.max(b) > r.metal_wide.value {
        r.metal_wide_space.value
    } else {
        r.metal_space.value
    }
}

/// Places straps side by side from x at the least space between them, and gives the right edge.
fn stack_straps(kit: &Kit, straps: &mut [Strap], mut x: i64) -> i64 {
    let mut previous = 0;
    for strap in straps.iter_mut() {
        if previous > 0 {
            x += metal_space(kit, previous, strap.width);
        }
        strap.x0 = x;
        x += strap.width;
        previous = strap.width;
    }
    x
}

/// The narrowest line, at least the layer's minimum, that carries `current_ma` with the margin.
pub fn width_for(kit: &Kit, limit: &CurrentLimit, current_ma: f64) -> i64 {
    let needed = current_ma * CURRENT_MARGIN;
    let least = kit.rules.metal_width.value;
    if needed <= limit.narrow_ma {
        return least;
    }
    // A nanometre's tolerance keeps a product such as 3.15 mA / 2 mA/um at 1575 nm.
    let width = kit.snap_up((needed / limit.ma_per_um * 1000.0 - 1e-6).ceil() as i64);
    width.max(least)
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

/// Centres of vias filling a rectangle, `inset` (x, y) inside its edges. An array of more
/// than three rows and three columns keeps the wider array space between its rows (V1.b1, Vn.b1).
fn via_grid(
    kit: &Kit,
    area: Rect,
    size: i64,
    space: i64,
    array_space: i64,
    inset: (i64, i64),
) -> Vec<(i64, i64)> {
    let fit = |length: i64, inset: i64, space: i64| {
        let room = length - 2 * inset - size;
        if room < 0 {
            0
        } else {
            room / (size + space) + 1
        }
    };
    let across = fit(area.width(), inset.0, space);
    let mut up = fit(area.height(), inset.1, space);
    let mut up_space = space;
    if across > 3 && up > 3 {
        up_space = array_space;
        up = fit(area.height(), inset.1, up_space);
    }
    let start = |a: i64, b: i64, count: i64, space: i64| {
        let span = (count - 1) * (size + space);
        kit.snap_down((a + b) / 2 - span / 2)
    };
    let x0 = start(area.x0, area.x1, across, space);
    let y0 = start(area.y0, area.y1, up, up_space);
    (0..across)
        .flat_map(|i| (0..up).map(move |j| (x0 + i * (size + space), y0 + j * (size + up_space))))
        .collect()
}

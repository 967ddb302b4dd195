use crate::error::{Error, Result};
use crate::geometry::{Cell, Rect};
use crate::kit::Kit;

/// Dimensions of the nmos unit finger, all derived from the kit's rules.
///
/// The gate is contacted at both ends, outside the Activ. Distances "beyond" are measured
/// outwards from the Activ edge at that end.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub width: i64,
    pub length: i64,
    /// Distance between neighbouring source/drain contact columns.
    pub pitch: i64,
    /// Activ beyond the centre of an outer contact column.
    pub activ_overhang: i64,
    /// Width of the Metal1 strip on a contact column, wide enough to land a Via1.
    pub strip_width: i64,
    /// Contacts in each column, and the gap from the Activ edge to the first one.
    pub contacts: usize,
    pub contact_margin: i64,
    /// Gate contact beyond the Activ edge, and the poly that holds it.
    pub gate_contact_gap: i64,
    pub pad_reach: i64,
    pub pad_width: i64,
    /// Metal1 over a gate contact that lands a Via1, from and to these distances beyond.
    pub gate_metal_inner: i64,
    pub gate_metal_outer: i64,
}

impl Finger {
    pub fn new(kit: &Kit, width: i64) -> Result<Finger> {
        let r = &kit.rules;
        let cont = r.cont_size.value;
        let length = kit.nmos_min_length;
        let pitch = cont + 2 * r.activ_cont_to_poly.value + length;
        let activ_overhang = cont / 2 + r.activ_encloses_cont.value;
        let strip_width = r.via1_size.value + 2 * r.metal1_encloses_via1.value;

        // GATE ENDS
        let gate_contact_gap = r.poly_cont_to_activ.value;
        let contact_centre = gate_contact_gap + cont / 2;
        let landing = r.via1_size.value + 2 * r.metal1_encloses_via1.value;
        let gate_metal_inner = contact_centre - landing / 2;
        let gate_metal_outer = gate_metal_inner + landing;
        let pad_reach = gate_contact_gap + cont + r.poly_encloses_cont.value;

        // The strips end far enough inside the Activ to clear the Metal1 at the gate ends.
        let least_margin = (r.metal1_space.value + r.metal1_endcap.value - gate_metal_inner)
            .max(r.activ_encloses_cont.value);
        let contact_pitch = cont + r.cont_space.value;
        let room = width - 2 * least_margin - cont;
        if room < 0 {
            return Err(Error::new(format!(
                "a finger of {width} nm is too narrow for a contact {least_margin} nm inside its ends"
            )));
        }
        let contacts = (room / contact_pitch) as usize + 1;
        let span = (contacts as i64 - 1) * contact_pitch + cont;
        // A Via1 lands on a strip only with its endcaps inside the strip's ends.
        if span + 2 * r.metal1_endcap.value < r.via1_size.value + 2 * r.metal1_endcap_via1.value {
            return Err(Error::new(format!(
                "a finger of {width} nm holds one contact, and its strip is too short to land a Via1"
            )));
        }
        let contact_margin = kit.snap_down((width - span) / 2);
        Ok(Finger {
            width,
            length,
            pitch,
            activ_overhang,
            strip_width,
            contacts,
            contact_margin,
            gate_contact_gap,
            pad_reach,
            pad_width: cont + 2 * r.poly_encloses_cont.value,
            gate_metal_inner,
            gate_metal_outer,
        })
    }

    /// Lower and upper ends of a contact column's Metal1 strip, from the Activ bottom.
    pub fn strip_span(&self, kit: &Kit) -> (i64, i64) {
        let endcap = kit.rules.metal1_endcap.value;
        (
            self.contact_margin - endcap,
            self.width - self.contact_margin + endcap,
        )
    }

    /// Lowest and highest centre of a Via1 on a strip, from the Activ bottom.
    pub fn strip_via_span(&self, kit: &Kit) -> (i64, i64) {
        let (y0, y1) = self.strip_span(kit);
        let reach = kit.rules.via1_size.value / 2 + kit.rules.metal1_endcap_via1.value;
        (y0 + reach, y1 - reach)
    }

    /// Centre of the gate contact below the Activ and of the one above it, from the Activ bottom.
    pub fn gate_contact_centres(&self, kit: &Kit) -> (i64, i64) {
        let offset = self.gate_contact_gap + kit.rules.cont_size.value / 2;
        (-offset, self.width + offset)
    }

    /// The unit cell: one gate between two contact columns, origin at the left column's
    /// centre and the Activ bottom.
    pub fn cell(&self, kit: &Kit, name: &str) -> Cell {
        let l = &kit.layers;
        let r = &kit.rules;
        let cont = r.cont_size.value;
        let contact_pitch = cont + r.cont_space.value;
        let mut cell = Cell::new(name);
        let gate_x = self.pitch / 2;

        cell.add(
            l.activ,
            Rect::new(
                -self.activ_overhang,
                0,
                self.pitch + self.activ_overhang,
                self.width,
            ),
        );

        // SOURCE AND DRAIN COLUMNS
        let (strip_y0, strip_y1) = self.strip_span(kit);
        for column_x in [0, self.pitch] {
            for j in 0..self.contacts {
                let y = self.contact_margin + j as i64 * contact_pitch;
                cell.add(
                    l.cont,
                    Rect::new(column_x - cont / 2, y, column_x + cont / 2, y + cont),
                );
            }
            cell.add(
                l.metal1,
                Rect::new(
                    column_x - self.strip_width / 2,
                    strip_y0,
                    column_x + self.strip_width / 2,
                    strip_y1,
                ),
            );
        }

        // GATE WITH A CONTACT PAD AT EACH END
        cell.add(
            l.gatpoly,
            Rect::new(
                gate_x - self.length / 2,
                -self.pad_reach,
                gate_x + self.length / 2,
                self.width + self.pad_reach,
            ),
        );
        let (low, high) = self.gate_contact_centres(kit);
        let pad = self.pad_reach - self.gate_contact_gap + r.poly_encloses_cont.value;
        let endcap = r.metal1_endcap.value;
        for centre in [low, high] {
            cell.add(
                l.gatpoly,
                Rect::centred(gate_x, centre, self.pad_width, pad),
            );
            cell.add(l.cont, Rect::centred(gate_x, centre, cont, cont));
            cell.add(
                l.metal1,
                Rect::centred(gate_x, centre, cont + 2 * endcap, cont),
            );
        }
        cell
    }
}

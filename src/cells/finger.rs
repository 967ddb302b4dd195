use crate::error::{Error, Result};
use crate::geometry::{Cell, Rect};
use crate::kit::Kit;

/// Dimensions of the nmos unit finger, all derived from the kit's rules.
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
    pub poly_endcap: i64,
    /// Gate contact and its poly pad and Metal1 cover, above the Activ top.
    pub gate_contact_y0: i64,
    pub pad_y0: i64,
    pub pad_y1: i64,
    pub pad_width: i64,
    pub gate_metal_y0: i64,
    pub gate_metal_y1: i64,
}

impl Finger {
    pub fn new(kit: &Kit, width: i64) -> Result<Finger> {
        let r = &kit.rules;
        let cont = r.cont_size.value;
        let length = kit.nmos_min_length;
        let pitch = cont + 2 * r.activ_cont_to_poly.value + length;
        let activ_overhang = cont / 2 + r.activ_encloses_cont.value;
        let strip_width = r.via1_size.value + 2 * r.metal1_encloses_via1.value;

        let contact_pitch = cont + r.cont_space.value;
        let room = width - 2 * r.activ_encloses_cont.value - cont;
        if room < 0 {
            return Err(Error::new(format!(
                "a finger of {width} nm is too narrow for a contact"
            )));
        }
        let contacts = (room / contact_pitch) as usize + 1;
        let span = (contacts as i64 - 1) * contact_pitch + cont;
        let contact_margin = kit.snap_down((width - span) / 2);

        // The gate contact sits high enough that its Metal1 clears the strips' ends.
        let strip_top = r.metal1_endcap.value - r.activ_encloses_cont.value;
        let gate_metal_y0 = strip_top + r.metal1_space.value;
        let gate_contact_y0 =
            (gate_metal_y0 + r.metal1_endcap.value).max(r.poly_cont_to_activ.value);
        let pad_y0 = gate_contact_y0 - r.poly_encloses_cont.value;
        let pad_y1 = gate_contact_y0 + cont + r.poly_encloses_cont.value;
        Ok(Finger {
            width,
            length,
            pitch,
            activ_overhang,
            strip_width,
            contacts,
            contact_margin,
            poly_endcap: r.poly_endcap.value,
            gate_contact_y0,
            pad_y0,
            pad_y1,
            pad_width: cont + 2 * r.poly_encloses_cont.value,
            gate_metal_y0,
            gate_metal_y1: gate_contact_y0 + cont + r.metal1_endcap.value,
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

    /// The unit cell: one gate between two contact columns, origin at the left column's
    /// centre and the Activ bottom.
    pub fn cell(&self, kit: &Kit, name: &str) -> Cell {
        let l = &kit.layers;
        let cont = kit.rules.cont_size.value;
        let contact_pitch = cont + kit.rules.cont_space.value;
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

        // GATE WITH ITS CONTACT PAD
        let top = self.width;
        cell.add(
            l.gatpoly,
            Rect::new(
                gate_x - self.length / 2,
                -self.poly_endcap,
                gate_x + self.length / 2,
                top + self.pad_y1,
            ),
        );
        cell.add(
            l.gatpoly,
            Rect::new(
                gate_x - self.pad_width / 2,
                top + self.pad_y0,
                gate_x + self.pad_width / 2,
                top + self.pad_y1,
            ),
        );
        cell.add(
            l.cont,
            Rect::new(
                gate_x - cont / 2,
                top + self.gate_contact_y0,
                gate_x + cont / 2,
                top + self.gate_contact_y0 + cont,
            ),
        );
        cell.add(
            l.metal1,
            Rect::new(
                gate_x - self.strip_width / 2,
                top + self.gate_metal_y0,
                gate_x + self.strip_width / 2,
                top + self.gate_metal_y1,
            ),
        );
        cell
    }
}

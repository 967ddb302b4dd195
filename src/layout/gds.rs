use std::path::Path;

use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::error::{Error, Result};
use crate::geometry::{Cell, Rect};

fn gds_rect(layer: crate::kit::Layer, rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: vec![
            GdsPoint::new(rect.x0 as i32, rect.y0 as i32),
            GdsPoint::new(rect.x1 as i32, rect.y0 as i32),
            GdsPoint::new(rect.x1 as i32, rect.y1 as i32),
            GdsPoint::new(rect.x0 as i32, rect.y1 as i32),
            GdsPoint::new(rect.x0 as i32, rect.y0 as i32),
        ],
        ..Default::default()
    })
}

fn gds_struct(cell: &Cell) -> GdsStruct {
    let mut gds = GdsStruct::new(cell.name.clone());
    gds.dates = fixed_dates();
    for (layer, rect) in &cell.shapes {
        gds.elems.push(gds_rect(*layer, rect));
    }
    for instance in &cell.instances {
        gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(instance.x as i32, instance.y as i32),
            ..Default::default()
        }));
    }
    for label in &cell.labels {
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    gds
}

// Fixed dates keep the GDS the same from run to run.
fn fixed_dates() -> gds21::GdsDateTimes {
    let date = chrono::NaiveDate::from_ymd_opt(2026, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid date");
    gds21::GdsDateTimes {
        modified: date,
        accessed: date,
    }
}

/// A GDS library of the given cells, 1 nm database unit.
pub fn gds_library(name: &str, cells: &[&Cell]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(name);
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = cells.iter().map(|c| gds_struct(c)).collect();
    lib
}

pub fn write_gds(path: &Path, lib: &GdsLibrary) -> Result<()> {
    lib.save(path)
        .map_err(|err| Error::new(format!("cannot write {}: {err:?}", path.display())))
}

/// Reads the rectangles and labels of one struct back from a GDS library.
pub fn cell_from_gds(lib: &GdsLibrary, name: &str) -> Result<Cell> {
    let Some(gds) = lib.structs.iter().find(|s| s.name == name) else {
        return Err(Error::new(format!("the GDS has no cell {name}")));
    };
    let mut cell = Cell::new(name);
    for elem in &gds.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let rect = Rect::new(
                    *xs.iter().min().unwrap(),
                    *ys.iter().min().unwrap(),
                    *xs.iter().max().unwrap(),
                    *ys.iter().max().unwrap(),
                );
                if b.xy.len() != 5 || rect.area() == 0 {
                    return Err(Error::new(format!(
                        "cell {name}: a boundary is not a rectangle"
                    )));
                }
                cell.add(
                    crate::kit::Layer {
                        number: b.layer,
                        datatype: b.datatype,
                    },
                    rect,
                );
            }
            GdsElement::GdsStructRef(s) => cell.place(&s.name, s.xy.x as i64, s.xy.y as i64),
            GdsElement::GdsTextElem(t) => cell.label(
                crate::kit::Layer {
                    number: t.layer,
                    datatype: t.texttype,
                },
                &t.string,
                t.xy.x as i64,
                t.xy.y as i64,
            ),
            _ => {
                return Err(Error::new(format!(
                    "cell {name}: an element of a kind wellmatch does not write"
                )))
            }
        }
    }
    Ok(cell)
}

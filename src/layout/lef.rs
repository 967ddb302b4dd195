use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::error::{Error, Result};
use crate::geometry::{Cell, Rect};
use crate::kit::Layer;

/// A pin of the abstract: its name, direction, use and layer.
pub struct PinSpec<'a> {
    pub name: &'a str,
    pub direction: LefPinDirection,
    pub ground: bool,
    pub pin_layer: Layer,
    pub layer_name: &'a str,
}

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

/// The LEF abstract of a drawn cell: each pin from the rectangles on its pin layer that carry
/// its label, and obstructions over the given rectangles.
pub fn abstract_of(
    cell: &Cell,
    boundary: &Rect,
    pins: &[PinSpec],
    obstructions: &[(&str, Rect)],
) -> Result<LefLibrary> {
    let mut lef_pins = Vec::new();
    for pin in pins {
        let Some(label) = cell
            .labels
            .iter()
            .find(|l| l.layer == pin.pin_layer && l.text == pin.name)
        else {
            return Err(Error::new(format!(
                "{}: pin {} has no label on its pin layer",
                cell.name, pin.name
            )));
        };
        let rects: Vec<LefGeometry> = connected(cell, pin.pin_layer, label.x, label.y)
            .iter()
            .map(shape)
            .collect();
        if rects.is_empty() {
            return Err(Error::new(format!(
                "{}: pin {} has no shape under its label",
                cell.name, pin.name
            )));
        }
        lef_pins.push(LefPin {
            name: pin.name.to_string(),
            direction: Some(pin.direction.clone()),
            use_: Some(if pin.ground {
                LefPinUse::Ground
            } else {
                LefPinUse::Signal
            }),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries {
                    layer_name: pin.layer_name.to_string(),
                    geometries: rects,
                    ..Default::default()
                }],
            }],
            ..Default::default()
        });
    }
    let obs = obstructions
        .iter()
        .map(|(layer, rect)| LefLayerGeometries {
            layer_name: layer.to_string(),
            geometries: vec![shape(rect)],
            ..Default::default()
        })
        .collect();
    let lef_macro = LefMacro {
        name: cell.name.clone(),
        class: Some(LefMacroClass::Block { tp: None }),
        foreign: Some(LefForeign {
            cell_name: cell.name.clone(),
            pt: Some(LefPoint::new(decimal(0), decimal(0))),
            orient: Default::default(),
        }),
        origin: Some(LefPoint::new(decimal(boundary.x0), decimal(boundary.y0))),
        size: Some((decimal(boundary.width()), decimal(boundary.height()))),
        pins: lef_pins,
        obs,
        ..Default::default()
    };
    Ok(LefLibrary {
        macros: vec![lef_macro],
        version: Some(LefDecimal::new(58, 1)),
        ..Default::default()
    })
}

/// The rectangles on one layer that hold the point or touch, through others, one that does.
fn connected(cell: &Cell, layer: Layer, x: i64, y: i64) -> Vec<Rect> {
    let rects: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|(l, _)| *l == layer)
        .map(|(_, r)| *r)
        .collect();
    let touches = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let mut taken: Vec<bool> = rects
        .iter()
        .map(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
        .collect();
    loop {
        let mut grown = false;
        for i in 0..rects.len() {
            if !taken[i] && (0..rects.len()).any(|j| taken[j] && touches(&rects[i], &rects[j])) {
                taken[i] = true;
                grown = true;
            }
        }
        if !grown {
            break;
        }
    }
    rects
        .iter()
        .zip(taken)
        .filter(|(_, t)| *t)
        .map(|(r, _)| *r)
        .collect()
}

pub fn write_lef(path: &Path, lib: &LefLibrary) -> Result<()> {
    lib.save(path)
        .map_err(|err| Error::new(format!("cannot write {}: {err:?}", path.display())))
}

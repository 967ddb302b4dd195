#![allow(dead_code)]

use std::path::PathBuf;

pub fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests")
        .join("cases")
        .join(name)
}

/// A bench's own text, as the repository holds it.
pub fn bench(name: &str) -> String {
    std::fs::read_to_string(
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("benches")
            .join(format!("{name}.sp")),
    )
    .unwrap()
}

/// tt, 1.2 V, 27 C with the typical passives.
pub fn typical() -> wellmatch::tables::CornerPoint {
    wellmatch::tables::CornerPoint {
        corner: "tt".to_string(),
        process: "tt".to_string(),
        res: "typ".to_string(),
        cap: "typ".to_string(),
        vdd: 1.2,
        temp: 27.0,
    }
}

/// A fresh, empty folder under the build tree for one test.
pub fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("build")
        .join("test")
        .join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Writes a layout case, kept as text because the project commits no GDS, to a GDS file.
///
/// Lines are `cell NAME`, `rect L/D x0 y0 x1 y1`, `poly L/D x y x y ...` (closed by the writer),
/// `path L/D WIDTH x y x y ...`, `sref CELL x y [ANGLE]` and `text L/D STRING x y`, in database
/// units; `units NM` sets the database unit in nanometres, 1 unless given.
pub fn gds_from_case(name: &str) -> PathBuf {
    use gds21::{
        GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
        GdsTextElem, GdsUnits,
    };
    let text = std::fs::read_to_string(case(name)).unwrap();
    let mut library = GdsLibrary::new("case");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let layer = |field: &str| -> (i16, i16) {
        let (l, d) = field.split_once('/').unwrap();
        (l.parse().unwrap(), d.parse().unwrap())
    };
    let numbers =
        |fields: &[&str]| -> Vec<i32> { fields.iter().map(|f| f.parse().unwrap()).collect() };
    let points =
        |v: &[i32]| -> Vec<GdsPoint> { v.chunks(2).map(|p| GdsPoint::new(p[0], p[1])).collect() };
    for line in text
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
    {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let element = match fields[0] {
            "units" => {
                let nm: f64 = fields[1].parse().unwrap();
                library.units = GdsUnits::new(nm * 1e-3, nm * 1e-9);
                continue;
            }
            "cell" => {
                library.structs.push(GdsStruct::new(fields[1]));
                continue;
            }
            "rect" => {
                let (l, d) = layer(fields[1]);
                let v = numbers(&fields[2..6]);
                let xy = GdsPoint::vec(&[
                    (v[0], v[1]),
                    (v[2], v[1]),
                    (v[2], v[3]),
                    (v[0], v[3]),
                    (v[0], v[1]),
                ]);
                GdsElement::GdsBoundary(GdsBoundary {
                    layer: l,
                    datatype: d,
                    xy,
                    ..Default::default()
                })
            }
            "poly" => {
                let (l, d) = layer(fields[1]);
                let mut xy = points(&numbers(&fields[2..]));
                xy.push(xy[0].clone());
                GdsElement::GdsBoundary(GdsBoundary {
                    layer: l,
                    datatype: d,
                    xy,
                    ..Default::default()
                })
            }
            "path" => {
                let (l, d) = layer(fields[1]);
                let width = fields[2].parse().unwrap();
                let xy = points(&numbers(&fields[3..]));
                GdsElement::GdsPath(GdsPath {
                    layer: l,
                    datatype: d,
                    xy,
                    width: Some(width),
                    ..Default::default()
                })
            }
            "sref" => {
                let v = numbers(&fields[2..4]);
                let strans = fields.get(4).map(|a| GdsStrans {
                    angle: Some(a.parse().unwrap()),
                    ..Default::default()
                });
                GdsElement::GdsStructRef(GdsStructRef {
                    name: fields[1].to_string(),
                    xy: GdsPoint::new(v[0], v[1]),
                    strans,
                    ..Default::default()
                })
            }
            "text" => {
                let (l, d) = layer(fields[1]);
                GdsElement::GdsTextElem(GdsTextElem {
                    string: fields[2].to_string(),
                    layer: l,
                    texttype: d,
                    xy: GdsPoint::new(fields[3].parse().unwrap(), fields[4].parse().unwrap()),
                    ..Default::default()
                })
            }
            other => panic!("{name}: unknown line kind {other}"),
        };
        library.structs.last_mut().unwrap().elems.push(element);
    }
    // Tests run in parallel and may read the same case, so each call writes a GDS of its own.
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let path = scratch(&format!("case_{}_{call}", name.replace('/', "_"))).join("case.gds");
    library.save(&path).unwrap();
    path
}

pub fn design(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("designs")
        .join(name)
}

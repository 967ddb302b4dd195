#![allow(dead_code)]

use std::path::PathBuf;

pub fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests").join("cases").join(name)
}

/// A fresh, empty folder under the build tree for one test.
pub fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build").join("test").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Writes a layout case, kept as text because the project commits no GDS, to a GDS file.
///
/// Lines are `cell NAME`, `rect L/D x0 y0 x1 y1` and `text L/D STRING x y`, in nanometres.
pub fn gds_from_case(name: &str) -> PathBuf {
    use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
    let text = std::fs::read_to_string(case(name)).unwrap();
    let mut library = GdsLibrary::new("case");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let layer = |field: &str| -> (i16, i16) {
        let (l, d) = field.split_once('/').unwrap();
        (l.parse().unwrap(), d.parse().unwrap())
    };
    for line in text.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('#')) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields[0] {
            "cell" => library.structs.push(GdsStruct::new(fields[1])),
            "rect" => {
                let (l, d) = layer(fields[1]);
                let v: Vec<i32> = fields[2..6].iter().map(|f| f.parse().unwrap()).collect();
                let xy = GdsPoint::vec(&[(v[0], v[1]), (v[2], v[1]), (v[2], v[3]), (v[0], v[3]), (v[0], v[1])]);
                let boundary = GdsBoundary { layer: l, datatype: d, xy, ..Default::default() };
                library.structs.last_mut().unwrap().elems.push(GdsElement::GdsBoundary(boundary));
            }
            "text" => {
                let (l, d) = layer(fields[1]);
                let text = GdsTextElem {
                    string: fields[2].to_string(),
                    layer: l,
                    texttype: d,
                    xy: GdsPoint::new(fields[3].parse().unwrap(), fields[4].parse().unwrap()),
                    ..Default::default()
                };
                library.structs.last_mut().unwrap().elems.push(GdsElement::GdsTextElem(text));
            }
            other => panic!("{name}: unknown line kind {other}"),
        }
    }
    // Tests run in parallel and may read the same case, so each call writes a GDS of its own.
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let path = scratch(&format!("case_{}_{call}", name.replace('/', "_"))).join("case.gds");
    library.save(&path).unwrap();
    path
}

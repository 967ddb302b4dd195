mod common;

use common::{case, design, scratch};
use gds21::GdsLibrary;
use wellmatch::cells::array::ArraySpec;
use wellmatch::cells::finger::Finger;
use wellmatch::geometry::Rect;
use wellmatch::kit::{Kit, Layer};
use wellmatch::layout::{
    cell_from_gds, draw_array, gds_library, placement, write_gds, Canvas, Tie,
};

#[test]
fn the_unit_finger_survives_a_gds_round_trip() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let finger = Finger::new(&kit, 3000).unwrap();
    let unit = finger.cell(&kit, "finger");
    let path = scratch("round_trip").join("finger.gds");
    write_gds(&path, &gds_library("finger", &[&unit])).unwrap();

    let back = cell_from_gds(&GdsLibrary::load(&path).unwrap(), "finger").unwrap();
    let mut written = unit.shapes.clone();
    let mut read = back.shapes.clone();
    written.sort();
    read.sort();
    assert_eq!(written, read);
    assert_eq!(finger.contacts, 8);
    assert_eq!(finger.pitch, 510);
}

#[test]
fn a_truncated_gds_fails() {
    let path = scratch("truncated").join("finger.gds");
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let unit = Finger::new(&kit, 3000).unwrap().cell(&kit, "finger");
    write_gds(&path, &gds_library("finger", &[&unit])).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    assert!(GdsLibrary::load(&path).is_err());
}

#[test]
fn the_mirror_area_matches_a_hand_calculation() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let drawn = draw_array(&spec).unwrap();

    // 156 fingers are 78 pairs in 4 rows of 20 slots, and each row has 2 * 20 + 2 gates.
    // Across: ring and pSD 0.43 and gap 0.5 on each side, Activ 0.15 beyond the outer columns.
    let gates = 2.0 * 20.0 + 2.0;
    let width = 2.0 * (0.43 + 0.5) + 2.0 * 0.15 + gates * 0.51;
    // Up: each row is tie 0.3, gap 0.4, finger 3.0, 0.5 to the gate tracks, three tracks of
    // 0.3 at 0.6 pitch, and 0.5 to the next row; 0.3 under the first tie and the ring at both ends.
    let row = 0.3 + 0.4 + 3.0 + 0.5 + (3.0 * 0.6 - 0.3) + 0.5;
    let height = 2.0 * 0.43 + 0.3 + 4.0 * row;
    let area = width * height;

    assert_eq!(drawn.placement.columns, 20);
    assert!(
        (drawn.boundary.width() as f64 / 1000.0 - width).abs() < 1e-9,
        "width {}",
        drawn.boundary.width()
    );
    assert!(
        (drawn.boundary.height() as f64 / 1000.0 - height).abs() < 1e-9,
        "height {}",
        drawn.boundary.height()
    );
    assert!(
        (drawn.area_um2() - area).abs() < 1e-6,
        "{} against {area}",
        drawn.area_um2()
    );
}

#[test]
fn every_row_ends_in_dummies_and_the_drawn_centroids_meet() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let drawn = draw_array(&spec).unwrap();
    assert_eq!(drawn.dummies, 2 * 4 + 2 * 2);
    assert_eq!(placement(&spec).unwrap().dummy_fingers(), drawn.dummies);
    let centre_x = (drawn.boundary.x0 + drawn.boundary.x1) as f64 / 2.0;
    for (device, spec_device) in spec.devices.iter().enumerate() {
        let own: Vec<_> = drawn
            .fingers
            .iter()
            .filter(|f| f.device == device)
            .collect();
        assert_eq!(own.len(), spec_device.fingers);
        let x = own.iter().map(|f| f.x as f64).sum::<f64>() / own.len() as f64;
        assert!(
            (x - centre_x).abs() < 1.0,
            "{} centroid {x} against {centre_x}",
            spec_device.name
        );
    }
    let ys: Vec<f64> = (0..spec.devices.len())
        .map(|d| {
            let own: Vec<_> = drawn.fingers.iter().filter(|f| f.device == d).collect();
            own.iter().map(|f| f.y as f64).sum::<f64>() / own.len() as f64
        })
        .collect();
    assert!(ys.iter().all(|y| (y - ys[0]).abs() < 1.0), "{ys:?}");
}

#[test]
fn two_devices_draw() {
    let spec = ArraySpec::load(&case("two_devices.toml")).unwrap();
    let drawn = draw_array(&spec).unwrap();
    assert_eq!(drawn.fingers.len(), 28);
}

fn on(canvas: &Canvas, layer: Layer) -> Vec<Rect> {
    let shapes = canvas.top.shapes.iter();
    shapes
        .filter(|(l, _)| *l == layer)
        .map(|(_, r)| *r)
        .collect()
}

// Only Activ, Cont, Metal1 and NWell, and every Activ inside an NWell by NW.e
fn assert_n_plus_in_nwell(kit: &Kit, canvas: &Canvas) {
    let l = &kit.layers;
    let enclose = kit.rules.nwell_encloses_tie.value;
    let mut used: Vec<Layer> = canvas.top.shapes.iter().map(|(l, _)| *l).collect();
    used.sort();
    used.dedup();
    let mut expected = vec![l.activ, l.cont, l.metal1, l.nwell];
    expected.sort();
    assert_eq!(used, expected);

    let wells = on(canvas, l.nwell);
    for a in on(canvas, l.activ) {
        assert!(
            wells.iter().any(|w| w.x0 <= a.x0 - enclose
                && w.y0 <= a.y0 - enclose
                && a.x1 + enclose <= w.x1
                && a.y1 + enclose <= w.y1),
            "{a:?} in {wells:?}"
        );
    }
}

#[test]
fn an_n_plus_ring_and_tie_row_sit_in_nwell_without_psd() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let l = &kit.layers;

    // TIE ROW ALONE
    let mut canvas = Canvas::new(&kit, "tie", 6000);
    canvas.tie_row(Tie::N, 300, true);
    assert_eq!(on(&canvas, l.activ).len(), 1);
    assert_n_plus_in_nwell(&kit, &canvas);

    // TIE ROW IN ITS RING
    let outer = canvas.guard_ring(Tie::N, 2000);
    let activ = on(&canvas, l.activ);
    assert_eq!(activ.len(), 5);
    assert_n_plus_in_nwell(&kit, &canvas);
    let ring = activ[1..].iter().fold(activ[1], |u, a| u.union(a));
    assert_eq!(outer, ring.grown(kit.rules.nwell_encloses_tie.value));
    assert!(on(&canvas, l.nwell).contains(&outer));

    // P+ FOR CONTRAST
    let mut canvas = Canvas::new(&kit, "tie", 6000);
    canvas.tie_row(Tie::P, 300, true);
    canvas.guard_ring(Tie::P, 2000);
    assert!(on(&canvas, l.nwell).is_empty());
    assert_eq!(on(&canvas, l.psd).len(), 5);
}

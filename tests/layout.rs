mod common;

use common::{case, design, scratch};
use gds21::GdsLibrary;
use wellmatch::cells::array::ArraySpec;
use wellmatch::cells::finger::Finger;
use wellmatch::equations::{choose_finger_width, Stage};
use wellmatch::geometry::Rect;
use wellmatch::kit::{Kit, Layer};
use wellmatch::layout::tiler::Slot;
use wellmatch::layout::{
    cell_from_gds, draw_array, gds_library, placement, width_for, write_gds, Canvas, Tie,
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

/// Pairs of M1 and of M2 in each row of the mirror, bottom to top; M3 fills the centre row.
fn pairs_by_row(drawn: &wellmatch::layout::ArrayLayout) -> Vec<(usize, usize)> {
    drawn
        .placement
        .slots
        .iter()
        .map(|row| {
            let count = |d| row.iter().filter(|s| **s == Slot::Device(d)).count();
            (count(0), count(1))
        })
        .collect()
}

#[test]
fn the_mirror_area_matches_a_hand_calculation() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let drawn = draw_array(&spec).unwrap();

    // 62 pairs of M1 and M2 fill six rows of 11 slots with 4 to spare, and M3's 5 pairs take
    // the centre row alone. A row of 11 slots has 2 * 11 + 4 gates at 0.51 um and 0.15 um of
    // Activ beyond its outer columns.
    assert_eq!(drawn.placement.columns, 11);
    let activ = 0.15 * 2.0 + (2.0 * 11.0 + 4.0) * 0.51;
    // Across: ring and pSD 0.43 at each side, the in strap of 3.0 at the left and the Activ
    // right after it, then the straps at 0.24 spacing, each 1.05 times its current at 2 mA/um:
    // y 3 mA, vss 11.9 mA, c 8 mA, and d3 as wide as three Via2s for 0.9 mA on its 0.475 um
    // track (0.05 + 3 * 0.19 + 2 * 0.22 + 0.05).
    let width_for = |ma: f64| (ma * 1.05 / 2.0 * 200.0 - 1e-9).ceil() / 200.0;
    let d3 = 0.05 + 3.0 * 0.19 + 2.0 * 0.22 + 0.05;
    let straps = width_for(11.9) + width_for(3.0) + width_for(8.0) + d3 + 3.0 * 0.24;
    let width = 2.0 * 0.43 + 3.0 + activ + straps;

    // Up: row 1 holds 2 pairs of M1 and 9 of M2, the most current (1.953 mA of source and
    // 1.6 mA of c), so its tracks stack highest: from the gate track's top at 0.12 under the
    // Activ, 0.24 to the vss bus, the bus, 0.24, y (0.2), 0.21, a shield (0.2), 0.24, c,
    // 0.24, a shield (0.2) and 0.21 to the gate track above, which therefore sits 0.15 above
    // its place 0.12 over the Activ on a taller gate bus.
    assert_eq!(pairs_by_row(&drawn)[1], (2, 9));
    let source = 2.0 * 3.0 / 17.0 + 9.0 * 8.0 / 45.0;
    let stack = 0.24 + width_for(source) + 0.24 + 0.2 + 0.21 + 0.2 + 0.24 + width_for(1.6);
    let stack = stack + 0.24 + 0.2 + 0.21;
    let raise = stack - 0.12 - 3.46 - 0.12;
    assert!((raise - 0.15).abs() < 1e-9, "raise {raise}");
    // Between rows the Metal2 decides: gate track above (0.12 + raise over the Activ, 0.3
    // wide), 0.21, a shield where M3's row meets the others (0.2), 0.21, and the next row's
    // gate track 0.3 wide, 0.12 under its Activ.
    let gap = 0.12 + raise + 0.3 + 0.21 + 0.2 + 0.21 + 0.3 + 0.12;
    let pitch = 3.46 + gap;
    // Under row 0: the tie 0.3 up from the ring, reaching to 0.44 under the Activ, with its
    // contacts at its bottom (0.16 and 0.07 of Activ on each side) under Metal1 kept 0.34 from
    // the gate bus, which ends 0.325 under the Activ. Over row 6: its gate track's top and 0.24
    // to the ring's Metal2 where the vss strap joins it.
    let tie = 0.325 + 0.34 + 0.16 + 0.07;
    let top = 0.12 + raise + 0.3 + 0.24;
    let height = 2.0 * 0.43 + 0.3 + tie + 6.0 * pitch + 3.46 + top;
    let area = width * height;

    assert!(
        (drawn.boundary.width() as f64 / 1000.0 - width).abs() < 1e-9,
        "width {} against {width}",
        drawn.boundary.width()
    );
    assert!(
        (drawn.boundary.height() as f64 / 1000.0 - height).abs() < 1e-9,
        "height {} against {height}",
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
    assert_eq!(drawn.dummies, 4 * 7 + 2 * 4);
    assert_eq!(placement(&spec).unwrap().dummy_fingers(), drawn.dummies);
    // The rows' Activ starts after the ring (0.43 um) and the in strap (3 um).
    let activ_centre = 430.0 + 3000.0 + (0.15 * 2.0 + 26.0 * 0.51) * 1000.0 / 2.0;
    for (device, spec_device) in spec.devices.iter().enumerate() {
        let own: Vec<_> = drawn
            .fingers
            .iter()
            .filter(|f| f.device == device)
            .collect();
        assert_eq!(own.len(), spec_device.fingers);
        let x = own.iter().map(|f| f.x as f64).sum::<f64>() / own.len() as f64;
        assert!(
            (x - activ_centre).abs() < 1.0,
            "{} centroid {x} against {activ_centre}",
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
fn the_mirror_finger_width_is_the_equations_choice_with_gates_contacted_at_both_ends() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let points = Stage::load_all(&case("equations/points.toml")).unwrap();
    let probe = points.iter().find(|p| p.name == "probe").unwrap();
    let choice = choose_finger_width(&kit, probe, probe.gate.as_ref().unwrap(), true).unwrap();
    assert!(!choice.at_search_limit);
    assert_eq!(
        (choice.width_um * 1000.0).round() as i64,
        spec.finger_width,
        "{choice:?}"
    );
    assert_eq!(spec.finger_width, 3460);
}

/// The width of the Metal3 pin shape that carries each net's pin label.
fn pin_widths(drawn: &wellmatch::layout::ArrayLayout, kit: &Kit) -> Vec<(String, i64)> {
    let l = &kit.layers;
    drawn
        .top
        .labels
        .iter()
        .filter(|t| t.layer == l.metal3_pin)
        .map(|t| {
            let pin = drawn
                .top
                .shapes
                .iter()
                .find(|(layer, r)| {
                    *layer == l.metal3_pin
                        && r.x0 <= t.x
                        && t.x <= r.x1
                        && r.y0 <= t.y
                        && t.y <= r.y1
                })
                .map(|(_, r)| r.width())
                .unwrap();
            (t.text.clone(), pin)
        })
        .collect()
}

#[test]
fn the_mirror_straps_carry_their_currents_with_the_margin() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let drawn = draw_array(&spec).unwrap();
    let mut widths = pin_widths(&drawn, &kit);
    widths.sort();
    // 2 mA/um with 5% to spare: vss 11.9 mA, c 8 mA, y 3 mA, d3 0.9 mA (0.475 um, widened to
    // 1.11 um for the three Via2s that 0.945 mA needs on its track); in carries no current.
    assert_eq!(
        widths,
        [
            ("c".to_string(), 4200),
            ("d3".to_string(), 1110),
            ("in".to_string(), 3000),
            ("vss".to_string(), 6250),
            ("y".to_string(), 1575),
        ]
    );
    // Every pin is on Metal3, and vss has no pin on the ring's Metal1 any more.
    assert!(drawn
        .top
        .labels
        .iter()
        .all(|t| t.layer != kit.layers.metal1_pin));
}

#[test]
fn line_widths_follow_the_current_limits_just_past_each_limit() {
    let kit = Kit::named("ihp-sg13g2").unwrap();
    let metal = kit.metal_current;
    // 0.6 mA up to 0.3 um: just under 0.6 / 1.05 mA a minimum line, just over a wider one.
    assert_eq!(width_for(&kit, &metal, 0.5714), 200);
    assert_eq!(width_for(&kit, &metal, 0.5715), 305);
    // 2 mA/um above: 1.05 * 3 mA needs 1.575 um, 1.05 * 3.001 mA 5 nm more.
    assert_eq!(width_for(&kit, &metal, 3.0), 1575);
    assert_eq!(width_for(&kit, &metal, 3.001), 1580);
    assert_eq!(metal.max_ma(300), 0.6);
    assert!((metal.max_ma(305) - 0.61).abs() < 1e-12);
    let metal1 = kit.metal1_current;
    assert_eq!(metal1.max_ma(360), 0.36);
    assert!((metal1.max_ma(400) - 0.4).abs() < 1e-12);
}

#[test]
fn the_in_feed_matches_a_hand_calculation_and_stays_under_the_finger_share() {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let drawn = draw_array(&spec).unwrap();
    assert_eq!(drawn.feeds.len(), 1);
    let feed = &drawn.feeds[0];
    assert_eq!((feed.net.as_str(), feed.strap_width), ("in", 3000));

    // SHARE: (15 + 9) / (2 * 1) + 7 / (2 * 0.13) * (0.22 + 3.46 / 6) over 124 fingers
    let finger = 12.0 + 7.0 / 0.26 * (0.22 + 3.46 / 6.0);
    let share = finger / 124.0;
    assert!((feed.share_ohm - share).abs() < 1e-9, "{feed:?}");

    // STRAP: 3 um of Metal3 from the pin at the middle; each row's two gate tracks tap it
    // 0.27 um under and 3.88 um over its Activ, rows at a pitch of 5.07 um. Each half of the
    // strap carries half the current over 2.995 um, then drops a track's share at each tap:
    // 0.92 um between the tracks of neighbouring rows and 4.15 um across a row. The outer
    // rows hold 18 fingers, the others 22.
    let metal = 0.088;
    let steps = [
        (2.995, 62.0),
        (4.15, 51.0),
        (0.92, 40.0),
        (4.15, 29.0),
        (0.92, 18.0),
        (4.15, 9.0),
    ];
    let half: f64 = steps
        .iter()
        .map(|(length, beyond)| length * (beyond / 124.0_f64).powi(2))
        .sum();
    let strap = 2.0 * metal * half / 3.0;

    // VIA2: 7 by 9 Via2s on each row's plate under the strap, 9 ohm each.
    let vias = 9.0 / 63.0 * (4.0 * (22.0_f64 / 124.0).powi(2) + 2.0 * (18.0_f64 / 124.0).powi(2));

    // GATE TRACKS: two per row, 0.3 um of Metal2, each with half the row's share, from the
    // strap's edge to the first gate (1.425 um, or 2.445 um past the spare slot of an outer
    // row) and on past each gate at 0.51 um pitch, losing a gate's share at each.
    let track = |fingers: f64, first: f64| {
        let n = fingers;
        let along = 0.51 * (n - 1.0) * n * (2.0 * n - 1.0) / (6.0 * n * n);
        2.0 * metal * (first + along) / 0.3 * (fingers / 2.0 / 124.0).powi(2)
    };
    let tracks = 4.0 * track(22.0, 1.425) + 2.0 * track(18.0, 2.445);

    let hand = strap + vias + tracks;
    assert!(
        (feed.ohm - hand).abs() < 1e-9,
        "{} against {hand}",
        feed.ohm
    );
    assert!(feed.ohm * 1.05 <= feed.share_ohm, "{feed:?}");
}

#[test]
fn a_feed_that_no_strap_can_meet_is_drawn_at_the_widest_strap_and_reported() {
    // 300 fingers of 1.5 um in one row: the gate tracks alone exceed the share.
    let text = "kit = \"ihp-sg13g2\"\ncell = \"long\"\nfinger_width_um = 1.5\nrows = 1\n\n[[device]]\nname = \"M1\"\ngate = \"g\"\ndrain = \"d\"\nfingers = 300\ndrain_current_ma = 1.0\n";
    let spec = ArraySpec::parse(text, "inline").unwrap();
    let drawn = draw_array(&spec).unwrap();
    let feed = &drawn.feeds[0];
    assert_eq!(feed.strap_width, 16_000);
    assert!(feed.ohm > feed.share_ohm, "{feed:?}");
}

#[test]
fn a_finger_current_over_its_strip_and_vias_is_refused() {
    let text = |ma: f64| {
        format!("kit = \"ihp-sg13g2\"\ncell = \"hot\"\nfinger_width_um = 3.0\nrows = 1\n\n[[device]]\nname = \"M1\"\ngate = \"g\"\ndrain = \"d\"\nfingers = 4\ndrain_current_ma = {ma}\n")
    };
    // A drain column carries two fingers: 0.68 mA with the margin fits its 0.21 um strip
    // (0.36 mA limit) only if under 0.343 mA, that is 0.68 mA over 4 fingers.
    assert!(draw_array(&ArraySpec::parse(&text(0.68), "inline").unwrap()).is_ok());
    let err = draw_array(&ArraySpec::parse(&text(0.70), "inline").unwrap()).unwrap_err();
    assert!(err.to_string().contains("more than its strip"), "{err}");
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
    canvas.tie_row(Tie::N, 300, 600, true);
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
    canvas.tie_row(Tie::P, 300, 600, true);
    canvas.guard_ring(Tie::P, 2000);
    assert!(on(&canvas, l.nwell).is_empty());
    assert_eq!(on(&canvas, l.psd).len(), 5);
}

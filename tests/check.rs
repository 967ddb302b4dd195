mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::{case, design, gds_from_case, scratch};
use wellmatch::cells::array::{ArraySpec, Device};
use wellmatch::check::{
    centroids, check_file, nm_per_unit, off_centre, ArrayFile, Centroid, Conductor, Limits, Load,
    Report,
};
use wellmatch::geometry::{Cell, Rect};
use wellmatch::kit::Kit;
use wellmatch::layout::tiler::Slot;
use wellmatch::layout::{draw_array, gds_library, write_gds, ArrayLayout};

fn kit() -> Kit {
    Kit::named("ihp-sg13g2").unwrap()
}

/// The array file of the check_pair cases, with drain currents of 0.1 mA.
fn pair_file() -> ArrayFile {
    ArrayFile::load(&case("check_pair.toml")).unwrap()
}

fn check_case(name: &str) -> Report {
    check_case_with(name, &[pair_file()]).unwrap()
}

fn check_case_with(name: &str, files: &[ArrayFile]) -> wellmatch::Result<Report> {
    check_file(
        &kit(),
        &gds_from_case(name),
        None,
        &Limits::default(),
        files,
    )
}

fn rules(report: &Report) -> Vec<&'static str> {
    report.misses.iter().map(|m| m.rule).collect()
}

// CASES

#[test]
fn a_closed_ring_passes() {
    let report = check_case("check/closed.txt");
    assert!(report.misses.is_empty(), "{:?}", report.misses);
    let array = &report.arrays[0];
    assert_eq!(array.name, "check_pair");
    assert_eq!(
        (array.rows, array.dummies, array.ties, array.centroids.len()),
        (3, 12, 3, 2)
    );
}

#[test]
fn a_ring_gap_of_one_grid_step_fails_at_the_gap() {
    let report = check_case("check/ring_gap.txt");
    assert!(!report.misses.is_empty());
    assert!(
        rules(&report).iter().all(|r| *r == "guard ring"),
        "{:?}",
        report.misses
    );
    let gap = report
        .misses
        .iter()
        .find(|m| m.detail.contains("Activ and pSD"))
        .expect("the Activ gap is named");
    let x_cut = first_value(&case("check/ring_gap.txt"), "# cut at x =");
    assert!(
        (gap.x - x_cut).abs() <= 5,
        "gap reported at {} against the cut at {x_cut}",
        gap.x
    );
    assert!(gap.y < 500, "{gap}");
}

#[test]
fn a_centroid_just_inside_the_tolerance_passes() {
    let report = check_case("check/shift_45nm.txt");
    assert!(report.misses.is_empty(), "{:?}", report.misses);
    let shifted = report.arrays[0]
        .centroids
        .iter()
        .find(|c| c.device.starts_with("g=ga"))
        .unwrap();
    assert!((shifted.dx - 45.0).abs() < 1e-9, "{shifted:?}");
}

#[test]
fn a_centroid_just_past_the_tolerance_fails() {
    let report = check_case("check/shift_55nm.txt");
    assert_eq!(rules(&report), ["common centroid"], "{:?}", report.misses);
    assert!(
        report.misses[0].detail.contains("g=ga"),
        "{}",
        report.misses[0]
    );
    assert!(
        report.misses[0].detail.contains("0.055 um in x"),
        "{}",
        report.misses[0]
    );
}

#[test]
fn ring_contacts_just_within_reach_pass_and_just_past_fail() {
    let near = check_case("check/ring_5_contacts_out.txt");
    assert!(near.misses.is_empty(), "{:?}", near.misses);
    let far = check_case("check/ring_6_contacts_out.txt");
    assert_eq!(rules(&far), ["guard ring"], "{:?}", far.misses);
    assert!(
        far.misses[0].detail.contains("no contact within 1.000 um"),
        "{}",
        far.misses[0]
    );
}

#[test]
fn an_array_without_tie_rows_fails() {
    let report = check_case("check/no_ties.txt");
    assert!(
        rules(&report).contains(&"substrate ties"),
        "{:?}",
        report.misses
    );
}

#[test]
fn a_row_without_its_left_dummy_fails_on_the_left_only() {
    let report = check_case("check/no_left_dummy.txt");
    let dummies: Vec<_> = report
        .misses
        .iter()
        .filter(|m| m.rule == "dummies")
        .collect();
    assert_eq!(dummies.len(), 1, "{:?}", report.misses);
    assert!(dummies[0].detail.contains("at its left"), "{}", dummies[0]);
}

#[test]
fn a_row_without_its_right_dummy_fails_on_the_right_only() {
    let report = check_case("check/no_right_dummy.txt");
    let dummies: Vec<_> = report
        .misses
        .iter()
        .filter(|m| m.rule == "dummies")
        .collect();
    assert_eq!(dummies.len(), 1, "{:?}", report.misses);
    assert!(dummies[0].detail.contains("at its right"), "{}", dummies[0]);
}

#[test]
fn two_devices_given_in_both_orders_pass_alike() {
    let forward = check_case("check/closed.txt");
    let backward = check_case("check/closed_reversed.txt");
    assert!(backward.misses.is_empty(), "{:?}", backward.misses);
    let sorted = |report: &Report| {
        let mut list: Vec<(String, usize)> = report.arrays[0]
            .centroids
            .iter()
            .map(|c| (c.device.clone(), c.fingers))
            .collect();
        list.sort();
        list
    };
    assert_eq!(sorted(&forward), sorted(&backward));
    assert_eq!(
        sorted(&forward),
        [
            ("g=ga d/s=a/vss".to_string(), 4),
            ("g=gb d/s=b/vss".to_string(), 8)
        ]
    );
}

// DRAWN LAYERS ONLY

#[test]
fn a_slot_or_a_slit_in_the_ring_metal1_alone_fails_at_the_cut() {
    for name in ["check/ring_metal1_slot.txt", "check/ring_metal1_slit.txt"] {
        let report = check_case(name);
        assert_eq!(
            rules(&report),
            ["guard ring"],
            "{name}: {:?}",
            report.misses
        );
        assert!(
            report.misses[0].detail.contains("Metal1 of the ring open"),
            "{name}: {}",
            report.misses[0]
        );
        let x_cut = first_value(&case(name), "# cut at x =");
        assert!(
            (report.misses[0].x - x_cut).abs() <= 5,
            "{name}: reported at {} against the cut at {x_cut}",
            report.misses[0].x
        );
    }
}

#[test]
fn the_ring_left_side_drawn_metal1_deleted_fails() {
    let report = check_case("check/ring_left_metal1_deleted.txt");
    assert!(
        rules(&report).iter().all(|r| *r == "guard ring"),
        "{:?}",
        report.misses
    );
    let open = report
        .misses
        .iter()
        .find(|m| m.detail.contains("Metal1 of the ring open"))
        .expect("the Metal1 gap is named");
    assert!(open.x < 430, "{open}");
    // Contacts without Metal1 over them reach nothing.
    assert!(
        report
            .misses
            .iter()
            .any(|m| m.detail.contains("no contact within") && m.x < 430),
        "{:?}",
        report.misses
    );
}

// DATABASE UNIT

#[test]
fn a_5nm_unit_gives_the_result_of_the_1nm_unit() {
    for name in ["closed", "shift_45nm", "shift_55nm"] {
        let fine = check_case(&format!("check/{name}.txt"));
        let coarse = check_case(&format!("check/{name}_5nm_unit.txt"));
        assert_eq!(fine.misses, coarse.misses, "{name}");
        let summary = |report: &Report| -> Vec<(usize, usize, usize, Vec<Centroid>)> {
            report
                .arrays
                .iter()
                .map(|a| (a.rows, a.dummies, a.ties, a.centroids.clone()))
                .collect()
        };
        assert_eq!(summary(&fine), summary(&coarse), "{name}");
    }
    assert_eq!(
        rules(&check_case("check/shift_55nm_5nm_unit.txt")),
        ["common centroid"]
    );
}

#[test]
fn a_unit_of_no_whole_nanometres_stops_the_check() {
    let err = check_case_with("check/closed_odd_unit.txt", &[pair_file()]).unwrap_err();
    assert!(
        err.to_string()
            .contains("the database unit of 2.500e-9 m is not a whole number of nanometres"),
        "{err}"
    );
}

#[test]
fn units_scale_by_whole_nanometres_only() {
    assert_eq!(nm_per_unit(1e-9).unwrap(), 1);
    assert_eq!(nm_per_unit(5e-9).unwrap(), 5);
    assert_eq!(nm_per_unit(1e-6).unwrap(), 1000);
    assert_eq!(nm_per_unit(1e-3).unwrap(), 1_000_000);
    for unit in [2.5e-9, 0.5e-9, 1e-10, 0.0, -1e-9, f64::NAN, f64::INFINITY] {
        assert!(
            nm_per_unit(unit)
                .unwrap_err()
                .to_string()
                .contains("not a whole number of nanometres"),
            "{unit}"
        );
    }
    for unit in [1.000001e-3, 1.0] {
        assert!(
            nm_per_unit(unit)
                .unwrap_err()
                .to_string()
                .contains("is over 1 mm"),
            "{unit}"
        );
    }
}

// PIN LABELS

#[test]
fn nets_without_labels_fail() {
    for (name, lacking) in [
        ("no_labels", "no pin or text label"),
        ("no_pin_labels", "no pin label"),
        ("no_text_labels", "no text label"),
    ] {
        let report = check_case(&format!("check/{name}.txt"));
        assert_eq!(
            report.misses.len(),
            5,
            "{name}: one per net of vss, ga, gb, a and b: {:?}",
            report.misses
        );
        assert!(
            report
                .misses
                .iter()
                .all(|m| m.rule == "pin labels" && m.detail.contains(lacking)),
            "{name}: {:?}",
            report.misses
        );
    }
}

#[test]
fn a_label_moved_off_its_metal_fails() {
    let report = check_case("check/label_a_moved.txt");
    assert!(
        rules(&report).iter().all(|r| *r == "pin labels"),
        "{:?}",
        report.misses
    );
    let stray: Vec<_> = report
        .misses
        .iter()
        .filter(|m| m.detail.contains("lies on no drawn metal of 30/0"))
        .collect();
    assert_eq!(stray.len(), 2, "{:?}", report.misses);
    assert!(
        stray.iter().any(|m| m.detail.contains("pin label a"))
            && stray.iter().any(|m| m.detail.contains("text label a"))
    );
    assert!(
        report.misses.iter().any(|m| m
            .detail
            .contains("the net of a finger's side has no pin or text label")),
        "{:?}",
        report.misses
    );
}

#[test]
fn a_label_on_the_edge_of_its_metal_passes_and_just_past_fails() {
    let on = check_case("check/label_a_on_edge.txt");
    assert!(on.misses.is_empty(), "{:?}", on.misses);
    let past = check_case("check/label_a_past_edge.txt");
    assert_eq!(
        past.misses
            .iter()
            .filter(|m| m.detail.contains("label a on 30/"))
            .count(),
        2,
        "{:?}",
        past.misses
    );
}

#[test]
fn two_labels_on_one_net_fail() {
    let report = check_case("check/second_label_on_a.txt");
    assert_eq!(
        rules(&report),
        ["pin labels", "pin labels"],
        "{:?}",
        report.misses
    );
    assert!(
        report
            .misses
            .iter()
            .any(|m| m.detail.contains("one net carries the labels a and b")),
        "{:?}",
        report.misses
    );
    assert!(
        report
            .misses
            .iter()
            .any(|m| m.detail.contains("the label b names two separate nets")),
        "{:?}",
        report.misses
    );
}

#[test]
fn one_label_on_two_nets_fails() {
    let report = check_case("check/label_a_on_two_nets.txt");
    assert_eq!(rules(&report), ["pin labels"], "{:?}", report.misses);
    assert!(
        report.misses[0]
            .detail
            .contains("the label a names two separate nets"),
        "{}",
        report.misses[0]
    );
}

// SUBSTRATE TIES

fn upper_row_lacks_its_tie(report: &Report) {
    assert_eq!(rules(report), ["substrate ties"], "{:?}", report.misses);
    assert!(
        report.misses[0]
            .detail
            .contains("within 0.500 um of its Activ"),
        "{}",
        report.misses[0]
    );
    // Rows of the pair sit 2.96 um apart, the upper one's Activ from 7.39 to 8.89 um.
    assert!(
        report.misses[0].y > 7390,
        "the upper row is named: {}",
        report.misses[0]
    );
}

#[test]
fn a_tie_without_contacts_fails() {
    let report = check_case("check/uncontacted_tie.txt");
    upper_row_lacks_its_tie(&report);
    assert_eq!(report.arrays[0].ties, 2);
}

#[test]
fn a_tie_without_psd_fails() {
    let report = check_case("check/tie_psd_stripped.txt");
    upper_row_lacks_its_tie(&report);
    assert_eq!(report.arrays[0].ties, 2);
}

#[test]
fn a_tie_without_metal1_on_its_contacts_fails() {
    let report = check_case("check/tie_metal1_deleted.txt");
    let ties: Vec<_> = report
        .misses
        .iter()
        .filter(|m| m.rule == "substrate ties")
        .collect();
    assert_eq!(ties.len(), 1, "{:?}", report.misses);
    assert!(ties[0].y > 7390, "the upper row is named: {}", ties[0]);
    assert_eq!(report.arrays[0].ties, 2);
}

#[test]
fn a_tie_just_along_the_whole_row_passes_and_just_short_fails() {
    let along = check_case("check/tie_0nm_short_of_the_row.txt");
    assert!(along.misses.is_empty(), "{:?}", along.misses);
    upper_row_lacks_its_tie(&check_case("check/tie_5nm_short_of_the_row.txt"));
}

#[test]
fn a_tie_just_within_reach_passes_and_just_past_fails() {
    let near = check_case("check/tie_gap_500nm.txt");
    assert!(near.misses.is_empty(), "{:?}", near.misses);
    upper_row_lacks_its_tie(&check_case("check/tie_gap_505nm.txt"));
}

#[test]
fn a_missing_gds_fails_with_a_clear_message() {
    let err = check_file(
        &kit(),
        Path::new("build/test/no_such.gds"),
        None,
        &Limits::default(),
        &[pair_file()],
    )
    .unwrap_err();
    assert!(
        err.to_string().contains("no_such.gds: no such GDS file"),
        "{err}"
    );
}

#[test]
fn a_truncated_gds_fails_with_a_clear_message() {
    let whole = gds_from_case("check/closed.txt");
    let bytes = std::fs::read(&whole).unwrap();
    let path = scratch("check_truncated").join("truncated.gds");
    std::fs::write(&path, &bytes[..bytes.len() * 2 / 3]).unwrap();
    let err = check_file(&kit(), &path, None, &Limits::default(), &[pair_file()]).unwrap_err();
    assert!(
        err.to_string()
            .contains("truncated.gds: cannot read the GDS"),
        "{err}"
    );
}

// CENTROID RULE

fn centroid(dx: f64, dy: f64) -> Centroid {
    Centroid {
        device: "d".to_string(),
        fingers: 2,
        x: dx,
        y: dy,
        dx,
        dy,
        mean_dx2: dx * dx,
        mean_dy2: dy * dy,
        mean_dxdy: dx * dy,
    }
}

#[test]
fn the_worse_axis_decides_in_both_orders() {
    assert!(off_centre(&centroid(55.0, 10.0), 50));
    assert!(off_centre(&centroid(10.0, 55.0), 50));
    assert!(off_centre(&centroid(-55.0, 10.0), 50));
    assert!(off_centre(&centroid(10.0, -55.0), 50));
    assert!(!off_centre(&centroid(45.0, 10.0), 50));
    assert!(!off_centre(&centroid(10.0, 45.0), 50));
    assert!(!off_centre(&centroid(50.0, -50.0), 50));
}

#[test]
fn centroids_do_not_depend_on_the_order_of_fingers() {
    let a = [
        ("A".to_string(), 0, 0),
        ("B".to_string(), 10, 20),
        ("A".to_string(), 30, 40),
    ];
    let b = [a[2].clone(), a[1].clone(), a[0].clone()];
    let mut first = centroids(&a, (15.0, 20.0));
    let mut second = centroids(&b, (15.0, 20.0));
    first.sort_by(|p, q| p.device.cmp(&q.device));
    second.sort_by(|p, q| p.device.cmp(&q.device));
    assert_eq!(first, second);
    assert_eq!(
        (first[0].x, first[0].y, first[0].dx, first[0].dy),
        (15.0, 20.0, 0.0, 0.0)
    );
    assert_eq!((first[1].dx, first[1].dy), (-5.0, 0.0));
}

// THE MIRROR ARRAY

/// The mirror's array file with its drain currents scaled.
fn mirror_file(scale: f64) -> ArrayFile {
    let mut file = ArrayFile::load(&design("lna_mirror.toml")).unwrap();
    for device in file.spec.devices.iter_mut() {
        device.drain_current_ma *= scale;
    }
    file
}

fn mirror(folder: &str) -> (ArraySpec, ArrayLayout, Report) {
    mirror_edited(folder, &mirror_file(1.0), |_| {})
}

/// The mirror array as the tiler draws it, edited before it is written and checked.
fn mirror_edited(
    folder: &str,
    file: &ArrayFile,
    edit: impl FnOnce(&mut ArrayLayout),
) -> (ArraySpec, ArrayLayout, Report) {
    let spec = ArraySpec::load(&design("lna_mirror.toml")).unwrap();
    let mut drawn = draw_array(&spec).unwrap();
    edit(&mut drawn);
    let path = scratch(folder).join("lna_mirror.gds");
    write_gds(
        &path,
        &gds_library("lna_mirror", &[&drawn.unit, &drawn.top]),
    )
    .unwrap();
    let report = check_file(
        &kit(),
        &path,
        Some("lna_mirror"),
        &Limits::default(),
        std::slice::from_ref(file),
    )
    .unwrap();
    (spec, drawn, report)
}

fn the_mirror_passes_at(folder: &str, file: &ArrayFile) {
    let (_, _, report) = mirror_edited(folder, file, |_| {});
    assert!(report.misses.is_empty(), "{:?}", report.misses);
    assert_eq!(report.arrays.len(), 1);
    assert_eq!(
        (
            report.arrays[0].rows,
            report.arrays[0].dummies,
            report.arrays[0].ties
        ),
        (7, 36, 7)
    );
}

#[test]
fn the_mirror_passes_the_check() {
    the_mirror_passes_at("check_mirror_passes", &mirror_file(1.0));
}

#[test]
fn the_mirror_passes_the_check_at_a_hundredth_of_its_currents() {
    the_mirror_passes_at("check_mirror_passes_hundredth", &mirror_file(0.01));
}

#[test]
fn the_mirror_centroid_of_m3_matches_a_hand_calculation() {
    let (_, drawn, report) = mirror("check_mirror_centroid");

    // M3's five pairs fill the centre row, 5 slots centred on rows of 11, so its gates are
    // gates 2 to 11 of a row shifted by 6 finger pitches. Gate g of a full row sits
    // 0.43 + 3.0 + 0.15 + 0.255 + 0.51 g um from the left edge (ring, in strap, Activ beyond
    // the first column), and a full row has 26 gates.
    let left = 0.43 + 3.0 + 0.15 + 0.255;
    assert_eq!(drawn.placement.slots[3].len(), 5);
    let gates: Vec<f64> = (2..12).map(|g| left + 0.51 * (g + 6) as f64).collect();
    let hand_x = gates.iter().sum::<f64>() / gates.len() as f64;
    let hand_centre = left + 0.51 * 25.0 / 2.0;

    let m3 = report.arrays[0]
        .centroids
        .iter()
        .find(|c| c.device == "g=y d/s=d3/vss")
        .expect("M3 is found");
    assert_eq!(m3.fingers, 10);
    assert!(
        (m3.x / 1000.0 - hand_x).abs() < 1e-6,
        "{} against {hand_x}",
        m3.x
    );
    assert!((report.arrays[0].centre.0 / 1000.0 - hand_centre).abs() < 1e-6);
    assert!((hand_x - hand_centre).abs() < 1e-6);
    // In y M3's row is the centre row.
    assert!((m3.y - report.arrays[0].centre.1).abs() < 1e-6, "{m3:?}");
}

#[test]
fn the_mirror_with_its_y_labels_moved_fails() {
    let (_, _, report) = mirror_edited("check_mirror_y_moved", &mirror_file(1.0), |drawn| {
        // Off the 1.575 um strap of y, into the gap before the strap of c.
        for label in drawn.top.labels.iter_mut().filter(|t| t.text == "y") {
            label.x += 1000;
        }
    });
    assert!(
        rules(&report).iter().all(|r| *r == "pin labels"),
        "{:?}",
        report.misses
    );
    assert_eq!(
        report
            .misses
            .iter()
            .filter(|m| m.detail.contains("label y on 30/"))
            .count(),
        2,
        "{:?}",
        report.misses
    );
    assert!(
        report
            .misses
            .iter()
            .any(|m| m.detail.contains("the net of a finger's side")),
        "{:?}",
        report.misses
    );
}

#[test]
fn the_mirror_without_the_ring_left_side_drawn_metal1_fails() {
    let kit = kit();
    let (_, _, report) = mirror_edited("check_mirror_left_metal1", &mirror_file(0.01), |drawn| {
        let inside = drawn.inside;
        let before = drawn.top.shapes.len();
        drawn.top.shapes.retain(|(l, r)| {
            !(*l == kit.layers.metal1
                && r.x1 == inside.x0
                && r.y0 == inside.y0
                && r.y1 == inside.y1)
        });
        assert_eq!(drawn.top.shapes.len(), before - 1);
    });
    assert!(
        rules(&report).iter().all(|r| *r == "guard ring"),
        "{:?}",
        report.misses
    );
    assert!(
        report
            .misses
            .iter()
            .any(|m| m.detail.contains("Metal1 of the ring open")),
        "{:?}",
        report.misses
    );
}

#[test]
fn the_mirror_with_one_tie_stripped_of_psd_fails() {
    let kit = kit();
    let (_, _, report) = mirror_edited("check_mirror_tie_psd", &mirror_file(1.0), |drawn| {
        // The pSD of the six tie rows above the first, each 0.455 + 2 * 0.03 um high.
        let mut ties: Vec<usize> = (0..drawn.top.shapes.len())
            .filter(|i| {
                drawn.top.shapes[*i].0 == kit.layers.psd && drawn.top.shapes[*i].1.height() == 515
            })
            .collect();
        assert_eq!(ties.len(), 6);
        ties.sort_by_key(|i| drawn.top.shapes[*i].1.y0);
        drawn.top.shapes.remove(ties[1]);
    });
    assert_eq!(rules(&report), ["substrate ties"], "{:?}", report.misses);
    assert_eq!(report.arrays[0].ties, 6);
}

// SECOND MOMENTS

#[test]
fn second_moments_on_check_pair_match_a_hand_calculation() {
    // In closed.txt the gates with a Via1 at either end are the device fingers, four a row at
    // x = 4.095, 4.605, 5.115 and 5.625 um, 0.255 um to either side of the drain columns whose
    // Via1 sit on the a and b tracks at x = 4.350 and 5.370 um. The rows' gates span y = 1.255
    // to 3.495, 4.215 to 6.455 and 7.175 to 9.415 um (centres 2.375, 5.335 and 8.295 um); MA
    // holds the centre row and MB the rows below and above it. With the dummies the gates span
    // x = 3.010 to 6.710 um, so the centre is (4.860, 5.335) um. shift_45nm.txt moves every MA
    // finger 45 nm to the right, which leaves the centre where it is.
    let columns = [
        ("g=ga d/s=a/vss", vec![(5.335, [4.35, 5.37])]),
        (
            "g=gb d/s=b/vss",
            vec![(2.375, [4.35, 5.37]), (8.295, [4.35, 5.37])],
        ),
    ];
    let centre = (4.86, 5.335);
    for (name, shift) in [("check/closed.txt", 0.0), ("check/shift_45nm.txt", 0.045)] {
        let report = check_case(name);
        assert_eq!(report.arrays[0].centre, (4860.0, 5335.0), "{name}");
        for (device, rows) in &columns {
            let mut fingers = Vec::new();
            for (y, drains) in rows {
                for x in drains {
                    let moved = if device.contains("ga") { shift } else { 0.0 };
                    fingers.push((x - 0.255 + moved, *y));
                    fingers.push((x + 0.255 + moved, *y));
                }
            }
            let count = fingers.len() as f64;
            let mean = |f: &dyn Fn(f64, f64) -> f64| {
                fingers
                    .iter()
                    .map(|(x, y)| f(x - centre.0, y - centre.1))
                    .sum::<f64>()
                    / count
            };
            let hand = [
                mean(&|dx, _| dx * dx),
                mean(&|_, dy| dy * dy),
                mean(&|dx, dy| dx * dy),
            ];
            let found = report.arrays[0]
                .centroids
                .iter()
                .find(|c| c.device == *device)
                .unwrap();
            let um2 = [found.mean_dx2, found.mean_dy2, found.mean_dxdy].map(|v| v / 1e6);
            for (got, want) in um2.iter().zip(hand) {
                assert!(
                    (got - want).abs() < 1e-9,
                    "{name} {device}: {um2:?} against {hand:?}"
                );
            }
        }
    }

    // The values by hand. Every row holds fingers at dx = -0.765, -0.255, 0.255 and 0.765 um,
    // so dx2 = (0.765^2 + 0.255^2) / 2 = 0.325125 um2 for both devices. MA's row is the centre
    // row (dy2 = 0) and MB's rows sit at dy = -2.96 and 2.96 um (dy2 = 8.7616 um2). Each row is
    // symmetric in x, so dxdy = 0 for both; the mirror test below gives dxdy of either sign.
    // Moved 45 nm, MA's fingers sit at dx = -0.720, -0.210, 0.300 and 0.810 um, so
    // dx2 = (0.5184 + 0.0441 + 0.09 + 0.6561) / 4 = 0.32715 um2.
    let moments = |name: &str, device: &str| -> [f64; 3] {
        let report = check_case(name);
        let found = report.arrays[0]
            .centroids
            .iter()
            .find(|c| c.device == device)
            .unwrap()
            .clone();
        [found.mean_dx2, found.mean_dy2, found.mean_dxdy]
    };
    for (name, device, want) in [
        ("check/closed.txt", "g=ga d/s=a/vss", [325_125.0, 0.0, 0.0]),
        (
            "check/closed.txt",
            "g=gb d/s=b/vss",
            [325_125.0, 8_761_600.0, 0.0],
        ),
        (
            "check/shift_45nm.txt",
            "g=ga d/s=a/vss",
            [327_150.0, 0.0, 0.0],
        ),
    ] {
        let got = moments(name, device);
        assert!(
            got.iter().zip(want).all(|(g, w)| (g - w).abs() < 1e-3),
            "{name} {device}: {got:?} against {want:?}"
        );
    }
}

#[test]
fn second_moments_of_the_mirror_match_a_hand_calculation() {
    let (_, drawn, report) = mirror("check_mirror_moments");

    // The rows of the placement, bottom to top (A for M1, B for M2, C for M3, a dot for a
    // dummy pair). A pair in slot s of an 11-slot row has its drain column 1.02 (s - 5) um
    // from the centre in x (the centre slot holds the array centre, 10.210 um), and its two
    // fingers 0.255 um to either side; the 5 slots of M3's row are centred on the same x. Row r
    // sits 5.07 (r - 3) um from the centre in y.
    let rows = [
        ".BABBABABB.",
        "BBBABBBABBB",
        "BABBBBABBAB",
        "CCCCC",
        "BABBAABBBAB",
        "BBBABABABBB",
        ".BBABBBBAB.",
    ];
    let placed: Vec<String> = drawn
        .placement
        .slots
        .iter()
        .map(|row| {
            row.iter()
                .map(|s| match s {
                    Slot::Device(d) => ['A', 'B', 'C'][*d],
                    Slot::Dummy => '.',
                })
                .collect()
        })
        .collect();
    assert_eq!(placed, rows);

    // M1: its 17 pairs sit at (s - 5, r - 3) = (-3, -3), (0, -3), (2, -3), (-2, -2), (2, -2),
    // (-4, -1), (1, -1), (4, -1), (-4, 1), (-1, 1), (0, 1), (4, 1), (-2, 2), (0, 2), (2, 2),
    // (-2, 3) and (3, 3). The sums over pairs are 108 for (s - 5)^2, 72 for (r - 3)^2 and 4 for
    // (s - 5)(r - 3), so dx2 = 0.255^2 + 1.02^2 108/17 = 6.674625 um2,
    // dy2 = 5.07^2 72/17 = 108.8678 um2 and dxdy = 1.02 5.07 4/17 = 1.2168 um2.
    // M2: the six outer rows' 62 device slots sum to 560 in (s - 5)^2 and to 0 in
    // (s - 5)(r - 3), so M2's 45 pairs take 452 and -4; with 6, 9, 8, 7, 8 and 7 pairs in rows
    // 0, 1, 2, 4, 5 and 6, (r - 3)^2 sums to 200. So dx2 = 0.255^2 + 1.02^2 452/45 = 10.515265,
    // dy2 = 5.07^2 200/45 = 114.244 and dxdy = 1.02 5.07 (-4)/45 = -0.45968 um2.
    // M3: slots at -2 to 2 in its own row, dx2 = 0.255^2 + 1.02^2 10/5 = 2.145825 um2.
    let mut hand: Vec<(&str, [f64; 3])> = Vec::new();
    for (letter, device) in [
        ('A', "g=in d/s=vss/y"),
        ('B', "g=in d/s=c/vss"),
        ('C', "g=y d/s=d3/vss"),
    ] {
        let mut fingers = Vec::new();
        for (r, row) in rows.iter().enumerate() {
            let middle = (row.len() as f64 - 1.0) / 2.0;
            for (s, slot) in row.chars().enumerate() {
                if slot == letter {
                    let x = 1.02 * (s as f64 - middle);
                    let y = 5.07 * (r as f64 - 3.0);
                    fingers.push((x - 0.255, y));
                    fingers.push((x + 0.255, y));
                }
            }
        }
        let count = fingers.len() as f64;
        let mean = |f: &dyn Fn(f64, f64) -> f64| {
            fingers.iter().map(|(x, y)| f(*x, *y)).sum::<f64>() / count
        };
        hand.push((
            device,
            [
                mean(&|dx, _| dx * dx),
                mean(&|_, dy| dy * dy),
                mean(&|dx, dy| dx * dy),
            ],
        ));
    }
    assert!((hand[0].1[2] - 1.2168).abs() < 1e-9, "{hand:?}");
    assert!((hand[1].1[2] + 0.45968).abs() < 1e-9, "{hand:?}");

    assert_eq!(report.arrays[0].centre, (10_210.0, 18_565.0));
    for (device, want) in &hand {
        let found = report.arrays[0]
            .centroids
            .iter()
            .find(|c| c.device == *device)
            .expect("the device is found");
        let um2 = [found.mean_dx2, found.mean_dy2, found.mean_dxdy].map(|v| v / 1e6);
        for (got, want) in um2.iter().zip(want) {
            assert!(
                (got - want).abs() < 1e-6,
                "{device}: {um2:?} against {want:?}"
            );
        }
    }
}

// CURRENT DENSITY

#[test]
fn wire_and_cut_limits_follow_the_process_specification() {
    let limits = kit().current_limits();
    // IMAXM1 0.36 mA from 0.16 to 0.36 um and JMAXM1 1 mA/um above; below 0.16 um, where the
    // specification gives nothing, the density is taken.
    for (width, limit) in [
        (150, 0.15),
        (160, 0.36),
        (300, 0.36),
        (360, 0.36),
        (365, 0.365),
        (1000, 1.0),
    ] {
        assert!(
            (limits.metal1.at(width) - limit).abs() < 1e-12,
            "Metal1 {width}"
        );
    }
    // IMAXMn 0.6 mA from 0.2 to 0.3 um and JMAXMn 2 mA/um above, for Metal2 to Metal5.
    for metal in [limits.metal2, limits.metal3, limits.metal4, limits.metal5] {
        for (width, limit) in [
            (195, 0.39),
            (200, 0.6),
            (250, 0.6),
            (300, 0.6),
            (305, 0.61),
            (400, 0.8),
        ] {
            assert!(
                (metal.at(width) - limit).abs() < 1e-12,
                "{} {width}",
                metal.current.name
            );
        }
        assert_eq!(metal.density.section, "2.15");
    }
    assert_eq!(
        (limits.metal1.current.name, limits.metal1.density.name),
        ("IMAXM1", "JMAXM1")
    );
    assert_eq!(limits.metal5.density.name, "JMAXM5");
    assert_eq!((limits.cont.value, limits.cont.name), (0.3, "JMAXCNT"));
    for via in [limits.via1, limits.via2, limits.via3, limits.via4] {
        assert_eq!((via.value, via.section), (0.4, "2.15"), "{}", via.name);
    }
}

/// A one-row array drawn by hand for the current rule, sizes in nm. Device MA has two fingers
/// 2 um wide on either side of one drain column at x = 1 um. The drain runs up a Metal1 strip,
/// a Via1 array, a Metal2 wire and a Via2 array to the Metal3 strap of pin a; the two source
/// columns run up Metal1 strips 0.6 um wide into a Metal1 bar 1.2 um wide with pin vss.
/// Every conductor but the one a test narrows holds at least 0.8 mA, or 0.6 mA for a source
/// strip, which carries half. The cell hand_drawn holds the row, named current_row by its
/// TEXT label. It has no guard ring, ties or dummies, so its tests look at the current rule
/// alone.
#[derive(Clone, Copy)]
struct Row {
    strap: i64,
    via1: usize,
    via2: usize,
    metal2: i64,
    drain_strip: i64,
    drain_contacts: usize,
    source_by_poly: bool, // the right source strip reaches the bar through GatPoly only
    strap_fill: bool,     // the strap drawn as Metal3 fill
    metal2_slit: bool,    // a Metal2 slit 10 nm wide along the middle of the Metal2 wire
}

const ROW: Row = Row {
    strap: 400,
    via1: 4,
    via2: 3,
    metal2: 600,
    drain_strip: 1200,
    drain_contacts: 5,
    source_by_poly: false,
    strap_fill: false,
    metal2_slit: false,
};

impl Row {
    fn draw(&self) -> Cell {
        let kit = kit();
        let l = &kit.layers;
        let around = |width: i64, y0: i64, y1: i64| {
            Rect::new(1000 - width / 2, y0, 1000 - width / 2 + width, y1)
        };
        let mut cell = Cell::new("hand_drawn");

        // FINGERS AND GATE
        cell.add(l.activ, Rect::new(-300, 0, 2300, 2000));
        for x in [500, 1500] {
            cell.add(l.gatpoly, Rect::new(x - 65, -700, x + 65, 2180));
        }
        cell.add(l.gatpoly, Rect::new(435, -700, 1565, -400));
        cell.add(l.cont, Rect::new(920, -630, 1080, -470));
        cell.add(l.metal1, Rect::new(850, -700, 1150, -400));
        for (x, contacts) in [(0, 5), (1000, self.drain_contacts), (2000, 5)] {
            for k in 0..contacts as i64 {
                cell.add(
                    l.cont,
                    Rect::new(x - 80, 200 + 340 * k, x + 80, 360 + 340 * k),
                );
            }
        }

        // SOURCES
        cell.add(l.metal1, Rect::new(-300, 100, 300, 2400));
        cell.add(l.metal1, Rect::new(-300, 2300, 2300, 3500));
        if self.source_by_poly {
            cell.add(l.metal1, Rect::new(1700, 100, 2300, 2280));
            cell.add(l.gatpoly, Rect::new(1900, 2100, 2100, 2700));
            cell.add(l.cont, Rect::new(1920, 2110, 2080, 2270));
            cell.add(l.cont, Rect::new(1920, 2500, 2080, 2660));
        } else {
            cell.add(l.metal1, Rect::new(1700, 100, 2300, 2400));
        }

        // DRAIN UP TO THE STRAP
        cell.add(l.metal1, around(self.drain_strip, 100, 1900));
        for k in 0..self.via1 as i64 {
            cell.add(l.via1, Rect::new(905, 300 + 410 * k, 1095, 490 + 410 * k));
        }
        let via2_top = 3990 + 410 * (self.via2 as i64 - 1);
        cell.add(l.metal2, around(self.metal2, 200, via2_top + 100));
        if self.metal2_slit {
            cell.add(l.metal2.slit(), around(10, 200, via2_top + 100));
        }
        for k in 0..self.via2 as i64 {
            cell.add(l.via2, Rect::new(905, 3800 + 410 * k, 1095, 3990 + 410 * k));
        }
        let strap_top = (via2_top + 100).max(5700);
        let strap = if self.strap_fill {
            l.metal3.filler()
        } else {
            l.metal3
        };
        cell.add(strap, around(self.strap, 3700, strap_top));

        // LABELS
        for (pin, text, net, x, y) in [
            (l.metal1_pin, l.metal1_text, "ga", 1000, -550),
            (l.metal1_pin, l.metal1_text, "vss", -100, 2900),
            (l.metal3_pin, l.metal3_text, "a", 1000, strap_top - 200),
        ] {
            cell.label(pin, net, x, y);
            cell.label(text, net, x, y);
        }
        cell.label(l.text, "current_row", -300, -1000);
        cell
    }
}

/// The array file of the hand-drawn row, MA drawing `current` mA.
fn row_file(current: f64) -> ArrayFile {
    let text = format!(
        "kit = \"ihp-sg13g2\"\ncell = \"current_row\"\nfinger_width_um = 2.0\nrows = 1\n\n[[device]]\nname = \"MA\"\ngate = \"ga\"\ndrain = \"a\"\nfingers = 2\ndrain_current_ma = {current}\n"
    );
    ArrayFile {
        path: PathBuf::from("current_row.toml"),
        spec: ArraySpec::parse(&text, "current_row.toml").unwrap(),
    }
}

fn check_row(folder: &str, row: &Row, current: f64) -> Report {
    let path = scratch(folder).join("current_row.gds");
    write_gds(&path, &gds_library("hand_drawn", &[&row.draw()])).unwrap();
    check_file(
        &kit(),
        &path,
        None,
        &Limits::default(),
        &[row_file(current)],
    )
    .unwrap()
}

fn current_misses(report: &Report) -> Vec<String> {
    report
        .misses
        .iter()
        .filter(|m| m.rule == "current density")
        .map(|m| m.detail.clone())
        .collect()
}

#[test]
fn the_hand_drawn_row_is_charged_as_a_hand_calculation() {
    let report = check_row("check_row_charges", &ROW, 0.5);
    assert!(report.currents_checked);
    assert!(current_misses(&report).is_empty(), "{:?}", report.misses);

    // The drain's path carries both fingers, 0.5 mA, and so does the vss bar with the pin.
    // Each source strip and the contact array under it carry the one finger beside it.
    let wire = |width| Conductor::Wire { width };
    let cuts = |count| Conductor::Cuts { count };
    let mut want = vec![
        ("Metal3", "a", wire(400), 0.5, 0.8),
        ("Via2", "a", cuts(3), 0.5, 1.2),
        ("Metal2", "a", wire(600), 0.5, 1.2),
        ("Via1", "a", cuts(4), 0.5, 1.6),
        ("Metal1", "a", wire(1200), 0.5, 1.2),
        ("Cont", "a", cuts(5), 0.5, 1.5),
        ("Metal1", "vss", wire(1200), 0.5, 1.2),
        ("Metal1", "vss", wire(600), 0.25, 0.6),
        ("Metal1", "vss", wire(600), 0.25, 0.6),
        ("Cont", "vss", cuts(5), 0.25, 1.5),
        ("Cont", "vss", cuts(5), 0.25, 1.5),
    ];
    let mut got: Vec<(&str, &str, Conductor, f64, f64)> = report
        .loads
        .iter()
        .map(|l| (l.layer, l.net.as_str(), l.conductor, l.charge, l.limit))
        .collect();
    let key =
        |t: &(&str, &str, Conductor, f64, f64)| format!("{} {} {:?} {:.6}", t.0, t.1, t.2, t.3);
    want.sort_by_key(key);
    got.sort_by_key(key);
    assert_eq!(got.len(), want.len(), "{got:?}");
    for (g, w) in got.iter().zip(&want) {
        assert_eq!((g.0, g.1, g.2), (w.0, w.1, w.2), "{got:?}");
        assert!(
            (g.3 - w.3).abs() < 1e-9 && (g.4 - w.4).abs() < 1e-9,
            "{g:?} against {w:?}"
        );
    }
    assert!(report.loads.iter().all(|l| l.array == "current_row"));
    let largest = report.largest_load().unwrap();
    assert_eq!((largest.layer, largest.net.as_str()), ("Metal3", "a"));
}

#[test]
fn fill_conducts_and_a_slit_splits_a_wire() {
    let filled = check_row(
        "check_row_strap_fill",
        &Row {
            strap_fill: true,
            ..ROW
        },
        0.5,
    );
    assert!(current_misses(&filled).is_empty(), "{:?}", filled.misses);
    let strap: Vec<&Load> = filled
        .loads
        .iter()
        .filter(|l| l.layer == "Metal3")
        .collect();
    assert_eq!(strap.len(), 1);
    assert!((strap[0].charge - 0.5).abs() < 1e-9, "{}", strap[0]);

    // The slit leaves two wires of 0.295 um, two parallel paths that each carry all of MA
    // through the Via1 and Via2 that straddle the slit.
    let slit = check_row(
        "check_row_metal2_slit",
        &Row {
            metal2_slit: true,
            ..ROW
        },
        0.5,
    );
    assert!(current_misses(&slit).is_empty(), "{:?}", slit.misses);
    let metal2: Vec<String> = slit
        .loads
        .iter()
        .filter(|l| l.layer == "Metal2")
        .map(|l| l.to_string())
        .collect();
    assert_eq!(
        metal2,
        ["Metal2 wire of net a: 0.500 mA in 0.295 um, limit 0.600 mA"; 2]
    );
}

#[test]
fn a_metal3_strap_5_percent_over_its_limit_fails_and_5_percent_under_passes() {
    // JMAXM3: 2 mA/um above 0.3 um, so 0.8 mA in the 0.4 um strap, which carries all of MA.
    let limit = 2.0 * ROW.strap as f64 / 1000.0;
    let over = check_row("check_row_strap_over", &ROW, 1.05 * limit);
    assert_eq!(
        current_misses(&over),
        ["Metal3 wire of net a: 0.840 mA in 0.400 um, limit 0.800 mA"]
    );
    let miss = over
        .misses
        .iter()
        .find(|m| m.rule == "current density")
        .unwrap();
    assert_eq!((miss.array.as_str(), miss.x), ("current_row", 1000));
    let under = check_row("check_row_strap_under", &ROW, 0.95 * limit);
    assert!(current_misses(&under).is_empty(), "{:?}", under.misses);
}

#[test]
fn a_via_array_one_via_short_fails() {
    // JMAXVIA2: 0.4 mA a via. MA draws 5% more than one via takes, which two take.
    let current = 1.05 * 0.4;
    let two = check_row("check_row_two_vias", &Row { via2: 2, ..ROW }, current);
    assert!(current_misses(&two).is_empty(), "{:?}", two.misses);
    let one = check_row("check_row_one_via", &Row { via2: 1, ..ROW }, current);
    assert_eq!(
        current_misses(&one),
        ["Via2 array of 1 cut on net a: 0.420 mA, limit 0.400 mA"]
    );
}

#[test]
fn a_via1_array_one_via_short_fails() {
    // JMAXVIA1: 0.4 mA a via, on the drain strip's way up to Metal2.
    let current = 1.05 * 0.4;
    let two = check_row("check_row_two_via1", &Row { via1: 2, ..ROW }, current);
    assert!(current_misses(&two).is_empty(), "{:?}", two.misses);
    let one = check_row("check_row_one_via1", &Row { via1: 1, ..ROW }, current);
    assert_eq!(
        current_misses(&one),
        ["Via1 array of 1 cut on net a: 0.420 mA, limit 0.400 mA"]
    );
}

#[test]
fn metal1_below_0_36_um_fails_just_over_0_36_ma() {
    // IMAXM1: 0.36 mA from 0.16 to 0.36 um, which the drain strip carries all of.
    let row = Row {
        drain_strip: 340,
        ..ROW
    };
    let over = check_row("check_row_metal1_over", &row, 1.05 * 0.36);
    assert_eq!(
        current_misses(&over),
        ["Metal1 wire of net a: 0.378 mA in 0.340 um, limit 0.360 mA"]
    );
    let under = check_row("check_row_metal1_under", &row, 0.95 * 0.36);
    assert!(current_misses(&under).is_empty(), "{:?}", under.misses);
}

#[test]
fn metal2_at_0_3_um_fails_where_just_wider_passes() {
    // IMAXM2: 0.6 mA up to 0.3 um; JMAXM2: 2 mA/um above, so 0.61 mA at 0.305 um.
    let current = 0.605;
    let narrow = check_row(
        "check_row_metal2_narrow",
        &Row { metal2: 300, ..ROW },
        current,
    );
    assert_eq!(
        current_misses(&narrow),
        ["Metal2 wire of net a: 0.605 mA in 0.300 um, limit 0.600 mA"]
    );
    let wider = check_row(
        "check_row_metal2_wider",
        &Row { metal2: 305, ..ROW },
        current,
    );
    assert!(current_misses(&wider).is_empty(), "{:?}", wider.misses);
}

#[test]
fn a_contact_array_5_percent_over_its_limit_fails_and_5_percent_under_passes() {
    // JMAXCNT: 0.3 mA a contact; the drain column's contacts carry both fingers.
    let row = Row {
        drain_contacts: 2,
        ..ROW
    };
    let limit = 0.3 * row.drain_contacts as f64;
    let over = check_row("check_row_contacts_over", &row, 1.05 * limit);
    assert_eq!(
        current_misses(&over),
        ["Cont array of 2 cuts on net a: 0.630 mA, limit 0.600 mA"]
    );
    let under = check_row("check_row_contacts_under", &row, 0.95 * limit);
    assert!(current_misses(&under).is_empty(), "{:?}", under.misses);
}

#[test]
fn a_source_joined_to_its_pin_through_gatpoly_alone_fails() {
    let row = Row {
        source_by_poly: true,
        ..ROW
    };
    let report = check_row("check_row_source_by_poly", &row, 0.1);
    assert!(report.currents_checked, "{:?}", report.misses);
    assert_eq!(
        current_misses(&report),
        ["the source of a finger of MA reaches no pin of net vss through contacts, vias and Metal1 to Metal3"]
    );
}

/// check_pair's array file in either device order, named after the array in both layouts.
fn pair_file_at(name: &str, ma: f64, mb: f64) -> ArrayFile {
    let mut file = ArrayFile::load(&case(name)).unwrap();
    file.spec.cell = "check_pair".to_string();
    for device in file.spec.devices.iter_mut() {
        device.drain_current_ma = if device.name == "MA" { ma } else { mb };
    }
    file
}

#[test]
fn unequal_currents_in_both_device_orders_charge_each_net_with_its_own() {
    let (ma, mb) = (0.2, 0.05);
    // The rows' gates span these heights in closed.txt: MB's lower half, all of MA, MB's upper
    // half. Each row has four fingers and carries its current through its own drain track and
    // vss bus (Metal2), each with one Via2 to its strap.
    let rows = [
        (1255, 3495, "b", mb / 2.0),
        (4215, 6455, "a", ma),
        (7175, 9415, "b", mb / 2.0),
    ];
    for layout in ["check/closed.txt", "check/closed_reversed.txt"] {
        for file in ["check_pair.toml", "check_pair_reversed.toml"] {
            let report = check_case_with(layout, &[pair_file_at(file, ma, mb)]).unwrap();
            assert!(
                report.misses.is_empty(),
                "{layout} {file}: {:?}",
                report.misses
            );
            // A net's charges on one layer within y0 to y1, from left to right.
            let charge = |layer: &str, net: &str, y0: i64, y1: i64| -> Vec<f64> {
                let mut list: Vec<(i64, f64)> = report
                    .loads
                    .iter()
                    .filter(|l| l.layer == layer && l.net == net)
                    .filter(|l| y0 <= l.rect.y0 && l.rect.y1 <= y1)
                    .map(|l| (l.rect.x0, l.charge))
                    .collect();
                list.sort_by_key(|(x, _)| *x);
                list.into_iter().map(|(_, c)| c).collect()
            };
            let near = |got: Vec<f64>, want: &[f64]| {
                got.len() == want.len() && got.iter().zip(want).all(|(g, w)| (g - w).abs() < 1e-9)
            };

            // Each strap holds its net's pin and carries its whole net: 0.2 mA on a, 0.05 mA on
            // b and 0.25 mA on vss.
            for (net, want) in [("a", ma), ("b", mb), ("vss", ma + mb)] {
                let got = charge("Metal3", net, 0, i64::MAX);
                assert!(near(got.clone(), &[want]), "{layout} {file} {net}: {got:?}");
            }

            // A row's finger carries a quarter of the row: 0.05 mA in MA's row, 0.00625 mA in
            // MB's. Its drain track, the Via2 under the strap and the vss bus carry the row; a
            // drain column (Via1, Metal1 strip, contacts) carries its two fingers; of the three
            // source columns the outer two carry one finger, the middle one two.
            for (y0, y1, drain, row) in rows {
                let finger = row / 4.0;
                for (layer, net, want) in [
                    ("Metal2", drain, vec![row]),
                    ("Via2", drain, vec![row]),
                    ("Via1", drain, vec![2.0 * finger; 2]),
                    ("Metal1", drain, vec![2.0 * finger; 2]),
                    ("Cont", drain, vec![2.0 * finger; 2]),
                    ("Metal2", "vss", vec![row]),
                    ("Via2", "vss", vec![row]),
                    ("Via1", "vss", vec![finger, 2.0 * finger, finger]),
                    ("Metal1", "vss", vec![finger, 2.0 * finger, finger]),
                    ("Cont", "vss", vec![finger, 2.0 * finger, finger]),
                ] {
                    let got = charge(layer, net, y0, y1);
                    assert!(
                        near(got.clone(), &want),
                        "{layout} {file} row at {y0}: {layer} {net}: {got:?} against {want:?}"
                    );
                }
                let other = if drain == "a" { "b" } else { "a" };
                assert!(charge("Metal2", other, y0, y1).is_empty());
            }

            // Nothing else carries current: the ring and the tie rows lie farther from the vss
            // pin than the source columns, and the dummies draw nothing. 3 straps and 19 loads a
            // row (5 Metal1 strips, 5 contact columns, 5 Via1, 2 tracks, 2 Via2).
            assert_eq!(report.loads.len(), 3 + 3 * 19, "{layout} {file}");
        }
    }
}

#[test]
fn the_mirror_c_strap_and_tracks_match_a_hand_calculation() {
    let (spec, drawn, report) = mirror("check_mirror_currents");

    // M2 draws 8.0 mA through 90 fingers, 0.08889 mA a finger. The c strap holds the pin of c,
    // so it carries all of it, against 2 mA/um over its 4.2 um, 8.4 mA. The c track over a row
    // carries that row's M2 fingers, two a pair: rows 0 to 6 hold 6, 9, 8, 0, 7, 8 and 7 pairs
    // of M2 (row 3 is M3's alone), so the tracks carry 1.067, 1.600, 1.422, none, 1.244, 1.422
    // and 1.244 mA, and so does the Via2 array that joins each track to the strap.
    let m2 = &spec.devices[1];
    assert_eq!(
        (
            m2.name.as_str(),
            m2.drain.as_str(),
            m2.fingers,
            m2.drain_current_ma
        ),
        ("M2", "c", 90, 8.0)
    );
    let pairs = [6, 9, 8, 0, 7, 8, 7];
    assert_eq!(pairs.iter().sum::<usize>(), 45);
    let kit = kit();
    let pin = drawn
        .top
        .labels
        .iter()
        .find(|t| t.text == "c" && t.layer == kit.layers.metal3_pin)
        .unwrap();
    let on = |l: &&Load, layer: &str| l.layer == layer && l.net == "c";
    let strap: Vec<&Load> = report
        .loads
        .iter()
        .filter(|l| on(l, "Metal3"))
        .filter(|l| {
            let r = l.rect;
            r.x0 <= pin.x && pin.x <= r.x1 && r.y0 <= pin.y && pin.y <= r.y1
        })
        .collect();
    assert_eq!(strap.len(), 1);
    assert!(
        (strap[0].charge - 8.0).abs() < 1e-9 && (strap[0].limit - 8.4).abs() < 1e-9,
        "{}",
        strap[0]
    );

    let mut rows_y: Vec<i64> = drawn.fingers.iter().map(|f| f.y).collect();
    rows_y.sort_unstable();
    rows_y.dedup();
    assert_eq!(rows_y.len(), pairs.len());
    let row_of = |load: &Load| {
        let y = (load.rect.y0 + load.rect.y1) / 2;
        (0..rows_y.len())
            .min_by_key(|r| (rows_y[*r] - y).abs())
            .unwrap()
    };
    for layer in ["Metal2", "Via2"] {
        let mut found = vec![0; pairs.len()];
        for load in report.loads.iter().filter(|l| on(l, layer)) {
            let row = row_of(load);
            let hand = 2.0 * pairs[row] as f64 * 8.0 / 90.0;
            assert!(
                (load.charge - hand).abs() < 1e-9,
                "{layer} of row {row}: {load} against {hand}"
            );
            found[row] += 1;
        }
        assert_eq!(found, [1, 1, 1, 0, 1, 1, 1], "{layer}");
    }
}

#[test]
fn the_mirror_c_strap_at_its_limit_passes_and_one_grid_step_narrower_fails() {
    // JMAXM3: 2 mA/um, so M2's 8.0 mA just fits 4.0 um; 3.995 um holds 7.99 mA. The strap is
    // narrowed from its right edge, which keeps the pin and most of each Via2 array on it.
    let kit = kit();
    let narrowed = |folder: &str, width: i64| {
        let (_, _, report) = mirror_edited(folder, &mirror_file(1.0), |drawn| {
            let pin = drawn
                .top
                .labels
                .iter()
                .find(|t| t.text == "c" && t.layer == kit.layers.metal3_pin)
                .map(|t| (t.x, t.y))
                .unwrap();
            let straps: Vec<&mut Rect> = drawn
                .top
                .shapes
                .iter_mut()
                .filter(|(l, r)| {
                    *l == kit.layers.metal3
                        && r.x0 <= pin.0
                        && pin.0 <= r.x1
                        && r.y0 <= pin.1
                        && pin.1 <= r.y1
                })
                .map(|(_, r)| r)
                .collect();
            assert_eq!(straps.len(), 1);
            for strap in straps {
                assert_eq!(strap.width(), 4200);
                strap.x1 = strap.x0 + width;
            }
        });
        report
    };
    let at = narrowed("check_mirror_c_strap_4000nm", 4000);
    assert!(at.misses.is_empty(), "{:?}", at.misses);
    let past = narrowed("check_mirror_c_strap_3995nm", 3995);
    assert_eq!(
        current_misses(&past),
        ["Metal3 wire of net c: 8.000 mA in 3.995 um, limit 7.990 mA"]
    );
    assert_eq!(rules(&past), ["current density"], "{:?}", past.misses);
}

#[test]
fn the_current_rule_waits_for_the_pin_labels() {
    let report = check_case("check/no_labels.txt");
    assert!(!report.currents_checked);
    assert!(report.loads.is_empty());
    assert!(rules(&report).iter().all(|r| *r == "pin labels"));
    assert!(check_case("check/closed.txt").currents_checked);

    let out = Command::new(env!("CARGO_BIN_EXE_wellmatch"))
        .arg("check-layout")
        .arg(gds_from_case("check/no_labels.txt"))
        .arg("--array")
        .arg(case("check_pair.toml"))
        .output()
        .unwrap();
    assert_eq!(out.status.code(), Some(1));
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(
        err.contains("5 misses; current density not checked, since the pin labels miss"),
        "{err}"
    );
}

// ARRAY FILES

fn error_of(files: &[ArrayFile]) -> String {
    check_case_with("check/closed.txt", files)
        .unwrap_err()
        .to_string()
}

#[test]
fn an_array_without_its_array_file_stops_the_check() {
    let err = error_of(&[]);
    assert!(
        err.contains(
            "array check_pair has no array file to give its currents; name one with --array"
        ),
        "{err}"
    );
}

#[test]
fn an_array_file_naming_a_device_the_layout_lacks_stops_the_check() {
    let mut file = pair_file();
    file.spec.devices.push(Device {
        name: "MC".to_string(),
        gate: "gc".to_string(),
        drain: "c".to_string(),
        fingers: 2,
        drain_current_ma: 0.1,
    });
    let err = error_of(&[file]);
    assert!(err.contains("array check_pair: device MC of "), "{err}");
    assert!(
        err.contains("check_pair.toml (gate gc, drain c, source vss) is not in the layout"),
        "{err}"
    );
}

#[test]
fn a_layout_device_the_array_file_lacks_stops_the_check() {
    let mut file = pair_file();
    file.spec.devices.retain(|d| d.name == "MA");
    let err = error_of(&[file]);
    assert!(
        err.contains(
            "array check_pair: the layout's device g=gb d/s=b/vss (8 fingers) has no entry in "
        ),
        "{err}"
    );
}

#[test]
fn a_finger_count_unlike_the_array_file_stops_the_check() {
    let mut file = pair_file();
    file.spec.devices[1].fingers = 6;
    let err = error_of(&[file]);
    assert!(err.contains("device MB has 6 fingers in "), "{err}");
    assert!(err.contains(" and 8 in the layout"), "{err}");
}

#[test]
fn an_array_file_for_no_array_or_a_second_file_stops_the_check() {
    let mut other = pair_file();
    other.spec.cell = "other".to_string();
    let err = error_of(&[pair_file(), other]);
    assert!(
        err.contains(
            "gives array other, which cell check_pair does not hold (it holds check_pair)"
        ),
        "{err}"
    );
    let err = error_of(&[pair_file(), pair_file()]);
    assert!(err.contains("both give array check_pair"), "{err}");
}

#[test]
fn the_command_stops_with_2_without_an_array_file_or_on_a_garbled_one() {
    let gds = gds_from_case("check/closed.txt");
    let run = |extra: &[&Path]| {
        let mut command = Command::new(env!("CARGO_BIN_EXE_wellmatch"));
        command.arg("check-layout").arg(&gds);
        for file in extra {
            command.arg("--array").arg(file);
        }
        command.output().unwrap()
    };
    let garbled = case("garbled.toml");
    let absent = PathBuf::from("build/test/no_such_array.toml");
    for (extra, message) in [
        (vec![], "array check_pair has no array file"),
        (vec![garbled.as_path()], "garbled.toml"),
        (
            vec![absent.as_path()],
            "cannot read build/test/no_such_array.toml",
        ),
    ] {
        let out = run(&extra);
        assert_eq!(out.status.code(), Some(2), "{extra:?}");
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(err.contains(message), "{extra:?}: {err}");
        assert!(out.stdout.is_empty(), "{extra:?}");
    }
}

// COMMAND

#[test]
fn the_command_exits_by_outcome() {
    let run = |path: &Path| {
        Command::new(env!("CARGO_BIN_EXE_wellmatch"))
            .arg("check-layout")
            .arg(path)
            .arg("--array")
            .arg(case("check_pair.toml"))
            .output()
            .unwrap()
    };

    let passed = run(&gds_from_case("check/closed.txt"));
    assert_eq!(passed.status.code(), Some(0));
    let out = String::from_utf8_lossy(&passed.stdout);
    assert_eq!(out.lines().count(), 1, "{out}");
    assert!(out.contains("1 array(s) pass"), "{out}");
    assert!(
        out.contains("g=ga d/s=a/vss off by (0.000, 0.000) um with second moments (dx2, dy2, dxdy) = (0.325, 0.000, 0.000) um2"),
        "{out}"
    );
    assert!(
        out.contains("g=gb d/s=b/vss off by (0.000, 0.000) um with second moments (dx2, dy2, dxdy) = (0.325, 8.762, 0.000) um2"),
        "{out}"
    );
    // The vss strap, 0.29 um wide, carries both devices' 0.1 mA against its 0.6 mA; the a and
    // b straps and the vss bus of MA's row carry 0.1 mA, a sixth of their limit.
    assert!(
        out.contains("largest current 0.333 of its limit, in the Metal3 wire of net vss: 0.200 mA in 0.290 um, limit 0.600 mA"),
        "{out}"
    );

    let missed = run(&gds_from_case("check/no_left_dummy.txt"));
    assert_eq!(missed.status.code(), Some(1));
    let err = String::from_utf8_lossy(&missed.stderr);
    assert!(
        err.contains("misses; largest current 0.333 of its limit"),
        "{err}"
    );
    let out = String::from_utf8_lossy(&missed.stdout);
    assert!(
        out.lines()
            .all(|l| l.starts_with("check_pair: ") && l.ends_with(" um")),
        "{out}"
    );

    let broken = run(Path::new("build/test/no_such.gds"));
    assert_eq!(broken.status.code(), Some(2));
}

#[test]
fn the_command_stops_with_2_on_what_it_does_not_read() {
    let run = |path: &Path| {
        Command::new(env!("CARGO_BIN_EXE_wellmatch"))
            .arg("check-layout")
            .arg(path)
            .arg("--array")
            .arg(case("check_pair.toml"))
            .output()
            .unwrap()
    };
    for (name, message) in [
        ("rotated_instance", "cell check_pair: the instance of check_pair_part at (-1.000, -1.000) um is turned, mirrored or scaled"),
        ("path", "cell check_pair: a path on 8/0 at (-1.000, -1.000) um"),
        ("polygon", "cell check_pair: the boundary on 8/0 at (-1.000, -1.000) um is not a rectangle"),
        ("closed_odd_unit", "the database unit of 2.500e-9 m is not a whole number of nanometres"),
    ] {
        let out = run(&gds_from_case(&format!("check/{name}.txt")));
        assert_eq!(out.status.code(), Some(2), "{name}");
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(err.contains(message), "{name}: {err}");
        assert!(out.stdout.is_empty(), "{name}");
    }
}

// CASE WRITER

fn first_value(path: &Path, prefix: &str) -> i64 {
    let text = std::fs::read_to_string(path).unwrap();
    let line = text
        .lines()
        .find(|l| l.starts_with(prefix))
        .expect("the case names its cut");
    line[prefix.len()..].trim().parse().unwrap()
}

fn flat(drawn: &ArrayLayout, skip: &[usize], shift: &[(usize, i64)]) -> Vec<String> {
    let mut lines = vec![format!("cell {}", drawn.top.name)];
    let layer = |l: &wellmatch::kit::Layer| format!("{}/{}", l.number, l.datatype);
    for (l, r) in &drawn.top.shapes {
        lines.push(format!(
            "rect {} {} {} {} {}",
            layer(l),
            r.x0,
            r.y0,
            r.x1,
            r.y1
        ));
    }
    for (index, instance) in drawn.top.instances.iter().enumerate() {
        if skip.contains(&index) {
            continue;
        }
        let dx = shift
            .iter()
            .find(|(i, _)| *i == index)
            .map(|(_, d)| *d)
            .unwrap_or(0);
        for (l, r) in &drawn.unit.shapes {
            let r = r.moved(instance.x + dx, instance.y);
            lines.push(format!(
                "rect {} {} {} {} {}",
                layer(l),
                r.x0,
                r.y0,
                r.x1,
                r.y1
            ));
        }
    }
    for label in &drawn.top.labels {
        lines.push(format!(
            "text {} {} {} {}",
            layer(&label.layer),
            label.text,
            label.x,
            label.y
        ));
    }
    lines
}

fn cut(lines: &[String], x: i64, layers: &[&str], below: i64) -> Vec<String> {
    let mut out = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields[0] == "rect" && layers.contains(&fields[1]) {
            let v: Vec<i64> = fields[2..6].iter().map(|f| f.parse().unwrap()).collect();
            let r = Rect::new(v[0], v[1], v[2], v[3]);
            if r.y1 <= below && r.x0 < x + 5 && x < r.x1 {
                for piece in [
                    Rect::new(r.x0, r.y0, x, r.y1),
                    Rect::new(x + 5, r.y0, r.x1, r.y1),
                ] {
                    if piece.width() > 0 && piece.x0 >= r.x0 && piece.x1 <= r.x1 {
                        out.push(format!(
                            "rect {} {} {} {} {}",
                            fields[1], piece.x0, piece.y0, piece.x1, piece.y1
                        ));
                    }
                }
                continue;
            }
        }
        out.push(line.clone());
    }
    out
}

fn instance_of(drawn: &ArrayLayout, x: i64, y: i64) -> usize {
    drawn
        .top
        .instances
        .iter()
        .position(|i| i.x == x && i.y == y)
        .expect("an instance at the finger")
}

/// The case in a database unit of `numerator / denominator` nm, every coordinate divided exactly.
fn in_units(lines: &[String], numerator: i64, denominator: i64) -> Vec<String> {
    let convert = |value: &str| {
        let scaled = value.parse::<i64>().unwrap() * denominator;
        assert_eq!(
            scaled % numerator,
            0,
            "{value} nm is not a whole number of database units"
        );
        (scaled / numerator).to_string()
    };
    let mut out = vec![format!("units {}", numerator as f64 / denominator as f64)];
    for line in lines {
        let mut fields: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        let numbers = match fields[0].as_str() {
            "rect" => 2..6,
            "text" => 3..5,
            _ => 0..0,
        };
        for i in numbers {
            fields[i] = convert(&fields[i]);
        }
        out.push(fields.join(" "));
    }
    out
}

fn rect_line(layer: &wellmatch::kit::Layer, r: &Rect) -> String {
    format!(
        "rect {}/{} {} {} {} {}",
        layer.number, layer.datatype, r.x0, r.y0, r.x1, r.y1
    )
}

fn without(lines: &[String], doomed: &[String]) -> Vec<String> {
    assert!(
        doomed.iter().all(|d| lines.contains(d)),
        "a line to remove is not in the case"
    );
    lines
        .iter()
        .filter(|l| !doomed.contains(l))
        .cloned()
        .collect()
}

fn is_label(line: &str, layers: &[&str]) -> bool {
    let fields: Vec<&str> = line.split_whitespace().collect();
    fields[0] == "text" && layers.contains(&fields[1])
}

/// Rewrites tests/cases/check/ from the check_pair inputs; run by hand after a tiler change.
#[test]
#[ignore]
fn write_check_cases() {
    let header = "# Generated by the ignored test write_check_cases in tests/check.rs from tests/cases/check_pair.toml; do not edit.";
    let folder = case("check");
    std::fs::create_dir_all(&folder).unwrap();
    let write = |name: &str, notes: &[String], lines: &[String]| {
        let mut text = format!("{header}\n");
        for note in notes {
            text.push_str(&format!("# {note}\n"));
        }
        text.push_str(&lines.join("\n"));
        text.push('\n');
        std::fs::write(folder.join(name), text).unwrap();
    };

    let spec = ArraySpec::load(&case("check_pair.toml")).unwrap();
    let drawn = draw_array(&spec).unwrap();
    let reversed =
        draw_array(&ArraySpec::load(&case("check_pair_reversed.toml")).unwrap()).unwrap();
    let pitch = drawn.finger.pitch;
    let width = drawn.finger.width;

    write("closed.txt", &[], &flat(&drawn, &[], &[]));
    let mut backward = flat(&reversed, &[], &[]);
    for line in backward.iter_mut() {
        *line = line.replace("check_pair_reversed", "check_pair");
    }
    write(
        "closed_reversed.txt",
        &["The same pair drawn from its devices in the other order.".to_string()],
        &backward,
    );

    // A 5 nm slot through the bottom side of the ring, between two of its contacts.
    let ring_contacts: Vec<i64> = drawn
        .top
        .shapes
        .iter()
        .filter(|(l, r)| *l == spec.kit.layers.cont && r.y1 <= 430)
        .map(|(_, r)| r.x1)
        .collect();
    let x_cut = ring_contacts
        .iter()
        .copied()
        .filter(|x| *x > drawn.boundary.width() / 2)
        .min()
        .unwrap()
        + 50;
    let layers = ["1/0", "14/0", "8/0", "8/2"];
    write(
        "ring_gap.txt",
        &[
            format!("cut at x = {x_cut}"),
            "A slot of one 5 nm grid step through Activ, pSD and Metal1 of the ring's bottom side."
                .to_string(),
        ],
        &cut(&flat(&drawn, &[], &[]), x_cut, &layers, 430),
    );

    // Every finger of MA moved along x, which moves its centroid by the same amount.
    let own: Vec<usize> = drawn
        .fingers
        .iter()
        .filter(|f| f.device == 0)
        .map(|f| instance_of(&drawn, f.x - pitch / 2, f.y - width / 2))
        .collect();
    let mut shifted = Vec::new();
    for shift in [45, 55] {
        let moved: Vec<(usize, i64)> = own.iter().map(|i| (*i, shift)).collect();
        let lines = flat(&drawn, &[], &moved);
        write(
            &format!("shift_{shift}nm.txt"),
            &[format!("Every finger of MA moved {shift} nm to the right.")],
            &lines,
        );
        shifted.push((shift, lines));
    }

    // Five and six neighbouring contacts of the ring's bottom side removed: gaps of 1.88 and
    // 2.22 um between contact edges, so the point between lies 0.94 and 1.11 um from one.
    let mut bottom: Vec<Rect> = drawn
        .top
        .shapes
        .iter()
        .filter(|(l, r)| *l == spec.kit.layers.cont && r.y1 <= 430)
        .map(|(_, r)| *r)
        .collect();
    bottom.sort();
    let first = bottom.len() / 2;
    for count in [5, 6] {
        let removed: Vec<String> = bottom[first..first + count]
            .iter()
            .map(|r| format!("rect 6/0 {} {} {} {}", r.x0, r.y0, r.x1, r.y1))
            .collect();
        let lines: Vec<String> = flat(&drawn, &[], &[])
            .into_iter()
            .filter(|l| !removed.contains(l))
            .collect();
        write(
            &format!("ring_{count}_contacts_out.txt"),
            &[format!(
                "{count} neighbouring contacts of the ring's bottom side removed."
            )],
            &lines,
        );
    }

    // Every tie row's Activ (0.455 um high) removed, which leaves the ring as the only p+ tie.
    let tie_height = 455;
    let lines: Vec<String> = flat(&drawn, &[], &[])
        .into_iter()
        .filter(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            !(f[0] == "rect"
                && f[1] == "1/0"
                && f[5].parse::<i64>().unwrap() - f[3].parse::<i64>().unwrap() == tie_height)
        })
        .collect();
    write(
        "no_ties.txt",
        &["The Activ of every substrate tie row removed.".to_string()],
        &lines,
    );

    // The two dummy fingers at each end of the bottom row.
    let bottom = drawn.top.instances.iter().map(|i| i.y).min().unwrap();
    let mut row: Vec<(i64, usize)> = drawn
        .top
        .instances
        .iter()
        .enumerate()
        .filter(|(_, i)| i.y == bottom)
        .map(|(k, i)| (i.x, k))
        .collect();
    row.sort();
    let left: Vec<usize> = row[..2].iter().map(|(_, k)| *k).collect();
    let right: Vec<usize> = row[row.len() - 2..].iter().map(|(_, k)| *k).collect();
    write(
        "no_left_dummy.txt",
        &["The bottom row's two left dummy fingers removed.".to_string()],
        &flat(&drawn, &left, &[]),
    );
    write(
        "no_right_dummy.txt",
        &["The bottom row's two right dummy fingers removed.".to_string()],
        &flat(&drawn, &right, &[]),
    );

    // The ring's drawn Metal1 cut or its left side deleted, under a Metal1 pin shape (8/2)
    // over the whole side that stays whole: pin shapes connect nothing.
    let layers = &spec.kit.layers;
    let closed = flat(&drawn, &[], &[]);
    let inside = drawn.inside;
    let ring = 400;
    let bottom_pin = rect_line(
        &layers.metal1_pin,
        &Rect::new(
            inside.x0 - ring,
            inside.y0 - ring,
            inside.x1 + ring,
            inside.y0,
        ),
    );
    let mut slot = cut(&closed, x_cut, &["8/0"], 430);
    slot.push(bottom_pin.clone());
    write(
        "ring_metal1_slot.txt",
        &[
            format!("cut at x = {x_cut}"),
            "A slot of one 5 nm grid step through the drawn Metal1 (8/0) of the ring's bottom side alone, under a pin shape (8/2) over the whole side.".to_string(),
        ],
        &slot,
    );
    let mut slit = closed.clone();
    slit.push(format!("rect 8/24 {} 0 {} 430", x_cut, x_cut + 5));
    slit.push(bottom_pin);
    write(
        "ring_metal1_slit.txt",
        &[
            format!("cut at x = {x_cut}"),
            "A Metal1 slit (8/24) of one 5 nm grid step across the ring's bottom side, under a pin shape (8/2) over the whole side; the drawn Metal1 stays whole.".to_string(),
        ],
        &slit,
    );
    let left_side = drawn
        .top
        .shapes
        .iter()
        .find(|(l, r)| {
            *l == layers.metal1 && r.x1 == inside.x0 && r.y0 == inside.y0 && r.y1 == inside.y1
        })
        .map(|(_, r)| *r)
        .unwrap();
    let mut deleted = without(&closed, &[rect_line(&layers.metal1, &left_side)]);
    deleted.push(rect_line(&layers.metal1_pin, &left_side));
    write(
        "ring_left_metal1_deleted.txt",
        &[
            "The drawn Metal1 (8/0) of the ring's left side deleted, and a pin shape (8/2) drawn in its place."
                .to_string(),
        ],
        &deleted,
    );

    // The same layouts in other database units.
    write(
        "closed_5nm_unit.txt",
        &["closed.txt written at 5 nm per database unit.".to_string()],
        &in_units(&closed, 5, 1),
    );
    for (shift, lines) in &shifted {
        write(
            &format!("shift_{shift}nm_5nm_unit.txt"),
            &[format!(
                "shift_{shift}nm.txt written at 5 nm per database unit."
            )],
            &in_units(lines, 5, 1),
        );
    }
    write(
        "closed_odd_unit.txt",
        &["closed.txt written at 2.5 nm per database unit, which is not a whole number of nanometres.".to_string()],
        &in_units(&closed, 5, 2),
    );

    // Pin labels removed, moved off their metal, or doubled on one net.
    let all_kinds = ["8/2", "8/25", "30/2", "30/25"];
    write(
        "no_labels.txt",
        &[
            "Every pin and text label on Metal1 and Metal3 removed; the array's name stays."
                .to_string(),
        ],
        &closed
            .iter()
            .filter(|l| !is_label(l, &all_kinds))
            .cloned()
            .collect::<Vec<_>>(),
    );
    write(
        "no_pin_labels.txt",
        &["Every label on the pin datatype (8/2, 30/2) removed; the text labels (8/25, 30/25) stay.".to_string()],
        &closed.iter().filter(|l| !is_label(l, &["8/2", "30/2"])).cloned().collect::<Vec<_>>(),
    );
    write(
        "no_text_labels.txt",
        &["Every label on the text datatype (8/25, 30/25) removed; the pin labels (8/2, 30/2) stay.".to_string()],
        &closed.iter().filter(|l| !is_label(l, &["8/25", "30/25"])).cloned().collect::<Vec<_>>(),
    );
    let label_of_a = drawn
        .top
        .labels
        .iter()
        .find(|t| t.text == "a" && t.layer == layers.metal3_pin)
        .unwrap();
    let strap = drawn
        .top
        .shapes
        .iter()
        .find(|(l, r)| {
            *l == layers.metal3
                && r.x0 <= label_of_a.x
                && label_of_a.x <= r.x1
                && r.y0 <= label_of_a.y
                && label_of_a.y <= r.y1
        })
        .map(|(_, r)| *r)
        .unwrap();
    let next = drawn
        .top
        .shapes
        .iter()
        .filter(|(l, r)| *l == layers.metal3 && r.x0 > strap.x1 && r.y0 <= label_of_a.y)
        .map(|(_, r)| r.x0)
        .min()
        .unwrap();
    let move_by = ((strap.x1 + next) / 2 - label_of_a.x) / 5 * 5;
    let moved: Vec<String> = closed
        .iter()
        .map(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            if is_label(l, &["30/2", "30/25"]) && f[2] == "a" {
                format!(
                    "text {} a {} {}",
                    f[1],
                    label_of_a.x + move_by,
                    label_of_a.y
                )
            } else {
                l.clone()
            }
        })
        .collect();
    write(
        "label_a_moved.txt",
        &[format!("The pin and text labels of a moved {move_by} nm to the right, between its Metal3 strap and the next.")],
        &moved,
    );
    for (name, x, note) in [
        ("label_a_on_edge.txt", strap.x1, "on the right edge of"),
        (
            "label_a_past_edge.txt",
            strap.x1 + 5,
            "5 nm to the right of",
        ),
    ] {
        let lines: Vec<String> = closed
            .iter()
            .map(|l| {
                let f: Vec<&str> = l.split_whitespace().collect();
                if is_label(l, &["30/2", "30/25"]) && f[2] == "a" {
                    format!("text {} a {x} {}", f[1], label_of_a.y)
                } else {
                    l.clone()
                }
            })
            .collect();
        write(
            name,
            &[format!(
                "The pin and text labels of a moved {note} its Metal3 strap."
            )],
            &lines,
        );
    }
    let mut doubled = closed.clone();
    for kind in ["30/2", "30/25"] {
        doubled.push(format!("text {kind} b {} {}", label_of_a.x, label_of_a.y));
    }
    write(
        "second_label_on_a.txt",
        &["Pin and text labels b added on the Metal3 strap of a.".to_string()],
        &doubled,
    );
    let renamed: Vec<String> = closed
        .iter()
        .map(|l| {
            if is_label(l, &["30/2", "30/25"]) && l.split_whitespace().nth(2) == Some("b") {
                l.replacen(" b ", " a ", 1)
            } else {
                l.clone()
            }
        })
        .collect();
    write(
        "label_a_on_two_nets.txt",
        &[
            "The pin and text labels of b renamed a, so that a names two separate nets."
                .to_string(),
        ],
        &renamed,
    );

    // The tie row under the upper row: contacts removed, pSD stripped, or moved away from the row.
    let mut tie_rows: Vec<Rect> = drawn
        .top
        .shapes
        .iter()
        .filter(|(l, r)| *l == layers.activ && r.height() == tie_height)
        .map(|(_, r)| *r)
        .collect();
    tie_rows.sort();
    let tie = *tie_rows.last().unwrap();
    let tie_contacts: Vec<String> = drawn
        .top
        .shapes
        .iter()
        .filter(|(l, r)| {
            *l == layers.cont
                && tie.x0 <= r.x0
                && r.x1 <= tie.x1
                && tie.y0 <= r.y0
                && r.y1 <= tie.y1
        })
        .map(|(l, r)| rect_line(l, r))
        .collect();
    let tie_psd = drawn
        .top
        .shapes
        .iter()
        .find(|(l, r)| {
            *l == layers.psd && r.y0 < tie.y0 && tie.y1 < r.y1 && r.height() < 2 * tie_height
        })
        .map(|(_, r)| *r)
        .unwrap();
    let tie_metal = drawn
        .top
        .shapes
        .iter()
        .find(|(l, r)| {
            *l == layers.metal1 && r.width() > tie.width() && tie.y0 < r.y0 && r.y1 < tie.y1
        })
        .map(|(_, r)| *r)
        .unwrap();
    write(
        "uncontacted_tie.txt",
        &[format!(
            "The {} contacts of the tie row under the upper row removed.",
            tie_contacts.len()
        )],
        &without(&closed, &tie_contacts),
    );
    write(
        "tie_psd_stripped.txt",
        &["The pSD of the tie row under the upper row removed.".to_string()],
        &without(&closed, &[rect_line(&layers.psd, &tie_psd)]),
    );
    let mut bare: Vec<String> = drawn
        .top
        .shapes
        .iter()
        .filter(|(l, r)| *l == layers.metal1 && r.y0 == tie_metal.y0 && *r != tie_metal)
        .map(|(l, r)| rect_line(l, r))
        .collect();
    let combs = bare.len();
    bare.push(rect_line(&layers.metal1, &tie_metal));
    write(
        "tie_metal1_deleted.txt",
        &[format!("The Metal1 of the tie row under the upper row deleted, with the {combs} Metal1 blocks of the dummies that land on it; its contacts stay, and those dummies, tied to vss only through it, float.")],
        &without(&closed, &bare),
    );
    let row_y0 = drawn
        .top
        .instances
        .iter()
        .map(|i| i.y)
        .filter(|y| *y > tie.y1)
        .min()
        .unwrap();
    for gap in [500, 505] {
        let down = gap - (row_y0 - tie.y1);
        let shapes = [
            (layers.activ, tie),
            (layers.psd, tie_psd),
            (layers.metal1, tie_metal),
        ];
        let mut lines = without(
            &closed,
            &shapes
                .iter()
                .map(|(l, r)| rect_line(l, r))
                .collect::<Vec<_>>(),
        );
        lines.retain(|l| !tie_contacts.contains(l));
        for (l, r) in shapes {
            lines.push(rect_line(&l, &r.moved(0, -down)));
        }
        for line in &tie_contacts {
            let v: Vec<i64> = line
                .split_whitespace()
                .skip(2)
                .map(|f| f.parse().unwrap())
                .collect();
            lines.push(rect_line(
                &layers.cont,
                &Rect::new(v[0], v[1] - down, v[2], v[3] - down),
            ));
        }
        write(
            &format!("tie_gap_{gap}nm.txt"),
            &[format!("The tie row under the upper row moved {down} nm down, {gap} nm from the row's Activ.")],
            &lines,
        );
    }

    let row_x1 = drawn.top.instances.iter().map(|i| i.x).max().unwrap()
        + drawn.finger.pitch
        + drawn.finger.activ_overhang;
    for short in [0, 5] {
        let trimmed = Rect::new(tie.x0, tie.y0, row_x1 - short, tie.y1);
        let mut lines = without(&closed, &[rect_line(&layers.activ, &tie)]);
        lines.push(rect_line(&layers.activ, &trimmed));
        write(
            &format!("tie_{short}nm_short_of_the_row.txt"),
            &[format!("The Activ of the tie row under the upper row trimmed at its right end to {short} nm short of the row's Activ.")],
            &lines,
        );
    }

    // Elements that the check does not read.
    let mut turned = vec![
        "cell check_pair_part".to_string(),
        "rect 8/0 0 0 200 200".to_string(),
    ];
    turned.extend(closed.iter().cloned());
    turned.push("sref check_pair_part -1000 -1000 90".to_string());
    write(
        "rotated_instance.txt",
        &["An instance turned by 90 degrees at (-1, -1) um.".to_string()],
        &turned,
    );
    let mut path = closed.clone();
    path.push("path 8/0 200 -1000 -1000 -1000 1000".to_string());
    write(
        "path.txt",
        &["A Metal1 path from (-1, -1) um.".to_string()],
        &path,
    );
    let mut polygon = closed.clone();
    polygon.push(
        "poly 8/0 -1000 -1000 -500 -1000 -500 -800 -800 -800 -800 -500 -1000 -500".to_string(),
    );
    write(
        "polygon.txt",
        &["An L-shaped Metal1 boundary from (-1, -1) um.".to_string()],
        &polygon,
    );
}

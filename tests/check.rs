mod common;

use std::path::Path;
use std::process::Command;

use common::{case, design, gds_from_case, scratch};
use wellmatch::cells::array::ArraySpec;
use wellmatch::check::{centroids, check_file, nm_per_unit, off_centre, Centroid, Limits, Report};
use wellmatch::geometry::Rect;
use wellmatch::kit::Kit;
use wellmatch::layout::{draw_array, gds_library, write_gds, ArrayLayout};

fn kit() -> Kit {
    Kit::named("ihp-sg13g2").unwrap()
}

fn check_case(name: &str) -> Report {
    check_file(&kit(), &gds_from_case(name), None, &Limits::default()).unwrap()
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
    let err = check_file(
        &kit(),
        &gds_from_case("check/closed_odd_unit.txt"),
        None,
        &Limits::default(),
    )
    .unwrap_err();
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
    let err = check_file(&kit(), &path, None, &Limits::default()).unwrap_err();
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

fn mirror(folder: &str) -> (ArraySpec, ArrayLayout, Report) {
    mirror_edited(folder, |_| {})
}

/// The mirror array as the tiler draws it, edited before it is written and checked.
fn mirror_edited(
    folder: &str,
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
    let report = check_file(&kit(), &path, Some("lna_mirror"), &Limits::default()).unwrap();
    (spec, drawn, report)
}

#[test]
fn the_mirror_passes_the_check() {
    let (_, _, report) = mirror("check_mirror_passes");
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
    let (_, _, report) = mirror_edited("check_mirror_y_moved", |drawn| {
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
    let (_, _, report) = mirror_edited("check_mirror_left_metal1", |drawn| {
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
    let (_, _, report) = mirror_edited("check_mirror_tie_psd", |drawn| {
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

// COMMAND

#[test]
fn the_command_exits_by_outcome() {
    let run = |path: &Path| {
        Command::new(env!("CARGO_BIN_EXE_wellmatch"))
            .arg("check-layout")
            .arg(path)
            .output()
            .unwrap()
    };

    let passed = run(&gds_from_case("check/closed.txt"));
    assert_eq!(passed.status.code(), Some(0));
    let out = String::from_utf8_lossy(&passed.stdout);
    assert_eq!(out.lines().count(), 1, "{out}");
    assert!(out.contains("1 array(s) pass"), "{out}");

    let missed = run(&gds_from_case("check/no_left_dummy.txt"));
    assert_eq!(missed.status.code(), Some(1));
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

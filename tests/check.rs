mod common;

use std::path::Path;
use std::process::Command;

use common::{case, gds_from_case, scratch};
use wellmatch::array::ArraySpec;
use wellmatch::check::{centroids, check_file, off_centre, Centroid, Limits, Report};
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
    assert_eq!((array.rows, array.dummies, array.ties, array.centroids.len()), (2, 4, 2, 2));
}

#[test]
fn a_ring_gap_of_one_grid_step_fails_at_the_gap() {
    let report = check_case("check/ring_gap.txt");
    assert!(!report.misses.is_empty());
    assert!(rules(&report).iter().all(|r| *r == "guard ring"), "{:?}", report.misses);
    let gap = report.misses.iter().find(|m| m.detail.contains("Activ and pSD")).expect("the Activ gap is named");
    let x_cut = first_value(&case("check/ring_gap.txt"), "# cut at x =");
    assert!((gap.x - x_cut).abs() <= 5, "gap reported at {} against the cut at {x_cut}", gap.x);
    assert!(gap.y < 500, "{gap}");
}

#[test]
fn a_centroid_just_inside_the_tolerance_passes() {
    let report = check_case("check/shift_45nm.txt");
    assert!(report.misses.is_empty(), "{:?}", report.misses);
    let shifted = report.arrays[0].centroids.iter().find(|c| c.device.starts_with("g=ga")).unwrap();
    assert!((shifted.dx - 45.0).abs() < 1e-9, "{shifted:?}");
}

#[test]
fn a_centroid_just_past_the_tolerance_fails() {
    let report = check_case("check/shift_55nm.txt");
    assert_eq!(rules(&report), ["common centroid"], "{:?}", report.misses);
    assert!(report.misses[0].detail.contains("g=ga"), "{}", report.misses[0]);
    assert!(report.misses[0].detail.contains("0.055 um in x"), "{}", report.misses[0]);
}

#[test]
fn ring_contacts_just_within_reach_pass_and_just_past_fail() {
    let near = check_case("check/ring_5_contacts_out.txt");
    assert!(near.misses.is_empty(), "{:?}", near.misses);
    let far = check_case("check/ring_6_contacts_out.txt");
    assert_eq!(rules(&far), ["guard ring"], "{:?}", far.misses);
    assert!(far.misses[0].detail.contains("no contact within 1.000 um"), "{}", far.misses[0]);
}

#[test]
fn an_array_without_tie_rows_fails() {
    let report = check_case("check/no_ties.txt");
    assert!(rules(&report).contains(&"substrate ties"), "{:?}", report.misses);
}

#[test]
fn a_row_without_its_left_dummy_fails_on_the_left_only() {
    let report = check_case("check/no_left_dummy.txt");
    let dummies: Vec<_> = report.misses.iter().filter(|m| m.rule == "dummies").collect();
    assert_eq!(dummies.len(), 1, "{:?}", report.misses);
    assert!(dummies[0].detail.contains("at its left"), "{}", dummies[0]);
}

#[test]
fn a_row_without_its_right_dummy_fails_on_the_right_only() {
    let report = check_case("check/no_right_dummy.txt");
    let dummies: Vec<_> = report.misses.iter().filter(|m| m.rule == "dummies").collect();
    assert_eq!(dummies.len(), 1, "{:?}", report.misses);
    assert!(dummies[0].detail.contains("at its right"), "{}", dummies[0]);
}

#[test]
fn two_devices_given_in_both_orders_pass_alike() {
    let forward = check_case("check/closed.txt");
    let backward = check_case("check/closed_reversed.txt");
    assert!(backward.misses.is_empty(), "{:?}", backward.misses);
    let sorted = |report: &Report| {
        let mut list: Vec<(String, usize)> = report.arrays[0].centroids.iter().map(|c| (c.device.clone(), c.fingers)).collect();
        list.sort();
        list
    };
    assert_eq!(sorted(&forward), sorted(&backward));
    assert_eq!(sorted(&forward), [("g=ga d/s=a/vss".to_string(), 4), ("g=gb d/s=b/vss".to_string(), 8)]);
}

#[test]
fn a_missing_gds_fails_with_a_clear_message() {
    let err = check_file(&kit(), Path::new("build/test/no_such.gds"), None, &Limits::default()).unwrap_err();
    assert!(err.to_string().contains("no_such.gds: no such GDS file"), "{err}");
}

#[test]
fn a_truncated_gds_fails_with_a_clear_message() {
    let whole = gds_from_case("check/closed.txt");
    let bytes = std::fs::read(&whole).unwrap();
    let path = scratch("check_truncated").join("truncated.gds");
    std::fs::write(&path, &bytes[..bytes.len() * 2 / 3]).unwrap();
    let err = check_file(&kit(), &path, None, &Limits::default()).unwrap_err();
    assert!(err.to_string().contains("truncated.gds: cannot read the GDS"), "{err}");
}

// CENTROID RULE

fn centroid(dx: f64, dy: f64) -> Centroid {
    Centroid { device: "d".to_string(), fingers: 2, x: dx, y: dy, dx, dy }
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
    let a = [("A".to_string(), 0, 0), ("B".to_string(), 10, 20), ("A".to_string(), 30, 40)];
    let b = [a[2].clone(), a[1].clone(), a[0].clone()];
    let mut first = centroids(&a, (15.0, 20.0));
    let mut second = centroids(&b, (15.0, 20.0));
    first.sort_by(|p, q| p.device.cmp(&q.device));
    second.sort_by(|p, q| p.device.cmp(&q.device));
    assert_eq!(first, second);
    assert_eq!((first[0].x, first[0].y, first[0].dx, first[0].dy), (15.0, 20.0, 0.0, 0.0));
    assert_eq!((first[1].dx, first[1].dy), (-5.0, 0.0));
}

// THE MIRROR ARRAY

fn mirror(folder: &str) -> (ArraySpec, ArrayLayout, Report) {
    let spec = ArraySpec::load(&case("lna_mirror.toml")).unwrap();
    let drawn = draw_array(&spec).unwrap();
    let path = scratch(folder).join("lna_mirror.gds");
    write_gds(&path, &gds_library("lna_mirror", &[&drawn.unit, &drawn.top])).unwrap();
    let report = check_file(&kit(), &path, Some("lna_mirror"), &Limits::default()).unwrap();
    (spec, drawn, report)
}

#[test]
fn the_mirror_passes_the_check() {
    let (_, _, report) = mirror("check_mirror_passes");
    assert!(report.misses.is_empty(), "{:?}", report.misses);
    assert_eq!(report.arrays.len(), 1);
    assert_eq!((report.arrays[0].rows, report.arrays[0].dummies, report.arrays[0].ties), (4, 12, 4));
}

#[test]
fn the_mirror_centroid_of_m3_matches_a_hand_calculation() {
    let (_, drawn, report) = mirror("check_mirror_centroid");

    // M3's six pairs sit in slots of the placement. A slot s holds gates 2s+1 and 2s+2 of
    // its row, whose centres are 0.43 + 0.5 + 0.15 + 0.255 + 0.51 g um from the left edge.
    let left = 0.43 + 0.5 + 0.15 + 0.255;
    let mut sum = 0.0;
    let mut count = 0;
    for row in &drawn.placement.slots {
        for (slot, content) in row.iter().enumerate() {
            if *content == wellmatch::tiler::Slot::Device(2) {
                for gate in [2 * slot + 1, 2 * slot + 2] {
                    sum += left + 0.51 * gate as f64;
                    count += 1;
                }
            }
        }
    }
    let hand_x = sum / count as f64;
    let gates = 2 * drawn.placement.columns + 2;
    let hand_centre = left + 0.51 * (gates - 1) as f64 / 2.0;

    let m3 = report.arrays[0].centroids.iter().find(|c| c.device == "g=y d/s=d3/vss").expect("M3 is found");
    assert_eq!(count, 12);
    assert_eq!(m3.fingers, 12);
    assert!((m3.x / 1000.0 - hand_x).abs() < 1e-6, "{} against {hand_x}", m3.x);
    assert!((report.arrays[0].centre.0 / 1000.0 - hand_centre).abs() < 1e-6);
    assert!((hand_x - hand_centre).abs() < 1e-6);
}

// COMMAND

#[test]
fn the_command_exits_by_outcome() {
    let run = |path: &Path| Command::new(env!("CARGO_BIN_EXE_wellmatch")).arg("check-layout").arg(path).output().unwrap();

    let passed = run(&gds_from_case("check/closed.txt"));
    assert_eq!(passed.status.code(), Some(0));
    let out = String::from_utf8_lossy(&passed.stdout);
    assert_eq!(out.lines().count(), 1, "{out}");
    assert!(out.contains("1 array(s) pass"), "{out}");

    let missed = run(&gds_from_case("check/no_left_dummy.txt"));
    assert_eq!(missed.status.code(), Some(1));
    let out = String::from_utf8_lossy(&missed.stdout);
    assert!(out.lines().all(|l| l.starts_with("check_pair: ") && l.ends_with(" um")), "{out}");

    let broken = run(Path::new("build/test/no_such.gds"));
    assert_eq!(broken.status.code(), Some(2));
}

// CASE WRITER

fn first_value(path: &Path, prefix: &str) -> i64 {
    let text = std::fs::read_to_string(path).unwrap();
    let line = text.lines().find(|l| l.starts_with(prefix)).expect("the case names its cut");
    line[prefix.len()..].trim().parse().unwrap()
}

fn flat(drawn: &ArrayLayout, skip: &[usize], shift: &[(usize, i64)]) -> Vec<String> {
    let mut lines = vec![format!("cell {}", drawn.top.name)];
    let layer = |l: &wellmatch::kit::Layer| format!("{}/{}", l.number, l.datatype);
    for (l, r) in &drawn.top.shapes {
        lines.push(format!("rect {} {} {} {} {}", layer(l), r.x0, r.y0, r.x1, r.y1));
    }
    for (index, instance) in drawn.top.instances.iter().enumerate() {
        if skip.contains(&index) {
            continue;
        }
        let dx = shift.iter().find(|(i, _)| *i == index).map(|(_, d)| *d).unwrap_or(0);
        for (l, r) in &drawn.unit.shapes {
            let r = r.moved(instance.x + dx, instance.y);
            lines.push(format!("rect {} {} {} {} {}", layer(l), r.x0, r.y0, r.x1, r.y1));
        }
    }
    for label in &drawn.top.labels {
        lines.push(format!("text {} {} {} {}", layer(&label.layer), label.text, label.x, label.y));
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
                for piece in [Rect::new(r.x0, r.y0, x, r.y1), Rect::new(x + 5, r.y0, r.x1, r.y1)] {
                    if piece.width() > 0 && piece.x0 >= r.x0 && piece.x1 <= r.x1 {
                        out.push(format!("rect {} {} {} {} {}", fields[1], piece.x0, piece.y0, piece.x1, piece.y1));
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
    drawn.top.instances.iter().position(|i| i.x == x && i.y == y).expect("an instance at the finger")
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
    let reversed = draw_array(&ArraySpec::load(&case("check_pair_reversed.toml")).unwrap()).unwrap();
    let pitch = drawn.finger.pitch;
    let width = drawn.finger.width;

    write("closed.txt", &[], &flat(&drawn, &[], &[]));
    let mut backward = flat(&reversed, &[], &[]);
    for line in backward.iter_mut() {
        *line = line.replace("check_pair_reversed", "check_pair");
    }
    write("closed_reversed.txt", &["The same pair drawn from its devices in the other order.".to_string()], &backward);

    // A 5 nm slot through the bottom side of the ring, between two of its contacts.
    let ring_contacts: Vec<i64> = drawn
        .top
        .shapes
        .iter()
        .filter(|(l, r)| *l == spec.kit.layers.cont && r.y1 <= 430)
        .map(|(_, r)| r.x1)
        .collect();
    let x_cut = ring_contacts.iter().copied().filter(|x| *x > drawn.boundary.width() / 2).min().unwrap() + 50;
    let layers = ["1/0", "14/0", "8/0", "8/2"];
    write(
        "ring_gap.txt",
        &[format!("cut at x = {x_cut}"), "A slot of one 5 nm grid step through Activ, pSD and Metal1 of the ring's bottom side.".to_string()],
        &cut(&flat(&drawn, &[], &[]), x_cut, &layers, 430),
    );

    // Every finger of MA moved along x, which moves its centroid by the same amount.
    let own: Vec<usize> = drawn
        .fingers
        .iter()
        .filter(|f| f.device == 0)
        .map(|f| instance_of(&drawn, f.x - pitch / 2, f.y - width / 2))
        .collect();
    for shift in [45, 55] {
        let moved: Vec<(usize, i64)> = own.iter().map(|i| (*i, shift)).collect();
        write(
            &format!("shift_{shift}nm.txt"),
            &[format!("Every finger of MA moved {shift} nm to the right.")],
            &flat(&drawn, &[], &moved),
        );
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
        let lines: Vec<String> = flat(&drawn, &[], &[]).into_iter().filter(|l| !removed.contains(l)).collect();
        write(
            &format!("ring_{count}_contacts_out.txt"),
            &[format!("{count} neighbouring contacts of the ring's bottom side removed.")],
            &lines,
        );
    }

    // Every tie row's Activ removed, which leaves the ring as the only p+ tie.
    let tie_height = 300;
    let lines: Vec<String> = flat(&drawn, &[], &[])
        .into_iter()
        .filter(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            !(f[0] == "rect" && f[1] == "1/0" && f[5].parse::<i64>().unwrap() - f[3].parse::<i64>().unwrap() == tie_height)
        })
        .collect();
    write("no_ties.txt", &["The Activ of every substrate tie row removed.".to_string()], &lines);

    // The end fingers of the bottom row.
    let bottom = drawn.top.instances.iter().map(|i| i.y).min().unwrap();
    let row: Vec<(usize, i64)> = drawn.top.instances.iter().enumerate().filter(|(_, i)| i.y == bottom).map(|(k, i)| (k, i.x)).collect();
    let leftmost = row.iter().min_by_key(|(_, x)| *x).unwrap().0;
    let rightmost = row.iter().max_by_key(|(_, x)| *x).unwrap().0;
    write("no_left_dummy.txt", &["The bottom row's left dummy finger removed.".to_string()], &flat(&drawn, &[leftmost], &[]));
    write("no_right_dummy.txt", &["The bottom row's right dummy finger removed.".to_string()], &flat(&drawn, &[rightmost], &[]));

}

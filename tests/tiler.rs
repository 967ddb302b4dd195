use wellmatch::layout::tiler::{place, Placement, Slot};

fn assert_common_centroid(placement: &Placement, pairs: &[usize]) {
    let centre = (
        (placement.columns as f64 - 1.0) / 2.0,
        (placement.rows as f64 - 1.0) / 2.0,
    );
    for (device, count) in pairs.iter().enumerate() {
        assert_eq!(
            placement.count(Slot::Device(device)),
            *count,
            "device {device}"
        );
        let (x, y) = placement.centroid(device).unwrap();
        assert!(
            (x - centre.0).abs() < 1e-12 && (y - centre.1).abs() < 1e-12,
            "device {device} at ({x}, {y}), centre {centre:?}"
        );
    }
}

fn check_gates(names: &[&str], pairs: &[usize], gates: &[&str], rows: usize) -> Placement {
    let placement = place(names, pairs, gates, rows, 1020, 6000).unwrap();
    assert_common_centroid(&placement, pairs);
    placement
}

fn check(names: &[&str], pairs: &[usize], rows: usize) -> Placement {
    check_gates(names, pairs, &vec!["g"; names.len()], rows)
}

/// The longest run of one device's pairs along a row.
fn longest_run(placement: &Placement, device: usize) -> usize {
    let mut longest = 0;
    for row in &placement.slots {
        let mut run = 0;
        for slot in row {
            run = if *slot == Slot::Device(device) {
                run + 1
            } else {
                0
            };
            longest = longest.max(run);
        }
    }
    longest
}

#[test]
fn two_devices_with_unequal_counts_in_both_orders() {
    for rows in [1, 2, 3] {
        check(&["A", "B"], &[4, 10], rows);
        check(&["B", "A"], &[10, 4], rows);
    }
    for rows in [1, 3] {
        check(&["A", "B"], &[3, 8], rows);
        check(&["B", "A"], &[8, 3], rows);
    }
}

#[test]
fn three_devices_with_unequal_counts_in_both_orders() {
    for rows in [1, 2, 4] {
        let forward = check(&["M1", "M2", "M3"], &[20, 52, 6], rows);
        let backward = check(&["M3", "M2", "M1"], &[6, 52, 20], rows);
        assert_eq!(forward.columns, backward.columns);
    }
    check(&["M1", "M2", "M3"], &[10, 26, 3], 1);
    check(&["M3", "M2", "M1"], &[3, 26, 10], 3);
}

#[test]
fn devices_are_interdigitated_from_the_centre() {
    let placement = check(&["A", "B"], &[8, 8], 1);
    let row = &placement.slots[0];
    let runs = row.windows(2).filter(|pair| pair[0] == pair[1]).count();
    assert!(runs <= 2, "{row:?}");
}

#[test]
fn the_spare_slots_are_outermost() {
    let placement = check(&["A", "B"], &[4, 2], 4);
    assert_eq!(placement.columns, 2);
    assert_eq!(placement.count(Slot::Dummy), 2);
    assert!(
        placement.slots[0].contains(&Slot::Dummy) && placement.slots[3].contains(&Slot::Dummy),
        "{placement:?}"
    );

    let placement = check(&["A", "B"], &[4, 3], 1);
    assert_eq!(placement.columns, 7);
    let placement = check(&["A", "B"], &[4, 2], 1);
    assert_eq!(placement.slots[0][0], placement.slots[0][5]);
}

#[test]
fn spare_slots_sit_at_row_ends_and_never_between_devices() {
    // 14 pairs in 3 rows: a centre dummy would sit between devices, so 6 columns, not 5.
    let placement = check(&["A", "B"], &[4, 10], 3);
    assert_eq!(placement.columns, 6);
    for row in &placement.slots {
        let inner = &row[1..row.len() - 1];
        assert!(!inner.contains(&Slot::Dummy), "{row:?}");
    }
}

#[test]
fn the_dummy_fingers_are_two_at_each_row_end_and_two_per_spare_slot() {
    let placement = check(&["A", "B"], &[4, 2], 4);
    assert_eq!(placement.dummy_fingers(), 4 * 4 + 2 * 2);
}

// TWO GATE NETS

/// The mirror's pairs: M1 and M2 on `in`, M3 on `y`.
fn mirror(order: &[usize]) -> (Vec<&'static str>, Vec<usize>, Vec<&'static str>) {
    let names = ["M1", "M2", "M3"];
    let pairs = [17, 45, 5];
    let gates = ["in", "in", "y"];
    (
        order.iter().map(|i| names[*i]).collect(),
        order.iter().map(|i| pairs[*i]).collect(),
        order.iter().map(|i| gates[*i]).collect(),
    )
}

#[test]
fn the_smaller_gate_net_takes_the_centre_row_alone_in_both_orders() {
    for order in [[0, 1, 2], [2, 1, 0]] {
        let (names, pairs, gates) = mirror(&order);
        let placement = check_gates(&names, &pairs, &gates, 7);
        let m3 = order.iter().position(|d| *d == 2).unwrap();
        assert_eq!(placement.columns, 11);
        assert_eq!(placement.slots[3], vec![Slot::Device(m3); 5]);
        for (index, row) in placement.slots.iter().enumerate() {
            if index != 3 {
                assert!(!row.contains(&Slot::Device(m3)), "row {index}: {row:?}");
                assert_eq!(row.len(), 11);
            }
        }
        // Rows 0 and 6 hold the four spare slots at their ends.
        assert_eq!(placement.count(Slot::Dummy), 4);
        for row in [0, 6] {
            let slots = &placement.slots[row];
            assert_eq!((slots[0], slots[10]), (Slot::Dummy, Slot::Dummy));
        }
        assert_eq!(placement.dummy_fingers(), 4 * 7 + 2 * 4);
    }
}

#[test]
fn two_odd_counts_around_a_centre_row_share_the_centre_column() {
    for order in [[0, 1, 2], [1, 0, 2]] {
        let (names, pairs, gates) = mirror(&order);
        let placement = check_gates(&names, &pairs, &gates, 7);
        let column: Vec<Option<Slot>> = placement
            .slots
            .iter()
            .map(|row| row.get(5).copied())
            .collect();
        for device in [0, 1] {
            let rows: Vec<i64> = (0..7)
                .filter(|r| column[*r] == Some(Slot::Device(device)))
                .map(|r| r as i64 - 3)
                .collect();
            assert_eq!(rows.len(), 3, "{column:?}");
            assert_eq!(rows.iter().sum::<i64>(), 0, "{column:?}");
        }
    }
}

#[test]
fn runs_of_one_device_stay_short() {
    let (names, pairs, gates) = mirror(&[0, 1, 2]);
    let placement = check_gates(&names, &pairs, &gates, 7);
    // 45 pairs of M2 against 17 of M1 give runs of about three M2 pairs.
    assert!(longest_run(&placement, 1) <= 4, "{placement:?}");
    assert!(longest_run(&placement, 0) <= 2, "{placement:?}");
}

#[test]
fn two_gate_nets_in_an_even_or_too_small_row_count_are_refused() {
    let (names, pairs, gates) = mirror(&[0, 1, 2]);
    for rows in [1, 2, 6] {
        let err = place(&names, &pairs, &gates, rows, 1020, 6000).unwrap_err();
        assert!(
            err.to_string().contains("need an odd number of rows"),
            "{rows}: {err}"
        );
    }
}

#[test]
fn three_gate_nets_are_refused() {
    let err = place(
        &["A", "B", "C"],
        &[2, 2, 2],
        &["a", "b", "c"],
        3,
        1020,
        6000,
    )
    .unwrap_err();
    assert!(err.to_string().contains("not 3 (a, b, c)"), "{err}");
}

#[test]
fn two_odd_counts_that_rows_cannot_balance_are_refused() {
    // Four rows around the centre row cannot split the centre column into two odd, balanced sets.
    let err = place(
        &["A", "B", "C"],
        &[7, 9, 2],
        &["g", "g", "h"],
        5,
        1020,
        6000,
    )
    .unwrap_err();
    assert!(err.to_string().contains("devices A and B"), "{err}");
}

// REFUSALS

#[test]
fn an_odd_count_in_an_even_number_of_rows_is_refused() {
    let gates = ["g", "g"];
    let err = place(&["A", "B"], &[3, 8], &gates, 2, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("device A"), "{err}");
    let err = place(&["B", "A"], &[8, 3], &gates, 2, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("device A"), "{err}");
}

#[test]
fn two_odd_counts_are_refused() {
    let err = place(&["A", "B"], &[3, 5], &["g", "g"], 1, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("A and B"), "{err}");
}

#[test]
fn a_device_with_no_pair_is_refused() {
    let err = place(&["A", "B"], &[4, 0], &["g", "g"], 1, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("device B"), "{err}");
}

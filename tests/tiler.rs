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

fn check(names: &[&str], pairs: &[usize], rows: usize) -> Placement {
    let placement = place(names, pairs, rows, 1020, 6000).unwrap();
    assert_common_centroid(&placement, pairs);
    placement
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
fn an_odd_count_in_an_even_number_of_rows_is_refused() {
    let err = place(&["A", "B"], &[3, 8], 2, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("device A"), "{err}");
    let err = place(&["B", "A"], &[8, 3], 2, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("device A"), "{err}");
}

#[test]
fn two_odd_counts_are_refused() {
    let err = place(&["A", "B"], &[3, 5], 1, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("A and B"), "{err}");
}

#[test]
fn a_device_with_no_pair_is_refused() {
    let err = place(&["A", "B"], &[4, 0], 1, 1020, 6000).unwrap_err();
    assert!(err.to_string().contains("device B"), "{err}");
}

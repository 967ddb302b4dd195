use super::{Headroom, Prediction};

/// The least Vds - Vdsat that any transistor may keep at any point.
pub const HEADROOM_MV: f64 = 50.0;

/// The item with the least key, the first of equals; a key that is not a number is taken as
/// the least of all.
pub fn least<T>(items: &[T], key: impl Fn(&T) -> f64) -> Option<&T> {
    let mut found: Option<(&T, f64)> = None;
    for item in items {
        let value = key(item);
        if value.is_nan() {
            return Some(item);
        }
        if found.is_none_or(|(_, best)| value < best) {
            found = Some((item, value));
        }
    }
    found.map(|(item, _)| item)
}

/// The item with the greatest key, the first of equals; a key that is not a number is taken
/// as the greatest of all.
pub fn greatest<T>(items: &[T], key: impl Fn(&T) -> f64) -> Option<&T> {
    least(items, |item| -key(item))
}

fn at(corner: &str, vdd: f64, temp: f64) -> String {
    format!("{corner}, {vdd} V, {temp} C")
}

/// Why a design is refused: a transistor under the headroom rule, or a supply current over
/// the limit, at the worst point; None when neither holds.
pub fn refusal(
    headroom: &[Headroom],
    points: &[Prediction],
    current_limit_ma: f64,
) -> Option<String> {
    let mut reasons = Vec::new();
    match least(headroom, |h| h.margin_mv) {
        None => reasons.push("the headroom table is empty".to_string()),
        Some(h) if h.margin_mv.is_nan() || h.margin_mv < HEADROOM_MV => reasons.push(format!(
            "{} at {} keeps {:.1} mV of Vds - Vdsat, under {HEADROOM_MV} mV",
            h.device,
            at(&h.corner, h.vdd, h.temp),
            h.margin_mv
        )),
        Some(_) => {}
    }
    match greatest(points, |p| p.supply_ma) {
        None => reasons.push("no point is predicted".to_string()),
        Some(p) if p.supply_ma.is_nan() || p.supply_ma > current_limit_ma => reasons.push(format!(
            "the supply current at {} is {:.3} mA, over {current_limit_ma} mA",
            at(&p.corner, p.vdd, p.temp),
            p.supply_ma
        )),
        Some(_) => {}
    }
    (!reasons.is_empty()).then(|| reasons.join("; "))
}

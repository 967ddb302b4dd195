use super::bias::Tables;
use super::design::Design;
use super::op::{
    figures, frequencies, front, m2_headroom, solve_from, Figures, Front, Params, Sizes, Solved,
};
use super::rules::{greatest, least, HEADROOM_MV};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::tables::CornerPoint;

/// The locked limits of the binding rows.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub nf_max_db: f64,
    pub s11_max_db: f64,
    pub gain_min_db: f64,
    pub current_max_ma: f64,
}

/// What every evaluation needs.
pub struct Context<'a> {
    pub design: &'a Design,
    pub kit: &'a Kit,
    pub tables: &'a Tables,
    pub points: &'a [CornerPoint],
    pub limits: Limits,
    pub frequencies: Vec<f64>,
}

/// A design solved and predicted at every point.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub params: Params,
    pub sizes: Sizes,
    pub solved: Vec<Solved>,
    pub figures: Vec<Figures>,
    pub least_headroom_mv: f64,
    pub margins: Margins,
    pub score: f64,
}

/// Each binding row's margin over its budget at its worst point, in dB (the current's scaled).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Margins {
    pub nf_db: f64,
    pub s11_db: f64,
    pub gain_db: f64,
    pub current: f64,
}

impl Margins {
    pub fn least(&self) -> f64 {
        self.nf_db
            .min(self.s11_db)
            .min(self.gain_db)
            .min(self.current)
    }
}

/// A design under the refusal rules ranks under every design that keeps them.
const UNDER_RULE: f64 = -100.0;
/// A design the tables cannot solve ranks under all others.
const UNSOLVED: f64 = -1e9;

impl<'a> Context<'a> {
    pub fn new(
        design: &'a Design,
        kit: &'a Kit,
        tables: &'a Tables,
        points: &'a [CornerPoint],
        limits: Limits,
    ) -> Context<'a> {
        Context {
            design,
            kit,
            tables,
            points,
            limits,
            frequencies: frequencies(design),
        }
    }

    fn fronts(&self, sizes: &Sizes, params: &Params) -> Result<Vec<Front>> {
        self.points
            .iter()
            .map(|point| front(self.design, self.tables, sizes, params, point))
            .collect()
    }

    /// The least headroom of M2 and M2C over the points at one cascode bias.
    fn cascode_headroom(&self, sizes: &Sizes, fronts: &[Front], cascode_v: f64) -> f64 {
        fronts
            .iter()
            .map(|f| m2_headroom(self.design, self.tables, sizes, f, cascode_v))
            .try_fold(f64::INFINITY, |least, m| m.map(|m| least.min(m)))
            .unwrap_or(f64::NEG_INFINITY)
    }

    /// The cascode bias that keeps the most headroom on M2 and M2C together, by a golden
    /// section over the design's range with a fixed count of steps. M2's headroom rises with
    /// the bias and M2C's falls, so their least has one peak.
    pub fn choose_cascode(&self, sizes: &Sizes, fronts: &[Front]) -> f64 {
        let ratio = (5f64.sqrt() - 1.0) / 2.0;
        let [mut low, mut high] = self.design.search.cascode_v;
        let at = |v: f64| self.cascode_headroom(sizes, fronts, v);
        let mut a = high - ratio * (high - low);
        let mut b = low + ratio * (high - low);
        let (mut fa, mut fb) = (at(a), at(b));
        for _ in 0..20 {
            if fa >= fb {
                high = b;
                b = a;
                fb = fa;
                a = high - ratio * (high - low);
                fa = at(a);
            } else {
                low = a;
                a = b;
                fa = fb;
                b = low + ratio * (high - low);
                fb = at(b);
            }
        }
        let v = (low + high) / 2.0;
        (v * 1000.0).round() / 1000.0
    }

    /// The design at a set of the searched values, with its cascode bias chosen.
    pub fn evaluate(&self, values: [f64; 5]) -> Result<Evaluation> {
        let [w1_um, i1_ma, rf_ohm, w2_um, rl_ohm] = values;
        let mut params = Params {
            w1_um,
            i1_ma,
            rf_ohm,
            w2_um,
            rl_ohm,
            cascode_v: 0.0,
        };
        let sizes = Sizes::of(self.design, &params);
        let fronts = self.fronts(&sizes, &params)?;
        params.cascode_v = self.choose_cascode(&sizes, &fronts);
        self.evaluate_from(params, sizes, &fronts)
    }

    fn evaluate_from(&self, params: Params, sizes: Sizes, fronts: &[Front]) -> Result<Evaluation> {
        let solved = fronts
            .iter()
            .map(|f| solve_from(self.design, self.tables, &sizes, &params, f))
            .collect::<Result<Vec<_>>>()?;
        let figures = solved
            .iter()
            .map(|s| figures(self.design, self.kit, self.tables, s, &self.frequencies))
            .collect::<Result<Vec<_>>>()?;
        let least_headroom_mv = solved
            .iter()
            .flat_map(|s| s.transistors.iter().map(|t| t.margin_v * 1e3))
            .fold(f64::INFINITY, f64::min);
        let m = &self.design.margins;
        let l = &self.limits;
        let worst = |key: fn(&Figures) -> f64| {
            key(greatest(&figures, key).expect("every design has points"))
        };
        let fewest =
            |key: fn(&Figures) -> f64| key(least(&figures, key).expect("every design has points"));
        let most_current = greatest(&solved, |s| s.supply_ma)
            .expect("every design has points")
            .supply_ma;
        let margins = Margins {
            nf_db: l.nf_max_db - m.nf_db - worst(|f| f.nf_db),
            s11_db: l.s11_max_db - m.s11_db - worst(|f| f.s11_db),
            gain_db: fewest(|f| f.gain_db) - l.gain_min_db - m.gain_db,
            current: (l.current_max_ma - m.current_ma - most_current) / m.current_ma_per_db,
        };
        // The headroom rule and the current budget (the limit less its margin) are
        // constraints: a design that breaks either ranks under all that keep both, by how far
        // it breaks them.
        let over_current = (most_current - (l.current_max_ma - m.current_ma)).max(0.0);
        let under_headroom = (HEADROOM_MV - least_headroom_mv).max(0.0);
        let score = if over_current == 0.0 && under_headroom == 0.0 {
            margins.least()
        } else {
            UNDER_RULE - under_headroom / 1000.0 - over_current
        };
        Ok(Evaluation {
            params,
            sizes,
            solved,
            figures,
            least_headroom_mv,
            margins,
            score,
        })
    }

    fn score(&self, values: [f64; 5]) -> f64 {
        self.evaluate(values).map_or(UNSOLVED, |e| e.score)
    }

    fn ranges(&self) -> [[f64; 2]; 5] {
        let s = &self.design.search;
        [s.w1_um, s.i1_ma, s.rf_ohm, s.w2_um, s.rl_ohm]
    }

    /// A grid over every range, then coordinate passes in shrinking windows around the best,
    /// each with a fixed count of values. Ties keep the earlier design, so the result does not
    /// depend on anything but the design file and the tables.
    pub fn search(&self) -> Result<(Evaluation, usize)> {
        let s = &self.design.search;
        let ranges = self.ranges();
        let spread = |[low, high]: [f64; 2], n: usize| -> Vec<f64> {
            (0..n)
                .map(|k| low + (high - low) * k as f64 / (n - 1) as f64)
                .collect()
        };
        let mut count = 0;
        let mut best = ranges.map(|[low, high]| (low + high) / 2.0);
        let mut best_score = f64::NEG_INFINITY;
        let axes: Vec<Vec<f64>> = ranges.iter().map(|r| spread(*r, s.grid)).collect();
        let total = s.grid.pow(5);
        for index in 0..total {
            let mut rest = index;
            let mut values = [0.0; 5];
            for (k, axis) in axes.iter().enumerate() {
                values[k] = axis[rest % s.grid];
                rest /= s.grid;
            }
            let score = self.score(values);
            count += 1;
            if score > best_score {
                best_score = score;
                best = values;
            }
        }
        let mut windows = ranges.map(|[low, high]| (high - low) / (s.grid - 1) as f64);
        for _ in 0..s.passes {
            for k in 0..5 {
                let [low, high] = ranges[k];
                let from = (best[k] - windows[k]).max(low);
                let to = (best[k] + windows[k]).min(high);
                for value in spread([from, to], s.steps) {
                    let mut values = best;
                    values[k] = value;
                    let score = self.score(values);
                    count += 1;
                    if score > best_score {
                        best_score = score;
                        best = values;
                    }
                }
            }
            windows = windows.map(|w| w * s.shrink);
        }
        let evaluation = self.evaluate(best).map_err(|err| {
            Error::new(format!(
                "no design in the search ranges can be solved: {err}"
            ))
        })?;
        Ok((evaluation, count))
    }
}

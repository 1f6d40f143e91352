//! One sizing's evaluation, the points where its figures are worst, and
//! candidates judged there, which the search and the lengths' screen share.

use super::choice::Choice;
use super::merit::{named, worsts, Aims, Worst};
use crate::equations::loop_model::step_window_s;
use crate::error::{Error, Result};
use crate::model::area::device_area;
use crate::model::budget::Budget;
use crate::model::corners::{parallel_map, Corners, MODELS};
use crate::model::predict::{self, Prediction, Reference};
use crate::model::reference::RbModel;
use crate::model::tables::CornerTables;
use crate::model::bias::Shifts;

/// Corners and models that the Rz scan takes, those with the least phase margin.
const RZ_CORNERS: usize = 4;

/// The least phase margin that an M9 rescale must gain (deg), where it
/// leaves the shortfall as it is, and the least shortfall that it must take off.
const RZ_GAIN_DEG: f64 = 0.5;
const RZ_SHORTFALL_GAIN: f64 = 0.01;

/// The figures of each candidate at the corners, models and reference
/// states where the last full evaluation found some figure near its
/// worst (`keys`), with that evaluation's reference shifts (`budgets`,
/// in the order of `evaluate_both`); None where a corner fails to solve.
/// Every step evaluates the chosen sizing again at every corner.
pub(crate) fn judge(corners: &Corners, candidates: &[(Choice, String)], keys: &[Key], aims: &Aims, budgets: &[Budget], jobs: usize) -> Vec<Option<Vec<Worst>>> {
    let mut tasks: Vec<(&CornerTables, RbModel, Reference, Shifts, Option<f64>)> = Vec::new();
    for ((ct, model), budget) in corners.points(&MODELS).zip(budgets) {
        let shifts = predict::reference_shifts(budget);
        for (reference, shift) in Reference::ALL.into_iter().zip(shifts) {
            if let Some(key) = keys.iter().find(|k| k.corner == ct.corner.name && k.model == model && k.reference == reference) {
                tasks.push((ct, model, reference, shift, key.spread));
            }
        }
    }
    let one = |choice: &Choice| -> Option<Vec<Worst>> {
        let (design, _) = choice.design().ok()?;
        let mut predictions = Vec::new();
        for (ct, model, reference, shifts, spread) in &tasks {
            predictions.push(predict::amplifier_with_spread(&design, &corners.tables.mismatch, ct, *model, *reference, shifts, *spread).ok()?);
        }
        Some(worsts(aims, &predictions, budgets))
    };
    parallel_map(candidates, jobs, |(choice, _)| one(choice)).into_iter().map(Option::flatten).collect()
}

/// One point of the evaluation: a corner, an RB model and a reference state,
/// with the spread of Rz gm6 that the evaluation found there, which a
/// candidate is judged with (its full evaluation takes its own).
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Key {
    corner: String,
    model: RbModel,
    reference: Reference,
    spread: Option<f64>,
}

/// One sizing with its evaluation on both models.
#[derive(Clone)]
pub(crate) struct State {
    pub choice: Choice,
    pub budgets: Vec<Budget>,
    pub predictions: Vec<Prediction>,
    pub worsts: Vec<Worst>,
}

impl State {
    pub fn new(choice: Choice, corners: &Corners, aims: &Aims, jobs: usize) -> Result<State> {
        let (design, _) = choice.design()?;
        let (budgets, predictions) = corners.evaluate_both(&design, jobs)?;
        let worsts = worsts(aims, &predictions, &budgets);
        Ok(State { choice, budgets, predictions, worsts })
    }

    /// The points where some figure is at its worst, two deep: for every
    /// figure its worst and next worst corner, model and reference.
    pub fn keys(&self) -> Vec<Key> {
        let mut keys: Vec<Key> = Vec::new();
        let figures: [(bool, fn(&Prediction) -> f64); 13] = [
            (true, |p| p.tail_headroom_margin()),
            (true, |p| p.pair_headroom()),
            (true, |p| p.bias.headroom12_margin()),
            (true, |p| p.bias.release_margin()),
            (true, |p| p.figures.ugf_hz),
            (false, |p| p.en_100k),
            (false, |p| p.en_1k),
            (false, |p| p.offset_worst()),
            (true, |p| p.gain_db()),
            (true, |p| p.pm_spread_deg),
            (false, |p| p.bias.supply),
            (true, |p| if p.model == RbModel::AsSimulated { p.ugf_3sigma_hz.unwrap_or(f64::INFINITY) } else { f64::INFINITY }),
            (false, |p| if p.model == RbModel::AsSimulated { p.settle_s.unwrap_or(f64::NEG_INFINITY) } else { f64::NEG_INFINITY }),
        ];
        for (least, figure) in figures {
            let mut ranked: Vec<&Prediction> = self.predictions.iter().collect();
            ranked.sort_by(|a, b| if least { figure(a).total_cmp(&figure(b)) } else { figure(b).total_cmp(&figure(a)) });
            for p in ranked.into_iter().take(2) {
                let key = Key { corner: p.corner.clone(), model: p.model, reference: p.reference, spread: p.rz_three_sigma };
                if !keys.contains(&key) {
                    keys.push(key);
                }
            }
        }
        keys
    }

    pub fn supply(&self) -> f64 {
        named(&self.worsts, "supply").map_or(f64::INFINITY, |w| w.value)
    }

    pub fn area(&self) -> f64 {
        self.choice.design().map_or(f64::INFINITY, |(d, _)| device_area(&d))
    }

    pub fn model(&self, model: RbModel) -> Vec<Prediction> {
        self.predictions.iter().filter(|p| p.model == model).cloned().collect()
    }
}

/// What one Rz scale gives over the scanned networks: how far the phase
/// margin with Rz 20% either way, the small step and the UGF with Rz 3
/// sigma either way fall short of their aims, each as a fraction of its
/// scale, and the least phase margin.
#[derive(Clone, Copy, Debug, PartialEq)]
struct RzScore {
    shortfall: f64,
    least_pm: f64,
}

impl RzScore {
    /// True where `self` is better than `other` by enough to rescale M9:
    /// less shortfall, or as little and RZ_GAIN_DEG more phase margin.
    fn beats(&self, other: &RzScore) -> bool {
        if self.shortfall < other.shortfall - RZ_SHORTFALL_GAIN {
            return true;
        }
        self.shortfall <= other.shortfall + RZ_SHORTFALL_GAIN && self.least_pm > other.least_pm + RZ_GAIN_DEG
    }
}

/// The Rz gm6 scale with the best score, and whether it beats the present
/// Rz, from the evaluated networks with Rz scaled (M9 changes Rz and little
/// else). The RZ_CORNERS corners and models with the least phase margin are
/// scanned, and the two with the slowest small step and the two with the
/// least UGF at 3 sigma as simulated; the next full evaluation shows the others.
pub(crate) fn best_rz_scale(all: &[Prediction], aims: &Aims, jobs: usize) -> Result<(f64, bool)> {
    let mut ranked: Vec<&Prediction> = all.iter().collect();
    ranked.sort_by(|a, b| a.pm_spread_deg.total_cmp(&b.pm_spread_deg));
    let mut corners: Vec<(&str, RbModel)> = Vec::new();
    for p in ranked {
        if corners.len() < RZ_CORNERS && !corners.contains(&(p.corner.as_str(), p.model)) {
            corners.push((p.corner.as_str(), p.model));
        }
    }
    let mut keys: Vec<(&str, RbModel, Reference)> = Vec::new();
    let simulated: Vec<&Prediction> = all.iter().filter(|p| p.model == RbModel::AsSimulated).collect();
    let mut slow: Vec<&Prediction> = simulated.iter().copied().filter(|p| p.settle_s.is_some()).collect();
    slow.sort_by(|a, b| b.settle_s.unwrap_or_default().total_cmp(&a.settle_s.unwrap_or_default()));
    let mut low: Vec<&Prediction> = simulated.iter().copied().filter(|p| p.ugf_3sigma_hz.is_some()).collect();
    low.sort_by(|a, b| a.ugf_3sigma_hz.unwrap_or_default().total_cmp(&b.ugf_3sigma_hz.unwrap_or_default()));
    for p in slow.into_iter().take(2).chain(low.into_iter().take(2)) {
        let key = (p.corner.as_str(), p.model, p.reference);
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    let predictions: Vec<&Prediction> = all
        .iter()
        .filter(|p| corners.contains(&(p.corner.as_str(), p.model)) || keys.contains(&(p.corner.as_str(), p.model, p.reference)))
        .collect();

    let (pm_aim, settle_aim, ugf_min) = (aims.pm_aim(), aims.settle_aim_s(), aims.ugf_min() * 1e6);
    let score = |scale: &f64| -> Result<RzScore> {
        let mut least_pm = f64::INFINITY;
        let mut shortfall = 0.0;
        for p in &predictions {
            let mut pm = f64::INFINITY;
            for spread in [1.0 - predict::RZ_SPREAD, 1.0, 1.0 + predict::RZ_SPREAD] {
                pm = pm.min(p.amplifier.with_rz_scale(scale * spread)?.analyse()?.pm_deg);
            }
            least_pm = least_pm.min(pm);
            shortfall += (pm_aim - pm).max(0.0) / 10.0;
            if p.model != RbModel::AsSimulated {
                continue;
            }
            if p.settle_s.is_some() {
                let settle = p.amplifier.with_rz_scale(*scale)?.settling_within(step_window_s(p.figures.ugf_hz)).unwrap_or(f64::INFINITY);
                shortfall += ((settle - settle_aim) / settle_aim).clamp(0.0, 10.0);
            }
            if let Some(spread) = p.rz_three_sigma {
                let ugf = predict::ugf_at_3_sigma(&p.amplifier, *scale, spread)?;
                shortfall += ((ugf_min - ugf) / ugf_min).max(0.0);
            }
        }
        Ok(RzScore { shortfall, least_pm })
    };
    let scales: Vec<f64> = (0..=40).map(|step| 0.5 * (3.0f64).powf(step as f64 / 40.0)).collect();
    let mut best: Option<(RzScore, f64)> = None;
    for (scale, result) in scales.iter().zip(parallel_map(&scales, jobs, score)) {
        let here = result.unwrap_or_else(|| Err(Error::Query("a thread of the Rz scan panicked".into())))?;
        let better = match &best {
            None => true,
            Some((held, _)) => here.shortfall < held.shortfall - 1e-9 || (here.shortfall <= held.shortfall + 1e-9 && here.least_pm > held.least_pm),
        };
        if better {
            best = Some((here, *scale));
        }
    }
    let (best, scale) = best.ok_or_else(|| Error::Query("the Rz scan has no scale".into()))?;
    let now = score(&1.0)?;
    Ok((scale, best.beats(&now)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_rz_rescale_must_gain_enough() {
        let now = RzScore { shortfall: 0.5, least_pm: 70.0 };
        let at = |shortfall: f64, least_pm: f64| RzScore { shortfall, least_pm };
        assert!(at(0.5 - 1.01 * RZ_SHORTFALL_GAIN, 60.0).beats(&now));
        assert!(!at(0.5 - 0.99 * RZ_SHORTFALL_GAIN, 70.0).beats(&now));
        assert!(at(0.5, 70.0 + 1.01 * RZ_GAIN_DEG).beats(&now));
        assert!(!at(0.5, 70.0 + 0.99 * RZ_GAIN_DEG).beats(&now));
        assert!(!at(0.5 + 1.01 * RZ_SHORTFALL_GAIN, 80.0).beats(&now));
    }
}

//! The corners' tables and the amplifier evaluated at every corner on the
//! RB models.

use super::budget::Budget;
use super::predict::{self, Prediction, Reference};
use super::reference::RbModel;
use super::replica::rz_sigma;
use super::tables::{CornerTables, Tables};
use crate::design::Design;
use crate::error::{Error, Result};
use crate::spec::Specification;

/// The models that every aim is held on.
pub const MODELS: [RbModel; 2] = [RbModel::AsBuilt, RbModel::AsSimulated];

/// 3 sigma of Rz gm6 from mismatch at one corner and model, as a fraction.
#[derive(Clone, Debug, PartialEq)]
pub struct RzSpread {
    pub corner: String,
    pub model: RbModel,
    pub three_sigma: f64,
}

impl RzSpread {
    pub fn holds(&self) -> bool {
        self.three_sigma <= predict::RZ_MISMATCH
    }

    pub fn describe(&self) -> String {
        format!("3 sigma of Rz gm6 {:.1}% at {} ({})", 100.0 * self.three_sigma, self.corner, self.model.name())
    }
}

/// The widest of `spreads`.
pub fn widest(spreads: &[RzSpread]) -> Option<&RzSpread> {
    worst_of(spreads, false, |s| s.three_sigma)
}

/// The corners' tables, opened once for the topology's devices.
pub struct Corners<'t> {
    pub tables: &'t Tables,
    pub list: Vec<CornerTables>,
    /// Corners evaluated as simulated alone: the crossings, whose as-built
    /// figures belong to the temperature study
    pub simulated_only: Vec<bool>,
}

impl<'t> Corners<'t> {
    pub fn open(spec: &Specification, tables: &'t Tables, design: &Design) -> Result<Corners<'t>> {
        if spec.corners.is_empty() {
            return Err(Error::Query("the specification has no corner".into()));
        }
        let list = spec.corners.iter().map(|c| tables.corner(design, c)).collect::<Result<Vec<_>>>()?;
        let simulated_only = vec![false; list.len()];
        Ok(Corners { tables, list, simulated_only })
    }

    /// The same corners with those that `base` does not hold taken as simulated alone.
    pub fn crossings_as_simulated(mut self, base: &Specification) -> Corners<'t> {
        self.simulated_only = self.list.iter().map(|ct| base.corners.iter().all(|c| c.name != ct.corner.name)).collect();
        self
    }

    /// Every corner with each of `models` that it is evaluated on, corner by corner.
    pub fn points<'c>(&'c self, models: &'c [RbModel]) -> impl Iterator<Item = (&'c CornerTables, RbModel)> + 'c {
        self.list
            .iter()
            .zip(&self.simulated_only)
            .flat_map(move |(ct, &only)| models.iter().filter(move |&&m| !only || m == RbModel::AsSimulated).map(move |&m| (ct, m)))
    }

    /// Predictions at every corner on one model, one thread a corner up to `jobs` at once.
    pub fn evaluate(&self, design: &Design, model: RbModel, jobs: usize) -> Result<(Vec<Budget>, Vec<Prediction>)> {
        self.evaluate_on(design, &[model], jobs)
    }

    /// Predictions at every corner on both RB models, corner by corner.
    pub fn evaluate_both(&self, design: &Design, jobs: usize) -> Result<(Vec<Budget>, Vec<Prediction>)> {
        self.evaluate_on(design, &MODELS, jobs)
    }

    fn evaluate_on(&self, design: &Design, models: &[RbModel], jobs: usize) -> Result<(Vec<Budget>, Vec<Prediction>)> {
        let tasks: Vec<(&CornerTables, RbModel)> = self.points(models).collect();
        let results = parallel_map(&tasks, jobs, |(ct, model)| predict::corner(design, self.tables, ct, *model));
        let mut budgets = Vec::new();
        let mut predictions = Vec::new();
        for result in results {
            let (budget, list) = result.unwrap_or_else(|| Err(Error::Query("a corner's thread panicked".into())))?;
            budgets.push(budget);
            predictions.extend(list);
        }
        Ok((budgets, predictions))
    }

    /// The widest 3-sigma spread of Rz gm6 over the corners and models of
    /// `predictions`, each from its bias point with the reference nominal.
    pub fn rz_spread(&self, design: &Design, predictions: &[Prediction]) -> Result<RzSpread> {
        let mut spreads = Vec::new();
        for p in predictions.iter().filter(|p| p.reference == Reference::Nominal) {
            let ct = self
                .list
                .iter()
                .find(|ct| ct.corner.name == p.corner)
                .ok_or_else(|| Error::Query(format!("no tables for corner {}", p.corner)))?;
            let sigma = rz_sigma(design, &self.tables.mismatch, ct, &p.bias)?;
            spreads.push(RzSpread { corner: p.corner.clone(), model: p.model, three_sigma: 3.0 * sigma });
        }
        widest(&spreads).cloned().ok_or_else(|| Error::Query("no corner to read the spread of Rz gm6 at".into()))
    }

    /// The nominal corner: tt if the specification has it, else the first.
    pub fn nominal(&self) -> &CornerTables {
        &self.list[self.nominal_index()]
    }

    pub fn nominal_index(&self) -> usize {
        self.list.iter().position(|c| c.corner.process == "tt").unwrap_or(0)
    }
}

/// `work` on every item, `jobs` threads at a time, the results in the
/// items' order; None where a thread panicked.
pub fn parallel_map<T: Sync, R: Send>(items: &[T], jobs: usize, work: impl Fn(&T) -> R + Sync) -> Vec<Option<R>> {
    use std::sync::atomic::{AtomicUsize, Ordering};
    use std::sync::Mutex;

    // each thread takes the next item as it comes free
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, items.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else { break };
                let result = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| work(item))).ok();
                if let Ok(mut list) = results.lock() {
                    list[index] = result;
                }
            });
        }
    });
    results.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// The worst of `figure` over `items`: the least when `least`, else the greatest.
pub fn worst_of<T>(items: &[T], least: bool, figure: impl Fn(&T) -> f64) -> Option<&T> {
    items.iter().min_by(|a, b| {
        let (x, y) = (figure(a), figure(b));
        if least {
            x.total_cmp(&y)
        } else {
            y.total_cmp(&x)
        }
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn replica_spread_just_past_its_limit_fails() {
        let at = |three_sigma: f64| RzSpread { corner: "ss_cold".into(), model: RbModel::AsBuilt, three_sigma };
        assert!(at(0.999 * predict::RZ_MISMATCH).holds());
        assert!(!at(1.001 * predict::RZ_MISMATCH).holds());
    }

    #[test]
    fn widest_spread_in_both_orders() {
        let spread = |corner: &str, three_sigma: f64| RzSpread { corner: corner.into(), model: RbModel::AsSimulated, three_sigma };
        for list in [vec![spread("tt", 0.10), spread("ss_cold", 0.20), spread("ff_hot", 0.05)], vec![spread("ff_hot", 0.05), spread("ss_cold", 0.20), spread("tt", 0.10)]] {
            assert_eq!(widest(&list).unwrap().corner, "ss_cold");
        }
        assert!(widest(&[]).is_none());
    }

    #[test]
    fn worst_picks_either_way_in_both_orders() {
        for order in [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [3.0, 2.0, 1.0]] {
            assert_eq!(worst_of(&order, true, |v: &f64| *v), Some(&1.0));
            assert_eq!(worst_of(&order, false, |v: &f64| *v), Some(&3.0));
        }
        assert_eq!(worst_of(&[] as &[f64], true, |v: &f64| *v), None);
    }
}

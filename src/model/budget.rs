//! The mismatch budget of the bias currents at one corner.

use std::collections::BTreeMap;

use super::bias::{solve, solve_with, BiasPoint, Part, Shifts};
use super::reference::RbModel;
use super::tables::{CornerTables, Tables};
use crate::design::Design;
use crate::error::Result;

/// The 3-sigma shift of I5 that the budget allows.
pub const I5_BUDGET: f64 = 0.10;

/// The currents that the budget follows.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Current {
    Iref,
    I5,
    I7,
    I12,
    Supply,
}

impl Current {
    pub const ALL: [Current; 5] = [Current::Iref, Current::I5, Current::I7, Current::I12, Current::Supply];

    pub fn name(&self) -> &'static str {
        match self {
            Current::Iref => "Iref",
            Current::I5 => "I5",
            Current::I7 => "I7",
            Current::I12 => "I12",
            Current::Supply => "supply",
        }
    }

    pub fn of(&self, point: &BiasPoint) -> f64 {
        match self {
            Current::Iref => point.iref,
            Current::I5 => point.i5,
            Current::I7 => point.i7,
            Current::I12 => point.i12,
            Current::Supply => point.supply,
        }
    }
}

/// One part's one-sigma mismatch and what it moves.
#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub part: Part,
    /// sigma of |VT| (V), or RB's relative sigma
    pub sigma: f64,
    /// Gate area, or RB's body area (um^2)
    pub area_um2: f64,
    /// One-sigma change of each current (A)
    pub moves: BTreeMap<Current, f64>,
}

/// A current at nominal with its sigma from every part.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub nominal: f64,
    pub sigma: f64,
}

impl Spread {
    pub fn relative(&self) -> f64 {
        self.sigma / self.nominal
    }

    pub fn high(&self) -> f64 {
        self.nominal + 3.0 * self.sigma
    }

    pub fn low(&self) -> f64 {
        self.nominal - 3.0 * self.sigma
    }
}

/// The mismatch budget at one corner: each part's term and each current's spread.
#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub point: BiasPoint,
    pub terms: Vec<Term>,
    pub spreads: BTreeMap<Current, Spread>,
}

impl Budget {
    pub fn spread(&self, current: Current) -> &Spread {
        &self.spreads[&current]
    }

    /// True when 3 sigma of I5 is above the 10% budget.
    pub fn over(&self) -> bool {
        3.0 * self.spread(Current::I5).relative() > I5_BUDGET
    }

    /// The gate or body area at which each part's 3-sigma share of I5 fits
    /// an equal share of the budget (um^2), sigma going as 1/sqrt(area).
    pub fn area_for_budget(&self) -> Vec<(Part, f64)> {
        let share = I5_BUDGET / 3.0 / (self.terms.len() as f64).sqrt();
        let i5 = self.spread(Current::I5).nominal;
        self.terms
            .iter()
            .map(|term| {
                let relative = term.moves[&Current::I5].abs() / i5;
                (term.part, term.area_um2 * (relative / share).powi(2))
            })
            .collect()
    }
}

/// Sigma of each part from the mismatch table, and its area.
pub fn sigmas(design: &Design, tables: &Tables, corner: &CornerTables) -> Result<Vec<(Part, f64, f64)>> {
    let mut found = Vec::new();
    for part in Part::ALL {
        let Some(group) = part.group(design) else {
            let rb = &design.bias.rb;
            let one = tables.mismatch.sigma_resistor(&corner.resistor, rb.l_um())?;
            let segments = rb.segments as f64;
            found.push((part, one / segments.sqrt(), rb.w_um() * rb.l_um() * segments));
            continue;
        };
        let sigma = tables.mismatch.sigma_vt(group.device(), group.width_um(), group.length_um())?;
        found.push((part, sigma, group.area_um2()));
    }
    Ok(found)
}

/// The mismatch budget: each part moved by one sigma either way, the
/// currents' changes taken as half the difference and added in quadrature.
pub fn budget(design: &Design, tables: &Tables, corner: &CornerTables, model: RbModel) -> Result<Budget> {
    let point = solve(design, corner, model, &Shifts::default())?;
    let mut terms = Vec::new();
    for (part, sigma, area_um2) in sigmas(design, tables, corner)? {
        let up = solve_with(design, corner, model, &Shifts::one(part, sigma), Some(&point))?;
        let down = solve_with(design, corner, model, &Shifts::one(part, -sigma), Some(&point))?;
        let moves = Current::ALL.iter().map(|&c| (c, (c.of(&up) - c.of(&down)) / 2.0)).collect();
        terms.push(Term { part, sigma, area_um2, moves });
    }
    let spreads = Current::ALL
        .iter()
        .map(|&c| {
            let sigma = terms.iter().map(|t| t.moves[&c].powi(2)).sum::<f64>().sqrt();
            (c, Spread { nominal: c.of(&point), sigma })
        })
        .collect();
    Ok(Budget { point, terms, spreads })
}

/// The corner with the highest supply at 3 sigma high.
pub fn worst_supply(budgets: &[Budget]) -> Option<&Budget> {
    budgets.iter().max_by(|a, b| a.spread(Current::Supply).high().total_cmp(&b.spread(Current::Supply).high()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::bias::tests::point;

    fn budget(corner: &str, supply: f64, supply_sigma: f64, i5_relative: f64) -> Budget {
        let spreads = BTreeMap::from([
            (Current::Supply, Spread { nominal: supply, sigma: supply_sigma }),
            (Current::I5, Spread { nominal: 1.0, sigma: i5_relative }),
        ]);
        Budget { point: point(corner, 0.5, 0.2), terms: Vec::new(), spreads }
    }

    #[test]
    fn worst_supply_either_order() {
        // the higher nominal has the lower 3-sigma high
        let steady = budget("ff_hot", 300e-6, 1e-6, 0.01);
        let spread = budget("sf_hot", 290e-6, 5e-6, 0.01);
        assert_eq!(worst_supply(&[steady.clone(), spread.clone()]).unwrap().point.corner, "sf_hot");
        assert_eq!(worst_supply(&[spread, steady]).unwrap().point.corner, "sf_hot");
    }

    #[test]
    fn i5_budget_just_past_ten_percent() {
        assert!(budget("tt", 1.0, 0.0, 0.1001 / 3.0).over());
        assert!(!budget("tt", 1.0, 0.0, 0.0999 / 3.0).over());
    }
}

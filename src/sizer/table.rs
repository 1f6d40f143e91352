//! The bias model's figures as Markdown tables.

use std::fmt::Write;

use crate::model::bias::{self, Part};
use crate::model::budget::{self, Budget, Current};
use crate::model::reference::{self, RbModel};
use crate::model::replica::{self, PfetRz};

fn ua(amps: f64) -> f64 {
    amps * 1e6
}

/// A current at nominal with its 3-sigma low and high, in uA.
fn spread(budget: &Budget, current: Current) -> String {
    let s = budget.spread(current);
    format!("{:.2} ({:.2} to {:.2})", ua(s.nominal), ua(s.low()), ua(s.high()))
}

/// Every corner as built and as simulated, the worst corners, the mismatch
/// terms of I5 at ss_cold and ff_hot, and the pfet Rz option.
pub fn bias(budgets: &[Budget], pfet: &[PfetRz]) -> String {
    let mut out = String::new();
    let w = &mut out;

    writeln!(w, "\nCurrents in uA, nominal and 3 sigma low to high from mismatch. RB in kohm. nb and the start-up's trip point in V.\n").unwrap();
    writeln!(w, "| corner | model | RB | Iref | I5 | I5 3 sigma | I7 | I12 | start-up leg | supply | nb | trip point |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for b in budgets {
        let p = &b.point;
        let over = if b.over() { " over" } else { "" };
        writeln!(
            w,
            "| {} | {} | {:.2} | {} | {} | {:.1}%{over} | {} | {} | {:.3} | {} | {:.3} | {:.3} |",
            p.corner,
            p.model.name(),
            p.rb / 1e3,
            spread(b, Current::Iref),
            spread(b, Current::I5),
            300.0 * b.spread(Current::I5).relative(),
            spread(b, Current::I7),
            spread(b, Current::I12),
            ua(p.i_startup),
            spread(b, Current::Supply),
            p.vgs1,
            p.trip,
        )
        .unwrap();
    }

    writeln!(w, "\nRz replica at nominal. Voltages in V, gm6 in mS, Rz in ohm. M12 needs VSDsat12 + {} V.\n", bias::M12_MARGIN).unwrap();
    writeln!(w, "| corner | model | VGS6 | gm6 | VGS10 | VGS11 | gate of M9 | M12 headroom | M12 need | Rz | Rz gm6 |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for b in budgets {
        let p = &b.point;
        writeln!(
            w,
            "| {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.0} | {:.2} |",
            p.corner,
            p.model.name(),
            p.vgs6,
            p.gm6 * 1e3,
            p.vgs10,
            p.vgs11,
            p.vg9,
            p.headroom12(),
            p.vsdsat12 + bias::M12_MARGIN,
            p.rz,
            p.rz_gm6(),
        )
        .unwrap();
    }

    let built: Vec<Budget> = budgets.iter().filter(|b| b.point.model == RbModel::AsBuilt).cloned().collect();
    let points: Vec<bias::BiasPoint> = built.iter().map(|b| b.point.clone()).collect();
    writeln!(w).unwrap();
    if let Some(p) = bias::worst_headroom(&points) {
        writeln!(
            w,
            "Least M12 headroom, as built: {} at {:.3} V against {:.3} V ({:+.3} V).",
            p.corner,
            p.headroom12(),
            p.vsdsat12 + bias::M12_MARGIN,
            p.headroom12_margin()
        )
        .unwrap();
    }
    if let Some(p) = bias::least_release(&points) {
        writeln!(
            w,
            "Least start-up release, as built: {} with nb at {:.3} V against the trip point {:.3} V plus {} V ({:+.3} V).",
            p.corner,
            p.vgs1,
            p.trip,
            reference::RELEASE_MARGIN,
            p.release_margin()
        )
        .unwrap();
    }
    if let Some(b) = budget::worst_supply(&built) {
        writeln!(w, "Highest supply, as built with the currents 3 sigma high: {} at {:.1} uA.", b.point.corner, ua(b.spread(Current::Supply).high())).unwrap();
    }
    let over: Vec<String> = budgets
        .iter()
        .filter(|b| b.over())
        .map(|b| format!("{} {} ({:.1}%)", b.point.corner, b.point.model.name(), 300.0 * b.spread(Current::I5).relative()))
        .collect();
    if over.is_empty() {
        writeln!(w, "3 sigma of I5 is within {:.0}% at every corner.", 100.0 * budget::I5_BUDGET).unwrap();
    } else {
        writeln!(w, "3 sigma of I5 is above {:.0}% at: {}.", 100.0 * budget::I5_BUDGET, over.join(", ")).unwrap();
    }

    for name in ["ss_cold", "ff_hot"] {
        let Some(b) = built.iter().find(|b| b.point.corner == name) else { continue };
        writeln!(w, "\nMismatch terms of I5 at {name}, as built. The last column is the area at which a term takes an equal share of the budget.\n").unwrap();
        writeln!(w, "| part | sigma | area (um2) | share of I5 at 3 sigma | area for an equal share (um2) |").unwrap();
        writeln!(w, "|---|---|---|---|---|").unwrap();
        for (term, (_, area)) in b.terms.iter().zip(b.area_for_budget()) {
            let sigma = if term.part == Part::Rb { format!("{:.2}%", 100.0 * term.sigma) } else { format!("{:.2} mV", 1e3 * term.sigma) };
            let share = 300.0 * term.moves[&Current::I5].abs() / b.point.i5;
            writeln!(w, "| {} | {sigma} | {:.1} | {share:.2}% | {area:.1} |", term.part.name(), term.area_um2).unwrap();
        }
    }

    writeln!(
        w,
        "\npfet_01v8_lvt Rz of M9's size with its n-well on its source, set to the nfet's Rz as built. A replica holds a gate at {:.2} V or more.\n",
        replica::PFET_GATE_FLOOR
    )
    .unwrap();
    writeln!(w, "| corner | Rz | source (X) | VSG needed | gate needed | shortfall |").unwrap();
    writeln!(w, "|---|---|---|---|---|---|").unwrap();
    let show = |v: Option<f64>| v.map_or("beyond the table".to_string(), |v| format!("{v:.3}"));
    for o in pfet {
        writeln!(w, "| {} | {:.0} | {:.3} | {} | {} | {} |", o.corner, o.rz, o.source, show(o.vsg), show(o.gate()), show(o.shortfall())).unwrap();
    }
    match replica::refuse_pfet_rz(pfet) {
        Err(e) => writeln!(w, "\n{e}").unwrap(),
        Ok(()) => writeln!(w, "\nA pfet_01v8_lvt Rz would hold at every corner.").unwrap(),
    }
    out
}

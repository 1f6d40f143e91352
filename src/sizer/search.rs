//! The search from the specification to every device. It starts from the
//! first cut, evaluates the whole amplifier at every corner on both RB
//! models, and takes, one step at a time, the change that most reduces the
//! shortfall until every binding aim holds. A second phase then lowers the
//! supply and the area while every aim still holds, and the result is run in
//! ngspice at every corner before it is written.

use std::path::Path;

use super::check::{self, Simulated};
use super::choice::Choice;
use super::first_cut::{self, derive, LeastSupply, Working};
use super::lengths::{self, Ended};
use super::merit::{binding_failures, merit, named, worsts, Aims, Worst};
use super::state::{best_rz_scale, judge, Key, State};
use super::moves::{first_stage_factor, Move};
use crate::circuit::pair::Well;
use crate::design::Design;
use crate::error::{Error, Result};
use crate::model::area::device_area;
use crate::model::budget::Budget;
use crate::model::corners::{parallel_map, worst_of, Corners, RzSpread};
use crate::model::predict::{self, Prediction, Reference};
use crate::model::reference::RbModel;
use crate::model::tables::Tables;
use crate::spec::Specification;

/// Mending steps before the search gives up, and trimming steps after.
pub const STEPS: usize = 30;
pub const TRIM_STEPS: usize = 30;

/// Sizings run in ngspice before the sizer refuses.
pub const CHECK_STEPS: usize = 3;

/// The search ends where STALL_STEPS steps in a row take less than
/// STALL_GAIN off its best shortfall.
pub const STALL_STEPS: usize = 6;
pub const STALL_GAIN: f64 = 0.02;

/// The best shortfall of the search so far and the step that reached it.
struct Stall {
    best: f64,
    at: usize,
}

impl Stall {
    fn new() -> Stall {
        Stall { best: f64::INFINITY, at: 0 }
    }

    /// True where `step` is STALL_STEPS past the last step that took STALL_GAIN off the best.
    fn stalled(&mut self, shortfall: f64, step: usize) -> bool {
        if shortfall < self.best * (1.0 - STALL_GAIN) {
            (self.best, self.at) = (shortfall, step);
            return false;
        }
        step - self.at >= STALL_STEPS
    }
}

/// Single changes that go on to pairs when no single change helps.
const PAIR_LEADERS: usize = 8;

/// The figures that are rows of the specification; the others are budgets.
const ROWS: [&str; 9] = ["gain", "ugf", "ugf 3 sigma", "pm", "settle_small", "noise_100k", "noise_1k", "offset", "supply"];

/// Improving candidates tried in turn when the best fails its full evaluation.
const TRIES: usize = 4;

/// Supply-lowering changes that go on to pairs when no single trim keeps every aim.
const TRIM_LEADERS: usize = 4;

/// A trim must take this much off the supply or the area to be taken.
const TRIM_GAIN: f64 = 0.005;

/// The third phase's limit
const REPLICA_STEPS: usize = 12;

/// The sizing: the description, its evaluation and how the search got there.
pub struct Sizing {
    /// The specification with its crossings, the corners of every list below
    pub spec: Specification,
    pub choice: Choice,
    pub design: Design,
    pub text: String,
    /// Predictions at every corner as built, and as simulated
    pub built: Vec<Prediction>,
    pub simulated: Vec<Prediction>,
    /// Budgets at every corner on both models
    pub budgets: Vec<Budget>,
    pub log: Vec<String>,
    pub well_reason: String,
    pub working: Working,
    pub least: LeastSupply,
    /// The ngspice run of the schematic at every corner
    pub checked: Vec<Simulated>,
    /// Stretch rows that the sizing misses
    pub stretch_misses: Vec<Worst>,
    /// The rows held as simulated alone, each at its worst over both models
    pub as_built: Vec<Worst>,
    /// The widest 3-sigma spread of Rz gm6 from mismatch over the corners and models
    pub rz_spread: RzSpread,
}

/// Sizes the block for `spec`. `jobs` corners, candidates or ngspice runs
/// go at once; `work` takes a folder a corner for the ngspice check.
/// `progress` gets a line a step and `print` the first cut's table.
pub fn size(spec: &Specification, tables: &Tables, jobs: usize, work: &Path, progress: &dyn Fn(&str), print: &dyn Fn(&str)) -> Result<Sizing> {
    if spec.kit != "sky130" {
        return Err(Error::UnknownKit(spec.kit.clone()));
    }
    let crossed = spec.with_crossings();
    let aims = Aims::new(&crossed)?;
    let mut log = Vec::new();
    let (design, _) = first_cut::provisional(spec).design()?;
    let corners = Corners::open(&crossed, tables, &design)?.crossings_as_simulated(spec);
    let spec = &crossed;
    let prepared = first_cut::prepare(spec, &aims, &corners, jobs, &mut log)?;
    let (screened, lines) = lengths::screen(&prepared, &corners, &aims, jobs, &mut log, progress)?;
    print(&format!("Lengths of the pair, the mirror and M6\n\n{}", lengths::table(&screened.combinations, &aims)));
    let starts = lengths::ranked(&screened.combinations);
    if starts.is_empty() {
        return Err(lengths::refusal(&screened.combinations));
    }

    // the search from the least supply, and again from the next after a
    // refusal on a row that lengths move
    let search = |start: &&lengths::Combination, attempt: usize| -> std::result::Result<_, Ended> {
        let mut aims = aims.clone();
        let mut working = prepared.working.clone();
        for (quantity, value, from) in &lines {
            working.add(quantity, value.clone(), from.clone());
        }
        working.add("start", start.lengths.describe(), format!("start {} of at most {} in the screen's order", attempt + 1, lengths::RESTARTS + 1));
        let mut choice = start.choice.clone().ok_or_else(|| Error::Query("a kept combination has no cut".into()))?;
        first_cut::finish(&mut choice, &mut working, &corners, &prepared.track, &screened.hand, start.scales, jobs)?;
        let heading = if attempt == 0 { String::new() } else { format!(", start {} after a refusal", attempt + 1) };
        print(&format!("First cut from the rows{heading}\n\n{}", working.table()));
        log.push(format!("start {}: lengths {}", attempt + 1, start.lengths.describe()));
        progress(&format!("size: start {} from the lengths {}", attempt + 1, start.lengths.describe()));

        let mut rz_gm6 = start.rz_gm6;
        let mended = mend(State::new(choice, &corners, &aims, jobs)?, &corners, &mut aims, &mut rz_gm6, jobs, &mut log, progress)?;
        let trimmed = trim(mended, &corners, &aims, rz_gm6, jobs, &mut log, progress)?;
        let replicated = replica(trimmed, &corners, &aims, jobs, &mut log, progress)?;
        let (state, checked) = check_in_ngspice(replicated, spec, &aims, work, jobs, &mut log, progress)?;
        Ok((state, checked, aims, working, prepared.least.clone()))
    };
    let mut refusals = Vec::new();
    let sized = lengths::with_restarts(&starts, search, |attempt, error| {
        progress(&format!("size: start {} refused, so the search starts again from the next lengths: {error}", attempt + 1));
        refusals.push(format!("start {}: {error}", attempt + 1));
    });
    log.extend(refusals);
    let (state, checked, aims, working, least) = sized?;
    let rz_spread = corners.rz_spread(&state.choice.design()?.0, &state.predictions)?;

    let stretch_misses: Vec<Worst> = state.worsts.iter().filter(|w| w.stretch && w.fails()).cloned().collect();
    let both_models = Aims { as_simulated: Vec::new(), ..aims.clone() };
    let as_built: Vec<Worst> = worsts(&both_models, &state.predictions, &state.budgets)
        .into_iter()
        .filter(|w| aims.held_as_simulated(&w.what))
        .collect();
    let (design, text) = state.choice.design()?;
    let mut built = state.model(RbModel::AsBuilt);
    for p in &mut built {
        let ct = corners.list.iter().find(|ct| ct.corner.name == p.corner).ok_or_else(|| Error::Query(format!("no tables for corner {}", p.corner)))?;
        predict::add_ugf_3_sigma(&design, &tables.mismatch, ct, p)?;
    }
    let simulated = state.model(RbModel::AsSimulated);

    // the other n-well net at the same sizing, for the record
    let mut other = state.choice.clone();
    Move::Well.apply(&mut other);
    let other_predictions = other.design().and_then(|(d, _)| corners.evaluate(&d, RbModel::AsBuilt, jobs)).map(|(_, list)| list).unwrap_or_default();
    let well_reason = well_reason(&state.choice, &built, &other_predictions);
    Ok(Sizing {
        spec: spec.clone(),
        choice: state.choice,
        design,
        text,
        built,
        simulated,
        budgets: state.budgets,
        log,
        well_reason,
        working,
        least,
        checked,
        stretch_misses,
        as_built,
        rz_spread,
    })
}

/// The third phase: the replica M10 to M12 copied n times over, n = 2, 3
/// and so on, until 3 sigma of Rz gm6 from mismatch holds RZ_MISMATCH at every
/// corner and model, while every aim that held still holds. Copies keep the
/// current densities, so VGS10, VGS11 and Rz stay where the search left them.
/// As an aim of the search the spread turned the search's path for every
/// other figure, so it is taken here. A sizing that cannot afford it stands,
/// and the summary gives the spread.
fn replica(mut held: Vec<State>, corners: &Corners, aims: &Aims, jobs: usize, log: &mut Vec<String>, progress: &dyn Fn(&str)) -> Result<Vec<State>> {
    let base = held.last().expect("the phase starts from a sizing").choice.clone();
    for step in 1..=REPLICA_STEPS {
        let state = held.last().expect("the phase starts from a sizing");
        let spread = corners.rz_spread(&state.choice.design()?.0, &state.predictions)?;
        progress(&format!("size: replica {step} of {REPLICA_STEPS}: {}", spread.describe()));
        if spread.holds() {
            log.push(format!("replica: {}, within {:.0}%", spread.describe(), 100.0 * predict::RZ_MISMATCH));
            return Ok(held);
        }

        let copies = step as u32 + 1;
        let mut choice = state.choice.clone();
        (choice.m10, choice.m11, choice.m12) = (copies * base.m10, copies * base.m11, copies * base.m12);
        let what = format!("the replica {copies} times over: M10 {}, M11 {} and M12 {} fingers", choice.m10, choice.m11, choice.m12);
        let next = match State::new(choice, corners, aims, jobs) {
            Ok(next) if keeps(&next.worsts, &state.worsts) => next,
            Ok(next) => {
                let failing = next.worsts.iter().find(|w| w.fails()).map_or(String::new(), |w| w.describe());
                log.push(format!("replica {step}: {what} fails {failing}, so the sizing stays with {}", spread.describe()));
                return Ok(held);
            }
            Err(error) => {
                log.push(format!("replica {step}: {what} leaves the tables ({error}), so the sizing stays with {}", spread.describe()));
                return Ok(held);
            }
        };
        log.push(format!("replica {step}: {what}, supply {:.1} uA", next.supply()));
        progress(&format!("size: replica: {what}"));
        held.push(next);
    }
    log.push(format!("replica: stopped after {REPLICA_STEPS} steps"));
    Ok(held)
}

/// The worst failing binding figures as one line.
fn failing_line(list: &[Worst]) -> String {
    let failing = binding_failures(list);
    if failing.is_empty() {
        return "every binding aim holds".into();
    }
    let worst = failing.iter().map(|w| w.describe()).collect::<Vec<_>>().join("; ");
    format!("{} failing: {worst}", failing.len())
}

/// The first phase: one change a step until every binding aim holds.
#[allow(clippy::too_many_arguments)]
fn mend(mut state: State, corners: &Corners, aims: &mut Aims, rz_gm6: &mut f64, jobs: usize, log: &mut Vec<String>, progress: &dyn Fn(&str)) -> std::result::Result<State, Ended> {
    let mut rescaled: Option<(Choice, u32)> = None;

    // Sizings already passed through are not taken again, because two moves
    // that undo each other can otherwise swap for every step that is left.
    let mut visited: Vec<Choice> = vec![state.choice.clone()];
    let mut stall = Stall::new();
    for step in 1..=STEPS {
        progress(&format!("size: step {step} of {STEPS}: supply {:.1} uA, {}", state.supply(), failing_line(&state.worsts)));
        if stall.stalled(merit(&state.worsts), step) {
            if let Some(first) = binding_failures(&state.worsts).first().copied().cloned() {
                log.push(format!("step {step}: no step since step {} took {:.0}% off the shortfall", stall.at, 100.0 * STALL_GAIN));
                return Err(stuck(&first, &state.worsts, step));
            }
        }

        // Rz gm6 from the loop, then the counts that follow it. Rounding can
        // send M9 back to the count that it just left, so that step is skipped.
        // A rescale must take RZ_SHORTFALL_GAIN off the shortfall, or leave it
        // and gain RZ_GAIN_DEG, because at low currents the least phase
        // margin can swing between corners from one M9 count to the next.
        let (scale, beats) = best_rz_scale(&state.predictions, aims, jobs)?;
        let choice = &state.choice;
        let m9 = ((choice.m9 as f64 / scale).round().max(1.0)) as u32;
        let back = rescaled.as_ref().is_some_and(|(before, left)| *left == m9 && Choice { m9, ..choice.clone() } == *before);
        if m9 != choice.m9 && !back && beats {
            rescaled = Some((choice.clone(), choice.m9));
            let nominal = state.predictions.iter().find(|p| p.reference == Reference::Nominal).map_or(*rz_gm6, |p| p.bias.rz_gm6());
            *rz_gm6 = nominal * choice.m9 as f64 / m9 as f64;
            log.push(format!("step {step}: M9 to {m9} fingers for Rz gm6 {rz_gm6:.2} at tt, the best phase margin with Rz 20% either way, small step and UGF at 3 sigma"));
            let mut next = choice.clone();
            next.m9 = m9;
            derive(&mut next, corners, *rz_gm6)?;
            visited.push(next.clone());
            state = State::new(next, corners, aims, jobs)?;
            continue;
        }

        let failing = binding_failures(&state.worsts);
        let Some(first) = failing.first().copied() else {
            log.push(format!("step {step}: every binding aim holds at {:.1} uA", state.supply()));
            return Ok(state);
        };
        log.push(format!("step {step}: {}", first.describe()));

        let mut moves = Move::search();
        if let Some(factor) = first_stage_factor(&failing) {
            moves.push(Move::FirstStage(factor));
        }
        let (singles, dropped) = expand(&[(state.choice.clone(), String::new())], &moves, corners, *rz_gm6, jobs);
        if dropped > 0 {
            log.push(format!("step {step}:   {dropped} changes left the tables when their counts were derived, and were dropped"));
        }
        let now = merit(&state.worsts);
        let keys = state.keys();
        let fresh = |list: Vec<(Choice, String)>| -> Vec<(Choice, String)> { list.into_iter().filter(|(c, _)| !visited.contains(c)).collect() };
        let (mut best, ranked) = pick(corners, fresh(singles), &keys, aims, &state.budgets, jobs, now, step, log);

        // When no single change helps, the best few are each followed by
        // every change once, because two aims can pull against each other
        // (the pair's length helps gain and offset and costs UGF, the tail
        // current the reverse).
        if best.is_empty() {
            let leaders: Vec<(Choice, String)> = ranked.into_iter().take(PAIR_LEADERS).collect();
            let (pairs, dropped) = expand(&leaders, &moves, corners, *rz_gm6, jobs);
            if dropped > 0 {
                log.push(format!("step {step}:   {dropped} pairs of changes left the tables when their counts were derived, and were dropped"));
            }
            progress(&format!("size: step {step} of {STEPS}: no single change helps; trying {} pairs of changes", pairs.len()));
            best = pick(corners, fresh(pairs), &keys, aims, &state.budgets, jobs, now, step, log).0;
        }

        // and last, every pair of changes
        if best.is_empty() {
            let (singles, _) = expand(&[(state.choice.clone(), String::new())], &moves, corners, *rz_gm6, jobs);
            let (pairs, _) = expand(&singles, &moves, corners, *rz_gm6, jobs);
            progress(&format!("size: step {step} of {STEPS}: no pair from the best single changes helps; trying all {} pairs", pairs.len()));
            best = pick(corners, fresh(pairs), &keys, aims, &state.budgets, jobs, now, step, log).0;
        }
        if best.is_empty() {
            let first = first.clone();
            if hold_as_simulated(&mut state, aims, step, log) {
                continue;
            }
            return Err(stuck(&first, &state.worsts, step));
        }

        // A candidate is judged at a few corners only, so the full evaluation
        // can still find a corner where it leaves the tables; the next one is taken.
        let mut taken = None;
        for (next, what) in best {
            match State::new(next, corners, aims, jobs) {
                Ok(next) => {
                    taken = Some((next, what));
                    break;
                }
                Err(error) => log.push(format!("step {step}:   {what} was dropped: {error}")),
            }
        }
        let Some((next, what)) = taken else {
            return Err(stuck(first, &state.worsts, step));
        };
        log.push(format!("step {step}:   {what}"));
        progress(&format!("size: {what}"));
        visited.push(next.choice.clone());
        state = next;
    }
    let first = binding_failures(&state.worsts).first().copied().cloned();
    match first {
        Some(first) => Err(Ended::Refused {
            row: first.what.clone(),
            error: Error::Refused(format!("{}; no sizing held every binding aim; {}", refusal(&first, STEPS), still_failing(&state.worsts))),
        }),
        None => Ok(state),
    }
}

/// Where the search is stuck on rows that fail as built, those rows are held
/// as simulated from here on, which is what sign-off judges, and their
/// as-built figures go to the summary for the temperature study. False
/// where no failing row fails as built alone.
fn hold_as_simulated(state: &mut State, aims: &mut Aims, step: usize, log: &mut Vec<String>) -> bool {
    let built = failing_as_built(&state.worsts, aims);
    if built.is_empty() {
        return false;
    }
    for w in &built {
        aims.as_simulated.push(w.what.clone());
        log.push(format!("step {step}: no change holds row {} as built ({}), so it is held as simulated from here on", w.what, w.describe()));
    }
    state.worsts = worsts(aims, &state.predictions, &state.budgets);
    true
}

/// The failing binding rows whose worst point is as built and that are not
/// held as simulated yet; budgets stay on both models.
fn failing_as_built(list: &[Worst], aims: &Aims) -> Vec<Worst> {
    binding_failures(list)
        .into_iter()
        .filter(|w| w.model == RbModel::AsBuilt && ROWS.contains(&w.what.as_str()) && !aims.held_as_simulated(&w.what))
        .cloned()
        .collect()
}

/// True where `candidate` holds every binding aim and every stretch row
/// that `held` holds.
fn keeps(candidate: &[Worst], held: &[Worst]) -> bool {
    candidate.iter().all(|w| !w.fails() || (w.stretch && named(held, &w.what).map_or(true, |h| h.fails())))
}

/// The second phase: the supply at its worst corner and then the area,
/// lowered a change a step while every aim holds. The phase-margin aim is
/// one of them, so no trim trades it away.
fn trim(start: State, corners: &Corners, aims: &Aims, rz_gm6: f64, jobs: usize, log: &mut Vec<String>, progress: &dyn Fn(&str)) -> Result<Vec<State>> {
    let mut held = vec![start];
    for step in 1..=TRIM_STEPS {
        let state = held.last().expect("the phase starts from a sizing");
        let (supply, area) = (state.supply(), state.area());
        progress(&format!("size: trim {step} of {TRIM_STEPS}: supply {supply:.1} uA at its worst corner, device area {area:.0} um2"));
        let keys = state.keys();
        let (singles, _) = expand(&[(state.choice.clone(), String::new())], &Move::search(), corners, rz_gm6, jobs);
        let judged = judge(corners, &singles, &keys, aims, &state.budgets, jobs);
        let mut choice = lowest(&singles, &judged, &state.worsts, supply, area);

        // A change that lowers the supply but fails an aim is followed by every
        // change once, which can take back what it cost (less current and
        // less Cc together keep the UGF).
        if choice.is_none() {
            let mut leaders: Vec<(f64, &(Choice, String))> = singles
                .iter()
                .zip(&judged)
                .filter_map(|(candidate, list)| list.as_ref().and_then(|l| named(l, "supply")).map(|w| (w.value, candidate)))
                .filter(|(value, _)| *value < supply * (1.0 - TRIM_GAIN))
                .collect();
            leaders.sort_by(|a, b| a.0.total_cmp(&b.0));
            let leaders: Vec<(Choice, String)> = leaders.into_iter().take(TRIM_LEADERS).map(|(_, c)| c.clone()).collect();
            if !leaders.is_empty() {
                progress(&format!("size: trim {step} of {TRIM_STEPS}: no single change keeps every aim; trying {} leaders with every change", leaders.len()));
                let (pairs, _) = expand(&leaders, &Move::search(), corners, rz_gm6, jobs);
                let judged = judge(corners, &pairs, &keys, aims, &state.budgets, jobs);
                choice = lowest(&pairs, &judged, &state.worsts, supply, f64::INFINITY);
            }
        }
        let Some((choice, what)) = choice else {
            log.push(format!("trim {step}: no change lowers the supply or the area with every aim held"));
            return Ok(held);
        };
        let next = match State::new(choice, corners, aims, jobs) {
            Ok(next) => next,
            Err(error) => {
                log.push(format!("trim {step}: {what} leaves the tables at a corner that the trim did not evaluate ({error}), so the trim stops"));
                return Ok(held);
            }
        };
        if !keeps(&next.worsts, &state.worsts) || next.supply() > supply {
            log.push(format!("trim {step}: {what} fails an aim at a corner that the trim did not evaluate, so the trim stops"));
            return Ok(held);
        }
        log.push(format!("trim {step}: {what}, supply {:.1} uA, area {:.0} um2", next.supply(), next.area()));
        progress(&format!("size: trim: {what}"));
        held.push(next);
    }
    log.push(format!("trim: stopped after {TRIM_STEPS} steps"));
    Ok(held)
}

/// Of the candidates that keep every aim of `held`, the one with the least
/// supply below `supply`, or else the one with the least area below `area`
/// at no more supply.
fn lowest(candidates: &[(Choice, String)], judged: &[Option<Vec<Worst>>], held: &[Worst], supply: f64, area: f64) -> Option<(Choice, String)> {
    let mut lower: Option<(usize, f64)> = None;
    let mut smaller: Option<(usize, f64)> = None;
    for (index, list) in judged.iter().enumerate() {
        let Some(list) = list else { continue };
        if !keeps(list, held) {
            continue;
        }
        let candidate_supply = named(list, "supply").map_or(f64::INFINITY, |w| w.value);
        if candidate_supply < supply * (1.0 - TRIM_GAIN) && lower.map_or(true, |(_, s)| candidate_supply < s) {
            lower = Some((index, candidate_supply));
        }
        if candidate_supply <= supply && area.is_finite() {
            let candidate_area = candidates[index].0.design().map_or(f64::INFINITY, |(d, _)| device_area(&d));
            if candidate_area < area * (1.0 - TRIM_GAIN) && smaller.map_or(true, |(_, a)| candidate_area < a) {
                smaller = Some((index, candidate_area));
            }
        }
    }
    lower.or(smaller).map(|(index, _)| candidates[index].clone())
}

/// The schematic's phase margin at each corner less the model's loss with
/// Rz 20% either way there, which must hold the phase-margin aim.
fn pm_check(simulated: &[Simulated], state: &State) -> Vec<(String, f64, f64)> {
    simulated
        .iter()
        .map(|s| {
            let loss = state
                .predictions
                .iter()
                .filter(|p| p.corner == s.corner && p.model == RbModel::AsSimulated && p.reference == Reference::Nominal)
                .map(|p| p.figures.pm_deg - p.pm_spread_deg)
                .fold(0.0, f64::max);
            (s.corner.clone(), s.pm_deg, s.pm_deg - loss)
        })
        .collect()
}

/// Runs the trimmed sizing in ngspice at every corner, stepping back along
/// the trims where the schematic misses the phase-margin aim.
fn check_in_ngspice(
    held: Vec<State>,
    spec: &Specification,
    aims: &Aims,
    work: &Path,
    jobs: usize,
    log: &mut Vec<String>,
    progress: &dyn Fn(&str),
) -> std::result::Result<(State, Vec<Simulated>), Ended> {
    let last = held.len() - 1;
    let mut tried: Vec<usize> = Vec::new();
    for attempt in 0..CHECK_STEPS {
        let index = match attempt {
            0 => last,
            n if n + 1 == CHECK_STEPS => 0,
            _ => last / 2,
        };
        if tried.contains(&index) {
            continue;
        }
        tried.push(index);
        let state = &held[index];
        let (design, _) = state.choice.design()?;
        progress(&format!("size: ngspice check {} of {CHECK_STEPS}: the loop deck at {} corners", attempt + 1, spec.corners.len()));
        let simulated = check::simulate(&design, spec, &work.join(format!("check_{}", attempt + 1)), jobs)?;
        let checks = pm_check(&simulated, state);
        let misses: Vec<String> = checks
            .iter()
            .filter(|(_, _, held)| *held < aims.pm_aim())
            .map(|(corner, pm, held)| format!("{corner} {pm:.1} deg ({held:.1} with Rz 20% either way)"))
            .collect();
        if misses.is_empty() {
            let least = checks.iter().map(|c| c.2).fold(f64::INFINITY, f64::min);
            log.push(format!("ngspice: the schematic holds {:.0} deg with Rz 20% either way at every corner (least {least:.1})", aims.pm_aim()));
            return Ok((held[index].clone(), simulated));
        }
        log.push(format!("ngspice: the sizing after trim {index} misses the phase-margin aim at {}; stepping back", misses.join(", ")));
    }
    Err(Ended::Refused {
        row: "pm".into(),
        error: Error::Refused(format!(
            "row pm: the schematic in ngspice misses {:.0} deg with Rz 20% either way on every sizing tried ({} of them); see the log lines above",
            aims.pm_aim(),
            tried.len()
        )),
    })
}

/// Every change of `moves` applied to every candidate, with the derived
/// counts, and how many changes were left out because their counts could
/// not be derived from the tables.
fn expand(from: &[(Choice, String)], moves: &[Move], corners: &Corners, rz_gm6: f64, jobs: usize) -> (Vec<(Choice, String)>, usize) {
    let mut applied = Vec::new();
    for (choice, done) in from {
        for change in moves {
            let mut next = choice.clone();
            if let Some(what) = change.apply(&mut next) {
                let what = if done.is_empty() { what } else { format!("{done}, then {what}") };
                applied.push((next, what));
            }
        }
    }

    // the derived counts take two bias solves each, so they run in parallel too
    let derived = parallel_map(&applied, jobs, |(choice, what)| {
        let mut next = choice.clone();
        derive(&mut next, corners, rz_gm6).ok().map(|()| (next, what.clone()))
    });
    let mut out = Vec::new();
    let mut dropped = 0;
    for candidate in derived {
        match candidate.flatten() {
            Some(candidate) => out.push(candidate),
            None => dropped += 1,
        }
    }
    (out, dropped)
}

/// The best few candidates whose merit is below `now`, and every candidate
/// that solved, best first.
#[allow(clippy::too_many_arguments)]
fn pick(
    corners: &Corners,
    candidates: Vec<(Choice, String)>,
    keys: &[Key],
    aims: &Aims,
    budgets: &[Budget],
    jobs: usize,
    now: f64,
    step: usize,
    log: &mut Vec<String>,
) -> (Vec<(Choice, String)>, Vec<(Choice, String)>) {
    let judged = judge(corners, &candidates, keys, aims, budgets, jobs);
    let unsolved = judged.iter().filter(|m| m.is_none()).count();
    if unsolved > 0 {
        log.push(format!("step {step}:   {unsolved} of {} candidates found no operating point in the tables, and were dropped", judged.len()));
    }
    let mut ranked: Vec<(f64, (Choice, String))> =
        judged.into_iter().zip(candidates).filter_map(|(list, candidate)| list.map(|list| (merit(&list), candidate))).collect();
    ranked.sort_by(|a, b| a.0.total_cmp(&b.0));
    let best: Vec<(Choice, String)> = ranked.iter().take_while(|(value, _)| *value < now - 1e-9).take(TRIES).map(|(_, c)| c.clone()).collect();
    (best, ranked.into_iter().map(|(_, candidate)| candidate).collect())
}

/// The pair's well and why.
fn well_reason(choice: &Choice, predictions: &[Prediction], other: &[Prediction]) -> String {
    let headrooms = |list: &[Prediction]| {
        let tail = worst_of(list, true, |p| p.tail_headroom_margin()).map(|p| (p.tail_headroom_margin(), p.corner.clone()));
        let pair = worst_of(list, true, |p| p.pair_headroom()).map(|p| (p.pair_headroom(), p.corner.clone()));
        let ((tail, tail_corner), (vsd, pair_corner)) = (tail.unwrap_or_default(), pair.unwrap_or_default());
        format!("M5 keeps {tail:.3} V above VSDsat5 + 0.1 V at {tail_corner} and VSD1 and VSD2 keep {vsd:.3} V at {pair_corner}")
    };
    let (here, there) = match choice.well {
        Well::Vdd => ("vdd", "the tail"),
        Well::Tail => ("the tail", "vdd"),
    };
    let alternative = if other.is_empty() { "has no operating point at every corner".to_string() } else { headrooms(other) };
    format!("n-well on {here}: {}; on {there} {alternative}", headrooms(predictions))
}

/// The refusal when no change brings the worst failing row closer, with
/// every aim that still fails and the supply beside it.
fn stuck(worst: &Worst, list: &[Worst], step: usize) -> Ended {
    let supply = named(list, "supply").map_or(String::new(), |s| {
        format!(", with the supply at {:.1} uA at {} ({}, {})", s.value, s.corner, s.model.name(), s.reference.name())
    });
    Ended::Refused {
        row: worst.what.clone(),
        error: Error::Refused(format!("{}, and no change brings it closer{supply}; {}", refusal(worst, step), still_failing(list))),
    }
}

/// Every binding aim of `list` that fails, with its figure and shortfall.
fn still_failing(list: &[Worst]) -> String {
    let failing: Vec<String> = binding_failures(list).iter().map(|w| format!("{}, {:.3} {} short", w.describe(), -w.margin, w.unit)).collect();
    format!("every aim that still fails: {}", failing.join("; "))
}

fn refusal(worst: &Worst, steps: usize) -> String {
    let kind = if ROWS.contains(&worst.what.as_str()) { "row" } else { "budget" };
    format!(
        "{kind} {} at corner {} ({}, reference {}): the best figure reached is {:.3} {}, {:.3} {} short of the aim, after {steps} steps",
        worst.what,
        worst.corner,
        worst.model.name(),
        worst.reference.name(),
        worst.value,
        worst.unit,
        -worst.margin,
        worst.unit
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn worst(what: &str, value: f64, unit: &'static str, margin: f64, stretch: bool) -> Worst {
        Worst { what: what.into(), corner: "tt".into(), model: RbModel::AsBuilt, reference: Reference::Nominal, value, unit, margin, stretch }
    }

    #[test]
    fn only_rows_failing_as_built_go_to_the_simulated_model() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml");
        let spec = Specification::load(&path).unwrap();
        let mut aims = Aims::new(&spec).unwrap();
        let simulated = |w: Worst| Worst { model: RbModel::AsSimulated, ..w };
        let list = [
            worst("gain", 70.99, "dB", -0.01, false),
            simulated(worst("offset", 5.8, "mV", -0.1, false)),
            worst("pair headroom", 0.29, "V", -0.01, false),
            worst("ugf", 15.8, "MHz", 0.05, false),
        ];
        let names = |list: Vec<Worst>| list.into_iter().map(|w| w.what).collect::<Vec<_>>();
        assert_eq!(names(failing_as_built(&list, &aims)), ["gain"]);

        // once held as simulated, a row is not taken again
        aims.as_simulated.push("gain".into());
        assert!(failing_as_built(&list, &aims).is_empty());
    }

    fn message(ended: Ended) -> (String, String) {
        match ended {
            Ended::Refused { row, error } => (row, error.to_string()),
            Ended::Failed(error) => panic!("not a refusal: {error}"),
        }
    }

    #[test]
    fn refusal_names_row_corner_and_figure() {
        let list = [worst("ugf", 40.0, "MHz", -170.0, false), worst("supply", 420.0, "uA", -20.0, false)];
        let (row, message) = message(stuck(&list[0], &list, 12));
        assert_eq!(row, "ugf");
        assert!(message.contains("row ugf at corner tt (as built"), "{message}");
        assert!(message.contains("40.000 MHz") && message.contains("supply at 420.0 uA"), "{message}");
    }

    #[test]
    fn a_refusal_names_every_aim_that_still_fails() {
        let list = [
            worst("gain", 69.6, "dB", -2.4, false),
            worst("pm", 70.0, "deg", 2.0, false),
            worst("offset", 5.95, "mV", -0.25, false),
            worst("area", 9000.0, "um2", -100.0, true),
        ];
        for (first, other) in [(0, 2), (2, 0)] {
            let (row, message) = message(stuck(&list[first], &list, 7));
            assert_eq!(row, list[first].what);
            for w in [&list[first], &list[other]] {
                let figure = format!("{} {:.3} {}", w.what, w.value, w.unit);
                assert!(message.contains(&figure), "{figure} missing from: {message}");
            }
            assert!(message.contains("2.400 dB short") && message.contains("0.250 mV short"), "{message}");

            // a row that holds and a stretch row are not named as failing
            let failing = message.split("every aim that still fails:").nth(1).unwrap();
            assert!(!failing.contains("pm ") && !failing.contains("area"), "{message}");
        }
    }

    #[test]
    fn a_search_ends_after_the_stall_steps() {
        let mut stall = Stall::new();
        assert!(!stall.stalled(1.0, 1));
        for step in 2..=STALL_STEPS {
            assert!(!stall.stalled(1.0 - 0.99 * STALL_GAIN, step), "step {step}");
        }
        assert!(stall.stalled(1.0 - 0.99 * STALL_GAIN, STALL_STEPS + 1));

        // a step that takes just more than the gain off starts the count again
        let mut stall = Stall::new();
        assert!(!stall.stalled(1.0, 1));
        assert!(!stall.stalled(1.0 - 1.01 * STALL_GAIN, STALL_STEPS));
        assert!(!stall.stalled(1.0, 2 * STALL_STEPS - 1));
        assert!(stall.stalled(1.0, 2 * STALL_STEPS));
    }

    #[test]
    fn a_trim_keeps_every_aim_and_every_held_stretch_row() {
        let held = [worst("pm", 70.0, "deg", 2.0, false), worst("noise_1k", 98.0, "nV/rtHz", 2.0, true), worst("area", 1.0, "um2", -1.0, true)];

        // everything holds
        let fine = [worst("pm", 69.0, "deg", 1.0, false), worst("noise_1k", 99.0, "nV/rtHz", 1.0, true), worst("area", 1.0, "um2", -2.0, true)];
        assert!(keeps(&fine, &held));

        // the phase-margin aim just past, and a held stretch row lost
        let pm = [worst("pm", 67.99, "deg", -0.01, false)];
        assert!(!keeps(&pm, &held));
        let noise = [worst("noise_1k", 100.1, "nV/rtHz", -0.1, true)];
        assert!(!keeps(&noise, &held));

        // a stretch row that already missed may miss on
        let area = [worst("area", 1.0, "um2", -3.0, true)];
        assert!(keeps(&area, &held));
    }
}

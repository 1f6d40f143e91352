//! The search from the specification to every device. It starts from a
//! first cut taken from the rows, evaluates the whole amplifier at every
//! corner as built, and then takes, one step at a time, the change that most
//! reduces the shortfall, until every aim holds or the step count runs out.

use std::fmt::Write as _;

use super::bias::{rb_ohm, solve, Budget, CornerTables, RbModel, Shifts, Tables, I5_BUDGET};
use super::predict::{self, Prediction, Reference, PM_BUDGET};
use crate::circuit::pair::Well;
use crate::design::Design;
use crate::error::{Error, Result};
use crate::spec::{Row, Specification};
use crate::tables::{FINGER_W_UM, Point};

/// Mending steps before the search gives up.
pub const STEPS: usize = 60;

/// Steps of the RB length search for the reference current.
const RB_STEPS: usize = 20;

/// Lengths that the sizer draws; every one of them is in every table.
const LENGTHS: [f64; 5] = [0.5, 1.0, 2.0, 4.0, 8.0];

/// The search aims this far inside the rows, so that the netlist's own
/// parasitics and the tables' error do not eat the whole margin.
const UGF_AIM: f64 = 1.05;
const NOISE_AIM: f64 = 0.95;
const OFFSET_AIM: f64 = 0.95;
const GAIN_AIM_DB: f64 = 1.0;

/// Reference current through RB at tt (A), and Cc against CL.
const IREF_AIM: f64 = 4.5e-6;
const CC_PER_CL: f64 = 0.4;

/// The first cut's Cc puts the slowest UGF this far above the search's aim,
/// in at most CC_FIT_STEPS passes.
const UGF_FIRST: f64 = 1.15;
const CC_FIT_STEPS: usize = 3;

/// The largest MiM plate side that the search draws (um), under the kit's 30.
const PLATE_SIDE_MAX: f64 = 28.0;

/// Every choice that the search makes. Counts are 5 um fingers.
#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub pair_fingers: u32,
    pub pair_l: f64,
    pub well: Well,
    pub mirror_fingers: u32,
    pub mirror_l: f64,
    pub m5: u32,
    pub m6: u32,
    pub m6_l: f64,
    pub m7: u32,
    pub m9: u32,
    pub m9_l: f64,
    pub m10: u32,
    pub m11: u32,
    pub m12: u32,
    /// Length of M8 and its copies M5, M7 and M12
    pub m8_l: f64,
    pub m8: u32,
    pub core: Core,
    pub rb_l: f64,
    pub cc_plates: u32,
    pub cc_side: f64,
}

/// The reference, MB5 and the start-up, in counts of fingers.
#[derive(Clone, Debug, PartialEq)]
pub struct Core {
    pub k: u32,
    pub mb1: u32,
    pub mb1_l: f64,
    pub mb3: u32,
    pub mb3_l: f64,
    pub rb_w: f64,
}

impl Default for Core {
    fn default() -> Core {
        Core { k: 4, mb1: 12, mb1_l: 4.0, mb3: 2, mb3_l: 8.0, rb_w: 1.41 }
    }
}

/// A named figure that the search holds, at its worst corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub what: String,
    pub corner: String,
    pub reference: Reference,
    pub value: f64,
    pub unit: &'static str,
    /// Inside the aim when above zero, in the figure's unit
    pub margin: f64,
}

/// The sizing: the description, its evaluation and how the search got there.
pub struct Sizing {
    pub choice: Choice,
    pub design: Design,
    pub text: String,
    pub predictions: Vec<Prediction>,
    pub budgets: Vec<Budget>,
    pub log: Vec<String>,
    pub well_reason: String,
}

/// Which rows the search holds and how hard.
struct Aims<'a> {
    gain: &'a Row,
    ugf: &'a Row,
    pm: &'a Row,
    noise_100k: &'a Row,
    noise_1k: Option<&'a Row>,
    offset: &'a Row,
    supply: &'a Row,
}

impl<'a> Aims<'a> {
    fn new(spec: &'a Specification) -> Result<Aims<'a>> {
        let need = |name: &str, min: bool| -> Result<&'a Row> {
            let row = spec.row(name)?;
            let limit = if min { row.min } else { row.max };
            if limit.is_none() {
                return Err(Error::Query(format!("row {name} has no {} limit for the sizer to hold", if min { "min" } else { "max" })));
            }
            Ok(row)
        };
        let noise_1k = spec.rows.iter().find(|r| r.name == "noise_1k" && r.max.is_some());
        Ok(Aims {
            gain: need("gain", true)?,
            ugf: need("ugf", true)?,
            pm: need("pm", true)?,
            noise_100k: need("noise_100k", false)?,
            noise_1k,
            offset: need("offset", false)?,
            supply: need("supply", false)?,
        })
    }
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

/// Every figure that the search holds, each at its worst corner, in the order in which they are mended.
fn worsts(aims: &Aims, predictions: &[Prediction], budgets: &[Budget]) -> Vec<Worst> {
    let mut list = Vec::new();
    let mut push = |what: &str, least: bool, unit: &'static str, figure: &dyn Fn(&Prediction) -> f64, margin: &dyn Fn(f64) -> f64| {
        if let Some(p) = worst_of(predictions, least, figure) {
            let value = figure(p);
            list.push(Worst { what: what.into(), corner: p.corner.clone(), reference: p.reference, value, unit, margin: margin(value) });
        }
    };

    push("tail headroom", true, "V", &|p| p.tail_headroom_margin(), &|v| v);
    push("pair headroom", true, "V", &|p| p.pair_headroom(), &|v| v - predict::PAIR_HEADROOM);
    push("M12 headroom", true, "V", &|p| p.bias.headroom12_margin(), &|v| v);
    let ugf_min = aims.ugf.min.unwrap_or_default();
    push("ugf", true, "MHz", &|p| p.figures.ugf_hz / 1e6, &|v| v - UGF_AIM * ugf_min);
    let noise_max = aims.noise_100k.max.unwrap_or_default();
    push("noise_100k", false, "nV/rtHz", &|p| p.en_100k * 1e9, &|v| NOISE_AIM * noise_max - v);
    let offset_max = aims.offset.max.unwrap_or_default().min(-aims.offset.min.unwrap_or(f64::NEG_INFINITY));
    push("offset", false, "mV", &|p| p.offset_worst() * 1e3, &|v| OFFSET_AIM * offset_max - v);
    let gain_min = aims.gain.min.unwrap_or_default();
    push("gain", true, "dB", &|p| p.gain_db(), &|v| v - gain_min - GAIN_AIM_DB);
    let pm_aim = PM_BUDGET.max(aims.pm.min.unwrap_or_default());
    push("pm", true, "deg", &|p| p.pm_spread_deg, &|v| v - pm_aim);
    let supply_max = aims.supply.max.unwrap_or_default();
    push("supply", false, "uA", &|p| p.bias.supply * 1e6, &|v| supply_max - v);
    if let Some(row) = aims.noise_1k {
        let max = row.max.unwrap_or_default();
        push("noise_1k", false, "nV/rtHz", &|p| p.en_1k * 1e9, &|v| max - v);
    }

    // I5's mismatch spread, from the budgets
    if let Some(b) = budgets.iter().max_by(|a, b| spread3(a).total_cmp(&spread3(b))) {
        let value = spread3(b);
        list.push(Worst {
            what: "I5 3 sigma".into(),
            corner: b.point.corner.clone(),
            reference: Reference::Nominal,
            value: 100.0 * value,
            unit: "%",
            margin: 100.0 * (I5_BUDGET - value),
        });
    }
    list
}

fn spread3(budget: &Budget) -> f64 {
    3.0 * budget.spread(super::bias::Current::I5).relative()
}

/// Rounds up to a multiple of `step`, at least `step`.
fn up_to(value: f64, step: u32) -> u32 {
    let step_f = step as f64;
    ((value / step_f).ceil().max(1.0) as u32) * step
}

/// `value` rounded down to a multiple of `step`, or None below one step.
fn down_to(value: f64, step: u32) -> Option<u32> {
    let count = (value / step as f64).floor() as u32 * step;
    (count >= step).then_some(count)
}

fn next_length(l: f64) -> Option<f64> {
    LENGTHS.iter().copied().find(|&x| x > l + 1e-9)
}

fn um(value: f64) -> String {
    let rounded = (value / 0.005).round() * 0.005;
    let text = format!("{rounded:.3}");
    let text = text.trim_end_matches('0');
    if text.ends_with('.') {
        format!("{text}0")
    } else {
        text.to_string()
    }
}

impl Choice {
    /// The design file of this choice, headed by `header` and with the
    /// currents and nets from `notes` as comments.
    pub fn to_toml(&self, header: &str, notes: &Notes) -> String {
        let mut out = String::new();
        out.push_str(header);
        out.push_str("kit = \"sky130\"\n");
        let group = |out: &mut String, section: &str, comment: &str, device: &str, l: f64, count: u32| {
            let _ = write!(
                out,
                "\n# {comment}\n[{section}]\ndevice = \"{device}\"\nw_um = {}\nl_um = {}\ncount = {count}\n",
                um(FINGER_W_UM),
                um(l)
            );
        };
        let _ = write!(
            out,
            "\n# Input pair M1 and M2 (inn, inp), common centroid ABBA over BAAB. {}\n[pair]\ndevice = \"pfet_01v8_lvt\"\nfinger_w_um = {}\nl_um = {}\nfingers = {}\nwell = \"{}\"\n",
            notes.pair, um(FINGER_W_UM), um(self.pair_l), self.pair_fingers, self.well.name()
        );
        let _ = write!(
            out,
            "\n# First-stage mirror M3 (diode) and M4, ABBA in one row. {}\n[mirror]\ndevice = \"nfet_01v8_lvt\"\nfinger_w_um = {}\nl_um = {}\nfingers = {}\n",
            notes.mirror, um(FINGER_W_UM), um(self.mirror_l), self.mirror_fingers
        );
        group(&mut out, "m5", &format!("Tail current source, a copy of M8. {}", notes.m5), "pfet_01v8", self.m8_l, self.m5);
        group(&mut out, "m6", &format!("Second-stage common source. {}", notes.m6), "nfet_01v8_lvt", self.m6_l, self.m6);
        group(&mut out, "m7", &format!("Second-stage current source, a copy of M8. {}", notes.m7), "pfet_01v8", self.m8_l, self.m7);
        group(&mut out, "m9", &format!("Rz in triode between X and Cc. {}", notes.m9), "nfet_01v8_lvt", self.m9_l, self.m9);
        let _ = write!(
            out,
            "\n# Miller capacitor, equal MiM plates in parallel. {}\n[cc]\ndevice = \"cap_mim_m3_1\"\nw_um = {}\nl_um = {}\ncount = {}\n",
            notes.cc, um(self.cc_side), um(self.cc_side), self.cc_plates
        );
        let c = &self.core;
        let _ = write!(out, "\n# Reference, start-up, bias line and Rz replica (cell opamp_bias). MB2 is k copies of MB1.\n[bias]\nk = {}\n", c.k);
        let nets = |name: &str| notes.bias_nets.get(name).map_or(String::new(), |n| format!(" Nets {n}."));
        let fixed = |out: &mut String, name: &str, section: &str, device: &str, w: f64, l: f64| {
            let _ = write!(out, "\n# Start-up.{}\n[{section}]\ndevice = \"{device}\"\nw_um = {}\nl_um = {}\ncount = 1\n", nets(name), um(w), um(l));
        };
        group(&mut out, "bias.mb1", &format!("Reference diode. {}{}", notes.core, nets("MB1")), "nfet_01v8", c.mb1_l, c.mb1);
        group(&mut out, "bias.mb3", &format!("Reference mirror, diode side.{}", nets("MB3")), "pfet_01v8", c.mb3_l, c.mb3);
        group(&mut out, "bias.mb4", &format!("Reference mirror, RB side.{}", nets("MB4")), "pfet_01v8", c.mb3_l, c.mb3);
        group(&mut out, "bias.mb5", &format!("Feeds the bias diode M8.{}", nets("MB5")), "nfet_01v8", c.mb1_l, c.mb1);
        let _ = write!(
            out,
            "\n# Reference resistor. {}{}\n[bias.rb]\ndevice = \"res_xhigh_po\"\nw_um = {}\nl_um = {}\nsegments = 1\n",
            notes.rb,
            nets("RB"),
            um(c.rb_w),
            um(self.rb_l)
        );
        group(&mut out, "bias.m8", &format!("Bias diode. {}{}", notes.m8, nets("M8")), "pfet_01v8", self.m8_l, self.m8);
        group(&mut out, "bias.m10", &format!("Copies VGS6.{}", nets("M10")), "nfet_01v8_lvt", self.m6_l, self.m10);
        group(&mut out, "bias.m11", &format!("Sets the gate of M9.{}", nets("M11")), "nfet_01v8_lvt", self.m9_l, self.m11);
        group(
            &mut out,
            "bias.m12",
            &format!("Current source of the replica, a copy of M8. {}{}", notes.m12, nets("M12")),
            "pfet_01v8",
            self.m8_l,
            self.m12,
        );
        fixed(&mut out, "MS1", "bias.ms1", "pfet_01v8", 0.42, 8.0);
        fixed(&mut out, "MS2", "bias.ms2", "nfet_01v8", FINGER_W_UM, 4.0);
        fixed(&mut out, "MS3", "bias.ms3", "nfet_01v8", 1.0, 1.0);
        out
    }

    pub fn design(&self) -> Result<(Design, String)> {
        let text = self.to_toml("", &Notes::default());
        Ok((Design::parse(&text)?, text))
    }
}

/// Comments for the design file: the currents and nets at tt.
#[derive(Default)]
pub struct Notes {
    pub pair: String,
    pub mirror: String,
    pub m5: String,
    pub m6: String,
    pub m7: String,
    pub m9: String,
    pub cc: String,
    pub core: String,
    pub rb: String,
    pub m8: String,
    pub m12: String,
    /// Nets of each device of opamp_bias, by name
    pub bias_nets: std::collections::BTreeMap<String, String>,
}

/// The corners' tables, opened once for the topology's devices.
pub struct Corners<'t> {
    pub tables: &'t Tables,
    pub list: Vec<CornerTables>,
}

impl<'t> Corners<'t> {
    pub fn open(spec: &Specification, tables: &'t Tables, design: &Design) -> Result<Corners<'t>> {
        let list = spec.corners.iter().map(|c| tables.corner(design, c)).collect::<Result<Vec<_>>>()?;
        Ok(Corners { tables, list })
    }

    /// Predictions at every corner, one thread a corner up to `jobs` at once.
    pub fn evaluate(&self, design: &Design, model: RbModel, jobs: usize) -> Result<(Vec<Budget>, Vec<Prediction>)> {
        let results = parallel_map(&self.list, jobs, |ct| predict::corner(design, self.tables, ct, model));
        let mut budgets = Vec::new();
        let mut predictions = Vec::new();
        for result in results {
            let (budget, list) = result.unwrap_or_else(|| Err(Error::Query("a corner's thread panicked".into())))?;
            budgets.push(budget);
            predictions.extend(list);
        }
        Ok((budgets, predictions))
    }

    /// The merit of each candidate at every corner, with the reference
    /// shifts of the last full evaluation; None where a corner fails to solve.
    fn judge(&self, candidates: &[(Choice, String)], shifts: &[[Shifts; 3]], aims: &Aims, budgets: &[Budget], jobs: usize) -> Vec<Option<f64>> {
        let one = |choice: &Choice| -> Option<f64> {
            let (design, _) = choice.design().ok()?;
            let mut predictions = Vec::new();
            for (ct, shifts) in self.list.iter().zip(shifts) {
                predictions.extend(predict::shifted(&design, self.tables, ct, RbModel::AsBuilt, shifts).ok()?);
            }
            Some(merit(&worsts(aims, &predictions, budgets)))
        };
        parallel_map(candidates, jobs, |(choice, _)| one(choice)).into_iter().map(Option::flatten).collect()
    }

    /// The nominal corner: tt if the specification has it, else the first.
    fn nominal(&self) -> &CornerTables {
        self.list.iter().find(|c| c.corner.process == "tt").unwrap_or(&self.list[0])
    }
}

/// A first cut from the rows: Cc from CL, the core's RB for the reference
/// current, and the rest from the ratios of the topology.
fn first_cut(spec: &Specification) -> Result<Choice> {
    let cload = spec.corners.iter().map(|c| c.cload).fold(0.0, f64::max);
    let cc = CC_PER_CL * cload;
    let cc_plates = plates_for(cc);
    let side = (cc / cc_plates as f64 / 2.0e-15).sqrt().clamp(2.0, PLATE_SIDE_MAX);
    // The pair starts at 2 um. At 1 um the first stage falls short of the
    // gain aim at fs 125 C, and lengthening it later costs phase margin that
    // the first steps have spent by then.
    Ok(Choice {
        pair_fingers: 32,
        pair_l: 2.0,
        well: Well::Vdd,
        mirror_fingers: 4,
        mirror_l: 1.0,
        m5: 16,
        m6: 20,
        m6_l: 1.0,
        m7: 40,
        m9: 4,
        m9_l: 1.0,
        m10: 1,
        m11: 1,
        m12: 2,
        m8_l: 4.0,
        m8: 2,
        core: Core::default(),
        rb_l: 7.1,
        cc_plates,
        cc_side: side,
    })
}

/// Cc from the UGF row, as the hand procedure takes it (gm1 = 2 pi UGF Cc).
/// The first cut's pair is the same for every load, so under a light load
/// CC_PER_CL CL leaves the UGF far above its aim, where the pair's own poles
/// take the phase margin. Cc then goes up until the slowest corner's UGF sits
/// UGF_FIRST above the search's aim. It never goes down here.
fn cc_from_ugf(choice: &mut Choice, corners: &Corners, aims: &Aims, rz_gm6: f64, jobs: usize, log: &mut Vec<String>) -> Result<()> {
    let target = UGF_FIRST * UGF_AIM * aims.ugf.min.unwrap_or_default() * 1e6;
    for _ in 0..CC_FIT_STEPS {
        let (design, _) = choice.design()?;
        let (_, predictions) = corners.evaluate(&design, RbModel::AsBuilt, jobs)?;
        let Some(slowest) = worst_of(&predictions, true, |p| p.figures.ugf_hz) else {
            return Err(Error::Query("no corner to read the UGF at".into()));
        };
        let ratio = slowest.figures.ugf_hz / target;
        if ratio < 1.05 {
            break;
        }
        let plate = corners.nominal().capacitor.capacitance(choice.cc_side, choice.cc_side)?;
        let cc = choice.cc_plates as f64 * plate * ratio;
        choice.cc_plates = plates_for(cc);
        fit_cc(choice, corners, cc)?;
        log.push(format!(
            "first cut: UGF {:.2} MHz at {} ({}), so Cc up {ratio:.2} times to {:.3} pF for {:.2} MHz",
            slowest.figures.ugf_hz / 1e6,
            slowest.corner,
            slowest.reference.name(),
            cc * 1e12,
            target / 1e6
        ));
        derive(choice, corners, rz_gm6)?;
    }
    Ok(())
}

/// MiM plates for `cc` at about 2 fF/um2 and the largest plate side; fit_cc
/// then sets the side from the table.
fn plates_for(cc: f64) -> u32 {
    (cc / (2.0e-15 * PLATE_SIDE_MAX * PLATE_SIDE_MAX)).ceil().max(1.0) as u32
}

/// Sets the plate side for Cc at the nominal corner's capacitor.
fn fit_cc(choice: &mut Choice, corners: &Corners, cc: f64) -> Result<()> {
    let capacitor = &corners.nominal().capacitor;
    let per_plate = cc / choice.cc_plates as f64;
    // c_area s^2 + 4 c_perimeter s = per_plate
    let (a, b) = (capacitor.c_area, 4.0 * capacitor.c_perimeter);
    let side = (-b + (b * b + 4.0 * a * per_plate).sqrt()) / (2.0 * a);
    if !(2.0..=30.0).contains(&side) {
        return Err(Error::Refused(format!("Cc of {:.3} pF needs a plate side of {side:.2} um", cc * 1e12)));
    }
    choice.cc_side = (side / 0.005).round() * 0.005;
    Ok(())
}

/// RB's length for the reference current IREF_AIM at the nominal corner as built.
fn fit_rb(choice: &mut Choice, corners: &Corners, log: &mut Vec<String>) -> Result<()> {
    let nominal = corners.nominal();
    for _ in 0..RB_STEPS {
        let (design, _) = choice.design()?;
        let point = solve(&design, nominal, RbModel::AsBuilt, &Shifts::default())?;
        let ratio = point.iref / IREF_AIM;
        if (ratio - 1.0).abs() < 0.01 {
            log.push(format!(
                "RB {} um long, {:.2} kohm, for Iref {:.2} uA at {}",
                um(choice.rb_l),
                rb_ohm(&design, nominal, RbModel::AsBuilt)? / 1e3,
                point.iref * 1e6,
                nominal.corner.name
            ));
            return Ok(());
        }
        // Iref goes about as 1/RB, and RB about as its length
        choice.rb_l = ((choice.rb_l * ratio) / 0.005).round() * 0.005;
    }
    Err(Error::NoConvergence { what: "RB for the reference current".into(), corner: nominal.corner.name.clone(), steps: RB_STEPS })
}

/// Fingers that carry `current` at the table point's current density.
fn fingers_for(table_point: Point, current: f64) -> f64 {
    current / (table_point.id_w * FINGER_W_UM)
}

/// The derived counts: the mirror and M10 at VGS6 at the nominal corner, so
/// that M4 sits at the VDS of M3 and M10 copies VGS6, and M9 for the Rz gm6 aim.
fn derive(choice: &mut Choice, corners: &Corners, rz_gm6: f64) -> Result<()> {
    let nominal = corners.nominal();
    let (design, _) = choice.design()?;
    let point = solve(&design, nominal, RbModel::AsBuilt, &Shifts::default())?;
    let vgs6 = point.vgs6;

    let mirror_table = nominal.gmid(design.mirror.mos.kind)?;
    let at = mirror_table.lookup_vgs(vgs6, choice.mirror_l, vgs6, 0.0)?;
    choice.mirror_fingers = up_to(fingers_for(at, point.i5 / 2.0).round().max(2.0), 2);

    let m10_table = nominal.gmid(design.bias.m10.kind())?;
    let at = m10_table.lookup_vgs(vgs6, choice.m6_l, vgs6, 0.0)?;
    choice.m10 = fingers_for(at, point.i12).round().max(1.0) as u32;

    // Rz goes as 1/W9 at a fixed gate
    let (design, _) = choice.design()?;
    let point = solve(&design, nominal, RbModel::AsBuilt, &Shifts::default())?;
    let scaled = choice.m9 as f64 * point.rz_gm6() / rz_gm6;
    choice.m9 = scaled.round().max(1.0) as u32;
    Ok(())
}

/// The Rz gm6 that gives the best least phase margin over every corner,
/// from the evaluated networks with Rz scaled (M9 changes Rz and little else).
fn best_rz_scale(predictions: &[Prediction]) -> Result<f64> {
    let mut best = (f64::NEG_INFINITY, 1.0);
    for step in 0..=40 {
        let scale = 0.5 * (3.0f64).powf(step as f64 / 40.0);
        let mut least = f64::INFINITY;
        for p in predictions {
            for spread in [1.0 - predict::RZ_SPREAD, 1.0, 1.0 + predict::RZ_SPREAD] {
                least = least.min(p.amplifier.with_rz_scale(scale * spread)?.analyse()?.pm_deg);
            }
        }
        if least > best.0 {
            best = (least, scale);
        }
    }
    Ok(best.1)
}

/// Sizes the block for `spec`. `jobs` corners or candidates are evaluated at once.
pub fn size(spec: &Specification, tables: &Tables, jobs: usize, progress: &dyn Fn(&str)) -> Result<Sizing> {
    if spec.kit != "sky130" {
        return Err(Error::UnknownKit(spec.kit.clone()));
    }
    let aims = Aims::new(spec)?;
    let mut log = Vec::new();
    let mut choice = first_cut(spec)?;
    let (design, _) = choice.design()?;
    let corners = Corners::open(spec, tables, &design)?;

    let cload = spec.corners.iter().map(|c| c.cload).fold(0.0, f64::max);
    fit_cc(&mut choice, &corners, CC_PER_CL * cload)?;
    fit_rb(&mut choice, &corners, &mut log)?;
    let mut rz_gm6 = 5.4;
    derive(&mut choice, &corners, rz_gm6)?;
    cc_from_ugf(&mut choice, &corners, &aims, rz_gm6, jobs, &mut log)?;
    let mut rescaled: Option<(Choice, u32)> = None;

    for step in 1..=STEPS {
        let (design, _) = choice.design()?;
        let (budgets, predictions) = corners.evaluate(&design, RbModel::AsBuilt, jobs)?;
        let list = worsts(&aims, &predictions, &budgets);
        let failing: Vec<&Worst> = list.iter().filter(|w| w.margin < 0.0).collect();
        let merit = merit(&list);
        progress(&format!(
            "size: step {step}: I5 {:.1} uA and supply {:.1} uA at {}, {} failing{}",
            predictions[0].bias.i5 * 1e6,
            predictions[0].bias.supply * 1e6,
            predictions[0].corner,
            failing.len(),
            failing
                .iter()
                .map(|w| format!("; {} {:.3} {} at {} ({})", w.what, w.value, w.unit, w.corner, w.reference.name()))
                .collect::<String>()
        ));

        // Rz gm6 from the loop, then the counts that follow it. Rounding can
        // send M9 back to the count that it just left, so that step is skipped.
        let scale = best_rz_scale(&predictions)?;
        let m9 = ((choice.m9 as f64 / scale).round().max(1.0)) as u32;
        let back = rescaled.as_ref().is_some_and(|(before, left)| *left == m9 && Choice { m9, ..choice.clone() } == *before);
        if m9 != choice.m9 && !back {
            rescaled = Some((choice.clone(), choice.m9));
            rz_gm6 = predictions[0].bias.rz_gm6() * choice.m9 as f64 / m9 as f64;
            log.push(format!("step {step}: M9 to {m9} fingers for Rz gm6 {rz_gm6:.2} at {}, the best phase margin with Rz 20% either way", predictions[0].corner));
            choice.m9 = m9;
            derive(&mut choice, &corners, rz_gm6)?;
            continue;
        }

        // stretch rows are aimed at but never hold the search back
        let binding: Vec<&Worst> = failing.iter().copied().filter(|w| !is_stretch(spec, &w.what)).collect();
        let Some(first) = binding.first().copied() else {
            let missed: Vec<String> = failing.iter().map(|w| format!("{} {:.3} {} at {}", w.what, w.value, w.unit, w.corner)).collect();
            if missed.is_empty() {
                log.push(format!("step {step}: every aim holds"));
            } else {
                log.push(format!("step {step}: every binding aim holds; the stretch rows miss: {}", missed.join(", ")));
            }
            let (design, text) = choice.design()?;

            // the other n-well net at the same sizing, for the record
            let mut other = choice.clone();
            Move::Well.apply(&mut other);
            let shifts: Vec<[Shifts; 3]> = budgets.iter().map(predict::reference_shifts).collect();
            let other_predictions = other
                .design()
                .and_then(|(d, _)| {
                    let mut list = Vec::new();
                    for (ct, shifts) in corners.list.iter().zip(&shifts) {
                        list.extend(predict::shifted(&d, tables, ct, RbModel::AsBuilt, shifts)?);
                    }
                    Ok(list)
                })
                .unwrap_or_default();
            let well_reason = well_reason(&choice, &predictions, &other_predictions);
            return Ok(Sizing { choice, design, text, predictions, budgets, log, well_reason });
        };
        log.push(format!("step {step}: {} {:.3} {} at {} ({})", first.what, first.value, first.unit, first.corner, first.reference.name()));

        // A supply over its row ends the search at once. The moves that take
        // current away serve sizings whose supply holds.
        let supply = failing.iter().find(|w| w.what == "supply").copied();
        if let Some(supply) = supply {
            let worst = failing.iter().find(|w| w.what != "supply").copied().unwrap_or(supply);
            return Err(stuck(worst, Some(supply), step));
        }

        // every move from here, each judged at every corner with the shifts of this step's budgets
        let shifts: Vec<[Shifts; 3]> = budgets.iter().map(predict::reference_shifts).collect();
        let mut moves = Move::ALL.to_vec();
        if let Some(factor) = first_stage_factor(&failing) {
            moves.push(Move::FirstStage(factor));
        }
        let (singles, dropped) = expand(&[(choice.clone(), String::new())], &moves, &corners, rz_gm6, jobs);
        if dropped > 0 {
            log.push(format!("step {step}:   {dropped} changes left the tables when their counts were derived, and were dropped"));
        }
        let mut best = pick(&corners, singles.clone(), &shifts, &aims, &budgets, jobs, merit, step, &mut log);

        // When no single change helps, every pair of changes is tried once,
        // because two aims can pull against each other (the pair's length
        // helps gain and offset and costs UGF, the tail current the reverse).
        if best.is_none() {
            let (pairs, dropped) = expand(&singles, &moves, &corners, rz_gm6, jobs);
            if dropped > 0 {
                log.push(format!("step {step}:   {dropped} pairs of changes left the tables when their counts were derived, and were dropped"));
            }
            progress(&format!("size: no single change helps; trying {} pairs of changes", pairs.len()));
            best = pick(&corners, pairs, &shifts, &aims, &budgets, jobs, merit, step, &mut log);
        }
        match best {
            Some((next, what)) => {
                log.push(format!("step {step}:   {what}"));
                progress(&format!("size: {what}"));
                choice = next;
            }
            None => return Err(stuck(first, None, step)),
        }
    }
    Err(Error::Refused(format!("no sizing holds every aim after {STEPS} steps")))
}

/// True for a row of the specification marked as a stretch row.
fn is_stretch(spec: &Specification, name: &str) -> bool {
    spec.rows.iter().any(|row| row.name == name && row.stretch)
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

/// `work` on every item, `jobs` threads at a time, the results in the
/// items' order; None where a thread panicked.
fn parallel_map<T: Sync, R: Send>(items: &[T], jobs: usize, work: impl Fn(&T) -> R + Sync) -> Vec<Option<R>> {
    let work = &work;
    let mut out = Vec::with_capacity(items.len());
    for chunk in items.chunks(jobs.max(1)) {
        std::thread::scope(|scope| {
            let handles: Vec<_> = chunk.iter().map(|item| scope.spawn(move || work(item))).collect();
            out.extend(handles.into_iter().map(|handle| handle.join().ok()));
        });
    }
    out
}

/// The candidate with the least merit, if it is below `merit`.
#[allow(clippy::too_many_arguments)]
fn pick(
    corners: &Corners,
    mut candidates: Vec<(Choice, String)>,
    shifts: &[[Shifts; 3]],
    aims: &Aims,
    budgets: &[Budget],
    jobs: usize,
    merit: f64,
    step: usize,
    log: &mut Vec<String>,
) -> Option<(Choice, String)> {
    let judged = corners.judge(&candidates, shifts, aims, budgets, jobs);
    let unsolved = judged.iter().filter(|m| m.is_none()).count();
    if unsolved > 0 {
        log.push(format!("step {step}:   {unsolved} of {} candidates found no operating point in the tables, and were dropped", judged.len()));
    }
    let best = judged.into_iter().enumerate().filter_map(|(i, m)| m.map(|m| (i, m))).min_by(|a, b| a.1.total_cmp(&b.1));
    match best {
        Some((index, value)) if value < merit - 1e-9 => Some(candidates.swap_remove(index)),
        _ => None,
    }
}

/// How far the failing figures fall short, each against its own scale,
/// with the supply as a light pull towards less current.
fn merit(list: &[Worst]) -> f64 {
    let mut total = 0.0;
    for w in list {
        let scale = match w.unit {
            "V" => 0.1,
            "dB" | "deg" => 10.0,
            "%" => 10.0,
            _ => w.value.abs().max(1e-12),
        };
        if w.margin < 0.0 {
            total += -w.margin / scale;
        }
        if w.what == "supply" {
            total += 1e-3 * w.value / (w.value + w.margin).max(1e-12);
        }
    }
    total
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

/// One change to the choice.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Move {
    /// I5 and the pair scaled together by the factor
    FirstStage(f64),
    TailUp,
    TailDown,
    PairWider,
    PairNarrower,
    PairLonger,
    PairShorter,
    MirrorLonger,
    MirrorShorter,
    SecondStageUp,
    SecondStageDown,
    M6Wider,
    M6Narrower,
    M6Longer,
    M6Shorter,
    M11Wider,
    M11Narrower,
    CcUp,
    CcDown,
    Well,
    Core,
}

impl Move {
    const ALL: [Move; 20] = [
        Move::TailUp,
        Move::TailDown,
        Move::PairWider,
        Move::PairNarrower,
        Move::PairLonger,
        Move::PairShorter,
        Move::MirrorLonger,
        Move::MirrorShorter,
        Move::SecondStageUp,
        Move::SecondStageDown,
        Move::M6Wider,
        Move::M6Narrower,
        Move::M6Longer,
        Move::M6Shorter,
        Move::M11Wider,
        Move::M11Narrower,
        Move::CcUp,
        Move::CcDown,
        Move::Well,
        Move::Core,
    ];

    /// Applies the move, or None where it does not apply.
    fn apply(&self, c: &mut Choice) -> Option<String> {
        match self {
            Move::FirstStage(factor) => {
                c.m5 = up_to(c.m5 as f64 * factor, 1);
                c.pair_fingers = up_to(c.pair_fingers as f64 * factor, 4);
                Some(format!("I5 up {factor:.2} times: M5 {} and the pair {} fingers", c.m5, c.pair_fingers))
            }
            Move::TailUp => {
                c.m5 = up_to(c.m5 as f64 * 1.08, 1);
                c.pair_fingers = up_to(c.pair_fingers as f64 * 1.08, 4);
                Some(format!("I5 up: M5 {} and the pair {} fingers", c.m5, c.pair_fingers))
            }
            Move::TailDown => {
                let m5 = down_to(c.m5 as f64 / 1.08, 1)?;
                let pair = down_to(c.pair_fingers as f64 / 1.08, 4)?;
                (m5 < c.m5).then(|| {
                    (c.m5, c.pair_fingers) = (m5, pair);
                    format!("I5 down: M5 {} and the pair {} fingers", c.m5, c.pair_fingers)
                })
            }
            Move::PairNarrower => {
                let pair = down_to(c.pair_fingers as f64 / 1.25, 4)?;
                (pair < c.pair_fingers).then(|| {
                    c.pair_fingers = pair;
                    format!("pair to {} fingers", c.pair_fingers)
                })
            }
            Move::PairShorter => {
                let l = previous_length(c.pair_l)?;
                c.pair_fingers = up_to(c.pair_fingers as f64 * l / c.pair_l, 4);
                c.pair_l = l;
                Some(format!("pair L to {l} um, {} fingers", c.pair_fingers))
            }
            Move::SecondStageDown => {
                let m7 = down_to(c.m7 as f64 / 1.1, 1)?;
                let m6 = down_to(c.m6 as f64 / 1.1, 1)?;
                (m7 < c.m7).then(|| {
                    (c.m7, c.m6) = (m7, m6);
                    format!("I7 down: M7 {} and M6 {} fingers", c.m7, c.m6)
                })
            }
            Move::M11Narrower => {
                let m11 = c.m11.checked_sub(1.max(c.m11 / 5)).filter(|&m| m >= 1)?;
                c.m11 = m11;
                Some(format!("M11 to {} fingers for a higher gate of M9", c.m11))
            }
            Move::PairWider => {
                c.pair_fingers = up_to(c.pair_fingers as f64 * 1.25, 4);
                Some(format!("pair to {} fingers", c.pair_fingers))
            }
            Move::PairLonger => {
                let l = next_length(c.pair_l)?;
                c.pair_fingers = up_to(c.pair_fingers as f64 * l / c.pair_l, 4);
                c.pair_l = l;
                Some(format!("pair L to {l} um, {} fingers", c.pair_fingers))
            }
            Move::MirrorLonger => {
                c.mirror_l = next_length(c.mirror_l)?;
                Some(format!("mirror L to {} um", c.mirror_l))
            }
            Move::MirrorShorter => {
                c.mirror_l = previous_length(c.mirror_l)?;
                Some(format!("mirror L to {} um", c.mirror_l))
            }
            Move::SecondStageUp => {
                c.m7 = up_to(c.m7 as f64 * 1.1, 1);
                c.m6 = up_to(c.m6 as f64 * 1.1, 1);
                Some(format!("I7 up: M7 {} and M6 {} fingers", c.m7, c.m6))
            }
            Move::M6Wider => {
                c.m6 = up_to(c.m6 as f64 * 1.2, 1);
                Some(format!("M6 to {} fingers", c.m6))
            }
            Move::M6Narrower => {
                let m6 = (c.m6 as f64 / 1.2).floor() as u32;
                (m6 >= 1 && m6 < c.m6).then(|| {
                    c.m6 = m6;
                    format!("M6 to {} fingers", c.m6)
                })
            }
            Move::M6Longer => {
                let l = next_length(c.m6_l)?;
                c.m6 = up_to(c.m6 as f64 * l / c.m6_l, 1);
                c.m6_l = l;
                Some(format!("M6 and M10 L to {l} um, M6 {} fingers", c.m6))
            }
            Move::M6Shorter => {
                let l = previous_length(c.m6_l)?;
                c.m6 = up_to(c.m6 as f64 * l / c.m6_l, 1);
                c.m6_l = l;
                Some(format!("M6 and M10 L to {l} um, M6 {} fingers", c.m6))
            }
            Move::M11Wider => {
                c.m11 += 1.max(c.m11 / 4);
                Some(format!("M11 to {} fingers for a lower gate of M9", c.m11))
            }
            Move::CcUp | Move::CcDown => {
                let factor: f64 = if *self == Move::CcUp { 1.15 } else { 1.0 / 1.15 };
                let side = ((c.cc_side * factor.sqrt()) / 0.005).round() * 0.005;
                if !(2.0..=PLATE_SIDE_MAX).contains(&side) {
                    return None;
                }
                c.cc_side = side;
                Some(format!("Cc plates to {} um", um(side)))
            }
            Move::Well => {
                c.well = match c.well {
                    Well::Vdd => Well::Tail,
                    Well::Tail => Well::Vdd,
                };
                Some(format!("pair n-well to {}", c.well.name()))
            }
            Move::Core => {
                c.core.mb1 = up_to(c.core.mb1 as f64 * 1.5, 1);
                c.core.mb3 = up_to(c.core.mb3 as f64 * 1.5, 1);
                Some(format!("reference core to MB1 {} and MB3 {} fingers", c.core.mb1, c.core.mb3))
            }
        }
    }
}

/// A first-stage current step as large as the UGF or noise shortfall asks
/// for (gm1 taken as proportional to I5), when that is more than the small
/// step, up to 3 times.
fn first_stage_factor(failing: &[&Worst]) -> Option<f64> {
    let mut factor: f64 = 1.0;
    for w in failing {
        let aim = w.value + if w.what == "ugf" { -w.margin } else { w.margin };
        match w.what.as_str() {
            "ugf" if w.value > 0.0 => factor = factor.max(aim / w.value),
            "noise_100k" | "noise_1k" if aim > 0.0 => factor = factor.max(w.value / aim),
            _ => {}
        }
    }
    (factor > 1.1).then_some(factor.min(3.0))
}

fn previous_length(l: f64) -> Option<f64> {
    LENGTHS.iter().rev().copied().find(|&x| x < l - 1e-9)
}

fn stuck(worst: &Worst, supply: Option<&Worst>, step: usize) -> Error {
    match supply {
        Some(s) if worst.what != "supply" => Error::Refused(format!(
            "{}, and the supply is already {:.1} uA at {} ({}), over its row, which ends the search",
            refusal(worst, step),
            s.value,
            s.corner,
            s.reference.name()
        )),
        Some(_) => Error::Refused(format!("{}, and a supply over its row ends the search at once", refusal(worst, step))),
        None => Error::Refused(format!("{}, and no change brings it closer", refusal(worst, step))),
    }
}

fn refusal(worst: &Worst, steps: usize) -> String {
    format!(
        "row {} at corner {} (reference {}): the best figure reached is {:.3} {}, {:.3} {} short of the aim, after {steps} steps",
        worst.what,
        worst.corner,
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

    fn worst(what: &str, value: f64, unit: &'static str, margin: f64) -> Worst {
        Worst { what: what.into(), corner: "tt".into(), reference: Reference::Nominal, value, unit, margin }
    }

    #[test]
    fn worst_picks_either_way_in_both_orders() {
        for order in [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [3.0, 2.0, 1.0]] {
            assert_eq!(worst_of(&order, true, |v: &f64| *v), Some(&1.0));
            assert_eq!(worst_of(&order, false, |v: &f64| *v), Some(&3.0));
        }
        assert_eq!(worst_of(&[] as &[f64], true, |v: &f64| *v), None);
    }

    #[test]
    fn merit_counts_only_what_fails() {
        let holds = [worst("ugf", 16.0, "MHz", 0.25), worst("supply", 300.0, "uA", 100.0)];
        let fails = [worst("ugf", 14.0, "MHz", -1.75), worst("supply", 300.0, "uA", 100.0)];
        assert!(merit(&holds) < 0.01);
        assert!(merit(&fails) > merit(&holds) + 0.1);

        // just past and just inside the aim
        let past = [worst("gain", 70.99, "dB", -0.01)];
        let inside = [worst("gain", 71.01, "dB", 0.01)];
        assert!(merit(&past) > 0.0 && merit(&inside) == 0.0);

        // less supply is better when everything holds, in both orders
        let low = [worst("supply", 200.0, "uA", 200.0)];
        let high = [worst("supply", 300.0, "uA", 100.0)];
        assert!(merit(&low) < merit(&high));
    }

    #[test]
    fn lengths_step_along_the_table_list() {
        assert_eq!(next_length(1.0), Some(2.0));
        assert_eq!(next_length(8.0), None);
        assert_eq!(previous_length(1.0), Some(0.5));
        assert_eq!(previous_length(0.5), None);
        assert_eq!(up_to(17.0, 4), 20);
        assert_eq!(up_to(0.2, 2), 2);
    }

    #[test]
    fn the_first_cut_is_a_legal_design_and_round_trips() {
        let spec = Specification::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml")).unwrap();
        let choice = first_cut(&spec).unwrap();
        let (design, text) = choice.design().unwrap();
        assert_eq!(design.pair.fingers, choice.pair_fingers);
        assert_eq!(design.cc.count, choice.cc_plates);
        assert_eq!(Design::parse(&text).unwrap().m6.count, choice.m6);

        // a move that would leave the kit's MiM sides is not offered
        let mut big = Choice { cc_side: PLATE_SIDE_MAX, ..choice.clone() };
        assert!(Move::CcUp.apply(&mut big).is_none());
        let mut short = Choice { m6_l: 0.5, ..choice };
        assert!(Move::M6Shorter.apply(&mut short).is_none());
    }

    #[test]
    fn refusal_names_row_corner_and_figure() {
        let message = stuck(&worst("ugf", 40.0, "MHz", -170.0), Some(&worst("supply", 420.0, "uA", -20.0)), 12).to_string();
        assert!(message.contains("row ugf at corner tt"), "{message}");
        assert!(message.contains("40.000 MHz") && message.contains("supply is already 420.0 uA"), "{message}");
    }

    #[test]
    fn rows_without_the_limit_the_sizer_holds_are_refused() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml");
        let text = std::fs::read_to_string(path).unwrap().replace("figure = \"loop.ugf_mhz\"\nmin = 15\n", "figure = \"loop.ugf_mhz\"\n");
        let spec = Specification::parse(&text).unwrap();
        let error = Aims::new(&spec).err().unwrap().to_string();
        assert!(error.contains("row ugf has no min limit"), "{error}");
    }
}

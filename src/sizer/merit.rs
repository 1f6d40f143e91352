//! The figures that the search holds, each at its worst corner and on the
//! worse of the two RB models, and one number for how far they fall short.

use crate::equations::amplifier::SETTLING_BAND;
use crate::error::{Error, Result};
use crate::model::budget::{Budget, Current, I5_BUDGET};
use crate::model::corners::worst_of;
use crate::model::predict::{self, Prediction, Reference, PM_BUDGET};
use crate::model::reference::RbModel;
use crate::spec::{Row, Specification};

/// The search aims this far inside the rows, so that the netlist's own
/// parasitics and the tables' error do not eat the whole margin.
pub const UGF_AIM: f64 = 1.05;
pub const NOISE_AIM: f64 = 0.95;
pub const OFFSET_AIM: f64 = 0.95;
pub const GAIN_AIM_DB: f64 = 1.0;

/// A small step must settle to 0.1% within this many times a single pole's
/// time at the UGF row.
pub const SETTLE_FACTOR: f64 = 1.3;

/// The model's trip point of the start-up reads 21 to 28 mV below ngspice's
/// at tt and fs 125 C, because MS1's 0.42 um finger carries about twice the
/// current per um of the tables' 5 um one. The search holds nb this much
/// above the release margin as well.
pub const TRIP_ALLOWANCE: f64 = 0.03;

/// A named figure that the search holds, at its worst corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub what: String,
    pub corner: String,
    pub model: RbModel,
    pub reference: Reference,
    pub value: f64,
    pub unit: &'static str,
    /// Inside the aim when above zero, in the figure's unit
    pub margin: f64,
    /// A stretch row, aimed at but never a reason to refuse
    pub stretch: bool,
}

impl Worst {
    pub fn fails(&self) -> bool {
        self.margin < 0.0
    }

    /// One line for logs and refusals.
    pub fn describe(&self) -> String {
        format!("{} {:.3} {} at {} ({}, {})", self.what, self.value, self.unit, self.corner, self.model.name(), self.reference.name())
    }
}

/// Which rows the search holds and how hard.
#[derive(Clone)]
pub struct Aims<'a> {
    pub gain: &'a Row,
    pub ugf: &'a Row,
    pub pm: &'a Row,
    pub noise_100k: &'a Row,
    pub noise_1k: Option<&'a Row>,
    pub offset: &'a Row,
    pub supply: &'a Row,
    /// Aims held on the as-simulated model alone, because no change held
    /// them as built as well
    pub as_simulated: Vec<String>,
}

impl<'a> Aims<'a> {
    pub fn new(spec: &'a Specification) -> Result<Aims<'a>> {
        let need = |name: &str, min: bool| -> Result<&'a Row> {
            let row = spec.row(name)?;
            let limit = if min { row.min } else { row.max };
            match limit {
                None => Err(Error::Query(format!("row {name} has no {} limit for the sizer to hold", if min { "min" } else { "max" }))),
                Some(value) if !value.is_finite() || value <= 0.0 => {
                    Err(Error::Query(format!("row {name} has a {} limit of {value} {}, which no sizing can hold", if min { "min" } else { "max" }, row.unit)))
                }
                Some(_) => Ok(row),
            }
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
            as_simulated: Vec::new(),
        })
    }

    pub fn held_as_simulated(&self, what: &str) -> bool {
        self.as_simulated.iter().any(|name| name == what)
    }

    pub fn ugf_min(&self) -> f64 {
        self.ugf.min.unwrap_or_default()
    }

    pub fn supply_max(&self) -> f64 {
        self.supply.max.unwrap_or_default()
    }

    pub fn settle_aim_s(&self) -> f64 {
        settle_aim_s(self.ugf_min())
    }

    /// The phase-margin aim: the row or the budget with Rz 20% either way, whichever is higher.
    pub fn pm_aim(&self) -> f64 {
        PM_BUDGET.max(self.pm.min.unwrap_or_default())
    }
}

/// The small step's aim for a UGF row of `ugf_min_mhz`: SETTLE_FACTOR times
/// a single pole's settling into the step bench's band, ln(1/band) / (2 pi
/// UGF), rounded down to the ns as our own row states it (s).
pub fn settle_aim_s(ugf_min_mhz: f64) -> f64 {
    let single_pole_ns = SETTLING_BAND.recip().ln() / (2.0 * std::f64::consts::PI * ugf_min_mhz * 1e6) * 1e9;
    (SETTLE_FACTOR * single_pole_ns).floor() * 1e-9
}

/// Every figure that the search holds, each at its worst corner over both
/// RB models and every reference state, in the order in which they are mended.
pub fn worsts(aims: &Aims, predictions: &[Prediction], budgets: &[Budget]) -> Vec<Worst> {
    // The UGF at 3 sigma (I5 3 sigma low, less half its span over Rz 3 sigma
    // either way) and the small step are held as simulated, which is what
    // sign-off judges.
    let all: Vec<&Prediction> = predictions.iter().collect();
    let simulated: Vec<&Prediction> = predictions.iter().filter(|p| p.model == RbModel::AsSimulated).collect();
    let low: Vec<&Prediction> = simulated.iter().copied().filter(|p| p.ugf_3sigma_hz.is_some()).collect();
    let stepped: Vec<&Prediction> = simulated.iter().copied().filter(|p| p.settle_s.is_some()).collect();

    let mut list = Vec::new();
    let mut push = |what: &str, from: &[&Prediction], least: bool, unit: &'static str, figure: &dyn Fn(&Prediction) -> f64, margin: &dyn Fn(f64) -> f64, stretch: bool| {
        let from = if aims.held_as_simulated(what) { &simulated[..] } else { from };
        if let Some(p) = worst_of(from, least, |p| figure(p)) {
            let value = figure(p);
            list.push(Worst {
                what: what.into(),
                corner: p.corner.clone(),
                model: p.model,
                reference: p.reference,
                value,
                unit,
                margin: margin(value),
                stretch,
            });
        }
    };

    push("tail headroom", &all, true, "V", &|p| p.tail_headroom_margin(), &|v| v, false);
    push("pair headroom", &all, true, "V", &|p| p.pair_headroom(), &|v| v - predict::PAIR_HEADROOM, false);
    push("M12 headroom", &all, true, "V", &|p| p.bias.headroom12_margin(), &|v| v, false);
    push("start-up release", &all, true, "V", &|p| p.bias.release_margin(), &|v| v - TRIP_ALLOWANCE, false);
    let ugf_min = aims.ugf_min();
    push("ugf", &all, true, "MHz", &|p| p.figures.ugf_hz / 1e6, &|v| v - UGF_AIM * ugf_min, aims.ugf.stretch);
    push("ugf 3 sigma", &low, true, "MHz", &|p| p.ugf_3sigma_hz.unwrap_or_default() / 1e6, &|v| v - ugf_min, aims.ugf.stretch);

    let noise_max = aims.noise_100k.max.unwrap_or_default();
    push("noise_100k", &all, false, "nV/rtHz", &|p| p.en_100k * 1e9, &|v| NOISE_AIM * noise_max - v, aims.noise_100k.stretch);
    let offset_max = aims.offset.max.unwrap_or_default().min(-aims.offset.min.unwrap_or(f64::NEG_INFINITY));
    push("offset", &all, false, "mV", &|p| p.offset_worst() * 1e3, &|v| OFFSET_AIM * offset_max - v, aims.offset.stretch);
    let gain_min = aims.gain.min.unwrap_or_default();
    push("gain", &all, true, "dB", &|p| p.gain_db(), &|v| v - gain_min - GAIN_AIM_DB, aims.gain.stretch);
    let pm_aim = aims.pm_aim();
    push("pm", &all, true, "deg", &|p| p.pm_spread_deg, &|v| v - pm_aim, aims.pm.stretch);
    let settle_aim = aims.settle_aim_s() * 1e9;
    push("settle_small", &stepped, false, "ns", &|p| p.settle_s.unwrap_or_default() * 1e9, &|v| settle_aim - v, false);
    let supply_max = aims.supply_max();
    push("supply", &all, false, "uA", &|p| p.bias.supply * 1e6, &|v| supply_max - v, aims.supply.stretch);
    if let Some(row) = aims.noise_1k {
        let max = row.max.unwrap_or_default();
        push("noise_1k", &all, false, "nV/rtHz", &|p| p.en_1k * 1e9, &|v| max - v, row.stretch);
    }

    // I5's mismatch spread, from the budgets
    if let Some(b) = budgets.iter().max_by(|a, b| spread3(a).total_cmp(&spread3(b))) {
        let value = spread3(b);
        list.push(Worst {
            what: "I5 3 sigma".into(),
            corner: b.point.corner.clone(),
            model: b.point.model,
            reference: Reference::Nominal,
            value: 100.0 * value,
            unit: "%",
            margin: 100.0 * (I5_BUDGET - value),
            stretch: false,
        });
    }
    list
}

fn spread3(budget: &Budget) -> f64 {
    3.0 * budget.spread(Current::I5).relative()
}

/// How far the failing figures fall short, each against its own scale,
/// with the supply as a light pull towards less current.
pub fn merit(list: &[Worst]) -> f64 {
    let mut total = 0.0;
    for w in list {
        let scale = match w.unit {
            "V" => 0.1,
            "dB" | "deg" => 10.0,
            "%" => 10.0,
            _ => w.value.abs().max(1e-12),
        };
        if w.fails() {
            total += -w.margin / scale;
        }
        if w.what == "supply" {
            total += 1e-3 * w.value / (w.value + w.margin).max(1e-12);
        }
    }
    total
}

/// The binding figures that fail.
pub fn binding_failures(list: &[Worst]) -> Vec<&Worst> {
    list.iter().filter(|w| w.fails() && !w.stretch).collect()
}

/// The figure named `what`, if the list holds it.
pub fn named<'l>(list: &'l [Worst], what: &str) -> Option<&'l Worst> {
    list.iter().find(|w| w.what == what)
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(crate) fn worst(what: &str, value: f64, unit: &'static str, margin: f64) -> Worst {
        Worst {
            what: what.into(),
            corner: "tt".into(),
            model: RbModel::AsBuilt,
            reference: Reference::Nominal,
            value,
            unit,
            margin,
            stretch: false,
        }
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
    fn a_stretch_miss_is_not_binding() {
        let list = [Worst { stretch: true, ..worst("noise_1k", 104.6, "nV/rtHz", -4.6) }, worst("gain", 71.5, "dB", 0.5)];
        assert!(binding_failures(&list).is_empty());
        let list = [Worst { stretch: false, ..list[0].clone() }];
        assert_eq!(binding_failures(&list).len(), 1);
    }

    #[test]
    fn rows_without_the_limit_the_sizer_holds_are_refused() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/opamp.limits.toml");
        let text = std::fs::read_to_string(path).unwrap();
        let spec = Specification::parse(&text.replace("figure = \"loop.ugf_mhz\"\nmin = 15\n", "figure = \"loop.ugf_mhz\"\n")).unwrap();
        let error = Aims::new(&spec).err().unwrap().to_string();
        assert!(error.contains("row ugf has no min limit"), "{error}");

        // a supply row of 0 uA contradicts every sizing
        let spec = Specification::parse(&text.replace("max = 400", "max = 0")).unwrap();
        let error = Aims::new(&spec).err().unwrap().to_string();
        assert!(error.contains("row supply has a max limit of 0 uA"), "{error}");
    }
}

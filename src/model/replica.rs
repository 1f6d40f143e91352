//! The Rz replica at one corner, the spread of Rz gm6 from mismatch and the
//! pfet Rz option.

use super::bias::{check_finger, second_stage, settle, BiasPoint, Device, Part, Shifts};
use super::tables::CornerTables;
use crate::design::Design;
use crate::error::{Error, Result};
use crate::pdk::DeviceKind;
use crate::tables::Mismatch;

/// The lowest gate that a replica can hold above vss (V): its current sink
/// needs VDSsat plus margin, which we take as the M12 headroom row's floor.
pub const PFET_GATE_FLOOR: f64 = 0.2;

/// The pfet that the option of a pfet Rz would use.
pub(super) const PFET_RZ: DeviceKind = DeviceKind::Pfet01v8Lvt;

pub(super) struct Replica {
    pub(super) i12: f64,
    pub(super) vgs10: f64,
    pub(super) vgs11: f64,
    pub(super) vg9: f64,
    pub(super) vsdsat12: f64,
    pub(super) rz: f64,
}

/// M12 into M11 over M10, which sets the gate of M9, and M9 in triode with
/// its source at X = VGS6.
pub(super) fn replica(design: &Design, tables: &CornerTables, vsg8: f64, vgs6: f64, shifts: &Shifts) -> Result<Replica> {
    let name = tables.corner.name.as_str();
    let vdd = tables.corner.vdd;
    let b = &design.bias;
    let m12 = Device::new("M12", b.m12, tables, shifts.of(Part::M12))?;
    let m10 = Device::new("M10", b.m10, tables, shifts.of(Part::M10))?;
    let m11 = Device::new("M11", b.m11, tables, shifts.of(Part::M11))?;
    let (mut i12, mut vgs10, mut vgs11) = (0.0, 0.0, 0.0);
    let vg9 = settle(1.2, "M12, M11 and M10", name, |vg9| {
        i12 = m12.current(vsg8, vdd - vg9, 0.0)?;
        vgs10 = m10.diode(i12, 0.0)?.0;
        vgs11 = m11.diode(i12, vgs10)?.0;
        Ok(vgs10 + vgs11)
    })?;
    let vsdsat12 = m12.at(vsg8, vdd - vg9, 0.0)?.vdsat;

    // a higher threshold of M9 takes as much off its gate drive
    check_finger("M9", &design.m9)?;
    let triode = tables.triode(design.m9.kind())?;
    let (gds0_w, _) = triode
        .conductance(vg9 - vgs6 - shifts.of(Part::M9), design.m9.length_um(), vgs6)
        .map_err(|e| Error::Query(format!("corner {name}, M9 ({}): {e}", design.m9.describe())))?;
    Ok(Replica { i12, vgs10, vgs11, vg9, vsdsat12, rz: 1.0 / (gds0_w * design.m9.width_um()) })
}

/// Relative sigma of Rz gm6 from mismatch: each part moved by its own sigma
/// either way from M8's gate at `point`, the changes of ln(Rz gm6) added in
/// quadrature. M6 sets X, which is M9's source, M10 and M11 set M9's gate,
/// and M7 and M12 move I7 against I12, which the replica needs in a fixed ratio.
pub fn rz_sigma(design: &Design, mismatch: &Mismatch, corner: &CornerTables, point: &BiasPoint) -> Result<f64> {
    let rz_gm6 = |shifts: &Shifts| -> Result<f64> {
        let stage = second_stage(design, corner, point.vsg8, shifts)?;
        Ok(replica(design, corner, point.vsg8, stage.vgs6, shifts)?.rz * stage.gm6)
    };
    let mut sum = 0.0;
    for part in [Part::M6, Part::M9, Part::M10, Part::M11, Part::M7, Part::M12] {
        let Some(group) = part.group(design) else { continue };
        let sigma = mismatch.sigma_vt(group.device(), group.width_um(), group.length_um())?;
        let up = rz_gm6(&Shifts::one(part, sigma))?;
        let down = rz_gm6(&Shifts::one(part, -sigma))?;
        sum += ((up.ln() - down.ln()) / 2.0).powi(2);
    }
    Ok(sum.sqrt())
}

/// A pfet_01v8_lvt M9 of M9's width and length, its n-well on its own source
/// (the kindest case), set to the Rz that the nfet gives at this corner.
#[derive(Clone, Debug, PartialEq)]
pub struct PfetRz {
    pub corner: String,
    pub rz: f64,
    /// The source of M9, at X (V)
    pub source: f64,
    /// The source-gate voltage that the pfet needs, or None above the table
    pub vsg: Option<f64>,
}

impl PfetRz {
    /// The gate voltage that the pfet needs (V), or None where it needs more
    /// VSG than the table holds.
    pub fn gate(&self) -> Option<f64> {
        self.vsg.map(|vsg| self.source - vsg)
    }

    /// How far the needed gate lies below the floor that a replica can hold
    /// (V); above zero refuses. None where the pfet cannot reach Rz at all.
    pub fn shortfall(&self) -> Option<f64> {
        self.gate().map(|gate| PFET_GATE_FLOOR - gate)
    }
}

pub fn pfet_rz(design: &Design, tables: &CornerTables, point: &BiasPoint) -> Result<PfetRz> {
    let triode = tables.triode(PFET_RZ)?;
    let m9 = &design.m9;
    let gds0_w = 1.0 / (point.rz * m9.width_um());
    let vsg = match triode.vgs_at_conductance(gds0_w, m9.length_um(), 0.0) {
        Ok(vsg) => Some(vsg),
        Err(Error::OutsideTable { value, max, .. }) if value > max => None,
        Err(e) => return Err(e),
    };
    Ok(PfetRz { corner: point.corner.clone(), rz: point.rz, source: point.vgs6, vsg })
}

/// Refuses the pfet Rz, naming the corner where it falls furthest short.
pub fn refuse_pfet_rz(options: &[PfetRz]) -> Result<()> {
    let worst = options.iter().max_by(|a, b| {
        let key = |o: &PfetRz| o.shortfall().unwrap_or(f64::INFINITY);
        key(a).total_cmp(&key(b))
    });
    let Some(worst) = worst else {
        return Err(Error::Query("no corner to judge the pfet Rz at".into()));
    };
    let reason = match (worst.gate(), worst.shortfall()) {
        (Some(gate), Some(shortfall)) if shortfall > 0.0 => format!(
            "needs its gate at {:.3} V at corner {}, {:.3} V below the {:.2} V that a replica can hold above vss",
            gate, worst.corner, shortfall, PFET_GATE_FLOOR
        ),
        (None, _) => format!(
            "cannot reach Rz = {:.0} ohm at corner {} with any source-gate voltage in the table",
            worst.rz, worst.corner
        ),
        _ => return Ok(()),
    };
    Err(Error::Refused(format!("a pfet_01v8_lvt Rz {reason}")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn option(corner: &str, source: f64, vsg: Option<f64>) -> PfetRz {
        PfetRz { corner: corner.into(), rz: 3000.0, source, vsg }
    }

    #[test]
    fn pfet_refusal_names_the_worst_corner_either_order() {
        let near = option("tt", 0.55, Some(0.60));
        let far = option("sf_hot", 0.53, Some(1.20));
        for options in [[near.clone(), far.clone()], [far.clone(), near.clone()]] {
            let message = refuse_pfet_rz(&options).unwrap_err().to_string();
            assert!(message.contains("corner sf_hot") && message.contains("-0.670 V"), "{message}");
        }

        // a corner where the pfet cannot reach Rz at all is the worst
        let beyond = option("ss_cold", 0.59, None);
        for options in [[far.clone(), beyond.clone()], [beyond, far]] {
            assert!(refuse_pfet_rz(&options).unwrap_err().to_string().contains("ss_cold"));
        }

        // a gate just above the floor holds, just below refuses
        assert!(refuse_pfet_rz(&[option("tt", 0.6, Some(0.3999))]).is_ok());
        assert!(refuse_pfet_rz(&[option("tt", 0.6, Some(0.4001))]).is_err());
        assert!(refuse_pfet_rz(&[]).is_err());
    }
}

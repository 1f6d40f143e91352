//! The nulling resistor as a triode MOSFET: the gate drive of the Improving
//! OP-AMP Phase Margin Tutorial (section 5), its diode chain, and the replica
//! ratio that holds Rz gm6 when M9 is an nfet fed from M11.

use super::positive;
use crate::error::Result;

/// Square-law triode resistance at VDS = 0: 1 / (KP W/L (VGS - VT)).
pub fn square_law_triode_ohm(kp: f64, w_over_l: f64, overdrive: f64) -> Result<f64> {
    let conductance =
        positive("KP", kp, "A/V^2")? * positive("W/L", w_over_l, "")? * positive("VGS - VT", overdrive, "V")?;
    Ok(1.0 / conductance)
}

/// The tutorial's gate drive for a triode Rz: 1 / (KP W/L Rz) + |VT|.
pub fn square_law_triode_gate_drive_v(rz: f64, kp: f64, w_over_l: f64, vt_abs: f64) -> Result<f64> {
    let overdrive = 1.0 / (positive("KP", kp, "A/V^2")? * positive("W/L", w_over_l, "")? * positive("Rz", rz, "ohm")?);
    Ok(overdrive + positive("|VT|", vt_abs, "V")?)
}

/// W/L of a saturated diode that drops `vgs` at `id`, from the tutorial's
/// printed rearrangement W/L = KP (VGS + VT)^2 / (2 ID). This does not invert
/// VGS = VT + sqrt(2 ID L / (KP W)), which is why it is kept apart from
/// [`square_law_diode_w_over_l`].
pub fn tutorial_diode_w_over_l(vgs: f64, id: f64, kp: f64, vt_abs: f64) -> Result<f64> {
    let sum = positive("VGS", vgs, "V")? + positive("|VT|", vt_abs, "V")?;
    Ok(positive("KP", kp, "A/V^2")? * sum * sum / (2.0 * positive("ID", id, "A")?))
}

/// W/L of a saturated diode that drops `vgs` at `id` in square law:
/// 2 ID / (KP (VGS - VT)^2).
pub fn square_law_diode_w_over_l(vgs: f64, id: f64, kp: f64, vt_abs: f64) -> Result<f64> {
    let overdrive = positive("VGS - |VT|", positive("VGS", vgs, "V")? - positive("|VT|", vt_abs, "V")?, "V")?;
    Ok(2.0 * positive("ID", id, "A")? / (positive("KP", kp, "A/V^2")? * overdrive * overdrive))
}

/// Rz gm6 of the nfet replica in square law, with M11 a saturated copy of M9
/// at the same VGS and `current_ratio` = I11 / I6:
/// (W/L)11 / (W/L)9 * sqrt((W/L)6 / ((W/L)11 r)).
pub fn square_law_replica_rz_gm6(wl9: f64, wl11: f64, wl6: f64, current_ratio: f64) -> Result<f64> {
    let wl9 = positive("(W/L)9", wl9, "")?;
    let wl11 = positive("(W/L)11", wl11, "")?;
    let wl6 = positive("(W/L)6", wl6, "")?;
    let ratio = positive("I11/I6", current_ratio, "")?;
    Ok(wl11 / wl9 * (wl6 / (wl11 * ratio)).sqrt())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::equations::off;
    use crate::error::Error;

    const KP: f64 = 15.035e-6;
    const VTP: f64 = 0.8889;

    #[test]
    fn tutorial_gate_drive() {
        let vgs = square_law_triode_gate_drive_v(122e3, KP, 1.0, VTP).unwrap();
        println!("gate drive for 122 kOhm: {vgs:.4} V (the tutorial prints 1.43 V)");
        assert!(off(vgs, 1.43) < 0.01, "{vgs}");

        // and back: that drive gives the same Rz
        let rz = square_law_triode_ohm(KP, 1.0, vgs - VTP).unwrap();
        assert!(off(rz, 122e3) < 1e-12, "{rz}");
    }

    #[test]
    fn tutorial_diode_chain_printed_not_gated() {
        // section 5: 1.43 V for M11 and 5.79 V for M12 at 10 uA, where the
        // tutorial prints W/L of 9 and 0.11
        println!("{:>6} {:>10} {:>16} {:>16}", "VGS", "tutorial", "printed formula", "square law");
        for (vgs, printed) in [(1.43, 9.0), (5.79, 0.11)] {
            let formula = tutorial_diode_w_over_l(vgs, 10e-6, KP, 0.889).unwrap();
            let inverse = square_law_diode_w_over_l(vgs, 10e-6, KP, 0.889).unwrap();
            println!("{vgs:>6.2} {printed:>10.2} {formula:>16.3} {inverse:>16.4}");
        }
    }

    #[test]
    fn square_law_diode_round_trip() {
        let w_over_l = square_law_diode_w_over_l(1.2, 10e-6, KP, VTP).unwrap();
        let vgs = VTP + (2.0 * 10e-6 / (KP * w_over_l)).sqrt();
        assert!(off(vgs, 1.2) < 1e-12, "{vgs}");
        assert!(matches!(
            square_law_diode_w_over_l(0.8, 10e-6, KP, VTP),
            Err(Error::Argument { what: "VGS - |VT|", .. })
        ));
    }

    #[test]
    fn replica_ratio_matches_the_devices() {
        // M9 in triode at the VGS of M11, with M11 and M6 saturated on their own currents
        let (kp, wl6, wl9, wl11, i6, i11): (f64, f64, f64, f64, f64, f64) = (200e-6, 40.0, 2.0, 5.0, 100e-6, 10e-6);
        let gm6 = (2.0 * kp * wl6 * i6).sqrt();
        let overdrive11 = (2.0 * i11 / (kp * wl11)).sqrt();
        let rz = square_law_triode_ohm(kp, wl9, overdrive11).unwrap();
        let ratio = square_law_replica_rz_gm6(wl9, wl11, wl6, i11 / i6).unwrap();
        assert!(off(ratio, rz * gm6) < 1e-12, "{ratio} against {}", rz * gm6);

        // a wider M9 lowers Rz gm6 and more current in M11 lowers it by the square root
        assert!(off(square_law_replica_rz_gm6(2.0 * wl9, wl11, wl6, i11 / i6).unwrap(), ratio / 2.0) < 1e-12);
        assert!(off(square_law_replica_rz_gm6(wl9, wl11, wl6, 4.0 * i11 / i6).unwrap(), ratio / 2.0) < 1e-12);
    }

    #[test]
    fn bad_arguments_refused() {
        assert!(matches!(square_law_triode_gate_drive_v(0.0, KP, 1.0, VTP), Err(Error::Argument { what: "Rz", .. })));
        assert!(matches!(
            square_law_triode_gate_drive_v(1e3, f64::NAN, 1.0, VTP),
            Err(Error::Argument { what: "KP", .. })
        ));
        assert!(matches!(square_law_triode_ohm(KP, 1.0, -0.1), Err(Error::Argument { .. })));
        assert!(matches!(square_law_replica_rz_gm6(1.0, 1.0, 1.0, 0.0), Err(Error::Argument { what: "I11/I6", .. })));
    }
}

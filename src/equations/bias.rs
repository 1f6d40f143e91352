//! The constant-gm reference: a beta multiplier with MB2 K times wider than
//! MB1 and RB in MB2's source.

use super::positive;
use crate::error::{Error, Result};

const BOLTZMANN: f64 = 1.380_649e-23;
const CHARGE: f64 = 1.602_176_634e-19;
const ZERO_CELSIUS: f64 = 273.15;

/// kT/q at `temp_c`.
pub fn thermal_voltage_v(temp_c: f64) -> Result<f64> {
    let kelvin = temp_c + ZERO_CELSIUS;
    if !kelvin.is_finite() || kelvin <= 0.0 {
        return Err(Error::Argument {
            what: "temperature",
            value: temp_c,
            unit: "C",
            rule: "must be above absolute zero",
        });
    }
    Ok(BOLTZMANN * kelvin / CHARGE)
}

fn ratio_ln(k: f64) -> Result<f64> {
    if !(k.is_finite() && k > 1.0) {
        return Err(Error::Argument { what: "K", value: k, unit: "", rule: "must be above 1" });
    }
    Ok(k.ln())
}

/// Current of the beta multiplier in weak inversion: n UT ln(K) / RB.
pub fn beta_multiplier_weak_current_a(k: f64, n: f64, temp_c: f64, rb: f64) -> Result<f64> {
    let slope = positive("n", n, "")?;
    Ok(slope * thermal_voltage_v(temp_c)? * ratio_ln(k)? / positive("RB", rb, "ohm")?)
}

/// gm of MB1 in weak inversion: I / (n UT) = ln(K) / RB, free of n and T.
pub fn beta_multiplier_weak_gm_s(k: f64, rb: f64) -> Result<f64> {
    Ok(ratio_ln(k)? / positive("RB", rb, "ohm")?)
}

/// gm of MB1 in strong inversion (square law): (2 / RB) (1 - 1/sqrt(K)).
pub fn beta_multiplier_square_law_gm_s(k: f64, rb: f64) -> Result<f64> {
    ratio_ln(k)?;
    Ok(2.0 / positive("RB", rb, "ohm")? * (1.0 - 1.0 / k.sqrt()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::equations::off;

    #[test]
    fn thermal_voltage_by_hand() {
        assert!(off(thermal_voltage_v(27.0).unwrap(), 0.025_865) < 1e-4);
        assert!(off(thermal_voltage_v(-40.0).unwrap(), 0.020_092) < 1e-4);
        assert!(thermal_voltage_v(-273.15).is_err());
        assert!(thermal_voltage_v(f64::NAN).is_err());
    }

    #[test]
    fn weak_inversion_current_by_hand() {
        // n UT ln 4 at -40 C with n = 1.3 is 36.2 mV across RB
        let rb = 100e3;
        let current = beta_multiplier_weak_current_a(4.0, 1.3, -40.0, rb).unwrap();
        assert!(off(current * rb, 0.036_21) < 1e-3, "{}", current * rb);

        // gm = I / (n UT), and it goes as T while the current's RB holds still
        let gm = beta_multiplier_weak_gm_s(4.0, rb).unwrap();
        assert!(off(gm, current / (1.3 * thermal_voltage_v(-40.0).unwrap())) < 1e-12);
        let hot = beta_multiplier_weak_current_a(4.0, 1.3, 125.0, rb).unwrap();
        assert!(off(hot / current, (125.0 + 273.15) / (-40.0 + 273.15)) < 1e-12);
    }

    #[test]
    fn square_law_gm_is_one_over_rb_at_k_four() {
        assert!(off(beta_multiplier_square_law_gm_s(4.0, 20e3).unwrap(), 1.0 / 20e3) < 1e-12);
    }

    #[test]
    fn bad_arguments_refused() {
        assert!(matches!(beta_multiplier_weak_gm_s(1.0, 1e3), Err(Error::Argument { what: "K", .. })));
        assert!(matches!(beta_multiplier_weak_gm_s(4.0, 0.0), Err(Error::Argument { what: "RB", .. })));
        assert!(matches!(beta_multiplier_weak_current_a(4.0, 0.0, 27.0, 1e3), Err(Error::Argument { what: "n", .. })));
        assert!(matches!(beta_multiplier_square_law_gm_s(f64::NAN, 1e3), Err(Error::Argument { what: "K", .. })));
    }
}

//! First-order figures of the two-stage amplifier: a pfet pair M1 and M2 on
//! the mirror M3 and M4, then M6 on the current source M7.

use super::{non_negative, positive, TWO_PI};
use crate::error::Result;

/// gm1 gm6 / ((gds2 + gds4) (gds6 + gds7)), as a ratio.
pub fn dc_gain(gm1: f64, g_first: f64, gm6: f64, g_second: f64) -> Result<f64> {
    let first = positive("gm1", gm1, "S")? / positive("gds2 + gds4", g_first, "S")?;
    let second = positive("gm6", gm6, "S")? / positive("gds6 + gds7", g_second, "S")?;
    Ok(first * second)
}

/// gm1 / (2 pi Cc).
pub fn ugf_hz(gm1: f64, cc: f64) -> Result<f64> {
    Ok(positive("gm1", gm1, "S")? / (TWO_PI * positive("Cc", cc, "F")?))
}

/// I5 / Cc, the slew rate that the tail current sets at X.
pub fn slew_rate_v_per_s(i5: f64, cc: f64) -> Result<f64> {
    Ok(positive("I5", i5, "A")? / positive("Cc", cc, "F")?)
}

/// Input-referred voltage noise density, sqrt(2 (S1 + S3)) / gm1, from the
/// drain current noise densities (A^2/Hz) of one pair device and one mirror
/// device.
pub fn input_noise_v_per_rthz(s_pair: f64, s_mirror: f64, gm1: f64) -> Result<f64> {
    let sum = non_negative("S1", s_pair, "A^2/Hz")? + non_negative("S3", s_mirror, "A^2/Hz")?;
    Ok((2.0 * sum).sqrt() / positive("gm1", gm1, "S")?)
}

/// Sigma of the input offset from the threshold sigmas of M1 to M4, the
/// mirror's taken to the input by gm3/gm1.
pub fn offset_sigma_v(sigma_vt: [f64; 4], gm3: f64, gm1: f64) -> Result<f64> {
    let [m1, m2, m3, m4] = sigma_vt;
    let pair = non_negative("sigma VT1", m1, "V")?.hypot(non_negative("sigma VT2", m2, "V")?);
    let mirror = non_negative("sigma VT3", m3, "V")?.hypot(non_negative("sigma VT4", m4, "V")?);
    let scale = positive("gm3", gm3, "S")? / positive("gm1", gm1, "S")?;
    Ok(pair.hypot(scale * mirror))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::equations::off;
    use crate::error::Error;

    #[test]
    fn hand_values() {
        // 200 times 45 is 9000, 79.1 dB
        let gain = dc_gain(300e-6, 1.5e-6, 1.8e-3, 40e-6).unwrap();
        assert!(off(gain, 9000.0) < 1e-12, "{gain}");
        assert!(off(ugf_hz(300e-6, 2e-12).unwrap(), 23.873e6) < 1e-4);
        assert!(off(slew_rate_v_per_s(20e-6, 2e-12).unwrap(), 10e6) < 1e-12);
    }

    #[test]
    fn noise_by_hand() {
        // 1.6e-24 A^2/Hz on each side at gm1 = 300 uS is 8.43 nV/rtHz
        let s = 1.6e-24;
        let en = input_noise_v_per_rthz(s, s, 300e-6).unwrap();
        assert!(off(en, (4.0 * s).sqrt() / 300e-6) < 1e-12);
        assert!(off(en, 8.433e-9) < 1e-3, "{en}");

        // half the drain noise is the pair's alone
        assert!(off(input_noise_v_per_rthz(s, 0.0, 300e-6).unwrap(), en / 2f64.sqrt()) < 1e-12);
    }

    #[test]
    fn offset_scales_the_mirror_by_gm3_over_gm1() {
        let sigma = offset_sigma_v([1e-3, 1e-3, 2e-3, 2e-3], 150e-6, 300e-6).unwrap();
        // sqrt(2) mV from the pair and sqrt(2) * 2 mV / 2 from the mirror
        assert!(off(sigma, 2e-3) < 1e-12, "{sigma}");

        // unequal devices in both orders give the same figure
        let ab = offset_sigma_v([1e-3, 3e-3, 2e-3, 4e-3], 150e-6, 300e-6).unwrap();
        let ba = offset_sigma_v([3e-3, 1e-3, 4e-3, 2e-3], 150e-6, 300e-6).unwrap();
        assert_eq!(ab, ba);
        assert!(ab > sigma);
    }

    #[test]
    fn bad_arguments_refused() {
        assert!(matches!(ugf_hz(0.0, 1e-12), Err(Error::Argument { what: "gm1", .. })));
        assert!(matches!(ugf_hz(1e-3, 0.0), Err(Error::Argument { what: "Cc", .. })));
        assert!(matches!(dc_gain(1e-3, 0.0, 1e-3, 1e-6), Err(Error::Argument { what: "gds2 + gds4", .. })));
        assert!(matches!(slew_rate_v_per_s(f64::NAN, 1e-12), Err(Error::Argument { what: "I5", .. })));
        assert!(matches!(input_noise_v_per_rthz(-1e-24, 0.0, 1e-3), Err(Error::Argument { what: "S1", .. })));
        assert!(matches!(offset_sigma_v([0.0, 0.0, f64::NAN, 0.0], 1e-4, 1e-4), Err(Error::Argument { .. })));
    }
}

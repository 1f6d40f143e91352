use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("unknown kit '{0}': the catalogue holds sky130 only")]
    UnknownKit(String),

    #[error("unknown device '{name}' in kit {kit}")]
    UnknownDevice { name: String, kit: String },

    #[error("{device}: {what} = {value_um} um is off the {grid_nm} nm grid")]
    OffGrid { device: String, what: &'static str, value_um: f64, grid_nm: i64 },

    #[error("{device}: {what} = {value_um} um is not a positive length")]
    NotPositive { device: String, what: &'static str, value_um: f64 },

    #[error("{device}: {what} = {value_um} um is below the kit's minimum of {min_um} um")]
    BelowMinimum { device: String, what: &'static str, value_um: f64, min_um: f64 },

    #[error("{device}: {what} = {value_um} um is above the kit's maximum of {max_um} um")]
    AboveMaximum { device: String, what: &'static str, value_um: f64, max_um: f64 },

    #[error("{device} is not a MOS device")]
    NotMos { device: String },

    #[error("{device} is not a {wanted}")]
    WrongKind { device: String, wanted: &'static str },

    #[error("{device}: {what} = {value_um} um is not a width that the kit draws ({allowed})")]
    NotKitWidth { device: String, what: &'static str, value_um: f64, allowed: String },

    #[error("invalid cell geometry: {0}")]
    Geometry(String),

    #[error("cannot read {path}: {source}")]
    Read { path: PathBuf, source: std::io::Error },

    #[error("cannot parse {path}: {message}")]
    Parse { path: PathBuf, message: String },

    #[error("cannot write {path}: {message}")]
    Write { path: PathBuf, message: String },

    #[error("{path}, line {line}: {message}")]
    Table { path: PathBuf, line: usize, message: String },

    #[error("{path}: {what} = {} {unit} is outside the table's {} to {} {unit}{note}", g(.value), g(.min), g(.max))]
    OutsideTable { path: PathBuf, what: &'static str, value: f64, unit: &'static str, min: f64, max: f64, note: String },

    #[error("{path}: {what} = {} {unit} is not one of the table's values ({values} {unit}); {reason}", g(.value))]
    NotOnAxis { path: PathBuf, what: &'static str, value: f64, unit: &'static str, values: String, reason: &'static str },

    #[error(
        "{path}: gm/ID = {} 1/V is within {margin_percent}% of the top of its branch ({} 1/V at {curve}), \
         where gm/ID is too flat to fix VGS; a lookup by gm/ID takes {} to {} 1/V there, and a lookup \
         by ID/W serves weak and moderate inversion",
        g(.value),
        g(.top),
        g(.bottom),
        g(.limit)
    )]
    FlatGmId { path: PathBuf, value: f64, top: f64, bottom: f64, limit: f64, margin_percent: f64, curve: String },

    #[error("{path}: the table has no {what} {value}")]
    NotInTable { path: PathBuf, what: &'static str, value: String },

    #[error("invalid query: {0}")]
    Query(String),

    #[error("{what} = {value} {unit} {rule}")]
    Argument { what: &'static str, value: f64, unit: &'static str, rule: &'static str },

    #[error("values: {0}")]
    Values(String),

    #[error("simulation: {0}")]
    Simulation(String),

    #[error("loop model: {0}")]
    Loop(String),

    #[error("corner {corner}: {what} did not converge in {steps} steps")]
    NoConvergence { what: String, corner: String, steps: usize },

    #[error("refused: {0}")]
    Refused(String),

    #[error("corner {corner}: MS2 sinks {hold_ua:.3} uA at its floor, less than the {leak_ua:.3} uA of MS1, so the start-up stays on")]
    StartupOn { corner: String, hold_ua: f64, leak_ua: f64 },
}

pub type Result<T> = std::result::Result<T, Error>;

/// A number in six significant digits at most, as %g writes it.
fn g(value: &f64) -> String {
    let value = *value;
    if value == 0.0 || !value.is_finite() {
        return value.to_string();
    }
    let trim = |digits: &str| -> String {
        if digits.contains('.') {
            digits.trim_end_matches('0').trim_end_matches('.').to_string()
        } else {
            digits.to_string()
        }
    };
    let exponent = value.abs().log10().floor() as i32;
    if (-4..6).contains(&exponent) {
        trim(&format!("{:.*}", (5 - exponent).max(0) as usize, value))
    } else {
        let text = format!("{value:.5e}");
        let (mantissa, exponent) = text.split_once('e').expect("an exponent");
        format!("{}e{exponent}", trim(mantissa))
    }
}

#[cfg(test)]
mod tests {
    use super::g;

    #[test]
    fn six_significant_digits() {
        assert_eq!(g(&28.700000000000003), "28.7");
        assert_eq!(g(&9.999999999999982e-9), "1e-8");
        assert_eq!(g(&1.001e-5), "1.001e-5");
        assert_eq!(g(&-0.001), "-0.001");
        assert_eq!(g(&123456.7), "123457");
        assert_eq!(g(&1234567.0), "1.23457e6");
        assert_eq!(g(&0.0), "0");
        assert_eq!(g(&f64::NAN), "NaN");
        assert_eq!(g(&19.001), "19.001");
    }
}

use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("unknown kit '{0}': the catalogue holds sky130 only")]
    UnknownKit(String),

    #[error("unknown device '{name}' in kit {kit}")]
    UnknownDevice { name: String, kit: String },

    #[error("{device}: {what} = {value_um} um is off the {grid_nm} nm grid")]
    OffGrid { device: String, what: &'static str, value_um: f64, grid_nm: i64 },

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

    #[error("{path}: {what} = {value} {unit} is outside the table's {min} to {max} {unit}{note}")]
    OutsideTable { path: PathBuf, what: &'static str, value: f64, unit: &'static str, min: f64, max: f64, note: String },

    #[error("{path}: the table has no {what} {value}")]
    NotInTable { path: PathBuf, what: &'static str, value: String },

    #[error("invalid query: {0}")]
    Query(String),

    #[error("{what} = {value} {unit} {rule}")]
    Argument { what: &'static str, value: f64, unit: &'static str, rule: &'static str },

    #[error("loop model: {0}")]
    Loop(String),
}

pub type Result<T> = std::result::Result<T, Error>;

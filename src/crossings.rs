//! The worst corner of each row from the values.csv files of a signoff run.

use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::spec::{Row, Specification};

const HEADER: &str = "row,where,value,unit,netlist";

/// One line of a values.csv file.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub corner: String,
    /// "3sigma of 40 samples" on a mismatch row's line, none on a nominal one
    pub statistic: Option<String>,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
    pub path: PathBuf,
    pub line: usize,
}

pub fn read(path: &Path) -> Result<Vec<Value>> {
    let text = std::fs::read_to_string(path).map_err(|source| Error::Read { path: path.to_path_buf(), source })?;
    parse(&text, path)
}

/// The lines of a values file whose text is `text`, with `path` for messages.
pub fn parse(text: &str, path: &Path) -> Result<Vec<Value>> {
    let fail = |line: usize, message: String| Error::Table { path: path.to_path_buf(), line, message };
    let mut lines = text.lines().enumerate().map(|(i, line)| (i + 1, line));
    match lines.next() {
        None => return Err(fail(1, format!("empty file, with no header {HEADER}"))),
        Some((_, header)) if header != HEADER => return Err(fail(1, format!("header '{header}' is not {HEADER}"))),
        Some(_) => {}
    }

    let mut values = Vec::new();
    for (line, text) in lines {
        let fields = split(text).map_err(|message| fail(line, message))?;
        let [row, place, value, unit, netlist] = fields.as_slice() else {
            return Err(fail(line, format!("{} fields where the header has 5", fields.len())));
        };
        if row.is_empty() || place.is_empty() {
            return Err(fail(line, "no row or no corner".into()));
        }
        let value = match value.parse::<f64>() {
            Ok(number) if number.is_finite() => number,
            _ => return Err(fail(line, format!("value '{value}' is not a finite number"))),
        };

        // a mismatch row's place reads "ff_hot, 3sigma of 40 samples"
        let (corner, statistic) = match place.split_once(',') {
            Some((corner, rest)) if rest.contains(" of ") && rest.ends_with(" samples") => (corner.trim(), Some(rest.trim().to_string())),
            _ => (place.as_str(), None),
        };
        values.push(Value {
            row: row.clone(),
            corner: corner.into(),
            statistic,
            value,
            unit: unit.clone(),
            netlist: netlist.clone(),
            path: path.to_path_buf(),
            line,
        });
    }
    Ok(values)
}

/// The fields of one line. A field in double quotes may hold commas, and a
/// doubled quote inside it stands for one quote.
fn split(line: &str) -> std::result::Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut chars = line.chars().peekable();
    loop {
        let mut field = String::new();
        if chars.peek() == Some(&'"') {
            chars.next();
            loop {
                match chars.next() {
                    None => return Err("a quoted field is not closed".into()),
                    Some('"') if chars.peek() == Some(&'"') => {
                        chars.next();
                        field.push('"');
                    }
                    Some('"') => break,
                    Some(c) => field.push(c),
                }
            }
            if let Some(&c) = chars.peek() {
                if c != ',' {
                    return Err(format!("'{c}' after a quoted field"));
                }
            }
        } else {
            while let Some(&c) = chars.peek() {
                if c == ',' {
                    break;
                }
                field.push(c);
                chars.next();
            }
        }
        fields.push(field);
        if chars.next().is_none() {
            return Ok(fields);
        }
    }
}

/// The value of `row` at each corner of `spec`, in the configuration's order.
/// Lines of a row with samples that give a statistic are skipped.
pub fn by_corner(spec: &Specification, row: &Row, values: &[Value]) -> Result<Vec<f64>> {
    let mut found: Vec<Option<&Value>> = vec![None; spec.corners.len()];
    for value in values.iter().filter(|value| value.row == row.name) {
        let fail = |message: String| Error::Table { path: value.path.clone(), line: value.line, message };
        if let Some(statistic) = &value.statistic {
            if row.samples.is_some() {
                continue;
            }
            return Err(fail(format!("row {} takes no samples, and this line gives {statistic}", row.name)));
        }
        let Some(k) = spec.corners.iter().position(|corner| corner.name == value.corner) else {
            return Err(fail(format!("corner {} is not a corner of the configuration", value.corner)));
        };
        if value.unit != row.unit {
            return Err(fail(format!("row {} in unit '{}', where the configuration has '{}'", row.name, value.unit, row.unit)));
        }
        if let Some(first) = found[k] {
            let first = format!("{}, line {}", first.path.display(), first.line);
            return Err(fail(format!("row {} at {} is given a second time, first in {first}", row.name, value.corner)));
        }
        found[k] = Some(value);
    }

    let mut files: Vec<String> = Vec::new();
    for value in values {
        let file = value.path.display().to_string();
        if !files.contains(&file) {
            files.push(file);
        }
    }
    spec.corners
        .iter()
        .zip(found)
        .map(|(corner, value)| {
            value.map(|value| value.value).ok_or_else(|| {
                Error::Values(format!("row {} has no value at corner {} in {}", row.name, corner.name, files.join(", ")))
            })
        })
        .collect()
}

/// The corner where `row` has the least margin to its limits, and the value
/// there. On a tie the corner that comes first in the configuration wins.
pub fn worst(spec: &Specification, row: &Row, values: &[Value]) -> Result<(String, f64)> {
    let at = by_corner(spec, row, values)?;
    let k = worst_index(row, &at)?;
    Ok((spec.corners[k].name.clone(), at[k]))
}

fn worst_index(row: &Row, at: &[f64]) -> Result<usize> {
    if row.min.is_none() && row.max.is_none() {
        return Err(Error::Query(format!("row {} has no limit, so no corner is its worst", row.name)));
    }
    let mut worst = 0;
    for (k, &value) in at.iter().enumerate() {
        if row.margin(value) < row.margin(at[worst]) {
            worst = k;
        }
    }
    Ok(worst)
}

/// The study in Markdown: the named rows at every corner, the worst corner of
/// each, where each mismatch row of the same figures sits, and the misses.
pub fn report(spec: &Specification, names: &[String], values: &[Value]) -> Result<String> {
    let mut rows: Vec<&Row> = Vec::new();
    for name in names {
        let row = spec.row(name)?;
        if rows.iter().any(|other| other.name == row.name) {
            return Err(Error::Query(format!("row {name} is asked for twice")));
        }
        rows.push(row);
    }
    let mut table: Vec<Vec<f64>> = Vec::new();
    let mut worsts: Vec<usize> = Vec::new();
    for row in &rows {
        let at = by_corner(spec, row, values)?;
        worsts.push(worst_index(row, &at)?);
        table.push(at);
    }
    let with_unit = |value: f64, row: &Row| if row.unit.is_empty() { figure(value) } else { format!("{} {}", figure(value), row.unit) };
    let judged = |text: String, value: f64, row: &Row| if row.margin(value) < 0.0 { format!("{text} (miss)") } else { text };
    let mut out = String::new();

    // every corner
    out.push_str("## Corners\n\n| Corner | Process | Temp (C) | Passives |");
    for row in &rows {
        if row.unit.is_empty() {
            out.push_str(&format!(" {} |", row.name));
        } else {
            out.push_str(&format!(" {} ({}) |", row.name, row.unit));
        }
    }
    out.push_str(&format!("\n|{}\n", "---|".repeat(4 + rows.len())));
    for (k, corner) in spec.corners.iter().enumerate() {
        let passives = if corner.res == corner.cap { corner.res.clone() } else { format!("res {}, cap {}", corner.res, corner.cap) };
        out.push_str(&format!("| {} | {} | {} | {passives} |", corner.name, corner.process, corner.temp_c));
        for (row, at) in rows.iter().zip(&table) {
            out.push_str(&format!(" {} |", judged(figure(at[k]), at[k], row)));
        }
        out.push('\n');
    }

    // worst corners
    out.push_str("\n## Worst corners\n\n| Row | Figure | Corner | Value | Limit |\n|---|---|---|---|---|\n");
    for ((row, at), &k) in rows.iter().zip(&table).zip(&worsts) {
        let value = judged(with_unit(at[k], row), at[k], row);
        out.push_str(&format!("| {} | {} | {} | {value} | {} |\n", row.name, row.figure, spec.corners[k].name, row.limits()));
    }

    // mismatch rows against the worst corner of their figure
    let mut lines = Vec::new();
    for sampled in spec.rows.iter().filter(|row| row.samples.is_some() && !row.corners.is_empty()) {
        let Some(n) = rows.iter().position(|row| row.figure == sampled.figure) else {
            continue;
        };
        let corner = &spec.corners[worsts[n]].name;
        let value = with_unit(table[n][worsts[n]], rows[n]);
        let sits = sampled.corners.join(", ");
        if sampled.corners.contains(corner) {
            lines.push(format!("- {} sits at {sits}, the worst corner of {} ({value})\n", sampled.name, sampled.figure));
        } else {
            lines.push(format!("- {} sits at {sits}, but the worst corner of {} is {corner} ({value})\n", sampled.name, sampled.figure));
        }
    }
    if !lines.is_empty() {
        out.push_str("\n## Mismatch rows\n\n");
        out.push_str(&lines.concat());
    }

    // misses
    out.push_str("\n## Misses\n\n");
    let mut missed = false;
    for (row, at) in rows.iter().zip(&table) {
        let corners: Vec<String> = spec
            .corners
            .iter()
            .zip(at)
            .filter(|(_, &value)| row.margin(value) < 0.0)
            .map(|(corner, &value)| format!("{} ({})", corner.name, with_unit(value, row)))
            .collect();
        if !corners.is_empty() {
            out.push_str(&format!("- {} ({}, {}) misses at {}\n", row.name, row.figure, row.limits(), corners.join(", ")));
            missed = true;
        }
    }
    if !missed {
        out.push_str("No row misses its limit.\n");
    }
    Ok(out)
}

/// Four significant digits, trailing zeros kept.
fn figure(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let decimals = (3 - value.abs().log10().floor() as i32).clamp(0, 9);
    format!("{value:.*}", decimals as usize)
}

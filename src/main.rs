use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use avenull::circuit::opamp;
use avenull::crossings;
use avenull::design::Design;
use avenull::model::budget;
use avenull::model::corners::Corners;
use avenull::model::predict::Reference;
use avenull::model::reference::RbModel;
use avenull::model::replica;
use avenull::model::tables::Tables;
use avenull::sizer::{check, output, search, table};
use avenull::spec::Specification;
use avenull::layout::{mirror, pair};
use avenull::tables::probe::{self, TableSet};
use avenull::views::{gds, spice, write_atomic};

#[derive(Parser)]
#[command(name = "avenull", version, about = "Sizing and views of the Avenull two-stage op-amp")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the netlist and GDS of every drawn cell
    Build {
        #[arg(long, default_value = "design/opamp.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Print the bias model at every corner of a specification: the
    /// reference, the start-up's trip point, the bias lines and the Rz
    /// replica, as built and as simulated
    Bias {
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "design/opamp.toml")]
        design: PathBuf,
        /// Folder that holds gmid/, triode/, passives/ and mismatch/
        #[arg(long, default_value = "tests/cases")]
        tables: PathBuf,
    },
    /// Size the block for a specification and write design/opamp.toml,
    /// design/predictions.csv and design/check.csv; a specification out of
    /// reach writes nothing
    Size {
        #[arg(default_value = "signoff/opamp.limits.toml")]
        spec: PathBuf,
        /// Folder for opamp.toml and predictions.csv
        #[arg(long, default_value = "design")]
        out: PathBuf,
        /// Folder that holds gmid/, triode/, passives/ and mismatch/
        #[arg(long, default_value = "tests/cases")]
        tables: PathBuf,
        /// Folder for the ngspice check, one folder a corner
        #[arg(long, default_value = "build/size")]
        work: PathBuf,
        /// Corners, candidates or ngspice runs at once (default: every core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Print the rows of a signoff run at every corner of a configuration,
    /// the worst corner of each and the misses, from its values.csv files
    Crossings {
        #[arg(long, default_value = "signoff/crossings.toml")]
        config: PathBuf,
        /// Rows to print, by name
        #[arg(long, value_delimiter = ',', required = true)]
        rows: Vec<String>,
        /// values.csv files of the run, one a bench
        #[arg(required = true)]
        values: Vec<PathBuf>,
    },
    /// Work with the device tables
    Tables {
        #[command(subcommand)]
        command: TablesCommand,
    },
}

#[derive(Subcommand)]
enum TablesCommand {
    /// Score the gm/ID tables at random points between grid points against
    /// direct ngspice operating points
    Probe {
        #[arg(long)]
        seed: u64,
        #[arg(long)]
        points: usize,
        /// Folder of the gm/ID tables
        #[arg(long, default_value = "tests/cases/gmid")]
        tables: PathBuf,
        /// Folder for the runs, one subfolder a worker
        #[arg(long, default_value = "build/probe")]
        work: PathBuf,
        /// Parallel ngspice runs (default: every core)
        #[arg(long)]
        jobs: Option<usize>,
    },
}

fn probe(seed: u64, points: usize, tables: &Path, work: &Path, jobs: Option<usize>) -> avenull::Result<()> {
    if points == 0 {
        return Err(avenull::Error::Query("--points must be at least 1".into()));
    }
    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, usize::from)).max(1);
    let set = TableSet::open(tables)?;
    let samples = set.draw(seed, points)?;
    eprintln!("probe: {points} points from {} with seed {seed}, {jobs} parallel runs", tables.display());

    let directs = probe::simulate(&samples, work, jobs, &|done, all| eprintln!("probe: {done} of {all} runs done"))?;
    let mut errors = Vec::with_capacity(samples.len());
    for (sample, direct) in samples.iter().zip(&directs) {
        let table = set.get(&sample.device, &sample.corner, sample.temp_c)?;
        errors.push(probe::compare(table, sample, direct)?);
    }
    println!("probe: seed {seed}, {points} points, tables in {}", tables.display());
    print!("{}", probe::report(&samples, &errors));
    Ok(())
}

fn bias_table(spec_path: &Path, design_path: &Path, tables_path: &Path) -> avenull::Result<()> {
    let spec = Specification::load(spec_path)?;
    let design = Design::load(design_path)?;
    let tables = Tables::open(tables_path)?;

    let mut budgets = Vec::new();
    let mut pfet = Vec::new();
    for (n, corner) in spec.corners.iter().enumerate() {
        eprintln!("bias: corner {} ({} of {})", corner.name, n + 1, spec.corners.len());
        let corner_tables = tables.corner(&design, corner)?;
        for model in [RbModel::AsBuilt, RbModel::AsSimulated] {
            budgets.push(budget::budget(&design, &tables, &corner_tables, model)?);
        }
        let as_built = &budgets[budgets.len() - 2].point;
        pfet.push(replica::pfet_rz(&design, &corner_tables, as_built)?);
    }
    println!("Bias model of {} at the corners of {}", design_path.display(), spec_path.display());
    print!("{}", table::bias(&budgets, &pfet));
    Ok(())
}

fn size(spec_path: &Path, out: &Path, tables_path: &Path, work: &Path, jobs: Option<usize>) -> avenull::Result<()> {
    let start = std::time::Instant::now();
    let spec = Specification::load(spec_path)?;
    let tables = Tables::open(tables_path)?;
    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
    let sizing = search::size(&spec, &tables, jobs, work, &|line| eprintln!("{line} ({:.0} s)", start.elapsed().as_secs_f64()), &|text| println!("{text}"))?;

    // the pfet Rz that the bias model refuses
    let corners = Corners::open(&sizing.spec, &tables, &sizing.design)?;
    let mut pfet = Vec::new();
    for corner_tables in &corners.list {
        let nominal = sizing.built.iter().find(|p| p.corner == corner_tables.corner.name && p.reference == Reference::Nominal);
        if let Some(prediction) = nominal {
            pfet.push(replica::pfet_rz(&sizing.design, corner_tables, &prediction.bias)?);
        }
    }
    let pfet_note = match replica::refuse_pfet_rz(&pfet) {
        Err(refusal) => refusal.to_string(),
        Ok(()) => "not refused: a pfet_01v8_lvt Rz would hold its gate at every corner".into(),
    };

    let command = format!("avenull size {}", spec_path.display());
    let header = format!("# Generated by `{command}`; do not edit.\n");
    let mut notes = output::notes(&sizing);
    notes.m9 = format!("{} The pfet option of Rz is {pfet_note}.", notes.m9);
    let text = sizing.choice.to_toml(&header, &notes);
    Design::parse(&text)?;
    let csv = output::predictions_csv(&sizing.spec, &sizing.design, &sizing.built, &sizing.simulated, &command);
    let checked = check::to_csv(&sizing.checked, &command);
    for (name, bytes) in [("opamp.toml", text.as_bytes()), ("predictions.csv", csv.as_bytes()), ("check.csv", checked.as_bytes())] {
        let path = out.join(name);
        write_atomic(&path, bytes)?;
        eprintln!("wrote {}", path.display());
    }

    println!("Sizing of {} from the tables in {}", spec_path.display(), tables_path.display());
    for line in &sizing.log {
        println!("    {line}");
    }
    print!("{}", output::summary(&sizing.spec, &sizing, &["tt", "ss_cold", "fs_hot", "ff_hot", "ff_cold_high"]));
    println!("\nThe pfet option of Rz is {pfet_note}.");
    eprintln!("size: {:.1} s", start.elapsed().as_secs_f64());
    Ok(())
}

fn crossings(config: &Path, rows: &[String], files: &[PathBuf]) -> avenull::Result<()> {
    let spec = Specification::load_config(config)?;
    let mut values = Vec::new();
    for file in files {
        values.extend(crossings::read(file)?);
    }
    let report = crossings::report(&spec, rows, &values)?;

    let names: Vec<String> = files.iter().map(|file| format!("`{}`", file.display())).collect();
    println!("# Worst corners of {}\n", config.display());
    println!("From {}.\n", names.join(", "));
    print!("{report}");
    Ok(())
}

fn build(design_path: &Path, out: &Path) -> avenull::Result<()> {
    let design = Design::load(design_path)?;

    // every view is made in memory first, so a bad input writes nothing
    let cells = [
        (design.pair.subckt(), pair::draw(&design.pair)?),
        (design.mirror.subckt(), mirror::draw(&design.mirror)?),
    ];
    let mut views = Vec::new();
    for (subckt, layout) in &cells {
        let netlist = spice::write(subckt, "avenull build");
        let gds = gds::to_bytes(&gds::library(design.kit, layout)?)?;
        views.push((out.join("gds").join(format!("{}.gds", layout.name)), gds));
        views.push((out.join("netlist").join(format!("{}.spice", subckt.name)), netlist.into_bytes()));
    }

    // cells with no layout yet, and the top level
    for subckt in [design.bias.subckt(), opamp::output_subckt(&design), opamp::subckt(&design)?] {
        let netlist = spice::write(&subckt, "avenull build");
        views.push((out.join("netlist").join(format!("{}.spice", subckt.name)), netlist.into_bytes()));
    }

    for (path, bytes) in &views {
        write_atomic(path, bytes)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Build { design, out } => build(design, out),
        Command::Bias { spec, design, tables } => bias_table(spec, design, tables),
        Command::Size { spec, out, tables, work, jobs } => size(spec, out, tables, work, *jobs),
        Command::Crossings { config, rows, values } => crossings(config, rows, values),
        Command::Tables { command: TablesCommand::Probe { seed, points, tables, work, jobs } } => {
            probe(*seed, *points, tables, work, *jobs)
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("avenull: {e}");
            ExitCode::FAILURE
        }
    }
}

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use avenull::design::Design;
use avenull::layout::{mirror, pair};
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
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("avenull: {e}");
            ExitCode::FAILURE
        }
    }
}

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use avenull::design::Design;
use avenull::layout::pair;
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

fn build(design_path: &PathBuf, out: &PathBuf) -> avenull::Result<()> {
    let design = Design::load(design_path)?;

    // every view is made in memory first, so a bad input writes nothing
    let subckt = design.pair.subckt();
    let netlist = spice::write(&subckt, "avenull build");
    let layout = pair::draw(&design.pair)?;
    let gds = gds::to_bytes(&gds::library(design.kit, &layout)?)?;

    let gds_path = out.join("gds").join(format!("{}.gds", layout.name));
    let spice_path = out.join("netlist").join(format!("{}.spice", subckt.name));
    write_atomic(&gds_path, &gds)?;
    write_atomic(&spice_path, netlist.as_bytes())?;
    println!("wrote {} and {}", gds_path.display(), spice_path.display());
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

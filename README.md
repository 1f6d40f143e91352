# Avenull

Avenull sizes and draws a two-stage Miller op-amp on SKY130 for a 1.8 V supply and a 5 pF load. A pfet_01v8_lvt input pair drives an nfet mirror, and an nfet common-source second stage drives the output. Cc is compensated by a nulling resistor, which is a triode nfet whose gate comes from a replica chain, so that Rz keeps a fixed ratio to 1/gm6 over process, temperature and the bias resistor's spread. A constant-gm reference inside the block sets every bias current.

The design is one typed Rust value, and every view is written from it: the SPICE netlist, the GDS and, later, the LEF, the xschem symbol, the Verilog-A model and the datasheet. So far the input pair cell `opamp_pair` is drawn and carried through DRC, LVS and RC extraction. `signoff/pending` lists every row, cell, bench, view and fault of the specification that is not built or not met yet.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the generator and writes every view into `build/` (`build/gds/opamp_pair.gds`, `build/netlist/opamp_pair.spice`) |
| `make check` | runs the unit tests, builds every view, runs `signoff run signoff/opamp.toml` once, and prints each stage's time |

`.ci/run` installs what the build needs, runs `make check` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS with Magic and Netgen, extraction and the benches against the specification in `signoff/opamp.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that rows are still on the pending list.

## Tools

The build needs Rust (cargo), ngspice, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT` (`sky130A`).

Note that ngspice ignores the temperature coefficient of res_xhigh_po, because the body's value is an expression in the node voltages. So every simulated figure that depends on the reference current is taken with RB flat over temperature. By the card's tc1 (-2.47e-3 per K) and tc2 (2.7e-6), a real RB is about 22% lower at 125 C than at 27 C (a hand calculation from the card). `doc/design_review.rst` (finding L3 and cases S2 and S3) gives the runs that show what this does to the reference current.

# Avenull

Avenull sizes and draws a two-stage Miller op-amp on SKY130 for a 1.8 V supply and a 5 pF load. A pfet_01v8_lvt input pair drives an nfet mirror, and an nfet common-source second stage drives the output. Cc is compensated by a nulling resistor, which is a triode nfet whose gate comes from a replica chain, so that Rz keeps a fixed ratio to 1/gm6 over process, temperature and the bias resistor's spread. A constant-gm reference inside the block sets every bias current.

The design is one typed Rust value, and every view is written from it: the SPICE netlist, the GDS and, later, the LEF, the xschem symbol, the Verilog-A model and the datasheet. So far two cells are drawn and carried through DRC, LVS and RC extraction: the input pair `opamp_pair` and the first-stage mirror `opamp_mirror`. `signoff/pending` lists every row, cell, bench, view and fault of the specification that is not built or not met yet.

## Cells

Geometry comes from `design/opamp.toml`. Each cell sits in one tap ring, and each row has a dummy finger at both ends with every terminal tied to the ring.

| Cell | Devices | Drawing | Ports |
|---|---|---|---|
| `opamp_pair` | M1, M2: pfet_01v8_lvt, 8 fingers of W/L = 5/1 um each | ABBA over BAAB, one n-well, n-tap ring | `d1 d2 g1 g2 s vdd` |
| `opamp_mirror` | M3 (diode), M4: nfet_01v8_lvt, 4 fingers of W/L = 5/4 um each | ABBA in one row, p-tap ring | `d3 d4 vss` |

## Commands

| Command | What it does |
|---|---|
| `make` | builds the generator and writes every view into `build/` (`build/gds/CELL.gds`, `build/netlist/CELL.spice`) |
| `make check-rings` | runs the guard-ring deck on every built cell and prints the count of unringed transistors of each |
| `make check` | runs the unit tests, builds every view, runs the guard-ring deck, runs `signoff run signoff/opamp.toml` once, and prints each stage's time |

`.ci/run` installs what the build needs, runs `make check` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS with Magic and Netgen, extraction and the benches against the specification in `signoff/opamp.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that rows are still on the pending list.

## Guard rings

Every transistor sits in a closed tap ring of its own type: an n-tap ring in n-well around a pfet group, a p-tap ring around an nfet group. The kit's DRC decks do not check this and extraction is R and C only, so the project has its own KLayout deck, `rules/guard_rings.drc`:

    klayout -b -r rules/guard_rings.drc -rd input=GDS -rd top=CELL -rd report=FILE

It prints a line for each transistor (dummies included) that is not inside the hole of such a ring, writes them to a KLayout report database and exits non-zero if it finds any. A ring with a gap has no hole, so it does not count. Missing or unreadable input, a missing top cell or a cell without transistors is an error. `make check-rings` runs it through `rules/check_rings` and keeps the reports in `build/rings/`.

## Tools

The build needs Rust (cargo), ngspice, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT` (`sky130A`).

Note that ngspice ignores the temperature coefficient of res_xhigh_po, because the body's value is an expression in the node voltages. So every simulated figure that depends on the reference current is taken with RB flat over temperature. By the card's tc1 (-2.47e-3 per K) and tc2 (2.7e-6), a real RB is about 22% lower at 125 C than at 27 C (a hand calculation from the card). `doc/design_review.rst` (finding L3 and cases S2 and S3) gives the runs that show what this does to the reference current.

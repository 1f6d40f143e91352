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
| `make tables` | reruns every device sweep, the mismatch samples and the passive fits into `tests/cases/`, in parallel on `JOBS` cores (all of them by default), and prints its time |
| `make tables-ci` | reruns the CI list of tables into `build/tables/` |
| `make check` | runs the unit tests, rebuilds the CI list of tables, builds every view, runs the guard-ring deck, runs `signoff run signoff/opamp.toml` once, and prints each stage's time |

`.ci/run` installs what the build needs, runs `make check` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS with Magic and Netgen, extraction and the benches against the specification in `signoff/opamp.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that rows are still on the pending list.

## Device tables

The sizer works from tables of the kit's own models, not from square-law fits. Every table is a CSV file whose first line names the command that wrote it. `make tables` writes all of them into `tests/cases/`, where they are committed, and the loader in `src/tables` reads them. The sweeps load `libs.tech/combined/sky130.lib.spice`, run one ngspice a table on one thread, and fail on any error or warning in the log or on a wrong count of rows.

**gm/ID tables** (`gmid/DEVICE_CORNER_TEMP.csv`, with -40 C written as `m40`) cover nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt, ss, ff, sf and fs and at -40, 27 and 125 C. Every device is 5 um wide, the finger width that the generator draws, at lengths of 0.15 (0.35 for pfet_01v8_lvt), 0.5, 1, 2, 4 and 8 um. VGS runs from 0 to 1.8 V in 25 mV steps at VDS of 0.1, 0.3, 0.6 and 0.9 V. The source sits above the bulk where the block needs it: nfet_01v8_lvt at VSB of 0 to 0.8 V and pfet_01v8_lvt at 0 to 0.6 V in 0.2 V steps, nfet_01v8 at 0, 0.1 and 0.2 V, and pfet_01v8 at 0 only. Voltages are magnitudes, so for a pfet `vgs` is VSG and `vsb` is VBS.

| Column | Unit | Meaning |
|---|---|---|
| `l`, `vds`, `vsb`, `vgs` | um, V | length and bias |
| `id_w` | A/um | channel current per width |
| `gm_id`, `gds_id`, `gmb_id` | 1/V | gm, gds and gmb over ID |
| `cgg_w` | F/um | gate capacitance with the three overlaps |
| `cgd_w` | F/um | gate-to-drain capacitance with its overlap |
| `cdd_w` | F/um | drain capacitance with the gate overlap and the drain junction |
| `ft` | Hz | gm / (2 pi cgg) |
| `vdsat` | V | the model's saturation voltage |
| `sid_1k`, `sid_100k` | A^2/Hz per um | drain noise current density at 1 kHz and 100 kHz |

ID is the model's channel current, not the drain terminal's, so that drain leakage in deep weak inversion cannot fake a gm/ID peak. The loader looks up a gm/ID on the falling run of each curve that ends at 1.8 V. For most curves that run starts at the weak-inversion peak. pfet_01v8 has a second hump in moderate inversion on 218 of its 360 curves in the tables that `make tables` wrote on 2026-12-25 (at l = 0.15 um and VSD = 0.6 V it rises from 14.2 to 15.4 1/V between VSG of 0.45 and 0.68 V at tt 27 C), and there the branch starts at that hump, so a higher gm/ID is refused with the range that the curve offers.

**Triode tables** (`triode/DEVICE_CORNER_TEMP.csv`) hold the conductance of nfet_01v8_lvt and pfet_01v8_lvt at every corner, temperature, length and VSB above, for the Rz device. `gds0_w` is the conductance per um at VDS = 0 and `gds10_w` at VDS = 10 mV, both from the terminal currents 1 mV either side, so they include the diffusion resistance that the model's own gds leaves out (0.84% at l = 2 um, VGS = 1 V, VSB = 0.4 V, tt 27 C, as `cargo test --test table_spots -- --nocapture` printed it on 2026-12-25). `id10_w` is the current per um at 10 mV.

`make tables JOBS=8` took 214 s on this project's 8-core build machine on 2026-12-25 (the stage time that it printed), and wrote every table byte for byte equal to the committed ones.

**Mismatch tables** come from fixed-seed samples of the library's `tt_mm` section. `mismatch/vth.csv` holds, for each of the four transistors 5 um wide at each table length, the sigma of VGS over 200 diode-connected samples at 100 nA per square (W/L), near threshold, and the Pelgrom coefficient `avt` = sigma sqrt(W L) in V um. `mismatch/res_xhigh_po.csv` holds res_xhigh_po at w = 0.35, 0.69 and 1.41 um and l = 0.7 and 4 um, 1000 samples a size driven by a DC current: the relative sigma of the body and of one head, with `a_body` = sigma sqrt(W L) and `a_head` = sigma sqrt(W). The loader averages `a_body` and `a_head` over the lengths of a width. ngspice draws each head of a resistor on its own, where the card gives both heads one parameter, so the table counts each head as a sample of one head, and the loader adds the two heads as one term (the larger of the two readings).

**Passive tables** hold res_xhigh_po at w = 0.35, 0.69 and 1.41 um (`passives/res_xhigh_po.csv`: ohm per square of the body, the card's length loss `dl`, ohm per head) and cap_mim_m3_1 (`passives/cap_mim_m3_1.csv`: F/um^2 of area and F/um of edge), each at its typical, low and high corner, which are the library sections tt, ll and hh. Both are fitted to ngspice runs of several sizes at 25 C. ngspice leaves out the body's temperature coefficients (finding L3 of the *Design review of the first plan*), so the resistor table also carries the card's tc1, tc2 and tnom for the body and the head, and the loader applies them: R(T) = R_square (L - dl) / W (1 + tc1 dT + tc2 dT^2) + 2 R_head (1 + tc1 dT + tc2 dT^2) with the head's own coefficients, dT = T - tnom.

The loader interpolates linearly in gm/ID, VDS and VSB and in ln(L) between lengths, and it takes ID and noise as their logarithms. A query outside a table (a gm/ID past the branch, a length, VDS or VSB past the ends, a corner or temperature with no file) is an error that names the quantity and the table's range. It is never clamped. A missing file or a garbled line is an error that names the file and the line.

## Design equations

The sizer's hand arithmetic lives in `src/equations` as plain functions in SI units, each named for what it returns. They take gm, gds and capacitance from any source, so the sizer can feed them from the tables. Only the functions whose names start with `square_law` assume square law.

| Module | Contents | Source |
|---|---|---|
| `miller` | input and output poles, exact and approximate, and both roots of the two-pole network; the right-half-plane zero gm6 / (2 pi Cc); the zero 1 / (2 pi Cc (1/gm6 - Rz)) with its sign (negative is the left half plane); Rz = 1/gm6; the pole-cancelling Rz = (CL + CE + Cc) / (gm6 Cc) and its form without CE | Lecture 11, IL2218: "Miller compensation of two stage Op amp", "Right half plane zero", "RHP Zero removal" |
| `triode` | square-law triode resistance and the gate drive that it needs for a given Rz, the tutorial's diode W/L beside the square-law one, and Rz gm6 of the nfet replica from (W/L)9, (W/L)11, (W/L)6 and I11/I6 | Improving OP-AMP Phase Margin Tutorial, sections 4 and 5 |
| `bias` | kT/q, the beta multiplier's current n UT ln(K) / RB and gm ln(K) / RB in weak inversion, and its square-law gm (2/RB)(1 - 1/sqrt(K)) | |
| `stage` | DC gain gm1 gm6 / ((gds2 + gds4)(gds6 + gds7)), UGF gm1 / (2 pi Cc), slew rate I5 / Cc, input noise sqrt(2 (S1 + S3)) / gm1 from drain noise densities, and the offset sigma from the threshold sigmas of M1 to M4 with the mirror's scaled by gm3/gm1 | |
| `loop_model` | the loop gain of the amplifier in unity feedback, solved as a linear network at each frequency, with its DC gain, UGF and phase margin | |

A zero, negative, infinite or NaN value where a positive one is needed is an error that names the quantity.

The loop model is a nodal solution of four nodes: the mirror node (conductance gm3 and its capacitance, which form the mirror's pole and the doublet's zero at twice its frequency), X (gds2 + gds4 and its capacitance), the node between Rz and Cc, and the output (gm6, gds6 + gds7 and the load). The pair drives half its signal current into each side. The loop gain is scanned at 40 points a decade from 1 mHz to 1 THz and the unity crossing is bisected 60 times, with the phase unwrapped from DC. A loop that is not above unity at DC, that is still above unity at 1 THz, or that crosses unity more than once is an error that says so.

`tests/cases/equations/loop.sp` is the same network written as an ngspice deck, with values near the hand-sized block in the "Operating point and budgets" section of *Avenull architecture*: gm1 = 300 uS, gm6 = 1.8 mS, CL = 5 pF, Cc = 2 pF, Rz = 3 kOhm and a mirror pole at 24 MHz. In the run of `cargo test --release --test equations -- --nocapture` on 2026-12-25 the model gave 21.466 MHz and 82.298 deg against ngspice's 21.467 MHz and 82.298 deg. In the same run the model without the doublet gave 100.78 deg, so the doublet alone moves the margin by 18.5 deg at this point.

Of the tutorial's worked values, the code reproduces Rz = 1/gm6 = 2 kOhm at 500 uA/V, the pole-cancelling 122 kOhm at CL = 15 pF and Cc = 0.25 pF, and 1.434 V of gate drive for 122 kOhm at KP = 15.035 uA/V^2, W/L = 1 and |VTP| = 0.8889 V (the tutorial prints 1.43 V). It does not reproduce the W/L of 9 and 0.11 of the diode chain in section 5. The tutorial's printed rearrangement W/L = KP (VGS + VT)^2 / (2 ID) gives 4.04 and 33.5, and the square-law inverse 2 ID / (KP (VGS - VT)^2) gives 4.55 and 0.055. A unit test prints all three and does not gate on them. Every value in this paragraph is as `cargo test --release --lib equations -- --nocapture` printed it on 2026-12-25.

## Guard rings

Every transistor sits in a closed tap ring of its own type: an n-tap ring in n-well around a pfet group, a p-tap ring around an nfet group. The kit's DRC decks do not check this and extraction is R and C only, so the project has its own KLayout deck, `rules/guard_rings.drc`:

    klayout -b -r rules/guard_rings.drc -rd input=GDS -rd top=CELL -rd report=FILE

It prints a line for each transistor (dummies included) that is not inside the hole of such a ring, writes them to a KLayout report database and exits non-zero if it finds any. A ring with a gap has no hole, so it does not count. Missing or unreadable input, a missing top cell or a cell without transistors is an error. `make check-rings` runs it through `rules/check_rings` and keeps the reports in `build/rings/`.

## Tools

The build needs Rust (cargo), ngspice, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT` (`sky130A`).

Note that ngspice ignores the temperature coefficient of res_xhigh_po, because the body's value is an expression in the node voltages. So every simulated figure that depends on the reference current is taken with RB flat over temperature. By the card's tc1 (-2.47e-3 per K) and tc2 (2.7e-6), a real RB is about 22% lower at 125 C than at 27 C (a hand calculation from the card). `doc/design_review.rst` (finding L3 and cases S2 and S3) gives the runs that show what this does to the reference current.

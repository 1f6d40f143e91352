# Avenull

    bash .ci/run    # installs what the build needs and passes the tests
    make            # sizes signoff/opamp.limits.toml into design/ and writes every view into build/

Avenull sizes and draws a two-stage Miller op-amp on SKY130 for a 1.8 V supply and a 5 pF load, with its input at 0.6 V from a low-impedance source. A pfet_01v8_lvt input pair drives an nfet mirror, and an nfet common-source second stage drives the output. Cc is compensated by a nulling resistor, which is a triode nfet whose gate comes from a replica chain, so that Rz keeps a fixed ratio to 1/gm6 over process, temperature and the bias resistor's spread. A constant-gm reference inside the block sets every bias current.

The design is one typed Rust value, and every view is written from it: the SPICE netlist, the GDS and, later, the LEF, the xschem symbol, the Verilog-A model and the datasheet. `avenull size` writes that value as `design/opamp.toml` from the specification and the device tables. The whole block is the subcircuit `opamp` in `netlist/opamp.spice`, and signoff holds that schematic to every row but start-up: gain, UGF, phase margin, noise, supply, the headroom rows and the small-step settling at every corner, offset over 40 mismatch samples, and supply and UGF over 40 mismatch samples each, at fs_hot_low and ff_cold_high. So far two cells are drawn and carried through DRC, LVS and RC extraction: the input pair `opamp_pair` and the first-stage mirror `opamp_mirror`. The bias cell `opamp_bias` and the second stage `opamp_output` exist as schematics. `signoff/pending` lists every row, cell, bench, view and fault of the specification that is not built or not met yet.

## Cells

Geometry comes from `design/opamp.toml`, which the sizer writes. Each cell sits in one tap ring, and each row has a dummy finger at both ends with every terminal tied to the ring. The pair's n-well and ring go to the net that the sizer chose: `vdd`, or the tail `s`, in which case the cell has no `vdd` port and its ring is joined to the `s` rails in metal.

| Cell | Devices (committed sizing) | Drawing | Ports |
|---|---|---|---|
| `opamp_pair` | M1, M2: pfet_01v8_lvt, 28 fingers of W/L = 5/2 um each | ABBA over BAAB, one n-well, n-tap ring | `d1 d2 g1 g2 s vdd` (n-well on vdd) |
| `opamp_mirror` | M3 (diode), M4: nfet_01v8_lvt, 6 fingers of W/L = 5/2 um each | ABBA in one row, p-tap ring | `d3 d4 vss` |
| `opamp_output` | M6, M7, the Rz device M9 and the plates of Cc | not drawn yet | `x out bias_p rz_gate vdd vss` |
| `opamp_bias` | the reference MB1 to MB5 with RB, the start-up MS1 to MS3, the bias diode M8 and the replica M10 to M12 | not drawn yet | `bias_p rz_gate vdd vss` |
| `opamp` | the four cells above and the tail source M5 | not drawn yet | `inp inn out vdd vss` |

The netlists give every finger the drain and source diffusion that the layout draws for it, as AD and AS in um^2 and PD and PS in um, which the kit's libraries scale by 1e-12 and 1e-6. An island is one strip W high with a source or drain region at each end and between the gates, 0.29 um wide (0.33 um at L = 0.15 um). A finger at the end of an island has the end region to itself, and two neighbours share an inner region half and half. The perimeters include the gate edge, because the kit's models set permod = 1 and take the gate edge off themselves. So an inner finger of the pair has AD = 0.725 um^2 and PD = 5.29 um, as Magic extracts it from the drawn cell. The pair and mirror netlists take their fingers from the same lists as their layouts, and the dummies, which are islands of their own, are left out. Devices that no cell draws yet (those of `opamp_bias`, and M5, M6, M7 and M9) get the diffusion of a finger drawn alone. `circuit::total_diffusion` adds up a device's diffusion from the instances that the netlist writes.

With the n-well on the tail, the well's capacitance to the substrate loads the tail node. `layout::pair::well_capacitance` gives it at zero bias from the drawn n-well and the figure that Magic's extraction uses for n-well over substrate, 120 aF/um^2 with no perimeter term. The committed pair's well is 1471 um^2 (read with KLayout from the cell that `avenull build` drew in the CI run of 2026-12-27 on commit 5afa318), which would give 177 fF on the tail. The committed sizing keeps the well on vdd. The kit's ps2nw diode card would put about a third more on it.

## Commands

| Command | What it does |
|---|---|
| `make` | sizes `signoff/opamp.limits.toml` into `design/`, then writes every view into `build/` (`build/netlist/CELL.spice` for every cell, and `build/gds/CELL.gds` for the drawn ones) |
| `avenull size [SPEC]` | sizes the block for a specification, runs the result in ngspice at every corner, and writes `opamp.toml`, `predictions.csv` and `check.csv` into `design/` (options `--out`, `--work` for the ngspice folders, `--tables`, `--jobs`); it prints the first cut before the search and a line a step on stderr; a specification out of reach writes nothing |
| `make check-rings` | runs the guard-ring deck on every built cell and prints the count of unringed transistors of each |
| `avenull bias` | prints the bias model at every corner of the specification, as built and as simulated (options `--spec`, `--design`, `--tables`) |
| `make tables` | reruns every device sweep, the mismatch samples and the passive fits into `tests/cases/`, in parallel on `JOBS` cores (all of them by default), and prints its time and the tables' total size |
| `avenull tables probe --seed N --points K` | scores the loader at K random points between grid points against direct ngspice runs (options `--tables`, `--work`, `--jobs`) |
| `make tables-ci` | reruns the CI list of tables into `build/tables/` |
| `avenull crossings --rows ROWS VALUES.csv...` | prints the named rows of a signoff run at every corner of `signoff/crossings.toml` (option `--config`), the worst corner of each row against its limit, whether each mismatch row of the same figure sits at that corner, and every row that misses at some corner; a miss leaves the exit status at zero |
| `make crossings` | runs the loop and supply benches on the schematic at the 25 corners of `signoff/crossings.toml` without mismatch samples, then `avenull crossings` on gain, UGF, phase margin and supply |
| `make test` | builds every test, then runs the sizer_family tests beside the other test binaries, which cargo runs one after another. sizer_family's output goes to `build/test_sizer_family.log` and is printed whole once both are done, and a failure in either fails the target |
| `make check` | runs the tests, rebuilds the CI list of tables, sizes into `build/design/`, builds every view from that sizing, runs the guard-ring deck, runs `signoff run signoff/opamp.toml` once, and prints each stage's time; the stages from the tables to the ring deck run inside the test stage once the other test binaries pass, beside the sizer_family tests, so the test stage's time holds theirs |

`.ci/run` installs what the build needs, runs `make check` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS with Magic and Netgen, extraction and the benches against the specification in `signoff/opamp.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that rows are still on the pending list.

### Benches

The benches in `bench/` are plain ngspice decks. Each puts `opamp` in unity feedback with its non-inverting input at vcm and CL on the output, and signoff supplies vdd, vcm, CL, the temperature and the kit's section of each corner. vcm is 0.6 V from an ideal source and CL is 5 pF at every corner (`signoff/opamp.limits.toml`), so the block is specified with its input at 0.6 V from a low-impedance source, and no bench runs it at another input level or through a source resistance. The rows hold only near that point. With RB's temperature coefficient, the gain row fails with the input at 0.5 V at fs_hot_low, the UGF row fails with it at 1.0 V at ss_cold and sf_cold, and the phase-margin row fails with 10 kohm in series with inp at ff_hot and fs_hot_low. Until the top cell is drawn, signoff judges each row on the schematic (the item `ROW/schematic`), and the row itself stays on the pending list.

| Bench | What it does | Figures |
|---|---|---|
| `loop` | breaks the loop between out and inn with a voltage in series and a current into out (Tian's probe), two AC runs from 1 Hz to 10 GHz | `gain_db` (at 1 Hz), `ugf_mhz`, `pm_deg` |
| `supply` | DC current from vdd into the whole block | `idd_ua` |
| `op` | DC operating point | `pair_headroom_v` (the smaller of VSD1 and VSD2), `m12_headroom_v` (vdd less the gate of M9) |
| `noise` | `.noise` from vcm to out at 1 kHz and 100 kHz, divided by the buffer's own gain from an AC run at the same frequencies | `en_1k_nv`, `en_100k_nv` |
| `offset` | DC operating point of one mismatch sample | `vos_mv` (out less inp) |
| `step` | three transients, each from its own operating point, 1 us long with a largest time step of 0.5 ns: 10 mV and 0.1 V up from vcm, and 0.4 V from vcm - 0.2 V to vcm + 0.2 V | `settle_small_ns` and `settle_ns` (10 mV and 0.1 V, to 0.1% of the step), `slew_v_us` (0.4 V, between 20% and 80% of the output's rise) |

A loop gain that never falls through 0 dB, or crosses it more than once, ends the loop bench in a failed measure and prints none of its figures, so signoff counts the run as void. The two `op` figures are rows of our own configuration, `pair_headroom` (0.25 V or more) and `m12_headroom` (0.2 V or more), held at every corner because they guard the headroom budgets of findings L1 and L2 of the *Design review of the first plan*. Two more own rows take case S1 of the same document: `supply_mismatch` runs the supply bench at fs_hot_low and `ugf_mismatch` the loop bench at ff_cold_high, each over 40 fixed-seed mismatch samples, judged at 3 sigma about the mean (400 uA or less, 15 MHz or more). Mismatch inside the reference moves every bias current at once, and mismatch in the replica moves Rz, which the offset row does not see. ff_cold_high (ff at -40 C with res and cap high) and fs_hot_low (fs at 125 C with them low) are crossings that our configuration adds as corners, because a crossings run on an earlier sizing found the least UGF at the first and the greatest supply at the second. On the committed sizing the greatest supply is still at fs_hot_low, and the least UGF has moved to fs_cold_high (see *Crossings*). Every row is judged at both.

In the step bench, settling is the last time that the output leaves 0.1% of the step about its final value, the mean of the last 200 ns of the window, counted from the input's edge. A step counts only if the output moved by the step within 10% and with its sign, and stayed within 0.1% of the step over those last 200 ns. Otherwise the run ends in a failed measure and prints none of the three figures. Between the transients the deck alters the input source rather than resetting itself, which would parse the netlist again and check the kit's models once more. The settle and slew rows of the specification are stretch rows without a limit, so our configuration adds `settle_small` (95 ns or less at every corner, finding Z1 and case Q4 of the *Design review of the first plan*). A doublet near the zero leaves a slow tail after a small step that the loop bench does not see, and once the block is extracted Rz cannot be read. 95 ns is 1.3 times the settling of a single pole to 0.1% at the 15 MHz UGF row (ln 1000 / (2 pi 15 MHz) = 73.3 ns). The noise bench divides by the closed-loop gain because near the UGF the buffer's gain is no longer 1, and a noise analysis that finds no noise on the output ends in a failed measure.

One bench at one corner, while designing:

    signoff sim signoff/opamp.toml loop --corner ss_cold --schematic

Without `--corner` it runs all eleven. The runs stay in `build/signoff/opamp.sim.BENCH/`.

On the committed sizing, on the schematic, with RB flat over temperature as ngspice takes it (see *Tools*): the gain, UGF, phase-margin, supply and noise columns are the sizer's check in ngspice, `design/check.csv` (the run of `avenull size` that wrote the committed sizing on 2026-12-26), and the headroom columns are from `signoff run signoff/opamp.toml` in the CI run of 2026-12-27 on commit 5afa318. That sign-off run gave the same loop, supply and noise figures as `design/check.csv` to the digits shown, because the two run the same netlist.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Supply (uA) | Noise 1 kHz (nV/rtHz) | Noise 100 kHz (nV/rtHz) | Pair headroom (V) | M12 headroom (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 74.05 | 24.78 | 79.81 | 182.5 | 74.07 | 17.29 | 0.715 | 0.575 |
| ss_hot | 74.07 | 22.84 | 83.97 | 208.5 | 84.05 | 20.87 | 0.673 | 0.598 |
| ss_cold | 73.71 | 20.10 | 84.03 | 125.3 | 60.16 | 14.97 | 0.808 | 0.488 |
| ff_hot | 72.91 | 32.48 | 73.58 | 287.6 | 93.27 | 19.79 | 0.577 | 0.650 |
| ff_cold | 73.76 | 29.41 | 74.22 | 174.1 | 64.95 | 14.16 | 0.724 | 0.555 |
| sf_hot | 74.01 | 27.70 | 78.82 | 241.1 | 85.59 | 19.81 | 0.765 | 0.698 |
| sf_cold | 73.86 | 24.54 | 79.13 | 145.1 | 60.86 | 14.21 | 0.913 | 0.594 |
| fs_hot | 72.12 | 25.84 | 79.49 | 242.5 | 91.40 | 21.08 | 0.481 | 0.555 |
| fs_cold | 73.43 | 23.24 | 79.69 | 146.4 | 64.33 | 15.15 | 0.613 | 0.453 |
| ff_cold_high | 73.35 | 19.20 | 83.49 | 126.4 | 61.49 | 15.45 | 0.721 | 0.588 |
| fs_hot_low | 71.85 | 31.87 | 73.85 | 287.6 | 95.77 | 20.16 | 0.480 | 0.526 |

As built, with RB's temperature coefficient, the sizer's model gives 365.4 uA of supply at ff_hot and 17.27 MHz of UGF at ss_cold with the reference nominal (`design/predictions.csv`), against 287.5 uA and 20.16 MHz as simulated. The coefficient also raises the noise at 1 kHz at 125 C (99.9 against 93.2 nV/rtHz at ff_hot in the model), so as built the stretch row noise_1k fails at fs_hot_low, which reads 95.77 nV/rtHz in the table above with RB flat.

The step bench in the same sign-off run gave:

| Corner | 10 mV to 0.1% (ns) | 0.1 V to 0.1% (ns) | Slew (V/us) |
|---|---|---|---|
| tt | 51.7 | 56.2 | 8.95 |
| ss_hot | 69.3 | 28.3 | 10.33 |
| ss_cold | 65.5 | 76.2 | 5.83 |
| ff_hot | 39.3 | 40.3 | 15.76 |
| ff_cold | 33.4 | 48.1 | 8.55 |
| sf_hot | 51.5 | 47.0 | 12.60 |
| sf_cold | 46.5 | 61.3 | 6.93 |
| fs_hot | 55.5 | 44.5 | 12.48 |
| fs_cold | 50.8 | 63.0 | 6.97 |
| ff_cold_high | 65.3 | 75.1 | 5.91 |
| fs_hot_low | 41.2 | 40.9 | 15.36 |

Every corner holds the 95 ns of `settle_small`, the least margin at ss_hot (69.3 ns). On the sizing of commit 78ebe76, which put the zero under the crossing (Rz gm6 5.24 at tt, where cancelling the output pole needs about 2.8), the small step took 108.5 ns at tt and 147.6 ns at ss_cold and missed at 8 of the 10 corners, because the doublet that such a zero leaves in the closed loop settles slowly. The sizer now holds the small step itself (see *Sizer*).

Over 40 mismatch samples the same sign-off run gave:

| Row | Corner | Mean | Sigma | At 3 sigma | Limit |
|---|---|---|---|---|---|
| offset | tt | +0.05 mV | 1.63 mV | -4.84 to +4.94 mV | within 6 mV |
| supply_mismatch | fs_hot_low | 286.1 uA | 5.3 uA | 301.9 uA | 400 uA |
| ugf_mismatch | ff_cold_high | 19.05 MHz | 0.54 MHz | 17.42 MHz | 15 MHz |

The benches are our own measurement, so `tests/bench.rs` runs each in plain ngspice on a stand-in with the same five pins and a known answer (`tests/cases/bench/`). The loop bench on the loop model's linear network (the values of `tests/cases/equations/loop.sp`) must give the UGF within 1%, the phase margin within 1 deg and the gain within 0.1 dB of the Rust loop model, once as it is and once with 1 pF on inn, so that the current run of the probe counts too. On a stand-in whose gain stays at 0.5, and on the ringing network of the loop model's own test, which crosses unity three times, the run must fail and print none of the three figures. The supply bench on 18 kohm from vdd to vss must give 100 uA within 0.1%, and the op bench at tt must agree within 5 mV with VSD of M1, M2 and M12 read from the devices' operating points in a second deck. In the run of `cargo test --release --test bench -- --nocapture` on 2026-12-26 the loop bench gave 21.4734 against 21.4662 MHz and 82.299 against 82.298 deg (79.085 dB both), and 20.9524 against 20.9482 MHz and 78.424 deg both with inn loaded. Note that the bench takes the loop gain as (Tv - 1/Ti)/(1 + (Tv + 2)/Ti), the same value as (Tv Ti - 1)/(Tv + Ti + 2), because Ti is infinite where inn draws no current.

The step bench runs on a single pole, 0.5 mA/V into the bench's 5 pF, whose 10 ns time constant settles to 0.1% in 10 ns times ln 1000, 69.08 ns. Both settling figures must land within 1% of that, and in the same run of 2026-12-26 they gave 69.09 ns (10 mV) and 69.07 ns (0.1 V). A stand-in that drives at most 10 uA into 1 pF must slew at 10 V/us within 1% (9.9994 V/us). Two stand-ins must void the run with none of the three figures printed: the same single pole at a hundredth of its gm, whose 1 us time constant cannot settle inside the window, and an inverting buffer about vcm, whose output moves by each step with the wrong sign.

The noise bench runs on 20 kohm in series with inp ahead of an ideal buffer, the stand-in's only noise source, and must give sqrt(4 k T R) at 27 C, 18.21 nV/rtHz, within 2% at 1 kHz and 100 kHz. It must give the same figure when the controlled source's gain is 1, so that the feedback wire brings the closed-loop gain to 0.5 and the output noise to half, because the bench divides by the closed-loop gain. ngspice's inoise_spectrum, referred to vcm, equals that quotient on this stand-in, while the bare output noise reads 9.10 nV/rtHz. On an ideal buffer with no noise source at all the run must fail and print neither figure. The offset bench must read +3 mV and -3 mV, each within 1 uV, from a DC source in series with inp; the buffer's gain there is 1e9, because 1e6 would itself leave 0.6 uV.

### Crossings

The corners of the specification pair the slow devices with the high passives and the fast with the low, but the UGF follows the reference current, which follows RB, and Cc, which follows the cap corner, more than it follows the devices. `signoff/crossings.toml` includes `signoff/opamp.toml` and adds the other 14 crossings, so that every process meets the passives at both extremes at -40 and 125 C. `make crossings` runs the loop and supply benches on the schematic at all 25 corners without mismatch samples, then `avenull crossings`, which prints each row at every corner, the worst corner of each row, whether each own mismatch row sits at the worst corner of its figure, and every row that misses. It runs outside CI. `avenull crossings` reads a configuration through its `include` chain, where every file adds its corners and rows, a corner or row name that repeats is an error and exactly one file sets `kit`. It reads the `spec/values.csv` of each bench's run folder, and fails on a missing or garbled file, on a row without a value at some corner and on a corner that the configuration does not have.

`make crossings` has not been run on the committed sizing. The sizer's check in ngspice, `design/check.csv` (the run of `avenull size` of 2026-12-26 that wrote the committed sizing), covers the same 25 corners on the same netlist and gives:

| Corner | Process | Temp (C) | Passives | gain (dB) | ugf (MHz) | pm (deg) | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | tt | 27 | typical | 74.05 | 24.78 | 79.81 | 182.5 |
| ss_hot | ss | 125 | high | 74.07 | 22.84 | 83.97 | 208.5 |
| ss_cold | ss | -40 | high | 73.71 | 20.10 | 84.03 | 125.3 |
| ff_hot | ff | 125 | low | 72.91 | 32.48 | 73.58 | 287.6 |
| ff_cold | ff | -40 | low | 73.76 | 29.41 | 74.22 | 174.1 |
| sf_hot | sf | 125 | typical | 74.01 | 27.70 | 78.82 | 241.1 |
| sf_cold | sf | -40 | typical | 73.86 | 24.54 | 79.13 | 145.1 |
| fs_hot | fs | 125 | typical | 72.12 | 25.84 | 79.49 | 242.5 |
| fs_cold | fs | -40 | typical | 73.43 | 23.24 | 79.69 | 146.4 |
| ff_cold_high | ff | -40 | high | 73.35 | 19.20 | 83.49 | 126.4 |
| tt_cold_low | tt | -40 | low | 74.01 | 30.21 | 74.33 | 173.4 |
| tt_hot_low | tt | 125 | low | 73.54 | 33.37 | 73.41 | 286.8 |
| tt_cold_high | tt | -40 | high | 73.56 | 19.71 | 83.76 | 125.8 |
| tt_hot_high | tt | 125 | high | 73.63 | 22.25 | 83.97 | 209.2 |
| ss_cold_low | ss | -40 | low | 74.19 | 30.83 | 74.45 | 172.7 |
| ss_hot_low | ss | 125 | low | 74.03 | 34.16 | 73.21 | 286.0 |
| ff_hot_high | ff | 125 | high | 73.08 | 21.60 | 83.93 | 209.9 |
| sf_cold_low | sf | -40 | low | 74.12 | 30.73 | 74.13 | 172.5 |
| sf_hot_low | sf | 125 | low | 73.98 | 34.19 | 73.16 | 285.8 |
| sf_cold_high | sf | -40 | high | 73.61 | 19.92 | 83.45 | 125.3 |
| sf_hot_high | sf | 125 | high | 73.98 | 22.78 | 83.69 | 208.6 |
| fs_cold_low | fs | -40 | low | 73.60 | 28.94 | 74.57 | 174.1 |
| fs_hot_low | fs | 125 | low | 71.85 | 31.87 | 73.85 | 287.6 |
| fs_cold_high | fs | -40 | high | 73.25 | 18.99 | 84.09 | 126.3 |
| fs_hot_high | fs | 125 | high | 72.27 | 21.27 | 84.34 | 209.8 |

The UGF is least at fs_cold_high (18.99 MHz, against 19.20 MHz at ff_cold_high and 20.10 MHz at ss_cold), the gain at fs_hot_low (71.85 dB), the phase margin at sf_hot_low (73.16 deg) and the supply at fs_hot_low (287.64 uA, against 287.63 uA at the locked corner ff_hot). No row misses at any crossing, so no crossing needs a row or a listed miss of its own. The two own mismatch rows run at ff_cold_high and fs_hot_low (see *Benches*).

## Device tables

The sizer works from tables of the kit's own models, not from square-law fits. Every table is a CSV file whose first line names the command that wrote it, and the gm/ID tables are committed gzipped. `make tables` writes all of them into `tests/cases/`, where they are committed, and the loader in `src/tables` reads them. The sweeps load `libs.tech/combined/sky130.lib.spice`, run one ngspice a table on one thread, and fail on any error or warning in the log or on a wrong count of rows.

**gm/ID tables** (`gmid/DEVICE_CORNER_TEMP.csv.gz`, with -40 C written as `m40`) cover nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt, ss, ff, sf and fs and at -40, 27 and 125 C. Every device is 5 um wide, the finger width that the generator draws, at lengths of 0.15 (0.35 for pfet_01v8_lvt), 0.5, 1, 2, 4 and 8 um. VGS runs from 0 to 1.8 V in 50 mV steps at VDS of 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5 and 1.8 V. The grid is dense below 0.3 V because gds/ID falls by orders of magnitude there, and it reaches 1.8 V because M7 sits at VSD = 1.2 V and the pfet_01v8 diodes at up to 1.3 V. The source sits above the bulk where the block needs it: nfet_01v8_lvt at VSB of 0 to 0.8 V and pfet_01v8_lvt at 0 to 1.0 V in 0.2 V steps, nfet_01v8 at 0, 0.1 and 0.2 V, and pfet_01v8 at 0 only. The pfet_01v8_lvt axis reaches 1.0 V because the pair with its n-well on vdd sits at VBS = 0.75 V at fs 125 C with 8 fingers and at 0.87 V with 40. Voltages are magnitudes, so for a pfet `vgs` is VSG and `vsb` is VBS. Values keep five significant digits. `gzip -n -9` writes each table with no name or time stamp in its header, so CI's rebuild of its list compares byte for byte, and the loader reads the files through flate2.

| Column | Unit | Meaning |
|---|---|---|
| `l`, `vds`, `vsb`, `vgs` | um, V | length and bias |
| `id_w` | A/um | channel current per width |
| `gm_id`, `gds_id`, `gmb_id` | 1/V | gm, gds and gmb over ID |
| `cgg_w` | F/um | gate capacitance with the three overlaps |
| `cgd_w`, `cgs_w` | F/um | gate charge against the drain and the source, with the gate's overlap to each |
| `cdg_w`, `csg_w` | F/um | drain and source charge against the gate, with the same overlaps |
| `cds_w`, `csd_w` | F/um | drain charge against the source and source charge against the drain |
| `cdd_w` | F/um | drain capacitance with the gate overlap and the drain junction along the gate edge |
| `css_w` | F/um | source capacitance with the gate overlap and the source junction along the gate edge |
| `vdsat` | V | the model's saturation voltage |
| `sid_1k`, `sid_100k` | A^2/Hz per um | drain noise current density at 1 kHz and 100 kHz |

ID is the model's channel current, not the drain terminal's, so that drain leakage in deep weak inversion cannot fake a gm/ID peak. The loader gives ft as gm/ID ID/W / (2 pi cgg/W), so the tables do not carry it.

The nine capacitance columns hold the whole independent block of the intrinsic charge matrix over gate, drain and source. ngspice gives cXY as dQX/dVY. Each column off the diagonal is minus dQX/dVY with the overlap between its two terminals, which makes it positive in normal operation, except that cds_w is negative in saturation and csd_w changes sign. The diagonal columns are dQX/dVX with the terminal's overlaps and the junction along the gate edge, which is the only junction of a finger with no diffusion. Each row and each column of the full matrix sums to zero, so the bulk row and column follow and are not stored. Against a direct AC run of one point of each lvt device at tt 27 C, the diagonal columns agree within 0.89% and the others within 0.44% of cgg (`cargo test --release --test table_spots -- --nocapture` on 2026-12-25).

**Triode tables** (`triode/DEVICE_CORNER_TEMP.csv`) hold the conductance of nfet_01v8_lvt and pfet_01v8_lvt at every corner, temperature, length and VSB above, for the Rz device, with VGS in 25 mV steps. `gds0_w` is the conductance per um at VDS = 0 and `gds10_w` at VDS = 10 mV, both from the terminal currents 1 mV either side, so they include the diffusion resistance that the model's own gds leaves out (0.84% at l = 2 um, VGS = 1 V, VSB = 0.4 V, tt 27 C, as `cargo test --release --test table_spots -- --nocapture` printed it on 2026-12-25). `id10_w` is the current per um at 10 mV.

**Junction tables** (`junction/DEVICE_CORNER_TEMP.csv`) hold the drain junction capacitance of the four devices at every corner and temperature, per um^2 of diffusion (`c_area`, F/um^2) and per um of diffusion edge away from the gate (`c_perimeter`, F/um), at reverse voltages `vr` from 0 to 1.8 V in 0.1 V steps. The run that writes a gm/ID table measures them in ngspice as differences of capbd between 5 um fingers with the gate off, one with 10 um^2 more drain area and one with 10 um more drain edge. The kit's subcircuit passes AD and PD in um^2 and um under the library's scale, so AD = 10 reads back as 1e-11 m^2. The models use permod = 1, under which BSIM4 takes PD to include the gate edge, subtracts the finger width from it and drops a negative rest under reverse bias. A netlist therefore gives PD as the edge away from the gate plus the finger width, and the run fails if a PD below the width moves capbd. `JunctionTable::capacitance(area_um2, perimeter_um, reverse_v)` takes the edge away from the gate and the reverse voltage as a magnitude, interpolates with the monotone cubic in `vr`, and refuses a voltage off the table and a negative area or perimeter. On a drawn finger (AD = 1.45 um^2, PD = 10.58 um) at ff 125 C and 0.65 V, the table gives the diffusion's capbd within 0.11% of a direct run for nfet_01v8_lvt and within 0.01% for pfet_01v8_lvt.

`make tables JOBS=6` took 383 s on this project's 8-core build machine on 2026-12-25 (the stage time that it printed), with the junction runs added and six of the cores given to it. It wrote 43,252,188 bytes of tables in all as committed. The gm/ID tables take 40,020,431 bytes gzipped and would take 115,221,529 as plain text, and the junction tables take 41,187. It prints the bytes of each kind and of `tests/cases` as a whole (43,364,935 bytes in that run), and fails when the folder is above the project's limit of 80 MB, 10^6 bytes to the MB.

**Mismatch tables** come from fixed-seed samples of the library's `tt_mm` section. `mismatch/vth.csv` holds, for each of the four transistors 5 um wide at each table length, the sigma of VGS over 200 diode-connected samples at 100 nA per square (W/L), near threshold, and the Pelgrom coefficient `avt` = sigma sqrt(W L) in V um. `mismatch/res_xhigh_po.csv` holds res_xhigh_po at w = 0.35, 0.69 and 1.41 um and l = 0.7 and 4 um, 1000 samples a size driven by a DC current: the relative sigma of the body and of one head, with `a_body` = sigma sqrt(W L) and `a_head` = sigma sqrt(W). The loader averages `a_body` and `a_head` over the lengths of a width. ngspice draws each head of a resistor on its own, where the card gives both heads one parameter, so the table counts each head as a sample of one head, and the loader adds the two heads as one term (the larger of the two readings).

**Passive tables** hold res_xhigh_po at w = 0.35, 0.69 and 1.41 um (`passives/res_xhigh_po.csv`: ohm per square of the body, the card's length loss `dl`, ohm per head) and cap_mim_m3_1 (`passives/cap_mim_m3_1.csv`: F/um^2 of area and F/um of edge), each at its typical, low and high corner, which are the library sections tt, ll and hh. Both are fitted to ngspice runs of several sizes at 25 C. ngspice leaves out the body's temperature coefficients (finding L3 of the *Design review of the first plan*), so the resistor table also carries the card's tc1, tc2 and tnom for the body and the head, and the loader applies them: R(T) = R_square (L - dl) / W (1 + tc1 dT + tc2 dT^2) + 2 R_head (1 + tc1 dT + tc2 dT^2) with the head's own coefficients, dT = T - tnom.

### The loader

The loader in `src/tables` interpolates every table with a monotone piecewise cubic Hermite curve in VGS, VDS and VSB. Its node slopes are Fritsch and Butland's weighted harmonic means, which meet Fritsch and Carlson's conditions, so the curve is monotone wherever its data are and never overshoots a peak. A column that is positive in every table is interpolated as its logarithm: ID, gds/ID, gmb/ID, cgg, cgs, cdg, cdd, csg, css and both noise densities, and every triode column. gm/ID, vdsat, cgd_w, cds_w and csd_w are interpolated on their value, because a logarithm would refuse the tables where they change sign. In the tables that `make tables` wrote on 2026-12-25, cgd_w is below zero at pfet_01v8 ff, l = 0.15 um (173 rows at 125 C), cds_w is above zero in 2,316 of the 649,350 rows (short devices in strong inversion at low VDS), and csd_w is above zero in 61,364. A lookup at a VDS and VSB between table values first builds the sweep over VGS there (the cubic in VDS, then in VSB, at each gate voltage of the table), and then works on that one curve. A straight line in VSB would also do, but the cubic is closer: on the first 43 points of the fixed list below, the largest ID/W error was 0.80% with a straight line and 0.27% with the cubic (two runs of `cargo test --release --test offgrid` on 2026-12-25).

Length is not interpolated. The kit's models are binned in length, and even a cubic in ln L leaves gds/ID and ID/W 5% to 19% off between table lengths (up to 95% below 0.5 um). So a length that is not one of the table's is refused with the list of its lengths, in the gm/ID and triode tables alike, and the sizer picks lengths from that list.

| Lookup | Use | Refused |
|---|---|---|
| `lookup_vgs` | at a gate voltage | outside the table's VGS |
| `lookup_id_w` | at a current per width, by inverting the cubic on ln ID; for weak and moderate inversion | outside the curve's ID/W |
| `lookup_gm_id` | at a gm/ID on the falling branch; for strong inversion | outside the branch, or within 10% of its top |

The falling branch is the run of gm/ID that ends at VGS = 1.8 V. For most curves it starts at the weak-inversion peak. pfet_01v8 has a second hump in moderate inversion on 658 of its 1170 curves in the same tables (at l = 0.15 um and VSD = 0.6 V it rises from 14.2 to 15.3 1/V between VSG of 0.45 and 0.65 V at tt 27 C), and there the branch starts at that hump. A lookup by gm/ID is refused above 90% of the branch's top, because gm/ID is flat there and a small error in it moves VGS far. At pfet_01v8, ss -40 C, l = 0.5 um and VSD = 0.6 V the earlier tables put VSG 24 mV low at gm/ID 21.595 against a top of 21.60 (finding T3 of the *Review of the tables change*). With the margin, the points of the fixed list between 80% and 90% of the top miss VGS by 0.26 mV at most, in the run of `tests/offgrid.rs` named below.

Any other query off a table (a VDS or VSB past the ends, a corner or temperature with no file) is an error that names the quantity and the table's range. It is never clamped. A missing file or a garbled line is an error that names the file and the line, and a truncated or garbled gzip file is an error that names the file.

### Accuracy between grid points

`tests/cases/tables/offgrid.csv` lists 44 points between grid points, written by `tests/cases/tables/offgrid.rs` (`cargo run --release --example offgrid`). They cover the four devices at all five corners at -40 and 125 C, in weak inversion (within the refused margin), just below the margin, and in moderate and strong inversion. VDS lies between 0.2 and 1.6 V and VSB between table values, at table lengths. Named points add M7 (pfet_01v8 at VSD = 1.2 V, ff 125 C), a pfet_01v8 diode at VSG = VSD = 1.25 V at ss -40 C, the pair at VBS = 0.85 V at fs 125 C, and the flat top of finding T3. `tests/offgrid.rs` runs one direct ngspice operating point at each and holds the loader to ID/W, gm/ID, cgg/W, cdd/W and css/W within 2%, gds/ID within 10%, and VGS at a given ID/W or gm/ID within 3 mV. It holds cgd, cgs, cdg, cds, csg and csd within 3% of cgg at the same point, because cds and csd pass through zero. A point that misses stays in the list as a listed miss, and a charge column that misses would stand in `signoff/pending` as `miss:tables:COLUMN`. No charge column misses. One point misses in VGS: at g31 (pfet_01v8_lvt, tt -40 C, l = 8 um, VBS = 0.93 V) VGS at a given gm/ID is 3.69 mV off, because gm/ID sits on a shoulder there and falls only from 22.8 to 21.6 1/V over 0.1 V of VSG. The lookup by ID/W at the same point is 0.04 mV off.

The run of `cargo test --release --test offgrid -- --nocapture` on 2026-12-25 gave these magnitudes over the 44 points. VGS at a given gm/ID was scored at 33 of them. The other 11 lie inside the refused margin (the 10 weak-inversion points) or, at the flat top, just above the top that the table gives.

| Quantity | Median | 90th percentile | Largest | Worst point |
|---|---|---|---|---|
| ID/W | 0.03% | 0.12% | 0.28% | g13, nfet_01v8_lvt ss -40 C |
| gm/ID | 0.03% | 0.25% | 0.41% | g29, pfet_01v8 fs -40 C |
| gds/ID | 0.05% | 0.35% | 3.32% | g04, nfet_01v8 ss 125 C |
| cgg/W | 0.00% | 0.03% | 0.17% | g04 |
| cgd/W, of cgg | 0.00% | 0.02% | 0.31% | g04 |
| cgs/W, of cgg | 0.00% | 0.03% | 0.08% | g04 |
| cdg/W, of cgg | 0.00% | 0.01% | 0.18% | g04 |
| cds/W, of cgg | 0.00% | 0.02% | 0.10% | g04 |
| csg/W, of cgg | 0.00% | 0.02% | 0.07% | g04 |
| csd/W, of cgg | 0.00% | 0.01% | 0.13% | g04 |
| cdd/W | 0.00% | 0.09% | 1.61% | g04 |
| css/W | 0.01% | 0.05% | 0.10% | g39, pfet_01v8_lvt fs -40 C |
| VGS at a given ID/W | 0.02 mV | 0.06 mV | 0.21 mV | g20, nfet_01v8_lvt fs 125 C |
| VGS at a given gm/ID | 0.12 mV | 0.56 mV | 3.69 mV | g31, the listed miss |

`avenull tables probe --seed N --points K` draws K random points between grid points instead, one device, corner, temperature and table length each, with VDS and VSB uniform over the table and VGS uniform from where ID/W reaches 10 nA/um to 1.8 V. It runs them in parallel, one ngspice thread and one folder a worker, prints its progress, and reports the spread of each quantity with its worst point. Points below the falling branch, inside the refused margin or outside the branch are counted and listed, and VGS at a given gm/ID is scored on the rest. The probe is a score, not a gate. A missing or garbled table or a failed run is an error.

`avenull tables probe --seed 20261226 --points 40` on 2026-12-25 (26 s on 8 cores) gave these magnitudes. One point, pfet_01v8 at sf -40 C and VSG = 1.076 V, lay below the falling branch, so VGS at a given gm/ID was scored at 39.

| Quantity | Median | 90th percentile | Largest |
|---|---|---|---|
| ID/W | 0.01% | 0.13% | 0.59% |
| gm/ID | 0.01% | 0.10% | 0.24% |
| gds/ID | 0.11% | 0.60% | 1.43% |
| cgg/W | 0.00% | 0.03% | 0.07% |
| cgd/W, of cgg | 0.00% | 0.04% | 0.10% |
| cgs/W, of cgg | 0.00% | 0.02% | 0.19% |
| cdg/W, of cgg | 0.00% | 0.03% | 0.07% |
| cds/W, of cgg | 0.00% | 0.02% | 0.21% |
| csg/W, of cgg | 0.00% | 0.01% | 0.03% |
| csd/W, of cgg | 0.00% | 0.01% | 0.04% |
| cdd/W | 0.04% | 0.43% | 1.11% |
| css/W | 0.00% | 0.02% | 0.12% |
| VGS at a given ID/W | 0.04 mV | 0.44 mV | 2.34 mV |
| VGS at a given gm/ID | 0.03 mV | 0.48 mV | 1.44 mV |

## Design equations

The sizer's hand arithmetic lives in `src/equations` as plain functions in SI units, each named for what it returns. They take gm, gds and capacitance from any source, so the sizer can feed them from the tables. Only the functions whose names start with `square_law` assume square law.

| Module | Contents | Source |
|---|---|---|
| `miller` | input and output poles, exact and approximate, and both roots of the two-pole network; the right-half-plane zero gm6 / (2 pi Cc); the zero 1 / (2 pi Cc (1/gm6 - Rz)) with its sign (negative is the left half plane); Rz = 1/gm6; the pole-cancelling Rz = (CL + CE + Cc) / (gm6 Cc) and its form without CE | Lecture 11, IL2218: "Miller compensation of two stage Op amp", "Right half plane zero", "RHP Zero removal" |
| `triode` | square-law triode resistance and the gate drive that it needs for a given Rz, the tutorial's diode W/L beside the square-law one, and Rz gm6 of the nfet replica from (W/L)9, (W/L)11, (W/L)6 and I11/I6 | Improving OP-AMP Phase Margin Tutorial, sections 4 and 5 |
| `bias` | kT/q, the beta multiplier's current n UT ln(K) / RB and gm ln(K) / RB in weak inversion, and its square-law gm (2/RB)(1 - 1/sqrt(K)) | |
| `stage` | DC gain gm1 gm6 / ((gds2 + gds4)(gds6 + gds7)), UGF gm1 / (2 pi Cc), slew rate I5 / Cc, input noise sqrt(2 (S1 + S3)) / gm1 from drain noise densities, and the offset sigma from the threshold sigmas of M1 to M4 with the mirror's scaled by gm3/gm1 | |
| `loop_model` | `Circuit`, a linear network of conductances, capacitances and transconductances solved by nodal analysis at each frequency; `MosSignal`, a transistor's gm, gds, gmb, charge matrix and drawn junctions; the loop gain with one node held at 1 V or across a break in the feedback wire; DC gain, UGF and phase margin; the settling time after a step on one node; `LoopNetwork`, the textbook network of four nodes | Middlebrook's two-injection formula for the break |
| `amplifier` | the whole amplifier in unity feedback as a `Circuit` of eight nodes, every device of the signal path and of the Rz replica at its own nodes, with the feedback wire cut for the loop probe or closed for a step on inp | |

A zero, negative, infinite or NaN value where a positive one is needed is an error that names the quantity.

The loop model is a nodal solution. `Circuit` holds the admittance matrix G + sC of a network. `Circuit::mos` stamps a transistor at its drain, gate, source and bulk: gm, gds and gmb, the nine entries of its charge matrix over gate, drain and source (dQi/dVj, transcapacitances included, the bulk row and column from the sums), and the junctions of its drawn diffusion from drain and source to bulk. `Amplifier` is the whole block on eight nodes: the output, inn, the pair's tail, the mirror node, X, the node between Rz and Cc, M9's gate (`rz_gate`) and the replica node between M11 and M10. M1 to M7 and M9 each sit at their own terminals. M9's gate is held by the small-signal values of M11, M10 and M12, not by AC ground. vdd, vss, vcm and bias_p are AC ground. With the pair's n-well on the tail, the well's capacitance to the substrate sits on the tail node. The loop is read as a loop bench reads it. The feedback wire from the output to inn is cut, and a voltage in series and a current into the output are combined by Middlebrook's formula T = (Tv Ti - 1) / (Tv + Ti + 2), so that the load of inn on the output is counted. The loop gain is scanned at 40 points a decade from 1 mHz to 1 THz and the unity crossing is bisected 60 times, with the phase unwrapped from DC. A loop that is not above unity at DC, that is still above unity at 1 THz, or that crosses unity more than once is an error that says so. A singular matrix or a gain that is not finite is an error that names the frequency.

`LoopNetwork` is the textbook network of four nodes: the mirror node (conductance gm3 and its capacitance, which form the mirror's pole and the doublet's zero at twice its frequency), X (gds2 + gds4 and its capacitance), the node between Rz and Cc, and the output (gm6, gds6 + gds7 and the load), with the pair's tail as a fifth node when given. It is written into a `Circuit` and solved the same way. A unit test in `src/equations/amplifier.rs` holds `Amplifier` to `LoopNetwork` on devices that carry only the textbook's values.

`Circuit::settling_s` gives the time for one node to settle within a band of its final change after a unit step on another node, which is held at the step. The other nodes are the state, with x' = A x and A = -C⁻¹G over them, so each of them needs capacitance, and a capacitance matrix that cannot be inverted is an error that names the nodes without any. The state just after the edge follows from charge conservation and the final state from the DC solve. The distance between them is stepped exactly by exp(A h) over the step bench's 1 us window at 0.1 ns, and the settling time is the last sample outside the band, interpolated linearly to the band's edge. As on the bench, a step whose output is still outside the band in the last 200 ns, or moves by less than half the step or against it, is an error. `Amplifier::closed_loop` wires the same devices as the buffer, with M1's gate on the output and M2's on inp, driven in the place of inn, and `Amplifier::settling_s` gives its settling to 0.1% (`SETTLING_BAND`). The unit tests hold a single pole to 10 ns ln 1000, and two real poles and a ringing pair to the last band crossing of their step responses found by a fine search. On the devices of the textbook test, `Amplifier::settling_s` agrees with the textbook block closed by hand, 51.97 ns against the 50.43 ns of a single pole at the loop's UGF.

`tests/cases/equations/loop.sp` is the same network written as an ngspice deck, with values near the hand-sized block in the "Operating point and budgets" section of *Avenull architecture*: gm1 = 300 uS, gm6 = 1.8 mS, CL = 5 pF, Cc = 2 pF, Rz = 3 kOhm and a mirror pole at 24 MHz. In the run of `cargo test --release --test equations -- --nocapture` on 2026-12-25 the model gave 21.466 MHz and 82.298 deg against ngspice's 21.467 MHz and 82.298 deg. In the same run the model without the doublet gave 100.78 deg, so the doublet alone moves the margin by 18.5 deg at this point.

Of the tutorial's worked values, the code reproduces Rz = 1/gm6 = 2 kOhm at 500 uA/V, the pole-cancelling 122 kOhm at CL = 15 pF and Cc = 0.25 pF, and 1.434 V of gate drive for 122 kOhm at KP = 15.035 uA/V^2, W/L = 1 and |VTP| = 0.8889 V (the tutorial prints 1.43 V). It does not reproduce the W/L of 9 and 0.11 of the diode chain in section 5. The tutorial's printed rearrangement W/L = KP (VGS + VT)^2 / (2 ID) gives 4.04 and 33.5, and the square-law inverse 2 ID / (KP (VGS - VT)^2) gives 4.55 and 0.055. A unit test prints all three and does not gate on them. Every value in this paragraph is as `cargo test --release --lib equations -- --nocapture` printed it on 2026-12-25.

## Bias model

Every current of the block comes from a constant-gm reference inside it. `opamp_bias` holds the reference, its start-up, the bias diode M8 and the Rz replica, with the geometry of `design/opamp.toml`. It is written to `netlist/opamp_bias.spice`, which signoff rebuilds and compares. Its layout comes later.

| Device | Kind | Nets (d g s b) | Role |
|---|---|---|---|
| MB1 | nfet_01v8, 12 x 5/4 | nb nb vss vss | diode of the reference |
| MB2 | nfet_01v8, 48 x 5/4 (K = 4) | pb nb rs vss | its source on RB |
| MB3, MB4 | pfet_01v8, 2 x 5/8 each | nb pb vdd vdd, pb pb vdd vdd | 1:1 mirror, MB4 the diode |
| RB | res_xhigh_po, w 1.41, l 6.055 um | rs to vss | 8.95 kOhm at tt 27 C as built |
| MS1, MS2 | pfet_01v8 0.42/8, nfet_01v8 4 x 5/4 | su nb vdd vdd, su nb vss vss | invert nb into su |
| MS3 | nfet_01v8 1/1 | pb su vss vss | pulls pb down while nb is low |
| MB5 | nfet_01v8, 12 x 5/4 | bias_p nb vss vss | carries the reference to M8 |
| M8 | pfet_01v8, 2 x 5/4 | bias_p bias_p vdd vdd | bias diode, master of M5, M7 and M12 |
| M12 | pfet_01v8, 9 x 5/4 | rz_gate bias_p vdd vdd | feeds the replica |
| M11 | nfet_01v8_lvt, 3 x 5/1 | rz_gate rz_gate rep vss | sets the gate of M9 |
| M10 | nfet_01v8_lvt, 3 x 5/0.5 | rep rep vss vss | copies VGS6 at M6's current density |

The sizes are those of the committed `design/opamp.toml`. The cell's ports are `bias_p rz_gate vdd vss`. M5 (19 x 5/4), M7 (33 x 5/4), M6 (13 x 5/0.5) and M9 (3 x 5/1) sit outside it. The design file refuses a copy that does not share its master's device and length (M5, M7 and M12 against M8, M10 against M6, M11 against M9, MB5 against MB1), an unequal MB3 and MB4, and K below 2.

`avenull bias` solves this circuit at each corner of `signoff/opamp.limits.toml` from the tables of that corner, and never from square law. The reference is solved for the current of MB2 by a scan and a bisection. Every device is looked up at its own VDS and VSB, so MB2 sits at VSB = I RB and M11 at VSB = VGS10. M8 takes MB5's current, and M5, M7 and M12 mirror it at their own VSD. M5's drain is the pair's source (the pair at I5/2 with its n-well on the net that the design file names), and M7's is the output at vcm, as in unity feedback. M6 carries I7 with its drain at vcm, which sets X = VGS6 and gm6. M9 is read from the triode table at VGS = VGS10 + VGS11 - VGS6 and VSB = VGS6. Every solve stops after a fixed count of steps, and one that does not converge is an error that names the corner. The tables are swept on 5 um fingers, and the kit's models are binned in width, so the model refuses any other finger width. MS1 is the one exception. It is a narrow pull-up, and its current in the table is only an estimate (the start-up bench will measure it).

RB is taken twice. "As built" applies the card's tc1 and tc2 to the body, which is what silicon does. "As simulated" keeps the body at its nominal value and applies only the heads' coefficients, which is what ngspice does. For the committed sizing, `avenull bias` (its run of 2026-12-27) puts RB at ff 125 C at 6.08 kOhm as built against 7.63 kOhm as simulated, and the supply with the reference nominal at 365.4 uA against 287.5 uA.

The mismatch budget moves each of MB1 to MB5, M8, M5, M7, M12 and RB by one sigma from the mismatch table, in both directions, solves again, and adds the changes in quadrature. Each current is printed at nominal and at 3 sigma low and high, and a corner where 3 sigma of I5 is above 10% is marked `over`. For ss_cold and ff_hot the model also prints each part's share and the area at which it would take an equal share of the 10%. By a hand calculation from the mismatch table's body coefficient, an RB of 0.35 um width, the width that *Avenull architecture* gives in "Reference and start-up", would be about 1.45 um long for the same 10.5 kOhm and would alone spread I5 by about 20% at 3 sigma, so RB is 1.41 um wide.

The pfet Rz option is modelled and refused. A pfet_01v8_lvt of M9's size, with its n-well on its own source (its kindest case), is set to the nfet's Rz at each corner from the pfet triode table. For the committed sizing the same run of `avenull bias` puts its gate 0.388 to 0.700 V below the 0.2 V that a replica's current sink can hold above vss, worst at sf 125 C.

The same run gave:

| Corner | Iref as built (uA) | Supply as built, 3 sigma high (uA) | I5 at 3 sigma | Rz gm6 | M12 headroom and need (V) |
|---|---|---|---|---|---|
| tt 27 C | 5.51 | 195.6 | 6.7% | 4.59 | 0.575, 0.324 |
| ss -40 C | 3.20 | 113.7 | 8.0% | 4.10 | 0.505, 0.252 |
| ff 125 C | 10.93 | 386.5 | 5.9% | 5.26 | 0.608, 0.455 |

The least M12 headroom is at fs 125 C, 0.080 V above its need. The least start-up release, as built, is at fs -40 C, with nb 49 mV above the trip point plus 50 mV.

### Against ngspice

The figures of this section come from the sizing of commit 78ebe76. The tests passed on the committed sizing in the run of `cargo test --release` on 2026-12-26, whose figures were not copied here.

`tests/bias.rs` runs the committed `opamp_bias` with the first stage, M5, M6, M7 and M9 around it (the decks in `tests/cases/bias/`, one thread a run). X is servoed so that the output sits at vcm. Rz is read from an AC current of 1 A into M9's drain at 1 kHz. The run of `cargo test --release --test bias -- --nocapture --test-threads 2` on 2026-12-26, on that sizing, gave:

| Run | Reference current | VGS11 | Gate of M9 | Rz |
|---|---|---|---|---|
| tt 27 C, as simulated | -0.10% | -0.02% | -0.01% | -0.26% |
| ss -40 C, as simulated | -0.12% | -0.02% | -0.01% | -0.10% |
| ff 125 C, as simulated | -0.15% | -0.02% | -0.02% | -0.15% |
| ff 125 C, as built, against a plain RB with the card's tc1 and tc2 | -0.13% | -0.03% | -0.02% | -0.03% |

The bars are 5% and, for Rz, 10%. The same decks hold a pfet_01v8_lvt of M9's size at the source-gate voltage that the pfet option asks for, and its Rz lands within 0.15% of the nfet's. At ff 125 C the stand-in draws 1.27 times the reference current of the kit's resistor.

Eight runs of 25 copies each (seeds 7100 to 7107 at tt and 7200 to 7207 at ss -40 C, with the `tt_mm` and `ss_mm` sections) give 200 mismatch samples a corner, with M5's drain held at the model's pair source. A sample whose start-up stays on would be counted apart (see *Start-up release*), and in the run of 2026-12-26 none did:

| Corner | sigma of Iref, model / samples | sigma of I5, model / samples |
|---|---|---|
| tt 27 C | 1.62% / 1.55% | 2.11% / 2.07% |
| ss -40 C, RB high | 1.72% / 1.69% | 2.50% / 2.38% |

The bar is 25%. A run of the same test on 2026-12-25 with narrower fingers (M11, MB3 and MB4 2 um wide) put VGS11 up to 1.6% low and Rz up to 15% high, which is why the model refuses them.

### Start-up release

MS1 and MS2 invert nb into su, and MS3 pulls pb down while su is high. The start-up lets go of the reference only when nb sits clear above the inverter's trip point, the nb at which MS1 and MS2 carry the same current with su at vdd/2. The model finds the trip point at each corner by a bisection over nb in the tables, MS1 scaled by width as above, and asks nb to stay 50 mV above it. A design whose trip point cannot be bracketed inside the tables is an error that names the corner. `avenull bias` prints nb and the trip point beside the currents.

`tests/startup.rs` sweeps nb on the design's MS1 and MS2 alone in ngspice (the deck in `tests/cases/startup/`), reads the nb at which su crosses vdd/2, and takes nb from the whole `opamp_bias` at its operating point. A run of `cargo test --release --test startup trip_point_against -- --nocapture` on 2026-12-26 on the committed sizing, with MS2 at 4 fingers, gave:

| Corner | Trip point, model / ngspice (V) | nb as simulated, model / ngspice (V) |
|---|---|---|
| tt 27 C | 0.4598 / 0.4840 | 0.5689 / 0.5687 |
| fs 125 C | 0.4326 / 0.4542 | 0.5474 / 0.5475 |

On the sizing of 2026-12-25, with MS2 at 5 fingers, the same test gave 0.4524 / 0.4761 V at tt and 0.4223 / 0.4435 V at fs 125 C. The bar is 5 mV, and both corners are listed misses in `signoff/pending`. On the sizing before (MS2 at one finger) the model was 25 to 28 mV low, and a 0.42 um finger of pfet_01v8 was found to carry 2.3 times (tt) and 1.7 times (fs 125 C) the current per um of the tables' 5 um finger, which the scaling by width leaves out. The model's release margin therefore reads about 25 mV too kind, and the sizer holds nb 30 mV above the trip point plus 50 mV to cover it. By ngspice's trip point, nb sits 85 mV above it at tt and 93 mV at fs 125 C with the reference nominal on the committed sizing.

A wider MS2 lowers the trip point, so the start-up stops pushing at a lower nb. On the sizing before this one, one of the 200 mismatch samples of `tests/bias.rs` at ss -40 C (seed 7205, sample 3) settled in its DC operating point with the start-up half on: nb at 0.534 V, near the trip point, su at 0.704 V and Iref at 0.538 uA against about 3.2 uA. On the sizing of lengths first, the run of `cargo test --release --test bias -- --nocapture` on 2026-12-26 found one sample at tt (seed 7100) with the start-up on, su at 0.662 V and Iref at 0.861 uA, and one at ss -40 C (seed 7200) in a third state with the start-up off and Iref at 111.1 uA against a median of 3.8 uA. Both are listed misses (`miss:startup:stuck:tt`, `miss:bias:other_state:ss_cold`), and the test takes the spread of the currents over the samples that settle in the designed state. The model's release margin does not see such a sample, because it checks nb against the trip point at the normal operating point only, and a mismatched core can also hold a second point with the start-up partly on. Whether a supply ramp can end there is for the startup bench.

## Sizer

`avenull size` works from the specification down to every device. It reads the corners, the load, the input common mode and the rows of `signoff/opamp.limits.toml`, and evaluates the whole amplifier at each corner from that corner's tables. The bias point comes from the bias model below, as built. The first stage is then looked up at its real operating point: M1 and M2 at I5/2 with their drains at VGS3 and at X = VGS6, their VSB set by the n-well's net, and M4 at VDS = VGS6. The loop model (`Amplifier`, in the design equations above) takes every device's gm, gds, gmb and whole charge matrix from the tables at its own VDS and VSB, and the junctions of the diffusion that the netlists draw from the junction tables at each junction's reverse voltage. M9 carries no DC current, so it has no gm. Its channel is Rz from the triode table, and its charge matrix is the triode table's at VDS = +1 mV, wired with X as its drain: the junction on the Rz node leaks enough to settle that node a few nV below X, so the kit's model takes X as the drain. M9's gate sits on its own node, held by M11, M10 and M12. With the pair's n-well on the tail, the well's capacitance from the drawn cell sits on the tail. Noise is sqrt(2 (S1 + S3)) / gm1 from the tables' drain noise at 1 kHz and 100 kHz. Offset is the systematic part from the VDS difference between M3 and M4 and between M1 and M2, plus 3 sigma of the threshold spreads of M1 to M4 from the mismatch table. Each figure is taken with the reference nominal and moved 3 sigma low and high by mismatch, along the direction in which every part of the bias model's budget moves I5.

Two more figures see the doublet that the zero of Rz and Cc can leave in the closed loop. The small step is the same network closed with inn on the output and stepped exactly, by exp(A h) in 0.1 ns steps over the step bench's 1 us window, and read as the step bench reads it, the time to 0.1%. The UGF at 3 sigma takes I5 3 sigma low and then Rz moved 3 sigma of ln(Rz gm6) either way from the replica's mismatch (`replica::rz_sigma`), and subtracts half the span of the UGF between those two. Half the span is taken rather than the fall alone because signoff judges the mean less 3 sigma over its samples, and the UGF climbs faster with Rz than it falls, which widens sigma. The zero's frequency over the UGF, 1 / (2 pi Cc (Rz - 1/gm6)) over the UGF, is reported at every corner and not held.

The sizer also evaluates the 16 crossings that `make crossings` runs as corners of its own (`Specification::with_crossings`) and holds every aim there, on the as-simulated model alone. Their as-built figures carry RB's temperature coefficient at the temperature extremes, which signoff cannot simulate, and belong to the temperature study.

The search starts from a first cut taken from the rows by the hand procedure of the compensation lecture (sections *Miller compensation of two stage op amp* and *RHP zero removal*) and the phase-margin tutorial (section 4). A provisional sizing with the topology's copy ratios gives each corner's I5 and I7 against tt, with the reference 3 sigma low (the slow side) and 3 sigma high (the supply side), on both RB models.

Lengths come first, because at a fixed gm/ID a stage's gain does not depend on its current, so no later change of current brings back a gain that a short device lost. Every combination of the lengths that the sizer draws (0.5, 1, 2, 4 and 8 um) for the pair, the mirror and M6 is tried, 125 in all. M7 and the other copies stay at M8's 4 um. For each one the DC gain comes from the intrinsic gains, gm1 / (gds2 + gds4) times gm6 / (gds6 + gds7), with every device at the cut's current density for those lengths at every corner and both reference sides, and a combination under the gain aim (the row plus 1 dB) goes no further. Each of the others is cut by the hand procedure below and judged in the whole model at the points where a cut at the provisional lengths has its figures at their worst. After one pass, I5 is raised where the noise or the UGF falls short, and the cut is judged again. A combination is kept if its cut holds the gain, phase margin, offset, noise, UGF, UGF at 3 sigma and small-step aims, and the search starts from the kept one with the least supply. Where none is kept, it starts from the one whose cut falls least short of those aims, each aim's shortfall taken against its scale (10 deg or dB, or the figure itself) and at most 10. `avenull size` prints the combinations that were judged, each with its gain, the supply of its cut and the aim that dropped it, and a count of those under the gain aim. For the locked rows 72 of the 125 hold the gain aim, none of them keeps every screened row, and the nearest is the pair and the mirror at 2 um with M6 at 0.5 um, whose cut misses only the phase margin (57.9 deg at ff_hot against 68 deg). Long M6 devices fall far short there (M6 at 4 um gives -58 to -7 deg), because their gate capacitance loads X.

The search keeps the lengths of its start. Where it is refused on a row that lengths move (gain, phase margin, noise or offset), it starts again from the next combination in the same order, at most twice, and a refusal on any other row or on a budget (the spread of I5, for example) ends the sizing at once.

The cut of each combination:

| Step | Quantity | From |
|---|---|---|
| 1 | Cc | 0.4 CL, in MiM plates of equal side |
| 2 | gm1 | 2 pi UGF Cc, with the UGF 5% above the row |
| 3 | I5 | 2 gm1 / (gm/ID) at the corner where that asks most, the pair at half the top of its gm/ID branch at its length at tt |
| 4 | gm6 and I7 | the output pole gm6 / (2 pi CL) at 2.2 times gm1 / (2 pi Cc), M6 at 0.65 of its top |
| 5 | mirror and M10 | the width at which VGS3 and VGS10 equal VGS6 at tt |
| 6 | reference and copies | Iref = I5 / 8 within 1 to 6 uA by RB's length, and M5, M7 and M12 as copies of M8's two fingers |
| 7 | M9 | Rz gm6 from the loop of the cut at the provisional lengths, scaled as the search scales it (below) |
| 8 | I5 | raised with the pair by the square of the noise shortfall at 100 kHz, or by the UGF's shortfall, at most twice in all |

The start then gets MS2, doubled until nb clears the start-up's trip point at every corner (below). Where the least supply among the kept combinations is over 90% of the row, the screen is taken again with the pair and M6 at higher gm/ID (0.6 and 0.72, then 0.7 and 0.8 of the top), and a level whose devices leave the tables or keep none leaves the level before. `avenull size` prints the working as a table before the search. Before the screen it works out the least supply that the UGF and phase-margin rows allow: the pair and M6 at the highest gm/ID that the tables take (0.9 of the top of the branch), Cc at 0.22 CL, the output pole at tan(pm) times the UGF row or further out where an integrator with that pole needs it to settle within the small step's aim, and the bias circuit scaled down to a reference of 1 uA, all at the worst corner of the supply with the reference 3 sigma high. A specification whose supply row is below that is refused with the arithmetic. For the locked rows the least supply is 124.6 uA at ff_hot. The small step asks for the pole at 1.41 times the UGF there, less than tan 60 deg = 1.73, so the phase-margin row sets it.

The search then holds each figure at its worst corner, reference state and RB model. Every aim is held on the worse of the as-built and as-simulated predictions, because sign-off judges the second and the search would otherwise spend margin that only the first has (finding P4). Every step tries a list of 23 changes, each both ways: tail current, pair width, second-stage current, M6 width, M11 width, Cc, the reference core, the reference current through RB's length (MS2 widens as it falls), M12, the replica one copy more or fewer (M11 and M12 at their ratio, with M10 following), MS2 and the pair's n-well net. Where UGF or noise falls short by more than 10%, it also tries a first-stage step sized to the shortfall. A candidate is judged at the points where the last full evaluation found some figure at its worst or next worst, and the chosen change is evaluated again at every corner. Where no single change helps, the eight best are each followed by every change, and last every pair of changes is tried. A chosen change that leaves the tables at a corner that its judgement skipped is dropped for the next best. Three counts follow the others at every step: the mirror and M10 for VGS6, and M9 for the Rz gm6 aim. That aim comes from the loop: the sizer scales Rz in the networks of the four corners and models with the least phase margin, the two with the slowest small step and the two with the least UGF at 3 sigma, and keeps the value that leaves the least shortfall of the phase margin with Rz 20% either way, the small step and the UGF at 3 sigma, and among equals the best phase margin. A sizing that the search has already passed through is not taken again, because two changes that undo each other could otherwise take turns for every step that is left. Where no change or pair of changes brings the failing rows closer and a row fails only as built, that row is held as simulated from there on, which is what sign-off judges, and the summary lists its as-built figure for the temperature study. The first phase stops after 30 steps, or where six steps in a row take less than 2% off the best shortfall that it has reached, the sum that ranks the candidates. A specification that no change brings closer is refused with the row (or the budget), the corner, the model, the reference and the best figure, followed by every aim that still fails with its figure and shortfall, and nothing is written.

Once every binding aim holds, a second phase lowers the supply at its worst corner, and then the area, one change a step, while every aim and every stretch row that held still holds. A change must take 0.5% off to be kept. Where no single change keeps every aim, the four changes that lower the supply most are each followed by every change. The phase-margin aim is one of the aims, so it is never traded for current (finding P3). The phase stops after 30 steps or when no change helps.

A third phase then takes the replica's mismatch (see *The replica's mismatch*). It copies M10, M11 and M12 two, three and more times over, which keeps every current density and so VGS10, VGS11, Rz and the loop where the search left them, and stops once 3 sigma of Rz gm6 from mismatch is within 15% at every corner and model, or before the copy that would break an aim. A sizing that cannot reach 15% stands, and the summary gives its spread. This phase runs after the search rather than as one of its aims, because as an aim it turned the search's path for every other figure (see the attempts below).

The finished sizing is then run in ngspice on the schematic at every corner with the check's deck below. The schematic's phase margin at each corner, less what the model loses there with Rz 20% either way, must hold 68 deg. Where it does not, the sizer steps back along the second phase (to its middle, then to its start) and runs again, and refuses with the figures if no sizing held after three runs. A missing ngspice or a failed run is an error. The ngspice figures go to `design/check.csv`, and the summary prints them beside the model's.

The sizer aims inside the rows: UGF 5% above its minimum, noise and offset 5% below their maximum, gain 1 dB above its minimum, and 68 deg of phase margin with Rz gm6 20% either way. The UGF at 3 sigma is held at the row itself, and the small step within 1.3 times a single pole's settling to 0.1% at the UGF row, rounded down to the ns as our own row `settle_small` states it (95 ns), both as simulated. The other budgets are held at their limits: VSD1 and VSD2 of 0.3 V or more, M12 and M5 each VSDsat + 0.1 V, 3 sigma of I5 within 10%, and nb 50 mV above the start-up's trip point plus 30 mV for the model's error there (see *Start-up release*). The stretch rows are noise_1k and area, area as the sum of gate, MiM and resistor body area. They are aimed at after the binding rows, never cause a refusal, and the summary lists those that miss and by how much. Progress goes to stderr, one line a step with its number against the limit and the failing figures.

`design/predictions.csv` holds each predicted row and budget at each corner as built and as simulated (RB without its coefficient, as ngspice runs it), each with the reference nominal and 3 sigma low and high. Three budgets there see the doublet: `budget:zero_over_ugf`, `budget:settle_small` (with the reference nominal only) and `budget:ugf_3sigma` (3 sigma low only), whose other cells stay empty. Start-up time, PSRR and the 0.1 V step's settling are listed as not predicted, with the reason. The crossings have no as-built cells. Both files say in their first line that they are generated and by which command, and signoff compares them with the sizing that `make check` writes into `build/design/`.

The committed sizing is the one that `avenull size signoff/opamp.limits.toml` writes from the committed tables. Its run of 2026-12-26 on this project's 8-core build machine took 81.8 s (the time that it printed, with other runs on the machine at a load of about 4), against 127.2 s for the sizer before lengths first. The search started from the pair and the mirror at 2 um and M6 at 0.5 um, which the lengths' screen gave, and took 5 steps of the first phase, 1 trim and 2 steps of the replica phase. The first phase ended at 370.3 uA, the trim brought the supply to 352.8 uA, and the replica phase, which copies M10 to M12 three times over, took it to 387.3 uA, as built at ff_hot with the reference 3 sigma high. In ngspice the same corner draws 287.6 uA. CI sizes again and signoff holds the two equal. The sizing holds every binding budget, each on the worse of the two models, or as simulated where the aim says so:

| Budget | Worst corner and model | Figure | Limit | Margin |
|---|---|---|---|---|
| Supply | ff_hot, as built, 3 sigma high | 387.3 uA | 400 uA | 12.7 uA |
| UGF | ss_cold, as built, 3 sigma low | 16.04 MHz | 15 MHz | 1.04 MHz |
| UGF, I5 and Rz 3 sigma low | fs_cold_high, as simulated | 16.51 MHz | 15 MHz | 1.51 MHz |
| Small step to 0.1% | fs_hot_high, as simulated, nominal | 71.9 ns | 95 ns | 23.1 ns |
| Gain | fs_hot, as built, 3 sigma high | 71.5 dB | 70 dB | 1.5 dB |
| Phase margin, Rz gm6 20% either way | sf_hot_low, as simulated, 3 sigma high | 68.6 deg | 68 deg | 0.6 deg |
| Noise at 100 kHz | fs_hot_high, as simulated, 3 sigma low | 22.3 nV/rtHz | 25 nV/rtHz | 2.7 nV/rtHz |
| Noise at 1 kHz (stretch) | ff_hot, as built, 3 sigma high | 101.7 nV/rtHz | 100 nV/rtHz | -1.7 nV/rtHz |
| Offset, mean and 3 sigma | fs_cold, as built, 3 sigma low | 4.38 mV | 6 mV | 1.62 mV |
| VSD1 and VSD2 | fs_hot, as built, 3 sigma high | 0.480 V | 0.3 V | 0.180 V |
| M12 above VSDsat12 + 0.1 V | fs_hot, as built, 3 sigma high | 0.060 V | 0 V | 0.060 V |
| M5 above VSDsat5 + 0.1 V | sf_cold_low, as simulated, 3 sigma high | 0.028 V | 0 V | 0.028 V |
| nb above the trip point + 50 mV | ff_cold_high, as simulated, 3 sigma low | 44 mV | 30 mV | 14 mV |
| I5 at 3 sigma | ss_cold, as built | 8.0% | 10% | 2.0% |
| Gate, MiM and body area (stretch) | | 4838 um2 | 30000 um2 | 25162 um2 |
| Rz gm6 at 3 sigma of mismatch (replica phase) | ss_cold, as built | 13.4% | 15% | 1.6% |

The stretch row on noise at 1 kHz misses in the model as built at ff_hot with the reference 3 sigma high, and the summary lists it. In ngspice, with the reference nominal, the same corner reads 93.3 nV/rtHz. No row had to be held as simulated alone on this sizing. The zero sits at 1.09 to 1.49 times the UGF over the corners and crossings (Rz gm6 4.59 at tt), and the small step in the model takes 33.5 to 71.9 ns.

The same run's check in ngspice at the nine corners of the specification and at ff_cold_high, reference nominal, against the model as simulated (the summary prints all 25):

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Supply (uA) | Noise 100 kHz (nV/rtHz) |
|---|---|---|---|---|---|
| tt | 74.0 / 74.0 | 24.78 / 24.84 | 79.8 / 79.8 | 182.5 / 182.6 | 17.29 / 17.26 |
| ss_hot | 74.1 / 74.1 | 22.84 / 22.83 | 84.0 / 83.9 | 208.5 / 208.2 | 20.87 / 20.85 |
| ss_cold | 73.7 / 73.7 | 20.10 / 20.16 | 84.0 / 84.0 | 125.3 / 125.5 | 14.97 / 14.90 |
| ff_hot | 72.9 / 72.9 | 32.48 / 32.59 | 73.6 / 73.6 | 287.6 / 287.5 | 19.79 / 19.77 |
| ff_cold | 73.8 / 73.7 | 29.41 / 29.39 | 74.2 / 74.2 | 174.1 / 173.7 | 14.16 / 14.15 |
| sf_hot | 74.0 / 74.0 | 27.70 / 27.73 | 78.8 / 78.8 | 241.1 / 240.7 | 19.81 / 19.81 |
| sf_cold | 73.9 / 73.9 | 24.54 / 24.61 | 79.1 / 79.1 | 145.1 / 145.1 | 14.21 / 14.15 |
| fs_hot | 72.1 / 72.1 | 25.84 / 25.86 | 79.5 / 79.5 | 242.5 / 242.1 | 21.08 / 21.07 |
| fs_cold | 73.4 / 73.4 | 23.24 / 23.20 | 79.7 / 79.7 | 146.4 / 146.2 | 15.15 / 15.14 |
| ff_cold_high | 73.4 / 73.4 | 19.20 / 19.21 | 83.5 / 83.5 | 126.4 / 126.1 | 15.45 / 15.41 |

The least phase margin in ngspice less the model's loss with Rz 20% either way is 68.7 deg.

The pair's n-well stays on vdd, where the first cut puts it. With the same devices and the n-well on the tail, M5 would gain headroom (0.150 V against 0.057 V above VSDsat5 + 0.1 V) and VSD1 and VSD2 would fall to 0.333 V at fs 125 C, both within their budgets, so neither phase had a reason to move it. A pfet_01v8_lvt Rz is refused at this sizing with its gate 0.700 V below the 0.2 V that a replica can hold, at sf 125 C.

The check above is the sizer's own; signoff's benches (see Benches) run the same netlist. `tests/sizer.rs` holds the model's first stage to ngspice at tt, and `tests/loop_model.rs` holds its loop at every corner.

The first-stage check runs the committed `opamp_pair` and `opamp_mirror` netlists with the model's I5 in an ideal tail and X held at the model's VGS6 by a large inductor. In the run of `cargo test --release --test sizer -- --nocapture` on 2026-12-25, VGS3 and VSD2 agree within 0.01%, the current that X cannot take at zero input (I2 - I4, which sets the systematic offset) within 0.14%, and the input noise at 1 kHz and 100 kHz within 0.2%. The bar is 1% for the voltages and 10% for the rest. These figures come from the run on the sizing of commit a66768b (pair 32 x 5/2, Cc 2.298 pF). The test passed on the committed sizing in the run of `cargo test --release` on 2026-12-26, and its new figures were not copied here.

### The loop model against ngspice

`tests/loop_model.rs` wires the committed cells by the netlist writer's own top level (`opamp_bias`, `opamp_pair`, `opamp_mirror` and `opamp_output`, with M5) and CL into one amplifier in unity feedback (`tests/cases/loop/loop.sp`), with every finger's drawn diffusion. The deck reads the loop gain across a break between the output and inn by two AC runs, a voltage in series and a current into the output, combined by Middlebrook's formula, as the model does. Each run is one ngspice thread in a folder of its own.

The structure check feeds the model with ngspice's own operating-point values of every finger (gm, gds, gmbs, the nine intrinsic capacitances, the overlaps and the junctions, from a `.op` of the same netlist) and holds it to the transistor AC run. A missing term in the model shows here, apart from any error of the tables. In the run of `cargo test --release --test loop_model -- --nocapture --test-threads 2` on 2026-12-25 it gave 90.02 deg against 90.02 deg and 25.522 MHz against 25.485 MHz (0.14%) at tt, and 80.61 deg against 80.60 deg and 32.508 MHz against 32.450 MHz (0.18%) at ff 125 C, against bars of 1 deg and 2%. These figures come from the run on the sizing that came before this one (commit a66768b, pair 32 x 5/2, Cc 2.298 pF). The test passed on the committed sizing in the run of `cargo test --release` on 2026-12-26, and its new figures were not copied here.

The model from the tables, as simulated with the reference nominal, is then held to the same deck at all nine corners on three design files: the committed sizing, and the sizings that `avenull size` wrote for the locked specification with every load at 2 pF and at 10 pF (`tests/cases/sizer/load_2pf.toml` and `load_10pf.toml`, with their `opamp.toml` beside them, kept as fixtures and not sized again in the test). The 2 pF sizing differs from that of commit a66768b in Cc (1.842 pF) and M9 (7 fingers). The 10 pF sizing has 52 pair fingers, 26 of M5, Cc of three plates and M9 of 7. The bars are 3 deg of phase margin and 5% of UGF and gain. A point past a bar stays in as a listed miss (`miss:loop_model:SIZING:CORNER` in `signoff/pending`), and none is past. The same run gave: These figures come from the run on the sizing that came before this one (commit a66768b, pair 32 x 5/2, Cc 2.298 pF). The test passed on the committed sizing in the run of `cargo test --release` on 2026-12-26, and its new figures were not copied here.

| Corner | a66768b, PM model / ngspice (deg) | UGF model / ngspice (MHz) | 2 pF, PM (deg) | UGF (MHz) | 10 pF, PM (deg) | UGF (MHz) |
|---|---|---|---|---|---|---|
| tt | 90.1 / 90.0 | 25.53 / 25.49 | 93.8 / 93.7 | 30.86 / 30.81 | 83.2 / 83.2 | 22.81 / 22.75 |
| ss_hot | 90.7 / 90.6 | 24.92 / 24.95 | 95.2 / 95.1 | 29.52 / 29.58 | 83.1 / 83.1 | 22.28 / 22.29 |
| ss_cold | 96.4 / 96.3 | 22.22 / 22.23 | 101.6 / 101.5 | 26.12 / 26.15 | 88.2 / 88.2 | 20.11 / 20.08 |
| ff_hot | 80.6 / 80.6 | 32.50 / 32.45 | 82.8 / 82.8 | 40.79 / 40.71 | 75.4 / 75.4 | 28.08 / 28.01 |
| ff_cold | 86.1 / 86.1 | 30.00 / 29.92 | 89.8 / 89.8 | 37.46 / 37.34 | 80.2 / 80.2 | 26.04 / 25.98 |
| sf_hot | 86.1 / 86.1 | 28.44 / 28.42 | 89.6 / 89.5 | 34.79 / 34.77 | 79.7 / 79.7 | 24.93 / 24.90 |
| sf_cold | 91.8 / 91.7 | 25.24 / 25.15 | 96.2 / 96.1 | 30.69 / 30.60 | 84.8 / 84.8 | 22.34 / 22.25 |
| fs_hot | 86.4 / 86.4 | 27.20 / 27.23 | 89.6 / 89.5 | 33.05 / 33.09 | 80.0 / 79.9 | 24.09 / 24.10 |
| fs_cold | 91.6 / 91.6 | 25.27 / 25.28 | 95.9 / 95.9 | 30.54 / 30.54 | 84.5 / 84.5 | 22.52 / 22.52 |

Over the 27 points the phase margin is within 0.1 deg, the UGF within 0.4% and the DC gain within 0.4% (0.04 dB). Before the whole charge matrix, the junctions and M9's own gate node were in the model, the same kind of run put the model's phase margin 7 to 17 deg above ngspice on the sizing of that time (91.9 against 81.1 deg at tt). Finding P2 of the *Design review of the first plan* (section *Review of the sizer and loop-model change*) traces most of it to the source row of the charge matrix, which five capacitances cannot give.

On the committed sizing (the run of `cargo test --release --test sizer hand_check -- --nocapture` on 2026-12-26, after lengths first), Rz gm6 comes out at 4.59 at tt, which puts the zero of Rz and Cc at 32.7 MHz, 1.39 times gm1 / (2 pi Cc) (23.5 MHz). The model's UGF at tt (24.9 MHz) is 6.4% above gm1 / (2 pi Cc), and with Rz = 1/gm6 the same network crosses at 20.1 MHz, 14.3% below it, as the output pole would have it. Both are inside the 15% bar, so the listed miss of the sizing before (`miss:sizer:hand_ugf_no_zero`, 15.6% below) came off the pending list. On the sizing before that, Rz gm6 was 5.24, the zero sat at 0.87 times gm1 / (2 pi Cc) and the UGF 44.5% above it, and that zero left the slow pole-zero pair that the step bench showed (see *Crossings* and *The replica's mismatch*).

### The check in ngspice

`sizer::check` runs a finished sizing once on the schematic at every corner of the specification, one ngspice thread a corner in a folder of its own. Its deck holds the same amplifier in unity feedback as the loop model's test and reads the loop gain by the same two injections. It also reads the DC current drawn from vdd and the input-referred noise of the buffer at 1 kHz and 100 kHz. ngspice refers the noise to the input source by the gain from that source, which for the buffer is the closed-loop gain, and the test holds that reading to the output noise over the buffer's gain within 0.1%. A failed measure, such as that of a loop that never falls through 0 dB, is an error that names the corner, and so is a printed figure that is missing or not a number. With the pair's n-well on the tail, the drawn well's capacitance to the substrate sits on the tail, as in the loop model. `check::to_csv` writes the figures with the command that asked for them in the first line.

On the sizing committed on 2026-12-25, the run of `cargo test --release --test check -- --nocapture --test-threads 2` on that day gave these figures against the model as simulated with the reference nominal. The bars are 0.5 deg of phase margin, 1% of UGF and gain, 2% of supply and 5% of noise at 100 kHz. These figures come from the run on the sizing that came before this one (commit a66768b, pair 32 x 5/2, Cc 2.298 pF). The test passed on the committed sizing in the run of `cargo test --release` on 2026-12-26, and its new figures were not copied here.

| Corner | PM model / ngspice (deg) | UGF model / ngspice (MHz) | Gain model / ngspice (dB) | Supply model / ngspice (uA) | Noise at 100 kHz model / ngspice (nV/rtHz) |
|---|---|---|---|---|---|
| tt | 90.06 / 90.02 | 25.531 / 25.485 | 74.43 / 74.44 | 142.7 / 142.7 | 18.48 / 18.50 |
| ff_hot | 80.59 / 80.60 | 32.503 / 32.450 | 73.41 / 73.39 | 224.3 / 224.7 | 20.67 / 20.69 |

### The replica's mismatch

Rz is M9 in triode close to its threshold, and its gate comes from M10 and M11, so every millivolt of mismatch between M10 and M6, or between M11 and M9, moves Rz by a few percent. Because the zero of Rz and Cc sits near the crossing, Rz moves the UGF as well, by about twice as much on the sizing of commit 78ebe76. The first sign-off runs of the two mismatch rows, on the sizing before (commit e5f1c5a, with M10, M11 and M12 of one finger each), gave a UGF at ss -40 C from 14.1 to 31.7 MHz over 40 samples, 6.8 MHz at 3 sigma below the mean against the row's 15 MHz. The phase margin moved the other way, from 68.6 to 91 deg. In a one-off reading of those runs' decks with M9's conductance printed, the sum over M9's fingers spread by 14.9% sigma at ss -40 C and by 12.0% at tt.

The sizer predicts the sigma of ln(Rz gm6) from mismatch at each corner and model with the reference nominal (`replica::rz_sigma`). M6, M7, M9, M10, M11 and M12 are each moved by their own sigma from the mismatch table, and the second stage and the replica are solved again from M8's gate. M7 and M12 count because they move I7 against I12, which the replica needs in a fixed ratio. `tests/replica.rs` holds the prediction to 40 fixed-seed samples of the whole op-amp at tt and ss -40 C within 30%. In its run of 2026-12-26 (`cargo test --release --test replica -- --nocapture`) it gave 5.31% against 4.88% at tt and 6.62% against 6.35% at ss -40 C on the sizing of commit 78ebe76, and 9.42% against 9.51% and 11.76% against 12.20% on the sizing before that. The test passed on the committed sizing in the run of `cargo test --release` on 2026-12-26, whose figures were not copied here.

These were the attempts to meet the UGF row at 3 sigma, each sized by `avenull size` on the locked specification and, where sized, run through the mismatch rows by `signoff run signoff/opamp.toml --only spec` on 2026-12-26. The family of specifications below was run on two of them.

| Attempt | Outcome |
|---|---|
| Hold the UGF aim with Rz 20% low as well, in the search | refused after 7 steps: UGF with Rz low 15.20 MHz at ss -40 C against the aim of 15.75 MHz |
| Hold 3 sigma of Rz gm6 within 20% as an aim of the search | sized at 333.6 uA (M12 of 5 fingers, M10 and M11 of 3); UGF row 16.47 MHz at 3 sigma; the family: micro_100ua and noise_bound refused where they had been sized, low_60ua sized where it had been refused |
| The same with the first cut setting M12 from the spread, or with twelve trim leaders in place of four | the same sizing |
| The spread taken once a corner and model, held within 20% | sized at 322.9 uA; UGF row 15.06 MHz at 3 sigma |
| The same within 15% | sized at 352.0 uA (M12 of 8 fingers, M10 and M11 of 5); UGF row 16.34 MHz at 3 sigma; the family: every member that should be sized was refused, micro_100ua and low_60ua on the spread itself |
| A third phase after the trim that copies the replica (committed) | the search's sizing as before, then the replica four times over at 245.3 uA; a fifth copy takes the phase margin below its aim; 3 sigma of Rz gm6 20.4% in the model; UGF row 12.36 MHz at 3 sigma, a listed miss |

As an aim of the search the spread turned the search's path for every other figure, and the family lost every sizing that it had, so the committed sizer holds it only in the third phase, where it can cost neither. On that sizing the UGF row at 3 sigma missed at 12.36 MHz at ss -40 C, against 6.8 MHz before, and at 11.41 MHz at ff_cold_high, where the row now runs (see *Benches*). What met it was the loop: the sizer now holds the UGF at 3 sigma and the small step as aims and picks M9 for them beside the phase margin, which brings the zero close to the crossing, where Rz moves the UGF far less. On the committed sizing Rz gm6 is 4.59 at tt and the zero sits at 1.09 to 1.49 times the UGF (see *Sizer*), and the row reads 17.42 MHz at ff_cold_high in the CI run of 2026-12-27 on commit 5afa318 (the mismatch table in *Benches*).

### The family of specifications

`tests/sizer_family.rs` runs `avenull size` on nine specifications in `tests/cases/sizer/family`. Each is the locked specification with other limits or another load, and its first line says what it is. The test writes down for each member whether it should be sized or refused. A refusal must end with an error, write no design, and name a row with a figure. A sized member is held in ngspice at every corner on the binding rows that the check measures (gain, UGF, phase margin, noise at 100 kHz and supply), and the stretch row noise_1k is printed. The ngspice figures are those of the sizer's own check, read from the `check.csv` that it wrote. Its predictions as simulated are held to ngspice within 3 deg of phase margin and 5% of gain, UGF, noise at 100 kHz and supply. A member that misses stays in as `miss:sizer:family:NAME` in `signoff/pending`. The two `past_` members sit just past the least supply: 120 uA against 124.6 uA for the 15 MHz row, and a 55 MHz row whose least supply is 434 uA against the 400 uA row.

A sized member also gets the step bench at tt on the netlists that `avenull build` writes from its design, and its small step must settle within the aim of its own UGF row (95 ns at 15 MHz). The test runs five members at a time on two threads each, because a sizing keeps its threads busy only part of the time, and prints each member's time and the last progress line of its search.

The family's figures below come from the CI run of 2026-12-26 on commit 223f4c0 (`bash .ci/run` on a fresh clone, which prints the family's table). There the family took 1390 s on the 8-core build machine, beside the other test binaries and the stages up to the ring deck. The lengths are those of the last start of each member's search. The ngspice columns are at the reference nominal and cover the crossings too.

| Member | Time | Outcome | Lengths (pair, mirror, M6) | Supply at the worst corner (ngspice) | Least gain (ngspice) | Least PM (ngspice) | Least UGF (ngspice) | Largest PM model - ngspice | Small step at tt |
|---|---|---|---|---|---|---|---|---|---|
| micro_100ua | 1366 s | refused (row noise_100k, 27.61 nV/rtHz at fs_hot_high, 101.0 uA) | 2, 4, 0.5 um | | | | | | |
| load_8pf | 598 s | refused (UGF at 3 sigma, 14.99 MHz at fs_cold_high, 337.0 uA) | 2, 2, 0.5 um | | | | | | |
| light_1pf | 830 s | refused (UGF at 3 sigma, 10.59 MHz at ff_cold_high, 170.9 uA) | 2, 8, 0.5 um | | | | | | |
| low_60ua | 1111 s | refused (budget I5 3 sigma, 10.8% at ss_cold, 40.2 uA) | 2, 4, 2 um | | | | | | |
| fast_40mhz | 475 s | refused (row ugf, 29.64 MHz at ss_cold, 422.2 uA) | 2, 8, 0.5 um | | | | | | |
| noise_bound | 763 s | sized | 2, 8, 0.5 um | 247.4 uA (fs_hot_low) | 73.8 dB (fs_hot_low) | 73.8 deg (ss_hot_low) | 15.06 MHz (ff_cold_high) | +0.2 deg (ss_cold) | 96.1 ns |
| adc_driver_10pf | 734 s | refused (UGF at 3 sigma, 14.23 MHz at fs_cold_high, 419.6 uA) | 2, 2, 0.5 um | | | | | | |
| past_supply | 22 s | refused (row supply, least supply) | | | | | | | |
| past_ugf | 20 s | refused (row supply, least supply) | | | | | | | |

noise_bound holds every binding row in ngspice at every corner and crossing and every bar between model and ngspice, and settles within its aim of 142 ns (10 MHz row). The two `past_` members are refused by the least-supply arithmetic before the search. Six members that should be sized are listed misses, and none of them now ends on the gain. load_8pf and adc_driver_10pf end on the UGF at 3 sigma at fs -40 C with the passives high, 0.01 and 0.77 MHz short, with the supply 12% and 5% over its row. The least-supply arithmetic asks for 240.7 uA for adc_driver_10pf against its 400 uA row, so it is not refused before the search. light_1pf ends 4.4 MHz short of the UGF at 3 sigma at ff -40 C with the passives high, fast_40mhz 12.4 MHz short of its UGF aim at ss -40 C, micro_100ua on the noise at 100 kHz at fs 125 C with the passives high and 1% over its supply row, and low_60ua on the spread of I5 at ss -40 C. On the sizer before lengths first (the run of 2026-12-26, 1103 s), load_8pf and adc_driver_10pf were refused about 3.4 dB short of the gain aim, low_60ua and noise_bound were sized, and the others were refused at a crossing.

## Guard rings

Every transistor sits in a closed tap ring of its own type: an n-tap ring in n-well around a pfet group, a p-tap ring around an nfet group. The kit's DRC decks do not check this and extraction is R and C only, so the project has its own KLayout deck, `rules/guard_rings.drc`:

    klayout -b -r rules/guard_rings.drc -rd input=GDS -rd top=CELL -rd report=FILE

It prints a line for each transistor (dummies included) that is not inside the hole of such a ring, writes them to a KLayout report database and exits non-zero if it finds any. A ring with a gap has no hole, so it does not count. Missing or unreadable input, a missing top cell or a cell without transistors is an error. `make check-rings` runs it through `rules/check_rings`, which keeps the reports in `build/rings/`. The script hands KLayout an absolute report folder, because KLayout reads a relative one against the GDS file's folder. KLayout prints an ERROR line for a report that it cannot write and still prints its summary, so the script fails a cell on any ERROR line in its output and repeats that line.

## Tools

The build needs Rust (cargo), ngspice, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT` (`sky130A`).

The generator's crates beside the views' own (gds21, serde, toml, clap):

| Crate | Use | Why |
|---|---|---|
| num-complex | the complex numbers of the loop model | the type that nalgebra's complex matrices are built on |
| nalgebra | the dense complex LU of the loop model's nodal matrix, one solve a frequency, and the matrix exponential of its step | a well-kept linear algebra crate whose LU takes complex matrices, so the model keeps no elimination of its own as the network grows past eight nodes |
| flate2 | reading the gzipped gm/ID tables | the common gzip reader; its error on a truncated or garbled stream is passed on with the file's name |

Note that ngspice ignores the temperature coefficient of res_xhigh_po, because the body's value is an expression in the node voltages. So every simulated figure that depends on the reference current is taken with RB flat over temperature. By the card's tc1 (-2.47e-3 per K) and tc2 (2.7e-6), a real RB is about 22% lower at 125 C than at 27 C (a hand calculation from the card). `doc/design_review.rst` (finding L3 and cases S2 and S3) gives the runs that show what this does to the reference current.

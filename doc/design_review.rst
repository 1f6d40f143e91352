Design review findings
======================

Every finding of the *Design review of the first plan* has a row here, with the
fix that the design now carries and the test or run that covers it. Cases S1 to
S3 came later from a second reading of the design and were checked with the short
decks in ``char/review/``. R1 to R5 come from the section *Review of the change
for S1 to S3* of the same document, T1 to T5
from its section *Review of the tables change*, P1 and P2 from its section
*Review of the sizer and loop-model change*, P3 to P5 from its review of
the sizer repair, Z1 and Z2 from its section *The compensation zero and the
lengths*, and Q1 to Q4 from its section *Review of the compensation and
lengths change*. M1 is the measurement that led
to that change: the model's phase margin against an AC run of the whole
amplifier at every corner. A finding whose test is not built yet stays on the
pending list (``signoff/pending``, key ``missing:review:<label>``) until the part
that tests it lands. The figures in the rows of L1 to O5 are those of the
*Design review of the first plan*, and those of R1 to R4 are those of its
section *Review of the change for S1 to S3*; none of them were rerun here. The
figures of S1 to S3 come from the runs in the last section. Those in the
"Covered by" column of L1 to L4, B1, B2, O1, R1, R3, R5, S1, S2, T1 to T5,
P1 to P5, M1, Z1, Z2 and Q1 to Q4 come from the runs that the README names.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At fs 125 C the drain of M2 sits at VGS6, so VSD2 falls to 0.17 V and
       gain drops to 60.6 dB.
     - Serious
     - The sizer holds VSD1 and VSD2 at 0.3 V or more at every corner. No
       2 um output-stage length.
     - ``tests/sizer.rs`` holds the committed sizing's VSD1 and VSD2 at
       0.3 V or more in the sizer's model at every corner with the reference
       nominal and 3 sigma either way (least 0.480 V at fs 125 C in
       ``design/predictions.csv``), and gain at 70 dB or more. The ``op``
       bench holds the schematic to the own row ``pair_headroom`` (0.25 V or
       more) at every corner, least 0.480 V at fs 125 C with res and cap low.
       Not built yet: that row on the extracted netlist.
   * - L2
     - At fs -40 C the gate of M9 reaches 1.62 V and leaves M12 0.18 V, so Rz
       stops tracking.
     - Serious
     - M6 and M10 at a low current density, and the sizer holds vdd minus the
       gate of M9 at VSDsat12 + 0.1 V.
     - ``avenull bias`` gives the M12 headroom against VSDsat12 + 0.1 V at
       every corner, least at fs 125 C (0.511 V against 0.431 V), and
       ``tests/bias.rs`` holds the model's gate of M9 to ngspice within 0.02%
       at tt 27 C, ss -40 C and ff 125 C. The ``op`` bench holds the
       schematic to the own row ``m12_headroom`` (0.2 V or more) at every
       corner, least 0.453 V at fs -40 C. Not built yet: that row on the
       extracted netlist.
   * - L3
     - ngspice drops the temperature coefficient of res_xhigh_po, so a real RB
       is about 22% lower at 125 C than any sign-off run shows.
     - Serious
     - The sizer takes RB(T) from the card's tc1 and tc2, and ``tc_study``
       reruns supply, loop and noise with a stand-in that carries them.
     - The passive table carries the card's tc1 and tc2 and the loader
       applies them. ``tests/mismatch_passives.rs`` holds RB from the loader
       at -40 and 125 C to a hand calculation from the card. The bias model
       solves the reference as built and as simulated, and ``tests/bias.rs``
       holds the as-built model at ff 125 C to a deck whose RB is a plain
       resistor with the card's tc1 and tc2 (reference current within
       0.08%). Not built yet: ``tc_study``.
   * - L4
     - The reference current moves by 1.54 times from tt to ff 125 C with RB
       low (about 2 times with L3), and the block draws 407 uA there.
     - Serious
     - The supply budget is stated at ff 125 C with RB low and its
       coefficient, about 200 uA at tt. Weak-inversion core.
     - The sizer holds the supply at 400 uA at every corner as built with the
       reference 3 sigma high, and ``tests/sizer.rs`` checks the committed
       sizing in the model (301 uA at ff 125 C). Not built yet: the supply
       bench and ``tc_study``.
   * - L5
     - The start-up leg conducts once the reference runs, so a zero-current
       start-up is a false claim.
     - Serious
     - The leg is counted in the supply budget and held to 1 uA at ff 125 C.
     - Not built yet: the ``startup`` bench (``leak_ua``).
   * - B1
     - With the 20/4 mirror, noise at 100 kHz is 25.8 nV/rtHz at fs 125 C, and a
       longer mirror costs UGF at ss -40 C.
     - Serious
     - First-stage current set from noise, the mirror doublet in the UGF and
       phase-margin model, gm1 sized at ss -40 C.
     - The sizer's model carries the doublet, and ``tests/sizer.rs`` holds
       noise at 100 kHz, UGF and phase margin of the committed sizing at
       every corner in that model (20.8 nV/rtHz at worst, UGF 17.5 MHz at
       ss -40 C with the reference 3 sigma low), and holds the model's
       noise at tt to ngspice on the committed pair and mirror within
       0.2%. The ``noise`` and ``loop`` benches hold the schematic to the
       noise and UGF rows at every corner, at worst 21.84 nV/rtHz at fs
       125 C and 21.57 MHz at ss -40 C. Not built yet: those rows on the
       extracted netlist, and the prediction comparison.
   * - B2
     - Pole cancellation at Rz gm6 = 3.5 leaves 57 to 61 deg at ff 125 C, and a
       mixed nfet set lets Rz gm6 drift from 4.7 to 6.4.
     - Serious
     - One nfet flavour for M3, M4, M6, M9, M10 and M11. Rz gm6 and Cc set from
       the loop for 68 deg with a 20% spread.
     - The sizer sets Rz gm6 from the loop for the best least phase margin
       with Rz 20% either way (5.24 at tt), and ``tests/sizer.rs`` holds
       68 deg or more with that spread at every corner in its model.
       ``tests/loop_model.rs`` holds the model's phase margin within 3 deg of
       an AC run of the whole amplifier at every corner (row M1). The
       ``loop`` bench holds the schematic to the pm row at every corner,
       least 76.1 deg at ff 125 C. Not built yet: the pm row on the
       extracted netlist, and Rz gm6 from a schematic run in the prediction
       comparison.
   * - B3
     - Two sign-off runs in CI would take about 49 minutes on 8 cores.
     - Serious
     - ``make check`` runs ``signoff run`` exactly once and prints each
       stage's time.
     - The CI log of ``make check``, which prints the time of the test, views
       and signoff stages.
   * - B4
     - Some steps of the order of work were several three-hour pieces of work.
     - Minor
     - The work is taken in smaller steps, starting with the input pair cell.
     - No test applies.
   * - O1
     - Lowering X alone leaves gain at 68.5 dB at fs 125 C.
     - Serious
     - The sizer evaluates gain with gds at each device's real VSD and reports
       a miss.
     - The sizer's gain takes gds2, gds4, gds6 and gds7 at each device's own
       VSD and VSB, and ``tests/sizer.rs`` holds it at 70 dB or more at every
       corner and checks it at tt against gm1 gm6 / ((gds2 + gds4)(gds6 +
       gds7)). The ``loop`` bench holds the schematic to the gain row at
       every corner, least 72.48 dB at fs 125 C. Not built yet: the gain row
       on the extracted netlist, and the prediction comparison.
   * - O2
     - The sizer needs RB and Cc at every corner, and nothing produced them.
     - Serious
     - ``make tables`` writes res_xhigh_po and cap_mim_m3_1 tables at each
       corner.
     - ``tests/mismatch_passives.rs``: R per square and C per area from the
       tables against direct ngspice runs of other sizes, within 2%. CI
       rebuilds both tables and holds them equal to the committed ones.
   * - O3
     - A deck that requires a ring around every transistor fails a layout that
       rings only the pair and the mirror.
     - Serious
     - Every device group gets a ring of the right type, and the deck keeps
       its rule for every transistor.
     - ``rules/guard_rings.drc`` (``make check-rings``) on every built cell.
       Its cases in ``tests/cases/rings/`` include clean rings that pass, a
       ring with a 5 nm gap and rings of the wrong type that fail, and the
       ``guard_ring_removed`` fault, which signoff runs. So far only the
       pair and the mirror are drawn, each in its own ring.
   * - O4
     - A second sign-off run would leave the documents naming a run that CI
       did not judge.
     - Serious
     - One run, read by the comparison and the datasheet.
     - One run is in place (``make check``). The datasheet header is not built
       yet.
   * - O5
     - Two pin orders, so a bench could tie vdd to inp.
     - Minor
     - One order, ``inp inn out vdd vss``.
     - ``netlist/opamp.spice`` and the benches use this order, and
       ``src/circuit/opamp.rs`` tests the top cell's first line. Not built
       yet: the symbol check through xschem.
   * - R1
     - The tables had no source-to-bulk axis, so a stacked M11 needed 0.700 V
       at tt 27 C where a grounded-source table said 0.605 V, which is the
       whole margin of the M12 headroom.
     - Serious
     - The gm/ID and triode tables carry VSB (nfet_01v8_lvt 0 to 0.8 V,
       nfet_01v8 0 to 0.2 V, pfet_01v8_lvt 0 to 1.0 V since T1), and every
       lookup names its VSB.
     - ``tests/table_spots.rs``: nfet_01v8_lvt at VSB 0.4 V and
       pfet_01v8_lvt at VBS 0.2 V against direct ngspice runs, within 2%.
       ``tests/tables.rs``: a VSB past the table is refused.
       ``tests/bias.rs``: the bias model, with MB2 at VSB = I RB and M11 at
       VSB = VGS10, against ngspice operating points of ``opamp_bias`` at
       three corners, reference current within 0.24% and VGS11 within
       0.02%.
   * - R2
     - RB's own mismatch, the largest term of the reference current's spread,
       was in no table.
     - Serious
     - The mismatch table holds res_xhigh_po's body and head spreads from
       fixed-seed samples of the ``tt_mm`` section at w = 0.35, 0.69 and
       1.41 um.
     - ``tests/mismatch_passives.rs``: the body spread against a direct run
       within 2%, and body and head against the card's own mismatch
       coefficients within 10%.
   * - R3
     - The 3-sigma budget counted only MB1, MB2 and RB, yet MB3 and MB4 (pfet
       20/2) move the reference 9.7% at ss -40 C and M8 against M5 moves I5
       by 8.0%, so I5 spreads about 16% where the budget allowed 10%.
     - Serious
     - The budget counts MB1 to MB4, RB, MB5 (which carries the reference to
       M8), M8, M5, M7 and M12, prints each part's share of I5 and the area
       at which it fits an equal share, and marks a corner above 10%.
     - ``tests/bias.rs``: the model's sigma of the reference current and of
       I5 against 200 fixed-seed samples of ``opamp_bias`` with M5 at tt
       27 C and at ss -40 C with RB high, within 25%. With the committed
       sizes 3 sigma of I5 is 7.8% at ss -40 C, the worst corner.
   * - S1
     - Only the offset bench runs mismatch samples, but a threshold step
       between MB1 and MB2 moves every bias current, and UGF and supply with
       it.
     - Serious
     - A 3-sigma reference-current budget in the sizer, including RB's own
       mismatch. Supply and loop benches on fixed-seed mismatch samples at
       ff 125 C and ss -40 C as rows of the project's own configuration.
     - The bias model's 3-sigma budget counts RB's body and head and every
       device on the current's path, and ``tests/bias.rs`` holds its sigma of
       the reference current and of I5 to 200 fixed-seed samples at tt 27 C
       and ss -40 C within 25% (5.3% at worst). The sizer evaluates every
       corner with all parts moved together by 3 sigma of I5 either way and
       holds UGF, supply and the other budgets there. The own rows
       ``supply_mismatch`` (fs 125 C, res and cap low) and ``ugf_mismatch``
       (ff -40 C, res and cap high) run the supply and loop benches on 40
       fixed-seed mismatch samples: 301.9 uA and 17.42 MHz at 3 sigma on the
       schematic. Not built yet: the same rows in ``tc_study``, which
       carries RB's coefficient.
   * - S2
     - The sizer honours RB's coefficient and signoff does not, so a correct
       sizer predicts UGF high at 125 C, by about the 1.27 times of the
       reference current in ``bias_tc.sp``, and fails the 20% check.
     - Serious
     - The sizer also predicts with RB's coefficient at zero for the
       comparison with signoff, and with the card's for ``tc_study``. Sizing
       stays on the card's coefficient.
     - The bias model gives every corner as built and as simulated
       (``avenull bias``), and ``design/predictions.csv`` holds the sizer's
       figures both ways. Not built yet: ``avenull compare`` and
       ``tc_study``.
   * - S3
     - The datasheet reads only signoff, so its hot supply current and cold
       UGF come from an RB without its coefficient.
     - Serious
     - The datasheet prints the worse of signoff and ``tc_study`` for supply,
       loop and noise at the temperature extremes, naming both runs, and marks
       other bias-dependent figures as simulated without the coefficient.
     - Not built yet: the datasheet and ``tc_study``.
   * - R4
     - RB's coefficient and its mismatch are never simulated together. A
       block at 395 uA as built with 10% of 3-sigma shift draws about 435 uA
       at ff 125 C, yet the own mismatch row sees about 348 uA (no
       coefficient), ``tc_study`` 395 uA (no mismatch) and the locked row
       about 317 uA.
     - Serious
     - ``tc_study`` runs at all eight process corners at -40 and 125 C, and
       also runs the two own mismatch rows with a stand-in that carries tc1,
       tc2 and the card's body mismatch term. The datasheet prints the worse
       figure.
     - Not built yet: ``tc_study`` and its mismatch runs. The sizer holds the
       supply budget as built, with RB's coefficient, and with the reference
       3 sigma high at ff 125 C.
   * - R5
     - Start-up time is a binding row that no model predicts, so a test that
       every binding row holds in the sizer's model could not pass.
     - Serious
     - The sizer predicts gain, UGF, phase margin, noise, offset and supply,
       and lists start-up time, PSRR and settling as not predicted with the
       reason.
     - ``tests/sizer.rs``: the rows of ``design/predictions.csv``, predicted
       and not predicted together, are exactly the rows of the
       specification.

   * - T1
     - With its n-well on vdd the pair sits at VBS = 0.75 V at fs 125 C (0.87 V
       with 40 fingers), past the pfet_01v8_lvt VSB axis that ended at 0.6 V.
     - Serious
     - The pfet_01v8_lvt axis runs to 1.0 V in the gm/ID and triode tables.
     - ``tests/offgrid.rs``: the point ``pair`` (VBS 0.85 V, fs 125 C) against
       a direct run, 0.34% in gds/ID and 0.05 mV in VGS. ``tests/tables.rs``
       (``committed_tables_answer_the_block_at_every_corner``): lookups at
       VBS 0.87 V and 0.9 V at every corner and temperature.
   * - T2
     - cgd_w is below zero in pfet_01v8 at ff, so a cubic on its logarithm
       would refuse all three ff tables, and CI rebuilds only tt for that
       device.
     - Serious
     - The logarithm only for columns positive in every table; cgd_w, gm/ID
       and vdsat on their value.
     - ``tests/tables.rs`` (``committed_tables_load``): all 60 gm/ID and all
       30 triode tables load, the pfet_01v8 ff tables with 157 to 173 rows of
       cgd_w at or below zero among them (the tables that ``make tables``
       wrote on 2026-12-25). ``cubic_in_vds_on_the_value``:
       a synthetic cgd_w below zero.
   * - T3
     - At pfet_01v8, ss -40 C, l = 0.5 um, VSD = 0.6 V the 50 mV grid put VSG
       24 mV low at gm/ID 21.595 against a top of 21.60, because gm/ID is
       flat there.
     - Serious
     - A lookup by ID/W for weak and moderate inversion, and a lookup by gm/ID
       refused above 90% of its branch's top.
     - ``tests/offgrid.rs``: VGS at a given ID/W within 3 mV at all 44
       points, the point ``flat`` of this case among them, and VGS at a given
       gm/ID within 3 mV at the 33 points outside the margin, with one listed
       miss (g31, 3.69 mV, on a moderate-inversion shoulder). ``tests/tables.rs``
       (``gm_id_inside_the_refused_margin``): the refusal just past the margin.
   * - T4
     - 31% of the pfet_01v8 rows at -40 C lie above the falling branch, so a
       random probe would almost surely hit a refused lookup.
     - Serious
     - The probe counts and lists points below the branch, inside the refused
       margin or outside the branch, and scores VGS at a given ID/W at all.
     - ``tests/probe.rs``: the probe at 8 points prints the three counts, and
       a garbled table, a missing table and a missing model library are errors.
   * - T5
     - At six digits the new grid would measure about 75 MB, and 87 MB with
       the VSB extension, past the 80 MB limit.
     - Serious
     - Five significant digits and no ft column (the loader computes it).
     - ``make tables`` prints the total and fails above 80 MB. Its run of
       2026-12-25 wrote 43,252,188 bytes, with the gm/ID tables gzipped
       (row P2).
   * - P1
     - The sweeps and the netlist carry no junction diffusion, so the
       schematic check cannot see what extraction adds: 3.0 deg of phase
       margin at tt and 3.1 deg at ff 125 C on the sizing of that time, and
       1.5 deg more from the n-well on the tail.
     - Serious
     - Junction tables per area and per edge at every corner, the drawn AD,
       AS, PD and PS on every finger of the netlists, the same diffusion in
       the loop model, and the pair's n-well capacitance on the tail node
       when the well is there.
     - ``src/layout/mos.rs`` (``finger_diffusion_by_hand``): an end and an
       inner finger's AD, AS, PD and PS against a hand calculation from the
       drawn stripes. ``tests/diffusion.rs``: ngspice reads them back as
       written. ``tests/table_spots.rs``
       (``junction_of_a_drawn_finger_matches_a_direct_run``): the junction
       table within 0.11% of a direct run. ``tests/loop_model.rs``: the
       model against ngspice on netlists that carry the diffusion at every
       corner on three sizings (row M1). Not built yet: the phase-margin row
       on the extracted netlist.
   * - P2
     - Five intrinsic capacitances cannot give the source row: cgs is
       19.2 fF and csg 10.8 fF on a pair finger at ff 125 C, and a
       reciprocal fill puts the phase margin 7.9 deg high on a 2 pF sizing.
     - Serious
     - All nine entries of the charge matrix over gate, drain and source in
       every gm/ID table, and the loop model with each device's whole matrix
       at its own nodes.
     - ``tests/loop_model.rs`` (``structure_at_tt``, ``structure_at_ff_hot``):
       the model fed with ngspice's own operating-point values against the
       transistor AC run, 0.00 deg and 0.14% at tt, 0.01 deg and 0.18% at
       ff 125 C, against bars of 1 deg and 2%. ``tests/offgrid.rs`` and
       ``avenull tables probe``: the new columns between grid points (the
       README's tables).
   * - M1
     - The model's phase margin was 7 to 17 deg above an AC run of the whole
       amplifier at every corner on the committed sizing (81.1 against
       91.9 deg at tt), and up to 34 deg above on a lighter load.
     - Serious
     - Rows P1 and P2, M9's gate on its own node held by M11, and a loop
       model with one node for each terminal of the signal path.
     - ``tests/loop_model.rs`` (``model_against_ngspice_on_the_committed_sizing``
       and the 2 pF and 10 pF sizings in ``tests/cases/sizer/``): phase
       margin within 0.1 deg, UGF within 0.4% and gain within 0.4% at all
       27 points, against bars of 3 deg and 5%.
   * - P3
     - A phase that lowers the supply removes the surplus that the phase
       margin relied on: the committed block held 60 deg at ff 125 C only
       because its first cut left it at 68.9 deg.
     - Serious
     - The second phase keeps every aim, the phase-margin aim of 68 deg with
       Rz gm6 20% either way among them, and the finished sizing is run in
       ngspice at every corner. Where the schematic's phase margin, less the
       model's loss with Rz 20% either way, is under 68 deg, the sizer steps
       back along the trims or refuses.
     - ``src/sizer/search.rs`` (``a_trim_keeps_every_aim_and_every_held_stretch_row``):
       a trim just past the phase-margin aim is not kept. The sizer's own
       check on the committed sizing (README): 71.2 deg after the Rz allowance
       at the least corner. ``tests/sizer_family.rs``: every sized member of
       the family in ngspice at every corner.
   * - P4
     - The aims were held as built while sign-off judges as simulated: noise
       at 100 kHz at ss 125 C is 18.5 nV as built and 20.4 nV as simulated.
     - Serious
     - Every figure is taken at its worst over both RB models, every
       reference state and every corner.
     - ``tests/sizer.rs`` (``aims_take_the_worse_of_the_two_models``): on the
       committed sizing, noise at 100 kHz is taken as simulated (22.22
       against 20.64 nV/rtHz as built) and the supply as built (230.6
       against 182.8 uA as simulated), in the run of
       ``cargo test --release --test sizer -- --nocapture`` on 2026-12-25. ``tests/sizer_family.rs``: the
       noise-bound member in ngspice.
   * - P5
     - The start-up's sensing inverter tripped only 9 to 37 mV below nb, and
       with a lower reference current it stays on.
     - Serious
     - The bias model finds the trip point of MS1 and MS2 at every corner,
       and the sizer holds nb 50 mV above it with the reference 3 sigma low,
       plus 30 mV for the model's known error there, by the width of MS2,
       which widens as the reference current falls.
     - ``tests/startup.rs``: the trip point against an ngspice sweep at tt and
       fs 125 C. It is 25 to 28 mV low, past the 5 mV bar, so both corners
       are listed misses (``miss:startup:trip``). ``src/model/bias.rs``: the
       least release margin in both orders, and nb 49.9 and 50.1 mV above the
       trip point. On the sizing of lengths first, ``tests/bias.rs`` found one
       mismatch sample of 200 at tt that settles with the start-up on
       (``miss:startup:stuck:tt``) and one at ss -40 C in a third state of
       the reference at 111 uA (``miss:bias:other_state:ss_cold``). Not
       built yet: the startup bench.
   * - Z1
     - The UGF rides on the zero. With Rz gm6 at 5.24 at tt, where cancelling
       the output pole needs about 2.8, the zero sits at 14.1 MHz under a
       23.4 MHz crossing. The loop gain falls 14 dB a decade there, so Rz
       moves the UGF about three times as much, and the UGF at 3 sigma over
       40 samples reads 12.4 MHz at ss -40 C and 11.4 MHz at ff -40 C with
       the passives high. A 10 mV step settles in 108 ns at tt and 148 ns at
       ss -40 C.
     - Serious
     - The sizer holds the UGF with I5 and Rz at their 3-sigma extremes at
       every corner and crossing, and the small step's settling to 0.1% from
       the closed loop of its model at 95 ns, both as simulated. M9's count
       is chosen for the phase margin with Rz 20% either way, the small step
       and the UGF at 3 sigma together. The step bench holds the same
       settling as an own row, and the UGF row at 3 sigma runs at its worst
       crossing.
     - ``tests/sizer.rs`` (``the_zero_under_the_crossing_fails_the_doublet_aims``):
       the sizing of this case, kept as a fixture, fails both aims in the
       model (13.08 MHz and 151.9 ns), with the same worst points whichever
       order the predictions come in. ``src/equations/loop_model.rs``: the
       settling against written-out step responses of one and two poles.
       ``tests/bench.rs`` (``step_bench_against_the_model``): the model
       against the step bench at tt and ss -40 C within 5%. The rows
       ``ugf_mismatch`` at ff_cold_high and ``settle_small`` at every corner
       of signoff's run, met on the present sizing.
   * - Z2
     - Lengths are fixed in the first cut. The pair starts at 2 um and M6 at
       1 um whatever the gain row, and the search mends the phase margin by
       a shorter M6 or pair. At a fixed gm/ID a stage's gain does not depend
       on its current, so four members of the family ended 1.7 to 3.1 dB
       short of the gain aim or on the offset.
     - Serious
     - The first cut takes every combination of the pair's, the mirror's
       and M6's lengths (125), drops those whose DC gain from the intrinsic
       gains falls under the gain aim at some corner, and judges the cut of
       each of the others in the whole model. The search keeps the lengths
       of its start.
     - ``tests/sizer.rs`` (``dc_gain_from_the_intrinsic_gains``): at tt on
       the committed sizing, 74.08 dB from the four devices' intrinsic gains
       worked in the test against 74.05 dB in the model, within 0.5 dB.
       ``src/sizer/lengths.rs`` (``intrinsic_gain_by_hand``,
       ``just_under_the_gain_aim_is_not_sized``): 0.1 dB under the aim is
       not sized. ``src/sizer/moves.rs`` (``the_search_keeps_the_lengths``).
       The family in ngspice (``tests/sizer_family.rs``), with the 8 pF and
       10 pF members.
   * - Q1
     - A rule that holds the zero at or above the crossing costs the budget
       and buys nothing: at the rule's edge the UGF at ss -40 C falls to
       13.3 MHz, and a block that obeys it at every corner draws 299 uA at
       ff 125 C for 16.0 MHz at 3 sigma, where the same currents with the
       zero 13% under the crossing give 16.3 MHz and settle in 81 ns.
     - Serious
     - No rule on the zero. The zero's frequency over the UGF is reported at
       every corner and crossing (``budget:zero_over_ugf`` in
       ``design/predictions.csv``), and both figures that see the doublet
       enter the least-supply arithmetic: the output pole there is the
       larger of tan(pm) and what a two-pole loop needs to settle within
       95 ns at the UGF row.
     - ``src/equations/miller.rs``
       (``settling_asks_the_output_pole_for_what_a_single_pole_leaves``):
       the two-pole loop against its hand solution and the least pole ratio
       at the edge of the aim. The sizer's summary (README): the zero over
       the UGF at every corner on the present sizing.
   * - Q2
     - Gain alone is a poor screen for lengths: a 4 um pair over a 0.5 um
       mirror gives 71 dB but 12.7 mV of offset and 51 deg at ff 125 C, and
       M6 at 4 um gives 17.9 deg.
     - Serious
     - A combination is kept only if its cut holds the gain, phase-margin,
       offset, noise, UGF, UGF at 3 sigma and small-step aims at the points
       where a cut at the provisional lengths is worst, and the search
       starts from the kept one with the least supply. Where none is kept,
       it starts from the one whose cut falls least short of those aims.
     - ``src/sizer/lengths.rs`` (``the_least_supply_starts_in_either_order``):
       unequal supplies in both orders, and a dropped combination is never a
       start. The table that ``avenull size`` prints for the locked rows:
       72 of 125 combinations hold the gain aim, and M6 at 4 um falls to
       -58 to -7 deg at its worst corner.
   * - Q3
     - Falling back through combinations has no bound. A refusal that lengths
       cannot cure would walk through every combination, each a whole search.
     - Serious
     - At most two restarts, each from the next combination, and only after a
       refusal on the gain, the phase margin, the noise or the offset. A
       refusal on any other row or on a budget ends the sizing at once. The
       family test prints each member's time.
     - ``src/sizer/lengths.rs`` (``a_refusal_on_a_budget_ends_at_once``,
       ``a_refusal_on_the_gain_restarts_at_most_twice``): the searches are
       counted. ``src/sizer/search.rs``
       (``a_refusal_names_every_aim_that_still_fails``): both failing aims
       with their figures, in either order. The time column of the family's
       table.
   * - Q4
     - The locked settle row is a stretch row without a limit, so a doublet
       near the zero passes every gate, and Rz cannot be read once the block
       is extracted. A 10 mV step settles to 0.1% in 108 ns at tt and 148 ns
       at ss -40 C on the committed sizing.
     - Moderate
     - The step bench prints ``settle_small_ns`` (10 mV to 0.1%), and the own
       row ``settle_small`` holds it to 95 ns or less at every corner, 1.3
       times a single pole's settling to 0.1% at the 15 MHz UGF row.
     - ``tests/bench.rs`` (``step_bench_on_a_single_pole``): 69.09 and
       69.07 ns against 69.08 ns by hand, within 1%.
       ``step_bench_slew_on_a_current_limit``: 9.9994 against 10 V/us.
       ``step_bench_void_when_a_step_does_not_settle``: a pole too slow for
       the window and a step of the wrong sign print no figure. The row at
       every corner of signoff's run. The sizing before missed it at 8 of 10
       corners (108.5 ns at tt, 147.6 ns at ss_cold), and the present one
       meets it (69.3 ns at worst, at ss_hot). The sizer holds the same
       figure (row Z1). Not built yet: the row on the extracted netlist.

Runs for S1 to S3
-----------------

The decks in ``char/review/`` use a beta multiplier with K = 4 (MB1 100/1,
MB2 400/1, pfet mirror 20/2, RB a res_xhigh_po of w = 0.35 um and l = 0.7 um,
about 4.95 kOhm at tt 27 C). They are run one thread each as
``CORNER=ss TEMP=-40 RES=high char/review/run.sh bias_mismatch.sp``.
These sizes are for the study only. The reference is not drawn yet.

A threshold step of 7 mV on MB2 (``bias_mismatch.sp``, one run a row, with
``RES=high`` at ss -40 C and ``RES=low`` at ff 125 C) moves the reference
current by these amounts:

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (uA)
     - VRB (mV)
     - gm/ID of MB1 (1/V)
     - Shift for +7 mV / -7 mV
   * - ss -40 C, RB high
     - 6.64
     - 37.7
     - 27.9
     - -15.5% / +15.5%
   * - tt 27 C
     - 9.58
     - 47.4
     - 22.8
     - -12.1% / +12.1%
   * - ff 125 C, RB low
     - 15.0
     - 62.6
     - 17.6
     - -9.1% / +9.1%

This is less than the 19% of a pure weak-inversion core (7 mV over 37.7 mV),
because the core sits in moderate inversion. With MB1 and MB2 as large as in
the deck, the kit's own threshold coefficient gives only 1.1 mV at 3 sigma
(``dvt_kit`` in ``bias_mismatch.sp``) and a shift of 2.5% in the ss -40 C
run. The 7 mV of the case belongs to devices of a few
square microns. Forty fixed-seed samples of the ``tt_mm`` section
(``bias_mc.sp``, seed 4242) give a reference current of 9.61 uA with a sigma of
10.9%. The resistor's own mismatch dominates (10.7% sigma in RB against 1.2%
in VRB), so the budget must size RB for area as well as the core.

The hand-sized amplifier with ideal Rz (``amp_bias.sp``) scaled by these
shifts gives, at ss -40 C with RB and Cc high, a UGF of 29.1 MHz at the
nominal bias and 23.0 MHz at 0.845 times (a drop of 21%). At ff 125 C with RB
and Cc low, the supply current rises from 223 uA to 244 uA at 1.091 times
(9.5%). So the case holds for the first design.

For S2 and S3, ``bias_tc.sp`` runs the same core at tt with the kit's RB and
with a plain resistor that carries the card's tc1 (-2.47e-3 per K) and
tc2 (2.7e-6), set equal at 27 C. The kit's RB moves by less than 1%
over temperature. With the card's coefficients, the reference current is
1.27 times the kit's at 125 C (16.2 uA against 12.7 uA) and 0.84 times at
-40 C (6.48 uA against 7.70 uA). A bias current and a weak-inversion gm1 that
follow it put both cases in the range that they claim.

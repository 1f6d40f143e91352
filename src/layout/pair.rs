//! The input pair cell: two rows of pfet_01v8_lvt fingers, ABBA over BAAB,
//! each row with a dummy at both ends, in one n-well inside an n-tap ring.
//! The well, the ring and the dummies are on vdd, or on the tail s.
//!
//! Each row has its own met2 rails, drains and source between the rows and
//! gates outside them, so that no met1 strap of one row meets one of the
//! other. The rails of the two rows are joined by met1 links beside the rows.
//! Rail order is mirrored between the rows, so each device has one near and
//! one far rail and both see the same strap lengths.

use super::mos::{draw_island, grid, Finger, IslandPorts};
use super::ring::{draw_ring, ring_width};
use super::{drop_to_rail, Layout, Rect, Transform};
use crate::circuit::pair::{Pair, Well};
use crate::error::{Error, Result};
use crate::pdk::{um, Layer, Nm, Polarity};

const RAIL: Nm = 300;
const RAIL_GAP: Nm = 300;
const LINK_PITCH: Nm = 500;
const LINK_CLEARANCE: Nm = 500;
const RING_CLEARANCE: Nm = 400;

/// N-well to p-substrate capacitance at zero bias, per area and per perimeter.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WellCapacitance {
    pub area_f_per_um2: f64,
    pub perimeter_f_per_um: f64,
}

/// Magic's extraction figure, `defaultareacap nwell well dnwell dwell 120`
/// in aF/um2, from the extract section of libs.tech/magic/sky130A.tech (line
/// 5148 in the kit on this machine). Sign-off simulates what Magic extracts,
/// so the model takes the same figure, and Magic states no perimeter term for
/// the n-well. The kit's ps2nw diode card (91.6 aF/um2 and 582 aF/um before
/// its corner factors) would put about a third more on the well.
pub const NWELL_TO_SUBSTRATE: WellCapacitance = WellCapacitance { area_f_per_um2: 120e-18, perimeter_f_per_um: 0.0 };

/// Area and perimeter of a drawn n-well.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WellOutline {
    pub area_um2: f64,
    pub perimeter_um: f64,
}

/// The pair cell's n-well as its layout draws it.
pub fn well_outline(pair: &Pair) -> Result<WellOutline> {
    outline(&draw(pair)?)
}

/// Capacitance of the pair's n-well to the substrate at zero bias (F). It
/// sits on vdd or on the tail, whichever net `pair.well` names.
pub fn well_capacitance(pair: &Pair) -> Result<f64> {
    let well = well_outline(pair)?;
    Ok(well.area_um2 * NWELL_TO_SUBSTRATE.area_f_per_um2 + well.perimeter_um * NWELL_TO_SUBSTRATE.perimeter_f_per_um)
}

/// The n-well of a layout that draws it as one rectangle over every other
/// n-well shape.
fn outline(layout: &Layout) -> Result<WellOutline> {
    let well = layout.bbox_on(Layer::Nwell).ok_or_else(|| Error::Geometry(format!("{} draws no n-well", layout.name)))?;
    if !layout.on(Layer::Nwell).any(|shape| *shape == well) {
        return Err(Error::Geometry(format!("the n-well of {} is not one rectangle", layout.name)));
    }
    Ok(WellOutline {
        area_um2: well.area() as f64 * 1e-6,
        perimeter_um: um(2 * (well.width() + well.height())),
    })
}

struct Rails {
    /// Near to far from the diffusion, below the row (drains and source).
    channel: [&'static str; 3],
    /// Near to far, above the row (gates).
    gates: [&'static str; 2],
}

pub fn draw(pair: &Pair) -> Result<Layout> {
    let kit = pair.kit;
    let r = kit.rules();
    let mos = pair.mos;
    let g = grid(kit, &mos);
    let mut layout = Layout::new("opamp_pair");

    let well_net = pair.well.net();
    let dummy = vec![Finger::dummy(well_net)];
    let dummy_length = g.island_length(1);
    let main_x = dummy_length + r.diff_spacing;
    let islands = pair.islands();
    let main_length = g.island_length(islands[0].len());
    let right_x = main_x + main_length + r.diff_spacing;
    let x_end = right_x + dummy_length;

    // row placement: row 0 above y = 0, row 1 mirrored below
    let row_y = RAIL_GAP + 3 * (RAIL + RAIL_GAP);
    let rails = [
        Rails { channel: ["d1", "s", "d2"], gates: ["g1", "g2"] },
        Rails { channel: ["d2", "s", "d1"], gates: ["g2", "g1"] },
    ];
    let row_transform = |row: usize, dx: Nm| match row {
        0 => Transform { mirror_y: false, dx, dy: row_y },
        _ => Transform { mirror_y: true, dx, dy: -row_y },
    };
    // rail centres in the row's own frame (diffusion from 0 to W)
    let channel_center = |i: usize| -(RAIL_GAP + RAIL / 2 + i as Nm * (RAIL + RAIL_GAP));
    let gate_center = |i: usize| g.pad_top + RAIL_GAP + RAIL / 2 + i as Nm * (RAIL + RAIL_GAP);

    let mut rail_y: Vec<(usize, &str, Nm)> = Vec::new();
    for (row, rail) in rails.iter().enumerate() {
        let t = row_transform(row, 0);
        for (i, net) in rail.channel.iter().enumerate() {
            let y = t.apply(&Rect::new(0, channel_center(i), 0, channel_center(i))).y0;
            rail_y.push((row, net, y));
        }
        for (i, net) in rail.gates.iter().enumerate() {
            let y = t.apply(&Rect::new(0, gate_center(i), 0, gate_center(i))).y0;
            rail_y.push((row, net, y));
        }
    }
    let rail_of = |row: usize, net: &str| rail_y.iter().find(|(r0, n, _)| *r0 == row && *n == net).map(|t| t.2).unwrap();

    let mut dummy_ports: Vec<(usize, IslandPorts)> = Vec::new();
    let mut strap_drops: Vec<(Rect, Nm)> = Vec::new();
    for (row, fingers) in islands.iter().enumerate() {
        for (x, island) in [(0, &dummy), (main_x, fingers), (right_x, &dummy)] {
            let (mut part, ports) = draw_island(kit, &mos, island)?;
            for gate in part.gates.iter_mut() {
                gate.row = row;
            }
            let t = row_transform(row, x);
            let ports = ports.transformed(&t);
            layout.append(part, t);
            if island[0].dummy {
                dummy_ports.push((row, ports));
                continue;
            }
            for (net, strap) in ports.straps.iter().chain(ports.gate_pads.iter()) {
                strap_drops.push((*strap, rail_of(row, net)));
            }
        }
    }
    for (m1, y) in &strap_drops {
        drop_to_rail(&mut layout, kit, *m1, *y);
    }

    // links between the rails of the two rows
    let link_width = g.strap_width;
    let left = |i: Nm| -LINK_CLEARANCE - link_width / 2 - i * LINK_PITCH;
    let right = |i: Nm| x_end + LINK_CLEARANCE + link_width / 2 + i * LINK_PITCH;
    let links = [("s", left(0)), ("d1", left(1)), ("g1", left(2)), ("s", right(0)), ("d2", right(1)), ("g2", right(2))];
    let mut link_x_lo = Nm::MAX;
    let mut link_x_hi = Nm::MIN;
    for (net, xc) in links {
        let (a, b) = (rail_of(0, net), rail_of(1, net));
        let x0 = xc - link_width / 2;
        let link = Rect::new(x0, a.min(b), x0 + link_width, a.max(b));
        drop_to_rail(&mut layout, kit, link, a);
        drop_to_rail(&mut layout, kit, link, b);
        link_x_lo = link_x_lo.min(link.x0);
        link_x_hi = link_x_hi.max(link.x1);
    }

    // rails
    let rail_x0 = link_x_lo - r.m2_enclosure_via_one - 100;
    let rail_x1 = link_x_hi + r.m2_enclosure_via_one + 100;
    for (row, net, y) in &rail_y {
        let rail = Rect::new(rail_x0, y - RAIL / 2, rail_x1, y + RAIL / 2);
        layout.rect(Layer::Met2, rail);
        if *row == 0 {
            layout.label(Layer::Met2, net, Rect::new(rail.x0, rail.y0, rail.x0 + RAIL, rail.y1));
        }
    }

    // n-tap ring and the one n-well
    let content = layout.bbox().expect("the pair has shapes");
    let inner = content.grow(RING_CLEARANCE);
    let ring = draw_ring(kit, inner, Polarity::N, well_net);
    let well = ring.bbox_on(Layer::Nwell).expect("an n-tap ring has a well");
    layout.append(ring, Transform::default());
    layout.rect(Layer::Nwell, well);

    // Carry both s rails out to the ring on the tail; the ring's own s label
    // would join the two only by name.
    if pair.well == Well::Tail {
        let width = ring_width(kit);
        let reach = width / 2 + r.via_size / 2 + r.m2_enclosure_via_one;
        for row in 0..2 {
            let y = rail_of(row, "s");
            layout.rect(Layer::Met2, Rect::new(inner.x0 - reach, y - RAIL / 2, inner.x1 + reach, y + RAIL / 2));
            for x0 in [inner.x0 - width, inner.x1] {
                drop_to_rail(&mut layout, kit, Rect::new(x0, y, x0 + width, y), y);
            }
        }
    }

    // dummies: every terminal to the ring
    let ring_mid = ring_width(kit) / 2;
    for (row, ports) in dummy_ports {
        let block = ports.metal1_block();
        let block = if row == 0 {
            Rect::new(block.x0, block.y0, block.x1, inner.y1 + ring_mid)
        } else {
            Rect::new(block.x0, inner.y0 - ring_mid, block.x1, block.y1)
        };
        layout.rect(Layer::Met1, block);
    }

    // one implant and threshold shape over both rows
    let diff = layout.bbox_on(Layer::Diff).expect("the pair has diffusion");
    layout.rect(Layer::Psdm, diff.grow(r.implant_enclosure));
    layout.rect(Layer::Lvtn, diff.grow(r.lvtn_enclosure));
    Ok(layout)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::ring::closed_frame;
    use crate::pdk::{Kit, GRID_NM};

    fn pair() -> Pair {
        Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, 1.0, 8).unwrap()
    }

    #[test]
    fn centroids_of_m1_and_m2_coincide() {
        let layout = draw(&pair()).unwrap();
        let centroid = |device: &str| {
            let gates: Vec<_> = layout.gates.iter().filter(|g| g.device == device).collect();
            assert_eq!(gates.len(), 8, "{device}");
            let n = gates.len() as f64;
            let x = gates.iter().map(|g| g.rect.center2().0 as f64 / 2.0).sum::<f64>() / n;
            let y = gates.iter().map(|g| g.rect.center2().1 as f64 / 2.0).sum::<f64>() / n;
            (x, y)
        };
        let (m1, m2) = (centroid("M1"), centroid("M2"));
        assert!((m1.0 - m2.0).abs() <= 1.0 && (m1.1 - m2.1).abs() <= 1.0, "{m1:?} {m2:?}");
    }

    #[test]
    fn each_row_ends_in_dummies() {
        let layout = draw(&pair()).unwrap();
        for row in 0..2 {
            let mut gates: Vec<_> = layout.gates.iter().filter(|g| g.row == row).collect();
            gates.sort_by_key(|g| g.rect.x0);
            assert_eq!(gates.len(), 10);
            assert!(gates[0].dummy && gates[9].dummy, "row {row}");
            assert!(gates[1..9].iter().all(|g| !g.dummy));
        }
    }

    #[test]
    fn ring_is_one_closed_frame_around_every_diffusion() {
        let layout = draw(&pair()).unwrap();
        let taps: Vec<Rect> = layout.on(Layer::Tap).copied().collect();
        let (_, hole) = closed_frame(&taps).expect("tap ring closes");
        assert!(layout.on(Layer::Diff).all(|d| hole.contains(d)));
        let wells: Vec<_> = layout.on(Layer::Nwell).collect();
        let well = layout.bbox_on(Layer::Nwell).unwrap();
        assert!(wells.iter().any(|w| **w == well), "one n-well covers all");
    }

    #[test]
    fn everything_on_the_grid() {
        for well in [Well::Vdd, Well::Tail] {
            let layout = draw(&pair().with_well(well)).unwrap();
            for (layer, shape) in &layout.shapes {
                assert!(shape.on_grid(), "{well:?}: {layer:?} {shape:?} off the {GRID_NM} nm grid");
            }
            assert!(layout.labels.iter().all(|l| l.rect.on_grid()));
        }
    }

    #[test]
    fn six_ports_are_labelled() {
        let layout = draw(&pair()).unwrap();
        let mut names: Vec<&str> = layout.labels.iter().map(|l| l.text.as_str()).collect();
        names.sort();
        assert_eq!(names, ["d1", "d2", "g1", "g2", "s", "vdd"]);
    }

    #[test]
    fn tail_pair_labels_five_ports_and_its_ring_s() {
        let layout = draw(&pair().with_well(Well::Tail)).unwrap();
        let mut names: Vec<&str> = layout.labels.iter().map(|l| l.text.as_str()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names, ["d1", "d2", "g1", "g2", "s"]);
        let ring: Vec<&str> = layout.labels.iter().filter(|l| l.layer == Layer::Met1).map(|l| l.text.as_str()).collect();
        assert_eq!(ring, ["s"]);
    }

    #[test]
    fn only_a_tail_ring_has_vias_to_the_rails() {
        for (well, count) in [(Well::Vdd, 0), (Well::Tail, 4)] {
            let layout = draw(&pair().with_well(well)).unwrap();
            let taps: Vec<Rect> = layout.on(Layer::Tap).copied().collect();
            let (outer, hole) = closed_frame(&taps).expect("tap ring closes");
            let on_ring = layout.on(Layer::Via1).filter(|v| outer.contains(v) && !hole.contains(v)).count();
            assert_eq!(on_ring, count, "{well:?}");
        }
    }

    #[test]
    fn islands_are_the_drawn_rows() {
        let pair = pair();
        let layout = draw(&pair).unwrap();
        for (row, island) in pair.islands().iter().enumerate() {
            let mut gates: Vec<_> = layout.gates.iter().filter(|g| g.row == row && !g.dummy).collect();
            gates.sort_by_key(|g| g.rect.x0);
            let drawn: Vec<&str> = gates.iter().map(|g| g.device.as_str()).collect();
            let listed: Vec<&str> = island.iter().map(|f| f.device.as_str()).collect();
            assert_eq!(drawn, listed, "row {row}");
        }
    }

    /// Area of the union of rectangles, over the grid cut by their edges.
    fn union_area(shapes: &[Rect]) -> Nm {
        let mut xs: Vec<Nm> = shapes.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let mut ys: Vec<Nm> = shapes.iter().flat_map(|r| [r.y0, r.y1]).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let mut area = 0;
        for x in xs.windows(2) {
            for y in ys.windows(2) {
                let cell = Rect::new(x[0], y[0], x[1], y[1]);
                if shapes.iter().any(|s| s.contains(&cell)) {
                    area += cell.area();
                }
            }
        }
        area
    }

    #[test]
    fn well_area_is_the_drawn_n_well() {
        for (l, fingers, well) in [(2.0, 8, Well::Vdd), (2.0, 8, Well::Tail), (0.35, 4, Well::Tail), (4.0, 12, Well::Vdd)] {
            let pair = Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, l, fingers).unwrap().with_well(well);
            let layout = draw(&pair).unwrap();
            let shapes: Vec<Rect> = layout.on(Layer::Nwell).copied().collect();
            let outline = well_outline(&pair).unwrap();
            assert_eq!(outline.area_um2, union_area(&shapes) as f64 * 1e-6, "L = {l}, {fingers} fingers, {well:?}");
            let well = layout.bbox_on(Layer::Nwell).unwrap();
            assert_eq!(outline.perimeter_um, um(2 * (well.width() + well.height())));
            let farads = well_capacitance(&pair).unwrap();
            assert!((farads - outline.area_um2 * 120e-18).abs() < 1e-20, "{farads}");
        }
    }

    #[test]
    fn well_outline_refuses_a_missing_or_split_well() {
        let mut layout = Layout::new("no_well");
        layout.rect(Layer::Diff, Rect::new(0, 0, 1000, 1000));
        assert!(outline(&layout).unwrap_err().to_string().contains("draws no n-well"));
        layout.rect(Layer::Nwell, Rect::new(0, 0, 1000, 1000));
        layout.rect(Layer::Nwell, Rect::new(3000, 0, 4000, 1000));
        assert!(outline(&layout).unwrap_err().to_string().contains("not one rectangle"));
    }

    /// The figure against its line in Magic's tech file, and no perimeter
    /// term for the n-well anywhere in the extract section.
    #[test]
    fn well_figure_is_magics() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let path = format!("{root}/sky130A/libs.tech/magic/sky130A.tech");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let lines: Vec<&str> = text.lines().collect();
        let extract = lines.iter().position(|l| l.trim() == "extract").expect("an extract section");
        let words = |l: &str| l.split_whitespace().map(str::to_string).collect::<Vec<_>>();
        let area = lines[extract..]
            .iter()
            .map(|l| words(l))
            .find(|w| w.len() == 6 && w[0] == "defaultareacap" && w[1] == "nwell")
            .expect("an n-well area term");
        assert_eq!(area[2..5], ["well", "dnwell", "dwell"]);
        assert_eq!(area[5].parse::<f64>().unwrap() * 1e-18, NWELL_TO_SUBSTRATE.area_f_per_um2);
        let perimeter = lines[extract..].iter().map(|l| words(l)).any(|w| {
            w.len() > 1 && ["defaultperimeter", "defaultsidewall", "perimc"].contains(&w[0].as_str()) && w[1].split(',').any(|t| t == "nwell")
        });
        assert!(!perimeter, "Magic has a perimeter term for the n-well; NWELL_TO_SUBSTRATE leaves it out");
        assert_eq!(NWELL_TO_SUBSTRATE.perimeter_f_per_um, 0.0);
    }

    #[test]
    fn other_lengths_draw() {
        for l in [0.35, 0.5, 4.0] {
            let pair = Pair::new(Kit::Sky130, "pfet_01v8_lvt", 5.0, l, 4).unwrap();
            let layout = draw(&pair).unwrap();
            assert!(layout.shapes.iter().all(|(_, s)| s.on_grid()), "L = {l}");
        }
    }
}

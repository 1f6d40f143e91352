//! The mirror cell: one row of nfet_01v8_lvt fingers, ABBA with a dummy at
//! each end, inside a p-tap ring on vss.
//!
//! Drains drop to two met2 rails below the row and gates to one rail above
//! it. The sources run straight down in met1 to the ring, under the drain
//! rails, and a met1 link beside the row joins the gate rail to d3.

use super::mos::{draw_island, grid, Finger, IslandPorts};
use super::ring::{draw_ring, ring_width};
use super::{drop_to_rail, Layout, Rect, Transform};
use crate::circuit::mirror::Mirror;
use crate::error::Result;
use crate::pdk::{Layer, Nm, Polarity};

const RAIL: Nm = 300;
const RAIL_GAP: Nm = 300;
const LINK_CLEARANCE: Nm = 500;
const RING_CLEARANCE: Nm = 400;

pub fn draw(mirror: &Mirror) -> Result<Layout> {
    let kit = mirror.kit;
    let r = kit.rules();
    let mos = mirror.mos;
    let g = grid(kit, &mos);
    let mut layout = Layout::new("opamp_mirror");

    let dummy = vec![Finger::dummy("vss")];
    let fingers = mirror.island();
    let main_x = g.island_length(1) + r.diff_spacing;
    let right_x = main_x + g.island_length(fingers.len()) + r.diff_spacing;

    // rails: d3 then d4 below the diffusion, the gate rail above
    let channel_y = |i: Nm| -(RAIL_GAP + RAIL / 2 + i * (RAIL + RAIL_GAP));
    let gate_y = g.pad_top + RAIL_GAP + RAIL / 2;
    let rails = [("d3", channel_y(0)), ("d4", channel_y(1)), ("d3", gate_y)];
    let source_reach = channel_y(1) - RAIL / 2 - RAIL_GAP;

    let mut dummy_ports: Vec<IslandPorts> = Vec::new();
    let mut sources: Vec<Rect> = Vec::new();
    for (x, island) in [(0, &dummy), (main_x, &fingers), (right_x, &dummy)] {
        let (part, ports) = draw_island(kit, &mos, island)?;
        let t = Transform::shift(x, 0);
        let ports = ports.transformed(&t);
        layout.append(part, t);
        if island[0].dummy {
            dummy_ports.push(ports);
            continue;
        }
        for (net, strap) in &ports.straps {
            match net.as_str() {
                "vss" => sources.push(*strap),
                "d3" => drop_to_rail(&mut layout, kit, *strap, rails[0].1),
                _ => drop_to_rail(&mut layout, kit, *strap, rails[1].1),
            }
        }
        for (_, pad) in &ports.gate_pads {
            drop_to_rail(&mut layout, kit, *pad, gate_y);
        }
    }

    // d3 link on the left, from the drain rail up to the gate rail
    let link_x0 = -LINK_CLEARANCE - g.strap_width;
    let link = Rect::new(link_x0, rails[0].1, link_x0 + g.strap_width, gate_y);
    drop_to_rail(&mut layout, kit, link, rails[0].1);
    drop_to_rail(&mut layout, kit, link, gate_y);

    let x_end = right_x + g.island_length(1);
    let rail_x0 = link.x0 - r.m2_enclosure_via_one - 100;
    let rail_x1 = x_end + LINK_CLEARANCE;
    for (i, (net, y)) in rails.iter().enumerate() {
        let rail = Rect::new(rail_x0, y - RAIL / 2, rail_x1, y + RAIL / 2);
        layout.rect(Layer::Met2, rail);
        if i < 2 {
            layout.label(Layer::Met2, net, Rect::new(rail.x0, rail.y0, rail.x0 + RAIL, rail.y1));
        }
    }

    // p-tap ring on vss
    let content = layout.bbox().expect("the mirror has shapes").union(&Rect::new(0, source_reach, 0, 0));
    let inner = content.grow(RING_CLEARANCE);
    layout.append(draw_ring(kit, inner, Polarity::P, "vss"), Transform::default());

    // sources and dummies run down to the ring in met1
    let ring_bottom = inner.y0 - ring_width(kit) / 2;
    for strap in sources {
        layout.rect(Layer::Met1, Rect::new(strap.x0, ring_bottom, strap.x1, strap.y1));
    }
    for ports in dummy_ports {
        let block = ports.metal1_block();
        layout.rect(Layer::Met1, Rect::new(block.x0, ring_bottom, block.x1, block.y1));
    }

    // one implant and threshold shape over the row
    let diff = layout.bbox_on(Layer::Diff).expect("the mirror has diffusion");
    layout.rect(Layer::Nsdm, diff.grow(r.implant_enclosure));
    if mos.kind.is_low_vt() {
        layout.rect(Layer::Lvtn, diff.grow(r.lvtn_enclosure));
    }
    Ok(layout)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::ring::closed_frame;
    use crate::pdk::Kit;

    fn mirror() -> Mirror {
        Mirror::new(Kit::Sky130, "nfet_01v8_lvt", 5.0, 4.0, 4).unwrap()
    }

    #[test]
    fn row_is_abba_between_dummies() {
        let layout = draw(&mirror()).unwrap();
        let mut gates: Vec<_> = layout.gates.iter().collect();
        gates.sort_by_key(|g| g.rect.x0);
        let order: String = gates
            .iter()
            .map(|g| match g.device.as_str() {
                "M3" => 'A',
                "M4" => 'B',
                _ => 'd',
            })
            .collect();
        assert_eq!(order, "dABBAABBAd");
        assert!(gates[0].dummy && gates[9].dummy);
    }

    #[test]
    fn island_is_the_drawn_row() {
        let mirror = mirror();
        let layout = draw(&mirror).unwrap();
        let mut gates: Vec<_> = layout.gates.iter().filter(|g| !g.dummy).collect();
        gates.sort_by_key(|g| g.rect.x0);
        let drawn: Vec<&str> = gates.iter().map(|g| g.device.as_str()).collect();
        let listed: Vec<String> = mirror.island().into_iter().map(|f| f.device).collect();
        assert_eq!(drawn, listed);
    }

    #[test]
    fn centroids_of_m3_and_m4_coincide() {
        let layout = draw(&mirror()).unwrap();
        let centroid = |device: &str| {
            let xs: Vec<f64> =
                layout.gates.iter().filter(|g| g.device == device).map(|g| g.rect.center2().0 as f64 / 2.0).collect();
            assert_eq!(xs.len(), 4, "{device}");
            xs.iter().sum::<f64>() / 4.0
        };
        assert!((centroid("M3") - centroid("M4")).abs() <= 1.0);
    }

    #[test]
    fn p_tap_ring_closes_around_every_diffusion() {
        let layout = draw(&mirror()).unwrap();
        let taps: Vec<Rect> = layout.on(Layer::Tap).copied().collect();
        let (_, hole) = closed_frame(&taps).expect("tap ring closes");
        assert!(layout.on(Layer::Diff).all(|d| hole.contains(d)));
        assert_eq!(layout.on(Layer::Nwell).count(), 0);
        assert!(layout.on(Layer::Psdm).all(|p| !p.overlaps(&layout.bbox_on(Layer::Diff).unwrap())));
    }

    #[test]
    fn three_ports_on_the_grid() {
        let layout = draw(&mirror()).unwrap();
        let mut names: Vec<&str> = layout.labels.iter().map(|l| l.text.as_str()).collect();
        names.sort();
        assert_eq!(names, ["d3", "d4", "vss"]);
        assert!(layout.shapes.iter().all(|(_, s)| s.on_grid()));
        assert!(layout.labels.iter().all(|l| l.rect.on_grid()));
    }

    #[test]
    fn other_sizes_draw() {
        for (l, fingers) in [(0.5, 2), (1.0, 6), (8.0, 4)] {
            let mirror = Mirror::new(Kit::Sky130, "nfet_01v8_lvt", 5.0, l, fingers).unwrap();
            let layout = draw(&mirror).unwrap();
            assert_eq!(layout.gates.len(), 2 * fingers as usize + 2, "L = {l}");
            assert!(layout.shapes.iter().all(|(_, s)| s.on_grid()), "L = {l}");
        }
    }
}

//! A multi-finger MOS island: one diffusion strip with poly gates, every
//! source and drain contacted and strapped in li1 and met1, and a row of gate
//! contacts above the diffusion.

use super::{cut_row, snap, snap_up, GatePlace, Layout, Rect};
use crate::circuit::Diffusion;
use crate::error::{Error, Result};
use crate::pdk::{Kit, Layer, Mos, Nm, Polarity};

/// One gate of the island, with the device it belongs to.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub device: String,
    pub gate: String,
    pub source: String,
    pub drain: String,
    pub dummy: bool,
}

impl Finger {
    /// A dummy gate with every terminal on `net`.
    pub fn dummy(net: &str) -> Finger {
        Finger { device: "dummy".into(), gate: net.into(), source: net.into(), drain: net.into(), dummy: true }
    }
}

/// What the cell needs to route an island.
#[derive(Clone, Debug)]
pub struct IslandPorts {
    pub diff: Rect,
    /// Met1 strap of each source or drain region, with its net.
    pub straps: Vec<(String, Rect)>,
    /// Met1 pad of each gate contact, with its net.
    pub gate_pads: Vec<(String, Rect)>,
}

impl IslandPorts {
    pub fn transformed(&self, t: &super::Transform) -> IslandPorts {
        IslandPorts {
            diff: t.apply(&self.diff),
            straps: self.straps.iter().map(|(n, r)| (n.clone(), t.apply(r))).collect(),
            gate_pads: self.gate_pads.iter().map(|(n, r)| (n.clone(), t.apply(r))).collect(),
        }
    }

    /// The box over every met1 strap and gate pad, the one piece of met1 that
    /// ties a dummy island's terminals together.
    pub fn metal1_block(&self) -> Rect {
        self.straps
            .iter()
            .chain(self.gate_pads.iter())
            .map(|(_, m1)| *m1)
            .reduce(|a, b| a.union(&b))
            .expect("an island has at least one strap")
    }
}

/// Region nets from left to right. Neighbouring fingers share a region, so a
/// shared drain needs two fingers of one device and a shared source needs one
/// source net on both sides.
pub fn regions(fingers: &[Finger]) -> Result<Vec<String>> {
    let first = fingers.first().ok_or_else(|| Error::Geometry("an island needs at least one finger".into()))?;
    let mut nets = vec![first.drain.clone()];
    let mut left_is_drain = true;
    for (i, finger) in fingers.iter().enumerate() {
        let left = if left_is_drain { &finger.drain } else { &finger.source };
        if *left != nets[i] {
            return Err(Error::Geometry(format!(
                "finger {i} of {} would share region '{}' with its neighbour, which is on '{left}'",
                finger.device, nets[i]
            )));
        }
        let right = if left_is_drain { &finger.source } else { &finger.drain };
        nets.push(right.clone());
        left_is_drain = !left_is_drain;
    }
    Ok(nets)
}

/// Fixed steps of the island, from the kit's rules.
#[derive(Clone, Copy, Debug)]
pub struct IslandGrid {
    pub region: Nm,
    pub pitch: Nm,
    pub strap_width: Nm,
    pub head_licon_y0: Nm,
    pub head_top: Nm,
    pub pad_top: Nm,
}

impl IslandGrid {
    /// Length of the diffusion of an island of `fingers` gates: a region at
    /// each end and one between each pair of gates.
    pub fn island_length(&self, fingers: usize) -> Nm {
        fingers as Nm * self.pitch + self.region
    }

    /// Drain and source diffusion of each finger of an island of `fingers`
    /// gates, `width` high, left to right. An end region belongs to its one
    /// finger, and an inner region goes half to each of its two fingers.
    pub fn finger_diffusion(&self, width: Nm, fingers: usize) -> Vec<Diffusion> {
        // halves of nm2 and nm, so that a shared region splits exactly
        let whole_area = self.region * width;
        let whole_perimeter = 2 * self.region + 2 * width;
        let share = |region: usize| {
            if region == 0 || region == fingers {
                (2 * whole_area, 2 * whole_perimeter)
            } else {
                (whole_area, whole_perimeter)
            }
        };
        (0..fingers)
            .map(|i| {
                // as in regions(), an even finger has its drain on the left
                let (drain, source) = if i % 2 == 0 { (share(i), share(i + 1)) } else { (share(i + 1), share(i)) };
                Diffusion {
                    drain_area_um2: drain.0 as f64 / 2e6,
                    source_area_um2: source.0 as f64 / 2e6,
                    drain_perimeter_um: drain.1 as f64 / 2e3,
                    source_perimeter_um: source.1 as f64 / 2e3,
                }
            })
            .collect()
    }
}

/// The diffusion of a finger drawn as an island of its own, for devices that
/// no cell draws yet.
pub fn single_finger_diffusion(kit: Kit, mos: &Mos) -> Diffusion {
    grid(kit, mos).finger_diffusion(mos.width, 1)[0]
}

pub fn grid(kit: Kit, mos: &Mos) -> IslandGrid {
    let r = kit.rules();
    let head_width = (r.licon_size + 2 * r.licon_poly_enclosure).max(mos.length);
    let region = snap_up(r.licon_size + 2 * (r.licon_to_gate + 5))
        .max(head_width + r.poly_spacing - mos.length)
        .max(r.diff_extension);
    // region and strap are even multiples of the grid so that centres stay on it
    let region = (region + 9) / 10 * 10;
    let strap_width = r.via_size + 2 * r.m1_enclosure_via;
    let strap_width = (strap_width + 9) / 10 * 10;
    // the gate contact sits one li spacing above the top of the source and drain li
    let li_top = mos.width - r.licon_diff_enclosure_one + r.li_enclosure_one;
    let head_licon_y0 = snap_up((li_top + r.li_spacing + r.li_enclosure_one).max(mos.width + r.poly_licon_to_diff));
    let head_top = head_licon_y0 + r.licon_size + r.licon_poly_enclosure_one;
    let pad_bottom = head_licon_y0 - r.m1_enclosure_mcon_one;
    let pad_top = pad_bottom + snap_up(r.m1_min_area / strap_width + 1);
    IslandGrid { region, pitch: region + mos.length, strap_width, head_licon_y0, head_top, pad_top }
}

/// Draws an island with its diffusion from (0, 0) to (length, W).
pub fn draw_island(kit: Kit, mos: &Mos, fingers: &[Finger]) -> Result<(Layout, IslandPorts)> {
    let r = kit.rules();
    let nets = regions(fingers)?;
    let g = grid(kit, mos);
    let w = mos.width;
    let length = g.island_length(fingers.len());
    let diff = Rect::new(0, 0, length, w);
    let mut layout = Layout::new("island");
    layout.rect(Layer::Diff, diff);

    let cut_pitch = (r.licon_size + r.licon_spacing).max(r.mcon_size + r.mcon_spacing);
    let cuts = cut_row(0, w, r.licon_size, cut_pitch, r.licon_diff_enclosure_one);
    if cuts.is_empty() {
        return Err(Error::Geometry(format!("W = {w} nm leaves no room for a contact")));
    }
    let cut_lo = cuts[0];
    let cut_hi = cuts[cuts.len() - 1] + r.licon_size;

    // source and drain regions
    let mut straps = Vec::new();
    for (i, net) in nets.iter().enumerate() {
        let x0 = i as Nm * g.pitch;
        let xc = x0 + g.region / 2;
        let cx0 = xc - r.licon_size / 2;
        let cx0 = snap(cx0);
        for y in &cuts {
            layout.rect(Layer::Licon, Rect::new(cx0, *y, cx0 + r.licon_size, y + r.licon_size));
            layout.rect(Layer::Mcon, Rect::new(cx0, *y, cx0 + r.mcon_size, y + r.mcon_size));
        }
        layout.rect(
            Layer::Li,
            Rect::new(cx0, cut_lo - r.li_enclosure_one, cx0 + r.licon_size, cut_hi + r.li_enclosure_one),
        );
        let sx0 = cx0 + r.licon_size / 2 - g.strap_width / 2;
        let sx0 = snap(sx0);
        let strap = Rect::new(sx0, cut_lo - r.m1_enclosure_mcon_one, sx0 + g.strap_width, cut_hi + r.m1_enclosure_mcon_one);
        layout.rect(Layer::Met1, strap);
        straps.push((net.clone(), strap));
    }

    // gates and the gate contact row
    let mut gate_pads = Vec::new();
    let mut head_lo = Nm::MAX;
    let mut head_hi = Nm::MIN;
    for (i, finger) in fingers.iter().enumerate() {
        let x0 = g.region + i as Nm * g.pitch;
        let gate = Rect::new(x0, 0, x0 + mos.length, w);
        layout.rect(Layer::Poly, Rect::new(x0, -r.poly_extension, x0 + mos.length, g.head_top));
        layout.gates.push(GatePlace { device: finger.device.clone(), row: 0, dummy: finger.dummy, rect: gate });

        let cx0 = snap(x0 + mos.length / 2 - r.licon_size / 2);
        let cy0 = g.head_licon_y0;
        let contact = Rect::new(cx0, cy0, cx0 + r.licon_size, cy0 + r.licon_size);
        if mos.length < contact.width() + 2 * r.licon_poly_enclosure {
            let head = contact.grow_xy(r.licon_poly_enclosure, r.licon_poly_enclosure_one);
            layout.rect(Layer::Poly, head);
        }
        layout.rect(Layer::Licon, contact);
        layout.rect(Layer::Mcon, contact);
        layout.rect(Layer::Li, contact.grow_xy(30, r.li_enclosure_one));
        let px0 = snap(cx0 + r.licon_size / 2 - g.strap_width / 2);
        let pad = Rect::new(px0, cy0 - r.m1_enclosure_mcon_one, px0 + g.strap_width, g.pad_top);
        layout.rect(Layer::Met1, pad);
        gate_pads.push((finger.gate.clone(), pad));
        head_lo = head_lo.min(contact.x0);
        head_hi = head_hi.max(contact.x1);
    }
    let npc = Rect::new(head_lo, g.head_licon_y0, head_hi, g.head_licon_y0 + r.licon_size).grow(r.npc_enclosure);
    layout.rect(Layer::Npc, npc);

    // implants and wells
    let (implant, well) = match mos.polarity() {
        Polarity::P => (Layer::Psdm, Some(Layer::Nwell)),
        Polarity::N => (Layer::Nsdm, None),
    };
    layout.rect(implant, diff.grow(r.implant_enclosure));
    if let Some(well) = well {
        layout.rect(well, diff.grow(r.nwell_enclosure_diff));
    }
    if mos.kind.is_low_vt() {
        layout.rect(Layer::Lvtn, diff.grow(r.lvtn_enclosure));
    }

    Ok((layout, IslandPorts { diff, straps, gate_pads }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn finger(device: &str, d: &str) -> Finger {
        Finger { device: device.into(), gate: format!("g_{device}"), source: "s".into(), drain: d.into(), dummy: false }
    }

    #[test]
    fn abba_regions_alternate_drain_and_source() {
        let fingers: Vec<Finger> =
            "ABBAABBA".chars().map(|c| finger(&c.to_string(), &format!("d{c}"))).collect();
        let nets = regions(&fingers).unwrap();
        assert_eq!(nets, ["dA", "s", "dB", "s", "dA", "s", "dB", "s", "dA"]);
    }

    #[test]
    fn alternating_fingers_cannot_share_a_drain() {
        let fingers: Vec<Finger> = "ABAB".chars().map(|c| finger(&c.to_string(), &format!("d{c}"))).collect();
        assert!(matches!(regions(&fingers), Err(Error::Geometry(_))));
        assert!(regions(&[]).is_err());
    }

    /// AD, AS, PD and PS by hand for a pfet_01v8_lvt finger of W = 5 um and
    /// L = 2 um. The region is a contact (licon.1, 0.17 um) with licon.11
    /// (0.055 um) and one 5 nm grid step to the gate on each side, 0.29 um,
    /// which is wider than poly.2 and poly.7 ask for at this length.
    #[test]
    fn finger_diffusion_by_hand() {
        let kit = Kit::Sky130;
        let mos = kit.mos("pfet_01v8_lvt", 5.0, 2.0).unwrap();
        let (w, region) = (5.0, 0.17 + 2.0 * (0.055 + 0.005));
        assert_eq!(grid(kit, &mos).region, 290);

        // an end drain (1.45 um2, 10.58 um) and an inner source (0.725 um2, 5.29 um)
        let end_area = region * w;
        let end_perimeter = 2.0 * region + 2.0 * w;
        let inner_area = region * w / 2.0;
        let inner_perimeter = (2.0 * region + 2.0 * w) / 2.0;
        let fingers = grid(kit, &mos).finger_diffusion(mos.width, 4);
        let close = |a: f64, b: f64| (a - b).abs() < 1e-9;
        let first = fingers[0];
        assert!(close(first.drain_area_um2, end_area) && close(first.drain_perimeter_um, end_perimeter), "{first:?}");
        assert!(close(first.source_area_um2, inner_area) && close(first.source_perimeter_um, inner_perimeter), "{first:?}");
        for inner in &fingers[1..3] {
            assert!(close(inner.drain_area_um2, inner_area) && close(inner.drain_perimeter_um, inner_perimeter), "{inner:?}");
            assert!(close(inner.source_area_um2, inner_area) && close(inner.source_perimeter_um, inner_perimeter), "{inner:?}");
        }
        assert_eq!(fingers[3], first);

        // one finger alone has an end region on both sides
        let alone = single_finger_diffusion(kit, &mos);
        assert!(close(alone.source_area_um2, end_area) && close(alone.source_perimeter_um, end_perimeter), "{alone:?}");
        assert_eq!(alone.drain_area_um2, alone.source_area_um2);
    }

    /// Below L = 0.19 um the poly heads (0.27 um, licon.1 with licon.8 each
    /// side) and poly.2 (0.21 um) set the region instead of the contact, and
    /// the region is rounded up to 10 nm.
    #[test]
    fn region_widens_for_short_gates() {
        let kit = Kit::Sky130;
        for (l, region) in [(0.19, 0.29), (0.185, 0.30), (0.15, 0.33)] {
            let mos = kit.mos("nfet_01v8", 5.0, l).unwrap();
            let alone = single_finger_diffusion(kit, &mos);
            assert!((alone.drain_area_um2 - region * 5.0).abs() < 1e-9, "L = {l}: {alone:?}");
            assert!((alone.drain_perimeter_um - (2.0 * region + 2.0 * 5.0)).abs() < 1e-9, "L = {l}: {alone:?}");
        }
    }

    #[test]
    fn finger_diffusion_adds_up_to_the_drawn_strip() {
        let kit = Kit::Sky130;
        for (device, w, l, count) in [("pfet_01v8_lvt", 5.0, 2.0, 8), ("nfet_01v8", 1.0, 0.15, 3), ("nfet_01v8_lvt", 5.0, 0.5, 1)] {
            let mos = kit.mos(device, w, l).unwrap();
            let fingers: Vec<Finger> = (0..count).map(|_| finger("A", "d")).collect();
            let (layout, ports) = draw_island(kit, &mos, &fingers).unwrap();
            let diffusion = grid(kit, &mos).finger_diffusion(mos.width, count);
            assert_eq!(diffusion.len(), count);

            // area: the strip less its gates
            let gates: Nm = layout.gates.iter().map(|g| g.rect.area()).sum();
            let drawn = (ports.diff.area() - gates) as f64 * 1e-6;
            let area: f64 = diffusion.iter().map(|d| d.drain_area_um2 + d.source_area_um2).sum();
            assert!((area - drawn).abs() < 1e-9, "{device}: {area} against {drawn} um2");

            // perimeter: the strip's outline less the gates' top and bottom, plus both edges of each gate
            let (length, height) = (ports.diff.width(), ports.diff.height());
            let gate_edges: Nm = layout.gates.iter().map(|g| 2 * g.rect.height() - 2 * g.rect.width()).sum();
            let drawn = (2 * length + 2 * height + gate_edges) as f64 * 1e-3;
            let perimeter: f64 = diffusion.iter().map(|d| d.drain_perimeter_um + d.source_perimeter_um).sum();
            assert!((perimeter - drawn).abs() < 1e-9, "{device}: {perimeter} against {drawn} um");
        }
    }

    #[test]
    fn island_keeps_grid_and_contact_rules() {
        let kit = Kit::Sky130;
        let r = kit.rules();
        for length in [1.0, 0.35, 4.0] {
            let mos = kit.mos("pfet_01v8_lvt", 5.0, length).unwrap();
            let fingers: Vec<Finger> = "ABBA".chars().map(|c| finger(&c.to_string(), &format!("d{c}"))).collect();
            let (layout, ports) = draw_island(kit, &mos, &fingers).unwrap();
            assert!(layout.shapes.iter().all(|(_, s)| s.on_grid()));
            assert_eq!(ports.straps.len(), 5);
            // poly heads of neighbours keep the poly spacing
            let g = grid(kit, &mos);
            let head = (r.licon_size + 2 * r.licon_poly_enclosure).max(mos.length);
            assert!(g.pitch - head >= r.poly_spacing);
            // every diffusion contact keeps licon.11 to the gates
            for contact in layout.on(Layer::Licon).filter(|c| c.y1 <= mos.width) {
                for gate in &layout.gates {
                    let gap = (gate.rect.x0 - contact.x1).max(contact.x0 - gate.rect.x1);
                    assert!(gap >= r.licon_to_gate, "gap {gap}");
                }
            }
            // met1 pads meet the minimum area
            for (_, pad) in &ports.gate_pads {
                assert!(pad.area() >= r.m1_min_area);
            }
        }
    }
}

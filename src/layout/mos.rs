//! A multi-finger MOS island: one diffusion strip with poly gates, every
//! source and drain contacted and strapped in li1 and met1, and a row of gate
//! contacts above the diffusion.

use super::{cut_row, snap, snap_up, GatePlace, Layout, Rect};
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

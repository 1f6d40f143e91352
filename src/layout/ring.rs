//! A closed tap ring: tap, li1 and met1 frames with contacts along every side.
//! An n-tap ring sits in n-well under nsdm, a p-tap ring under psdm.

use super::{cut_row, Layout, Rect};
use crate::pdk::{Kit, Layer, Polarity};

/// Width of the tap, li1 and met1 frames.
pub fn ring_width(kit: Kit) -> i64 {
    let r = kit.rules();
    r.licon_size + 2 * r.licon_diff_enclosure_one
}

/// The four sides of a frame around `inner`, abutting at the corners.
pub fn frame(inner: Rect, width: i64) -> [Rect; 4] {
    let outer = inner.grow(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// Draws a tap ring whose hole is `inner`. `tap` is the kind of diffusion of
/// the ring (n-tap for pfet groups).
pub fn draw_ring(kit: Kit, inner: Rect, tap: Polarity, net: &str) -> Layout {
    let r = kit.rules();
    let width = ring_width(kit);
    let outer = inner.grow(width);
    let mut layout = Layout::new("ring");
    let sides = frame(inner, width);
    for side in &sides {
        layout.rect(Layer::Tap, *side);
        layout.rect(Layer::Li, *side);
        layout.rect(Layer::Met1, *side);
    }

    let pitch = (r.licon_size + r.licon_spacing).max(r.mcon_size + r.mcon_spacing);
    let margin = r.licon_tap_enclosure_one;
    // contacts of the sides start clear of those in the corners
    let side_margin = width + 2 * margin;
    let mut cuts = Vec::new();
    for y in [outer.y0, inner.y1] {
        for x in cut_row(outer.x0, outer.x1, r.licon_size, pitch, margin) {
            cuts.push(Rect::new(x, y + r.licon_diff_enclosure_one, x + r.licon_size, y + r.licon_diff_enclosure_one + r.licon_size));
        }
    }
    for x in [outer.x0, inner.x1] {
        for y in cut_row(outer.y0, outer.y1, r.licon_size, pitch, side_margin) {
            cuts.push(Rect::new(x + r.licon_diff_enclosure_one, y, x + r.licon_diff_enclosure_one + r.licon_size, y + r.licon_size));
        }
    }
    for cut in cuts {
        layout.rect(Layer::Licon, cut);
        layout.rect(Layer::Mcon, cut);
    }

    let implant = match tap {
        Polarity::N => Layer::Nsdm,
        Polarity::P => Layer::Psdm,
    };
    for side in frame(inner.grow(-r.implant_enclosure), width + 2 * r.implant_enclosure) {
        layout.rect(implant, side);
    }
    if tap == Polarity::N {
        layout.rect(Layer::Nwell, outer.grow(r.nwell_enclosure_tap));
    }
    layout.label(Layer::Met1, net, sides[1]);
    layout
}

/// The frame that four tap rectangles form, as (outer, inner), if they close.
pub fn closed_frame(sides: &[Rect]) -> Option<(Rect, Rect)> {
    if sides.len() != 4 {
        return None;
    }
    let outer = sides.iter().copied().reduce(|a, b| a.union(&b))?;
    let bottom = sides.iter().find(|s| s.y0 == outer.y0 && s.x0 == outer.x0 && s.x1 == outer.x1)?;
    let top = sides.iter().find(|s| s.y1 == outer.y1 && s.x0 == outer.x0 && s.x1 == outer.x1)?;
    let inner = Rect::new(outer.x0, bottom.y1, outer.x1, top.y0);
    let left = sides.iter().find(|s| s.x0 == outer.x0 && s.y0 <= inner.y0 && s.y1 >= inner.y1 && s.x1 < outer.x1)?;
    let right = sides.iter().find(|s| s.x1 == outer.x1 && s.y0 <= inner.y0 && s.y1 >= inner.y1 && s.x0 > outer.x0)?;
    let hole = Rect::new(left.x1, bottom.y1, right.x0, top.y0);
    if hole.width() <= 0 || hole.height() <= 0 {
        return None;
    }
    Some((outer, hole))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn frame_closes() {
        let inner = Rect::new(0, 0, 10_000, 8_000);
        let sides = frame(inner, 290);
        assert_eq!(closed_frame(&sides), Some((inner.grow(290), inner)));
    }

    #[test]
    fn frame_with_a_gap_does_not_close() {
        let inner = Rect::new(0, 0, 10_000, 8_000);
        let mut sides = frame(inner, 290);
        sides[2].y1 -= 5;
        sides[0].x1 -= 5;
        assert_eq!(closed_frame(&sides), None);
        assert_eq!(closed_frame(&sides[..3]), None);
    }

    #[test]
    fn ring_contacts_keep_the_spacing_at_the_corners() {
        let kit = Kit::Sky130;
        let r = kit.rules();
        let layout = draw_ring(kit, Rect::new(0, 0, 6_000, 4_000), Polarity::N, "vdd");
        let cuts: Vec<Rect> = layout.on(Layer::Mcon).copied().collect();
        assert!(cuts.len() > 20);
        for (i, a) in cuts.iter().enumerate() {
            for b in &cuts[i + 1..] {
                let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
                let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
                let gap2 = dx * dx + dy * dy;
                assert!(gap2 >= r.mcon_spacing * r.mcon_spacing, "{a:?} {b:?}");
            }
        }
    }
}

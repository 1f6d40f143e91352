//! Shapes on the kit's layers, in integer nm, and the primitives and cells
//! drawn from them.

pub mod mirror;
pub mod mos;
pub mod pair;
pub mod ring;

use crate::pdk::{Kit, Layer, Nm, GRID_NM};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Nm {
        self.width() * self.height()
    }

    /// Centre, doubled so that it stays an integer.
    pub fn center2(&self) -> (Nm, Nm) {
        (self.x0 + self.x1, self.y0 + self.y1)
    }

    pub fn grow(&self, d: Nm) -> Rect {
        self.grow_xy(d, d)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID_NM == 0)
    }
}

/// Mirror about y = 0, then shift.
#[derive(Clone, Copy, Debug, Default)]
pub struct Transform {
    pub mirror_y: bool,
    pub dx: Nm,
    pub dy: Nm,
}

impl Transform {
    pub fn shift(dx: Nm, dy: Nm) -> Transform {
        Transform { mirror_y: false, dx, dy }
    }

    pub fn apply(&self, r: &Rect) -> Rect {
        let (y0, y1) = if self.mirror_y { (-r.y1, -r.y0) } else { (r.y0, r.y1) };
        Rect::new(r.x0 + self.dx, y0 + self.dy, r.x1 + self.dx, y1 + self.dy)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
}

/// A transistor gate as drawn: poly over diffusion.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GatePlace {
    pub device: String,
    pub row: usize,
    pub dummy: bool,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub gates: Vec<GatePlace>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push((layer, r));
    }

    /// A port: pin shape and text on the layer's pin and label purposes.
    pub fn label(&mut self, layer: Layer, text: &str, r: Rect) {
        self.labels.push(Label { layer, text: text.to_string(), rect: r });
    }

    pub fn append(&mut self, other: Layout, t: Transform) {
        self.shapes.extend(other.shapes.into_iter().map(|(l, r)| (l, t.apply(&r))));
        self.labels.extend(other.labels.into_iter().map(|l| Label { rect: t.apply(&l.rect), ..l }));
        self.gates.extend(other.gates.into_iter().map(|g| GatePlace { rect: t.apply(&g.rect), ..g }));
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_on(&self, layer: Layer) -> Option<Rect> {
        self.on(layer).copied().reduce(|a, b| a.union(&b))
    }
}

/// Rounds down to the grid.
pub fn snap(v: Nm) -> Nm {
    v.div_euclid(GRID_NM) * GRID_NM
}

/// Rounds up to the grid.
pub fn snap_up(v: Nm) -> Nm {
    -snap(-v)
}

/// Places `count` cuts of `size` at `pitch`, centred in [lo, hi].
pub fn cut_row(lo: Nm, hi: Nm, size: Nm, pitch: Nm, margin: Nm) -> Vec<Nm> {
    let span = hi - lo - 2 * margin;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let used = (count - 1) * pitch + size;
    let start = lo + margin + snap((span - used) / 2);
    (0..count).map(|i| start + i * pitch).collect()
}

/// Extends a vertical met1 piece to a met2 rail centred at `y` and drops a via there.
pub fn drop_to_rail(layout: &mut Layout, kit: Kit, m1: Rect, y: Nm) {
    let r = kit.rules();
    let vx0 = snap((m1.x0 + m1.x1) / 2 - r.via_size / 2);
    let vy0 = snap(y - r.via_size / 2);
    let via = Rect::new(vx0, vy0, vx0 + r.via_size, vy0 + r.via_size);
    let reach = via.grow_xy(0, r.m1_enclosure_via_one);
    layout.rect(Layer::Met1, m1.union(&Rect::new(m1.x0, reach.y0, m1.x1, reach.y1)));
    layout.rect(Layer::Via1, via);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_row_centres_and_keeps_margin() {
        let cuts = cut_row(0, 5000, 170, 360, 60);
        assert_eq!(cuts.len(), 14);
        assert!(cuts[0] >= 60);
        assert!(cuts[13] + 170 <= 5000 - 60);
        assert!(cuts.iter().all(|c| c % GRID_NM == 0));
        assert!(cut_row(0, 250, 170, 360, 60).is_empty());
    }

    #[test]
    fn mirror_then_shift() {
        let t = Transform { mirror_y: true, dx: 10, dy: 100 };
        assert_eq!(t.apply(&Rect::new(0, 5, 20, 30)), Rect::new(10, 70, 30, 95));
    }

    #[test]
    fn snapping_is_floor_and_ceiling() {
        assert_eq!(snap(7), 5);
        assert_eq!(snap(-7), -10);
        assert_eq!(snap_up(7), 10);
        assert_eq!(snap_up(10), 10);
    }
}

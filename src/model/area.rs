//! The area of the design's devices.

use crate::design::Design;

/// Gate, MiM and resistor body area of every device (um^2).
pub fn device_area(design: &Design) -> f64 {
    let b = &design.bias;
    let pair = 2.0 * design.pair.fingers as f64 * crate::pdk::um(design.pair.mos.width) * crate::pdk::um(design.pair.mos.length);
    let mirror = 2.0 * design.mirror.fingers as f64 * crate::pdk::um(design.mirror.mos.width) * crate::pdk::um(design.mirror.mos.length);
    let groups: f64 = [design.m5, design.m6, design.m7, design.m9, b.mb1, b.mb2(), b.mb3, b.mb4, b.mb5, b.m8, b.m10, b.m11, b.m12, b.ms1, b.ms2, b.ms3]
        .iter()
        .map(|g| g.area_um2())
        .sum();
    let rb = b.rb.w_um() * b.rb.l_um() * b.rb.segments as f64;
    pair + mirror + groups + rb + design.cc.area_um2()
}

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::error::{Error, Result};
use crate::layout::{Layout, Rect};
use crate::pdk::{Kit, Nm};

fn boundary(kit: Kit, layer: crate::pdk::Layer, r: &Rect) -> Result<GdsElement> {
    let gds = kit.layer(layer);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: gds.layer,
        datatype: gds.datatype,
        xy: corners(r)?,
        ..Default::default()
    }))
}

fn coordinate(v: Nm) -> Result<i32> {
    i32::try_from(v).map_err(|_| Error::Geometry(format!("coordinate {v} nm does not fit GDS")))
}

fn corners(r: &Rect) -> Result<Vec<GdsPoint>> {
    let (x0, y0, x1, y1) = (coordinate(r.x0)?, coordinate(r.y0)?, coordinate(r.x1)?, coordinate(r.y1)?);
    Ok(GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]))
}

/// The layout as a GDS library of one cell, in nm database units. Dates are
/// fixed so that the same layout gives the same bytes.
pub fn library(kit: Kit, layout: &Layout) -> Result<GdsLibrary> {
    let mut cell = GdsStruct::new(&layout.name);
    cell.dates = fixed_dates();
    for (layer, r) in &layout.shapes {
        if r.width() <= 0 || r.height() <= 0 {
            return Err(Error::Geometry(format!("empty {layer:?} shape at {r:?}")));
        }
        cell.elems.push(boundary(kit, *layer, r)?);
    }
    for label in &layout.labels {
        let (text, pin) = label
            .layer
            .pin_purposes()
            .ok_or_else(|| Error::Geometry(format!("{:?} carries no labels", label.layer)))?;
        cell.elems.push(boundary(kit, label.layer, &label.rect)?);
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: pin.layer,
            datatype: pin.datatype,
            xy: corners(&label.rect)?,
            ..Default::default()
        }));
        let (cx2, cy2) = label.rect.center2();
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: text.layer,
            texttype: text.datatype,
            xy: GdsPoint::new(coordinate(cx2 / 2)?, coordinate(cy2 / 2)?),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new("avenull");
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(cell);
    Ok(lib)
}

fn fixed_dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

pub fn to_bytes(lib: &GdsLibrary) -> Result<Vec<u8>> {
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| Error::Geometry(format!("GDS encoding failed: {e}")))?;
    Ok(bytes)
}

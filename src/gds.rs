// GDS writer

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geom::{CellLayout, Layer, Rect};

/// A fixed time stamp, so that the same cell always gives the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("valid date");
    GdsDateTimes { modified: stamp, accessed: stamp }
}

fn coordinate(value: i64) -> Result<i32, String> {
    i32::try_from(value).map_err(|_| format!("coordinate {value} nm does not fit a GDS record"))
}

fn boundary(layer: Layer, rect: &Rect) -> Result<GdsElement, String> {
    let (number, datatype) = layer.gds();
    let (x0, y0, x1, y1) = (coordinate(rect.x0)?, coordinate(rect.y0)?, coordinate(rect.x1)?, coordinate(rect.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: number,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

/// The cell as a GDS library of one top cell, in nm database units.
pub fn library(cell: &CellLayout) -> Result<GdsLibrary, String> {
    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = fixed_dates();

    // Draw every shape
    for shape in &cell.shapes {
        if shape.rect.width() <= 0 || shape.rect.height() <= 0 {
            return Err(format!("{}: empty {} shape {:?}", cell.name, shape.layer.name(), shape.rect));
        }
        top.elems.push(boundary(shape.layer, &shape.rect)?);
    }

    // Mark the pins and label them
    for pin in &cell.pins {
        for rect in &pin.rects {
            top.elems.push(boundary(Layer::Metal1Pin, rect)?);
        }
    }
    for label in &cell.labels {
        let (number, texttype) = label.layer.gds();
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: number,
            texttype,
            xy: GdsPoint::new(coordinate(label.x)?, coordinate(label.y)?),
            ..Default::default()
        }));
    }

    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(top);
    Ok(library)
}

pub fn to_bytes(cell: &CellLayout) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library(cell)?.write(&mut bytes).map_err(|e| format!("{}: GDS write failed: {e:?}", cell.name))?;
    Ok(bytes)
}

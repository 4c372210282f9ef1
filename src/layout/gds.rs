// ============================================================================
// layout/gds.rs -- GDSII writer and reader through gds21
// ============================================================================

use super::{Layout, Rect};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

// One database unit is one nanometre, the user unit one micrometre.
pub const DB_UNIT_M: f64 = 1e-9;
pub const USER_UNIT: f64 = 1e-3;

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

pub fn to_library(layout: &Layout) -> GdsLibrary {
    let mut cell = GdsStruct::new(layout.name.clone());
    for shape in &layout.shapes {
        cell.elems.push(boundary(shape.layer.gds, shape.layer.datatype, &shape.rect));
    }
    for label in &layout.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.gds,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(layout.name.clone());
    library.units = GdsUnits::new(USER_UNIT, DB_UNIT_M);
    library.structs.push(cell);
    library
}

pub fn write(layout: &Layout, path: &Path) -> Result<(), String> {
    to_library(layout)
        .save(path)
        .map_err(|e| format!("{}: GDS write failed: {:?}", path.display(), e))
}

pub fn read(path: &Path) -> Result<GdsLibrary, String> {
    GdsLibrary::load(path).map_err(|e| format!("{}: GDS read failed: {:?}", path.display(), e))
}

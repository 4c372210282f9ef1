// ============================================================================
// cells/lef.rs -- LEF abstract of a drawn cell through lef21
// ============================================================================

use super::draw::Drawn;
use super::{Cell, Direction};
use crate::banner::banner;
use crate::layout::Rect;
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

fn micron(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(micron(rect.x0), micron(rect.y0)), LefPoint::new(micron(rect.x1), micron(rect.y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(shape).collect(),
        ..Default::default()
    }
}

pub fn library(cell: &Cell, drawn: &Drawn) -> Result<LefLibrary, String> {
    let mut abstract_ = LefMacro::new(cell.name.clone());
    abstract_.class = Some(LefMacroClass::Block { tp: None });
    abstract_.origin = Some(LefPoint::new(micron(0), micron(0)));
    abstract_.size = Some((micron(drawn.boundary.width()), micron(drawn.boundary.height())));

    for port in &cell.ports {
        let track = drawn.routing.tracks.get(&port.name).ok_or(format!("{}: port {} has no track", cell.name, port.name))?;
        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        abstract_.pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers: vec![layer("met3", &[*track])] }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    let inner_tracks: Vec<Rect> = drawn
        .routing
        .tracks
        .iter()
        .filter(|(net, _)| !cell.ports.iter().any(|p| &p.name == *net))
        .map(|(_, rect)| *rect)
        .collect();
    let below_met3 = drawn.boundary;
    abstract_.obs.push(layer("li1", &[below_met3]));
    abstract_.obs.push(layer("met1", &[below_met3]));
    abstract_.obs.push(layer("met2", &[below_met3]));
    if !inner_tracks.is_empty() {
        abstract_.obs.push(layer("met3", &inner_tracks));
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(abstract_);
    Ok(library)
}

pub fn write(cell: &Cell, drawn: &Drawn, generator: &str, path: &std::path::Path) -> Result<(), String> {
    let body = library(cell, drawn)?.to_string().map_err(|e| format!("{}: LEF write failed: {:?}", path.display(), e))?;
    // lef21 0.2.0 ends the MACRO line with a semicolon, which LEF does not
    // have and its own reader refuses, so the line is written without it.
    let macro_line = format!("MACRO {} ; \n", cell.name);
    if !body.contains(&macro_line) {
        return Err(format!("{}: lef21 wrote no MACRO line for {}", path.display(), cell.name));
    }
    let body = body.replacen(&macro_line, &format!("MACRO {}\n", cell.name), 1);
    let head = banner("#", &format!("{}.lef -- abstract of {}", cell.name, cell.description), generator);
    std::fs::write(path, head + &body).map_err(|e| format!("{}: {}", path.display(), e))
}

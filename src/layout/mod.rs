// ============================================================================
// layout/mod.rs -- rectangles, layers and flat layouts
// ============================================================================

pub mod block;
pub mod contact;
pub mod gds;
pub mod layers;
pub mod mim;
pub mod mosrow;
pub mod resrow;
pub mod ring;
pub mod route;
pub mod rules;
pub mod underlay;

// ----------------------------------------------------------------------------
// Geometry in nanometres
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn grown(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn area_um2(&self) -> f64 {
        (self.width() as f64 / 1000.0) * (self.height() as f64 / 1000.0)
    }
}

// ----------------------------------------------------------------------------
// Layers and shapes
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Layer {
    pub name: &'static str,
    pub gds: i16,
    pub datatype: i16,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

// ----------------------------------------------------------------------------
// Flat layout
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout { name: name.to_string(), shapes: Vec::new(), labels: Vec::new() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: i64, y: i64) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }

    pub fn append(&mut self, other: &Layout, dx: i64, dy: i64) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.moved(dx, dy) });
        }
        for label in &other.labels {
            self.labels.push(Label { layer: label.layer, text: label.text.clone(), x: label.x + dx, y: label.y + dy });
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_of(&self, layer: Layer) -> Option<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
}

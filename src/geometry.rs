use crate::kit::Layer;

/// An axis-aligned rectangle in nanometres, x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A rectangle of the given width and height centred on (x, y).
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x - width / 2 + width,
            y - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            x0: self.x0 + dx,
            y0: self.y0 + dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
}

/// A layout cell: rectangles, labels and placed instances of other cells.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell {
            name: name.into(),
            ..Cell::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: i64, y: i64) {
        self.labels.push(Label {
            layer,
            text: text.to_string(),
            x,
            y,
        });
    }

    pub fn place(&mut self, cell: &str, x: i64, y: i64) {
        self.instances.push(Instance {
            cell: cell.to_string(),
            x,
            y,
        });
    }

    /// Moves every shape, label and instance by (dx, dy).
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for (_, rect) in self.shapes.iter_mut() {
            *rect = rect.moved(dx, dy);
        }
        for label in self.labels.iter_mut() {
            label.x += dx;
            label.y += dy;
        }
        for instance in self.instances.iter_mut() {
            instance.x += dx;
            instance.y += dy;
        }
    }
}

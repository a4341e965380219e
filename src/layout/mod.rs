//! Layout generators. Coordinates are integer nanometres, the GDS database unit.

pub mod maze;
pub mod mos;
pub mod route;
pub mod row;
pub mod rppd;
pub mod tap;

use crate::kit::Layer;

pub type Coord = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Coord,
    pub y: Coord,
}

/// An axis-aligned rectangle, `x0 < x1` and `y0 < y1`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    pub fn new(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Rect {
        let rect = Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) };
        assert!(rect.x0 < rect.x1 && rect.y0 < rect.y1, "empty rectangle {rect:?}");
        rect
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: Coord, cy: Coord, width: Coord, height: Coord) -> Rect {
        assert!(width % 2 == 0 && height % 2 == 0, "odd size {width} x {height} off the 1 nm grid");
        Rect::new(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Coord {
        self.width() * self.height()
    }

    pub fn grow(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shifted(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn centre(&self) -> Point {
        Point { x: (self.x0 + self.x1) / 2, y: (self.y0 + self.y1) / 2 }
    }
}

/// A drawn rectangle. `net` names the net that it carries (None for implants,
/// wells and markers), and `device` the device that it belongs to.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
    pub device: Option<String>,
}

impl Shape {
    pub fn new(layer: Layer, rect: Rect) -> Shape {
        Shape { layer, rect, net: None, device: None }
    }

    pub fn on_net(layer: Layer, rect: Rect, net: &str) -> Shape {
        Shape { layer, rect, net: Some(net.to_string()), device: None }
    }

    pub fn of_device(mut self, device: &str) -> Shape {
        self.device = Some(device.to_string());
        self
    }
}

/// Text on a pin layer, naming the port that the pin shape beneath it carries.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
}

/// Bounding box of a set of shapes.
pub fn bounding_box<'a>(shapes: impl IntoIterator<Item = &'a Shape>) -> Option<Rect> {
    shapes.into_iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
}

/// Rounds up to the manufacturing grid of 5 nm.
pub fn on_grid(value: Coord) -> Coord {
    (value + 4).div_euclid(5) * 5
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangle_arithmetic() {
        let rect = Rect::new(10, 20, 0, 0);
        assert_eq!(rect, Rect { x0: 0, y0: 0, x1: 10, y1: 20 });
        assert_eq!(rect.area(), 200);
        assert!(rect.overlaps(&Rect::new(9, 19, 30, 30)));
        assert!(!rect.overlaps(&Rect::new(10, 0, 30, 30)));
        assert_eq!(Rect::centred(0, 0, 160, 160), Rect::new(-80, -80, 80, 80));
        assert_eq!(on_grid(161), 165);
        assert_eq!(on_grid(160), 160);
        assert_eq!(on_grid(-3), 0);
    }
}

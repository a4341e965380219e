//! A GDS file read for the layout check: the top structure's references and
//! texts, and the Activ, pSD and GatPoly of every structure flattened through
//! its references. Polygons are kept as horizontal strips, so that every
//! shape is a rectangle.

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};

use crate::kit::{Layer, layers};
use crate::layout::{Coord, Point, Rect};

/// The checked layers of one structure and everything below it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Flat {
    pub activ: Vec<Rect>,
    pub psd: Vec<Rect>,
    pub poly: Vec<Rect>,
}

impl Flat {
    fn layer(&mut self, layer: i16, datatype: i16) -> Option<&mut Vec<Rect>> {
        let is = |wanted: Layer| wanted.number == layer && wanted.datatype == datatype;
        if is(layers::ACTIV) {
            Some(&mut self.activ)
        } else if is(layers::PSD) {
            Some(&mut self.psd)
        } else if is(layers::GATPOLY) {
            Some(&mut self.poly)
        } else {
            None
        }
    }

    fn extend(&mut self, other: &Flat, transform: &Transform) {
        self.activ.extend(other.activ.iter().map(|r| transform.rect(r)));
        self.psd.extend(other.psd.iter().map(|r| transform.rect(r)));
        self.poly.extend(other.poly.iter().map(|r| transform.rect(r)));
    }
}

/// A reference in the top structure. `plain` is false for a rotated,
/// mirrored or magnified reference, and `array` is true for an array
/// reference, whose first element `at` gives.
#[derive(Clone, Debug, PartialEq)]
pub struct Reference {
    pub cell: String,
    pub at: Point,
    pub plain: bool,
    pub array: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Text {
    pub string: String,
    pub layer: i16,
    pub texttype: i16,
    pub at: Point,
}

#[derive(Clone, Debug)]
pub struct Layout {
    pub top: String,
    /// database units in one micrometre
    pub units_per_um: f64,
    pub references: Vec<Reference>,
    pub texts: Vec<Text>,
    flat: BTreeMap<String, Flat>,
}

impl Layout {
    pub fn read(path: &Path) -> Result<Layout, String> {
        let bytes = std::fs::read(path).map_err(|e| format!("cannot read the file: {e}"))?;
        if bytes.is_empty() {
            return Err("the file is empty".into());
        }
        complete(&bytes)?;
        let library =
            GdsLibrary::from_bytes(&bytes).map_err(|e| format!("not a GDS file: {}", first_line(&format!("{e:?}"))))?;
        Layout::from_library(&library)
    }

    pub fn from_library(library: &GdsLibrary) -> Result<Layout, String> {
        let unit = library.units.db_unit();
        if !(unit.is_finite() && unit > 0.0) {
            return Err(format!("the database unit of {unit} m is not a length"));
        }
        let units_per_um = 1e-6 / unit;
        let units_per_um =
            if (units_per_um - units_per_um.round()).abs() < 1e-9 { units_per_um.round() } else { units_per_um };

        let mut structures = BTreeMap::new();
        for structure in &library.structs {
            if structures.insert(structure.name.as_str(), structure).is_some() {
                return Err(format!("structure {} is defined twice", structure.name));
            }
        }
        if structures.is_empty() {
            return Err("the file holds no structures".into());
        }

        // references must name defined structures, and one structure must be referenced by none
        let mut referenced = BTreeSet::new();
        for structure in &library.structs {
            for name in structure.elems.iter().filter_map(referenced_name) {
                if !structures.contains_key(name) {
                    return Err(format!("{} references {name}, which the file does not define", structure.name));
                }
                referenced.insert(name);
            }
        }
        let tops: Vec<&str> = structures.keys().copied().filter(|name| !referenced.contains(name)).collect();
        let top = match tops[..] {
            [top] => top,
            [] => return Err("there is no top structure, every structure is referenced by another".into()),
            _ => {
                return Err(format!("there are {} top structures ({}), not a single one", tops.len(), tops.join(", ")));
            }
        };

        let mut flat = BTreeMap::new();
        flatten(top, &structures, &mut flat, &mut Vec::new())?;

        let mut references = Vec::new();
        let mut texts = Vec::new();
        for element in &structures[top].elems {
            match element {
                GdsElement::GdsStructRef(reference) => references.push(Reference {
                    cell: reference.name.clone(),
                    at: point(&reference.xy),
                    plain: is_plain(&reference.strans),
                    array: false,
                }),
                GdsElement::GdsArrayRef(array) => references.push(Reference {
                    cell: array.name.clone(),
                    at: point(&array.xy[0]),
                    plain: is_plain(&array.strans),
                    array: true,
                }),
                GdsElement::GdsTextElem(text) => texts.push(Text {
                    string: text.string.clone(),
                    layer: text.layer,
                    texttype: text.texttype,
                    at: point(&text.xy),
                }),
                _ => {}
            }
        }
        Ok(Layout { top: top.to_string(), units_per_um, references, texts, flat })
    }

    /// The checked layers of a structure, flattened in its own coordinates.
    pub fn flat(&self, name: &str) -> Option<&Flat> {
        self.flat.get(name)
    }

    pub fn um(&self, value: Coord) -> f64 {
        value as f64 / self.units_per_um
    }

    /// A point in micrometres, for messages.
    pub fn at(&self, point: Point) -> String {
        format!("({}, {}) um", self.um(point.x), self.um(point.y))
    }
}

/// Length, record type and data type of HEADER, the first record of a library.
const HEADER: [u8; 4] = [0x00, 0x06, 0x00, 0x02];
/// Record type of ENDLIB, the last record of a library.
const END_LIBRARY: u8 = 0x04;

/// Walks the record headers of a GDS stream up to ENDLIB, so that a file cut
/// short is called so rather than left to the decoder. Writers may pad the
/// file after ENDLIB, so nothing after it is read.
pub fn complete(bytes: &[u8]) -> Result<(), String> {
    if bytes.len() < HEADER.len() && HEADER.starts_with(bytes) {
        return Err(format!("the file is cut short: its {} bytes end inside the HEADER record", bytes.len()));
    }
    if !bytes.starts_with(&HEADER) {
        return Err("not a GDS file: it does not begin with a HEADER record".into());
    }
    let mut at = 0;
    while at < bytes.len() {
        if bytes.len() - at < 4 {
            return Err(format!("the file is cut short: it ends {} bytes into the header of the record at byte {at}", bytes.len() - at));
        }
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        if length < 4 {
            return Err(format!("not a GDS file: the record at byte {at} gives a length of {length} bytes"));
        }
        if length > bytes.len() - at {
            return Err(format!(
                "the file is cut short: the record at byte {at} is {length} bytes long, but the file ends {} bytes into it",
                bytes.len() - at
            ));
        }
        if bytes[at + 2] == END_LIBRARY {
            return Ok(());
        }
        at += length;
    }
    Err(format!("the file is cut short: its {} bytes end without the ENDLIB record", bytes.len()))
}

fn first_line(text: &str) -> &str {
    let line = text.lines().next().unwrap_or_default();
    &line[..line.len().min(200)]
}

fn referenced_name(element: &GdsElement) -> Option<&str> {
    match element {
        GdsElement::GdsStructRef(reference) => Some(&reference.name),
        GdsElement::GdsArrayRef(array) => Some(&array.name),
        _ => None,
    }
}

fn point(p: &GdsPoint) -> Point {
    Point { x: p.x as Coord, y: p.y as Coord }
}

fn is_plain(strans: &Option<GdsStrans>) -> bool {
    match strans {
        None => true,
        Some(s) => {
            !s.reflected
                && !s.abs_mag
                && !s.abs_angle
                && s.mag.is_none_or(|m| m == 1.0)
                && s.angle.is_none_or(|a| a.rem_euclid(360.0) == 0.0)
        }
    }
}

/// Mirror about the x axis, then quarter turns counter-clockwise, then a shift.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transform {
    pub mirror: bool,
    pub turns: u8,
    pub shift: Point,
}

impl Transform {
    pub fn read(strans: &Option<GdsStrans>, shift: Point) -> Result<Transform, String> {
        let Some(s) = strans else {
            return Ok(Transform { mirror: false, turns: 0, shift });
        };
        if s.abs_mag || s.abs_angle {
            return Err("has an absolute magnification or angle".into());
        }
        if let Some(mag) = s.mag.filter(|&m| m != 1.0) {
            return Err(format!("is magnified by {mag}"));
        }
        let angle = s.angle.unwrap_or(0.0);
        let turns = (angle / 90.0).round();
        if !angle.is_finite() || (angle - 90.0 * turns).abs() > 1e-9 {
            return Err(format!("is turned by {angle} degrees, not a multiple of 90"));
        }
        Ok(Transform { mirror: s.reflected, turns: (turns as i64).rem_euclid(4) as u8, shift })
    }

    pub fn point(&self, p: Point) -> Point {
        let (mut x, mut y) = (p.x, if self.mirror { -p.y } else { p.y });
        for _ in 0..self.turns {
            (x, y) = (-y, x);
        }
        Point { x: x + self.shift.x, y: y + self.shift.y }
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let (a, b) = (self.point(Point { x: r.x0, y: r.y0 }), self.point(Point { x: r.x1, y: r.y1 }));
        Rect { x0: a.x.min(b.x), y0: a.y.min(b.y), x1: a.x.max(b.x), y1: a.y.max(b.y) }
    }
}

fn flatten<'a>(
    name: &'a str,
    structures: &BTreeMap<&'a str, &'a GdsStruct>,
    done: &mut BTreeMap<String, Flat>,
    open: &mut Vec<&'a str>,
) -> Result<(), String> {
    if done.contains_key(name) {
        return Ok(());
    }
    if open.contains(&name) {
        open.push(name);
        return Err(format!("the references loop: {}", open.join(" > ")));
    }
    open.push(name);
    let structure = structures[name];
    let mut flat = Flat::default();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                if let Some(shapes) = flat.layer(boundary.layer, boundary.datatype) {
                    let strips = strips(&boundary.xy)
                        .map_err(|e| format!("a {}/{} polygon in {name} {e}", boundary.layer, boundary.datatype))?;
                    shapes.extend(strips);
                }
            }
            GdsElement::GdsBox(gds_box) => {
                if let Some(shapes) = flat.layer(gds_box.layer, gds_box.boxtype) {
                    let strips = strips(&gds_box.xy)
                        .map_err(|e| format!("a {}/{} box in {name} {e}", gds_box.layer, gds_box.boxtype))?;
                    shapes.extend(strips);
                }
            }
            GdsElement::GdsPath(path) => {
                if flat.layer(path.layer, path.datatype).is_some() {
                    return Err(format!(
                        "{name} holds a path on {}/{}, which the check does not read",
                        path.layer, path.datatype
                    ));
                }
            }
            GdsElement::GdsStructRef(reference) => {
                let transform = Transform::read(&reference.strans, point(&reference.xy))
                    .map_err(|e| format!("the reference to {} in {name} {e}", reference.name))?;
                flatten(&reference.name, structures, done, open)?;
                flat.extend(&done[&reference.name], &transform);
            }
            GdsElement::GdsArrayRef(array) => {
                let origin = point(&array.xy[0]);
                let transform = Transform::read(&array.strans, origin)
                    .map_err(|e| format!("the array of {} in {name} {e}", array.name))?;
                let steps = array_steps(array.cols, array.rows, &array.xy)
                    .map_err(|e| format!("the array of {} in {name} {e}", array.name))?;
                flatten(&array.name, structures, done, open)?;
                let inner = done[&array.name].clone();
                for column in 0..array.cols as Coord {
                    for row in 0..array.rows as Coord {
                        let shift = Point {
                            x: origin.x + column * steps.0.x + row * steps.1.x,
                            y: origin.y + column * steps.0.y + row * steps.1.y,
                        };
                        flat.extend(&inner, &Transform { shift, ..transform });
                    }
                }
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
        }
    }
    open.pop();
    done.insert(name.to_string(), flat);
    Ok(())
}

/// Column and row step of an array reference.
fn array_steps(columns: i16, rows: i16, xy: &[GdsPoint; 3]) -> Result<(Point, Point), String> {
    if columns < 1 || rows < 1 {
        return Err(format!("has {columns} columns and {rows} rows"));
    }
    let (origin, column_end, row_end) = (point(&xy[0]), point(&xy[1]), point(&xy[2]));
    let step = |end: Point, count: Coord| -> Option<Point> {
        let (dx, dy) = (end.x - origin.x, end.y - origin.y);
        (dx % count == 0 && dy % count == 0).then_some(Point { x: dx / count, y: dy / count })
    };
    match (step(column_end, columns as Coord), step(row_end, rows as Coord)) {
        (Some(column), Some(row)) => Ok((column, row)),
        _ => Err("has a step off the database grid".into()),
    }
}

/// A rectilinear polygon cut into horizontal strips, by the even-odd rule.
pub fn strips(points: &[GdsPoint]) -> Result<Vec<Rect>, String> {
    let mut corners: Vec<Point> = points.iter().map(point).collect();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    corners.dedup();
    if corners.len() < 4 {
        return Err(format!("has {} corners", corners.len()));
    }
    let mut verticals = Vec::new();
    for (k, &a) in corners.iter().enumerate() {
        let b = corners[(k + 1) % corners.len()];
        if a.x == b.x {
            verticals.push((a.x, a.y.min(b.y), a.y.max(b.y)));
        } else if a.y != b.y {
            return Err(format!(
                "has an edge from ({}, {}) to ({}, {}) that is neither horizontal nor vertical",
                a.x, a.y, b.x, b.y
            ));
        }
    }
    let mut levels: Vec<Coord> = corners.iter().map(|c| c.y).collect();
    levels.sort_unstable();
    levels.dedup();

    let mut found = Vec::new();
    for band in levels.windows(2) {
        let (low, high) = (band[0], band[1]);
        let mut crossings: Vec<Coord> = verticals.iter().filter(|v| v.1 <= low && v.2 >= high).map(|v| v.0).collect();
        crossings.sort_unstable();
        for pair in crossings.chunks(2) {
            if let [x0, x1] = *pair
                && x0 < x1
            {
                found.push(Rect { x0, y0: low, x1, y1: high });
            }
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_stream_must_run_whole_to_its_end() {
        let header = [0x00, 0x06, 0x00, 0x02, 0x02, 0x58];
        let end = [0x00, 0x04, 0x04, 0x00];
        let whole = [&header[..], &end[..]].concat();
        assert_eq!(complete(&whole), Ok(()));
        // padding after ENDLIB is not read
        assert_eq!(complete(&[&whole[..], &[0u8; 10]].concat()), Ok(()));
        for length in [1, 3, 5, 6, 9] {
            let err = complete(&whole[..length]).unwrap_err();
            assert!(err.starts_with("the file is cut short"), "{length} bytes: {err}");
        }
        assert!(complete(&header).unwrap_err().contains("without the ENDLIB record"));
        let err = complete(&[&header[..], &[0x00, 0x02, 0x04, 0x00]].concat()).unwrap_err();
        assert!(err.contains("gives a length of 2 bytes"), "{err}");
        assert!(complete(b"dac_matrix").unwrap_err().starts_with("not a GDS file"));
    }

    fn corners(points: &[(i32, i32)]) -> Vec<GdsPoint> {
        GdsPoint::vec(points)
    }

    fn area(rects: &[Rect]) -> Coord {
        rects.iter().map(Rect::area).sum()
    }

    #[test]
    fn a_rectangle_is_one_strip_closed_or_open() {
        let closed = strips(&corners(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)])).unwrap();
        assert_eq!(closed, [Rect { x0: 0, y0: 0, x1: 10, y1: 5 }]);
        assert_eq!(strips(&corners(&[(0, 5), (0, 0), (10, 0), (10, 5)])).unwrap(), closed);
    }

    #[test]
    fn an_l_shape_and_a_ring_keep_their_area() {
        let l_shape = strips(&corners(&[(0, 0), (30, 0), (30, 10), (10, 10), (10, 40), (0, 40), (0, 0)])).unwrap();
        assert_eq!(area(&l_shape), 30 * 10 + 10 * 30);
        // a ring drawn as one polygon with a cut line on the left side
        let ring =
            [(0, 0), (50, 0), (50, 50), (0, 50), (0, 10), (10, 10), (10, 40), (40, 40), (40, 10), (0, 10), (0, 0)];
        let ring = strips(&corners(&ring)).unwrap();
        assert_eq!(area(&ring), 50 * 50 - 30 * 30);
        assert!(!ring.iter().any(|r| r.overlaps(&Rect { x0: 10, y0: 10, x1: 40, y1: 40 })));
    }

    #[test]
    fn a_slanted_or_degenerate_polygon_is_refused() {
        assert!(strips(&corners(&[(0, 0), (10, 0), (11, 5), (0, 5)])).unwrap_err().contains("neither horizontal"));
        assert!(strips(&corners(&[(0, 0), (10, 0), (0, 0)])).unwrap_err().contains("2 corners"));
    }

    #[test]
    fn transforms_turn_mirror_and_shift() {
        let strans = |reflected, angle| Some(GdsStrans { reflected, angle: Some(angle), ..Default::default() });
        let shift = Point { x: 100, y: 200 };
        let p = Point { x: 3, y: 1 };
        let turned = Transform::read(&strans(false, 90.0), shift).unwrap();
        assert_eq!(turned.point(p), Point { x: 99, y: 203 });
        let mirrored = Transform::read(&strans(true, 0.0), shift).unwrap();
        assert_eq!(mirrored.point(p), Point { x: 103, y: 199 });
        let both = Transform::read(&strans(true, 270.0), shift).unwrap();
        assert_eq!(both.point(p), Point { x: 99, y: 197 });
        assert_eq!(Transform::read(&strans(false, -90.0), shift).unwrap().turns, 3);
        assert!(Transform::read(&strans(false, 45.0), shift).unwrap_err().contains("45 degrees"));
        let magnified = Some(GdsStrans { mag: Some(2.0), ..Default::default() });
        assert!(Transform::read(&magnified, shift).unwrap_err().contains("magnified"));
        assert!(is_plain(&Some(GdsStrans { angle: Some(360.0), mag: Some(1.0), ..Default::default() })));
        assert!(!is_plain(&strans(false, 90.0)));
        assert!(!is_plain(&strans(true, 0.0)));
    }

    #[test]
    fn array_steps_divide_the_span() {
        let xy = [GdsPoint::new(0, 0), GdsPoint::new(300, 0), GdsPoint::new(0, 50)];
        assert_eq!(array_steps(3, 2, &xy).unwrap(), (Point { x: 100, y: 0 }, Point { x: 0, y: 25 }));
        assert!(array_steps(3, 3, &xy).is_err());
        assert!(array_steps(0, 2, &xy).is_err());
    }
}

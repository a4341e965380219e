//! The layout check of the current matrix. The site references of the top
//! structure must fill one lattice, each point exactly once, with dummies on
//! the outer ring, and the p+ Activ must enclose every site.

pub mod gds;
pub mod ring;
pub mod sources;

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::cells::dac_matrix;
use crate::layout::{Coord, Point, Rect};
use gds::Layout;

/// Most lattice points the check lays out.
pub const MAX_LATTICE_POINTS: usize = 1 << 20;

/// Sites named in one message at most.
const LISTED: usize = 4;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Active,
    Bias,
    Dummy,
}

impl Kind {
    pub const ALL: [Kind; 3] = [Kind::Active, Kind::Bias, Kind::Dummy];

    pub fn cell(self) -> &'static str {
        match self {
            Kind::Active => dac_matrix::SITE,
            Kind::Bias => dac_matrix::BIAS_SITE,
            Kind::Dummy => dac_matrix::DUMMY_SITE,
        }
    }

    fn of(cell: &str) -> Option<Kind> {
        Kind::ALL.into_iter().find(|kind| kind.cell() == cell)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Site {
    pub kind: Kind,
    pub at: Point,
}

/// The site references of the top structure, and a line for every one that
/// is arrayed, turned, mirrored or magnified.
pub fn sites(layout: &Layout) -> (Vec<Site>, Vec<String>) {
    let mut found = Vec::new();
    let mut faults = Vec::new();
    for reference in &layout.references {
        let Some(kind) = Kind::of(&reference.cell) else { continue };
        if reference.array {
            faults.push(format!(
                "{} at {} is an array reference, every site must be a single reference",
                reference.cell,
                layout.at(reference.at)
            ));
        } else if !reference.plain {
            faults.push(format!("{} at {} is turned, mirrored or magnified", reference.cell, layout.at(reference.at)));
        } else {
            found.push(Site { kind, at: reference.at });
        }
    }
    (found, faults)
}

/// Lattice lines along one axis: `count` lines from `start`, `pitch` apart
/// (zero for a single line).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Axis {
    pub start: Coord,
    pub pitch: Coord,
    pub count: usize,
}

impl Axis {
    /// The pitch is the most common step between neighbouring distinct
    /// values, the larger of equally common ones, and the lines pass through
    /// the most common remainder of the values by the pitch, the smaller of
    /// equally common ones. A value off those lines is left out of the span.
    pub fn fit(values: &[Coord]) -> Option<Axis> {
        let mut distinct = values.to_vec();
        distinct.sort_unstable();
        distinct.dedup();
        let &first = distinct.first()?;
        if distinct.len() == 1 {
            return Some(Axis { start: first, pitch: 0, count: 1 });
        }
        let pitch = most_common(distinct.windows(2).map(|w| w[1] - w[0]), |a, b| a > b)?;
        let phase = most_common(distinct.iter().map(|v| v.rem_euclid(pitch)), |a, b| a < b)?;
        let on: Vec<Coord> = distinct.iter().copied().filter(|v| v.rem_euclid(pitch) == phase).collect();
        let (start, end) = (on[0], on[on.len() - 1]);
        Some(Axis { start, pitch, count: ((end - start) / pitch) as usize + 1 })
    }

    pub fn index(&self, value: Coord) -> Option<usize> {
        let offset = value - self.start;
        if self.pitch == 0 {
            return (offset == 0).then_some(0);
        }
        if offset < 0 || offset % self.pitch != 0 {
            return None;
        }
        let index = (offset / self.pitch) as usize;
        (index < self.count).then_some(index)
    }

    fn line(&self, index: usize) -> Coord {
        self.start + index as Coord * self.pitch
    }
}

/// The value seen most often, ties going to the one `preferred` over the other.
fn most_common(values: impl Iterator<Item = Coord>, preferred: impl Fn(Coord, Coord) -> bool) -> Option<Coord> {
    let mut counts: BTreeMap<Coord, usize> = BTreeMap::new();
    for value in values {
        *counts.entry(value).or_default() += 1;
    }
    let mut best: Option<(Coord, usize)> = None;
    for (value, count) in counts {
        best = match best {
            Some((kept, most)) if most > count || (most == count && !preferred(value, kept)) => Some((kept, most)),
            _ => Some((value, count)),
        };
    }
    best.map(|(value, _)| value)
}

pub fn lattice_points(columns: usize, rows: usize) -> Result<usize, String> {
    match columns.checked_mul(rows) {
        Some(points) if points <= MAX_LATTICE_POINTS => Ok(points),
        _ => Err(format!(
            "the sites span a lattice of {columns} by {rows} points, more than the {MAX_LATTICE_POINTS} the check lays out"
        )),
    }
}

/// The result of the check on one file.
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub file: String,
    pub faults: Vec<String>,
    pub summary: String,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.faults.is_empty()
    }
}

impl fmt::Display for Report {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.passed() {
            return writeln!(f, "check-layout: PASS {}: {}", self.file, self.summary);
        }
        for fault in &self.faults {
            writeln!(f, "check-layout: FAIL {}: {fault}", self.file)?;
        }
        Ok(())
    }
}

pub fn check_layout(path: &Path) -> Report {
    let file = path.display().to_string();
    let (faults, summary) = match Layout::read(path) {
        Ok(layout) => check(&layout),
        Err(fault) => (vec![fault], String::new()),
    };
    Report { file, faults, summary }
}

/// The faults of a layout, and the summary of a passing one.
pub fn check(layout: &Layout) -> (Vec<String>, String) {
    let (sites, mut faults) = sites(layout);
    if layout.top != dac_matrix::NAME {
        faults.push(format!("the top structure is {}, not {}", layout.top, dac_matrix::NAME));
    }
    if sites.is_empty() {
        let names = Kind::ALL.map(Kind::cell).join(", ");
        faults.push(format!("{} holds no references to {names}", layout.top));
        return (faults, String::new());
    }
    let name = |site: &Site| format!("{} at {}", site.kind.cell(), layout.at(site.at));

    // one lattice
    let xs: Vec<Coord> = sites.iter().map(|s| s.at.x).collect();
    let ys: Vec<Coord> = sites.iter().map(|s| s.at.y).collect();
    let (columns, rows) = (Axis::fit(&xs).expect("sites exist"), Axis::fit(&ys).expect("sites exist"));
    let pitch = format!("{} by {} um", layout.um(columns.pitch), layout.um(rows.pitch));
    let off: Vec<String> =
        sites.iter().filter(|s| columns.index(s.at.x).is_none() || rows.index(s.at.y).is_none()).map(name).collect();
    if !off.is_empty() {
        faults.push(format!(
            "{} off the lattice of pitch {pitch}: {}",
            count(off.len(), "site is", "sites are"),
            listed(&off)
        ));
    }

    let mut points: Vec<Vec<usize>> = Vec::new();
    match lattice_points(columns.count, rows.count) {
        Ok(size) => points.resize(size, Vec::new()),
        Err(fault) => faults.push(fault),
    }
    let place = |at: Point| Some((columns.index(at.x)?, rows.index(at.y)?));
    if !points.is_empty() {
        for (index, site) in sites.iter().enumerate() {
            if let Some((column, row)) = place(site.at) {
                points[row * columns.count + column].push(index);
            }
        }
    }
    let point_name = |column: usize, row: usize| {
        format!("column {column} row {row} {}", layout.at(Point { x: columns.line(column), y: rows.line(row) }))
    };
    let (mut empty, mut crowded, mut outer) = (Vec::new(), Vec::new(), Vec::new());
    for (index, held) in points.iter().enumerate() {
        let (column, row) = (index % columns.count, index / columns.count);
        let on_ring = column == 0 || row == 0 || column + 1 == columns.count || row + 1 == rows.count;
        match held[..] {
            [] => empty.push(point_name(column, row)),
            [_] => {}
            _ => {
                let cells: Vec<&str> = held.iter().map(|&k| sites[k].kind.cell()).collect();
                crowded.push(format!("{} ({})", point_name(column, row), cells.join(", ")));
            }
        }
        for &k in held.iter().filter(|&&k| on_ring && sites[k].kind != Kind::Dummy) {
            outer.push(format!("{} at {}", sites[k].kind.cell(), point_name(column, row)));
        }
    }
    if !empty.is_empty() {
        faults.push(format!(
            "{} no site: {}",
            count(empty.len(), "lattice point holds", "lattice points hold"),
            listed(&empty)
        ));
    }
    if !crowded.is_empty() {
        faults.push(format!(
            "{} more than one site: {}",
            count(crowded.len(), "lattice point holds", "lattice points hold"),
            listed(&crowded)
        ));
    }
    if !outer.is_empty() {
        faults.push(format!(
            "the outer ring of the lattice must hold only {}, but {}: {}",
            dac_matrix::DUMMY_SITE,
            count(outer.len(), "point holds another site", "points hold other sites"),
            listed(&outer)
        ));
    }

    // a transistor in every site cell
    let mut boxes: BTreeMap<Kind, Option<Rect>> = BTreeMap::new();
    for kind in Kind::ALL.into_iter().filter(|kind| sites.iter().any(|s| s.kind == *kind)) {
        let flat = layout.flat(kind.cell()).expect("a referenced structure is flattened");
        if !has_transistor(&flat.activ, &flat.poly) {
            faults.push(format!("{} holds no transistor, no GatPoly crosses its Activ", kind.cell()));
        }
        boxes.insert(kind, flat.activ.iter().copied().reduce(|a, b| a.union(&b)));
    }

    // guard ring
    let boxed: Vec<(&Site, Rect)> =
        sites.iter().filter_map(|site| boxes[&site.kind].map(|b| (site, b.shifted(site.at.x, site.at.y)))).collect();
    let top = layout.flat(&layout.top).expect("the top structure is flattened");
    let rects: Vec<Rect> = boxed.iter().map(|(_, b)| *b).collect();
    match ring::flood(&top.activ, &top.psd, &rects) {
        Err(fault) => faults.push(fault),
        Ok(flood) if !flood.plus_activ => {
            faults.push("there is no p+ Activ (Activ under pSD), so no guard ring".into())
        }
        Ok(flood) => {
            let reached: Vec<(usize, &Site)> = flood
                .reached
                .iter()
                .zip(&boxed)
                .filter_map(|(step, (site, _))| step.map(|step| (step, *site)))
                .collect();
            if let Some((_, first)) = reached.iter().min_by_key(|(step, _)| *step) {
                let at = match place(first.at) {
                    Some((column, row)) if !points.is_empty() => {
                        format!("{} at {}", first.kind.cell(), point_name(column, row))
                    }
                    _ => name(first),
                };
                faults.push(format!(
                    "the guard ring is open: {} of {} sites can be reached from outside, first {at}",
                    reached.len(),
                    sites.len()
                ));
            }
        }
    }

    let dummies = sites.iter().filter(|s| s.kind == Kind::Dummy).count();
    let summary = format!(
        "{} sites on a {} by {} lattice, {dummies} dummies, guard ring closed",
        sites.len(),
        columns.count,
        rows.count
    );
    (faults, summary)
}

/// Whether a GatPoly rectangle spans an Activ rectangle in one direction and
/// leaves Activ on both sides of it in the other.
pub fn has_transistor(activ: &[Rect], poly: &[Rect]) -> bool {
    activ.iter().any(|a| {
        poly.iter().any(|p| {
            let across = p.x0 <= a.x0 && p.x1 >= a.x1 && p.y0 > a.y0 && p.y1 < a.y1;
            let up = p.y0 <= a.y0 && p.y1 >= a.y1 && p.x0 > a.x0 && p.x1 < a.x1;
            across || up
        })
    })
}

fn count(n: usize, one: &str, many: &str) -> String {
    if n == 1 { format!("1 {one}") } else { format!("{n} {many}") }
}

fn listed(items: &[String]) -> String {
    let mut text = items[..items.len().min(LISTED)].join(", ");
    if items.len() > LISTED {
        text.push_str(&format!(" and {} more", items.len() - LISTED));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rect(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Rect {
        Rect { x0, y0, x1, y1 }
    }

    #[test]
    fn an_axis_takes_the_most_common_step() {
        assert_eq!(Axis::fit(&[0, 2800, 5600, 8400, 2800]), Some(Axis { start: 0, pitch: 2800, count: 4 }));
        // one value 1 nm off, at the low end and inside
        assert_eq!(Axis::fit(&[-1, 2800, 5600, 8400]), Some(Axis { start: 2800, pitch: 2800, count: 3 }));
        let inside = Axis::fit(&[0, 2801, 5600, 8400, 11200]).unwrap();
        assert_eq!(inside, Axis { start: 0, pitch: 2800, count: 5 });
        assert_eq!(
            (inside.index(2801), inside.index(2800), inside.index(11200), inside.index(14000)),
            (None, Some(1), Some(4), None)
        );
        assert_eq!(Axis::fit(&[7, 7]), Some(Axis { start: 7, pitch: 0, count: 1 }));
        assert_eq!(Axis::fit(&[]), None);
        // a missing line leaves a hole inside the span
        assert_eq!(Axis::fit(&[0, 100, 200, 400]), Some(Axis { start: 0, pitch: 100, count: 5 }));
    }

    #[test]
    fn ties_go_the_same_way_in_either_order() {
        assert_eq!(most_common([100, 2800].into_iter(), |a, b| a > b), Some(2800));
        assert_eq!(most_common([2800, 100].into_iter(), |a, b| a > b), Some(2800));
        assert_eq!(most_common([5, 3].into_iter(), |a, b| a < b), Some(3));
        assert_eq!(most_common([3, 5].into_iter(), |a, b| a < b), Some(3));
        assert_eq!(most_common([9, 5, 5].into_iter(), |a, b| a > b), Some(5));
        assert_eq!(most_common([5, 9, 9].into_iter(), |a, b| a > b), Some(9));
    }

    #[test]
    fn the_lattice_has_a_size_limit() {
        assert_eq!(lattice_points(1024, 1024), Ok(MAX_LATTICE_POINTS));
        assert!(lattice_points(1024, 1025).unwrap_err().contains("more than"));
        assert!(lattice_points(usize::MAX, 3).is_err());
    }

    #[test]
    fn a_gate_must_cross_its_activ() {
        let activ = [rect(0, 0, 1000, 5000)];
        assert!(has_transistor(&activ, &[rect(-200, 2000, 1200, 2500)]));
        assert!(has_transistor(&activ, &[rect(0, 2000, 1000, 2500)]));
        // 1 nm short of either side
        assert!(!has_transistor(&activ, &[rect(1, 2000, 1200, 2500)]));
        assert!(!has_transistor(&activ, &[rect(-200, 2000, 999, 2500)]));
        // flush with an end leaves no source or drain there
        assert!(!has_transistor(&activ, &[rect(-200, 0, 1200, 500)]));
        assert!(!has_transistor(&activ, &[rect(-200, 4500, 1200, 5000)]));
        // a gate running up the Activ
        assert!(has_transistor(&[rect(0, 0, 5000, 1000)], &[rect(2000, -200, 2500, 1200)]));
        assert!(!has_transistor(&activ, &[]));
        assert!(!has_transistor(&[], &[rect(-200, 2000, 1200, 2500)]));
    }

    #[test]
    fn a_long_list_is_cut_short() {
        let items: Vec<String> = (0..6).map(|k| k.to_string()).collect();
        assert_eq!(listed(&items), "0, 1, 2, 3 and 2 more");
        assert_eq!(listed(&items[..4]), "0, 1, 2, 3");
        assert_eq!(count(1, "site is", "sites are"), "1 site is");
        assert_eq!(count(2, "site is", "sites are"), "2 sites are");
    }
}

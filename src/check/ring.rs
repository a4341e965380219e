//! Whether the p+ Activ encloses a set of boxes. The plane is cut at every
//! edge of the shapes and boxes, so each cell of that grid lies wholly inside
//! or outside every shape, and the flood over the cells that are not p+ is
//! exact. The flood moves between cells that share an edge, so two pieces of
//! ring that touch only at a corner still close it.

use crate::layout::{Coord, Rect};

/// Most grid cells the flood runs on, about 90 MB of memory.
pub const MAX_CELLS: usize = 10_000_000;

#[derive(Clone, Debug, PartialEq)]
pub struct Flood {
    /// whether any cell is both Activ and pSD
    pub plus_activ: bool,
    /// for each box, the step at which the flood from outside first entered it
    pub reached: Vec<Option<usize>>,
}

pub fn cell_count(columns: usize, rows: usize) -> Result<usize, String> {
    match columns.checked_mul(rows) {
        Some(cells) if cells <= MAX_CELLS => Ok(cells),
        _ => Err(format!(
            "the guard ring grid of {columns} by {rows} cells is larger than the {MAX_CELLS} cells the check runs on"
        )),
    }
}

struct Grid {
    xs: Vec<Coord>,
    ys: Vec<Coord>,
}

impl Grid {
    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    /// Cell index ranges of a rectangle whose edges are grid lines.
    fn span(&self, rect: &Rect) -> (usize, usize, usize, usize) {
        let at = |lines: &[Coord], value: Coord| lines.binary_search(&value).expect("every edge is a grid line");
        (at(&self.xs, rect.x0), at(&self.xs, rect.x1), at(&self.ys, rect.y0), at(&self.ys, rect.y1))
    }

    /// Cells covered by at least one of the rectangles, by a summed difference table.
    fn covered(&self, rects: &[Rect], counts: &mut Vec<i32>) -> Vec<bool> {
        let width = self.columns() + 1;
        counts.clear();
        counts.resize(width * (self.rows() + 1), 0);
        for rect in rects {
            let (x0, x1, y0, y1) = self.span(rect);
            counts[y0 * width + x0] += 1;
            counts[y0 * width + x1] -= 1;
            counts[y1 * width + x0] -= 1;
            counts[y1 * width + x1] += 1;
        }
        for row in 0..=self.rows() {
            for column in 0..=self.columns() {
                let index = row * width + column;
                let left = if column > 0 { counts[index - 1] } else { 0 };
                let below = if row > 0 { counts[index - width] } else { 0 };
                let diagonal = if row > 0 && column > 0 { counts[index - width - 1] } else { 0 };
                counts[index] += left + below - diagonal;
            }
        }
        (0..self.rows())
            .flat_map(|row| (0..self.columns()).map(move |column| (row, column)))
            .map(|(row, column)| counts[row * width + column] > 0)
            .collect()
    }
}

pub fn flood(activ: &[Rect], psd: &[Rect], boxes: &[Rect]) -> Result<Flood, String> {
    let every = || activ.iter().chain(psd).chain(boxes);
    let Some(extent) = every().copied().reduce(|a, b| a.union(&b)) else {
        return Ok(Flood { plus_activ: false, reached: Vec::new() });
    };
    let lines = |edges: &mut dyn Iterator<Item = Coord>, low: Coord, high: Coord| {
        let mut lines: Vec<Coord> = edges.chain([low - 1, high + 1]).collect();
        lines.sort_unstable();
        lines.dedup();
        lines
    };
    let xs = lines(&mut every().flat_map(|r| [r.x0, r.x1]), extent.x0, extent.x1);
    let ys = lines(&mut every().flat_map(|r| [r.y0, r.y1]), extent.y0, extent.y1);
    let grid = Grid { xs, ys };
    let (columns, rows) = (grid.columns(), grid.rows());
    let cells = cell_count(columns, rows)?;

    // p+ cells
    let mut counts = Vec::new();
    let mut blocked = grid.covered(activ, &mut counts);
    for (cell, implanted) in blocked.iter_mut().zip(grid.covered(psd, &mut counts)) {
        *cell &= implanted;
    }
    drop(counts);
    let plus_activ = blocked.iter().any(|&b| b);

    // breadth first from the corner cell, which lies outside every shape
    let mut order = vec![u32::MAX; cells];
    let mut queue: Vec<u32> = vec![0];
    order[0] = 0;
    let mut head = 0;
    while head < queue.len() {
        let cell = queue[head] as usize;
        head += 1;
        let (row, column) = (cell / columns, cell % columns);
        let mut visit = |next: usize| {
            if !blocked[next] && order[next] == u32::MAX {
                order[next] = queue.len() as u32;
                queue.push(next as u32);
            }
        };
        if column > 0 {
            visit(cell - 1);
        }
        if column + 1 < columns {
            visit(cell + 1);
        }
        if row > 0 {
            visit(cell - columns);
        }
        if row + 1 < rows {
            visit(cell + columns);
        }
    }

    let reached = boxes
        .iter()
        .map(|b| {
            let (x0, x1, y0, y1) = grid.span(b);
            (y0..y1)
                .flat_map(|row| (x0..x1).map(move |column| row * columns + column))
                .map(|cell| order[cell])
                .filter(|&step| step != u32::MAX)
                .min()
                .map(|step| step as usize)
        })
        .collect();
    Ok(Flood { plus_activ, reached })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rect(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Rect {
        Rect { x0, y0, x1, y1 }
    }

    /// Four bars around (0, 0) to (100, 100), 10 wide, the top bar cut at x
    /// from `gap.0` to `gap.1`.
    fn ring(gap: Option<(Coord, Coord)>) -> Vec<Rect> {
        let mut bars = vec![rect(-10, -10, 110, 0), rect(-10, 0, 0, 100), rect(100, 0, 110, 100)];
        match gap {
            None => bars.push(rect(-10, 100, 110, 110)),
            Some((a, b)) => bars.extend([rect(-10, 100, a, 110), rect(b, 100, 110, 110)]),
        }
        bars
    }

    fn implant() -> Vec<Rect> {
        vec![rect(-20, -20, 120, 120)]
    }

    #[test]
    fn a_closed_ring_encloses_and_a_gap_of_one_unit_opens_it() {
        let inside = [rect(20, 20, 80, 80)];
        let closed = flood(&ring(None), &implant(), &inside).unwrap();
        assert_eq!(closed, Flood { plus_activ: true, reached: vec![None] });
        assert!(flood(&ring(Some((50, 51))), &implant(), &inside).unwrap().reached[0].is_some());
        // abutting pieces leave no gap
        assert_eq!(flood(&ring(Some((50, 50))), &implant(), &inside).unwrap().reached, [None]);
    }

    #[test]
    fn pieces_touching_at_a_corner_close_the_ring() {
        let mut bars = ring(None);
        bars[3] = rect(0, 100, 110, 110);
        bars.push(rect(-10, 110, 0, 120));
        assert_eq!(flood(&bars, &implant(), &[rect(20, 20, 80, 80)]).unwrap().reached, [None]);
    }

    #[test]
    fn activ_without_psd_is_no_ring() {
        let inside = [rect(20, 20, 80, 80)];
        let bare = flood(&ring(None), &[], &inside).unwrap();
        assert!(!bare.plus_activ && bare.reached[0].is_some());
        // pSD over every bar but the right one
        let partial = flood(&ring(None), &[rect(-20, -20, 100, 120)], &inside).unwrap();
        assert!(partial.plus_activ && partial.reached[0].is_some());
    }

    #[test]
    fn the_box_nearest_the_gap_is_reached_first_from_either_side() {
        let boxes = [rect(10, 40, 40, 90), rect(60, 40, 90, 90)];
        let left = flood(&ring(Some((20, 30))), &implant(), &boxes).unwrap().reached;
        assert!(left[0].unwrap() < left[1].unwrap(), "{left:?}");
        let right = flood(&ring(Some((70, 80))), &implant(), &boxes).unwrap().reached;
        assert!(right[1].unwrap() < right[0].unwrap(), "{right:?}");
    }

    #[test]
    fn a_box_on_the_ring_outside_or_overlapping_it_is_reached() {
        let boxes = [rect(200, 0, 220, 20), rect(95, 40, 105, 60), rect(20, 20, 80, 80)];
        let reached = flood(&ring(None), &implant(), &boxes).unwrap().reached;
        assert!(reached[0].is_some() && reached[2].is_none(), "{reached:?}");
        // the part of the box inside the bar is p+, the part inside the ring is enclosed
        assert_eq!(reached[1], None);
    }

    #[test]
    fn the_grid_has_a_size_limit() {
        assert_eq!(cell_count(1000, MAX_CELLS / 1000), Ok(MAX_CELLS));
        assert!(cell_count(1000, MAX_CELLS / 1000 + 1).unwrap_err().contains("larger than"));
        assert!(cell_count(usize::MAX, 2).is_err());
    }
}

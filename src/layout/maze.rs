//! Maze routing of a cell's top-level nets on a square grid of nodes over a
//! stack of metal levels. Every level runs in one direction, and a via at a
//! node is the only way between neighbouring levels. A node carries at most one
//! net, which keeps Mn.b between wires of different nets for any pitch of at
//! least `MIN_PITCH`. Obstacles and the terminal pads close every node, and
//! every span between two nodes, whose metal would come closer to them than
//! Mn.b. Each terminal is taken to sit on a pad of `PAD` by `PAD` on its own
//! level, which the caller draws.
//!
//! Nets are routed one after the other by A*, each terminal joining the tree
//! built so far. A net that fails goes to the front of the next round, and the
//! nodes of other nets that stopped it cost more, for at most `ROUNDS` rounds.

use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap};

use crate::kit::layers::{METAL3, METAL4, METAL5, VIA3, VIA4};
use crate::kit::rules::*;
use crate::kit::Layer;
use crate::layout::{Coord, Rect, Shape};
use crate::Error;

/// Side of the square pad that the caller draws under every terminal.
pub const PAD: Coord = 380;
/// Metal past the centre of a wire's last node, half a via and Mn.c1.
pub const WIRE_END: Coord = VN_A_WIDTH / 2 + MN_C1_VIA_ENDCAP;
/// Space between two vias of one level (Vn.b).
pub const VIA_SPACE: Coord = VN_B_SPACE;
/// Wire ends on neighbouring nodes of one line, wires on neighbouring lines
/// and vias on neighbouring nodes all keep their spacing from this pitch on.
pub const MIN_PITCH: Coord = larger(2 * WIRE_END + MN_B_SPACE, larger(MN_A_WIDTH + MN_B_SPACE, VN_A_WIDTH + VIA_SPACE));
const MANUFACTURING_GRID: Coord = 5;
pub const ROUNDS: usize = 8;

const _: () = assert!(MN_A_WIDTH - VN_A_WIDTH >= 2 * MN_C_VIA_ENCLOSURE);

pub const MATRIX_LEVELS: [Level; 3] = [
    Level { metal: METAL3, direction: Direction::Vertical },
    Level { metal: METAL4, direction: Direction::Horizontal },
    Level { metal: METAL5, direction: Direction::Vertical },
];
pub const MATRIX_VIAS: [Layer; 2] = [VIA3, VIA4];

// costs
const STEP: u64 = 10;
const VIA_COST: u64 = 40;
/// A via stacked over a terminal on a level that it does not touch.
const STACK_COST: u64 = 60;
/// A node straight above or below another net's terminal, which would close its way out.
const COVER_COST: u64 = 30;
const HISTORY_STEP: u32 = 40;

const FREE: u32 = u32::MAX;
const BLOCKED: u32 = u32::MAX - 1;

const fn larger(a: Coord, b: Coord) -> Coord {
    if a > b { a } else { b }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Grid {
    pub x0: Coord,
    pub y0: Coord,
    pub pitch: Coord,
    pub columns: usize,
    pub rows: usize,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Horizontal,
    Vertical,
}

/// One routing level. Levels are listed bottom up, and a via joins consecutive ones.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Level {
    pub metal: Layer,
    pub direction: Direction,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Terminal {
    pub column: usize,
    pub row: usize,
    pub level: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Net {
    pub name: String,
    pub terminals: Vec<Terminal>,
}

/// Drawn metal of other cells on a level.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Obstacle {
    pub level: usize,
    pub rect: Rect,
}

/// Routes every net and returns its wires and vias, net by net in the order given.
pub fn route(grid: &Grid, levels: &[Level], vias: &[Layer], nets: &[Net], obstacles: &[Obstacle]) -> Result<Vec<Shape>, Error> {
    check_grid(grid)?;
    check_levels(levels, vias)?;
    let terminals = terminal_nodes(grid, levels, nets)?;
    for obstacle in obstacles {
        if obstacle.level >= levels.len() {
            return Err(Error::Input(format!(
                "an obstacle at {:?} lies on level {}, but there are only {} levels",
                obstacle.rect,
                obstacle.level,
                levels.len()
            )));
        }
        if obstacle.rect.x0 >= obstacle.rect.x1 || obstacle.rect.y0 >= obstacle.rect.y1 {
            return Err(Error::Input(format!("an obstacle on level {} is an empty rectangle {:?}", obstacle.level, obstacle.rect)));
        }
    }
    let mut router = Router::new(grid, levels, nets, &terminals, obstacles)?;

    let mut order = routing_order(grid, &terminals);
    let mut failures: Vec<(usize, Failure)> = Vec::new();
    for _ in 0..ROUNDS {
        router.owner.copy_from_slice(&router.base);
        let mut routed: Vec<Routed> = vec![Routed::default(); nets.len()];
        failures.clear();
        for &net in &order {
            if terminals[net].len() < 2 {
                continue;
            }
            match router.route_net(net as u32, &terminals[net], &mut routed[net]) {
                Ok(()) => {}
                Err(failure) => {
                    router.release(&routed[net].used);
                    routed[net] = Routed::default();
                    router.raise(&failure.stuck);
                    failures.push((net, failure));
                }
            }
        }
        if failures.is_empty() {
            let mut shapes = Vec::new();
            for (net, result) in nets.iter().zip(&routed) {
                router.draw(&net.name, result, vias, &mut shapes);
            }
            return Ok(shapes);
        }

        if failures.iter().any(|(_, failure)| failure.hopeless) {
            failures.retain(|(_, failure)| failure.hopeless);
            break;
        }
        let failed: Vec<usize> = failures.iter().map(|(net, _)| *net).collect();
        order = to_front(&order, &failed);
    }
    let list: Vec<String> = failures.iter().map(|(net, failure)| format!("{} ({})", nets[*net].name, failure.reason)).collect();
    let count = if list.len() == 1 { "1 net".to_string() } else { format!("{} nets", list.len()) };
    Err(Error::Design(format!("maze routing left {count} unrouted: {}", list.join(", "))))
}

fn check_grid(grid: &Grid) -> Result<(), Error> {
    if grid.columns == 0 || grid.rows == 0 {
        return Err(Error::Input(format!("the routing grid of {} by {} nodes is empty", grid.columns, grid.rows)));
    }
    if grid.pitch < MIN_PITCH {
        return Err(Error::Input(format!(
            "routing pitch {} nm is below {MIN_PITCH} nm, at which wire ends on neighbouring nodes keep Mn.b",
            grid.pitch
        )));
    }
    if [grid.x0, grid.y0, grid.pitch].iter().any(|value| value.rem_euclid(MANUFACTURING_GRID) != 0) {
        return Err(Error::Input(format!(
            "routing grid origin ({}, {}) and pitch {} nm must lie on the {MANUFACTURING_GRID} nm manufacturing grid",
            grid.x0, grid.y0, grid.pitch
        )));
    }
    Ok(())
}

fn check_levels(levels: &[Level], vias: &[Layer]) -> Result<(), Error> {
    if levels.is_empty() {
        return Err(Error::Input("maze routing needs at least one level".to_string()));
    }
    if vias.len() + 1 != levels.len() {
        return Err(Error::Input(format!("{} levels need {} via layers, got {}", levels.len(), levels.len() - 1, vias.len())));
    }
    Ok(())
}

/// Node indices of every net's terminals, sorted and without repeats.
fn terminal_nodes(grid: &Grid, levels: &[Level], nets: &[Net]) -> Result<Vec<Vec<usize>>, Error> {
    let plane = grid.columns.checked_mul(grid.rows);
    let total = plane.and_then(|plane| plane.checked_mul(levels.len()));
    if total.is_none_or(|total| total >= BLOCKED as usize) || nets.len() >= BLOCKED as usize {
        return Err(Error::Input(format!(
            "{} by {} nodes on {} levels for {} nets is too large for the router",
            grid.columns,
            grid.rows,
            levels.len(),
            nets.len()
        )));
    }

    let mut names = BTreeSet::new();
    let mut all = Vec::with_capacity(nets.len());
    for net in nets {
        if net.name.trim().is_empty() {
            return Err(Error::Input("a net to route has no name".to_string()));
        }
        if !names.insert(net.name.as_str()) {
            return Err(Error::Input(format!("net {} is listed twice", net.name)));
        }
        if net.terminals.is_empty() {
            return Err(Error::Input(format!("net {} has no terminals", net.name)));
        }
        let mut nodes = Vec::with_capacity(net.terminals.len());
        for terminal in &net.terminals {
            if terminal.column >= grid.columns || terminal.row >= grid.rows {
                return Err(Error::Input(format!(
                    "net {}: terminal at column {}, row {} lies off the grid of {} by {} nodes",
                    net.name, terminal.column, terminal.row, grid.columns, grid.rows
                )));
            }
            if terminal.level >= levels.len() {
                return Err(Error::Input(format!(
                    "net {}: terminal at column {}, row {} is on level {}, but there are only {} levels",
                    net.name,
                    terminal.column,
                    terminal.row,
                    terminal.level,
                    levels.len()
                )));
            }
            nodes.push((terminal.level * grid.rows + terminal.row) * grid.columns + terminal.column);
        }
        nodes.sort_unstable();
        nodes.dedup();
        all.push(nodes);
    }
    Ok(all)
}

/// Nets with the smallest terminal box first, ties in the order given.
fn routing_order(grid: &Grid, terminals: &[Vec<usize>]) -> Vec<usize> {
    let spread = |nodes: &Vec<usize>| {
        let places: Vec<(usize, usize)> = nodes.iter().map(|&node| {
            let xy = node % (grid.columns * grid.rows);
            (xy % grid.columns, xy / grid.columns)
        }).collect();
        let columns = places.iter().map(|p| p.0);
        let rows = places.iter().map(|p| p.1);
        columns.clone().max().unwrap_or(0) - columns.min().unwrap_or(0) + rows.clone().max().unwrap_or(0) - rows.min().unwrap_or(0)
    };
    let mut order: Vec<usize> = (0..terminals.len()).collect();
    order.sort_by_key(|&net| (spread(&terminals[net]), net));
    order
}

/// The failed nets in the order they failed, then the others as before.
fn to_front(order: &[usize], failed: &[usize]) -> Vec<usize> {
    failed.iter().copied().chain(order.iter().copied().filter(|net| !failed.contains(net))).collect()
}

/// The remaining terminal closest to any connected one, the first of equals.
fn nearest(connected: &[(usize, usize)], remaining: &[(usize, usize)]) -> usize {
    let distance = |a: &(usize, usize), b: &(usize, usize)| a.0.abs_diff(b.0) + a.1.abs_diff(b.1);
    let mut best = (usize::MAX, 0);
    for (index, candidate) in remaining.iter().enumerate() {
        let closest = connected.iter().map(|c| distance(c, candidate)).min().unwrap_or(usize::MAX);
        if closest < best.0 {
            best = (closest, index);
        }
    }
    best.1
}

fn closer(a: &Rect, b: &Rect, space: Coord) -> bool {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    dx * dx + dy * dy < space * space
}

fn overlap_area(a: &Rect, b: &Rect) -> Coord {
    let width = (a.x1.min(b.x1) - a.x0.max(b.x0)).max(0);
    let height = (a.y1.min(b.y1) - a.y0.max(b.y0)).max(0);
    width * height
}

/// First and last index of the nodes from `low` to `high` along one axis, None if none lies on the grid.
fn index_range(low: Coord, high: Coord, origin: Coord, pitch: Coord, count: usize) -> Option<(usize, usize)> {
    let first = (low - origin).div_euclid(pitch).max(0);
    let last = ((high - origin).div_euclid(pitch) + 1).min(count as Coord - 1);
    (first <= last).then_some((first as usize, last as usize))
}

#[derive(Clone, Debug, Default)]
struct Routed {
    used: Vec<usize>,
    /// lower node of every via
    vias: Vec<usize>,
}

#[derive(Debug)]
struct Failure {
    reason: String,
    /// nodes of other routed nets that stood in the way
    stuck: Vec<usize>,
    /// only obstacles, pads and the grid's edge stood in the way, so no rip-up can help
    hopeless: bool,
}

/// Consecutive nodes of one net on one line of a level, drawn as one wire.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Run {
    level: usize,
    line: usize,
    first: usize,
    last: usize,
}

struct Router<'a> {
    grid: &'a Grid,
    levels: &'a [Level],
    plane: usize,
    /// owner of every node before routing: FREE, BLOCKED or a net
    base: Vec<u32>,
    owner: Vec<u32>,
    /// the span from a node to its next node along the level
    span_blocked: Vec<bool>,
    terminal: Vec<u32>,
    history: Vec<u32>,
    cost: Vec<u64>,
    seen: Vec<u32>,
    parent: Vec<u32>,
    tree: Vec<u32>,
    searches: u32,
    trees: u32,
    heap: BinaryHeap<Reverse<(u64, u64, u32)>>,
    stuck: Vec<usize>,
}

impl<'a> Router<'a> {
    fn new(
        grid: &'a Grid,
        levels: &'a [Level],
        nets: &[Net],
        terminals: &[Vec<usize>],
        obstacles: &[Obstacle],
    ) -> Result<Router<'a>, Error> {
        let plane = grid.columns * grid.rows;
        let total = plane * levels.len();
        let mut router = Router {
            grid,
            levels,
            plane,
            base: vec![FREE; total],
            owner: Vec::new(),
            span_blocked: vec![false; total],
            terminal: vec![FREE; total],
            history: vec![0; total],
            cost: vec![0; total],
            seen: vec![0; total],
            parent: vec![0; total],
            tree: vec![0; total],
            searches: 0,
            trees: 0,
            heap: BinaryHeap::new(),
            stuck: Vec::new(),
        };

        // obstacles
        let reach = MN_B_SPACE + WIRE_END.max(MN_A_WIDTH / 2) + grid.pitch;
        for obstacle in obstacles {
            let rect = &obstacle.rect;
            let Some((c0, c1)) = index_range(rect.x0 - reach, rect.x1 + reach, grid.x0, grid.pitch, grid.columns) else { continue };
            let Some((r0, r1)) = index_range(rect.y0 - reach, rect.y1 + reach, grid.y0, grid.pitch, grid.rows) else { continue };
            for row in r0..=r1 {
                for column in c0..=c1 {
                    let node = router.index(obstacle.level, column, row);
                    if closer(&router.footprint(node), rect, MN_B_SPACE) {
                        router.base[node] = BLOCKED;
                    }
                    if router.next(node).is_some() && closer(&router.span(node), rect, MN_B_SPACE) {
                        router.span_blocked[node] = true;
                    }
                }
            }
        }

        // terminals, which keep their node under an obstacle because what is drawn there lies within the caller's pad
        for (net, nodes) in terminals.iter().enumerate() {
            for &node in nodes {
                let holder = router.terminal[node];
                if holder != FREE && holder != net as u32 {
                    let (level, column, row) = router.split(node);
                    return Err(Error::Input(format!(
                        "nets {} and {} share the terminal at column {column}, row {row}, level {level}",
                        nets[holder as usize].name, nets[net].name
                    )));
                }
                router.terminal[node] = net as u32;
                router.base[node] = net as u32;
            }
        }

        // pads
        let window = ((PAD + MN_B_SPACE) / grid.pitch + 1) as usize;
        for (net, nodes) in terminals.iter().enumerate() {
            let net = net as u32;
            for &node in nodes {
                let (level, column, row) = router.split(node);
                let pad = router.pad(node);
                for other_row in row.saturating_sub(window)..=(row + window).min(grid.rows - 1) {
                    for other_column in column.saturating_sub(window)..=(column + window).min(grid.columns - 1) {
                        let other = router.index(level, other_column, other_row);
                        if other == node {
                            continue;
                        }
                        let holder = router.terminal[other];
                        if holder != FREE {
                            if holder != net && closer(&pad, &router.pad(other), MN_B_SPACE) {
                                return Err(Error::Input(format!(
                                    "the pads of nets {} and {} at columns {column} and {other_column}, rows {row} and {other_row} \
                                     of level {level} are closer than Mn.b ({MN_B_SPACE} nm)",
                                    nets[net as usize].name, nets[holder as usize].name
                                )));
                            }
                            continue;
                        }
                        if closer(&router.footprint(other), &pad, MN_B_SPACE) {
                            // the pad's own net may use the node only if its wire can run on to the pad, because a separate end there would break Mn.b
                            let joined = router.joined(node, other);
                            router.base[other] = match router.base[other] {
                                FREE if joined => net,
                                holder if holder == net && joined => net,
                                _ => BLOCKED,
                            };
                        }
                    }
                }
            }
        }

        router.owner = router.base.clone();
        Ok(router)
    }

    fn index(&self, level: usize, column: usize, row: usize) -> usize {
        (level * self.grid.rows + row) * self.grid.columns + column
    }

    fn split(&self, node: usize) -> (usize, usize, usize) {
        let xy = node % self.plane;
        (node / self.plane, xy % self.grid.columns, xy / self.grid.columns)
    }

    fn centre(&self, node: usize) -> (Coord, Coord) {
        let (_, column, row) = self.split(node);
        (self.grid.x0 + column as Coord * self.grid.pitch, self.grid.y0 + row as Coord * self.grid.pitch)
    }

    fn direction(&self, node: usize) -> Direction {
        self.levels[node / self.plane].direction
    }

    /// (level, line, position along the line)
    fn place(&self, node: usize) -> (usize, usize, usize) {
        let (level, column, row) = self.split(node);
        match self.levels[level].direction {
            Direction::Horizontal => (level, row, column),
            Direction::Vertical => (level, column, row),
        }
    }

    fn at(&self, level: usize, line: usize, position: usize) -> usize {
        match self.levels[level].direction {
            Direction::Horizontal => self.index(level, position, line),
            Direction::Vertical => self.index(level, line, position),
        }
    }

    /// The next node along the level, if any.
    fn next(&self, node: usize) -> Option<usize> {
        let (_, column, row) = self.split(node);
        match self.direction(node) {
            Direction::Horizontal => (column + 1 < self.grid.columns).then_some(node + 1),
            Direction::Vertical => (row + 1 < self.grid.rows).then_some(node + self.grid.columns),
        }
    }

    /// Metal of a wire end or a via landing at the node.
    fn footprint(&self, node: usize) -> Rect {
        let (x, y) = self.centre(node);
        match self.direction(node) {
            Direction::Horizontal => Rect::centred(x, y, 2 * WIRE_END, MN_A_WIDTH),
            Direction::Vertical => Rect::centred(x, y, MN_A_WIDTH, 2 * WIRE_END),
        }
    }

    /// Metal of a wire from the node to its next node.
    fn span(&self, node: usize) -> Rect {
        let (x, y) = self.centre(node);
        let half = MN_A_WIDTH / 2;
        match self.direction(node) {
            Direction::Horizontal => Rect::new(x, y - half, x + self.grid.pitch, y + half),
            Direction::Vertical => Rect::new(x - half, y, x + half, y + self.grid.pitch),
        }
    }

    fn pad(&self, node: usize) -> Rect {
        let (x, y) = self.centre(node);
        Rect::centred(x, y, PAD, PAD)
    }

    /// Whether a wire on one line can run between the two nodes.
    fn joined(&self, a: usize, b: usize) -> bool {
        let (level, line, first) = self.place(a.min(b));
        let (other_level, other_line, last) = self.place(a.max(b));
        level == other_level && line == other_line && (first..last).all(|position| !self.span_blocked[self.at(level, line, position)])
    }

    fn run_rect(&self, run: &Run) -> Rect {
        let (x0, y0) = self.centre(self.at(run.level, run.line, run.first));
        let (x1, y1) = self.centre(self.at(run.level, run.line, run.last));
        let half = MN_A_WIDTH / 2;
        match self.levels[run.level].direction {
            Direction::Horizontal => Rect::new(x0 - WIRE_END, y0 - half, x1 + WIRE_END, y1 + half),
            Direction::Vertical => Rect::new(x0 - half, y0 - WIRE_END, x1 + half, y1 + WIRE_END),
        }
    }

    /// Area of a run with the pads of its own net's terminals on it.
    fn run_area(&self, net: u32, run: &Run) -> Coord {
        let wire = self.run_rect(run);
        let mut area = wire.area();
        for position in run.first..=run.last {
            let node = self.at(run.level, run.line, position);
            if self.terminal[node] == net {
                let pad = self.pad(node);
                area += pad.area() - overlap_area(&pad, &wire);
            }
        }
        area
    }

    fn runs(&self, used: &[usize]) -> Vec<Run> {
        let mut places: Vec<(usize, usize, usize)> = used.iter().map(|&node| self.place(node)).collect();
        places.sort_unstable();
        places.dedup();
        let mut runs: Vec<Run> = Vec::new();
        for (level, line, position) in places {
            if let Some(run) = runs.last_mut() {
                let along = run.level == level && run.line == line && run.last + 1 == position;
                if along && !self.span_blocked[self.at(level, line, run.last)] {
                    run.last = position;
                    continue;
                }
            }
            runs.push(Run { level, line, first: position, last: position });
        }
        runs
    }

    fn usable(&self, net: u32, node: usize) -> bool {
        let owner = self.owner[node];
        owner == FREE || owner == net
    }

    fn release(&mut self, used: &[usize]) {
        for &node in used {
            self.owner[node] = self.base[node];
        }
    }

    fn raise(&mut self, stuck: &[usize]) {
        let mut nodes = stuck.to_vec();
        nodes.sort_unstable();
        nodes.dedup();
        for node in nodes {
            self.history[node] = self.history[node].saturating_add(HISTORY_STEP);
        }
    }

    fn other_routed(&self, net: u32, node: usize) -> bool {
        let owner = self.owner[node];
        owner != net && owner != FREE && owner != BLOCKED && owner != self.base[node]
    }

    /// Extra cost of entering a node next to another net's terminal on the neighbouring level.
    fn cover(&self, net: u32, node: usize) -> u64 {
        let level = node / self.plane;
        let below = (level > 0).then(|| self.terminal[node - self.plane]);
        let above = (level + 1 < self.levels.len()).then(|| self.terminal[node + self.plane]);
        let covers = [below, above].into_iter().flatten().any(|holder| holder != FREE && holder != net);
        if covers { COVER_COST } else { 0 }
    }

    /// Extra cost of a via from `lower` up, where a terminal lies on a level that the via does not touch.
    fn stack(&self, lower: usize) -> u64 {
        let (level, column, row) = self.split(lower);
        let stacked = (0..self.levels.len())
            .filter(|&other| other != level && other != level + 1)
            .any(|other| self.terminal[self.index(other, column, row)] != FREE);
        if stacked { STACK_COST } else { 0 }
    }

    fn route_net(&mut self, net: u32, terminals: &[usize], routed: &mut Routed) -> Result<(), Failure> {
        self.trees += 1;
        let tree = self.trees;
        let first = terminals[0];
        self.tree[first] = tree;
        routed.used.push(first);
        let (_, column, row) = self.split(first);
        let mut bounds = [column, row, column, row];

        let mut connected = vec![(column, row)];
        let mut remaining: Vec<usize> = terminals[1..].to_vec();
        while !remaining.is_empty() {
            let places: Vec<(usize, usize)> = remaining.iter().map(|&node| {
                let (_, column, row) = self.split(node);
                (column, row)
            }).collect();
            let pick = nearest(&connected, &places);
            let source = remaining.remove(pick);
            connected.push(places[pick]);
            if self.tree[source] == tree {
                continue;
            }
            let Some(end) = self.search(net, source, bounds, tree) else {
                let (level, column, row) = self.split(source);
                let stuck = std::mem::take(&mut self.stuck);
                return Err(Failure {
                    reason: format!("its terminal at column {column}, row {row}, level {level} cannot reach the rest of the net"),
                    hopeless: stuck.is_empty(),
                    stuck,
                });
            };

            // path from the tree back to the new terminal
            let mut node = end;
            loop {
                let previous = self.parent[node] as usize;
                if previous == node {
                    break;
                }
                if previous / self.plane != node / self.plane {
                    routed.vias.push(previous.min(node));
                }
                node = previous;
                self.tree[node] = tree;
                self.owner[node] = net;
                routed.used.push(node);
                let (_, column, row) = self.split(node);
                bounds = [bounds[0].min(column), bounds[1].min(row), bounds[2].max(column), bounds[3].max(row)];
            }
        }
        self.grow_small_runs(net, routed)
    }

    /// A* from `source` to any node of the tree, with the tree's bounding box as the target of the estimate.
    fn search(&mut self, net: u32, source: usize, bounds: [usize; 4], tree: u32) -> Option<usize> {
        self.searches += 1;
        let stamp = self.searches;
        self.stuck.clear();
        self.heap.clear();
        let (columns, rows, plane) = (self.grid.columns, self.grid.rows, self.plane);
        let levels = self.levels;
        let estimate = |node: usize| -> u64 {
            let xy = node % plane;
            let (column, row) = (xy % columns, xy / columns);
            let dx = bounds[0].saturating_sub(column) + column.saturating_sub(bounds[2]);
            let dy = bounds[1].saturating_sub(row) + row.saturating_sub(bounds[3]);
            // the other direction is only to be had through a via
            let turn = match levels[node / plane].direction {
                Direction::Horizontal => dy > 0,
                Direction::Vertical => dx > 0,
            };
            STEP * (dx + dy) as u64 + if turn { VIA_COST } else { 0 }
        };

        self.seen[source] = stamp;
        self.cost[source] = 0;
        self.parent[source] = source as u32;
        let h = estimate(source);
        self.heap.push(Reverse((h, h, source as u32)));
        while let Some(Reverse((f, h, node))) = self.heap.pop() {
            let node = node as usize;
            let g = f - h;
            if g > self.cost[node] {
                continue;
            }
            if self.tree[node] == tree {
                return Some(node);
            }

            let (level, column, row) = self.split(node);
            let mut moves = [(0usize, 0u64); 4];
            let mut count = 0;
            let mut add = |next: usize, cost: u64| {
                moves[count] = (next, cost);
                count += 1;
            };
            match self.levels[level].direction {
                Direction::Horizontal => {
                    if column > 0 && !self.span_blocked[node - 1] {
                        add(node - 1, STEP);
                    }
                    if column + 1 < columns && !self.span_blocked[node] {
                        add(node + 1, STEP);
                    }
                }
                Direction::Vertical => {
                    if row > 0 && !self.span_blocked[node - columns] {
                        add(node - columns, STEP);
                    }
                    if row + 1 < rows && !self.span_blocked[node] {
                        add(node + columns, STEP);
                    }
                }
            }
            if level > 0 {
                add(node - self.plane, VIA_COST + self.stack(node - self.plane));
            }
            if level + 1 < self.levels.len() {
                add(node + self.plane, VIA_COST + self.stack(node));
            }

            for &(next, step) in &moves[..count] {
                if !self.usable(net, next) {
                    if self.other_routed(net, next) {
                        self.stuck.push(next);
                    }
                    continue;
                }
                let cost = g + step + self.history[next] as u64 + self.cover(net, next);
                if self.seen[next] != stamp || cost < self.cost[next] {
                    self.seen[next] = stamp;
                    self.cost[next] = cost;
                    self.parent[next] = node as u32;
                    let h = estimate(next);
                    self.heap.push(Reverse((cost + h, h, next as u32)));
                }
            }
        }
        None
    }

    /// Extends every run below Mn.d into free nodes along its line, the fewest nodes first.
    fn grow_small_runs(&mut self, net: u32, routed: &mut Routed) -> Result<(), Failure> {
        loop {
            let runs = self.runs(&routed.used);
            let Some(run) = runs.into_iter().find(|run| self.run_area(net, run) < MN_D_AREA) else {
                return Ok(());
            };
            let line_length = match self.levels[run.level].direction {
                Direction::Horizontal => self.grid.columns,
                Direction::Vertical => self.grid.rows,
            };

            // pads only add area, so no run needs more nodes than a bare wire of its length
            let mut most = 1;
            while (MN_A_WIDTH * ((run.last - run.first + most) as Coord * self.grid.pitch + 2 * WIRE_END)) < MN_D_AREA {
                most += 1;
            }
            let mut grown = None;
            'search: for extra in 1..=most {
                for below in 0..=extra {
                    let above = extra - below;
                    if below > run.first || run.last + above >= line_length {
                        continue;
                    }
                    let candidate = Run { first: run.first - below, last: run.last + above, ..run };
                    let fits = (candidate.first..=candidate.last).all(|position| self.usable(net, self.at(run.level, run.line, position)))
                        && (candidate.first..candidate.last).all(|position| !self.span_blocked[self.at(run.level, run.line, position)]);
                    if fits && self.run_area(net, &candidate) >= MN_D_AREA {
                        grown = Some(candidate);
                        break 'search;
                    }
                }
            }

            // another round can route the net another way, so this is never hopeless
            let Some(candidate) = grown else {
                let low = run.first.saturating_sub(most);
                let high = (run.last + most).min(line_length - 1);
                let stuck = (low..=high)
                    .map(|position| self.at(run.level, run.line, position))
                    .filter(|&node| self.other_routed(net, node))
                    .collect();
                let (_, column, row) = self.split(self.at(run.level, run.line, run.first));
                return Err(Failure {
                    reason: format!(
                        "its {} piece at column {column}, row {row} is below Mn.d ({MN_D_AREA} nm2) and has no free node to grow into",
                        self.levels[run.level].metal.name
                    ),
                    stuck,
                    hopeless: false,
                });
            };
            for position in candidate.first..=candidate.last {
                let node = self.at(run.level, run.line, position);
                if position < run.first || position > run.last {
                    self.owner[node] = net;
                    routed.used.push(node);
                }
            }
        }
    }

    fn draw(&self, name: &str, routed: &Routed, vias: &[Layer], shapes: &mut Vec<Shape>) {
        for run in self.runs(&routed.used) {
            shapes.push(Shape::on_net(self.levels[run.level].metal, self.run_rect(&run), name));
        }
        let mut lower: Vec<usize> = routed.vias.clone();
        lower.sort_unstable();
        lower.dedup();
        for node in lower {
            let (x, y) = self.centre(node);
            shapes.push(Shape::on_net(vias[node / self.plane], Rect::centred(x, y, VN_A_WIDTH, VN_A_WIDTH), name));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::random::Random;

    const PITCH: Coord = 560;

    fn grid(columns: usize, rows: usize) -> Grid {
        Grid { x0: 0, y0: 0, pitch: PITCH, columns, rows }
    }

    fn net(name: &str, places: &[(usize, usize)]) -> Net {
        Net { name: name.to_string(), terminals: places.iter().map(|&(column, row)| Terminal { column, row, level: 0 }).collect() }
    }

    fn at(grid: &Grid, column: usize, row: usize) -> (Coord, Coord) {
        (grid.x0 + column as Coord * grid.pitch, grid.y0 + row as Coord * grid.pitch)
    }

    /// A square of metal centred on a node.
    fn block(grid: &Grid, level: usize, column: usize, row: usize) -> Obstacle {
        let (x, y) = at(grid, column, row);
        Obstacle { level, rect: Rect::centred(x, y, 200, 200) }
    }

    fn touching(a: &Rect, b: &Rect) -> bool {
        let width = a.x1.min(b.x1) - a.x0.max(b.x0);
        let height = a.y1.min(b.y1) - a.y0.max(b.y0);
        width >= 0 && height >= 0 && (width > 0 || height > 0)
    }

    fn find(parent: &mut [usize], mut k: usize) -> usize {
        while parent[k] != k {
            parent[k] = parent[parent[k]];
            k = parent[k];
        }
        k
    }

    fn union_area(rects: &[Rect]) -> Coord {
        let mut xs: Vec<Coord> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let mut ys: Vec<Coord> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let mut area = 0;
        for x in xs.windows(2) {
            for y in ys.windows(2) {
                if rects.iter().any(|r| r.x0 <= x[0] && x[1] <= r.x1 && r.y0 <= y[0] && y[1] <= r.y1) {
                    area += (x[1] - x[0]) * (y[1] - y[0]);
                }
            }
        }
        area
    }

    /// Every rule of the output that the tests judge, as a list of what is wrong.
    fn violations(grid: &Grid, levels: &[Level], vias: &[Layer], nets: &[Net], obstacles: &[Obstacle], shapes: &[Shape]) -> Vec<String> {
        let mut found = Vec::new();

        // shapes
        for shape in shapes {
            let Some(_) = &shape.net else {
                found.push(format!("{:?} carries no net", shape));
                continue;
            };
            if let Some(level) = levels.iter().find(|l| l.metal == shape.layer) {
                let across = match level.direction {
                    Direction::Horizontal => shape.rect.height(),
                    Direction::Vertical => shape.rect.width(),
                };
                if across != MN_A_WIDTH {
                    found.push(format!("{:?} is not a {MN_A_WIDTH} nm wire along its level", shape));
                }
            } else if vias.contains(&shape.layer) {
                if shape.rect.width() != VN_A_WIDTH || shape.rect.height() != VN_A_WIDTH {
                    found.push(format!("{:?} is not a {VN_A_WIDTH} nm via", shape));
                }
            } else {
                found.push(format!("{:?} is on no routing layer", shape));
            }
        }

        // via enclosure, Mn.c at the sides and Mn.c1 at the ends
        for via in shapes.iter().filter(|s| vias.contains(&s.layer)) {
            let k = vias.iter().position(|v| *v == via.layer).unwrap();
            for level in &levels[k..k + 2] {
                let needed = match level.direction {
                    Direction::Horizontal => via.rect.grow(MN_C1_VIA_ENDCAP, MN_C_VIA_ENCLOSURE),
                    Direction::Vertical => via.rect.grow(MN_C_VIA_ENCLOSURE, MN_C1_VIA_ENDCAP),
                };
                let pads = nets
                    .iter()
                    .filter(|n| Some(&n.name) == via.net.as_ref())
                    .flat_map(|n| n.terminals.iter())
                    .filter(|t| levels[t.level] == *level)
                    .map(|t| {
                        let (x, y) = at(grid, t.column, t.row);
                        Rect::centred(x, y, PAD, PAD)
                    });
                let mut around = shapes.iter().filter(|s| s.layer == level.metal && s.net == via.net).map(|s| s.rect).chain(pads);
                if !around.any(|rect| rect.contains(&needed)) {
                    found.push(format!("{:?} is not enclosed on {}", via, level.metal));
                }
            }
        }

        // metal with the pads and the obstacles
        let mut metal: Vec<(Layer, Rect, Option<String>)> = shapes.iter().map(|s| (s.layer, s.rect, s.net.clone())).collect();
        for net in nets {
            for terminal in &net.terminals {
                let (x, y) = at(grid, terminal.column, terminal.row);
                metal.push((levels[terminal.level].metal, Rect::centred(x, y, PAD, PAD), Some(net.name.clone())));
            }
        }
        let pads_from = shapes.len();
        let obstacles_from = metal.len();
        for obstacle in obstacles {
            metal.push((levels[obstacle.level].metal, obstacle.rect, None));
        }

        // spacing
        let mut order: Vec<usize> = (0..metal.len()).collect();
        order.sort_by_key(|&k| (metal[k].0, metal[k].1.x0));
        for (i, &a) in order.iter().enumerate() {
            for &b in &order[i + 1..] {
                let (layer, rect, net) = &metal[a];
                let (other_layer, other_rect, other_net) = &metal[b];
                if layer != other_layer || other_rect.x0 > rect.x1 + VIA_SPACE.max(MN_B_SPACE) {
                    break;
                }
                if a >= obstacles_from && b >= obstacles_from {
                    continue;
                }
                let is_via = vias.contains(layer);
                let space = if is_via { VIA_SPACE } else { MN_B_SPACE };
                let same = net.is_some() && net == other_net;
                let allowed = if is_via { false } else { same && touching(rect, other_rect) };
                if !allowed && closer(rect, other_rect, space) {
                    found.push(format!("{layer} {rect:?} of {net:?} and {other_rect:?} of {other_net:?} are closer than {space} nm"));
                }
            }
        }

        // area and connectivity, net by net
        let mut members: Vec<usize> = (0..obstacles_from).collect();
        members.sort_by(|&a, &b| metal[a].2.cmp(&metal[b].2).then(a.cmp(&b)));
        let through = |via: &Layer, layer: &Layer| {
            vias.iter().position(|v| v == via).is_some_and(|k| levels[k].metal == *layer || levels[k + 1].metal == *layer)
        };
        for group in members.chunk_by(|&a, &b| metal[a].2 == metal[b].2) {
            let mut tree: Vec<usize> = (0..group.len()).collect();
            let mut piece: Vec<usize> = (0..group.len()).collect();
            for i in 0..group.len() {
                for j in i + 1..group.len() {
                    let (layer, rect, _) = &metal[group[i]];
                    let (other_layer, other_rect, _) = &metal[group[j]];
                    let same_layer = layer == other_layer && touching(rect, other_rect);
                    let via = (through(layer, other_layer) || through(other_layer, layer)) && overlap_area(rect, other_rect) > 0;
                    if same_layer {
                        let (a, b) = (find(&mut piece, i), find(&mut piece, j));
                        piece[a.max(b)] = a.min(b);
                    }
                    if same_layer || via {
                        let (a, b) = (find(&mut tree, i), find(&mut tree, j));
                        tree[a.max(b)] = a.min(b);
                    }
                }
            }
            let pads: Vec<usize> = (0..group.len()).filter(|&i| group[i] >= pads_from).collect();
            if pads.iter().any(|&i| find(&mut tree, i) != find(&mut tree, pads[0])) {
                found.push(format!("net {:?} is not one connected tree", metal[group[0]].2));
            }
            for root in 0..group.len() {
                let layer = metal[group[root]].0;
                if find(&mut piece, root) != root || !levels.iter().any(|level| level.metal == layer) {
                    continue;
                }
                let rects: Vec<Rect> = (0..group.len()).filter(|&i| find(&mut piece, i) == root).map(|i| metal[group[i]].1).collect();
                let area = union_area(&rects);
                if area < MN_D_AREA {
                    found.push(format!("{layer} piece {rects:?} of {:?} has {area} nm2", metal[group[0]].2));
                }
            }
        }
        found
    }

    #[test]
    fn the_judge_finds_each_fault_in_either_order() {
        let grid = grid(10, 10);
        let judge = |nets: &[Net], shapes: &[Shape]| {
            let forward = violations(&grid, &MATRIX_LEVELS, &MATRIX_VIAS, nets, &[], shapes);
            let reversed: Vec<Shape> = shapes.iter().rev().cloned().collect();
            let backward = violations(&grid, &MATRIX_LEVELS, &MATRIX_VIAS, nets, &[], &reversed);
            assert_eq!(forward.len(), backward.len(), "{forward:?} {backward:?}");
            forward
        };
        let wire = |x: Coord, name: &str| Shape::on_net(METAL3, Rect::new(x, 0, x + 200, 1000), name);
        assert!(judge(&[], &[wire(0, "A"), wire(410, "B")]).is_empty());
        let near = judge(&[], &[wire(0, "A"), wire(405, "B")]);
        assert!(near.len() == 1 && near[0].contains("closer than 210"), "{near:?}");
        let own = judge(&[], &[wire(0, "A"), wire(405, "A")]);
        assert!(own.len() == 1 && own[0].contains("closer than 210"), "{own:?}");
        assert!(judge(&[], &[wire(0, "A"), wire(200, "A")]).is_empty());

        let via = |x: Coord| Shape::on_net(VIA3, Rect::new(x, 0, x + 190, 190), "A");
        let post = |x: Coord, low: Coord| Shape::on_net(METAL3, Rect::new(x - 5, low, x + 195, low + 720), "A");
        let bar = Shape::on_net(METAL4, Rect::new(-50, -5, 700, 195), "A");
        let pair = |x: Coord| vec![via(0), via(x), post(0, -50), post(x, -50), bar.clone()];
        assert!(judge(&[], &pair(410)).is_empty());
        let vias = judge(&[], &pair(405));
        assert!(vias.iter().any(|v| v.contains("closer than 220")), "{vias:?}");
        let open = judge(&[], &[via(0), post(0, -45), bar.clone()]);
        assert!(open.len() == 1 && open[0].contains("not enclosed on Metal3"), "{open:?}");

        let small = judge(&[], &[Shape::on_net(METAL4, Rect::new(0, 0, 290, 200), "A")]);
        assert!(small.len() == 1 && small[0].contains("has 58000 nm2"), "{small:?}");
        let wide = judge(&[], &[Shape::on_net(METAL3, Rect::new(0, 0, 300, 1000), "A")]);
        assert!(wide.len() == 1 && wide[0].contains("not a 200 nm wire"), "{wide:?}");
        let bare = judge(&[], &[Shape::new(METAL3, Rect::new(0, 0, 200, 1000))]);
        assert!(bare.len() == 1 && bare[0].contains("no net"), "{bare:?}");
        let apart = judge(&[net("A", &[(1, 1), (5, 5)])], &[]);
        assert!(apart.len() == 1 && apart[0].contains("not one connected tree"), "{apart:?}");
    }

    fn matrix(grid: &Grid, nets: &[Net], obstacles: &[Obstacle]) -> Result<Vec<Shape>, Error> {
        route(grid, &MATRIX_LEVELS, &MATRIX_VIAS, nets, obstacles)
    }

    fn judged(grid: &Grid, nets: &[Net], obstacles: &[Obstacle]) -> Vec<Shape> {
        let shapes = matrix(grid, nets, obstacles).unwrap_or_else(|e| panic!("{e}"));
        let found = violations(grid, &MATRIX_LEVELS, &MATRIX_VIAS, nets, obstacles, &shapes);
        assert!(found.is_empty(), "{}", found.join("\n"));
        shapes
    }

    fn of<'a>(shapes: &'a [Shape], name: &str, layer: Layer) -> Vec<&'a Shape> {
        shapes.iter().filter(|s| s.net.as_deref() == Some(name) && s.layer == layer).collect()
    }

    #[test]
    fn crossing_nets_take_different_levels() {
        let grid = grid(12, 12);
        let nets = [net("A", &[(2, 5), (9, 5)]), net("B", &[(5, 2), (5, 9)])];
        let shapes = judged(&grid, &nets, &[]);
        assert!(!of(&shapes, "A", METAL4).is_empty());
        let (x, y) = at(&grid, 5, 5);
        let crossing = Rect::centred(x, y, 2, 2);
        for layer in [METAL3, METAL4, METAL5] {
            let mut nets_here: Vec<&str> =
                shapes.iter().filter(|s| s.layer == layer && s.rect.overlaps(&crossing)).map(|s| s.net.as_deref().unwrap()).collect();
            nets_here.dedup();
            assert!(nets_here.len() <= 1, "{layer}: {nets_here:?}");
        }
    }

    #[test]
    fn a_net_runs_round_another_nets_pad() {
        let grid = grid(12, 14);
        let nets = [net("A", &[(5, 2), (5, 12)]), net("B", &[(5, 7), (9, 7)])];
        let shapes = judged(&grid, &nets, &[]);
        let (x, y) = at(&grid, 5, 7);
        assert!(of(&shapes, "A", METAL3).iter().all(|s| !s.rect.overlaps(&Rect::centred(x, y, PAD, PAD))));
    }

    #[test]
    fn a_net_routes_round_an_obstacle() {
        let grid = grid(10, 20);
        let (x, y0) = at(&grid, 4, 8);
        let (_, y1) = at(&grid, 4, 12);
        let wall = Obstacle { level: 0, rect: Rect::new(x - 1000, y0, x + 1000, y1) };
        let nets = [net("A", &[(4, 3), (4, 17)])];
        let shapes = judged(&grid, &nets, &[wall]);
        assert!(!of(&shapes, "A", METAL3).is_empty());
    }

    #[test]
    fn obstacles_close_nodes_and_spans_within_the_spacing() {
        let grid = grid(6, 6);
        let (x, y) = at(&grid, 2, 2);
        let right = x + MN_A_WIDTH / 2 + MN_B_SPACE;
        let beside = |gap: Coord| {
            let left = x + MN_A_WIDTH / 2 + gap;
            Obstacle { level: 0, rect: Rect::new(left, y - 50, left + 500, y + 50) }
        };
        let blocked = |obstacles: &[Obstacle]| {
            let router = Router::new(&grid, &MATRIX_LEVELS, &[], &[], obstacles).unwrap();
            router.base[router.index(0, 2, 2)] == BLOCKED
        };
        assert!(!blocked(&[beside(MN_B_SPACE)]));
        assert!(blocked(&[beside(MN_B_SPACE - 5)]));

        // beside the middle of a span only, so both nodes stay free
        let middle = Obstacle { level: 0, rect: Rect::new(right - 5, y + 250, right + 500, y + 310) };
        let router = Router::new(&grid, &MATRIX_LEVELS, &[], &[], &[middle]).unwrap();
        assert_eq!(router.base[router.index(0, 2, 2)], FREE);
        assert_eq!(router.base[router.index(0, 2, 3)], FREE);
        assert!(router.span_blocked[router.index(0, 2, 2)]);
        assert!(!router.span_blocked[router.index(0, 2, 1)]);

        let far = Obstacle { level: 2, rect: Rect::new(-90_000, -90_000, -80_000, -80_000) };
        let router = Router::new(&grid, &MATRIX_LEVELS, &[], &[], &[far]).unwrap();
        assert!(router.base.iter().all(|&owner| owner == FREE));
    }

    #[test]
    fn a_pad_closes_its_line_neighbours_only_below_545_nm() {
        // pad edge to the end of a wire on the next node: pitch - PAD / 2 - WIRE_END
        assert_eq!(PAD / 2 + WIRE_END + MN_B_SPACE, 545);
        for pitch in [545, 540] {
            let grid = Grid { x0: 0, y0: 0, pitch, columns: 5, rows: 5 };
            let nets = [net("A", &[(2, 2)])];
            let terminals = terminal_nodes(&grid, &MATRIX_LEVELS, &nets).unwrap();
            let router = Router::new(&grid, &MATRIX_LEVELS, &nets, &terminals, &[]).unwrap();
            let claimed = |column, row| router.base[router.index(0, column, row)];
            let expected = if pitch == 545 { FREE } else { 0 };
            assert_eq!(claimed(2, 3), expected, "pitch {pitch}");
            assert_eq!(claimed(2, 1), expected, "pitch {pitch}");
            assert_eq!(claimed(1, 2), FREE, "pitch {pitch}");
            assert_eq!(claimed(3, 2), FREE, "pitch {pitch}");
            assert_eq!(router.base[router.index(1, 2, 3)], FREE, "pitch {pitch}");
        }
    }

    #[test]
    fn at_the_matrix_pitch_another_net_ends_next_to_a_pad() {
        // B cannot leave its terminal upwards, so it drops to the node next to A's pad
        let grid = grid(8, 10);
        let nets = [net("A", &[(3, 4), (0, 4)]), net("B", &[(3, 6), (6, 5)])];
        let shapes = judged(&grid, &nets, &[block(&grid, 1, 3, 6)]);
        let (x, y) = at(&grid, 3, 5);
        let node = Rect::centred(x, y, 2, 2);
        let wire = of(&shapes, "B", METAL3).into_iter().find(|s| s.rect.overlaps(&node)).expect("B on Metal3 at column 3, row 5");
        assert_eq!(wire.rect.y0, y - WIRE_END);
        assert_eq!(wire.rect.y0 - (y - PITCH + PAD / 2), PITCH - PAD / 2 - WIRE_END);
    }

    #[test]
    fn a_walled_in_terminal_fails_with_its_net() {
        let grid = grid(20, 10);
        let obstacles = [block(&grid, 0, 5, 4), block(&grid, 0, 5, 6), block(&grid, 1, 5, 5)];
        let nets = [net("OPEN", &[(10, 2), (12, 7)]), net("WALLED", &[(5, 5), (15, 5)])];
        let err = matrix(&grid, &nets, &obstacles).unwrap_err();
        assert!(matches!(err, Error::Design(_)), "{err}");
        let text = err.to_string();
        assert!(text.contains("WALLED") && text.contains("cannot reach"), "{text}");
        assert!(!text.contains("OPEN"), "{text}");
    }

    /// Two terminals on one column with Metal3 closed between them.
    fn split_column() -> (Grid, Vec<Net>, Vec<Obstacle>, Vec<Shape>) {
        let grid = grid(6, 24);
        let (x, y0) = at(&grid, 2, 9);
        let (_, y1) = at(&grid, 2, 16);
        let obstacles = vec![Obstacle { level: 0, rect: Rect::new(x - 100, y0, x + 100, y1) }];
        let nets = vec![net("A", &[(2, 5), (2, 20)])];
        let shapes = judged(&grid, &nets, &obstacles);
        (grid, nets, obstacles, shapes)
    }

    #[test]
    fn a_stack_is_kept_off_the_terminals() {
        let (grid, nets, _, shapes) = split_column();
        let via4 = of(&shapes, "A", VIA4);
        assert_eq!(via4.len(), 2);
        for terminal in &nets[0].terminals {
            let (x, y) = at(&grid, terminal.column, terminal.row);
            assert!(via4.iter().all(|via| via.rect.centre() != crate::layout::Point { x, y }), "{via4:?}");
        }
    }

    #[test]
    fn a_one_node_landing_grows_to_the_area_rule() {
        let (_, _, _, shapes) = split_column();
        let landings = of(&shapes, "A", METAL4);
        assert_eq!(landings.len(), 2);
        for landing in landings {
            assert_eq!(landing.rect.width(), PITCH + 2 * WIRE_END);
            assert!(landing.rect.area() >= MN_D_AREA);
        }
        const { assert!(MN_A_WIDTH * 2 * WIRE_END < MN_D_AREA) };
    }

    #[test]
    fn a_landing_with_no_room_to_grow_fails() {
        let grid = grid(11, 11);
        let mut obstacles = vec![block(&grid, 1, 4, 5), block(&grid, 1, 6, 5)];
        for level in [0, 2] {
            obstacles.extend([block(&grid, level, 5, 4), block(&grid, level, 5, 6)]);
        }
        let stacked = Net {
            name: "STACKED".to_string(),
            terminals: vec![Terminal { column: 5, row: 5, level: 0 }, Terminal { column: 5, row: 5, level: 2 }],
        };
        let err = matrix(&grid, &[stacked], &obstacles).unwrap_err();
        let text = err.to_string();
        assert!(matches!(err, Error::Design(_)) && text.contains("STACKED") && text.contains("Mn.d"), "{text}");
    }

    #[test]
    fn a_three_terminal_net_is_one_tree() {
        let grid = grid(16, 16);
        let nets = [net("T", &[(2, 2), (12, 4), (6, 13)]), net("U", &[(8, 8), (8, 1)])];
        let shapes = judged(&grid, &nets, &[]);
        assert!(of(&shapes, "T", VIA3).len() >= 3);
    }

    #[test]
    fn a_blocked_net_routes_after_rip_up() {
        let levels = [MATRIX_LEVELS[0], MATRIX_LEVELS[1]];
        let vias = [VIA3];
        let grid = grid(7, 4);
        let obstacles = [block(&grid, 1, 3, 0), block(&grid, 1, 3, 2), block(&grid, 1, 2, 2), block(&grid, 1, 1, 3)];
        let nets = [net("LONG", &[(0, 1), (6, 1)]), net("SHORT", &[(2, 1), (4, 1)])];
        assert_eq!(routing_order(&grid, &terminal_nodes(&grid, &levels, &nets).unwrap()), [1, 0]);
        let shapes = route(&grid, &levels, &vias, &nets, &obstacles).unwrap_or_else(|e| panic!("{e}"));
        let found = violations(&grid, &levels, &vias, &nets, &obstacles, &shapes);
        assert!(found.is_empty(), "{}", found.join("\n"));
        let (_, top) = at(&grid, 0, 3);
        assert!(of(&shapes, "SHORT", METAL4).iter().all(|s| s.rect.centre().y == top));
    }

    #[test]
    fn rip_up_moves_the_failed_nets_forward_and_raises_their_blockers_once() {
        assert_eq!(to_front(&[3, 1, 0, 2], &[0, 2]), [0, 2, 3, 1]);
        assert_eq!(to_front(&[3, 1, 0, 2], &[2, 0]), [2, 0, 3, 1]);
        assert_eq!(to_front(&[3, 1], &[]), [3, 1]);
        let grid = grid(4, 4);
        let mut router = Router::new(&grid, &MATRIX_LEVELS, &[], &[], &[]).unwrap();
        router.raise(&[5, 9, 5]);
        assert_eq!((router.history[5], router.history[9], router.history[6]), (HISTORY_STEP, HISTORY_STEP, 0));
    }

    #[test]
    fn the_output_repeats() {
        let grid = grid(30, 30);
        let nets = [net("A", &[(2, 3), (20, 25), (10, 10)]), net("B", &[(5, 27), (25, 4)]), net("C", &[(12, 2), (12, 28)])];
        let first = judged(&grid, &nets, &[]);
        assert_eq!(first, matrix(&grid, &nets, &[]).unwrap());
    }

    #[test]
    fn bad_input_is_refused() {
        let grid = grid(10, 10);
        let refused = |grid: &Grid, nets: &[Net], obstacles: &[Obstacle], part: &str| {
            let err = matrix(grid, nets, obstacles).unwrap_err();
            assert!(matches!(err, Error::Input(_)) && err.to_string().contains(part), "{err}");
        };
        let good = net("A", &[(1, 1), (8, 8)]);
        let single = [good.clone()];
        refused(&grid, &[net("A", &[(1, 1), (10, 8)])], &[], "off the grid");
        refused(&grid, &[net("A", &[(1, 1), (8, 10)])], &[], "off the grid");
        let high = Net { name: "A".into(), terminals: vec![Terminal { column: 1, row: 1, level: 3 }] };
        refused(&grid, &[high], &[], "only 3 levels");
        refused(&grid, &single, &[Obstacle { level: 3, rect: Rect::new(0, 0, 10, 10) }], "only 3 levels");
        let flat = Obstacle { level: 0, rect: Rect { x0: 10, y0: 0, x1: 10, y1: 50 } };
        refused(&grid, &single, &[flat], "empty rectangle");
        refused(&grid, &[net("A", &[])], &[], "no terminals");
        refused(&grid, &[net(" ", &[(1, 1)])], &[], "no name");
        refused(&grid, &[good.clone(), good.clone()], &[], "listed twice");
        refused(&grid, &[good.clone(), net("B", &[(8, 8), (3, 3)])], &[], "share the terminal");
        refused(&grid, &[good.clone(), net("B", &[(1, 2), (3, 3)])], &[], "closer than Mn.b");
        refused(&Grid { pitch: MIN_PITCH - 5, ..grid }, &single, &[], "below");
        refused(&Grid { x0: 3, ..grid }, &single, &[], "manufacturing grid");
        refused(&Grid { rows: 0, ..grid }, &[], &[], "empty");
        let err = route(&grid, &MATRIX_LEVELS, &[VIA3], &single, &[]).unwrap_err();
        assert!(err.to_string().contains("need 2 via layers"), "{err}");
        assert!(route(&grid, &[], &[], &[], &[]).is_err());

        // just inside the limits
        assert_eq!(MIN_PITCH, 500);
        let coarse = Grid { pitch: MIN_PITCH, ..grid };
        let apart = [good.clone(), net("B", &[(3, 3), (6, 3)])];
        let shapes = matrix(&coarse, &apart, &[]).unwrap_or_else(|e| panic!("{e}"));
        let found = violations(&coarse, &MATRIX_LEVELS, &MATRIX_VIAS, &apart, &[], &shapes);
        assert!(found.is_empty(), "{}", found.join("\n"));
        let diagonal = [good.clone(), net("B", &[(2, 2), (5, 2)])];
        judged(&grid, &diagonal, &[]);
        refused(&coarse, &diagonal, &[], "closer than Mn.b");
    }

    #[test]
    fn picks_prefer_the_nearest_and_the_smallest_in_either_order() {
        assert_eq!(nearest(&[(0, 0)], &[(9, 9), (1, 2)]), 1);
        assert_eq!(nearest(&[(0, 0)], &[(1, 2), (9, 9)]), 0);
        assert_eq!(nearest(&[(0, 0), (20, 20)], &[(5, 5), (19, 18)]), 1);
        let grid = grid(30, 30);
        let wide = vec![0, 25];
        let narrow = vec![3 * 30 + 3, 4 * 30 + 3];
        assert_eq!(routing_order(&grid, &[wide.clone(), narrow.clone()]), [1, 0]);
        assert_eq!(routing_order(&grid, &[narrow, wide]), [0, 1]);
    }

    /// Terminals on free nodes with no other terminal on a neighbouring node.
    fn scatter(random: &mut Random, grid: &Grid, taken: &mut Vec<(usize, usize)>) -> (usize, usize) {
        loop {
            let column = (random.uniform() * grid.columns as f64) as usize;
            let row = (random.uniform() * grid.rows as f64) as usize;
            if taken.iter().all(|t| t.0.abs_diff(column) > 1 || t.1.abs_diff(row) > 1) {
                taken.push((column, row));
                return (column, row);
            }
        }
    }

    #[test]
    fn forty_random_nets_on_sixty_by_sixty_route() {
        let grid = grid(60, 60);
        let mut random = Random::new(11);
        let mut taken = Vec::new();
        let nets: Vec<Net> = (0..40)
            .map(|k| {
                let a = scatter(&mut random, &grid, &mut taken);
                let b = scatter(&mut random, &grid, &mut taken);
                net(&format!("N{k}"), &[a, b])
            })
            .collect();
        judged(&grid, &nets, &[]);
    }

    #[test]
    fn a_matrix_sized_case_routes() {
        // sites every 5 columns and 40 rows, nets of 2 to 6 terminals within a band of columns, a few of 10
        let grid = grid(450, 1400);
        let mut random = Random::new(5);
        let mut free: Vec<(usize, usize)> = (0..90).flat_map(|c| (0..35).map(move |r| (5 * c + 2, 40 * r + 20))).collect();
        let mut nets = Vec::new();
        for k in 0..300 {
            let count = if k % 50 == 0 { 10 } else { 2 + (random.uniform() * 5.0) as usize };
            let centre = (random.uniform() * 450.0) as usize;
            let mut places = Vec::new();
            while places.len() < count {
                let candidates: Vec<usize> = (0..free.len()).filter(|&i| free[i].0.abs_diff(centre) <= 30).collect();
                let pick = candidates[(random.uniform() * candidates.len() as f64) as usize];
                places.push(free.swap_remove(pick));
            }
            nets.push(net(&format!("N{k}"), &places));
        }
        let start = std::time::Instant::now();
        let shapes = matrix(&grid, &nets, &[]).unwrap_or_else(|e| panic!("{e}"));
        eprintln!("matrix-sized case: {} shapes in {:.2} s", shapes.len(), start.elapsed().as_secs_f64());
        let found = violations(&grid, &MATRIX_LEVELS, &MATRIX_VIAS, &nets, &[], &shapes);
        assert!(found.is_empty(), "{}", found.join("\n"));
    }
}

//! The shared current matrix of both channels. Every U sits on a site of one
//! array, drawn from one of three site cells with the same devices and rails:
//! `dac_site` with its gate on the column's VBN rail, `dac_site_bias` whose gate
//! is taken out for IREF, and `dac_dummy` with gate and drain tied to VSS. The
//! device is the unit stack turned a quarter turn, so that its channel runs up
//! the site. Sites are placed as references without rotation, on a lattice of
//! `site_plan`, with their origin at the lower left of the pitch box.
//!
//! Each site carries a Metal1 VSS band along its row and two Metal2 rails up
//! its column, VSS over the device and VBN over the gate contacts, so that
//! abutting sites make the VSS mesh and the VBN lines. The switch cells of
//! channel A stand in a column left of the array and those of channel B right
//! of it, with their shared nets on Metal3 buses. VREF and the connections
//! from the ladders' output nodes to the output pins are drawn as wide Metal3
//! (see `vref_feed` and `output_connection`). Everything else at the top level
//! is routed on Metal3 to Metal5 by `layout::maze`.

use std::collections::BTreeMap;

use crate::cells::dac_binary::BRANCHES;
use crate::cells::dac_ladder::{self, OUTPUT_END};
use crate::cells::dac_cell::{nmos, pmos, Parts};
use crate::cells::{Cell, Device, DeviceKind, Geometry, Instance, Sizes};
use crate::kit::layers::*;
use crate::kit::Layer;
use crate::kit::rules::*;
use crate::layout::maze::{self, Direction, Grid, Level, Net, Obstacle};
use crate::layout::route::Reach;
use crate::layout::{bounding_box, mos, row, tap, Coord, Label, Point, Rect, Shape};
use crate::placement::{Placement, Role, Site};
use crate::segment::Segmentation;
use crate::Error;

pub const NAME: &str = "dac_matrix";
pub const SITE: &str = "dac_site";
pub const BIAS_SITE: &str = "dac_site_bias";
pub const DUMMY_SITE: &str = "dac_dummy";
pub const SWITCH: &str = "dac_switch";
pub const BIT_SWITCH: &str = "dac_switch_bit";
pub const SIGN: &str = "dac_sign";
pub const LADDER: &str = dac_ladder::NAME;
pub const BIAS_STRIP: &str = "dac_bias_strip";

/// The size of a site and where its pins leave it, from the site's origin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SitePlan {
    /// pitch in x and y, multiples of the routing grid
    pub pitch: (Coord, Coord),
    /// where the drain leaves on Metal3; the top cell labels every active site
    /// there with the net of its drain
    pub drain_pickup: Point,
    /// where a bias site's gate leaves on Metal3, on the same routing grid
    pub gate_pickup: Point,
}
/// Routing grid of the top level.
pub const GRID_PITCH: Coord = 560;

pub const CHANNELS: [&str; 2] = ["A", "B"];

/// Source node of pair `pair` of unary cell `cell` (thermometer order) of a channel.
pub fn unary_source(channel: usize, cell: usize, pair: usize) -> String {
    format!("SRC_{}{cell}_{pair}", CHANNELS[channel])
}

/// Source node of the binary branch of code bit `bit` of a channel.
pub fn binary_source(channel: usize, bit: usize) -> String {
    format!("SRC_{}_B{bit}", CHANNELS[channel])
}

/// Switch node of unary cell `cell` of a channel.
pub fn unary_switch(channel: usize, cell: usize) -> String {
    format!("X_{}{cell}", CHANNELS[channel])
}

/// Switch node of the binary branch of code bit `bit` of a channel.
pub fn binary_switch(channel: usize, bit: usize) -> String {
    format!("X_{}_B{bit}", CHANNELS[channel])
}

/// Ports of the matrix, as the plan's pin table lists them.
pub fn ports(seg: &Segmentation) -> Vec<String> {
    let mut ports = Vec::new();
    for channel in CHANNELS {
        ports.extend((0..seg.unary_cells()).map(|k| format!("T_{channel}[{k}]")));
    }
    for channel in CHANNELS {
        ports.extend((0..seg.binary_branches()).map(|k| format!("B_{channel}[{k}]")));
    }
    ports.extend(["S_A", "S_B", "OUTP_A", "OUTN_A", "OUTP_B", "OUTN_B", "VREF", "DUMP", "IREF", "VDD", "VSS"].map(String::from));
    ports
}

/// The nearest line of the routing grid, whose lines lie at `phase` plus whole pitches, at or above `value`.
fn on_grid_at_least(value: Coord, phase: Coord) -> Coord {
    phase + up_to(value - phase, GRID_PITCH)
}

/// The nearest line of the routing grid at or below `value`.
fn on_grid_at_most(value: Coord, phase: Coord) -> Coord {
    value - (value - phase).rem_euclid(GRID_PITCH)
}

fn transposed(shape: &Shape) -> Shape {
    let r = shape.rect;
    Shape { rect: Rect::new(r.y0, r.x0, r.y1, r.x1), ..shape.clone() }
}

fn moved(mut shape: Shape, dx: Coord, dy: Coord) -> Shape {
    shape.rect = shape.rect.shifted(dx, dy);
    shape
}

/// Square pads on `layers` with the `vias` between them, all centred at (x, y).
fn stack(shapes: &mut Vec<Shape>, net: &str, x: Coord, y: Coord, layers: &[(Layer, Coord)], vias: &[Layer]) {
    for (layer, pad) in layers {
        shapes.push(Shape::on_net(*layer, Rect::centred(x, y, *pad, *pad), net));
    }
    for via in vias {
        shapes.push(Shape::on_net(*via, Rect::centred(x, y, V1_A_WIDTH, V1_A_WIDTH), net));
    }
}


/// Metal pads of a pickup from Metal1 to Metal3: M1.d and Mn.d set their sides.
const M1_PAD: Coord = 300;
const MN_PAD: Coord = 380;

#[derive(Clone, Copy, PartialEq, Eq)]
enum SiteKind {
    Unit,
    Bias,
    Dummy,
}

/// Device offset in the site, the unit's Activ starting there after the quarter turn.
const DEVICE_AT: (Coord, Coord) = (400, 1300);
/// Left edge of the VSS rail over the device, and its widest extent.
const VSS_RAIL: (Coord, Coord) = (560, 800);

fn up_to(value: Coord, step: Coord) -> Coord {
    (value + step - 1).div_euclid(step) * step
}

/// The unit drawn a quarter turn round and moved into its site: its shapes,
/// its Activ, its gate pad and its drain strip.
fn turned_unit(unit: &Device) -> Result<(Vec<Shape>, Rect, Rect, Rect), Error> {
    let drawing = mos::draw(unit)?;
    let (dx, dy) = DEVICE_AT;
    let shapes: Vec<Shape> = drawing.shapes.iter().map(|s| moved(transposed(s), dx, dy)).collect();
    let a = drawing.activ;
    let activ = Rect::new(a.y0 + dx, a.x0 + dy, a.y1 + dx, a.x1 + dy);
    let metal = |net: &str| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == METAL1 && s.net.as_deref() == Some(net)).map(|s| s.rect).collect() };
    let gate_pad = metal(unit.gate()).into_iter().find(|r| r.width() == mos::GATE_PAD && r.height() == mos::GATE_PAD);
    let drain_strip = metal(unit.drain()).into_iter().max_by_key(|r| r.y1);
    match (gate_pad, drain_strip) {
        (Some(pad), Some(strip)) => Ok((shapes, activ, pad, strip)),
        _ => Err(Error::Design(format!("the unit {} has no gate pad or no drain strip", unit.name))),
    }
}

/// The site that the unit of `unit` needs: the drain pickup right of the VBN
/// rail at the height of the drain strip, the gate pickup on the same grid
/// line just below the gate pad, and the pitch rounded up to the routing grid.
pub fn site_plan(unit: Geometry) -> Result<SitePlan, Error> {
    let (_, activ, gate_pad, drain_strip) = turned_unit(&nmos("MU", unit, "D", "G", "VSS"))?;
    let rail_end = (VSS_RAIL.0 + VSS_RAIL.1).min(gate_pad.x0 - MN_E_WIDE_SPACE);
    if rail_end - VSS_RAIL.0 < 400 {
        return Err(Error::Design(format!("a unit {} nm wide leaves no room for the VSS rail over it", activ.width())));
    }
    let x = up_to(gate_pad.x1 + MN_B_SPACE + MN_PAD / 2, 20);
    let drain_y = (drain_strip.y0 + drain_strip.y1) / 2;
    let below_pad = drain_y - up_to(drain_y - (gate_pad.y0 - MN_PAD / 2), GRID_PITCH);
    Ok(SitePlan {
        pitch: (up_to(x + MN_PAD / 2 + 50, GRID_PITCH), up_to(activ.y1 + 240, GRID_PITCH)),
        drain_pickup: Point { x, y: drain_y },
        gate_pickup: Point { x, y: below_pad },
    })
}

fn site(sizes: &Sizes, kind: SiteKind) -> Result<Cell, Error> {
    let (name, ports): (&str, &[&str]) = match kind {
        SiteKind::Unit => (SITE, &["D", "VBN", "VSS"]),
        SiteKind::Bias => (BIAS_SITE, &["D", "G", "VBN", "VSS"]),
        SiteKind::Dummy => (DUMMY_SITE, &["VBN", "VSS"]),
    };
    let plan = site_plan(sizes.unit)?;
    let mut cell = Cell::new(name, ports);
    let (drain, gate) = match kind {
        SiteKind::Unit => ("D", "VBN"),
        SiteKind::Bias => ("D", "G"),
        SiteKind::Dummy => ("VSS", "VSS"),
    };
    let unit = nmos("MU", sizes.unit, drain, gate, "VSS");
    let (shapes, activ, gate_pad, drain_strip) = turned_unit(&unit)?;
    cell.shapes.extend(shapes);
    cell.devices.push(unit);

    // substrate tie under the source, centred on the device
    let tie = Device::tap("TIE", DeviceKind::SubstrateTap, "VSS");
    let tie_drawing = tap::draw(&tie)?;
    let tie_x = (activ.x0 + activ.x1) / 2 - tap::SUBSTRATE_TIE / 2;
    let tie_y = activ.y0 - 360 - tap::SUBSTRATE_TIE;
    cell.shapes.extend(tie_drawing.shapes.into_iter().map(|s| moved(s, tie_x, tie_y)));
    cell.devices.push(tie);

    // VSS band along the row over the tie and the source strip
    let (width, height) = plan.pitch;
    let source_top = activ.y0 + CNT_C_ACTIV_ENCLOSURE + CNT_A_WIDTH;
    let band = Rect::new(0, tie_y + 90, width, source_top);
    cell.shapes.push(Shape::on_net(METAL1, band, "VSS"));

    // column rails: VSS over the device, VBN over the gate contact
    let rail_end = (VSS_RAIL.0 + VSS_RAIL.1).min(gate_pad.x0 - MN_E_WIDE_SPACE);
    let vss_rail = Rect::new(VSS_RAIL.0, 0, rail_end, height);
    let vbn_rail = Rect::new(gate_pad.x0, 0, gate_pad.x1, height);
    cell.shapes.push(Shape::on_net(METAL2, vss_rail, "VSS"));
    cell.shapes.push(Shape::on_net(METAL2, vbn_rail, "VBN"));
    let band_y = (band.y0 + band.y1) / 2;
    let rail_x = (vss_rail.x0 + vss_rail.x1) / 2;
    let rail_vias: Vec<Coord> = if vss_rail.width() >= 780 { vec![rail_x - 260, rail_x + 260] } else { vec![rail_x] };
    for x in rail_vias {
        cell.shapes.push(Shape::on_net(VIA1, Rect::centred(x, band_y, V1_A_WIDTH, V1_A_WIDTH), "VSS"));
    }
    let gate_centre = gate_pad.centre();

    // drain strip at the top of the device
    let pickup = plan.drain_pickup;
    match kind {
        SiteKind::Unit | SiteKind::Bias => {
            let reach = Rect::new(drain_strip.x0, pickup.y - M1_PAD / 2, pickup.x + M1_PAD / 2, pickup.y + M1_PAD / 2);
            cell.shapes.push(Shape::on_net(METAL1, reach, "D"));
            stack(&mut cell.shapes, "D", pickup.x, pickup.y, &[(METAL2, MN_PAD), (METAL3, MN_PAD)], &[VIA1, VIA2]);
        }
        SiteKind::Dummy => {
            let tie = Rect::new(drain_strip.x0, pickup.y - M1_PAD / 2, drain_strip.x1, pickup.y + M1_PAD / 2);
            cell.shapes.push(Shape::on_net(METAL1, tie, "VSS"));
            cell.shapes.push(Shape::on_net(VIA1, Rect::centred(rail_x, pickup.y, V1_A_WIDTH, V1_A_WIDTH), "VSS"));
        }
    }
    match kind {
        SiteKind::Unit => {
            cell.shapes.push(Shape::on_net(VIA1, Rect::centred(gate_centre.x, gate_centre.y, V1_A_WIDTH, V1_A_WIDTH), "VBN"));
        }
        SiteKind::Bias => {
            let gate = plan.gate_pickup;
            let across = Rect::new(gate_pad.x0, gate_pad.y0, gate.x + M1_PAD / 2, gate_pad.y1);
            let down = Rect::new(gate.x - M1_PAD / 2, gate.y - M1_PAD / 2, gate.x + M1_PAD / 2, gate_pad.y1);
            cell.shapes.push(Shape::on_net(METAL1, across, "G"));
            cell.shapes.push(Shape::on_net(METAL1, down, "G"));
            stack(&mut cell.shapes, "G", gate.x, gate.y, &[(METAL2, MN_PAD), (METAL3, MN_PAD)], &[VIA1, VIA2]);
        }
        SiteKind::Dummy => {
            let tie = Rect::new(rail_x - M1_PAD / 2, gate_pad.y0, gate_pad.x1, gate_pad.y1);
            cell.shapes.push(Shape::on_net(METAL1, tie, "VSS"));
            cell.shapes.push(Shape::on_net(VIA1, Rect::centred(rail_x, gate_centre.y, V1_A_WIDTH, V1_A_WIDTH), "VSS"));
        }
    }
    Ok(cell)
}

/// A cell's shapes and labels mirrored about x = 0.
fn mirrored(cell: &Cell, name: &str) -> Cell {
    let mut copy = cell.clone();
    copy.name = name.to_string();
    for shape in &mut copy.shapes {
        let r = shape.rect;
        shape.rect = Rect::new(-r.x1, r.y0, -r.x0, r.y1);
    }
    for label in &mut copy.labels {
        label.at.x = -label.at.x;
    }
    copy
}

/// Nets that every cell of a switch column shares on Metal3 buses, in the
/// order of the buses from the cells outwards.
const BUS_NETS: [&str; 8] = ["VBC", "S", "SB", "OUTP", "OUTN", "DUMP", "VDD", "VSS"];
const BUS_PITCH: Coord = 2 * GRID_PITCH;
const BUS_WIDTH: Coord = 300;
/// The output buses rise this far past the others to their pins.
const PIN_RISE: Coord = 4 * GRID_PITCH;
/// Width and length of the narrow piece of an output strap above its pin.
const NECK: Coord = 600;
/// Space from an output strap to the maze terminal that bit 3 reaches it by.
const TAP_SPACE: Coord = 800;
const VREF_BUS_HEIGHT: Coord = 8000;
/// Maze obstacles around wide metal keep Mn.e rather than Mn.b.
const WIDE_MARGIN: Coord = MN_E_WIDE_SPACE - MN_B_SPACE;

struct ColumnCell {
    cell: Cell,
    /// nets whose tracks a maze terminal lands on, at these x in the cell
    accesses: Vec<(String, Coord)>,
}

fn built(mut cell: Cell, order: &[&str], reaches: &[Reach]) -> Result<Cell, Error> {
    row::build_reaching(&mut cell, order, reaches)?;
    Ok(cell)
}

fn right_edge(cell: &Cell) -> Coord {
    bounding_box(&cell.shapes).map(|b| b.x1).unwrap_or(0)
}

/// The lowest Metal2 track of `net` in a row cell that spans x.
fn track_below(cell: &Cell, net: &str, x: Coord) -> Option<Rect> {
    cell.shapes
        .iter()
        .filter(|s| s.layer == METAL2 && s.net.as_deref() == Some(net) && s.rect.x0 < x && x < s.rect.x1)
        .map(|s| s.rect)
        .min_by_key(|r| r.y0)
}

fn track_any(cell: &Cell, net: &str, x: Coord) -> Option<Rect> {
    cell.shapes.iter().filter(|s| s.layer == METAL2 && s.net.as_deref() == Some(net) && s.rect.x0 < x && x < s.rect.x1).map(|s| s.rect).next()
}

/// The row cells of a switch column, with the buses beyond the last jumper of
/// any of them and the array-side accesses left of the devices. Drawn for
/// channel B; channel A takes mirrored copies.
struct Column {
    unary: ColumnCell,
    binary: ColumnCell,
    sign: ColumnCell,
    bus_x: Vec<Coord>,
    pin_x: Coord,
}

fn column_cells(sizes: &Sizes) -> Result<Column, Error> {
    let parts = Parts::new(sizes);
    let gates = ["GP", "GN", "GD"];

    // cascodes on their own sources into X, then the switches and the decoder of the line
    let switch_cell = |name: &str, ports: &[&str], sources: &[&str], line: &str| {
        let mut cell = Cell::new(name, ports);
        for (k, source) in sources.iter().enumerate() {
            let cascode = if sources.len() == 1 { "MC".to_string() } else { format!("MC{}", k + 1) };
            cell.devices.push(nmos(&cascode, parts.cascode, "X", "VBC", source));
        }
        cell.devices.extend(parts.switches("", "X", ["OUTP", "OUTN", "DUMP"], gates));
        let (n, p) = parts.decoder("", line, gates);
        cell.devices.extend(n);
        cell.devices.extend(p);
        cell
    };
    let unary = || {
        let ports = ["SRC1", "SRC2", "X", "OUTP", "OUTN", "DUMP", "T", "S", "SB", "VBC", "VDD", "VSS"];
        switch_cell(SWITCH, &ports, &["SRC1", "SRC2"], "T")
    };
    let binary = || {
        let ports = ["SRC", "X", "OUTP", "OUTN", "DUMP", "B", "S", "SB", "VBC", "VDD", "VSS"];
        switch_cell(BIT_SWITCH, &ports, &["SRC"], "B")
    };
    let sign = || {
        let mut cell = Cell::new(SIGN, &["S", "SB", "VDD", "VSS"]);
        let (n, p) = parts.sign_inverter();
        cell.devices.push(n);
        cell.devices.push(p);
        cell
    };
    let order = |cell: &Cell| -> Vec<String> {
        let mut names: Vec<(u8, String)> =
            cell.devices.iter().map(|d| (if d.kind == DeviceKind::Nmos { 0 } else { 1 }, d.name.clone())).collect();
        names.sort_by_key(|(rank, _)| *rank);
        names.into_iter().map(|(_, n)| n).collect()
    };
    let build = |cell: Cell, reaches: &[Reach]| -> Result<Cell, Error> {
        let names = order(&cell);
        built(cell, &names.iter().map(String::as_str).collect::<Vec<_>>(), reaches)
    };

    // buses beyond the widest plain cell
    let widest = [unary(), binary(), sign()].into_iter().map(|c| build(c, &[]).map(|c| right_edge(&c))).collect::<Result<Vec<_>, _>>()?;
    let base = up_to(widest.into_iter().max().unwrap_or(0) + 600, GRID_PITCH);
    let bus_x: Vec<Coord> = (0..BUS_NETS.len()).map(|k| base + k as Coord * BUS_PITCH).collect();
    let pin_x = base + BUS_NETS.len() as Coord * BUS_PITCH + 400;
    let bus = |net: &str| bus_x[BUS_NETS.iter().position(|n| *n == net).unwrap()];

    let reaches = |nets: &[&str], pin: &str, accesses: &[(&str, Coord)]| -> Vec<Reach> {
        let mut list: Vec<Reach> = nets.iter().map(|n| Reach { net: n.to_string(), x: bus(n) }).collect();
        if !pin.is_empty() {
            list.push(Reach { net: pin.to_string(), x: pin_x });
        }
        list.extend(accesses.iter().map(|(n, x)| Reach { net: n.to_string(), x: *x }));
        list
    };
    let unary_access = [("SRC1", -GRID_PITCH * 2), ("SRC2", -GRID_PITCH * 4)];
    let binary_access = [("SRC", -GRID_PITCH * 2), ("OUTP", -GRID_PITCH * 4), ("OUTN", -GRID_PITCH * 6)];
    let unary_cell = build(unary(), &reaches(&["VBC", "S", "SB", "OUTP", "OUTN", "DUMP", "VDD", "VSS"], "T", &unary_access))?;
    let binary_cell = build(binary(), &reaches(&["VBC", "S", "SB", "DUMP", "VDD", "VSS"], "B", &binary_access))?;
    let sign_cell = build(sign(), &reaches(&["S", "SB", "VDD", "VSS"], "", &[]))?;
    let owned = |list: &[(&str, Coord)]| list.iter().map(|(n, x)| (n.to_string(), *x)).collect();
    Ok(Column {
        unary: ColumnCell { cell: unary_cell, accesses: owned(&unary_access) },
        binary: ColumnCell { cell: binary_cell, accesses: owned(&binary_access) },
        sign: ColumnCell { cell: sign_cell, accesses: Vec::new() },
        bus_x,
        pin_x,
    })
}

/// A row cell whose listed ports get maze accesses right of its devices.
fn row_with_accesses(mut cell: Cell, order: &[&str], nets: &[&str]) -> Result<ColumnCell, Error> {
    let plain = built(cell.clone(), order, &[])?;
    let base = up_to(right_edge(&plain) + 600, GRID_PITCH);
    let accesses: Vec<(String, Coord)> = nets.iter().enumerate().map(|(k, n)| (n.to_string(), base + 2 * GRID_PITCH * k as Coord)).collect();
    let reaches: Vec<Reach> = accesses.iter().map(|(n, x)| Reach { net: n.clone(), x: *x }).collect();
    row::build_reaching(&mut cell, order, &reaches)?;
    Ok(ColumnCell { cell, accesses })
}

fn bias_strip(sizes: &Sizes) -> Result<ColumnCell, Error> {
    let parts = Parts::new(sizes);
    let mut cell = Cell::new(BIAS_STRIP, &["IREF", "REF", "PB", "VBN", "VBC", "VDD", "VSS"]);
    cell.devices.push(nmos("MCR", parts.cascode, "IREF", "VBC", "REF"));
    cell.devices.push(nmos("MVBC", sizes.vbc_diode, "VBC", "VBC", "VSS"));
    cell.devices.push(Device::resistor("RBN", sizes.ladder.w_nm, sizes.ladder.l_nm, "IREF", "VBN", "VSS"));
    cell.devices.push(pmos("MPD", sizes.mirror, "PB", "PB", "VDD"));
    cell.devices.push(pmos("MPC", sizes.mirror, "VBC", "PB", "VDD"));
    row_with_accesses(cell, &["MCR", "MVBC", "RBN", "MPD", "MPC"], &["IREF", "REF", "PB", "VBN", "VBC", "VDD", "VSS"])
}

/// Where the lowest track of a row cell's lower channel lies, in the cell.
fn lowest_track(cell: &Cell) -> Result<Coord, Error> {
    let lowest = cell.shapes.iter().filter(|s| s.layer == METAL2).map(|s| s.rect).min_by_key(|r| r.y0);
    lowest.map(|r| (r.y0 + r.y1) / 2).ok_or_else(|| Error::Design(format!("{} has no tracks", cell.name)))
}

struct Top {
    cell: Cell,
    terminals: BTreeMap<String, Vec<Terminal>>,
    obstacles: Vec<Obstacle>,
    grid_phase: (Coord, Coord),
}

impl Top {
    fn node(&self, x: Coord, y: Coord) -> Result<(Coord, Coord), Error> {
        if (x - self.grid_phase.0).rem_euclid(GRID_PITCH) != 0 || (y - self.grid_phase.1).rem_euclid(GRID_PITCH) != 0 {
            return Err(Error::Design(format!("a terminal at ({x}, {y}) nm lies off the routing grid")));
        }
        Ok((x, y))
    }
}

/// Everything the matrix is made of: the cells below it, then the matrix itself.
pub fn describe(sizes: &Sizes, seg: &Segmentation, placement: &Placement) -> Result<Vec<Cell>, Error> {
    let (cells_count, branches) = (seg.unary_cells(), seg.binary_branches());
    if placement.channels() != 2 || branches != BRANCHES {
        return Err(Error::Design(format!("the matrix holds two channels of {BRANCHES} binary branches")));
    }
    let unit_site = site(sizes, SiteKind::Unit)?;
    let bias_site = site(sizes, SiteKind::Bias)?;
    let dummy_site = site(sizes, SiteKind::Dummy)?;
    let column = column_cells(sizes)?;
    let ladder = dac_ladder::draw(sizes.ladder, BRANCHES, GRID_PITCH)?;
    let strip = bias_strip(sizes)?;
    let mirror = |c: &ColumnCell, suffix: &str| ColumnCell {
        cell: mirrored(&c.cell, &format!("{}_{suffix}", c.cell.name)),
        accesses: c.accesses.iter().map(|(n, x)| (n.clone(), -x)).collect(),
    };
    let unary_a = mirror(&column.unary, "a");
    let binary_a = mirror(&column.binary, "a");
    let sign_a = mirror(&column.sign, "a");

    let port_list = ports(seg);
    let port_refs: Vec<&str> = port_list.iter().map(String::as_str).collect();
    let mut top = Top { cell: Cell::new(NAME, &port_refs), terminals: BTreeMap::new(), obstacles: Vec::new(), grid_phase: (0, 0) };
    let plan = site_plan(sizes.unit)?;
    let (pitch_x, pitch_y) = plan.pitch;
    let extent = placement.extent();
    let side = placement.side() as Coord;
    let array = Rect::new(0, 0, side * pitch_x, side * pitch_y);
    top.grid_phase = (plan.drain_pickup.x.rem_euclid(GRID_PITCH), plan.drain_pickup.y.rem_euclid(GRID_PITCH));
    let (phase_x, phase_y) = top.grid_phase;

    // sites
    let origin = |site: Site| Point { x: (site.column + extent) as Coord * pitch_x, y: (site.row + extent) as Coord * pitch_y };
    // the reference pair takes bias sites 0 and 1, which lie at p and -p, and the copy pair 2 and 3
    if placement.bias_sites().len() != 4 {
        return Err(Error::Design(format!("the bias cell has four U, the placement {} bias sites", placement.bias_sites().len())));
    }
    for (site, role) in placement.sites() {
        let at = origin(site);
        let name = format!("S{}_{}", site.row + extent, site.column + extent);
        let drain = match role {
            Role::Unary { channel, cell, pair, .. } => Some(unary_source(channel, cell, pair)),
            Role::Binary { channel, bit, .. } => Some(binary_source(channel, bit)),
            Role::Bias { index } => Some(if index < 2 { "REF" } else { "PB" }.to_string()),
            Role::Dummy => None,
        };
        let (cell, connections) = match (&role, &drain) {
            (Role::Bias { .. }, Some(net)) => (BIAS_SITE, vec![net.clone(), "IREF".into(), "VBN".into(), "VSS".into()]),
            (_, Some(net)) => (SITE, vec![net.clone(), "VBN".into(), "VSS".into()]),
            _ => (DUMMY_SITE, vec!["VBN".into(), "VSS".into()]),
        };
        top.cell.instances.push(Instance { name, cell: cell.to_string(), connections, at });
        if let Some(net) = drain {
            let (x, y) = top.node(at.x + plan.drain_pickup.x, at.y + plan.drain_pickup.y)?;
            top.cell.labels.push(Label { text: net.clone(), layer: METAL3_TEXT, at: Point { x, y } });
            top.terminals.entry(net).or_default().push(Terminal { x, y });
            if matches!(role, Role::Bias { .. }) {
                let (x, y) = top.node(at.x + plan.gate_pickup.x, at.y + plan.gate_pickup.y)?;
                top.terminals.entry("IREF".into()).or_default().push(Terminal { x, y });
            }
        }
    }

    // VBN lines: rails up past the array to a Metal3 bus above and one below it
    let vbn_rail = unit_site.shapes.iter().find(|s| s.layer == METAL2 && s.net.as_deref() == Some("VBN")).unwrap().rect;
    let vss_rail = unit_site.shapes.iter().find(|s| s.layer == METAL2 && s.net.as_deref() == Some("VSS")).unwrap().rect;
    let top_bus = on_grid_at_least(array.y1 + 600, phase_y);
    let bottom_bus = on_grid_at_least(array.y0 - 1300, phase_y);
    let ring_inner = Rect::new(array.x0 - 1000, bottom_bus - 1000, array.x1 + 1000, top_bus + 1000);
    let ring_width = 4000;
    let ring_outer = ring_inner.grow(ring_width, ring_width);
    for column in 0..side {
        let x0 = column * pitch_x;
        let rail = |y0, y1| Rect::new(x0 + vbn_rail.x0, y0, x0 + vbn_rail.x1, y1);
        top.cell.shapes.push(Shape::on_net(METAL2, rail(array.y1, top_bus + 250), "VBN"));
        top.cell.shapes.push(Shape::on_net(METAL2, rail(bottom_bus - 250, array.y0), "VBN"));
        let centre = x0 + (vbn_rail.x0 + vbn_rail.x1) / 2;
        for y in [top_bus, bottom_bus] {
            top.cell.shapes.push(Shape::on_net(VIA2, Rect::centred(centre, y, VN_A_WIDTH, VN_A_WIDTH), "VBN"));
        }
        let vss = |y0, y1| Rect::new(x0 + vss_rail.x0, y0, x0 + vss_rail.x1, y1);
        top.cell.shapes.push(Shape::on_net(METAL2, vss(array.y1, ring_inner.y1 + 100), "VSS"));
        top.cell.shapes.push(Shape::on_net(METAL2, vss(ring_inner.y0 - 100, array.y0), "VSS"));
    }
    let bus_end = on_grid_at_least(array.x0 - 1400, phase_x) - GRID_PITCH;
    for y in [top_bus, bottom_bus] {
        let bus = Rect::new(bus_end - MN_PAD / 2, y - 150, array.x1, y + 150);
        top.cell.shapes.push(Shape::on_net(METAL3, bus, "VBN"));
        top.cell.shapes.push(Shape::on_net(METAL3, Rect::centred(bus_end, y, MN_PAD, MN_PAD), "VBN"));
        top.obstacles.push(Obstacle { level: 0, rect: Rect::new(bus_end + 600, y - 150, array.x1, y + 150) });
        top.terminals.entry("VBN".into()).or_default().push(Terminal { x: bus_end, y });
    }

    // VSS bands of the rows out to the ring at both sides
    let band = unit_site.shapes.iter().find(|s| s.layer == METAL1 && s.net.as_deref() == Some("VSS") && s.rect.width() == pitch_x).unwrap().rect;
    for row in 0..side {
        let y0 = row * pitch_y;
        top.cell.shapes.push(Shape::on_net(METAL1, Rect::new(ring_inner.x0 - 100, y0 + band.y0, array.x0, y0 + band.y1), "VSS"));
        top.cell.shapes.push(Shape::on_net(METAL1, Rect::new(array.x1, y0 + band.y0, ring_inner.x1 + 100, y0 + band.y1), "VSS"));
    }

    // guard ring: p+ diffusion with contacts under Metal1 and Metal2
    guard_ring(&mut top.cell.shapes, ring_inner, ring_width);
    // Metal3 over the ring too, on Via2 and open where the VBN buses cross it;
    // wide metal keeps Mn.e from the maze's wires
    let crossing: Vec<Rect> = top.cell.shapes.iter().filter(|s| s.layer == METAL3 && s.net.as_deref() != Some("VSS")).map(|s| s.rect).collect();
    for side in ring_sides(ring_outer, ring_width) {
        for piece in around(side, &crossing, RING_GAP) {
            top.cell.shapes.push(Shape::on_net(METAL3, piece, "VSS"));
            ring_vias(&mut top.cell.shapes, piece);
        }
        top.obstacles.push(Obstacle { level: 0, rect: side.grow(WIDE_MARGIN, WIDE_MARGIN) });
    }
    // The ring is fed only at the middles of its left and right sides, by two
    // straps of equal length from the VSS pin below it, so that the drop along
    // the ring is even about the centre in both x and y, as the pairs need.
    let feed = feed_straps(ring_outer);
    for strap in &feed {
        top.cell.shapes.push(Shape::on_net(METAL1, *strap, "VSS"));
        top.cell.shapes.push(Shape::on_net(METAL2, *strap, "VSS"));
    }
    let pin = feed[0];
    let vss_x = on_grid_at_least((array.x0 + array.x1) / 2, phase_x);
    let vss_y = on_grid_at_least(pin.y0 + 1000, phase_y);
    stack(&mut top.cell.shapes, "VSS", vss_x, vss_y, &[(METAL3, MN_PAD)], &[VIA2]);
    top.terminals.entry("VSS".into()).or_default().push(Terminal { x: vss_x, y: vss_y });
    top.cell.labels.push(Label { text: "VSS".into(), layer: METAL2_TEXT, at: Point { x: (array.x0 + array.x1) / 2, y: (pin.y0 + pin.y1) / 2 } });

    // switch columns: B right of the ring, A (mirrored) left of it
    let gap = 16_000;
    let reach = 6 * GRID_PITCH + MN_PAD;
    let frame_b = on_grid_at_least(ring_outer.x1 + gap + reach, phase_x);
    let frame_a = on_grid_at_most(ring_outer.x0 - gap - reach, phase_x);
    let mut order: Vec<Option<usize>> = (0..cells_count / 2).map(Some).collect();
    order.push(None);
    order.extend((cells_count / 2..cells_count).map(Some));
    let mut vref_straps: Vec<Rect> = Vec::new();
    for (channel, frame) in [(0usize, frame_a), (1usize, frame_b)] {
        let (unary, binary, sign) = if channel == 0 { (&unary_a, &binary_a, &sign_a) } else { (&column.unary, &column.binary, &column.sign) };
        let flip = if channel == 0 { -1 } else { 1 };
        let ch = CHANNELS[channel];
        let mut entries: Vec<(&ColumnCell, Vec<String>, String, Option<(String, String)>)> = Vec::new();
        entries.push((sign, vec![format!("S_{ch}"), format!("SB_{ch}"), "VDD".into(), "VSS".into()], format!("XSIGN_{ch}"), None));
        for slot in &order {
            match slot {
                Some(k) => {
                    let k = *k;
                    let connections = vec![
                        unary_source(channel, k, 0),
                        unary_source(channel, k, 1),
                        unary_switch(channel, k),
                        format!("OUTP_{ch}"),
                        format!("OUTN_{ch}"),
                        "DUMP".into(),
                        format!("T_{ch}[{k}]"),
                        format!("S_{ch}"),
                        format!("SB_{ch}"),
                        "VBC".into(),
                        "VDD".into(),
                        "VSS".into(),
                    ];
                    entries.push((unary, connections, format!("XU_{ch}{k}"), Some(("T".into(), format!("T_{ch}[{k}]")))));
                }
                None => {
                    for bit in (0..branches).rev() {
                        let node = branches - 1 - bit;
                        let (outp, outn) = if node == 0 { (format!("OUTP_{ch}"), format!("OUTN_{ch}")) } else { (format!("P{node}_{ch}"), format!("N{node}_{ch}")) };
                        let connections = vec![
                            binary_source(channel, bit),
                            binary_switch(channel, bit),
                            outp,
                            outn,
                            "DUMP".into(),
                            format!("B_{ch}[{bit}]"),
                            format!("S_{ch}"),
                            format!("SB_{ch}"),
                            "VBC".into(),
                            "VDD".into(),
                            "VSS".into(),
                        ];
                        entries.push((binary, connections, format!("XB_{ch}{bit}"), Some(("B".into(), format!("B_{ch}[{bit}]")))));
                    }
                }
            }
        }

        // stack the cells so that every lower channel sits on the routing grid
        let heights: Vec<(Coord, Coord, Coord)> = entries
            .iter()
            .map(|(c, ..)| {
                let b = bounding_box(&c.cell.shapes).unwrap();
                (b.y0, b.y1, lowest_track(&c.cell).unwrap())
            })
            .collect();
        let total: Coord = heights.iter().map(|(y0, y1, _)| y1 - y0 + GRID_PITCH).sum();
        let mut y = (array.y0 + array.y1) / 2 - total / 2;
        let mut placed: Vec<Coord> = Vec::new();
        for (y0, y1, track) in &heights {
            let mut origin_y = y - y0;
            origin_y += (phase_y - (origin_y + track)).rem_euclid(GRID_PITCH);
            placed.push(origin_y);
            y = origin_y + y1 + GRID_PITCH / 2;
        }
        let column_bottom = placed[0] + heights[0].0;
        let column_top = placed.last().unwrap() + heights.last().unwrap().1;

        for ((entry, connections, name, pin), origin_y) in entries.iter().zip(&placed) {
            let cell = &entry.cell;
            let at = Point { x: frame, y: *origin_y };
            top.cell.instances.push(Instance { name: name.clone(), cell: cell.name.clone(), connections: connections.clone(), at });
            let connection = |port: &str| connections[cell.ports.iter().position(|p| p == port).unwrap()].clone();

            // drops from the buses
            for (net, &bx) in BUS_NETS.iter().zip(&column.bus_x) {
                // a binary branch steers into its ladders, not onto the output buses
                let on_ladder = cell.name.starts_with(BIT_SWITCH) && matches!(*net, "OUTP" | "OUTN");
                if !cell.ports.iter().any(|p| p == net) || on_ladder {
                    continue;
                }
                let x = flip * bx;
                let track = track_any(cell, net, x).ok_or_else(|| Error::Design(format!("{}: no {net} track under its bus", cell.name)))?;
                let y = origin_y + (track.y0 + track.y1) / 2;
                top.cell.shapes.push(Shape::on_net(VIA2, Rect::centred(frame + x, y, VN_A_WIDTH, VN_A_WIDTH), &connection(net)));
            }
            if let Some((port, text)) = pin {
                let x = flip * column.pin_x;
                let track = track_any(cell, port, x).ok_or_else(|| Error::Design(format!("{}: no {port} track at its pin", cell.name)))?;
                top.cell.labels.push(Label { text: text.clone(), layer: METAL2_TEXT, at: Point { x: frame + x, y: origin_y + (track.y0 + track.y1) / 2 } });
            }
            if let Some(x_port) = cell.ports.iter().position(|p| p == "X") {
                let net = &connections[x_port];
                let track = cell.shapes.iter().find(|s| s.layer == METAL2 && s.net.as_deref() == Some("X")).unwrap().rect;
                top.cell.labels.push(Label { text: net.clone(), layer: METAL2_TEXT, at: Point { x: frame + track.centre().x, y: origin_y + track.centre().y } });
            }
            for (net, x) in &entry.accesses {
                let track = track_below(cell, net, *x).ok_or_else(|| Error::Design(format!("{}: no {net} track at its access", cell.name)))?;
                let (x, y) = top.node(frame + x, origin_y + (track.y0 + track.y1) / 2)?;
                let net = connection(net);
                stack(&mut top.cell.shapes, &net, x, y, &[(METAL3, MN_PAD)], &[VIA2]);
                top.terminals.entry(net).or_default().push(Terminal { x, y });
            }
            for shape in cell.shapes.iter().filter(|s| s.layer == METAL3) {
                top.obstacles.push(Obstacle { level: 0, rect: shape.rect.shifted(frame, *origin_y) });
            }
        }

        // buses, each with a maze terminal at its top end where it leaves the column;
        // the output buses rise further to their pins, where only the ladders' own straps join them
        let bus_top = on_grid_at_least(column_top + 800, phase_y);
        let pin_y = bus_top + PIN_RISE;
        for (net, &bx) in BUS_NETS.iter().zip(&column.bus_x) {
            let x = frame + flip * bx;
            let net_name = match *net {
                "S" | "SB" | "OUTP" | "OUTN" => format!("{net}_{ch}"),
                other => other.to_string(),
            };
            let output = matches!(*net, "OUTP" | "OUTN");
            let end = if output { pin_y } else { bus_top };
            let bus = Rect::new(x - BUS_WIDTH / 2, column_bottom, x + BUS_WIDTH / 2, end);
            top.cell.shapes.push(Shape::on_net(METAL3, bus, &net_name));
            top.cell.shapes.push(Shape::on_net(METAL3, Rect::centred(x, end, MN_PAD, MN_PAD), &net_name));
            let free = if output { -MN_PAD } else { 600 };
            top.obstacles.push(Obstacle { level: 0, rect: Rect::new(x - BUS_WIDTH / 2, column_bottom, x + BUS_WIDTH / 2, end - free) });
            if (x - phase_x).rem_euclid(GRID_PITCH) != 0 {
                return Err(Error::Design(format!("the {net_name} bus lies off the routing grid")));
            }
            match *net {
                "S" => top.cell.labels.push(Label { text: net_name.clone(), layer: METAL3_TEXT, at: Point { x, y: bus_top } }),
                "SB" | "OUTP" | "OUTN" => {}
                _ => top.terminals.entry(net_name.clone()).or_default().push(Terminal { x, y: bus_top }),
            }
            if output || (*net == "DUMP" && channel == 0) || (*net == "VDD" && channel == 0) {
                top.cell.labels.push(Label { text: net_name.clone(), layer: METAL3_TEXT, at: Point { x, y: end } });
            }
        }

        // the channel's two ladders above its column, each on the far side of its
        // own output bus, its output plate joined to the bus's pin by a strap
        let neck_top = pin_y + NECK;
        let tap_y = on_grid_at_least(neck_top + 2 * GRID_PITCH, phase_y);
        let access_y = tap_y + 2 * GRID_PITCH;
        let origin_y = access_y - ladder.accesses[0].1.y;
        for (k, output) in ["P", "N"].iter().enumerate() {
            let bus_x = frame + flip * column.bus_x[3 + k];
            let side = if k == 0 { -flip } else { flip };
            let x = if side < 0 {
                on_grid_at_most(bus_x + NECK / 2 - ladder.output.x1, phase_x)
            } else {
                on_grid_at_least(bus_x - NECK / 2 - ladder.output.x0, phase_x)
            };
            let head = format!("OUT{output}_{ch}");
            let connections = vec![head.clone(), format!("{output}1_{ch}"), format!("{output}2_{ch}"), format!("{output}3_{ch}"), "VREF".into(), "VSS".into()];
            top.cell.instances.push(Instance { name: format!("XL{output}_{ch}"), cell: LADDER.into(), connections: connections.clone(), at: Point { x, y: origin_y } });
            for (net, at) in &ladder.accesses {
                let (tx, ty) = top.node(x + at.x, origin_y + at.y)?;
                let port = ladder.cell.ports.iter().position(|p| p == net).ok_or_else(|| Error::Design(format!("ladder: no port {net}")))?;
                let net = connections[port].clone();
                stack(&mut top.cell.shapes, &net, tx, ty, &[(METAL3, MN_PAD)], &[VIA2]);
                top.terminals.entry(net).or_default().push(Terminal { x: tx, y: ty });
            }
            for shape in ladder.cell.shapes.iter().filter(|s| s.layer == METAL3) {
                top.obstacles.push(Obstacle { level: 0, rect: shape.rect.shifted(x, origin_y) });
            }
            vref_straps.push(ladder.vref.shifted(x, origin_y));

            output_connection(&mut top, &head, Point { x: bus_x, y: pin_y }, side, tap_y, ladder.output.shifted(x, origin_y))?;
        }
    }
    vref_feed(&mut top, &vref_straps)?;

    // bias strip below the ring, centred
    let sb = bounding_box(&strip.cell.shapes).unwrap();
    let strip_track = lowest_track(&strip.cell)?;
    let x = (array.x0 + array.x1) / 2 - sb.width() / 2 - sb.x0;
    let x = on_grid_at_most(x, phase_x);
    let mut origin_y = feed[0].y0 - 6000 - sb.y1;
    origin_y -= (origin_y + strip_track - phase_y).rem_euclid(GRID_PITCH);
    let connections: Vec<String> = strip.cell.ports.clone();
    top.cell.instances.push(Instance { name: "XBIAS".into(), cell: BIAS_STRIP.into(), connections: connections.clone(), at: Point { x, y: origin_y } });
    for (net, ax) in &strip.accesses {
        let track = track_below(&strip.cell, net, *ax).ok_or_else(|| Error::Design(format!("bias strip: no {net} track at its access")))?;
        let (tx, ty) = top.node(x + ax, origin_y + (track.y0 + track.y1) / 2)?;
        stack(&mut top.cell.shapes, net, tx, ty, &[(METAL3, MN_PAD)], &[VIA2]);
        if net == "IREF" {
            top.cell.labels.push(Label { text: net.clone(), layer: METAL3_TEXT, at: Point { x: tx, y: ty } });
        }
        top.terminals.entry(net.clone()).or_default().push(Terminal { x: tx, y: ty });
    }
    for shape in strip.cell.shapes.iter().filter(|s| s.layer == METAL3) {
        top.obstacles.push(Obstacle { level: 0, rect: shape.rect.shifted(x, origin_y) });
    }

    // the maze
    let mut all = bounding_box(&top.cell.shapes).unwrap();
    for (cell, instance) in top.cell.instances.iter().filter_map(|i| [&unit_site, &bias_site, &dummy_site, &unary_a.cell, &binary_a.cell, &sign_a.cell, &column.unary.cell, &column.binary.cell, &column.sign.cell, &ladder.cell, &strip.cell].into_iter().find(|c| c.name == i.cell).map(|c| (c, i))) {
        if let Some(b) = bounding_box(&cell.shapes) {
            all = all.union(&b.shifted(instance.at.x, instance.at.y));
        }
    }
    let margin = 3 * GRID_PITCH;
    let x0 = on_grid_at_least(all.x0 - margin, phase_x);
    let y0 = on_grid_at_least(all.y0 - margin, phase_y);
    let grid = Grid {
        x0,
        y0,
        pitch: GRID_PITCH,
        columns: ((all.x1 + margin - x0) / GRID_PITCH) as usize + 1,
        rows: ((all.y1 + margin - y0) / GRID_PITCH) as usize + 1,
    };
    let levels = [
        Level { metal: METAL3, direction: Direction::Vertical },
        Level { metal: METAL4, direction: Direction::Horizontal },
        Level { metal: METAL5, direction: Direction::Vertical },
    ];
    let mut nets: Vec<Net> = Vec::new();
    for (name, terminals) in &top.terminals {
        if terminals.len() < 2 {
            return Err(Error::Design(format!("net {name} has {} maze terminal", terminals.len())));
        }
        let terminals = terminals
            .iter()
            .map(|t| maze::Terminal { column: ((t.x - x0) / GRID_PITCH) as usize, row: ((t.y - y0) / GRID_PITCH) as usize, level: 0 })
            .collect();
        nets.push(Net { name: name.clone(), terminals });
    }
    let wires = maze::route(&grid, &levels, &[VIA3, VIA4], &nets, &top.obstacles)?;
    top.cell.shapes.extend(wires);

    let mut cells = vec![unit_site, bias_site, dummy_site];
    cells.extend([column.unary.cell, column.binary.cell, column.sign.cell, unary_a.cell, binary_a.cell, sign_a.cell, ladder.cell, strip.cell]);
    cells.push(top.cell);
    Ok(cells)
}

struct Terminal {
    x: Coord,
    y: Coord,
}

/// The output connection of a ladder: a strap of Metal3 from the ladder's
/// output plate down to a neck onto the pin at the top of its output bus,
/// the strap on the side of the bus given by `side` (-1 left, 1 right), and
/// a maze terminal beside it for the branch of bit 3.
fn output_connection(top: &mut Top, net: &str, pin: Point, side: Coord, tap_y: Coord, plate: Rect) -> Result<(), Error> {
    let neck_top = pin.y + NECK;
    let edge = pin.x - side * NECK / 2;
    let strap = Rect::new(edge, neck_top, edge + side * OUTPUT_END, plate.y1);
    if !strap.overlaps(&plate) || tap_y < neck_top + GRID_PITCH {
        return Err(Error::Design(format!("the {net} strap does not reach from its ladder to its pin")));
    }
    let neck = Rect::new(pin.x - NECK / 2, pin.y - MN_PAD / 2, pin.x + NECK / 2, neck_top + NECK / 2);
    let (phase_x, _) = top.grid_phase;
    let tx = if side < 0 { on_grid_at_most(strap.x0 - TAP_SPACE, phase_x) } else { on_grid_at_least(strap.x1 + TAP_SPACE, phase_x) };
    let (tx, ty) = top.node(tx, tap_y)?;
    let stub = Rect::new(tx, ty - BUS_WIDTH / 2, if side < 0 { strap.x0 } else { strap.x1 }, ty + BUS_WIDTH / 2);
    for rect in [strap, neck, stub, Rect::centred(tx, ty, MN_PAD, MN_PAD)] {
        top.cell.shapes.push(Shape::on_net(METAL3, rect, net));
    }
    top.terminals.entry(net.to_string()).or_default().push(Terminal { x: tx, y: ty });
    // the maze keeps off all of it but the stub's end at the terminal
    let held = if side < 0 { Rect::new(stub.x0 + 600, stub.y0, stub.x1, stub.y1) } else { Rect::new(stub.x0, stub.y0, stub.x1 - 600, stub.y1) };
    for rect in [strap.grow(WIDE_MARGIN, WIDE_MARGIN), neck, held] {
        top.obstacles.push(Obstacle { level: 0, rect });
    }
    Ok(())
}

/// VREF: one bus over the ladders with its pin in the middle, and a strap of
/// its own from it down into each ladder's VREF strap.
fn vref_feed(top: &mut Top, straps: &[Rect]) -> Result<(), Error> {
    let (Some(y0), Some(x0), Some(x1)) = (straps.iter().map(|r| r.y1).max(), straps.iter().map(|r| r.x0).min(), straps.iter().map(|r| r.x1).max()) else {
        return Err(Error::Design("the matrix has no ladders to feed with VREF".into()));
    };
    let bus = Rect::new(x0, y0, x1, y0 + VREF_BUS_HEIGHT);
    let mut shapes = vec![bus];
    shapes.extend(straps.iter().map(|r| Rect::new(r.x0, r.y0, r.x1, bus.y0 + VREF_BUS_HEIGHT / 2)));
    for rect in shapes {
        top.cell.shapes.push(Shape::on_net(METAL3, rect, "VREF"));
        top.obstacles.push(Obstacle { level: 0, rect: rect.grow(WIDE_MARGIN, WIDE_MARGIN) });
    }
    top.cell.labels.push(Label { text: "VREF".into(), layer: METAL3_TEXT, at: bus.centre() });
    Ok(())
}

/// The four sides of a ring of `width` inside `outer`, abutting at the corners.
fn ring_sides(outer: Rect, width: Coord) -> [Rect; 4] {
    let inner = outer.grow(-width, -width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// Width of the VSS straps that feed the guard ring, and their space to it.
const FEED_WIDTH: Coord = 6000;
const FEED_SPACE: Coord = 3000;

/// The straps from the VSS pin to the middles of the ring's sides: the pin's
/// strap below the ring first, then the two that rise beside the ring, then
/// the two that enter its sides.
fn feed_straps(ring: Rect) -> [Rect; 5] {
    let (left, right) = (ring.x0 - FEED_SPACE - FEED_WIDTH, ring.x1 + FEED_SPACE + FEED_WIDTH);
    let bottom = ring.y0 - FEED_SPACE - FEED_WIDTH;
    let middle = (ring.y0 + ring.y1) / 2;
    [
        Rect::new(left, bottom, right, ring.y0 - FEED_SPACE),
        Rect::new(left, bottom, left + FEED_WIDTH, middle + FEED_WIDTH / 2),
        Rect::new(right - FEED_WIDTH, bottom, right, middle + FEED_WIDTH / 2),
        Rect::new(left, middle - FEED_WIDTH / 2, ring.x0 + 500, middle + FEED_WIDTH / 2),
        Rect::new(ring.x1 - 500, middle - FEED_WIDTH / 2, right, middle + FEED_WIDTH / 2),
    ]
}

/// Width of the guard ring's diffusion, in the middle of its metal.
const RING_ACTIV: Coord = 1000;
/// Space from the ring's Metal3 to another net's Metal3 that crosses the ring.
const RING_GAP: Coord = 600;
/// Pitch of the Via2 row down the middle of the ring's Metal3.
const RING_VIA_PITCH: Coord = 1440;

/// The pieces of a ring side left along its length once every rectangle in
/// `blocks` that overlaps it is cut out with `gap` round it.
fn around(side: Rect, blocks: &[Rect], gap: Coord) -> Vec<Rect> {
    let along_x = side.width() >= side.height();
    let (start, end) = if along_x { (side.x0, side.x1) } else { (side.y0, side.y1) };
    let mut cuts: Vec<(Coord, Coord)> = blocks
        .iter()
        .filter(|b| b.overlaps(&side.grow(gap, gap)))
        .map(|b| if along_x { (b.x0 - gap, b.x1 + gap) } else { (b.y0 - gap, b.y1 + gap) })
        .collect();
    cuts.sort();
    let mut pieces = Vec::new();
    let mut from = start;
    for (a, b) in cuts {
        if a > from {
            pieces.push((from, a.min(end)));
        }
        from = from.max(b);
    }
    if from < end {
        pieces.push((from, end));
    }
    pieces
        .into_iter()
        .filter(|(a, b)| b > a)
        .map(|(a, b)| if along_x { Rect::new(a, side.y0, b, side.y1) } else { Rect::new(side.x0, a, side.x1, b) })
        .collect()
}

/// A row of Via2 down the middle of a piece of the ring's Metal3.
fn ring_vias(shapes: &mut Vec<Shape>, piece: Rect) {
    let along_x = piece.width() >= piece.height();
    let (start, end, middle) = if along_x { (piece.x0, piece.x1, piece.centre().y) } else { (piece.y0, piece.y1, piece.centre().x) };
    let room = end - start - 2 * RING_GAP - VN_A_WIDTH;
    if room < 0 {
        return;
    }
    let count = room / RING_VIA_PITCH + 1;
    let first = (start + end) / 2 - (count - 1) * RING_VIA_PITCH / 2;
    for k in 0..count {
        let at = first + k * RING_VIA_PITCH;
        let (x, y) = if along_x { (at, middle) } else { (middle, at) };
        shapes.push(Shape::on_net(VIA2, Rect::centred(x, y, VN_A_WIDTH, VN_A_WIDTH), "VSS"));
    }
}

fn guard_ring(shapes: &mut Vec<Shape>, inner: Rect, width: Coord) {
    let outer = inner.grow(width, width);
    let metal = ring_sides(outer, width);
    let inset = (width - RING_ACTIV) / 2;
    let activ_outer = outer.grow(-inset, -inset);
    let activ = ring_sides(activ_outer, RING_ACTIV);
    for r in metal {
        shapes.push(Shape::on_net(METAL1, r, "VSS"));
        shapes.push(Shape::on_net(METAL2, r, "VSS"));
    }
    for r in activ {
        shapes.push(Shape::on_net(ACTIV, r, "VSS"));
        shapes.push(Shape::new(PSD, r.grow(PSD_C1_PACTIV_IN_PWELL, PSD_C1_PACTIV_IN_PWELL)));
        shapes.push(Shape::new(SUBSTRATE, r));
    }
    // one row of contacts and one of Via1 down the middle of the diffusion
    let middle = activ_outer.grow(-RING_ACTIV / 2, -RING_ACTIV / 2);
    let pitch = CNT_A_WIDTH + CNT_B_SPACE + 20;
    let mut along = |x0: Coord, y0: Coord, x1: Coord, y1: Coord| {
        let (dx, dy) = if y0 == y1 { (1, 0) } else { (0, 1) };
        let length = (x1 - x0).max(y1 - y0);
        let count = length / pitch;
        for k in 0..count {
            let (x, y) = (x0 + dx * (k * pitch + pitch / 2), y0 + dy * (k * pitch + pitch / 2));
            shapes.push(Shape::on_net(CONT, Rect::centred(x, y, CNT_A_WIDTH, CNT_A_WIDTH), "VSS"));
        }
        let via_pitch = 2 * pitch;
        for k in 0..length / via_pitch {
            let (x, y) = (x0 + dx * (k * via_pitch + via_pitch / 2), y0 + dy * (k * via_pitch + via_pitch / 2));
            shapes.push(Shape::on_net(VIA1, Rect::centred(x, y, V1_A_WIDTH, V1_A_WIDTH), "VSS"));
        }
    };
    let (a, b) = (middle.x0, middle.x1);
    let (c, d) = (middle.y0, middle.y1);
    along(a + 400, c, b - 400, c);
    along(a + 400, d, b - 400, d);
    along(a, c + 400, a, d - 400);
    along(b, c + 400, b, d - 400);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Library;

    #[test]
    fn names_carry_channel_cell_and_pair() {
        assert_eq!(unary_source(1, 12, 0), "SRC_B12_0");
        assert_eq!(binary_source(0, 3), "SRC_A_B3");
        assert_eq!(unary_switch(0, 62), "X_A62");
        assert_eq!(binary_switch(1, 0), "X_B_B0");
    }

    /// The parts of the headroom probe around a unit of the sized geometry.
    fn sizes() -> Sizes {
        let mut sizes = crate::cells::dac_cell::PROBE_SIZES;
        sizes.unit = crate::cells::Geometry { w_nm: 1120, l_nm: 10_000, fingers: 1, stack: 2 };
        sizes
    }

    fn feol(cell: &Cell) -> Vec<(Layer, Rect)> {
        let mut shapes: Vec<(Layer, Rect)> =
            cell.shapes.iter().filter(|s| [ACTIV, GATPOLY, CONT, PSD].contains(&s.layer)).map(|s| (s.layer, s.rect)).collect();
        shapes.sort_by_key(|(layer, rect)| (layer.number, *rect));
        shapes
    }

    #[test]
    fn every_site_draws_the_same_device_and_rails() {
        let sites: Vec<Cell> = [SiteKind::Unit, SiteKind::Bias, SiteKind::Dummy].into_iter().map(|k| site(&sizes(), k).unwrap()).collect();
        assert_eq!(feol(&sites[0]), feol(&sites[1]));
        assert_eq!(feol(&sites[0]), feol(&sites[2]));
        let pitch = site_plan(sizes().unit).unwrap().pitch;
        let rails = |cell: &Cell| -> Vec<Rect> { cell.shapes.iter().filter(|s| s.layer == METAL2 && s.rect.height() == pitch.1).map(|s| s.rect).collect() };
        assert_eq!(rails(&sites[0]).len(), 2);
        assert_eq!(rails(&sites[0]), rails(&sites[2]));
        for cell in &sites {
            let bounds = bounding_box(&cell.shapes).unwrap();
            assert!(Rect::new(0, 0, pitch.0, pitch.1).contains(&bounds), "{} reaches beyond its pitch: {bounds:?}", cell.name);
        }
    }

    #[test]
    fn the_site_follows_its_unit_on_the_routing_grid() {
        let plan = site_plan(sizes().unit).unwrap();
        assert_eq!(plan, SitePlan { pitch: (2800, 22_400), drain_pickup: Point { x: 2520, y: 22_010 }, gate_pickup: Point { x: 2520, y: 11_370 } });
        let probe = site_plan(crate::cells::dac_cell::PROBE_SIZES.unit).unwrap();
        for plan in [plan, probe] {
            assert_eq!((plan.pitch.0 % GRID_PITCH, plan.pitch.1 % GRID_PITCH), (0, 0));
            assert_eq!(plan.drain_pickup.x, plan.gate_pickup.x);
            assert_eq!((plan.drain_pickup.y - plan.gate_pickup.y) % GRID_PITCH, 0);
            assert!(plan.drain_pickup.x + MN_PAD / 2 <= plan.pitch.0 && plan.drain_pickup.y + MN_PAD / 2 <= plan.pitch.1);
        }
        // the probe unit is 1.5 um wide and one device of 8 um long
        assert_eq!(probe.pitch, (3360, 10_640));
    }

    #[test]
    fn a_unit_too_narrow_for_its_rails_is_refused() {
        let mut narrow = sizes();
        narrow.unit.w_nm = 500;
        let err = site(&narrow, SiteKind::Unit).unwrap_err().to_string();
        assert!(err.contains("no room for the VSS rail"), "{err}");
        narrow.unit.w_nm = 540;
        assert!(site(&narrow, SiteKind::Dummy).is_ok());
    }

    /// The dac11 matrix of the probe's parts, with its placement.
    fn dac11_matrix() -> (Placement, Vec<Cell>) {
        let seg = Segmentation::new(6, 4).unwrap();
        let pitch = crate::placement::Pitch::from_nm(site_plan(sizes().unit).unwrap().pitch);
        let placement = Placement::new(&seg, 2, crate::cells::dac_bias::UNITS, pitch).unwrap();
        let cells = describe(&sizes(), &seg, &placement).unwrap();
        (placement, cells)
    }

    #[test]
    fn every_pair_runs_from_two_opposite_sites_to_one_cascode() {
        let (placement, cells) = dac11_matrix();
        let top = cells.last().unwrap();
        assert_eq!(top.name, NAME);
        let count = |cell: &str| top.instances.iter().filter(|i| i.cell == cell).count();
        assert_eq!((count(SITE), count(BIAS_SITE), count(DUMMY_SITE)), (520, 4, 101));
        assert_eq!(count("dac_switch") + count("dac_switch_a"), 126);
        assert_eq!(count("dac_switch_bit") + count("dac_switch_bit_a"), 8);
        assert_eq!(count(LADDER), 4);

        let pitch = site_plan(sizes().unit).unwrap().pitch;
        let centre = Point { x: placement.side() as Coord * pitch.0, y: placement.side() as Coord * pitch.1 };
        let mut sites: BTreeMap<&str, Vec<Point>> = BTreeMap::new();
        let mut cascodes: BTreeMap<&str, usize> = BTreeMap::new();
        for instance in &top.instances {
            if instance.cell == SITE || instance.cell == BIAS_SITE {
                sites.entry(instance.connections[0].as_str()).or_default().push(instance.at);
            } else if instance.cell.starts_with(SWITCH) {
                for net in instance.connections.iter().filter(|n| n.starts_with("SRC_")) {
                    *cascodes.entry(net.as_str()).or_default() += 1;
                }
            }
        }
        assert_eq!(sites.len(), 2 * (2 * 63 + 4) + 2);
        for (net, points) in &sites {
            assert_eq!(points.len(), 2, "{net}");
            // origins at p and -p: their sum is the far corner of the lattice less one pitch
            let sum = Point { x: points[0].x + points[1].x + pitch.0, y: points[0].y + points[1].y + pitch.1 };
            assert_eq!(sum, centre, "{net} is not point-symmetric");
            if net.starts_with("SRC_") {
                assert_eq!(cascodes.get(net), Some(&1), "{net}");
            }
        }
        assert!(Library::default().add(top.clone()).is_ok());
    }

    #[test]
    fn each_ladder_meets_its_output_bus_only_at_the_pin() {
        let (_, cells) = dac11_matrix();
        let top = cells.last().unwrap();
        for port in &top.ports {
            assert_eq!(top.labels.iter().filter(|l| &l.text == port).count(), 1, "{port}");
        }
        let metal3 = |net: &str| -> Vec<Rect> { top.shapes.iter().filter(|s| s.layer == METAL3 && s.net.as_deref() == Some(net)).map(|s| s.rect).collect() };
        for net in ["OUTP_A", "OUTN_A", "OUTP_B", "OUTN_B"] {
            let pin = top.labels.iter().find(|l| l.text == net).unwrap().at;
            let pad = Rect::centred(pin.x, pin.y, MN_PAD, MN_PAD);
            let shapes = metal3(net);
            let bus = *shapes.iter().find(|r| r.width() == BUS_WIDTH && r.y1 == pin.y).unwrap();
            let touching: Vec<&Rect> = shapes.iter().filter(|r| **r != bus && **r != pad && r.overlaps(&bus.grow(1, 1))).collect();
            assert_eq!(touching.len(), 1, "{net}: {touching:?}");
            let neck = touching[0];
            assert!(pad.contains(&Rect::new(bus.x0.max(neck.x0), bus.y0.max(neck.y0), bus.x1.min(neck.x1), bus.y1.min(neck.y1))), "{net}");
        }
        let vref = top.labels.iter().find(|l| l.text == "VREF").unwrap().at;
        let feed = metal3("VREF");
        let bus = feed.iter().find(|r| r.contains(&Rect::centred(vref.x, vref.y, 2, 2)) && r.height() == VREF_BUS_HEIGHT).unwrap();
        assert_eq!(feed.iter().filter(|r| *r != bus && r.overlaps(bus)).count(), 4);

        // the ring's Metal3 sits on Via2 and meets no other net's Metal3
        let ring: Vec<Rect> = metal3("VSS").into_iter().filter(|r| r.width().min(r.height()) == 4000).collect();
        assert!(ring.len() >= 4);
        let vias = top.shapes.iter().filter(|s| s.layer == VIA2 && ring.iter().any(|r| r.contains(&s.rect))).count();
        assert!(vias > 100, "{vias}");
        for shape in top.shapes.iter().filter(|s| s.layer == METAL3 && s.net.as_deref() != Some("VSS")) {
            assert!(!ring.iter().any(|r| r.overlaps(&shape.rect)), "{:?} on {:?} touches the ring", shape.rect, shape.net);
        }
    }

    #[test]
    fn a_ring_side_opens_round_every_crossing_metal() {
        let side = Rect::new(0, 0, 4000, 100_000);
        let crossings = [Rect::new(-2000, 50_000, 9000, 50_300), Rect::new(-2000, 20_000, 1000, 20_300), Rect::new(6000, 0, 7000, 100_000)];
        assert_eq!(around(side, &crossings, 600), [Rect::new(0, 0, 4000, 19_400), Rect::new(0, 20_900, 4000, 49_400), Rect::new(0, 50_900, 4000, 100_000)]);
        // the same cuts in the other order, and one at the end
        let reversed = [crossings[1], crossings[0], Rect::new(-100, 99_000, 100, 101_000)];
        assert_eq!(around(side, &reversed, 600), [Rect::new(0, 0, 4000, 19_400), Rect::new(0, 20_900, 4000, 49_400), Rect::new(0, 50_900, 4000, 98_400)]);
        let along = Rect::new(0, 0, 100_000, 4000);
        assert_eq!(around(along, &[Rect::new(10_000, -500, 10_300, 500)], 600), [Rect::new(0, 0, 9400, 4000), Rect::new(10_900, 0, 100_000, 4000)]);
        assert!(around(side, &[Rect::new(-1, -1, 4001, 100_001)], 600).is_empty());
    }

    #[test]
    fn the_ring_vias_run_down_the_middle_of_each_piece() {
        let mut shapes = Vec::new();
        ring_vias(&mut shapes, Rect::new(0, 0, 4000, 20_000));
        assert!(shapes.len() >= 13, "{}", shapes.len());
        for shape in &shapes {
            assert_eq!(shape.layer, VIA2);
            assert_eq!(shape.rect.centre().x, 2000);
            assert!(shape.rect.y0 >= RING_GAP && shape.rect.y1 <= 20_000 - RING_GAP, "{:?}", shape.rect);
        }
        let mut none = Vec::new();
        ring_vias(&mut none, Rect::new(0, 0, 1300, 1000));
        assert!(none.is_empty());
        ring_vias(&mut none, Rect::new(0, 0, 1400, 1000));
        assert_eq!(none.len(), 1);
    }

    #[test]
    fn the_ports_follow_the_pin_table() {
        let seg = Segmentation::new(6, 4).unwrap();
        let ports = ports(&seg);
        assert_eq!(ports.len(), 63 * 2 + 4 * 2 + 11);
        assert_eq!(ports[0], "T_A[0]");
        assert_eq!(ports[126], "B_A[0]");
        assert_eq!(ports.last().unwrap(), "VSS");
    }
}

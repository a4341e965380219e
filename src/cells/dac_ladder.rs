//! The R-2R ladder of one output as the matrix draws it: the fifteen unit
//! rppd of `dac_binary::ladder` upright in one row, a dummy at each end and a
//! substrate tie left of the row.
//!
//! Each 2R shunt is its two units side by side, joined at their lower heads,
//! so that every shunt's VREF head lies at the top. Those heads rise on
//! Metal1 into the VREF strap above the row, which carries Via1 and Via2
//! along its whole length up to Metal3, where the top level feeds it from
//! above. The output node (the upper heads of RPH0A and RPS1) sits below the
//! strap under a via array to the output plate, a Metal3 band across the
//! whole row from which the output connection leaves at either end. Each of
//! nodes 1 to 3 joins its series unit's lower head to its shunt's upper head
//! by Metal2 in the gap between two bodies, with a Via1 array at each end, and
//! leaves below the row for the maze.

use crate::cells::dac_binary::{ladder, ladder_node};
use crate::cells::{Cell, Device, DeviceKind, Resistor};
use crate::kit::layers::*;
use crate::kit::rules::*;
use crate::kit::Layer;
use crate::layout::{rppd, tap, Coord, Point, Rect, Shape};
use crate::Error;

pub const NAME: &str = "dac_ladder";
pub const PORTS: [&str; 6] = ["OUTP", "P1", "P2", "P3", "VREF", "VSS"];

/// Width of the output plate's ends, where the output connection leaves.
pub const OUTPUT_END: Coord = 3000;
/// Height of the output node's Metal1 and of the output plate over it.
const NODE_HEIGHT: Coord = 2000;
/// Height of the VREF strap.
const STRAP_HEIGHT: Coord = 1200;
/// Space between wide metals of two nets (Mn.e with margin).
const WIDE_SPACE: Coord = 300;
/// Side of a Via1 or Via2 landing.
const LANDING: Coord = 300;
/// Metal2 that joins a node's lower head to its upper ones, in the gap between two bodies.
const CROSSING: Coord = 400;
/// Metal1 under a node's lower head that holds its cut array.
const FOOT_WIDTH: Coord = 1260;
const FOOT_HEIGHT: Coord = 1200;
/// Metal1 that ties a dummy's lower head to its upper one, outside the row.
const LINK: Coord = 300;
/// The maze accesses lie this far below the lower heads.
const ACCESS_DROP: Coord = WIDE_SPACE + FOOT_HEIGHT + 600;
/// Via cut pitch of an array: V1.b1 and Vn.b1 across, V1.b and Vn.b along.
const CUT_PITCH: (Coord, Coord) = (V1_A_WIDTH + 290, V1_A_WIDTH + V1_B_SPACE);

/// The drawn ladder and what the top level connects to it, in cell coordinates.
#[derive(Clone, Debug)]
pub struct Ladder {
    pub cell: Cell,
    /// maze accesses of P1, P2, P3 and VSS below the row, each on Metal2 under
    /// the Via2 and Metal3 pad that the top level draws; x are whole multiples
    /// of the routing pitch, y is one height
    pub accesses: Vec<(String, Point)>,
    /// Metal3 of the VREF strap
    pub vref: Rect,
    /// Metal3 of the output plate; its ends reach `OUTPUT_END` beyond the row
    pub output: Rect,
}

/// Left-to-right order of the units: the termination, then every node from
/// the last one down with its shunt and its series unit, the output node's
/// shunt at the right end.
pub fn order(output: &str, nodes: usize) -> Vec<String> {
    let mut names = vec![format!("R{output}D0"), format!("R{output}TB"), format!("R{output}TA")];
    for node in (1..nodes).rev() {
        names.extend([format!("R{output}H{node}A"), format!("R{output}H{node}B"), format!("R{output}S{node}")]);
    }
    names.extend([format!("R{output}H0A"), format!("R{output}H0B"), format!("R{output}D1")]);
    names
}

/// Cuts of `via` filling `area` with the endcap enclosure on every side.
pub fn cuts(shapes: &mut Vec<Shape>, via: Layer, net: &str, area: Rect) {
    let inner = area.grow(-V1_C1_M1_ENDCAP, -V1_C1_M1_ENDCAP);
    let count = |length: Coord, pitch: Coord| if length < V1_A_WIDTH { 0 } else { (length - V1_A_WIDTH) / pitch + 1 };
    let (columns, rows) = (count(inner.width(), CUT_PITCH.0), count(inner.height(), CUT_PITCH.1));
    let x0 = inner.x0 + (inner.width() - (columns - 1) * CUT_PITCH.0 - V1_A_WIDTH) / 2;
    let y0 = inner.y0 + (inner.height() - (rows - 1) * CUT_PITCH.1 - V1_A_WIDTH) / 2;
    for column in 0..columns {
        for row in 0..rows {
            let (x, y) = (x0 + column * CUT_PITCH.0, y0 + row * CUT_PITCH.1);
            shapes.push(Shape::on_net(via, Rect::new(x, y, x + V1_A_WIDTH, y + V1_A_WIDTH), net));
        }
    }
}

fn landing(shapes: &mut Vec<Shape>, net: &str, at: Point) {
    shapes.push(Shape::on_net(METAL2, Rect::centred(at.x, at.y, LANDING, LANDING), net));
    shapes.push(Shape::on_net(VIA1, Rect::centred(at.x, at.y, V1_A_WIDTH, V1_A_WIDTH), net));
}

/// Upper and lower head metal of a unit drawn with its body at x.
struct Unit {
    top: String,
    bottom: String,
    upper: Rect,
    lower: Rect,
}

pub fn draw(unit: Resistor, nodes: usize, pitch: Coord) -> Result<Ladder, Error> {
    let mut cell = Cell::new(NAME, &PORTS);
    let mut devices = ladder("P", unit, nodes);
    // every VREF head at the top
    for device in &mut devices {
        if device.terminals[1] == "VREF" {
            device.terminals.swap(0, 1);
        }
    }

    // units
    let spacing = unit.w_nm + 2 * rppd::SIDE_ENCLOSURE;
    let mut units: Vec<Unit> = Vec::new();
    for (k, name) in order("P", nodes).iter().enumerate() {
        let device = devices.iter().find(|d| &d.name == name).ok_or_else(|| Error::Design(format!("ladder: no unit {name}")))?;
        let x = k as Coord * spacing;
        let drawing = rppd::draw(device)?;
        cell.shapes.extend(drawing.shapes.into_iter().map(|mut s| {
            s.rect = s.rect.shifted(x, 0);
            s
        }));
        let head = |side: usize| {
            let access = &drawing.accesses[side];
            let (cx, edge) = (access.x + x, access.y);
            let y0 = if side == 0 { edge - rppd::HEAD_METAL.1 } else { edge };
            Rect::new(cx - rppd::HEAD_METAL.0 / 2, y0, cx + rppd::HEAD_METAL.0 / 2, y0 + rppd::HEAD_METAL.1)
        };
        units.push(Unit { top: device.terminals[0].clone(), bottom: device.terminals[1].clone(), upper: head(0), lower: head(1) });
    }
    cell.devices.extend(devices);
    let outline_right = (units.len() as Coord - 1) * spacing + unit.w_nm + rppd::SIDE_ENCLOSURE;
    let outline_left = -rppd::SIDE_ENCLOSURE;
    let upper = units[0].upper;
    let lower = units[0].lower;
    let node_top = upper.y0 + NODE_HEIGHT;
    let strap = Rect::new(outline_left - WIDE_SPACE - LINK, node_top + WIDE_SPACE, outline_right + WIDE_SPACE + LINK, node_top + WIDE_SPACE + STRAP_HEIGHT);

    // neighbours with one net on a side share a Metal1 bar; a node's bar at
    // the top reaches up to the output plate, room for a cut array
    let output = ladder_node("P", 0);
    for pair in units.windows(2) {
        if pair[0].top == pair[1].top && pair[0].top != "VREF" {
            cell.shapes.push(Shape::on_net(METAL1, Rect::new(pair[0].upper.x0, pair[0].upper.y0, pair[1].upper.x1, node_top), &pair[0].top));
        }
        if pair[0].bottom == pair[1].bottom && pair[0].bottom != "VREF" {
            cell.shapes.push(Shape::on_net(METAL1, Rect::new(pair[0].lower.x0, pair[0].lower.y0, pair[1].lower.x1, pair[0].lower.y1), &pair[0].bottom));
        }
    }

    // VREF heads up into the strap, the dummies' lower heads round the ends
    for u in units.iter().filter(|u| u.top == "VREF") {
        cell.shapes.push(Shape::on_net(METAL1, Rect::new(u.upper.x0, u.upper.y0, u.upper.x1, strap.y1), "VREF"));
    }
    let (first, last) = (&units[0], &units[units.len() - 1]);
    for (u, x0, x1) in [(first, strap.x0, strap.x0 + LINK), (last, strap.x1 - LINK, strap.x1)] {
        if u.bottom != "VREF" {
            return Err(Error::Design(format!("ladder: the end unit's lower head is on {}, not VREF", u.bottom)));
        }
        cell.shapes.push(Shape::on_net(METAL1, Rect::new(x0, u.lower.y0, x1, strap.y1), "VREF"));
        cell.shapes.push(Shape::on_net(METAL1, Rect::new(x0.min(u.lower.x0), u.lower.y0, x1.max(u.lower.x1), u.lower.y1), "VREF"));
    }
    for layer in [METAL1, METAL2, METAL3] {
        cell.shapes.push(Shape::on_net(layer, strap, "VREF"));
    }
    cuts(&mut cell.shapes, VIA1, "VREF", strap);
    cuts(&mut cell.shapes, VIA2, "VREF", strap);

    // output node: Via1 over its Metal1, Metal2 to the right end, Via2 to the plate
    let heads: Vec<&Unit> = units.iter().filter(|u| u.top == output).collect();
    let (Some(left), Some(right)) = (heads.first(), heads.last()) else {
        return Err(Error::Design("ladder: no unit on the output node".into()));
    };
    let node = Rect::new(left.upper.x0, left.upper.y0, right.upper.x1, node_top);
    cuts(&mut cell.shapes, VIA1, &output, node);
    let plate = Rect::new(strap.x0 - WIDE_SPACE - OUTPUT_END, node.y0, strap.x1 + WIDE_SPACE + OUTPUT_END, node_top);
    let lower_plate = Rect::new(node.x0, node.y0, plate.x1, node_top);
    cell.shapes.push(Shape::on_net(METAL2, lower_plate, &output));
    cuts(&mut cell.shapes, VIA2, &output, lower_plate);
    cell.shapes.push(Shape::on_net(METAL3, plate, &output));

    // nodes 1 up: from a foot under the series unit's lower head, past the
    // shunt, to the node's bar at the top; the branch comes in at the foot
    let access_y = lower.y0 - ACCESS_DROP;
    let foot_top = lower.y0 - WIDE_SPACE;
    let mut accesses = Vec::new();
    for node in 1..nodes {
        let net = ladder_node("P", node);
        let shunt = units.iter().position(|u| u.top == net && u.bottom != net && u.bottom != "VREF" && u.bottom.starts_with("PH"));
        let series = units.iter().position(|u| u.bottom == net);
        let (Some(shunt), Some(series)) = (shunt, series) else {
            return Err(Error::Design(format!("ladder: node {net} has no shunt head above or no series head below")));
        };
        if series != shunt + 2 {
            return Err(Error::Design(format!("ladder: the series unit of node {net} does not stand two places right of its shunt")));
        }
        let gap = units[shunt].upper.x1 + (units[shunt + 1].upper.x0 - units[shunt].upper.x1) / 2;
        let bar = Rect::new(units[shunt - 1].upper.x0, units[shunt].upper.y0, units[shunt].upper.x1, node_top);
        if units[shunt - 1].top != net {
            return Err(Error::Design(format!("ladder: node {net} has one upper head only")));
        }
        let head = units[series].lower;
        let below = head.centre();
        let foot = Rect::new(below.x - FOOT_WIDTH / 2, foot_top - FOOT_HEIGHT, below.x + FOOT_WIDTH / 2, foot_top);
        cell.shapes.push(Shape::on_net(METAL1, Rect::new(head.x0, foot_top, head.x1, head.y0 + 1), &net));
        cell.shapes.push(Shape::on_net(METAL1, foot, &net));
        cuts(&mut cell.shapes, VIA1, &net, bar);
        cuts(&mut cell.shapes, VIA1, &net, foot);
        cell.shapes.push(Shape::on_net(METAL2, Rect::new(bar.x0, bar.y0, gap + CROSSING / 2, bar.y1), &net));
        cell.shapes.push(Shape::on_net(METAL2, Rect::new(gap - CROSSING / 2, foot.y0, gap + CROSSING / 2, bar.y1), &net));
        cell.shapes.push(Shape::on_net(METAL2, Rect::new(gap - CROSSING / 2, foot.y0, foot.x1, foot.y1), &net));
        let x = (below.x + pitch / 2).div_euclid(pitch) * pitch;
        drop_to(&mut cell.shapes, &net, below, Point { x, y: access_y });
        accesses.push((net, Point { x, y: access_y }));
    }

    // substrate tie left of the row, its access right of it clear of the plate's end
    let tie = Device::tap("TIE", DeviceKind::SubstrateTap, "VSS");
    let drawing = tap::draw(&tie)?;
    let dx = outline_left - crate::layout::row::GROUP_GAP - drawing.activ.x1;
    let tie_centre = drawing.activ.shifted(dx, 0).centre();
    cell.shapes.extend(drawing.shapes.into_iter().map(|mut s| {
        s.rect = s.rect.shifted(dx, 0);
        s
    }));
    cell.devices.push(tie);
    landing(&mut cell.shapes, "VSS", tie_centre);
    let x = (strap.x0 + pitch + pitch - 1).div_euclid(pitch) * pitch;
    drop_to(&mut cell.shapes, "VSS", tie_centre, Point { x, y: access_y });
    accesses.push(("VSS".to_string(), Point { x, y: access_y }));
    Ok(Ladder { cell, accesses, vref: strap, output: plate })
}

/// Metal2 straight down from `from`, then across to `to`.
fn drop_to(shapes: &mut Vec<Shape>, net: &str, from: Point, to: Point) {
    shapes.push(Shape::on_net(METAL2, Rect::new(from.x - LANDING / 2, to.y - LANDING / 2, from.x + LANDING / 2, from.y), net));
    shapes.push(Shape::on_net(METAL2, Rect::new(from.x.min(to.x) - LANDING / 2, to.y - LANDING / 2, from.x.max(to.x) + LANDING / 2, to.y + LANDING / 2), net));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::dac_binary::BRANCHES;

    const UNIT: Resistor = Resistor { w_nm: 500, l_nm: 20_880 };

    fn drawn() -> Ladder {
        draw(UNIT, BRANCHES, 560).unwrap()
    }

    #[test]
    fn every_shunt_has_its_vref_head_at_the_top() {
        let ladder = drawn();
        let resistors: Vec<&Device> = ladder.cell.devices.iter().filter(|d| d.kind == DeviceKind::Rppd).collect();
        assert_eq!(resistors.len(), 15);
        for device in resistors.iter().filter(|d| d.terminals[0] != d.terminals[1]) {
            assert_ne!(device.terminals[1], "VREF", "{} has VREF on its lower head", device.name);
        }
        let tops = resistors.iter().filter(|d| d.terminals[0] == "VREF" && d.terminals[1] != "VREF").count();
        assert_eq!(tops, BRANCHES + 1);
    }

    #[test]
    fn the_order_keeps_each_shunt_together() {
        let names = order("P", 4);
        assert_eq!(names.len(), 15);
        assert_eq!(&names[..6], ["RPD0", "RPTB", "RPTA", "RPH3A", "RPH3B", "RPS3"]);
        assert_eq!(&names[11..], ["RPS1", "RPH0A", "RPH0B", "RPD1"]);
    }

    #[test]
    fn the_accesses_lie_on_the_routing_pitch_below_the_row() {
        let ladder = drawn();
        let nets: Vec<&str> = ladder.accesses.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(nets, ["P1", "P2", "P3", "VSS"]);
        let y = ladder.accesses[0].1.y;
        for (net, at) in &ladder.accesses {
            assert_eq!(at.x % 560, 0, "{net}");
            assert_eq!(at.y, y, "{net}");
        }
        for (k, (_, a)) in ladder.accesses.iter().enumerate() {
            for (_, b) in &ladder.accesses[k + 1..] {
                assert!((a.x - b.x).abs() >= 2 * 560, "accesses at {} and {} nm", a.x, b.x);
            }
        }
        assert!(ladder.output.x0 < ladder.vref.x0 && ladder.vref.x1 < ladder.output.x1);
        assert!(ladder.output.y1 + WIDE_SPACE <= ladder.vref.y0);
        let vss = ladder.accesses[3].1;
        assert!(vss.x - MN_E_WIDE_SPACE - 190 > ladder.output.x0 + OUTPUT_END);
    }

    #[test]
    fn the_output_node_and_the_strap_carry_cut_arrays() {
        let ladder = drawn();
        let count = |layer: Layer, net: &str| ladder.cell.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).count();
        // 3 by 5 cuts over the output node, 30 by 3 along the strap
        assert_eq!(count(VIA1, "OUTP"), 15);
        assert!(count(VIA2, "OUTP") >= 60, "{}", count(VIA2, "OUTP"));
        assert!(count(VIA1, "VREF") >= 90 && count(VIA2, "VREF") >= 90);
        // 3 by 5 under each node's upper heads and 3 by 3 in the foot under its lower one
        for net in ["P1", "P2", "P3"] {
            assert_eq!(count(VIA1, net), 15 + 9, "{net}");
        }
    }

    #[test]
    fn cuts_keep_the_array_space_and_the_endcap() {
        let mut shapes = Vec::new();
        cuts(&mut shapes, VIA1, "A", Rect::new(0, 0, 1360, 1000));
        let rects: Vec<Rect> = shapes.iter().map(|s| s.rect).collect();
        assert_eq!(rects.len(), 3 * 2);
        for r in &rects {
            assert!(r.x0 >= 50 && r.y0 >= 50 && r.x1 <= 1310 && r.y1 <= 950, "{r:?}");
        }
        // too small for one cut
        let mut none = Vec::new();
        cuts(&mut none, VIA1, "A", Rect::new(0, 0, 280, 280));
        assert!(none.is_empty());
    }

    #[test]
    fn a_ladder_of_another_node_count_is_refused_or_drawn_whole() {
        let three = draw(UNIT, 3, 560).unwrap();
        assert_eq!(three.accesses.len(), 3);
        assert!(draw(Resistor { w_nm: 400, l_nm: 20_880 }, BRANCHES, 560).is_err());
    }
}

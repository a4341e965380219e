//! NMOS and PMOS transistors with vertical gates. Diffusion strips between the
//! fingers are contacted and strapped in Metal1; the gates of all fingers and
//! stacked devices are joined by a poly strap above the diffusion, with one
//! gate contact. Activ starts at the origin.

use crate::cells::{Device, DeviceKind};
use crate::kit::layers::*;
use crate::kit::rules::*;
use crate::layout::{Coord, Rect, Shape};
use crate::Error;

/// Where the router picks a terminal up: the end of a Metal1 shape at (x, y),
/// to be continued upwards (`Side::Above`) or downwards.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Access {
    pub net: String,
    pub x: Coord,
    pub y: Coord,
    pub side: Side,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Side {
    Above,
    Below,
}

#[derive(Clone, Debug)]
pub struct Drawing {
    pub shapes: Vec<Shape>,
    pub accesses: Vec<Access>,
    /// the Activ outline, which the row builder spaces
    pub activ: Rect,
}

/// End diffusion strip: Activ enclosure, contact, contact-to-gate space.
pub const END_STRIP: Coord = CNT_C_ACTIV_ENCLOSURE + CNT_A_WIDTH + CNT_F_ACTIV_CONT_TO_GATPOLY;
/// Inner diffusion strip between two fingers.
pub const INNER_STRIP: Coord = 2 * CNT_F_ACTIV_CONT_TO_GATPOLY + CNT_A_WIDTH;
/// Uncontacted diffusion between two stacked gates.
pub const STACK_GAP: Coord = GAT_B_SPACE;
/// Bottom of the gate contact above the Activ edge. A contact nearer the
/// diffusion would bring its Metal1 pad within M1.b of the drain and source
/// straps beside a short gate.
pub const GATE_CONTACT_RISE: Coord = 360;
/// Side of the gate contact's poly and Metal1 pads (M1.d: 0.3 um square).
pub const GATE_PAD: Coord = 300;

/// Contacts of one diffusion strip of height `w`: their lower edges, centred.
fn contact_rows(w: Coord) -> Vec<Coord> {
    let pitch = CNT_A_WIDTH + CNT_B_SPACE;
    let usable = w - 2 * CNT_C_ACTIV_ENCLOSURE;
    let count = ((usable + CNT_B_SPACE) / pitch).max(1);
    let span = count * pitch - CNT_B_SPACE;
    let start = (w - span) / 2;
    (0..count).map(|k| start + k * pitch).collect()
}

pub fn draw(device: &Device) -> Result<Drawing, Error> {
    let geometry = device.geometry;
    let (w, l) = (geometry.w_nm, geometry.l_nm);
    let name = device.name.as_str();
    if !device.is_transistor() {
        return Err(Error::Design(format!("{name} is not a transistor")));
    }
    let min_w = CNT_A_WIDTH + 2 * CNT_C_ACTIV_ENCLOSURE;
    if w < min_w || l < GAT_A_WIDTH || geometry.fingers == 0 || geometry.stack == 0 {
        return Err(Error::Design(format!(
            "{name}: W = {w} nm, L = {l} nm, {} fingers, stack {} cannot be drawn (W at least {min_w} nm for a contact, L at least {GAT_A_WIDTH} nm by Gat.a)",
            geometry.fingers, geometry.stack
        )));
    }
    if w % 10 != 0 || l % 10 != 0 {
        return Err(Error::Design(format!("{name}: W and L must lie on a 10 nm grid, got {w} and {l} nm")));
    }

    let mut shapes = Vec::new();
    let mut accesses = Vec::new();
    let finger_width = geometry.stack as Coord * l + (geometry.stack as Coord - 1) * STACK_GAP;
    let fingers = geometry.fingers as Coord;
    let activ_width = 2 * END_STRIP + fingers * finger_width + (fingers - 1) * INNER_STRIP;
    let activ = Rect::new(0, 0, activ_width, w);
    shapes.push(Shape::new(ACTIV, activ).of_device(name));

    // diffusion strips, source first, alternating with drain
    let rows = contact_rows(w);
    let strip_count = geometry.fingers as usize + 1;
    let mut gate_x = Vec::new();
    let mut x = 0;
    for strip in 0..strip_count {
        let net = if strip % 2 == 0 { device.source() } else { device.drain() };
        let contact_x = if strip == 0 { CNT_C_ACTIV_ENCLOSURE } else { x + CNT_F_ACTIV_CONT_TO_GATPOLY };
        for &y in &rows {
            let contact = Rect::new(contact_x, y, contact_x + CNT_A_WIDTH, y + CNT_A_WIDTH);
            shapes.push(Shape::on_net(CONT, contact, net).of_device(name));
        }
        let strap_y0 = rows[0] - M1_C1_CONT_ENDCAP;
        let strap_y1 = rows[rows.len() - 1] + CNT_A_WIDTH + M1_C1_CONT_ENDCAP;
        let strap = Rect::new(contact_x, strap_y0, contact_x + CNT_A_WIDTH, strap_y1);
        shapes.push(Shape::on_net(METAL1, strap, net).of_device(name));
        accesses.push(Access { net: net.to_string(), x: contact_x + CNT_A_WIDTH / 2, y: strap_y0, side: Side::Below });

        x = if strip == 0 { END_STRIP } else { x + INNER_STRIP };
        if strip + 1 < strip_count {
            for k in 0..geometry.stack {
                gate_x.push(x);
                x += l;
                if k + 1 < geometry.stack {
                    // uncontacted diffusion between stacked gates
                    let inner = format!("{name}_{}_{}", strip, k + 1);
                    shapes.push(Shape::on_net(ACTIV, Rect::new(x, 0, x + STACK_GAP, w), &inner).of_device(name));
                    x += STACK_GAP;
                }
            }
        }
    }

    // gates, joined by the strap that carries the gate contact
    let gate = device.gate();
    let pad_y0 = w + GATE_CONTACT_RISE - CNT_D_GATPOLY_ENCLOSURE;
    let pad_y1 = pad_y0 + GATE_PAD;
    for &gx in &gate_x {
        shapes.push(Shape::on_net(GATPOLY, Rect::new(gx, -GAT_C_ENDCAP, gx + l, pad_y0), gate).of_device(name));
    }
    let first = gate_x[0];
    let last = gate_x[gate_x.len() - 1] + l;
    let centre = (first + last) / 2 / 5 * 5;
    let strap = Rect::new(first.min(centre - GATE_PAD / 2), pad_y0, last.max(centre + GATE_PAD / 2), pad_y1);
    shapes.push(Shape::on_net(GATPOLY, strap, gate).of_device(name));
    let contact = Rect::new(centre - CNT_A_WIDTH / 2, w + GATE_CONTACT_RISE, centre + CNT_A_WIDTH / 2, w + GATE_CONTACT_RISE + CNT_A_WIDTH);
    shapes.push(Shape::on_net(CONT, contact, gate).of_device(name));
    let pad = Rect::new(centre - GATE_PAD / 2, pad_y0, centre + GATE_PAD / 2, pad_y1);
    shapes.push(Shape::on_net(METAL1, pad, gate).of_device(name));
    accesses.push(Access { net: gate.to_string(), x: centre, y: pad_y1, side: Side::Above });

    if device.kind == DeviceKind::Pmos {
        let implant = Rect::new(-PSD_C_PACTIV_IN_NWELL, -PSD_I_PFET_GATE_ENCLOSURE, activ_width + PSD_C_PACTIV_IN_NWELL, w + PSD_I_PFET_GATE_ENCLOSURE);
        shapes.push(Shape::new(PSD, implant).of_device(name));
        shapes.push(Shape::on_net(NWELL, activ.grow(NW_C_PACTIV_ENCLOSURE, NW_C_PACTIV_ENCLOSURE), device.bulk()).of_device(name));
    }

    Ok(Drawing { shapes, accesses, activ })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Geometry;

    fn nmos(w: Coord, l: Coord, fingers: u32, stack: u32) -> Device {
        Device::mos("M1", DeviceKind::Nmos, Geometry { w_nm: w, l_nm: l, fingers, stack }, "D", "G", "S", "VSS")
    }

    #[test]
    fn one_finger_matches_the_kit_notes_shape() {
        // W = L = 1 um: Activ 1.68 by 1.0, gate from x = 0.34, contacts from 0.07 every 0.34
        let drawing = draw(&nmos(1000, 1000, 1, 1)).unwrap();
        assert_eq!(drawing.activ, Rect::new(0, 0, 1680, 1000));
        let poly: Vec<_> = drawing.shapes.iter().filter(|s| s.layer == GATPOLY).collect();
        assert_eq!(poly[0].rect.x0, 340);
        assert_eq!(poly[0].rect.y0, -180);
        let contacts: Vec<_> = drawing.shapes.iter().filter(|s| s.layer == CONT && s.net.as_deref() == Some("S")).collect();
        assert_eq!(contacts.len(), 3);
        assert_eq!(contacts[0].rect.x0, 70);
        let nets: Vec<_> = drawing.accesses.iter().map(|a| (a.net.as_str(), a.side)).collect();
        assert_eq!(nets, [("S", Side::Below), ("D", Side::Below), ("G", Side::Above)]);
    }

    #[test]
    fn fingers_alternate_source_and_drain() {
        let drawing = draw(&nmos(500, 130, 4, 1)).unwrap();
        let nets: Vec<_> = drawing.accesses.iter().filter(|a| a.side == Side::Below).map(|a| a.net.as_str()).collect();
        assert_eq!(nets, ["S", "D", "S", "D", "S"]);
        assert_eq!(drawing.activ.width(), 2 * END_STRIP + 4 * 130 + 3 * INNER_STRIP);
    }

    #[test]
    fn stack_has_uncontacted_inner_nodes() {
        let drawing = draw(&nmos(1000, 2000, 1, 3)).unwrap();
        let inner: Vec<_> = drawing.shapes.iter().filter_map(|s| s.net.as_deref()).filter(|n| n.starts_with("M1_")).collect();
        assert_eq!(inner, ["M1_0_1", "M1_0_2"]);
        assert_eq!(drawing.activ.width(), 2 * END_STRIP + 3 * 2000 + 2 * STACK_GAP);
        assert_eq!(drawing.accesses.len(), 3);
    }

    #[test]
    fn too_narrow_or_off_grid_is_refused() {
        assert!(draw(&nmos(290, 130, 1, 1)).is_err());
        assert!(draw(&nmos(300, 120, 1, 1)).is_err());
        assert!(draw(&nmos(305, 130, 1, 1)).is_err());
        assert!(draw(&nmos(300, 130, 1, 1)).is_ok());
    }

    #[test]
    fn pmos_has_implant_and_well() {
        let mut device = nmos(1000, 130, 1, 1);
        device.kind = DeviceKind::Pmos;
        let drawing = draw(&device).unwrap();
        let well = drawing.shapes.iter().find(|s| s.layer == NWELL).unwrap();
        assert_eq!(well.rect, drawing.activ.grow(310, 310));
        assert!(drawing.shapes.iter().any(|s| s.layer == PSD));
    }
}

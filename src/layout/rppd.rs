//! The unit rppd resistor, drawn vertically: a GatPoly body of W by L under
//! SalBlock and the PolyRes marker, a head with one contact at each end, pSD
//! and EXTBlock over the whole resistor. Terminal 1 is the upper head, picked
//! up from above, and terminal 2 the lower one, picked up from below. The body
//! starts at the origin.

use crate::cells::{Device, DeviceKind};
use crate::kit::layers::*;
use crate::kit::rules::*;
use crate::layout::mos::{Access, Drawing, Side};
use crate::layout::{Coord, Rect, Shape};
use crate::Error;

/// Head beyond each end of the body.
pub const HEAD: Coord = 430;
/// Contact of a head, wider than a plain contact.
pub const HEAD_CONTACT: (Coord, Coord) = (360, 160);
/// Metal1 over a head contact.
pub const HEAD_METAL: (Coord, Coord) = (460, 300);
/// pSD and EXTBlock beyond each end of the body: the head and Rppd.b.
pub const END_ENCLOSURE: Coord = HEAD + RPPD_B_PSD_ENCLOSURE;
/// pSD, SalBlock and EXTBlock beyond the sides of the body.
pub const SIDE_ENCLOSURE: Coord = SAL_C_EXTENSION;

pub fn draw(device: &Device) -> Result<Drawing, Error> {
    let name = device.name.as_str();
    if device.kind != DeviceKind::Rppd {
        return Err(Error::Design(format!("{name} is not an rppd resistor")));
    }
    let (w, l) = (device.geometry.w_nm, device.geometry.l_nm);
    if w < RPPD_A_WIDTH || w < HEAD_METAL.0 || l < 500 || w % 10 != 0 || l % 10 != 0 {
        return Err(Error::Design(format!(
            "{name}: rppd of W = {w} nm, L = {l} nm cannot be drawn (W at least {RPPD_A_WIDTH} nm by Rppd.a, L at least 500 nm, both on a 10 nm grid)"
        )));
    }
    let (top, bottom) = (&device.terminals[0], &device.terminals[1]);
    let body = Rect::new(0, 0, w, l);
    let mut shapes = vec![
        Shape::new(GATPOLY, body).of_device(name),
        Shape::on_net(GATPOLY, Rect::new(0, l, w, l + HEAD), top).of_device(name),
        Shape::on_net(GATPOLY, Rect::new(0, -HEAD, w, 0), bottom).of_device(name),
        Shape::new(SALBLOCK, body.grow(SIDE_ENCLOSURE, 0)).of_device(name),
        Shape::new(POLYRES, body).of_device(name),
    ];
    let outline = Rect::new(-SIDE_ENCLOSURE, -END_ENCLOSURE, w + SIDE_ENCLOSURE, l + END_ENCLOSURE);
    shapes.push(Shape::new(PSD, outline).of_device(name));
    shapes.push(Shape::new(EXTBLOCK, outline).of_device(name));

    // contacts sit exactly Rppd.c from the SalBlock over the body
    let centre = w / 2;
    let mut accesses = Vec::new();
    for (net, edge, side) in [(top, l, Side::Above), (bottom, 0, Side::Below)] {
        let toward = if side == Side::Above { 1 } else { -1 };
        let near = edge + toward * RPPD_C_SALBLOCK_TO_CONT;
        let far = near + toward * HEAD_CONTACT.1;
        let contact = Rect::new(centre - HEAD_CONTACT.0 / 2, near, centre + HEAD_CONTACT.0 / 2, far);
        shapes.push(Shape::on_net(CONT, contact, net).of_device(name));
        let metal = Rect::centred(centre, (near + far) / 2, HEAD_METAL.0, HEAD_METAL.1);
        shapes.push(Shape::on_net(METAL1, metal, net).of_device(name));
        let y = if side == Side::Above { metal.y1 } else { metal.y0 };
        accesses.push(Access { net: net.to_string(), x: centre, y, side });
    }
    Ok(Drawing { shapes, accesses, activ: outline })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn resistor(w: Coord, l: Coord) -> Device {
        Device::resistor("R1", w, l, "A", "B", "VSS")
    }

    #[test]
    fn the_unit_follows_the_kit_notes_shape() {
        // w = 0.5 um, l = 2 um: 0.43 um heads, pSD and EXTBlock 0.61 um past the body ends
        let drawing = draw(&resistor(500, 2000)).unwrap();
        let find = |layer| drawing.shapes.iter().find(|s| s.layer == layer).unwrap().rect;
        let poly: Vec<Rect> = drawing.shapes.iter().filter(|s| s.layer == GATPOLY).map(|s| s.rect).collect();
        assert_eq!(poly, [Rect::new(0, 0, 500, 2000), Rect::new(0, 2000, 500, 2430), Rect::new(0, -430, 500, 0)]);
        assert_eq!(find(PSD), Rect::new(-200, -610, 700, 2610));
        assert_eq!(find(EXTBLOCK), find(PSD));
        assert_eq!(find(SALBLOCK), Rect::new(-200, 0, 700, 2000));
        assert_eq!(find(POLYRES), Rect::new(0, 0, 500, 2000));
        let contacts: Vec<Rect> = drawing.shapes.iter().filter(|s| s.layer == CONT).map(|s| s.rect).collect();
        assert_eq!(contacts, [Rect::new(70, 2200, 430, 2360), Rect::new(70, -360, 430, -200)]);
        // each contact inside its head by Cnt.d
        assert_eq!(contacts[0].y1 + CNT_D_GATPOLY_ENCLOSURE, 2430);
        let sides: Vec<Side> = drawing.accesses.iter().map(|a| a.side).collect();
        assert_eq!(sides, [Side::Above, Side::Below]);
        assert_eq!(drawing.accesses[0].net, "A");
    }

    #[test]
    fn too_narrow_short_or_off_grid_is_refused() {
        assert!(draw(&resistor(490, 2000)).is_err());
        assert!(draw(&resistor(500, 490)).is_err());
        assert!(draw(&resistor(505, 2000)).is_err());
        assert!(draw(&resistor(500, 500)).is_ok());
    }
}

//! Substrate ties (p+ in the substrate) and NWell ties (n+ in NWell), each a
//! square of Activ with two by two contacts under one Metal1 plate.

use crate::cells::{Device, DeviceKind};
use crate::kit::layers::*;
use crate::kit::rules::*;
use crate::layout::mos::{Access, Drawing, Side};
use crate::layout::{Coord, Rect, Shape};
use crate::Error;

/// Activ sides of the ties. The NWell tie is 1 um wide because the kit's deck
/// reads a narrower one as an nBuLay shape (NBL.a).
pub const SUBSTRATE_TIE: Coord = 780;
pub const WELL_TIE: Coord = 1000;

pub fn draw(device: &Device) -> Result<Drawing, Error> {
    let name = device.name.as_str();
    let net = device.terminals.first().ok_or_else(|| Error::Design(format!("tie {name} has no net")))?;
    let side = match device.kind {
        DeviceKind::SubstrateTap => SUBSTRATE_TIE,
        DeviceKind::WellTap => WELL_TIE,
        _ => return Err(Error::Design(format!("{name} is not a tie"))),
    };
    let activ = Rect::new(0, 0, side, side);
    let mut shapes = vec![Shape::on_net(ACTIV, activ, net).of_device(name)];

    let span = 2 * CNT_A_WIDTH + CNT_B_SPACE;
    let start = (side - span) / 2;
    for ix in 0..2 {
        for iy in 0..2 {
            let x = start + ix * (CNT_A_WIDTH + CNT_B_SPACE);
            let y = start + iy * (CNT_A_WIDTH + CNT_B_SPACE);
            shapes.push(Shape::on_net(CONT, Rect::new(x, y, x + CNT_A_WIDTH, y + CNT_A_WIDTH), net).of_device(name));
        }
    }
    let plate = Rect::new(start, start, start + span, start + span).grow(M1_C1_CONT_ENDCAP, M1_C1_CONT_ENDCAP);
    shapes.push(Shape::on_net(METAL1, plate, net).of_device(name));

    match device.kind {
        DeviceKind::SubstrateTap => {
            shapes.push(Shape::new(PSD, activ.grow(PSD_C1_PACTIV_IN_PWELL, PSD_C1_PACTIV_IN_PWELL)).of_device(name));
            shapes.push(Shape::new(SUBSTRATE, activ).of_device(name));
        }
        _ => {
            shapes.push(Shape::on_net(NWELL, activ.grow(NW_E_TIE_ENCLOSURE, NW_E_TIE_ENCLOSURE), net).of_device(name));
        }
    }

    let access = Access { net: net.clone(), x: side / 2, y: plate.y0, side: Side::Below };
    Ok(Drawing { shapes, accesses: vec![access], activ })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn substrate_tie_follows_the_kit_notes_shape() {
        let drawing = draw(&Device::tap("T1", DeviceKind::SubstrateTap, "VSS")).unwrap();
        let contacts: Vec<_> = drawing.shapes.iter().filter(|s| s.layer == CONT).map(|s| s.rect).collect();
        assert_eq!(contacts.len(), 4);
        assert_eq!(contacts[0], Rect::new(140, 140, 300, 300));
        let implant = drawing.shapes.iter().find(|s| s.layer == PSD).unwrap();
        assert_eq!(implant.rect, Rect::new(-30, -30, 810, 810));
        assert!(drawing.shapes.iter().all(|s| s.layer != NWELL));
    }

    #[test]
    fn well_tie_sits_in_its_own_well() {
        let drawing = draw(&Device::tap("T2", DeviceKind::WellTap, "VDD")).unwrap();
        let well = drawing.shapes.iter().find(|s| s.layer == NWELL).unwrap();
        assert_eq!(well.rect, Rect::new(-240, -240, 1240, 1240));
        assert!(drawing.shapes.iter().all(|s| s.layer != PSD));
    }
}

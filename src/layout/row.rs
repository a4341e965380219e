//! One row of devices: the NMOS group with substrate ties, then the PMOS group
//! in one NWell with its ties. Ties are added wherever LU.a or LU.b needs one.

use std::collections::BTreeSet;

use crate::cells::{Cell, Device, DeviceKind};
use crate::kit::rules::*;
use crate::layout::mos::{self, Access, Drawing};
use crate::layout::{bounding_box, route, tap, Coord};
use crate::Error;

/// Space between the Activ of neighbouring devices. It keeps the pSD of two
/// PMOS merged (2 x pSD.c), and each Via1 pad at least M1.b from the stub of
/// the neighbour.
pub const DEVICE_GAP: Coord = 2 * PSD_C_PACTIV_IN_NWELL;
/// Space between the last NMOS-side Activ and the first NWell-side Activ,
/// leaving more than NW.d and NW.f outside the NWell.
pub const GROUP_GAP: Coord = 1200;
/// Largest run of diffusion placed beside one tie, well inside LU.a and LU.b.
pub const TIE_REACH: Coord = 18_000;

fn drawing(device: &Device) -> Result<Drawing, Error> {
    match device.kind {
        DeviceKind::Nmos | DeviceKind::Pmos => mos::draw(device),
        DeviceKind::SubstrateTap | DeviceKind::WellTap => tap::draw(device),
    }
}

fn single_bulk<'a>(devices: &[&'a Device], kind: &str) -> Result<Option<&'a str>, Error> {
    let bulks: BTreeSet<&str> = devices.iter().map(|d| d.bulk()).collect();
    match bulks.len() {
        0 => Ok(None),
        1 => Ok(bulks.into_iter().next()),
        _ => Err(Error::Design(format!("the {kind} devices of one row need one bulk net, got {bulks:?}"))),
    }
}

/// Places the transistors named in `order` (NMOS first, then PMOS) in one row
/// and routes them; adds the ties to `cell.devices`.
pub fn build(cell: &mut Cell, order: &[&str]) -> Result<(), Error> {
    let mut listed = BTreeSet::new();
    for name in order {
        if !listed.insert(*name) {
            return Err(Error::Design(format!("{}: {name} is placed twice", cell.name)));
        }
    }
    for device in cell.devices.iter().filter(|d| d.is_transistor()) {
        if !listed.contains(device.name.as_str()) {
            return Err(Error::Design(format!("{}: {} is not placed", cell.name, device.name)));
        }
    }
    let mut placed: Vec<&Device> = Vec::new();
    for name in order {
        placed.push(cell.device(name).ok_or_else(|| Error::Design(format!("{}: no device {name} to place", cell.name)))?);
    }
    let first_pmos = placed.iter().position(|d| d.kind == DeviceKind::Pmos).unwrap_or(placed.len());
    if placed[first_pmos..].iter().any(|d| d.kind != DeviceKind::Pmos) {
        return Err(Error::Design(format!("{}: the row lists NMOS after PMOS", cell.name)));
    }
    let nmos: Vec<&Device> = placed[..first_pmos].to_vec();
    let pmos: Vec<&Device> = placed[first_pmos..].to_vec();
    let substrate = single_bulk(&nmos, "NMOS")?;
    let well = single_bulk(&pmos, "PMOS")?;

    let mut row: Vec<Device> = Vec::new();
    let mut ties = 0;
    let mut new_tie = |kind: DeviceKind, net: &str| {
        ties += 1;
        Device::tap(&format!("TIE{ties}"), kind, net)
    };
    for (group, kind, net) in [(&nmos, DeviceKind::SubstrateTap, substrate), (&pmos, DeviceKind::WellTap, well)] {
        let Some(net) = net else { continue };
        row.push(new_tie(kind, net));
        let mut run = 0;
        for device in group.iter() {
            let width = drawing(device)?.activ.width();
            if width + DEVICE_GAP > TIE_REACH {
                return Err(Error::Design(format!("{} is {width} nm long, more than one tie can serve", device.name)));
            }
            if run + DEVICE_GAP + width > TIE_REACH {
                row.push(new_tie(kind, net));
                run = 0;
            }
            run += DEVICE_GAP + width;
            row.push((*device).clone());
        }
        if kind == DeviceKind::SubstrateTap {
            // a closing tie on the NWell side of the substrate devices
            row.push(new_tie(kind, net));
        }
    }

    let mut shapes = Vec::new();
    let mut accesses: Vec<Access> = Vec::new();
    let mut x = 0;
    let mut previous: Option<DeviceKind> = None;
    for device in &row {
        let drawn = drawing(device)?;
        let in_well = matches!(device.kind, DeviceKind::Pmos | DeviceKind::WellTap);
        if let Some(before) = previous {
            let was_in_well = matches!(before, DeviceKind::Pmos | DeviceKind::WellTap);
            x += if in_well != was_in_well { GROUP_GAP } else { DEVICE_GAP };
        }
        let dx = x - drawn.activ.x0;
        shapes.extend(drawn.shapes.into_iter().map(|mut s| {
            s.rect = s.rect.shifted(dx, 0);
            s
        }));
        accesses.extend(drawn.accesses.into_iter().map(|mut a| {
            a.x += dx;
            a
        }));
        x += drawn.activ.width();
        previous = Some(device.kind);
    }

    let area = bounding_box(&shapes).ok_or_else(|| Error::Design(format!("{}: nothing to place", cell.name)))?;
    let (wires, labels) = route::route(&accesses, area, &cell.ports)?;
    let ties: Vec<Device> = row.into_iter().filter(|d| !d.is_transistor()).collect();
    cell.devices.extend(ties);
    cell.shapes.extend(shapes);
    cell.shapes.extend(wires);
    cell.labels.extend(labels);
    Ok(())
}

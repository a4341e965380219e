//! One row of devices: the NMOS group with substrate ties, the rppd resistors,
//! then the PMOS group in one NWell with its ties. Ties are added wherever
//! LU.a or LU.b needs one.

use std::collections::BTreeSet;

use crate::cells::{Cell, Device, DeviceKind};
use crate::kit::rules::*;
use crate::layout::mos::{self, Access, Drawing};
use crate::layout::{bounding_box, route, rppd, tap, Coord};
use crate::Error;

/// Space between the Activ of neighbouring devices. It keeps the pSD of two
/// PMOS merged (2 x pSD.c), and each Via1 pad at least M1.b from the stub of
/// the neighbour.
pub const DEVICE_GAP: Coord = 2 * PSD_C_PACTIV_IN_NWELL;
/// Space between the outlines of two groups, leaving more than NW.d and NW.f
/// outside the NWell and more than pSD.d and pSD.j around a resistor.
pub const GROUP_GAP: Coord = 1200;
/// Resistor outlines abut, so that their pSD, EXTBlock and SalBlock merge
/// and the bodies lie 0.4 um apart.
pub const RESISTOR_GAP: Coord = 0;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Group {
    Substrate,
    Resistor,
    Well,
}

fn group(kind: DeviceKind) -> Group {
    match kind {
        DeviceKind::Nmos | DeviceKind::SubstrateTap => Group::Substrate,
        DeviceKind::Rppd => Group::Resistor,
        DeviceKind::Pmos | DeviceKind::WellTap => Group::Well,
    }
}
/// Largest run of diffusion placed beside one tie, well inside LU.a and LU.b.
pub const TIE_REACH: Coord = 18_000;

fn drawing(device: &Device) -> Result<Drawing, Error> {
    match device.kind {
        DeviceKind::Nmos | DeviceKind::Pmos => mos::draw(device),
        DeviceKind::SubstrateTap | DeviceKind::WellTap => tap::draw(device),
        DeviceKind::Rppd => rppd::draw(device),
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

/// Places the devices named in `order` (NMOS, then resistors, then PMOS) in
/// one row and routes them; adds the ties to `cell.devices`.
pub fn build(cell: &mut Cell, order: &[&str]) -> Result<(), Error> {
    build_reaching(cell, order, &[])
}

/// As `build`, with some nets' tracks stretched beyond the devices.
pub fn build_reaching(cell: &mut Cell, order: &[&str], reaches: &[route::Reach]) -> Result<(), Error> {
    let mut listed = BTreeSet::new();
    for name in order {
        if !listed.insert(*name) {
            return Err(Error::Design(format!("{}: {name} is placed twice", cell.name)));
        }
    }
    for device in cell.devices.iter().filter(|d| d.is_transistor() || d.kind == DeviceKind::Rppd) {
        if !listed.contains(device.name.as_str()) {
            return Err(Error::Design(format!("{}: {} is not placed", cell.name, device.name)));
        }
    }
    let mut placed: Vec<&Device> = Vec::new();
    for name in order {
        placed.push(cell.device(name).ok_or_else(|| Error::Design(format!("{}: no device {name} to place", cell.name)))?);
    }
    if placed.windows(2).any(|pair| group(pair[0].kind) > group(pair[1].kind)) {
        return Err(Error::Design(format!("{}: the row must list NMOS, then resistors, then PMOS", cell.name)));
    }
    let of = |wanted: DeviceKind| -> Vec<&Device> { placed.iter().copied().filter(|d| d.kind == wanted).collect() };
    let (nmos, resistors, pmos) = (of(DeviceKind::Nmos), of(DeviceKind::Rppd), of(DeviceKind::Pmos));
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
            if width + 2 * DEVICE_GAP > 2 * TIE_REACH {
                return Err(Error::Design(format!("{} is {width} nm long, more than two ties can serve", device.name)));
            }
            if width + DEVICE_GAP > TIE_REACH {
                // a long device gets a tie on each side, each serving its half
                if run > 0 {
                    row.push(new_tie(kind, net));
                }
                row.push((*device).clone());
                row.push(new_tie(kind, net));
                run = 0;
                continue;
            }
            if run + DEVICE_GAP + width > TIE_REACH {
                row.push(new_tie(kind, net));
                run = 0;
            }
            run += DEVICE_GAP + width;
            row.push((*device).clone());
        }
        if kind == DeviceKind::SubstrateTap {
            // a closing tie on the NWell side of the substrate devices, unless a long device
            // just got one: two ties side by side leave their pSD closer than pSD.b
            if row.last().is_none_or(|last| last.kind != kind) {
                row.push(new_tie(kind, net));
            }
            row.extend(resistors.iter().map(|r| (*r).clone()));
        }
    }
    if substrate.is_none() {
        // a row of resistors alone takes its listed substrate ties first
        row.extend(of(DeviceKind::SubstrateTap).into_iter().cloned());
        row.extend(resistors.iter().map(|r| (*r).clone()));
    }

    let mut shapes = Vec::new();
    let mut accesses: Vec<Access> = Vec::new();
    let mut x = 0;
    let mut previous: Option<DeviceKind> = None;
    for device in &row {
        let drawn = drawing(device)?;
        if let Some(before) = previous {
            x += match (group(before), group(device.kind)) {
                (a, b) if a != b => GROUP_GAP,
                (Group::Resistor, _) => RESISTOR_GAP,
                _ => DEVICE_GAP,
            };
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
    let (wires, labels) = route::route_reaching(&accesses, area, &cell.ports, reaches)?;
    let ties: Vec<Device> = row
        .into_iter()
        .filter(|d| matches!(d.kind, DeviceKind::SubstrateTap | DeviceKind::WellTap) && cell.device(&d.name).is_none())
        .collect();
    cell.devices.extend(ties);
    cell.shapes.extend(shapes);
    cell.shapes.extend(wires);
    cell.labels.extend(labels);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Geometry;

    fn row_of(lengths: &[i64]) -> Vec<String> {
        let mut cell = Cell::new("probe", &["D", "G", "VSS"]);
        for (k, &l) in lengths.iter().enumerate() {
            cell.devices.push(Device::mos(&format!("M{k}"), DeviceKind::Nmos, Geometry::new(1000, l), "D", "G", "VSS", "VSS"));
        }
        let order: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
        build(&mut cell, &order.iter().map(String::as_str).collect::<Vec<_>>()).unwrap();
        let mut left: std::collections::BTreeMap<String, i64> = std::collections::BTreeMap::new();
        for shape in cell.shapes.iter().filter(|s| s.layer == crate::kit::layers::ACTIV) {
            let name = shape.device.clone().unwrap();
            let x = left.entry(name).or_insert(shape.rect.x0);
            *x = (*x).min(shape.rect.x0);
        }
        let mut placed: Vec<(i64, String)> = left.into_iter().map(|(name, x)| (x, name)).collect();
        placed.sort();
        placed.into_iter().map(|(_, name)| if name.starts_with("TIE") { "tie".to_string() } else { name }).collect()
    }

    #[test]
    fn short_devices_share_a_tie() {
        assert_eq!(row_of(&[1000, 1000, 1000]), ["tie", "M0", "M1", "M2", "tie"]);
    }

    #[test]
    fn a_tie_is_added_before_the_reach_runs_out() {
        // each device is 0.68 + 7 um long with a 0.36 um gap: two take 16.08 um of the 18 um reach, a third would not fit
        assert_eq!(row_of(&[7000, 7000, 7000]), ["tie", "M0", "M1", "tie", "M2", "tie"]);
        // at 0.68 + 8 um two already take 18.08 um
        assert_eq!(row_of(&[8000, 8000]), ["tie", "M0", "tie", "M1", "tie"]);
    }

    #[test]
    fn a_long_device_gets_a_tie_on_each_side() {
        assert_eq!(row_of(&[1000, 20_000, 1000]), ["tie", "M0", "tie", "M1", "tie", "M2", "tie"]);
    }

    #[test]
    fn a_long_device_at_the_end_shares_the_closing_tie() {
        assert_eq!(row_of(&[1000, 20_000]), ["tie", "M0", "tie", "M1", "tie"]);
        assert_eq!(row_of(&[20_000]), ["tie", "M0", "tie"]);
    }

    #[test]
    fn a_device_too_long_for_two_ties_is_refused() {
        let mut cell = Cell::new("probe", &["D", "G", "VSS"]);
        cell.devices.push(Device::mos("M0", DeviceKind::Nmos, Geometry { w_nm: 1000, l_nm: 10_000, fingers: 4, stack: 1 }, "D", "G", "VSS", "VSS"));
        let err = build(&mut cell, &["M0"]).unwrap_err().to_string();
        assert!(err.contains("more than two ties can serve"), "{err}");
    }
}

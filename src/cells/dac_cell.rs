//! The unary current cell as a test structure: two pairs of the unit device U,
//! a cascode for each pair, three steering switches with their decoder, and
//! its own cascode bias from IREF.

use crate::cells::{Cell, Device, DeviceKind, Geometry};
use crate::layout::row;
use crate::sizing::Unit;
use crate::spec::{Size, Spec};
use crate::Error;

pub const NAME: &str = "dac_cell";
pub const PORTS: [&str; 8] = ["OUTP", "OUTN", "DUMP", "T", "S", "IREF", "VDD", "VSS"];

fn geometry(size: Size) -> Geometry {
    Geometry { w_nm: size.w_nm, l_nm: size.l_nm, fingers: 1, stack: size.stack }
}

fn nmos(name: &str, size: Geometry, d: &str, g: &str, s: &str) -> Device {
    Device::mos(name, DeviceKind::Nmos, size, d, g, s, "VSS")
}

fn pmos(name: &str, size: Geometry, d: &str, g: &str, s: &str) -> Device {
    Device::mos(name, DeviceKind::Pmos, size, d, g, s, "VDD")
}

pub fn describe(spec: &Spec, chosen: &Unit) -> Result<Cell, Error> {
    let sizes = &spec.sizes;
    let unit = Geometry { w_nm: chosen.w_nm, l_nm: chosen.l_nm, fingers: 1, stack: chosen.stack };
    let cascode = geometry(sizes.cascode);
    let switch = geometry(sizes.switch);
    let logic_n = geometry(sizes.logic_nmos);
    let logic_p = geometry(sizes.logic_pmos);
    let vbc_diode = geometry(sizes.vbc_diode);
    let mirror = |fingers| Geometry { fingers, ..geometry(sizes.mirror) };
    // the reference cascode carries one U current where a cell cascode
    // carries two, so it is half as wide to run at the same current density
    let reference_cascode = Geometry { w_nm: (sizes.cascode.w_nm / 2 + 5) / 10 * 10, ..cascode };

    let mut cell = Cell::new(NAME, &PORTS);
    cell.devices = vec![
        // reference: IREF sets VBN; its U sits under a cascode like every U
        nmos("MCR", reference_cascode, "IREF", "VBC", "REF"),
        nmos("MUR", unit, "REF", "IREF", "VSS"),
        // two pairs of U, each under its own cascode
        nmos("MU1A", unit, "SRC1", "IREF", "VSS"),
        nmos("MU1B", unit, "SRC1", "IREF", "VSS"),
        nmos("MC1", cascode, "X", "VBC", "SRC1"),
        nmos("MSP", switch, "OUTP", "GP", "X"),
        nmos("MSN", switch, "OUTN", "GN", "X"),
        nmos("MSD", switch, "DUMP", "GD", "X"),
        nmos("MC2", cascode, "X", "VBC", "SRC2"),
        nmos("MU2A", unit, "SRC2", "IREF", "VSS"),
        nmos("MU2B", unit, "SRC2", "IREF", "VSS"),
        // cascode bias: the tail device gets copy/diode of a U current, so it
        // sits just below saturation and its drain follows the U's VDSsat
        nmos("MB", unit, "PB", "IREF", "VSS"),
        nmos("MT", unit, "TAIL", "IREF", "VSS"),
        nmos("MVBC", vbc_diode, "VBC", "VBC", "TAIL"),
        // decoder: GD = not T, GP = T and S, GN = T and not S
        nmos("MNT", logic_n, "GD", "T", "VSS"),
        nmos("MNS", logic_n, "SB", "S", "VSS"),
        nmos("MNP1", logic_n, "GP", "GD", "VSS"),
        nmos("MNP2", logic_n, "GP", "SB", "VSS"),
        nmos("MNN1", logic_n, "GN", "GD", "VSS"),
        nmos("MNN2", logic_n, "GN", "S", "VSS"),
        pmos("MPT", logic_p, "GD", "T", "VDD"),
        pmos("MPS", logic_p, "SB", "S", "VDD"),
        pmos("MPP1", logic_p, "PP", "GD", "VDD"),
        pmos("MPP2", logic_p, "GP", "SB", "PP"),
        pmos("MPN1", logic_p, "PN", "GD", "VDD"),
        pmos("MPN2", logic_p, "GN", "S", "PN"),
        pmos("MP1", mirror(sizes.diode_fingers), "PB", "PB", "VDD"),
        pmos("MP2", mirror(sizes.copy_fingers), "VBC", "PB", "VDD"),
    ];
    let order: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
    let order: Vec<&str> = order.iter().map(String::as_str).collect();
    row::build(&mut cell, &order)?;
    Ok(cell)
}

/// The head of a schematic deck around the cell at one corner: models,
/// temperature, the netlist, supplies, IREF and the cell steered to OUTP with
/// OUTP at `outp` volts and OUTN and DUMP at VDD.
pub fn deck_head(title: &str, netlist: &std::path::Path, corner: &crate::ngspice::Corner, vdd: f64, iref: f64, outp: f64) -> String {
    format!(
        "{title}\n.lib cornerMOSlv.lib {section}\n.temp {temp}\n.include {netlist}\n\
         vdd VDD 0 {vdd}\nvss VSS 0 0\niref VDD IREF {iref:e}\nvt T 0 {vdd}\nvs S 0 {vdd}\n\
         voutp OUTP 0 {outp}\nvoutn OUTN 0 {vdd}\nvdump DUMP 0 {vdd}\n\
         xdut {ports} {NAME}\n",
        section = corner.section,
        temp = corner.temp,
        netlist = netlist.display(),
        ports = PORTS.join(" "),
    )
}

/// The unit of the plan's headroom probe, for tests that need a cell before
/// any sizing has run.
pub const PROBE_UNIT: Unit = Unit { stack: 1, w_nm: 1500, l_nm: 8000, current: 2e-6 };

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_source_device_has_the_unit_geometry() {
        let spec = crate::spec::parse(include_str!("../../specs/dac11.toml"), "dac11").unwrap();
        let cell = describe(&spec, &PROBE_UNIT).unwrap();
        let sources: Vec<_> = cell.devices.iter().filter(|d| d.name.starts_with("MU")).collect();
        assert_eq!(sources.len(), 5);
        for device in sources {
            assert_eq!((device.geometry.w_nm, device.geometry.l_nm, device.geometry.stack), (1500, 8000, 1), "{}", device.name);
        }
        let cascode = cell.device("MC1").unwrap().geometry;
        let reference = cell.device("MCR").unwrap().geometry;
        assert_eq!(reference.w_nm * 2, cascode.w_nm);
        assert_eq!(reference.l_nm, cascode.l_nm);
    }
}

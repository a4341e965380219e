//! The binary segment of one channel: four branches of one pair of U each,
//! with the switches and decoder of the unary cell, steering into two R-2R
//! ladders of rppd, one for each output, or to DUMP. VBN and VBC come from
//! the shared bias cell.
//!
//! Code bit b (2^b LSB) drives the branch at ladder node 3 - b, so that the
//! branch of the highest bit sits at the output node. Every node has a 2R
//! shunt to VREF, the series resistors are one unit R, the far node is
//! terminated in 2R, and each 2R is two unit R in series. A shorted dummy
//! closes each ladder at both ends.

use crate::cells::dac_cell::{place, Parts};
pub use crate::cells::Resistor;
use crate::cells::{Cell, Device, Sizes};
use crate::Error;

pub const NAME: &str = "dac_binary";
pub const PORTS: [&str; 13] = ["OUTP", "OUTN", "DUMP", "B0", "B1", "B2", "B3", "S", "VBN", "VBC", "VREF", "VDD", "VSS"];
pub const BRANCHES: usize = 4;

/// Node `node` of the ladder of output `output` ("P" or "N"); node 0 is the output.
pub fn ladder_node(output: &str, node: usize) -> String {
    match node {
        0 => format!("OUT{output}"),
        _ => format!("{output}{node}"),
    }
}

/// The resistors of one ladder, in the order they are placed.
pub fn ladder(output: &str, unit: Resistor, nodes: usize) -> Vec<Device> {
    let r = |name: String, a: &str, b: &str| Device::resistor(&name, unit.w_nm, unit.l_nm, a, b, "VSS");
    let mut devices = vec![r(format!("R{output}D0"), "VREF", "VREF")];
    for node in 0..nodes {
        let here = ladder_node(output, node);
        let middle = format!("{output}H{node}");
        devices.push(r(format!("R{output}H{node}A"), &here, &middle));
        devices.push(r(format!("R{output}H{node}B"), &middle, "VREF"));
        if node + 1 < nodes {
            devices.push(r(format!("R{output}S{}", node + 1), &here, &ladder_node(output, node + 1)));
        }
    }
    let last = ladder_node(output, nodes - 1);
    let middle = format!("{output}T");
    devices.push(r(format!("R{output}TA"), &last, &middle));
    devices.push(r(format!("R{output}TB"), &middle, "VREF"));
    devices.push(r(format!("R{output}D1"), "VREF", "VREF"));
    devices
}

pub fn describe(sizes: &Sizes) -> Result<Cell, Error> {
    let parts = Parts::new(sizes);
    let resistor = sizes.ladder;
    let (sign_n, sign_p) = parts.sign_inverter();
    let mut cell = Cell::new(NAME, &PORTS);
    let mut pmos = Vec::new();
    for bit in (0..BRANCHES).rev() {
        let node = BRANCHES - 1 - bit;
        let tag = format!("{bit}");
        let (source, x) = (format!("SRC{bit}"), format!("X{bit}"));
        let gates = [format!("GP{bit}"), format!("GN{bit}"), format!("GD{bit}")];
        let gates = [gates[0].as_str(), gates[1].as_str(), gates[2].as_str()];
        let (outp, outn) = (ladder_node("P", node), ladder_node("N", node));
        cell.devices.extend(parts.pair(&tag, &source, &x));
        cell.devices.extend(parts.switches(&tag, &x, [&outp, &outn, "DUMP"], gates));
        let (decoder_n, decoder_p) = parts.decoder(&tag, &format!("B{bit}"), gates);
        cell.devices.extend(decoder_n);
        pmos.extend(decoder_p);
    }
    cell.devices.push(sign_n);
    cell.devices.extend(ladder("P", resistor, BRANCHES));
    cell.devices.extend(ladder("N", resistor, BRANCHES));
    cell.devices.push(sign_p);
    cell.devices.extend(pmos);
    place(&mut cell)?;
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::DeviceKind;

    #[test]
    fn every_node_sees_two_units_to_vref_and_one_between() {
        let resistors = ladder("P", Resistor { w_nm: 500, l_nm: 2000 }, 4);
        assert_eq!(resistors.len(), 15);
        let between = |a: &str, b: &str| {
            resistors
                .iter()
                .filter(|r| (r.terminals[0] == a && r.terminals[1] == b) || (r.terminals[0] == b && r.terminals[1] == a))
                .count()
        };
        for node in 0..4 {
            let here = ladder_node("P", node);
            let middle = format!("PH{node}");
            assert_eq!((between(&here, &middle), between(&middle, "VREF")), (1, 1), "shunt of node {node}");
        }
        for node in 1..4 {
            assert_eq!(between(&ladder_node("P", node - 1), &ladder_node("P", node)), 1, "series R into node {node}");
        }
        assert_eq!((between("P3", "PT"), between("PT", "VREF")), (1, 1));
        assert_eq!(between("VREF", "VREF"), 2);
    }

    #[test]
    fn the_highest_bit_drives_the_output_node() {
        let cell = describe(&crate::cells::dac_cell::PROBE_SIZES).unwrap();
        assert_eq!(cell.device("MSP3").unwrap().drain(), "OUTP");
        assert_eq!(cell.device("MSN3").unwrap().drain(), "OUTN");
        assert_eq!(cell.device("MSP0").unwrap().drain(), "P3");
        assert_eq!(cell.device("MSD1").unwrap().drain(), "DUMP");
        let sources = cell.devices.iter().filter(|d| d.kind == DeviceKind::Nmos && d.name.starts_with("MU")).count();
        assert_eq!(sources, 2 * BRANCHES);
        assert!(!cell.nets().contains("IREF"));
        assert_eq!(cell.devices.iter().filter(|d| d.kind == DeviceKind::Rppd).count(), 30);
    }
}

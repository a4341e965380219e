//! The unary current cell as a test structure: two pairs of the unit device U,
//! a cascode for each pair, and three steering switches with their decoder.
//! VBN and VBC come from the shared bias cell.

use crate::cells::{Cell, Device, DeviceKind, Geometry, Sizes};
use crate::layout::row;
use crate::Error;

pub const NAME: &str = "dac_cell";
pub const PORTS: [&str; 9] = ["OUTP", "OUTN", "DUMP", "T", "S", "VBN", "VBC", "VDD", "VSS"];

pub fn nmos(name: &str, size: Geometry, d: &str, g: &str, s: &str) -> Device {
    Device::mos(name, DeviceKind::Nmos, size, d, g, s, "VSS")
}

pub fn pmos(name: &str, size: Geometry, d: &str, g: &str, s: &str) -> Device {
    Device::mos(name, DeviceKind::Pmos, size, d, g, s, "VDD")
}

/// The parts that the unary cell, the binary branches and the bias cell are
/// built from, so that every source, cascode, switch and gate has the same
/// geometry in all of them.
pub struct Parts {
    pub unit: Geometry,
    pub cascode: Geometry,
    pub switch: Geometry,
    pub logic_n: Geometry,
    pub logic_p: Geometry,
}

impl Parts {
    pub fn new(sizes: &Sizes) -> Parts {
        Parts { unit: sizes.unit, cascode: sizes.cascode, switch: sizes.switch, logic_n: sizes.logic_n, logic_p: sizes.logic_p }
    }

    /// A pair of U with gates on `gate` under its own cascode, named with `tag`.
    pub fn pair_on(&self, tag: &str, gate: &str, source: &str, drain: &str) -> Vec<Device> {
        vec![
            nmos(&format!("MU{tag}A"), self.unit, source, gate, "VSS"),
            nmos(&format!("MU{tag}B"), self.unit, source, gate, "VSS"),
            nmos(&format!("MC{tag}"), self.cascode, drain, "VBC", source),
        ]
    }

    /// A pair of U of a cell under its own cascode, named with `tag`.
    pub fn pair(&self, tag: &str, source: &str, drain: &str) -> Vec<Device> {
        self.pair_on(tag, "VBN", source, drain)
    }

    /// The three steering switches from `x`, named with `tag`.
    pub fn switches(&self, tag: &str, x: &str, outputs: [&str; 3], gates: [&str; 3]) -> Vec<Device> {
        ["P", "N", "D"]
            .iter()
            .zip(outputs.iter().zip(gates))
            .map(|(which, (output, gate))| nmos(&format!("MS{which}{tag}"), self.switch, output, gate, x))
            .collect()
    }

    /// Decoder of one cell: GD = not T, GP = T and S, GN = T and not S, from
    /// the sign S and its complement SB.
    pub fn decoder(&self, tag: &str, t: &str, gates: [&str; 3]) -> (Vec<Device>, Vec<Device>) {
        let [gp, gn, gd] = gates;
        let (pp, pn) = (format!("PP{tag}"), format!("PN{tag}"));
        (
            vec![
                nmos(&format!("MNT{tag}"), self.logic_n, gd, t, "VSS"),
                nmos(&format!("MNP1{tag}"), self.logic_n, gp, gd, "VSS"),
                nmos(&format!("MNP2{tag}"), self.logic_n, gp, "SB", "VSS"),
                nmos(&format!("MNN1{tag}"), self.logic_n, gn, gd, "VSS"),
                nmos(&format!("MNN2{tag}"), self.logic_n, gn, "S", "VSS"),
            ],
            vec![
                pmos(&format!("MPT{tag}"), self.logic_p, gd, t, "VDD"),
                pmos(&format!("MPP1{tag}"), self.logic_p, &pp, gd, "VDD"),
                pmos(&format!("MPP2{tag}"), self.logic_p, gp, "SB", &pp),
                pmos(&format!("MPN1{tag}"), self.logic_p, &pn, gd, "VDD"),
                pmos(&format!("MPN2{tag}"), self.logic_p, gn, "S", &pn),
            ],
        )
    }

    /// The inverter that makes SB for every decoder of the cell.
    pub fn sign_inverter(&self) -> (Device, Device) {
        (nmos("MNS", self.logic_n, "SB", "S", "VSS"), pmos("MPS", self.logic_p, "SB", "S", "VDD"))
    }
}

/// Places the devices of a cell in one row, NMOS first, then resistors, then PMOS, each in the order given.
pub fn place(cell: &mut Cell) -> Result<(), Error> {
    let rank = |d: &Device| match d.kind {
        DeviceKind::Nmos => 0,
        DeviceKind::Rppd => 1,
        _ => 2,
    };
    let mut order: Vec<(usize, String)> = cell.devices.iter().map(|d| (rank(d), d.name.clone())).collect();
    order.sort_by_key(|(r, _)| *r);
    let names: Vec<&str> = order.iter().map(|(_, n)| n.as_str()).collect();
    row::build(cell, &names)
}

pub fn describe(sizes: &Sizes) -> Result<Cell, Error> {
    let parts = Parts::new(sizes);
    let gates = ["GP", "GN", "GD"];
    let (decoder_n, decoder_p) = parts.decoder("", "T", gates);
    let (sign_n, sign_p) = parts.sign_inverter();

    let mut cell = Cell::new(NAME, &PORTS);
    cell.devices.extend(parts.pair("1", "SRC1", "X"));
    cell.devices.extend(parts.switches("", "X", ["OUTP", "OUTN", "DUMP"], gates));
    let second = parts.pair("2", "SRC2", "X");
    // the second cascode sits beside the switches, its sources beyond it
    cell.devices.push(second[2].clone());
    cell.devices.extend(second[..2].iter().cloned());
    cell.devices.push(decoder_n[0].clone());
    cell.devices.push(sign_n);
    cell.devices.extend(decoder_n[1..].iter().cloned());
    cell.devices.push(decoder_p[0].clone());
    cell.devices.push(sign_p);
    cell.devices.extend(decoder_p[1..].iter().cloned());
    place(&mut cell)?;
    Ok(cell)
}

/// Sizes for tests that need cells before any sizing has run: the unit of the
/// plan's headroom probe and the parts it was probed with.
pub const PROBE_SIZES: Sizes = Sizes {
    unit: Geometry { w_nm: 1500, l_nm: 8000, fingers: 1, stack: 1 },
    unit_current: 2e-6,
    cascode: Geometry { w_nm: 4000, l_nm: 500, fingers: 1, stack: 1 },
    switch: Geometry { w_nm: 2000, l_nm: 130, fingers: 1, stack: 1 },
    logic_n: Geometry { w_nm: 500, l_nm: 130, fingers: 1, stack: 1 },
    logic_p: Geometry { w_nm: 1000, l_nm: 130, fingers: 1, stack: 1 },
    mirror: Geometry { w_nm: 2000, l_nm: 2000, fingers: 1, stack: 1 },
    vbc_diode: Geometry { w_nm: 500, l_nm: 5000, fingers: 1, stack: 1 },
    ladder: crate::cells::Resistor { w_nm: 500, l_nm: 5000 },
};

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_source_device_has_the_unit_geometry() {
        let cell = describe(&PROBE_SIZES).unwrap();
        let sources: Vec<_> = cell.devices.iter().filter(|d| d.name.starts_with("MU")).collect();
        assert_eq!(sources.len(), 4);
        for device in sources {
            assert_eq!((device.geometry.w_nm, device.geometry.l_nm, device.geometry.stack), (1500, 8000, 1), "{}", device.name);
            assert_eq!(device.gate(), "VBN");
        }
        for name in ["MC1", "MC2"] {
            assert_eq!(cell.device(name).unwrap().gate(), "VBC");
        }
        assert!(!cell.nets().contains("IREF"));
    }
}

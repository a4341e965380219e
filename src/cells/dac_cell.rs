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

/// The parts that the unary cell and the binary branches are built from, so
/// that every source, cascode, switch and gate has the same geometry in both.
pub struct Parts {
    pub unit: Geometry,
    pub cascode: Geometry,
    pub reference_cascode: Geometry,
    pub switch: Geometry,
    pub logic_n: Geometry,
    pub logic_p: Geometry,
    pub vbc_diode: Geometry,
    pub diode_mirror: Geometry,
    pub copy_mirror: Geometry,
}

impl Parts {
    pub fn new(spec: &Spec, chosen: &Unit) -> Parts {
        let sizes = &spec.sizes;
        let cascode = geometry(sizes.cascode);
        Parts {
            unit: Geometry { w_nm: chosen.w_nm, l_nm: chosen.l_nm, fingers: 1, stack: chosen.stack },
            cascode,
            // the reference cascode carries one U current where a cell cascode
            // carries two, so it is half as wide to run at the same current density
            reference_cascode: Geometry { w_nm: (sizes.cascode.w_nm / 2 + 5) / 10 * 10, ..cascode },
            switch: geometry(sizes.switch),
            logic_n: geometry(sizes.logic_nmos),
            logic_p: geometry(sizes.logic_pmos),
            vbc_diode: geometry(sizes.vbc_diode),
            diode_mirror: Geometry { fingers: sizes.diode_fingers, ..geometry(sizes.mirror) },
            copy_mirror: Geometry { fingers: sizes.copy_fingers, ..geometry(sizes.mirror) },
        }
    }

    /// Reference: IREF sets VBN; its U sits under a cascode like every U.
    pub fn reference(&self) -> Vec<Device> {
        vec![nmos("MCR", self.reference_cascode, "IREF", "VBC", "REF"), nmos("MUR", self.unit, "REF", "IREF", "VSS")]
    }

    /// Cascode bias: the tail device gets copy/diode of a U current, so it
    /// sits just below saturation and its drain follows the U's VDSsat.
    pub fn cascode_bias(&self) -> (Vec<Device>, Vec<Device>) {
        (
            vec![
                nmos("MB", self.unit, "PB", "IREF", "VSS"),
                nmos("MT", self.unit, "TAIL", "IREF", "VSS"),
                nmos("MVBC", self.vbc_diode, "VBC", "VBC", "TAIL"),
            ],
            vec![pmos("MP1", self.diode_mirror, "PB", "PB", "VDD"), pmos("MP2", self.copy_mirror, "VBC", "PB", "VDD")],
        )
    }

    /// A pair of U under its own cascode, named with `tag`.
    pub fn pair(&self, tag: &str, source: &str, drain: &str) -> Vec<Device> {
        vec![
            nmos(&format!("MU{tag}A"), self.unit, source, "IREF", "VSS"),
            nmos(&format!("MU{tag}B"), self.unit, source, "IREF", "VSS"),
            nmos(&format!("MC{tag}"), self.cascode, drain, "VBC", source),
        ]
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

pub fn describe(spec: &Spec, chosen: &Unit) -> Result<Cell, Error> {
    let parts = Parts::new(spec, chosen);
    let gates = ["GP", "GN", "GD"];
    let (bias_n, bias_p) = parts.cascode_bias();
    let (decoder_n, decoder_p) = parts.decoder("", "T", gates);
    let (sign_n, sign_p) = parts.sign_inverter();

    let mut cell = Cell::new(NAME, &PORTS);
    cell.devices.extend(parts.reference());
    cell.devices.extend(parts.pair("1", "SRC1", "X"));
    cell.devices.extend(parts.switches("", "X", ["OUTP", "OUTN", "DUMP"], gates));
    let second = parts.pair("2", "SRC2", "X");
    // the second cascode sits beside the switches, its sources beyond it
    cell.devices.push(second[2].clone());
    cell.devices.extend(second[..2].iter().cloned());
    cell.devices.extend(bias_n);
    cell.devices.push(decoder_n[0].clone());
    cell.devices.push(sign_n);
    cell.devices.extend(decoder_n[1..].iter().cloned());
    cell.devices.push(decoder_p[0].clone());
    cell.devices.push(sign_p);
    cell.devices.extend(decoder_p[1..].iter().cloned());
    cell.devices.extend(bias_p);
    place(&mut cell)?;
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

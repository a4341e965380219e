//! Typed cell descriptions. One `Cell` value holds devices, ports, instances of
//! other cells and drawn shapes; the SPICE subcircuit and the GDS are both
//! written from it.

pub mod dac_bias;
pub mod dac_binary;
pub mod dac_cell;
pub mod dac_ladder;
pub mod dac_matrix;

use std::collections::{BTreeMap, BTreeSet};

use crate::layout::{Label, Point, Shape};
use crate::Error;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nmos,
    Pmos,
    /// p+ tie to the substrate; a wire for LVS, no SPICE line
    SubstrateTap,
    /// n+ tie to an NWell; a wire for LVS, no SPICE line
    WellTap,
    /// p+ poly resistor of the kit, terminals 1, 2 and the body's substrate net
    Rppd,
}

/// Transistor geometry: W is the width of one finger, and `stack` devices of
/// length L in series share one gate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Geometry {
    pub w_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
    pub stack: u32,
}

impl Geometry {
    pub fn new(w_nm: i64, l_nm: i64) -> Geometry {
        Geometry { w_nm, l_nm, fingers: 1, stack: 1 }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub geometry: Geometry,
    /// drain, gate, source, bulk for a transistor; the tied net for a tap
    pub terminals: Vec<String>,
}

impl Device {
    pub fn mos(name: &str, kind: DeviceKind, geometry: Geometry, d: &str, g: &str, s: &str, b: &str) -> Device {
        assert!(matches!(kind, DeviceKind::Nmos | DeviceKind::Pmos));
        Device {
            name: name.to_string(),
            kind,
            geometry,
            terminals: [d, g, s, b].iter().map(|net| net.to_string()).collect(),
        }
    }

    pub fn tap(name: &str, kind: DeviceKind, net: &str) -> Device {
        assert!(matches!(kind, DeviceKind::SubstrateTap | DeviceKind::WellTap));
        Device { name: name.to_string(), kind, geometry: Geometry::new(0, 0), terminals: vec![net.to_string()] }
    }

    pub fn resistor(name: &str, w_nm: i64, l_nm: i64, one: &str, two: &str, body: &str) -> Device {
        Device {
            name: name.to_string(),
            kind: DeviceKind::Rppd,
            geometry: Geometry::new(w_nm, l_nm),
            terminals: [one, two, body].iter().map(|net| net.to_string()).collect(),
        }
    }

    pub fn is_transistor(&self) -> bool {
        matches!(self.kind, DeviceKind::Nmos | DeviceKind::Pmos)
    }

    pub fn drain(&self) -> &str {
        &self.terminals[0]
    }

    pub fn gate(&self) -> &str {
        &self.terminals[1]
    }

    pub fn source(&self) -> &str {
        &self.terminals[2]
    }

    pub fn bulk(&self) -> &str {
        &self.terminals[3]
    }

    /// Nodes between the devices of a stack, named as the netlist and the
    /// layout both name them.
    pub fn inner_nets(&self) -> Vec<String> {
        if !self.is_transistor() {
            return Vec::new();
        }
        (0..self.geometry.fingers)
            .flat_map(|finger| (1..self.geometry.stack).map(move |k| format!("{}_{finger}_{k}", self.name)))
            .collect()
    }
}

/// The unit resistor of the R-2R ladders and of the bias filter, nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub w_nm: i64,
    pub l_nm: i64,
}

/// Every device size of the cells, as the sizing chose them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizes {
    pub unit: Geometry,
    /// current of one U, amperes
    pub unit_current: f64,
    pub cascode: Geometry,
    pub switch: Geometry,
    pub logic_n: Geometry,
    pub logic_p: Geometry,
    /// the pmos mirror of the cascode bias, diode and copy alike
    pub mirror: Geometry,
    pub vbc_diode: Geometry,
    pub ladder: Resistor,
}

/// A placed instance of another cell; `connections` follow that cell's ports.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub connections: Vec<String>,
    pub at: Point,
}

#[derive(Clone, Debug, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str]) -> Cell {
        Cell { name: name.to_string(), ports: ports.iter().map(|p| p.to_string()).collect(), ..Cell::default() }
    }

    /// Every net that a device, an instance or a port names.
    pub fn nets(&self) -> BTreeSet<String> {
        let mut nets: BTreeSet<String> = self.ports.iter().cloned().collect();
        for device in &self.devices {
            nets.extend(device.terminals.iter().cloned());
            nets.extend(device.inner_nets());
        }
        for instance in &self.instances {
            nets.extend(instance.connections.iter().cloned());
        }
        nets
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|device| device.name == name)
    }
}

/// The cells of one design, each named once; instances refer to them by name.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: BTreeMap<String, Cell>,
}

impl Library {
    pub fn add(&mut self, cell: Cell) -> Result<(), Error> {
        if self.cells.contains_key(&cell.name) {
            return Err(Error::Design(format!("cell {} is described twice", cell.name)));
        }
        self.cells.insert(cell.name.clone(), cell);
        Ok(())
    }

    pub fn get(&self, name: &str) -> Result<&Cell, Error> {
        self.cells.get(name).ok_or_else(|| Error::Design(format!("cell {name} is not in the library")))
    }

    /// The cells that `top` uses, below it first, `top` last.
    pub fn hierarchy(&self, top: &str) -> Result<Vec<&Cell>, Error> {
        let mut order = Vec::new();
        let mut seen = BTreeSet::new();
        self.visit(top, &mut seen, &mut Vec::new(), &mut order)?;
        Ok(order)
    }

    fn visit<'a>(
        &'a self,
        name: &str,
        seen: &mut BTreeSet<String>,
        path: &mut Vec<String>,
        order: &mut Vec<&'a Cell>,
    ) -> Result<(), Error> {
        if path.iter().any(|p| p == name) {
            return Err(Error::Design(format!("cell {name} instantiates itself through {}", path.join(" > "))));
        }
        if seen.contains(name) {
            return Ok(());
        }
        let cell = self.get(name)?;
        path.push(name.to_string());
        for instance in &cell.instances {
            let child = self.get(&instance.cell)?;
            if child.ports.len() != instance.connections.len() {
                return Err(Error::Design(format!(
                    "instance {} of {} in {name} connects {} nets to {} ports",
                    instance.name,
                    child.name,
                    instance.connections.len(),
                    child.ports.len()
                )));
            }
            self.visit(&instance.cell, seen, path, order)?;
        }
        path.pop();
        seen.insert(name.to_string());
        order.push(cell);
        Ok(())
    }

    /// Checks that every cell's shapes are tagged only with its own nets and
    /// devices, and that every port has a labelled pin.
    pub fn check(&self, top: &str) -> Result<(), Error> {
        for cell in self.hierarchy(top)? {
            let nets = cell.nets();
            for shape in &cell.shapes {
                if let Some(net) = &shape.net {
                    if !nets.contains(net) {
                        return Err(Error::Design(format!("{}: a {} shape carries unknown net {net}", cell.name, shape.layer)));
                    }
                }
                if let Some(device) = &shape.device {
                    if cell.device(device).is_none() {
                        return Err(Error::Design(format!("{}: a shape belongs to unknown device {device}", cell.name)));
                    }
                }
            }
            if cell.name == top {
                for port in &cell.ports {
                    if !cell.labels.iter().any(|label| &label.text == port) {
                        return Err(Error::Design(format!("{}: port {port} has no labelled pin", cell.name)));
                    }
                }
            }
        }
        Ok(())
    }
}

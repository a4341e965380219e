//! The shared bias cell of the matrix. IREF flows into a pair of U under a
//! cascode, with the gates of the pair on the cascode's drain, and sets VBN.
//! A second pair of U on the same gates feeds a pmos mirror, whose copy flows
//! into the diode MVBC and sets VBC. VBC is the VGS of that diode at a copied
//! current, so it follows the square root of that current and never rests on
//! the difference of two currents. VBN leaves the cell through one ladder unit
//! resistor, so that it is a net of its own that the matrix can decouple.

use crate::cells::dac_cell::{nmos, place, pmos, Parts};
use crate::cells::{Cell, Device, Sizes};
use crate::Error;

pub const NAME: &str = "dac_bias";
pub const PORTS: [&str; 5] = ["IREF", "VBN", "VBC", "VDD", "VSS"];
/// U in the cell; IREF is the current of the reference pair.
pub const UNITS: usize = 4;
/// Currents of one U that the cell draws from the supply: IREF into the
/// reference pair, the second pair through the pmos diode and the mirror's copy
/// into the VBC diode, a pair's current each.
pub const SUPPLY_UNITS: usize = 6;

pub fn describe(sizes: &Sizes) -> Result<Cell, Error> {
    let parts = Parts::new(sizes);
    let mut cell = Cell::new(NAME, &PORTS);
    cell.devices.extend(parts.pair_on("R", "IREF", "REF", "IREF"));
    cell.devices.push(nmos("MUBA", sizes.unit, "PB", "IREF", "VSS"));
    cell.devices.push(nmos("MUBB", sizes.unit, "PB", "IREF", "VSS"));
    cell.devices.push(nmos("MVBC", sizes.vbc_diode, "VBC", "VBC", "VSS"));
    cell.devices.push(Device::resistor("RBN", sizes.ladder.w_nm, sizes.ladder.l_nm, "IREF", "VBN", "VSS"));
    cell.devices.push(pmos("MPD", sizes.mirror, "PB", "PB", "VDD"));
    cell.devices.push(pmos("MPC", sizes.mirror, "VBC", "PB", "VDD"));
    place(&mut cell)?;
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::dac_cell::PROBE_SIZES;
    use crate::cells::DeviceKind;

    #[test]
    fn the_reference_is_a_pair_of_u_under_a_cascode_diode() {
        let cell = describe(&PROBE_SIZES).unwrap();
        for name in ["MURA", "MURB"] {
            let device = cell.device(name).unwrap();
            assert_eq!((device.drain(), device.gate()), ("REF", "IREF"), "{name}");
            assert_eq!(device.geometry, PROBE_SIZES.unit);
        }
        let cascode = cell.device("MCR").unwrap();
        assert_eq!((cascode.drain(), cascode.gate(), cascode.source()), ("IREF", "VBC", "REF"));
        assert_eq!(cascode.geometry, PROBE_SIZES.cascode);
        let units = cell.devices.iter().filter(|d| d.kind == DeviceKind::Nmos && d.geometry == PROBE_SIZES.unit).count();
        assert_eq!(units, UNITS);
    }

    #[test]
    fn vbc_is_a_diode_fed_by_the_mirror() {
        let cell = describe(&PROBE_SIZES).unwrap();
        let diode = cell.device("MVBC").unwrap();
        assert_eq!((diode.drain(), diode.gate(), diode.source()), ("VBC", "VBC", "VSS"));
        let copy = cell.device("MPC").unwrap();
        assert_eq!((copy.drain(), copy.gate()), ("VBC", "PB"));
        let on_vbc: Vec<&str> = cell.devices.iter().filter(|d| d.is_transistor() && d.drain() == "VBC").map(|d| d.name.as_str()).collect();
        assert_eq!(on_vbc, ["MVBC", "MPC"]);
    }
}

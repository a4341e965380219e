use crate::kit::models;

/// Source and bulk of the pmos decks.
pub const SUPPLY: f64 = 1.2;

/// Size range of the kit's models per device, in metres (W per finger).
pub const MODEL_W: (f64, f64) = (0.15e-6, 10e-6);
pub const MODEL_L: (f64, f64) = (0.13e-6, 10e-6);
/// Grid of every drawn W and L.
pub const GRID_NM: i64 = 10;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceType {
    Nmos,
    Pmos,
}

impl DeviceType {
    pub fn model(self) -> &'static str {
        match self {
            DeviceType::Nmos => models::NMOS_LV,
            DeviceType::Pmos => models::PMOS_LV,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            DeviceType::Nmos => "nmos",
            DeviceType::Pmos => "pmos",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bias {
    /// gate-source voltage, magnitude
    Vgs(f64),
    /// drain current, magnitude
    Current(f64),
}

/// A device or stack of `stack` devices in series with one gate, each W by L
/// (metres) with `fingers` fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub kind: DeviceType,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    pub stack: u32,
}

/// Magnitudes, in volts, amperes and siemens. `vt` and `vdsat` are those of
/// the device at the source end of the stack.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OperatingPoint {
    pub vgs: f64,
    pub vds: f64,
    pub id: f64,
    pub vt: f64,
    pub gm: f64,
    pub gds: f64,
    pub vdsat: f64,
}

impl OperatingPoint {
    pub fn vov(&self) -> f64 {
        self.vgs - self.vt
    }

    pub fn gm_over_id(&self) -> f64 {
        self.gm / self.id
    }
}

/// The device lines of a stack between `drain`, `gate` and `source`, bulk at
/// `bulk`, named `prefix` 1, 2 and on from the source end.
pub fn stack_lines(device: &Device, prefix: &str, drain: &str, gate: &str, source: &str, bulk: &str) -> String {
    let mut text = String::new();
    for k in 1..=device.stack {
        let below = if k == 1 { source.to_string() } else { format!("{prefix}_{}", k - 1) };
        let above = if k == device.stack { drain.to_string() } else { format!("{prefix}_{k}") };
        text.push_str(&format!(
            "x{prefix}{k} {above} {gate} {below} {bulk} {} w={:e} l={:e} ng={}\n",
            device.kind.model(),
            device.w,
            device.l,
            device.fingers
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_stack_is_a_chain_from_the_source() {
        let device = Device { kind: DeviceType::Nmos, w: 1.5e-6, l: 8e-6, fingers: 1, stack: 2 };
        let lines = stack_lines(&device, "m", "d", "g", "0", "0");
        assert_eq!(lines, "xm1 m_1 g 0 0 sg13_lv_nmos w=1.5e-6 l=8e-6 ng=1\nxm2 d g m_1 0 sg13_lv_nmos w=1.5e-6 l=8e-6 ng=1\n");
    }
}

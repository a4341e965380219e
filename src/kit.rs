//! The IHP SG13G2 kit: where it lies, how ngspice is run on it, its layers and
//! the rule values that the generators use. Every rule value is named by its
//! rule in the kit's layout rules document (SG13G2 Layout Rules).

use std::fmt;
use std::path::{Path, PathBuf};

use crate::Error;

pub const KIT_NAME: &str = "ihp-sg13g2";

/// A GDS layer and datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} ({}/{})", self.name, self.number, self.datatype)
    }
}

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, number, datatype }
}

pub mod layers {
    use super::{layer, Layer};

    pub const ACTIV: Layer = layer("Activ", 1, 0);
    pub const GATPOLY: Layer = layer("GatPoly", 5, 0);
    pub const CONT: Layer = layer("Cont", 6, 0);
    pub const NSD: Layer = layer("nSD", 7, 0);
    pub const METAL1: Layer = layer("Metal1", 8, 0);
    pub const METAL1_PIN: Layer = layer("Metal1.pin", 8, 2);
    pub const METAL1_TEXT: Layer = layer("Metal1.text", 8, 25);
    pub const METAL2: Layer = layer("Metal2", 10, 0);
    pub const METAL2_PIN: Layer = layer("Metal2.pin", 10, 2);
    pub const METAL2_TEXT: Layer = layer("Metal2.text", 10, 25);
    pub const PSD: Layer = layer("pSD", 14, 0);
    pub const VIA1: Layer = layer("Via1", 19, 0);
    pub const SALBLOCK: Layer = layer("SalBlock", 28, 0);
    pub const VIA2: Layer = layer("Via2", 29, 0);
    pub const METAL3: Layer = layer("Metal3", 30, 0);
    pub const METAL3_PIN: Layer = layer("Metal3.pin", 30, 2);
    pub const METAL3_TEXT: Layer = layer("Metal3.text", 30, 25);
    pub const VIA3: Layer = layer("Via3", 49, 0);
    pub const METAL4: Layer = layer("Metal4", 50, 0);
    pub const METAL4_PIN: Layer = layer("Metal4.pin", 50, 2);
    pub const METAL4_TEXT: Layer = layer("Metal4.text", 50, 25);
    pub const VIA4: Layer = layer("Via4", 66, 0);
    pub const METAL5: Layer = layer("Metal5", 67, 0);
    pub const METAL5_PIN: Layer = layer("Metal5.pin", 67, 2);
    pub const METAL5_TEXT: Layer = layer("Metal5.text", 67, 25);
    pub const NWELL: Layer = layer("NWell", 31, 0);
    pub const SUBSTRATE: Layer = layer("Substrate", 40, 0);
    pub const EXTBLOCK: Layer = layer("EXTBlock", 111, 0);
    pub const POLYRES: Layer = layer("PolyRes", 128, 0);
}

/// Rule values in nanometres (areas in square nanometres).
pub mod rules {
    // Activ
    pub const ACT_A_WIDTH: i64 = 150;
    pub const ACT_B_SPACE: i64 = 210;
    pub const ACT_C_SD_EXTENSION: i64 = 230;

    // GatPoly
    pub const GAT_A_WIDTH: i64 = 130;
    pub const GAT_B_SPACE: i64 = 180;
    pub const GAT_C_ENDCAP: i64 = 180;
    pub const GAT_D_SPACE_TO_ACTIV: i64 = 70;
    pub const GAT_E_AREA: i64 = 90_000;

    // Cont
    pub const CNT_A_WIDTH: i64 = 160;
    pub const CNT_B_SPACE: i64 = 180;
    pub const CNT_C_ACTIV_ENCLOSURE: i64 = 70;
    pub const CNT_D_GATPOLY_ENCLOSURE: i64 = 70;
    pub const CNT_E_POLY_CONT_TO_ACTIV: i64 = 140;
    pub const CNT_F_ACTIV_CONT_TO_GATPOLY: i64 = 110;
    pub const CNT_G2_PSD_OVERLAP: i64 = 90;

    // Metal1
    pub const M1_A_WIDTH: i64 = 160;
    pub const M1_B_SPACE: i64 = 180;
    pub const M1_C1_CONT_ENDCAP: i64 = 50;
    pub const M1_D_AREA: i64 = 90_000;

    // Metal(n), n > 1
    pub const MN_A_WIDTH: i64 = 200;
    pub const MN_B_SPACE: i64 = 210;
    pub const MN_C_VIA_ENCLOSURE: i64 = 5;
    pub const MN_C1_VIA_ENDCAP: i64 = 50;
    pub const MN_D_AREA: i64 = 144_000;
    /// Mn.e: space to a line wider than 0.39 um over a parallel run of more than 1 um
    pub const MN_E_WIDE_SPACE: i64 = 240;

    // Via1 and Via(n)
    pub const V1_A_WIDTH: i64 = 190;
    pub const V1_B_SPACE: i64 = 220;
    pub const V1_C_M1_ENCLOSURE: i64 = 10;
    pub const V1_C1_M1_ENDCAP: i64 = 50;
    pub const VN_A_WIDTH: i64 = 190;
    pub const VN_B_SPACE: i64 = 220;
    pub const VN_C1_ENDCAP: i64 = 50;

    // implants and wells
    pub const PSD_C_PACTIV_IN_NWELL: i64 = 180;
    pub const PSD_C1_PACTIV_IN_PWELL: i64 = 30;
    pub const PSD_D_SPACE_TO_NACTIV: i64 = 180;
    pub const PSD_I_PFET_GATE_ENCLOSURE: i64 = 300;
    pub const PSD_J_SPACE_TO_NFET_GATE: i64 = 300;
    pub const NW_A_WIDTH: i64 = 620;
    pub const NW_C_PACTIV_ENCLOSURE: i64 = 310;
    pub const NW_D_SPACE_TO_NACTIV: i64 = 310;
    pub const NW_E_TIE_ENCLOSURE: i64 = 240;
    pub const NW_F_SPACE_TO_SUBSTRATE_TIE: i64 = 240;

    // latch-up: largest distance from diffusion to a tie of its well
    pub const LU_A_PACTIV_TO_NWELL_TIE: i64 = 20_000;
    pub const LU_B_NACTIV_TO_SUBSTRATE_TIE: i64 = 20_000;

    // poly resistors
    pub const RPPD_A_WIDTH: i64 = 500;
    pub const RPPD_B_PSD_ENCLOSURE: i64 = 180;
    pub const RPPD_C_SALBLOCK_TO_CONT: i64 = 200;
    pub const RPPD_D_EXTBLOCK_ENCLOSURE: i64 = 180;
    pub const SAL_C_EXTENSION: i64 = 200;
}

/// The kit as found on this machine.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// Finds the kit from `PDK_ROOT` and a kit name, which must be ihp-sg13g2.
    pub fn locate(pdk_root: Option<&str>, name: &str) -> Result<Kit, Error> {
        if name != KIT_NAME {
            return Err(Error::Kit(format!(
                "kit '{name}' is not supported: emesizer generates for {KIT_NAME} only (set kit = \"{KIT_NAME}\" in the specification)"
            )));
        }
        let pdk_root = match pdk_root {
            Some(value) if !value.trim().is_empty() => value,
            _ => {
                return Err(Error::Kit(format!(
                    "PDK_ROOT is not set: export PDK_ROOT=<folder that holds {KIT_NAME}> (on this machine /opt/pdk)"
                )))
            }
        };
        let root = Path::new(pdk_root).join(name);
        if !root.is_dir() {
            return Err(Error::Kit(format!(
                "kit folder {} is missing: PDK_ROOT must be the folder that holds {KIT_NAME}",
                root.display()
            )));
        }
        let kit = Kit { root };
        for needed in [kit.spiceinit(), kit.models().join("cornerMOSlv.lib")] {
            if !needed.is_file() {
                return Err(Error::Kit(format!(
                    "kit file {} is missing: the {KIT_NAME} installation under PDK_ROOT is incomplete",
                    needed.display()
                )));
            }
        }
        Ok(kit)
    }

    /// Finds the kit from the environment.
    pub fn from_env(name: &str) -> Result<Kit, Error> {
        let pdk_root = std::env::var("PDK_ROOT").ok();
        Kit::locate(pdk_root.as_deref(), name)
    }

    pub fn pdk_root(&self) -> &Path {
        self.root.parent().expect("kit folder has a parent")
    }

    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }
}

/// Device model names of the kit.
pub mod models {
    pub const NMOS_LV: &str = "sg13_lv_nmos";
    pub const PMOS_LV: &str = "sg13_lv_pmos";
    pub const RPPD: &str = "rppd";
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unsupported_kit_name_is_refused() {
        let err = Kit::locate(Some("/opt/pdk"), "nokit").unwrap_err().to_string();
        assert!(err.contains("nokit"), "{err}");
        assert!(err.contains(KIT_NAME), "{err}");
    }

    #[test]
    fn missing_pdk_root_names_the_variable() {
        for value in [None, Some(""), Some("  ")] {
            let err = Kit::locate(value, KIT_NAME).unwrap_err().to_string();
            assert!(err.contains("PDK_ROOT is not set"), "{err}");
        }
    }

    #[test]
    fn missing_kit_folder_names_the_folder() {
        let empty = crate::scratch::Scratch::new("empty-pdk-root");
        let err = Kit::locate(empty.to_str(), KIT_NAME).unwrap_err().to_string();
        assert!(err.contains(&format!("{}/ihp-sg13g2", empty.display())), "{err}");
        assert!(err.contains("is missing"), "{err}");
    }

    #[test]
    fn incomplete_kit_names_the_missing_file() {
        let root = crate::scratch::Scratch::new("bare-pdk-root");
        std::fs::create_dir_all(root.join(KIT_NAME)).unwrap();
        let err = Kit::locate(root.to_str(), KIT_NAME).unwrap_err().to_string();
        assert!(err.contains(".spiceinit"), "{err}");
    }
}

//! The typed specification. Every value carries its unit in the file
//! ("1.08 V", "2 uA"); a missing or unknown key, a wrong unit or a value out
//! of range stops the program before anything is built or simulated.

use std::path::Path;

use serde::Deserialize;

use crate::Error;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    Volt,
    Ampere,
    Metre,
    Second,
    Lsb,
    Percent,
}

impl Unit {
    fn symbol(self) -> &'static str {
        match self {
            Unit::Volt => "V",
            Unit::Ampere => "A",
            Unit::Metre => "m",
            Unit::Second => "s",
            Unit::Lsb => "LSB",
            Unit::Percent => "%",
        }
    }
}

/// Parses "1.5 um", "2 uA", "0.5 V", "1 %" or "0.5 LSB" into SI units
/// (percent and LSB are kept as written).
pub fn parse_quantity(text: &str, unit: Unit) -> Result<f64, String> {
    let text = text.trim();
    let split = text
        .find(|c: char| !(c.is_ascii_digit() || matches!(c, '.' | '-' | '+' | 'e' | 'E')))
        .unwrap_or(text.len());
    // an exponent marker right before the unit ("2e" of "2eV") is not a number
    let (number, suffix) = text.split_at(split);
    let value: f64 = number.trim().parse().map_err(|_| format!("'{text}' does not start with a number"))?;
    if !value.is_finite() {
        return Err(format!("'{text}' is not a finite number"));
    }
    let suffix = suffix.trim();
    let symbol = unit.symbol();
    if matches!(unit, Unit::Lsb | Unit::Percent) {
        return if suffix == symbol { Ok(value) } else { Err(format!("'{text}' must be given in {symbol}")) };
    }
    let Some(prefix) = suffix.strip_suffix(symbol) else {
        return Err(format!("'{text}' must be given in {symbol} (with an SI prefix where needed)"));
    };
    let scale = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" | "µ" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return Err(format!("'{text}' has an unknown prefix '{prefix}' before {symbol}")),
    };
    Ok(value * scale)
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSpec {
    kit: String,
    bits: u32,
    unary_bits: u32,
    binary_bits: u32,
    channels: u32,
    unit_current: String,
    supply: String,
    supply_judged: String,
    output_low: String,
    #[serde(rename = "yield")]
    yields: RawYield,
    comparator: RawComparator,
    sizes: RawSizes,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawYield {
    dnl: String,
    dnl_yield: String,
    inl: String,
    inl_yield: String,
    gain_mismatch: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawComparator {
    offset_sigma: String,
    decision_time: String,
    decision_overdrive: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    w: String,
    l: String,
    #[serde(default)]
    stack: Option<u32>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLogic {
    nmos_w: String,
    pmos_w: String,
    l: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawBias {
    mirror_w: String,
    mirror_l: String,
    diode_fingers: u32,
    copy_fingers: u32,
    vbc_diode: RawDevice,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSizes {
    unit: RawDevice,
    cascode: RawDevice,
    switch: RawDevice,
    logic: RawLogic,
    bias: RawBias,
}

/// A transistor size in nanometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub w_nm: i64,
    pub l_nm: i64,
    pub stack: u32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sizes {
    pub unit: Size,
    pub cascode: Size,
    pub switch: Size,
    pub logic_nmos: Size,
    pub logic_pmos: Size,
    pub mirror: Size,
    pub diode_fingers: u32,
    pub copy_fingers: u32,
    pub vbc_diode: Size,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub kit: String,
    pub bits: u32,
    pub unary_bits: u32,
    pub binary_bits: u32,
    pub channels: u32,
    /// binary branch current (two U), amperes
    pub unit_current: f64,
    pub supply: f64,
    pub supply_judged: f64,
    pub output_low: f64,
    pub dnl_lsb: f64,
    pub dnl_yield_pct: f64,
    pub inl_lsb: f64,
    pub inl_yield_pct: f64,
    pub gain_mismatch_pct: f64,
    pub offset_sigma: f64,
    pub decision_time: f64,
    pub decision_overdrive: f64,
    pub sizes: Sizes,
}

impl Spec {
    /// Current of one unit device U, half a binary branch.
    pub fn u_current(&self) -> f64 {
        self.unit_current / 2.0
    }
}

struct Reader {
    errors: Vec<String>,
}

impl Reader {
    fn quantity(&mut self, key: &str, text: &str, unit: Unit, min: f64, max: f64) -> f64 {
        match parse_quantity(text, unit) {
            Ok(value) if value >= min && value <= max => value,
            Ok(value) => {
                self.errors.push(format!("{key} = {value:e} {} is outside {min:e} to {max:e}", unit.symbol()));
                value
            }
            Err(reason) => {
                self.errors.push(format!("{key}: {reason}"));
                f64::NAN
            }
        }
    }

    fn integer(&mut self, key: &str, value: u32, min: u32, max: u32) -> u32 {
        if value < min || value > max {
            self.errors.push(format!("{key} = {value} is outside {min} to {max}"));
        }
        value
    }

    fn length_nm(&mut self, key: &str, text: &str, min_um: f64, max_um: f64) -> i64 {
        let metres = self.quantity(key, text, Unit::Metre, min_um * 1e-6, max_um * 1e-6);
        let nm = metres * 1e9;
        if !nm.is_finite() {
            return 0;
        }
        let rounded = nm.round();
        if (nm - rounded).abs() > 1e-6 || rounded as i64 % 10 != 0 {
            self.errors.push(format!("{key} = {text} is not on the 10 nm grid"));
        }
        rounded as i64
    }

    fn device(&mut self, key: &str, raw: &RawDevice) -> Size {
        // the model's range: 0.15 um to 10 um in W, 0.13 um to 10 um in L
        let w_nm = self.length_nm(&format!("{key}.w"), &raw.w, 0.3, 10.0);
        let l_nm = self.length_nm(&format!("{key}.l"), &raw.l, 0.13, 10.0);
        let stack = self.integer(&format!("{key}.stack"), raw.stack.unwrap_or(1), 1, 3);
        Size { w_nm, l_nm, stack }
    }
}

pub fn parse(text: &str, origin: &str) -> Result<Spec, Error> {
    let raw: RawSpec = toml::from_str(text).map_err(|e| Error::Spec(format!("{origin}: {}", e.to_string().trim())))?;
    let mut r = Reader { errors: Vec::new() };
    let bits = r.integer("bits", raw.bits, 4, 16);
    let unary_bits = r.integer("unary_bits", raw.unary_bits, 1, 8);
    let binary_bits = r.integer("binary_bits", raw.binary_bits, 1, 6);
    if unary_bits + binary_bits + 1 != bits {
        r.errors.push(format!("bits = {bits} must be the sign plus unary_bits plus binary_bits ({})", unary_bits + binary_bits + 1));
    }
    let channels = r.integer("channels", raw.channels, 1, 2);
    let unit_current = r.quantity("unit_current", &raw.unit_current, Unit::Ampere, 0.1e-6, 50e-6);
    let supply = r.quantity("supply", &raw.supply, Unit::Volt, 1.0, 1.5);
    let supply_judged = r.quantity("supply_judged", &raw.supply_judged, Unit::Volt, 1.0, 1.5);
    let output_low = r.quantity("output_low", &raw.output_low, Unit::Volt, 0.2, 1.0);
    if supply_judged > supply {
        r.errors.push("supply_judged must not exceed supply".to_string());
    }
    let y = &raw.yields;
    let dnl_lsb = r.quantity("yield.dnl", &y.dnl, Unit::Lsb, 0.01, 4.0);
    let dnl_yield_pct = r.quantity("yield.dnl_yield", &y.dnl_yield, Unit::Percent, 50.0, 99.99);
    let inl_lsb = r.quantity("yield.inl", &y.inl, Unit::Lsb, 0.01, 8.0);
    let inl_yield_pct = r.quantity("yield.inl_yield", &y.inl_yield, Unit::Percent, 50.0, 99.99);
    let gain_mismatch_pct = r.quantity("yield.gain_mismatch", &y.gain_mismatch, Unit::Percent, 0.01, 10.0);
    let c = &raw.comparator;
    let offset_sigma = r.quantity("comparator.offset_sigma", &c.offset_sigma, Unit::Volt, 0.1e-3, 50e-3);
    let decision_time = r.quantity("comparator.decision_time", &c.decision_time, Unit::Second, 10e-12, 100e-9);
    let decision_overdrive = r.quantity("comparator.decision_overdrive", &c.decision_overdrive, Unit::Volt, 0.1e-3, 100e-3);
    let s = &raw.sizes;
    let unit = r.device("sizes.unit", &s.unit);
    let cascode = r.device("sizes.cascode", &s.cascode);
    let switch = r.device("sizes.switch", &s.switch);
    let logic_l = r.length_nm("sizes.logic.l", &s.logic.l, 0.13, 10.0);
    let logic_nmos = Size { w_nm: r.length_nm("sizes.logic.nmos_w", &s.logic.nmos_w, 0.3, 10.0), l_nm: logic_l, stack: 1 };
    let logic_pmos = Size { w_nm: r.length_nm("sizes.logic.pmos_w", &s.logic.pmos_w, 0.3, 10.0), l_nm: logic_l, stack: 1 };
    let b = &s.bias;
    let mirror = Size {
        w_nm: r.length_nm("sizes.bias.mirror_w", &b.mirror_w, 0.3, 10.0),
        l_nm: r.length_nm("sizes.bias.mirror_l", &b.mirror_l, 0.13, 10.0),
        stack: 1,
    };
    let diode_fingers = r.integer("sizes.bias.diode_fingers", b.diode_fingers, 1, 16);
    let copy_fingers = r.integer("sizes.bias.copy_fingers", b.copy_fingers, 1, 16);
    if copy_fingers >= diode_fingers {
        r.errors.push("sizes.bias.copy_fingers must be fewer than diode_fingers, so that the tail device leaves saturation".to_string());
    }
    let vbc_diode = r.device("sizes.bias.vbc_diode", &b.vbc_diode);
    for (key, size) in [("sizes.cascode", cascode), ("sizes.switch", switch), ("sizes.bias.vbc_diode", vbc_diode)] {
        if size.stack != 1 {
            r.errors.push(format!("{key}.stack must be 1; only the unit device is stacked"));
        }
    }
    if !r.errors.is_empty() {
        return Err(Error::Spec(format!("{origin}:\n  {}", r.errors.join("\n  "))));
    }
    let kit = raw.kit;
    let sizes = Sizes { unit, cascode, switch, logic_nmos, logic_pmos, mirror, diode_fingers, copy_fingers, vbc_diode };
    Ok(Spec {
        kit,
        bits,
        unary_bits,
        binary_bits,
        channels,
        unit_current,
        supply,
        supply_judged,
        output_low,
        dnl_lsb,
        dnl_yield_pct,
        inl_lsb,
        inl_yield_pct,
        gain_mismatch_pct,
        offset_sigma,
        decision_time,
        decision_overdrive,
        sizes,
    })
}

pub fn read(path: &Path) -> Result<Spec, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::Spec(format!("cannot read the specification {}: {e}", path.display())))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const DAC11: &str = include_str!("../specs/dac11.toml");

    fn with(from: &str, to: &str) -> String {
        assert!(DAC11.contains(from), "{from} is not in the specification");
        DAC11.replacen(from, to, 1)
    }

    fn error(text: &str) -> String {
        parse(text, "test").unwrap_err().to_string()
    }

    #[test]
    fn the_release_specification_reads() {
        let spec = parse(DAC11, "dac11").unwrap();
        assert_eq!(spec.bits, 11);
        assert_eq!(spec.sizes.unit, Size { w_nm: 1500, l_nm: 8000, stack: 1 });
        assert!((spec.supply_judged - 1.08).abs() < 1e-12);
        assert!((spec.u_current() - 2e-6).abs() < 1e-15);
    }

    #[test]
    fn quantities_need_their_unit() {
        assert_eq!(parse_quantity("1.5 um", Unit::Metre).unwrap(), 1.5e-6);
        assert_eq!(parse_quantity("2uA", Unit::Ampere).unwrap(), 2e-6);
        assert_eq!(parse_quantity("0.5 LSB", Unit::Lsb).unwrap(), 0.5);
        assert!(parse_quantity("1.5", Unit::Metre).is_err());
        assert!(parse_quantity("1.5 uV", Unit::Metre).is_err());
        assert!(parse_quantity("1.5 km", Unit::Metre).is_err());
        assert!(parse_quantity("um", Unit::Metre).is_err());
        assert!(parse_quantity("1 LSB", Unit::Percent).is_err());
    }

    #[test]
    fn an_unknown_key_is_named() {
        let err = error(&format!("{DAC11}\nspeed = 3\n"));
        assert!(err.contains("unknown field `speed`"), "{err}");
        let err = error(&with("[sizes.unit]", "[sizes.unit]\nfingers = 2"));
        assert!(err.contains("unknown field `fingers`"), "{err}");
    }

    #[test]
    fn a_missing_key_is_named() {
        let err = error(&with("output_low = \"0.5 V\"\n", ""));
        assert!(err.contains("missing field `output_low`"), "{err}");
    }

    #[test]
    fn a_wrong_unit_is_named() {
        let err = error(&with("output_low = \"0.5 V\"", "output_low = \"0.5 A\""));
        assert!(err.contains("output_low"), "{err}");
        assert!(err.contains("must be given in V"), "{err}");
    }

    #[test]
    fn values_just_past_a_range_are_refused() {
        let err = error(&with("l = \"8 um\"", "l = \"10.01 um\""));
        assert!(err.contains("sizes.unit.l"), "{err}");
        assert!(parse(&with("l = \"8 um\"", "l = \"10 um\""), "test").is_ok());
        let err = error(&with("l = \"0.13 um\"", "l = \"0.12 um\""));
        assert!(err.contains("sizes.switch.l"), "{err}");
        let err = error(&with("stack = 1", "stack = 4"));
        assert!(err.contains("sizes.unit.stack = 4"), "{err}");
        let err = error(&with("w = \"1.5 um\"", "w = \"1.505 um\""));
        assert!(err.contains("10 nm grid"), "{err}");
    }

    #[test]
    fn inconsistent_bits_are_refused() {
        let err = error(&with("bits = 11", "bits = 10"));
        assert!(err.contains("bits = 10"), "{err}");
    }

    #[test]
    fn garbled_toml_is_refused() {
        let err = error("bits = = 11");
        assert!(err.starts_with("specification: test"), "{err}");
    }
}

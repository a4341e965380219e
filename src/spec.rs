//! The typed specification. Every value carries its unit in the file
//! ("1.08 V", "2 uA"); a missing or unknown key, a wrong unit or a value out
//! of range stops the program before anything is built or simulated.

use std::path::Path;

use serde::Deserialize;

use crate::Error;

/// Least distance of output_low below supply_judged. The compliance row and
/// the sizing's headroom check judge the cell's current between VDD and
/// output_low, and the next stage holds the outputs and VREF at output_low
/// (the driver's virtual ground and the mirror's PMOS input buffer of the
/// reference paper, Dual 11-Bit Current-Steering D/A Converter for the
/// Transmission of I-Q Encoded Information, section 1.2). A narrower window
/// leaves the cascode and the switch untested and the next stage no room.
pub const OUTPUT_HEADROOM: f64 = 0.3;

/// Channels that `build` draws: the matrix holds channels A and B.
pub const CHANNELS: u32 = crate::cells::dac_matrix::CHANNELS.len() as u32;
/// Binary bits that `build` draws: each channel's ladders have this many branches.
pub const BINARY_BITS: u32 = crate::cells::dac_binary::BRANCHES as u32;
/// Unary bits that `build` draws. At 8 unary bits (255 cells a channel) the
/// top-level router did not finish within 45 minutes, so the range ends at 7.
pub const UNARY_BITS: (u32, u32) = (1, 7);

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
    let exponent = match prefix {
        "" => 0,
        "m" => -3,
        "u" | "µ" => -6,
        "n" => -9,
        "p" => -12,
        "f" => -15,
        _ => return Err(format!("'{text}' has an unknown prefix '{prefix}' before {symbol}")),
    };
    // the prefix joins the decimal exponent, so that "0.38 uA" reads exactly as 0.38e-6
    let (mantissa, written) = match number.trim().split_once(['e', 'E']) {
        Some((mantissa, power)) => (mantissa, power.parse::<i32>().map_err(|_| format!("'{text}' has a bad exponent"))?),
        None => (number.trim(), 0),
    };
    format!("{mantissa}e{}", written + exponent).parse().map_err(|_| format!("'{text}' does not start with a number"))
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

#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub kit: String,
    pub bits: u32,
    pub unary_bits: u32,
    pub binary_bits: u32,
    pub channels: u32,
    /// binary branch current (two U), amperes, or None where the sizing chooses it
    pub unit_current: Option<f64>,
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
}


struct Reader {
    errors: Vec<String>,
}

impl Reader {
    /// A quantity between two limits written with their unit ("0.2 V", "16 uA").
    fn quantity(&mut self, key: &str, text: &str, unit: Unit, min: &str, max: &str) -> f64 {
        let limit = |written: &str| parse_quantity(written, unit).unwrap_or_else(|e| panic!("the limit of {key}: {e}"));
        let (low, high) = (limit(min), limit(max));
        match parse_quantity(text, unit) {
            // a prefix such as "100 ns" can land one rounding step past the bound
            Ok(value) if value >= low * (1.0 - 1e-12) && value <= high * (1.0 + 1e-12) => value,
            Ok(value) => {
                self.errors.push(format!("{key} = {} is outside {min} to {max}", text.trim()));
                value
            }
            Err(reason) => {
                self.errors.push(format!("{key}: {reason}"));
                f64::NAN
            }
        }
    }

    /// An integer that must lie in what `build` draws, refused with the supported values and why.
    fn supported(&mut self, key: &str, value: u32, (min, max): (u32, u32), reason: &str) -> u32 {
        if value < min || value > max {
            let values = if min == max { format!("value {min}") } else { format!("{min} to {max}") };
            self.errors.push(format!("{key} = {value} is outside the supported {values}, because {reason}"));
        }
        value
    }
}

/// The dotted name of the table whose header holds `span`, named up to the
/// span's end, or None outside a header.
fn table_at(text: &str, span: std::ops::Range<usize>) -> Option<String> {
    let head = text.get(..span.end)?;
    let line = &head[head.rfind('\n').map_or(0, |k| k + 1)..];
    let name: String = line.trim_start().strip_prefix('[')?.chars().filter(|c| !matches!(c, '[' | ']') && !c.is_whitespace()).collect();
    (!name.is_empty()).then_some(name)
}

fn toml_error(text: &str, origin: &str, error: toml::de::Error) -> Error {
    // toml puts a missing key at the header of its table, or at line 1 for the top level
    if let Some(key) = error.message().strip_prefix("missing field ") {
        let table = error.span().and_then(|span| table_at(text, span)).map_or("the top level".to_string(), |name| format!("[{name}]"));
        return Error::Spec(format!("{origin}: the key {key} is missing from {table}; add it as specs/dac11.toml gives it"));
    }
    Error::Spec(format!("{origin}: {}", error.to_string().trim()))
}

pub fn parse(text: &str, origin: &str) -> Result<Spec, Error> {
    let table: toml::Table = toml::from_str(text).map_err(|e| toml_error(text, origin, e))?;
    if table.is_empty() {
        return Err(Error::Spec(format!("the specification {origin} is empty; write its keys as specs/dac11.toml gives them")));
    }
    let raw: RawSpec = toml::from_str(text).map_err(|e| toml_error(text, origin, e))?;
    let mut r = Reader { errors: Vec::new() };
    let bits_range = (1 + UNARY_BITS.0 + BINARY_BITS, 1 + UNARY_BITS.1 + BINARY_BITS);
    let bits = r.supported("bits", raw.bits, bits_range, "bits is the sign plus unary_bits plus binary_bits");
    let unary_bits = r.supported(
        "unary_bits",
        raw.unary_bits,
        UNARY_BITS,
        &format!("the matrix is drawn for at most {} unary cells a channel", (1 << UNARY_BITS.1) - 1),
    );
    let binary_bits = r.supported(
        "binary_bits",
        raw.binary_bits,
        (BINARY_BITS, BINARY_BITS),
        &format!("the R-2R ladders are drawn with {BINARY_BITS} branches"),
    );
    if unary_bits + binary_bits + 1 != bits {
        r.errors.push(format!("bits = {bits} must be the sign plus unary_bits plus binary_bits ({})", unary_bits + binary_bits + 1));
    }
    let channels = r.supported("channels", raw.channels, (CHANNELS, CHANNELS), "the matrix is drawn with channels A and B");
    let unit_current = match raw.unit_current.trim() {
        "sized" => None,
        text => Some(r.quantity("unit_current", text, Unit::Ampere, "0.2 uA", "16 uA")),
    };
    let supply = r.quantity("supply", &raw.supply, Unit::Volt, "1 V", "1.5 V");
    let supply_judged = r.quantity("supply_judged", &raw.supply_judged, Unit::Volt, "1 V", "1.5 V");
    let output_low = r.quantity("output_low", &raw.output_low, Unit::Volt, "0.2 V", "1 V");
    if supply_judged > supply {
        r.errors.push("supply_judged must not exceed supply".to_string());
    }
    // a nanovolt of slack, so that limits written to the millivolt hold through rounding
    if supply_judged - output_low < OUTPUT_HEADROOM - 1e-9 {
        let highest = ((supply_judged - OUTPUT_HEADROOM) * 1e6).round() / 1e6;
        r.errors.push(format!(
            "output_low = {} must lie at least {OUTPUT_HEADROOM} V below supply_judged = {}. The compliance row and the sizing's \
             headroom check judge the cell's current between VDD and output_low, and the next stage holds the outputs and VREF at \
             output_low, so a narrower window leaves the cascode and the switch untested and the next stage no room. Set \
             output_low to at most {highest} V or raise supply_judged",
            raw.output_low.trim(),
            raw.supply_judged.trim()
        ));
    }
    let y = &raw.yields;
    let dnl_lsb = r.quantity("yield.dnl", &y.dnl, Unit::Lsb, "0.01 LSB", "4 LSB");
    let dnl_yield_pct = r.quantity("yield.dnl_yield", &y.dnl_yield, Unit::Percent, "50 %", "99.99 %");
    let inl_lsb = r.quantity("yield.inl", &y.inl, Unit::Lsb, "0.01 LSB", "8 LSB");
    let inl_yield_pct = r.quantity("yield.inl_yield", &y.inl_yield, Unit::Percent, "50 %", "99.99 %");
    let gain_mismatch_pct = r.quantity("yield.gain_mismatch", &y.gain_mismatch, Unit::Percent, "0.01 %", "10 %");
    let c = &raw.comparator;
    let offset_sigma = r.quantity("comparator.offset_sigma", &c.offset_sigma, Unit::Volt, "0.1 mV", "50 mV");
    let decision_time = r.quantity("comparator.decision_time", &c.decision_time, Unit::Second, "10 ps", "100 ns");
    let decision_overdrive = r.quantity("comparator.decision_overdrive", &c.decision_overdrive, Unit::Volt, "0.1 mV", "100 mV");
    if !r.errors.is_empty() {
        return Err(Error::Spec(format!("{origin}:\n  {}", r.errors.join("\n  "))));
    }
    let kit = raw.kit;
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
    })
}

impl Spec {
    /// Every parsed value on a line of its own, numbers in their shortest
    /// exact form, so that comments, spacing and the way a value is written
    /// ("1.0 V" or "1000 mV") do not change it.
    pub fn canonical(&self) -> String {
        // no `..` here, so that a new field fails to compile until it is rendered
        let Spec {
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
        } = self;
        let unit_current = unit_current.map_or("sized".to_string(), |value| format!("{value:?}"));
        format!(
            "kit = {kit:?}\nbits = {bits}\nunary_bits = {unary_bits}\nbinary_bits = {binary_bits}\nchannels = {channels}\n\
             unit_current = {unit_current}\nsupply = {supply:?}\nsupply_judged = {supply_judged:?}\noutput_low = {output_low:?}\n\
             dnl_lsb = {dnl_lsb:?}\ndnl_yield_pct = {dnl_yield_pct:?}\ninl_lsb = {inl_lsb:?}\ninl_yield_pct = {inl_yield_pct:?}\n\
             gain_mismatch_pct = {gain_mismatch_pct:?}\noffset_sigma = {offset_sigma:?}\ndecision_time = {decision_time:?}\n\
             decision_overdrive = {decision_overdrive:?}\n"
        )
    }

    /// SHA-256 of the canonical rendering, in hex.
    pub fn sha256(&self) -> String {
        crate::sha256_hex(self.canonical().as_bytes())
    }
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
        assert!((spec.output_low - 0.5).abs() < 1e-12);
        assert!((spec.supply_judged - 1.08).abs() < 1e-12);
        assert_eq!(spec.unit_current, None);
        let fixed = parse(&with("unit_current = \"sized\"", "unit_current = \"2.6 uA\""), "fixed").unwrap();
        assert!((fixed.unit_current.unwrap() - 2.6e-6).abs() < 1e-15);
    }

    #[test]
    fn quantities_need_their_unit() {
        assert_eq!(parse_quantity("1.5 um", Unit::Metre).unwrap(), 1.5e-6);
        assert_eq!(parse_quantity("2uA", Unit::Ampere).unwrap(), 2e-6);
        assert_eq!(parse_quantity("0.38 uA", Unit::Ampere).unwrap(), 0.38e-6);
        assert_eq!(parse_quantity("1.5e3 nA", Unit::Ampere).unwrap(), 1.5e-6);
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
        let err = error(&with("[comparator]", "[comparator]\nfingers = 2"));
        assert!(err.contains("unknown field `fingers`"), "{err}");
        // device sizes come from the sizing, not from the specification
        let err = error(&format!("{DAC11}\n[sizes.cascode]\nw = \"4 um\"\nl = \"0.5 um\"\n"));
        assert!(err.contains("unknown field `sizes`"), "{err}");
    }

    #[test]
    fn a_missing_key_is_named() {
        let err = error(&with("output_low = \"0.5 V\"\n", ""));
        assert!(err.contains("`output_low` is missing"), "{err}");
    }

    #[test]
    fn a_wrong_unit_is_named() {
        let err = error(&with("output_low = \"0.5 V\"", "output_low = \"0.5 A\""));
        assert!(err.contains("output_low"), "{err}");
        assert!(err.contains("must be given in V"), "{err}");
    }

    /// The release specification with one key set, by its dotted path.
    fn set(path: &str, value: toml::Value) -> String {
        set_in(DAC11, path, value)
    }

    fn set_in(base: &str, path: &str, value: toml::Value) -> String {
        let mut table: toml::Table = base.parse().unwrap();
        let mut keys: Vec<&str> = path.split('.').collect();
        let last = keys.pop().unwrap();
        let mut at = &mut table;
        for key in keys {
            at = at.get_mut(key).and_then(|v| v.as_table_mut()).unwrap_or_else(|| panic!("no table {key} in {path}"));
        }
        assert!(at.contains_key(last), "no key {path}");
        at.insert(last.to_string(), value);
        toml::to_string(&table).unwrap()
    }

    fn set_all(values: &[(&str, &str)]) -> String {
        let mut spec = DAC11.to_string();
        for (key, value) in values {
            let line = spec.lines().find(|l| l.starts_with(&format!("{key} = "))).unwrap_or_else(|| panic!("no top-level {key}")).to_string();
            spec = spec.replacen(&line, &format!("{key} = \"{value}\""), 1);
        }
        spec
    }

    fn text(value: &str) -> toml::Value {
        toml::Value::String(value.to_string())
    }

    #[test]
    fn values_just_past_each_range_are_refused() {
        // key, a value just below its range, just above it, and both edges
        let quantities = [
            ("unit_current", "0.199 uA", "16.01 uA", "0.2 uA", "16 uA"),
            ("supply", "0.999 V", "1.501 V", "1.08 V", "1.5 V"),
            ("supply_judged", "0.999 V", "1.501 V", "1.0 V", "1.2 V"),
            ("output_low", "0.199 V", "1.001 V", "0.2 V", "1.0 V"),
            ("yield.dnl", "0.009 LSB", "4.001 LSB", "0.01 LSB", "4 LSB"),
            ("yield.dnl_yield", "49.9 %", "99.991 %", "50 %", "99.99 %"),
            ("yield.inl", "0.009 LSB", "8.001 LSB", "0.01 LSB", "8 LSB"),
            ("yield.inl_yield", "49.9 %", "99.991 %", "50 %", "99.99 %"),
            ("yield.gain_mismatch", "0.009 %", "10.001 %", "0.01 %", "10 %"),
            ("comparator.offset_sigma", "0.099 mV", "50.01 mV", "0.1 mV", "50 mV"),
            ("comparator.decision_time", "9.9 ps", "100.1 ns", "10 ps", "100 ns"),
            ("comparator.decision_overdrive", "0.099 mV", "100.1 mV", "0.1 mV", "100 mV"),
        ];
        for (key, below, above, low, high) in quantities {
            for past in [below, above] {
                let err = error(&set(key, text(past)));
                assert!(err.contains(key) && err.contains("outside"), "{key} = {past}: {err}");
            }
            // the highest output_low needs the supplies raised to keep its headroom
            let base = if key == "output_low" { set_all(&[("supply", "1.5 V"), ("supply_judged", "1.5 V")]) } else { DAC11.to_string() };
            for edge in [low, high] {
                assert!(parse(&set_in(&base, key, text(edge)), "edge").is_ok(), "{key} = {edge} is refused");
            }
        }
        let err = error(&set("supply_judged", text("1.3 V")));
        assert!(err.contains("must not exceed supply"), "{err}");
    }

    /// The release specification with its segmentation set, bits following the sign plus magnitude rule.
    fn segmented(unary: i64, binary: i64, channels: i64) -> String {
        let mut text = set("unary_bits", toml::Value::Integer(unary));
        for (key, value) in [("binary_bits", binary), ("channels", channels), ("bits", 1 + unary + binary)] {
            text = set_in(&text, key, toml::Value::Integer(value));
        }
        text
    }

    #[test]
    fn only_a_segmentation_that_build_draws_is_accepted() {
        for unary in [1, 7] {
            let spec = parse(&segmented(unary, 4, 2), "edge").unwrap_or_else(|e| panic!("unary_bits = {unary}: {e}"));
            assert_eq!((spec.unary_bits, spec.bits), (unary as u32, unary as u32 + 5));
        }
        for (unary, binary, channels, refusal) in [
            (6, 4, 1, "channels = 1 is outside the supported value 2"),
            (6, 4, 3, "channels = 3 is outside the supported value 2"),
            (6, 4, 0, "channels = 0 is outside the supported value 2"),
            (6, 3, 2, "binary_bits = 3 is outside the supported value 4"),
            (6, 5, 2, "binary_bits = 5 is outside the supported value 4"),
            (0, 4, 2, "unary_bits = 0 is outside the supported 1 to 7"),
            (8, 4, 2, "unary_bits = 8 is outside the supported 1 to 7"),
        ] {
            let err = error(&segmented(unary, binary, channels));
            assert!(err.contains(refusal), "{refusal}: {err}");
        }
        // bits follows the other two, and its own range names them
        for (bits, refusal) in [(5, "bits = 5 is outside the supported 6 to 12"), (13, "bits = 13 is outside the supported 6 to 12")] {
            let err = error(&set("bits", toml::Value::Integer(bits)));
            assert!(err.contains(refusal), "{refusal}: {err}");
        }
    }

    #[test]
    fn the_output_window_leaves_headroom() {
        let flat = set_all(&[("supply", "1.0 V"), ("supply_judged", "1.0 V"), ("output_low", "1.0 V")]);
        let err = error(&flat);
        assert!(err.contains("output_low = 1.0 V") && err.contains("supply_judged = 1.0 V") && err.contains("0.3 V"), "{err}");
        // at 1.08 V judged the rule puts output_low at 0.78 V or below
        for inside in ["0.779 V", "0.78 V"] {
            assert!(parse(&set("output_low", text(inside)), "inside").is_ok(), "output_low = {inside} is refused");
        }
        let err = error(&set("output_low", text("0.781 V")));
        assert!(err.contains("output_low = 0.781 V must lie at least 0.3 V below supply_judged = 1.08 V"), "{err}");
        // and it follows supply_judged
        assert!(parse(&set_all(&[("supply_judged", "1.0 V"), ("output_low", "0.7 V")]), "edge").is_ok());
        let err = error(&set_all(&[("supply_judged", "1.0 V"), ("output_low", "0.701 V")]));
        assert!(err.contains("at least 0.3 V below supply_judged = 1.0 V"), "{err}");
    }

    #[test]
    fn an_empty_specification_is_called_empty() {
        for empty in ["", "\n  \n", "# a comment only\n"] {
            let err = error(empty);
            assert!(err.contains("the specification test is empty"), "{empty:?}: {err}");
        }
    }

    #[test]
    fn a_missing_key_is_named_with_its_table_and_no_position() {
        let err = error(&with("output_low = \"0.5 V\"\n", ""));
        assert!(err.contains("output_low") && err.contains("top level"), "{err}");
        assert!(!err.contains("line 1, column 1") && !err.contains("column"), "{err}");
        let err = error(&with("decision_time = \"1 ns\"\n", ""));
        assert!(err.contains("`decision_time`") && err.contains("[comparator]") && !err.contains("column"), "{err}");
        let comparator = &DAC11[DAC11.find("[comparator]").unwrap()..];
        let err = error(&with(comparator, ""));
        assert!(err.contains("`comparator`") && err.contains("top level") && !err.contains("column"), "{err}");
        let err = error(&with("dnl = \"0.5 LSB\"\n", ""));
        assert!(err.contains("`dnl`") && err.contains("[yield]"), "{err}");
    }

    #[test]
    fn limits_are_printed_in_the_unit_of_the_key() {
        for (key, past, range) in [
            ("output_low", "1.001 V", "outside 0.2 V to 1 V"),
            ("yield.dnl_yield", "49.9 %", "outside 50 % to 99.99 %"),
            ("yield.dnl", "4.001 LSB", "outside 0.01 LSB to 4 LSB"),
            ("unit_current", "0.199 uA", "outside 0.2 uA to 16 uA"),
            ("comparator.decision_time", "9.9 ps", "outside 10 ps to 100 ns"),
            ("comparator.offset_sigma", "50.01 mV", "outside 0.1 mV to 50 mV"),
        ] {
            let err = error(&set(key, text(past)));
            assert!(err.contains(&format!("{key} = {past} is {range}")), "{key} = {past}: {err}");
        }
    }

    #[test]
    fn the_hash_follows_the_values_and_not_the_writing() {
        let release = parse(DAC11, "dac11").unwrap().sha256();
        assert_eq!(release.len(), 64);
        let rewritten = format!("# a comment\n\n{}", DAC11.replace(" = ", "   =   ").replace("\"1.2 V\"", "\"1200 mV\"").replace("\"0.5 V\"", "\"0.50 V\""));
        assert_ne!(rewritten, DAC11);
        assert_eq!(parse(&rewritten, "rewritten").unwrap().sha256(), release);
        assert_eq!(parse(&set("kit", text("ihp-sg13g2")), "reordered").unwrap().sha256(), release);
        for (key, value) in [("yield.dnl", "0.49 LSB"), ("output_low", "0.51 V"), ("unit_current", "2 uA"), ("comparator.decision_time", "2 ns")] {
            assert_ne!(parse(&set(key, text(value)), "changed").unwrap().sha256(), release, "{key} = {value}");
        }
        assert_ne!(parse(&segmented(5, 4, 2), "changed").unwrap().sha256(), release);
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

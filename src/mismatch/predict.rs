use std::fmt::Write;
use std::path::PathBuf;

use super::*;
use crate::device::GRID_NM;
use crate::gmid::{self, Bias};

/// A number with an optional SI prefix and unit symbol ("2u", "2um", "0.55",
/// "200mV", "1.5e-6").
pub fn parse_value(text: &str, symbol: &str) -> Result<f64, String> {
    let trimmed = text.trim();
    let split = trimmed
        .find(|c: char| !(c.is_ascii_digit() || matches!(c, '.' | '-' | '+' | 'e' | 'E')))
        .unwrap_or(trimmed.len());
    let (number, suffix) = trimmed.split_at(split);
    let value: f64 = number.parse().map_err(|_| format!("'{text}' is not a number"))?;
    let scale = |prefix: &str| match prefix {
        "" => Some(1.0),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        _ => None,
    };
    let factor = scale(suffix)
        .or_else(|| suffix.strip_suffix(symbol).and_then(scale))
        .ok_or_else(|| format!("'{text}' has an unknown suffix '{suffix}': give a number with an optional prefix f, p, n, u or m and an optional unit {symbol}"))?;
    let value = value * factor;
    if value.is_finite() { Ok(value) } else { Err(format!("'{text}' is not a finite number")) }
}

fn micrometres(metres: f64) -> f64 {
    (metres * 1e12).round() / 1e6
}

fn volts(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// Refuses a device outside the model's range, W per finger from 0.15 um to
/// 10 um and L from 0.13 um to 10 um, or off the 10 nm grid. Sizes are
/// compared in picometres, so that a value at an end or on the grid is taken.
pub fn check_size(device: &Device) -> Result<(), Error> {
    if device.fingers == 0 {
        return Err(Error::Design("a device needs at least one finger".into()));
    }
    if device.stack == 0 {
        return Err(Error::Argument("--stack", "a stack needs at least one device, not 0: give --stack 1 or more".into()));
    }
    let picometres = |metres: f64| (metres * 1e12).round() as i64;
    let inside = |value: f64, (low, high): (f64, f64)| value.is_finite() && (picometres(low)..=picometres(high)).contains(&picometres(value));
    let finger = device.w / device.fingers as f64;
    if !inside(finger, MODEL_W) {
        return Err(Error::Argument(
            "--w",
            format!(
                "W = {} um per finger lies outside the model's range of {} um to {} um: give a width in that range",
                micrometres(finger),
                micrometres(MODEL_W.0),
                micrometres(MODEL_W.1)
            ),
        ));
    }
    if !inside(device.l, MODEL_L) {
        let longer = if device.l > MODEL_L.1 { ", and use --stack for a longer gate" } else { "" };
        return Err(Error::Argument(
            "--l",
            format!(
                "L = {} um per device lies outside the model's range of {} um to {} um: give a length in that range{longer}",
                micrometres(device.l),
                micrometres(MODEL_L.0),
                micrometres(MODEL_L.1)
            ),
        ));
    }
    for (argument, name, value) in [("--w", "W", finger), ("--l", "L", device.l)] {
        if picometres(value) % (GRID_NM * 1000) != 0 {
            let below = picometres(value).div_euclid(GRID_NM * 1000) * GRID_NM * 1000;
            let [lower, upper] = [below, below + GRID_NM * 1000].map(|pm| micrometres(pm as f64 * 1e-12));
            return Err(Error::Argument(
                argument,
                format!(
                    "{name} = {} um lies off the {GRID_NM} nm grid of drawn sizes: give a multiple of {GRID_NM} nm, such as {lower} um or {upper} um",
                    micrometres(value)
                ),
            ));
        }
    }
    Ok(())
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Given {
    Overdrive(f64),
    Bias(Bias),
}

impl Given {
    pub fn argument(self) -> &'static str {
        match self {
            Given::Overdrive(_) => "--vov",
            Given::Bias(Bias::Vgs(_)) => "--vgs",
            Given::Bias(Bias::Current(_)) => "--id",
        }
    }
}

/// Widening of each end of the fit's range of overdrives. ngspice gives VGS and VT to 6 significant digits,
/// 1 uV below 1 V and 10 uV from 1 V up, so VGS - VT of a bias at an end can fall a few microvolts outside it.
pub const OVERDRIVE_TOLERANCE_UV: i64 = 10;

/// Refuses a bias whose overdrive lies outside the fit's range `fitted`, widened by
/// OVERDRIVE_TOLERANCE_UV at each end, or whose |VGS| lies above the supply. Either figure is None while it
/// is not known yet, before the operating point has been simulated. Voltages are compared in microvolts, so
/// that a value at an end is taken.
pub fn check_bias(given: Given, vgs: Option<f64>, vov: Option<f64>, fitted: (f64, f64)) -> Result<(), Error> {
    let microvolts = |value: f64| (value * 1e6).round() as i64;
    let refuse = |message: String| Err(Error::Argument(given.argument(), message));
    let vt = vgs.zip(vov).map(|(vgs, vov)| vgs - vov);
    if let Some(vgs) = vgs
        && !(vgs.is_finite() && microvolts(vgs) <= microvolts(SUPPLY))
    {
        return refuse(match (given, vt) {
            (Given::Overdrive(vov), Some(vt)) => format!(
                "VGS = VT + Vov = {} V + {} V lies above the supply of {SUPPLY} V: give an overdrive of at most {} V",
                volts(vt),
                volts(vov),
                volts(SUPPLY - vt)
            ),
            (Given::Bias(Bias::Current(current)), _) => {
                format!("{} needs |VGS| = {} V, above the supply of {SUPPLY} V: give a smaller current", gmid::amperes(current), volts(vgs))
            }
            _ => format!("|VGS| = {} V lies above the supply of {SUPPLY} V: give a VGS of at most {SUPPLY} V", volts(vgs)),
        });
    }
    if let Some(vov) = vov {
        let (low, high) = fitted;
        let widened = microvolts(low) - OVERDRIVE_TOLERANCE_UV..=microvolts(high) + OVERDRIVE_TOLERANCE_UV;
        if vov.is_finite() && widened.contains(&microvolts(vov)) {
            return Ok(());
        }
        let range = format!(
            "the fit's range of {} V to {} V (each end widened by {OVERDRIVE_TOLERANCE_UV} uV, the resolution of VGS and VT from ngspice)",
            volts(low),
            volts(high)
        );
        return refuse(match (given, vt) {
            (Given::Bias(Bias::Vgs(vgs)), Some(vt)) => format!(
                "Vov = VGS - VT = {} V - {} V = {} V lies outside {range}: give a VGS from {} V to {} V",
                volts(vgs),
                volts(vt),
                volts(vov),
                volts(vt + low),
                volts(vt + high)
            ),
            (Given::Bias(Bias::Current(current)), Some(vt)) => format!(
                "{} gives Vov = {} V at VGS = {} V, outside {range}: give a {} current",
                gmid::amperes(current),
                volts(vov),
                volts(vt + vov),
                if vov > high { "smaller" } else { "larger" }
            ),
            _ => format!("Vov = {} V lies outside {range}: give an overdrive in that range", volts(vov)),
        });
    }
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub struct Request {
    pub device: Device,
    pub given: Given,
    pub corner: &'static Corner,
    pub fit: PathBuf,
    pub out: PathBuf,
}

pub struct Prediction {
    pub op: OperatingPoint,
    pub vov: f64,
    pub gm_over_id: f64,
    pub sigma: f64,
    pub terms: [f64; TERMS.len()],
}

pub fn predict(request: &Request, fit: &Fit) -> Result<Prediction, Error> {
    check_size(&request.device)?;
    let given = request.given;
    match given {
        Given::Overdrive(vov) => check_bias(given, None, Some(vov), fit.range.vov)?,
        Given::Bias(Bias::Vgs(vgs)) => check_bias(given, Some(vgs), None, fit.range.vov)?,
        Given::Bias(Bias::Current(_)) => {}
    }
    let (kit, ngspice_path) = tools()?;
    let folder = request.out.join("predict").join(format!("{}_{}", geometry_name(&request.device), request.corner.name));
    let op = |name: &str, bias: Bias| {
        gmid::operating_point(&kit, &ngspice_path, &folder.join(name), &request.device, bias, VDS, request.corner)
    };
    let (op, vov) = match given {
        Given::Overdrive(vov) => {
            let vt = op("vt", Bias::Vgs(VT_GATE))?.vt;
            check_bias(given, Some(vt + vov), Some(vov), fit.range.vov)?;
            (op("op", Bias::Vgs(vt + vov))?, vov)
        }
        Given::Bias(bias) => {
            let point = op("op", bias)?;
            check_bias(given, Some(point.vgs), Some(point.vov()), fit.range.vov)?;
            (point, point.vov())
        }
    };
    let gm_over_id = usable_gm_over_id(&op)?;
    let c = fit.coefficients(request.device.kind);
    Ok(Prediction {
        op,
        vov,
        gm_over_id,
        sigma: ratio_sigma(c, &request.device, gm_over_id),
        terms: ratio_terms(c, &request.device, gm_over_id),
    })
}

pub fn prediction_text(request: &Request, fit: &Fit, p: &Prediction) -> String {
    let d = &request.device;
    let c = fit.coefficients(d.kind);
    let mut text = String::new();
    writeln!(text, "device = {}\nw_um = {}\nl_um = {}\nstack = {}\ncorner = {}", d.kind.model(), um(d.w), um(d.l), d.stack, request.corner.name).unwrap();
    writeln!(text, "vgs_v = {:.4}\nvt_v = {:.4}\nvov_v = {:.4}\nvov_gm_v = {:.4}\nid_ua = {:.4}", p.op.vgs, p.op.vt, p.vov, gm_overdrive(p.gm_over_id), p.op.id * 1e6)
        .unwrap();
    writeln!(text, "gm_over_id_per_v = {:.4}", p.gm_over_id).unwrap();
    writeln!(text, "sigma_ratio_pct = {:.4}", p.sigma * 100.0).unwrap();
    for (term, value) in TERMS.iter().zip(p.terms) {
        writeln!(text, "sigma_{}_term_pct = {:.4}", term.name, value.sqrt() * 100.0).unwrap();
    }
    writeln!(text, "formula: {FORMULA}, n = {}, the stack counting as one device, with {OVERDRIVE_RULE}", d.stack).unwrap();
    writeln!(text, "overdrives: vov_v is VGS - VT, and vov_gm_v is 2 ID/gm, the Vov of the formula").unwrap();
    writeln!(
        text,
        "coefficients: A_VT = {:.3} mV um, A_beta = {:.3} % um, sigma_dW = {:.1} nm, sigma_dL = {:.1} nm ({})",
        c.a_vt * 1e9,
        c.a_beta * 1e8,
        c.sigma_dw * 1e9,
        c.sigma_dl * 1e9,
        request.fit.display()
    )
    .unwrap();
    let source = match request.given {
        Given::Overdrive(_) => format!("VT from an operating point at VGS = {VT_GATE} V, then the point at VGS = VT + Vov"),
        Given::Bias(Bias::Vgs(_)) => "the operating point at the given VGS".to_string(),
        Given::Bias(Bias::Current(_)) => "the operating point at the given current".to_string(),
    };
    writeln!(
        text,
        "operating point: {source}, |VDS| = {VDS} V, at {} ({} C), gm/ID with gm by steps of the gate",
        request.corner.name, request.corner.temp
    )
    .unwrap();
    if request.corner.name != fit.corner {
        writeln!(text, "note: the coefficients were fitted at {}, and only the operating point is taken at {}", fit.corner, request.corner.name).unwrap();
    }
    let inside = |value: f64, (low, high): (f64, f64)| value >= low * (1.0 - 1e-9) && value <= high * (1.0 + 1e-9);
    let length = d.l * d.stack as f64;
    if !inside(d.w, fit.range.w) || !inside(length, fit.range.l) {
        writeln!(
            text,
            "note: the size lies outside the fitted range (W from {} um to {} um, nL from {} um to {} um), so the prediction is an extrapolation",
            um(fit.range.w.0),
            um(fit.range.w.1),
            um(fit.range.l.0),
            um(fit.range.l.1)
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mismatch::testing::*;

    #[test]
    fn a_prediction_prints_vov_vt_and_gm_over_id() {
        let fit = example_fit();
        let request = Request {
            device: Device { stack: 2, ..nmos(2e-6, 10e-6) },
            given: Given::Overdrive(0.1),
            corner: corner_named("ff_cold").unwrap(),
            fit: PathBuf::from("build/fit/pelgrom.toml"),
            out: PathBuf::from("build"),
        };
        let op = OperatingPoint { vgs: 0.307, vds: VDS, id: 0.28e-6, vt: 0.2054, gm: 16.57 * 0.28e-6, gds: 1e-9, vdsat: 0.128 };
        let gm_over_id = usable_gm_over_id(&op).unwrap();
        let c = fit.coefficients(DeviceType::Nmos);
        let prediction =
            Prediction { op, vov: 0.1, gm_over_id, sigma: ratio_sigma(c, &request.device, gm_over_id), terms: ratio_terms(c, &request.device, gm_over_id) };
        let text = prediction_text(&request, &fit, &prediction);
        // 2 ID/gm = 2 / 16.57 = 0.1207 V beside VGS - VT = 0.1 V
        for line in [
            "vt_v = 0.2054\n",
            "vov_v = 0.1000\n",
            "vov_gm_v = 0.1207\n",
            "gm_over_id_per_v = 16.5700\n",
            "4 A_VT^2 / (W nL Vov^2)",
            "n = 2",
            OVERDRIVE_RULE,
            "vov_v is VGS - VT, and vov_gm_v is 2 ID/gm",
        ] {
            assert!(text.contains(line), "{line}: {text}");
        }
        assert!(text.contains(&format!("sigma_ratio_pct = {:.4}\n", prediction.sigma * 100.0)), "{text}");
        for (term, value) in TERMS.iter().zip(prediction.terms) {
            assert!(text.contains(&format!("sigma_{}_term_pct = {:.4}\n", term.name, value.sqrt() * 100.0)), "{}: {text}", term.name);
        }
        assert!(text.contains(&format!("formula: {FORMULA}, n = 2")), "{text}");
        assert!(!text.contains("(gm/ID)^2"), "{text}");
        assert!(text.contains("fitted at tt") && text.contains("extrapolation"), "{text}");
        assert!(text.contains("nL from 0.6 um to 10 um)") && !text.contains("Vov from"), "{text}");

        let inside = Request { device: nmos(2e-6, 10e-6), ..request };
        let text = prediction_text(&inside, &fit, &prediction);
        assert!(!text.contains("extrapolation"), "{text}");
        let wide = Request { device: nmos(10.01e-6, 10e-6), ..inside };
        assert!(prediction_text(&wide, &fit, &prediction).contains("W from 0.6 um to 10 um"));
    }

    #[test]
    fn values_take_prefixes_and_units() {
        assert_eq!(parse_value("2u", "m").unwrap(), 2e-6);
        assert_eq!(parse_value("2um", "m").unwrap(), 2e-6);
        assert_eq!(parse_value("1.5e-6", "m").unwrap(), 1.5e-6);
        assert_eq!(parse_value("0.55", "V").unwrap(), 0.55);
        assert_eq!(parse_value("200mV", "V").unwrap(), 0.2);
        assert_eq!(parse_value("2uA", "A").unwrap(), 2e-6);
        for bad in ["", "u", "2x", "2 uu", "2uV", "nan", "1e999"] {
            assert!(parse_value(bad, "A").is_err(), "{bad}");
        }
    }

    #[test]
    fn the_model_range_at_its_edges() {
        let size = |w: &str, l: &str| check_size(&nmos(parse_value(w, "m").unwrap(), parse_value(l, "m").unwrap()));
        assert!(size("0.15u", "0.13u").is_ok());
        assert!(size("10u", "10u").is_ok());
        let err = size("0.149u", "1u").unwrap_err().to_string();
        assert!(err.contains("0.15 um to 10 um"), "{err}");
        assert!(size("10.01u", "1u").is_err());
        let err = size("1u", "0.129u").unwrap_err().to_string();
        assert!(err.contains("0.13 um to 10 um"), "{err}");
        assert!(size("1u", "10.01u").is_err());
        // W is per finger
        assert!(check_size(&Device { fingers: 2, ..nmos(20e-6, 1e-6) }).is_ok());
        assert!(check_size(&Device { fingers: 2, ..nmos(0.29e-6, 1e-6) }).is_err());
        assert!(check_size(&Device { stack: 0, ..nmos(1e-6, 1e-6) }).is_err());
    }

    #[test]
    fn an_off_grid_size_names_its_option_and_the_grid() {
        let size = |w: &str, l: &str, fingers: u32| {
            check_size(&Device { fingers, ..nmos(parse_value(w, "m").unwrap(), parse_value(l, "m").unwrap()) })
        };
        assert!(size("2u", "3.01u", 1).is_ok());
        assert!(size("2.01u", "3u", 1).is_ok());
        assert!(size("0.15u", "0.13u", 1).is_ok());
        assert!(size("4.02u", "3u", 2).is_ok());
        let err = size("2u", "3.005u", 1).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 3.005 um lies off the 10 nm grid of drawn sizes") && err.ends_with("such as 3 um or 3.01 um"), "{err}");
        let err = size("2u", "3.0099u", 1).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 3.0099 um") && err.ends_with("3 um or 3.01 um"), "{err}");
        let err = size("2.005u", "3u", 1).unwrap_err().to_string();
        assert!(err.starts_with("--w: W = 2.005 um lies off the 10 nm grid"), "{err}");
        let err = size("2u", "3.0001u", 1).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 3.0001 um"), "{err}");
        // W per finger
        let err = size("4.01u", "3u", 2).unwrap_err().to_string();
        assert!(err.starts_with("--w: W = 2.005 um"), "{err}");
        // the model's range comes first
        let err = size("2u", "50.005u", 1).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 50.005 um per device lies outside the model's range"), "{err}");
    }

    #[test]
    fn sizes_print_to_the_picometre() {
        let length = |text: &str| parse_value(text, "m").unwrap();
        assert_eq!(length("50u") * 1e6, 49.99999999999999);
        let err = check_size(&nmos(1e-6, length("50u"))).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 50 um per device lies outside the model's range of 0.13 um to 10 um") && err.contains("--stack"), "{err}");
        let err = check_size(&nmos(1e-6, length("0.1u"))).unwrap_err().to_string();
        assert!(err.starts_with("--l: L = 0.1 um per device") && !err.contains("--stack"), "{err}");
        let err = check_size(&nmos(length("0.1499u"), 1e-6)).unwrap_err().to_string();
        assert!(err.starts_with("--w: W = 0.1499 um per finger lies outside the model's range of 0.15 um to 10 um"), "{err}");
        let err = check_size(&Device { stack: 0, ..nmos(1e-6, 1e-6) }).unwrap_err().to_string();
        assert!(err.starts_with("--stack:"), "{err}");
        assert!(check_size(&nmos(f64::NAN, 1e-6)).is_err());
        assert!(check_size(&nmos(1e-6, f64::INFINITY)).is_err());
    }

    const FITTED: (f64, f64) = (0.1, 0.3);

    fn overdrive(vov: f64) -> Result<(), Error> {
        check_bias(Given::Overdrive(vov), None, Some(vov), FITTED)
    }

    #[test]
    fn the_overdrive_rule_at_both_ends() {
        assert!(overdrive(0.1).is_ok());
        assert!(overdrive(0.1 - 0.4e-6).is_ok());
        assert!(overdrive(0.2).is_ok());
        assert!(overdrive(0.3).is_ok());
        assert!(overdrive(300.0 * 1e-3).is_ok());
        assert!(overdrive(0.3 + 0.4e-6).is_ok());
        assert!(overdrive(0.1 - 10e-6).is_ok());
        assert!(overdrive(0.3 + 10e-6).is_ok());
        for past in [0.1 - 11e-6, 0.3 + 11e-6, 0.0999, 0.3001, 2.0, 0.0, -0.2, f64::NAN, f64::INFINITY] {
            let err = overdrive(past).unwrap_err().to_string();
            assert!(err.starts_with("--vov: Vov = ") && err.contains("0.1 V to 0.3 V"), "{past}: {err}");
        }
        assert!(check_bias(Given::Overdrive(0.2), None, Some(0.2), (0.15, 0.25)).is_ok());
        assert!(check_bias(Given::Overdrive(0.14), None, Some(0.14), (0.15, 0.25)).is_err());
        assert!(check_bias(Given::Overdrive(0.26), None, Some(0.26), (0.15, 0.25)).is_err());
    }

    #[test]
    fn an_overdrive_a_few_microvolts_outside_the_fit_is_taken() {
        // ngspice gave VGS = 0.318789 V and VT = 0.21879 V for 1.5774 uA, the current printed at --vov 0.1
        let given = Given::Bias(Bias::Current(1.5774e-6));
        assert!(check_bias(given, Some(0.318789), Some(0.318789 - 0.21879), FITTED).is_ok());
        let given = Given::Bias(Bias::Vgs(0.31878));
        assert!(check_bias(given, Some(0.31878), Some(0.31878 - 0.21879), FITTED).is_ok());
        assert!(check_bias(given, Some(0.31878), Some(0.31878 - 0.218791), FITTED).is_err());
        let given = Given::Bias(Bias::Current(20e-6));
        assert!(check_bias(given, Some(0.51), Some(0.30001), FITTED).is_ok());
        let err = check_bias(given, Some(0.51), Some(0.300011), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--id: 20 uA gives Vov = 0.300011 V") && err.ends_with("give a smaller current"), "{err}");
        assert!(err.contains("each end widened by 10 uV, the resolution of VGS and VT from ngspice"), "{err}");
    }

    #[test]
    fn the_supply_rule_at_its_end() {
        let vgs = |value: f64| check_bias(Given::Bias(Bias::Vgs(value)), Some(value), None, FITTED);
        assert!(vgs(1.2).is_ok());
        assert!(vgs(1.2 + 0.4e-6).is_ok());
        assert!(vgs(1.199999).is_ok());
        for past in [1.2 + 1e-6, 1.2001, 1.5, f64::NAN, f64::INFINITY] {
            let err = vgs(past).unwrap_err().to_string();
            assert!(err.starts_with("--vgs: |VGS| = ") && err.contains("supply of 1.2 V"), "{past}: {err}");
        }

        // --vov as VT + Vov
        let given = Given::Overdrive(0.3);
        assert!(check_bias(given, Some(1.2), Some(0.3), FITTED).is_ok());
        let err = check_bias(given, Some(1.2001), Some(0.3), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--vov: VGS = VT + Vov = 0.9001 V + 0.3 V") && err.contains("at most 0.2999 V"), "{err}");

        // --id after the operating point
        let given = Given::Bias(Bias::Current(5e-3));
        assert!(check_bias(given, Some(1.2), Some(0.3), FITTED).is_ok());
        let err = check_bias(given, Some(1.2001), Some(0.3), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--id: 5 mA needs |VGS| = 1.2001 V"), "{err}");
    }

    #[test]
    fn a_simulated_overdrive_names_its_argument_and_fix() {
        let given = Given::Bias(Bias::Vgs(0.9));
        assert!(check_bias(given, Some(0.5), Some(0.3), FITTED).is_ok());
        let err = check_bias(given, Some(0.9), Some(0.68), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--vgs: Vov = VGS - VT = 0.9 V - 0.22 V = 0.68 V") && err.contains("VGS from 0.32 V to 0.52 V"), "{err}");

        let high = Given::Bias(Bias::Current(20e-6));
        let err = check_bias(high, Some(0.64), Some(0.42), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--id: 20 uA gives Vov = 0.42 V at VGS = 0.64 V") && err.ends_with("smaller current"), "{err}");
        let low = Given::Bias(Bias::Current(10e-9));
        let err = check_bias(low, Some(0.25), Some(0.05), FITTED).unwrap_err().to_string();
        assert!(err.starts_with("--id: 10 nA gives Vov = 0.05 V") && err.ends_with("larger current"), "{err}");

        // nothing is known before the operating point of a current
        assert!(check_bias(low, None, None, FITTED).is_ok());
    }
}

//! Operating points of single devices and stacks from ngspice. The current
//! bias is found by a DC sweep of the gate, then the point is simulated with
//! the gate held there; gm and gds are taken by small steps of the gate and
//! the drain, so that they hold for a whole stack as well as for one device.

pub mod sweep;
pub mod table;

use std::path::Path;

use crate::device::SUPPLY;
use crate::kit::Kit;
use crate::ngspice::{self, Corner};
use crate::Error;

pub use crate::device::{stack_lines, Bias, Device, DeviceType, OperatingPoint};

const STEP_GATE: f64 = 1e-3;
const STEP_DRAIN: f64 = 10e-3;

fn deck(device: &Device, bias: Bias, vds: f64, vsb: f64, corner: &Corner) -> String {
    let sign = if device.kind == DeviceType::Nmos { 1.0 } else { -1.0 };
    let model = device.kind.model();
    // pmos: source at the supply node, gate and drain below it; the bulk |VSB| beyond the source
    let (source, supply) = if sign > 0.0 { ("0", format!("vb b 0 {}\n", -vsb)) } else { ("s", format!("vs s 0 1.2\nvb b s {vsb}\n")) };
    let gate_of = |v: f64| if sign > 0.0 { v } else { 1.2 - v };
    let drain = gate_of(vds);
    let mut text = format!(
        "operating point of {} w={:e} l={:e} stack {}\n.lib cornerMOSlv.lib {}\n.temp {}\n{supply}vg g 0 {}\nvd d 0 {drain}\n",
        model,
        device.w,
        device.l,
        device.stack,
        corner.section,
        corner.temp,
        gate_of(0.6),
    );
    text.push_str(&stack_lines(device, "m", "d", "g", source, "b"));
    // vgs lives in the const plot, which every later analysis can read
    text.push_str(".control\nset num_threads=1\n");
    match bias {
        Bias::Vgs(v) => text.push_str(&format!("let vgs = {v}\n")),
        Bias::Current(i) => {
            // sweep the gate magnitude 0 to 1.2 V and find the current
            let (from, to, step) = if sign > 0.0 { (0.0, 1.2, 5e-4) } else { (1.2, 0.0, -5e-4) };
            text.push_str(&format!(
                "dc vg {from} {to} {step}\nlet id = abs(i(vd))\n\
                 let id_first = id[0]\nlet id_last = id[length(id) - 1]\n\
                 echo \"sweep_id_first = $&id_first\"\necho \"sweep_id_last = $&id_last\"\n\
                 meas dc vgate find v(g) when id={i:e}\n\
                 set vgate_value = \"$&vgate\"\nsetplot const\nlet vgs = {}\n",
                if sign > 0.0 { "$vgate_value".to_string() } else { "1.2 - $vgate_value".to_string() }
            ));
        }
    }
    let gate = |offset: &str| if sign > 0.0 { format!("vgs{offset}") } else { format!("1.2 - (vgs{offset})") };
    let drain_at = |offset: f64| gate_of(vds + offset);
    text.push_str(&format!(
        "alter vg dc = {}\nop\necho \"id = $&i(vd)\"\necho \"vt = $&@n.xm1.n{model}[vth]\"\necho \"vdsat = $&@n.xm1.n{model}[vdss]\"\n\
         echo \"vgs = $&vgs\"\n\
         alter vg dc = {}\nop\necho \"id_gate_up = $&i(vd)\"\n\
         alter vg dc = {}\nop\necho \"id_gate_down = $&i(vd)\"\n\
         alter vg dc = {}\nalter vd dc = {}\nop\necho \"id_drain_up = $&i(vd)\"\n\
         alter vd dc = {}\nop\necho \"id_drain_down = $&i(vd)\"\n.endc\n.end\n",
        gate(""),
        gate(&format!(" + {STEP_GATE}")),
        gate(&format!(" - {STEP_GATE}")),
        gate(""),
        drain_at(STEP_DRAIN),
        drain_at(-STEP_DRAIN),
    ));
    text
}

const FIGURES: [&str; 8] = ["id", "vt", "vdsat", "vgs", "id_gate_up", "id_gate_down", "id_drain_up", "id_drain_down"];

/// Reads the figures of an operating-point deck into magnitudes.
pub fn parse(output: &str, vds: f64) -> Result<OperatingPoint, Error> {
    let f = ngspice::figures(output, &FIGURES)?;
    let id = f["id"].abs();
    if id <= 0.0 {
        return Err(Error::Simulation("the device carries no current".into()));
    }
    let gm = (f["id_gate_up"].abs() - f["id_gate_down"].abs()) / (2.0 * STEP_GATE);
    let gds = (f["id_drain_up"].abs() - f["id_drain_down"].abs()) / (2.0 * STEP_DRAIN);
    Ok(OperatingPoint { vgs: f["vgs"].abs(), vds, id, vt: f["vt"].abs(), gm, gds, vdsat: f["vdsat"].abs() })
}

/// ngspice's reason when the sweep of a current bias found no gate voltage,
/// or None when it found one.
pub fn sweep_failure(stdout: &str, stderr: &str) -> Option<String> {
    let failed = stdout.lines().find(|line| line.contains("meas") && line.contains("vgate") && line.contains("failed"))?;
    let cause = stderr
        .lines()
        .find_map(|line| line.trim().strip_prefix("Error: measure"))
        .map(|rest| format!("measure {}", rest.split_whitespace().collect::<Vec<_>>().join(" ")))
        .unwrap_or_else(|| failed.trim().to_string());
    Some(cause)
}

/// The least and greatest current of a sweep, from its two ends.
pub fn sweep_span(stdout: &str) -> Option<(f64, f64)> {
    let f = ngspice::figures(stdout, &["sweep_id_first", "sweep_id_last"]).ok()?;
    let (first, last) = (f["sweep_id_first"].abs(), f["sweep_id_last"].abs());
    Some((first.min(last), first.max(last)))
}

/// A current with an SI prefix, to four significant digits.
pub fn amperes(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value} A");
    }
    let prefixes = [(1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")];
    let (scale, prefix) = prefixes.iter().copied().find(|(scale, _)| value.abs() >= *scale).unwrap_or((1e-15, "f"));
    let digits = 3 - (value.abs() / scale).log10().floor().clamp(0.0, 3.0) as i32;
    let factor = 10f64.powi(digits);
    format!("{} {prefix}A", (value / scale * factor).round() / factor)
}

fn describe(device: &Device) -> String {
    let micrometres = |metres: f64| (metres * 1e12).round() / 1e6;
    let mut text = format!("{} {} um by {} um", device.kind.model(), micrometres(device.w), micrometres(device.l));
    if device.fingers > 1 {
        text.push_str(&format!(" in {} fingers", device.fingers));
    }
    if device.stack > 1 {
        text.push_str(&format!(", a stack of {}", device.stack));
    }
    text
}

pub fn operating_point(
    kit: &Kit,
    ngspice_path: &Path,
    folder: &Path,
    device: &Device,
    bias: Bias,
    vds: f64,
    corner: &Corner,
) -> Result<OperatingPoint, Error> {
    operating_point_at(kit, ngspice_path, folder, device, bias, vds, 0.0, corner)
}

/// The operating point with the bulk |VSB| beyond the source, as a device whose source sits above
/// its bulk in a cell.
#[allow(clippy::too_many_arguments)]
pub fn operating_point_at(
    kit: &Kit,
    ngspice_path: &Path,
    folder: &Path,
    device: &Device,
    bias: Bias,
    vds: f64,
    vsb: f64,
    corner: &Corner,
) -> Result<OperatingPoint, Error> {
    let printed = ngspice::run_printed(kit, ngspice_path, folder, &deck(device, bias, vds, vsb, corner))?;
    if let Bias::Current(current) = bias
        && let Some(cause) = sweep_failure(&printed.stdout, &printed.stderr)
    {
        let fix = match sweep_span(&printed.stdout) {
            Some((low, high)) => format!("ask for a current from {} to {}, which the sweep spans, or change W or L", amperes(low), amperes(high)),
            None => "ask for a current that the device carries below the supply, or change W or L".to_string(),
        };
        return Err(Error::Simulation(format!(
            "no |VGS| from 0 V to {SUPPLY} V carries {} in {} at {} (ngspice in {}: {cause}): {fix}",
            amperes(current),
            describe(device),
            corner.name,
            folder.display()
        )));
    }
    parse(&printed.stdout, vds).map_err(|e| e.in_folder(folder))
}

#[cfg(test)]
mod tests {
    use super::*;

    const OUTPUT: &str = "id = -2.0E-06\nvt = 0.2\nvdsat = 0.26\nvgs = 0.5\nid_gate_up = -2.02E-06\nid_gate_down = -1.98E-06\nid_drain_up = -2.0001E-06\nid_drain_down = -1.9999E-06\n";

    #[test]
    fn small_steps_give_gm_and_gds() {
        let op = parse(OUTPUT, 0.4).unwrap();
        assert_eq!(op.id, 2e-6);
        assert!((op.gm - 2e-5).abs() < 1e-12, "{}", op.gm);
        assert!((op.gds - 1e-8).abs() < 1e-14, "{}", op.gds);
        assert!((op.gm_over_id() - 10.0).abs() < 1e-6);
        assert!((op.vov() - 0.3).abs() < 1e-12);
    }

    #[test]
    fn a_missing_or_dead_point_fails() {
        assert!(parse(&OUTPUT.replace("vt = 0.2\n", ""), 0.4).is_err());
        assert!(parse(&OUTPUT.replace("id = -2.0E-06", "id = 0"), 0.4).is_err());
        assert!(parse(&OUTPUT.replace("vgs = 0.5", "vgs = "), 0.4).is_err());
    }

    const SWEPT: &str = "No. of Data Rows : 2401\nsweep_id_first = 3.6129E-10\nsweep_id_last = 9.34507E-05\n meas dc vgate find v(g) when id=1e0 failed!\nid = -1.6E-05\nvgs = \n";

    #[test]
    fn a_failed_sweep_gives_ngspice_reason() {
        let stderr = "Error: measure  vgate  find(AT) : out of interval\nError: &vgate: no such variable.\n";
        assert_eq!(sweep_failure(SWEPT, stderr).as_deref(), Some("measure vgate find(AT) : out of interval"));
        assert_eq!(sweep_failure(SWEPT, "").as_deref(), Some("meas dc vgate find v(g) when id=1e0 failed!"));
        let found = SWEPT.replace(" meas dc vgate find v(g) when id=1e0 failed!\n", "");
        assert_eq!(sweep_failure(&found, stderr), None);
    }

    #[test]
    fn the_sweep_spans_its_ends_in_either_order() {
        assert_eq!(sweep_span(SWEPT), Some((3.6129e-10, 9.34507e-5)));
        let falling = SWEPT.replace("3.6129E-10", "X").replace("9.34507E-05", "3.6129E-10").replace("X", "-9.34507E-05");
        assert_eq!(sweep_span(&falling), Some((3.6129e-10, 9.34507e-5)));
        assert_eq!(sweep_span(&SWEPT.replace("sweep_id_last = 9.34507E-05\n", "")), None);
        assert_eq!(sweep_span(&SWEPT.replace("9.34507E-05", "")), None);
    }

    #[test]
    fn currents_print_with_a_prefix() {
        assert_eq!(amperes(1.0), "1 A");
        assert_eq!(amperes(2e-6), "2 uA");
        assert_eq!(amperes(3.6129e-10), "361.3 pA");
        assert_eq!(amperes(9.34507e-5), "93.45 uA");
        assert_eq!(amperes(1.5e-3), "1.5 mA");
        assert_eq!(amperes(1e-15), "1 fA");
        assert_eq!(amperes(0.0), "0 A");
    }
}

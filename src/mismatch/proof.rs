use std::fmt::Write;
use std::path::Path;

use super::*;
use crate::gmid::{self, Bias};
use crate::pool;

pub struct ProofGeometry {
    pub name: &'static str,
    pub device: Device,
}

pub fn proof_geometries() -> [ProofGeometry; 3] {
    let nmos = |w: f64, l: f64, fingers: u32| Device { kind: DeviceType::Nmos, w, l, fingers, stack: 1 };
    [
        ProofGeometry { name: "n0u4x0u4", device: nmos(0.4e-6, 0.4e-6, 1) },
        ProofGeometry { name: "n4ux5u", device: nmos(4e-6, 5e-6, 1) },
        ProofGeometry { name: "n10ux10u_ng2", device: nmos(10e-6, 10e-6, 2) },
    ]
}

/// The rule of the proof: predicted over measured sigma from 0.75 to 1.25,
/// both ends included.
pub fn proof_holds(ratio: f64) -> bool {
    (PROOF_LOW..=PROOF_HIGH).contains(&ratio)
}

/// Every geometry whose ratio breaks the rule, or none.
pub fn proof_verdict(ratios: &[(String, f64)]) -> Result<(), String> {
    let misses: Vec<String> =
        ratios.iter().filter(|(_, ratio)| !proof_holds(*ratio)).map(|(name, ratio)| format!("{name} ({ratio:.3})")).collect();
    if ratios.is_empty() {
        return Err("proof fails: no geometry was measured".into());
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(format!(
            "proof fails: predicted over measured sigma lies outside {PROOF_LOW} to {PROOF_HIGH} on {}",
            misses.join(", ")
        ))
    }
}

pub struct ProofRow {
    pub name: &'static str,
    pub device: Device,
    /// VT of the operating point at VT_GATE
    pub vt: f64,
    /// operating point at VGS = vt + PROOF_OVERDRIVE
    pub op: OperatingPoint,
    /// mean VT of the runs' instances
    pub runs_vt: f64,
    pub measured: f64,
    pub predicted: f64,
    pub count: usize,
}

impl ProofRow {
    pub fn ratio(&self) -> f64 {
        self.predicted / self.measured
    }
}

pub fn run_proof(out: &Path) -> Result<Vec<ProofRow>, Error> {
    let fit = Fit::read(&out.join("fit/pelgrom.toml"))?;
    let (kit, ngspice_path) = tools()?;
    let threads = pool::threads()?;
    let corner = corner_named(&fit.corner)?;
    let folder = out.join("proof/runs");
    let geometries = proof_geometries();

    // operating points
    let jobs: Vec<_> = geometries
        .iter()
        .map(|g| {
            let place = folder.join(g.name).join("op");
            let (kit, ngspice_path) = (&kit, &ngspice_path);
            move || -> Result<(f64, OperatingPoint), Error> {
                let vt = gmid::operating_point(kit, ngspice_path, &place.join("vt"), &g.device, Bias::Vgs(VT_GATE), VDS, corner)?.vt;
                let bias = Bias::Vgs(vt + PROOF_OVERDRIVE);
                Ok((vt, gmid::operating_point(kit, ngspice_path, &place.join("bias"), &g.device, bias, VDS, corner)?))
            }
        })
        .collect();
    let points: Vec<(f64, OperatingPoint)> = pool::run(threads, jobs)?;

    // monte carlo
    let mut jobs = Vec::new();
    for (index, g) in geometries.iter().enumerate() {
        let vgs = points[index].1.vgs;
        for run in 0..PROOF_RUNS {
            let seed = PROOF_SEED + (index * PROOF_RUNS + run) as u64;
            let place = folder.join(g.name).join(format!("run{run:02}"));
            let (kit, ngspice_path) = (&kit, &ngspice_path);
            jobs.push(move || run_pairs(kit, ngspice_path, &place, &g.device, vgs, VDS, corner, PROOF_PAIRS, seed));
        }
    }
    let runs: Vec<MonteCarlo> = pool::run(threads, jobs)?;

    let mut rows = Vec::new();
    for (index, (g, chunk)) in geometries.iter().zip(runs.chunks(PROOF_RUNS)).enumerate() {
        let ratios: Vec<f64> = chunk.iter().flat_map(|mc| mc.ratios.iter().copied()).collect();
        let (vt, op) = points[index];
        rows.push(ProofRow {
            name: g.name,
            device: g.device,
            vt,
            op,
            runs_vt: chunk.iter().map(|mc| mc.vt).sum::<f64>() / chunk.len() as f64,
            measured: sigma(&ratios),
            predicted: ratio_sigma(fit.coefficients(g.device.kind), &g.device, usable_gm_over_id(&op)?),
            count: ratios.len(),
        });
    }
    Ok(rows)
}

pub fn proof_report(rows: &[ProofRow]) -> String {
    let mut text = String::new();
    writeln!(text, "# Proof of the Pelgrom fit\n").unwrap();
    let count = rows.first().map(|r| r.count).unwrap_or(0);
    writeln!(
        text,
        "The fit predicts the sigma of the pair current ratio on three nmos geometries that it has not seen. Each geometry \
         was run {PROOF_RUNS} times in ngspice with {PROOF_PAIRS} independent pairs a run ({count} ratios, seeds from \
         {PROOF_SEED} on), at VGS = VT + {PROOF_OVERDRIVE} V with VT from an operating point of the geometry at VGS = \
         {VT_GATE} V, and at VDS = {VDS} V. The prediction is {FORMULA}, with {OVERDRIVE_RULE}, taken at that VGS. The \
         prediction holds when predicted over measured sigma lies from {PROOF_LOW} to {PROOF_HIGH}, both ends included. A sigma measured on {count} ratios scatters by {:.1} % from sampling alone.\n",
        100.0 * sigma_scatter(count)
    )
    .unwrap();
    writeln!(
        text,
        "| geometry | W (um) | L (um) | fingers | VGS (V) | VT (V) | VGS - VT (V) | 2 ID/gm (V) | gm/ID (1/V) | mean VT of the runs (V) | measured sigma (%) | predicted sigma (%) | predicted / measured | verdict |"
    )
    .unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for r in rows {
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2} | {:.4} | {:.3} | {:.3} | {:.3} | {} |",
            r.name,
            um(r.device.w),
            um(r.device.l),
            r.device.fingers,
            r.op.vgs,
            r.vt,
            r.op.vgs - r.vt,
            gm_overdrive(r.op.gm_over_id()),
            r.op.gm_over_id(),
            r.runs_vt,
            r.measured * 100.0,
            r.predicted * 100.0,
            r.ratio(),
            if proof_holds(r.ratio()) { "holds" } else { "misses" }
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_proof_rule_at_its_edges() {
        assert!(!proof_holds(0.7499));
        assert!(proof_holds(0.75));
        assert!(proof_holds(1.0));
        assert!(proof_holds(1.25));
        assert!(!proof_holds(1.2501));
        assert!(!proof_holds(f64::NAN));
        assert!(!proof_holds(f64::INFINITY));
    }

    #[test]
    fn the_verdict_names_every_miss_in_either_order() {
        let rows = |values: &[(&str, f64)]| values.iter().map(|(n, v)| (n.to_string(), *v)).collect::<Vec<_>>();
        assert!(proof_verdict(&rows(&[("a", 0.9), ("b", 1.1), ("c", 1.0)])).is_ok());
        let first = proof_verdict(&rows(&[("a", 0.5), ("b", 1.0), ("c", 1.0)])).unwrap_err();
        let last = proof_verdict(&rows(&[("a", 1.0), ("b", 1.0), ("c", 1.3)])).unwrap_err();
        assert!(first.starts_with("proof fails") && first.contains("a (0.500)"), "{first}");
        assert!(last.contains("c (1.300)") && !last.contains("a ("), "{last}");
        assert!(proof_verdict(&[]).is_err());
        assert!(proof_verdict(&rows(&[("a", f64::NAN)])).is_err());
    }
}

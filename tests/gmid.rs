//! Tables of a reduced plan, built here into a temporary folder, against
//! operating points of the same devices from a second simulation.

mod common;

use std::sync::Mutex;

use common::Scratch;
use emesizer::gmid::sweep::{self, Outcome, Plan};
use emesizer::gmid::table::{At, By, Tables};
use emesizer::gmid::{self, Bias, Device, DeviceType};
use emesizer::kit::Kit;
use emesizer::ngspice::{self, Corner, CORNERS};

// one sweep at a time from this file, so that the runs stay within EMESIZER_JOBS
static NGSPICE: Mutex<()> = Mutex::new(());

fn reduced_plan() -> Plan {
    Plan { lengths: vec![(1e-6, 1), (10e-6, 2)], widths: vec![1e-6, 2e-6], bulk_voltages: vec![0.0, 0.25], corners: vec![CORNERS[0], CORNERS[2]], ..Plan::full() }
}

fn corner(name: &str) -> &'static Corner {
    CORNERS.iter().find(|c| c.name == name).unwrap()
}

/// Relative difference of the table from the operating point.
fn deviation(table: f64, op: f64) -> f64 {
    table / op - 1.0
}

#[test]
fn lookups_agree_with_operating_points_and_the_tables_are_kept() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("gmid-agreement");
    let plan = reduced_plan();
    assert!(matches!(sweep::run(&out, &plan).unwrap(), Outcome::Swept { runs: 16, .. }));
    let tables = Tables::read(&out.join("gmid")).unwrap();
    assert_eq!(tables.table(DeviceType::Nmos).widths(), vec![1e-6, 2e-6]);
    assert_eq!(tables.lengths(DeviceType::Nmos), vec![(1000, 1), (10_000, 2)]);

    // every point lies halfway between swept |VGS|, and all but one between swept |VDS|
    let kit = Kit::from_env("ihp-sg13g2").unwrap();
    let ngspice_path = ngspice::find_ngspice().unwrap();
    for (kind, l, stack, corner_name, vgs, vds) in [
        (DeviceType::Nmos, 1e-6, 1, "tt", 0.5525, 0.45),
        (DeviceType::Nmos, 1e-6, 1, "tt", 0.1525, 0.45),
        (DeviceType::Nmos, 10e-6, 2, "ff_cold", 0.3025, 0.375),
        (DeviceType::Nmos, 10e-6, 2, "tt", 0.5025, 0.0625),
        (DeviceType::Pmos, 1e-6, 1, "ff_cold", 0.6025, 0.55),
        (DeviceType::Pmos, 10e-6, 2, "tt", 0.5025, 0.675),
        (DeviceType::Pmos, 10e-6, 2, "ff_cold", 0.3525, 0.55),
    ] {
        let device = Device { kind, w: 2e-6, l, fingers: 1, stack };
        let name = format!("{}_l{}_stack{stack}_{corner_name}", kind.name(), l * 1e6);
        let op = gmid::operating_point(&kit, &ngspice_path, &out.join("op").join(&name), &device, Bias::Vgs(vgs), vds, corner(corner_name)).unwrap();
        let l_nm = (l * 1e9).round() as i64;
        let entry = tables.lookup(kind, corner_name, l_nm, stack, At { w: device.w, vsb: 0.0, vds }, By::Vgs(vgs)).unwrap();
        let figures = [
            ("id_over_w", deviation(entry.id_over_w, op.id / device.w)),
            ("gm_over_id", deviation(entry.gm_over_id, op.gm_over_id())),
            ("vt", deviation(entry.vt, op.vt)),
            ("gds_over_id", deviation(entry.gds_over_id, op.gds / op.id)),
        ];
        eprintln!("{name} at |VGS| = {vgs} V, |VDS| = {vds} V: gm/ID = {:.3} /V, {}", entry.gm_over_id, figures.map(|(n, d)| format!("{n} {:+.4} %", d * 100.0)).join(", "));
        for (figure, difference) in &figures[..3] {
            assert!(difference.abs() <= 0.01, "{name}: {figure} of the table differs from the operating point by {:+.3} %", difference * 100.0);
        }

        // the same point found by its gm/ID
        let found = tables.lookup(kind, corner_name, l_nm, stack, At { w: device.w, vsb: 0.0, vds }, By::GmOverId(entry.gm_over_id)).unwrap();
        assert!((found.vgs - vgs).abs() < 1e-3, "{name}: gm/ID {} gives |VGS| = {} V", entry.gm_over_id, found.vgs);
    }

    // between the swept W and |VSB| as well, one step of the full plan apart, where the interpolation carries a few percent
    for (kind, corner_name, w, vsb, vgs, vds) in [(DeviceType::Nmos, "tt", 1.4e-6, 0.125, 0.5525, 0.45), (DeviceType::Pmos, "ff_cold", 1.5e-6, 0.1, 0.6025, 0.55)] {
        let device = Device { kind, w, l: 1e-6, fingers: 1, stack: 1 };
        let name = format!("{}_w{}_vsb{vsb}", kind.name(), w * 1e6);
        let op = gmid::operating_point_at(&kit, &ngspice_path, &out.join("op").join(&name), &device, Bias::Vgs(vgs), vds, vsb, corner(corner_name)).unwrap();
        let entry = tables.lookup(kind, corner_name, 1000, 1, At { w, vsb, vds }, By::Vgs(vgs)).unwrap();
        let (current, gm) = (deviation(entry.id_over_w, op.id / w), deviation(entry.gm_over_id, op.gm_over_id()));
        eprintln!("{name} at |VGS| = {vgs} V, |VDS| = {vds} V: id_over_w {:+.3} %, gm_over_id {:+.3} %", current * 100.0, gm * 100.0);
        assert!(current.abs() <= 0.03 && gm.abs() <= 0.01, "{name}: ID/W {:+.2} %, gm/ID {:+.2} %", current * 100.0, gm * 100.0);
    }

    // just outside the swept ranges and just inside them
    let nmos = |l_nm: i64, corner_name: &str, vds: f64, at: By| tables.lookup(DeviceType::Nmos, corner_name, l_nm, 1, At { w: 2e-6, vsb: 0.0, vds }, at);
    let hair = 1e-9;
    for (vds, at, words) in [
        (0.45, By::Vgs(1.2 + hair), "|VGS| = 1.200000001 V: |VGS| lies outside"),
        (1.2 + hair, By::Vgs(0.6), "|VDS| = 1.200000001 V, |VGS| = 0.6 V: |VDS| lies outside"),
        (0.025 - hair, By::Vgs(0.6), "the swept 0.025 V to 1.2 V"),
        (0.45, By::GmOverId(1e3), "gm/ID = 1000 /V: gm/ID lies above the largest"),
    ] {
        let err = nmos(1000, "tt", vds, at).unwrap_err().to_string();
        assert!(err.contains(words), "{words}: {err}");
    }
    for (vds, at) in [(0.45, By::Vgs(1.2 - hair)), (1.2 - hair, By::Vgs(0.6)), (0.025 + hair, By::Vgs(0.6))] {
        nmos(1000, "tt", vds, at).unwrap();
    }
    let err = nmos(2000, "tt", 0.45, By::Vgs(0.6)).unwrap_err().to_string();
    assert!(err.contains("nmos L = 2 um at tt is not tabulated") && err.contains("which holds 1 um, 2 x 10 um"), "{err}");
    let err = nmos(1000, "ss_hot", 0.45, By::Vgs(0.6)).unwrap_err().to_string();
    assert!(err.contains("corner 'ss_hot' is not in the nmos table") && err.contains("use one of tt, ff_cold"), "{err}");

    // an unchanged plan runs nothing
    std::fs::remove_dir_all(out.join("gmid/runs")).unwrap();
    assert!(matches!(sweep::run(&out, &plan).unwrap(), Outcome::Kept));
    assert!(!out.join("gmid/runs").exists());

    // a garbled table is swept again
    let table = out.join("gmid/nmos.csv");
    let mut text = std::fs::read_to_string(&table).unwrap();
    text.push_str("tt,nmos,1,1,2,0,0.3,0.5,garbled\n");
    std::fs::write(&table, text).unwrap();
    assert!(matches!(sweep::run(&out, &plan).unwrap(), Outcome::Swept { .. }));
    Tables::read(&out.join("gmid")).unwrap();
}

#[test]
fn a_failed_sweep_keeps_the_earlier_tables() {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let out = Scratch::new("gmid-failure");
    let folder = out.join("gmid");
    for file in ["nmos.csv", "pmos.csv", "inputs.sha256", "report.md"] {
        emesizer::write_file(&folder.join(file), format!("{file} from an earlier sweep\n").as_bytes()).unwrap();
    }
    let nokit = Corner { name: "nokit", section: "mos_nokit", temp: 27.0 };
    let plan = Plan { lengths: vec![(1e-6, 1)], corners: vec![nokit], ..Plan::full() };
    let err = sweep::run(&out, &plan).unwrap_err().to_string();
    let staging = out.join(format!(".gmid-staging-{}", std::process::id()));
    assert!(err.contains(&format!("{}/runs/nmos_l1_stack1_w0.5_nokit", staging.display())), "{err}");
    assert!(err.contains(&format!("The tables in {} are kept as they were", folder.display())), "{err}");
    assert!(staging.join("runs/nmos_l1_stack1_w0.5_nokit/ngspice.out").is_file(), "{err}");
    for file in ["nmos.csv", "pmos.csv", "inputs.sha256", "report.md"] {
        assert_eq!(std::fs::read_to_string(folder.join(file)).unwrap(), format!("{file} from an earlier sweep\n"), "{err}");
    }
}

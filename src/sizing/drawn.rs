//! Operating points of the table-sized devices at their drawn W, L and fingers, with source and
//! bulk where the unary cell puts them.

use std::fmt::Write as _;
use std::path::Path;

use crate::cells::Geometry;
use crate::gmid::DeviceType;
use crate::kit::Kit;
use crate::ngspice::{self, Corner};
use crate::Error;

fn head(title: &str, corner: &Corner) -> String {
    format!("{title}\n.lib cornerMOSlv.lib {}\n.temp {}\n", corner.section, corner.temp)
}

fn device(name: &str, kind: DeviceType, geometry: &Geometry, drain: &str, gate: &str, source: &str, bulk: &str) -> String {
    format!(
        "x{name} {drain} {gate} {source} {bulk} {} w={}u l={}u ng={}\n",
        kind.model(),
        geometry.w_nm as f64 / 1000.0,
        geometry.l_nm as f64 / 1000.0,
        geometry.fingers
    )
}

fn control(body: &str) -> String {
    format!(".control\nset num_threads=1\n{body}.endc\n.end\n")
}

/// The drop across an on switch that carries `current` from its drain at `vout` into its source,
/// gate at `vdd` and bulk at VSS.
pub fn switch_deck(switch: &Geometry, vdd: f64, vout: f64, current: f64, corner: &Corner) -> String {
    let mut text = head(&format!("drop of the drawn switch at {}", corner.name), corner);
    write!(text, "vg g 0 {vdd}\nvd d 0 {vout}\nisink x 0 {current:e}\n").unwrap();
    text.push_str(&device("msw", DeviceType::Nmos, switch, "d", "g", "x", "0"));
    text.push_str(&control("op\nlet drop = v(d) - v(x)\necho \"drop = $&drop\"\necho \"vsb = $&v(x)\"\n"));
    text
}

/// The current of an nmos with gate and drain at `vdd`, and of two pmos in series from `vdd` to an
/// output held at 0 V with both gates at 0 V, the pull-up of the cell's NOR gates.
pub fn drive_deck(nmos: &Geometry, pmos: &Geometry, vdd: f64, corner: &Corner) -> String {
    let mut text = head(&format!("drive of the drawn logic at {}", corner.name), corner);
    write!(text, "vdd vdd 0 {vdd}\nvdn dn 0 {vdd}\nvup up 0 0\n").unwrap();
    text.push_str(&device("mn", DeviceType::Nmos, nmos, "dn", "vdd", "0", "0"));
    text.push_str(&device("mp1", DeviceType::Pmos, pmos, "pp", "0", "vdd", "vdd"));
    text.push_str(&device("mp2", DeviceType::Pmos, pmos, "up", "0", "pp", "vdd"));
    text.push_str(&control("op\necho \"pull_down = $&i(vdn)\"\necho \"pull_up = $&i(vup)\"\n"));
    text
}

/// Points of the edge sweep from 10% to 90% of the supply.
pub const EDGE_POINTS: usize = 41;

/// The gate node GP of a unary cell's OUTP switch held by a swept source while its pull-up is on:
/// the pull-up current into it and the capacitance on it at every point, for the quasi-static edge.
pub fn edge_deck(switch: &Geometry, nmos: &Geometry, pmos: &Geometry, vdd: f64, vout: f64, vx: f64, corner: &Corner) -> String {
    let mut text = head(&format!("rising edge of the drawn switch gate at {}", corner.name), corner);
    write!(text, "vdd vdd 0 {vdd}\nvgp gp 0 0\nvout o 0 {vout}\nvx x 0 {vx}\n").unwrap();
    text.push_str(&device("mp1", DeviceType::Pmos, pmos, "pp", "0", "vdd", "vdd"));
    text.push_str(&device("mp2", DeviceType::Pmos, pmos, "gp", "0", "pp", "vdd"));
    text.push_str(&device("mn1", DeviceType::Nmos, nmos, "gp", "0", "0", "0"));
    text.push_str(&device("mn2", DeviceType::Nmos, nmos, "gp", "0", "0", "0"));
    text.push_str(&device("msw", DeviceType::Nmos, switch, "o", "gp", "x", "0"));
    let (n, p, sw) = ("sg13_lv_nmos", "sg13_lv_pmos", "@n.xmsw.nsg13_lv_nmos");
    // the model's cgg leaves out the overlap capacitances, which are most of the switch's gate
    let gate = format!("{sw}[cgg] + {sw}[cgsol] + {sw}[cgdol]");
    let drains = format!(
        "@n.xmn1.n{n}[cjd] + @n.xmn1.n{n}[cgdol] + @n.xmn2.n{n}[cjd] + @n.xmn2.n{n}[cgdol] + @n.xmp2.n{p}[cjd] + @n.xmp2.n{p}[cgdol]"
    );
    let step = 0.8 * vdd / (EDGE_POINTS - 1) as f64;
    let mut body = format!(
        "save i(vgp) {sw}[cgg] {sw}[cgsol] {sw}[cgdol] @n.xmn1.n{n}[cjd] @n.xmn1.n{n}[cgdol] @n.xmn2.n{n}[cjd] @n.xmn2.n{n}[cgdol] @n.xmp2.n{p}[cjd] @n.xmp2.n{p}[cgdol]\n\
         dc vgp {} {} {step}\nlet cap = {gate} + {drains}\nlet current = i(vgp)\n",
        0.1 * vdd,
        0.9 * vdd + step / 2.0
    );
    body.push_str(&format!("let k = 0\nwhile k < {EDGE_POINTS}\nlet c = cap[k]\nlet i = current[k]\necho \"point $&k = $&c $&i\"\nlet k = k + 1\nend\n"));
    text.push_str(&control(&body));
    text
}

/// One point of the edge sweep: capacitance (F) and pull-up current (A).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgePoint {
    pub cap: f64,
    pub current: f64,
}

pub fn parse_edge(output: &str) -> Result<Vec<EdgePoint>, Error> {
    let mut points = vec![None; EDGE_POINTS];
    for line in output.lines() {
        let Some(rest) = line.trim().strip_prefix("point ") else { continue };
        let garbled = || Error::Simulation(format!("the edge sweep printed '{}'", line.trim()));
        let (index, values) = rest.split_once(" = ").ok_or_else(garbled)?;
        let index: usize = index.trim().parse().map_err(|_| garbled())?;
        let numbers: Vec<f64> = values.split_whitespace().map(|v| v.parse::<f64>()).collect::<Result<_, _>>().map_err(|_| garbled())?;
        let (Some(slot), [cap, current]) = (points.get_mut(index), numbers.as_slice()) else { return Err(garbled()) };
        if slot.is_some() || !(cap.is_finite() && *cap > 0.0 && current.is_finite() && *current > 0.0) {
            return Err(garbled());
        }
        *slot = Some(EdgePoint { cap: *cap, current: *current });
    }
    points
        .into_iter()
        .enumerate()
        .map(|(k, p)| p.ok_or_else(|| Error::Simulation(format!("the edge sweep printed no point {k} of {EDGE_POINTS}"))))
        .collect()
}

/// The time for the pull-up to charge the node from 10% to 90% of `vdd`, the sum of C dV / I over
/// the sweep by the trapezoid rule.
pub fn edge_time(points: &[EdgePoint], vdd: f64) -> Result<f64, Error> {
    if points.len() < 2 {
        return Err(Error::Simulation(format!("an edge needs at least two points, not {}", points.len())));
    }
    let step = 0.8 * vdd / (points.len() - 1) as f64;
    let time: f64 = points.windows(2).map(|pair| (pair[0].cap / pair[0].current + pair[1].cap / pair[1].current) / 2.0 * step).sum();
    Ok(time)
}

pub fn run(kit: &Kit, ngspice_path: &Path, folder: &Path, deck: &str, wanted: &[&str]) -> Result<std::collections::BTreeMap<String, f64>, Error> {
    let output = ngspice::run(kit, ngspice_path, folder, deck)?;
    ngspice::figures(&output, wanted).map_err(|e| e.in_folder(folder))
}

pub fn run_edge(kit: &Kit, ngspice_path: &Path, folder: &Path, deck: &str) -> Result<Vec<EdgePoint>, Error> {
    let output = ngspice::run(kit, ngspice_path, folder, deck)?;
    parse_edge(&output).map_err(|e| e.in_folder(folder))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_constant_load_charges_in_c_dv_over_i() {
        let points = vec![EdgePoint { cap: 2e-15, current: 100e-6 }; 5];
        let time = edge_time(&points, 1.0).unwrap();
        assert!((time - 2e-15 * 0.8 / 100e-6).abs() < 1e-18, "{time}");
        // a current falling to half over the swing lies between the two constant cases
        let falling: Vec<EdgePoint> = (0..5).map(|k| EdgePoint { cap: 2e-15, current: 100e-6 * (1.0 - k as f64 / 8.0) }).collect();
        let slower = edge_time(&falling, 1.0).unwrap();
        assert!(slower > time && slower < 2.0 * time, "{slower}");
        assert!(edge_time(&points[..1], 1.0).is_err());
    }

    fn printed(count: usize) -> String {
        (0..count).map(|k| format!("point {k} = 2e-15 {}e-6\n", 100 - k)).collect()
    }

    #[test]
    fn the_edge_sweep_is_read_in_any_order() {
        let points = parse_edge(&printed(EDGE_POINTS)).unwrap();
        assert_eq!(points.len(), EDGE_POINTS);
        assert_eq!(points[3], EdgePoint { cap: 2e-15, current: 97e-6 });
        let reversed: String = printed(EDGE_POINTS).lines().rev().map(|l| format!("{l}\n")).collect();
        assert_eq!(parse_edge(&reversed).unwrap(), points);
    }

    #[test]
    fn a_short_repeated_or_garbled_sweep_fails() {
        assert!(parse_edge(&printed(EDGE_POINTS - 1)).unwrap_err().to_string().contains("no point 40 of 41"));
        let twice = format!("{}point 3 = 2e-15 1e-4\n", printed(EDGE_POINTS));
        assert!(parse_edge(&twice).is_err());
        for bad in ["2e-15", "2e-15 x", "-2e-15 1e-4", "2e-15 -1e-4", "2e-15 0", "nan 1e-4"] {
            let text = printed(EDGE_POINTS).replace("point 7 = 2e-15 93e-6", &format!("point 7 = {bad}"));
            assert!(parse_edge(&text).is_err(), "{bad}: {text}");
        }
        assert!(parse_edge(&format!("{}point 41 = 2e-15 1e-4\n", printed(EDGE_POINTS))).is_err());
    }

    #[test]
    fn the_decks_hold_the_drawn_devices() {
        let corner = crate::ngspice::CORNERS[1];
        let switch = Geometry::new(3_000, 130);
        let text = switch_deck(&switch, 1.08, 0.48, 2.24e-6, &corner);
        assert!(text.contains("isink x 0 2.24e-6\nxmsw d g x 0 sg13_lv_nmos w=3u l=0.13u ng=1\n"), "{text}");
        assert!(text.contains(".lib cornerMOSlv.lib mos_ss\n.temp 125\n"), "{text}");
        let text = drive_deck(&Geometry::new(500, 130), &Geometry::new(2_000, 130), 1.08, &corner);
        assert!(text.contains("xmp1 pp 0 vdd vdd sg13_lv_pmos w=2u l=0.13u") && text.contains("xmp2 up 0 pp vdd sg13_lv_pmos"), "{text}");
        let text = edge_deck(&switch, &Geometry::new(500, 130), &Geometry::new(2_000, 130), 1.08, 0.48, 0.475, &corner);
        assert!(text.contains("xmsw o gp x 0 sg13_lv_nmos") && text.contains("dc vgp 0.108"), "{text}");
    }
}

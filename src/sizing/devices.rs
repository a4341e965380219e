use crate::cells::{Geometry, Resistor, Sizes};
use crate::Error;

use std::path::Path;

use super::{grid_length, Context, Ladder, Unit};
use crate::gmid::sweep::{BULK_VOLTAGES, WIDTHS};
use crate::gmid::table::{At, By, Entry};
use crate::gmid::DeviceType;
use crate::spec::Spec;

/// The devices around the unit: cascode, switch, logic and the bias cell's own.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Devices {
    pub cascode: Geometry,
    pub switch: Geometry,
    pub logic_n: Geometry,
    pub logic_p: Geometry,
    pub mirror: Geometry,
    pub vbc_diode: Geometry,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawSize {
    w: String,
    l: String,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawLogic {
    nmos_w: String,
    pmos_w: String,
    l: String,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawBias {
    mirror_w: String,
    mirror_l: String,
    diode_w: String,
    diode_l: String,
    diode_stack: u32,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub(super) struct RawDevices {
    pub cascode: Option<RawSize>,
    pub switch: Option<RawSize>,
    pub logic: Option<RawLogic>,
    pub bias: Option<RawBias>,
}

fn um(nm: i64) -> String {
    format!("{} um", nm as f64 / 1000.0)
}

fn single(w_nm: i64, l_nm: i64) -> Geometry {
    Geometry::new(w_nm, l_nm)
}

impl Devices {
    pub fn to_toml(&self) -> String {
        let size = |table: &str, g: &Geometry| format!("[{table}]\nw = \"{}\"\nl = \"{}\"\n", um(g.w_nm), um(g.l_nm));
        format!(
            "{}\n{}\n[logic]\nnmos_w = \"{}\"\npmos_w = \"{}\"\nl = \"{}\"\n\n\
             [bias]\nmirror_w = \"{}\"\nmirror_l = \"{}\"\ndiode_w = \"{}\"\ndiode_l = \"{}\"\ndiode_stack = {}\n",
            size("cascode", &self.cascode),
            size("switch", &self.switch),
            um(self.logic_n.w_nm),
            um(self.logic_p.w_nm),
            um(self.logic_n.l_nm),
            um(self.mirror.w_nm),
            um(self.mirror.l_nm),
            um(self.vbc_diode.w_nm),
            um(self.vbc_diode.l_nm),
            self.vbc_diode.stack,
        )
    }

    /// The devices of `sizes`, without the unit and the ladder.
    pub const fn of(sizes: &Sizes) -> Devices {
        Devices {
            cascode: sizes.cascode,
            switch: sizes.switch,
            logic_n: sizes.logic_n,
            logic_p: sizes.logic_p,
            mirror: sizes.mirror,
            vbc_diode: sizes.vbc_diode,
        }
    }

    /// Every size of the cells, with the unit and the ladder resistor.
    pub fn sizes(&self, unit: &Unit, ladder: &Ladder) -> Sizes {
        Sizes {
            unit: Geometry { w_nm: unit.w_nm, l_nm: unit.l_nm, fingers: 1, stack: unit.stack },
            unit_current: unit.current,
            cascode: self.cascode,
            switch: self.switch,
            logic_n: self.logic_n,
            logic_p: self.logic_p,
            mirror: self.mirror,
            vbc_diode: self.vbc_diode,
            ladder: Resistor { w_nm: ladder.w_nm, l_nm: ladder.l_nm },
        }
    }
}

/// Length of the cascode, so that its gds stays low at the few hundred nA of a pair.
pub const CASCODE_LENGTH_NM: i64 = 500;
/// gm/ID of the cascode at ss_hot: moderate inversion, so that its VDSsat is small.
pub const CASCODE_GM_OVER_ID: f64 = 18.0;
pub const SWITCH_LENGTH_NM: i64 = 130;
/// Largest drop across an on switch at the cell current, ss_hot.
pub const SWITCH_DROP: f64 = 5e-3;
/// |VDS| of the table read for a switch in triode.
pub const TRIODE_VDS: f64 = 0.025;
pub const LOGIC_LENGTH_NM: i64 = 130;
pub const LOGIC_NMOS_W_NM: i64 = 500;
pub const MIRROR_LENGTH_NM: i64 = 2000;
/// gm/ID of the pmos mirror at tt: strong enough inversion for its VT mismatch to matter little.
pub const MIRROR_GM_OVER_ID: f64 = 8.0;
/// |VDS| at which the diode-connected devices are read first.
pub const DIODE_VDS: f64 = 0.4;
/// VDS - VDSsat of the drain-end device of every U stack, least over the corners.
pub const U_MARGIN: f64 = 0.05;
pub const MARGIN_TOLERANCE: f64 = 0.004;
pub const DIODE_STEPS: usize = 6;
/// Narrowest device that the sizing draws.
pub const MIN_WIDTH_NM: i64 = 300;
pub const MAX_WIDTH_NM: i64 = 10_000;
/// The lengths that the VBC diode may take, shortest first: one 10 um device, or stacks of them.
pub const DIODE_LENGTHS: [(i64, u32); 3] = [(10_000, 1), (10_000, 2), (10_000, 3)];

const SIZING_CORNER: &str = "ss_hot";
const MIRROR_CORNER: &str = "tt";

/// W on the 10 nm grid for `current` at `id_over_w` (A/m), rounded up.
pub fn width_nm(current: f64, id_over_w: f64) -> Result<i64, String> {
    if !(current > 0.0 && id_over_w > 0.0 && current.is_finite() && id_over_w.is_finite()) {
        return Err(format!("no width carries {current} A at {id_over_w} A/m"));
    }
    let nm = current / id_over_w * 1e9;
    Ok(((nm / 10.0 - 1e-6).ceil() as i64 * 10).max(MIN_WIDTH_NM))
}

/// A width that the sizing draws, refused beyond MAX_WIDTH_NM.
pub fn drawn(what: &str, width: Result<i64, String>) -> Result<i64, Error> {
    let nm = width.map_err(|e| Error::Design(format!("{what}: {e}")))?;
    if nm > MAX_WIDTH_NM {
        return Err(Error::Design(format!(
            "{what}: W = {} um is wider than the {} um that one finger may be",
            nm as f64 / 1000.0,
            MAX_WIDTH_NM as f64 / 1000.0
        )));
    }
    Ok(nm)
}

/// The shortest length of DIODE_LENGTHS whose diode is at least 0.5 um wide
/// at `id_over_w` for each of them.
pub fn diode_length(widths: &[(i64, u32, i64)]) -> Option<(i64, u32, i64)> {
    widths.iter().copied().find(|&(_, _, w)| w >= 500 && w <= MAX_WIDTH_NM)
}

/// The next VGS of the VBC diode. The first step shifts it by the shortfall
/// of the least U margin, since VBC moves the drain of every U about one for
/// one; later steps take the slope from the last two steps (secant), held
/// between 0.2 and 1.5 so that a noisy pair of steps cannot throw it far.
pub fn next_diode_vgs(vgs: f64, least_margin: f64, previous: Option<(f64, f64)>) -> f64 {
    let slope = match previous {
        Some((vgs_before, margin_before)) if (vgs - vgs_before).abs() > 1e-6 => {
            ((least_margin - margin_before) / (vgs - vgs_before)).clamp(0.2, 1.5)
        }
        _ => 1.0,
    };
    vgs + (U_MARGIN - least_margin) / slope
}

pub fn margin_settled(least_margin: f64) -> bool {
    (least_margin - U_MARGIN).abs() <= MARGIN_TOLERANCE
}

/// A length as the trace prints it, "10 um" or "2 x 10 um" for a stack.
fn length_text(l_nm: i64, stack: u32) -> String {
    let one = format!("{} um", l_nm as f64 / 1000.0);
    if stack > 1 { format!("{stack} x {one}") } else { one }
}

fn entry_line(text: &mut String, what: &str, kind: &str, corner: &str, l_nm: i64, stack: u32, e: &Entry) {
    use std::fmt::Write;
    let length = length_text(l_nm, stack);
    writeln!(
        text,
        "| {what} | {kind} | {corner} | {length} | {:.3} | {:.3} | {:.3} | {:.4} | {:.2} | {:.4} | {:.4} | {:.4} | {:.3e} | {:.3} |",
        e.w * 1e6,
        e.vsb,
        e.vds,
        e.vgs,
        e.gm_over_id,
        e.id_over_w,
        e.vt,
        e.vdsat,
        e.ft,
        e.cgg_over_w * 1e9
    )
    .unwrap();
}

/// Largest difference between a table's figure and the drawn device's before the size is corrected.
pub const AGREEMENT: f64 = 0.05;
/// Runs of a drawn device, the first and its corrections.
pub const DRAWN_ATTEMPTS: usize = 4;
/// Largest difference between the cascode's source voltage assumed for its |VSB| and the cell's.
pub const SOURCE_TOLERANCE: f64 = 0.025;
const WIDTH_STEPS: usize = 30;

/// What the drawn device must give.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Goal {
    /// within AGREEMENT of the value, for a figure that grows in proportion to W
    Equal(f64),
    /// at most the value, for a figure that falls as 1/W
    AtMost(f64),
}

impl Goal {
    pub fn met(&self, drawn: f64) -> bool {
        match *self {
            Goal::Equal(value) => (drawn / value - 1.0).abs() <= AGREEMENT,
            Goal::AtMost(value) => drawn <= value,
        }
    }

    /// The factor on W that brings the drawn figure to the goal.
    pub fn widening(&self, drawn: f64) -> f64 {
        match *self {
            Goal::Equal(value) => value / drawn,
            Goal::AtMost(value) => drawn / value,
        }
    }
}

/// A run of a drawn device passes on its first run when it agrees with the table and meets its goal,
/// and after a correction when it meets its goal.
pub fn accepted(goal: Goal, table: f64, drawn: f64, attempt: usize) -> bool {
    let agrees = (drawn / table - 1.0).abs() <= AGREEMENT;
    goal.met(drawn) && (attempt > 0 || agrees)
}

/// W on the grid, scaled by `factor` and rounded up.
pub fn corrected_width(w_nm: i64, factor: f64) -> Result<i64, String> {
    width_nm(w_nm as f64 * 1e-9 * factor, 1.0)
}

/// The W that `need` asks for at that W, found by fixed-point steps, since the table's figures depend
/// on W itself.
pub fn settle_width(what: &str, start: f64, need: impl Fn(f64) -> Result<f64, Error>) -> Result<f64, Error> {
    let mut width = start;
    for _ in 0..WIDTH_STEPS {
        let next = need(width)?;
        if !(next.is_finite() && next > 0.0) {
            return Err(Error::Design(format!("{what}: the tables ask for W = {next} m at W = {width} m")));
        }
        if (next - width).abs() < 1e-10 {
            return Ok(next);
        }
        width = next;
    }
    Err(Error::Design(format!("{what}: W did not settle in {WIDTH_STEPS} steps of the table lookup (last {:.4} um)", width * 1e6)))
}

/// One row of the drawn-size table of the trace.
#[derive(Clone, Debug, PartialEq)]
pub struct DrawnRow {
    pub device: &'static str,
    pub w_nm: i64,
    pub corner: &'static str,
    pub figure: &'static str,
    pub unit: &'static str,
    pub scale: f64,
    pub table: f64,
    pub drawn: f64,
    pub verdict: String,
}

impl DrawnRow {
    fn line(&self) -> String {
        format!(
            "| {} | {:.2} | {} | {} ({}) | {:.4} | {:.4} | {:+.2} | {} |",
            self.device,
            self.w_nm as f64 / 1000.0,
            self.corner,
            self.figure,
            self.unit,
            self.table * self.scale,
            self.drawn * self.scale,
            (self.drawn / self.table - 1.0) * 100.0,
            self.verdict
        )
    }
}

pub const DRAWN_HEADER: &str = "| device | W (um) | corner | figure | table | drawn size | difference (%) | verdict |\n|---|---|---|---|---|---|---|---|";

/// Runs `evaluate` (table and drawn figure at a W) from `w_nm` until the drawn figure meets `goal`,
/// correcting W from each run.
fn confirm(
    rows: &mut Vec<DrawnRow>,
    device: &'static str,
    corner: &'static str,
    figure: &'static str,
    (unit, scale): (&'static str, f64),
    goal: Goal,
    w_nm: i64,
    mut evaluate: impl FnMut(i64, usize) -> Result<(f64, f64), Error>,
) -> Result<i64, Error> {
    let mut width = w_nm;
    for attempt in 0..DRAWN_ATTEMPTS {
        let (table, drawn) = evaluate(width, attempt)?;
        if !(table.is_finite() && drawn.is_finite() && table > 0.0 && drawn > 0.0) {
            return Err(Error::Simulation(format!("{device}: table {table} and drawn {drawn} {unit} at W = {} um", width as f64 / 1000.0)));
        }
        let pass = accepted(goal, table, drawn, attempt);
        let next = if pass { width } else { drawn_width(device, corrected_width(width, goal.widening(drawn)))? };
        let verdict = if pass {
            "kept".to_string()
        } else {
            format!("W to {:.2} um", next as f64 / 1000.0)
        };
        rows.push(DrawnRow { device, w_nm: width, corner, figure, unit, scale, table, drawn, verdict });
        if pass {
            return Ok(width);
        }
        width = next;
    }
    let goal_text = match goal {
        Goal::Equal(value) => format!("{:.4} {unit} within {}%", value * scale, AGREEMENT * 100.0),
        Goal::AtMost(value) => format!("at most {:.4} {unit}", value * scale),
    };
    Err(Error::Design(format!(
        "{device}: no W met {figure} of {goal_text} at {corner} in {DRAWN_ATTEMPTS} runs of the drawn device (last W = {} um)",
        width as f64 / 1000.0
    )))
}

fn drawn_width(what: &str, width: Result<i64, String>) -> Result<i64, Error> {
    drawn(what, width)
}

/// Node voltages that set the |VSB| of the cascode and the switches.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Sources {
    cascode: f64,
    switch: f64,
}

/// The table-sized devices and the lines of the trace that size them.
struct Sized {
    cascode: i64,
    switch: i64,
    logic_p: i64,
    mirror: i64,
    cascode_entry: Entry,
    text: String,
    lookups: String,
    rows: Vec<DrawnRow>,
    edge: String,
}

/// A lookup at W and |VSB|, read at the nearest swept value where either lies outside the sweep (0.5 um
/// to 5 um, 0 V to 0.5 V), because the search tries units whose devices and headroom are far from the
/// chosen one. The drawn-size runs correct what such a reading misses, and a W beyond one finger is
/// refused by `drawn`.
fn at(w: f64, vsb: f64, vds: f64) -> At {
    let (lowest, highest) = (BULK_VOLTAGES[0], BULK_VOLTAGES[BULK_VOLTAGES.len() - 1]);
    At { w: w.clamp(WIDTHS[0], WIDTHS[WIDTHS.len() - 1]), vsb: vsb.clamp(lowest, highest), vds }
}

/// R_on W of a switch at `drop`, extrapolated linearly in |VDS| from the two lowest curves of the table.
fn on_resistance(tables: &crate::gmid::table::Tables, corner: &str, w: f64, vsb: f64, vgs: f64, drop: f64) -> Result<(f64, Entry, Entry), Error> {
    let low = tables.lookup(DeviceType::Nmos, corner, SWITCH_LENGTH_NM, 1, at(w, vsb, TRIODE_VDS), By::Vgs(vgs))?;
    let high = tables.lookup(DeviceType::Nmos, corner, SWITCH_LENGTH_NM, 1, at(w, vsb, 2.0 * TRIODE_VDS), By::Vgs(vgs))?;
    let (r_low, r_high) = (TRIODE_VDS / low.id_over_w, 2.0 * TRIODE_VDS / high.id_over_w);
    Ok((r_low + (r_high - r_low) * (drop - TRIODE_VDS) / TRIODE_VDS, low, high))
}

#[allow(clippy::too_many_lines)]
fn size_from_tables(context: &Context, spec: &Spec, unit: &Unit, sources: Sources, folder: &Path) -> Result<Sized, Error> {
    use std::fmt::Write;
    let tables = context.tables;
    let mut text = String::new();
    let mut lookups = String::from(
        "| device | type | corner | L | W (um) | abs VSB (V) | abs VDS (V) | abs VGS (V) | gm/ID (1/V) | ID/W (A/m) | VT (V) | VDSsat (V) | fT (Hz) | Cgg/W (fF/um) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    let mut rows = Vec::new();
    let pair = 2.0 * unit.current;
    let cell = 4.0 * unit.current;
    let vdd = spec.supply_judged;
    let sizing_corner = crate::ngspice::CORNERS.iter().find(|c| c.name == SIZING_CORNER).expect("sizing corner");
    let mirror_corner = crate::ngspice::CORNERS.iter().find(|c| c.name == MIRROR_CORNER).expect("mirror corner");
    let op_at = |name: String, device: crate::gmid::Device, bias: crate::gmid::Bias, vds: f64, vsb: f64, corner: &crate::ngspice::Corner| {
        crate::gmid::operating_point_at(context.kit, context.ngspice, &folder.join(name), &device, bias, vds, vsb, corner)
    };
    let single = |kind: DeviceType, w_nm: i64, l_nm: i64| crate::gmid::Device { kind, w: w_nm as f64 * 1e-9, l: l_nm as f64 * 1e-9, fingers: 1, stack: 1 };

    // cascode
    let cascode_at = |w: f64| tables.lookup(DeviceType::Nmos, SIZING_CORNER, CASCODE_LENGTH_NM, 1, at(w, sources.cascode, 0.2), By::GmOverId(CASCODE_GM_OVER_ID));
    let exact = settle_width("cascode", 2e-6, |w| Ok(pair / cascode_at(w)?.id_over_w))?;
    let first = drawn("cascode", width_nm(exact, 1.0))?;
    let cascode_entry = cascode_at(first as f64 * 1e-9)?;
    entry_line(&mut lookups, "cascode", "nmos", SIZING_CORNER, CASCODE_LENGTH_NM, 1, &cascode_entry);
    writeln!(
        text,
        "Cascode: a pair's current {:.4} uA at gm/ID = {CASCODE_GM_OVER_ID} /V and L = {} um at {SIZING_CORNER}, with its source {:.4} V above \
         the bulk. At the drawn W the table gives ID/W = {:.4} A/m at VGS = {:.4} V and VDSsat = {:.4} V, so W = {:.4} uA / {:.4} A/m = {:.3} um, \
         drawn {:.2} um.\n",
        pair * 1e6,
        CASCODE_LENGTH_NM as f64 / 1000.0,
        sources.cascode,
        cascode_entry.id_over_w,
        cascode_entry.vgs,
        cascode_entry.vdsat,
        pair * 1e6,
        cascode_entry.id_over_w,
        exact * 1e6,
        first as f64 / 1000.0
    )
    .unwrap();
    let cascode = confirm(&mut rows, "cascode", SIZING_CORNER, "ID at the table's VGS", ("uA", 1e6), Goal::Equal(pair), first, |w_nm, attempt| {
        let entry = tables.lookup(DeviceType::Nmos, SIZING_CORNER, CASCODE_LENGTH_NM, 1, at(w_nm as f64 * 1e-9, sources.cascode, 0.2), By::Vgs(cascode_entry.vgs))?;
        let op = op_at(format!("cascode{attempt}"), single(DeviceType::Nmos, w_nm, CASCODE_LENGTH_NM), crate::gmid::Bias::Vgs(cascode_entry.vgs), 0.2, sources.cascode, sizing_corner)?;
        Ok((entry.id_over_w * w_nm as f64 * 1e-9, op.id))
    })?;

    // switch, on in triode with its drain at the lowest output
    let lowest = spec.output_low - super::LADDER_DROP;
    let source = lowest - SWITCH_DROP;
    let switch_vgs = vdd - source;
    let switch_need = |w: f64| -> Result<f64, Error> { Ok(cell * on_resistance(tables, SIZING_CORNER, w, source, switch_vgs, SWITCH_DROP)?.0 / SWITCH_DROP) };
    let exact = settle_width("switch", 2e-6, switch_need)?;
    let first = drawn("switch", width_nm(exact, 1.0))?;
    let (resistance, low, high) = on_resistance(tables, SIZING_CORNER, first as f64 * 1e-9, source, switch_vgs, SWITCH_DROP)?;
    entry_line(&mut lookups, "switch", "nmos", SIZING_CORNER, SWITCH_LENGTH_NM, 1, &low);
    entry_line(&mut lookups, "switch", "nmos", SIZING_CORNER, SWITCH_LENGTH_NM, 1, &high);
    writeln!(
        text,
        "Switch: on with its drain at output_low - V_drop = {lowest} V and its source {} mV below, so VGS = {vdd} V - {source:.3} V = {switch_vgs:.3} V \
         and |VSB| = {source:.3} V at {SIZING_CORNER}. At the drawn W the table gives ID/W = {:.4} A/m at |VDS| = {TRIODE_VDS} V and {:.4} A/m at \
         {} V, so R_on W = {:.4e} and {:.4e} ohm m, extrapolated linearly to the drop of {} mV, {:.4e} ohm m. For that drop at the cell's {:.4} uA, \
         W = {:.4} uA x {:.4e} ohm m / {} mV = {:.3} um, drawn {:.2} um.\n",
        SWITCH_DROP * 1e3,
        low.id_over_w,
        high.id_over_w,
        2.0 * TRIODE_VDS,
        TRIODE_VDS / low.id_over_w,
        2.0 * TRIODE_VDS / high.id_over_w,
        SWITCH_DROP * 1e3,
        resistance,
        cell * 1e6,
        cell * 1e6,
        resistance,
        SWITCH_DROP * 1e3,
        exact * 1e6,
        first as f64 / 1000.0
    )
    .unwrap();
    let switch_run = |w_nm: i64, tag: String, corner: &crate::ngspice::Corner| -> Result<(f64, f64), Error> {
        let (r, _, _) = on_resistance(tables, corner.name, w_nm as f64 * 1e-9, source, switch_vgs, SWITCH_DROP)?;
        let deck = super::drawn::switch_deck(&Geometry::new(w_nm, SWITCH_LENGTH_NM), vdd, lowest, cell, corner);
        let found = super::drawn::run(context.kit, context.ngspice, &folder.join(tag), &deck, &["drop"])?;
        Ok((cell * r / (w_nm as f64 * 1e-9), found["drop"]))
    };
    let switch = confirm(&mut rows, "switch", SIZING_CORNER, "drop at the cell current", ("mV", 1e3), Goal::AtMost(SWITCH_DROP), first, |w_nm, attempt| {
        switch_run(w_nm, format!("switch{attempt}_{SIZING_CORNER}"), sizing_corner)
    })?;
    for corner in crate::ngspice::CORNERS.iter().filter(|c| c.name != SIZING_CORNER) {
        let (table, drop) = switch_run(switch, format!("switch_{}", corner.name), corner)?;
        rows.push(DrawnRow { device: "switch", w_nm: switch, corner: corner.name, figure: "drop at the cell current", unit: "mV", scale: 1e3, table, drawn: drop, verdict: "shown".into() });
    }

    // logic: the NOR's pull-up is two pmos in series
    let logic_n_w = LOGIC_NMOS_W_NM;
    let drive_n = tables.lookup(DeviceType::Nmos, SIZING_CORNER, LOGIC_LENGTH_NM, 1, at(logic_n_w as f64 * 1e-9, 0.0, vdd), By::Vgs(vdd))?;
    let pull_down_table = drive_n.id_over_w * logic_n_w as f64 * 1e-9;
    let pmos_at = |w: f64| tables.lookup(DeviceType::Pmos, SIZING_CORNER, LOGIC_LENGTH_NM, 1, at(w, 0.0, vdd), By::Vgs(vdd));
    let exact = settle_width("logic pmos", 2e-6, |w| Ok(2.0 * pull_down_table / pmos_at(w)?.id_over_w))?;
    let first = drawn("logic pmos", width_nm(exact, 1.0))?;
    let drive_p = pmos_at(first as f64 * 1e-9)?;
    entry_line(&mut lookups, "logic", "nmos", SIZING_CORNER, LOGIC_LENGTH_NM, 1, &drive_n);
    entry_line(&mut lookups, "logic", "pmos", SIZING_CORNER, LOGIC_LENGTH_NM, 1, &drive_p);
    let drive_deck = |w_nm: i64, tag: String| {
        let deck = super::drawn::drive_deck(&Geometry::new(logic_n_w, LOGIC_LENGTH_NM), &Geometry::new(w_nm, LOGIC_LENGTH_NM), vdd, sizing_corner);
        super::drawn::run(context.kit, context.ngspice, &folder.join(tag), &deck, &["pull_down", "pull_up"])
    };
    let pull_down = drive_deck(first, "logic_nmos".into())?["pull_down"].abs();
    rows.push(DrawnRow {
        device: "logic nmos",
        w_nm: logic_n_w,
        corner: SIZING_CORNER,
        figure: "ID at VGS = VDS = VDD",
        unit: "uA",
        scale: 1e6,
        table: pull_down_table,
        drawn: pull_down,
        verdict: "fixed W".into(),
    });
    writeln!(
        text,
        "Logic: L = {} um. At VGS = VDS = {vdd} V and {SIZING_CORNER} the tables give ID/W = {:.2} A/m for the {} um nmos, which drives {:.3} uA, \
         and {:.2} A/m for the pmos at its drawn W. A NOR gate pulls up through two pmos in series, each taken as carrying the current of \
         one device of twice the length, so W_p = 2 x {:.3} uA / {:.2} A/m = {:.3} um, drawn {:.2} um, for the pull-up to drive what the \
         drawn nmos pulls down, {:.3} uA.\n",
        LOGIC_LENGTH_NM as f64 / 1000.0,
        drive_n.id_over_w,
        logic_n_w as f64 / 1000.0,
        pull_down_table * 1e6,
        drive_p.id_over_w,
        pull_down_table * 1e6,
        drive_p.id_over_w,
        exact * 1e6,
        first as f64 / 1000.0,
        pull_down * 1e6
    )
    .unwrap();
    let logic_p = confirm(&mut rows, "logic pull-up", SIZING_CORNER, "ID of two pmos in series", ("uA", 1e6), Goal::Equal(pull_down), first, |w_nm, attempt| {
        let table = pmos_at(w_nm as f64 * 1e-9)?.id_over_w * w_nm as f64 * 1e-9 / 2.0;
        Ok((table, drive_deck(w_nm, format!("logic{attempt}"))?["pull_up"].abs()))
    })?;

    // the gate edge of the drawn logic and switch
    let gate = tables.lookup(DeviceType::Nmos, SIZING_CORNER, SWITCH_LENGTH_NM, 1, at(switch as f64 * 1e-9, source, TRIODE_VDS), By::Vgs(vdd - source))?;
    entry_line(&mut lookups, "switch gate", "nmos", SIZING_CORNER, SWITCH_LENGTH_NM, 1, &gate);
    let load = gate.cgg_over_w * switch as f64 * 1e-9;
    let single_edge = load * vdd / pull_down_table;
    let edge_deck = super::drawn::edge_deck(
        &Geometry::new(switch, SWITCH_LENGTH_NM),
        &Geometry::new(logic_n_w, LOGIC_LENGTH_NM),
        &Geometry::new(logic_p, LOGIC_LENGTH_NM),
        vdd,
        lowest,
        source,
        sizing_corner,
    );
    let points = super::drawn::run_edge(context.kit, context.ngspice, &folder.join("edge"), &edge_deck)?;
    let edge = super::drawn::edge_time(&points, vdd)?;
    let (first_point, last_point) = (points[0], points[points.len() - 1]);
    let edge_text = format!(
        "Gate edge at {SIZING_CORNER}: the switch gate holds Cgg = {:.3} fF/um x {:.2} um = {:.3} fF on (table), which the nmos's {:.3} uA would \
         swing in C VDD / I = {:.3} ps. The drawn gate node, with the switch, the drains of the NOR and its pull-up of two {:.2} um pmos, \
         holds {:.3} fF at 10% of VDD and {:.3} fF at 90%, while the pull-up gives {:.3} uA and {:.3} uA there. The sum of C dV / I \
         over {} points from 10% to 90% of VDD gives a rising edge of edge_ps = {:.3} ps.\n",
        gate.cgg_over_w * 1e9,
        switch as f64 / 1000.0,
        load * 1e15,
        pull_down_table * 1e6,
        single_edge * 1e12,
        logic_p as f64 / 1000.0,
        first_point.cap * 1e15,
        last_point.cap * 1e15,
        first_point.current * 1e6,
        last_point.current * 1e6,
        points.len(),
        edge * 1e12
    );

    // pmos mirror of the bias cell
    let mirror_at = |w: f64| tables.lookup(DeviceType::Pmos, MIRROR_CORNER, MIRROR_LENGTH_NM, 1, at(w, 0.0, DIODE_VDS), By::GmOverId(MIRROR_GM_OVER_ID));
    let exact = settle_width("mirror", 1e-6, |w| Ok(pair / mirror_at(w)?.id_over_w))?;
    let first = drawn("mirror", width_nm(exact, 1.0))?;
    let mirror_entry = mirror_at(first as f64 * 1e-9)?;
    entry_line(&mut lookups, "mirror", "pmos", MIRROR_CORNER, MIRROR_LENGTH_NM, 1, &mirror_entry);
    writeln!(
        text,
        "Bias mirror: the copy of a pair's {:.4} uA at gm/ID = {MIRROR_GM_OVER_ID} /V and L = {} um at {MIRROR_CORNER}. At the drawn W the table \
         gives ID/W = {:.4} A/m at VGS = {:.4} V, so W = {:.3} um, drawn {:.2} um.\n",
        pair * 1e6,
        MIRROR_LENGTH_NM as f64 / 1000.0,
        mirror_entry.id_over_w,
        mirror_entry.vgs,
        exact * 1e6,
        first as f64 / 1000.0
    )
    .unwrap();
    let mirror = confirm(&mut rows, "mirror", MIRROR_CORNER, "ID at the table's VGS", ("uA", 1e6), Goal::Equal(pair), first, |w_nm, attempt| {
        let entry = tables.lookup(DeviceType::Pmos, MIRROR_CORNER, MIRROR_LENGTH_NM, 1, at(w_nm as f64 * 1e-9, 0.0, DIODE_VDS), By::Vgs(mirror_entry.vgs))?;
        let op = op_at(format!("mirror{attempt}"), single(DeviceType::Pmos, w_nm, MIRROR_LENGTH_NM), crate::gmid::Bias::Vgs(mirror_entry.vgs), DIODE_VDS, 0.0, mirror_corner)?;
        Ok((entry.id_over_w * w_nm as f64 * 1e-9, op.id))
    })?;

    Ok(Sized { cascode, switch, logic_p, mirror, cascode_entry, text, lookups, rows, edge: edge_text })
}

/// The devices that go with `unit`, and the trace of their calculation.
pub fn for_unit(context: &Context, spec: &Spec, unit: &Unit, folder: &Path) -> Result<(Devices, String), Error> {
    use std::fmt::Write;
    let tables = context.tables;
    let pair = 2.0 * unit.current;
    let unit_device = crate::gmid::Device {
        kind: DeviceType::Nmos,
        w: unit.w_nm as f64 * 1e-9,
        l: unit.l_nm as f64 * 1e-9,
        fingers: 1,
        stack: unit.stack,
    };
    let corner = crate::ngspice::CORNERS.iter().find(|c| c.name == SIZING_CORNER).expect("sizing corner");
    let unit_op = crate::gmid::operating_point(
        context.kit,
        context.ngspice,
        &folder.join("unit_op"),
        &unit_device,
        crate::gmid::Bias::Current(unit.current),
        super::CHARACTERISATION_VDS,
        corner,
    )?;
    let saturation = 2.0 / unit_op.gm_over_id();
    let lowest = spec.output_low - super::LADDER_DROP;
    let mut sources = Sources { cascode: saturation + U_MARGIN, switch: lowest - SWITCH_DROP };
    let mut passes = String::new();
    for pass in 0..2 {
        let sized = size_from_tables(context, spec, unit, sources, &folder.join(format!("pass{pass}")))?;
        let (devices, diode_text, cell_source) = diode_loop(context, spec, unit, &sized, saturation, &unit_op, &folder.join(format!("pass{pass}")))?;
        writeln!(
            passes,
            "| {} | {:.4} | {:.4} | {:.1} |",
            pass + 1,
            sources.cascode,
            cell_source,
            (cell_source - sources.cascode) * 1e3
        )
        .unwrap();
        if (cell_source - sources.cascode).abs() <= SOURCE_TOLERANCE || pass == 1 {
            if (cell_source - sources.cascode).abs() > SOURCE_TOLERANCE {
                return Err(Error::Design(format!(
                    "the cascode's source sits at {cell_source:.4} V in the cell at {SIZING_CORNER} where its |VSB| was taken as {:.4} V, \
                     more than {} mV apart after a second pass (see {})",
                    sources.cascode,
                    SOURCE_TOLERANCE * 1e3,
                    folder.display()
                )));
            }
            let mut text = sized.text;
            writeln!(
                text,
                "The cascode's |VSB| is its source's voltage in the cell at {SIZING_CORNER}. It is first taken as the U stack's 2 ID/gm = {:.4} V plus \
                 the {U_MARGIN} V margin that the VBC diode sets, and the sizing is run again from the cell's own voltage when the two lie more \
                 than {} mV apart.\n\n| pass | |VSB| taken (V) | source in the cell (V) | difference (mV) |\n|---|---|---|---|\n{passes}",
                saturation,
                SOURCE_TOLERANCE * 1e3
            )
            .unwrap();
            text.push_str(&diode_text);
            writeln!(
                text,
                "\n### Drawn sizes\n\nEvery device sized from the tables was run at its drawn W and L in one finger, with its source and bulk where the cell \
                 puts them (the cascode's and the switch's bulk at VSS), beside the table's figure for the same W. A first run that differs \
                 from the table by more than {}% or misses its goal corrects W from the run's own figure, and the corrected device is run again; \
                 the sizing fails when {DRAWN_ATTEMPTS} runs leave the goal missed. The switch's drop is shown at every corner and judged at \
                 {SIZING_CORNER}. The logic nmos keeps its fixed W, and its drive is the pull-up's goal.\n\n{DRAWN_HEADER}",
                AGREEMENT * 100.0
            )
            .unwrap();
            for row in &sized.rows {
                writeln!(text, "{}", row.line()).unwrap();
            }
            text.push('\n');
            text.push_str(&sized.edge);
            writeln!(
                text,
                "\nTable lookups. The tables are swept at W of {} um and |VSB| of {} V (build/gmid/report.md), and every lookup is interpolated \
                 at the drawn W, in 1/W, and at the device's own |VSB|.\n",
                tables.table(DeviceType::Nmos).widths().iter().map(|w| format!("{}", (w * 1e9).round() / 1e3)).collect::<Vec<_>>().join(", "),
                tables.table(DeviceType::Nmos).bulk_voltages().iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ")
            )
            .unwrap();
            text.push_str(&sized.lookups);
            let _ = pair;
            return Ok((devices, text));
        }
        sources.cascode = cell_source;
    }
    unreachable!("the second pass returns")
}

/// The VBC diode, first from the tables and then by the simulated margins, with the devices of `sized`.
/// Returns the devices, the trace and the cascode's source voltage in the cell at the sizing corner.
fn diode_loop(
    context: &Context,
    spec: &Spec,
    unit: &Unit,
    sized: &Sized,
    saturation: f64,
    unit_op: &crate::gmid::OperatingPoint,
    folder: &Path,
) -> Result<(Devices, String, f64), Error> {
    use std::fmt::Write;
    let tables = context.tables;
    let pair = 2.0 * unit.current;
    let mut text = String::new();
    let cascode_entry = sized.cascode_entry;
    let mut vgs = cascode_entry.vgs + saturation + U_MARGIN;
    writeln!(
        text,
        "\nVBC diode: it carries a pair's {:.4} uA from the mirror. At {SIZING_CORNER} the U stack's VDSsat is taken as 2 ID/gm = \
         2 / {:.3} /V = {:.4} V, and VBC = VGS_cascode + VDSsat + margin = {:.4} V + {:.4} V + {U_MARGIN} V = {:.4} V first, with the \
         cascode's VGS read at its |VSB|. The simulated margins then move VGS, by the shortfall at the first step and by the slope of the last \
         two steps after it.\n",
        pair * 1e6,
        unit_op.gm_over_id(),
        saturation,
        cascode_entry.vgs,
        saturation,
        vgs
    )
    .unwrap();
    writeln!(
        text,
        "| step | diode VGS at {SIZING_CORNER} (V) | L | W (um) | ID/W (A/m) | least U margin (mV) | at |\n|---|---|---|---|---|---|---|"
    )
    .unwrap();
    let mut devices = Devices {
        cascode: single(sized.cascode, CASCODE_LENGTH_NM),
        switch: single(sized.switch, SWITCH_LENGTH_NM),
        logic_n: single(LOGIC_NMOS_W_NM, LOGIC_LENGTH_NM),
        logic_p: single(sized.logic_p, LOGIC_LENGTH_NM),
        mirror: single(sized.mirror, MIRROR_LENGTH_NM),
        vbc_diode: single(MIN_WIDTH_NM, 10_000),
    };
    let mut previous = None;
    for step in 0..DIODE_STEPS {
        let mut widths = Vec::new();
        let mut entries = Vec::new();
        for (l_nm, stack) in DIODE_LENGTHS {
            let vds = vgs.clamp(0.05, 1.2);
            let lookup = |w: f64| tables.lookup(DeviceType::Nmos, SIZING_CORNER, l_nm, stack, at(w, 0.0, vds), By::Vgs(vgs));
            let exact = settle_width("VBC diode", 1e-6, |w| Ok(pair / lookup(w)?.id_over_w))?;
            let w_nm = width_nm(exact, 1.0).map_err(|e| Error::Design(format!("VBC diode: {e}")))?;
            widths.push((l_nm, stack, w_nm));
            entries.push(lookup(w_nm as f64 * 1e-9)?);
        }
        let (l_nm, stack, w_nm) = diode_length(&widths).ok_or_else(|| {
            Error::Design(format!(
                "VBC diode: no length of {DIODE_LENGTHS:?} gives a width from 0.5 um to {} um at VGS = {vgs:.4} V (widths {widths:?} nm)",
                MAX_WIDTH_NM as f64 / 1000.0
            ))
        })?;
        let entry = entries[widths.iter().position(|&(l, s, _)| (l, s) == (l_nm, stack)).unwrap()];
        devices.vbc_diode = Geometry { w_nm, l_nm, fingers: 1, stack };
        let margins = bias_margins(context, spec, unit, &devices, &folder.join(format!("diode{step}")))?;
        let least = margins.iter().min_by(|a, b| a.least.total_cmp(&b.least)).expect("three corners");
        writeln!(
            text,
            "| {step} | {vgs:.4} | {} | {:.2} | {:.4} | {:.1} | {} |",
            length_text(l_nm, stack),
            w_nm as f64 / 1000.0,
            entry.id_over_w,
            least.least * 1e3,
            least.corner
        )
        .unwrap();
        if margin_settled(least.least) {
            writeln!(text, "\nThe least U margin, {:.1} mV at {}, lies within {} mV of {} mV.\n", least.least * 1e3, least.corner, MARGIN_TOLERANCE * 1e3, U_MARGIN * 1e3).unwrap();
            writeln!(
                text,
                "The cascode has the rest of the headroom. Its VDS - VDSsat (MC1, OUTP at {} V) and the cell's node voltages in the same runs:\n\n\
                 | corner | least U margin (mV) | cascode margin (mV) | SRC1 (V) | X (V) |\n|---|---|---|---|---|",
                spec.output_low
            )
            .unwrap();
            for m in &margins {
                writeln!(text, "| {} | {:.1} | {:.1} | {:.4} | {:.4} |", m.corner, m.least * 1e3, m.cascode * 1e3, m.source, m.switch).unwrap();
            }
            text.push_str(
                "\nA cascode margin below zero is measured against the model's VDSsat, which lies high in weak inversion. \
                 The droop at ss_hot, judged in the search above, is the criterion.\n",
            );
            let source = margins.iter().find(|m| m.corner == SIZING_CORNER).expect("the sizing corner").source;
            return Ok((devices, text, source));
        }
        let next = next_diode_vgs(vgs, least.least, previous);
        previous = Some((vgs, least.least));
        vgs = next;
    }
    Err(Error::Design(format!(
        "the VBC diode did not bring the least U margin within {} mV of {} mV in {DIODE_STEPS} steps (see {}): \
         the unit leaves too little headroom for the cascode",
        MARGIN_TOLERANCE * 1e3,
        U_MARGIN * 1e3,
        folder.display()
    )))
}

/// The bias point of a unary cell on its bias cell at one corner.
struct Margins {
    corner: &'static str,
    least: f64,
    cascode: f64,
    source: f64,
    switch: f64,
}

/// The least U margin and the cascode margin of a unary cell on its bias cell at every corner, nominal.
fn bias_margins(context: &Context, spec: &Spec, unit: &Unit, devices: &Devices, folder: &Path) -> Result<Vec<Margins>, Error> {
    let sizes = devices.sizes(unit, &super::HEADROOM_FILTER);
    let netlists = super::cell_netlists(&sizes, folder)?;
    let netlists: Vec<&Path> = netlists.iter().map(|p| p.as_path()).collect();
    let mut margins = Vec::new();
    for corner in &crate::ngspice::CORNERS {
        let deck = crate::benches::bias_point_deck(&netlists, spec, &sizes, corner);
        let output = crate::ngspice::run(context.kit, context.ngspice, &folder.join(corner.name), &deck)?;
        let found = crate::ngspice::figures(&output, &["margin_least", "margin_cascode", "src1", "x"])?;
        margins.push(Margins { corner: corner.name, least: found["margin_least"], cascode: found["margin_cascode"], source: found["src1"], switch: found["x"] });
    }
    Ok(margins)
}

fn diode_stack(stack: u32) -> Result<u32, String> {
    let most = DIODE_LENGTHS.iter().map(|&(_, stack)| stack).max().unwrap_or(1);
    if (1..=most).contains(&stack) { Ok(stack) } else { Err(format!("{stack} is outside 1 to {most}")) }
}

/// The device tables of a sizing file, all four required.
pub(super) fn parse(raw: &RawDevices, origin: &str) -> Result<Devices, Error> {
    let missing = |table: &str| Error::Design(format!("{origin}: {table}: the table [{table}] is missing (run emesizer size again)"));
    let bad = |key: &str, reason: String| Error::Design(format!("{origin}: {key}: {reason}"));
    let length = |key: &str, text: &str| grid_length(text, 130, 10_000).map_err(|e| bad(key, e));
    let size = |table: &str, raw: &Option<RawSize>| -> Result<Geometry, Error> {
        let raw = raw.as_ref().ok_or_else(|| missing(table))?;
        Ok(single(length(&format!("{table}.w"), &raw.w)?, length(&format!("{table}.l"), &raw.l)?))
    };
    let cascode = size("cascode", &raw.cascode)?;
    let switch = size("switch", &raw.switch)?;
    let logic = raw.logic.as_ref().ok_or_else(|| missing("logic"))?;
    let logic_l = length("logic.l", &logic.l)?;
    let logic_n = single(length("logic.nmos_w", &logic.nmos_w)?, logic_l);
    let logic_p = single(length("logic.pmos_w", &logic.pmos_w)?, logic_l);
    let bias = raw.bias.as_ref().ok_or_else(|| missing("bias"))?;
    Ok(Devices {
        cascode,
        switch,
        logic_n,
        logic_p,
        mirror: single(length("bias.mirror_w", &bias.mirror_w)?, length("bias.mirror_l", &bias.mirror_l)?),
        vbc_diode: Geometry {
            stack: diode_stack(bias.diode_stack).map_err(|e| bad("bias.diode_stack", e))?,
            ..single(length("bias.diode_w", &bias.diode_w)?, length("bias.diode_l", &bias.diode_l)?)
        },
    })
}

/// The devices of the plan's headroom probe, for tests that need a sizing file.
pub const PROBE_DEVICES: Devices = Devices::of(&crate::cells::dac_cell::PROBE_SIZES);

#[cfg(test)]
mod tests {
    use super::*;

    const DEVICES: Devices = PROBE_DEVICES;

    fn parsed(text: &str) -> Result<Devices, Error> {
        let raw: RawDevices = toml::from_str(text).map_err(|e| Error::Design(e.to_string()))?;
        parse(&raw, "sizing")
    }

    #[test]
    fn the_diode_steps_one_for_one_then_by_the_secant() {
        assert!((next_diode_vgs(0.60, 0.03, None) - 0.62).abs() < 1e-12);
        // the last step moved the margin by half the step in VGS
        let next = next_diode_vgs(0.62, 0.04, Some((0.60, 0.03)));
        assert!((next - 0.64).abs() < 1e-12, "{next}");
        // a margin above the target steps down, from either side of the last point
        let down = next_diode_vgs(0.64, 0.06, Some((0.62, 0.04)));
        assert!((down - 0.63).abs() < 1e-12, "{down}");
        let from_above = next_diode_vgs(0.62, 0.04, Some((0.64, 0.06)));
        assert!((from_above - 0.63).abs() < 1e-12, "{from_above}");
        // a slope outside 0.2 to 1.5 is held at its bound
        let flat = next_diode_vgs(0.62, 0.030, Some((0.60, 0.0299)));
        assert!((flat - 0.72).abs() < 1e-9, "{flat}");
    }

    #[test]
    fn the_margin_settles_within_its_tolerance_only() {
        assert!(margin_settled(U_MARGIN + MARGIN_TOLERANCE - 1e-6));
        assert!(margin_settled(U_MARGIN - MARGIN_TOLERANCE + 1e-6));
        assert!(!margin_settled(U_MARGIN + MARGIN_TOLERANCE + 1e-6));
        assert!(!margin_settled(U_MARGIN - MARGIN_TOLERANCE - 1e-6));
        assert!(!margin_settled(f64::NAN));
    }

    #[test]
    fn widths_round_up_onto_the_grid_and_refuse_nonsense() {
        assert_eq!(width_nm(1e-6, 1.0), Ok(1000));
        assert_eq!(width_nm(1.001e-6, 1.0), Ok(1010));
        assert_eq!(width_nm(1e-9, 1.0), Ok(MIN_WIDTH_NM));
        assert!(width_nm(1e-6, 0.0).is_err());
        assert!(width_nm(-1e-6, 1.0).is_err());
        assert!(width_nm(f64::NAN, 1.0).is_err());
    }

    #[test]
    fn a_drawn_width_stops_at_one_finger() {
        assert_eq!(drawn("cascode", Ok(MAX_WIDTH_NM)).unwrap(), MAX_WIDTH_NM);
        let err = drawn("cascode", Ok(MAX_WIDTH_NM + 10)).unwrap_err().to_string();
        assert!(err.contains("cascode: W = 10.01 um is wider"), "{err}");
        assert!(drawn("switch", width_nm(1e-6, 0.0)).unwrap_err().to_string().contains("switch: no width"));
    }

    #[test]
    fn the_diode_takes_the_shortest_length_at_least_half_a_micron_wide() {
        assert_eq!(diode_length(&[(10_000, 1, 300), (10_000, 2, 600), (10_000, 3, 900)]), Some((10_000, 2, 600)));
        assert_eq!(diode_length(&[(10_000, 1, 700), (10_000, 2, 1400), (10_000, 3, 2100)]), Some((10_000, 1, 700)));
        assert_eq!(diode_length(&[(10_000, 1, 100), (10_000, 2, 200), (10_000, 3, 300)]), None);
        assert_eq!(diode_length(&[(10_000, 1, 20_000), (10_000, 2, 40_000), (10_000, 3, 60_000)]), None);
    }

    #[test]
    fn a_goal_is_met_within_its_band_only() {
        let equal = Goal::Equal(1e-6);
        for (drawn, met) in [(1.0499e-6, true), (0.9501e-6, true), (1.0501e-6, false), (0.9499e-6, false), (f64::NAN, false)] {
            assert_eq!(equal.met(drawn), met, "{drawn}");
        }
        let most = Goal::AtMost(5e-3);
        assert!(most.met(5e-3) && most.met(1e-3) && !most.met(5.0001e-3) && !most.met(f64::NAN));
        assert!((equal.widening(0.8e-6) - 1.25).abs() < 1e-12);
        assert!((most.widening(7.21e-3) - 1.442).abs() < 1e-12);
    }

    #[test]
    fn a_first_run_must_also_agree_with_the_table() {
        let goal = Goal::AtMost(5e-3);
        // meets the goal, but 6% below the table's figure
        assert!(!accepted(goal, 5e-3, 4.7e-3, 0));
        assert!(accepted(goal, 4.9e-3, 4.7e-3, 0));
        assert!(accepted(goal, 5e-3, 4.7e-3, 1));
        // agrees with the table, but misses the goal
        assert!(!accepted(goal, 5.05e-3, 5.02e-3, 0));
        assert!(!accepted(goal, 5.05e-3, 5.02e-3, 1));
        let equal = Goal::Equal(1e-6);
        assert!(!accepted(equal, 1e-6, 0.72e-6, 0) && accepted(equal, 1e-6, 0.96e-6, 0) && !accepted(equal, 0.9e-6, 0.96e-6, 0));
        assert!(!accepted(equal, 1e-6, f64::NAN, 1));
    }

    #[test]
    fn a_corrected_width_rounds_up_onto_the_grid() {
        assert_eq!(corrected_width(2_640, 7.21 / 5.0), Ok(3_810));
        assert_eq!(corrected_width(1_850, 1.0), Ok(1_850));
        assert_eq!(corrected_width(1_000, 0.1), Ok(MIN_WIDTH_NM));
        assert!(corrected_width(1_000, f64::NAN).is_err());
    }

    #[test]
    fn the_width_settles_or_fails() {
        let settled = settle_width("cascode", 2e-6, |w| Ok(1e-6 + 0.5 * (w - 1e-6))).unwrap();
        assert!((settled - 1e-6).abs() < 1e-9, "{settled}");
        let err = settle_width("switch", 2e-6, |w| Ok(if w > 1.5e-6 { 1e-6 } else { 2e-6 })).unwrap_err().to_string();
        assert!(err.contains("switch: W did not settle"), "{err}");
        assert!(settle_width("mirror", 2e-6, |_| Ok(f64::NAN)).unwrap_err().to_string().contains("mirror: the tables ask for W = NaN"));
        assert!(settle_width("mirror", 2e-6, |_| Err(Error::Table("nmos.csv: cut".into()))).unwrap_err().to_string().starts_with("table: "));
    }

    #[test]
    fn a_drawn_device_is_corrected_from_its_own_run_until_it_meets_its_goal() {
        // the switch drops 7.21 mV at 2.64 um where the table gave 5 mV, and the drop goes as 1/W
        let mut rows = Vec::new();
        let drop_at = |w_nm: i64| 7.21e-3 * 2_640.0 / w_nm as f64;
        let w = confirm(&mut rows, "switch", "ss_hot", "drop", ("mV", 1e3), Goal::AtMost(5e-3), 2_640, |w_nm, _| Ok((5e-3 * 2_640.0 / w_nm as f64, drop_at(w_nm)))).unwrap();
        assert_eq!(w, 3_810);
        assert_eq!(rows.iter().map(|r| r.verdict.as_str()).collect::<Vec<_>>(), ["W to 3.81 um", "kept"]);
        assert!(rows[1].drawn <= 5e-3 && rows[0].line().contains("| switch | 2.64 | ss_hot | drop (mV) | 5.0000 | 7.2100 | +44.20 | W to 3.81 um |"), "{}", rows[0].line());

        // a cascode that agrees with its table is kept on its first run
        let mut rows = Vec::new();
        let w = confirm(&mut rows, "cascode", "ss_hot", "ID", ("uA", 1e6), Goal::Equal(1.12e-6), 1_850, |_, _| Ok((1.12e-6, 1.10e-6))).unwrap();
        assert_eq!((w, rows.len()), (1_850, 1));

        // a device that never reaches its goal fails after the last run
        let mut rows = Vec::new();
        let err = confirm(&mut rows, "mirror", "tt", "ID", ("uA", 1e6), Goal::Equal(1.12e-6), 1_000, |_, _| Ok((1.12e-6, 1.0e-6))).unwrap_err().to_string();
        assert!(err.contains("mirror: no W met ID of 1.1200 uA within 5% at tt in 4 runs"), "{err}");
        assert_eq!(rows.len(), DRAWN_ATTEMPTS);

        // a run without a figure fails at once
        let mut rows = Vec::new();
        assert!(confirm(&mut rows, "logic", "ss_hot", "ID", ("uA", 1e6), Goal::Equal(1e-4), 1_000, |_, _| Ok((1e-4, f64::NAN))).is_err());
    }

    #[test]
    fn the_tables_read_back_as_written() {
        assert_eq!(parsed(&DEVICES.to_toml()).unwrap(), DEVICES);
    }

    #[test]
    fn a_missing_table_or_a_bad_length_fails_with_its_key() {
        let text = DEVICES.to_toml();
        let without_bias = &text[..text.find("[bias]").unwrap()];
        assert!(parsed(without_bias).unwrap_err().to_string().contains("[bias] is missing"));
        let err = parsed(&text.replace("diode_w = \"0.5 um\"", "diode_w = \"0.505 um\"")).unwrap_err().to_string();
        assert!(err.contains("bias.diode_w"), "{err}");
        let err = parsed(&text.replace("[switch]\nw = \"2 um\"", "[switch]\nw = \"0.12 um\"")).unwrap_err().to_string();
        assert!(err.contains("switch.w"), "{err}");
        assert!(parsed(&text.replace("[logic]", "[logic]\nfingers = 2")).is_err());
        for stack in [0, 4] {
            let err = parsed(&text.replace("diode_stack = 1", &format!("diode_stack = {stack}"))).unwrap_err().to_string();
            assert!(err.contains("bias.diode_stack") && err.contains("outside 1 to 3"), "{err}");
        }
        let stacked = Devices { vbc_diode: Geometry { stack: 3, ..DEVICES.vbc_diode }, ..DEVICES };
        assert_eq!(parsed(&stacked.to_toml()).unwrap(), stacked);
    }
}

use crate::cells::{Geometry, Resistor, Sizes};
use crate::Error;

use std::path::Path;

use super::{grid_length, Context, Ladder, Unit};
use crate::gmid::table::{By, Entry};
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
pub const TRIODE_VDS: f64 = 0.05;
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
        "| {what} | {kind} | {corner} | {length} | {:.3} | {:.4} | {:.2} | {:.4} | {:.4} | {:.4} | {:.3e} | {:.3} |",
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

/// The devices that go with `unit`, and the trace of their calculation.
pub fn for_unit(context: &Context, spec: &Spec, unit: &Unit, folder: &Path) -> Result<(Devices, String), Error> {
    use std::fmt::Write;
    let tables = context.tables;
    let mut text = String::new();
    let mut lookups = String::from(
        "| device | type | corner | L | abs VDS (V) | abs VGS (V) | gm/ID (1/V) | ID/W (A/m) | VT (V) | VDSsat (V) | fT (Hz) | Cgg/W (fF/um) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    let pair = 2.0 * unit.current;
    let cell = 4.0 * unit.current;

    // cascode
    let cascode_entry = tables.lookup(DeviceType::Nmos, SIZING_CORNER, CASCODE_LENGTH_NM, 1, 0.2, By::GmOverId(CASCODE_GM_OVER_ID))?;
    entry_line(&mut lookups, "cascode", "nmos", SIZING_CORNER, CASCODE_LENGTH_NM, 1, &cascode_entry);
    let cascode_w = drawn("cascode", width_nm(pair, cascode_entry.id_over_w))?;
    writeln!(
        text,
        "Cascode: a pair's current {:.4} uA at gm/ID = {CASCODE_GM_OVER_ID} /V and L = {} um at {SIZING_CORNER}, where the table gives \
         ID/W = {:.4} A/m and VDSsat = {:.4} V. W = {:.4} uA / {:.4} A/m = {:.3} um, drawn {:.2} um.\n",
        pair * 1e6,
        CASCODE_LENGTH_NM as f64 / 1000.0,
        cascode_entry.id_over_w,
        cascode_entry.vdsat,
        pair * 1e6,
        cascode_entry.id_over_w,
        pair / cascode_entry.id_over_w * 1e6,
        cascode_w as f64 / 1000.0
    )
    .unwrap();

    // switch, on in triode with its drain near the lowest output
    let lowest = spec.output_low - super::LADDER_DROP;
    let switch_vgs = spec.supply_judged - lowest;
    let switch_entry = tables.lookup(DeviceType::Nmos, SIZING_CORNER, SWITCH_LENGTH_NM, 1, TRIODE_VDS, By::Vgs(switch_vgs))?;
    entry_line(&mut lookups, "switch", "nmos", SIZING_CORNER, SWITCH_LENGTH_NM, 1, &switch_entry);
    let on_resistance_width = TRIODE_VDS / switch_entry.id_over_w;
    let switch_w = drawn("switch", width_nm(cell * on_resistance_width / SWITCH_DROP, 1.0))?;
    writeln!(
        text,
        "Switch: on with VGS = VDD - (output_low - V_drop) = {} V - {} V = {:.3} V at {SIZING_CORNER}. At |VDS| = {TRIODE_VDS} V the table gives \
         ID/W = {:.4} A/m, so R_on W = {TRIODE_VDS} V / {:.4} A/m = {:.4e} ohm m. For a drop of at most {} mV at the cell's {:.4} uA, \
         W = {:.4} uA x {:.4e} ohm m / {} mV = {:.3} um, drawn {:.2} um (at least {} um).\n",
        spec.supply_judged,
        lowest,
        switch_vgs,
        switch_entry.id_over_w,
        switch_entry.id_over_w,
        on_resistance_width,
        SWITCH_DROP * 1e3,
        cell * 1e6,
        cell * 1e6,
        on_resistance_width,
        SWITCH_DROP * 1e3,
        cell * on_resistance_width / SWITCH_DROP * 1e6,
        switch_w as f64 / 1000.0,
        MIN_WIDTH_NM as f64 / 1000.0
    )
    .unwrap();

    // logic: full swing on the switch gate
    let vdd = spec.supply_judged;
    let drive_n = tables.lookup(DeviceType::Nmos, SIZING_CORNER, LOGIC_LENGTH_NM, 1, vdd, By::Vgs(vdd))?;
    let drive_p = tables.lookup(DeviceType::Pmos, SIZING_CORNER, LOGIC_LENGTH_NM, 1, vdd, By::Vgs(vdd))?;
    let gate = tables.lookup(DeviceType::Nmos, SIZING_CORNER, SWITCH_LENGTH_NM, 1, TRIODE_VDS, By::Vgs(vdd))?;
    entry_line(&mut lookups, "logic", "nmos", SIZING_CORNER, LOGIC_LENGTH_NM, 1, &drive_n);
    entry_line(&mut lookups, "logic", "pmos", SIZING_CORNER, LOGIC_LENGTH_NM, 1, &drive_p);
    entry_line(&mut lookups, "switch gate", "nmos", SIZING_CORNER, SWITCH_LENGTH_NM, 1, &gate);
    let logic_n_w = LOGIC_NMOS_W_NM;
    let logic_p_w = drawn("logic pmos", width_nm(drive_n.id_over_w * logic_n_w as f64 * 1e-9, drive_p.id_over_w))?;
    let drive = drive_n.id_over_w * logic_n_w as f64 * 1e-9;
    let load = gate.cgg_over_w * switch_w as f64 * 1e-9;
    let edge = load * vdd / drive;
    writeln!(
        text,
        "Logic: L = {} um. At VGS = VDS = {vdd} V and {SIZING_CORNER} the tables give ID/W = {:.2} A/m (nmos) and {:.2} A/m (pmos). \
         The nmos is {} um wide and drives {:.3} uA; the pmos is W_n x {:.2} / {:.2} = {:.3} um, drawn {:.2} um, to drive the same. \
         The switch gate holds Cgg = {:.3} fF/um x {:.2} um = {:.3} fF (on, from the table), so an edge takes about \
         C VDD / I = {:.3} fF x {vdd} V / {:.3} uA = {:.3} ps.\n",
        LOGIC_LENGTH_NM as f64 / 1000.0,
        drive_n.id_over_w,
        drive_p.id_over_w,
        logic_n_w as f64 / 1000.0,
        drive * 1e6,
        drive_n.id_over_w,
        drive_p.id_over_w,
        drive / drive_p.id_over_w * 1e6,
        logic_p_w as f64 / 1000.0,
        gate.cgg_over_w * 1e9,
        switch_w as f64 / 1000.0,
        load * 1e15,
        load * 1e15,
        drive * 1e6,
        edge * 1e12
    )
    .unwrap();

    // pmos mirror of the bias cell
    let mirror_entry = tables.lookup(DeviceType::Pmos, MIRROR_CORNER, MIRROR_LENGTH_NM, 1, DIODE_VDS, By::GmOverId(MIRROR_GM_OVER_ID))?;
    entry_line(&mut lookups, "mirror", "pmos", MIRROR_CORNER, MIRROR_LENGTH_NM, 1, &mirror_entry);
    let mirror_w = drawn("mirror", width_nm(pair, mirror_entry.id_over_w))?;
    writeln!(
        text,
        "Bias mirror: the copy of a pair's {:.4} uA at gm/ID = {MIRROR_GM_OVER_ID} /V and L = {} um at {MIRROR_CORNER}, ID/W = {:.4} A/m, \
         so W = {:.3} um, drawn {:.2} um.\n",
        pair * 1e6,
        MIRROR_LENGTH_NM as f64 / 1000.0,
        mirror_entry.id_over_w,
        pair / mirror_entry.id_over_w * 1e6,
        mirror_w as f64 / 1000.0
    )
    .unwrap();

    // the vbc diode: first from the tables, then by the simulated margin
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
    let mut vgs = cascode_entry.vgs + saturation + U_MARGIN;
    writeln!(
        text,
        "VBC diode: it carries a pair's {:.4} uA from the mirror. At {SIZING_CORNER} the U stack's VDSsat is taken as 2 ID/gm = \
         2 / {:.3} /V = {:.4} V, and VBC = VGS_cascode + VDSsat + margin = {:.4} V + {:.4} V + {U_MARGIN} V = {:.4} V first \
         (the table's VGS has no body effect). The simulated margins then move VGS, by the shortfall at the first step and by the slope of the last two steps after it.\n",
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
        "| step | diode VGS at {SIZING_CORNER} (V) | L | ID/W (A/m) | W (um) | least U margin (mV) | at |\n|---|---|---|---|---|---|---|"
    )
    .unwrap();
    let mut devices = Devices {
        cascode: single(cascode_w, CASCODE_LENGTH_NM),
        switch: single(switch_w, SWITCH_LENGTH_NM),
        logic_n: single(logic_n_w, LOGIC_LENGTH_NM),
        logic_p: single(logic_p_w, LOGIC_LENGTH_NM),
        mirror: single(mirror_w, MIRROR_LENGTH_NM),
        vbc_diode: single(MIN_WIDTH_NM, 10_000),
    };
    let mut previous = None;
    for step in 0..DIODE_STEPS {
        let mut widths = Vec::new();
        let mut entries = Vec::new();
        for (l_nm, stack) in DIODE_LENGTHS {
            let vds = vgs.clamp(0.05, 1.2);
            let entry = tables.lookup(DeviceType::Nmos, SIZING_CORNER, l_nm, stack, vds, By::Vgs(vgs))?;
            widths.push((l_nm, stack, width_nm(pair, entry.id_over_w).map_err(|e| Error::Design(format!("VBC diode: {e}")))?));
            entries.push(entry);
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
        let (least_corner, least, _) = margins.iter().copied().min_by(|a, b| a.1.total_cmp(&b.1)).expect("three corners");
        writeln!(
            text,
            "| {step} | {vgs:.4} | {} | {:.4} | {:.2} | {:.1} | {least_corner} |",
            length_text(l_nm, stack),
            entry.id_over_w,
            w_nm as f64 / 1000.0,
            least * 1e3
        )
        .unwrap();
        if margin_settled(least) {
            writeln!(text, "\nThe least U margin, {:.1} mV at {least_corner}, lies within {} mV of {} mV.\n", least * 1e3, MARGIN_TOLERANCE * 1e3, U_MARGIN * 1e3).unwrap();
            writeln!(
                text,
                "The cascode has the rest of the headroom. Its VDS - VDSsat (MC1, OUTP at {} V) in the same runs:\n\n\
                 | corner | least U margin (mV) | cascode margin (mV) |\n|---|---|---|",
                spec.output_low
            )
            .unwrap();
            for (corner, u_margin, cascode_margin) in &margins {
                writeln!(text, "| {corner} | {:.1} | {:.1} |", u_margin * 1e3, cascode_margin * 1e3).unwrap();
            }
            text.push_str(
                "\nA cascode margin below zero is measured against the model's VDSsat, which lies high in weak inversion. \
                 The droop at ss_hot, judged in the search above, is the criterion.\n",
            );
            writeln!(
                text,
                "\nTable lookups. The tables are swept at W = {} um (build/gmid/report.md), and ID/W at another W differs by up to \
                 about 10% near 2 um in this kit, so W read for the cascode, the switch, the logic and the mirror carries that error. \
                 The VBC diode does not, because its W is set by the simulated margins.\n",
                tables.width() * 1e6
            )
            .unwrap();
            text.push_str(&lookups);
            return Ok((devices, text));
        }
        let next = next_diode_vgs(vgs, least, previous);
        previous = Some((vgs, least));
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

/// The least U margin and the cascode margin of a unary cell on its bias cell at every corner, nominal.
fn bias_margins(context: &Context, spec: &Spec, unit: &Unit, devices: &Devices, folder: &Path) -> Result<Vec<(&'static str, f64, f64)>, Error> {
    let sizes = devices.sizes(unit, &super::HEADROOM_FILTER);
    let netlists = super::cell_netlists(&sizes, folder)?;
    let netlists: Vec<&Path> = netlists.iter().map(|p| p.as_path()).collect();
    let mut margins = Vec::new();
    for corner in &crate::ngspice::CORNERS {
        let deck = crate::benches::bias_point_deck(&netlists, spec, &sizes, corner);
        let output = crate::ngspice::run(context.kit, context.ngspice, &folder.join(corner.name), &deck)?;
        let found = crate::ngspice::figures(&output, &["margin_least", "margin_cascode"])?;
        margins.push((corner.name, found["margin_least"], found["margin_cascode"]));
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

//! Quadratic profiles over the drawn matrix and the limits that the
//! placement must meet under them, for the planned sites and for the sites
//! read back from a GDS alike.

use crate::placement::Currents;
use crate::segment::{transfer, Linearity, Segmentation};

/// Curvature of every profile: 1.44 % at 268.8 um, half the height of the
/// first drawn matrix.
pub const CURVATURE_PER_UM2: f64 = 0.0144 / (268.8 * 268.8);
pub const INL_LIMIT_LSB: f64 = 0.15;
pub const GAIN_LIMIT_PCT: f64 = 0.005;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Profile {
    X,
    Y,
    R,
    Xy,
}

impl Profile {
    pub const ALL: [Profile; 4] = [Profile::X, Profile::Y, Profile::R, Profile::Xy];

    pub fn name(self) -> &'static str {
        match self {
            Profile::X => "x",
            Profile::Y => "y",
            Profile::R => "r",
            Profile::Xy => "xy",
        }
    }

    /// Current of a U at (x, y) um from the centre, against its nominal one.
    pub fn factor(self, x: f64, y: f64) -> f64 {
        let term = match self {
            Profile::X => x * x,
            Profile::Y => y * y,
            Profile::R => x * x + y * y,
            Profile::Xy => x * y,
        };
        1.0 + CURVATURE_PER_UM2 * term
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub profile: Profile,
    /// worst end-point INL of each channel
    pub inl_lsb: Vec<f64>,
    /// full scale of channel B against channel A, minus one (zero for one channel)
    pub gain_difference_pct: f64,
}

/// INL of each channel and the gain difference, from the currents of every
/// channel under one profile.
pub fn figures(seg: &Segmentation, profile: Profile, channels: &[Currents]) -> Result<Figures, String> {
    if channels.is_empty() || channels.len() > 2 {
        return Err(format!("the profile figures need one or two channels, not {}", channels.len()));
    }
    let mut inl_lsb = Vec::new();
    let mut full_scale = Vec::new();
    for (channel, currents) in channels.iter().enumerate() {
        if currents.unary.len() != seg.unary_cells() || currents.branches.len() != seg.binary_branches() {
            return Err(format!(
                "channel {channel} has {} unary cells and {} branches, the segmentation {} and {}",
                currents.unary.len(),
                currents.branches.len(),
                seg.unary_cells(),
                seg.binary_branches()
            ));
        }
        if let Some(bad) = currents.unary.iter().chain(&currents.branches).find(|c| !c.is_finite() || **c <= 0.0) {
            return Err(format!("channel {channel} has a current of {bad}, not a positive number"));
        }
        let ladder: Vec<f64> = currents.branches.iter().zip(seg.ladder_division()).map(|(c, d)| c * d).collect();
        let curve = transfer(seg, &currents.unary, &ladder, &ladder);
        inl_lsb.push(Linearity::of(&curve).worst_inl());
        full_scale.push(curve[curve.len() - 1]);
    }
    let gain_difference_pct = if full_scale.len() == 2 { 100.0 * (full_scale[1] / full_scale[0] - 1.0) } else { 0.0 };
    Ok(Figures { profile, inl_lsb, gain_difference_pct })
}

/// Every figure beyond its limit, one line each; empty when all hold.
pub fn misses(figures: &[Figures]) -> Vec<String> {
    let mut lines = Vec::new();
    for figure in figures {
        let name = figure.profile.name();
        for (channel, inl) in figure.inl_lsb.iter().enumerate() {
            if !(inl.abs() <= INL_LIMIT_LSB) {
                lines.push(format!("{name} profile: INL of channel {channel} is {inl:.4} LSB, more than {INL_LIMIT_LSB}"));
            }
        }
        let gain = figure.gain_difference_pct;
        if !(gain.abs() <= GAIN_LIMIT_PCT) {
            lines.push(format!("{name} profile: the gains differ by {gain:.5} %, more than {GAIN_LIMIT_PCT} %"));
        }
    }
    lines
}

/// One table row a profile: the INL of each channel and the gain difference.
pub fn table(figures: &[Figures]) -> String {
    let mut text = String::from("| profile | INL A (LSB) | INL B (LSB) | gain B against A (%) |\n|---|---|---|---|\n");
    for figure in figures {
        let inl = |channel: usize| figure.inl_lsb.get(channel).map(|v| format!("{v:.4}")).unwrap_or_else(|| "-".into());
        text.push_str(&format!(
            "| {} | {} | {} | {:+.5} |\n",
            figure.profile.name(),
            inl(0),
            inl(1),
            figure.gain_difference_pct
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn seg() -> Segmentation {
        Segmentation::new(2, 2).unwrap()
    }

    fn ideal() -> Currents {
        Currents { unary: vec![4.0; 3], branches: vec![2.0; 2] }
    }

    #[test]
    fn ideal_currents_give_zero_figures() {
        let figures = figures(&seg(), Profile::Y, &[ideal(), ideal()]).unwrap();
        assert!(figures.inl_lsb.iter().all(|inl| inl.abs() < 1e-12));
        assert!(figures.gain_difference_pct.abs() < 1e-12);
        assert!(misses(&[figures]).is_empty());
    }

    #[test]
    fn the_factors_follow_their_axes() {
        let c = CURVATURE_PER_UM2;
        assert!((Profile::X.factor(3.0, 100.0) - (1.0 + 9.0 * c)).abs() < 1e-15);
        assert!((Profile::Y.factor(3.0, 100.0) - (1.0 + 1e4 * c)).abs() < 1e-15);
        assert!((Profile::R.factor(3.0, 4.0) - (1.0 + 25.0 * c)).abs() < 1e-15);
        assert!((Profile::Xy.factor(-3.0, 4.0) - (1.0 - 12.0 * c)).abs() < 1e-15);
        assert!((Profile::Y.factor(0.0, 268.8) - 1.0144).abs() < 1e-12);
    }

    fn with(inl: [f64; 2], gain: f64) -> Figures {
        Figures { profile: Profile::R, inl_lsb: inl.to_vec(), gain_difference_pct: gain }
    }

    #[test]
    fn each_limit_at_its_edge_and_just_past_it() {
        assert!(misses(&[with([0.15, 0.15], 0.005)]).is_empty());
        assert!(misses(&[with([0.1, 0.1], -0.005)]).is_empty());
        assert_eq!(misses(&[with([0.1501, 0.1], 0.0)]).len(), 1);
        assert_eq!(misses(&[with([0.1, 0.1], 0.00501)]).len(), 1);
        assert_eq!(misses(&[with([0.1, 0.1], -0.00501)]).len(), 1);
    }

    #[test]
    fn a_miss_names_its_channel_in_either_order() {
        let first = misses(&[with([0.2, 0.1], 0.0)]);
        let second = misses(&[with([0.1, 0.2], 0.0)]);
        assert_eq!(first, ["r profile: INL of channel 0 is 0.2000 LSB, more than 0.15"]);
        assert_eq!(second, ["r profile: INL of channel 1 is 0.2000 LSB, more than 0.15"]);
    }

    #[test]
    fn an_undecided_figure_is_a_miss() {
        assert_eq!(misses(&[with([f64::NAN, 0.1], 0.0)]).len(), 1);
        assert_eq!(misses(&[with([0.1, 0.1], f64::NAN)]).len(), 1);
    }

    #[test]
    fn a_gain_difference_has_its_sign() {
        let mut high = ideal();
        high.unary[0] *= 1.001;
        let figures = figures(&seg(), Profile::X, &[ideal(), high]).unwrap();
        // one cell of 4 LSB 0.1 % high in 15 LSB of full scale
        assert!((figures.gain_difference_pct - 100.0 * 0.004 / 15.0).abs() < 1e-9, "{figures:?}");
    }

    #[test]
    fn missing_or_garbled_currents_fail() {
        let short = Currents { unary: vec![4.0; 2], branches: vec![2.0; 2] };
        assert!(figures(&seg(), Profile::X, &[ideal(), short]).unwrap_err().contains("2 unary cells"));
        let mut garbled = ideal();
        garbled.branches[1] = f64::NAN;
        assert!(figures(&seg(), Profile::X, &[garbled]).unwrap_err().contains("NaN"));
        let mut negative = ideal();
        negative.unary[2] = -4.0;
        assert!(figures(&seg(), Profile::X, &[negative]).is_err());
        assert!(figures(&seg(), Profile::X, &[]).is_err());
        assert!(figures(&seg(), Profile::X, &[ideal(), ideal(), ideal()]).is_err());
    }
}

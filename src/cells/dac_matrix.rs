//! The shared current matrix of both channels. Every U sits on a site of one
//! array, drawn from one of three site cells with the same devices and rails:
//! `dac_site` with its gate on the column's VBN rail, `dac_site_bias` whose gate
//! is taken out for IREF, and `dac_dummy` with gate and drain tied to VSS. The
//! device is the unit stack turned a quarter turn, so that its channel runs up
//! the site. Sites are placed as references without rotation, on a lattice of
//! `SITE_PITCH`, with their origin at the lower left of the pitch box.

use crate::layout::{Coord, Point};

pub const NAME: &str = "dac_matrix";
pub const SITE: &str = "dac_site";
pub const BIAS_SITE: &str = "dac_site_bias";
pub const DUMMY_SITE: &str = "dac_dummy";

/// Site pitch in x and y, multiples of the routing grid.
pub const SITE_PITCH: (Coord, Coord) = (2800, 22_400);
/// Where a site's drain leaves it on Metal3, from the site's origin. The top
/// cell labels every active site there with the net of its drain.
pub const DRAIN_PICKUP: Point = Point { x: 2520, y: 22_010 };

pub const CHANNELS: [&str; 2] = ["A", "B"];

/// Source node of pair `pair` of unary cell `cell` (thermometer order) of a channel.
pub fn unary_source(channel: usize, cell: usize, pair: usize) -> String {
    format!("SRC_{}{cell}_{pair}", CHANNELS[channel])
}

/// Source node of the binary branch of code bit `bit` of a channel.
pub fn binary_source(channel: usize, bit: usize) -> String {
    format!("SRC_{}_B{bit}", CHANNELS[channel])
}

/// Switch node of unary cell `cell` of a channel.
pub fn unary_switch(channel: usize, cell: usize) -> String {
    format!("X_{}{cell}", CHANNELS[channel])
}

/// Switch node of the binary branch of code bit `bit` of a channel.
pub fn binary_switch(channel: usize, bit: usize) -> String {
    format!("X_{}_B{bit}", CHANNELS[channel])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_carry_channel_cell_and_pair() {
        assert_eq!(unary_source(1, 12, 0), "SRC_B12_0");
        assert_eq!(binary_source(0, 3), "SRC_A_B3");
        assert_eq!(unary_switch(0, 62), "X_A62");
        assert_eq!(binary_switch(1, 0), "X_B_B0");
    }
}

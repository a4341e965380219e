//! Channel routing of one row. Gates are picked up in a channel of Metal2
//! tracks above the row, diffusion and ties in one below; each pick-up is a
//! vertical Metal1 stub with a Via1 on its own net's track. Tracks of nets that
//! do not overlap share a row (left-edge packing). A net that needs both
//! channels is joined by a vertical Metal3 jumper right of the devices.
//! Every port gets a Metal2 pin over one of its tracks, and a label.

use std::collections::{BTreeMap, BTreeSet};

use crate::kit::layers::*;
use crate::kit::rules::*;
use crate::layout::mos::{Access, Side};
use crate::layout::{Coord, Label, Point, Rect, Shape};
use crate::Error;

pub const TRACK_WIDTH: Coord = 240;
pub const TRACK_PITCH: Coord = 560;
/// Track beyond its outermost via; keeps Mn.c1 and Mn.d on a one-via track.
pub const TRACK_OVERHANG: Coord = 350;
/// Space between two tracks that share a row.
pub const TRACK_SPACE: Coord = 320;
/// Space between the drawn devices and the nearest track edge.
pub const CHANNEL_CLEARANCE: Coord = 500;
pub const STUB_WIDTH: Coord = M1_A_WIDTH;
pub const JUMPER_WIDTH: Coord = 240;
pub const JUMPER_PITCH: Coord = 700;
pub const JUMPER_OFFSET: Coord = 800;

/// Metal1 landing of a Via1: V1.c at the sides, V1.c1 at the ends.
const VIA1_PAD: (Coord, Coord) = (V1_A_WIDTH + 2 * V1_C_M1_ENCLOSURE, V1_A_WIDTH + 2 * V1_C1_M1_ENDCAP);
/// Metal3 landing of a Via2 at the end of a jumper.
const VIA2_PAD_HEIGHT: Coord = VN_A_WIDTH + 2 * VN_C1_ENDCAP;

#[derive(Clone, Debug)]
struct Track {
    net: String,
    side: Side,
    x0: Coord,
    x1: Coord,
    row: usize,
}

fn pack(tracks: &mut [Track]) {
    tracks.sort_by(|a, b| (a.x0, &a.net).cmp(&(b.x0, &b.net)));
    let mut ends: Vec<Coord> = Vec::new();
    for track in tracks.iter_mut() {
        match ends.iter().position(|&end| end + TRACK_SPACE <= track.x0) {
            Some(row) => {
                ends[row] = track.x1;
                track.row = row;
            }
            None => {
                track.row = ends.len();
                ends.push(track.x1);
            }
        }
    }
}

pub fn route(accesses: &[Access], area: Rect, ports: &[String]) -> Result<(Vec<Shape>, Vec<Label>), Error> {
    route_reaching(accesses, area, ports, &[])
}

/// An x that a net's track must reach beyond its own devices, so that a wire
/// of the level above can land on it there.
#[derive(Clone, Debug, PartialEq)]
pub struct Reach {
    pub net: String,
    pub x: Coord,
}

/// As `route`, with each reached net's track (below the row where the net
/// has one there) stretched to the x of its reach.
pub fn route_reaching(accesses: &[Access], area: Rect, ports: &[String], reaches: &[Reach]) -> Result<(Vec<Shape>, Vec<Label>), Error> {
    let mut by_net: BTreeMap<(String, Side), Vec<&Access>> = BTreeMap::new();
    for access in accesses {
        by_net.entry((access.net.clone(), access.side)).or_default().push(access);
    }
    let above: BTreeSet<&str> = by_net.keys().filter(|k| k.1 == Side::Above).map(|k| k.0.as_str()).collect();
    let below: BTreeSet<&str> = by_net.keys().filter(|k| k.1 == Side::Below).map(|k| k.0.as_str()).collect();
    let jumpers: BTreeMap<String, Coord> = above
        .intersection(&below)
        .enumerate()
        .map(|(k, net)| (net.to_string(), area.x1 + JUMPER_OFFSET + k as Coord * JUMPER_PITCH))
        .collect();
    let mut reached: BTreeMap<(String, Side), Vec<Coord>> = BTreeMap::new();
    for reach in reaches {
        let net = reach.net.as_str();
        let side = if below.contains(net) { Side::Below } else if above.contains(net) { Side::Above } else {
            return Err(Error::Design(format!("net {net} is to reach beyond the row, but no device of the row carries it")));
        };
        reached.entry((net.to_string(), side)).or_default().push(reach.x);
    }

    let mut tracks: Vec<Track> = by_net
        .iter()
        .map(|((net, side), list)| {
            let mut xs: Vec<Coord> = list.iter().map(|a| a.x).collect();
            xs.extend(jumpers.get(net));
            xs.extend(reached.get(&(net.clone(), *side)).into_iter().flatten());
            let x0 = xs.iter().min().unwrap() - TRACK_OVERHANG;
            let x1 = xs.iter().max().unwrap() + TRACK_OVERHANG;
            Track { net: net.clone(), side: *side, x0, x1, row: 0 }
        })
        .collect();
    let (mut upper, mut lower): (Vec<Track>, Vec<Track>) = tracks.drain(..).partition(|t| t.side == Side::Above);
    pack(&mut upper);
    pack(&mut lower);

    let track_y = |track: &Track| -> Coord {
        let step = TRACK_WIDTH / 2 + track.row as Coord * TRACK_PITCH;
        match track.side {
            Side::Above => area.y1 + CHANNEL_CLEARANCE + step,
            Side::Below => area.y0 - CHANNEL_CLEARANCE - step,
        }
    };

    let mut shapes = Vec::new();
    let mut centres: BTreeMap<(String, Side), (Coord, Rect)> = BTreeMap::new();
    for track in upper.iter().chain(lower.iter()) {
        let y = track_y(track);
        let rect = Rect::new(track.x0, y - TRACK_WIDTH / 2, track.x1, y + TRACK_WIDTH / 2);
        shapes.push(Shape::on_net(METAL2, rect, &track.net));
        centres.insert((track.net.clone(), track.side), (y, rect));
    }

    for access in accesses {
        let (y, _) = centres[&(access.net.clone(), access.side)];
        let net = access.net.as_str();
        let x = access.x;
        shapes.push(Shape::on_net(METAL1, Rect::new(x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, access.y), net));
        shapes.push(Shape::on_net(METAL1, Rect::centred(x, y, VIA1_PAD.0, VIA1_PAD.1), net));
        shapes.push(Shape::on_net(VIA1, Rect::centred(x, y, V1_A_WIDTH, V1_A_WIDTH), net));
    }

    for (net, &x) in &jumpers {
        let (top, _) = centres[&(net.clone(), Side::Above)];
        let (bottom, _) = centres[&(net.clone(), Side::Below)];
        let jumper = Rect::new(x - JUMPER_WIDTH / 2, bottom - VIA2_PAD_HEIGHT / 2, x + JUMPER_WIDTH / 2, top + VIA2_PAD_HEIGHT / 2);
        shapes.push(Shape::on_net(METAL3, jumper, net));
        for y in [top, bottom] {
            shapes.push(Shape::on_net(VIA2, Rect::centred(x, y, VN_A_WIDTH, VN_A_WIDTH), net));
        }
    }

    let mut labels = Vec::new();
    for port in ports {
        let found = centres.get(&(port.clone(), Side::Below)).or_else(|| centres.get(&(port.clone(), Side::Above)));
        let Some((y, rect)) = found else {
            return Err(Error::Design(format!("port {port} connects to no device, so it has no track to label")));
        };
        shapes.push(Shape::on_net(METAL2_PIN, *rect, port));
        labels.push(Label { text: port.clone(), layer: METAL2_TEXT, at: Point { x: (rect.x0 + rect.x1) / 2, y: *y } });
    }
    Ok((shapes, labels))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn access(net: &str, x: Coord, side: Side) -> Access {
        Access { net: net.to_string(), x, y: if side == Side::Above { 2000 } else { 0 }, side }
    }

    #[test]
    fn tracks_that_do_not_overlap_share_a_row() {
        let mut tracks = vec![
            Track { net: "A".into(), side: Side::Below, x0: 0, x1: 1000, row: 9 },
            Track { net: "B".into(), side: Side::Below, x0: 1000 + TRACK_SPACE, x1: 2000, row: 9 },
            Track { net: "C".into(), side: Side::Below, x0: 500, x1: 1500, row: 9 },
        ];
        pack(&mut tracks);
        let rows: Vec<_> = tracks.iter().map(|t| (t.net.as_str(), t.row)).collect();
        assert_eq!(rows, [("A", 0), ("C", 1), ("B", 0)]);
    }

    #[test]
    fn tracks_closer_than_their_space_take_two_rows() {
        let mut tracks = vec![
            Track { net: "A".into(), side: Side::Below, x0: 0, x1: 1000, row: 9 },
            Track { net: "B".into(), side: Side::Below, x0: 1000 + TRACK_SPACE - 5, x1: 2000, row: 9 },
        ];
        pack(&mut tracks);
        assert_eq!(tracks[1].row, 1);
    }

    #[test]
    fn a_net_on_both_sides_gets_one_jumper_and_ports_get_pins() {
        let accesses = [access("G", 500, Side::Above), access("G", 3000, Side::Below), access("D", 1500, Side::Below)];
        let area = Rect::new(0, 0, 4000, 2000);
        let (shapes, labels) = route(&accesses, area, &["G".to_string(), "D".to_string()]).unwrap();
        let jumpers: Vec<_> = shapes.iter().filter(|s| s.layer == METAL3).collect();
        assert_eq!(jumpers.len(), 1);
        assert_eq!(jumpers[0].net.as_deref(), Some("G"));
        assert_eq!(shapes.iter().filter(|s| s.layer == VIA2).count(), 2);
        assert_eq!(shapes.iter().filter(|s| s.layer == VIA1).count(), 3);
        let texts: Vec<_> = labels.iter().map(|l| l.text.as_str()).collect();
        assert_eq!(texts, ["G", "D"]);
        assert_eq!(shapes.iter().filter(|s| s.layer == METAL2_PIN).count(), 2);
    }

    #[test]
    fn a_reach_stretches_the_track_and_an_unknown_net_is_refused() {
        let accesses = [access("D", 1500, Side::Below), access("G", 500, Side::Above)];
        let area = Rect::new(0, 0, 4000, 2000);
        let reaches = [Reach { net: "D".into(), x: -1000 }, Reach { net: "G".into(), x: 4600 }];
        let (shapes, _) = route_reaching(&accesses, area, &[], &reaches).unwrap();
        let track = |net: &str| shapes.iter().find(|s| s.layer == METAL2 && s.net.as_deref() == Some(net)).unwrap().rect;
        assert_eq!(track("D").x0, -1000 - TRACK_OVERHANG);
        assert_eq!(track("D").x1, 1500 + TRACK_OVERHANG);
        assert_eq!(track("G").x1, 4600 + TRACK_OVERHANG);
        let err = route_reaching(&accesses, area, &[], &[Reach { net: "X".into(), x: 0 }]).unwrap_err();
        assert!(err.to_string().contains("net X"), "{err}");
    }

    #[test]
    fn a_port_with_no_device_is_refused() {
        let err = route(&[access("D", 0, Side::Below)], Rect::new(0, 0, 10, 10), &["X".to_string()]).unwrap_err();
        assert!(err.to_string().contains("port X"), "{err}");
    }
}

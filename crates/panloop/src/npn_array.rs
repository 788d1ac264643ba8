//! Common-centroid array of npn13G2 units with dummy columns at both row ends.
//!
//! The array is a stack of common-centroid groups, each a band of whole rows. Units of one
//! junction sit in point-symmetric pairs about their group's centre, so each junction's
//! centroid is that centre. Junctions on the emitter nets with fewer units take the pairs
//! nearest the centre, which keeps those emitter tracks short. Neighbouring units share one
//! edge of their substrate-tie rings. Each row carries two Metal3 emitter slots over the
//! emitters; collector and base nets run on Metal3 tracks in the band between two rows,
//! reached by Metal2 jogs. Every track ends at its last via. One Metal4 spine a net joins that
//! net's tracks and carries its pin.

use std::collections::BTreeMap;
use std::ops::Range;

use crate::geom::{Point, Rect};
use crate::kit::{KitNpn, Ties, NPN_CELL};
use crate::layout::Cell;
use crate::router::{self, SpineRules, TRACK_PITCH, TRACK_WIDTH, VIA_ENCLOSURE, VIA_PITCH};
use crate::tech;
use crate::wiring::Wiring;
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Debug, PartialEq)]
pub struct Junction {
    pub name: String,
    pub units: usize,
    pub collector: String,
    pub base: String,
    pub emitter: String,
}

/// Rows of the array that form one common-centroid group.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub name: String,
    pub rows: usize,
    pub members: Vec<usize>, // indices into ArraySpec::junctions
}

#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub cell: String,
    pub columns: usize, // active columns, dummies excluded
    pub junctions: Vec<Junction>,
    pub groups: Vec<Group>, // stacked from the bottom
    pub ground: String,
    pub ties: Ties,
}

impl ArraySpec {
    /// An array of one group that holds every junction.
    pub fn single(cell: &str, rows: usize, columns: usize, junctions: Vec<Junction>, ground: &str, ties: Ties) -> Self {
        let members = (0..junctions.len()).collect();
        ArraySpec {
            cell: cell.into(),
            columns,
            junctions,
            groups: vec![Group { name: "array".into(), rows, members }],
            ground: ground.into(),
            ties,
        }
    }

    pub fn rows(&self) -> usize {
        self.groups.iter().map(|g| g.rows).sum()
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Dummy,
    Unit(usize), // index into ArraySpec::junctions
}

/// Grid of slots; column 0 and the last column are the dummy columns.
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub slots: Vec<Vec<Slot>>,     // [row][column]
    pub groups: Vec<Range<usize>>, // rows of each group
}

impl Placement {
    pub fn rows(&self) -> usize {
        self.slots.len()
    }

    pub fn columns(&self) -> usize {
        self.slots.first().map_or(0, |r| r.len())
    }

    pub fn units_of(&self, junction: usize) -> Vec<(usize, usize)> {
        let mut out = Vec::new();
        for (r, row) in self.slots.iter().enumerate() {
            for (c, slot) in row.iter().enumerate() {
                if *slot == Slot::Unit(junction) {
                    out.push((r, c));
                }
            }
        }
        out
    }

    /// Centroid of a junction's units in grid steps (column, row).
    pub fn centroid(&self, junction: usize) -> Option<(f64, f64)> {
        let units = self.units_of(junction);
        if units.is_empty() {
            return None;
        }
        let n = units.len() as f64;
        let c = units.iter().map(|(_, c)| *c as f64).sum::<f64>() / n;
        let r = units.iter().map(|(r, _)| *r as f64).sum::<f64>() / n;
        Some((c, r))
    }

    /// Centre of the group that holds `row`, or of the whole grid.
    pub fn centre_of(&self, row: usize) -> (f64, f64) {
        let rows = self.groups.iter().find(|g| g.contains(&row)).cloned().unwrap_or(0..self.rows());
        ((self.columns() as f64 - 1.0) / 2.0, (rows.start + rows.end) as f64 / 2.0 - 0.5)
    }

    pub fn dummies_at_row_ends(&self) -> bool {
        self.slots.iter().all(|row| row.len() >= 2 && row[0] == Slot::Dummy && row[row.len() - 1] == Slot::Dummy)
    }
}

/// Offset of each junction's centroid from its group's centre, in nm, at the given pitch.
pub fn centroid_offsets(placement: &Placement, junctions: &[Junction], pitch: (i32, i32)) -> Vec<(String, f64, f64)> {
    junctions
        .iter()
        .enumerate()
        .filter_map(|(j, junction)| {
            let (c, r) = placement.centroid(j)?;
            let first = placement.units_of(j)[0].0;
            let (cx, cy) = placement.centre_of(first);
            Some((junction.name.clone(), (c - cx) * pitch.0 as f64, (r - cy) * pitch.1 as f64))
        })
        .collect()
}

/// Fails on the junction whose centroid lies furthest outside half a pitch of its group's centre.
pub fn check_centroids(cell: &str, offsets: &[(String, f64, f64)], pitch: (i32, i32)) -> PanloopResult<()> {
    let (tx, ty) = (pitch.0 as f64 / 2.0, pitch.1 as f64 / 2.0);
    let worst = offsets
        .iter()
        .map(|(name, dx, dy)| (name, dx, dy, (dx.abs() / tx).max(dy.abs() / ty)))
        .filter(|(_, _, _, excess)| *excess > 1.0)
        .max_by(|a, b| a.3.total_cmp(&b.3));
    match worst {
        None => Ok(()),
        Some((name, dx, dy, _)) => Err(PanloopError::block(
            cell,
            format!("junction {name} centroid is {dx:.0} nm, {dy:.0} nm from its group centre, over half a pitch"),
        )),
    }
}

/// Places every group in turn, bottom up.
pub fn place(spec: &ArraySpec) -> PanloopResult<Placement> {
    let fail = |m: String| PanloopError::block(&spec.cell, m);
    if spec.columns == 0 || spec.groups.is_empty() {
        return Err(fail("the array needs at least one row and one column".into()));
    }
    let mut owner = vec![None; spec.junctions.len()];
    for (g, group) in spec.groups.iter().enumerate() {
        for &j in &group.members {
            match owner.get(j) {
                Some(None) => owner[j] = Some(g),
                _ => {
                    return Err(fail(format!("group {} names a junction twice or one that does not exist", group.name)))
                }
            }
        }
    }
    if let Some(j) = owner.iter().position(|o| o.is_none()) {
        return Err(fail(format!("junction {} is in no group", spec.junctions[j].name)));
    }
    let mut slots = Vec::new();
    let mut groups = Vec::new();
    for group in &spec.groups {
        let start = slots.len();
        slots.extend(place_group(spec, group)?);
        groups.push(start..slots.len());
    }
    Ok(Placement { slots, groups })
}

/// Point-symmetric placement of one group: the units of each junction go in pairs (r, c) and
/// (rows-1-r, columns-1-c). A lone odd junction takes the centre slot; two take the centre pair
/// of the middle row. Junctions on the minority emitter nets take the pairs nearest the centre,
/// the rest are spread by a weighted round robin in serpentine order.
fn place_group(spec: &ArraySpec, group: &Group) -> PanloopResult<Vec<Vec<Slot>>> {
    let fail = |m: String| PanloopError::block(&spec.cell, format!("group {}: {m}", group.name));
    let (rows, cols) = (group.rows, spec.columns);
    let junction = |j: usize| &spec.junctions[j];
    let total: usize = group.members.iter().map(|&j| junction(j).units).sum();
    if rows == 0 {
        return Err(fail("the group needs at least one row".into()));
    }
    if total != rows * cols {
        return Err(fail(format!("{total} units do not fill {rows} x {cols} slots")));
    }
    if let Some(&j) = group.members.iter().find(|&&j| junction(j).units == 0) {
        return Err(fail(format!("junction {} has no units", junction(j).name)));
    }

    let mut slots = vec![vec![Slot::Dummy; cols + 2]; rows];
    let odd: Vec<usize> = group.members.iter().copied().filter(|&j| junction(j).units % 2 == 1).collect();
    let centre: Vec<(usize, usize)> = match (rows % 2, cols % 2) {
        (1, 1) => vec![(rows / 2, cols / 2)],
        (1, 0) if odd.len() == 2 => vec![(rows / 2, cols / 2 - 1), (rows / 2, cols / 2)],
        _ => vec![],
    };
    if odd.len() != centre.len() {
        return Err(fail("unit counts cannot be placed point-symmetric about the centre".into()));
    }
    for (&(r, c), &j) in centre.iter().zip(&odd) {
        slots[r][c + 1] = Slot::Unit(j);
    }

    // pairs in serpentine order over the lower half, the middle row's left half last
    let mut pairs = Vec::new();
    for r in 0..rows / 2 {
        let cs: Vec<usize> = if r % 2 == 0 { (0..cols).collect() } else { (0..cols).rev().collect() };
        pairs.extend(cs.into_iter().map(|c| (r, c)));
    }
    if rows % 2 == 1 {
        pairs.extend((0..cols / 2).map(|c| (rows / 2, c)).filter(|p| !centre.contains(p)));
    }

    // every emitter net but the one with the most units counts as a minority net
    let mut by_emitter: Vec<(String, usize)> = Vec::new();
    for &j in &group.members {
        match by_emitter.iter_mut().find(|(n, _)| *n == junction(j).emitter) {
            Some((_, u)) => *u += junction(j).units,
            None => by_emitter.push((junction(j).emitter.clone(), junction(j).units)),
        }
    }
    let majority = by_emitter.iter().max_by_key(|(_, u)| *u).map(|(n, _)| n.clone()).unwrap_or_default();
    let (inner, outer): (Vec<usize>, Vec<usize>) =
        group.members.iter().copied().partition(|&j| junction(j).emitter != majority);
    let inner_pairs: usize = inner.iter().map(|&j| junction(j).units / 2).sum();
    let mut nearest = pairs.clone();
    let distance = |&(r, c): &(usize, usize)| ((2 * c).abs_diff(cols - 1), (2 * r).abs_diff(rows - 1));
    nearest.sort_by_key(distance);
    let near: Vec<(usize, usize)> = nearest[..inner_pairs].to_vec();
    let far: Vec<(usize, usize)> = pairs.iter().copied().filter(|p| !near.contains(p)).collect();

    for (list, members) in [(&near, &inner), (&far, &outer)] {
        for ((r, c), j) in deal(list, members, |j| junction(j).units / 2).map_err(fail)? {
            slots[r][c + 1] = Slot::Unit(j);
            slots[rows - 1 - r][cols - c] = Slot::Unit(j);
        }
    }
    Ok(slots)
}

/// Weighted round robin: each pair goes to the junction furthest behind its share.
fn deal(
    pairs: &[(usize, usize)],
    members: &[usize],
    wanted: impl Fn(usize) -> usize,
) -> Result<Vec<((usize, usize), usize)>, String> {
    let wanted: Vec<usize> = members.iter().map(|&j| wanted(j)).collect();
    let mut given = vec![0usize; members.len()];
    let n = pairs.len() as f64;
    let mut out = Vec::new();
    for (k, pair) in pairs.iter().enumerate() {
        let m = (0..members.len())
            .filter(|&m| given[m] < wanted[m])
            .max_by(|&a, &b| {
                let da = (k + 1) as f64 * wanted[a] as f64 / n - given[a] as f64;
                let db = (k + 1) as f64 * wanted[b] as f64 / n - given[b] as f64;
                da.total_cmp(&db).then(b.cmp(&a))
            })
            .ok_or("ran out of junctions while pairing")?;
        given[m] += 1;
        out.push((*pair, members[m]));
    }
    Ok(out)
}

// ROUTING DIMENSIONS
const JOG_OFFSET: i32 = 550; // collector jog left of the unit centre, base jog right
const JOG_WIDTH: i32 = 290;
const JOG_MIN_LENGTH: i32 = 500; // keeps the jog above M2.d
const EMITTER_GAP: i32 = 240; // Mn.e, between the two wide emitter slots of a row
const BAND_MARGIN: i32 = 300; // from an emitter slot to the nearest band track
const TRACK_OVERHANG: i32 = 700;
const DUMMY_STRAP: i32 = 500;
const SPINES: SpineRules = SpineRules {
    width: 500,
    wide_width: 1430, // four Via3 columns
    gap: 1000,
    wide_gap: 3000,
    step: 50,
    end: 200,
};
const TIE_CONT_PITCH: i32 = 360;

/// What the array leaves for the level above: its tie boundary, the Metal1 ties to extend
/// to a guard ring, one Metal4 spine a net, and the wiring for the resistance network.
#[derive(Clone, Debug)]
pub struct ArrayGeometry {
    pub tie_outer: Rect,
    pub tie_lines: Vec<Rect>, // horizontal Metal1 tie straps
    pub spines: BTreeMap<String, Rect>,
    pub pitch: (i32, i32),
    pub wiring: Wiring,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Emitter,
    Collector(usize), // line in the band above the row
    Base(usize),      // line in the band below the row
}

#[derive(Clone, Debug)]
struct Track {
    net: String,
    row: usize,
    kind: Kind,
    y0: i32,
    y1: i32,
    x0: i32,
    x1: i32,
    ground_dummy: Option<usize>, // column of the dummy that takes a ground emitter
}

impl Track {
    fn routed(&self) -> router::Track {
        router::Track {
            net: self.net.clone(),
            row: self.row,
            wide: self.kind == Kind::Emitter,
            x0: self.x0,
            x1: self.x1,
            y0: self.y0,
            y1: self.y1,
        }
    }
}

pub fn draw(spec: &ArraySpec, placement: &Placement, npn: &KitNpn, cell: &mut Cell) -> PanloopResult<ArrayGeometry> {
    let fail = |m: String| PanloopError::block(&spec.cell, m);
    let pitch = npn.pitch(spec.ties);
    let (px, py) = pitch;
    let rows = placement.rows();
    let cols = placement.columns();
    let origin = |r: usize, c: usize| Point::new(c as i32 * px, r as i32 * py);
    let inner = npn.tie_inner();
    let half_via = tech::VIA_SIZE / 2;
    let mut wiring = Wiring::default();

    for r in 0..rows {
        for c in 0..cols {
            cell.place(NPN_CELL, origin(r, c));
        }
    }
    let tie_outer = npn.tie_outer.union(&npn.tie_outer.translate((cols as i32 - 1) * px, (rows as i32 - 1) * py));

    // SUBSTRATE TIES
    let tie_w = npn.tie_width;
    let mut tie_lines = Vec::new();
    for k in 0..=rows {
        let y0 = if k < rows { npn.tie_outer.y0 + k as i32 * py } else { tie_outer.y1 - tie_w };
        let line = Rect::new(tie_outer.x0, y0, tie_outer.x1, y0 + tie_w);
        contact_row(cell, line);
        cell.add(tech::METAL1, line);
        tie_lines.push(line);
    }
    for x0 in [tie_outer.x0, tie_outer.x1 - tie_w] {
        for r in 0..rows {
            let y0 = npn.tie_outer.y0 + r as i32 * py + tie_w;
            contact_row(cell, Rect::new(x0, y0, x0 + tie_w, y0 + py - tie_w));
        }
        cell.add(tech::METAL1, Rect::new(x0, tie_outer.y0, x0 + tie_w, tie_outer.y1));
    }

    // DUMMIES
    for r in 0..rows {
        for c in [0, cols - 1] {
            if placement.slots[r][c] != Slot::Dummy {
                return Err(fail(format!("row {r} has no dummy at column {c}")));
            }
            let o = origin(r, c);
            let (x0, x1) = (o.x - DUMMY_STRAP / 2, o.x + DUMMY_STRAP / 2);
            cell.add(tech::METAL1, Rect::new(x0, o.y + npn.collector.y1 - 10, x1, o.y + inner.y1 + 10));
            cell.add(tech::METAL1, Rect::new(x0, o.y + inner.y0 - 10, x1, o.y + npn.base.y0 + 10));
            let ey = o.y + tech::snap((npn.emitter_m1.y0 + npn.emitter_m1.y1) / 2);
            let bar = if c == 0 {
                Rect::new(o.x + inner.x0 - 10, ey - DUMMY_STRAP / 2, o.x + npn.emitter_m1.x0 + 10, ey + DUMMY_STRAP / 2)
            } else {
                Rect::new(o.x + npn.emitter_m1.x1 - 10, ey - DUMMY_STRAP / 2, o.x + inner.x1 + 10, ey + DUMMY_STRAP / 2)
            };
            cell.add(tech::METAL1, bar);
        }
    }

    // EMITTER VIAS: columns keep the Metal2 endcap in x, rows need only Mn.c
    let e = npn.emitter;
    let via_x = router::via_line(e.x0 + tech::VIA_ENDCAP + half_via, e.x1 - tech::VIA_ENDCAP - half_via);
    let upper = router::via_line(EMITTER_GAP / 2 + VIA_ENCLOSURE + half_via, e.y1 - VIA_ENCLOSURE - half_via);
    let lower = router::via_line(EMITTER_GAP / 2 + VIA_ENCLOSURE + half_via, -e.y0 - VIA_ENCLOSURE - half_via);
    let via_rows = upper.len().min(lower.len());
    if via_x.is_empty() || via_rows == 0 {
        return Err(fail(format!("the {NPN_CELL} emitter is too small for the array's vias")));
    }
    let slot_rows: [Vec<i32>; 2] = [
        (0..via_rows).map(|i| -(EMITTER_GAP / 2 + VIA_ENCLOSURE + half_via) - i as i32 * VIA_PITCH).collect(),
        (0..via_rows).map(|i| EMITTER_GAP / 2 + VIA_ENCLOSURE + half_via + i as i32 * VIA_PITCH).collect(),
    ];
    let emitter_top = slot_rows[1][via_rows - 1] + half_via + VIA_ENCLOSURE;
    let slot_span = [(-emitter_top, -EMITTER_GAP / 2), (EMITTER_GAP / 2, emitter_top)];
    let emitter_reach = via_x[via_x.len() - 1] + half_via + tech::VIA_ENDCAP;

    // the jog vias must land inside the kit's terminal metal
    let collector_y = tech::snap((npn.collector.y0 + npn.collector.y1) / 2);
    let base_y = tech::snap((npn.base.y0 + npn.base.y1) / 2);
    let lands =
        |strip: &Rect, at: Point| strip.grow(-5).contains_rect(&Rect::centred(at, tech::VIA_SIZE, tech::VIA_SIZE));
    if !lands(&npn.collector, Point::new(-JOG_OFFSET, collector_y)) || !lands(&npn.base, Point::new(JOG_OFFSET, base_y))
    {
        return Err(fail(format!("the {NPN_CELL} terminals are too small for the array's vias")));
    }
    let jog_reach = half_via + tech::VIA_ENDCAP;

    // TRACKS, from the units that each row holds
    let collector_track = |row_y: i32, i: usize| row_y + emitter_top + BAND_MARGIN + i as i32 * TRACK_PITCH;
    let base_track = |row_y: i32, i: usize| row_y - emitter_top - BAND_MARGIN - i as i32 * TRACK_PITCH - TRACK_WIDTH;
    let band = py - 2 * (emitter_top + BAND_MARGIN);
    let fits = |n: usize| n as i32 * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH) <= band;
    let row_nets = |field: fn(&Junction) -> &String| -> Vec<Vec<String>> {
        (0..rows).map(|r| in_row_of(spec, placement, r, field)).collect()
    };
    let (all_emitters, all_collectors, all_bases) =
        (row_nets(|j| &j.emitter), row_nets(|j| &j.collector), row_nets(|j| &j.base));
    let mut tracks: Vec<Track> = Vec::new();
    for r in 0..rows {
        let row_y = r as i32 * py;
        let (emitters, collectors, bases) = (&all_emitters[r], &all_collectors[r], &all_bases[r]);
        if let Some(net) = collectors.iter().chain(bases).find(|n| **n == spec.ground) {
            return Err(fail(format!("row {r} has a collector or base on the ground net {net}")));
        }
        let above = all_bases.get(r + 1).map_or(0, |n| n.len());
        let below = if r > 0 { all_collectors[r - 1].len() } else { 0 };
        if !fits(collectors.len() + above) || !fits(bases.len() + below) {
            return Err(fail(format!("the band next to row {r} has more nets than tracks")));
        }
        let unit_xs = |net: &String, field: fn(&Junction) -> &String| -> Vec<i32> {
            (0..cols)
                .filter(|&c| matches!(placement.slots[r][c], Slot::Unit(j) if field(&spec.junctions[j]) == net))
                .map(|c| origin(r, c).x)
                .collect()
        };
        for net in emitters {
            let xs = unit_xs(net, |j| &j.emitter);
            let (mut x0, mut x1) = (xs[0] - emitter_reach, xs[xs.len() - 1] + emitter_reach);
            // a ground emitter reaches the nearer row-end dummy, whose emitter is tied down
            let ground_dummy = (*net == spec.ground).then(|| {
                let left = xs[0] / px;
                let right = cols as i32 - 1 - xs[xs.len() - 1] / px;
                if left <= right {
                    x0 = -emitter_reach;
                    0
                } else {
                    x1 = origin(r, cols - 1).x + emitter_reach;
                    cols - 1
                }
            });
            tracks.push(Track { net: net.clone(), row: r, kind: Kind::Emitter, y0: 0, y1: 0, x0, x1, ground_dummy });
        }
        for (i, net) in collectors.iter().enumerate() {
            let xs = unit_xs(net, |j| &j.collector);
            let y0 = collector_track(row_y, i);
            let (x0, x1) = (xs[0] - JOG_OFFSET - jog_reach, xs[xs.len() - 1] - JOG_OFFSET + jog_reach);
            tracks.push(Track {
                net: net.clone(),
                row: r,
                kind: Kind::Collector(i),
                y0,
                y1: y0 + TRACK_WIDTH,
                x0,
                x1,
                ground_dummy: None,
            });
        }
        for (i, net) in bases.iter().enumerate() {
            let xs = unit_xs(net, |j| &j.base);
            let y0 = base_track(row_y, i);
            let (x0, x1) = (xs[0] + JOG_OFFSET - jog_reach, xs[xs.len() - 1] + JOG_OFFSET + jog_reach);
            tracks.push(Track {
                net: net.clone(),
                row: r,
                kind: Kind::Base(i),
                y0,
                y1: y0 + TRACK_WIDTH,
                x0,
                x1,
                ground_dummy: None,
            });
        }
    }
    // BAND LINES: between two rows the lines share the band's height in equal gaps; long and
    // short tracks alternate, a short one next to the emitter slots where there are enough
    let long = cols as i32 * px / 2;
    let height = py - 2 * emitter_top;
    for r in 0..=rows {
        let pick = |row: Option<usize>, collector: bool| -> Vec<usize> {
            let Some(row) = row else { return Vec::new() };
            let mut own: Vec<usize> = (0..tracks.len())
                .filter(|&k| tracks[k].row == row)
                .filter(|&k| matches!((tracks[k].kind, collector), (Kind::Collector(_), true) | (Kind::Base(_), false)))
                .collect();
            own.sort_by_key(|&k| match tracks[k].kind {
                Kind::Collector(i) | Kind::Base(i) => i,
                Kind::Emitter => 0,
            });
            router::alternate(own, |k| tracks[k].x1 - tracks[k].x0 > long)
        };
        let below = pick(r.checked_sub(1), true);
        let above = pick((r < rows).then_some(r), false);
        let n = (below.len() + above.len()) as i32;
        if r > 0 && r < rows {
            let gap = tech::snap((height - n * TRACK_WIDTH) / (n + 1));
            let bottom = (r as i32 - 1) * py + emitter_top;
            let at = |i: i32| bottom + gap + i * (TRACK_WIDTH + gap);
            for (i, &k) in below.iter().enumerate() {
                tracks[k].y0 = at(i as i32);
            }
            for (j, &k) in above.iter().enumerate() {
                tracks[k].y0 = at(n - 1 - j as i32);
            }
        } else {
            for (i, &k) in below.iter().enumerate() {
                tracks[k].y0 = collector_track((r as i32 - 1) * py, i);
            }
            for (j, &k) in above.iter().enumerate() {
                tracks[k].y0 = base_track(r as i32 * py, j);
            }
        }
        for &k in below.iter().chain(&above) {
            tracks[k].y1 = tracks[k].y0 + TRACK_WIDTH;
        }
    }

    // emitter slots get their y once the spines have stretched them; take the row's full extent for now
    for t in tracks.iter_mut().filter(|t| t.kind == Kind::Emitter) {
        let row_y = t.row as i32 * py;
        t.y0 = row_y - emitter_top;
        t.y1 = row_y + emitter_top;
    }

    // SPINES: emitter nets choose first, then the nets with the shortest tracks
    let mut routed: Vec<router::Track> = tracks.iter().map(Track::routed).collect();
    let span = (tie_outer.x0 + TRACK_OVERHANG, tie_outer.x1 - TRACK_OVERHANG);
    let spines = router::place_spines(&spec.cell, &routed, &spec.ground, span, &SPINES)?;
    router::reach_spines(&mut routed, &spines);
    router::meet_min_area(&mut routed);
    for (t, r) in tracks.iter_mut().zip(&routed) {
        (t.x0, t.x1) = (r.x0, r.x1);
    }

    // EMITTER SLOTS: the longest track of a row takes the upper slot, others the first slot they fit
    let mut slot_of: BTreeMap<(usize, String), usize> = BTreeMap::new();
    for r in 0..rows {
        let mut own: Vec<usize> =
            (0..tracks.len()).filter(|&k| tracks[k].row == r && tracks[k].kind == Kind::Emitter).collect();
        own.sort_by_key(|&k| std::cmp::Reverse(tracks[k].x1 - tracks[k].x0));
        let mut taken: [Vec<(i32, i32)>; 2] = [Vec::new(), Vec::new()];
        for k in own {
            let t = &tracks[k];
            let free =
                |slot: &Vec<(i32, i32)>| slot.iter().all(|&(a, b)| t.x1 + BAND_MARGIN <= a || b + BAND_MARGIN <= t.x0);
            let slot = [1, 0]
                .into_iter()
                .find(|&s| free(&taken[s]))
                .ok_or_else(|| fail(format!("row {r} has more emitter tracks than its two slots hold")))?;
            taken[slot].push((t.x0, t.x1));
            let row_y = r as i32 * py;
            let (a, b) = slot_span[slot];
            slot_of.insert((r, t.net.clone()), slot);
            tracks[k].y0 = row_y + a;
            tracks[k].y1 = row_y + b;
        }
    }

    // UNITS
    let mut counts = vec![0usize; spec.junctions.len()];
    for r in 0..rows {
        let row_y = r as i32 * py;
        let track_y = |net: &String, kind: Kind| {
            tracks.iter().find(|t| t.row == r && &t.net == net && t.kind == kind).map(|t| (t.y0 + t.y1) / 2)
        };
        for (c, slot) in placement.slots[r].iter().enumerate() {
            let Slot::Unit(j) = slot else { continue };
            let junction = &spec.junctions[*j];
            counts[*j] += 1;
            let name = format!("{}_{}", junction.name, counts[*j]);
            let o = origin(r, c);
            let at = |x: i32, y: i32| Point::new(o.x + x, o.y + y);

            let slot = slot_of[&(r, junction.emitter.clone())];
            emitter_vias(cell, &mut wiring, npn, &junction.emitter, o, &via_x, &slot_rows[slot]);
            wiring.add_terminal(
                &format!("{name}_EM2"),
                &junction.emitter,
                tech::METAL2,
                npn.emitter.translate(o.x, o.y).centre(),
            );
            let em1 = npn.emitter_m1.translate(o.x, o.y);
            wiring.add_pad(&junction.emitter, tech::METAL1, em1);
            wiring.add_terminal(&format!("{name}_E"), &junction.emitter, tech::METAL1, em1.centre());

            let collector = npn.collector.translate(o.x, o.y);
            wiring.add_pad(&junction.collector, tech::METAL1, collector);
            wiring.add_terminal(&format!("{name}_C"), &junction.collector, tech::METAL1, collector.centre());
            let index = |v: &Vec<String>, n: &String| v.iter().position(|x| x == n).unwrap_or(0);
            let cy = track_y(&junction.collector, Kind::Collector(index(&all_collectors[r], &junction.collector)))
                .unwrap_or(row_y);
            let rect = jog(cell, at(-JOG_OFFSET, collector_y), cy, 1);
            jog_wiring(&mut wiring, &junction.collector, at(-JOG_OFFSET, collector_y), cy, rect);

            let base = npn.base.translate(o.x, o.y);
            wiring.add_pad(&junction.base, tech::METAL1, base);
            wiring.add_terminal(&format!("{name}_B"), &junction.base, tech::METAL1, base.centre());
            let by = track_y(&junction.base, Kind::Base(index(&all_bases[r], &junction.base))).unwrap_or(row_y);
            let rect = jog(cell, at(JOG_OFFSET, base_y), by, -1);
            jog_wiring(&mut wiring, &junction.base, at(JOG_OFFSET, base_y), by, rect);
        }
        // a ground emitter track ends on a dummy's emitter, which the dummy straps to the ties
        for t in tracks.iter().filter(|t| t.row == r && t.ground_dummy.is_some()) {
            let o = origin(r, t.ground_dummy.unwrap_or(0));
            let slot = slot_of[&(r, t.net.clone())];
            emitter_vias(cell, &mut wiring, npn, &t.net, o, &via_x, &slot_rows[slot]);
            let em1 = npn.emitter_m1.translate(o.x, o.y);
            wiring.add_pad(&t.net, tech::METAL1, em1);
            wiring.add_terminal(&spec.ground, &t.net, tech::METAL1, em1.centre());
        }
    }

    // TAPS AND METAL
    let routed: Vec<router::Track> = tracks.iter().map(Track::routed).collect();
    router::draw_tracks(cell, &mut wiring, &routed, &spines);

    Ok(ArrayGeometry { tie_outer, tie_lines, spines, pitch, wiring })
}

/// Via2 over a unit's emitter Metal2 at its slot, and the kit's own Via1 below, as wiring.
fn emitter_vias(cell: &mut Cell, wiring: &mut Wiring, npn: &KitNpn, net: &str, o: Point, xs: &[i32], ys: &[i32]) {
    for x in xs {
        for y in ys {
            cell.add(tech::VIA2, Rect::centred(Point::new(o.x + x, o.y + y), tech::VIA_SIZE, tech::VIA_SIZE));
        }
    }
    let pad = npn.emitter.translate(o.x, o.y);
    wiring.add_pad(net, tech::METAL2, pad);
    let row_y = (ys[0] + ys[ys.len() - 1]) / 2;
    wiring.add_vias(net, tech::VIA2, Point::new(o.x, o.y + row_y), xs.len() * ys.len());
    wiring.add_vias(net, tech::VIA1, npn.emitter_m1.translate(o.x, o.y).centre(), npn.emitter_vias);
}

fn jog_wiring(wiring: &mut Wiring, net: &str, at: Point, track_y: i32, rect: Rect) {
    wiring.add_wire(net, tech::METAL2, rect);
    wiring.add_vias(net, tech::VIA1, at, 1);
    wiring.add_vias(net, tech::VIA2, Point::new(at.x, track_y), 1);
}

fn in_row_of(spec: &ArraySpec, placement: &Placement, r: usize, field: fn(&Junction) -> &String) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for slot in &placement.slots[r] {
        if let Slot::Unit(j) = slot {
            let net = field(&spec.junctions[*j]);
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    nets
}

fn jog(cell: &mut Cell, at: Point, track_y: i32, away: i32) -> Rect {
    router::jog(cell, at, track_y, away, JOG_WIDTH, JOG_MIN_LENGTH)
}

/// A row of contacts along a strip of tie Activ, centred across it.
pub fn contact_row(cell: &mut Cell, strip: Rect) {
    let horizontal = strip.width() >= strip.height();
    let (start, end, across) =
        if horizontal { (strip.x0, strip.x1, strip.centre().y) } else { (strip.y0, strip.y1, strip.centre().x) };
    let margin = tech::CONT_IN_ACTIV + 100;
    let usable = end - start - 2 * margin;
    if usable < tech::CONT_SIZE {
        return;
    }
    let n = (usable - tech::CONT_SIZE) / TIE_CONT_PITCH + 1;
    let first = start + (end - start - ((n - 1) * TIE_CONT_PITCH + tech::CONT_SIZE)) / 2;
    let first = tech::snap(first);
    for i in 0..n {
        let a = first + i * TIE_CONT_PITCH;
        let r = if horizontal {
            Rect::new(a, across - tech::CONT_SIZE / 2, a + tech::CONT_SIZE, across + tech::CONT_SIZE / 2)
        } else {
            Rect::new(across - tech::CONT_SIZE / 2, a, across + tech::CONT_SIZE / 2, a + tech::CONT_SIZE)
        };
        cell.add(tech::CONT, r);
    }
}

//! Common-centroid array of npn13G2 units with dummy columns at both row ends.
//!
//! Units of one junction sit in point-symmetric pairs about the array centre, so each
//! junction's centroid is the centre itself. Neighbouring units share one edge of their
//! substrate-tie rings. Each row carries Metal3 tracks for its emitter nets over the emitters;
//! collector and base nets run on Metal3 tracks in the band between two rows, reached by Metal2
//! jogs. One Metal4 spine a net, over the array, joins that net's tracks and carries its pin.

use std::collections::BTreeMap;

use crate::geom::{Point, Rect};
use crate::kit::{KitNpn, Ties, NPN_CELL};
use crate::layout::Cell;
use crate::tech;
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Debug, PartialEq)]
pub struct Junction {
    pub name: String,
    pub units: usize,
    pub collector: String,
    pub base: String,
    pub emitter: String,
}

#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub cell: String,
    pub rows: usize,
    pub columns: usize, // active columns, dummies excluded
    pub junctions: Vec<Junction>,
    pub ground: String,
    pub ties: Ties,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Dummy,
    Unit(usize), // index into ArraySpec::junctions
}

/// Grid of slots; column 0 and the last column are the dummy columns.
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub slots: Vec<Vec<Slot>>, // [row][column]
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

    pub fn centre(&self) -> (f64, f64) {
        ((self.columns() as f64 - 1.0) / 2.0, (self.rows() as f64 - 1.0) / 2.0)
    }

    pub fn dummies_at_row_ends(&self) -> bool {
        self.slots.iter().all(|row| row.len() >= 2 && row[0] == Slot::Dummy && row[row.len() - 1] == Slot::Dummy)
    }
}

/// Offset of each junction's centroid from the array centre, in nm, at the given pitch.
pub fn centroid_offsets(placement: &Placement, junctions: &[Junction], pitch: (i32, i32)) -> Vec<(String, f64, f64)> {
    let (cx, cy) = placement.centre();
    junctions
        .iter()
        .enumerate()
        .filter_map(|(j, junction)| {
            placement
                .centroid(j)
                .map(|(c, r)| (junction.name.clone(), (c - cx) * pitch.0 as f64, (r - cy) * pitch.1 as f64))
        })
        .collect()
}

/// Fails on the junction whose centroid lies furthest outside half a pitch of the centre.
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
            format!("junction {name} centroid is {dx:.0} nm, {dy:.0} nm from the array centre, over half a pitch"),
        )),
    }
}

/// Point-symmetric placement: the units of each junction go in pairs (r, c) and
/// (rows-1-r, columns-1-c), spread over the array by a weighted round robin.
pub fn place(spec: &ArraySpec) -> PanloopResult<Placement> {
    let fail = |m: String| PanloopError::block(&spec.cell, m);
    let (rows, cols) = (spec.rows, spec.columns);
    let total: usize = spec.junctions.iter().map(|j| j.units).sum();
    if rows == 0 || cols == 0 {
        return Err(fail("the array needs at least one row and one column".into()));
    }
    if total != rows * cols {
        return Err(fail(format!("{total} units do not fill {rows} x {cols} slots")));
    }
    if let Some(j) = spec.junctions.iter().find(|j| j.units == 0) {
        return Err(fail(format!("junction {} has no units", j.name)));
    }

    let centre_slot = (rows % 2 == 1 && cols % 2 == 1).then(|| (rows / 2, cols / 2));
    let odd: Vec<usize> = (0..spec.junctions.len()).filter(|&j| spec.junctions[j].units % 2 == 1).collect();
    let centre_owner = match (odd.len(), centre_slot) {
        (0, None) => None,
        (1, Some(_)) => Some(odd[0]),
        _ => return Err(fail("unit counts cannot be placed point-symmetric about the centre".into())),
    };

    // pairs in serpentine order over the lower half, the middle row's left half last
    let mut pairs = Vec::new();
    for r in 0..rows / 2 {
        let cs: Vec<usize> = if r % 2 == 0 { (0..cols).collect() } else { (0..cols).rev().collect() };
        pairs.extend(cs.into_iter().map(|c| (r, c)));
    }
    if rows % 2 == 1 {
        pairs.extend((0..cols / 2).map(|c| (rows / 2, c)));
    }

    let wanted: Vec<usize> = spec.junctions.iter().map(|j| j.units / 2).collect();
    let mut given = vec![0usize; wanted.len()];
    let n = pairs.len() as f64;
    let mut slots = vec![vec![Slot::Dummy; cols + 2]; rows];
    for (k, (r, c)) in pairs.iter().enumerate() {
        let j = (0..wanted.len())
            .filter(|&j| given[j] < wanted[j])
            .max_by(|&a, &b| {
                let da = (k + 1) as f64 * wanted[a] as f64 / n - given[a] as f64;
                let db = (k + 1) as f64 * wanted[b] as f64 / n - given[b] as f64;
                da.total_cmp(&db).then(b.cmp(&a))
            })
            .ok_or_else(|| fail("ran out of junctions while pairing".into()))?;
        given[j] += 1;
        slots[*r][c + 1] = Slot::Unit(j);
        slots[rows - 1 - r][cols - c] = Slot::Unit(j);
    }
    if let (Some(j), Some((r, c))) = (centre_owner, centre_slot) {
        slots[r][c + 1] = Slot::Unit(j);
    }
    Ok(Placement { slots })
}

// ROUTING DIMENSIONS
const JOG_OFFSET: i32 = 550; // collector jog left of the unit centre, base jog right
const JOG_WIDTH: i32 = 290;
const JOG_MIN_LENGTH: i32 = 500; // keeps the jog above M2.d
const TRACK_WIDTH: i32 = 240;
const TRACK_PITCH: i32 = 480;
const EMITTER_TRACK_WIDTH: i32 = 550;
const EMITTER_TRACK_Y: [i32; 2] = [-400, 400];
const EMITTER_VIA_X: [i32; 2] = [-250, 250];
const BAND_MARGIN: i32 = 300; // from an emitter track to the nearest band track
const TRACK_OVERHANG: i32 = 700;
const SPINE_WIDTH: i32 = 500;
const EMITTER_SPINE_WIDTH: i32 = 900;
const DUMMY_STRAP: i32 = 500;
const TIE_CONT_PITCH: i32 = 360;

/// What the array leaves for the level above: its tie boundary, the Metal1 ties to extend
/// to a guard ring, and one Metal4 spine a net.
#[derive(Clone, Debug)]
pub struct ArrayGeometry {
    pub tie_outer: Rect,
    pub tie_lines: Vec<Rect>, // horizontal Metal1 tie straps
    pub spines: BTreeMap<String, Rect>,
    pub pitch: (i32, i32),
}

struct Track {
    net: String,
    rect: Rect,
    emitter: bool,
}

pub fn draw(spec: &ArraySpec, placement: &Placement, npn: &KitNpn, cell: &mut Cell) -> PanloopResult<ArrayGeometry> {
    let fail = |m: String| PanloopError::block(&spec.cell, m);
    let pitch = npn.pitch(spec.ties);
    let (px, py) = pitch;
    let rows = placement.rows();
    let cols = placement.columns();
    let origin = |r: usize, c: usize| Point::new(c as i32 * px, r as i32 * py);
    let inner = npn.tie_inner();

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

    // the vias must land inside the kit's terminal metal
    let collector_y = tech::snap((npn.collector.y0 + npn.collector.y1) / 2);
    let base_y = tech::snap((npn.base.y0 + npn.base.y1) / 2);
    let lands =
        |strip: &Rect, at: Point| strip.grow(-5).contains_rect(&Rect::centred(at, tech::VIA_SIZE, tech::VIA_SIZE));
    let mut emitter_vias = EMITTER_TRACK_Y.iter().flat_map(|y| EMITTER_VIA_X.iter().map(move |x| Point::new(*x, *y)));
    if !lands(&npn.collector, Point::new(-JOG_OFFSET, collector_y))
        || !lands(&npn.base, Point::new(JOG_OFFSET, base_y))
        || !emitter_vias.all(|p| lands(&npn.emitter, p))
    {
        return Err(fail(format!("the {NPN_CELL} terminals are too small for the array's vias")));
    }

    // TRACKS
    let emitter_top = EMITTER_TRACK_Y[1] + EMITTER_TRACK_WIDTH / 2;
    let collector_track = |row_y: i32, i: usize| row_y + emitter_top + BAND_MARGIN + i as i32 * TRACK_PITCH;
    let base_track = |row_y: i32, i: usize| row_y - emitter_top - BAND_MARGIN - i as i32 * TRACK_PITCH - TRACK_WIDTH;
    let mut tracks: Vec<Track> = Vec::new();
    let row_nets = |field: fn(&Junction) -> &String| -> Vec<Vec<String>> {
        (0..rows).map(|r| in_row_of(spec, placement, r, field)).collect()
    };
    let (all_emitters, all_collectors, all_bases) =
        (row_nets(|j| &j.emitter), row_nets(|j| &j.collector), row_nets(|j| &j.base));
    for r in 0..rows {
        let row_y = r as i32 * py;
        let (emitters, collectors, bases) = (&all_emitters[r], &all_collectors[r], &all_bases[r]);
        if emitters.len() > EMITTER_TRACK_Y.len() {
            return Err(fail(format!("row {r} has {} emitter nets, the array routes two", emitters.len())));
        }
        let above = all_bases.get(r + 1).map_or(0, |n| n.len());
        let below = if r > 0 { all_collectors[r - 1].len() } else { 0 };
        let band = py - 2 * (emitter_top + BAND_MARGIN);
        let fits = |n: usize| n as i32 * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH) <= band;
        if !fits(collectors.len() + above) || !fits(bases.len() + below) {
            return Err(fail(format!("the band next to row {r} has more nets than tracks")));
        }

        // x extents are set once all rows are known
        for (slot, net) in emitters.iter().enumerate() {
            let y = row_y + EMITTER_TRACK_Y[slot];
            let rect = Rect::new(0, y - EMITTER_TRACK_WIDTH / 2, 0, y + EMITTER_TRACK_WIDTH / 2);
            tracks.push(Track { net: net.clone(), rect, emitter: true });
        }
        for (i, net) in collectors.iter().enumerate() {
            let y0 = collector_track(row_y, i);
            tracks.push(Track { net: net.clone(), rect: Rect::new(0, y0, 0, y0 + TRACK_WIDTH), emitter: false });
        }
        for (i, net) in bases.iter().enumerate() {
            let y0 = base_track(row_y, i);
            tracks.push(Track { net: net.clone(), rect: Rect::new(0, y0, 0, y0 + TRACK_WIDTH), emitter: false });
        }

        for (c, slot) in placement.slots[r].iter().enumerate() {
            let Slot::Unit(j) = slot else { continue };
            let junction = &spec.junctions[*j];
            let o = origin(r, c);
            let index = |v: &Vec<String>, n: &String| v.iter().position(|x| x == n).unwrap_or(0);

            let ey = row_y + EMITTER_TRACK_Y[index(emitters, &junction.emitter)];
            for vx in EMITTER_VIA_X {
                cell.add(tech::VIA2, Rect::centred(Point::new(o.x + vx, ey), tech::VIA_SIZE, tech::VIA_SIZE));
            }

            let cy = collector_track(row_y, index(collectors, &junction.collector)) + TRACK_WIDTH / 2;
            jog(cell, Point::new(o.x - JOG_OFFSET, o.y + collector_y), cy, 1);
            let by = base_track(row_y, index(bases, &junction.base)) + TRACK_WIDTH / 2;
            jog(cell, Point::new(o.x + JOG_OFFSET, o.y + base_y), by, -1);
        }
    }

    // every track spans the array, so a spine can sit anywhere over it
    let x_left = tie_outer.x0 + TRACK_OVERHANG;
    let x_right = tie_outer.x1 - TRACK_OVERHANG;
    for t in tracks.iter_mut() {
        t.rect.x0 = x_left;
        t.rect.x1 = x_right;
    }

    // SPINES
    let mut nets: Vec<String> = Vec::new();
    for j in &spec.junctions {
        for n in [&j.collector, &j.base, &j.emitter] {
            if !nets.contains(n) {
                nets.push(n.clone());
            }
        }
    }
    let span = x_right - x_left;
    let mut spines = BTreeMap::new();
    for (i, net) in nets.iter().enumerate() {
        let own: Vec<&Track> = tracks.iter().filter(|t| &t.net == net).collect();
        if own.is_empty() {
            return Err(fail(format!("net {net} has no track")));
        }
        let wide = own.iter().any(|t| t.emitter);
        let width = if wide { EMITTER_SPINE_WIDTH } else { SPINE_WIDTH };
        let x = snap(x_left + span * (2 * i as i32 + 1) / (2 * nets.len() as i32));
        let y0 = own.iter().map(|t| t.rect.y0).min().unwrap_or(0) - 200;
        let y1 = own.iter().map(|t| t.rect.y1).max().unwrap_or(0) + 200;
        let spine = Rect::new(x - width / 2, y0, x + width / 2, y1);
        cell.add(tech::METAL4, spine);
        for t in &own {
            let vy = t.rect.centre().y;
            let vxs: &[i32] = if wide { &[-205, 205] } else { &[0] };
            for dx in vxs {
                cell.add(tech::VIA3, Rect::centred(Point::new(x + dx, vy), tech::VIA_SIZE, tech::VIA_SIZE));
            }
        }
        cell.label(tech::METAL4, net, Point::new(x, (y0 + y1) / 2));
        spines.insert(net.clone(), spine);
    }
    for t in &tracks {
        cell.add(tech::METAL3, t.rect);
    }

    Ok(ArrayGeometry { tie_outer, tie_lines, spines, pitch })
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

fn snap(v: i32) -> i32 {
    v - v.rem_euclid(10)
}

/// Via1 on a terminal strip, a Metal2 jog to the track at `track_y`, Via2 on the track.
/// The jog grows towards `away` (+1 up, -1 down) to reach its minimum length, never
/// back over the emitter.
fn jog(cell: &mut Cell, at: Point, track_y: i32, away: i32) {
    let half_via = tech::VIA_SIZE / 2;
    cell.add(tech::VIA1, Rect::centred(at, tech::VIA_SIZE, tech::VIA_SIZE));
    cell.add(tech::VIA2, Rect::centred(Point::new(at.x, track_y), tech::VIA_SIZE, tech::VIA_SIZE));
    let (lo, hi) = (at.y.min(track_y), at.y.max(track_y));
    let mut y0 = lo - half_via - if away < 0 { tech::VIA_ENDCAP } else { 5 };
    let mut y1 = hi + half_via + if away > 0 { tech::VIA_ENDCAP } else { 5 };
    if y1 - y0 < JOG_MIN_LENGTH {
        if away > 0 {
            y1 = y0 + JOG_MIN_LENGTH;
        } else {
            y0 = y1 - JOG_MIN_LENGTH;
        }
    }
    cell.add(tech::METAL2, Rect::new(at.x - JOG_WIDTH / 2, y0, at.x + JOG_WIDTH / 2, y1));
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

//! Wiring shared by the rows and the array: a Metal2 jog from each terminal to a Metal3 track,
//! tracks over the row or in a band beside it, and one Metal4 spine a net.

use std::collections::BTreeMap;

use crate::geom::{Point, Rect};
use crate::layout::Cell;
use crate::tech::{self, Layer};
use crate::wiring::Wiring;
use crate::{PanloopError, PanloopResult};

/// A place where a row lets the router reach one of its nets. On Metal1 the router drops a
/// Via1 inside `shape`; on Metal2 its jog starts on `shape`. The jog runs vertically at the
/// shape's centre x and never leaves `reach` (a y span).
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub metal: Layer,
    pub shape: Rect,
    pub reach: (i32, i32),
}

impl Terminal {
    /// A terminal whose jog may run anywhere above or below it.
    pub fn new(net: &str, metal: Layer, shape: Rect) -> Self {
        Terminal { net: net.to_string(), metal, shape, reach: (i32::MIN / 2, i32::MAX / 2) }
    }
}

/// What a row hands to the router.
#[derive(Clone, Debug, Default)]
pub struct RowGeometry {
    pub outline: Rect,
    pub terminals: Vec<Terminal>,
    pub rails: Vec<(String, Rect)>,      // Metal1 rails along the row
    pub tracks_over: Option<(i32, i32)>, // y span where Metal3 tracks may run over the row
}

/// A Metal3 track of one net in one row; wide tracks take wide spines.
#[derive(Clone, Debug, PartialEq)]
pub struct Track {
    pub net: String,
    pub row: usize,
    pub wide: bool,
    pub x0: i32,
    pub x1: i32,
    pub y0: i32,
    pub y1: i32,
}

impl Track {
    pub fn rect(&self) -> Rect {
        Rect::new(self.x0, self.y0, self.x1, self.y1)
    }
}

#[derive(Clone, Copy, Debug)]
pub struct SpineRules {
    pub width: i32,
    pub wide_width: i32,
    pub gap: i32,      // between spines that cross the same rows
    pub wide_gap: i32, // between two wide spines
    pub step: i32,
    pub end: i32, // spine beyond its outermost track
}

// ROUTING DIMENSIONS
pub const VIA_PITCH: i32 = 410; // Vn.a plus Vn.b
pub const VIA_ENCLOSURE: i32 = 5; // Mn.c, where the other two sides are endcaps
pub const METAL_MIN_AREA: i64 = 144_000; // Mn.d, nm2
pub const TRACK_WIDTH: i32 = 240;
pub const TRACK_PITCH: i32 = 480;
const TRACK_END_GAP: i32 = 300; // between two tracks on one line, over M3.b
const ROW_JOG_WIDTH: i32 = 200; // M2.a, a Via1 with Mn.c on both sides
const JOG_SPACE: i32 = 210; // M2.b
const BAND_GAP: i32 = 300; // from a row's outline to the first band line

pub const ROW_SPINES: SpineRules =
    SpineRules { width: 500, wide_width: 500, gap: 400, wide_gap: 400, step: 50, end: 130 };

/// Long and short tracks in turn, a short one first where there are as many shorts as longs.
pub fn alternate(tracks: Vec<usize>, is_long: impl Fn(usize) -> bool) -> Vec<usize> {
    let (longs, shorts): (Vec<usize>, Vec<usize>) = tracks.into_iter().partition(|&k| is_long(k));
    let (first, second) = if shorts.len() >= longs.len() { (shorts, longs) } else { (longs, shorts) };
    let mut out = Vec::new();
    for i in 0..first.len().max(second.len()) {
        out.extend(first.get(i));
        out.extend(second.get(i));
    }
    out
}

/// Via centres spread over `span` at the via pitch, as many as fit, centred.
pub fn via_line(from: i32, to: i32) -> Vec<i32> {
    let span = to - from;
    if span < 0 {
        return Vec::new();
    }
    let n = span / VIA_PITCH + 1;
    let first = tech::snap(from + (span - (n - 1) * VIA_PITCH) / 2);
    (0..n).map(|i| first + i * VIA_PITCH).collect()
}

/// Via centres inside a metal strip from `low` to `high`, with Mn.c on both sides.
pub fn vias_across(low: i32, high: i32) -> Vec<i32> {
    let half = tech::VIA_SIZE / 2;
    via_line(low + VIA_ENCLOSURE + half, high - VIA_ENCLOSURE - half)
}

// SPINES

/// One Metal4 spine a net within `span` (x). Wide nets choose first, then the nets with the
/// shortest tracks, each where it stretches its tracks least.
pub fn place_spines(
    cell_name: &str,
    tracks: &[Track],
    skip: &str,
    span: (i32, i32),
    rules: &SpineRules,
) -> PanloopResult<BTreeMap<String, Rect>> {
    let mut nets: Vec<String> = Vec::new();
    for t in tracks {
        if t.net != skip && !nets.contains(&t.net) {
            nets.push(t.net.clone());
        }
    }
    let longest = |net: &String| tracks.iter().filter(|t| &t.net == net).map(|t| t.x1 - t.x0).max().unwrap_or(0);
    let is_wide = |net: &String| tracks.iter().any(|t| &t.net == net && t.wide);
    nets.sort_by_key(|n| (!is_wide(n), longest(n)));
    let mut placed: Vec<(String, Rect, bool)> = Vec::new();
    for net in &nets {
        let own: Vec<&Track> = tracks.iter().filter(|t| &t.net == net).collect();
        let wide = is_wide(net);
        let width = if wide { rules.wide_width } else { rules.width };
        let y0 = own.iter().map(|t| t.y0).min().unwrap_or(0) - rules.end;
        let y1 = own.iter().map(|t| t.y1).max().unwrap_or(0) + rules.end;
        let reach = width / 2 + tech::VIA_ENDCAP - VIA_ENCLOSURE;
        let stretch = |x: i32| -> i64 {
            own.iter().map(|t| ((t.x0 - (x - reach)).max(0) + ((x + reach) - t.x1).max(0)) as i64).sum()
        };
        let preferred = own.iter().map(|t| (t.x0 + t.x1) as i64 / 2).sum::<i64>() / own.len() as i64;
        let clear = |x: i32| {
            placed.iter().all(|(_, s, other_wide)| {
                let gap = if wide && *other_wide { rules.wide_gap } else { rules.gap };
                s.y1 + gap <= y0 || y1 + gap <= s.y0 || (x - s.centre().x).abs() >= width / 2 + s.width() / 2 + gap
            })
        };
        let best = (0..)
            .map(|k| span.0 + width / 2 + k * rules.step)
            .take_while(|x| x + width / 2 <= span.1)
            .map(tech::snap)
            .filter(|&x| clear(x))
            .min_by_key(|&x| (stretch(x), (x as i64 - preferred).abs()))
            .ok_or_else(|| PanloopError::block(cell_name, format!("no room for the spine of net {net}")))?;
        placed.push((net.clone(), Rect::new(best - width / 2, y0, best + width / 2, y1), wide));
    }
    Ok(placed.into_iter().map(|(n, s, _)| (n, s)).collect())
}

/// Stretches every track over its spine.
pub fn reach_spines(tracks: &mut [Track], spines: &BTreeMap<String, Rect>) {
    for t in tracks.iter_mut() {
        if let Some(s) = spines.get(&t.net) {
            let reach = tech::VIA_ENDCAP - VIA_ENCLOSURE;
            t.x0 = t.x0.min(s.x0 - reach);
            t.x1 = t.x1.max(s.x1 + reach);
        }
    }
}

/// Lengthens short tracks to the metal's minimum area, equally at both ends.
pub fn meet_min_area(tracks: &mut [Track]) {
    for t in tracks.iter_mut() {
        let height = (t.y1 - t.y0).max(1) as i64;
        let short = (METAL_MIN_AREA + height - 1) / height - (t.x1 - t.x0) as i64;
        if short > 0 {
            let grow = tech::snap(short as i32 / 2 + tech::GRID);
            t.x0 -= grow;
            t.x1 += grow;
        }
    }
}

/// Metal3 tracks with their Via3 taps, then the spines with their labels.
pub fn draw_tracks(cell: &mut Cell, wiring: &mut Wiring, tracks: &[Track], spines: &BTreeMap<String, Rect>) {
    for t in tracks {
        let rect = t.rect();
        cell.add(tech::METAL3, rect);
        wiring.add_wire(&t.net, tech::METAL3, rect);
        let Some(s) = spines.get(&t.net) else { continue };
        let columns = vias_across(s.x0, s.x1);
        let rows_here = vias_across(t.y0, t.y1);
        for x in &columns {
            for y in &rows_here {
                cell.add(tech::VIA3, Rect::centred(Point::new(*x, *y), tech::VIA_SIZE, tech::VIA_SIZE));
            }
        }
        let at = Point::new(s.centre().x, (t.y0 + t.y1) / 2);
        wiring.add_vias(&t.net, tech::VIA3, at, columns.len() * rows_here.len());
    }
    for (net, s) in spines {
        cell.add(tech::METAL4, *s);
        cell.label(tech::METAL4, net, s.centre());
        wiring.add_wire(net, tech::METAL4, *s);
        wiring.add_terminal(net, net, tech::METAL4, s.centre());
    }
}

// JOGS

/// Via1 on a terminal strip, a Metal2 jog to the track at `track_y`, Via2 on the track.
/// The jog grows towards `away` (+1 up, -1 down) to reach `min_length`. Returns the jog.
pub fn jog(cell: &mut Cell, at: Point, track_y: i32, away: i32, width: i32, min_length: i32) -> Rect {
    cell.add(tech::VIA1, Rect::centred(at, tech::VIA_SIZE, tech::VIA_SIZE));
    jog_from(cell, at, track_y, away, width, min_length)
}

/// The same jog without the Via1, for a terminal that is already on Metal2.
fn jog_from(cell: &mut Cell, at: Point, track_y: i32, away: i32, width: i32, min_length: i32) -> Rect {
    let half_via = tech::VIA_SIZE / 2;
    cell.add(tech::VIA2, Rect::centred(Point::new(at.x, track_y), tech::VIA_SIZE, tech::VIA_SIZE));
    let (lo, hi) = (at.y.min(track_y), at.y.max(track_y));
    // a jog too narrow for endcaps at its sides needs them at both ends
    let near = if width >= tech::VIA_SIZE + 2 * tech::VIA_ENDCAP { VIA_ENCLOSURE } else { tech::VIA_ENDCAP };
    let mut y0 = lo - half_via - if away < 0 { tech::VIA_ENDCAP } else { near };
    let mut y1 = hi + half_via + if away > 0 { tech::VIA_ENDCAP } else { near };
    if y1 - y0 < min_length {
        if away > 0 {
            y1 = y0 + min_length;
        } else {
            y0 = y1 - min_length;
        }
    }
    let rect = Rect::new(at.x - width / 2, y0, at.x + width / 2, y1);
    cell.add(tech::METAL2, rect);
    rect
}

// ROWS

/// The wiring of one routed row: its tracks, one spine a net, and the outline with its band.
#[derive(Clone, Debug)]
pub struct Routed {
    pub tracks: Vec<Track>,
    pub spines: BTreeMap<String, Rect>,
    pub outline: Rect,
    pub band_lines: usize,
}

/// A run of terminals of one net that one track can serve.
struct Request {
    net: String,
    terminals: Vec<usize>,
    x0: i32,
    x1: i32,
    reach: (i32, i32),
}

/// Routes one row: every net gets a Metal3 track over the row where one is free, otherwise on a
/// line of a band below it, and each terminal a Metal2 jog to its track. `band` is the x extent
/// the row must fit in.
pub fn route_row(cell_name: &str, cell: &mut Cell, row: &RowGeometry, band: (i32, i32)) -> PanloopResult<Routed> {
    let fail = |m: String| PanloopError::block(cell_name, m);
    if row.outline.width() > band.1 - band.0 {
        return Err(fail(format!(
            "the row is {} nm wide, wider than its band of {} nm",
            row.outline.width(),
            band.1 - band.0
        )));
    }
    let half_via = tech::VIA_SIZE / 2;
    let track_reach = half_via + tech::VIA_ENDCAP;

    // REQUESTS: terminals of a net whose reaches overlap share a track
    let mut nets: Vec<String> = Vec::new();
    for t in &row.terminals {
        if !nets.contains(&t.net) {
            nets.push(t.net.clone());
        }
    }
    let mut requests: Vec<Request> = Vec::new();
    for net in &nets {
        let mut own: Vec<usize> = (0..row.terminals.len()).filter(|&k| &row.terminals[k].net == net).collect();
        own.sort_by_key(|&k| row.terminals[k].reach);
        let mut current: Option<Request> = None;
        for k in own {
            let t = &row.terminals[k];
            let x = t.shape.centre().x;
            match current.as_mut() {
                Some(r) if t.reach.0 < r.reach.1 => {
                    r.terminals.push(k);
                    r.x0 = r.x0.min(x - track_reach);
                    r.x1 = r.x1.max(x + track_reach);
                    r.reach = (r.reach.0.max(t.reach.0), r.reach.1.min(t.reach.1));
                }
                _ => {
                    requests.extend(current.take());
                    current = Some(Request {
                        net: net.clone(),
                        terminals: vec![k],
                        x0: x - track_reach,
                        x1: x + track_reach,
                        reach: t.reach,
                    });
                }
            }
        }
        requests.extend(current);
    }

    let shortest = (METAL_MIN_AREA / TRACK_WIDTH as i64) as i32 + tech::GRID;
    for r in requests.iter_mut() {
        let grow = tech::snap((shortest - (r.x1 - r.x0)).max(0) / 2 + tech::GRID);
        if r.x1 - r.x0 < shortest {
            r.x0 -= grow;
            r.x1 += grow;
        }
    }

    // LINES: over the row first, lowest first; then band lines below the row, nearest first
    let over: Vec<i32> = match row.tracks_over {
        Some((lo, hi)) => (0..).map(|k| lo + k * TRACK_PITCH).take_while(|y| y + TRACK_WIDTH <= hi).collect(),
        None => Vec::new(),
    };
    let band_line = |k: usize| row.outline.y0 - BAND_GAP - TRACK_WIDTH - k as i32 * TRACK_PITCH;
    let mut taken: BTreeMap<i32, Vec<(i32, i32)>> = BTreeMap::new();
    let mut order: Vec<usize> = (0..requests.len()).collect();
    order.sort_by_key(|&k| (requests[k].x0, -(requests[k].x1 - requests[k].x0)));
    let mut line_of = vec![0i32; requests.len()];
    let mut band_lines = 0usize;
    for k in order {
        let r = &requests[k];
        let free = |taken: &BTreeMap<i32, Vec<(i32, i32)>>, y: i32| {
            taken.get(&y).is_none_or(|v| v.iter().all(|&(a, b)| r.x1 + TRACK_END_GAP <= a || b + TRACK_END_GAP <= r.x0))
        };
        let inside = |y: i32| y >= r.reach.0 && y + TRACK_WIDTH <= r.reach.1;
        let chosen = over
            .iter()
            .copied()
            .find(|&y| inside(y) && free(&taken, y))
            .or_else(|| (0..band_lines + 1).map(band_line).find(|&y| inside(y) && free(&taken, y)));
        let Some(y) = chosen else {
            let t = &row.terminals[r.terminals[0]];
            return Err(fail(format!(
                "no track can reach the terminal of net {} at ({}, {})",
                r.net,
                t.shape.centre().x,
                t.shape.centre().y
            )));
        };
        if y < row.outline.y0 {
            band_lines =
                band_lines.max((row.outline.y0 - BAND_GAP - TRACK_WIDTH - y) as usize / TRACK_PITCH as usize + 1);
        }
        taken.entry(y).or_default().push((r.x0, r.x1));
        line_of[k] = y;
    }

    // JOGS
    let mut jogs: Vec<(String, Rect)> = Vec::new();
    for (k, r) in requests.iter().enumerate() {
        let track_y = line_of[k] + TRACK_WIDTH / 2;
        for &i in &r.terminals {
            let t = &row.terminals[i];
            let x = t.shape.centre().x;
            // the Via1 keeps its endcap along the terminal, or sits at its centre where it is short
            let margin = half_via + tech::VIA_ENDCAP;
            let via_y = if t.shape.height() >= 2 * margin {
                tech::snap(track_y.clamp(t.shape.y0 + margin, t.shape.y1 - margin))
            } else {
                tech::snap(t.shape.centre().y)
            };
            let away = if track_y >= via_y { -1 } else { 1 };
            let length = (METAL_MIN_AREA / ROW_JOG_WIDTH as i64) as i32 + tech::GRID;
            let at = Point::new(x, via_y);
            let rect = if t.metal == tech::METAL1 {
                jog(cell, at, track_y, away, ROW_JOG_WIDTH, length)
            } else {
                jog_from(cell, at, track_y, away, ROW_JOG_WIDTH, length)
            };
            if rect.y0 < t.reach.0 || rect.y1 > t.reach.1 {
                return Err(fail(format!("the jog of net {} at x = {x} leaves its terminal's reach", r.net)));
            }
            jogs.push((r.net.clone(), rect));
        }
    }
    for (i, (a, ra)) in jogs.iter().enumerate() {
        for (b, rb) in &jogs[i + 1..] {
            let apart = ra.x1 + JOG_SPACE <= rb.x0
                || rb.x1 + JOG_SPACE <= ra.x0
                || ra.y1 + JOG_SPACE <= rb.y0
                || rb.y1 + JOG_SPACE <= ra.y0;
            if a != b && !apart {
                return Err(fail(format!("the jogs of nets {a} and {b} at x = {} come too close", ra.centre().x)));
            }
        }
    }

    // TRACKS AND SPINES
    let mut tracks: Vec<Track> = requests
        .iter()
        .enumerate()
        .map(|(k, r)| Track {
            net: r.net.clone(),
            row: 0,
            wide: false,
            x0: r.x0,
            x1: r.x1,
            y0: line_of[k],
            y1: line_of[k] + TRACK_WIDTH,
        })
        .collect();
    let spines = place_spines(cell_name, &tracks, "", (row.outline.x0, row.outline.x1), &ROW_SPINES)?;
    reach_spines(&mut tracks, &spines);
    meet_min_area(&mut tracks);
    for (i, a) in tracks.iter().enumerate() {
        for b in &tracks[i + 1..] {
            if a.y0 == b.y0 && a.net != b.net && a.x1 + TRACK_END_GAP > b.x0 && b.x1 + TRACK_END_GAP > a.x0 {
                return Err(fail(format!(
                    "the tracks of nets {} and {} meet once stretched to their spines",
                    a.net, b.net
                )));
            }
        }
    }
    draw_tracks(cell, &mut Wiring::default(), &tracks, &spines);

    let mut outline = row.outline;
    for t in &tracks {
        outline = outline.union(&t.rect());
    }
    for s in spines.values() {
        outline = outline.union(s);
    }
    for (_, j) in &jogs {
        outline = outline.union(j);
    }
    Ok(Routed { tracks, spines, outline, band_lines })
}

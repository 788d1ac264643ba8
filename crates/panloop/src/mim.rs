//! cap_cmim plates between Metal5 and TopMetal1, packed in rows under a width, with a shared Metal5 for a shared bottom net.

use std::collections::BTreeSet;

use crate::geom::{bounding_box, Point, Rect};
use crate::layout::Cell;
use crate::lef::PinShape;
use crate::netlist::{self, Device};
use crate::schematic::Capacitor;
use crate::tech::{self, Layer};
use crate::{PanloopError, PanloopResult};

// The kit's cmim_core card (capacitors_mod.lib) takes CJ = cap_carea, 1.5E-15 in cornerCAP.lib's cap_typ,
// and CJSW = 40E-18. cap_cmim hands it w and l in um, so the two are per um2 and per um of edge.
const AREA_FARADS: f64 = 1.5e-15;
const EDGE_FARADS: f64 = 40e-18;

// TopMetal1 stays this far inside its MIM, so two plates MIM.b apart on one Metal5 piece keep TM1.b
const TOPMETAL1_INSET: i32 = (tech::TOPMETAL1_SPACE - tech::MIM_SPACE) / 2;
// MIM to MIM across two Metal5 pieces
const SEPARATE_GAP: i32 = 2 * tech::METAL5_OVER_MIM + tech::METAL5_SPACE_WIDE;
// every order of up to this many plates is packed; more are packed tallest first only
const SEARCH_LIMIT: usize = 8;

#[derive(Clone, Debug, PartialEq)]
pub struct MimCell {
    pub cell: String,
    pub capacitors: Vec<Capacitor>,
    pub max_width: i32, // nm, Metal5 included
}

/// The drawn plates: each net's Metal5 or TopMetal1 piece is its pin.
#[derive(Clone, Debug)]
pub struct MimGeometry {
    pub outline: Rect,
    pub plates: Vec<(String, Layer, Rect)>, // net, METAL5 or TOPMETAL1, one rectangle of its piece
    pub mims: Vec<(String, Rect)>,          // capacitor name and its MIM, in the order given
}

impl MimGeometry {
    pub fn pins(&self) -> Vec<PinShape> {
        self.plates.iter().map(|(net, metal, rect)| PinShape { net: net.clone(), metal: *metal, rect: *rect }).collect()
    }
}

/// Value of one cap_cmim of the kit's typical model: C = CJ w l + 2 CJSW (w + l), sizes in nm.
pub fn drawn_farads(width: i32, length: i32) -> f64 {
    let (w, l) = (width as f64 * 1e-3, length as f64 * 1e-3);
    AREA_FARADS * w * l + 2.0 * EDGE_FARADS * (w + l)
}

impl MimCell {
    /// The kit's MIM limits, the width, unique names, and nets that need no wiring between plates.
    pub fn check(&self) -> PanloopResult<()> {
        let fail = |m: String| Err(PanloopError::block(&self.cell, m));
        if self.capacitors.is_empty() {
            return fail("no capacitors to draw".into());
        }
        if self.max_width <= 0 || !tech::on_grid(self.max_width) {
            return fail(format!("width limit {} nm is not a positive length on the 5 nm grid", self.max_width));
        }
        let mut names = BTreeSet::new();
        for c in &self.capacitors {
            if !names.insert(c.name.as_str()) {
                return fail(format!("capacitor {} is named twice", c.name));
            }
            if !tech::on_grid(c.width) || !tech::on_grid(c.length) {
                return fail(format!("{}: {} nm x {} nm is off the 5 nm grid", c.name, c.width, c.length));
            }
            let area = c.width as i64 * c.length as i64;
            if c.width.min(c.length) < tech::MIM_MIN_WIDTH {
                return fail(format!("{}: a side under the kit's 1.14 um MIM minimum (MIM.a)", c.name));
            }
            if area < tech::MIM_MIN_AREA {
                return fail(format!("{}: an area under the kit's 1.3 um2 MIM minimum (MIM.f)", c.name));
            }
            if area > tech::MIM_MAX_AREA {
                return fail(format!("{}: an area over the kit's 5625 um2 MIM maximum (MIM.g)", c.name));
            }
            if c.width + 2 * tech::METAL5_OVER_MIM > self.max_width {
                return fail(format!(
                    "{} is {} nm wide with its Metal5, over the cell's {} nm",
                    c.name,
                    c.width + 2 * tech::METAL5_OVER_MIM,
                    self.max_width
                ));
            }
            if c.plus.is_empty() || c.minus.is_empty() || c.plus == c.minus {
                return fail(format!("{} needs two different nets on its plates", c.name));
            }
        }
        // a top plate is a pin of its own, and nothing joins TopMetal1 to Metal5 here
        let mut tops = BTreeSet::new();
        for c in &self.capacitors {
            if !tops.insert(c.plus.as_str()) {
                return fail(format!("net {} is the top plate of two capacitors", c.plus));
            }
        }
        if let Some(c) = self.capacitors.iter().find(|c| tops.contains(c.minus.as_str())) {
            return fail(format!("net {} is a top plate and also the bottom plate of {}", c.minus, c.name));
        }
        Ok(())
    }

    pub fn devices(&self) -> Vec<Device> {
        self.capacitors.iter().map(|c| netlist::cap_cmim(&c.name, &c.plus, &c.minus, c.width, c.length)).collect()
    }

    /// Every net in the order it first appears, top plate before bottom plate.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for c in &self.capacitors {
            for net in [&c.plus, &c.minus] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }
}

// PLATE SHAPES

/// TopMetal1 inset from the MIM edge along one side; negative where TM1.a needs more than the MIM.
fn inset(side: i32) -> i32 {
    TOPMETAL1_INSET.min(tech::snap((side - tech::TOPMETAL1_MIN_WIDTH).div_euclid(2)))
}

fn top_plate(mim: Rect) -> Rect {
    let (dx, dy) = (inset(mim.width()), inset(mim.height()));
    Rect::new(mim.x0 + dx, mim.y0 + dy, mim.x1 - dx, mim.y1 - dy)
}

fn bottom_plate(mim: Rect) -> Rect {
    mim.grow(tech::METAL5_OVER_MIM)
}

/// Vmim array inside both the MIM (MIM.d) and the TopMetal1 (TV1.d), centred on the grid.
fn vias(mim: Rect, top: Rect) -> Vec<Rect> {
    let Some(inside) = mim.grow(-tech::MIM_OVER_VMIM).intersection(&top.grow(-tech::TOPMETAL1_OVER_VMIM)) else {
        return Vec::new();
    };
    let pitch = tech::VMIM_SIZE + tech::VMIM_SPACE;
    let starts = |low: i32, high: i32| -> Vec<i32> {
        let span = high - low;
        let count = (span + tech::VMIM_SPACE) / pitch;
        let first = low + tech::snap((span - (count * pitch - tech::VMIM_SPACE)) / 2);
        (0..count).map(|k| first + k * pitch).collect()
    };
    let mut out = Vec::new();
    for y in starts(inside.y0, inside.y1) {
        for x in starts(inside.x0, inside.x1) {
            out.push(Rect::new(x, y, x + tech::VMIM_SIZE, y + tech::VMIM_SIZE));
        }
    }
    out
}

/// Least MIM edge to MIM edge between two plates, side by side or one above the other.
fn gap(a: &Capacitor, b: &Capacitor, side_by_side: bool) -> i32 {
    let side = |c: &Capacitor| if side_by_side { c.width } else { c.length };
    let (inset_a, inset_b) = (inset(side(a)), inset(side(b)));
    let least = tech::MIM_SPACE
        .max(tech::TOPMETAL1_SPACE - inset_a - inset_b)
        .max(tech::TOPMETAL1_TO_MIM - inset_a.min(inset_b));
    if a.minus == b.minus {
        least
    } else {
        least.max(SEPARATE_GAP)
    }
}

// PACKING

/// MIM of every capacitor, in the order given, and the Metal5 bridges that join a bottom net's plates.
#[derive(Clone, Debug)]
struct Plan {
    mims: Vec<Rect>,
    bridges: Vec<(String, Rect)>,
}

impl Plan {
    fn metal5<'a>(&'a self, capacitors: &'a [Capacitor]) -> Vec<(&'a str, Rect)> {
        let plates = capacitors.iter().zip(&self.mims).map(|(c, m)| (c.minus.as_str(), bottom_plate(*m)));
        plates.chain(self.bridges.iter().map(|(net, r)| (net.as_str(), *r))).collect()
    }

    fn extent(&self, capacitors: &[Capacitor]) -> Rect {
        let tops: Vec<Rect> = self.mims.iter().map(|m| top_plate(*m)).collect();
        let metal5: Vec<Rect> = self.metal5(capacitors).into_iter().map(|(_, r)| r).collect();
        bounding_box(metal5.iter().chain(tops.iter())).unwrap_or_default()
    }
}

/// Rows filled left to right in `order`; each plate drops onto the rows below as far as the rules let it.
fn pack(mim: &MimCell, order: &[usize]) -> Vec<Rect> {
    let caps = &mim.capacitors;
    let mut mims = vec![Rect::default(); caps.len()];
    let mut below: Vec<usize> = Vec::new();
    let mut row: Vec<usize> = Vec::new();
    for &i in order {
        let c = &caps[i];
        let mut x = match row.last() {
            Some(&last) => mims[last].x1 + gap(&caps[last], c, true),
            None => tech::METAL5_OVER_MIM,
        };
        if !row.is_empty() && x + c.width + tech::METAL5_OVER_MIM > mim.max_width {
            below.append(&mut row);
            x = tech::METAL5_OVER_MIM;
        }
        let mut y = tech::METAL5_OVER_MIM;
        for &p in &below {
            let apart = (x - mims[p].x1).max(mims[p].x0 - (x + c.width));
            if apart < gap(&caps[p], c, true) {
                y = y.max(mims[p].y1 + gap(&caps[p], c, false));
            }
        }
        mims[i] = Rect::new(x, y, x + c.width, y + c.length);
        row.push(i);
    }
    mims
}

/// Metal5 between two plates of one net that lie above or beside each other, over their common span.
fn bridge(a: Rect, b: Rect) -> Option<Rect> {
    let (pa, pb) = (bottom_plate(a), bottom_plate(b));
    let (x0, x1) = (pa.x0.max(pb.x0), pa.x1.min(pb.x1));
    if x1 - x0 >= tech::METAL5_MIN_WIDTH {
        let (low, high) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
        return (low.y1 < high.y0).then(|| Rect::new(x0, low.y1, x1, high.y0));
    }
    let (y0, y1) = (pa.y0.max(pb.y0), pa.y1.min(pb.y1));
    if y1 - y0 >= tech::METAL5_MIN_WIDTH {
        let (left, right) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
        return (left.x1 < right.x0).then(|| Rect::new(left.x1, y0, right.x0, y1));
    }
    None
}

fn root(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// Joins each bottom net's plates into one Metal5 piece, shortest bridges first; None if one stays split.
fn join(mim: &MimCell, mims: &[Rect]) -> Option<Vec<(String, Rect)>> {
    let caps = &mim.capacitors;
    let n = caps.len();
    let mut parent: Vec<usize> = (0..n).collect();
    let mut candidates = Vec::new();
    for i in 0..n {
        for j in i + 1..n {
            if caps[i].minus != caps[j].minus {
                continue;
            }
            if bottom_plate(mims[i]).intersection(&bottom_plate(mims[j])).is_some() {
                let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                parent[a] = b;
            } else if let Some(r) = bridge(mims[i], mims[j]) {
                candidates.push((r.width().min(r.height()), i, j, r));
            }
        }
    }
    candidates.sort_by_key(|(length, i, j, _)| (*length, *i, *j));

    let mut bridges: Vec<(String, Rect)> = Vec::new();
    let spacing = (tech::METAL5_SPACE_WIDE as i64).pow(2);
    for (_, i, j, r) in candidates {
        let (a, b) = (root(&mut parent, i), root(&mut parent, j));
        if a == b {
            continue;
        }
        let net = &caps[i].minus;
        let others = caps.iter().zip(mims).filter(|(c, _)| &c.minus != net).map(|(_, m)| bottom_plate(*m));
        let mut foreign = others.chain(bridges.iter().filter(|(n, _)| n != net).map(|(_, b)| *b));
        if foreign.any(|f| r.distance_squared(&f) < spacing) {
            continue;
        }
        parent[a] = b;
        bridges.push((net.clone(), r));
    }
    for i in 0..n {
        for j in i + 1..n {
            if caps[i].minus == caps[j].minus && root(&mut parent, i) != root(&mut parent, j) {
                return None;
            }
        }
    }
    Some(bridges)
}

/// Breaks of the kit's spacing rules between the plates; a packing is taken only without any.
fn violations(mim: &MimCell, plan: &Plan) -> Vec<String> {
    let caps = &mim.capacitors;
    let near = |a: &Rect, b: &Rect, rule: i32| a.distance_squared(b) < (rule as i64).pow(2);
    let mut found = Vec::new();
    for i in 0..caps.len() {
        for j in i + 1..caps.len() {
            let (a, b) = (plan.mims[i], plan.mims[j]);
            let (top_a, top_b) = (top_plate(a), top_plate(b));
            let pair = format!("{} and {}", caps[i].name, caps[j].name);
            if near(&a, &b, tech::MIM_SPACE) {
                found.push(format!("MIM.b between {pair}"));
            }
            if near(&top_a, &top_b, tech::TOPMETAL1_SPACE) {
                found.push(format!("TM1.b between {pair}"));
            }
            if near(&top_a, &b, tech::TOPMETAL1_TO_MIM) || near(&top_b, &a, tech::TOPMETAL1_TO_MIM) {
                found.push(format!("MIM.e between {pair}"));
            }
        }
    }
    // two rectangles of one piece are not a notch where a third fills the space between them
    let metal5 = plan.metal5(caps);
    let filled = |net: &str, a: &Rect, b: &Rect| {
        let between = Rect::new(a.x1.min(b.x1), a.y1.min(b.y1), a.x0.max(b.x0), a.y0.max(b.y0));
        let facing = a.x0.max(b.x0) < a.x1.min(b.x1) || a.y0.max(b.y0) < a.y1.min(b.y1);
        facing && metal5.iter().any(|(n, r)| *n == net && r.contains_rect(&between))
    };
    for (k, (net_a, a)) in metal5.iter().enumerate() {
        for (net_b, b) in &metal5[k + 1..] {
            let joined = net_a == net_b && (a.intersection(b).is_some() || filled(net_a, a, b));
            if !joined && near(a, b, tech::METAL5_SPACE_WIDE) {
                found.push(format!("M5.f between Metal5 of {net_a} and of {net_b}"));
            }
        }
    }
    found
}

/// Lexicographic successor of `items`; false after the last order.
fn next_order(items: &mut [usize]) -> bool {
    let Some(pivot) = (1..items.len()).rev().find(|&k| items[k - 1] < items[k]).map(|k| k - 1) else {
        return false;
    };
    let swap = (pivot + 1..items.len()).rev().find(|&k| items[k] > items[pivot]).unwrap_or(pivot);
    items.swap(pivot, swap);
    items[pivot + 1..].reverse();
    true
}

/// The lowest packing, then the narrowest, that keeps every rule and every bottom net in one piece.
fn plan(mim: &MimCell) -> PanloopResult<Plan> {
    let caps = &mim.capacitors;
    let mut tallest_first: Vec<usize> = (0..caps.len()).collect();
    tallest_first.sort_by(|&a, &b| {
        (caps[b].length, caps[b].width).cmp(&(caps[a].length, caps[a].width)).then(caps[a].name.cmp(&caps[b].name))
    });
    let mut positions: Vec<usize> = (0..caps.len()).collect();
    let mut best: Option<((i32, i32), Plan)> = None;
    loop {
        let order: Vec<usize> = positions.iter().map(|&k| tallest_first[k]).collect();
        let mims = pack(mim, &order);
        if let Some(bridges) = join(mim, &mims) {
            let plan = Plan { mims, bridges };
            let extent = plan.extent(caps);
            let score = (extent.height(), extent.width());
            if best.as_ref().is_none_or(|(s, _)| score < *s) && violations(mim, &plan).is_empty() {
                best = Some((score, plan));
            }
        }
        if caps.len() > SEARCH_LIMIT || !next_order(&mut positions) {
            break;
        }
    }
    best.map(|(_, plan)| plan).ok_or_else(|| {
        PanloopError::block(&mim.cell, "no packing under the width keeps each bottom net on one Metal5 piece")
    })
}

// DRAWING

/// Draws the plates with the cell's lower-left corner at the origin and labels one piece a net.
pub fn draw(mim: &MimCell, cell: &mut Cell) -> PanloopResult<MimGeometry> {
    mim.check()?;
    let plan = plan(mim)?;

    // PLATES
    let mut plates = Vec::new();
    let mut mims = Vec::new();
    for (c, &rect) in mim.capacitors.iter().zip(&plan.mims) {
        let top = top_plate(rect);
        let bottom = bottom_plate(rect);
        cell.add(tech::MIM, rect);
        cell.add(tech::METAL5, bottom);
        cell.add(tech::TOPMETAL1, top);
        for via in vias(rect, top) {
            cell.add(tech::VMIM, via);
        }
        plates.push((c.minus.clone(), tech::METAL5, bottom));
        plates.push((c.plus.clone(), tech::TOPMETAL1, top));
        mims.push((c.name.clone(), rect));
    }

    // BRIDGES
    for (net, rect) in &plan.bridges {
        cell.add(tech::METAL5, *rect);
        plates.push((net.clone(), tech::METAL5, *rect));
    }

    // PIN LABELS
    // a Metal5 label sits in the plate's left margin, off the MIM
    let mut labelled = BTreeSet::new();
    for (net, metal, rect) in &plates {
        if !labelled.insert(net.as_str()) {
            continue;
        }
        let at = if *metal == tech::METAL5 {
            Point::new(rect.x0 + tech::METAL5_OVER_MIM / 2, tech::snap(rect.centre().y))
        } else {
            Point::new(tech::snap(rect.centre().x), tech::snap(rect.centre().y))
        };
        cell.label(*metal, net, at);
    }

    let outline = plan.extent(&mim.capacitors);
    Ok(MimGeometry { outline, plates, mims })
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;

    fn capacitor(name: &str, plus: &str, minus: &str, width: i32, length: i32) -> Capacitor {
        Capacitor { name: name.into(), plus: plus.into(), minus: minus.into(), width, length }
    }

    /// The compensation capacitors of the squaring-reciprocal cell.
    fn compensation() -> Vec<Capacitor> {
        vec![
            capacitor("B", "VDD", "XF", 16_000, 16_000),
            capacitor("CX1", "CCX1", "VSS", 20_000, 20_000),
            capacitor("CX2", "CCX2", "VSS", 22_000, 22_000),
            capacitor("CY", "CCY", "VSS", 20_000, 20_000),
            capacitor("FY", "IY", "G2", 3_000, 3_000),
        ]
    }

    fn cell_of(capacitors: Vec<Capacitor>, max_width: i32) -> MimCell {
        MimCell { cell: "mim".into(), capacitors, max_width }
    }

    fn drawn(mim: &MimCell) -> (Cell, MimGeometry) {
        let mut cell = Cell::new(&mim.cell);
        let geometry = draw(mim, &mut cell).unwrap();
        (cell, geometry)
    }

    fn refused(mim: &MimCell, reason: &str) {
        let err = mim.check().unwrap_err().to_string();
        assert!(err.starts_with("cell mim:") && err.contains(reason), "{err}");
        assert!(draw(mim, &mut Cell::new("mim")).is_err());
    }

    /// Metal5 rectangles grouped into pieces that overlap.
    fn metal5_pieces(cell: &Cell) -> Vec<Vec<Rect>> {
        let mut pieces: Vec<Vec<Rect>> = Vec::new();
        for r in cell.rects(tech::METAL5) {
            let (touching, mut apart): (Vec<_>, Vec<_>) =
                pieces.into_iter().partition(|p| p.iter().any(|q| q.intersection(r).is_some()));
            let mut merged: Vec<Rect> = touching.into_iter().flatten().collect();
            merged.push(*r);
            apart.push(merged);
            pieces = apart;
        }
        pieces
    }

    /// Distance between two rectangles in nm, Euclidean at the corners as the kit's deck measures.
    fn distance(a: &Rect, b: &Rect) -> f64 {
        (a.distance_squared(b) as f64).sqrt()
    }

    fn assert_spaced(cell: &Cell, geometry: &MimGeometry) {
        let mims = cell.rects(tech::MIM);
        for (k, a) in mims.iter().enumerate() {
            for b in &mims[k + 1..] {
                assert!(a.intersection(b).is_none(), "MIM {a:?} overlaps {b:?}");
                assert!(distance(a, b) >= 600.0, "MIM {a:?} and {b:?} under MIM.b");
            }
        }
        let tops = cell.rects(tech::TOPMETAL1);
        for (k, a) in tops.iter().enumerate() {
            for b in &tops[k + 1..] {
                assert!(distance(a, b) >= 1640.0, "TopMetal1 {a:?} and {b:?} under TM1.b");
            }
        }
        let pieces = metal5_pieces(cell);
        for (k, a) in pieces.iter().enumerate() {
            for b in &pieces[k + 1..] {
                for (ra, rb) in a.iter().flat_map(|ra| b.iter().map(move |rb| (ra, rb))) {
                    assert!(distance(ra, rb) >= 600.0, "Metal5 {ra:?} and {rb:?} under M5.f");
                }
            }
        }
        for m in mims {
            assert!(cell.rects(tech::METAL5).iter().any(|r| r.contains_rect(&m.grow(600))), "MIM.c at {m:?}");
        }
        assert!(geometry.outline.width() <= 56_000);
        for r in cell.shapes.values().flatten() {
            assert!(geometry.outline.contains_rect(r));
        }
    }

    // REFUSALS

    #[test]
    fn plate_at_the_kit_minimum() {
        // 1.135 um is under MIM.a; 1.14 um x 1.14 um passes MIM.a but is 1.2996 um2, under MIM.f
        refused(&cell_of(vec![capacitor("S", "P", "M", 1_135, 2_000)], 56_000), "MIM.a");
        refused(&cell_of(vec![capacitor("S", "P", "M", 1_140, 1_140)], 56_000), "MIM.f");
        let smallest = cell_of(vec![capacitor("S", "P", "M", 1_140, 1_145)], 56_000);
        smallest.check().unwrap();
        let (cell, _) = drawn(&smallest);
        let top = cell.rects(tech::TOPMETAL1)[0];
        assert!(top.width() >= 1_640 && top.height() >= 1_640, "TM1.a: {top:?}");
        assert_eq!(cell.rects(tech::VMIM).len(), 1);
        let mim = cell.rects(tech::MIM)[0];
        assert!(mim.grow(-360).contains_rect(&cell.rects(tech::VMIM)[0]), "MIM.d");
        refused(&cell_of(vec![capacitor("S", "P", "M", 76_000, 76_000)], 80_000), "MIM.g");
    }

    #[test]
    fn capacitor_wider_than_the_cell() {
        // 20 um of MIM takes 21.2 um with its Metal5
        refused(&cell_of(vec![capacitor("W", "P", "M", 20_000, 20_000)], 21_195), "over the cell's 21195 nm");
        cell_of(vec![capacitor("W", "P", "M", 20_000, 20_000)], 21_200).check().unwrap();
    }

    #[test]
    fn names_lists_and_grid() {
        let mut twice = compensation();
        twice[4].name = "CX1".into();
        refused(&cell_of(twice, 56_000), "CX1 is named twice");
        refused(&cell_of(Vec::new(), 56_000), "no capacitors");
        refused(&cell_of(vec![capacitor("G", "P", "M", 20_002, 20_000)], 56_000), "off the 5 nm grid");
        refused(&cell_of(compensation(), 56_001), "5 nm grid");
    }

    #[test]
    fn nets_that_would_need_wiring() {
        let mut shared_top = compensation();
        shared_top[4].plus = "CCY".into();
        refused(&cell_of(shared_top, 56_000), "CCY is the top plate of two");
        let mut both = compensation();
        both[4].minus = "CCX1".into();
        refused(&cell_of(both, 56_000), "CCX1 is a top plate and also the bottom plate of FY");
    }

    // PACKING

    #[test]
    fn unequal_plates_in_both_orders() {
        let pair = vec![capacitor("BIG", "A", "VSS", 12_000, 9_000), capacitor("SMALL", "B", "X", 4_000, 2_500)];
        let mut outlines = Vec::new();
        for reversed in [false, true] {
            let mut capacitors = pair.clone();
            if reversed {
                capacitors.reverse();
            }
            // 12 + 4 um of MIM with 1.2 um of Metal5 each and 0.6 um between do not fit in 18 um
            for width in [56_000, 18_000] {
                let (cell, geometry) = drawn(&cell_of(capacitors.clone(), width));
                assert!(geometry.outline.width() <= width);
                assert_spaced(&cell, &geometry);
                outlines.push(geometry.outline);
            }
        }
        assert_eq!(outlines[0], outlines[2]);
        assert_eq!(outlines[1], outlines[3]);
        assert_eq!(outlines[0].height(), 10_200, "side by side at 56 um");
        assert_eq!(outlines[1].height(), 9_000 + 1_800 + 2_500 + 1_200, "one above the other at 18 um");

        let mut reversed = compensation();
        reversed.reverse();
        let (cell, forward) = drawn(&cell_of(compensation(), 56_000));
        assert_spaced(&cell, &forward);
        let (cell, backward) = drawn(&cell_of(reversed, 56_000));
        assert_spaced(&cell, &backward);
        assert_eq!(forward.outline, backward.outline);
    }

    #[test]
    fn compensation_outline() {
        // CX2 and CX1 side by side on one Metal5 piece: 0.6 + 22 + 0.6 + 20 + 0.6 = 43.8 um wide.
        // CY stands 0.6 um over CX1 and 0.6 um right of CX2, so its top is at 0.6 + 20 + 0.6 + 20 = 41.2 um;
        // B stands 1.8 um over CX2 (separate Metal5) and ends at 0.6 + 22 + 1.8 + 16 = 40.4 um
        let (_, geometry) = drawn(&cell_of(compensation(), 56_000));
        assert_eq!(geometry.outline, Rect::new(0, 0, 43_800, 41_800));
        let mim = |name: &str| geometry.mims.iter().find(|(n, _)| n == name).unwrap().1;
        assert_eq!(mim("CY"), Rect::new(23_200, 21_200, 43_200, 41_200));
        assert_eq!(mim("B").y0, mim("CX2").y1 + 1_800);
    }

    #[test]
    fn small_plates_are_bridged() {
        // TopMetal1 wider than the MIM on S1 and S3 keeps them 2.14 um apart, so Metal5 bridges join the VSS plates
        let plates = vec![
            capacitor("S1", "P1", "VSS", 1_140, 1_145),
            capacitor("S2", "P2", "VSS", 2_000, 2_000),
            capacitor("S3", "P3", "VSS", 1_140, 6_000),
            capacitor("S4", "P4", "M4", 2_600, 1_500),
            capacitor("S5", "P5", "M5", 12_000, 3_000),
        ];
        let (cell, geometry) = drawn(&cell_of(plates, 16_000));
        assert_spaced(&cell, &geometry);
        assert!(geometry.outline.width() <= 16_000);
        assert_eq!(metal5_pieces(&cell).len(), 3);
        assert!(cell.rects(tech::METAL5).len() > 5, "no bridge drawn");
    }

    #[test]
    fn shared_bottom_plate() {
        let mim = cell_of(compensation(), 56_000);
        let (cell, geometry) = drawn(&mim);
        let pieces = metal5_pieces(&cell);
        let piece_of = |name: &str| {
            let m = geometry.mims.iter().find(|(n, _)| n == name).unwrap().1;
            pieces.iter().position(|p| p.iter().any(|r| r.contains_rect(&m))).unwrap()
        };
        let vss = piece_of("CX1");
        assert_eq!(piece_of("CX2"), vss);
        assert_eq!(piece_of("CY"), vss);
        assert_ne!(piece_of("B"), vss);
        assert_ne!(piece_of("FY"), vss);
        assert_ne!(piece_of("B"), piece_of("FY"));
        assert_eq!(pieces.len(), 3);
        assert_eq!(cell.rects(tech::TOPMETAL1).len(), 5);

        // one label a net, each on its own plate's metal
        let mut labels: Vec<&str> = cell.labels.iter().map(|l| l.text.as_str()).collect();
        labels.sort();
        let mut nets = mim.nets();
        nets.sort();
        assert_eq!(labels, nets);
        for label in &cell.labels {
            let (_, metal, _) = geometry.plates.iter().find(|(net, _, _)| *net == label.text).unwrap();
            assert_eq!(label.layer, tech::label_layer(*metal));
            let on = geometry.plates.iter().filter(|(net, _, _)| *net == label.text);
            assert!(on.clone().any(|(_, _, r)| r.contains(label.at)), "{} off its plate", label.text);
        }
    }

    #[test]
    fn every_shape_on_grid_and_inside_its_plates() {
        let (cell, _) = drawn(&cell_of(compensation(), 56_000));
        cell.check_grid().unwrap();
        for via in cell.rects(tech::VMIM) {
            assert!(cell.rects(tech::MIM).iter().any(|m| m.grow(-360).contains_rect(via)), "MIM.d at {via:?}");
            assert!(cell.rects(tech::TOPMETAL1).iter().any(|t| t.grow(-420).contains_rect(via)), "TV1.d at {via:?}");
        }
        assert!(cell.shapes.keys().all(|l| [tech::METAL5, tech::MIM, tech::VMIM, tech::TOPMETAL1].contains(l)));
    }

    // VALUES

    #[test]
    fn drawn_value_by_hand() {
        // capacitors_mod.lib: cmim_core CJ = cap_carea, CJSW = 40E-18; cornerCAP.lib cap_typ: cap_carea = 1.5E-15.
        // 20 um x 20 um: 1.5 fF/um2 x 400 um2 = 600 fF, and 2 x 0.04 fF/um x 40 um = 3.2 fF, so 603.2 fF
        let farads = drawn_farads(20_000, 20_000);
        assert!((farads - 603.2e-15).abs() < 0.01e-15, "{farads}");
        // 3 um x 3 um: 13.5 fF + 0.48 fF
        assert!((drawn_farads(3_000, 3_000) - 13.98e-15).abs() < 0.01e-15);
    }

    #[test]
    fn model_values_are_the_kit_s() {
        let models = crate::analysis::models_dir().unwrap();
        let corner = std::fs::read_to_string(format!("{models}/cornerCAP.lib")).unwrap();
        let typical: String = corner
            .lines()
            .skip_while(|l| !l.trim().eq_ignore_ascii_case(".LIB cap_typ"))
            .take_while(|l| !l.trim().eq_ignore_ascii_case(".ENDL"))
            .collect::<Vec<_>>()
            .join("\n")
            .replace(' ', "");
        assert!(typical.contains(".paramcap_carea=1.5E-15"), "{typical}");
        let card = std::fs::read_to_string(format!("{models}/capacitors_mod.lib")).unwrap();
        let core = card.lines().find(|l| l.starts_with(".model cmim_core")).unwrap();
        assert!(core.contains("CJ=cap_carea") && core.contains("CJSW=40E-18"), "{core}");
    }

    #[test]
    fn netlist_and_lef_round_trip() {
        let mim = cell_of(compensation(), 56_000);
        let (cell, geometry) = drawn(&mim);
        let devices = mim.devices();
        assert_eq!(devices[1].name, "XCCX1");
        assert_eq!(devices[1].terminals, vec!["CCX1".to_string(), "VSS".to_string()]);
        assert_eq!(devices[1].params, vec![("w".into(), "20u".into()), ("l".into(), "20u".into())]);
        assert_eq!(mim.nets(), ["VDD", "XF", "CCX1", "VSS", "CCX2", "CCY", "IY", "G2"]);

        let dir = std::env::temp_dir().join(format!("panloop-mim-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let gds = dir.join("mim.gds");
        crate::layout::write_gds(&cell, &[], gds.to_str().unwrap()).unwrap();
        let lib = gds21::GdsLibrary::open(&gds).unwrap();
        let boundaries = |layer: Layer| {
            lib.structs[0]
                .elems
                .iter()
                .filter(|e| matches!(e, gds21::GdsElement::GdsBoundary(b) if b.layer == layer.number))
                .count()
        };
        assert_eq!(boundaries(tech::MIM), 5);
        assert_eq!(boundaries(tech::TOPMETAL1), 5);

        let text =
            crate::lef::write("mim", geometry.outline, &geometry.pins(), "VSS", "VDD", &BTreeMap::new()).unwrap();
        let path = dir.join("mim.lef");
        std::fs::write(&path, text).unwrap();
        let lef = lef21::LefLibrary::open(&path).unwrap();
        let mut pins: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
        pins.sort();
        let mut nets = mim.nets();
        nets.sort();
        assert_eq!(pins, nets);
        let vss = lef.macros[0].pins.iter().find(|p| p.name == "VSS").unwrap();
        assert_eq!(vss.ports[0].layers[0].layer_name, "Metal5");
        let ccy = lef.macros[0].pins.iter().find(|p| p.name == "CCY").unwrap();
        assert_eq!(ccy.ports[0].layers[0].layer_name, "TopMetal1");
    }
}

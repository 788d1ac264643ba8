//! Row of rppd and rhigh segments at one pitch, each resistor a chain of equal segments on Metal1.

use crate::geom::{bounding_box, Rect};
use crate::layout::Cell;
use crate::netlist::{self, Device};
use crate::npn_array::contact_row;
use crate::router::{RowGeometry, Terminal};
use crate::schematic::{Resistor, ResistorKind};
use crate::tech;
use crate::{PanloopError, PanloopResult};

// KIT VALUES
// Typical sheet resistance from cornerRES.lib (res_typ: rsh_rppd, rsh_rhigh). From resistors_mod.lib:
// the end resistance rzspec / w at each head, and the width offset, which is the subcircuit's weff
// less w plus the r3_cmc model's own xw (rppd 0.006 + 0.006 um, rhigh -0.04 - 0.04 um).
struct Sheet {
    ohms_per_square: f64,
    end_ohm_metres: f64,
    width_offset: f64, // m
}

fn sheet(kind: ResistorKind) -> Sheet {
    match kind {
        ResistorKind::Rppd => Sheet { ohms_per_square: 260.0, end_ohm_metres: 35e-6, width_offset: 0.012e-6 },
        ResistorKind::Rhigh => Sheet { ohms_per_square: 1360.0, end_ohm_metres: 80e-6, width_offset: -0.08e-6 },
    }
}

/// Typical resistance of `segments` bodies in series, each `segment_length` long, heads included.
pub fn drawn_ohms(kind: ResistorKind, width: i32, segment_length: i32, segments: usize) -> f64 {
    let s = sheet(kind);
    let w = width as f64 * 1e-9;
    let l = segment_length as f64 * 1e-9;
    segments as f64 * (s.ohms_per_square * l / (w + s.width_offset) + 2.0 * s.end_ohm_metres / w)
}

// ROW DIMENSIONS
const SEGMENT_SPACE: i32 = 180; // Gat.b and M1.b between neighbouring bodies and their head pads
const CONT_TO_BODY: i32 = 200; // Rppd.c, Rhi.d: the head contacts sit exactly this far from the SalBlock
const HEAD_LENGTH: i32 = CONT_TO_BODY + tech::CONT_SIZE + tech::CONT_IN_POLY;
const SALBLOCK_OVER_POLY: i32 = 200; // Sal.c
const IMPLANT_OVER_POLY: i32 = 200; // covers the SalBlock too; Rppd.b, Rppd.d, Rhi.c, Rhi.e ask 0.18 um
const GROUP_SPACE: i32 = 420; // Sal.b between the two groups; pSD.b, EXTB.b and EXTB.c ask 0.31 um
const TIE_SPACE: i32 = 310; // EXTB.c and pSD.b, resistor implants to the tie's pSD
const TIE_PSD: i32 = 100; // pSD beyond the tie's Activ, as under the MOS pair
const TIE_HEIGHT: i32 = 360;
const PAD_HEIGHT: i32 = tech::VIA_SIZE + 2 * tech::VIA_ENDCAP; // a Via1 with its endcaps, over the contacts
const STRAP_OUTSIDE: i32 = 200; // dummy strap beyond its body, inside the implant outline
const STRAP_INSIDE: i32 = 100; // and over the body's edge, to meet the head pad

// Where two neighbours differ in length the merged SalBlock steps, and its edge beside the shorter
// body's head must keep Sal.d (0.2 um) on top of the longer body's own Sal.c (0.2 um).
const STEP_SPACE: i32 = 400;
const HALF_JOG_SPACE: i32 = 110; // M2.b shared by the jogs of a segment's two heads

#[derive(Clone, Debug, PartialEq)]
pub struct ResistorRow {
    pub cell: String,
    pub resistors: Vec<Resistor>,
    pub segment_length: i32, // nm, the longest body of one segment
    pub body: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Bottom,
    Top,
}

impl Side {
    fn index(self) -> usize {
        match self {
            Side::Bottom => 0,
            Side::Top => 1,
        }
    }

    fn other(self) -> Side {
        match self {
            Side::Bottom => Side::Top,
            Side::Top => Side::Bottom,
        }
    }
}

/// One body of the row, left to right, with the net on each head. The heads joined inside one
/// resistor carry nets named after it (T.1, T.2, ...), which exist only in the layout.
#[derive(Clone, Debug, PartialEq)]
pub struct Segment {
    pub resistor: Option<usize>, // index into ResistorRow::resistors, None for a dummy
    pub kind: ResistorKind,
    pub width: i32,
    pub length: i32,
    pub bottom: String,
    pub top: String,
}

impl Segment {
    pub fn net(&self, side: Side) -> &str {
        match side {
            Side::Bottom => &self.bottom,
            Side::Top => &self.top,
        }
    }
}

/// Which end of a resistor comes first, on which side; the chain alternates from there.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Orientation {
    a_first: bool,
    first_side: Side,
}

const ORIENTATIONS: [Orientation; 4] = [
    Orientation { a_first: true, first_side: Side::Bottom },
    Orientation { a_first: true, first_side: Side::Top },
    Orientation { a_first: false, first_side: Side::Bottom },
    Orientation { a_first: false, first_side: Side::Top },
];

/// The kind of a resistor described by its model name.
pub fn resistor_kind(cell: &str, name: &str, model: &str) -> PanloopResult<ResistorKind> {
    ResistorKind::from_model(model)
        .ok_or_else(|| PanloopError::block(cell, format!("resistor {name}: model {model} is not rppd or rhigh")))
}

/// Segments a body of `length` needs when none may exceed `segment_length`.
pub fn segment_count(length: i32, segment_length: i32) -> usize {
    let segment_length = segment_length.max(1) as i64;
    ((length.max(1) as i64 + segment_length - 1) / segment_length) as usize
}

/// Count and length of the equal segments, each rounded to the nearest grid step.
pub fn segments_of(length: i32, segment_length: i32) -> (usize, i32) {
    let n = segment_count(length, segment_length);
    let steps = (length as f64 / n as f64 / tech::GRID as f64).round() as i32;
    (n, steps * tech::GRID)
}

impl ResistorRow {
    pub fn check(&self) -> PanloopResult<()> {
        let fail = |m: String| Err(PanloopError::block(&self.cell, m));
        if self.resistors.is_empty() {
            return fail("the resistor row holds no resistor".into());
        }
        if !tech::on_grid(self.segment_length) {
            return fail(format!("segment length {} nm is off the 5 nm grid", self.segment_length));
        }
        if self.segment_length < tech::RESISTOR_MIN_LENGTH {
            return fail(format!(
                "segment length {} nm is under the kit's minimum body length of {} nm",
                self.segment_length,
                tech::RESISTOR_MIN_LENGTH
            ));
        }
        for (i, r) in self.resistors.iter().enumerate() {
            let model = r.kind.model();
            if self.resistors[..i].iter().any(|o| o.name == r.name) {
                return fail(format!("resistor {} is named twice", r.name));
            }
            if !tech::on_grid(r.width) || !tech::on_grid(r.length) {
                return fail(format!("resistor {}: width and length must lie on the 5 nm grid", r.name));
            }
            if r.width < tech::RESISTOR_MIN_WIDTH {
                return fail(format!(
                    "resistor {}: width {} nm is under the {model} minimum of {} nm",
                    r.name,
                    r.width,
                    tech::RESISTOR_MIN_WIDTH
                ));
            }
            if r.length < tech::RESISTOR_MIN_LENGTH {
                return fail(format!(
                    "resistor {}: length {} nm is under the {model} minimum of {} nm",
                    r.name,
                    r.length,
                    tech::RESISTOR_MIN_LENGTH
                ));
            }
            if r.a == r.b {
                return fail(format!("resistor {} has both ends on net {}", r.name, r.a));
            }
            if r.body != self.body {
                return fail(format!(
                    "resistor {} sits on body {}, and the row's body is {}",
                    r.name, r.body, self.body
                ));
            }
            let (n, segment) = segments_of(r.length, self.segment_length);
            if segment < tech::RESISTOR_MIN_LENGTH {
                return fail(format!(
                    "resistor {}: {n} segments of {segment} nm are under the {model} minimum length",
                    r.name
                ));
            }
            let drawn = n as i64 * segment as i64;
            if (drawn - r.length as i64).abs() * 100 >= r.length as i64 {
                return fail(format!(
                    "resistor {}: {n} segments of {segment} nm miss its {} nm by 1 % or more",
                    r.name, r.length
                ));
            }
        }
        Ok(())
    }

    /// Every resistor as one device of its own size, then a shorted dummy at each row end.
    pub fn devices(&self) -> Vec<Device> {
        let mut devices: Vec<Device> = self
            .resistors
            .iter()
            .map(|r| netlist::resistor(&r.name, r.kind.model(), &r.a, &r.b, &r.body, r.width, r.length))
            .collect();
        let order = self.order();
        let body = self.body.as_str();
        for (k, end) in [order.first(), order.last()].into_iter().enumerate() {
            if let Some(&i) = end {
                let r = &self.resistors[i];
                let (_, length) = segments_of(r.length, self.segment_length);
                let name = format!("DUMMY_{}", k + 1);
                devices.push(netlist::resistor(&name, r.kind.model(), body, body, body, r.width, length));
            }
        }
        devices
    }

    /// The row's nets in the order the resistors name them, the body last.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for r in &self.resistors {
            for n in [&r.a, &r.b] {
                if *n != self.body && !nets.contains(n) {
                    nets.push(n.clone());
                }
            }
        }
        nets.push(self.body.clone());
        nets
    }

    /// Resistors left to right: the kinds in the order they first appear, each kind kept together.
    fn order(&self) -> Vec<usize> {
        let mut kinds: Vec<ResistorKind> = Vec::new();
        for r in &self.resistors {
            if !kinds.contains(&r.kind) {
                kinds.push(r.kind);
            }
        }
        kinds.iter().flat_map(|k| (0..self.resistors.len()).filter(move |&i| self.resistors[i].kind == *k)).collect()
    }

    /// First and last end of a resistor as (net, side) for one orientation, or None where that
    /// puts an end on the body net at the top, away from the tie.
    fn ends(&self, i: usize, o: Orientation) -> Option<[(&str, Side); 2]> {
        let r = &self.resistors[i];
        let (n, _) = segments_of(r.length, self.segment_length);
        let (first, last) = if o.a_first { (&r.a, &r.b) } else { (&r.b, &r.a) };
        let last_side = if n % 2 == 0 { o.first_side } else { o.first_side.other() };
        let ends = [(first.as_str(), o.first_side), (last.as_str(), last_side)];
        let away = ends.iter().any(|(net, side)| *net == self.body && *side == Side::Top);
        (!away).then_some(ends)
    }

    /// Orientations that join the most neighbouring ends of a shared net on one side.
    fn orient(&self, order: &[usize]) -> PanloopResult<Vec<Orientation>> {
        let joins = |left: (&str, Side), right: (&str, Side)| usize::from(left == right && left.0 != self.body);
        // best[k][o]: joins up to resistor k in orientation o, with the orientation before it
        let mut best: Vec<[Option<(usize, usize)>; 4]> = Vec::new();
        for (k, &i) in order.iter().enumerate() {
            let mut row = [None; 4];
            for (o, orientation) in ORIENTATIONS.iter().enumerate() {
                let Some([first, _]) = self.ends(i, *orientation) else { continue };
                if k == 0 {
                    row[o] = Some((0, 0));
                    continue;
                }
                for (p, before) in ORIENTATIONS.iter().enumerate() {
                    let (Some((score, _)), Some([_, last])) = (best[k - 1][p], self.ends(order[k - 1], *before)) else {
                        continue;
                    };
                    let total = score + joins(last, first);
                    if row[o].is_none_or(|(s, _)| total > s) {
                        row[o] = Some((total, p));
                    }
                }
            }
            if row.iter().all(|o| o.is_none()) {
                let name = &self.resistors[i].name;
                return Err(PanloopError::block(
                    &self.cell,
                    format!("resistor {name} cannot bring its body end to the tie"),
                ));
            }
            best.push(row);
        }
        let last = best.last().expect("the row holds a resistor");
        let mut pick = (0..4)
            .filter_map(|o| last[o].map(|(score, _)| (score, std::cmp::Reverse(o))))
            .max()
            .map(|(_, std::cmp::Reverse(o))| o);
        let mut chosen = vec![ORIENTATIONS[0]; order.len()];
        for k in (0..order.len()).rev() {
            let o = pick.unwrap_or(0);
            chosen[k] = ORIENTATIONS[o];
            pick = best[k][o].map(|(_, p)| p);
        }
        Ok(chosen)
    }

    /// The row's bodies left to right, a dummy at each end.
    pub fn plan(&self) -> PanloopResult<Vec<Segment>> {
        self.check()?;
        let order = self.order();
        let orientations = self.orient(&order)?;
        let dummy = |i: usize| {
            let r = &self.resistors[i];
            let (_, length) = segments_of(r.length, self.segment_length);
            Segment {
                resistor: None,
                kind: r.kind,
                width: r.width,
                length,
                bottom: self.body.clone(),
                top: self.body.clone(),
            }
        };
        let mut plan = vec![dummy(order[0])];
        for (&i, o) in order.iter().zip(&orientations) {
            let r = &self.resistors[i];
            let (n, length) = segments_of(r.length, self.segment_length);
            let (first, last) = if o.a_first { (&r.a, &r.b) } else { (&r.b, &r.a) };
            let inner = |k: usize| format!("{}.{}", r.name, k + 1);
            for k in 0..n {
                let entry = if k == 0 { first.clone() } else { inner(k - 1) };
                let exit = if k + 1 == n { last.clone() } else { inner(k) };
                let entry_side = if k % 2 == 0 { o.first_side } else { o.first_side.other() };
                let (bottom, top) = if entry_side == Side::Bottom { (entry, exit) } else { (exit, entry) };
                plan.push(Segment { resistor: Some(i), kind: r.kind, width: r.width, length, bottom, top });
            }
        }
        plan.push(dummy(order[order.len() - 1]));
        Ok(plan)
    }
}

/// Draws the row with the bottom of its bodies on y = 0 and the body tie beneath.
pub fn draw(row: &ResistorRow, cell: &mut Cell) -> PanloopResult<RowGeometry> {
    let plan = row.plan()?;
    let bodies = place(&plan);
    let pads: Vec<[Rect; 2]> = bodies.iter().map(|b| draw_segment(cell, *b)).collect();
    let implants = draw_implants(cell, &plan, &bodies);
    join_heads(cell, row, &plan, &pads);
    let (rail, tie) = draw_tie(cell, &implants);
    tie_body_heads(cell, row, &plan, &bodies, &pads, rail)?;

    let mut terminals = Vec::new();
    for (i, r) in row.resistors.iter().enumerate() {
        for net in [&r.a, &r.b] {
            let head = plan.iter().enumerate().find_map(|(j, s)| {
                let side = [Side::Bottom, Side::Top].into_iter().find(|side| s.net(*side) == net.as_str())?;
                (s.resistor == Some(i)).then_some((pads[j], side))
            });
            let Some((both, side)) = head else {
                return Err(PanloopError::block(&row.cell, format!("resistor {} has no head on net {net}", r.name)));
            };
            // the two heads of a segment share its x, so each jog keeps to its own half of the row
            let middle = (both[0].y1 + both[1].y0) / 2;
            let mut terminal = Terminal::new(net, tech::METAL1, both[side.index()]);
            match side {
                Side::Bottom => terminal.reach.1 = middle - HALF_JOG_SPACE,
                Side::Top => terminal.reach.0 = middle + HALF_JOG_SPACE,
            }
            terminals.push(terminal);
        }
    }

    let outline = bounding_box(implants.iter().chain([&tie])).unwrap_or(tie);
    Ok(RowGeometry {
        outline,
        terminals,
        rails: vec![(row.body.clone(), rail)],
        tracks_over: Some((outline.y0, outline.y1)),
    })
}

/// Body rectangles at one pitch, each centred in a slot as wide as the widest body.
fn place(plan: &[Segment]) -> Vec<Rect> {
    let slot = plan.iter().map(|s| s.width).max().unwrap_or(0);
    let mut x = 0;
    let mut bodies = Vec::new();
    for (j, s) in plan.iter().enumerate() {
        if j > 0 {
            let left = &plan[j - 1];
            x += slot
                + if left.kind != s.kind {
                    2 * IMPLANT_OVER_POLY + GROUP_SPACE
                } else if left.length != s.length {
                    STEP_SPACE
                } else {
                    SEGMENT_SPACE
                };
        }
        let x0 = x + tech::snap((slot - s.width) / 2);
        bodies.push(Rect::new(x0, 0, x0 + s.width, s.length));
    }
    bodies
}

/// PolyRes body under its SalBlock, GatPoly heads with one contact row each, and a Metal1 pad
/// over each row; returns the pads, bottom then top.
fn draw_segment(cell: &mut Cell, body: Rect) -> [Rect; 2] {
    cell.add(tech::POLYRES, body);
    cell.add(tech::SALBLOCK, Rect::new(body.x0 - SALBLOCK_OVER_POLY, body.y0, body.x1 + SALBLOCK_OVER_POLY, body.y1));
    let width = body.width();
    let contacts = ((width - 2 * tech::CONT_IN_POLY + tech::CONT_SPACE) / (tech::CONT_SIZE + tech::CONT_SPACE)).max(1);
    let stack = contacts * tech::CONT_SIZE + (contacts - 1) * tech::CONT_SPACE;
    let first = body.x0 + tech::snap((width - stack) / 2);
    [(body.y0, -1), (body.y1, 1)].map(|(edge, sign)| {
        cell.add(tech::GATPOLY, Rect::new(body.x0, edge, body.x1, edge + sign * HEAD_LENGTH));
        let centre = edge + sign * (CONT_TO_BODY + tech::CONT_SIZE / 2);
        for k in 0..contacts {
            let x = first + k * (tech::CONT_SIZE + tech::CONT_SPACE);
            let y0 = centre - tech::CONT_SIZE / 2;
            cell.add(tech::CONT, Rect::new(x, y0, x + tech::CONT_SIZE, y0 + tech::CONT_SIZE));
        }
        let pad = Rect::new(body.x0, centre - PAD_HEIGHT / 2, body.x1, centre + PAD_HEIGHT / 2);
        cell.add(tech::METAL1, pad);
        pad
    })
}

/// One pSD and EXTBlock a group of one kind over bodies and heads, with an identical nSD over rhigh
/// (Rhi.b); returns the groups' outlines.
fn draw_implants(cell: &mut Cell, plan: &[Segment], bodies: &[Rect]) -> Vec<Rect> {
    let mut outlines = Vec::new();
    let mut start = 0;
    for j in 1..=plan.len() {
        if j < plan.len() && plan[j].kind == plan[start].kind {
            continue;
        }
        let top = bodies[start..j].iter().map(|b| b.y1).max().unwrap_or(0);
        let poly = Rect::new(bodies[start].x0, -HEAD_LENGTH, bodies[j - 1].x1, top + HEAD_LENGTH);
        let implant = poly.grow(IMPLANT_OVER_POLY);
        cell.add(tech::PSD, implant);
        cell.add(tech::EXTBLOCK, implant);
        if plan[start].kind == ResistorKind::Rhigh {
            cell.add(tech::NSD, implant);
        }
        outlines.push(implant);
        start = j;
    }
    outlines
}

/// Series joins: neighbouring heads of one net on the same side share one Metal1 bar. The body
/// net is left to the tie straps.
fn join_heads(cell: &mut Cell, row: &ResistorRow, plan: &[Segment], pads: &[[Rect; 2]]) {
    for j in 1..plan.len() {
        for side in [Side::Bottom, Side::Top] {
            let net = plan[j].net(side);
            if net == plan[j - 1].net(side) && net != row.body {
                let (left, right) = (pads[j - 1][side.index()], pads[j][side.index()]);
                cell.add(tech::METAL1, left.union(&right));
            }
        }
    }
}

/// The p+ substrate tie under the row, across every group; returns its Metal1 rail and its pSD.
fn draw_tie(cell: &mut Cell, implants: &[Rect]) -> (Rect, Rect) {
    let span = bounding_box(implants.iter()).unwrap_or_default();
    let top = span.y0 - TIE_SPACE;
    let psd = Rect::new(span.x0, top - TIE_HEIGHT - 2 * TIE_PSD, span.x1, top);
    let active = psd.grow(-TIE_PSD);
    cell.add(tech::PSD, psd);
    cell.add(tech::ACTIV, active);
    contact_row(cell, active);
    cell.add(tech::METAL1, active);
    (active, psd)
}

/// Straps every head on the body net to the rail: bottom heads straight down, neighbours as one
/// strap, and each dummy's top head down the row's outer edge.
fn tie_body_heads(
    cell: &mut Cell,
    row: &ResistorRow,
    plan: &[Segment],
    bodies: &[Rect],
    pads: &[[Rect; 2]],
    rail: Rect,
) -> PanloopResult<()> {
    let on_body = |j: usize, side: Side| plan[j].net(side) == row.body;
    let mut j = 0;
    while j < plan.len() {
        if !on_body(j, Side::Bottom) {
            j += 1;
            continue;
        }
        let start = j;
        while j + 1 < plan.len() && on_body(j + 1, Side::Bottom) {
            j += 1;
        }
        let top = pads[start..=j].iter().map(|p| p[0].y1).max().unwrap_or(rail.y1);
        cell.add(tech::METAL1, Rect::new(pads[start][0].x0, rail.y0, pads[j][0].x1, top));
        j += 1;
    }
    let last = plan.len() - 1;
    for j in (0..plan.len()).filter(|&j| on_body(j, Side::Top)) {
        let (body, pad) = (bodies[j], pads[j][1]);
        let strap = match j {
            0 => Rect::new(body.x0 - STRAP_OUTSIDE, rail.y0, body.x0 + STRAP_INSIDE, pad.y1),
            _ if j == last => Rect::new(body.x1 - STRAP_INSIDE, rail.y0, body.x1 + STRAP_OUTSIDE, pad.y1),
            _ => {
                return Err(PanloopError::block(&row.cell, format!("segment {j} has its top head on the body net")));
            }
        };
        cell.add(tech::METAL1, strap);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn resistor(name: &str, kind: ResistorKind, a: &str, b: &str, length: i32) -> Resistor {
        Resistor {
            name: name.into(),
            kind,
            a: a.into(),
            b: b.into(),
            body: "VSS".into(),
            width: 500,
            length,
            segments: 1,
        }
    }

    fn row(resistors: Vec<Resistor>) -> ResistorRow {
        ResistorRow { cell: "row".into(), resistors, segment_length: 3400, body: "VSS".into() }
    }

    /// The squaring-reciprocal cell's resistors, the trim's Rt beside its PTAT core.
    fn project_row() -> ResistorRow {
        let p = ResistorKind::Rppd;
        let mut resistors = vec![resistor("T", p, "VREFA", "VREFB", 3400)];
        let core = ["TEMIT", "TR1", "TR2", "TR3", "TR4", "VSS"];
        for k in 1..=5 {
            resistors.push(resistor(&format!("TC{k}"), p, core[k - 1], core[k], 3400));
        }
        resistors.push(resistor("CX1", p, "IX", "CCX1", 10_000));
        resistors.push(resistor("CX2", p, "IXB", "CCX2", 20_000));
        resistors.push(resistor("CY", p, "IY", "CCY", 20_000));
        resistors.push(resistor("E", ResistorKind::Rhigh, "EREF", "VSS", 26_000));
        row(resistors)
    }

    fn refusal(row: &ResistorRow) -> String {
        row.check().unwrap_err().to_string()
    }

    /// Metal1 pieces as groups of touching rectangles, each rectangle's group index.
    fn metal1_pieces(cell: &Cell) -> (Vec<Rect>, Vec<usize>) {
        let rects = cell.rects(tech::METAL1).to_vec();
        let mut group: Vec<usize> = (0..rects.len()).collect();
        fn root(group: &mut [usize], mut i: usize) -> usize {
            while group[i] != i {
                group[i] = group[group[i]];
                i = group[i];
            }
            i
        }
        for i in 0..rects.len() {
            for j in i + 1..rects.len() {
                let (a, b) = (rects[i], rects[j]);
                if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                    let (ri, rj) = (root(&mut group, i), root(&mut group, j));
                    group[ri] = rj;
                }
            }
        }
        let roots = (0..rects.len()).map(|i| root(&mut group, i)).collect();
        (rects, roots)
    }

    #[test]
    fn kit_minimum_width() {
        let mut r = row(vec![resistor("A", ResistorKind::Rppd, "P", "N", 3400)]);
        r.resistors[0].width = 500;
        assert!(r.check().is_ok());
        r.resistors[0].width = 495;
        let e = refusal(&r);
        assert!(e.contains("cell row") && e.contains("width 495 nm is under the rppd minimum of 500 nm"), "{e}");
        r.resistors[0].kind = ResistorKind::Rhigh;
        assert!(refusal(&r).contains("under the rhigh minimum of 500 nm"));
    }

    #[test]
    fn kit_minimum_segment_length() {
        let mut r = row(vec![resistor("A", ResistorKind::Rppd, "P", "N", 1000)]);
        r.segment_length = 500;
        assert!(r.check().is_ok());
        assert_eq!(r.plan().unwrap().len(), 2 + 2);
        r.segment_length = 495;
        let e = refusal(&r);
        assert!(e.contains("segment length 495 nm is under the kit's minimum body length of 500 nm"), "{e}");
        // a resistor whose equal segments would fall under the minimum
        r.segment_length = 500;
        r.resistors[0].length = 1005;
        assert!(refusal(&r).contains("3 segments of 335 nm are under the rppd minimum length"));
        r.resistors[0].length = 495;
        assert!(refusal(&r).contains("length 495 nm is under the rppd minimum of 500 nm"));
    }

    #[test]
    fn unknown_model_is_named() {
        let e = resistor_kind("row", "T", "nokit_rppd").unwrap_err().to_string();
        assert!(e.contains("nokit_rppd") && e.contains("resistor T"), "{e}");
        assert_eq!(resistor_kind("row", "T", "rhigh").unwrap(), ResistorKind::Rhigh);
    }

    #[test]
    fn off_grid_and_empty_rows_are_refused() {
        let mut r = row(vec![resistor("A", ResistorKind::Rppd, "P", "N", 3402)]);
        assert!(refusal(&r).contains("resistor A: width and length must lie on the 5 nm grid"));
        r.resistors[0].length = 3400;
        r.segment_length = 3401;
        assert!(refusal(&r).contains("segment length 3401 nm is off the 5 nm grid"));
        assert!(refusal(&row(Vec::new())).contains("holds no resistor"));
        let shorted = row(vec![resistor("A", ResistorKind::Rppd, "P", "P", 3400)]);
        assert!(refusal(&shorted).contains("both ends on net P"));
    }

    #[test]
    fn segment_count_steps_one_grid_over_a_whole_segment() {
        assert_eq!(segments_of(6800, 3400), (2, 3400));
        // 6805 / 3 = 2268.3 nm rounds to 2270, so the three segments draw 6810 nm, 0.07 % long
        assert_eq!(segments_of(6805, 3400), (3, 2270));
        assert_eq!(segments_of(26_000, 3400), (8, 3250));
        assert_eq!(segments_of(10_000, 3400), (3, 3335));
        let r = row(vec![resistor("A", ResistorKind::Rppd, "P", "N", 6805)]);
        let plan = r.plan().unwrap();
        assert_eq!(plan.iter().filter(|s| s.resistor == Some(0)).count(), 3);
    }

    #[test]
    fn segments_chain_from_a_to_b() {
        let r = project_row();
        let plan = r.plan().unwrap();
        for (i, res) in r.resistors.iter().enumerate() {
            let (n, length) = segments_of(res.length, r.segment_length);
            let columns: Vec<usize> = (0..plan.len()).filter(|&j| plan[j].resistor == Some(i)).collect();
            assert_eq!(columns.len(), n, "{}", res.name);
            assert!(columns.windows(2).all(|w| w[1] == w[0] + 1), "{} is not contiguous", res.name);
            // walk the chain: enter at a, leave each segment by its other head, on alternate sides
            let mut net = res.a.clone();
            let mut previous_exit = None;
            let ordered: Vec<usize> =
                if plan[columns[0]].net(Side::Bottom) == res.a || plan[columns[0]].net(Side::Top) == res.a {
                    columns.clone()
                } else {
                    columns.iter().rev().copied().collect()
                };
            for &j in &ordered {
                let s = &plan[j];
                assert_eq!(s.length, length);
                let entry = [Side::Bottom, Side::Top].into_iter().find(|side| s.net(*side) == net).unwrap();
                if let Some(exit) = previous_exit {
                    assert_eq!(entry, exit, "{}: a join must stay on one side", res.name);
                }
                net = s.net(entry.other()).to_string();
                previous_exit = Some(entry.other());
            }
            assert_eq!(net, res.b, "{}", res.name);
        }
        for end in [&plan[0], &plan[plan.len() - 1]] {
            assert_eq!((end.resistor, end.bottom.as_str(), end.top.as_str()), (None, "VSS", "VSS"));
        }
        assert_eq!(plan.iter().filter(|s| s.resistor.is_none()).count(), 2);
    }

    #[test]
    fn drawn_joins_connect_only_one_net() {
        let r = project_row();
        let plan = r.plan().unwrap();
        let mut cell = Cell::new("row");
        let geometry = draw(&r, &mut cell).unwrap();
        let (rects, piece) = metal1_pieces(&cell);
        let piece_of = |shape: &Rect| piece[rects.iter().position(|m| m == shape).unwrap()];
        let bodies = place(&plan);
        let rail = piece_of(&geometry.rails[0].1);

        // every head pad's piece holds heads of one net only, and the body net's pieces are the rail's
        let mut nets: std::collections::BTreeMap<usize, &str> = Default::default();
        for (j, s) in plan.iter().enumerate() {
            for side in [Side::Bottom, Side::Top] {
                let centre = if side == Side::Bottom { -HEAD_LENGTH / 2 } else { bodies[j].y1 + HEAD_LENGTH / 2 };
                let pad = rects
                    .iter()
                    .position(|m| {
                        m.width() == bodies[j].width()
                            && m.x0 == bodies[j].x0
                            && m.contains(crate::geom::Point::new(m.x0, centre))
                    })
                    .unwrap();
                let net = s.net(side);
                let owner = *nets.entry(piece[pad]).or_insert(net);
                assert_eq!(owner, net, "segment {j} {side:?} shorts {net} to {owner}");
                assert_eq!(piece[pad] == rail, net == "VSS", "segment {j} {side:?} on {net}");
            }
        }
        // the joined heads of one net are one piece
        let mut pieces_of: std::collections::BTreeMap<&str, std::collections::BTreeSet<usize>> = Default::default();
        for (p, net) in &nets {
            pieces_of.entry(net).or_default().insert(*p);
        }
        assert!(pieces_of.values().all(|p| p.len() == 1), "{pieces_of:?}");
        for t in &geometry.terminals {
            assert_eq!(nets[&piece_of(&t.shape)], t.net);
        }
    }

    #[test]
    fn drawn_value_by_hand() {
        // rppd, cornerRES.lib res_typ rsh_rppd = 260 ohm a square; resistors_mod.lib weff = w + 0.006 um
        // with the model's xw = 0.006 um on top, and rz = rzspec / w = 35e-6 / 0.5e-6 = 70 ohm a head:
        // 260 x 3.4 / 0.512 + 2 x 70 = 1866.56 ohm (ngspice gives 1866.7 ohm for w=0.5u l=3.4u)
        let one = drawn_ohms(ResistorKind::Rppd, 500, 3400, 1);
        assert!((one - 1866.5625).abs() < 0.01, "{one}");
        // three 3.335 um segments for 10 um: 3 x (260 x 3.335 / 0.512 + 140) = 5500.7 ohm
        let split = drawn_ohms(ResistorKind::Rppd, 500, 3335, 3);
        assert!((split - 5500.664).abs() < 0.01, "{split}");
        // rhigh, rsh_rhigh = 1360, weff = w - 0.04 um and xw = -0.04 um, rz = 80e-6 / 0.5e-6 = 160 ohm:
        // 8 x (1360 x 3.25 / 0.42 + 320) = 86750.5 ohm (ngspice gives 84510.8 ohm for one 26 um body)
        let high = drawn_ohms(ResistorKind::Rhigh, 500, 3250, 8);
        assert!((high - 86750.476).abs() < 0.01, "{high}");
        let whole = drawn_ohms(ResistorKind::Rhigh, 500, 26_000, 1);
        assert!((whole - 84510.5).abs() < 1.0, "{whole}");
    }

    #[test]
    fn netlist_has_each_resistor_once_and_two_dummies() {
        let r = project_row();
        let devices = r.devices();
        assert_eq!(devices.len(), r.resistors.len() + 2);
        let cx2 = devices.iter().find(|d| d.name == "XRCX2").unwrap();
        assert_eq!(cx2.terminals, ["IXB", "CCX2", "VSS"]);
        assert_eq!(cx2.params, [("w".to_string(), "0.5u".to_string()), ("l".to_string(), "20u".to_string())]);
        let dummies: Vec<(&str, &str)> =
            devices[r.resistors.len()..].iter().map(|d| (d.name.as_str(), d.model.as_str())).collect();
        assert_eq!(dummies, [("XRDUMMY_1", "rppd"), ("XRDUMMY_2", "rhigh")]);
        assert!(devices[r.resistors.len()..].iter().all(|d| d.terminals.iter().all(|t| t == "VSS")));
        assert_eq!(r.nets().last().unwrap(), "VSS");
        assert_eq!(r.nets().len(), 15);
    }

    #[test]
    fn geometry_for_the_router() {
        let r = project_row();
        let mut cell = Cell::new("row");
        let g = draw(&r, &mut cell).unwrap();
        cell.check_grid().unwrap();
        assert_eq!(g.terminals.len(), 2 * r.resistors.len());
        for t in &g.terminals {
            assert_eq!(t.metal, tech::METAL1);
            let (small, large) = (t.shape.width().min(t.shape.height()), t.shape.width().max(t.shape.height()));
            assert!(small >= tech::VIA_SIZE + 2 * tech::VIA1_IN_METAL1, "{t:?}");
            assert!(large >= tech::VIA_SIZE + 2 * tech::VIA_ENDCAP, "{t:?}");
        }
        assert_eq!(g.rails.len(), 1);
        assert_eq!(g.rails[0].0, "VSS");
        assert_eq!(g.tracks_over, Some((g.outline.y0, g.outline.y1)));
        assert_eq!(cell.bbox(&[]), Some(g.outline));
        // 22 rppd and 9 rhigh columns: 21 x 0.68 + 0.22 (one step) + 0.5 and 8 x 0.68 + 0.5, 1.32 um
        // between the groups and 0.2 um of implant at each end; 3.4 um bodies, 0.63 um of head and
        // implant at each end, then 0.31 um to the tie's pSD, 0.56 um tall
        assert_eq!((g.outline.width(), g.outline.height()), (22_160, 5_530));
    }

    #[test]
    fn gds_round_trip() {
        let r = project_row();
        let mut cell = Cell::new("row");
        draw(&r, &mut cell).unwrap();
        let path = std::env::temp_dir().join(format!("panloop-resistor-row-{}.gds", std::process::id()));
        crate::layout::write_gds(&cell, &[], path.to_str().unwrap()).unwrap();
        let lib = gds21::GdsLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(lib.structs.len(), 1);
        let bodies = lib.structs[0]
            .elems
            .iter()
            .filter(|e| matches!(e, gds21::GdsElement::GdsBoundary(b) if b.layer == tech::POLYRES.number))
            .count();
        // 21 rppd and 8 rhigh segments and the two dummies
        assert_eq!(bodies, 31);
    }
}

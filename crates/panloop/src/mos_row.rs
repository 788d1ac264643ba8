//! A row of sg13_hv devices of one kind, drawn as islands of shared diffusion with a dummy gate
//! at each end of the row and a body tie along it.
//!
//! An island holds devices of one finger width and length. Its fingers are dealt in mirrored
//! pairs about the island's centre, so matched devices are interdigitated, and each finger is
//! turned to share a column with its neighbour; where neither of its nets matches, the diffusion
//! breaks. Columns on the body net run down to the rail on Metal1; every other column and one
//! finger of each run of gates on one net is left to the router as a terminal.

use crate::geom::{bounding_box, Point, Rect};
use crate::layout::Cell;
use crate::mirror_pair::MosKind;
use crate::netlist::{hv_mos, Device};
use crate::npn_array::contact_row;
use crate::router::{RowGeometry, Terminal};
use crate::schematic::Mos;
use crate::tech;
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Debug, PartialEq)]
pub struct MosRow {
    pub cell: String,
    pub kind: MosKind,
    pub body: String,
    pub islands: Vec<Vec<Mos>>, // left to right
}

/// One finger as placed: its device, and the nets of its left and right columns.
#[derive(Clone, Debug, PartialEq)]
pub struct Finger {
    pub device: usize, // index into the island
    pub left: String,
    pub right: String,
    pub gate: String,
}

impl MosRow {
    pub fn check(&self) -> PanloopResult<()> {
        let fail = |m: String| Err(PanloopError::block(&self.cell, m));
        if self.islands.iter().all(|i| i.is_empty()) {
            return fail("the row holds no devices".into());
        }
        let mut names = std::collections::BTreeSet::new();
        for island in &self.islands {
            let Some(first) = island.first() else { return fail("an island holds no devices".into()) };
            for m in island {
                if !names.insert(m.name.as_str()) {
                    return fail(format!("device {} is placed twice", m.name));
                }
                if m.kind != self.kind {
                    return fail(format!("{} is no {} like its row", m.name, self.kind.model()));
                }
                if m.body != self.body {
                    return fail(format!("{} has its body on {}, the row's body is {}", m.name, m.body, self.body));
                }
                if m.fingers == 0 {
                    return fail(format!("{} has no fingers", m.name));
                }
                m.kind
                    .check_size(m.finger_width, m.length)
                    .map_err(|e| PanloopError::block(&self.cell, format!("{}: {e}", m.name)))?;
                if !tech::on_grid(m.finger_width) || !tech::on_grid(m.length) {
                    return fail(format!("{} is off the 5 nm grid", m.name));
                }
                if (m.finger_width, m.length) != (first.finger_width, first.length) {
                    return fail(format!(
                        "{} and {} share an island but not their finger width and length",
                        first.name, m.name
                    ));
                }
            }
        }
        Ok(())
    }

    /// Every device as in the schematic, then the two shorted dummies at the row ends.
    pub fn devices(&self) -> PanloopResult<Vec<Device>> {
        let model = self.kind.model();
        let mut devices: Vec<Device> = self.islands.iter().flatten().map(Mos::device).collect();
        let (left, right) = self.end_nets()?;
        for (k, (net, m)) in [left, right].into_iter().enumerate() {
            devices.push(hv_mos(&format!("DUMMY_{}", k + 1), model, &net, &net, &net, &self.body, m.0, m.1, 1));
        }
        Ok(devices)
    }

    /// Nets of the row's outer columns, with the finger size of their islands.
    fn end_nets(&self) -> PanloopResult<((String, (i32, i32)), (String, (i32, i32)))> {
        let islands: Vec<&Vec<Mos>> = self.islands.iter().filter(|i| !i.is_empty()).collect();
        let (Some(first), Some(last)) = (islands.first(), islands.last()) else {
            return Err(PanloopError::block(&self.cell, "the row holds no devices"));
        };
        let size = |i: &Vec<Mos>| (i[0].finger_width, i[0].length);
        let head = fingers(first);
        let tail = fingers(last);
        Ok(((head[0].left.clone(), size(first)), (tail[tail.len() - 1].right.clone(), size(last))))
    }

    /// Every net of the row, first use first, the body last.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for m in self.islands.iter().flatten() {
            for n in [&m.drain, &m.gate, &m.source] {
                if !nets.contains(n) && *n != self.body {
                    nets.push(n.clone());
                }
            }
        }
        nets.push(self.body.clone());
        nets
    }
}

/// Fingers of an island, dealt as finger pairs (two fingers of one device about a shared column)
/// in mirrored places about the island's centre, each device furthest behind its share first; an
/// odd finger goes to the centre.
pub fn order(island: &[Mos]) -> Vec<usize> {
    let total_pairs: usize = island.iter().map(|m| m.fingers / 2).sum();
    let mut places: Vec<Option<usize>> = vec![None; total_pairs];
    let mut left: Vec<usize> = island.iter().map(|m| m.fingers / 2).collect();
    for k in 0..total_pairs / 2 {
        let share = |d: usize| {
            let wanted = island[d].fingers / 2;
            (k + 1) as f64 * wanted as f64 / total_pairs as f64 - (wanted - left[d]) as f64 / 2.0
        };
        let pick =
            (0..island.len()).filter(|&d| left[d] >= 2).max_by(|&a, &b| share(a).total_cmp(&share(b)).then(b.cmp(&a)));
        let Some(d) = pick else { break };
        left[d] -= 2;
        places[k] = Some(d);
        places[total_pairs - 1 - k] = Some(d);
    }
    let mut rest = (0..island.len()).flat_map(|d| std::iter::repeat_n(d, left[d]));
    for p in places.iter_mut().filter(|p| p.is_none()) {
        *p = rest.next();
    }
    let pairs: Vec<usize> = places.into_iter().flatten().collect();
    let singles: Vec<usize> = (0..island.len()).filter(|&d| island[d].fingers % 2 == 1).collect();
    // an odd pair count leaves a pair at the centre, which flanks the single fingers
    let half = pairs.len() / 2;
    let centre = (pairs.len() % 2 == 1).then(|| pairs[half]);
    let mut out = Vec::new();
    for &d in &pairs[..half] {
        out.extend([d, d]);
    }
    out.extend(centre);
    out.extend(&singles);
    out.extend(centre);
    for &d in &pairs[half + centre.iter().count()..] {
        out.extend([d, d]);
    }
    out
}

/// The island's fingers, each turned to share its left column with the one before where it can.
/// Where the diffusion starts or breaks, the net that the next finger shares goes right, and
/// failing that the net that more devices of the island share goes left, so that the pair
/// after it can join on it.
pub fn fingers(island: &[Mos]) -> Vec<Finger> {
    let order = order(island);
    let used = |net: &String| island.iter().filter(|m| m.drain == *net || m.source == *net).count();
    let mut out: Vec<Finger> = Vec::new();
    for (k, &d) in order.iter().enumerate() {
        let m = &island[d];
        let previous = out.last().map(|f| f.right.clone());
        let next = order.get(k + 1).map(|&n| &island[n]);
        let shares_next = |net: &String| next.is_some_and(|n| *net == n.drain || *net == n.source);
        let (left, right) = match previous {
            Some(p) if p == m.source => (m.source.clone(), m.drain.clone()),
            Some(p) if p == m.drain => (m.drain.clone(), m.source.clone()),
            _ if shares_next(&m.source) && !shares_next(&m.drain) => (m.drain.clone(), m.source.clone()),
            _ if shares_next(&m.drain) && !shares_next(&m.source) => (m.source.clone(), m.drain.clone()),
            _ if used(&m.drain) > used(&m.source) => (m.drain.clone(), m.source.clone()),
            _ => (m.source.clone(), m.drain.clone()),
        };
        out.push(Finger { device: d, left, right, gate: m.gate.clone() });
    }
    out
}

// ROW DIMENSIONS
const COLUMN_WIDTH: i32 = tech::VIA_SIZE + 2 * tech::VIA1_IN_METAL1;
const OUTER_DIFFUSION: i32 = tech::CONT_IN_ACTIV + tech::CONT_SIZE / 2; // Activ edge to the outer column centre
const STRAP_HEIGHT: i32 = 2 * tech::CONT_IN_POLY + tech::CONT_SIZE;
const BREAK: i32 = 300; // Activ to Activ where the diffusion breaks, over Act.b
const BAR_MIN_LENGTH: i32 = 350; // M1.d over a bar 0.26 um high
const COLUMN_MIN_LENGTH: i32 = 430 + tech::GRID; // M1.d over a column 0.21 um wide
const TIE_HEIGHT: i32 = 360;
const TIE_GAP: i32 = 250;
const BODY_TIE_PSD: i32 = 100;

/// A diffusion column: its centre and its net.
struct Column {
    x: i32,
    net: String,
}

pub fn draw(row: &MosRow, cell: &mut Cell) -> PanloopResult<RowGeometry> {
    row.check()?;
    let fail = |m: &str| PanloopError::block(&row.cell, m);
    let islands: Vec<&Vec<Mos>> = row.islands.iter().filter(|i| !i.is_empty()).collect();
    let mut terminals = Vec::new();
    let mut pieces: Vec<Rect> = Vec::new(); // Activ pieces
    let mut columns: Vec<Column> = Vec::new();
    let lowest = -tech::POLY_CONT_TO_ACTIV - tech::CONT_SIZE - tech::CONT_ENDCAP; // under the dummy gate pads
    let mut top = 0;
    let mut x = 0;

    for (i, island) in islands.iter().enumerate() {
        let (w, l) = (island[0].finger_width, island[0].length);
        let pitch = l + 2 * tech::CONT_TO_GATE + tech::CONT_SIZE;
        let mut list = fingers(island);
        let first_island = i == 0;
        let last_island = i == islands.len() - 1;
        // a dummy finger at each row end, shorted to its neighbouring column
        if first_island {
            let net = list[0].left.clone();
            list.insert(0, Finger { device: usize::MAX, left: net.clone(), right: net.clone(), gate: net });
        }
        if last_island {
            let net = list[list.len() - 1].right.clone();
            list.push(Finger { device: usize::MAX, left: net.clone(), right: net.clone(), gate: net });
        }

        // COLUMNS AND GATES, breaking the diffusion where two fingers share no net
        let start = columns.len();
        let piece_first = pieces.len();
        let mut gates: Vec<(i32, &Finger)> = Vec::new();
        let mut piece_start = x;
        for (k, f) in list.iter().enumerate() {
            let joined = k > 0 && list[k - 1].right == f.left;
            if k == 0 || !joined {
                if k > 0 {
                    let end = columns[columns.len() - 1].x + OUTER_DIFFUSION;
                    pieces.push(Rect::new(piece_start, 0, end, w));
                    x = end + BREAK;
                    piece_start = x;
                }
                columns.push(Column { x: x + OUTER_DIFFUSION, net: f.left.clone() });
            }
            let column_x = columns[columns.len() - 1].x;
            let gate_x = column_x + tech::CONT_SIZE / 2 + tech::CONT_TO_GATE;
            gates.push((gate_x, f));
            columns.push(Column { x: column_x + pitch, net: f.right.clone() });
        }
        let end = columns[columns.len() - 1].x + OUTER_DIFFUSION;
        pieces.push(Rect::new(piece_start, 0, end, w));
        x = end + BREAK;
        for p in &pieces[piece_first..] {
            cell.add(tech::ACTIV, *p);
        }

        // CONTACT COLUMNS
        let contacts = (w - 2 * tech::CONT_IN_ACTIV + tech::CONT_SPACE) / (tech::CONT_SIZE + tech::CONT_SPACE);
        let stack = contacts * tech::CONT_SIZE + (contacts - 1) * tech::CONT_SPACE;
        let first = tech::snap((w - stack) / 2);
        let column_top = first + stack + tech::CONT_ENDCAP;
        // narrow columns grow down to M1.d
        let strip_y0 = (first - tech::CONT_ENDCAP).min(column_top - tech::snap(COLUMN_MIN_LENGTH));
        for c in &columns[start..] {
            for k in 0..contacts {
                let y = first + k * (tech::CONT_SIZE + tech::CONT_SPACE);
                cell.add(
                    tech::CONT,
                    Rect::new(c.x - tech::CONT_SIZE / 2, y, c.x + tech::CONT_SIZE / 2, y + tech::CONT_SIZE),
                );
            }
            let strip = Rect::new(c.x - COLUMN_WIDTH / 2, strip_y0, c.x + COLUMN_WIDTH / 2, column_top);
            if c.net == row.body {
                cell.add(tech::METAL1, Rect::new(strip.x0, lowest - TIE_GAP, strip.x1, strip.y1));
            } else {
                cell.add(tech::METAL1, strip);
                terminals.push(Terminal::new(&c.net, tech::METAL1, strip));
            }
        }

        // GATES: one poly strap and Metal1 bar a run of fingers on one gate net
        let strap_y0 = w + tech::GATE_ENDCAP;
        let strap_centre = strap_y0 + STRAP_HEIGHT / 2;
        let bar_half = tech::CONT_SIZE / 2 + tech::CONT_ENDCAP;
        let mut k = 0;
        while k < gates.len() {
            let (gx, f) = gates[k];
            if f.device == usize::MAX {
                // DUMMY GATE, contacted below the row and strapped to the columns on both sides
                let left = columns[start..].iter().rev().find(|c| c.x < gx).map_or(gx, |c| c.x);
                let right = columns[start..].iter().find(|c| c.x > gx).map_or(gx, |c| c.x);
                let pad_y1 = -tech::POLY_CONT_TO_ACTIV;
                let pad_y0 = pad_y1 - tech::CONT_SIZE;
                cell.add(tech::GATPOLY, Rect::new(gx, pad_y0 - tech::CONT_IN_POLY, gx + l, w + tech::GATE_ENDCAP));
                cell.add(
                    tech::CONT,
                    Rect::centred(Point::new(gx + l / 2, (pad_y0 + pad_y1) / 2), tech::CONT_SIZE, tech::CONT_SIZE),
                );
                let strap = Rect::new(
                    left - COLUMN_WIDTH / 2,
                    pad_y0 - tech::CONT_ENDCAP,
                    right + COLUMN_WIDTH / 2,
                    pad_y1 + tech::CONT_ENDCAP,
                );
                cell.add(tech::METAL1, strap);
                for x in [left, right] {
                    cell.add(
                        tech::METAL1,
                        Rect::new(x - COLUMN_WIDTH / 2, strap.y0, x + COLUMN_WIDTH / 2, strip_y0 + tech::CONT_ENDCAP),
                    );
                }
                k += 1;
                continue;
            }
            let mut end = k;
            while end + 1 < gates.len()
                && gates[end + 1].1.device != usize::MAX
                && gates[end + 1].1.gate == f.gate
                && columns_between_joined(&columns[start..], gates[end].0, gates[end + 1].0)
            {
                end += 1;
            }
            let (x0, x1) = (gates[k].0, gates[end].0 + l);
            cell.add(tech::GATPOLY, Rect::new(x0, strap_y0, x1, strap_y0 + STRAP_HEIGHT));
            for &(gx, _) in &gates[k..=end] {
                cell.add(tech::GATPOLY, Rect::new(gx, -tech::GATE_ENDCAP, gx + l, strap_y0));
                cell.add(
                    tech::CONT,
                    Rect::centred(Point::new(gx + l / 2, strap_centre), tech::CONT_SIZE, tech::CONT_SIZE),
                );
            }
            // the bar keeps the Via1 endcap past every finger, so the via may sit on any of them
            let reach = tech::VIA_SIZE / 2 + tech::VIA_ENDCAP;
            let (c0, c1) = (x0 + l / 2 - reach, x1 - l / 2 + reach);
            let grow = ((BAR_MIN_LENGTH - (c1 - c0)).max(0) + tech::GRID) / 2 / tech::GRID * tech::GRID;
            let bar = Rect::new(c0 - grow, strap_centre - bar_half, c1 + grow, strap_centre + bar_half);
            cell.add(tech::METAL1, bar);
            if strap_centre - bar_half - column_top < tech::METAL1_SPACE {
                return Err(fail("gate bar too close to the source and drain columns"));
            }
            let middle = gates[(k + end) / 2].0 + l / 2;
            let pad = Rect::new(
                middle - tech::VIA_SIZE / 2 - tech::VIA_ENDCAP,
                bar.y0,
                middle + tech::VIA_SIZE / 2 + tech::VIA_ENDCAP,
                bar.y1,
            );
            if f.gate == row.body {
                return Err(PanloopError::block(
                    &row.cell,
                    format!("a gate of {} sits on the body net", island[f.device].name),
                ));
            }
            terminals.push(Terminal::new(&f.gate, tech::METAL1, pad));
            top = top.max(bar.y1);
            k = end + 1;
        }
    }

    // BODY TIE
    let active = bounding_box(pieces.iter()).ok_or_else(|| fail("the row holds no devices"))?;
    let tie_y1 = tech::snap(lowest - TIE_GAP);
    let tie = Rect::new(active.x0, tie_y1 - TIE_HEIGHT, active.x1, tie_y1);
    cell.add(tech::ACTIV, tie);
    contact_row(cell, tie);
    cell.add(tech::METAL1, tie);
    cell.label(tech::METAL1, &row.body, tie.centre());

    // IMPLANTS AND WELLS
    let device_and_tie = active.union(&tie);
    match row.kind {
        MosKind::Nmos => {
            let psd = tie.grow(BODY_TIE_PSD);
            if active.y0 - psd.y1 < tech::PSD_TO_NFET_GATE {
                return Err(fail("body tie pSD too close to the gates"));
            }
            cell.add(tech::PSD, psd);
        }
        MosKind::Pmos => {
            for p in &pieces {
                let psd = p.grow(tech::PSD_OVER_PFET_GATE);
                if psd.y0 <= tie.y1 {
                    return Err(fail("device pSD reaches the n+ body tie"));
                }
            }
            cell.add(tech::PSD, active.grow(tech::PSD_OVER_PFET_GATE));
            cell.add(
                tech::NWELL,
                device_and_tie.union(&Rect::new(active.x0, 0, active.x1, top)).grow(tech::NWELL_OVER_ACTIV),
            );
        }
    }
    let poly = bounding_box(cell.rects(tech::GATPOLY).iter()).unwrap_or(active);
    cell.add(tech::THICKGATEOX, device_and_tie.union(&poly).grow(tech::TGO_OVER_GATE));

    let outline = cell.bbox(&[]).unwrap_or(active);
    Ok(RowGeometry { outline, terminals, rails: vec![(row.body.clone(), tie)], tracks_over: Some((tie.y0, top)) })
}

/// Two neighbouring gates sit on one piece of diffusion when a single column lies between them.
fn columns_between_joined(columns: &[Column], a: i32, b: i32) -> bool {
    columns.iter().filter(|c| c.x > a && c.x < b).count() == 1
}

//! Matched pair of sg13_hv MOS devices with a common gate and source, interdigitated in
//! finger pairs (ABBA), with a dummy gate at each end of the row and a body tie beneath it.
//!
//! Each finger pair shares its drain column, and every source column is shared by both
//! neighbours, so the row reads S gA DA gA S gB DB gB S ... Source and drain columns run down
//! on Metal1 to one Metal2 track a net under the row; the gate fingers join a poly strap above it.

use std::collections::BTreeMap;

use crate::geom::{bounding_box, Point, Rect};
use crate::layout::Cell;
use crate::netlist::{hv_mos, Device};
use crate::npn_array::contact_row;
use crate::tech;
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn from_model(model: &str) -> Option<MosKind> {
        match model {
            "sg13_hv_nmos" => Some(MosKind::Nmos),
            "sg13_hv_pmos" => Some(MosKind::Pmos),
            _ => None,
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nmos => "sg13_hv_nmos",
            MosKind::Pmos => "sg13_hv_pmos",
        }
    }

    pub fn min_length(self) -> i32 {
        match self {
            MosKind::Nmos => tech::HV_NMOS_MIN_LENGTH,
            MosKind::Pmos => tech::HV_PMOS_MIN_LENGTH,
        }
    }

    /// The kit's smallest finger width and gate length for this device.
    pub fn check_size(self, finger_width: i32, length: i32) -> Result<(), String> {
        if finger_width < tech::HV_MIN_WIDTH {
            return Err(format!(
                "finger width {finger_width} nm is under the {} minimum of {} nm",
                self.model(),
                tech::HV_MIN_WIDTH
            ));
        }
        if length < self.min_length() {
            return Err(format!(
                "gate length {length} nm is under the {} minimum of {} nm",
                self.model(),
                self.min_length()
            ));
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct MirrorPair {
    pub cell: String,
    pub kind: MosKind,
    pub finger_width: i32, // nm
    pub length: i32,       // nm
    pub fingers: usize,    // per device
    pub drain_a: String,
    pub drain_b: String,
    pub gate: String,
    pub source: String,
    pub body: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    A,
    B,
}

impl MirrorPair {
    /// The kit's limits and the pair's own: whole finger pairs in a common-centroid order.
    pub fn check(&self) -> PanloopResult<()> {
        let fail = |m: String| Err(PanloopError::block(&self.cell, m));
        self.kind.check_size(self.finger_width, self.length).map_err(|m| PanloopError::block(&self.cell, m))?;
        if !tech::on_grid(self.finger_width) || !tech::on_grid(self.length) {
            return fail("finger width and gate length must lie on the 5 nm grid".into());
        }
        if self.fingers == 0 || self.fingers % 4 != 0 {
            return fail(format!(
                "{} fingers a device cannot be placed as ABBA finger pairs; use a multiple of 4",
                self.fingers
            ));
        }
        let nets = [&self.drain_a, &self.drain_b, &self.gate, &self.source, &self.body];
        for (i, a) in nets.iter().enumerate() {
            if nets[i + 1..].contains(a) {
                return fail(format!("net {a} is given to two terminals of the pair"));
            }
        }
        Ok(())
    }

    pub fn nets(&self) -> Vec<String> {
        [&self.drain_a, &self.drain_b, &self.gate, &self.source, &self.body].iter().map(|s| s.to_string()).collect()
    }

    /// Order of the finger pairs along the row: ABBA repeated.
    pub fn pattern(&self) -> Vec<Side> {
        (0..self.fingers).map(|i| if i % 4 == 0 || i % 4 == 3 { Side::A } else { Side::B }).collect()
    }

    /// Two devices, then one shorted dummy a row end, each dummy gate tied to the source.
    pub fn devices(&self) -> Vec<Device> {
        let model = self.kind.model();
        let width = self.finger_width * self.fingers as i32;
        let mut devices = vec![
            hv_mos("A", model, &self.drain_a, &self.gate, &self.source, &self.body, width, self.length, self.fingers),
            hv_mos("B", model, &self.drain_b, &self.gate, &self.source, &self.body, width, self.length, self.fingers),
        ];
        for k in 1..=2 {
            let s = &self.source;
            devices.push(hv_mos(&format!("DUMMY_{k}"), model, s, s, s, &self.body, self.finger_width, self.length, 1));
        }
        devices
    }

    fn drain_of(&self, side: Side) -> &String {
        match side {
            Side::A => &self.drain_a,
            Side::B => &self.drain_b,
        }
    }
}

// ROW DIMENSIONS
const COLUMN_WIDTH: i32 = tech::VIA_SIZE + 2 * tech::VIA1_IN_METAL1; // Metal1 over a contact column
const OUTER_DIFFUSION: i32 = tech::CONT_IN_ACTIV + tech::CONT_SIZE / 2; // Activ edge to the outer column centre
const STRAP_HEIGHT: i32 = 2 * tech::CONT_IN_POLY + tech::CONT_SIZE;
const TRACK_WIDTH: i32 = 300;
const TRACK_PITCH: i32 = TRACK_WIDTH + tech::METAL2_SPACE_WIDE;
const FIRST_TRACK_TOP: i32 = -400; // below the dummy gate contacts
const TIE_HEIGHT: i32 = 360;
const TIE_GAP: i32 = 250; // Metal1 column end to the body rail
const BODY_TIE_PSD: i32 = 100; // pSD beyond the nmos body tie

/// What the pair leaves for the level above: its outline and one Metal2 track a signal net
/// (gate, source and both drains), with the body rail on Metal1.
#[derive(Clone, Debug)]
pub struct PairGeometry {
    pub outline: Rect,
    pub tracks: BTreeMap<String, Rect>,
    pub rail: Rect,
}

pub fn draw(pair: &MirrorPair, cell: &mut Cell) -> PanloopResult<PairGeometry> {
    pair.check()?;
    let w = pair.finger_width;
    let l = pair.length;
    let pitch = l + 2 * tech::CONT_TO_GATE + tech::CONT_SIZE;
    let gates = 2 * pair.fingers + 2;
    let column_x = |j: usize| OUTER_DIFFUSION + j as i32 * pitch;
    let gate_x = |i: usize| column_x(i) + tech::CONT_SIZE / 2 + tech::CONT_TO_GATE;
    let active = Rect::new(0, 0, column_x(gates) + OUTER_DIFFUSION, w);
    cell.add(tech::ACTIV, active);

    // column nets: outer columns and every odd column are source, even columns drains
    let pattern = pair.pattern();
    let column_net = |j: usize| -> &String {
        if j == 0 || j == gates || j % 2 == 1 {
            &pair.source
        } else {
            pair.drain_of(pattern[j / 2 - 1])
        }
    };
    // the source track runs between the drain tracks to keep DA and DB apart
    let track_nets = [&pair.drain_a, &pair.source, &pair.drain_b];
    let track_y = |net: &String| -> i32 {
        let k = track_nets.iter().position(|n| *n == net).unwrap_or(0) as i32;
        FIRST_TRACK_TOP - k * TRACK_PITCH - TRACK_WIDTH / 2
    };

    // SOURCE AND DRAIN COLUMNS
    let contacts = (w - 2 * tech::CONT_IN_ACTIV + tech::CONT_SPACE) / (tech::CONT_SIZE + tech::CONT_SPACE);
    let stack = contacts * tech::CONT_SIZE + (contacts - 1) * tech::CONT_SPACE;
    let first = tech::snap((w - stack) / 2);
    let column_top = first + stack + tech::CONT_ENDCAP;
    let mut lowest = 0;
    for j in 0..=gates {
        let x = column_x(j);
        for k in 0..contacts {
            let y = first + k * (tech::CONT_SIZE + tech::CONT_SPACE);
            cell.add(tech::CONT, Rect::new(x - tech::CONT_SIZE / 2, y, x + tech::CONT_SIZE / 2, y + tech::CONT_SIZE));
        }
        let via_y = track_y(column_net(j));
        let bottom = via_y - tech::VIA_SIZE / 2 - tech::VIA_ENDCAP;
        lowest = lowest.min(bottom);
        cell.add(tech::METAL1, Rect::new(x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, column_top));
        cell.add(tech::VIA1, Rect::centred(Point::new(x, via_y), tech::VIA_SIZE, tech::VIA_SIZE));
    }

    // GATES
    let strap_y0 = w + tech::GATE_ENDCAP;
    let strap = Rect::new(gate_x(1), strap_y0, gate_x(gates - 2) + l, strap_y0 + STRAP_HEIGHT);
    cell.add(tech::GATPOLY, strap);
    let strap_centre = strap.centre().y;
    let gate_bar_half = tech::VIA_SIZE / 2 + tech::VIA_ENDCAP;
    for i in 1..gates - 1 {
        cell.add(tech::GATPOLY, Rect::new(gate_x(i), -tech::GATE_ENDCAP, gate_x(i) + l, strap_y0));
        let centre = Point::new(gate_x(i) + l / 2, strap_centre);
        cell.add(tech::CONT, Rect::centred(centre, tech::CONT_SIZE, tech::CONT_SIZE));
        cell.add(tech::VIA1, Rect::centred(centre, tech::VIA_SIZE, tech::VIA_SIZE));
    }
    let bar_x0 = gate_x(1) + l / 2 - gate_bar_half;
    let bar_x1 = gate_x(gates - 2) + l / 2 + gate_bar_half;
    let bar_half = tech::CONT_SIZE / 2 + tech::CONT_ENDCAP;
    cell.add(tech::METAL1, Rect::new(bar_x0, strap_centre - bar_half, bar_x1, strap_centre + bar_half));
    if strap_centre - bar_half - column_top < tech::METAL1_SPACE {
        return Err(PanloopError::block(&pair.cell, "gate bar too close to the source and drain columns"));
    }

    // DUMMY GATES
    // Each dummy is contacted below the row and strapped to the source columns on both sides,
    // so it is off and its drain and source are one net.
    let pad_y1 = -tech::POLY_CONT_TO_ACTIV;
    let pad_y0 = pad_y1 - tech::CONT_SIZE;
    for (i, left, right) in [(0, 0, 1), (gates - 1, gates - 1, gates)] {
        let x = gate_x(i);
        cell.add(tech::GATPOLY, Rect::new(x, pad_y0 - tech::CONT_IN_POLY, x + l, w + tech::GATE_ENDCAP));
        let centre = Point::new(x + l / 2, (pad_y0 + pad_y1) / 2);
        cell.add(tech::CONT, Rect::centred(centre, tech::CONT_SIZE, tech::CONT_SIZE));
        cell.add(
            tech::METAL1,
            Rect::new(
                column_x(left) - COLUMN_WIDTH / 2,
                pad_y0 - tech::CONT_ENDCAP,
                column_x(right) + COLUMN_WIDTH / 2,
                pad_y1 + tech::CONT_ENDCAP,
            ),
        );
    }
    if track_y(track_nets[0]) + TRACK_WIDTH / 2 > pad_y0 - tech::CONT_ENDCAP {
        return Err(PanloopError::block(&pair.cell, "first track overlaps the dummy gate contacts"));
    }

    // TRACKS
    let mut tracks = BTreeMap::new();
    for net in track_nets {
        let y = track_y(net);
        let rect = Rect::new(active.x0, y - TRACK_WIDTH / 2, active.x1, y + TRACK_WIDTH / 2);
        cell.add(tech::METAL2, rect);
        cell.label(tech::METAL2, net, rect.centre());
        tracks.insert(net.clone(), rect);
    }
    let gate_track = Rect::new(active.x0, strap.y0, active.x1, strap.y1);
    cell.add(tech::METAL2, gate_track);
    cell.label(tech::METAL2, &pair.gate, gate_track.centre());
    tracks.insert(pair.gate.clone(), gate_track);

    // BODY TIE
    let tie_y1 = tech::snap(lowest - TIE_GAP);
    let tie = Rect::new(active.x0, tie_y1 - TIE_HEIGHT, active.x1, tie_y1);
    cell.add(tech::ACTIV, tie);
    contact_row(cell, tie);
    cell.add(tech::METAL1, tie);
    cell.label(tech::METAL1, &pair.body, tie.centre());

    // IMPLANTS AND WELLS
    let device_and_tie = active.union(&tie);
    match pair.kind {
        MosKind::Nmos => {
            let psd = tie.grow(BODY_TIE_PSD);
            if active.y0 - psd.y1 < tech::PSD_TO_NFET_GATE {
                return Err(PanloopError::block(&pair.cell, "body tie pSD too close to the gates"));
            }
            cell.add(tech::PSD, psd);
        }
        MosKind::Pmos => {
            let psd = active.grow(tech::PSD_OVER_PFET_GATE);
            if psd.y0 <= tie.y1 {
                return Err(PanloopError::block(&pair.cell, "device pSD reaches the n+ body tie"));
            }
            cell.add(tech::PSD, psd);
            cell.add(tech::NWELL, device_and_tie.grow(tech::NWELL_OVER_ACTIV));
        }
    }
    let poly = bounding_box(cell.rects(tech::GATPOLY).iter()).unwrap_or(active);
    cell.add(tech::THICKGATEOX, device_and_tie.union(&poly).grow(tech::TGO_OVER_GATE));

    let outline = cell.bbox(&[]).unwrap_or(active);
    Ok(PairGeometry { outline, tracks, rail: tie })
}

#[cfg(test)]
pub(crate) fn test_pair(kind: MosKind) -> MirrorPair {
    MirrorPair {
        cell: "pair".into(),
        kind,
        finger_width: 2000,
        length: 1000,
        fingers: 4,
        drain_a: "DA".into(),
        drain_b: "DB".into(),
        gate: "G".into(),
        source: "S".into(),
        body: if kind == MosKind::Nmos { "VSS".into() } else { "VDD".into() },
    }
}

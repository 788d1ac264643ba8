//! Hand-described blocks: a TOML description turned into netlist, GDS and LEF.

use std::collections::{BTreeMap, BTreeSet};

use serde::Deserialize;

use crate::geom::{bounding_box, Rect};
use crate::guard_ring;
use crate::kit::{KitNpn, Ties};
use crate::layout::{self, Cell};
use crate::lef::{self, PinShape};
use crate::mim::{self, MimCell};
use crate::mirror_pair::{self, MirrorPair, MosKind};
use crate::mos_row::{self, MosRow};
use crate::netlist::{npn13g2, Device, Subckt};
use crate::npn_array::{self, ArraySpec, Group, Junction, Placement, Slot};
use crate::resistor_row::{self, ResistorRow};
use crate::router::{self, RowGeometry};
use crate::schematic::{ArrayInstance, Capacitor, Mos, Resistor, ResistorKind, Schematic};
use crate::tech::{self, Layer};
use crate::trim::{self, TrimSpec};
use crate::wiring::{Network, Values, Wiring};
use crate::{PanloopError, PanloopResult};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BlockFile {
    cell: String,
    ports: Vec<String>,
    ground: Option<String>,
    array: Option<ArrayFile>,
    #[serde(default)]
    junction: Vec<JunctionFile>,
    mirror: Option<MirrorFile>,
    #[serde(default)]
    mos: Vec<MosFile>,
    #[serde(default)]
    resistor: Vec<ResistorFile>,
    #[serde(default)]
    capacitor: Vec<CapacitorFile>,
    trim: Option<TrimFile>,
    #[serde(default)]
    spare_ports: Vec<String>,
    junction_array: Option<String>, // block beside this one that draws every junction
    layout: Option<LayoutFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct LayoutFile {
    band: f64, // um, the width every row must fit in
    #[serde(default)]
    row: Vec<RowFile>,
    mim: Option<String>, // cell of every capacitor
    resistors: Option<ResistorRowFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorRowFile {
    name: String,
    segment: f64, // um, the longest body
    order: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RowFile {
    name: String,
    islands: Vec<Vec<String>>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayFile {
    rows: Option<usize>, // one group of every junction
    columns: usize,
    ties: String,
    #[serde(default)]
    group: Vec<GroupFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct GroupFile {
    name: String,
    rows: usize,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct JunctionFile {
    name: String,
    units: usize,
    collector: String,
    base: String,
    emitter: String,
    group: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MirrorFile {
    model: String,
    finger_width: f64, // um
    length: f64,       // um
    fingers: usize,
    drain_a: String,
    drain_b: String,
    gate: String,
    source: String,
    body: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MosFile {
    name: String,
    model: String,
    drain: String,
    gate: String,
    source: String,
    body: String,
    finger_width: f64, // um
    length: f64,       // um
    #[serde(default = "one")]
    fingers: usize,
}

fn one() -> usize {
    1
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorFile {
    name: String,
    model: String,
    a: String,
    b: String,
    body: String,
    width: f64,  // um
    length: f64, // um
    #[serde(default = "one")]
    segments: usize,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CapacitorFile {
    name: String,
    plus: String,
    minus: String,
    width: f64,  // um
    length: f64, // um
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TrimFile {
    bits: usize,
    step: f64,
    core_units: usize,
    high: String,
    low: String,
    bias: String,
    supply: String,
    code: String,
    off: String,
    rt_width: f64,  // um
    rt_length: f64, // um
}

#[derive(Clone, Debug)]
pub enum Content {
    NpnArray(ArraySpec),
    MirrorPair(MirrorPair),
    Schematic(Schematic),
}

#[derive(Clone, Debug)]
pub struct Block {
    pub source: String,
    pub cell: String,
    pub ports: Vec<String>,
    pub content: Content,
    pub parts: Parts,
}

/// The test cells a schematic is drawn in before it is assembled whole.
#[derive(Clone, Debug, Default)]
pub struct Parts {
    pub band: i32, // nm
    pub rows: Vec<MosRow>,
    pub mim: Option<MimCell>,
    pub resistors: Option<ResistorRow>,
}

fn junctions(described: Vec<JunctionFile>) -> Vec<Junction> {
    described
        .into_iter()
        .map(|j| Junction { name: j.name, units: j.units, collector: j.collector, base: j.base, emitter: j.emitter })
        .collect()
}

/// Groups from `[[array.group]]` and each junction's `group`, or one group from `rows`.
fn groups(array: &ArrayFile, described: &[JunctionFile], source: &str) -> PanloopResult<Vec<Group>> {
    let fail = |m: String| Err(PanloopError::io(source, m));
    match (array.rows, array.group.is_empty()) {
        (Some(rows), true) => {
            if let Some(j) = described.iter().find(|j| j.group.is_some()) {
                return fail(format!("junction {} names a group, and the array lists none", j.name));
            }
            Ok(vec![Group { name: "array".into(), rows, members: (0..described.len()).collect() }])
        }
        (None, false) => {
            let mut out: Vec<Group> =
                array.group.iter().map(|g| Group { name: g.name.clone(), rows: g.rows, members: Vec::new() }).collect();
            for (k, j) in described.iter().enumerate() {
                let Some(name) = &j.group else { return fail(format!("junction {} names no group", j.name)) };
                let Some(g) = out.iter_mut().find(|g| &g.name == name) else {
                    return fail(format!("junction {} names group {name}, which the array does not list", j.name));
                };
                g.members.push(k);
            }
            if let Some(g) = out.iter().find(|g| g.members.is_empty()) {
                return fail(format!("group {} holds no junction", g.name));
            }
            Ok(out)
        }
        _ => fail("an array gives either rows or its [[array.group]] list".into()),
    }
}

/// The MOS rows of a schematic: every MOS device in exactly one island of one row.
fn rows(described: &[RowFile], mos: &[Mos], source: &str) -> PanloopResult<Vec<MosRow>> {
    let fail = |m: String| Err(PanloopError::io(source, m));
    let mut placed: BTreeSet<&str> = BTreeSet::new();
    let mut out = Vec::new();
    for r in described {
        let mut islands = Vec::new();
        for names in &r.islands {
            let mut island = Vec::new();
            for name in names {
                let Some(m) = mos.iter().find(|m| &m.name == name) else {
                    return fail(format!("row {} places {name}, which is no MOS device of the schematic", r.name));
                };
                if !placed.insert(name.as_str()) {
                    return fail(format!("{name} is placed in two rows or twice"));
                }
                island.push(m.clone());
            }
            islands.push(island);
        }
        let Some(first) = islands.iter().flatten().next() else {
            return fail(format!("row {} places no device", r.name));
        };
        let row = MosRow { cell: r.name.clone(), kind: first.kind, body: first.body.clone(), islands };
        row.check()?;
        out.push(row);
    }
    if let Some(m) = mos.iter().find(|m| !described.is_empty() && !placed.contains(m.name.as_str())) {
        return fail(format!("{} is placed in no row", m.name));
    }
    Ok(out)
}

/// The resistor row: every resistor once, in the order given, drawn in the segments the schematic gives it.
fn resistor_row(
    described: &ResistorRowFile,
    resistors: &[Resistor],
    body: &str,
    source: &str,
) -> PanloopResult<ResistorRow> {
    let fail = |m: String| Err(PanloopError::io(source, m));
    let mut ordered = Vec::new();
    for name in &described.order {
        let Some(r) = resistors.iter().find(|r| &r.name == name) else {
            return fail(format!(
                "resistor row {} places {name}, which is no resistor of the schematic",
                described.name
            ));
        };
        if ordered.iter().any(|o: &Resistor| &o.name == name) {
            return fail(format!("resistor {name} is placed twice"));
        }
        ordered.push(r.clone());
    }
    if let Some(r) = resistors.iter().find(|r| !described.order.contains(&r.name)) {
        return fail(format!("resistor {} is placed in no row", r.name));
    }
    let row = ResistorRow {
        cell: described.name.clone(),
        resistors: ordered,
        segment_length: nanometres(described.segment, "segment", source)?,
        body: body.to_string(),
    };
    row.check()?;
    for r in &row.resistors {
        let (drawn, _) = resistor_row::segments_of(r.length, row.segment_length);
        if drawn != r.segments.max(1) {
            return fail(format!(
                "resistor {} is drawn in {drawn} segments of at most {} um, the schematic gives it {}",
                r.name,
                described.segment,
                r.segments.max(1)
            ));
        }
    }
    Ok(row)
}

/// um from a description to nm; the value must fall on the 5 nm grid.
fn nanometres(um: f64, what: &str, source: &str) -> PanloopResult<i32> {
    let nm = (um * 1000.0).round();
    if (um * 1000.0 - nm).abs() > 1e-6 || !(0.0..1e6).contains(&nm) || !tech::on_grid(nm as i32) {
        return Err(PanloopError::io(source, format!("{what} = {um} um is not a length on the 5 nm grid")));
    }
    Ok(nm as i32)
}

impl Block {
    pub fn parse(text: &str, source: &str) -> PanloopResult<Block> {
        let file: BlockFile =
            toml::from_str(text).map_err(|e| PanloopError::io(source, format!("not a block description: {e}")))?;
        let fail = |m: &str| Err(PanloopError::io(source, m.to_string()));
        let devices =
            !(file.mos.is_empty() && file.resistor.is_empty() && file.capacitor.is_empty()) || file.trim.is_some();
        if (file.array.is_some() || file.mirror.is_some())
            && (devices || !file.spare_ports.is_empty() || file.junction_array.is_some())
        {
            return fail("a block with [array] or [mirror] lists no other devices, no trim, no spare ports and no junction_array");
        }
        let mut parts = Parts::default();
        if file.layout.is_some() && (file.array.is_some() || file.mirror.is_some()) {
            return fail("only a schematic is drawn in [layout] rows");
        }
        let content = match (file.array, file.mirror) {
            (None, None) => {
                let Some(ground) = file.ground else {
                    return fail("a schematic needs a ground net for the HBT substrate");
                };
                if !devices {
                    return fail("a block holds [array], [mirror] or a list of devices");
                }
                if let Some(j) = file.junction.iter().find(|j| j.group.is_some()) {
                    return fail(&format!("junction {} names a group, and only an [array] has groups", j.name));
                }
                let size = |um: f64, what: &str, name: &str| nanometres(um, &format!("{name} {what}"), source);
                let mut mos = Vec::new();
                for m in file.mos {
                    let Some(kind) = MosKind::from_model(&m.model) else {
                        return fail(&format!("{}: {} is not an sg13_hv MOS model", m.name, m.model));
                    };
                    mos.push(Mos {
                        kind,
                        finger_width: size(m.finger_width, "finger_width", &m.name)?,
                        length: size(m.length, "length", &m.name)?,
                        fingers: m.fingers,
                        name: m.name,
                        drain: m.drain,
                        gate: m.gate,
                        source: m.source,
                        body: m.body,
                    });
                }
                let mut resistors = Vec::new();
                for r in file.resistor {
                    let Some(kind) = ResistorKind::from_model(&r.model) else {
                        return fail(&format!("{}: {} is not rppd or rhigh", r.name, r.model));
                    };
                    resistors.push(Resistor {
                        kind,
                        width: size(r.width, "width", &r.name)?,
                        length: size(r.length, "length", &r.name)?,
                        segments: r.segments,
                        name: r.name,
                        a: r.a,
                        b: r.b,
                        body: r.body,
                    });
                }
                let mut capacitors = Vec::new();
                for c in file.capacitor {
                    capacitors.push(Capacitor {
                        width: size(c.width, "width", &c.name)?,
                        length: size(c.length, "length", &c.name)?,
                        name: c.name,
                        plus: c.plus,
                        minus: c.minus,
                    });
                }
                let array = match &file.junction_array {
                    None => None,
                    Some(name) => {
                        if !file.junction.is_empty() {
                            return fail("a block with a junction_array lists no junctions of its own");
                        }
                        let path = std::path::Path::new(source).with_file_name(format!("{name}.toml"));
                        let drawn = Block::load(&path.to_string_lossy())?;
                        let Content::NpnArray(spec) = drawn.content else {
                            return fail(&format!("junction_array {name} is not an npn13G2 array"));
                        };
                        if spec.ground != ground {
                            return fail(&format!(
                                "junction_array {name} grounds on {}, the block on {ground}",
                                spec.ground
                            ));
                        }
                        Some((ArrayInstance { cell: drawn.cell, ports: drawn.ports }, spec.junctions))
                    }
                };
                let mut junctions = match &array {
                    Some((_, drawn)) => drawn.clone(),
                    None => junctions(file.junction),
                };
                if let Some(t) = file.trim {
                    let spec_nets = (t.high.clone(), t.low.clone(), t.bias.clone(), t.supply.clone());
                    let trim = trim::generate(&TrimSpec {
                        cell: file.cell.clone(),
                        bits: t.bits,
                        step: t.step,
                        core_units: t.core_units,
                        rt_width: size(t.rt_width, "rt_width", "trim")?,
                        rt_length: size(t.rt_length, "rt_length", "trim")?,
                        high: t.high,
                        low: t.low,
                        bias: t.bias,
                        supply: t.supply,
                        ground: ground.clone(),
                        code: t.code,
                        off: t.off,
                    })?;
                    if let Some(pin) = trim.code_pins.iter().find(|p| !file.ports.contains(p)) {
                        return fail(&format!("trim code pin {pin} is not among the ports"));
                    }
                    if !file.ports.contains(&trim.off_pin) {
                        return fail(&format!("trim-off pin {} is not among the ports", trim.off_pin));
                    }
                    // the trim's inner nets must be its own, or the block would short into them
                    let joined = [&spec_nets.0, &spec_nets.1, &spec_nets.2, &spec_nets.3, &ground];
                    let mut own = BTreeSet::new();
                    for j in junctions.iter().filter(|j| !trim.junctions.iter().any(|g| g.name == j.name)) {
                        own.extend([&j.collector, &j.base, &j.emitter]);
                    }
                    for m in &mos {
                        own.extend([&m.drain, &m.gate, &m.source, &m.body]);
                    }
                    for r in &resistors {
                        own.extend([&r.a, &r.b, &r.body]);
                    }
                    for c in &capacitors {
                        own.extend([&c.plus, &c.minus]);
                    }
                    let inner = trim
                        .nets()
                        .into_iter()
                        .filter(|n| !joined.contains(&n) && !trim.code_pins.contains(n) && *n != trim.off_pin);
                    if let Some(net) = inner.into_iter().find(|n| own.contains(n)) {
                        return fail(&format!("net {net} of the block is also an inner net of the trim"));
                    }
                    // a drawn array must hold the trim's core exactly as the trim generates it
                    for j in trim.junctions {
                        match (&array, junctions.iter().find(|d| d.name == j.name)) {
                            (None, _) => junctions.push(j),
                            (Some(_), Some(drawn)) if *drawn == j => {}
                            (Some((a, _)), _) => {
                                return fail(&format!(
                                    "junction_array {} does not hold the trim's junction {} as generated",
                                    a.cell, j.name
                                ));
                            }
                        }
                    }
                    mos.extend(trim.mos);
                    resistors.extend(trim.resistors);
                }
                let schematic = Schematic {
                    cell: file.cell.clone(),
                    substrate: ground,
                    junctions,
                    mos,
                    resistors,
                    capacitors,
                    spare_ports: file.spare_ports,
                    array: array.map(|(instance, _)| instance),
                };
                schematic.check(&file.ports)?;
                if let Some(layout) = file.layout {
                    let band = nanometres(layout.band, "band", source)?;
                    let mim = layout.mim.map(|cell| MimCell {
                        cell,
                        capacitors: schematic.capacitors.clone(),
                        max_width: band,
                    });
                    if let Some(m) = &mim {
                        m.check()?;
                    }
                    let resistors = match layout.resistors {
                        Some(r) => Some(resistor_row(&r, &schematic.resistors, &schematic.substrate, source)?),
                        None => None,
                    };
                    parts = Parts { band, rows: rows(&layout.row, &schematic.mos, source)?, mim, resistors };
                }
                Content::Schematic(schematic)
            }
            (Some(array), None) => {
                let Some(ground) = file.ground else { return fail("an npn13G2 array needs a ground net") };
                let ties = match array.ties.as_str() {
                    "shared" => Ties::Shared,
                    "abutted" => Ties::Abutted,
                    other => return fail(&format!("ties must be shared or abutted, not {other}")),
                };
                let groups = groups(&array, &file.junction, source)?;
                Content::NpnArray(ArraySpec {
                    cell: file.cell.clone(),
                    columns: array.columns,
                    junctions: junctions(file.junction),
                    groups,
                    ground,
                    ties,
                })
            }
            (None, Some(mirror)) => {
                if file.ground.is_some() || !file.junction.is_empty() {
                    return fail("a mirror pair takes no ground and no junctions");
                }
                let Some(kind) = MosKind::from_model(&mirror.model) else {
                    return fail(&format!("{} is not an sg13_hv MOS model", mirror.model));
                };
                let pair = MirrorPair {
                    cell: file.cell.clone(),
                    kind,
                    finger_width: nanometres(mirror.finger_width, "finger_width", source)?,
                    length: nanometres(mirror.length, "length", source)?,
                    fingers: mirror.fingers,
                    drain_a: mirror.drain_a,
                    drain_b: mirror.drain_b,
                    gate: mirror.gate,
                    source: mirror.source,
                    body: mirror.body,
                };
                pair.check()?;
                Content::MirrorPair(pair)
            }
            (Some(_), Some(_)) => return fail("a block holds exactly one of [array] and [mirror]"),
        };
        let block = Block { source: source.to_string(), cell: file.cell, ports: file.ports, content, parts };
        block.check_ports()?;
        Ok(block)
    }

    pub fn load(path: &str) -> PanloopResult<Block> {
        let text = std::fs::read_to_string(path).map_err(|e| PanloopError::io(path, e))?;
        Block::parse(&text, path)
    }

    pub fn name(&self) -> &str {
        &self.cell
    }

    /// Every device terminal must be a port, and every port must be used.
    fn check_ports(&self) -> PanloopResult<()> {
        let nets = match &self.content {
            Content::NpnArray(spec) => {
                let mut nets = vec![spec.ground.clone()];
                for j in &spec.junctions {
                    for n in [&j.collector, &j.base, &j.emitter] {
                        if !nets.contains(n) {
                            nets.push(n.clone());
                        }
                    }
                }
                nets
            }
            Content::MirrorPair(pair) => pair.nets(),
            Content::Schematic(_) => return Ok(()), // checked with its devices
        };
        let fail = |m: String| Err(PanloopError::block(self.name(), m));
        if let Some(n) = nets.iter().find(|n| !self.ports.contains(n)) {
            return fail(format!("net {n} is not among the ports"));
        }
        if let Some(p) = self.ports.iter().find(|p| !nets.contains(p)) {
            return fail(format!("port {p} is not a device terminal"));
        }
        Ok(())
    }

    fn subckt(&self, devices: Vec<Device>) -> Subckt {
        Subckt { name: self.cell.clone(), ports: self.ports.clone(), devices }
    }
}

/// One npn13G2 instance a unit, junctions first, then the dummies on the ground net.
pub fn array_devices(spec: &ArraySpec, placement: &Placement) -> Vec<Device> {
    let g = spec.ground.as_str();
    let mut devices = Vec::new();
    for (j, junction) in spec.junctions.iter().enumerate() {
        for k in 0..placement.units_of(j).len() {
            let name = format!("{}_{}", junction.name, k + 1);
            devices.push(npn13g2(&name, &junction.collector, &junction.base, &junction.emitter, g));
        }
    }
    let dummies = placement.slots.iter().flatten().filter(|s| **s == Slot::Dummy).count();
    for k in 0..dummies {
        devices.push(npn13g2(&format!("DUMMY_{}", k + 1), g, g, g, g));
    }
    devices
}

/// A schematic-only block has no layout and no LEF yet.
pub struct Views {
    pub layout: Option<Cell>,
    pub spice: String,
    pub lef: String,
    pub area_um2: f64,
    pub plan: String,                 // text picture of the placement
    pub wired: Vec<(String, String)>, // (values, netlist) with the array's wiring resistance
    pub wiring: Option<Wiring>,
    pub parts: Vec<(String, Views)>, // test cells, by cell name
}

pub fn build(block: &Block, npn: &KitNpn) -> PanloopResult<Views> {
    match &block.content {
        Content::NpnArray(spec) => build_array(block, spec, npn),
        Content::MirrorPair(pair) => build_mirror(block, pair),
        Content::Schematic(schematic) => Ok(Views {
            parts: block
                .parts
                .rows
                .iter()
                .map(|r| Ok((r.cell.clone(), build_row(block, r)?)))
                .chain(block.parts.resistors.iter().map(|r| Ok((r.cell.clone(), build_resistors(block, r)?))))
                .chain(block.parts.mim.iter().map(|m| Ok((m.cell.clone(), build_mim(block, m)?))))
                .collect::<PanloopResult<Vec<_>>>()?,
            layout: None,
            spice: block.subckt(schematic.devices()).to_spice(&block.source),
            lef: String::new(),
            area_um2: 0.0,
            plan: format!(
                "schematic only, {} devices, {} npn13G2 units\n",
                schematic.devices().len(),
                schematic.units()
            ),
            wired: Vec::new(),
            wiring: None,
        }),
    }
}

fn build_array(block: &Block, spec: &ArraySpec, npn: &KitNpn) -> PanloopResult<Views> {
    let placement = npn_array::place(spec)?;
    let pitch = npn.pitch(spec.ties);
    let offsets = npn_array::centroid_offsets(&placement, &spec.junctions, pitch);
    npn_array::check_centroids(&spec.cell, &offsets, pitch)?;
    if !placement.dummies_at_row_ends() {
        return Err(PanloopError::block(&spec.cell, "a row lacks a dummy at one of its ends"));
    }

    let mut cell = Cell::new(&spec.cell);
    let mut array = npn_array::draw(spec, &placement, npn, &mut cell)?;
    let ring = guard_ring::draw(&mut cell, array.tie_outer);
    let ground_pin = ring.sides[0];
    let label_at = ground_pin.centre();
    cell.label(tech::METAL1, &spec.ground, label_at);

    let (size, (dx, dy)) = to_origin(&mut cell, ring.outer.grow(tech::PSD_OVER_TIE));
    array.wiring.translate(dx, dy);
    let mut pins = pins_on(tech::METAL4, &array.spines, dx, dy);
    for side in &ring.sides {
        pins.push(PinShape { net: spec.ground.clone(), metal: tech::METAL1, rect: side.translate(dx, dy) });
    }
    // the kit cells' own metal lies inside the ring, so the ring's inside is obstructed too
    let mut obstructions = BTreeMap::new();
    let inside = ring.inner.translate(dx, dy);
    for (metal, _) in tech::METALS.iter().take(3) {
        let drawn = if *metal == tech::METAL1 { None } else { bounding_box(cell.rects(*metal).iter()) };
        obstructions.insert(*metal, drawn.map_or(inside, |b| b.union(&inside)));
    }
    let lef = lef::write(&spec.cell, size, &pins, &spec.ground, "", &obstructions)?;
    let spice = block.subckt(array_devices(spec, &placement)).to_spice(&block.source);
    let area_um2 = area(size);
    let mut plan = String::new();
    for row in placement.slots.iter().rev() {
        for slot in row {
            let name = match slot {
                Slot::Dummy => "D",
                Slot::Unit(j) => spec.junctions[*j].name.as_str(),
            };
            plan += &format!("{name:>4}");
        }
        plan += "\n";
    }
    let mut wired = Vec::new();
    for values in [Values::Typical, Values::High] {
        let network = array.wiring.network(values)?;
        wired.push((values.name().to_string(), wired_spice(block, spec, &placement, &network, values)));
    }
    Ok(Views { layout: Some(cell), spice, lef, area_um2, plan, wired, wiring: Some(array.wiring), parts: Vec::new() })
}

/// The array's netlist with every unit terminal on its own node and the wiring between.
fn wired_spice(block: &Block, spec: &ArraySpec, placement: &Placement, network: &Network, values: Values) -> String {
    let mut devices = array_devices(spec, placement);
    for d in devices.iter_mut().filter(|d| !d.name.starts_with("XQDUMMY_")) {
        let unit = &d.name[2..];
        for (k, pin) in ["C", "B", "E"].iter().enumerate() {
            d.terminals[k] = format!("{unit}_{pin}");
        }
    }
    let text = block.subckt(devices).to_spice(&block.source);
    let (head, tail) = text.split_at(text.rfind(".ends").unwrap_or(text.len()));
    format!(
        "{head}* wiring resistance of the drawn tracks, jogs, spines and vias, {} values of the kit's Magic deck\n{}{tail}",
        values.name(),
        network.to_spice()
    )
}

fn build_mirror(block: &Block, pair: &MirrorPair) -> PanloopResult<Views> {
    let mut cell = Cell::new(&pair.cell);
    let geometry = mirror_pair::draw(pair, &mut cell)?;

    let (size, (dx, dy)) = to_origin(&mut cell, geometry.outline);
    let mut pins = pins_on(tech::METAL2, &geometry.tracks, dx, dy);
    let rail = geometry.rail.translate(dx, dy);
    pins.push(PinShape { net: pair.body.clone(), metal: tech::METAL1, rect: rail });
    let columns = cell.rects(tech::METAL1).iter().filter(|r| **r != rail).copied().collect::<Vec<Rect>>();
    let mut obstructions = BTreeMap::new();
    if let Some(b) = bounding_box(columns.iter()) {
        obstructions.insert(tech::METAL1, b);
    }
    let (ground, power) = match pair.kind {
        MosKind::Nmos => (pair.body.as_str(), ""),
        MosKind::Pmos => ("", pair.body.as_str()),
    };
    let lef = lef::write(&pair.cell, size, &pins, ground, power, &obstructions)?;
    let spice = block.subckt(pair.devices()).to_spice(&block.source);
    let plan = pair.pattern().iter().map(|s| format!("{s:?}")).collect::<String>() + "\n";
    Ok(Views::drawn(cell, spice, lef, size, plan))
}

fn build_row(block: &Block, row: &MosRow) -> PanloopResult<Views> {
    let mut cell = Cell::new(&row.cell);
    let geometry = mos_row::draw(row, &mut cell)?;
    let (ground, power) = match row.kind {
        MosKind::Nmos => (row.body.as_str(), ""),
        MosKind::Pmos => ("", row.body.as_str()),
    };
    let subckt = Subckt { name: row.cell.clone(), ports: row.nets(), devices: row.devices()? };
    routed_views(block, cell, &geometry, subckt, ground, power)
}

fn build_resistors(block: &Block, row: &ResistorRow) -> PanloopResult<Views> {
    let mut cell = Cell::new(&row.cell);
    let geometry = resistor_row::draw(row, &mut cell)?;
    let subckt = Subckt { name: row.cell.clone(), ports: row.nets(), devices: row.devices() };
    routed_views(block, cell, &geometry, subckt, &row.body, "")
}

/// A row's views once the router has drawn its tracks and spines: pins on the spines and rails.
fn routed_views(
    block: &Block,
    mut cell: Cell,
    geometry: &RowGeometry,
    subckt: Subckt,
    ground: &str,
    power: &str,
) -> PanloopResult<Views> {
    let name = subckt.name.clone();
    let band = (geometry.outline.x0, geometry.outline.x0 + block.parts.band);
    let routed = router::route_row(&name, &mut cell, geometry, band)?;
    let outline = cell.bbox(&[]).unwrap_or(routed.outline);

    let (size, (dx, dy)) = to_origin(&mut cell, outline);
    let mut pins = pins_on(tech::METAL4, &routed.spines, dx, dy);
    let rails: Vec<Rect> = geometry.rails.iter().map(|(_, r)| r.translate(dx, dy)).collect();
    for ((net, _), rail) in geometry.rails.iter().zip(&rails) {
        pins.push(PinShape { net: net.clone(), metal: tech::METAL1, rect: *rail });
    }
    let mut obstructions = BTreeMap::new();
    let inner = cell.rects(tech::METAL1).iter().filter(|r| !rails.contains(r)).copied().collect::<Vec<Rect>>();
    if let Some(b) = bounding_box(inner.iter()) {
        obstructions.insert(tech::METAL1, b);
    }
    for metal in [tech::METAL2, tech::METAL3] {
        if let Some(b) = bounding_box(cell.rects(metal).iter()) {
            obstructions.insert(metal, b);
        }
    }
    let lef = lef::write(&name, size, &pins, ground, power, &obstructions)?;
    let plan = format!("{name}: {} tracks, {} in the band below\n", routed.tracks.len(), routed.band_lines);
    Ok(Views::drawn(cell, subckt.to_spice(&block.source), lef, size, plan))
}

fn build_mim(block: &Block, mim: &MimCell) -> PanloopResult<Views> {
    let mut cell = Cell::new(&mim.cell);
    let geometry = mim::draw(mim, &mut cell)?;
    let (size, (dx, dy)) = to_origin(&mut cell, geometry.outline);
    let pins: Vec<PinShape> =
        geometry.pins().into_iter().map(|p| PinShape { rect: p.rect.translate(dx, dy), ..p }).collect();
    let lef = lef::write(&mim.cell, size, &pins, "VSS", "VDD", &BTreeMap::new())?;
    let subckt = Subckt { name: mim.cell.clone(), ports: mim.nets(), devices: mim.devices() };
    let plan = format!("{}: {} capacitors\n", mim.cell, mim.capacitors.len());
    Ok(Views::drawn(cell, subckt.to_spice(&block.source), lef, size, plan))
}

impl Views {
    /// A drawn cell with no wiring network and no test cells of its own.
    fn drawn(cell: Cell, spice: String, lef: String, size: Rect, plan: String) -> Views {
        Views {
            layout: Some(cell),
            spice,
            lef,
            area_um2: area(size),
            plan,
            wired: Vec::new(),
            wiring: None,
            parts: Vec::new(),
        }
    }
}

/// Moves the cell so that `extent` starts at the origin; returns the moved extent and the shift.
fn to_origin(cell: &mut Cell, extent: Rect) -> (Rect, (i32, i32)) {
    let (dx, dy) = (-extent.x0, -extent.y0);
    cell.translate(dx, dy);
    (extent.translate(dx, dy), (dx, dy))
}

fn pins_on(metal: Layer, shapes: &BTreeMap<String, Rect>, dx: i32, dy: i32) -> Vec<PinShape> {
    shapes.iter().map(|(net, r)| PinShape { net: net.clone(), metal, rect: r.translate(dx, dy) }).collect()
}

fn area(size: Rect) -> f64 {
    size.width() as f64 * size.height() as f64 * 1e-6
}

/// Writes NAME.gds, NAME.spice and NAME.lef into `out`.
pub fn write_views(block: &Block, views: &Views, npn: &KitNpn, out: &str) -> PanloopResult<()> {
    std::fs::create_dir_all(out).map_err(|e| PanloopError::io(out, e))?;
    let base = format!("{out}/{}", block.name());
    let mut texts = vec![("spice", &views.spice)];
    if let Some(layout) = &views.layout {
        let kit_structs = if layout.instances.is_empty() { &[][..] } else { &npn.structs[..] };
        layout::write_gds(layout, kit_structs, &format!("{base}.gds"))?;
        texts.push(("lef", &views.lef));
    }
    let wired: Vec<(String, &String)> =
        views.wired.iter().map(|(v, text)| (format!("wiring_{v}.spice"), text)).collect();
    for (ext, text) in texts.into_iter().map(|(e, t)| (e.to_string(), t)).chain(wired) {
        let path = format!("{base}.{ext}");
        std::fs::write(&path, text).map_err(|e| PanloopError::io(&path, e))?;
    }
    if !views.parts.is_empty() {
        let path = format!("{base}.rows.txt");
        let text: String = views.parts.iter().map(|(_, p)| p.plan.clone()).collect();
        std::fs::write(&path, text).map_err(|e| PanloopError::io(&path, e))?;
    }
    for (name, part) in &views.parts {
        let base = format!("{out}/{name}");
        if let Some(layout) = &part.layout {
            layout::write_gds(layout, &[], &format!("{base}.gds"))?;
        }
        for (ext, text) in [("spice", &part.spice), ("lef", &part.lef)] {
            let path = format!("{base}.{ext}");
            std::fs::write(&path, text).map_err(|e| PanloopError::io(&path, e))?;
        }
    }
    Ok(())
}

pub fn describe(views: &Views) -> String {
    let mut text = match views.layout {
        Some(_) => format!("{}area {:.1} um2\n", views.plan, views.area_um2),
        None => views.plan.clone(),
    };
    for (_, part) in &views.parts {
        text += &format!("{}area {:.1} um2\n", part.plan, part.area_um2);
    }
    text
}

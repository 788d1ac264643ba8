//! Hand-described blocks: a TOML description turned into netlist, GDS and LEF.

use std::collections::BTreeMap;

use serde::Deserialize;

use crate::geom::bounding_box;
use crate::guard_ring;
use crate::kit::{KitNpn, Ties};
use crate::layout::{self, Cell};
use crate::lef::{self, PinShape};
use crate::netlist::{npn13g2, Subckt};
use crate::npn_array::{self, ArraySpec, Junction, Placement, Slot};
use crate::tech;
use crate::{PanloopError, PanloopResult};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BlockFile {
    cell: String,
    ports: Vec<String>,
    ground: String,
    array: ArrayFile,
    junction: Vec<JunctionFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayFile {
    rows: usize,
    columns: usize,
    ties: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct JunctionFile {
    name: String,
    units: usize,
    collector: String,
    base: String,
    emitter: String,
}

#[derive(Clone, Debug)]
pub struct Block {
    pub source: String,
    pub ports: Vec<String>,
    pub array: ArraySpec,
}

impl Block {
    pub fn parse(text: &str, source: &str) -> PanloopResult<Block> {
        let file: BlockFile =
            toml::from_str(text).map_err(|e| PanloopError::io(source, format!("not a block description: {e}")))?;
        let junctions = file
            .junction
            .into_iter()
            .map(|j| Junction {
                name: j.name,
                units: j.units,
                collector: j.collector,
                base: j.base,
                emitter: j.emitter,
            })
            .collect();
        let ties = match file.array.ties.as_str() {
            "shared" => Ties::Shared,
            "abutted" => Ties::Abutted,
            other => return Err(PanloopError::io(source, format!("ties must be shared or abutted, not {other}"))),
        };
        let block = Block {
            source: source.to_string(),
            ports: file.ports,
            array: ArraySpec {
                cell: file.cell,
                rows: file.array.rows,
                columns: file.array.columns,
                junctions,
                ground: file.ground,
                ties,
            },
        };
        block.check_ports()?;
        Ok(block)
    }

    pub fn load(path: &str) -> PanloopResult<Block> {
        let text = std::fs::read_to_string(path).map_err(|e| PanloopError::io(path, e))?;
        Block::parse(&text, path)
    }

    pub fn name(&self) -> &str {
        &self.array.cell
    }

    /// Every junction terminal and the ground must be a port, and every port must be used.
    fn check_ports(&self) -> PanloopResult<()> {
        let mut nets = vec![self.array.ground.clone()];
        for j in &self.array.junctions {
            for n in [&j.collector, &j.base, &j.emitter] {
                if !nets.contains(n) {
                    nets.push(n.clone());
                }
            }
        }
        let fail = |m: String| Err(PanloopError::block(self.name(), m));
        if let Some(n) = nets.iter().find(|n| !self.ports.contains(n)) {
            return fail(format!("net {n} is not among the ports"));
        }
        if let Some(p) = self.ports.iter().find(|p| !nets.contains(p)) {
            return fail(format!("port {p} is not a junction terminal or the ground"));
        }
        Ok(())
    }

    pub fn netlist(&self, placement: &Placement) -> Subckt {
        let spec = &self.array;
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
        Subckt { name: spec.cell.clone(), ports: self.ports.clone(), devices }
    }
}

pub struct Views {
    pub placement: Placement,
    pub layout: Cell,
    pub spice: String,
    pub lef: String,
    pub area_um2: f64,
}

pub fn build(block: &Block, npn: &KitNpn) -> PanloopResult<Views> {
    let spec = &block.array;
    let placement = npn_array::place(spec)?;
    let pitch = npn.pitch(spec.ties);
    let offsets = npn_array::centroid_offsets(&placement, &spec.junctions, pitch);
    npn_array::check_centroids(&spec.cell, &offsets, pitch)?;
    if !placement.dummies_at_row_ends() {
        return Err(PanloopError::block(&spec.cell, "a row lacks a dummy at one of its ends"));
    }

    let mut cell = Cell::new(&spec.cell);
    let array = npn_array::draw(spec, &placement, npn, &mut cell)?;
    let ring = guard_ring::draw(&mut cell, array.tie_outer);
    let ground_pin = ring.sides[0];
    let label_at = ground_pin.centre();
    cell.label(tech::METAL1, &spec.ground, label_at);

    // origin at the lower-left corner of the cell
    let extent = ring.outer.grow(tech::PSD_OVER_TIE);
    let (dx, dy) = (-extent.x0, -extent.y0);
    cell.translate(dx, dy);
    let size = extent.translate(dx, dy);

    let mut pins: Vec<PinShape> = array
        .spines
        .iter()
        .map(|(net, r)| PinShape { net: net.clone(), metal: tech::METAL4, rect: r.translate(dx, dy) })
        .collect();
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
    let lef = lef::write(&spec.cell, size, &pins, &spec.ground, &obstructions)?;
    let spice = block.netlist(&placement).to_spice(&block.source);
    let area_um2 = size.width() as f64 * size.height() as f64 * 1e-6;
    Ok(Views { placement, layout: cell, spice, lef, area_um2 })
}

/// Writes NAME.gds, NAME.spice and NAME.lef into `out`.
pub fn write_views(block: &Block, views: &Views, npn: &KitNpn, out: &str) -> PanloopResult<()> {
    std::fs::create_dir_all(out).map_err(|e| PanloopError::io(out, e))?;
    let base = format!("{out}/{}", block.name());
    layout::write_gds(&views.layout, &npn.structs, &format!("{base}.gds"))?;
    for (ext, text) in [("spice", &views.spice), ("lef", &views.lef)] {
        let path = format!("{base}.{ext}");
        std::fs::write(&path, text).map_err(|e| PanloopError::io(&path, e))?;
    }
    Ok(())
}

pub fn describe(views: &Views, block: &Block) -> String {
    let mut out = String::new();
    for row in views.placement.slots.iter().rev() {
        let line: Vec<String> = row
            .iter()
            .map(|s| match s {
                Slot::Dummy => "D".to_string(),
                Slot::Unit(j) => block.array.junctions[*j].name.clone(),
            })
            .collect();
        out += &format!("{}\n", line.iter().map(|n| format!("{n:>4}")).collect::<String>());
    }
    out += &format!("area {:.1} um2\n", views.area_um2);
    out
}

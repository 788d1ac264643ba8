use std::collections::BTreeMap;

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::geom::{bounding_box, Point, Rect};
use crate::tech::{self, Layer};
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub origin: Point,
}

/// A flat cell of rectangles and labels that places kit cells by reference.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.entry(layer).or_default().push(rect);
    }

    pub fn label(&mut self, metal: Layer, text: &str, at: Point) {
        self.labels.push(Label { layer: tech::label_layer(metal), text: text.to_string(), at });
    }

    pub fn place(&mut self, cell: &str, origin: Point) {
        self.instances.push(Instance { cell: cell.to_string(), origin });
    }

    pub fn translate(&mut self, dx: i32, dy: i32) {
        for rects in self.shapes.values_mut() {
            for r in rects.iter_mut() {
                *r = r.translate(dx, dy);
            }
        }
        for l in self.labels.iter_mut() {
            l.at = Point::new(l.at.x + dx, l.at.y + dy);
        }
        for i in self.instances.iter_mut() {
            i.origin = Point::new(i.origin.x + dx, i.origin.y + dy);
        }
    }

    pub fn rects(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }

    /// Bounding box of the drawn shapes; instances are given as their own boxes.
    pub fn bbox(&self, instance_boxes: &[Rect]) -> Option<Rect> {
        bounding_box(self.shapes.values().flatten().chain(instance_boxes.iter()))
    }

    /// Every coordinate must sit on the manufacturing grid.
    pub fn check_grid(&self) -> PanloopResult<()> {
        for (layer, rects) in &self.shapes {
            for r in rects {
                if ![r.x0, r.y0, r.x1, r.y1].iter().all(|v| tech::on_grid(*v)) {
                    return Err(PanloopError::block(
                        &self.name,
                        format!("shape {r:?} on layer {}/{} is off the 5 nm grid", layer.number, layer.datatype),
                    ));
                }
            }
        }
        for inst in &self.instances {
            if !tech::on_grid(inst.origin.x) || !tech::on_grid(inst.origin.y) {
                return Err(PanloopError::block(&self.name, format!("instance at {:?} is off grid", inst.origin)));
            }
        }
        Ok(())
    }

    fn to_struct(&self) -> GdsStruct {
        let mut s = GdsStruct::new(self.name.clone());
        for (layer, rects) in &self.shapes {
            for r in rects {
                s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                    layer: layer.number,
                    datatype: layer.datatype,
                    xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
                    ..Default::default()
                }));
            }
        }
        for inst in &self.instances {
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: inst.cell.clone(),
                xy: GdsPoint::new(inst.origin.x, inst.origin.y),
                ..Default::default()
            }));
        }
        for l in &self.labels {
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: l.text.clone(),
                layer: l.layer.number,
                texttype: l.layer.datatype,
                xy: GdsPoint::new(l.at.x, l.at.y),
                ..Default::default()
            }));
        }
        s
    }
}

/// Writes a top cell with the kit structures it references, copied unchanged.
/// The dates are fixed so that a rebuild gives the same bytes.
pub fn write_gds(top: &Cell, kit_structs: &[GdsStruct], path: &str) -> PanloopResult<()> {
    top.check_grid()?;
    let mut lib = GdsLibrary::new(top.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.extend(kit_structs.iter().cloned());
    lib.structs.push(top.to_struct());
    lib.set_all_dates(GdsDateTime::from(&[2026i16, 1, 1, 0, 0, 0]));
    lib.save(path).map_err(|e| PanloopError::io(path, e))
}

//! The kit's npn13G2 cell, read from sg13g2_pr.gds and placed unmodified.

use gds21::{GdsElement, GdsLibrary, GdsStruct};

use crate::geom::{bounding_box, Point, Rect};
use crate::tech::{self, Layer};
use crate::{PanloopError, PanloopResult};

pub const NPN_CELL: &str = "npn13G2";
pub const KIT_NAME: &str = "ihp-sg13g2";

/// The kit's folder under $PDK_ROOT.
pub fn kit_dir() -> PanloopResult<String> {
    let root = std::env::var("PDK_ROOT")
        .map_err(|_| PanloopError::kit("$PDK_ROOT", "PDK_ROOT is not set, so the kit cannot be found"))?;
    Ok(format!("{root}/{KIT_NAME}"))
}

/// Path of the kit's primitive library under $PDK_ROOT.
pub fn kit_gds_path() -> PanloopResult<String> {
    Ok(format!("{}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds", kit_dir()?))
}

/// How neighbouring units' substrate-tie rings meet.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Ties {
    /// one ring edge drawn over the other (5.8 um x 6.21 um)
    Shared,
    /// the two ring edges side by side, each unit's edge inside its neighbour's ring (5.3 um x 5.71 um)
    Abutted,
}

/// Geometry of one npn13G2 unit relative to its origin, as the kit draws it.
#[derive(Clone, Debug)]
pub struct KitNpn {
    /// npn13G2 and every structure below it, unchanged
    pub structs: Vec<GdsStruct>,
    pub tie_outer: Rect,
    pub tie_width: i32,
    pub psd_outer: Rect,
    pub collector: Rect, // Metal1
    pub base: Rect,      // Metal1
    pub emitter: Rect,   // Metal2
    pub emitter_m1: Rect,
    pub emitter_vias: usize, // Via1 between the emitter's Metal1 and Metal2
}

impl KitNpn {
    pub fn load(path: &str) -> PanloopResult<KitNpn> {
        let bytes = std::fs::read(path).map_err(|e| PanloopError::kit(path, format!("cannot be read ({e})")))?;
        let lib = GdsLibrary::from_bytes(&bytes)
            .map_err(|e| PanloopError::kit(path, format!("is not a readable GDS library ({e:?})")))?;
        KitNpn::from_library(&lib, path)
    }

    pub fn from_library(lib: &GdsLibrary, path: &str) -> PanloopResult<KitNpn> {
        let find = |name: &str| lib.structs.iter().find(|s| s.name == name);
        let top = find(NPN_CELL).ok_or_else(|| PanloopError::kit(path, format!("has no {NPN_CELL} cell")))?;

        let mut structs = vec![top.clone()];
        let mut flat = Flat::default();
        flat.collect(top, Point::new(0, 0), false);
        for elem in &top.elems {
            if let GdsElement::GdsStructRef(r) = elem {
                // the kit places the base cell mirrored about x; rotation or scaling is not expected
                let reflected = r.strans.as_ref().is_some_and(|t| t.reflected);
                let plain =
                    r.strans.as_ref().map_or(true, |t| t.angle.unwrap_or(0.0) == 0.0 && t.mag.unwrap_or(1.0) == 1.0);
                if !plain {
                    return Err(PanloopError::kit(path, format!("{} is placed rotated or scaled", r.name)));
                }
                let sub = find(&r.name).ok_or_else(|| PanloopError::kit(path, format!("lacks {}", r.name)))?;
                if sub.elems.iter().any(|e| matches!(e, GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_))) {
                    return Err(PanloopError::kit(path, format!("{} has a further level of hierarchy", r.name)));
                }
                flat.collect(sub, Point::new(r.xy.x, r.xy.y), reflected);
                if !structs.iter().any(|s| s.name == sub.name) {
                    structs.push(sub.clone());
                }
            }
        }

        let ring = |layer: Layer, what: &str| -> PanloopResult<Rect> {
            bounding_box(flat.polygons(layer, false).iter())
                .ok_or_else(|| PanloopError::kit(path, format!("{NPN_CELL} has no {what}")))
        };
        let tie_outer = ring(tech::ACTIV, "substrate-tie ring on Activ")?;
        let psd_outer = ring(tech::PSD, "pSD ring")?;
        let tie_width = flat.ring_width(tech::ACTIV).ok_or_else(|| {
            PanloopError::kit(path, format!("{NPN_CELL}'s substrate tie is not a closed ring of one width"))
        })?;

        let terminal = |name: &str, metal: Layer| -> PanloopResult<Rect> {
            let at = flat
                .labels
                .iter()
                .find(|(text, _)| text == name)
                .map(|(_, p)| *p)
                .ok_or_else(|| PanloopError::kit(path, format!("{NPN_CELL} has no label {name}")))?;
            flat.rects(metal)
                .into_iter()
                .filter(|r| r.contains(at))
                .max_by_key(|r| r.width() as i64 * r.height() as i64)
                .ok_or_else(|| PanloopError::kit(path, format!("{NPN_CELL} has no metal under label {name}")))
        };

        let emitter = terminal("E", tech::METAL2)?;
        let emitter_vias = flat.rects(tech::VIA1).iter().filter(|v| emitter.contains_rect(v)).count();
        let npn = KitNpn {
            structs,
            tie_outer,
            tie_width,
            psd_outer,
            collector: terminal("C", tech::METAL1)?,
            base: terminal("B", tech::METAL1)?,
            emitter,
            emitter_m1: terminal("E", tech::METAL1)?,
            emitter_vias,
        };
        npn.check(path)?;
        Ok(npn)
    }

    /// The array relies on this arrangement: collector strip above the emitter, base strip below.
    fn check(&self, path: &str) -> PanloopResult<()> {
        let inner = self.tie_inner();
        let ok = self.collector.y0 > self.emitter.y1
            && self.base.y1 < self.emitter.y0
            && inner.contains_rect(&self.collector)
            && inner.contains_rect(&self.base)
            && self.psd_outer.contains_rect(&self.tie_outer)
            && self.emitter_vias > 0;
        if ok {
            Ok(())
        } else {
            Err(PanloopError::kit(path, format!("{NPN_CELL} terminals are not arranged as the array expects")))
        }
    }

    pub fn tie_inner(&self) -> Rect {
        self.tie_outer.grow(-self.tie_width)
    }

    /// Unit pitch for a way of joining neighbouring tie rings.
    pub fn pitch(&self, ties: Ties) -> (i32, i32) {
        let overlap = match ties {
            Ties::Shared => self.tie_width,
            Ties::Abutted => 2 * self.tie_width,
        };
        (self.tie_outer.width() - overlap, self.tie_outer.height() - overlap)
    }
}

#[derive(Default)]
struct Flat {
    polygons: Vec<(Layer, Vec<Point>)>,
    labels: Vec<(String, Point)>,
}

impl Flat {
    fn collect(&mut self, s: &GdsStruct, at: Point, reflected: bool) {
        let sign = if reflected { -1 } else { 1 };
        for elem in &s.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let pts = b.xy.iter().map(|p| Point::new(p.x + at.x, sign * p.y + at.y)).collect();
                    self.polygons.push((Layer { number: b.layer, datatype: b.datatype }, pts));
                }
                GdsElement::GdsTextElem(t) if t.layer == tech::TEXT.number && t.texttype == tech::TEXT.datatype => {
                    self.labels.push((t.string.clone(), Point::new(t.xy.x + at.x, sign * t.xy.y + at.y)));
                }
                _ => {}
            }
        }
    }

    fn polygons(&self, layer: Layer, rectangles_only: bool) -> Vec<Rect> {
        self.polygons
            .iter()
            .filter(|(l, pts)| *l == layer && (!rectangles_only || is_rectangle(pts)))
            .filter_map(|(_, pts)| extent(pts))
            .collect()
    }

    fn rects(&self, layer: Layer) -> Vec<Rect> {
        self.polygons(layer, true)
    }

    /// Width of a ring drawn as one keyhole polygon: the step between the two outermost x and y values.
    fn ring_width(&self, layer: Layer) -> Option<i32> {
        let (_, pts) = self
            .polygons
            .iter()
            .filter(|(l, _)| *l == layer)
            .max_by_key(|(_, pts)| extent(pts).map_or(0, |b| b.width() as i64 * b.height() as i64))?;
        let mut xs: Vec<i32> = pts.iter().map(|p| p.x).collect();
        let mut ys: Vec<i32> = pts.iter().map(|p| p.y).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        if xs.len() != 4 || ys.len() != 4 {
            return None;
        }
        let widths = [xs[1] - xs[0], xs[3] - xs[2], ys[1] - ys[0], ys[3] - ys[2]];
        widths.iter().all(|w| *w == widths[0] && *w > 0).then_some(widths[0])
    }
}

fn extent(pts: &[Point]) -> Option<Rect> {
    let xs = pts.iter().map(|p| p.x);
    let ys = pts.iter().map(|p| p.y);
    Some(Rect::new(xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
}

fn is_rectangle(pts: &[Point]) -> bool {
    let mut xs: Vec<i32> = pts.iter().map(|p| p.x).collect();
    let mut ys: Vec<i32> = pts.iter().map(|p| p.y).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    xs.len() == 2 && ys.len() == 2 && pts.len() <= 5
}

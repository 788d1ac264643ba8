//! LEF abstract of a block: one pin a port on its own metal, obstructions over the rest.

use std::collections::BTreeMap;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geom::Rect;
use crate::tech::{self, Layer};
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Debug)]
pub struct PinShape {
    pub net: String,
    pub metal: Layer,
    pub rect: Rect,
}

fn um(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3)
}

fn geometries(metal: Layer, rects: &[Rect]) -> PanloopResult<LefLayerGeometries> {
    let layer_name = tech::lef_name(metal).ok_or_else(|| {
        PanloopError::block("lef", format!("layer {}/{} is no routing metal", metal.number, metal.datatype))
    })?;
    Ok(LefLayerGeometries {
        layer_name: layer_name.to_string(),
        geometries: rects
            .iter()
            .map(|r| {
                LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
            })
            .collect(),
        ..Default::default()
    })
}

/// `size` is the cell's extent from the origin; `obstructions` gives one box a metal.
/// Pins named `ground` or `power` are written as supply pins, every other pin as analog.
pub fn write(
    cell: &str,
    size: Rect,
    pins: &[PinShape],
    ground: &str,
    power: &str,
    obstructions: &BTreeMap<Layer, Rect>,
) -> PanloopResult<String> {
    let mut mac = LefMacro::new(cell);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(size.x1), um(size.y1)));

    let mut by_net: BTreeMap<&str, Vec<&PinShape>> = BTreeMap::new();
    for p in pins {
        by_net.entry(p.net.as_str()).or_default().push(p);
    }
    for (net, shapes) in by_net {
        let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for s in shapes {
            by_layer.entry(s.metal).or_default().push(s.rect);
        }
        let layers = by_layer.iter().map(|(l, r)| geometries(*l, r)).collect::<PanloopResult<Vec<_>>>()?;
        mac.pins.push(LefPin {
            name: net.to_string(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(if net == ground {
                LefPinUse::Ground
            } else if net == power {
                LefPinUse::Power
            } else {
                LefPinUse::Analog
            }),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }
    for (metal, rect) in obstructions {
        mac.obs.push(geometries(*metal, &[*rect])?);
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    let text = lib.to_string().map_err(|e| PanloopError::block(cell, format!("LEF writer failed: {e:?}")))?;

    // lef21 3.0.0-pre.2 ends the MACRO line with a semicolon, which its own reader and the
    // LEF grammar reject, so the line is rewritten.
    Ok(text
        .lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(';')) {
            Some(name) => format!("MACRO {}", name.trim()),
            None => line.trim_end().to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

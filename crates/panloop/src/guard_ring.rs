//! Closed p+ guard ring (Activ under pSD, one contact row, Metal1) around an HBT array.

use crate::geom::Rect;
use crate::layout::Cell;
use crate::npn_array::contact_row;
use crate::tech;

pub const RING_WIDTH: i32 = 500;
pub const RING_GAP: i32 = 300; // Activ to Activ, over Act.b

#[derive(Clone, Debug)]
pub struct GuardRing {
    pub outer: Rect,
    pub inner: Rect,
    pub sides: [Rect; 4], // bottom, top, left, right
}

/// Draws the ring at RING_GAP outside `around` (the array's tie boundary). The ring's pSD
/// reaches over the gap to merge with the array's, so no pSD notch is left between them.
pub fn draw(cell: &mut Cell, around: Rect) -> GuardRing {
    let inner = around.grow(RING_GAP);
    let outer = inner.grow(RING_WIDTH);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in &sides {
        cell.add(tech::ACTIV, *side);
        contact_row(cell, *side);
    }
    // Metal1 fills the gap as well, joining the array's outer tie straps to the ring
    for r in [
        Rect::new(outer.x0, outer.y0, outer.x1, around.y0),
        Rect::new(outer.x0, around.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, around.y0, around.x0, around.y1),
        Rect::new(around.x1, around.y0, outer.x1, around.y1),
    ] {
        cell.add(tech::METAL1, r);
    }
    let psd = outer.grow(tech::PSD_OVER_TIE);
    for r in [
        Rect::new(psd.x0, psd.y0, psd.x1, around.y0),
        Rect::new(psd.x0, around.y1, psd.x1, psd.y1),
        Rect::new(psd.x0, around.y0, around.x0, around.y1),
        Rect::new(around.x1, around.y0, psd.x1, around.y1),
    ] {
        cell.add(tech::PSD, r);
    }
    GuardRing { outer, inner, sides }
}

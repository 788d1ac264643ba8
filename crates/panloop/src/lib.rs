//! Matched-device layout primitives for IHP SG13G2 and the views of the blocks built from them.
//!
//! Coordinates are integer nanometres, the kit's database unit.

pub mod analysis;
pub mod block;
pub mod error;
pub mod geom;
pub mod guard_ring;
pub mod kit;
pub mod layout;
pub mod lef;
pub mod mim;
pub mod mirror_pair;
pub mod mos_row;
pub mod netlist;
pub mod npn_array;
pub mod resistor_row;
pub mod router;
pub mod schematic;
pub mod tech;
pub mod trim;
pub mod wiring;

pub use error::{PanloopError, PanloopResult};

#[cfg(test)]
mod tests;

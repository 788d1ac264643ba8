//! SG13G2 layers and the subset of the kit's layout rules that the primitives draw to.
//! Values are in nm and come from the kit's rule table (sg13g2_tech_default.json).

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

// LAYERS
pub const ACTIV: Layer = layer(1, 0);
pub const PSD: Layer = layer(14, 0);
pub const CONT: Layer = layer(6, 0);
pub const METAL1: Layer = layer(8, 0);
pub const VIA1: Layer = layer(19, 0);
pub const METAL2: Layer = layer(10, 0);
pub const VIA2: Layer = layer(29, 0);
pub const METAL3: Layer = layer(30, 0);
pub const VIA3: Layer = layer(49, 0);
pub const METAL4: Layer = layer(50, 0);
pub const TEXT: Layer = layer(63, 0);

/// Routing metals bottom up, with the LEF name of each.
pub const METALS: [(Layer, &str); 4] = [(METAL1, "Metal1"), (METAL2, "Metal2"), (METAL3, "Metal3"), (METAL4, "Metal4")];

/// Label layer (datatype 25) of a metal; Magic reads these as plain net names.
pub fn label_layer(metal: Layer) -> Layer {
    layer(metal.number, 25)
}

pub fn lef_name(metal: Layer) -> Option<&'static str> {
    METALS.iter().find(|(l, _)| *l == metal).map(|(_, name)| *name)
}

// RULES
pub const GRID: i32 = 5; // manufacturing grid

pub const CONT_SIZE: i32 = 160; // Cnt.a
pub const CONT_IN_ACTIV: i32 = 70; // Cnt.c
pub const PSD_OVER_TIE: i32 = 200; // npnG2.c, also used for the guard ring

pub const VIA_SIZE: i32 = 190; // V1.a, Vn.a
pub const VIA_ENDCAP: i32 = 50; // V1.c1, Vn.c1

pub fn on_grid(value: i32) -> bool {
    value % GRID == 0
}

/// Rounds down onto the manufacturing grid.
pub fn snap(value: i32) -> i32 {
    value - value.rem_euclid(GRID)
}

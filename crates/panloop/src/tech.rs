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
pub const GATPOLY: Layer = layer(5, 0);
pub const CONT: Layer = layer(6, 0);
pub const PSD: Layer = layer(14, 0);
pub const NWELL: Layer = layer(31, 0);
pub const THICKGATEOX: Layer = layer(44, 0);
pub const METAL1: Layer = layer(8, 0);
pub const VIA1: Layer = layer(19, 0);
pub const METAL2: Layer = layer(10, 0);
pub const VIA2: Layer = layer(29, 0);
pub const METAL3: Layer = layer(30, 0);
pub const VIA3: Layer = layer(49, 0);
pub const METAL4: Layer = layer(50, 0);
pub const NSD: Layer = layer(7, 0);
pub const RES: Layer = layer(24, 0); // resistor marker
pub const SALBLOCK: Layer = layer(28, 0);
pub const POLYRES: Layer = layer(128, 0);
pub const EXTBLOCK: Layer = layer(111, 0);
pub const VIA4: Layer = layer(66, 0);
pub const METAL5: Layer = layer(67, 0);
pub const MIM: Layer = layer(36, 0);
pub const VMIM: Layer = layer(129, 0);
pub const TOPMETAL1: Layer = layer(126, 0);
pub const TEXT: Layer = layer(63, 0);

/// Routing metals bottom up, with the LEF name of each.
pub const METALS: [(Layer, &str); 4] = [(METAL1, "Metal1"), (METAL2, "Metal2"), (METAL3, "Metal3"), (METAL4, "Metal4")];

/// Label layer (datatype 25) of a metal; Magic reads these as plain net names.
pub fn label_layer(metal: Layer) -> Layer {
    layer(metal.number, 25)
}

/// The MIM plates' metals above the routing.
pub const PLATE_METALS: [(Layer, &str); 2] = [(METAL5, "Metal5"), (TOPMETAL1, "TopMetal1")];

pub fn lef_name(metal: Layer) -> Option<&'static str> {
    METALS.iter().chain(PLATE_METALS.iter()).find(|(l, _)| *l == metal).map(|(_, name)| *name)
}

// RULES
pub const GRID: i32 = 5; // manufacturing grid

pub const CONT_SIZE: i32 = 160; // Cnt.a
pub const CONT_IN_ACTIV: i32 = 70; // Cnt.c
pub const PSD_OVER_TIE: i32 = 200; // npnG2.c, also used for the guard ring

pub const VIA_SIZE: i32 = 190; // V1.a, Vn.a
pub const VIA_ENDCAP: i32 = 50; // V1.c1, Vn.c1
pub const VIA1_IN_METAL1: i32 = 10; // V1.c

pub const CONT_SPACE: i32 = 180; // Cnt.b
pub const CONT_TO_GATE: i32 = 110; // Cnt.f
pub const CONT_IN_POLY: i32 = 70; // Cnt.d
pub const POLY_CONT_TO_ACTIV: i32 = 140; // Cnt.e
pub const CONT_ENDCAP: i32 = 50; // M1.c1
pub const GATE_ENDCAP: i32 = 180; // Gat.c
pub const METAL1_SPACE: i32 = 180; // M1.b
pub const METAL2_SPACE_WIDE: i32 = 220; // M2.e
pub const TGO_OVER_GATE: i32 = 340; // TGO.c, also covers TGO.a (0.27 um)
pub const PSD_OVER_PFET_GATE: i32 = 400; // pSD.i1
pub const PSD_TO_NFET_GATE: i32 = 400; // pSD.j1
pub const NWELL_OVER_ACTIV: i32 = 620; // NW.c1 and NW.e1, inside ThickGateOx

// sg13_hv devices, from the kit's PCell limits
pub const HV_MIN_WIDTH: i32 = 300; // nmosHV_minW, pmosHV_minW
pub const HV_NMOS_MIN_LENGTH: i32 = 450; // Gat.a3
pub const HV_PMOS_MIN_LENGTH: i32 = 400; // Gat.a4

// rppd and rhigh bodies, cap_cmim plates
pub const RESISTOR_MIN_WIDTH: i32 = 500; // Rppd.a, Rhi.a
pub const RESISTOR_MIN_LENGTH: i32 = 500; // Rppd.e, SalBlock length
pub const MIM_MIN_WIDTH: i32 = 1140; // MIM.a
pub const MIM_MIN_AREA: i64 = 1_300_000; // MIM.f, 1.3 um2 in nm2
pub const MIM_MAX_AREA: i64 = 5_625_000_000; // MIM.g, 5625 um2 in nm2

// cap_cmim stack: Metal5 bottom plate, MIM, Vmim, TopMetal1 top plate
pub const MIM_SPACE: i32 = 600; // MIM.b
pub const METAL5_OVER_MIM: i32 = 600; // MIM.c
pub const MIM_OVER_VMIM: i32 = 360; // MIM.d
pub const TOPMETAL1_TO_MIM: i32 = 600; // MIM.e
pub const VMIM_SIZE: i32 = 420; // TV1.a
pub const VMIM_SPACE: i32 = 840; // the kit's cmim PCell; the deck has no Vmim spacing of its own
pub const TOPMETAL1_OVER_VMIM: i32 = 420; // TV1.d
pub const TOPMETAL1_MIN_WIDTH: i32 = 1640; // TM1.a
pub const TOPMETAL1_SPACE: i32 = 1640; // TM1.b
pub const METAL5_MIN_WIDTH: i32 = 200; // M5.a
pub const METAL5_SPACE_WIDE: i32 = 600; // M5.f, lines over 10 um wide

// wiring resistance from the kit's Magic extraction deck, typical and high-end corners
pub const METAL1_SHEET_OHMS: [f64; 2] = [0.110, 0.135];
pub const METAL_SHEET_OHMS: [f64; 2] = [0.088, 0.103]; // Metal2 to Metal4
pub const VIA_OHMS: [f64; 2] = [9.0, 20.0]; // Via1 to Via3

pub fn on_grid(value: i32) -> bool {
    value % GRID == 0
}

/// Rounds down onto the manufacturing grid.
pub fn snap(value: i32) -> i32 {
    value - value.rem_euclid(GRID)
}

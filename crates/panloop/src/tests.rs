use std::path::PathBuf;

use crate::block::{self, Block, Content};
use crate::kit::{self, KitNpn, Ties};
use crate::npn_array::{self, ArraySpec, Junction, Placement, Slot};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn kit() -> KitNpn {
    KitNpn::load(&kit::kit_gds_path().expect("PDK_ROOT must be set")).expect("kit npn13G2 must load")
}

fn block_named(name: &str) -> Block {
    Block::load(root().join(format!("blocks/{name}.toml")).to_str().unwrap()).unwrap()
}

fn loop_core() -> Block {
    block_named("loop_core")
}

/// A description read as if it were a file in blocks/, beside the arrays it names.
fn parse_in_blocks(text: &str) -> crate::PanloopResult<Block> {
    Block::parse(text, root().join("blocks/edited.toml").to_str().unwrap())
}

/// The text of blocks/NAME.toml with one edit, which must find its place.
fn edited(name: &str, replace: &str, by: &str) -> String {
    let text = std::fs::read_to_string(root().join(format!("blocks/{name}.toml"))).unwrap();
    assert!(text.contains(replace), "{replace}");
    text.replace(replace, by)
}

fn array_of(block: &Block) -> &ArraySpec {
    match &block.content {
        Content::NpnArray(spec) => spec,
        other => panic!("{} is not an npn13G2 array: {other:?}", block.cell),
    }
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("panloop-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn junction(name: &str, units: usize) -> Junction {
    Junction { name: name.into(), units, collector: format!("C{name}"), base: "B".into(), emitter: "E".into() }
}

fn spec(rows: usize, columns: usize, junctions: Vec<Junction>) -> ArraySpec {
    ArraySpec::single("t", rows, columns, junctions, "VSS", Ties::Abutted)
}

mod kit_cell {
    use super::*;

    #[test]
    fn geometry_matches_the_kit_drawing() {
        let npn = kit();
        // tie ring 6.3 um x 6.71 um, 0.5 um wide, as drawn in sg13g2_pr.gds
        assert_eq!((npn.tie_outer.width(), npn.tie_outer.height(), npn.tie_width), (6300, 6710, 500));
        assert!(npn.collector.y0 > npn.emitter.y1, "collector strip lies above the emitter");
        assert!(npn.base.y1 < npn.emitter.y0, "base strip lies below the emitter");
        assert_eq!((npn.collector.y0, npn.collector.y1), (1010, 1250));
        assert_eq!((npn.base.y0, npn.base.y1), (-1260, -1020));
        assert_eq!(npn.pitch(Ties::Shared), (5800, 6210));
        assert_eq!(npn.pitch(Ties::Abutted), (5300, 5710));
        assert_eq!(npn.structs[0].name, kit::NPN_CELL);
    }

    #[test]
    fn missing_kit_file_fails() {
        let e = KitNpn::load("/nonexistent/nokit/sg13g2_pr.gds").unwrap_err().to_string();
        assert!(e.contains("cannot be read"), "{e}");
    }

    #[test]
    fn garbled_kit_file_fails() {
        let path = root().join("tests/cases/garbled_kit_gds.txt");
        let e = KitNpn::load(path.to_str().unwrap()).unwrap_err().to_string();
        assert!(e.contains("not a readable GDS library"), "{e}");
    }

    #[test]
    fn kit_without_npn_fails() {
        let mut lib = gds21::GdsLibrary::new("nokit");
        lib.structs.push(gds21::GdsStruct::new("nmos"));
        let e = KitNpn::from_library(&lib, "nokit.gds").unwrap_err().to_string();
        assert!(e.contains("has no npn13G2 cell"), "{e}");
    }
}

mod placement {
    use super::*;

    #[test]
    fn loop_core_junctions_are_centred() {
        let b = loop_core();
        let spec = array_of(&b);
        let p = npn_array::place(spec).unwrap();
        assert_eq!(p.rows(), 5);
        assert_eq!(p.columns(), 10);
        assert_eq!(p.groups, vec![0..4, 4..5]);
        for (j, junction) in spec.junctions.iter().enumerate() {
            assert_eq!(p.units_of(j).len(), junction.units, "{}", junction.name);
        }
        // TA and REF share the centre pair of the PTAT row, half a pitch either side
        for (name, dx, dy) in npn_array::centroid_offsets(&p, &spec.junctions, (5300, 5710)) {
            let expected = match name.as_str() {
                "TA" => -2650.0,
                "REF" => 2650.0,
                _ => 0.0,
            };
            assert!((dx - expected).abs() < 1e-6 && dy.abs() < 1e-6, "{name} is off centre by {dx}, {dy}");
        }
        assert!(p.dummies_at_row_ends());
    }

    #[test]
    fn minority_emitter_takes_the_centre_columns() {
        let b = loop_core();
        let spec = array_of(&b);
        let p = npn_array::place(spec).unwrap();
        for (j, junction) in spec.junctions.iter().enumerate() {
            let centre = p.units_of(j).iter().all(|&(r, c)| r < 4 && (c == 4 || c == 5));
            assert_eq!(centre, junction.emitter == "N3", "{}", junction.name);
        }
    }

    #[test]
    fn two_odd_junctions_take_the_centre_pair() {
        let p = npn_array::place(&spec(1, 4, vec![junction("A", 1), junction("B", 2), junction("C", 1)])).unwrap();
        assert_eq!(p.slots[0][2..4], [Slot::Unit(0), Slot::Unit(2)]);
        assert_eq!((p.slots[0][1], p.slots[0][4]), (Slot::Unit(1), Slot::Unit(1)));
        let e = npn_array::place(&spec(2, 4, vec![junction("A", 1), junction("B", 6), junction("C", 1)])).unwrap_err();
        assert!(e.to_string().contains("point-symmetric"), "{e}");
        let e =
            npn_array::place(&spec(1, 6, vec![junction("A", 1), junction("B", 3), junction("C", 1), junction("D", 1)]))
                .unwrap_err();
        assert!(e.to_string().contains("point-symmetric"), "{e}");
    }

    #[test]
    fn centroid_by_hand() {
        // A at (row 0, col 1), (0, 2), (1, 3): mean column 2, mean row 1/3; centre (2, 0.5)
        let a = Slot::Unit(0);
        let b = Slot::Unit(1);
        let d = Slot::Dummy;
        let p = Placement { slots: vec![vec![d, a, a, b, d], vec![d, b, b, a, d]], groups: vec![0..2] };
        let offsets = npn_array::centroid_offsets(&p, &[junction("A", 3), junction("B", 3)], (5300, 5710));
        let (_, dx, dy) = &offsets[0];
        assert!(dx.abs() < 1e-6, "x offset {dx}");
        assert!((dy + 5710.0 / 6.0).abs() < 1e-6, "y offset {dy}");
    }

    #[test]
    fn centroid_tolerance_is_half_a_pitch() {
        let pitch = (5300, 5710);
        let at = |dx: f64, dy: f64| vec![("A".to_string(), dx, dy)];
        assert!(npn_array::check_centroids("t", &at(2650.0, 0.0), pitch).is_ok());
        assert!(npn_array::check_centroids("t", &at(2655.0, 0.0), pitch).is_err());
        assert!(npn_array::check_centroids("t", &at(0.0, 2855.0), pitch).is_ok());
        assert!(npn_array::check_centroids("t", &at(0.0, -2860.0), pitch).is_err());
    }

    #[test]
    fn worst_centroid_is_named_in_either_order() {
        let pitch = (5300, 5710);
        let small = ("SMALL".to_string(), 2700.0, 0.0);
        let large = ("LARGE".to_string(), 0.0, 4000.0);
        for list in [vec![small.clone(), large.clone()], vec![large, small]] {
            let e = npn_array::check_centroids("t", &list, pitch).unwrap_err().to_string();
            assert!(e.contains("LARGE"), "{e}");
        }
    }

    #[test]
    fn units_must_fill_the_array() {
        let e = npn_array::place(&spec(2, 4, vec![junction("A", 4), junction("B", 2)])).unwrap_err();
        assert!(e.to_string().contains("do not fill"), "{e}");
    }

    #[test]
    fn odd_count_needs_a_centre_slot() {
        let e = npn_array::place(&spec(2, 4, vec![junction("A", 5), junction("B", 3)])).unwrap_err();
        assert!(e.to_string().contains("point-symmetric"), "{e}");
        let p = npn_array::place(&spec(3, 3, vec![junction("A", 5), junction("B", 4)])).unwrap();
        assert_eq!(p.slots[1][2], Slot::Unit(0));
    }

    #[test]
    fn dummies_sit_at_both_row_ends() {
        let p = npn_array::place(&spec(2, 4, vec![junction("A", 4), junction("B", 4)])).unwrap();
        for row in &p.slots {
            assert_eq!(row[0], Slot::Dummy);
            assert_eq!(row[row.len() - 1], Slot::Dummy);
            assert!(row[1..row.len() - 1].iter().all(|s| *s != Slot::Dummy));
        }
        let mut left = p.clone();
        left.slots[1][0] = Slot::Unit(0);
        assert!(!left.dummies_at_row_ends());
        let mut right = p.clone();
        right.slots[0][5] = Slot::Unit(1);
        assert!(!right.dummies_at_row_ends());
    }

    #[test]
    fn drawing_refuses_a_row_without_end_dummies() {
        let s = spec(2, 4, vec![junction("A", 4), junction("B", 4)]);
        let mut p = npn_array::place(&s).unwrap();
        p.slots[0][0] = Slot::Unit(0);
        let mut cell = crate::layout::Cell::new("t");
        let e = npn_array::draw(&s, &p, &kit(), &mut cell).unwrap_err().to_string();
        assert!(e.contains("no dummy"), "{e}");
    }
}

mod block_file {
    use super::*;

    fn with(replace: &str, by: &str) -> String {
        edited("loop_core", replace, by)
    }

    #[test]
    fn unknown_key_fails() {
        assert!(Block::parse(&with("columns = 8", "columns = 8\nlayers = 2"), "case").is_err());
    }

    #[test]
    fn groups_must_hold_every_junction() {
        let e = Block::parse(
            &with("emitter = \"TEMIT\"\ngroup = \"ptat\"", "emitter = \"TEMIT\"\ngroup = \"core\""),
            "case",
        )
        .unwrap_err();
        assert!(e.to_string().contains("names group core"), "{e}");
        let e =
            Block::parse(&with("emitter = \"TEMIT\"\ngroup = \"ptat\"", "emitter = \"TEMIT\""), "case").unwrap_err();
        assert!(e.to_string().contains("junction TB names no group"), "{e}");
        let e = Block::parse(&with("columns = 8", "columns = 8\nrows = 5"), "case").unwrap_err();
        assert!(e.to_string().contains("either rows"), "{e}");
        let e = Block::parse(&with("name = \"ptat\"\nrows = 1", "name = \"ptat\"\nrows = 2"), "case");
        let e = block::build(&e.unwrap(), &kit()).err().map(|e| e.to_string()).unwrap_or_default();
        assert!(e.contains("group ptat: 8 units do not fill 2 x 8 slots"), "{e}");
    }

    #[test]
    fn unknown_tie_mode_fails() {
        let e = Block::parse(&with("ties = \"abutted\"", "ties = \"touching\""), "case").unwrap_err();
        assert!(e.to_string().contains("shared or abutted"), "{e}");
    }

    #[test]
    fn every_terminal_must_be_a_port() {
        let e = Block::parse(&with("\"N3\", ", ""), "case").unwrap_err();
        assert!(e.to_string().contains("net N3 is not among the ports"), "{e}");
        let e = Block::parse(&with("\"VSS\"]", "\"VSS\", \"VDD\"]"), "case").unwrap_err();
        assert!(e.to_string().contains("port VDD"), "{e}");
    }

    #[test]
    fn netlist_has_one_instance_a_unit() {
        let b = loop_core();
        let p = npn_array::place(array_of(&b)).unwrap();
        let spice = crate::netlist::Subckt {
            name: b.cell.clone(),
            ports: b.ports.clone(),
            devices: block::array_devices(array_of(&b), &p),
        }
        .to_spice("blocks/loop_core.toml");
        let units: Vec<&str> = spice.lines().filter(|l| l.starts_with("XQ")).collect();
        assert_eq!(units.len(), 50);
        assert_eq!(units.iter().filter(|l| l.starts_with("XQZ_")).count(), 18);
        assert_eq!(units.iter().filter(|l| l.starts_with("XQY_")).count(), 2);
        assert_eq!(units.iter().filter(|l| l.starts_with("XQTB_")).count(), 6);
        assert_eq!(units.iter().filter(|l| l.starts_with("XQDUMMY_")).count(), 10);
        assert!(spice.contains("XQREF_1 BREF BREF EREF VSS npn13G2"));
        assert!(spice.contains("XQTA_1 TBASE TBASE VSS VSS npn13G2"));
        assert!(units.iter().all(|l| !l.contains(" m=")));
        assert!(spice.contains("XQY_1 IY N2 N3 VSS npn13G2 Nx=1 le=0.9u we=0.07u"));
    }
}

mod views {
    use super::*;

    #[test]
    fn gds_round_trip_keeps_the_kit_cell() {
        let npn = kit();
        let b = loop_core();
        let v = block::build(&b, &npn).unwrap();
        let dir = scratch("gds");
        block::write_views(&b, &v, &npn, dir.to_str().unwrap()).unwrap();
        let lib = gds21::GdsLibrary::open(dir.join("loop_core.gds")).unwrap();
        let top = lib.structs.iter().find(|s| s.name == "loop_core").unwrap();
        let refs = top
            .elems
            .iter()
            .filter(|e| matches!(e, gds21::GdsElement::GdsStructRef(r) if r.name == kit::NPN_CELL))
            .count();
        assert_eq!(refs, 50);
        let kit_lib = gds21::GdsLibrary::open(kit::kit_gds_path().unwrap()).unwrap();
        for name in [kit::NPN_CELL, "npn13G2_base_CDNS_675179387640"] {
            let ours = lib.structs.iter().find(|s| s.name == name).unwrap();
            let theirs = kit_lib.structs.iter().find(|s| s.name == name).unwrap();
            assert_eq!(ours.elems, theirs.elems, "{name} must be placed unmodified");
        }
    }

    #[test]
    fn lef_round_trip() {
        let npn = kit();
        let b = loop_core();
        let v = block::build(&b, &npn).unwrap();
        let dir = scratch("lef");
        block::write_views(&b, &v, &npn, dir.to_str().unwrap()).unwrap();
        let lef = lef21::LefLibrary::open(dir.join("loop_core.lef")).unwrap();
        let mac = &lef.macros[0];
        assert_eq!(mac.name, "loop_core");
        let mut pins: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
        pins.sort();
        let mut ports: Vec<&str> = b.ports.iter().map(|s| s.as_str()).collect();
        ports.sort();
        assert_eq!(pins, ports);
        // 10 columns at 5.3 um and 5 rows at 5.71 um over a 6.3 um x 6.71 um ring,
        // plus 0.3 um gap, 0.5 um guard ring and 0.2 um pSD on each side
        let by_hand = (9.0 * 5.3 + 6.3 + 2.0) * (4.0 * 5.71 + 6.71 + 2.0);
        assert!((v.area_um2 - by_hand).abs() < 0.01, "{} against {by_hand}", v.area_um2);
        let (w, h) = mac.size.clone().unwrap();
        let area: f64 = (w * h).to_string().parse().unwrap();
        assert!((area - v.area_um2).abs() < 0.01, "{area} against {}", v.area_um2);
    }

    #[test]
    fn layout_is_on_grid_and_repeatable() {
        let npn = kit();
        let b = loop_core();
        let first = block::build(&b, &npn).unwrap();
        let second = block::build(&b, &npn).unwrap();
        let (first_layout, second_layout) = (first.layout.unwrap(), second.layout.unwrap());
        first_layout.check_grid().unwrap();
        assert_eq!(first_layout.shapes, second_layout.shapes);
        assert_eq!(first.spice, second.spice);
    }
}

mod mirror {
    use super::*;
    use crate::mirror_pair::{self, test_pair, MosKind, Side};

    fn with(replace: &str, by: &str) -> String {
        edited("mirror_pair", replace, by)
    }

    #[test]
    fn kit_minimum_width() {
        let mut p = test_pair(MosKind::Nmos);
        p.finger_width = 300;
        assert!(p.check().is_ok());
        p.finger_width = 295;
        let e = p.check().unwrap_err().to_string();
        assert!(e.contains("under the sg13_hv_nmos minimum of 300 nm"), "{e}");
    }

    #[test]
    fn kit_minimum_length_per_model() {
        let mut n = test_pair(MosKind::Nmos);
        n.length = 450;
        assert!(n.check().is_ok());
        n.length = 445;
        assert!(n.check().unwrap_err().to_string().contains("minimum of 450 nm"));
        let mut p = test_pair(MosKind::Pmos);
        p.length = 400;
        assert!(p.check().is_ok());
        p.length = 395;
        assert!(p.check().unwrap_err().to_string().contains("minimum of 400 nm"));
    }

    #[test]
    fn unknown_model_fails() {
        let e = Block::parse(&with("sg13_hv_nmos", "sg13_lv_nmos"), "case").unwrap_err().to_string();
        assert!(e.contains("not an sg13_hv MOS model"), "{e}");
    }

    #[test]
    fn off_grid_length_fails() {
        let e = Block::parse(&with("length = 1.0", "length = 1.002"), "case").unwrap_err().to_string();
        assert!(e.contains("not a length on the 5 nm grid"), "{e}");
    }

    #[test]
    fn net_missing_from_the_ports_fails() {
        let e = Block::parse(&with("\"S\", ", ""), "case").unwrap_err().to_string();
        assert!(e.contains("net S is not among the ports"), "{e}");
    }

    #[test]
    fn finger_count_must_allow_abba() {
        let mut p = test_pair(MosKind::Nmos);
        for bad in [0, 2, 6] {
            p.fingers = bad;
            assert!(p.check().is_err(), "{bad} fingers");
        }
        p.fingers = 8;
        assert!(p.check().is_ok());
    }

    #[test]
    fn finger_pairs_share_a_centroid() {
        for fingers in [4, 8, 12] {
            let mut p = test_pair(MosKind::Nmos);
            p.fingers = fingers;
            let order = p.pattern();
            let mean = |side: Side| {
                let at: Vec<f64> = (0..order.len()).filter(|&i| order[i] == side).map(|i| i as f64).collect();
                assert_eq!(at.len(), fingers / 2);
                at.iter().sum::<f64>() / at.len() as f64
            };
            assert!((mean(Side::A) - mean(Side::B)).abs() < 1e-9, "{order:?}");
        }
        assert_eq!(test_pair(MosKind::Nmos).pattern(), vec![Side::A, Side::B, Side::B, Side::A]);
    }

    #[test]
    fn drawn_gates_match_the_netlist() {
        let p = test_pair(MosKind::Nmos);
        let mut cell = crate::layout::Cell::new("pair");
        mirror_pair::draw(&p, &mut cell).unwrap();
        // 8 gate fingers, 2 dummies and the strap
        let fingers = cell.rects(crate::tech::GATPOLY).iter().filter(|r| r.width() == p.length).count();
        assert_eq!(fingers, 2 * p.fingers + 2);
        let spice = crate::netlist::Subckt { name: "pair".into(), ports: p.nets(), devices: p.devices() }.to_spice("t");
        assert!(spice.contains("XMA DA G S VSS sg13_hv_nmos w=8u l=1u ng=4"), "{spice}");
        assert!(spice.contains("XMDUMMY_2 S S S VSS sg13_hv_nmos w=2u l=1u ng=1"), "{spice}");
        assert!(!spice.contains(" m="));
    }

    #[test]
    fn area_by_hand() {
        // gate pitch 1.0 + 2 x 0.11 + 0.16 = 1.38 um over 10 gates, 0.15 um of Activ beyond each outer
        // column centre, and ThickGateOx 0.34 um beyond: 14.1 + 0.68 = 14.78 um wide. Height from the
        // gate strap top (2.0 + 0.18 + 0.3 um) down to the body tie, whose top sits 0.25 um under the
        // lowest column end (track 2 centre at -1.59 um, less 0.145 um), 0.36 um tall, plus 0.34 um
        // of ThickGateOx at both ends: 2.82 + 2.685 = 5.505 um.
        let b = block_named("mirror_pair");
        let v = block::build(&b, &kit()).unwrap();
        assert!((v.area_um2 - 14.78 * 5.505).abs() < 1e-6, "{}", v.area_um2);
        let p = block_named("mirror_pair_pmos");
        // NWell 0.62 um beyond the Activ in x, ThickGateOx still the top and bottom extent
        let v = block::build(&p, &kit()).unwrap();
        assert!((v.area_um2 - 15.34 * 5.785).abs() < 1e-6, "{}", v.area_um2);
    }

    #[test]
    fn lef_and_gds_round_trip() {
        let npn = kit();
        for (name, rail, use_) in
            [("mirror_pair", "VSS", lef21::LefPinUse::Ground), ("mirror_pair_pmos", "VDD", lef21::LefPinUse::Power)]
        {
            let b = block_named(name);
            let v = block::build(&b, &npn).unwrap();
            let dir = scratch(name);
            block::write_views(&b, &v, &npn, dir.to_str().unwrap()).unwrap();
            let lef = lef21::LefLibrary::open(dir.join(format!("{name}.lef"))).unwrap();
            let mac = &lef.macros[0];
            let mut pins: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
            pins.sort();
            let mut ports = vec!["DA", "DB", "G", "S", rail];
            ports.sort();
            assert_eq!(pins, ports);
            let body = mac.pins.iter().find(|p| p.name == rail).unwrap();
            assert_eq!(body.use_, Some(use_));
            let lib = gds21::GdsLibrary::open(dir.join(format!("{name}.gds"))).unwrap();
            assert_eq!(lib.structs.len(), 1, "no kit cell is placed in a MOS pair");
            assert_eq!(lib.structs[0].name, name);
        }
    }
}

mod schematic {
    use super::*;
    use crate::schematic::ResistorKind;

    /// The schematic alone: an edit of one device's size would otherwise be refused by its row first.
    fn parse(text: &str) -> Result<Block, String> {
        let source = root().join("blocks/edited.toml");
        let schematic = text.split("\n# LAYOUT ROWS").next().unwrap_or(text);
        Block::parse(schematic, source.to_str().unwrap()).map_err(|e| e.to_string())
    }

    fn refused(replace: &str, by: &str, message: &str) {
        let err = parse(&edited("squaring_reciprocal", replace, by)).unwrap_err();
        assert!(err.contains(message), "{err}");
    }

    #[test]
    fn squaring_reciprocal_netlist() {
        let b = block_named("squaring_reciprocal");
        let Content::Schematic(s) = &b.content else { panic!("not a schematic") };
        assert_eq!(s.units(), 18 + 6 + 2 + 6 + 1 + 7);
        assert_eq!((s.mos.len(), s.resistors.len(), s.capacitors.len()), (22 + 35, 4 + 6, 5));
        assert_eq!(s.resistors.iter().filter(|r| r.kind == ResistorKind::Rhigh).count(), 1);
        let v = block::build(&b, &kit()).unwrap();
        assert!(v.layout.is_none());
        assert!(v.spice.contains(
            ".subckt squaring_reciprocal IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS\n"
        ));
        assert!(v.spice.contains("XMSN1 N1 G1 VSS VSS sg13_hv_nmos w=60u l=1u ng=6\n"));
        assert!(v.spice.contains("XMFS VREFA IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=2\n"));
        assert!(v.spice.contains("XRT VREFA VREFB VSS rppd w=0.5u l=3.4u\n"));
        assert!(v.spice.contains("XMTW0 TS0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=1.08u ng=1\n"));
        assert!(v.spice.contains("XMTSFL VREFB TRIMOFF TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1\n"));
        assert!(v.spice.contains("XMLSY VSS IY G2 G2 sg13_hv_pmos w=8u l=1u ng=2\n"));
        assert!(v.spice.contains("XCFY IY G2 cap_cmim w=4u l=4u\n"));
        assert!(v.spice.contains("XRE_1 EREF RE_1 VSS rhigh w=0.5u l=3.165u\n"));
        assert!(v.spice.contains("XRE_8 RE_7 VSS VSS rhigh w=0.5u l=3.165u\n"));
        assert!(v.spice.contains("XRCY_6 RCY_5 CCY VSS rppd w=0.5u l=3.1u\n"));
        assert!(v.spice.contains("XMFN2 VDD G2 N2 VSS sg13_hv_nmos w=4u l=1u ng=1\n"));
        assert!(!v.spice.contains("XMCY "), "Qy has no cascode");
        assert!(v.spice.contains("XCCX1 CCX1 VSS cap_cmim w=20u l=20u\n"));
        assert!(!v.spice.contains(" m="), "instances are repeated, never multiplied");
        assert!(v
            .spice
            .contains("XARRAY CZ CX1 IY CX2 VREFA N2 VREFB N1 N3 TBASE TCOL TEMIT BREF EREF VSS loop_core\n"));
        assert_eq!(v.spice.lines().filter(|l| l.starts_with("XQ")).count(), 0, "the array's netlist holds the units");
    }

    #[test]
    fn qy_collector_is_the_iy_pin() {
        let array = loop_core();
        let y = array_of(&array).junctions.iter().find(|j| j.name == "Y").unwrap();
        assert_eq!((y.collector.as_str(), y.base.as_str(), y.emitter.as_str()), ("IY", "N2", "N3"));
        assert_eq!(array.ports[..4], ["CZ", "CX1", "IY", "CX2"]);
        assert!(!array.ports.contains(&"CY".to_string()));

        // the cell passes its IY pin to the array, and only LSY's gate senses it
        let b = block_named("squaring_reciprocal");
        let Content::Schematic(s) = &b.content else { panic!("not a schematic") };
        let instance = s.array.as_ref().unwrap();
        assert_eq!(instance.ports[2], "IY");
        let on_iy: Vec<(&str, &str)> = s
            .mos
            .iter()
            .flat_map(|m| {
                [("drain", &m.drain), ("gate", &m.gate), ("source", &m.source), ("body", &m.body)]
                    .into_iter()
                    .filter(|(_, net)| *net == "IY")
                    .map(|(terminal, _)| (m.name.as_str(), terminal))
            })
            .collect();
        assert_eq!(on_iy, [("LSY", "gate")]);
        assert!(s.mos.iter().all(|m| ![&m.drain, &m.gate, &m.source, &m.body].contains(&&"CY".to_string())));
        let lsy = s.mos.iter().find(|m| m.name == "LSY").unwrap();
        let fn2 = s.mos.iter().find(|m| m.name == "FN2").unwrap();
        assert_eq!((lsy.source.as_str(), lsy.body.as_str(), fn2.gate.as_str()), ("G2", "G2", "G2"));
    }

    #[test]
    fn junction_array_must_hold_the_trim_core() {
        refused("core_units = 6", "core_units = 7", "junction_array loop_core does not hold the trim's junction TB");
        refused("junction_array = \"loop_core\"", "junction_array = \"nokit_array\"", "nokit_array.toml");
        refused("junction_array = \"loop_core\"", "junction_array = \"mirror_pair\"", "is not an npn13G2 array");
        let own = "junction_array = \"loop_core\"\n\n[[junction]]\nname = \"Q\"\nunits = 1\ncollector = \"IZ\"\nbase = \"VDD\"\nemitter = \"VSS\"\n";
        refused("junction_array = \"loop_core\"\n", own, "lists no junctions of its own");
    }

    #[test]
    fn writes_only_the_netlist() {
        let npn = kit();
        let b = block_named("squaring_reciprocal");
        let v = block::build(&b, &npn).unwrap();
        let dir = scratch("schematic");
        block::write_views(&b, &v, &npn, dir.to_str().unwrap()).unwrap();
        assert!(dir.join("squaring_reciprocal.spice").exists());
        assert!(!dir.join("squaring_reciprocal.gds").exists());
        assert!(!dir.join("squaring_reciprocal.lef").exists());
    }

    #[test]
    fn mos_just_under_the_kit_minimum_is_refused() {
        let ls1 = "gate = \"IX\"\nsource = \"G1\"\nbody = \"VSS\"\nfinger_width = 2.0\nlength = 2.0";
        parse(&edited("squaring_reciprocal", ls1, &ls1.replace("finger_width = 2.0", "finger_width = 0.3"))).unwrap();
        refused(
            ls1,
            &ls1.replace("finger_width = 2.0", "finger_width = 0.295"),
            "LS1: finger width 295 nm is under the sg13_hv_nmos minimum of 300 nm",
        );
        parse(&edited("squaring_reciprocal", ls1, &ls1.replace("length = 2.0", "length = 0.45"))).unwrap();
        refused(
            ls1,
            &ls1.replace("length = 2.0", "length = 0.445"),
            "LS1: gate length 445 nm is under the sg13_hv_nmos minimum of 450 nm",
        );
        let p0 = "gate = \"VBP\"\nsource = \"VDD\"\nbody = \"VDD\"\nfinger_width = 4.0\nlength = 2.0\n\n# REFERENCE";
        parse(&edited("squaring_reciprocal", p0, &p0.replace("length = 2.0", "length = 0.4"))).unwrap();
        refused(
            p0,
            &p0.replace("length = 2.0", "length = 0.395"),
            "P0: gate length 395 nm is under the sg13_hv_pmos minimum of 400 nm",
        );
    }

    #[test]
    fn passives_just_under_the_kit_minimum_are_refused() {
        let re = "b = \"VSS\"\nbody = \"VSS\"\nwidth = 0.5\nlength = 25.32";
        refused(re, &re.replace("width = 0.5", "width = 0.495"), "E is smaller than the kit's 0.5 um");
        refused(re, &re.replace("length = 25.32", "length = 0.495"), "E is smaller than the kit's 0.5 um");
        // eight segments: 0.5 um each is the least, and each must fall on the grid
        parse(&edited("squaring_reciprocal", re, &re.replace("length = 25.32", "length = 4.0"))).unwrap();
        refused(re, &re.replace("length = 25.32", "length = 3.96"), "E does not split into 8 equal segments");
        refused(re, &re.replace("length = 25.32", "length = 25.33"), "E does not split into 8 equal segments");
        refused("rt_width = 0.5", "rt_width = 0.495", "T is smaller than the kit's 0.5 um");
        let cb = "minus = \"XF\"\nwidth = 16.0\nlength = 16.0";
        parse(&edited("squaring_reciprocal", cb, "minus = \"XF\"\nwidth = 1.14\nlength = 1.145")).unwrap();
        refused(cb, "minus = \"XF\"\nwidth = 1.135\nlength = 14.0", "MIM minimum");
        refused(cb, "minus = \"XF\"\nwidth = 1.14\nlength = 1.14", "MIM minimum");
        // 1.2996 um2
    }

    #[test]
    fn unknown_models_are_refused() {
        refused("model = \"sg13_hv_pmos\"", "model = \"nokit_pmos\"", "nokit_pmos is not an sg13_hv MOS model");
        refused("model = \"rhigh\"", "model = \"nokit_res\"", "nokit_res is not rppd or rhigh");
    }

    #[test]
    fn nets_and_ports_must_connect() {
        refused("drain = \"XF\"\ngate = \"VCAS\"", "drain = \"XF2\"\ngate = \"VCAS\"", "touches only one terminal");
        refused("\"VSS\"]", "\"VSS\", \"NC\"]", "port NC is not a device terminal");
        let spare = |list: &str| format!("\"VSS\", \"NC\"]\nspare_ports = [{list}]");
        parse(&edited("squaring_reciprocal", "\"VSS\"]", &spare("\"NC\""))).unwrap();
        refused("\"VSS\"]", &spare("\"NC\", \"IBIAS\""), "spare port IBIAS is used by a device");
        refused("\"VSS\"]", &spare("\"NC\", \"NOPIN\""), "spare port NOPIN is not among the ports");
        refused("name = \"LS3\"", "name = \"LS1\"", "device XMLS1 is named twice");
        refused("ground = \"VSS\"\n", "", "needs a ground net");
    }

    #[test]
    fn garbled_description_is_refused() {
        refused("finger_width = 10.0\nlength = 1.0\nfingers = 6", "finger_width = \"ten\"", "not a block description");
        refused("[[capacitor]]\nname = \"B\"", "[[capacitor]]\nname = \"B\"\nvalue = 1", "not a block description");
    }
}

mod gain_trim {
    use super::*;
    use crate::mirror_pair::MosKind;
    use crate::schematic::Mos;
    use crate::trim::{self, Trim, TrimSpec};

    fn spec(bits: usize) -> TrimSpec {
        TrimSpec {
            cell: "t".into(),
            bits,
            step: 0.011,
            core_units: 6,
            rt_width: 500,
            rt_length: 3400,
            high: "VREFA".into(),
            low: "VREFB".into(),
            bias: "IBIAS".into(),
            supply: "VDD".into(),
            ground: "VSS".into(),
            code: "TRIM".into(),
            off: "TRIMOFF".into(),
        }
    }

    fn width(trim: &Trim, name: &str) -> i32 {
        let m = trim.mos.iter().find(|m| m.name == name).unwrap();
        m.finger_width * m.fingers as i32
    }

    fn refused(spec: TrimSpec, message: &str) {
        let e = trim::generate(&spec).unwrap_err().to_string();
        assert!(e.contains(message), "{e}");
    }

    fn size(trim: &Trim, name: &str) -> (i32, i32) {
        let m = trim.mos.iter().find(|m| m.name == name).unwrap();
        (m.finger_width * m.fingers as i32, m.length)
    }

    fn terminals<'a>(trim: &'a Trim, name: &str) -> (MosKind, &'a str, &'a str, &'a str, &'a str) {
        let m = trim.mos.iter().find(|m| m.name == name).unwrap();
        (m.kind, &m.drain, &m.gate, &m.source, &m.body)
    }

    fn stack(trim: &Trim, bit: usize) -> Vec<&Mos> {
        trim.mos.iter().filter(|m| m.name.starts_with(&format!("TD{bit}")) && m.name.len() == 4).collect()
    }

    #[test]
    fn six_bits_as_designed() {
        let t = trim::generate(&spec(6)).unwrap();
        let units: usize = t.junctions.iter().map(|j| j.units).sum();
        assert_eq!((units, t.mos.len(), t.resistors.len()), (7, 35, 6));
        assert_eq!(t.segments, 5);
        assert!((t.designed_step - 6f64.ln() / 160.0).abs() < 1e-12, "{}", t.designed_step);
        let parallel: Vec<i32> = (2..6).map(|b| width(&t, &format!("TD{b}"))).collect();
        assert_eq!(parallel, [2000, 4000, 8000, 16000]);
        assert_eq!(width(&t, "TNR"), 16000);
        assert!(t.mos.iter().filter(|m| m.name.starts_with("TD") || m.name == "TNR").all(|m| m.finger_width == 2000));
        // bits under one finger stack fingers in series from TDX down to the switch
        let low = stack(&t, 0);
        assert_eq!(low.len(), 4);
        assert_eq!((low[0].drain.as_str(), low[3].source.as_str()), ("TDX", "TS0"));
        assert!(low.windows(2).all(|pair| pair[0].source == pair[1].drain));
        assert_eq!(stack(&t, 1).len(), 2);
        let switches: Vec<(i32, i32)> = (0..6).map(|b| size(&t, &format!("TW{b}"))).collect();
        assert_eq!(switches, [(300, 1080), (300, 540), (500, 450), (1000, 450), (2000, 450), (4000, 450)]);
        assert_eq!(size(&t, "TWR"), (4000, 450));
        assert_eq!(t.code_pins, ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5"]);
        assert_eq!(t.off_pin, "TRIMOFF");
    }

    #[test]
    fn trim_off_steers_both_copies_to_high() {
        let t = trim::generate(&spec(6)).unwrap();

        // inverter
        assert_eq!(terminals(&t, "TIP"), (MosKind::Pmos, "TON", "TRIMOFF", "VDD", "VDD"));
        assert_eq!(terminals(&t, "TIN"), (MosKind::Nmos, "TON", "TRIMOFF", "VSS", "VSS"));

        // the fixed source reaches VREFB while TRIMOFF is low, VREFA while it is high
        assert_eq!(terminals(&t, "TCF"), (MosKind::Pmos, "TFD", "VREFA", "TFS", "VDD"));
        assert_eq!(terminals(&t, "TSFL"), (MosKind::Pmos, "VREFB", "TRIMOFF", "TFD", "VDD"));
        assert_eq!(terminals(&t, "TSFH"), (MosKind::Pmos, "VREFA", "TON", "TFD", "VDD"));

        // and so does the DAC sink
        assert_eq!(terminals(&t, "TCD"), (MosKind::Nmos, "TDD", "TNC", "TDX", "VSS"));
        assert_eq!(terminals(&t, "TSDL"), (MosKind::Nmos, "VREFB", "TON", "TDD", "VSS"));
        assert_eq!(terminals(&t, "TSDH"), (MosKind::Nmos, "VREFA", "TRIMOFF", "TDD", "VSS"));

        // only the two low-side switches reach VREFB, so Rt carries no trim current with the trim off
        let on_low: Vec<&str> = t
            .mos
            .iter()
            .filter(|m| [&m.drain, &m.gate, &m.source].iter().any(|n| *n == "VREFB"))
            .map(|m| m.name.as_str())
            .collect();
        assert_eq!(on_low, ["TSFL", "TSDL"]);
        for name in ["TIP", "TSFL", "TSFH", "TSDL", "TSDH"] {
            assert_eq!(size(&t, name), (4000, 500), "{name}");
        }
        assert_eq!(size(&t, "TIN"), (2000, 500));

        let t = trim::generate(&TrimSpec { off: "TRIMOFF_N".into(), ..spec(5) }).unwrap();
        assert_eq!(t.off_pin, "TRIMOFF_N");
        assert_eq!(terminals(&t, "TSFL").2, "TRIMOFF_N");
        assert!(t.nets().contains(&"TRIMOFF_N".to_string()));
        assert!(!t.nets().contains(&"TRIMOFF".to_string()));
    }

    #[test]
    fn five_bits() {
        let t = trim::generate(&spec(5)).unwrap();
        assert_eq!(width(&t, "TD4"), 16000);
        assert_eq!(width(&t, "TD1"), 2000);
        assert_eq!(stack(&t, 0).len(), 2);
        assert!(t.mos.iter().all(|m| !m.name.starts_with("TD5")));
        // ln 6 / (16 x 0.011) = 10.2
        assert_eq!(t.segments, 10);
    }

    #[test]
    fn limits() {
        refused(spec(4), "a trim of 4 bits");
        refused(spec(7), "a trim of 7 bits");
        refused(TrimSpec { core_units: 1, ..spec(6) }, "a PTAT core of 1:1");
        refused(TrimSpec { core_units: 9, ..spec(6) }, "a PTAT core of 1:9");
        // ln 6 / (32 x 0.2) = 0.28 segments, and 0.7 rounds to one segment 30 % off
        refused(TrimSpec { step: 0.2, ..spec(6) }, "over twice");
        refused(TrimSpec { step: 0.08, ..spec(6) }, "more than 25 %");
    }

    #[test]
    fn description() {
        let with = |replace: &str, by: &str| parse_in_blocks(&edited("squaring_reciprocal", replace, by));
        let e = with("core_units = 6", "core_units = 6\nunits = 6").unwrap_err().to_string();
        assert!(e.contains("not a block description"), "{e}");
        let e = with("bits = 6", "bits = \"six\"").unwrap_err().to_string();
        assert!(e.contains("not a block description"), "{e}");
        let e = with("\"TRIM5\", ", "").unwrap_err().to_string();
        assert!(e.contains("trim code pin TRIM5 is not among the ports"), "{e}");
        let e = with("\"TRIMOFF\", ", "").unwrap_err().to_string();
        assert!(e.contains("trim-off pin TRIMOFF is not among the ports"), "{e}");
        let e = with("off = \"TRIMOFF\"\n", "").unwrap_err().to_string();
        assert!(e.contains("not a block description"), "{e}");
        let e = with("source = \"BREF\"", "source = \"TBASE\"").unwrap_err().to_string();
        assert!(e.contains("net TBASE of the block is also an inner net of the trim"), "{e}");
    }
}

mod hand_analysis {
    use super::*;
    use crate::analysis::{self, evaluate, Effects, Npn, Point, References, Units};
    use crate::schematic::ResistorKind;
    use std::collections::HashMap;

    const CELL: Units = Units { z: 18, x1: 6, y: 2, x2: 6 };

    fn models() -> String {
        analysis::models_dir().expect("PDK_ROOT must be set")
    }

    fn npn(corner: &str) -> Npn {
        Npn::from_kit(&models(), corner).unwrap()
    }

    fn term(p: &analysis::Prediction, name: &str) -> f64 {
        p.terms.iter().find(|(n, _)| *n == name).unwrap().1
    }

    fn thermal_voltage(temp_c: f64) -> f64 {
        8.617_333_262e-5 * (temp_c + 273.15)
    }

    /// Base current of one unit at 27 C from the ideal exponential, IBEI and IBEN.
    fn base_current(npn: &Npn, ic: f64) -> f64 {
        let ut = thermal_voltage(27.0);
        let vbe = npn.nf * ut * (ic / npn.is).ln();
        npn.ibei * (vbe / (npn.nei * ut)).exp() + npn.iben * (vbe / (npn.nen * ut)).exp()
    }

    /// A copy of the kit's two HBT files with one edit, in a folder of its own.
    fn edited_models(folder: &str, file: &str, replace: &str, by: &str) -> String {
        let dir = std::env::temp_dir().join(format!("panloop_analysis_{folder}_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        for name in ["cornerHBT.lib", "sg13g2_hbt_mod.lib"] {
            let text = String::from_utf8_lossy(&std::fs::read(format!("{}/{name}", models())).unwrap()).into_owned();
            let text = if name == file {
                assert!(text.contains(replace), "{replace} not in {name}");
                text.replacen(replace, by, 1)
            } else {
                text
            };
            std::fs::write(dir.join(name), text).unwrap();
        }
        dir.to_str().unwrap().to_string()
    }

    #[test]
    fn model_expressions() {
        let vars: HashMap<String, f64> = [("Nx".to_string(), 1.0), ("vbic_is".to_string(), 0.74)].into_iter().collect();
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-12 * b.abs().max(1e-30);
        assert!(close(evaluate("'4.81E-17*(Nx*0.25)*vbic_is'", &vars).unwrap(), 4.81e-17 * 0.25 * 0.74));
        assert!(close(evaluate("3.26E+03*(4/Nx)**0.9", &vars).unwrap(), 3260.0 * 4f64.powf(0.9)));
        assert!(close(evaluate("-2+3*2**2", &vars).unwrap(), 10.0));
        assert_eq!(evaluate(".00E-04*(Nx*0.25)", &vars).unwrap(), 0.0);
        for garbled in ["2*(3", "2*foo", "2 3", "", "2*", "1.2.3"] {
            assert!(evaluate(garbled, &vars).is_err(), "{garbled} was read");
        }
    }

    #[test]
    fn kit_card_per_corner() {
        let typical = npn("hbt_typ");
        assert!((typical.re - 28.52).abs() < 1e-9);
        assert!((typical.is - 4.81e-17 * 0.25).abs() < 1e-30);
        assert!((typical.ikf - 0.009 * 0.25).abs() < 1e-15);
        assert_eq!((typical.vef, typical.ver), (189.0, 5.3));
        assert!((typical.rth - 3260.0 * 4f64.powf(0.9)).abs() < 1e-6);
        let worst = npn("hbt_wcs");
        assert!((worst.re - 28.52 * 1.27).abs() < 1e-9);
        assert!((worst.ibei - typical.ibei * 1.33).abs() < 1e-30);
    }

    #[test]
    fn missing_or_garbled_model_fails() {
        assert!(Npn::from_kit("/nonexistent/models", "hbt_typ").is_err());
        let e = Npn::from_kit(&models(), "hbt_nokit").unwrap_err().to_string();
        assert!(e.contains("no section hbt_nokit"), "{e}");
        let garbled = edited_models(
            "garbled",
            "sg13g2_hbt_mod.lib",
            "+ re = '7.13E+00*(4/Nx)**1*vbic_re'",
            "+ re = '7.13E+00*(4/Nx'",
        );
        let e = Npn::from_kit(&garbled, "hbt_typ").unwrap_err().to_string();
        assert!(e.contains("parameter re"), "{e}");
        let missing = edited_models("missing", "sg13g2_hbt_mod.lib", "+ vef = 189", "+ vxf = 189");
        let e = Npn::from_kit(&missing, "hbt_typ").unwrap_err().to_string();
        assert!(e.contains("no parameter vef"), "{e}");
        let corner = edited_models("corner", "cornerHBT.lib", ".param vbic_re = 1.27", ".param vbic_re = 1.27x");
        assert!(Npn::from_kit(&corner, "hbt_wcs").is_err());
    }

    // ngspice op of the kit's resistors alone, 10 mV across each, 2026-12-22
    #[test]
    fn resistors_against_ngspice() {
        let cases = [
            (ResistorKind::Rppd, 4.6e-6, "res_typ", 27.0, 2475.938),
            (ResistorKind::Rppd, 4.6e-6, "res_wcs", 125.0, 2749.177),
            (ResistorKind::Rppd, 10e-6, "res_bcs", -40.0, 4675.374),
            (ResistorKind::Rhigh, 26e-6, "res_typ", 27.0, 84510.48),
            (ResistorKind::Rhigh, 26e-6, "res_wcs", -40.0, 122819.7),
        ];
        for (kind, length, corner, temp, ngspice) in cases {
            let ohms = analysis::resistor_ohms(&models(), kind, 0.5e-6, length, corner, temp).unwrap();
            assert!((ohms / ngspice - 1.0).abs() < 1e-3, "{kind:?} {corner} {temp}: {ohms} against {ngspice}");
        }
        assert!(analysis::resistor_ohms(&models(), ResistorKind::Rppd, 0.5e-6, 4.6e-6, "res_nokit", 27.0).is_err());
    }

    // first-order hand values: each drop in the loop over NF UT
    #[test]
    fn terms_by_hand() {
        let typical = npn("hbt_typ");
        let point = Point { ix: 2e-6, iy: 20e-6, temp_c: 27.0, vcb: [0.0; 4], vref_offset: 0.0 };
        let rt_ohms = 2475.9;
        let p = analysis::predict(&typical, CELL, References::Shared { buffer_ohms: 150.0, rt_ohms }, point).unwrap();
        let nf_ut = typical.nf * thermal_voltage(27.0);

        // Vbe(z) + Vbe(y) - Vbe(x1) - Vbe(x2) grows by re (Jz + Jy - Jx1 - Jx2)
        let densities = 0.2e-6 / 18.0 + 20e-6 / 2.0 - 2.0 * 2e-6 / 6.0;
        let hand = -typical.re * densities / nf_ut;
        let re = term(&p, "emitter_resistance");
        assert!((re / hand - 1.0).abs() < 0.03, "emitter resistance {re} against {hand}");

        // high injection adds UT J / IKF in the same pattern
        let hand = -thermal_voltage(27.0) * densities / typical.ikf / nf_ut;
        let injection = term(&p, "high_injection");
        assert!((injection / hand - 1.0).abs() < 0.1, "high injection {injection} against {hand}");

        // Qx2's base current through Rt raises VREFA - VREFB, so Iz rises
        let hand = rt_ohms * 6.0 * base_current(&typical, 2e-6 / 6.0) / nf_ut;
        let rt = term(&p, "reference_b");
        assert!(rt > 0.0 && (rt / hand - 1.0).abs() < 0.03, "Rt term {rt} against {hand}");

        // one buffer drives both bases, so its drop leaves the loop alone
        assert!(term(&p, "reference_a").abs() < 1e-6);
        assert!(p.vrefa_drop > 0.0);

        // the hot Qy runs at lower Vbe, so Iz rises
        let heating = term(&p, "self_heating");
        assert!(heating > 0.0 && p.temp_rise_c[2] > p.temp_rise_c[0]);
    }

    // VREFA 30 mV above VREFB: the Vbe sum of each side differs by 30 mV, so the sides' reverse Early
    // charges differ by C(Vbe) 30 mV and Iz falls by that over VER q1
    #[test]
    fn reverse_early_follows_the_reference_offset() {
        let typical = npn("hbt_typ");
        let offset = 0.03;
        let point = Point { ix: 10e-6, iy: 10e-6, temp_c: 27.0, vcb: [0.2; 4], vref_offset: offset };
        let p = analysis::predict(&typical, CELL, References::Separate { a_ohms: 0.0, b_ohms: 0.0 }, point).unwrap();
        let nf_ut = typical.nf * thermal_voltage(27.0);
        assert!((p.reference_gain / (offset / nf_ut).exp() - 1.0).abs() < 1e-9);
        assert!((p.iz_ideal / (10e-6 * p.reference_gain) - 1.0).abs() < 1e-9);

        let iz = 10e-6 * p.reference_gain;
        let densities = [iz / 18.0, 10e-6 / 6.0, 10e-6 / 2.0, 10e-6 / 6.0];
        let mean = densities.iter().map(|j| nf_ut * (j / typical.is).ln()).sum::<f64>() / 4.0;
        let capacitance = (1.0 - mean / typical.pe).powf(-typical.me);
        let q1 = 1.0
            + typical.pe * (1.0 - (1.0 - mean / typical.pe).powf(1.0 - typical.me)) / (1.0 - typical.me) / typical.ver;
        let hand = -capacitance * offset / typical.ver / q1;
        let reverse = term(&p, "reverse_early");
        assert!((reverse / hand - 1.0).abs() < 0.03, "reverse Early {reverse} against {hand}");

        // the offset swapped swaps the term
        let swapped = analysis::predict(
            &typical,
            CELL,
            References::Separate { a_ohms: 0.0, b_ohms: 0.0 },
            Point { vref_offset: -offset, ..point },
        )
        .unwrap();
        assert!(term(&swapped, "reverse_early") > 0.0);
    }

    // one unit a junction at 27 C: RB Ib on each side, with qb at 1 when base resistance acts alone
    #[test]
    fn base_resistance_by_hand() {
        let typical = npn("hbt_typ");
        let units = Units { z: 1, x1: 1, y: 1, x2: 1 };
        let point = Point { ix: 5e-6, iy: 200e-6, temp_c: 27.0, vcb: [0.2; 4], vref_offset: 0.0 };
        let p = analysis::predict(&typical, units, References::Separate { a_ohms: 0.0, b_ohms: 0.0 }, point).unwrap();
        let ib = |ic: f64| base_current(&typical, ic);
        let sides = ib(5e-6 * 5e-6 / 200e-6) + ib(200e-6) - 2.0 * ib(5e-6);
        let hand = -(typical.rbx + typical.rbi) * sides / (typical.nf * thermal_voltage(27.0));
        let rb = term(&p, "base_resistance");
        assert!((rb / hand - 1.0).abs() < 0.03, "base resistance {rb} against {hand}");
    }

    // the exponential's -1 over the rated range: Ix and Iy from 2 to 20 uA at the five corners; to
    // first order the error is IS (2 / Jx - 1 / Jz - 1 / Jy), and Qz's density is the least
    #[test]
    fn saturation_current_share() {
        let grid = [2e-6, 5e-6, 10e-6, 20e-6];
        let mut largest: (f64, &str, f64, f64) = (0.0, "", 0.0, 0.0);
        for corner in analysis::CORNERS {
            let card = npn(corner.hbt);
            for ix in grid {
                for iy in grid {
                    let point = Point { ix, iy, temp_c: corner.temp_c, vcb: [0.2; 4], vref_offset: 0.0 };
                    let references = References::Shared { buffer_ohms: 150.0, rt_ohms: 2500.0 };
                    let share = analysis::predict(&card, CELL, references, point).unwrap().saturation_current;
                    if share.abs() > largest.0.abs() {
                        largest = (share, corner.name, ix, iy);
                    }
                }
            }
        }
        let (share, name, ix, iy) = largest;
        println!(
            "largest saturation-current share {:+.5} % at {name}, Ix {} uA, Iy {} uA",
            share * 100.0,
            ix * 1e6,
            iy * 1e6
        );

        let corner = analysis::corner(name).unwrap();
        let card = npn(corner.hbt);
        let ratio = (corner.temp_c + 273.15) / (card.tnom_c + 273.15);
        let vt = thermal_voltage(corner.temp_c);
        let is = card.is * (ratio.powf(card.xis) * (-card.ea * (1.0 - ratio) / vt).exp()).powf(1.0 / card.nf);
        let jx = ix / 6.0;
        let hand = is * (2.0 / jx - 1.0 / (ix * ix / iy / 18.0) - 1.0 / (iy / 2.0));
        assert!((share / hand - 1.0).abs() < 0.1, "saturation share {share} against {hand}");

        // below the 0.05 points that the comparison with ngspice resolves, so it is folded into the total
        assert!(share.abs() < 0.05e-2, "{share}");
    }

    #[test]
    fn unbuffered_reference_follows_qz_base_current() {
        let typical = npn("hbt_typ");
        let point = Point { ix: 20e-6, iy: 2e-6, temp_c: 27.0, vcb: [0.2; 4], vref_offset: 0.0 };
        let p = analysis::predict(&typical, CELL, References::Separate { a_ohms: 12e3, b_ohms: 0.0 }, point).unwrap();
        // ln(Iz / Iz_ideal) = -RA Ib(Iz) / NF UT, with Ib taken at the lowered Iz
        let mut hand = 0.0;
        for _ in 0..20 {
            hand = -12e3 * 18.0 * base_current(&typical, 200e-6 * f64::exp(hand) / 18.0)
                / (typical.nf * thermal_voltage(27.0));
        }
        let a = term(&p, "reference_a");
        assert!(a < 0.0 && (a.ln_1p() / hand - 1.0).abs() < 0.03, "reference A {a} against {hand}");
        assert!(p.error < -0.09 && p.error > -0.13, "{}", p.error);
    }

    #[test]
    fn base_current_grows_hot_and_slow() {
        let at = |corner: &str, temp_c: f64| {
            let point = Point { ix: 20e-6, iy: 20e-6, temp_c, vcb: [0.0; 4], vref_offset: 0.0 };
            analysis::predict(&npn(corner), CELL, References::Shared { buffer_ohms: 150.0, rt_ohms: 2500.0 }, point)
                .unwrap()
                .beta_x2
        };
        let (typical, hot) = (at("hbt_typ", 27.0), at("hbt_wcs", 125.0));
        assert!(typical > 600.0 && typical < 800.0, "{typical}");
        assert!(hot > 200.0 && hot < 300.0, "{hot}");
    }

    #[test]
    fn refused_points() {
        let typical = npn("hbt_typ");
        let shared = References::Shared { buffer_ohms: 150.0, rt_ohms: 2500.0 };
        let point = Point { ix: 10e-6, iy: 10e-6, temp_c: 27.0, vcb: [0.0; 4], vref_offset: 0.0 };
        assert!(analysis::predict(&typical, CELL, shared, Point { ix: 0.0, ..point }).is_err());
        assert!(analysis::predict(&typical, CELL, shared, Point { iy: -1e-6, ..point }).is_err());
        assert!(analysis::predict(&typical, Units { y: 0, ..CELL }, shared, point).is_err());

        // Iz must land within a factor of 20 of the ideal: 3 mV of Vref difference is a factor of 1.12,
        // 90 mV (Rt drop just past ln 20 UT) is not
        let reachable = References::Separate { a_ohms: 0.0, b_ohms: 3e-3 / (10e-6 / 700.0) };
        assert!(analysis::predict(&typical, CELL, reachable, point).is_ok());
        let past = References::Separate { a_ohms: 0.0, b_ohms: 0.09 / (10e-6 / 700.0) };
        let e = analysis::predict(&typical, CELL, past, point).unwrap_err().to_string();
        assert!(e.contains("does not close"), "{e}");
        assert!(analysis::corner("nokit").is_err());
    }

    #[test]
    fn cell_loop_from_description() {
        let cell = analysis::cell_loop(&block_named("squaring_reciprocal")).unwrap();
        assert_eq!(cell.units, CELL);
        let (kind, width, length) = cell.rt.unwrap();
        assert_eq!(kind, ResistorKind::Rppd);
        assert!((width - 0.5e-6).abs() < 1e-12 && (length - 3.4e-6).abs() < 1e-12);

        let mut inline = String::new();
        for (name, units, c, b, e) in [
            ("Z", 18, "CZ", "VREFA", "N1"),
            ("X1", 6, "CX1", "N2", "N1"),
            ("Y", 2, "IY", "N2", "N3"),
            ("XB", 6, "CX2", "VREFB", "N3"),
            ("REF", 1, "BREF", "BREF", "EREF"),
        ] {
            inline += &format!(
                "[[junction]]\nname = \"{name}\"\nunits = {units}\ncollector = \"{c}\"\nbase = \"{b}\"\nemitter = \"{e}\"\n\n"
            );
        }
        let renamed = edited("squaring_reciprocal", "junction_array = \"loop_core\"\n", &inline);
        let e = analysis::cell_loop(&parse_in_blocks(&renamed).unwrap()).unwrap_err().to_string();
        assert!(e.contains("no junction X2"), "{e}");
        assert!(analysis::cell_loop(&loop_core()).is_err());
    }

    #[test]
    fn terms_add_up_near_the_total() {
        let p = analysis::predict(
            &npn("hbt_wcs"),
            CELL,
            References::Shared { buffer_ohms: 150.0, rt_ohms: 2749.2 },
            Point { ix: 20e-6, iy: 2e-6, temp_c: 125.0, vcb: [0.1; 4], vref_offset: 0.0 },
        )
        .unwrap();
        let sum: f64 = p.terms.iter().map(|(_, t)| t).sum();
        // high injection weighs against the reverse Early factor, so the two interact by about 0.08 points here
        assert!((sum - p.error).abs() < 1e-3, "sum {sum} against {}", p.error);
        assert!(Effects::TERMS.iter().all(|(name, _)| p.terms.iter().any(|(n, _)| n == name)));
    }
}

mod analysis_corners {
    use super::*;
    use crate::analysis::CORNERS;

    // the hand analysis keeps its own corner table; it must name the specification's corners
    #[test]
    fn corners_follow_the_limits_file() {
        let text = std::fs::read_to_string(root().join("signoff/squaring_reciprocal.limits.toml")).unwrap();
        let limits: toml::Value = toml::from_str(&text).unwrap();
        let table = limits["corner"].as_array().unwrap();
        assert_eq!(table.len(), CORNERS.len());
        for (spec, ours) in table.iter().zip(CORNERS) {
            let field = |key: &str| spec.get(key).and_then(|v| v.as_str()).unwrap_or("typ");
            assert_eq!(spec["name"].as_str().unwrap(), ours.name);
            assert_eq!(format!("hbt_{}", field("hbt")), ours.hbt, "{}", ours.name);
            assert_eq!(format!("res_{}", field("res")), ours.res, "{}", ours.name);
            let temp = spec["temp"].as_integer().map(|t| t as f64).or_else(|| spec["temp"].as_float()).unwrap();
            assert_eq!(temp, ours.temp_c, "{}", ours.name);
        }
    }
}

mod wiring {
    use super::*;
    use crate::geom::{Point, Rect};
    use crate::tech;
    use crate::wiring::{Values, Wiring};

    /// A pad, two Via2 to a 0.5 um Metal3 track, two Via3 at its far end, and a Metal4 spine with the pin.
    fn track() -> Wiring {
        let mut w = Wiring::default();
        w.add_pad("N", tech::METAL2, Rect::new(0, 0, 1000, 500));
        w.add_terminal("A", "N", tech::METAL2, Point::new(500, 250));
        w.add_vias("N", tech::VIA2, Point::new(500, 250), 2);
        w.add_wire("N", tech::METAL3, Rect::new(0, 0, 10500, 500));
        w.add_vias("N", tech::VIA3, Point::new(10000, 250), 2);
        w.add_wire("N", tech::METAL4, Rect::new(9750, 0, 10250, 5000));
        w.add_terminal("N", "N", tech::METAL4, Point::new(10000, 2500));
        w
    }

    #[test]
    fn one_track_and_a_via_pair_by_hand() {
        // 9 ohm / 2 twice, 19 squares of Metal3 and 4.5 squares of Metal4 at 88 mohm
        let typical = 4.5 + 19.0 * 0.088 + 4.5 + 4.5 * 0.088;
        let high = 10.0 + 19.0 * 0.103 + 10.0 + 4.5 * 0.103;
        for (values, by_hand) in [(Values::Typical, typical), (Values::High, high)] {
            let r = track().network(values).unwrap().resistance("A", "N").unwrap();
            assert!((r - by_hand).abs() < 1e-9, "{r} against {by_hand}");
            let back = track().network(values).unwrap().resistance("N", "A").unwrap();
            assert!((back - r).abs() < 1e-9);
        }
    }

    #[test]
    fn a_net_split_in_two_fails() {
        let mut w = track();
        w.add_pad("N", tech::METAL2, Rect::new(20000, 0, 21000, 500));
        w.add_terminal("B", "N", tech::METAL2, Point::new(20500, 250));
        w.add_vias("N", tech::VIA2, Point::new(20500, 250), 1);
        w.add_wire("N", tech::METAL3, Rect::new(20000, 0, 24000, 500));
        let e = w.network(Values::Typical).unwrap_err().to_string();
        assert!(e.contains("net N falls apart: B is not joined to its pin"), "{e}");
        let mut w = track();
        w.add_wire("N", tech::METAL3, Rect::new(0, 3000, 4000, 3500));
        let e = w.network(Values::Typical).unwrap_err().to_string();
        assert!(e.contains("joined to nothing"), "{e}");
    }

    #[test]
    fn missing_or_garbled_wiring_fails() {
        let mut w = track();
        w.vias[1].at = Point::new(5000, 4000);
        assert!(w.network(Values::Typical).unwrap_err().to_string().contains("do not join"));
        let mut w = track();
        w.vias[0].count = 0;
        assert!(w.network(Values::Typical).unwrap_err().to_string().contains("holds no via"));
        let mut w = track();
        w.vias[0].cut = tech::CONT;
        assert!(w.network(Values::Typical).unwrap_err().to_string().contains("no via layer"));
        let mut w = track();
        w.conductors[1].rect = Rect::new(0, 0, 10500, 0);
        assert!(w.network(Values::Typical).unwrap_err().to_string().contains("no area"));
        let mut w = track();
        w.terminals.pop();
        assert!(w.network(Values::Typical).unwrap_err().to_string().contains("net N has no pin"));
        let network = track().network(Values::Typical).unwrap();
        assert!(network.resistance("A", "Q").unwrap_err().to_string().contains("no node Q"));
        assert!(Wiring::default().network(Values::Typical).unwrap().resistors.is_empty());
    }

    #[test]
    fn loop_core_units_reach_their_pins() {
        let b = loop_core();
        let v = block::build(&b, &kit()).unwrap();
        let wiring = v.wiring.unwrap();
        let vias = |cut, at: &dyn Fn(&Point) -> bool| wiring.vias.iter().filter(|g| g.cut == cut && at(&g.at)).count();
        let network = wiring.network(Values::Typical).unwrap();
        for unit in ["Z_1", "X1_6", "Y_1", "Y_2", "X2_3", "TA_1", "REF_1", "TB_4"] {
            for pin in ["C", "B", "E"] {
                assert!(network
                    .resistors
                    .iter()
                    .any(|r| r.a == format!("{unit}_{pin}") || r.b == format!("{unit}_{pin}")));
            }
        }
        // eight Via2 on every emitter, eight Via3 at every N3 tap
        assert!(wiring.vias.iter().filter(|g| g.cut == tech::VIA2 && g.count > 1).all(|g| g.count == 8));
        assert_eq!(vias(tech::VIA3, &|_| true), wiring.vias.iter().filter(|g| g.cut == tech::VIA3).count());
        assert!(wiring.vias.iter().filter(|g| g.cut == tech::VIA3 && g.net == "N3").all(|g| g.count == 8));
        let y = network.resistance("Y_1_E", "N3").unwrap();
        assert!(y > 1.125 && y < 6.0, "Qy emitter to N3 is {y} ohm");
        let spice = &v.wired[0].1;
        assert!(spice.contains("XQY_1 Y_1_C Y_1_B Y_1_E VSS npn13G2"), "{spice}");
        assert!(spice.contains("XQDUMMY_1 VSS VSS VSS VSS npn13G2"));
    }
}

mod router {
    use crate::geom::Rect;
    use crate::layout::Cell;
    use crate::router::{route_row, RowGeometry, Terminal, TRACK_PITCH, TRACK_WIDTH};
    use crate::tech;

    /// A bare row 20 um wide and 2 um high with Metal1 terminal strips 1.5 um tall.
    fn row(terminals: &[(&str, i32)]) -> RowGeometry {
        RowGeometry {
            outline: Rect::new(0, 0, 20_000, 2_000),
            terminals: terminals
                .iter()
                .map(|(net, x)| Terminal::new(net, tech::METAL1, Rect::new(x - 105, 250, x + 105, 1_750)))
                .collect(),
            rails: Vec::new(),
            tracks_over: Some((0, 2_000)),
        }
    }

    #[test]
    fn two_terminals_of_one_net_share_a_track() {
        let mut cell = Cell::new("t");
        let routed = route_row("t", &mut cell, &row(&[("A", 2_000), ("A", 9_000)]), (0, 20_000)).unwrap();
        assert_eq!(routed.tracks.len(), 1);
        let t = &routed.tracks[0];
        assert!(t.x0 <= 2_000 - 145 && t.x1 >= 9_000 + 145, "{t:?}");
        assert_eq!(cell.rects(tech::VIA1).len(), 2);
        assert_eq!(cell.rects(tech::VIA2).len(), 2);
        assert_eq!(routed.spines.len(), 1);
    }

    #[test]
    fn overlapping_nets_take_lines_a_pitch_apart() {
        let mut cell = Cell::new("t");
        let routed = route_row("t", &mut cell, &row(&[("A", 2_000), ("B", 5_000), ("A", 9_000)]), (0, 20_000)).unwrap();
        let y = |net: &str| routed.tracks.iter().find(|t| t.net == net).unwrap().y0;
        assert_eq!((y("A") - y("B")).abs(), TRACK_PITCH);
        assert!(TRACK_PITCH - TRACK_WIDTH >= 210, "M3.b");
    }

    #[test]
    fn nets_apart_in_x_share_a_line() {
        let mut cell = Cell::new("t");
        let routed = route_row("t", &mut cell, &row(&[("A", 2_000), ("B", 12_000)]), (0, 20_000)).unwrap();
        assert_eq!(routed.tracks[0].y0, routed.tracks[1].y0);
    }

    #[test]
    fn a_terminal_no_track_reaches_is_refused_with_its_net() {
        let mut geometry = row(&[("A", 2_000), ("GATE", 5_000)]);
        geometry.terminals[1].reach = (2_500, 3_000); // above the row, where no line runs
        let err = route_row("t", &mut Cell::new("t"), &geometry, (0, 20_000)).unwrap_err().to_string();
        assert!(err.contains("net GATE"), "{err}");
    }

    #[test]
    fn lines_that_do_not_fit_over_the_row_go_to_a_band() {
        let nets = ["A", "B", "C", "D", "E", "F"];
        let terminals: Vec<(&str, i32)> = nets.iter().flat_map(|n| [(*n, 1_000), (*n, 19_000)]).collect();
        let mut geometry = row(&[]);
        for (k, (net, x)) in terminals.iter().enumerate() {
            let x = x + 1_000 * (k as i32 / 2) * if *x > 10_000 { -1 } else { 1 };
            geometry.terminals.push(Terminal::new(net, tech::METAL1, Rect::new(x - 105, 250, x + 105, 1_750)));
        }
        let routed = route_row("t", &mut Cell::new("t"), &geometry, (0, 20_000)).unwrap();
        assert_eq!(routed.band_lines, 2, "four lines over a 2 um row, six nets");
        assert!(routed.outline.y0 < 0);
    }

    #[test]
    fn a_row_wider_than_its_band_is_refused() {
        let err = route_row("t", &mut Cell::new("t"), &row(&[("A", 2_000)]), (0, 19_995)).unwrap_err().to_string();
        assert!(err.contains("wider than its band"), "{err}");
        assert!(route_row("t", &mut Cell::new("t"), &row(&[("A", 2_000)]), (0, 20_000)).is_ok());
    }
}

mod mos_rows {
    use super::*;
    use crate::layout::Cell;
    use crate::mirror_pair::MosKind;
    use crate::mos_row::{self, MosRow};
    use crate::schematic::Mos;

    fn mos(name: &str, drain: &str, gate: &str, source: &str, fingers: usize) -> Mos {
        Mos {
            name: name.into(),
            kind: MosKind::Nmos,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            body: "VSS".into(),
            finger_width: 2000,
            length: 1000,
            fingers,
        }
    }

    fn one_row(islands: Vec<Vec<Mos>>) -> MosRow {
        MosRow { cell: "row".into(), kind: MosKind::Nmos, body: "VSS".into(), islands }
    }

    #[test]
    fn matched_fingers_are_mirrored_about_the_island_centre() {
        let island = vec![mos("A", "DA", "G", "S", 4), mos("B", "DB", "G", "S", 4)];
        let order = mos_row::order(&island);
        assert_eq!(order.len(), 8);
        for k in 0..4 {
            assert_eq!(order[k], order[7 - k], "{order:?}");
        }
        assert_eq!(order.iter().filter(|&&d| d == 0).count(), 4);
    }

    #[test]
    fn an_odd_finger_takes_the_centre() {
        let island = vec![mos("A", "DA", "G", "S", 2), mos("B", "DB", "G", "S", 1)];
        assert_eq!(mos_row::order(&island), vec![0, 1, 0]);
    }

    #[test]
    fn common_source_fingers_share_every_column() {
        let island = vec![mos("A", "DA", "G", "S", 2), mos("B", "DB", "G", "S", 2)];
        let fingers = mos_row::fingers(&island);
        for pair in fingers.windows(2) {
            assert_eq!(pair[0].right, pair[1].left, "{fingers:?}");
        }
    }

    #[test]
    fn a_series_pair_shares_its_middle_net() {
        let island = vec![mos("A", "TOP", "G", "MID", 1), mos("B", "MID", "G", "BOTTOM", 1)];
        let fingers = mos_row::fingers(&island);
        assert_eq!(fingers[0].right, "MID");
        assert_eq!(fingers[1].left, "MID");
    }

    #[test]
    fn shorted_dummies_close_both_row_ends() {
        let row = one_row(vec![vec![mos("A", "D", "G", "S", 2)], vec![mos("B", "VDD", "IN", "OUT", 1)]]);
        let devices = row.devices().unwrap();
        let dummies: Vec<_> = devices.iter().filter(|d| d.name.starts_with("XMDUMMY")).collect();
        assert_eq!(dummies.len(), 2);
        for d in dummies {
            assert_eq!(d.terminals[0], d.terminals[1]);
            assert_eq!(d.terminals[1], d.terminals[2]);
        }
        let mut cell = Cell::new("row");
        let geometry = mos_row::draw(&row, &mut cell).unwrap();
        assert!(geometry.terminals.iter().any(|t| t.net == "IN"));
        assert!(!geometry.terminals.iter().any(|t| t.net == "VSS"), "body columns go to the rail");
    }

    #[test]
    fn an_island_of_two_sizes_is_refused() {
        let mut b = mos("B", "DB", "G", "S", 1);
        b.length = 2000;
        let err = one_row(vec![vec![mos("A", "DA", "G", "S", 1), b]]).check().unwrap_err().to_string();
        assert!(err.contains("finger width and length"), "{err}");
    }

    #[test]
    fn a_device_on_another_body_is_refused() {
        let mut a = mos("A", "DA", "G", "S", 1);
        a.body = "G2".into();
        let err = one_row(vec![vec![a]]).check().unwrap_err().to_string();
        assert!(err.contains("body"), "{err}");
    }

    #[test]
    fn a_gate_under_the_kit_minimum_is_refused() {
        let mut a = mos("A", "DA", "G", "S", 1);
        a.length = 445;
        assert!(one_row(vec![vec![a.clone()]]).check().is_err());
        a.length = 450;
        assert!(one_row(vec![vec![a]]).check().is_ok());
    }

    #[test]
    fn every_mos_of_the_cell_is_in_exactly_one_row() {
        let text = edited(
            "squaring_reciprocal",
            "islands = [[\"B0\"], [\"R1\", \"FF\"], [\"FS\"]]",
            "islands = [[\"B0\"], [\"R1\", \"FF\"]]",
        );
        let err = parse_in_blocks(&text).unwrap_err().to_string();
        assert!(err.contains("FS is placed in no row"), "{err}");
        let text = edited("squaring_reciprocal", "[\"FS\"]]", "[\"FS\", \"B0\"]]");
        let err = parse_in_blocks(&text).unwrap_err().to_string();
        assert!(err.contains("B0 is placed in two rows"), "{err}");
        let text = edited("squaring_reciprocal", "[\"FS\"]]", "[\"FS\", \"NOSUCH\"]]");
        assert!(parse_in_blocks(&text).unwrap_err().to_string().contains("NOSUCH"));
    }

    #[test]
    fn the_cell_rows_route_within_the_band() {
        let b = block_named("squaring_reciprocal");
        let views = block::build(&b, &kit()).unwrap();
        assert_eq!(views.parts.len(), b.parts.rows.len() + 2, "the rows, the resistor row and the MIM cell");
        for (name, part) in &views.parts {
            assert!(part.lef.contains(&format!("MACRO {name}")), "{name}");
        }
    }
}

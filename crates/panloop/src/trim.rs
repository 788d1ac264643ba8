use crate::mirror_pair::MosKind;
use crate::npn_array::Junction;
use crate::schematic::{Mos, Resistor, ResistorKind};
use crate::tech;
use crate::{PanloopError, PanloopResult};

// Every DAC gate is one 2/1 um finger, so narrow-width effects are common to all bits. The MSB and
// the reference diode take 8 in parallel; bits below one finger stack fingers in series.
const DAC_FINGER_WIDTH: i32 = 2_000;
const DAC_LENGTH: i32 = 1_000;
const MSB_FINGERS: usize = 8;
// Switches keep the MSB's current density, so each bit sees the same drop across its switch
const MSB_SWITCH_WIDTH: i32 = 4_000;
const SWITCH_LENGTH: i32 = 450;
const WIDEST_FINGER: i32 = 4_000;
// The trim-off steering switches pass at most the DAC's full scale and sit at the references' level
const STEER_WIDTH: i32 = 4_000;
const STEER_LENGTH: i32 = 500;
const ROW_UNITS: usize = 8; // active units of one array row

#[derive(Clone, Debug, PartialEq)]
pub struct TrimSpec {
    pub cell: String,
    pub bits: usize,
    pub step: f64, // ln Iz per code step
    pub core_units: usize,
    pub rt_width: i32,  // nm
    pub rt_length: i32, // nm
    pub high: String,
    pub low: String,
    pub bias: String,
    pub supply: String,
    pub ground: String,
    pub code: String, // pin prefix, bit b on CODEb
    pub off: String,  // pin that steers both trim currents to `high`
}

#[derive(Clone, Debug, PartialEq)]
pub struct Trim {
    pub junctions: Vec<Junction>,
    pub mos: Vec<Mos>,
    pub resistors: Vec<Resistor>, // Rt first, then the core segments
    pub segments: usize,
    pub designed_step: f64, // ln Iz per code step
    pub code_pins: Vec<String>,
    pub off_pin: String,
}

impl Trim {
    /// Every net that a trim device touches.
    pub fn nets(&self) -> Vec<String> {
        let mut nets = std::collections::BTreeSet::new();
        for j in &self.junctions {
            nets.extend([&j.collector, &j.base, &j.emitter].map(|n| n.clone()));
        }
        for m in &self.mos {
            nets.extend([&m.drain, &m.gate, &m.source, &m.body].map(|n| n.clone()));
        }
        for r in &self.resistors {
            nets.extend([&r.a, &r.b, &r.body].map(|n| n.clone()));
        }
        nets.into_iter().collect()
    }
}

/// Gain trim: a PTAT current copied into `low` and drawn back out by a binary DAC sets the drop across
/// Rt, from `high` to `low`. The two cancel at mid code, so the code moves ln Iz both ways from zero.
/// With `off` high both currents are steered to `high` instead, so Rt carries none of them.
pub fn generate(spec: &TrimSpec) -> PanloopResult<Trim> {
    let fail = |m: String| Err(PanloopError::block(&spec.cell, m));
    if !(5..=6).contains(&spec.bits) {
        return fail(format!("a trim of {} bits; the DAC is sized for 5 or 6", spec.bits));
    }
    if !(2..=ROW_UNITS).contains(&spec.core_units) {
        return fail(format!("a PTAT core of 1:{}; one array row holds 2 to {ROW_UNITS} units", spec.core_units));
    }
    if !tech::on_grid(spec.rt_width) || !tech::on_grid(spec.rt_length) {
        return fail("Rt width and length must lie on the 5 nm grid".into());
    }
    if !(spec.step.is_finite() && spec.step > 0.0) {
        return fail(format!("trim step {} is not a positive number", spec.step));
    }
    let msb = 1 << (spec.bits - 1);
    let segment_step = (spec.core_units as f64).ln() / msb as f64;
    let segments = (segment_step / spec.step).round() as usize;
    if segments == 0 {
        return fail(format!("trim step {} is over twice the {segment_step:.5} of one core segment", spec.step));
    }
    let designed_step = segment_step / segments as f64;
    if (designed_step / spec.step - 1.0).abs() > 0.25 {
        return fail(format!(
            "{segments} core segments give a step of {designed_step:.5}, more than 25 % from {}",
            spec.step
        ));
    }

    let junctions = vec![
        Junction {
            name: "TA".into(),
            units: 1,
            collector: "TBASE".into(),
            base: "TBASE".into(),
            emitter: spec.ground.clone(),
        },
        Junction {
            name: "TB".into(),
            units: spec.core_units,
            collector: "TCOL".into(),
            base: "TBASE".into(),
            emitter: "TEMIT".into(),
        },
    ];

    let rppd = |name: String, a: String, b: String| Resistor {
        name,
        kind: ResistorKind::Rppd,
        a,
        b,
        body: spec.ground.clone(),
        width: spec.rt_width,
        length: spec.rt_length,
        segments: 1,
    };
    let mut resistors = vec![rppd("T".into(), spec.high.clone(), spec.low.clone())];
    for k in 1..=segments {
        let a = if k == 1 { "TEMIT".into() } else { format!("TR{}", k - 1) };
        let b = if k == segments { spec.ground.clone() } else { format!("TR{k}") };
        resistors.push(rppd(format!("TC{k}"), a, b));
    }

    let (high, low, bias) = (spec.high.as_str(), spec.low.as_str(), spec.bias.as_str());
    let (supply, ground, off) = (spec.supply.as_str(), spec.ground.as_str(), spec.off.as_str());
    let nmos = |name: &str, [drain, gate, source]: [&str; 3], width: i32, length: i32| {
        mos(name, MosKind::Nmos, [drain, gate, source, ground], width, length)
    };
    let pmos = |name: &str, [drain, gate, source]: [&str; 3], width: i32, length: i32| {
        mos(name, MosKind::Pmos, [drain, gate, source, supply], width, length)
    };
    let mut devices = vec![
        // PTAT core
        nmos("TNA", ["TGATE", "TGATE", "TBASE"], 2_000, 500),
        nmos("TNB", ["TPG", "TGATE", "TCOL"], 2_000, 500),
        pmos("TPA", ["TGATE", "TPG", supply], 4_000, 1_000),
        pmos("TPB", ["TPG", "TPG", supply], 4_000, 1_000),
        nmos("TST", ["TPG", bias, "TBASE"], 2_000, 1_000),
        // copies
        pmos("TPF", ["TFS", "TPG", supply], 4_000, 1_000),
        pmos("TCF", ["TFD", high, "TFS"], 4_000, 500),
        pmos("TPN", ["TNS", "TPG", supply], 4_000, 1_000),
        pmos("TCN", ["TNC", high, "TNS"], 4_000, 500),
        // DAC
        nmos("TNK", ["TNC", "TNC", "TNG"], 4_000, 500),
        dac_finger("TNR", "TNG", "TWR", DAC_FINGER_WIDTH * MSB_FINGERS as i32, ground),
        nmos("TWR", ["TWR", supply, ground], MSB_SWITCH_WIDTH, SWITCH_LENGTH),
        nmos("TCD", ["TDD", "TNC", "TDX"], 4_000, 500),
        // trim off: pmos switches steer the fixed source and nmos switches the DAC, each by TON or its inverse
        pmos("TIP", ["TON", off, supply], STEER_WIDTH, STEER_LENGTH),
        nmos("TIN", ["TON", off, ground], STEER_WIDTH / 2, STEER_LENGTH),
        pmos("TSFL", [low, off, "TFD"], STEER_WIDTH, STEER_LENGTH),
        pmos("TSFH", [high, "TON", "TFD"], STEER_WIDTH, STEER_LENGTH),
        nmos("TSDL", [low, "TON", "TDD"], STEER_WIDTH, STEER_LENGTH),
        nmos("TSDH", [high, off, "TDD"], STEER_WIDTH, STEER_LENGTH),
    ];
    let finger_lsbs = msb / MSB_FINGERS; // LSB currents of one finger
    let mut code_pins = Vec::new();
    for b in (0..spec.bits).rev() {
        let weight = 1usize << b;
        let source = format!("TS{b}");
        let pin = format!("{}{b}", spec.code);
        if weight >= finger_lsbs {
            let width = DAC_FINGER_WIDTH * (weight / finger_lsbs) as i32;
            devices.push(dac_finger(&format!("TD{b}"), "TDX", &source, width, ground));
        } else {
            let stack = finger_lsbs / weight;
            for k in 0..stack {
                let letter = (b'A' + k as u8) as char;
                let drain = if k == 0 { "TDX".to_string() } else { format!("TM{b}{}", (letter as u8 - 1) as char) };
                let below = if k + 1 == stack { source.clone() } else { format!("TM{b}{letter}") };
                devices.push(dac_finger(&format!("TD{b}{letter}"), &drain, &below, DAC_FINGER_WIDTH, ground));
            }
        }
        let (width, length) = switch_size(weight, msb);
        devices.push(nmos(&format!("TW{b}"), [&source, &pin, ground], width, length));
        code_pins.insert(0, pin);
    }
    Ok(Trim { junctions, mos: devices, resistors, segments, designed_step, code_pins, off_pin: spec.off.clone() })
}

fn dac_finger(name: &str, drain: &str, source: &str, width: i32, ground: &str) -> Mos {
    Mos {
        finger_width: DAC_FINGER_WIDTH,
        fingers: (width / DAC_FINGER_WIDTH) as usize,
        ..mos(name, MosKind::Nmos, [drain, "TNG", source, ground], width, DAC_LENGTH)
    }
}

/// Width and length of a bit's switch at the MSB's W/L per LSB; under the minimum width the length grows.
fn switch_size(weight: usize, msb: usize) -> (i32, i32) {
    let width = MSB_SWITCH_WIDTH as i64 * weight as i64 / msb as i64;
    if width >= tech::HV_MIN_WIDTH as i64 {
        return (width as i32 / 5 * 5, SWITCH_LENGTH);
    }
    let length =
        SWITCH_LENGTH as i64 * tech::HV_MIN_WIDTH as i64 * msb as i64 / (MSB_SWITCH_WIDTH as i64 * weight as i64);
    (tech::HV_MIN_WIDTH, (length / 5 * 5) as i32)
}

/// Fingers of at most 4 um; every width over that is a multiple of it.
fn mos(name: &str, kind: MosKind, [drain, gate, source, body]: [&str; 4], width: i32, length: i32) -> Mos {
    let finger_width = width.min(WIDEST_FINGER);
    Mos {
        name: name.to_string(),
        kind,
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        body: body.to_string(),
        finger_width,
        length,
        fingers: (width / finger_width) as usize,
    }
}

//! Hand analysis of the transfer error of a four-junction translinear loop, from the kit's npn13G2 model.
//!
//! The loop is Vbe(z) + Vbe(y) = Vbe(x1) + Vbe(x2) + (VREFA - VREFB). Each junction is solved per unit
//! from the kit's VBIC card (transport current over qb, base current, emitter and base resistance,
//! self-heating through its own thermal resistance), and Iz is found so that the loop closes. Each
//! error term is the loop's error with that one effect on, less the error with none; the total has
//! every effect on, so it differs from the sum of the terms by their interaction.

use std::collections::HashMap;

use crate::block::{Block, Content};
use crate::error::{PanloopError, PanloopResult};
use crate::schematic::ResistorKind;

const K_OVER_Q: f64 = 8.617_333_262e-5; // V/K
const ZERO_CELSIUS: f64 = 273.15;

/// A corner of the specification: kit libraries and temperature.
#[derive(Clone, Copy, Debug)]
pub struct Corner {
    pub name: &'static str,
    pub hbt: &'static str,
    pub res: &'static str,
    pub temp_c: f64,
}

pub const CORNERS: [Corner; 5] = [
    Corner { name: "tt", hbt: "hbt_typ", res: "res_typ", temp_c: 27.0 },
    Corner { name: "ss_cold", hbt: "hbt_wcs", res: "res_wcs", temp_c: -40.0 },
    Corner { name: "ss_hot", hbt: "hbt_wcs", res: "res_wcs", temp_c: 125.0 },
    Corner { name: "ff_cold", hbt: "hbt_bcs", res: "res_bcs", temp_c: -40.0 },
    Corner { name: "ff_hot", hbt: "hbt_bcs", res: "res_bcs", temp_c: 125.0 },
];

pub fn corner(name: &str) -> PanloopResult<Corner> {
    CORNERS.iter().copied().find(|c| c.name == name).ok_or_else(|| {
        let known: Vec<&str> = CORNERS.iter().map(|c| c.name).collect();
        PanloopError::analysis(format!("unknown corner {name} (known: {})", known.join(", ")))
    })
}

pub fn models_dir() -> PanloopResult<String> {
    Ok(format!("{}/libs.tech/ngspice/models", crate::kit::kit_dir()?))
}

// MODEL-CARD EXPRESSIONS

/// Evaluates a model-card expression such as `4.81E-17*(Nx*0.25)*vbic_is`.
pub fn evaluate(text: &str, vars: &HashMap<String, f64>) -> Result<f64, String> {
    let mut parser = Expression { chars: text.trim().trim_matches('\'').chars().collect(), at: 0, vars };
    let value = parser.sum()?;
    parser.skip_space();
    if parser.at != parser.chars.len() {
        return Err(format!("unexpected '{}' in {text}", parser.chars[parser.at]));
    }
    Ok(value)
}

struct Expression<'a> {
    chars: Vec<char>,
    at: usize,
    vars: &'a HashMap<String, f64>,
}

impl Expression<'_> {
    fn skip_space(&mut self) {
        while self.at < self.chars.len() && self.chars[self.at].is_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip_space();
        self.chars.get(self.at).copied()
    }

    fn sum(&mut self) -> Result<f64, String> {
        let mut value = self.product()?;
        while let Some(op @ ('+' | '-')) = self.peek() {
            self.at += 1;
            let rhs = self.product()?;
            value = if op == '+' { value + rhs } else { value - rhs };
        }
        Ok(value)
    }

    fn product(&mut self) -> Result<f64, String> {
        let mut value = self.power()?;
        loop {
            match self.peek() {
                Some('*') if self.chars.get(self.at + 1) != Some(&'*') => {
                    self.at += 1;
                    value *= self.power()?;
                }
                Some('/') => {
                    self.at += 1;
                    value /= self.power()?;
                }
                _ => return Ok(value),
            }
        }
    }

    fn power(&mut self) -> Result<f64, String> {
        let base = self.unary()?;
        if self.peek() == Some('*') && self.chars.get(self.at + 1) == Some(&'*') {
            self.at += 2;
            return Ok(base.powf(self.power()?));
        }
        Ok(base)
    }

    fn unary(&mut self) -> Result<f64, String> {
        match self.peek() {
            Some('-') => {
                self.at += 1;
                Ok(-self.unary()?)
            }
            Some('+') => {
                self.at += 1;
                self.unary()
            }
            _ => self.primary(),
        }
    }

    fn primary(&mut self) -> Result<f64, String> {
        let start = self.at;
        match self.peek() {
            Some('(') => {
                self.at += 1;
                let value = self.sum()?;
                if self.peek() != Some(')') {
                    return Err("missing ')'".into());
                }
                self.at += 1;
                Ok(value)
            }
            Some(c) if c.is_ascii_digit() || c == '.' => {
                while self.at < self.chars.len() {
                    let c = self.chars[self.at];
                    let exponent_sign = (c == '+' || c == '-') && matches!(self.chars[self.at - 1], 'e' | 'E');
                    if c.is_ascii_digit() || c == '.' || c == 'e' || c == 'E' || exponent_sign {
                        self.at += 1;
                    } else {
                        break;
                    }
                }
                let word: String = self.chars[start..self.at].iter().collect();
                word.parse::<f64>().map_err(|_| format!("bad number {word}"))
            }
            Some(c) if c.is_ascii_alphabetic() || c == '_' => {
                while self.at < self.chars.len()
                    && (self.chars[self.at].is_ascii_alphanumeric() || self.chars[self.at] == '_')
                {
                    self.at += 1;
                }
                let word: String = self.chars[start..self.at].iter().collect();
                self.vars.get(&word).copied().ok_or_else(|| format!("unknown name {word}"))
            }
            Some(c) => Err(format!("unexpected '{c}'")),
            None => Err("expression ends early".into()),
        }
    }
}

// KIT FILES

fn read_kit_file(path: &str) -> PanloopResult<String> {
    let bytes = std::fs::read(path).map_err(|e| PanloopError::io(path, e))?;
    Ok(String::from_utf8_lossy(&bytes).into_owned())
}

/// `.param name = value` lines between `.LIB section` and its `.ENDL`.
fn library_params(text: &str, section: &str, path: &str) -> PanloopResult<HashMap<String, f64>> {
    let mut lines = text.lines().skip_while(|l| !l.trim().eq_ignore_ascii_case(&format!(".LIB {section}")));
    if lines.next().is_none() {
        return Err(PanloopError::model(path, format!("no section {section}")));
    }
    let mut params = HashMap::new();
    for line in lines.take_while(|l| !l.trim().to_ascii_uppercase().starts_with(".ENDL")) {
        if let Some(rest) = line.trim().strip_prefix(".param") {
            let (name, value) = rest
                .split_once('=')
                .ok_or_else(|| PanloopError::model(path, format!("unread line in {section}: {line}")))?;
            let value = value
                .trim()
                .parse::<f64>()
                .map_err(|_| PanloopError::model(path, format!("unread value in {section}: {line}")))?;
            params.insert(name.trim().to_string(), value);
        }
    }
    Ok(params)
}

/// The `name=value` pairs of a subcircuit's header and of the first `.model` card inside it.
struct Card {
    subckt: HashMap<String, String>,
    model: HashMap<String, String>,
}

fn card(text: &str, subckt: &str, path: &str) -> PanloopResult<Card> {
    let header = format!(".subckt {subckt} ");
    let mut lines =
        text.lines().skip_while(|l| !l.trim_start().to_ascii_lowercase().starts_with(&header.to_ascii_lowercase()));
    if lines.next().is_none() {
        return Err(PanloopError::model(path, format!("no subcircuit {subckt}")));
    }
    let (mut params, mut model) = (HashMap::new(), HashMap::new());
    let mut in_model = false;
    for line in lines {
        let line = line.split(';').next().unwrap_or("").trim();
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".ends") {
            break;
        }
        if lower.starts_with(".model") {
            if in_model || !model.is_empty() {
                break;
            }
            in_model = true;
            continue;
        }
        let continued = line.strip_prefix('+');
        let body = match (continued, lower.strip_prefix(".param")) {
            (Some(body), _) => body,
            (None, Some(_)) => &line[".param".len()..],
            (None, None) => {
                if in_model {
                    break;
                }
                continue;
            }
        };
        let target = if in_model { &mut model } else { &mut params };
        for (name, value) in pairs(body) {
            target.insert(name.to_ascii_lowercase(), value);
        }
    }
    if model.is_empty() {
        return Err(PanloopError::model(path, format!("no .model card in {subckt}")));
    }
    Ok(Card { subckt: params, model })
}

/// `a=1 b = '2*c'` into pairs; values may be quoted and hold spaces.
fn pairs(body: &str) -> Vec<(String, String)> {
    let mut out = Vec::new();
    let mut rest = body.trim();
    while let Some(eq) = rest.find('=') {
        let name = rest[..eq].trim().to_string();
        let after = rest[eq + 1..].trim_start();
        let (value, tail) = if let Some(quoted) = after.strip_prefix('\'') {
            match quoted.find('\'') {
                Some(end) => (quoted[..end].to_string(), &quoted[end + 1..]),
                None => (quoted.to_string(), ""),
            }
        } else {
            let end = after.find(char::is_whitespace).unwrap_or(after.len());
            (after[..end].to_string(), &after[end..])
        };
        out.push((name, value));
        rest = tail.trim_start();
    }
    out
}

fn value_of(
    table: &HashMap<String, String>,
    name: &str,
    vars: &HashMap<String, f64>,
    path: &str,
) -> PanloopResult<f64> {
    let text = table.get(name).ok_or_else(|| PanloopError::model(path, format!("no parameter {name}")))?;
    evaluate(text, vars).map_err(|e| PanloopError::model(path, format!("parameter {name}: {e}")))
}

// NPN13G2

/// The kit's npn13G2 VBIC card for one unit (Nx = 1) at its nominal temperature.
#[derive(Clone, Debug)]
pub struct Npn {
    pub tnom_c: f64,
    pub is: f64,
    pub nf: f64,
    pub tnf: f64,
    pub ibei: f64,
    pub nei: f64,
    pub iben: f64,
    pub nen: f64,
    pub vef: f64,
    pub ver: f64,
    pub ikf: f64,
    pub re: f64,
    pub rbx: f64,
    pub rbi: f64,
    pub rth: f64,
    pub ea: f64,
    pub eaie: f64,
    pub eaic: f64,
    pub eane: f64,
    pub xis: f64,
    pub xii: f64,
    pub xin: f64,
    pub xre: f64,
    pub xrbx: f64,
    pub xrbi: f64,
    pub pe: f64,
    pub me: f64,
    pub pc: f64,
    pub mc: f64,
    pub fc: f64,
}

/// The parameters that the loop needs, at one temperature.
#[derive(Clone, Copy, Debug)]
struct NpnAt {
    vt: f64,
    is: f64,
    nf: f64,
    ibei: f64,
    nei: f64,
    iben: f64,
    nen: f64,
    re: f64,
    rbx: f64,
    rbi: f64,
    pe: f64,
    pc: f64,
}

impl Npn {
    /// Reads the card from sg13g2_hbt_mod.lib and the corner's multipliers from cornerHBT.lib.
    pub fn from_kit(models: &str, hbt_corner: &str) -> PanloopResult<Npn> {
        let corner_path = format!("{models}/cornerHBT.lib");
        let mut vars = library_params(&read_kit_file(&corner_path)?, hbt_corner, &corner_path)?;
        let path = format!("{models}/sg13g2_hbt_mod.lib");
        let card = card(&read_kit_file(&path)?, "npn13G2", &path)?;
        vars.insert("Nx".into(), 1.0);
        let selft = card.subckt.get("selft").ok_or_else(|| PanloopError::model(&path, "npn13G2 has no selft"))?;
        vars.insert("selft".into(), evaluate(selft, &vars).map_err(|e| PanloopError::model(&path, e))?);
        let p = |name: &str| value_of(&card.model, name, &vars, &path);
        Ok(Npn {
            tnom_c: p("tnom")?,
            is: p("is")?,
            nf: p("nf")?,
            tnf: p("tnf")?,
            ibei: p("ibei")?,
            nei: p("nei")?,
            iben: p("iben")?,
            nen: p("nen")?,
            vef: p("vef")?,
            ver: p("ver")?,
            ikf: p("ikf")?,
            re: p("re")?,
            rbx: p("rbx")?,
            rbi: p("rbi")?,
            rth: p("rth")?,
            ea: p("ea")?,
            eaie: p("eaie")?,
            eaic: p("eaic")?,
            eane: p("eane")?,
            xis: p("xis")?,
            xii: p("xii")?,
            xin: p("xin")?,
            xre: p("xre")?,
            // ngspice reads the card's xrb as XRBX alone and leaves RBI at its nominal value
            xrbx: p("xrb")?,
            xrbi: 0.0,
            pe: p("pe")?,
            me: p("me")?,
            pc: p("pc")?,
            mc: p("mc")?,
            fc: p("fc")?,
        })
    }

    /// The card mapped to an ambient temperature, which becomes its nominal one.
    ///
    /// ngspice's VBIC maps the card to the ambient first and heats the device from there, so the
    /// ambient NF sets IS's exponent over the self-heating rise. Mapping straight from TNOM instead
    /// moves Iz by about 0.2 % at -40 C when a unit carries 100 uA.
    fn at_ambient(&self, ambient_c: f64) -> Npn {
        let p = self.at(ambient_c);
        Npn {
            tnom_c: ambient_c,
            is: p.is,
            nf: p.nf,
            ibei: p.ibei,
            iben: p.iben,
            re: p.re,
            rbx: p.rbx,
            rbi: p.rbi,
            pe: p.pe,
            pc: p.pc,
            ..self.clone()
        }
    }

    /// VBIC 1.2 temperature scaling.
    fn at(&self, temp_c: f64) -> NpnAt {
        let t = temp_c + ZERO_CELSIUS;
        let ratio = t / (self.tnom_c + ZERO_CELSIUS);
        let vt = K_OVER_Q * t;
        let saturation =
            |i: f64, x: f64, ea: f64, n: f64| i * (ratio.powf(x) * (-ea * (1.0 - ratio) / vt).exp()).powf(1.0 / n);
        let built_in = |p: f64, ea: f64| {
            let vt_nom = vt / ratio;
            let psio = 2.0 * vt_nom * ((0.5 * p / vt_nom).exp() - (-0.5 * p / vt_nom).exp()).ln();
            let psin = psio * ratio - 3.0 * vt * ratio.ln() - ea * (ratio - 1.0);
            psin + 2.0 * vt * (0.5 * (1.0 + (1.0 + 4.0 * (-psin / vt).exp()).sqrt())).ln()
        };
        NpnAt {
            vt,
            is: saturation(self.is, self.xis, self.ea, self.nf),
            nf: self.nf * (1.0 + (temp_c - self.tnom_c) * self.tnf),
            ibei: saturation(self.ibei, self.xii, self.eaie, self.nei),
            nei: self.nei,
            iben: saturation(self.iben, self.xin, self.eane, self.nen),
            nen: self.nen,
            re: self.re * ratio.powf(self.xre),
            rbx: self.rbx * ratio.powf(self.xrbx),
            rbi: self.rbi * ratio.powf(self.xrbi),
            pe: built_in(self.pe, self.eaie),
            pc: built_in(self.pc, self.eaic),
        }
    }

    /// Normalised depletion charge, SPICE's linear-capacitance form above fc (VBIC with aj < 0).
    fn depletion(&self, v: f64, p: f64, m: f64) -> f64 {
        let knee = self.fc * p;
        if v < knee {
            p * (1.0 - (1.0 - v / p).powf(1.0 - m)) / (1.0 - m)
        } else {
            let slope = (1.0 - self.fc).powf(-1.0 - m);
            let low = p * (1.0 - slope * (1.0 - self.fc).powi(2)) / (1.0 - m);
            let dv = v - knee;
            low + dv * (1.0 - self.fc + 0.5 * m * dv / p) * slope
        }
    }

    /// Terminal Vbe, base current and temperature of one unit at collector current `ic`.
    fn solve(&self, ic: f64, temp_c: f64, vcb: f64, effects: Effects) -> Unit {
        let ambient = self.at_ambient(temp_c);
        let mut temp = temp_c;
        let mut unit = Unit { vbe: 0.0, ib: 0.0, temp_c };
        for _ in 0..60 {
            let p = ambient.at(temp);
            let (vbei, qb) = ambient.internal_vbe(ic, &p, vcb, effects);
            let ib = p.ibei * ((vbei / (p.nei * p.vt)).exp() - 1.0) + p.iben * ((vbei / (p.nen * p.vt)).exp() - 1.0);
            let mut vbe = vbei;
            if effects.emitter_resistance {
                vbe += p.re * (ic + ib);
            }
            if effects.base_resistance {
                // VBIC divides the intrinsic base resistance by qb
                vbe += (p.rbx + p.rbi / qb) * ib;
            }
            unit = Unit { vbe, ib, temp_c: temp };
            if !effects.self_heating {
                break;
            }
            let power = ic * (vcb + vbe) + ib * vbe;
            let next = temp_c + self.rth * power;
            if (next - temp).abs() < 1e-9 {
                break;
            }
            temp = next;
        }
        unit
    }

    /// Intrinsic Vbe at collector current `ic`, and the normalised base charge qb there.
    fn internal_vbe(&self, ic: f64, p: &NpnAt, vcb: f64, effects: Effects) -> (f64, f64) {
        let charge = |vbei: f64| {
            let itf = p.is * ((vbei / (p.nf * p.vt)).exp() - 1.0);
            let mut q1 = 1.0;
            if effects.reverse_early {
                q1 += self.depletion(vbei, p.pe, self.me) / self.ver;
            }
            if effects.forward_early {
                q1 += self.depletion(-vcb, p.pc, self.mc) / self.vef;
            }
            let q2 = if effects.high_injection { itf / self.ikf } else { 0.0 };

            // VBIC's qb with the default NKF of 0.5, which the card leaves unset; q2 is weighed
            // against q1 squared, so the reverse Early factor lessens the high-injection term
            (itf, 0.5 * (q1 + (q1 * q1 + 4.0 * q2).sqrt()))
        };
        let (mut low, mut high) = (0.0, 1.6);
        for _ in 0..100 {
            let mid = 0.5 * (low + high);
            let (itf, qb) = charge(mid);
            if itf / qb < ic {
                low = mid;
            } else {
                high = mid;
            }
        }
        let vbei = 0.5 * (low + high);
        (vbei, charge(vbei).1)
    }
}

#[derive(Clone, Copy, Debug)]
struct Unit {
    vbe: f64,
    ib: f64,
    temp_c: f64,
}

/// Which parts of the model and of the reference nodes act.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Effects {
    pub forward_early: bool,
    pub reverse_early: bool,
    pub high_injection: bool,
    pub emitter_resistance: bool,
    pub base_resistance: bool,
    pub self_heating: bool,
    pub reference_a: bool, // Qz's base current in the VREFA source impedance
    pub reference_b: bool, // Qx2's base current in Rt or the VREFB source impedance
}

impl Effects {
    pub const ALL: Effects = Effects {
        forward_early: true,
        reverse_early: true,
        high_injection: true,
        emitter_resistance: true,
        base_resistance: true,
        self_heating: true,
        reference_a: true,
        reference_b: true,
    };

    /// One effect alone, by its term name.
    pub const TERMS: [(&'static str, Effects); 8] = [
        ("forward_early", Effects { forward_early: true, ..Effects::NONE }),
        ("reverse_early", Effects { reverse_early: true, ..Effects::NONE }),
        ("high_injection", Effects { high_injection: true, ..Effects::NONE }),
        ("emitter_resistance", Effects { emitter_resistance: true, ..Effects::NONE }),
        ("base_resistance", Effects { base_resistance: true, ..Effects::NONE }),
        ("self_heating", Effects { self_heating: true, ..Effects::NONE }),
        ("reference_a", Effects { reference_a: true, ..Effects::NONE }),
        ("reference_b", Effects { reference_b: true, ..Effects::NONE }),
    ];

    pub const NONE: Effects = Effects {
        forward_early: false,
        reverse_early: false,
        high_injection: false,
        emitter_resistance: false,
        base_resistance: false,
        self_heating: false,
        reference_a: false,
        reference_b: false,
    };
}

// THE LOOP

/// How VREFA and VREFB are held.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum References {
    /// one buffer drives VREFA, and VREFB hangs from it through Rt (the cell)
    Shared { buffer_ohms: f64, rt_ohms: f64 },
    /// each base reference has its own source impedance to a common ideal voltage
    Separate { a_ohms: f64, b_ohms: f64 },
}

/// Unit counts of the loop's junctions, in the order Qz, Qx1, Qy, Qx2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub z: usize,
    pub x1: usize,
    pub y: usize,
    pub x2: usize,
}

/// One operating point: input currents, die temperature, each junction's collector-base voltage, and
/// the difference VREFA - VREFB that the circuit sets with no base current flowing (It Rt of the trim).
#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub ix: f64,
    pub iy: f64,
    pub temp_c: f64,
    pub vcb: [f64; 4], // Qz, Qx1, Qy, Qx2
    pub vref_offset: f64,
}

#[derive(Clone, Debug)]
pub struct Prediction {
    pub iz_ideal: f64, // Ix^2 / Iy by the unit ratio, times the reference gain
    pub iz: f64,
    pub error: f64,                      // Iz / Iz_ideal - 1, every effect on
    pub terms: Vec<(&'static str, f64)>, // each effect alone, over the error with none
    pub saturation_current: f64,         // the error with none, folded into the total
    pub reference_gain: f64,             // exp(vref_offset / NF UT) at the ambient temperature
    pub beta_z: f64,
    pub beta_x2: f64,
    pub vref_difference: f64, // VREFA - VREFB
    pub vrefa_drop: f64,      // VREFA below its unloaded value
    pub temp_rise_c: [f64; 4],
}

pub fn predict(npn: &Npn, units: Units, references: References, point: Point) -> PanloopResult<Prediction> {
    if !(point.ix > 0.0 && point.iy > 0.0) {
        return Err(PanloopError::analysis(format!(
            "input currents must be positive (Ix {}, Iy {})",
            point.ix, point.iy
        )));
    }
    if [units.z, units.x1, units.y, units.x2].contains(&0) {
        return Err(PanloopError::analysis("every junction needs at least one unit"));
    }
    let all = solve_loop(npn, units, references, point, Effects::ALL)?;

    // the -1 of Ic = IS (exp(Vbe / NF UT) - 1) is the whole error with every effect off; it stays in
    // the total but is no term of its own, since it is far below what the comparison with ngspice resolves
    let saturation_current = solve_loop(npn, units, references, point, Effects::NONE)?.error;
    let mut terms = Vec::new();
    for (name, effects) in Effects::TERMS {
        terms.push((name, solve_loop(npn, units, references, point, effects)?.error - saturation_current));
    }
    Ok(Prediction { terms, saturation_current, ..all })
}

fn solve_loop(
    npn: &Npn,
    units: Units,
    references: References,
    point: Point,
    effects: Effects,
) -> PanloopResult<Prediction> {
    let per_unit = |i: f64, n: usize| i / n as f64;
    let x1 = npn.solve(per_unit(point.ix, units.x1), point.temp_c, point.vcb[1], effects);
    let y = npn.solve(per_unit(point.iy, units.y), point.temp_c, point.vcb[2], effects);
    let x2 = npn.solve(per_unit(point.ix, units.x2), point.temp_c, point.vcb[3], effects);
    let ib_x2 = x2.ib * units.x2 as f64;

    // VREFA - VREFB and the drop of VREFA, for a given Qz base current
    let references_at = |ib_z: f64| -> (f64, f64) {
        match references {
            References::Shared { buffer_ohms, rt_ohms } => {
                let drop = if effects.reference_a { buffer_ohms * (ib_z + ib_x2) } else { 0.0 };
                let difference = if effects.reference_b { rt_ohms * ib_x2 } else { 0.0 };
                (point.vref_offset + difference, drop)
            }
            References::Separate { a_ohms, b_ohms } => {
                let drop = if effects.reference_a { a_ohms * ib_z } else { 0.0 };
                let drop_b = if effects.reference_b { b_ohms * ib_x2 } else { 0.0 };
                (point.vref_offset + drop_b - drop, drop)
            }
        }
    };
    let target = x1.vbe + x2.vbe - y.vbe;
    let closes = |iz: f64| {
        let z = npn.solve(per_unit(iz, units.z), point.temp_c, point.vcb[0], effects);
        let (difference, _) = references_at(z.ib * units.z as f64);
        (z.vbe - target - difference, z)
    };

    let ambient = npn.at(point.temp_c);
    let reference_gain = (point.vref_offset / (ambient.nf * ambient.vt)).exp();
    let iz_ideal =
        point.ix * point.ix / point.iy * (units.z * units.y) as f64 / (units.x1 * units.x2) as f64 * reference_gain;
    let (mut low, mut high) = (iz_ideal.ln() - 3.0, iz_ideal.ln() + 3.0);
    if closes(low.exp()).0 > 0.0 || closes(high.exp()).0 < 0.0 {
        return Err(PanloopError::analysis("the loop does not close within a factor of 20 of the ideal Iz"));
    }
    for _ in 0..100 {
        let mid = 0.5 * (low + high);
        if closes(mid.exp()).0 < 0.0 {
            low = mid;
        } else {
            high = mid;
        }
    }
    let iz = (0.5 * (low + high)).exp();
    let z = closes(iz).1;
    let (vref_difference, vrefa_drop) = references_at(z.ib * units.z as f64);
    Ok(Prediction {
        iz_ideal,
        iz,
        error: iz / iz_ideal - 1.0,
        terms: Vec::new(),
        saturation_current: 0.0,
        reference_gain,
        beta_z: per_unit(iz, units.z) / z.ib,
        beta_x2: per_unit(point.ix, units.x2) / x2.ib,
        vref_difference,
        vrefa_drop,
        temp_rise_c: [z.temp_c, x1.temp_c, y.temp_c, x2.temp_c].map(|t| t - point.temp_c),
    })
}

// RESISTORS

/// Value of an rppd or rhigh resistor at a corner and temperature, from the kit's r3_cmc card:
/// body rsh L / (W_eff + xw) and two heads of rzspec / W, each with its own temperature coefficients.
pub fn resistor_ohms(
    models: &str,
    kind: ResistorKind,
    width: f64,
    length: f64,
    res_corner: &str,
    temp_c: f64,
) -> PanloopResult<f64> {
    let corner_path = format!("{models}/cornerRES.lib");
    let corner = library_params(&read_kit_file(&corner_path)?, res_corner, &corner_path)?;
    let path = format!("{models}/resistors_mod.lib");
    let name = kind.model();
    let card = card(&read_kit_file(&path)?, name, &path)?;
    let sheet_name = format!("rsh_{name}");
    let sheet = *corner
        .get(&sheet_name)
        .ok_or_else(|| PanloopError::model(&corner_path, format!("no {sheet_name} in {res_corner}")))?;
    let vars: HashMap<String, f64> = [("w".to_string(), width)].into_iter().collect();
    let drawn = value_of(&card.subckt, "weff", &vars, &path)?;
    let head = value_of(&card.subckt, "rzspec", &vars, &path)? / width;
    let none = HashMap::new();
    let model = |key: &str| -> PanloopResult<f64> {
        match card.model.get(key) {
            Some(_) => value_of(&card.model, key, &none, &path),
            None => Ok(0.0), // r3_cmc's default for a coefficient that is not given
        }
    };
    let dt = temp_c - 27.0;
    let body = sheet * length / (drawn + model("xw")? * 1e-6) * (1.0 + model("tc1")? * dt + model("tc2")? * dt * dt);
    let heads = 2.0 * head * (1.0 + model("tc1rc")? * dt + model("tc2rc")? * dt * dt);
    Ok(body + heads)
}

// THE CELL

/// The loop of a block with junctions named Z, X1, Y and X2, and the resistor between their base references.
#[derive(Debug)]
pub struct CellLoop {
    pub units: Units,
    pub rt: Option<(ResistorKind, f64, f64)>, // kind, width and length in metres
}

pub fn cell_loop(block: &Block) -> PanloopResult<CellLoop> {
    let schematic = match &block.content {
        Content::Schematic(s) => s,
        _ => return Err(PanloopError::block(&block.cell, "the hand analysis needs a block that lists its devices")),
    };
    let junction = |name: &str| {
        schematic.junctions.iter().find(|j| j.name == name).ok_or_else(|| {
            PanloopError::block(&block.cell, format!("no junction {name}; the loop needs Z, X1, Y and X2"))
        })
    };
    let (z, x1, y, x2) = (junction("Z")?, junction("X1")?, junction("Y")?, junction("X2")?);
    let units = Units { z: z.units, x1: x1.units, y: y.units, x2: x2.units };
    let between: Vec<_> = schematic
        .resistors
        .iter()
        .filter(|r| (r.a == z.base && r.b == x2.base) || (r.b == z.base && r.a == x2.base))
        .collect();
    let rt = match between.as_slice() {
        [] if z.base == x2.base => None,
        [r] => Some((r.kind, r.width as f64 * 1e-9, r.length as f64 * 1e-9)),
        [] => {
            return Err(PanloopError::block(
                &block.cell,
                format!("no resistor joins {} and {}, the bases of Z and X2", z.base, x2.base),
            ))
        }
        _ => return Err(PanloopError::block(&block.cell, "more than one resistor joins the bases of Z and X2")),
    };
    Ok(CellLoop { units, rt })
}

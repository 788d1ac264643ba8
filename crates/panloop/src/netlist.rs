//! SPICE subcircuits written from a circuit description, never from a layout.

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub terminals: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

/// One npn13G2 unit; the kit cell is Nx = 1 with a fixed 0.07 um x 0.9 um emitter.
pub fn npn13g2(name: &str, collector: &str, base: &str, emitter: &str, substrate: &str) -> Device {
    Device {
        name: format!("XQ{name}"),
        terminals: [collector, base, emitter, substrate].iter().map(|s| s.to_string()).collect(),
        model: "npn13G2".into(),
        params: vec![("Nx".into(), "1".into()), ("le".into(), "0.9u".into()), ("we".into(), "0.07u".into())],
    }
}

/// One sg13_hv MOS instance; `width` is the total over its `fingers`.
#[allow(clippy::too_many_arguments)]
pub fn hv_mos(
    name: &str,
    model: &str,
    drain: &str,
    gate: &str,
    source: &str,
    body: &str,
    width: i32,
    length: i32,
    fingers: usize,
) -> Device {
    Device {
        name: format!("XM{name}"),
        terminals: [drain, gate, source, body].iter().map(|s| s.to_string()).collect(),
        model: model.into(),
        params: vec![("w".into(), microns(width)), ("l".into(), microns(length)), ("ng".into(), fingers.to_string())],
    }
}

/// One rppd or rhigh segment; `body` is the substrate terminal of the kit's model.
pub fn resistor(name: &str, model: &str, a: &str, b: &str, body: &str, width: i32, length: i32) -> Device {
    Device {
        name: format!("XR{name}"),
        terminals: [a, b, body].iter().map(|s| s.to_string()).collect(),
        model: model.into(),
        params: vec![("w".into(), microns(width)), ("l".into(), microns(length))],
    }
}

/// One cap_cmim; `plus` is the top plate.
pub fn cap_cmim(name: &str, plus: &str, minus: &str, width: i32, length: i32) -> Device {
    Device {
        name: format!("XC{name}"),
        terminals: vec![plus.to_string(), minus.to_string()],
        model: "cap_cmim".into(),
        params: vec![("w".into(), microns(width)), ("l".into(), microns(length))],
    }
}

/// Nanometres as a SPICE length in um, without trailing zeros (2500 gives 2.5u).
pub fn microns(nm: i32) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    format!("{}u", text.trim_end_matches('0').trim_end_matches('.'))
}

impl Subckt {
    pub fn to_spice(&self, source: &str) -> String {
        let mut out = format!("* {} written by panloop from {}\n", self.name, source);
        out += &format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for d in &self.devices {
            let params: Vec<String> = d.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
            let line = format!("{} {} {} {}", d.name, d.terminals.join(" "), d.model, params.join(" "));
            out += line.trim_end();
            out += "\n";
        }
        out += ".ends\n";
        out
    }
}

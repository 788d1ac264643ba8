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

impl Subckt {
    pub fn to_spice(&self, source: &str) -> String {
        let mut out = format!("* {} written by panloop from {}\n", self.name, source);
        out += &format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for d in &self.devices {
            let params: Vec<String> = d.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
            out += &format!("{} {} {} {}\n", d.name, d.terminals.join(" "), d.model, params.join(" "));
        }
        out += ".ends\n";
        out
    }
}

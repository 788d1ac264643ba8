//! Transistor-level schematics described device by device, checked against the kit's sizes.

use std::collections::BTreeMap;

use crate::mirror_pair::MosKind;
use crate::netlist::{self, microns, npn13g2, Device};
use crate::tech;
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub finger_width: i32, // nm
    pub length: i32,       // nm
    pub fingers: usize,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ResistorKind {
    Rppd,
    Rhigh,
}

impl ResistorKind {
    pub fn from_model(model: &str) -> Option<ResistorKind> {
        match model {
            "rppd" => Some(ResistorKind::Rppd),
            "rhigh" => Some(ResistorKind::Rhigh),
            _ => None,
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            ResistorKind::Rppd => "rppd",
            ResistorKind::Rhigh => "rhigh",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub kind: ResistorKind,
    pub a: String,
    pub b: String,
    pub body: String,
    pub width: i32,  // nm
    pub length: i32, // nm
}

/// A cap_cmim; `plus` is the top plate.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub plus: String,
    pub minus: String,
    pub width: i32,  // nm
    pub length: i32, // nm
}

#[derive(Clone, Debug, PartialEq)]
pub struct Npn {
    pub name: String,
    pub units: usize,
    pub collector: String,
    pub base: String,
    pub emitter: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Schematic {
    pub cell: String,
    pub substrate: String,
    pub npns: Vec<Npn>,
    pub mos: Vec<Mos>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub spare_ports: Vec<String>, // ports that no device uses yet
}

impl Schematic {
    /// Sizes against the kit's layout rules, unique names, and no net that only one terminal touches.
    pub fn check(&self, ports: &[String]) -> PanloopResult<()> {
        let fail = |m: String| Err(PanloopError::block(&self.cell, m));
        for m in &self.mos {
            if m.fingers == 0 {
                return fail(format!("{} has no fingers", m.name));
            }
            if m.finger_width < tech::HV_MIN_WIDTH {
                return fail(format!(
                    "{} finger width {} is under the kit's minimum {}",
                    m.name,
                    microns(m.finger_width),
                    microns(tech::HV_MIN_WIDTH)
                ));
            }
            if m.length < m.kind.min_length() {
                return fail(format!(
                    "{} length {} is under the kit's minimum {}",
                    m.name,
                    microns(m.length),
                    microns(m.kind.min_length())
                ));
            }
        }
        for r in &self.resistors {
            if r.width < tech::RESISTOR_MIN_WIDTH || r.length < tech::RESISTOR_MIN_LENGTH {
                return fail(format!("{} is smaller than the kit's 0.5 um x 0.5 um resistor", r.name));
            }
        }
        for c in &self.capacitors {
            let area = c.width as i64 * c.length as i64;
            if c.width.min(c.length) < tech::MIM_MIN_WIDTH || area < tech::MIM_MIN_AREA {
                return fail(format!("{} is smaller than the kit's MIM minimum (1.14 um, 1.3 um2)", c.name));
            }
        }
        for n in &self.npns {
            if n.units == 0 {
                return fail(format!("junction {} has no units", n.name));
            }
        }

        let devices = self.devices();
        let mut names = std::collections::BTreeSet::new();
        for d in &devices {
            if !names.insert(d.name.as_str()) {
                return fail(format!("device {} is named twice", d.name));
            }
        }
        let mut touches: BTreeMap<&str, usize> = BTreeMap::new();
        for d in &devices {
            for t in &d.terminals {
                *touches.entry(t.as_str()).or_default() += 1;
            }
        }
        for p in &self.spare_ports {
            if !ports.contains(p) {
                return fail(format!("spare port {p} is not among the ports"));
            }
            if touches.contains_key(p.as_str()) {
                return fail(format!("spare port {p} is used by a device"));
            }
        }
        for p in ports {
            if !touches.contains_key(p.as_str()) && !self.spare_ports.contains(p) {
                return fail(format!("port {p} is not a device terminal"));
            }
        }
        if let Some((net, _)) = touches.iter().find(|(net, count)| **count == 1 && !ports.iter().any(|p| p == *net)) {
            return fail(format!("net {net} touches only one terminal"));
        }
        Ok(())
    }

    /// One npn13G2 instance a unit, then MOS, resistors and capacitors in the order described.
    pub fn devices(&self) -> Vec<Device> {
        let mut devices = Vec::new();
        for n in &self.npns {
            for k in 0..n.units {
                let name = format!("{}_{}", n.name, k + 1);
                devices.push(npn13g2(&name, &n.collector, &n.base, &n.emitter, &self.substrate));
            }
        }
        for m in &self.mos {
            devices.push(netlist::hv_mos(
                &m.name,
                m.kind.model(),
                &m.drain,
                &m.gate,
                &m.source,
                &m.body,
                m.finger_width * m.fingers as i32,
                m.length,
                m.fingers,
            ));
        }
        for r in &self.resistors {
            devices.push(Device {
                name: format!("XR{}", r.name),
                terminals: vec![r.a.clone(), r.b.clone(), r.body.clone()],
                model: r.kind.model().into(),
                params: vec![("w".into(), microns(r.width)), ("l".into(), microns(r.length))],
            });
        }
        for c in &self.capacitors {
            devices.push(Device {
                name: format!("XC{}", c.name),
                terminals: vec![c.plus.clone(), c.minus.clone()],
                model: "cap_cmim".into(),
                params: vec![("w".into(), microns(c.width)), ("l".into(), microns(c.length))],
            });
        }
        devices
    }

    pub fn units(&self) -> usize {
        self.npns.iter().map(|n| n.units).sum()
    }
}

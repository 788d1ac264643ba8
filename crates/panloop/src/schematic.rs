//! Transistor-level schematics described device by device, checked against the kit's sizes.

use std::collections::BTreeMap;

use crate::mirror_pair::MosKind;
use crate::netlist::{self, npn13g2, Device};
use crate::npn_array::Junction;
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

impl Mos {
    /// The device line; its width is the total over its fingers.
    pub fn device(&self) -> Device {
        netlist::hv_mos(
            &self.name,
            self.kind.model(),
            &self.drain,
            &self.gate,
            &self.source,
            &self.body,
            self.finger_width * self.fingers as i32,
            self.length,
            self.fingers,
        )
    }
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
    pub width: i32,      // nm
    pub length: i32,     // nm
    pub segments: usize, // equal bodies in series, as drawn
}

impl Resistor {
    /// The bodies in series as (name, a, b, length); the inner nets are named after the resistor.
    pub fn bodies(&self) -> Vec<(String, String, String, i32)> {
        let n = self.segments.max(1);
        if n == 1 {
            return vec![(self.name.clone(), self.a.clone(), self.b.clone(), self.length)];
        }
        let node = |k: usize| match k {
            0 => self.a.clone(),
            k if k == n => self.b.clone(),
            k => format!("R{}_{k}", self.name),
        };
        (0..n).map(|k| (format!("{}_{}", self.name, k + 1), node(k), node(k + 1), self.length / n as i32)).collect()
    }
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

/// The drawn junction array that holds every junction of a schematic; its ports are nets of the same names.
#[derive(Clone, Debug, PartialEq)]
pub struct ArrayInstance {
    pub cell: String,
    pub ports: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Schematic {
    pub cell: String,
    pub substrate: String,
    pub junctions: Vec<Junction>,
    pub mos: Vec<Mos>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub spare_ports: Vec<String>, // ports that no device uses yet
    pub array: Option<ArrayInstance>,
}

impl Schematic {
    /// Sizes against the kit's layout rules, unique names, and no net that only one terminal touches.
    pub fn check(&self, ports: &[String]) -> PanloopResult<()> {
        let fail = |m: String| Err(PanloopError::block(&self.cell, m));
        for m in &self.mos {
            if m.fingers == 0 {
                return fail(format!("{} has no fingers", m.name));
            }
            if let Err(e) = m.kind.check_size(m.finger_width, m.length) {
                return fail(format!("{}: {e}", m.name));
            }
        }
        for r in &self.resistors {
            if r.width < tech::RESISTOR_MIN_WIDTH || r.length < tech::RESISTOR_MIN_LENGTH {
                return fail(format!("{} is smaller than the kit's 0.5 um x 0.5 um resistor", r.name));
            }
            let n = r.segments.max(1) as i32;
            if r.length % (n * tech::GRID) != 0 || r.length / n < tech::RESISTOR_MIN_LENGTH {
                return fail(format!("{} does not split into {n} equal segments on the 5 nm grid", r.name));
            }
        }
        for c in &self.capacitors {
            let area = c.width as i64 * c.length as i64;
            if c.width.min(c.length) < tech::MIM_MIN_WIDTH || area < tech::MIM_MIN_AREA {
                return fail(format!("{} is smaller than the kit's MIM minimum (1.14 um, 1.3 um2)", c.name));
            }
        }
        for n in &self.junctions {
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
        if let Some(array) = &self.array {
            devices.push(Device {
                name: "XARRAY".into(),
                terminals: array.ports.clone(),
                model: array.cell.clone(),
                params: Vec::new(),
            });
        }
        for n in self.junctions.iter().filter(|_| self.array.is_none()) {
            for k in 0..n.units {
                let name = format!("{}_{}", n.name, k + 1);
                devices.push(npn13g2(&name, &n.collector, &n.base, &n.emitter, &self.substrate));
            }
        }
        devices.extend(self.mos.iter().map(Mos::device));
        for r in &self.resistors {
            for (name, a, b, length) in r.bodies() {
                devices.push(netlist::resistor(&name, r.kind.model(), &a, &b, &r.body, r.width, length));
            }
        }
        for c in &self.capacitors {
            devices.push(netlist::cap_cmim(&c.name, &c.plus, &c.minus, c.width, c.length));
        }
        devices
    }

    pub fn units(&self) -> usize {
        self.junctions.iter().map(|n| n.units).sum()
    }
}

//! Resistance network of drawn wiring, from the same rectangles and vias that the layout holds.
//!
//! A wire is a rectangle whose resistance runs along its longer side; a pad is kit metal taken
//! as one node. Vias join a lower and an upper conductor of their net at one point, and every
//! terminal names the node at its point. Current spreading inside a wire is not modelled.

use std::collections::{BTreeMap, BTreeSet};

use crate::geom::{Point, Rect};
use crate::tech::{self, Layer};
use crate::{PanloopError, PanloopResult};

#[derive(Clone, Debug, PartialEq)]
pub struct Conductor {
    pub net: String,
    pub metal: Layer,
    pub rect: Rect,
    pub pad: bool, // kit terminal metal, taken as one node
}

/// `count` vias of one cut layer, taken as one resistor at `at`.
#[derive(Clone, Debug, PartialEq)]
pub struct ViaGroup {
    pub net: String,
    pub cut: Layer,
    pub at: Point,
    pub count: usize,
}

/// A device terminal or a pin: the node at `at` on a conductor of `metal` is called `node`.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub node: String,
    pub net: String,
    pub metal: Layer,
    pub at: Point,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Wiring {
    pub conductors: Vec<Conductor>,
    pub vias: Vec<ViaGroup>,
    pub terminals: Vec<Terminal>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Values {
    Typical,
    High,
}

impl Values {
    pub fn name(self) -> &'static str {
        match self {
            Values::Typical => "typical",
            Values::High => "high",
        }
    }

    fn index(self) -> usize {
        match self {
            Values::Typical => 0,
            Values::High => 1,
        }
    }

    pub fn sheet(self, metal: Layer) -> Option<f64> {
        match metal {
            m if m == tech::METAL1 => Some(tech::METAL1_SHEET_OHMS[self.index()]),
            m if [tech::METAL2, tech::METAL3, tech::METAL4].contains(&m) => Some(tech::METAL_SHEET_OHMS[self.index()]),
            _ => None,
        }
    }

    pub fn via(self) -> f64 {
        tech::VIA_OHMS[self.index()]
    }
}

/// Metals below and above a cut layer.
fn cut_metals(cut: Layer) -> Option<(Layer, Layer)> {
    match cut {
        c if c == tech::VIA1 => Some((tech::METAL1, tech::METAL2)),
        c if c == tech::VIA2 => Some((tech::METAL2, tech::METAL3)),
        c if c == tech::VIA3 => Some((tech::METAL3, tech::METAL4)),
        _ => None,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub a: String,
    pub b: String,
    pub ohms: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Network {
    pub resistors: Vec<Resistor>,
}

impl Wiring {
    pub fn add_wire(&mut self, net: &str, metal: Layer, rect: Rect) {
        self.conductors.push(Conductor { net: net.into(), metal, rect, pad: false });
    }

    pub fn add_pad(&mut self, net: &str, metal: Layer, rect: Rect) {
        self.conductors.push(Conductor { net: net.into(), metal, rect, pad: true });
    }

    pub fn add_vias(&mut self, net: &str, cut: Layer, at: Point, count: usize) {
        self.vias.push(ViaGroup { net: net.into(), cut, at, count });
    }

    pub fn add_terminal(&mut self, node: &str, net: &str, metal: Layer, at: Point) {
        self.terminals.push(Terminal { node: node.into(), net: net.into(), metal, at });
    }

    pub fn translate(&mut self, dx: i32, dy: i32) {
        let shift = |p: Point| Point::new(p.x + dx, p.y + dy);
        for c in self.conductors.iter_mut() {
            c.rect = c.rect.translate(dx, dy);
        }
        for v in self.vias.iter_mut() {
            v.at = shift(v.at);
        }
        for t in self.terminals.iter_mut() {
            t.at = shift(t.at);
        }
    }

    pub fn nets(&self) -> BTreeSet<String> {
        self.conductors.iter().map(|c| c.net.clone()).collect()
    }

    /// The network of every net; each net must hang together and reach its own pin, the
    /// terminal named after the net.
    pub fn network(&self, values: Values) -> PanloopResult<Network> {
        let fail = |m: String| PanloopError::wiring(m);
        for c in &self.conductors {
            if c.rect.width() <= 0 || c.rect.height() <= 0 {
                return Err(fail(format!("a conductor of net {} on {:?} has no area", c.net, c.metal)));
            }
            if values.sheet(c.metal).is_none() {
                return Err(fail(format!("net {} has a conductor on {:?}, which has no sheet value", c.net, c.metal)));
            }
        }

        // attachments: conductor -> position along it -> node
        let mut along: Vec<BTreeMap<i32, String>> = vec![BTreeMap::new(); self.conductors.len()];
        let mut fresh = 0usize;
        let mut attach = |k: usize, at: Point, name: Option<&str>| -> PanloopResult<()> {
            let c = &self.conductors[k];
            let position = position_on(c, at);
            match (along[k].get(&position), name) {
                (Some(old), Some(n)) => return Err(fail(format!("terminals {old} and {n} fall on one node"))),
                (Some(_), None) => return Ok(()),
                _ => {}
            }
            let node = match name {
                Some(n) => n.to_string(),
                None => {
                    fresh += 1;
                    format!(".{}_{fresh}", c.net)
                }
            };
            along[k].insert(position, node);
            Ok(())
        };
        let find = |net: &str, metal: Layer, at: Point| -> Vec<usize> {
            (0..self.conductors.len())
                .filter(|&k| {
                    let c = &self.conductors[k];
                    c.net == net && c.metal == metal && c.rect.contains(at)
                })
                .collect()
        };

        // terminals first, so that a via at a terminal's point joins the named node
        let mut links: Vec<(usize, i32, usize, i32, f64)> = Vec::new(); // (conductor, position, conductor, position, ohms)
        for t in &self.terminals {
            let Some(&k) = find(&t.net, t.metal, t.at).first() else {
                return Err(fail(format!("terminal {} lies on no {:?} of net {}", t.node, t.metal, t.net)));
            };
            attach(k, t.at, Some(&t.node))?;
        }
        for v in &self.vias {
            let Some((lower, upper)) = cut_metals(v.cut) else {
                return Err(fail(format!("net {} has vias on {:?}, which is no via layer", v.net, v.cut)));
            };
            if v.count == 0 {
                return Err(fail(format!("a via group of net {} holds no via", v.net)));
            }
            let (Some(&a), Some(&b)) = (find(&v.net, lower, v.at).first(), find(&v.net, upper, v.at).first()) else {
                return Err(fail(format!(
                    "vias of net {} at ({}, {}) nm do not join two of its conductors",
                    v.net, v.at.x, v.at.y
                )));
            };
            attach(a, v.at, None)?;
            attach(b, v.at, None)?;
            let pa = position_on(&self.conductors[a], v.at);
            let pb = position_on(&self.conductors[b], v.at);
            links.push((a, pa, b, pb, values.via() / v.count as f64));
        }

        let mut network = Network::default();
        for (a, pa, b, pb, ohms) in links {
            network.resistors.push(Resistor { a: along[a][&pa].clone(), b: along[b][&pb].clone(), ohms });
        }
        for (k, c) in self.conductors.iter().enumerate() {
            if along[k].is_empty() {
                return Err(fail(format!(
                    "a conductor of net {} at ({}, {}) nm is joined to nothing",
                    c.net,
                    c.rect.centre().x,
                    c.rect.centre().y
                )));
            }
            if c.pad {
                continue;
            }
            let width = c.rect.width().min(c.rect.height()) as f64;
            let sheet = values.sheet(c.metal).unwrap_or(0.0);
            let points: Vec<(&i32, &String)> = along[k].iter().collect();
            for pair in points.windows(2) {
                let length = (pair[1].0 - pair[0].0) as f64;
                network.resistors.push(Resistor {
                    a: pair[0].1.clone(),
                    b: pair[1].1.clone(),
                    ohms: sheet * length / width,
                });
            }
        }

        // every node of a net must reach its pin
        let mut net_of: BTreeMap<String, String> = BTreeMap::new();
        for (k, c) in self.conductors.iter().enumerate() {
            for node in along[k].values() {
                net_of.insert(node.clone(), c.net.clone());
            }
        }
        let groups = network.groups();
        for net in self.nets() {
            let Some(pin) = groups.get(&net) else {
                return Err(fail(format!("net {net} has no pin")));
            };
            let mut apart: Vec<&String> = net_of
                .iter()
                .filter(|(node, n)| **n == net && groups.get(*node) != Some(pin))
                .map(|(node, _)| node)
                .collect();
            apart.sort_by_key(|node| node.starts_with('.'));
            if let Some(node) = apart.first() {
                return Err(fail(format!(
                    "net {net} falls apart: {} is not joined to its pin",
                    node.trim_start_matches('.')
                )));
            }
        }
        Ok(network)
    }
}

fn position_on(c: &Conductor, at: Point) -> i32 {
    if c.pad {
        0
    } else if c.rect.width() >= c.rect.height() {
        at.x
    } else {
        at.y
    }
}

impl Network {
    /// Nodes joined by resistors share a group id.
    fn groups(&self) -> BTreeMap<String, usize> {
        let mut ids: BTreeMap<String, usize> = BTreeMap::new();
        for r in &self.resistors {
            for n in [&r.a, &r.b] {
                let next = ids.len();
                ids.entry(n.clone()).or_insert(next);
            }
        }
        let mut parent: Vec<usize> = (0..ids.len()).collect();
        fn root(parent: &mut [usize], mut i: usize) -> usize {
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }
        for r in &self.resistors {
            let (a, b) = (ids[&r.a], ids[&r.b]);
            let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
            parent[ra] = rb;
        }
        ids.iter().map(|(n, &i)| (n.clone(), root(&mut parent, i))).collect()
    }

    /// Resistance between two nodes of one connected piece.
    pub fn resistance(&self, from: &str, to: &str) -> PanloopResult<f64> {
        let fail = |m: String| PanloopError::wiring(m);
        let groups = self.groups();
        let (Some(a), Some(b)) = (groups.get(from), groups.get(to)) else {
            return Err(fail(format!("no node {} in the network", if groups.contains_key(from) { to } else { from })));
        };
        if a != b {
            return Err(fail(format!("{from} and {to} are not joined")));
        }
        if from == to {
            return Ok(0.0);
        }
        let nodes: Vec<&String> = groups.iter().filter(|(_, g)| *g == a).map(|(n, _)| n).collect();
        let index: BTreeMap<&String, usize> = nodes.iter().enumerate().map(|(i, n)| (*n, i)).collect();
        let n = nodes.len();
        let mut g = vec![vec![0.0f64; n]; n];
        for r in &self.resistors {
            let (Some(&i), Some(&j)) = (index.get(&r.a), index.get(&r.b)) else { continue };
            if r.ohms <= 0.0 {
                return Err(fail(format!("resistor {} - {} is {} ohm", r.a, r.b, r.ohms)));
            }
            let y = 1.0 / r.ohms;
            g[i][i] += y;
            g[j][j] += y;
            g[i][j] -= y;
            g[j][i] -= y;
        }
        // ground `to`, drive 1 A into `from`
        let ground = index[&to.to_string()];
        let keep: Vec<usize> = (0..n).filter(|&i| i != ground).collect();
        let m = keep.len();
        let mut a_mat: Vec<Vec<f64>> = keep.iter().map(|&i| keep.iter().map(|&j| g[i][j]).collect()).collect();
        let source = keep.iter().position(|&i| i == index[&from.to_string()]).unwrap_or(0);
        let mut rhs = vec![0.0; m];
        rhs[source] = 1.0;
        for col in 0..m {
            let pivot = (col..m).max_by(|&x, &y| a_mat[x][col].abs().total_cmp(&a_mat[y][col].abs())).unwrap_or(col);
            if a_mat[pivot][col].abs() < 1e-15 {
                return Err(fail(format!("the network between {from} and {to} is singular")));
            }
            a_mat.swap(col, pivot);
            rhs.swap(col, pivot);
            for row in col + 1..m {
                let f = a_mat[row][col] / a_mat[col][col];
                if f != 0.0 {
                    for k in col..m {
                        a_mat[row][k] -= f * a_mat[col][k];
                    }
                    rhs[row] -= f * rhs[col];
                }
            }
        }
        let mut v = vec![0.0; m];
        for row in (0..m).rev() {
            let s: f64 = (row + 1..m).map(|k| a_mat[row][k] * v[k]).sum();
            v[row] = (rhs[row] - s) / a_mat[row][row];
        }
        Ok(v[source])
    }

    /// Resistor lines with inner nodes renamed NET_k, for a subcircuit.
    pub fn to_spice(&self) -> String {
        let mut rename: BTreeMap<String, String> = BTreeMap::new();
        let mut counts: BTreeMap<String, usize> = BTreeMap::new();
        let mut name = |node: &str| -> String {
            if !node.starts_with('.') {
                return node.to_string();
            }
            if let Some(n) = rename.get(node) {
                return n.clone();
            }
            let net = node[1..].rsplit_once('_').map_or(&node[1..], |(net, _)| net).to_string();
            let k = counts.entry(net.clone()).or_insert(0);
            *k += 1;
            let n = format!("{net}_W{k}");
            rename.insert(node.to_string(), n.clone());
            n
        };
        let mut out = String::new();
        for (k, r) in self.resistors.iter().enumerate() {
            out += &format!("RW{} {} {} {:.6}\n", k + 1, name(&r.a), name(&r.b), r.ohms);
        }
        out
    }
}

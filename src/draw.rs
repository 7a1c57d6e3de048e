use crate::netlist::{Cell, Row, GROUND, POWER};
use crate::place::{pair_share_name, sides, Problem};
use crate::route::{active_span, tie_span, Kind, Routing};
use crate::smt::Solution;
use crate::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    PSd,
    NWell,
    Boundary,
}

impl Layer {
    /// GDS layer and datatype of the kit
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::Metal1 => (8, 0),
            Layer::Metal1Pin => (8, 2),
            Layer::PSd => (14, 0),
            Layer::NWell => (31, 0),
            Layer::Boundary => (189, 4),
        }
    }
}

pub const METAL1_TEXT: (i16, i16) = (8, 25);

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub metal: Vec<Rect>,
    pub label: (i64, i64),
}

#[derive(Debug, Clone)]
pub struct Drawing {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub tap: bool,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<Rect>,
}

/// Draws the cell from the routing model's solution at the found width.
pub fn draw(problem: &Problem, routing: &Routing, solution: &Solution, sites: i64) -> Result<Drawing> {
    let t = &problem.template;
    let cell = &problem.cell;
    let grid = problem.unit;
    let value = |name: &str| -> Result<i64> { Ok(solution.value(name)? * grid) };
    let truth = |name: &str| solution.truth(name);
    let width = sites * t.site;
    let height = t.height;
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    let devices = problem.devices();

    shapes.push((Layer::Boundary, Rect::new(0, 0, width, height)));

    // WELLS AND IMPLANT
    shapes.push((Layer::NWell, Rect::new(-t.nwell_side, t.nwell_edge, width + t.nwell_side, height + t.nwell_top)));
    if !devices.is_empty() {
        shapes.push((Layer::PSd, Rect::new(-t.psd_side, t.psd_edge, width + t.psd_side, height + t.psd_top)));
    }

    // DIFFUSION
    let shared_right = |device: usize| -> Result<Option<usize>> {
        for &(left, right) in &routing.pairs {
            if left == device && truth(&pair_share_name(left, right))? {
                return Ok(Some(right));
            }
        }
        Ok(None)
    };
    let shared_left = |device: usize| -> Result<bool> {
        for &(left, right) in &routing.pairs {
            if right == device && truth(&pair_share_name(left, right))? {
                return Ok(true);
            }
        }
        Ok(false)
    };
    let end = t.end_diffusion;
    for (number, device) in devices.iter().enumerate() {
        let gate = value(&format!("g_{number}"))?;
        let half = device.length / 2;
        let (bottom, top) = active_span(problem, number);
        shapes.push((Layer::Activ, Rect::new(gate - half, bottom, gate + half, top)));
        match shared_right(number)? {
            Some(next) => {
                let next_gate = value(&format!("g_{next}"))?;
                let (next_bottom, next_top) = active_span(problem, next);
                let next_half = devices[next].length / 2;
                shapes.push((Layer::Activ, Rect::new(gate + half, bottom.min(next_bottom), next_gate - next_half, top.max(next_top))));
            }
            None => {
                let right = value(&format!("cr_{number}"))?;
                shapes.push((Layer::Activ, Rect::new(gate + half, bottom, right + end, top)));
            }
        }
        if !shared_left(number)? {
            let left = value(&format!("cl_{number}"))?;
            shapes.push((Layer::Activ, Rect::new(left - end, bottom, gate - half, top)));
        }
    }

    // GATES AND GATE CONTACTS
    let pad = t.gate_pad / 2;
    let half_contact = t.contact / 2;
    for column in 0..routing.columns {
        let x = value(&format!("x_{column}"))?;
        let holders: Vec<usize> = (0..devices.len()).filter(|&device| value(&format!("g_{device}")).ok() == Some(x)).collect();
        let half = holders.iter().map(|&device| devices[device].length / 2).max().unwrap_or(t.gate_length / 2);
        let mut low = t.gate_y - pad;
        let mut high = t.gate_y + pad;
        for &device in &holders {
            let (bottom, top) = active_span(problem, device);
            match devices[device].row {
                Row::N => low = low.min(bottom - t.poly_endcap),
                Row::P => high = high.max(top + t.poly_endcap),
            }
        }
        shapes.push((Layer::GatPoly, Rect::new(x - half, low, x + half, high)));
        shapes.push((Layer::GatPoly, Rect::new(x - pad, t.gate_y - pad, x + pad, t.gate_y + pad)));
        shapes.push((Layer::Cont, Rect::new(x - half_contact, t.gate_y - half_contact, x + half_contact, t.gate_y + half_contact)));
    }

    // TIES
    let half_tie = t.tie_width / 2;
    for (number, tie) in cell.ties.iter().enumerate() {
        let x = value(&format!("t_{number}"))?;
        let (bottom, top) = tie_span(problem, tie.row);
        shapes.push((Layer::Activ, Rect::new(x - half_tie, bottom, x + half_tie, top)));
        let middle = (bottom + top) / 2;
        shapes.push((Layer::Cont, Rect::new(x - half_contact, middle - half_contact, x + half_contact, middle + half_contact)));
        if tie.row == Row::N {
            let enclosure = t.ptie_side - t.tap_psd_inset;
            shapes.push((Layer::PSd, Rect::new(t.tap_psd_inset, bottom - enclosure, width - t.tap_psd_inset, top + enclosure)));
        }
    }

    // METAL1 AND DIFFUSION CONTACTS
    let mut metal: Vec<(usize, bool, Rect)> = Vec::new();
    for shape in &routing.shapes {
        let present = match shape.kind {
            Kind::Rail => true,
            Kind::Node { .. } => truth(&format!("{}_on", shape.name))?,
            Kind::Trunk { net } => truth(&format!("tr_{net}_on"))?,
            _ => true,
        };
        if !present {
            continue;
        }
        let net = match &shape.kind {
            Kind::Node { device, right } => {
                let (left_net, right_net) = sides(&devices[*device], truth(&format!("f_{device}"))?);
                routing.net_index(if *right { right_net } else { left_net })
            }
            _ => shape.nets[0],
        };
        let rect = match &shape.kind {
            Kind::Rail => {
                let rail = t.rail_width / 2;
                let y = if routing.nets[net] == GROUND { 0 } else { height };
                Rect::new(0, y - rail, width, y + rail)
            }
            Kind::Node { device, right } => {
                let x = value(&format!("{}_{device}", if *right { "cr" } else { "cl" }))?;
                let low = value(&format!("{}_q0", shape.name))?;
                let high = value(&format!("{}_q1", shape.name))?;
                for y in contact_rows(low, high, t.contact, t.contact_pitch, grid) {
                    shapes.push((Layer::Cont, Rect::new(x - half_contact, y, x + half_contact, y + t.contact)));
                }
                Rect::new(x - half_contact, value(&format!("{}_y0", shape.name))?, x + half_contact, value(&format!("{}_y1", shape.name))?)
            }
            Kind::Landing { column } => {
                let x = value(&format!("x_{column}"))?;
                Rect::new(x - half_contact, value(&format!("{}_y0", shape.name))?, x + half_contact, value(&format!("{}_y1", shape.name))?)
            }
            Kind::Tie { tie } => {
                let x = value(&format!("t_{tie}"))?;
                Rect::new(x - half_contact, value(&format!("{}_y0", shape.name))?, x + half_contact, value(&format!("{}_y1", shape.name))?)
            }
            Kind::Trunk { net } => {
                let y = value(&format!("tr_{net}_track"))? / grid * t.pitch;
                let half = t.trunk_width / 2;
                Rect::new(value(&format!("tr_{net}_x0"))?, y - half, value(&format!("tr_{net}_x1"))?, y + half)
            }
        };
        metal.push((net, matches!(shape.kind, Kind::Trunk { .. }), rect));
        shapes.push((Layer::Metal1, rect));
    }

    // PINS
    let mut pins = Vec::new();
    let mut obstructions = Vec::new();
    for (net, name) in routing.nets.iter().enumerate() {
        let rects: Vec<Rect> = metal.iter().filter(|(owner, _, _)| *owner == net).map(|(_, _, rect)| *rect).collect();
        if !cell.ports.contains(name) {
            obstructions.extend(rects);
            continue;
        }
        let direction = match name.as_str() {
            POWER => Direction::Power,
            GROUND => Direction::Ground,
            _ if drives(cell, name) => Direction::Output,
            _ => Direction::Input,
        };
        let label = match direction {
            Direction::Power => (width / 2, height),
            Direction::Ground => (width / 2, 0),
            _ => {
                let trunk = metal
                    .iter()
                    .find(|(owner, trunk, _)| *owner == net && *trunk)
                    .map(|(_, _, rect)| *rect)
                    .ok_or_else(|| Error(format!("{}: pin {name} has no trunk", cell.name)))?;
                let column = (0..sites)
                    .find(|&column| t.metal2_x(column) - t.pin_reach >= trunk.x0 && t.metal2_x(column) + t.pin_reach <= trunk.x1)
                    .ok_or_else(|| Error(format!("{}: pin {name} covers no Metal2 crossing", cell.name)))?;
                (t.metal2_x(column), (trunk.y0 + trunk.y1) / 2)
            }
        };
        for rect in &rects {
            shapes.push((Layer::Metal1Pin, *rect));
        }
        pins.push(Pin { name: name.clone(), direction, metal: rects, label });
    }

    shapes.sort();
    shapes.dedup();
    Ok(Drawing { name: cell.name.clone(), width, height, tap: !cell.ties.is_empty(), shapes, pins, obstructions })
}

/// A port that a drain or source reaches is an output.
fn drives(cell: &Cell, net: &str) -> bool {
    cell.devices.iter().any(|device| device.drain == net || device.source == net)
}

/// Contacts at the contact pitch, centred between low and high (bottom edges).
pub fn contact_rows(low: i64, high: i64, size: i64, pitch: i64, grid: i64) -> Vec<i64> {
    if high - low < size {
        return Vec::new();
    }
    let count = (high - low - size) / pitch + 1;
    let span = (count - 1) * pitch + size;
    let first = low + ((high - low - span) / 2).div_euclid(grid) * grid;
    (0..count).map(|index| first + index * pitch).collect()
}

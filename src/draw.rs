use crate::netlist::{Cell, Row, GROUND, POWER};
use crate::place::Problem;
use crate::route::{active_span, free_crossing, tie_span, trunks_of, Kind, Routing};
use crate::solver::Solution;
use crate::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    Via1,
    Metal2,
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
            Layer::Via1 => (19, 0),
            Layer::Metal2 => (10, 0),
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
    pub obstructions: Vec<(Layer, Rect)>,
}

/// Draws the cell from the routing model's solution at the found width.
pub fn draw(problem: &Problem, routing: &Routing, solution: &Solution, sites: i64) -> Result<Drawing> {
    let t = &problem.template;
    let cell = &problem.cell;
    let grid = problem.unit;
    let at = |term: &str| -> Result<i64> { Ok(solution.term(term)? * grid) };
    let holds = |term: &str| solution.holds(term);
    let layout = &routing.layout;
    let vars = &layout.vars;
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
    let mut shared_left = vec![false; devices.len()];
    let mut shared_right = vec![None; devices.len()];
    for pair in &layout.pairs {
        if holds(&pair.share)? {
            shared_right[pair.left] = Some(pair.right);
            shared_left[pair.right] = true;
        }
    }
    let end = t.end_diffusion;
    let outer: Vec<bool> = vars.outer.iter().map(|name| holds(name)).collect::<Result<_>>()?;
    for (number, device) in devices.iter().enumerate() {
        let gate = at(&vars.gate[number])?;
        let half = device.length / 2;
        let (bottom, top) = active_span(problem, number, outer[number]);
        shapes.push((Layer::Activ, Rect::new(gate - half, bottom, gate + half, top)));
        match shared_right[number] {
            Some(next) => {
                let next_gate = at(&vars.gate[next])?;
                let (next_bottom, next_top) = active_span(problem, next, outer[next]);
                let (from, to) = (gate + half, next_gate - devices[next].length / 2);
                let narrow = (bottom.max(next_bottom), top.min(next_top));
                shapes.push((Layer::Activ, Rect::new(from, narrow.0, to, narrow.1)));

                // The wider active steps out Gat.d clear of the narrower finger's endcap.
                let wider = device.width.cmp(&devices[next].width);
                match wider {
                    std::cmp::Ordering::Greater => shapes.push((Layer::Activ, Rect::new(from, bottom, to - t.poly_to_active, top))),
                    std::cmp::Ordering::Less => shapes.push((Layer::Activ, Rect::new(from + t.poly_to_active, next_bottom, to, next_top))),
                    std::cmp::Ordering::Equal => {}
                }
            }
            None => {
                let right = at(&vars.right[number])?;
                shapes.push((Layer::Activ, Rect::new(gate + half, bottom, right + end, top)));
            }
        }
        if !shared_left[number] {
            let left = at(&vars.left[number])?;
            shapes.push((Layer::Activ, Rect::new(left - end, bottom, gate - half, top)));
        }
    }

    // GATES, PADS AND STRAPS
    // Every strapped run holds a pad, so every strap fills the pad band between its columns and
    // no notch opens between a strap and a finger of the run.
    let pad_half = t.gate_pad / 2;
    let half_contact = t.contact / 2;
    let pad_band = (t.gate_y - pad_half, t.gate_y + pad_half);
    let columns = &vars.columns;
    for (number, column) in columns.iter().enumerate() {
        if !holds(&column.used)? {
            continue;
        }
        let x = at(&column.x)?;
        let pad = holds(&column.pad)?;
        let centre = x + at(&column.offset)?;
        let joined = pad || holds(&column.strap)? || (number > 0 && holds(&columns[number - 1].strap)?);
        let here = layout.devices_in(solution, number)?;
        let lower = here.iter().copied().find(|&device| devices[device].row == Row::N);
        let upper = here.iter().copied().find(|&device| devices[device].row == Row::P);
        if let Some(device) = lower {
            let (bottom, top) = active_span(problem, device, outer[device]);
            let reach = if upper.is_some() || joined { t.gate_y } else { top + t.poly_endcap };
            let half = devices[device].length / 2;
            shapes.push((Layer::GatPoly, Rect::new(x - half, bottom - t.poly_endcap, x + half, reach)));
        }
        if let Some(device) = upper {
            let (bottom, top) = active_span(problem, device, outer[device]);
            let reach = if lower.is_some() || joined { t.gate_y } else { bottom - t.poly_endcap };
            let half = devices[device].length / 2;
            shapes.push((Layer::GatPoly, Rect::new(x - half, reach, x + half, top + t.poly_endcap)));
        }
        if pad {
            let widest = at(&column.half)?;
            let (from, to) = if widest >= pad_half { (x - widest, x + widest) } else { (centre - pad_half, centre + pad_half) };
            shapes.push((Layer::GatPoly, Rect::new(from, pad_band.0, to, pad_band.1)));
            shapes.push((Layer::Cont, Rect::new(centre - half_contact, t.gate_y - half_contact, centre + half_contact, t.gate_y + half_contact)));
        }
        if holds(&column.strap)? {
            shapes.push((Layer::GatPoly, Rect::new(x, pad_band.0, at(&columns[number + 1].x)?, pad_band.1)));
        }
    }

    // TIES
    let half_tie = t.tie_width / 2;
    for (number, tie) in cell.ties.iter().enumerate() {
        let x = at(&vars.ties[number])?;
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
        if !holds(&shape.present)? {
            continue;
        }
        let net = solution.term(&shape.net)? as usize;
        let rect = Rect::new(at(&shape.x0)?, at(&shape.y0)?, at(&shape.x1)?, at(&shape.y1)?);
        if let Some((first, last)) = &shape.contacts {
            for y in contact_rows(at(first)?, at(last)?, t.contact, t.contact_pitch, grid) {
                shapes.push((Layer::Cont, Rect::new(rect.x0, y, rect.x1, y + t.contact)));
            }
        }
        metal.push((net, matches!(shape.kind, Kind::Trunk { .. }), rect));
        shapes.push((Layer::Metal1, rect));
    }
    if let Some((net, _, _)) = metal.iter().find(|(net, _, _)| *net >= problem.nets.len()) {
        return Err(Error(format!("{}: Metal1 on net number {net}, which the cell does not have", cell.name)));
    }

    // METAL2 CROSSINGS AND VIA1
    let mut obstructions = Vec::new();
    let half_via = t.via1 / 2;
    let half_metal2 = t.metal2_width / 2;
    for crossing in &routing.crossings {
        if !holds(&crossing.present)? {
            continue;
        }
        let x = at(&crossing.x)?;
        let strip = Rect::new(x - half_metal2, at(&crossing.y0)?, x + half_metal2, at(&crossing.y1)?);
        shapes.push((Layer::Metal2, strip));
        obstructions.push((Layer::Metal2, strip));
        for y in [at(&crossing.vias.0)?, at(&crossing.vias.1)?] {
            shapes.push((Layer::Via1, Rect::new(x - half_via, y - half_via, x + half_via, y + half_via)));
        }
    }

    // PINS
    let mut pins = Vec::new();
    for (net, name) in problem.nets.iter().enumerate() {
        let rects: Vec<Rect> = metal.iter().filter(|(owner, _, _)| *owner == net).map(|(_, _, rect)| *rect).collect();
        if !cell.ports.contains(name) {
            obstructions.extend(rects.into_iter().map(|rect| (Layer::Metal1, rect)));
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
                // the first free crossing of the pin, where the router can land a via
                let mut found = None;
                for shape in trunks_of(&routing.shapes, net) {
                    for site in 0..sites {
                        if found.is_none() && holds(&free_crossing(problem, shape, site, &routing.crossings))? {
                            let track = solution.term(shape.track.as_ref().expect("trunk track"))?;
                            found = Some((t.metal2_x(site), track * t.pitch));
                        }
                    }
                }
                found.ok_or_else(|| Error(format!("{}: pin {name} has no free Metal1/Metal2 crossing", cell.name)))?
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

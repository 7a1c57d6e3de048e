use super::{active_span, tie_span, TRUNKS_A_NET};
use crate::netlist::{Cell, GROUND, POWER};
use crate::place::{Layout, Problem};
use crate::smt::{add, and, apart, eq, ge, implies, ite, le, lt, not, num, or, plus, sub, Model};
use crate::template::TRACKS;

#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    Rail,
    Node { device: usize, right: bool },
    Landing { column: usize },
    Tie { tie: usize },
    Trunk { net: usize, index: usize },
}

/// A Metal1 rectangle of the model; every edge is a term over the model's variables.
#[derive(Debug, Clone)]
pub struct Shape {
    pub name: String,
    pub kind: Kind,
    pub x0: String,
    pub x1: String,
    pub y0: String,
    pub y1: String,
    pub present: String,
    pub nets: Vec<usize>, // the nets it may carry
    pub net: String,
    pub contacts: Option<(String, String)>, // lowest and highest contact edge of a diffusion strip
    pub track: Option<String>,              // trunks only
}

impl Shape {
    /// Present and carrying the net, or None where it never can.
    pub fn on(&self, net: usize) -> Option<String> {
        self.nets.contains(&net).then(|| and(&[self.present.clone(), eq(&self.net, &num(net as i64))]))
    }

    pub fn is_trunk(&self) -> bool {
        matches!(self.kind, Kind::Trunk { .. })
    }
}

/// The trunks of a net, first trunk first.
pub fn trunks_of(shapes: &[Shape], net: usize) -> Vec<&Shape> {
    shapes.iter().filter(|shape| matches!(shape.kind, Kind::Trunk { net: owner, .. } if owner == net)).collect()
}

/// A contact-wide Metal1 strip of one net that covers at least `span`.
#[allow(clippy::too_many_arguments)]
fn fixed_strip(model: &mut Model, name: String, kind: Kind, centre: &str, half_width: i64, span: (i64, i64), present: String, nets: Vec<usize>, net: String) -> Shape {
    let y0 = model.int(&format!("{name}_bottom"));
    let y1 = model.int(&format!("{name}_top"));
    model.assert(le(&y0, &num(span.0)));
    model.assert(ge(&y1, &num(span.1)));
    Shape { name, kind, x0: plus(centre, -half_width), x1: plus(centre, half_width), y0, y1, present, nets, net, contacts: None, track: None }
}

// RAILS, DIFFUSION STRIPS, GATE LANDINGS AND TIES

pub fn branches(model: &mut Model, problem: &Problem, layout: &Layout) -> Vec<Shape> {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let devices = problem.devices();
    let vars = &layout.vars;
    let index = |name: &str| problem.net_index(name);
    let height = u(t.height);
    let rail = u(t.rail_width / 2);
    let mut shapes = Vec::new();

    // RAILS
    for (name, net, centre) in [("rail_ground", GROUND, 0), ("rail_power", POWER, height)] {
        shapes.push(Shape {
            name: name.into(),
            kind: Kind::Rail,
            x0: num(0),
            x1: vars.width.clone(),
            y0: num(centre - rail),
            y1: num(centre + rail),
            present: "true".into(),
            nets: vec![index(net)],
            net: num(index(net) as i64),
            contacts: None,
            track: None,
        });
    }

    // DIFFUSION NODES
    // The left device of a shared node draws its strip.
    let half_contact = u(t.contact / 2);
    for (number, device) in devices.iter().enumerate() {
        let outer = &vars.outer[number];
        let span = |device: usize, outer: bool| active_span(problem, device, outer);
        let edge = |device: usize, upper: bool| -> String {
            let pick = |outer: bool| {
                let (bottom, top) = span(device, outer);
                num(u(if upper { top - t.contact_in_active } else { bottom + t.contact_in_active }))
            };
            ite(outer, &pick(true), &pick(false))
        };
        for right in [false, true] {
            let name = format!("node_{}_{number}", if right { "right" } else { "left" });
            let shared_left: Vec<String> = layout.pairs.iter().filter(|pair| pair.right == number).map(|pair| pair.share.clone()).collect();
            let present = if right {
                vars.contact_right[number].clone()
            } else {
                and(&[vars.contact_left[number].clone(), not(&or(&shared_left))])
            };
            let on = model.boolean(&format!("{name}_on"));
            model.assert(eq(&on, &present));
            let centre = if right { &vars.right[number] } else { &vars.left[number] };
            let y0 = model.int(&format!("{name}_bottom"));
            let y1 = model.int(&format!("{name}_top"));
            let first = model.int(&format!("{name}_first"));
            let last = model.int(&format!("{name}_last"));
            model.assert(ge(&first, &edge(number, false)));
            model.assert(le(&last, &edge(number, true)));
            model.assert(apart(&last, &first, u(t.contact)));
            model.assert(apart(&first, &y0, u(t.metal1_endcap)));
            model.assert(apart(&y1, &last, u(t.metal1_endcap)));

            // A contact shared with a narrower device stays inside both actives, which sharing
            // keeps against the same edge.
            if right {
                for pair in layout.pairs.iter().filter(|pair| pair.left == number) {
                    let inside = and(&[ge(&first, &edge(pair.right, false)), le(&last, &edge(pair.right, true))]);
                    model.assert(implies(&pair.share, &inside));
                }
            }

            let net = model.int(&format!("{name}_net"));
            let (unflipped, flipped) = if right { (&device.drain, &device.source) } else { (&device.source, &device.drain) };
            model.assert(eq(&net, &ite(&vars.flip[number], &num(index(flipped) as i64), &num(index(unflipped) as i64))));
            let mut choices = vec![index(unflipped), index(flipped)];
            choices.dedup();
            shapes.push(Shape {
                name,
                kind: Kind::Node { device: number, right },
                x0: plus(centre, -half_contact),
                x1: plus(centre, half_contact),
                y0,
                y1,
                present: on,
                nets: choices,
                net,
                contacts: Some((first, last)),
                track: None,
            });
        }
    }

    // GATE LANDINGS
    let gate_y = u(t.gate_y);
    let half_landing = u(t.landing / 2);
    let mut gate_nets: Vec<usize> = devices.iter().map(|device| index(&device.gate)).collect();
    gate_nets.sort();
    gate_nets.dedup();
    for (column, here) in vars.columns.iter().enumerate() {
        let centre = format!("(+ {} {})", here.x, here.offset);
        let span = (gate_y - half_landing, gate_y + half_landing);
        let present = and(&[here.pad.clone(), here.used.clone()]);
        let net = layout.column_nets[column].clone();
        shapes.push(fixed_strip(model, format!("landing_{column}"), Kind::Landing { column }, &centre, half_contact, span, present, gate_nets.clone(), net));
    }

    // TIES
    for (number, tie) in problem.cell.ties.iter().enumerate() {
        let (bottom, top) = tie_span(problem, tie.row);
        let middle = u((bottom + top) / 2);
        let reach = half_contact + u(t.metal1_endcap);
        let net = index(&tie.net);
        let name = format!("tie_{number}");
        let span = (middle - reach, middle + reach);
        shapes.push(fixed_strip(model, name, Kind::Tie { tie: number }, &vars.ties[number], half_contact, span, "true".into(), vec![net], num(net as i64)));
    }
    shapes
}

// TRUNKS
// A net with two or more strips, or a port, has a first trunk on one of tracks 1 to 7. A second
// trunk on another track may join it through a Metal2 crossing.

pub fn trunks(model: &mut Model, problem: &Problem, branches: &[Shape]) -> Vec<Shape> {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let pitch = u(t.pitch);
    let half_trunk = u(t.trunk_width / 2);
    let mut trunks = Vec::new();
    for (net, name) in problem.nets.iter().enumerate() {
        if Cell::is_supply(name) {
            continue;
        }
        let members: Vec<String> = branches.iter().filter(|shape| shape.kind != Kind::Rail).filter_map(|shape| shape.on(net)).collect();
        let port = problem.cell.ports.contains(name);
        if members.len() < 2 && !port {
            continue;
        }
        let mut first_present = String::new();
        let mut first_track = String::new();
        for index in 0..TRUNKS_A_NET {
            let trunk = format!("trunk_{net}_{index}");
            let track = model.int(&format!("{trunk}_track"));
            let x0 = model.int(&format!("{trunk}_start"));
            let x1 = model.int(&format!("{trunk}_end"));
            let present = model.boolean(&format!("{trunk}_on"));
            model.assert(ge(&track, &num(1)));
            model.assert(le(&track, &num(TRACKS - 1)));
            model.assert(apart(&x1, &x0, u(t.metal1_width)));
            if index == 0 {
                let count = add(&members.iter().map(|member| ite(member, "1", "0")).collect::<Vec<_>>());
                if port {
                    model.assert(present.clone());
                } else {
                    model.assert(eq(&present, &ge(&count, "2")));
                }
                first_present = present.clone();
                first_track = track.clone();
            } else {
                model.assert(implies(&present, &and(&[first_present.clone(), not(&eq(&track, &first_track))])));
            }
            let centre = format!("(* {pitch} {track})");
            trunks.push(Shape {
                name: trunk,
                kind: Kind::Trunk { net, index },
                x0,
                x1,
                y0: plus(&centre, -half_trunk),
                y1: plus(&centre, half_trunk),
                present,
                nets: vec![net],
                net: num(net as i64),
                contacts: None,
                track: Some(track),
            });
        }
    }
    trunks
}

/// Which trunk a strip of a net joins: (strip, net, trunk index, variable).
pub struct Attachment {
    pub shape: usize,
    pub net: usize,
    pub index: usize,
    pub name: String,
}

// STUBS TO TRUNKS AND RAILS
// Every strip runs vertically onto a rail or onto one of its net's trunks.

pub fn connections(model: &mut Model, problem: &Problem, shapes: &[Shape]) -> Vec<Attachment> {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let height = u(t.height);
    let rail = u(t.rail_width / 2);
    let mut attachments = Vec::new();
    for (number, shape) in shapes.iter().enumerate() {
        if shape.kind == Kind::Rail || shape.is_trunk() {
            continue;
        }
        for &net in &shape.nets {
            let guard = shape.on(net).expect("net of the shape");
            if problem.nets[net] == GROUND {
                model.assert(implies(&guard, &and(&[le(&shape.y0, "0"), ge(&shape.y0, &num(-rail))])));
                continue;
            }
            if problem.nets[net] == POWER {
                model.assert(implies(&guard, &and(&[ge(&shape.y1, &num(height)), le(&shape.y1, &num(height + rail))])));
                continue;
            }
            let trunks = trunks_of(shapes, net);
            let Some(first) = trunks.first() else { continue };
            let mut choices = Vec::new();
            for trunk in &trunks {
                let Kind::Trunk { index, .. } = trunk.kind else { unreachable!() };
                let name = model.boolean(&format!("{}_to_{}", shape.name, trunk.name));
                let reach = and(&[le(&shape.y0, &trunk.y0), ge(&shape.y1, &trunk.y1), le(&trunk.x0, &shape.x0), ge(&trunk.x1, &shape.x1)]);
                model.assert(implies(&name, &and(&[guard.clone(), trunk.present.clone(), reach])));
                choices.push(name.clone());
                attachments.push(Attachment { shape: number, net, index, name });
            }
            model.assert(implies(&and(&[guard, first.present.clone()]), &or(&choices)));
        }
    }
    attachments
}

fn separated(a: &Shape, b: &Shape, space: i64) -> String {
    or(&[
        apart(&b.x0, &a.x1, space),
        apart(&a.x0, &b.x1, space),
        apart(&b.y0, &a.y1, space),
        apart(&a.y0, &b.y1, space),
    ])
}

fn overlapping(a: &Shape, b: &Shape) -> String {
    and(&[lt(&a.x0, &b.x1), lt(&b.x0, &a.x1), lt(&a.y0, &b.y1), lt(&b.y0, &a.y1)])
}

/// Same-net rectangles join only where one spans the other across, so the union has no neck or notch.
fn joined(a: &Shape, b: &Shape) -> String {
    let spans = or(&[
        and(&[le(&b.x0, &a.x0), le(&a.x1, &b.x1)]),
        and(&[le(&a.x0, &b.x0), le(&b.x1, &a.x1)]),
        and(&[le(&b.y0, &a.y0), le(&a.y1, &b.y1)]),
        and(&[le(&a.y0, &b.y0), le(&b.y1, &a.y1)]),
    ]);
    and(&[overlapping(a, b), spans])
}

fn lesser(a: &str, b: &str) -> String {
    ite(&le(a, b), a, b)
}

fn greater(a: &str, b: &str) -> String {
    ite(&ge(a, b), a, b)
}

// METAL1 RULES

pub fn spacing(model: &mut Model, problem: &Problem, layout: &Layout, shapes: &[Shape], attachments: &[Attachment]) {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let height = u(t.height);
    let rail = u(t.rail_width / 2);

    // INSIDE THE CELL: M1.b/2 at the sides
    let side = u(t.metal1_side);
    for shape in shapes.iter().filter(|shape| shape.kind != Kind::Rail) {
        let inside = and(&[apart(&shape.x0, "0", side), apart(&layout.vars.width, &shape.x1, side), ge(&shape.y0, &num(-rail)), le(&shape.y1, &num(height + rail))]);
        model.assert(implies(&shape.present, &inside));
    }

    // SPACING: M1.b
    let space = u(t.metal1_space);
    for first in 0..shapes.len() {
        for second in first + 1..shapes.len() {
            let (a, b) = (&shapes[first], &shapes[second]);
            if a.kind == Kind::Rail && b.kind == Kind::Rail {
                continue;
            }
            let can_share = a.nets.iter().any(|net| b.nets.contains(net));
            let allowed = if can_share { or(&[separated(a, b, space), and(&[eq(&a.net, &b.net), joined(a, b)])]) } else { separated(a, b, space) };
            model.assert(implies(&and(&[a.present.clone(), b.present.clone()]), &allowed));
        }
    }

    // AREA: M1.d on the merged shape of a net
    // A trunk and the strips that join it are one polygon at least, and a lone strip is its own.
    let area = (t.metal1_area + problem.unit * problem.unit - 1) / (problem.unit * problem.unit);
    let strip = u(t.contact);
    let trunk_height = u(t.trunk_width);
    for (net, name) in problem.nets.iter().enumerate() {
        if Cell::is_supply(name) {
            continue;
        }
        let trunks = trunks_of(shapes, net);
        let alone = trunks.first().map_or("true".to_string(), |first| not(&first.present));
        for shape in shapes.iter().filter(|shape| shape.kind != Kind::Rail && !shape.is_trunk()) {
            if let Some(guard) = shape.on(net) {
                let bound = area_bound(&[(shape, guard.clone())], strip, trunk_height);
                model.assert(implies(&and(&[guard, alone.clone()]), &ge(&bound, &num(area))));
            }
        }
        for trunk in trunks {
            let Kind::Trunk { index, .. } = trunk.kind else { unreachable!() };
            let mut members: Vec<(&Shape, String)> = vec![(trunk, trunk.present.clone())];
            for attachment in attachments.iter().filter(|attachment| attachment.net == net && attachment.index == index) {
                members.push((&shapes[attachment.shape], attachment.name.clone()));
            }
            model.assert(implies(&trunk.present, &ge(&area_bound(&members, strip, trunk_height), &num(area))));
        }
    }

    // WIDE LINES: M1.e
    if t.metal1_wide_space > t.metal1_space {
        wide_lines(model, problem, shapes);
    }
}

/// Every vertical shape is one contact wide and every rail and trunk is narrower than M1_e_w, so
/// Metal1 wider than M1_e_w is the band where two overlapping vertical shapes of one net are wider
/// than that together. Two such shapes join only where one spans the other in y, so the band is
/// the shorter shape, and it is kept to the parallel run that M1.e allows. A band of a supply net
/// runs on through the rail into the mirrored row's cell, whose own band may lie on the same line,
/// so it may reach only half the run past the cell edge. A shape of a band that ends inside a trunk
/// or overlaps another shape at its own x could continue the wide line, and neither is allowed.
fn wide_lines(model: &mut Model, problem: &Problem, shapes: &[Shape]) {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let height = u(t.height);
    let offset = u(t.metal1_wide_width - t.contact); // centre offset past which a pair is wide
    let run = u(t.metal1_wide_run);
    let vertical: Vec<usize> = (0..shapes.len()).filter(|&index| shapes[index].kind != Kind::Rail && !shapes[index].is_trunk()).collect();
    let in_band: Vec<String> = vertical.iter().map(|&index| model.boolean(&format!("{}_wide", shapes[index].name))).collect();
    let stacked: Vec<String> = vertical.iter().map(|&index| model.boolean(&format!("{}_stacked", shapes[index].name))).collect();
    let length = |shape: &Shape| sub(&shape.y1, &shape.y0);
    for (first, &one) in vertical.iter().enumerate() {
        for (second, &other) in vertical.iter().enumerate().skip(first + 1) {
            let (a, b) = (&shapes[one], &shapes[other]);
            let shared: Vec<usize> = a.nets.iter().copied().filter(|net| b.nets.contains(net)).collect();
            if shared.is_empty() {
                continue;
            }
            let joined = and(&[a.present.clone(), b.present.clone(), eq(&a.net, &b.net), overlapping(a, b)]);
            model.assert(implies(&and(&[joined.clone(), eq(&a.x0, &b.x0)]), &and(&[stacked[first].clone(), stacked[second].clone()])));

            let apart_by = or(&[apart(&a.x0, &b.x0, offset + 1), apart(&b.x0, &a.x0, offset + 1)]);
            let band = and(&[joined, apart_by]);
            model.assert(implies(&band, &and(&[in_band[first].clone(), in_band[second].clone()])));
            let supply: Vec<usize> = shared.iter().copied().filter(|&net| Cell::is_supply(&problem.nets[net])).collect();
            for &net in &supply {
                let reach = if problem.nets[net] == GROUND {
                    or(&[le(&a.y1, &num(run / 2)), le(&b.y1, &num(run / 2))])
                } else {
                    or(&[ge(&a.y0, &num(height - run / 2)), ge(&b.y0, &num(height - run / 2))])
                };
                model.assert(implies(&and(&[band.clone(), eq(&a.net, &num(net as i64))]), &reach));
            }
            if shared.len() > supply.len() {
                let on_supply: Vec<String> = supply.iter().map(|&net| eq(&a.net, &num(net as i64))).collect();
                let short = or(&[le(&length(a), &num(run)), le(&length(b), &num(run))]);
                model.assert(implies(&and(&[band.clone(), not(&or(&on_supply))]), &short));
            }
        }
    }

    // A SHAPE OF A BAND: NO END INSIDE A TRUNK, NO OTHER SHAPE AT ITS X
    for (position, &index) in vertical.iter().enumerate() {
        let shape = &shapes[index];
        model.assert(not(&and(&[in_band[position].clone(), stacked[position].clone()])));
        for &net in shape.nets.iter().filter(|&&net| !Cell::is_supply(&problem.nets[net])) {
            for trunk in trunks_of(shapes, net) {
                let across = and(&[lt(&trunk.x0, &shape.x1), lt(&shape.x0, &trunk.x1)]);
                let inside = |end: &str| and(&[lt(&trunk.y0, end), lt(end, &trunk.y1)]);
                let ends_inside = and(&[eq(&shape.net, &num(net as i64)), trunk.present.clone(), across, or(&[inside(&shape.y0), inside(&shape.y1)])]);
                model.assert(implies(&in_band[position], &not(&ends_inside)));
            }
        }
    }
}

/// A lower bound on the area of the union of a net's rectangles: their sum less an upper bound
/// on every pairwise overlap. Strips are `strip` wide and trunks `trunk_height` tall.
pub fn area_bound(members: &[(&Shape, String)], strip: i64, trunk_height: i64) -> String {
    let mut sizes = Vec::new();
    for (shape, guard) in members {
        let size = match shape.kind {
            Kind::Trunk { .. } => format!("(* {trunk_height} {})", sub(&shape.x1, &shape.x0)),
            _ => format!("(* {strip} {})", sub(&shape.y1, &shape.y0)),
        };
        sizes.push(ite(guard, &size, "0"));
    }
    let mut overlaps = Vec::new();
    for first in 0..members.len() {
        for second in first + 1..members.len() {
            let ((a, guard_a), (b, guard_b)) = (&members[first], &members[second]);
            let bound = if a.is_trunk() || b.is_trunk() {
                num(strip * trunk_height)
            } else {
                format!("(* {strip} {})", sub(&lesser(&a.y1, &b.y1), &greater(&a.y0, &b.y0)))
            };
            overlaps.push(ite(&and(&[guard_a.clone(), guard_b.clone(), overlapping(a, b)]), &bound, "0"));
        }
    }
    sub(&add(&sizes), &add(&overlaps))
}

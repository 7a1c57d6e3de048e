use crate::netlist::{Cell, Row, GROUND, POWER};
use crate::place::{check_order, share_name, spacing, Column, Pair, Problem, Vars};
use crate::smt::{add, and, apart, eq, ge, implies, ite, le, lt, not, num, or, plus, sub, Model};
use crate::template::TRACKS;
use crate::Result;

#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    Rail,
    Node { device: usize, right: bool },
    Landing { column: usize },
    Tie { tie: usize },
    Trunk { net: usize },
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
    pub nets: Vec<usize>,
    pub net: String,
    pub contacts: Option<(String, String)>, // lowest and highest contact edge of a diffusion strip
}

pub struct Routing {
    pub model: Model,
    pub shapes: Vec<Shape>,
    pub order: Vec<usize>,
    pub vars: Vars,
    pub pairs: Vec<Pair>,
}

impl Routing {
    pub fn devices_in(&self, column: usize) -> Vec<usize> {
        (0..self.order.len()).filter(|&device| self.order[device] == column).collect()
    }
}

/// A contact-wide Metal1 strip of one net that covers at least `span`.
#[allow(clippy::too_many_arguments)]
fn fixed_strip(model: &mut Model, name: String, kind: Kind, centre: &str, half_width: i64, span: (i64, i64), present: String, net: usize) -> Shape {
    let y0 = model.int(&format!("{name}_bottom"));
    let y1 = model.int(&format!("{name}_top"));
    model.assert(le(&y0, &num(span.0)));
    model.assert(ge(&y1, &num(span.1)));
    Shape {
        name,
        kind,
        x0: plus(centre, -half_width),
        x1: plus(centre, half_width),
        y0,
        y1,
        present,
        nets: vec![net],
        net: num(net as i64),
        contacts: None,
    }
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

/// Flips, sharing, contacts, pads, straps, positions and Metal1 wiring for one order (device to column).
pub fn routing_model(problem: &Problem, sites: i64, order: &[usize], drawing: bool) -> Result<Routing> {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let devices = problem.devices();
    let cell = &problem.cell;
    let columns = check_order(problem, order)?;
    let mut model = Model::default();
    let height = u(t.height);
    let mut vars = Vars::declare(&mut model, problem, sites);
    let nets = &problem.nets;
    let index = |name: &str| problem.net_index(name);
    let holders = |column: usize| -> Vec<usize> { (0..devices.len()).filter(|&device| order[device] == column).collect() };

    // COLUMNS
    for column in 0..columns {
        let here = holders(column);
        let half = here.iter().map(|&device| devices[device].length / 2).max().unwrap_or(t.gate_length / 2);
        let net = &devices[here[0]].gate;
        let next_same = column + 1 < columns && devices[holders(column + 1)[0]].gate == *net;
        let x = model.int(&format!("column_{column}"));
        let pad = model.boolean(&format!("pad_{column}"));
        let offset = model.int(&format!("offset_{column}"));
        let strap = if next_same { model.boolean(&format!("strap_{column}")) } else { "false".to_string() };
        vars.columns.push(Column { x, pad, offset, half: num(u(half)), used: "true".into(), strap });
    }

    // ORDER
    for (device, &slot) in order.iter().enumerate() {
        model.assert(eq(&vars.gate[device], &vars.columns[slot].x));
    }
    let mut pairs = Vec::new();
    for row in [Row::N, Row::P] {
        let mut in_row = problem.row_devices(row);
        in_row.sort_by_key(|&device| order[device]);
        for window in in_row.windows(2) {
            let share = model.boolean(&share_name(window[0], window[1]));
            pairs.push(Pair { left: window[0], right: window[1], consecutive: "true".into(), share });
        }
    }
    spacing(&mut model, problem, &vars, &pairs);

    // RAILS
    let rail = u(t.rail_width / 2);
    let mut shapes = Vec::new();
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
        });
    }

    // DIFFUSION NODES
    let half_contact = u(t.contact / 2);
    for (number, device) in devices.iter().enumerate() {
        let (bottom, top) = active_span(problem, number);
        for right in [false, true] {
            let name = format!("node_{}_{number}", if right { "right" } else { "left" });
            let shared_left: Vec<String> = pairs.iter().filter(|pair| pair.right == number).map(|pair| pair.share.clone()).collect();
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
            model.assert(ge(&first, &num(u(bottom + t.contact_in_active))));
            model.assert(le(&last, &num(u(top - t.contact_in_active))));
            model.assert(apart(&last, &first, u(t.contact)));
            model.assert(apart(&first, &y0, u(t.metal1_endcap)));
            model.assert(apart(&y1, &last, u(t.metal1_endcap)));

            // A contact shared with a narrower device stays inside both actives.
            if right {
                for pair in pairs.iter().filter(|pair| pair.left == number) {
                    let (other_bottom, other_top) = active_span(problem, pair.right);
                    let inside = and(&[ge(&first, &num(u(other_bottom + t.contact_in_active))), le(&last, &num(u(other_top - t.contact_in_active)))]);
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
            });
        }
    }

    // GATE LANDINGS
    let gate_y = u(t.gate_y);
    let half_landing = u(t.landing / 2);
    for column in 0..columns {
        let net = index(&devices[holders(column)[0]].gate);
        let centre = format!("(+ {} {})", vars.columns[column].x, vars.columns[column].offset);
        let span = (gate_y - half_landing, gate_y + half_landing);
        let present = vars.columns[column].pad.clone();
        shapes.push(fixed_strip(&mut model, format!("landing_{column}"), Kind::Landing { column }, &centre, half_contact, span, present, net));
    }

    // TIES
    for (number, tie) in cell.ties.iter().enumerate() {
        let (bottom, top) = tie_span(problem, tie.row);
        let middle = u((bottom + top) / 2);
        let reach = half_contact + u(t.metal1_endcap);
        let net = index(&tie.net);
        let name = format!("tie_{number}");
        shapes.push(fixed_strip(&mut model, name, Kind::Tie { tie: number }, &vars.ties[number], half_contact, (middle - reach, middle + reach), "true".into(), net));
    }

    // TRUNKS
    let pitch = u(t.pitch);
    let half_trunk = u(t.trunk_width / 2);
    let branches: Vec<Shape> = shapes.iter().filter(|shape| shape.kind != Kind::Rail).cloned().collect();
    let on_net = |shape: &Shape, net: usize| -> Option<String> {
        shape.nets.contains(&net).then(|| and(&[shape.present.clone(), eq(&shape.net, &num(net as i64))]))
    };
    for (net, name) in nets.iter().enumerate() {
        if Cell::is_supply(name) {
            continue;
        }
        let members: Vec<String> = branches.iter().filter_map(|shape| on_net(shape, net)).collect();
        let port = cell.ports.contains(name);
        if members.is_empty() && !port {
            continue;
        }
        let trunk = format!("trunk_{net}");
        let track = model.int(&format!("{trunk}_track"));
        let x0 = model.int(&format!("{trunk}_start"));
        let x1 = model.int(&format!("{trunk}_end"));
        let present = model.boolean(&format!("{trunk}_on"));
        model.assert(ge(&track, &num(1)));
        model.assert(le(&track, &num(TRACKS - 1)));
        model.assert(apart(&x1, &x0, u(t.metal1_width)));
        let count = add(&members.iter().map(|member| ite(member, "1", "0")).collect::<Vec<_>>());
        if port {
            model.assert(present.clone());
        } else {
            model.assert(eq(&present, &ge(&count, "2")));
        }
        let centre = format!("(* {pitch} {track})");
        shapes.push(Shape {
            name: trunk,
            kind: Kind::Trunk { net },
            x0,
            x1,
            y0: plus(&centre, -half_trunk),
            y1: plus(&centre, half_trunk),
            present,
            nets: vec![net],
            net: num(net as i64),
            contacts: None,
        });
    }

    // STUBS TO TRUNKS AND RAILS
    for shape in &branches {
        for &net in &shape.nets {
            let guard = on_net(shape, net).expect("net of the shape");
            if nets[net] == GROUND {
                model.assert(implies(&guard, &and(&[le(&shape.y0, "0"), ge(&shape.y0, &num(-rail))])));
            } else if nets[net] == POWER {
                model.assert(implies(&guard, &and(&[ge(&shape.y1, &num(height)), le(&shape.y1, &num(height + rail))])));
            } else if let Some(trunk) = shapes.iter().find(|other| other.kind == (Kind::Trunk { net })) {
                let reach = and(&[le(&shape.y0, &trunk.y0), ge(&shape.y1, &trunk.y1), le(&trunk.x0, &shape.x0), ge(&trunk.x1, &shape.x1)]);
                model.assert(implies(&and(&[guard, trunk.present.clone()]), &reach));
            }
        }
    }

    // INSIDE THE CELL: M1.b/2 at the sides
    let side = u(t.metal1_side);
    for shape in shapes.iter().filter(|shape| shape.kind != Kind::Rail) {
        let inside = and(&[apart(&shape.x0, "0", side), apart(&vars.width, &shape.x1, side), ge(&shape.y0, &num(-rail)), le(&shape.y1, &num(height + rail))]);
        model.assert(implies(&shape.present, &inside));
    }

    // METAL1 SPACING: M1.b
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

    // METAL1 AREA: M1.d on the merged shape of a net
    // The union of a net's rectangles is at least their sum less every pairwise overlap.
    let area = (t.metal1_area + problem.unit * problem.unit - 1) / (problem.unit * problem.unit);
    let strip = 2 * half_contact;
    let trunk_height = 2 * half_trunk;
    for (net, name) in nets.iter().enumerate() {
        if Cell::is_supply(name) {
            continue;
        }
        let members: Vec<(&Shape, String)> = shapes
            .iter()
            .filter(|shape| shape.kind != Kind::Rail)
            .filter_map(|shape| on_net(shape, net).map(|guard| (shape, guard)))
            .collect();
        if members.is_empty() {
            continue;
        }
        let bound = area_bound(&members, strip, trunk_height);
        let any = or(&members.iter().map(|(_, guard)| guard.clone()).collect::<Vec<_>>());
        model.assert(implies(&any, &ge(&bound, &num(area))));
    }

    // PIN ACCESS
    // Each signal pin covers two Metal1/Metal2 crossings with Via1 enclosure.
    let reach = u(t.pin_reach);
    for (net, name) in nets.iter().enumerate() {
        if Cell::is_supply(name) || !cell.ports.contains(name) {
            continue;
        }
        let trunk = shapes.iter().find(|shape| shape.kind == (Kind::Trunk { net })).expect("trunk of a port");
        let spans: Vec<String> = (0..sites - 1)
            .map(|column| and(&[le(&trunk.x0, &num(u(t.metal2_x(column)) - reach)), ge(&trunk.x1, &num(u(t.metal2_x(column + 1)) + reach))]))
            .collect();
        model.assert(or(&spans));
    }

    if drawing {
        objectives(&mut model, problem, &vars, &shapes, nets);
    }

    Ok(Routing { model, shapes, order: order.to_vec(), vars, pairs })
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
            let bound = if matches!(a.kind, Kind::Trunk { .. }) || matches!(b.kind, Kind::Trunk { .. }) {
                num(strip * trunk_height)
            } else {
                format!("(* {strip} {})", sub(&lesser(&a.y1, &b.y1), &greater(&a.y0, &b.y0)))
            };
            overlaps.push(ite(&and(&[guard_a.clone(), guard_b.clone(), overlapping(a, b)]), &bound, "0"));
        }
    }
    sub(&add(&sizes), &add(&overlaps))
}

// DRAWING OBJECTIVES
// Tight columns first, so every limiting spacing is met with no slack; then matched lengths,
// short diffusion, many contacts and short wires.
fn objectives(model: &mut Model, problem: &Problem, vars: &Vars, shapes: &[Shape], nets: &[String]) {
    let positions: Vec<String> = vars.columns.iter().map(|column| column.x.clone()).collect();
    model.minimize(add(&[add(&positions), add(&vars.ties)]));

    let length = |shape: &Shape| match shape.kind {
        Kind::Trunk { .. } => ite(&shape.present, &sub(&shape.x1, &shape.x0), "0"),
        _ => ite(&shape.present, &sub(&shape.y1, &shape.y0), "0"),
    };
    let wire = |net: usize| -> String {
        add(&shapes
            .iter()
            .filter(|shape| shape.nets.contains(&net) && shape.kind != Kind::Rail)
            .map(|shape| ite(&eq(&shape.net, &num(net as i64)), &length(shape), "0"))
            .collect::<Vec<_>>())
    };
    let mut differences = Vec::new();
    for (number, (first, second)) in problem.cell.matched.iter().enumerate() {
        let (Some(a), Some(b)) = (nets.iter().position(|net| net == first), nets.iter().position(|net| net == second)) else { continue };
        let difference = model.int(&format!("mismatch_{number}"));
        model.assert(ge(&difference, &sub(&wire(a), &wire(b))));
        model.assert(ge(&difference, &sub(&wire(b), &wire(a))));
        differences.push(difference);
    }
    model.minimize(add(&differences));

    let mut diffusion = Vec::new();
    for device in 0..problem.devices().len() {
        diffusion.push(ite(&vars.contact_right[device], &sub(&vars.right[device], &vars.gate[device]), "0"));
        diffusion.push(ite(&vars.contact_left[device], &sub(&vars.gate[device], &vars.left[device]), "0"));
    }
    model.minimize(add(&diffusion));

    let spans: Vec<String> = shapes
        .iter()
        .filter_map(|shape| shape.contacts.as_ref().map(|(first, last)| ite(&shape.present, &sub(last, first), "0")))
        .collect();
    model.maximize(add(&spans));

    model.minimize(add(&shapes.iter().filter(|shape| shape.kind != Kind::Rail).map(length).collect::<Vec<_>>()));
}

/// Active of a device: N devices sit against the top of the N band, P devices against the bottom of the P band.
pub fn active_span(problem: &Problem, device: usize) -> (i64, i64) {
    let t = &problem.template;
    let device = &problem.devices()[device];
    match device.row {
        Row::N => (t.n_band.1 - device.width, t.n_band.1),
        Row::P => (t.p_band.0, t.p_band.0 + device.width),
    }
}

/// Tie active: the substrate tie low in the N band, the NWell tie high in the P band.
pub fn tie_span(problem: &Problem, row: Row) -> (i64, i64) {
    let t = &problem.template;
    match row {
        Row::N => (t.ptie_bottom, t.ptie_bottom + t.tie_length),
        Row::P => (t.ntie_top - t.tie_length, t.ntie_top),
    }
}

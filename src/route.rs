use crate::netlist::{Cell, Row, GROUND, POWER};
use crate::place::{pair_share_name, spacing, Pair, Problem, Vars};
use crate::smt::{add, and, apart, eq, ge, implies, ite, le, lt, not, num, or, plus, sub, Model};
use crate::template::TRACKS;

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
}

pub struct Routing {
    pub model: Model,
    pub nets: Vec<String>,
    pub shapes: Vec<Shape>,
    pub columns: usize,
    pub pairs: Vec<(usize, usize)>,
}

impl Routing {
    pub fn net_index(&self, name: &str) -> usize {
        self.nets.iter().position(|net| net == name).expect("net of the cell")
    }
}

/// A contact-wide Metal1 strip of one net that covers at least `span`.
fn fixed_strip(model: &mut Model, name: String, kind: Kind, centre: &str, half_width: i64, span: (i64, i64), net: usize) -> Shape {
    let y0 = model.int(&format!("{name}_y0"));
    let y1 = model.int(&format!("{name}_y1"));
    model.assert(le(&y0, &num(span.0)));
    model.assert(ge(&y1, &num(span.1)));
    Shape {
        name,
        kind,
        x0: plus(centre, -half_width),
        x1: plus(centre, half_width),
        y0,
        y1,
        present: "true".into(),
        nets: vec![net],
        net: num(net as i64),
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

/// Same-net rectangles join only where one spans the other across, so the union has no neck or notch.
fn joined(a: &Shape, b: &Shape) -> String {
    let overlap = and(&[lt(&a.x0, &b.x1), lt(&b.x0, &a.x1), lt(&a.y0, &b.y1), lt(&b.y0, &a.y1)]);
    let spans = or(&[
        and(&[le(&b.x0, &a.x0), le(&a.x1, &b.x1)]),
        and(&[le(&a.x0, &b.x0), le(&b.x1, &a.x1)]),
        and(&[le(&b.y0, &a.y0), le(&a.y1, &b.y1)]),
        and(&[le(&a.y0, &b.y0), le(&b.y1, &a.y1)]),
    ]);
    and(&[overlap, spans])
}

/// Flips, sharing, contacts, positions and Metal1 wiring for one order (device to slot).
pub fn routing_model(problem: &Problem, sites: i64, order: &[usize], drawing: bool) -> Routing {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let devices = problem.devices();
    let cell = &problem.cell;
    let mut model = Model::default();
    let width = u(sites * t.site);
    let height = u(t.height);
    let columns = order.iter().map(|slot| slot + 1).max().unwrap_or(0);
    let vars = Vars::declare(&mut model, problem, columns);

    // NETS
    let mut nets: Vec<String> = cell.ports.clone();
    for device in devices {
        for net in [&device.drain, &device.gate, &device.source] {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    let index = |name: &str| nets.iter().position(|net| net == name).expect("net of the cell");

    // ORDER
    for (device, &slot) in order.iter().enumerate() {
        model.assert(eq(&vars.gate[device], &vars.columns[slot]));
    }
    let occupied = |row: Row, slot: usize| (0..devices.len()).any(|device| devices[device].row == row && order[device] == slot);
    let mut pairs = Vec::new();
    let mut pair_list = Vec::new();
    for a in 0..devices.len() {
        for b in 0..devices.len() {
            if devices[a].row != devices[b].row {
                continue;
            }
            let adjacent = order[b] == order[a] + 1;
            let gap = order[b] == order[a] + 2 && !occupied(devices[a].row, order[a] + 1);
            if adjacent || gap {
                let share = model.boolean(&pair_share_name(a, b));
                pairs.push(Pair { left: a, right: b, adjacent: adjacent.to_string(), gap: gap.to_string(), share });
                pair_list.push((a, b));
            }
        }
    }
    spacing(&mut model, problem, &vars, &pairs, width);

    // RAILS
    let rail = u(t.rail_width / 2);
    let mut shapes = vec![
        Shape {
            name: "rail_vss".into(),
            kind: Kind::Rail,
            x0: num(0),
            x1: num(width),
            y0: num(-rail),
            y1: num(rail),
            present: "true".into(),
            nets: vec![index(GROUND)],
            net: num(index(GROUND) as i64),
        },
        Shape {
            name: "rail_vdd".into(),
            kind: Kind::Rail,
            x0: num(0),
            x1: num(width),
            y0: num(height - rail),
            y1: num(height + rail),
            present: "true".into(),
            nets: vec![index(POWER)],
            net: num(index(POWER) as i64),
        },
    ];

    // DIFFUSION NODES
    let half_contact = u(t.contact / 2);
    for (number, device) in devices.iter().enumerate() {
        let (bottom, top) = active_span(problem, number);
        for right in [false, true] {
            let name = format!("n{}_{number}", if right { "r" } else { "l" });
            let shared_left: Vec<String> = pairs.iter().filter(|pair| pair.right == number).map(|pair| pair.share.clone()).collect();
            let present = if right {
                vars.contact_right[number].clone()
            } else {
                and(&[vars.contact_left[number].clone(), not(&or(&shared_left))])
            };
            let on = model.boolean(&format!("{name}_on"));
            model.assert(eq(&on, &present));
            let present = on;
            let centre = if right { &vars.right[number] } else { &vars.left[number] };
            let y0 = model.int(&format!("{name}_y0"));
            let y1 = model.int(&format!("{name}_y1"));
            let q0 = model.int(&format!("{name}_q0"));
            let q1 = model.int(&format!("{name}_q1"));
            model.assert(ge(&q0, &num(u(bottom + t.contact_in_active))));
            model.assert(le(&q1, &num(u(top - t.contact_in_active))));
            model.assert(apart(&q1, &q0, u(t.contact)));
            model.assert(apart(&q0, &y0, u(t.metal1_endcap)));
            model.assert(apart(&y1, &q1, u(t.metal1_endcap)));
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
                present,
                nets: choices,
                net,
            });
        }
    }

    // GATE LANDINGS
    let gate_y = u(t.gate_y);
    let half_landing = u(t.landing / 2);
    for column in 0..columns {
        let holder = (0..devices.len()).find(|&device| order[device] == column);
        let Some(holder) = holder else { continue };
        let span = (gate_y - half_landing, gate_y + half_landing);
        let net = index(&devices[holder].gate);
        shapes.push(fixed_strip(&mut model, format!("gl_{column}"), Kind::Landing { column }, &vars.columns[column], half_contact, span, net));
    }

    // TIES
    for (number, tie) in cell.ties.iter().enumerate() {
        let (bottom, top) = tie_span(problem, tie.row);
        let middle = u((bottom + top) / 2);
        let reach = half_contact + u(t.metal1_endcap);
        let net = index(&tie.net);
        shapes.push(fixed_strip(&mut model, format!("tie_{number}"), Kind::Tie { tie: number }, &vars.ties[number], half_contact, (middle - reach, middle + reach), net));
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
        let trunk = format!("tr_{net}");
        let track = model.int(&format!("{trunk}_track"));
        let x0 = model.int(&format!("{trunk}_x0"));
        let x1 = model.int(&format!("{trunk}_x1"));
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
        model.assert(implies(&shape.present, &and(&[apart(&shape.x0, "0", side), apart(&num(width), &shape.x1, side), ge(&shape.y0, &num(-rail)), le(&shape.y1, &num(height + rail))])));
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

    // METAL1 AREA: M1.d
    let area = (t.metal1_area + problem.unit * problem.unit - 1) / (problem.unit * problem.unit);
    for (net, name) in nets.iter().enumerate() {
        if Cell::is_supply(name) {
            continue;
        }
        let mut enough = Vec::new();
        let mut any = Vec::new();
        for shape in shapes.iter().filter(|shape| shape.nets.contains(&net) && shape.kind != Kind::Rail) {
            let guard = on_net(shape, net).expect("net of the shape");
            let size = match shape.kind {
                Kind::Trunk { .. } => format!("(* {} {})", 2 * half_trunk, sub(&shape.x1, &shape.x0)),
                _ => format!("(* {} {})", 2 * half_contact, sub(&shape.y1, &shape.y0)),
            };
            enough.push(and(&[guard.clone(), ge(&size, &num(area))]));
            any.push(guard);
        }
        if !any.is_empty() {
            model.assert(or(&[or(&enough), not(&or(&any))]));
        }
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
        objectives(&mut model, problem, &vars, &shapes, &nets);
    }

    Routing { model, nets, shapes, columns, pairs: pair_list }
}

// DRAWING OBJECTIVES
// Tight columns first, so every limiting spacing is met with no slack; then matched lengths,
// short diffusion, many contacts and short wires.
fn objectives(model: &mut Model, problem: &Problem, vars: &Vars, shapes: &[Shape], nets: &[String]) {
    model.minimize(add(&[add(&vars.columns), add(&vars.ties)]));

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
        let difference = model.int(&format!("match_{number}"));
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
        .filter(|shape| matches!(shape.kind, Kind::Node { .. }))
        .map(|shape| ite(&shape.present, &sub(&format!("{}_q1", shape.name), &format!("{}_q0", shape.name)), "0"))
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

mod metal1;
mod metal2;
mod pins;

use crate::netlist::Row;
use crate::place::{layout, Layout, Problem};
use crate::smt::{add, eq, ge, ite, not, num, sub, Model};
use crate::solver::Solution;
use crate::Result;

pub use metal1::{area_bound, trunks_of, Kind, Shape};
pub use metal2::Crossing;
pub use pins::free_crossing;

/// Metal1 trunks a net may have; every trunk past the first joins the first through a Metal2 crossing.
pub const TRUNKS_A_NET: usize = 2;

pub struct Routing {
    pub model: Model,
    pub layout: Layout,
    pub shapes: Vec<Shape>,
    pub crossings: Vec<Crossing>,
}

/// Flips, sharing, contacts, pads, straps, positions and wiring at a width, with the order as
/// variables. The search routes one order by assuming its literals; with nothing assumed it is
/// the combined model.
pub fn routing_model(problem: &Problem, sites: i64, reduced: bool) -> Routing {
    let mut model = Model::default();
    let layout = layout(&mut model, problem, sites, reduced);
    let mut shapes = metal1::branches(&mut model, problem, &layout);
    let trunks = metal1::trunks(&mut model, problem, &shapes);
    let crossings = metal2::crossings(&mut model, problem, sites, &trunks);
    shapes.extend(trunks);
    let attachments = metal1::connections(&mut model, problem, &shapes);
    metal1::spacing(&mut model, problem, &layout, &shapes, &attachments);
    metal2::spacing(&mut model, problem, &crossings);
    pins::access(&mut model, problem, sites, &shapes, &crossings);
    Routing { model, layout, shapes, crossings }
}

/// A routing model with one order asserted, every boolean, trunk track and crossing site
/// fixed to the routing's solution, and the drawing objectives. Lexicographic objectives over the
/// free topology cost z3 about twenty times more, so positions and lengths are optimised within
/// the topology that routed.
pub fn drawing_model(problem: &Problem, mut routing: Routing, order: &[usize], routed: &Solution) -> Result<Routing> {
    crate::place::check_order(problem, order)?;
    for literal in routing.layout.literals(order) {
        routing.model.assert(literal);
    }
    let booleans = routing.model.booleans();
    let mut fixed: Vec<String> = booleans.clone();
    for shape in &routing.shapes {
        fixed.extend(shape.track.iter().cloned());
    }
    fixed.extend(routing.crossings.iter().map(|crossing| crossing.site.clone()));
    for name in fixed {
        let value = routed.value(&name)?;
        let term = if booleans.contains(&name) {
            if value != 0 {
                name.clone()
            } else {
                not(&name)
            }
        } else {
            eq(&name, &num(value))
        };
        routing.model.assert(term);
    }
    objectives(&mut routing, problem);
    Ok(routing)
}

fn column_positions(routing: &Routing) -> String {
    let vars = &routing.layout.vars;
    let positions: Vec<String> = vars.columns.iter().map(|column| ite(&column.used, &column.x, "0")).collect();
    add(&[add(&positions), add(&vars.ties)])
}

// DRAWING OBJECTIVES
// Tight columns first, so every limiting spacing is met with no slack; then matched lengths,
// short diffusion, many contacts, short Metal1 and few crossings.
fn objectives(routing: &mut Routing, problem: &Problem) {
    let positions = column_positions(routing);
    let Routing { model, layout, shapes, crossings } = routing;
    let vars = &layout.vars;
    model.minimize(positions);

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
        let (Some(first), Some(second)) = (problem.nets.iter().position(|net| net == first), problem.nets.iter().position(|net| net == second)) else { continue };
        let (first, second) = (&first, &second);
        let difference = model.int(&format!("mismatch_{number}"));
        model.assert(ge(&difference, &sub(&wire(*first), &wire(*second))));
        model.assert(ge(&difference, &sub(&wire(*second), &wire(*first))));
        differences.push(difference);
    }
    model.minimize(add(&differences));

    let mut diffusion = Vec::new();
    for device in 0..vars.gate.len() {
        diffusion.push(ite(&vars.contact_right[device], &sub(&vars.right[device], &vars.gate[device]), "0"));
        diffusion.push(ite(&vars.contact_left[device], &sub(&vars.gate[device], &vars.left[device]), "0"));
    }
    model.minimize(add(&diffusion));

    let spans: Vec<String> = shapes
        .iter()
        .filter_map(|shape| shape.contacts.as_ref().map(|(first, last)| ite(&shape.present, &sub(last, first), "0")))
        .collect();
    model.maximize(add(&spans));

    let mut metal = shapes.iter().filter(|shape| shape.kind != Kind::Rail).map(length).collect::<Vec<_>>();
    metal.extend(crossings.iter().map(|crossing| ite(&crossing.present, &sub(&crossing.y1, &crossing.y0), "0")));
    model.minimize(add(&metal));
}

/// Active of a device against the inner edge of its band (N at the top of the N band, P at the
/// bottom of the P band) or, with outer, against the edge beside its rail.
pub fn active_span(problem: &Problem, device: usize, outer: bool) -> (i64, i64) {
    let t = &problem.template;
    let device = &problem.devices()[device];
    match (device.row, outer) {
        (Row::N, false) => (t.n_band.1 - device.width, t.n_band.1),
        (Row::N, true) => (t.n_band.0, t.n_band.0 + device.width),
        (Row::P, false) => (t.p_band.0, t.p_band.0 + device.width),
        (Row::P, true) => (t.p_band.1 - device.width, t.p_band.1),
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

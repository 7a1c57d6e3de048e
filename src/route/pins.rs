use super::metal1::{trunks_of, Shape};
use super::metal2::Crossing;
use crate::netlist::Cell;
use crate::place::Problem;
use crate::smt::{add, and, eq, ge, ite, le, lt, not, num, or, Model};

// PIN ACCESS
// Every signal pin covers two Metal1/Metal2 crossings with Via1 enclosure. A crossing is free only
// if no Metal2 of the cell, which the LEF gives as an obstruction, lies on its site within a Via1
// landing on Metal2 (V1.a/2 + M2.c1) plus Mn.b.

/// A pin's trunk covers a site's crossing with a free Metal2 landing above it.
pub fn free_crossing(problem: &Problem, trunk: &Shape, site: i64, crossings: &[Crossing]) -> String {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let reach = u(t.pin_reach);
    let x = u(t.metal2_x(site));
    let covered = and(&[trunk.present.clone(), le(&trunk.x0, &num(x - reach)), ge(&trunk.x1, &num(x + reach))]);
    let keep = u(t.via1 / 2 + t.metal2_endcap + t.metal2_space);
    let centre = format!("(* {} {})", u(t.pitch), trunk.track.as_ref().expect("trunk track"));
    let blocked: Vec<String> = crossings
        .iter()
        .map(|crossing| {
            and(&[
                crossing.present.clone(),
                eq(&crossing.site, &num(site)),
                lt(&crossing.y0, &format!("(+ {centre} {keep})")),
                lt(&format!("(- {centre} {keep})"), &crossing.y1),
            ])
        })
        .collect();
    and(&[covered, not(&or(&blocked))])
}

pub fn access(model: &mut Model, problem: &Problem, sites: i64, shapes: &[Shape], crossings: &[Crossing]) {
    for (net, name) in problem.nets.iter().enumerate() {
        if Cell::is_supply(name) || !problem.cell.ports.contains(name) {
            continue;
        }
        let trunks = trunks_of(shapes, net);
        let free: Vec<String> = (0..sites)
            .map(|site| ite(&or(&trunks.iter().map(|trunk| free_crossing(problem, trunk, site, crossings)).collect::<Vec<_>>()), "1", "0"))
            .collect();
        model.assert(ge(&add(&free), "2"));
    }
}

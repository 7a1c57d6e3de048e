use super::metal1::{Kind, Shape};
use crate::place::Problem;
use crate::smt::{and, apart, eq, ge, implies, ite, le, not, num, or, plus, Model};

/// A vertical Metal2 segment on a site centre with a Via1 on each of two trunks of one net.
#[derive(Debug, Clone)]
pub struct Crossing {
    pub name: String,
    pub net: usize,
    pub site: String,
    pub x: String,
    pub y0: String,
    pub y1: String,
    pub vias: (String, String), // centres of the two vias
    pub present: String,
}

/// One crossing for every trunk past a net's first, joining it to the first.
pub fn crossings(model: &mut Model, problem: &Problem, sites: i64, trunks: &[Shape]) -> Vec<Crossing> {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let pitch = u(t.pitch);
    let reach = u(t.pin_reach);
    let below_via = u(t.via1 / 2 + t.metal2_endcap);
    let edge = u(t.metal2_space / 2);
    let mut found = Vec::new();
    for trunk in trunks {
        let Kind::Trunk { net, index } = trunk.kind else { continue };
        if index == 0 {
            continue;
        }
        let first = trunks.iter().find(|other| other.kind == Kind::Trunk { net, index: 0 }).expect("first trunk of the net");
        let name = format!("crossing_{net}_{index}");
        let site = model.int(&format!("{name}_site"));
        let y0 = model.int(&format!("{name}_bottom"));
        let y1 = model.int(&format!("{name}_top"));
        model.assert(ge(&site, "0"));
        model.assert(le(&site, &num(sites - 1)));
        let x = format!("(+ {} (* {} {site}))", u(t.metal2_x(0)), u(t.site));
        let low = format!("(* {pitch} {})", first.track.as_ref().expect("trunk track"));
        let high = format!("(* {pitch} {})", trunk.track.as_ref().expect("trunk track"));

        // VIA1 ON BOTH TRUNKS: V1.c, V1.c1
        let mut holds = Vec::new();
        for end in [first, trunk] {
            holds.push(le(&end.x0, &plus(&x, -reach)));
            holds.push(ge(&end.x1, &plus(&x, reach)));
        }

        // METAL2 OVER BOTH VIAS: M2.c1 at the ends, Mn.d, Mn.b/2 from the top and bottom edges
        let lowest = ite(&le(&low, &high), &low, &high);
        let highest = ite(&le(&low, &high), &high, &low);
        holds.push(apart(&lowest, &y0, below_via));
        holds.push(apart(&y1, &highest, below_via));
        holds.push(apart(&y1, &y0, u(t.metal2_length)));
        holds.push(ge(&y0, &num(edge)));
        holds.push(le(&y1, &num(u(t.height) - edge)));
        model.assert(implies(&trunk.present, &and(&holds)));
        found.push(Crossing { name, net, site, x, y0, y1, vias: (low, high), present: trunk.present.clone() });
    }
    found
}

// METAL2 SPACING: Mn.b
// Crossings on different sites are a site pitch apart, which Mn.a + Mn.b never exceeds.
pub fn spacing(model: &mut Model, problem: &Problem, crossings: &[Crossing]) {
    let space = problem.units(problem.template.metal2_space);
    for first in 0..crossings.len() {
        for second in first + 1..crossings.len() {
            let (a, b) = (&crossings[first], &crossings[second]);
            if a.net == b.net {
                continue;
            }
            let apart_here = or(&[not(&eq(&a.site, &b.site)), apart(&b.y0, &a.y1, space), apart(&a.y0, &b.y1, space)]);
            model.assert(implies(&and(&[a.present.clone(), b.present.clone()]), &apart_here));
        }
    }
}

use crate::netlist::{Cell, Device, Row};
use crate::smt::{add, and, apart, eq, implies, le, lt, not, num, or, Model};
use crate::template::Template;
use crate::{error, Result};

/// A cell ready for the models: folded devices and template numbers in rule-grid units.
pub struct Problem {
    pub cell: Cell,
    pub template: Template,
    pub unit: i64,
}

impl Problem {
    pub fn new(cell: &Cell, template: &Template) -> Result<Problem> {
        let n_band = template.n_band.1 - template.n_band.0;
        let p_band = template.p_band.1 - template.p_band.0;
        let cell = cell.folded(n_band, p_band, template.grid)?;
        for device in &cell.devices {
            if device.length < template.gate_length || device.length % (2 * template.grid) != 0 {
                return error(format!("{}: {}: l = {} nm is below Gat.a or has no half on the grid", cell.name, device.name, device.length));
            }
        }
        Ok(Problem { cell, template: template.clone(), unit: template.grid })
    }

    /// nanometres to model units
    pub fn units(&self, nanometres: i64) -> i64 {
        // A number off the grid would be rounded down into a rule violation, so it stops the build.
        assert!(nanometres % self.unit == 0, "{nanometres} nm is off the rule grid");
        nanometres.div_euclid(self.unit)
    }

    pub fn devices(&self) -> &[Device] {
        &self.cell.devices
    }

    pub fn row_devices(&self, row: Row) -> Vec<usize> {
        (0..self.cell.devices.len()).filter(|&index| self.cell.devices[index].row == row).collect()
    }

    /// Lowest number of sites: both device ends, and a gate pad pitch between columns.
    pub fn lower_bound_sites(&self) -> i64 {
        let t = &self.template;
        if self.cell.devices.is_empty() {
            let ties = t.tie_width + 2 * t.ntie_side.max(t.ptie_side);
            return ((ties + t.site - 1) / t.site).max(1);
        }
        let end = t.active_side + t.end_diffusion + contact_offset(t, t.gate_length);
        let columns = [Row::N, Row::P].iter().map(|&row| self.row_devices(row).len() as i64).max().unwrap_or(1);
        let width = 2 * end + (columns - 1) * t.gate_pitch;
        ((width + t.site - 1) / t.site).max(1)
    }

    pub fn external(&self, net: &str) -> bool {
        Cell::is_supply(net) || self.cell.degree(net) > 2
    }
}

/// The nets a device shows left and right; flipping swaps drain and source.
pub fn sides(device: &Device, flipped: bool) -> (&str, &str) {
    if flipped {
        (&device.drain, &device.source)
    } else {
        (&device.source, &device.drain)
    }
}

/// Diffusion contact centre to gate centre: Cnt.f from the gate edge.
pub fn contact_offset(t: &Template, length: i64) -> i64 {
    length / 2 + t.contact_to_gate + t.contact / 2
}

// SHARED VARIABLES

pub struct Vars {
    pub gate: Vec<String>,
    pub flip: Vec<String>,
    pub left: Vec<String>,
    pub right: Vec<String>,
    pub contact_left: Vec<String>,
    pub contact_right: Vec<String>,
    pub columns: Vec<String>,
    pub ties: Vec<String>,
}

impl Vars {
    pub fn declare(model: &mut Model, problem: &Problem, columns: usize) -> Vars {
        let count = problem.devices().len();
        let mut names = |prefix: &str, boolean: bool, total: usize| -> Vec<String> {
            (0..total)
                .map(|index| {
                    let name = format!("{prefix}_{index}");
                    if boolean {
                        model.boolean(&name)
                    } else {
                        model.int(&name)
                    }
                })
                .collect()
        };
        Vars {
            gate: names("g", false, count),
            flip: names("f", true, count),
            left: names("cl", false, count),
            right: names("cr", false, count),
            contact_left: names("kl", true, count),
            contact_right: names("kr", true, count),
            columns: names("x", false, columns),
            ties: names("t", false, problem.cell.ties.len()),
        }
    }
}

/// Two devices of one row, right after one another (adjacent) or with one empty slot between.
pub struct Pair {
    pub left: usize,
    pub right: usize,
    pub adjacent: String,
    pub gap: String,
    pub share: String,
}

pub fn pair_share_name(left: usize, right: usize) -> String {
    format!("sh_{left}_{right}")
}

/// Flip choices under which the right net of one device meets the left net of the next.
pub fn meetings(problem: &Problem, left: usize, right: usize) -> Vec<(bool, bool, String)> {
    let devices = problem.devices();
    let mut found = Vec::new();
    for flip_left in [false, true] {
        for flip_right in [false, true] {
            let net = sides(&devices[left], flip_left).1;
            if net == sides(&devices[right], flip_right).0 {
                found.push((flip_left, flip_right, net.to_string()));
            }
        }
    }
    found
}

fn literal(name: &str, value: bool) -> String {
    if value {
        name.to_string()
    } else {
        not(name)
    }
}

// SPACING
// Every spacing that depends on the order, written once for both models.
pub fn spacing(model: &mut Model, problem: &Problem, vars: &Vars, pairs: &[Pair], width: i64) {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let devices = problem.devices();
    let end = u(t.end_diffusion);
    let pad = u(t.gate_pad / 2);

    // CONTACT TO GATE: Cnt.f
    for (index, device) in devices.iter().enumerate() {
        let offset = u(contact_offset(t, device.length));
        model.assert(implies(&vars.contact_left[index], &apart(&vars.gate[index], &vars.left[index], offset)));
        model.assert(implies(&vars.contact_right[index], &apart(&vars.right[index], &vars.gate[index], offset)));
        model.assert(le(&vars.left[index], &vars.gate[index]));
        model.assert(le(&vars.gate[index], &vars.right[index]));
    }

    // CELL SIDES: Act.b, Gat.b
    for index in 0..devices.len() {
        model.assert(implies(&vars.contact_left[index], &apart(&vars.left[index], &num(0), end + u(t.active_side))));
        model.assert(implies(&vars.contact_right[index], &apart(&num(width), &vars.right[index], end + u(t.active_side))));
        model.assert(apart(&vars.gate[index], &num(0), pad + u(t.poly_side)));
        model.assert(apart(&num(width), &vars.gate[index], pad + u(t.poly_side)));
    }

    // GATE CONTACT PITCH: Cnt.a, Cnt.d, Gat.b
    for column in 1..vars.columns.len() {
        model.assert(apart(&vars.columns[column], &vars.columns[column - 1], u(t.gate_pitch)));
    }

    // SHARED AND BROKEN DIFFUSION: Gat.b, Act.b, Cnt.c
    for pair in pairs {
        let (a, b) = (pair.left, pair.right);
        let share = &pair.share;
        let meets = meetings(problem, a, b);
        model.assert(implies(share, &pair.adjacent));
        let allowed: Vec<String> = meets
            .iter()
            .map(|(flip_a, flip_b, _)| and(&[literal(&vars.flip[a], *flip_a), literal(&vars.flip[b], *flip_b)]))
            .collect();
        model.assert(implies(share, &or(&allowed)));
        model.assert(implies(share, &and(&[eq(&vars.right[a], &vars.left[b]), eq(&vars.contact_right[a], &vars.contact_left[b])])));
        for (flip_a, flip_b, net) in &meets {
            if problem.external(net) {
                let chosen = and(&[share.clone(), literal(&vars.flip[a], *flip_a), literal(&vars.flip[b], *flip_b)]);
                model.assert(implies(&chosen, &vars.contact_right[a]));
            }
        }
        let poly = u(devices[a].length / 2 + devices[b].length / 2 + t.poly_space);
        model.assert(implies(&and(&[share.clone(), not(&vars.contact_right[a])]), &apart(&vars.gate[b], &vars.gate[a], poly)));
        let broken = and(&[vars.contact_right[a].clone(), vars.contact_left[b].clone(), apart(&vars.left[b], &vars.right[a], 2 * end + u(t.active_space))]);
        model.assert(implies(&and(&[pair.adjacent.clone(), not(share)]), &broken));
        model.assert(implies(&pair.gap, &broken));
    }

    // A NODE WITHOUT CONTACT IS SHARED
    for index in 0..devices.len() {
        let right: Vec<String> = pairs.iter().filter(|pair| pair.left == index).map(|pair| pair.share.clone()).collect();
        let left: Vec<String> = pairs.iter().filter(|pair| pair.right == index).map(|pair| pair.share.clone()).collect();
        model.assert(or(&[vars.contact_right[index].clone(), or(&right)]));
        model.assert(or(&[vars.contact_left[index].clone(), or(&left)]));
    }

    // TAP TIES: pSD.d1 and pSD.b at the sides
    let half_tie = u(t.tie_width / 2);
    for (index, tie) in problem.cell.ties.iter().enumerate() {
        let side = u(if tie.row == Row::P { t.ntie_side } else { t.ptie_side });
        model.assert(apart(&vars.ties[index], &num(0), half_tie + side));
        model.assert(apart(&num(width), &vars.ties[index], half_tie + side));
    }
}

// PLACEMENT RELAXATION

pub struct Placement {
    pub model: Model,
    pub slots: Vec<String>,
}

/// Order, flips, sharing and column positions at a width, with the orders in blocked excluded.
pub fn placement_model(problem: &Problem, sites: i64, blocked: &[Vec<usize>]) -> Placement {
    let mut model = Model::default();
    let devices = problem.devices();
    let count = devices.len();
    let columns = count;
    let width = problem.units(sites * problem.template.site);
    let vars = Vars::declare(&mut model, problem, columns);

    let at: Vec<Vec<String>> = (0..count).map(|index| (0..columns).map(|column| model.boolean(&format!("p_{index}_{column}"))).collect()).collect();
    let slots: Vec<String> = (0..count).map(|index| model.int(&format!("s_{index}"))).collect();

    // ONE SLOT A DEVICE
    for index in 0..count {
        model.assert(or(&at[index]));
        for first in 0..columns {
            for second in first + 1..columns {
                model.assert(not(&and(&[at[index][first].clone(), at[index][second].clone()])));
            }
            model.assert(implies(&at[index][first], &and(&[eq(&slots[index], &num(first as i64)), eq(&vars.gate[index], &vars.columns[first])])));
        }
    }

    // ONE DEVICE A ROW AND SLOT, SHARED POLY ONLY ON ONE GATE NET
    for first in 0..count {
        for second in first + 1..count {
            let (a, b) = (&devices[first], &devices[second]);
            let clash = a.row == b.row || a.gate != b.gate || a.length != b.length;
            if clash {
                for column in 0..columns {
                    model.assert(not(&and(&[at[first][column].clone(), at[second][column].clone()])));
                }
            }
        }
    }

    // USED COLUMNS FIRST
    let occupied = |row: Row, column: usize| -> String {
        or(&(0..count).filter(|&index| devices[index].row == row).map(|index| at[index][column].clone()).collect::<Vec<_>>())
    };
    for column in 1..columns {
        let used = or(&[occupied(Row::N, column), occupied(Row::P, column)]);
        let before = or(&[occupied(Row::N, column - 1), occupied(Row::P, column - 1)]);
        model.assert(implies(&used, &before));
    }

    // NEIGHBOURS IN A ROW
    let mut pairs = Vec::new();
    for a in 0..count {
        for b in 0..count {
            if a == b || devices[a].row != devices[b].row {
                continue;
            }
            let adjacent: Vec<String> = (0..columns.saturating_sub(1)).map(|column| and(&[at[a][column].clone(), at[b][column + 1].clone()])).collect();
            let gap: Vec<String> = (0..columns.saturating_sub(2))
                .map(|column| and(&[at[a][column].clone(), not(&occupied(devices[a].row, column + 1)), at[b][column + 2].clone()]))
                .collect();
            let share = model.boolean(&pair_share_name(a, b));
            pairs.push(Pair { left: a, right: b, adjacent: or(&adjacent), gap: or(&gap), share });
        }
    }
    spacing(&mut model, problem, &vars, &pairs, width);

    // ROUTING CAPACITY AT EACH COLUMN BOUNDARY
    // A net with gates on both sides of a boundary crosses it on its own Metal1 track. This
    // holds only while Metal1 is the one routing layer; Metal2 crossings must lift the bound.
    let tracks = crate::template::TRACKS - 1;
    let mut gate_nets: Vec<&str> = devices.iter().map(|device| device.gate.as_str()).filter(|net| !Cell::is_supply(net)).collect();
    gate_nets.sort();
    gate_nets.dedup();
    for boundary in 0..columns.saturating_sub(1) {
        let mut crossing = Vec::new();
        for net in &gate_nets {
            let holders: Vec<usize> = (0..count).filter(|&index| devices[index].gate == *net).collect();
            let before = or(&holders.iter().map(|&index| le(&slots[index], &num(boundary as i64))).collect::<Vec<_>>());
            let after = or(&holders.iter().map(|&index| lt(&num(boundary as i64), &slots[index])).collect::<Vec<_>>());
            crossing.push(format!("(ite {} 1 0)", and(&[before, after])));
        }
        if !crossing.is_empty() {
            model.assert(le(&add(&crossing), &num(tracks)));
        }
    }

    // BLOCKED ORDERS
    for order in blocked {
        let chosen: Vec<String> = order.iter().enumerate().map(|(index, &column)| at[index][column].clone()).collect();
        model.assert(not(&and(&chosen)));
    }

    Placement { model, slots }
}

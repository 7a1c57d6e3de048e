use crate::netlist::{Cell, Device, Row};
use crate::smt::{add, and, apart, eq, ge, implies, ite, le, lt, not, num, or, sub, Model};
use crate::solver::Solution;
use crate::template::Template;
use crate::{error, Result};

/// A cell ready for the models: folded devices and template numbers in rule-grid units.
pub struct Problem {
    pub cell: Cell,
    pub template: Template,
    pub unit: i64,
    pub nets: Vec<String>,
}

impl Problem {
    pub fn new(cell: &Cell, template: &Template) -> Result<Problem> {
        let n_band = template.n_band.1 - template.n_band.0;
        let p_band = template.p_band.1 - template.p_band.0;
        let cell = cell.folded(n_band, p_band, template.grid)?;
        let contacted = template.contact + 2 * template.contact_in_active;
        for device in &cell.devices {
            if device.length < template.gate_length || device.length % (2 * template.grid) != 0 {
                return error(format!("{}: {}: l = {} nm is below Gat.a or has no half on the grid", cell.name, device.name, device.length));
            }
            if device.width < contacted {
                return error(format!("{}: {}: w = {} nm is narrower than a diffusion contact with Cnt.c ({contacted} nm)", cell.name, device.name, device.width));
            }
        }

        // A net of gates alone, and no port, floats.
        let mut nets: Vec<String> = cell.ports.clone();
        for device in &cell.devices {
            for net in [&device.drain, &device.gate, &device.source] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        for net in &nets {
            let port = cell.ports.contains(net);
            let diffusion = cell.devices.iter().any(|device| &device.drain == net || &device.source == net);
            if !port && !diffusion {
                return error(format!("{}: net {net} reaches only gates and no port, so it floats", cell.name));
            }
        }
        Ok(Problem { cell, template: template.clone(), unit: template.grid, nets })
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

    pub fn net_index(&self, name: &str) -> usize {
        self.nets.iter().position(|net| net == name).expect("net of the cell")
    }

    /// Lowest number of sites. Consecutive fingers of one row sit at least Gat.a + Gat.b apart
    /// whatever the columns, and the outer fingers each need a diffusion contact outside them.
    pub fn lower_bound_sites(&self) -> i64 {
        let t = &self.template;
        if self.cell.devices.is_empty() {
            let ties = t.tie_width + 2 * t.ntie_side.max(t.ptie_side);
            return ((ties + t.site - 1) / t.site).max(1);
        }
        let end = t.active_side + t.end_diffusion + contact_offset(t, t.gate_length);
        let fingers = [Row::N, Row::P].iter().map(|&row| self.row_devices(row).len() as i64).max().unwrap_or(1);
        let width = 2 * end + (fingers - 1) * (t.gate_length + t.poly_space);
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

/// One poly column. Terms are variables, or constants where the order fixes them.
pub struct Column {
    pub x: String,
    pub pad: String,
    pub offset: String,
    pub half: String,   // half the widest finger length
    pub used: String,
    pub strap: String,  // poly strap to the next column
}

pub struct Vars {
    pub width: String,
    pub gate: Vec<String>,
    pub flip: Vec<String>,
    pub left: Vec<String>,
    pub right: Vec<String>,
    pub contact_left: Vec<String>,
    pub contact_right: Vec<String>,
    pub outer: Vec<String>, // active against the band's outer edge
    pub columns: Vec<Column>,
    pub ties: Vec<String>,
}

impl Vars {
    /// The width and every device and tie variable; each model adds its own columns.
    pub fn declare(model: &mut Model, problem: &Problem, sites: i64) -> Vars {
        let count = problem.devices().len();
        let width = model.constant("width", problem.units(sites * problem.template.site));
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
            width,
            gate: names("gate", false, count),
            flip: names("flip", true, count),
            left: names("left", false, count),
            right: names("right", false, count),
            contact_left: names("left_contact", true, count),
            contact_right: names("right_contact", true, count),
            outer: names("outer", true, count),
            columns: Vec::new(),
            ties: names("tie", false, problem.cell.ties.len()),
        }
    }
}

/// Two devices of one row with no other device of that row between them.
pub struct Pair {
    pub left: usize,
    pub right: usize,
    pub consecutive: String,
    pub share: String,
}

pub fn share_name(left: usize, right: usize) -> String {
    format!("share_{left}_{right}")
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

/// Edges of a column's poly at the N to P gap: the pad where there is one, else the widest finger.
/// A pad narrower than the finger is the finger itself, and only its contact moves.
pub fn gap_edges(problem: &Problem, column: &Column) -> (String, String) {
    let pad_half = num(problem.units(problem.template.gate_pad / 2));
    let moved = and(&[column.pad.clone(), lt(&column.half, &pad_half)]);
    let centre = format!("(+ {} {})", column.x, column.offset);
    let left = ite(&moved, &sub(&centre, &pad_half), &sub(&column.x, &column.half));
    let right = ite(&moved, &format!("(+ {centre} {pad_half})"), &format!("(+ {} {})", column.x, column.half));
    (left, right)
}

// SPACING
// Every spacing that depends on the order, written once for both models.
pub fn spacing(model: &mut Model, problem: &Problem, vars: &Vars, pairs: &[Pair]) {
    let t = &problem.template;
    let u = |nanometres: i64| problem.units(nanometres);
    let devices = problem.devices();
    let end = u(t.end_diffusion);
    let width = &vars.width;

    // ACTIVE EDGE
    // A device as wide as its band has one place, and the other choice is left out.
    for (index, device) in devices.iter().enumerate() {
        let band = if device.row == Row::N { t.n_band.1 - t.n_band.0 } else { t.p_band.1 - t.p_band.0 };
        if device.width >= band {
            model.assert(not(&vars.outer[index]));
        }
    }

    // CONTACT TO GATE: Cnt.f
    for (index, device) in devices.iter().enumerate() {
        let offset = u(contact_offset(t, device.length));
        model.assert(implies(&vars.contact_left[index], &apart(&vars.gate[index], &vars.left[index], offset)));
        model.assert(implies(&vars.contact_right[index], &apart(&vars.right[index], &vars.gate[index], offset)));
        model.assert(le(&vars.left[index], &vars.gate[index]));
        model.assert(le(&vars.gate[index], &vars.right[index]));
    }

    // DIFFUSION AT THE CELL SIDES: Act.b
    for index in 0..devices.len() {
        model.assert(implies(&vars.contact_left[index], &apart(&vars.left[index], &num(0), end + u(t.active_side))));
        model.assert(implies(&vars.contact_right[index], &apart(width, &vars.right[index], end + u(t.active_side))));
    }

    // GATE PADS: Cnt.a, Cnt.d
    // A pad may sit off its finger's centre as long as it still covers the widest finger, and a
    // contact on a finger wider than the pad may move along it as long as Cnt.d holds.
    let pad_half = u(t.gate_pad / 2);
    for column in &vars.columns {
        let slack = ite(&le(&column.half, &num(pad_half)), &sub(&num(pad_half), &column.half), &sub(&column.half, &num(pad_half)));
        model.assert(le(&column.offset, &slack));
        model.assert(le(&format!("(- {})", column.offset), &slack));
    }

    // POLY AT THE CELL SIDES: Gat.b
    let edges: Vec<(String, String)> = vars.columns.iter().map(|column| gap_edges(problem, column)).collect();
    for (column, (left, right)) in vars.columns.iter().zip(&edges) {
        model.assert(implies(&column.used, &and(&[apart(left, "0", u(t.poly_side)), apart(width, right, u(t.poly_side))])));
    }

    // COLUMNS AT THE GAP: Gat.b, Cnt.b
    // Strapped columns are one poly shape, filled between them, so only their fingers and
    // their gate contacts are kept apart. A pad of a strapped run stays inside the run's outer
    // edges, which the gap rule to the next run then covers.
    for index in 1..vars.columns.len() {
        let (before, after) = (&vars.columns[index - 1], &vars.columns[index]);
        let gap = apart(&edges[index].0, &edges[index - 1].1, u(t.poly_space));
        model.assert(implies(&not(&before.strap), &gap));
        let fingers = format!("(>= (- {} {}) (+ {} {}))", after.x, before.x, after.half, before.half);
        let inside = and(&[le(&edges[index - 1].1, &edges[index].1), le(&edges[index - 1].0, &edges[index].0)]);
        model.assert(implies(&before.strap, &and(&[fingers, inside])));
        let contacts = apart(&plus_term(&after.x, &after.offset), &plus_term(&before.x, &before.offset), u(t.contact + t.contact_space));
        model.assert(implies(&and(&[before.strap.clone(), before.pad.clone(), after.pad.clone()]), &contacts));
    }

    // GATE CONNECTION
    // Every run of strapped columns holds at least one pad, which joins it to Metal1.
    let count = vars.columns.len();
    let mut from_left: Vec<String> = Vec::new();
    for index in 0..count {
        let name = model.boolean(&format!("padded_leftward_{index}"));
        let earlier = if index == 0 { "false".to_string() } else { and(&[vars.columns[index - 1].strap.clone(), from_left[index - 1].clone()]) };
        model.assert(eq(&name, &or(&[vars.columns[index].pad.clone(), earlier])));
        from_left.push(name);
    }
    let mut from_right: Vec<String> = vec![String::new(); count];
    for index in (0..count).rev() {
        let name = model.boolean(&format!("padded_rightward_{index}"));
        let later = if index + 1 == count { "false".to_string() } else { and(&[vars.columns[index].strap.clone(), from_right[index + 1].clone()]) };
        model.assert(eq(&name, &or(&[vars.columns[index].pad.clone(), later])));
        from_right[index] = name;
    }
    for index in 0..count {
        model.assert(implies(&vars.columns[index].used, &or(&[from_left[index].clone(), from_right[index].clone()])));
    }

    // SHARED AND BROKEN DIFFUSION: Gat.b, Act.b, Cnt.c
    for pair in pairs {
        let (a, b) = (pair.left, pair.right);
        let share = &pair.share;
        let meets = meetings(problem, a, b);
        model.assert(implies(share, &pair.consecutive));
        model.assert(implies(share, &eq(&vars.outer[a], &vars.outer[b])));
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

        // ACT.C AT A WIDTH STEP
        // The wider device's diffusion ends Gat.d short of the narrower finger, and Act.c is measured
        // from the wider gate to that edge.
        if devices[a].width != devices[b].width {
            let step = u(devices[a].length / 2 + devices[b].length / 2 + t.active_extension + t.poly_to_active);
            model.assert(implies(share, &apart(&vars.gate[b], &vars.gate[a], step)));
        }
        let broken = and(&[vars.contact_right[a].clone(), vars.contact_left[b].clone(), apart(&vars.left[b], &vars.right[a], 2 * end + u(t.active_space))]);

        // STAGGERED BREAK
        // Actives against opposite edges of their band that clear each other vertically by Act.b
        // need no Act.b across the break. The finger of the device against the outer edge still
        // crosses the other's part of the band on its way to the gap, so each active and its
        // contact keep Gat.d and Cnt.f from the other device's finger.
        let unshared = and(&[pair.consecutive.clone(), not(share)]);
        if !clears_vertically(problem, a, b) {
            model.assert(implies(&unshared, &broken));
            continue;
        }
        let staggered = not(&eq(&vars.outer[a], &vars.outer[b]));
        let beside = |length: i64| u((length / 2 + t.poly_to_active + t.end_diffusion).max(contact_offset(t, length)));
        let clear = and(&[
            vars.contact_right[a].clone(),
            vars.contact_left[b].clone(),
            apart(&vars.left[b], &vars.gate[a], beside(devices[a].length)),
            apart(&vars.gate[b], &vars.right[a], beside(devices[b].length)),
        ]);
        model.assert(implies(&and(&[unshared.clone(), staggered.clone()]), &clear));
        model.assert(implies(&and(&[unshared, not(&staggered)]), &broken));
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
        model.assert(apart(width, &vars.ties[index], half_tie + side));
    }
}

/// Whether two devices of one row, against opposite edges of their band, leave Act.b between their
/// actives and Cnt.b between their contacts. A device between two others of the same edge keeps
/// those two actives only Gat.a + 2 Gat.d apart, so that distance must also meet Act.b and Cnt.b,
/// because the models hold rules only between neighbours of a row.
pub fn clears_vertically(problem: &Problem, a: usize, b: usize) -> bool {
    let t = &problem.template;
    let devices = problem.devices();
    let band = if devices[a].row == Row::N { t.n_band.1 - t.n_band.0 } else { t.p_band.1 - t.p_band.0 };
    let gap = band - devices[a].width - devices[b].width;
    let between = t.gate_length + 2 * t.poly_to_active;
    gap >= t.active_space && gap + 2 * t.contact_in_active >= t.contact_space && between >= t.active_space && between + 2 * t.contact_in_active >= t.contact_space
}

fn plus_term(left: &str, right: &str) -> String {
    format!("(+ {left} {right})")
}

// LAYOUT
// The order, the columns and every spacing at a width, with the order as variables. The
// relaxation and the routing model both start from it, so they share every name.

pub struct Layout {
    pub vars: Vars,
    pub at: Vec<Vec<String>>, // device in column
    pub slots: Vec<String>,
    pub column_nets: Vec<String>,
    pub pairs: Vec<Pair>,
}

impl Layout {
    /// The literals that state an order: each device in its column.
    pub fn literals(&self, order: &[usize]) -> Vec<String> {
        order.iter().enumerate().map(|(device, &column)| self.at[device][column].clone()).collect()
    }

    pub fn order(&self, solution: &Solution) -> Result<Vec<usize>> {
        self.slots.iter().map(|slot| solution.value(slot).map(|value| value as usize)).collect()
    }

    /// Devices in a column under a solution.
    pub fn devices_in(&self, solution: &Solution, column: usize) -> Result<Vec<usize>> {
        let mut found = Vec::new();
        for (device, row) in self.at.iter().enumerate() {
            if solution.holds(&row[column])? {
                found.push(device);
            }
        }
        Ok(found)
    }
}

pub fn layout(model: &mut Model, problem: &Problem, sites: i64, reduced: bool) -> Layout {
    let t = &problem.template;
    let devices = problem.devices();
    let count = devices.len();
    let columns = count;
    let mut vars = Vars::declare(model, problem, sites);

    let at: Vec<Vec<String>> = (0..count).map(|index| (0..columns).map(|column| model.boolean(&format!("in_{index}_{column}"))).collect()).collect();
    let slots: Vec<String> = (0..count).map(|index| model.int(&format!("slot_{index}"))).collect();
    let gate_net = |index: usize| problem.net_index(&devices[index].gate) as i64;

    // COLUMNS
    for column in 0..columns {
        let x = model.int(&format!("column_{column}"));
        let pad = model.boolean(&format!("pad_{column}"));
        let offset = model.int(&format!("offset_{column}"));
        let half = model.int(&format!("half_{column}"));
        let used = model.boolean(&format!("used_{column}"));
        let strap = if column + 1 < columns { model.boolean(&format!("strap_{column}")) } else { "false".to_string() };
        vars.columns.push(Column { x, pad, offset, half, used, strap });
    }
    let nets: Vec<String> = (0..columns).map(|column| model.int(&format!("column_net_{column}"))).collect();

    // ONE SLOT A DEVICE
    for index in 0..count {
        model.assert(or(&at[index]));
        for first in 0..columns {
            for second in first + 1..columns {
                model.assert(not(&and(&[at[index][first].clone(), at[index][second].clone()])));
            }
            let column = &vars.columns[first];
            let placed = and(&[
                eq(&slots[index], &num(first as i64)),
                eq(&vars.gate[index], &column.x),
                eq(&nets[first], &num(gate_net(index))),
                ge(&column.half, &num(problem.units(devices[index].length / 2))),
            ]);
            model.assert(implies(&at[index][first], &placed));
        }
    }

    // ONE FINGER A ROW AND COLUMN, ONE GATE NET A COLUMN
    for first in 0..count {
        for second in first + 1..count {
            let (a, b) = (&devices[first], &devices[second]);
            if a.row == b.row || a.gate != b.gate {
                for (one, other) in at[first].iter().zip(&at[second]) {
                    model.assert(not(&and(&[one.clone(), other.clone()])));
                }
            }
        }
    }

    // USED COLUMNS FIRST, HALF THE WIDEST FINGER, STRAPS ONLY BETWEEN COLUMNS OF ONE NET
    let narrowest = num(problem.units(t.gate_length / 2));
    for column in 0..columns {
        let holders: Vec<String> = (0..count).map(|index| at[index][column].clone()).collect();
        let here = &vars.columns[column];
        model.assert(eq(&here.used, &or(&holders)));
        let mut widest: Vec<String> = (0..count)
            .map(|index| and(&[at[index][column].clone(), eq(&here.half, &num(problem.units(devices[index].length / 2)))]))
            .collect();
        widest.push(and(&[not(&here.used), eq(&here.half, &narrowest)]));
        model.assert(or(&widest));
        if column > 0 {
            model.assert(implies(&here.used, &vars.columns[column - 1].used));
        }
        if column + 1 < columns {
            let same = and(&[vars.columns[column + 1].used.clone(), eq(&nets[column], &nets[column + 1])]);
            model.assert(implies(&here.strap, &same));
        }
    }

    // NEIGHBOURS IN A ROW
    let mut pairs = Vec::new();
    for a in 0..count {
        for b in 0..count {
            if a == b || devices[a].row != devices[b].row {
                continue;
            }
            let mut terms = vec![lt(&slots[a], &slots[b])];
            for other in 0..count {
                if other != a && other != b && devices[other].row == devices[a].row {
                    terms.push(not(&and(&[lt(&slots[a], &slots[other]), lt(&slots[other], &slots[b])])));
                }
            }
            let share = model.boolean(&share_name(a, b));
            pairs.push(Pair { left: a, right: b, consecutive: and(&terms), share });
        }
    }
    spacing(model, problem, &vars, &pairs);

    let layout = Layout { vars, at, slots, column_nets: nets, pairs };
    if reduced {
        symmetry(model, problem, &layout);
    }
    layout
}

// SYMMETRY
// Interchangeable devices keep their index order from left to right, and of a layout and its
// mirror image only the one whose chosen devices lean left is kept. The mirror test reads the
// leftmost and rightmost slot of one gate net's devices, which no swap of interchangeable
// devices changes, so the two together keep one layout of every class.

/// Same row, length, width and nets, drain and source taken either way round.
pub fn interchangeable(first: &Device, second: &Device) -> bool {
    let ends = |device: &Device| {
        let mut pair = [device.drain.clone(), device.source.clone()];
        pair.sort();
        pair
    };
    first.row == second.row && first.length == second.length && first.width == second.width && first.gate == second.gate && ends(first) == ends(second)
}

fn symmetry(model: &mut Model, problem: &Problem, layout: &Layout) {
    let devices = problem.devices();
    let slots = &layout.slots;
    for first in 0..devices.len() {
        if let Some(second) = (first + 1..devices.len()).find(|&second| interchangeable(&devices[first], &devices[second])) {
            model.assert(lt(&slots[first], &slots[second]));
        }
    }

    let Some(anchor) = devices.first() else { return };
    let chosen: Vec<usize> = (0..devices.len()).filter(|&index| devices[index].gate == anchor.gate).collect();
    let leftmost = model.int("mirror_leftmost");
    let rightmost = model.int("mirror_rightmost");
    for &index in &chosen {
        model.assert(le(&leftmost, &slots[index]));
        model.assert(ge(&rightmost, &slots[index]));
    }
    model.assert(or(&chosen.iter().map(|&index| eq(&leftmost, &slots[index])).collect::<Vec<_>>()));
    model.assert(or(&chosen.iter().map(|&index| eq(&rightmost, &slots[index])).collect::<Vec<_>>()));
    let used: Vec<String> = layout.vars.columns.iter().map(|column| ite(&column.used, "1", "0")).collect();
    model.assert(le(&add(&[leftmost, rightmost]), &sub(&add(&used), "1")));
}

// PLACEMENT RELAXATION

pub struct Placement {
    pub model: Model,
    pub layout: Layout,
}

/// The layout at a width with the capacity cut, less every order that a cut excludes.
pub fn placement_model(problem: &Problem, sites: i64, cuts: &[Vec<String>], reduced: bool) -> Placement {
    let mut model = Model::default();
    let layout = layout(&mut model, problem, sites, reduced);
    let devices = problem.devices();
    let count = devices.len();
    let slots = &layout.slots;

    // ROUTING CAPACITY AT EACH COLUMN BOUNDARY
    // A net of gates alone, with pads on both sides of a boundary and no strap across it, crosses
    // it on Metal1, because poly joins only neighbouring columns and Metal2 runs only vertically.
    // A net that also reaches diffusion may cross in a diffusion region of the other row, so it
    // is not counted.
    let tracks = crate::template::TRACKS - 1;
    let mut gate_nets: Vec<&str> = devices
        .iter()
        .map(|device| device.gate.as_str())
        .filter(|net| !Cell::is_supply(net) && !devices.iter().any(|device| device.drain == *net || device.source == *net))
        .collect();
    gate_nets.sort();
    gate_nets.dedup();
    for boundary in 0..count.saturating_sub(1) {
        let mut crossing = Vec::new();
        for net in &gate_nets {
            let holders: Vec<usize> = (0..count).filter(|&index| devices[index].gate == *net).collect();
            let before = or(&holders.iter().map(|&index| le(&slots[index], &num(boundary as i64))).collect::<Vec<_>>());
            let after = or(&holders.iter().map(|&index| lt(&num(boundary as i64), &slots[index])).collect::<Vec<_>>());
            let strapped = and(&[layout.vars.columns[boundary].strap.clone(), eq(&layout.column_nets[boundary], &num(problem.net_index(net) as i64))]);
            crossing.push(ite(&and(&[before, after, not(&strapped)]), "1", "0"));
        }
        if !crossing.is_empty() {
            model.assert(le(&add(&crossing), &num(tracks)));
        }
    }

    // CUTS
    for core in cuts {
        model.assert(cut(core));
    }

    order_objective(&mut model, problem, slots);
    Placement { model, layout }
}

// ORDER OBJECTIVE
// The relaxation proposes first the orders that a gate matrix would call easy: the fewest nets
// across the busiest column boundary, then the least total span of the nets, in columns. It only
// ranks the orders; an unsat relaxation is unsat whatever the objective.
fn order_objective(model: &mut Model, problem: &Problem, slots: &[String]) {
    let devices = problem.devices();
    let count = devices.len();
    let mut spans = Vec::new();
    let mut ends = Vec::new();
    for (net, name) in problem.nets.iter().enumerate() {
        let holders: Vec<usize> = (0..count).filter(|&index| [&devices[index].gate, &devices[index].drain, &devices[index].source].contains(&name)).collect();
        if Cell::is_supply(name) || holders.len() < 2 {
            continue;
        }
        let leftmost = model.int(&format!("net_leftmost_{net}"));
        let rightmost = model.int(&format!("net_rightmost_{net}"));
        for &index in &holders {
            model.assert(le(&leftmost, &slots[index]));
            model.assert(ge(&rightmost, &slots[index]));
        }
        spans.push(sub(&rightmost, &leftmost));
        ends.push((leftmost, rightmost));
    }
    if ends.is_empty() {
        return;
    }
    let density = model.int("net_density");
    for boundary in 0..count.saturating_sub(1) {
        let boundary = num(boundary as i64);
        let across: Vec<String> = ends.iter().map(|(leftmost, rightmost)| ite(&and(&[le(leftmost, &boundary), lt(&boundary, rightmost)]), "1", "0")).collect();
        model.assert(ge(&density, &add(&across)));
    }
    let weight = (ends.len() * count + 1) as i64;
    model.minimize(add(&[format!("(* {weight} {density})"), add(&spans)]));
}

/// The clause that excludes every order holding all the literals of a core.
pub fn cut(core: &[String]) -> String {
    or(&core.iter().map(|literal| not(literal)).collect::<Vec<_>>())
}

/// Checks an order: one finger a row and column, one gate net a column, no empty column.
pub fn check_order(problem: &Problem, order: &[usize]) -> Result<usize> {
    let devices = problem.devices();
    if order.len() != devices.len() {
        return error(format!("{}: an order of {} devices for {}", problem.cell.name, order.len(), devices.len()));
    }
    let columns = order.iter().map(|slot| slot + 1).max().unwrap_or(0);
    for column in 0..columns {
        let holders: Vec<usize> = (0..devices.len()).filter(|&index| order[index] == column).collect();
        if holders.is_empty() {
            return error(format!("{}: column {column} of the order {order:?} is empty", problem.cell.name));
        }
        for &a in &holders {
            for &b in &holders {
                if a < b && (devices[a].row == devices[b].row || devices[a].gate != devices[b].gate) {
                    return error(format!("{}: {} and {} can't share column {column}", problem.cell.name, devices[a].name, devices[b].name));
                }
            }
        }
    }
    Ok(columns)
}

use crate::netlist::Row;
use crate::place::{placement_model, Problem};
use crate::route::routing_model;
use crate::smt::{sha256_of, Answer, Model, Solution, Solver, Status};
use crate::{error, Error, Result};
use serde_json::{json, Value};
use std::path::{Path, PathBuf};

/// Total z3 resource count one cell may spend on its width search and drawing.
pub const CELL_BUDGET: u64 = 400_000_000;
/// No solve is started with less than this left of the budget.
pub const SOLVE_MINIMUM: u64 = 10_000;
/// Sites above the lower bound after which the search gives up.
pub const SEARCH_SPAN: i64 = 12;
/// Cells of up to this many devices after folding also have every order routed at W - 1 and W.
pub const ENUMERATED_DEVICES: usize = 6;

#[derive(Debug, Clone)]
pub struct Record {
    pub stage: &'static str,
    pub sites: i64,
    pub solution: Solution,
    pub blocked: Vec<Vec<usize>>, // relaxation: the orders it excludes
    pub order: Vec<usize>,        // routing and drawing: the order routed
}

impl Record {
    fn json(&self) -> Value {
        let mut entry = json!({
            "stage": self.stage,
            "sites": self.sites,
            "file": self.solution.path.file_name().map(|name| name.to_string_lossy().to_string()),
            "sha256": self.solution.sha256,
            "status": self.solution.status.name(),
            "resources": self.solution.resources,
        });
        if self.stage == "place" {
            entry["blocked"] = json!(self.blocked);
        } else {
            entry["order"] = json!(self.order);
        }
        entry
    }
}

pub enum Verdict {
    Possible(Vec<usize>),
    Impossible,
}

pub struct Search<'a> {
    pub problem: &'a Problem,
    pub solver: &'a Solver,
    pub folder: PathBuf,
    pub budget: u64,
    pub spent: u64,
    pub records: Vec<Record>,
}

impl<'a> Search<'a> {
    pub fn new(problem: &'a Problem, solver: &'a Solver, folder: &Path, budget: u64) -> Result<Search<'a>> {
        std::fs::create_dir_all(folder).map_err(|problem| Error(format!("{}: {problem}", folder.display())))?;
        Ok(Search { problem, solver, folder: folder.to_path_buf(), budget, spent: 0, records: Vec::new() })
    }

    fn budget_out(&self, sites: i64) -> Error {
        Error(format!(
            "{}: the resource budget of {} ran out at {sites} sites after {} were spent",
            self.problem.cell.name, self.budget, self.spent
        ))
    }

    /// Solves one model with what is left of the budget; a run-out stops the cell.
    pub fn run(&mut self, model: &Model, stage: &'static str, sites: i64, serial: usize, blocked: &[Vec<usize>], order: &[usize]) -> Result<Solution> {
        let left = self.budget.saturating_sub(self.spent);
        if left < SOLVE_MINIMUM {
            return Err(self.budget_out(sites));
        }
        let path = self.folder.join(format!("{stage}_w{sites}_{serial}.smt2"));
        match self.solver.solve(model, &path, left, &[])? {
            Answer::Decided(solution) => {
                self.spent += solution.resources;
                let record = Record { stage, sites, solution: solution.clone(), blocked: blocked.to_vec(), order: order.to_vec() };
                self.records.push(record);
                Ok(solution)
            }
            Answer::RunOut { resources, .. } => {
                self.spent += resources;
                Err(self.budget_out(sites))
            }
        }
    }

    /// Relax, route each proposed order, block the unroutable, until an order routes or none is left.
    pub fn decide(&mut self, sites: i64) -> Result<Verdict> {
        let mut blocked: Vec<Vec<usize>> = Vec::new();
        loop {
            let placement = placement_model(self.problem, sites, &blocked);
            let relaxed = self.run(&placement.model, "place", sites, blocked.len(), &blocked, &[])?;
            if relaxed.status == Status::Unsat {
                return Ok(Verdict::Impossible);
            }
            let order: Vec<usize> = placement.slots.iter().map(|slot| relaxed.value(slot).map(|value| value as usize)).collect::<Result<_>>()?;
            let routing = routing_model(self.problem, sites, &order, false)?;
            let routed = self.run(&routing.model, "route", sites, blocked.len(), &[], &order)?;
            if routed.status == Status::Sat {
                return Ok(Verdict::Possible(order));
            }
            blocked.push(order);
        }
    }
}

pub struct Found {
    pub sites: i64,
    pub order: Vec<usize>,
    pub lower_bound: i64,
    pub narrower: Vec<Record>,
    pub at_width: Vec<Record>,
}

/// Rises from the lower bound one site at a time; one site narrower is always decided and kept.
pub fn width_search(search: &mut Search) -> Result<Found> {
    let lower_bound = search.problem.lower_bound_sites();
    let mut sites = lower_bound;
    loop {
        if sites > lower_bound + SEARCH_SPAN {
            return error(format!("{}: no layout up to {} sites", search.problem.cell.name, sites - 1));
        }
        let first = search.records.len();
        match search.decide(sites)? {
            Verdict::Impossible => sites += 1,
            Verdict::Possible(order) => {
                let at_width: Vec<Record> = search.records[first..].to_vec();
                let below: Vec<Record> = search.records[..first].iter().filter(|record| record.sites == sites - 1).cloned().collect();
                let narrower = if below.is_empty() {
                    let start = search.records.len();
                    match search.decide(sites - 1)? {
                        Verdict::Impossible => search.records[start..].to_vec(),
                        Verdict::Possible(_) => {
                            return error(format!("{}: routable at {} sites, below the lower bound", search.problem.cell.name, sites - 1));
                        }
                    }
                } else {
                    below
                };
                return Ok(Found { sites, order, lower_bound, narrower, at_width });
            }
        }
    }
}

pub struct Source<'a> {
    pub cell: &'a str,
    pub schematic: &'a Path,
    pub folder: &'a str,
}

pub fn record_json(source: &Source, found: &Found, drawing: &Record, site: i64, budget: u64, spent: u64) -> Result<Value> {
    Ok(json!({
        "cell": source.cell,
        "schematic": source.schematic.display().to_string(),
        "schematic_sha256": sha256_of(source.schematic)?,
        "folder": source.folder,
        "sites": found.sites,
        "width_um": found.sites as f64 * site as f64 / 1000.0,
        "lower_bound_sites": found.lower_bound,
        "order": found.order,
        "at_width": {
            "sites": found.sites,
            "status": "sat",
            "models": found.at_width.iter().map(Record::json).collect::<Vec<_>>(),
        },
        "one_narrower": {
            "sites": found.sites - 1,
            "status": "unsat",
            "models": found.narrower.iter().map(Record::json).collect::<Vec<_>>(),
        },
        "drawing": drawing.json(),
        "budget": budget,
        "resources": spent,
    }))
}

// PROOF RECORD: FORM
// A record holds a width only with a routed order at W and a decided unsat at W - 1.
pub fn check_record(text: &str) -> Result<i64> {
    let record: Value = serde_json::from_str(text).map_err(|problem| Error(format!("unreadable proof record: {problem}")))?;
    let cell = record.get("cell").and_then(Value::as_str).ok_or_else(|| Error("proof record without a cell".into()))?;
    let sites = record.get("sites").and_then(Value::as_i64).ok_or_else(|| Error(format!("{cell}: no width")))?;
    let part = |key: &str| record.get(key).ok_or_else(|| Error(format!("{cell}: no '{key}' section")));
    let check_model = |model: &Value, key: &str| -> Result<()> {
        let status = model.get("status").and_then(Value::as_str).unwrap_or("");
        if status != "sat" && status != "unsat" {
            return error(format!("{cell}: a model of '{key}' has status '{status}'"));
        }
        if model.get("sha256").and_then(Value::as_str).map_or(true, |hash| hash.len() != 64) {
            return error(format!("{cell}: a model of '{key}' has no SHA-256"));
        }
        match model.get("resources").and_then(Value::as_u64) {
            None => return error(format!("{cell}: a model of '{key}' has no resource count")),
            Some(0) => return error(format!("{cell}: a model of '{key}' counts no resources")),
            Some(_) => {}
        }
        if model.get("file").and_then(Value::as_str).is_none() {
            return error(format!("{cell}: a model of '{key}' names no file"));
        }
        Ok(())
    };
    let models = |section: &Value, key: &str| -> Result<Vec<Value>> {
        let list = section.get("models").and_then(Value::as_array).ok_or_else(|| Error(format!("{cell}: '{key}' lists no models")))?;
        if list.is_empty() {
            return error(format!("{cell}: '{key}' was never solved"));
        }
        for model in list {
            check_model(model, key)?;
        }
        Ok(list.clone())
    };

    let at = part("at_width")?;
    let at_models = models(at, "at_width")?;
    let last = at_models.last().expect("checked above");
    if at.get("sites").and_then(Value::as_i64) != Some(sites) || last.get("stage").and_then(Value::as_str) != Some("route") || last.get("status").and_then(Value::as_str) != Some("sat") {
        return error(format!("{cell}: no routed order at {sites} sites"));
    }

    let below = part("one_narrower")?;
    if below.get("sites").and_then(Value::as_i64) != Some(sites - 1) {
        return error(format!("{cell}: the narrower proof is not at {} sites", sites - 1));
    }
    let below_models = models(below, "one_narrower")?;
    if below.get("status").and_then(Value::as_str) != Some("unsat") {
        return error(format!("{cell}: {} sites is not recorded unsat", sites - 1));
    }
    for model in &below_models {
        if model.get("sites").and_then(Value::as_i64) != Some(sites - 1) {
            return error(format!("{cell}: a narrower model was solved at another width"));
        }
    }
    let closing = below_models.last().expect("checked above");
    if closing.get("stage").and_then(Value::as_str) != Some("place") || closing.get("status").and_then(Value::as_str) != Some("unsat") {
        return error(format!("{cell}: the narrower search does not end in an unsat relaxation"));
    }
    if below_models.iter().any(|model| model.get("stage").and_then(Value::as_str) == Some("route") && model.get("status").and_then(Value::as_str) == Some("sat")) {
        return error(format!("{cell}: an order was routed at {} sites", sites - 1));
    }
    check_model(part("drawing")?, "drawing")?;
    Ok(sites)
}

// PROOF RECORD: REPLAY
// The models are opened, written again from the schematic and solved again.

fn text_of(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|problem| Error(format!("{}: {problem}", path.display())))
}

fn order_from(value: &Value, what: &str) -> Result<Vec<usize>> {
    value
        .as_array()
        .and_then(|slots| slots.iter().map(|slot| slot.as_u64().map(|number| number as usize)).collect::<Option<Vec<usize>>>())
        .ok_or_else(|| Error(format!("{what} has an unreadable order")))
}

fn orders_of(value: Option<&Value>, what: &str) -> Result<Vec<Vec<usize>>> {
    let list = value.and_then(Value::as_array).ok_or_else(|| Error(format!("{what} has no order list")))?;
    list.iter().map(|order| order_from(order, what)).collect()
}

fn order_of(model: &Value, what: &str) -> Result<Vec<usize>> {
    order_from(model.get("order").unwrap_or(&Value::Null), what)
}

/// The lines in which two models differ, each side in its own list.
pub fn differing_lines(first: &str, second: &str) -> (Vec<String>, Vec<String>) {
    let left: Vec<&str> = first.lines().collect();
    let right: Vec<&str> = second.lines().collect();
    let only = |one: &[&str], other: &[&str]| -> Vec<String> {
        let mut rest: Vec<&str> = other.to_vec();
        let mut found = Vec::new();
        for line in one {
            match rest.iter().position(|candidate| candidate == line) {
                Some(at) => {
                    rest.remove(at);
                }
                None => found.push(line.to_string()),
            }
        }
        found
    };
    (only(&left, &right), only(&right, &left))
}

pub struct Replay {
    pub sites: i64,
    pub resolved: usize,
    pub enumerated: Option<(usize, usize, usize)>, // orders, routable at W - 1, routable at W
}

/// Checks a record against its files, the schematic it names and fresh solves.
pub fn replay(record_path: &Path, source: &Path, problem_of: &dyn Fn(&Path) -> Result<Problem>, solver: &Solver) -> Result<Replay> {
    let name = record_path.display().to_string();
    let text = text_of(record_path)?;
    let sites = check_record(&text).map_err(|problem| Error(format!("{name}: {problem}")))?;
    let record: Value = serde_json::from_str(&text).map_err(|problem| Error(format!("{name}: {problem}")))?;
    let field = |key: &str| record.get(key).and_then(Value::as_str).ok_or_else(|| Error(format!("{name}: no '{key}'")));
    let cell = field("cell")?;
    let folder = record_path.parent().unwrap_or(Path::new(".")).join(field("folder")?);
    let file_of = |model: &Value| folder.join(model["file"].as_str().unwrap_or(""));
    let as_written = |file: &Path, written: String| -> Result<()> {
        if written != text_of(file)? {
            return error(format!("{name}: {} is not the model that the schematic gives", file.display()));
        }
        Ok(())
    };
    let solved_again = |file: &Path, expected: Status| -> Result<()> {
        let again = solver.solve_file(file, CELL_BUDGET, &[])?.decided(CELL_BUDGET)?;
        if again.status != expected {
            return error(format!("{name}: {} is {} when solved again", file.display(), again.status.name()));
        }
        Ok(())
    };

    // FILES AND HASHES
    let all: Vec<Value> = ["at_width", "one_narrower"]
        .iter()
        .flat_map(|key| record[*key]["models"].as_array().cloned().unwrap_or_default())
        .chain(std::iter::once(record["drawing"].clone()))
        .collect();
    for model in &all {
        let file = file_of(model);
        let hash = sha256_of(&file).map_err(|problem| Error(format!("{name}: model missing: {problem}")))?;
        if Some(hash.as_str()) != model["sha256"].as_str() {
            return error(format!("{name}: {} does not have the recorded SHA-256", file.display()));
        }
    }
    let schematic = PathBuf::from(field("schematic")?);
    if schematic != source.join(format!("{cell}.spice")) {
        return error(format!("{name}: the record was made from {}, not from {}", schematic.display(), source.join(format!("{cell}.spice")).display()));
    }
    if Some(sha256_of(&schematic)?.as_str()) != record["schematic_sha256"].as_str() {
        return error(format!("{name}: {} has changed since the proof was made", schematic.display()));
    }
    let problem = problem_of(&schematic)?;
    if problem.cell.name != cell {
        return error(format!("{name}: {} holds {}, not {cell}", schematic.display(), problem.cell.name));
    }

    // THE DRAWN WIDTH
    let width = sites * problem.template.site;
    let build = record_path.parent().and_then(Path::parent).unwrap_or(Path::new("."));
    let drawn = drawn_width(&build.join("gds").join(format!("{cell}.gds")))?;
    let abstract_width = lef_width(&build.join("lef").join(format!("{cell}.lef")))?;
    if drawn != (width, problem.template.height) || abstract_width != width {
        return error(format!(
            "{name}: {sites} sites is {width} nm, but the GDS boundary is {} by {} nm and the LEF is {abstract_width} nm wide",
            drawn.0, drawn.1
        ));
    }

    // THE ROUTED ORDER AT W, WRITTEN AND SOLVED AGAIN
    let routed_at = record["at_width"]["models"].as_array().cloned().unwrap_or_default();
    let last = routed_at.last().expect("checked by the form");
    as_written(&file_of(last), routing_model(&problem, sites, &order_of(last, &name)?, false)?.model.text())?;
    solved_again(&file_of(last), Status::Sat)?;

    // THE TWO BASE RELAXATIONS DIFFER IN THE WIDTH ALONE
    let first_place = |key: &str| -> Result<PathBuf> {
        let models = record[key]["models"].as_array().cloned().unwrap_or_default();
        let model = models.iter().find(|model| model["stage"] == "place").ok_or_else(|| Error(format!("{name}: '{key}' has no relaxation")))?;
        if !orders_of(model.get("blocked"), &name)?.is_empty() {
            return error(format!("{name}: the first relaxation of '{key}' blocks orders"));
        }
        Ok(file_of(model))
    };
    let wide = text_of(&first_place("at_width")?)?;
    let narrow = text_of(&first_place("one_narrower")?)?;
    let width_line = |sites: i64| format!("(assert (= width {}))", problem.units(sites * problem.template.site));
    let (only_wide, only_narrow) = differing_lines(&wide, &narrow);
    if only_wide != [width_line(sites)] || only_narrow != [width_line(sites - 1)] {
        return error(format!(
            "{name}: the relaxations at {sites} and {} sites differ in more than the width ({} and {} lines)",
            sites - 1,
            only_wide.len(),
            only_narrow.len()
        ));
    }

    // EVERY NARROWER MODEL WRITTEN AGAIN, EVERY UNSAT SOLVED AGAIN
    let narrower = record["one_narrower"]["models"].as_array().cloned().unwrap_or_default();
    let routed: Vec<Vec<usize>> = narrower.iter().filter(|model| model["stage"] == "route").map(|model| order_of(model, &name)).collect::<Result<_>>()?;
    let closing = narrower.last().expect("checked by the form");
    let blocked = orders_of(closing.get("blocked"), &name)?;
    if blocked != routed {
        return error(format!("{name}: the last relaxation at {} sites blocks other orders than the ones routed there", sites - 1));
    }
    let mut resolved = 0;
    for model in &narrower {
        let written = match model["stage"].as_str() {
            Some("place") => placement_model(&problem, sites - 1, &orders_of(model.get("blocked"), &name)?).model.text(),
            Some("route") => routing_model(&problem, sites - 1, &order_of(model, &name)?, false)?.model.text(),
            other => return error(format!("{name}: unknown stage {other:?}")),
        };
        as_written(&file_of(model), written)?;
        if model["status"] == "unsat" {
            solved_again(&file_of(model), Status::Unsat)?;
            resolved += 1;
        }
    }

    // EVERY ORDER OF A SMALL CELL ROUTED AT W - 1 AND W
    let enumerated = if problem.devices().len() <= ENUMERATED_DEVICES {
        let scratch = folder.join("orders");
        let orders = every_order(&problem);
        let below = count_routable(&problem, sites - 1, &orders, solver, &scratch)?;
        let at = count_routable(&problem, sites, &orders, solver, &scratch)?;
        if below != 0 || at == 0 {
            return error(format!(
                "{name}: of {} orders, {below} route at {} sites and {at} at {sites}, where the search found none and some",
                orders.len(),
                sites - 1
            ));
        }
        Some((orders.len(), below, at))
    } else {
        None
    };
    Ok(Replay { sites, resolved, enumerated })
}

/// Width and height of the cell boundary (layer 189/4) in a GDS file, in nanometres.
fn drawn_width(path: &Path) -> Result<(i64, i64)> {
    let library = gds21::GdsLibrary::load(path).map_err(|problem| Error(format!("{}: can't read GDS: {problem:?}", path.display())))?;
    let boundary = library.structs.iter().flat_map(|cell| cell.elems.iter()).find_map(|element| match element {
        gds21::GdsElement::GdsBoundary(shape) if (shape.layer, shape.datatype) == (189, 4) => Some(shape),
        _ => None,
    });
    let shape = boundary.ok_or_else(|| Error(format!("{}: no cell boundary", path.display())))?;
    let xs: Vec<i64> = shape.xy.iter().map(|point| point.x as i64).collect();
    let ys: Vec<i64> = shape.xy.iter().map(|point| point.y as i64).collect();
    let span = |values: &[i64]| values.iter().max().copied().unwrap_or(0) - values.iter().min().copied().unwrap_or(0);
    Ok((span(&xs), span(&ys)))
}

/// Width of the one macro of a LEF file, in nanometres.
fn lef_width(path: &Path) -> Result<i64> {
    let library = lef21::LefLibrary::open(path).map_err(|problem| Error(format!("{}: can't read LEF: {problem:?}", path.display())))?;
    let size = library.macros.first().and_then(|cell| cell.size).ok_or_else(|| Error(format!("{}: no macro size", path.display())))?;
    let text = size.0.to_string();
    let micrometres: f64 = text.parse().map_err(|_| Error(format!("{}: unreadable size {text}", path.display())))?;
    Ok((micrometres * 1000.0).round() as i64)
}

// ORDERS OF A SMALL CELL

/// Every order: each device in a column, one finger a row and column, one gate net a column, no empty column.
pub fn every_order(problem: &Problem) -> Vec<Vec<usize>> {
    let devices = problem.devices();
    let count = devices.len();
    let rows = [problem.row_devices(Row::N), problem.row_devices(Row::P)];
    let fewest = rows.iter().map(Vec::len).max().unwrap_or(0);
    let mut found = Vec::new();
    for columns in fewest..=count {
        let mut order = vec![0; count];
        let mut taken = vec![[false; 2]; columns];
        place_next(problem, &rows, 0, 0, columns, &mut order, &mut taken, &mut found);
    }
    found
}

#[allow(clippy::too_many_arguments)]
fn place_next(problem: &Problem, rows: &[Vec<usize>; 2], row: usize, at: usize, columns: usize, order: &mut Vec<usize>, taken: &mut Vec<[bool; 2]>, found: &mut Vec<Vec<usize>>) {
    if row == 2 {
        let complete = taken.iter().all(|column| column[0] || column[1]);
        let same_gate = (0..columns).all(|column| {
            let here: Vec<usize> = (0..order.len()).filter(|&device| order[device] == column).collect();
            here.windows(2).all(|pair| problem.devices()[pair[0]].gate == problem.devices()[pair[1]].gate)
        });
        if complete && same_gate {
            found.push(order.clone());
        }
        return;
    }
    if at == rows[row].len() {
        place_next(problem, rows, row + 1, 0, columns, order, taken, found);
        return;
    }
    let device = rows[row][at];
    for column in 0..columns {
        if !taken[column][row] {
            taken[column][row] = true;
            order[device] = column;
            place_next(problem, rows, row, at + 1, columns, order, taken, found);
            taken[column][row] = false;
        }
    }
}

/// Routes every order at a width, one worker a core, and counts the routable ones.
pub fn count_routable(problem: &Problem, sites: i64, orders: &[Vec<usize>], solver: &Solver, scratch: &Path) -> Result<usize> {
    std::fs::create_dir_all(scratch).map_err(|problem| Error(format!("{}: {problem}", scratch.display())))?;
    let workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1).min(orders.len()).max(1);
    let next = std::sync::Mutex::new(0usize);
    let outcome = std::sync::Mutex::new(Ok(0usize));
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let number = {
                    let mut next = next.lock().expect("queue");
                    *next += 1;
                    *next - 1
                };
                if number >= orders.len() || outcome.lock().expect("outcome").is_err() {
                    break;
                }
                let path = scratch.join(format!("route_w{sites}_{number}.smt2"));
                let result = routing_model(problem, sites, &orders[number], false)
                    .and_then(|routing| solver.solve(&routing.model, &path, CELL_BUDGET, &[]))
                    .and_then(|answer| answer.decided(CELL_BUDGET));
                let _ = std::fs::remove_file(&path);
                let mut outcome = outcome.lock().expect("outcome");
                match (result, outcome.as_mut()) {
                    (Ok(solution), Ok(count)) => *count += usize::from(solution.status == Status::Sat),
                    (Err(problem), Ok(_)) => *outcome = Err(problem),
                    _ => {}
                }
            });
        }
    });
    outcome.into_inner().expect("outcome")
}

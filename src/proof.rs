use crate::place::{placement_model, Problem};
use crate::route::routing_model;
use crate::smt::{Solution, Solver, Status};
use crate::{error, Error, Result};
use serde_json::{json, Value};
use std::path::{Path, PathBuf};

/// Total z3 resource count one cell may spend on its width search.
pub const CELL_BUDGET: u64 = 400_000_000;
/// Sites above the lower bound after which the search gives up.
pub const SEARCH_SPAN: i64 = 12;

#[derive(Debug, Clone)]
pub struct Record {
    pub stage: &'static str,
    pub sites: i64,
    pub solution: Solution,
}

impl Record {
    fn json(&self) -> Value {
        json!({
            "stage": self.stage,
            "sites": self.sites,
            "file": self.solution.path.file_name().map(|name| name.to_string_lossy().to_string()),
            "sha256": self.solution.sha256,
            "status": self.solution.status.name(),
            "resources": self.solution.resources,
        })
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
    pub spent: u64,
    pub records: Vec<Record>,
}

impl<'a> Search<'a> {
    pub fn new(problem: &'a Problem, solver: &'a Solver, folder: &Path) -> Result<Search<'a>> {
        std::fs::create_dir_all(folder).map_err(|problem| Error(format!("{}: {problem}", folder.display())))?;
        Ok(Search { problem, solver, folder: folder.to_path_buf(), spent: 0, records: Vec::new() })
    }

    pub fn run(&mut self, model: &crate::smt::Model, stage: &'static str, sites: i64, serial: usize) -> Result<Solution> {
        let left = CELL_BUDGET.saturating_sub(self.spent);
        if left == 0 {
            return error(format!(
                "{}: the resource budget of {CELL_BUDGET} ran out at {sites} sites; the combined model that would decide is not built",
                self.problem.cell.name
            ));
        }
        let path = self.folder.join(format!("{stage}_w{sites}_{serial}.smt2"));
        let solution = self.solver.solve(model, &path, left)?;
        self.spent += solution.resources;
        self.records.push(Record { stage, sites, solution: solution.clone() });
        Ok(solution)
    }

    /// Steps 1 and 2 of the width proof at one width: relax, route each order, block the unroutable.
    pub fn decide(&mut self, sites: i64) -> Result<Verdict> {
        let mut blocked: Vec<Vec<usize>> = Vec::new();
        loop {
            let placement = placement_model(self.problem, sites, &blocked);
            let relaxed = self.run(&placement.model, "place", sites, blocked.len())?;
            if relaxed.status == Status::Unsat {
                return Ok(Verdict::Impossible);
            }
            let order: Vec<usize> = placement.slots.iter().map(|slot| relaxed.value(slot).map(|value| value as usize)).collect::<Result<_>>()?;
            let routing = routing_model(self.problem, sites, &order, false);
            let routed = self.run(&routing.model, "route", sites, blocked.len())?;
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

pub fn record_json(cell: &str, found: &Found, drawing: &Record, site: i64, spent: u64) -> Value {
    json!({
        "cell": cell,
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
        "budget": CELL_BUDGET,
        "resources": spent,
    })
}

// PROOF RECORD CHECK
// A record holds a width only with a routed order at W and a decided unsat at W - 1.
pub fn check_record(text: &str) -> Result<i64> {
    let record: Value = serde_json::from_str(text).map_err(|problem| Error(format!("unreadable proof record: {problem}")))?;
    let cell = record.get("cell").and_then(Value::as_str).ok_or_else(|| Error("proof record without a cell".into()))?;
    let sites = record.get("sites").and_then(Value::as_i64).ok_or_else(|| Error(format!("{cell}: no width")))?;
    let part = |key: &str| record.get(key).ok_or_else(|| Error(format!("{cell}: no '{key}' section")));
    let models = |section: &Value, key: &str| -> Result<Vec<Value>> {
        let list = section.get("models").and_then(Value::as_array).ok_or_else(|| Error(format!("{cell}: '{key}' lists no models")))?;
        if list.is_empty() {
            return error(format!("{cell}: '{key}' was never solved"));
        }
        for model in list {
            let status = model.get("status").and_then(Value::as_str).unwrap_or("");
            if status != "sat" && status != "unsat" {
                return error(format!("{cell}: a model of '{key}' has status '{status}'"));
            }
            if model.get("sha256").and_then(Value::as_str).map_or(true, |hash| hash.len() != 64) {
                return error(format!("{cell}: a model of '{key}' has no SHA-256"));
            }
            if model.get("resources").and_then(Value::as_u64).is_none() {
                return error(format!("{cell}: a model of '{key}' has no resource count"));
            }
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
    Ok(sites)
}

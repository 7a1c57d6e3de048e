use crate::netlist::Row;
use crate::place::{placement_model, Problem};
use crate::route::{drawing_model, routing_model, Routing};
use crate::smt::Model;
use crate::solver::{model_text, sha256_of, write_model, Answer, Engine, Solution, Solver, Status};
use crate::{error, Error, Result};
use serde_json::{json, Value};
use std::path::{Path, PathBuf};

/// No solve is started with less than this left of its budget.
pub const SOLVE_MINIMUM: u64 = 10_000;
/// Sites above the lower bound after which the search gives up.
pub const SEARCH_SPAN: i64 = 12;
/// Cells of up to this many devices after folding also have every order refuted at W - 1.
pub const ENUMERATED_DEVICES: usize = 6;
/// z3 limit of each enumerated order's routing; an order of staggered_pmos takes more than 100 M.
pub const ENUMERATION_LIMIT: u64 = 300_000_000;
/// CP-SAT limit of an enumerated order that z3 leaves undecided.
pub const ENUMERATION_LIMIT_CP_SAT: u64 = 20_000_000;
/// The solver of each model kind, chosen by measurement (reports/cells.md).
pub const RELAXATION_ENGINE: Engine = Engine::CpSat;
pub const ROUTING_ENGINE: Engine = Engine::Z3;
pub const COMBINED_ENGINE: Engine = Engine::CpSat;
/// Proposals routed at one width while finding.
pub const FIND_ORDERS: usize = 3;
/// Orders refuted at one width, finding's included, after which the cut loop hands the width to
/// the combined model (doc/width_proof.rst, "Hand-over").
pub const CUT_ORDERS: usize = 3;

/// Cells or orders solved at once: FLATCH_JOBS, or one a core.
pub fn workers() -> usize {
    let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    std::env::var("FLATCH_JOBS").ok().and_then(|text| text.parse::<usize>().ok()).filter(|&count| count > 0).unwrap_or(cores)
}

// BUDGETS
// Each phase of a cell has a budget in each solver's own unit, since z3's resource count and
// CP-SAT's deterministic time cannot be added.

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Phase {
    Find,
    Cuts,
    Combined,
    Drawing,
}

impl Phase {
    pub fn key(self) -> &'static str {
        match self {
            Phase::Find => "find",
            Phase::Cuts => "cuts",
            Phase::Combined => "combined",
            Phase::Drawing => "drawing",
        }
    }

    pub fn all() -> [Phase; 4] {
        [Phase::Find, Phase::Cuts, Phase::Combined, Phase::Drawing]
    }
}

/// Budget key of the per-order limits of finding, one a solver.
pub const ORDER_KEY: &str = "order";

/// A part of the budget as `--budget` names it: a phase in one solver, or finding's per-order limit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    Phase(Phase, Engine),
    Order(Engine),
}

impl Part {
    pub fn key(self) -> String {
        match self {
            Part::Phase(phase, engine) => format!("{}:{}", phase.key(), engine.name()),
            Part::Order(engine) => format!("{ORDER_KEY}:{}", engine.name()),
        }
    }

    pub fn engine(self) -> Engine {
        match self {
            Part::Phase(_, engine) | Part::Order(engine) => engine,
        }
    }

    /// The phase whose count the part is spent from; a per-order limit is spent from finding's.
    pub fn phase(self) -> Phase {
        match self {
            Part::Phase(phase, _) => phase,
            Part::Order(_) => Phase::Find,
        }
    }
}

/// The last solve that a limit stopped.
#[derive(Debug, Clone)]
pub struct RunOut {
    pub part: Part,
    pub sites: i64,
    pub model: PathBuf,
}

/// Units spent by one solve, with the width it was made at.
#[derive(Debug, Clone, Copy)]
pub struct Spend {
    pub phase: Phase,
    pub engine: Engine,
    pub sites: i64,
    pub count: u64,
    pub begun: bool, // false where less than SOLVE_MINIMUM was left
}

#[derive(Debug, Clone, PartialEq)]
pub struct Budget {
    limits: Vec<(Phase, Engine, u64)>,
    per_order: Vec<(Engine, u64)>, // one proposal's relaxation and routing while finding
}

impl Default for Budget {
    fn default() -> Budget {
        Budget {
            limits: vec![
                (Phase::Find, Engine::Z3, 1_200_000_000),
                (Phase::Find, Engine::CpSat, 100_000_000),
                (Phase::Cuts, Engine::Z3, 300_000_000),
                (Phase::Cuts, Engine::CpSat, 100_000_000),
                (Phase::Combined, Engine::CpSat, 60_000_000),
                (Phase::Drawing, Engine::Z3, 100_000_000),
            ],
            per_order: vec![(Engine::Z3, 200_000_000), (Engine::CpSat, 20_000_000)],
        }
    }
}

impl Budget {
    pub fn limit(&self, phase: Phase, engine: Engine) -> u64 {
        self.limits.iter().find(|(p, e, _)| *p == phase && *e == engine).map_or(0, |(_, _, limit)| *limit)
    }

    pub fn per_order(&self, engine: Engine) -> u64 {
        self.per_order.iter().find(|(e, _)| *e == engine).map_or(0, |(_, limit)| *limit)
    }

    pub fn of(&self, part: Part) -> u64 {
        match part {
            Part::Phase(phase, engine) => self.limit(phase, engine),
            Part::Order(engine) => self.per_order(engine),
        }
    }

    /// Sets one part from PHASE:SOLVER=COUNT, for example cuts:z3=1000, or a per-order limit of
    /// finding from order:SOLVER=COUNT.
    pub fn set(&mut self, text: &str) -> Result<()> {
        let wrong = || Error(format!("--budget {text}: expected PHASE:SOLVER=COUNT with PHASE find, cuts, combined, drawing or {ORDER_KEY} and SOLVER z3 or cp-sat"));
        let (part, count) = text.split_once('=').ok_or_else(wrong)?;
        let count: u64 = count.parse().map_err(|_| wrong())?;
        let (phase, engine) = part.split_once(':').ok_or_else(wrong)?;
        let engine = [Engine::Z3, Engine::CpSat].into_iter().find(|candidate| candidate.name() == engine).ok_or_else(wrong)?;
        if phase == ORDER_KEY {
            self.per_order.retain(|(e, _)| *e != engine);
            self.per_order.push((engine, count));
            return Ok(());
        }
        let phase = Phase::all().into_iter().find(|candidate| candidate.key() == phase).ok_or_else(wrong)?;
        if phase == Phase::Combined && engine != COMBINED_ENGINE {
            return error(format!("--budget {text}: the combined model runs on {} only", COMBINED_ENGINE.name()));
        }
        self.limits.retain(|(p, e, _)| !(*p == phase && *e == engine));
        self.limits.push((phase, engine, count));
        Ok(())
    }

    pub fn json(&self) -> Value {
        let mut table = serde_json::Map::new();
        for (phase, engine, limit) in &self.limits {
            table.insert(Part::Phase(*phase, *engine).key(), json!(limit));
        }
        for (engine, limit) in &self.per_order {
            table.insert(Part::Order(*engine).key(), json!(limit));
        }
        Value::Object(table)
    }
}

#[derive(Debug, Clone)]
pub struct Record {
    pub stage: &'static str, // place, route, combined or draw
    pub sites: i64,
    pub solution: Solution,
    pub cuts: usize,              // relaxation: the cuts it holds
    pub assumptions: Vec<String>, // route: the order's literals
    pub phase: Phase,
    pub serial: usize, // place in the search's ledger of solves
    pub limit: u64,    // units the solve was given
}

/// A solve that a limit stopped, or that was not begun because less than SOLVE_MINIMUM was left.
#[derive(Debug, Clone)]
pub struct Out {
    pub stage: &'static str,
    pub sites: i64,
    pub phase: Phase,
    pub path: PathBuf,
    pub sha256: String,
    pub engine: Engine,
    pub assumptions: Vec<String>,
    pub cuts: usize,
    pub serial: usize,
    pub limit: u64,
    pub count: u64,
}

impl Out {
    fn json(&self) -> Value {
        let mut entry = json!({
            "stage": self.stage,
            "sites": self.sites,
            "phase": self.phase.key(),
            "file": self.path.file_name().map(|name| name.to_string_lossy().to_string()),
            "sha256": self.sha256,
            "engine": self.engine.name(),
            "status": "run-out",
            "count": self.count,
            "serial": self.serial,
            "limit": self.limit,
        });
        match self.stage {
            "place" => entry["cuts"] = json!(self.cuts),
            "route" => entry["assumptions"] = json!(self.assumptions),
            _ => {}
        }
        entry
    }
}

impl Record {
    fn json(&self) -> Value {
        let mut entry = json!({
            "stage": self.stage,
            "sites": self.sites,
            "phase": self.phase.key(),
            "file": self.solution.path.file_name().map(|name| name.to_string_lossy().to_string()),
            "sha256": self.solution.sha256,
            "engine": self.solution.engine.name(),
            "status": self.solution.status.name(),
            "count": self.solution.resources,
            "serial": self.serial,
            "limit": self.limit,
        });
        if let Some(optimal) = self.solution.optimal {
            entry["optimal"] = json!(optimal);
        }
        match self.stage {
            "place" => entry["cuts"] = json!(self.cuts),
            "route" => {
                entry["assumptions"] = json!(self.assumptions);
                if self.solution.status == Status::Unsat {
                    entry["core"] = json!(self.solution.core);
                }
            }
            _ => {}
        }
        entry
    }
}

/// Where a width stands.
#[derive(Debug, Clone)]
pub enum State {
    Open,                          // passed over, or the cut loop not yet closed
    Impossible,                    // decided unsat
    Routed(Vec<usize>, Solution),  // an order and its routing
    Undecided,                     // the combined model ran out
}

/// How one site narrower was decided.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Closing {
    Relaxation,
    Cuts,
    Combined,
    Undecided,
}

impl Closing {
    pub fn name(self) -> &'static str {
        match self {
            Closing::Relaxation => "relaxation",
            Closing::Cuts => "cuts",
            Closing::Combined => "combined",
            Closing::Undecided => "undecided",
        }
    }
}

/// What the search did at one width.
#[derive(Debug, Clone)]
pub struct Width {
    pub sites: i64,
    pub records: Vec<Record>,
    pub cuts: Vec<Vec<String>>,
    pub state: State,
    pub budget_out: Option<(&'static str, Engine, u64)>, // where the cut loop ran out, and its count
    pub handed_over: bool,                               // the cut loop stopped at CUT_ORDERS refuted orders
    pub combined_out: Option<u64>,                       // the combined model's run-out, and its count
    pub passed_over: Option<Passed>,                     // why finding left the width open
    pub outs: Vec<Out>,                                  // solves that ran out, in the order made
}

/// Why finding passed a width over.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Passed {
    Refuted,       // FIND_ORDERS proposals refuted
    Limit(Engine), // a per-order limit reached
}

impl Width {
    fn new(sites: i64) -> Width {
        Width { sites, records: Vec::new(), cuts: Vec::new(), state: State::Open, budget_out: None, handed_over: false, combined_out: None, passed_over: None, outs: Vec::new() }
    }

    pub fn closing(&self) -> Closing {
        match (&self.state, self.records.last()) {
            (State::Undecided, _) => Closing::Undecided,
            (_, Some(record)) if record.stage == "combined" => Closing::Combined,
            _ if self.cuts.is_empty() => Closing::Relaxation,
            _ => Closing::Cuts,
        }
    }
}

pub struct Search<'a> {
    pub problem: &'a Problem,
    pub solver: &'a Solver,
    pub folder: PathBuf,
    pub budget: Budget,
    pub reduced: bool,
    pub relaxation_engine: Engine,
    pub routing_engine: Engine,
    pub spent: Vec<Spend>,
    pub seconds: Vec<(Phase, Engine, f64)>,
    pub widths: Vec<Width>,
    pub last_out: Option<RunOut>,
    written: Vec<PathBuf>, // routing models on file
}

enum Outcome {
    Decided(Solution),
    Out,    // the phase's budget spent
    Capped, // the per-order limit reached, with the budget left
}

/// One solve's outcome with its place in the ledger and the units it was given.
struct Solved {
    outcome: Outcome,
    serial: usize,
    limit: u64,
}

/// How a loop of proposals ended.
enum Ended {
    Impossible,
    Routed(Vec<usize>, Solution),
    Proposals, // finding's proposals used up
    Out(Engine),
    BudgetOut(Engine), // finding's own budget spent
    HandOver,          // CUT_ORDERS orders refuted at the width
    CombinedOut,       // after an empty core
}

impl<'a> Search<'a> {
    pub fn new(problem: &'a Problem, solver: &'a Solver, folder: &Path, budget: Budget) -> Result<Search<'a>> {
        std::fs::create_dir_all(folder).map_err(|problem| Error(format!("{}: {problem}", folder.display())))?;
        Ok(Search {
            problem,
            solver,
            folder: folder.to_path_buf(),
            budget,
            reduced: true,
            relaxation_engine: RELAXATION_ENGINE,
            routing_engine: ROUTING_ENGINE,
            spent: Vec::new(),
            seconds: Vec::new(),
            widths: Vec::new(),
            last_out: None,
            written: Vec::new(),
        })
    }

    pub fn spent(&self, phase: Phase, engine: Engine) -> u64 {
        self.spent.iter().filter(|spend| spend.phase == phase && spend.engine == engine).map(|spend| spend.count).sum()
    }

    pub fn spent_at(&self, phase: Phase, engine: Engine, sites: i64) -> u64 {
        self.spent.iter().filter(|spend| spend.phase == phase && spend.engine == engine && spend.sites == sites).map(|spend| spend.count).sum()
    }

    fn left(&self, phase: Phase, engine: Engine) -> u64 {
        self.budget.limit(phase, engine).saturating_sub(self.spent(phase, engine))
    }

    pub fn width(&self, sites: i64) -> Option<&Width> {
        self.widths.iter().find(|width| width.sites == sites)
    }

    fn width_mut(&mut self, sites: i64) -> &mut Width {
        if self.width(sites).is_none() {
            self.widths.push(Width::new(sites));
        }
        self.widths.iter_mut().find(|width| width.sites == sites).expect("just added")
    }

    pub fn file(&self, stage: &str, sites: i64, serial: usize, engine: Engine) -> PathBuf {
        self.folder.join(format!("{stage}_w{sites}_{serial}.{}", engine.extension()))
    }

    /// One solve of a written model at a width under what is left of its phase's budget, or less.
    /// A solve that runs out or is not begun stays with its width, drawing's excepted.
    #[allow(clippy::too_many_arguments)]
    fn solve(&mut self, stage: &'static str, phase: Phase, sites: i64, path: &Path, assumptions: &[String], cuts: usize, cap: Option<u64>, plain: bool) -> Result<Solved> {
        let engine = Engine::of(path)?;
        let budget_left = self.left(phase, engine);
        let (left, out, part) = match cap {
            Some(cap) if cap < budget_left => (cap, Outcome::Capped, Part::Order(engine)),
            _ => (budget_left, Outcome::Out, Part::Phase(phase, engine)),
        };
        let serial = self.spent.len();
        let begun = left >= SOLVE_MINIMUM;
        let (outcome, count) = if begun {
            let started = std::time::Instant::now();
            let answer = if plain { self.solver.check_file(path, left, assumptions)? } else { self.solver.solve_file(path, left, assumptions)? };
            self.seconds.push((phase, engine, started.elapsed().as_secs_f64()));
            match answer {
                Answer::Decided(solution) => {
                    let count = solution.resources;
                    (Outcome::Decided(solution), count)
                }
                Answer::RunOut { resources, .. } => (out, resources),
            }
        } else {
            (out, 0)
        };
        self.spent.push(Spend { phase, engine, sites, count, begun });
        if !matches!(outcome, Outcome::Decided(_)) {
            self.last_out = Some(RunOut { part, sites, model: path.to_path_buf() });
            if phase != Phase::Drawing {
                let sha256 = sha256_of(path)?;
                let assumptions = assumptions.to_vec();
                self.width_mut(sites).outs.push(Out { stage, sites, phase, path: path.to_path_buf(), sha256, engine, assumptions, cuts, serial, limit: left, count });
            }
        }
        Ok(Solved { outcome, serial, limit: left })
    }

    /// The routing model at a width in one solver's file, written the first time it is needed.
    fn routing_file(&mut self, sites: i64, engine: Engine, routing: &Routing) -> Result<PathBuf> {
        let path = self.file("route", sites, 0, engine);
        if !self.written.contains(&path) {
            write_model(&routing.model, &path)?;
            self.written.push(path.clone());
        }
        Ok(path)
    }

    /// The combined model: the routing model with nothing assumed, on CP-SAT.
    fn combined(&mut self, sites: i64, routing: &Routing) -> Result<Option<Solution>> {
        let path = self.routing_file(sites, COMBINED_ENGINE, routing)?;
        let solved = self.solve("combined", Phase::Combined, sites, &path, &[], 0, None, true)?;
        match solved.outcome {
            Outcome::Decided(solution) => {
                let record = Record { stage: "combined", sites, solution: solution.clone(), cuts: 0, assumptions: Vec::new(), phase: Phase::Combined, serial: solved.serial, limit: solved.limit };
                self.width_mut(sites).records.push(record);
                Ok(Some(solution))
            }
            Outcome::Out | Outcome::Capped => {
                let count = self.spent(Phase::Combined, COMBINED_ENGINE);
                self.width_mut(sites).combined_out = Some(count);
                Ok(None)
            }
        }
    }

    /// Relax, route each proposed order under its literals, cut by each core. Finding routes at
    /// most FIND_ORDERS proposals, each under the per-order limit; the cut loop routes until an
    /// order routes, none is left or its budget runs out. The cuts stay with the width, so the
    /// cut loop goes on from where finding left it.
    fn propose(&mut self, sites: i64, phase: Phase, routing: &Routing) -> Result<Ended> {
        let route_file = self.routing_file(sites, self.routing_engine, routing)?;
        let cap = |engine: Engine| (phase == Phase::Find).then_some(self.budget.per_order(engine));
        let (relaxation_cap, routing_cap) = (cap(self.relaxation_engine), cap(self.routing_engine));

        // Only finding's own budget ends the search; a per-order limit passes the width over.
        let ended_by = |outcome: &Outcome, engine: Engine| match outcome {
            Outcome::Out if phase == Phase::Find => Ended::BudgetOut(engine),
            _ => Ended::Out(engine),
        };
        let mut routed_orders = 0;
        loop {
            if phase == Phase::Find && routed_orders == FIND_ORDERS {
                return Ok(Ended::Proposals);
            }
            let cuts = self.width_mut(sites).cuts.clone();
            if phase == Phase::Cuts && cuts.len() >= CUT_ORDERS {
                return Ok(Ended::HandOver);
            }
            let placement = placement_model(self.problem, sites, &cuts, self.reduced);
            let place_file = self.file("place", sites, cuts.len(), self.relaxation_engine);
            write_model(&placement.model, &place_file)?;

            // A relaxation that finding solved with the same cuts is not solved again.
            let solved = self.width_mut(sites).records.last().filter(|record| record.stage == "place" && record.cuts == cuts.len()).map(|record| record.solution.clone());
            let relaxed = match solved {
                Some(solution) => solution,
                None => {
                    let solved = self.solve("place", phase, sites, &place_file, &[], cuts.len(), relaxation_cap, false)?;
                    match solved.outcome {
                        Outcome::Decided(solution) => {
                            let record = Record { stage: "place", sites, solution: solution.clone(), cuts: cuts.len(), assumptions: Vec::new(), phase, serial: solved.serial, limit: solved.limit };
                            self.width_mut(sites).records.push(record);
                            solution
                        }
                        outcome => return Ok(ended_by(&outcome, self.relaxation_engine)),
                    }
                }
            };
            if relaxed.status == Status::Unsat {
                return Ok(Ended::Impossible);
            }
            let order = placement.layout.order(&relaxed)?;
            let literals = routing.layout.literals(&order);
            routed_orders += 1;
            // Finding takes an unroutable order's literals as its core, with no deletion checks,
            // because those checks took the whole per-order limit on a 12-device latch.
            let solved = self.solve("route", phase, sites, &route_file, &literals, cuts.len(), routing_cap, phase == Phase::Find)?;
            let routed = match solved.outcome {
                Outcome::Decided(solution) => solution,
                outcome => return Ok(ended_by(&outcome, self.routing_engine)),
            };
            let empty = routed.status == Status::Unsat && routed.core.is_empty() && !literals.is_empty();
            let record = Record { stage: "route", sites, solution: routed.clone(), cuts: 0, assumptions: literals, phase, serial: solved.serial, limit: solved.limit };
            self.width_mut(sites).records.push(record);
            if routed.status == Status::Sat {
                return Ok(Ended::Routed(order, routed));
            }

            // EMPTY CORE
            // A core of nothing says that no order routes, which only a solve with nothing assumed
            // may show. That solve is the combined model, so it stands as the width's verdict.
            if empty {
                return match self.combined(sites, routing)? {
                    Some(plain) if plain.status == Status::Unsat => Ok(Ended::Impossible),
                    Some(_) => error(format!(
                        "{}: the solver gave an empty core for an order at {sites} sites, but the model with nothing assumed is sat",
                        route_file.display()
                    )),
                    None => Ok(Ended::CombinedOut),
                };
            }
            self.width_mut(sites).cuts.push(routed.core.clone());
        }
    }

    /// Finding: the relaxation's best-ranked orders at one width, each routed under the
    /// per-order limit. A width with no routed proposal is passed over undecided.
    /// Finding's own budget spent fails the cell, because every later width would be passed over.
    pub fn find(&mut self, sites: i64) -> Result<Option<(Vec<usize>, Solution)>> {
        let routing = routing_model(self.problem, sites, self.reduced);
        match self.propose(sites, Phase::Find, &routing)? {
            Ended::Impossible => {
                self.width_mut(sites).state = State::Impossible;
                Ok(None)
            }
            Ended::Routed(order, solution) => {
                self.width_mut(sites).state = State::Routed(order.clone(), solution.clone());
                Ok(Some((order, solution)))
            }
            Ended::BudgetOut(engine) => Err(crate::messages::finding_out(self, sites, engine)),
            Ended::Proposals => {
                self.width_mut(sites).passed_over = Some(Passed::Refuted);
                Ok(None)
            }
            Ended::Out(engine) => {
                self.width_mut(sites).passed_over = Some(Passed::Limit(engine));
                Ok(None)
            }
            Ended::HandOver | Ended::CombinedOut => Ok(None),
        }
    }

    /// Proving: the relaxation and the cut loop, and the combined model once the loop hands over.
    pub fn prove(&mut self, sites: i64) -> Result<State> {
        if let State::Impossible | State::Routed(..) | State::Undecided = self.width_mut(sites).state {
            return Ok(self.width_mut(sites).state.clone());
        }
        let routing = routing_model(self.problem, sites, self.reduced);
        let state = match self.propose(sites, Phase::Cuts, &routing)? {
            Ended::Impossible => State::Impossible,
            Ended::Routed(order, solution) => State::Routed(order, solution),
            Ended::Proposals | Ended::BudgetOut(_) => unreachable!("the cut loop has no proposal limit and no per-order limit"),
            Ended::CombinedOut => State::Undecided,
            Ended::Out(engine) => {
                let count = self.spent(Phase::Cuts, engine);
                self.width_mut(sites).budget_out = Some(("cuts", engine, count));
                self.decide_combined(sites, &routing)?
            }
            Ended::HandOver => {
                self.width_mut(sites).handed_over = true;
                self.decide_combined(sites, &routing)?
            }
        };
        self.width_mut(sites).state = state.clone();
        Ok(state)
    }

    /// The width as the combined model leaves it.
    fn decide_combined(&mut self, sites: i64, routing: &Routing) -> Result<State> {
        Ok(match self.combined(sites, routing)? {
            None => State::Undecided,
            Some(solution) if solution.status == Status::Unsat => State::Impossible,
            Some(solution) => State::Routed(routing.layout.order(&solution)?, solution),
        })
    }

    /// The drawing solve: the routed order with its routing's topology and the drawing objectives.
    /// The order is first routed again without a second trunk on any net, and where that routes,
    /// its topology is drawn, so Metal2 appears only where the cell needs it. Both solves only
    /// improve a layout that already routes, so a run-out in either draws what routed before it.
    pub fn draw(&mut self, sites: i64, order: &[usize], routed: &Solution) -> Result<Finish> {
        let routing = routing_model(self.problem, sites, self.reduced);
        let route_file = self.routing_file(sites, self.routing_engine, &routing)?;
        let mut literals = routing.layout.literals(order);
        literals.extend(routing.shapes.iter().filter(|shape| matches!(shape.kind, crate::route::Kind::Trunk { index, .. } if index > 0)).map(|shape| crate::smt::not(&shape.present)));
        let rerouted = self.solve("route", Phase::Drawing, sites, &route_file, &literals, 0, None, true)?;
        let reroute_solve = Ledger { path: route_file.clone(), serial: rerouted.serial, limit: rerouted.limit, count: self.spent[rerouted.serial].count, assumptions: literals.clone() };
        let (plain, reroute) = match rerouted.outcome {
            Outcome::Decided(solution) if solution.status == Status::Sat => (Some(solution), "sat"),
            Outcome::Decided(_) => (None, "unsat"),
            Outcome::Out | Outcome::Capped => (None, "run-out"),
        };
        let (start, start_drawn) = match plain {
            Some(solution) => (solution, Drawn::Rerouted),
            None => (routed.clone(), Drawn::Routed),
        };

        // The drawing model shares every name with the routing model, so a run-out draws its
        // starting solution through the same shapes.
        let routing = drawing_model(self.problem, routing, order, &start)?;
        let path = self.file("draw", sites, 0, Engine::Z3);
        write_model(&routing.model, &path)?;
        let sha256 = sha256_of(&path)?;
        let drawn_solve = self.solve("draw", Phase::Drawing, sites, &path, &[], 0, None, false)?;
        let (serial, limit) = (drawn_solve.serial, drawn_solve.limit);
        let (solution, drawn, status) = match drawn_solve.outcome {
            Outcome::Decided(solution) if solution.status == Status::Sat => (solution, Drawn::Objective, "sat"),
            Outcome::Decided(_) => return error(format!("{}: the drawing solve is unsat for a routed order", path.display())),
            Outcome::Out | Outcome::Capped => (start, start_drawn, "run-out"),
        };
        let count = self.spent[serial].count;
        let record = DrawingRecord { sites, path, sha256, status, count, reroute, drawn, serial, limit, reroute_solve };
        Ok(Finish { routing, solution, record })
    }
}

/// Which solution a cell is drawn from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drawn {
    Objective, // the drawing solve's
    Rerouted,  // the re-route without second trunks, as it stands
    Routed,    // the search's routed order, as it stands
}

impl Drawn {
    pub fn name(self) -> &'static str {
        match self {
            Drawn::Objective => "objective",
            Drawn::Rerouted => "re-route",
            Drawn::Routed => "routed",
        }
    }
}

/// The drawing solve as the proof record gives it.
#[derive(Debug, Clone)]
pub struct DrawingRecord {
    pub sites: i64,
    pub path: PathBuf,
    pub sha256: String,
    pub status: &'static str,  // sat or run-out
    pub count: u64,
    pub reroute: &'static str, // sat, unsat or run-out
    pub drawn: Drawn,
    pub serial: usize,
    pub limit: u64,
    pub reroute_solve: Ledger,
}

/// Where a solve stands in the search's ledger, the units it was given and spent, and what it assumed.
#[derive(Debug, Clone)]
pub struct Ledger {
    pub path: PathBuf,
    pub serial: usize,
    pub limit: u64,
    pub count: u64,
    pub assumptions: Vec<String>,
}

impl DrawingRecord {
    fn json(&self) -> Value {
        json!({
            "stage": "draw",
            "sites": self.sites,
            "file": self.path.file_name().map(|name| name.to_string_lossy().to_string()),
            "sha256": self.sha256,
            "engine": Engine::Z3.name(),
            "status": self.status,
            "count": self.count,
            "reroute": self.reroute,
            "drawn": self.drawn.name(),
            "serial": self.serial,
            "limit": self.limit,
            "reroute_solve": {
                "serial": self.reroute_solve.serial,
                "limit": self.reroute_solve.limit,
                "count": self.reroute_solve.count,
                "assumptions": self.reroute_solve.assumptions,
                "file": self.reroute_solve.path.file_name().map(|name| name.to_string_lossy().to_string()),
            },
        })
    }
}

/// What the drawing is made from.
pub struct Finish {
    pub routing: crate::route::Routing,
    pub solution: Solution,
    pub record: DrawingRecord,
}

pub struct Found {
    pub sites: i64,
    pub order: Vec<usize>,
    pub routed: Solution,
    pub lower_bound: i64,
    pub narrower: Option<Width>, // none for a drawing without a proof
    pub at_width: Width,
}

impl Found {
    pub fn undecided(&self) -> bool {
        self.narrower.as_ref().is_some_and(|width| matches!(width.state, State::Undecided))
    }
}

/// Finding: the width rises from the lower bound to the first one at which a proposal routes.
pub fn first_routed(search: &mut Search) -> Result<(i64, Vec<usize>, Solution)> {
    let lower_bound = search.problem.lower_bound_sites();
    for sites in lower_bound..=lower_bound + SEARCH_SPAN {
        if let Some((order, routed)) = search.find(sites)? {
            return Ok((sites, order, routed));
        }
    }
    Err(crate::messages::nothing_routed(search, lower_bound, lower_bound + SEARCH_SPAN))
}

/// Finds a routed width W, then proves W - 1; a routable order at W - 1 steps the search down.
/// An undecided W - 1 comes back as such, and the caller decides whether it may be drawn.
pub fn width_search(search: &mut Search) -> Result<Found> {
    let lower_bound = search.problem.lower_bound_sites();
    let (mut sites, mut order, mut routed) = first_routed(search)?;
    loop {
        match search.prove(sites - 1)? {
            State::Routed(narrower_order, narrower_routed) => {
                if sites - 1 < lower_bound {
                    return error(format!("{}: routable at {} sites, below the lower bound", search.problem.cell.name, sites - 1));
                }
                sites -= 1;
                order = narrower_order;
                routed = narrower_routed;
            }
            State::Impossible | State::Undecided => {
                let narrower = search.width(sites - 1).cloned();
                let at_width = search.width(sites).cloned().expect("a routed width");
                return Ok(Found { sites, order, routed, lower_bound, narrower, at_width });
            }
            State::Open => unreachable!("prove leaves no width open"),
        }
    }
}

/// Finding alone, for a drawing that needs no proof.
pub fn width_found(search: &mut Search) -> Result<Found> {
    let lower_bound = search.problem.lower_bound_sites();
    let (sites, order, routed) = first_routed(search)?;
    let at_width = search.width(sites).cloned().expect("a routed width");
    Ok(Found { sites, order, routed, lower_bound, narrower: None, at_width })
}

/// Cells named by a `todo:proof:CELL` row of a pending list.
pub fn proof_rows(text: &str) -> Vec<String> {
    text.lines().filter_map(|line| line.split_whitespace().next()?.strip_prefix("todo:proof:")).map(str::to_string).collect()
}

pub struct Source<'a> {
    pub cell: &'a str,
    pub schematic: &'a Path,
    pub folder: &'a str,
}

fn width_json(width: &Width, status: &str) -> Value {
    let mut models: Vec<(usize, Value)> = width.records.iter().map(|record| (record.serial, record.json())).collect();
    models.extend(width.outs.iter().map(|out| (out.serial, out.json())));
    models.sort_by_key(|(serial, _)| *serial);
    let mut entry = json!({
        "sites": width.sites,
        "status": status,
        "models": models.into_iter().map(|(_, model)| model).collect::<Vec<_>>(),
    });
    if let Some((stage, engine, count)) = width.budget_out {
        entry["budget_out"] = json!({"phase": stage, "engine": engine.name(), "count": count});
    }
    if width.handed_over {
        entry["handed_over"] = json!({"refuted": width.cuts.len()});
    }
    if let Some(count) = width.combined_out {
        entry["combined_out"] = json!({"engine": COMBINED_ENGINE.name(), "count": count});
    }
    entry
}

pub fn record_json(source: &Source, found: &Found, drawing: &DrawingRecord, site: i64, search: &Search) -> Result<Value> {
    let narrower = found.narrower.as_ref().ok_or_else(|| Error(format!("{}: no proof one site narrower to record", source.cell)))?;
    let mut spent = serde_json::Map::new();
    for phase in Phase::all() {
        for engine in [Engine::Z3, Engine::CpSat] {
            let count = search.spent(phase, engine);
            if count > 0 {
                spent.insert(Part::Phase(phase, engine).key(), json!(count));
            }
        }
    }
    // Every other width the search solved at, in the order first visited.
    let elsewhere: Vec<Value> = search
        .widths
        .iter()
        .filter(|width| width.sites != found.sites && width.sites != narrower.sites)
        .filter(|width| !width.records.is_empty() || !width.outs.is_empty())
        .map(|width| {
            let status = match width.state {
                State::Impossible => "unsat",
                State::Routed(..) => "sat",
                State::Undecided => "undecided",
                State::Open => "open",
            };
            width_json(width, status)
        })
        .collect();
    Ok(json!({
        "cell": source.cell,
        "schematic": source.schematic.display().to_string(),
        "schematic_sha256": sha256_of(source.schematic)?,
        "folder": source.folder,
        "sites": found.sites,
        "width_um": found.sites as f64 * site as f64 / 1000.0,
        "lower_bound_sites": found.lower_bound,
        "order": found.order,
        "at_width": width_json(&found.at_width, "sat"),
        "one_narrower": width_json(narrower, if found.undecided() { "undecided" } else { "unsat" }),
        "elsewhere": elsewhere,
        "drawing": drawing.json(),
        "budget": search.budget.json(),
        "spent": Value::Object(spent),
    }))
}

// PROOF RECORD: FORM
// A record holds a width only with a routed order at W and a decided unsat at W - 1.

fn stage_of(model: &Value) -> &str {
    model.get("stage").and_then(Value::as_str).unwrap_or("")
}

fn status_of(model: &Value) -> &str {
    model.get("status").and_then(Value::as_str).unwrap_or("")
}

pub fn check_record(text: &str) -> Result<i64> {
    let record: Value = serde_json::from_str(text).map_err(|problem| Error(format!("unreadable proof record: {problem}")))?;
    let cell = record.get("cell").and_then(Value::as_str).ok_or_else(|| Error("proof record without a cell".into()))?;
    let sites = record.get("sites").and_then(Value::as_i64).ok_or_else(|| Error(format!("{cell}: no width")))?;
    let part = |key: &str| record.get(key).ok_or_else(|| Error(format!("{cell}: no '{key}' section")));
    let check_model = |model: &Value, key: &str| -> Result<()> {
        let status = status_of(model);
        if !["sat", "unsat", "run-out"].contains(&status) {
            return error(format!("{cell}: a model of '{key}' has status '{status}'"));
        }
        for field in ["serial", "limit"] {
            if model.get(field).and_then(Value::as_u64).is_none() {
                return error(format!("{cell}: a model of '{key}' has no {field}"));
            }
        }
        if !["place", "route", "combined", "draw"].contains(&stage_of(model)) {
            return error(format!("{cell}: a model of '{key}' has the unknown stage '{}'", stage_of(model)));
        }
        if model.get("sha256").and_then(Value::as_str).is_none_or(|hash| hash.len() != 64) {
            return error(format!("{cell}: a model of '{key}' has no SHA-256"));
        }
        let file = model.get("file").and_then(Value::as_str).ok_or_else(|| Error(format!("{cell}: a model of '{key}' names no file")))?;
        let engine = Engine::of(Path::new(file)).map_err(|problem| Error(format!("{cell}: {problem}")))?;

        // CP-SAT counts no deterministic time where its presolve decides a model.
        match (model.get("count").and_then(Value::as_u64), model.get("engine").and_then(Value::as_str)) {
            (None, _) => return error(format!("{cell}: a model of '{key}' has no count")),
            (_, None) => return error(format!("{cell}: a model of '{key}' names no solver")),
            (_, Some(named)) if named != engine.name() => return error(format!("{cell}: {file} is a model for {}, not {named}", engine.name())),
            (Some(0), _) if engine == Engine::Z3 && status != "run-out" => return error(format!("{cell}: a model of '{key}' counts nothing spent")),
            _ => {}
        }
        let phase = model.get("phase").and_then(Value::as_str).unwrap_or("");
        if !["find", "cuts", "combined"].contains(&phase) {
            return error(format!("{cell}: a model of '{key}' has the unknown phase '{phase}'"));
        }
        if stage_of(model) == "combined" && engine != COMBINED_ENGINE {
            return error(format!("{cell}: the combined model {file} is not a model for {}", COMBINED_ENGINE.name()));
        }
        if (stage_of(model) == "combined") != (phase == "combined") {
            return error(format!("{cell}: a model of '{key}' has the stage '{}' in the phase '{phase}'", stage_of(model)));
        }
        if stage_of(model) == "route" && status == "unsat" && model.get("core").and_then(Value::as_array).is_none() {
            return error(format!("{cell}: an unroutable order of '{key}' has no core"));
        }
        Ok(())
    };
    // An undecided width may have no model decided at all.
    let models = |section: &Value, key: &str, may_be_empty: bool| -> Result<Vec<Value>> {
        let list = section.get("models").and_then(Value::as_array).ok_or_else(|| Error(format!("{cell}: '{key}' lists no models")))?;
        if list.is_empty() && !may_be_empty {
            return error(format!("{cell}: '{key}' was never solved"));
        }
        for model in list {
            check_model(model, key)?;
        }
        Ok(list.clone())
    };

    for key in ["at_width", "one_narrower"] {
        let section = part(key)?;
        if let Some(over) = section.get("handed_over") {
            let refuted = section.get("models").and_then(Value::as_array).map_or(0, |list| list.iter().filter(|model| stage_of(model) == "route" && status_of(model) == "unsat").count());
            if over.get("refuted").and_then(Value::as_u64) != Some(refuted as u64) {
                return error(format!("{cell}: '{key}' records a hand-over after {} refuted orders, but lists {refuted}", over.get("refuted").unwrap_or(&Value::Null)));
            }
        }
    }

    let at = part("at_width")?;
    let at_models = models(at, "at_width", false)?;
    let last = at_models.last().expect("checked above");
    if at.get("sites").and_then(Value::as_i64) != Some(sites) || !["route", "combined"].contains(&stage_of(last)) || status_of(last) != "sat" {
        return error(format!("{cell}: no routed order at {sites} sites"));
    }

    let below = part("one_narrower")?;
    if below.get("sites").and_then(Value::as_i64) != Some(sites - 1) {
        return error(format!("{cell}: the narrower proof is not at {} sites", sites - 1));
    }
    let undecided = match below.get("status").and_then(Value::as_str) {
        Some("unsat") => false,
        Some("undecided") => true,
        _ => return error(format!("{cell}: {} sites is not recorded unsat", sites - 1)),
    };

    let below_models = models(below, "one_narrower", undecided)?;
    if undecided {
        if below.get("combined_out").and_then(|out| out.get("count")).and_then(Value::as_u64).is_none() {
            return error(format!("{cell}: {} sites is recorded undecided without a run-out of the combined model", sites - 1));
        }
        let emptied = below_models.iter().any(|model| stage_of(model) == "route" && status_of(model) == "unsat" && model.get("core").and_then(Value::as_array).is_some_and(Vec::is_empty));
        if below.get("handed_over").is_none() && below.get("budget_out").is_none() && !emptied {
            return error(format!("{cell}: {} sites is recorded undecided, but its cut loop neither handed over nor ran out", sites - 1));
        }
        if below_models.last().is_some_and(|last| ["place", "combined"].contains(&stage_of(last)) && status_of(last) == "unsat") {
            return error(format!("{cell}: {} sites is recorded undecided, but its last model is unsat", sites - 1));
        }
    } else if below.get("combined_out").is_some() {
        return error(format!("{cell}: {} sites is recorded unsat with a run-out of the combined model", sites - 1));
    }
    for model in &below_models {
        if model.get("sites").and_then(Value::as_i64) != Some(sites - 1) {
            return error(format!("{cell}: a narrower model was solved at another width"));
        }
    }
    if below_models.iter().any(|model| ["route", "combined"].contains(&stage_of(model)) && status_of(model) == "sat") {
        return error(format!("{cell}: an order was routed at {} sites", sites - 1));
    }
    if !undecided {
        let closing = below_models.last().expect("checked above");
        let by_cuts = stage_of(closing) == "place" && status_of(closing) == "unsat";
        // An unsat combined model closes the width after a run-out of the cut loop, or where a route
        // just before it gave an empty core.
        let emptied = below_models.len() >= 2 && {
            let before = &below_models[below_models.len() - 2];
            stage_of(before) == "route" && status_of(before) == "unsat" && before.get("core").and_then(Value::as_array).is_some_and(Vec::is_empty)
        };
        let handed = below.get("handed_over").is_some() || below.get("budget_out").is_some();
        let by_combined = stage_of(closing) == "combined" && status_of(closing) == "unsat" && (handed || emptied);
        if !by_cuts && !by_combined {
            return error(format!("{cell}: the narrower search ends neither in an unsat relaxation nor in an unsat combined model after its cut loop ran out or handed over or an empty core"));
        }
    }
    check_drawing(part("drawing")?, cell)?;
    if part("drawing")?.get("sites").and_then(Value::as_i64) != Some(sites) {
        return error(format!("{cell}: the drawing is not at {sites} sites"));
    }

    // EVERY WIDTH: ITS SITES, ITS PHASES IN ORDER, ITS RUN-OUTS
    let others = part("elsewhere")?.as_array().ok_or_else(|| Error(format!("{cell}: 'elsewhere' is not a list of widths")))?;
    for (index, other) in others.iter().enumerate() {
        models(other, &format!("elsewhere[{index}]"), false)?;
    }
    let sections = sections_of(&record);
    let lower_bound = record.get("lower_bound_sites").and_then(Value::as_i64).ok_or_else(|| Error(format!("{cell}: no 'lower_bound_sites'")))?;

    // Finding rose to the widest width searched and routed it there, and the search proved each
    // width from one below it down to W - 1, routing each down to W.
    let top = sections.iter().filter_map(|(_, section)| section["sites"].as_i64()).max().unwrap_or(sites);
    let (top_key, top_section) = sections.iter().find(|(_, section)| section["sites"].as_i64() == Some(top)).expect("a widest section");
    let routed_by_finding = top_section["models"].as_array().and_then(|list| list.last()).is_some_and(|last| stage_of(last) == "route" && status_of(last) == "sat" && phase_of(last) == "find");
    if !routed_by_finding {
        return error(format!("{cell}: '{top_key}' at {top} sites, the widest searched, was not routed by finding"));
    }
    let mut seen = Vec::new();
    for (key, section) in &sections {
        let at = section.get("sites").and_then(Value::as_i64).ok_or_else(|| Error(format!("{cell}: '{key}' names no width")))?;
        if seen.contains(&at) {
            return error(format!("{cell}: {at} sites has two sections, the second '{key}'"));
        }
        seen.push(at);
        let last = section["models"].as_array().and_then(|list| list.last()).cloned().unwrap_or(Value::Null);
        let expected: &[&str] = match (stage_of(&last), status_of(&last)) {
            _ if at >= sites => &["sat"],
            ("route" | "combined", "sat") => &["sat"],
            ("place" | "combined", "unsat") => &["unsat"],
            ("combined", "run-out") => &["undecided", "open"],
            _ => &["open", "undecided"],
        };
        let status = section.get("status").and_then(Value::as_str).unwrap_or("");
        if key.starts_with("elsewhere") && !expected.contains(&status) {
            return error(format!("{cell}: '{key}' at {at} sites has the 'status' '{status}', where its solves leave it {}", expected[0]));
        }
        if at >= sites && !(["route", "combined"].contains(&stage_of(&last)) && status_of(&last) == "sat") {
            return error(format!("{cell}: '{key}' at {at} sites lies between W and the widest width searched, but no order routed there"));
        }
        for model in section["models"].as_array().into_iter().flatten() {
            if model.get("sites").and_then(Value::as_i64) != Some(at) {
                return error(format!("{cell}: a model of '{key}' has 'sites' {}, where its section is at {at} sites", model.get("sites").unwrap_or(&Value::Null)));
            }
        }
        check_phases(cell, key, section, (sites - 1..top).contains(&at))?;

        // Finding rises from the lower bound, so each width from there up begins with it.
        if at >= lower_bound && section["models"].as_array().and_then(|list| list.first()).is_some_and(|first| phase_of(first) != "find") {
            return error(format!("{cell}: '{key}' at {at} sites, not below 'lower_bound_sites' {lower_bound}, does not begin with finding"));
        }
    }
    if let Some(missing) = (lower_bound..=top).find(|width| !seen.contains(width)) {
        return error(format!("{cell}: finding rose from 'lower_bound_sites' {lower_bound} to {top} sites, but the record has no section at {missing} sites"));
    }
    check_ledger(cell, &record, &sections)?;
    Ok(sites)
}

/// Every width of a record with its key: W, W - 1, then the others in the order visited.
fn sections_of(record: &Value) -> Vec<(String, Value)> {
    let mut sections = vec![("at_width".to_string(), record["at_width"].clone()), ("one_narrower".to_string(), record["one_narrower"].clone())];
    for (index, other) in record["elsewhere"].as_array().into_iter().flatten().enumerate() {
        sections.push((format!("elsewhere[{index}]"), other.clone()));
    }
    sections
}

fn phase_of(model: &Value) -> &str {
    model.get("phase").and_then(Value::as_str).unwrap_or("")
}

/// The solves of one width in the order that the search makes them: finding's proposals, the cut
/// loop, then the combined model. The cut loop runs only at a width that the search proves.
fn check_phases(cell: &str, key: &str, section: &Value, proved: bool) -> Result<()> {
    let models = section["models"].as_array().cloned().unwrap_or_default();
    let at = section["sites"].as_i64().unwrap_or(0);
    for (field, phase) in [("budget_out", "cuts"), ("combined_out", "combined")] {
        let ran_out = models.iter().any(|model| phase_of(model) == phase && status_of(model) == "run-out");
        if ran_out != section.get(field).is_some() {
            return error(format!("{cell}: '{key}' has {} run-out of the phase '{phase}' and {} '{field}'", if ran_out { "a" } else { "no" }, if ran_out { "no" } else { "a" }));
        }
    }
    if !proved {
        if let Some(field) = ["budget_out", "handed_over"].into_iter().find(|field| section.get(*field).is_some()) {
            return error(format!("{cell}: '{key}' at {at} sites records '{field}', but the search proves no width there"));
        }
        if models.iter().any(|model| phase_of(model) == "cuts") {
            return error(format!("{cell}: '{key}' at {at} sites holds a solve of the cut loop, but the search proves no width there"));
        }
    }
    let handed = section.get("handed_over").is_some() || section.get("budget_out").is_some();
    let rank = |phase: &str| ["find", "cuts", "combined"].iter().position(|known| *known == phase).unwrap_or(0);
    let mut refuted = 0;
    let mut routed_in_finding = 0;
    let mut ended: Option<usize> = None; // the rank of a phase that a run-out ended
    let mut emptied = false;
    for (index, model) in models.iter().enumerate() {
        let phase = phase_of(model);
        let here = format!("{cell}: model {index} of '{key}' ({} {}, 'phase' {phase})", stage_of(model), status_of(model));
        if index > 0 && rank(phase) < rank(phase_of(&models[index - 1])) {
            return error(format!("{here} comes after the phase '{}'", phase_of(&models[index - 1])));
        }
        if ended.is_some_and(|stopped| stopped >= rank(phase)) {
            return error(format!("{here} comes after its phase ran out"));
        }
        if index > 0 {
            let before = &models[index - 1];
            if stage_of(before) == "place" && status_of(before) == "sat" && stage_of(model) != "route" {
                return error(format!("{here} follows a sat relaxation, whose order is routed next"));
            }
            let closed = status_of(before) == "sat" && stage_of(before) != "place" || status_of(before) == "unsat" && stage_of(before) != "route";
            if closed {
                return error(format!("{here} comes after the width was decided"));
            }
        }
        match stage_of(model) {
            "place" if phase == "find" && routed_in_finding == FIND_ORDERS => {
                return error(format!("{here}: finding routes {} proposals a width, so a relaxation after them is the cut loop's", FIND_ORDERS));
            }
            "place" if phase == "cuts" && refuted >= CUT_ORDERS => {
                return error(format!("{here}: the cut loop hands the width over after {CUT_ORDERS} refuted orders"));
            }
            "route" => {
                if phase == "find" {
                    routed_in_finding += 1;
                }
                if status_of(model) == "unsat" {
                    refuted += 1;
                    emptied = model.get("core").and_then(Value::as_array).is_some_and(Vec::is_empty);
                }
            }
            "combined" => {
                let after_empty = index > 0 && emptied && stage_of(&models[index - 1]) == "route";
                if !(after_empty || proved && handed) {
                    return error(format!("{here} comes before the cut loop handed over, ran out or met an empty core"));
                }
            }
            _ => {}
        }
        if status_of(model) == "run-out" {
            ended = Some(rank(phase));
        }
    }
    Ok(())
}

/// Every solve of the record in the order made: each given what its budget left, each run-out
/// stopped at its limit, and every total the sum of the solves.
fn check_ledger(cell: &str, record: &Value, sections: &[(String, Value)]) -> Result<()> {
    struct Entry {
        serial: u64,
        phase: String,
        engine: String,
        count: u64,
        limit: u64,
        ran_out: bool,
        what: String,
    }
    let mut entries = Vec::new();
    for (key, section) in sections {
        let mut last = None;
        for model in section["models"].as_array().into_iter().flatten() {
            let serial = model["serial"].as_u64().unwrap_or(0);
            if last.is_some_and(|before| before >= serial) {
                return error(format!("{cell}: the models of '{key}' are not in the order solved"));
            }
            last = Some(serial);
            entries.push(Entry {
                serial,
                phase: phase_of(model).to_string(),
                engine: model["engine"].as_str().unwrap_or("").to_string(),
                count: model["count"].as_u64().unwrap_or(0),
                limit: model["limit"].as_u64().unwrap_or(0),
                ran_out: status_of(model) == "run-out",
                what: format!("{} at {} sites", model["file"].as_str().unwrap_or(""), section["sites"]),
            });
        }
    }
    let drawing = &record["drawing"];
    let reroute = drawing.get("reroute_solve").ok_or_else(|| Error(format!("{cell}: the drawing records no re-route solve")))?;
    for (solve, ran_out, what) in [(reroute, drawing["reroute"] == "run-out", "the drawing's re-route"), (drawing, drawing["status"] == "run-out", "the drawing solve")] {
        let field = |name: &str| solve.get(name).and_then(Value::as_u64).ok_or_else(|| Error(format!("{cell}: {what} has no {name}")));
        entries.push(Entry { serial: field("serial")?, phase: "drawing".into(), engine: Engine::Z3.name().into(), count: field("count")?, limit: field("limit")?, ran_out, what: what.into() });
    }
    entries.sort_by_key(|entry| entry.serial);
    if let Some((index, entry)) = entries.iter().enumerate().find(|(index, entry)| entry.serial != *index as u64) {
        return error(format!("{cell}: {} has the serial {}, where the ledger's next is {index}", entry.what, entry.serial));
    }

    // THE LEDGER WALKED
    let budget = record.get("budget").and_then(Value::as_object).ok_or_else(|| Error(format!("{cell}: no budget recorded")))?;
    let limit_of = |key: &str| budget.get(key).and_then(Value::as_u64).unwrap_or(0);
    // Finding ends before the cut loop begins, the combined model may close a width in either, and
    // the drawing comes last.
    let mut spent: std::collections::BTreeMap<String, u64> = std::collections::BTreeMap::new();
    let mut cumulative = Vec::new();
    let (mut proving, mut drawing_begun) = (false, false);
    for entry in &entries {
        if !["find", "cuts", "combined", "drawing"].contains(&entry.phase.as_str()) {
            return error(format!("{cell}: {} has the unknown phase '{}'", entry.what, entry.phase));
        }
        if entry.phase == "find" && proving || entry.phase != "drawing" && drawing_begun {
            return error(format!("{cell}: {} in the phase '{}' was solved after {}", entry.what, entry.phase, if drawing_begun { "the drawing" } else { "the cut loop began" }));
        }
        proving |= entry.phase == "cuts";
        drawing_begun |= entry.phase == "drawing";
        let key = format!("{}:{}", entry.phase, entry.engine);
        let left = limit_of(&key).saturating_sub(spent.get(&key).copied().unwrap_or(0));
        let cap = limit_of(&format!("{ORDER_KEY}:{}", entry.engine));
        let given = if entry.phase == "find" && cap < left { cap } else { left };
        if entry.limit != given {
            return error(format!("{cell}: {} was given {} units, where the budget of {key} leaves {given}", entry.what, entry.limit));
        }
        if given < SOLVE_MINIMUM && !(entry.ran_out && entry.count == 0) {
            return error(format!("{cell}: {} is recorded solved with {given} units left, less than a solve's minimum of {SOLVE_MINIMUM}", entry.what));
        }
        if entry.ran_out && given >= SOLVE_MINIMUM && entry.count < given {
            return error(format!("{cell}: {} is recorded run out after {} of its {given} units", entry.what, entry.count));
        }
        *spent.entry(key.clone()).or_insert(0) += entry.count;
        cumulative.push((entry.serial, key, spent.clone()));
    }

    // TOTALS
    let recorded = record.get("spent").and_then(Value::as_object).ok_or_else(|| Error(format!("{cell}: no 'spent' recorded")))?;
    for (key, total) in spent.iter().filter(|(_, total)| **total > 0) {
        if recorded.get(key).and_then(Value::as_u64) != Some(*total) {
            return error(format!("{cell}: 'spent' records {} of {key}, but its solves sum to {total}", recorded.get(key).unwrap_or(&Value::Null)));
        }
    }
    if let Some((key, _)) = recorded.iter().find(|(key, value)| spent.get(key.as_str()).copied().unwrap_or(0) != value.as_u64().unwrap_or(u64::MAX)) {
        return error(format!("{cell}: 'spent' records {key}, which no solve of the record spent as much of"));
    }

    // RUN-OUTS OF THE CUT LOOP AND THE COMBINED MODEL
    let spent_at = |serial: u64, key: &str| cumulative.iter().find(|(at, _, _)| *at == serial).and_then(|(_, _, totals)| totals.get(key).copied()).unwrap_or(0);
    for (key, section) in sections {
        let models = section["models"].as_array().cloned().unwrap_or_default();
        for (field, phase) in [("budget_out", "cuts"), ("combined_out", "combined")] {
            let Some(out) = section.get(field) else { continue };
            let engine = out.get("engine").and_then(Value::as_str).unwrap_or("");
            let part = format!("{phase}:{engine}");
            let solve = models.iter().rev().find(|model| phase_of(model) == phase && model["engine"] == engine);
            let Some(solve) = solve.filter(|model| status_of(model) == "run-out") else {
                return error(format!("{cell}: '{key}' records a run-out of {part}, but its last solve of {part} did not run out"));
            };
            let total = spent_at(solve["serial"].as_u64().unwrap_or(0), &part);
            if out.get("count").and_then(Value::as_u64) != Some(total) {
                return error(format!("{cell}: '{key}' records a run-out of {part} after {}, but its solves sum to {total} there", out.get("count").unwrap_or(&Value::Null)));
            }
        }
    }
    Ok(())
}

/// The drawing solve: sat and drawn from its own solution, or run out with an earlier routed
/// solution drawn as it stands.
fn check_drawing(model: &Value, cell: &str) -> Result<()> {
    let text = |key: &str| model.get(key).and_then(Value::as_str).unwrap_or("");
    if text("stage") != "draw" {
        return error(format!("{cell}: the drawing has the stage '{}'", text("stage")));
    }
    if text("sha256").len() != 64 {
        return error(format!("{cell}: the drawing has no SHA-256"));
    }
    let file = model.get("file").and_then(Value::as_str).ok_or_else(|| Error(format!("{cell}: the drawing names no file")))?;
    if Engine::of(Path::new(file)).map_err(|problem| Error(format!("{cell}: {problem}")))? != Engine::Z3 || text("engine") != Engine::Z3.name() {
        return error(format!("{cell}: the drawing solve is not a z3 model"));
    }
    let count = model.get("count").and_then(Value::as_u64).ok_or_else(|| Error(format!("{cell}: the drawing has no count")))?;
    if !["sat", "unsat", "run-out"].contains(&text("reroute")) {
        return error(format!("{cell}: the drawing's re-route has the status '{}'", text("reroute")));
    }
    match (text("status"), text("drawn")) {
        ("sat", "objective") if count > 0 => Ok(()),
        ("sat", "objective") => error(format!("{cell}: the drawing solve counts nothing spent")),
        ("run-out", "re-route") if text("reroute") == "sat" => Ok(()),
        ("run-out", "routed") if text("reroute") != "sat" => Ok(()),
        (status, drawn) => error(format!("{cell}: a drawing solve with the status '{status}' drawn from '{drawn}' after a re-route that was '{}'", text("reroute"))),
    }
}

// PROOF RECORD: REPLAY
// The models are opened, written again from the schematic and solved again.

fn text_of(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|problem| Error(format!("{}: {problem}", path.display())))
}

fn strings_of(value: Option<&Value>, what: &str) -> Result<Vec<String>> {
    value
        .and_then(Value::as_array)
        .and_then(|list| list.iter().map(|item| item.as_str().map(str::to_string)).collect::<Option<Vec<String>>>())
        .ok_or_else(|| Error(format!("{what} has an unreadable list of literals")))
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
    pub cell: String,
    pub sites: i64,
    pub undecided: bool,
    pub resolved: usize,
    pub cuts: usize,
    pub enumerated: Option<(usize, usize)>, // orders refuted at W - 1, and how many of them on CP-SAT
}

/// Checks a record against its files, the schematic it names and fresh solves.
pub fn replay(record_path: &Path, sources: &[PathBuf], problem_of: &dyn Fn(&Path) -> Result<Problem>, solver: &Solver, rows: &[String], budget: &Budget) -> Result<Replay> {
    let name = record_path.display().to_string();
    let text = text_of(record_path)?;
    let sites = check_record(&text).map_err(|problem| Error(format!("{name}: {problem}")))?;
    let record: Value = serde_json::from_str(&text).map_err(|problem| Error(format!("{name}: {problem}")))?;
    let field = |key: &str| record.get(key).and_then(Value::as_str).ok_or_else(|| Error(format!("{name}: no '{key}'")));
    let cell = field("cell")?;

    // UNDECIDED ONLY UNDER ITS ROW
    let undecided = record["one_narrower"]["status"] == "undecided";
    let row = rows.iter().any(|listed| listed == cell);
    if undecided && !row {
        return error(format!("{name}: {} sites is undecided, and the pending list has no row todo:proof:{cell}", sites - 1));
    }
    if row && !undecided {
        return error(format!("{name}: the pending list holds todo:proof:{cell}, but the record decides {} sites", sites - 1));
    }
    let folder = record_path.parent().unwrap_or(Path::new(".")).join(field("folder")?);
    let file_of = |model: &Value| folder.join(model["file"].as_str().unwrap_or(""));
    let as_written = |file: &Path, model: &Model| -> Result<()> {
        if model_text(model, file)? != text_of(file)? {
            return error(format!("{name}: {} is not the model that the schematic gives", file.display()));
        }
        Ok(())
    };
    // Each solver's largest recorded part bounds every solve of it again.
    let limit_of = |engine: Engine| -> Result<u64> {
        let suffix = format!(":{}", engine.name());
        let table = record.get("budget").and_then(Value::as_object).ok_or_else(|| Error(format!("{name}: no budget recorded")))?;
        table.iter().filter(|(key, _)| key.ends_with(&suffix)).filter_map(|(_, value)| value.as_u64()).max().ok_or_else(|| Error(format!("{name}: no budget recorded for {}", engine.name())))
    };
    let solved_again = |file: &Path, assumptions: &[String], expected: Status| -> Result<Solution> {
        let limit = limit_of(Engine::of(file)?)?;
        let again = solver.check_file(file, limit, assumptions)?.decided(limit)?;
        if again.status != expected {
            let under = if assumptions.is_empty() { String::new() } else { format!(" under {}", assumptions.join(" ")) };
            return error(format!("{name}: {}{under} is {} when solved again", file.display(), again.status.name()));
        }
        Ok(again)
    };
    // A solve made again as recorded: decided the same way at the same count, or run out again.
    // One given less than a solve's minimum was never begun and is not solved.
    let replayed = std::cell::Cell::new(0);
    let as_solved = |file: &Path, model: &Value, assumptions: &[String], plain: bool| -> Result<Option<Solution>> {
        let limit = model["limit"].as_u64().unwrap_or(0);
        if limit < SOLVE_MINIMUM {
            return Ok(None);
        }
        let under = if assumptions.is_empty() { String::new() } else { format!(" under {}", assumptions.join(" ")) };
        let recorded = status_of(model);
        let answer = if plain { solver.check_file(file, limit, assumptions)? } else { solver.solve_file(file, limit, assumptions)? };
        replayed.set(replayed.get() + 1);
        match answer {
            Answer::RunOut { .. } if recorded == "run-out" => Ok(None),
            Answer::RunOut { resources, .. } => error(format!("{name}: {}{under} runs out at {resources} of its recorded limit of {limit} when solved again, where its 'status' is '{recorded}'", file.display())),
            Answer::Decided(again) if recorded == "run-out" => {
                error(format!("{name}: {}{under} is {} within its recorded limit of {limit} when solved again, where its 'status' is 'run-out'", file.display(), again.status.name()))
            }
            Answer::Decided(again) => {
                if again.status.name() != recorded {
                    return error(format!("{name}: {}{under} is {} when solved again", file.display(), again.status.name()));
                }
                let count = model["count"].as_u64().unwrap_or(0);
                if again.resources != count {
                    return error(format!("{name}: {}{under} spends {} when solved again, where its 'count' is {count}", file.display(), again.resources));
                }
                Ok(Some(again))
            }
        }
    };

    // FILES AND HASHES
    let sections = sections_of(&record);
    let all: Vec<Value> = sections
        .iter()
        .flat_map(|(_, section)| section["models"].as_array().cloned().unwrap_or_default())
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
    let source = sources.iter().find(|source| source.join(format!("{cell}.spice")) == schematic).or(sources.first()).ok_or_else(|| Error(format!("{name}: no folder of schematics given")))?;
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

    // THE BUILD'S BUDGET AND LOWER BOUND
    if record.get("budget") != Some(&budget.json()) {
        return error(format!("{name}: 'budget' is {}, not the build's {}", record.get("budget").unwrap_or(&Value::Null), budget.json()));
    }
    if record.get("lower_bound_sites").and_then(Value::as_i64) != Some(problem.lower_bound_sites()) {
        return error(format!("{name}: 'lower_bound_sites' is {}, where the schematic gives {} sites", record.get("lower_bound_sites").unwrap_or(&Value::Null), problem.lower_bound_sites()));
    }
    for key in ["at_width", "one_narrower"] {
        if record[key].get("handed_over").is_some() {
            let refuted = record[key]["models"].as_array().map_or(0, |models| models.iter().filter(|model| stage_of(model) == "route" && status_of(model) == "unsat").count());
            if refuted < CUT_ORDERS {
                return error(format!("{name}: '{key}' records a hand-over after {refuted} refuted orders, fewer than {CUT_ORDERS}"));
            }
        }
    }

    // THE ORDER DRAWN IS THE ORDER ROUTED
    let order: Vec<usize> = record["order"]
        .as_array()
        .and_then(|slots| slots.iter().map(|slot| slot.as_u64().map(|value| value as usize)).collect())
        .ok_or_else(|| Error(format!("{name}: no order")))?;
    crate::place::check_order(&problem, &order).map_err(|problem| Error(format!("{name}: {problem}")))?;
    let routed = record["at_width"]["models"].as_array().and_then(|models| models.last().cloned()).unwrap_or_default();
    if stage_of(&routed) == "route" && strings_of(routed.get("assumptions"), &name)? != routing_model(&problem, sites, true).layout.literals(&order) {
        return error(format!("{name}: the order routed at {sites} sites is not the order recorded"));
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

    // THE TWO BASE RELAXATIONS DIFFER IN THE WIDTH ALONE
    // A width that the combined model decided without a relaxation is held by the rewrite below.
    let first_place = |key: &str| -> Result<Option<PathBuf>> {
        let models = record[key]["models"].as_array().cloned().unwrap_or_default();
        let Some(model) = models.iter().find(|model| stage_of(model) == "place") else { return Ok(None) };
        if model.get("cuts").and_then(Value::as_u64) != Some(0) {
            return error(format!("{name}: the first relaxation of '{key}' holds cuts"));
        }
        Ok(Some(file_of(model)))
    };
    let narrow = match first_place("one_narrower")? {
        Some(file) => Some(text_of(&file)?),
        None => None,
    };
    if let (Some(wide_file), Some(narrow)) = (first_place("at_width")?, &narrow) {
        // the one line each way that the width changes, in the file's own language
        let expected = differing_lines(
            &model_text(&placement_model(&problem, sites, &[], true).model, &wide_file)?,
            &model_text(&placement_model(&problem, sites - 1, &[], true).model, &wide_file)?,
        );
        let (only_wide, only_narrow) = differing_lines(&text_of(&wide_file)?, narrow);
        if expected.0.len() != 1 || expected.1.len() != 1 || (only_wide.clone(), only_narrow.clone()) != expected {
            return error(format!(
                "{name}: the relaxations at {sites} and {} sites differ in more than the width ({} and {} lines)",
                sites - 1,
                only_wide.len(),
                only_narrow.len()
            ));
        }
    }

    // EVERY WIDTH: EVERY MODEL WRITTEN AGAIN AND SOLVED AGAIN AS IT WAS, EVERY CUT UNDER ITS CORE ALONE
    // Counts are deterministic, so each solve must spend what the record says under the limit it
    // was given, and a run-out must run out again.
    let routing_at_width = routing_model(&problem, sites, true);
    let mut resolved = 0;
    let mut cut_count = 0;
    let mut routed_again = None;
    let mut narrower_cuts = Vec::new();
    for (key, section) in &sections {
        let (key, at) = (key.as_str(), section["sites"].as_i64().unwrap_or(0));
        let models = section["models"].as_array().cloned().unwrap_or_default();
        let narrower_routing;
        let routing = if at == sites {
            &routing_at_width
        } else {
            narrower_routing = routing_model(&problem, at, true);
            &narrower_routing
        };
        let mut cuts: Vec<Vec<String>> = Vec::new();
        for model in &models {
            let file = file_of(model);
            let assumptions = if stage_of(model) == "route" { strings_of(model.get("assumptions"), &name)? } else { Vec::new() };
            match stage_of(model) {
                "place" => {
                    if model.get("cuts").and_then(Value::as_u64) != Some(cuts.len() as u64) {
                        return error(format!("{name}: {} does not hold the {} cuts recorded before it", file.display(), cuts.len()));
                    }
                    as_written(&file, &placement_model(&problem, at, &cuts, true).model)?;
                }
                "route" | "combined" => as_written(&file, &routing.model)?,
                other => return error(format!("{name}: stage '{other}' at {at} sites")),
            }
            let plain = stage_of(model) == "combined" || stage_of(model) == "route" && phase_of(model) == "find";
            let Some(again) = as_solved(&file, model, &assumptions, plain)? else { continue };
            match (stage_of(model), again.status) {
                ("route", Status::Unsat) => {
                    let core = strings_of(model.get("core"), &name)?;
                    if core != again.core {
                        return error(format!("{name}: {} gives the core {} when solved again, where the record says {}", file.display(), again.core.join(" "), core.join(" ")));
                    }
                    if let Some(stray) = core.iter().find(|literal| !assumptions.contains(literal)) {
                        return error(format!("{name}: the core of a cut holds {stray}, which the order did not assume"));
                    }
                    solved_again(&file, &core, Status::Unsat)?;
                    resolved += 1;
                    cuts.push(core);
                }
                ("route", Status::Sat) | ("combined", Status::Sat) if key == "at_width" => routed_again = Some(again),
                _ => {}
            }
        }
        cut_count += cuts.len();

        // THE FINAL RELAXATION AT W - 1 IS THE BASE AND EXACTLY THE CUTS, AND IS UNSAT
        // The file was checked above against the SMT-LIB model that the schematic and cuts give, so
        // the lines are compared in that model, whatever the file's solver.
        if key == "one_narrower" {
            if let Some(closing) = models.last().filter(|closing| !undecided && stage_of(closing) == "place") {
                let base = placement_model(&problem, at, &[], true).model.text();
                let last = placement_model(&problem, at, &cuts, true).model.text();
                let (extra, missing) = differing_lines(&last, &base);
                let expected: Vec<String> = cuts.iter().map(|core| format!("(assert {})", crate::place::cut(core))).collect();
                if !missing.is_empty() || extra != expected {
                    return error(format!("{name}: the last relaxation at {at} sites is not the base with exactly the {} recorded cuts", cuts.len()));
                }
                if status_of(closing) != "unsat" {
                    return error(format!("{name}: the last relaxation at {at} sites is not unsat"));
                }
            }
            narrower_cuts = cuts;
        }
    }

    // AN UNDECIDED W - 1 STILL HAS ORDERS TO PROPOSE
    // Its relaxation with every recorded cut must be sat, or the cuts alone decide the width.
    if undecided {
        let placement = placement_model(&problem, sites - 1, &narrower_cuts, true);
        let path = folder.join("second").join(format!("place_w{}_all_cuts.{}", sites - 1, RELAXATION_ENGINE.extension()));
        std::fs::create_dir_all(folder.join("second")).map_err(|problem| Error(format!("{}: {problem}", folder.display())))?;
        write_model(&placement.model, &path)?;
        // A record's budget may be small, so the build's own budget bounds this solve from below.
        let limit = limit_of(RELAXATION_ENGINE)?.max(Budget::default().limit(Phase::Cuts, RELAXATION_ENGINE));
        let again = solver.solve_file(&path, limit, &[])?.decided(limit).map_err(|problem| Error(format!("{name}: {problem}")))?;
        if again.status != Status::Sat {
            return error(format!(
                "{name}: {} sites is recorded undecided, but its relaxation with the {} recorded cuts is unsat, so the width is decided; build the cell again and remove the row todo:proof:{cell}",
                sites - 1,
                narrower_cuts.len()
            ));
        }
        resolved += 1;
    }

    // THE DRAWING'S TWO SOLVES
    let drawing = &record["drawing"];
    let reroute = &drawing["reroute_solve"];
    let reroute_file = folder.join(reroute["file"].as_str().unwrap_or(""));
    as_written(&reroute_file, &routing_at_width.model)?;
    let reroute_status = drawing["reroute"].as_str().unwrap_or("");
    let reroute_model = json!({"limit": reroute["limit"], "count": reroute["count"], "status": reroute_status});
    as_solved(&reroute_file, &reroute_model, &strings_of(reroute.get("assumptions"), &name)?, true)?;
    let drawing_model = json!({"limit": drawing["limit"], "count": drawing["count"], "status": drawing["status"]});
    as_solved(&file_of(drawing), &drawing_model, &[], false)?;

    // THE ROUTED SOLUTION AT W IN THE OTHER SOLVER'S MODEL
    // A solution of one translation, every named value fixed, must satisfy the other. The z3
    // routing fixed in the CP-SAT model catches a translation that is too tight, so a W routed by
    // the combined model has its order routed on z3 as well.
    let routed = routed_again.ok_or_else(|| Error(format!("{name}: no routed solution at {sites} sites was solved again")))?;
    let routing = &routing_at_width;
    if routing.layout.order(&routed)? != order {
        return error(format!("{name}: the routing at {sites} sites solved again gives the order {:?}, not the order recorded", routing.layout.order(&routed)?));
    }
    let second = folder.join("second");
    std::fs::create_dir_all(&second).map_err(|problem| Error(format!("{}: {problem}", second.display())))?;
    let written = |engine: Engine| -> Result<PathBuf> {
        let path = second.join(format!("route_w{sites}.{}", engine.extension()));
        write_model(&routing.model, &path)?;
        Ok(path)
    };
    let models_at_width = [written(Engine::Z3)?, written(Engine::CpSat)?];
    let model_for = |engine: Engine| &models_at_width[usize::from(engine == Engine::CpSat)];
    let mut crossed = vec![routed.clone()];
    if routed.engine != ROUTING_ENGINE {
        crossed.push(solved_again(model_for(ROUTING_ENGINE), &routing.layout.literals(&order), Status::Sat)?);
    }
    for solution in &crossed {
        let other = solution.engine.other();
        cross_check(solution, model_for(other), sites, solver, limit_of(other)?).map_err(|problem| Error(format!("{name}: {problem}")))?;
        resolved += 1;
    }

    // EVERY ORDER OF A SMALL CELL REFUTED AT W - 1
    // W needs one routable order, which the routing above shows, so its orders are not counted.
    // The combined model on CP-SAT must be unsat at W - 1 and sat at W, which catches a
    // translation that is looser than the z3 model.
    let enumerated = if problem.devices().len() <= ENUMERATED_DEVICES {
        let scratch = folder.join("orders");
        let orders = every_order(&problem);
        let refuted = refute_every_order(&problem, sites - 1, &orders, solver, &scratch, (ENUMERATION_LIMIT, ENUMERATION_LIMIT_CP_SAT)).map_err(|problem| Error(format!("{name}: {problem}")))?;
        if undecided {
            return error(format!("{name}: every order is refuted at {} sites, so the width is decided; build the cell again and remove the row todo:proof:{cell}", sites - 1));
        }
        let narrower = second.join(format!("route_w{}.{}", sites - 1, COMBINED_ENGINE.extension()));
        write_model(&routing_model(&problem, sites - 1, true).model, &narrower)?;
        for (model, width, routable) in [(&narrower, sites - 1, 0), (model_for(COMBINED_ENGINE), sites, 1)] {
            combined_agrees(model, width, routable, orders.len(), solver, limit_of(COMBINED_ENGINE)?).map_err(|problem| Error(format!("{name}: {problem}")))?;
            resolved += 1;
        }
        Some((orders.len(), refuted))
    } else {
        None
    };
    Ok(Replay { cell: cell.to_string(), sites, undecided, resolved: resolved + replayed.get(), cuts: cut_count, enumerated })
}

// SECOND CHECKS OF THE COMBINED MODEL

/// Fixes every named value of a routed solution in the other solver's routing model at the same
/// width, which must then be sat.
pub fn cross_check(routed: &Solution, other_model: &Path, sites: i64, solver: &Solver, limit: u64) -> Result<()> {
    let fixed = solver.check_fixed(other_model, limit, &routed.values)?.decided(limit)?;
    if fixed.status != Status::Sat {
        let other = Engine::of(other_model)?;
        return error(format!("the {} solution routed at {sites} sites is unsat in the {} model {}", routed.engine.name(), other.name(), other_model.display()));
    }
    Ok(())
}

/// The combined model at a width must be sat exactly where some enumerated order routes. This
/// catches a CP-SAT routing model looser than the z3 one.
pub fn combined_agrees(combined: &Path, sites: i64, routable: usize, orders: usize, solver: &Solver, limit: u64) -> Result<()> {
    let answer = solver.check_file(combined, limit, &[])?.decided(limit)?;
    if (answer.status == Status::Sat) != (routable > 0) {
        return error(format!("the combined model {} is {} at {sites} sites, where {routable} of {orders} orders route", combined.display(), answer.status.name()));
    }
    Ok(())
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

/// Runs job(0) to job(count - 1) over the workers and gives their results in that order. Once a
/// result meets stop, no further job is begun.
pub fn each<T: Send>(count: usize, job: impl Fn(usize) -> T + Sync, stop: impl Fn(&T) -> bool + Sync) -> Vec<T> {
    each_on(count, |_, number| job(number), stop)
}

/// As each, with the worker's own number (0 to workers - 1) passed to the job beside the job's.
pub fn each_on<T: Send>(count: usize, job: impl Fn(usize, usize) -> T + Sync, stop: impl Fn(&T) -> bool + Sync) -> Vec<T> {
    let next = std::sync::Mutex::new(0usize);
    let done: std::sync::Mutex<(Vec<(usize, T)>, bool)> = std::sync::Mutex::new((Vec::new(), false));
    std::thread::scope(|scope| {
        for worker in 0..workers().min(count).max(1) {
            let (next, done, job, stop) = (&next, &done, &job, &stop);
            scope.spawn(move || loop {
                let number = {
                    let mut next = next.lock().expect("queue");
                    *next += 1;
                    *next - 1
                };
                if number >= count || done.lock().expect("results").1 {
                    break;
                }
                let result = job(worker, number);
                let mut done = done.lock().expect("results");
                done.1 |= stop(&result);
                done.0.push((number, result));
            });
        }
    });
    let mut results = done.into_inner().expect("results").0;
    results.sort_by_key(|(number, _)| *number);
    results.into_iter().map(|(_, result)| result).collect()
}

/// One job an order; the first error stops the rest.
fn each_order<T: Send>(orders: usize, job: impl Fn(usize) -> Result<T> + Sync) -> Result<Vec<T>> {
    each(orders, job, Result::is_err).into_iter().collect()
}

/// Routes every order at a width under its literals in the routing model without the symmetry
/// reduction, one worker a core, and counts the routable ones.
pub fn count_routable(problem: &Problem, sites: i64, orders: &[Vec<usize>], solver: &Solver, scratch: &Path) -> Result<usize> {
    std::fs::create_dir_all(scratch).map_err(|problem| Error(format!("{}: {problem}", scratch.display())))?;
    let routing = routing_model(problem, sites, false);
    let path = scratch.join(format!("route_w{sites}.{}", ROUTING_ENGINE.extension()));
    write_model(&routing.model, &path)?;
    let routable = each_order(orders.len(), |number| {
        crate::place::check_order(problem, &orders[number])?;
        let answer = solver.check_file(&path, ENUMERATION_LIMIT, &routing.layout.literals(&orders[number]))?.decided(ENUMERATION_LIMIT)?;
        Ok(answer.status == Status::Sat)
    })?;
    let _ = std::fs::remove_file(&path);
    Ok(routable.into_iter().filter(|&sat| sat).count())
}

/// Routes every order at a width on z3 and, where z3 leaves one undecided, on CP-SAT, each under
/// its limit, and fails unless each is unsat. Gives how many were decided on CP-SAT.
pub fn refute_every_order(problem: &Problem, sites: i64, orders: &[Vec<usize>], solver: &Solver, scratch: &Path, limits: (u64, u64)) -> Result<usize> {
    std::fs::create_dir_all(scratch).map_err(|problem| Error(format!("{}: {problem}", scratch.display())))?;
    let routing = routing_model(problem, sites, false);
    let path = |engine: Engine| scratch.join(format!("route_w{sites}.{}", engine.extension()));
    for engine in [Engine::Z3, Engine::CpSat] {
        write_model(&routing.model, &path(engine))?;
    }
    let on_cp_sat = each_order(orders.len(), |number| {
        let order = &orders[number];
        crate::place::check_order(problem, order)?;
        let literals = routing.layout.literals(order);
        let mut spent = Vec::new();
        for (engine, limit) in [(Engine::Z3, limits.0), (Engine::CpSat, limits.1)] {
            match solver.check_file(&path(engine), limit, &literals)? {
                Answer::Decided(solution) if solution.status == Status::Sat => {
                    return error(format!("the order {order:?} routes at {sites} sites on {}, where the search found none", engine.name()));
                }
                Answer::Decided(_) => return Ok(engine == Engine::CpSat),
                Answer::RunOut { resources, .. } => spent.push(format!("{} of {limit} {} on {}", resources, engine.unit(), engine.name())),
            }
        }
        error(format!("the order {order:?} at {sites} sites is undecided on both solvers ({})", spent.join(", ")))
    })?;
    for engine in [Engine::Z3, Engine::CpSat] {
        let _ = std::fs::remove_file(path(engine));
    }
    Ok(on_cp_sat.into_iter().filter(|&cp_sat| cp_sat).count())
}

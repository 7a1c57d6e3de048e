use flatch::netlist::Cell;
use flatch::place::Problem;
use flatch::messages;
use flatch::proof::{check_record, proof_rows, record_json, replay, width_found, width_search, Budget, Closing, DrawingRecord, Part, Phase, Record, Search, Source, Spend, COMBINED_ENGINE};
use flatch::rules::Rules;
use flatch::solver::{Engine, Solver};
use flatch::template::Template;
use flatch::{draw, error, gds, lef, Error, Result};
use std::path::{Path, PathBuf};
use std::time::Instant;

const LIMITS: &str = "signoff/flatch.limits.toml";
const PENDING: &str = "signoff/pending";

const USAGE: &str = "usage:
  flatch template [--lef FILE] [--tcl FILE]
  flatch cells [CELL ...] [--source DIR] [--build DIR] [--budget PHASE:SOLVER=COUNT ...] [--no-proof] [--pending FILE] [--report FILE] [--scale-report FILE]
  flatch check-proof FILE ... --source DIR ... [--budget PHASE:SOLVER=COUNT ...] [--pending FILE] [--all-rows]
  flatch solve MODEL --limit N [--assume LITERAL ...]
  flatch char [CELL ...] [--netlists DIR] [--lef DIR] [--out DIR] [--runs DIR] [--ngspice PROGRAM] [--report FILE]
  flatch verilog [--lib FILE] [--out DIR]";

fn main() {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if let Err(problem) = run(&arguments) {
        eprintln!("flatch: {problem}");
        std::process::exit(1);
    }
}

fn run(arguments: &[String]) -> Result<()> {
    match arguments.first().map(String::as_str) {
        Some("template") => template_command(&arguments[1..]),
        Some("cells") => cells_command(&arguments[1..]),
        Some("check-proof") => check_proof_command(&arguments[1..]),
        Some("solve") => solve_command(&arguments[1..]),
        Some("char") => char_command(&arguments[1..]),
        Some("verilog") => verilog_command(&arguments[1..]),
        _ => error(USAGE),
    }
}

fn option(arguments: &[String], name: &str) -> Result<Option<String>> {
    match arguments.iter().position(|argument| argument == name) {
        Some(at) => arguments.get(at + 1).cloned().map(Some).ok_or_else(|| Error(format!("{name} needs a value"))),
        None => Ok(None),
    }
}

fn options(arguments: &[String], name: &str) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for (at, argument) in arguments.iter().enumerate() {
        if argument == name {
            found.push(arguments.get(at + 1).cloned().ok_or_else(|| Error(format!("{name} needs a value")))?);
        }
    }
    Ok(found)
}

/// Whether a flag is given, and the arguments without it.
fn flag(arguments: &[String], name: &str) -> (bool, Vec<String>) {
    (arguments.iter().any(|argument| argument == name), arguments.iter().filter(|argument| *argument != name).cloned().collect())
}

fn positional(arguments: &[String], options: &[&str]) -> Vec<String> {
    let mut found = Vec::new();
    let mut skip = false;
    for argument in arguments {
        if skip {
            skip = false;
        } else if options.contains(&argument.as_str()) {
            skip = true;
        } else {
            found.push(argument.clone());
        }
    }
    found
}

/// The pending list of --pending, or signoff/pending.
fn pending_list(arguments: &[String]) -> Result<PathBuf> {
    Ok(PathBuf::from(option(arguments, "--pending")?.unwrap_or_else(|| PENDING.into())))
}

/// Cells that a pending list names in a todo:proof row.
fn pending_rows(path: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).map_err(|problem| Error(format!("{}: {problem}", path.display())))?;
    Ok(proof_rows(&text))
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|problem| Error(format!("{}: {problem}", folder.display())))?;
    }
    std::fs::write(path, text).map_err(|problem| Error(format!("{}: {problem}", path.display())))
}

// KIT AND TEMPLATE

fn pdk_root() -> Result<PathBuf> {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).ok_or_else(|| Error("PDK_ROOT is not set".into()))
}

fn kit_name() -> Result<String> {
    let text = std::fs::read_to_string(LIMITS).map_err(|problem| Error(format!("{LIMITS}: {problem}")))?;
    let table: toml::Table = text.parse().map_err(|problem| Error(format!("{LIMITS}: {problem}")))?;
    table
        .get("kit")
        .and_then(|value| value.as_str())
        .map(str::to_string)
        .ok_or_else(|| Error(format!("{LIMITS}: key 'kit' is missing")))
}

fn load_template() -> Result<Template> {
    let rules = Rules::load(&pdk_root()?, &kit_name()?)?;
    Template::derive(&rules)
}

fn template_command(arguments: &[String]) -> Result<()> {
    let template = load_template()?;
    if let Some(path) = option(arguments, "--lef")? {
        write(Path::new(&path), &template.site_lef())?;
    }
    if let Some(path) = option(arguments, "--tcl")? {
        write(Path::new(&path), &template.tracks_tcl())?;
    }
    print!("{}", template.table());
    Ok(())
}

// CELLS

struct Built {
    name: String,
    sites: i64,
    area_um2: f64,
    records: Vec<Record>,
    drawing: DrawingRecord,
    spent: Vec<Spend>,
    cuts: usize,
    seconds: f64,
    closing: Option<Closing>, // none where no proof was made
    notes: Vec<String>,       // run-outs that the cell was drawn through
}

struct Setting<'a> {
    template: &'a Template,
    solver: &'a Solver,
    source: &'a Path,
    build: &'a Path,
    budget: Budget,
    proof: bool,
    rows: Vec<String>,
    pending: PathBuf,
}

/// What a cell's search spent, kept for the scale report whether or not the cell was built.
#[derive(Default)]
struct Attempt {
    devices: usize,
    spent: Vec<Spend>,
    timed: Vec<(Phase, Engine, f64)>,
    seconds: f64,
    cuts: usize,
    standing: String, // each width searched, and where it stands
}

fn build_cell(name: &str, setting: &Setting, attempt: &mut Attempt) -> Result<Built> {
    let (template, build) = (setting.template, setting.build);
    let schematic = setting.source.join(format!("{name}.spice"));
    let cell = Cell::read(&schematic)?;
    if cell.name != name {
        return error(format!("{} holds .subckt {}", schematic.display(), cell.name));
    }
    let problem = Problem::new(&cell, template)?;
    attempt.devices = problem.devices().len();
    let proof_folder = build.join("proof").join(name);
    let _ = std::fs::remove_dir_all(&proof_folder);
    let begun = Instant::now();
    let mut search = Search::new(&problem, setting.solver, &proof_folder, setting.budget.clone())?;
    let searched = if setting.proof { width_search(&mut search) } else { width_found(&mut search) };
    let searched = searched.and_then(|found| {
        if found.undecided() && !setting.rows.contains(&name.to_string()) {
            return error(messages::undecided(&search, found.sites, Some(&setting.pending)));
        }
        let finish = search.draw(found.sites, &found.order, &found.routed)?;
        Ok((found, finish))
    });
    attempt.spent = search.spent.clone();
    attempt.timed = search.seconds.clone();
    attempt.seconds = begun.elapsed().as_secs_f64();
    attempt.cuts = search.widths.iter().map(|width| width.cuts.len()).sum();
    attempt.standing = messages::standing(&search, None);
    let (found, finish) = searched?;
    let mut notes = Vec::new();
    if found.undecided() {
        notes.push(messages::undecided(&search, found.sites, None));
    }
    notes.extend(messages::drawing_note(&search, &finish.record));
    let drawing = draw::draw(&problem, &finish.routing, &finish.solution, found.sites)?;
    let gds_path = build.join("gds").join(format!("{name}.gds"));
    std::fs::create_dir_all(build.join("gds")).map_err(|problem| Error(format!("{}: {problem}", build.display())))?;
    gds::write(&drawing, &gds_path)?;
    write(&build.join("lef").join(format!("{name}.lef")), &lef::text(&drawing, &cell.ports, &schematic)?)?;

    let record_path = build.join("proof").join(format!("{name}.json"));
    let _ = std::fs::remove_file(&record_path);
    if found.narrower.is_some() {
        let source = Source { cell: name, schematic: &schematic, folder: name };
        let record = record_json(&source, &found, &finish.record, template.site, &search)?;
        let text = serde_json::to_string_pretty(&record).map_err(|problem| Error(problem.to_string()))? + "\n";
        check_record(&text)?;
        write(&record_path, &text)?;
    }

    let mut records = found.narrower.as_ref().map(|width| width.records.clone()).unwrap_or_default();
    records.extend(found.at_width.records.iter().cloned());
    Ok(Built {
        name: name.to_string(),
        sites: found.sites,
        area_um2: (found.sites * template.site) as f64 * template.height as f64 / 1.0e6,
        records,
        drawing: finish.record,
        spent: search.spent.clone(),
        cuts: attempt.cuts,
        seconds: begun.elapsed().as_secs_f64(),
        closing: found.narrower.as_ref().map(|width| width.closing()),
        notes,
    })
}

fn cell_names(requested: Vec<String>, source: &Path) -> Result<Vec<String>> {
    if !requested.is_empty() {
        return Ok(requested);
    }
    let mut names: Vec<String> = std::fs::read_dir(source)
        .map_err(|problem| Error(format!("{}: {problem}", source.display())))?
        .filter_map(|entry| entry.ok())
        .filter_map(|entry| entry.file_name().to_str().and_then(|file| file.strip_suffix(".spice")).map(str::to_string))
        .collect();
    names.sort();
    if names.is_empty() {
        return error(format!("{}: no schematics", source.display()));
    }
    Ok(names)
}

fn cells_command(arguments: &[String]) -> Result<()> {
    let started = Instant::now();
    let template = load_template()?;
    let build = PathBuf::from(option(arguments, "--build")?.unwrap_or_else(|| "build".into()));
    let source = PathBuf::from(option(arguments, "--source")?.unwrap_or_else(|| "cells".into()));
    let report = option(arguments, "--report")?;
    let scale_report = option(arguments, "--scale-report")?;
    let budget = budget_of(arguments)?;
    let (no_proof, flags) = flag(arguments, "--no-proof");
    let proof = !no_proof;
    let pending = pending_list(arguments)?;
    let rows = if proof { pending_rows(&pending)? } else { Vec::new() };
    let names = cell_names(positional(&flags, &["--build", "--source", "--budget", "--report", "--scale-report", "--pending"]), &source)?;
    let solver = Solver::from_environment(Path::new("."));
    let setting = Setting { template: &template, solver: &solver, source: &source, build: &build, budget, proof, rows, pending };
    let workers = flatch::proof::workers().min(names.len()).max(1);

    // one cell a worker, each solve single-threaded
    let queue = std::sync::Mutex::new(names.clone().into_iter());
    let results = std::sync::Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let next = queue.lock().expect("queue").next();
                let Some(name) = next else { break };
                let begun = Instant::now();
                let mut attempt = Attempt::default();
                let outcome = build_cell(&name, &setting, &mut attempt);
                // A run of one cell prints its failure once, as the command's error.
                match &outcome {
                    Ok(built) => {
                        println!("{}: {} sites, {}, {:.1} s", built.name, built.sites, spent_text(&built.spent), begun.elapsed().as_secs_f64());
                        for note in &built.notes {
                            println!("{note}");
                        }
                    }
                    Err(problem) if names.len() > 1 => eprintln!("flatch: {problem}"),
                    Err(_) => {}
                }
                results.lock().expect("results").push((name, outcome, attempt));
            });
        }
    });
    let mut results = results.into_inner().expect("results");
    results.sort_by(|a, b| a.0.cmp(&b.0));
    let wall = started.elapsed().as_secs_f64();
    let failed: Vec<String> = results.iter().filter(|(_, outcome, _)| outcome.is_err()).map(|(name, _, _)| name.clone()).collect();
    if names.len() > 1 {
        println!("flatch cells: {} built, {} failed, {wall:.1} s on {workers} workers", results.len() - failed.len(), failed.len());
    }
    if let Some(path) = scale_report {
        write(Path::new(&path), &scale_table(&results, &source)?)?;
    }
    if let [(_, Err(problem), _)] = results.as_slice() {
        return Err(problem.clone());
    }
    if !failed.is_empty() {
        return error(format!("cells failed: {}", failed.join(", ")));
    }
    if let Some(path) = report {
        let built: Vec<Built> = results.into_iter().filter_map(|(_, outcome, _)| outcome.ok()).collect();
        write(Path::new(&path), &cells_report(&built, &template, wall, workers)?)?;
    }
    Ok(())
}

fn spent_text(spent: &[Spend]) -> String {
    let mut parts = Vec::new();
    for phase in Phase::all() {
        for engine in [Engine::Z3, Engine::CpSat] {
            let count: u64 = spent.iter().filter(|spend| spend.phase == phase && spend.engine == engine).map(|spend| spend.count).sum();
            if count > 0 {
                parts.push(format!("{} {} {count}", phase.key(), engine.name()));
            }
        }
    }
    parts.join(", ")
}

fn engine_total(spent: &[Spend], engine: Engine) -> u64 {
    spent.iter().filter(|spend| spend.engine == engine).map(|spend| spend.count).sum()
}

/// One row a cell: its width and how one site narrower was decided, or how far the search got.
fn scale_table(results: &[(String, Result<Built>, Attempt)], source: &Path) -> Result<String> {
    let mut text = format!(
        "| Case in `{}` | Devices | Sites | W - 1 decided by | Cuts | z3 | CP-SAT | Spent by phase | Seconds | Outcome |\n|---|---|---|---|---|---|---|---|---|---|\n",
        source.display()
    );
    for (name, outcome, attempt) in results {
        let (sites, narrower, result) = match outcome {
            Ok(built) => (built.sites.to_string(), built.closing.map_or("no proof", Closing::name).to_string(), "drawn".to_string()),
            Err(problem) => ("not decided".into(), attempt.standing.clone(), messages::headline(&problem.0).to_string()),
        };
        text.push_str(&format!(
            "| `{name}` | {} | {sites} | {narrower} | {} | {} | {} | {} | {:.1} | {result} |\n",
            attempt.devices,
            attempt.cuts,
            engine_total(&attempt.spent, Engine::Z3),
            engine_total(&attempt.spent, Engine::CpSat),
            spent_text(&attempt.spent),
            attempt.seconds
        ));
    }
    text.push_str(&rates_table(results));
    Ok(text)
}

/// Wall seconds per million units of each budget part, over every solve of the run, the driver's
/// start included.
fn rates_table(results: &[(String, Result<Built>, Attempt)]) -> String {
    let mut text = String::from("\n| Budget part | Solves | Units | Seconds | Seconds per million units |\n|---|---|---|---|---|\n");
    for phase in Phase::all() {
        for engine in [Engine::Z3, Engine::CpSat] {
            let counts: Vec<u64> = results.iter().flat_map(|(_, _, attempt)| &attempt.spent).filter(|spend| spend.phase == phase && spend.engine == engine && spend.begun).map(|spend| spend.count).collect();
            let seconds: f64 = results.iter().flat_map(|(_, _, attempt)| &attempt.timed).filter(|(p, e, _)| *p == phase && *e == engine).map(|(_, _, seconds)| seconds).sum();
            let units: u64 = counts.iter().sum();
            if counts.is_empty() {
                continue;
            }
            let rate = if units > 0 { format!("{:.2}", seconds / units as f64 * 1.0e6) } else { "no units counted".into() };
            text.push_str(&format!("| `{}` | {} | {units} | {seconds:.1} | {rate} |\n", Part::Phase(phase, engine).key(), counts.len()));
        }
    }
    text
}

fn kit_area(library: &flatch::liberty::Group, kit_cell: &str) -> Result<f64> {
    let cell = library.child("cell", kit_cell).ok_or_else(|| Error(format!("the kit's typical Liberty has no cell {kit_cell}")))?;
    cell.number("area").map_err(|problem| Error(format!("{kit_cell}: {problem}")))
}

fn cells_report(built: &[Built], template: &Template, wall: f64, workers: usize) -> Result<String> {
    let mut text = String::from("# Cells\n\n");
    text.push_str(&format!(
        "Generated by `make report` (its first step is `flatch cells --report`), run on {}. \
The library took {wall:.1} s of wall time with {workers} workers, one cell a worker and one thread a solve. \
Widths are in {} um sites and areas are outline areas at the {} um cell height. \
The relaxation runs on {}, each order's routing on {} and the combined model on {}, chosen by the measurement in the section Solvers. \
Counts are z3's `rlimit count` of each check, parsing left out, and CP-SAT's deterministic time in micro-units, \
each the unit of its own part of the cell budget. Spent gives the count by phase (finding, cut loop, combined model, drawing) and solver. \
W - 1 decided by names the step that closed one site narrower: the relaxation alone, the relaxation with cuts from finding or the cut loop, or the combined model.\n\n",
        chrono::Utc::now().format("%Y-%m-%d %H:%M UTC"),
        template.site as f64 / 1000.0,
        template.height as f64 / 1000.0,
        flatch::proof::RELAXATION_ENGINE.name(),
        flatch::proof::ROUTING_ENGINE.name(),
        COMBINED_ENGINE.name()
    ));
    text.push_str("| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) | Status at W | W - 1 decided by | Cuts | Spent | Seconds |\n|---|---|---|---|---|---|---|---|---|---|\n");
    let kit_library = flatch::liberty::read(&flatch::char::report::kit_liberty(&pdk_root()?, "tt")?).map_err(Error)?;
    for cell in built {
        let (kit, kit_area) = match flatch::char::report::kit_cell(&cell.name) {
            Some(kit) => (kit.to_string(), format!("{:.4}", kit_area(&kit_library, kit)?)),
            None => ("none".into(), "".into()),
        };
        text.push_str(&format!(
            "| `{}` | {} | {:.4} | {} | {} | sat | {} | {} | {} | {:.1} |\n",
            cell.name,
            cell.sites,
            cell.area_um2,
            kit,
            kit_area,
            cell.closing.map_or("no proof", Closing::name),
            cell.cuts,
            spent_text(&cell.spent),
            cell.seconds
        ));
    }
    text.push_str("\n## Solves\n\n| Cell | Model | Sites | Solver | Status | Count |\n|---|---|---|---|---|---|\n");
    for cell in built {
        for record in &cell.records {
            let file = record.solution.path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
            text.push_str(&format!("| `{}` | `{file}` | {} | {} | {} | {} |\n", cell.name, record.sites, record.solution.engine.name(), record.solution.status.name(), record.solution.resources));
        }
        let drawing = &cell.drawing;
        let file = drawing.path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
        let status = match drawing.drawn {
            flatch::proof::Drawn::Objective => drawing.status.to_string(),
            other => format!("{}, drawn from the {} solution", drawing.status, other.name()),
        };
        text.push_str(&format!("| `{}` | `{file}` | {} | z3 | {status} | {} |\n", cell.name, drawing.sites, drawing.count));
    }
    Ok(text)
}

// PROOF RECORDS AND SOLVER

/// The default budget with every --budget of the command line set on it.
fn budget_of(arguments: &[String]) -> Result<Budget> {
    let mut budget = Budget::default();
    for text in options(arguments, "--budget")? {
        budget.set(&text)?;
    }
    Ok(budget)
}

fn check_proof_command(arguments: &[String]) -> Result<()> {
    // Each record replays against the folder that holds the schematic it names.
    let sources: Vec<PathBuf> = options(arguments, "--source")?.into_iter().map(PathBuf::from).collect();
    if sources.is_empty() {
        return error("check-proof needs --source, the folder of the schematics");
    }
    let (every_row, flags) = flag(arguments, "--all-rows");
    let records = positional(&flags, &["--source", "--pending", "--budget"]);
    let budget = budget_of(arguments)?;
    let rows = pending_rows(&pending_list(arguments)?)?;
    if records.is_empty() {
        return error("check-proof needs at least one record");
    }
    let template = load_template()?;
    let solver = Solver::from_environment(Path::new("."));
    let problem_of = |schematic: &Path| -> Result<Problem> { Problem::new(&Cell::read(schematic)?, &template) };
    // Records replay side by side; the solver holds its processes to one a worker.
    let results = flatch::proof::each(records.len(), |number| replay(Path::new(&records[number]), &sources, &problem_of, &solver, &rows, &budget), |_| false);
    let mut cells = Vec::new();
    for (path, checked) in records.iter().zip(results) {
        let checked = checked?;
        let orders = match checked.enumerated {
            Some((orders, on_cp_sat)) => format!("; all {orders} orders refuted at {} sites, {on_cp_sat} of them on cp-sat", checked.sites - 1),
            None => String::new(),
        };
        let narrower = if checked.undecided { "undecided" } else { "unsat" };
        println!("{path}: {} sites, {narrower} at {} ({} models solved again, {} cuts){orders}", checked.sites, checked.sites - 1, checked.resolved, checked.cuts);
        cells.push(checked.cell);
    }

    // A row outlives its reason where no record of its cell is checked.
    if every_row {
        if let Some(row) = rows.iter().find(|row| !cells.contains(row)) {
            return error(format!("the pending list holds todo:proof:{row}, but no record of {row} was checked"));
        }
    }
    Ok(())
}

fn solve_command(arguments: &[String]) -> Result<()> {
    let limit: u64 = option(arguments, "--limit")?
        .ok_or_else(|| Error("solve needs --limit".into()))?
        .parse()
        .map_err(|_| Error("--limit takes a whole number".into()))?;
    let mut assumptions = Vec::new();
    for (at, argument) in arguments.iter().enumerate() {
        if argument == "--assume" {
            assumptions.push(arguments.get(at + 1).cloned().ok_or_else(|| Error("--assume needs a literal".into()))?);
        }
    }
    let files = positional(arguments, &["--limit", "--assume"]);
    let [model] = files.as_slice() else {
        return error("solve takes one model");
    };
    let solution = Solver::from_environment(Path::new(".")).solve_file(Path::new(model), limit, &assumptions)?.decided(limit)?;
    println!("{}", solution.status.name());
    for literal in &solution.core {
        println!("{literal}");
    }
    eprintln!("{model}: {} {} spent by {}", solution.resources, solution.engine.unit(), solution.engine.name());
    Ok(())
}

// CHARACTERISATION
fn char_command(arguments: &[String]) -> Result<()> {
    let valued = ["--netlists", "--lef", "--out", "--runs", "--ngspice", "--report"];
    let mut cells = Vec::new();
    let mut at = 0;
    while at < arguments.len() {
        if valued.contains(&arguments[at].as_str()) {
            at += 2;
            continue;
        }
        if arguments[at].starts_with("--") {
            return error(format!("char: unknown option {}", arguments[at]));
        }
        cells.push(arguments[at].clone());
        at += 1;
    }
    let path = |name: &str, default: &str| -> Result<PathBuf> { Ok(PathBuf::from(option(arguments, name)?.unwrap_or_else(|| default.into()))) };
    let options = flatch::char::Options {
        cells: if cells.is_empty() { flatch::char::default_cells() } else { cells.iter().map(|name| flatch::char::cells::spec(name).copied()).collect::<Result<_>>()? },
        netlists: path("--netlists", "build/extracted")?,
        lef: path("--lef", "build/lef")?,
        out: path("--out", "build/lib")?,
        runs: path("--runs", "build/char/run")?,
        limits: PathBuf::from(LIMITS),
        ngspice: option(arguments, "--ngspice")?.unwrap_or_else(|| "ngspice".into()),
        pdk_root: pdk_root()?,
        command: "flatch char (make char)".into(),
    };
    let started = chrono::Utc::now();
    let results = flatch::char::characterise(&options)?;
    if let Some(report) = option(arguments, "--report")? {
        let when = started.format("%Y-%m-%d %H:%M UTC").to_string();
        let command = format!("flatch {}", std::iter::once("char").chain(arguments.iter().map(String::as_str)).collect::<Vec<_>>().join(" "));
        let text = flatch::char::report::write(&results, &options.pdk_root, &command, &when)?;
        std::fs::write(&report, text).map_err(|problem| Error(format!("{report}: {problem}")))?;
        println!("wrote {report}");
    }
    Ok(())
}

fn verilog_command(arguments: &[String]) -> Result<()> {
    let library = PathBuf::from(option(arguments, "--lib")?.unwrap_or_else(|| "build/lib/flatch_tt.lib".into()));
    let out = PathBuf::from(option(arguments, "--out")?.unwrap_or_else(|| "build/verilog".into()));
    flatch::char::verilog::write_all(&library, &out)
}

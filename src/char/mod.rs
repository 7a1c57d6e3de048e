pub mod cells;
pub mod deck;
pub mod figures;
pub mod report;
pub mod run;
pub mod verilog;
pub mod writer;

use crate::{error, Error, Result};
use cells::{sides, states, state_when, CellSpec, Kind, Side};
use deck::Deck;
use figures::{CellFigures, SideTables};
use run::{Simulator, Values};
use std::path::{Path, PathBuf};
use std::time::Instant;

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

// CORNERS
/// The corners of the specification, tt and ss both required.
pub fn corners(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).map_err(|problem| Error(format!("{}: {problem}", path.display())))?;
    let table: toml::Table = text.parse().map_err(|problem| Error(format!("{}: {problem}", path.display())))?;
    let mut found: Vec<Corner> = Vec::new();
    for entry in table.get("corner").and_then(|value| value.as_array()).map(Vec::as_slice).unwrap_or(&[]) {
        let field = |key: &str| entry.get(key).ok_or_else(|| Error(format!("{}: a corner has no {key}", path.display())));
        let text_of = |key: &str| field(key)?.as_str().map(str::to_string).ok_or_else(|| Error(format!("{}: corner {key} is not a string", path.display())));
        let number_of = |key: &str| {
            let value = field(key)?;
            value.as_float().or_else(|| value.as_integer().map(|whole| whole as f64)).ok_or_else(|| Error(format!("{}: corner {key} is not a number", path.display())))
        };
        let corner = Corner { name: text_of("name")?, process: text_of("process")?, vdd: number_of("vdd")?, temp: number_of("temp")? };
        if found.iter().any(|other| other.name == corner.name) {
            return error(format!("{}: corner {} is given twice", path.display(), corner.name));
        }
        found.push(corner);
    }
    for name in ["tt", "ss"] {
        if !found.iter().any(|corner| corner.name == name) {
            return error(format!("{}: corner {name} is missing", path.display()));
        }
    }
    Ok(found)
}

// RUNS
/// One ngspice run of a cell at a corner.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Run {
    Delay { side: usize, slew: usize, load: usize },
    Leakage { state: usize },
}

/// Every run of a cell at one corner: 25 grid points for every side state of every input, and
/// one operating point for every input state.
pub fn runs(cell: &CellSpec) -> Result<Vec<Run>> {
    let mut found = Vec::new();
    for side in 0..sides(cell)?.len() {
        for slew in 0..deck::SLEWS_NS.len() {
            for load in 0..deck::LOADS_PF.len() {
                found.push(Run::Delay { side, slew, load });
            }
        }
    }
    found.extend((0..states(cell).len()).map(|state| Run::Leakage { state }));
    Ok(found)
}

/// The cell's runs at a corner, printed, and failed when above the cell's stated limit.
pub fn counted_runs(cell: &CellSpec, corner: &str) -> Result<Vec<Run>> {
    let planned = runs(cell)?;
    println!("{} at {corner}: {} ngspice runs (limit {})", cell.name, planned.len(), cell.runs);
    if planned.len() > cell.runs {
        return error(format!("{} at {corner}: {} ngspice runs, above the limit of {} in src/char/cells.rs", cell.name, planned.len(), cell.runs));
    }
    Ok(planned)
}

// OUTLINE
pub fn outline_area(lef: &Path) -> Result<f64> {
    let text = std::fs::read_to_string(lef).map_err(|problem| Error(format!("{}: {problem}", lef.display())))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"SIZE") && words.len() >= 4 && words[2] == "BY" {
            let width: f64 = words[1].parse().map_err(|_| Error(format!("{}: SIZE {} is not a number", lef.display(), words[1])))?;
            let height: f64 = words[3].parse().map_err(|_| Error(format!("{}: SIZE height {} is not a number", lef.display(), words[3])))?;
            return Ok(width * height);
        }
    }
    error(format!("{}: no SIZE", lef.display()))
}

// CHARACTERISATION
pub struct Options {
    pub cells: Vec<CellSpec>,
    pub netlists: PathBuf,
    pub lef: PathBuf,
    pub out: PathBuf,
    pub runs: PathBuf,
    pub limits: PathBuf,
    pub ngspice: String,
    pub pdk_root: PathBuf,
    pub command: String,
}

/// Figures of one corner, with its run count and wall time.
pub struct CornerResult {
    pub corner: Corner,
    pub cells: Vec<CellFigures>,
    pub runs: Vec<(String, usize, usize)>, // cell, runs, limit
    pub seconds: f64,
}

struct Planned {
    spec: CellSpec,
    netlist: PathBuf,
    ports: Vec<String>,
    sides: Vec<Side>,
    states: Vec<Vec<bool>>,
}

pub fn default_cells() -> Vec<CellSpec> {
    cells::CELLS.iter().filter(|cell| cell.kind != Kind::Latch).copied().collect()
}

pub fn characterise(options: &Options) -> Result<Vec<CornerResult>> {
    let corners = corners(&options.limits)?;
    let mut planned = Vec::new();
    let mut bare = Vec::new();
    for spec in &options.cells {
        let name = spec.name;
        let area = outline_area(&options.lef.join(format!("{name}.lef")))?;
        match spec.kind {
            Kind::NoLogic => bare.push((spec.name, area)),
            Kind::Latch => return error(format!("{name}: the latch's constraints are not characterised yet")),
            Kind::Combinational => {
                let netlist = options.netlists.join(format!("{name}.spice"));
                let ports = run::ports(&netlist, name)?;
                let mut expected: Vec<&str> = spec.inputs.iter().copied().chain([spec.output, "VDD", "VSS"]).collect();
                let mut given: Vec<&str> = ports.iter().map(String::as_str).collect();
                expected.sort_unstable();
                given.sort_unstable();
                if expected != given {
                    return error(format!("{}: {name} has ports {}, not {}", netlist.display(), ports.join(" "), expected.join(" ")));
                }
                let netlist = netlist.canonicalize().map_err(|problem| Error(format!("{}: {problem}", netlist.display())))?;
                planned.push((Planned { spec: *spec, netlist, ports, sides: sides(spec)?, states: states(spec) }, area));
            }
        }
    }

    let simulator = Simulator::new(&options.ngspice, &options.runs, &options.pdk_root)?;
    std::fs::create_dir_all(&options.out).map_err(|problem| Error(format!("{}: {problem}", options.out.display())))?;
    let mut results = Vec::new();
    for corner in &corners {
        let started = Instant::now();
        let mut decks: Vec<(usize, Deck)> = Vec::new();
        let mut counts = Vec::new();
        for (index, (cell, _)) in planned.iter().enumerate() {
            let netlist = cell.netlist.display().to_string();
            let cell_runs = counted_runs(&cell.spec, &corner.name)?;
            counts.push((cell.spec.name.to_string(), cell_runs.len(), cell.spec.runs));
            for job in cell_runs {
                let deck = match job {
                    Run::Delay { side, slew, load } => deck::delay(&cell.spec, corner, &netlist, &cell.ports, &cell.sides[side], slew, load),
                    Run::Leakage { state } => deck::leakage(&cell.spec, corner, &netlist, &cell.ports, &cell.states[state]),
                };
                decks.push((index, deck));
            }
        }

        let outcomes: Vec<Result<Values>> = crate::proof::each_on(decks.len(), |worker, number| simulator.run(worker, &decks[number].1), |_| false);

        // Every failed run is named before the corner fails.
        let failures: Vec<String> = outcomes
            .iter()
            .zip(&decks)
            .filter_map(|(outcome, (cell, _))| outcome.as_ref().err().map(|problem| format!("{}: {problem}", planned[*cell].0.spec.name)))
            .collect();
        if !failures.is_empty() {
            return error(failures.join("\n"));
        }
        let values: Vec<Values> = outcomes.into_iter().map(|outcome| outcome.expect("checked")).collect();

        let mut figures = Vec::new();
        let mut at = 0;
        for (cell, area) in &planned {
            let named = |problem: Error, deck: &Deck| Error(format!("{}: deck {}.sp in {}: {}", cell.spec.name, deck.name, options.runs.display(), problem.0));
            let mut tables = Vec::new();
            for side in &cell.sides {
                let runs = &values[at..at + 25];
                let table = figures::side_tables(side, corner, runs).map_err(|(place, problem)| named(problem, &decks[at + place].1))?;
                tables.push(table);
                at += 25;
            }
            let mut leakage = Vec::new();
            for state in &cell.states {
                let power = figures::leakage_pw(&values[at], corner).map_err(|problem| named(problem, &decks[at].1))?;
                leakage.push((state_when(&cell.spec, state), power));
                at += 1;
            }
            figures.push(cell_figures(&cell.spec, *area, &tables, leakage)?);
        }

        let text = writer::library(corner, &options.command, &figures, &bare);
        let path = options.out.join(format!("flatch_{}.lib", corner.name));
        std::fs::write(&path, text).map_err(|problem| Error(format!("{}: {problem}", path.display())))?;
        let seconds = started.elapsed().as_secs_f64();
        println!("wrote {} ({} runs in {seconds:.1} s)", path.display(), decks.len());
        results.push(CornerResult { corner: corner.clone(), cells: figures, runs: counts, seconds });
    }
    Ok(results)
}

pub fn cell_figures(spec: &CellSpec, area: f64, tables: &[SideTables], leakage: Vec<(String, f64)>) -> Result<CellFigures> {
    let cell_leakage_pw = figures::worst(leakage.iter().map(|(_, power)| ((), *power)), &format!("{} leakage", spec.name))?.1;
    Ok(CellFigures {
        spec: *spec,
        area_um2: area,
        arcs: figures::arcs(spec, tables)?,
        pins: figures::pins(spec, tables)?,
        leakage_pw: leakage,
        cell_leakage_pw,
    })
}

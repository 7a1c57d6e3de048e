use flatch::netlist::Cell;
use flatch::place::{placement_model, Problem};
use flatch::proof::{width_search, Search, CELL_BUDGET};
use flatch::route::routing_model;
use flatch::rules::Rules;
use flatch::smt::{Answer, Model, Solver};
use flatch::template::Template;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

const CASES: &str = "tests/cases/width";
const EXTENSIONS: [&str; 2] = ["smt2", "pbtxt"];

struct Run {
    status: String,
    count: u64,
    seconds: f64,
}

fn solve(solver: &Solver, model: &Model, path: &Path) -> Run {
    let begun = Instant::now();
    let answer = solver.solve(model, path, CELL_BUDGET, &[]);
    let seconds = begun.elapsed().as_secs_f64();
    match answer {
        Ok(Answer::Decided(solution)) => Run { status: solution.status.name().into(), count: solution.resources, seconds },
        Ok(Answer::RunOut { resources, .. }) => Run { status: "unknown".into(), count: resources, seconds },
        Err(problem) => {
            eprintln!("{problem}");
            Run { status: "error".into(), count: 0, seconds }
        }
    }
}

fn schematics() -> Vec<PathBuf> {
    let mut cases: Vec<PathBuf> = std::fs::read_dir(CASES)
        .expect("the width cases")
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "spice"))
        .collect();
    cases.sort();
    cases.insert(0, PathBuf::from("cells/fl_inv_1.spice"));
    cases
}

/// Load and check seconds of each file, timed inside one Python process.
fn in_process(solver: &Solver, files: &[PathBuf]) -> BTreeMap<PathBuf, (f64, f64)> {
    let output = Command::new(&solver.python).arg("benches/solver/timing.py").args(files).output().expect("timing.py runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .map(|line| {
            let reply: serde_json::Value = serde_json::from_str(line).expect("a timing line");
            let seconds = |key: &str| reply[key].as_f64().expect("seconds");
            (PathBuf::from(reply["file"].as_str().expect("file")), (seconds("load"), seconds("check")))
        })
        .collect()
}

fn main() {
    let output = PathBuf::from(std::env::var("FLATCH_BENCH").unwrap_or_else(|_| "/tmp/cpsat".into()));
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
    let template = Template::derive(&Rules::load(&pdk_root, "ihp-sg13g2").expect("kit rules")).expect("template");
    let solver = Solver::from_environment(Path::new("."));

    // DRIVER START-UP
    // Every solve starts Python and imports its engine, and the driver's wall time includes that.
    let mut startup = Vec::new();
    for extension in EXTENSIONS {
        let mut trivial = Model::default();
        let flag = trivial.boolean("flag");
        trivial.assert(flag);
        let runs: Vec<f64> = (0..3).map(|_| solve(&solver, &trivial, &output.join(format!("startup.{extension}"))).seconds).collect();
        startup.push(runs.iter().copied().fold(f64::INFINITY, f64::min));
    }

    // MODELS AT W AND W - 1
    let mut rows = Vec::new();
    for schematic in schematics() {
        let cell = Cell::read(&schematic).expect("schematic");
        let problem = Problem::new(&cell, &template).expect("problem");
        let folder = output.join(&cell.name);
        std::fs::create_dir_all(&folder).expect("output folder");
        let mut search = Search::new(&problem, &solver, &folder.join("search"), CELL_BUDGET).expect("search");
        let found = width_search(&mut search).expect("width");
        for sites in [found.sites, found.sites - 1] {
            let models = [
                (format!("place_w{sites}"), placement_model(&problem, sites, &[]).model),
                (format!("route_w{sites}"), routing_model(&problem, sites, &found.order, false).expect("routing").model),
            ];
            for (stem, model) in models {
                let paths: Vec<PathBuf> = EXTENSIONS.iter().map(|extension| folder.join(format!("{stem}.{extension}"))).collect();
                let runs: Vec<Run> = paths.iter().map(|path| solve(&solver, &model, path)).collect();
                rows.push((format!("{}/{stem}", cell.name), paths, runs));
            }
        }
    }
    let files: Vec<PathBuf> = rows.iter().flat_map(|(_, paths, _)| paths.clone()).collect();
    let timed = in_process(&solver, &files);

    // TABLE
    let mut table = String::from(
        "| Model | z3 status | z3 count | z3 s | z3 check s | CP-SAT status | CP-SAT count | CP-SAT s | CP-SAT load s | CP-SAT check s |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
    );
    let mut totals = [0.0f64; 4];
    for (name, paths, runs) in &rows {
        let (z3, cpsat) = (timed[&paths[0]], timed[&paths[1]]);
        for (total, seconds) in totals.iter_mut().zip([runs[0].seconds, z3.1, runs[1].seconds, cpsat.1]) {
            *total += seconds;
        }
        let _ = writeln!(
            table,
            "| `{name}` | {} | {} | {:.3} | {:.3} | {} | {} | {:.3} | {:.3} | {:.3} |",
            runs[0].status, runs[0].count, runs[0].seconds, z3.1, runs[1].status, runs[1].count, runs[1].seconds, cpsat.0, cpsat.1
        );
    }
    let _ = writeln!(
        table,
        "| total | | | {:.2} | {:.3} | | | {:.2} | | {:.3} |\n\nDriver start-up on a one-literal model: z3 {:.3} s, CP-SAT {:.3} s.",
        totals[0], totals[1], totals[2], totals[3], startup[0], startup[1]
    );
    std::fs::write(output.join("table.md"), &table).expect("table");
    print!("{table}");
}

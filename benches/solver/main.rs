use flatch::netlist::Cell;
use flatch::place::{placement_model, Problem};
use flatch::route::routing_model;
use flatch::rules::Rules;
use flatch::smt::{Answer, Model, Solver};
use flatch::template::Template;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

const EXTENSIONS: [&str; 2] = ["smt2", "pbtxt"];
const LIMIT: u64 = 4_000_000_000;
/// Cells whose routing is measured too; fl_xnor2_1's order at 9 sites takes about 20 s on each solver.
const ROUTED_DEVICES: usize = 12;

// CELLS AND WIDTHS
// Each cell at the width the library or the cases reach, and one site narrower.
const CELLS: &[(&str, i64)] = &[
    ("cells/fl_inv_1.spice", 3),
    ("tests/cases/width/stacked_inverter.spice", 3),
    ("tests/cases/width/unequal_inverter.spice", 3),
    ("tests/cases/width/long_gates.spice", 5),
    ("tests/cases/width/stack3_inverter.spice", 4),
    ("tests/cases/width/taper_stack.spice", 4),
    ("tests/cases/width/c2mos_stage.spice", 4),
    ("tests/cases/scale/nand2.spice", 4),
    ("tests/cases/scale/aoi21.spice", 5),
    ("tests/cases/scale/buf4.spice", 6),
    ("cells/fl_xnor2_1.spice", 9),
];

struct Run {
    status: String,
    count: u64,
    seconds: f64,
}

fn solve(solver: &Solver, model: &Model, path: &Path, assumptions: &[String]) -> Run {
    let begun = Instant::now();
    let answer = solver.solve(model, path, LIMIT, assumptions);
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

fn main() {
    let output = PathBuf::from(std::env::var("FLATCH_BENCH").unwrap_or_else(|_| "/tmp/flatch-bench".into()));
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
    let template = Template::derive(&Rules::load(&pdk_root, "ihp-sg13g2").expect("kit rules")).expect("template");
    let solver = Solver::from_environment(Path::new("."));
    let mut table = String::from("| Model | z3 status | z3 count | z3 s | CP-SAT status | CP-SAT count | CP-SAT s |\n|---|---|---|---|---|---|---|\n");
    let mut totals = [[0.0f64; 2]; 2];
    for (schematic, sites) in CELLS {
        let cell = Cell::read(Path::new(schematic)).expect("schematic");
        let problem = Problem::new(&cell, &template).expect("problem");
        let folder = output.join(&cell.name);
        std::fs::create_dir_all(&folder).expect("output folder");

        // the order that the relaxation at W proposes first, from z3
        let first = placement_model(&problem, *sites, &[], true);
        let proposal = solver.solve(&first.model, &folder.join("order.smt2"), LIMIT, &[]).and_then(|answer| answer.decided(LIMIT)).expect("relaxation at W");
        let order = first.layout.order(&proposal).expect("order");

        for width in [*sites, sites - 1] {
            let mut models = vec![(format!("place_w{width}"), placement_model(&problem, width, &[], true).model, Vec::new(), 0)];
            if problem.devices().len() <= ROUTED_DEVICES {
                let routing = routing_model(&problem, width, true);
                let literals = routing.layout.literals(&order);
                models.push((format!("route_w{width}"), routing.model, literals, 1));
            }
            for (stem, model, literals, kind) in models {
                let runs: Vec<Run> = EXTENSIONS.iter().map(|extension| solve(&solver, &model, &folder.join(format!("{stem}.{extension}")), &literals)).collect();
                for (engine, run) in runs.iter().enumerate() {
                    totals[kind][engine] += run.seconds;
                }
                let _ = writeln!(
                    table,
                    "| `{}/{stem}` | {} | {} | {:.1} | {} | {} | {:.1} |",
                    cell.name, runs[0].status, runs[0].count, runs[0].seconds, runs[1].status, runs[1].count, runs[1].seconds
                );
                println!("{}/{stem} done", cell.name);
            }
        }
    }
    let _ = writeln!(
        table,
        "| relaxations, total | | | {:.1} | | | {:.1} |\n| routings, total | | | {:.1} | | | {:.1} |",
        totals[0][0], totals[0][1], totals[1][0], totals[1][1]
    );
    std::fs::write(output.join("table.md"), &table).expect("table");
    print!("{table}");
}

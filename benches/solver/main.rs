use flatch::netlist::Cell;
use flatch::place::{placement_model, Problem};
use flatch::route::{drawing_model, routing_model};
use flatch::rules::Rules;
use flatch::smt::Model;
use flatch::solver::{model_text, Answer, Solution, Solver, Status};
use flatch::template::Template;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

const EXTENSIONS: [&str; 2] = ["smt2", "pbtxt"];
const LIMIT: u64 = 4_000_000_000;
/// Cells whose routing is measured too, up to the 12 devices of fl_xnor2_1.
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
    ("cells/fl_xnor2_1.spice", 8),
];

// SCALE CASES
// Each case at the width the search reaches, with every model kind the search solves.
const SCALE: &[(&str, i64)] = &[
    ("tests/cases/scale/nand2.spice", 4),
    ("tests/cases/scale/aoi21.spice", 5),
    ("tests/cases/scale/buf4.spice", 6),
    ("tests/cases/scale/mux2.spice", 9),
    ("tests/cases/scale/bufchain.spice", 10),
    ("tests/cases/scale/c2mos_latch.spice", 9),
];

// LIMITS BY KIND
// z3 resource count, then CP-SAT deterministic time in micro-seconds, as solve.py --limit takes them
const RELAXATION_LIMITS: [u64; 2] = [300_000_000, 100_000_000];
const ORDER_LIMITS: [u64; 2] = [300_000_000, 60_000_000];
const COMBINED_LIMITS: [u64; 2] = [300_000_000, 60_000_000];
const DRAWING_LIMITS: [u64; 2] = [100_000_000, 60_000_000];

#[derive(Clone, Copy)]
enum Kind {
    Relaxation,
    Order,
    Combined,
    Drawing,
}

const KINDS: [Kind; 4] = [Kind::Relaxation, Kind::Order, Kind::Combined, Kind::Drawing];

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::Relaxation => "relaxation",
            Kind::Order => "per-order routing",
            Kind::Combined => "combined",
            Kind::Drawing => "drawing",
        }
    }

    fn limits(self) -> [u64; 2] {
        match self {
            Kind::Relaxation => RELAXATION_LIMITS,
            Kind::Order => ORDER_LIMITS,
            Kind::Combined => COMBINED_LIMITS,
            Kind::Drawing => DRAWING_LIMITS,
        }
    }
}

struct Run {
    status: String,
    count: u64,
    seconds: f64,
    solution: Option<Solution>,
}

impl Run {
    fn columns(&self) -> String {
        format!("{} | {} | {:.1}", self.status, self.count, self.seconds)
    }
}

/// The same text in a solver's status, count and seconds columns.
fn filler(text: &str) -> String {
    format!("{text} | {text} | {text}")
}

fn solve(solver: &Solver, model: &Model, path: &Path, limit: u64, assumptions: &[String]) -> Run {
    let begun = Instant::now();
    let answer = solver.solve(model, path, limit, assumptions);
    let seconds = begun.elapsed().as_secs_f64();
    match answer {
        Ok(Answer::Decided(solution)) => Run { status: solution.status.name().into(), count: solution.resources, seconds, solution: Some(solution) },
        Ok(Answer::RunOut { resources, .. }) => Run { status: "unknown".into(), count: resources, seconds, solution: None },
        Err(problem) => {
            eprintln!("{problem}");
            Run { status: "error".into(), count: 0, seconds, solution: None }
        }
    }
}

/// One model of a scale case on both solvers, each under its limit for the kind. A solver whose
/// language the model can't be written in gets no run, and the reason goes to stderr.
fn solve_both(solver: &Solver, model: &Model, stem: &Path, kind: Kind, assumptions: &[String]) -> Vec<Option<Run>> {
    EXTENSIONS
        .iter()
        .zip(kind.limits())
        .map(|(extension, limit)| {
            let path = stem.with_extension(extension);
            match model_text(model, &path) {
                Ok(_) => Some(solve(solver, model, &path, limit, assumptions)),
                Err(problem) => {
                    eprintln!("{problem}");
                    None
                }
            }
        })
        .collect()
}

/// A scale row, with each run's seconds added to its kind's total. A solver with no run shows
/// "not translated".
fn scale_row(table: &mut String, totals: &mut [[f64; 2]; 4], case: &str, kind: Kind, sites: i64, runs: &[Option<Run>]) {
    let mut columns = Vec::new();
    for (engine, run) in runs.iter().enumerate() {
        match run {
            Some(run) => {
                totals[kind as usize][engine] += run.seconds;
                columns.push(run.columns());
            }
            None => columns.push(filler("not translated")),
        }
    }
    let _ = writeln!(table, "| `{case}` | {} | {sites} | {} | {} |", kind.name(), columns[0], columns[1]);
    println!("scale/{case}/{} at {sites} sites done", kind.name());
}

/// A scale row with no solve, the reason in every solver column.
fn filler_row(table: &mut String, case: &str, kind: Kind, sites: i64, text: &str) {
    let _ = writeln!(table, "| `{case}` | {} | {sites} | {} | {} |", kind.name(), filler(text), filler(text));
    println!("scale/{case}/{} at {sites} sites: {text}", kind.name());
}

fn main() {
    let output = PathBuf::from(std::env::var("FLATCH_BENCH").unwrap_or_else(|_| "/tmp/flatch-bench".into()));
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
    let template = Template::derive(&Rules::load(&pdk_root, "ihp-sg13g2").expect("kit rules")).expect("template");
    let solver = Solver::from_environment(Path::new("."));

    // CELLS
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
                let runs: Vec<Run> = EXTENSIONS.iter().map(|extension| solve(&solver, &model, &folder.join(format!("{stem}.{extension}")), LIMIT, &literals)).collect();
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

    // SCALE CASES
    table.push_str("\nScale cases, one row a model kind, with the z3 and CP-SAT limits of each kind set in benches/solver/main.rs.\n\n");
    table.push_str("| Case | Kind | Sites | z3 status | z3 count | z3 s | CP-SAT status | CP-SAT count | CP-SAT s |\n|---|---|---|---|---|---|---|---|---|\n");
    let mut kind_totals = [[0.0f64; 2]; 4];
    for (schematic, sites) in SCALE {
        let cell = Cell::read(Path::new(schematic)).expect("schematic");
        let problem = Problem::new(&cell, &template).expect("problem");
        let folder = output.join("scale").join(&cell.name);
        std::fs::create_dir_all(&folder).expect("output folder");
        let narrower = sites - 1;

        // relaxation at W - 1
        let relaxation = placement_model(&problem, narrower, &[], true);
        let runs = solve_both(&solver, &relaxation.model, &folder.join(format!("place_w{narrower}")), Kind::Relaxation, &[]);
        scale_row(&mut table, &mut kind_totals, &cell.name, Kind::Relaxation, narrower, &runs);

        // The first order comes from CP-SAT, as in the search, and is not a row of its own.
        let first = placement_model(&problem, *sites, &[], true);
        let first_path = folder.join(format!("propose_w{sites}.pbtxt"));
        let order = solver
            .solve(&first.model, &first_path, RELAXATION_LIMITS[1], &[])
            .and_then(|answer| answer.decided(RELAXATION_LIMITS[1]))
            .and_then(|proposal| match proposal.status {
                Status::Sat => first.layout.order(&proposal),
                Status::Unsat => Err(flatch::Error(format!("{}: the relaxation at {sites} sites is unsat", first_path.display()))),
            });
        let order = order.map_err(|problem| eprintln!("{problem}")).ok();

        // per-order routing at W
        let mut routed = None;
        match &order {
            Some(order) => {
                let routing = routing_model(&problem, *sites, true);
                let literals = routing.layout.literals(order);
                let mut runs = solve_both(&solver, &routing.model, &folder.join(format!("route_w{sites}")), Kind::Order, &literals);
                scale_row(&mut table, &mut kind_totals, &cell.name, Kind::Order, *sites, &runs);
                routed = runs[0].as_mut().and_then(|run| run.solution.take()).filter(|solution| solution.status == Status::Sat);
            }
            None => filler_row(&mut table, &cell.name, Kind::Order, *sites, "no order"),
        }

        // combined at W - 1
        let combined = routing_model(&problem, narrower, true);
        let runs = solve_both(&solver, &combined.model, &folder.join(format!("combined_w{narrower}")), Kind::Combined, &[]);
        scale_row(&mut table, &mut kind_totals, &cell.name, Kind::Combined, narrower, &runs);

        // drawing at W
        let (Some(order), Some(routed)) = (&order, &routed) else {
            filler_row(&mut table, &cell.name, Kind::Drawing, *sites, "no routed order");
            continue;
        };
        match drawing_model(&problem, routing_model(&problem, *sites, true), order, routed) {
            Ok(drawing) => {
                let runs = solve_both(&solver, &drawing.model, &folder.join(format!("draw_w{sites}")), Kind::Drawing, &[]);
                scale_row(&mut table, &mut kind_totals, &cell.name, Kind::Drawing, *sites, &runs);
            }
            Err(problem) => {
                eprintln!("{problem}");
                filler_row(&mut table, &cell.name, Kind::Drawing, *sites, "error");
            }
        }
    }
    for kind in KINDS {
        let [z3, cpsat] = kind_totals[kind as usize];
        let _ = writeln!(table, "| total | {} | | | | {z3:.1} | | | {cpsat:.1} |", kind.name());
    }

    std::fs::write(output.join("table.md"), &table).expect("table");
    print!("{table}");
}

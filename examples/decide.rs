use flatch::netlist::Cell;
use flatch::place::Problem;
use flatch::proof::{Budget, Search, Verdict};
use flatch::rules::Rules;
use flatch::smt::Solver;
use flatch::template::Template;
use std::path::{Path, PathBuf};

fn main() {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let rules = Rules::load(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), "ihp-sg13g2").unwrap();
    let template = Template::derive(&rules).unwrap();
    let problem = Problem::new(&Cell::read(Path::new(&arguments[0])).unwrap(), &template).unwrap();
    let sites: i64 = arguments[1].parse().unwrap();
    let solver = Solver::from_environment(Path::new("."));
    let mut search = Search::new(&problem, &solver, Path::new(&arguments[2]), { let mut budget = Budget::default(); budget.set("cuts:z3=5000000000").unwrap(); budget.set("combined:z3=5000000000").unwrap(); budget }).unwrap();
    let started = std::time::Instant::now();
    let verdict = search.decide(sites);
    for record in search.widths.iter().flat_map(|width| &width.records) {
        println!("{} {} {} {} core {:?}", record.sites, record.stage, record.solution.status.name(), record.solution.resources, record.solution.core);
    }
    match verdict {
        Ok(Verdict::Possible(order, _)) => println!("possible {order:?}"),
        Ok(Verdict::Impossible) => println!("impossible"),
        Err(problem) => println!("error {problem}"),
    }
    println!("{:.1} s", started.elapsed().as_secs_f64());
}

mod common;

use common::{kit_template, scratch};
use flatch::cpsat::from_smt;
use flatch::netlist::Cell;
use flatch::place::{placement_model, Problem};
use flatch::route::routing_model;
use flatch::smt::{evaluate, Model};
use flatch::solver::{Engine, Solution, Solver, Status};
use std::path::Path;

fn assertions(smt: &str) -> Vec<&str> {
    smt.lines().filter_map(|line| line.strip_prefix("(assert ").and_then(|rest| rest.strip_suffix(')'))).collect()
}

const LIMIT: u64 = 400_000_000;

fn solved(path: &Path, assumptions: &[String]) -> Solution {
    let solver = Solver::from_environment(Path::new("."));
    solver.solve_file(path, LIMIT, assumptions).unwrap().decided(LIMIT).unwrap()
}

/// Solves the model with both engines; they must agree, and a CP-SAT model must satisfy every assertion.
fn agree(smt: &str, folder: &Path, stem: &str, assumptions: &[String]) -> Status {
    let (z3_path, cpsat_path) = (folder.join(format!("{stem}.smt2")), folder.join(format!("{stem}.pbtxt")));
    std::fs::write(&z3_path, smt).unwrap();
    std::fs::write(&cpsat_path, from_smt(smt).unwrap()).unwrap();
    let (z3, cpsat) = (solved(&z3_path, assumptions), solved(&cpsat_path, assumptions));
    assert_eq!((z3.engine, cpsat.engine), (Engine::Z3, Engine::CpSat));
    assert_eq!(z3.status, cpsat.status, "{stem}: z3 and CP-SAT disagree");
    if cpsat.status == Status::Sat {
        for term in assertions(smt) {
            assert_eq!(evaluate(term, &cpsat.values).unwrap(), 1, "{stem}: CP-SAT's model breaks {term}");
        }
    }
    cpsat.status
}

// SOLVER CASES

#[test]
fn solver_cases_translate_or_fail_for_a_stated_reason() {
    let refused = [
        ("garbled", "unbalanced"),
        ("undeclared", "undeclared"),
        ("undecided", "declare-fun"),
    ];
    let folder = scratch("cpsat_solver_cases");
    let mut translated = Vec::new();
    for entry in std::fs::read_dir("tests/cases/solver").unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_none_or(|extension| extension != "smt2") {
            continue;
        }
        let stem = path.file_stem().unwrap().to_str().unwrap().to_string();
        let smt = std::fs::read_to_string(&path).unwrap();
        match refused.iter().find(|(name, _)| *name == stem) {
            Some((_, reason)) => {
                let problem = from_smt(&smt).unwrap_err().to_string();
                assert!(problem.contains(reason), "{stem}: {problem}");
            }
            None => {
                agree(&smt, &folder, &stem, &[]);
                translated.push(stem);
            }
        }
    }
    translated.sort();
    assert_eq!(translated, ["core", "sat", "single", "terms", "terms_unsat", "unsat"]);
}

#[test]
fn untranslatable_terms_are_named() {
    for (smt, expected) in [
        ("(declare-const x Int)\n(assert (>= x", "unbalanced"),
        ("(declare-const x Int)\n(assert (>= x 1)))", "unexpected ')'"),
        ("(declare-const x Int)\n(declare-const y Int)\n(assert (>= (* x y) 1))", "(* x y) for CP-SAT: a product of two variables"),
        ("(declare-const x Int)\n(assert (>= (div x 2) 1))", "(div x 2) for CP-SAT: 'div'"),
        ("(declare-const x Int)\n(assert (+ x 1))", "(+ x 1) for CP-SAT: an integer where a boolean"),
        ("(declare-const b Bool)\n(assert (>= b 1))", "b for CP-SAT: a boolean where an integer"),
        ("(declare-const r Real)", "only Int and Bool"),
        ("(declare-const x Int)\n(declare-const x Bool)", "the name is taken"),
        ("(declare-const x Int)\n(maximize x)", "(maximize x)"),
        ("(declare-const x Int)\n(minimize x)\n(minimize (- x))", "one objective"),
    ] {
        let problem = from_smt(smt).unwrap_err().to_string();
        assert!(problem.contains(expected), "{smt}: {problem}");
    }
}

#[test]
fn the_objective_is_minimised_on_both_engines() {
    // x + y is least at x = 3 (y = x + 2); the other way round, 3 - x, is least at x = 10
    let folder = scratch("cpsat_objective");
    for (objective, least) in [("(+ x y)", 3), ("(- 3 x)", 10)] {
        let smt = format!("(declare-const x Int)\n(declare-const y Int)\n(assert (>= x 3))\n(assert (<= x 10))\n(assert (= y (+ x 2)))\n(minimize {objective})\n");
        let proto = from_smt(&smt).unwrap();
        assert_eq!(proto.lines().filter(|line| line.starts_with("objective")).count(), 1, "{proto}");
        for extension in ["smt2", "pbtxt"] {
            let path = folder.join(format!("least.{extension}"));
            std::fs::write(&path, if extension == "smt2" { smt.clone() } else { proto.clone() }).unwrap();
            let solution = solved(&path, &[]);
            assert_eq!((solution.status, solution.value("x").unwrap()), (Status::Sat, least), "{objective} by {extension}");
        }
    }
}

#[test]
fn identical_subterms_share_one_variable() {
    let proto = from_smt("(declare-const x Int)\n(declare-const b Bool)\n(assert (>= (ite b (+ x 1) 0) 2))\n(assert (<= (ite b (+ x 1) 0) 5))").unwrap();
    assert_eq!(proto.lines().filter(|line| line.starts_with("variables")).count(), 3, "{proto}");
}

#[test]
fn assumptions_give_a_minimal_core_on_both_engines() {
    let mut model = Model::default();
    let x = model.int("x");
    let literals: Vec<String> = ["positive", "wide", "narrow"].iter().map(|name| model.boolean(name)).collect();
    model.assert(format!("(=> positive (> {x} 0))"));
    model.assert(format!("(=> wide (> {x} 5))"));
    model.assert(format!("(=> narrow (< {x} 3))"));
    let folder = scratch("cpsat_core");
    let solver = Solver::from_environment(Path::new("."));
    for extension in ["smt2", "pbtxt"] {
        let path = folder.join(format!("core.{extension}"));
        let solution = solver.solve(&model, &path, 1_000_000, &literals).unwrap().decided(1_000_000).unwrap();
        assert_eq!((solution.status, solution.core.as_slice()), (Status::Unsat, ["wide".to_string(), "narrow".to_string()].as_slice()), "{extension}");
        let sat = solver.solve(&model, &path, 1_000_000, &["wide".to_string(), "(not narrow)".to_string()]).unwrap().decided(1_000_000).unwrap();
        assert_eq!((sat.status, sat.value("wide").unwrap(), sat.value("narrow").unwrap()), (Status::Sat, 1, 0), "{extension}");
    }
}

// PLACEMENT AND ROUTING MODELS
// Each cell at the width the search reaches and one site narrower, routed in the order of the
// first placement relaxation at that width.

fn models_agree(schematic: &str, sites: i64) {
    let problem = Problem::new(&Cell::read(Path::new(schematic)).unwrap(), &kit_template()).unwrap();
    let name = problem.cell.name.clone();
    let folder = scratch(&format!("cpsat_{name}"));
    let solver = Solver::from_environment(Path::new("."));
    let placement = placement_model(&problem, sites, &[], true);
    let relaxed = solver.solve(&placement.model, &folder.join("order.smt2"), LIMIT, &[]).unwrap().decided(LIMIT).unwrap();
    assert_eq!(relaxed.status, Status::Sat, "{name}: no placement at {sites} sites");
    let order = placement.layout.order(&relaxed).unwrap();
    let mut statuses = Vec::new();
    for width in [sites, sites - 1] {
        statuses.push(agree(&placement_model(&problem, width, &[], true).model.text(), &folder, &format!("place_w{width}"), &[]));
        let routing = routing_model(&problem, width, true);
        statuses.push(agree(&routing.model.text(), &folder, &format!("route_w{width}"), &routing.layout.literals(&order)));
    }
    assert_eq!(statuses[0], Status::Sat, "{name}");
    assert_eq!(statuses[3], Status::Unsat, "{name}: routed at {} sites", sites - 1);
}

#[test]
fn inverter_models_agree() {
    models_agree("cells/fl_inv_1.spice", 3);
}

#[test]
fn stacked_inverter_models_agree() {
    models_agree("tests/cases/width/stacked_inverter.spice", 3);
}

#[test]
fn unequal_inverter_models_agree() {
    models_agree("tests/cases/width/unequal_inverter.spice", 3);
}

#[test]
fn long_gates_models_agree() {
    models_agree("tests/cases/width/long_gates.spice", 5);
}

#[test]
fn stack3_inverter_models_agree() {
    models_agree("tests/cases/width/stack3_inverter.spice", 4);
}

#[test]
fn taper_stack_models_agree() {
    models_agree("tests/cases/width/taper_stack.spice", 4);
}

#[test]
fn c2mos_stage_models_agree() {
    models_agree("tests/cases/width/c2mos_stage.spice", 4);
}

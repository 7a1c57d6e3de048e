mod common;

use flatch::solver::{Engine, Solver};
use std::path::{Path, PathBuf};
use std::process::Command;

fn run(arguments: &[&str], python: Option<&str>) -> (bool, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_flatch"));
    command.args(arguments).current_dir(env!("CARGO_MANIFEST_DIR"));
    if let Some(python) = python {
        command.env("FLATCH_PYTHON", python);
    }
    let output = command.output().expect("flatch runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn flatch(arguments: &[&str], python: Option<&str>) -> (bool, String) {
    let (ok, stdout, stderr) = run(arguments, python);
    (ok, stdout + &stderr)
}

/// Standard output, one line a list entry: the status word, then the core.
fn answer(arguments: &[&str]) -> Vec<String> {
    let (ok, stdout, stderr) = run(arguments, None);
    assert!(ok, "{stdout}{stderr}");
    stdout.lines().map(|line| line.trim().to_string()).collect()
}

#[test]
fn solver_answers_sat_and_unsat_on_both_engines() {
    for extension in ["smt2", "pbtxt"] {
        assert_eq!(answer(&["solve", &format!("tests/cases/solver/sat.{extension}"), "--limit", "1000000"]), ["sat"]);
        assert_eq!(answer(&["solve", &format!("tests/cases/solver/unsat.{extension}"), "--limit", "1000000"]), ["unsat"]);
    }
}

#[test]
fn solver_gives_the_core_of_its_assumptions() {
    for extension in ["smt2", "pbtxt"] {
        let model = format!("tests/cases/solver/core.{extension}");
        let lines = answer(&["solve", &model, "--limit", "1000000", "--assume", "positive", "--assume", "wide", "--assume", "narrow"]);
        assert_eq!(lines, ["unsat", "wide", "narrow"], "{model}");
        let lines = answer(&["solve", &model, "--limit", "1000000", "--assume", "wide", "--assume", "(not narrow)"]);
        assert_eq!(lines, ["sat"], "{model}");
    }
}

#[test]
fn solver_limit_of_one_fails_and_names_the_model() {
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--limit", "1"], None);
    assert!(!ok, "{text}");
    assert!(text.contains("tests/cases/solver/sat.smt2") && text.contains("z3 limit of 1 resource units"), "{text}");
    let (ok, text) = flatch(&["solve", "tests/cases/solver/pigeons.pbtxt", "--limit", "1"], None);
    assert!(!ok && text.contains("pigeons.pbtxt") && text.contains("cp-sat limit of 1 micro deterministic seconds"), "{text}");
}

#[test]
fn solver_garbled_model_fails() {
    for model in ["tests/cases/solver/garbled.smt2", "tests/cases/solver/garbled.pbtxt"] {
        let (ok, text) = flatch(&["solve", model, "--limit", "1000000"], None);
        assert!(!ok && text.contains(model) && text.contains("answered error"), "{text}");
    }
}

#[test]
fn solver_refuses_an_unknown_extension() {
    let problem = Engine::of(Path::new("tests/cases/solver/sat.lp")).unwrap_err().to_string();
    assert!(problem.contains("sat.lp") && problem.contains(".pbtxt"), "{problem}");
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.lp", "--limit", "1000000"], None);
    assert!(!ok && text.contains("sat.lp"), "{text}");
}

#[test]
fn solver_driver_that_prints_nothing_fails() {
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--limit", "1000000"], Some("/bin/false"));
    assert!(!ok && text.contains("sat.smt2") && text.contains("printed no result"), "{text}");
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--limit", "1000000"], Some("/bin/echo"));
    assert!(!ok && text.contains("unreadable solver reply"), "{text}");
}

// REPLIES REFUSED
// A stand-in for Python prints one fixed reply, whatever the model.

fn replying(name: &str, reply: &str) -> Solver {
    let folder = common::scratch(name);
    let script = folder.join("python");
    std::fs::write(&script, format!("#!/bin/sh\necho '{reply}'\n")).unwrap();
    Command::new("chmod").arg("+x").arg(&script).status().unwrap();
    Solver { python: script, driver: PathBuf::from("solver/solve.py"), seed: 1 }
}

fn refused(name: &str, model: &str, reply: &str, assumptions: &[&str], expected: &str) {
    let assumptions: Vec<String> = assumptions.iter().map(|literal| literal.to_string()).collect();
    let problem = replying(name, reply).solve_file(Path::new(model), 1_000_000, &assumptions).unwrap_err().to_string();
    assert!(problem.contains(model) && problem.contains(expected), "{problem}");
}

#[test]
fn solver_replies_out_of_form_are_refused() {
    let core = "tests/cases/solver/core.smt2";
    refused("reply_foreign_core", core, r#"{"status": "unsat", "engine": "z3", "count": 5, "core": ["ghost"]}"#, &["wide"], "holds ghost, which was not assumed");
    refused("reply_no_core", core, r#"{"status": "unsat", "engine": "z3", "count": 5}"#, &["wide"], "unsat with no core");
    refused("reply_no_count", core, r#"{"status": "unsat", "engine": "z3", "core": []}"#, &[], "no count");
    refused("reply_zero_count", core, r#"{"status": "unsat", "engine": "z3", "count": 0, "core": []}"#, &[], "counts no resources");
    refused("reply_other_engine", core, r#"{"status": "unsat", "engine": "cp-sat", "count": 5, "core": []}"#, &[], "from cp-sat, not z3");
    let partial = r#"{"status": "sat", "engine": "z3", "count": 5, "model": {"x": 1, "wide": true, "narrow": false}}"#;
    refused("reply_missing_value", core, partial, &[], "no value for positive");
    let partial = r#"{"status": "sat", "engine": "cp-sat", "count": 0, "model": {"x": 3, "y": 5}}"#;
    refused("reply_missing_proto_value", "tests/cases/solver/sat.pbtxt", partial, &[], "no value for flipped");
    let garbled = r#"{"status": "sat", "engine": "cp-sat", "count": 0, "optimal": "yes", "model": {"x": 3, "y": 5, "flipped": false}}"#;
    refused("reply_garbled_optimal", "tests/cases/solver/sat.pbtxt", garbled, &[], "unreadable optimal flag");
}

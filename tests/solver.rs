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

/// The status word alone on the first line of standard output.
fn status(model: &str) -> String {
    let (ok, stdout, stderr) = run(&["solve", model, "--rlimit", "1000000"], None);
    assert!(ok, "{stdout}{stderr}");
    stdout.lines().next().unwrap_or("").trim().to_string()
}

#[test]
fn solver_answers_sat_and_unsat() {
    assert_eq!(status("tests/cases/solver/sat.smt2"), "sat");
    assert_eq!(status("tests/cases/solver/unsat.smt2"), "unsat");
}

#[test]
fn solver_limit_of_one_fails_and_names_the_model() {
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--rlimit", "1"], None);
    assert!(!ok, "{text}");
    assert!(text.contains("tests/cases/solver/sat.smt2") && text.contains("resource limit of 1"), "{text}");
}

#[test]
fn solver_garbled_model_fails() {
    let (ok, text) = flatch(&["solve", "tests/cases/solver/garbled.smt2", "--rlimit", "1000000"], None);
    assert!(!ok && text.contains("garbled.smt2") && text.contains("answered error"), "{text}");
}

#[test]
fn solver_driver_that_prints_nothing_fails() {
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--rlimit", "1000000"], Some("/bin/false"));
    assert!(!ok && text.contains("sat.smt2") && text.contains("printed no result"), "{text}");
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--rlimit", "1000000"], Some("/bin/echo"));
    assert!(!ok && text.contains("unreadable solver reply"), "{text}");
}

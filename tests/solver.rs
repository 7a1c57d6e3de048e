use std::process::Command;

fn flatch(arguments: &[&str], python: Option<&str>) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_flatch"));
    command.args(arguments).current_dir(env!("CARGO_MANIFEST_DIR"));
    if let Some(python) = python {
        command.env("FLATCH_PYTHON", python);
    }
    let output = command.output().expect("flatch runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

#[test]
fn solver_answers_sat_and_unsat() {
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--rlimit", "1000000"], None);
    assert!(ok && text.contains("sat with"), "{text}");
    let (ok, text) = flatch(&["solve", "tests/cases/solver/unsat.smt2", "--rlimit", "1000000"], None);
    assert!(ok && text.contains("unsat with"), "{text}");
}

#[test]
fn solver_limit_of_one_fails_and_names_the_model() {
    let (ok, text) = flatch(&["solve", "tests/cases/solver/sat.smt2", "--rlimit", "1"], None);
    assert!(!ok, "{text}");
    assert!(text.contains("tests/cases/solver/sat.smt2") && text.contains("answered unknown") && text.contains("resource limit"), "{text}");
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

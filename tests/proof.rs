mod common;

use common::{built, flatch};
use flatch::proof::check_record;
use serde_json::{json, Value};
use std::path::{Path, PathBuf};

fn record_of(folder: &Path) -> Value {
    serde_json::from_str(&std::fs::read_to_string(folder.join("proof/fl_inv_1.json")).unwrap()).unwrap()
}

fn refused(record: Value, expected: &str) {
    let problem = check_record(&record.to_string()).unwrap_err().to_string();
    assert!(problem.contains(expected), "{problem}");
}

/// Writes a changed record beside the build's own and runs check-proof on it.
fn replayed(folder: &Path, record: &Value) -> common::Run {
    let path: PathBuf = folder.join("proof/forged.json");
    std::fs::write(&path, record.to_string()).unwrap();
    flatch(&["check-proof", path.to_str().unwrap(), "--source", "cells"])
}

/// A copy of a model with one more assertion; gives its SHA-256.
fn with_one_more_line(models: &Path, from: &str, to: &str) -> String {
    let text = std::fs::read_to_string(models.join(from)).unwrap();
    let text = if from.ends_with(".pbtxt") {
        text + "constraints { linear { vars: [0] coeffs: [1] domain: [0, 0] } }\n"
    } else {
        text.replace("(check-sat)", "(assert (< column_0 0))\n(check-sat)")
    };
    std::fs::write(models.join(to), text).unwrap();
    flatch::solver::sha256_of(&models.join(to)).unwrap()
}

// FORM OF A RECORD

#[test]
fn proof_record_needs_unsat_one_site_narrower() {
    let folder = built("proof_form", &["fl_inv_1"]);
    let recorded = || record_of(&folder);
    assert_eq!(check_record(&recorded().to_string()).unwrap(), 3);

    let mut missing = recorded();
    missing.as_object_mut().unwrap().remove("one_narrower");
    refused(missing, "no 'one_narrower' section");

    let mut never = recorded();
    never["one_narrower"]["models"] = json!([]);
    refused(never, "'one_narrower' was never solved");

    let mut sat = recorded();
    sat["one_narrower"]["status"] = json!("sat");
    refused(sat, "2 sites is not recorded unsat");

    let mut routed = recorded();
    routed["one_narrower"]["models"][0]["stage"] = json!("route");
    routed["one_narrower"]["models"][0]["status"] = json!("sat");
    refused(routed, "an order was routed at 2 sites");

    let mut unphased = recorded();
    unphased["one_narrower"]["models"][0]["phase"] = json!("drawing");
    refused(unphased, "the unknown phase 'drawing'");

    // an undecided width needs its combined model's run-out, a hand-over or run-out of its cut
    // loop before it, and no unsat model last
    let mut open = recorded();
    open["one_narrower"]["status"] = json!("undecided");
    refused(open.clone(), "2 sites is recorded undecided without a run-out of the combined model");
    open["one_narrower"]["combined_out"] = json!({"engine": "cp-sat", "count": 5});
    refused(open.clone(), "2 sites is recorded undecided, but its cut loop neither handed over nor ran out");
    open["one_narrower"]["budget_out"] = json!({"phase": "cuts", "engine": "cp-sat", "count": 5});
    refused(open.clone(), "2 sites is recorded undecided, but its last model is unsat");
    open["one_narrower"]["models"] = json!([]);
    assert_eq!(check_record(&open.to_string()).unwrap(), 3);

    let mut decided_out = recorded();
    decided_out["one_narrower"]["combined_out"] = json!({"engine": "cp-sat", "count": 5});
    refused(decided_out, "2 sites is recorded unsat with a run-out of the combined model");

    let mut restaged = recorded();
    restaged["at_width"]["models"][1]["phase"] = json!("combined");
    refused(restaged, "has the stage 'route' in the phase 'combined'");

    let mut miscounted = recorded();
    miscounted["one_narrower"]["handed_over"] = json!({"refuted": 3});
    refused(miscounted, "'one_narrower' records a hand-over after 3 refuted orders, but lists 0");

    let mut elsewhere = recorded();
    elsewhere["one_narrower"]["models"][0]["sites"] = json!(1);
    refused(elsewhere, "solved at another width");

    let mut shifted = recorded();
    shifted["one_narrower"]["sites"] = json!(1);
    refused(shifted, "not at 2 sites");

    let mut unknown = recorded();
    unknown["one_narrower"]["models"][0]["status"] = json!("unknown");
    refused(unknown, "status 'unknown'");

    let mut unrouted = recorded();
    let models = unrouted["at_width"]["models"].as_array().unwrap()[..1].to_vec();
    unrouted["at_width"]["models"] = json!(models);
    refused(unrouted, "no routed order at 3 sites");

    let mut unhashed = recorded();
    unhashed["at_width"]["models"][1]["sha256"] = json!("00");
    refused(unhashed, "no SHA-256");

    let mut uncounted = recorded();
    uncounted["at_width"]["models"][1].as_object_mut().unwrap().remove("count");
    refused(uncounted, "no count");

    let mut zero = recorded();
    zero["drawing"]["count"] = json!(0);
    refused(zero, "counts nothing spent");

    let mut coreless = recorded();
    coreless["one_narrower"]["models"][0]["stage"] = json!("route");
    refused(coreless, "has no core");

    let mut combined = recorded();
    combined["one_narrower"]["models"][0]["stage"] = json!("combined");
    combined["one_narrower"]["models"][0]["phase"] = json!("combined");
    refused(combined, "ends neither in an unsat relaxation nor in an unsat combined model after its cut loop ran out or handed over");
}

#[test]
fn drawing_record_says_what_was_drawn() {
    let folder = built("proof_drawing_form", &["fl_inv_1"]);
    let with = |status: &str, drawn: &str, reroute: &str| {
        let mut record = record_of(&folder);
        record["drawing"]["status"] = json!(status);
        record["drawing"]["drawn"] = json!(drawn);
        record["drawing"]["reroute"] = json!(reroute);
        record
    };
    assert_eq!(check_record(&with("sat", "objective", "unsat").to_string()).unwrap(), 3);
    assert_eq!(check_record(&with("run-out", "re-route", "sat").to_string()).unwrap(), 3);
    assert_eq!(check_record(&with("run-out", "routed", "run-out").to_string()).unwrap(), 3);
    refused(with("run-out", "objective", "sat"), "status 'run-out' drawn from 'objective'");
    refused(with("sat", "routed", "sat"), "status 'sat' drawn from 'routed'");
    refused(with("run-out", "re-route", "unsat"), "drawn from 're-route' after a re-route that was 'unsat'");
    refused(with("run-out", "routed", "sat"), "drawn from 'routed' after a re-route that was 'sat'");
    refused(with("run-out", "whatever", "unsat"), "drawn from 'whatever'");
    refused(with("sat", "objective", "maybe"), "re-route has the status 'maybe'");
    let mut unstaged = record_of(&folder);
    unstaged["drawing"]["stage"] = json!("route");
    refused(unstaged, "the drawing has the stage 'route'");
}

#[test]
fn combined_model_closes_a_width_after_an_empty_core() {
    let folder = built("proof_empty_core_form", &["fl_inv_1"]);
    let narrower = |core: Value| {
        let mut record = record_of(&folder);
        let mut place = record["one_narrower"]["models"][0].clone();
        place["status"] = json!("sat");
        let mut route = place.clone();
        route["stage"] = json!("route");
        route["status"] = json!("unsat");
        route["file"] = json!("route_w2_0.smt2");
        route["engine"] = json!("z3");
        route["count"] = json!(5);
        route["assumptions"] = json!(["in_0_0", "in_1_0"]);
        route["core"] = core;
        let mut combined = route.clone();
        combined["stage"] = json!("combined");
        combined["phase"] = json!("combined");
        combined["file"] = json!("route_w2_0.pbtxt");
        combined["engine"] = json!("cp-sat");
        record["one_narrower"]["models"] = json!([place, route, combined]);
        record
    };
    assert_eq!(check_record(&narrower(json!([])).to_string()).unwrap(), 3);

    // the combined model is the CP-SAT one
    let mut on_z3 = narrower(json!([]));
    on_z3["one_narrower"]["models"][2]["file"] = json!("route_w2_0.smt2");
    on_z3["one_narrower"]["models"][2]["engine"] = json!("z3");
    refused(on_z3, "the combined model route_w2_0.smt2 is not a model for cp-sat");
    refused(narrower(json!(["in_0_0"])), "nor in an unsat combined model after its cut loop ran out or handed over or an empty core");
}

#[test]
fn proof_record_garbled_fails() {
    let problem = check_record(&std::fs::read_to_string("tests/cases/proof/garbled.json").unwrap()).unwrap_err().to_string();
    assert!(problem.contains("unreadable"), "{problem}");
    assert!(check_record("").is_err());
}

// REPLAY OF A RECORD

#[test]
fn proof_of_the_build_replays() {
    let folder = built("proof_replay", &["fl_inv_1"]);
    let run = flatch(&["check-proof", folder.join("proof/fl_inv_1.json").to_str().unwrap(), "--source", "cells"]);
    assert!(run.ok, "{}{}", run.stdout, run.stderr);
    // one column, or N and P in two columns either way round
    assert!(run.stdout.contains("3 sites, unsat at 2 (5 models solved again, 0 cuts); of 3 orders 0 route at 2 sites and"), "{}", run.stdout);
}

#[test]
fn forged_records_are_refused() {
    let folder = built("proof_forged", &["fl_inv_1"]);
    let models = folder.join("proof/fl_inv_1");

    let mut hash = record_of(&folder);
    hash["at_width"]["models"][0]["sha256"] = json!("f".repeat(64));
    let run = replayed(&folder, &hash);
    assert!(!run.ok && run.stderr.contains("does not have the recorded SHA-256"), "{}", run.stderr);

    // z3 always counts; CP-SAT counts nothing where its presolve decides
    let mut zero = record_of(&folder);
    assert_eq!(zero["at_width"]["models"][1]["engine"], "z3");
    zero["at_width"]["models"][1]["count"] = json!(0);
    let run = replayed(&folder, &zero);
    assert!(!run.ok && run.stderr.contains("counts nothing spent"), "{}", run.stderr);

    // a solver that the file does not name, with the count of zero that only CP-SAT may give
    let mut renamed = record_of(&folder);
    renamed["at_width"]["models"][1]["engine"] = json!("cp-sat");
    renamed["at_width"]["models"][1]["count"] = json!(0);
    let run = replayed(&folder, &renamed);
    assert!(!run.ok && run.stderr.contains("route_w3_0.smt2 is a model for z3, not cp-sat"), "{}", run.stderr);

    // a run-out of the cut loop that never happened
    let mut invented = record_of(&folder);
    invented["one_narrower"]["budget_out"] = json!({"phase": "cuts", "engine": "z3", "count": 0});
    let run = replayed(&folder, &invented);
    assert!(!run.ok && run.stderr.contains("records a run-out of cuts:z3 after 0 of 300000000"), "{}", run.stderr);

    // an order other than the one routed, and one that is no order
    let mut reordered = record_of(&folder);
    let other = if reordered["order"] == json!([0, 0]) { json!([0, 1]) } else { json!([0, 0]) };
    reordered["order"] = other;
    let run = replayed(&folder, &reordered);
    assert!(!run.ok && run.stderr.contains("is not the order recorded"), "{}", run.stderr);
    let mut crowded = record_of(&folder);
    crowded["order"] = json!([5, 5]);
    let run = replayed(&folder, &crowded);
    assert!(!run.ok && run.stderr.contains("column 0 of the order [5, 5] is empty"), "{}", run.stderr);

    let mut unnamed = record_of(&folder);
    unnamed["at_width"]["models"][1].as_object_mut().unwrap().remove("engine");
    let run = replayed(&folder, &unnamed);
    assert!(!run.ok && run.stderr.contains("names no solver"), "{}", run.stderr);

    let mut missing = record_of(&folder);
    missing["at_width"]["models"][1]["file"] = json!("route_w3_9.smt2");
    let run = replayed(&folder, &missing);
    assert!(!run.ok && run.stderr.contains("model missing"), "{}", run.stderr);

    let mut schematic = record_of(&folder);
    schematic["schematic_sha256"] = json!("0".repeat(64));
    let run = replayed(&folder, &schematic);
    assert!(!run.ok && run.stderr.contains("has changed since the proof was made"), "{}", run.stderr);

    // one more assertion in the narrower relaxation, with its hash made to match
    let mut more = record_of(&folder);
    more["one_narrower"]["models"][0]["file"] = json!("place_w2_forged.pbtxt");
    more["one_narrower"]["models"][0]["sha256"] = json!(with_one_more_line(&models, "place_w2_0.pbtxt", "place_w2_forged.pbtxt"));
    let run = replayed(&folder, &more);
    assert!(!run.ok && run.stderr.contains("differ in more than the width (1 and 2 lines)"), "{}", run.stderr);

    // the routed order at W with one more assertion, its hash made to match
    let mut changed = record_of(&folder);
    changed["at_width"]["models"][1]["file"] = json!("route_w3_forged.smt2");
    changed["at_width"]["models"][1]["sha256"] = json!(with_one_more_line(&models, "route_w3_0.smt2", "route_w3_forged.smt2"));
    let run = replayed(&folder, &changed);
    assert!(!run.ok && run.stderr.contains("route_w3_forged.smt2 is not the model that the schematic gives"), "{}", run.stderr);

    // the untouched record still replays after the forgeries
    let run = flatch(&["check-proof", folder.join("proof/fl_inv_1.json").to_str().unwrap(), "--source", "cells"]);
    assert!(run.ok, "{}", run.stderr);
}

#[test]
fn record_of_another_schematic_or_drawing_is_refused() {
    let folder = built("proof_elsewhere", &["--source", "tests/cases/width", "unequal_inverter"]);
    let record = folder.join("proof/unequal_inverter.json");
    let run = flatch(&["check-proof", record.to_str().unwrap(), "--source", "cells"]);
    assert!(!run.ok && run.stderr.contains("made from tests/cases/width/unequal_inverter.spice, not from cells/unequal_inverter.spice"), "{}", run.stderr);

    // a two-site drawing under a three-site record
    let tap = built("proof_tap", &["fl_tap"]);
    std::fs::copy(tap.join("gds/fl_tap.gds"), folder.join("gds/unequal_inverter.gds")).unwrap();
    let run = flatch(&["check-proof", record.to_str().unwrap(), "--source", "tests/cases/width"]);
    assert!(!run.ok && run.stderr.contains("3 sites is 1440 nm, but the GDS boundary is 960 by 3360 nm"), "{}", run.stderr);

    let run = flatch(&["check-proof", record.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("needs --source"), "{}", run.stderr);
}

// CUTS

fn case_record(folder: &Path, name: &str) -> Value {
    serde_json::from_str(&std::fs::read_to_string(folder.join(format!("proof/{name}.json"))).unwrap()).unwrap()
}

fn replayed_case(folder: &Path, record: &Value) -> common::Run {
    let path: PathBuf = folder.join("proof/forged.json");
    std::fs::write(&path, record.to_string()).unwrap();
    flatch(&["check-proof", path.to_str().unwrap(), "--source", "tests/cases/proof"])
}

/// Index of the first unroutable order of a section.
fn first_cut(record: &Value, key: &str) -> usize {
    let models = record[key]["models"].as_array().unwrap();
    models.iter().position(|model| model["stage"] == "route" && model["status"] == "unsat").expect("a cut")
}

#[test]
fn narrow_nand2_routes_its_first_order() {
    // the order objective proposes a routable order first, where the relaxation without it gave
    // this cell a cut at 4 sites
    let folder = built("proof_first_order", &["--source", "tests/cases/proof", "narrow_nand2"]);
    let record = case_record(&folder, "narrow_nand2");
    let routes: Vec<&Value> = record["at_width"]["models"].as_array().unwrap().iter().filter(|model| model["stage"] == "route").collect();
    assert_eq!((record["sites"].as_i64(), routes.len(), routes[0]["status"].as_str()), (Some(4), 1, Some("sat")));
}

#[test]
fn cut_with_a_literal_dropped_is_refused() {
    let folder = built("proof_cut_dropped", &["--source", "tests/cases/proof", "first_order_unroutable"]);
    let record = case_record(&folder, "first_order_unroutable");
    let run = replayed_case(&folder, &record);
    assert!(run.ok && run.stdout.contains("3 cuts"), "{}{}", run.stdout, run.stderr);

    // finding refutes three orders at 5 sites and routes 6; proving 5 hands the width over at
    // once, and the combined model routes it, so the search steps down
    assert_eq!(record["at_width"]["handed_over"]["refuted"], 3);
    let closing = record["at_width"]["models"].as_array().unwrap().last().cloned().unwrap();
    assert_eq!((closing["stage"].as_str(), closing["engine"].as_str(), closing["status"].as_str()), (Some("combined"), Some("cp-sat"), Some("sat")));

    // Finding cuts by the whole order, and its first cut at W is in_0_0, in_1_1, in_2_3, in_3_2
    // and in_4_0. With in_0_0 alone the routing model routes; without in_0_0 it stays unsat, and
    // the next relaxation then no longer matches the recorded cuts.
    let at = first_cut(&record, "at_width");
    let core = record["at_width"]["models"][at]["core"].as_array().unwrap().clone();
    assert_eq!(core, [json!("in_0_0"), json!("in_1_1"), json!("in_2_3"), json!("in_3_2"), json!("in_4_0")]);
    let mut dropped = record.clone();
    dropped["at_width"]["models"][at]["core"] = json!(core[..1]);
    let run = replayed_case(&folder, &dropped);
    assert!(!run.ok && run.stderr.contains("route_w5_0.smt2 under in_0_0 is sat when solved again"), "{}", run.stderr);
    dropped["at_width"]["models"][at]["core"] = json!(core[1..]);
    let run = replayed_case(&folder, &dropped);
    assert!(!run.ok && run.stderr.contains("place_w5_1.pbtxt is not the model that the schematic gives"), "{}", run.stderr);

    // a hand-over recorded after fewer refuted orders than the cut loop takes
    let mut early = record.clone();
    early["at_width"]["models"].as_array_mut().unwrap().drain(3..5);
    early["at_width"]["handed_over"]["refuted"] = json!(2);
    let run = replayed_case(&folder, &early);
    assert!(!run.ok && run.stderr.contains("'at_width' records a hand-over after 2 refuted orders, fewer than 3"), "{}", run.stderr);

    // a core literal that the order did not assume
    let mut stray = record.clone();
    let assumed = record["at_width"]["models"][at]["assumptions"].as_array().unwrap().clone();
    let unassumed = (0..5).map(|column| json!(format!("in_0_{column}"))).find(|literal| !assumed.contains(literal)).unwrap();
    let mut widened = core.clone();
    widened.push(unassumed.clone());
    stray["at_width"]["models"][at]["core"] = json!(widened);
    let run = replayed_case(&folder, &stray);
    assert!(!run.ok && run.stderr.contains(&format!("holds {}, which the order did not assume", unassumed.as_str().unwrap())), "{}", run.stderr);
}

#[test]
fn final_relaxation_must_hold_exactly_the_recorded_cuts() {
    let folder = built("proof_cut_missing", &["--source", "tests/cases/proof", "transmission_gate"]);
    let record = case_record(&folder, "transmission_gate");
    let run = replayed_case(&folder, &record);
    assert!(run.ok, "{}{}", run.stdout, run.stderr);

    // the routing model at W - 1 is unsat whatever the order, so any core there stays unsat
    let at = first_cut(&record, "one_narrower");

    // the cut left out of the record
    let mut missing = record.clone();
    missing["one_narrower"]["models"].as_array_mut().unwrap().remove(at);
    let run = replayed_case(&folder, &missing);
    assert!(!run.ok && run.stderr.contains("does not hold the 0 cuts recorded before it"), "{}", run.stderr);

    // a literal left out of the core no longer gives the relaxation on file
    let mut narrowed = record.clone();
    let core: Vec<Value> = record["one_narrower"]["models"][at]["core"].as_array().unwrap().clone();
    narrowed["one_narrower"]["models"][at]["core"] = json!(core[1..]);
    let run = replayed_case(&folder, &narrowed);
    assert!(!run.ok && run.stderr.contains("is not the model that the schematic gives"), "{}", run.stderr);
}

// EMPTY CORES
// A stand-in for Python answers every assumed routing solve at one width with an empty core and
// hands every other call to the real driver.

fn emptying(name: &str, sites: i64) -> PathBuf {
    let folder = common::scratch(name);
    let real = std::env::var("FLATCH_PYTHON").unwrap_or_else(|_| "python3".into());
    let reply = r#"{"status": "unsat", "engine": "z3", "count": 5, "core": [], "minimal": true}"#;
    let script = folder.join("python");
    std::fs::write(&script, format!("#!/bin/sh\ncase \"$*\" in\n  *route_w{sites}_*--assume*) echo '{reply}'; exit 0 ;;\nesac\nexec {real} \"$@\"\n")).unwrap();
    std::process::Command::new("chmod").arg("+x").arg(&script).status().unwrap();
    script
}

fn flatch_with(python: &Path, arguments: &[&str]) -> common::Run {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_flatch"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("FLATCH_PYTHON", python)
        .output()
        .expect("flatch runs");
    common::Run { ok: output.status.success(), stdout: String::from_utf8_lossy(&output.stdout).into(), stderr: String::from_utf8_lossy(&output.stderr).into() }
}

#[test]
fn empty_core_stands_where_nothing_assumed_is_unsat() {
    // no order of transmission_gate routes at 3 sites
    let folder = common::scratch("empty_core_unsat");
    let run = flatch_with(&emptying("empty_core_unsat_python", 3), &["cells", "--source", "tests/cases/proof", "transmission_gate", "--build", folder.to_str().unwrap()]);
    assert!(run.ok, "{}{}", run.stdout, run.stderr);
    let record: Value = serde_json::from_str(&std::fs::read_to_string(folder.join("proof/transmission_gate.json")).unwrap()).unwrap();
    let models = record["one_narrower"]["models"].as_array().unwrap();
    let stages: Vec<(&str, &str)> = models.iter().map(|model| (model["stage"].as_str().unwrap(), model["status"].as_str().unwrap())).collect();
    assert_eq!(stages, [("place", "sat"), ("route", "unsat"), ("combined", "unsat")]);
    assert_eq!(models[1]["core"], json!([]));
    assert!(record["one_narrower"].get("budget_out").is_none());

    let replay = flatch(&["check-proof", folder.join("proof/transmission_gate.json").to_str().unwrap(), "--source", "tests/cases/proof"]);
    assert!(replay.ok, "{}{}", replay.stdout, replay.stderr);
}

#[test]
fn empty_core_is_refused_where_nothing_assumed_is_sat() {
    // fl_inv_1 routes at 3 sites
    let folder = common::scratch("empty_core_sat");
    let run = flatch_with(&emptying("empty_core_sat_python", 3), &["cells", "fl_inv_1", "--build", folder.to_str().unwrap()]);
    assert!(!run.ok);
    let model = folder.join("proof/fl_inv_1/route_w3_0.smt2");
    let message = format!("{}: the solver gave an empty core for an order at 3 sites, but the model with nothing assumed is sat", model.display());
    assert!(run.stderr.contains(&message), "{}", run.stderr);
    assert!(!folder.join("proof/fl_inv_1.json").exists());
}

// SECOND CHECKS OF THE COMBINED MODEL
// The routed solution of one solver must satisfy the other's model, and the combined model must
// agree with the enumeration of a small cell.

fn inverter() -> flatch::place::Problem {
    let cell = flatch::netlist::Cell::read(Path::new("cells/fl_inv_1.spice")).unwrap();
    flatch::place::Problem::new(&cell, &common::kit_template()).unwrap()
}

fn routed_at(problem: &flatch::place::Problem, sites: i64, folder: &Path, extension: &str) -> flatch::solver::Solution {
    let solver = flatch::solver::Solver::from_environment(Path::new("."));
    let path = folder.join(format!("routed_w{sites}.{extension}"));
    let model = flatch::route::routing_model(problem, sites, true).model;
    solver.solve(&model, &path, 100_000_000, &[]).unwrap().decided(100_000_000).unwrap()
}

/// The routing model at a width, written for one solver.
fn routing_file(problem: &flatch::place::Problem, sites: i64, folder: &Path, extension: &str) -> std::path::PathBuf {
    let path = folder.join(format!("route_w{sites}.{extension}"));
    flatch::solver::write_model(&flatch::route::routing_model(problem, sites, true).model, &path).unwrap();
    path
}

#[test]
fn routed_solution_must_satisfy_the_other_solvers_model() {
    let problem = inverter();
    let solver = flatch::solver::Solver::from_environment(Path::new("."));
    let folder = common::scratch("cross_check");
    for (extension, other) in [("smt2", "pbtxt"), ("pbtxt", "smt2")] {
        let routed = routed_at(&problem, 3, &folder, extension);
        let other_model = routing_file(&problem, 3, &folder, other);
        flatch::proof::cross_check(&routed, &other_model, 3, &solver, 100_000_000).unwrap();

        // one column moved by one grid step no longer routes as drawn
        let mut moved = routed.clone();
        let column = moved.values.keys().find(|name| name.starts_with("column_")).cloned().unwrap();
        *moved.values.get_mut(&column).unwrap() += 1;
        let problem_text = flatch::proof::cross_check(&moved, &other_model, 3, &solver, 100_000_000).unwrap_err().to_string();
        let other = if extension == "smt2" { "cp-sat" } else { "z3" };
        assert!(problem_text.contains(&format!("solution routed at 3 sites is unsat in the {other} model")), "{problem_text}");
    }
}

#[test]
fn combined_model_must_give_the_enumerations_answers() {
    let problem = inverter();
    let solver = flatch::solver::Solver::from_environment(Path::new("."));
    let folder = common::scratch("combined_agrees");
    let (narrower, at) = (routing_file(&problem, 2, &folder, "pbtxt"), routing_file(&problem, 3, &folder, "pbtxt"));
    flatch::proof::combined_agrees(&narrower, 2, 0, 3, &solver, 100_000_000).unwrap();
    flatch::proof::combined_agrees(&at, 3, 3, 3, &solver, 100_000_000).unwrap();

    // an enumeration that disagrees either way fails
    let sat = flatch::proof::combined_agrees(&at, 3, 0, 3, &solver, 100_000_000).unwrap_err().to_string();
    assert!(sat.contains("is sat at 3 sites, where 0 of 3 orders route"), "{sat}");
    let unsat = flatch::proof::combined_agrees(&narrower, 2, 1, 3, &solver, 100_000_000).unwrap_err().to_string();
    assert!(unsat.contains("is unsat at 2 sites, where 1 of 3 orders route"), "{unsat}");
}

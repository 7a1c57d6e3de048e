mod common;

use common::{built, flatch, reledger};
use flatch::proof::check_record;
use serde_json::{json, Value};
use std::path::{Path, PathBuf};

fn record_of(folder: &Path) -> Value {
    serde_json::from_str(&std::fs::read_to_string(folder.join("proof/fl_inv_1.json")).unwrap()).unwrap()
}

fn refused(record: Value, expected: &str) {
    let problem = check_record(&record.to_string()).unwrap_err().to_string();
    assert!(problem.contains(expected), "{problem}\nexpected: {expected}");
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

    // The run-outs claimed must be solves of the record that ran out. fl_inv_1's lower bound is
    // 3 sites, so the cut loop alone solved 2 sites.
    assert_eq!(open["one_narrower"]["models"][0]["phase"], "cuts");
    open["one_narrower"]["models"][0]["status"] = json!("run-out");
    reledger(&mut open);
    refused(open.clone(), "'one_narrower' has no run-out of the phase 'combined' and a 'combined_out'");
    let mut combined_out = open["one_narrower"]["models"][0].clone();
    combined_out["stage"] = json!("combined");
    combined_out["phase"] = json!("combined");
    combined_out["file"] = json!("route_w2_0.pbtxt");
    open["one_narrower"]["models"] = json!([open["one_narrower"]["models"][0], combined_out]);
    reledger(&mut open);
    assert_eq!(check_record(&open.to_string()).unwrap(), 3);
    let mut short = open.clone();
    short["one_narrower"]["models"][0]["count"] = json!(short["one_narrower"]["models"][0]["limit"].as_u64().unwrap() - 1);
    refused(short, "is recorded run out after 99999999 of its 100000000 units");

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
        reledger(&mut record);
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
        reledger(&mut record);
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
    assert!(run.stdout.contains("3 sites, unsat at 2 (8 models solved again, 0 cuts); all 3 orders refuted at 2 sites, 0 of them on cp-sat"), "{}", run.stdout);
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
    assert!(!run.ok && run.stderr.contains("'one_narrower' has no run-out of the phase 'cuts' and a 'budget_out'"), "{}", run.stderr);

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
    // three cuts at 5 sites and one at 6, where finding refuted an order before routing one
    assert!(run.ok && run.stdout.contains("4 cuts"), "{}{}", run.stdout, run.stderr);

    // finding refutes three orders at 5 sites and routes 6; proving 5 hands the width over at
    // once, and the combined model routes it, so the search steps down
    assert_eq!(record["at_width"]["handed_over"]["refuted"], 3);
    let closing = record["at_width"]["models"].as_array().unwrap().last().cloned().unwrap();
    assert_eq!((closing["stage"].as_str(), closing["engine"].as_str(), closing["status"].as_str()), (Some("combined"), Some("cp-sat"), Some("sat")));

    // Finding cuts by the whole order, and its first cut at W is in_0_0, in_1_1, in_2_3, in_3_2
    // and in_4_0. The route solved again gives that core back, so a core with a literal dropped
    // either way is refused.
    let at = first_cut(&record, "at_width");
    let core = record["at_width"]["models"][at]["core"].as_array().unwrap().clone();
    assert_eq!(core, [json!("in_0_0"), json!("in_1_1"), json!("in_2_3"), json!("in_3_2"), json!("in_4_0")]);
    let mut dropped = record.clone();
    dropped["at_width"]["models"][at]["core"] = json!(core[..1]);
    let run = replayed_case(&folder, &dropped);
    assert!(!run.ok && run.stderr.contains("gives the core in_0_0 in_1_1 in_2_3 in_3_2 in_4_0 when solved again, where the record says in_0_0\n"), "{}", run.stderr);
    dropped["at_width"]["models"][at]["core"] = json!(core[1..]);
    let run = replayed_case(&folder, &dropped);
    assert!(!run.ok && run.stderr.contains("where the record says in_1_1 in_2_3 in_3_2 in_4_0\n"), "{}", run.stderr);

    // a hand-over recorded after fewer refuted orders than the cut loop takes
    let mut early = record.clone();
    early["at_width"]["models"].as_array_mut().unwrap().drain(3..5);
    early["at_width"]["handed_over"]["refuted"] = json!(2);
    reledger(&mut early);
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
    assert!(!run.ok && run.stderr.contains(&format!("where the record says in_0_0 in_1_1 in_2_3 in_3_2 in_4_0 {}", unassumed.as_str().unwrap())), "{}", run.stderr);
}

#[test]
fn final_relaxation_must_hold_exactly_the_recorded_cuts() {
    let folder = built("proof_cut_missing", &["--source", "tests/cases/proof", "transmission_gate"]);
    let record = case_record(&folder, "transmission_gate");
    let run = replayed_case(&folder, &record);
    assert!(run.ok, "{}{}", run.stdout, run.stderr);

    // finding rose from the lower bound, so each width from there has a section
    let mut lower = record.clone();
    lower["lower_bound_sites"] = json!(2);
    refused(lower, "finding rose from 'lower_bound_sites' 2 to 4 sites, but the record has no section at 2 sites");

    // the routing model at W - 1 is unsat whatever the order, so any core there stays unsat
    let at = first_cut(&record, "one_narrower");

    // the cut left out of the record
    let mut missing = record.clone();
    missing["one_narrower"]["models"].as_array_mut().unwrap().remove(at);
    reledger(&mut missing);
    let run = replayed_case(&folder, &missing);
    assert!(!run.ok && run.stderr.contains("model 1 of 'one_narrower' (place unsat, 'phase' find) follows a sat relaxation, whose order is routed next"), "{}", run.stderr);

    // a literal left out of the core no longer gives the relaxation on file
    let mut narrowed = record.clone();
    let core: Vec<Value> = record["one_narrower"]["models"][at]["core"].as_array().unwrap().clone();
    narrowed["one_narrower"]["models"][at]["core"] = json!(core[1..]);
    let run = replayed_case(&folder, &narrowed);
    assert!(!run.ok && run.stderr.contains("gives the core") && run.stderr.contains("when solved again, where the record says"), "{}", run.stderr);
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

    // solved again through the same stand-in, which gives the same empty core
    let replay = flatch_with(&emptying("empty_core_unsat_python", 3), &["check-proof", folder.join("proof/transmission_gate.json").to_str().unwrap(), "--source", "tests/cases/proof"]);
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

// RECORDS HELD TO THEIR OWN SOLVES
// Each forgery below has its ledger made to agree with itself, so that only the check it is
// written for can refuse it.

#[test]
fn record_fields_are_held_to_the_solves() {
    let folder = built("proof_ledger", &["fl_inv_1"]);

    let mut count = record_of(&folder);
    count["at_width"]["models"][1]["count"] = json!(1);
    reledger(&mut count);
    assert_eq!(check_record(&count.to_string()).unwrap(), 3);
    let run = replayed(&folder, &count);
    assert!(!run.ok && run.stderr.contains("route_w3_0.smt2 under in_0_0 in_1_0 spends") && run.stderr.contains("when solved again, where its 'count' is 1"), "{}", run.stderr);

    let mut sites = record_of(&folder);
    for model in sites["at_width"]["models"].as_array_mut().unwrap() {
        model["sites"] = json!(17);
    }
    refused(sites, "a model of 'at_width' has 'sites' 17, where its section is at 3 sites");

    let mut spent = record_of(&folder);
    spent["spent"]["find:z3"] = json!(spent["spent"]["find:z3"].as_u64().unwrap() + 1);
    refused(spent, "'spent' records");

    let mut limit = record_of(&folder);
    limit["at_width"]["models"][1]["limit"] = json!(5);
    refused(limit, "was given 5 units, where the budget of find:z3 leaves 200000000");

    let mut serial = record_of(&folder);
    serial["at_width"]["models"][1]["serial"] = json!(9);
    refused(serial, "place_w2_0.pbtxt at 2 sites has the serial 2, where the ledger's next is 1");

    let mut bound = record_of(&folder);
    bound["lower_bound_sites"] = json!(2);
    refused(bound.clone(), "'one_narrower' at 2 sites, not below 'lower_bound_sites' 2, does not begin with finding");
    bound["lower_bound_sites"] = json!(4);
    let run = replayed(&folder, &bound);
    assert!(!run.ok && run.stderr.contains("'lower_bound_sites' is 4, where the schematic gives 3 sites"), "{}", run.stderr);

    let mut budget = record_of(&folder);
    budget["budget"]["cuts:z3"] = json!(1);
    reledger(&mut budget);
    let run = replayed(&folder, &budget);
    assert!(!run.ok && run.stderr.contains("'budget' is"), "{}", run.stderr);
}

#[test]
fn replay_limit_is_the_recorded_limit() {
    // the drawing solve given one unit less than it spends runs out when solved again
    let folder = built("proof_replay_limit", &["fl_inv_1"]);
    let path = folder.join("proof/fl_inv_1.json");
    let drawing = record_of(&folder)["drawing"].clone();
    let needed = drawing["reroute_solve"]["count"].as_u64().unwrap() + drawing["count"].as_u64().unwrap();
    for (budget, passes) in [(needed - 1, false), (needed, true)] {
        let mut record = record_of(&folder);
        record["budget"]["drawing:z3"] = json!(budget);
        reledger(&mut record);
        let forged = folder.join("proof/limited.json");
        std::fs::write(&forged, record.to_string()).unwrap();
        let run = common::check_proof_under_its_budget(&forged, &["--source", "cells"]);
        if passes {
            assert!(run.ok, "{}{}", run.stdout, run.stderr);
        } else {
            let message = format!("draw_w3_0.smt2 runs out at {} of its recorded limit of {} when solved again, where its 'status' is 'sat'", drawing["count"].as_u64().unwrap() - 1, drawing["count"].as_u64().unwrap() - 1);
            assert!(!run.ok && run.stderr.contains(&message), "{}", run.stderr);
        }
    }
    let _ = path;
}

#[test]
fn enumeration_hands_an_undecided_order_to_the_other_solver() {
    let problem = inverter();
    let solver = flatch::solver::Solver::from_environment(Path::new("."));
    let folder = common::scratch("enumeration_limits");
    let orders = flatch::proof::every_order(&problem);

    // what each order needs on each solver at 2 sites, where none routes
    let routing = flatch::route::routing_model(&problem, 2, false);
    let mut needs = Vec::new();
    for extension in ["smt2", "pbtxt"] {
        let path = folder.join(format!("needs.{extension}"));
        flatch::solver::write_model(&routing.model, &path).unwrap();
        let counts: Vec<u64> = orders.iter().map(|order| solver.check_file(&path, 100_000_000, &routing.layout.literals(order)).unwrap().decided(100_000_000).unwrap().resources).collect();
        needs.push(counts);
    }
    let (z3, cp_sat) = (*needs[0].iter().max().unwrap(), *needs[1].iter().max().unwrap());
    let hardest = needs[0].iter().position(|&count| count == z3).unwrap();
    let refute = |limits: (u64, u64)| flatch::proof::refute_every_order(&problem, 2, &orders, &solver, &folder.join("orders"), limits);

    // at z3's need every order is refuted on z3; one unit short, the hardest goes to CP-SAT
    assert_eq!(refute((z3, 1)).unwrap(), 0);
    assert!(refute((z3 - 1, cp_sat.max(1))).unwrap() >= 1);
    if cp_sat > 0 {
        let both = refute((z3 - 1, cp_sat - 1)).unwrap_err().to_string();
        assert!(both.contains("is undecided on both solvers") && both.contains(&format!("{} of {} resource units on z3", z3 - 1, z3 - 1)), "{both}");
    } else {
        println!("listed miss: CP-SAT decides every order of fl_inv_1 at 2 sites in presolve, so no limit is short of its need (order {hardest})");
    }
}

#[test]
fn cut_loop_run_out_claimed_for_a_deleted_proposal_is_refused() {
    // first_order_unroutable refutes three orders at 5 sites and hands the width over
    let folder = built("proof_run_out_claimed", &["--source", "tests/cases/proof", "first_order_unroutable"]);
    let mut record = case_record(&folder, "first_order_unroutable");
    let models = record["at_width"]["models"].as_array().unwrap().clone();
    assert_eq!(models.len(), 7);
    let mut claimed = models[4].clone();
    assert_eq!((claimed["stage"].as_str(), claimed["cuts"].as_u64()), (Some("place"), Some(2)));
    claimed["phase"] = json!("cuts");
    claimed["status"] = json!("run-out");
    claimed["serial"] = models[6]["serial"].clone();
    record["at_width"]["models"] = json!([models[0], models[1], models[2], models[3], claimed, models[6]]);
    record["at_width"].as_object_mut().unwrap().remove("handed_over");
    record["at_width"]["budget_out"] = json!({"phase": "cuts", "engine": "cp-sat", "count": 0});
    reledger(&mut record);
    assert_eq!(check_record(&record.to_string()).unwrap(), 5);
    let run = replayed_case(&folder, &record);
    assert!(!run.ok && run.stderr.contains("place_w5_2.pbtxt is sat within its recorded limit of 100000000 when solved again, where its 'status' is 'run-out'"), "{}", run.stderr);
}

#[test]
fn widths_outside_the_proof_are_held_to_the_search() {
    // first_order_unroutable: finding passes 5 sites over and routes 6, and the search proves 5
    // and 4 sites
    let folder = built("proof_elsewhere_widths", &["--source", "tests/cases/proof", "first_order_unroutable"]);
    let record = case_record(&folder, "first_order_unroutable");
    assert_eq!((record["elsewhere"][0]["sites"].as_i64(), record["elsewhere"][0]["status"].as_str()), (Some(6), Some("sat")));

    let mut hashed = record.clone();
    hashed["elsewhere"][0]["models"][0]["sha256"] = json!("0".repeat(64));
    let run = replayed_case(&folder, &hashed);
    assert!(!run.ok && run.stderr.contains("place_w6_0.pbtxt does not have the recorded SHA-256"), "{}", run.stderr);

    let mut restated = record.clone();
    restated["elsewhere"][0]["status"] = json!("unsat");
    refused(restated, "'elsewhere[0]' at 6 sites has the 'status' 'unsat', where its solves leave it sat");

    // the width that finding routed left out
    let mut dropped = record.clone();
    dropped["elsewhere"] = json!([]);
    reledger(&mut dropped);
    refused(dropped, "'at_width' at 5 sites, the widest searched, was not routed by finding");

    // a combined model at a width below the lower bound, which the search never proves
    let mut combined = record.clone();
    let mut solve = record["at_width"]["models"][6].clone();
    solve["sites"] = json!(3);
    solve["status"] = json!("unsat");
    combined["elsewhere"] = json!([record["elsewhere"][0], {"sites": 3, "status": "unsat", "models": [solve]}]);
    reledger(&mut combined);
    refused(combined.clone(), "model 0 of 'elsewhere[1]' (combined unsat, 'phase' combined) comes before the cut loop handed over, ran out or met an empty core");
    combined["elsewhere"][1]["handed_over"] = json!({"refuted": 3});
    refused(combined, "'elsewhere[1]' at 3 sites records 'handed_over', but the search proves no width there");
}

#[test]
fn undecided_claim_for_a_width_its_relaxation_decides_is_refused() {
    // rand7_14 (8 devices) is unsat at 7 sites in its first relaxation
    let folder = built("proof_undecided_claimed", &["--source", "tests/fixtures/replay", "rand7_14"]);
    let mut record = case_record(&folder, "rand7_14");
    let first = record["one_narrower"]["models"][0].clone();
    assert_eq!((first["stage"].as_str(), first["phase"].as_str(), first["status"].as_str()), (Some("place"), Some("find"), Some("unsat")));
    let mut found = first.clone();
    found["status"] = json!("run-out");
    let mut looped = found.clone();
    looped["phase"] = json!("cuts");
    looped["serial"] = record["drawing"]["reroute_solve"]["serial"].clone();
    let mut combined = looped.clone();
    combined["stage"] = json!("combined");
    combined["phase"] = json!("combined");
    combined["file"] = json!("route_w7_0.pbtxt");
    // the combined model never ran at 7 sites, so the forger writes its file
    let cell = flatch::netlist::Cell::read(Path::new("tests/fixtures/replay/rand7_14.spice")).unwrap();
    let problem = flatch::place::Problem::new(&cell, &common::kit_template()).unwrap();
    let file = folder.join("proof/rand7_14/route_w7_0.pbtxt");
    flatch::solver::write_model(&flatch::route::routing_model(&problem, 7, true).model, &file).unwrap();
    combined["sha256"] = json!(flatch::solver::sha256_of(&file).unwrap());
    record["one_narrower"]["models"] = json!([found, looped, combined]);
    record["one_narrower"]["status"] = json!("undecided");
    record["one_narrower"]["budget_out"] = json!({"phase": "cuts", "engine": "cp-sat", "count": 0});
    record["one_narrower"]["combined_out"] = json!({"engine": "cp-sat", "count": 0});
    reledger(&mut record);
    assert_eq!(check_record(&record.to_string()).unwrap(), 8);

    let rows = common::scratch("proof_undecided_claimed_list").join("pending");
    std::fs::write(&rows, "todo:proof:rand7_14  held open for a test\n").unwrap();
    let path = folder.join("proof/forged.json");
    std::fs::write(&path, record.to_string()).unwrap();
    let run = flatch(&["check-proof", path.to_str().unwrap(), "--source", "tests/fixtures/replay", "--pending", rows.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("place_w7_0.pbtxt is unsat within its recorded limit of 20000000 when solved again, where its 'status' is 'run-out'"), "{}", run.stderr);

    // the same claim under a budget shrunk to fit is refused for its budget
    let mut shrunk = record.clone();
    shrunk["budget"]["cuts:cp-sat"] = json!(20000);
    shrunk["budget"]["combined:cp-sat"] = json!(9999);
    reledger(&mut shrunk);
    std::fs::write(&path, shrunk.to_string()).unwrap();
    let run = flatch(&["check-proof", path.to_str().unwrap(), "--source", "tests/fixtures/replay", "--pending", rows.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("'budget' is"), "{}", run.stderr);
}

mod common;

use common::{built, flatch, scratch};
use serde_json::Value;
use std::path::Path;

fn record(folder: &Path) -> Value {
    serde_json::from_str(&std::fs::read_to_string(folder.join("proof/fl_inv_1.json")).unwrap()).unwrap()
}

fn spent(folder: &Path, part: &str) -> u64 {
    record(folder)["spent"][part].as_u64().unwrap_or(0)
}

fn with_budgets(name: &str, budgets: &[String]) -> (common::Run, std::path::PathBuf) {
    let folder = scratch(name);
    let mut arguments = vec!["cells".to_string(), "fl_inv_1".into(), "--build".into(), folder.to_str().unwrap().into()];
    for budget in budgets {
        arguments.extend(["--budget".to_string(), budget.clone()]);
    }
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();
    (flatch(&arguments), folder)
}

fn replays(folder: &Path) {
    let run = flatch(&["check-proof", folder.join("proof/fl_inv_1.json").to_str().unwrap(), "--source", "cells"]);
    assert!(run.ok, "{}{}", run.stdout, run.stderr);
}

fn budget_outs(folder: &Path) -> Vec<String> {
    let record = record(folder);
    ["at_width", "one_narrower"].iter().filter(|key| record[**key].get("budget_out").is_some()).map(|key| key.to_string()).collect()
}

// CUT LOOP
// The relaxation runs on CP-SAT and the routing model on z3, each against its own part of the
// cut loop's budget.

#[test]
fn cut_loop_run_out_hands_the_width_to_the_combined_model() {
    let needed = spent(&built("budget_loop_needed", &["fl_inv_1"]), "cuts:z3");

    // just below: the routing solve at 3 sites runs out and the combined model decides the width
    let (below, folder) = with_budgets("budget_loop_below", &[format!("cuts:z3={}", needed - 1)]);
    assert!(below.ok, "{}", below.stderr);
    assert_eq!(budget_outs(&folder), ["at_width"]);
    let closing = record(&folder)["at_width"]["models"].as_array().unwrap().last().cloned().unwrap();
    assert_eq!((closing["stage"].as_str(), closing["status"].as_str()), (Some("combined"), Some("sat")));
    replays(&folder);

    // just above: no run-out and no combined model
    let (above, folder) = with_budgets("budget_loop_above", &[format!("cuts:z3={}", needed + 1)]);
    assert!(above.ok, "{}", above.stderr);
    assert!(budget_outs(&folder).is_empty());
    assert_eq!(spent(&folder, "combined:z3"), 0);
}

#[test]
fn cut_loop_left_under_the_minimum_starts_no_solve() {
    let (run, folder) = with_budgets("budget_loop_minimum", &[format!("cuts:z3={}", flatch::proof::SOLVE_MINIMUM - 1)]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(spent(&folder, "cuts:z3"), 0);
    assert_eq!(budget_outs(&folder), ["at_width"]);
    replays(&folder);
}

#[test]
fn relaxation_run_out_on_cp_sat_hands_both_widths_to_the_combined_model() {
    let (run, folder) = with_budgets("budget_loop_cp_sat", &["cuts:cp-sat=1".to_string()]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(budget_outs(&folder), ["at_width", "one_narrower"]);
    let record = record(&folder);
    assert_eq!(record["one_narrower"]["budget_out"]["engine"], "cp-sat");
    let closing = record["one_narrower"]["models"].as_array().unwrap().last().cloned().unwrap();
    assert_eq!((closing["stage"].as_str(), closing["status"].as_str()), (Some("combined"), Some("unsat")));
    replays(&folder);
}

// COMBINED MODEL AND DRAWING SOLVE

#[test]
fn combined_model_run_out_fails_the_cell() {
    let no_loop = "cuts:z3=1".to_string();
    let (run, folder) = with_budgets("budget_combined_needed", &[no_loop.clone()]);
    assert!(run.ok, "{}", run.stderr);
    let needed = spent(&folder, "combined:z3");

    let (short, folder) = with_budgets("budget_combined_short", &[no_loop, format!("combined:z3={}", needed - 1)]);
    assert!(!short.ok);
    let model = folder.join("proof/fl_inv_1/route_w3_0.smt2");
    let message = format!(
        "fl_inv_1: the combined model budget of {} resource units for z3 ran out at 3 sites on {} after {} were spent",
        needed - 1,
        model.display(),
        needed - 1
    );
    assert!(short.stderr.contains(&message), "{}", short.stderr);
}

#[test]
fn every_budget_at_one_fails_and_names_the_model() {
    let ones: Vec<String> = ["cuts:z3", "cuts:cp-sat", "combined:z3", "combined:cp-sat", "drawing:z3"].iter().map(|part| format!("{part}=1")).collect();
    let (run, folder) = with_budgets("budget_all_one", &ones);
    assert!(!run.ok);
    let model = folder.join("proof/fl_inv_1/route_w3_0.smt2");
    assert!(run.stderr.contains(&format!("combined model budget of 1 resource units for z3 ran out at 3 sites on {}", model.display())), "{}", run.stderr);
    assert!(!folder.join("gds/fl_inv_1.gds").exists());
}

// DRAWING SOLVE
// It only improves a layout that routes, so a run-out draws the last routed solution.

fn drawing_of(folder: &Path) -> (String, String, String, u64) {
    let drawing = record(folder)["drawing"].clone();
    let text = |key: &str| drawing[key].as_str().unwrap_or("").to_string();
    (text("status"), text("drawn"), text("reroute"), drawing["count"].as_u64().unwrap())
}

#[test]
fn drawing_run_out_draws_the_routed_solution_as_it_stands() {
    let needed = spent(&built("budget_drawing_needed", &["fl_inv_1"]), "drawing:z3");

    // enough for the re-route and the objective solve
    let (enough, folder) = with_budgets("budget_drawing_enough", &[format!("drawing:z3={needed}")]);
    assert!(enough.ok, "{}", enough.stderr);
    let (status, drawn, reroute, _) = drawing_of(&folder);
    assert_eq!((status.as_str(), drawn.as_str(), reroute.as_str()), ("sat", "objective", "sat"));

    // one unit short: the re-route routes, the objective solve runs out, the re-route is drawn
    let (short, folder) = with_budgets("budget_drawing_short", &[format!("drawing:z3={}", needed - 1)]);
    assert!(short.ok, "{}", short.stderr);
    let (status, drawn, reroute, _) = drawing_of(&folder);
    assert_eq!((status.as_str(), drawn.as_str(), reroute.as_str()), ("run-out", "re-route", "sat"));
    assert!(folder.join("gds/fl_inv_1.gds").exists() && folder.join("lef/fl_inv_1.lef").exists());
    replays(&folder);

    // a budget of 1 starts neither solve, and the search's routed solution is drawn
    let (one, folder) = with_budgets("budget_drawing_one", &["drawing:z3=1".to_string()]);
    assert!(one.ok, "{}", one.stderr);
    assert_eq!(drawing_of(&folder), ("run-out".into(), "routed".into(), "run-out".into(), 0));
    assert!(folder.join("gds/fl_inv_1.gds").exists() && folder.join("lef/fl_inv_1.lef").exists());
    replays(&folder);
}

#[test]
fn garbled_budget_is_refused() {
    for text in ["cuts=5", "cuts:z3=", "loop:z3=5", "cuts:yices=5", "cuts:z3=-1"] {
        let (run, _) = with_budgets("budget_garbled", &[text.to_string()]);
        assert!(!run.ok && run.stderr.contains("expected PHASE:SOLVER=COUNT"), "{text}: {}", run.stderr);
    }
}

mod common;

use common::{built, flatch, scratch};
use serde_json::Value;
use std::path::{Path, PathBuf};

fn record(folder: &Path) -> Value {
    serde_json::from_str(&std::fs::read_to_string(folder.join("proof/fl_inv_1.json")).unwrap()).unwrap()
}

fn spent(folder: &Path, part: &str) -> u64 {
    record(folder)["spent"][part].as_u64().unwrap_or(0)
}

fn with_budgets(name: &str, budgets: &[String]) -> (common::Run, PathBuf) {
    with_budgets_and(name, budgets, &[])
}

fn with_budgets_and(name: &str, budgets: &[String], extra: &[&str]) -> (common::Run, PathBuf) {
    let folder = scratch(name);
    let mut arguments = vec!["cells".to_string(), "fl_inv_1".into(), "--build".into(), folder.to_str().unwrap().into()];
    for budget in budgets {
        arguments.extend(["--budget".to_string(), budget.clone()]);
    }
    arguments.extend(extra.iter().map(|argument| argument.to_string()));
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();
    (flatch(&arguments), folder)
}

fn replays(folder: &Path) {
    let run = flatch(&["check-proof", folder.join("proof/fl_inv_1.json").to_str().unwrap(), "--source", "cells"]);
    assert!(run.ok, "{}{}", run.stdout, run.stderr);
}

fn stages(folder: &Path, key: &str) -> Vec<(String, String, String)> {
    let text = |model: &Value, field: &str| model[field].as_str().unwrap_or("").to_string();
    record(folder)[key]["models"].as_array().unwrap().iter().map(|model| (text(model, "stage"), text(model, "phase"), text(model, "status"))).collect()
}

fn owned(list: &[(&str, &str, &str)]) -> Vec<(String, String, String)> {
    list.iter().map(|(a, b, c)| (a.to_string(), b.to_string(), c.to_string())).collect()
}

/// A pending list of its own, holding the given rows.
fn pending(name: &str, rows: &[&str]) -> PathBuf {
    let path = scratch(name).join("pending");
    std::fs::write(&path, rows.iter().map(|row| format!("{row}  held open for a test\n")).collect::<String>()).unwrap();
    path
}

// FINDING
// Each proposal's routing runs under the per-order limit; a width with no routed proposal is
// passed over, and proving the width below the routed one steps the search down.

#[test]
fn width_whose_proposal_runs_out_is_passed_over_and_proven_after() {
    let needed = spent(&built("budget_order_needed", &["fl_inv_1"]), "find:z3");

    // one unit short: 3 sites is passed over, 4 routes, and the cut loop routes 3 and steps down
    let (short, folder) = with_budgets("budget_order_short", &[format!("order:z3={}", needed - 1)]);
    assert!(short.ok, "{}", short.stderr);
    assert_eq!(record(&folder)["sites"], 3);
    assert_eq!(stages(&folder, "at_width"), owned(&[("place", "find", "sat"), ("route", "cuts", "sat")]));
    assert!(spent(&folder, "cuts:z3") > 0);
    replays(&folder);

    // the limit itself: 3 sites routes while finding, and the cut loop spends nothing
    let (exact, folder) = with_budgets("budget_order_exact", &[format!("order:z3={needed}")]);
    assert!(exact.ok, "{}", exact.stderr);
    assert_eq!(stages(&folder, "at_width"), owned(&[("place", "find", "sat"), ("route", "find", "sat")]));
    assert_eq!(spent(&folder, "cuts:z3"), 0);
}

#[test]
fn search_steps_down_one_site_at_a_time_from_a_wider_first_route() {
    // Under 214806 the orders at 3 to 7 sites run out while finding and 8 sites routes. The cut
    // loop then routes 7, 6, 5, 4 and 3 sites in turn, and the relaxation closes 2.
    let (run, folder) = with_budgets("budget_step_down", &["order:z3=214806".to_string()]);
    assert!(run.ok, "{}", run.stderr);
    let models = folder.join("proof/fl_inv_1");
    assert!(models.join("route_w8_0.smt2").exists() && !models.join("route_w9_0.smt2").exists());
    assert_eq!(record(&folder)["sites"], 3);
    assert_eq!(stages(&folder, "at_width"), owned(&[("place", "find", "sat"), ("route", "cuts", "sat")]));
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("place", "cuts", "unsat")]));
    replays(&folder);
}

#[test]
fn finding_budget_run_out_fails_at_its_width() {
    let needed = spent(&built("budget_find_needed", &["fl_inv_1"]), "find:z3");
    let (run, folder) = with_budgets("budget_find_short", &[format!("find:z3={}", needed - 1)]);
    assert!(!run.ok);
    let model = folder.join("proof/fl_inv_1/route_w3_0.smt2");
    let message = format!("fl_inv_1: the finding budget of {} resource units for z3 ran out on {} at 3 sites", needed - 1, model.display());
    assert!(run.stderr.contains(&message), "{}", run.stderr);
    assert!(!folder.join("proof/fl_inv_1/place_w4_0.pbtxt").exists(), "a wider width was searched");
}

#[test]
fn no_routed_proposal_at_any_width_fails_and_names_the_limit() {
    let (run, folder) = with_budgets("budget_order_one", &["order:z3=1".to_string()]);
    assert!(!run.ok);
    let model = folder.join("proof/fl_inv_1/route_w15_0.smt2");
    let message = format!("fl_inv_1: no proposal routed up to 15 sites; last, the per-order limit of 1 resource units for z3 ran out on {}", model.display());
    assert!(run.stderr.contains(&message), "{}", run.stderr);
    assert!(!folder.join("gds/fl_inv_1.gds").exists());
}

// HAND-OVER
// A run-out of the cut loop hands W - 1 to the combined model on CP-SAT.

#[test]
fn cut_loop_run_out_hands_the_width_to_the_combined_model() {
    let (run, folder) = with_budgets("budget_loop_cp_sat", &["cuts:cp-sat=1".to_string()]);
    assert!(run.ok, "{}", run.stderr);
    let record = record(&folder);
    assert!(record["at_width"].get("budget_out").is_none());
    assert_eq!(record["one_narrower"]["budget_out"]["engine"], "cp-sat");
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("combined", "combined", "unsat")]));
    assert_eq!(record["one_narrower"]["models"][0]["file"], "route_w2_0.pbtxt");
    replays(&folder);
}

#[test]
fn cut_loop_left_under_the_minimum_starts_no_solve() {
    let minimum = flatch::proof::SOLVE_MINIMUM;
    let (run, folder) = with_budgets("budget_loop_minimum", &[format!("cuts:cp-sat={}", minimum - 1)]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(spent(&folder, "cuts:cp-sat"), 0);
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("combined", "combined", "unsat")]));

    // at the minimum the relaxation runs and decides the width
    let (run, folder) = with_budgets("budget_loop_at_minimum", &[format!("cuts:cp-sat={minimum}")]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("place", "cuts", "unsat")]));
}

// UNDECIDED
// A combined model that runs out leaves W - 1 undecided, which is drawn only under a todo:proof row.

fn undecided_budgets() -> Vec<String> {
    vec!["cuts:cp-sat=1".to_string(), format!("combined:cp-sat={}", flatch::proof::SOLVE_MINIMUM - 1)]
}

#[test]
fn undecided_width_without_its_row_fails_the_cell() {
    let rows = pending("undecided_no_row_list", &["todo:proof:fl_tap"]);
    let (run, folder) = with_budgets_and("undecided_no_row", &undecided_budgets(), &["--pending", rows.to_str().unwrap()]);
    assert!(!run.ok);
    let model = folder.join("proof/fl_inv_1/route_w2_0.pbtxt");
    let message = format!(
        "fl_inv_1: the combined model budget of {} micro deterministic seconds for cp-sat ran out at 2 sites on {} after 0 were spent",
        flatch::proof::SOLVE_MINIMUM - 1,
        model.display()
    );
    assert!(run.stderr.contains(&message), "{}", run.stderr);
    assert!(!folder.join("proof/fl_inv_1.json").exists() && !folder.join("gds/fl_inv_1.gds").exists());

    // at the minimum the combined model runs and decides the width
    let (run, folder) = with_budgets_and("undecided_at_minimum", &["cuts:cp-sat=1".to_string(), format!("combined:cp-sat={}", flatch::proof::SOLVE_MINIMUM)], &["--pending", rows.to_str().unwrap()]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("combined", "combined", "unsat")]));
}

#[test]
fn undecided_width_under_its_row_is_drawn_and_refused_where_the_enumeration_decides_it() {
    let rows = pending("undecided_row_list", &["todo:proof:fl_inv_1"]);
    let (run, folder) = with_budgets_and("undecided_row", &undecided_budgets(), &["--pending", rows.to_str().unwrap()]);
    assert!(run.ok, "{}", run.stderr);
    let record = record(&folder);
    assert_eq!(record["one_narrower"]["status"], "undecided");
    assert_eq!(record["one_narrower"]["combined_out"]["count"], 0);
    assert!(folder.join("gds/fl_inv_1.gds").exists());

    // every order of a cell this small is routed again, which decides 2 sites
    let path = folder.join("proof/fl_inv_1.json");
    let run = flatch(&["check-proof", path.to_str().unwrap(), "--source", "cells", "--pending", rows.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("every order is routed at 2 sites and none routes, so the width is decided"), "{}", run.stderr);

    // the same record against a list without the row
    let without = pending("undecided_row_missing", &["todo:proof:fl_tap"]);
    let run = flatch(&["check-proof", path.to_str().unwrap(), "--source", "cells", "--pending", without.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("2 sites is undecided, and the pending list has no row todo:proof:fl_inv_1"), "{}", run.stderr);
}

#[test]
fn undecided_latch_replays_only_under_its_row() {
    // Finding refutes three orders of the 12-device latch at 8 sites, and the combined model
    // gets less than one solve's minimum.
    let rows = pending("undecided_latch_list", &["todo:proof:c2mos_latch"]);
    let folder = scratch("undecided_latch");
    let budget = format!("combined:cp-sat={}", flatch::proof::SOLVE_MINIMUM - 1);
    let run = flatch(&["cells", "--source", "tests/cases/scale", "c2mos_latch", "--build", folder.to_str().unwrap(), "--budget", &budget, "--pending", rows.to_str().unwrap()]);
    assert!(run.ok, "{}", run.stderr);
    let path = folder.join("proof/c2mos_latch.json");
    let check = |list: &Path, extra: &[&str]| {
        let mut arguments = vec!["check-proof", path.to_str().unwrap(), "--source", "tests/cases/scale", "--pending", list.to_str().unwrap()];
        arguments.extend_from_slice(extra);
        flatch(&arguments)
    };
    let replay = check(&rows, &[]);
    assert!(replay.ok && replay.stdout.contains("9 sites, undecided at 8"), "{}{}", replay.stdout, replay.stderr);

    let without = pending("undecided_latch_missing", &["todo:proof:fl_inv_1"]);
    let replay = check(&without, &[]);
    assert!(!replay.ok && replay.stderr.contains("8 sites is undecided, and the pending list has no row todo:proof:c2mos_latch"), "{}", replay.stderr);

    // a row whose cell has no record among those checked
    let extra = pending("undecided_latch_extra", &["todo:proof:c2mos_latch", "todo:proof:fl_dlhq_1"]);
    let replay = check(&extra, &["--all-rows"]);
    assert!(!replay.ok && replay.stderr.contains("the pending list holds todo:proof:fl_dlhq_1, but no record of fl_dlhq_1 was checked"), "{}", replay.stderr);
    assert!(check(&extra, &[]).ok);
}

#[test]
fn stale_proof_row_fails_a_decided_record() {
    let folder = built("stale_row", &["fl_inv_1"]);
    let rows = pending("stale_row_list", &["todo:proof:fl_inv_1"]);
    let run = flatch(&["check-proof", folder.join("proof/fl_inv_1.json").to_str().unwrap(), "--source", "cells", "--pending", rows.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("the pending list holds todo:proof:fl_inv_1, but the record decides 2 sites"), "{}", run.stderr);

    let missing = scratch("stale_row_none").join("pending");
    let run = flatch(&["check-proof", folder.join("proof/fl_inv_1.json").to_str().unwrap(), "--source", "cells", "--pending", missing.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("No such file"), "{}", run.stderr);
}

#[test]
fn proof_rows_are_read_from_the_first_word() {
    let text = "# CELLS\ntodo:proof:fl_dlhq_1  counts reached\ntodo:cell:fl_buf_2  not built\n  todo:proof:fl_tie\nflatch:drc:todo:proof:x  other\n";
    assert_eq!(flatch::proof::proof_rows(text), ["fl_dlhq_1", "fl_tie"]);
}

// FAULT BUILDS
// A fault build draws the patched cell at its first routed width and writes no proof record.

#[test]
fn drawing_without_a_proof_writes_no_record() {
    let folder = built("no_proof", &["fl_inv_1"]);
    assert!(folder.join("proof/fl_inv_1.json").exists());
    let run = flatch(&["cells", "fl_inv_1", "--no-proof", "--build", folder.to_str().unwrap()]);
    assert!(run.ok, "{}", run.stderr);
    assert!(!folder.join("proof/fl_inv_1.json").exists(), "a record left from the build before");
    assert!(folder.join("gds/fl_inv_1.gds").exists() && folder.join("lef/fl_inv_1.lef").exists());
    assert!(!folder.join("proof/fl_inv_1/place_w2_0.pbtxt").exists(), "one site narrower was searched");

    // no pending list is read for a drawing without a proof
    let missing = scratch("no_proof_list").join("pending");
    let run = flatch(&["cells", "fl_inv_1", "--no-proof", "--build", folder.to_str().unwrap(), "--pending", missing.to_str().unwrap()]);
    assert!(run.ok, "{}", run.stderr);
}

// COMBINED MODEL AND DRAWING SOLVE

#[test]
fn every_budget_at_one_fails_and_names_the_model() {
    let ones: Vec<String> = ["find:z3", "find:cp-sat", "order:z3", "order:cp-sat", "cuts:z3", "cuts:cp-sat", "combined:cp-sat", "drawing:z3"].iter().map(|part| format!("{part}=1")).collect();
    let (run, folder) = with_budgets("budget_all_one", &ones);
    assert!(!run.ok);
    let model = folder.join("proof/fl_inv_1/place_w3_0.pbtxt");
    assert!(run.stderr.contains(&format!("fl_inv_1: the finding budget of 1 micro deterministic seconds for cp-sat ran out on {} at 3 sites", model.display())), "{}", run.stderr);
    assert!(!folder.join("gds/fl_inv_1.gds").exists());
}

#[test]
fn combined_model_runs_on_cp_sat_only() {
    let (run, _) = with_budgets("budget_combined_z3", &["combined:z3=5".to_string()]);
    assert!(!run.ok && run.stderr.contains("the combined model runs on cp-sat only"), "{}", run.stderr);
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
    for text in ["cuts=5", "cuts:z3=", "loop:z3=5", "cuts:yices=5", "cuts:z3=-1", "order=5", "order:yices=5"] {
        let (run, _) = with_budgets("budget_garbled", &[text.to_string()]);
        assert!(!run.ok && run.stderr.contains("expected PHASE:SOLVER=COUNT"), "{text}: {}", run.stderr);
    }
}

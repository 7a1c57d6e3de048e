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
    let run = common::check_proof_under_its_budget(&folder.join("proof/fl_inv_1.json"), &["--source", "cells"]);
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

    // one unit short: 3 sites is passed over, 4 routes, and the cut loop routes 3 and steps down;
    // the routing that ran out stays in the record with the width
    let (short, folder) = with_budgets("budget_order_short", &[format!("order:z3={}", needed - 1)]);
    assert!(short.ok, "{}", short.stderr);
    assert_eq!(record(&folder)["sites"], 3);
    assert_eq!(stages(&folder, "at_width"), owned(&[("place", "find", "sat"), ("route", "find", "run-out"), ("route", "cuts", "sat")]));
    assert_eq!(record(&folder)["at_width"]["models"][1]["count"], needed - 1);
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
    // Under 236418 the orders at 3 and 4 sites run out while finding and 5 sites routes at the
    // limit. The cut loop then routes 4 and 3 sites in turn, and the relaxation closes 2.
    let (run, folder) = with_budgets("budget_step_down", &["order:z3=236418".to_string()]);
    assert!(run.ok, "{}", run.stderr);
    let models = folder.join("proof/fl_inv_1");
    assert!(models.join("route_w5_0.smt2").exists() && !models.join("route_w6_0.smt2").exists());
    assert_eq!(record(&folder)["sites"], 3);
    assert_eq!(stages(&folder, "at_width"), owned(&[("place", "find", "sat"), ("route", "find", "run-out"), ("route", "cuts", "sat")]));
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("place", "cuts", "unsat")]));
    let widths: Vec<i64> = record(&folder)["elsewhere"].as_array().unwrap().iter().map(|width| width["sites"].as_i64().unwrap()).collect();
    assert_eq!(widths, [4, 5]);
    replays(&folder);

    // the cut loop's relaxation at 2 sites relabelled as finding's, after the cut loop began
    let mut relabelled = record(&folder);
    relabelled["one_narrower"]["models"][0]["phase"] = serde_json::json!("find");
    let problem = flatch::proof::check_record(&relabelled.to_string()).unwrap_err().to_string();
    assert!(problem.contains("place_w2_0.pbtxt at 2 sites in the phase 'find' was solved after the cut loop began"), "{problem}");
}

/// The counts of a message's budget at the width it names and on the cell.
fn counts_in(message: &str, sites: i64) -> (u64, u64) {
    let tail = format!(" spent at {sites} sites and ");
    let at = message.find(&tail).unwrap_or_else(|| panic!("no counts at {sites} sites in: {message}"));
    let before: String = message[..at].chars().rev().take_while(char::is_ascii_digit).collect::<Vec<_>>().into_iter().rev().collect();
    let after: String = message[at + tail.len()..].chars().take_while(char::is_ascii_digit).collect();
    (before.parse().unwrap(), after.parse().unwrap())
}

/// A run of one cell gives its failure on one line.
fn one_line(run: &common::Run) -> String {
    assert!(!run.ok);
    assert_eq!(run.stderr.lines().count(), 1, "{}", run.stderr);
    assert!(!run.stdout.contains("failed"), "{}", run.stdout);
    run.stderr.clone()
}

#[test]
fn finding_budget_run_out_fails_at_its_width() {
    let needed = spent(&built("budget_find_needed", &["fl_inv_1"]), "find:z3");
    let (run, folder) = with_budgets("budget_find_short", &[format!("find:z3={}", needed - 1)]);
    let message = one_line(&run);
    let model = folder.join("proof/fl_inv_1/route_w3_0.smt2");
    for part in [
        "fl_inv_1: finding ran out of find:z3 at 3 sites, with no width routed.".to_string(),
        "Settled: nothing.".into(),
        format!("Budget: find:z3 ({} resource units: ", needed - 1),
        format!("the last solve on {}.", model.display()),
        format!("Raise it with --budget find:z3=COUNT, COUNT above {}.", needed - 1),
    ] {
        assert!(message.contains(&part), "{part}\n{message}");
    }
    assert!(!folder.join("proof/fl_inv_1/place_w4_0.pbtxt").exists(), "a wider width was searched");
}

#[test]
fn finding_run_out_counts_its_width_apart_from_the_cell() {
    // Each routing stops at the per-order limit, so 3 and 4 sites are passed over after one
    // routing each, and 5 sites gets what is left of finding's budget.
    let per_order = 214_806;
    let left = 100_000;
    let (run, _) = with_budgets("budget_find_widths", &[format!("order:z3={per_order}"), format!("find:z3={}", 2 * per_order + left)]);
    let message = one_line(&run);
    assert!(message.contains("finding ran out of find:z3 at 5 sites") && message.contains("Settled: 3 and 4 sites passed over at order:z3."), "{message}");
    let (at_width, on_cell) = counts_in(&message, 5);
    assert_eq!((at_width, on_cell), (left, 2 * per_order + left), "{message}");
}

#[test]
fn no_routed_proposal_at_any_width_fails_and_names_the_limit() {
    let (run, folder) = with_budgets("budget_order_one", &["order:z3=1".to_string()]);
    let message = one_line(&run);
    let model = folder.join("proof/fl_inv_1/route_w15_0.smt2");
    for part in [
        "fl_inv_1: no proposal routed from 3 to 15 sites, the search's span.".to_string(),
        "Settled: 3 to 15 sites passed over at order:z3.".into(),
        format!("The last solve stopped at order:z3 (1 resource units) at 15 sites, on {}.", model.display()),
        "Raise it with --budget order:z3=COUNT, COUNT above 1.".into(),
    ] {
        assert!(message.contains(&part), "{part}\n{message}");
    }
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
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("place", "cuts", "run-out"), ("combined", "combined", "unsat")]));
    assert_eq!(record["one_narrower"]["models"][1]["file"], "route_w2_0.pbtxt");
    replays(&folder);
}

#[test]
fn cut_loop_left_under_the_minimum_starts_no_solve() {
    let minimum = flatch::proof::SOLVE_MINIMUM;
    let (run, folder) = with_budgets("budget_loop_minimum", &[format!("cuts:cp-sat={}", minimum - 1)]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(spent(&folder, "cuts:cp-sat"), 0);
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("place", "cuts", "run-out"), ("combined", "combined", "unsat")]));
    assert_eq!((record(&folder)["one_narrower"]["models"][0]["count"].as_u64(), record(&folder)["one_narrower"]["models"][0]["limit"].as_u64()), (Some(0), Some(minimum - 1)));
    replays(&folder);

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
    let message = one_line(&run);
    let model = folder.join("proof/fl_inv_1/route_w2_0.pbtxt");
    let minimum = flatch::proof::SOLVE_MINIMUM;
    for part in [
        "fl_inv_1: 2 sites, one narrower than the 3 sites routed, is not decided: combined:cp-sat ran out.".to_string(),
        "Settled: 3 sites routed.".into(),
        "The cut loop ran out of cuts:cp-sat (1 micro deterministic seconds: 0 spent at 2 sites and 0 on the cell) and handed over to the combined model.".into(),
        format!("Budget: combined:cp-sat ({} micro deterministic seconds: 0 spent at 2 sites and 0 on the cell), the last solve on {}.", minimum - 1, model.display()),
        format!("Raise it with --budget combined:cp-sat=COUNT, COUNT above {}, or add the row todo:proof:fl_inv_1 to {} to draw the cell at 3 sites with 2 sites undecided.", minimum - 1, rows.display()),
    ] {
        assert!(message.contains(&part), "{part}\n{message}");
    }
    assert!(!folder.join("proof/fl_inv_1.json").exists() && !folder.join("gds/fl_inv_1.gds").exists());

    // at the minimum the combined model runs and decides the width
    let (run, folder) = with_budgets_and("undecided_at_minimum", &["cuts:cp-sat=1".to_string(), format!("combined:cp-sat={}", flatch::proof::SOLVE_MINIMUM)], &["--pending", rows.to_str().unwrap()]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(stages(&folder, "one_narrower"), owned(&[("place", "cuts", "run-out"), ("combined", "combined", "unsat")]));
}

#[test]
fn combined_run_out_after_a_hand_over_names_the_refuted_orders() {
    // Finding refutes three orders of this cell at 5 sites and routes 6, so the cut loop hands
    // 5 sites over at once.
    let folder = scratch("hand_over_out");
    let cell = |budget: &str, rows: &Path| {
        let (build, rows) = (folder.to_str().unwrap(), rows.to_str().unwrap());
        flatch(&["cells", "first_order_unroutable", "--source", "tests/cases/proof", "--build", build, "--budget", budget, "--pending", rows])
    };
    let budget = format!("combined:cp-sat={}", flatch::proof::SOLVE_MINIMUM - 1);
    let message = one_line(&cell(&budget, &pending("hand_over_out_list", &["todo:proof:fl_tap"])));
    for part in [
        "first_order_unroutable: 5 sites, one narrower than the 6 sites routed, is not decided: combined:cp-sat ran out.",
        "Settled: 4 sites unsat, 6 sites routed.",
        "The cut loop refuted 3 orders at 5 sites, finding's included, and handed over to the combined model.",
        "--budget combined:cp-sat=COUNT",
        "add the row todo:proof:first_order_unroutable",
    ] {
        assert!(message.contains(part), "{part}\n{message}");
    }
    assert!(!message.contains("ran out at"), "{message}");

    // Under its row the cell is drawn, and the note's count is the one the record holds.
    let run = cell("combined:cp-sat=30000", &pending("hand_over_row_list", &["todo:proof:first_order_unroutable"]));
    assert!(run.ok, "{}", run.stderr);
    let note = run.stdout.lines().find(|line| line.contains("left undecided")).unwrap_or_else(|| panic!("no note in {}", run.stdout)).to_string();
    assert!(note.starts_with("first_order_unroutable: drawn at 6 sites with 5 sites left undecided under the row todo:proof:first_order_unroutable: combined:cp-sat ran out."), "{note}");
    assert!(!note.contains("add the row"), "{note}");
    let record: Value = serde_json::from_str(&std::fs::read_to_string(folder.join("proof/first_order_unroutable.json")).unwrap()).unwrap();
    let recorded = record["one_narrower"]["combined_out"]["count"].as_u64().unwrap();
    assert!(recorded >= 30000, "{recorded}");
    assert_eq!(counts_in(&note, 5), (recorded, record["spent"]["combined:cp-sat"].as_u64().unwrap()), "{note}");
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
    let run = common::check_proof_under_its_budget(&path, &["--source", "cells", "--pending", rows.to_str().unwrap()]);
    assert!(!run.ok && run.stderr.contains("2 sites is recorded undecided, but its relaxation with the 0 recorded cuts is unsat, so the width is decided"), "{}", run.stderr);

    // the same record against a list without the row
    let without = pending("undecided_row_missing", &["todo:proof:fl_tap"]);
    let run = common::check_proof_under_its_budget(&path, &["--source", "cells", "--pending", without.to_str().unwrap()]);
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
        let mut arguments = vec!["--source", "tests/cases/scale", "--pending", list.to_str().unwrap()];
        arguments.extend_from_slice(extra);
        common::check_proof_under_its_budget(&path, &arguments)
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
    let message = one_line(&run);
    let model = folder.join("proof/fl_inv_1/place_w3_0.pbtxt");
    assert!(message.contains("fl_inv_1: finding ran out of find:cp-sat at 3 sites"), "{message}");
    assert!(message.contains(&format!("the last solve on {}.", model.display())), "{message}");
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
    assert!(!enough.stdout.contains("drawing solve ran out"), "{}", enough.stdout);

    // one unit short: the re-route routes, the objective solve runs out, the re-route is drawn
    let (short, folder) = with_budgets("budget_drawing_short", &[format!("drawing:z3={}", needed - 1)]);
    assert!(short.ok, "{}", short.stderr);
    let (status, drawn, reroute, _) = drawing_of(&folder);
    assert_eq!((status.as_str(), drawn.as_str(), reroute.as_str()), ("run-out", "re-route", "sat"));
    assert!(folder.join("gds/fl_inv_1.gds").exists() && folder.join("lef/fl_inv_1.lef").exists());
    let note = format!("fl_inv_1: drawn at 3 sites from the re-route's solution as it stands, because the drawing solve ran out of drawing:z3 ({} resource units: ", needed - 1);
    assert!(short.stdout.contains(&note), "{}", short.stdout);
    assert_eq!(counts_in(&short.stdout, 3), (spent(&folder, "drawing:z3"), spent(&folder, "drawing:z3")), "{}", short.stdout);
    replays(&folder);

    // a budget of 1 starts neither solve, and the search's routed solution is drawn
    let (one, folder) = with_budgets("budget_drawing_one", &["drawing:z3=1".to_string()]);
    assert!(one.ok, "{}", one.stderr);
    assert_eq!(drawing_of(&folder), ("run-out".into(), "routed".into(), "run-out".into(), 0));
    for part in [
        "fl_inv_1: drawn at 3 sites from the search's routed solution as it stands, because the drawing solve ran out of drawing:z3 (1 resource units: 0 spent at 3 sites and 0 on the cell).",
        "Raise it with --budget drawing:z3=COUNT, COUNT above 1, for a drawing that meets the drawing objectives.",
    ] {
        assert!(one.stdout.contains(part), "{part}\n{}", one.stdout);
    }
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

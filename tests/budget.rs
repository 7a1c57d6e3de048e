mod common;

use common::{built, flatch, scratch};
use flatch::proof::SOLVE_MINIMUM;
use serde_json::Value;

fn spent(folder: &std::path::Path) -> (u64, u64) {
    let record: Value = serde_json::from_str(&std::fs::read_to_string(folder.join("proof/fl_inv_1.json")).unwrap()).unwrap();
    (record["resources"].as_u64().unwrap(), record["drawing"]["resources"].as_u64().unwrap())
}

fn with_budget(name: &str, budget: u64) -> common::Run {
    let folder = scratch(name);
    flatch(&["cells", "fl_inv_1", "--build", folder.to_str().unwrap(), "--budget", &budget.to_string()])
}

#[test]
fn budget_just_below_and_just_above_what_the_inverter_needs() {
    let (needed, _) = spent(&built("budget_needed", &["fl_inv_1"]));

    let below = with_budget("budget_below", needed - 1);
    assert!(!below.ok);
    let message = format!("fl_inv_1: the resource budget of {} ran out at 3 sites after {} were spent", needed - 1, needed - 1);
    assert!(below.stderr.contains(&message), "{}", below.stderr);

    let above = with_budget("budget_above", needed + 1);
    assert!(above.ok, "{}", above.stderr);
}

#[test]
fn budget_left_under_the_minimum_starts_no_solve() {
    let (needed, drawing) = spent(&built("budget_minimum_needed", &["fl_inv_1"]));
    assert!(drawing > SOLVE_MINIMUM);
    let before_drawing = needed - drawing;
    let short = with_budget("budget_minimum", before_drawing + SOLVE_MINIMUM - 1);
    assert!(!short.ok);
    let message = format!("ran out at 3 sites after {before_drawing} were spent");
    assert!(short.stderr.contains(&message), "{}", short.stderr);
}

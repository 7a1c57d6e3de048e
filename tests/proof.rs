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
    let text = std::fs::read_to_string(models.join(from)).unwrap().replace("(check-sat)", "(assert (< column_0 0))\n(check-sat)");
    std::fs::write(models.join(to), text).unwrap();
    flatch::smt::sha256_of(&models.join(to)).unwrap()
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
    refused(routed, "does not end in an unsat relaxation");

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
    uncounted["at_width"]["models"][1].as_object_mut().unwrap().remove("resources");
    refused(uncounted, "no resource count");

    let mut zero = recorded();
    zero["drawing"]["resources"] = json!(0);
    refused(zero, "counts no resources");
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
    assert!(run.stdout.contains("3 sites, unsat at 2 (1 unsat models solved again); of 3 orders 0 route at 2 sites and"), "{}", run.stdout);
}

#[test]
fn forged_records_are_refused() {
    let folder = built("proof_forged", &["fl_inv_1"]);
    let models = folder.join("proof/fl_inv_1");

    let mut hash = record_of(&folder);
    hash["at_width"]["models"][0]["sha256"] = json!("f".repeat(64));
    let run = replayed(&folder, &hash);
    assert!(!run.ok && run.stderr.contains("does not have the recorded SHA-256"), "{}", run.stderr);

    let mut zero = record_of(&folder);
    zero["one_narrower"]["models"][0]["resources"] = json!(0);
    let run = replayed(&folder, &zero);
    assert!(!run.ok && run.stderr.contains("counts no resources"), "{}", run.stderr);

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
    more["one_narrower"]["models"][0]["file"] = json!("place_w2_forged.smt2");
    more["one_narrower"]["models"][0]["sha256"] = json!(with_one_more_line(&models, "place_w2_0.smt2", "place_w2_forged.smt2"));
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

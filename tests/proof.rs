use flatch::proof::check_record;
use serde_json::{json, Value};

fn recorded() -> Value {
    serde_json::from_str(&std::fs::read_to_string("tests/cases/proof/fl_inv_1.json").unwrap()).unwrap()
}

fn refused(record: Value, expected: &str) {
    let problem = check_record(&record.to_string()).unwrap_err().to_string();
    assert!(problem.contains(expected), "{problem}");
}

#[test]
fn proof_record_needs_unsat_one_site_narrower() {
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
}

#[test]
fn proof_record_refuses_unknown_and_unrouted() {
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
}

#[test]
fn proof_record_garbled_fails() {
    let problem = check_record(&std::fs::read_to_string("tests/cases/proof/garbled.json").unwrap()).unwrap_err().to_string();
    assert!(problem.contains("unreadable"), "{problem}");
    assert!(check_record("").is_err());
}

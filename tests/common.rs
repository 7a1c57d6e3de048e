// Each test binary uses only some of these helpers.
#![allow(dead_code)]

use flatch::rules::Rules;
use std::path::PathBuf;

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the tests"))
}

pub fn kit_rule_file() -> PathBuf {
    pdk_root().join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
}

/// The kit's rule values with one entry changed or, given None, removed.
pub fn kit_rules_with(key: &str, value: Option<f64>) -> Rules {
    let text = std::fs::read_to_string(kit_rule_file()).expect("the kit's rule file");
    let mut root: serde_json::Value = serde_json::from_str(&text).expect("kit JSON");
    let table = root["drc_rules"].as_object_mut().expect("drc_rules");
    match value {
        Some(number) => {
            table.insert(key.into(), serde_json::json!(number));
        }
        None => {
            table.remove(key);
        }
    }
    let deck = kit_rule_file().with_file_name("sg13g2_maximal.drc");
    Rules::parse(&kit_rule_file(), &root.to_string()).expect("edited rules").with_deck(&deck, &std::fs::read_to_string(&deck).expect("the kit's full deck"))
}

pub struct Run {
    pub ok: bool,
    pub stdout: String,
    pub stderr: String,
}

/// Runs the flatch binary from the project's root.
pub fn flatch(arguments: &[&str]) -> Run {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_flatch"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("flatch runs");
    Run { ok: output.status.success(), stdout: String::from_utf8_lossy(&output.stdout).into(), stderr: String::from_utf8_lossy(&output.stderr).into() }
}

/// A fresh build folder of the test's own under the target folder.
pub fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// Builds cells into a scratch folder and returns it.
pub fn built(name: &str, extra: &[&str]) -> PathBuf {
    let folder = scratch(name);
    let mut arguments = vec!["cells", "--build", folder.to_str().expect("a UTF-8 path")];
    arguments.extend_from_slice(extra);
    let run = flatch(&arguments);
    assert!(run.ok, "{}{}", run.stdout, run.stderr);
    folder
}

pub fn kit_template() -> flatch::template::Template {
    flatch::template::Template::derive(&Rules::load(&pdk_root(), "ihp-sg13g2").expect("kit rules")).expect("template")
}

/// check-proof with the record's own budget given as --budget options, as the build was given them.
pub fn check_proof_under_its_budget(record: &std::path::Path, extra: &[&str]) -> Run {
    let text = std::fs::read_to_string(record).expect("a proof record");
    let value: serde_json::Value = serde_json::from_str(&text).expect("a readable proof record");
    let mut arguments = vec!["check-proof".to_string(), record.to_str().expect("a UTF-8 path").into()];
    arguments.extend(extra.iter().map(|argument| argument.to_string()));
    for (part, limit) in value["budget"].as_object().expect("a budget") {
        arguments.extend(["--budget".to_string(), format!("{part}={limit}")]);
    }
    flatch(&arguments.iter().map(String::as_str).collect::<Vec<_>>())
}

/// Makes a changed record's ledger agree with itself, as a careful forger would: serials in the
/// order given by each solve's "serial" (ties in the order of the sections), the limits that the
/// budget leaves, run-outs at their limits, every total the sum of the solves.
pub fn reledger(record: &mut serde_json::Value) {
    use serde_json::{json, Value};
    let sections: Vec<String> = ["at_width", "one_narrower"]
        .iter()
        .map(|key| format!("/{key}"))
        .chain((0..record["elsewhere"].as_array().map_or(0, Vec::len)).map(|index| format!("/elsewhere/{index}")))
        .collect();
    let mut solves: Vec<(u64, usize, String)> = Vec::new();
    for section in &sections {
        for index in 0..record.pointer(&format!("{section}/models")).and_then(Value::as_array).map_or(0, Vec::len) {
            let path = format!("{section}/models/{index}");
            solves.push((record.pointer(&path).unwrap()["serial"].as_u64().unwrap_or(0), solves.len(), path));
        }
    }
    for path in ["/drawing/reroute_solve", "/drawing"] {
        solves.push((record.pointer(path).unwrap()["serial"].as_u64().unwrap_or(0), solves.len(), path.to_string()));
    }
    solves.sort();
    let budget = record["budget"].clone();
    let limit_of = |key: &str| budget[key].as_u64().unwrap_or(0);
    let mut spent = std::collections::BTreeMap::<String, u64>::new();
    let mut at_serial = Vec::new();
    for (serial, (_, _, path)) in solves.iter().enumerate() {
        let (phase, engine, ran_out) = if path.starts_with("/drawing") {
            let status = if path == "/drawing" { record["drawing"]["status"].clone() } else { record["drawing"]["reroute"].clone() };
            ("drawing".to_string(), "z3".to_string(), status == "run-out")
        } else {
            let model = record.pointer(path).unwrap();
            (model["phase"].as_str().unwrap_or("").to_string(), model["engine"].as_str().unwrap_or("").to_string(), model["status"] == "run-out")
        };
        let key = format!("{phase}:{engine}");
        let left = limit_of(&key).saturating_sub(spent.get(&key).copied().unwrap_or(0));
        let cap = limit_of(&format!("order:{engine}"));
        let given = if phase == "find" && cap < left { cap } else { left };
        let solve = record.pointer_mut(path).unwrap();
        solve["serial"] = json!(serial);
        solve["limit"] = json!(given);
        if ran_out {
            solve["count"] = json!(if given < flatch::proof::SOLVE_MINIMUM { 0 } else { given });
        }
        *spent.entry(key).or_insert(0) += solve["count"].as_u64().unwrap_or(0);
        at_serial.push(spent.clone());
    }
    record["spent"] = json!(spent.iter().filter(|(_, total)| **total > 0).collect::<std::collections::BTreeMap<_, _>>());
    for section in &sections {
        for (field, phase) in [("budget_out", "cuts"), ("combined_out", "combined")] {
            let Some(engine) = record.pointer(&format!("{section}/{field}/engine")).and_then(Value::as_str).map(str::to_string) else { continue };
            let models = record.pointer(&format!("{section}/models")).and_then(Value::as_array).cloned().unwrap_or_default();
            let last = models.iter().rev().find(|model| model["phase"] == phase && model["engine"] == engine.as_str());
            if let Some(last) = last {
                let total = at_serial[last["serial"].as_u64().unwrap() as usize].get(&format!("{phase}:{engine}")).copied().unwrap_or(0);
                record.pointer_mut(&format!("{section}/{field}")).unwrap()["count"] = json!(total);
            }
        }
    }
}

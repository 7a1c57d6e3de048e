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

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
    Rules::parse(&kit_rule_file(), &root.to_string()).expect("edited rules")
}

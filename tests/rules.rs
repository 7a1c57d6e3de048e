mod common;

use common::{kit_rules_with, pdk_root};
use flatch::rules::Rules;
use flatch::template::Template;
use std::path::Path;

#[test]
fn rules_read_from_the_kit() {
    let rules = Rules::load(&pdk_root(), "ihp-sg13g2").expect("kit rules");
    assert_eq!(rules.nm("M1_b").unwrap(), 180);
    assert_eq!(rules.nm2("M1_d").unwrap(), 90_000);
    let template = Template::derive(&rules).unwrap();
    assert_eq!((template.metal1_wide_space, template.metal1_wide_width, template.metal1_wide_run), (220, 300, 1000));
}

#[test]
fn rules_missing_wide_line_key_fails() {
    for key in ["M1_e", "M1_e_w", "M1_e_cr"] {
        let problem = Template::derive(&kit_rules_with(key, None)).unwrap_err().to_string();
        assert!(problem.contains(&format!("'{key}'")), "{problem}");
    }
}

#[test]
fn rules_missing_key_names_file_and_key() {
    let rules = kit_rules_with("Cnt_f", None);
    let problem = Template::derive(&rules).unwrap_err().to_string();
    assert!(problem.contains("'Cnt_f'"), "{problem}");
    assert!(problem.contains("sg13g2_tech_default.json"), "{problem}");
}

#[test]
fn rules_garbled_file_fails() {
    let path = Path::new("tests/cases/rules/garbled.json");
    let problem = Rules::parse(path, &std::fs::read_to_string(path).unwrap()).unwrap_err().to_string();
    assert!(problem.contains("garbled.json") && problem.contains("not a rule file"), "{problem}");
}

#[test]
fn rules_empty_file_fails() {
    let path = Path::new("tests/cases/rules/empty.json");
    let problem = Rules::parse(path, &std::fs::read_to_string(path).unwrap()).unwrap_err().to_string();
    assert!(problem.contains("empty.json"), "{problem}");
}

#[test]
fn rules_without_table_fails() {
    let problem = Rules::parse(Path::new("inline.json"), "{\"rules\": {}}").unwrap_err().to_string();
    assert!(problem.contains("'drc_rules'"), "{problem}");
}

#[test]
fn rules_other_kit_refused() {
    let problem = Rules::load(&pdk_root(), "nokit").unwrap_err().to_string();
    assert!(problem.contains("'nokit'") && problem.contains("not supported"), "{problem}");
}

#[test]
fn rules_text_value_is_no_length() {
    let rules = Rules::parse(Path::new("inline.json"), "{\"drc_rules\": {\"LBE_h\": \"No value\", \"M1_b\": -1}}").unwrap();
    assert!(rules.nm("LBE_h").unwrap_err().to_string().contains("'LBE_h'"));
    assert!(rules.nm("M1_b").unwrap_err().to_string().contains("'M1_b'"));
}

#[test]
fn metal2_rule_missing_names_file_and_key() {
    for key in ["Mn_a", "Mn_b", "Mn_c", "Mn_d", "V1_b"] {
        let problem = Template::derive(&kit_rules_with(key, None)).unwrap_err().to_string();
        assert!(problem.contains(&format!("'{key}'")) && problem.contains("sg13g2_tech_default.json"), "{problem}");
    }
}

#[test]
fn metal2_endcap_comes_from_the_full_deck() {
    let rules = Rules::load(&pdk_root(), "ihp-sg13g2").expect("kit rules");
    assert_eq!(rules.deck_nm("M2.c1").unwrap(), 50);

    // a deck without the rule's text names the deck and the rule
    let text = std::fs::read_to_string(common::kit_rule_file()).unwrap();
    let bare = Rules::parse(&common::kit_rule_file(), &text).unwrap().with_deck(Path::new("sg13g2_maximal.drc"), "");
    let problem = Template::derive(&bare).unwrap_err().to_string();
    assert!(problem.contains("'M2.c1'") && problem.contains("sg13g2_maximal.drc"), "{problem}");
}

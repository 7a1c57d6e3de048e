use crate::{error, Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";
const RULE_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const FULL_DECK: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc";

/// Rule values of the kit's KLayout deck, in nanometres (areas in square nanometres).
#[derive(Debug, Clone)]
pub struct Rules {
    pub path: PathBuf,
    values: BTreeMap<String, f64>,
    deck: (PathBuf, BTreeMap<String, f64>), // values that only the full deck's rule texts give
}

impl Rules {
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Rules> {
        let path = pdk_root.join(kit).join(RULE_FILE);
        if kit != KIT {
            return error(format!("{}: kit '{kit}' is not supported; flatch draws for {KIT} only", path.display()));
        }
        let text = std::fs::read_to_string(&path).map_err(|problem| Error(format!("{}: can't read the rule file: {problem}", path.display())))?;
        let deck = pdk_root.join(kit).join(FULL_DECK);
        let deck_text = std::fs::read_to_string(&deck).map_err(|problem| Error(format!("{}: can't read the rule deck: {problem}", deck.display())))?;
        Ok(Rules::parse(&path, &text)?.with_deck(&deck, &deck_text))
    }

    /// Rule values from the texts of a KLayout deck's outputs, such as
    /// `output("M2.c1", "Min. Metal2 endcap enclosure of Via1 ... = 0.05")`, for rules that the
    /// JSON table leaves out.
    pub fn with_deck(mut self, path: &Path, text: &str) -> Rules {
        let mut values = BTreeMap::new();
        for piece in text.split(".output(\"").skip(1) {
            let Some((name, rest)) = piece.split_once('"') else { continue };
            let Some(description) = rest.trim_start().strip_prefix(',').map(str::trim_start).and_then(|rest| rest.strip_prefix('"')) else { continue };
            let Some((description, _)) = description.split_once('"') else { continue };
            if let Some(value) = description.rsplit_once('=').and_then(|(_, value)| value.trim().parse::<f64>().ok()) {
                values.insert(name.to_string(), value);
            }
        }
        self.deck = (path.to_path_buf(), values);
        self
    }

    /// A length rule that only the full deck's rule texts give, in nanometres.
    pub fn deck_nm(&self, name: &str) -> Result<i64> {
        let (path, values) = &self.deck;
        let value = values.get(name).copied().ok_or_else(|| Error(format!("{}: rule '{name}' is missing or has no value", path.display())))?;
        if !(0.0..=1.0e4).contains(&value) {
            return error(format!("{}: rule '{name}' holds {value}, which is no length", path.display()));
        }
        Ok((value * 1000.0).round() as i64)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Rules> {
        let name = path.display();
        let root: serde_json::Value = serde_json::from_str(text).map_err(|problem| Error(format!("{name}: not a rule file: {problem}")))?;
        let table = root
            .get("drc_rules")
            .and_then(|value| value.as_object())
            .ok_or_else(|| Error(format!("{name}: key 'drc_rules' is missing")))?;
        let mut values = BTreeMap::new();
        for (key, value) in table {
            if let Some(number) = value.as_f64() {
                values.insert(key.clone(), number);
            }
        }
        Ok(Rules { path: path.to_path_buf(), values, deck: (PathBuf::from(FULL_DECK), BTreeMap::new()) })
    }

    fn raw(&self, key: &str) -> Result<f64> {
        self.values
            .get(key)
            .copied()
            .ok_or_else(|| Error(format!("{}: key '{key}' is missing or not a number", self.path.display())))
    }

    /// A length rule in nanometres; the deck gives micrometres.
    pub fn nm(&self, key: &str) -> Result<i64> {
        let value = self.raw(key)?;
        if !(0.0..=1.0e4).contains(&value) {
            return error(format!("{}: key '{key}' holds {value}, which is no length", self.path.display()));
        }
        Ok((value * 1000.0).round() as i64)
    }

    /// An area rule in square nanometres; the deck gives square micrometres.
    pub fn nm2(&self, key: &str) -> Result<i64> {
        let value = self.raw(key)?;
        if !(0.0..=1.0e6).contains(&value) {
            return error(format!("{}: key '{key}' holds {value}, which is no area", self.path.display()));
        }
        Ok((value * 1.0e6).round() as i64)
    }
}

use super::deck::Deck;
use crate::{error, Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

pub type Values = BTreeMap<&'static str, f64>;

pub struct Simulator {
    pub program: String,
    pub folder: PathBuf,
    pub pdk_root: PathBuf,
}

impl Simulator {
    pub fn worker_folder(&self, worker: usize) -> PathBuf {
        self.folder.join(worker.to_string())
    }

    /// One batch run of the deck in the worker's own folder, with one thread.
    pub fn run(&self, worker: usize, deck: &Deck) -> Result<Values> {
        let folder = self.worker_folder(worker);
        let path = folder.join(format!("{}.sp", deck.name));
        let named = |problem: String| Error(format!("deck {}: {problem}", path.display()));
        std::fs::create_dir_all(&folder).map_err(|problem| named(problem.to_string()))?;
        let kit_init = self.pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
        let init = std::fs::read_to_string(&kit_init).map_err(|problem| named(format!("{}: {problem}", kit_init.display())))?;
        std::fs::write(folder.join(".spiceinit"), format!("set num_threads=1\n{init}")).map_err(|problem| named(problem.to_string()))?;
        std::fs::write(&path, &deck.text).map_err(|problem| named(problem.to_string()))?;

        let output = Command::new(&self.program)
            .arg("-b")
            .arg(path.file_name().expect("deck file"))
            .current_dir(&folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|problem| named(format!("{}: {problem}", self.program)))?;
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let log = path.with_extension("log");
        std::fs::write(&log, &text).map_err(|problem| named(problem.to_string()))?;
        checked(&text, output.status.success(), &deck.names).map_err(|problem| named(format!("{} (log {})", problem.0, log.display())))
    }
}

/// The named values of one run's output. An error line, a failed exit, a value printed twice or
/// not as a number, and a name not printed at all each fail.
pub fn checked(output: &str, success: bool, names: &[&'static str]) -> Result<Values> {
    for line in output.lines() {
        let trimmed = line.trim_start().to_ascii_lowercase();
        if trimmed.starts_with("error") || trimmed.contains("fatal") || trimmed.starts_with("doanalyses:") {
            return error(format!("ngspice: {}", line.trim()));
        }
    }
    if !success {
        return error("ngspice exited with a failure");
    }

    let mut found = Values::new();
    for line in output.lines() {
        let mut parts = line.splitn(2, '=');
        let (Some(left), Some(right)) = (parts.next(), parts.next()) else { continue };
        let key = left.trim().to_ascii_lowercase();
        let Some(&name) = names.iter().find(|name| **name == key) else { continue };
        let word = right.split_whitespace().next().unwrap_or("");
        let value: f64 = match word.parse() {
            Ok(value) if f64::is_finite(value) => value,
            _ => return error(format!("{name} = {:?} is not a number", right.trim())),
        };
        if found.insert(name, value).is_some() {
            return error(format!("{name} is printed twice"));
        }
    }
    let missing: Vec<&str> = names.iter().copied().filter(|name| !found.contains_key(name)).collect();
    if !missing.is_empty() {
        return error(format!("no value for {}", missing.join(", ")));
    }
    Ok(found)
}

/// The subcircuit's ports in the extracted netlist's order.
pub fn ports(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist).map_err(|problem| Error(format!("{}: {problem}", netlist.display())))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|word| word.to_string()).collect());
        }
    }
    error(format!("{}: no subcircuit {cell}", netlist.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAMES: [&str; 2] = ["delay_rise_edge", "slew_rise_edge"];

    #[test]
    fn values_read_from_measure_lines() {
        let output = "delay_rise_edge     =  1.578481e-11 targ=  1.24e-10 trig=  1.08e-10\nslew_rise_edge = 9.2e-12\n";
        let values = checked(output, true, &NAMES).unwrap();
        assert_eq!(values["delay_rise_edge"], 1.578481e-11);
        assert_eq!(values["slew_rise_edge"], 9.2e-12);
    }

    #[test]
    fn missing_garbled_twice_and_errors_fail() {
        let missing = checked("delay_rise_edge = 1e-11\n", true, &NAMES).unwrap_err();
        assert!(missing.0.contains("no value for slew_rise_edge"), "{missing}");
        let garbled = checked("delay_rise_edge = failed\nslew_rise_edge = 1e-12\n", true, &NAMES).unwrap_err();
        assert!(garbled.0.contains("is not a number"), "{garbled}");
        let twice = checked("delay_rise_edge = 1e-11\ndelay_rise_edge = 2e-11\nslew_rise_edge = 1e-12\n", true, &NAMES).unwrap_err();
        assert!(twice.0.contains("printed twice"), "{twice}");
        let failed = checked("Error on line 3 : unknown device\ndelay_rise_edge = 1e-11\nslew_rise_edge = 1e-12\n", true, &NAMES).unwrap_err();
        assert!(failed.0.contains("Error on line 3"), "{failed}");
        let exit = checked("delay_rise_edge = 1e-11\nslew_rise_edge = 1e-12\n", false, &NAMES).unwrap_err();
        assert!(exit.0.contains("exited"), "{exit}");
        let step = checked("doAnalyses: TRAN:  Timestep too small\n", true, &NAMES).unwrap_err();
        assert!(step.0.contains("Timestep too small"), "{step}");
    }
}

use super::deck::Deck;
use crate::{error, Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

pub type Values = BTreeMap<&'static str, f64>;

pub struct Simulator {
    program: String,
    folder: PathBuf,
    pdk_root: PathBuf,
    init: String,
}

impl Simulator {
    /// The kit's .spiceinit, with one thread a run, is read once here for every run.
    pub fn new(program: &str, folder: &Path, pdk_root: &Path) -> Result<Simulator> {
        let kit_init = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
        let init = std::fs::read_to_string(&kit_init).map_err(|problem| Error(format!("{}: {problem}", kit_init.display())))?;
        Ok(Simulator { program: program.into(), folder: folder.into(), pdk_root: pdk_root.into(), init: format!("set num_threads=1\n{init}") })
    }

    pub fn worker_folder(&self, worker: usize) -> PathBuf {
        self.folder.join(worker.to_string())
    }

    /// One batch run of the deck in the worker's own folder, with one thread.
    pub fn run(&self, worker: usize, deck: &Deck) -> Result<Values> {
        let folder = self.worker_folder(worker);
        let path = folder.join(format!("{}.sp", deck.name));
        let named = |problem: String| Error(format!("deck {}: {problem}", path.display()));
        std::fs::create_dir_all(&folder).map_err(|problem| named(problem.to_string()))?;
        std::fs::write(folder.join(".spiceinit"), &self.init).map_err(|problem| named(problem.to_string()))?;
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
        checked(&text, output.status.success(), &deck.names, &deck.windows).map_err(|problem| named(format!("{} (log {})", problem.0, log.display())))
    }
}

/// The named values of one run's output. An error line, a failed exit, a value printed twice or
/// not as a number, a name not printed at all and a window that ngspice cut short each fail.
pub fn checked(output: &str, success: bool, names: &[&'static str], windows: &[(&'static str, f64, f64)]) -> Result<Values> {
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
        if let Some((_, from, to)) = windows.iter().find(|(window, _, _)| *window == name) {
            echoed_window(name, right, *from, *to)?;
        }
    }
    let missing: Vec<&str> = names.iter().copied().filter(|name| !found.contains_key(name)).collect();
    if !missing.is_empty() {
        return error(format!("no value for {}", missing.join(", ")));
    }
    Ok(found)
}

/// ngspice echoes the bounds of a window measure, and clips them to the run without an error.
/// One time step (1 ps) of difference is allowed.
fn echoed_window(name: &str, line: &str, from: f64, to: f64) -> Result<()> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let bound = |key: &str| -> Option<f64> {
        let at = words.iter().position(|word| *word == key)?;
        words.get(at + 1)?.parse().ok()
    };
    for (key, expected) in [("from=", from), ("to=", to)] {
        match bound(key) {
            Some(echoed) if (echoed - expected).abs() <= 1e-12 => {}
            Some(echoed) => return error(format!("{name} ran {key} {echoed:e} s, not {expected:e} s")),
            None => return error(format!("{name} does not echo its window ({key})")),
        }
    }
    Ok(())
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

    fn read(output: &str, success: bool) -> Result<Values> {
        checked(output, success, &NAMES, &[])
    }

    #[test]
    fn values_read_from_measure_lines() {
        let output = "delay_rise_edge     =  1.578481e-11 targ=  1.24e-10 trig=  1.08e-10\nslew_rise_edge = 9.2e-12\n";
        let values = read(output, true).unwrap();
        assert_eq!(values["delay_rise_edge"], 1.578481e-11);
        assert_eq!(values["slew_rise_edge"], 9.2e-12);
    }

    #[test]
    fn missing_garbled_twice_and_errors_fail() {
        let missing = read("delay_rise_edge = 1e-11\n", true).unwrap_err();
        assert!(missing.0.contains("no value for slew_rise_edge"), "{missing}");
        let garbled = read("delay_rise_edge = failed\nslew_rise_edge = 1e-12\n", true).unwrap_err();
        assert!(garbled.0.contains("is not a number"), "{garbled}");
        let twice = read("delay_rise_edge = 1e-11\ndelay_rise_edge = 2e-11\nslew_rise_edge = 1e-12\n", true).unwrap_err();
        assert!(twice.0.contains("printed twice"), "{twice}");
        let failed = read("Error on line 3 : unknown device\ndelay_rise_edge = 1e-11\nslew_rise_edge = 1e-12\n", true).unwrap_err();
        assert!(failed.0.contains("Error on line 3"), "{failed}");
        let exit = read("delay_rise_edge = 1e-11\nslew_rise_edge = 1e-12\n", false).unwrap_err();
        assert!(exit.0.contains("exited"), "{exit}");
        let step = read("doAnalyses: TRAN:  Timestep too small\n", true).unwrap_err();
        assert!(step.0.contains("Timestep too small"), "{step}");
    }

    #[test]
    fn windows_cut_short_fail() {
        const CHARGE: [&str; 1] = ["charge_vdd_rise_edge"];
        let windows = [("charge_vdd_rise_edge", 1.0e-10, 3.216670e-9)];
        let whole = "charge_vdd_rise_edge =   1.01654e-15 from=  1.00000e-10 to=  3.21667e-09\n";
        assert!(checked(whole, true, &CHARGE, &windows).is_ok());
        let short = "charge_vdd_rise_edge =   1.01654e-15 from=  1.00000e-10 to=  2.00000e-09\n";
        let cut = checked(short, true, &CHARGE, &windows).unwrap_err();
        assert!(cut.0.contains("ran to= 2e-9 s, not 3.21667e-9 s"), "{cut}");
        let late = "charge_vdd_rise_edge =   1.01654e-15 from=  1.20000e-10 to=  3.21667e-09\n";
        assert!(checked(late, true, &CHARGE, &windows).is_err());
        let bare = "charge_vdd_rise_edge =   1.01654e-15\n";
        assert!(checked(bare, true, &CHARGE, &windows).unwrap_err().0.contains("does not echo"));
    }
}

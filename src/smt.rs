use crate::{error, Error, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

// TERMS
// Terms are SMT-LIB2 text. Integers are in model units (the rule grid).

pub fn num(value: i64) -> String {
    if value < 0 {
        format!("(- {})", -value)
    } else {
        value.to_string()
    }
}

pub fn and(terms: &[String]) -> String {
    match terms.len() {
        0 => "true".into(),
        1 => terms[0].clone(),
        _ => format!("(and {})", terms.join(" ")),
    }
}

pub fn or(terms: &[String]) -> String {
    match terms.len() {
        0 => "false".into(),
        1 => terms[0].clone(),
        _ => format!("(or {})", terms.join(" ")),
    }
}

pub fn not(term: &str) -> String {
    format!("(not {term})")
}

pub fn implies(premise: &str, conclusion: &str) -> String {
    format!("(=> {premise} {conclusion})")
}

pub fn eq(left: &str, right: &str) -> String {
    format!("(= {left} {right})")
}

/// left - right >= gap
pub fn apart(left: &str, right: &str, gap: i64) -> String {
    format!("(>= (- {left} {right}) {})", num(gap))
}

pub fn ge(left: &str, right: &str) -> String {
    format!("(>= {left} {right})")
}

pub fn le(left: &str, right: &str) -> String {
    format!("(<= {left} {right})")
}

pub fn lt(left: &str, right: &str) -> String {
    format!("(< {left} {right})")
}

pub fn add(terms: &[String]) -> String {
    match terms.len() {
        0 => "0".into(),
        1 => terms[0].clone(),
        _ => format!("(+ {})", terms.join(" ")),
    }
}

pub fn sub(left: &str, right: &str) -> String {
    format!("(- {left} {right})")
}

pub fn ite(condition: &str, then: &str, otherwise: &str) -> String {
    format!("(ite {condition} {then} {otherwise})")
}

pub fn plus(term: &str, offset: i64) -> String {
    match offset {
        0 => term.to_string(),
        _ if offset > 0 => format!("(+ {term} {offset})"),
        _ => format!("(- {term} {})", -offset),
    }
}

// MODEL

#[derive(Debug, Default, Clone)]
pub struct Model {
    declarations: Vec<String>,
    assertions: Vec<String>,
    objectives: Vec<String>,
}

impl Model {
    pub fn int(&mut self, name: &str) -> String {
        self.declare(name, "Int")
    }

    pub fn boolean(&mut self, name: &str) -> String {
        self.declare(name, "Bool")
    }

    fn declare(&mut self, name: &str, sort: &str) -> String {
        self.declarations.push(format!("(declare-const {name} {sort})"));
        name.to_string()
    }

    pub fn assert(&mut self, term: String) {
        self.assertions.push(format!("(assert {term})"));
    }

    pub fn minimize(&mut self, term: String) {
        self.objectives.push(format!("(minimize {term})"));
    }

    pub fn maximize(&mut self, term: String) {
        self.objectives.push(format!("(maximize {term})"));
    }

    pub fn text(&self) -> String {
        let mut text = String::from("(set-logic ALL)\n");
        for line in self.declarations.iter().chain(&self.assertions).chain(&self.objectives) {
            let _ = writeln!(text, "{line}");
        }
        text.push_str("(check-sat)\n");
        text
    }
}

// SOLVING

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Status {
    Sat,
    Unsat,
}

impl Status {
    pub fn name(self) -> &'static str {
        match self {
            Status::Sat => "sat",
            Status::Unsat => "unsat",
        }
    }
}

#[derive(Debug, Clone)]
pub struct Solution {
    pub path: PathBuf,
    pub sha256: String,
    pub status: Status,
    pub resources: u64,
    pub values: BTreeMap<String, i64>,
}

impl Solution {
    pub fn value(&self, name: &str) -> Result<i64> {
        self.values
            .get(name)
            .copied()
            .ok_or_else(|| Error(format!("{}: the solver gave no value for {name}", self.path.display())))
    }

    pub fn truth(&self, name: &str) -> Result<bool> {
        Ok(self.value(name)? != 0)
    }
}

pub struct Solver {
    pub python: PathBuf,
    pub driver: PathBuf,
    pub seed: u64,
}

impl Solver {
    pub fn from_environment(root: &Path) -> Solver {
        let python = std::env::var_os("FLATCH_PYTHON").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("python3"));
        Solver { python, driver: root.join("solver/solve.py"), seed: 1 }
    }

    /// Writes the model to path and solves it within a z3 resource limit. Only sat and unsat come back.
    pub fn solve(&self, model: &Model, path: &Path, limit: u64) -> Result<Solution> {
        let text = model.text();
        std::fs::write(path, &text).map_err(|problem| Error(format!("{}: can't write the model: {problem}", path.display())))?;
        self.solve_file(path, limit)
    }

    pub fn solve_file(&self, path: &Path, limit: u64) -> Result<Solution> {
        let name = path.display().to_string();
        let text = std::fs::read(path).map_err(|problem| Error(format!("{name}: can't read the model: {problem}")))?;
        let sha256 = format!("{:x}", Sha256::digest(&text));
        let output = Command::new(&self.python)
            .arg(&self.driver)
            .arg(path)
            .args(["--rlimit", &limit.to_string(), "--seed", &self.seed.to_string()])
            .output()
            .map_err(|problem| Error(format!("{name}: can't start the solver driver {}: {problem}", self.driver.display())))?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        let line = stdout.lines().rev().find(|line| !line.trim().is_empty());
        let Some(line) = line else {
            let stderr = String::from_utf8_lossy(&output.stderr);
            return error(format!("{name}: the solver printed no result ({})", stderr.trim()));
        };
        let reply: serde_json::Value = serde_json::from_str(line).map_err(|problem| Error(format!("{name}: unreadable solver reply: {problem}")))?;
        let status = match reply.get("status").and_then(|value| value.as_str()) {
            Some("sat") => Status::Sat,
            Some("unsat") => Status::Unsat,
            other => {
                let reason = reply.get("reason").and_then(|value| value.as_str()).unwrap_or("");
                return error(format!("{name}: the solver answered {} {reason}", other.unwrap_or("nothing")));
            }
        };
        if !output.status.success() {
            return error(format!("{name}: the solver driver failed"));
        }
        let resources = reply
            .get("rlimit")
            .and_then(|value| value.as_u64())
            .ok_or_else(|| Error(format!("{name}: the solver reply has no resource count")))?;
        let mut values = BTreeMap::new();
        if let Some(model) = reply.get("model").and_then(|value| value.as_object()) {
            for (key, value) in model {
                let number = match value {
                    serde_json::Value::Bool(truth) => *truth as i64,
                    serde_json::Value::Number(number) => number.as_i64().ok_or_else(|| Error(format!("{name}: {key} is no integer")))?,
                    _ => return error(format!("{name}: {key} has an unreadable value")),
                };
                values.insert(key.clone(), number);
            }
        }
        if status == Status::Sat && values.is_empty() && text.windows(13).any(|window| window == b"declare-const") {
            return error(format!("{name}: sat with no model"));
        }
        Ok(Solution { path: path.to_path_buf(), sha256, status, resources, values })
    }
}

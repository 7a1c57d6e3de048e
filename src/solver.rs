use crate::cpsat;
use crate::sexpr::{tokens, Token};
use crate::smt::{evaluate, Model};
use crate::{error, Error, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

// MODEL FILES

/// The model in the language of the solver that the file's extension names.
pub fn model_text(model: &Model, path: &Path) -> Result<String> {
    match Engine::of(path)? {
        Engine::Z3 => Ok(model.text()),
        Engine::CpSat => cpsat::from_smt(&model.text()).map_err(|problem| Error(format!("{}: {problem}", path.display()))),
    }
}

/// Writes the model to a file for the solver that its extension names.
pub fn write_model(model: &Model, path: &Path) -> Result<()> {
    std::fs::write(path, model_text(model, path)?).map_err(|problem| Error(format!("{}: can't write the model: {problem}", path.display())))
}

// SOLVING

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Engine {
    Z3,
    CpSat,
}

impl Engine {
    /// The engine a model file is for, by its extension.
    pub fn of(path: &Path) -> Result<Engine> {
        match path.extension().and_then(|extension| extension.to_str()) {
            Some("smt2") => Ok(Engine::Z3),
            Some("pbtxt") => Ok(Engine::CpSat),
            _ => error(format!("{}: a model file ends in .smt2 for z3 or .pbtxt for CP-SAT", path.display())),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Engine::Z3 => "z3",
            Engine::CpSat => "cp-sat",
        }
    }

    /// The solver that is not this one.
    pub fn other(self) -> Engine {
        match self {
            Engine::Z3 => Engine::CpSat,
            Engine::CpSat => Engine::Z3,
        }
    }

    /// The extension of its model files.
    pub fn extension(self) -> &'static str {
        match self {
            Engine::Z3 => "smt2",
            Engine::CpSat => "pbtxt",
        }
    }

    /// What the driver's count and limit are measured in.
    pub fn unit(self) -> &'static str {
        match self {
            Engine::Z3 => "resource units",
            Engine::CpSat => "micro deterministic seconds",
        }
    }
}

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
    pub engine: Engine,
    pub status: Status,
    pub resources: u64,
    pub values: BTreeMap<String, i64>,
    pub core: Vec<String>, // unsat: assumptions under which the model is unsat, as they were given
    pub optimal: Option<bool>, // ranked models: whether the ranking was proven within its limit
}

impl Solution {
    pub fn value(&self, name: &str) -> Result<i64> {
        self.values
            .get(name)
            .copied()
            .ok_or_else(|| Error(format!("{}: the solver gave no value for {name}", self.path.display())))
    }

    /// A term of the model under this solution.
    pub fn term(&self, term: &str) -> Result<i64> {
        evaluate(term, &self.values).map_err(|problem| Error(format!("{}: {problem}", self.path.display())))
    }

    pub fn holds(&self, term: &str) -> Result<bool> {
        Ok(self.term(term)? != 0)
    }
}

/// What a solve under a limit gives: a decision, or the limit spent.
#[derive(Debug, Clone)]
pub enum Answer {
    Decided(Solution),
    RunOut { path: PathBuf, engine: Engine, resources: u64 },
}

impl Answer {
    /// The decision; a run-out is an error that names the model and the limit.
    pub fn decided(self, limit: u64) -> Result<Solution> {
        match self {
            Answer::Decided(solution) => Ok(solution),
            Answer::RunOut { path, engine, resources } => error(format!(
                "{}: undecided within a {} limit of {limit} {} ({resources} spent)",
                path.display(),
                engine.name(),
                engine.unit()
            )),
        }
    }
}

pub fn sha256_of(path: &Path) -> Result<String> {
    let text = std::fs::read(path).map_err(|problem| Error(format!("{}: can't read: {problem}", path.display())))?;
    Ok(format!("{:x}", Sha256::digest(&text)))
}

/// Names a model file declares: SMT-LIB2 constants, or the named variables of a CP-SAT model.
fn declared_names(text: &str, engine: Engine) -> Vec<String> {
    match engine {
        Engine::Z3 => {
            let list = tokens(text);
            list.windows(3)
                .filter_map(|window| match window {
                    [Token::Open, Token::Atom("declare-const"), Token::Atom(name)] => Some(name.to_string()),
                    _ => None,
                })
                .collect()
        }
        Engine::CpSat => proto_variable_names(text),
    }
}

/// The name fields of the top-level variables blocks of a protobuf text.
fn proto_variable_names(text: &str) -> Vec<String> {
    let mut names = Vec::new();
    let mut blocks: Vec<String> = Vec::new();
    let (mut word, mut field) = (String::new(), String::new());
    let mut characters = text.chars();
    while let Some(character) = characters.next() {
        if character.is_alphanumeric() || character == '_' {
            word.push(character);
            continue;
        }
        if !word.is_empty() {
            field = std::mem::take(&mut word);
        }
        match character {
            '{' => blocks.push(std::mem::take(&mut field)),
            '}' => {
                blocks.pop();
            }
            '#' => {
                characters.by_ref().find(|&next| next == '\n');
            }
            '"' | '\'' => {
                let mut string = String::new();
                while let Some(next) = characters.next() {
                    match next {
                        '\\' => string.extend(characters.next()),
                        _ if next == character => break,
                        _ => string.push(next),
                    }
                }
                if field == "name" && blocks == ["variables"] {
                    names.push(string);
                }
                field.clear();
            }
            _ => {}
        }
    }
    names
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

    /// Writes the model for the engine its path names, then solves it under the assumption literals.
    pub fn solve(&self, model: &Model, path: &Path, limit: u64, assumptions: &[String]) -> Result<Answer> {
        write_model(model, path)?;
        self.solve_file(path, limit, assumptions)
    }

    /// Only sat, unsat and a spent limit come back; anything else fails and names the model.
    pub fn solve_file(&self, path: &Path, limit: u64, assumptions: &[String]) -> Result<Answer> {
        self.run(path, limit, assumptions, false)
    }

    /// Sat or unsat under the assumptions, with every assumption as the core of an unsat and no
    /// minimisation spent, for replays that need the status alone.
    pub fn check_file(&self, path: &Path, limit: u64, assumptions: &[String]) -> Result<Answer> {
        self.run(path, limit, assumptions, true)
    }

    /// Sat or unsat with every named variable fixed to the given value, for a second check of
    /// one solver's solution in the other solver's model. The values go beside the model.
    pub fn check_fixed(&self, path: &Path, limit: u64, values: &BTreeMap<String, i64>) -> Result<Answer> {
        let fixed = PathBuf::from(format!("{}.fixed.json", path.display()));
        let text = serde_json::to_string(values).map_err(|problem| Error(problem.to_string()))?;
        std::fs::write(&fixed, text).map_err(|problem| Error(format!("{}: {problem}", fixed.display())))?;
        self.run_with(path, limit, &[], true, Some(&fixed))
    }

    fn run(&self, path: &Path, limit: u64, assumptions: &[String], plain: bool) -> Result<Answer> {
        self.run_with(path, limit, assumptions, plain, None)
    }

    fn run_with(&self, path: &Path, limit: u64, assumptions: &[String], plain: bool, fixed: Option<&Path>) -> Result<Answer> {
        let name = path.display().to_string();
        let engine = Engine::of(path)?;
        let text = std::fs::read(path).map_err(|problem| Error(format!("{name}: can't read the model: {problem}")))?;
        let sha256 = format!("{:x}", Sha256::digest(&text));
        let mut command = Command::new(&self.python);
        command.arg(&self.driver).arg(path).args(["--limit", &limit.to_string(), "--seed", &self.seed.to_string()]);
        for literal in assumptions {
            command.args(["--assume", literal]);
        }
        if plain {
            command.arg("--no-core");
        }
        if let Some(fixed) = fixed {
            command.arg("--fix").arg(fixed);
        }
        let output = {
            let _slot = Slot::taken();
            command.output()
        }
        .map_err(|problem| Error(format!("{name}: can't start the solver driver {}: {problem}", self.driver.display())))?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        let line = stdout.lines().rev().find(|line| !line.trim().is_empty());
        let Some(line) = line else {
            let stderr = String::from_utf8_lossy(&output.stderr);
            return error(format!("{name}: the solver printed no result ({})", stderr.trim()));
        };
        let reply: serde_json::Value = serde_json::from_str(line).map_err(|problem| Error(format!("{name}: unreadable solver reply: {problem}")))?;
        let resources = reply.get("count").and_then(|value| value.as_u64());
        let answered = reply.get("engine").and_then(|value| value.as_str());
        let status = match reply.get("status").and_then(|value| value.as_str()) {
            Some("sat") => Some(Status::Sat),
            Some("unsat") => Some(Status::Unsat),
            Some("unknown") => None,
            other => {
                let reason = reply.get("reason").and_then(|value| value.as_str()).unwrap_or("");
                return error(format!("{name}: the solver answered {} {reason}", other.unwrap_or("nothing")));
            }
        };
        if answered != Some(engine.name()) {
            return error(format!("{name}: the reply is from {}, not {}", answered.unwrap_or("no engine"), engine.name()));
        }
        let resources = resources.ok_or_else(|| Error(format!("{name}: the solver reply has no count")))?;
        let Some(status) = status else {
            return Ok(Answer::RunOut { path: path.to_path_buf(), engine, resources });
        };
        if !output.status.success() {
            return error(format!("{name}: the solver driver failed"));
        }
        // CP-SAT reports no deterministic time for a model that its presolve decides, so only z3 must count.
        if resources == 0 && engine == Engine::Z3 {
            return error(format!("{name}: the solver reply counts no resources"));
        }

        // VALUES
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
        if status == Status::Sat {
            let declared = declared_names(&String::from_utf8_lossy(&text), engine);
            if let Some(missing) = declared.iter().find(|declared| !values.contains_key(*declared)) {
                return error(format!("{name}: sat with no value for {missing}"));
            }
        }

        // CORE
        let mut core = Vec::new();
        if status == Status::Unsat {
            let list = reply.get("core").and_then(|value| value.as_array()).ok_or_else(|| Error(format!("{name}: unsat with no core")))?;
            for literal in list {
                let literal = literal.as_str().ok_or_else(|| Error(format!("{name}: an unreadable core literal {literal}")))?;
                if !assumptions.iter().any(|assumed| assumed == literal) {
                    return error(format!("{name}: the core holds {literal}, which was not assumed"));
                }
                core.push(literal.to_string());
            }
        }
        let optimal = match reply.get("optimal") {
            None => None,
            Some(serde_json::Value::Bool(optimal)) => Some(*optimal),
            Some(other) => return error(format!("{name}: an unreadable optimal flag {other}")),
        };
        Ok(Answer::Decided(Solution { path: path.to_path_buf(), sha256, engine, status, resources, values, core, optimal }))
    }
}

// DRIVER SLOTS
// Proof replays run records and orders on threads of their own, so the driver processes are
// counted here and held to one a worker.
static SLOTS: std::sync::OnceLock<(std::sync::Mutex<usize>, std::sync::Condvar)> = std::sync::OnceLock::new();

struct Slot;

impl Slot {
    fn taken() -> Slot {
        let (count, freed) = SLOTS.get_or_init(|| (std::sync::Mutex::new(0), std::sync::Condvar::new()));
        let mut running = count.lock().expect("driver slots");
        while *running >= crate::proof::workers() {
            running = freed.wait(running).expect("driver slots");
        }
        *running += 1;
        Slot
    }
}

impl Drop for Slot {
    fn drop(&mut self) {
        if let Some((count, freed)) = SLOTS.get() {
            *count.lock().expect("driver slots") -= 1;
            freed.notify_one();
        }
    }
}

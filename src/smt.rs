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

    /// An integer fixed by one assertion of its own, so two models that differ only in it differ in one line.
    pub fn constant(&mut self, name: &str, value: i64) -> String {
        let name = self.int(name);
        self.assert(eq(&name, &num(value)));
        name
    }

    fn declare(&mut self, name: &str, sort: &str) -> String {
        self.declarations.push(format!("(declare-const {name} {sort})"));
        name.to_string()
    }

    /// Names of the declared booleans.
    pub fn booleans(&self) -> Vec<String> {
        self.declarations.iter().filter_map(|line| line.strip_prefix("(declare-const ")?.strip_suffix(" Bool)").map(str::to_string)).collect()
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

    /// The model in the language of the solver that the file's extension names.
    pub fn text_for(&self, path: &Path) -> Result<String> {
        match Engine::of(path)? {
            Engine::Z3 => Ok(self.text()),
            Engine::CpSat => crate::cpsat::text(self).map_err(|problem| Error(format!("{}: {problem}", path.display()))),
        }
    }

    /// Writes the model to a file for the solver that its extension names.
    pub fn write(&self, path: &Path) -> Result<()> {
        std::fs::write(path, self.text_for(path)?).map_err(|problem| Error(format!("{}: can't write the model: {problem}", path.display())))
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

// EVALUATION
// The drawing reads every edge back through the model's own terms.

pub(crate) enum Token<'a> {
    Open,
    Close,
    Atom(&'a str),
}

pub(crate) fn tokens(term: &str) -> Vec<Token<'_>> {
    let mut found = Vec::new();
    let mut start = None;
    for (at, character) in term.char_indices() {
        let boundary = character == '(' || character == ')' || character.is_whitespace();
        if boundary {
            if let Some(begin) = start.take() {
                found.push(Token::Atom(&term[begin..at]));
            }
            match character {
                '(' => found.push(Token::Open),
                ')' => found.push(Token::Close),
                _ => {}
            }
        } else if start.is_none() {
            start = Some(at);
        }
    }
    if let Some(begin) = start {
        found.push(Token::Atom(&term[begin..]));
    }
    found
}

/// Value of a term under a solution; booleans are 0 and 1.
pub fn evaluate(term: &str, values: &BTreeMap<String, i64>) -> Result<i64> {
    let list = tokens(term);
    let mut at = 0;
    let value = evaluate_at(&list, &mut at, values).map_err(|problem| Error(format!("term {term}: {problem}")))?;
    if at != list.len() {
        return error(format!("term {term}: trailing tokens"));
    }
    Ok(value)
}

fn evaluate_at(list: &[Token], at: &mut usize, values: &BTreeMap<String, i64>) -> Result<i64> {
    let token = list.get(*at).ok_or_else(|| Error("ends early".into()))?;
    *at += 1;
    match token {
        Token::Close => error("unexpected ')'"),
        Token::Atom("true") => Ok(1),
        Token::Atom("false") => Ok(0),
        Token::Atom(atom) => match atom.parse::<i64>() {
            Ok(number) => Ok(number),
            Err(_) => values.get(*atom).copied().ok_or_else(|| Error(format!("no value for {atom}"))),
        },
        Token::Open => {
            let operator = match list.get(*at) {
                Some(Token::Atom(name)) => *name,
                _ => return error("an operator must follow '('"),
            };
            *at += 1;
            let mut operands = Vec::new();
            while !matches!(list.get(*at), Some(Token::Close)) {
                if *at >= list.len() {
                    return error("unbalanced '('");
                }
                operands.push(evaluate_at(list, at, values)?);
            }
            *at += 1;
            apply(operator, &operands)
        }
    }
}

fn apply(operator: &str, operands: &[i64]) -> Result<i64> {
    let truth = |value: bool| value as i64;
    let pair = || -> Result<(i64, i64)> {
        match operands {
            [left, right] => Ok((*left, *right)),
            _ => error(format!("'{operator}' takes two operands")),
        }
    };
    Ok(match operator {
        "+" => operands.iter().sum(),
        "*" => operands.iter().product(),
        "-" => match operands {
            [only] => -only,
            [first, rest @ ..] if !rest.is_empty() => first - rest.iter().sum::<i64>(),
            _ => return error("'-' needs an operand"),
        },
        "and" => truth(operands.iter().all(|&value| value != 0)),
        "or" => truth(operands.iter().any(|&value| value != 0)),
        "not" => match operands {
            [only] => truth(*only == 0),
            _ => return error("'not' takes one operand"),
        },
        "=>" => {
            let (premise, conclusion) = pair()?;
            truth(premise == 0 || conclusion != 0)
        }
        "=" => {
            let (left, right) = pair()?;
            truth(left == right)
        }
        "<=" => {
            let (left, right) = pair()?;
            truth(left <= right)
        }
        ">=" => {
            let (left, right) = pair()?;
            truth(left >= right)
        }
        "<" => {
            let (left, right) = pair()?;
            truth(left < right)
        }
        ">" => {
            let (left, right) = pair()?;
            truth(left > right)
        }
        "ite" => match operands {
            [condition, then, otherwise] => {
                if *condition != 0 {
                    *then
                } else {
                    *otherwise
                }
            }
            _ => return error("'ite' takes three operands"),
        },
        _ => return error(format!("unknown operator '{operator}'")),
    })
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
        model.write(path)?;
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

    fn run(&self, path: &Path, limit: u64, assumptions: &[String], plain: bool) -> Result<Answer> {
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
        let output = command
            .output()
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

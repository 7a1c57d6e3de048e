use crate::sexpr::{tokens, Token};
use crate::{error, Error, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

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

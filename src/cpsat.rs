use crate::sexpr::{tokens, Token};
use crate::{error, Error, Result};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write;

/// Bound of every declared integer either way, in model units (100000 units of 5 nm is 500 um).
pub const INT_BOUND: i64 = 100_000;

/// Translates SMT-LIB2 text written in the term language of smt.rs.
pub fn from_smt(smt: &str) -> Result<String> {
    let mut translation = Translation::default();
    for command in parse(smt)? {
        translation.command(&command)?;
    }
    Ok(translation.proto())
}

// TERMS AS TREES

enum Expr<'a> {
    Atom(&'a str),
    List(Vec<Expr<'a>>),
}

impl Expr<'_> {
    fn text(&self) -> String {
        match self {
            Expr::Atom(atom) => atom.to_string(),
            Expr::List(items) => format!("({})", items.iter().map(Expr::text).collect::<Vec<_>>().join(" ")),
        }
    }
}

fn parse(text: &str) -> Result<Vec<Expr<'_>>> {
    let mut open: Vec<Vec<Expr>> = vec![Vec::new()];
    for token in tokens(text) {
        match token {
            Token::Open => open.push(Vec::new()),
            Token::Close => {
                if open.len() < 2 {
                    return error("SMT-LIB2 text: unexpected ')'");
                }
                let items = open.pop().expect("checked above");
                open.last_mut().expect("checked above").push(Expr::List(items));
            }
            Token::Atom(atom) => open.last_mut().expect("never empty").push(Expr::Atom(atom)),
        }
    }
    if open.len() != 1 {
        return error("SMT-LIB2 text: unbalanced '('");
    }
    let commands = open.pop().expect("checked above");
    if let Some(Expr::Atom(atom)) = commands.iter().find(|command| matches!(command, Expr::Atom(_))) {
        return error(format!("SMT-LIB2 text: '{atom}' outside a command"));
    }
    Ok(commands)
}

fn refuse<T>(term: &Expr, why: &str) -> Result<T> {
    error(format!("can't translate {} for CP-SAT: {why}", term.text()))
}

// LINEAR EXPRESSIONS

#[derive(Debug, Clone, Default)]
struct Linear {
    terms: BTreeMap<usize, i64>, // variable to coefficient
    constant: i64,
}

impl Linear {
    fn constant(value: i64) -> Linear {
        Linear { terms: BTreeMap::new(), constant: value }
    }

    fn variable(index: usize) -> Linear {
        Linear { terms: BTreeMap::from([(index, 1)]), constant: 0 }
    }

    /// self + factor * other
    fn plus(&self, other: &Linear, factor: i64) -> Result<Linear> {
        let overflow = || Error("integer overflow in a linear term".into());
        let mut sum = self.clone();
        for (&index, &coefficient) in &other.terms {
            let entry = sum.terms.entry(index).or_insert(0);
            *entry = coefficient.checked_mul(factor).and_then(|term| entry.checked_add(term)).ok_or_else(overflow)?;
            if *entry == 0 {
                sum.terms.remove(&index);
            }
        }
        sum.constant = other.constant.checked_mul(factor).and_then(|term| sum.constant.checked_add(term)).ok_or_else(overflow)?;
        Ok(sum)
    }
}

#[derive(Debug, Clone)]
enum Value {
    Bool(i64), // a CP-SAT literal
    Int(Linear),
}

fn negate(literal: i64) -> i64 {
    -literal - 1
}

// TRANSLATION

struct Variable {
    name: Option<String>,
    low: i64,
    high: i64,
}

#[derive(Default)]
struct Translation {
    variables: Vec<Variable>,
    constraints: Vec<String>,
    declared: HashMap<String, Value>,
    shared: HashMap<String, Value>,
    truth: Option<i64>,
    objective: Option<Linear>,
}

impl Translation {
    fn command(&mut self, command: &Expr) -> Result<()> {
        let Expr::List(items) = command else { unreachable!("parse keeps only lists") };
        match items.as_slice() {
            [Expr::Atom("set-logic"), _] | [Expr::Atom("check-sat")] => Ok(()),
            [Expr::Atom("declare-const"), Expr::Atom(name), Expr::Atom(sort)] => {
                if self.declared.contains_key(*name) || name.parse::<i64>().is_ok() || ["true", "false"].contains(name) {
                    return refuse(command, "the name is taken");
                }
                let value = match *sort {
                    "Int" => Value::Int(Linear::variable(self.variable(Some(name), -INT_BOUND, INT_BOUND))),
                    "Bool" => Value::Bool(self.variable(Some(name), 0, 1) as i64),
                    _ => return refuse(command, "only Int and Bool are declared"),
                };
                self.declared.insert(name.to_string(), value);
                Ok(())
            }
            [Expr::Atom("assert"), term] => self.require(term, &[]),
            // One linear objective, minimised. CP-SAT answers sat with the best order it has found
            // when its limit ends the search, so the objective guides and never decides.
            [Expr::Atom("minimize"), term] => {
                if self.objective.is_some() {
                    return refuse(command, "CP-SAT takes one objective");
                }
                let linear = self.linear(term)?;
                self.objective = Some(linear);
                Ok(())
            }
            [Expr::Atom("minimize" | "maximize"), ..] => refuse(command, "CP-SAT models take one linear term to minimise"),
            _ => refuse(command, "unknown command"),
        }
    }

    fn variable(&mut self, name: Option<&str>, low: i64, high: i64) -> usize {
        self.variables.push(Variable { name: name.map(str::to_string), low, high });
        self.variables.len() - 1
    }

    fn fresh(&mut self) -> i64 {
        self.variable(None, 0, 1) as i64
    }

    fn truth(&mut self) -> i64 {
        if let Some(literal) = self.truth {
            return literal;
        }
        let literal = self.variable(None, 1, 1) as i64;
        self.truth = Some(literal);
        literal
    }

    // ASSERTIONS
    // Conjunctions, implications and comparisons at the top are posted directly, under the
    // premises of the implications that enclose them, so they need no reified literal.

    fn require(&mut self, term: &Expr, enforcement: &[i64]) -> Result<()> {
        if let Expr::List(items) = term {
            match items.as_slice() {
                [Expr::Atom("and"), operands @ ..] => {
                    for operand in operands {
                        self.require(operand, enforcement)?;
                    }
                    return Ok(());
                }
                [Expr::Atom("=>"), premise, conclusion] => {
                    let mut enforcement = enforcement.to_vec();
                    enforcement.push(self.literal(premise)?);
                    return self.require(conclusion, &enforcement);
                }
                [Expr::Atom("or"), operands @ ..] => {
                    let mut clause: Vec<i64> = enforcement.iter().map(|&literal| negate(literal)).collect();
                    for operand in operands {
                        clause.push(self.literal(operand)?);
                    }
                    self.clause(&clause);
                    return Ok(());
                }
                [Expr::Atom("not"), Expr::List(inner)] if matches!(inner.first(), Some(Expr::Atom("and"))) => {
                    let mut clause: Vec<i64> = enforcement.iter().map(|&literal| negate(literal)).collect();
                    for operand in &inner[1..] {
                        clause.push(negate(self.literal(operand)?));
                    }
                    self.clause(&clause);
                    return Ok(());
                }
                [Expr::Atom(operator), left, right] if comparison(operator).is_some() => {
                    if let (Value::Int(left), Value::Int(right)) = (self.value(left)?, self.value(right)?) {
                        let (low, high) = comparison(operator).expect("checked above");
                        return self.constrain(enforcement, &left.plus(&right, -1)?, low, high);
                    }
                }
                _ => {}
            }
        }
        if let Expr::Atom("true") = term {
            return Ok(());
        }
        let mut clause: Vec<i64> = enforcement.iter().map(|&literal| negate(literal)).collect();
        clause.push(self.literal(term)?);
        self.clause(&clause);
        Ok(())
    }

    // TERMS
    // Identical subterms share one variable, found by their text.

    fn value(&mut self, term: &Expr) -> Result<Value> {
        match term {
            Expr::Atom("true") => Ok(Value::Bool(self.truth())),
            Expr::Atom("false") => Ok(Value::Bool(negate(self.truth()))),
            Expr::Atom(atom) => match atom.parse::<i64>() {
                Ok(number) => Ok(Value::Int(Linear::constant(number))),
                Err(_) => self.declared.get(*atom).cloned().ok_or_else(|| Error(format!("can't translate {atom} for CP-SAT: undeclared"))),
            },
            Expr::List(items) => {
                let key = term.text();
                if let Some(value) = self.shared.get(&key) {
                    return Ok(value.clone());
                }
                let value = self.compound(term, items)?;
                self.shared.insert(key, value.clone());
                Ok(value)
            }
        }
    }

    fn literal(&mut self, term: &Expr) -> Result<i64> {
        match self.value(term)? {
            Value::Bool(literal) => Ok(literal),
            Value::Int(_) => refuse(term, "an integer where a boolean is needed"),
        }
    }

    fn linear(&mut self, term: &Expr) -> Result<Linear> {
        match self.value(term)? {
            Value::Int(linear) => Ok(linear),
            Value::Bool(_) => refuse(term, "a boolean where an integer is needed"),
        }
    }

    fn compound(&mut self, term: &Expr, items: &[Expr]) -> Result<Value> {
        let Some((Expr::Atom(operator), operands)) = items.split_first() else {
            return refuse(term, "an operator must follow '('");
        };
        match (*operator, operands) {
            ("not", [only]) => Ok(Value::Bool(negate(self.literal(only)?))),
            ("and", [_, ..]) => {
                let literals = operands.iter().map(|operand| self.literal(operand)).collect::<Result<Vec<_>>>()?;
                Ok(Value::Bool(self.all(&literals)))
            }
            ("or", [_, ..]) => {
                let literals = operands.iter().map(|operand| self.literal(operand)).collect::<Result<Vec<_>>>()?;
                Ok(Value::Bool(self.any(&literals)))
            }
            ("=>", [premise, conclusion]) => {
                let literals = [negate(self.literal(premise)?), self.literal(conclusion)?];
                Ok(Value::Bool(self.any(&literals)))
            }
            ("ite", [condition, then, otherwise]) => {
                let condition = self.literal(condition)?;
                match (self.value(then)?, self.value(otherwise)?) {
                    (Value::Bool(then), Value::Bool(otherwise)) => Ok(Value::Bool(self.choose(condition, then, otherwise))),
                    (Value::Int(then), Value::Int(otherwise)) => Ok(Value::Int(self.select(condition, &then, &otherwise)?)),
                    _ => refuse(term, "the branches differ in sort"),
                }
            }
            ("=", [left, right]) => match (self.value(left)?, self.value(right)?) {
                (Value::Bool(left), Value::Bool(right)) => Ok(Value::Bool(self.same(left, right))),
                (Value::Int(left), Value::Int(right)) => Ok(Value::Bool(self.within(&left.plus(&right, -1)?, Some(0), Some(0))?)),
                _ => refuse(term, "the operands differ in sort"),
            },
            (operator, [left, right]) if comparison(operator).is_some() => {
                let difference = self.linear(left)?.plus(&self.linear(right)?, -1)?;
                let (low, high) = comparison(operator).expect("checked above");
                Ok(Value::Bool(self.within(&difference, low, high)?))
            }
            ("+", [_, ..]) => {
                let mut sum = Linear::default();
                for operand in operands {
                    sum = sum.plus(&self.linear(operand)?, 1)?;
                }
                Ok(Value::Int(sum))
            }
            ("-", [only]) => Ok(Value::Int(Linear::default().plus(&self.linear(only)?, -1)?)),
            ("-", [first, rest @ ..]) => {
                let mut difference = self.linear(first)?;
                for operand in rest {
                    difference = difference.plus(&self.linear(operand)?, -1)?;
                }
                Ok(Value::Int(difference))
            }
            ("*", [_, _, ..]) => {
                let factors = operands.iter().map(|operand| self.linear(operand)).collect::<Result<Vec<_>>>()?;
                let (variable, constant): (Vec<&Linear>, Vec<&Linear>) = factors.iter().partition(|factor| !factor.terms.is_empty());
                if variable.len() > 1 {
                    return refuse(term, "a product of two variables is not linear");
                }
                let mut scale: i64 = 1;
                for factor in constant {
                    scale = scale.checked_mul(factor.constant).ok_or_else(|| Error(format!("can't translate {}: overflow", term.text())))?;
                }
                let base = variable.first().map_or(Linear::constant(1), |factor| (*factor).clone());
                Ok(Value::Int(Linear::default().plus(&base, scale)?))
            }
            _ => refuse(term, &format!("'{operator}' with {} operands is outside the term language", operands.len())),
        }
    }

    // BOOLEAN CONNECTIVES
    // Each connective gets a fresh literal tied to its operands in both directions.

    fn all(&mut self, literals: &[i64]) -> i64 {
        if let [only] = literals {
            return *only;
        }
        let result = self.fresh();
        self.enforced_and(&[result], literals);
        let mut clause: Vec<i64> = literals.iter().map(|&literal| negate(literal)).collect();
        clause.push(result);
        self.clause(&clause);
        result
    }

    fn any(&mut self, literals: &[i64]) -> i64 {
        if let [only] = literals {
            return *only;
        }
        let result = self.fresh();
        let mut clause = vec![negate(result)];
        clause.extend_from_slice(literals);
        self.clause(&clause);
        let negated: Vec<i64> = literals.iter().map(|&literal| negate(literal)).collect();
        self.enforced_and(&[negate(result)], &negated);
        result
    }

    fn same(&mut self, left: i64, right: i64) -> i64 {
        let result = self.fresh();
        let (not_result, not_left, not_right) = (negate(result), negate(left), negate(right));
        self.clause(&[not_result, not_left, right]);
        self.clause(&[not_result, left, not_right]);
        self.clause(&[result, left, right]);
        self.clause(&[result, not_left, not_right]);
        result
    }

    fn choose(&mut self, condition: i64, then: i64, otherwise: i64) -> i64 {
        let result = self.fresh();
        let (not_result, not_condition) = (negate(result), negate(condition));
        self.clause(&[not_condition, negate(then), result]);
        self.clause(&[not_condition, then, not_result]);
        self.clause(&[condition, negate(otherwise), result]);
        self.clause(&[condition, otherwise, not_result]);
        result
    }

    // INTEGER CHOICE

    fn select(&mut self, condition: i64, then: &Linear, otherwise: &Linear) -> Result<Linear> {
        // Constant branches are linear in the condition itself, so they need no new variable.
        if then.terms.is_empty() && otherwise.terms.is_empty() {
            let step = then.constant.checked_sub(otherwise.constant).ok_or_else(|| Error("integer overflow in an ite".into()))?;
            let indicator = if condition >= 0 {
                Linear::variable(condition as usize)
            } else {
                Linear::constant(1).plus(&Linear::variable(negate(condition) as usize), -1)?
            };
            return Linear::constant(otherwise.constant).plus(&indicator, step);
        }
        let (then_low, then_high) = self.span(then)?;
        let (otherwise_low, otherwise_high) = self.span(otherwise)?;
        let result = Linear::variable(self.variable(None, then_low.min(otherwise_low), then_high.max(otherwise_high)));
        self.constrain(&[condition], &result.plus(then, -1)?, Some(0), Some(0))?;
        self.constrain(&[negate(condition)], &result.plus(otherwise, -1)?, Some(0), Some(0))?;
        Ok(result)
    }

    // LINEAR CONSTRAINTS

    /// Least and greatest value over the variables' domains.
    fn span(&self, linear: &Linear) -> Result<(i64, i64)> {
        let (mut low, mut high) = (linear.constant as i128, linear.constant as i128);
        for (&index, &coefficient) in &linear.terms {
            let variable = &self.variables[index];
            let ends = [coefficient as i128 * variable.low as i128, coefficient as i128 * variable.high as i128];
            low += ends[0].min(ends[1]);
            high += ends[0].max(ends[1]);
        }
        let narrow = |value: i128| i64::try_from(value).map_err(|_| Error("a linear term exceeds 64 bits".into()));
        Ok((narrow(low)?, narrow(high)?))
    }

    /// The part of [low, high] that the variable part of the term can reach, shifted by its constant.
    fn window(&self, linear: &Linear, low: Option<i64>, high: Option<i64>) -> Result<((i64, i64), (i64, i64))> {
        let (least, most) = self.span(linear)?;
        let reach = (least - linear.constant, most - linear.constant);
        let low = low.map_or(reach.0, |low| (low as i128 - linear.constant as i128).clamp(reach.0 as i128, reach.1 as i128 + 1) as i64);
        let high = high.map_or(reach.1, |high| (high as i128 - linear.constant as i128).clamp(reach.0 as i128 - 1, reach.1 as i128) as i64);
        Ok((reach, (low, high)))
    }

    /// enforcement => low <= linear <= high
    fn constrain(&mut self, enforcement: &[i64], linear: &Linear, low: Option<i64>, high: Option<i64>) -> Result<()> {
        let (reach, (low, high)) = self.window(linear, low, high)?;
        if low > high {
            let clause: Vec<i64> = enforcement.iter().map(|&literal| negate(literal)).collect();
            self.clause(&clause);
        } else if (low, high) != reach {
            self.linear_constraint(enforcement, linear, &[(low, high)]);
        }
        Ok(())
    }

    /// A literal that is true exactly when low <= linear <= high.
    fn within(&mut self, linear: &Linear, low: Option<i64>, high: Option<i64>) -> Result<i64> {
        let (reach, (low, high)) = self.window(linear, low, high)?;
        if low > high {
            return Ok(negate(self.truth()));
        }
        if (low, high) == reach {
            return Ok(self.truth());
        }
        let result = self.fresh();
        self.linear_constraint(&[result], linear, &[(low, high)]);
        let mut outside = Vec::new();
        if low > reach.0 {
            outside.push((reach.0, low - 1));
        }
        if high < reach.1 {
            outside.push((high + 1, reach.1));
        }
        self.linear_constraint(&[negate(result)], linear, &outside);
        Ok(result)
    }

    // CONSTRAINT TEXT

    fn linear_constraint(&mut self, enforcement: &[i64], linear: &Linear, intervals: &[(i64, i64)]) {
        let (vars, coeffs): (Vec<i64>, Vec<i64>) = linear.terms.iter().map(|(&index, &coefficient)| (index as i64, coefficient)).unzip();
        let domain: Vec<i64> = intervals.iter().flat_map(|&(low, high)| [low, high]).collect();
        let body = format!("linear {{ vars: {} coeffs: {} domain: {} }}", list(&vars), list(&coeffs), list(&domain));
        self.constraint(enforcement, &body);
    }

    fn enforced_and(&mut self, enforcement: &[i64], literals: &[i64]) {
        self.constraint(enforcement, &format!("bool_and {{ literals: {} }}", list(literals)));
    }

    fn clause(&mut self, literals: &[i64]) {
        self.constraint(&[], &format!("bool_or {{ literals: {} }}", list(literals)));
    }

    fn constraint(&mut self, enforcement: &[i64], body: &str) {
        let mut line = String::from("constraints { ");
        if !enforcement.is_empty() {
            let _ = write!(line, "enforcement_literal: {} ", list(enforcement));
        }
        let _ = write!(line, "{body} }}");
        self.constraints.push(line);
    }

    fn proto(&self) -> String {
        let mut text = String::new();
        for variable in &self.variables {
            let name = variable.name.as_ref().map(|name| format!("name: \"{}\" ", name.replace('\\', "\\\\").replace('"', "\\\"")));
            let _ = writeln!(text, "variables {{ {}domain: [{}, {}] }}", name.unwrap_or_default(), variable.low, variable.high);
        }
        for constraint in &self.constraints {
            let _ = writeln!(text, "{constraint}");
        }
        if let Some(objective) = &self.objective {
            let (vars, coeffs): (Vec<i64>, Vec<i64>) = objective.terms.iter().map(|(&index, &coefficient)| (index as i64, coefficient)).unzip();
            let _ = writeln!(text, "objective {{ vars: {} coeffs: {} offset: {} }}", list(&vars), list(&coeffs), objective.constant);
        }
        text
    }
}

fn comparison(operator: &str) -> Option<(Option<i64>, Option<i64>)> {
    match operator {
        "=" => Some((Some(0), Some(0))),
        "<=" => Some((None, Some(0))),
        "<" => Some((None, Some(-1))),
        ">=" => Some((Some(0), None)),
        ">" => Some((Some(1), None)),
        _ => None,
    }
}

fn list(values: &[i64]) -> String {
    format!("[{}]", values.iter().map(i64::to_string).collect::<Vec<_>>().join(", "))
}

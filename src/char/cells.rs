use crate::{error, Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Combinational,
    Latch,   // characterised with its constraints in a later step
    NoLogic, // ties and fill: rails and wells only
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub about: &'static str,
    pub kind: Kind,
    pub inputs: &'static [&'static str],
    pub output: &'static str,
    pub function: &'static str,
    pub body: &'static str,
    pub runs: usize, // ngspice runs a corner, at most
}

// LIBRARY CELLS
// The run limit of each cell is its grid points for every arc and side state plus its leakage
// states, with nothing to spare, so a change of grid or function must restate it here.
pub const CELLS: &[CellSpec] = &[
    CellSpec {
        name: "fl_inv_1",
        about: "Inverter.",
        kind: Kind::Combinational,
        inputs: &["A"],
        output: "Y",
        function: "!A",
        body: "not (Y, A);",
        runs: 27,
    },
    CellSpec {
        name: "fl_xnor2_1",
        about: "Two-input exclusive NOR.",
        kind: Kind::Combinational,
        inputs: &["A", "B"],
        output: "Y",
        function: "!(A^B)",
        body: "xnor (Y, A, B);",
        runs: 104,
    },
    CellSpec {
        name: "fl_dly4_1",
        about: "Four-stage matched delay for the request.",
        kind: Kind::Combinational,
        inputs: &["A"],
        output: "X",
        function: "A",
        body: "buf (X, A);",
        runs: 27,
    },
    CellSpec {
        name: "fl_dlhq_1",
        about: "D-latch, transparent while EN is high.",
        kind: Kind::Latch,
        inputs: &["D", "EN"],
        output: "Q",
        function: "",
        body: "always @(D or EN)\n    if (EN)\n      Q <= D;",
        runs: 0,
    },
    CellSpec {
        name: "fl_tap",
        about: "Well and substrate tie with no logic.",
        kind: Kind::NoLogic,
        inputs: &[],
        output: "",
        function: "",
        body: "",
        runs: 0,
    },
];

pub fn spec(name: &str) -> Result<&'static CellSpec> {
    CELLS.iter().find(|cell| cell.name == name).ok_or_else(|| Error(format!("{name}: not a cell of the characteriser")))
}

// FUNCTIONS
// Liberty's operators: ! (or a trailing '), & (or a space), |, ^, parentheses, 0 and 1.

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokens(text)?;
        let mut at = 0;
        let expr = or(&tokens, &mut at, text)?;
        if at != tokens.len() {
            return error(format!("function {text:?}: unexpected {:?}", tokens[at]));
        }
        Ok(expr)
    }

    pub fn value(&self, pins: &[&str], state: &[bool]) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => match pins.iter().position(|pin| pin == name) {
                Some(index) => state[index],
                None => return error(format!("function names {name}, which is not an input")),
            },
            Expr::Not(inner) => !inner.value(pins, state)?,
            Expr::And(left, right) => left.value(pins, state)? & right.value(pins, state)?,
            Expr::Or(left, right) => left.value(pins, state)? | right.value(pins, state)?,
            Expr::Xor(left, right) => left.value(pins, state)? ^ right.value(pins, state)?,
        })
    }
}

fn tokens(text: &str) -> Result<Vec<String>> {
    let mut found = Vec::new();
    let characters: Vec<char> = text.chars().collect();
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        if character.is_alphanumeric() || character == '_' {
            let start = at;
            while at < characters.len() && (characters[at].is_alphanumeric() || characters[at] == '_') {
                at += 1;
            }
            found.push(characters[start..at].iter().collect());
            continue;
        }
        match character {
            '!' | '&' | '|' | '^' | '(' | ')' | '\'' | '*' | '+' => found.push(character.to_string()),
            ' ' => found.push(" ".into()),
            _ => return error(format!("function {text:?}: unexpected {character:?}")),
        }
        at += 1;
    }

    // A space is an AND only between two operands.
    let mut joined: Vec<String> = Vec::new();
    for (index, token) in found.iter().enumerate() {
        if token != " " {
            joined.push(token.clone());
            continue;
        }
        let before = joined.last().map(String::as_str);
        let after = found[index + 1..].iter().find(|next| *next != " ").map(String::as_str);
        let ends = matches!(before, Some(word) if word == ")" || word == "'" || is_name(word));
        let starts = matches!(after, Some(word) if word == "(" || word == "!" || is_name(word));
        if ends && starts {
            joined.push("&".into());
        }
    }
    Ok(joined)
}

fn is_name(token: &str) -> bool {
    token.chars().all(|character| character.is_alphanumeric() || character == '_')
}

fn or(tokens: &[String], at: &mut usize, text: &str) -> Result<Expr> {
    let mut left = xor(tokens, at, text)?;
    while matches!(tokens.get(*at).map(String::as_str), Some("|") | Some("+")) {
        *at += 1;
        left = Expr::Or(Box::new(left), Box::new(xor(tokens, at, text)?));
    }
    Ok(left)
}

fn xor(tokens: &[String], at: &mut usize, text: &str) -> Result<Expr> {
    let mut left = and(tokens, at, text)?;
    while tokens.get(*at).map(String::as_str) == Some("^") {
        *at += 1;
        left = Expr::Xor(Box::new(left), Box::new(and(tokens, at, text)?));
    }
    Ok(left)
}

fn and(tokens: &[String], at: &mut usize, text: &str) -> Result<Expr> {
    let mut left = unary(tokens, at, text)?;
    while matches!(tokens.get(*at).map(String::as_str), Some("&") | Some("*")) {
        *at += 1;
        left = Expr::And(Box::new(left), Box::new(unary(tokens, at, text)?));
    }
    Ok(left)
}

fn unary(tokens: &[String], at: &mut usize, text: &str) -> Result<Expr> {
    let token = match tokens.get(*at) {
        Some(token) => token.as_str(),
        None => return error(format!("function {text:?}: ends early")),
    };
    *at += 1;
    let mut expr = match token {
        "!" => Expr::Not(Box::new(unary(tokens, at, text)?)),
        "(" => {
            let inner = or(tokens, at, text)?;
            if tokens.get(*at).map(String::as_str) != Some(")") {
                return error(format!("function {text:?}: unbalanced parenthesis"));
            }
            *at += 1;
            inner
        }
        "0" => Expr::Constant(false),
        "1" => Expr::Constant(true),
        word if is_name(word) && !word.starts_with(|character: char| character.is_ascii_digit()) => Expr::Pin(word.to_string()),
        other => return error(format!("function {text:?}: unexpected {other:?}")),
    };
    while tokens.get(*at).map(String::as_str) == Some("'") {
        *at += 1;
        expr = Expr::Not(Box::new(expr));
    }
    Ok(expr)
}

// ARCS
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

/// One input's arc under one state of the other inputs that lets it through.
#[derive(Debug, Clone, PartialEq)]
pub struct Side {
    pub pin: String,
    pub state: Vec<(String, bool)>, // the other inputs, in the cell's order
    pub sense: Sense,               // Positive or Negative
}

impl Side {
    /// Liberty's when for this state, or None for a cell with one input.
    pub fn when(&self) -> Option<String> {
        if self.state.is_empty() {
            return None;
        }
        let terms: Vec<String> = self.state.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect();
        Some(terms.join("&"))
    }

    /// Output rises on the input's rising edge.
    pub fn follows(&self) -> bool {
        self.sense == Sense::Positive
    }
}

pub fn sides(cell: &CellSpec) -> Result<Vec<Side>> {
    let function = Expr::parse(cell.function).map_err(|problem| Error(format!("{}: {}", cell.name, problem.0)))?;
    let mut found = Vec::new();
    for (index, pin) in cell.inputs.iter().enumerate() {
        let others: Vec<usize> = (0..cell.inputs.len()).filter(|&other| other != index).collect();
        for code in 0..(1usize << others.len()) {
            let mut state = vec![false; cell.inputs.len()];
            for (bit, &other) in others.iter().enumerate() {
                state[other] = code >> (others.len() - 1 - bit) & 1 == 1;
            }
            state[index] = false;
            let low = function.value(cell.inputs, &state)?;
            state[index] = true;
            let high = function.value(cell.inputs, &state)?;
            if low == high {
                continue;
            }
            found.push(Side {
                pin: pin.to_string(),
                state: others.iter().map(|&other| (cell.inputs[other].to_string(), state[other])).collect(),
                sense: if high { Sense::Positive } else { Sense::Negative },
            });
        }
    }
    Ok(found)
}

/// Every input state in counting order, the first input the most significant.
pub fn states(cell: &CellSpec) -> Vec<Vec<bool>> {
    let count = cell.inputs.len();
    (0..(1usize << count)).map(|code| (0..count).map(|bit| code >> (count - 1 - bit) & 1 == 1).collect()).collect()
}

/// Liberty's when for a whole input state.
pub fn state_when(cell: &CellSpec, state: &[bool]) -> String {
    cell.inputs.iter().zip(state).map(|(pin, high)| if *high { pin.to_string() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

/// The sense of the arc that holds every side state of one input.
pub fn joined_sense(sides: &[&Side]) -> Sense {
    if sides.iter().all(|side| side.sense == Sense::Positive) {
        Sense::Positive
    } else if sides.iter().all(|side| side.sense == Sense::Negative) {
        Sense::Negative
    } else {
        Sense::Non
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn xnor_sides_and_senses() {
        let cell = spec("fl_xnor2_1").unwrap();
        let found = sides(cell).unwrap();
        let written: Vec<(String, Option<String>, Sense)> = found.iter().map(|side| (side.pin.clone(), side.when(), side.sense)).collect();
        assert_eq!(
            written,
            vec![
                ("A".into(), Some("!B".into()), Sense::Negative),
                ("A".into(), Some("B".into()), Sense::Positive),
                ("B".into(), Some("!A".into()), Sense::Negative),
                ("B".into(), Some("A".into()), Sense::Positive),
            ]
        );
        let of_a: Vec<&Side> = found.iter().filter(|side| side.pin == "A").collect();
        assert_eq!(joined_sense(&of_a), Sense::Non);
    }

    #[test]
    fn single_input_cells_have_one_side_without_when() {
        for (name, sense) in [("fl_inv_1", Sense::Negative), ("fl_dly4_1", Sense::Positive)] {
            let found = sides(spec(name).unwrap()).unwrap();
            assert_eq!(found.len(), 1);
            assert_eq!(found[0].when(), None);
            assert_eq!(found[0].sense, sense);
        }
    }

    #[test]
    fn functions_in_liberty_forms() {
        let pins = ["A", "B", "C"];
        for (text, expected) in [("A B", [false, false, false, true]), ("A'+B", [true, true, false, true]), ("!(A|B)", [true, false, false, false])] {
            let expr = Expr::parse(text).unwrap();
            let values: Vec<bool> = (0..4).map(|code| expr.value(&pins, &[code & 2 != 0, code & 1 != 0, false]).unwrap()).collect();
            assert_eq!(values, expected, "{text}");
        }
        assert!(Expr::parse("A & (B").is_err());
        assert!(Expr::parse("A $ B").is_err());
        assert!(Expr::parse("A &").is_err());
        assert!(Expr::parse("D").unwrap().value(&pins, &[true, true, true]).is_err());
    }

    #[test]
    fn states_count_up_from_all_low() {
        let cell = spec("fl_xnor2_1").unwrap();
        let whens: Vec<String> = states(cell).iter().map(|state| state_when(cell, state)).collect();
        assert_eq!(whens, ["!A&!B", "!A&B", "A&!B", "A&B"]);
    }
}

use std::path::Path;

// LIBRARY TREE

/// One Liberty group, such as `cell (sg13g2_inv_1) { ... }`, with quotes removed from
/// its arguments and attribute values.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, Value)>,
    pub groups: Vec<Group>,
    pub line: usize, // line of the group name
}

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Simple(String),       // name : value ;
    Complex(Vec<String>), // name (a, b, "c d") ;
}

impl Group {
    /// The first simple attribute called `name`.
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attrs.iter().find_map(|(key, value)| match value {
            Value::Simple(text) if key == name => Some(text.as_str()),
            _ => None,
        })
    }

    /// The first complex attribute called `name`.
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attrs.iter().find_map(|(key, value)| match value {
            Value::Complex(list) if key == name => Some(list.as_slice()),
            _ => None,
        })
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// The first child group of `kind` whose first argument is `arg`.
    pub fn child(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|group| group.kind == kind && group.args.first().is_some_and(|first| first == arg))
    }

    pub fn number(&self, name: &str) -> Result<f64, String> {
        let text = self
            .simple(name)
            .ok_or_else(|| format!("line {}: {} has no attribute {name}", self.line, self.label()))?;
        number(text).ok_or_else(|| {
            format!("line {}: attribute {name} of {} is not a number: '{text}'", self.line, self.label())
        })
    }

    fn label(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }
}

/// Reads a Liberty file and returns its `library` group.
pub fn read(path: &Path) -> Result<Group, String> {
    let text = std::fs::read_to_string(path).map_err(|problem| format!("{}: {problem}", path.display()))?;
    parse(&text).map_err(|problem| format!("{}: {problem}", path.display()))
}

/// Parses Liberty text holding exactly one `library` group.
pub fn parse(text: &str) -> Result<Group, String> {
    let tokens = lex(text)?;
    let mut cursor = Cursor { tokens, at: 0, last_line: text.lines().count().max(1) };

    // library header
    let (kind, line) = cursor.word("a library group")?;
    if kind != "library" {
        return Err(format!("line {line}: expected a library group, found '{kind}'"));
    }
    cursor.punct('(', "'(' after library")?;
    let args = cursor.args()?;
    cursor.punct('{', "'{' after the library arguments")?;
    let mut current = Group { kind, args, attrs: Vec::new(), groups: Vec::new(), line };

    // Open groups are kept on an explicit stack rather than parsed recursively, so that
    // deeply nested input gives an error and not a stack overflow.
    let mut parents: Vec<Group> = Vec::new();
    loop {
        let Some(token) = cursor.next() else {
            return Err(format!(
                "line {}: group {} is not closed before the end of the file",
                current.line,
                current.label()
            ));
        };
        let name = match token.kind {
            Kind::Punct('}') => match parents.pop() {
                Some(parent) => {
                    let done = std::mem::replace(&mut current, parent);
                    current.groups.push(done);
                    continue;
                }
                None => break,
            },
            Kind::Word(name) => name,
            other => {
                return Err(format!("line {}: expected an attribute or group, found {}", token.line, other.describe()))
            }
        };
        let line = token.line;
        match cursor.next().map(|token| token.kind) {
            Some(Kind::Punct(':')) => {
                let value = cursor.value(&name)?;
                cursor.punct(';', &format!("';' after attribute {name}"))?;
                current.attrs.push((name, Value::Simple(value)));
            }
            Some(Kind::Punct('(')) => {
                let args = cursor.args()?;
                if cursor.peek_is('{') {
                    cursor.next();
                    let child = Group { kind: name, args, attrs: Vec::new(), groups: Vec::new(), line };
                    parents.push(std::mem::replace(&mut current, child));
                } else {
                    cursor.punct(';', &format!("'{{' or ';' after {name} (...)"))?;
                    current.attrs.push((name, Value::Complex(args)));
                }
            }
            other => {
                let found = other.map_or("the end of the file".to_string(), |kind| kind.describe());
                return Err(format!("line {line}: expected ':' or '(' after {name}, found {found}"));
            }
        }
    }

    if let Some(extra) = cursor.next() {
        return Err(format!("line {}: {} after the end of the library group", extra.line, extra.kind.describe()));
    }
    Ok(current)
}

// TOKENS

#[derive(Debug, Clone, PartialEq)]
enum Kind {
    Word(String),
    Text(String), // quoted, without the quotes
    Punct(char),
}

impl Kind {
    fn describe(&self) -> String {
        match self {
            Kind::Word(word) => format!("'{word}'"),
            Kind::Text(text) => format!("\"{text}\""),
            Kind::Punct(mark) => format!("'{mark}'"),
        }
    }
}

#[derive(Debug, Clone)]
struct Token {
    kind: Kind,
    line: usize,
}

const PUNCTUATION: &[char] = &['(', ')', '{', '}', ':', ';', ','];

fn lex(text: &str) -> Result<Vec<Token>, String> {
    let characters: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;

    while at < characters.len() {
        let character = characters[at];

        // whitespace
        if character == '\n' {
            line += 1;
            at += 1;
            continue;
        }
        if character.is_whitespace() {
            at += 1;
            continue;
        }

        // comment
        if character == '/' && characters.get(at + 1) == Some(&'*') {
            let start = line;
            at += 2;
            loop {
                match characters.get(at) {
                    None => return Err(format!("line {start}: comment is not closed")),
                    Some('*') if characters.get(at + 1) == Some(&'/') => break,
                    Some('\n') => line += 1,
                    Some(_) => {}
                }
                at += 1;
            }
            at += 2;
            continue;
        }

        // line continuation
        if character == '\\' {
            match continuation(&characters, at) {
                Some(next) => {
                    line += 1;
                    at = next;
                    continue;
                }
                None => return Err(format!("line {line}: backslash is not at the end of the line")),
            }
        }

        // punctuation
        if PUNCTUATION.contains(&character) {
            tokens.push(Token { kind: Kind::Punct(character), line });
            at += 1;
            continue;
        }

        // quoted string
        if character == '"' {
            let start = line;
            let mut content = String::new();
            at += 1;
            loop {
                match characters.get(at) {
                    None | Some('\n') => return Err(format!("line {start}: string is not closed")),
                    Some('"') => break,
                    Some('\\') => {
                        if let Some(next) = continuation(&characters, at) {
                            line += 1;
                            at = next;
                            continue;
                        }
                        // Other escapes are kept as written, but an escaped quote must not end the string.
                        match characters.get(at + 1) {
                            None | Some('\n') => return Err(format!("line {start}: string is not closed")),
                            Some(&escaped) => {
                                content.push('\\');
                                content.push(escaped);
                                at += 2;
                            }
                        }
                        continue;
                    }
                    Some(&other) => content.push(other),
                }
                at += 1;
            }
            at += 1;
            tokens.push(Token { kind: Kind::Text(content), line: start });
            continue;
        }

        // bare word
        let begin = at;
        while let Some(&next) = characters.get(at) {
            let comment = next == '/' && characters.get(at + 1) == Some(&'*');
            if next.is_whitespace() || PUNCTUATION.contains(&next) || next == '"' || next == '\\' || comment {
                break;
            }
            at += 1;
        }
        tokens.push(Token { kind: Kind::Word(characters[begin..at].iter().collect()), line });
    }
    Ok(tokens)
}

/// If the backslash at `at` ends its line (trailing blanks allowed), the position after the newline.
fn continuation(characters: &[char], at: usize) -> Option<usize> {
    let mut next = at + 1;
    while let Some(&character) = characters.get(next) {
        match character {
            '\n' => return Some(next + 1),
            ' ' | '\t' | '\r' => next += 1,
            _ => return None,
        }
    }
    None
}

// PARSER

struct Cursor {
    tokens: Vec<Token>,
    at: usize,
    last_line: usize,
}

impl Cursor {
    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        token
    }

    fn peek_is(&self, mark: char) -> bool {
        self.tokens.get(self.at).is_some_and(|token| token.kind == Kind::Punct(mark))
    }

    fn failure(&self, token: Option<&Token>, wanted: &str) -> String {
        match token {
            Some(token) => format!("line {}: expected {wanted}, found {}", token.line, token.kind.describe()),
            None => format!("line {}: expected {wanted}, found the end of the file", self.last_line),
        }
    }

    fn word(&mut self, wanted: &str) -> Result<(String, usize), String> {
        match self.next() {
            Some(Token { kind: Kind::Word(word), line }) => Ok((word, line)),
            other => Err(self.failure(other.as_ref(), wanted)),
        }
    }

    fn punct(&mut self, mark: char, wanted: &str) -> Result<(), String> {
        match self.next() {
            Some(token) if token.kind == Kind::Punct(mark) => Ok(()),
            other => Err(self.failure(other.as_ref(), wanted)),
        }
    }

    fn value(&mut self, name: &str) -> Result<String, String> {
        match self.next() {
            Some(Token { kind: Kind::Word(text) | Kind::Text(text), .. }) => Ok(text),
            other => Err(self.failure(other.as_ref(), &format!("a value for {name}"))),
        }
    }

    /// Arguments after an opening parenthesis, up to and including the closing one.
    fn args(&mut self) -> Result<Vec<String>, String> {
        let mut args = Vec::new();
        if self.peek_is(')') {
            self.next();
            return Ok(args);
        }
        loop {
            match self.next() {
                Some(Token { kind: Kind::Word(text) | Kind::Text(text), .. }) => args.push(text),
                other => return Err(self.failure(other.as_ref(), "an argument")),
            }
            match self.next() {
                Some(Token { kind: Kind::Punct(','), .. }) => {}
                Some(Token { kind: Kind::Punct(')'), .. }) => return Ok(args),
                other => return Err(self.failure(other.as_ref(), "',' or ')'")),
            }
        }
    }
}

fn number(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
}

// TABLES

/// A lookup table read by [`table`]. Values are indexed as `values[i1][i2]`.
///
/// A one-dimensional table has `index_2` empty and one value in each row, so that
/// `values[i1][0]` belongs to `index_1[i1]`. A scalar table has both indices empty and
/// a single value in `values[0][0]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// Bilinear interpolation at (`x`, `y`) in (index_1, index_2). Outside the index the two
    /// nearest points are extrapolated linearly, as OpenSTA does. An axis with one point or
    /// none is flat. The table must have the shape that [`table`] checks.
    pub fn at(&self, x: f64, y: f64) -> f64 {
        let (row, row_fraction) = bracket(&self.index_1, x);
        let (column, column_fraction) = bracket(&self.index_2, y);
        let next_row = if self.index_1.len() < 2 { row } else { row + 1 };
        let next_column = if self.index_2.len() < 2 { column } else { column + 1 };

        let low_low = self.values[row][column];
        let high_low = self.values[next_row][column];
        let low_high = self.values[row][next_column];
        let high_high = self.values[next_row][next_column];
        (1.0 - row_fraction) * (1.0 - column_fraction) * low_low
            + row_fraction * (1.0 - column_fraction) * high_low
            + (1.0 - row_fraction) * column_fraction * low_high
            + row_fraction * column_fraction * high_high
    }
}

/// The lower of the two index points used for `x` and the fraction of the way to the next one.
/// The fraction is below 0 or above 1 outside the index.
fn bracket(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() < 2 {
        return (0, 0.0);
    }
    let lower = index.partition_point(|&point| point <= x).saturating_sub(1).min(index.len() - 2);
    (lower, (x - index[lower]) / (index[lower + 1] - index[lower]))
}

/// Reads a table group such as `cell_rise (TIMING_DELAY_7x7ds1) { ... }`.
///
/// An index missing from the group is taken from the `lu_table_template` or
/// `power_lut_template` of `library` named by the group's argument. The template
/// `scalar` is built in and has no index.
pub fn table(library: &Group, group: &Group) -> Result<Table, String> {
    let place = format!("line {}: {}", group.line, group.label());

    // template
    let name = group.args.first().ok_or_else(|| format!("{place} names no template"))?;
    let needs_template = name != "scalar" && !(has_index(group, "index_1") && has_index(group, "index_2"));
    let template = if needs_template {
        let found = ["lu_table_template", "power_lut_template"].iter().find_map(|kind| library.child(kind, name));
        Some(found.ok_or_else(|| format!("{place} uses template {name}, which the library does not define"))?)
    } else {
        None
    };

    // indices
    let index = |key: &str| -> Result<Vec<f64>, String> {
        if has_index(group, key) {
            return axis(group, key);
        }
        match template {
            Some(template) if has_index(template, key) => axis(template, key),
            _ => Ok(Vec::new()),
        }
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    if index_1.is_empty() && !index_2.is_empty() {
        return Err(format!("{place} has index_2 but no index_1"));
    }

    // values
    let rows = group.complex("values").ok_or_else(|| format!("{place} has no values"))?;
    let rows = rows
        .iter()
        .map(|row| numbers(row).ok_or_else(|| format!("{place} has values that are not numbers: \"{row}\"")))
        .collect::<Result<Vec<_>, _>>()?;
    let shape = |rows: &[Vec<f64>]| rows.iter().map(|row| row.len().to_string()).collect::<Vec<_>>().join(", ");
    let values = if index_2.is_empty() {
        let wanted = index_1.len().max(1);
        if rows.len() != 1 || rows[0].len() != wanted {
            return Err(format!("{place} needs one row of {wanted} values, found rows of {}", shape(&rows)));
        }
        rows[0].iter().map(|&value| vec![value]).collect()
    } else {
        if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
            return Err(format!(
                "{place} needs {} rows of {} values, found rows of {}",
                index_1.len(),
                index_2.len(),
                shape(&rows)
            ));
        }
        rows
    };

    Ok(Table { index_1, index_2, values })
}

/// The table `kind` (cell_rise, rise_power, ...) of a timing or internal_power group.
pub fn table_in(library: &Group, group: &Group, kind: &str) -> Result<Table, String> {
    let found = group.children(kind).next().ok_or_else(|| format!("line {}: {} has no {kind}", group.line, group.label()))?;
    table(library, found)
}

fn has_index(group: &Group, key: &str) -> bool {
    group.attrs.iter().any(|(name, _)| name == key)
}

/// One index of a group, which must be a list of increasing numbers.
fn axis(group: &Group, key: &str) -> Result<Vec<f64>, String> {
    let place = format!("line {}: {} of {}", group.line, key, group.label());
    let list = group.complex(key).ok_or_else(|| format!("{place} is not a list"))?;
    let mut points = Vec::new();
    for part in list {
        points.extend(numbers(part).ok_or_else(|| format!("{place} holds something other than numbers: \"{part}\""))?);
    }
    if points.is_empty() {
        return Err(format!("{place} is empty"));
    }
    if points.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("{place} does not increase"));
    }
    Ok(points)
}

/// A comma-separated row of numbers.
fn numbers(row: &str) -> Option<Vec<f64>> {
    row.split(',').map(number).collect()
}

// ARCS

/// The `timing` group of pin `output` whose related_pin lists `related` and whose `when` is
/// exactly `when` (None for a group without one). The first match is taken, which matters
/// for pins that carry several groups to one related pin, such as setup and hold.
pub fn timing<'a>(cell: &'a Group, output: &str, related: &str, when: Option<&str>) -> Option<&'a Group> {
    arc(cell, "timing", output, related, when)
}

/// The `internal_power` group of pin `output`, chosen as in [`timing`].
pub fn internal_power<'a>(cell: &'a Group, output: &str, related: &str, when: Option<&str>) -> Option<&'a Group> {
    arc(cell, "internal_power", output, related, when)
}

fn arc<'a>(cell: &'a Group, kind: &'a str, output: &str, related: &str, when: Option<&str>) -> Option<&'a Group> {
    cell.children("pin")
        .filter(|pin| pin.args.iter().any(|name| name == output))
        .flat_map(|pin| pin.children(kind))
        .find(|group| {
            let related_pins = group.simple("related_pin").unwrap_or_default();
            related_pins.split_whitespace().any(|name| name == related) && group.simple("when") == when
        })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn liberty_continuation_inside_string() {
        let library = parse("library (x) {\n  table : \"L : H ,\\\n  H : L\";\n  area : 1;\n}\n").unwrap();
        assert_eq!(library.simple("table"), Some("L : H ,  H : L"));
        assert_eq!(library.number("area").unwrap(), 1.0);
    }

    #[test]
    fn liberty_comment_counts_lines() {
        let problem = parse("/* one\n two */ library (x) {\n  area 1;\n}\n").unwrap_err();
        assert!(problem.starts_with("line 3:"), "{problem}");
    }

    #[test]
    fn liberty_bracket_clamps_to_end_pairs() {
        let index = [1.0, 2.0, 4.0];
        assert_eq!(bracket(&index, 0.0), (0, -1.0));
        assert_eq!(bracket(&index, 2.0), (1, 0.0));
        assert_eq!(bracket(&index, 3.0), (1, 0.5));
        assert_eq!(bracket(&index, 6.0), (1, 2.0));
        assert_eq!(bracket(&[5.0], 9.0), (0, 0.0));
    }

    #[test]
    fn liberty_numbers_reject_garbage() {
        assert_eq!(numbers("1e-3, .5, -0.2"), Some(vec![1e-3, 0.5, -0.2]));
        assert_eq!(numbers("1, 2,"), None);
        assert_eq!(numbers("1, inf"), None);
        assert_eq!(numbers("1, 2x"), None);
    }
}

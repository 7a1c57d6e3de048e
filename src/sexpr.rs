pub enum Token<'a> {
    Open,
    Close,
    Atom(&'a str),
}

pub fn tokens(term: &str) -> Vec<Token<'_>> {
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

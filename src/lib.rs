pub mod char;
pub mod cpsat;
pub mod draw;
pub mod gds;
pub mod lef;
pub mod liberty;
pub mod messages;
pub mod netlist;
pub mod place;
pub mod proof;
pub mod route;
pub mod rules;
pub mod sexpr;
pub mod smt;
pub mod solver;
pub mod template;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn error<T>(message: impl Into<String>) -> Result<T> {
    Err(Error(message.into()))
}

use crate::smt::Model;
use crate::{error, Result};

pub fn text(_model: &Model) -> Result<String> {
    error("the CP-SAT writer is not built")
}

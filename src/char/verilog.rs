use super::cells::{CellSpec, Kind, CELLS};
use super::deck::{LOADS_PF, MIDDLE, SLEWS_NS};
use crate::liberty::{self, Group};
use crate::{error, Error, Result};
use std::fmt::Write;
use std::path::Path;

/// Rise and fall delay of one input's arc, in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct PathDelay {
    pub pin: String,
    pub rise_ns: f64,
    pub fall_ns: f64,
}

/// The typical Liberty's entry at the middle slew and load of each input's arc without a when.
pub fn middle_delays(library: &Group, cell: &CellSpec) -> Result<Vec<PathDelay>> {
    let group = library.child("cell", cell.name).ok_or_else(|| Error(format!("{}: not in the Liberty", cell.name)))?;
    let mut found = Vec::new();
    for pin in cell.inputs {
        let timing = liberty::timing(group, cell.output, pin, None).ok_or_else(|| Error(format!("{}: no arc from {pin} to {} without a when", cell.name, cell.output)))?;
        let entry = |kind: &str| -> Result<f64> {
            let table = liberty::table_in(library, timing, kind).map_err(|problem| Error(format!("{}: {pin} arc: {problem}", cell.name)))?;
            let same = |index: &[f64], expected: f64| index.get(MIDDLE).map_or(false, |value| (value - expected).abs() <= 1e-9);
            if !same(&table.index_1, SLEWS_NS[MIDDLE]) || !same(&table.index_2, LOADS_PF[MIDDLE]) {
                return error(format!("{}: {kind} of {pin} is not on the characterisation grid", cell.name));
            }
            Ok(table.values[MIDDLE][MIDDLE])
        };
        found.push(PathDelay { pin: pin.to_string(), rise_ns: entry("cell_rise")?, fall_ns: entry("cell_fall")? });
    }
    Ok(found)
}

pub fn module(cell: &CellSpec, delays: &[PathDelay], source: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "// {}", cell.about);
    if delays.is_empty() {
        let _ = writeln!(text, "// Written by flatch verilog.");
    } else {
        let _ = writeln!(text, "// Written by flatch verilog from {source}.");
        let _ = writeln!(
            text,
            "// The specify delays are the typical Liberty's entries at {} ns input slew and {} pF load.",
            SLEWS_NS[MIDDLE], LOADS_PF[MIDDLE]
        );
    }
    let _ = writeln!(text, "`timescale 1ns / 1ps");
    let ports: Vec<&str> = cell.inputs.iter().copied().chain((!cell.output.is_empty()).then_some(cell.output)).collect();
    let _ = writeln!(text, "module {} ({});", cell.name, ports.join(", "));
    for pin in cell.inputs {
        let _ = writeln!(text, "  input {pin};");
    }
    if !cell.output.is_empty() {
        let _ = writeln!(text, "  output {}{};", if cell.kind == Kind::Latch { "reg " } else { "" }, cell.output);
    }
    if !cell.body.is_empty() {
        let _ = writeln!(text, "\n  {}", cell.body);
    }
    if !delays.is_empty() {
        let _ = writeln!(text, "\n  specify");
        for delay in delays {
            let _ = writeln!(text, "    ({} => {}) = ({:.4}, {:.4});", delay.pin, cell.output, delay.rise_ns, delay.fall_ns);
        }
        let _ = writeln!(text, "  endspecify");
    }
    let _ = writeln!(text, "endmodule");
    text
}

/// Every cell's model; combinational cells take their delays from the typical Liberty.
pub fn write_all(typical: &Path, out: &Path) -> Result<()> {
    let library = liberty::read(typical).map_err(Error)?;
    std::fs::create_dir_all(out).map_err(|problem| Error(format!("{}: {problem}", out.display())))?;
    let source = format!("lib/{}", typical.file_name().and_then(|name| name.to_str()).unwrap_or("?"));
    for cell in CELLS {
        let delays = match cell.kind {
            Kind::Combinational => middle_delays(&library, cell)?,
            _ => Vec::new(),
        };
        let path = out.join(format!("{}.v", cell.name));
        std::fs::write(&path, module(cell, &delays, &source)).map_err(|problem| Error(format!("{}: {problem}", path.display())))?;
    }
    Ok(())
}

/// The specify delays of a written model, as (pin, rise, fall).
pub fn specify_delays(text: &str) -> Result<Vec<PathDelay>> {
    let mut found = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let trimmed = line.trim();
        match trimmed {
            "specify" => inside = true,
            "endspecify" => inside = false,
            _ if inside => {
                let parsed = (|| {
                    let (path, delays) = trimmed.strip_suffix(");")?.split_once(") = (")?;
                    let (pin, _) = path.strip_prefix('(')?.split_once(" => ")?;
                    let (rise, fall) = delays.split_once(", ")?;
                    Some(PathDelay { pin: pin.to_string(), rise_ns: rise.parse().ok()?, fall_ns: fall.parse().ok()? })
                })();
                found.push(parsed.ok_or_else(|| Error(format!("specify line {trimmed:?} is not read")))?);
            }
            _ => {}
        }
    }
    Ok(found)
}

use crate::{error, Error, Result};
use std::path::Path;

pub const NMOS: &str = "sg13_lv_nmos";
pub const PMOS: &str = "sg13_lv_pmos";
pub const POWER: &str = "VDD";
pub const GROUND: &str = "VSS";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Row {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub row: Row,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub width: i64,
    pub length: i64,
}

/// A well or substrate tie, drawn only in the tap cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Tie {
    pub net: String,
    pub row: Row,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub ties: Vec<Tie>,
    pub matched: Vec<(String, String)>,
}

impl Cell {
    pub fn read(path: &Path) -> Result<Cell> {
        let text = std::fs::read_to_string(path).map_err(|problem| Error(format!("{}: {problem}", path.display())))?;
        Cell::parse(&path.display().to_string(), &text)
    }

    pub fn parse(source: &str, text: &str) -> Result<Cell> {
        let mut cell: Option<Cell> = None;
        let mut ended = false;
        for (index, raw) in join_continuations(text).iter().enumerate() {
            let line = raw.trim();
            let place = format!("{source}: card {}", index + 1);
            if line.is_empty() {
                continue;
            }
            if let Some(rest) = line.strip_prefix('*') {
                if let Some(directive) = rest.trim().strip_prefix("flatch:") {
                    let current = cell.as_mut().ok_or_else(|| Error(format!("{place}: directive before .subckt")))?;
                    directive_into(current, directive.trim(), &place)?;
                }
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            let keyword = words[0].to_ascii_lowercase();
            if keyword == ".subckt" {
                if cell.is_some() {
                    return error(format!("{place}: one cell a file"));
                }
                if words.len() < 2 {
                    return error(format!("{place}: .subckt without a name"));
                }
                cell = Some(Cell {
                    name: words[1].to_string(),
                    ports: words[2..].iter().map(|word| word.to_string()).collect(),
                    devices: Vec::new(),
                    ties: Vec::new(),
                    matched: Vec::new(),
                });
            } else if keyword == ".ends" {
                ended = true;
            } else if keyword.starts_with('m') {
                let current = cell.as_mut().ok_or_else(|| Error(format!("{place}: device outside .subckt")))?;
                current.devices.push(device(&words, &place)?);
            } else if keyword == ".end" {
                break;
            } else {
                return error(format!("{place}: unsupported card '{}'", words[0]));
            }
        }
        let cell = cell.ok_or_else(|| Error(format!("{source}: no .subckt")))?;
        if !ended {
            return error(format!("{source}: .subckt {} has no .ends", cell.name));
        }
        for port in [POWER, GROUND] {
            if !cell.ports.iter().any(|name| name == port) {
                return error(format!("{source}: port {port} is missing"));
            }
        }
        for tie in &cell.ties {
            if !cell.ports.contains(&tie.net) {
                return error(format!("{source}: tie net {} is no port", tie.net));
            }
        }
        if !cell.ties.is_empty() && !cell.devices.is_empty() {
            return error(format!("{source}: ties are drawn only in a cell without devices"));
        }
        Ok(cell)
    }

    /// Splits every device wider than its band into equal fingers on the rule grid.
    pub fn folded(&self, n_band: i64, p_band: i64, grid: i64) -> Result<Cell> {
        let mut devices = Vec::new();
        for device in &self.devices {
            let band = if device.row == Row::N { n_band } else { p_band };
            let fingers = (device.width + band - 1) / band;
            if device.width % (fingers * grid) != 0 {
                return error(format!(
                    "{}: {}: w = {} nm folds into {fingers} fingers of {} nm, off the {grid} nm grid",
                    self.name,
                    device.name,
                    device.width,
                    device.width as f64 / fingers as f64
                ));
            }
            for finger in 0..fingers {
                let mut part = device.clone();
                part.width = device.width / fingers;
                if fingers > 1 {
                    part.name = format!("{}_f{finger}", device.name);
                }
                devices.push(part);
            }
        }
        Ok(Cell { devices, ..self.clone() })
    }

    pub fn is_supply(net: &str) -> bool {
        net == POWER || net == GROUND
    }

    /// Terminals on the net, counting gates, plus one if it leaves the cell.
    pub fn degree(&self, net: &str) -> usize {
        let terminals: usize = self
            .devices
            .iter()
            .map(|device| [&device.drain, &device.gate, &device.source].iter().filter(|name| name.as_str() == net).count())
            .sum();
        terminals + self.ports.iter().filter(|port| port.as_str() == net).count()
    }
}

fn join_continuations(text: &str) -> Vec<String> {
    let mut cards: Vec<String> = Vec::new();
    for line in text.lines() {
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            if let Some(last) = cards.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        cards.push(line.to_string());
    }
    cards
}

fn directive_into(cell: &mut Cell, directive: &str, place: &str) -> Result<()> {
    let words: Vec<&str> = directive.split_whitespace().collect();
    match words.as_slice() {
        ["match", first, second] => cell.matched.push((first.to_string(), second.to_string())),
        ["tie", net, "nwell"] => cell.ties.push(Tie { net: net.to_string(), row: Row::P }),
        ["tie", net, "substrate"] => cell.ties.push(Tie { net: net.to_string(), row: Row::N }),
        _ => return error(format!("{place}: unknown directive 'flatch: {directive}'")),
    }
    Ok(())
}

fn device(words: &[&str], place: &str) -> Result<Device> {
    if words.len() < 6 {
        return error(format!("{place}: a MOS card needs drain, gate, source, body and model"));
    }
    let model = words[5];
    let row = match model {
        NMOS => Row::N,
        PMOS => Row::P,
        _ => return error(format!("{place}: model {model} is not {NMOS} or {PMOS}")),
    };
    let body = words[4];
    let expected = if row == Row::N { GROUND } else { POWER };
    if body != expected {
        return error(format!("{place}: the body of {} must be on {expected}", words[0]));
    }
    let mut width = None;
    let mut length = None;
    for parameter in &words[6..] {
        let (key, value) = parameter
            .split_once('=')
            .ok_or_else(|| Error(format!("{place}: unreadable parameter '{parameter}'")))?;
        match key.to_ascii_lowercase().as_str() {
            "w" => width = Some(nanometres(value, place)?),
            "l" => length = Some(nanometres(value, place)?),
            "ng" if value == "1" => {}
            "m" => return error(format!("{place}: m= is not accepted; repeat the device")),
            _ => return error(format!("{place}: unsupported parameter '{parameter}'")),
        }
    }
    Ok(Device {
        name: words[0].to_string(),
        row,
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        width: width.ok_or_else(|| Error(format!("{place}: w is missing")))?,
        length: length.ok_or_else(|| Error(format!("{place}: l is missing")))?,
    })
}

pub fn nanometres(value: &str, place: &str) -> Result<i64> {
    let lower = value.to_ascii_lowercase();
    let (number, scale) = if let Some(stem) = lower.strip_suffix('u') {
        (stem, 1000.0)
    } else if let Some(stem) = lower.strip_suffix('n') {
        (stem, 1.0)
    } else {
        (lower.as_str(), 1.0e9)
    };
    let parsed: f64 = number.parse().map_err(|_| Error(format!("{place}: unreadable size '{value}'")))?;
    let nanometres = parsed * scale;
    if !(1.0..=1.0e6).contains(&nanometres) || (nanometres - nanometres.round()).abs() > 1e-6 {
        return error(format!("{place}: size '{value}' is out of range or off the 1 nm grid"));
    }
    Ok(nanometres.round() as i64)
}

use super::cells::{joined_sense, CellSpec, Sense, Side};
use super::deck::{window_ns, LOADS_PF, MIDDLE, SLEWS_NS};
use super::run::Values;
use super::Corner;
use crate::{error, Result};

pub type Grid = [[f64; 5]; 5]; // [slew][load]

/// One edge of the output, as the input's edge under one side state gives it.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Edge {
    pub delay_ns: f64,
    pub slew_ns: f64,
    pub energy_pj: f64,
}

/// The tables of one side state, by the output's edge.
#[derive(Debug, Clone, PartialEq)]
pub struct SideTables {
    pub side: Side,
    pub rise: [[Edge; 5]; 5],
    pub fall: [[Edge; 5]; 5],
    pub charge_rise_pf: f64, // input rising, at the middle point, over the swing
    pub charge_fall_pf: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin: String,
    pub when: Option<String>,
    pub sense: Sense,
    pub cell_rise: Grid,
    pub cell_fall: Grid,
    pub rise_transition: Grid,
    pub fall_transition: Grid,
    pub power: Option<(Grid, Grid)>, // rise and fall energy; only where one side state is meant
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise_pf: f64,
    pub fall_pf: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellFigures {
    pub spec: CellSpec,
    pub area_um2: f64,
    pub arcs: Vec<Arc>,
    pub pins: Vec<PinCapacitance>,
    pub leakage_pw: Vec<(String, f64)>,
    pub cell_leakage_pw: f64,
}

// PICKS
/// The largest value and the first place that holds it. Any value that is not a finite number fails.
pub fn worst<T: Copy>(values: impl IntoIterator<Item = (T, f64)>, what: &str) -> Result<(T, f64)> {
    let mut best: Option<(T, f64)> = None;
    for (label, value) in values {
        if !value.is_finite() {
            return error(format!("{what}: {value} is not a number"));
        }
        if best.map_or(true, |(_, held)| value > held) {
            best = Some((label, value));
        }
    }
    best.ok_or_else(|| crate::Error(format!("{what}: nothing to choose from")))
}

// ONE RUN
/// Both edges of one delay run, as (input rising, input falling, charge over swing of each).
/// The output must end within 10% of its rail, since the energy window ends there.
pub fn edges(values: &Values, side: &Side, corner: &Corner, slew: usize, load: usize) -> Result<(Edge, Edge, f64, f64)> {
    let vdd = corner.vdd;
    let (from, to) = window_ns(SLEWS_NS[slew]);
    let window = (to - from) * 1e-9;
    let load_pf = LOADS_PF[load];

    let mut found = Vec::new();
    for (edge, input_rises) in [("rise_edge", true), ("fall_edge", false)] {
        let output_rises = input_rises == side.follows();
        let level = values[format!("level_after_{edge}").as_str()];
        let target = if output_rises { vdd } else { 0.0 };
        if (level - target).abs() > 0.1 * vdd {
            return error(format!("{edge}: output at {level:.3} V, not settled near {target} V at the end of the run"));
        }
        let delay = values[format!("delay_{edge}").as_str()];
        let slew = values[format!("slew_{edge}").as_str()];
        if delay <= 0.0 || slew <= 0.0 {
            return error(format!("{edge}: delay {delay:e} s or slew {slew:e} s is not positive"));
        }

        // The supply's current is negative while it feeds the cell.
        let drawn = -values[format!("charge_vdd_{edge}").as_str()];
        let leaking = -values[format!("current_after_{edge}").as_str()] * window;
        let load_share = if output_rises { load_pf * 1e-12 * vdd } else { 0.0 };
        let energy_pj = vdd * (drawn - leaking - load_share) * 1e12;
        found.push(Edge { delay_ns: delay * 1e9, slew_ns: slew * 1e9, energy_pj });
    }
    let charge_rise_pf = -values["charge_in_rise_edge"] / vdd * 1e12;
    let charge_fall_pf = values["charge_in_fall_edge"] / vdd * 1e12;
    if charge_rise_pf <= 0.0 || charge_fall_pf <= 0.0 {
        return error(format!("input charge over swing {charge_rise_pf:e} pF rising, {charge_fall_pf:e} pF falling, is not positive"));
    }
    Ok((found[0], found[1], charge_rise_pf, charge_fall_pf))
}

/// A side state's tables from its 25 runs, in slew-major order. A failure gives the run's place.
pub fn side_tables(side: &Side, corner: &Corner, runs: &[Values]) -> std::result::Result<SideTables, (usize, crate::Error)> {
    if runs.len() != 25 {
        return Err((0, crate::Error(format!("{} runs for one side state, not 25", runs.len()))));
    }
    let mut tables = SideTables {
        side: side.clone(),
        rise: [[Edge::default(); 5]; 5],
        fall: [[Edge::default(); 5]; 5],
        charge_rise_pf: 0.0,
        charge_fall_pf: 0.0,
    };
    for slew in 0..5 {
        for load in 0..5 {
            let place = slew * 5 + load;
            let (input_rise, input_fall, charge_rise, charge_fall) = edges(&runs[place], side, corner, slew, load).map_err(|problem| (place, problem))?;
            let (rise, fall) = if side.follows() { (input_rise, input_fall) } else { (input_fall, input_rise) };
            tables.rise[slew][load] = rise;
            tables.fall[slew][load] = fall;
            if slew == MIDDLE && load == MIDDLE {
                tables.charge_rise_pf = charge_rise;
                tables.charge_fall_pf = charge_fall;
            }
        }
    }
    Ok(tables)
}

// ARCS OF A CELL
fn grid_of(tables: &[&SideTables], what: &str, pick: impl Fn(&SideTables, usize, usize) -> f64) -> Result<Grid> {
    let mut grid = [[0.0; 5]; 5];
    for slew in 0..5 {
        for load in 0..5 {
            grid[slew][load] = worst(tables.iter().map(|table| ((), pick(table, slew, load))), what)?.1;
        }
    }
    Ok(grid)
}

fn arc_of(pin: &str, when: Option<String>, tables: &[&SideTables]) -> Result<Arc> {
    let sides: Vec<&Side> = tables.iter().map(|table| &table.side).collect();
    let power = match tables {
        [one] => Some((
            grid_of(tables, "rise energy", |_, slew, load| one.rise[slew][load].energy_pj)?,
            grid_of(tables, "fall energy", |_, slew, load| one.fall[slew][load].energy_pj)?,
        )),
        _ => None,
    };
    Ok(Arc {
        pin: pin.to_string(),
        when,
        sense: joined_sense(&sides),
        cell_rise: grid_of(tables, "rise delay", |table, slew, load| table.rise[slew][load].delay_ns)?,
        cell_fall: grid_of(tables, "fall delay", |table, slew, load| table.fall[slew][load].delay_ns)?,
        rise_transition: grid_of(tables, "rise slew", |table, slew, load| table.rise[slew][load].slew_ns)?,
        fall_transition: grid_of(tables, "fall slew", |table, slew, load| table.fall[slew][load].slew_ns)?,
        power,
    })
}

/// Every arc: one a side state under its when, and where an input has several side states, one
/// more without a when that holds the slowest delay and the largest slew of them all.
pub fn arcs(cell: &CellSpec, tables: &[SideTables]) -> Result<Vec<Arc>> {
    let mut found = Vec::new();
    for pin in cell.inputs {
        let of_pin: Vec<&SideTables> = tables.iter().filter(|table| table.side.pin == *pin).collect();
        if of_pin.is_empty() {
            return error(format!("{}: no side state lets {pin} through", cell.name));
        }
        for table in &of_pin {
            found.push(arc_of(pin, table.side.when(), &[table])?);
        }
        if of_pin.len() > 1 {
            found.push(arc_of(pin, None, &of_pin)?);
        }
    }
    Ok(found)
}

/// Each input's charge over the swing at the middle point, the largest of its side states.
pub fn pins(cell: &CellSpec, tables: &[SideTables]) -> Result<Vec<PinCapacitance>> {
    let mut found = Vec::new();
    for pin in cell.inputs {
        let of_pin: Vec<&SideTables> = tables.iter().filter(|table| table.side.pin == *pin).collect();
        let what = format!("{} {pin} capacitance", cell.name);
        found.push(PinCapacitance {
            pin: pin.to_string(),
            rise_pf: worst(of_pin.iter().map(|table| ((), table.charge_rise_pf)), &what)?.1,
            fall_pf: worst(of_pin.iter().map(|table| ((), table.charge_fall_pf)), &what)?.1,
        });
    }
    Ok(found)
}

/// Leakage power of one state: the power that the supply and the high inputs' sources deliver.
pub fn leakage_pw(values: &Values, corner: &Corner) -> Result<f64> {
    let current = -(values["current_vdd"] + values["current_inputs"]);
    if current <= 0.0 {
        return error(format!("leakage current {current:e} A is not positive"));
    }
    Ok(current * corner.vdd * 1e12)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn worst_picks_the_larger_in_either_order() {
        assert_eq!(worst([("a", 1.0), ("b", 2.0)], "x").unwrap(), ("b", 2.0));
        assert_eq!(worst([("b", 2.0), ("a", 1.0)], "x").unwrap(), ("b", 2.0));
        assert_eq!(worst([("a", 2.0), ("b", 2.0)], "x").unwrap(), ("a", 2.0));
        assert!(worst([("a", 1.0), ("b", f64::NAN)], "x").is_err());
        assert!(worst(Vec::<((), f64)>::new(), "x").is_err());
    }
}

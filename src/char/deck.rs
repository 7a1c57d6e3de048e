use super::cells::{CellSpec, Side};
use super::Corner;
use std::fmt::Write;

// GRID
// Input slews (20% to 80%) and loads that span the nets of the FIFO block, from one pin beside its
// driver up to a stage's enable net with twice the wire we expect (doc/characterisation.rst).
pub const SLEWS_NS: [f64; 5] = [0.01, 0.03, 0.07, 0.15, 0.35];
pub const LOADS_PF: [f64; 5] = [0.001, 0.003, 0.008, 0.018, 0.04];
pub const MIDDLE: usize = 2;

// Thresholds of the library, in shares of the swing.
pub const DELAY_THRESHOLD: f64 = 0.5;
pub const SLEW_LOW: f64 = 0.2;
pub const SLEW_HIGH: f64 = 0.8;

const START_NS: f64 = 0.1; // the first edge begins here, after the operating point
const SETTLE_NS: f64 = 3.0; // after each input ramp, before the next edge
const TAIL: f64 = 0.1; // the last share of each half, where the cell must have settled

/// The straight ramp's full swing for a 20% to 80% slew.
pub fn ramp_ns(slew_ns: f64) -> f64 {
    slew_ns / (SLEW_HIGH - SLEW_LOW)
}

#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub names: Vec<&'static str>,
}

// DELAY, SLEW, CHARGE AND ENERGY
// The input rises at START_NS and falls one half later. Each edge's figures are measured from its
// own start to the start of the next edge.
pub const DELAY_NAMES: [&str; 12] = [
    "delay_rise_edge",
    "delay_fall_edge",
    "slew_rise_edge",
    "slew_fall_edge",
    "charge_in_rise_edge",
    "charge_in_fall_edge",
    "charge_vdd_rise_edge",
    "charge_vdd_fall_edge",
    "current_after_rise_edge",
    "current_after_fall_edge",
    "level_after_rise_edge",
    "level_after_fall_edge",
];

pub struct Timing {
    pub half_ns: f64,
    pub stop_ns: f64,
}

pub fn timing(slew_ns: f64) -> Timing {
    let half_ns = ramp_ns(slew_ns) + SETTLE_NS;
    Timing { half_ns, stop_ns: START_NS + 2.0 * half_ns }
}

#[allow(clippy::too_many_arguments)]
pub fn delay(cell: &CellSpec, corner: &Corner, netlist: &str, ports: &[String], side: &Side, slew: usize, load: usize) -> Deck {
    let vdd = corner.vdd;
    let ramp = ramp_ns(SLEWS_NS[slew]);
    let Timing { half_ns: half, stop_ns: stop } = timing(SLEWS_NS[slew]);
    let pin = &side.pin;
    let output = cell.output;
    let (out_on_rise, out_on_fall) = if side.follows() { ("rise", "fall") } else { ("fall", "rise") };
    let second = START_NS + half;
    let name = format!("{}.{}.{}.{}.s{}.l{}", cell.name, corner.name, pin, side_label(side), slew, load);

    let mut text = String::new();
    let when = side.when().unwrap_or_else(|| "no other input".into());
    let _ = writeln!(text, "* {} {} to {} with {}, slew {} ns, load {} pF, corner {}", cell.name, pin, output, when, SLEWS_NS[slew], LOADS_PF[load], corner.name);
    header(&mut text, corner, netlist);
    let _ = writeln!(
        text,
        "VIN {pin} 0 PWL(0 0 {START_NS}n 0 {:.6}n {vdd} {second:.6}n {vdd} {:.6}n 0)",
        START_NS + ramp,
        second + ramp
    );
    for (other, high) in &side.state {
        let _ = writeln!(text, "V{other} {other} 0 {}", if *high { vdd } else { 0.0 });
    }
    let _ = writeln!(text, "XDUT {} {}", ports.join(" "), cell.name);
    let _ = writeln!(text, "CLOAD {output} 0 {}p", LOADS_PF[load]);
    let _ = writeln!(text, ".tran 1p {stop:.6}n 0 1p");

    // MEASURES
    let middle = DELAY_THRESHOLD * vdd;
    let (low, high) = (SLEW_LOW * vdd, SLEW_HIGH * vdd);
    for (edge, trigger, out, from) in [("rise_edge", "rise", out_on_rise, START_NS), ("fall_edge", "fall", out_on_fall, second)] {
        let (first, last) = if out == "rise" { (low, high) } else { (high, low) };
        let to = from + half;
        let settled = to - TAIL * half;
        let _ = writeln!(text, ".meas tran delay_{edge} trig v({pin}) val={middle} {trigger}=1 targ v({output}) val={middle} td={from}n {out}=1");
        let _ = writeln!(text, ".meas tran slew_{edge} trig v({output}) val={first} td={from}n {out}=1 targ v({output}) val={last} td={from}n {out}=1");
        let _ = writeln!(text, ".meas tran charge_in_{edge} integ i(VIN) from={from:.6}n to={to:.6}n");
        let _ = writeln!(text, ".meas tran charge_vdd_{edge} integ i(VVDD) from={from:.6}n to={to:.6}n");
        let _ = writeln!(text, ".meas tran current_after_{edge} avg i(VVDD) from={settled:.6}n to={to:.6}n");
        let _ = writeln!(text, ".meas tran level_after_{edge} avg v({output}) from={settled:.6}n to={to:.6}n");
    }
    text.push_str(".end\n");
    Deck { name, text, names: DELAY_NAMES.to_vec() }
}

pub fn side_label(side: &Side) -> String {
    if side.state.is_empty() {
        return "alone".into();
    }
    side.state.iter().map(|(pin, high)| format!("{pin}{}", u8::from(*high))).collect::<Vec<_>>().join("_")
}

// LEAKAGE
pub const LEAKAGE_NAMES: [&str; 2] = ["current_vdd", "current_inputs"];

pub fn leakage(cell: &CellSpec, corner: &Corner, netlist: &str, ports: &[String], state: &[bool]) -> Deck {
    let label: String = cell.inputs.iter().zip(state).map(|(pin, high)| format!("{pin}{}", u8::from(*high))).collect::<Vec<_>>().join("_");
    let name = format!("{}.{}.leakage.{}", cell.name, corner.name, if label.is_empty() { "none".into() } else { label });
    let mut text = String::new();
    let _ = writeln!(text, "* {} leakage with {}, corner {}", cell.name, super::cells::state_when(cell, state), corner.name);
    header(&mut text, corner, netlist);
    for (pin, high) in cell.inputs.iter().zip(state) {
        let _ = writeln!(text, "V{pin} {pin} 0 {}", if *high { corner.vdd } else { 0.0 });
    }
    let _ = writeln!(text, "XDUT {} {}", ports.join(" "), cell.name);

    // A high input's source feeds the gate leakage at the supply's voltage, so its current adds.
    let inputs: Vec<String> = cell.inputs.iter().zip(state).filter(|(_, high)| **high).map(|(pin, _)| format!("i(V{pin})")).collect();
    text.push_str(".control\nop\nlet current_vdd = i(VVDD)\n");
    let _ = writeln!(text, "let current_inputs = {}", if inputs.is_empty() { "0".to_string() } else { inputs.join("+") });
    text.push_str("print current_vdd current_inputs\n.endc\n.end\n");
    Deck { name, text, names: LEAKAGE_NAMES.to_vec() }
}

fn header(text: &mut String, corner: &Corner, netlist: &str) {
    let _ = writeln!(text, ".lib cornerMOSlv.lib mos_{}", corner.process);
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, ".include {netlist}");
    let _ = writeln!(text, "VVDD VDD 0 {}", corner.vdd);
    let _ = writeln!(text, "VVSS VSS 0 0");
}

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
    pub windows: Vec<(&'static str, f64, f64)>, // measures over a window, with its bounds in s
}

// DELAY, SLEW, CHARGE AND ENERGY
// Two copies of the cell, each with its own input, load and supply: one sees the input rise and
// the other sees it fall, each from its own operating point. A second edge in one copy would start
// with the stack nodes where the first edge left them, and read fast by up to 7%.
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

/// The window of each edge: from the start of its ramp to the end of the run, in ns.
pub fn window_ns(slew_ns: f64) -> (f64, f64) {
    (START_NS, START_NS + ramp_ns(slew_ns) + SETTLE_NS)
}

#[allow(clippy::too_many_arguments)]
pub fn delay(cell: &CellSpec, corner: &Corner, netlist: &str, ports: &[String], side: &Side, slew: usize, load: usize) -> Deck {
    let vdd = corner.vdd;
    let ramp = ramp_ns(SLEWS_NS[slew]);
    let (from, to) = window_ns(SLEWS_NS[slew]);
    let settled = to - TAIL * (to - from);
    let pin = side.pin.as_str();
    let output = cell.output;
    let name = format!("{}.{}.{}.{}.s{}.l{}", cell.name, corner.name, pin, side_label(side), slew, load);

    let mut text = String::new();
    let when = side.when().unwrap_or_else(|| "no other input".into());
    let _ = writeln!(text, "* {} {} to {} with {}, slew {} ns, load {} pF, corner {}", cell.name, pin, output, when, SLEWS_NS[slew], LOADS_PF[load], corner.name);
    header(&mut text, corner, netlist);
    let _ = writeln!(text, "VVSS VSS 0 0");
    for (other, high) in &side.state {
        let _ = writeln!(text, "V{other} {other} 0 {}", if *high { vdd } else { 0.0 });
    }

    let mut windows = Vec::new();
    let middle = DELAY_THRESHOLD * vdd;
    let (low, high) = (SLEW_LOW * vdd, SLEW_HIGH * vdd);
    for (edge, copy, input_rises) in [("rise_edge", "r", true), ("fall_edge", "f", false)] {
        let (start, end) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
        let output_rises = input_rises == side.follows();
        let (trigger, out) = (if input_rises { "rise" } else { "fall" }, if output_rises { "rise" } else { "fall" });
        let (first, last) = if output_rises { (low, high) } else { (high, low) };
        let node = |port: &str| -> String {
            match port {
                _ if port == pin => format!("in_{copy}"),
                _ if port == output => format!("out_{copy}"),
                "VDD" => format!("vdd_{copy}"),
                other => other.to_string(),
            }
        };

        let _ = writeln!(text, "\n* INPUT {}", if input_rises { "RISING" } else { "FALLING" });
        let _ = writeln!(text, "VVDD_{copy} vdd_{copy} 0 {vdd}");
        let _ = writeln!(text, "VIN_{copy} in_{copy} 0 PWL(0 {start} {START_NS}n {start} {:.6}n {end})", START_NS + ramp);
        let _ = writeln!(text, "X{copy} {} {}", ports.iter().map(|port| node(port)).collect::<Vec<_>>().join(" "), cell.name);
        let _ = writeln!(text, "CLOAD_{copy} out_{copy} 0 {}p", LOADS_PF[load]);
        let _ = writeln!(text, ".meas tran delay_{edge} trig v(in_{copy}) val={middle} {trigger}=1 targ v(out_{copy}) val={middle} {out}=1");
        let _ = writeln!(text, ".meas tran slew_{edge} trig v(out_{copy}) val={first} {out}=1 targ v(out_{copy}) val={last} {out}=1");
        let _ = writeln!(text, ".meas tran charge_in_{edge} integ i(VIN_{copy}) from={from:.6}n to={to:.6}n");
        let _ = writeln!(text, ".meas tran charge_vdd_{edge} integ i(VVDD_{copy}) from={from:.6}n to={to:.6}n");
        let _ = writeln!(text, ".meas tran current_after_{edge} avg i(VVDD_{copy}) from={settled:.6}n to={to:.6}n");
        let _ = writeln!(text, ".meas tran level_after_{edge} avg v(out_{copy}) from={settled:.6}n to={to:.6}n");
        for (measure, begin) in [("charge_in", from), ("charge_vdd", from), ("current_after", settled), ("level_after", settled)] {
            let key = DELAY_NAMES.iter().find(|known| **known == format!("{measure}_{edge}")).expect("a measure name");
            windows.push((*key, rounded(begin) * 1e-9, rounded(to) * 1e-9));
        }
    }
    let _ = writeln!(text, "\n.tran 1p {to:.6}n 0 1p\n.end");
    Deck { name, text, names: DELAY_NAMES.to_vec(), windows }
}

/// A time as the deck prints it, to 1e-6 ns.
fn rounded(value_ns: f64) -> f64 {
    format!("{value_ns:.6}").parse().expect("a printed number")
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
    let _ = writeln!(text, "VVDD VDD 0 {}\nVVSS VSS 0 0", corner.vdd);
    for (pin, high) in cell.inputs.iter().zip(state) {
        let _ = writeln!(text, "V{pin} {pin} 0 {}", if *high { corner.vdd } else { 0.0 });
    }
    let _ = writeln!(text, "XDUT {} {}", ports.join(" "), cell.name);

    // A high input's source feeds the gate leakage at the supply's voltage, so its current adds.
    let inputs: Vec<String> = cell.inputs.iter().zip(state).filter(|(_, high)| **high).map(|(pin, _)| format!("i(V{pin})")).collect();
    text.push_str(".control\nop\nlet current_vdd = i(VVDD)\n");
    let _ = writeln!(text, "let current_inputs = {}", if inputs.is_empty() { "0".to_string() } else { inputs.join("+") });
    text.push_str("print current_vdd current_inputs\n.endc\n.end\n");
    Deck { name, text, names: LEAKAGE_NAMES.to_vec(), windows: Vec::new() }
}

fn header(text: &mut String, corner: &Corner, netlist: &str) {
    let _ = writeln!(text, ".lib cornerMOSlv.lib mos_{}", corner.process);
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, ".include {netlist}");
}

mod common;

use common::{pdk_root, scratch};
use flatch::char::cells::{sides, spec, Sense, Side, CELLS, Kind};
use flatch::char::figures::{arcs, Edge, SideTables};
use flatch::char::{cell_figures, characterise, check_runs, planned_runs, verilog, Options};
use flatch::liberty;
use std::path::{Path, PathBuf};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/char");

fn options(name: &str, netlists: &str, ngspice: &str) -> Options {
    let folder = scratch(name);
    Options {
        cells: vec!["fl_inv_1".into()],
        netlists: PathBuf::from(CASES).join(netlists),
        lef: PathBuf::from(CASES).join(netlists),
        out: folder.join("lib"),
        runs: folder.join("run"),
        limits: PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/flatch.limits.toml"),
        ngspice: ngspice.into(),
        pdk_root: pdk_root(),
        command: "the characteriser's tests".into(),
    }
}

// RUN COUNTS
#[test]
fn run_counts_by_hand() {
    // 25 grid points for each side state, and one run for each input state.
    let by_hand = [("fl_inv_1", 25 + 2), ("fl_xnor2_1", 2 * 2 * 25 + 4), ("fl_dly4_1", 25 + 2)];
    for (name, count) in by_hand {
        let cell = spec(name).unwrap();
        assert_eq!(planned_runs(cell).unwrap(), count, "{name}");
        assert_eq!(cell.runs, count, "{name}: the stated limit");
    }
    assert_eq!(CELLS.iter().filter(|cell| cell.kind == Kind::Combinational).count(), by_hand.len());
}

#[test]
fn run_count_at_its_limit_passes_and_one_past_fails() {
    assert!(check_runs("fl_xnor2_1", "tt", 104, 104).is_ok());
    let past = check_runs("fl_xnor2_1", "ss", 105, 104).unwrap_err();
    assert!(past.0.contains("fl_xnor2_1 at ss: 105 ngspice runs, above the limit of 104"), "{past}");
}

// WORST CASES
fn tables(side: &Side, delay_ns: f64, slew_ns: f64, energy_pj: f64, charge_pf: f64) -> SideTables {
    let edge = Edge { delay_ns, slew_ns, energy_pj };
    SideTables { side: side.clone(), rise: [[edge; 5]; 5], fall: [[edge; 5]; 5], charge_rise_pf: charge_pf, charge_fall_pf: charge_pf }
}

#[test]
fn slowest_side_state_and_largest_slew_in_both_orders() {
    let cell = spec("fl_xnor2_1").unwrap();
    let found = sides(cell).unwrap();
    // The slower side state has the smaller slew, so the two picks part.
    let slow = |side: &Side| tables(side, 0.2, 0.05, 0.010, 0.006);
    let fast = |side: &Side| tables(side, 0.1, 0.09, 0.020, 0.004);
    for first_slow in [true, false] {
        let mut of_cell = Vec::new();
        for (index, side) in found.iter().enumerate() {
            let slower = (index % 2 == 0) == first_slow;
            of_cell.push(if slower { slow(side) } else { fast(side) });
        }
        let written = arcs(cell, &of_cell).unwrap();
        let joined: Vec<_> = written.iter().filter(|arc| arc.when.is_none()).collect();
        assert_eq!(joined.len(), 2);
        for arc in joined {
            assert_eq!(arc.cell_rise[2][2], 0.2);
            assert_eq!(arc.cell_fall[4][0], 0.2);
            assert_eq!(arc.rise_transition[0][4], 0.09);
            assert_eq!(arc.fall_transition[1][1], 0.09);
            assert_eq!(arc.sense, Sense::Non);
            assert!(arc.power.is_none());
        }
        let pins = flatch::char::figures::pins(cell, &of_cell).unwrap();
        assert!(pins.iter().all(|pin| pin.rise_pf == 0.006 && pin.fall_pf == 0.006));
        let conditional = written.iter().filter(|arc| arc.when.is_some()).count();
        assert_eq!(conditional, 4);
    }
}

#[test]
fn worst_leakage_state_in_both_orders() {
    let cell = spec("fl_inv_1").unwrap();
    let side = &sides(cell).unwrap()[0];
    let of_cell = vec![tables(side, 0.05, 0.04, 0.002, 0.004)];
    for leakage in [vec![("!A".to_string(), 37.5), ("A".to_string(), 78.5)], vec![("A".to_string(), 78.5), ("!A".to_string(), 37.5)]] {
        let figures = cell_figures(cell, 4.8384, &of_cell, leakage).unwrap();
        assert_eq!(figures.cell_leakage_pw, 78.5);
    }
    assert!(cell_figures(cell, 4.8384, &of_cell, Vec::new()).is_err());
}

// FAILED RUNS
fn failure(name: &str, netlists: &str, ngspice: &str) -> String {
    let failed = characterise(&options(name, netlists, ngspice)).err().expect("the characterisation fails");
    assert!(failed.0.starts_with("fl_inv_1: deck "), "{failed}");
    assert!(failed.0.contains("fl_inv_1.tt.A.alone.s0.l0.sp"), "{failed}");
    failed.0
}

#[test]
fn missing_output_fails_the_cell_and_names_the_deck() {
    let message = failure("char_silent", ".", &format!("{CASES}/ngspice_silent"));
    assert!(message.contains("no value for delay_rise_edge"), "{message}");
}

#[test]
fn garbled_measure_fails_the_cell_and_names_the_deck() {
    let message = failure("char_garbled", ".", &format!("{CASES}/ngspice_garbled"));
    assert!(message.contains("delay_rise_edge = \"1.58e-1l"), "{message}");
}

#[test]
fn ngspice_error_fails_the_cell_and_names_the_deck() {
    let message = failure("char_broken", "broken", "ngspice");
    assert!(message.contains("Error: unknown subckt"), "{message}");
}

#[test]
fn missing_netlist_fails() {
    let mut missing = options("char_missing", ".", "ngspice");
    missing.netlists = PathBuf::from(CASES).join("nowhere");
    let failed = characterise(&missing).err().expect("no netlist");
    assert!(failed.0.contains("nowhere/fl_inv_1.spice"), "{failed}");
}

// A WHOLE RUN
#[test]
fn inverter_characterised_end_to_end() {
    let run = options("char_inverter", ".", "ngspice");
    let results = characterise(&run).unwrap();
    assert_eq!(results.len(), 2);
    for result in &results {
        assert_eq!(result.runs, vec![("fl_inv_1".to_string(), 27, 27)]);
        let path = run.out.join(format!("flatch_{}.lib", result.corner.name));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("/* Written by the characteriser's tests;"), "{}", &text[..80]);
        let library = liberty::parse(&text).unwrap();
        let cell = library.child("cell", "fl_inv_1").unwrap();
        assert_eq!(cell.number("area").unwrap(), 1.44 * 3.36);
        let timing = liberty::timing(cell, "Y", "A", None).unwrap();
        assert_eq!(timing.simple("timing_sense"), Some("negative_unate"));
        let rise = liberty::table(&library, timing.children("cell_rise").next().unwrap()).unwrap();

        // Delay grows with load and with slew.
        for row in &rise.values {
            assert!(row.windows(2).all(|pair| pair[1] > pair[0]), "{row:?}");
        }
        assert!(rise.values[4][2] > rise.values[0][2]);

        // An inverter of 0.74 and 1.12 um into 8 fF at tt takes tens of ps, not hundreds.
        if result.corner.name == "tt" {
            assert!((0.02..0.15).contains(&rise.values[2][2]), "{}", rise.values[2][2]);
        }
    }
}

// SPECIFY DELAYS
#[test]
fn specify_delays_are_the_liberty_entries() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let library = liberty::read(&root.join("lib/flatch_tt.lib")).unwrap();
    for cell in CELLS.iter().filter(|cell| cell.kind == Kind::Combinational) {
        let text = std::fs::read_to_string(root.join(format!("verilog/{}.v", cell.name))).unwrap();
        let delays = verilog::specify_delays(&text).unwrap();
        assert_eq!(delays.len(), cell.inputs.len(), "{}", cell.name);
        let group = library.child("cell", cell.name).unwrap();
        for delay in delays {
            // Read by interpolation at the grid's middle point, a second way to the same entry.
            let timing = liberty::timing(group, cell.output, &delay.pin, None).unwrap();
            let at = |kind: &str| liberty::table(&library, timing.children(kind).next().unwrap()).unwrap().at(0.07, 0.008);
            let (rise, fall) = (at("cell_rise"), at("cell_fall"));
            assert!((delay.rise_ns - rise).abs() < 0.00006, "{} {}: {} against {rise}", cell.name, delay.pin, delay.rise_ns);
            assert!((delay.fall_ns - fall).abs() < 0.00006, "{} {}: {} against {fall}", cell.name, delay.pin, delay.fall_ns);
            assert!((rise - fall).abs() > 0.0002, "{}: rise and fall too close to tell a swap", cell.name);
        }
    }
}

#[test]
fn specify_lines_that_do_not_read_fail() {
    assert!(verilog::specify_delays("  specify\n    (A => Y) = (0.1, x);\n  endspecify\n").is_err());
    let read = verilog::specify_delays("  specify\n    (A => Y) = (0.1000, 0.2000);\n  endspecify\n").unwrap();
    assert_eq!((read[0].rise_ns, read[0].fall_ns), (0.1, 0.2));
}

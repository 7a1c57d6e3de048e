mod common;

use common::{pdk_root, scratch};
use flatch::char::cells::{sides, spec, CellSpec, Kind, Sense, Side, CELLS};
use flatch::char::deck::{self, LOADS_PF, SLEWS_NS};
use flatch::char::figures::{arcs, side_tables, Edge, SideTables};
use flatch::char::run::{Simulator, Values};
use flatch::char::{cell_figures, characterise, counted_runs, runs, verilog, Corner, Options};
use flatch::liberty;
use std::path::{Path, PathBuf};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/char");

fn options(name: &str, netlists: &str, ngspice: &str) -> Options {
    let folder = scratch(name);
    Options {
        cells: vec![*spec("fl_inv_1").unwrap()],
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
fn run_counts_from_grid_and_states() {
    // 25 grid points for each side state, and one run for each input state.
    let written_out = [("fl_inv_1", 25 + 2), ("fl_xnor2_1", 2 * 2 * 25 + 4), ("fl_dly4_1", 25 + 2)];
    for (name, count) in written_out {
        let cell = spec(name).unwrap();
        assert_eq!(runs(cell).unwrap().len(), count, "{name}");
        assert_eq!(counted_runs(cell, "tt").unwrap().len(), count, "{name}");
        assert_eq!(cell.runs, count, "{name}: the stated limit");
    }
    assert_eq!(CELLS.iter().filter(|cell| cell.kind == Kind::Combinational).count(), written_out.len());
}

#[test]
fn run_count_at_its_limit_passes_and_one_past_fails() {
    let at_limit = CellSpec { runs: 104, ..*spec("fl_xnor2_1").unwrap() };
    assert_eq!(counted_runs(&at_limit, "tt").unwrap().len(), 104);
    let below = CellSpec { runs: 103, ..at_limit };
    let past = counted_runs(&below, "ss").unwrap_err();
    assert!(past.0.contains("fl_xnor2_1 at ss: 104 ngspice runs, above the limit of 103"), "{past}");
}

#[test]
fn run_count_past_its_limit_fails_before_any_run() {
    // The stand-in would fail every run with a missing value, so the count must fail first.
    let mut run = options("char_limit", ".", &format!("{CASES}/ngspice_silent"));
    run.cells = vec![CellSpec { runs: 26, ..*spec("fl_inv_1").unwrap() }];
    let failed = characterise(&run).err().expect("one run too many");
    assert!(failed.0.contains("fl_inv_1 at tt: 27 ngspice runs, above the limit of 26"), "{failed}");
    assert!(!run.runs.exists(), "a run was started");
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

// ONE RUN TO THE TABLES
fn corner(vdd: f64) -> Corner {
    Corner { name: "tt".into(), process: "tt".into(), vdd, temp: 25.0 }
}

fn distinct(output_rises_on_rising_input: bool, vdd: f64) -> Values {
    let (after_rise, after_fall) = if output_rises_on_rising_input { (vdd, 0.0) } else { (0.0, vdd) };
    Values::from([
        ("delay_rise_edge", 11e-12),
        ("delay_fall_edge", 13e-12),
        ("slew_rise_edge", 17e-12),
        ("slew_fall_edge", 19e-12),
        ("charge_in_rise_edge", -5e-15),
        ("charge_in_fall_edge", 6e-15),
        ("charge_vdd_rise_edge", -1e-15),
        ("charge_vdd_fall_edge", -20e-15),
        ("current_after_rise_edge", -1e-10),
        ("current_after_fall_edge", -2e-10),
        ("level_after_rise_edge", after_rise),
        ("level_after_fall_edge", after_fall),
    ])
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-12
}

#[test]
fn edges_map_to_tables() {
    // At 10 ps and 1 fF the window is 0.01 / 0.6 + 3 = 3.016667 ns.
    let window = 3.0166667e-9;
    let energy_of = |charge: f64, current: f64, load_share: f64| 1.2 * (charge - current * window - load_share) * 1e12;

    // Inverter: a rising input gives the falling output.
    let inverter = &sides(spec("fl_inv_1").unwrap()).unwrap()[0];
    let tables = side_tables(inverter, &corner(1.2), &vec![distinct(false, 1.2); 25]).unwrap();
    assert!(close(tables.fall[0][0].delay_ns, 0.011) && close(tables.fall[0][0].slew_ns, 0.017));
    assert!(close(tables.rise[0][0].delay_ns, 0.013) && close(tables.rise[0][0].slew_ns, 0.019));
    assert!((tables.rise[0][0].energy_pj - energy_of(20e-15, 2e-10, 1.2e-15)).abs() < 1e-9);
    assert!((tables.fall[0][0].energy_pj - energy_of(1e-15, 1e-10, 0.0)).abs() < 1e-9);
    assert!((tables.rise[0][0].energy_pj - 0.02255928).abs() < 1e-7, "{}", tables.rise[0][0].energy_pj);

    // Delay cell: a rising input gives the rising output, which pays the load.
    let buffer = &sides(spec("fl_dly4_1").unwrap()).unwrap()[0];
    let tables = side_tables(buffer, &corner(1.2), &vec![distinct(true, 1.2); 25]).unwrap();
    assert!(close(tables.rise[0][0].delay_ns, 0.011) && close(tables.fall[0][0].delay_ns, 0.013));
    assert!((tables.rise[0][0].energy_pj - energy_of(1e-15, 1e-10, 1.2e-15)).abs() < 1e-9);
    assert!((tables.fall[0][0].energy_pj - energy_of(20e-15, 2e-10, 0.0)).abs() < 1e-9);
    assert!((tables.rise[4][4].energy_pj - 1.2 * (1e-15 - 1e-10 * (0.35 / 0.6 + 3.0) * 1e-9 - 40e-15 * 1.2) * 1e12).abs() < 1e-9);

    // Charge over swing at the middle point.
    assert!((tables.charge_rise_pf - 5e-15 / 1.2 * 1e12).abs() < 1e-12);
    assert!((tables.charge_fall_pf - 0.005).abs() < 1e-12);
}

#[test]
fn unsettled_outputs_and_negative_charges_fail() {
    let inverter = &sides(spec("fl_inv_1").unwrap()).unwrap()[0];
    let mut stuck = distinct(false, 1.2);
    stuck.insert("level_after_fall_edge", 0.9);
    let (place, problem) = side_tables(inverter, &corner(1.2), &vec![stuck; 25]).unwrap_err();
    assert_eq!(place, 0);
    assert!(problem.0.contains("not settled"), "{problem}");
    let mut reversed = distinct(false, 1.2);
    reversed.insert("charge_in_rise_edge", 5e-15);
    let mut runs = vec![distinct(false, 1.2); 25];
    runs[7] = reversed;
    let (place, problem) = side_tables(inverter, &corner(1.2), &runs).unwrap_err();
    assert_eq!(place, 7);
    assert!(problem.0.contains("not positive"), "{problem}");
}

// EACH EDGE FROM ITS OWN OPERATING POINT
#[test]
fn falling_input_starts_from_its_operating_point() {
    // The stack node of a second edge in the same copy would read about 7% fast here.
    let cell = spec("fl_xnor2_1").unwrap();
    let side = sides(cell).unwrap().into_iter().find(|side| side.pin == "A" && side.when().as_deref() == Some("!B")).unwrap();
    let netlist = format!("{CASES}/fl_xnor2_1.spice");
    let ports: Vec<String> = ["A", "B", "Y", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
    let tt = corner(1.2);
    assert_eq!((SLEWS_NS[0], LOADS_PF[2]), (0.01, 0.008));
    let ours = deck::delay(cell, &tt, &netlist, &ports, &side, 0, 2);
    let hand = std::fs::read_to_string(format!("{CASES}/xnor_fall_from_dc.sp")).unwrap().replace("fl_xnor2_1.spice", &netlist);
    let alone = deck::Deck { name: "xnor_fall_from_dc".into(), text: hand, names: vec!["delay_fall_edge"], windows: Vec::new() };
    let simulator = Simulator::new("ngspice", &scratch("char_from_dc"), &pdk_root()).unwrap();
    let both = simulator.run(0, &ours).unwrap()["delay_fall_edge"];
    let single = simulator.run(0, &alone).unwrap()["delay_fall_edge"];
    assert!((both - single).abs() < 0.01 * single, "{both:e} in the characterisation deck against {single:e} alone");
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
            let at = |kind: &str| liberty::table_in(&library, timing, kind).unwrap().at(0.07, 0.008);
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

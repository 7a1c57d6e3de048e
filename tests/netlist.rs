mod common;

use common::kit_template;
use flatch::netlist::{Cell, Row};
use flatch::place::Problem;
use std::path::Path;

fn parse(body: &str) -> Result<Cell, String> {
    Cell::parse("inline", &format!(".subckt x A Y VDD VSS\n{body}\n.ends\n")).map_err(|problem| problem.to_string())
}

#[test]
fn netlist_reads_the_central_schematics() {
    let inverter = Cell::read(Path::new("cells/fl_inv_1.spice")).unwrap();
    assert_eq!(inverter.ports, ["A", "Y", "VDD", "VSS"]);
    assert_eq!(inverter.devices.len(), 2);
    assert_eq!((inverter.devices[1].row, inverter.devices[1].width), (Row::P, 1120));
    let tap = Cell::read(Path::new("cells/fl_tap.spice")).unwrap();
    assert_eq!(tap.ties.len(), 2);
}

#[test]
fn netlist_folds_devices_wider_than_their_band() {
    let cell = Cell::read(Path::new("tests/cases/netlist/wide.spice")).unwrap();
    let folded = cell.folded(770, 1430, 5).unwrap();
    let widths: Vec<(String, i64)> = folded.devices.iter().map(|device| (device.name.clone(), device.width)).collect();
    assert_eq!(widths, [("MN0_f0".into(), 740), ("MN0_f1".into(), 740), ("MP0_f0".into(), 1120), ("MP0_f1".into(), 1120)]);
    assert_eq!(folded.degree("Y"), 5);
}

#[test]
fn netlist_scale_cases_fold_to_their_device_counts() {
    let expected = [
        ("tests/cases/scale/nand2.spice", 4),
        ("tests/cases/scale/aoi21.spice", 6),
        ("tests/cases/scale/buf4.spice", 8),
        ("tests/cases/scale/mux2.spice", 12),
        ("tests/cases/scale/tgmux2.spice", 12),
        ("tests/cases/scale/c2mos_latch.spice", 12),
        ("tests/cases/scale/ao222.spice", 16),
        ("tests/cases/scale/bufchain.spice", 16),
        ("tests/cases/scale/dlatch_buf.spice", 18),
        ("tests/cases/scale/latch_full_band.spice", 12),
        ("cells/fl_xnor2_1.spice", 12),
        ("cells/fl_dlhq_1.spice", 12),
        ("cells/fl_dly4_1.spice", 14),
    ];
    let template = kit_template();
    for (path, count) in expected {
        let cell = Cell::read(Path::new(path)).unwrap();
        let problem = Problem::new(&cell, &template).unwrap_or_else(|problem| panic!("{path}: {problem}"));
        assert_eq!(problem.devices().len(), count, "{path}");
    }

    // A case added to the folder needs a row here.
    for entry in std::fs::read_dir("tests/cases/scale").unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|extension| extension == "spice") {
            let name = path.to_str().unwrap().to_string();
            assert!(expected.iter().any(|(listed, _)| *listed == name), "{name} has no expected device count");
        }
    }

    let xnor = Cell::read(Path::new("cells/fl_xnor2_1.spice")).unwrap();
    assert_eq!(xnor.ports, ["A", "B", "Y", "VDD", "VSS"]);
    assert_eq!(xnor.matched, [("A".to_string(), "B".to_string())]);
}

#[test]
fn netlist_refuses_what_it_cannot_draw() {
    let cases = [
        ("MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n m=2", "m= is not accepted"),
        ("MN0 Y A VSS VDD sg13_lv_nmos w=740n l=130n", "body of MN0 must be on VSS"),
        ("MP0 Y A VDD VSS sg13_lv_pmos w=740n l=130n", "body of MP0 must be on VDD"),
        ("MN0 Y A VSS VSS sg13_hv_nmos w=740n l=130n", "model sg13_hv_nmos"),
        ("MN0 Y A VSS VSS sg13_lv_nmos l=130n", "w is missing"),
        ("MN0 Y A VSS VSS sg13_lv_nmos w=74x l=130n", "unreadable size"),
        ("R1 Y A 1k", "unsupported card"),
        ("* flatch: swap A Y", "unknown directive"),
    ];
    for (body, expected) in cases {
        let problem = parse(body).unwrap_err();
        assert!(problem.contains(expected), "{body}: {problem}");
    }
}

#[test]
fn netlist_needs_ends_and_supplies() {
    assert!(Cell::parse("inline", ".subckt x A Y VDD VSS\n").unwrap_err().to_string().contains("no .ends"));
    assert!(Cell::parse("inline", ".subckt x A Y VDD\n.ends\n").unwrap_err().to_string().contains("port VSS"));
    assert!(Cell::parse("inline", "").unwrap_err().to_string().contains("no .subckt"));
}

mod common;

use common::{kit_template, scratch};
use flatch::netlist::Cell;
use flatch::place::{interchangeable, Problem};
use flatch::proof::{width_search, Budget, Search};
use flatch::route::{free_crossing, routing_model, Kind};
use flatch::smt::{evaluate, Solver};
use std::collections::BTreeMap;
use std::path::Path;

fn problem(path: &str) -> Problem {
    Problem::new(&Cell::read(Path::new(path)).unwrap(), &kit_template()).unwrap()
}

fn width(problem: &Problem, reduced: bool, folder: &str) -> (i64, i64) {
    let solver = Solver::from_environment(Path::new("."));
    let mut search = Search::new(problem, &solver, &scratch(folder), Budget::default()).unwrap();
    search.reduced = reduced;
    let found = width_search(&mut search).unwrap();
    (found.sites, found.narrower.sites)
}

// SYMMETRY REDUCTION

#[test]
fn reduced_search_finds_the_width_of_the_unreduced_one() {
    let inverter = problem("tests/cases/proof/folded_inverter.spice");
    let devices = inverter.devices();
    assert_eq!(devices.len(), 4);
    assert!(interchangeable(&devices[0], &devices[1]) && interchangeable(&devices[2], &devices[3]));
    assert!(!interchangeable(&devices[0], &devices[2]));
    assert_eq!(width(&inverter, true, "search_reduced"), width(&inverter, false, "search_unreduced"));
}

#[test]
fn devices_differing_in_one_respect_are_not_interchangeable() {
    let text = ".subckt x A B Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\nMN1 VSS A Y VSS sg13_lv_nmos w=740n l=130n\n\
MN2 Y B VSS VSS sg13_lv_nmos w=740n l=130n\nMN3 Y A VSS VSS sg13_lv_nmos w=600n l=130n\nMN4 Y A VSS VSS sg13_lv_nmos w=740n l=150n\n\
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n.ends\n";
    let cell = Cell::parse("inline", text).unwrap();
    let devices = &cell.devices;
    assert!(interchangeable(&devices[0], &devices[1]), "drain and source either way round");
    for other in 2..6 {
        assert!(!interchangeable(&devices[0], &devices[other]), "{}", devices[other].name);
        assert!(!interchangeable(&devices[other], &devices[0]), "{}", devices[other].name);
    }
}

// PIN ACCESS WITH METAL2

#[test]
fn metal2_on_a_pin_site_takes_that_crossing_away() {
    let inverter = problem("cells/fl_inv_1.spice");
    let routing = routing_model(&inverter, 3, true);
    let port = inverter.net_index("Y");
    let trunk = routing.shapes.iter().find(|shape| shape.kind == (Kind::Trunk { net: port, index: 0 })).unwrap();
    let crossing = routing.crossings.iter().find(|crossing| crossing.net != port).expect("a crossing of another net");
    let free = free_crossing(&inverter, trunk, 1, &routing.crossings);

    // the trunk on track 5 (y = 2.1 um) over the middle site (x = 0.72 um), in 5 nm units
    let mut values = BTreeMap::new();
    for (name, value) in [(trunk.present.as_str(), 1), (trunk.track.as_deref().unwrap(), 5), (trunk.x0.as_str(), 100), (trunk.x1.as_str(), 190)] {
        values.insert(name.to_string(), value);
    }
    for other in &routing.crossings {
        values.insert(other.present.clone(), 0);
        values.insert(other.site.clone(), 0);
        values.insert(other.y0.clone(), 0);
        values.insert(other.y1.clone(), 0);
    }
    assert_eq!(evaluate(&free, &values).unwrap(), 1);

    // Metal2 on the same site ending a Via1 landing plus Mn.b below the crossing: 420 - 29 - 42 = 349 units
    values.insert(crossing.present.clone(), 1);
    values.insert(crossing.site.clone(), 1);
    values.insert(crossing.y0.clone(), 200);
    values.insert(crossing.y1.clone(), 349);
    assert_eq!(evaluate(&free, &values).unwrap(), 1, "just clear");
    values.insert(crossing.y1.clone(), 350);
    assert_eq!(evaluate(&free, &values).unwrap(), 0, "one unit inside");

    // the same Metal2 on the next site leaves the crossing free
    values.insert(crossing.site.clone(), 2);
    assert_eq!(evaluate(&free, &values).unwrap(), 1);
}

mod common;

use common::{built, kit_template};
use flatch::netlist::Cell;
use flatch::place::{clears_vertically, Problem};
use flatch::proof::{count_routable, every_order};
use flatch::route::{area_bound, Kind, Shape};
use flatch::smt::evaluate;
use flatch::solver::Solver;
use gds21::{GdsElement, GdsLibrary};
use std::collections::BTreeMap;
use std::path::Path;

const CASES: &str = "tests/cases/width";

fn problem(path: &str) -> Problem {
    Problem::new(&Cell::read(Path::new(path)).unwrap(), &kit_template()).unwrap()
}

fn pending_rows() -> Vec<String> {
    std::fs::read_to_string("signoff/pending").unwrap().lines().map(|line| line.split_whitespace().next().unwrap_or("").to_string()).collect()
}

// WIDTHS OF THE CASES

/// Builds every netlist of a folder and holds each to its width in expected.toml, or to its
/// pending row todo:case:SET:CASE where it stands as a listed miss.
fn reach_expected_widths(source: &str, expected: &str, set: &str) {
    let expected: toml::Table = std::fs::read_to_string(expected).unwrap().parse().unwrap();
    let folder = built(&format!("cases_{set}"), &["--source", source]);
    let rows = pending_rows();
    let mut misses = Vec::new();
    for (case, width) in &expected {
        let record: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(folder.join(format!("proof/{case}.json"))).unwrap()).unwrap();
        let reached = record["sites"].as_i64().unwrap();
        let listed = rows.contains(&format!("todo:case:{set}:{case}"));
        let wanted = width.as_integer().unwrap();
        assert!(reached >= wanted || listed, "{case}: {reached} sites, narrower than the expected {wanted}");
        if reached != wanted {
            misses.push(format!("{case}: {reached} sites against {wanted}"));
            assert!(listed, "{case}: {reached} sites against {wanted}, and signoff/pending has no row todo:case:{set}:{case}");
        } else {
            assert!(!listed, "{case} reaches {wanted} sites, so its pending row must go");
        }
    }
    println!("listed misses: {misses:?}");
}

#[test]
fn cases_reach_their_expected_widths_or_stand_as_listed_misses() {
    reach_expected_widths(CASES, &format!("{CASES}/expected.toml"), "width");
}

#[test]
fn replay_netlists_reach_their_widths() {
    reach_expected_widths("tests/fixtures/replay", "tests/cases/replay/expected.toml", "replay");
}

// ONE GATPOLY POLYGON PER GATE NET

/// Counts GatPoly polygons after merging touching and overlapping rectangles.
fn poly_polygons(path: &Path) -> usize {
    let library = GdsLibrary::load(path).unwrap();
    let mut rects: Vec<(i32, i32, i32, i32)> = Vec::new();
    for element in &library.structs[0].elems {
        if let GdsElement::GdsBoundary(boundary) = element {
            if boundary.layer == 5 && boundary.datatype == 0 {
                let xs = boundary.xy.iter().map(|point| point.x);
                let ys = boundary.xy.iter().map(|point| point.y);
                rects.push((xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap()));
            }
        }
    }
    let mut owner: Vec<usize> = (0..rects.len()).collect();
    fn root(owner: &mut Vec<usize>, at: usize) -> usize {
        let mut at = at;
        while owner[at] != at {
            owner[at] = owner[owner[at]];
            at = owner[at];
        }
        at
    }
    for a in 0..rects.len() {
        for b in a + 1..rects.len() {
            let (p, q) = (rects[a], rects[b]);
            if p.0 <= q.2 && q.0 <= p.2 && p.1 <= q.3 && q.1 <= p.3 {
                let (ra, rb) = (root(&mut owner, a), root(&mut owner, b));
                owner[ra] = rb;
            }
        }
    }
    (0..rects.len()).filter(|&at| root(&mut owner, at) == at).count()
}

#[test]
fn long_gates_keep_one_poly_polygon_per_gate_net() {
    let folder = built("long_gates", &["--source", CASES, "long_gates", "stacked_inverter"]);
    assert_eq!(poly_polygons(&folder.join("gds/long_gates.gds")), 2);
    // four fingers of A joined by straps or pads into one polygon
    assert_eq!(poly_polygons(&folder.join("gds/stacked_inverter.gds")), 1);
}

// ORDERS OF SMALL CELLS

#[test]
fn every_order_matches_a_hand_count() {
    // one column, or N and P in two columns either way round
    assert_eq!(every_order(&problem("cells/fl_inv_1.spice")).len(), 3);
    // two N and two P fingers of A in 2, 3 or 4 columns: 4 + 24 + 24
    assert_eq!(every_order(&problem(&format!("{CASES}/stacked_inverter.spice"))).len(), 52);
    // N and P of different gates never share a column: two columns, either way round
    assert_eq!(every_order(&problem(&format!("{CASES}/long_gates.spice"))).len(), 2);
    assert_eq!(every_order(&problem("cells/fl_tap.spice")), vec![Vec::<usize>::new()]);
}

#[test]
fn orders_of_the_inverter_route_at_three_sites_and_none_at_two() {
    let inverter = problem("cells/fl_inv_1.spice");
    let orders = every_order(&inverter);
    let solver = Solver::from_environment(Path::new("."));
    let scratch = common::scratch("inverter_orders");
    assert_eq!(count_routable(&inverter, 2, &orders, &solver, &scratch).unwrap(), 0);
    assert!(count_routable(&inverter, 3, &orders, &solver, &scratch).unwrap() >= 1);
}

#[test]
fn staggered_break_needs_act_b_across_the_band() {
    // the P band is 1.43 um: 0.61 + 0.61 um leaves Act.b (0.21 um) and 0.61 + 0.615 um one grid step less
    let pair = |first: &str, second: &str| {
        let text = format!(
            ".subckt x A X Y Z VDD VSS\nMN0 X A VSS VSS sg13_lv_nmos w=740n l=130n\nMP0 X A VDD VDD sg13_lv_pmos w={first} l=130n\n\
MP1 Y A Z VDD sg13_lv_pmos w={second} l=130n\nMN1 Y A VSS VSS sg13_lv_nmos w=300n l=130n\n.ends\n"
        );
        Problem::new(&Cell::parse("inline", &text).unwrap(), &kit_template()).unwrap()
    };
    assert!(clears_vertically(&pair("610n", "610n"), 1, 2));
    for (first, second) in [("610n", "615n"), ("615n", "610n")] {
        let problem = pair(first, second);
        assert!(!clears_vertically(&problem, 1, 2) && !clears_vertically(&problem, 2, 1), "{first} and {second}");
    }
    // two NMOS of the least width leave 0.17 um of the 0.77 um N band
    assert!(!clears_vertically(&pair("610n", "610n"), 0, 3));
}

#[test]
fn lower_bounds_match_a_hand_count() {
    // 0.105 + 0.15 + 0.255 at each end, 0.31 between fingers of a row: 1.02, 1.33, 1.64 um
    assert_eq!(problem("cells/fl_inv_1.spice").lower_bound_sites(), 3);
    assert_eq!(problem(&format!("{CASES}/stacked_inverter.spice")).lower_bound_sites(), 3);
    assert_eq!(problem(&format!("{CASES}/stack3_inverter.spice")).lower_bound_sites(), 4);
}

#[test]
fn floating_gate_net_is_refused() {
    let text = ".subckt x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\nMP0 Y G VDD VDD sg13_lv_pmos w=1.12u l=130n\n.ends\n";
    let problem = Problem::new(&Cell::parse("inline", text).unwrap(), &kit_template()).err().unwrap().to_string();
    assert!(problem.contains("net G reaches only gates"), "{problem}");
}

#[test]
fn device_too_narrow_for_a_contact_is_refused() {
    // Cnt.a + 2 Cnt.c = 0.30 um; one grid step less fails, the limit itself passes
    let cell = |width: &str| format!(".subckt x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w={width} l=130n\nMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n.ends\n");
    let narrow = Problem::new(&Cell::parse("inline", &cell("295n")).unwrap(), &kit_template()).err().unwrap().to_string();
    assert!(narrow.contains("x: MN0: w = 295 nm is narrower than a diffusion contact"), "{narrow}");
    assert!(Problem::new(&Cell::parse("inline", &cell("300n")).unwrap(), &kit_template()).is_ok());
}

#[test]
fn fold_off_the_grid_names_cell_and_finger() {
    let text = ".subckt x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=775n l=130n\nMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n.ends\n";
    let problem = Problem::new(&Cell::parse("inline", text).unwrap(), &kit_template()).err().unwrap().to_string();
    assert!(problem.contains("x: MN0: w = 775 nm folds into 2 fingers of 387.5 nm"), "{problem}");
}

// METAL1 AREA OF A MERGED NET

fn rectangle(name: &str, kind: Kind) -> Shape {
    Shape {
        name: name.into(),
        kind,
        x0: format!("{name}_x0"),
        x1: format!("{name}_x1"),
        y0: format!("{name}_y0"),
        y1: format!("{name}_y1"),
        present: "true".into(),
        nets: vec![0],
        net: "0".into(),
        contacts: None,
        track: None,
    }
}

fn bound_of(placed: &[(&Shape, [i64; 4])]) -> i64 {
    let mut values = BTreeMap::new();
    for (shape, [x0, y0, x1, y1]) in placed {
        for (edge, value) in [("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)] {
            values.insert(format!("{}_{edge}", shape.name), *value);
        }
    }
    let members: Vec<(&Shape, String)> = placed.iter().map(|(shape, _)| (*shape, "true".to_string())).collect();
    // strips 0.16 um wide, the trunk 0.21 um tall, in 5 nm units
    evaluate(&area_bound(&members, 32, 42), &values).unwrap()
}

#[test]
fn metal1_area_bound_matches_a_hand_calculation() {
    let trunk = rectangle("trunk", Kind::Trunk { net: 0, index: 0 });
    let left = rectangle("left", Kind::Node { device: 0, right: false });
    let right = rectangle("right", Kind::Node { device: 1, right: true });

    // a 0.42 um trunk (0.0882 um2) alone is below M1.d = 0.09 um2 (3600 units)
    assert_eq!(bound_of(&[(&trunk, [0, 0, 84, 42])]), 3528);

    // with two 0.4 um strips that cross it: 3528 + 2 * 2560 - 2 * 1344 = 5960
    let merged = [(&trunk, [0, 0, 84, 42]), (&left, [0, -30, 32, 50]), (&right, [52, -30, 84, 50])];
    assert_eq!(bound_of(&merged), 5960);

    // two strips on one another count once, never twice, in either order
    let stacked = [(&left, [0, 0, 32, 80]), (&right, [0, 40, 32, 120])];
    let reversed = [(&right, [0, 40, 32, 120]), (&left, [0, 0, 32, 80])];
    assert_eq!(bound_of(&stacked), 32 * 120);
    assert_eq!(bound_of(&reversed), 32 * 120);

    // strips just apart add up in full
    let apart = [(&left, [0, 0, 32, 80]), (&right, [0, 80, 32, 160])];
    assert_eq!(bound_of(&apart), 2 * 32 * 80);
}

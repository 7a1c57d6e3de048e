mod common;

use common::{kit_template, scratch};
use flatch::netlist::Cell;
use flatch::place::{interchangeable, placement_model, Problem};
use flatch::proof::{width_search, Budget, Search};
use flatch::route::{free_crossing, routing_model, Kind};
use flatch::smt::evaluate;
use flatch::solver::{Solver, Status};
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
    (found.sites, found.narrower.expect("a proof one site narrower").sites)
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

// ORDER OBJECTIVE
// The relaxation proposes the order with the fewest nets across its busiest column boundary, then
// the least total span. The tests count both directly from the order.

/// Nets across each column boundary and the total span in columns of an order, counted directly.
fn hand_counts(problem: &Problem, order: &[usize]) -> (Vec<i64>, i64) {
    let devices = problem.devices();
    let mut ends = Vec::new();
    for name in &problem.nets {
        let holders: Vec<usize> = (0..devices.len()).filter(|&index| [&devices[index].gate, &devices[index].drain, &devices[index].source].contains(&name)).collect();
        if Cell::is_supply(name) || holders.len() < 2 {
            continue;
        }
        let slots: Vec<usize> = holders.iter().map(|&index| order[index]).collect();
        ends.push((*slots.iter().min().unwrap(), *slots.iter().max().unwrap()));
    }
    let columns = order.iter().max().unwrap() + 1;
    let across = (0..columns - 1).map(|boundary| ends.iter().filter(|(low, high)| *low <= boundary && boundary < *high).count() as i64).collect();
    (across, ends.iter().map(|(low, high)| (high - low) as i64).sum())
}

/// (nets across the busiest boundary, total span) of an order.
fn hand_cost(problem: &Problem, order: &[usize]) -> (i64, i64) {
    let (across, span) = hand_counts(problem, order);
    (across.into_iter().max().unwrap_or(0), span)
}

fn proposal_under(problem: &Problem, sites: i64, folder: &str, limit: u64, literals: &[String]) -> (Vec<usize>, flatch::solver::Solution) {
    let solver = Solver::from_environment(Path::new("."));
    let placement = placement_model(problem, sites, &[], literals.is_empty());
    let path = scratch(folder).join("place.pbtxt");
    let solution = solver.solve(&placement.model, &path, limit, literals).unwrap().decided(limit).unwrap();
    assert_eq!(solution.status, Status::Sat);
    (placement.layout.order(&solution).unwrap(), solution)
}

fn proposal(problem: &Problem, sites: i64, folder: &str) -> (Vec<usize>, flatch::solver::Solution) {
    proposal_under(problem, sites, folder, 100_000_000, &[])
}

/// The relaxation without the symmetry reduction, under an order's literals.
fn ranked_order(problem: &Problem, sites: i64, folder: &str, order: &[usize]) -> flatch::solver::Solution {
    let literals = placement_model(problem, sites, &[], false).layout.literals(order);
    proposal_under(problem, sites, folder, 100_000_000, &literals).1
}

#[test]
fn the_xnor_proposal_costs_what_a_hand_count_gives() {
    // columns: A inverter, MN3 (B_N), A, A_N, B, MP3 (B_N), B inverter; A spans 2, B 2, A_N 3,
    // B_N 5, Y 2, n1 1, n2 1, p1 3: 19 in all, and four nets cross boundaries 1, 2 and 3
    let xnor = problem("tests/cases/search/xnor2_aoi22.spice");
    let (order, solution) = proposal(&xnor, 9, "objective_xnor");
    assert_eq!(order, [0, 0, 6, 6, 2, 1, 3, 4, 2, 5, 3, 4]);
    assert_eq!(hand_cost(&xnor, &order), (4, 19));
    let spans: i64 = (0..xnor.nets.len())
        .filter_map(|net| Some(solution.value(&format!("net_rightmost_{net}")).ok()? - solution.value(&format!("net_leftmost_{net}")).ok()?))
        .sum();
    assert_eq!((solution.value("net_density").unwrap(), spans), (4, 19));
}

#[test]
fn the_proposal_is_the_least_costly_order_whichever_device_comes_first() {
    let text = std::fs::read_to_string("tests/cases/scale/aoi21.spice").unwrap();
    let devices: Vec<&str> = text.lines().filter(|line| line.starts_with('M')).collect();
    let reversed: String = text.lines().filter(|line| !line.starts_with('M')).collect::<Vec<_>>().join("\n").replace(".ends", &(devices.iter().rev().copied().collect::<Vec<_>>().join("\n") + "\n.ends"));
    for (name, cell) in [("listed", Cell::parse("aoi21", &text).unwrap()), ("reversed", Cell::parse("aoi21", &reversed).unwrap())] {
        let aoi = Problem::new(&cell, &kit_template()).unwrap();
        let least = flatch::proof::every_order(&aoi).iter().map(|order| hand_cost(&aoi, order)).min().unwrap();
        let (order, _) = proposal(&aoi, aoi.lower_bound_sites() + 4, &format!("objective_aoi21_{name}"));
        assert_eq!(hand_cost(&aoi, &order), least, "{name}: {order:?}");
        let most = flatch::proof::every_order(&aoi).iter().map(|order| hand_cost(&aoi, order)).max().unwrap();
        assert!(least < most, "{name}: every order costs the same, so the case shows nothing");
    }
}

#[test]
fn fewer_nets_across_outrank_a_shorter_span() {
    // In the stacked inverter the order of least span has more nets across a boundary than the
    // order of least density, so a weight too small or a dropped density term picks the wrong one.
    let stack = problem("tests/cases/width/stacked_inverter.spice");
    let costs: Vec<(i64, i64)> = flatch::proof::every_order(&stack).iter().map(|order| hand_cost(&stack, order)).collect();
    let least = *costs.iter().min().unwrap();
    let shortest = *costs.iter().min_by_key(|(density, span)| (*span, *density)).unwrap();
    assert!(shortest.1 < least.1 && shortest.0 > least.0, "no conflict: {least:?} {shortest:?}");
    let (order, _) = proposal(&stack, stack.lower_bound_sites() + 1, "objective_stack");
    assert_eq!(hand_cost(&stack, &order), least, "{order:?}");
}

#[test]
fn every_boundary_counts_the_last_one_too() {
    // MN1, MP1, MP0, MN0 a column each: two nets across the first two boundaries, three across the last
    let nand = problem("tests/cases/scale/nand2.spice");
    let order = [3, 0, 2, 1];
    assert_eq!(hand_counts(&nand, &order).0, [2, 2, 3]);
    let solution = ranked_order(&nand, nand.lower_bound_sites() + 4, "objective_last_boundary", &order);
    assert_eq!(solution.value("net_density").unwrap(), 3);
}

#[test]
fn a_ranking_cut_short_by_its_limit_is_marked() {
    // one relaxation of the AOI22 XNOR at 9 sites with 1 M: an order, but not the proven best
    let xnor = problem("tests/cases/search/xnor2_aoi22.spice");
    let (order, solution) = proposal_under(&xnor, 9, "objective_cut_short", 1_000_000, &[]);
    assert_eq!((solution.optimal, solution.resources >= 1_000_000), (Some(false), true), "{order:?}");
    let (_, solution) = proposal(&xnor, 9, "objective_proven");
    assert_eq!(solution.optimal, Some(true));
}

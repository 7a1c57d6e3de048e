mod common;

use common::{kit_rules_with, kit_template, scratch};
use flatch::netlist::Cell;
use flatch::place::Problem;
use flatch::route::{drawing_model, routing_model, Routing, Shape};
use flatch::smt::{eq, num};
use flatch::solver::{Solution, Solver, Status};
use flatch::template::Template;
use flatch::{draw, gds, lef};
use std::path::{Path, PathBuf};

// M1.E AT ITS LIMITS
// Two contact-wide vertical shapes of one net are fixed, one spanning the other in y. Centres
// more than 140 nm apart make the pair wider than M1_e_w, and the shorter shape is the band.

const LIMIT: u64 = 400_000_000;

/// Edges of one fixed shape in nanometres.
struct Fixed {
    shape: &'static str,
    x0: i64,
    y0: i64,
    y1: i64,
}

struct Case {
    cell: &'static str,
    folder: String, // scratch folder of its own, as a cell serves more than one test
    sites: i64,
    net: &'static str,
    pair: [Fixed; 2],
}

impl Case {
    fn schematic(&self) -> PathBuf {
        PathBuf::from(format!("tests/cases/wide/{}.spice", self.cell))
    }

    fn problem(&self, template: &Template) -> Problem {
        Problem::new(&Cell::read(&self.schematic()).unwrap(), template).unwrap()
    }

    /// The routing model with the pair fixed.
    fn routing(&self, problem: &Problem) -> Routing {
        let mut routing = routing_model(problem, self.sites, false);
        for fixed in &self.pair {
            let shape = shape(&routing, fixed.shape).clone();
            for (edge, value) in [(&shape.x0, fixed.x0), (&shape.y0, fixed.y0), (&shape.y1, fixed.y1)] {
                routing.model.assert(eq(edge, &num(problem.units(value))));
            }
        }
        routing
    }

    /// The combined model with the pair fixed, solved by CP-SAT as the width search would.
    fn solve(&self, problem: &Problem, folder: &str) -> Solution {
        let path = scratch(folder).join("route.pbtxt");
        let solver = Solver::from_environment(Path::new("."));
        solver.solve(&self.routing(problem).model, &path, LIMIT, &[]).unwrap().decided(LIMIT).unwrap()
    }

    /// Solves with the kit's rules and expects the given status. With the kit's M1_e taken down
    /// to M1_b the model holds no wide-line rule, and an unsat must then route, so that the
    /// unsat is shown to come from M1.e alone.
    fn expect(&self, status: Status, reason: &str) -> Solution {
        let problem = self.problem(&kit_template());
        let solution = self.solve(&problem, &self.folder);
        assert_eq!(solution.status, status, "{}: expected {} because {reason}", self.cell, status.name());
        if status == Status::Unsat {
            let space = kit_template().metal1_space as f64 / 1000.0;
            let template = Template::derive(&kit_rules_with("M1_e", Some(space))).unwrap();
            let control = self.solve(&self.problem(&template), &format!("{}_without_m1e", self.folder));
            assert_eq!(control.status, Status::Sat, "{}: expected sat with M1.e taken out, so that only M1.e refuses the pair", self.cell);
        } else {
            self.check_pair(&problem, &solution);
        }
        solution
    }

    /// Both shapes of a routed pair are drawn on the case's net.
    fn check_pair(&self, problem: &Problem, solution: &Solution) {
        let routing = self.routing(problem);
        for fixed in &self.pair {
            let shape = shape(&routing, fixed.shape);
            let on = shape.on(problem.net_index(self.net)).unwrap_or_else(|| panic!("{}: {} can't carry {}", self.cell, fixed.shape, self.net));
            assert!(solution.holds(&on).unwrap(), "{}: expected {} drawn on {}", self.cell, fixed.shape, self.net);
        }
    }

    /// Draws a routed case into build/cases/wide, as the generator draws a cell: the drawing
    /// objectives within the routed topology, then GDS and LEF.
    fn draw(&self, routed: &Solution) {
        let problem = self.problem(&kit_template());
        let routing = self.routing(&problem);
        let order = routing.layout.order(routed).unwrap();
        let routing = drawing_model(&problem, routing, &order, routed).unwrap();
        let path = scratch(&format!("{}_draw", self.folder)).join("draw.smt2");
        let solver = Solver::from_environment(Path::new("."));
        let solution = solver.solve(&routing.model, &path, LIMIT, &[]).unwrap().decided(LIMIT).unwrap();
        assert_eq!(solution.status, Status::Sat, "{}: expected the drawing solve of a routed pair to be sat", self.cell);
        self.check_pair(&problem, &solution);

        let drawing = draw::draw(&problem, &routing, &solution, self.sites).unwrap();
        let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/cases/wide");
        for folder in ["gds", "lef"] {
            std::fs::create_dir_all(build.join(folder)).unwrap();
        }
        gds::write(&drawing, &build.join(format!("gds/{}.gds", self.cell))).unwrap();
        std::fs::write(build.join(format!("lef/{}.lef", self.cell)), lef::text(&drawing, &problem.cell.ports, &self.schematic()).unwrap()).unwrap();
    }
}

fn shape<'a>(routing: &'a Routing, name: &str) -> &'a Shape {
    routing.shapes.iter().find(|shape| shape.name == name).unwrap_or_else(|| panic!("no shape {name}"))
}

// SIGNAL PAIR
// The inverter's output strips at 3 sites, the N drain strip inside the P drain strip in y. The
// N strip clears the ground rail by M1.b and reaches the Y trunk on track 2, and the P strip
// starts 5 nm lower and runs up over the P contacts.

/// The output pair with its centres the given distance apart and the N strip the given length.
fn signal(cell: &'static str, apart: i64, length: i64) -> Case {
    Case {
        cell,
        folder: format!("wide_signal_{apart}_{length}"),
        sites: 3,
        net: "Y",
        pair: [
            Fixed { shape: "node_right_0", x0: 935, y0: 320, y1: 320 + length },
            Fixed { shape: "node_right_1", x0: 935 + apart, y0: 315, y1: 2800 },
        ],
    }
}

#[test]
fn a_signal_band_just_past_the_parallel_run_is_unsat() {
    signal("wide_band_995", 145, 1005).expect(Status::Unsat, "a band 305 nm wide and 1005 nm long is past M1_e_cr");
}

#[test]
fn a_signal_band_just_short_of_the_parallel_run_routes() {
    let case = signal("wide_band_995", 145, 995);
    let routed = case.expect(Status::Sat, "a band 305 nm wide and 995 nm long is within M1_e_cr");
    case.draw(&routed);
}

#[test]
fn a_signal_pair_exactly_as_wide_as_m1_e_w_is_no_band() {
    let case = signal("wide_pair_300", 140, 1005);
    let routed = case.expect(Status::Sat, "a pair 300 nm wide together is not wider than M1_e_w, whatever its length");
    case.draw(&routed);
}

// SUPPLY PAIR
// A pseudo-NMOS inverter at 3 sites: the landing of the grounded PMOS gate runs down to the
// ground rail beside the NMOS source strip, both from y = 0, the strip 600 nm long inside the
// landing. Every VSS strip reaches past M1_e_cr/2 (500 nm), so a supply band can never be drawn.

fn supply(cell: &'static str, apart: i64) -> Case {
    Case {
        cell,
        folder: format!("wide_supply_{apart}"),
        sites: 3,
        net: "VSS",
        pair: [
            Fixed { shape: "landing_0", x0: 345, y0: 0, y1: 1390 },
            Fixed { shape: "node_left_0", x0: 345 + apart, y0: 0, y1: 600 },
        ],
    }
}

#[test]
fn a_supply_band_reaching_the_rail_is_unsat() {
    supply("wide_supply_300", 145).expect(Status::Unsat, "a VSS band 305 nm wide whose top is 600 nm above the cell edge is past M1_e_cr/2");
}

#[test]
fn a_supply_pair_exactly_as_wide_as_m1_e_w_routes() {
    let case = supply("wide_supply_300", 140);
    let routed = case.expect(Status::Sat, "a VSS pair 300 nm wide together is not wider than M1_e_w");
    case.draw(&routed);
}

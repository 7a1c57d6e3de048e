use flatch::messages::{headline, joined};

fn widths(list: &[(i64, &str)]) -> Vec<(i64, String)> {
    list.iter().map(|(sites, text)| (*sites, text.to_string())).collect()
}

#[test]
fn consecutive_widths_of_one_standing_are_joined() {
    assert_eq!(joined(&widths(&[(5, "unsat")])), "5 sites unsat");
    assert_eq!(joined(&widths(&[(5, "unsat"), (6, "unsat")])), "5 and 6 sites unsat");
    assert_eq!(joined(&widths(&[(5, "unsat"), (6, "unsat"), (7, "unsat"), (8, "routed")])), "5 to 7 sites unsat, 8 sites routed");
}

#[test]
fn widths_are_joined_in_order_whatever_order_they_come_in() {
    let expected = "4 and 5 sites unsat, 6 sites passed over at order:z3, 8 sites routed";
    assert_eq!(joined(&widths(&[(4, "unsat"), (5, "unsat"), (6, "passed over at order:z3"), (8, "routed")])), expected);
    assert_eq!(joined(&widths(&[(8, "routed"), (6, "passed over at order:z3"), (5, "unsat"), (4, "unsat")])), expected);
}

#[test]
fn a_gap_or_another_standing_starts_a_new_run() {
    assert_eq!(joined(&widths(&[(4, "unsat"), (6, "unsat")])), "4 sites unsat, 6 sites unsat");
    assert_eq!(joined(&widths(&[(4, "unsat"), (5, "undecided"), (6, "unsat")])), "4 sites unsat, 5 sites undecided, 6 sites unsat");
    assert_eq!(joined(&[]), "nothing");
}

#[test]
fn headline_is_the_first_sentence_without_the_cell() {
    let message = "fl_inv_1: finding ran out of find:z3 at 3 sites, with no width routed. Settled: nothing. Budget: find:z3 (5 resource units: 5 spent at 3 sites and 5 on the cell), the last solve on a/route_w3_0.smt2.";
    assert_eq!(headline(message), "finding ran out of find:z3 at 3 sites, with no width routed");
    assert_eq!(headline("no cell and one sentence"), "no cell and one sentence");
}

use flatch::smt::evaluate;
use std::collections::BTreeMap;

fn values() -> BTreeMap<String, i64> {
    [("x".to_string(), 7), ("flag".to_string(), 1), ("low".to_string(), -3)].into_iter().collect()
}

fn check(cases: &[(&str, i64)]) {
    let v = values();
    for (term, expected) in cases {
        assert_eq!(evaluate(term, &v).unwrap(), *expected, "{term}");
    }
}

#[test]
fn terms_evaluate_as_the_solver_reads_them() {
    check(&[
        ("(+ x 3)", 10),
        ("(- x 3 1)", 3),
        ("(- low)", 3),
        ("(* 84 (- x 2))", 420),
        ("(ite flag x low)", 7),
        ("(ite (not flag) x low)", -3),
        ("(and flag (>= x 7) (< low 0))", 1),
        ("(=> flag (> x 7))", 0),
    ]);
}

#[test]
fn lesser_and_greater_in_both_orders() {
    check(&[
        ("(ite (<= x low) x low)", -3),
        ("(ite (<= low x) low x)", -3),
        ("(ite (>= x low) x low)", 7),
        ("(ite (>= low x) low x)", 7),
    ]);
}

#[test]
fn garbled_terms_fail() {
    let v = values();
    for (term, expected) in [
        ("(+ x 3", "unbalanced"),
        ("(+ x 3))", "trailing"),
        ("(pow x 2)", "unknown operator"),
        ("(+ y 1)", "no value for y"),
        ("(ite flag x)", "three operands"),
        ("", "ends early"),
        (")", "unexpected"),
    ] {
        let problem = evaluate(term, &v).unwrap_err().to_string();
        assert!(problem.contains(expected), "{term}: {problem}");
    }
}

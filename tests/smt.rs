use flatch::smt::evaluate;
use std::collections::BTreeMap;

fn values() -> BTreeMap<String, i64> {
    [("x".to_string(), 7), ("flag".to_string(), 1), ("low".to_string(), -3)].into_iter().collect()
}

#[test]
fn terms_evaluate_as_the_solver_reads_them() {
    let v = values();
    assert_eq!(evaluate("(+ x 3)", &v).unwrap(), 10);
    assert_eq!(evaluate("(- x 3 1)", &v).unwrap(), 3);
    assert_eq!(evaluate("(- low)", &v).unwrap(), 3);
    assert_eq!(evaluate("(* 84 (- x 2))", &v).unwrap(), 420);
    assert_eq!(evaluate("(ite flag x low)", &v).unwrap(), 7);
    assert_eq!(evaluate("(ite (not flag) x low)", &v).unwrap(), -3);
    assert_eq!(evaluate("(and flag (>= x 7) (< low 0))", &v).unwrap(), 1);
    assert_eq!(evaluate("(=> flag (> x 7))", &v).unwrap(), 0);
}

#[test]
fn lesser_and_greater_in_both_orders() {
    let v = values();
    assert_eq!(evaluate("(ite (<= x low) x low)", &v).unwrap(), -3);
    assert_eq!(evaluate("(ite (<= low x) low x)", &v).unwrap(), -3);
    assert_eq!(evaluate("(ite (>= x low) x low)", &v).unwrap(), 7);
    assert_eq!(evaluate("(ite (>= low x) low x)", &v).unwrap(), 7);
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

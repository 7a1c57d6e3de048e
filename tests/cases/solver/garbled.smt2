(set-logic ALL)
(declare-const x Int)
(assert (>= x

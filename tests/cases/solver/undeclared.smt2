(set-logic ALL)
(assert (>= x 3))
(check-sat)

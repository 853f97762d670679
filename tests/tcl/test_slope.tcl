# Straight-line fit tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib corebench.tcl]

# a known line, in both orders
harness::near "slope of a rising line" [corebench::slope {{0.0 1.0} {1.0 3.0} {2.0 5.0}}] 2.0 1e-12
harness::near "slope in reverse order" [corebench::slope {{2.0 5.0} {1.0 3.0} {0.0 1.0}}] 2.0 1e-12
harness::near "slope of a falling line" [corebench::slope {{-1.0 0.5} {1.0 -0.5}}] -0.5 1e-12

# least squares through scattered points
harness::near "slope through scatter" [corebench::slope {{0.0 0.0} {1.0 1.0} {2.0 1.0} {3.0 3.0}}] 0.9 1e-12

# no slope without two distinct abscissae
harness::near "slope of one point" [corebench::slope {{1.0 2.0}}] 0.0 0
harness::near "slope of a vertical set" [corebench::slope {{1.0 2.0} {1.0 3.0}}] 0.0 0

harness::finish

# A read address at its 5.0 ns budget reaches the latches as they open at the falling edge, so
# the delay that their hold at the rising edge needs makes them borrow. The stock repair will not
# delay a path past that point and leaves the hold unmet, so hold is repaired again here with
# borrowing allowed. The routed timing still checks the borrowed time and the paths after it.
repair_timing -hold -allow_setup_violations -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
check_placement -verbose

# The stock repair inserts at most a fifth of the design's instance count in hold buffers,
# two here, which leaves the pins' hold open against the clock tree's insertion delay.
# Repair hold again without that limit, then legalise.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -max_buffer_percent 100 -verbose
detailed_placement
check_placement -verbose

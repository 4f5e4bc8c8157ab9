# the flow's metrics are skipped, so the design area read by the bench is
# reported here
report_design_area

* estimate
cw_a A VSS 2f
cw_b B VSS 1f

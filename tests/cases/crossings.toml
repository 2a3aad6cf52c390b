kind = "models"

[[corner]]
name = "slow"

[[spec]]
name = "headroom"
figure = "mult_dc.margin_min_mv"
min = 50
unit = "mV"
about = "least margin"

[[spec]]
name = "delay"
figure = "comp_delay.delay_rise_ns"
max = 4
unit = "ns"

[[spec]]
name = "swing"
figure = "osc.tri_pp_v"
min = 0.27
max = 0.33
unit = "V"
at = {vset = [0.02, 0.3]}

[[spec]]
name = "cap"
figure = "integ_cap.c_pf"
unit = "pF"
stretch = true
corners = ["fast"]

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -20

[[spec]]
name = "range_short"
figure = "line.shortest_ns"
max = 5.0
unit = "ns"
at = {temp = [-20, 85]}
about = "shortest path, band 0"

[[spec]]
name = "random_jitter"
figure = "rj.rms_ps"
max = 10.0
unit = "ps rms"
about = "random jitter at 100 MHz, an estimate"

[[spec]]
name = "phase_error_slow"
figure = "loop.spe_ps"
min = -50.0
max = 50.0
unit = "ps"
stretch = true
corners = ["ss"]
about = "static phase error at ss"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks of the logic bench"

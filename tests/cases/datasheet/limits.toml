# Limits of the datasheet generator's test: known figures at three corners,
# a row at one corner, a row at tt alone and a row whose bench is not built.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = { ring_wire = 1 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { ring_wire = 1 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { ring_wire = 1 }

[[spec]]
name = "restart"
figure = "loop.restart_error_ps"
max = 30
unit = "ps"
about = "largest restart error"

[[spec]]
name = "start"
figure = "loop.start_error_ps"
min = 40
unit = "ps"
about = "start error"

[[spec]]
name = "overlap"
figure = "ring.fine_over_coarse"
min = 1.2
unit = "ratio"
about = "fine range over the largest coarse step"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 4.0
unit = "ps rms"
about = "integrated jitter, an estimate"
corners = ["ss"]
reason = "the specification names the slow corner"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
about = "supply power"
corners = ["tt"]
reason = "the specification names the typical corner"

[[spec]]
name = "routing"
figure = "flow.route_violations"
max = 0
unit = "violations"
about = "violations after routing"
corners = ["tt"]
reason = "the flow runs once"

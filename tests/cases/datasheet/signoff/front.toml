include = "signoff/front.limits.toml"

[library]
cells = ["malor_tia_pair", "malor_buffer"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "malor_tia_pair"
layout = "build/layout/malor_tia_pair.mag"

[[spec]]
name = "headroom"
figure = "op.margin_v"
min = 0.15
unit = "V"
about = "current source margin: the text after the colon is an explanation"

[[spec]]
name = "headroom_samples"
figure = "offset.margin_v"
min = 0.15
unit = "V"
samples = 3
corners = ["tt", "slow"]
about = "current source margin on every mismatch sample"

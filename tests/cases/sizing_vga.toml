include = "signoff/quadgen.limits.toml"

[[cell]]
name = "rccr"
layout = "build/gds/rccr.gds"
schematic = "build/xschem/rccr.spice"
parasitics = "rc"

[[cell]]
name = "vga"
layout = ""
schematic = "build/xschem/vga.spice"

[[bench]]
name = "rccr"
deck = "build/benches/rccr_tb.spice"
cell = "rccr"

[[bench]]
name = "vga"
deck = "build/benches/vga_tb.spice"
cell = "vga"

[[spec]]
name = "rccr_f0"
figure = "rccr.rccr_f0_ghz"
unit = "GHz"
stretch = true

[[spec]]
name = "vga_gain"
figure = "vga.gain_db"
unit = "dB"
stretch = true

[[spec]]
name = "vga_ratio_slope"
figure = "vga.ratio_slope_db_mv"
unit = "dB/mV"
stretch = true

[[spec]]
name = "vga_vce_max"
figure = "vga.vce_max_v"
max = 1.5
unit = "V"

[[spec]]
name = "vga_phase_error"
figure = "vga.phase_error_deg"
unit = "deg"
stretch = true

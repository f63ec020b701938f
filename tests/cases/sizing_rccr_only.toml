# Sizing test input: the quadgen configuration before the VGA rows, so the RC-CR cases stand alone
include = "signoff/quadgen.limits.toml"

[[cell]]
name = "rccr"
layout = "build/gds/rccr.gds"
schematic = "build/xschem/rccr.spice"
parasitics = "rc"

[[cell]]
name = "quadgen"
layout = ""

[[bench]]
name = "rccr"
deck = "build/benches/rccr_tb.spice"
cell = "rccr"

[[spec]]
name = "rccr_f0"
figure = "rccr.rccr_f0_ghz"
unit = "GHz"
stretch = true
about = "Frequency where the I and Q differential amplitudes are equal"
reason = "the network is passive and has no supply, so vdd does not reach it"

[[spec]]
name = "rccr_phase_error"
figure = "rccr.rccr_phase_error_deg"
max = 0.5
unit = "deg"
about = "Departure of the network's I/Q phase difference from 90 degrees, Q leading, worst of 1, 2 and 3 GHz"
reason = "the network is passive and has no supply, so vdd does not reach it"

[[spec]]
name = "rccr_phase_error_mc"
figure = "rccr.rccr_phase_error_deg"
max = 0.5
unit = "deg"
samples = 40

[[fault]]
name = "cmim_spacing"
patch = "tests/faults/cmim_spacing.patch"
build = "make build/gds/rccr.gds"
fails = "drc"

[[fault]]
name = "halved_rc_resistor"
patch = "tests/faults/halved_rc_resistor.patch"
build = "make build/gds/rccr.gds build/xschem/rccr.spice"
fails = "spec:rccr_phase_error"

# The specification table with a unit letter after c_rest, for the reader's tests
# OSSA capacitance-to-voltage converter: specification table
# Every binding row holds at the three corners, on the extracted netlist.

kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
# Supply 1.2 V +/- 10 %, junction temperature -40 to 85 C.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {vref = 0.6, fclk = 1e6, ci_nom = 150e-15, c_rest = 905e-15f, c_pad = 534e-15, c_esd_vdd = 954e-15, c_esd_vss = 726e-15, dc_full = 40e-15, cp_low = 0.5e-12, cp_high = 4e-12, steps = 8}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
params = {vref = 0.6, fclk = 1e6, ci_nom = 150e-15, c_rest = 905e-15f, c_pad = 534e-15, c_esd_vdd = 954e-15, c_esd_vss = 726e-15, dc_full = 40e-15, cp_low = 0.5e-12, cp_high = 4e-12, steps = 8}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
params = {vref = 0.6, fclk = 1e6, ci_nom = 150e-15, c_rest = 905e-15f, c_pad = 534e-15, c_esd_vdd = 954e-15, c_esd_vss = 726e-15, dc_full = 40e-15, cp_low = 0.5e-12, cp_high = 4e-12, steps = 8}

# BINDING ROWS
[[spec]]
name = "gain_error"
figure = "transfer.gain_error_pct"
max = 2.0
unit = "%"
about = "magnitude of 1 - Vout/Videal at the 8th held output after dC steps from 0 to +40 fF and from 0 to -40 fF, Videal = 2 dC VR / Ci with Ci the integration capacitance that the kit's MIM model gives at the corner"

[[spec]]
name = "predicted_error"
figure = "transfer.predicted_ratio"
min = 0.6667
max = 1.5
about = "settled gain error predicted by the sizing tool at the corner, divided by the settled gain error that ngspice gives"

[[spec]]
name = "parasitic_rejection"
figure = "pcrr.parasitic_shift_pct"
max = 1.0
unit = "%"
about = "output change when the lumped pad and ESD capacitance at each input steps from 0.5 pF to 4 pF, dC = +40 fF, as a share of the reading at 0.5 pF"

[[spec]]
name = "wake_time"
figure = "transfer.wake_us"
max = 15.0
unit = "us"
about = "from power-down release to the last entry of the held output into a 1 % band around the settled output, dC = +40 fF"

[[spec]]
name = "active_current"
figure = "transfer.active_ua"
max = 120.0
unit = "uA"
about = "mean current drawn from VDD and VREF over 10 clock periods of steady operation, clock generator, bias and references included"

[[spec]]
name = "power_down_current"
figure = "standby.pd_ua"
max = 0.5
unit = "uA"
about = "current drawn from VDD and VREF with power-down asserted and the 1 MHz clock still running"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -25.0
max = 25.0
unit = "mV"
samples = 40
statistic = "3sigma"
corners = ["tt", "slow_cold", "fast_hot"]
about = "differential output at dC = 0 after settling, mean plus and minus 3 sigma over 40 mismatch samples"

[[spec]]
name = "model_match"
figure = "model.model_error_pct"
max = 1.0
unit = "%"
about = "settled output of the compiled Verilog-A model against the extracted block at dC = -40, +10 and +40 fF, worst of the three"

# STRETCH ROWS
[[spec]]
name = "noise"
figure = "noise.noise_af"
max = 100.0
unit = "aF"
stretch = true
corners = ["tt"]
reason = "the noise row is stated without corners, and the transient noise bench is the longest run of the table"
about = "input-referred rms capacitance noise in a 100 Hz band, kT/C modelled by trnoise sources sized from .noise"

[[spec]]
name = "area"
figure = "ossa.area_um2"
max = 40000.0
unit = "um2"
stretch = true
about = "area of the whole laid-out block"

[[spec]]
name = "fast_convergence"
figure = "transfer.steps_to_90pct"
max = 3.0
stretch = true
about = "held outputs after a dC step until the output first reaches 90 % of its settled value"

# Behavioural cases of the dc bench
# Each case sets the .param values of behavioural_block.spice that differ from the test's defaults
# (unit 80 nA, base 100.875, no extra steps, no line, leg ratios 1.02, 0.97 and 1, iq 20 uA, dx 0.6 V,
# every os at 50 mV). code is the code the stated search must keep.

[[case]]
name = "found_code_kept"
code = 24

[[case]]
name = "upper_neighbour_kept"
unit = 0.0801e-6
base = 100.0
code = 25

# A step down at code 32 leaves the found code below a lower neighbour that is nearer.
[[case]]
name = "lower_neighbour_kept"
unit = 0.16e-6
base = 31.46875
kink1_code = 32
kink1_size = -1.875
code = 31

# Code 0 already sinks 10.16 uA.
[[case]]
name = "error_past_max"
unit = 0.0801e-6
base = 126.84
code = 0
past = "trim_error"
side = "max"

# Code 63 sinks only 9.84 uA.
[[case]]
name = "error_past_min"
base = 60.0
code = 63
past = "trim_error"
side = "min"

[[case]]
name = "step_past_max_low_code"
unit = 0.04e-6
base = 200.0
kink1_code = 10
kink1_size = 1.1
kink2_code = 50
kink2_size = 0.6
code = 49
past = "trim_lsb"
side = "max"

[[case]]
name = "step_past_max_high_code"
unit = 0.04e-6
base = 200.0
kink1_code = 10
kink1_size = 0.6
kink2_code = 50
kink2_size = 1.52
code = 49
past = "trim_lsb"
side = "max"

[[case]]
name = "step_down_past_max"
unit = 0.04e-6
base = 200.0
kink1_code = 32
kink1_size = -3.35
code = 53
past = "trim_lsb"
side = "max"

[[case]]
name = "line_past_max"
line = 0.051
code = 24
past = "line_sensitivity"
side = "max"

[[case]]
name = "line_past_min"
line = -0.051
code = 24
past = "line_sensitivity"
side = "min"

[[case]]
name = "quiescent_past_max"
iq = 25.1e-6
code = 24
past = "quiescent_current"
side = "max"

[[case]]
name = "lowest_headroom_first_leg"
os0 = 0.1
code = 24
lowest_leg = 0

[[case]]
name = "lowest_headroom_last_leg"
os3 = 0.1
code = 24
lowest_leg = 3

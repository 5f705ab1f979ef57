# Broken copy of the KIRPA specification: targets.output_cap_ratio_max with a unit

# Every value carries its unit. kirpa.spec reads this file once and
# stops with the key's name on a missing key, a wrong unit or a garbled value.

[supply]
vdd = "1.80 V"

# Corners. CI runs tt and ss; ff is built by its own make target.
[corners.tt]
process = "tt"
vdd = "1.80 V"
temp = "25 C"
ci = true

[corners.ss]
process = "ss"
vdd = "1.60 V"
temp = "100 C"
ci = true

[corners.ff]
process = "ff"
vdd = "1.95 V"
temp = "-40 C"
ci = false

[devices]
length = "0.15 um"
width_min = "0.42 um"
width_max = "3.0 um"

# Slice floorplan
[slice]
pitch = "7.82 um"
met2_pitch = "0.46 um"
met1_pitch = "0.34 um"
met2_pitches = 17
met1_pitches = 23
width_step = "0.46 um"
vss_rail_width = "0.48 um"
vdd_rail_width = "0.48 um"
nwell_inset_min = "0.64 um"
implant_inset_min = "0.19 um"
clk_track = 1

nfet_width_max = "1.19 um"
pfet_width_max = "0.63 um"
ripple_true_track = 6
ripple_false_track = 5

[slice.handoff]
A = "5.27 um"
A_N = "2.55 um"
B = "2.89 um"
B_N = "4.93 um"
CI = "2.21 um"
CI_N = "5.61 um"

# Energy and timing benches
[bench]
cycle = "4 ns"
mismatch_cycle = "8 ns"
mismatch_ripple = 3
load = "5 fF"
max_step = "5 ps"
ramp = "50 ps"
warmup_cycles = 2
sample_before = "100 ps"
output_high = "80 %"
output_low = "20 %"
workers = 3

# Input edges after the CLK edges, per corner
[bench.offsets.tt]
rise = "150 ps"
fall = "150 ps"
falls = ["0 ps", "450 ps", "900 ps"]

[bench.offsets.ss]
rise = "250 ps"
fall = "250 ps"
falls = ["0 ps", "650 ps", "1300 ps"]

[bench.offsets.ff]
rise = "100 ps"
fall = "100 ps"
falls = ["0 ps", "300 ps", "600 ps"]

[targets]
energy_spread_max = "2.0 %"
energy_deviation_max = "1.0 %"
output_cap_ratio_max = "1.05 x"
input_cap_ratio_max = "1.05"
energy_max_two_pairs = "150 fJ"
energy_max_three_pairs = "250 fJ"
absolute_spread_max_two_pairs = "3 fJ"
absolute_spread_max_three_pairs = "5 fJ"
numpy_agreement_max = "0.1 %"
cross_coupling_max = "0.1 fF"

# Characterisation grid: input slew (20 to 80 %) by output load. CI
# re-measures only ci_points, as [slew index, load index] from 0, and
# takes every other entry from the committed tables.
[characterise]
slews = ["10 ps", "20 ps", "50 ps", "100 ps", "200 ps", "400 ps", "800 ps"]
loads = ["0.5 fF", "1 fF", "2 fF", "5 fF", "10 fF", "20 fF", "40 fF"]
ci_points = [[0, 0], [0, 6], [6, 0], [6, 6], [3, 3]]
delay_threshold = "50 %"
slew_lower = "20 %"
slew_upper = "80 %"
start = "0.5 ns"
settle = "3 ns"
settled_within = "10 %"
leakage_time = "20 us"
workers = 2

[sizing]
seed = 1
population = 20
generations = 9
workers = 2
width_grid = "0.01 um"
penalty_weight = 10

# Cases of the logic bench

seed = 4817

# One step's V1 change a frame on channels A to D: k3 x 1 mV (Architecture, Calibration)
step_uv = [31.25, 58.75, 153.75, 270.0]

# Comparator decision noise referred to V1, rms, for the cases that ask for it
noise_uv = 25.0

# Sigmas of decision noise, referred to steps, within which either neighbour code is right
noise_band_sigmas = 4.0

# Seeded residual sets, two channels of each sign in every set
[[group]]
name = "spread"
count = 12
range = [0.0, 15.5]

[[group]]
name = "past the range"
count = 3
range = [15.5, 24.0]

[[group]]
name = "noise"
count = 6
range = [0.0, 15.5]
noise = true

# Residuals drawn within the noise band of a random code boundary
[[group]]
name = "noise at a boundary"
count = 5
boundary = true
noise = true

# Search, then a load of seeded codes in normal operation
[[group]]
name = "load"
count = 2
range = [0.0, 15.5]
load = true

# Codes loaded at the reset release with the search skipped
[[group]]
name = "skip"
count = 3
skip = true

# Listed residual sets, in steps
[[case]]
name = "range edges"
residuals = [15.4, -15.6, 15.5, -15.5]

[[case]]
name = "far past the range"
residuals = [-40.0, 31.0, -16.0, 16.0]

# Exactly on a boundary both codes leave half a step
[[case]]
name = "on a boundary"
residuals = [0.0, 1.0, -8.0, 15.0]

[[case]]
name = "on a boundary"
residuals = [-4.0, 12.0, -1.0, 7.0]

[[case]]
name = "beside a boundary"
residuals = [2.001, -2.001, 9.999, -9.999]

[[case]]
name = "beside a boundary"
residuals = [0.001, -0.001, 14.999, -14.999]

[[case]]
name = "beside a boundary"
residuals = [-7.999, 8.001, -0.999, 1.001]

[[case]]
name = "skip"
skip = true
codes = [63, 0, 21, 42]

# ------------------------------------------------------------------------------
# bins.toml : reduced model bins for the netlister tests
# ------------------------------------------------------------------------------

# A reduced set of bins in um, written for these tests. It gives nfet_01v8 a
# narrow bin at L 0.25 um, which the kit does not have, so that a refused
# narrow finger shows the choice of the special model and not a width gap.

[[bin]]
model = "sky130_fd_pr__nfet_01v8"
w_min = 0.360
w_max = 0.390
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__nfet_01v8"
w_min = 0.390
w_max = 0.420
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__nfet_01v8"
w_min = 0.420
w_max = 0.520
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__nfet_01v8"
w_min = 0.520
w_max = 0.540
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__nfet_01v8"
w_min = 0.360
w_max = 0.390
l_min = 0.250
l_max = 0.500
stops = []

[[bin]]
model = "sky130_fd_pr__nfet_01v8"
w_min = 0.390
w_max = 0.420
l_min = 0.250
l_max = 0.500
stops = []

[[bin]]
model = "sky130_fd_pr__special_nfet_01v8"
w_min = 0.360
w_max = 0.390
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__special_nfet_01v8"
w_min = 0.390
w_max = 0.420
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__pfet_01v8_hvt"
w_min = 0.820
w_max = 0.840
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__pfet_01v8_hvt"
w_min = 0.840
w_max = 0.860
l_min = 0.150
l_max = 0.180
stops = []

[[bin]]
model = "sky130_fd_pr__pfet_01v8_hvt"
w_min = 0.980
w_max = 1.000
l_min = 0.180
l_max = 0.250
stops = []

[[bin]]
model = "sky130_fd_pr__pfet_01v8_hvt"
w_min = 1.000
w_max = 1.020
l_min = 0.180
l_max = 0.250
stops = []

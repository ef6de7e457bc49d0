# Stand-in for the SKY130 resistor network, in the sizing table's format, until the sizing writes its own
kit = "sky130"
h = 0.75

[unit.xhigh]
kind = "res_xhigh_po"
device = "sky130_fd_pr__res_xhigh_po_2p85"
w = 2.85
l = 30.0
tc = "negative"

[unit.high]
kind = "res_high_po"
device = "sky130_fd_pr__res_high_po_0p69"
w = 0.69
l = 20.0
tc = "positive"

[unit.high_series]
kind = "res_high_po"
device = "sky130_fd_pr__res_high_po_1p41"
w = 1.41
l = 20.0
tc = "positive"

[string]
T = [[{unit = "xhigh", count = 6}, {unit = "high", count = 30}], [{unit = "high_series", count = 30}]]
R = [[{unit = "xhigh", count = 8}, {unit = "high", count = 40}], [{unit = "high_series", count = 40}]]

[array]
rows = 3
dummy = "high_series"

# Stand-in for the SG13G2 resistor network, in the sizing table's format, until the sizing writes its own
kit = "sg13g2"
h = 0.75

[unit.rhigh]
kind = "rhigh"
device = "rhigh"
w = 3.0
l = 12.3
tc = "negative"

[unit.rppd]
kind = "rppd"
device = "rppd"
w = 1.2
l = 19.2
tc = "positive"

[unit.rppd_series]
kind = "rppd"
device = "rppd"
w = 1.2
l = 19.2
tc = "positive"

[string]
T = [[{unit = "rhigh", count = 3}, {unit = "rppd", count = 6}], [{unit = "rppd_series", count = 54}]]
R = [[{unit = "rhigh", count = 4}, {unit = "rppd", count = 8}], [{unit = "rppd_series", count = 72}]]

[array]
rows = 3
dummy = "rppd_series"

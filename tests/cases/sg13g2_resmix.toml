# Stand-in for the SG13G2 resistor mix, in the sizing table's format, until the sizing writes its own
kit = "sg13g2"
h = 0.75

[unit.rhigh]
kind = "rhigh"
device = "rhigh"
w = 1.0
l = 20.0
tc = "negative"

[unit.rppd]
kind = "rppd"
device = "rppd"
w = 2.0
l = 10.0
tc = "positive"

[count]
r_rhigh = 8
r_rppd = 72
t_rhigh = 6
t_rppd = 54

[array]
rows = 3
dummy = "rppd"

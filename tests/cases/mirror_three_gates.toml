# Test input: the mirror table with three gates a unit, so the generator tests keep fixed counts
kit = "sky130"

[device]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 8.0
l = 20.0
stack = 3

[mirror]
copies = 2
dummies = 1
cascode = false

[outputs]
P = 1
A = 1
B = 1
T = 1
C = 2

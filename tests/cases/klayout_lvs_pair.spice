** Two rppd units in series, in the form xschem writes for the IHP symbols
.subckt lvs_pair A B VSS
*.PININFO A:B B:B VSS:B
XR1 A M VSS rppd w=1e-6 l=10e-6 m=1 b=0
XR2 M B VSS rppd w=1e-6 l=10e-6 m=1 b=0
.ends

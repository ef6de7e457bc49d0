** The pair as one unit of twice the length
.subckt lvs_pair A B VSS
*.PININFO A:B B:B VSS:B
XR1 A B VSS rppd w=1e-6 l=20e-6 m=1 b=0
.ends

* two rppd units in series; the second's far end is named by the schematic (MID)
.subckt top A B MID VSS
X0 A net_2_n1 VSS rppd l=18u w=2u
X1 net_2_n1 MID VSS rppd l=18u w=2u
X2 MID B VSS VSS npn13g2 nx=1
X3 VSS VSS VSS VSS npn13g2 nx=1
Cw0 net_1_n1 B 1e-15
Cw1 net_3_n1 net_1_n1 2e-15
Cw2 A B 3e-15
Cw3 net_1_n1 A 1e-15
Rfloat0 net_1_n1 0 1e15
Rfloat1 net_3_n1 0 1e15
.ends top

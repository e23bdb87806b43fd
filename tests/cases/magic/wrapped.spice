* a Magic netlist whose long instance lines are wrapped with '+' continuation lines
.subckt top VDD VSS a b
X7 VSS VDD VSS VDD net_with_a_long_name/X net_with_another_long_name/Y
+ net_three/Q flopmux__cfglat_1
X2 VSS VDD VSS VDD a b flopmux__inv_1
C1 b a 0.1f
.ends

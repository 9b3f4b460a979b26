* capacitor cards in the form that signoff's extraction writes, for tests/test_wiring.py
.subckt cell A B VDD VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
Cw0 A VDD 2e-15
Cw1 A VSS 1.5f
Cw2 a b 0.25e-15
Cw3 A net_1 0.5e-15
Cw4 B VDD 1e-15
Cw5 A b 0.75e-15
.ends

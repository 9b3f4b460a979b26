* a capacitor card whose value is no number, for tests/test_wiring.py
.subckt cell A VDD VSS
Cw0 A VDD 2e-15
Cw1 A VSS two
.ends

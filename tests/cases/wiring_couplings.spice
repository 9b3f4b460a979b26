* couplings of A to four other nets, written smallest first, for tests/test_wiring.py
* B is split over two cards whose sum of 0.6 fF passes NET_1 while each card alone does not.
.subckt cell A B C D VDD VSS
Cw0 A D 0.1f
Cw1 A B 0.3f
Cw2 A net_1 0.5f
Cw3 A C 2f
Cw4 A VDD 1f
Cw5 b a 0.3e-15
Cw6 A VSS 3f
.ends

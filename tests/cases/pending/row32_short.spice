* cards in the form of an rc extraction of retab_row32, TRACK at 89% to VSS, for tests/test_pending.py
.subckt retab_row32 TRACK D1 D2_31 D32 VDD VSS
X1 D1 TRACK VDD VDD sg13_hv_pmos w=2u l=10u ng=1
X32 D32 TRACK__1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1
Rw0 TRACK TRACK__1 95.2
Rw1 VSS VSS__1 12.4
Cw0 TRACK VSS 5.0e-15
Cw1 TRACK__1 VSS__1 3.9e-15
Cw2 TRACK D2_31 0.8e-15
Cw3 TRACK__1 VDD 0.3e-15
Cw4 D1 VSS 2.0e-15
.ends

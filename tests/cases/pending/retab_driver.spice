* port line of retab_driver for the symbol case of tests/test_pending.py
.subckt retab_driver IN IBIAS
+ TRACK VDD VSS
Rload TRACK VSS 1meg
.ends retab_driver

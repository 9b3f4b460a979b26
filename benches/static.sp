retab_buffer static bench: supply current, and the output with the input at VDD

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_buffer.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param below=0.45
.param iptat=50n

* The operating point of the buffer does not converge at every corner without
* a shunt on each node. 1e11 ohm carries at most 33 pA, against 25 nA in the
* smallest bias branch.
.option rshunt=1e11

* The bias current is drawn from VDD, so that the supply current counts it.
Vdd VDD 0 {vdd}
Vin VSYN 0 {vdd - below}
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 0
Xdut VSYN BUF BUF IN IPTAT VDD 0 retab_buffer

* synapse 1 on the output, a kit M_in with its drain held at mid-supply
Xsynapse SYNAPSE BUF VDD VDD sg13_hv_pmos w=20u l=1u ng=4
Vsynapse SYNAPSE 0 {vdd / 2}

.control
* The shunt of 1e11 ohm on SYNAPSE takes a share of the synapse current, which
* is added back.
* IN low with the static input of the noise bench, as row 5 counts the buffer
op
let synapse = i(Vsynapse) + v(SYNAPSE) / 1e11
let supply_ua = (-i(Vdd) - synapse) * 1e6
print supply_ua

* IN high, with the boost on
let high = v(VDD)
set high = $&high
alter Vlogic dc=$high
op
let synapse = i(Vsynapse) + v(SYNAPSE) / 1e11
let boost_supply_ua = (-i(Vdd) - synapse) * 1e6
print boost_supply_ua

* IN low with the input at VDD, as between spikes; the synapse current is not subtracted
alter Vlogic dc=0
alter Vin dc=$high
op
let synapse = i(Vsynapse) + v(SYNAPSE) / 1e11
let idle_supply_ua = (-i(Vdd) - synapse) * 1e6
let idle_drop_mv = (v(VDD) - v(BUF)) * 1e3
let synapse_idle_na = synapse * 1e9
print idle_supply_ua idle_drop_mv synapse_idle_na
.endc

.end

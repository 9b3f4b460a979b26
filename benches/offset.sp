retab_buffer offset bench: input offset in unity gain at a static input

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

Vdd VDD 0 {vdd}
Vin VSYN 0 {vdd - below}
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 0
Xdut VSYN BUF BUF IN IPTAT VDD 0 retab_buffer

.control
op

* printed once per run, since the offset row reads one value from each sample
let offset_mv = (v(BUF) - v(VSYN)) * 1e3
print offset_mv
.endc

.end

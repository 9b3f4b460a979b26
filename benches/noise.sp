retab_buffer noise bench: input-referred noise in unity gain at a static input

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_buffer.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param below=0.45
.param iptat=50n
.param track=1.05p

* The operating point of the buffer does not converge at every corner without
* a shunt on each node. 1e11 ohm carries at most 33 pA, against 25 nA in the
* smallest bias branch.
.option rshunt=1e11

* supply, static input and the PTAT bias that retab_bias will give
Vdd VDD 0 {vdd}
Vin VSYN 0 dc {vdd - below} ac 1
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 0

* unity gain into the track
Xdut VSYN BUF BUF IN IPTAT VDD 0 retab_buffer
Ctrack BUF 0 {track}

.control
noise v(BUF) Vin dec 20 1k 1Meg
let input_noise_uvrms = inoise_total * 1e6
print input_noise_uvrms
.endc

.end

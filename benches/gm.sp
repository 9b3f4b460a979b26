retab_buffer gm bench: input transconductance over the range of the gm control

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_buffer.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param vsyn=2.85
.param iptat=50n
.param track=1.05p

* The operating point of the buffer does not converge at every corner without
* a shunt on each node. 1e11 ohm carries at most 33 pA, against 25 nA in the
* smallest bias branch.
.option rshunt=1e11

* The loop is closed for DC through an ideal inductor and opened for AC by an
* ideal capacitor on FB, so that VSYN sees the open-loop gain. At 100 kHz the
* gain is Gm / (2 pi f Cc), and its change over the range is that of Gm.
Vdd VDD 0 {vdd}
Vin VSYN 0 dc {vsyn} ac 1
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 0
Xdut VSYN FB BUF IN IPTAT VDD 0 retab_buffer
Lloop BUF FB 1e9
Cloop FB 0 1
Ctrack BUF 0 {track}

.control
* VSYN from VDD - 0.8 V to VDD - 0.2 V in 0.1 V steps
let gains = vector(7)
let index = 0
while index < 7
  let level = 3.3 - 0.8 + 0.1 * index
  alterparam vsyn = $&level
  reset
  ac lin 1 100k 100k
  let gains[index] = vm(BUF)
  let index = index + 1
end
let gain_most = vecmax(gains)
let gain_least = vecmin(gains)
let gm_change_pct = (gain_most / gain_least - 1) * 100
print gain_most gain_least gm_change_pct
.endc

.end

retab_buffer gm bench: input transconductance over the range of the gm control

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

* The loop is closed for DC through an ideal inductor and opened for AC by an
* ideal capacitor on FB, so that VSYN sees the open-loop gain. At 100 kHz the
* gain is Gm / (2 pi f Cc), and its change over the range is that of Gm.
Vdd VDD 0 {vdd}
Vin VSYN 0 dc {vdd - below} ac 1
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 0
Xdut VSYN FB BUF IN IPTAT VDD 0 retab_buffer
Lloop BUF FB 1e9
Cloop FB 0 1
Ctrack BUF 0 {track}

.control
* VSYN from 0.8 V to 0.2 V below VDD in 0.1 V steps, with the level of each
* step read back from its source
let gains = vector(7)
let levels = vector(7)
let index = 0
while index < 7
  let distance = 0.8 - 0.1 * index
  alterparam below = $&distance
  reset
  ac lin 1 100k 100k
  let levels[index] = @Vin[dc]
  let gains[index] = vm(BUF)
  let index = index + 1
end
let gain_most = vecmax(gains)
let gain_least = vecmin(gains)
let gm_change_pct = (gain_most / gain_least - 1) * 100
print gain_most gain_least gm_change_pct
let vsyn_lowest = vecmin(levels)
let vsyn_highest = vecmax(levels)
print vsyn_lowest vsyn_highest
.endc

.end

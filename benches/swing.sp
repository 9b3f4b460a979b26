retab_buffer swing bench: distances from the rails at which the output leaves the input

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_buffer.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param iptat=50n
.param track=1.05p

* The operating point of the buffer does not converge at every corner without
* a shunt on each node. 1e11 ohm carries at most 33 pA, against 25 nA in the
* smallest bias branch.
.option rshunt=1e11

Vdd VDD 0 {vdd}
Vin VSYN 0 {vdd}
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 0

* unity gain into the track
Xdut VSYN BUF BUF IN IPTAT VDD 0 retab_buffer
Ctrack BUF 0 {track}

.control
let top = @Vdd[dc]
dc Vin 0 $&top 5m

* points where BUF leaves VSYN by more than 10 mV, on each side of VDD / 2
let vsyn = v(VSYN)
let middle = top / 2
let missed = abs(v(BUF) - vsyn) gt 10m
let low_missed = missed * (vsyn lt middle)
let high_missed = missed * (vsyn gt middle)

* The headroom of a side is the largest distance from its rail of a point
* that misses. A side on which no point misses gives 0, which then means that
* the error stays within 10 mV up to that rail.
* Each headroom is rounded to 0.1 mV, since the sweep's last point lies at VDD
* only within the rounding of its 5 mV steps.
let low_headroom_v = floor(vecmax(low_missed * vsyn) * 1e4 + 0.5) / 1e4
let high_headroom_v = floor(vecmax(high_missed * (top - vsyn)) * 1e4 + 0.5) / 1e4
print low_headroom_v high_headroom_v
.endc

.end

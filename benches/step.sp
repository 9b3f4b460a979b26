retab_buffer step bench: settling from the idle state after a 0.7 V fall of the input with the pulse-time setting

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_buffer.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param iptat=50n
.param drop=0.7
.param start=50n
.param light=0.1p

* The operating point of the buffer does not converge at every corner without
* a shunt on each node. 1e11 ohm carries at most 33 pA, against 25 nA in the
* smallest bias branch.
.option rshunt=1e11

* The row judges a fraction of a millivolt on a node near VDD, finer than the
* default reltol of 1e-3 resolves, so reltol is tightened to 1e-4.
.option reltol=1e-4

* idle until the step, then IN high and VSYN down by the drop in 20 ns
Vdd VDD 0 {vdd}
Vin VSYN 0 PWL(0 {vdd} {start} {vdd} {start + 20n} {vdd - drop})
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 PWL(0 0 {start} 0 {start + 1n} {vdd})

* unity gain into the light load
Xdut VSYN BUF BUF IN IPTAT VDD 0 retab_buffer
Clight BUF 0 {light}

.control
let start = 50e-9
let stop = start + 1000e-9
tran 0.1n $&stop 0 0.5n

* slew to within 10% of the drop
let top = @Vdd[dc]
meas tran vsyn_final find v(VSYN) at=$&stop
let level = vsyn_final + 0.1 * (top - vsyn_final)
meas tran slew_end when v(BUF)=$&level fall=1 td=$&start
let slew_ns = (slew_end - start) * 1e9

* error 180 ns into the step
let settle = start + 180e-9
meas tran buf_settle find v(BUF) at=$&settle
meas tran vsyn_settle find v(VSYN) at=$&settle
let settling_error_mv = (buf_settle - vsyn_settle) * 1e3

* The time constant and the settling time are taken from BUF's distance to its
* own level at the end of the run, so that a standing offset of BUF against
* VSYN, which settling_error_mv already shows, does not hide them. The last
* falls through 10 mV and 1 mV and the last crossing of 0.5 mV are used, so
* that a ring through those levels is passed over.
meas tran buf_final find v(BUF) at=$&stop
let distance = abs(v(BUF) - buf_final)
meas tran distance_ten when distance=10m fall=last
meas tran distance_one when distance=1m fall=last
let time_constant_ns = (distance_one - distance_ten) / ln(10) * 1e9
meas tran settle_end when distance=0.5m cross=last
let settle_ns = (settle_end - start) * 1e9

print settling_error_mv slew_ns time_constant_ns settle_ns
.endc

.end

retab_buffer hold bench: step of the held VSYN when the hold gate opens and the pulse-time setting ends

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_buffer.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param iptat=50n
.param ipeak=267n
.param rise=100n pw=200n
.param settle=40n
.param leak=10n
.param light=0.1p

* The hold node of retab_presyn holds 0.36 pF, of which the buffer's own input
* brings about 0.19 pF, so the bench adds the rest.
.param cvsyn=0.17p

* The operating point of the buffer does not converge at every corner without
* a shunt on each node. 1e11 ohm carries at most 33 pA, against 25 nA in the
* smallest bias branch.
.option rshunt=1e11

* The row judges a fraction of a millivolt on a node near VDD. On the cell of
* commit 9040e1a at tt_27 the step moved by 0.8 mV with the default reltol of
* 1e-3 and by 0.1 mV with 1e-4 against runs with a finer time step, so reltol
* is set to 1e-5.
.option reltol=1e-5

* supply, bias and a 200 ns pulse on IN
Vdd VDD 0 {vdd}
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 PWL(0 0 {rise} 0 {rise + 1n} {vdd} {rise + pw} {vdd} {rise + pw + 1n} 0)

* decay-start level, V_SG of a kit M_in at the peak current
Xpeak PEAK PEAK VDD VDD sg13_hv_pmos w=20u l=1u ng=4
Ipeak PEAK 0 {ipeak}

* D of the presynapse, settling from VDD to the decay-start level from the
* rising edge on
Bsource SOURCE 0 V = time < rise ? v(VDD) : v(PEAK) + (v(VDD) - v(PEAK)) * exp(-(time - rise) / settle)

* hold gate of retab_presyn, closed while IN is high, and its two half-size
* dummies driven in antiphase
Ehold_gate HOLD_GATE 0 VDD IN 1
Xhold SOURCE HOLD_GATE VSYN VDD sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_dummy_source SOURCE IN SOURCE VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
Xhold_dummy_sync VSYN IN VSYN VDD sg13_hv_pmos w=0.5u l=0.4u ng=1

* hold capacitor and the leak into VSYN
Cvsyn VSYN VDD {cvsyn}
Bleak VDD VSYN I = {leak} * (temper + 273.15) / 300.15

* unity gain into the light load
Xdut VSYN BUF BUF IN IPTAT VDD 0 retab_buffer
Clight BUF 0 {light}

.control
let edge = 300e-9
let stop = edge + 2.05e-6
tran 0.5n $&stop 0 2n

* VSYN just before the edge
let before = edge - 2e-9
meas tran vsyn_before find v(VSYN) at=$&before

* The boost of the buffer ends about 150 ns after the edge and its quiescent
* loop takes a few hundred ns more, so the leak ramp is taken from 1 us to
* 2 us after the edge and extrapolated back to it.
let early = edge + 1e-6
let late = edge + 2e-6
meas tran vsyn_early find v(VSYN) at=$&early
meas tran vsyn_late find v(VSYN) at=$&late
let vsyn_step_mv = (2 * vsyn_early - vsyn_late - vsyn_before) * 1e3
print vsyn_step_mv

* the same from 0.3 us to 0.6 us, for information
let early = edge + 0.3e-6
let late = edge + 0.6e-6
meas tran vsyn_first find v(VSYN) at=$&early
meas tran vsyn_second find v(VSYN) at=$&late
let vsyn_step_early_mv = (2 * vsyn_first - vsyn_second - vsyn_before) * 1e3
print vsyn_step_early_mv
.endc

.end

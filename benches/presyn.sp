retab_presyn bench: charge per spike, tau and hold step with an ideal follower

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_presyn.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=3.3
.param pw=200n
.param first=1u period=10u
.param iref=100n
.param ptat_volts=84m ptat_share=0.05
.param track_release=10n
.param buffer_tail=0.25u fold_drop=0.3

* Gear integration, because the trapezoidal rule rings on the replica's
* gate-drain current while the track ramps, by some 20 nA from step to step.
.option method=gear

* supply, input and reference current
Vdd VDD 0 {vdd}
Vin IN 0 PULSE(0 {vdd} {first} 1n 1n {pw} {period})
Iref VDD IREF {iref}

* leak bias, standing in for the PTAT generator of retab_bias: a voltage
* proportional to absolute temperature across a kit rppd resistor, mirrored
* down into ILEAK by an ideal current-controlled source
Bptat PTAT 0 V = {ptat_volts} * (temper + 273.15) / 300.15
Vptat PTAT PTAT_R 0
Xptat PTAT_R 0 0 rppd w=0.5u l=807u
Fleak ILEAK 0 Vptat {ptat_share}

Xdut IN IREF ILEAK D VSYN VDD 0 retab_presyn

* the buffer's NMOS input device on VSYN, its source following on a 0.25 uA
* tail and its drain on the folding node, beside an ideal follower
Xbuffer_input FOLD VSYN BUFFER_TAIL 0 sg13_hv_nmos w=60u l=5u ng=6
Itail BUFFER_TAIL 0 {buffer_tail}
Vfold FOLD 0 {vdd - fold_drop}
Ebuffer BUF 0 VSYN 0 1

* track switches: pull-up while the pulse is high, series gate after it
Vtrack TRACK_HELD 0 PULSE(0 {vdd} {first} 1n 1n {pw + track_release} {period})
Spull TRACK VDD TRACK_HELD 0 switch_high
Sseries BUF TRACK 0 TRACK_HELD switch_low
.model switch_high sw vt={vdd / 2} vh=0.1 ron=100 roff=1e12
.model switch_low sw vt={-vdd / 2} vh=0.1 ron=100 roff=1e12
Ctrack TRACK 0 1.05p

* synapse 1, a replica of M_in with its drain held at mid-supply
Xsynapse SYNAPSE TRACK VDD VDD sg13_hv_pmos w=20u l=1u ng=4
Vsynapse SYNAPSE 0 {vdd / 2}

.control
let widths = vector(2)
let widths[0] = 200e-9
let widths[1] = 2e-6
let first = 1e-6
let period = 10e-6
let index = 0
while index < 2
  let width = widths[index]
  alterparam pw = $&width
  reset
  tran 0.5n 21u 0 2n
  let fall1 = first + width
  let fall2 = fall1 + period
  let rise2 = first + period
  let rise3 = rise2 + period
  meas tran idle avg i(Vsynapse) from=0.2u to=0.95u
  meas tran supply_idle avg i(Vdd) from=0.2u to=0.95u
  meas tran integral_first integ i(Vsynapse) from=$&fall1 to=$&rise2
  meas tran integral_train integ i(Vsynapse) from=$&fall2 to=$&rise3
  let first_charge = (integral_first - idle * (rise2 - fall1)) * 1e15
  let train_charge = (integral_train - idle * (rise3 - fall2)) * 1e15

  * tau from the slope of ln I, 1 us and 3 us into the decay of the train pulse,
  * each current averaged over 40 ns
  let early_from = fall2 + 0.98e-6
  let early_to = fall2 + 1.02e-6
  let late_from = fall2 + 2.98e-6
  let late_to = fall2 + 3.02e-6
  meas tran current_early avg i(Vsynapse) from=$&early_from to=$&early_to
  meas tran current_late avg i(Vsynapse) from=$&late_from to=$&late_to
  let tau = 2 / ln((current_early - idle) / (current_late - idle))

  * hold step across the falling edge of the train pulse: VSYN just before
  * the edge against the leak ramp extrapolated back to the edge
  let before = fall2 - 2e-9
  let after = fall2 + 30e-9
  let later = fall2 + 80e-9
  meas tran vsyn_before find v(VSYN) at=$&before
  meas tran vsyn_after find v(VSYN) at=$&after
  meas tran vsyn_later find v(VSYN) at=$&later
  let step = (vsyn_after - (vsyn_later - vsyn_after) * 30 / 50 - vsyn_before) * 1e3

  * VSYN at the end of each pulse, where the two widths are compared
  let first_end = fall1 - 2e-9
  meas tran vsyn_first_end find v(VSYN) at=$&first_end
  let train_end = fall2 - 2e-9
  meas tran vsyn_train_end find v(VSYN) at=$&train_end

  if index = 0
    set first_short = $&first_charge
    set train_short = $&train_charge
    set tau_short = $&tau
    set step_short = $&step
    set first_end_short = $&vsyn_first_end
    set train_end_short = $&vsyn_train_end
    set supply_short = $&supply_idle
  else
    set first_long = $&first_charge
    set train_long = $&train_charge
    set tau_long = $&tau
    set step_long = $&step
    set first_end_long = $&vsyn_first_end
    set train_end_long = $&vsyn_train_end
  end
  let index = index + 1
end

* Each figure is printed once per run under its own name, since a row with
* samples reads exactly one value of its figure from each run.
let charge_first_fc = $first_short
let charge_first_long_fc = $first_long
let charge_fc = $train_short
let charge_long_fc = $train_long
print charge_first_fc charge_first_long_fc charge_fc charge_long_fc
let tau_us = $tau_short
let tau_long_us = $tau_long
print tau_us tau_long_us
let vsyn_step_mv = $step_short
let vsyn_step_long_mv = $step_long
print vsyn_step_mv vsyn_step_long_mv
let static_ua = -$supply_short * 1e6
print static_ua

* change between the widths, the worse of the first and the train pulse
let change_first = abs(charge_first_fc - charge_first_long_fc) / charge_first_long_fc * 100
let change_train = abs(charge_fc - charge_long_fc) / charge_long_fc * 100
let charge_change_pct = change_first
if change_train > change_first
  let charge_change_pct = change_train
end
print change_first change_train charge_change_pct

* how far VSYN is from its 2 us level at the end of the 200 ns pulse
let settle_first_mv = ($first_end_short - $first_end_long) * 1e3
let settle_train_mv = ($train_end_short - $train_end_long) * 1e3
print settle_first_mv settle_train_mv
.endc

.end

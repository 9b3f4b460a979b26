retab_buffer loop bench: loop gain by double injection at the output, light and full load

* The models and cells below are for a run by hand. signoff drops them and
* supplies its own, with the corner's parameters.
.include ../views/retab_buffer.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3
.param iptat=50n
.param ipeak=267n
.param light=0.1p
.param rtrack=200 track=1.05p
.param full=0

* The operating point of the buffer does not converge at every corner without
* a shunt on each node. 1e11 ohm carries at most 33 pA, against 25 nA in the
* smallest bias branch.
.option rshunt=1e11

Vdd VDD 0 {vdd}
Bbias IPTAT 0 I = {iptat} * (temper + 273.15) / 300.15
Vlogic IN 0 0

* decay-start level, V_SG of a kit M_in at the peak current, copied onto VSYN
Xpeak PEAK PEAK VDD VDD sg13_hv_pmos w=20u l=1u ng=4
Ipeak PEAK 0 {ipeak}
Evsyn VSYN 0 PEAK 0 1

* Middlebrook probe between the output and the feedback input
Xdut VSYN FB BUF IN IPTAT VDD 0 retab_buffer
Vprobe BUF FB dc 0 ac 1
Iprobe 0 BUF dc 0 ac 0

* The light load is 0.1 pF on BUF, the full load the lumped track. The load
* that a case leaves out is set to zero.
Clight BUF 0 {light * (1 - full)}
Rtrack BUF TRACK {rtrack}
Ctrack TRACK 0 {track * full}

.control
let high = @Vdd[dc]
set high = $&high

* light pulse, full quiescent, light quiescent, full pulse
compose loads values 0 1 0 1
compose pulses values 1 0 0 1
let margins = vector(4)
let unities = vector(4)

let index = 0
while index < 4
  let load = loads[index]
  alterparam full = $&load
  reset
  if pulses[index] = 1
    alter Vlogic dc=$high
  else
    alter Vlogic dc=0
  end

  * voltage injection
  alter @Vprobe[acmag]=1
  alter @Iprobe[acmag]=0
  ac dec 50 10 1G
  set voltage = $curplot
  let voltage_gain = -v(BUF) / v(FB)

  * current injection. The analysis makes a new plot, so the voltage gain is
  * read from the plot of the first by its name.
  alter @Vprobe[acmag]=0
  alter @Iprobe[acmag]=1
  ac dec 50 10 1G
  let current_gain = (1 - i(Vprobe)) / i(Vprobe)
  let loop_gain = ({$voltage}.voltage_gain * current_gain - 1) / ({$voltage}.voltage_gain + current_gain + 2)

  let magnitude = mag(loop_gain)
  let phase = cph(loop_gain) * 180 / pi
  meas ac unity when magnitude=1 fall=1
  meas ac crossing_phase find phase when magnitude=1 fall=1
  let margins[index] = 180 + crossing_phase
  let unities[index] = unity / 1e6
  let index = index + 1
end

let phase_margin_light_deg = margins[0]
let unity_gain_light_mhz = unities[0]
let phase_margin_full_deg = margins[1]
let unity_gain_full_mhz = unities[1]
let phase_margin_light_quiescent_deg = margins[2]
let unity_gain_light_quiescent_mhz = unities[2]
let phase_margin_full_pulse_deg = margins[3]
let unity_gain_full_pulse_mhz = unities[3]
print phase_margin_light_deg unity_gain_light_mhz phase_margin_full_deg unity_gain_full_mhz
print phase_margin_light_quiescent_deg unity_gain_light_quiescent_mhz
print phase_margin_full_pulse_deg unity_gain_full_pulse_mhz
.endc

.end

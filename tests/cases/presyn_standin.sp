* Stand-in for retab_presyn with a known VSYN waveform, for testing the
* measurements of benches/presyn.sp. VSYN is held at vdd - standin_v0 during
* each pulse, less a width-dependent offset, and ramps up at standin_rate from
* each falling edge after a step of standin_step. The first pulse falls from
* vdd over standin_slew and dips by standin_dip for 50 ns after that. A brace
* expression in a B line is pasted in without parentheses, so the parameters
* are named bare.
.param standin_v0=0.6 standin_rate=41k standin_step=0 standin_slew=1n standin_dip=0
.param standin_first_short=0 standin_train_short=0
.param standin_i0=250n standin_nut=41m
.subckt retab_presyn IN IREF ILEAK D VSYN VDD VSS
Bvsyn VSYN VSS V = time < first ? vdd :
+ (time < first + period ?
+ (time < first + standin_slew ? vdd - standin_v0 * (time - first) / standin_slew :
+ time < first + pw ? vdd - standin_v0 - standin_first_short * (pw < 1u) - standin_dip * (time < first + standin_slew + 50n) :
+ vdd - standin_v0 - standin_first_short * (pw < 1u) + standin_step + standin_rate * (time - first - pw)) :
+ (time < first + period + pw ? vdd - standin_v0 - standin_train_short * (pw < 1u) :
+ vdd - standin_v0 - standin_train_short * (pw < 1u) + standin_step + standin_rate * (time - first - period - pw)))
Rdiode D VDD 1meg
Riref IREF VSS 1meg
Rileak ILEAK VDD 1meg
.ends retab_presyn

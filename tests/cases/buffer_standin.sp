* Stand-in for retab_buffer with known figures, for testing the measurements
* of the buffer benches. A transconductor of standin_gm into standin_c drives
* BUF from an input shifted by standin_offset and passed through a resistor,
* whose thermal noise is then the only noise at the input. The gm changes by
* standin_slope per volt of VSYN above 2.5 V and is standin_pulse times larger
* while IN is high. The error voltage passes a pole at standin_pole before the
* transconductor, and BUF is clamped between standin_floor and
* standin_ceiling by a conductance of standin_clamp. A capacitor of
* standin_kick couples VSYN to a node that follows IN within 1 ns while IN is
* high and with a lag of 100 ns after it falls, so that the falling edge of IN
* takes a known charge off VSYN once the hold gate has opened. The supply
* draws standin_supply, and standin_boost more while IN is high. A brace
* expression in a B line is pasted in without parentheses, so the parameters
* are named bare.
.param standin_gm=1m standin_c=1p standin_slope=0 standin_offset=0 standin_r=100k
.param standin_supply=2.2u standin_boost=10u
.param standin_pulse=1 standin_pole=1e15
.param standin_floor=-1k standin_ceiling=1k standin_clamp=1
.param standin_kick=0
.subckt retab_buffer VSYN FB BUF IN IPTAT VDD VSS
Vstandin_offset SHIFTED VSYN {standin_offset}
Rstandin_noise SHIFTED NOISY {standin_r}
Estandin_error ERROR VSS NOISY FB 1
Rstandin_pole ERROR LAGGED 1k noisy=0
Cstandin_pole LAGGED VSS {1 / (6.2831853 * 1k * standin_pole)}
Bstandin_gm VSS BUF I = standin_gm * (1 + standin_slope * (v(VSYN) - 2.5)) * (1 + (standin_pulse - 1) * (v(IN) > 1.65)) * v(LAGGED)
Cstandin BUF VSS {standin_c}
Rstandin_output BUF VSS 1e15 noisy=0
Bstandin_clamp BUF VSS I = standin_clamp * (max(v(BUF) - standin_ceiling, 0) - max(standin_floor - v(BUF), 0))
Bstandin_kick KICK VSS I = (v(KICK) - v(IN)) * (v(IN) > 1.65 ? 1m : 10u)
Cstandin_kick_lag KICK VSS 1p
Cstandin_kick VSYN KICK {standin_kick}
Rstandin_bias VDD IPTAT 1meg noisy=0
Istandin_supply VDD VSS {standin_supply}
Bstandin_boost VDD VSS I = standin_boost * (v(IN) > 1.65)
.ends retab_buffer

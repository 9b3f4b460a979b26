* Stand-in for retab_buffer with known figures, for testing the measurements
* of the buffer benches. A transconductor of standin_gm into standin_c drives
* BUF from an input shifted by standin_offset and passed through a resistor,
* whose thermal noise is then the only noise at the input. The gm changes by
* standin_slope per volt of VSYN above 2.5 V. The supply draws standin_supply,
* and standin_boost more while IN is high. A brace expression in a B line is
* pasted in without parentheses, so the parameters are named bare.
.param standin_gm=1m standin_c=1p standin_slope=0 standin_offset=0 standin_r=100k
.param standin_supply=2.2u standin_boost=10u
.subckt retab_buffer VSYN FB BUF IN IPTAT VDD VSS
Vstandin_offset SHIFTED VSYN {standin_offset}
Rstandin_noise SHIFTED NOISY {standin_r}
Bstandin_gm VSS BUF I = standin_gm * (1 + standin_slope * (v(VSYN) - 2.5)) * (v(NOISY) - v(FB))
Cstandin BUF VSS {standin_c}
Rstandin_output BUF VSS 1e15 noisy=0
Rstandin_bias VDD IPTAT 1meg noisy=0
Istandin_supply VDD VSS {standin_supply}
Bstandin_boost VDD VSS I = standin_boost * (v(IN) > 1.65)
.ends retab_buffer

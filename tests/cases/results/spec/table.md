| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge per spike at synapse 1, after an idle spell and inside a 100 kHz train | at least 200, at most 400 |  | fC |  |  |  | not measured |
| decay time constant from the slope of ln I between 1 us and 3 us after the falling edge, 200 ns pulse | at most 1.5 | 1.25 | us | ss_85 | 0.75 | 1.25 | met |
| step of VSYN across the falling edge, against the leak ramp extrapolated back to the edge, 200 ns pulse | at least -2, at most 2 | -0.5 | mV | ff_27 | -0.5 | -0.1 | met |
| presynapse charge per spike at the replica synapse, 200 ns train pulse 10 us after the first | at least 200, at most 400 | 375 | fC | ss_85 | 250 | 375 | met |
| sigma over mean of the presynapse charge per spike, 200 ns train pulse, 40 fixed-seed mismatch samples | at most 0.05 | 0.0345 |  | tt_27, sigma/mean of 40 samples | 0.0345 | 0.0345 | met |

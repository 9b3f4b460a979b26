| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| buffer input-referred noise integrated from 1 kHz to 1 MHz | at most 150 | 99.25 | uVrms | ff_85_3v6 | 80.75 | 99.25 | met on the schematic |
| sigma of the buffer input offset in unity gain, 40 fixed-seed mismatch samples | at most 1 | 0.68 | mV | ff_85_3v6, sigma of 40 samples | 0.66 | 0.68 | met on the schematic |
| supply current of the buffer with its bias, IN low and the input 0.45 V below VDD | at most 3 | 3.125 | uA | ff_85_3v6 | 2.25 | 3.125 | missed on the schematic |
| presynapse share of row 2 in each of 40 fixed-seed mismatch samples | at most 5 | 0.5 | % | tt_27 sample 2 | 0.375 | 0.5 | met on the schematic |

// stand-in model of retab_driver for the Verilog-A case of tests/test_pending.py
`include "disciplines.vams"

module retab_driver(IN, IBIAS, TRACK, VDD, VSS);
    inout IN, IBIAS, TRACK, VDD, VSS;
    electrical IN, IBIAS, TRACK, VDD, VSS;
    parameter real r_track = 1e6;

    analog begin
        I(TRACK, VDD) <+ V(TRACK, VDD) / r_track;
    end
endmodule

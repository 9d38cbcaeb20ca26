`timescale 1ns/1ps

module lufba_amp_step_tb #(
    parameter real STEP = 1e-6
);

    real vin = 1.2;
    real vref = 0.9;
    real vout;
    logic [3:0] code = 0;
    logic pd = 0;
    logic fs = 1;

    lufba_amp #(.STEP(STEP)) amplifier (.vin, .vref, .vout, .code, .pd, .fs);

    initial begin
        #100us fs = 0;
        #1ms;
        $display("vout = %.6f", vout);
        $finish;
    end

endmodule

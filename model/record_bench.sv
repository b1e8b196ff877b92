`timescale 1ns / 1fs

module record_bench;

    parameter int POINTS = 1024;
    parameter int CYCLES = 497;
    parameter int SETTLE = 4;
    parameter real PERIOD = 500.0;
    parameter real AMPLITUDE = 0.4;
    parameter real STEP = 0.1;

    localparam real PI = 3.14159265358979323846;

    real vdd = 1.8;
    real vcm = 0.8;
    real ibias = 10e-6;
    real vss = 0.0;
    real vin = 0.8;
    wire real vout;
    logic clk = 1'b1;
    int k;

    ebesh_th dut (.vin(vin), .vout(vout), .vcm(vcm), .clk(clk), .ibias(ibias),
                  .trim0(1'b0), .trim1(1'b0), .trim2(1'b0), .trim3(1'b0), .trim4(1'b0), .vdd(vdd), .vss(vss));

    always #(PERIOD / 2) clk = ~clk;

    // tone of CYCLES periods in POINTS samples
    always #(STEP) vin = vcm + AMPLITUDE * $sin(2.0 * PI * CYCLES * $realtime / (POINTS * PERIOD));

    // held value 3 ns before each track starts
    initial begin
        #(SETTLE * PERIOD - 3.0);
        for (k = 0; k < POINTS; k++) begin
            $display("held %0d = %.12e", k, vout);
            #(PERIOD);
        end
        $finish;
    end

endmodule

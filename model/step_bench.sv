`timescale 1ns / 1fs

module step_bench;

    real vdd = 1.8;
    real vcm = 0.8;
    real ibias = 10e-6;
    real vin = 0.4;
    real vss = 0.0;
    real low = 0.4;
    real high = 1.2;
    real held_fast, held_slow, held_slow_low;
    wire real vout_fast, vout_slow;
    logic clk_fast = 1'b1;
    logic clk_slow = 1'b1;

    // same step as the transistor deck, 0.8 V in the hold before the sample
    ebesh_th fast (.vin(vin), .vout(vout_fast), .vcm(vcm), .clk(clk_fast), .ibias(ibias),
                   .trim0(1'b0), .trim1(1'b0), .trim2(1'b0), .trim3(1'b0), .trim4(1'b0), .vdd(vdd), .vss(vss));
    ebesh_th slow (.vin(vin), .vout(vout_slow), .vcm(vcm), .clk(clk_slow), .ibias(ibias),
                   .trim0(1'b0), .trim1(1'b0), .trim2(1'b0), .trim3(1'b0), .trim4(1'b0), .vdd(vdd), .vss(vss));

    always #250 clk_fast = ~clk_fast;
    always #1000 clk_slow = ~clk_slow;

    initial begin
        #3300 vin = high;
    end

    initial begin
        #3997 held_fast = vout_fast;
        held_slow_low = vout_slow;
        #2000 held_slow = vout_slow;
        $display("held_fast = %.9e", held_fast);
        $display("held_slow = %.9e", held_slow);
        $display("held_slow_low = %.9e", held_slow_low);
        $display("error_mv = %.9e", 1000.0 * (held_fast > held_slow ? held_fast - held_slow : held_slow - held_fast));
        $display("gain_error_pct = %.9e", 100.0 * ((held_slow - held_slow_low) / (high - low) - 1.0));
        $finish;
    end

endmodule

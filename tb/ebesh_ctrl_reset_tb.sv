`timescale 1ns / 1ps

module ebesh_ctrl_reset_tb;

    logic       rst_n;
    logic       sclk;
    logic       csn;
    logic       sdi;
    logic       sdo;
    logic [4:0] trim;
    int         unknown = 0;

    ebesh_ctrl ctrl (
        .rst_n(rst_n), .sclk(sclk), .csn(csn), .sdi(sdi), .sdo(sdo), .trim(trim)
    );

    task automatic check(input string when);
        int bits = $countbits({sdo, trim}, 1'bx, 1'bz);
        if (bits > 0)
            $display("unknown: %0d output bits %s (sdo %b, trim %b)", bits, when, sdo, trim);
        unknown += bits;
    endtask

    // inputs start unknown, as at power-up
    initial begin
        #10;
        csn = 1'b1;
        sclk = 1'b0;
        sdi = 1'b0;
        #10;
        rst_n = 1'b0;
        #10;
        check("with rst_n asserted");

        rst_n = 1'b1;
        #10;
        check("after rst_n is released");

        csn = 1'b0;
        #10;
        check("with csn low before the first sclk edge");

        csn = 1'b1;
        #10;
        check("after an empty frame");

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule

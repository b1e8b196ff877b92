`timescale 1ns / 1ps

module ebesh_ctrl_tb;

    localparam real clk_half = 250.0;
    localparam real sclk_half = 25.0;
    localparam real lead = 10.0;
    localparam real lag = 10.0;
    localparam real idle = 20.0;
    localparam real tolerance = 1e-6;

    logic       rst_n;
    logic       sclk;
    logic       csn;
    logic       sdi;
    logic       sdo;
    logic [4:0] trim;
    logic       clk = 1'b1;

    real vin = 0.8;
    real vcm = 0.8;
    real ibias = 10e-6;
    real vdd = 1.8;
    real vss = 0.0;
    real vout;

    real offsets [-15:15];
    int  failures = 0;

    ebesh_ctrl ctrl (
        .rst_n(rst_n), .sclk(sclk), .csn(csn), .sdi(sdi), .sdo(sdo), .trim(trim)
    );

    ebesh_th th (
        .vin(vin), .vout(vout), .vcm(vcm), .clk(clk), .ibias(ibias),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
        .vdd(vdd), .vss(vss)
    );

    always #(clk_half) clk = ~clk;

    // offsets from the model's parameter file

    string tokens [$];

    task automatic split(input string line);
        string token = "";
        tokens.delete();
        for (int i = 0; i < line.len(); i++)
            if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
                if (token.len() > 0) tokens.push_back(token);
                token = "";
            end else
                token = {token, line.substr(i, i)};
        if (token.len() > 0) tokens.push_back(token);
    endtask

    task automatic read_offsets();
        string path, line, rest;
        int fd, found = 0;
        real value;

        if (!$value$plusargs("ebesh_params=%s", path))
            $fatal(1, "no +ebesh_params given, so the offsets are unknown");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "can't open %s", path);
        while ($fgets(line, fd)) begin
            split(line);
            if (tokens.size() == 0 || tokens[0] != "offsets")
                continue;
            if (tokens.size() != 33 || tokens[1] != "31")
                $fatal(1, "%s: the offsets line must hold 31 numbers", path);
            for (int i = 0; i < 31; i++) begin
                if ($sscanf(tokens[i + 2], "%f%s", value, rest) != 1)
                    $fatal(1, "%s: offset '%s' is no number", path, tokens[i + 2]);
                offsets[i - 15] = value;
            end
            found++;
        end
        $fclose(fd);
        if (found != 1)
            $fatal(1, "%s holds %0d offsets lines, not one", path, found);
    endtask

    // host side of the serial port
    // sdi changes on the falling edge and sdo is taken just before the rising one.

    task automatic frame(input int edges, input logic [0:15] bits, output logic [0:15] seen);
        int unknown = 0;
        seen = '0;
        sdi = edges > 0 ? bits[0] : 1'b0;
        csn = 1'b0;
        #(lead);
        for (int i = 0; i < edges; i++) begin
            if (i > 0)
                #(sclk_half);
            seen[i] = sdo;
            if ($isunknown(sdo)) unknown++;
            sclk = 1'b1;
            #(sclk_half);
            sclk = 1'b0;
            sdi = i + 1 < edges ? bits[i + 1] : 1'b0;
        end
        #(lag);
        csn = 1'b1;
        #(idle);
        if ($isunknown(sdo)) unknown++;
        if (unknown > 0) fail($sformatf("sdo unknown %0d times in a frame of %0d edges", unknown, edges));
    endtask

    task automatic write_code(input logic [4:0] pattern);
        logic [0:15] seen;
        frame(6, {1'b1, pattern, 10'b0}, seen);
    endtask

    task automatic read_code(input logic [4:0] filler, output logic [4:0] pattern);
        logic [0:15] seen;
        frame(6, {1'b0, filler, 10'b0}, seen);
        pattern = seen[1:5];
    endtask

    // checks

    task automatic fail(input string message);
        $display("failed: %s", message);
        failures++;
    endtask

    function automatic int code_of(input logic [4:0] pattern);
        return pattern[4] ? -int'(pattern[3:0]) : int'(pattern[3:0]);
    endfunction

    task automatic check_trim(input logic [4:0] expected, input string after);
        if (trim !== expected)
            fail($sformatf("trim reads %b after %s, expected %b", trim, after, expected));
    endtask

    task automatic check_read(input logic [4:0] expected, input string after);
        logic [4:0] pattern;
        read_code(~expected, pattern);
        if (pattern !== expected)
            fail($sformatf("read back %b after %s, expected %b", pattern, after, expected));
        check_trim(expected, {"a read following ", after});
    endtask

    // vin rests at vcm, so the held output at the end of a hold is vcm plus the offset of the code
    task automatic check_held(input logic [4:0] expected, input string after);
        real error;
        @(negedge clk);
        #(clk_half - 1.0);
        error = vout - vcm - offsets[code_of(expected)];
        if (!(error <= tolerance && error >= -tolerance))
            fail($sformatf("held output %.4f mV from vcm after %s, expected %.4f mV for code %0d",
                (vout - vcm) * 1e3, after, offsets[code_of(expected)] * 1e3, code_of(expected)));
    endtask

    // stream of a short or long frame: its first bit, then the complement of the code, repeated
    function automatic logic [0:15] stream(input logic first, input logic [4:0] pattern);
        logic [0:15] bits;
        bits[0] = first;
        for (int i = 1; i < 16; i++)
            bits[i] = ~pattern[4 - (i - 1) % 5];
        return bits;
    endfunction

    task automatic reset_pulse();
        rst_n = 1'b0;
        #(idle);
        check_trim(5'b00000, "rst_n asserted");
        rst_n = 1'b1;
        #(idle);
    endtask

    initial begin : watchdog
        #1ms;
        $fatal(1, "logic bench did not finish within 1 ms");
    end

    task automatic run();
        logic [0:15] seen;
        logic [4:0] base = 5'b01011;
        int lengths [5] = '{0, 1, 5, 7, 14};
        string kinds [2] = '{"read", "write"};

        // power-on reset, from unknown inputs
        #(idle);
        csn = 1'b1;
        sclk = 1'b0;
        sdi = 1'b0;
        reset_pulse();
        check_trim(5'b00000, "power-on reset");
        check_read(5'b00000, "power-on reset");
        check_held(5'b00000, "power-on reset");

        // every pattern written and read back
        for (int i = 0; i < 32; i++) begin
            logic [4:0] pattern = 5'(i);
            string name = $sformatf("a write of %b", pattern);
            write_code(pattern);
            check_trim(pattern, name);
            check_read(pattern, name);
            check_held(pattern, {name, " and a read"});
        end

        // short and long frames change nothing
        foreach (lengths[k]) begin
            for (int first = 0; first < 2; first++) begin
                string name = $sformatf("a frame of %0d edges led by a %s bit", lengths[k], kinds[first]);
                write_code(base);
                frame(lengths[k], stream(first[0], base), seen);
                check_trim(base, name);
                frame(0, '0, seen);
                check_trim(base, {name, " and an empty frame"});
                check_read(base, name);
            end
        end
        check_held(base, "the short and long frames");

        // reset, then an empty frame loads nothing
        write_code(5'b10110);
        check_trim(5'b10110, "a write of 10110");
        reset_pulse();
        check_trim(5'b00000, "a reset");
        frame(0, '0, seen);
        check_trim(5'b00000, "a reset and an empty frame");
        check_read(5'b00000, "a reset and an empty frame");
        check_held(5'b00000, "a reset and an empty frame");

        // a write right after reset stores exactly its code (-3)
        write_code(5'b01110);
        reset_pulse();
        write_code(5'b10011);
        check_trim(5'b10011, "a reset and a write of 10011");
        check_read(5'b10011, "a reset and a write of 10011");
        check_held(5'b10011, "a reset and a write of 10011");
    endtask

    initial begin
        read_offsets();
        run();
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

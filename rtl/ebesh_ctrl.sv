module ebesh_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       csn,
    input  logic       sdi,
    output logic       sdo,
    output logic [4:0] trim
);

    logic [2:0] count;
    logic       write;
    logic [4:0] shift;
    logic       write_full;
    logic       frame_clear_n;

    // the counter and sdo are held clear between frames
    assign frame_clear_n = rst_n & ~csn;

    // bit counter, saturating at 7
    always_ff @(posedge sclk or negedge frame_clear_n)
        if (!frame_clear_n)
            count <= 3'd0;
        else if (count != 3'd7)
            count <= count + 3'd1;

    // read/write bit, data and full-frame flag
    // The flag is rewritten on every edge. A seventh edge clears it again, and a long frame loads nothing.
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            write      <= 1'b0;
            shift      <= 5'd0;
            write_full <= 1'b0;
        end else begin
            if (count == 3'd0)
                write <= sdi;
            shift      <= {shift[3:0], sdi};
            write_full <= write && count == 3'd5;
        end

    // trim register, clocked by the rising edge of csn
    // csn must never clear the flag, because the flag has to be steady at that edge.
    always_ff @(posedge csn or negedge rst_n)
        if (!rst_n)
            trim <= 5'd0;
        else if (write_full)
            trim <= shift;

    // read data, changed on the falling edge for the host to take on the rising one
    always_ff @(negedge sclk or negedge frame_clear_n)
        if (!frame_clear_n)
            sdo <= 1'b0;
        else if (!write && count >= 3'd1 && count <= 3'd5)
            sdo <= trim[3'd5 - count];
        else
            sdo <= 1'b0;

endmodule

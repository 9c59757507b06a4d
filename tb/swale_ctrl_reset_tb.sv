// -----------------------------------------------------------------------------
// swale_ctrl_reset_tb.sv  unknown outputs of swale_ctrl after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module swale_ctrl_reset_tb;

    localparam real PERIOD     = 100.0;
    localparam int  MAX_CYCLES = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [7:0] code_in = 'x;
    logic [3:0] fstrim_in = 'x;
    logic [3:0] baltrim_in = 'x;
    logic       up = 1'bx;
    logic       dn = 1'bx;
    logic [7:0] code;
    logic [3:0] fstrim;
    logic [3:0] baltrim;

    bit running = 1'b0;
    int unknowns = 0;
    int samples  = 0;
    int cycles   = 0;

    swale_ctrl dut (.*);

    always #(PERIOD / 2) if (running) clk = !clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "cycle limit of %0d reached", MAX_CYCLES);
    end

    task automatic count_unknowns(input string what);
        logic [15:0] outputs;
        int found;
        outputs = {code, fstrim, baltrim};
        found = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                found++;
        if (found > 0)
            $display("reset: %0d unknown output bits at %0.2f ns, %s", found, $realtime, what);
        unknowns += found;
        samples++;
    endtask

    initial begin
        // Asserted with the clock stopped and every input unknown
        #5 rst_n = 1'b0;
        #5 count_unknowns("asserted, clock stopped");

        // Clock running, inputs still unknown
        running = 1'b1;
        repeat (8) begin
            @(clk);
            #1 count_unknowns("in reset, clock running");
        end

        // Known inputs, then release
        code_in    = 8'd3;
        fstrim_in  = 4'd15;
        baltrim_in = 4'd0;
        up         = 1'b0;
        dn         = 1'b0;
        @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (16) begin
            @(clk);
            #1 count_unknowns("after release");
        end

        $display("reset: %0d samples of 16 output bits", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

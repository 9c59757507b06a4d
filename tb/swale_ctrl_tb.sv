// -----------------------------------------------------------------------------
// swale_ctrl_tb.sv  self-checking testbench of swale_ctrl
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module swale_ctrl_tb;

    localparam real PERIOD     = 100.0;
    localparam int  MAX_CYCLES = 20000;
    localparam int  SEED       = 20240611;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [7:0] code_in = 8'd0;
    logic [3:0] fstrim_in = 4'd0;
    logic [3:0] baltrim_in = 4'd0;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic [7:0] code;
    logic [3:0] fstrim;
    logic [3:0] baltrim;

    int failures = 0;
    int checks   = 0;
    int cycles   = 0;
    int seed     = SEED;

    swale_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // =========================================================================
    // Reference model
    // =========================================================================
    // The model counts the rising edges since reset release and keeps the
    // pulse state seen at the last two falling edges.

    int         model_release;
    logic [1:0] model_busy;
    logic [7:0] model_code_pending;
    logic [3:0] model_fstrim_pending;
    logic [3:0] model_baltrim_pending;
    logic [7:0] model_code;
    logic [3:0] model_fstrim;
    logic [3:0] model_baltrim;

    function automatic int unsigned draw(input int unsigned range);
        return $urandom(seed) % range;
    endfunction

    function automatic logic [7:0] clamp(input logic [7:0] value);
        return (value > 8'd7) ? value : 8'd8;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_release         <= 0;
            model_code_pending    <= 8'd8;
            model_fstrim_pending  <= 4'd8;
            model_baltrim_pending <= 4'd8;
        end else begin
            if (model_release >= 2) begin
                model_code_pending    <= clamp(code_in);
                model_fstrim_pending  <= fstrim_in;
                model_baltrim_pending <= baltrim_in;
            end
            if (model_release < 2)
                model_release <= model_release + 1;
        end
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_busy    <= 2'b00;
            model_code    <= 8'd8;
            model_fstrim  <= 4'd8;
            model_baltrim <= 4'd8;
        end else if (model_release >= 2) begin
            model_busy <= {model_busy[0], up | dn};
            if (!model_busy[1]) begin
                model_code    <= model_code_pending;
                model_fstrim  <= model_fstrim_pending;
                model_baltrim <= model_baltrim_pending;
            end
        end
    end

    // =========================================================================
    // Checks
    // =========================================================================

    task automatic expect_outputs(input logic [7:0] want_code, input logic [3:0] want_fstrim,
                                  input logic [3:0] want_baltrim, input string what);
        checks++;
        if (code !== want_code || fstrim !== want_fstrim || baltrim !== want_baltrim) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0.2f ns %s: code %0d fstrim %0d baltrim %0d, expected %0d %0d %0d",
                         $realtime, what, code, fstrim, baltrim, want_code, want_fstrim, want_baltrim);
        end
    endtask

    // Model comparison after every clock edge
    always @(clk) begin
        #1;
        expect_outputs(model_code, model_fstrim, model_baltrim, "model");
    end

    always @(negedge rst_n) begin
        #1;
        expect_outputs(8'd8, 4'd8, 4'd8, "reset");
    end

    // Pulse guard
    // A pulse is seen two falling edges after it starts, so the outputs may
    // still move early in a pulse but never once it is older than two periods.
    realtime up_start;
    realtime dn_start;
    realtime last_fall;

    always @(posedge up) up_start = $realtime;
    always @(posedge dn) dn_start = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(code or fstrim or baltrim) begin
        if (rst_n === 1'b1 && $realtime > 0) begin
            checks++;
            if ($realtime != last_fall || clk !== 1'b0) begin
                failures++;
                $display("FAIL %0.2f ns: outputs moved away from a falling edge", $realtime);
            end
            checks++;
            if ((up && $realtime - up_start > 2 * PERIOD) || (dn && $realtime - dn_start > 2 * PERIOD)) begin
                failures++;
                $display("FAIL %0.2f ns: outputs moved during a pulse older than two periods", $realtime);
            end
        end
    end

    // Cycle limit
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "cycle limit of %0d reached", MAX_CYCLES);
    end

    // =========================================================================
    // Stimulus helpers
    // =========================================================================
    // Inputs from the core change 2 ns after the rising edge. Pump pulses start
    // 0.25 ns after it and have widths off the half-period grid, so no
    // asynchronous edge coincides with a clock edge.

    task automatic next_rise();
        @(posedge clk);
        #2;
    endtask

    task automatic apply(input logic [7:0] value, input logic [3:0] full_scale, input logic [3:0] balance);
        code_in    = value;
        fstrim_in  = full_scale;
        baltrim_in = balance;
    endtask

    task automatic pulse(input bit on_up, input real start, input real width);
        fork
            begin
                #(start);
                if (on_up) up = 1'b1; else dn = 1'b1;
                #(width);
                if (on_up) up = 1'b0; else dn = 1'b0;
            end
        join_none
    endtask

    // Locked pulses: UP and DN together, a few ns wide
    task automatic locked_cycle();
        @(posedge clk);
        pulse(1'b1, 0.25, 3.0 + draw(5));
        pulse(1'b0, 0.25, 2.5 + draw(5));
        #2;
    endtask

    task automatic settle(input int count);
        repeat (count) locked_cycle();
    endtask

    task automatic wait_quiet();
        wait (!up && !dn);
    endtask

    // =========================================================================
    // Sequences
    // =========================================================================

    logic [7:0] value;
    logic [3:0] full_scale;
    logic [3:0] balance;
    logic [7:0] held_code;
    int         width;

    initial begin
        $display("bench: seed %0d", SEED);

        // Reset
        apply(8'd0, 4'd0, 4'd0);
        #1 rst_n = 1'b0;
        #2;
        expect_outputs(8'd8, 4'd8, 4'd8, "in reset");
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        settle(2);
        expect_outputs(8'd8, 4'd8, 4'd8, "after release, before a load");
        settle(2);
        expect_outputs(8'd8, 4'd0, 4'd0, "clamp of code 0 after release");

        // Every code and trim, locked pulses
        for (int c = 0; c < 256; c++) begin
            value      = c;
            full_scale = c % 16;
            balance    = 15 - (c / 16);
            next_rise();
            apply(value, full_scale, balance);
            settle(3);
            expect_outputs((c < 8) ? 8'd8 : value, full_scale, balance, $sformatf("code %0d", c));
        end

        // Codes below 8 in random order
        for (int n = 0; n < 64; n++) begin
            value = draw(9);
            next_rise();
            apply(value, 4'd8, 4'd8);
            settle(3);
            expect_outputs(8'd8, 4'd8, 4'd8, $sformatf("low code %0d", value));
        end

        // Change during a long UP pulse, then a long DN pulse
        for (int n = 0; n < 2; n++) begin
            settle(2);
            held_code = code;
            @(posedge clk);
            pulse(n == 0, 0.25, 6 * PERIOD + 10.37);
            #2;
            repeat (2) @(posedge clk);
            #2 apply(8'd200 + n, 4'd3, 4'd12);
            repeat (3) @(posedge clk);
            #2;
            expect_outputs(held_code, 4'd8, 4'd8, "held by a long pulse");
            wait_quiet();
            settle(3);
            expect_outputs(8'd200 + n, 4'd3, 4'd12, "loaded after a long pulse");
            next_rise();
            apply(8'd8, 4'd8, 4'd8);
            settle(3);
        end

        // Changes on consecutive cycles during pulses of every width class
        for (int n = 0; n < 3000; n++) begin
            @(posedge clk);
            if (!up && !dn) begin
                case (draw(6))
                    0: ;
                    1, 2: begin
                        pulse(1'b1, 0.25, 1.0 + draw(40));
                        pulse(1'b0, 0.25, 1.0 + draw(40));
                    end
                    3: pulse(draw(2), 0.25, 0.37 + draw(95));
                    4: pulse(draw(2), 0.25, 60.37 + draw(500));
                    5: pulse(draw(2), 10.25 + draw(80), 5.37 + draw(250));
                endcase
            end
            #2;
            if (draw(3) == 0)
                apply(draw(256), draw(16), draw(16));
        end

        // Reset in mid-pulse
        for (int n = 0; n < 4; n++) begin
            next_rise();
            apply(8'd100 + n, 4'd1, 4'd2);
            settle(3);
            @(posedge clk);
            pulse(n % 2 == 0, 0.25, 3 * PERIOD + 20.37);
            #(25 + 10 * n);
            rst_n = 1'b0;
            #1;
            expect_outputs(8'd8, 4'd8, 4'd8, "reset in mid-pulse");
            #(40 + 20 * n);
            rst_n = 1'b1;
            repeat (2) @(posedge clk);
            #2;
            expect_outputs(8'd8, 4'd8, 4'd8, "released during a pulse");
            wait_quiet();
            settle(4);
            expect_outputs(8'd100 + n, 4'd1, 4'd2, "loaded after reset in mid-pulse");
        end

        // Reset with no pulse, on the falling edge
        next_rise();
        apply(8'd77, 4'd5, 4'd6);
        settle(3);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_outputs(8'd8, 4'd8, 4'd8, "reset on a falling edge");
        #30 rst_n = 1'b1;
        settle(4);
        expect_outputs(8'd77, 4'd5, 4'd6, "after reset on a falling edge");

        settle(2);
        $display("bench: %0d checks over %0d cycles", checks, cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

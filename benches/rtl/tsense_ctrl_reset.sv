`timescale 1ns/1ps

// Reset test of tsense_ctrl: output bits that are x or z after reset
module tsense_ctrl_reset;

    localparam real CLK_PERIOD = 100.0;
    localparam real PTAT_PERIOD = 15.083;
    localparam real FLAT_PERIOD = 15.848;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [15:0] window = 16'd12500;
    logic        clk_ptat = 1'b0;
    logic        clk_flat = 1'b0;
    logic        busy, done, timeout;
    logic [16:0] code;

    bit rings_running = 1'b1;

    tsense_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .window  (window),
        .clk_ptat(clk_ptat),
        .clk_flat(clk_flat),
        .busy    (busy),
        .done    (done),
        .timeout (timeout),
        .code    (code)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // The rings stop at their current level, like a ring whose current has gone.
    always #(PTAT_PERIOD / 2.0) if (rings_running) clk_ptat = ~clk_ptat;

    initial #3.7 forever #(FLAT_PERIOD / 2.0) if (rings_running) clk_flat = ~clk_flat;

    // unknown output bits, collected over every sample
    logic [19:0] unknown = '0;

    // Counts bit by bit. Icarus 13 gave wrong $isunknown results on concatenations.
    task automatic sample(input string name);
        logic [19:0] outputs;
        int          count = 0;
        outputs = {busy, done, timeout, code};
        for (int bit_index = 0; bit_index < 20; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown[bit_index] = 1'b1;
                count++;
            end
        end
        $display("%s %s: busy=%b done=%b timeout=%b code=%b, %0d unknown bits",
                 count == 0 ? "PASS" : "FAIL", name, busy, done, timeout, code, count);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    initial begin
        int total;

        // power-up reset with the rings running
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 sample("power_up_reset");
        #(23.0) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 sample("power_up_released");

        // asynchronous reset in the middle of a conversion
        pulse_start();
        repeat (300) @(posedge clk);
        #(41.0) rst_n = 1'b0;
        #5 sample("reset_while_counting");
        repeat (3) @(posedge clk);
        #1 sample("reset_while_counting_held");
        #(17.0) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 sample("reset_while_counting_released");

        // reset with both rings stopped
        pulse_start();
        repeat (20) @(posedge clk);
        rings_running = 1'b0;
        #(29.0) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 sample("reset_rings_stopped");
        #(11.0) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 sample("reset_rings_stopped_released");

        total = 0;
        foreach (unknown[bit_index])
            if (unknown[bit_index]) total++;
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

    // watchdog
    initial begin
        #(2000 * CLK_PERIOD);
        $display("watchdog: the reset test did not end within 2000 clk cycles");
        $fatal(1, "tsense_ctrl reset test stopped by its watchdog");
    end

endmodule

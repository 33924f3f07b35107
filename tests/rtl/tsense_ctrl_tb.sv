`timescale 1ns/1ps

// Smoke testbench of tsense_ctrl with behavioural ring clocks
module tsense_ctrl_tb;

    localparam real CLK_PERIOD = 100.0;
    localparam int  WAIT_LIMIT = 100000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] window = 16'd250;
    logic        clk_ptat = 1'b0;
    logic        clk_flat = 1'b0;
    logic        busy, done, timeout;
    logic [16:0] code;

    real ptat_period = 21.9;
    real flat_period = 18.5;
    bit  ptat_running = 1'b1;
    bit  flat_running = 1'b1;

    int passed = 0;
    int failed = 0;

    tsense_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .window(window),
        .clk_ptat(clk_ptat), .clk_flat(clk_flat),
        .busy(busy), .done(done), .timeout(timeout), .code(code)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    always begin
        #(ptat_period / 2.0);
        if (ptat_running) clk_ptat = ~clk_ptat;
    end

    // The flat ring starts a third of a period late, so the ring edges are not aligned.
    initial #7.3 forever begin
        #(flat_period / 2.0);
        if (flat_running) clk_flat = ~clk_flat;
    end

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Reduction XOR is x when any bit is x or z. Icarus 13 gave wrong $isunknown results on concatenations.
    function automatic bit known(input logic [19:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Start one conversion and wait for done, at most WAIT_LIMIT clk cycles.
    task automatic convert(input logic [15:0] length, output int cycles);
        window = length;
        pulse_start();
        cycles = 1;
        while (!done && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #1;
    endtask

    function automatic int expected_code(input logic [15:0] length);
        int effective = (length < 2) ? 2 : length;
        return $rtoi(effective * flat_period / ptat_period + 0.5);
    endfunction

    task automatic check_count(input string name, input logic [15:0] length);
        int cycles;
        real ideal;
        string detail;
        convert(length, cycles);
        ideal = length * flat_period / ptat_period;
        detail = $sformatf("window=%0d code=%0d ideal=%0.2f done=%b timeout=%b busy=%b latency=%0d clk",
                           length, code, ideal, done, timeout, busy, cycles);
        check(name, done && !timeout && !busy && known({3'b000, code})
              && $itor(code) >= ideal - 1.0 && $itor(code) <= ideal + 1.0, detail);
    endtask

    // Windows below 2 count as 2.
    task automatic check_short(input string name, input logic [15:0] length);
        int cycles;
        convert(length, cycles);
        check(name, done && !timeout && !busy && code >= 1 && code <= 8,
              $sformatf("window=%0d code=%0d done=%b timeout=%b busy=%b", length, code, done, timeout, busy));
    endtask

    task automatic check_stopped(input string name);
        int cycles;
        convert(16'd250, cycles);
        check(name, done && timeout && !busy,
              $sformatf("done=%b timeout=%b busy=%b after %0d clk", done, timeout, busy, cycles));
    endtask

    initial begin
        int cycles;

        // reset
        repeat (3) @(posedge clk);
        #1;
        check("reset_known", known({busy, done, timeout, code}) && !busy && !done && !timeout && code == 0,
              $sformatf("busy=%b done=%b timeout=%b code=%0d during reset", busy, done, timeout, code));
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check("reset_release", known({busy, done, timeout, code}) && !busy && !done && !timeout,
              $sformatf("busy=%b done=%b timeout=%b code=%0d", busy, done, timeout, code));

        // normal windows, X below 1
        check_count("window_250_x_below_1", 16'd250);
        check_count("window_1001_x_below_1", 16'd1001);
        check_count("window_37_x_below_1", 16'd37);

        // normal windows, X above 1
        ptat_period = 18.5;
        flat_period = 21.9;
        repeat (2) @(posedge clk);
        check_count("window_250_x_above_1", 16'd250);
        check_count("window_1001_x_above_1", 16'd1001);

        // short windows
        check_short("window_0", 16'd0);
        check_short("window_1", 16'd1);
        check_short("window_2", 16'd2);
        ptat_period = 21.9;
        flat_period = 18.5;
        repeat (2) @(posedge clk);
        check_short("window_2_x_below_1", 16'd2);

        // start while busy
        window = 16'd250;
        pulse_start();
        repeat (5) @(posedge clk);
        pulse_start();
        cycles = 0;
        while (!done && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        repeat (10) @(posedge clk);
        #1;
        check("start_while_busy", done && !busy && !timeout
              && $itor(code) >= 250 * flat_period / ptat_period - 1.0
              && $itor(code) <= 250 * flat_period / ptat_period + 1.0,
              $sformatf("second start ignored, busy=%b done=%b code=%0d", busy, done, code));

        // stopped PTAT ring, then restarted
        ptat_running = 1'b0;
        check_stopped("ptat_stopped");
        ptat_running = 1'b1;
        repeat (2) @(posedge clk);
        check_count("ptat_restarted", 16'd250);

        // stopped flat ring, then restarted
        flat_running = 1'b0;
        check_stopped("flat_stopped");
        flat_running = 1'b1;
        repeat (2) @(posedge clk);
        check_count("flat_restarted", 16'd250);

        // ring stopped from the start of a conversion until after its timeout
        ptat_running = 1'b0;
        check_stopped("ptat_stopped_again");
        ptat_running = 1'b1;
        check_count("ptat_restarted_again", 16'd500);

        // PTAT ring starting during a conversion, then converting normally
        ptat_running = 1'b0;
        window = 16'd250;
        pulse_start();
        repeat (10) @(posedge clk);
        ptat_running = 1'b1;
        cycles = 0;
        while (!done && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        check("ptat_late_start", done && timeout && !busy,
              $sformatf("done=%b timeout=%b busy=%b code=%0d", done, timeout, busy, code));
        check_count("ptat_late_restarted", 16'd250);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tsense_ctrl smoke bench failed");
        $finish;
    end

endmodule

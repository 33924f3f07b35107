`timescale 1ns/1ps

// One conversion of tsense_ctrl on the behavioural view, at +temperature (0.01 C) and +window
module tsense_analog_tb;

    localparam real CLK_PERIOD = 100.0;
    localparam real EDGE_SPAN  = 100000.0;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic [15:0]        window;
    logic signed [15:0] temperature;
    wire                vdd = 1'b1;
    wire                vss = 1'b0;
    wire                clk_ptat, clk_flat;
    logic               busy, done, timeout;
    logic [16:0]        code;

    int ptat_edges = 0;
    int flat_edges = 0;
    bit counting = 1'b0;

    tsense_analog analog (
        .vdd(vdd), .vss(vss), .clk_ptat(clk_ptat), .clk_flat(clk_flat), .temperature(temperature)
    );

    tsense_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .start(start), .window(window),
        .clk_ptat(clk_ptat), .clk_flat(clk_flat),
        .busy(busy), .done(done), .timeout(timeout), .code(code)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    always @(posedge clk_ptat) if (counting) ptat_edges++;
    always @(posedge clk_flat) if (counting) flat_edges++;

    initial begin
        int value;
        int cycles;

        if (!$value$plusargs("temperature=%d", value))
            $fatal(1, "no +temperature");
        temperature = 16'(value);
        if (!$value$plusargs("window=%d", value))
            $fatal(1, "no +window");
        window = 16'(value);

        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // conversion, and the ring edges over EDGE_SPAN ns beside it
        fork
            begin
                cycles = 0;
                while (!done && cycles < 2 * window + 1000) begin
                    @(posedge clk);
                    cycles++;
                end
            end
            begin
                #(CLK_PERIOD * 10);
                counting = 1'b1;
                #EDGE_SPAN;
                counting = 1'b0;
            end
        join
        #1;

        $display("temperature = %0d", temperature);
        $display("window = %0d", window);
        $display("done = %0d", done);
        $display("timeout = %0d", timeout);
        $display("code = %0d", code);
        $display("ptat_edges = %0d", ptat_edges);
        $display("flat_edges = %0d", flat_edges);
        $display("edge_span_ns = %0d", $rtoi(EDGE_SPAN));
        $finish;
    end

endmodule

`timescale 1ns/1ps

// Conversion control of tsense. The flat ring's gated clock counts the window and holds the count
// request for exactly window flat cycles, and the PTAT ring's gated clock counts while the request is
// high, so only the two gates, the two counters' first stages and the request run at the ring rate.
// The clk domain sequences a conversion from its rippling timer: it takes the window pin at the accepted
// start, clears both ring domains, checks with a short probe count that the PTAT ring runs, and arms the
// flat gate. Once the request's fall has come back through a synchroniser, it holds the PTAT count in
// registers of its own, probes the PTAT ring once more and raises done. A ring that stalls, a PTAT ring
// that no longer runs at the window's end or a conversion that overruns ends with timeout.
module tsense_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] window,
    input  logic        clk_ptat,
    input  logic        clk_flat,
    output logic        busy,
    output logic        done,
    output logic        timeout,
    output logic [16:0] code
);

    // Timer values at which the set-up steps act, in clk cycles after the accepted start
    localparam logic [16:0] STEP_PROBE   = 17'd0;
    localparam logic [16:0] STEP_CLOSE   = 17'd1;
    localparam logic [16:0] STEP_CHECK   = 17'd2;
    localparam logic [16:0] STEP_RELEASE = 17'd3;
    localparam logic [16:0] STEP_ARM     = 17'd4;

    // The timer ends a conversion window + 36 clk cycles after the accepted start, which only a flat
    // ring below 10 MHz reaches before the stall watch.
    localparam int TIMEOUT_MARGIN = 32;


    // clk domain: clock gate of the control registers
    // While the rings count, the control registers hold until the request's fall has come through the
    // synchroniser, the timer expires or the stall watch fires, so their clock stops. The synchroniser
    // and the timer's first stage keep the free clk.
    logic control_clock;
    logic control_wake;
    logic arm;
    logic stalled;
    logic finished_sync;
    logic timer_expired;

    assign control_wake = !arm || finished_sync || timer_expired || stalled;

    clock_gate control_gate (
        .clock (clk),
        .enable(control_wake),
        .gated (control_clock)
    );

    // clk domain: reset release
    logic reset_meta, reset_done;

    always_ff @(posedge control_clock or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
        end
    end

    // clk domain: window taken at the accepted start
    // A value written while busy applies to the next conversion. The registers are clocked once a
    // conversion, through a gate of their own behind the control gate, so only that gate cell sees the
    // control clock while it runs idle. Every compare reads them, and they reach the flat domain only
    // while its gate is closed.
    logic        accept;
    logic [15:0] window_taken;
    logic [15:0] window_length;

    held_register #(.WIDTH(16)) window_register (
        .clock  (control_clock),
        .take   (accept),
        .reset_n(reset_done),
        .d      (window),
        .q      (window_taken)
    );

    assign window_length = (window_taken < 16'd2) ? 16'd2 : window_taken;

    // clk domain: request fall synchroniser
    logic finished;
    logic finished_meta;

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            finished_meta <= 1'b0;
            finished_sync <= 1'b0;
        end else begin
            finished_meta <= finished;
            finished_sync <= finished_meta;
        end
    end

    // clk domain: timer
    // It counts clk cycles from the accepted start and is held clear while idle. It sequences the
    // set-up steps, ends an overrun conversion and ticks the stall watch every 8 cycles.
    logic [16:0] timer;

    ripple_counter #(.WIDTH(17)) timer_counter (
        .clock (clk),
        .enable(1'b1),
        .clear (!busy),
        .count (timer)
    );

    assign timer_expired = timer >= {1'b0, window_length} + 17'(STEP_ARM) + 17'(TIMEOUT_MARGIN);

    // clk domain: stall watch
    // Each ring copies phase into its mark on every 16th counted edge, and phase flips every 8 clk
    // cycles, so a mark that differs from phase at a tick means that the ring made no such edge in the
    // last 0.8 us. The first tick after the start only flips phase, so each ring has until the second
    // tick, 1.1 us after arm, to make its first mark.
    logic phase;
    logic ptat_mark, flat_mark;

    always_ff @(negedge timer[2] or negedge busy) begin
        if (!busy) begin
            phase   <= 1'b0;
            stalled <= 1'b0;
        end else begin
            stalled <= (ptat_mark != phase) || (flat_mark != phase);
            phase   <= !phase;
        end
    end

    // clk domain: PTAT count held at the window's end
    // Once the request's fall has come through the synchroniser, the PTAT gate has been closed for two clk
    // cycles and the count has settled. It is taken here on the edge at which arm falls, through a gate
    // of its own, so the end probe can move the counter while code reads the held value. The count
    // reaches the hold registers and the probe compare only while the clk domain listens, outside the
    // window or once it has ended, so their inputs stay still while the PTAT ring counts.
    logic [16:0] ptat_count;
    logic        listen;
    logic [16:0] ptat_heard;
    logic        hold;
    logic [16:0] code_held;

    assign listen     = !arm || finished_sync;
    assign ptat_heard = ptat_count & {17{listen}};

    held_register #(.WIDTH(17)) hold_register (
        .clock  (control_clock),
        .take   (hold),
        .reset_n(reset_done),
        .d      (ptat_heard),
        .q      (code_held)
    );

    // clk domain: sequencer
    // After arm falls, end_step walks the end probe: the PTAT gate opens for one clk cycle, the count
    // settles for one more, alive takes whether it moved, and done or timeout follows.
    logic        probe;
    logic        alive;
    logic        flat_clear;
    logic        ptat_clear;
    logic [1:0]  end_step;
    logic        moved;

    assign accept = !busy && start && reset_done;
    assign hold   = busy && arm && finished_sync;
    assign moved  = end_step == 2'd3 ? |(ptat_heard[4:0] ^ code_held[4:0]) : |ptat_heard[4:0];

    always_ff @(posedge control_clock or negedge reset_done) begin
        if (!reset_done) begin
            busy       <= 1'b0;
            done       <= 1'b0;
            timeout    <= 1'b0;
            arm        <= 1'b0;
            probe      <= 1'b0;
            alive      <= 1'b0;
            flat_clear <= 1'b1;
            ptat_clear <= 1'b1;
            end_step   <= 2'd0;
        end else if (!busy) begin
            if (start) begin
                busy       <= 1'b1;
                done       <= 1'b0;
                timeout    <= 1'b0;
                flat_clear <= 1'b1;
                ptat_clear <= 1'b1;
            end
        end else if (arm) begin
            if (finished_sync) begin
                arm      <= 1'b0;
                end_step <= 2'd1;
            end else if (timer_expired || stalled) begin
                busy       <= 1'b0;
                done       <= 1'b1;
                timeout    <= 1'b1;
                arm        <= 1'b0;
                flat_clear <= 1'b1;
                ptat_clear <= 1'b1;
            end
        end else begin
            case (timer)
                // The PTAT gate opens for one clk cycle, so a running ring leaves a count.
                STEP_PROBE: begin
                    flat_clear <= 1'b0;
                    ptat_clear <= 1'b0;
                    probe      <= 1'b1;
                end

                STEP_CLOSE: probe <= 1'b0;

                // The probe count has stood still since the gate closed, a ring period after the last
                // step. The clear that follows reaches the counter after alive has sampled it.
                STEP_CHECK: begin
                    alive      <= moved;
                    ptat_clear <= 1'b1;
                end

                STEP_RELEASE: ptat_clear <= 1'b0;

                STEP_ARM: begin
                    if (alive) begin
                        arm <= 1'b1;
                    end else begin
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        timeout    <= 1'b1;
                        flat_clear <= 1'b1;
                        ptat_clear <= 1'b1;
                    end
                end

                // After arm fell: the end probe. The PTAT count is held, so the probe's edges leave code
                // alone, and the flat gate has closed.
                default: begin
                    case (end_step)
                        2'd1: begin
                            probe    <= 1'b1;
                            end_step <= 2'd2;
                        end

                        2'd2: begin
                            probe    <= 1'b0;
                            end_step <= 2'd3;
                        end

                        // The count has stood still since the gate closed, a ring period after the
                        // last step, and a running ring moved it by at least three edges.
                        2'd3: begin
                            alive    <= moved;
                            end_step <= 2'd0;
                        end

                        default: begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            if (!alive) begin
                                timeout    <= 1'b1;
                                flat_clear <= 1'b1;
                                ptat_clear <= 1'b1;
                            end
                        end
                    endcase
                end
            endcase
        end
    end

    // flat domain: window count and request
    logic        flat_gated;
    logic [16:0] window_count;

    clock_gate flat_gate (
        .clock (clk_flat),
        .enable(arm),
        .gated (flat_gated)
    );

    ripple_counter #(.WIDTH(17)) window_counter (
        .clock (flat_gated),
        .enable(1'b1),
        .clear (flat_clear),
        .count (window_count)
    );

    // Window end. Only the low four count bits are compared at the ring rate. The upper bits ripple
    // for up to a whole flat cycle after count[3] falls, so they are compared just before they move,
    // on that edge, against the window's upper bits less one. rolled marks the first such edge, and
    // before it the upper bits are zero. The 17-bit count never wraps, so the request never re-arms.
    logic [12:0] window_high_last;
    logic        rolled;
    logic        high_reached;
    logic        high_match;
    logic        window_end;
    logic        window_first;
    logic        request;

    assign window_high_last = {1'b0, window_length[15:4]} - 13'd1;

    always_ff @(negedge window_count[3] or posedge flat_clear) begin
        if (flat_clear) begin
            rolled       <= 1'b0;
            high_reached <= 1'b0;
            flat_mark    <= 1'b0;
        end else begin
            rolled       <= 1'b1;
            high_reached <= window_count[16:4] == window_high_last;
            flat_mark    <= phase;
        end
    end

    assign high_match   = rolled ? high_reached : (window_length[15:4] == 12'd0);
    assign window_end   = high_match && (window_count[3:0] == window_length[3:0]);
    assign window_first = !rolled && (window_count[3:0] == 4'd0);

    // The request rises on the first gated flat edge and falls on the edge at which the count reaches
    // window, so it is high for exactly window flat cycles.
    always_ff @(posedge flat_gated or posedge flat_clear) begin
        if (flat_clear)
            request <= 1'b0;
        else
            request <= (request || window_first) && !window_end;
    end

    always_ff @(negedge request or posedge flat_clear) begin
        if (flat_clear)
            finished <= 1'b0;
        else
            finished <= 1'b1;
    end

    // PTAT domain: count
    logic ptat_gated;

    clock_gate ptat_gate (
        .clock (clk_ptat),
        .enable(request || probe),
        .gated (ptat_gated)
    );

    ripple_counter #(.WIDTH(17)) ptat_counter (
        .clock (ptat_gated),
        .enable(1'b1),
        .clear (ptat_clear),
        .count (ptat_count)
    );

    always_ff @(negedge ptat_count[3] or posedge ptat_clear) begin
        if (ptat_clear)
            ptat_mark <= 1'b0;
        else
            ptat_mark <= phase;
    end

    // code reads the held count once done has risen without timeout, and zero otherwise
    assign code = (done && !timeout) ? code_held : 17'd0;

endmodule


// Ripple counter: only the first stage runs on the clock, and each later stage toggles on the falling
// edge of the one before, so the count is valid only once the clock has stopped or the ripple settled.
module ripple_counter #(
    parameter int WIDTH = 16
) (
    input  logic             clock,
    input  logic             enable,
    input  logic             clear,
    output logic [WIDTH-1:0] count
);

    always_ff @(posedge clock or posedge clear) begin
        if (clear)
            count[0] <= 1'b0;
        else
            count[0] <= count[0] ^ enable;
    end

    for (genvar stage = 1; stage < WIDTH; stage++) begin : g_ripple
        always_ff @(negedge count[stage - 1] or posedge clear) begin
            if (clear)
                count[stage] <= 1'b0;
            else
                count[stage] <= ~count[stage];
        end
    end

endmodule


// Held register: takes d on the clock edges at which take is high, through a clock gate of its own, so
// its flip-flops are clocked only then.
module held_register #(
    parameter int WIDTH = 16
) (
    input  logic             clock,
    input  logic             take,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic gated;

    clock_gate gate (
        .clock (clock),
        .enable(take),
        .gated (gated)
    );

    always_ff @(posedge gated or negedge reset_n) begin
        if (!reset_n)
            q <= '0;
        else
            q <= d;
    end

endmodule


// Clock gate: the enable passes a latch that is open while the clock is low, so the gated clock
// keeps whole pulses.
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef TSENSE_KIT_CELLS
    // The platform lists the kit's integrated gate as dont_use, which only keeps the tools from
    // inserting it themselves. One cell draws less than a latch and an AND cell at the ring rate.
    sg13g2_lgcp_1 kit_gate (
        .CLK (clock),
        .GATE(enable),
        .GCLK(gated)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clock)
            enable_latched = enable;
    end

    assign gated = clock & enable_latched;
`endif

endmodule

`timescale 1ns/1ps

// Conversion control of tsense. An accepted start clears both ring domains, then the flat domain holds
// a count request for window flat cycles (at least 2) and until the PTAT domain has acknowledged it, and
// the PTAT domain counts its own cycles while the synchronised request is high. The PTAT count and the
// window count are ripple counters, so only the synchronisers and the first counter stage run at the ring
// rate. The end of the PTAT count returns to clk as done, and a clk-domain timer ends a conversion whose
// ring clock has stopped with timeout, clearing both ring domains until the next start.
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

    // Timer margin in clk cycles beyond window. The limit of window + 32 clk cycles ends a conversion
    // only when the flat ring runs below 10 MHz, three times under its slowest corner.
    localparam int TIMEOUT_MARGIN = 32;

    logic [15:0] window_length;
    assign window_length = (window < 16'd2) ? 16'd2 : window;

    // clk domain: reset release
    logic reset_meta, reset_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
        end
    end

    // clk domain: sequencer
    typedef enum logic [1:0] {IDLE, CLEAR, SETTLE, RUN} state_t;

    state_t      state;
    logic        ring_clear;
    logic        arm;
    logic [16:0] timer;
    logic        timer_expired;
    logic        finished_meta, finished_sync;
    logic        ptat_finished;
    logic        ack_late;
    logic        ptat_late;
    logic        conversion_late;

    assign conversion_late = ack_late || ptat_late;

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            finished_meta <= 1'b0;
            finished_sync <= 1'b0;
        end else begin
            finished_meta <= ptat_finished;
            finished_sync <= finished_meta;
        end
    end

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            state      <= IDLE;
            ring_clear <= 1'b1;
            arm        <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state      <= CLEAR;
                        ring_clear <= 1'b1;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        timeout    <= 1'b0;
                    end
                end

                // Release the ring domains one cycle before arm rises, while every flop there holds 0.
                CLEAR: begin
                    state      <= SETTLE;
                    ring_clear <= 1'b0;
                end

                SETTLE: begin
                    state <= RUN;
                    arm   <= 1'b1;
                end

                RUN: begin
                    // ack_late and ptat_late settled long before the PTAT count finished, so they need no
                    // synchroniser.
                    if (finished_sync) begin
                        state      <= IDLE;
                        arm        <= 1'b0;
                        ring_clear <= conversion_late;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        timeout    <= conversion_late;
                    end else if (timer_expired) begin
                        state      <= IDLE;
                        arm        <= 1'b0;
                        ring_clear <= 1'b1;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        timeout    <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // clk domain: overrun timer
    // The timer ripples like the ring counters to save clock power. It is cleared with the ring domains
    // and counts while armed, and its comparison is sampled one clk cycle after it last moved.
    ripple_counter #(.WIDTH(17)) timer_counter (
        .clock (clk),
        .enable(arm),
        .clear (ring_clear),
        .count (timer)
    );

    assign timer_expired = timer >= {1'b0, window_length} + TIMEOUT_MARGIN;

    // flat domain: request and window count
    logic        ptat_alive;
    logic        arm_flat;
    logic        ack_flat;
    logic        request;
    logic        request_started;
    logic [15:0] window_count;
    logic        ptat_enable;

    // arm_flat matters only until the request rises and ack_flat only until it is set, so each stops
    // its own clock there, which saves two registers at the ring rate.
    logic arm_clock, ack_clock;

    clock_gate arm_gate (
        .clock (clk_flat),
        .enable(!request_started),
        .gated (arm_clock)
    );

    clock_gate ack_gate (
        .clock (clk_flat),
        .enable(!ack_flat),
        .gated (ack_clock)
    );

    always_ff @(posedge arm_clock or posedge ring_clear) begin
        if (ring_clear)
            arm_flat <= 1'b0;
        else
            arm_flat <= arm;
    end

    always_ff @(posedge ack_clock or posedge ring_clear) begin
        if (ring_clear)
            ack_flat <= 1'b0;
        else
            ack_flat <= ptat_enable;
    end

    // Window end. The ripple of the upper count bits can take most of a flat cycle, so they are
    // sampled on the falling edge of window_count[0], two flat cycles after they last moved, and the
    // samples describe the count's next even and odd values. Only window_count[0] is read at the
    // ring rate.
    logic [16:0] window_last;
    logic [16:0] next_even;
    logic        even_reached, odd_reached;
    logic        window_reached;

    assign window_last = {1'b0, window_length} - 17'd1;
    assign next_even   = {window_count[15:1] + 16'd1, 1'b0};

    always_ff @(negedge window_count[0] or posedge ring_clear) begin
        if (ring_clear) begin
            even_reached <= 1'b0;
            odd_reached  <= 1'b0;
        end else begin
            even_reached <= next_even >= window_last;
            odd_reached  <= next_even + 17'd1 >= window_last;
        end
    end

    // Before the first sample the count is 0 or 1, and window_last is at least 1, so the cleared
    // registers are right except for an odd count with window_last of 1, which is ORed in.
    assign window_reached = window_count[0] ? (odd_reached || window_last == 17'd1) : even_reached;

    // The request falls after exactly window_length cycles when the acknowledge came in time, and
    // later otherwise.
    always_ff @(posedge clk_flat or posedge ring_clear) begin
        if (ring_clear)
            request <= 1'b0;
        else if (!request)
            request <= arm_flat && !request_started;
        else
            request <= !(ack_flat && window_reached);
    end

    // A PTAT ring with no edge between the clear and the rise of the request started inside the window,
    // so its count is short and the conversion ends with timeout. The clear ends at least one clk cycle
    // before the request, so a running ring has set ptat_alive by then. ptat_alive can change as the
    // request rises only when the ring starts at that moment, and either value is then right to one count.
    always_ff @(posedge request or posedge ring_clear) begin
        if (ring_clear) begin
            request_started <= 1'b0;
            ptat_late       <= 1'b0;
        end else begin
            request_started <= 1'b1;
            ptat_late       <= !ptat_alive;
        end
    end

    // A PTAT ring that starts only after the window count passed 16 would give a short count, so the
    // conversion then ends with timeout. A running ring acknowledges within about 7 flat cycles.
    always_ff @(negedge window_count[3] or posedge ring_clear) begin
        if (ring_clear)
            ack_late <= 1'b0;
        else
            ack_late <= ack_late || !ack_flat;
    end

    ripple_counter #(.WIDTH(16)) window_counter (
        .clock (clk_flat),
        .enable(request),
        .clear (ring_clear),
        .count (window_count)
    );

    // PTAT domain: request synchroniser and count
    logic        request_meta;
    logic [16:0] ptat_count;

    always_ff @(posedge clk_ptat or posedge ring_clear) begin
        if (ring_clear) begin
            request_meta <= 1'b0;
            ptat_enable  <= 1'b0;
        end else begin
            request_meta <= request;
            ptat_enable  <= request_meta;
        end
    end

    // ptat_alive stops its own clock once set, so it draws no power at the ring rate after the
    // ring's first edge.
    logic alive_clock;

    clock_gate alive_gate (
        .clock (clk_ptat),
        .enable(!ptat_alive),
        .gated (alive_clock)
    );

    always_ff @(posedge alive_clock or posedge ring_clear) begin
        if (ring_clear)
            ptat_alive <= 1'b0;
        else
            ptat_alive <= 1'b1;
    end

    ripple_counter #(.WIDTH(17)) ptat_counter (
        .clock (clk_ptat),
        .enable(ptat_enable),
        .clear (ring_clear),
        .count (ptat_count)
    );

    always_ff @(negedge ptat_enable or posedge ring_clear) begin
        if (ring_clear)
            ptat_finished <= 1'b0;
        else
            ptat_finished <= 1'b1;
    end

    assign code = ptat_count;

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


// Clock gate: the enable passes a latch that is open while the clock is low, so the gated clock
// keeps whole pulses.
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    always_latch begin
        if (!clock)
            enable_latched = enable;
    end

    assign gated = clock & enable_latched;

endmodule

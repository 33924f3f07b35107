`timescale 1ns/1ps

// Ring clock with a fixed frequency, started and stopped by the testbench
module ring_source #(
    parameter real OFFSET = 0.0
) (
    output logic clock
);

    real     period = 20.0;
    real     origin = 0.0;
    bit      running = 1'b0;
    bit      idle = 1'b1;
    longint  toggles = 0;

    initial clock = 1'b0;

    // Edges fall on a 2 ps grid plus OFFSET in ns. The PTAT source sits 1 ps off the flat one, so the two
    // rings never switch in the same time step and the order of their edges is never left to the simulator.
    function automatic real edge_time(input longint index);
        return 0.002 * $floor((origin + index * period / 2.0) / 0.002 + 0.5) + OFFSET;
    endfunction

    always begin
        if (!running) begin
            idle = 1'b1;
            wait (running);
            idle = 1'b0;
        end else begin
            #(edge_time(toggles) - $realtime);
            if (running) begin
                clock = ~clock;
                toggles++;
            end
        end
    end

    // The clock holds its level while stopped and toggles first delay ns after the call.
    task automatic run(input real frequency_mhz, input real delay);
        running = 1'b0;
        wait (idle);
        period = 1000.0 / frequency_mhz;
        origin = $realtime + delay;
        toggles = 0;
        running = 1'b1;
    endtask

    task automatic stop();
        running = 1'b0;
        wait (idle);
    endtask

endmodule


module tsense_ctrl_check;

    localparam real CLK_PERIOD = 100.0;
    localparam int  CODE_LIMIT = 1 << 17;
    localparam int  EDGE_LIMIT = 1 << 18;
    localparam int  TIMER_MARGIN = 32;
    localparam int  WATCHDOG_CYCLES = 4000000;
    localparam int  RANDOM_CONVERSIONS = 48;

    // Sequence of the clk domain, in clk cycles after the accepted start: the PTAT gate's probe is open
    // from cycle 1 to cycle 2, and arm rises at cycle 5. After the request's fall, the synchroniser, the
    // end probe and its check take up to END_CYCLES more.
    localparam int  PROBE_CYCLE = 1;
    localparam int  ARM_CYCLES = 5;
    localparam int  END_CYCLES = 7;

    // A stall of this length or more inside the window must end the conversion with timeout.
    localparam real STALL_SEEN = 1600.0;

    // Ring frequencies in MHz at the corners (slow, -20 C and fast, 100 C) and at 25 C typical, from the
    // conversion and supply benches of the whole circuit on transistors, with the core, converter and
    // start-up extracted (sign-off run on commit 9dc2142), and the fastest ring allowed anywhere
    localparam real PTAT_SLOW = 33.6;
    localparam real PTAT_FAST = 94.5;
    localparam real FLAT_SLOW = 37.4;
    localparam real FLAT_FAST = 79.6;
    localparam real PTAT_TYPICAL = 53.4;
    localparam real FLAT_TYPICAL = 51.9;
    localparam real RING_LIMIT = 120.0;

    // Edges closer than this to a clk edge may fall on either side of it.
    localparam real TIE = 0.0005;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [15:0] window = 16'd0;
    logic        clk_ptat, clk_flat;
    logic        busy, done, timeout;
    logic [16:0] code;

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

    ring_source #(.OFFSET(0.001))  ptat_ring (.clock(clk_ptat));
    ring_source #(.OFFSET(0.0))    flat_ring (.clock(clk_flat));

    // watchdog
    int clk_cycles = 0;

    always @(posedge clk) begin
        clk_cycles++;
        if (clk_cycles > WATCHDOG_CYCLES) begin
            $display("watchdog: the bench did not end within %0d clk cycles", WATCHDOG_CYCLES);
            $fatal(1, "tsense_ctrl check bench stopped by its watchdog");
        end
    end

    // edge record of one conversion
    real ptat_times [EDGE_LIMIT];
    real flat_times [EDGE_LIMIT];
    int  ptat_before [EDGE_LIMIT];
    int  ptat_edges = 0;
    int  flat_edges = 0;
    bit  recording = 1'b0;
    bit  record_full = 1'b0;

    always @(posedge clk_ptat) begin
        if (recording) begin
            if (ptat_edges < EDGE_LIMIT) begin
                ptat_times[ptat_edges] = $realtime;
                ptat_edges++;
            end else
                record_full = 1'b1;
        end
    end

    // ptat_before[n] is the number of PTAT edges up to flat edge n.
    always @(posedge clk_flat) begin
        if (recording) begin
            if (flat_edges < EDGE_LIMIT) begin
                flat_times[flat_edges] = $realtime;
                ptat_before[flat_edges] = ptat_edges;
                flat_edges++;
            end else
                record_full = 1'b1;
        end
    end

    // checks
    int seed = 7;
    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'($urandom(seed)) / 4294967296.0;
    endfunction

    function automatic int effective(input logic [15:0] length);
        return (length < 16'd2) ? 2 : int'(length);
    endfunction

    // Reduction XOR is x when any bit is x or z. Icarus 13 gave wrong $isunknown results on concatenations.
    function automatic bit outputs_known();
        logic [19:0] outputs;
        outputs = {busy, done, timeout, code};
        return (^outputs) !== 1'bx;
    endfunction

    // rings
    real ptat_mhz = PTAT_TYPICAL;
    real flat_mhz = FLAT_TYPICAL;

    // Both rings restart with a random phase, so every conversion sees its own edge alignment.
    task automatic set_rings(input real ptat_frequency, input real flat_frequency);
        ptat_mhz = ptat_frequency;
        flat_mhz = flat_frequency;
        ptat_ring.run(ptat_mhz, uniform(0.0, 1000.0 / ptat_mhz));
        flat_ring.run(flat_mhz, uniform(0.0, 1000.0 / flat_mhz));
        repeat (2) @(posedge clk);
    endtask

    // conversion
    real accepted;
    real finished;
    int  latency;

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(posedge clk) accepted = $realtime;
        @(negedge clk) start = 1'b0;
    endtask

    // The window pin and start written together inside the clk cycle before the accepting edge, no
    // earlier than the 20 ns input delay that the constraints allow after the edge before
    task automatic pulse_start_with_window(input logic [15:0] length);
        @(posedge clk);
        #(uniform(20.0, 90.0));
        window = length;
        start = 1'b1;
        @(posedge clk) accepted = $realtime;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic begin_record();
        @(negedge clk);
        ptat_edges = 0;
        flat_edges = 0;
        record_full = 1'b0;
        recording = 1'b1;
    endtask

    // Waits for done at the falling clk edges, at most limit clk cycles after the accepted start. latency
    // counts the clk cycles from the accepted start to the rising edge of done.
    task automatic wait_done(input int limit, input bit restart_while_busy);
        int cycles;
        cycles = $rtoi(($realtime - accepted) / CLK_PERIOD);
        while (!(done === 1'b1) && cycles < limit) begin
            @(negedge clk);
            cycles++;
            if (restart_while_busy && busy === 1'b1 && cycles % 37 == 0) begin
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                cycles++;
            end
        end
        finished = $realtime;
        latency = $rtoi((finished - accepted) / CLK_PERIOD);
        recording = 1'b0;
    endtask

    function automatic int wait_limit(input logic [15:0] length);
        return effective(length) + ARM_CYCLES + TIMER_MARGIN + 100;
    endfunction

    // Latest done of a conversion with both rings running: the set-up, one flat cycle to the request,
    // the window, and the synchroniser and settling cycles after it.
    function automatic int latency_limit(input int length);
        return ARM_CYCLES + $rtoi($ceil((length + 1) * 1000.0 / flat_mhz / CLK_PERIOD)) + END_CYCLES;
    endfunction

    // Reference model of the count. arm rises ARM_CYCLES clk cycles after the accepted start, and the
    // request rises at the first flat edge after it (either of two when that edge falls on arm's own clk
    // edge) and falls window flat edges later. code is the number of PTAT edges between the two. The
    // PTAT ring must have had an edge while the probe was open, or the conversion ends with timeout.
    int model_low;
    int model_high;
    int model_requests;
    bit model_alive;

    function automatic bit model_matches(input int length, input int seen);
        real arm_time, probe_open, probe_close;
        bit  matched;
        arm_time = accepted + ARM_CYCLES * CLK_PERIOD;
        probe_open = accepted + PROBE_CYCLE * CLK_PERIOD;
        probe_close = probe_open + CLK_PERIOD;
        model_low = CODE_LIMIT;
        model_high = -1;
        model_requests = 0;
        matched = 1'b0;

        model_alive = 1'b0;
        for (int edge_index = 0; edge_index < ptat_edges; edge_index++)
            if (ptat_times[edge_index] > probe_open && ptat_times[edge_index] < probe_close)
                model_alive = 1'b1;

        for (int rise = 0; rise < flat_edges; rise++) begin
            int fall, count;
            if (flat_times[rise] < arm_time - TIE)
                continue;
            if (model_requests > 0 && flat_times[rise - 1] > arm_time + TIE)
                break;
            fall = rise + length;
            if (fall >= flat_edges || flat_times[fall] >= finished)
                break;
            count = ptat_before[fall] - ptat_before[rise];
            model_requests++;
            if (count < model_low) model_low = count;
            if (count > model_high) model_high = count;
            if (count == seen) matched = 1'b1;
        end
        return matched && model_alive && !record_full;
    endfunction

    // One conversion with both rings running, checked against the model and against window*X. With
    // change_to at 0 or above, the window pin takes that value at a random time while busy, and the code
    // must still follow the window of the start. With write_at_start, the window pin is written in the
    // clk cycle of the start.
    task automatic convert_and_check(input string name, input logic [15:0] length, input bit restart_while_busy,
                                     input int tolerance = 0, input int change_to = -1,
                                     input bit write_at_start = 1'b0);
        int     length_used;
        int     seen;
        real    ideal;
        real    change_delay;
        bit     accepted_ok, ended_ok, matched, near_ideal, held, changed_ok;
        logic   busy_then, done_then, timeout_then;
        string  detail;

        length_used = effective(length);
        if (write_at_start) begin
            begin_record();
            pulse_start_with_window(length);
        end else begin
            window = length;
            begin_record();
            pulse_start();
        end
        changed_ok = 1'b1;
        if (change_to >= 0) begin
            change_delay = uniform(50.0, 0.97 * (ARM_CYCLES * CLK_PERIOD + length_used * 1000.0 / flat_mhz));
            fork
                begin
                    #(change_delay);
                    window = change_to[15:0];
                    if (busy !== 1'b1)
                        changed_ok = 1'b0;
                end
            join_none
        end
        busy_then = busy;
        done_then = done;
        timeout_then = timeout;
        accepted_ok = busy_then === 1'b1 && done_then === 1'b0 && timeout_then === 1'b0;
        wait_done(wait_limit(length), restart_while_busy);

        seen = int'(code);
        ended_ok = done === 1'b1 && timeout === 1'b0 && busy === 1'b0 && outputs_known()
                   && latency <= latency_limit(length_used);
        matched = model_matches(length_used, seen)
                  || (tolerance > 0 && model_requests > 0 && model_alive && !record_full
                      && seen >= model_low - tolerance && seen <= model_high + tolerance);

        // The request lasts exactly window flat cycles, so code is within one of window*X.
        ideal = length_used * ptat_mhz / flat_mhz;
        near_ideal = seen >= ideal - 1.0 && seen <= ideal + 1.0;

        repeat (4) @(negedge clk);
        held = done === 1'b1 && busy === 1'b0 && int'(code) == seen;
        if (change_to >= 0)
            changed_ok = changed_ok && window === change_to[15:0];

        detail = $sformatf("window=%0d ptat=%.2f flat=%.2f MHz code=%0d model=%0d..%0d over %0d requests ideal=%.2f done=%b timeout=%b busy=%b latency=%0d clk",
                           length, ptat_mhz, flat_mhz, seen, model_low, model_high, model_requests, ideal,
                           done, timeout, busy, latency);
        if (change_to >= 0)
            detail = {detail, $sformatf(" window pin set to %0d at %.0f ns after the start", change_to, change_delay)};
        if (!changed_ok)
            detail = {detail, " (the change did not fall while busy)"};
        if (!accepted_ok)
            detail = {detail, $sformatf(" not accepted (busy=%b done=%b timeout=%b after start)", busy_then, done_then, timeout_then)};
        if (!held)
            detail = {detail, " code or done not held"};
        check(name, accepted_ok && ended_ok && matched && near_ideal && held && changed_ok, detail);
    endtask

    // A conversion that must end with timeout, by the stall watch or at the latest by the timer.
    task automatic check_timeout(input string name, input logic [15:0] length);
        int    limit;
        bit    ended_ok;
        limit = effective(length) + ARM_CYCLES + TIMER_MARGIN;
        ended_ok = done === 1'b1 && timeout === 1'b1 && busy === 1'b0 && outputs_known() && latency <= limit + 2;
        check(name, ended_ok, $sformatf("window=%0d done=%b timeout=%b busy=%b latency=%0d clk, limit %0d clk",
                                        length, done, timeout, busy, latency, limit));
    endtask

    task automatic stopped_ring(input string name, input bit stop_ptat, input int stop_after, input logic [15:0] length);
        window = length;
        if (stop_after == 0) begin
            if (stop_ptat) ptat_ring.stop(); else flat_ring.stop();
        end
        begin_record();
        pulse_start();
        if (stop_after > 0) begin
            repeat (stop_after) @(negedge clk);
            if (stop_ptat) ptat_ring.stop(); else flat_ring.stop();
        end
        wait_done(wait_limit(length), 1'b0);
        check_timeout(name, length);
    endtask

    // A PTAT ring that stops for good once a fraction of the window has passed after arm. Late stops
    // come after the stall watch's last tick, and the end probe must find the ring dead.
    task automatic ptat_stops_for_good(input string name, input real fraction, input logic [15:0] length);
        real stop_delay;
        window = length;
        begin_record();
        pulse_start();
        stop_delay = ARM_CYCLES * CLK_PERIOD + fraction * effective(length) * 1000.0 / flat_mhz;
        #(stop_delay - ($realtime - accepted));
        ptat_ring.stop();
        wait_done(wait_limit(length), 1'b0);
        check_timeout(name, length);
        check({name, "_code"}, code === 17'd0, $sformatf("stop at %.1f%% of the window, %.0f ns after the start: code=%0d",
                                                      100.0 * fraction, stop_delay, code));
        set_rings(ptat_mhz, flat_mhz);
    endtask

    // A ring that starts delay ns after the accepted start. A PTAT ring that missed the probe must end
    // the conversion with timeout, and one that made it must give the model's code. A late flat ring
    // only delays the window.
    task automatic late_ring(input string name, input bit late_ptat, input real delay, input logic [15:0] length);
        int    seen;
        bit    matched, ended_ok;
        string detail;
        window = length;
        if (late_ptat) ptat_ring.stop(); else flat_ring.stop();
        begin_record();
        fork
            pulse_start();
            begin
                @(negedge clk);
                @(posedge clk);
                if (late_ptat) ptat_ring.run(ptat_mhz, delay); else flat_ring.run(flat_mhz, delay);
            end
        join
        wait_done(wait_limit(length), 1'b0);
        seen = int'(code);
        matched = model_matches(effective(length), seen);
        ended_ok = done === 1'b1 && busy === 1'b0 && outputs_known();
        detail = $sformatf("delay=%.1f ns window=%0d code=%0d model=%0d..%0d over %0d requests done=%b timeout=%b busy=%b latency=%0d clk",
                           delay, length, seen, model_low, model_high, model_requests, done, timeout, busy, latency);
        if (late_ptat && !model_alive)
            check(name, ended_ok && timeout === 1'b1, {detail, " missed the probe"});
        else if (late_ptat)
            check(name, ended_ok && timeout === 1'b0 && matched, detail);
        else
            check(name, ended_ok && timeout === 1'b0 && matched, detail);
        set_rings(ptat_mhz, flat_mhz);
    endtask

    // Rings restarted with set phases, for sweeps of the edge alignment
    task automatic set_ring_phases(input real ptat_frequency, input real flat_frequency, input real ptat_delay,
                                   input real flat_delay);
        ptat_mhz = ptat_frequency;
        flat_mhz = flat_frequency;
        @(negedge clk);
        fork
            ptat_ring.run(ptat_mhz, ptat_delay);
            flat_ring.run(flat_mhz, flat_delay);
        join
        repeat (2) @(posedge clk);
    endtask

    // A ring that stops for stall_ns, stall_after clk cycles into the conversion, and runs on after it
    task automatic stalled_ring(input string name, input bit stall_ptat, input int stall_after, input real stall_ns,
                                input logic [15:0] length);
        window = length;
        begin_record();
        pulse_start();
        repeat (stall_after) @(negedge clk);
        if (stall_ptat) ptat_ring.stop(); else flat_ring.stop();
        #(stall_ns);
        if (stall_ptat) ptat_ring.run(ptat_mhz, 0.0); else flat_ring.run(flat_mhz, 0.0);
        wait_done(wait_limit(length), 1'b0);
        check_timeout(name, length);
        set_rings(ptat_mhz, flat_mhz);
    endtask

    // A PTAT stall shorter than the stall watch can see. The count then stays exact for the edges that
    // came, so it matches the model and falls short of window*X.
    task automatic unseen_stall(input string name, input int stall_after, input real stall_ns, input logic [15:0] length);
        int    seen;
        real   ideal;
        bit    matched, ended_ok;
        window = length;
        begin_record();
        pulse_start();
        repeat (stall_after) @(negedge clk);
        ptat_ring.stop();
        #(stall_ns);
        ptat_ring.run(ptat_mhz, 0.0);
        wait_done(wait_limit(length), 1'b0);
        seen = int'(code);
        matched = model_matches(effective(length), seen);
        ideal = effective(length) * ptat_mhz / flat_mhz;
        ended_ok = done === 1'b1 && timeout === 1'b0 && busy === 1'b0 && outputs_known();
        check(name, ended_ok && matched && seen < ideal - 1.0,
              $sformatf("stall=%.0f ns window=%0d code=%0d model=%0d..%0d ideal=%.2f done=%b timeout=%b busy=%b",
                        stall_ns, length, seen, model_low, model_high, ideal, done, timeout, busy));
        set_rings(ptat_mhz, flat_mhz);
    endtask

    // clk cycles after the accepted start at which a fraction of the window has passed
    function automatic int window_cycles(input real fraction, input int length);
        return ARM_CYCLES + $rtoi(fraction * length * 1000.0 / flat_mhz / CLK_PERIOD);
    endfunction

    task automatic check_idle(input string name);
        check(name, outputs_known() && busy === 1'b0 && done === 1'b0 && timeout === 1'b0,
              $sformatf("busy=%b done=%b timeout=%b code=%0d", busy, done, timeout, code));
    endtask

    // Checks the outputs shortly after an asynchronous reset, then releases it off the clk edge.
    task automatic reset_and_check(input string name);
        #(uniform(1.0, 90.0));
        rst_n = 1'b0;
        #5;
        check({name, "_cleared"}, outputs_known() && busy === 1'b0 && done === 1'b0 && timeout === 1'b0 && code === 17'd0,
              $sformatf("5 ns into reset: busy=%b done=%b timeout=%b code=%0d", busy, done, timeout, code));
        repeat (3) @(posedge clk);
        #(uniform(1.0, 90.0));
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        check_idle({name, "_released"});
    endtask

    // corner pairs of the fixed cases
    string pair_names [7];
    real   pair_ptat [7];
    real   pair_flat [7];

    initial begin
        pair_names = '{"typical_x1p03", "x0p93", "x1p22", "both_slow", "both_fast", "ptat_slow_flat_fast", "ptat_fast_flat_slow"};
        pair_ptat = '{PTAT_TYPICAL, 0.93 * FLAT_TYPICAL, 1.22 * FLAT_TYPICAL, PTAT_SLOW, PTAT_FAST, PTAT_SLOW, PTAT_FAST};
        pair_flat = '{FLAT_TYPICAL, FLAT_TYPICAL, FLAT_TYPICAL, FLAT_SLOW, FLAT_FAST, FLAT_FAST, FLAT_SLOW};
    end

    // activity mode: reset, one conversion and a VCD of the dut from the start pulse to done
    task automatic activity();
        string vcd_path;
        real   ptat_frequency, flat_frequency;
        int    length;
        if (!$value$plusargs("vcd=%s", vcd_path) || !$value$plusargs("ptat_mhz=%f", ptat_frequency)
            || !$value$plusargs("flat_mhz=%f", flat_frequency) || !$value$plusargs("window=%d", length))
            $fatal(1, "activity mode needs +vcd=PATH +ptat_mhz=F +flat_mhz=F +window=N");
        if (length < 0 || length > 65535 || ptat_frequency <= 0.0 || flat_frequency <= 0.0)
            $fatal(1, "activity mode: window %0d or frequencies %f, %f out of range", length, ptat_frequency, flat_frequency);

        rst_n = 1'b0;
        set_rings(ptat_frequency, flat_frequency);
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);

        window = length[15:0];
        $dumpfile(vcd_path);
        @(negedge clk);
        $dumpvars(0, tsense_ctrl_check.dut);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait_done(wait_limit(length[15:0]), 1'b0);
        $dumpflush;
        $display("activity: window=%0d ptat=%.2f MHz flat=%.2f MHz code=%0d done=%b timeout=%b after %0d clk cycles",
                 length, ptat_frequency, flat_frequency, code, done, timeout, latency);
        if (done !== 1'b1 || timeout !== 1'b0)
            $fatal(1, "activity conversion did not end with done and without timeout");
    endtask

    initial begin
        if ($test$plusargs("activity")) begin
            activity();
            $finish(0);
        end
        void'($value$plusargs("seed=%d", seed));

        // reset
        rst_n = 1'b0;
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        repeat (3) @(posedge clk);
        #1;
        check("reset_outputs", outputs_known() && busy === 1'b0 && done === 1'b0 && timeout === 1'b0 && code === 17'd0,
              $sformatf("busy=%b done=%b timeout=%b code=%0d during reset", busy, done, timeout, code));
        #(37.0) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check_idle("reset_release");

        // fixed windows at the corner pairs
        foreach (pair_names[index]) begin
            set_rings(pair_ptat[index], pair_flat[index]);
            convert_and_check({pair_names[index], "_window_0"}, 16'd0, 1'b0);
            convert_and_check({pair_names[index], "_window_1"}, 16'd1, 1'b0);
            convert_and_check({pair_names[index], "_window_2"}, 16'd2, 1'b0);
            convert_and_check({pair_names[index], "_window_3"}, 16'd3, 1'b0);
            convert_and_check({pair_names[index], "_window_17"}, 16'd17, 1'b0);
            convert_and_check({pair_names[index], "_window_12500"}, 16'd12500, 1'b0);
            // 65535 cycles at X = 2.5 would overflow the 17-bit code, far outside the rings' X range.
            if (pair_ptat[index] / pair_flat[index] < 2.0)
                convert_and_check({pair_names[index], "_window_65535"}, 16'd65535, 1'b0);
        end

        // random frequencies, windows and phases
        for (int index = 0; index < RANDOM_CONVERSIONS; index++) begin
            logic [15:0] length;
            set_rings(uniform(PTAT_SLOW, PTAT_FAST), uniform(FLAT_SLOW, FLAT_FAST));
            if (index % 4 == 0)
                length = $urandom(seed) % 21;
            else
                length = $rtoi($exp(uniform($ln(20.0), $ln(20000.0))));
            convert_and_check($sformatf("random_%0d", index), length, 1'b0);
        end

        // start while busy
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        convert_and_check("start_while_busy_window_2", 16'd2, 1'b1);
        convert_and_check("start_while_busy_window_1000", 16'd1000, 1'b1);
        set_rings(PTAT_SLOW, FLAT_FAST);
        convert_and_check("start_while_busy_slow_ptat", 16'd300, 1'b1);
        repeat (40) @(negedge clk);
        check("start_while_busy_not_queued", busy === 1'b0 && done === 1'b1,
              $sformatf("40 clk cycles after done: busy=%b done=%b", busy, done));

        // reset in the middle of a conversion, before it and after it
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        window = 16'd12500;
        pulse_start();
        repeat (200 + $urandom(seed) % 1000) @(posedge clk);
        reset_and_check("reset_while_counting");
        convert_and_check("after_reset_while_counting", 16'd2000, 1'b0);
        pulse_start();
        reset_and_check("reset_after_start");
        convert_and_check("after_reset_after_start", 16'd500, 1'b0);
        reset_and_check("reset_while_done");
        convert_and_check("after_reset_while_done", 16'd2, 1'b0);

        // stopped rings
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        stopped_ring("ptat_stopped_before_start", 1'b1, 0, 16'd250);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        convert_and_check("ptat_restarted", 16'd250, 1'b0);
        stopped_ring("flat_stopped_before_start", 1'b0, 0, 16'd250);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        convert_and_check("flat_restarted", 16'd250, 1'b0);
        stopped_ring("ptat_stopped_while_counting", 1'b1, 20, 16'd1000);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        convert_and_check("ptat_restarted_after_count", 16'd1000, 1'b0);
        stopped_ring("flat_stopped_while_counting", 1'b0, 20, 16'd1000);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        convert_and_check("flat_restarted_after_count", 16'd1000, 1'b0);
        stopped_ring("ptat_stopped_window_0", 1'b1, 0, 16'd0);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        ptat_ring.stop();
        stopped_ring("both_stopped_window_65535", 1'b0, 0, 16'd65535);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        convert_and_check("both_restarted", 16'd12500, 1'b0);

        // rings that stop after 80% of the window at the fast corner
        set_rings(PTAT_FAST, FLAT_FAST);
        stopped_ring("ptat_stopped_late_in_window", 1'b1, window_cycles(0.8, 1000), 16'd1000);
        set_rings(PTAT_FAST, FLAT_FAST);
        stopped_ring("flat_stopped_late_in_window", 1'b0, window_cycles(0.8, 1000), 16'd1000);

        // 2 us stalls inside the window, and a PTAT stall too short to be seen
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        stalled_ring("ptat_stall_2us", 1'b1, window_cycles(0.4, 1000), 2000.0, 16'd1000);
        stalled_ring("flat_stall_2us", 1'b0, window_cycles(0.4, 1000), 2000.0, 16'd1000);
        set_rings(PTAT_FAST, FLAT_SLOW);
        stalled_ring("ptat_stall_2us_fast", 1'b1, window_cycles(0.5, 1000), 2000.0, 16'd1000);
        set_rings(PTAT_SLOW, FLAT_FAST);
        stalled_ring("flat_stall_2us_fast", 1'b0, window_cycles(0.5, 1000), 2000.0, 16'd1000);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        unseen_stall("ptat_stall_200ns_unseen", window_cycles(0.5, 1000), 200.0, 16'd1000);
        convert_and_check("after_stalls", 16'd1000, 1'b0);

        // PTAT rings that stop for good near the window's end, at the slow and the fast rate pairs, in a
        // window of 2,000 flat cycles and in the 12,500 of a 250 us conversion
        begin
            real fractions [4];
            string labels [4];
            fractions = '{0.90, 0.95, 0.97, 0.99};
            labels = '{"90", "95", "97", "99"};
            foreach (fractions[index]) begin
                set_rings(PTAT_SLOW, FLAT_SLOW);
                ptat_stops_for_good({"ptat_stops_at_", labels[index], "_slow"}, fractions[index], 16'd2000);
                set_rings(PTAT_FAST, FLAT_FAST);
                ptat_stops_for_good({"ptat_stops_at_", labels[index], "_fast"}, fractions[index], 16'd2000);
            end
            set_rings(PTAT_SLOW, FLAT_SLOW);
            ptat_stops_for_good("ptat_stops_at_99_slow_window_12500", 0.99, 16'd12500);
            set_rings(PTAT_FAST, FLAT_FAST);
            ptat_stops_for_good("ptat_stops_at_99_fast_window_12500", 0.99, 16'd12500);
            convert_and_check("after_late_stops", 16'd2000, 1'b0);
        end

        // The window pin changed while busy, to a smaller and to a larger value, at the slow, fast and
        // typical rate pairs; then a start accepted right after the conversion, which takes the changed
        // value, and one with the pin written in the clk cycle of the start.
        for (int index = 0; index < 3; index++) begin
            int smaller, larger;
            set_rings(index == 0 ? PTAT_SLOW : index == 1 ? PTAT_FAST : PTAT_TYPICAL,
                      index == 0 ? FLAT_SLOW : index == 1 ? FLAT_FAST : FLAT_TYPICAL);
            smaller = 2 + $urandom(seed) % 300;
            larger = 3000 + $urandom(seed) % 20000;
            convert_and_check($sformatf("window_smaller_while_busy_%0d", index), 16'd2000, 1'b0, 0, smaller);
            convert_and_check($sformatf("start_after_smaller_%0d", index), smaller[15:0], 1'b0);
            convert_and_check($sformatf("window_larger_while_busy_%0d", index), 16'd1000, 1'b0, 0, larger);
            convert_and_check($sformatf("start_after_larger_%0d", index), larger[15:0], 1'b0);
            convert_and_check($sformatf("window_zero_while_busy_%0d", index), 16'd500, 1'b0, 0, 0);
            convert_and_check($sformatf("window_written_at_start_%0d", index), 16'(5 + $urandom(seed) % 3000), 1'b0,
                              0, -1, 1'b1);
        end

        // the longest windows at the fastest flat rate, where the flat count runs on past 65,535
        set_rings(PTAT_FAST, RING_LIMIT);
        convert_and_check("fastest_flat_window_65535", 16'd65535, 1'b0);
        convert_and_check("fastest_flat_window_65520", 16'd65520, 1'b0);

        // the request's edges swept across one PTAT period, at the slow and the fast corner rates
        for (int step = 0; step < 32; step++) begin
            set_ring_phases(PTAT_SLOW, FLAT_SLOW, 3.0 + step * 1000.0 / PTAT_SLOW / 32.0, 3.0);
            convert_and_check($sformatf("request_sweep_slow_%0d", step), 16'd40, 1'b0, 1);
        end
        for (int step = 0; step < 32; step++) begin
            set_ring_phases(PTAT_FAST, FLAT_FAST, 3.0 + step * 1000.0 / PTAT_FAST / 32.0, 3.0);
            convert_and_check($sformatf("request_sweep_fast_%0d", step), 16'd40, 1'b0, 1);
        end

        // late rings, stepped over the probe, arm and the request
        set_rings(PTAT_FAST, FLAT_SLOW);
        for (int step = 0; step < 40; step++)
            late_ring($sformatf("ptat_late_fast_%0d", step), 1'b1, 20.0 * step + uniform(0.0, 20.0), 16'd40);
        set_rings(PTAT_SLOW, FLAT_FAST);
        for (int step = 0; step < 40; step++)
            late_ring($sformatf("ptat_late_slow_%0d", step), 1'b1, 20.0 * step + uniform(0.0, 20.0), 16'd40);
        set_rings(PTAT_TYPICAL, FLAT_TYPICAL);
        late_ring("ptat_late_after_window", 1'b1, 3000.0, 16'd40);
        for (int step = 0; step < 8; step++)
            late_ring($sformatf("flat_late_%0d", step), 1'b0, 100.0 * step + uniform(0.0, 100.0), 16'd40);
        convert_and_check("after_late_rings", 16'd12500, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule

// ==============================================================================
// band_select_tb.sv  --  self-checking code search and lock check
// ==============================================================================

`timescale 1ns / 1ps

module band_select_tb;

    localparam real    WINDOW_NS   = 40960.0;
    localparam real    STEP_NS     = 2.0;
    localparam integer WINDOW      = 4096;
    localparam integer START       = 5;
    localparam integer RECORD      = 1;
    localparam integer LONGEST     = 24 * WINDOW;
    localparam integer HOLD_CYCLES = 2000;

    logic       clock   = 1'b0;
    logic       reset_n = 1'b0;
    logic       divided = 1'b0;
    logic [9:0] centre_count;
    logic [9:0] input_count;
    wire  [2:0] code;
    wire        mute;
    wire        locked;
    wire        done;

    band_select dut (
        .clock        (clock),
        .reset_n      (reset_n),
        .divided      (divided),
        .centre_count (centre_count),
        .input_count  (input_count),
        .code         (code),
        .mute         (mute),
        .locked       (locked),
        .done         (done)
    );

    always #5 clock = ~clock;

    // --------------------------------------------------------------------------
    // Case
    // --------------------------------------------------------------------------

    real    free_count [8];
    real    input_rate;
    real    lock_range;
    real    injection_delay;
    real    start_phase;
    integer injection;
    integer centre_value;
    integer input_value;
    integer expect_code;
    integer expect_locked;
    integer expect_checked;
    integer failures = 0;

    task automatic need_real(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("error: missing +%s", name);
            failures++;
            value = 0.0;
        end
    endtask

    task automatic need_integer(input string name, output integer value);
        if (!$value$plusargs({name, "=%d"}, value)) begin
            $display("error: missing +%s", name);
            failures++;
            value = 0;
        end
    endtask

    task automatic check(input string name, input integer got, input integer want);
        if (got !== want) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", name, got, want);
        end else
            $display("pass %s = %0d", name, got);
    endtask

    // --------------------------------------------------------------------------
    // Divider after the divide-by-512 chain
    // --------------------------------------------------------------------------
    // The phase advances in 2 ns steps from 0.5 ns, so that no edge of divided
    // ever coincides with a clock edge.

    real     phase    = 0.0;
    real     rate;
    logic    injected = 1'b0;
    logic    unmuted  = 1'b0;
    realtime unmuted_at;

    always @(negedge mute)
        if (!unmuted) begin
            unmuted    = 1'b1;
            unmuted_at = $realtime;
        end

    initial begin
        #(0.5);
        phase = start_phase;
        forever begin
            injected = injection != 0 && unmuted && !mute
                       && $realtime - unmuted_at >= injection_delay
                       && (free_count[code] - input_rate <= lock_range)
                       && (input_rate - free_count[code] <= lock_range);
            rate  = injected ? input_rate : free_count[code];
            phase = phase + rate * STEP_NS / WINDOW_NS;
            if (phase >= 1.0) phase = phase - 1.0;
            divided = phase >= 0.5;
            #(STEP_NS);
        end
    end

    // --------------------------------------------------------------------------
    // Window counts
    // --------------------------------------------------------------------------

    always @(posedge clock)
        if (reset_n === 1'b1 && dut.state == dut.RECORD)
            $display("window: code %0d, count %0d", dut.code, dut.window);

    always @(posedge clock)
        if (reset_n === 1'b1 && dut.state == dut.CHECK)
            $display("sum: %0d against %0d", dut.edges, 16 * input_value);

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    integer cycle;
    integer first_change;
    integer second_change;
    integer unmute_cycle;
    integer done_cycle;
    integer mute_returns;
    integer early_locks;
    integer code_moves;
    logic   [2:0] last_code;
    logic   [2:0] held_code;
    logic         held_locked;

    initial begin
        centre_count = 'x;
        input_count  = 'x;
        for (int i = 0; i < 8; i++) need_real($sformatf("count%0d", i), free_count[i]);
        need_real("input", input_rate);
        need_real("range", lock_range);
        need_real("delay", injection_delay);
        need_real("phase", start_phase);
        need_integer("injection", injection);
        need_integer("centre", centre_value);
        need_integer("input_count", input_value);
        need_integer("code", expect_code);
        need_integer("locked", expect_locked);
        need_integer("checked", expect_checked);

        // reset values
        #100;
        check("reset code", code, 4);
        check("reset mute", mute, 1);
        check("reset locked", locked, 0);
        check("reset done", done, 0);

        centre_count = centre_value[9:0];
        input_count  = input_value[9:0];
        @(negedge clock) reset_n = 1'b1;

        cycle         = 0;
        first_change  = -1;
        second_change = -1;
        unmute_cycle  = -1;
        done_cycle    = -1;
        mute_returns  = 0;
        early_locks   = 0;
        code_moves    = 0;
        last_code     = code;

        // search and lock check
        while (done !== 1'b1 && cycle < LONGEST) begin
            @(posedge clock);
            #1;
            cycle++;
            if (code !== last_code) begin
                if (first_change < 0) first_change = cycle;
                else if (second_change < 0) second_change = cycle;
                if (unmute_cycle >= 0) code_moves++;
            end
            last_code = code;
            if (unmute_cycle < 0 && mute === 1'b0) begin
                unmute_cycle = cycle;
                held_code    = code;
            end
            if (unmute_cycle >= 0 && mute !== 1'b0) mute_returns++;
            if (locked === 1'b1 && done !== 1'b1) early_locks++;
        end
        if (done === 1'b1) done_cycle = cycle;
        held_locked = locked;

        check("done", done, 1);
        check("first window, cycles", first_change, START + WINDOW + RECORD);
        check("second window, cycles", second_change - first_change, WINDOW + RECORD);
        check("held code", code, expect_code);
        check("mute released", mute, 0);
        check("locked", locked, expect_locked);
        check("code moves after unmute", code_moves, 0);
        check("locked before done", early_locks, 0);
        if (expect_checked != 0)
            check("lock check ran", done_cycle - unmute_cycle >= 17 * WINDOW, 1);
        else
            check("done without lock check", done_cycle - unmute_cycle, 0);

        // outputs hold
        repeat (HOLD_CYCLES) begin
            @(posedge clock);
            #1;
            if (mute !== 1'b0) mute_returns++;
            if (code !== held_code || done !== 1'b1 || locked !== held_locked)
                code_moves++;
        end
        check("mute asserted again", mute_returns, 0);
        check("outputs moved after done", code_moves, 0);

        $display("search_cycles = %0d", unmute_cycle);
        $display("done_cycles = %0d", done_cycle);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

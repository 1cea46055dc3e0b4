// ==============================================================================
// reset_test.sv  --  unknown outputs of band_select after reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_test;

    localparam integer RELEASED_CYCLES = 200;

    logic       clock        = 1'bx;
    logic       reset_n      = 1'bx;
    logic       divided      = 1'bx;
    logic [9:0] centre_count = 'x;
    logic [9:0] input_count  = 'x;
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

    integer unknowns = 0;
    integer worst    = 0;

    function automatic integer unknown_bits(input logic [5:0] outputs);
        integer count = 0;
        for (int i = 0; i < 6; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    task automatic sample(input string moment);
        integer count;
        count = unknown_bits({code, mute, locked, done});
        $display("%s: code=%b mute=%b locked=%b done=%b unknown=%0d",
                 moment, code, mute, locked, done, count);
        if (count > worst) worst = count;
    endtask

    // Every input stays unknown throughout, and the clock too until the reset
    // has been applied; only reset_n itself must be driven.
    initial begin
        #5   reset_n = 1'b0;
        #1   sample("reset applied");
        #19  clock = 1'b0;
        repeat (4) #5 clock = ~clock;
        sample("reset held, clocked");
        forever #5 clock = ~clock;
    end

    initial begin
        #102 reset_n = 1'b1;
        sample("reset released");
        repeat (RELEASED_CYCLES) begin
            @(posedge clock);
            #1;
            if (unknown_bits({code, mute, locked, done}) > worst)
                sample("after release");
        end
        sample("released 200 cycles");
        unknowns = worst;
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule

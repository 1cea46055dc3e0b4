// =============================================================================
// band_select_top.sv  --  band_select with the synthesizer's injection switch
// =============================================================================

`timescale 1ns/1ps

module band_select_top (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       divided,
    output logic [2:0] code,
    output logic       mute,
    output logic       inject,
    output logic       locked,
    output logic       done
);

// Read an unknown level of the chain as low. Its oscillator has no level
// before its first edge, which the logic on silicon never sees.
    logic divided_level;
    assign divided_level = (divided === 1'b1);

    band_select select (
        .clock        (clock),
        .reset_n      (reset_n),
        .divided      (divided_level),
        .centre_count (10'(`CENTRE_COUNT)),
        .input_count  (10'(`INPUT_COUNT)),
        .code         (code),
        .mute         (mute),
        .locked       (locked),
        .done         (done)
    );

// synthesizer injection
`ifdef INJECTION_CUT
    assign inject = 1'b0;
`else
    assign inject = ~mute;
`endif

// Read the outputs 1 ns after done rises, since locked may change on the
// same edge.
    always @(posedge done) begin
        #1;
        $display("band_select done at %0.3f us: code %0d locked %0d mute %0d",
                 $realtime / 1000.0, code, locked, mute);
    end

endmodule

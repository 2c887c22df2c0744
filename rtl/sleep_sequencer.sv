`timescale 1ns/1ps

module sleep_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep_req,
    output logic sleep,
    output logic iso,
    output logic ready
);

    // The state bits are the outputs {sleep, iso, ready}, so every output
    // is a flop output with no decode glitch on the analog buffers.
    localparam logic [2:0] DRAIN  = 3'b000;
    localparam logic [2:0] ACTIVE = 3'b001;
    localparam logic [2:0] WAKE   = 3'b010;
    localparam logic [2:0] SLEEP  = 3'b110;

    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [2:0] state_next;

    // next state
    always_comb begin
        case (state)
            ACTIVE:  state_next = sleep_req ? DRAIN : ACTIVE;
            DRAIN:   state_next = sleep_req ? SLEEP : ACTIVE;
            SLEEP:   state_next = sleep_req ? SLEEP : WAKE;
            WAKE:    state_next = sleep_req ? SLEEP : ACTIVE;
            default: state_next = SLEEP;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SLEEP;
        else
            state <= state_next;
    end

`ifndef SYNTHESIS
    // The ngspice Icarus shim sets the inputs before any process waits, so a
    // reset held low from time 0 gives no negedge. Apply it once here.
    initial
        if (rst_n === 1'b0)
            state = SLEEP;
`endif

    assign {sleep, iso, ready} = state;

endmodule

`timescale 1ns/1ps

module sleep_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep_req,
    output logic sleep,
    output logic iso,
    output logic ready
);

    // Gray-coded committed state: every move at a falling edge changes one bit
    localparam logic [1:0] ACTIVE = 2'b00;
    localparam logic [1:0] DRAIN  = 2'b01;
    localparam logic [1:0] WAKE   = 2'b10;
    localparam logic [1:0] SLEEP  = 2'b11;

    logic released;
    logic request;
    (* fsm_encoding = "none" *) logic [1:0] mode;
    logic [1:0] mode_next;

    // The pins each decide one posedge flop, so a pin inside the setup window can only
    // delay that flop; the state that follows it moves at the falling edge, half a
    // cycle later. released holds the others in reset until just after a rising edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            released <= 1'b0;
        else
            released <= 1'b1;

    always_ff @(posedge clk or negedge released)
        if (!released)
            request <= 1'b1;
        else
            request <= sleep_req;

    // next state
    always_comb begin
        case (mode)
            ACTIVE:  mode_next = request ? DRAIN : ACTIVE;
            DRAIN:   mode_next = request ? SLEEP : ACTIVE;
            SLEEP:   mode_next = request ? SLEEP : WAKE;
            default: mode_next = request ? SLEEP : ACTIVE;
        endcase
    end

    always_ff @(negedge clk or negedge released)
        if (!released)
            mode <= SLEEP;
        else
            mode <= mode_next;

`ifndef SYNTHESIS
    // The ngspice Icarus shim sets the inputs before any process waits, so a
    // reset held low from time 0 gives no negedge. Apply it once here. A
    // simulator applies the set of request and mode only on a falling edge of
    // released, so a two-state simulator, which starts it at 0, starts it high.
    initial
        if (rst_n === 1'b0) begin
            released = 1'b0;
            request = 1'b1;
            mode = SLEEP;
        end else if (rst_n === 1'b1)
            released = 1'b1;
`endif

    // Each output is one gate of flops that never change at the same edge, so it
    // cannot glitch, and ready high needs mode[1] low, which keeps iso and sleep low.
    assign iso = mode[1];
    assign ready = !mode[1] && !request;
    assign sleep = mode[1] && mode[0] && request;

endmodule

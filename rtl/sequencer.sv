// Hopping sequencer of the DIGHOP clock.
// A 20-stage LFSR (x^20 + x^17 + 1) advances on every rising edge of clk, which is DIS, so a
// new code is registered at the start of each discharge and has the whole discharge to settle.
// Three stages give the code c and t is its thermometer, with unit k on for k < 7 - c. A high
// fixed holds code 3, and en low resets the register to SEED and t to code 3.

module sequencer #(
    parameter logic [20:1] SEED = 20'h5EED5,
    // chosen with the model for the largest spur reduction
    parameter int BIT2_STAGE = 2,
    parameter int BIT1_STAGE = 1,
    parameter int BIT0_STAGE = 3
) (
    input  logic       clk,
    input  logic       en,
    input  logic       fixed,
    output logic [6:0] t
);

    localparam logic [6:0] FIXED_UNITS = 7'b000_1111;

    logic [20:1] state;
    logic [20:1] next_state;
    logic [2:0]  code;
    logic        feedback;

    // The NOR of stages 1 to 19 takes the all-zero state into the cycle, so the register has
    // no lock-up state and starts hopping from any power-up state.
    assign feedback   = state[20] ^ state[17] ^ ~|state[19:1];
    assign next_state = {state[19:1], feedback};
    assign code       = {next_state[BIT2_STAGE], next_state[BIT1_STAGE], next_state[BIT0_STAGE]};

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state <= SEED;
            t     <= FIXED_UNITS;
        end else begin
            state <= next_state;
            t     <= fixed ? FIXED_UNITS : 7'((8'd1 << (3'd7 - code)) - 8'd1);
        end
    end

endmodule

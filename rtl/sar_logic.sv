// SAR sequencer
`timescale 1ns / 1ps

module sar_logic (
    input  logic       rdy,
    input  logic       cmp,
    input  logic       rst_n,
    output logic [7:0] dac,
    output logic [7:0] code,
    output logic       eoc
);

    typedef enum logic [3:0] {
        LOAD = 4'd0,
        BIT7 = 4'd1,
        BIT6 = 4'd2,
        BIT5 = 4'd3,
        BIT4 = 4'd4,
        BIT3 = 4'd5,
        BIT2 = 4'd6,
        BIT1 = 4'd7,
        BIT0 = 4'd8,
        DONE = 4'd9
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       run_n;
    logic [2:0] bit_index;

    // Release reset on rdy
    // rst_n is asserted at once but released only after two rdy edges, because rdy is the
    // clock that the sequencer really uses and its delay after clk depends on the residue.
    always_ff @(posedge rdy or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n     = reset_sync[1];
    assign bit_index = 3'(4'd8 - state);

    // Step one state per decision
    always_ff @(posedge rdy or negedge run_n) begin
        if (!run_n) begin
            state <= LOAD;
            dac   <= 8'h00;
            code  <= 8'h00;
            eoc   <= 1'b0;
        end else begin
            eoc <= 1'b0;
            case (state)
                LOAD: begin
                    dac   <= 8'h80;
                    state <= BIT7;
                end
                DONE: begin
                    code  <= dac;
                    eoc   <= 1'b1;
                    state <= LOAD;
                end
                BIT7, BIT6, BIT5, BIT4, BIT3, BIT2, BIT1, BIT0: begin
                    dac[bit_index] <= cmp;
                    if (bit_index != 3'd0) dac[bit_index-1] <= 1'b1;
                    state <= state_t'(state + 4'd1);
                end
                default: state <= LOAD;
            endcase
        end
    end

endmodule

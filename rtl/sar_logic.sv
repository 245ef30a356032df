// SAR sequencer
`timescale 1ns / 1ps

module sar_logic (
    input  logic       rdy,
    input  logic       cmp,
    input  logic       rst_n,
    input  logic       test,
    input  logic       trim_we,
    input  logic [4:0] trim,
    output logic [7:0] dac,
    output logic [4:0] trim_q,
    output logic [7:0] code,
    output logic       eoc,
    output logic       decision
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
        DONE = 4'd9,
        TEST = 4'd10
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       run_n;
    logic [2:0] bit_index;
    logic       done;
    logic       mark;
    logic       mark_seen;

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
    // A high test at a rdy edge abandons the conversion and holds the DAC at mid-scale. The edge
    // that samples test low again acts as LOAD, so the next conversion starts from 1000 0000.
    always_ff @(posedge rdy or negedge run_n) begin
        if (!run_n) begin
            state <= LOAD;
            dac   <= 8'h00;
            code  <= 8'h00;
            done  <= 1'b0;
        end else if (test) begin
            state <= TEST;
            dac   <= 8'h80;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                LOAD, TEST: begin
                    dac   <= 8'h80;
                    state <= BIT7;
                end
                DONE: begin
                    code  <= dac;
                    done  <= 1'b1;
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

    // Register the decision and the trim code
    always_ff @(posedge rdy or negedge run_n) begin
        if (!run_n) begin
            decision <= 1'b0;
            trim_q   <= 5'd0;
        end else begin
            decision <= cmp;
            if (trim_we) trim_q <= trim;
        end
    end

    // Mark each test-mode decision
    // In test mode eoc rises at the rdy edge that registers a decision against the mid-scale DAC
    // and falls with rdy, so a tester sees one pulse per decision and none for a comparison that
    // did not resolve. The edge that enters test mode gives no pulse, because its decision is on the
    // trial of the abandoned conversion.
    always_ff @(posedge rdy or negedge run_n) begin
        if (!run_n)                     mark <= 1'b0;
        else if (test && state == TEST) mark <= ~mark;
    end

    always_ff @(negedge rdy or negedge run_n) begin
        if (!run_n) mark_seen <= 1'b0;
        else        mark_seen <= mark;
    end

    // Gate the pulse with run_n, because the two flops reset together would leave a runt on eoc.
    assign eoc = done | ((mark ^ mark_seen) & run_n);

endmodule

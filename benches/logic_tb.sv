// Sequencer testbench
`timescale 1ns / 1ps

module logic_tb;

    logic       rdy = 1'b0;
    logic       cmp = 1'b0;
    logic       rst_n;
    logic [7:0] dac;
    logic [7:0] code;
    logic       eoc;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer conversions = 0;
    integer eoc_cycles = 0;
    integer input_code = 0;
    logic   skip_next = 1'b0;

    sar_logic dut (.rdy(rdy), .cmp(cmp), .rst_n(rst_n), .dac(dac), .code(code), .eoc(eoc));

    // one decision per 250 ns cycle, rdy 3 ns after the strobe
    task automatic strobe();
        #3;
        cmp = (input_code >= dac);
        if (skip_next) begin
            // an unresolved comparison gives no rdy edge
            skip_next = 1'b0;
            #247;
        end else begin
            #0.5 rdy = 1'b1;
            #124.5 rdy = 1'b0;
            #122;
        end
    endtask

    task automatic check_known(input string where);
        if ((^{dac, code, eoc}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown output %s: dac=%b code=%b eoc=%b", where, dac, code, eoc);
        end
    endtask

    // run until the next eoc and check the result
    task automatic convert(input integer value, input integer skip_at);
        integer cycles;
        input_code = value;
        cycles = 0;
        while (!eoc && cycles < 40) begin
            if (cycles == skip_at) skip_next = 1'b1;
            strobe();
            cycles = cycles + 1;
        end
        conversions = conversions + 1;
        if (!eoc || code !== value[7:0]) begin
            failures = failures + 1;
            $display("conversion of %0d gave %0d (eoc %b) after %0d cycles", value, code, eoc, cycles);
        end else begin
            $display("conversion of %0d gave %0d after %0d cycles", value, code, cycles);
        end
        // eoc must fall at the next decision
        strobe();
        if (eoc !== 1'b0) begin
            failures = failures + 1;
            $display("eoc stayed high for more than one cycle");
        end
    endtask

    initial begin
        // reset: outputs known while held
        #0.5 rst_n = 1'b0;
        #0.5 check_known("in reset");
        repeat (3) strobe();
        check_known("after three cycles in reset");

        // release at the same instant as a rdy edge
        fork
            strobe();
            #3.5 rst_n = 1'b1;
        join
        check_known("after release");

        // first conversion after reset
        convert(0, -1);
        convert(1, -1);
        convert(128, -1);
        convert(127, -1);
        convert(255, -1);
        convert(170, -1);
        convert(85, -1);

        // an unresolved comparison waits a cycle
        convert(200, 4);
        convert(13, 9);

        // eoc every conversion at a constant input
        convert(40, -1);
        convert(40, -1);

        // reset in the middle of a conversion
        input_code = 99;
        repeat (4) strobe();
        rst_n = 1'b0;
        #1 check_known("reset mid-conversion");
        if (dac !== 8'h00 || code !== 8'h00 || eoc !== 1'b0) begin
            failures = failures + 1;
            $display("reset did not clear the sequencer");
        end
        repeat (2) strobe();
        #100 rst_n = 1'b1;
        #150;
        convert(99, -1);

        // count the result
        $display("%0d conversions", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

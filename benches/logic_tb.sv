// Sequencer testbench
`timescale 1ns / 1ps

module logic_tb;

    localparam integer SEED = 7;
    localparam integer SHOWN_FAILURES = 40;

    logic       clk = 1'b0;
    logic       rdy = 1'b0;
    logic       cmp = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic       trim_we = 1'b0;
    logic [4:0] trim = 5'd0;
    logic [7:0] dac;
    logic [4:0] trim_q;
    logic [7:0] code;
    logic       eoc;
    logic       decision;

    sar_logic dut (
        .rdy(rdy), .cmp(cmp), .rst_n(rst_n), .test(test), .trim_we(trim_we), .trim(trim),
        .dac(dac), .trim_q(trim_q), .code(code), .eoc(eoc), .decision(decision)
    );

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;
    integer conversions = 0;
    integer seed = SEED;

    // bench state
    integer     input_code = 0;
    logic       active = 1'b0;
    logic       reset_seen = 1'b0;
    logic [7:0] expect_code = 8'h00;
    integer     trim_script = 0;
    integer     trim_step = 0;

    // per-cycle record
    logic       answer;
    logic [7:0] pre_dac, post_dac, pre_code, post_code;
    logic [4:0] pre_trim_q, post_trim_q, edge_trim;
    logic       pre_eoc, post_eoc, pre_decision, post_decision, edge_trim_we;
    integer     edge_rises, edge_falls, cycle_events, early_events;

    // output monitors
    integer  eoc_rises = 0;
    integer  eoc_falls = 0;
    integer  output_events = 0;
    realtime eoc_rise_time = 0.0;
    realtime eoc_fall_time = 0.0;
    realtime rdy_rise_time = 0.0;
    realtime rdy_fall_time = 0.0;

    always @(posedge eoc) begin
        eoc_rises = eoc_rises + 1;
        eoc_rise_time = $realtime;
    end

    always @(negedge eoc) begin
        eoc_falls = eoc_falls + 1;
        eoc_fall_time = $realtime;
    end

    always @(posedge rdy) rdy_rise_time = $realtime;
    always @(negedge rdy) rdy_fall_time = $realtime;

    always @(dac or trim_q or code or eoc or decision) begin
        output_events = output_events + 1;
        if (reset_seen && (^{dac, trim_q, code, eoc, decision}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("  UNKNOWN at %0.1f ns: dac %b trim_q %b code %b eoc %b decision %b",
                     $realtime, dac, trim_q, code, eoc, decision);
        end
    end

    // Count one check
    task automatic verify(input logic ok, input string message);
        checks = checks + 1;
        if (ok !== 1'b1) begin
            failures = failures + 1;
            if (failures <= SHOWN_FAILURES) $display("  FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    task automatic check_known(input string where);
        checks = checks + 1;
        if ((^{dac, trim_q, code, eoc, decision}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("  UNKNOWN %s: dac %b trim_q %b code %b eoc %b decision %b",
                     where, dac, trim_q, code, eoc, decision);
        end
    endtask

    task automatic check_cleared(input string where);
        check_known(where);
        verify(dac === 8'h00 && trim_q === 5'd0 && code === 8'h00 && eoc === 1'b0 && decision === 1'b0,
               $sformatf("%s: dac %h trim_q %h code %h eoc %b decision %b, expected all zero",
                         where, dac, trim_q, code, eoc, decision));
    endtask

    function automatic integer draw(input integer range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    function automatic logic [63:0] random_mask(input integer rate);
        random_mask = 64'd0;
        for (int i = 0; i < 64; i++) random_mask[i] = (draw(rate) == 0);
    endfunction

    // Trial code after the k-th rdy edge of a conversion
    function automatic logic [7:0] trial_after(input integer value, input integer k);
        logic [7:0] decided;
        decided = ~(8'hFF >> (k - 1));
        trial_after = (value[7:0] & decided) | ((k <= 8) ? (8'h80 >> (k - 1)) : 8'h00);
    endfunction

    // Drive the trim pins for the next edge
    task automatic apply_trim_script();
        case (trim_script)
            1: begin
                trim_we = 1'b1;
                trim = trim_step[4:0];
                trim_step = trim_step + 1;
            end
            2: begin
                trim_we = 1'b0;
                trim = draw(32);
            end
            3: begin
                trim_we = draw(2);
                trim = draw(32);
            end
            default: ;
        endcase
    endtask

    // One 250 ns clock cycle
    // The comparator answers the trial present at the rising clk edge, and rdy follows 3 ns later
    // unless the comparison is unresolved, in which case cmp shows the wrong answer and rdy stays low.
    // edge_order places an rst_n change in the same time step as the rdy edge:
    // 1 falls before rdy, 2 falls after it, 3 rises before rdy, 4 rises after it.
    task automatic cycle(input logic resolved, input integer edge_order);
        integer rises_start, falls_start, events_start;
        rises_start = eoc_rises;
        falls_start = eoc_falls;
        events_start = output_events;

        clk = 1'b1;
        answer = (input_code >= dac);
        if (draw(2) == 0) apply_trim_script();
        #2 cmp = resolved ? answer : !answer;
        #0.5;
        pre_dac = dac;
        pre_code = code;
        pre_trim_q = trim_q;
        pre_eoc = eoc;
        pre_decision = decision;
        early_events = output_events - events_start;
        #0.4 if (trim_script != 0 && draw(2) == 0) apply_trim_script();
        #0.1;
        edge_trim = trim;
        edge_trim_we = trim_we;

        // rdy edge
        if (resolved) begin
            case (edge_order)
                1: begin rst_n = 1'b0; rdy = 1'b1; end
                2: begin rdy = 1'b1; rst_n = 1'b0; end
                3: begin rst_n = 1'b1; rdy = 1'b1; end
                4: begin rdy = 1'b1; rst_n = 1'b1; end
                default: rdy = 1'b1;
            endcase
        end else begin
            case (edge_order)
                1, 2: rst_n = 1'b0;
                3, 4: rst_n = 1'b1;
                default: ;
            endcase
        end
        #3;
        post_dac = dac;
        post_code = code;
        post_trim_q = trim_q;
        post_eoc = eoc;
        post_decision = decision;

        // clk and rdy fall
        #119 clk = 1'b0;
        #0.5 rdy = 1'b0;
        #124.5;
        edge_rises = eoc_rises - rises_start;
        edge_falls = eoc_falls - falls_start;
        cycle_events = output_events - events_start;

        // checks that hold in every cycle
        if (reset_seen) check_known("at the end of a cycle");
        if (active) begin
            verify(early_events == 0, "an output moved between the clk edge and the rdy edge");
            if (!resolved) begin
                verify(cycle_events == 0, "an output moved in a cycle without a rdy edge");
            end else begin
                verify(post_decision === answer,
                       $sformatf("decision %b after the rdy edge, comparator answered %b",
                                 post_decision, answer));
                verify(post_trim_q === (edge_trim_we ? edge_trim : pre_trim_q),
                       $sformatf("trim_q %h after the rdy edge, trim_we %b, trim %h, before %h",
                                 post_trim_q, edge_trim_we, edge_trim, pre_trim_q));
            end
            verify(code === expect_code, $sformatf("code %0d, expected %0d", code, expect_code));
        end
    endtask

    // Convert one value, from rdy edge first_k + 1 up to edge last_k
    // Bit i of mask makes the i-th cycle unresolved. A last_k below 10 abandons the conversion.
    task automatic convert(input integer value, input logic [63:0] mask, input integer first_k,
                           input integer last_k);
        integer k, index;
        logic resolved;
        input_code = value;
        k = first_k;
        index = 0;
        while (k < last_k && index < 64) begin
            resolved = !mask[index];
            if (resolved && k == 9) expect_code = value[7:0];
            cycle(resolved, 0);
            if (resolved) begin
                k = k + 1;
                if (k == 1) begin
                    verify(post_eoc === 1'b0, "eoc still high after the rdy edge that follows DONE");
                    if (pre_eoc === 1'b1)
                        verify(edge_falls == 1 && eoc_fall_time == rdy_rise_time,
                               "eoc did not fall at the rdy edge that follows DONE");
                end
                if (k < 10) begin
                    verify(post_dac === trial_after(value, k),
                           $sformatf("input %0d, edge %0d: trial %b, expected %b", value, k, post_dac,
                                     trial_after(value, k)));
                    verify(edge_rises == 0, $sformatf("input %0d: eoc rose at edge %0d", value, k));
                    if (k > 1)
                        verify(post_eoc === 1'b0, $sformatf("input %0d: eoc high at edge %0d", value, k));
                end else begin
                    conversions = conversions + 1;
                    verify(post_code === value[7:0] && post_dac === value[7:0],
                           $sformatf("input %0d converted to %0d", value, post_code));
                    verify(post_eoc === 1'b1 && edge_rises == 1 && eoc_rise_time == rdy_rise_time,
                           $sformatf("input %0d: eoc did not rise at the DONE edge", value));
                    verify(eoc === 1'b1 && edge_falls == 0,
                           $sformatf("input %0d: eoc fell before the next rdy edge", value));
                end
            end
            index = index + 1;
        end
        verify(k == last_k, $sformatf("input %0d: only %0d rdy edges in 64 cycles", value, k));
    endtask

    // Hold reset through a few cycles with the inputs moving
    task automatic hold_reset(input integer cycles);
        repeat (cycles) begin
            test = draw(2);
            trim_we = draw(2);
            trim = draw(32);
            input_code = draw(256);
            cycle(draw(4) != 0, 0);
            check_cleared("while rst_n is low");
            verify(cycle_events == 0, "an output moved while rst_n was low");
        end
        test = 1'b0;
        trim_we = 1'b0;
    endtask

    // Assert reset during a cycle, at the given time after the clk edge
    task automatic reset_at(input real offset);
        fork
            cycle(1'b1, 0);
            begin
                integer rises;
                #(offset) rises = eoc_rises;
                rst_n = 1'b0;
                active = 1'b0;
                expect_code = 8'h00;
                #0.1 check_cleared($sformatf("%0.1f ns after clk with rst_n falling", offset));
                verify(eoc_rises == rises, "eoc rose when rst_n fell");
            end
        join
    endtask

    // Release reset in the middle of a cycle, then expect exactly two synchronising edges
    task automatic release_mid_cycle(input logic [63:0] mask);
        integer edges, index;
        fork
            cycle(1'b0, 0);
            #200 rst_n = 1'b1;
        join
        edges = 0;
        index = 0;
        while (edges < 2 && index < 16) begin
            cycle(!mask[index], 0);
            if (!mask[index]) edges = edges + 1;
            check_cleared($sformatf("after synchronising edge %0d", edges));
            index = index + 1;
        end
        active = 1'b1;
    endtask

    // Release reset at a rdy edge and expect the sequencer to load within four edges
    task automatic release_at_edge(input integer order, input integer value);
        integer edges;
        edges = 0;
        if (order == 0) begin
            fork
                cycle(1'b1, 0);
                #3 rst_n = 1'b1;
            join
        end else begin
            cycle(1'b1, order);
        end
        edges = 1;
        check_known("at the release edge");
        while (dac === 8'h00 && edges < 6) begin
            cycle(1'b1, 0);
            edges = edges + 1;
            check_known("after a release at a rdy edge");
        end
        verify((edges == 3 || edges == 4) && dac === 8'h80 && code === 8'h00 && trim_q === 5'd0,
               $sformatf("release at a rdy edge (order %0d): load at edge %0d, dac %b", order, edges, dac));
        active = 1'b1;
        convert(value, 64'd0, 1, 10);
    endtask

    // Run test-mode cycles up to a count of rdy edges
    // The first edge that samples test high registers the last trial of the abandoned conversion
    // and gives no eoc pulse. Every later edge registers a decision against 1000 0000 with a pulse.
    task automatic test_cycles(input integer count, input logic [63:0] mask);
        integer index, edges;
        logic resolved;
        logic in_test;
        in_test = 1'b0;
        edges = 0;
        index = 0;
        test = 1'b1;
        while (edges < count && index < 64) begin
            resolved = !mask[index];
            input_code = draw(256);
            cycle(resolved, 0);
            verify(code === expect_code, "code changed in test mode");
            if (resolved) begin
                edges = edges + 1;
                verify(post_dac === 8'h80, $sformatf("test mode: dac %b, expected 10000000", post_dac));
                if (in_test) begin
                    verify(post_eoc === 1'b1 && edge_rises == 1 && eoc_rise_time == rdy_rise_time,
                           "test mode: no eoc pulse at the rdy edge of a decision");
                    verify(edge_falls == 1 && eoc_fall_time == rdy_fall_time,
                           "test mode: eoc did not fall with rdy");
                end else begin
                    verify(post_eoc === 1'b0 && edge_rises == 0, "test mode: eoc pulse at the entry edge");
                end
                in_test = 1'b1;
            end else begin
                verify(edge_rises == 0, "test mode: eoc pulse without a rdy edge");
            end
            if (in_test) verify(eoc === 1'b0, "eoc still high at the end of a test-mode cycle");
            index = index + 1;
        end
        test = 1'b0;
    endtask

    task automatic report(input string group);
        $display("%-40s %5d checks, %0d failed, %0d unknown outputs so far", group, checks, failures,
                 unknown_outputs);
    endtask

    integer value, place, order;
    integer release_orders[3] = '{0, 3, 4};
    logic [4:0] held;

    initial begin
        // reset at power-up
        #1 rst_n = 1'b0;
        #0.1 check_cleared("0.1 ns after rst_n fell at power-up");
        reset_seen = 1'b1;
        hold_reset(3);
        release_mid_cycle(64'b0010);
        convert(0, 64'd0, 0, 10);
        report("reset at power-up");

        // every input code
        for (int i = 0; i < 256; i++) convert((i * 167) % 256, 64'd0, 0, 10);
        for (int i = 0; i < 3; i++) convert(40, 64'd0, 0, 10);
        report("256 codes and a constant input");

        // unresolved comparisons
        for (int i = 0; i < 10; i++) convert(draw(256), 64'd1 << i, 0, 10);
        convert(draw(256), 64'b0000_0011_0000_0110, 0, 10);
        for (int i = 0; i < 64; i++) convert(draw(256), random_mask(5), 0, 10);
        report("unresolved comparisons");

        // reset mid-conversion and at rdy edges
        convert(99, 64'd0, 0, 4);
        reset_at(60.0);
        hold_reset(2);
        release_mid_cycle(64'd0);
        convert(99, 64'd0, 0, 10);
        convert(201, 64'd0, 0, 7);
        reset_at(200.0);
        hold_reset(1);
        release_mid_cycle(64'b0101);
        convert(201, 64'd0, 0, 10);
        for (order = 1; order <= 2; order++) begin
            convert(draw(256), 64'd0, 0, 3 + 2 * order);
            active = 1'b0;
            expect_code = 8'h00;
            cycle(1'b1, order);
            check_cleared($sformatf("after rst_n fell at a rdy edge (order %0d)", order));
            hold_reset(2);
            release_mid_cycle(64'd0);
            convert(draw(256), 64'd0, 0, 10);
        end
        foreach (release_orders[i]) begin
            convert(draw(256), 64'd0, 0, 6);
            reset_at(100.0);
            hold_reset(2);
            release_at_edge(release_orders[i], draw(256));
            convert(draw(256), random_mask(4), 0, 10);
        end
        report("reset mid-conversion and at rdy edges");

        // trim register
        trim_script = 1;
        trim_step = 0;
        while (trim_step < 40) convert(draw(256), random_mask(6), 0, 10);
        trim_script = 0;
        trim_we = 1'b1;
        trim = 5'b10101;
        convert(draw(256), 64'd0, 0, 10);
        verify(trim_q === 5'b10101, $sformatf("trim_q %b after a write of 10101", trim_q));
        held = trim_q;
        trim_script = 2;
        for (int i = 0; i < 4; i++) convert(draw(256), random_mask(6), 0, 10);
        verify(trim_q === held, $sformatf("trim_q %b moved while trim_we was low", trim_q));
        trim_script = 3;
        for (int i = 0; i < 8; i++) convert(draw(256), random_mask(4), 0, 10);
        trim_script = 0;
        trim_we = 1'b1;
        trim = 5'b01111;
        convert(draw(256), 64'd0, 0, 4);
        verify(trim_q === 5'b01111, "trim_q did not take 01111");
        reset_at(80.0);
        verify(trim_q === 5'd0, "reset did not clear trim_q");
        hold_reset(2);
        trim_we = 1'b0;
        release_mid_cycle(64'd0);
        verify(trim_q === 5'd0, "trim_q not zero after the reset was released");
        convert(draw(256), 64'd0, 0, 10);
        report("trim register");

        // test mode entered at every edge of a conversion
        for (place = 0; place <= 9; place++) begin
            value = draw(256);
            if (value == expect_code) value = value ^ 8'h5A;
            convert(value, 64'd0, 0, place);
            if (place % 3 == 1) trim_script = 3;
            test_cycles(3 + draw(6), random_mask(4));
            trim_script = 0;
            convert(draw(256), random_mask(8), 0, 10);
        end
        // test mode held across unresolved comparisons and left at once
        convert(180, 64'd0, 0, 5);
        test_cycles(1, 64'd0);
        convert(33, 64'd0, 0, 10);
        convert(77, 64'd0, 0, 2);
        test_cycles(20, random_mask(3));
        convert(77, 64'd0, 0, 10);
        // reset during a test-mode pulse
        convert(140, 64'd0, 0, 6);
        test_cycles(3, 64'd0);
        test = 1'b1;
        input_code = 200;
        reset_at(50.0);
        verify(edge_rises == 1 && edge_falls == 1 && eoc_fall_time == $realtime - 200.0,
               "eoc did not fall at once when reset was asserted during a test-mode pulse");
        hold_reset(1);
        release_mid_cycle(64'd0);
        convert(140, 64'd0, 0, 10);
        // reset with rdy low after either parity of test-mode pulses
        for (int count = 2; count <= 3; count++) begin
            convert(draw(256), 64'd0, 0, 3);
            test_cycles(count, 64'd0);
            test = 1'b1;
            reset_at(200.0);
            hold_reset(1);
            release_mid_cycle(64'd0);
            convert(draw(256), 64'd0, 0, 10);
        end
        report("test mode");

        $display("%0d conversions checked", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

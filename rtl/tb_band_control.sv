// Self-checking testbench for band_control, RTL or gate netlist

`timescale 1ns / 1ps

module tb_band_control;

    parameter real ClockPeriod = 20.0;  // ns
    parameter int LatencyClocks = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] band = 2'd0;
    logic [4:0] trim = 5'd16;
    wire  [2:0] en;
    wire  [4:0] tap;

    int failures = 0;
    int unknown_outputs = 0;
    int cases = 0;
    int straddled_cases = 0;

    band_control dut (
        .clk  (clk),
        .rst_n(rst_n),
        .band (band),
        .trim (trim),
        .en   (en),
        .tap  (tap)
    );

    always #(ClockPeriod / 2.0) clk = ~clk;

    function automatic logic [2:0] enable_code(input logic [1:0] code);
        case (code)
            2'd0:    return 3'b010;
            2'd1:    return 3'b011;
            2'd2:    return 3'b100;
            default: return 3'b110;
        endcase
    endfunction

    // Tap offset of each band, typed from the design notes' table, not from the design
    function automatic int tap_offset(input logic [1:0] code);
        case (code)
            2'd0:    return 0;
            2'd1:    return 1;
            2'd2:    return 1;
            default: return 2;
        endcase
    endfunction

    function automatic logic [4:0] expected_tap(input logic [1:0] code, input int trim_code);
        int sum = trim_code + tap_offset(code);
        return (sum > 31) ? 5'd31 : sum[4:0];
    endfunction

    // Every trim code in one band, the tap read half a clock after the pins move
    task automatic check_taps(input logic [1:0] code);
        band = code;
        repeat (LatencyClocks + 2) @(posedge clk);
        for (int t = 0; t < 32; t++) begin
            trim = t[4:0];
            #(ClockPeriod / 2.0);
            if ($isunknown(tap)) begin
                unknown_outputs++;
                $display("%t: band %0d, trim %0d: tap = %b is unknown", $realtime, code, t, tap);
            end else if (tap !== expected_tap(code, t)) begin
                failures++;
                $display("%t: band %0d, trim %0d: tap = %0d, not %0d", $realtime, code, t, tap,
                         expected_tap(code, t));
            end
        end
        trim = 5'd16;
    endtask

    // Output monitor
    // Every settled value of en must be the old or the new band's code, and each
    // move counts as one step. Changes within 1 ps are merged, which covers the
    // delta-cycle skew of the inverted en[1] flop in the gate netlist.
    logic       checking = 1'b0;
    logic [2:0] code_old;
    logic [2:0] code_new;
    int         steps;

    initial forever begin
        @(en);
        #0.001;
        if (checking) begin
            if ($isunknown(en)) begin
                unknown_outputs++;
                $display("%t: en = %b is unknown", $realtime, en);
            end else if (en !== code_old && en !== code_new) begin
                failures++;
                $display("%t: en = %b is neither %b nor %b", $realtime, en, code_old, code_new);
            end
            steps++;
        end
    end

    // Clock edges strictly after a given time
    task automatic wait_edges_after(input realtime start, input int count);
        int seen = 0;
        while (seen < count) begin
            @(posedge clk);
            if ($realtime > start) seen++;
        end
    endtask

    // One band change near a clock edge
    // The first changing bit moves at offset from the edge and the second one
    // skew later. A skew that spans the edge makes the synchroniser capture an
    // intermediate code (01 -> 10 seen as 11 or 00) for one clock.
    task automatic run_case(input logic [1:0] from_band, input logic [1:0] to_band,
                            input realtime offset, input realtime skew,
                            input bit low_first);
        logic [1:0] changed;
        logic [1:0] first_mask;
        realtime    edge_time;
        realtime    first_time;
        realtime    last_time;

        band = from_band;
        repeat (LatencyClocks + 2) @(posedge clk);
        #(ClockPeriod / 4.0);
        if (en !== enable_code(from_band)) begin
            failures++;
            $display("%t: band %0d gives en = %b before the change", $realtime, from_band, en);
        end

        code_old = enable_code(from_band);
        code_new = enable_code(to_band);
        steps = 0;
        checking = 1'b1;

        @(posedge clk);
        edge_time = $realtime + ClockPeriod;
        #(ClockPeriod + offset);

        changed = from_band ^ to_band;
        first_mask = (changed == 2'b11) ? (low_first ? 2'b01 : 2'b10) : changed;
        first_time = $realtime;
        if (skew == 0.0) begin
            band = to_band;
        end else begin
            band = band ^ first_mask;
            #(skew);
            band = to_band;
        end
        last_time = $realtime;

        cases++;
        for (realtime t = edge_time - 3 * ClockPeriod; t < last_time + ClockPeriod;
             t += ClockPeriod)
            if (t > first_time + 0.0005 && t < last_time - 0.0005) begin
                straddled_cases++;
                break;
            end

        wait_edges_after(last_time, LatencyClocks);
        #(ClockPeriod / 2.0);
        if (en !== code_new) begin
            failures++;
            $display("%t: band %0d -> %0d, offset %0.3f ns, skew %0.3f ns: en = %b, not %b after %0d clocks",
                     $realtime, from_band, to_band, offset, skew, en, code_new, LatencyClocks);
        end

        repeat (2) @(posedge clk);
        #(ClockPeriod / 4.0);
        if (steps != 1) begin
            failures++;
            $display("%t: band %0d -> %0d, offset %0.3f ns, skew %0.3f ns: en moved in %0d steps",
                     $realtime, from_band, to_band, offset, skew, steps);
        end
        checking = 1'b0;
    endtask

    // Reset, pin changes near the edge, then reset again mid-run
    realtime offsets[$];
    realtime skews[$];

    initial begin
        offsets = '{-ClockPeriod / 2.0, -1.0, -0.020, -0.002, -0.001, 0.0,
                    0.001, 0.002, 0.020, 1.0, ClockPeriod / 4.0};
        skews = '{0.0, 0.003, 0.5, 0.3 * ClockPeriod};

        $timeformat(-9, 3, " ns", 12);

        #2 rst_n = 1'b0;
        #1;
        if (en !== 3'b010) begin
            failures++;
            $display("%t: en = %b during reset", $realtime, en);
        end
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(ClockPeriod / 4.0);
        for (int i = 0; i < 3; i++)
            if ($isunknown(en[i])) unknown_outputs++;
        if (en !== 3'b010) begin
            failures++;
            $display("%t: en = %b after reset, not 010", $realtime, en);
        end

        for (int from_band = 0; from_band < 4; from_band++)
            for (int to_band = 0; to_band < 4; to_band++) begin
                if (from_band == to_band) continue;
                foreach (offsets[i]) begin
                    if ((from_band ^ to_band) != 3) begin
                        run_case(from_band, to_band, offsets[i], 0.0, 1'b0);
                        continue;
                    end
                    foreach (skews[j]) begin
                        run_case(from_band, to_band, offsets[i], skews[j], 1'b1);
                        if (skews[j] > 0.0)
                            run_case(from_band, to_band, offsets[i], skews[j], 1'b0);
                    end
                end
            end

        // The tap at every trim code in every band
        for (int code = 0; code < 4; code++)
            check_taps(code[1:0]);

        // Asynchronous reset with band 3 and trim 30 on the pins: band 0's enables and tap at once
        band = 2'd3;
        trim = 5'd30;
        repeat (LatencyClocks + 2) @(posedge clk);
        #(ClockPeriod / 3.0) rst_n = 1'b0;
        #1;
        if (en !== 3'b010 || tap !== 5'd30) begin
            failures++;
            $display("%t: en = %b, tap = %0d in reset without a clock edge", $realtime, en, tap);
        end
        @(negedge clk) rst_n = 1'b1;
        wait_edges_after($realtime, LatencyClocks);
        #(ClockPeriod / 2.0);
        if (en !== enable_code(2'd3)) begin
            failures++;
            $display("%t: en = %b after reset with band 3 on the pins", $realtime, en);
        end
        trim = 5'd16;

        $display("cases = %0d, with an intermediate code at a clock edge = %0d", cases,
                 straddled_cases);
        if (straddled_cases == 0) begin
            failures++;
            $display("no case put an intermediate code on a clock edge");
        end

        if (failures > 0 || unknown_outputs > 0)
            $fatal(1, "band_control bench failed");
        $finish;
    end

    // Results are printed last, also after $fatal
    final begin
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    end

endmodule

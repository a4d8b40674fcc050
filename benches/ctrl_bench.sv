// Controller testbench around the model
`timescale 1ns / 1ps

module ctrl_bench;

    localparam real PERIOD = 76.9;
    localparam real VCM = 0.6;
    localparam real LSB = 2.4 / 1024.0;
    localparam integer RAMP_STEPS = 2052;
    localparam integer PRINT_LIMIT = 200;
    localparam integer RESETS = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vinp = VCM;
    real vinn = VCM;

    wire       outp;
    wire       outn;
    wire       trk;
    wire       en;
    wire [8:0] rp;
    wire [8:0] gp;
    wire [8:0] rn;
    wire [8:0] gn;
    wire [9:0] dout;
    wire       dvalid;

    sq_ctrl controller (
        .clk(clk), .rst_n(rst_n), .outp(outp), .outn(outn), .trk(trk), .en(en),
        .rp(rp), .gp(gp), .rn(rn), .gn(gn), .dout(dout), .dvalid(dvalid)
    );

    sq_adc_model frontend (
        .vinp(vinp), .vinn(vinn), .ck(clk), .trk(trk), .en(en),
        .rp(rp), .gp(gp), .rn(rn), .gn(gn), .outp(outp), .outn(outn)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    integer failures = 0;
    integer conversions = 0;
    integer resets = 0;
    integer phase = -1;
    integer edges = 0;
    logic   checking = 1'b0;
    logic [9:0] sampled_code = '0;
    logic [9:0] expected_dout = '0;
    logic [1023:0] covered = '0;
    realtime last_edge = -1.0;
    realtime last_reset = -1.0;

    // Mid-conversion resets: conversions done before each, and the cycle it lands in
    function automatic integer reset_after(input integer index);
        case (index)
            0: return 700;
            1: return 1400;
            default: return 1800;
        endcase
    endfunction

    function automatic integer reset_cycle(input integer index);
        case (index)
            0: return 6;
            1: return 11;
            default: return 1;
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT) begin
            $display("FAIL %0.2f ns: %s", $realtime, message);
        end
        if (failures == PRINT_LIMIT + 1) begin
            $display("further failures are counted, not printed");
        end
    endtask

    // Ideal transfer: code k covers inputs from (k - 512) to (k - 511) LSB
    function automatic integer ideal_code(input real difference);
        integer code;
        code = $rtoi($floor(difference / LSB)) + 512;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    // Ramp over the whole range in half steps, a quarter step from every transition
    function automatic real ramp_input(input integer step);
        return (-512.75 + 0.5 * step) * LSB;
    endfunction

    task automatic apply_input(input integer step);
        real difference;
        difference = ramp_input(step);
        vinp = VCM + difference / 2.0;
        vinn = VCM - difference / 2.0;
    endtask

    task automatic check_reset_values(input string when);
        if (trk !== 1'b0 || en !== 1'b0 || dvalid !== 1'b0)
            fail($sformatf("%s: trk %b en %b dvalid %b, all 0 expected", when, trk, en, dvalid));
        if (rp !== '0 || gp !== '0 || rn !== '0 || gn !== '0)
            fail($sformatf("%s: DAC not at vcm (rp %b gp %b rn %b gn %b)", when, rp, gp, rn, gn));
        if (dout !== '0)
            fail($sformatf("%s: dout %0d, 0 expected", when, dout));
    endtask

    // Check one cycle's outputs against the 13-clock schedule and the expected code
    task automatic check_cycle(input integer previous, input integer cycle);
        logic published;
        logic decided;
        logic bit_value;
        string where;
        where = $sformatf("cycle %0d", cycle);

        if (cycle < 0) begin
            check_reset_values("in reset");
            expected_dout = '0;
            return;
        end

        published = cycle == 12 && previous == 11;
        if (trk !== (cycle == 12 || cycle <= 1))
            fail($sformatf("%s: trk %b", where, trk));
        if (en !== (cycle >= 2 && cycle <= 11))
            fail($sformatf("%s: en %b", where, en));
        if (dvalid !== published)
            fail($sformatf("%s after cycle %0d: dvalid %b", where, previous, dvalid));

        // Code of the finished conversion
        if (published) begin
            if (dout !== sampled_code)
                fail($sformatf("conversion %0d: input %+.3f LSB gave code %0d, %0d expected",
                               conversions, ramp_input(conversions) / LSB, dout, sampled_code));
            // Hold the published value, so that a wrong code counts once
            expected_dout = dout;
            covered[sampled_code] = 1'b1;
            conversions++;
        end else if (dout !== expected_dout) begin
            fail($sformatf("%s: dout changed to %0d without dvalid", where, dout));
        end

        // Pairs: decided ones mirror the p side and follow the expected code, the rest sit at vcm
        for (int pair = 8; pair >= 0; pair--) begin
            decided = cycle >= 3 && cycle <= 11 && pair >= 11 - cycle;
            if (decided) begin
                bit_value = sampled_code[pair + 1];
                if (rn[pair] !== gp[pair] || gn[pair] !== rp[pair])
                    fail($sformatf("%s: pair %0d n side rn %b gn %b does not mirror gp %b rp %b",
                                   where, pair, rn[pair], gn[pair], gp[pair], rp[pair]));
                if (gp[pair] !== bit_value || rp[pair] !== ~bit_value)
                    fail($sformatf("%s: pair %0d gp %b rp %b, decision %b expected",
                                   where, pair, gp[pair], rp[pair], bit_value));
            end else if ({rp[pair], gp[pair], rn[pair], gn[pair]} !== 4'b0000) begin
                fail($sformatf("%s: pair %0d not at vcm (rp %b gp %b rn %b gn %b)", where, pair,
                               rp[pair], gp[pair], rn[pair], gn[pair]));
            end
        end

        // Sampling edge: the held input fixes this conversion's code
        if (cycle == 2 && previous == 1) begin
            sampled_code = ideal_code(vinp - vinn);
        end
    endtask

    // Follow the schedule independently: the third edge after release enters cycle 12
    always @(posedge clk) begin : schedule
        integer previous;
        last_edge = $realtime;
        previous = phase;
        if (rst_n === 1'b1) begin
            edges++;
            if (edges == 3) phase = 12;
            else if (edges > 3) phase = (phase + 1) % 13;
        end
        #1;
        check_cycle(previous, phase);

        // Next ramp input while tracking
        if (phase == 12) begin
            if (conversions == RAMP_STEPS) finish_bench();
            apply_input(conversions);
        end

        // Reset in the middle of a conversion, away from the clock edge
        if (resets < RESETS && conversions == reset_after(resets) && phase == reset_cycle(resets)) begin
            resets++;
            fork
                begin
                    #20 rst_n = 1'b0;
                    #(2.6 * PERIOD) rst_n = 1'b1;
                end
            join_none
        end
    end

    always @(negedge rst_n) begin
        last_reset = $realtime;
        phase = -1;
        edges = 0;
        #0.5;
        if (checking) check_reset_values("right after rst_n fell");
    end

    // Outputs move only on a clock edge or the reset
    always @(trk, en, rp, gp, rn, gn, dout, dvalid) begin
        if (checking && $realtime != last_edge && $realtime != last_reset)
            fail("outputs changed away from a clock edge");
    end

    // Never r and g together on one side
    always @(rp, gp, rn, gn) begin
        if ((|(rp & gp)) === 1'b1 || (|(rn & gn)) === 1'b1)
            fail($sformatf("r and g high together (rp %b gp %b rn %b gn %b)", rp, gp, rn, gn));
    end

    task automatic finish_bench();
        integer missing;
        missing = 0;
        for (int code = 0; code < 1024; code++) begin
            if (!covered[code]) missing++;
        end
        if (missing > 0) fail($sformatf("%0d codes never converted", missing));
        if (resets != RESETS) fail($sformatf("%0d of %0d resets applied", resets, RESETS));
        $display("ctrl_bench: %0d conversions, %0d codes, %0d mid-conversion resets",
                 conversions, 1024 - missing, resets);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Release the power-up reset between edges
    initial begin
        #(2.3 * PERIOD) rst_n = 1'b1;
        checking = 1'b1;
        $display("ctrl_bench: ramp of %0d inputs from %.2f to %.2f LSB", RAMP_STEPS,
                 ramp_input(0) / LSB, ramp_input(RAMP_STEPS - 1) / LSB);
    end

    // Give up after the ramp's length in conversions and a margin for the resets
    initial begin
        #((RAMP_STEPS + 20) * 13 * PERIOD);
        fail($sformatf("timed out after %0d conversions", conversions));
        finish_bench();
    end

endmodule

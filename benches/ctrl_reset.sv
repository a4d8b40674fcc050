// Controller reset test
`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD = 76.9;
    localparam real VCM = 0.6;
    localparam real LSB = 2.4 / 1024.0;
    localparam integer PRINT_LIMIT = 200;

    // Targets: -2 and -1 are the synchroniser's two edges, 0 to 12 the cycles after the first
    // track has begun, 13 the track that follows a published code
    localparam integer FIRST_TARGET = -2;
    localparam integer LAST_TARGET = 13;
    localparam integer ASSERT_OFFSETS = 6;
    localparam integer RELEASES = 5;

    logic clk = 1'b0;
    logic rst_n;
    real vinp = VCM + 100.25 * LSB / 2.0;
    real vinn = VCM - 100.25 * LSB / 2.0;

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
    integer checks = 0;
    integer trials = 0;
    integer phase = -3;
    integer edges = 0;
    logic   published = 1'b0;
    logic   checking = 1'b0;
    realtime released_at = 0.0;
    string  scenario = "power-up";

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT) begin
            $display("FAIL %0.3f ns (%s): %s", $realtime, scenario, message);
        end
        if (failures == PRINT_LIMIT + 1) begin
            $display("further failures are counted, not printed");
        end
    endtask

    // Count every output that holds an x or a z
    task automatic check_known(input string when);
        if (!checking) return;
        checks++;
        if ($isunknown(trk)) fail($sformatf("%s: trk %b", when, trk));
        if ($isunknown(en)) fail($sformatf("%s: en %b", when, en));
        if ($isunknown(rp)) fail($sformatf("%s: rp %b", when, rp));
        if ($isunknown(gp)) fail($sformatf("%s: gp %b", when, gp));
        if ($isunknown(rn)) fail($sformatf("%s: rn %b", when, rn));
        if ($isunknown(gn)) fail($sformatf("%s: gn %b", when, gn));
        if ($isunknown(dout)) fail($sformatf("%s: dout %b", when, dout));
        if ($isunknown(dvalid)) fail($sformatf("%s: dvalid %b", when, dvalid));
    endtask

    // Offsets from the rising edge at which reset is asserted; 0 races the edge itself
    function automatic real assert_offset(input integer index);
        case (index)
            0: return 0.0;
            1: return 0.001;
            2: return 1.0;
            3: return PERIOD / 2.0;
            4: return PERIOD / 2.0 + 3.0;
            default: return PERIOD - 0.5;
        endcase
    endfunction

    // Releases: rising edges held through, then the offset after the last of them
    function automatic integer release_edges(input integer index);
        case (index)
            0: return 0;
            1, 2, 3: return 1;
            default: return 3;
        endcase
    endfunction

    function automatic real release_offset(input integer index);
        case (index)
            0: return 5.0;
            1: return 0.001;
            2: return 1.0;
            3: return PERIOD / 2.0;
            default: return PERIOD - 0.5;
        endcase
    endfunction

    event counted;

    // Follow the schedule: edges after the release count, the third enters cycle 12
    always @(posedge clk) begin
        if (rst_n === 1'b1 && $realtime > released_at) begin
            edges++;
            if (edges <= 2) phase = edges - 3;
            else if (edges == 3) phase = 12;
            else begin
                published = phase == 11;
                phase = (phase + 1) % 13;
            end
        end
        -> counted;
        #1 check_known("after the edge");
    end

    always @(negedge clk) check_known("at the falling edge");

    always @(negedge rst_n) begin
        phase = -3;
        edges = 0;
        published = 1'b0;
        #0.1 check_known("right after rst_n fell");
    end

    always @(trk, en, rp, gp, rn, gn, dout, dvalid) check_known("on an output change");

    function automatic logic at_target(input integer target);
        if (target < 0) return phase == target;
        if (target == 12) return phase == 12 && !published && edges == 3;
        if (target == 13) return phase == 12 && published;
        return phase == target;
    endfunction

    task automatic release_reset();
        rst_n = 1'b1;
        released_at = $realtime;
    endtask

    initial begin : stimulus
        integer target;
        integer offset;
        integer release_index;

        // Power-up with rst_n low; outputs must be known once the synchroniser has seen two edges
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #0.5 checking = 1'b1;
        check_known("after power-up");
        @(posedge clk);
        #(PERIOD / 3.0) release_reset();

        // Assert and release reset at every phase and offset
        for (target = FIRST_TARGET; target <= LAST_TARGET; target++) begin
            for (offset = 0; offset < ASSERT_OFFSETS; offset++) begin
                for (release_index = 0; release_index < RELEASES; release_index++) begin
                    scenario = $sformatf("target %0d, assert %.3f ns, release %0d", target,
                                         assert_offset(offset), release_index);
                    do @(counted); while (!at_target(target));
                    #(assert_offset(offset)) rst_n = 1'b0;
                    trials++;
                    if (release_edges(release_index) == 0) begin
                        #(release_offset(release_index)) release_reset();
                    end else begin
                        repeat (release_edges(release_index)) @(posedge clk);
                        #(release_offset(release_index)) release_reset();
                    end
                end
            end
        end

        // Run two whole conversions after the last release
        scenario = "after the last release";
        repeat (2 * 13 + 3) @(posedge clk);
        #1;
        $display("ctrl_reset: %0d resets over targets %0d to %0d, %0d checks", trials,
                 FIRST_TARGET, LAST_TARGET, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Give up after twice the longest expected run
    initial begin
        #((LAST_TARGET - FIRST_TARGET + 1) * ASSERT_OFFSETS * RELEASES * 40 * PERIOD);
        fail($sformatf("timed out after %0d resets", trials));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

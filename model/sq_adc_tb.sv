// squall-merge model testbench
`timescale 1ns / 1ps

module sq_adc_tb;

    localparam real CLOCK_NS = 1000.0 / 13.0;
    localparam real FULL_SCALE = 1.2;            // differential peak, V
    localparam real PI = 3.141592653589793;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trk;
    logic       en;
    logic [8:0] rp;
    logic [8:0] gp;
    logic [8:0] rn;
    logic [8:0] gn;
    logic       outp;
    logic       outn;
    logic [9:0] dout;
    logic       dvalid;
    real        vinp = 0.6;
    real        vinn = 0.6;

    sq_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .outp(outp), .outn(outn), .trk(trk), .en(en),
        .rp(rp), .gp(gp), .rn(rn), .gn(gn), .dout(dout), .dvalid(dvalid)
    );

    sq_adc_model dut (
        .vinp(vinp), .vinn(vinn), .ck(clk), .trk(trk), .en(en),
        .rp(rp), .gp(gp), .rn(rn), .gn(gn), .outp(outp), .outn(outn)
    );

    // Run settings from plusargs
    string  mode = "sine";
    string  codes_path = "codes.txt";
    string  inputs_path;
    integer count = 1024;
    integer tone_bin = 511;
    real    level_dbfs = -0.5;
    real    ramp_start = -1.25;
    real    ramp_stop = 1.25;
    real    inputs[$];

    integer codes_file;
    integer started = 0;
    integer written = 0;
    logic   tracking = 1'b0;
    real    next_input;
    real    sampled_input;

    // Differential input of conversion n
    function automatic real input_of(input integer n);
        real amplitude;
        if (mode == "sine") begin
            amplitude = FULL_SCALE * 10.0 ** (level_dbfs / 20.0);
            return amplitude * $sin(2.0 * PI * tone_bin * n / count);
        end
        if (mode == "ramp") begin
            return ramp_start + (ramp_stop - ramp_start) * n / (count - 1);
        end
        return inputs[n];
    endfunction

    // Read the settings and the list of inputs
    initial begin : settings
        integer file;
        integer status;
        real value;
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("codes=%s", codes_path));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("level_dbfs=%f", level_dbfs));
        void'($value$plusargs("start=%f", ramp_start));
        void'($value$plusargs("stop=%f", ramp_stop));
        if (mode == "list") begin
            if (!$value$plusargs("inputs=%s", inputs_path)) begin
                $display("sq_adc_tb: list mode needs +inputs=FILE");
                $fatal(1);
            end
            file = $fopen(inputs_path, "r");
            if (file == 0) begin
                $display("sq_adc_tb: cannot open %s", inputs_path);
                $fatal(1);
            end
            while (!$feof(file)) begin
                status = $fscanf(file, "%f\n", value);
                if (status == 1) begin
                    inputs.push_back(value);
                end else if (status != -1) begin
                    $display("sq_adc_tb: unreadable input in %s", inputs_path);
                    $fatal(1);
                end
            end
            $fclose(file);
            count = inputs.size();
        end else if (mode != "sine" && mode != "ramp") begin
            $display("sq_adc_tb: unknown mode %s", mode);
            $fatal(1);
        end
        if (count < 1) begin
            $display("sq_adc_tb: no conversions to run");
            $fatal(1);
        end
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) begin
            $display("sq_adc_tb: cannot write %s", codes_path);
            $fatal(1);
        end
        $display("sq_adc_tb: %s mode, %0d conversions", mode, count);
    end

    // Clock and reset
    always #(CLOCK_NS / 2.0) clk = ~clk;

    initial begin
        #(3.3 * CLOCK_NS) rst_n = 1'b1;
    end

    // Apply each conversion's input as its track starts. Before reset is released the
    // controller's x state can pulse trk, which is no track.
    always @(posedge trk) begin
        if (trk === 1'b1 && rst_n === 1'b1 && started < count) begin
            next_input = input_of(started);
            vinp = dut.vcm + next_input / 2.0;
            vinn = dut.vcm - next_input / 2.0;
            started = started + 1;
            tracking = 1'b1;
        end
    end

    always @(negedge trk) begin
        if (trk === 1'b0 && tracking) begin
            sampled_input = next_input;
            tracking = 1'b0;
        end
    end

    // Write each code with the input it sampled
    always @(posedge clk) begin
        if (dvalid === 1'b1 && written < started) begin
            if ($isunknown(dout)) begin
                $display("sq_adc_tb: unknown code after %0d conversions", written);
                $fatal(1);
            end
            $fdisplay(codes_file, "%.9f %0d", sampled_input, dout);
            written = written + 1;
            if (written == count) begin
                $fclose(codes_file);
                $display("sq_adc_tb: done, %0d codes in %s", written, codes_path);
                $finish;
            end
        end
    end

endmodule

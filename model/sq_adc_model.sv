// squall-merge analog front end, real-number model
`timescale 1ns / 1ps

module sq_adc_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       ck,
    input  logic       trk,
    input  logic       en,
    input  logic [8:0] rp,
    input  logic [8:0] gp,
    input  logic [8:0] rn,
    input  logic [8:0] gn,
    output logic       outp,
    output logic       outn
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN = 273.15;

    // Block parameters, from the parameter file given by +model_params=FILE
    real vref = 1.2;
    real vcm = 0.6;
    real temp_c = 27.0;
    real cap_p[0:8];                 // group capacitances to the top plate, F
    real cap_n[0:8];
    real cap_dummy_p = 0.0;          // unit on vcm
    real cap_dummy_n = 0.0;
    real cap_par_p = 0.0;            // rest of the top plate, to ground
    real cap_par_n = 0.0;
    real sampler[0:3] = '{0.0, 1.0, 0.0, 0.0};   // held = vcm + s0 + s1 x + s2 x^2 + s3 x^3, x = vin - vcm
    real sampler_offset_v = 0.0;     // held p less held n at zero input
    real offset_v = 0.0;             // comparator, input-referred, added to vtop_p - vtop_n
    real noise_v = 0.0;              // comparator rms, per decision
    real memory_v = 0.0;             // threshold shift per volt of the DAC's differential move
    real decision_ns = 2.0;
    real ktc_scale = 1.0;            // 0 leaves the sampled noise out
    integer seed = 1;

    // Circuit state
    real cap_total_p;
    real cap_total_n;
    real vheld_p;
    real vheld_n;
    real vtop_p;
    real vtop_n;
    real charge_p[0:8];
    real charge_n[0:8];
    real moved_p = 0.0;
    real moved_n = 0.0;

    // Read the parameter file: one "name value" pair a line
    initial begin : read_parameters
        string path;
        string name;
        real value;
        integer file;
        integer count;
        integer group;
        for (group = 0; group < 9; group++) begin
            cap_p[group] = 21.6e-15 * (1 << group);
            cap_n[group] = cap_p[group];
        end
        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("sq_adc_model: cannot open %s", path);
                $fatal(1);
            end
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count == 2) begin
                    set_parameter(name, value);
                end else if (count > 0) begin
                    $display("sq_adc_model: unreadable line in %s", path);
                    $fatal(1);
                end
            end
            $fclose(file);
        end
        void'($value$plusargs("model_seed=%d", seed));
        if ($test$plusargs("model_quiet")) begin
            noise_v = 0.0;
            ktc_scale = 0.0;
        end

        // Sum every capacitance on each top plate
        cap_total_p = cap_dummy_p + cap_par_p;
        cap_total_n = cap_dummy_n + cap_par_n;
        for (group = 0; group < 9; group++) begin
            cap_total_p += cap_p[group];
            cap_total_n += cap_n[group];
        end
        vheld_p = vcm;
        vheld_n = vcm;
        outp = 1'bx;
        outn = 1'bx;
    end

    task automatic set_parameter(input string name, input real value);
        integer group;
        if (name == "vref") vref = value;
        else if (name == "vcm") vcm = value;
        else if (name == "temp_c") temp_c = value;
        else if (name == "cap_dummy_p") cap_dummy_p = value;
        else if (name == "cap_dummy_n") cap_dummy_n = value;
        else if (name == "cap_par_p") cap_par_p = value;
        else if (name == "cap_par_n") cap_par_n = value;
        else if (name == "sampler_0") sampler[0] = value;
        else if (name == "sampler_1") sampler[1] = value;
        else if (name == "sampler_2") sampler[2] = value;
        else if (name == "sampler_3") sampler[3] = value;
        else if (name == "sampler_offset_v") sampler_offset_v = value;
        else if (name == "offset_v") offset_v = value;
        else if (name == "noise_v") noise_v = value;
        else if (name == "memory_v") memory_v = value;
        else if (name == "decision_ns") decision_ns = value;
        else if (name == "ktc_scale") ktc_scale = value;
        else begin
            for (group = 0; group < 9; group++) begin
                if (name == $sformatf("cap_p_%0d", group)) begin
                    cap_p[group] = value;
                    return;
                end
                if (name == $sformatf("cap_n_%0d", group)) begin
                    cap_n[group] = value;
                    return;
                end
            end
            $display("sq_adc_model: unknown parameter %s", name);
            $fatal(1);
        end
    endtask

    // Uniform draw in (0, 1) from the model's own seed
    function real uniform();
        logic [31:0] bits;
        bits = $random(seed);
        return (bits + 0.5) / 4294967296.0;
    endfunction

    // Gaussian draw, Box-Muller
    function real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Sampler transfer on one side; side is +1 for p and -1 for n
    function real held(input real vin, input real side);
        real x;
        x = vin - vcm;
        return vcm + side * sampler_offset_v / 2.0
               + sampler[0] + x * (sampler[1] + x * (sampler[2] + x * sampler[3]));
    endfunction

    // Bottom plate of a group: vref while r, ground while g, else vcm
    function real bottom(input logic r, input logic g);
        if (r === 1'b1 && g !== 1'b1) return vref;
        if (g === 1'b1 && r !== 1'b1) return 0.0;
        return vcm;
    endfunction

    // Track while trk is high; kT/C lands on each side at the sampling instant
    always @(vinp, vinn, trk) begin
        if (trk === 1'b1) begin
            vheld_p = held(vinp, 1.0);
            vheld_n = held(vinn, -1.0);
        end
    end

    always @(negedge trk) begin : sample
        integer group;
        vheld_p = held(vinp, 1.0) + ktc_scale * $sqrt(BOLTZMANN * (temp_c + KELVIN) / cap_total_p) * gaussian();
        vheld_n = held(vinn, -1.0) + ktc_scale * $sqrt(BOLTZMANN * (temp_c + KELVIN) / cap_total_n) * gaussian();

        // Sum the moved charge afresh, so that rounding does not build up over a record
        moved_p = 0.0;
        moved_n = 0.0;
        for (group = 0; group < 9; group++) begin
            moved_p += charge_p[group];
            moved_n += charge_n[group];
        end
    end

    // Charge that each group's bottom plate has moved onto its top plate, and its sum
    for (genvar group = 0; group < 9; group++) begin : groups
        always @(rp[group], gp[group]) begin : move_p
            real charge;
            charge = cap_p[group] * (bottom(rp[group], gp[group]) - vcm);
            moved_p += charge - charge_p[group];
            charge_p[group] = charge;
        end
        always @(rn[group], gn[group]) begin : move_n
            real charge;
            charge = cap_n[group] * (bottom(rn[group], gn[group]) - vcm);
            moved_n += charge - charge_n[group];
            charge_n[group] = charge;
        end
    end

    // Charge conservation on each floating plate: vtop = vheld + sum C_k (vb_k - vcm) / C_total
    task top_plates();
        vtop_p = vheld_p + moved_p / cap_total_p;
        vtop_n = vheld_n + moved_n / cap_total_n;
    endtask

    // Decide in the low half of ck while en; the latch holds through reset.
    // The pair's kick at the start of evaluation turns differential through the unequal vref
    // and ground switches, so the threshold moves with the DAC's differential move.
    always @(negedge ck) begin : decide
        real difference;
        real move;
        logic result;
        if (en === 1'b1) begin
            top_plates();
            move = (vtop_p - vheld_p) - (vtop_n - vheld_n);
            difference = vtop_p - vtop_n + offset_v + memory_v * move;
            if (noise_v != 0.0) difference += noise_v * gaussian();
            result = difference > 0.0;
            outp <= #(decision_ns) result;
            outn <= #(decision_ns) ~result;
        end
    end

endmodule

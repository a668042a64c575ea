`timescale 1ns / 1ps

module tsmon_analog (
    input  logic       clk,
    input  logic       bs,
    input  logic [1:0] mode,
    input  logic       rst,
    input  logic       run,
    input  logic       swap,
    input  logic       en,
    output logic       cmp
);

    // bs settles on the falling edge, and the phi2 bottom-plate lines rise at least 15 ns later
    localparam int PHI2_DELAY = 20;
    localparam int DECISION_DELAY = 5;

    // every level is taken from vcm, so its value does not enter the results
    localparam real VCM = 1.4;
    localparam int PARAMETER_COUNT = 19;

    // parameter file
    string names [PARAMETER_COUNT] = '{
        "vbe_l_a", "vbe_r_a", "vbe_l_b", "vbe_r_b", "vdd",
        "c_bank_a", "c_bank_b", "c_b", "c_v", "c_i1", "c_s2", "c_i2",
        "ota1_gain", "ota2_gain", "ota1_offset",
        "q_t", "q_g", "q_s", "cmp_offset"
    };
    real values [PARAMETER_COUNT];
    bit given [PARAMETER_COUNT];

    real vbe_l_a, vbe_r_a, vbe_l_b, vbe_r_b, vdd;
    real c_bank_a, c_bank_b, c_b, c_v, c_i1, c_s2, c_i2;
    real ota1_gain, ota2_gain, ota1_offset;
    real q_t, q_g, q_s, cmp_offset;

    function automatic int index_of(string name);
        foreach (names[i])
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[index_of(name)];
    endfunction

    task automatic load(string file);
        int fd, fields, index, number;
        string line, name, rest;
        real value;

        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "error: cannot read the parameter file %s", file);

        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0)
                continue;
            if (fields != 2 || value != value)
                $fatal(1, "error: %s line %0d is not a name and a number in SI units", file, number);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "error: %s line %0d has the unknown parameter %s", file, number, name);
            if (given[index])
                $fatal(1, "error: %s line %0d gives %s a second time", file, number, name);
            given[index] = 1'b1;
            values[index] = value;
        end
        $fclose(fd);

        foreach (names[i])
            if (!given[i])
                $fatal(1, "error: %s gives no %s", file, names[i]);
    endtask

    initial begin
        string file;

        cmp = 1'b0;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "error: no parameter file, give +params=FILE");
        load(file);

        vbe_l_a = value_of("vbe_l_a");
        vbe_r_a = value_of("vbe_r_a");
        vbe_l_b = value_of("vbe_l_b");
        vbe_r_b = value_of("vbe_r_b");
        vdd = value_of("vdd");
        c_bank_a = value_of("c_bank_a");
        c_bank_b = value_of("c_bank_b");
        c_b = value_of("c_b");
        c_v = value_of("c_v");
        c_i1 = value_of("c_i1");
        c_s2 = value_of("c_s2");
        c_i2 = value_of("c_i2");
        ota1_gain = value_of("ota1_gain");
        ota2_gain = value_of("ota2_gain");
        ota1_offset = value_of("ota1_offset");
        q_t = value_of("q_t");
        q_g = value_of("q_g");
        q_s = value_of("q_s");
        cmp_offset = value_of("cmp_offset");

        if (!(c_bank_a > 0.0 && c_bank_b > 0.0 && c_b > 0.0 && c_v > 0.0 && c_i1 > 0.0 && c_s2 > 0.0 && c_i2 > 0.0))
            $fatal(1, "error: %s has a capacitor that is not positive", file);
        if (!(ota1_gain > 0.0 && ota2_gain > 0.0))
            $fatal(1, "error: %s has an OTA gain that is not positive", file);
    end

    // front end
    real vbe_l, vbe_r;

    assign vbe_l = !en ? 0.0 : swap ? vbe_l_b : vbe_l_a;
    assign vbe_r = !en ? 0.0 : swap ? vbe_r_b : vbe_r_a;

    // integrator1 keeps its state as the voltage across Ci1, which floats while Ci1 is out of the loop.
    // u1 rides on the summing node, which sits at vcm plus the offset less u1 over the gain.
    real ci1_voltage = 0.0;
    real u1;
    real input_capacitance;

    assign input_capacitance = c_bank_a + c_bank_b + c_b + c_v;
    assign u1 = VCM + ota1_gain / (ota1_gain + 1.0) * (ci1_voltage + ota1_offset);

    // integrator2
    real ci2_voltage = 0.0;
    real u2;

    assign u2 = VCM + ota2_gain / (ota2_gain + 1.0) * ci2_voltage;

    // bottom-plate nodes, as decoded by clockgen
    real bank_a_phi1, bank_b_phi1, cap_b_phi1, cap_v_phi1, node_charge;
    real bank_a_phi2, bank_b_phi2, cap_b_phi2, cap_v_phi2;
    real charge;

    // phi1 nodes and the summing-node charge of the mode are fixed when the auto-zero switch opens,
    // at the falling edge, before the mode of the next conversion reaches bank B
    always @(negedge clk) begin
        bank_a_phi1 = vbe_r;
        bank_b_phi1 = mode[0] ? vbe_l : vbe_r;
        cap_b_phi1 = 0.0;
        cap_v_phi1 = mode[1] ? vdd : 0.0;
        node_charge = mode[1] ? q_s : mode[0] ? q_g : q_t;

        #(PHI2_DELAY);
        if (run) begin
            bank_a_phi2 = bs ? vbe_r : vbe_l;
            bank_b_phi2 = bs ? vbe_r : vbe_l;
            cap_b_phi2 = bs ? vbe_l : 0.0;
            cap_v_phi2 = 0.0;

            charge = c_bank_a * (bank_a_phi1 - bank_a_phi2)
                + c_bank_b * (bank_b_phi1 - bank_b_phi2)
                + c_b * (cap_b_phi1 - cap_b_phi2)
                + c_v * (cap_v_phi1 - cap_v_phi2)
                + node_charge;

            // the summing node ends phi2 below its auto-zero level by the Ci1 voltage over (gain + 1),
            // and the input capacitors keep that share of the charge
            ci1_voltage = (c_i1 * ci1_voltage + charge) / (c_i1 + input_capacitance / (ota1_gain + 1.0));
        end
    end

    // comparator at the rising edge, then phi1
    always @(posedge clk) begin
        if (run)
            cmp <= #(DECISION_DELAY) (u1 - VCM) + (u2 - VCM) + cmp_offset > 0.0;

        // rst shorts Ci1 and Ci2, and a low run holds both in reset
        if (rst || !run) begin
            ci1_voltage = 0.0;
            ci2_voltage = 0.0;
        end else begin
            ci2_voltage = (c_i2 * ci2_voltage + c_s2 * (u1 - VCM)) / (c_i2 + c_s2 / (ota2_gain + 1.0));
        end
    end

endmodule

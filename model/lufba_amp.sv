`timescale 1s / 1fs

module lufba_amp #(
    parameter real STEP = 1e-6,          // fixed time step, seconds
    parameter string PARAMS = ""         // parameter file; empty keeps the built-in typical values
) (
    input  real        vin,
    input  real        vref,
    output real        vout,
    input  logic [3:0] code,
    input  logic       pd,
    input  logic       fs
);

    // typical values from the model bench at tt, overwritten by the parameter file; the capacitances are
    // from the extracted core and the pseudo-resistor from its own block runs
    real c1 = 10.39e-12;
    real c2 = 1.039e-12;
    real c_in = 0.245e-12;
    real c_out = 0.133e-12;
    real c_load = 2e-12;
    real gm = 13.16e-6;
    real vout_min = 0.318;
    real vout_max = 1.583;
    real conductance [0:15] = '{
        1.821e-12, 9.676e-12, 25.3e-12, 49.17e-12, 81.16e-12, 120.8e-12, 167.7e-12, 221.1e-12,
        280.7e-12, 345.8e-12, 416.1e-12, 491.1e-12, 570.6e-12, 654.1e-12, 741.4e-12, 832.3e-12};
    real knee [0:15] = '{
        0.2805, 0.3085, 0.3420, 0.3801, 0.4233, 0.4740, 0.5393, 0.6365,
        0.8145, 1.3202, -2.6089, -1.3537, -1.0503, -0.9020, -0.8122, -0.7517};

    // parameter file, one name = value a line, every name exactly once
    function automatic void read_parameters(input string path);
        int file;
        int index;
        int slot;
        logic [39:0] seen;
        string line;
        string name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "lufba_amp: cannot open parameter file %s", path);
        end
        seen = '0;
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s = %f", name, value) != 2) begin
                continue;
            end
            if (name == "c1") begin c1 = value; slot = 0; end
            else if (name == "c2") begin c2 = value; slot = 1; end
            else if (name == "c_in") begin c_in = value; slot = 2; end
            else if (name == "c_out") begin c_out = value; slot = 3; end
            else if (name == "c_load") begin c_load = value; slot = 4; end
            else if (name == "gm") begin gm = value; slot = 5; end
            else if (name == "vout_min") begin vout_min = value; slot = 6; end
            else if (name == "vout_max") begin vout_max = value; slot = 7; end
            else if ($sscanf(name, "conductance%d", index) == 1 && index >= 0 && index < 16) begin
                conductance[index] = value;
                slot = 8 + index;
            end else if ($sscanf(name, "knee%d", index) == 1 && index >= 0 && index < 16) begin
                knee[index] = value;
                slot = 24 + index;
            end else begin
                $fatal(1, "lufba_amp: unknown parameter %s in %s", name, path);
            end
            if (seen[slot]) begin
                $fatal(1, "lufba_amp: %s given twice in %s", name, path);
            end
            seen[slot] = 1;
        end
        $fclose(file);
        if (seen !== '1) begin
            $fatal(1, "lufba_amp: parameters missing in %s (found %b)", path, seen);
        end
    endfunction

    // loop output pole from the ota's transconductance, its output and the load
    real beta;
    real c_effective;
    real tau_l;
    real pole_feedback;
    real pole_gain;

    initial begin
        string path;
        path = PARAMS;
        void'($value$plusargs("lufba_params=%s", path));
        if (path != "") begin
            read_parameters(path);
        end
        beta = c2 / (c1 + c2 + c_in);
        c_effective = c_load + c_out + c2 * (c1 + c_in) / (c1 + c2 + c_in);
        tau_l = c_effective / (gm * beta);

        // beyond 2 tau_l the bilinear pole turns negative and the output rings past its range
        if (STEP > tau_l) begin
            $fatal(1, "lufba_amp: STEP %g s is longer than the output time constant tau_l %g s", STEP, tau_l);
        end
        pole_feedback = 1 - 2 * tau_l / STEP;
        pole_gain = 1 / (1 + 2 * tau_l / STEP);
    end

    // the charge on xn, C1 (xn - vin) + C2 (xn - vout), sets the network's output
    real charge = 0;
    real network = 0;
    real across = 0;
    real current = 0;
    real slope = 0;
    real capacitance = 1;
    real pole = 0;
    real g;
    real k;
    real last_vin = 0;
    bit unknown = 0;

    // a real has no x, so an unknown output reads NaN
    real nan;
    initial nan = $bitstoreal(64'h7ff8_0000_0000_0000);

    // network output and pseudo-resistor current for the present charge
    task evaluate;
        real wanted;

        // xn at vref, or off it while the output clips
        wanted = vref - (charge - c1 * (vref - vin)) / c2;
        if (wanted > vout_max || wanted < vout_min) begin
            network = wanted > vout_max ? vout_max : vout_min;
            across = network - (charge + c1 * vin + c2 * network) / (c1 + c2);
            capacitance = c1 + c2;
        end else begin
            network = wanted;
            across = wanted - vref;
            capacitance = c2;
        end

        // pseudo-resistor law: a positive knee is a sinh law, a negative one a tanh law
        if (k > 0) begin
            current = g * k * $sinh(across / k);
            slope = g * $cosh(across / k);
        end else if (k < 0) begin
            current = -g * k * $tanh(-across / k);
            slope = g / ($cosh(across / k) * $cosh(across / k));
        end else begin
            current = g * across;
            slope = g;
        end
    endtask

    always begin
        real previous_network;
        real change;

        #(STEP);

        // an x or z on code, pd or fs leaves the stored charge unknown until fs stores vin again;
        // each input is tested apart, because Icarus 13 gives a stale $isunknown of a concatenation
        if ($isunknown(code) || $isunknown(pd) || $isunknown(fs)) begin
            if (!unknown) begin
                $warning("lufba_amp: code, pd, fs = %b, %b, %b; vout is unknown (NaN) until fs stores vin again",
                    code, pd, fs);
            end
            unknown = 1;
            charge = nan;
            network = nan;
            pole = nan;
        end else if (pd || fs) begin
            unknown = 0;
            g = conductance[code];

            // power-down and fast settle: C2 shorted, C1 stores vin against vref, output at vref
            if (fs) begin
                charge = c1 * (vref - vin);
            end
            network = vref;
            pole = vref;
            across = 0;
            current = 0;
            slope = g;
            capacitance = c2;
        end else begin
            unknown = 0;
            g = conductance[code];
            k = knee[code];

            // C2 charge through the pseudo-resistor, one trapezoidal step (the bilinear transform) linearised
            // at the last point, exact for a linear law and within a tiny fraction of the step's current otherwise
            change = (STEP * current - STEP / 2 * slope * c1 * (vin - last_vin) / capacitance)
                / (1.0 + STEP / 2 * slope / capacitance);
            charge += change;
            previous_network = network;
            evaluate;

            // output pole, bilinear
            pole = (network + previous_network - pole_feedback * pole) * pole_gain;
        end
        vout = pole;
        last_vin = vin;
    end

endmodule

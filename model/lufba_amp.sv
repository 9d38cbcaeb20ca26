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

    // typical values, overwritten by the parameter file
    real c1 = 10.35e-12;
    real c2 = 1.045e-12;
    real c_in = 0.12e-12;
    real c_out = 0.15e-12;
    real c_load = 2e-12;
    real gm = 13.2e-6;
    real vout_min = 0.25;
    real vout_max = 1.62;
    real conductance [0:15] = '{
        2.6e-12, 1.04e-11, 2.34e-11, 4.16e-11, 6.5e-11, 9.36e-11, 1.27e-10, 1.66e-10,
        2.1e-10, 2.6e-10, 3.1e-10, 3.7e-10, 4.4e-10, 5.1e-10, 5.8e-10, 6.6e-10};
    real knee [0:15] = '{0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3};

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
        real previous_charge;
        real previous_current;
        real previous_network;
        real a;

        #(STEP);

        // power-down and fast settle: C2 shorted, C1 stores vin against vref, output at vref
        if (pd !== 1'b0 || fs !== 1'b0) begin
            if (fs !== 1'b0) begin
                charge = c1 * (vref - vin);
            end
            network = vref;
            pole = vref;
            current = 0;
            vout = vref;
        end else begin
            g = $isunknown(code) ? conductance[0] : conductance[code];
            k = $isunknown(code) ? knee[0] : knee[code];

            // C2 charge through the pseudo-resistor, trapezoidal in time (the bilinear transform),
            // one Newton step from the last charge, since a step moves the current by a tiny fraction
            previous_charge = charge;
            previous_current = current;
            previous_network = network;
            evaluate;
            charge -= (charge - previous_charge - STEP / 2 * (current + previous_current))
                / (1.0 + STEP / 2 * slope / capacitance);
            evaluate;

            // output pole, bilinear
            a = 2 * tau_l / STEP;
            pole = (network + previous_network - (1 - a) * pole) / (1 + a);
            vout = pole;
        end
    end

endmodule

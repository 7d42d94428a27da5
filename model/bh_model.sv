// bolsterhold channel model

`timescale 1ns / 1ps

// The row drift after a coarse move is left out: the transistor row_drift figure bounds it at
// every corner, and the model holds VHOLD exactly between tracks.
module bh_model (
    input  logic       ck_trk,
    input  logic       ck_cmp,
    input  logic       trk_en,
    input  logic [3:0] c,
    input  logic [5:0] f,
    input  real        vin,
    output logic [3:0] code
);

    localparam int TRANSITIONS = 15;

    real vrefh;
    real trip [1:TRANSITIONS];
    real share_coarse [0:3];
    real share_fine [0:5];
    real level [0:2];
    real fine_share [0:2];
    real pedestal_level [0:2];
    real pedestal [0:2];
    real noise_rms;
    integer seed;

    localparam int ROOM = 64;
    string names [0:ROOM-1];
    real numbers [0:ROOM-1];
    integer stored;
    string path;

    // Tell a name: a lower-case letter, then letters, digits and underscores
    function automatic bit is_name(input string text);
        if (text.len() == 0 || !(text[0] >= "a" && text[0] <= "z"))
            return 0;
        for (int i = 1; i < text.len(); i++)
            if (!((text[i] >= "a" && text[i] <= "z") || (text[i] >= "0" && text[i] <= "9")
                  || text[i] == "_"))
                return 0;
        return 1;
    endfunction

    // Tell a decimal number with an optional sign, fraction and exponent, and nothing else
    function automatic bit is_number(input string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    // Split a line at spaces and tabs into words, keeping the first three
    string words [0:2];
    function automatic int split(input string line);
        int count, start;
        count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            // Icarus takes no \r in a string, so the white space is given as byte codes
            if (i == line.len() || line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10
                || line[i] == 8'd13) begin
                if (start >= 0) begin
                    if (count < 3)
                        words[count] = line.substr(start, i - 1);
                    count++;
                    start = -1;
                end
            end else if (start < 0)
                start = i;
        end
        return count;
    endfunction

    // Read one parameter, ending the run when it is missing
    function automatic real setting(input string name);
        for (int i = 0; i < stored; i++)
            if (names[i] == name)
                return numbers[i];
        $display("model: failed: parameter %s is missing from %s", name, path);
        $fatal(1);
        return 0.0;
    endfunction

    real v_track;
    real q_track;
    real vhold;
    logic [TRANSITIONS:1] above;

    // Lagrange parabola through (x0, y0), (x1, y1) and (x2, y2)
    function automatic real parabola(input real x, input real x0, input real y0,
                                     input real x1, input real y1, input real x2, input real y2);
        return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    // Csum at v against Csum at the middle level, from the fine array's share at three levels
    function automatic real csum_ratio(input real v);
        return parabola(v, level[0], fine_share[1] / fine_share[0], level[1], 1.0,
                        level[2], fine_share[1] / fine_share[2]);
    endfunction

    function automatic real pedestal_at(input real v);
        return parabola(v, pedestal_level[0], pedestal[0], pedestal_level[1], pedestal[1],
                        pedestal_level[2], pedestal[2]);
    endfunction

    // Charge of VHOLD over Csum at the middle level, integrated from 0 to v by Simpson's rule
    function automatic real held_charge(input real v);
        return v / 6.0 * (csum_ratio(0.0) + 4.0 * csum_ratio(v / 2.0) + csum_ratio(v));
    endfunction

    // Plate charge over Csum at the middle level for one plate state
    function automatic real plate_charge(input logic [3:0] coarse, input logic [5:0] fine);
        real total;
        total = 0.0;
        for (int k = 0; k < 4; k++)
            if (coarse[k])
                total = total + share_coarse[k] * vrefh;
        for (int k = 0; k < 6; k++)
            if (fine[k])
                total = total + share_fine[k] * vrefh;
        return total;
    endfunction

    // Held value after a plate move: the charge on VHOLD is conserved,
    // Q(vhold) - Q(v_track) = plate charge now - plate charge at the track
    function automatic real shared(input logic [3:0] coarse, input logic [5:0] fine);
        real target, v;
        target = held_charge(v_track) + plate_charge(coarse, fine) - q_track;
        v = v_track;
        for (int i = 0; i < 8; i++)
            v = v - (held_charge(v) - target) / csum_ratio(v);
        return v;
    endfunction

    // Load the parameters named by +params=FILE
    initial begin
        integer file, count;
        string line, name, number;
        real value;
        if (!$value$plusargs("params=%s", path)) begin
            $display("model: failed: no +params=FILE given");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model: failed: cannot read %s", path);
            $fatal(1);
        end
        stored = 0;
        while ($fgets(line, file) > 0) begin
            count = split(line);
            name = words[0];
            number = words[1];
            if (count == 0 || name[0] == "#")
                continue;

            // Refuse anything but a name and one number, and a name given twice
            if (count != 2 || !is_name(name) || !is_number(number)) begin
                $display("model: failed: line in %s is not a name and one number: %s", path,
                         line);
                $fatal(1);
            end
            for (int i = 0; i < stored; i++)
                if (names[i] == name) begin
                    $display("model: failed: parameter %s is given twice in %s", name, path);
                    $fatal(1);
                end
            if (stored == ROOM) begin
                $display("model: failed: more than %0d parameters in %s", ROOM, path);
                $fatal(1);
            end
            void'($sscanf(number, "%f", value));
            names[stored] = name;
            numbers[stored] = value;
            stored++;
        end
        $fclose(file);

        vrefh = setting("vrefh");
        for (int j = 1; j <= TRANSITIONS; j++)
            trip[j] = setting($sformatf("trip%0d", j));
        for (int k = 0; k < 4; k++)
            share_coarse[k] = setting($sformatf("share_c%0d", k));
        for (int k = 0; k < 6; k++)
            share_fine[k] = setting($sformatf("share_f%0d", k));
        for (int i = 0; i < 3; i++) begin
            level[i] = setting($sformatf("fine_level%0d", i));
            fine_share[i] = setting($sformatf("fine_share%0d", i));
            pedestal_level[i] = setting($sformatf("pedestal_level%0d", i));
            pedestal[i] = setting($sformatf("pedestal%0d", i));
        end
        noise_rms = setting("noise_rms");
        if ($test$plusargs("noiseless"))
            noise_rms = 0.0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        v_track = 0.0;
        q_track = 0.0;
        $display("model: parameters from %s, noise %0.3f mV rms, seed %0d", path,
                 1.0e3 * noise_rms, seed);
    end

    // Track: the held value is the input plus its pedestal
    always @(negedge ck_trk)
        if (trk_en) begin
            v_track = vin + pedestal_at(vin);
            q_track = plate_charge(c, f);
        end

    // Decide: each comparator against its trip point with its own noise, then count the ones
    always @(posedge ck_cmp) begin
        vhold = shared(c, f);
        for (int j = 1; j <= TRANSITIONS; j++)
            above[j] = (vhold + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6 > trip[j]);
        code = $countones(above);
    end

endmodule

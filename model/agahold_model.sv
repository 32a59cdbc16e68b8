// ------------------------------------------------------------------------------
// agahold_model.sv: real-number model of the sample-and-hold
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module agahold_model #(
    parameter string PARAMETERS = "model/params/typ_1p20V_25C.txt"
) (
    input  real  vdd,
    input  real  vinp,
    input  real  vinn,
    input  logic clk,      // high for track, 2 MHz
    input  logic freeze,   // stays in hold while high
    input  logic short,    // the next track window is the short one
    input  logic selp,     // OUTP onto TEST in hold
    input  logic seln,     // OUTN onto TEST in hold
    output real  outp,
    output real  outn,
    output real  test      // the test bus at the tester, through the pad's 587 ohm and 30 pF
);

    // ---- Parameters ------------------------------------------------------------

    localparam int COUNT = 27;

    string names [COUNT] = '{
        "cs_f",                  // hold capacitor, one side
        "rsrc_ohm",              // source resistance of each input
        "rplate_ohm",            // top-plate switch, differential half
        "ron_ohm",               // switch on-resistance at vin_ref_v
        "ron_slope_ohm_per_v",
        "ron_curve_ohm_per_v2",
        "ron_vdd_ohm_per_v",     // against VDD above vdd_ref_v
        "vin_ref_v",
        "vdd_ref_v",
        "plate_reset_ohm",       // p0 switch between the input plates
        "track_delay_s",         // p1 rise after the CLK rise
        "p0_s",
        "short_p0_s",
        "short_window_s",        // end of p0 to the fall of p1e, SHORT high
        "sample_delay_s",        // fall of p1e after the CLK fall
        "hold_delay_s",          // rise of p2 after the CLK fall
        "inj_c",                 // held error as charge on cs_f
        "inj_cube_c_per_v3",
        "gain_error",
        "leak_p_a",              // current out of GP in hold
        "leak_n_a",              // current out of GN in hold
        "slew_v_per_s",          // differential
        "tau_s",                 // closed-loop time constant in hold
        "reset_tau_s",           // output reset in track
        "test_tau_s",            // OTA with the bus on its output
        "bus_ohm",               // multiplexer and pad resistor to the tester load
        "hold_kick"              // jump at the hold start, as a fraction of the held value
    };

    real     value [COUNT];
    bit      given [COUNT];

    real cs, rsrc, rplate, ron0, ron1, ron2, ronv, vin_ref, vdd_ref, rp0;
    real track_delay, p0_length, short_p0, short_window, sample_delay, hold_delay;
    real inj, inj3, gain_error, leak_p, leak_n, slew, tau, reset_tau, test_tau, bus_ohm, kick;

    localparam real BUS_F   = 30e-12;
    localparam real TIE_OHM = 1500.0;    // bus tie and pad resistor
    localparam real TICK_NS = 1.0;

    task automatic read_parameters();
        int    file, found, index;
        string line, name, extra;
        real   number;

        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "agahold_model: cannot open parameter file %s", PARAMETERS);

        while ($fgets(line, file) > 0) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            found = $sscanf(line, "%s %f %s", name, number, extra);
            if (found <= 0)
                continue;
            if (found != 2)
                $fatal(1, "agahold_model: %s: cannot read the line '%s'", PARAMETERS, line);
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "agahold_model: %s: unknown parameter %s", PARAMETERS, name);
            if (given[index])
                $fatal(1, "agahold_model: %s: %s is given twice", PARAMETERS, name);
            value[index] = number;
            given[index] = 1;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (!given[i])
                $fatal(1, "agahold_model: %s: parameter %s is missing", PARAMETERS, names[i]);
    endtask

    task automatic unpack_parameters();
        cs           = value[0];
        rsrc         = value[1];
        rplate       = value[2];
        ron0         = value[3];
        ron1         = value[4];
        ron2         = value[5];
        ronv         = value[6];
        vin_ref      = value[7];
        vdd_ref      = value[8];
        rp0          = value[9];
        track_delay  = value[10] * 1e9;
        p0_length    = value[11] * 1e9;
        short_p0     = value[12] * 1e9;
        short_window = value[13] * 1e9;
        sample_delay = value[14] * 1e9;
        hold_delay   = value[15] * 1e9;
        inj          = value[16];
        inj3         = value[17];
        gain_error   = value[18];
        leak_p       = value[19];
        leak_n       = value[20];
        slew         = value[21] * 1e-9;
        tau          = value[22] * 1e9;
        reset_tau    = value[23] * 1e9;
        test_tau     = value[24] * 1e9;
        bus_ohm      = value[25];
        kick         = value[26];
        if (cs <= 0.0 || tau <= 0.0 || slew <= 0.0 || reset_tau <= 0.0 || test_tau <= 0.0 || rp0 <= 0.0)
            $fatal(1, "agahold_model: %s: a capacitance, resistance or time constant is not positive",
                   PARAMETERS);
    endtask

    // ---- Phases ----------------------------------------------------------------
    // Times in ns. FREEZE and SHORT change only while CLK is low.

    logic track_request, p1, p1e, p2, p0;

    assign track_request = clk && !freeze;

    initial begin
        p1 = 0;
        p1e = 0;
        p2 = 1;
        p0 = 0;
    end

    always @(posedge track_request) begin
        p2 <= 0;
        p1 <= #(track_delay) 1;
        p1e <= #(track_delay) 1;
        p0 <= #(track_delay) 1;
        if (short) begin
            p0 <= #(track_delay + short_p0) 0;
            p1e <= #(track_delay + short_p0 + short_window) 0;
        end else begin
            p0 <= #(track_delay + p0_length) 0;
        end
    end

    always @(negedge track_request) begin
        p1e <= #(sample_delay) 0;
        p1 <= #(sample_delay) 0;
        p2 <= #(hold_delay) 1;
    end

    // ---- State -----------------------------------------------------------------

    real xp, xn;            // input plates
    real held;              // held difference, droop included
    real vd;                // OUTP - OUTN
    real drive;             // selected output under the bus load
    real bus;               // tester side of the test bus
    real last;              // time of the last update, ns
    real input_p, input_n;
    bit  tracking, resetting, floating, holding, bus_p, bus_n, bus_tied;

    function automatic real ron(input real vin);
        real offset;
        offset = vin - vin_ref;
        return ron0 + ron1 * offset + ron2 * offset * offset + ronv * (vdd - vdd_ref);
    endfunction

    function automatic real settle(input real from, input real target, input real time_ns);
        real error, linear, left;
        error = target - from;
        if (error > slew * tau || error < -slew * tau) begin
            linear = ((error > 0 ? error : -error) - slew * tau) / slew;
            if (time_ns <= linear)
                return from + (error > 0 ? slew : -slew) * time_ns;
            from = from + (error > 0 ? slew : -slew) * linear;
            left = time_ns - linear;
            return target - (target - from) * $exp(-left / tau);
        end
        return target - error * $exp(-time_ns / tau);
    endfunction

    // The input is taken as constant over each step, at its value at the
    // step's start.
    task automatic advance();
        real step, rp, rn, mean, common, differential, goal, time_constant, decay, source;
        step = $realtime - last;
        last = $realtime;
        if (step <= 0.0) begin
            input_p = vinp;
            input_n = vinn;
            return;
        end

        if (tracking) begin
            rp = rsrc + rplate + ron(input_p);
            rn = rsrc + rplate + ron(input_n);
            if (resetting) begin
                mean = 0.5 * (rp + rn);
                common = 0.5 * (input_p + input_n);
                differential = input_p - input_n;
                goal = differential * rp0 / (rp0 + 2.0 * mean);
                time_constant = cs * mean * rp0 / (rp0 + 2.0 * mean) * 1e9;
                decay = $exp(-step / time_constant);
                differential = goal + (xp - xn - goal) * decay;
                common = common + (0.5 * (xp + xn) - common) * $exp(-step / (cs * mean * 1e9));
                xp = common + 0.5 * differential;
                xn = common - 0.5 * differential;
            end else begin
                xp = input_p + (xp - input_p) * $exp(-step / (cs * rp * 1e9));
                xn = input_n + (xn - input_n) * $exp(-step / (cs * rn * 1e9));
            end
        end else if (resetting) begin
            mean = 0.5 * (xp + xn);
            differential = (xp - xn) * $exp(-step / (0.5 * cs * rp0 * 1e9));
            xp = mean + 0.5 * differential;
            xn = mean - 0.5 * differential;
        end

        if (floating)
            held = held + (leak_p - leak_n) / cs * step * 1e-9;

        if (holding)
            vd = settle(vd, held, step);
        else
            vd = vd * $exp(-step / reset_tau);

        if (bus_p || bus_n) begin
            source = bus_p ? 0.5 * (vdd + vd) : 0.5 * (vdd - vd);
            drive = source + (drive - source) * $exp(-step / test_tau);
            bus = drive + (bus - drive) * $exp(-step / (bus_ohm * BUS_F * 1e9));
        end else if (bus_tied) begin
            bus = bus * $exp(-step / (TIE_OHM * BUS_F * 1e9));
        end

        if (holding) begin
            xp = 0.5 * (vdd + vd);
            xn = 0.5 * (vdd - vd);
        end

        input_p = vinp;
        input_n = vinn;
    endtask

    task automatic publish();
        outp = 0.5 * (vdd + vd);
        outn = 0.5 * (vdd - vd);
        test = bus;
    endtask

    // ---- Start -----------------------------------------------------------------

    initial begin
        read_parameters();
        unpack_parameters();
        last = 0.0;
        xp = 0.0;
        xn = 0.0;
        held = 0.0;
        vd = 0.0;
        drive = 0.0;
        bus = 0.0;
        input_p = 0.0;
        input_n = 0.0;
        {tracking, resetting, floating, holding, bus_p, bus_n, bus_tied} = 7'b0011001;
        publish();
    end

    // ---- Updates ---------------------------------------------------------------

    always #(TICK_NS) begin
        advance();
        publish();
    end

    always @(vinp or vinn or vdd) begin
        advance();
        publish();
    end

    always @(p1 or p0 or p2 or selp or seln) begin
        advance();
        tracking = p1;
        resetting = p0;
        if (p2 && !holding)
            vd = vd + kick * held;
        holding = p2;
        bus_tied = !selp && !seln;
        if ((selp && p2) && !bus_p || (seln && p2) && !bus_n)
            drive = bus;
        bus_p = selp && p2;
        bus_n = seln && p2;
        publish();
    end

    always @(posedge p1e) begin
        advance();
        floating = 0;
        publish();
    end

    // The sampling instant
    always @(negedge p1e) begin
        real sampled;
        advance();
        sampled = xp - xn;
        held = sampled * (1.0 - gain_error) + (inj + inj3 * sampled * sampled * sampled) / cs;
        floating = 1;
        publish();
    end

endmodule

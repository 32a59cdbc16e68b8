// -----------------------------------------------------------------------------
// records_tb.sv: long sine and ramp records of the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// Icarus binds no parameter of this module into the model's string parameter,
// so the files are given as macros (iverilog -DPARAMETER_FILE -DSAMPLE_FILE).
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model/params/typ_1p20V_25C.txt"
`endif
`ifndef SAMPLE_FILE
`define SAMPLE_FILE "build/records/samples.txt"
`endif

module records_tb #(
    parameter string RECORD   = "sine",     // sine or ramp
    parameter int    SAMPLES  = 4096,
    parameter real   VDD      = 1.2,
    parameter int    SINE_BIN = 1987
);

    // ---- Timing and input ----------------------------------------------------
    // CLK rises at k * PERIOD from track 1 on. Track 1 is discarded, so the
    // record holds tracks 2 to SAMPLES + 1.

    localparam realtime PERIOD      = 500.0;
    localparam realtime HALF        = 250.0;
    localparam realtime READ_BEFORE = 10.0;
    localparam realtime INPUT_STEP  = 0.25;
    localparam realtime INPUT_AFTER = 20.0;
    localparam int      FIRST       = 2;
    localparam real     VCM_IN      = 0.6;
    localparam real     FULL_SCALE  = 0.5;
    localparam real     PI          = 3.14159265358979;

    real  vdd = VDD, vinp = VCM_IN, vinn = VCM_IN, outp, outn, test;
    logic clk = 0, freeze = 0, short = 0, selp = 0, seln = 0;

    agahold_model #(.PARAMETERS(`PARAMETER_FILE)) dut (.*);

    // Sine of a whole number of cycles in the record, or a ramp from -FULL_SCALE
    // at the first CLK fall to +FULL_SCALE at the last
    real frequency, first_fall, slope;

    function automatic real differential(input realtime at);
        if (RECORD == "sine")
            return FULL_SCALE * $sin(2.0 * PI * frequency * at);
        return -FULL_SCALE + slope * (at - first_fall);
    endfunction

    initial begin
        if (RECORD != "sine" && RECORD != "ramp")
            $fatal(1, "records_tb: unknown record %s", RECORD);
        if (SAMPLES < 2)
            $fatal(1, "records_tb: %0d samples are too few", SAMPLES);
        frequency  = SINE_BIN / (SAMPLES * PERIOD);
        first_fall = FIRST * PERIOD + HALF;
        slope      = 2.0 * FULL_SCALE / ((SAMPLES - 1) * PERIOD);
    end

    // The model reads the inputs only while p1 or p0 is high, so they are
    // stepped from each CLK rise to INPUT_AFTER past its fall and left alone in
    // hold. That saves a third of the run time and moves no held sample by
    // more than 0.1 nV.
    task automatic step_input();
        vinp = VCM_IN + 0.5 * differential($realtime);
        vinn = VCM_IN - 0.5 * differential($realtime);
    endtask

    always @(posedge clk) begin
        step_input();
        repeat ((HALF + INPUT_AFTER) / INPUT_STEP) begin
            #(INPUT_STEP);
            step_input();
        end
    end

    // ---- Clock ---------------------------------------------------------------

    initial begin
        #(PERIOD);
        forever begin
            clk = 1;
            #(HALF) clk = 0;
            #(PERIOD - HALF);
        end
    end

    // ---- Samples -------------------------------------------------------------
    // Each line holds the track, the differential input at its CLK fall and
    // OUTP - OUTN READ_BEFORE ahead of the next CLK rise.

    int  file;
    real sampled;

    initial begin
        file = $fopen(`SAMPLE_FILE, "w");
        if (file == 0)
            $fatal(1, "records_tb: cannot write %s", `SAMPLE_FILE);
        $fdisplay(file, "# %s record of agahold_model, %s, %0d samples", RECORD, `PARAMETER_FILE, SAMPLES);
        $fdisplay(file, "# track input_v held_v");

        for (int track = FIRST; track < FIRST + SAMPLES; track++) begin
            #(track * PERIOD + HALF - $realtime);
            sampled = differential($realtime);
            #(PERIOD - HALF - READ_BEFORE);
            $fdisplay(file, "%0d %.12e %.12e", track, sampled, outp - outn);
        end

        $fclose(file);
        $finish;
    end

endmodule

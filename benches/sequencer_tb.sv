// -----------------------------------------------------------------------------
// sequencer_tb.sv: sequencer driving the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// Icarus binds no parameter of this module into the model's string parameter,
// so the file is given as a macro (iverilog -DPARAMETER_FILE).
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model/params/typ_1p20V_25C.txt"
`endif

module sequencer_tb #(
    parameter string RUN          = "healthy",
    parameter real   THRESHOLD_MV = 3.0
);

    // ---- Timing, holds and tolerances ----------------------------------------

    // Each side's select rises with the hold of the track before the side
    // began, so it has nine ordinary holds, then the droop and short-track holds.
    localparam realtime PERIOD          = 500.0;
    localparam realtime ORDINARY_LENGTH = 250.0;
    localparam realtime EXTENDED_LENGTH = 4250.0;
    localparam int      ORDINARY_HOLDS  = 9;
    localparam int      HOLDS           = 2 * (ORDINARY_HOLDS + 2);
    localparam int      SEQUENCES       = 3;
    localparam int      WAIT_LIMIT      = 80;

    // Tester's readings, in ns into an extended hold
    localparam realtime WINDOW_OPEN  = 2200.0;
    localparam realtime WINDOW_CLOSE = 4200.0;
    localparam realtime SETTLED      = 3900.0;

    localparam real DROOP_LIMIT_MV      = 1.0;
    localparam real DROOP_TOLERANCE_MV  = 0.02;
    localparam real BOOT_TOLERANCE_MV   = 0.05;

    // ---- Hold codes ----------------------------------------------------------

    localparam logic [1:0] POSITIVE = 2'b10;
    localparam logic [1:0] NEGATIVE = 2'b01;

    // ---- Bench signals -------------------------------------------------------

    real  vdd  = 1.2;
    real  vinp = 0.6;
    real  vinn = 0.6;
    logic clk  = 1'b1;
    logic rst_n, test_en, start;
    logic freeze, short, selp, seln, busy;
    real  outp, outn, test;

    int failures = 0;
    bit armed    = 0;

    sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .start   (start),
        .freeze  (freeze),
        .short   (short),
        .selp    (selp),
        .seln    (seln),
        .busy    (busy)
    );

    agahold_model #(.PARAMETERS(`PARAMETER_FILE)) model (
        .vdd    (vdd),
        .vinp   (vinp),
        .vinn   (vinn),
        .clk    (clk),
        .freeze (freeze),
        .short  (short),
        .selp   (selp),
        .seln   (seln),
        .outp   (outp),
        .outn   (outn),
        .test   (test)
    );

    task automatic fail(input string message);
        failures++;
        $display("failure: %s: %s at %0t", RUN, message, $realtime);
    endtask

    // ---- Clock ---------------------------------------------------------------

    // High for track, starting with a track at time 0, as in the decks.
    always begin
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    // ---- Output edges --------------------------------------------------------

    always @(freeze or short or selp or seln or busy) begin
        if (armed) begin
            if (clk !== 1'b0)
                fail($sformatf("outputs changed with CLK high (freeze %b short %b selp %b seln %b busy %b)",
                               freeze, short, selp, seln, busy));
            if (selp && seln)
                fail("SELP and SELN are high together");
            // Icarus gives $isunknown of a concatenation as 1, so the parity is
            // tested instead.
            if ((^{freeze, short, selp, seln, busy}) === 1'bx)
                fail($sformatf("an output is unknown (freeze %b short %b selp %b seln %b busy %b)",
                               freeze, short, selp, seln, busy));
        end
    end

    // The test multiplexer's gates switch in the same hold, so a select may rise
    // only a whole clock period after the other one fell.
    realtime selp_fall = -PERIOD;
    realtime seln_fall = -PERIOD;

    always @(negedge selp) selp_fall = $realtime;
    always @(negedge seln) seln_fall = $realtime;

    always @(posedge selp)
        if (armed && $realtime - seln_fall < PERIOD)
            fail("SELP rose within a clock period of the fall of SELN");

    always @(posedge seln)
        if (armed && $realtime - selp_fall < PERIOD)
            fail("SELN rose within a clock period of the fall of SELP");

    // ---- Normal mode ---------------------------------------------------------

    // The synchronisers clear on reset and hold TEST_EN for two falls, so the
    // outputs must be low from the third fall with TEST_EN low.
    int low_falls = 2;

    always @(negedge clk) begin
        if (!rst_n || test_en === 1'b0)
            low_falls = rst_n ? low_falls + 1 : 2;
        else
            low_falls = 0;
        #1;
        if (armed && low_falls >= 3 && {freeze, short, selp, seln, busy} !== '0)
            fail($sformatf("outputs high %0d falls after TEST_EN went low", low_falls));
        if (armed && !busy && {freeze, short, selp, seln} !== '0)
            fail("outputs high while the sequencer is idle");
    end

    // ---- Hold recorder -------------------------------------------------------

    realtime    hold_start;
    bit         in_track    = 1'b1;
    bit         short_track = 1'b0;
    bit         recording   = 1'b0;
    int         sequence_index = -1;
    int         hold_index;

    realtime    hold_length [SEQUENCES][HOLDS];
    logic [1:0] hold_select [SEQUENCES][HOLDS];
    bit         hold_short  [SEQUENCES][HOLDS];
    int         holds_seen  [SEQUENCES];

    // Readings in each sequence: OUTP side in slots 0 to 3, OUTN side in 4 to 7.
    // Each side has the window's opening and close in the droop hold, then the
    // settled droop hold and the settled short-track hold.
    real bus_reading  [SEQUENCES][8];
    real outp_reading [SEQUENCES][8];
    real outn_reading [SEQUENCES][8];

    task automatic read_at(input int number, input int slot, input realtime at);
        #(at - $realtime);
        bus_reading[number][slot]  = test;
        outp_reading[number][slot] = outp;
        outn_reading[number][slot] = outn;
    endtask

    task automatic schedule_readings(input int number, input int index, input realtime start_time);
        int side;
        side = index < HOLDS / 2 ? 0 : 4;
        if (index == ORDINARY_HOLDS || index == HOLDS - 2) begin
            fork
                read_at(number, side + 0, start_time + WINDOW_OPEN);
                read_at(number, side + 1, start_time + WINDOW_CLOSE);
                read_at(number, side + 2, start_time + SETTLED);
            join_none
        end else if (index == ORDINARY_HOLDS + 1 || index == HOLDS - 1) begin
            fork
                read_at(number, side + 3, start_time + SETTLED);
            join_none
        end
    endtask

    // A hold starts on the first CLK fall after a track and ends on the next
    // CLK rise with FREEZE low.
    always @(negedge clk) begin
        if (in_track) begin
            in_track   = 1'b0;
            hold_start = $realtime;
            #1;
            if (busy && !recording) begin
                recording = 1'b1;
                sequence_index++;
                hold_index = 0;
            end
            if (recording && sequence_index < SEQUENCES) begin
                if (hold_index < HOLDS) begin
                    hold_select[sequence_index][hold_index] = {selp, seln};
                    hold_short[sequence_index][hold_index]  = short_track;
                    schedule_readings(sequence_index, hold_index, hold_start);
                end
                holds_seen[sequence_index] = hold_index + 1;
            end
        end
    end

    always @(posedge clk) begin
        if (!freeze) begin
            if (recording && sequence_index < SEQUENCES && hold_index < HOLDS)
                hold_length[sequence_index][hold_index] = $realtime - hold_start;
            if (recording) begin
                hold_index++;
                recording = busy;
            end
            short_track = short;
            in_track    = 1'b1;
        end
    end

    // ---- Expected holds ------------------------------------------------------

    task automatic check_holds(input int number);
        realtime    length;
        logic [1:0] select;
        bit         after_droop;

        if (holds_seen[number] != HOLDS)
            fail($sformatf("sequence %0d has %0d holds, not %0d", number, holds_seen[number], HOLDS));

        for (int index = 0; index < HOLDS && index < holds_seen[number]; index++) begin
            select      = index < HOLDS / 2 ? POSITIVE : NEGATIVE;
            length      = ORDINARY_LENGTH;
            after_droop = 1'b0;
            if (index == ORDINARY_HOLDS || index == HOLDS - 2)
                length = EXTENDED_LENGTH;
            if (index == ORDINARY_HOLDS + 1 || index == HOLDS - 1) begin
                length      = EXTENDED_LENGTH;
                after_droop = 1'b1;
            end

            if (hold_length[number][index] != length)
                fail($sformatf("sequence %0d, hold %0d lasts %0.1f ns, not %0.1f ns",
                               number, index, hold_length[number][index], length));
            if (hold_select[number][index] !== select)
                fail($sformatf("sequence %0d, hold %0d selects %b, not %b (SELP, SELN)",
                               number, index, hold_select[number][index], select));
            if (hold_short[number][index] !== after_droop)
                fail($sformatf("sequence %0d, hold %0d follows a track with SHORT %b, not %b",
                               number, index, hold_short[number][index], after_droop));
        end
    endtask

    // ---- Tester's figures ----------------------------------------------------

    localparam int BUS         = 0;
    localparam int OUTP_SOURCE = 1;
    localparam int OUTN_SOURCE = 2;

    function automatic real reading(input int source, input int number, input int slot);
        case (source)
            BUS:         return bus_reading[number][slot];
            OUTP_SOURCE: return outp_reading[number][slot];
            default:     return outn_reading[number][slot];
        endcase
    endfunction

    // OUTP's bus change less OUTN's, over the droop window
    function automatic real tester_droop(input int number);
        return 1000.0 * ((reading(BUS, number, 1) - reading(BUS, number, 0))
                       - (reading(BUS, number, 5) - reading(BUS, number, 4)));
    endfunction

    // Change of OUTP - OUTN over both windows, averaged
    function automatic real difference_droop(input int number);
        real positive_side, negative_side;
        positive_side = (outp_reading[number][1] - outn_reading[number][1])
                      - (outp_reading[number][0] - outn_reading[number][0]);
        negative_side = (outp_reading[number][5] - outn_reading[number][5])
                      - (outp_reading[number][4] - outn_reading[number][4]);
        return 500.0 * (positive_side + negative_side);
    endfunction

    // Ordinary reading less the short-track one, at full scale less at mid-scale
    function automatic real bootstrap_error(input int source, input int number, input int side);
        return 1000.0 * ((reading(source, number, side + 2) - reading(source, number, side + 3))
                       - (reading(source, 2, side + 2) - reading(source, 2, side + 3)));
    endfunction

    real worst_droop_mv     = 0.0;
    real worst_bootstrap_mv = 0.0;

    task automatic check_figures();
        real tester, own;
        real abs_tester;

        for (int number = 0; number < SEQUENCES; number++) begin
            tester = tester_droop(number);
            own    = difference_droop(number);
            $display("sequence %0d: tester droop %0.4f mV, held difference %0.4f mV", number, tester, own);
            if ((tester - own) > DROOP_TOLERANCE_MV || (own - tester) > DROOP_TOLERANCE_MV)
                fail($sformatf("sequence %0d: tester droop %0.4f mV against %0.4f mV from OUTP and OUTN",
                               number, tester, own));
            abs_tester = tester < 0.0 ? -tester : tester;
            if (abs_tester > worst_droop_mv)
                worst_droop_mv = abs_tester;
        end

        // Sequences 0 and 1 are at full scale, sequence 2 at mid-scale.
        for (int number = 0; number < 2; number++) begin
            for (int side = 0; side <= 4; side += 4) begin
                tester = bootstrap_error(BUS, number, side);
                own    = bootstrap_error(side == 0 ? OUTP_SOURCE : OUTN_SOURCE, number, side);
                $display("sequence %0d, %s: bootstrap error %0.4f mV, from the output %0.4f mV",
                         number, side == 0 ? "OUTP" : "OUTN", tester, own);
                if ((tester - own) > BOOT_TOLERANCE_MV || (own - tester) > BOOT_TOLERANCE_MV)
                    fail($sformatf("sequence %0d: bootstrap error %0.4f mV on the bus against %0.4f mV",
                                   number, tester, own));
                abs_tester = tester < 0.0 ? -tester : tester;
                if (abs_tester > worst_bootstrap_mv)
                    worst_bootstrap_mv = abs_tester;
            end
        end

        // Each run must pass or flag its part as the tester would.
        case (RUN)
            "healthy": begin
                if (worst_bootstrap_mv > THRESHOLD_MV)
                    fail($sformatf("healthy part fails the bootstrap check, %0.4f mV", worst_bootstrap_mv));
                if (worst_droop_mv > DROOP_LIMIT_MV)
                    fail($sformatf("healthy part fails the droop screen, %0.4f mV", worst_droop_mv));
            end
            "weak_boost": begin
                if (worst_bootstrap_mv <= THRESHOLD_MV)
                    fail($sformatf("weak boost passes the bootstrap check, %0.4f mV", worst_bootstrap_mv));
            end
            "leak": begin
                if (worst_droop_mv <= DROOP_LIMIT_MV)
                    fail($sformatf("leaking plate passes the droop screen, %0.4f mV", worst_droop_mv));
            end
            default:
                fail("unknown run name");
        endcase
    endtask

    // ---- Stimulus ------------------------------------------------------------

    task automatic wait_periods(input int count);
        repeat (count) @(negedge clk);
    endtask

    // START is driven away from the CLK edges, as from a tester.
    task automatic pulse_start();
        @(posedge clk);
        #(PERIOD / 8);
        start = 1'b1;
        #(PERIOD);
        start = 1'b0;
    endtask

    // The input changes in a track, well before the holds that are read.
    task automatic run_sequence(input int number, input real differential);
        int waited;
        vinp = 0.6 + 0.5 * differential;
        vinn = 0.6 - 0.5 * differential;
        pulse_start();
        waited = 0;
        while (!busy && waited < WAIT_LIMIT) begin
            @(negedge clk);
            #1;
            waited++;
        end
        while (busy && waited < WAIT_LIMIT) begin
            @(negedge clk);
            #1;
            waited++;
        end
        if (waited >= WAIT_LIMIT)
            fail($sformatf("sequence %0d did not end within %0d clock periods", number, WAIT_LIMIT));
        wait_periods(2);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n   = 1'b0;
        test_en = 1'b0;
        start   = 1'b0;
        #(100);
        rst_n = 1'b1;
        #1 armed = 1'b1;

        // Normal mode: START is ignored.
        pulse_start();
        wait_periods(8);
        if (busy)
            fail("a sequence started with TEST_EN low");

        // Full scale of both polarities, then mid-scale
        #(PERIOD / 3);
        test_en = 1'b1;
        wait_periods(4);
        run_sequence(0, 0.5);
        run_sequence(1, -0.5);
        run_sequence(2, 0.0);
        if (sequence_index != SEQUENCES - 1)
            fail($sformatf("%0d sequences ran, not %0d", sequence_index + 1, SEQUENCES));

        // TEST_EN dropped inside a sequence, then START with TEST_EN low
        pulse_start();
        wait_periods(20);
        #(PERIOD / 3);
        test_en = 1'b0;
        wait_periods(6);
        pulse_start();
        wait_periods(8);

        for (int number = 0; number < SEQUENCES; number++)
            check_holds(number);
        check_figures();

        $display("threshold_mv = %0.3f", THRESHOLD_MV);
        $display("tester_droop_mv = %0.4f", worst_droop_mv);
        $display("bootstrap_error_mv = %0.4f", worst_bootstrap_mv);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv: unknown sequencer outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_reset_tb;

    // ---- Timing and counts ---------------------------------------------------

    localparam realtime PERIOD  = 500.0;
    localparam int      TOGGLES = 40;
    localparam int      READS   = 60;

    logic clk, rst_n, test_en, start;
    logic freeze, short, selp, seln, busy;

    logic clock_running = 1'b0;
    int   seed          = 20240611;
    int   unknown_bits  = 0;
    int   points        = 0;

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

    // ---- Clock ---------------------------------------------------------------

    // High for track, as on the chip, from the first rise on.
    always begin
        wait (clock_running);
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    // ---- Output reading ------------------------------------------------------

    task automatic read_outputs(input string where);
        logic [4:0] outputs;
        string      names[5];

        outputs = {freeze, short, selp, seln, busy};
        names   = '{"busy", "seln", "selp", "short", "freeze"};
        for (int index = 0; index < 5; index++) begin
            if ($isunknown(outputs[index])) begin
                unknown_bits++;
                $display("unknown %s (%b) at %0t, %s", names[index], outputs[index], $time, where);
            end
        end
        points++;
    endtask

    task automatic read_periods(input int count, input string where);
        repeat (count) begin
            @(negedge clk);
            #(PERIOD / 4);
            read_outputs(where);
        end
    endtask

    // ---- Reset with unknown and toggling inputs ------------------------------

    function automatic logic random_level();
        case ($unsigned($random(seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // The inputs go unknown, then toggle at random times against the clock,
    // then go unknown again, all while the reset is asserted.
    task automatic disturbed_reset();
        rst_n   = 1'b0;
        test_en = 1'bx;
        start   = 1'bx;
        #(PERIOD);
        read_outputs("reset, inputs unknown");

        repeat (TOGGLES) begin
            #(($unsigned($random(seed)) % 200) + 1);
            if ($random(seed) & 1)
                test_en = random_level();
            else
                start = random_level();
        end
        read_outputs("reset, inputs toggling");

        test_en = 1'bx;
        start   = 1'bx;
        #(PERIOD);
        read_outputs("reset, inputs unknown again");
    endtask

    // ---- Episodes ------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);
        clk     = 1'bx;
        rst_n   = 1'bx;
        test_en = 1'bx;
        start   = 1'bx;
        #(PERIOD);

        // Unknown clock, then a running one, through the first reset.
        disturbed_reset();
        clock_running = 1'b1;
        disturbed_reset();

        // Test mode: released in a track, then one whole sequence.
        @(posedge clk);
        test_en = 1'b1;
        start   = 1'b0;
        #(PERIOD / 8);
        rst_n = 1'b1;
        #1;
        read_outputs("released in track");
        read_periods(3, "test mode, idle");
        start = 1'b1;
        read_periods(1, "test mode, start");
        start = 1'b0;
        read_periods(READS, "test mode, sequence");

        // Normal mode: released in a hold, START still pulsed.
        disturbed_reset();
        @(negedge clk);
        test_en = 1'b0;
        start   = 1'b1;
        #(PERIOD / 8);
        rst_n = 1'b1;
        #1;
        read_outputs("released in hold");
        read_periods(4, "normal mode, start high");
        start = 1'b0;
        read_periods(4, "normal mode, start low");

        $display("points = %0d", points);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
